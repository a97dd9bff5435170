rutile_lna datasheet
====================

rutile_lna is a wideband noise-canceling low-noise amplifier for a DAB Band III and DVB-H tuner, covering 170 to 900 MHz. It is built in IHP SG13G2 with sg13_lv MOS devices only and runs from one 1.2 V supply. You drive it single-ended from a 50 ohm source through a 300 fF RF pad, and it gives you a differential output for two mixer inputs of 250 fF each. A current-reuse matching stage with a feedback resistor sets the input match, and a canceling path removes the channel noise of the matching devices from the output, so the noise figure is not held to the floor of a plain resistive-feedback stage.

Every transistor figure in this datasheet is an extracted figure, and the model's figures come from the same extraction. The LNA is simulated as drawn, with the wiring capacitance of its layout, by the project's testbenches. The supply wiring, which the extraction holds as capacitance only, is judged from the GDS by the drop check (see Supply wiring). Each table and plot names the run it comes from.

This IP has no logic, because its trim bits and pd are static pins, and so it has no logic bench, no OpenROAD flow and no logic fault.

Block diagram
-------------

::

                    +------------ Rf ------------+
                    |                            |
    rfin ---+-------+--[ M1N / M1P ]------- x ---+--C3--> M3 follower (own p-well)
    (pad)   |            lna_match                          |
            |                                        lnaout = M3 source, M4 bleed
    rfin_cs +--C2--> M2 common source --> MC cascode ------+
                         lna_cancel                         |
                                                           C5
                                                            |
                                      lna_split: M5 with RD = RS, trim bank on spp
                                                      spn |       | spp
                                                         C6       C7
                                      lna_out: PMOS followers, own n-wells
                                                     outp |       | outn

    iref --> lna_bias: every gate bias, from diodes and replicas of the devices they feed,
             and the M3 gate from vdd through an RC filter
    pd ----> switches in every block: each gate to its off rail while pd is high

The matching stage lna_match is an NMOS and PMOS pair with shunt feedback through Rf, and it matches the input to the 50 ohm source. In lna_cancel the common-source device M2, coupled to the input through C2, drives lnaout together with the follower M3 from node x, so the noise of the matching pair cancels at lnaout while its signal adds. The splitter lna_split turns lnaout into two antiphase signals on equal rsil loads, and a three-bit capacitor bank on its source side sets the phase balance. The PMOS followers of lna_out drive the two outputs. lna_bias derives every bias from the 100 uA reference.

Pins
----

The ports of the cell rutile_lna, in the order of its subcircuit:

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 30

   * - Pin
     - Direction
     - Function
     - Connect to
   * - rfin
     - input
     - gate of M1N, coupling to the gate of M1P and one end of Rf
     - the RF pad, joined there to rfin_cs
   * - rfin_cs
     - input
     - input plate of C2, the coupling to the canceling device M2
     - the RF pad, joined there to rfin
   * - outp
     - output
     - differential output that follows spn. outp minus outn is in phase with the source EMF at low frequency.
     - a mixer input of 250 fF
   * - outn
     - output
     - differential output that follows spp
     - a mixer input of 250 fF
   * - iref
     - input
     - bias reference, the drain and gate of an NMOS diode to vss, which sinks 100 uA
     - a 100 uA current source fed from vdd
   * - trim0, trim1, trim2
     - static input
     - gates of the trim switches that put 1, 2 and 4 units of 9.8 fF on spp
     - trim0 and trim1 to vdd, trim2 to vss (code 3)
   * - pd
     - static input
     - power-down, high asleep: switches in every block take each gate to its off rail, and an inverter in lna_bias drives the switches to vdd
     - vss to run, vdd to sleep, with iref off while asleep (see Power-down)
   * - vdd
     - supply
     - 1.2 V supply, a TopMetal2 spine along the top edge
     - a decoupled 1.2 V supply, along the whole spine
   * - vss
     - ground
     - ground, a TopMetal2 spine along the bottom edge, with two pins beside the RF inputs
     - ground, along the whole spine

rfin_cs is a pin of its own only so that the canceling row can ground C2's input on the same extracted netlist. In your design it is always joined to rfin at the pad.

Pin positions
-------------

