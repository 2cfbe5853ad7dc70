* sections of a combined library, for tests of char::section
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
* legacy models
.include continuous/models_global.spice
.include "continuous/models_fet.spice"
.include corners/tt.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib nofet
.param corner_factor=1
.include continuous/models_global.spice
.endl nofet

.lib unreadable
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_absent.spice
.endl unreadable

.lib twice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl twice

.lib twice
.endl twice

.lib open
.include continuous/models_global.spice
.include continuous/models_fet.spice
