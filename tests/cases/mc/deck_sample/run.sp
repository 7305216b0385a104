* wakel_bitcell hold butterfly
.option seed=3 
.temp 27.0
.param vdd=1.8
.end
