rutile_lna ac response, match and balance
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive from the EMF through the board DC block
vemf emf 0 dc 0 ac 1
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
op

* read the operating point from nets only, so the extracted LNA reads the same
let vds5_v = v(xdut.spn) - v(xdut.spp)
let lnaout_v = v(xdut.lnaout)
let cascode_vds_v = v(xdut.lnaout) - v(xdut.xcancel.c2)
let idd_ma = -i(vdd) * 1000
print vds5_v lnaout_v cascode_vds_v idd_ma

* sweep the band and the L band in 10 MHz steps
ac lin 134 170e6 1500e6
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(outp) v(outn) v(port)
.endc
.end
