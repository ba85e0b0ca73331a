# Cases of the ramp-end judge

Outputs of `zulu heldout --points` in its printed format, made up for the three-point line `line.csv` so that each sits at or just past one limit of the judge, and two pending lists. `tests/flow/ramp_end_test.sh` runs `tests/flow/ramp_end.sh` on each pair.

| output | what it holds | with `unlisted.pending` | with `listed.pending` |
| --- | --- | --- | --- |
| `at_limit.out` | worst ratio 1 inside the region | pass | fail, a listed row that no longer misses |
| `past_limit.out` | worst ratio 1.0001 | fail | pass, a listed miss |
| `failed_run.out` | one run failed | fail | |
| `short.out` | two of three points | fail | |
| `garbled.out` | a worst ratio that is not a number | fail | |
| `none_inside.out` | no point inside the region | fail | pass, a listed miss |
