# rutile_lna two-tone, loop and noise-summary measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from rutile import contributors, measure
from rutile.measure import MeasureError
from test_measure import assert_fails, figures_of, run_post, write_wrdata

STEP = 5e-12
TONES = measure.TWO_TONES_HZ


# make a cubic amplifier's two-tone record

def two_tone_record(emf_peak, gain, a3, span=100e-9, step=STEP):
    """EMF and output of y = gain * (x + a3 * x^3), with x the voltage at a matched input (EMF / 2)."""
    time = np.arange(int(round(span / step))) * step
    emf = emf_peak * (np.sin(2 * np.pi * TONES[0] * time) + np.sin(2 * np.pi * TONES[1] * time))
    drive = emf / 2
    return time, emf, gain * (drive + a3 * drive ** 3)


def cubic_iip3_dbm(a3):
    """IIP3 of that amplifier: the matched-input amplitude A where |a3| 3/4 A^3 = A, as available power."""
    amplitude = math.sqrt(4 / (3 * abs(a3)))
    return measure.available_dbm(2 * amplitude)


@pytest.mark.parametrize("a3", [-2.0, 2.0, -8.0])
def test_intercept_of_cubic(a3):
    time, emf, output = two_tone_record(6.325e-3, 4.0, a3)
    iip3, fundamental, product = measure.intercept(time, output, emf)
    print(f"  a3 {a3:+g}: IIP3 {iip3:.3f} dBm, expected {cubic_iip3_dbm(a3):.3f} dBm")
    assert iip3 == pytest.approx(cubic_iip3_dbm(a3), abs=0.05)
    assert fundamental == pytest.approx(4.0 * 6.325e-3 / 2, rel=1e-3)


def test_intercept_holds_with_level():
    figures = [measure.intercept(*two_tone_record(peak, 4.0, -2.0)[::2], two_tone_record(peak, 4.0, -2.0)[1])[0]
               for peak in (6.325e-3, 20e-3)]
    assert figures[0] == pytest.approx(figures[1], abs=0.1)


def test_intercept_power_reference():
    # -40 dBm available from 50 ohm is an EMF of 6.325 mV peak
    assert measure.available_dbm(6.325e-3) == pytest.approx(-40.0, abs=0.01)


def test_intercept_rejects_partial_beat():
    time, emf, output = two_tone_record(6.325e-3, 4.0, -2.0, span=75e-9)
    with pytest.raises(MeasureError, match="beat"):
        measure.intercept(time, output, emf)


def test_intercept_rejects_unequal_tones():
    time, emf, output = two_tone_record(6.325e-3, 4.0, -2.0)
    emf = emf + 6.325e-3 * np.sin(2 * np.pi * TONES[0] * time)
    with pytest.raises(MeasureError, match="unequal"):
        measure.intercept(time, output, emf)


def write_two_tone(folder, a3=-2.0, levels=("m40", "m30")):
    for level, peak in (("m40", 6.325e-3), ("m30", 20e-3)):
        if level not in levels:
            continue
        time, emf, output = two_tone_record(peak, 4.0, a3)
        write_wrdata(folder / f"twotone_{level}.txt", "time", time,
                     [("v(outp)", output / 2), ("v(outn)", -output / 2), ("v(emf)", emf)])


def test_twotone_post(tmp_path):
    write_two_tone(tmp_path)
    figures = figures_of(run_post("twotone", tmp_path))
    print(f"  figures: {figures}")
    assert figures["iip3_m40_dbm"] == pytest.approx(cubic_iip3_dbm(-2.0), abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)


def test_twotone_missing_level(tmp_path):
    write_two_tone(tmp_path, levels=("m40",))
    assert_fails(run_post("twotone", tmp_path))


# make a loop's step response

def step_record(overshoot, change=2e-3, sign=1.0, span=600e-9, step=0.1e-9):
    """Second-order step at 100 ns whose first peak passes the final value by overshoot (a share)."""
    time = np.arange(int(round(span / step)) + 1) * step
    late = np.clip(time - measure.STEP_TIME_S, 0, None)
    if overshoot > 0:
        damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    else:
        damping = 1.0
    natural = 2 * np.pi * 50e6
    if damping < 1.0:
        damped = natural * math.sqrt(1 - damping ** 2)
        response = 1 - np.exp(-damping * natural * late) * (
            np.cos(damped * late) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * late))
    else:
        response = 1 - np.exp(-natural * late) * (1 + natural * late)
    return time, 0.4 + sign * change * response


