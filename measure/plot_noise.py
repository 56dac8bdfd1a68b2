# ------------------------------------------------------------------------------------------------
# measure/plot_noise.py: output noise density plot of the noise bench
# ------------------------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from spicelib import RawRead

OUTPUTS = ["snk1", "snk2", "snk3", "snk4", "src1", "src2"]
STYLES = {"snk1": ("C0", "-"), "snk2": ("C1", "--"), "snk3": ("C2", "-."), "snk4": ("C3", ":"),
          "src1": ("C4", "-"), "src2": ("C5", "--")}
USAGE = "usage: python3 measure/plot_noise.py NOISE_RAW [PNG]"


def corner(raw, path):
    """The corner that signoff's title line names (run at tt, 1.8 v, 27 c), else the run folder."""
    title = raw.get_raw_property("Title") or ""
    found = re.search(r"run at (\w+), ([\d.]+) v, (-?[\d.]+) c", title, re.I)
    if found:
        return f"{found[1]} ({found[2]} V, {found[3]} C)"
    return Path(path).resolve().parent.name


def main(argv):
    if not 1 <= len(argv) <= 2:
        sys.exit(USAGE)
    path = Path(argv[0])
    if not path.is_file():
        sys.exit(f"plot_noise: {path} is missing; run `signoff sim signoff/trobi.toml noise --corner C` first")
    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    frequency = np.real(raw.get_trace("frequency").get_wave())
    where = corner(raw, path)

    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in OUTPUTS:
        color, line = STYLES[name]
        density = np.real(raw.get_trace(f"in_{name}").get_wave()) * 1e12
        axes.loglog(frequency, density, color=color, linestyle=line, lw=1.2, label=name.upper())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise current (pA/sqrt(Hz))")
    axes.grid(which="both", alpha=0.3)
    axes.legend(ncol=2, fontsize=8)
    axes.set_title(f"Trobi, noise bench, {where}: core and bank", fontsize=9)
    fig.tight_layout()

    out = Path(argv[1]) if len(argv) == 2 else Path("build") / f"noise_{where.split()[0]}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
