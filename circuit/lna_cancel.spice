* rutile_lna noise-canceling stage
.subckt lna_cancel rfin_cs x lnaout vb2 vb4 vdd vss

* drive lnaout from the input through M2
XM2 lnaout g2 vss vss sg13_lv_nmos w=360u l=0.13u ng=72 $ 72x the vb2 diode, about 7.4 mA at gm/Id 10.5
XC2A rfin_cs g2 cap_cmim w=52.5u l=52.5u $ four units, 16.5 pF, ten times the 1.65 pF whole gate load of M2
XC2B rfin_cs g2 cap_cmim w=52.5u l=52.5u
XC2C rfin_cs g2 cap_cmim w=52.5u l=52.5u
XC2D rfin_cs g2 cap_cmim w=52.5u l=52.5u
XRB2 vb2 g2 vss rhigh w=1u l=20.2u b=0 $ 30 kohm, just under 0.5 us with C2

* follow x in M3, in its own p-well
* Tie the p-well to lnaout so that M3 has no body effect, which buys about 0.1 V at lnaout.
XM3 vdd g3 lnaout lnaout sg13_lv_nmos w=36u l=0.3u ng=9 $ 3.6 mA at gm/Id 4.1, wide enough to hold lnaout near 0.43 V
XISO lnaout vdd vss isolbox l=20u w=20u $ isolated p-well around M3
XC3 x g3 cap_cmim w=25u l=25u $ 0.95 pF, well above the bootstrapped M3 gate load
XRB3 vdd g3 vss rhigh w=1u l=27u b=0 $ 40 kohm, its noise at 170 MHz adds about 0.014 to F

* bleed current into lnaout
XM4 lnaout g4 vdd vdd sg13_lv_pmos w=216u l=0.3u ng=36 $ 36x the replica M4R, about 3.7 mA at gm/Id 5.2
XRB4 vb4 g4 vss rhigh w=1u l=6.65u b=0 $ 10 kohm
XC4 g4 vdd cap_cmim w=50u l=50u $ 3.8 pF keeps the M4 gate quiet at RF

.ends lna_cancel
