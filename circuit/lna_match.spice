* rutile_lna matching stage
.subckt lna_match rfin x vbp1 pdb vdd vss

* share the stage current in M1N and M1P
XM1N x rfin vss vss sg13_lv_nmos w=100u l=0.18u ng=80 $ gm/Id about 11 at 1.5 mA, L above minimum to raise the resistance at x; 1.25 um fingers hold its gate poly under 1 ohm
XM1P x gp vdd vdd sg13_lv_pmos w=120u l=0.18u ng=60 $ 30x the vbp1 diode's width, 1.5 mA, gm/Id about 8 so gm1 is near 28 mS; 2 um fingers for its gate poly

* close the shunt feedback
XRF rfin x vss rppd w=8u l=16.3u b=0 $ about 534 ohm, sets rfin at the DC level of x and the gain at x; 8 um wide for a low-resistance via stack on its rfin head

* couple and bias the M1P gate
XC1 rfin gp cap_cmim w=55u l=55u $ 4.5 pF, nine times the M1P gate load with its Miller part
XRB1 vbp1 gp vss rhigh w=1u l=13.4u b=0 $ 20 kohm, 90 ns with C1

* turn M1P off asleep
XSWP gp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ carries only leakage, so narrow: about 0.5 fF on gp

.ends lna_match
