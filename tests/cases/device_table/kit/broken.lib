* Library whose section reaches a file that is not there
.lib typical
.include "fets/absent.spice"
.endl typical
