Design notes
============

Each entry is a failure met while the first cut of rutile_lna was brought up, with its cause and the fix taken. Figures are schematic figures at the typical corner unless an entry says otherwise. Block figures come from block testbenches with stand-in sources and loads, run while the blocks were sized and not kept in the project. Whole-LNA figures come from ``signoff sim`` or ``signoff run`` on ``signoff/rutile_lna.toml``.

Core
----

Gain short of the budget
   The core gave about 10.2 dB from the EMF to lnaout with Rf = 300 ohm, against about 14 dB in the budget. M2 at L = 0.13 um has a gds/gm of 0.06 to 0.07 in this kit, so about 5 mS of drain conductance loads lnaout against 15 mS of gm3, and the follower passes about 0.67 instead of 0.93. Rf was raised to about 405 ohm, M1N and M1P were widened at L = 0.18 um to hold the input resistance near 46 ohm, and C1 was enlarged. The core now gives about 11.5 dB at 500 MHz. The whole LNA still misses the gain row at ss_hot (11.85 dB at 900 MHz), which is listed as open.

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

Splitter and outputs
--------------------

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
