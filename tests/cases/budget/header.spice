* ==============================================================================
* header.spice
* Stand-in header of the budget tests
* ==============================================================================
.temp 27
.param vdd=1.8
.model nfet_standin nmos level=1
