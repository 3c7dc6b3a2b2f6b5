# Tap multiplexer slower than its budget

## What failed

The multiplexer must pass a tap to the fine-stage input (about 15 fF of gate, the bank clock input
and 10 fF of wire) within 120 ps at ss. Every tree tried in a testbench of two cells driven by the
receiver and one multiplexer into 28 fF (schematic, tt, 27 C, 1.8 V, 800 MHz) took 165 to 295 ps
from the tap to the output:

| Tree | Rise | Fall |
|---|---|---|
| tri-state into four group nodes, tri-state onto the output | 174 to 214 ps | 207 to 247 ps |
| tap buffer, tri-state, tri-state, output inverter | 289 ps | 260 ps |
| tap buffer, pass gate, pass gate, output inverter | 194 to 237 ps | 226 to 269 ps |
| tap buffer, pass gate, tri-state onto the output | 168 to 197 ps | 209 to 242 ps |
| as above, select devices next to the output | 227 to 249 ps | 214 to 236 ps |

The chosen tree (tap buffer, pass gate, tri-state onto the output) gives 223 ps rising and 196 ps
falling in the tapmux testbench at tt (tap driven by keesh_ibuf).

## Cause

A tap can carry only a few femtofarads before the coarse step grows, and the fine-stage input and
its wire are about 28 fF, so the path needs a gain of about eight. An inverter driving four times
its input takes about 65 ps at tt in this process (59 ps falling, 72 ps rising in a fanout-of-four
chain), so two plain inverters alone need about 95 ps at tt and 120 ps at ss. Each 4:1 merge adds
the drains of the three unselected drivers to its node, and a tap buffer that keeps the tap's load
independent of the select (needed for the replica cell and the step from tap 0) adds a stage.

## Fix

None yet. The figures at every corner are in the line testbench. Meeting 120 ps at ss needs a
larger load allowed on every tap (with larger cells and more line power) or a smaller fine-stage
input, which is a change of the plan's budgets.
