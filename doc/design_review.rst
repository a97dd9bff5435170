Design review
=============

The plan of rutile_lna was reviewed before any circuit was drawn up. The reviewers had only the requirements and the plan, worked concrete cases by hand from the kit's model files, and reported only faults that they could show. The table keeps each failing case, its severity, the fix taken into the design, and the bench or run that covers it. Rows 1 to 12 are from the first review and rows 13 and 14 from a second reading of the plan.

Figures in the last column are schematic figures from ``signoff run signoff/rutile_lna.toml`` at the typical corner (tt, 1.2 V, 27 C), with the worst corner in parentheses where the row is judged at every corner. A row marked open is listed in ``signoff/pending``.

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
     - VDS5 0.495 V (0.376 V at ss_hot)
   * - 2
     - VGS of M3 rises with temperature, so lnaout at ss_hot leaves too little VDS for M2, and a bleed device at gm/Id 2.9 needs 1.1 V of VSG at ss_cold.
     - breaks gain, canceling
     - M3 sits in an isolbox p-well tied to lnaout, M4 runs at gm/Id near 5, and the headroom is printed.
     - ac bench prints ``headroom_v`` (lnaout less VDsat of M2) at every corner
     - 0.246 V (0.107 V at ss_hot)
   * - 3
     - I3 taken as the difference of two mirrors multiplies their error by I2/I3, which moves the intercept of M3 at the cold corners.
     - breaks iip3
     - A replica of the whole M2, M3 and M4 branch at the same drain voltages sets the M4 gate, so M3's replica carries a fixed share of the reference.
     - model bench (iip3 row); DC op of the core at every corner
     - open: the model is not built
   * - 4
     - The Miller charge of M2 adds 1.1 to 2 pF at rfin, which takes S11 at 900 MHz toward -8.7 dB.
     - erodes s11 margin
     - The input capacitance is budgeted, M2 runs at gm/Id of about 10.5, and Rin is centred near 46 ohm.
     - ac bench ``s11_db`` at every corner
     - -11.29 dB (-10.87 dB at ff_cold)
   * - 5
     - Splitter and follower noise is about 0.33 of noise factor, not 0.12, leaving 0.15 dB of NF margin at ss_hot.
     - erodes nf margin
     - RD = RS = 160 ohm, followers at about 1.5 mA, gm2 as the lever.
     - noise bench at every corner; nf_stretch row at tt
     - 4.04 dB (4.99 dB at ss_hot): open
   * - 6
     - The bias resistor of M2 behind a 1.6 pF C2 adds 0.94 to the noise factor at 170 MHz.
     - breaks nf
     - C2 of 16.5 pF with 30 kohm of rhigh, every uncanceled gate bias at most 0.02 of noise factor at 170 MHz, every bias RC under 0.5 us.
     - noise bench ``nf_170_db``; startup bench
     - NF at 170 MHz 3.90 dB
   * - 7
     - Coupling dividers were left out of the gain budget, costing 1.5 dB in the core and 1.2 dB at the splitter.
     - breaks gain
     - Each coupling capacitor is at least about ten times its whole gate load, and gm2 is sized with its divider.
     - ac and tran benches at every corner; cancel bench
     - ac gain at 500 MHz 13.12 dB, tran gain 13.12 dB
   * - 8
     - The linearity budget left out M5, whose intercept takes the total to -9.9 dBm.
     - erodes iip3 margin
     - M5 runs at 0.2 V of overdrive, and the model will carry M5 and the followers.
     - model bench
     - open: the model is not built
   * - 9
     - At least 43 devices against about thirty, and a power table that did not add up.
     - cosmetic
     - Replicas are shared where their bias allows, and power is budgeted at 14.3 mA.
     - tran bench ``power_mw``
     - 17.65 mW
   * - 10
     - A C2 of 1.6 pF against a 2.5 pF gate load passes 0.39 of the input, so gm2/gm3 falls and NF rises to 4.5 dB, while a larger C2 loads rfin.
     - breaks gain, nf
     - M2 at gm/Id of about 10.5 (gate load 1.65 pF from AC current), C2 of four 52.5 um cap_cmim units (16.5 pF, ten times the load), input capacitance within 2.5 pF.
     - ac bench gain and S11, cancel and noise benches
     - canceling 4.41 dB; S11 at 900 MHz -11.29 dB
   * - 11
     - The source-side balance capacitance follows the MOS corner while cap_cmim follows the capacitor corner, so a code held from typical leaves about 6 degrees at ss_hot.
     - breaks imbalance_phase
     - M5 sits in its own p-well tied to spp, whose junction gives most of the source-side capacitance, and the cap_cmim bank trims the rest (code 3 at tt).
     - ac bench ``imbalance_deg`` at every corner and the two mismatch rows
     - 0.08 degree (0.43 degree at ff_cold, 0.87 degree worst of 80 mismatch samples)
   * - 12
     - A 10 nF board DC block holds the supply current outside 1% for 4 to 8 us at ss_cold.
     - breaks startup
     - Every bench uses a 1 nF board DC block.
     - startup bench at every corner
     - 2.32 us (3.74 us at ss_cold)
   * - 13
     - The IIP3 model takes three derivatives in gate voltage and a constant gds. lnaout swings 0.22 V under two -30 dBm tones while M2 has 0.22 to 0.27 V of VDS, so M2's drain-voltage distortion alone can set IIP3 near -10 dBm and the model would pass a circuit that misses.
     - breaks iip3
     - The model bench must sweep gate and drain voltage together and carry drain and cross derivatives to third order for M2 to M5 and the followers, and must be compared with a typical two-tone transient before the layout starts.
     - model bench; two-tone make target
     - open: the model is not built
   * - 14
     - The only configuration is of kind models, so DRC, LVS and the extracted netlist are never checked, and a layout fault could pass CI.
     - breaks sign-off after layout
     - Once the LNA is drawn, its cells get a ``layout`` key in the models configuration, so every row is simulated on the extracted netlist, and a second configuration of kind analog holds DRC and LVS. Both stay in ``signoff/pending`` until they pass.
     - ``signoff run`` on both configurations
     - open: the layout is not drawn
