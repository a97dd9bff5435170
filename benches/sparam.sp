rutile_lna differential two-port for stability
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive port 1 at the board side of the DC block, port 2 across the outputs
.param drive1=1 drive2=0
ione 0 p1 dc 0 ac {drive1}
itwo outn outp dc 0 ac {drive2}
rport p1 0 1e9 noisy=0
cblock p1 rfin 1n
vjoin rfin_cs rfin 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10e6 10e9
wrdata sparam1.txt v(p1) v(outp) v(outn)

* drive port 2 with port 1 open
alterparam drive1=0
alterparam drive2=1
reset
ac dec 40 10e6 10e9
wrdata sparam2.txt v(p1) v(outp) v(outn)
.endc
.end
