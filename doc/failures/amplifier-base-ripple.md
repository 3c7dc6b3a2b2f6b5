# vctrl followed the ripple on vstart

## What failed

With the filter's amplifier referred straight to vstart, vctrl stayed flat or rose for the first
four updates after the preset was released, although hold was falling (regulation bench
benches/finereg.sp, schematic, tt, 800 MHz). vstart moved by about 7 mV within every update and
dropped by 8 mV at the release.

## Cause

vstart comes from a diode at about 12 uA and carries only its wire and the preset switches.
The divider's capacitor to the amplifier's feedback node and the pump amplifier's input kick it
in every update, and the preset switches load it while they hold the filter. With a gain of G
around vstart, vctrl moves by 1 - G times any move of vstart (-3 with the first gain of four),
against the filter's own step.

## Fix

The amplifier and the pump's mirror drive take vstart through 100 kohm and 0.4 pF (basef, 40 ns)
inside keesh_slf.
