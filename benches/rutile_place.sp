* rutile_lna placed as the benches see it, pd left to the bench
.include ../circuit/rutile_lna.spice

* place the LNA
xdut rfin rfin_cs outp outn iref trim0 trim1 trim2 pd vdd 0 rutile_lna

* load rfin with the pad
cpad rfin 0 300f

* hold the trim code
.include trim_code.sp

* load the outputs as the mixer inputs do
cloadp outp 0 250f
cloadn outn 0 250f
