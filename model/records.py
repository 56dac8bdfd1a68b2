# ------------------------------------------------------------------------------------------------
# records.py: long records through the model, outside CI
# ------------------------------------------------------------------------------------------------
"""Records too long for CI, each from block runs through the model, written to doc/records."""

import argparse
import datetime
import glob
import json
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import trobi_model as tm  # noqa: E402

CORNERS = {  # name: process, resistor and capacitor corner, as in signoff/trobi.limits.toml
    "tt": "tt, typical R and C",
    "ss_cold": "ss, R and C high",
    "ff_hot": "ff, R and C low",
    "ss_cold_rlow": "ss, R and C low",
    "ff_hot_rhigh": "ff, R and C high",
}
FIT_TEMPS = (-40.0, 27.0, 125.0)
CHECK_TEMPS = (-5.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
STEP_C = 5.0
LIMITS_UA = (5.0, 17.0)    # iout_range
AGREE_PCT = 3.0            # model_agreement
RATIO_PCT = 1.0            # ratio_sigma
DRAWS = 10_000
SEED = 1
RUNS = os.path.join(ROOT, "build", "signoff", "trobi.sim.model", "spec", "model")
OUT = os.path.join(ROOT, "doc", "records")


class RecordError(Exception):
    """A record that cannot be made."""


# ---- runs -----------------------------------------------------------------------------------

def sim(corner, temps, supplies):
    """`signoff sim` of the model bench over a grid, by operating point; the runs' records."""
    command = ["signoff", "sim", "signoff/trobi.toml", "model", "--corner", corner, "-j", "4",
               "--at", "transient=0",
               "--at", "temp=" + ",".join(f"{t:g}" for t in temps),
               "--at", "vdd=" + ",".join(f"{v:g}" for v in supplies)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    runs, failures = [], []
    for folder in sorted(glob.glob(os.path.join(RUNS, f"{corner}_temp_*"))):
        try:
            with open(os.path.join(folder, "model_parameters.json"), encoding="utf-8") as f:
                record = json.load(f)
            p = tm.parameters(record, corner)
            with open(os.path.join(folder, "whole_currents.json"), encoding="utf-8") as f:
                whole = json.load(f)["current_a"]
            runs.append((p, whole))
        except (OSError, ValueError, KeyError, tm.ModelError) as err:
            failures.append(f"{os.path.basename(folder)}: {err}")
    if not runs:
        raise RecordError(f"{' '.join(command)} gave no run (exit {done.returncode}):\n"
                          f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return " ".join(command), runs, failures


# ---- output current over temperature and supply ---------------------------------------------

def iout_record():
    rows, checks, failures, commands = [], [], [], []
    for corner in CORNERS:
        command, runs, failed = sim(corner, FIT_TEMPS + CHECK_TEMPS, SUPPLIES)
        commands.append(command)
        failures += [f"{corner}: {f}" for f in failed]
        for vdd in SUPPLIES:
            here = [(p, w) for p, w in runs if abs(p["vdd_v"] - vdd) < 1e-6]
            fit = [p for p, _ in here if p["temp_c"] in FIT_TEMPS]
            if len(fit) != len(FIT_TEMPS):
                failures.append(f"{corner} {vdd:g} V: fit runs missing, no curve")
                continue
            for t in np.arange(-40.0, 125.0 + STEP_C / 2, STEP_C):
                values = {o: tm.iout_over_temperature(fit, o, t) * 1e6 for o in tm.OUTPUTS}
                rows.append((corner, vdd, t, values))
                low, high = min(values.values()), max(values.values())
                if not (LIMITS_UA[0] <= low and high <= LIMITS_UA[1]):
                    failures.append(f"{corner} {vdd:g} V {t:g} C: model {low:.3f} to "
                                    f"{high:.3f} uA, outside {LIMITS_UA[0]:g} to "
                                    f"{LIMITS_UA[1]:g} uA")
            for p, w in here:
                t = p["temp_c"]
                err = max(tm.error_pct(tm.iout_over_temperature(fit, o, t), w[o])
                          for o in tm.OUTPUTS)
                checks.append((corner, vdd, t, "fit" if t in FIT_TEMPS else "check", err))
                if err > AGREE_PCT:
                    failures.append(f"{corner} {vdd:g} V {t:g} C: model off the whole circuit "
                                    f"by {err:.2f} %")
    return commands, rows, checks, failures


def write_iout(commands, rows, checks, failures):
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "iout_temperature.csv"), "w", encoding="utf-8") as f:
        f.write("# written by model/records.py iout; model output currents in uA\n")
        f.write("corner,vdd_v,temp_c," + ",".join(tm.OUTPUTS) + "\n")
        for corner, vdd, t, v in rows:
            f.write(f"{corner},{vdd:g},{t:g}," + ",".join(f"{v[o]:.4f}" for o in tm.OUTPUTS)
                    + "\n")
    lines = header("Output current from -40 to 125 C, model", commands)
    lines += ["The model's output current at each process corner and supply, in 5 C steps, from",
              "the parabola through block runs at -40, 27 and 125 C (VGS1, R1 and the bank's gain",
              "each). At -5 and 85 C the model is checked against the whole circuit's operating",
              "point, which the fit never used. Every value is in iout_temperature.csv.", "",
              "| corner | process | VDD (V) | least (uA) | at (C) | most (uA) | at (C) |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for vdd in SUPPLIES:
            here = [(t, min(v.values()), max(v.values())) for c, s, t, v in rows
                    if c == corner and s == vdd]
            if not here:
                lines.append(f"| {corner} | {CORNERS[corner]} | {vdd:g} | no curve | | | |")
                continue
            lo = min(here, key=lambda r: r[1])
            hi = max(here, key=lambda r: r[2])
            lines.append(f"| {corner} | {CORNERS[corner]} | {vdd:g} | {lo[1]:.3f} | {lo[0]:g} "
                         f"| {hi[2]:.3f} | {hi[0]:g} |")
    lines += ["", "Agreement with the whole circuit (worst output, % of the model's figure):",
              "", "| corner | VDD (V) | temperature (C) | run | error (%) |", "|---|---|---|---|---|"]
    for corner, vdd, t, kind, err in sorted(checks):
        lines.append(f"| {corner} | {vdd:g} | {t:g} | {kind} | {err:.3f} |")
    lines += failure_lines(failures)
    write(os.path.join(OUT, "iout_temperature.md"), lines)
    plot_iout(rows)


def plot_iout(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    for corner in CORNERS:
        for vdd, style in zip(SUPPLIES, (":", "-", "--")):
            pts = [(t, v["snk1"]) for c, s, t, v in rows if c == corner and s == vdd]
            if pts:
                t, i = zip(*pts)
                ax.plot(t, i, style, color=f"C{list(CORNERS).index(corner)}",
                        label=f"{corner}" if vdd == 1.8 else None)
    ax.axhline(LIMITS_UA[0], color="grey", lw=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("SNK1 (uA)")
    ax.set_title("Output current, model from block runs (dotted 1.62 V, solid 1.8, dashed 1.98)",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "iout_temperature.png"))


# ---- noise spectrum -------------------------------------------------------------------------

def noise_record():
    command, runs, failures = sim("tt", (27.0,), (1.8,))
    p = runs[0][0]
    if "noise" not in p:
        raise RecordError("the tt run has no noise parameters")
    lines = header("Output noise from 1 Hz to 10 MHz, tt, 27 C, 1.8 V", [command])
    lines += ["Output noise current density from .noise of the core and bank (ngspice has no",
              "periodic noise analysis and its devices are silent in transient). R1's share of",
              f"SNK1's noise power at 1 kHz: {p['r1_share_pct']:.1f} %.", "",
              "| frequency (Hz) | " + " | ".join(f"{o.upper()} (pA/rtHz)" for o in tm.OUTPUTS)
              + " |", "|---|" + "---|" * len(tm.OUTPUTS)]
    for f in (1, 10, 100, 1e3, 1e4, 1e5, 1e6, 1e7):
        lines.append(f"| {f:g} | " + " | ".join(
            f"{tm.noise_density(p, o, f) * 1e12:.3g}" for o in tm.OUTPUTS) + " |")
    lines += ["", "Integrated from 1 Hz to 10 MHz: " + ", ".join(
        f"{o.upper()} {tm.noise_rms(p, o, 1, 1e7) * 1e9:.3g} nA rms" for o in tm.OUTPUTS) + "."]
    lines += failure_lines(failures)
    write(os.path.join(OUT, "noise_tt.md"), lines)
    raw = glob.glob(os.path.join(RUNS, "tt_*", "noise", "noise.raw"))
    if len(raw) != 1:
        raise RecordError(f"expected one noise.raw of the tt run, found {len(raw)}")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "plot_noise.py"), raw[0],
                           os.path.join(ROOT, "doc", "noise_tt.png")], capture_output=True,
                          text=True, check=False)
    if done.returncode != 0:
        raise RecordError(f"plot_noise.py failed: {done.stderr.strip()}")


