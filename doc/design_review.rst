Design review
=============

The plan of rutile_lna was reviewed before any circuit was drawn up. The reviewers had only the requirements and the plan, worked concrete cases by hand from the kit's model files, and reported only faults that they could show. The table keeps each failing case, its severity, the fix taken into the design, and the bench or run that covers it. Rows 1 to 12 are from the first review and rows 13 and 14 from a second reading of the plan. Rows 15 to 21 come from a review of the first cut, read as netlists and waveforms and measured with the project's testbenches and probe decks, rows 22 to 26 from a review of the revised plan and the sign-off tool, row 27 from the first cut's review outside its rows, and rows 28 to 32 from a review of the plan for a buildable drawing and for the modes and views.

Figures in the last column are extracted figures from ``signoff run signoff/rutile_lna.toml`` (the drawn LNA with its wiring capacitance) at the typical corner (tt, 1.2 V, 27 C), with the worst corner in parentheses where the row is judged at every corner, unless the entry names another run. Figures marked schematic come from make targets run with ``--schematic`` or on the schematic before drawing. A row marked open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 1
     - With a fixed I5, the rsil loads of the splitter grow by about 35% at ss_hot, VDS5 falls to 0.1 to 0.2 V and M5 leaves saturation.
     - breaks gain, imbalance
     - I5 comes from an rsil replica loop, so that I5 RS stays near 0.35 V.
     - ac bench prints ``vds5_v`` at every corner
     - VDS5 0.530 V (0.408 V at ss_hot)
   * - 2
     - VGS of M3 rises with temperature, so lnaout at ss_hot leaves too little VDS for M2, and a bleed device at gm/Id 2.9 needs 1.1 V of VSG at ss_cold.
     - breaks gain, canceling
     - M3 sits in an isolbox p-well tied to lnaout, M4 runs at gm/Id near 5, and the headroom is printed.
     - ac bench prints ``lnaout_v`` and ``cascode_vds_v``; ``make oppoint``
     - lnaout 0.642 V; margins of M2 and its cascode MC at least 70 mV and 0.12 V at every corner (schematic, ``make oppoint``)
   * - 3
     - I3 taken as the difference of two mirrors multiplies their error by I2/I3, which moves the intercept of M3 at the cold corners.
     - breaks iip3
     - A replica of the whole M2, M3 and M4 branch at the same drain voltages sets the M4 gate, so M3's replica carries a fixed share of the reference.
     - model bench (iip3 row); DC op of the core at every corner
     - model IIP3 -6.16 dBm (-8.63 dBm at ss_hot); I3 from the model's sweep of M3 at its operating point 2.72 mA (2.58 mA at ss_cold, 2.79 mA at ff_cold)
   * - 4
     - The Miller charge of M2 adds 1.1 to 2 pF at rfin, which takes S11 at 900 MHz toward -8.7 dB.
     - erodes s11 margin
     - The input capacitance is budgeted, M2 runs at gm/Id of about 10.5, and Rin is centred near 46 ohm.
     - ac bench ``s11_db`` at every corner
     - -11.79 dB (-10.52 dB at ss_hot)
   * - 5
     - Splitter and follower noise is about 0.33 of noise factor, not 0.12, leaving 0.15 dB of NF margin at ss_hot.
     - erodes nf margin
     - RD = RS = 160 ohm, followers at about 1.5 mA, gm2 as the lever.
     - noise bench at every corner; nf_stretch row at tt
     - 3.11 dB (4.05 dB at ss_hot_bcs)
   * - 6
     - The bias resistor of M2 behind a 1.6 pF C2 adds 0.94 to the noise factor at 170 MHz.
     - breaks nf
     - C2 of 16.5 pF with 30 kohm of rhigh, every uncanceled gate bias at most 0.02 of noise factor at 170 MHz, every bias RC under 0.5 us.
     - noise bench ``nf_170_db``; startup bench
     - NF row met over the band, 4.05 dB worst
   * - 7
     - Coupling dividers were left out of the gain budget, costing 1.5 dB in the core and 1.2 dB at the splitter.
     - breaks gain
     - Each coupling capacitor is at least about ten times its whole gate load, and gm2 is sized with its divider.
     - ac and tran benches at every corner; cancel bench
     - tran gain 14.78 dB (13.35 dB at ss_hot_bcs)
   * - 8
     - The linearity budget left out M5, whose intercept takes the total to -9.9 dBm.
     - erodes iip3 margin
     - M5 runs at 0.2 V of overdrive, and the model will carry M5 and the followers.
     - model bench
     - the model carries M5 and the four follower devices: the splitter alone gives -3.79 dBm (-7.36 dBm at ss_cold) and the followers +9.51 dBm (+8.62 dBm at ss_hot), against -6.16 dBm (-8.63 dBm) for the whole LNA
   * - 9
     - At least 43 devices against about thirty, and a power table that did not add up.
     - cosmetic
     - Replicas are shared where their bias allows, and power is budgeted at 14.3 mA.
     - tran bench ``power_mw``
     - 18.18 mW; 37 transistors, 82 instances
   * - 10
     - A C2 of 1.6 pF against a 2.5 pF gate load passes 0.39 of the input, so gm2/gm3 falls and NF rises to 4.5 dB, while a larger C2 loads rfin.
     - breaks gain, nf
     - M2 at gm/Id of about 10.5 (gate load 1.65 pF from AC current), C2 of four 52.5 um cap_cmim units (16.5 pF, ten times the load), input capacitance within 2.5 pF.
     - ac bench gain and S11, cancel and noise benches
     - canceling 2.25 dB; S11 -11.79 dB
   * - 11
     - The source-side balance capacitance follows the MOS corner while cap_cmim follows the capacitor corner, so a code held from typical leaves about 6 degrees at ss_hot.
     - breaks imbalance_phase
     - M5 sits in its own p-well tied to spp, whose junction gives most of the source-side capacitance, and the cap_cmim bank trims the rest (code 3 at tt).
     - ac bench ``imbalance_deg`` at every corner and the two mismatch rows
     - 0.44 degree (0.69 degree at ss_hot, 0.74 degree worst of 80 mismatch samples)
   * - 12
     - A 10 nF board DC block holds the supply current outside 1% for 4 to 8 us at ss_cold.
     - breaks startup
     - Every bench uses a 1 nF board DC block.
     - startup bench at every corner
     - 2.40 us (3.54 us at ss_cold), extracted
   * - 13
     - The IIP3 model takes three derivatives in gate voltage and a constant gds. lnaout swings 0.22 V under two -30 dBm tones while M2 has 0.22 to 0.27 V of VDS, so M2's drain-voltage distortion alone can set IIP3 near -10 dBm and the model would pass a circuit that misses.
     - breaks iip3
     - The model bench must sweep gate and drain voltage together and carry drain and cross derivatives to third order for M2 to M5 and the followers, and must be compared with a typical two-tone transient before the layout starts.
     - model bench (iip3 row, which prints ``iip3_constant_gds_dbm`` beside it); ``make twotone``
     - model IIP3 -6.16 dBm (-8.63 dBm at ss_hot); with a constant gds the same model gives -4.25 dBm (-4.65 dBm), 4 dB optimistic at ss_hot, most of it from M5's drain terms, while the cascode MC keeps M2's drain terms under 0.01 dB at ss_hot. The two-tone transient (``make twotone``, -40 dBm per tone) gives -6.68 dBm (-8.98 dBm), within 0.61 dB of the model at every corner
   * - 14
     - The only configuration is of kind models, so DRC, LVS and the extracted netlist are never checked, and a layout fault could pass CI.
     - breaks sign-off after layout
     - Once the LNA is drawn, its cells get a ``layout`` key in the models configuration, so every row is simulated on the extracted netlist, and a second configuration of kind analog holds DRC and LVS. Both stay in ``signoff/pending`` until they pass.
     - ``signoff run`` on both configurations
     - every row runs on the extracted netlist; DRC clean; LVS open for a tool limit (row 22)
   * - 15
     - The output stage made 48% of the output noise at 900 MHz: the follower current sources at gm/Id 10.8 and the followers at 10 mS added 0.73 to the noise factor at tt, and NF was 4.99 dB at ss_hot.
     - breaks nf
     - Current sources at gm/Id 7 with L = 0.5 um, followers of 480 um at 1.68 mA (gm/Id 14).
     - noise bench at every corner; ``make noise-contributors``
     - NF 3.11 dB (4.05 dB at ss_hot_bcs); the output stage under 16% of the output noise at 900 MHz (schematic)
   * - 16
     - Slow MOS with low-resistance passives (ss_hot_bcs) gave 10.67 dB of gain and 5.53 dB of NF, because Rf and the stage gains fall with the resistors.
     - breaks gain, nf, function
     - The corner ss_hot_bcs is locked, and the design closes there: M2 cascoded, Rf of 545 ohm, quieter and stronger followers.
     - every bench at ss_hot_bcs; ``make crossings``
     - gain 12.44 dB, NF 4.05 dB at ss_hot_bcs; no crossing misses a row (schematic)
   * - 17
     - M2's gate bias came from a diode at VDS = VGS while M2 sat at lnaout, so I2 fell 17% at ss_hot.
     - erodes gain, nf, iip3
     - The replica finger of M2 has its own cascode on the cascode gate, so it sits at M2's drain voltage.
     - ``make oppoint`` at every corner
     - I2 7.44 mA at tt, 6.95 mA at ss_hot, 6.63 mA at ss_cold (schematic)
   * - 18
     - The two-tone IIP3 at -40 dBm per tone was -9.8 dBm at ss_hot, with lnaout only 0.107 V over M2's saturation voltage.
     - breaks iip3
     - M2 cascoded with 70 mV over its saturation voltage, M3 at 2.7 mA, and a two-tone record at every corner before the layout.
     - ``make twotone``; model bench
     - at least -8.98 dBm at every corner, at ss_hot (``make twotone``, extracted); the model is open
   * - 19
     - The gain margin at tt was 0.24 dB on the schematic, before any extraction.
     - breaks gain after layout
     - Design margins on the schematic before drawing: gain at least 13.0 dB, NF at most 4.1 dB, S11 at most -9.5 dB, IIP3 at least -9 dBm at every corner.
     - ``signoff run`` on the schematic, then on the extraction
     - schematic 13.08 dB, 3.96 dB, -11.8 dB and -8.83 dBm at the worst corners; extracted gain 12.44 dB at ss_hot_bcs
   * - 20
     - The two replica loops of lna_bias are feedback amplifiers whose stability no bench showed.
     - unshown
     - The locked row bias_loops and the loops bench.
     - loops bench at every corner
     - 0.009% (1.6% at ff_cold)
   * - 21
     - The least mu sat at the 10 GHz end of the sweep and was still falling.
     - note
     - None in this round; mu is met over the locked span.
     - sparam bench
     - 1.30 (1.26 at ss_hot), still least at 10 GHz; not run above 10 GHz
   * - 22
     - signoff refuses Magic's extraction of a cell that holds an isolbox, which would void every row of the drawn LNA.
     - breaks every row after layout
     - ``scripts/extract.py`` builds the cell's own netlist from Magic's extraction of the GDS plus the isolboxes at their drawn sizes, with the schematic's net names, and signoff compares it with the schematic. LVS stays pending with a 'tool:' reason.
     - ``signoff run`` on both configurations
     - the extraction is accepted (2690 fF of wiring) and every row runs on it
   * - 23
     - The ac bench read M2's saturation voltage with ``@device``, which an extracted netlist renumbers.
     - breaks gain, s11, imbalance after layout
     - Benches that CI runs probe nets only; device figures moved to ``make oppoint`` and ``make noise-contributors``, run with ``--schematic``.
     - ac bench on the extraction
     - runs at every corner and mismatch sample
   * - 24
     - A 5% step of iref cannot show the replica loops, because their gate filters and feedthrough hide them.
     - makes bias_loops meaningless
     - The loops bench injects a 1 uA step with a 1 ns edge at xbias.f and at xbias.sense_drain, and judges vb4 and vb5.
     - loops bench at every corner
     - see row 20
   * - 25
     - The splitter lever as first written broke M5's own rules.
     - erodes gain margin, breaks iip3 if used
     - M5 keeps at least 0.2 V of overdrive and VDS5 of at least 0.35 V; the gain budget at each corner is in the design notes.
     - gain budget in ``doc/design_notes.rst``; ac bench
     - overdrive at least 0.203 V (schematic), VDS5 at least 0.408 V
   * - 26
     - Taking lnaout headroom from M2's gm/Id would take S11 at ff with wcs passives to about -8.1 dB.
     - erodes s11 margin
     - The headroom comes from the cascode and M3's width, and the cascode also removes M2's Miller charge from rfin.
     - ``make crossings``; ac bench
     - S11 -11.7 dB at ff, 1.14 V, 85 C, wcs passives (schematic)
   * - 27
     - M3's gate was biased from vdd itself, so lnaout followed vdd and the supply reached the differential output at -3 dB near 4 MHz.
     - erodes supply rejection, no row
     - M3's gate is fed from vdd through an 80 kohm and 4 pF filter in lna_bias. The output figure did not improve, because RD ties spn to vdd and M1P's current follows vdd above the corner of C1; both are described in the design notes.
     - ``make supply`` at tt
     - -1.9 dB at 1 MHz, +2.8 dB at 4 MHz, -1.7 dB at 500 MHz; not improved
   * - 28
     - Supply rejection by an on-chip filter on RD and M1P's supply cannot reach -20 dB below about 100 MHz: at ss_hot VDS5 leaves room for about 34 ohm in series with I5, which would need about 35 nF at 1 MHz, and filtering M1P's source while its replica stays on raw vdd opens a new path.
     - impossible aim
     - Supply rejection stays a record at every corner at 1, 4, 100 and 500 MHz, and the datasheet states the ripple a user must hold; rejection below about 100 MHz needs another topology.
     - supply bench at every corner, ``make supply`` (record Supply to output gain), extracted
     - -2.1 dB at 1 MHz, +2.4 dB at 4 MHz, -0.9 dB at 100 MHz, -1.3 dB at 500 MHz (worst +3.6 dB at 4 MHz, ss_cold); ripple on vdd to hold under the output noise of an 8 MHz channel: at most 12.7 uV rms (4 MHz, ff_cold)
   * - 29
     - A drop budget set from lumps in series with the pins lifts a device and its replica together and hides a difference between them: 10 mV between M2 and its replicas moves I2 by about 12% and lands on I3, which sets IIP3; a via stack sized by current alone drops about 30 mV.
     - breaks iip3 and power by a hidden shift
     - Every replica sits beside its device and takes its source from the device's rail (the rail is taken up to the top metals only over the main device); cuts are arrays along each rail; the drop check prints the largest device to replica difference, at most 1 mV.
     - wiring bench at every corner (rows drop_vdd, drop_vss, wiring_replica, wiring_current)
     - see ``signoff/rutile_lna.toml`` rows and the README
   * - 30
     - Power-down as first planned holds coupling gates at their operating level and leaves iref applied, so the sleep current reads at least 100 uA and wake-up is not faster.
     - breaks the sleep row
     - Every gate goes to its off rail with XRU switched, and asleep means pd high and iref off. The vb3 filter is opened and vb3 pulled to vss too, since with M3 on, lnaout sat high and the LNA drew 1.10 uA asleep at ff, 85 C, 1.26 V on the schematic (Design notes, Power-down).
     - rows sleep and wake at every corner (sleep and wake testbenches), ``make crossings``, fault sleep_ru_switch
     - sleep at most 0.047 uA (ss_hot), wake at most 3.81 us (ss_cold), extracted; 0.96 uA at ff, 85 C, 1.26 V; the fault reads 135 to 235 uA
   * - 31
     - Touchstone files taken with ngspice's ports would load the operating point, and files taken from the product benches would hold the pad and loads that a user adds again.
     - wrong view
     - Current-driven open-circuit runs with reference planes at the pins, and a test that terminates each file again and reproduces gain and S11 within 0.1 dB.
     - ``tests/test_views.py`` on the committed files of ``make views``, and the rebuilt check of ``signoff run``
     - gain and S11 within 1e-8 dB of the ac testbench at 170, 500 and 900 MHz at every corner, extracted
   * - 32
     - The L-band lever named M2's drain capacitance on lnaout, but behind the cascode M2's drain is c2; lnaout carries MC's and M4's drains and M3's p-well. The project's own rows also had no place to gate CI.
     - misleads
     - The levers name the right nets, and the project's own rows (the drop check) sit in ``signoff/rutile_lna.toml`` as [[spec]] rows that gate CI like the locked ones.
     - wiring rows in ``signoff run signoff/rutile_lna.toml``; the L-band record in the design notes
     - wiring capacitance of x, lnaout, c2, spn, spp and the outputs, and the gain at 900 MHz and 1.5 GHz, recorded before and after the redraw
   * - 33
     - Only the supply and the nets above 0.5 mA were drawn for their resistance: 161 ohm from the rfin pin to M1N's gates, 78 ohm from rfin_cs to C2, 190 to 250 ohm on every RF gate net and 103 ohm from each follower to its pin. As lumps this left 8.97 dB of gain and 9.66 dB of NF at tt. The extraction holds capacitance only, so every row passed.
     - breaks gain, s11, nf on silicon
     - The LNA is drawn by signal flow with wide plates, cut arrays and gate manifolds; the series testbench judges every RF branch from the GDS as project rows; the lumps record puts the figures back into the extraction.
     - series rows in ``signoff run signoff/rutile_lna.toml``; ``make wiring-lumps``
     - rfin to M1N 0.78 ohm, rfin_cs to C2 0.13 ohm, C2 to M2 0.29 ohm, others at most 2.58 ohm; lumps change gain by under 0.01 dB and NF by at most 0.09 dB (``doc/wiring_lumps.rst``)
   * - 34
     - The splitter's string links climbed to 2 um tracks: about 63 ohm in series with RD and 55 ohm with RS.
     - erodes imbalance margin; breaks VDS5's rule
     - A compact string with its ends taken up on plates; RD and RS at most 2 ohm each and within 0.5 ohm.
     - rows series_rd, series_rs, series_rd_rs
     - 1.72 and 1.74 ohm, 0.02 ohm apart
   * - 35
     - outp and outn left on opposite edges 565 um apart, and iref's pin was 2.4 um from rfin's.
     - erodes balance and isolation in the chip
     - outp and outn side by side on the right edge; rfin and rfin_cs together on the left edge, flanked by two vss pins; iref on the bias row.
     - LEF abstract, drawn view's lef check
     - outp at y 111.5 to 114.1 um and outn at 92.5 to 95.1 um on x = 610.3 um; iref 51 um above rfin
   * - 36
     - The L-band stretch row was missed after three recorded attempts but not listed in signoff/pending.
     - hides an unmet figure
     - A project row in ``signoff/pending`` with its best figure.
     - ``signoff/pending``, printed by CI
     - 10.53 dB at ss_hot_bcs
   * - 37
     - Gain stood 0.24 dB over its limit at ss_hot_bcs and 0.04 dB at ff, 85 C, 1.14 V with bcs passives.
     - thin margin
     - The project row gain_margin asks for 12.5 dB at every locked corner; ``make crossings`` runs on the extraction and states the least gain against the aim.
     - row gain_margin; ``make crossings``
     - 12.78 dB at ss_hot_bcs; crossings in ``doc/crossings.rst``
   * - 38
     - With all contacts of a net joined, a gate net's figure counted its bias resistor's head as a sink and shorted the gate bar.
     - check would pass a bad drawing
     - One figure per device and branch; only signal contacts are sinks; the current-weighted mean with the worst contact.
     - ``tests/test_series.py``: a bias head that must not count, a bar fed from one end that must fail
     - the tests pass in ``make pytest``
   * - 39
     - The driving side of each coupling capacitor and the decoupled bias gates had no budget (x to C3 296 ohm, C4 to M4 341 ohm).
     - breaks nf on silicon
     - Both sides of a coupling capacitor make one path; g4, vbc and vbo have rows and lumps.
     - rows series_x_m3, series_lnaout_m5, series_g4_m4, series_vbc_mc, series_vbo_ms; lumps record
     - 1.62, 2.58, 1.13, 1.58 and 0.37 ohm
   * - 40
     - The kit's MOS models give no gate resistance at rfmode = 0; the drawn fingers gave about 3.4 ohm on M1N and 1.2 ohm on M2.
     - erodes nf; unseen by every row
     - Each RF device's gate resistance is computed from its fingers and printed with the wiring, and put into the lumps; M1N has 1.25 um and M2 4 um fingers.
     - rows gate_m1n to gate_mfn; lumps record
     - M1N 0.50 ohm, M2 0.71 ohm, at most 2.26 ohm (M5)
   * - 41
     - The gain margin was aimed at the locked corners, but the least gain in range is at ff, 85 C, 1.14 V with bcs passives.
     - breaks gain at an unlocked corner
     - The aim holds over the whole range; the lumps record also runs at that crossing and at ff_cold with wcs passives.
     - ``make crossings``; ``make wiring-lumps``
     - 12.56 dB at ff, 85 C, 1.14 V, bcs (``signoff sim benches/crossings.toml ac``); lumps within bounds there
   * - 42
     - The review's own script took every shape of a net on the plate's metal as the plate, so thick-metal runs would read as zero ohm.
     - check would pass a bad drawing
     - The plate port is the drawn MIM area.
     - ``tests/test_series.py``: a thick-metal run to a plate must count
     - the test passes in ``make pytest``
