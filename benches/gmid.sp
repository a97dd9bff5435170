sg13_lv gm/Id sweeps for sizing

* bias one 10 um device of each length, drain 0.6 V from its rail
vdd vdd 0 {vdd}
vgn gn 0 0
vn013 dn013 0 0.6
vn018 dn018 0 0.6
vn030 dn030 0 0.6
vn100 dn100 0 0.6
vp013 dp013 0 {vdd - 0.6}
vp018 dp018 0 {vdd - 0.6}
vp030 dp030 0 {vdd - 0.6}
vp100 dp100 0 {vdd - 0.6}
xn013 dn013 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xn018 dn018 gn 0 0 sg13_lv_nmos w=10u l=0.18u ng=5
xn030 dn030 gn 0 0 sg13_lv_nmos w=10u l=0.3u ng=5
xn100 dn100 gn 0 0 sg13_lv_nmos w=10u l=1u ng=5
bsp sp 0 v = v(vdd) - v(gn)
xp013 dp013 sp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
xp018 dp018 sp vdd vdd sg13_lv_pmos w=10u l=0.18u ng=5
xp030 dp030 sp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=5
xp100 dp100 sp vdd vdd sg13_lv_pmos w=10u l=1u ng=5

.control
set wr_singlescale
set wr_vecnames

* sweep VGS of the NMOS and VSG of the PMOS together
dc vgn 0.2 1.2 0.01
wrdata gmid.txt i(vn013) i(vn018) i(vn030) i(vn100) i(vp013) i(vp018) i(vp030) i(vp100)

* print VGS at 10 uA/um for the NMOS at minimum length
meas dc nmos_vgs_at_10ua_per_um find v(gn) when i(vn013)=-100u
.endc
.end