The cell measures 612.3 by 243.9 um. vss enters on a 16 um TopMetal2 spine along the bottom edge and vdd on one along the top edge, each the whole width of the cell and its net's pin. Two more vss pins in TopMetal2, 7 um tall, flank the RF inputs on the left edge and join the spine down that edge. The RF inputs and outputs are TopMetal1 pins as wide as their wires; iref, the trims and pd are Metal2 tracks of the bias row. The positions below are each pin shape's span, measured from the lower left corner of the cell, and are the same in the GDS (build/layout/rutile_lna.gds) and the LEF abstract (build/layout/rutile_lna.lef).

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - x (um)
     - y (um)
   * - vss
     - bottom, whole width
     - TopMetal2
     - 0 to 612.3
     - 0 to 16.0
   * - vss
     - left, below rfin_cs
     - TopMetal2
     - 0 to 4.0
     - 114.4 to 121.4
   * - rfin_cs
     - left
     - TopMetal1
     - 2.0 to 4.0
     - 123.4 to 131.4
   * - rfin
     - left
     - TopMetal1
     - 2.0 to 4.0
     - 135.4 to 142.4
   * - vss
     - left, above rfin
     - TopMetal2
     - 0 to 4.0
     - 144.4 to 151.4
   * - iref
     - left
     - Metal2
     - 2.0 to 4.0
     - 193.45 to 193.75
   * - trim0, trim1, trim2
     - left
     - Metal2
     - 2.0 to 4.0
     - 201.15 to 201.45, 201.85 to 202.15, 202.55 to 202.85
   * - pd
     - left
     - Metal2
     - 2.0 to 4.0
     - 203.25 to 203.55
   * - outn
     - right
     - TopMetal1
     - 608.3 to 610.3
     - 92.5 to 95.1
   * - outp
     - right
     - TopMetal1
     - 608.3 to 610.3
     - 111.5 to 114.1
   * - vdd
     - top, whole width
     - TopMetal2
     - 0 to 612.3
     - 227.9 to 243.9

rfin and rfin_cs leave side by side on the left edge, 4 um apart and flanked by vss, so you join them at the RF pad. iref leaves 51 um above rfin, on the bias row. outp and outn leave side by side on the right edge, 16 um apart. Route them to the mixer with equal length and load, since the balance figures below hold for 250 fF on each side and nothing else.

Bias and hook-up
----------------

This is what you need to set on a probe station or to provide on chip. The testbenches of the project are built the same way.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Item
     - Setting
     - Note
   * - Supply, vdd
     - 1.2 V, within 1.14 to 1.26 V
     - Feed the vdd and vss spines along their length (see Supply wiring) and decouple vdd well (see Supply to output gain).
   * - Reference, iref
     - 100 uA into the iref pin
     - Supply it from a reference current on chip or from a source meter that sources 100 uA into the pin. The pin sits at the gate voltage of an NMOS diode, below the supply.
   * - Trim code
     - code 3: trim0 and trim1 high, trim2 low
     - Hold it at every corner. The code was chosen once at typical on the extracted LNA.
   * - RF input
     - rfin and rfin_cs joined at the RF pad
     - Every figure includes a 300 fF pad capacitance from rfin to ground.
   * - Board DC block
     - 1 nF in series with the 50 ohm source
     - rfin sits at the gate voltage of M1N, so the source must not reach it at DC. A much larger block slows start-up (Design review, row 12).
   * - Loads
     - 250 fF on outp and on outn
     - No resistive load. A 50 ohm probe straight on an output is not a load that any figure covers.

The supply current below is what the ac testbench prints as idd_ma from its operating point, at each corner, in the sign-off run of ``signoff/rutile_lna.toml`` and again in the ac runs of ``make plots``, extracted. The testbench draws the reference from the same vdd source, so the figure includes the 100 uA of iref. If you feed iref from a source meter, the vdd pin carries 0.1 mA less.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Supply current (mA)
     - Supply power (mW)
   * - tt
     - 1.20
     - 14.77
     - 17.72
   * - ss_hot
     - 1.14
     - 13.58
     - 15.48
   * - ss_cold
     - 1.14
     - 13.88
     - 15.83
   * - ff_cold
     - 1.26
     - 16.33
     - 20.57
   * - ss_hot_bcs
     - 1.14
     - 14.08
     - 16.05

The power row of the specification bounds the typical corner only, where a transient gives 17.72 mW. At ff_cold, with the highest supply, the LNA draws 20.6 mW.

