* rutile_lna top level
.subckt rutile_lna rfin rfin_cs outp outn iref trim0 trim1 trim2 vdd vss

* wire the signal path
xmatch rfin x vbp1 vdd vss lna_match
xcancel rfin_cs x lnaout vb2 vb3 vb4 vbc vdd vss lna_cancel
xsplit lnaout spn spp vb5 trim0 trim1 trim2 vdd vss lna_split
xout spn spp outp outn vbo vdd vss lna_out

* bias every block
xbias iref vbp1 vb2 vb3 vb4 vb5 vbo vbc vdd vss lna_bias

.ends rutile_lna
