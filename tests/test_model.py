# ------------------------------------------------------------------------------------------------
# test_model.py: known answers and bad input of the model
# ------------------------------------------------------------------------------------------------

import copy
import json
import math
import os

import pytest

from model import bench
from model import trobi_model as tm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NFET, PLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"


def record():
    """One corner worked by hand: VGS1 0.56 V over 56 kOhm is 10 uA."""
    nunit = {"model": NFET, "gm_id": 10.0, "area_um2": 182.25, "units": 2}
    punit = {"model": PLVT, "gm_id": 7.0, "area_um2": 360.0, "units": 2}
    halves = {o: dict(nunit) for o in tm.SINKS}
    halves.update({"src1": dict(punit), "src2": dict(punit),
                   "feed": dict(nunit, units=4), "pdiode": dict(punit, units=4)})
    return {"hand": {
        "temp_c": 27.0, "vdd_v": 1.8,
        "core": {
            "vgs1_v": 0.56, "i_core_a": 10e-6, "v_nx_v": 1.0, "c_nx_f": 2e-12,
            "f_unity_hz": 1e7,
            "vgs1_temp": [[17.0, 0.57], [27.0, 0.56], [37.0, 0.55]],
            "r1_temp": [[17.0, 56e3], [27.0, 56e3], [37.0, 56e3]],
            "vgs1_vdd": [[1.7, 0.559], [1.8, 0.56], [1.9, 0.561]],
            "inject": [[0.0, 1e-4], [0.22, 1e-4], [0.44, 1e-4], [1.2, 1e-4]],
        },
        "bank": {"gain": {o: 1.0 for o in tm.OUTPUTS}, "halves": halves, "f_bank_hz": 1e6},
        "timer": {"i_charge_a": 1.25e-6, "v_trip_v": 0.476, "ct_f": 2e-12},
    }}


def params(rec=None):
    return tm.parameters(rec or record(), "hand")


# ---- known answers --------------------------------------------------------------------------

def test_output_current_is_vgs1_over_r1_times_gain():
    rec = record()
    rec["hand"]["bank"]["gain"]["src2"] = 2.0
    p = params(rec)
    assert tm.iout(p, "snk1") == pytest.approx(10e-6, rel=1e-9)
    assert tm.iout(p, "src2") == pytest.approx(20e-6, rel=1e-9)


def test_temperature_coefficient_has_vgs1s_sign_and_size():
    # -1 mV/K over 0.56 V with R1 flat: -1786 ppm/K
    assert tm.temp_ppm_per_k(params()) == pytest.approx(-1e-3 / 0.56 * 1e6, rel=1e-6)


def test_temperature_coefficient_takes_r1s_rise():
    rec = record()
    rec["hand"]["core"]["vgs1_temp"] = [[17.0, 0.56], [27.0, 0.56], [37.0, 0.56]]
    rec["hand"]["core"]["r1_temp"] = [[17.0, 55.44e3], [27.0, 56e3], [37.0, 56.56e3]]
    # R1 up 1000 ppm/K: the current down by as much
    assert tm.temp_ppm_per_k(params(rec)) == pytest.approx(-1000, rel=1e-3)


def test_line_coefficient():
    # 10 mV of VGS1 per volt over 0.56 V: 1.786 %/V
    assert tm.line_pct_per_v(params()) == pytest.approx(100 * 0.01 / 0.56, rel=1e-6)


def test_current_away_from_the_corner():
    # 37 C: 0.55 V / 56 kOhm
    assert tm.iout(params(), "snk1", temp_c=37.0) == pytest.approx(0.55 / 56e3, rel=1e-9)
    assert tm.iout(params(), "snk1", vdd_v=1.9) == pytest.approx(0.561 / 56e3, rel=1e-9)


def test_pair_sigma_of_two_sinks():
    # each sink: 10 * 3.36 mV*um / sqrt(182.25 um^2 * 2) = 0.176 %; the pair sqrt(2) of that
    unit = 10 * 3.36e-3 / math.sqrt(182.25 * 2)
    assert tm.pair_sigma(params(), "snk1", "snk2") == pytest.approx(math.sqrt(2) * unit)


def test_pair_sigma_of_a_sink_and_a_source_takes_the_source_chain():
    p = params()
    n2 = 10 * 3.36e-3 / math.sqrt(182.25 * 2)
    n4 = 10 * 3.36e-3 / math.sqrt(182.25 * 4)
    p2 = 7 * 10.9e-3 / math.sqrt(360 * 2)
    p4 = 7 * 10.9e-3 / math.sqrt(360 * 4)
    expect = math.sqrt(n2 ** 2 + n4 ** 2 + p4 ** 2 + p2 ** 2)
    assert tm.pair_sigma(p, "snk1", "src1") == pytest.approx(expect)
    assert tm.pair_sigma(p, "src1", "snk1") == pytest.approx(expect)
    # the two sources share the feed and the PMOS diode
    assert tm.pair_sigma(p, "src1", "src2") == pytest.approx(math.sqrt(2) * p2)


def test_flag_delay_is_k_r1_ct():
    # k = (0.476 / 0.56) * (10 / 1.25) = 6.8; 6.8 * 56 kOhm * 2 pF = 0.7616 us
    p = params()
    assert tm.flag_k(p) == pytest.approx(6.8)
    assert tm.flag_delay(p) == pytest.approx(0.7616e-6, rel=1e-9)


