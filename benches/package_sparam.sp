rutile_lna differential two-port for stability in its package
.include package_dut.sp

* drive port 1 at the board side of the DC block, port 2 across the outputs
* Port 1 returns to board ground, as a probe on the board would, so the vss bondwire is inside
* the two-port and its common-ground feedback counts in mu. Port 2 floats across outp and outn
* and needs no return.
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
