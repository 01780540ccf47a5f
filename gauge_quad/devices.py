import bisect
import csv
import dataclasses
import functools
import math
import re
import tomllib
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
TABLE = Path(__file__).resolve().parent / "devices.csv"
LIMITS = ROOT / "signoff/multiplier.limits.toml"

COLUMNS = ("device", "corner", "temp", "l_um", "w_um", "current_per_square", "vgs", "vth", "gm_id", "n",
           "cgg_per_area", "gds_id", "vdsat", "noise_white", "noise_flicker_wl")
NAMES = ("device", "corner")
QUANTITIES = ("vgs", "vth", "gm_id", "n", "cgg_per_area", "gds_id", "vdsat", "white_per_ampere", "noise_flicker_wl")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Relative slack on the table's edges, so that a length or density given as a rounded decimal still counts as inside.
EDGE = 1e-9


class TableError(ValueError):
    """A device table, corner list or kit file that cannot be read, or a point outside the table."""


def corners():
    """The corners of the multiplier, as the [[corner]] tables of signoff/multiplier.limits.toml."""
    try:
        text = LIMITS.read_text()
    except OSError as error:
        raise TableError(f"cannot read the corners from {LIMITS}: {error}") from None
    try:
        found = tomllib.loads(text).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{LIMITS} is not valid TOML: {error}") from None
    if not found:
        raise TableError(f"{LIMITS} has no [[corner]] entries")
    for corner in found:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise TableError(f"a corner in {LIMITS} lacks {', '.join(missing)}: {corner}")
    return found


@dataclasses.dataclass
class Point:
    """One device at one operating point, in SI units and magnitudes."""

    vgs: float  # V
    vth: float  # V, at 100 nA per square
    gm: float  # S
    gm_id: float  # 1/V
    n: float
    cgg: float  # F
    gds: float  # S
    vdsat: float  # V, where the current reaches 95 % of its value at 0.6 V drain
    noise_white: float  # A^2/Hz
    noise_flicker: float  # A^2/Hz at 10 kHz


