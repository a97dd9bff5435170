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
