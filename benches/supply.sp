rutile_lna supply to differential output gain
.include rutile_dut.sp

* ripple the supply, draw the reference from it
vdd vdd 0 dc {vdd} ac 1
iref vdd iref 100u

* hold the source quiet
vemf emf 0 dc 0 ac 0
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
ac dec 20 100e3 1e9
let ripple = db(v(outp) - v(outn))
meas ac supply_1mhz_db find ripple at=1e6
meas ac supply_4mhz_db find ripple at=4e6
meas ac supply_500mhz_db find ripple at=500e6
let lnaout_ripple = db(v(xdut.lnaout))
meas ac lnaout_1mhz_db find lnaout_ripple at=1e6
meas ac lnaout_4mhz_db find lnaout_ripple at=4e6
.endc
.end
