# ------------------------------------------------------------------------------------------------
# datasheet_tables.py: fills the datasheet's tables from sign-off runs
# ------------------------------------------------------------------------------------------------
"""Writes doc/datasheet.md from doc/datasheet_template.md and the figures of two sets of runs."""

import argparse
import csv
import glob
import os
import re
import statistics
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_rlow", "ff_hot_rhigh")

# Table: (row, parameter, conditions); limits come from the locked file through signoff/trobi.toml
TABLES = {
    "output": [
        ("iout_typical", "Output current, each output", "tt, 27 C, 1.8 V"),
        ("iout_range", "Output current, each output", "five corners, -40 to 125 C, 1.62 to 1.98 V"),
        ("line_regulation", "Output change with supply", "1.62 to 1.98 V, each corner"),
        ("temp_span", "Output span, -40 to 125 C, of the 27 C value", "tt, 1.8 V"),
        ("mirror_error", "Mirror error behind each diode-side cascode", "1.62, 1.8, 1.98 V"),
        ("sat_margin", "Least VDS - VDS,sat of the mains and output cascodes", "1.62, 1.8, 1.98 V"),
    ],
    "matching": [(f"ratio_{a}_{b}", f"Ratio sigma {a.upper()}/{b.upper()}", "tt, 40 fixed seeds")
                 for i, a in enumerate(("snk1", "snk2", "snk3", "snk4", "src1", "src2"))
                 for b in ("snk1", "snk2", "snk3", "snk4", "src1", "src2")[i + 1:]],
    "supply": [
        ("iq_typical", "Quiescent current less the delivered outputs",
         "tt, every output on its consumer"),
        ("pd_supply", "Supply current in power-down", "ff_hot, 125 C"),
        ("pd_outputs", "Output current in power-down", "five corners"),
        ("startup_branch", "Start-up branch current while running", "five corners, grid"),
    ],
    "timing": [
        ("startup_settle_100n", "Outputs within 1 % after the supply is final", "100 ns ramp"),
        ("startup_flag_100n", "BGOOD up after the supply is final", "100 ns ramp"),
        ("startup_lead_100n", "BGOOD after every output is within 5 %", "100 ns ramp"),
        ("startup_settle_10u", "Outputs within 1 % after the supply is final", "10 us ramp"),
        ("startup_flag_10u", "BGOOD up after the supply is final", "10 us ramp"),
        ("startup_flag_100u", "BGOOD up after the supply is final", "100 us ramp"),
        ("startup_lead_100u", "BGOOD after every output is within 5 %", "100 us ramp"),
        ("pdrelease_settle", "Outputs within 1 % after PD release", "release"),
        ("pdrelease_flag", "BGOOD up after PD release", "release"),
        ("pdrelease_lead", "BGOOD after every output is within 5 %", "release"),
        ("dcstart_settle", "Outputs within 1 %, core off at DC", "supply present"),
        ("dcstart_flag", "BGOOD up, core off at DC", "supply present"),
        ("startup_settle_mismatch", "Outputs within 1 %, 40 samples a corner",
         "100 ns ramp, ss_cold_rlow and ff_hot_rhigh"),
        ("startup_flag_mismatch", "BGOOD up, 40 samples a corner",
         "100 ns ramp, ss_cold_rlow and ff_hot_rhigh"),
        ("startup_overshoot", "Highest output above its final", "100 ns, 10 us, 100 us ramps"),
        ("pdrelease_overshoot", "Highest output above its final", "release and PD pulses"),
        ("brownout_settle_collapse", "Outputs within 1 % after a supply collapse", "2 or 20 us to 0 V"),
        ("brownout_settle_dip", "Outputs within 1 % after a dip", "10 us to 1.0 V"),
        ("loop_phase_margin", "Phase margin of the core loop", "five corners"),
    ],
    "robustness": [
        ("forced_settle", "Outputs within 1 % from a forced core state",
         "NX, PC, PG at VSS or VDD, supply settled"),
        ("forced_flag", "BGOOD up from a forced core state",
         "NX, PC, PG at VSS or VDD, supply settled"),
        ("forced_lead", "BGOOD after every output is within 5 %",
         "forced core states, supply settled"),
        ("dip_settle", "Outputs within 1 % after a 20 us dip", "to 0.6 to 1.2 V"),
        ("dip_flag", "BGOOD up after a 20 us dip", "to 0.6 to 1.2 V"),
        ("dip_lead", "BGOOD after every output is within 5 %", "20 us dips"),
        ("dip_overshoot", "Highest output above its final", "20 us dips"),
        ("pdglitch_settle", "Outputs within 1 % after a PD pulse", "2 to 50 ns"),
        ("pdglitch_flag", "BGOOD up after a PD pulse", "2 to 50 ns"),
        ("pdglitch_lead", "BGOOD after every output is within 5 %", "PD pulses of 2 to 50 ns"),
        ("pdglitch_overshoot", "Highest output above its final", "PD pulses of 2 to 50 ns"),
        ("dead_bgood", "BGOOD with the core at zero current, share of VDD", "SU held low"),
    ],
    "consumers": [
        ("sleep_others", "Change of the other outputs while one consumer sleeps",
         "SNK1 or SRC1, 1 us, path or supply switched"),
        ("compliance", "Voltage across an output for 1 % of its current", "pin to its far rail"),
        ("output_resistance", "Output resistance at the consumer's voltage", "each output"),
        ("psrr_1k", "Supply rejection, (dI/I)/(dV/V)", "1 kHz"),
        ("psrr_1m", "Supply rejection, (dI/I)/(dV/V)", "1 MHz"),
        ("psrr_10m", "Supply rejection, (dI/I)/(dV/V)", "10 MHz"),
        ("mirror_stress", "Mirror ratio error with the drawn sa and sb", "each mirror, per unit"),
    ],
    "flag": [
        ("function_flag_run", "BGOOD while running, share of VDD", "five corners"),
        ("function_flag_pd", "BGOOD in power-down, share of VDD", "five corners"),
        ("flag_margin_low", "Window low side margin, mean less 3 sigma", "40 samples"),
        ("flag_margin_high", "Window high side margin, mean less 3 sigma", "40 samples"),
        ("flag_margin_headroom", "Headroom comparison margin, mean less 3 sigma", "40 samples"),
    ],
}
# Rows with no limit, each with the side on which an output is worse: the lowest output resistance,
# the highest (least negative) supply rejection. A run prints one figure for each of the six outputs,
# so the README's worst and the datasheet's typ take that side, never the first or the median figure.
WORSE = {"output_resistance": "low", "psrr_1k": "high", "psrr_1m": "high", "psrr_10m": "high"}

