* Model library in the form of the kit's combined library, for the cut's tests
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.include corners/tt.spice
.endl tt

.lib open
.include continuous/models_fet_open.spice
.endl open

.lib nodevices
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.endl nodevices

.lib stray
.include continuous/models_fet.spice
r1 a b 1k
.endl stray

.lib unended
.include continuous/models_fet.spice
