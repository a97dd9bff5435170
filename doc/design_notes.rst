Design notes
============

Each entry is a failure met while rutile_lna was brought up or closed over corners, with its cause and the fix taken. Figures are schematic figures unless an entry says otherwise. Whole-LNA figures come from ``signoff sim`` or ``signoff run`` on ``signoff/rutile_lna.toml``, from ``make twotone``, ``make crossings`` and ``make noise-contributors``, or from probe decks of the same netlist at 500 and 900 MHz (a per-stage gain chain, an operating point and a two-tone split by node). Block figures of the first cut come from block testbenches with stand-in sources and loads, run while the blocks were sized and not kept in the project.

Gain budget at every corner
---------------------------

The differential gain from the EMF at 900 MHz, the band edge where it is least, splits into three stages. The core takes the EMF to lnaout (the input divider, the matching stage and the canceling path together), the splitter turns lnaout into v(spn) - v(spp), and the followers pass that to the outputs. Figures in dB, from the gain-chain probe on the schematic, with Rf at 500 ohm as the corners were closed before drawing (Rf went to 545 ohm afterwards, see Drawing and extraction).

.. list-table::
   :header-rows: 1

   * - Corner
     - Core, EMF to lnaout
     - Splitter, both sides
     - Followers
     - Total
   * - tt
     - 12.55
     - 2.61
     - -0.72
     - 14.45
   * - ss_hot
     - 12.69
     - 2.61
     - -0.74
     - 14.56
   * - ss_cold
     - 13.46
     - 2.72
     - -0.68
     - 15.50
   * - ff_cold
     - 12.40
     - 2.46
     - -0.71
     - 14.15
   * - ss_hot_bcs
     - 11.57
     - 2.29
     - -0.77
     - 13.08

Against the first cut at ss_hot_bcs (10.67 dB), the core gives 1.70 dB more and the followers 0.72 dB more, while the splitter stays where it was.

- Core, +1.70 dB. M2 is cascoded (MC), which takes M2's drain conductance (5 to 7 mS, gds/gm 0.06 to 0.09) off lnaout. The follower then passes most of M2's current into the node, and the core's gain is close to a_x + gm2'/gm3 with a_x the gain from rfin to x. The cascode also removes the Miller charge of M2 from rfin (S11 went from -11.3 to -15.2 dB at tt), which bought a wider M2 (540 um, gm2 89 mS at tt) and a larger Rf (545 ohm against 405 ohm, raised from 500 ohm after the layout). The core falls 1.1 dB from ss_hot to ss_hot_bcs because Rf and the gain at x fall with the bcs rppd (-10%).
- Splitter, 0 dB. Within M5's rules (overdrive at least 0.2 V at ss_hot, VDS5 at least 0.35 V at 1.14 V) each side passes at most about 0.67 at every corner and 0.65 at ss_hot_bcs. The bound is M5's drain conductance: gds/gm stays at 0.04 to 0.08 at a VDS of 0.4 V for every length from 0.13 to 1 um, and the overdrive rule at ss_hot caps gm5 RS at about 2.9 at ss_hot_bcs.
- Followers, +0.72 dB. The followers are 480 um at L = 0.15 um and 1.68 mA (gm/Id 14), and their current sources run at gm/Id 7 with L = 0.5 um, so the follower passes 0.915 to 0.925 at every corner against 0.842 to 0.861.

The input capacitance stays within the S11 budget, since the cascode removed more than the wider M2 added: S11 is at most -11.8 dB at the locked corners and -11.7 dB at the worst crossing (ff, 1.14 V, 85 C, wcs passives).

First cut, core
---------------

Gain short of the budget
   The core gave about 10.2 dB from the EMF to lnaout with Rf = 300 ohm, against about 14 dB in the budget. M2 at L = 0.13 um has a gds/gm of 0.06 to 0.07 in this kit, so about 5 mS of drain conductance loads lnaout against 15 mS of gm3, and the follower passes about 0.67 instead of 0.93. Rf was raised to about 405 ohm, M1N and M1P were widened at L = 0.18 um to hold the input resistance near 46 ohm, and C1 was enlarged. The core then gave about 11.5 dB at 500 MHz, and the whole LNA missed the gain row at ss_hot (11.85 dB at 900 MHz). The cascode in the section on closing the corners removed that drain conductance.

Canceling ratio below 1 + Rf/Rs
   With Rf = 405 ohm, full canceling needs an effective gm2/gm3 near 9, and the core runs at about 4.7. NF of the core stayed flat (2.37 to 2.40 dB at 500 MHz) for M3 widths of 28 to 56 um, because M2, M4 and Rf dominate the noise, so the ratio was left at 4.7 rather than spend headroom at lnaout.

False operating point in the core testbench
   ngspice's first direct solve of the core alone converged to points that break KCL, one with the replica node lr below vss and one at ss_hot with the supply sinking 21.7 mA. The core testbench used ``.options noopiter`` and a ``.nodeset`` to reach the true point. The whole-LNA testbenches converge directly at tt and after ngspice's dynamic gmin stepping at ss_hot, ss_cold and ff_cold, never by the transient fallback, and the ac testbench prints the supply current so that a false point shows.

Replica current source short
   The PMOS that feeds node f of the I3 replica gave 75 uA instead of 87.5 uA at L = 0.5 um, because its VSD was only 0.2 V. The PMOS pair was moved to L = 1 um and the level-shift follower widened to lower f.

M2 current low against its diode
   M2 carried 15 to 18% less than its share because its drain sits at lnaout (about 0.4 V) while the vb2 diode sits at 0.59 V. The diode is fed 115 uA instead of a plain 1/72 share.

