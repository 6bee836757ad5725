# Test cases

Inputs for the read-back tests. The first three are hand-written. The last two
are cut from `tests/fixtures/nfet_w2_l1.mag`: `truncated.mag` is its first 200
bytes and `no_end.mag` its first twelve lines.

| File | What it holds |
|---|---|
| `lambda_scale.mag` | one met1 rectangle and label in lambda units, no magscale line |
| `garbled_rect.mag` | a rect line with three numbers |
| `unknown_line.mag` | a line that Magic does not write in a .mag |
| `truncated.mag` | a file cut off in the middle of a rect line |
| `no_end.mag` | the first twelve lines of the same fixture, whole lines but no end line |
