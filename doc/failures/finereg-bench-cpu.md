# Regulation leaf benches over their CPU budget

## What failed

The regulation benches must each run at tt in under a minute of CPU, so that CI can afford them.
The sign-off run of commit 3825998 gave 98 s for finereg and 142 s for finereg_low. Timed here with
one ngspice thread on a machine shared by other runs (schematic, tt, replica wiring of commit
046cd50), the old body took 113.5 s (finereg, 12 updates) and 248 s (finereg_low, 24 updates)
even with the batch rerun removed.

## Cause

The control block had no quit, so ngspice in batch mode ran every transient twice. Three idle
segment fine stages, which load vctrl, were about 200 of the bench's 620 MOSFETs, each evaluated at
every time point although nothing in them moves.

## Fix

The control block ends with quit, and the idle fine stages are replaced by what loads vctrl while
their inputs are low: each one's 3 kohm gate filter into its 0.8 pF capacitor and the discharge
device's gate. The figures are the same to four digits (finereg at tt: -3.110 % and vctrl
0.8155 V with either load). finereg now takes 66.7 s and finereg_low 137.8 s in the same
conditions, still over a minute here; scaled by the same ratios from the sign-off run's figures
they would be about 28 s and 39 s. finereg_low cannot be shortened without changing its row,
because vctrl only reaches 0.6 V at the 22nd update from 0 V.

Driving the auxiliary buffer straight from the pad clock, without the receiver and its other
loads, saved another 5 % but moved the regulation: -2.01 % instead of -3.11 % after twelve
updates, and +0.14 % instead of -2.03 % settled at 36 updates (tt 27 C). The receiver stays.
