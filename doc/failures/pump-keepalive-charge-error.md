# Keep-alive current showed up as pump offset

## What failed

With 5.7 uA of keep-alive into md and into out, a pump alone with unequal but balanced pulses
(32 x 152 ps + 31 x 65 ps against 32 x 90 ps + 31 x 129 ps, four to an update, tt) removed
0.43 fC an update too much, although md and out sat within 0.6 mV of each other on average and
the mirror's two sides matched to 0.03 % in a DC sweep. The pump bench (benches/cp.sp) read a
full-scale offset of -6.5 ps, about 10 % at tt.

## Cause

The simulator's charge error. Summed over an update, the currents into out did not balance by
0.66 fC in the stored waveform, so the figure is set by the Newton tolerance, not the circuit.
With reltol=1e-4 the same pump removed 0.10 fC too much. The error grows with the charge that
passes through the mirror in each update, about 57 fC of keep-alive against 20 fC of pulses.

## Fix

The keep-alive sources are eight fingers at twice the length (about 2.7 uA each), which halved
the pump bench's offset to -3.5 ps. The benches keep reltol=2e-3 for their CPU budget, so the
remaining part is stated with the pump bench's figures.
