# DTC power above its budget

## What failed

benches/dtc_history.sp at tt, 800 MHz (signoff sim, schematic) gives 0.70 mW for one DTC at code 0
and at code 16 and 0.63 mW at code 31, against about 0.4 mW budgeted. At ff 125 C it is 0.86 mW.

## Cause

The stage switches about 20 nodes once each cycle. Splitting the DTC supply by group at tt, code 0
(scratch run of the DTC bench, vctrl from vstart) gave, in microamperes:

| Group | Current |
|---|---|
| Output latch and output inverter | 79 |
| Plate hold and release lines | 75 |
| Ramp recharge | 63 |
| Precharge gate | 47 |
| Plate drivers | 36 |
| Precharge latch | 34 |
| Comparator | 29 |
| Input inverter | 12 |
| Ramp-high detector | 12 |

The total, 387 uA, is 0.70 mW.

The ramp is discharged to near ground before the cut opens, because the cut follows the precharge
gate three gates after the trip. The hold, release and precharge gates are sized to finish the
release within the low phase at 65 % duty, ss -40 C.

## Fix

Partly. The first round drew 0.97 mW at code 0 at tt. Leaving the DAC node without a precharge device
removed the charge that the plates pushed back into the supply through it, and the plate drivers now
load the hold line with small gates. A header on the comparator, switched by the inverted input,
gave a code-0 delay of 242 ps at ss -40 C in the DNL bench (scratch run) and was left out. The remaining steps are a cut opened
by the latch itself and smaller hold and release drivers once the release has more time.
