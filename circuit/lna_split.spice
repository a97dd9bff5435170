* rutile_lna phase splitter
.subckt lna_split lnaout spn spp vb5 trim0 trim1 trim2 pd vdd vss

* couple the input and bias the gate
XC5 lnaout g5 cap_cmim w=57u l=65u $ 5.6 pF, 55x the 0.1 pF gate load of M5, so the divider passes 0.98
XRB5 g5 vb5 vss rhigh w=0.5u l=10u b=0 $ 33 kohm, 160 ns with C5, under 0.005 of noise factor at 170 MHz
XSW5 g5 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ turns M5 off asleep and pulls vb5 down through RB5; carries only leakage

* split into drain and source
* M5 runs at 0.2 V of overdrive at ss_hot, where its current density is lowest. L sits above
* minimum because the shorter device's threshold at ss_cold would push vb5 against vdd.
XM5 spn g5 spp spp sg13_lv_nmos w=93u l=0.15u ng=31 $ 2.1 mA, 3 um fingers as the bias replica; the width sets gm5 against RS

* Put M5 in its own p-well tied to spp. Without body effect each side gains
* about 0.4 dB, and the well junction supplies most of the source-side cap.
XISO5 spp vdd vss isolbox l=24.03u w=8.35u $ well junction to vdd, as drawn around M5, balanced by the trim bank

* load the drain with four 40 ohm units
XRD1 vdd rd1 vss rsil w=4u l=21.7u b=0 $ 160 ohm in all, 0.34 V at 2.1 mA
XRD2 rd1 rd2 vss rsil w=4u l=21.7u b=0
XRD3 rd2 rd3 vss rsil w=4u l=21.7u b=0
XRD4 rd3 spn vss rsil w=4u l=21.7u b=0

* load the source with the same units
XRS1 spp rs1 vss rsil w=4u l=21.7u b=0 $ equal to RD, so spn and spp carry equal and opposite signal
XRS2 rs1 rs2 vss rsil w=4u l=21.7u b=0
XRS3 rs2 rs3 vss rsil w=4u l=21.7u b=0
XRS4 rs3 vss vss rsil w=4u l=21.7u b=0

* trim the source side with 9.8 fF units switched to vss
XCT0 spp ct0 cap_cmim w=2.5u l=2.5u $ one unit, about 0.4 degree at 900 MHz
XMT0 ct0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch width in step with its capacitance
XCT1A spp ct1 cap_cmim w=2.5u l=2.5u
XCT1B spp ct1 cap_cmim w=2.5u l=2.5u
XMT1 ct1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCT2A spp ct2 cap_cmim w=2.5u l=2.5u
XCT2B spp ct2 cap_cmim w=2.5u l=2.5u
XCT2C spp ct2 cap_cmim w=2.5u l=2.5u
XCT2D spp ct2 cap_cmim w=2.5u l=2.5u
XMT2 ct2 trim2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends lna_split