# ---- ratio yield ----------------------------------------------------------------------------

def yield_record():
    lines, failures, commands, table = [], [], [], []
    nominal = {"tt": (27.0, 1.8), "ss_cold": (-40.0, 1.62), "ff_hot": (125.0, 1.98),
               "ss_cold_rlow": (-40.0, 1.62), "ff_hot_rhigh": (125.0, 1.98)}
    for corner, (t, vdd) in nominal.items():
        command, runs, failed = sim(corner, (t,), (vdd,))
        commands.append(command)
        failures += [f"{corner}: {f}" for f in failed]
        p = runs[0][0]
        errors = tm.ratio_draws(p, np.random.default_rng(SEED), DRAWS)
        worst = np.max(np.abs(np.vstack(list(errors.values()))), axis=0) * 100
        good = int(np.sum(worst <= RATIO_PCT))
        sig = {k: float(np.std(v) * 100) for k, v in errors.items()}
        name, value = tm.worst(sig)
        table.append(f"| {corner} | {name} | {value:.3f} | "
                     f"{tm.pair_sigma(p, *name.split('_')) * 100:.3f} | {good} | "
                     f"{DRAWS - good} | {100 * good / DRAWS:.2f} |")
        if value > RATIO_PCT:
            failures.append(f"{corner}: draw sigma {value:.3f} % of {name} over {RATIO_PCT:g} %")
    lines = header(f"Ratio yield over {DRAWS} model draws", commands)
    lines += [f"Each mirror half is drawn from its sigma, (gm/Id) * Avt / sqrt(W*L*n), at the",
              f"corner's operating point (numpy default_rng, seed {SEED}); a draw passes when",
              f"every one of the 15 output pairs is within +/-{RATIO_PCT:g} % of its ratio. The",
              "draws hold threshold mismatch only, not the cascodes' share.", "",
              "| corner | worst pair | draw sigma (%) | model sigma (%) | pass | fail | yield (%) |",
              "|---|---|---|---|---|---|---|", *table]
    lines += failure_lines(failures)
    write(os.path.join(OUT, "ratio_yield.md"), lines)


# ---- files ----------------------------------------------------------------------------------

def header(title, commands):
    return [f"# {title}", "", "Written by `model/records.py` (`make records`) on "
            f"{datetime.date.today().isoformat()}, from these runs:", "",
            *[f"    {c}" for c in commands], ""]


def failure_lines(failures):
    return ["", "## Failures", ""] + ([f"- {f}" for f in failures] or ["None."])


def write(path, lines):
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records.py", description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("iout", "noise", "yield"))
    args = parser.parse_args(argv)
    try:
        if args.record == "iout":
            write_iout(*iout_record())
        elif args.record == "noise":
            noise_record()
        else:
            yield_record()
    except (RecordError, tm.ModelError) as err:
        print(f"records.py: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
