# Cases of the table-centre judge

Outputs of `zulu heldout --table` in its printed format for nand2_8 B-Y-fall, made up for the two points of `points.csv`, and two pending lists. Each output sits at or just past one limit of the judge, and the worst ratio falls on the first point in some and on the second in others. `unlisted.pending` holds other keys of the same arc, and `listed.pending` holds `zulu:case:nand2_8/B-Y-fall/ecsm_table`. `tests/flow/table_case_test.sh` runs `tests/flow/table_case.sh` on each pair.

| output | what it holds | with `unlisted.pending` | with `listed.pending` |
| --- | --- | --- | --- |
| `within.out` | model and mixed points with every ratio under 1 | pass | fail, a listed row that no longer misses |
| `at_limit.out` | a crossing ratio of exactly 1 and no point over the bound | pass | |
| `past_limit.out` | a delay ratio of 1.0001 and one point over the bound | fail | pass, a listed miss |
| `failed_run.out` | one run failed | fail | fail |
| `short.out` | one of two points | fail | |
| `miscounted.out` | both rows, with a point count of 3 in the summary | fail | |
| `garbled.out` | an over-bound count written with the letter O | fail | |
| `garbled_row.out` | a slew ratio that is not a number | fail | |
| `no_over_bound.out` | no over-bound line in the summary | fail | fail |
| `undercounted.out` | a slew ratio of 1.2034 with an over-bound count of 0 | fail | |

The test also runs the judge on an output and on a pending list that do not exist, and both fail.
