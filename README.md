# rutile-cancel

rutile-cancel is a wideband noise-canceling low-noise amplifier for a DAB Band III and DVB-H tuner, 170 to 900 MHz, on IHP SG13G2 with sg13_lv MOS from one 1.2 V supply. It takes a single-ended 50 ohm input through a 300 fF pad and gives a differential output into two 250 fF mixer inputs. A current-reuse matching stage with a feedback resistor sets the input match, and a canceling path removes the channel noise of the matching devices from the output, so the noise figure is not held to the floor of a plain resistive-feedback stage.

```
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
```

## Results

Every figure below is an extracted figure: the whole LNA drawn by `scripts/layout.py`, extracted with its wiring capacitance by `scripts/extract.py` (4109 fF of wiring), and simulated at each locked corner. The typical corner is tt, 1.2 V, 27 C. The worst corner is the worst of tt, ss_hot (1.14 V, 85 C, high-resistance passives), ss_cold (1.14 V, -40 C, high-resistance passives), ff_cold (1.26 V, -40 C, low-resistance passives) and ss_hot_bcs (1.14 V, 85 C, low-resistance passives). All figures come from the spec check of `signoff run signoff/rutile_lna.toml` on the final drawing, and the ac and noise figures again from the runs of `make plots`, which gave the same values. The mismatch rows are judged by `signoff run` with 20 fixed-seed samples a corner. Rows still open are listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Differential gain from the EMF, 170 to 900 MHz | at least 12 dB | 14.16 dB | 12.78 dB (ss_hot_bcs) | met |
| Gain margin, the same figure (project) | at least 12.5 dB | 14.16 dB | 12.78 dB (ss_hot_bcs) | met |
| S11 with the pad, 170 to 900 MHz | at most -8 dB | -11.39 dB | -10.22 dB (ss_hot) | met |
| NF, differential, 170 to 900 MHz | at most 4.5 dB | 3.07 dB | 3.99 dB (ss_hot_bcs) | met |
| Canceling gain in NF at 500 MHz | at least 1.0 dB | 2.40 dB | tt only | met |
| Output imbalance, trim code 3 | at most 1 dB | 0.15 dB | 0.26 dB (ss_hot) | met |
| Output phase error, trim code 3 | at most 6 degrees | 1.28 degrees | 1.54 degrees (ss_hot) | met |
| IIP3 at 500 MHz (model) | at least -10 dBm | -6.08 dBm | -8.30 dBm (ss_hot) | met |
| Supply power | at most 20 mW | 17.72 mW | tt only | met |
| Least mu, 10 MHz to 10 GHz | above 1 | 1.29 | 1.24 (ss_hot) | met |
| Model gain against transistors (model) | within 0.5 dB | 0.28 dB | 0.32 dB (ss_hot_bcs) | met |
| Gain of a 500 MHz tone, transient | at least 12 dB | 15.11 dB | 13.74 dB (ss_hot_bcs) | met |
| Start-up settling within 1% | at most 5 us | 2.40 us | 3.54 us (ss_cold) | met |
| Bias loop overshoot after a 1 uA step | at most 20% | 0.021% | 0.060% (ss_hot_bcs) | met |
| Static drop on vdd, pin to any device (project) | at most 10 mV | | 6.53 mV (ff_cold) | met |
| Static drop on vss, pin to any device (project) | at most 10 mV | | 6.46 mV (ff_cold) | met |
| Device against its bias replica (project) | at most 1 mV | | 0.77 mV (ff_cold) | met |
| Current over the LEF limit, any wire or cut (project) | at most 1 | | 0.67 (ff_cold) | met |
| Supply current asleep, pd high and iref off (project) | at most 1 uA | 0.019 uA | 0.047 uA (ss_hot) | met |
| Wake-up from pd and iref, settling within 1% (project) | at most 5 us | 2.53 us | 3.81 us (ss_cold) | met |
| Series wiring, rfin to M1N, C1, Rf; rfin_cs to C2; C2 to M2 (project) | at most 1 ohm each | 0.78, 0.02, 0.69, 0.13, 0.29 ohm | geometry, one corner | met |
| Series wiring, every other coupled path, output and decoupled gate (project) | at most 3 ohm each | at most 2.58 ohm (lnaout to M5) | geometry, one corner | met |
| Series wiring with RD and RS, and between them (project) | at most 2 and 0.5 ohm | 1.72, 1.74 and 0.02 ohm | geometry, one corner | met |
| Own gate resistance, M1N and M2; other RF devices (project) | at most 1; 3 ohm | 0.50, 0.71; at most 2.26 ohm (M5) | geometry, one corner | met |
| NF at typical (stretch) | at most 3.5 dB | 3.07 dB | | met |
| Gain to 1.5 GHz (stretch) | at least 12 dB | 11.96 dB | 10.53 dB (ss_hot_bcs) | missed, pending |

