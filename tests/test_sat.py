# ------------------------------------------------------------------------------------------------
# test_sat.py: tests of the saturation bench's device finder
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from measure import sat

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
NLVT, PLVT = NFET + "_lvt", PFET + "_lvt"


def schematic_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(open(os.path.join(ROOT, "ip", f"trobi_{b}.spice")).read()
                            for b in ("core", "bank")))
    return str(path)


def flat_netlist(tmp_path, swap=False, clamps=None):
    """Core and bank as flat extractions: X0, X1, ... with place-named inner nets. With swap, the
    core's two mirror halves are written in the other order. With clamps ("rail first" or "pin
    first"), each output's cascodes get a gate of their own and each pin a clamp to a rail,
    written with its terminals in that order."""
    n = iter(range(1000))
    lines = [".subckt trobi_core VDD VSS PG PC NX NXG NY"]
    halves = [("PG", "net_a"), ("NX", "net_b")]
    for drain, inner in (reversed(halves) if swap else halves):
        lines += [f"X{next(n)} {inner} PG VDD VDD {PLVT} w=10 l=2" for _ in range(4)]
        lines += [f"X{next(n)} {drain} PC {inner} VDD {PFET} w=11.25 l=0.5" for _ in range(8)]
    lines += [f"X{next(n)} VDD VDD VDD VDD {PLVT} w=10 l=2",
              f"X{next(n)} NX NY VSS VSS {NLVT} w=10 l=2",
              f"X{next(n)} PG NXG NY NY {NLVT} w=10 l=1",
              f"X{next(n)} PC NY VSS VSS {NFET} w=10 l=2",
              f"X{next(n)} VDD PG PC VSS {NFET} w=4 l=2", ".ends trobi_core",
              ".subckt trobi_bank VDD VSS PDI PG PC PGB PCB NG NC SNK1 SNK2 SNK3 SNK4 SRC1 SRC2",
              f"X{next(n)} npf PG VDD VDD {PLVT} w=10 l=2",
              f"X{next(n)} NC PC npf VDD {PFET} w=11.25 l=0.5",
              f"X{next(n)} VSS VSS VSS VSS {NFET} w=13.5 l=13.5"]
    for k, out in enumerate(["NG"] * 2 + ["SNK1", "SNK2", "SNK3", "SNK4"] * 2 + ["PGB"] * 4):
        gate = f"net_g{out}" if clamps and out.startswith("SNK") else "NC"
        lines += [f"X{next(n)} net_n{k} NG VSS VSS {NFET} w=13.5 l=13.5",
                  f"X{next(n)} {out} {gate} net_n{k} VSS {NFET} w=8 l=2"]
    for k, out in enumerate(["PGB"] * 4 + ["SRC1", "SRC2"] * 2):
        gate = f"net_g{out}" if clamps and out.startswith("SRC") else "PCB"
        lines += [f"X{next(n)} net_p{k} PGB VDD VDD {PLVT} w=30 l=12",
                  f"X{next(n)} {out} {gate} net_p{k} VDD {PLVT} w=20 l=1"]
    for out, rail, gate, model in [("SNK1", "VDD", "NC", NFET), ("SNK2", "VDD", "NC", NFET),
                                   ("SNK3", "VDD", "NC", NFET), ("SNK4", "VDD", "NC", NFET),
                                   ("SRC1", "VSS", "PCB", PLVT), ("SRC2", "VSS", "PCB", PLVT)]:
        ends = (rail, out) if clamps == "rail first" else (out, rail)
        body = "VSS" if model == NFET else "VDD"
        if clamps:
            lines += [f"X{next(n)} {ends[0]} {gate} {ends[1]} {body} {model} w=8 l=0.35"]
    lines += [f"X{next(n)} PCB PCB VDD VDD {PLVT} w=1 l=6", ".ends trobi_bank"]
    path = tmp_path / "flat.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def paths(found, role):
    return sorted(d[0] for d in found[role])


