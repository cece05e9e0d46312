import argparse
import sys
from collections import defaultdict

import gdstk
import numpy

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b
TIE_REACH = 20.0
ROUNDING = 0.001  # arc tolerance and figure resolution, um

# M1.e, M1.f, Mn.e, Mn.f, TM2.bR as (wider than, run above, space) in um
METAL1_SPACE = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]
METALN_SPACE = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_SPACE = {
    "Metal1": METAL1_SPACE,
    "Metal2": METALN_SPACE,
    "Metal3": METALN_SPACE,
    "Metal4": METALN_SPACE,
    "Metal5": METALN_SPACE,
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

EPSILON = 1e-6


class RuleError(Exception):
    pass


# LAYOUT

def read_layers(path, cell_name):
    try:
        library = gdstk.read_gds(str(path))
    except OSError:
        raise RuleError(f"cannot read {path}") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise RuleError(f"{path} has no cell {cell_name}")
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        layers[name] = cells[cell_name].get_polygons(layer=layer, datatype=datatype)
    return layers


# LATCH-UP

def beyond(nplus, ties, distance):
    reach = gdstk.offset(ties, distance, join="round", tolerance=ROUNDING)
    return gdstk.boolean(nplus, reach, "not")


def latchup(layers):
    if not layers.get("Activ"):
        raise RuleError("the layout has no Activ")
    substrate = gdstk.boolean(layers["Activ"], layers.get("NWell", []), "not")
    nplus = gdstk.boolean(substrate, layers.get("pSD", []), "not")
    ties = gdstk.boolean(substrate, layers.get("pSD", []), "and")
    if not nplus:
        return 0.0, 0
    if not ties:
        raise RuleError("the layout has N+ area but no substrate tie")

    # Bisect on the grown ties. The round joins are chords inside the true
    # circle, so the distance can only come out high, by at most ROUNDING.
    corners = numpy.concatenate([polygon.points for polygon in nplus + ties])
    low, high = 0.0, float(numpy.hypot(*numpy.ptp(corners, axis=0)))
    while high - low > ROUNDING / 2:
        middle = (low + high) / 2
        if beyond(nplus, ties, middle):
            low = middle
        else:
            high = middle

    # Grow the ties a little past the limit for the count, so that the same
    # chords do not flag an area lying exactly at 20 um.
    far = beyond(nplus, ties, TIE_REACH + 2 * ROUNDING)
    violations = sum(1 for area in nplus if gdstk.boolean(area, far, "and"))
    return round(high, 3), violations


# WIDE-METAL SPACING

def edges(polygons):
    steps = defaultdict(lambda: defaultdict(int))
    for polygon in polygons:
        points = polygon.points.round(6)
        x, y = points.T
        if numpy.dot(x, numpy.roll(y, -1)) < numpy.dot(numpy.roll(x, -1), y):
            points = points[::-1]
        for (x0, y0), (x1, y1) in zip(points, numpy.roll(points, -1, axis=0)):
            if y0 == y1 and x0 != x1:
                line, ends = ("y", y0), (x0, x1)
            elif x0 == x1 and y0 != y1:
                line, ends = ("x", x0), (y0, y1)
            else:
                continue
            direction = 1 if ends[1] > ends[0] else -1
            steps[line][min(ends)] += direction
            steps[line][max(ends)] -= direction

    # Boolean results join each hole to the outline by a cut that runs there
    # and back, and the cut splits the edges it meets. Sum the directed edges
    # along each line instead of taking them one by one, so the cut cancels
    # and the split pieces join again into one run.
    found = []
    for (axis, level), line_steps in steps.items():
        net = 0
        for position in sorted(line_steps):
            before, net = net, net + line_steps[position]
            if net == before:
                continue
            if before:
                side = (1 if before > 0 else -1) * (1 if axis == "x" else -1)
                found.append((axis, level, side, start, position))
            start = position
    return found


def facing(wide_edges, metal_edges, run):
    table = defaultdict(list)
    for axis, level, side, low, high in metal_edges:
        table[axis, side].append((level, low, high))
    table = {key: numpy.array(rows) for key, rows in table.items()}

    for axis, level, side, low, high in wide_edges:
        if (axis, -side) not in table:
            continue
        levels, lows, highs = table[axis, -side].T
        gaps = (levels - level) * side
        starts, ends = numpy.maximum(lows, low), numpy.minimum(highs, high)
        for index in numpy.flatnonzero((gaps > EPSILON) & (ends - starts > run + EPSILON)):
            lower, upper = sorted((level, levels[index]))
            place = tuple(round(float(value), 6) for value in (lower, upper, starts[index], ends[index]))
            yield float(gaps[index]), (axis, *place)


def wide_spacing(layers):
    places = set()
    smallest = {}
    for name, rules in WIDE_SPACE.items():
        metal = gdstk.boolean(layers.get(name, []), [], "or")
        metal_edges = edges(metal)
        for width, run, space in rules:
            shrunk = gdstk.offset(metal, -width / 2, join="miter")
            wide = gdstk.offset(shrunk, width / 2, join="miter")
            for gap, place in facing(edges(wide), metal_edges, run):
                smallest[name] = min(smallest.get(name, gap), gap)
                if gap < space - EPSILON:
                    places.add((name, place))
    return len(places), {name: round(gap, 3) for name, gap in smallest.items()}


# COMMAND LINE

def figures(layers):
    distance, far_areas = latchup(layers)
    violations, smallest = wide_spacing(layers)
    found = {
        "lu_b_distance_um": distance,
        "lu_b_violations": far_areas,
        "wide_space_violations": violations,
    }
    for name, gap in smallest.items():
        found[f"wide_space_min_um_{name.lower()}"] = gap
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="layout in GDSII")
    parser.add_argument("cell", help="cell to flatten and measure")
    parser.add_argument("--check", action="store_true", help="exit 1 where a rule is broken")
    options = parser.parse_args(argv)

    try:
        found = figures(read_layers(options.gds, options.cell))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")

    broken = []
    if found["lu_b_violations"]:
        broken.append(f"LU.b: {found['lu_b_violations']} N+ areas reach beyond {TIE_REACH:g} um "
                      f"of a substrate tie, the farthest point at {found['lu_b_distance_um']} um")
    if found["wide_space_violations"]:
        broken.append(f"wide-line space: {found['wide_space_violations']} places too close")
    if options.check and broken:
        for message in broken:
            print(f"rules: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
