"""Input-device sizing of the CSA for the least ENC."""

import csv
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..kit import KitError
from ..passives import kit_parameters
from ..rules import FET_WIDTH, GRID
from .enc import K_B, Q_E, enc_electrons
from .tables import HEADER, OUT as TABLES

RESULT = Path("design") / "csa_sizing.json"
GENERATOR = "vantil/sizing/csa.py (python -m vantil size); do not edit"
TEMPERATURES = (-40, 27, 85)
PROCESSES = ("tt", "ss", "ff")
T0 = 27.0
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
FINGER_W_UM = 10.0


class SizingError(RuntimeError):
    """A table that cannot be read, or a search with no candidate left."""


def kit_low_res_factor(folder=None):
    """Bias current at the kit's low-resistance corner over its nominal value."""
    sheets = {}
    for corner in ("nom", "low"):
        values = kit_parameters("res", corner, folder)
        if SHEET not in values:
            raise KitError(f"parameter {SHEET} not found in the kit's {corner} resistor file")
        sheets[corner] = values[SHEET]
    if not all(math.isfinite(v) and v > 0 for v in sheets.values()):
        raise KitError(f"{SHEET} must be a positive number at both corners, got {sheets}")
    return sheets["nom"] / sheets["low"]


@dataclass(frozen=True)
class Plan:
    """Fixed parts of the CSA around the input pair, at 27 C."""
    tau_s: float = 1e-6
    c_det_f: float = 2e-12
    c_f_f: float = 100e-15
    c_wiring_f: float = 0.1e-12
    vdd_v: float = 1.8
    vref_v: float = 0.50              # proportional to absolute temperature
    tail_min_v: float = 0.25
    current_limit_ua: float = 250.0
    res_tc_per_k: float = -2.47e-3    # res_xhigh_po, sets the bias current's drift
    low_res_factor: float = field(default_factory=kit_low_res_factor)   # from the kit
    fold_ua: float = 8.0              # each folded branch
    bias_ua: float = 20.0
    misc_ua: float = 4.0              # VREF, level shift and reset
    sink_l_um: float = 2.0
    sink_density_ua_um: float = 1.0
    sink_drop_v: float = 0.25         # across each degeneration resistor
    load_l_um: float = 2.0
    load_density_ua_um: float = 0.5
    vref_current_ua: float = 2.0
    vref_filter_ohm: float = 150e6
    vref_filter_f: float = 8e-12
    leak_a: float = 100e-12           # reset output and power-on switch, shot noise


@dataclass
class Candidate:
    w_um: float
    l_um: float
    id_ua: float
    enc_e: float = math.inf
    terms: dict = field(default_factory=dict)


# Tables