Operating conditions
--------------------

The LNA is specified from 1.14 to 1.26 V and from -40 to 85 C. Every row is judged at the five locked corners below. The passive corners move the kit's resistors and MIM capacitors together: bcs is the low-resistance corner (rsil 6.02, rppd 234 and rhigh 1020 ohm/sq, cap_cmim 0.9 times typical), and wcs the high-resistance one (rsil 7.98, rppd 286 and rhigh 1700 ohm/sq, cap_cmim 1.1 times typical).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.14
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - ff_cold
     - ff
     - 1.26
     - -40
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.14
     - 85
     - bcs

ss_hot_bcs, slow devices with low-resistance passives, is the worst corner for gain and NF. Ten further crossings of process, supply, temperature and passives are run on the extracted LNA (``make crossings``, record Corner crossings in ``doc/crossings.rst``), which also states the least gain against the 12.5 dB aim.

Specification at every corner
-----------------------------

Every row of the locked specification, at every corner where it is judged, from the sign-off run of ``signoff/rutile_lna.toml`` (``signoff run``), extracted. An empty cell is a corner where the row is not judged. The rows iip3 and model_gain are model figures, from the model bench run on the extracted LNA. The mismatch rows give the worst of 20 fixed-seed samples at each corner. Bands are 170 to 900 MHz unless a row says otherwise. The project's own rows on the drawn wiring are under Supply wiring, and its power-down rows under Power-down.

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 10 18

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
     - Status
   * - gain: differential gain from the EMF, least in band (dB)
     - at least 12
     - 14.16
     - 14.14
     - 15.27
     - 14.01
     - 12.78
     - met
   * - s11: S11 with the pad, greatest in band (dB)
     - at most -8
     - -11.39
     - -10.22
     - -11.53
     - -12.35
     - -11.02
     - met
   * - nf: differential NF, greatest in band (dB)
     - at most 4.5
     - 3.07
     - 3.78
     - 2.39
     - 2.32
     - 3.99
     - met
   * - canceling: NF with C2's input grounded less NF as built, 500 MHz (dB)
     - at least 1.0
     - 2.40
     -
     -
     -
     -
     - met
   * - imbalance_gain: output amplitude imbalance, trim code 3 (dB)
     - at most 1
     - 0.151
     - 0.260
     - 0.125
     - 0.068
     - 0.158
     - met
   * - imbalance_phase: output phase error from 180 degrees, trim code 3 (degrees)
     - at most 6
     - 1.28
     - 1.54
     - 0.98
     - 1.21
     - 1.45
     - met
   * - imbalance_gain_mismatch: amplitude imbalance over mismatch (dB)
     - at most 1
     - 0.166
     - 0.273
     - 0.141
     - 0.084
     -
     - met
   * - imbalance_phase_mismatch: phase error over mismatch (degrees)
     - at most 6
     - 1.33
     - 1.61
     - 1.04
     - 1.26
     -
     - met
   * - iip3: IIP3 at 500 MHz from the model (dBm)
     - at least -10
     - -6.08
     - -8.30
     - -7.70
     - -5.15
     - -6.80
     - met (model)
   * - power: supply power from a transient (mW)
     - at most 20
     - 17.72
     -
     -
     -
     -
     - met
   * - stability: least mu, 10 MHz to 10 GHz
     - at least 1
     - 1.287
     - 1.245
     - 1.314
     - 1.347
     - 1.251
     - met
   * - model_gain: model gain against the transistors at 500 MHz (dB)
     - at most 0.5
     - 0.28
     - 0.29
     - 0.25
     - 0.28
     - 0.32
     - met (model)
   * - function_tt: gain of a 500 MHz tone, transient (dB)
     - at least 12
     - 15.11
     -
     -
     -
     -
     - met
   * - function: gain of a 500 MHz tone, transient (dB)
     - at least 12
     - 15.11
     - 15.26
     - 16.27
     - 14.81
     - 13.74
     - met
   * - startup: settling within 1% after the supply ramp (us)
     - at most 5
     - 2.400
     - 2.791
     - 3.539
     - 1.949
     - 1.600
     - met
   * - bias_loops: overshoot of vb4 and vb5 after a 1 uA step (%)
     - at most 20
     - 0.021
     - 0.018
     - 0.016
     - 0.037
     - 0.060
     - met
   * - nf_stretch: differential NF at typical, stretch (dB)
     - at most 3.5
     - 3.07
     -
     -
     -
     -
     - met (stretch)
   * - gain_lband_stretch: gain from the EMF, least over 170 MHz to 1.5 GHz, stretch (dB)
     - at least 12
     - 11.96
     - 11.53
     - 13.03
     - 12.17
     - 10.53
     - missed (stretch) at three corners

