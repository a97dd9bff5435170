# rutile_lna measurement tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from rutile import measure
from rutile.measure import MeasureError
from rutile.post import NOISE_VECTORS, read_wrdata

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")
KT0 = 4.0 * measure.BOLTZMANN * measure.T0_KELVIN * measure.SOURCE_OHMS


# write files and run tools

def write_wrdata(path, scale_name, scale, vectors):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(bench, folder=None, environment=None):
    command = [sys.executable, "-m", "rutile.post", bench] + ([str(folder)] if folder is not None else [])
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=60,
                          env=environment)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"badly formed figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def assert_fails(result):
    assert result.returncode != 0, result.stdout
    assert result.stdout == "", f"figures printed on failure: {result.stdout!r}"
    reason = result.stderr.strip()
    assert reason and "\n" not in reason, f"expected a one-line reason, got {result.stderr!r}"
    print(f"  rejected: {reason}")


def run_ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def inoise_for(nf_db):
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * KT0)


def write_noise(path, freq, nf_db):
    write_wrdata(path, "frequency", freq, [("inoise_spectrum", inoise_for(nf_db)),
                                           ("onoise_spectrum", 0.5 * inoise_for(nf_db))])


# check a divider of known noise figure

R_SOURCE, R_SERIES, R_SHUNT = 50.0, 30.0, 200.0


def divider_factor(circuit_kelvin=290.0):
    """Noise factor of the divider with its two arms at the circuit temperature."""
    excess = R_SERIES / R_SOURCE + (R_SOURCE + R_SERIES) ** 2 / (R_SOURCE * R_SHUNT)
    return 1.0 + circuit_kelvin / measure.T0_KELVIN * excess


@pytest.mark.xfail(strict=False, reason="ngspice 45 makes the noise of a resistor with instance temp=16.85 "
                                        "at 317 K (16.85 C plus the TNOM of 27), not at 290 K")
def test_source_at_instance_temperature(tmp_path):
    expected = math.sqrt(KT0)
    print(f"check: a 50 ohm source at instance temp=16.85 gives {expected:.4e} V/sqrt(Hz) of EMF noise")
    run_ngspice("source_instance_temp.sp", tmp_path)
    data = read_wrdata(tmp_path / "noise.txt", "frequency", NOISE_VECTORS)
    print(f"  simulated {data['inoise_spectrum'][0]:.4e} V/sqrt(Hz)")
    assert data["inoise_spectrum"] == pytest.approx(expected, rel=1e-3)


def test_divider_at_290_kelvin(tmp_path):
    expected = 10 * math.log10(divider_factor())
    print(f"check: divider at .temp 16.85 with a noiseless source gives NF {expected:.4f} dB")
    run_ngspice("divider_290k.sp", tmp_path)
    figures = figures_of(run_post("noise", tmp_path))
    print(f"  measured {figures['nf_db']:.4f} dB")
    for name in ("nf_db", "nf_170_db", "nf_500_db", "nf_900_db"):
        assert figures[name] == pytest.approx(expected, abs=0.01)


def test_divider_at_85_celsius(tmp_path):
    expected = 10 * math.log10(divider_factor(circuit_kelvin=358.15))
    print(f"check: divider at .temp 85 with a noiseless source gives NF {expected:.4f} dB")
    run_ngspice("divider_85c.sp", tmp_path)
    figures = figures_of(run_post("noise", tmp_path))
    print(f"  measured {figures['nf_db']:.4f} dB")
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)


# check the noise figure

BAND_FREQ = np.arange(100e6, 1001e6, 10e6)


