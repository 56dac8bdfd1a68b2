# ------------------------------------------------------------------------------------------------
# bench.py: block runs for the model, and its agreement
# ------------------------------------------------------------------------------------------------
"""Block runs at one corner, the model's figures from them, and the whole circuit beside them."""

import argparse
import contextlib
import json
import math
import os
import re
import subprocess
import sys

from spicelib import RawRead

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "measure"))
from measure import sat  # noqa: E402
import noise_share  # noqa: E402
import post  # noqa: E402
from model import trobi_model as tm  # noqa: E402

NLVT, PLVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po"
CELLS = ("trobi_core", "trobi_startup", "trobi_bank", "trobi_bgood")
OUTPUTS = tm.OUTPUTS
TEMP_STEP_C = 10.0
VDD_STEP_V = 0.09
INJECT_STEP_V = 0.02


class BenchError(Exception):
    """A block run or a netlist that cannot give parameters."""


# ---- netlist --------------------------------------------------------------------------------

def resistors(path, cell):
    """(w, l, pins) of every res_high_po of a cell that is not a dummy (both ends on one net)."""
    subs = sat.subcircuits(path)
    if cell not in subs:
        raise BenchError(f"{path}: no subcircuit {cell}")
    found = []
    for words in subs[cell][1]:
        pins = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if pins[-1] == RES and pins[0] != pins[1]:
            found.append((sat.number(params["w"]), sat.number(params["l"]), pins[:2]))
    if not found:
        raise BenchError(f"{path}: {cell} has no resistor")
    return found


def either(devices, model, g, ends):
    """Devices of a model on gate g whose drain and source are the two nets of `ends`."""
    want = {n.lower() for n in ends}
    return [d for d in devices if d[1] == model and d[2]["g"] == g.lower()
            and {d[2]["d"], d[2]["s"]} == want]


def roles(path):
    """The devices that the block decks probe or copy, found by their connections."""
    subs = sat.subcircuits(path)
    missing = [c for c in CELLS if c not in subs]
    if missing:
        raise BenchError(f"{path}: no subcircuit {', '.join(missing)}")
    start = sat.flatten(subs, "trobi_startup", "xsu.")
    bank = sat.flatten(subs, "trobi_bank", "xbank.")
    core_bank = sat.roles(sat.flatten(subs, "trobi_core", "xcore."), bank)
    injector = either(start, NLVT, "SU", ("VDD", "NX"))
    if len(injector) != 1:
        raise BenchError(f"{path}: expected one start-up injector (lvt NMOS, gate SU, between "
                         f"VDD and NX), found {len(injector)}")
    feed_cascodes = [c for c in sat.pick(bank, NFET, g="NC") if c[2]["d"] == "pgb"]
    found = {
        "injector": injector[0],
        "feed": sat.under(bank, NFET, feed_cascodes, g="NG", s="VSS"),
        "pdiode": core_bank["PGB main"],
    }
    for out in OUTPUTS:
        found[out] = core_bank[f"{out.upper()} main"]
    empty = [r for r, devs in found.items() if r != "injector" and not devs]
    if empty:
        raise BenchError(f"{path}: no device found for {', '.join(empty)}")
    return found


def copy_line(name, pins, device):
    """A kit device line with the drawn device's own parameters."""
    params = " ".join(f"{k}={v}" for k, v in device[4].items())
    return f"{name} {' '.join(pins)} {device[1]} {params}"


# ---- decks ----------------------------------------------------------------------------------

def include_lines(env):
    return [f".include {env['header']}", f".include {env['netlist']}"]


def consumers():
    """The fixture's consumer devices and ammeters, without its PD buffer and flag load."""
    lines = []
    with open(os.path.join(ROOT, "benches", "fixture.sp"), encoding="utf-8") as f:
        for line in f:
            if re.match(r"(?i)(xc[sd]\d|vm_s[nr][kc]\d)\s", line):
                lines.append(line.strip().replace("vcons", "vdd"))
    if len(lines) != 12:
        raise BenchError("benches/fixture.sp: expected six consumer devices and six ammeters")
    return lines