Headroom at ss_hot
   With M3 at 28 um, lnaout left only 0.03 V over the saturation voltage of M2 at ss_hot. M3 was widened to 36 um, which gives 0.107 V at ss_hot and 0.246 V at tt.

Bias resistor noise of M3
   RB3 at 20 kohm added 0.028 to the noise factor at 170 MHz, over the 0.02 allowed for an uncanceled gate bias. It is now 40 kohm (0.014).

C2 against its load
   C2 at 15 pF was 9.4 times the whole gate load of M2 (1.65 pF, measured from AC gate current). The 30 kohm bias resistor and the 0.5 us limit on bias RC leave room for at most about 16.6 pF, so the two rules nearly collide. Four 52.5 um units give 16.5 pF, ten times the load, with an RC just under 0.5 us.

First cut, splitter and outputs
-------------------------------

vb5 against the rail
   A PMOS mirror into a diode-connected replica of M5 needs vb5 of 1.04 V at tt and more than the supply at ss_cold. vb5 is now driven by a loop through an rppd pull-up and a PMOS follower, which holds the drop on a scaled rsil replica at the VGS of a sense device.

Sense device stack
   A zero-tempco sense device behind a PMOS diode mirror needed more than 1.14 V of stack. The replica now runs at a fifth of the current density of M5 and takes the VGS of the sense device directly.

Sense device out of saturation
   With a 2 um level-shift follower the sense device had 0.2 V of VDS, which moved the regulated point. The follower is now 10 um wide, giving 0.41 V.

Balance capacitance from the plan
   The 0.3 pF of source-side capacitance from the plan gave 8.5 degrees of phase error. The need measured in the splitter testbench is about 100 fF.

Weak followers
   30 um PMOS followers with 0.13 um current sources gave a gain of 0.81, from low follower gm and high source gds. 60 um followers with 0.2 um sources give 0.89.

Follower current off its replica
   Current-source fingers that did not match the vbo replica finger gave 1.75 mA instead of 1.5 mA. Every finger is now 5 um wide.

Splitter gain with body effect
   With M5's body at vss each side of the splitter passed 0.637, and the whole LNA gave 11.53 dB at 900 MHz. M5 and its replica now sit in their own p-wells tied to their sources, and the well junction on spp takes the place of the fixed MOS capacitor. The whole LNA gives 12.24 dB at tt, and trim code 3 still gives the least phase error (0.08 degree).

Testbenches and measurement
---------------------------

Source resistor temperature
   A resistor with the instance parameter ``temp=16.85`` makes its thermal noise at 317 K in ngspice 45 (16.85 C plus the nominal 27 C), whatever the circuit temperature, which overstates NF by about 0.4 dB. ``dtemp`` works but needs the circuit temperature, which a testbench does not know. The noise testbenches use a noiseless source (``noisy=0``) and the measurement code computes F = 1 + inoise^2/(4 k 290 K Rs). The test suite keeps the instance-temperature case as a listed miss.

Analysis run twice
   With a ``.tran`` line in the netlist and ``run`` in the control block, ngspice ran the transient twice, and the second ``.meas ... param`` failed to insert its value. The transient and its measures now live in the control block only.

Bias branch names
   Merging the bias branches of the core and the splitter into one block gave two instances named ``XISOR``, and ngspice stopped with "device already exists". The splitter's replica well is now ``XISO5R``.

Second noise plot
   The canceling testbench first read its grounded run from the plot ``noise2``, which holds the integrated noise of the first run, and ngspice warned that ``inoise_spectrum`` was not available. Each ``.noise`` makes two plots, so the second spectrum is in ``noise3``.

Minus sign in wrdata
   ``wrdata gmid.txt -i(vn013) -i(vn018) ...`` was read as one difference of currents, so the file held fewer columns than its header. The gm/Id testbench writes the currents as they are and the plot script takes their magnitude.

Linearized plot
   The first two-tone probe linearized v(outp), v(outn) and v(emf) and then asked for v(xdut.lnaout), and ngspice answered "no such vector", because ``linearize`` makes a new plot that holds only the vectors it was given. Every vector a testbench writes after a transient is now named in its one ``linearize`` line.

Noise summary without a figure
   ``make noise-contributors`` first stopped with "no line 'name = number' was printed", since the noise_sum testbench only wrote raw files and ``signoff sim`` reports a testbench that prints nothing as failed. It now prints the output noise density at 900 MHz as well.

Closing the corners
-------------------

Gain and NF at ss_hot_bcs
   The first cut gave 10.67 dB and 5.53 dB at ss_hot_bcs. Three causes were found with the gain chain and a noise summary: M2's drain conductance loaded the follower M3, so the core passed only about 0.67 of the x path; the bcs rppd lowered Rf and the gain at x; and the output stage made 48% of the output noise at 900 MHz. The fixes were the cascode MC, Rf raised to 500 ohm with M2 widened into the S11 margin that the cascode freed, and the output stage below. The schematic now gives 13.08 dB and 3.96 dB there.

Cascode gate not quiet
   The first cascode had its gate on a bare diode. The Cgs of MC carried lnaout's swing onto vbc, c2 then moved 4.6 times v(rfin), and the core gained nothing (3.51 against 3.55 at 900 MHz, tt). A 3.8 pF cap_cmim from vbc to vss (XCC) holds the gate, and the core rose to 4.4.

M2 in triode behind its cascode
   With vbc from a 1 um by 0.5 um diode, vbc was 0.68 V and c2 sat at 23 mV, so M2 was in triode (gds2 0.3 S). A long diode at 1.5 um went too far (vbc 1.05 V, MC in triode). With a 0.7 um diode c2 held, but it moved from 0.20 V at ss_cold to 0.30 V at ss_hot, because the long diode's VGS rises with temperature faster than that of MC. The cascode gate now comes from a dense 0.45 um by 0.13 um diode (XMBC, 110 uA/um), whose VGS tracks MC: c2 clears M2's saturation voltage by 70 to 75 mV at every corner, and MC clears its own by at least 0.12 V.

