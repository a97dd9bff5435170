rutile_lna start-up from a supply and reference ramp
.include rutile_dut.sp

* ramp the supply and reference in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref pwl(0 0 100n 100u)

* hold the source quiet
vemf emf 0 dc 0
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
tran 1n 10u 0 1n uic
linearize i(vdd) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vdd) v(outp) v(outn)
.endc
.end
