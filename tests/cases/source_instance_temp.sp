50 ohm source at instance temperature 16.85 C
.temp 16.85

* source into an open output
vemf emf 0 dc 0 ac 1
rsrc emf out 50 temp=16.85
rload out 0 1e12 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out) vemf lin 74 170e6 900e6
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
