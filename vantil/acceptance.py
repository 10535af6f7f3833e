"""CSA acceptance figures"""

import bisect
import json
import math
import re
import tempfile
from pathlib import Path

from .netlist import spice_lines
from .sizing.tables import library, run_ngspice

GAIN_TOLERANCE = 0.03
ENC_TOLERANCE = 0.25
CCE_TOLERANCE = 0.35

# The noise bench against hand values; each must catch a factor of 2
SLOPE_TOLERANCE = 0.35
BODY_TOLERANCE = 0.35

# The aggressor bench: bounce within a factor of 1.5 of R i + L di/dt, and the
# charge of one clock period between one and two times the inverters' loads
BOUNCE_FACTOR = 1.5
PERIOD_CHARGE_RANGE = (1.0, 2.0)
INVERTER = "sky130_fd_sc_hd__inv_4"

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_FREQUENCY = 1e6
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")
FIGURE = re.compile(r"(\w+)\.(\w+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return float(value)


def positive(value, what):
    value = number(value, what)
    if value <= 0:
        raise ValueError(f"{what} must be above zero: {value!r}")
    return value


# Report and run logs

def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run make first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} is not readable JSON: {error}") from error
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ValueError(f"{path} has no spec section")
    return report


def printed_value(log, name):
    """The one value printed as 'name = value' in a bench log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if not found:
        raise ValueError(f"the log prints no {name}")
    if len(found) > 1:
        raise ValueError(f"the log prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as error:
        raise ValueError(f"{name} = {found[0]} is not a number") from error
    return number(value, name)


def bench_log(folder):
    """The log of one run: a deck's run.log, or the output of a command bench."""
    folder = Path(folder)
    command = folder / "command.log"
    return command if command.is_file() and not (folder / "run.log").is_file() else folder / "run.log"


def figure_at(report_path, figure, corner, temp, runs=None):
    """A bench figure such as inject.cce at one corner and temperature of the run."""
    load_report(report_path)
    match = FIGURE.fullmatch(str(figure))
    if not match:
        raise ValueError(f"figure {figure!r} is not written as BENCH.NAME")
    bench, name = match.groups()
    temp = number(temp, "temperature")

    # Find the point's log beside the report
    runs = Path(runs) if runs else Path(report_path).parent / "spec"
    if not (runs / bench).is_dir():
        raise ValueError(f"the run has no bench {bench} in {runs}")
    log = bench_log(runs / bench / f"{corner}_temp_{temp:g}")
    if not log.is_file():
        raise ValueError(f"bench {bench} has no run at {corner}, {temp:g} C ({log})")
    try:
        return printed_value(log.read_text(), name)
    except ValueError as error:
        raise ValueError(f"{figure} at {corner}, {temp:g} C: {error}") from error


# Netlist

def instance(text, name, model):
    """Upper-case parameters of the one instance called name, which must use model."""
    found = [line for line in spice_lines(text) if line.split()[0].upper() == name.upper()]
    if len(found) != 1:
        raise ValueError(f"the netlist has {len(found)} instances called {name}")
    head, _, _ = found[0].partition("=")
    if not re.search(rf"\s{re.escape(model)}\s", head + " "):
        raise ValueError(f"{name} is not a {model}: {found[0]}")
    return {key.upper(): value for key, value in PARAMETER.findall(found[0])}


def size(parameters, key, name):
    if key not in parameters:
        raise ValueError(f"{name} has no {key}")
    try:
        value = float(parameters[key])
    except ValueError as error:
        raise ValueError(f"{name} has an unreadable {key}: {parameters[key]}") from error
    return positive(value, f"{key} of {name}")


def cf_from_netlist(text):
    """W and L in um and MF of the feedback capacitor XCF."""
    parameters = instance(text, "XCF", MIM_MODEL)
    return {key.lower(): size(parameters, key, "XCF") for key in ("W", "L", "MF")}


def pair_from_netlist(text):
    """W and L in um, fingers and mult of the input pair XM1 and XM2."""
    pair = {}
    for name in ("XM1", "XM2"):
        parameters = instance(text, name, "sky130_fd_pr__pfet_01v8")
        device = {key.lower(): size(parameters, key, name) for key in ("W", "L", "MULT")}
        device["nf"] = size(parameters, "NF", name) if "NF" in parameters else 1.0
        pair[name] = device
    return pair


def pair_differences(pair, sizing):
    """Where the netlisted input pair departs from the sizing's input_pair."""
    want = {key: positive(sizing.get(key), f"input_pair {key}")
            for key in ("w_um", "l_um", "finger_w_um", "fingers_per_device")}
    differences = []
    for name, device in pair.items():
        have = {"w_um": device["w"] * device["mult"], "l_um": device["l"],
                "finger_w_um": device["w"] / device["nf"],
                "fingers_per_device": device["nf"] * device["mult"]}
        differences += [f"{name} {key} is {have[key]:g}, the sizing has {want[key]:g}"
                        for key in want if not math.isclose(have[key], want[key], rel_tol=1e-9)]
    return differences


