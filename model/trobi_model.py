# ------------------------------------------------------------------------------------------------
# trobi_model.py: Trobi's model of errors and noise
# ------------------------------------------------------------------------------------------------
"""Trobi's output currents, their coefficients, mismatch, noise and timing, as equations.

Every parameter comes from block runs (model/bench.py writes them as JSON, one file a corner):

    I_ref(T, VDD)  = VGS1(T, VDD) / R1(T)
    I_out(T, VDD)  = I_ref(T, VDD) * A_out                  A_out: the bank's gain for that output
    sigma_unit     = (gm/Id) * Avt / sqrt(W * L * n)        n units in parallel
    sigma_pair^2   = sum of sigma_unit^2 over the mirror halves that the two outputs do not share
    t_inject       = C_NX * integral(dV / I_inj(V), 0, V_NX - VGS1)   MN2 at its running VGS
    t_start        = t_inject + ln(1/tol) * (tau_loop + tau_bank),  tau = 1 / (2 pi f)
    t_flag_delay   = k * R1 * Ct,  k = (V_trip / VGS1) * (I_ref / I_charge)
    t_flag         = t_start(5 %) + t_flag_delay

Noise densities are read from .noise of the core and bank (ngspice has no periodic noise
analysis and its devices are silent in transient).
"""

import json
import math

OUTPUTS = ("snk1", "snk2", "snk3", "snk4", "src1", "src2")
SINKS = OUTPUTS[:4]
TEMP_RANGE_C = (-40.0, 125.0)

# Threshold mismatch Avt in V*um, from the SKY130 model files (sky130_fd_pr, mismatch
# parameters of the continuous models), as listed in the kit notes of the design environment.
AVT_V_UM = {
    "sky130_fd_pr__nfet_01v8": 3.36e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.46e-3,
    "sky130_fd_pr__pfet_01v8": 5.86e-3,
    "sky130_fd_pr__pfet_01v8_hvt": 5.50e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 10.9e-3,
}

# Physical ranges: a block run outside these is a wrong run or a garbled file
RANGES = {
    "vgs1_v":       (0.2, 1.0),
    "r1_ohm":       (5e3, 1e6),
    "i_core_a":     (1e-6, 50e-6),
    "gain":         (0.5, 2.0),
    "gm_id":        (1.0, 40.0),
    "c_nx_f":       (1e-13, 1e-10),
    "f_unity_hz":   (1e4, 1e10),
    "f_bank_hz":    (1e3, 1e10),
    "freq_hz":      (0.01, 1e10),
    "share_pct":    (0.0, 100.0),
    "v_nx_v":       (0.3, 2.0),
    "v_node_v":     (0.0, 2.5),
    "i_inj_a":      (1e-9, 1e-2),
    "i_charge_a":   (1e-8, 1e-4),
    "v_trip_v":     (0.05, 1.5),
    "ct_f":         (1e-13, 1e-10),
    "noise_a_rthz": (0.0, 1e-9),
    "temp_c":       (-55.0, 150.0),
    "vdd_v":        (1.0, 2.5),
}


class ModelError(Exception):
    """Parameters that the model cannot use."""


# ---- input ----------------------------------------------------------------------------------

