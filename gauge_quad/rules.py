import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from .kit import KIT

# LAYER MAP
# Layer and datatype of each drawing layer that the checks read, as the kit's layer table gives them.
MAPS = {
    KIT: {
        "Activ": (1, 0),
        "nSD.block": (7, 21),
        "pSD": (14, 0),
        "Cont": (6, 0),
        "NWell": (31, 0),
        "PWell.block": (46, 21),
        "Metal1": (8, 0),
        "Metal2": (10, 0),
        "Metal3": (30, 0),
        "Metal4": (50, 0),
        "Metal5": (67, 0),
        "TopMetal2": (134, 0),
    },
}

# LIMITS
# From the SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2, in um.
LU_B = 20.0  # N+ Activ on the substrate to the nearest substrate tie


@dataclasses.dataclass(frozen=True)
class Spacing:
    rule: str
    layers: tuple
    space: float  # least space beside the wide line
    width: float  # a line counts as wide when it is wider than this
    run: float  # over a parallel run longer than this


WIDE_METAL = (
    Spacing("M1.e", ("Metal1",), 0.22, 0.30, 1.0),
    Spacing("M1.f", ("Metal1",), 0.60, 10.0, 10.0),
    Spacing("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.24, 0.39, 1.0),
    Spacing("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.60, 10.0, 10.0),
    Spacing("TM2.bR", ("TopMetal2",), 5.0, 5.0, 50.0),
)

# GROUP MARKS
# A matched group is marked by a GDS property on each of its instances: attribute GROUP_ATTRIBUTE,
# value 'gauge_quad.group TIE N'. The tie is the kind of ring that must enclose the group, and N
# tells the groups of one parent cell apart.
GROUP_ATTRIBUTE = 1
GROUP_PREFIX = "gauge_quad.group"
TIES = ("ntap", "ptap")

# The reach of the ties is their Minkowski sum with a polygon of CIRCLE_POINTS sides. The inner one,
# inscribed in the circle of LU_B and rounded inwards, finds every part of N+ Activ that can hold a
# violation. A part that still lies inside the outer one, circumscribed and rounded outwards, is
# within 3 nm of the limit and is judged by its exact distance instead.
CIRCLE_POINTS = 256
EDGE_SAMPLES = 64  # points tried along each edge of a part, before refining the best


class RuleError(RuntimeError):
    """A layout that the checks cannot read."""


@dataclasses.dataclass
class Violation:
    rule: str
    layer: str
    x: float  # um
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


def group_value(tie, number):
    if tie not in TIES:
        raise ValueError(f"a group is enclosed by an 'ntap' or a 'ptap' ring, not {tie!r}")
    return f"{GROUP_PREFIX} {tie} {number}"


def parse_group(value):
    """(tie, number) of a group mark, the value of a GROUP_ATTRIBUTE property."""
    words = str(value).split()
    if len(words) != 3 or words[0] != GROUP_PREFIX or words[1] not in TIES or not words[2].isdecimal():
        raise RuleError(f"garbled group mark {value!r}; expected '{GROUP_PREFIX} ntap|ptap N'")
    return words[1], int(words[2])


class Layout:
    """The flattened drawing layers of one top cell."""

    def __init__(self, path, layer_map=KIT, top=None):
        if layer_map not in MAPS:
            raise RuleError(f"unknown layer map {layer_map!r}; known: {', '.join(MAPS)}")
        self.map = MAPS[layer_map]
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no layout file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}") from None
        tops = self.layout.top_cells()
        if top is not None:
            if not self.layout.has_cell(top):
                raise RuleError(f"{path} has no cell {top}")
            self.top = self.layout.cell(top)
        elif not tops:
            raise RuleError(f"{path} has no top cell")
        elif len(tops) > 1:
            raise RuleError(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops)}); name one with --top")
        else:
            self.top = tops[0]
        if self.top.bbox().empty():
            raise RuleError(f"the top cell {self.top.name} of {path} is empty")
        self.dbu = self.layout.dbu
        self._regions = {}
        if all(self.region(name).is_empty() for name in self.map):
            raise RuleError(f"{path} holds none of the layers of the {layer_map} map, so nothing can be checked")

    def region(self, name):
        if name not in self._regions:
            number, datatype = self.map[name]
            index = self.layout.find_layer(number, datatype)
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = shapes.merged()
        return self._regions[name]

    def units(self, um):
        return int(round(um / self.dbu))

    def microns(self, point):
        return point.x * self.dbu, point.y * self.dbu

    def substrate(self):
        """Where the substrate is p-type: the layout's extent outside n-wells and well blocks."""
        return db.Region(self.top.bbox()) - self.region("NWell") - self.region("PWell.block")

    def n_active(self):
        return self.region("Activ") - self.region("pSD") - self.region("nSD.block")

    def ties(self, kind):
        """Contacted tie diffusion: p+ on the substrate (ptap) or n+ in an n-well (ntap).

        Shapes that touch only at a corner stay apart, so a ring joined at one point is open."""
        if kind == "ptap":
            area = self.region("Activ") & self.region("pSD") & self.substrate()
        else:
            area = self.n_active() & self.region("NWell")
        return apart(area).interacting(self.region("Cont"))


