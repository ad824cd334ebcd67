* sacupmixer bias start-up, lp high

.include ../cells/core.spice
.include ../cells/sacupmixer.spice
.include pa_load.spice

* Low-current mode, lp following the supply as en does
.param lp_on=1
.include startup.spice

.end
