rutile_lna differential noise figure
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive from a noiseless source, whose 290 K noise the NF adds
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