def blocks_deck(env, found, temp_c, vdd_v):
    """Core, start-up and bank as wired in trobi_nets, without the power-down and flag blocks."""
    segments = resistors(env["netlist"], "trobi_core")
    chain = ["r1top"] + [f"r1n{k}" for k in range(1, len(segments))] + ["0"]
    r1_lines = [f"XR1C{k} {chain[k]} {chain[k + 1]} 0 {RES} w={w:g} l={length:g}"
                for k, (w, length, _) in enumerate(segments)]
    inj = found["injector"]
    probes, k = [], 0
    for half in ("feed", "pdiode") + OUTPUTS:
        for dev in found[half]:
            probes.append((half, f"@m.{dev[0]}.m{dev[1]}", k))
            k += 1
    temps = sorted({max(tm.TEMP_RANGE_C[0], min(tm.TEMP_RANGE_C[1], temp_c + d))
                    for d in (-TEMP_STEP_C, 0.0, TEMP_STEP_C)})
    lines = [
        "* Trobi model: core, start-up and bank block run, written by model/bench.py",
        *include_lines(env),
        "Vdd   vdd   0 dc {vdd}",
        "Vpdi  pdi   0 0",
        "Vpdb  pdb   vdd 0",
        "Xcore vdd 0 pg pc nx nxg ny trobi_core",
        "Lbrk  nx nxg 1G",
        "Cbrk  nxg brk 1G",
        "Vbrk  brk 0 dc 0 ac 0",
        "Inx   0 nx dc 0 ac 0",
        "Xsu   vdd 0 pdi pdb pc nx ny su ng pgb pcb trobi_startup",
        "Xbank vdd 0 pdi pdb pg pc pgb pcb ng nc snk1 snk2 snk3 snk4 src1 src2 trobi_bank",
        "Ing   0 ng dc 0 ac 0",
        *consumers(),
        "* R1's drawn segments in series, forced at VGS1",
        "Vr1   r1top 0 dc 0.5",
        *r1_lines,
        "* the start-up injector at its drawn size, gate at VDD, source swept",
        copy_line("XINJ", ["vdd", "vdd", "nxi", "0"], inj),
        "Vnxi  nxi 0 dc 0",
        ".nodeset v(ny)=0.55 v(nx)=1.0 v(nxg)=1.0 v(pg)={vdd-0.55} v(pc)={vdd-1.3} v(su)=0",
        "+ v(ng)=0.72 v(nc)=1.06 v(pgb)={vdd-0.75} v(pcb)={vdd-1.0}",
        ".control",
        "op",
        "let vny = v(ny)",
        "alter vr1 dc = $&vny",
        "op",
        'echo "blk vny $&v(ny)"', 'echo "blk vnx $&v(nx)"', 'echo "blk vpgb $&v(pgb)"',
        'echo "blk vpcb $&v(pcb)"', 'echo "blk vsu $&v(su)"', 'echo "blk ir1 $&i(vr1)"',
    ]
    for out in OUTPUTS:
        lines.append(f'echo "blk i_{out} $&i(vm_{out})"')
    for half, probe, n in probes:
        lines += [f"let gmid{n} = {probe}[gm] / {probe}[id]",
                  f'echo "unit {half} $&gmid{n}"']
    lines += [
              f"dc vdd {vdd_v - VDD_STEP_V:.4f} {vdd_v + VDD_STEP_V:.4f} {VDD_STEP_V:.4f}",
              "let n = length(v(ny))",
              "let k = 0", "while k < n",
              "  let a = v(vdd)[k]", "  let b = v(ny)[k]",
              '  echo "vdd $&a $&b"', "  let k = k + 1", "end"]
    for t in temps:
        lines += [f"option temp = {t:g}", "op", "let vny = v(ny)", "alter vr1 dc = $&vny", "op",
                  f'echo "temp {t:g} $&v(ny) $&i(vr1)"']
    lines += [f"option temp = {temp_c:g}",
              f"dc vnxi 0 {vdd_v:.4f} {INJECT_STEP_V}",
              "let n = length(v(nxi))", "let k = 0", "while k < n",
              "  let a = v(nxi)[k]", "  let b = i(vnxi)[k]",
              '  echo "inj $&a $&b"', "  let k = k + 1", "end",
              "alter vbrk acmag = 1",
              "ac dec 20 1k 1G",
              "let tdb = db(-v(nx)/v(nxg))",
              "meas ac f_unity when tdb = 0 fall=1",
              'echo "core f_unity $&f_unity"',
              "alter vbrk acmag = 0",
              "alter lbrk = 1e-12",
              "alter cbrk = 1e-18",
              "alter inx acmag = 1",
              "ac lin 1 200meg 200meg",
              "let cnx = 1/(2*pi*200e6*mag(v(nx)))",
              'echo "core c_nx $&cnx"',
              "alter inx acmag = 0",
              "alter ing acmag = 1",
              "ac dec 20 1k 1G",
              "let hsnk = mag(i(vm_snk1))", "let hsrc = mag(i(vm_src1))",
              "let hsnk3 = hsnk[0] / sqrt(2)", "let hsrc3 = hsrc[0] / sqrt(2)",
              "meas ac f_snk when hsnk = $&hsnk3 fall=1",
              "meas ac f_src when hsrc = $&hsrc3 fall=1",
              'echo "bank f_snk $&f_snk"', 'echo "bank f_src $&f_src"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def timer_deck(env, blk, vdd_v):
    """The flag block alone, its inputs held at the running values of the block run."""
    probe = f"@m.xbgood.xmt2.m{PLVT}[id]"
    lines = [
        "* Trobi model: the flag's timer, written by model/bench.py",
        *include_lines(env),
        "Vdd   vdd 0 dc {vdd}",
        "Vpdi  pdi 0 0",
        "Vpdb  pdb vdd 0",
        f"Vny   ny  0 dc {blk['vny']:.6f}",
        f"Vpgb  pgb 0 dc {blk['vpgb']:.6f}",
        f"Vpcb  pcb 0 dc {blk['vpcb']:.6f}",
        f"Vsu   su  0 pwl(0 {vdd_v} 1u {vdd_v} 1.01u 0)",
        "Xbgood vdd 0 pdi pdb su ny pgb pcb bgood trobi_bgood",
        "Xbgl  bgood 0 0 vdd vdd bgoodb sky130_fd_sc_hd__inv_1",
        ".control",
        f"save v(xbgood.ct) v(xbgood.det) v(bgood) {probe}",
        "tran 2n 12u 0 5n",
        "meas tran t_ct1 when v(xbgood.ct) = 0.1 rise=1",
        "meas tran t_ct3 when v(xbgood.ct) = 0.3 rise=1",
        f"let ich = {probe}",
        "meas tran i_charge avg ich from=$&t_ct1 to=$&t_ct3",
        f"meas tran t_det when v(xbgood.det) = {vdd_v / 2:.4f} fall=1",
        "meas tran v_trip find v(xbgood.ct) at=t_det",
        f"meas tran t_flag when v(bgood) = {vdd_v / 2:.4f} rise=1",
        "let ct = abs(i_charge) * (t_ct3 - t_ct1) / 0.2",
        "let delay = t_flag - 1.01u",
        'echo "timer i_charge $&i_charge"', 'echo "timer v_trip $&v_trip"',
        'echo "timer ct $&ct"', 'echo "timer delay $&delay"',
        ".endc", ".end", ""]
    return "\n".join(lines)


def wrapped(env, bench):
    """A project bench deck with the corner's header and the cells, its includes made absolute."""
    with open(os.path.join(ROOT, "benches", bench), encoding="utf-8") as f:
        body = f.read().splitlines()
    out = [f"{body[0]}, run at {env['corner']}, {float(env['vdd']):g} V, {float(env['temp']):g} C "
           "by model/bench.py", *include_lines(env)]
    for line in body[1:]:
        m = re.match(r"(?i)\.include\s+(\S+)", line)
        out.append(f".include {os.path.join(ROOT, m[1])}" if m and not os.path.isabs(m[1])
                   else line)
    return "\n".join(out) + "\n"


# ---- runs -----------------------------------------------------------------------------------

def run(env, name, text):
    """ngspice on one deck in its own folder; the echoed lines."""
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                          check=False)
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as f:
        f.write(done.stdout + done.stderr)
    bad = re.search(r"(?im)^.*(error|failed|singular|timestep too small).*$", done.stdout)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}"
                         f"{', ' + bad[0].strip() if bad else ''}); see {folder}/{name}.log")
    return folder, done.stdout.splitlines()


