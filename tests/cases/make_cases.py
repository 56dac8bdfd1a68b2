# ------------------------------------------------------------------------------------------------
# make_cases.py: run folders for the measurement tests, from ngspice
# ------------------------------------------------------------------------------------------------
"""Inputs of tests/test_measure.py: one folder a case, laid out as a bench's run folder."""

import argparse
import os
import shutil
import subprocess
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = HERE  # where the run folders go; --out sets it
OUTPUTS = ("snk1", "snk2", "snk3", "snk4", "src1", "src2")
VDD = 1.8

u = 1e-6


def exp_rise(i_final, start, tau):
    """i_final * (1 - exp(-(t - start) / tau)) from start on, 0 before."""
    return f"EXP(0 {i_final:g} {start:g} {tau:g} 1 1e-06)"


def exp_from(i_start, i_final, start, tau):
    """From i_start towards i_final with time constant tau from start on."""
    return f"EXP({i_start:g} {i_final:g} {start:g} {tau:g} 1 1e-06)"


def pwl(*points):
    return "PWL(" + " ".join(f"{x:g}" for x in points) + ")"


def ramp(t_begin, t_final, t_stop):
    """Supply: 0 V until t_begin, 1.8 V from t_final on."""
    return pwl(0, 0, t_begin, 0, t_final, VDD, t_stop, VDD)


def flag(t_stop, *edges):
    """BGOOD at 0 or 1.8 V, each edge 20 ns long centred on the given time (rise first)."""
    points, level = [0, 0], 0.0
    for t in edges:
        points += [t - 0.01 * u, level]
        level = VDD - level
        points += [t + 0.01 * u, level]
    return pwl(*points, t_stop, level)


FAST = 0.05 * u  # the outputs that are not under test settle at once


def fast_outputs(t_final, **special):
    """Every output 10 uA * (1 - exp(-(t - t_final)/50 ns)) unless given; (function, final)."""
    out = {o: (exp_rise(10 * u, t_final, FAST), 10 * u) for o in OUTPUTS}
    out.update(special)
    return out


# ---- cases -------------------------------------------------------------------------------------

# name: t_begin, t_final, t_stop, t_max, supply, flag, outputs {name: (function, final)}
SETTLE = {
    # tau = 0.5 us on snk1: settle 0.5 ln 100 = 2.3026 us, 5 % entry 2.4979 us, flag at 3 us
    "exp_rise": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3 * u,),
                 fast_outputs(1 * u, snk1=(exp_rise(10 * u, 1 * u, 0.5 * u), 10 * u))),
    # the same output falling away from its final of 10 uA instead of rising to it
    "exp_fall": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3 * u,),
                 fast_outputs(1 * u, snk1=(exp_from(10 * u, 0, 1 * u, 0.5 * u), 10 * u))),
    # slowest to 1 % (tau 0.5 us from 1 us) on snk1, latest into 5 % (tau 0.1 us from
    # 2.6 us) on src2; order_last the other way round
    "order_first": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3.5 * u,),
                    fast_outputs(1 * u, snk1=(exp_rise(10 * u, 1 * u, 0.5 * u), 10 * u),
                                 src2=(exp_rise(10 * u, 2.6 * u, 0.1 * u), 10 * u))),
    "order_last": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3.5 * u,),
                   fast_outputs(1 * u, src2=(exp_rise(10 * u, 1 * u, 0.5 * u), 10 * u),
                                snk1=(exp_rise(10 * u, 2.6 * u, 0.1 * u), 10 * u))),
    # 6 us supply ramp; outputs (tau 0.2 us from 1 us) and flag (3 us, following the
    # supply) are done before it ends
    "slow_ramp": (0, 6 * u, 8 * u, 0.05 * u,
                  pwl(0, 0, 6 * u, VDD, 8 * u, VDD),
                  pwl(0, 0, 2.99 * u, 0, 3.01 * u, VDD * 3.01 / 6, 6 * u, VDD, 8 * u, VDD),
                  {o: (exp_rise(10 * u, 1 * u, 0.2 * u), 10 * u) for o in OUTPUTS}),
    # flag rises at 2 us, drops at 2.5 us, rises again at 3 us; outputs tau 0.1 us
    "flag_bounce": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (2 * u, 2.5 * u, 3 * u),
                    {o: (exp_rise(10 * u, 1 * u, 0.1 * u), 10 * u) for o in OUTPUTS}),
    # a false flag pulse 1.5 to 1.7 us, while snk1 (tau 0.5 us) is still outside 5 %
    "early_flag": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (1.5 * u, 1.7 * u, 3 * u),
                   fast_outputs(1 * u, snk1=(exp_rise(10 * u, 1 * u, 0.5 * u), 10 * u))),
    # snk3 ends at 6 uA against a final of 10 uA
    "wrong_end": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (2 * u,),
                  fast_outputs(1 * u, snk3=(exp_rise(6 * u, 1 * u, 0.1 * u), 10 * u))),
    # kicks: snk1 from 16 uA and src2 from 13 uA down to 10 uA (tau 0.2 us from 1 us);
    # kick_b the other way round
    "kick_a": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3 * u,),
               fast_outputs(1 * u, snk1=(exp_from(16 * u, 10 * u, 1 * u, 0.2 * u), 10 * u),
                            src2=(exp_from(13 * u, 10 * u, 1 * u, 0.2 * u), 10 * u))),
    "kick_b": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3 * u,),
               fast_outputs(1 * u, src2=(exp_from(16 * u, 10 * u, 1 * u, 0.2 * u), 10 * u),
                            snk1=(exp_from(13 * u, 10 * u, 1 * u, 0.2 * u), 10 * u))),
    # the operating point of final.raw holds snk2 at 0.5 uA: not the running state
    "low_final": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3 * u,),
                  fast_outputs(1 * u, snk2=(exp_rise(10 * u, 1 * u, FAST), 0.5 * u))),
    # exp_rise's waveforms with i(vm_src2) left out of tran.raw
    "missing_vector": (0.5 * u, 1 * u, 5 * u, 0.05 * u, None, (3 * u,),
                       fast_outputs(1 * u, snk1=(exp_rise(10 * u, 1 * u, 0.5 * u), 10 * u))),
}

