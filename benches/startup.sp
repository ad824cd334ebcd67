* sacupmixer bias start-up, lp low

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice

* Normal mode
.param lp_on=0
.include startup.spice

.end
