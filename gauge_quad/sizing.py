import argparse
import ast
import bisect
import dataclasses
import math
import random
import sys
import tomllib
from pathlib import Path

from . import devices

ROOT = Path(__file__).resolve().parent.parent
CANDIDATES = Path(__file__).resolve().parent / "candidates"
LIMITS = ROOT / "signoff/multiplier.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

FULL_INPUT = 200e-9  # A, the inputs' full scale
INPUT_STEP = 20e-9  # A, the dc bench's step
LOOP = "loop"  # the size of the loop devices in every candidate
KEPT_BACK = 0.2  # share of the offset budget kept back for the error of a 40-sample estimate
SWEEP = (1e3, 1e9, 40)  # Hz, from, to, points a decade


class SizingError(ValueError):
    """A candidate that the sizing cannot read or evaluate."""


# EXPRESSIONS
# Candidates give currents, voltages and weights as arithmetic on names and on a few functions of
# the device table. Anything else, such as attributes, subscripts or strings, is refused.

MAX_POWER = 4
_ALLOWED = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Call, ast.Add, ast.Sub,
            ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


@dataclasses.dataclass(frozen=True)
class Expression:
    text: str
    code: object
    where: str

    @classmethod
    def parse(cls, text, where):
        if isinstance(text, bool) or not isinstance(text, (str, int, float)):
            raise SizingError(f"{where}: {text!r} is not an expression")
        try:
            tree = ast.parse(str(text).strip(), mode="eval")
        except SyntaxError:
            raise SizingError(f"{where}: cannot read {text!r}") from None
        for node in ast.walk(tree):
            if not isinstance(node, _ALLOWED):
                raise SizingError(f"{where}: {text!r} uses {type(node).__name__.lower()}, which a candidate may not")
            if isinstance(node, ast.Call) and (not isinstance(node.func, ast.Name) or node.keywords):
                raise SizingError(f"{where}: {text!r} calls something other than a named function")
            if isinstance(node, ast.Constant) and (isinstance(node.value, bool) or not isinstance(node.value, (int, float))):
                raise SizingError(f"{where}: {text!r} holds a constant that is not a number")
            if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Pow) and not (
                    isinstance(node.right, ast.Constant) and abs(node.right.value) <= MAX_POWER):
                raise SizingError(f"{where}: {text!r} raises to a power other than a number up to {MAX_POWER}")
        return cls(str(text), compile(tree, where, "eval"), where)

    def __call__(self, scope):
        try:
            value = eval(self.code, {"__builtins__": {}}, scope)  # noqa: S307 - parsed to arithmetic above
        except NameError as error:
            raise SizingError(f"{self.where}: {error} in {self.text!r}") from None
        except (ArithmeticError, ValueError, TypeError) as error:
            raise SizingError(f"{self.where}: {self.text!r} cannot be evaluated ({error})") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{self.where}: {self.text!r} gives {value!r}, not a finite number")
        return float(value)


# CANDIDATE

@dataclasses.dataclass(frozen=True)
class Size:
    name: str
    device: str  # 'pmos' or 'nmos'
    width: float  # um, one finger
    length: float  # um
    fingers: int

    @property
    def total_width(self):
        return self.width * self.fingers


@dataclasses.dataclass
class Entry:
    """One branch, stack inequality, offset term, pole or noise source of a candidate."""
    name: str
    fields: dict
    squarers: tuple  # squarers whose input u the entry is evaluated at, empty for a global entry
    count: int = 1  # identical branches, devices or sources that the entry stands for


@dataclasses.dataclass
class Candidate:
    name: str
    path: Path
    bias: dict
    supply_bias: dict
    inputs: dict
    squarer: dict
    sizes: dict
    branches: list
    stacks: list
    offsets: list
    poles: list
    noises: list
    trim: dict = None  # kind ('gate' or 'current'), bits, step, squarers


def _ordered(table, where):
    return {name: Expression.parse(text, f"{where}.{name}") for name, text in table.items()}


