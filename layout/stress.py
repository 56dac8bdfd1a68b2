# ------------------------------------------------------------------------------------------------
# stress.py: mirror ratios with the drawn diffusion lengths
# ------------------------------------------------------------------------------------------------
"""Mirror ratios of core and bank with each finger's drawn sa and sb, as a command bench."""

import os
import re
import subprocess
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.sat import flatten, subcircuits  # noqa: E402

GDS = {"core": "build/layout/trobi_core.gds", "bank": "build/layout/trobi_bank.gds"}
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "polyres": (66, 13), "lvtn": (125, 44),
    "hvtp": (78, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20),
}
LABEL = (69, 5)
LIMIT_PCT = 1.0

# Mirrors: gate net, the kind of its mains, the diode branch and its current, then the outputs
# with their unit counts against the diode's
MIRRORS = [
    ("pg", "pfet_01v8_lvt", "VDD", ("core", "PG"), 10e-6,
     [("mp2_mp1", ("core", "NX")), ("mpf_mp1", ("bank", "NC"))]),
    ("ng", "nfet_01v8", "VSS", ("bank", "NG"), 10e-6,
     [(f"snk{k}_ng", ("bank", f"SNK{k}")) for k in range(1, 5)] + [("nfeed_ng", ("bank", "PGB"))]),
    ("pgb", "pfet_01v8_lvt", "VDD", ("bank", "PGB"), 20e-6,
     [(f"src{k}_pgb", ("bank", f"SRC{k}")) for k in range(1, 3)]),
]


class StressError(Exception):
    pass


# --- Fingers ------------------------------------------------------------------------------------
# Poly over a resistor body is left out of the nets, so that a resistor joins none.
def fingers(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top.flatten(-1, True)
    dbu = layout.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*gds_layer), name) for name, gds_layer in LAYERS.items()}
    label = l2n.make_text_layer(layout.layer(*LABEL), "label")
    sd = layer["diff"] - layer["poly"]
    poly = layer["poly"] - layer["polyres"]
    l2n.register(sd, "sd")
    l2n.register(poly, "poly_wire")
    for lower in (sd, poly):
        l2n.connect(lower, layer["licon"])
    chain = ["licon", "li", "mcon", "met1", "via1", "met2"]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layer[lower], layer[upper])
    for name in chain:
        l2n.connect(layer[name])
    l2n.connect(sd)
    l2n.connect(poly)
    l2n.connect(layer["met2"], label)
    l2n.extract_netlist()

    def net(region, x, y):
        found = l2n.probe_net(region, db.Point(int(x), int(y)))
        if found is None:
            raise StressError(f"{gds}: nothing to probe at ({x * dbu:.2f}, {y * dbu:.2f}) um")
        return found.name or f"n{found.cluster_id}"

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    diff, nwell, lvtn, hvtp = flat("diff"), flat("nwell"), flat("lvtn"), flat("hvtp")
    found = []
    for gate in (diff & flat("poly")).each():
        g = gate.bbox()
        area = diff.interacting(db.Region(g))
        if area.count() != 1:
            raise StressError(f"{gds}: gate at {g} on {area.count()} diffusions")
        d = area.bbox()
        spot = db.Region(db.Box(g.center(), g.center()).enlarged(1, 1))
        kind = "pfet_01v8" if not nwell.interacting(spot).is_empty() else "nfet_01v8"
        if not lvtn.interacting(spot).is_empty():
            kind += "_lvt"
        elif not hvtp.interacting(spot).is_empty():
            kind += "_hvt"
        step = int(round(0.05 / dbu))
        if d.left < g.left or d.right > g.right:
            w, l = g.height(), g.width()
            sa, sb = g.left - d.left, d.right - g.right
            ends = (g.left - step, g.center().y), (g.right + step, g.center().y)
        else:
            w, l = g.width(), g.height()
            sa, sb = g.bottom - d.bottom, d.top - g.top
            ends = (g.center().x, g.bottom - step), (g.center().x, g.top + step)
        found.append({
            "kind": kind, "w": w * dbu, "l": l * dbu, "sa": sa * dbu, "sb": sb * dbu,
            "gate": net(poly, g.center().x, g.center().y),
            "sides": [net(sd, x, y) for x, y in ends],
        })
    return found


# Mains by branch: {(gate, kind, rail, branch): [finger, ...]}
def branches(block, found):
    result = {}
    for finger in found:
        for rail in ("VDD", "VSS"):
            if rail not in finger["sides"] or finger["sides"].count(rail) == 2:
                continue
            drain = [s for s in finger["sides"] if s != rail][0]
            cascodes = [c for c in found if drain in c["sides"] and c["gate"] != finger["gate"]
                        and c["kind"][0] == finger["kind"][0]]
            outs = {s for c in cascodes for s in c["sides"] if s != drain}
            if len(outs) == 1:
                key = (finger["gate"], finger["kind"], rail, (block, outs.pop()))
                result.setdefault(key, []).append(finger)
    return result


# --- Deck ---------------------------------------------------------------------------------------
def device(name, drain, gate, rail, finger, stress):
    sa, sb = (finger["sa"], finger["sb"]) if stress else (0, 0)
    w, l = finger["w"], finger["l"]
    return (f"X{name} {drain} {gate} {rail} {rail} sky130_fd_pr__{finger['kind']} w={w:g} l={l:g} nf=1 "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g} "
            f"sa={sa:.4g} sb={sb:.4g}")