MODEL_FIGURES = ("iout_err_pct", "model_settle_us", "whole_settle_us", "model_flag_us",
                 "whole_flag_us", "model_flag_delay_us", "model_tc_ppm_per_k",
                 "model_line_pct_per_v", "model_ratio_sigma_pct", "model_in_1k_pa_rthz",
                 "model_r1_share_pct")


def limits():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "trobi.toml"), "rb") as f:
        top = tomllib.load(f)
    with open(os.path.join(ROOT, top["include"]), "rb") as f:
        locked = tomllib.load(f)
    return {r["name"]: r for r in locked["spec"] + top.get("spec", [])}


def values(paths):
    """{row: [(where, value)]} from signoff values.csv files."""
    found = {}
    for path in paths:
        with open(path, encoding="utf-8", newline="") as f:
            for rec in csv.DictReader(f):
                try:
                    found.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
                except (KeyError, ValueError) as err:
                    sys.exit(f"{path}: unparsed record {rec} ({err})")
    return found


def fmt(x):
    return "" if x is None else f"{x:.4g}"


def corner_of(where):
    return where.split()[0].rstrip(",")


def nominal(where):
    """True where the conditions are tt at 27 C and 1.8 V (or not stated)."""
    words = dict(w.split("=", 1) for w in where.replace(",", " ").split() if "=" in w)
    return (corner_of(where) == "tt" and float(words.get("temp", 27)) == 27
            and float(words.get("vdd", 1.8)) == 1.8)


def bound(rows, lower):
    """The lower (or upper) of the values given at each place."""
    by_where = {}
    for w, v in rows:
        by_where.setdefault(w, []).append(v)
    return [(w, min(v) if lower else max(v)) for w, v in by_where.items()]


def row_line(name, parameter, conditions, spec, ext, sch):
    r = spec[name]
    ext_rows, sch_rows = ext.get(name, []), sch.get(name, [])
    if r.get("statistic") == "3sigma":  # each run gives mean - 3 sigma and mean + 3 sigma
        ext_rows, sch_rows = bound(ext_rows, "min" in r), bound(sch_rows, "min" in r)
    # the schematic at the corners that the extracted run judges the row at
    judged = {corner_of(w) for w, _ in ext_rows} or set(r.get("corners", CORNERS))
    limit = " ".join(t for t in (f">= {r['min']:g}" if "min" in r else "",
                                 f"<= {r['max']:g}" if "max" in r else "") if t)
    e = [v for w, v in ext_rows if corner_of(w) in judged]
    typ = [v for w, v in ext_rows if nominal(w)]
    s = [v for w, v in sch_rows if corner_of(w) in judged]
    if not e:
        return f"| {parameter} | {conditions} | not run | | | {r.get('unit', '')} | {limit} | |"
    if not typ:
        typical = None
    elif name in WORSE:  # the worst output at tt
        typical = min(typ) if WORSE[name] == "low" else max(typ)
    else:
        typical = statistics.median(typ)
    sch_text = f"{min(s):.4g} to {max(s):.4g}" if s else "not run"
    return (f"| {parameter} | {conditions} | {fmt(min(e))} | {fmt(typical)} | {fmt(max(e))} | "
            f"{r.get('unit', '')} | {limit} | {sch_text} |")


