# rutile_lna plots

import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from rutile import measure
from rutile.measure import MeasureError
from rutile.post import read_wrdata, REAL, COMPLEX, NOISE_VECTORS

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rutile_lna.toml"
LIMITS = ROOT / "signoff" / "rutile_lna.limits.toml"
AC_VECTORS = [("v(outp)", COMPLEX), ("v(outn)", COMPLEX), ("v(port)", COMPLEX)]
TONE_VECTORS = [("v(outp)", REAL), ("v(outn)", REAL), ("v(emf)", REAL)]
LENGTHS = ["0.13", "0.18", "0.3", "1"]
DPI = 90
PALETTE = 64
SPECTRUM_SPAN_HZ = (350e6, 650e6)
FLOOR_DB = -130
DRAWN_BY = "drawn by scripts/plots.py"


def locked_table():
    return tomllib.loads(LIMITS.read_text())


def bound(table, row):
    """The limit of one locked row, its min or its max."""
    for spec in table["spec"]:
        if spec["name"] == row:
            return spec["min"] if "min" in spec else spec["max"]
    raise MeasureError(f"no row named {row} in {LIMITS.name}")


def run_folder(build, bench, corner):
    folder = build / f"rutile_lna.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no {bench} run at {corner} in {folder}; run make plots")
    return folder


def caption(bench, corners):
    return f"signoff sim {CONFIG} {bench} at {corners}, extracted; {DRAWN_BY}"


def save(figure, target):
    figure.set_dpi(DPI)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)

    # keep a small palette, which holds the file to a few tens of kB
    image.quantize(colors=PALETTE).save(target, optimize=True, dpi=(DPI, DPI))
    print(f"plots: wrote {target} ({target.stat().st_size // 1024} kB)")


def shade_band(axis):
    axis.axvspan(measure.BAND[0] / 1e6, measure.BAND[1] / 1e6, color="grey", alpha=0.1)


def draw_limit(axis, value):
    axis.hlines(value, measure.BAND[0] / 1e6, measure.BAND[1] / 1e6, colors="black", linestyles="dashed",
                linewidth=1.0)


def read_ac(build, corner):
    data = read_wrdata(run_folder(build, "ac", corner) / "ac.txt", "frequency", AC_VECTORS)
    measure.band_mask(data["frequency"], measure.LBAND)
    return data


def read_noise(build, corner):
    data = read_wrdata(run_folder(build, "noise", corner) / "noise.txt", "frequency", NOISE_VECTORS)
    measure.band_mask(data["frequency"], measure.LBAND)
    return data


def gmid_plot(build, target):
    columns = [(f"i(v{kind}{tag})", REAL) for kind in "np" for tag in ("013", "018", "030", "100")]
    data = read_wrdata(run_folder(build, "gmid", "tt") / "gmid.txt", "v-sweep", columns)
    vgs = data["v-sweep"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, kind, title in zip(axes, "np", ("sg13_lv_nmos", "sg13_lv_pmos")):
        for tag, length in zip(("013", "018", "030", "100"), LENGTHS):
            current = np.abs(data[f"i(v{kind}{tag})"])
            density = current * 1e6 / 10.0
            gm_over_id = np.gradient(current, vgs) / current
            keep = density > 1e-3
            keep[:2] = False
            axis.semilogx(density[keep], gm_over_id[keep], label=f"L = {length} um")
        axis.set_title(title)
        axis.set_xlabel("Id/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/Id (1/V)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"gm/Id at |VDS| = 0.6 V (signoff sim {CONFIG} gmid at tt, device models; {DRAWN_BY})",
                    fontsize=8)
    save(figure, target)


def response_plot(build, target):
    ac, noise = read_ac(build, "tt"), read_noise(build, "tt")
    freq = ac["frequency"] / 1e6
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(freq, measure.db20(measure.differential(ac["v(outp)"], ac["v(outn)"])), label="gain from EMF (dB)")
    axis.plot(freq, measure.db20(measure.s11_from_port(ac["v(port)"])), label="S11 (dB)")
    axis.plot(noise["frequency"] / 1e6, measure.noise_figure_db(noise["inoise_spectrum"]), label="NF (dB)")
    shade_band(axis)
    axis.set_xlabel("frequency (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"gain, S11 and NF at tt\n({caption('ac and noise', 'tt')})", fontsize=7)
    save(figure, target)


def corner_response_plot(build, corners, table, target):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)

    # draw one line a corner, then the band and the limits
    for corner in corners:
        ac, noise = read_ac(build, corner), read_noise(build, corner)
        freq = ac["frequency"] / 1e6
        axes[0].plot(freq, measure.db20(measure.differential(ac["v(outp)"], ac["v(outn)"])), label=corner)
        axes[1].plot(freq, measure.db20(measure.s11_from_port(ac["v(port)"])), label=corner)
        axes[2].plot(noise["frequency"] / 1e6, measure.noise_figure_db(noise["inoise_spectrum"]), label=corner)
    for axis, row, label in zip(axes, ("gain", "s11", "nf"), ("gain from EMF (dB)", "S11 (dB)", "NF (dB)")):
        shade_band(axis)
        draw_limit(axis, bound(table, row))
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8, ncol=3)
    axes[2].set_xlabel("frequency (MHz)")
    runs = caption("ac and noise", "every locked corner")
    axes[0].set_title(f"gain, S11 and NF, limits dashed over the band\n({runs})", fontsize=7)
    save(figure, target)


