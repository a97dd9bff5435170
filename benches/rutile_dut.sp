* rutile_lna as the benches see it
.include ../circuit/rutile_lna.spice

* device under test
xdut rfin rfin_cs outp outn iref trim0 trim1 trim2 vdd 0 rutile_lna

* trim code held in every bench
.include trim_code.sp

* mixer-input loads
cloadp outp 0 250f
cloadn outn 0 250f