class Table:
    """Device characteristics on a grid of length and drain current per square, one grid for each device and corner."""

    def __init__(self, grids, path, temps=None):
        self.grids = grids  # (device, corner) -> (lengths, densities, {quantity: rows over length of values over density})
        self.path = path
        self.temps = temps or {}  # (device, corner) -> C

    @property
    def devices(self):
        return sorted({device for device, _ in self.grids})

    @property
    def corners(self):
        return sorted({corner for _, corner in self.grids})

    def point(self, device, corner, w, l, current, below=1.0):
        """The device of total width w and length l (um) carrying current (A) at the corner.

        corner is a corner name or a corner table from corners(). Values are interpolated linearly in
        log(current per square) and log(L) between the table's points, and nothing outside the table is
        extrapolated, except that below > 1 lets the current per square fall that many times under the
        table's lowest. There the device is taken in weak inversion: every quantity per ampere or per
        area keeps its value at the lowest row, and vgs falls by n UT ln of the shortfall."""
        if isinstance(corner, dict):
            corner = corner.get("name")
        if device not in self.devices:
            raise TableError(f"device {device!r} is not in {self.path} (devices: {', '.join(self.devices)})")
        if (device, corner) not in self.grids:
            raise TableError(f"corner {corner!r} is not in {self.path} for {device} (corners: {', '.join(self.corners)})")
        for name, value in (("width", w), ("length", l), ("current", current)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise TableError(f"{name} {value!r} must be a positive number")
        lengths, densities, values = self.grids[device, corner]
        density = current * l / w
        if not lengths[0] * (1 - EDGE) <= l <= lengths[-1] * (1 + EDGE):
            raise TableError(f"L = {l:g} um is outside the table's {lengths[0]:g} um to {lengths[-1]:g} um "
                             f"for {device} at {corner}")
        if not (isinstance(below, (int, float)) and below >= 1):
            raise TableError(f"below {below!r} must be a number of at least 1")
        if not densities[0] / below * (1 - EDGE) <= density <= densities[-1] * (1 + EDGE):
            raise TableError(f"{current:g} A at W/L = {w:g}/{l:g} is {density:g} A per square, outside the table's "
                             f"{densities[0]:g} A to {densities[-1]:g} A for {device} at {corner}")
        shortfall = max(densities[0] / density, 1.0)
        if shortfall > 1 and (device, corner) not in self.temps:
            raise TableError(f"{self.path} gives no temperature for {device} at {corner}")

        row, across = _bracket(lengths, l)
        column, along = _bracket(densities, density * shortfall)
        value = {}
        for quantity in QUANTITIES:
            grid = values[quantity]
            low = grid[row][column] + along * (grid[row][column + 1] - grid[row][column])
            high = grid[row + 1][column] + along * (grid[row + 1][column + 1] - grid[row + 1][column])
            value[quantity] = low + across * (high - low)

        if shortfall > 1:
            thermal = BOLTZMANN * (self.temps[device, corner] + 273.15) / CHARGE
            value["vgs"] -= value["n"] * thermal * math.log(shortfall)
        return Point(
            vgs=value["vgs"], vth=value["vth"], gm=value["gm_id"] * current, gm_id=value["gm_id"], n=value["n"],
            cgg=value["cgg_per_area"] * w * l, gds=value["gds_id"] * current, vdsat=value["vdsat"],
            noise_white=value["white_per_ampere"] * current,
            noise_flicker=value["noise_flicker_wl"] * current ** 2 / (w * l))


    def flicker_length(self, device, corner, w, current):
        """The shortest length of the table (um) at which a device of total width w (um) carrying current (A)
        has no more flicker noise at 10 kHz than white noise, or None when no length of the table does.
        A length at which the current a square falls outside the table is passed over."""
        if (device, corner) not in self.grids:
            self.point(device, corner, w, 1.0, current)  # refuses with the reason
        for length in self.grids[device, corner][0]:
            try:
                found = self.point(device, corner, w, length, current)
            except TableError:
                continue
            if found.noise_flicker <= found.noise_white:
                return length
        return None


def _bracket(points, value):
    """Index of the lower neighbour and the fraction of the way to the upper one, in log(value)."""
    if len(points) == 1:
        return 0, 0.0
    index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
    low, high = math.log(points[index]), math.log(points[index + 1])
    fraction = (math.log(value) - low) / (high - low)
    return index, min(max(fraction, 0.0), 1.0)


def load(path=None):
    """The device table written by gauge_quad.characterise."""
    path = Path(path) if path is not None else TABLE
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the device table {path}: {error}") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path} holds no header and no rows")
    header = next(csv.reader([lines[0][1]]))
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise TableError(f"{path} lacks the column(s) {', '.join(missing)}")
    if len(lines) == 1:
        raise TableError(f"{path} holds a header and no rows")

    points = {}
    for number, line in lines[1:]:
        cells = next(csv.reader([line]))
        if len(cells) != len(header):
            raise TableError(f"{path} line {number} has {len(cells)} fields, the header has {len(header)}")
        row = dict(zip(header, cells))
        for column in COLUMNS:
            if column in NAMES:
                if not row[column].strip():
                    raise TableError(f"{path} line {number}: {column} is empty")
                continue
            try:
                row[column] = float(row[column])
            except ValueError:
                raise TableError(f"{path} line {number}: {column} {row[column]!r} is not a number") from None
            if not math.isfinite(row[column]):
                raise TableError(f"{path} line {number}: {column} is {row[column]}")
        for column in ("l_um", "w_um", "current_per_square"):
            if row[column] <= 0:
                raise TableError(f"{path} line {number}: {column} {row[column]:g} must be positive")
        key = (row["device"], row["corner"], row["l_um"], row["current_per_square"])
        if key in points:
            raise TableError(f"{path} line {number} repeats {key}")
        row["white_per_ampere"] = row["noise_white"] / (row["current_per_square"] * row["w_um"] / row["l_um"])
        points[key] = row

    grids, temps = {}, {}
    for device, corner in sorted({key[:2] for key in points}):
        lengths = sorted({key[2] for key in points if key[:2] == (device, corner)})
        densities = sorted({key[3] for key in points})
        holes = [(length, density) for length in lengths for density in densities
                 if (device, corner, length, density) not in points]
        if holes:
            length, density = holes[0]
            raise TableError(f"{path} has a hole in its grid: {device} at {corner} has no row for L = {length:g} um "
                             f"and {density:g} A per square ({len(holes)} missing)")
        values = {quantity: [[points[device, corner, length, density][quantity] for density in densities]
                             for length in lengths] for quantity in QUANTITIES}
        grids[device, corner] = (lengths, densities, values)
        temps[device, corner] = next(row["temp"] for key, row in points.items() if key[:2] == (device, corner))

    every_corner = sorted({key[1] for key in points})
    for device in sorted({key[0] for key in points}):
        every_length = sorted({key[2] for key in points if key[0] == device})
        for corner in every_corner:
            if (device, corner) not in grids:
                raise TableError(f"{path} has a hole in its grid: no rows for {device} at {corner}")
            if grids[device, corner][0] != every_length:
                absent = sorted(set(every_length) - set(grids[device, corner][0]))
                raise TableError(f"{path} has a hole in its grid: {device} at {corner} has no rows for "
                                 f"L = {', '.join(f'{length:g}' for length in absent)} um")
    return Table(grids, path, temps)