Stretch rows are printed and gate nothing. The gain to 1.5 GHz falls under 12 dB above 1.14 GHz at ss_hot_bcs, above 1.41 GHz at ss_hot and only at the last point, 1.5 GHz, at tt; it stays above 12 dB at ss_cold and ff_cold (ac testbench of the same run, extracted), so do not count on 12 dB in the L band. At ss_hot_bcs the gain row itself is met by 0.78 dB at 900 MHz.

In the canceling row the NF at 500 MHz and tt is 2.82 dB as built and 5.22 dB with C2's input grounded, so the canceling path is worth 2.40 dB there (cancel testbench of the same run, extracted).

Two-tone intermodulation
------------------------

The locked IIP3 row is judged on the model (see Model and transistors). The transistor two-tone transient of the extracted LNA, with tones at 490 and 510 MHz from 50 ohm through the 1 nF block, gives the intercepts below, in dBm available from the source and taken from the differential output. The figures are from ``make twotone`` (``signoff sim signoff/rutile_lna.toml twotone``, extracted), as kept in the record Two-tone intermodulation and the model. The tt run of ``make plots`` gives the same -6.62 and -7.03 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 at -40 dBm per tone (dBm)
     - IIP3 at -30 dBm per tone (dBm)
     - IM3 slope (dB per dB)
   * - tt
     - -6.62
     - -7.03
     - 3.07
   * - ss_hot
     - -8.72
     - -10.19
     - 3.27
   * - ss_cold
     - -8.34
     - -10.92
     - 3.49
   * - ff_cold
     - -5.81
     - -5.94
     - 3.02
   * - ss_hot_bcs
     - -7.29
     - -8.16
     - 3.16

At ss_hot and ss_cold IM3 rises by 3.3 to 3.5 dB for each dB of tone level, so the intercept falls as the tones rise. At -30 dBm per tone it is 1.5 to 2.6 dB lower there than at -40 dBm, and under -10 dBm. Take the -30 dBm column when you plan for strong blockers.

Model and transistors
---------------------

The model bench (``model`` in ``signoff/rutile_lna.toml``) judges the rows iip3 and model_gain at every corner, in the same sign-off run. In one run it takes the LNA's operating point from its nets, an .ac and a .noise of the whole extracted LNA at 500 MHz, and then DC sweeps of the eleven signal devices (M1N, M1P, M2, the cascode MC, M3, M4, M5 and the four follower devices) placed at their drawn W and L at those voltages. The sweeps give each drain current's derivatives to third order in gate and drain voltage, cross terms included. With the devices' capacitances and drain noise, the passives at their drawn sizes and the wiring capacitance of the extraction, the model solves gain, NF and IIP3 stage by stage. The table sets its figures beside the transistors' at 500 MHz. Transistor gain is from the model bench's own .ac of the extracted LNA, transistor NF from the noise testbench and transistor IIP3 from the two-tone transient at -40 dBm per tone, all extracted. ``make twotone`` reran the model and noise benches and gave the same figures as the sign-off run (record Two-tone intermodulation and the model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, transistors (dB)
     - Gain, model (dB)
     - Difference (dB)
     - NF, transistors (dB)
     - NF, model (dB)
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
   * - tt
     - 15.11
     - 15.40
     - 0.28
     - 2.82
     - 2.79
     - -6.62
     - -6.08
   * - ss_hot
     - 15.27
     - 15.56
     - 0.29
     - 3.48
     - 3.46
     - -8.72
     - -8.30
   * - ss_cold
     - 16.27
     - 16.52
     - 0.25
     - 2.18
     - 2.16
     - -8.34
     - -7.70
   * - ff_cold
     - 14.81
     - 15.09
     - 0.28
     - 2.12
     - 2.10
     - -5.81
     - -5.15
   * - ss_hot_bcs
     - 13.75
     - 14.07
     - 0.32
     - 3.69
     - 3.65
     - -7.29
     - -6.80

