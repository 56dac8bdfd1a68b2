# ------------------------------------------------------------------------------------------------
# plot_transients.py: start-up and PD release plot of one corner
# ------------------------------------------------------------------------------------------------
"""Start-up and PD release plot of one corner, for the datasheet.

    python3 measure/plot_transients.py CORNER [--out PNG]   (default doc/transient_CORNER.png)
"""

import argparse
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402
import trobi_measure as tm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/trobi.toml"

# Bench conditions
# Every row sweeps its bench (ramps of 100 ns to 100 us, 40 mismatch samples), so each run is pinned
# to its deck's own defaults with --at and --samples 0, to leave one run folder a bench.
BENCHES = {
    "startup":   {"at": {"tramp": "1e-7", "tmax": "1e-9"},
                  "title": "startup bench, 100 ns supply ramp",
                  "event": "time after the supply is final (us)"},
    "pdrelease": {"at": {"tmax": "1e-9", "tpulse": "0"},
                  "title": "pdrelease bench, PD released after power-down",
                  "event": "time after PD release (us)"},
}
CORES = 2
SHOWN_BEFORE_US = 0.5

# Figure
SIZE_IN = (9, 7)
DPI = 100
COLOURS = {"snk1": "C0", "snk2": "C1", "snk3": "C2", "snk4": "C3", "src1": "C4", "src2": "C5"}


class PlotError(Exception):
    """A run that cannot be plotted."""


# ------------------------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------------------------
def corners():
    """{name: [[corner]] entry} of the configuration and the files it includes."""
    found, path = {}, ROOT / CONFIG
    while path:
        with open(path, "rb") as stream:
            settings = tomllib.load(stream)
        found |= {corner["name"]: corner for corner in settings.get("corner", [])}
        path = ROOT / settings["include"] if "include" in settings else None
    return found


def describe(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        words.append(f"R and C {corner['res']}")
    return ", ".join(words)


# ------------------------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------------------------
def simulate(bench, corner):
    """Runs one bench at one corner and returns its run folder, fresh from this run."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(CORES), "--samples", "0"]
    for name, value in BENCHES[bench]["at"].items():
        command += ["--at", f"{name}={value}"]
    shown = " ".join(command)
    print(f"plot_transients: {shown}", flush=True)

    started = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise PlotError(f"`{shown}` failed (exit {done.returncode})")
    for line in done.stdout.splitlines():
        if line.startswith(f"{bench} "):
            print(f"  {line}")

    # signoff empties its output folder at the start of each run, so the one run folder left is
    # this run's; the age check also catches a run that wrote no new rawfile.
    last = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else ""
    if " runs in " not in last:
        raise PlotError(f"`{shown}` did not say where its runs are (last line {last!r})")
    spec = ROOT / last.rsplit(" runs in ", 1)[1].strip()
    runs = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    if len(runs) != 1 or not runs[0].name.startswith(f"{corner}_"):
        raise PlotError(f"{spec / bench}: expected one run folder of {corner}, found "
                        f"{', '.join(path.name for path in runs) or 'none'}")
    raw = runs[0] / "tran.raw"
    if not raw.is_file() or raw.stat().st_mtime < started - 1:
        raise PlotError(f"{raw}: missing or older than this run")
    return runs[0]


def measure(folder):
    """Waveforms and post.py's figures of one run folder, times in us from t_final."""
    with np.errstate(all="ignore"):
        figures = post.settle(str(folder))
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise PlotError(f"{folder}: figure(s) not finite: {', '.join(bad)}")
    waves = post.read_tran(str(folder), with_voltages=True)
    t_begin, t_final = post.read_meta(str(folder))
    waves["t_us"] = (waves["time"] - t_final) * tm.US
    waves["begin_us"] = (t_begin - t_final) * tm.US
    return waves, figures


# ------------------------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------------------------
def pd_drive(bench, waves):
    """The PD pin as the deck drives it.

    The decks write no v(pd), so the pin is drawn from its drive: low throughout the start-up, and
    at the consumers' supply until the release at t_begin in the release bench. The kit buffer's
    delay of well under 1 ns is not visible at this scale.
    """
    if bench == "startup":
        return np.zeros_like(waves["t_us"])
    return np.where(waves["t_us"] < waves["begin_us"], waves["v(vddi)"], 0.0)


def draw_column(axes, bench, waves, figures):
    supply, outputs, flag = axes
    t = waves["t_us"]
    settled, flagged = figures["settle_us"], figures["flag_us"]

    supply.plot(t, waves["v(vddi)"], lw=1, color="k", label="VDD")
    supply.plot(t, pd_drive(bench, waves), lw=1, color="C3", ls="--", label="PD (drive)")
    supply.set_ylabel("supply, PD (V)")
    supply.set_ylim(-0.1, 2.2)
    supply.legend(fontsize=7, loc="center right")

    for name in tm.OUTPUTS:
        outputs.plot(t, waves[post.CURRENTS[name]] * tm.US, lw=0.9, color=COLOURS[name],
                     label=name.upper())
    outputs.set_ylabel("output current (uA)")
    outputs.set_ylim(bottom=-0.5)

    flag.plot(t, waves["v(bgood)"], lw=1, color="k", label="BGOOD")
    flag.set_ylabel("BGOOD (V)")
    flag.set_ylim(-0.1, 2.2)
    flag.set_xlabel(BENCHES[bench]["event"])

    for axis in axes:
        axis.axvline(settled, color="C2", lw=0.8, ls=":",
                     label=f"settled to 1 %, {settled:.3g} us" if axis is outputs else None)
        axis.axvline(flagged, color="C9", lw=0.8, ls="-.",
                     label=f"BGOOD up, {flagged:.3g} us" if axis is outputs else None)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)
        axis.xaxis.label.set_size(8)
        axis.set_xlim(max(t[0], waves["begin_us"] - SHOWN_BEFORE_US), t[-1])
    outputs.legend(fontsize=6.5, ncol=2, loc="lower right")
    flag.legend(fontsize=7, loc="center right")

    supply.set_title(f"{BENCHES[bench]['title']}\nsettled {settled:.3g} us, BGOOD {flagged:.3g} us, "
                     f"flag lead {figures['flag_lead_us']:.3g} us", fontsize=8)


def plot(corner, description, runs, out):
    fig, axes = plt.subplots(3, 2, sharex="col", figsize=SIZE_IN, dpi=DPI)
    for column, (bench, (waves, figures)) in enumerate(runs.items()):
        draw_column(axes[:, column], bench, waves, figures)
    fig.suptitle(f"Trobi start-up and PD release at {corner} ({description}), "
                 f"extracted core, start-up and bank", fontsize=9)
    fig.tight_layout()

    # Written beside the target and renamed, so a failed save never leaves a partial plot.
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial.png")
    fig.savefig(partial, dpi=DPI)
    plt.close(fig)
    os.replace(partial, out)
    print(f"plot_transients: wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out} "
          f"({out.stat().st_size // 1024} kB)")


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_transients.py", description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--out", help="PNG to write (default doc/transient_CORNER.png)")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve() if args.out else ROOT / "doc" / f"transient_{args.corner}.png"
    try:
        known = corners()
        if args.corner not in known:
            raise PlotError(f"no corner {args.corner} in {CONFIG}; there are {', '.join(known)}")
        runs = {bench: measure(simulate(bench, args.corner)) for bench in BENCHES}
        plot(args.corner, describe(known[args.corner]), runs, out)
    except (PlotError, post.MeasureError) as err:
        print(f"plot_transients: error: {err}; no plot written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
