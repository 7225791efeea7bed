* a corner's header away from the search's conditions
.temp 85
.param vdd=2.375
.param vddd=1.08
