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
```

## Results

Every figure below is an extracted figure: the whole LNA drawn by `scripts/layout.py`, extracted with its wiring capacitance by `scripts/extract.py`, and simulated by `signoff run signoff/rutile_lna.toml` at each locked corner. The two rows marked model come from the model bench, which runs on the same extraction. The typical corner is tt, 1.2 V, 27 C. The worst corner is the worst of tt, ss_hot (1.14 V, 85 C, high-resistance passives), ss_cold (1.14 V, -40 C, high-resistance passives), ff_cold (1.26 V, -40 C, low-resistance passives) and ss_hot_bcs (1.14 V, 85 C, low-resistance passives), and the mismatch rows take 20 fixed-seed samples at each of the first four. Rows still open are listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Differential gain from the EMF, 170 to 900 MHz | at least 12 dB | 13.86 dB | 12.44 dB (ss_hot_bcs) | met |
| S11 with the pad, 170 to 900 MHz | at most -8 dB | -11.79 dB | -10.52 dB (ss_hot) | met |
| NF, differential, 170 to 900 MHz | at most 4.5 dB | 3.11 dB | 4.05 dB (ss_hot_bcs) | met |
| Canceling gain in NF at 500 MHz | at least 1.0 dB | 2.25 dB | tt only | met |
| Output imbalance, trim code 3 | at most 1 dB | 0.14 dB | 0.22 dB (ss_hot) | met |
| Output phase error, trim code 3 | at most 6 degrees | 0.44 degree | 0.69 degree (ss_hot) | met |
| Imbalance over mismatch | at most 1 dB | | 0.23 dB (ss_hot, sample 11) | met |
| Phase error over mismatch | at most 6 degrees | | 0.74 degree (ss_hot, sample 9) | met |
| IIP3 at 500 MHz (model) | at least -10 dBm | -6.16 dBm | -8.63 dBm (ss_hot) | met |
| Supply power | at most 20 mW | 18.18 mW | tt only | met |
| Least mu, 10 MHz to 10 GHz | above 1 | 1.30 | 1.26 (ss_hot) | met |
| Model gain against transistors (model) | within 0.5 dB | 0.27 dB | 0.31 dB (ss_hot_bcs) | met |
| Gain of a 500 MHz tone, transient | at least 12 dB | 14.78 dB | 13.35 dB (ss_hot_bcs) | met |
| Start-up settling within 1% | at most 5 us | 2.84 us | 4.45 us (ss_cold) | met |
| Bias loop overshoot after a 1 uA step | at most 20% | 0.009% | 1.6% (ff_cold) | met |
| NF at typical (stretch) | at most 3.5 dB | 3.11 dB | | met |
| Gain to 1.5 GHz (stretch) | at least 12 dB | 11.78 dB | 10.33 dB (ss_hot_bcs) | missed |

The drawn view, `signoff run signoff/rutile_lna_drawn.toml`, passes DRC with no violation, accepts the project's extraction (2690 fF of wiring, 489.5 by 361.3 um with the substrate ring), and gives at least 13.35 dB of transient gain at every corner. Its LVS item stays open because signoff 1.6c cannot read a schematic that holds an isolbox; the device-by-device comparison of the extraction with the schematic stands in for it (see `signoff/pending`).

The model (`rutile/model.py`) computes the gain, NF and IIP3 at 500 MHz stage by stage from DC sweeps of each signal device at its operating point, run at the corner being judged. Its IIP3 lies 0.35 to 0.61 dB above the two-tone transient's at every corner, and its NF within 0.04 dB of the noise testbench's (`doc/twotone.rst`).

The schematic of the same circuit gives 13.08 dB of gain and 3.96 dB of NF at ss_hot_bcs, so the layout costs about 0.6 dB of gain at the band edge. The two-tone intercept at 490 and 510 MHz is recorded in `doc/twotone.rst`, and the short testbenches at ten corner crossings in `doc/crossings.rst`. The circuit has 37 transistors and 82 instances in all, counting every resistor and capacitor unit.

![layout](doc/layout.png)

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Magic, GNU make, Python 3.11 with venv, a Python with the klayout module in `$PYTHON_EXE`, and `signoff`, the project's sign-off command. Both commands below set up a Python environment in `.venv` on first use and draw and extract the layout (`make layout`), since every testbench runs on the extracted LNA. `make layout` also writes the cell's LEF abstract, `build/layout/rutile_lna.lef`, from the GDS (`scripts/lef.py`), and the drawn view's lef check judges it.

Run the whole LNA at the typical corner, every testbench:

    make lna

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs what the checks use and runs `make test`. A clean run took 9 minutes 49 s on 8 cores with an empty HOME: the spec check of the extracted LNA took about 6 minutes, its three planted faults 23 s, and the drawn view about 3 minutes.

## Sign-off

`signoff` judges every row of the specification from the project's own testbenches, at every corner and over mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, and each open row is printed with its figure and reason.

To run one testbench at one corner while you work:

    signoff sim signoff/rutile_lna.toml ac --corner tt

Three planted faults, each a patch under `tests/faults/` that the sign-off applies to a copy before it redraws and extracts the layout, must make a row fail: every isolbox drawn square (imbalance_phase), M3 drawn 17.1 um wide instead of 171 um (iip3, which only the model catches), and the four RS units 27.1 um long instead of 21.7 um (imbalance_gain). This IP has no logic, since the trim bits are static pins, so there is no logic testbench, OpenROAD flow or logic fault.

### Release state

Every binding row of the specification is met at every corner on the extracted LNA, and the three planted faults are caught: `signoff run signoff/rutile_lna.toml` ends `SIGNOFF PASS`. The drawn view, `signoff/rutile_lna_drawn.toml`, ends `SIGNOFF OPEN`, not `SIGNOFF PASS`, because one item stands in `signoff/pending`: its LVS, which signoff 1.6c cannot run on a schematic holding an isolbox. The project's device-by-device comparison of its own extraction with the schematic stands in for it. So the IP as a whole is not signed off. The stretch row for gain to 1.5 GHz is missed (10.33 dB at ss_hot_bcs) and gates nothing.

The layout is not ready to build: vdd and vss run on 0.3 um Metal3 tracks that the kit rates at 0.6 mA against the LNA's 15 mA, and the extraction, which holds capacitance only, cannot show the drop. The supply wiring must be widened and the rows judged again (see the design notes).

## Testbenches

Every testbench drives rfin from an EMF through 50 ohm, a 1 nF board DC block and the 300 fF pad, loads outp and outn with 250 fF each, draws the 100 uA reference from vdd, and holds trim code 3 (trim0 and trim1 high), which was chosen at typical on the extracted LNA. rfin_cs is joined to rfin at the pad except in the canceling comparison.

| Testbench | Analysis | Figures |
|---|---|---|
| ac | .ac, 170 MHz to 1.5 GHz in 10 MHz steps | gain_db, gain_lband_db, s11_db, imbalance_db, imbalance_deg, vds5_v, lnaout_v, cascode_vds_v |
| noise | .noise on v(outp, outn) | nf_db, nf_170_db, nf_500_db, nf_900_db |
| cancel | .noise at 500 MHz, rfin_cs joined, then grounded | nf_gain_db |
| tran | 500 MHz tone at -40 dBm, 60 ns | gain_db, power_mw |
| sparam | two-port Z, port 1 at the DC block, port 2 across the outputs | mu_min |
| startup | vdd and iref ramp in 100 ns, 10 us | settle_us |
| loops | 1 uA step with a 1 ns edge into xbias.f, then into xbias.sense_drain | overshoot_pct |
| model | a command (`python3 -m rutile.lna_model`): the LNA's operating point, .ac and .noise at 500 MHz, then DC sweeps, y-parameters and drain noise of the signal devices at drawn size | iip3_dbm, gain_db, gain_error_db, nf_db, and each stage's gain, IIP3 and share of the noise |

The testbenches probe nets only, so that they run unchanged on the extracted netlist. Other testbenches run from make targets and judge no row:

| Target | Testbench | Prints |
|---|---|---|
| `make twotone` | twotone: 490 and 510 MHz at -40 and -30 dBm per tone, with the model and noise testbenches, at every locked corner | IIP3, IM3 slope, model IIP3, NF and gain beside the transistors', in `doc/twotone.rst` |
| `make package` | package_ac, package_noise and package_sparam: 1 nH on vdd and 0.5 nH on vss from an ideal board supply, with the plain ac, noise and sparam, at tt and ss_hot_bcs | gain, S11, NF and least mu in the package beside the bare die, in `doc/package.rst` |
| `make crossings` | the short testbenches at ten corner crossings (`benches/crossings.toml`), schematic | `doc/crossings.rst` |
| `make noise-contributors CORNER=ss_hot_bcs` | noise_sum: .noise summary at 170, 500 and 900 MHz, schematic | each instance's share of the output noise |
| `make supply` | supply: ripple on vdd, at tt | supply to differential output gain at 1 MHz, 4 MHz and 500 MHz |
| `make oppoint` | oppoint: device currents and saturation margins, schematic | I2, I3, I4, I5 and the margins of M2, MC, M4 and M5 |
| `make layout-png` | none | `doc/layout.png` from the GDS |

The measurement code in `rutile/` turns the testbench files into figures. The source resistor is noiseless in the noise testbenches and its noise is taken at 290 K in the noise factor, because ngspice 45 does not hold a resistor at its instance temperature (see the design notes). S11 is taken at the board side of the DC block, with the pad inside the reference plane.

## Documents

- `doc/datasheet.rst`: the datasheet, with pins, bias, operating conditions, every row at every corner and the plots.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/twotone.rst`, `doc/package.rst` and `doc/crossings.rst`: records generated by `make twotone`, `make package` and `make crossings`.
- `doc/layout.png`: the drawn LNA, generated by `make layout-png`.
- `doc/response_corners.png`, `doc/balance_corners.png`, `doc/twotone_tt.png`, `doc/response_tt.png` and `doc/gmid_tt.png`: gain, S11 and NF at every corner, output balance at every corner, the two-tone spectrum at tt and the typical response, all of the extracted LNA, and the gm/Id curves of single devices used for sizing, drawn by `make plots` (`scripts/plots.py`) from its own runs.
