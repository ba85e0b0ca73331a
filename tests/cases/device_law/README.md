# Device law cases

`points.sp` is the deck of the law test's own ngspice run: one finger with its source and bulk at the rail, and an operating point at each check point.

The `.data` files are sweeps in the layout that `decks/device_law.sp` writes with `wrdata` (a header line, then v-sweep, v(gate), v(drain) and the channel current `@m.xdev.msky130_fd_pr__nfet_01v8[id]` a row), made by hand for an n-type finger at a supply of 1 V:

| File | Content |
|---|---|
| `whole_grid.data` | 5 by 5 levels from 0 to 1 V, read without error |
| `short_grid.data` | the same grid without its last point |
| `short_row.data` | a row of three values |
| `garbled_value.data` | a current that is not a number |
| `wrong_header.data` | other column names |
| `empty.data` | nothing |