def test_schematic_roles(tmp_path):
    found = sat.find(schematic_netlist(tmp_path))
    assert paths(found, "MP1") == ["xdut.xcore.xmp1"]
    assert paths(found, "MP2") == ["xdut.xcore.xmp2"]
    assert paths(found, "MP2C") == ["xdut.xcore.xmp2c"]  # MP1C, the diode side, is not held
    assert paths(found, "MPFC") == ["xdut.xbank.xmpfc"]
    assert paths(found, "SNK1 main") == ["xdut.xbank.xsnk1_u1.xm", "xdut.xbank.xsnk1_u2.xm"]
    assert len(found["NMOS mains"]) == 14 and len(found["NMOS output cascodes"]) == 12
    assert len(found["PMOS mains"]) == 8 and len(found["PMOS output cascodes"]) == 4
    assert "xdut.xbank.xmpb" not in paths(found, "PMOS output cascodes")


@pytest.mark.parametrize("swap", [False, True])
def test_flat_roles_in_either_order(tmp_path, swap):
    found = sat.find(flat_netlist(tmp_path, swap))
    mp1, mp2 = paths(found, "MP1"), paths(found, "MP2")
    assert len(mp1) == len(mp2) == 4 and not set(mp1) & set(mp2)
    first = ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2", "xdut.xcore.x3"]
    assert (mp2 if swap else mp1) == first  # the half under PG's cascode is MP1, wherever it lies
    assert all(d[2]["d"] != d[2]["s"] for role in found.values() for d in role)  # no dummy
    assert len(found["PMOS output cascodes"]) == 4 and len(found["MP2C"]) == 8
    assert all(p.startswith("xdut.xbank.") for p in paths(found, "NMOS mains"))


@pytest.mark.parametrize("clamps", ["rail first", "pin first"])
def test_pin_clamps_are_not_cascodes(tmp_path, clamps):
    found = sat.find(flat_netlist(tmp_path, clamps=clamps))
    for out in ("SNK1", "SNK4", "SRC1", "SRC2"):
        assert len(found[f"{out} cascode"]) == 2 and len(found[f"{out} main"]) == 2
    assert len(found["NMOS output cascodes"]) == 12 and len(found["PMOS output cascodes"]) == 4
    assert len(found["NMOS mains"]) == 14 and len(found["PMOS mains"]) == 8
    held = [d for role in sat.HELD for d in found[role]]
    assert not [d for d in held if {d[2]["d"], d[2]["s"]} & {"vdd", "vss"} and d[1] == NFET
                and d[2]["g"] == "nc"]  # no sink clamp among the held devices


def test_missing_block_gives_no_figure(tmp_path):
    path = tmp_path / "core_only.spice"
    path.write_text(open(os.path.join(ROOT, "ip", "trobi_core.spice")).read())
    with pytest.raises(sat.SatError, match="no subcircuit trobi_bank"):
        sat.find(str(path))


def test_missing_role_gives_no_figure(tmp_path):
    flat = flat_netlist(tmp_path)
    text = "\n".join(line for line in open(flat).read().split("\n") if " SRC2 PCB " not in line)
    (tmp_path / "no_src2.spice").write_text(text)
    with pytest.raises(sat.SatError, match="SRC2 cascode"):
        sat.find(str(tmp_path / "no_src2.spice"))


def test_garbled_size_gives_no_figure(tmp_path):
    flat = open(flat_netlist(tmp_path)).read().replace("w=13.5 l=13.5", "w=thirteen l=13.5", 1)
    (tmp_path / "garbled.spice").write_text(flat)
    with pytest.raises(sat.SatError, match="not a number"):
        sat.find(str(tmp_path / "garbled.spice"))


def test_command_outside_a_bench_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "sat.py")], cwd=ROOT,
                         env=env, capture_output=True, text=True, check=False)
    assert run.returncode == 1 and run.stdout == "" and "error" in run.stderr
