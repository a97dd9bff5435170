* rutile_lna matching stage
.subckt lna_match rfin x vbp1 vdd vss

* share the stage current in M1N and M1P
XM1N x rfin vss vss sg13_lv_nmos w=100u l=0.18u ng=25 $ gm/Id about 11 at 1.5 mA, L above minimum to raise the resistance at x
XM1P x gp vdd vdd sg13_lv_pmos w=120u l=0.18u ng=30 $ 30x the vbp1 diode, 1.5 mA, gm/Id about 8 so gm1 is near 28 mS

* close the shunt feedback
XRF rfin x vss rppd w=4u l=8.2u b=0 $ about 545 ohm, sets rfin at the DC level of x and the gain at x

* couple and bias the M1P gate
XC1 rfin gp cap_cmim w=55u l=55u $ 4.5 pF, nine times the M1P gate load with its Miller part
XRB1 vbp1 gp vss rhigh w=1u l=13.4u b=0 $ 20 kohm, 90 ns with C1

.ends lna_match
