# ------------------------------------------------------------------------------------------------
# test_measure.py: tests of the settling, flag and ratio figures
# ------------------------------------------------------------------------------------------------

import atexit
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np
import pytest

from measure import trobi_measure as tm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAKE_CASES = os.path.join(ROOT, "tests", "cases", "make_cases.py")


# The cases are written with ngspice when the tests start, so no rawfile is committed. Without
# ngspice every test of post.py fails.
def _make_cases():
    """Run the generator once into a fresh temporary folder; return that folder."""
    out = tempfile.mkdtemp(prefix="trobi_cases_")
    atexit.register(shutil.rmtree, out, True)
    subprocess.run([sys.executable, MAKE_CASES, "--out", out], cwd=ROOT, check=True)
    return out


CASES = _make_cases()
POST = os.path.join(ROOT, "measure", "post.py")
LN100, LN20 = math.log(100), math.log(20)
TOL_US = 0.01  # 10 ns: far below a factor of 2, a swapped edge or a sign in every case


def post(kind, folder=None, signoff_dir=None):
    """Run post.py as the sign-off tool does; returns (exit status, figures, stderr)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if signoff_dir:
        env["SIGNOFF_DIR"] = signoff_dir
    cmd = [sys.executable, POST, kind] + (["--dir", folder] if folder else [])
    run = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, check=False)
    figures = {}
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        assert m, f"stdout line is not `name = number`: {line!r}"
        figures[m[1]] = float(m[2])
    return run.returncode, figures, run.stderr


def case(name):
    return os.path.join(CASES, name)


# ---- the definitions on arrays -----------------------------------------------------------------

def test_exponential_on_arrays_rising_and_from_above():
    tau, tf = 0.3e-6, 1e-6
    t = np.linspace(0, 5e-6, 2001)
    rise = np.where(t > tf, 10e-6 * (1 - np.exp(-(t - tf) / tau)), 0)
    above = np.where(t > tf, 10e-6 * (1 + np.exp(-(t - tf) / tau)), 20e-6)
    for y in (rise, above):
        s = tm.settle_us(t, {"snk1": y}, {"snk1": 10e-6}, tf)
        assert s == pytest.approx(tau * LN100 * 1e6, rel=0.005)
    assert tm.entry_time(t, np.full_like(t, 10e-6), 10e-6, 0.01) == t[0]  # never outside


def test_bgood_is_low_below_half_a_volt_of_supply():
    t = np.linspace(0, 1e-6, 101)
    vdd = 0.8 * t / 1e-6  # crosses 0.5 V at 0.625 us
    bgood = vdd.copy()  # follows the supply from the start
    rises = tm.bgood_rises(t, bgood, vdd)
    assert rises == pytest.approx([0.625e-6], abs=1e-12)


def test_lead_takes_first_rise_at_or_after_t_begin():
    # 10 ns samples; flag rises at 0.505 us, before the event (brownout) at 2 us, drops at
    # 2.005 us, rises at 3.005 us, drops at 3.505 us and rises again at 4.005 us
    t = np.linspace(0, 5e-6, 501)
    vdd = np.full_like(t, 1.8)
    high = ((t > 0.505e-6) & (t < 2.005e-6)) | ((t > 3.005e-6) & (t < 3.505e-6)) | (t > 4.005e-6)
    bgood = np.where(high, 1.8, 0.0)
    out = {o: np.full_like(t, 10e-6) for o in tm.OUTPUTS}
    fin = {o: 10e-6 for o in tm.OUTPUTS}
    lead = tm.flag_lead_us(t, out, fin, bgood, vdd, 2e-6, 2.5e-6)
    assert lead == pytest.approx(3.005, abs=1e-9)  # first rise after 2 us minus entry at 0
    assert tm.flag_us(t, bgood, vdd, 2.5e-6) == pytest.approx(1.505, abs=1e-9)
    fell = np.where(t < 4.9e-6, bgood, 0.0)  # rose, but not high at the end
    assert tm.flag_us(t, fell, vdd, 2.5e-6) == pytest.approx(2.5)
    low = np.zeros_like(t)  # never rises: both fail by the run's length
    assert tm.flag_lead_us(t, out, fin, low, vdd, 2e-6, 2.5e-6) == pytest.approx(-2.5)
    assert tm.flag_us(t, low, vdd, 2.5e-6) == pytest.approx(2.5)


def test_lead_with_the_flag_high_throughout():
    # A PD pulse that the input buffer filters: BGOOD never drops after t_begin = 2 us
    t = np.linspace(0, 5e-6, 501)
    vdd = np.full_like(t, 1.8)
    bgood = np.where(t > 0.505e-6, 1.8, 0.0)
    out = {o: np.full_like(t, 10e-6) for o in tm.OUTPUTS}
    fin = {o: 10e-6 for o in tm.OUTPUTS}
    assert tm.flag_lead_us(t, out, fin, bgood, vdd, 2e-6, 2.5e-6) == pytest.approx(2.0, abs=1e-9)
    # snk2 sags 10 % from 3 us to 3.5 us under the high flag: the flag lead is negative
    out["snk2"] = np.where((t > 3e-6) & (t < 3.5e-6), 9e-6, 10e-6)
    lead = tm.flag_lead_us(t, out, fin, bgood, vdd, 2e-6, 2.5e-6)
    assert lead == pytest.approx(2.0 - 3.5, abs=0.011)


def test_window_mean_is_a_time_mean_of_the_last_half_microsecond():
    t = np.array([0, 1.0, 1.5, 1.6, 2.0]) * 1e-6
    y = np.array([5, 5, 9, 9.2, 10]) * 1e-6  # 9 -> 10 uA ramp over the last 0.5 us
    assert tm.window_mean(t, y) == pytest.approx(9.5e-6, rel=1e-12)
    with pytest.raises(ValueError):
        tm.window_mean(t[:2] * 0.1, y[:2])


# ---- post.py on the cases ----------------------------------------------------------------------

# Expected figures, worked out by hand from the waveforms of make_cases.py
EXP_5PCT = 1.0 + 0.5 * LN20  # snk1 tau 0.5 us from t_final = 1 us: into 5 % at 2.4979 us
KICK = (0.2 * math.log(60), 2.0, 3.0 - (1.0 + 0.2 * math.log(12)), 60.0)  # 16 -> 10 uA, tau 0.2 us
SETTLE_CASES = {  # settle_us, flag_us, flag_lead_us, overshoot_pct
    "exp_rise": (0.5 * LN100, 2.0, 3.0 - EXP_5PCT, 0.0),
    "exp_fall": (4.0, 4.0, -4.0, 0.0),  # falls away from its final: the run's length, flag lead negative
    "order_first": (0.5 * LN100, 2.5, 3.5 - (2.6 + 0.1 * LN20), 0.0),  # 1 %: snk1, 5 %: src2
    "order_last": (0.5 * LN100, 2.5, 3.5 - (2.6 + 0.1 * LN20), 0.0),  # 1 %: src2, 5 %: snk1
    "slow_ramp": (0.0, 0.0, 3.0 - (1.0 + 0.2 * LN20), 0.0),  # done before the ramp ends at 6 us
    "flag_bounce": (0.1 * LN100, 2.0, 2.0 - (1.0 + 0.1 * LN20), 0.0),  # last rise 3 us, first 2 us
    "early_flag": (0.5 * LN100, 2.0, 1.5 - EXP_5PCT, 0.0),  # pulse at 1.5 us: negative flag lead
    "wrong_end": (4.0, 4.0, -4.0, 0.0),  # snk3 ends at 6 uA against 10 uA
    "kick_a": KICK,  # snk1 peaks at 16 uA, src2 at 13 uA
    "kick_b": KICK,  # the same peaks on the other outputs
}


@pytest.mark.parametrize("name", SETTLE_CASES)
def test_settle_figures(name):
    rc, fig, err = post("settle", case(name))
    assert rc == 0, err
    assert list(fig) == ["settle_us", "flag_us", "flag_lead_us", "overshoot_pct"]
    assert list(fig.values()) == pytest.approx(SETTLE_CASES[name], abs=TOL_US)


def test_known_exponential_within_2_percent_and_swapped_edge():
    tau_ln100 = 0.5 * LN100
    _, rise, _ = post("settle", case("exp_rise"))
    _, fall, _ = post("settle", case("exp_fall"))
    assert abs(rise["settle_us"] / tau_ln100 - 1) < 0.02
    _, kick, _ = post("settle", case("kick_a"))
    assert kick["overshoot_pct"] == pytest.approx(60.0, abs=0.5)  # not 30 or 160
    assert fall["settle_us"] > rise["settle_us"] + 1  # the run's length, a failing value
    assert rise["flag_lead_us"] > 0 > fall["flag_lead_us"]


def test_run_folder_from_signoff_dir():
    rc, fig, _ = post("settle", signoff_dir=case("exp_rise"))
    assert rc == 0 and fig["flag_us"] == pytest.approx(2.0, abs=TOL_US)


RATIO_A = {"snk1": 10.2, "snk2": 10.0, "snk3": 9.9, "snk4": 10.1, "src1": 9.8, "src2": 10.05}


@pytest.mark.parametrize("name", ["ratio_a", "ratio_b"])
def test_ratio_figures(name):
    level = dict(RATIO_A)
    if name == "ratio_b":  # snk1 and snk2 swapped
        level["snk1"], level["snk2"] = level["snk2"], level["snk1"]
    rc, fig, err = post("ratio", case(name))
    assert rc == 0, err
    names = [f"d_{a}_{b}_pct" for a, b in tm.PAIRS]
    assert names[:3] == ["d_snk1_snk2_pct", "d_snk1_snk3_pct", "d_snk1_snk4_pct"]
    assert names[-1] == "d_src1_src2_pct" and len(names) == 15
    assert list(fig) == names
    want = [100 * (level[a] / level[b] - 1) for a, b in tm.PAIRS]
    assert list(fig.values()) == pytest.approx(want, abs=1e-4)
    sign = 1 if name == "ratio_a" else -1  # d_snk1_snk2: +2 % one way, -1.96 % the other
    assert sign * fig["d_snk1_snk2_pct"] > 1.9


# ---- what must give no figure ------------------------------------------------------------------

def assert_refused(rc, fig, err, words):
    assert rc != 0
    assert fig == {}
    assert "error" in err and words in err, err


@pytest.mark.parametrize("name", ["garbled_truncated", "garbled_data", "missing_vector"])
@pytest.mark.parametrize("kind", ["settle", "ratio"])
def test_bad_rawfile_gives_no_figure(name, kind):
    words = "i(vm_src2)" if name == "missing_vector" else "garbled"
    assert_refused(*post(kind, case(name)), words)


@pytest.mark.parametrize("gone", ["tran.raw", "final.raw", "meta.txt"])
def test_missing_file_gives_no_figure(tmp_path, gone):
    shutil.copytree(case("exp_rise"), tmp_path / "run")
    os.remove(tmp_path / "run" / gone)
    assert_refused(*post("settle", str(tmp_path / "run")), f"{gone}: missing")


@pytest.mark.parametrize("bad", [
    ("tran.raw", b"", "empty record"),
    ("meta.txt", b"t_begin = 5e-7\nt_final = one\n", "garbled line"),
    ("meta.txt", b"t_begin = 1e-6\nt_final = 5e-7\n", "t_begin <= t_final"),  # swapped
])
def test_bad_content_gives_no_figure(tmp_path, bad):
    shutil.copytree(case("exp_rise"), tmp_path / "run")
    (tmp_path / "run" / bad[0]).write_bytes(bad[1])
    assert_refused(*post("settle", str(tmp_path / "run")), bad[2])


def test_final_below_5_ua_is_an_unconfirmed_reference():
    assert_refused(*post("settle", case("low_final")), "unconfirmed operating point")


def test_no_run_folder_gives_no_figure(tmp_path):
    assert_refused(*post("settle"), "SIGNOFF_DIR")
    assert_refused(*post("ratio", str(tmp_path / "nowhere")), "run folder missing")
