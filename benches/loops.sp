rutile_lna bias replica loops, small current steps
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* hold the source quiet
vemf emf 0 dc 0
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

* step 1 uA with a 1 ns edge into each loop's high-impedance node, the I3 loop first
.param step3=1u step5=0
istep3 0 xdut.xbias.f pwl(0 0 100n 0 101n {step3})
istep5 0 xdut.xbias.sense_drain pwl(0 0 100n 0 101n {step5})

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 600n 0 0.1n
linearize v(xdut.vb4) v(xdut.vb5)
wrdata loops_i3.txt v(xdut.vb4) v(xdut.vb5)

* step the I5 loop alone
alterparam step3=0
alterparam step5=1u
reset
tran 0.1n 600n 0 0.1n
linearize v(xdut.vb4) v(xdut.vb5)
wrdata loops_i5.txt v(xdut.vb4) v(xdut.vb5)
.endc
.end