def read_table(path):
    """Rows of a device table, after checking its generator line."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"device table not found: {path} (run make tables)")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise SizingError(f"{path} does not start with the table generator's line")
    rows = []
    for number, row in enumerate(csv.DictReader(lines[1:]), start=3):
        try:
            values = {k: (v if k == "process" else float(v)) for k, v in row.items()}
        except (TypeError, ValueError) as error:
            raise SizingError(f"{path}:{number}: unreadable value ({error})") from error
        for key, value in values.items():
            if key != "process" and not math.isfinite(value):
                raise SizingError(f"{path}:{number}: {key} is {row[key]}, not a finite number")
        rows.append(values)
    if not rows:
        raise SizingError(f"{path} holds no rows")
    return rows


class Device:
    """Table lookups of one device kind, interpolated in log current density."""

    def __init__(self, dc_rows, noise_rows):
        self.dc = dc_rows
        self.noise = noise_rows
        keys = [k for k in noise_rows[0] if k.startswith("en_")]
        if not keys:
            raise SizingError("noise table has no spectrum columns")
        self.keys = keys
        self.freqs = np.array([float(k[3:]) for k in keys])

    def _select(self, rows, process, temp, length):
        chosen = [r for r in rows if r["process"] == process and r["temp_c"] == temp
                  and r["l_um"] == length]
        if len(chosen) < 2:
            raise SizingError(f"no table rows at {process}, {temp} C, L = {length} um")
        return sorted(chosen, key=lambda r: r["id_ua_per_um"])

    def _interp(self, rows, density, names):
        x = np.log([r["id_ua_per_um"] for r in rows])
        if not x[0] <= math.log(density) <= x[-1]:
            raise SizingError(f"current density {density:.4g} uA/um is outside the table")
        return [float(np.exp(np.interp(math.log(density), x, np.log([r[n] for r in rows]))))
                for n in names]

    def op(self, process, temp, length, width, current_ua):
        """vgs, gm and cgg of a device of this width and current."""
        rows = self._select(self.dc, process, temp, length)
        w0 = rows[0]["w_um"]
        vgs, gm, cgg = self._interp(rows, current_ua / width, ("vgs_v", "gm_s", "cgg_f"))
        return vgs, gm * width / w0, cgg * width / w0

    def spectrum(self, temp, length, width, current_ua):
        """Input-referred voltage noise density (V^2/Hz) as a function of f."""
        rows = self._select(self.noise, "tt", temp, length)
        w0 = rows[0]["w_um"]
        values = np.array(self._interp(rows, current_ua / width, self.keys)) ** 2 * w0 / width
        log_f, log_v = np.log(self.freqs), np.log(values)
        low_slope = (log_v[1] - log_v[0]) / (log_f[1] - log_f[0])

        def density(f):
            lf = np.log(np.asarray(f, dtype=float))
            inside = np.interp(lf, log_f, log_v)
            below = log_v[0] + low_slope * (lf - log_f[0])
            return np.exp(np.where(lf < log_f[0], below, inside))
        return density

    def gm(self, temp, length, width, current_ua):
        rows = self._select(self.noise, "tt", temp, length)
        w0 = rows[0]["w_um"]
        return self._interp(rows, current_ua / width, ("gm_s",))[0] * width / w0


def load_devices(folder=TABLES):
    folder = Path(folder)
    return {kind: Device(read_table(folder / f"{kind}_01v8_dc.csv"),
                         read_table(folder / f"{kind}_01v8_noise.csv"))
            for kind in ("pfet", "nfet")}


# Plan arithmetic

def current_scale(plan, temp):
    """Bias current at temp over its 27 C value: T over R of res_xhigh_po."""
    kelvin = (temp + 273.15) / (T0 + 273.15)
    return kelvin / (1 + plan.res_tc_per_k * (temp - T0))


def vref(plan, temp):
    return plan.vref_v * (temp + 273.15) / (T0 + 273.15)


def supply_ua(plan, id_ua):
    return 2 * id_ua + 2 * plan.fold_ua + plan.bias_ua + plan.misc_ua


def budget_ok(plan, id_ua):
    """The supply current at 85 C with low resistance stays within the limit."""
    hot = supply_ua(plan, id_ua) * current_scale(plan, 85) * plan.low_res_factor
    return hot <= plan.current_limit_ua


def headroom(plan, pfet, w_um, l_um, id_ua):
    """Tail headroom VDD - VREF - VSG at the nine process and temperature points."""
    out = {}
    for process in PROCESSES:
        for temp in TEMPERATURES:
            vsg, _, _ = pfet.op(process, temp, l_um, w_um, id_ua * current_scale(plan, temp))
            out[f"{process},{temp}"] = plan.vdd_v - vref(plan, temp) - vsg
    return out


def headroom_ok(plan, window):
    """Every point is a finite voltage of at least the tail minimum."""
    if not window:
        raise SizingError("the headroom window holds no points")
    return all(math.isfinite(v) and v >= plan.tail_min_v for v in window.values())


def pair_fingers(w_um, finger_w_um=FINGER_W_UM):
    """Fingers in each row of each device when diff_pair draws a device of total width w_um.

    diff_pair draws two rows, ABBA over BAAB, so a device is 2 x fingers x the
    finger width, with an even finger count of at least 2.
    """
    if not (math.isfinite(w_um) and math.isfinite(finger_w_um)):
        raise SizingError(f"pair width {w_um} um or finger width {finger_w_um} um is not a number")
    finger_nm = finger_w_um * 1000
    if round(finger_nm) < FET_WIDTH.value:
        raise SizingError(f"finger width {finger_w_um} um is below rule {FET_WIDTH.name} "
                          f"({FET_WIDTH.value} nm)")
    if abs(finger_nm - round(finger_nm)) > 1e-6 or round(finger_nm) % GRID:
        raise SizingError(f"finger width {finger_w_um} um is off the {GRID} nm grid")
    per_row = w_um / (2 * finger_w_um)
    if abs(per_row - round(per_row)) > 1e-9:
        raise SizingError(f"W = {w_um} um is not a whole number of {finger_w_um} um fingers "
                          f"in two rows")
    per_row = round(per_row)
    if per_row < 2 or per_row % 2:
        raise SizingError(f"W = {w_um} um needs {per_row} fingers per row, and diff_pair "
                          f"draws an even count of at least 2")
    return per_row


def noise_terms(plan, devices, w_um, l_um, id_ua, temp):
    """ENC of each noise source alone, in electrons, at temp (27 or 85 C)."""
    pfet, nfet = devices["pfet"], devices["nfet"]
    scale = current_scale(plan, temp)
    kt4 = 4 * K_B * (temp + 273.15)
    i_pair = id_ua * scale
    _, gm1, cgg = pfet.op("tt", temp, l_um, w_um, i_pair)
    c_total = plan.c_det_f + plan.c_f_f + plan.c_wiring_f + cgg
    pair = pfet.spectrum(temp, l_um, w_um, i_pair)

    # Degenerated sinks: each carries its pair half and its folded branch
    # The sink and its resistor are drawn once, for the 27 C current. Their
    # density and the resistor's value follow the temperature.
    i_sink_27 = id_ua + plan.fold_ua
    w_sink = i_sink_27 / plan.sink_density_ua_um
    i_sink = i_sink_27 * scale
    gm_sink = nfet.gm(temp, plan.sink_l_um, w_sink, i_sink)
    sink = nfet.spectrum(temp, plan.sink_l_um, w_sink, i_sink)
    r_sink = plan.sink_drop_v / (i_sink_27 * 1e-6) * (1 + plan.res_tc_per_k * (temp - T0))

    def sinks(f):
        current = (gm_sink ** 2 * sink(f) + gm_sink ** 2 * kt4 * r_sink) / (1 + gm_sink * r_sink) ** 2
        return 2 * current / gm1 ** 2

    # Load mirror of the folded branches, drawn for 27 C
    w_load = plan.fold_ua / plan.load_density_ua_um
    i_load = plan.fold_ua * scale
    gm_load = pfet.gm(temp, plan.load_l_um, w_load, i_load)
    load = pfet.spectrum(temp, plan.load_l_um, w_load, i_load)

    def loads(f):
        return 2 * gm_load ** 2 * load(f) / gm1 ** 2

    # VREF and its filter, in series with M2's gate
    r_vref = vref(plan, temp) / (plan.vref_current_ua * scale * 1e-6)
    corner = 1 / (2 * math.pi * plan.vref_filter_ohm * plan.vref_filter_f)

    def reference(f):
        return kt4 * (r_vref + plan.vref_filter_ohm) / (1 + (np.asarray(f) / corner) ** 2)

    def white(f):
        return np.minimum(pair(f), pair(np.full_like(np.asarray(f, float), 1e8)))

    tau = plan.tau_s
    terms = {
        "input pair, white": enc_electrons(tau, c_total, series=lambda f: 2 * white(f)),
        "input pair, 1/f": enc_electrons(tau, c_total, series=lambda f: 2 * (pair(f) - white(f))),
        "degenerated sinks": enc_electrons(tau, c_total, series=sinks),
        "load mirror": enc_electrons(tau, c_total, series=loads),
        "VREF and its filter": enc_electrons(tau, c_total, series=reference),
        "reset and switch leakage": enc_electrons(tau, c_total, parallel=2 * Q_E * plan.leak_a),
    }
    terms["total"] = enc_electrons(
        tau, c_total, parallel=2 * Q_E * plan.leak_a,
        series=lambda f: 2 * pair(f) + sinks(f) + loads(f) + reference(f))
    op = {"gm_s": gm1, "cgg_f": cgg, "c_total_f": c_total, "id_ua": i_pair,
          "sink_w_um": w_sink, "sink_ua_per_um": i_sink / w_sink, "sink_ohm": r_sink,
          "load_w_um": w_load, "load_ua_per_um": i_load / w_load, "vref_v": vref(plan, temp)}
    return terms, op


def pick(candidates):
    """The candidate of least ENC; on a tie, the one of least current."""
    if not candidates:
        raise SizingError("no candidate meets the current budget and the headroom")
    return min(candidates, key=lambda c: (c.enc_e, c.id_ua, c.w_um, c.l_um))


def search(plan, devices, widths, lengths, currents, log=print):
    """Every candidate that meets the budget and the headroom, with its 27 C ENC.

    Every width must be one that diff_pair can draw, and every candidate within
    the budget must lie inside the tables.
    """
    for w_um in widths:
        pair_fingers(w_um)
    kept = []
    for l_um in lengths:
        for id_ua in currents:
            if not budget_ok(plan, id_ua):
                continue
            for w_um in widths:
                try:
                    window = headroom(plan, devices["pfet"], w_um, l_um, id_ua)
                    if not headroom_ok(plan, window):
                        continue
                    terms, _ = noise_terms(plan, devices, w_um, l_um, id_ua, 27)
                except SizingError as error:
                    raise SizingError(f"candidate W = {w_um} um, L = {l_um} um, "
                                      f"ID = {id_ua} uA: {error}") from error
                kept.append(Candidate(w_um, l_um, id_ua, terms["total"], terms))
        log(f"size: L = {l_um} um, {len(kept)} candidates kept so far")
    return kept


def pair_record(best):
    """The chosen device in diff_pair's terms: two rows, fingers per row per device."""
    per_row = pair_fingers(best.w_um)
    return {"w_um": best.w_um, "l_um": best.l_um, "id_ua": best.id_ua,
            "finger_w_um": FINGER_W_UM, "rows": 2, "fingers_per_row": per_row,
            "fingers_per_device": 2 * per_row, "fingers_per_pair": 4 * per_row,
            "w_per_pair_um": 2 * best.w_um}