The drop, replica and current rows come from the drop check (`rutile/wiring.py`, `signoff sim signoff/rutile_lna.toml wiring`), which solves vdd, vss and every net above 0.5 mA from the GDS as a resistor mesh with the technology LEF's resistances. The series rows come from the series testbench (`rutile/series.py`), which solves each RF branch of the plan on the same mesh, from its source (the pin, the drawn MIM area or the driving diffusion) to the Metal1 over the device's signal contacts, and each RF device's own gate poly from its drawn fingers.

`doc/wiring_lumps.rst`: the signal wiring and the devices' own gate resistance as lumps in the extraction, generated by `make wiring-lumps`. At tt, ss_hot_bcs, ff at 85 C and 1.14 V with bcs passives, and ff_cold with wcs passives, the lumps change the gain by under 0.01 dB, S11 by at most 0.06 dB, NF by at most 0.09 dB and the imbalance by under 0.01 dB, within the bounds of 0.15, 0.3, 0.15 and 0.05 dB.

The crossings record, `doc/crossings.rst` (`make crossings`, extracted), gives 12.53 dB of least gain at ff, 85 C, 1.14 V with bcs passives, over the 12.5 dB aim, and 0.964 uA of sleep current at ff, 85 C, 1.26 V with wcs passives, under the 1 uA of the sleep row. No crossing misses a row that it prints.

The supply record, `doc/supply.rst` (`make supply`, extracted, ideal vdd source), gives the gain from ripple on vdd to the differential output. It is not a row: a series filter that carries I5 cannot reach -20 dB below about 100 MHz within VDS5's headroom, so decouple vdd close to the cell. The largest ripple is the one whose output spur stays under the noise of the quietest 8 MHz channel in band, least over the five corners:

| Ripple frequency | Gain from vdd, tt | Gain from vdd, greatest | Largest ripple on vdd |
|---|---|---|---|
| 1 MHz | -2.1 dB | +2.5 dB (ss_cold) | 14.5 uV rms (ss_cold) |
| 4 MHz | +2.4 dB | +3.6 dB (ss_cold) | 12.7 uV rms (ff_cold) |
| 100 MHz | -0.9 dB | +1.7 dB (ss_cold) | 15.9 uV rms (ss_cold) |
| 500 MHz | -1.3 dB | +1.3 dB (ss_cold) | 16.7 uV rms (ss_cold) |

### Power-down

Pull pd high and turn iref off to put the LNA to sleep between DVB-H bursts. Switches in every block then hold each gate at its off rail, and two series switches open the resistors that would draw current between the rails. Asleep, the LNA draws at most 0.047 uA (ss_hot) at the locked corners and 0.96 uA at ff, 85 C, 1.26 V with wcs passives, where leakage is largest (`doc/crossings.rst`). Pull pd low and turn iref on together to wake it: the supply current and both outputs settle within 1% in at most 3.81 us (ss_cold). Both figures come from the sleep and wake testbenches on the extracted LNA, and the datasheet gives them at every corner.

### Views

`views/` holds a Touchstone file of the extracted LNA at each locked corner (`rutile_lna_CORNER.s3p`, ports rfin, outp and outn at the pins, 50 ohm, 10 MHz to 10 GHz, without the pad, the DC block or the loads), built by `make views` from current-driven open-circuit runs, and an xschem symbol of rutile_lna (`rutile_lna.sym`). With the pad, the block and the 250 fF loads added again, each file gives the ac testbench's gain and S11 at 170, 500 and 900 MHz (`tests/test_views.py`). The sign-off's rebuilt check holds the committed files equal to those that `make views` builds, so after a change that moves them run `make update-views` and commit them.

### Pins

rfin and rfin_cs leave side by side on the left edge as TopMetal1 pins (y 135.4 to 142.4 um and 123.4 to 131.4 um), flanked by two TopMetal2 vss pins; iref, the trims and pd are Metal2 pins of the bias row on the left edge, iref at y 193.6 um, 51 um above rfin, and pd at y 203.4 um; outp (y 111.5 to 114.1 um) and outn (y 92.5 to 95.1 um) leave side by side on the right edge in TopMetal1. vss and vdd are TopMetal2 spines along the bottom and top edges. The cell is 612.3 by 243.9 um. The datasheet gives every pin's span.