# Mismatch-bench stand-ins: 5 uA until 1.4 us, the level below from 1.5 us to the end (2 us);
# src1 ramps 9.3 -> 10.3 uA over the last 0.5 us (mean 9.8 uA). ratio_b swaps snk1 and snk2.
RATIO_LEVELS = {"snk1": 10.2, "snk2": 10.0, "snk3": 9.9, "snk4": 10.1, "src1": None, "src2": 10.05}


def ratio_outputs(swap):
    levels = dict(RATIO_LEVELS)
    if swap:
        levels["snk1"], levels["snk2"] = levels["snk2"], levels["snk1"]
    out = {}
    for o, level in levels.items():
        if level is None:
            out[o] = pwl(0, 5 * u, 1.4 * u, 5 * u, 1.5 * u, 9.3 * u, 2 * u, 10.3 * u)
        else:
            out[o] = pwl(0, 5 * u, 1.4 * u, 5 * u, 1.5 * u, level * u, 2 * u, level * u)
    return out


# ---- decks -------------------------------------------------------------------------------------

# PWL and EXP sources stand for the IP's waveforms. final.raw comes from the operating point of the
# same deck, where each current source gives its DC value (the final) instead of its transient
# function.
def deck(name, t_stop, t_max, supply, bgood, outputs, saved):
    lines = [f"* Trobi measurement test case {name}: sources standing for the IP's waveforms",
             f"Vdd vddi 0 DC {VDD:g} {supply}",
             f"Vbg bgood 0 DC {VDD:g} {bgood}"]
    for o, (function, final) in outputs.items():
        # current from ground into n_<o>, back through the meter: i(vm_<o>) = + delivered
        lines += [f"I{o} 0 n_{o} DC {final:g} {function}", f"Vm_{o} n_{o} 0 0"]
    currents = " ".join(f"i(vm_{o})" for o in OUTPUTS)
    lines += [".control", "set filetype=binary",
              f"tran {t_max:g} {t_stop:g} 0 {t_max:g}",
              f"write tran.raw time v(vddi) v(bgood) {saved}",
              "op", f"write final.raw {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(work, name, text):
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    # One thread a deck
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    for raw in ("tran.raw", "final.raw"):
        if result.returncode != 0 or not os.path.isfile(os.path.join(folder, raw)):
            raise SystemExit(f"{name}: ngspice failed\n{result.stdout}\n{result.stderr}")
    return folder


# ---- run folders -------------------------------------------------------------------------------

def write_meta(folder, t_begin, t_final):
    with open(os.path.join(folder, "meta.txt"), "w") as f:
        f.write(f"t_begin = {t_begin:.9g}\nt_final = {t_final:.9g}\n")


def fresh(name):
    folder = os.path.join(OUT, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def garble(source, name, damage):
    """A copy of a case's run folder whose tran.raw is damaged by damage(bytes) -> bytes."""
    folder = fresh(name)
    for f in ("final.raw", "meta.txt"):
        shutil.copy(os.path.join(source, f), folder)
    with open(os.path.join(source, "tran.raw"), "rb") as f:
        data = f.read()
    with open(os.path.join(folder, "tran.raw"), "wb") as f:
        f.write(damage(data))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", help="scratch folder for the decks (default: temporary)")
    parser.add_argument("--out", help="folder for the cases' run folders (default: beside this script)")
    args = parser.parse_args()
    global OUT
    OUT = os.path.abspath(args.out or HERE)
    with tempfile.TemporaryDirectory() as tmp:
        work = args.work or tmp
        all_currents = " ".join(f"i(vm_{o})" for o in OUTPUTS)
        for name, (t_begin, t_final, t_stop, t_max, supply, bgood, outputs) in SETTLE.items():
            supply = supply or ramp(t_begin, t_final, t_stop)
            if isinstance(bgood, tuple):
                bgood = flag(t_stop, *bgood)
            saved = all_currents
            if name == "missing_vector":
                saved = " ".join(f"i(vm_{o})" for o in OUTPUTS if o != "src2")
            ran = run_deck(work, name, deck(name, t_stop, t_max, supply, bgood, outputs, saved))
            folder = fresh(name)
            for raw in ("tran.raw", "final.raw"):
                shutil.copy(os.path.join(ran, raw), folder)
            write_meta(folder, t_begin, t_final)
        for name, swap in (("ratio_a", False), ("ratio_b", True)):
            outputs = {o: (f, 0) for o, f in ratio_outputs(swap).items()}
            ran = run_deck(work, name, deck(name, 2 * u, 0.05 * u, "", "", outputs, all_currents))
            folder = fresh(name)
            shutil.copy(os.path.join(ran, "tran.raw"), folder)  # the mismatch bench needs no more

        exp = os.path.join(OUT, "exp_rise")

        def truncated(data):  # cut in the middle of the binary section
            return data[:len(data) * 2 // 3]

        def overwritten(data):  # 1 kB of the binary section replaced by text
            start = data.index(b"Binary:\n") + 8 + 720
            return data[:start] + b"garbled!" * 128 + data[start + 1024:]

        # Garbled cases, copies of exp_rise with tran.raw damaged in a fixed way
        garble(exp, "garbled_truncated", truncated)
        garble(exp, "garbled_data", overwritten)


if __name__ == "__main__":
    main()
