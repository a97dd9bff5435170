* lumps test case: a few devices of rutile_lna as Magic lists them
.subckt rutile_lna rfin rfin_cs outp outn iref trim0 trim1 trim2 vdd vss
X0 vss rfin x vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X1 x rfin vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X2 x rfin vss rppd l=8.2u w=4u
X3 xcancel_g2 rfin_cs cap_cmim l=52.5u w=52.5u
X4 xcancel_g2 rfin_cs cap_cmim l=52.5u w=52.5u
X5 xcancel_g2 rfin_cs cap_cmim l=52.5u w=52.5u
X6 xcancel_g2 rfin_cs cap_cmim l=52.5u w=52.5u
X7 vss xout_gp outp outp sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.15u pre_layout=0
X8 outp xout_gp vss outp sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.15u pre_layout=0
X9 outp vbo vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
C0 rfin vss 12.5f
C1 outp vss 8.25f
C2 xcancel_g2 rfin_cs 1.5f
.ends rutile_lna
