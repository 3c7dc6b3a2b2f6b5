# Low start stalled at ss -40 C

## What failed

From a low start (benches/finereg_low.sp, schematic, ss -40 C, 800 MHz, vctrl held at 0 until
the preset released), vctrl climbed by only 3 to 21 mV an update and reached 0.22 V after 24
updates, where it settles at 0.9 V. At tt the same bench recovered in 19 updates.

## Cause

Near vctrl = 0 the code-31 replica trips after its window has closed, so its output is still
high when the next window opens. The pulse gate read that as a stop edge that had already
arrived, and gave no adding pulse in that window at all.

The first fix, a latch that ignores a stop already high as the window opens, was clocked by the
window's input and reopened while the gate was still open, which fired a second pulse at every
window's end (ratio error -14 to -16 % at ss in the regulation bench). With minimum-size devices
it also lifted its output to only 0.85 V within the low phase at ss -40 C, so the stop no longer
ended the adding pulse cleanly and the loop ran away (full scale 61 ps against a 109 ps cell).

## Fix

The latch is clocked by the gate's own buffered window (e4 and its complement), so it opens only
after the gate has closed, and its devices are sized to settle within the low phase at ss -40 C.
With it, the low start at tt recovers in 17 updates to the same settled point as from vstart,
but at ss -40 C vctrl reaches only 0.47 V after 24 updates, still rising by about 11 mV an
update. That remaining slowness is not isolated. The pump's losses on short pulses
(pump-drive-overlap.md) and the dummy follower, whose low-Vt nfet inputs cannot follow out below
about 0.5 V when cold, are the first suspects.