def table(key, spec, ext, sch):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [row_line(n, p, c, spec, ext, sch) for n, p, c in TABLES[key]]
    return "\n".join(lines)


def model_table(spec_dir):
    lines = ["| Corner | Model error, worst output (%) | Settling, model / circuit (us) | "
             "BGOOD, model / circuit (us) | k*R1*Ct (us) | TC (ppm/K) | Line (%/V) | "
             "Ratio sigma, model (%) | Noise at 1 kHz (pA/rtHz) | R1's share (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        path = os.path.join(spec_dir, "model", corner, "command.log")
        if not os.path.isfile(path):
            lines.append(f"| {corner} | not run | | | | | | | | |")
            continue
        fig = {}
        with open(path, encoding="utf-8") as f:
            for line in f:
                m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if m and m[1] in MODEL_FIGURES:
                    fig.setdefault(m[1], []).append(float(m[2]))
        get = {k: (max(v) if k == "iout_err_pct" or k.startswith("model_in") else v[0])
               for k, v in fig.items()}
        lines.append(
            f"| {corner} | {fmt(get.get('iout_err_pct'))} | {fmt(get.get('model_settle_us'))} / "
            f"{fmt(get.get('whole_settle_us'))} | {fmt(get.get('model_flag_us'))} / "
            f"{fmt(get.get('whole_flag_us'))} | {fmt(get.get('model_flag_delay_us'))} | "
            f"{fmt(get.get('model_tc_ppm_per_k'))} | {fmt(get.get('model_line_pct_per_v'))} | "
            f"{fmt(get.get('model_ratio_sigma_pct'))} | {fmt(get.get('model_in_1k_pa_rthz'))} | "
            f"{fmt(get.get('model_r1_share_pct'))} |")
    return "\n".join(lines)


def sleep(spec, ext, sch):
    """Section 6's words on a sleeping consumer: the drawn bank's worst sleep_others figure, and
    where it stands against the row's limit."""
    rows = ext.get("sleep_others")
    if not rows:
        sys.exit("values.csv: no sleep_others figure")
    value, where = max((v, w) for w, v in rows)
    limit = spec["sleep_others"]["max"]
    text = f"by up to {value:.4g} % on the drawn bank ({corner_of(where)}"
    s = [v for _, v in sch.get("sleep_others", [])]
    text += f"; {max(s):.4g} % on the schematic)" if s else ")"
    if value > limit:
        return text + (f", over the project's {limit:g} %: the row sleep_others stands in "
                       "signoff/pending (section 4.6, finding S4-8 of doc/design_review.rst)")
    return text + f", within the project's {limit:g} % (sleep_others, section 4.6)"


def compliance(spec_dir):
    """The least compliance margin of the sat bench's runs, and where."""
    least = None
    for path in glob.glob(os.path.join(spec_dir, "sat", "*", "command.log")):
        with open(path, encoding="utf-8") as f:
            for line in f:
                m = re.fullmatch(r"compliance_v = (\S+)", line.strip())
                if m and (least is None or float(m[1]) < least[0]):
                    least = (float(m[1]), os.path.basename(os.path.dirname(path)))
    if least is None:
        sys.exit(f"{spec_dir}/sat: no compliance_v figure")
    return f"{least[0]:.3g} V, at {least[1].replace('_vdd_', ', ')} V"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py", description=__doc__)
    parser.add_argument("spec_dir", help="build/signoff/trobi/spec of a `signoff run` (extracted)")
    parser.add_argument("schematic_dir", help="folder of CORNER_BENCH.csv, each the values.csv "
                        "of `signoff sim signoff/trobi.toml BENCH --corner CORNER --schematic`")
    parser.add_argument("--run", required=True, help="the words naming the extracted run")
    args = parser.parse_args(argv)
    spec = limits()
    ext = values([os.path.join(args.spec_dir, "values.csv")])
    sch = values(sorted(glob.glob(os.path.join(args.schematic_dir, "*.csv"))))
    with open(os.path.join(ROOT, "doc", "datasheet_template.md"), encoding="utf-8") as f:
        text = f.read()
    for key in TABLES:
        text = text.replace(f"@{key}@", table(key, spec, ext, sch))
    text = text.replace("@model@", model_table(args.spec_dir)).replace("@run@", args.run)
    text = text.replace("@compliance@", compliance(args.spec_dir))
    text = text.replace("@sleep@", sleep(spec, ext, sch))
    text = text.replace("This file is the template of\ndoc/datasheet.md, which doc/datasheet_tables.py "
                        "writes by filling its tables from sign-off runs.",
                        "Written by doc/datasheet_tables.py from\ndoc/datasheet_template.md and "
                        "the sign-off runs named in each section.")
    left = re.findall(r"@\w+@", text)
    if left:
        sys.exit(f"datasheet_template.md: unfilled {', '.join(left)}")
    with open(os.path.join(ROOT, "doc", "datasheet.md"), "w", encoding="utf-8") as f:
        f.write(text)


if __name__ == "__main__":
    main()
