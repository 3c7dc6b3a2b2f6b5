# Lock on a noisy walk toward a rail

## What failed

With a lock window of 12 and a search wait of 4 as defaults, the logic bench's noisy_rail_0 and
noisy_rail_511 cases asserted lock at updates 114 to 125 at every corner. With the first defaults
(window 8, wait 5) they passed, but run with 400 other noise seeds the case at 511 locked with 284
of them and the cases at 0 with 79 to 112.

## Cause

A wrong decision in six during a search leaves tracking far from the rail, and the code then walks
toward it. The walk is made of runs of 3 to 11 updates toward the rail broken by runs of 1 away
from it, and lock needed only one run between two reversals that fitted the gap and the window.
Near 0 one such run was 8 updates long, under the window of 12 but not under 8.

## Fix

Lock now needs two runs in a row that fit, one each way, and the default gap is 5, the run length
at L = 3. A run of 5 away from the rail needs four wrong decisions in a row. The start of tracking
counts as a reversal, so a clean start still locks at the second reversal when its first run fits.
With today's logic the case at 511 locked with 1 of the same 400 seeds, and the cases at 0 with
none.
