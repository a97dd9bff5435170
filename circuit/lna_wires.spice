* rutile_lna estimated wire loads

* Plain capacitors on purpose: these stand for routing parasitics, not devices, and the extracted layout replaces the whole cell.
.subckt lna_wires rfin x lnaout spn spp outp outn vss
cw_rfin rfin vss 40f
cw_x x vss 20f
cw_lnaout lnaout vss 40f
cw_spn spn vss 15f
cw_spp spp vss 15f
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends lna_wires
