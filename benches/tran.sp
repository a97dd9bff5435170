rutile_lna 500 MHz tone and supply power
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive -40 dBm, 6.325 mV of EMF behind 50 ohm
vemf emf 0 dc 0 sin(0 6.325m 500meg)
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
tran 5p 60n 0 5p

* average the supply power over the last 20 ns
meas tran supply_current avg i(vdd) from=40n to=60n
meas tran supply_volts avg v(vdd) from=40n to=60n
let power_mw = -supply_current * supply_volts * 1000
print power_mw

linearize v(outp) v(outn) v(emf)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(outp) v(outn) v(emf)
.endc
.end