def check_pair(text, sizing):
    """Refuse a netlist whose input pair is not the one that was sized."""
    differences = pair_differences(pair_from_netlist(text), sizing)
    if differences:
        raise ValueError("input pair differs from the sizing: " + "; ".join(differences))


# Kit capacitor

def mim_capacitance_ff(w, l, work=None):
    """Capacitance of one cap_mim_m3_1 of w x l um at tt, from an AC run of the device alone."""
    w, l = positive(w, "MiM width"), positive(l, "MiM length")
    deck = "\n".join([
        "* cap_mim_m3_1 capacitance",
        f".lib {library()} tt",
        "Vtop top 0 dc 0 ac 1",
        f"Xcap top 0 {MIM_MODEL} W={w:g} L={l:g} m=1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}",
        f"let c_ff = abs(imag(i(vtop))) / (2 * pi * {MIM_FREQUENCY:g}) * 1e15",
        'echo "c_ff = $&c_ff"',
        ".endc",
        ".end", ""])
    with tempfile.TemporaryDirectory(prefix="mim_", dir=work) as folder:
        log = run_ngspice(deck, Path(folder))
    return positive(printed_value(log, "c_ff"), "MiM capacitance")


# Comparisons

def relative(measured, expected, tolerance):
    error = (measured - expected) / expected
    return error, abs(error) <= tolerance


def gain_error(gain_mv_fc, cce, cf_ff):
    """Charge gain against CCE / Cf."""
    expected = 1000 * positive(cce, "CCE") / positive(cf_ff, "Cf")
    return relative(number(gain_mv_fc, "gain"), expected, GAIN_TOLERANCE)


def enc_error(enc_e, sizing_total_e):
    """Simulated ENC against the sizing's total."""
    return relative(number(enc_e, "ENC"), positive(sizing_total_e, "sizing ENC"), ENC_TOLERANCE)


def cce_hand(a0_db, cf_ff, cin_ff):
    """1 - Cin / (A Cf), with Cin the capacitance on IN other than Cf."""
    loop = 10 ** (number(a0_db, "open-loop gain") / 20) * positive(cf_ff, "Cf")
    return 1 - positive(cin_ff, "Cin") / loop


def cce_error(cce, a0_db, cf_ff, cin_ff):
    """The charge that the CCE leaves on IN against Cin / (A Cf), as a share of the latter.

    The deficit 1 - CCE is compared rather than the CCE, because a CCE near 0.99 hides a
    factor of 2 in Cin or in the loop gain within a percent.
    """
    cce = positive(cce, "CCE")
    if cce >= 1:
        raise ValueError(f"CCE {cce!r} leaves no charge on IN to compare")
    expected = 1 - cce_hand(a0_db, cf_ff, cin_ff)
    error = (1 - cce) / expected - 1
    return error, abs(error) <= CCE_TOLERANCE


def check_cce(cce):
    """Refuse a CCE above 1, because it is a share of the injected charge."""
    cce = number(cce, "CCE")
    if cce > 1:
        raise ValueError(f"CCE {cce!r} is above 1, more than the injected charge")
    return cce


# Aggressor bench

def spice_value(text, what):
    """A SPICE number with its scale suffix, such as 1n or 20f."""
    match = VALUE.fullmatch(str(text).strip())
    if not match:
        raise ValueError(f"{what} is not a SPICE number: {text!r}")
    return number(float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0), what)


def aggressor_elements(text):
    """The return's R and L, and the inverters and their loads, of the aggressor deck."""
    lines = [line.split() for line in spice_lines(text)]
    by_name = {}
    for fields in lines:
        by_name.setdefault(fields[0].lower(), []).append(fields)

    def value(name, what):
        found = by_name.get(name, [])
        if len(found) != 1 or len(found[0]) < 4:
            raise ValueError(f"the deck has {len(found)} elements {name} with a value")
        return spice_value(found[0][3], what)

    inverters = [fields for fields in lines if fields[0].lower().startswith("x") and fields[-1] == INVERTER]
    loads = [fields for fields in lines if fields[0].lower().startswith("cy")]
    if not inverters:
        raise ValueError(f"the deck has no {INVERTER}")
    outputs = {fields[-2] for fields in inverters}
    loaded = {fields[1] for fields in loads} | {fields[2] for fields in loads}
    if len(loads) != len(inverters) or not outputs <= loaded:
        raise ValueError(f"{len(inverters)} inverters but {len(loads)} loads on their outputs")
    load_ff = {spice_value(fields[3], f"load {fields[0]}") * 1e15 for fields in loads}
    if len(load_ff) != 1:
        raise ValueError(f"the inverters' loads differ: {sorted(load_ff)} fF")
    return dict(r_ohm=value("rret", "return resistance"), l_nh=value("lret", "return inductance") * 1e9,
                inverters=len(inverters), load_ff=load_ff.pop())