def numbers(lines, tag, count):
    """Rows of `count` numbers from lines `tag x y ...`."""
    rows = []
    for words in (line.split() for line in lines):
        if words and words[0] == tag:
            try:
                rows.append([float(w) for w in words[1:]])
            except ValueError as err:
                raise BenchError(f"unparsed line {' '.join(words)!r}") from err
            if len(rows[-1]) != count:
                raise BenchError(f"unparsed line {' '.join(words)!r}: {count} numbers expected")
    return rows


def named(lines, tag):
    """{name: value} from lines `tag name value`."""
    found = {}
    for words in (line.split() for line in lines):
        if len(words) == 3 and words[0] == tag:
            try:
                found[words[1]] = float(words[2])
            except ValueError as err:
                raise BenchError(f"unparsed line {' '.join(words)!r}") from err
    return found


def block_parameters(env, found, temp_c, vdd_v):
    """The record of one corner from the block runs."""
    _, lines = run(env, "blocks", blocks_deck(env, found, temp_c, vdd_v))
    blk = named(lines, "blk")
    need = ["vny", "vnx", "vpgb", "vpcb", "vsu", "ir1"] + [f"i_{o}" for o in OUTPUTS]
    if any(k not in blk for k in need):
        raise BenchError(f"block run: missing {', '.join(k for k in need if k not in blk)}")
    if blk["vsu"] > 0.1 or min(blk[f"i_{o}"] for o in OUTPUTS) < 5e-6:
        raise BenchError("block run: the operating point is not the running state")
    i_ref = abs(blk["ir1"])  # VGS1 / R1, R1's segments forced at VGS1
    core, bank = named(lines, "core"), named(lines, "bank")
    if {"f_unity", "c_nx"} - set(core) or {"f_snk", "f_src"} - set(bank):
        raise BenchError("block run: an AC figure is missing")
    halves = {}
    for half in ("feed", "pdiode") + OUTPUTS:
        values = [float(w[2]) for w in (line.split() for line in lines)
                  if len(w) == 3 and w[0] == "unit" and w[1] == half]
        dev = found[half][0]
        if len(values) != len(found[half]):
            raise BenchError(f"block run: gm/Id of {half} missing")
        halves[half] = {"model": dev[1], "gm_id": sum(values) / len(values),
                        "area_um2": dev[3] * sat.number(dev[4]["l"]), "units": len(values)}
    temps = numbers(lines, "temp", 3)
    record = {
        "temp_c": temp_c, "vdd_v": vdd_v,
        "core": {
            "vgs1_v": blk["vny"], "i_core_a": i_ref, "v_nx_v": blk["vnx"],
            "c_nx_f": core["c_nx"], "f_unity_hz": core["f_unity"],
            "vgs1_temp": [[t, v] for t, v, _ in temps],
            "r1_temp": [[t, v / abs(i)] for t, v, i in temps],
            "vgs1_vdd": numbers(lines, "vdd", 2),
            "inject": [[v, abs(i)] for v, i in numbers(lines, "inj", 2) if abs(i) > 1e-9],
        },
        "bank": {
            "gain": {o: blk[f"i_{o}"] / i_ref for o in OUTPUTS},
            "halves": halves,
            "f_bank_hz": min(bank["f_snk"], bank["f_src"]),
        },
    }
    _, lines = run(env, "timer", timer_deck(env, blk, vdd_v))
    timer = named(lines, "timer")
    if {"i_charge", "v_trip", "ct", "delay"} - set(timer):
        raise BenchError("timer run: a figure is missing")
    record["timer"] = {"i_charge_a": abs(timer["i_charge"]), "v_trip_v": timer["v_trip"],
                       "ct_f": timer["ct"], "block_delay_s": timer["delay"]}
    record["noise"] = noise(env)
    return record


