"""Random mismatch against Pelgrom hand values."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest
from layout import spice_lines
from runs import ROOT, printed, run_files

from vantil.cells import build_cell
from vantil.kit import KitError, kit_path
from vantil.sizing.tables import library, run_ngspice

REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"
CASES = Path(__file__).parent / "cases"
CASE_KIT = CASES / "mismatch_kit"

# A sigma of 30 samples scatters by about 13 %, and 1.6 still catches a factor of 2
TOLERANCE = 1.6
PAST = 1.61

# One row for each kind: the kind's cell and its sigma row
ROWS = {
    "mirror": ("mirror_small", "mirror_small_sigma"),
    "pair": ("diffpair_large", "diffpair_large_offset"),
    "mim": ("mimcap_small", "mimcap_small_sigma"),
    "resistor": ("resistor_small", "resistor_small_sigma"),
}
MIRROR_CURRENT = 10e-6

ASSIGNMENT = re.compile(r"(\w+)\s*=(?!=)")
GAUSS = re.compile(r"agauss\s*\([^()]*\)")


class ReportError(RuntimeError):
    """A sign-off report that is missing or cannot be read."""


class MismatchError(AssertionError):
    """A measured sigma that disagrees with its hand value."""


# Kit models

def statements(text):
    """Lower-case SPICE statements with continuations joined and comments dropped."""
    return spice_lines("\n".join(line.split(";", 1)[0] for line in text.lower().splitlines()))


def assignments(text):
    """name = value pairs of a statement, split only outside brackets and quotes."""
    starts = []
    for match in ASSIGNMENT.finditer(text):
        prefix = text[:match.start()]
        depth = prefix.count("{") + prefix.count("(") - prefix.count("}") - prefix.count(")")
        quoted = prefix.count("'") % 2 == 1
        if depth == 0 and not quoted:
            starts.append(match)
    values = {}
    for this, following in zip(starts, starts[1:] + [None]):
        end = following.start() if following else len(text)
        values[this.group(1)] = text[this.end():end].strip()
    return values


def section_lines(text, section):
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text,
                      re.M | re.S | re.I)
    if not match:
        raise KitError(f"model library has no section {section}")
    return match.group(1)


class KitModels:
    """Global parameters and subcircuits that one library section includes."""

    def __init__(self, folder=None, section="tt_mm"):
        folder = Path(folder) if folder else kit_path("libs.tech", "combined",
                                                      what="kit model folder")
        path = folder / "sky130.lib.spice"
        if not path.is_file():
            raise KitError(f"kit model library not found: {path}")
        self.globals, self.subckts, self.cache = {}, {}, {}
        for statement in statements(section_lines(path.read_text(), section)):
            if statement.startswith(".param"):
                self.globals.update(assignments(statement[len(".param"):]))
            elif statement.startswith(".include"):
                included = folder / statement.split()[1].strip("\"'")
                # The cells' devices are all in the continuous models
                if included.parent.name == "continuous":
                    self._read(included)

    def _read(self, path):
        if not path.is_file():
            raise KitError(f"kit model file not found: {path}")
        body = None
        for statement in statements(path.read_text()):
            if statement.startswith(".subckt"):
                name = statement.split()[1]
                body = self.subckts.setdefault(name, [])
                body.append(statement)
            elif statement.startswith(".ends"):
                body = None
            elif body is not None:
                body.append(statement)
            elif statement.startswith(".param"):
                self.globals.update(assignments(statement[len(".param"):]))

    def _local(self, name):
        """Parameters of a subcircuit, with each AGAUSS call made a variable of its own."""
        if name not in self.subckts:
            raise KitError(f"the kit has no subcircuit {name}")
        values = {}
        for statement in self.subckts[name]:
            if statement.startswith(".subckt"):
                values.update(assignments(statement.split(None, 2)[-1]))
            elif statement.startswith(".param"):
                values.update(assignments(statement[len(".param"):]))
            elif statement.startswith("m"):
                # A MOS threshold shift sits on the device line
                shift = assignments(statement).get("delvto")
                if shift:
                    values["delvto"] = shift
        count = 0

        def number(match):
            nonlocal count
            count += 1
            return f"gauss_{count}"
        return {key: GAUSS.sub(number, value) for key, value in values.items()}, count

    def sensitivity(self, subckt, size, target):
        """Value of `target` at zero draw, and its change for one sigma of each draw."""
        local, count = self._local(subckt.lower())
        sizes = {key.lower(): value for key, value in size.items()}
        draws = [{f"gauss_{k}": float(k == drawn) for k in range(1, count + 1)}
                 for drawn in range(count + 1)]
        values = [Scope(self, local, {**sizes, **draw}).value(target) for draw in draws]
        return values[0], [value - values[0] for value in values[1:]]


FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "max": max,
             "min": min, "tanh": math.tanh, "pow": math.pow,
             "agauss": lambda mean, *_: mean, "gauss": lambda mean, *_: mean}


class Scope(dict):
    """Name lookup for eval: draws and sizes, then subcircuit, then global parameters."""

    def __init__(self, models, local, fixed):
        super().__init__()
        self.models, self.local, self.fixed = models, local, fixed
        self.busy = set()

    def __missing__(self, name):
        if name in FUNCTIONS:
            return FUNCTIONS[name]
        if name in self.fixed:
            return self.fixed[name]
        if name in self.local:
            value = self.value(self.local[name], name)
        elif name in self.models.globals:
            if name not in self.models.cache:
                self.models.cache[name] = self.value(self.models.globals[name], name)
            value = self.models.cache[name]
        else:
            raise KitError(f"parameter {name} is not defined in the kit's models")
        self[name] = value
        return value

    def value(self, expression, name="expression"):
        if name in self.busy:
            raise KitError(f"parameter {name} depends on itself")
        self.busy.add(name)
        text = expression.replace("{", "(").replace("}", ")").replace("'", "")
        try:
            result = eval(text, {"__builtins__": {}}, self)
        except KitError:
            raise
        except Exception as error:
            raise KitError(f"cannot evaluate {name} = {expression}: {error}") from error
        finally:
            self.busy.discard(name)
        return float(result)


# Cell devices

@dataclass
class Device:
    name: str
    nets: list
    model: str
    size: dict


def devices(spice):
    found = []
    for line in spice.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ValueError(f"device line without one kit model: {line}")
        at = models[0]
        try:
            size = {key.lower(): float(value)
                    for key, value in (token.split("=") for token in tokens[at + 1:])}
        except ValueError as error:
            raise ValueError(f"unreadable size on device line: {line}") from error
        if not {"w", "l"} <= set(size):
            raise ValueError(f"device line without W and L: {line}")
        found.append(Device(tokens[0], tokens[1:at], tokens[at], size))
    return found


def side(kind, device):
    """A or B for an active device of the matched halves, None for the rest."""
    nets = device.nets
    if kind == "mirror":
        return {"IN": "A", "OUT": "B"}.get(nets[0]) if nets[1] == "IN" else None
    if kind == "pair":
        return {"GA": "A", "GB": "B"}.get(nets[1])
    if kind == "mim":
        return {"A_TOP": "A", "B_TOP": "B"}.get(nets[0])
    groups = {net.split("_")[0] for net in nets[:2]}
    return groups.pop() if groups in ({"A"}, {"B"}) else None


def halves(kind, cell_name, spice=None):
    spice = spice if spice is not None else build_cell(cell_name).spice
    split = {"A": [], "B": []}
    for device in devices(spice):
        if (half := side(kind, device)) is not None:
            split[half].append(device)
    if not split["A"] or not split["B"]:
        raise ValueError(f"{cell_name}: a matched half has no device")
    return split["A"], split["B"]


# Hand values

def sigma(models, device, target):
    base, deltas = models.sensitivity(device.model, device.size, target)
    return base, math.sqrt(sum(delta ** 2 for delta in deltas))


def vth_sigma(models, fingers):
    """Threshold sigma of fingers in parallel, each with its own draw."""
    shares = [sigma(models, finger, "delvto")[1] for finger in fingers]
    return math.sqrt(sum(share ** 2 for share in shares)) / len(shares)


def total_sigma(models, units, target):
    """Sigma of a sum of units, each with its own draws."""
    return math.sqrt(sum(sigma(models, unit, target)[1] ** 2 for unit in units))


def mirror_gm_id(cell_name, spice, reference, work):
    """gm/ID of one reference finger of an NMOS mirror at its design current, OUT at IN."""
    probe = f"@m.xdut.{reference.name.lower()}.m{reference.model}"
    deck = "\n".join([
        f"* {cell_name} operating point",
        f".lib {library()} tt",
        spice,
        "Vdd vdd 0 1.8",
        f"Iin vdd in {MIRROR_CURRENT}",
        f"Xdut in out 0 {cell_name}",
        "Eout out 0 in 0 1",
        ".control",
        "set num_threads=1",
        "op",
        f"let gm_id = {probe}[gm] / {probe}[id]",
        'echo "gm_id = $&gm_id"',
        ".endc",
        ".end", ""])
    return printed(run_ngspice(deck, work), "gm_id")


def hand_value(kind, models, work):
    cell_name = ROWS[kind][0]
    spice = build_cell(cell_name).spice
    side_a, side_b = halves(kind, cell_name, spice)
    if kind in ("mirror", "pair"):
        offset = math.hypot(vth_sigma(models, side_a), vth_sigma(models, side_b))
        print(f"{cell_name}: {len(side_a)} + {len(side_b)} fingers, "
              f"sigma of the threshold difference {offset * 1e3:.3f} mV")
        if kind == "pair":
            return offset * 1e3
        gm_id = mirror_gm_id(cell_name, spice, side_a[0], work)
        print(f"{cell_name}: gm/ID {gm_id:.2f} /V at {MIRROR_CURRENT * 1e6:.0f} uA")
        return gm_id * offset * 100

    # Divide by the bench's own CA, CB or RA, RB, so that routing counts too
    _, log = run_files("mimcap" if kind == "mim" else "resistor")
    size = cell_name.split("_")[1]
    if kind == "mim":
        target, totals = "carea", [printed(log, f"{size}_c{h}_ff") * 1e-15 for h in "ab"]
    else:
        # A strip is a head at each end and a body, as in the kit's subcircuit
        target, totals = "2 * rhead + rbody", [printed(log, f"{size}_r{h}_ohm") for h in "ab"]
    parts = [total_sigma(models, half, target) / total
             for half, total in zip((side_a, side_b), totals)]
    print(f"{cell_name}: {len(side_a)} + {len(side_b)} units, "
          f"relative sigma {parts[0] * 100:.4f} % and {parts[1] * 100:.4f} %")
    return math.hypot(*parts) * 100


# Report

def measured_sigma(row, path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing: run make first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not readable JSON: {error}") from error
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ReportError(f"{path} has no figures")
    key = f"spec.{row}"
    if key not in figures:
        raise ReportError(f"{path} has no figure for row {row}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"row {row} has a figure that is not a number: {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"row {row} has a figure that is no sigma: {value!r}")
    return float(value)


def compare(name, measured, hand, tolerance=TOLERANCE):
    if not (math.isfinite(hand) and hand > 0):
        raise MismatchError(f"{name}: the kit gives no mismatch (hand value {hand})")
    ratio = measured / hand
    print(f"{name}: hand {hand:.4g}, measured {measured:.4g}, ratio {ratio:.3f}")
    if not 1 / tolerance <= ratio <= tolerance:
        raise MismatchError(f"{name}: measured {measured:.4g} is {ratio:.2f} times "
                            f"the hand value {hand:.4g}")
    return ratio


# Tests against the kit and the run

@pytest.fixture(scope="module")
def kit():
    return KitModels()


@pytest.fixture(scope="module")
def hands(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("mismatch_op")
    return {kind: hand_value(kind, kit, work) for kind in ROWS}


@pytest.mark.parametrize("kind", ROWS)
def test_sigma_matches_hand_value(kind, hands):
    row = ROWS[kind][1]
    compare(row, measured_sigma(row), hands[kind])


@pytest.mark.parametrize("factor", [PAST, 1 / PAST])
@pytest.mark.parametrize("kind", ROWS)
def test_sigma_just_past_tolerance_fails(kind, factor, hands):
    with pytest.raises(MismatchError):
        compare(ROWS[kind][1], hands[kind] * factor, hands[kind])


@pytest.mark.parametrize("factor", [1.59, 1 / 1.59])
@pytest.mark.parametrize("kind", ROWS)
def test_sigma_just_inside_tolerance_passes(kind, factor, hands):
    compare(ROWS[kind][1], hands[kind] * factor, hands[kind])


def test_kit_has_mismatch_parameters(kit):
    for name in ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
                 "sw_mm_cmim", "sw_mm_sky130_fd_pr__res_xhigh_po",
                 "sw_mm_sky130_fd_pr__res_generic_po_head", "mc_mm_switch"):
        value = Scope(kit, {}, {}).value(name, "lookup")
        print(f"{name} = {value}")
        assert value > 0


# Broken reports

@pytest.mark.parametrize("kind", ROWS)
def test_missing_report_fails(kind, tmp_path):
    with pytest.raises(ReportError, match="missing"):
        measured_sigma(ROWS[kind][1], tmp_path / "report.json")


@pytest.mark.parametrize("kind", ROWS)
def test_missing_row_fails(kind):
    with pytest.raises(ReportError, match="no figure"):
        measured_sigma(ROWS[kind][1], CASES / "mismatch_report_no_rows.json")


@pytest.mark.parametrize("kind", ROWS)
def test_garbled_figure_fails(kind):
    with pytest.raises(ReportError, match="figure that is"):
        measured_sigma(ROWS[kind][1], CASES / "mismatch_report_garbled.json")


def test_truncated_report_fails():
    with pytest.raises(ReportError, match="JSON"):
        measured_sigma("mirror_small_sigma", CASES / "mismatch_report_truncated.json")


def test_zero_hand_value_fails():
    with pytest.raises(MismatchError, match="no mismatch"):
        compare("probe", 1.0, 0.0)


# Model reading on the case kit

def test_case_capacitor_sensitivity():
    base, deltas = KitModels(CASE_KIT).sensitivity("probe_cap", {"w": 4, "l": 4}, "carea")
    assert base == pytest.approx(32e-15)
    assert deltas == pytest.approx([32e-15 * 0.01 / 4])


def test_case_resistor_draws_are_separate():
    _, deltas = KitModels(CASE_KIT).sensitivity("probe_res", {}, "2 * rhead + rbody")
    assert deltas == pytest.approx([10.0, 20.0])


def test_case_threshold_on_device_line():
    _, deltas = KitModels(CASE_KIT).sensitivity("probe_fet", {"w": 4, "l": 1}, "delvto")
    assert deltas == pytest.approx([0.01 / 2])


def test_case_threshold_averages_fingers():
    kit = KitModels(CASE_KIT)
    finger = Device("XA1", ["DA", "GA", "CS", "VSS"], "probe_fet", {"w": 4, "l": 1})
    assert vth_sigma(kit, [finger] * 4) == pytest.approx(0.01 / 2 / 2)


def test_switch_off_gives_no_mismatch():
    _, deltas = KitModels(CASE_KIT, "tt").sensitivity("probe_cap", {"w": 4, "l": 4}, "carea")
    assert deltas == [0.0]
    with pytest.raises(MismatchError, match="no mismatch"):
        compare("probe", 1.0, math.sqrt(sum(d ** 2 for d in deltas)))


def test_unknown_section_fails():
    with pytest.raises(KitError, match="no section"):
        KitModels(CASE_KIT, "nokit")


def test_missing_model_file_fails():
    with pytest.raises(KitError, match="not found"):
        KitModels(CASE_KIT, "ss_mm")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        KitModels(tmp_path)


def test_unknown_subckt_fails():
    with pytest.raises(KitError, match="no subcircuit"):
        KitModels(CASE_KIT).sensitivity("nokit_cap", {"w": 4, "l": 4}, "carea")


def test_undefined_parameter_fails():
    with pytest.raises(KitError, match="sw_mm_lost"):
        KitModels(CASE_KIT).sensitivity("broken_cap", {"w": 4, "l": 4}, "carea")


def test_garbled_expression_fails():
    with pytest.raises(KitError, match="cannot evaluate"):
        KitModels(CASE_KIT).sensitivity("garbled_cap", {"w": 4, "l": 4}, "carea")


# Netlist reading

PAIR = """.subckt probe DA DB GA GB CS VSS
XD1 DA VSS CS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2
XA1 DA GA CS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2
XB1 DB GB CS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2
.ends probe"""


def test_pair_halves_skip_dummies():
    side_a, side_b = halves("pair", "probe", PAIR)
    assert [d.name for d in side_a] == ["XA1"] and [d.name for d in side_b] == ["XB1"]


def test_half_without_devices_fails():
    with pytest.raises(ValueError, match="no device"):
        halves("pair", "probe", PAIR.replace("XB1 DB GB", "XB1 DB VSS"))


@pytest.mark.parametrize("bad, good", [
    ("L=0.5 W=2\nXB1", "L=0.5 W=x2\nXB1"),
    ("L=0.5 W=2\nXB1", "L=0.5\nXB1"),
    ("XA1 DA GA CS VSS sky130_fd_pr__nfet_01v8", "XA1 DA GA CS VSS nfet"),
])
def test_garbled_netlist_fails(bad, good):
    with pytest.raises(ValueError):
        halves("pair", "probe", PAIR.replace(bad, good, 1))