def checked(value, kind, what):
    """value as a float inside the physical range of its kind, else ModelError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{what}: not a number ({value!r})")
    low, high = RANGES[kind]
    if not (math.isfinite(value) and low <= value <= high):
        raise ModelError(f"{what} = {value:g} is outside its physical range {low:g} to {high:g}")
    return float(value)


def field(record, path):
    """record[a][b]... for path 'a.b...', else ModelError naming the missing key."""
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"parameters: no '{path}'")
        value = value[key]
    return value


def points(record, path, kinds):
    """A list of rows [x, y, ...] from the record, each value checked against its kind."""
    rows = field(record, path)
    if not isinstance(rows, list) or len(rows) < 2:
        raise ModelError(f"parameters: '{path}' needs two rows or more")
    out = []
    for k, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(kinds):
            raise ModelError(f"parameters: '{path}' row {k} is not {len(kinds)} numbers")
        out.append([checked(v, kind, f"{path}[{k}]") for v, kind in zip(row, kinds)])
    if len({row[0] for row in out}) != len(out):
        raise ModelError(f"parameters: '{path}' repeats an abscissa")
    return sorted(out)


def load(path, corner):
    """The parameters of one corner from a JSON file of block runs."""
    try:
        with open(path, encoding="utf-8") as f:
            record = json.load(f)
    except FileNotFoundError as err:
        raise ModelError(f"{path}: missing") from err
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise ModelError(f"{path}: unreadable or garbled ({err})") from err
    return parameters(record, corner)


def parameters(record, corner):
    """Checked parameters of `corner` from a record {corner: {...}}."""
    if not isinstance(record, dict) or corner not in record:
        have = ", ".join(sorted(record)) if isinstance(record, dict) else "none"
        raise ModelError(f"no block runs for corner '{corner}' (have: {have})")
    r = record[corner]
    p = {
        "temp_c": checked(field(r, "temp_c"), "temp_c", "temp_c"),
        "vdd_v": checked(field(r, "vdd_v"), "vdd_v", "vdd_v"),
        "vgs1_v": checked(field(r, "core.vgs1_v"), "vgs1_v", "core.vgs1_v"),
        "i_core_a": checked(field(r, "core.i_core_a"), "i_core_a", "core.i_core_a"),
        "v_nx_v": checked(field(r, "core.v_nx_v"), "v_nx_v", "core.v_nx_v"),
        "c_nx_f": checked(field(r, "core.c_nx_f"), "c_nx_f", "core.c_nx_f"),
        "f_unity_hz": checked(field(r, "core.f_unity_hz"), "f_unity_hz", "core.f_unity_hz"),
        "vgs1_temp": points(r, "core.vgs1_temp", ("temp_c", "vgs1_v")),
        "r1_temp": points(r, "core.r1_temp", ("temp_c", "r1_ohm")),
        "vgs1_vdd": points(r, "core.vgs1_vdd", ("vdd_v", "vgs1_v")),
        "inject": points(r, "core.inject", ("v_node_v", "i_inj_a")),
        "f_bank_hz": checked(field(r, "bank.f_bank_hz"), "f_bank_hz", "bank.f_bank_hz"),
        "i_charge_a": checked(field(r, "timer.i_charge_a"), "i_charge_a", "timer.i_charge_a"),
        "v_trip_v": checked(field(r, "timer.v_trip_v"), "v_trip_v", "timer.v_trip_v"),
        "ct_f": checked(field(r, "timer.ct_f"), "ct_f", "timer.ct_f"),
    }
    p["gain"] = {o: checked(field(r, f"bank.gain.{o}"), "gain", f"bank.gain.{o}")
                 for o in OUTPUTS}
    p["halves"] = {}
    for half, unit in field(r, "bank.halves").items():
        model = field(unit, "model")
        if model not in AVT_V_UM:
            raise ModelError(f"bank.halves.{half}: no Avt for model '{model}'")
        p["halves"][half] = {
            "model": model,
            "gm_id": checked(field(unit, "gm_id"), "gm_id", f"bank.halves.{half}.gm_id"),
            "area_um2": float(field(unit, "area_um2")),
            "units": int(field(unit, "units")),
        }
        if p["halves"][half]["area_um2"] <= 0 or p["halves"][half]["units"] < 1:
            raise ModelError(f"bank.halves.{half}: area and units must be positive")
    noise = r.get("noise")
    if noise is not None:
        p["noise_freq"] = [checked(f, "freq_hz", "noise.freq_hz") for f in
                           field(noise, "freq_hz")]
        p["noise"] = {o: [checked(v, "noise_a_rthz", f"noise.density.{o}") for v in
                          field(noise, f"density.{o}")] for o in OUTPUTS}
        if any(len(p["noise"][o]) != len(p["noise_freq"]) for o in OUTPUTS):
            raise ModelError("noise: a density vector and the frequencies differ in length")
        p["r1_share_pct"] = checked(field(noise, "r1_share_pct"), "share_pct",
                                    "noise.r1_share_pct")
        if any(b <= a for a, b in zip(p["noise_freq"], p["noise_freq"][1:])):
            raise ModelError("noise: frequencies are not an increasing run")
    temps = [row[0] for row in p["vgs1_temp"]]
    if not min(temps) <= p["temp_c"] <= max(temps):
        raise ModelError(f"corner temperature {p['temp_c']:g} C is outside the runs' "
                         f"{min(temps):g} to {max(temps):g} C")
    return p


# ---- interpolation --------------------------------------------------------------------------

def quadratic(rows, x):
    """Value at x of the parabola (or line, for two rows) through the rows nearest x."""
    rows = sorted(rows, key=lambda row: abs(row[0] - x))[:3]
    total = 0.0
    for i, (xi, yi) in enumerate(rows):
        term = yi
        for j, (xj, _) in enumerate(rows):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def slope(rows, x, dx=1e-3):
    return (quadratic(rows, x + dx) - quadratic(rows, x - dx)) / (2 * dx)


# ---- output current -------------------------------------------------------------------------

def vgs1(p, temp_c, vdd_v):
    """VGS1 at temperature and supply: the temperature rows, moved by the supply slope."""
    return quadratic(p["vgs1_temp"], temp_c) + (
        quadratic(p["vgs1_vdd"], vdd_v) - quadratic(p["vgs1_vdd"], p["vdd_v"]))


def r1(p, temp_c):
    return quadratic(p["r1_temp"], temp_c)


def i_ref(p, temp_c, vdd_v):
    """I = VGS1 / R1."""
    return vgs1(p, temp_c, vdd_v) / r1(p, temp_c)


def iout(p, out, temp_c=None, vdd_v=None):
    """One output's current, at the corner unless a temperature or supply is given."""
    temp_c = p["temp_c"] if temp_c is None else temp_c
    vdd_v = p["vdd_v"] if vdd_v is None else vdd_v
    return i_ref(p, temp_c, vdd_v) * p["gain"][out]