M2's current off its diode
   M2 carried 17% less at ss_hot than at tt, because its diode sat at VDS = VGS while M2 sat at lnaout. The diode XM2D now has its own cascode XMCR on vbc, so the replica finger sits at M2's drain voltage. I2 is 7.44 mA at tt, 6.95 mA at ss_hot and 6.63 mA at ss_cold (make oppoint); the rest of the spread is the PMOS mirror from vbp1.

Canceling against linearity
   With the cascode, the core's gain and canceling both rise as gm3 falls, and at I3 = 1.2 mA the NF at tt was 3.33 dB. But M3 carries M2's signal current, and at 1.2 mA the two-tone IIP3 at -40 dBm per tone was -9.5 dBm at tt (-7.2 dBm at lnaout alone). Three attempts traded the two, each in the whole LNA with the final splitter and followers (schematic, IIP3 from the differential output or the splitter, at -40 dBm per tone):

   1. I3 1.75 mA, M3 108 um: IIP3 -10.0 dBm at ss_hot, -9.2 dBm at ss_cold; gain 13.93 dB and NF 3.48 dB at ss_hot_bcs.
   2. I3 2.4 mA, M3 144 um: -9.2 dBm at ss_hot; gain 13.42 dB and NF 3.75 dB at ss_hot_bcs.
   3. I3 3.0 mA, M3 180 um: -8.6 dBm at ss_hot; gain 13.00 dB and NF 4.00 dB at ss_hot_bcs, which sits on the design margins.

   The design keeps I3 = 2.7 mA (M3 171 um), between attempts 2 and 3. At 2.5 mA (M3 162 um) ``make twotone`` gave -9.02 dBm at ss_hot, just short of the project's aim of -9 dBm; at 2.7 mA it gives -8.83 dBm at ss_hot and -8.67 dBm at ss_cold, with 13.08 dB of gain and 3.96 dB of NF at ss_hot_bcs. The locked row (-10 dBm) is judged on the model. Two other levers were tried and dropped: RD = RS of 140 ohm bought 0.34 dB of IIP3 at ss_hot for 0.12 dB of gain, and a narrower M5 (44 um) 0.28 dB for 0.30 dB of gain. At the slow corners the splitter sets most of the intercept: at ss_hot the core alone gives -5.7 dBm at lnaout.

Splitter gain out of reach
   The aim was 0.74 a side at every corner. Three attempts missed it (sides at tt, ss_hot, ss_cold, ff_cold, ss_hot_bcs):

   1. M5 at 128/0.35 um: 0.684, 0.671, 0.699, 0.688, 0.646. gds/gm fell only to 0.04 to 0.064, the gate load rose to about 200 fF, and code 3 left 5.6 to 10.2 degrees.
   2. M5 at 62/0.13 um with I5 RS at 0.39 V: 0.678, 0.674, 0.684, 0.669, 0.652. A higher I5 RS lowers VDS5 and raises gds/gm, and at ss_cold vb5 reached vdd, so I5 no longer followed the replica.
   3. The p-well coupled to the gate, so gmb adds to gm: 0.693, 0.686, 0.698, 0.685, 0.666. The source side loses the well junction, so code 3 left 2.8 to 5.5 degrees and the trim bank would need a redesign.

   The kept splitter runs M5 at 62/0.15 um with its replica at the same length. The longer device keeps vb5 34 mV below vdd at ss_cold, where the minimum length left 12 mV and let the loop go slack, and the overdrive is at least 0.203 V at every corner. C5 is 4.9 pF (the divider passes 0.985).

Output stage noise
   The follower current sources at gm/Id 10.8 made 28% of the output noise and the followers 20%. A first try put the sources at gm/Id 5 (144 um, L = 0.5 um), but the vbo diode then needed 0.775 V of VSG and left vbo at 0.365 V at ss_hot, under the 0.378 V that XMN0 needs to stay saturated. The sources now run at gm/Id 7 (280 um, L = 0.5 um, XMN0 keeps 0.1 V), the followers at 480 um, and C6 and C7 are 11 pF. The stage's share of the output noise at 900 MHz fell to 19.5% at tt and 23.3% at ss_hot_bcs. With 27 kohm gate resistors the bias RC of the followers reached 0.465 us at ss_cold, because rhigh rises when cold; 20 kohm gives 0.35 us. The n-well of each follower to the substrate is not in the kit's MOS model; 120 fF on each output costs about 0.01 of follower gain and is left to the extraction.

M3's gate bias noise at bcs
   RB3 at 40 kohm added 0.033 to the noise factor at 170 MHz at ss_hot_bcs, over the 0.02 allowed for an uncanceled gate bias, because rhigh falls 25% at bcs. It is now 60 kohm.

Supply ripple
   M3's gate was tied to vdd through its bias resistor, so lnaout followed vdd. vb3 now comes from vdd through an 80 kohm and 4 pF filter in lna_bias (0.32 us), which carries no DC current and so keeps the headroom at lnaout. ``make supply`` at tt, on the extracted LNA, gives -1.9 dB from vdd to the differential output at 1 MHz, +2.8 dB at 4 MHz and -1.7 dB at 500 MHz, with lnaout at -7.0 dB and +0.2 dB at 1 and 4 MHz. The filter did not improve the output figure, because two paths remain that it does not reach: RD ties spn to vdd, so ripple appears on one side of the splitter at 0 dB at every frequency, and above the 1.8 MHz corner of C1 and RB1 the gate of M1P follows rfin while its source follows vdd, so M1P's current carries the ripple into x. Both are left as they are; no row bounds the supply rejection, and a user must decouple vdd.

