# ------------------------------------------------------------------------------------------------
# sat.py: saturation margins and mirror errors of core and bank
# ------------------------------------------------------------------------------------------------
"""Saturation margins and mirror errors of trobi_core and trobi_bank, schematic or extracted.

An extracted block's devices are renumbered, so each device is found by what it connects to: its
kind and the block's port nets on its terminals, or the cascode that sits on its drain. The
devices found are probed in the whole circuit's confirmed operating point.
"""

import argparse
import os
import re
import subprocess
import sys

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
BLOCKS = {"trobi_core": "xdut.xcore", "trobi_bank": "xdut.xbank"}
OUTPUT_NETS = ("SNK1", "SNK2", "SNK3", "SNK4", "SRC1", "SRC2")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class SatError(Exception):
    """A netlist or a run that cannot give figures."""


# ---- netlist -----------------------------------------------------------------------------------

def number(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not m:
        raise SatError(f"not a number: {text}")
    return float(m[1]) * SCALE.get(m[2], 1.0)


def subcircuits(path):
    """{name: (ports, element lines)} of every .subckt in a SPICE file, names in lower case."""
    with open(path, encoding="utf-8") as f:
        lines = []
        for raw in f:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            name, ports, body = words[1], [w for w in words[2:] if "=" not in w], []
        elif words[0] == ".ends" and name:
            found[name] = (ports, body)
            name = None
        elif name and words[0][0] == "x":
            body.append(words)
    return found


def flatten(subs, name, prefix="", nets=None):
    """Kit MOS devices of subcircuit `name`, each (instance path, model, {d g s: net}, w in um,
    {parameter: text}), with the nets of the block's own level named as there and deeper ones
    named by their path."""
    ports, body = subs[name]
    nets = nets or {p: p for p in ports}
    devices = []
    for words in body:
        pins = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, pins = pins[-1], pins[:-1]
        path = prefix + words[0]
        local = [nets.get(p, f"{prefix}{p}") for p in pins]
        if model in subs:
            inner = dict(zip(subs[model][0], local))
            devices += flatten(subs, model, path + ".", inner)
        elif re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", model):
            w = number(params.get("w", "0"))
            w = w * 1e6 if w < 1e-3 else w
            devices.append((path, model, dict(zip("dgs", local[:3])), w, params))
    return devices


# ---- roles -------------------------------------------------------------------------------------

def pick(devices, model, **pins):
    """Devices of a model whose terminals are on the given nets; d != s leaves out dummies."""
    return [dev for dev in devices if dev[1] == model and dev[2]["d"] != dev[2]["s"]
            and all(dev[2][pin] == net.lower() for pin, net in pins.items())]


def under(devices, model, cascodes, **pins):
    """Devices of a model whose drain is the source of one of the cascodes."""
    feet = {c[2]["s"] for c in cascodes}
    return [dev for dev in pick(devices, model, **pins) if dev[2]["d"] in feet]


def cascodes_on(devices, model, nets):
    """The bank's cascodes whose drain is one of the nets. Each output's cascodes have a gate of
    their own, so they are known by their drain; a pin clamp has a rail on one side instead."""
    return [dev for dev in pick(devices, model) if dev[2]["d"] in nets
            and dev[2]["s"] not in ("vdd", "vss")]


def roles(core, bank):
    """{role: [devices]}: the devices held to 50 mV above saturation, and the mirror halves."""
    diode_cascode = pick(core, PFET, g="PC", d="PG")
    out_cascode = pick(core, PFET, g="PC", d="NX")
    n_cascodes = cascodes_on(bank, NFET, ("snk1", "snk2", "snk3", "snk4", "pgb"))
    p_cascodes = cascodes_on(bank, PLVT, ("src1", "src2"))
    found = {
        "MN1": pick(core, NLVT, d="NX", g="NY", s="VSS"),
        "MN2": pick(core, NLVT, d="PG", g="NXG", s="NY"),
        "MN3": pick(core, NFET, d="PC", g="NY", s="VSS"),
        "MNF": pick(core, NFET, d="VDD", g="PG", s="PC"),
        "MP1": under(core, PLVT, diode_cascode, g="PG", s="VDD"),
        "MP2": under(core, PLVT, out_cascode, g="PG", s="VDD"),
        "MP2C": out_cascode,
        "MPF": pick(bank, PLVT, g="PG", s="VDD"),
        "MPFC": pick(bank, PFET, g="PC", d="NC"),
        "NMOS mains": under(bank, NFET, n_cascodes + cascodes_on(bank, NFET, ("ng",)), g="NG",
                            s="VSS"),
        "NMOS output cascodes": n_cascodes,
        "PMOS mains": under(bank, PLVT, p_cascodes + cascodes_on(bank, PLVT, ("pgb",)), g="PGB",
                            s="VDD"),
        "PMOS output cascodes": p_cascodes,
    }
    for out in OUTPUT_NETS + ("NG", "PGB"):
        kind = NFET if out.startswith("SNK") or out == "NG" else PLVT
        cascodes = cascodes_on(bank, kind, (out.lower(),))
        found[f"{out} cascode"] = cascodes
        found[f"{out} main"] = under(bank, kind, cascodes)
    empty = [role for role, devs in found.items() if not devs]
    if empty:
        raise SatError(f"no device found for: {', '.join(empty)}")
    return found


def probe(path, model, param):
    return f"@m.{path}.m{model}[{param}]"


# ---- deck --------------------------------------------------------------------------------------

HELD = ("MN1", "MN2", "MN3", "MNF", "MP1", "MP2", "MP2C", "MPF", "MPFC", "NMOS mains",
        "NMOS output cascodes", "PMOS mains", "PMOS output cascodes")
MIRRORS = (("core", "MP2", "MP1"), ("sources", "SRC1 main", "PGB main"),
           ("sinks", "SNK1 main", "NG main"))


def deck(header, netlist, found):
    """The operating-point deck: confirmed running state, then one line a figure."""
    def at(role, param, k=0):
        path, model = found[role][k][:2]
        return probe(path, model, param)

    lines = [
        "* Trobi saturation bench, written by measure/sat.py",
        f".include {header}", f".include {netlist}",
        ".include ip/trobi_nets.spice", ".include benches/fixture.sp",
        ".include benches/nodesets.sp",
        "Vsup vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})", "Vpdin pdin 0 0",
        "Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets",
        ".control",
        "save i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2) v(xdut.su)"
        " v(vddi) v(xdut.pg) v(xdut.ny) v(xdut.nx) v(snk1) v(snk2) v(snk3) v(snk4) v(src1) v(src2)",
        "tran 2n 5.2u",
        "foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2",
        "  meas tran run_$out avg i($out) from=4.7u to=5.2u",
        "end",
        "op",
        "let confirmed = 1",
        "if v(xdut.su) > 0.1", "  let confirmed = 0", "end",
        "foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2",
        "  if abs(i($out)/tran1.run_$out - 1) > 0.01", "    let confirmed = 0", "  end",
        "end",
        "if confirmed = 0",
        '  echo "sat: the operating point is not the running state"', "  quit 1",
        "end",
    ]
    k = 0
    for role in HELD:
        for full, model, *_ in found[role]:
            lines += [f"let m{k} = 1e3*(abs({probe(full, model, 'vds')}) - "
                      f"abs({probe(full, model, 'vdsat')}))",
                      f'echo "sat_margin_mv = $&m{k}"',
                      f'echo "sat: {role} {full}: $&m{k} mV"']
            k += 1
    for name, a, b in MIRRORS:
        wa, wb = found[a][0][3], found[b][0][3]
        lines += [f"let e_{name} = 100*abs(({at(a, 'id')}/{wa:g})/({at(b, 'id')}/{wb:g}) - 1)",
                  f'echo "mirror_err_pct = $&e_{name}"',
                  f'echo "sat: mirror error, {name}: $&e_{name} %"']
    lines += [
        f"let m_diode = v(xdut.pg) - v(xdut.ny) - abs({at('MN2', 'vdsat')})",
        f"let m_out = v(vddi) - v(xdut.nx) - abs({at('MP2', 'vdsat')}) - abs({at('MP2C', 'vdsat')})",
        'echo "margin_core_diode_v = $&m_diode"', 'echo "margin_core_out_v = $&m_out"']
    for out in OUTPUT_NETS:
        node = f"v({out.lower()})" if out.startswith("SNK") else f"(v(vddi) - v({out.lower()}))"
        lines += [f"let c_{out} = {node} - abs({at(out + ' main', 'vdsat')}) - "
                  f"abs({at(out + ' cascode', 'vdsat')})",
                  f'echo "compliance_v = $&c_{out}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def find(netlist):
    subs = subcircuits(netlist)
    missing = [b for b in BLOCKS if b not in subs]
    if missing:
        raise SatError(f"{netlist}: no subcircuit {', '.join(missing)}")
    core = flatten(subs, "trobi_core", BLOCKS["trobi_core"] + ".")
    bank = flatten(subs, "trobi_bank", BLOCKS["trobi_bank"] + ".")
    return roles(core, bank)


# ---- command -----------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sat.py", description=__doc__.splitlines()[0])
    parser.add_argument("--list", metavar="NETLIST", help="print the devices of each role")
    args = parser.parse_args(argv)
    try:
        if args.list:
            for role, devs in find(args.list).items():
                print(f"{role}: " + " ".join(d[0] for d in devs))
            return 0
        env = {k: os.environ.get(f"SIGNOFF_{k.upper()}") for k in ("netlist", "header", "dir")}
        if not all(env.values()):
            raise SatError("run as a command bench: SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR")
        found = find(env["netlist"])
        path = os.path.join(env["dir"], "sat.sp")
        with open(path, "w", encoding="utf-8") as f:
            f.write(deck(env["header"], env["netlist"], found))
        run = subprocess.run(["ngspice", "-b", path], cwd=env["dir"], capture_output=True,
                             text=True, check=False)
        with open(os.path.join(env["dir"], "sat.log"), "w", encoding="utf-8") as f:
            f.write(run.stdout + run.stderr)
        if run.returncode != 0 or "quit 1" in run.stdout:
            raise SatError(f"ngspice failed (exit {run.returncode}); see {env['dir']}/sat.log")
        figures = [line for line in run.stdout.splitlines()
                   if re.fullmatch(r"\w+ = \S+", line.strip())]
        notes = [line for line in run.stdout.splitlines() if line.startswith("sat: ")]
        if any("not the running state" in n for n in notes) or not figures:
            raise SatError(f"no confirmed operating point; see {env['dir']}/sat.log")
        print("\n".join(figures + notes))
    except (SatError, OSError) as err:
        print(f"sat.py: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
