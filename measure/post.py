# ------------------------------------------------------------------------------------------------
# post.py: settling, flag and ratio figures from a run folder
# ------------------------------------------------------------------------------------------------
"""Figures of one transient bench run, printed as `name = number`, one a line."""

import argparse
import contextlib
import math
import os
import sys

import numpy as np
from spicelib import RawRead

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trobi_measure as tm  # noqa: E402

CURRENTS = {o: f"i(vm_{o})" for o in tm.OUTPUTS}
TRAN_VOLTAGES = ("v(vddi)", "v(bgood)")
# Beyond these no run of this IP can go: a value outside is a garbled file.
PLAUSIBLE = {"time": 1.0, "voltage": 100.0, "current": 1.0}


# ---- rawfiles ----------------------------------------------------------------------------------

class MeasureError(Exception):
    """A run folder that cannot give figures."""


def plausible_limit(name):
    if name == "time":
        return PLAUSIBLE["time"]
    return PLAUSIBLE["current"] if name.startswith("i(") else PLAUSIBLE["voltage"]


def read_raw(path, names):
    """The named vectors of one rawfile, as float arrays keyed by name, checked."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        with contextlib.redirect_stdout(sys.stderr):  # stdout is for figures only
            raw = RawRead(path, verbose=False)
            have = {n.lower(): n for n in raw.get_trace_names()}
            npoints = raw.get_len() if have else 0
            missing = [n for n in names if n not in have]
            waves = {n: np.asarray(raw.get_wave(have[n])) for n in names if n in have}
    except Exception as err:  # spicelib raises several kinds on bad input, some lazily
        raise MeasureError(f"{path}: unreadable or garbled rawfile ({err})") from err
    if npoints == 0:
        raise MeasureError(f"{path}: empty record (no vectors or no points)")
    if missing:
        raise MeasureError(f"{path}: vector(s) missing: {', '.join(missing)} "
                           f"(has {', '.join(sorted(have))})")
    vectors = {}
    for n, wave in waves.items():
        if np.iscomplexobj(wave) or wave.ndim != 1 or wave.size != npoints:
            raise MeasureError(f"{path}: garbled rawfile ({n} is not one real value a point)")
        wave = wave.astype(float)
        limit = plausible_limit(n)
        if not np.all(np.isfinite(wave)) or np.any(np.abs(wave) > limit):
            raise MeasureError(f"{path}: garbled rawfile ({n} has values that are not finite "
                               f"or beyond {limit:g} in magnitude)")
        vectors[n] = wave
    return vectors


def read_tran(folder, with_voltages):
    path = os.path.join(folder, "tran.raw")
    names = ["time"] + (list(TRAN_VOLTAGES) if with_voltages else []) + list(CURRENTS.values())
    v = read_raw(path, names)
    t = v["time"]
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0] or t[0] < 0:
        raise MeasureError(f"{path}: garbled rawfile (time is not an increasing run "
                           f"of two points or more from 0)")
    return v


# final.raw is the operating point at the final supply with PD low. An output below 5 uA there is
# an unconfirmed reference and gives no figure.
def read_final(folder):
    path = os.path.join(folder, "final.raw")
    v = read_raw(path, list(CURRENTS.values()))
    npoints = len(next(iter(v.values())))
    if npoints != 1:
        raise MeasureError(f"{path}: expected an operating point (one value a vector), "
                           f"found {npoints} points")
    finals = {o: float(v[CURRENTS[o]][0]) for o in tm.OUTPUTS}
    low = [f"{o} {finals[o] * 1e6:.3g} uA" for o in tm.OUTPUTS if finals[o] < tm.MIN_END_A]
    if low:
        raise MeasureError(f"{path}: unconfirmed operating point, not the running state "
                           f"({', '.join(low)}; below {tm.MIN_END_A * 1e6:g} uA)")
    return finals


def read_meta(folder):
    path = os.path.join(folder, "meta.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: unreadable ({err})") from err
    meta = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        key, sep, value = line.partition("=")
        try:
            seconds = float(value)
        except ValueError:
            seconds = math.nan
        if not sep or not math.isfinite(seconds):
            raise MeasureError(f"{path}:{number}: garbled line {line!r} "
                               f"(expected `name = <seconds>`)")
        meta[key.strip()] = seconds
    for key in ("t_begin", "t_final"):
        if key not in meta:
            raise MeasureError(f"{path}: no `{key} = <s>` line")
    return meta["t_begin"], meta["t_final"]


# ---- figures -----------------------------------------------------------------------------------

def settle(folder):
    v = read_tran(folder, with_voltages=True)
    finals = read_final(folder)
    t_begin, t_final = read_meta(folder)
    t = v["time"]
    if not t[0] <= t_begin <= t_final <= t[-1]:
        raise MeasureError(f"{os.path.join(folder, 'meta.txt')}: need "
                           f"{t[0]:g} <= t_begin <= t_final <= {t[-1]:g} s (the run), "
                           f"have t_begin = {t_begin:g}, t_final = {t_final:g}")
    outputs = {o: v[CURRENTS[o]] for o in tm.OUTPUTS}
    return tm.settle_figures(t, outputs, finals, v["v(bgood)"], v["v(vddi)"], t_begin, t_final)


def ratio(folder):
    v = read_tran(folder, with_voltages=False)
    outputs = {o: v[CURRENTS[o]] for o in tm.OUTPUTS}
    try:
        return tm.ratio_figures(v["time"], outputs)
    except ValueError as err:
        raise MeasureError(f"{os.path.join(folder, 'tran.raw')}: {err}") from err


# ---- command -----------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="post.py", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("settle", "ratio"))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no run folder: give --dir DIR or set SIGNOFF_DIR")
        if not os.path.isdir(folder):
            raise MeasureError(f"{folder}: run folder missing")
        with np.errstate(all="ignore"):
            figures = settle(folder) if args.kind == "settle" else ratio(folder)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{folder}: figure(s) not finite: {', '.join(bad)}")
    except MeasureError as err:
        print(f"post.py {args.kind}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
