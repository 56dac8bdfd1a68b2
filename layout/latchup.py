# ------------------------------------------------------------------------------------------------
# latchup.py: diffusion to wired tap distance from the GDS
# ------------------------------------------------------------------------------------------------
import sys

import klayout.db as db

LIMIT_UM = 15.0
STEP_UM = 0.01

# --- Layers -------------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL = (69, 5)
PIN = (69, 16)


class Undecided(Exception):
    pass


def fail(cell, message):
    raise Undecided(f"{cell}: FAIL, cannot decide: {message}")


# --- Nets of the taps ---------------------------------------------------------------------------
# Only taps, contacts and metal are connected, so that devices and resistors join no nets. A via3
# over a MIM top plate lands on the plate, not on met3.
def tap_nets(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*gds), name) for name, gds in LAYERS.items()}
    label = l2n.make_text_layer(layout.layer(*LABEL), "label")
    via3_plate = layer["via3"] & layer["capm"]
    via3_metal = layer["via3"] - layer["capm"]
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_metal, "via3_metal")
    chain = ["tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layer[lower], layer[upper])
    for name in chain:
        l2n.connect(layer[name])
    l2n.connect(layer["met2"], label)
    l2n.connect(layer["met3"], via3_metal)
    l2n.connect(via3_metal, layer["met4"])
    l2n.connect(via3_plate, layer["capm"])
    l2n.connect(via3_plate, layer["met4"])
    for name in ("met4", "capm"):
        l2n.connect(layer[name])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = []
    for net in circuit.each_net():
        taps = l2n.shapes_of_net(net, layer["tap"], True)
        if not taps.is_empty():
            nets.append((net.name or "", taps))
    return nets


# --- Distance -----------------------------------------------------------------------------------
# Largest distance from any point of diffusion to the nearest tap: the least growth of the taps
# that covers the diffusion, found by bisection. Corners grow bevelled, so the figure errs long.
def reach(diffusion, taps, dbu):
    if diffusion.is_empty():
        return 0.0
    if taps.is_empty():
        return float("inf")
    low, high = 0, int(round(4 * LIMIT_UM / dbu))
    if not (diffusion - taps.sized(high)).is_empty():
        return float("inf")
    while high - low > STEP_UM / dbu:
        middle = (low + high) // 2
        if (diffusion - taps.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def measure(gds):
    # Flat, so that a net held inside one device cell (an untied ring) is seen at the top
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top.flatten(-1, True)
    cell = top.name
    dbu = layout.dbu

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    nwell, dnwell = region("nwell"), region("dnwell")
    nsdm, psdm = region("nsdm"), region("psdm")
    diff = region("diff")
    pins = db.Region(top.begin_shapes_rec(layout.layer(*PIN)))
    ports = set()
    labels = top.begin_shapes_rec(layout.layer(*LABEL))
    while not labels.at_end():
        if labels.shape().is_text():
            text = labels.shape().text.transformed(labels.trans())
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            if not pins.interacting(spot).is_empty():
                ports.add(text.string)
        labels.next()

    # Taps by kind, each on its rail
    # An n-tap belongs on VDD and a p-tap in the substrate on VSS; a p-tap inside a deep n-well
    # belongs on the body port of its own p-well.
    ntaps, ptaps = db.Region(), db.Region()
    for name, taps in tap_nets(layout, top):
        n_part, p_part = taps & nsdm, taps & psdm
        where = taps.bbox().center() * dbu
        if not name:
            fail(cell, f"tap at ({where.x:.2f}, {where.y:.2f}) um reaches no labelled net")
        if not (n_part.is_empty() or name == "VDD"):
            fail(cell, f"n-tap at ({where.x:.2f}, {where.y:.2f}) um on {name}, not VDD")
        outside = p_part - dnwell
        inside = p_part & dnwell
        if not (outside.is_empty() or name == "VSS"):
            fail(cell, f"p-tap at ({where.x:.2f}, {where.y:.2f}) um on {name}, not VSS")
        if not (inside.is_empty() or name in ports):
            fail(cell, f"p-tap in a deep n-well at ({where.x:.2f}, {where.y:.2f}) um on {name}, no port")
        if not (taps - nsdm - psdm).is_empty():
            fail(cell, f"tap at ({where.x:.2f}, {where.y:.2f}) um has no implant")
        ntaps += n_part
        ptaps += p_part

    # Diffusion by kind and the region it must be tied within
    # p-diffusion to an n-tap of its own n-well, n-diffusion to a p-tap of the substrate or of its
    # own isolated p-well.
    pdiff, ndiff = diff & psdm, diff & nsdm
    if not (diff - psdm - nsdm).is_empty():
        fail(cell, "diffusion with no implant")
    groups = [(f"p-diffusion in n-well {k + 1}", pdiff & db.Region(well), ntaps & db.Region(well))
              for k, well in enumerate(nwell.each())]
    groups.append(("n-diffusion in the substrate", ndiff - dnwell - nwell, ptaps - dnwell - nwell))
    for k, well in enumerate(dnwell.each()):
        pwell = db.Region(well) - nwell
        groups.append((f"n-diffusion in isolated p-well {k + 1}", ndiff & pwell, ptaps & pwell))
    stray = (pdiff - nwell) + (ndiff & nwell)
    if not stray.is_empty():
        where = stray.bbox().center() * dbu
        fail(cell, f"diffusion at ({where.x:.2f}, {where.y:.2f}) um in a well of its own kind")

    worst, worst_group = 0.0, "none"
    for group, diffusion, taps in groups:
        distance = reach(diffusion, taps, dbu)
        if distance == float("inf"):
            fail(cell, f"{group} has no wired tap within {4 * LIMIT_UM:g} um")
        if distance > worst:
            worst, worst_group = distance, group
    return cell, worst, worst_group


def main(paths):
    passed = True
    for gds in paths:
        try:
            cell, worst, group = measure(gds)
        except Undecided as error:
            print(f"latchup {error}")
            passed = False
            continue
        verdict = "pass" if worst <= LIMIT_UM else "FAIL"
        print(f"latchup {cell}: {worst:.2f} um from diffusion to a wired tap, {verdict} "
              f"(limit {LIMIT_UM:g} um, worst in {group})")
        passed = passed and worst <= LIMIT_UM
    return passed


if __name__ == "__main__":
    sys.exit(0 if main(sys.argv[1:]) else 1)
