# rutile_lna bench post-processing

import math
import os
import sys
from pathlib import Path

import numpy as np

from rutile import measure
from rutile.measure import MeasureError

COMPLEX = "complex"
REAL = "real"


def read_wrdata(path, scale, vectors, minimum_rows=2, rising=True):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of arrays.

    vectors is a sequence of (name, kind) with kind REAL or COMPLEX, in file order. A nested
    sweep repeats its scale, so it is read with rising=False.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: file is empty")

    # check the header names
    expected = [scale]
    for name, kind in vectors:
        expected += [name] * (2 if kind == COMPLEX else 1)
    header = lines[0].lower().split()
    if header != expected:
        raise MeasureError(f"{path.name}: header is '{' '.join(header)}', expected '{' '.join(expected)}'")

    # parse the data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(expected):
            raise MeasureError(f"{path.name}: line {number} has {len(cells)} columns, expected {len(expected)}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} holds a non-numeric cell") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} holds NaN or infinity")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, too few points")
    table = np.array(rows)

    # require a rising scale
    if rising and np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: {scale} does not rise monotonically")

    # split the columns into vectors
    data = {scale: table[:, 0]}
    column = 1
    for name, kind in vectors:
        if kind == COMPLEX:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


NOISE_VECTORS = [("inoise_spectrum", REAL), ("onoise_spectrum", REAL)]
SPARAM_VECTORS = [("v(p1)", COMPLEX), ("v(outp)", COMPLEX), ("v(outn)", COMPLEX)]


def post_ac(folder):
    data = read_wrdata(folder / "ac.txt", "frequency",
                       [("v(outp)", COMPLEX), ("v(outn)", COMPLEX), ("v(port)", COMPLEX)])
    freq, outp, outn = data["frequency"], data["v(outp)"], data["v(outn)"]
    gain = measure.db20(measure.differential(outp, outn))
    s11 = measure.db20(measure.s11_from_port(data["v(port)"]))
    phase = np.abs(measure.phase_error_deg(outp, outn))
    return {
        "gain_db": measure.band_worst(freq, gain, measure.BAND, "min")[0],
        "gain_lband_db": measure.band_worst(freq, gain, measure.LBAND, "min")[0],
        "gain_500_db": measure.spot(freq, gain, measure.MID_BAND_HZ),
        "s11_db": measure.band_worst(freq, s11, measure.BAND, "max")[0],
        "s11_900_db": measure.spot(freq, s11, measure.BAND[1]),
        "imbalance_db": measure.band_worst(freq, measure.imbalance_db(outp, outn), measure.BAND, "max")[0],
        "imbalance_deg": measure.band_worst(freq, phase, measure.BAND, "max")[0],
    }, f"{freq.size} points from ac.txt"


def post_noise(folder):
    data = read_wrdata(folder / "noise.txt", "frequency", NOISE_VECTORS)
    freq = data["frequency"]
    nf = measure.noise_figure_db(data["inoise_spectrum"])
    return {
        "nf_db": measure.band_worst(freq, nf, measure.BAND, "max")[0],
        "nf_170_db": measure.spot(freq, nf, measure.BAND[0]),
        "nf_500_db": measure.spot(freq, nf, measure.MID_BAND_HZ),
        "nf_900_db": measure.spot(freq, nf, measure.BAND[1]),
    }, f"{freq.size} points from noise.txt"


def post_cancel(folder):
    figures = {}
    for variant in ("joined", "grounded"):
        data = read_wrdata(folder / f"cancel_{variant}.txt", "frequency", NOISE_VECTORS)
        nf = measure.noise_figure_db(data["inoise_spectrum"])
        figures[f"nf_{variant}_db"] = measure.spot(data["frequency"], nf, measure.MID_BAND_HZ)
    figures["nf_gain_db"] = figures["nf_grounded_db"] - figures["nf_joined_db"]
    return figures, "cancel_joined.txt and cancel_grounded.txt read"


def post_tran(folder):
    data = read_wrdata(folder / "tran.txt", "time",
                       [("v(outp)", REAL), ("v(outn)", REAL), ("v(emf)", REAL)])
    time = data["time"]
    window = measure.tone_window(time)
    output = measure.tone_phasor(time[window], measure.differential(data["v(outp)"], data["v(outn)"])[window])
    emf = measure.tone_phasor(time[window], data["v(emf)"][window])
    if abs(emf) == 0.0:
        raise MeasureError("tran.txt: v(emf) holds no 500 MHz tone")
    return {
        "gain_db": measure.db20(abs(output) / abs(emf)),
        "out_amplitude_mv": abs(output) * 1e3,
        "emf_amplitude_mv": abs(emf) * 1e3,
    }, f"{window.stop - window.start} samples from {time[window][0] * 1e9:.3f} ns in tran.txt"