def bounce_hand_mv(peak_ma, slew_ma_ns, r_ohm, l_nh):
    """R i + L di/dt of the return in mV, from its peak current and steepest slope."""
    return (positive(r_ohm, "return resistance") * positive(peak_ma, "peak current")
            + positive(l_nh, "return inductance") * positive(slew_ma_ns, "current slope"))


def bounce_error(bounce_mv, peak_ma, slew_ma_ns, r_ohm, l_nh):
    """The bounce over R i + L di/dt, and whether it lies within BOUNCE_FACTOR."""
    ratio = positive(bounce_mv, "bounce") / bounce_hand_mv(peak_ma, slew_ma_ns, r_ohm, l_nh)
    return ratio, 1 / BOUNCE_FACTOR <= ratio <= BOUNCE_FACTOR


def period_charge_error(period_pc, vdd, inverters, load_ff):
    """One period's return charge over the loads' charge N C VDD, and whether it is in range."""
    loads_pc = positive(inverters, "inverters") * positive(load_ff, "load") * positive(vdd, "VDD") / 1000
    ratio = number(period_pc, "period charge") / loads_pc
    low, high = PERIOD_CHARGE_RANGE
    return ratio, low <= ratio < high


# Noise bench

def slope_error(slope_e_pf, hand_e_pf):
    """Simulated ENC slope against the input pair's white noise alone."""
    return relative(positive(slope_e_pf, "ENC slope"), positive(hand_e_pf, "hand slope"), SLOPE_TOLERANCE)


def body_share_e(enc_e, heads_only_e):
    """The ENC that the poly bodies add in quadrature."""
    enc_e, heads_only_e = positive(enc_e, "ENC"), positive(heads_only_e, "ENC without bodies")
    if heads_only_e > enc_e:
        raise ValueError(f"the ENC without bodies ({heads_only_e}) exceeds the ENC ({enc_e})")
    return math.sqrt(enc_e ** 2 - heads_only_e ** 2)


def body_error(enc_e, heads_only_e, hand_e):
    """The bodies' share of the ENC against the hand value for the sink resistors."""
    return relative(body_share_e(enc_e, heads_only_e), positive(hand_e, "hand body ENC"), BODY_TOLERANCE)


# Sweep bench

# The step per fC at 50 fC against the gain row's slope, and the creep against a
# reading of the 1 fC waveform by windows; each must catch a factor of 2
STEP_TOLERANCE = 0.25
CREEP_TOLERANCE = 0.25
CHARGE_AT_S = 500e-9
CREEP_EARLY_S = (150e-9, 250e-9)
CREEP_LATE_S = (9.9e-6, 10e-6)


def step_error(step_50fc_mv_fc, gain_mv_fc):
    """Step per fC at 50 fC against the least-squares slope over 0.5 to 50 fC."""
    return relative(positive(step_50fc_mv_fc, "step per fC"), positive(gain_mv_fc, "gain"), STEP_TOLERANCE)


def read_waveform(path):
    """Time and value columns that ngspice's wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run make first")
    times, values = [], []
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number_}: not a time and a value: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"{path}:{number_}: not finite: {line.strip()!r}")
        if times and time <= times[-1]:
            raise ValueError(f"{path}:{number_}: time {time:g} does not follow {times[-1]:g}")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path} holds no waveform")
    return times, values


def window_mean(times, values, start, stop):
    """Time average of a waveform over [start, stop], by trapezoids."""
    slack = 1e-9 * (times[-1] - times[0])
    if start < times[0] - slack or stop > times[-1] + slack:
        raise ValueError(f"the waveform from {times[0]:g} to {times[-1]:g} s does not cover "
                         f"{start:g} to {stop:g} s")
    start, stop = max(start, times[0]), min(stop, times[-1])
    grid = [start] + [time for time in times if start < time < stop] + [stop]
    level = [interpolate(times, values, time) for time in grid]
    area = sum((grid[k + 1] - grid[k]) * (level[k + 1] + level[k]) / 2 for k in range(len(grid) - 1))
    return area / (stop - start)


def interpolate(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:g} s lies outside the waveform")
    k = min(max(bisect.bisect_right(times, time) - 1, 0), len(times) - 2)
    share = (time - times[k]) / (times[k + 1] - times[k])
    return values[k] + share * (values[k + 1] - values[k])


def creep_by_windows(times, values):
    """Creep in % from window averages: the baseline before the charge, OUT 150 to
    250 ns after it and OUT 9.9 to 10 us after it."""
    base = window_mean(times, values, times[0], CHARGE_AT_S - 100e-9)
    early = window_mean(times, values, *(CHARGE_AT_S + t for t in CREEP_EARLY_S))
    late = window_mean(times, values, *(CHARGE_AT_S + t for t in CREEP_LATE_S))
    if abs(early - base) <= 1e-9:
        raise ValueError("OUT does not step after the charge")
    return 100 * (late - early) / (early - base)


def creep_error(creep_signed_pct, by_windows_pct):
    """The bench's signed creep against the reading by windows."""
    return relative(number(creep_signed_pct, "creep"), number(by_windows_pct, "creep by windows"),
                    CREEP_TOLERANCE)
