rutile_lna supply current asleep, pd high and the reference off
.include rutile_place.sp

* power the LNA awake, then put it to sleep at 1 us
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 0 1u 0 1.1u {vdd})
iref vdd iref pwl(0 100u 1u 100u 1.1u 0)

* hold the source quiet
vemf emf 0 dc 0
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
tran 10n 41u 0 200n
linearize i(vdd) i(vpd) v(pd)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt i(vdd) i(vpd) v(pd)
.endc
.end
