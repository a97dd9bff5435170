* rutile_lna noise-canceling stage
.subckt lna_cancel rfin_cs x lnaout vb2 vb3 vb4 vbc pd pdb vdd vss

* drive lnaout from the input through M2
XM2 c2 g2 vss vss sg13_lv_nmos w=540u l=0.13u ng=135 $ 108x the vb2 replica's width, 7.4 mA at gm/Id 12, gm2 89 mS; 4 um fingers hold its gate poly under 1 ohm
XC2A g2 rfin_cs cap_cmim w=52.5u l=52.5u $ four units, 16.5 pF, over twenty times the 0.7 pF gate load of M2, bottom plate on the driven side
XC2B g2 rfin_cs cap_cmim w=52.5u l=52.5u
XC2C g2 rfin_cs cap_cmim w=52.5u l=52.5u
XC2D g2 rfin_cs cap_cmim w=52.5u l=52.5u
XRB2 vb2 g2 vss rhigh w=1u l=10u b=0 $ 15 kohm, 0.25 us with C2, so that g2 recovers from the step of rfin on waking

* cascode M2
* The cascode takes M2's drain conductance off lnaout and its Miller charge off rfin.
XMC lnaout vbc c2 vss sg13_lv_nmos w=540u l=0.13u ng=135 $ as wide as M2 and in step with its fingers, so c2 sits 70 mV over M2's saturation voltage
XCC vbc vss cap_cmim w=50u l=50u $ 3.8 pF, holds the cascode gate still against its Cgs

* follow x in M3, in its own p-well
* Tie the p-well to lnaout so that M3 has no body effect, which buys about 0.1 V at lnaout.
XM3 vdd g3 lnaout lnaout sg13_lv_nmos w=171u l=0.13u ng=57 $ 2.7 mA at gm/Id 11, low VGS for cascode headroom; 3 um fingers for its gate poly
XISO lnaout vdd vss isolbox l=36.67u w=11.5u $ isolated p-well around M3, as drawn
XC3 x g3 cap_cmim w=31u l=25u $ 1.16 pF, eight times the M3 gate load, whose drain side is not bootstrapped
XRB3 vb3 g3 vss rhigh w=1u l=42u b=0 $ 60 kohm, its noise at 170 MHz stays under 0.02 of F at bcs

* bleed current into lnaout
XM4 lnaout g4 vdd vdd sg13_lv_pmos w=216u l=0.3u ng=36 $ 36x the replica M4R, 4.9 mA at gm/Id 4.4
XRB4 vb4 g4 vss rhigh w=1u l=6.65u b=0 $ 10 kohm
XC4 g4 vdd cap_cmim w=50u l=50u $ 3.8 pF keeps the M4 gate quiet at RF

* turn M2, MC and M4 off asleep
* M3 needs no switch of its own: lna_bias pulls vb3 to vss, and g3 follows through RB3.
XSW2 g2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ carries only leakage, so narrow: about 0.5 fF on g2
XSWC vbc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ also takes the replica cascodes off
XSW4 g4 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ also lifts vb4 through RB4, which holds MLS off

.ends lna_cancel
