* model library laid out like the kit's, for the hand capacitance tests

.lib tt
.param mc_switch=0
.include continuous/parameters.spice
.include continuous/devices.spice
.endl tt