def _entries(raw, key, fields, optional=()):
    found = []
    for index, item in enumerate(raw.get(key, [])):
        where = f"{key} {index + 1}"
        if not isinstance(item, dict):
            raise SizingError(f"{where}: not a table")
        name = item.get("name", where)
        where = f"{key} {name!r}"
        unknown = set(item) - set(fields) - set(optional) - {"name", "squarers", "count"}
        if unknown:
            raise SizingError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        missing = [field for field in fields if field not in item]
        if missing:
            raise SizingError(f"{where}: no {', '.join(missing)}")
        squarers = item.get("squarers", [])
        if (not isinstance(squarers, list) or len(set(squarers)) != len(squarers)
                or any(not isinstance(number, int) or isinstance(number, bool) for number in squarers)):
            raise SizingError(f"{where}: squarers must be a list of distinct squarer numbers")
        count = item.get("count", 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizingError(f"{where}: count must be a whole number of at least 1")
        parsed = {}
        for field in list(fields) + [field for field in optional if field in item]:
            value = item[field]
            parsed[field] = value if field in ("kind", "size", "reference", "source", "inside", "carries") else Expression.parse(value, f"{where}.{field}")
        if any(entry.name == name for entry in found):
            raise SizingError(f"{where}: two {key} entries share the name {name!r}")
        found.append(Entry(name, parsed, tuple(squarers), count))
    return found


def _check_loops(poles):
    """A pole marked inside names the entry that closes its loop, which must be a pole of its own
    squarers, carry the same current and not itself lie inside another loop."""
    by_name = {entry.name: entry for entry in poles}
    for entry in poles:
        if entry.fields.get("carries", "output") not in CARRIES:
            raise SizingError(f"pole {entry.name!r}: carries must be one of {', '.join(CARRIES)}, not {entry.fields['carries']!r}")
    for entry in poles:
        if "inside" not in entry.fields:
            continue
        loop = by_name.get(entry.fields["inside"])
        if not isinstance(entry.fields["inside"], str) or loop is None or loop is entry:
            raise SizingError(f"pole {entry.name!r}: inside must name another pole entry, not {entry.fields['inside']!r}")
        if "inside" in loop.fields:
            raise SizingError(f"pole {entry.name!r}: the loop {loop.name!r} lies inside another loop itself")
        if bool(entry.squarers) != bool(loop.squarers) or not set(entry.squarers) <= set(loop.squarers):
            raise SizingError(f"pole {entry.name!r}: its squarers must be among those of the loop {loop.name!r}")
        if entry.fields.get("carries", "output") != loop.fields.get("carries", "output"):
            raise SizingError(f"pole {entry.name!r}: it must carry the same current as the loop {loop.name!r}")


def load(path):
    """Read a candidate from a TOML file, refusing anything it does not know."""
    path = Path(path)
    if not path.is_file() and (CANDIDATES / f"{path}.toml").is_file():
        path = CANDIDATES / f"{path}.toml"
    if not path.is_file():
        raise SizingError(f"no candidate file {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    known = {"name", "bias", "supply_bias", "inputs", "squarer", "sizes", "branch", "stack", "offset", "pole", "noise", "trim"}
    unknown = set(raw) - known
    if unknown:
        raise SizingError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    for needed in ("name", "bias", "supply_bias", "inputs", "sizes", "branch"):
        if needed not in raw:
            raise SizingError(f"{path}: no [{needed}]")

    sizes = {}
    for name, item in raw["sizes"].items():
        try:
            size = Size(name, item["device"], float(item["w"]), float(item["l"]), int(item["fingers"]))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: size {name!r} needs device, w, l and fingers") from None
        if size.device not in ("pmos", "nmos") or size.width <= 0 or size.length <= 0 or size.fingers < 1:
            raise SizingError(f"{path}: size {name!r} is not a device the table holds")
        sizes[name] = size

    branches = _entries(raw, "branch", ("current", "source"))
    for branch in branches:
        if branch.fields["source"] not in sizes:
            raise SizingError(f"branch {branch.name!r}: its current source {branch.fields['source']!r} is not a size of the candidate")
    offsets = _entries(raw, "offset", ("kind",), ("size", "reference", "current", "reference_current", "weight", "value", "dv"))
    needs = {"device": ("size", "current", "weight"), "pair": ("size", "reference", "current", "weight"),
             "mean": ("value",), "drain": ("size", "current", "weight", "dv")}
    for term in offsets:
        kind = term.fields["kind"]
        if kind not in needs:
            raise SizingError(f"offset {term.name!r}: unknown kind {kind!r}; known: {', '.join(needs)}")
        missing = [field for field in needs[kind] if field not in term.fields]
        if missing:
            raise SizingError(f"offset {term.name!r}: a {kind} term needs {', '.join(missing)}")
        for field in ("size", "reference"):
            if field in term.fields and term.fields[field] not in sizes:
                raise SizingError(f"offset {term.name!r}: {term.fields[field]!r} is not a size of the candidate")
    taken = {"ix", "iy", "drive", "vdd", "ut", "temp", "pi", "u", "sqrt", "log", "exp", "abs", "min", "max", "well",
             "vgs", "vsg", "vth", "gm", "gms", "gm_id", "n", "cgg", "gds", "vdsat"} | set(sizes)
    for section in ("bias", "supply_bias", "inputs", "squarer"):
        clash = sorted(set(raw.get(section, {})) & taken)
        if clash:
            raise SizingError(f"{path}: [{section}] names {', '.join(clash)}, which the sizing or a size already uses")
    unknown = sorted(set(raw.get("supply_bias", {})) - set(raw["bias"]))
    if unknown:
        raise SizingError(f"{path}: [supply_bias] names {', '.join(unknown)}, which [bias] does not hold")
    candidate = Candidate(
        raw["name"], path, _ordered(raw["bias"], "bias"), _ordered(raw.get("supply_bias", {}), "supply_bias"),
        _ordered(raw["inputs"], "inputs"), _ordered(raw.get("squarer", {}), "squarer"), sizes, branches,
        _entries(raw, "stack", ("need", "have")), offsets, _entries(raw, "pole", ("g", "c"), ("inside", "carries")),
        _entries(raw, "noise", ("size", "current", "gain")))
    _check_loops(candidate.poles)
    if "ib" not in candidate.bias:
        raise SizingError(f"{path}: [bias] has no ib")
    if "trim" in raw:
        trim = raw["trim"]
        if set(trim) != {"kind", "bits", "step", "squarers"} or trim["kind"] not in ("gate", "current"):
            raise SizingError(f"{path}: [trim] needs kind ('gate' or 'current'), bits, step and squarers, and nothing else")
        if not isinstance(trim["bits"], int) or isinstance(trim["bits"], bool) or not 1 <= trim["bits"] <= 12:
            raise SizingError(f"{path}: [trim] bits must be a whole number from 1 to 12")
        candidate.trim = dict(trim, step=Expression.parse(trim["step"], "trim.step"))
    return candidate


# OPERATING POINTS

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def ut(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


def corners():
    """The multiplier's corners, as its locked limits file gives them."""
    return {item["name"]: Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]))
            for item in devices.corners()}


def limits():
    """The multiplier's rows by name, as its locked limits file gives them."""
    if not LIMITS.is_file():
        raise SizingError(f"the limits file {LIMITS} is missing")
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}


class Point:
    """Every name of a candidate evaluated at one corner and one pair of inputs."""

    def __init__(self, candidate, table, corner, ix=0.0, iy=0.0, supply=False, bias=None, scale=None, below=1.0, drive=0.0):
        self.candidate, self.table, self.corner = candidate, table, corner
        self.ix, self.iy = ix, iy
        self.scale = scale or {}  # squarer: factor on its i4, as a trim code sets it
        self.below = below  # how far under the table's lowest current a square a device may run
        # drive is the driven input's current of a distortion run, and zero everywhere else
        scope = {"ix": ix, "iy": iy, "drive": drive, "vdd": corner.vdd, "ut": corner.ut, "temp": corner.temp, "pi": math.pi}
        scope.update(self._functions())
        scope.update(candidate.sizes)
        # At the supply bias each name of [supply_bias] takes the place of its [bias] entry, and
        # every later bias entry is worked out again from it. A value in bias does the same.
        bias = bias or {}
        unknown = sorted(set(bias) - set(candidate.bias))
        if unknown:
            raise SizingError(f"{candidate.name}: [bias] holds no {', '.join(unknown)}")
        for name, expression in candidate.bias.items():
            if name in bias:
                scope[name] = float(bias[name])
                continue
            scope[name] = (candidate.supply_bias[name] if supply and name in candidate.supply_bias else expression)(scope)
        for name, expression in candidate.inputs.items():
            scope[name] = expression(scope)
        self.scope = scope
        self._squarers = {}

    def _device(self, size, current, what):
        if not isinstance(size, Size):
            raise SizingError(f"{what}() takes a size of the candidate first, not {size!r}")
        if not current > 0:
            raise SizingError(f"{what}({size.name}, ...) at a current of {current!r} A; a device needs a positive current")
        try:
            if self.below != 1:
                return self.table.point(size.device, self.corner.name, size.total_width, size.length, current, below=self.below)
            return self.table.point(size.device, self.corner.name, size.total_width, size.length, current)
        except devices.TableError as error:
            raise SizingError(f"{what}({size.name}, {current:.3g}): {error}") from None

    def _functions(self):
        def quantity(field):
            return lambda size, current: getattr(self._device(size, current, field), field)

        functions = {field: quantity(field) for field in ("vgs", "vth", "gm", "gm_id", "n", "cgg", "gds", "vdsat")}
        functions.update({
            "vsg": quantity("vgs"),
            "gms": lambda size, current: self._device(size, current, "gms").gm * self._device(size, current, "gms").n,
            "well": lambda area, perimeter, volts=0.0: devices.well_capacitance(area, perimeter, volts),
            "sqrt": math.sqrt, "log": math.log, "exp": math.exp, "abs": abs, "min": min, "max": max,
        })
        return functions

    def squarer(self, number):
        """The scope of one squarer: each input named with the squarer's number, such as u3 or
        sign3, is seen there without it, as u or sign. A trim's factor on i4 is applied where i4 is
        worked out, so every later name follows it."""
        if number not in self._squarers:
            self._squarers[number] = self._squarer_scope(number)
        return self._squarers[number]

    def output(self, number):
        """i4 of one squarer, without the names that follow it."""
        if number in self._squarers:
            return self._squarers[number]["i4"]
        return self._squarer_scope(number, until="i4")["i4"]

    def _squarer_scope(self, number, until=None):
        name = f"u{number}"
        if name not in self.scope:
            raise SizingError(f"the candidate has no input {name} for squarer {number}")
        if until is not None and until not in self.candidate.squarer:
            raise SizingError(f"[squarer] defines no {until}")
        own = {key[:-len(str(number))]: self.scope[key] for key in self.candidate.inputs
               if key.endswith(str(number)) and key[:-len(str(number))].isidentifier()}
        scope = dict(self.scope, **own)
        for key, expression in self.candidate.squarer.items():
            scope[key] = expression(scope)
            if key == "i4":
                scope[key] *= self.scale.get(number, 1.0)
            if key == until:
                break
        return scope

    def each(self, entry):
        """(label, scope) for every squarer the entry names, or once for a global entry."""
        if not entry.squarers:
            return [(entry.name, self.scope)]
        return [(f"{entry.name} (squarer {number})", self.squarer(number)) for number in entry.squarers]