Noise contributors
------------------

From ``make noise-contributors`` (a .noise summary of every generator, schematic, Rf at 500 ohm), at 900 MHz. The share is of the output noise power, and the last column is what each instance adds to the noise factor.

.. list-table::
   :header-rows: 1

   * - Instance
     - tt share
     - tt adds to F
     - ss_hot_bcs share
     - ss_hot_bcs adds to F
   * - xmatch.xrf
     - 21.1%
     - 0.215
     - 20.1%
     - 0.298
   * - xmatch.xm1p
     - 19.5%
     - 0.198
     - 16.8%
     - 0.250
   * - xmatch.xm1n
     - 16.2%
     - 0.164
     - 14.0%
     - 0.208
   * - xcancel.xm2
     - 6.1%
     - 0.062
     - 6.6%
     - 0.099
   * - xsplit.xm5
     - 5.9%
     - 0.059
     - 6.8%
     - 0.101
   * - xout.xmfp
     - 5.1%
     - 0.052
     - 6.3%
     - 0.094
   * - xcancel.xm4
     - 3.7%
     - 0.038
     - 3.8%
     - 0.057
   * - xout.xmfn
     - 3.4%
     - 0.035
     - 4.3%
     - 0.064
   * - xcancel.xm3
     - 2.8%
     - 0.029
     - 3.1%
     - 0.047

The noise factor is 2.02 at tt (3.04 dB) and 2.49 at ss_hot_bcs (3.96 dB). The matching pair and Rf now lead, because gm2'/gm3 is about 3 against the 11 that full canceling needs with Rf = 500 ohm; that is the price of I3 = 2.7 mA for linearity.

Drawing and extraction
----------------------

The layout is drawn by ``scripts/layout.py`` from the kit's PCells, with sizes read from the schematic, and extracted by ``scripts/extract.py``. Figures in this section are extracted unless they say otherwise.

Kit PCell quirks
   The MOS PCell's ``w`` is the total width, not the width of a finger. A gate contact outside the poly bar and a TopMetal1 tab narrower than 1.64 um (TM1.a) failed DRC on the first test cell. The kit's ntap1 draws nBuLay, so Magic read each n-well as a deep n-well; the taps are now drawn from plain layers.

Capacitors and well ties at the new sizes
   C6 and C7 at 86 by 86 um exceed the largest MIM device (5625 um2, MIM.g), so each is drawn as two equal units. The 480 um followers and 280 um sources were too far from a well tie (LU.a), so every PMOS array is split into segments of at most 34 um with taps.

Substrate ties and cut landings
   Every part of N+ active outside NWell must lie within 20 um of a p+ tie in its own p-well (LU.b), and every cut wholly inside the metals it joins (TV1.c, TV2.d and the other enclosure rules). The kit's KLayout deck flags only N+ shapes that reach no tie at all and measures enclosure only on the edges of a cut that lie inside its metal, so ``rutile/rules.py`` reads the GDS against both rules in full, and ``tests/test_rules.py`` runs it on the drawn LNA. M1N and M2 have body taps at their ends only, so a p+ strip under the vss rail along each ties the substrate, and the strip under M2 also holds MC's active above it within 20 um. A supply tie is cut through to its TopMetal2 strap only where the strap covers the whole tie.

