# Cases of the stage table

Two small build folders for `scripts/stage_table.sh`, with `expected.rst` the page that it writes from them as `scripts/stage_table.sh before after 2babcd4 0000000`. `tests/flow/stage_table_test.sh` compares that page and damages copies of the folders, one fault a case, each of which must fail and leave the page in place.

`before/` holds the inv_2 and nand2_1 model files of the CI build of commit 2babcd4 (`make characterise`, seed 1) for inv_2 A-Y-fall and A-Y-rise and nand2_1 A-Y-fall and B-Y-rise, unchanged, and that build's `report.txt` cut to those two cells and arcs. `after/` is made up from the same files and is no run:

| arc | before | after |
| --- | --- | --- |
| inv_2 A-Y-fall | as built | made-up `_netlist` lines, CO fitted set to 1.9 fF, coverage 0.778 and worst 0.51 in the report |
| inv_2 A-Y-rise | as built | made-up `_netlist` lines |
| nand2_1 A-Y-fall | as built | made-up `_netlist` lines |
| nand2_1 B-Y-fall | not in the run | model of the build of commit 2babcd4 with made-up `_netlist` lines and CO fitted set to 1.2 fF |
| nand2_1 B-Y-rise | report row changed to coverage 0.333, worst 1.2, left out | no model file, report row not fitted, coverage 0, no held-out point, left out |

The `misses.txt` of each side is made up to match its report, and the script does not read it. The `_netlist` figures are round values in the range of the fitted ones, so that the page shows each scale (fF, fF per volt, µA/V^α) and each kind of cell.
