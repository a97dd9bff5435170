#!/usr/bin/env python3
"""rutile_lna plots"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rutile import measure
from rutile.post import read_wrdata, REAL, COMPLEX, NOISE_VECTORS

LENGTHS = ["0.13", "0.18", "0.3", "1"]
DEVICE_NOTE = "device models, tt, signoff sim; drawn by scripts/plots.py"
LNA_NOTE = "extracted layout, tt, signoff sim; drawn by scripts/plots.py"


def gmid_plot(folder, target):
    columns = [(f"i(v{kind}{tag})", REAL) for kind in "np" for tag in ("013", "018", "030", "100")]
    data = read_wrdata(folder / "gmid.txt", "v-sweep", columns)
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
    figure.suptitle(f"gm/Id at |VDS| = 0.6 V ({DEVICE_NOTE})", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


def response_plot(ac_folder, noise_folder, target):
    ac = read_wrdata(ac_folder / "ac.txt", "frequency", [("v(outp)", COMPLEX), ("v(outn)", COMPLEX), ("v(port)", COMPLEX)])
    noise = read_wrdata(noise_folder / "noise.txt", "frequency", NOISE_VECTORS)
    freq = ac["frequency"] / 1e6
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(freq, measure.db20(measure.differential(ac["v(outp)"], ac["v(outn)"])), label="gain from EMF (dB)")
    axis.plot(freq, measure.db20(measure.s11_from_port(ac["v(port)"])), label="S11 (dB)")
    axis.plot(noise["frequency"] / 1e6, measure.noise_figure_db(noise["inoise_spectrum"]), label="NF (dB)")
    axis.axvspan(170, 900, color="grey", alpha=0.1)
    axis.set_xlabel("frequency (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"rutile_lna ({LNA_NOTE})", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


def main(build, out):
    build, out = Path(build), Path(out)
    gmid_plot(build / "rutile_lna.sim.gmid/spec/gmid/tt", out / "gmid_tt.png")
    response_plot(build / "rutile_lna.sim.ac/spec/ac/tt", build / "rutile_lna.sim.noise/spec/noise/tt",
                  out / "response_tt.png")


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/signoff", "doc"]))
