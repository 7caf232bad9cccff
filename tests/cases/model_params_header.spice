* nokit
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /nowhere/nokit/models.spice
.option seed=1 reltol=1e-3 klu xtrtol=7 method=gear
.temp -20
.param vdd=1.62
.param vrefp=1.2
.param vrefn=0.6
.param vcm=0.9
