rutile_lna differential noise figure in its package
.include package_dut.sp

* drive from a noiseless source on board ground, whose 290 K noise the NF adds
vemf emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
noise v(outp, outn) vemf lin 134 170e6 1500e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
