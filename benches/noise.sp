rutile_lna differential noise figure
.include rutile_dut.sp

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* noiseless source; its 290 K noise is added in the NF
vemf emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
cblock port rfin 1n
cpad rfin 0 300f
vjoin rfin_cs rfin 0

.control
noise v(outp, outn) vemf lin 74 170e6 900e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