def grid(step=INPUT_STEP):
    count = round(FULL_INPUT / step)
    values = [n * step for n in range(-count, count + 1)]
    return [(ix, iy) for ix in values for iy in values]


# SUPPLY

@dataclasses.dataclass
class Supply:
    corner: str
    ib: str  # which bias: 'ib' or 'supply'
    worst: float  # A
    at: tuple  # (ix, iy) of the worst
    zero: float  # A, at Ix = Iy = 0
    branches: dict  # name: A at the worst input


def supply(candidate, table, corner, budgeted=False, inputs=None):
    """Sum of every branch from vdd, greatest over the input grid, and at zero input."""
    best, zero = None, None
    for ix, iy in inputs or grid():
        point = Point(candidate, table, corner, ix, iy, supply=budgeted)
        currents = {}
        for branch in candidate.branches:
            for label, scope in point.each(branch):
                current = branch.fields["current"](scope)
                if current < 0:
                    raise SizingError(f"branch {label!r} would carry {current * 1e9:.1f} nA at Ix = {ix * 1e9:.0f} nA, "
                                      f"Iy = {iy * 1e9:.0f} nA; no branch may carry a negative current")
                currents[label] = current * branch.count
        total = sum(currents.values())
        if ix == 0 and iy == 0:
            zero = total
        if best is None or total > best[0]:
            best = (total, (ix, iy), currents)
    if zero is None:
        raise SizingError("the supply is summed over inputs that leave out Ix = Iy = 0")
    return Supply(corner.name, "supply" if budgeted else "ib", best[0], best[1], zero, best[2])


# STACK

@dataclasses.dataclass
class Margin:
    name: str
    corner: str
    at: tuple
    have: float  # V
    need: float  # V

    @property
    def margin(self):
        return self.have - self.need


def stacks(candidate, table, corner_list, inputs=None):
    """The least margin of every stack inequality over the corners and the input grid."""
    worst = {}
    for corner in corner_list:
        for ix, iy in inputs or grid(FULL_INPUT / 2):
            point = Point(candidate, table, corner, ix, iy)
            for entry in candidate.stacks:
                for label, scope in point.each(entry):
                    found = Margin(label, corner.name, (ix, iy), entry.fields["have"](scope), entry.fields["need"](scope))
                    if label not in worst or found.margin < worst[label].margin:
                        worst[label] = found
    return list(worst.values())


# OFFSET

@dataclasses.dataclass
class Term:
    name: str
    kind: str
    weight: float  # A per unit of relative error, or 1 for a mean term
    sigma: float  # A at one sigma, 0 for a mean term
    mean: float  # A
    size: str = ""
    current: float = 0.0  # A through the device
    count: int = 1  # independent terms alike, each of this sigma; a mean is already the sum of them
    squarer: int = 0  # the squarer the term belongs to, 0 for one outside the squarers
    threshold: float = 0.0  # A at one sigma from threshold mismatch alone; the rest is current factor


@dataclasses.dataclass
class Offset:
    corner: str
    terms: list
    mean: float
    sigma: float

    @property
    def figure(self):
        return abs(self.mean) + 3 * self.sigma


def _relative_sigma(point, size, current):
    """One sigma of a device's current error, (threshold part, current-factor part)."""
    device = point._device(size, current, "mismatch")
    mismatch = devices.mismatch(size.device)
    vth = mismatch.sigma_vth(size.total_width, size.length, size.fingers)
    beta = mismatch.sigma_beta(size.total_width, size.length, size.fingers)
    return device.gm_id * vth, beta


def offset(candidate, table, corner):
    """Every term of the output offset at zero input, with its weight."""
    point = Point(candidate, table, corner)
    terms = []
    for entry in candidate.offsets:
        fields, kind = entry.fields, entry.fields["kind"]
        for (label, scope), number in zip(point.each(entry), entry.squarers or (0,)):
            if kind == "mean":
                terms.append(Term(label, kind, 1.0, 0.0, entry.count * fields["value"](scope), count=entry.count))
                continue
            size = candidate.sizes[fields["size"]]
            current, weight = fields["current"](scope), fields["weight"](scope)
            if kind == "drain":
                device = point._device(size, current, "drain")
                terms.append(Term(label, kind, weight, 0.0, entry.count * weight * device.gds / current * fields["dv"](scope),
                                  size.name, current, entry.count))
                continue
            threshold, beta = _relative_sigma(point, size, current)
            if kind == "pair":
                reference = candidate.sizes[fields["reference"]]
                reference_current = fields["reference_current"](scope) if "reference_current" in fields else current
                other_threshold, other_beta = _relative_sigma(point, reference, reference_current)
                threshold, beta = math.hypot(threshold, other_threshold), math.hypot(beta, other_beta)
            terms.append(Term(label, kind, weight, abs(weight) * math.hypot(threshold, beta), 0.0, size.name, current,
                              entry.count, number, abs(weight) * threshold))
    if not terms:
        raise SizingError(f"{candidate.name}: the candidate lists no offset term")
    return Offset(corner.name, terms, sum(term.mean for term in terms),
                  math.sqrt(sum(term.count * term.sigma ** 2 for term in terms)))


# TWO-PATH RESPONSE
# Each path is a cascade of first-order lags, one a [[pole]] entry. An entry that others name as
# inside closes a loop over them: its g/c is the loop's unity-gain frequency, and the loop passes
# 1/(1 + s/wu * (1 + s/p1) * (1 + s/p2) ...), which falls to a plain lag when nothing is inside.

CARRIES = ("input", "output")  # the current a pole's node carries: the squarer's input, or its i4


@dataclasses.dataclass(frozen=True)
class Lag:
    name: str
    frequency: float  # Hz, the pole, or the unity-gain frequency of the loop the entry closes
    inside: tuple = ()  # Hz, the poles inside that loop
    carries: str = "output"

    def __call__(self, frequency):
        shape = math.prod(1 + 1j * frequency / pole for pole in self.inside)
        return 1 / (1 + 1j * frequency / self.frequency * shape)


@dataclasses.dataclass
class Response:
    case: str
    corner: str
    gain: float  # low-frequency |H|
    bandwidth: float  # Hz, where |H| first falls 3 dB below its low-frequency value
    peaking: float  # dB, greatest rise above the low-frequency value
    paths: dict  # squarer: its lags
    gains: dict  # squarer: its low-frequency gain, negative for the path subtracted


CASES = {  # input driven, other input, squarer on the sum, squarer on the driven input alone
    "ix, iy = +200 nA": ("ix", FULL_INPUT, 3, 1),
    "ix, iy = -200 nA": ("ix", -FULL_INPUT, 3, 1),
    "iy, ix = +200 nA": ("iy", FULL_INPUT, 3, 2),
    "iy, ix = -200 nA": ("iy", -FULL_INPUT, 3, 2),
}


