# DTC full scale still depends on the previous code by about 1 %

## What failed

With the code alternating 0, 31, 0, 31 each cycle, the full scale of the self-timed DTC came out
0.95 % above its static value at tt, 50 % duty, 1.14 % at 38 % duty and 0.48 % at ss -40 C
(scratch DTC bench, ideal vctrl, not kept in the project). The same run with the local vctrl
filter replaced by a 1 ohm resistor still gave 1.12 %, so the kick on vcl is not the cause. In
benches/dtc_history.sp at ss -40 C, with vctrl from vstart, the difference is 0.93 % at 50 %
duty and 0.84 % at 38 %.

## Cause

The rising edge of pg, which ends the precharge, couples through the overlap of the precharge
devices and lifts the ramp and the DAC node about 0.15 V above vdd. When the plates still hold
the previous code at that moment (the code arrives later in the low phase), the nodes stay above
vdd until the new code moves the plates, and leak a little charge back through the off
precharge devices. Code 0 after code 31 therefore starts about 7 mV lower and fires 0.4 ps early.

## Fix

In the first round, widening the DAC reset device to 24 um made it worse (2.0 % at tt), and half-size
dummy devices on the inverted pg cut it to 0.60 % at 38 % duty but not at 50 % (1.31 %).

In the second round the DAC node lost its reset device altogether. Its charge is kept from cycle to
cycle, and a 0.42 um nfet on the hold line only keeps it above vdd - Vt after power-up. The ramp's
precharge device is high-Vt, whose reverse leakage at the step above vdd is about 700 times smaller,
and a 3 um high-Vt dummy on the hold line takes back part of its charge. Every plate is held at vdd
until the precharge device is off. benches/dtc_history.sp (signoff sim, schematic) now gives 0.33 to
0.65 % between static and alternating codes at 35, 50 and 65 % duty at tt and at ss and ff at -40
and 125 C, with the code reaching the DTC 150 ps before the rising input at ss -40 C. What remains
comes from the discharge kick on vcl (see dtc-vcl-memory).

The nfet floor let the DAC node go below ground on a step from code 31 to code 0 at ss, and the
figures above no longer hold for the present stage at ss. The node is now returned towards vdd by a
small high-Vt pfet while the plates are held (see dtc-dac-node-history for the figures and what is
left).