The model's gain is at most 0.32 dB above the transistors', within the 0.5 dB of the specification. The model holds the cascode gate vbc at AC ground while lnaout's swing moves it a little, and it leaves out the wiring capacitance on the inner nets of resistors and switches. Its IIP3 lies 0.42 to 0.66 dB above the two-tone figure, so the two agree within 1 dB at every corner. The model holds every capacitance linear and stops at third order, and the transistor figure still falls by 0.41 dB from -40 to -30 dBm per tone at tt (Design notes, section The model).

Taken stage by stage, with only one stage's devices nonlinear, the model puts the intercept mostly in the splitter:

.. list-table::
   :header-rows: 1

   * - Corner
     - Matching stage (dBm)
     - Canceling path (dBm)
     - Splitter (dBm)
     - Followers (dBm)
     - Whole LNA (dBm)
   * - tt
     - +2.58
     - -0.89
     - -3.50
     - +9.10
     - -6.08
   * - ss_hot
     - +0.75
     - -1.60
     - -6.55
     - +8.17
     - -8.30

With the drain and cross terms removed, so that each device keeps a constant gds, the same model gives -4.78 dBm at tt and -5.34 dBm at ss_hot, 3.0 dB above the figure with them at ss_hot. The split of that difference by device comes from a separate probe of the model, which has not been repeated on the redrawn LNA (Design notes, The model).

Stability, start-up and bias loops
----------------------------------

These figures are from the sign-off run of ``signoff/rutile_lna.toml``, extracted (sparam, startup and loops testbenches).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least mu
     - Start-up (us)
     - Overshoot of vb4 (%)
     - Overshoot of vb5 (%)
   * - tt
     - 1.287
     - 2.400
     - 0.021
     - 0.014
   * - ss_hot
     - 1.245
     - 2.791
     - 0.012
     - 0.018
   * - ss_cold
     - 1.314
     - 3.539
     - 0.002
     - 0.016
   * - ff_cold
     - 1.347
     - 1.949
     - 0.037
     - 0.010
   * - ss_hot_bcs
     - 1.251
     - 1.600
     - 0.060
     - 0.007

mu is taken for the differential-mode two-port, port 1 at the board side of the DC block at 50 ohm and port 2 across the outputs at 100 ohm, from 10 MHz to 10 GHz. It is above 1 over the whole span at every corner, so the LNA is unconditionally stable there. Its least value sits at 10 GHz, the top of the span, at every corner, and the LNA has not been simulated above 10 GHz.

Start-up is the time from the start of a 100 ns ramp of vdd and iref together until the supply current and both output levels stay within 1% of their final values. The slowest corner is ss_cold, at 3.54 us against a limit of 5 us.

The two replica loops of lna_bias, which hold I3 through vb4 and I5 through vb5, are shown by a 1 uA step with a 1 ns edge injected at each loop's high-impedance node. The greatest overshoot is 0.060%, on vb4 at ss_hot_bcs, against a limit of 20%.

Supply wiring
-------------

vdd and vss enter on the two TopMetal2 spines and reach the devices on wide TopMetal2 straps in the channels between the rows, a vss strap above each row's tracks and a vdd strap below them. The high-current devices are drawn as stacked tiers with shared rails, and each bias replica sits on its device's own rail. The extracted netlist holds no wiring resistance, so the project's drop check (the wiring testbench, ``rutile/wiring.py``) judges the drawn wiring on its own. It solves each corner's operating currents through the metal and the via cuts of the GDS with the technology LEF's resistances. By this check the static drop from the pins to any device terminal is at most 10 mV at every corner.

The figures below are from the wiring testbench in the sign-off run of ``signoff/rutile_lna.toml``, on the GDS with the extracted LNA's operating point. Every row is met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 12

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_bcs
   * - drop_vdd: static drop on vdd, pin to the worst device terminal (mV)
     - at most 10
     - 6.16
     - 5.81
     - 5.50
     - 6.53
     - 5.81
   * - drop_vss: static drop on vss, pin to the worst device terminal (mV)
     - at most 10
     - 6.04
     - 5.68
     - 5.44
     - 6.46
     - 5.68
   * - wiring_replica: largest difference in mean source drop between a bias device and its replica (mV)
     - at most 1
     - 0.72
     - 0.67
     - 0.62
     - 0.77
     - 0.67
   * - wiring_current: largest current over the LEF's DC limit, every wire and cut on vdd, vss and each net above 0.5 mA
     - at most 1
     - 0.62
     - 0.58
     - 0.55
     - 0.67
     - 0.58