def post_loops(folder):
    figures = {}
    for loop, node in (("i3", "vb4"), ("i5", "vb5")):
        data = read_wrdata(folder / f"loops_{loop}.txt", "time", [("v(xdut.vb4)", REAL), ("v(xdut.vb5)", REAL)])
        figures[f"overshoot_{node}_pct"] = measure.overshoot_pct(data["time"], data[f"v(xdut.{node})"])
    figures["overshoot_pct"] = max(figures.values())
    return figures, "loops_i3.txt and loops_i5.txt read"


def post_twotone(folder):
    figures = {}
    for level in ("m40", "m30"):
        data = read_wrdata(folder / f"twotone_{level}.txt", "time",
                           [("v(outp)", REAL), ("v(outn)", REAL), ("v(emf)", REAL)])
        output = measure.differential(data["v(outp)"], data["v(outn)"])
        iip3, fundamental, product = measure.intercept(data["time"], output, data["v(emf)"])
        figures[f"iip3_{level}_dbm"] = iip3
        figures[f"fundamental_{level}_db"] = measure.db20(fundamental)
        figures[f"im3_{level}_db"] = measure.db20(product)
    rise = 10.0
    figures["im3_slope"] = (figures["im3_m30_db"] - figures["im3_m40_db"]) / rise
    return figures, "twotone_m40.txt and twotone_m30.txt read"


def post_sparam(folder):
    first = read_wrdata(folder / "sparam1.txt", "frequency", SPARAM_VECTORS)
    second = read_wrdata(folder / "sparam2.txt", "frequency", SPARAM_VECTORS)
    freq = first["frequency"]
    if freq.size != second["frequency"].size or not np.allclose(freq, second["frequency"], rtol=1e-9, atol=0):
        raise MeasureError("sparam1.txt and sparam2.txt hold different frequencies")
    measure.band_mask(freq, measure.SPARAM_SPAN)

    # build Z from the two current drives
    z = np.empty((freq.size, 2, 2), dtype=complex)
    z[:, 0, 0] = first["v(p1)"]
    z[:, 1, 0] = measure.differential(first["v(outp)"], first["v(outn)"])
    z[:, 0, 1] = second["v(p1)"]
    z[:, 1, 1] = measure.differential(second["v(outp)"], second["v(outn)"])

    mu = measure.mu_factor(measure.z_to_s(z))
    index = int(np.argmin(mu))
    return {
        "mu_min": mu[index],
        "mu_min_freq_hz": freq[index],
    }, f"{freq.size} points from sparam1.txt and sparam2.txt"


def settling_signals(data):
    """The supply current and both outputs, which must all settle."""
    return {"|i(vdd)|": np.abs(data["i(vdd)"]), "v(outp)": data["v(outp)"], "v(outn)": data["v(outn)"]}


def post_startup(folder):
    data = read_wrdata(folder / "startup.txt", "time",
                       [("i(vdd)", REAL), ("v(outp)", REAL), ("v(outn)", REAL)])
    return {
        "settle_us": measure.settle_time(data["time"], settling_signals(data)) * 1e6,
    }, f"{data['time'].size} points from startup.txt"


def post_sleep(folder):
    data = read_wrdata(folder / "sleep.txt", "time", [("i(vdd)", REAL), ("i(vpd)", REAL), ("v(pd)", REAL)])
    edge = measure.edge_time(data["time"], data["v(pd)"])
    supply = -(data["i(vdd)"] + data["i(vpd)"])
    return {
        "sleep_ua": measure.mean_after(data["time"], supply, edge) * 1e6,
    }, f"{data['time'].size} points from sleep.txt, pd rising at {edge * 1e6:.3g} us"


def post_wake(folder):
    data = read_wrdata(folder / "wake.txt", "time",
                       [("i(vdd)", REAL), ("v(outp)", REAL), ("v(outn)", REAL), ("v(pd)", REAL)])
    edge = measure.edge_time(data["time"], data["v(pd)"])
    return {
        "wake_us": (measure.settle_time(data["time"], settling_signals(data)) - edge) * 1e6,
    }, f"{data['time'].size} points from wake.txt, pd falling at {edge * 1e6:.3g} us"


BENCHES = {
    "ac": post_ac,
    "noise": post_noise,
    "cancel": post_cancel,
    "tran": post_tran,
    "sparam": post_sparam,
    "twotone": post_twotone,
    "loops": post_loops,
    "startup": post_startup,
    "sleep": post_sleep,
    "wake": post_wake,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2 or argv[0] not in BENCHES:
        print(f"post: usage: python3 -m rutile.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # compute every figure before printing any
    try:
        with np.errstate(all="ignore"):
            figures, note = BENCHES[argv[0]](Path(folder))
        for name, value in figures.items():
            if not math.isfinite(float(value)):
                raise MeasureError(f"{name} is not a finite number")
    except (MeasureError, OSError) as error:
        print(f"post: {argv[0]}: {error}", file=sys.stderr)
        return 1

    print(f"post: {argv[0]}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {float(value):.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
