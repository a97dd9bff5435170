* rutile_lna output followers
.subckt lna_out spn spp outp outn vbo vdd vss

* follow spn on outp
XC6 spn gp cap_cmim w=30u l=30u $ 1.35 pF, 2% loss against the follower gate
XRBP gp vss vss rhigh w=0.5u l=30u b=0 $ 98 kohm, 130 ns with C6
XMFP vss gp outp outp sg13_lv_pmos w=60u l=0.13u ng=30 $ own n-well, 10 mS at 1.5 mA
XMSP outp vbo vdd vdd sg13_lv_pmos w=300u l=0.2u ng=60 $ 60 fingers of the vbo replica, gm/Id 10.8

* follow spp on outn
XC7 spp gn cap_cmim w=30u l=30u $ 1.35 pF, 2% loss against the follower gate
XRBN gn vss vss rhigh w=0.5u l=30u b=0 $ 98 kohm, 130 ns with C7
XMFN vss gn outn outn sg13_lv_pmos w=60u l=0.13u ng=30 $ own n-well, 10 mS at 1.5 mA
XMSN outn vbo vdd vdd sg13_lv_pmos w=300u l=0.2u ng=60 $ 60 fingers of the vbo replica, gm/Id 10.8

* decouple the source gates
XCBO vbo vdd cap_cmim w=30u l=30u $ 1.35 pF, holds vbo against output feedthrough

.ends lna_out