def noise(env):
    """The noise bench (core and bank, .noise of each output): spectra and R1's share."""
    folder, _ = run(env, "noise", wrapped(env, "noise.sp"))
    path = os.path.join(folder, "noise.raw")
    try:
        with contextlib.redirect_stdout(sys.stderr):
            raw = RawRead(path, dialect="ngspice", verbose=False)
            names = {n.lower(): n for n in raw.get_trace_names()}
            waves = {n: [float(abs(x)) for x in raw.get_wave(names[n])]
                     for n in ["frequency"] + [f"in_{o}" for o in OUTPUTS]}
    except Exception as err:  # spicelib raises several kinds on bad input
        raise BenchError(f"{path}: unreadable, garbled or short of a vector ({err})") from err
    freq = waves["frequency"]
    if len(freq) < 2 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise BenchError(f"{path}: frequencies are not an increasing run")
    try:
        share = noise_share.share(os.path.join(folder, "snk1_parts.raw"))
    except noise_share.NoiseError as err:
        raise BenchError(str(err)) from err
    return {"freq_hz": freq, "density": {o: waves[f"in_{o}"] for o in OUTPUTS},
            "r1_share_pct": share}


def whole(env, transient):
    """The whole circuit at the corner, from the start-up bench's deck: each output's current
    where the start-up transient ends (mean of its last 0.5 us), or in the operating point
    from the nodesets when no transient is run."""
    text = wrapped(env, "startup.sp")
    if not transient:
        text = re.sub(r"(?m)^tran .*$", "", text)
        text = re.sub(r"(?m)^write tran\.raw .*$", "", text)
    folder, _ = run(env, "whole", text)
    try:
        if not transient:
            return post.read_final(folder), {}
        tran = post.read_tran(folder, with_voltages=True)
    except post.MeasureError as err:
        raise BenchError(f"whole circuit: {err}") from err
    try:
        figures = post.settle(folder)
    except post.MeasureError as err:  # no running reference: the currents still compare
        print(f"model: whole circuit gives no start-up figures ({err})")
        figures = {}
    t = tran["time"]
    ends = {o: float(post.tm.window_mean(t, tran[post.CURRENTS[o]])) for o in OUTPUTS}
    return ends, figures