def iout_over_temperature(runs, out, temp_c):
    """One output from -40 to 125 C: VGS1, R1 and the bank's gain each on the parabola through
    the corner's runs at three temperatures (same process and supply)."""
    temps = sorted(p["temp_c"] for p in runs)
    if len(set(temps)) != len(runs) or len(runs) < 2:
        raise ModelError("temperature runs: two or more runs at distinct temperatures needed")
    if not temps[0] <= temp_c <= temps[-1]:
        raise ModelError(f"{temp_c:g} C is outside the runs' {temps[0]:g} to {temps[-1]:g} C")
    vg = [[p["temp_c"], p["vgs1_v"]] for p in runs]
    res = [[p["temp_c"], r1(p, p["temp_c"])] for p in runs]
    gain = [[p["temp_c"], p["gain"][out]] for p in runs]
    return quadratic(vg, temp_c) / quadratic(res, temp_c) * quadratic(gain, temp_c)


def line_pct_per_v(p):
    """d ln(I) / d VDD at the corner, in % per V."""
    return 100 * slope([[v, i_ref(p, p["temp_c"], v)] for v, _ in p["vgs1_vdd"]],
                       p["vdd_v"]) / i_ref(p, p["temp_c"], p["vdd_v"])


def temp_ppm_per_k(p):
    """d ln(I) / dT at the corner, in ppm per K."""
    rows = [[t, i_ref(p, t, p["vdd_v"])] for t, _ in p["vgs1_temp"]]
    return 1e6 * slope(rows, p["temp_c"]) / i_ref(p, p["temp_c"], p["vdd_v"])


def error_pct(model_a, simulated_a):
    """Transistors against the model, in % of the model's figure (which is never near zero, so a
    circuit whose output is off reads 100 %)."""
    if not model_a > 0:
        raise ModelError(f"model current {model_a!r} is not positive")
    return 100 * abs(simulated_a - model_a) / model_a


def worst(figures):
    """(name, value) of the largest magnitude in {name: value}; the first such on a tie."""
    if not figures:
        raise ModelError("no figures to pick a worst from")
    name = max(figures, key=lambda k: abs(figures[k]))
    return name, figures[name]


# ---- mismatch -------------------------------------------------------------------------------

def unit_sigma(model, gm_id, area_um2, units):
    """Relative current sigma of n parallel units: (gm/Id) * Avt / sqrt(W * L * n)."""
    return gm_id * AVT_V_UM[model] / math.sqrt(area_um2 * units)


def half_sigma(p, half):
    h = p["halves"][half]
    return unit_sigma(h["model"], h["gm_id"], h["area_um2"], h["units"])