The drawn view, `signoff run signoff/rutile_lna_drawn.toml`, passes DRC, accepts the project's extraction and the LEF abstract. The kit's deck reads LU.b and the cut enclosures only in part, so `tests/test_rules.py` checks the GDS against them in full (`rutile/rules.py`): every part of N+ active lies within 20 um of a substrate tie, and every cut lies wholly inside the metals it joins. Its LVS item stays open because signoff 1.6c cannot read a schematic that holds an isolbox; the device-by-device comparison of the extraction with the schematic stands in for it (see `signoff/pending`).

![layout](doc/layout.png)

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Magic, xschem, GNU make, Python 3.11 with venv, a Python with the klayout module in `$PYTHON_EXE`, and `signoff`, the project's sign-off command. Both commands below set up a Python environment in `.venv` on first use and draw and extract the layout (`make layout`), since every testbench runs on the extracted LNA. `make layout` also writes the cell's LEF abstract, `build/layout/rutile_lna.lef`, from the GDS (`scripts/lef.py`), and the drawn view's lef check judges it.

Run the whole LNA at the typical corner, every testbench:

    make lna

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs what the checks use and runs `make test`. A clean run took 18 minutes 54 s on 8 cores with an empty HOME: the tests took 47 s, the spec check of the extracted LNA 665 s (the drop check adds one run a corner), its five planted faults 102 s, and the drawn view about 5 minutes.

## Sign-off

`signoff` judges every row of the specification from the project's own testbenches, at every corner and over mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, and each open row is printed with its figure and reason.

To run one testbench at one corner while you work:

    signoff sim signoff/rutile_lna.toml ac --corner tt

Five planted faults, each a patch under `tests/faults/` that the sign-off applies to a copy before it redraws and extracts the layout, must make a row fail: one TopVia1 cut on each supply rail instead of an array (drop_vss, from the drop check), M3 drawn 17.1 um wide instead of 171 um (iip3, which only the model catches), the four RS units 27.1 um long instead of 21.7 um (imbalance_gain), rfin fed to M1N's gate band through one TopVia1 cut (series_rfin_m1n), and RU tied straight to vdd without its power-down switch (sleep). This IP has no logic, since the trim bits and pd are static pins, so there is no logic testbench, OpenROAD flow or logic fault.

### Release state

Every binding row of the specification, every drop, replica, current and series-wiring row, the gain margin and the sleep and wake rows are met at every locked corner on the extracted LNA by the runs named under Results, and each of the five planted faults fails its row (`signoff run signoff/rutile_lna.toml`, and again in `.ci/run` on a clean clone). The drawn view ends `SIGNOFF OPEN`, because its LVS stands in `signoff/pending`, so the IP as a whole is not signed off. The stretch row for gain to 1.5 GHz is missed (10.53 dB at ss_hot_bcs), gates nothing and stands in `signoff/pending`. The extraction holds capacitance only; the drop check and the series testbench stand in for the wiring's resistance, and the lumps record shows what it would change.

## Testbenches

Every testbench drives rfin from an EMF through 50 ohm, a 1 nF board DC block and the 300 fF pad, loads outp and outn with 250 fF each, draws the 100 uA reference from vdd, holds pd low except in the sleep and wake testbenches, and holds trim code 3 (trim0 and trim1 high), which was chosen at typical on the extracted LNA. rfin_cs is joined to rfin at the pad except in the canceling comparison.

| Testbench | Analysis | Figures |
|---|---|---|
| ac | .ac, 170 MHz to 1.5 GHz in 10 MHz steps | gain_db, gain_lband_db, s11_db, imbalance_db, imbalance_deg, vds5_v, lnaout_v, cascode_vds_v |
| noise | .noise on v(outp, outn) | nf_db, nf_170_db, nf_500_db, nf_900_db |
| cancel | .noise at 500 MHz, rfin_cs joined, then grounded | nf_gain_db |
| tran | 500 MHz tone at -40 dBm, 60 ns | gain_db, power_mw |
| sparam | two-port Z, port 1 at the DC block, port 2 across the outputs | mu_min |
| startup | vdd and iref ramp in 100 ns, 10 us | settle_us |
| sleep | awake, then pd up and iref off in 100 ns at 1 us, 41 us | sleep_ua, the mean of the vdd and pd currents over the last 5 us |
| wake | asleep from the operating point, then pd down and iref on in 100 ns at 1 us, 11 us | wake_us, from pd's edge until the supply current and both outputs stay within 1% |
| loops | 1 uA step with a 1 ns edge into xbias.f, then into xbias.sense_drain | overshoot_pct |
| model | a command (`python3 -m rutile.lna_model`): the LNA's operating point, .ac and .noise at 500 MHz, then DC sweeps, y-parameters and drain noise of the signal devices at drawn size | iip3_dbm, gain_db, gain_error_db, nf_db, and each stage's gain, IIP3 and share of the noise |
| wiring | a command (`python3 -m rutile.wiring`): an operating point of the LNA with every device terminal's current, then the GDS's shapes and cuts of vdd, vss and every net above 0.5 mA solved as a resistor mesh from the technology LEF | drop_vdd_mv, drop_vss_mv, replica_mv, current_ratio, checked_nets, and a report of the worst places in its run folder |

