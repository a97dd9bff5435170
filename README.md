# rutile-cancel

rutile-cancel is a wideband noise-canceling low-noise amplifier for a DAB Band III and DVB-H tuner, 170 to 900 MHz, on IHP SG13G2 with sg13_lv MOS from one 1.2 V supply. It takes a single-ended 50 ohm input through a 300 fF pad and gives a differential output into two 250 fF mixer inputs. A current-reuse matching stage with a feedback resistor sets the input match, and a canceling path removes the channel noise of the matching devices from the output, so the noise figure is not held to the floor of a plain resistive-feedback stage.

```
                 +------------ Rf ------------+
                 |                            |
 rfin ---+-------+--[ M1N / M1P ]------- x ---+--C3--> M3 follower (own p-well)
 (pad)   |            lna_match                          |
         |                                        lnaout = M3 source, M4 bleed
 rfin_cs +--C2--> M2 common source ---------------------+
                      lna_cancel                         |
                                                        C5
                                                         |
                                   lna_split: M5 with RD = RS, trim bank on spp
                                                   spn |       | spp
                                                      C6       C7
                                   lna_out: PMOS followers, own n-wells
                                                  outp |       | outn

 iref --> lna_bias: every gate bias, from diodes and replicas of the devices they feed
```

## Results

Every figure below is a schematic figure (sg13_lv transistors with the kit's rsil, rppd, rhigh, cap_cmim and isolbox, estimated wire loads, no layout) from `signoff run signoff/rutile_lna.toml`. The typical corner is tt, 1.2 V, 27 C. The worst corner is the worst of tt, ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C), and the mismatch rows take 20 fixed-seed samples at each corner. Rows still open are listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Differential gain from the EMF, 170 to 900 MHz | at least 12 dB | 12.24 dB | 11.85 dB (ss_hot) | open at ss_hot |
| S11 with the pad, 170 to 900 MHz | at most -8 dB | -11.29 dB | -10.87 dB (ff_cold) | met |
| NF, differential, 170 to 900 MHz | at most 4.5 dB | 4.04 dB | 4.99 dB (ss_hot) | open at ss_hot |
| Canceling gain in NF at 500 MHz | at least 1.0 dB | 4.41 dB | tt only | met |
| Output imbalance, trim code 3 | at most 1 dB | 0.038 dB | 0.073 dB (ss_hot) | met |
| Output phase error, trim code 3 | at most 6 degrees | 0.08 degree | 0.43 degree (ff_cold) | met |
| Imbalance over mismatch | at most 1 dB | | 0.084 dB (ss_hot, sample 14) | met |
| Phase error over mismatch | at most 6 degrees | | 0.87 degree (ss_hot, sample 16) | met |
| IIP3 at 500 MHz (model) | at least -10 dBm | | | open, model not built |
| Supply power | at most 20 mW | 17.65 mW | tt only | met |
| Least mu, 10 MHz to 10 GHz | above 1 | 1.39 | 1.33 (ss_hot) | met |
| Model gain against transistors (model) | within 0.5 dB | | | open, model not built |
| Gain of a 500 MHz tone, transient | at least 12 dB | 13.12 dB | 12.81 dB (ss_hot) | met |
| Start-up settling within 1% | at most 5 us | 2.32 us | 3.74 us (ss_cold) | met |
| NF at typical (stretch) | at most 3.5 dB | 4.04 dB | | missed |
| Gain to 1.5 GHz (stretch) | at least 12 dB | 10.40 dB | 9.84 dB (ss_hot) | missed |

The typical operating point from the ac testbench has 14.7 mA of supply current, 0.495 V of VDS on M5 and 0.246 V between lnaout and the saturation voltage of M2. The circuit has 32 transistors and 73 instances in all, counting every resistor and capacitor unit.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, GNU make, Python 3.11 with venv, and `signoff`, the project's sign-off command. Both commands below set up a Python environment in `.venv` on first use.

Run the whole LNA at the typical corner, every testbench:

    make lna

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs what the checks use and runs `make test`. A clean run took 66 to 78 s on 8 cores, of which the whole `signoff run` (101 simulations) took about 21 s.

## Sign-off

`signoff` judges every row of the specification from the project's own testbenches, at every corner and over mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, and each open row is printed with its figure and reason.

To run one testbench at one corner while you work:

    signoff sim signoff/rutile_lna.toml ac --corner tt

## Testbenches

Every testbench drives rfin from an EMF through 50 ohm, a 1 nF board DC block and the 300 fF pad, loads outp and outn with 250 fF each, draws the 100 uA reference from vdd, and holds trim code 3 (trim0 and trim1 high), which was chosen at typical. rfin_cs is joined to rfin at the pad except in the canceling comparison.

| Testbench | Analysis | Figures |
|---|---|---|
| ac | .ac, 170 MHz to 1.5 GHz in 10 MHz steps | gain_db, gain_lband_db, s11_db, imbalance_db, imbalance_deg, vds5_v, headroom_v |
| noise | .noise on v(outp, outn) | nf_db, nf_170_db, nf_500_db, nf_900_db |
| cancel | .noise at 500 MHz, rfin_cs joined, then grounded | nf_gain_db |
| tran | 500 MHz tone at -40 dBm, 60 ns | gain_db, power_mw |
| sparam | two-port Z, port 1 at the DC block, port 2 across the outputs | mu_min |
| startup | vdd and iref ramp in 100 ns, 10 us | settle_us |

The measurement code in `rutile/` turns the testbench files into figures. The source resistor is noiseless in the noise testbenches and its noise is taken at 290 K in the noise factor, because ngspice 45 does not hold a resistor at its instance temperature (see the design notes). S11 is taken at the board side of the DC block, with the pad inside the reference plane.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/response_tt.png` and `doc/gmid_tt.png`: typical gain, S11 and NF, and the gm/Id curves used for sizing, drawn by `make plots` (`scripts/plots.py`) from schematic runs at tt.
