# DR-19 and DR-22: the falling-edge bubble in `codes`

## Symptom
The `codes` bench counted one non-thermometric edge, at the row's limit of one, at tt, ss_hot and ss_cold in
CI-5 and at tt and ss_cold in the runs below. It was always a falling edge, and the same words every time:

    bubble: falling in_src edge at 412.986 ns, words of cycles 102 to 104: 11111111 00000000 00000001

That line is CODES-1's (tt). CODES-2 (ss_cold) printed the same three words for the falling edge at 429.111 ns,
cycles 106 to 108. The earlier reading of this bubble (at 400.986 ns) came from CI-2's `codes.txt`, on a deck
whose sweep started at 22 ns and whose register had climbed from code 0, since `load` fell while the register
was still in reset. The deck now holds `load` until 26 ns and starts the sweep at 34 ns, so the bubble was read
again on the committed deck.

## What it is
The falling edge lies in the wrap bin, after tap 7 of its own cycle, so bit 0 of the next cycle is the first
to read it. Its transition is therefore 11111111 then 00000000, a clean falling code. The third word,
00000001, belongs to the sweep's next edge, a rising one 8.0625 ns later (two cycles and 62.5 ps of phase on),
which tap 7 of its own cycle reads. That word is the rising edge's correct thermometric code and holds the
rising edge's transition. The measure judged every word of an edge's three-cycle window against that edge's
form, so the rising edge's word counted as a bubble of the falling edge.

The table below lists the two edges at each corner, with each in_src edge's phase after the PHI0 edge of its
own cycle. The measure reads `in_src`, the source, and IN follows it through the edge receiver.

| run | edge | in_src edge (ns) | phase (ps) | transition in cycle | words of cycles h - 1, h, h + 1 |
|---|---|---|---|---|---|
| CODES-1 (tt) | 47, falling | 412.986 | 3407 | 103 | 11111111 00000000 00000001 |
| CODES-1 (tt) | 48, rising | 421.051 | 3478 | 104 | 00000000 00000001 11111111 |
| CODES-2 (ss_cold) | 49, falling | 429.111 | 3505 | 107 | 11111111 00000000 00000001 |
| CODES-2 (ss_cold) | 50, rising | 437.177 | 3565 | 108 | 00000000 00000001 11111111 |

The rising edge comes later in its cycle than the falling edge in its own, yet tap 7 reads the rising edge and
not the falling one. Tap 7's instant is not the same in the two cycles (the loop's limit cycle moves D by one
code between them), and the edge receiver need not delay both kinds of edge equally. Either effect puts the two
edges on opposite sides of tap 7. Every other edge of the sweep reads thermometric in both runs.

## Cause and fix
The bubble came from the measure, not from the circuit. Each word is the right code for the edge that made it,
and the samplers' and the retime flops' timing (DR-5) is the same as at the other 63 edges. A wrap-bin falling
edge's window reaches the next edge's transition cycle because the sweep places an edge every two cycles.

`measure_codes` now first finds every edge's holding cycle, the cycle whose word holds its transition, and then
judges an edge's two neighbour words only where they hold no other edge's transition. A word is thus judged
against the edge whose transition it holds. The holding cycle is searched in the edge's own PHI0 cycle and the
next one, no longer in the cycle before. An edge can't be read before its own cycle, because IN lags `in_src`,
and with that cycle searched a bubble's word could pass for the transition and so escape being judged. A bad
word between two edges that holds neither edge's transition is still judged for both.

The same `codes.txt` files, measured again with `python3 -m bittap.measure codes FOLDER`, give the figures below.

| run | trim lo, hi (loaded) | bubbles, earlier measure | bubbles | skew_ps | skew_max_ps |
|---|---|---|---|---|---|
| CODES-1 (tt) | 23, 24 (23) | 1 (falling) | 0 | -22.78 | 29.80 |
| CODES-2 (ss_cold) | 3, 4 (3) | 1 (falling) | 0 | 39.98 | 60.09 |

`test_codes_next_edge_word_is_not_a_bubble_of_the_wrap_bin_fall` holds the pattern of the table, a wrap-bin fall
and then a rise read by tap 7. It gives no bubble, where the earlier measure gave one, and a bubble put in the
fall's own word still counts. Two tests now count a bad word once instead of twice. In
`test_codes_falling_word_of_rising_form_is_a_bubble` the word belongs to the fall alone, and in
`test_codes_falling_bubble_in_the_wrap_bin` it belongs to the rise alone. The circuit is unchanged by this fix.
CI-6, on the committed circuit with the new measure, gives 0 bubbles at all four corners, and so does CI-8, after the
phase detector's hold latch took its reset.

## Runs
- **CODES-1**: `signoff sim signoff/bittap.toml codes --corner tt --out build/signoff/h2.codes_tt -j 1`, on the
  circuit and `benches/codes.sp` of commit 5a0f671 (extracted line, no mismatch: the run's header sets
  MC_MM_SWITCH 0), then the measure above on its `codes.txt`.
- **CODES-2**: the same at `--corner ss_cold` (`build/signoff/h2.codes_ss_cold`).