@pytest.mark.parametrize("overshoot, sign", [(0.163, 1.0), (0.05, -1.0), (0.0, 1.0), (0.30, -1.0)])
def test_overshoot_of_second_order(overshoot, sign):
    time, signal = step_record(overshoot, sign=sign)
    figure = measure.overshoot_pct(time, signal)
    print(f"  overshoot {100 * overshoot:g}%, sign {sign:+g}: measured {figure:.3f}%")
    assert figure == pytest.approx(100 * overshoot, abs=0.2)


def test_overshoot_rejects_no_change():
    time, signal = step_record(0.1, change=1e-6)
    with pytest.raises(MeasureError, match="moved the node"):
        measure.overshoot_pct(time, signal)


def test_overshoot_rejects_ringing_tail():
    time, signal = step_record(0.1)
    signal = signal + 1e-3 * np.sin(2 * np.pi * 30e6 * time)
    with pytest.raises(MeasureError, match="settled"):
        measure.overshoot_pct(time, signal)


def write_loops(folder, overshoot_vb4, overshoot_vb5, which=("i3", "i5")):
    for loop in which:
        time, moved = step_record(overshoot_vb4 if loop == "i3" else overshoot_vb5)
        still = np.full_like(time, 0.9)
        vb4, vb5 = (moved, still) if loop == "i3" else (still, moved)
        write_wrdata(folder / f"loops_{loop}.txt", "time", time, [("v(xdut.vb4)", vb4), ("v(xdut.vb5)", vb5)])


@pytest.mark.parametrize("overshoots", [(0.10, 0.25), (0.25, 0.10)])
def test_loops_post_takes_worst(tmp_path, overshoots):
    write_loops(tmp_path, *overshoots)
    figures = figures_of(run_post("loops", tmp_path))
    print(f"  figures: {figures}")
    assert figures["overshoot_pct"] == pytest.approx(25.0, abs=0.3)
    assert figures["overshoot_vb4_pct"] == pytest.approx(100 * overshoots[0], abs=0.3)


def test_loops_missing_file(tmp_path):
    write_loops(tmp_path, 0.1, 0.1, which=("i3",))
    assert_fails(run_post("loops", tmp_path))


# make a noise summary

def write_raw(path, values):
    names = list(values)
    lines = ["Title: noise summary", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{values[name]:.10e}" for name in names)]
    Path(path).write_text("\n".join(lines) + "\n")


def noise_values(first=3e-9, second=4e-9):
    total = math.sqrt(first ** 2 + second ** 2)
    gain = 8.0
    return {
        "frequency": 900e6,
        "inoise_spectrum": total / gain,
        "onoise_spectrum": total,
        "onoise_n.xdut.xcancel.xm2.nsg13_lv_nmos": first,
        "onoise_n.xdut.xcancel.xm2.nsg13_lv_nmos_idid": first * 0.8,
        "onoise_n.xdut.xcancel.xm2.nsg13_lv_nmos_flicker": first * 0.6,
        "onoise_r.xdut.xmatch.xrf.r1": second,
        "onoise_r.xdut.xmatch.xrf.r1_thermal": second,
    }


@pytest.mark.parametrize("first, second", [(3e-9, 4e-9), (4e-9, 3e-9)])
def test_contributors_share(tmp_path, first, second):
    write_raw(tmp_path / "n.raw", noise_values(first, second))
    freq, factor, rows = contributors.summary(contributors.read_raw(tmp_path / "n.raw"))
    shares = {name: share for share, added, name in rows}
    print(f"  shares: {shares}")
    assert shares["xcancel.xm2"] == pytest.approx(first ** 2 / (first ** 2 + second ** 2), rel=1e-6)
    assert rows[0][2] == ("xmatch.xrf" if second > first else "xcancel.xm2")
    kt0 = 4 * measure.BOLTZMANN * measure.T0_KELVIN * measure.SOURCE_OHMS
    assert factor - 1 == pytest.approx(sum(added for share, added, name in rows), rel=1e-6)
    assert factor == pytest.approx(1 + (5e-9 / 8) ** 2 / kt0, rel=1e-6)


def test_contributors_reject_missing_generator(tmp_path):
    values = noise_values()
    del values["onoise_r.xdut.xmatch.xrf.r1_thermal"]
    del values["onoise_r.xdut.xmatch.xrf.r1"]
    write_raw(tmp_path / "n.raw", values)
    with pytest.raises(MeasureError, match="sum"):
        contributors.summary(contributors.read_raw(tmp_path / "n.raw"))


def test_contributors_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        contributors.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tfrequency\tf\n\t1\tonoise_spectrum\tv\nValues:\n 0\t9e8\n")
    with pytest.raises(MeasureError, match="values"):
        contributors.read_raw(tmp_path / "bad.raw")