# ---- figures --------------------------------------------------------------------------------

def figures(p, finals, timing):
    """Lines `name = value` for signoff, then lines for reading."""
    out, notes = [], []
    for o in OUTPUTS:
        err = tm.error_pct(tm.iout(p, o), finals[o])
        out.append(f"iout_err_pct = {err:.4g}")
        notes.append(f"model: {o} {tm.iout(p, o) * 1e6:.4f} uA (model) against "
                     f"{finals[o] * 1e6:.4f} uA (whole circuit): {err:.3f} %")
    pairs = {f"{a}_{b}": tm.pair_sigma(p, a, b) * 100 for a, b in
             ((a, b) for i, a in enumerate(OUTPUTS) for b in OUTPUTS[i + 1:])}
    name, value = tm.worst(pairs)
    out += [f"model_line_pct_per_v = {tm.line_pct_per_v(p):.4g}",
            f"model_tc_ppm_per_k = {tm.temp_ppm_per_k(p):.4g}",
            f"model_ratio_sigma_pct = {value:.4g}",
            f"model_settle_us = {tm.startup_time(p) * 1e6:.4g}",
            f"model_flag_delay_us = {tm.flag_delay(p) * 1e6:.4g}",
            f"model_flag_us = {tm.flag_time(p) * 1e6:.4g}"]
    notes.append(f"model: worst ratio sigma {name} {value:.3f} % (gm/Id * Avt / sqrt(WL))")
    notes.append(f"model: flag k = {tm.flag_k(p):.3f}, R1 = {tm.r1(p, p['temp_c']) / 1e3:.2f} "
                 f"kOhm, Ct = {p['ct_f'] * 1e12:.3f} pF")
    if "noise" in p:
        for o in OUTPUTS:
            out.append(f"model_in_1k_pa_rthz = {tm.noise_density(p, o, 1e3) * 1e12:.4g}")
        out.append(f"model_r1_share_pct = {p['r1_share_pct']:.4g}")
    if timing:
        out += [f"whole_settle_us = {timing['settle_us']:.4g}",
                f"whole_flag_us = {timing['flag_us']:.4g}"]
        notes.append(f"model: start-up {tm.startup_time(p) * 1e6:.3f} us (model) against "
                     f"{timing['settle_us']:.3f} us (whole circuit, 100 ns ramp); flag "
                     f"{tm.flag_time(p) * 1e6:.3f} us against {timing['flag_us']:.3f} us")
    return out + notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench.py", description=__doc__.splitlines()[0])
    parser.add_argument("--no-transient", action="store_true",
                        help="whole circuit by its operating point only (no start-up figures)")
    args = parser.parse_args(argv)
    env = {k: os.environ.get(f"SIGNOFF_{k.upper()}") for k in ("netlist", "header", "dir",
                                                                "corner", "temp", "vdd")}
    try:
        if not all(env.values()):
            raise BenchError("run as a command bench: SIGNOFF_NETLIST, _HEADER, _DIR, _CORNER, "
                             "_TEMP, _VDD")
        temp_c, vdd_v = float(env["temp"]), float(env["vdd"])
        found = roles(env["netlist"])
        record = {env["corner"]: block_parameters(env, found, temp_c, vdd_v)}
        path = os.path.join(env["dir"], "model_parameters.json")
        with open(path, "w", encoding="utf-8") as f:
            json.dump(record, f, indent=1)
        p = tm.load(path, env["corner"])
        transient = not args.no_transient and float(os.environ.get("SIGNOFF_TRANSIENT", 1)) != 0
        finals, timing = whole(env, transient)
        with open(os.path.join(env["dir"], "whole_currents.json"), "w", encoding="utf-8") as f:
            json.dump({"transient": transient, "current_a": finals, **timing}, f, indent=1)
        lines = figures(p, finals, timing)
    except (BenchError, tm.ModelError, sat.SatError, OSError, ValueError) as err:
        print(f"bench.py: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
