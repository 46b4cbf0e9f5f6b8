* model library laid out like the kit's, for the corner header tests

.lib good
.param corner_factor=1
* models
.param mismatch_factor=1

.include continuous/present.spice
.endl good

.lib unknown
.param corner_factor=1
.option scale=1e-6
.endl unknown

.lib absent
.include continuous/absent.spice
.endl absent

.lib twice
.param corner_factor=1
.endl twice

.lib twice
.param corner_factor=2
.endl twice

.lib open
.param corner_factor=1
