* rutile_lna top level
.subckt rutile_lna rfin rfin_cs outp outn iref trim0 trim1 trim2 pd vdd vss

* wire the signal path
xmatch rfin x vbp1 pdb vdd vss lna_match
xcancel rfin_cs x lnaout vb2 vb3 vb4 vbc pd pdb vdd vss lna_cancel
xsplit lnaout spn spp vb5 trim0 trim1 trim2 pd vdd vss lna_split
xout spn spp outp outn vbo pdb vdd vss lna_out

* bias every block, and invert pd for the switches to vdd
xbias iref pd pdb vbp1 vb2 vb3 vb4 vb5 vbo vbc vdd vss lna_bias

.ends rutile_lna