# MISMATCH

def _models():
    return kit.root() / "libs.tech/ngspice/models"


def _mismatch_parameters():
    file = _models() / "sg13g2_moslv_mismatch.lib"
    try:
        text = file.read_text()
    except OSError as error:
        raise TableError(f"cannot read the kit's mismatch parameters: {error}") from None
    return file, {name: float(value) for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M)}


def _arguments(text):
    """The top-level arguments of a function call's argument text."""
    found, depth, start = [], 0, 0
    for index, char in enumerate(text):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == "," and depth == 0:
            found.append(text[start:index].strip())
            start = index + 1
    found.append(text[start:].strip())
    return found


def _agauss(subcircuit, name, file):
    """The nominal and the deviation expressions that the kit's subcircuit gives an instance parameter through agauss."""
    expressions = set()
    for match in re.finditer(rf"\b{name}='agauss\((.*?)\)'", subcircuit):
        nominal, deviation, sigma = _arguments(match.group(1))
        # agauss(nominal, deviation, sigma) draws with a standard deviation of deviation/sigma, and the
        # kit's sigma is 1 unless mismatch is switched off on the instance with mm_ok.
        if re.sub(r"\s", "", sigma) != "(mm_ok!=1?0:1)":
            raise TableError(f"{file.name} draws {name} with the sigma {sigma!r}, which gauge_quad does not know")
        expressions.add((nominal, deviation))
    if len(expressions) != 1:
        raise TableError(f"{file.name} gives {name} {len(expressions)} different agauss forms, expected exactly one")
    return expressions.pop()


@dataclasses.dataclass
class Mismatch:
    """Local mismatch of one kit device, drawn as fingers copies of width w/fingers (ng=1, m=fingers), as the
    project's schematics draw them.

    The formulas follow the agauss expressions of delvto, factuo, w and l in the device's subcircuit of
    sg13g2_moslv_mod_mismatch.lib, with the parameters sg13g2_lv_<device>_delvto_mm, _factuo_mm, _dw_mm and
    _dl_mm of sg13g2_moslv_mismatch.lib. delvto and factuo scale as 1/sqrt(m*w*l) of the instance, so they follow
    the total area whatever the fingering. dw and dl are absolute and drawn once for an instance, so every one of
    its m copies moves alike, and they do not average down with area."""

    device: str
    parameters: dict  # the kit's *_mm parameters by name
    expressions: dict  # instance parameter -> the kit's deviation expression

    def _evaluate(self, name, w, l, fingers):
        if not (isinstance(fingers, int) and fingers >= 1):
            raise TableError(f"fingers {fingers!r} must be a whole number of at least 1")
        for what, value in (("width", w), ("length", l)):
            if not isinstance(value, (int, float)) or not value > 0:
                raise TableError(f"{what} {value!r} must be a positive number of um")
        names = dict(self.parameters, w=w / fingers * 1e-6, l=l * 1e-6, m=fingers, ng=1, sqrt=math.sqrt)
        return eval(self.expressions[name], {"__builtins__": {}}, names)

    def sigma_vth(self, w, l, fingers=1):
        """Standard deviation of the threshold voltage of one device (V), w the total width and l in um."""
        return self._evaluate("delvto", w, l, fingers)

    def sigma_beta(self, w, l, fingers=1):
        """Standard deviation of the current factor of one device, as a fraction: factuo, dw/w and dl/l in quadrature."""
        mobility = self._evaluate("factuo", w, l, fingers)
        width = self._evaluate("w", w, l, fingers) / (w / fingers * 1e-6)
        length = self._evaluate("l", w, l, fingers) / (l * 1e-6)
        return math.sqrt(mobility ** 2 + width ** 2 + length ** 2)


def _subcircuit(name, subcircuit):
    """(path, body) of one subcircuit of a model file of the kit."""
    file = _models() / name
    try:
        text = file.read_text()
    except OSError as error:
        raise TableError(f"cannot read the kit's models: {error}") from None
    found = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise TableError(f"{file.name} has no subcircuit {subcircuit}")
    return file, found.group(1)


