* rutile_lna bias network
.subckt lna_bias iref vbp1 vb2 vb4 vb5 vbo vdd vss

* take the reference
XMREF iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 100 uA, 2 um of width for each 50 uA in every NMOS mirror

* bias the M1P gate
XMNA vbp1 iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 50 uA
XMP1R vbp1 vbp1 vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 $ replica of M1P at one thirtieth

* bias the M2 gate
* The vb2 diode runs about 15% denser than M2 because M2 sits at the lower drain voltage of lnaout.
XMPB vb2 vbp1 vdd vdd sg13_lv_pmos w=9.2u l=0.18u ng=2 $ 115 uA from the M1P replica gate
XM2D vb2 vb2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ replica of M2, one finger of 72

* source the M3 replica current
XMNB pl iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 50 uA
XMPL pl pl vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ long devices, so the f node may sit 0.35 V below vdd
XMPF f pl vdd vdd sg13_lv_pmos w=62u l=1u ng=16 $ 97 uA, I3 over 36

* replicate the M2, M3, M4 branch at one thirty-sixth
* M3R must carry exactly the current of MPF, so the loop through MLS moves vb4 until M4R
* makes up the rest of the M2R current, with lr at the level of lnaout.
XM2R lr vb2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ two fingers of M2
XM3R f vdd lr lr sg13_lv_nmos w=1u l=0.3u ng=1 $ M3 at one thirty-sixth, gate at vdd as M3
XISOR lr vdd vss isolbox l=5u w=5u $ own p-well, as M3
XM4R lr vb4 vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 $ M4 at one thirty-sixth

* shift f down to vb4
XMLS vdd f vb4 vss sg13_lv_nmos w=8u l=0.5u ng=2 $ follower, keeps f high enough for MPF and M3R
XMNS vb4 iref vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 25 uA
XCF f vss cap_cmim w=10u l=10u $ 0.15 pF, dominant pole of the replica loop

* mirror the follower source reference
XMN0 vbo iref vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 25 uA
XMPO vbo vbo vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 $ one finger of each follower source

* sense at the zero-tempco current density
XMPS sense_drain vbo vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 $ 25 uA
XMSENSE sense_drain sense vss vss sg13_lv_nmos w=2.4u l=1u ng=1 $ zero tempco near 11 uA/um, VGS about 0.5 V

* drive vb5
XMF vss sense_drain vb5 vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ level shift that keeps MSENSE saturated
XRU vdd vb5 vss rppd w=0.5u l=10u b=0 $ 5.2 kohm pull-up, 30 uA

* replicate M5 on a scaled rsil source load
* The loop holds the drop on RR at the VGS of MSENSE, so I5 follows 1/rsil. MR runs
* at a fifth of the current density of M5, so its VGS is lower and that drop maps to
* about 0.35 V on RS.
XMR vdd vb5 sense sense sg13_lv_nmos w=16u l=0.13u ng=8 $ 100 uA, 2 um fingers as M5
XISO5R sense vdd vss isolbox w=6u l=5u $ own p-well, as M5
XRR sense vss vss rsil w=0.5u l=380u b=0 $ 5.1 kohm

.ends lna_bias