The testbenches probe nets only, so that they run unchanged on the extracted netlist. Other testbenches run from make targets and judge no row:

| Target | Testbench | Prints |
|---|---|---|
| `make twotone` | twotone: 490 and 510 MHz at -40 and -30 dBm per tone, with the model and noise testbenches, at every locked corner | IIP3, IM3 slope, model IIP3, NF and gain beside the transistors', in `doc/twotone.rst` |
| `make package` | package_ac, package_noise and package_sparam: 1 nH on vdd and 0.5 nH on vss from an ideal board supply, with the plain ac, noise and sparam, at tt and ss_hot_bcs | gain, S11, NF and least mu in the package beside the bare die, in `doc/package.rst` |
| `make lumps` | wiring at ss_hot_bcs, then ac, noise and model at ss_hot_bcs with and without the drop that the rails' effective resistances leave | each rail's lump and what it costs, in `doc/supply_lumps.rst` |
| `make wiring-lumps` | series, then ac and noise at tt, ss_hot_bcs, ff_hot_lv_bcs and ff_cold_wcs (`benches/wiring_lumps.toml`) on the extraction and on a copy with the series wiring and each device's gate resistance as lumps, extracted | each lump and gate resistance, and the change in gain, S11, NF and imbalance against its allowance, in `doc/wiring_lumps.rst` |
| `make crossings` | the short testbenches at ten corner crossings (`benches/crossings.toml`), extracted | `doc/crossings.rst`, with the least gain against the 12.5 dB aim |
| `make noise-contributors CORNER=ss_hot_bcs` | noise_sum: .noise summary at 170, 500 and 900 MHz, schematic | each instance's share of the output noise |
| `make supply` | supply: ripple on vdd, and a .noise over the band, at every locked corner, extracted | supply to differential output gain at 1, 4, 100 and 500 MHz, the noise of the quietest 8 MHz channel and the largest ripple whose spur stays under it, in `doc/supply.rst` |
| `make views` | views: the bare LNA driven by a current at rfin, outp and outn in turn, at every locked corner, extracted | `build/views/rutile_lna_CORNER.s3p`; `make update-views` copies them to `views/` |
| `make oppoint` | oppoint: device currents and saturation margins, schematic | I2, I3, I4, I5 and the margins of M2, MC, M4 and M5 |
| `make layout-png` | none | `doc/layout.png` from the GDS |

The measurement code in `rutile/` turns the testbench files into figures. The source resistor is noiseless in the noise testbenches and its noise is taken at 290 K in the noise factor, because ngspice 45 does not hold a resistor at its instance temperature (see the design notes). S11 is taken at the board side of the DC block, with the pad inside the reference plane.

## Documents

- `doc/datasheet.rst`: the datasheet, with pins, bias, operating conditions, every row at every corner and the plots.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/twotone.rst`, `doc/package.rst`, `doc/supply_lumps.rst`, `doc/supply.rst` and `doc/crossings.rst`: records generated by `make twotone`, `make package`, `make lumps`, `make supply` and `make crossings`, all on the final drawing.
- `doc/wiring_lumps.rst`: the signal wiring and the devices' own gate resistance as lumps in the extraction, generated by `make wiring-lumps`.
- `doc/layout.png`: the drawn LNA, generated by `make layout-png`.
- `views/`: the Touchstone files of the extracted LNA at every locked corner, generated by `make views` (`scripts/views.py`), and the xschem symbol.
- `doc/response_corners.png`, `doc/balance_corners.png`, `doc/twotone_tt.png`, `doc/response_tt.png` and `doc/gmid_tt.png`: gain, S11 and NF at every corner, output balance at every corner, the two-tone spectrum at tt and the typical response, all of the extracted LNA, and the gm/Id curves of single devices used for sizing, drawn by `make plots` (`scripts/plots.py`) from its own runs.
