# Pass-gate retiming latch stuck between levels

## What failed

A five-transistor keesh_rtff (nfet pass device clocked by ck, an inverter to q, a long keeper) was
run in the bank-clock testbench with 21 latches on keesh_bankck (800 MHz, tt, 27 C, 1.8 V,
schematic). With a full keeper the storage node reached only 0.6 V and the 1 was never written.
With a pfet-only keeper and a low-Vt inverter nfet, the node stopped at 0.72 V with q at 1.06 V and
stayed there until the next pulse.

## Cause

The nfet passes a high level only up to about 0.85 V at tt within the pulse (0.81 V at ss, -40 C,
1.71 V, from a source follower operating point), because of its threshold and body effect. The
inverter behind it switched near 0.75 V, so q fell too little to turn the keeper on, and the node
settled where nothing drove it.

## Fix

keesh_rtff is now two TSPC-style stages that pull down only while ck is high, so every level is
full swing. It has six MOSFETs and is non-inverting (q follows d). It stores a 1 and a 0 through a
20 ns hold at ff, 125 C and ss, 125 C with the data input at the opposite level.

For the bank the clocked nfets were widened to 0.84 um at l = 0.15 um and the q pfet to 2.5 um at
l = 0.15 um, still high-Vt. The latch then takes 85 to 90 ps from the bank clock to q at tt. The same
hold testbench (code register clock once every 20 ns) still holds a 1 at 1.82 V and a 0 at 0 V at
ss, 125 C, 1.71 V and 2.03 V and 0 V at ff, 125 C, 1.89 V after 20 ns.