def apart(region):
    """The region merged with shapes that touch only at a corner kept apart, as it is held."""
    merged = region.merged(True, 0)
    merged.merged_semantics = False
    return merged


# LU.b

def _circle(radius, outer):
    scale = 1 / math.cos(math.pi / CIRCLE_POINTS) if outer else 1.0
    points = []
    for n in range(CIRCLE_POINTS):
        angle = 2 * math.pi * n / CIRCLE_POINTS
        x, y = radius * scale * math.cos(angle), radius * scale * math.sin(angle)
        if outer:
            x, y = math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)
        points.append(db.Point(int(x), int(y)))
    return db.Polygon(points)


def _distance(x, y, edges):
    """Distance in database units from a point to the nearest of edges, ((x1, y1), (x2, y2)) each."""
    best = math.inf
    for (ax, ay), (bx, by) in edges:
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else min(1.0, max(0.0, ((x - ax) * dx + (y - ay) * dy) / length))
        best = min(best, math.hypot(x - ax - t * dx, y - ay - t * dy))
    return best


def _farthest(polygon, edges):
    """(distance, x, y) of the point of a polygon's outline farthest from edges.

    With one tie the distance peaks at a vertex, but between two ties it peaks inside an edge, so
    every edge is sampled and the best sample refined."""
    outline = list(polygon.each_point_hull())
    best = (-1.0, 0.0, 0.0)
    for start, end in zip(outline, outline[1:] + outline[:1]):
        def at(t):
            x, y = start.x + t * (end.x - start.x), start.y + t * (end.y - start.y)
            return _distance(x, y, edges), x, y

        samples = [(at(n / EDGE_SAMPLES), n) for n in range(EDGE_SAMPLES + 1)]
        found, index = max(samples)
        low, high = max(0.0, (index - 1) / EDGE_SAMPLES), min(1.0, (index + 1) / EDGE_SAMPLES)
        for _ in range(60):
            left, right = low + (high - low) / 3, high - (high - low) / 3
            if at(left)[0] < at(right)[0]:
                low = left
            else:
                high = right
        best = max(best, found, at((low + high) / 2))
    return best


def latch_up(layout):
    """LU.b: every part of N+ Activ on the substrate lies within LU_B of a contacted substrate tie."""
    n_plus = (layout.n_active() & layout.substrate()).merged()
    if n_plus.is_empty():
        return []
    ties = layout.ties("ptap")
    limit = layout.units(LU_B)
    inner = ties.minkowski_sum(_circle(limit, False)) if not ties.is_empty() else db.Region()
    outer = ties.minkowski_sum(_circle(limit, True)) if not ties.is_empty() else db.Region()
    edges = [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in ties.edges().each()]
    violations = []
    for part in (n_plus - inner).merged().each():
        distance, x, y = _farthest(part, edges)
        if distance <= limit and (db.Region(part) - outer).is_empty():
            continue
        x, y = x * layout.dbu, y * layout.dbu
        text = ("N+ Activ with no substrate tie in the layout" if not edges
                else f"N+ Activ {distance * layout.dbu:.3f} um from the nearest substrate tie, over {LU_B:g} um")
        violations.append(Violation("LU.b", "Activ", x, y, text))
    return violations


# WIDE-METAL SPACING