def mismatch(device):
    """The kit's mismatch of 'pmos' or 'nmos'."""
    try:
        model = kit.device_model(device)
    except kit.KitError as error:
        raise TableError(str(error)) from None
    file, parameters = _mismatch_parameters()
    wanted = {f"sg13g2_lv_{device}_{name}_mm" for name in ("delvto", "factuo", "dw", "dl")}
    if not wanted <= set(parameters):
        raise TableError(f"{file} lacks {', '.join(sorted(wanted - set(parameters)))}")

    file, body = _subcircuit("sg13g2_moslv_mod_mismatch.lib", model)
    expressions = {}
    for name, nominal in (("delvto", "0"), ("factuo", "1"), ("w", "w"), ("l", "l")):
        drawn, deviation = _agauss(body, name, file)
        if drawn != nominal:
            raise TableError(f"{file.name} draws {name} of {model} about {drawn!r}, expected {nominal!r}")
        unknown = set(re.findall(r"\b[A-Za-z_]\w*", deviation)) - set(parameters) - {"w", "l", "m", "ng", "sqrt"}
        if unknown:
            raise TableError(f"{file.name} scales {name} of {model} with {', '.join(sorted(unknown))}, "
                             "which gauge_quad does not know")
        expressions[name] = deviation
    used = {name for expression in expressions.values() for name in re.findall(r"\w+_mm\b", expression)}
    if used != wanted:
        raise TableError(f"{file.name} scales {model} with {', '.join(sorted(used))}, expected {', '.join(sorted(wanted))}")
    return Mismatch(device, {name: parameters[name] for name in wanted}, expressions)


# WELL CAPACITANCE

def _continued(text):
    """SPICE text with comment lines dropped and continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def _assignments(text):
    return {key.lower(): value.strip("'") for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", text)}


def _expression(text, names, what):
    python = text.replace("^", "**")
    functions = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp}
    try:
        return float(eval(python, {"__builtins__": {}}, dict(functions, **names)))
    except Exception as error:
        raise TableError(f"diodes.lib: cannot evaluate {what} = {text!r}: {error}") from None


@functools.lru_cache(maxsize=1)
def _well_diodes():
    """The lines and diode models of the kit's ddnwpsub subcircuit, read once."""
    file, body = _subcircuit("diodes.lib", "ddnwpsub")
    lines = _continued(body)
    models = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model":
            models[words[1].lower()] = _assignments(" ".join(words[3:]))
    return file, lines, models


def well_capacitance(area_um2, perimeter_um, reverse_v=0.0):
    """Junction capacitance (F) of an n-well of the given area and edge to the p-substrate, at reverse_v reverse bias.

    The area and sidewall capacitances and the fixed corner term are those of the diodes of the kit's ddnwpsub
    subcircuit in diodes.lib that carry cj or cjsw (doutcaparea and doutcapcorner), with C = C0/(1 + V/vj)^mj for
    the area and C0/(1 + V/php)^mjsw for the sidewall. Their models give cjsw, mjsw and php as formulas in xds, the
    subcircuit's xd in um, which are evaluated at xds = 0 (the subcircuit's default). Values hold at the models'
    tnom of 27 C."""
    if not (area_um2 >= 0 and perimeter_um >= 0):
        raise ValueError(f"area {area_um2!r} um^2 and perimeter {perimeter_um!r} um must not be negative")
    if reverse_v < 0:
        raise ValueError(f"reverse bias {reverse_v!r} V must not be negative, because the junction model holds in reverse only")
    file, lines, models = _well_diodes()
    names = {"xds": 0.0, "mf": 1.0, "abus": float(area_um2), "pbs": float(perimeter_um)}

    total, counted = 0.0, []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("d") or len(words) < 4:
            continue
        model = models.get(words[3].lower())
        if model is None:
            raise TableError(f"{file.name}: ddnwpsub's {words[0]} uses the model {words[3]}, which it does not define")
        if "cj" not in model and "cjsw" not in model:
            continue
        # The subcircuit wires every diode from the substrate (bn) to the well, so the reverse bias is V(NWell) - V(bn).
        if [word.lower() for word in words[1:3]] != ["bn", "nwell"]:
            raise TableError(f"{file.name}: ddnwpsub's {words[0]} is not wired from bn to NWell")
        instance = _assignments(" ".join(words[4:]))
        for key, (amount, capacitance, grading, potential) in {
                "area": ("area", "cj", "mj", "vj"), "pj": ("pj", "cjsw", "mjsw", "php")}.items():
            if capacitance not in model:
                continue
            if grading not in model or potential not in model:
                raise TableError(f"{file.name}: {words[3]} gives {capacitance} without {grading} and {potential}")
            size = _expression(instance.get(amount, "1"), names, f"{words[0]} {amount}")
            zero = _expression(model[capacitance], names, f"{words[3]} {capacitance}")
            exponent = _expression(model[grading], names, f"{words[3]} {grading}")
            built_in = _expression(model[potential], names, f"{words[3]} {potential}")
            total += zero * size / (1 + reverse_v / built_in) ** exponent
            counted.append(f"{words[0]} {capacitance}")
    if not counted:
        raise TableError(f"{file.name}: ddnwpsub has no diode with cj or cjsw")
    return total
