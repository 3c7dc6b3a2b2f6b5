# Segment full scale doubled at ss -40 C with the faster multiplexer

## What failed

In the segment bench at ss -40 C, 800 MHz (schematic, commit dcf1b8e) the regulation settled
within 0.1 % of its replica cell, but the segment's fine stage took 447.4 ps at code 31 against
286.5 ps at code 0, a full scale of 161 ps against a mean coarse step of 83.5 ps (fs_error_pct
+98.8). The rising delay then moved 3.2 ps at 38 % duty. On commit 42326b5 the same bench read
-1.3 % at nearly the same vctrl (0.880 V against 0.874 V).

| Commit | Fine stage at code 0 | Fine stage at code 31 | Input high |
|---|---|---|---|
| 42326b5 | 151 ps | about 235 ps | about 870 ps |
| dcf1b8e | 169 ps | about 340 ps | about 720 ps |

At ss 125 C the same commit read +4.2 % and at ss 27 C +3.5 %.

## Cause

The segment run's operating point, not the multiplexer. With gminsteps=20 in the block decks,
ngspice's spice3 gmin stepping failed on the segment deck at ss -40 C, source stepping failed
too, and the operating point came from ngspice's transient form, which ignores .ic. It left
vctrl at -1.3 V once the settled hold opened and a fine stage's reference at -16.6 V (a rerun of
the deck with those nodes saved), so the fine stages ran far too slowly for the whole run. The
same fault gave +111 % with the common-gate fine stage (commit d94fa2a).

## Fix

The block decks use ngspice's default dynamic gmin stepping, which converges on the same deck with
vctrl at its .ic value. The segment bench at ss -40 C (commit d94fa2a with that change, schematic)
then gave fs_error_pct +2.6 %, delay_min_ps 210.8 and a duty shift of 0.97 ps.
