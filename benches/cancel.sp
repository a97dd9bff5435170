rutile_lna canceling gain at 500 MHz
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive from a noiseless source, whose 290 K noise the NF adds
vemf emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
cblock port rfin 1n

* join rfin_cs to rfin or ground it, through noiseless links
.param joined=1
rjoin rfin_cs rfin {joined ? 1m : 1e12} noisy=0
rground rfin_cs 0 {joined ? 1e12 : 1m} noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vemf lin 3 490e6 510e6
setplot noise1
wrdata cancel_joined.txt inoise_spectrum onoise_spectrum

* ground the canceling path's input plate and run again
alterparam joined=0
reset
noise v(outp, outn) vemf lin 3 490e6 510e6
setplot noise3
wrdata cancel_grounded.txt inoise_spectrum onoise_spectrum
.endc
.end
