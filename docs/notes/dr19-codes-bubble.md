# DR-19: the falling-edge bubble in `codes`

## Symptom
The `codes` bench counts one non-thermometric edge at some corners, at the row's limit of one: at ss_cold in the
first cut's landing CI, and at tt and ss_cold in CI-2 (the clean-clone run of commit 70eed07, the drawn and
re-centred line). Always a falling edge.

## What it is
`bittap.measure` now prints each bubble's edge and its three words (bit 0 first). Re-measured from CI-2's saved
`codes.txt` at tt and at ss_cold with that measure (`python3 -m bittap.measure codes FOLDER`), both give the same
edge:

    bubble: falling in_src edge at 400.986 ns, words of cycles 99 to 101: 11111111 00000000 00000001

The falling edge lies in the wrap bin (after tap 7 of cycle 99), so its transition is into bit 0 of cycle 100:
11111111 then 00000000, a clean falling code. The third word, 00000001, is cycle 101's: the sweep's next edge, a
rising one 8.0625 ns later (two cycles and 62.5 ps of phase on), reaches IN just before tap 7 of cycle 101, and
00000001 is that rising edge's own thermometric code (ones from the bin it fell in). The measure judges every word
of an edge's three-cycle window against that edge's form, so the rising edge's correct word counts as a bubble
of the falling edge. The same word is judged again, as thermometric, in the rising edge's own window.

## Cause and fix
No sampler or retime margin is involved: each word is the right code for the edge that made it, and the samplers'
and the retime flops' timing (DR-5) is the same as at the other 63 edges. It comes from the sweep's geometry (an
edge every two cycles, so a wrap-bin falling edge's window reaches the next edge's transition cycle) and from
the measure's window, which is the row's conservative reading. The measure was left as it is: the row is met
(1, limit 1), and the count stays on its strict side. The circuit needs no mend.