def _path(candidate, point, number):
    """The lags of one squarer's path at a point: its own entries and the global ones."""
    frequencies = {}
    for entry in candidate.poles:
        if entry.squarers and number not in entry.squarers:
            continue
        scope = point.squarer(number) if entry.squarers else point.scope
        conductance, capacitance = entry.fields["g"](scope), entry.fields["c"](scope)
        if conductance <= 0 or capacitance <= 0:
            raise SizingError(f"pole {entry.name!r}: g and c must be positive")
        frequencies[entry.name] = conductance / (2 * math.pi * capacitance)
    lags = []
    for entry in candidate.poles:
        if entry.name in frequencies and "inside" not in entry.fields:
            inside = tuple(frequencies[other.name] for other in candidate.poles
                           if other.fields.get("inside") == entry.name and other.name in frequencies)
            lags.append(Lag(entry.name, frequencies[entry.name], inside, entry.fields.get("carries", "output")))
    return lags


def _slope(candidate, table, corner, number, ix, iy):
    """d(i4)/du of one squarer, by a central difference of 1 nA."""
    values = []
    for step in (-1e-9, 1e-9):
        point = Point(candidate, table, corner, ix, iy)
        scope = dict(point.scope)
        if f"u{number}" not in scope:
            raise SizingError(f"the candidate has no input u{number} for squarer {number}")
        scope[f"u{number}"] += step
        point.scope = scope
        if "i4" not in candidate.squarer:
            raise SizingError("[squarer] defines no i4, the squarer's output current")
        values.append(point.squarer(number)["i4"])
    return (values[1] - values[0]) / 2e-9


def response(candidate, table, corner, case):
    """The response to one input, with the other held, as the difference of its two paths."""
    if case not in CASES:
        raise SizingError(f"unknown case {case!r}; known: {', '.join(CASES)}")
    driven, other, summed, alone = CASES[case]
    ix, iy = (0.0, other) if driven == "ix" else (other, 0.0)
    point = Point(candidate, table, corner, ix, iy)
    gains = {summed: _slope(candidate, table, corner, summed, ix, iy), alone: -_slope(candidate, table, corner, alone, ix, iy)}
    paths = {number: _path(candidate, point, number) for number in gains}
    if not paths[summed] or not paths[alone]:
        raise SizingError(f"{candidate.name}: no pole is given for squarer {summed} or {alone}")

    def h(frequency):
        return sum(gain * math.prod(lag(frequency) for lag in paths[number]) for number, gain in gains.items())

    low = abs(h(SWEEP[0] / 10))
    if low == 0:
        raise SizingError(f"{case}: the two paths cancel at low frequency")
    start, stop, density = SWEEP
    frequencies = [start * 10 ** (n / density) for n in range(int(density * math.log10(stop / start)) + 1)]
    ratios = [abs(h(frequency)) / low for frequency in frequencies]
    bandwidth = math.inf
    for (f1, r1), (f2, r2) in zip(zip(frequencies, ratios), zip(frequencies[1:], ratios[1:])):
        if r2 < 1 / math.sqrt(2) <= r1:
            share = (math.log(r1) - math.log(1 / math.sqrt(2))) / (math.log(r1) - math.log(r2))
            bandwidth = f1 * (f2 / f1) ** share
            break
    peaking = max(0.0, 20 * math.log10(max(ratios)))
    return Response(case, corner.name, low, bandwidth, peaking, paths, gains)


# DISTORTION
# One input is driven with a sine while the other is held. Each path runs the lags that carry the
# squarer's input first, then its static law, then the lags that carry its output. A node's
# conductance is the gm of the device that passes the node's own current, so the pole of each lag is
# taken at the current that its output stands for at that instant, not at its input. Each lag then
# distorts by itself, as a diode-connected node does, and the two paths do not cancel what one of
# them adds. The paths are integrated with a fixed step from rest at the first input, and the
# harmonics are taken over the last whole periods.

THD_FREQUENCY = 50e3  # Hz
THD_HARMONICS = range(2, 10)
THD_STEPS = 128  # steps a period
THD_PERIODS = 6  # periods run, the last THD_KEPT of them analysed
THD_KEPT = 2
THD_LEVELS = 25  # input levels at which the law and the poles are worked out, over the whole swing
THD_BIASES = (160e-9, 240e-9)  # A, the reference's range, with the other input at -200 nA
# At ib = 160 nA and the trims at 0, I4 of squarer 3 falls near 4 nA, under the table's lowest
# current a square for the loop devices, so the devices are taken in weak inversion down to a tenth of it.
THD_BELOW = 10
MAX_PARTS = 10000  # parts of a step that a loop may take


@dataclasses.dataclass
class Distortion:
    corner: str
    case: str
    ib: float  # A
    code: int  # every trim code, or -1 with no trim
    thd: float  # %
    harmonics: list  # A, amplitude of the output at 1 to 9 times the drive frequency
    ideal: float  # A, amplitude of the ideal product at this ib


