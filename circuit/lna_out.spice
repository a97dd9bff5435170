* rutile_lna output followers
.subckt lna_out spn spp outp outn vbo pdb vdd vss

* follow spn on outp
XC6 gp spn cap_cmim w=86u l=86u $ 11 pF, about 50 times the follower gate load; bottom plate on the driven side
XRBP gp vss vss rhigh w=0.5u l=6u b=0 $ 20 kohm, 0.22 us with C6, 0.35 us at ss_cold
XMFP vss gp outp outp sg13_lv_pmos w=480u l=0.15u ng=192 $ own n-well, 23 mS at 1.68 mA, gm/Id 14
XMSP outp vbo vdd vdd sg13_lv_pmos w=280u l=0.5u ng=70 $ 70 fingers of the vbo replica, gm/Id 7

* follow spp on outn
XC7 gn spp cap_cmim w=86u l=86u $ 11 pF, about 50 times the follower gate load; bottom plate on the driven side
XRBN gn vss vss rhigh w=0.5u l=6u b=0 $ 20 kohm, 0.22 us with C7, 0.35 us at ss_cold
XMFN vss gn outn outn sg13_lv_pmos w=480u l=0.15u ng=192 $ own n-well, 23 mS at 1.68 mA, gm/Id 14
XMSN outn vbo vdd vdd sg13_lv_pmos w=280u l=0.5u ng=70 $ 70 fingers of the vbo replica, gm/Id 7

* decouple the source gates
XCBO vbo vdd cap_cmim w=45u l=20u $ 1.35 pF, holds vbo against output feedthrough; low enough to sit between the gate feeds

* turn the follower sources off asleep
XSWO vbo pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ also takes MPS off; carries only leakage

.ends lna_out
