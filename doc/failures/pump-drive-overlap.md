# Steered pump settles off 31/32 at every corner

## What failed

With the steered pump, the regulation settles within five updates at every corner, but the
replica full scale settles 1.6 to 6.1 % short of 31/32 of the replica cell (regulation bench
benches/finereg.sp, schematic, 800 MHz, vctrl loaded by the three segment DTCs):

| Corner | Settled vctrl | Replica full scale | Replica cell | Ratio error |
|---|---|---|---|---|
| tt, 27 C | 0.870 V | 78.5 ps | 83.7 ps | -3.2 % |
| ss, -40 C | 0.904 V | 103.9 ps | 109.0 ps | -1.6 % |
| ss, 27 C | 0.901 V | 100.2 ps | 105.9 ps | -2.3 % |
| ss, 125 C | 0.907 V | 95.3 ps | 103.9 ps | -5.3 % |
| ff, -40 C | 0.843 V | 63.1 ps | 69.0 ps | -5.6 % |
| ff, 27 C | 0.841 V | 62.2 ps | 68.4 ps | -6.1 % |
| ff, 125 C | 0.828 V | 63.8 ps | 69.5 ps | -5.2 % |

## Cause

The loop balances 32 units over the adding pulse against 31 over the removing pulse, so a time
offset common to both pulses leaves 1/31 of itself in the result, and any difference between the
two paths' offsets appears whole. One picosecond of difference is 1.2 % at tt.

The pulse gates add about 40 to 80 ps to each pulse (over 1 % through the 1/31 term), and the two
paths still differ by 1 to 4 ps. The adding path steers a pfet pair and the removing path an
nfet pair. Their drivers, cross-coupled nand gates fed by an inverter and a pass gate, take about
90 ps to turn the idle switch off, so in many pulses both switches of a pair conduct for most of
the pulse and share the current. How much of the current reaches out then depends on the pair's
devices and on the corner. Faster or restructured drivers tried along the way (one-shot set and
reset latches, a nor latch for the pfet pair, skewed inverters without a latch) moved the error
by several percent but did not shrink its spread below about 3.5 %.

## Fix

Not fixed. The two paths need the same kind of switch and driver, or a driver that completes well
within the shortest pulse (about 100 ps at ff) on both pairs, and the common offset of the pulse
gates needs to be small against 31 times the cell delay.
