# Fine-stage trip reference fired the stage at vctrl 0

## What failed

The first trip reference of the common-gate fine stage sank the current of its small copy of the
comparator through an nfet on vcl, so that the copy's current would follow the discharge current.
In a scratch copy of the code-0 path bench (schematic, tt 27 C, vctrl held at 0 V, not kept in
the project) vref rose to 1.0 V, the stage fired 74 ps after its input at code 31 and the full
scale was about 0 ps. At vctrl 0.8 V the same cell worked.

## Cause

With vcl at 0 V the sink is off, so no current flows through the copy and vref rises to the supply
tap. The trip, vref plus the comparator's gate-source voltage, is then above every start level. A
regulation that starts low would read a full scale near zero, lower vctrl further and stay at 0 V.

## Fix

The copy's current comes from a resistor of about 46 kohm to ground, so vref does not depend on
vctrl. In the same scratch run at vctrl 0 V the stage then takes 275 ps at code 31 and 140 ps at
code 0 (tt 27 C), and 446 ps at code 31 at ss 125 C, inside half a period. The trip at code 31
stays between 1.21 and 1.33 V at ss 125 C, ss -40 C and ff -40 C at the settled vctrl.