def test_startup_time():
    # 2 pF over V_NX - VGS1 = 0.44 V at 100 uA: 8.8 ns; then ln(100) * (1/(2 pi 10 MHz) + 1/(2 pi 1 MHz))
    expect = 8.8e-9 + math.log(100) * (1 / (2 * math.pi * 1e7) + 1 / (2 * math.pi * 1e6))
    assert tm.startup_time(params()) == pytest.approx(expect, rel=1e-9)
    assert tm.flag_time(params()) == pytest.approx(
        8.8e-9 + math.log(20) * (1 / (2 * math.pi * 1e7) + 1 / (2 * math.pi * 1e6)) + 0.7616e-6)


def test_noise_density_and_rms():
    rec = record()
    rec["hand"]["noise"] = {"freq_hz": [1.0, 10.0, 100.0],
                            "density": {o: [4e-12, 2e-12, 1e-12] for o in tm.OUTPUTS},
                            "r1_share_pct": 40.0}
    p = params(rec)
    assert tm.noise_density(p, "snk1", 10.0) == pytest.approx(2e-12)
    assert tm.noise_density(p, "snk1", math.sqrt(10)) == pytest.approx(math.sqrt(8) * 1e-12)
    flat = copy.deepcopy(rec)
    flat["hand"]["noise"]["density"] = {o: [1e-12] * 3 for o in tm.OUTPUTS}
    assert tm.noise_rms(params(flat), "snk1", 1.0, 100.0) == pytest.approx(1e-12 * math.sqrt(99))


# ---- worst of several, both orders ----------------------------------------------------------

@pytest.mark.parametrize("figures", [{"a": 1.0, "b": -3.0}, {"b": -3.0, "a": 1.0}])
def test_worst_takes_the_largest_magnitude_in_either_order(figures):
    assert tm.worst(figures) == ("b", -3.0)


def test_error_is_relative_to_the_model():
    assert tm.error_pct(10e-6, 10.3e-6) == pytest.approx(3.0)
    assert tm.error_pct(10.3e-6, 10e-6) == pytest.approx(100 * 0.3 / 10.3)
    # an output that is off reads 100 %, and one that is reversed more
    assert tm.error_pct(10e-6, 0.0) == pytest.approx(100.0)
    assert tm.error_pct(10e-6, -1e-6) == pytest.approx(110.0)
    with pytest.raises(tm.ModelError):
        tm.error_pct(0.0, 10e-6)


def test_worst_pair_sigma_in_either_order_of_outputs():
    rec = record()
    rec["hand"]["bank"]["halves"]["snk3"]["gm_id"] = 20.0
    p = params(rec)
    pairs = {f"{a}_{b}": tm.pair_sigma(p, a, b) for a in ("snk1", "snk3") for b in ("snk2",)}
    assert tm.worst(pairs)[0] == "snk3_snk2"
    pairs = dict(reversed(list(pairs.items())))
    assert tm.worst(pairs)[0] == "snk3_snk2"


# ---- bad input ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(tm.ModelError, match="missing"):
        tm.load(str(tmp_path / "none.json"), "hand")


def test_garbled_file(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(record())[:-40])
    with pytest.raises(tm.ModelError, match="garbled"):
        tm.load(str(path), "hand")


def test_corner_without_runs(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(record()))
    with pytest.raises(tm.ModelError, match="no block runs for corner 'ss_cold'"):
        tm.load(str(path), "ss_cold")


@pytest.mark.parametrize("key, value", [("vgs1_v", 5.0), ("vgs1_v", float("nan")),
                                        ("vgs1_v", "0.56"), ("c_nx_f", -1e-12),
                                        ("i_core_a", 1.0)])
def test_value_out_of_its_physical_range(key, value):
    rec = record()
    rec["hand"]["core"][key] = value
    with pytest.raises(tm.ModelError):
        params(rec)


def test_missing_parameter():
    rec = record()
    del rec["hand"]["timer"]["ct_f"]
    with pytest.raises(tm.ModelError, match="timer.ct_f"):
        params(rec)


def test_garbled_rows():
    rec = record()
    rec["hand"]["core"]["r1_temp"] = [[17.0, 56e3], [17.0, 57e3]]
    with pytest.raises(tm.ModelError, match="repeats"):
        params(rec)
    rec["hand"]["core"]["r1_temp"] = [[17.0]]
    with pytest.raises(tm.ModelError):
        params(rec)


def test_corner_temperature_outside_the_runs():
    rec = record()
    rec["hand"]["temp_c"] = 125.0
    with pytest.raises(tm.ModelError, match="outside the runs"):
        params(rec)


def test_unknown_device_has_no_avt():
    rec = record()
    rec["hand"]["bank"]["halves"]["snk1"]["model"] = "nokit_nfet"
    with pytest.raises(tm.ModelError, match="no Avt"):
        params(rec)


def test_bench_refuses_an_unparsed_line():
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.numbers(["temp 27 0.55 garbled"], "temp", 3)
    with pytest.raises(bench.BenchError, match="3 numbers"):
        bench.numbers(["temp 27 0.55"], "temp", 3)
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.named(["timer ct nan-ish"], "timer")


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for k in ("NETLIST", "HEADER", "DIR", "CORNER", "TEMP", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{k}", raising=False)
    assert bench.main([]) == 1
    assert "command bench" in capsys.readouterr().err