def size(plan=None, folder=TABLES, log=print):
    if plan is None:
        plan = Plan()
    devices = load_devices(folder)
    widths = [float(w) for w in range(40, 801, 40)]
    lengths = sorted({r["l_um"] for r in devices["pfet"].noise})
    currents = [float(i) for i in range(10, 81, 5)]
    kept = search(plan, devices, widths, lengths, currents, log)
    best = pick(kept)
    log(f"size: W = {best.w_um} um, L = {best.l_um} um, ID = {best.id_ua} uA, "
        f"ENC {best.enc_e:.1f} e- at 27 C")
    result = {"generator": GENERATOR, "plan": asdict(plan),
              "input_pair": pair_record(best),
              "enc_e": {}, "operating_point": {}, "current_ua": {}}
    for temp in (27, 85):
        terms, op = noise_terms(plan, devices, best.w_um, best.l_um, best.id_ua, temp)
        result["enc_e"][str(temp)] = {k: round(v, 2) for k, v in terms.items()}
        result["operating_point"][str(temp)] = {k: float(f"{v:.5g}") for k, v in op.items()}
    for name, scale in (("27", 1.0), ("85", current_scale(plan, 85)),
                        ("85 low R", current_scale(plan, 85) * plan.low_res_factor)):
        result["current_ua"][name] = {
            "input pair tail": round(2 * best.id_ua * scale, 2),
            "folded branches": round(2 * plan.fold_ua * scale, 2),
            "bias cell": round(plan.bias_ua * scale, 2),
            "VREF, level shift and reset": round(plan.misc_ua * scale, 2),
            "total": round(supply_ua(plan, best.id_ua) * scale, 2)}
    window = headroom(plan, devices["pfet"], best.w_um, best.l_um, best.id_ua)
    result["tail_headroom_v"] = {k: round(v, 4) for k, v in window.items()}

    # Record the best of each length, which shows why the pick has its length
    result["best_by_length"] = {}
    for l_um in lengths:
        choice = pick([c for c in kept if c.l_um == l_um])
        result["best_by_length"][f"{l_um:g}"] = {
            "w_um": choice.w_um, "id_ua": choice.id_ua, "enc_e": round(choice.enc_e, 2),
            "input pair, white": round(choice.terms["input pair, white"], 2),
            "input pair, 1/f": round(choice.terms["input pair, 1/f"], 2)}

    # Record the "input width quartered" fault's ENC, which the ENC row cannot catch
    quarter = {}
    for temp in (27, 85):
        terms, op = noise_terms(plan, devices, best.w_um / 4, best.l_um, best.id_ua, temp)
        quarter[str(temp)] = {"total": round(terms["total"], 2),
                              "gm_s": float(f"{op['gm_s']:.5g}"),
                              "c_total_f": float(f"{op['c_total_f']:.5g}")}
    result["width_quartered"] = {"w_um": best.w_um / 4, "enc_e": quarter}
    log(f"size: ENC {result['enc_e']['85']['total']:.1f} e- at 85 C, "
        f"least headroom {min(window.values()):.3f} V")
    return result


def main(argv):
    try:
        result = size()
    except (SizingError, KitError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(result, indent=2) + "\n")
    print(f"size: wrote {RESULT}")
    return 0