The replica row compares M2, M4, M1P, the follower sources and the foot of RS with the replicas that bias them, since a drop that lifts a device and not its replica moves its current. The check holds each spine at its supply over the whole of its area, so these figures assume that you feed each spine along its length, for example from a supply ring or from straps over it. A feed at one point adds the drop along the spine, which the check does not count.

The record ``doc/supply_lumps.rst`` (``make lumps``, extracted) puts the drawn wiring at ss_hot_bcs in series with vdd and vss as lumps of 0.42 and 0.40 ohm. It lowers the supply at the devices by 11.5 mV, which costs 0.05 dB of gain in band, adds 0.02 dB of NF and lowers the model's IIP3 by 0.26 dB. The record ``doc/package.rst`` (``make package``, extracted) runs the LNA with 1 nH in series with vdd and 0.5 nH in series with vss at tt and ss_hot_bcs. There the gain in band falls by 0.08 dB at both corners, the NF rises by 0.21 and 0.22 dB, to 4.21 dB at ss_hot_bcs, and the least mu stays above 1.24. No row judges either record.

Supply to output gain
---------------------

``make supply`` ripples vdd and reads the differential output at every locked corner on the extracted LNA, with an ideal vdd source, trim code 3 and the source held quiet (record Supply to output gain). Ripple on vdd reaches the output at about its own size: the gain from vdd to outp minus outn lies between -8.8 and +3.6 dB over the corners at 1, 4, 100 and 500 MHz. Two paths carry it, because RD ties spn to vdd and M1P has its source on vdd (Design notes, Supply ripple). A filter in series with RD cannot help below about 100 MHz, since at ss_hot VDS5 leaves room for only about 34 ohm in series with I5 (Design review, row 28). No row bounds the supply rejection, so decouple vdd close to the cell.

The table gives, at each frequency, the largest ripple on vdd whose spur at the output stays under the output noise of an 8 MHz channel. The noise is taken in the quietest 8 MHz channel from 170 to 900 MHz (the supply testbench's .noise, with the source's noise at 290 K): 16.6 to 19.9 uV rms at the differential output over the corners. The largest ripple is that noise divided by the gain from vdd. A spur at 1 or 4 MHz does not fall in the band itself, but it can reach a channel through the mixer and its LO, so each frequency is held under the quietest channel's noise. The figure given is the least over the five corners.

.. list-table::
   :header-rows: 1

   * - Ripple frequency
     - Gain from vdd, tt (dB)
     - Gain from vdd, greatest (dB)
     - Largest ripple on vdd (uV rms)
   * - 1 MHz
     - -2.1
     - +2.5 (ss_cold)
     - 14.5 (ss_cold)
   * - 4 MHz
     - +2.4
     - +3.6 (ss_cold)
     - 12.7 (ff_cold)
   * - 100 MHz
     - -0.9
     - +1.7 (ss_cold)
     - 15.9 (ss_cold)
   * - 500 MHz
     - -1.3
     - +1.3 (ss_cold)
     - 16.7 (ss_cold)

Power-down
----------

Pull pd to vdd to put the LNA to sleep between DVB-H bursts, and turn the reference off with it. Asleep, switches in each block hold every gate at its off rail: gp, g4 and vbo at vdd, and g2, g5, vbc, vb3 and the NMOS mirror gates at vss. Two PMOS switches open RU and the vb3 filter resistor RV3, so no resistor draws current between the rails. An inverter in lna_bias drives the switches to vdd. pd is a static CMOS input that draws no DC current, and it must not float. Hold pd at vss whenever the LNA runs. Every figure elsewhere in this datasheet is taken with pd at vss.

Keep iref off while pd is high. The mirror switch holds iref's node at vss, so a reference left on flows through it and the LNA draws the whole 100 uA.

The sleep current is the mean of the currents from vdd and from the pd source over the last 5 us of a 40 us transient after pd rises (sleep testbench). The wake time runs from pd's falling edge, with iref rising over the same 100 ns, until the supply current and both outputs stay within 1% of their final values (wake testbench). The board DC block and the 300 fF pad are in place, as in every testbench, since the 1 nF block must charge to rfin's new level on waking. Both are the project's own rows, sleep at most 1 uA and wake at most 5 us, judged at every locked corner.