def test_noise_factor_of_two(tmp_path):
    print("check: doubling inoise raises the excess noise factor F - 1 by 6.02 dB")
    inoise = np.full(BAND_FREQ.size, 1.2e-9)
    excess_single = measure.noise_factor(inoise) - 1
    excess_double = measure.noise_factor(2 * inoise) - 1
    assert np.allclose(10 * np.log10(excess_double / excess_single), 20 * math.log10(2), atol=1e-9)
    assert measure.noise_figure_db(inoise)[0] == pytest.approx(10 * math.log10(1 + 1.2e-9 ** 2 / KT0), abs=1e-12)

    write_wrdata(tmp_path / "noise.txt", "frequency", BAND_FREQ, [("inoise_spectrum", inoise),
                                                                  ("onoise_spectrum", inoise)])
    single = figures_of(run_post("noise", tmp_path))
    write_wrdata(tmp_path / "noise.txt", "frequency", BAND_FREQ, [("inoise_spectrum", 2 * inoise),
                                                                  ("onoise_spectrum", inoise)])
    double = figures_of(run_post("noise", tmp_path))
    excess = [10 ** (figures["nf_db"] / 10) - 1 for figures in (single, double)]
    assert 10 * math.log10(excess[1] / excess[0]) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_noise_worst_at_band_edge(tmp_path, edge):
    print(f"check: worst NF at the {edge} band edge, with worse points outside the band ignored")
    slope = (BAND_FREQ - 500e6) / 400e6
    nf = 3.0 + (-slope if edge == "low" else slope)
    write_noise(tmp_path / "noise.txt", BAND_FREQ, nf)
    figures = figures_of(run_post("noise", tmp_path))
    expected_worst = 3.0 + 330e6 / 400e6 if edge == "low" else 3.0 + 400e6 / 400e6
    assert figures["nf_db"] == pytest.approx(expected_worst, abs=1e-5)
    assert figures["nf_170_db"] == pytest.approx(3.0 + (1 if edge == "low" else -1) * 330e6 / 400e6, abs=1e-5)
    assert figures["nf_500_db"] == pytest.approx(3.0, abs=1e-5)
    assert figures["nf_900_db"] == pytest.approx(3.0 + (-1 if edge == "low" else 1) * 400e6 / 400e6, abs=1e-5)


def test_missing_noise_file(tmp_path):
    print("check: a missing noise.txt fails the reader and the command")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "noise.txt", "frequency", NOISE_VECTORS)
    assert_fails(run_post("noise", tmp_path))


def test_cancel_gain(tmp_path):
    print("check: canceling gain is grounded NF less joined NF at 500 MHz")
    freq = np.array([490e6, 500e6, 510e6])
    write_noise(tmp_path / "cancel_joined.txt", freq, [2.9, 3.0, 3.1])
    write_noise(tmp_path / "cancel_grounded.txt", freq, [4.5, 4.6, 4.7])
    figures = figures_of(run_post("cancel", tmp_path))
    assert figures["nf_joined_db"] == pytest.approx(3.0, abs=1e-5)
    assert figures["nf_grounded_db"] == pytest.approx(4.6, abs=1e-5)
    assert figures["nf_gain_db"] == pytest.approx(1.6, abs=1e-5)

    print("check: no point within 0.1% of 500 MHz fails")
    write_noise(tmp_path / "cancel_grounded.txt", freq + 1e6, [4.5, 4.6, 4.7])
    assert_fails(run_post("cancel", tmp_path))


# check the ac response

AC_FREQ = np.arange(100e6, 1601e6, 10e6)


def write_ac(path, freq, gain_db, gamma, ratio_db=0.0, phase_deg=0.0):
    """Outputs with a set differential gain from the EMF, amplitude ratio and phase error."""
    amplitude = 10 ** (np.asarray(gain_db) / 20) * np.ones(freq.size)
    ratio = 10 ** (np.asarray(ratio_db) / 20) * np.ones(freq.size)
    common = np.exp(-1j * 2 * np.pi * freq * 0.4e-9)
    error = np.exp(1j * np.radians(phase_deg))
    outp = ratio * error * common
    outn = -common
    scale = amplitude / np.abs(outp - outn)
    v_port = (1.0 + np.asarray(gamma)) / 2.0 * measure.EMF_VOLTS * np.ones(freq.size, dtype=complex)
    write_wrdata(path, "frequency", freq, [("v(outp)", outp * scale), ("v(outn)", outn * scale),
                                           ("v(port)", v_port)])
    return outp * scale, outn * scale


