# vstart re-centred for the new fine stage broke the segment bench at ss -40 C

## What failed

The common-gate fine stage settles at a vctrl up to about 25 mV above the preset at ss and about
50 mV below it at ff 125 C. keesh_bias was given a narrower vstart diode (0.5 um) fed with about
1.5 core currents instead of 2.75 (commit 00e5b9e), which moved the DC vstart to 0.81 V at tt,
0.83 V at ss 125 C, 0.88 V at ss -40 C and 0.75 V at ff 125 C, close to the settled values.

In the segment bench at ss -40 C on commit c424de3 (schematic), the code-0 delay was then 295.3 ps
with 161.2 ps in the fine stage, and the fine full-scale error +118 %. The regulation run of the
same bench settled normally (vctrl 0.871 V). The same cell with the previous vstart (commit
1694b18) gave 236.7 ps, 102.2 ps and -2.4 %.

## Cause

The segment run's operating point failed in gmin and source stepping and fell back to ngspice's
transient form, which ignores .ic (see the master deck's settled hold). The nodes that the
settled hold does not cover, among them the filter's reference (basef, behind a 40 ns RC from
vstart), then started away from their settled values. Run again with a 20 ps transient, the same
deck's source stepping completed, so the operating point is marginal rather than wrong; the
extra .ic lines tried on the fine stages' d and pk nodes made it worse.

## Fix

vstart went back to its previous sizing (commit fdd358c). The operating point itself failed
because the block decks stepped gmin in 20 spice3 steps; with ngspice's default dynamic gmin
stepping the segment deck at ss -40 C converges with vctrl at its .ic value (see
segment-full-scale-cold), so the re-centring can be tried again on that basis.