def balance_plot(build, corners, table, target):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in corners:
        ac = read_ac(build, corner)
        freq = ac["frequency"] / 1e6
        axes[0].plot(freq, measure.imbalance_db(ac["v(outp)"], ac["v(outn)"]), label=corner)
        axes[1].plot(freq, measure.phase_error_deg(ac["v(outp)"], ac["v(outn)"]), label=corner)
    for axis, label in zip(axes, ("amplitude imbalance (dB)", "phase error (degrees)")):
        shade_band(axis)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    limit_db, limit_deg = bound(table, "imbalance_gain"), bound(table, "imbalance_phase")
    axes[0].legend(fontsize=8, ncol=3)
    axes[1].set_xlabel("frequency (MHz)")
    axes[0].set_title(f"output balance, trim code 3, limits {limit_db:g} dB and {limit_deg:g} degrees in band\n"
                      f"({caption('ac', 'every locked corner')})", fontsize=7)
    save(figure, target)


def output_spectrum(time, output):
    """Peak amplitude of the output at every bin of the window across SPECTRUM_SPAN_HZ."""
    step = measure.check_uniform(time)

    # drop the closing sample, so every bin holds whole periods
    samples = int(round((time[-1] - time[0]) / step))
    time, output = time[:samples], output[:samples]

    # take one DFT bin at a time across the span
    resolution = 1.0 / (samples * step)
    first, last = (int(round(edge / resolution)) for edge in SPECTRUM_SPAN_HZ)
    bins = np.arange(first, last + 1) * resolution
    return bins, np.array([abs(measure.tone_phasor(time, output, freq)) for freq in bins])


def twotone_plot(build, target):
    folder = run_folder(build, "twotone", "tt")
    low, high = measure.TWO_TONES_HZ
    products = (2 * low - high, 2 * high - low)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, level, label in zip(axes, ("m40", "m30"), ("-40", "-30")):
        data = read_wrdata(folder / f"twotone_{level}.txt", "time", TONE_VECTORS)
        output = measure.differential(data["v(outp)"], data["v(outn)"])
        iip3, fundamental, product = measure.intercept(data["time"], output, data["v(emf)"])
        bins, amplitude = output_spectrum(data["time"], output)
        level_db = measure.db20(np.maximum(amplitude, 1e-12))
        axis.vlines(bins / 1e6, FLOOR_DB, level_db, colors="grey", linewidth=1.0)

        # mark the tones and the IM3 products
        for tones, colour, name in ((measure.TWO_TONES_HZ, "tab:blue", "tones"), (products, "tab:red", "IM3")):
            spots = [int(np.argmin(np.abs(bins - freq))) for freq in tones]
            axis.plot(bins[spots] / 1e6, level_db[spots], "o", color=colour, label=name)
        axis.set_title(f"{label} dBm per tone: IIP3 {iip3:.2f} dBm\n"
                       f"tones {measure.db20(fundamental):.1f} dBV, IM3 {measure.db20(product):.1f} dBV", fontsize=8)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(FLOOR_DB, 0)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("outp - outn, peak (dBV)")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"two tones at 490 and 510 MHz ({caption('twotone', 'tt')})", fontsize=8)
    save(figure, target)


def main(build, out):
    build, out = Path(build), Path(out)
    table = locked_table()
    corners = [corner["name"] for corner in table["corner"]]
    print(f"plots: runs from {build}, corners {', '.join(corners)}")

    # draw every plot, and stop at the first missing or short run
    try:
        with np.errstate(all="ignore"):
            gmid_plot(build, out / "gmid_tt.png")
            response_plot(build, out / "response_tt.png")
            corner_response_plot(build, corners, table, out / "response_corners.png")
            balance_plot(build, corners, table, out / "balance_corners.png")
            twotone_plot(build, out / "twotone_tt.png")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*(sys.argv[1:] or ["build/signoff", "doc"])))