def test_ac_known_gain_and_match(tmp_path):
    print("check: gain and S11 from a file of known differential gain and reflection")
    gain = 15.0 - 2.0 * AC_FREQ / 1.5e9
    gamma = (0.1 + 0.2 * AC_FREQ / 900e6) * np.exp(1j * np.radians(60))
    gamma[AC_FREQ > 900e6] *= 1.5
    write_ac(tmp_path / "ac.txt", AC_FREQ, gain, gamma)
    figures = figures_of(run_post("ac", tmp_path))
    assert figures["gain_db"] == pytest.approx(15.0 - 1.2, abs=1e-5)
    assert figures["gain_lband_db"] == pytest.approx(15.0 - 2.0, abs=1e-5)
    assert figures["gain_500_db"] == pytest.approx(15.0 - 2.0 / 3.0, abs=1e-5)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-5)
    assert figures["s11_900_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-5)
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=1e-5)
    assert figures["imbalance_deg"] == pytest.approx(0.0, abs=1e-4)

    print("check: S11 keeps the phase of the reflection")
    s11 = measure.s11_from_port((1 + 0.3j) / 2)
    assert s11 == pytest.approx(0.3j)


def test_ac_swapped_output_shifts_phase(tmp_path):
    print("check: negating v(outn) moves the signed phase error by exactly 180 degrees")
    outp, outn = write_ac(tmp_path / "ac.txt", AC_FREQ, 14.0, 0.1, ratio_db=0.3, phase_deg=2.5)
    data = read_wrdata(tmp_path / "ac.txt", "frequency",
                       [("v(outp)", "complex"), ("v(outn)", "complex"), ("v(port)", "complex")])
    straight = measure.phase_error_deg(data["v(outp)"], data["v(outn)"])
    swapped = measure.phase_error_deg(data["v(outp)"], -data["v(outn)"])
    assert np.allclose(straight, 2.5, atol=1e-5)
    shift = np.mod(swapped - straight, 360.0)
    assert np.allclose(shift, 180.0, atol=1e-9)
    assert np.all((swapped > -180.0) & (swapped <= 180.0))

    print("check: the wrapped error lies in (-180, 180]")
    assert measure.wrap_degrees(-180.0) == 180.0
    assert measure.wrap_degrees(540.0) == 180.0
    assert measure.wrap_degrees(-181.0) == pytest.approx(179.0)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_ac_imbalance_at_band_edge(tmp_path, edge):
    print(f"check: worst imbalance at the {edge} band edge, larger values outside the band ignored")
    position = (AC_FREQ - 170e6) / 730e6
    weight = 1.0 - position if edge == "low" else position
    ratio = 0.8 * weight - 0.1
    phase = -(5.0 * weight - 0.5)
    write_ac(tmp_path / "ac.txt", AC_FREQ, 14.0, 0.1, ratio_db=ratio, phase_deg=phase)
    figures = figures_of(run_post("ac", tmp_path))
    assert figures["imbalance_db"] == pytest.approx(0.7, abs=1e-5)
    assert figures["imbalance_deg"] == pytest.approx(4.5, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(14.0, abs=1e-5)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_ac_least_gain_at_band_edge(tmp_path, edge):
    print(f"check: least gain at the {edge} band edge, lower gain outside the band ignored")
    position = (AC_FREQ - 170e6) / 730e6
    gain = 14.0 + (position if edge == "low" else -position)
    write_ac(tmp_path / "ac.txt", AC_FREQ, gain, 0.1)
    figures = figures_of(run_post("ac", tmp_path))
    assert figures["gain_db"] == pytest.approx(14.0 if edge == "low" else 13.0, abs=1e-5)


# check the transient tone

TRAN_STEP = 5e-12
TRAN_TIME = np.arange(12001) * TRAN_STEP
EMF_PEAK = 6.325e-3


def write_tran(path, gain_db, phase_deg=0.0, time=TRAN_TIME, swap=False):
    """Tone of known gain with an early burst that the final window must exclude."""
    angle = 2 * np.pi * measure.MID_BAND_HZ * time
    emf = EMF_PEAK * np.sin(angle)
    half = 0.5 * EMF_PEAK * 10 ** (gain_db / 20) * np.sin(angle + np.radians(phase_deg))
    burst = 0.05 * np.sin(angle) * (time < 39e-9)
    outp = 0.62 + half + burst
    outn = 0.58 - half
    if swap:
        outp, outn = outn, outp
    write_wrdata(path, "time", time, [("v(outp)", outp), ("v(outn)", outn), ("v(emf)", emf)])


def test_tran_known_tone(tmp_path):
    print("check: 500 MHz gain, output and EMF amplitudes of a known tone")
    write_tran(tmp_path / "tran.txt", 15.0, phase_deg=-70.0)
    figures = figures_of(run_post("tran", tmp_path))
    assert figures["gain_db"] == pytest.approx(15.0, abs=1e-4)
    assert figures["emf_amplitude_mv"] == pytest.approx(6.325, rel=1e-5)
    assert figures["out_amplitude_mv"] == pytest.approx(6.325 * 10 ** 0.75, rel=1e-5)

    print("check: twice the output amplitude adds 6.02 dB")
    write_tran(tmp_path / "tran.txt", 15.0 + 20 * math.log10(2), phase_deg=-70.0)
    assert figures_of(run_post("tran", tmp_path))["gain_db"] == pytest.approx(15.0 + 6.0206, abs=1e-3)

    print("check: swapping outp and outn keeps the gain and turns the phase by 180 degrees")
    write_tran(tmp_path / "tran.txt", 15.0, phase_deg=-70.0, swap=True)
    assert figures_of(run_post("tran", tmp_path))["gain_db"] == pytest.approx(15.0, abs=1e-4)
    data = read_wrdata(tmp_path / "tran.txt", "time", [("v(outp)", "real"), ("v(outn)", "real"),
                                                         ("v(emf)", "real")])
    window = measure.tone_window(data["time"])
    output = measure.tone_phasor(data["time"][window], (data["v(outp)"] - data["v(outn)"])[window])
    emf = measure.tone_phasor(data["time"][window], data["v(emf)"][window])
    assert np.degrees(np.angle(output / emf)) == pytest.approx(110.0, abs=1e-3)


def test_tran_window_takes_last_periods():
    print("check: the window is the last ten periods, 40 to 60 ns")
    window = measure.tone_window(TRAN_TIME)
    assert TRAN_TIME[window][0] == pytest.approx(40e-9 + TRAN_STEP, abs=1e-15)
    assert window.stop - window.start == 4000


def test_tran_rejects_bad_grids(tmp_path):
    print("check: a record of four periods fails")
    write_tran(tmp_path / "tran.txt", 15.0, time=TRAN_TIME[:1601])
    assert_fails(run_post("tran", tmp_path))

    print("check: a non-uniform time grid fails")
    uneven = TRAN_TIME.copy()
    uneven[6000:] += 2e-12
    write_tran(tmp_path / "tran.txt", 15.0, time=uneven)
    assert_fails(run_post("tran", tmp_path))


# check two-port stability

SPARAM_FREQ = np.logspace(7, 10, 121)
PAD_OHMS = 50.0 * math.sqrt(2.0)


def pad_z(series_port1=0.0):
    """Minimum-loss pad, shunt arm at the 50 ohm port, series arm to the 100 ohm port."""
    z = np.zeros((SPARAM_FREQ.size, 2, 2), dtype=complex)
    z[:, 0, 0] = PAD_OHMS + series_port1
    z[:, 0, 1] = z[:, 1, 0] = PAD_OHMS
    z[:, 1, 1] = 2 * PAD_OHMS
    return z


def write_sparam(folder, z, freq=SPARAM_FREQ):
    common = 0.3 + 0.1j
    for index, name in ((0, "sparam1.txt"), (1, "sparam2.txt")):
        write_wrdata(folder / name, "frequency", freq, [
            ("v(p1)", z[:, 0, index]),
            ("v(outp)", common + z[:, 1, index] / 2),
            ("v(outn)", common - z[:, 1, index] / 2),
        ])


def reference_mu(z):
    s = skrf.network.z2s(z, z0=np.array([measure.PORT1_OHMS, measure.PORT2_OHMS]))
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return s, (1 - abs(s11) ** 2) / (abs(s22 - s11.conjugate() * delta) + abs(s12 * s21))


def test_sparam_matched_pad(tmp_path):
    print("check: a pad matched to 50 and 100 ohm has S11 = S22 = 0, S21 = sqrt(2) - 1, mu = 3 + 2 sqrt(2)")
    s = measure.z_to_s(pad_z())
    assert np.allclose(s[:, 0, 0], 0, atol=1e-12) and np.allclose(s[:, 1, 1], 0, atol=1e-12)
    assert np.allclose(s[:, 1, 0], math.sqrt(2) - 1) and np.allclose(s[:, 0, 1], math.sqrt(2) - 1)
    assert np.allclose(s, reference_mu(pad_z())[0])

    write_sparam(tmp_path, pad_z())
    figures = figures_of(run_post("sparam", tmp_path))
    assert figures["mu_min"] == pytest.approx(3 + 2 * math.sqrt(2), rel=1e-6)


def test_sparam_negative_resistance(tmp_path):
    print("check: a -40 + j40 ohm arm at port 1 leaves both reflections under 1 but makes mu < 1")
    z = pad_z(series_port1=-40.0 + 40.0j)
    expected = reference_mu(z)[1][0]
    write_sparam(tmp_path, z)
    figures = figures_of(run_post("sparam", tmp_path))
    print(f"  mu_min = {figures['mu_min']:.5f}, independent value {expected:.5f}")
    s = measure.z_to_s(z)
    assert np.all(np.abs(s[:, 0, 0]) < 1) and np.all(np.abs(s[:, 1, 1]) < 1)
    assert figures["mu_min"] < 1.0
    assert figures["mu_min"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_sparam_least_mu_at_span_edge(tmp_path, edge):
    print(f"check: least mu found at the {edge} end of the span")
    position = np.linspace(0.0, 1.0, SPARAM_FREQ.size)
    weight = 1.0 - position if edge == "low" else position
    z = pad_z()
    z[:, 0, 0] -= 60.0 * weight
    _, mu = reference_mu(z)
    write_sparam(tmp_path, z)
    figures = figures_of(run_post("sparam", tmp_path))
    expected_freq = SPARAM_FREQ[0] if edge == "low" else SPARAM_FREQ[-1]
    assert figures["mu_min"] == pytest.approx(mu.min(), rel=1e-6)
    assert figures["mu_min_freq_hz"] == pytest.approx(expected_freq, rel=1e-6)


def test_sparam_frequency_mismatch(tmp_path):
    print("check: files with different frequencies fail")
    write_sparam(tmp_path, pad_z())
    z = pad_z()
    write_wrdata(tmp_path / "sparam2.txt", "frequency", SPARAM_FREQ * 1.001,
                 [("v(p1)", z[:, 0, 1]), ("v(outp)", z[:, 1, 1]), ("v(outn)", 0 * z[:, 1, 1])])
    assert_fails(run_post("sparam", tmp_path))


# check the start-up time

STARTUP_TIME = np.arange(10001) * 1e-9


def write_startup(path, late_supply, late_output, drift=False):
    """Supply current and outputs that step to their levels, each with one late excursion."""
    time = STARTUP_TIME
    current = -14e-3 * np.minimum(1.0, time / 100e-9)
    current[round(late_supply / 1e-9)] *= 1.05
    outp = np.where(time < 1e-6, 0.0, 0.65)
    outn = np.where(time < 1e-6, 0.0, 0.64)
    outn[round(late_output / 1e-9)] = 0.6
    if drift:
        outp = 0.65 * time / time[-1]
    write_wrdata(path, "time", time, [("i(vdd)", current), ("v(outp)", outp), ("v(outn)", outn)])


@pytest.mark.parametrize("late_supply, late_output", [(3.7e-6, 1.5e-6), (2.5e-6, 3.2e-6)])
def test_startup_settle(tmp_path, late_supply, late_output):
    expected = max(late_supply, late_output) * 1e6
    print(f"check: settle_us is the last excursion, {expected:g} us")
    write_startup(tmp_path / "startup.txt", late_supply, late_output)
    figures = figures_of(run_post("startup", tmp_path))
    assert figures["settle_us"] == pytest.approx(expected, abs=1e-6)


def test_startup_never_settles(tmp_path):
    print("check: an output still drifting in the final 0.5 us fails")
    write_startup(tmp_path / "startup.txt", 2e-6, 2e-6, drift=True)
    assert_fails(run_post("startup", tmp_path))


# check the sleep current and the wake time

SLEEP_TIME = np.arange(4101) * 10e-9
WAKE_TIME = np.arange(11001) * 1e-9


def pd_edge(time, rising):
    """pd moving between 0 and 1.2 V from 1.0 to 1.1 us, halfway at 1.05 us."""
    ramp = np.clip((time - 1e-6) / 100e-9, 0.0, 1.0)
    return 1.2 * (ramp if rising else 1.0 - ramp)


def write_sleep(path, vdd_amps, pd_amps, time=SLEEP_TIME, rising=True):
    """14 mA awake, then vdd_amps plus a decaying tail from vdd and pd_amps from the pd source."""
    asleep = time >= 1.05e-6
    tail = 5e-6 * np.exp(-np.maximum(time - 1.05e-6, 0.0) / 1e-6)
    vdd_current = -np.where(asleep, vdd_amps + tail, 14e-3)
    pd_current = -np.where(asleep, pd_amps, 0.0)
    write_wrdata(path, "time", time, [("i(vdd)", vdd_current), ("i(vpd)", pd_current),
                                      ("v(pd)", pd_edge(time, rising))])


@pytest.mark.parametrize("vdd_amps, pd_amps", [(0.3e-6, 0.02e-6), (0.02e-6, 0.3e-6)])
def test_sleep_current(tmp_path, vdd_amps, pd_amps):
    expected = (vdd_amps + pd_amps) * 1e6
    print(f"check: sleep_ua adds vdd and pd over the final 5 us, {expected:g} uA")
    write_sleep(tmp_path / "sleep.txt", vdd_amps, pd_amps)
    figures = figures_of(run_post("sleep", tmp_path))
    assert figures["sleep_ua"] == pytest.approx(expected, rel=1e-3)


def test_sleep_without_edge(tmp_path):
    print("check: a record whose pd never moves fails")
    write_sleep(tmp_path / "sleep.txt", 0.3e-6, 0.0, time=np.arange(4101) * 10e-9 + 2e-6)
    assert_fails(run_post("sleep", tmp_path))


def test_sleep_window_before_edge(tmp_path):
    print("check: a record that ends within 5 us of the pd edge fails")
    write_sleep(tmp_path / "sleep.txt", 0.3e-6, 0.0, time=np.arange(501) * 10e-9)
    assert_fails(run_post("sleep", tmp_path))


def write_wake(path, late_supply, late_output, rising=False):
    """Supply current and outputs that step up after pd falls, each with one late excursion."""
    time = WAKE_TIME
    awake = time >= 1.1e-6
    current = -np.where(awake, 14e-3, 20e-9)
    current[round(late_supply / 1e-9)] *= 1.05
    outp = np.where(awake, 0.65, 0.0)
    outn = np.where(awake, 0.64, 0.0)
    outn[round(late_output / 1e-9)] = 0.6
    write_wrdata(path, "time", time, [("i(vdd)", current), ("v(outp)", outp), ("v(outn)", outn),
                                      ("v(pd)", pd_edge(time, rising))])


@pytest.mark.parametrize("late_supply, late_output", [(4.7e-6, 2.5e-6), (3.5e-6, 4.2e-6)])
def test_wake_time(tmp_path, late_supply, late_output):
    expected = (max(late_supply, late_output) - 1.05e-6) * 1e6
    print(f"check: wake_us runs from the pd edge to the last excursion, {expected:g} us")
    write_wake(tmp_path / "wake.txt", late_supply, late_output)
    figures = figures_of(run_post("wake", tmp_path))
    assert figures["wake_us"] == pytest.approx(expected, abs=2e-3)


def test_wake_without_edge(tmp_path):
    print("check: a wake record without a pd edge fails")
    write_wake(tmp_path / "wake.txt", 3e-6, 3e-6)
    data = (tmp_path / "wake.txt").read_text().splitlines()
    flat = [data[0]] + [" ".join(line.split()[:-1] + ["0.0"]) for line in data[1:]]
    (tmp_path / "wake.txt").write_text("\n".join(flat) + "\n")
    assert_fails(run_post("wake", tmp_path))


# reject garbled and short files

def good_noise_lines():
    freq = BAND_FREQ
    inoise = inoise_for(np.full(freq.size, 3.0))
    header = " frequency       inoise_spectrum onoise_spectrum"
    rows = [f" {f: .8e}  {i: .8e}  {i / 2: .8e}" for f, i in zip(freq, inoise)]
    return [header] + rows


def garble(kind):
    lines = good_noise_lines()
    if kind == "non-numeric cell":
        cells = lines[20].split()
        lines[20] = f" {cells[0]}  {cells[1].replace('e', 'O', 1)}  {cells[2]}"
    elif kind == "missing column":
        lines[20] = " ".join(lines[20].split()[:-1])
    elif kind == "wrong header names":
        lines[0] = " frequency       inoise_spectrum onoise_total"
    elif kind == "header out of order":
        lines[0] = " frequency       onoise_spectrum inoise_spectrum"
    elif kind == "NaN":
        cells = lines[20].split()
        lines[20] = f" {cells[0]}  nan  {cells[2]}"
    elif kind == "empty file":
        lines = []
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "band not covered":
        lines = lines[:72]
    elif kind == "frequency repeated":
        lines.insert(21, lines[20])
    return "\n".join(lines) + ("\n" if lines else "")


GARBLED = ["non-numeric cell", "missing column", "wrong header names", "header out of order", "NaN",
           "empty file", "header only", "band not covered", "frequency repeated"]


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_noise_file(tmp_path, kind):
    print(f"check: a noise file with a {kind} fails")
    (tmp_path / "noise.txt").write_text(garble(kind))
    with pytest.raises(MeasureError):
        data = read_wrdata(tmp_path / "noise.txt", "frequency", NOISE_VECTORS)
        measure.band_mask(data["frequency"], measure.BAND)
    assert_fails(run_post("noise", tmp_path))


def test_good_noise_file_passes(tmp_path):
    print("check: the ungarbled file reads, so the failures above come from the defects")
    (tmp_path / "noise.txt").write_text(garble("none"))
    assert figures_of(run_post("noise", tmp_path))["nf_db"] == pytest.approx(3.0, abs=1e-5)


def test_ac_missing_imaginary_column(tmp_path):
    print("check: an ac file with v(port) written as one column fails on its header")
    write_wrdata(tmp_path / "ac.txt", "frequency", AC_FREQ, [
        ("v(outp)", np.ones(AC_FREQ.size, dtype=complex)), ("v(outn)", -np.ones(AC_FREQ.size, dtype=complex)),
        ("v(port)", np.full(AC_FREQ.size, 0.5))])
    assert_fails(run_post("ac", tmp_path))


# check the command line

def test_folder_from_environment(tmp_path):
    print("check: SIGNOFF_DIR is the default folder")
    write_noise(tmp_path / "noise.txt", BAND_FREQ, np.full(BAND_FREQ.size, 2.5))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    figures = figures_of(run_post("noise", environment=environment))
    assert list(figures) == ["nf_db", "nf_170_db", "nf_500_db", "nf_900_db"]
    assert figures["nf_db"] == pytest.approx(2.5, abs=1e-5)


def test_unknown_bench_and_no_folder(tmp_path):
    print("check: an unknown bench or an unset folder fails")
    assert_fails(run_post("gain", tmp_path))
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert_fails(run_post("noise", environment=environment))
