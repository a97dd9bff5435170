resistor divider at 290 K, noiseless source
.temp 16.85

* source, series and shunt arms
vemf emf 0 dc 0 ac 1
rsrc emf in 50 noisy=0
r1 in out 30
r2 out 0 200

.control
set wr_singlescale
set wr_vecnames
noise v(out) vemf lin 74 170e6 900e6
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
