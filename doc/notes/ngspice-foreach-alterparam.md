# Bench: alterparam inside foreach/if ran every case at one frequency

Seen: the first blk_divider deck looped `foreach tag 3g0 6g2 9g5` with
`if $tag eq '3g0'` ... `alterparam fck=...`; all three runs printed
fout = 4.75 GHz, i.e. every run had the 9.5 GHz clock.

Cause: the string test did not select one branch as written (the tags parse
as numbers), so each pass applied all three alterparam lines and the last won.

Fix: the control block is unrolled, one `alterparam` + `reset` + `tran` per
clock frequency, with the tag written into each printed name.
