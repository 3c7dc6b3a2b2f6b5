# Unknown outputs before the first clock edge

## What failed

The first run of the reset test (tests/rtl/keesh_logic_reset_tb.sv, Icarus 13.0) held rst_n low
from time 0 through its declaration. Until the first clk_div edge at 5 ns, code, vctrl_preset, lock,
cal_fail and the read data were x, and the test printed reset_unknown_outputs = 17.

## Cause

A declaration's initial value gives no falling edge on rst_n, so the flops' asynchronous resets do
not act until the first clk_div edge finds rst_n low. Verilator behaves in the same way but starts
every flop at 0, which hid it there.

## Fix

The outputs also take their reset values from rst_n directly (code and reg_rdata are 0 and
vctrl_preset is asserted while rst_n is low). The flops already hold these values whenever rst_n is
low after an edge, so the gating changes nothing in hardware. The same test then printed
reset_unknown_outputs = 0, and 9 when the gating of code alone is removed.
