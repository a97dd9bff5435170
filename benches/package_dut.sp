* rutile_lna in its package, as the package benches see it
.include ../circuit/rutile_lna.spice

* feed the die through its bondwires from an ideal board supply
vboard board_vdd 0 {vdd}
lvdd board_vdd vdd 1n
lvss vss 0 0.5n

* place the LNA, its ground the die's vss
xdut rfin rfin_cs outp outn iref trim0 trim1 trim2 pd vdd vss rutile_lna

* load rfin with the pad, which returns to the die's ground
cpad rfin vss 300f

* hold trim code 3 and pd low on the die's own rails
vtrim0 trim0 vdd 0
vtrim1 trim1 vdd 0
vtrim2 trim2 vss 0
vpd pd vss 0

* load the outputs as the mixer inputs on the same die do
cloadp outp vss 250f
cloadn outn vss 250f

* draw the reference from the die's supply
iref vdd iref 100u
