* Small BSIM4 library for the device table tests, in sections as the kit's
.lib typical
.include "fets/fake_fets.spice"
.endl typical

.lib unscaled
.include "fets/unscaled_fets.spice"
.endl unscaled
