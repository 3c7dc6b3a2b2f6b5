# Steered pump settles off 31/32 at every corner

## What failed

With the steered pump, the regulation settles within about five updates at most corners, but the
replica full scale settles 1.2 to 11.4 % short of 31/32 of the replica cell (regulation bench
benches/finereg.sp, schematic, vctrl loaded by the three segment DTCs, final cells of this round):

| Corner | fref | Settled vctrl | Replica full scale | Replica cell | Ratio error | Updates |
|---|---|---|---|---|---|---|
| tt, 27 C | 800 MHz | 0.866 V | 80.0 ps | 83.7 ps | -1.3 % | 3 |
| ss, -40 C | 800 MHz | 0.906 V | 102.6 ps | 109.0 ps | -2.8 % | 1 |
| ss, 27 C | 800 MHz | 0.899 V | 101.4 ps | 105.9 ps | -1.2 % | 4 |
| ss, 125 C | 800 MHz | 0.924 V | 89.2 ps | 103.9 ps | -11.4 % | 9 |
| ff, -40 C | 800 MHz | 0.840 V | 63.9 ps | 69.0 ps | -4.4 % | 2 |
| ff, 27 C | 800 MHz | 0.835 V | 64.1 ps | 68.3 ps | -3.1 % | 5 |
| ff, 125 C | 800 MHz | 0.838 V | 60.5 ps | 69.5 ps | -10.1 % | 2 |
| ff, 125 C | 400 MHz | 0.829 V | 62.2 ps | 69.5 ps | -7.6 % | 4 |
| ss, -40 C | 400 MHz | 0.908 V | 101.0 ps | 109.0 ps | -4.4 % | 1 |

The pump bench (benches/cp.sp, schematic, out held at 0.85 V) shows why. At tt a 150 ps adding
pulse delivers 5.1 fC where 150 uA for 150 ps is about 22 fC, and the pump's own offset is -76 ps
on the adding path and -96 ps on the removing path. At ss -40 C a 150 ps pulse delivers nothing.
Over 2 ns pulses the adding current is 149 uA against 156 uA removing at tt, 7.2 % under 32/31
(9.2 % at ss -40 C, 4.6 % at ff 125 C).

## Cause

The loop balances 32 units over the adding pulse against 31 over the removing pulse, so a time
offset common to both pulses leaves 1/31 of itself in the result, and any difference between the
two paths' offsets appears whole. One picosecond of difference is 1.2 % at tt.

The pulse gates add 33 to 49 ps to each pulse (benches/frpulse.sp at tt, ss -40 C and ff 125 C),
over 1 % through the 1/31 term, and the same for both gates within 0.25 ps whatever the edge rate.
The pump is the larger part. Its drivers, cross-coupled nand gates fed by an inverter and a pass
gate, take about 90 ps to turn the idle switch off, so in each pulse both switches of a pair
conduct for most of the time and share the current, and the first 75 to 95 ps of a pulse are
lost. The loop then balances two strongly nonlinear paths, a pfet pair for adding and an nfet
pair for removing, which differ with the corner. The steady currents are also off 32/31, because
the short low-Vt tails and cascodes have a low output resistance and the reference cascodes'
drains do not sit at out's voltage. Faster or restructured drivers tried along the way (one-shot set and
reset latches, a nor latch for the pfet pair, skewed inverters without a latch) moved the error
by several percent but did not shrink its spread below about 3.5 %.

## Fix

Not fixed. The drivers must switch within a small part of the shortest pulse (about 90 ps at ff)
so that the charge follows the pulse width, the two paths must be alike (or their remaining
difference held under 0.5 ps), the tails need longer devices with reference drains held at out's
voltage, and the gates' common offset must stay small against 31 cell delays.