def chain(out):
    """The mirror halves that set one output after the shared NMOS diode."""
    return (out,) if out in SINKS else ("feed", "pdiode", out)


def pair_sigma(p, a, b):
    """Ratio sigma of two outputs: the halves that only one of them passes through."""
    ca, cb = set(chain(a)), set(chain(b))
    return math.sqrt(sum(half_sigma(p, h) ** 2 for h in ca ^ cb))


def ratio_draws(p, rng, draws):
    """Pair ratio errors (fraction) of `draws` model draws: each mirror half a normal draw of
    its sigma, each output the product of its chain's halves."""
    halves = {h: rng.normal(0.0, half_sigma(p, h), draws) for h in sorted(p["halves"])}
    outputs = {}
    for out in OUTPUTS:
        gain = 1.0
        for h in chain(out):
            gain = gain * (1.0 + halves[h])
        outputs[out] = gain
    return {f"{a}_{b}": outputs[a] / outputs[b] - 1.0
            for i, a in enumerate(OUTPUTS) for b in OUTPUTS[i + 1:]}


# ---- noise ----------------------------------------------------------------------------------

def noise_density(p, out, freq_hz):
    """Output noise current density, A/sqrt(Hz), interpolated in log-log from .noise."""
    if "noise" not in p:
        raise ModelError("no noise run in the parameters")
    f, d = p["noise_freq"], p["noise"][out]
    if not f[0] <= freq_hz <= f[-1]:
        raise ModelError(f"{freq_hz:g} Hz is outside the noise run's {f[0]:g} to {f[-1]:g} Hz")
    for k in range(1, len(f)):
        if freq_hz <= f[k]:
            x = math.log(freq_hz / f[k - 1]) / math.log(f[k] / f[k - 1])
            low, high = max(d[k - 1], 1e-30), max(d[k], 1e-30)
            return math.exp(math.log(low) + x * math.log(high / low))
    return d[-1]


def noise_rms(p, out, f_low, f_high):
    """Integrated output noise current, A rms, trapezoids on the run's frequencies."""
    f, d = p["noise_freq"], p["noise"][out]
    grid = [x for x in f if f_low <= x <= f_high]
    power = sum((grid[k + 1] - grid[k]) * (noise_density(p, out, grid[k]) ** 2 +
                                           noise_density(p, out, grid[k + 1]) ** 2) / 2
                for k in range(len(grid) - 1))
    return math.sqrt(power)


# ---- timing ---------------------------------------------------------------------------------

def tau(f_hz):
    return 1 / (2 * math.pi * f_hz)


def inject_time(p):
    """C_NX * integral of dV / I_inj(V) from 0 to V_NX - VGS1, where MN2 reaches its running VGS
    with NY still low and the loop takes over (trapezoids on the injector's rows)."""
    v_take = p["v_nx_v"] - p["vgs1_v"]
    rows = [row for row in p["inject"] if row[0] < v_take]
    beyond = [row for row in p["inject"] if row[0] >= v_take]
    if not rows or not beyond:
        raise ModelError("the injector's rows do not span 0 to V_NX - VGS1")
    (v0, i0), (v1, i1) = rows[-1], beyond[0]
    rows.append([v_take, i0 + (i1 - i0) * (v_take - v0) / (v1 - v0)])
    total = sum((rows[k + 1][0] - rows[k][0]) * (1 / rows[k][1] + 1 / rows[k + 1][1]) / 2
                for k in range(len(rows) - 1))
    return p["c_nx_f"] * total


def startup_time(p, tol=0.01):
    """Time from a live supply until the outputs are within tol of final."""
    return inject_time(p) + math.log(1 / tol) * (tau(p["f_unity_hz"]) + tau(p["f_bank_hz"]))


def flag_k(p):
    """k of the flag delay k * R1 * Ct."""
    return (p["v_trip_v"] / p["vgs1_v"]) * (p["i_core_a"] / p["i_charge_a"])


def flag_delay(p):
    """k * R1 * Ct."""
    return flag_k(p) * r1(p, p["temp_c"]) * p["ct_f"]


def flag_time(p):
    """Time from a live supply until BGOOD rises: the outputs within 5 %, then the timer."""
    return startup_time(p, tol=0.05) + flag_delay(p)