def trim_scale(candidate, point, corner, code):
    """Factor on i4 of each trimmed squarer at a code, every trimmed squarer at the same code.

    A gate-offset code puts (code - mid) steps on the gate of M1, which moves I4 as exp(dV/(n UT))
    with n of M1 at the held input. A current code adds (code - mid) steps of I4."""
    if not candidate.trim or code is None:
        return {}
    codes = 2 ** candidate.trim["bits"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < codes:
        raise SizingError(f"trim code {code!r} is outside 0 to {codes - 1}")
    step = candidate.trim["step"](point.scope)
    scale = {}
    for number in candidate.trim["squarers"]:
        if candidate.trim["kind"] == "gate":
            n = point._device(candidate.sizes[LOOP], point.squarer(number)["i1"], "trim").n
            scale[number] = math.exp((code - codes // 2) * step / (n * corner.ut))
        else:
            scale[number] = 1 + (code - codes // 2) * step
        if not scale[number] > 0:
            raise SizingError(f"trim code {code} leaves squarer {number} no output")
    return scale


class _Rate:
    """The rate of a lag in rad/s as a function of its output, from its pole at each input level.

    The output of a lag that carries the input is a level. The output of one that carries i4 is
    taken back to its level through the squarer's law (level_of)."""

    def __init__(self, levels, frequencies, level_of=None):
        self.first, self.spacing = levels[0], levels[1] - levels[0]
        self.rates = [2 * math.pi * frequency for frequency in frequencies]
        self.fastest = max(self.rates)
        self.level_of = level_of

    def __call__(self, value):
        if self.level_of is not None:
            value = self.level_of(value)
        position = min(max((value - self.first) / self.spacing, 0.0), len(self.rates) - 1.0)
        index = min(int(position), len(self.rates) - 2)
        share = position - index
        return self.rates[index] + share * (self.rates[index + 1] - self.rates[index])


def _level_of(levels, outputs, number):
    """The level at which a squarer's law gives an output, between the levels where it was worked out."""
    rising = all(b > a for a, b in zip(outputs, outputs[1:]))
    if not rising and not all(b < a for a, b in zip(outputs, outputs[1:])):
        raise SizingError(f"the law of squarer {number} is not monotonic over the swing, so a lag on its output has no level")
    keys, values = (outputs, levels) if rising else (outputs[::-1], levels[::-1])

    def level(output):
        index = min(max(bisect.bisect_right(keys, output) - 1, 0), len(keys) - 2)
        share = (output - keys[index]) / (keys[index + 1] - keys[index])
        return values[index] + share * (values[index + 1] - values[index])

    return level


def _law(levels, outputs, level):
    """A squarer's output at any level, by the parabola through the three nearest levels worked out."""
    spacing = levels[1] - levels[0]
    index = min(max(round((level - levels[0]) / spacing), 1), len(levels) - 2)
    x = (level - levels[index]) / spacing
    low, middle, high = outputs[index - 1:index + 2]
    return middle + x * (high - low) / 2 + x * x * (high - 2 * middle + low) / 2


def _lag_step(value, before, after, rate, step):
    """A first-order lag over one step, exact for a fixed rate and an input that moves linearly over it."""
    decay = math.exp(-rate * step)
    return after + (value - before) * decay - (after - before) * (1 - decay) / (rate * step)


def _run_lag(signal, rates, step):
    """Samples of one lag for the samples of its input. rates holds the entry's _Rate and, for a loop,
    one for each lag inside it.

    A plain lag takes each step at the mean of the rates at its output before and after the step,
    the second found by a first try at the first rate. A loop is taken by fourth-order Runge-Kutta in
    as many parts as its fastest rate needs. Its states are the integrator's output and then each
    lag inside it, each at the rate of its own value."""
    if len(rates) == 1:
        rate = rates[0]
        out = [signal[0]]
        for before, after in zip(signal, signal[1:]):
            first = rate(out[-1])
            trial = _lag_step(out[-1], before, after, first, step)
            out.append(_lag_step(out[-1], before, after, (first + rate(trial)) / 2, step))
        return out
    fastest = max(rate.fastest for rate in rates)
    parts = max(1, math.ceil(fastest * step / 0.5))
    if parts > MAX_PARTS:
        raise SizingError(f"a loop of {fastest / (2 * math.pi):.3g} Hz is too fast for a step of {step:.3g} s")
    part = step / parts
    states = [signal[0]] * len(rates)
    out = [signal[0]]
    for before, after in zip(signal, signal[1:]):

        def slope(values, time):
            drive = before + time / step * (after - before)
            found = [rates[0](values[0]) * (drive - values[-1])]
            for index in range(1, len(values)):
                found.append(rates[index](values[index]) * (values[index - 1] - values[index]))
            return found

        for count in range(parts):
            time = count * part
            k1 = slope(states, time)
            k2 = slope([x + part / 2 * k for x, k in zip(states, k1)], time + part / 2)
            k3 = slope([x + part / 2 * k for x, k in zip(states, k2)], time + part / 2)
            k4 = slope([x + part * k for x, k in zip(states, k3)], time + part)
            states = [x + part / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(states, k1, k2, k3, k4)]
        out.append(states[-1])
    return out


def _run_path(drive, levels, outputs, lags, number, step):
    """Samples of a path's output for the samples of the driven input. outputs holds the squarer's
    law at each level, and lags the path's lags at each level."""
    on_output = any(lag.carries == "output" for lag in lags[0])
    level_of = _level_of(levels, outputs, number) if on_output else None
    signal = list(drive)
    for carries in CARRIES:
        if carries == "output":
            signal = [_law(levels, outputs, level) for level in signal]
        read = level_of if carries == "output" else None
        for index, lag in enumerate(lags[0]):
            if lag.carries != carries:
                continue
            rates = [_Rate(levels, [found[index].frequency for found in lags], read)]
            rates += [_Rate(levels, [found[index].inside[inner] for found in lags], read) for inner in range(len(lag.inside))]
            signal = _run_lag(signal, rates, step)
    return signal


def harmonics(samples, steps, count=9):
    """Amplitudes at 1 to count times the fundamental of samples that span whole periods of steps each."""
    if not samples or len(samples) % steps:
        raise SizingError(f"{len(samples)} samples are not whole periods of {steps}")
    if any(not math.isfinite(value) for value in samples):
        raise SizingError("the output is not finite")
    found = []
    for harmonic in range(1, count + 1):
        total = sum(value * complex(math.cos(2 * math.pi * harmonic * n / steps), -math.sin(2 * math.pi * harmonic * n / steps))
                    for n, value in enumerate(samples))
        found.append(2 * abs(total) / len(samples))
    return found


def distortion(candidate, table, corner, driven="ix", other=FULL_INPUT, ib=None, code=None,
               frequency=THD_FREQUENCY, amplitude=FULL_INPUT):
    """THD of the output in %, with harmonics 2 to 9 over the fundamental, for a sine of the given
    amplitude on one input, the other held, at a bias ib and with every trim at one code."""
    if driven not in ("ix", "iy"):
        raise SizingError(f"the driven input must be ix or iy, not {driven!r}")
    if not (frequency > 0 and amplitude > 0):
        raise SizingError(f"a drive of {amplitude!r} A at {frequency!r} Hz; both must be positive")
    summed, alone = 3, (1 if driven == "ix" else 2)
    bias = {"ib": ib} if ib is not None else {}

    def inputs(level):
        return (level, other) if driven == "ix" else (other, level)

    held = Point(candidate, table, corner, *inputs(0.0), bias=bias, below=THD_BELOW)
    scale = trim_scale(candidate, held, corner, code)
    levels = [amplitude * (2 * k / (THD_LEVELS - 1) - 1) for k in range(THD_LEVELS)]
    outputs, worked = {summed: [], alone: []}, {summed: [], alone: []}
    for level in levels:
        point = Point(candidate, table, corner, *inputs(level), bias=bias, scale=scale, below=THD_BELOW, drive=level)
        for number in (summed, alone):
            outputs[number].append(point.output(number))
            worked[number].append(_path(candidate, point, number))
    for number in (summed, alone):
        if not worked[number][0]:
            raise SizingError(f"{candidate.name}: no pole is given for squarer {number}")

    step = 1 / (frequency * THD_STEPS)
    drive = [amplitude * math.sin(2 * math.pi * n / THD_STEPS) for n in range(THD_STEPS * THD_PERIODS)]
    output = [0.0] * len(drive)
    for number, sign in ((summed, 1), (alone, -1)):
        path = _run_path(drive, levels, outputs[number], worked[number], number, step)
        output = [value + sign * sample for value, sample in zip(output, path)]
    found = harmonics(output[-THD_KEPT * THD_STEPS:], THD_STEPS)
    if found[0] <= 0:
        raise SizingError(f"{corner.name}: the output has no fundamental")
    thd = 100 * math.sqrt(sum(found[k - 1] ** 2 for k in THD_HARMONICS)) / found[0]
    other_name = "iy" if driven == "ix" else "ix"
    case = f"{driven}, {other_name} = {other * 1e9:+.0f} nA"
    return Distortion(corner.name, case, held.scope["ib"], -1 if code is None else code, thd, found,
                      amplitude * abs(other) / (2 * held.scope["ib"]))


# NOISE

@dataclasses.dataclass
class Noise:
    corner: str
    at: tuple
    density: float  # A/sqrt(Hz)
    sources: dict  # name: A^2/Hz at the output


def noise(candidate, table, corner, ix=0.0, iy=0.0):
    """Output noise current at 10 kHz, the frequency of the table's flicker figure: each source's
    drain noise density times its gain to the output, squared."""
    point = Point(candidate, table, corner, ix, iy)
    sources = {}
    for entry in candidate.noises:
        size = candidate.sizes[entry.fields["size"]] if entry.fields["size"] in candidate.sizes else None
        if size is None:
            raise SizingError(f"noise {entry.name!r}: {entry.fields['size']!r} is not a size of the candidate")
        for label, scope in point.each(entry):
            current, gain = entry.fields["current"](scope), entry.fields["gain"](scope)
            device = point._device(size, current, "noise")
            sources[label] = entry.count * gain ** 2 * (device.noise_white + device.noise_flicker)
    if not sources:
        raise SizingError(f"{candidate.name}: the candidate lists no noise source")
    return Noise(corner.name, (ix, iy), math.sqrt(sum(sources.values())), sources)


# MIRROR LENGTHS
# Every noise source of a size other than the loop devices is a mirror or a copy, whose length is
# chosen so that its flicker noise at 10 kHz stays within its white noise.

@dataclasses.dataclass
class Length:
    name: str
    size: str
    corner: str
    current: float  # A, the greatest over zero and full input
    needed: float  # um, or None when no length of the table suffices
    drawn: float  # um
    ratio: float  # flicker over white noise at the drawn length

    @property
    def short(self):
        return self.needed is None or self.drawn < self.needed * (1 - devices.EDGE)


def flicker_lengths(candidate, table, corner_list):
    """For each noise entry on a size other than the loop devices, the shortest length of the table
    that holds its flicker noise at 10 kHz within its white noise, at the corner where it is longest."""
    found = []
    for entry in candidate.noises:
        if entry.fields["size"] == LOOP:
            continue
        size = candidate.sizes.get(entry.fields["size"])
        if size is None:
            raise SizingError(f"noise {entry.name!r}: {entry.fields['size']!r} is not a size of the candidate")
        lengths = []
        for corner in corner_list:
            current = max(entry.fields["current"](scope) for ix, iy in ((0.0, 0.0), (FULL_INPUT, FULL_INPUT))
                          for _, scope in Point(candidate, table, corner, ix, iy).each(entry))
            if not current > 0:
                raise SizingError(f"noise {entry.name!r}: a device needs a positive current, not {current!r} A")
            try:
                needed = table.flicker_length(size.device, corner.name, size.total_width, current)
                drawn = table.point(size.device, corner.name, size.total_width, size.length, current)
            except devices.TableError as error:
                raise SizingError(f"noise {entry.name!r}: {error}") from None
            lengths.append(Length(entry.name, size.name, corner.name, current, needed, size.length,
                                  drawn.noise_flicker / drawn.noise_white))
        found.append(worst(lengths, lambda item: math.inf if item.needed is None else item.needed))
    return found


# THE BOUND

@dataclasses.dataclass
class Bound:
    corner: str
    terms: int
    weight: float  # A
    area: float  # um^2 of a loop device sized for its share of the offset budget
    pole_per_ua: float  # Hz per uA of the loop device's current


def bound(candidate, table, corner, budget=None):
    """Pole per uA of the heaviest loop device (of the size named LOOP), its area set by an equal
    share of the offset budget.

    The share is the budget at 3 sigma, less what is kept back, split evenly over every random term.
    The threshold part alone is counted, which in weak inversion outweighs the current factor."""
    found = offset(candidate, table, corner)
    random = [term for term in found.terms if term.sigma > 0]
    loop = [term for term in random if term.kind == "device" and term.size == LOOP]
    if not loop:
        raise SizingError(f"{candidate.name}: no offset term of kind device on the size {LOOP!r}, so no loop device to size")
    budget = budget if budget is not None else _offset_limit() * (1 - KEPT_BACK)
    number = sum(term.count for term in random)
    share = budget / 3 / math.sqrt(number)
    heaviest = max(loop, key=lambda term: (abs(term.weight), term.name))
    size = candidate.sizes[heaviest.size]
    operating = Point(candidate, table, corner)._device(size, heaviest.current, "bound")
    unit = devices.mismatch(size.device).sigma_vth(1.0, 1.0)  # V of a 1 um by 1 um device
    needed = share / abs(heaviest.weight) / operating.gm_id
    area = (unit / needed) ** 2
    per_area = operating.cgg / (size.total_width * size.length)
    pole = operating.gm_id * 1e-6 / (2 * math.pi * per_area * area)
    return Bound(corner.name, number, heaviest.weight, area, pole)


# TRIMS
# A gate-offset trim adds a voltage in the gate lead of a loop device, so its correction goes as
# 1/(n UT) with temperature, as the threshold part of the error does. A current trim adds a fixed
# share of current, which holds the current-factor part instead. Either is found at 27 C and held.

TRIM_TEMPERATURE = 27.0  # C


@dataclasses.dataclass
class Trim:
    squarer: int
    threshold: float  # one sigma of the squarer's gain error from threshold mismatch, at 27 C
    beta: float  # one sigma from current-factor mismatch
    step: float  # relative gain a code step, at 27 C
    span: float  # sigmas that the codes reach on either side
    residual: float  # one sigma of the gain error at the corner, with the codes held


def _squarer_errors(candidate, table, corner):
    """Per squarer, one sigma of its gain error in its threshold and current-factor parts."""
    found = offset(candidate, table, corner)
    point = Point(candidate, table, corner)
    errors = {}
    for term in found.terms:
        if term.squarer and term.sigma:
            pedestal = point.squarer(term.squarer)["i4"]
            threshold, beta = errors.get(term.squarer, (0.0, 0.0))
            errors[term.squarer] = (math.hypot(threshold, math.sqrt(term.count) * term.threshold / pedestal),
                                    math.hypot(beta, math.sqrt(term.count) * math.sqrt(term.sigma ** 2 - term.threshold ** 2) / pedestal))
    return errors


def trims(candidate, table, corner):
    """The trim of each squarer: its span in sigmas and the gain error left at the corner."""
    if not candidate.trim:
        raise SizingError(f"{candidate.name}: the candidate has no [trim]")
    every = corners()
    if "tt" not in every:
        raise SizingError("the limits file has no tt corner to trim at")
    trimmed = dataclasses.replace(every["tt"], temp=TRIM_TEMPERATURE)
    base = _squarer_errors(candidate, table, trimmed)
    point = Point(candidate, table, trimmed)
    step = candidate.trim["step"](point.scope)
    ratio = (TRIM_TEMPERATURE + 273.15) / (corner.temp + 273.15)
    found = []
    for number in candidate.trim["squarers"]:
        if number not in base:
            raise SizingError(f"{candidate.name}: squarer {number} has no random offset term to trim")
        threshold, beta = base[number]
        n = point._device(candidate.sizes[LOOP], point.squarer(number)["i1"], "trim").n
        relative = step / (n * trimmed.ut) if candidate.trim["kind"] == "gate" else step
        codes = 2 ** (candidate.trim["bits"] - 1) - 0.5
        drift = beta * (1 - ratio) if candidate.trim["kind"] == "gate" else threshold * (ratio - 1)
        residual = math.hypot(drift, relative / math.sqrt(12))
        found.append(Trim(number, threshold, beta, relative, codes * relative / math.hypot(threshold, beta), residual))
    return found


def nonlinearity_samples(candidate, table, corner, samples=300, seed=1, trimmed=True):
    """Nonlinearity of each drawn sample, in % of the peak-to-peak product, from mismatch alone.

    Each sample draws the threshold and current-factor parts of every squarer's gain error, trims
    them at 27 C to whole codes within range (when trimmed), and holds the codes at the corner. The
    output error over the dc grid is then the sum of each squarer's gain error times its I4."""
    draw = random.Random(seed)
    base = _squarer_errors(candidate, table, dataclasses.replace(corners()["tt"], temp=TRIM_TEMPERATURE))
    ratio = (TRIM_TEMPERATURE + 273.15) / (corner.temp + 273.15)
    trim = {item.squarer: item for item in trims(candidate, table, corner)} if trimmed else {}
    codes = 2 ** (candidate.trim["bits"] - 1) if candidate.trim else 0
    gate = bool(candidate.trim) and candidate.trim["kind"] == "gate"
    points = [Point(candidate, table, corner, ix, iy) for ix, iy in grid()]
    products = [point.ix * point.iy / (2 * point.scope["ib"]) for point in points]
    span = max(products) - min(products)
    outputs = [{number: point.squarer(number)["i4"] for number in base} for point in points]
    signs = {number: points[0].squarer(number).get("sign", 1 if number == 3 else -1) for number in base}
    figures = []
    for _ in range(samples):
        errors = {}
        for number, (threshold, beta) in base.items():
            part_threshold, part_beta = draw.gauss(0, threshold), draw.gauss(0, beta)
            error = part_threshold * ratio + part_beta
            if number in trim:
                code = max(-codes, min(codes - 1, round(-(part_threshold + part_beta) / trim[number].step)))
                error += code * trim[number].step * (ratio if gate else 1)
            errors[number] = error
        worst_error = max(abs(sum(signs[number] * errors[number] * output[number] for number in errors)) for output in outputs)
        figures.append(100 * worst_error / span)
    return figures


def nonlinearity(candidate, table, corner, samples=300, seed=1, trimmed=True):
    """Nonlinearity over mismatch, |mean| + 3 sigma of the drawn samples, in %."""
    figures = nonlinearity_samples(candidate, table, corner, samples, seed, trimmed)
    mean = sum(figures) / len(figures)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in figures) / (len(figures) - 1))
    return abs(mean) + 3 * sigma


def ic_margin(candidate, table, ib=160e-9):
    """IC at a low reference current, against the 1.1 times 2 * ib peak input of squarer 3."""
    point = Point(candidate, table, corners()["tt"])
    scope = dict(point.scope)
    for name, expression in candidate.bias.items():
        scope[name] = ib if name == "ib" else expression(scope)
    if "ic" not in scope:
        raise SizingError(f"{candidate.name}: [bias] has no ic")
    return scope["ic"], 1.1 * 2 * FULL_INPUT


# REPORT

def _offset_limit():
    row = limits().get("output_offset")
    if row is None or "max" not in row:
        raise SizingError("the limits file has no output_offset row with a max")
    return row["max"] * 1e-9


def worst(items, key):
    """The item with the greatest key; ties go to the greatest name, so the order never matters."""
    items = list(items)
    if not items:
        raise SizingError("nothing to pick a worst from")
    fields = ("corner", "name", "case", "at", "ib", "code")
    return max(items, key=lambda item: (key(item), *(str(getattr(item, field, "")) for field in fields)))


@dataclasses.dataclass
class Figure:
    row: str
    value: float  # in the row's unit
    unit: str
    limit: str  # 'max 3.0' or 'min 1.0'
    met: bool
    where: str
    lines: list  # the figure's own terms, one a line


def judge(value, minimum=None, maximum=None):
    """True when value lies within the bounds that are given."""
    if minimum is None and maximum is None:
        raise SizingError("a row needs a min or a max")
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def _point(at):
    return f"Ix = {at[0] * 1e9:.0f} nA, Iy = {at[1] * 1e9:.0f} nA"


def _distortion_figure(row, runs, low, high, limit):
    loudest = worst(runs, lambda item: item.thd)
    lines = []
    for corner in sorted({item.corner for item in runs}):
        own = worst((item for item in runs if item.corner == corner), lambda item: item.thd)
        lines.append(f"{corner:8s} {own.thd:6.2f} % at {own.case}, ib = {own.ib * 1e9:.0f} nA, codes at {own.code}, "
                     f"fundamental {own.harmonics[0] * 1e9:.1f} nA of the ideal {own.ideal * 1e9:.1f} nA")
    return Figure(row, loudest.thd, "%", limit, judge(loudest.thd, low, high),
                  f"{loudest.corner}, {loudest.case}, ib = {loudest.ib * 1e9:.0f} nA, codes at {loudest.code}", lines)


def figures(candidate, table=None, corner_names=None):
    """Every figure of a candidate, each judged against its row of the specification."""
    table = table or devices.load()
    rows = limits()
    every = corners()
    if corner_names is not None:
        unknown = [name for name in corner_names if name not in every]
        if unknown:
            raise SizingError(f"unknown corner {', '.join(unknown)}; known: {', '.join(every)}")
        every = {name: every[name] for name in corner_names}

    def bounds(name):
        if name not in rows or not ({"min", "max"} & set(rows[name])):
            raise SizingError(f"the limits file has no bound for the row {name}")
        return rows[name].get("min"), rows[name].get("max")

    found = []

    # SUPPLY
    low, high = bounds("supply_current")
    sums = [supply(candidate, table, corner, budgeted) for corner in every.values() for budgeted in (False, True)]
    at_ib = worst((item for item in sums if item.ib == "ib"), lambda item: item.worst)
    budgeted = worst((item for item in sums if item.ib == "supply"), lambda item: item.worst)
    lines = [f"{at_ib.worst * 1e6:.3f} uA at ib ({at_ib.corner}, {_point(at_ib.at)}), "
             f"{at_ib.zero * 1e6:.3f} uA at zero input"]
    lines += [f"{name:40s} {current * 1e9:8.1f} nA" for name, current in sorted(budgeted.branches.items(), key=lambda item: -item[1])]
    found.append(Figure("supply_current", budgeted.worst * 1e6, "uA", f"max {high}",
                        judge(budgeted.worst * 1e6, low, high), f"{budgeted.corner}, {_point(budgeted.at)}, supply bias", lines))

    # OFFSET
    limit = _offset_limit()
    budget = limit * (1 - KEPT_BACK)
    offsets = [offset(candidate, table, corner) for name, corner in every.items() if name in rows["output_offset"].get("corners", every)]
    if not offsets:
        raise SizingError("no corner of the offset row is among the corners asked for")
    heaviest = worst(offsets, lambda item: item.figure)
    lines = [f"mean {heaviest.mean * 1e9:+.3f} nA, sigma {heaviest.sigma * 1e9:.3f} nA over "
             f"{sum(term.count for term in heaviest.terms)} terms, "
             f"budget {budget * 1e9:.2f} nA after {KEPT_BACK:.0%} kept back"]
    for term in sorted(heaviest.terms, key=lambda term: (-max(term.sigma, abs(term.mean)), term.name)):
        share = (f"sigma {term.sigma * 1e9:.3f} nA" + (f" each of {term.count}" if term.count > 1 else "")
                 if term.kind in ("device", "pair") else f"mean {term.mean * 1e9:+.3f} nA")
        weight = f"weight {term.weight * 1e9:8.1f} nA" if term.kind != "mean" else " " * 18
        lines.append(f"{term.name:48s} {term.kind:6s} {weight}  {share}")
    found.append(Figure("output_offset", heaviest.figure * 1e9, "nA", f"max {budget * 1e9:.2f} (row {limit * 1e9:.0f})",
                        heaviest.figure <= budget, heaviest.corner, lines))

    # STACK
    margins = stacks(candidate, table, list(every.values()))
    if not margins:
        raise SizingError(f"{candidate.name}: the candidate lists no stack inequality")
    least = worst(margins, lambda item: -item.margin)
    lines = [f"{item.name:40s} {item.margin * 1e3:7.1f} mV at {item.corner}, {_point(item.at)} "
             f"(have {item.have:.3f} V, need {item.need:.3f} V)" for item in sorted(margins, key=lambda item: (item.margin, item.name))]
    found.append(Figure("stack", least.margin * 1e3, "mV", "min 0", least.margin >= 0,
                        f"{least.name}, {least.corner}, {_point(least.at)}", lines))

    # BANDWIDTH AND PEAKING
    # A candidate of fewer than three squarers is judged on the cases that its inputs hold.
    cases = [case for case, (driven, other, summed, alone) in CASES.items()
             if f"u{summed}" in candidate.inputs and f"u{alone}" in candidate.inputs]
    if not cases:
        raise SizingError(f"{candidate.name}: no case of the two-path response has both its squarers among the inputs")
    responses = [response(candidate, table, corner, case) for corner in every.values() for case in cases]
    lines = [f"cases left out, for want of their squarers' inputs: {case}" for case in CASES if case not in cases]
    lines += [f"{item.corner:8s} {item.case:18s} gain {item.gain:.3f}  f-3dB {item.bandwidth / 1e6:8.3f} MHz  "
              f"peaking {item.peaking:5.2f} dB" for item in responses]
    low, high = bounds("bandwidth")
    slowest = worst(responses, lambda item: -item.bandwidth)
    found.append(Figure("bandwidth", slowest.bandwidth / 1e6, "MHz", f"min {low}", judge(slowest.bandwidth / 1e6, low, high),
                        f"{slowest.corner}, {slowest.case}", lines))
    low, high = bounds("peaking")
    peaked = worst(responses, lambda item: item.peaking)
    found.append(Figure("peaking", peaked.peaking, "dB", f"max {high}", judge(peaked.peaking, low, high),
                        f"{peaked.corner}, {peaked.case}", []))

    # DISTORTION
    # Every trim code at its middle, where the model finds them, and at both ends of its range.
    if candidate.trim:
        low, high = bounds("thd")
        middle, top = 2 ** (candidate.trim["bits"] - 1), 2 ** candidate.trim["bits"] - 1
        driven = [CASES[case][0] for case in cases if CASES[case][1] > 0]
        runs = [distortion(candidate, table, corner, name, FULL_INPUT, code=code)
                for corner in every.values() for name in driven for code in (middle, 0, top)]
        found.append(_distortion_figure("thd", runs, low, high, f"max {high}"))
        runs = [distortion(candidate, table, corner, name, -FULL_INPUT, ib=ib, code=code)
                for corner in every.values() for name in driven for ib in THD_BIASES for code in (middle, 0, top)]
        found.append(_distortion_figure("thd_ib", runs, low, high, f"max {high} (own row)"))

    # NOISE
    low, high = bounds("output_noise")
    densities = [noise(candidate, table, corner, ix, iy) for corner in every.values() for ix, iy in ((0.0, 0.0), (FULL_INPUT, FULL_INPUT))]
    loudest = worst(densities, lambda item: item.density)
    lines = [f"{name:40s} {math.sqrt(value) * 1e12:8.3f} pA/rtHz" for name, value in sorted(loudest.sources.items(), key=lambda item: -item[1])]
    lengths = flicker_lengths(candidate, table, list(every.values()))
    lines.append(f"mirror lengths for flicker within white noise at 10 kHz: {sum(item.short for item in lengths)} of "
                 f"{len(lengths)} too short")
    for item in lengths:
        needed = "more than the table holds" if item.needed is None else f"{item.needed:g} um"
        lines.append(f"{item.name:40s} {item.size:12s} L {item.drawn:g} um, needs {needed} at {item.current * 1e9:.0f} nA "
                     f"({item.corner}), flicker {item.ratio:.2f} of white as drawn{'  SHORT' if item.short else ''}")
    found.append(Figure("output_noise", loudest.density * 1e12, "pA/rtHz", f"max {high} (stretch)",
                        judge(loudest.density * 1e12, low, high), f"{loudest.corner}, {_point(loudest.at)}", lines))

    # NONLINEARITY OVER MISMATCH AND THE TRIMS
    if candidate.trim:
        low, high = bounds("nonlinearity")
        spread = {name: (nonlinearity(candidate, table, every[name]), nonlinearity(candidate, table, every[name], trimmed=False))
                  for name in every if name in rows["output_offset"].get("corners", every)}
        name = max(spread, key=lambda key: (spread[key][0], key))
        lines = [f"{key:8s} {trimmed:6.2f} % trimmed, {untrimmed:6.2f} % untrimmed" for key, (trimmed, untrimmed) in spread.items()]
        for key in spread:
            for item in trims(candidate, table, every[key]):
                lines.append(f"{key:8s} squarer {item.squarer}: gain error {math.hypot(item.threshold, item.beta) * 100:.3f} % "
                             f"({item.threshold * 100:.3f} % threshold), step {item.step * 100:.3f} %, span "
                             f"{item.span:.1f} sigma, left {item.residual * 100:.3f} %")
        found.append(Figure("nonlinearity_mc", spread[name][0], "%", f"max {high} (own row)", judge(spread[name][0], low, high),
                            f"{name}, mean + 3 sigma of 300 drawn samples", lines))

    # IC MARGIN
    ic, needed = ic_margin(candidate, table)
    found.append(Figure("ic_at_160na", ic * 1e9, "nA", f"min {needed * 1e9:.0f}", ic >= needed, "ib = 160 nA",
                        ["IC must carry squarer 3's peak input of 400 nA with a tenth to spare"]))

    # BOUND
    poles = [bound(candidate, table, corner) for name, corner in every.items() if name in rows["output_offset"].get("corners", every)]
    tightest = worst(poles, lambda item: -item.pole_per_ua)
    lines = [f"{tightest.terms} random terms share the budget, heaviest weight {tightest.weight * 1e9:.0f} nA, "
             f"loop device of {tightest.area:.0f} um^2"]
    found.append(Figure("bound", tightest.pole_per_ua / 1e6, "MHz/uA", "none", True, tightest.corner, lines))
    return found


def report(candidate, table=None, out=sys.stdout):
    """Every figure beside its row of the specification, with the worst corner of each."""
    lines = [f"{candidate.name} ({candidate.path.name})"]
    for figure in figures(candidate, table):
        verdict = "" if figure.row == "bound" else ("met" if figure.met else "MISSED")
        lines.append(f"{figure.row:15s} {figure.value:9.3f} {figure.unit:8s} {figure.limit:22s} {verdict:6s} worst at {figure.where}")
        lines += [f"    {line}" for line in figure.lines]
    out.write("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gauge_quad.sizing",
                                     description="Supply, offset, stack, two-path response, distortion, noise and the bound of a candidate.")
    parser.add_argument("candidate", help="a candidate TOML file, or the name of one in gauge_quad/candidates")
    args = parser.parse_args(argv)
    try:
        report(load(args.candidate))
    except (SizingError, devices.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
