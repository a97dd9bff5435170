rutile_lna ac response and match in its package
.include package_dut.sp

* drive from the EMF through the board DC block, all on board ground
vemf emf 0 dc 0 ac 1
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
* read the supply current and the supply left on the die
op
let idd_ma = -i(vboard) * 1000
let vdd_die_v = v(vdd) - v(vss)
print idd_ma vdd_die_v

* sweep the band and the L band in 10 MHz steps
ac lin 134 170e6 1500e6
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(outp) v(outn) v(port)
.endc
.end
