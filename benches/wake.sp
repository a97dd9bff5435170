rutile_lna wake-up from sleep, pd and the reference as the edge
.include rutile_place.sp

* hold the LNA asleep, then wake it with a 100 ns edge at 1 us
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
iref vdd iref pwl(0 0 1u 0 1.1u 100u)

* hold the source quiet
vemf emf 0 dc 0
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
tran 1n 11u
linearize i(vdd) v(outp) v(outn) v(pd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt i(vdd) v(outp) v(outn) v(pd)
.endc
.end