The figures below are from the sleep and wake testbenches of the sign-off run of ``signoff/rutile_lna.toml``, extracted, the sleep current from a run of ``signoff sim signoff/rutile_lna.toml sleep`` at every corner. At ss_cold ngspice found the operating point asleep only by its transient fallback, after gmin and source stepping failed, and the wake time there starts from that state.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep current (uA)
     - Wake time (us)
   * - tt
     - 0.019
     - 2.53
   * - ss_hot
     - 0.047
     - 2.93
   * - ss_cold
     - 0.004
     - 3.81
   * - ff_cold
     - 0.007
     - 2.04
   * - ss_hot_bcs
     - 0.046
     - 1.76

At ff, 85 C, 1.26 V with wcs passives, where leakage is largest, the crossings record gives 0.964 uA asleep (``make crossings``, extracted). An operating point of the schematic at that crossing puts most of it in the off current of the widest devices at full drain voltage: M5 (0.31 uA), M1N and M1P (0.13 uA), MR (0.12 uA) and each follower (0.07 uA).

Views
-----

The directory views holds a Touchstone file of the extracted LNA at each locked corner, rutile_lna_CORNER.s3p, for use in an RF simulator or with scikit-rf. Port 1 is rfin at the pin with rfin_cs joined to it, and ports 2 and 3 are outp and outn at the pins. Every port is referred to ground at 50 ohm, from 10 MHz to 10 GHz, with the band from 170 to 900 MHz in 10 MHz steps. The pad, the DC block and the output loads are not in the files, so you add your own. The LNA is biased as in the testbenches (an ideal supply at the corner's voltage, 100 uA reference, trim code 3, pd low), and each file's comment lines say so and name its corner. The files come from current-driven open-circuit runs (benches/views.sp), so no port loads the operating point, and ``make views`` builds them again from the extraction. The extraction holds capacitance only, so the files hold no wiring resistance.

With the 300 fF pad, the 1 nF block from a 50 ohm source and 250 fF on each output, the files give the same gain and S11 as the ac testbench at 170, 500 and 900 MHz at every corner (tests/test_views.py, within 0.1 dB).

views/rutile_lna.sym is an xschem symbol of rutile_lna with its pins in the order of the subcircuit. Include circuit/rutile_lna.spice and its blocks, or the extracted netlist, in the netlist that uses it.

What the figures leave out
--------------------------

The extraction holds the wiring capacitance of the layout, 4109 fF in all by the count of ``scripts/extract.py``, but no wiring resistance, so no simulated figure includes the static drop along the supply wiring. The drop check bounds that drop, and the lump record gives its effect at ss_hot_bcs (see Supply wiring). The NF takes the source's noise at 290 K at every corner, and S11 is referred to the board side of the DC block with the pad inside the reference plane.

Plots
-----

The plots are drawn by ``make plots`` from its own runs of ``signoff/rutile_lna.toml`` on the extracted LNA: the ac and noise testbenches at every locked corner, the two-tone testbench at tt, and the layout picture from the GDS that was extracted.

.. figure:: response_corners.png

   Gain from the source EMF, S11 and NF from 170 MHz to 1.5 GHz at the five locked corners, extracted (ac and noise testbenches). The band is shaded and the limits are dashed over it.

.. figure:: balance_corners.png

   Output amplitude imbalance and phase error from antiphase from 170 MHz to 1.5 GHz at the five locked corners with trim code 3, extracted (ac testbench). The limits, 1 dB and 6 degrees, lie far above both plots.

.. figure:: twotone_tt.png

   Spectrum of outp minus outn at tt with two tones at 490 and 510 MHz, at -40 and -30 dBm per tone, extracted (twotone testbench). The tones are marked in blue and the IM3 products at 470 and 530 MHz in red. The other bins show the numerical floor of the transient, which lies about 15 dB under the IM3 products at -40 dBm per tone.

.. figure:: layout.png

   The drawn LNA, 612.3 by 243.9 um with its substrate ring, as extracted for every figure above. The signal runs from rfin on the left edge to outp and outn on the right edge. The vss spine runs along the bottom edge and the vdd spine along the top edge, and the hatched TopMetal2 straps across the rows join them to the devices.
