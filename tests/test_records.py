# rutile_lna record helper tests

import importlib.util
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "records.py"
FIGURES = "series tt: rfin_m1n_ohm=161.2, rfin_m1n_worst_ohm=170.5"
MISSED = "row rfin_m1n, missed: 161.2 ohm (at most 1) at tt"
FOOTER = "Not a sign-off. Configured netlists; runs in build/signoff/rutile_lna.sim.series/spec"


def load_records():
    spec = importlib.util.spec_from_file_location("records", SCRIPT)
    records = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(records)
    return records


records = load_records()


def run_with(monkeypatch, stdout, returncode, **options):
    def fake(command, **_):
        print(f"signoff called as: {' '.join(command)}")
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(records.subprocess, "run", fake)
    return records.simulate("signoff/rutile_lna.toml", "series", "--corner", "tt", **options)


def test_missed_rows_accepted_when_asked(monkeypatch):
    figures = run_with(monkeypatch, "\n".join([FIGURES, MISSED, FOOTER]), 1, missed_rows=True)
    print(f"figures: {figures}")
    assert figures == {"tt": {"rfin_m1n_ohm": 161.2, "rfin_m1n_worst_ohm": 170.5}}


def test_missed_rows_fail_by_default(monkeypatch):
    with pytest.raises(SystemExit, match="series failed") as error:
        run_with(monkeypatch, "\n".join([FIGURES, MISSED, FOOTER]), 1)
    print(f"refused: {str(error.value).splitlines()[0]}")


def test_unread_line_fails_with_missed_rows(monkeypatch):
    stdout = "\n".join([FIGURES, MISSED, "signoff: the extraction does not match the schematic", FOOTER])
    with pytest.raises(SystemExit, match="series failed") as error:
        run_with(monkeypatch, stdout, 1, missed_rows=True)
    print(f"refused: {str(error.value).splitlines()[0]}")


def test_failed_run_fails_with_missed_rows(monkeypatch):
    stdout = "\n".join(["series tt: the command of bench series exited with 1: see command.log", FOOTER])
    with pytest.raises(SystemExit, match="gave no figures") as error:
        run_with(monkeypatch, stdout, 1, missed_rows=True)
    print(f"refused: {error.value}")


def test_exit_without_missed_row_fails(monkeypatch):
    with pytest.raises(SystemExit, match="series failed") as error:
        run_with(monkeypatch, "\n".join([FIGURES, FOOTER]), 1, missed_rows=True)
    print(f"refused: {str(error.value).splitlines()[0]}")


# judge the crossings against the gain aim

# figures near the extracted LNA's at ff_cold_wcs, each inside its row
TYPICAL = {("ac", "s11_db"): -12.0, ("noise", "nf_db"): 2.23, ("ac", "imbalance_deg"): 0.4, ("tran", "gain_db"): 15.9,
           ("sparam", "mu_min"): 1.33, ("startup", "settle_us"): 3.69, ("loops", "overshoot_pct"): 0.0084,
           ("ac", "lnaout_v"): 0.719, ("ac", "vds5_v"): 0.639, ("ac", "idd_ma"): 16.1,
           ("sleep", "sleep_ua"): 0.008, ("wake", "wake_us"): 3.9}


def crossing_figures(gains, drop=None, sleeps=None):
    corners = records.corners_of(records.CROSSINGS)
    figures = {bench: {corner: {} for corner in corners} for bench in records.CROSSING_BENCHES}
    for bench, figure in records.CROSSING_FIGURES:
        for corner in corners:
            if (bench, figure) == ("ac", "gain_db"):
                value = gains.get(corner, 14.0)
            elif (bench, figure) == ("sleep", "sleep_ua"):
                value = (sleeps or {}).get(corner, TYPICAL[bench, figure])
            else:
                value = TYPICAL[bench, figure]
            figures[bench][corner][figure] = value
    if drop:
        bench, corner, figure = drop
        del figures[bench][corner][figure]
    return figures


def crossings_with(monkeypatch, figures):
    written = {}
    monkeypatch.setattr(records, "simulate_benches", lambda *arguments: figures)
    monkeypatch.setattr(records, "write", lambda path, title, preamble, body, first=(): written.update(body=body))
    status = records.crossings()
    print("\n".join(written["body"][-4:]))
    return status, "\n".join(written["body"])


def test_crossings_least_gain_under_aim(monkeypatch):
    status, body = crossings_with(monkeypatch, crossing_figures({"ff_hot_lv_bcs": 12.04, "tt_hot_lv_bcs": 12.1}))
    assert status == 0
    assert "Misses: none." in body
    assert "The least gain is 12.04 dB at ff_hot_lv_bcs, 0.46 dB under the aim of 12.5 dB." in body
    assert "Crossings under the aim: ff_hot_lv_bcs (12.04 dB), tt_hot_lv_bcs (12.10 dB)." in body


def test_crossings_over_aim(monkeypatch):
    status, body = crossings_with(monkeypatch, crossing_figures({"ss_cold_bcs": 12.8}))
    assert status == 0
    assert "0.30 dB over the aim" in body and "No crossing is under the aim." in body


def test_crossings_missing_figure_fails(monkeypatch):
    status, body = crossings_with(monkeypatch, crossing_figures({}, drop=("sparam", "ss_cold_bcs", "mu_min")))
    assert status == 1
    assert "Misses: ss_cold_bcs sparam.mu_min missing." in body


@pytest.mark.parametrize("sleeps, leakiest", [({"ss_cold_bcs": 0.5, "ff_hot_hv_wcs": 0.96}, "ff_hot_hv_wcs"),
                                              ({"ss_cold_bcs": 0.96, "ff_hot_hv_wcs": 0.5}, "ss_cold_bcs")])
def test_crossings_largest_sleep_current(monkeypatch, sleeps, leakiest):
    status, body = crossings_with(monkeypatch, crossing_figures({}, sleeps=sleeps))
    assert status == 0
    assert "Misses: none." in body
    assert f"The largest sleep current is 0.96 uA at {leakiest}, against at most 1 uA." in body


def test_crossings_sleep_over_row(monkeypatch):
    status, body = crossings_with(monkeypatch, crossing_figures({}, sleeps={"ff_hot_hv_wcs": 1.2}))
    assert status == 0
    assert "Misses: ff_hot_hv_wcs sleep.sleep_ua 1.2." in body
