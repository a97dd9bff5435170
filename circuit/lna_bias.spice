* rutile_lna bias network
.subckt lna_bias iref pd pdb vbp1 vb2 vb3 vb4 vb5 vbo vbc vdd vss

* invert pd for the switches to vdd
XMIP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, drives only the gates of three narrow switches
XMIN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* take the reference
XMREF iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 100 uA, 2 um of width for each 50 uA in every NMOS mirror
XSWR iref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the NMOS mirror gates at vss asleep, when iref is off

* bias the M1P gate
XMNA vbp1 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 50 uA
XMP1R vbp1 vbp1 vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 $ replica of M1P at one thirtieth

* bias the M2 gate through a cascoded replica
* The replica's cascode puts its M2 finger at the drain voltage of M2, so I2 holds over corners.
XMPB vb2 vbp1 vdd vdd sg13_lv_pmos w=5.5u l=0.18u ng=2 $ 69 uA from the M1P replica gate, I2 over 108
XM2D c2r vb2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M2 at 1/108 of its width, one 5 um finger
XMCR vb2 vbc c2r vss sg13_lv_nmos w=5u l=0.13u ng=1 $ MC at 1/108 of its width, one 5 um finger

* set the cascode gate
* A dense diode of the cascode's length tracks its VGS, so c2 keeps about 70 mV over the
* saturation voltage of M2 at every corner.
XMPC vbc vbp1 vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 $ 50 uA
XMBC vbc vbc vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ 110 uA/um

* source the M3 replica current
XMNB pl iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 50 uA
XMPL pl pl vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ long devices, so the f node may sit 0.35 V below vdd
XMPF f pl vdd vdd sg13_lv_pmos w=48u l=1u ng=12 $ 75 uA, I3 over 36

* replicate the M2, M3, M4 branch at one thirty-sixth
* M3R must carry exactly the current of MPF, so the loop through MLS moves vb4 until M4R
* makes up the rest of the M2R current, with lr at the level of lnaout.
XM2R c2rr vb2 vss vss sg13_lv_nmos w=15u l=0.13u ng=3 $ M2 at 1/36 of its width, three 5 um fingers
XMCRR lr vbc c2rr vss sg13_lv_nmos w=15u l=0.13u ng=3 $ MC at 1/36 of its width, three 5 um fingers
XM3R f vb3 lr lr sg13_lv_nmos w=4.75u l=0.13u ng=1 $ M3 at one thirty-sixth, gate on vb3 as M3
XISOR lr vdd vss isolbox l=11.5u w=8.11u $ own p-well, as M3
XM4R lr vb4 vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 $ M4 at one thirty-sixth

* shift f down to vb4
XMLS vdd f vb4 vss sg13_lv_nmos w=8u l=0.5u ng=2 $ follower, keeps f high enough for MPF and M3R
XMNS vb4 iref vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 25 uA
XCF f vss cap_cmim w=10u l=10u $ 0.15 pF, dominant pole of the replica loop

* filter the M3 gate supply
* vb3 carries no DC current, so it sits at vdd and keeps the headroom at lnaout, while the
* filter keeps supply ripple above 0.5 MHz off the follower gates.
XRV3 rv3 vb3 vss rhigh w=0.5u l=29.4u b=0 $ 80 kohm
XSWV rv3 pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ opens RV3 asleep; no DC current awake, so narrow
XSW3 vb3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ takes M3 and M3R off asleep through RB3, which would leave lnaout high and the M2 stack leaking
XCV3 vb3 vss cap_cmim w=51.6u l=51.6u $ 4 pF, 0.32 us with XRV3

* mirror the follower source reference
XMN0 vbo iref vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 25 uA
XMPO vbo vbo vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ one finger of each follower source, VSG low enough for XMN0 at ss_hot

* sense at the zero-tempco current density
XMPS sense_drain vbo vdd vdd sg13_lv_pmos w=4.12u l=0.5u ng=1 $ 25 uA, the vbo finger widened 3% for XMN0's drain voltage
XMSENSE sense_drain sense vss vss sg13_lv_nmos w=2.4u l=1u ng=1 $ zero tempco near 11 uA/um, VGS about 0.5 V

* drive vb5
XMF vss sense_drain vb5 vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ level shift that keeps MSENSE saturated
XRU ru vb5 vss rppd w=0.5u l=8u b=0 $ 4.2 kohm pull-up, so MF still carries about 7 uA with vb5 near vdd at ss_cold
XSWU ru pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ opens RU asleep, which would otherwise hold vb5 near 0.8 V and leave RU and MR drawing about 0.18 mA; at 4 um it adds about 0.5 kohm, which the vb5 loop takes up

* replicate M5 on a scaled rsil source load
* The loop holds the drop on RR at the VGS of MSENSE, so I5 follows 1/rsil. MR runs
* at about a sixth of the current density of M5, so its VGS is lower and that drop maps to
* about 0.34 V on RS at tt and 0.37 V at ss_hot.
XMR vdd vb5 sense sense sg13_lv_nmos w=36u l=0.15u ng=12 $ 100 uA, 3 um fingers and the length of M5
XISO5R sense vdd vss isolbox l=13.96u w=10.5u $ own p-well, as M5
XRR1 rr1 sense vss rsil w=0.5u l=94u b=0 $ 5.1 kohm in four units, stacked over the RS units with the foot of RS as their vss
XRR2 rr1 rr2 vss rsil w=0.5u l=94u b=0
XRR3 rr3 rr2 vss rsil w=0.5u l=94u b=0
XRR4 rr3 vss vss rsil w=0.5u l=94u b=0

.ends lna_bias
