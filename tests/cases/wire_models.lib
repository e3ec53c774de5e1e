* two sections
.lib tt
.param corner_factor=1
.include "continuous/fet_tt.spice"
.lib wire_models.lib common
.endl tt

.lib common
.include continuous/common.spice
.endl common
