# Replica stops through a buffer left the regulation short

## What failed

With the replica cells c1 and c2 carrying a tap's multiplexer input (commit c47e487) and the pulse
gates fed from the held-on pass gate through two keesh_inv stages, the segment bench (schematic)
printed a fine full-scale error of -30.8 % at ss 125 C and -44.1 % at ss -40 C. The regulation
runs of those benches, repeated alone at ss -40 C (schematic, 800 MHz) with other ways of taking
the stop, gave:

| Stop taken from | Settled error | Replica cell |
|---|---|---|
| pass gate, two keesh_inv | -31.3 % | 78.3 ps |
| pass gate, straight to the pulse gate | -3.6 % | 88.0 ps |
| tap nfet with its select held on, one keesh_inv | -35.9 % | 84.0 ps |
| tap nfet with its select held on, one 2/1 um inverter | -0.8 % | 83.8 ps |

The line's mean step in the same segment bench was 83.5 ps.

## Cause

The stop must end each pulse on the cell's rising edge and be low again before the next window
opens (pulse-gate-stale-stop). Through a minimum keesh_inv, which drives the pulse gate's 2.5 um
input, the regulation lost the balance; the slow edges of that stage at ss -40 C are the suspect,
since a stronger inverter in the same place settles. The pass gate alone kept the timing but made
the pulse gate's input part of the replica's load, 4.5 ps more than a line tap.

## Fix

The tap nfet pulls a node down through its select, held on as in a selected slot, and a 2/1 um
inverter turns that into the stop. The node's pull-up follows c0, which falls before either cell
node rises and so never fights the nfet on the measured edge.