Wiring capacitance
   The first complete drawing, with a stub from every source and drain strip and 0.5 um tracks at 1 um pitch, carried 4665 fF of wiring, with 367 fF from outp to vdd and 348 fF from spn to spp, and gave 11.59 dB of transient gain at tt against 13.12 dB on the schematic of that time. Sources joined in Metal1 and drains strapped in Metal2 brought it to 2750 fF, and 0.3 um tracks at 1.2 um pitch with trunks on the nearer side and a mirrored output row to about 1870 fF. The drawing before the supply was redrawn carried 2690 fF, with 180 fF on lnaout (59 fF of it to c2 inside the cascode's fingers) and about 137 fF on each output.

Gain lost to the layout
   With Rf at 500 ohm the extracted LNA gave 12.04 dB at ss_hot_bcs against 13.08 dB on the schematic. The gain chain put most of the loss in the core (-0.75 dB, from the wiring on x and lnaout), then the splitter (-0.17 dB) and the followers (-0.12 dB). C2's units were turned so that their bottom plates sit on rfin_cs, which gained 0.02 dB, and Rf was raised to 545 ohm, which gave 12.44 dB at ss_hot_bcs with S11 at -10.5 dB at ss_hot. The extracted two-tone record (``make twotone``, ``doc/twotone.rst``) still gives at least -8.98 dBm at -40 dBm per tone, at ss_hot, since the wiring also lowers the swing that reaches the splitter.

Balance after drawing
   M5 does not fit the 24 by 5 um isolbox of the schematic, so the box grew to 24.56 by 7.28 um, and spp carries about 50 fF more wiring than spn. With trim code 3 the extracted phase error was 3.1 degrees at tt and 3.9 degrees at ss_hot, and even code 0 left 2.6 degrees. The schematic now takes every isolbox at its drawn size, and a 63 fF cap_cmim (XCBAL) loads spn, so code 3 gives 0.44 degree at tt and 0.69 degree at ss_hot. A 150 fF cap overshot to -4.1 degrees.


Supply wiring too narrow
   The first drawing routed vdd and vss like every other net, on 0.3 um Metal3 tracks with a 0.3 um Metal4 trunk for vdd, and the whole supply current of about 15 mA entered through the 0.3 um vdd pin track. The kit's technology LEF allows an average of 2 mA per um of Metal3 width (0.6 mA on such a track) and 0.4 mA per via cut, and gives 0.103 ohm/sq, so the 247 um of track from the vdd pin to its trunk was about 85 ohm. The drop check gave 1781 mV on vdd and 2009 mV on vss at tt on that drawing, and 46.5 times the LEF limit in the Metal1 strip that carried M2's whole source current to one Via1. The drawing was redrawn for its current, as the next section describes.

A drawing that can be built
---------------------------

The redrawn LNA takes vdd and vss on TopMetal2 straps in the channels between the rows, a vss strap above each row's tracks and a vdd strap below them, joined to a 16 um vss spine along the left edge and a vdd spine along the right edge. Each spine is its net's pin. The high-current devices are drawn as stacked tiers whose shared rails carry c2, lnaout, x and the outputs between neighbouring devices (M2 under MC under M3 and M4, M1N under M1P, each follower under its current source). A supply rail is taken up to TopMetal1 through full arrays of every cut and on to its strap in TopMetal1 columns, and every bias replica sits in its device's tier on the device's own rail. The drop check (the wiring testbench, ``rutile/wiring.py``) judges the result from the GDS at every corner. It compares M2 with XM2D and XM2R, M4 with XM4R, M1P with XMP1R, MSP and MSN with XMPO, and the foot of RS with RR and the sense device. The cascodes MC, XMCR and XMCRR have their sources on c2, c2r and c2rr rather than on a rail, and stand on the vss rail through the devices under them, so they are not compared. Figures in this section are extracted unless they say otherwise.

Strips doubled in Metal2
   The first redraw doubled every source and drain strip in Metal2 over a column of Via1 cuts. The source-to-drain coupling of the strips then took lnaout from 180 to 374 fF, c2 from 139 to 402 fF and each output from 137 to 272 fF, and the gain at tt fell to 13.54 dB (11.15 dB at 1.5 GHz). Each strip is now widened in Metal1 as far as its pitch allows, which carries its fingers' current within the LEF limit, and only the drains cross the gate bar in Metal2. lnaout came back to 212 fF and c2 to 180 fF.

Cut arrays drawn twice
   Neighbouring tiers first abutted their rails instead of sharing them, and each device drew its own cut arrays, so 5348 Via2 errors came from cuts of two arrays overlapping. Tiers now share their boundary rail, and each rail's arrays are drawn once over its whole span.

PCells placed by their outline
   The kit's MOS PCells carry poly (0.18 um) or n-well (0.31 um) beyond the active area, so placing them by their outline put the active area off the rails, which gave GatPoly and Metal1 spacing errors. Each transistor is now placed by its active area.

Trunks through the supply stacks
   The supply stacks were first drawn after the trunk search, so the Metal4 plates over the output stage's rails joined eleven bias nets, vdd and vss in one net. The stacks now leave a gap in Metal4 and its cuts wherever a trunk crosses a rail, and Metal3 and Metal5 carry the rail across it.

A wide pad against a trunk
   A 2 um pad of spp on a trim capacitor touched the vb3 trunk, because the trunk search kept 0.9 um from the centre of a capacitor pin whatever the pin's width. The extraction was refused, as spp and vb3 had become one net. The search now keeps half the pad's width plus 0.4 um.

Isolbox ring off vdd
   When the signal rails lost their Metal3 bar, the supply rails lost the Via2 array that joined their Metal2 to Metal3, and the rings of the isolboxes of M3 and its replica, tied to that rail, were left without vdd. Supply rails are now taken up from Metal2. ``scripts/extract.py`` had also put its ring label at a corner of the ring's bounding box, which fell off the metal once the ring of M5 took a supply stack at its corner, so the label now goes inside the ring's first trapezoid.

TopMetal1 wider than 30 um
   The TopMetal1 from a rail to its strap spanned the whole group, up to 90 um, which needs slits (Slt.c). It now runs in columns of at most 20 um with 2 um slits.

Drop on the core's strap
   With 8 um straps the worst drop on vdd was 13.6 mV at tt. The vdd strap over the core carried M3, M4 and M1P, about 9 mA, over 275 um to the vdd spine (about 0.5 ohm). That strap is now 18 um wide, the bottom vss strap 18 um, and the rails at the group's outer edges 3 um tall, so that each level of cuts has six rows. The worst vdd drop is now 8.14 mV at ff_cold.

Replica off its device
   M4 and its replica M4R, 15 um apart on one rail, differed by 1.25 mV at tt, and the sense device of the I5 loop, in the bias row, by 10.4 mV from the foot of RS. The replica's stretch of rail now has no cuts of its own above Metal2, so its source follows its device's rail, and RR (now four units of 94 um stacked over the RS units) and the sense device take their vss from the foot of RS in Metal1. The largest difference is 0.49 mV at ff_cold.

Contact of a resistor head
   The drop check first counted the contact resistance of each resistor head as wiring. The kit's rsil, rppd and rhigh models hold their own head and contact resistance, so a resistor's terminal is now the Metal1 on its head, while a transistor's stays its diffusion under its contacts.

Planted layout fault
   The old planted layout fault drew every isolbox square in the plain isolbox part, which made M5's p-well about three times as large and failed imbalance_phase. M5's isolbox is now drawn with its tier, and only the bias replica MR keeps the plain part, so that patch could no longer unbalance the splitter and was removed. The layout fault is now one TopVia1 cut on each supply rail instead of an array, which the drop check's vss row catches at every corner.

Gain in the L band
   The stretch row asks for 12 dB up to 1.5 GHz. The schematic gives 12.20 dB at ss_hot_bcs. Three attempts on the redrawn LNA, each extracted and run with the ac testbench at ss_hot_bcs (the first at tt only), missed it:

   1. The first redraw, strips doubled in Metal2: 13.54 dB at 900 MHz and 11.15 dB at 1.5 GHz at tt, against 13.86 and 11.78 dB on the old drawing.
   2. Strips in Metal1, drains over the gate bar in Metal2, replicas on their devices' rails: 12.24 dB and 10.04 dB at ss_hot_bcs.
   3. The splitter row reordered, so that the load string's signal ends face M5 and the trim bank follows it, and RR stacked over the string instead of beside it: spn fell from 172 to 141 fF and spp from 226 to 201 fF, for 12.24 dB and 10.09 dB.

   Lowering the signal rails from 1.8 to 1.2 um moved no node by more than 2%, so it was not kept. The old drawing gave 12.44 dB and 10.33 dB at ss_hot_bcs. The redrawn one gives 12.24 dB and 10.09 dB, so the stretch row stays missed with its best figure of 10.09 dB. Most of what the new drawing adds is inside the devices: 73 fF between lnaout and c2 in the cascode's widened strips, and the area of the 2 um tracks that spn and spp need for 2.1 mA. Wiring capacitance by node, from the extracted netlists:

   .. list-table::
      :header-rows: 1

      * - Node
        - Old drawing (fF)
        - Redrawn (fF)
      * - x
        - 72.6
        - 83.6
      * - lnaout
        - 180.4
        - 225.9
      * - c2
        - 139.0
        - 180.4
      * - spn
        - 103.2
        - 140.9
      * - spp
        - 139.8
        - 201.1
      * - outp
        - 137.4
        - 161.9
      * - outn
        - 136.5
        - 158.6

A drawing by signal flow
------------------------

Figures in this section are extracted, from ``signoff sim signoff/rutile_lna.toml`` of the bench named, unless they say otherwise. Series figures come from the series testbench (``rutile/series.py``), at the technology LEF's process maxima.

RF wiring drawn like bias nets
   Only the supply and the nets above 0.5 mA had been drawn for their resistance. Every RF net was a 0.3 um track across the cell reached through single via cuts, 161 ohm from the rfin pin to M1N's gates and 190 to 310 ohm on the gate nets. No row saw it, because the extraction holds capacitance only. The cause was that the drop check was the only check of resistance, and it looked at the nets by their current. The drawing now follows the signal: rfin and rfin_cs on the left edge flanked by vss pins, C1, C2 and Rf beside the matching pair, then the core, the splitter beside M5, the followers, and outp and outn side by side on the right edge. Each RF path runs in TopMetal1 or Metal5 plates onto a Metal3 to Metal5 manifold along each gate band, with cut arrays at every level change, and M2, M4 and M5 take Via1 columns along their fingers. The series testbench judges every branch of the plan from the GDS, and every row is met: 0.78 ohm from rfin to M1N's gates, 0.29 ohm from C2 to M2's, at most 2.58 ohm on the other coupled paths (lnaout to M5) and at most 2.26 ohm of own gate resistance (M5).

The mesh of the series check
   The series testbench solves each branch on the drop check's resistor mesh (``rutile/wiring.py``), with cells of at most 2 um, rather than KLayout's R extractor: the mesh already reads the technology LEF's sheets and cuts, holds a MIM area or a contact as a port, and draws each sink's share of the current. Where both were run on the same branch, they agreed within 1.1%. The gate figures count the poly outside Activ with the R extractor's square counting, since that poly is not in the extraction.

RD and RS over their budget
   The load string's wiring read 3.15 ohm in series with RD and 2.77 ohm with RS against 2 ohm. Three recorded attempts: the string's vdd end taken up to TopMetal1 on a pad of its own (2.30 and 2.13 ohm); the splitter's vdd and vss plates widened to the string's width (2.16 and 2.03 ohm); and Via1 columns along M5's fingers with their drains lifted to Metal2 (1.78 and 1.80 ohm). After the later changes to M5 they read 1.72 and 1.74 ohm, 0.02 ohm apart.

Phase balance after the redraw
   The redraw put more wiring on spn than on spp, and the 63 fF XCBAL on spn then overshot. One trim unit (9.8 fF) gave 0.73 degree at tt at code 3. M5 at 3 um fingers then added its gate-drain capacitance to spn, and code 3 gave 1.73 degrees; XCBAL is removed, and code 3 gives 1.24 degrees at tt and 1.41 degrees at ss_hot_bcs, whose spread over the band (about 1.2 degrees) the trim cannot take out.

Gain lost to the extraction
   At ss_hot_bcs the schematic gives 13.66 dB and the first signal-flow drawing 12.10 dB, 0.86 dB less even at 170 MHz. Removing the wiring capacitors from a copy of the extracted netlist gives back 1.37 dB, and removing them one net at a time puts most of it on the coupling nodes, whose capacitance divides the signal at every frequency: g3 behind the 0.95 pF C3 (0.33 dB), the follower gates behind C6 and C7 (0.29 dB), g5 (0.16 dB) and lnaout (0.16 dB). Much of it is not wiring: Magic counts the edge of each gate over its drain as coupling to the drain's net, about 0.3 fF per um of finger. Clipped extractions of the follower block show it, since xout_gp keeps 193 fF to vss with its diffusion and 28 fF without it. Where a drain is at AC ground, as M3's on vdd and MC's on lnaout behind vbc, that coupling loads a signal node.

Gain margin
   The project's row gain_margin asks for 12.5 dB at every locked corner, and ``make crossings`` judges the same aim at the ten crossings, with NF, S11, model IIP3 and power to stay no worse than the first drawing's worst (4.08 dB, -10.18 dB, -8.51 dBm, 18.18 mW). Three recorded attempts, each extracted and run with the ac testbench at ss_hot_bcs and, through ``signoff sim benches/crossings.toml``, at ff, 85 C, 1.14 V with bcs passives:

   1. M3 hung from its vdd rail, so that its gate band faces lnaout and the strips that cross it follow the gate, and MC hung from lnaout, so that c2's strips cross vbc (g3 to vdd from 40 to 15 fF, lnaout to vbc from 83 to 14 fF); C6's and C7's bottom plates turned onto spn and spp: 12.45 dB and 12.22 dB, from 12.10 dB and 12.15 dB.
   2. M5 and its replica MR at 3 um fingers (93 and 36 um), which lowers 1/gm5 against RS, and XCBAL removed: 12.79 dB and 12.52 dB. The supply current rises by 0.07 mA at ss_hot_bcs; power at tt is 17.74 mW.
   3. C3 to 1.16 pF, with RB3 moved over it, and C5 to 5.6 pF; Rf from 545 to 534 ohm, because S11 at ss_hot had come to -10.12 dB: 12.81 dB and 12.56 dB, S11 -10.24 dB at ss_hot.

   The row is met at every locked corner. The crossings record gives the least gain over the crossings.

Gain in the L band, redrawn
   The stretch row stays missed: the same three attempts raise the gain to 1.5 GHz at ss_hot_bcs from 9.76 dB on the first signal-flow drawing to 10.56 dB, and it stands in ``signoff/pending`` with that figure.

The RS fault that no longer built
   On the signal-flow drawing the planted fault of 27.1 um RS units stopped building: the extraction lacked the ports trim0 and vss, so the faults check could not judge it. The layout script placed the trim bank 3 um past M5's ring, which the 21.7 um string of RS does not reach (it ends at 331.0 um, the ring at 332.3 um), but the longer string ends at 336.4 um and ran into the first trim switch. The trim bank now starts 3 um past whichever of the ring and RS reaches further, and spp runs on by as much. The drawn LNA is the same shape for shape (an XOR of the GDS before and after the change is empty), and the fault builds again: ``signoff run signoff/rutile_lna.toml --only faults`` catches it with 1.72 to 1.77 dB of amplitude imbalance at the five locked corners, and the other three faults with it.

Power-down
----------

Asleep, pd is high and iref is off. Every gate goes to its off rail: gp, g4 and vbo to vdd, g2, g5, vbc, vb3 and the NMOS mirror gates to vss, and XRU and XRV3 are opened by series PMOS switches so that no resistor draws current between the rails. The sleep testbench takes the whole supply current (vdd and the pd source) as the mean over the last 5 us of a 40 us transient after pd rises, and the wake testbench is the start-up testbench with pd and iref as the edge. Figures in this section are schematic figures from ``signoff sim signoff/rutile_lna.toml`` and ``signoff sim benches/crossings.toml`` with ``--schematic``, unless they say otherwise.

Waking slower than start-up
   The first cut woke in 5.38 us at ss_cold, against 4.45 us for start-up from a dead supply. Asleep, rfin and x sit at 0.08 V, and on waking they rise to 0.61 V while the 1 nF board block charges. C2 carries that step onto g2, which came back to vb2 through the 30 kohm RB2 with a time constant of 0.5 us. Until it did, M2 ran high and the supply current reached 21 mA at 3 us. RB2 is now 15 kohm (0.25 us with C2), which gives 3.58 us at ss_cold and costs 0.01 dB of NF at tt (2.894 dB against 2.886 dB). Start-up gains too: on the extraction it now settles in 3.54 us at ss_cold, against 4.64 us before (sign-off run).

Leakage at the fast, hot crossing
   With only the gates of the plan switched, the sleep current was 0.05 uA at the locked corners but 1.10 uA at ff, 85 C, 1.26 V with wcs passives. M3's gate stayed at vdd through RB3 and RV3, so M3 held lnaout near vdd less a threshold and the M2 and MC stack leaked 0.28 uA at full voltage. XRV3 is now opened by XSWV and vb3 pulled to vss by XSW3, which takes M3 and M3R off: 0.97 uA at that crossing, and the stack leaks 0.15 uA. What remains is spread over the widest devices at full drain voltage, M5 (0.31 uA), M1N and M1P (0.13 uA), MR (0.12 uA) and each follower (0.07 uA). Waking at ss_cold takes 3.73 us, since vb3 now charges again through RV3. On the extraction the sign-off run gives 3.81 us at ss_cold, and the crossings record 0.964 uA at the fast, hot crossing.

The narrow PMOS switches against DRC
   The layout script drew each PMOS's n-well as a strip 0.31 um past its active. The switches on gp, g4, vbo and RV3 have 0.5 um fingers, so that strip no longer held the 1 um body taps at the ends with the 0.24 um of n-well that DRC asks round them. The strip is now at least 1.48 um tall, centred on the active, and PMOS devices of 0.86 um fingers or more are drawn as before.

A sleep run of the planted fault that took minutes
   The first sleep testbench stepped its 41 us transient at its 10 ns print step. Each corner then took about a minute on the extraction, and because a planted fault reruns its row at one corner after another, the RU fault alone took 337 s of the sign-off. The testbench now lets ngspice take steps of up to 200 ns. The sleep currents are the same to four digits (0.018845 uA at tt before and after), and the fault check of the whole sign-off took 98 s in the last clean run.

The model
---------

The model bench (``python3 -m rutile.lna_model``, bench ``model``) runs the whole LNA once for its operating point, its gain and its .noise at 500 MHz, and once more for eleven signal devices (M1N, M1P, M2, MC, M3, M4, M5 and the four follower devices) placed at their drawn W and L, at the gate and drain voltages read from the LNA's nets. Each device is swept over a grid of 11 by 11 points, 50 mV either side in VGS and 100 mV in VDS, and a fifth-order polynomial fit gives the drain current's derivatives to third order with the cross terms. The same deck measures each device's y-parameters and drain noise at 500 MHz, and the admittance of every resistor, capacitor, isolbox and the trim bank at its drawn size and bias. With the wiring capacitance read from the extracted netlist, these make a 16-node network solved by the method of nonlinear currents (``rutile/model.py``). Bias nets, including vbc and vbo, are held at AC ground. Figures in this section are extracted. They were measured on the drawing before the supply was redrawn, except the comparison with the two-tone transient, which ``make twotone`` has repeated on the signal-flow drawing.

Sweeps that would not converge
   The device deck first set abstol to 1e-16 and vntol to 1e-12, so that the currents would be exact enough for third derivatives. ngspice then failed the operating point of the sweep ("timestep too small" at the drain-noise nodes). The deck now tightens reltol alone, to 1e-6, and the fitted coefficients agree with those of the kit's default tolerance to four digits.

PCells built in parallel
   Two copies of the project drew their layouts at the same time, and one failed because the kit's PCell library writes and removes temporary files of fixed names in /tmp. The sign-off builds its three planted faults in parallel, so ``scripts/layout.py`` now gives the library a temporary folder of its own, and three builds at once pass.

Cascode gate at AC ground
   The model's gain is 0.27 dB above the transistors' at tt and at most 0.31 dB above at ss_hot_bcs (0.16 dB on the schematic at tt). The cascode gate vbc is not quiet: MC's 325 fF of gate-drain capacitance couples lnaout's swing onto vbc against the 3.8 pF of XCC. A schematic run of the same LNA with vbc tied to ground through 1 uF gives 15.592 dB, against 15.589 dB from the model and 15.428 dB as built, so the whole gap on the schematic is vbc. The rest on the extracted netlist is wiring capacitance on the inner nets of resistors and switches, which the model leaves out. The gap is inside the specification's 0.5 dB, so vbc stays at AC ground in the model.

Drain terms in the intercept
   With the drain and cross terms set to zero, so that every device keeps a constant gds, the same model gives -4.25 dBm at tt and -4.65 dBm at ss_hot, against -6.16 dBm and -8.63 dBm with them. At ss_hot a constant gds would overstate the intercept by 4 dB. Taking the drain terms out of one group of devices at a time (a probe of the model on the same sweeps) puts most of it in M5, whose drain swings with spn: -6.19 dBm at ss_hot with a constant gds in M5 alone, -8.01 dBm in the matching pair alone and -8.25 dBm in M3 and M4 alone. The cascode keeps M2's drain still, and the drain terms of M2 and MC change the figure by less than 0.01 dB at ss_hot (0.33 dB at tt). The model bench prints the constant-gds figure as ``iip3_constant_gds_dbm`` beside ``iip3_dbm``.

Model against the two-tone transient
   The model's IIP3 lies 0.42 to 0.66 dB above the two-tone transient's at -40 dBm per tone on the final drawing, so the two agree within 1 dB at every corner (tt -6.08 dBm against -6.62 dBm, ss_hot -8.30 against -8.72, ss_cold -7.70 against -8.34, ff_cold -5.15 against -5.81, ss_hot_bcs -6.80 against -7.29; ``doc/twotone.rst``). On the drawing before the supply was redrawn it lay 0.35 to 0.61 dB above, after that redraw 0.37 to 0.66 dB, and on the signal-flow drawing before the power-down switches 0.41 to 0.66 dB. The cascode gate is not the cause: on the drawing before the signal-flow redraw the two-tone run at tt with vbc tied to ground through 1 uF gave -6.73 dBm against -6.55 dBm as built. Part of the gap is fifth-order distortion, since the transistor figure still falls by 0.41 dB from -40 to -30 dBm per tone at tt and the model holds third order only. The rest is most likely the charge terms that the model leaves out, because it holds every capacitance linear at its operating point, the drain and well junctions of M2, MC, M3 and M5 included. The model's NF at 500 MHz is 2.79 dB at tt against 2.82 dB from the noise testbench, and within 0.04 dB of it at every corner.

Planted fault on the model
   The fault must move a figure of the model until a model row fails. Five slips were tried, each drawn, extracted and run through the model bench at every corner:

   1. M4 21.6 um wide instead of 216 um: the IIP3 stays above -8.87 dBm, so nothing fails.
   2. MC 54 um wide instead of 540 um: the cascode pushes M2 into triode and the gain falls to 1.7 dB, which raises the IIP3.
   3. M4 261 um wide instead of 216 um: the IIP3 falls to -9.15 dBm at ss_hot and passes. The NF improves by 0.24 dB at tt because M3 carries less current.
   4. The cascode diode XMBC 4.5 um wide instead of 0.45 um: vbc falls, model_gain fails (0.86 to 1.15 dB) because the model's vbc is held still, and the IIP3 passes.
   5. M3 17.1 um wide instead of 171 um: lnaout falls by 0.32 V at tt, the cascode runs out of VDS (0.10 V), and the model's IIP3 is -12.1 dBm at tt, -11.0 dBm at ss_cold and -11.8 dBm at ff_cold. The transistor rows pass, the gain even rises, so only the model catches this slip.

   The last is kept as the planted fault on the iip3 row. The fault on a transistor row makes the four RS units 27.1 um long instead of 21.7 um, which leaves 1.72 to 1.77 dB of amplitude imbalance at every corner.