def wide_metal(layout):
    """Spaces under the limit beside a wide line, where they run on for longer than the run.

    The run is the whole length over which the space stays under the limit, so a line that steps or
    carries landings along a wide one is judged as one run and not edge by edge. The check is not
    shielded, because the edge of a wide line would otherwise hide a second wide line beside it."""
    violations = []
    for spacing in WIDE_METAL:
        for name in spacing.layers:
            metal = layout.region(name)
            half = layout.units(spacing.width) // 2
            # An opening by half the width keeps exactly the parts wider than the width.
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, layout.units(spacing.space), metrics=db.Region.Projection,
                                           shielded=False)
            runs = {"x": db.Region(), "y": db.Region()}
            spaces = []
            for pair in pairs.each():
                first = pair.first
                if first.dy() == 0 or first.dx() == 0:
                    runs["x" if first.dy() == 0 else "y"].insert(pair.polygon(0))
                    spaces.append((pair.bbox(), pair.distance()))
                elif _overlap(pair.first, pair.second) > layout.units(spacing.run):
                    violations.append(_spacing_violation(layout, spacing, name, pair.bbox(), pair.distance(),
                                                         _overlap(pair.first, pair.second)))
            for axis, region in runs.items():
                for stretch in region.merged().each():
                    box = stretch.bbox()
                    run = box.width() if axis == "x" else box.height()
                    if run > layout.units(spacing.run):
                        space = min(distance for where, distance in spaces if box.contains(where.center()))
                        violations.append(_spacing_violation(layout, spacing, name, box, space, run))
    return violations


def _spacing_violation(layout, spacing, name, box, space, run):
    x, y = layout.microns(box.center())
    text = (f"space {space * layout.dbu:.3f} um beside a line wider than {spacing.width:g} um "
            f"over a run of {run * layout.dbu:.3f} um; needs {spacing.space:g} um")
    return Violation(spacing.rule, name, x, y, text)


def _overlap(first, second):
    """Length of the projection of second onto first that falls within first."""
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = [((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


# GUARD RINGS

def groups(layout):
    """The marked groups: {(parent path, tie, number): region of their instances' boxes}."""
    found = {}
    iterator = layout.top.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        for key, value in layout.layout.properties_array(instance.prop_id) if instance.prop_id else []:
            if str(key) != str(GROUP_ATTRIBUTE):
                if GROUP_PREFIX in str(value):
                    raise RuleError(f"group mark {value!r} under attribute {key}, not {GROUP_ATTRIBUTE}")
                continue
            mark = parse_group(value)
            parent = tuple((element.cell_inst().cell_index, str(element.specific_trans()))
                           for element in iterator.path())
            placed = iterator.trans() * iterator.inst_trans() * iterator.inst_cell().bbox()
            found.setdefault((parent, *mark), db.Region()).insert(placed)
        iterator.next()
    return found


def _encloses(polygon, area):
    """True when polygon is closed about a hole and its outline holds area."""
    outline = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return polygon.holes() > 0 and (area - outline).is_empty()


def guard_rings(layout):
    """Every marked group lies inside the outline of a closed tie ring of its kind, whose Metal1 is
    closed too, and which holds no Activ but the group's, so that it is the group's own ring."""
    violations = []
    rings = {kind: sorted(layout.ties(kind).each(), key=lambda ring: ring.bbox().area()) for kind in TIES}
    activ, metal = layout.region("Activ"), layout.region("Metal1")
    for (parent, tie, number), area in sorted(groups(layout).items(), key=lambda item: item[1].bbox().left):
        problem = f"matched group {number} is not enclosed by a closed, contacted {tie} ring"
        for ring in rings[tie]:
            if not _encloses(ring, area):
                continue
            inside = db.Region(db.Polygon(list(ring.each_point_hull()))) - db.Region(ring)
            if not ((activ & inside) - area).is_empty():
                problem = f"the {tie} ring around matched group {number} holds other devices too"
            elif not any(_encloses(cover, area) for cover in apart(metal & db.Region(ring)).each()):
                problem = f"the {tie} ring around matched group {number} is open in Metal1"
            else:
                problem = None
            break
        if problem:
            x, y = layout.microns(area.bbox().center())
            violations.append(Violation("ring", "Activ", x, y, problem))
    return violations


def check(path, layer_map=KIT, top=None):
    """Every violation of the own rules in a GDS, and the number of matched groups found."""
    layout = Layout(path, layer_map, top)
    found = len(groups(layout))
    return latch_up(layout) + wide_metal(layout) + guard_rings(layout), found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gauge_quad.rules",
                                     description="LU.b, wide-metal spacing and guard-ring closure on a GDS.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--map", default=KIT, help=f"layer map (default {KIT})")
    parser.add_argument("--top", help="top cell, where the file has more than one")
    args = parser.parse_args(argv)
    total = 0
    for path in args.gds:
        try:
            violations, found = check(path, args.map, args.top)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        for violation in violations:
            print(f"{path}: {violation}")
        print(f"{path}: {len(violations)} violations, {found} matched groups")
        total += len(violations)
    print(f"{total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
