* Model library cases of the corner reader

* a corner whose files can all be read
.lib tt
.param corner_factor=1
.include continuous/parameters_case.spice
.include continuous/models_case.spice
* legacy discrete models, never read
.include corners/absent.spice
.endl tt

* a corner that names a file the library does not hold
.lib ss
.param corner_factor=1
.include continuous/parameters_case.spice
.include continuous/absent.spice
.endl ss

* a corner with no continuous model
.lib sf
.include corners/absent.spice
.endl sf

* a corner without its end line
.lib fs
.include continuous/parameters_case.spice
