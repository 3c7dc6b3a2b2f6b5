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

Not fixed. Widening the DAC reset device to 24 um made it worse (2.0 % at tt). Half-size dummy
devices on the inverted pg cut it to 0.60 % at 38 % duty but not at 50 % (1.31 %), and slowed
code 0 by 8 ps, so they were left out. The next step is to end the precharge without a step
above vdd, for example with a complementary nfet half on each reset device.