# Mains alone: the diode is fed its running current and every output held at the diode's VDS, so
# that only the drawn geometry can part them. Each mirror runs with sa and sb drawn and at zero.
def deck(header, mains):
    lines = ["* Trobi mirror stress bench, written by layout/stress.py", f".include {header}",
             "Vdd vdd 0 {vdd}"]
    probes = []
    for stress in (1, 0):
        for gate, kind, rail, diode, current, outputs in MIRRORS:
            node = f"{gate}_{stress}"
            supply = "vdd" if rail == "VDD" else "0"
            units = mains[(gate.upper(), kind, rail, diode)]
            lines.append(f"Vm_{node}_diode {node} {node}_d 0")
            if rail == "VDD":
                lines.append(f"I_{node} {node} 0 {current:g}")
            else:
                lines.append(f"I_{node} vdd {node} {current:g}")
            for k, finger in enumerate(units):
                lines.append(device(f"{node}_diode_{k}", f"{node}_d", node, supply, finger, stress))
            lines.append(f"E_{node} {node}_out 0 {node} 0 1")
            for name, branch in outputs:
                for k, finger in enumerate(mains[(gate.upper(), kind, rail, branch)]):
                    lines.append(device(f"{node}_{name}_{k}", f"{node}_{name}", node, supply, finger, stress))
                lines.append(f"Vm_{node}_{name} {node}_out {node}_{name} 0")
                probes.append((stress, gate, name))
    lines += [".control", "op"]
    for stress, gate, name in probes:
        node = f"{gate}_{stress}"
        lines.append(f'echo "current {node}_diode $&i(vm_{node}_diode)"')
        lines.append(f'echo "current {node}_{name} $&i(vm_{node}_{name})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Width on each mirror's gate, GDS against the netlist being signed off, so that a stale GDS
# cannot stand in for the circuit
def same_circuit(netlist, drawn):
    subs = subcircuits(netlist)
    for block, found in drawn.items():
        devices = flatten(subs, f"trobi_{block}")
        for gate, kind, rail, *_ in MIRRORS:
            listed = sum(dev[3] for dev in devices if dev[1] == f"sky130_fd_pr__{kind}"
                         and dev[2]["g"] == gate and rail.lower() in (dev[2]["d"], dev[2]["s"])
                         and dev[2]["d"] != dev[2]["s"])
            seen = sum(f["w"] for f in found if f["kind"] == kind and f["gate"].lower() == gate
                       and f["sides"].count(rail) == 1)
            if abs(listed - seen) > 1e-3 * max(listed, seen, 1):
                raise StressError(f"trobi_{block}: {seen:g} um of {kind} on {gate.upper()} in the GDS, "
                                  f"{listed:g} um in {netlist}")


def main():
    env = {k: os.environ.get(f"SIGNOFF_{k.upper()}") for k in ("header", "dir", "netlist")}
    if not all(env.values()):
        raise StressError("run as a command bench: SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_NETLIST")
    header, folder = env["header"], env["dir"]
    drawn = {block: fingers(gds) for block, gds in GDS.items()}
    same_circuit(env["netlist"], drawn)
    mains = {}
    for block, found in drawn.items():
        mains.update(branches(block, found))

    # Every mirror's branches found, with their unit counts
    counts = {}
    for gate, kind, rail, diode, current, outputs in MIRRORS:
        for branch in [diode] + [b for _, b in outputs]:
            key = (gate.upper(), kind, rail, branch)
            if key not in mains:
                raise StressError(f"no {kind} mains on {gate.upper()} feeding {branch[1]} in {branch[0]}")
            counts[key] = len(mains[key])
            drawn = sorted({(f["w"], f["l"], round(f["sa"], 3), round(f["sb"], 3)) for f in mains[key]})
            print(f"stress: {branch[0]} {branch[1]:4} {counts[key]} units, w l sa sb "
                  + "; ".join(" ".join(f"{v:g}" for v in unit) for unit in drawn))

    path = os.path.join(folder, "stress.sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(deck(header, mains))
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, check=False)
    with open(os.path.join(folder, "stress.log"), "w", encoding="utf-8") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StressError(f"ngspice failed (exit {run.returncode}); see {folder}/stress.log")
    currents = {m[1]: abs(float(m[2])) for m in re.finditer(r"^current (\S+) (\S+)$", run.stdout, re.M)}

    # Output per unit against the diode per unit
    for gate, kind, rail, diode, current, outputs in MIRRORS:
        for name, branch in outputs:
            ratio = {}
            for stress in (1, 0):
                node = f"{gate}_{stress}"
                if f"{node}_{name}" not in currents or f"{node}_diode" not in currents:
                    raise StressError(f"no current for {name}; see {folder}/stress.log")
                per_unit = currents[f"{node}_{name}"] / counts[(gate.upper(), kind, rail, branch)]
                ratio[stress] = per_unit / (currents[f"{node}_diode"] / counts[(gate.upper(), kind, rail, diode)])
            print(f"stress: {name:9} {ratio[1]:.5f} drawn, {ratio[0]:.5f} with sa = sb = 0")
            print(f"ratio_err_pct = {100 * (ratio[1] - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, OSError) as error:
        print(f"stress.py: error: {error}", file=sys.stderr)
        sys.exit(1)
