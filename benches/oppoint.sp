rutile_lna operating point of the signal devices, schematic only
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* hold the source quiet
vemf emf 0 dc 0
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
op

* read the core devices
let i2_ma = @n.xdut.xcancel.xm2.nsg13_lv_nmos[ids] * 1000
let gm2_ms = @n.xdut.xcancel.xm2.nsg13_lv_nmos[gm] * 1000
let m2_margin_v = v(xdut.xcancel.c2) - @n.xdut.xcancel.xm2.nsg13_lv_nmos[vdss]
let mc_margin_v = v(xdut.lnaout) - v(xdut.xcancel.c2) - @n.xdut.xcancel.xmc.nsg13_lv_nmos[vdss]
let i3_ma = @n.xdut.xcancel.xm3.nsg13_lv_nmos[ids] * 1000
let gm3_ms = @n.xdut.xcancel.xm3.nsg13_lv_nmos[gm] * 1000
let i4_ma = @n.xdut.xcancel.xm4.nsg13_lv_pmos[ids] * 1000
let m4_margin_v = v(vdd) - v(xdut.lnaout) - @n.xdut.xcancel.xm4.nsg13_lv_pmos[vdss]

* read the splitter and followers
let i5_ma = @n.xdut.xsplit.xm5.nsg13_lv_nmos[ids] * 1000
let gm5_ms = @n.xdut.xsplit.xm5.nsg13_lv_nmos[gm] * 1000
let vds5_v = v(xdut.spn) - v(xdut.spp)
let m5_margin_v = vds5_v - @n.xdut.xsplit.xm5.nsg13_lv_nmos[vdss]
let ifollow_ma = @n.xdut.xout.xmfp.nsg13_lv_pmos[ids] * 1000
let idd_ma = -i(vdd) * 1000
print i2_ma gm2_ms m2_margin_v mc_margin_v i3_ma gm3_ms i4_ma m4_margin_v i5_ma gm5_ms vds5_v m5_margin_v ifollow_ma idd_ma
.endc
.end
