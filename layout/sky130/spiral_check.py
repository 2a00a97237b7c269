import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# The solver's vectors are short; more threads only spin.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402
import klayout.db as db  # noqa: E402

HOME = Path(__file__).resolve().parents[2]
# Cells named so are spirals, and each needs an expectation.
SPIRAL_NAME = re.compile(r"spiral_")
STACK = [("li", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20),
         ("via2", 69, 44), ("met3", 70, 20), ("via3", 70, 44), ("met4", 71, 20), ("via4", 71, 44), ("met5", 72, 20)]
PIN, LABEL = 16, 5
TAP, LICON, PPLUS = (65, 44), (66, 44), (94, 20)
# Each solve cuts the wire into cells no longer than width / CELLS_ACROSS.
CELLS_ACROSS = 6
# The drawn path may differ from the model's by this many squares of its own
# metal. A short between neighbouring parts of a spiral cuts off a loop at
# least 7 a(0) long, and a(0) is at least w + s: five squares or more after
# the loop's corners.
SQUARES_TOLERANCE = 0.25
# Every metal, poly and diffusion layer: drawn, pin and the kit's fill
# (datatype 28; 23/28 is the diffusion fill), with the MIM plates and RDL.
KEEP_OUT_LAYERS = {
    "diff": [(65, 20), (65, 16), (23, 28)],
    "tap": [(65, 44)],
    "poly": [(66, 20), (66, 16), (28, 28)],
    "li": [(67, 20), (67, 16), (56, 28)],
    "met1": [(68, 20), (68, 16), (36, 28)],
    "met2": [(69, 20), (69, 16), (41, 28)],
    "met3": [(70, 20), (70, 16), (34, 28)],
    "met4": [(71, 20), (71, 16), (51, 28)],
    "met5": [(72, 20), (72, 16), (59, 28)],
    "capm": [(89, 44)],
    "capm2": [(97, 44)],
    "rdl": [(74, 20), (74, 16)],
}
FILL = 28
# No other shape may come nearer the box of a spiral's turns, outer end
# included, than this many um; one exactly this far passes. The wires that
# land on its terminals, on these layers, are let through.
KEEP_OUT = 10.0
LANDING = {"p1": ("met4", "met5"), "p2": ("met4", "met5"), "bulk": ("li", "met1", "met2", "met3", "met4")}
# how far out the nearest other shape is looked for, in keep-out margins
NEAREST = 5
# bound on |k| between any two placed spirals
COUPLING = 0.01
# A spiral whose turns lie on met4 over at least this share of their area
# is stacked; a plain one has met4 under its turns only where the underpass
# crosses them. Any li1 under the turns is a shield: a small spiral's
# strips, stepped off the diagonals, may reach under a quarter of them.
UNDER_SHARE = 0.5
# The longest stretch of a stacked turn's met4 that may lie without via4
# over it, in um: Magic's arrays leave 0.8 um between cuts, and a little more
# where the arrays of two sides meet at a corner.
VIA_GAP = 3.0
# Via4 cuts grown by half their spacing, in um, join met4 to met5 over the
# whole area of their array in the resistance solve.
VIA_REACH = 0.4
# the conductors below met4 of a spiral cell, which contacts may join
JOINED = ("tap", "li", "met1", "met2", "met3")
PERMEABILITY = 4e-7 * math.pi


class Refused(Exception):
    pass


def expectations(arguments):
    lines = []
    if arguments.expect:
        try:
            text = Path(arguments.expect).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise Refused(f"cannot read the expectations {arguments.expect}: {error}")
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#")[0].strip()
            if line:
                lines.append((f"{arguments.expect} line {number}", line.split()))
    for words in arguments.spiral or []:
        lines.append(("--spiral", words))
    found = {}
    for place, words in lines:
        if len(words) != 6:
            raise Refused(f"{place}: an expectation is 'cell n w s d kind' in metres, not '{' '.join(words)}'")
        cell, *numbers, kind = words
        try:
            values = tuple(map(float, numbers))
        except ValueError:
            raise Refused(f"{place}: '{' '.join(numbers)}' are not four numbers") from None
        if not all(map(math.isfinite, values)):
            raise Refused(f"{place}: '{' '.join(numbers)}' are not four finite numbers")
        if cell in found:
            raise Refused(f"{place}: cell {cell} is expected twice")
        found[cell] = (*values, kind)
    return found


def model(numbers):
    """The model's centrelines in um, Greenhouse inductance in H and, for a shield, the half side in um of the
    square that its strips fill, for each key of numbers (n w s d kind); the kit's sheet resistances, grid and
    met4 wide spacing; all from lnasize itself."""
    script = r"""
lappend auto_path [file join [lindex $argv 0] lib]
package require lnasize
set kit [lnasize::kit::load sky130]
puts "kit [lnasize::kit::get $kit met5.sheet] [lnasize::kit::get $kit met4.sheet] [lnasize::kit::get $kit grid]\
    [lnasize::kit::get $kit met4.spacing.wide]"
foreach {cell n w s d kind} [lrange $argv 1 end] {
    if {[catch {lnasize::spiral::kind $kind; lnasize::spiral::path $n $w $s $d} path]} {
        puts "refused $cell [string map {\n { }} $path]"
    } else {
        puts "path $cell [join [dict get $path metal5]] | [join [dict get $path underpass]]"
        puts "inductance $cell [lnasize::spiral::greenhouse $n $w $s $d $kit]"
        if {$kind eq "shield"} {
            puts "shield $cell [dict get [lnasize::spiral::shield $n $w $s $d] half]"
        }
    }
}
"""
    argv = ["tclsh", "/dev/stdin", str(HOME)] + [str(word) for key, values in numbers.items() for word in (key, *values)]
    run = subprocess.run(argv, input=script, capture_output=True, text=True)
    if run.returncode:
        raise Refused(f"lnasize gave no spiral model: {run.stderr.strip()[:300]}")
    kit, paths, refused, inductances, shields = None, {}, {}, {}, {}
    for line in run.stdout.splitlines():
        kind, _, rest = line.partition(" ")
        if kind == "kit":
            met5, met4, grid, cut = map(float, rest.split())
            kit = {"met5": met5, "met4": met4, "grid": grid * 1e6, "cut": cut * 1e6}
        elif kind == "refused":
            cell, _, why = rest.partition(" ")
            refused[cell] = why
        elif kind == "inductance":
            cell, _, value = rest.partition(" ")
            inductances[cell] = float(value)
        elif kind == "shield":
            cell, _, value = rest.partition(" ")
            shields[cell] = float(value) * 1e6
        elif kind == "path":
            cell, _, rest = rest.partition(" ")
            metal5, underpass = ([float(value) * 1e6 for value in part.split()] for part in rest.split("|"))
            paths[cell] = (list(zip(metal5[0::2], metal5[1::2])), list(zip(underpass[0::2], underpass[1::2])))
    if kit is None:
        raise Refused("lnasize gave no kit values")
    return kit, paths, refused, inductances, shields


def length(points):
    return sum(math.hypot(x1 - x0, y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def layers_of(name):
    number, datatype = next((number, datatype) for key, number, datatype in STACK if key == name)
    return [(number, datatype)] + ([(number, PIN)] if datatype == 20 else [])


def shapes_of(layout, cell, layers):
    found = db.Region()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            found += db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def metal(layout, cell, name):
    return shapes_of(layout, cell, layers_of(name))


def texts(layout, cell, number):
    found = {}
    for datatype in (LABEL, PIN):
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found.setdefault(text.string, []).append(text.position())
            shapes.next()
    return found


def placements(layout, top, target):
    """Every transformation of target into top."""
    if top.cell_index() == target.cell_index():
        return [db.ICplxTrans()]
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            for each in instance.cell_inst.each_cplx_trans():
                if instance.cell_index == target.cell_index():
                    found.append(trans * each)
                else:
                    walk(instance.cell, trans * each)

    walk(top, db.ICplxTrans())
    return found


def bands(shapes, ray, along):
    """The spans of metal along a ray, in order from the origin."""
    boxes = (polygon.bbox() for polygon in (shapes & db.Region(ray)).merged().each())
    return sorted((box.left, box.right) if along == "x" else (box.bottom, box.top) for box in boxes)


def pin_of(layout, cell, number, name):
    """The pin shape on layer number that holds the label name."""
    labels = texts(layout, cell, number).get(name)
    if not labels:
        raise Refused(f"no label {name} on layer {number}")
    pins = shapes_of(layout, cell, [(number, PIN)])
    holding = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(labels[0])]
    if not holding:
        raise Refused(f"label {name} lies on no pin shape")
    return holding[0]


def read_spiral(layout, cell):
    """The drawn spiral in database units, read along rays out of the cell origin, which is its centre."""
    metal5, metal4 = metal(layout, cell, "met5"), metal(layout, cell, "met4")
    zones = {name: pin_of(layout, cell, 72, name) for name in ("p1", "p2")}
    pieces = list(metal5.each())
    holding = {name: [polygon for polygon in pieces if db.Region(polygon).interacting(db.Region(box)).count()]
               for name, box in zones.items()}
    if len(pieces) != 2 or len(holding["p1"]) != 1 or len(holding["p2"]) != 1 or holding["p1"][0] == holding["p2"][0]:
        raise Refused(f"met5 is {len(pieces)} pieces, not the spiral under p1 and the pad under p2")
    # the turns are the larger piece whichever label they hold; the labels are checked against the path
    body = db.Region(max(pieces, key=lambda polygon: polygon.area()))
    kind = kind_of(layout, cell, body, metal4)
    if kind == "stack":
        under = underpass(metal4, zones["p2"])
    elif metal4.count() != 1 or not metal4[0].is_box():
        raise Refused(f"met4 is not one straight underpass but {metal4.count()} pieces" if metal4.count() != 1
                      else "met4 is not one straight underpass")
    else:
        under = metal4.bbox()
    far = max(abs(value) for value in (body.bbox().left, body.bbox().right, body.bbox().bottom, body.bbox().top)) + 1
    # each ray's spans as distances from the origin
    rays = {"right": bands(body, db.Box(0, -1, far, 1), "x"),
            "left": bands(body.transformed(db.Trans.M90), db.Box(0, -1, far, 1), "x"),
            "up": bands(body, db.Box(-1, 0, 1, far), "y")}
    if not rays["right"]:
        raise Refused("no turn crosses the ray to the right of the cell origin")
    # downward between the underpass and the right edge of the hole, clear of the p2 pad
    across = (under.right + rays["right"][0][0]) // 2
    rays["down"] = bands(body.transformed(db.Trans.M0), db.Box(across - 1, 0, across + 1, far), "y")
    counts = {name: len(spans) for name, spans in rays.items()}
    if len(set(counts.values())) != 1:
        raise Refused("the rays out of the origin cross different numbers of turns: "
                      + ", ".join(f"{name} {count}" for name, count in counts.items()))
    width = under.width()
    inner = under.top - width // 2
    # leftward from the inner end, whose gap to turn 0 is the spacing of a one-turn spiral too
    back = bands(body.transformed(db.Trans.M90 * db.Trans(-under.center().x, -inner)), db.Box(0, -1, far, 1), "x")
    if len(back) < 2:
        raise Refused("no turn lies left of the inner end")
    gaps = [spans[i + 1][0] - spans[i][1] for spans in rays.values() for i in range(len(spans) - 1)]
    return {
        "n": counts["right"],
        "w": [b - a for spans in rays.values() for a, b in spans],
        "s": gaps + [back[1][0] - back[0][1]],
        "d": [rays["right"][0][0] + rays["left"][0][0], rays["up"][0][0] + rays["down"][0][0]],
        "underpass": under,
        "outer end": body.bbox().left,
        "outline": body.bbox(),
        "zones": zones,
        "kind": kind,
        "body": body,
        # the shield's strips are its li1 that no met1 of the frame lies over
        "shield": (metal(layout, cell, "li") - metal(layout, cell, "met1")).bbox() if kind == "shield" else None,
    }


def kind_of(layout, cell, body, metal4):
    """The kind of spiral that the shapes under its turns make."""
    shielded = not (metal(layout, cell, "li") & body).is_empty()
    stacked = (metal4 & body).area() >= UNDER_SHARE * body.area()
    if shielded and stacked:
        raise Refused("li1 and met4 both lie under the turns, which no kind of spiral has")
    return "shield" if shielded else "stack" if stacked else "plain"


def underpass(metal4, p2):
    """A stacked spiral's underpass: the met4 that runs up unbroken from p2's pad in the pad's column. The turns'
    met4 stops the wide spacing short of it where it crosses them."""
    frame = metal4.bbox()
    column = db.Region(db.Box(p2.left, frame.bottom, p2.right, frame.top))
    found = (metal4 & column).merged().interacting(db.Region(p2))
    if found.count() != 1 or not found[0].is_box():
        raise Refused("the met4 over p2's pad is not one straight underpass")
    return found.bbox()


def drawn_numbers(drawn, dbu):
    """n, w, s and d in metres, each the value drawn most often, and the kind."""
    def most(values):
        return max(sorted(set(values)), key=values.count) * dbu * 1e-6
    return (drawn["n"], most(drawn["w"]), most(drawn["s"]), sum(drawn["d"]) / len(drawn["d"]) * dbu * 1e-6,
            drawn["kind"])


def compare(drawn, expected, path, dbu, grid):
    """Lines naming every drawn number more than one grid step from its expectation, and every
    end of the drawn path more than one grid step from where the drawn numbers put it."""
    n, w, s, d = expected
    problems = []
    if drawn["n"] != n:
        problems.append(f"{drawn['n']} turns drawn, {n} expected")
    for name, values, value in (("width", drawn["w"], w), ("spacing", drawn["s"], s), ("inner diameter", drawn["d"], d)):
        worst = max((each * dbu for each in values), key=lambda each: abs(each - value))
        if abs(worst - value) > grid * 1.001:
            problems.append(f"{name} {worst:.3f} um drawn, {value:.3f} um expected")
    under = drawn["underpass"]
    if abs(under.width() * dbu - w) > grid * 1.001:
        problems.append(f"underpass width {under.width() * dbu:.3f} um drawn, {w:.3f} um expected")
    (x, top), (_, bottom) = path[1]
    for name, value, wanted in (("underpass centre", under.center().x, x),
                                ("underpass inner end", under.top - under.width() / 2, top),
                                ("underpass outer end", under.bottom + under.width() / 2, bottom),
                                ("outer end", drawn["outer end"], path[0][0][0])):
        if abs(value * dbu - wanted) > grid * 1.001:
            problems.append(f"{name} at {value * dbu:.3f} um, where its drawn numbers put it at {wanted:.3f} um")
    return problems


def terminal_problems(drawn, path, dbu):
    """Lines naming a terminal that is not where the path puts it: p1 on the outer end, p2 on the underpass end."""
    ends = {"p1": ("outer end", path[0][0]), "p2": ("underpass end", path[1][-1])}

    def holds(name, end):
        (x, y) = ends[end][1]
        return drawn["zones"][name].contains(db.Point(round(x / dbu), round(y / dbu)))

    if not holds("p1", "p1") and holds("p1", "p2") and holds("p2", "p1"):
        return ["p1 and p2 are swapped: p1 labels the underpass end and p2 the outer end"]
    problems = []
    for name, (what, (x, y)) in ends.items():
        if not holds(name, name):
            centre = drawn["zones"][name].center()
            problems.append(f"{name} lies at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um, not on the {what} "
                            f"at ({x:.3f}, {y:.3f}) um")
    return problems


def bulk_problems(layout, cell):
    try:
        pin = pin_of(layout, cell, 68, "bulk")
    except Refused as why:
        return [f"bulk: {why}"]
    reach = shapes_of(layout, cell, layers_of("met1")).interacting(db.Region(pin))
    for name in ("mcon", "li"):
        reach = shapes_of(layout, cell, layers_of(name)).interacting(reach)
    reach = shapes_of(layout, cell, [LICON]).interacting(reach)
    tap = shapes_of(layout, cell, [TAP]).interacting(reach) & shapes_of(layout, cell, [PPLUS])
    return [] if not tap.is_empty() else ["bulk reaches no p+ substrate tap through mcon, li and licon"]


def own_loops(layout, cell):
    """Lines naming each conductor of the spiral cell that closes a loop around its centre, the cell origin, and
    the conductors below met4 that close one together where none does alone. A loop that those draw in plan
    fails though their contacts may not join it."""
    def closed(region):
        return around(region.merged(), db.Point(0, 0)) is not None

    regions = {name: shapes_of(layout, cell, layers) for name, layers in KEEP_OUT_LAYERS.items()}
    problems = [f"{name} of the spiral cell closes a loop around its centre" for name, region in regions.items()
                if closed(region)]
    below = [name for name in JOINED if not regions[name].is_empty()]
    if not problems and closed(sum((regions[name] for name in below), db.Region())):
        # a layer takes part where the loop opens without it
        needed = [name for name in below
                  if not closed(sum((regions[other] for other in below if other != name), db.Region()))]
        problems.append(f"{' and '.join(needed)} of the spiral cell close a loop around its centre together")
    return problems


def shield_problems(layout, cell, body):
    """Lines naming a shield under the turns that does not reach the bulk pin or a p+ tap."""
    own = {name: metal(layout, cell, name) for name, _, _ in STACK}
    shield = own["li"].interacting(body)
    problems = []
    try:
        pin = pin_of(layout, cell, 68, "bulk")
        joined = reached(own, {"met1": db.Region(pin)})["li"]
    except Refused:
        joined = db.Region()
    loose = shield.not_interacting(joined)
    if not loose.is_empty():
        problems.append(f"the shield does not reach the bulk pin: {loose.count()} of its {shield.count()} pieces "
                        "of li1 under the turns are not joined to it")
    net = reached(own, {"li": shield})["li"]
    tap = shapes_of(layout, cell, [TAP]) & shapes_of(layout, cell, [PPLUS])
    if tap.interacting(shapes_of(layout, cell, [LICON]).interacting(net)).is_empty():
        problems.append("the shield reaches no p+ tap through licon")
    return problems


def stack_problems(layout, cell, drawn, path):
    """Lines naming each side of the drawn path with a piece of met4 under it, outside the underpass, that has no
    via4 over a longer stretch than VIA_GAP."""
    dbu = layout.dbu
    half = drawn["underpass"].width() // 2
    metal4 = metal(layout, cell, "met4") - db.Region(drawn["underpass"])
    via4 = shapes_of(layout, cell, layers_of("via4"))
    problems = []
    points = [(round(x / dbu), round(y / dbu)) for x, y in path[0]]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        across = y0 == y1
        side = db.Region(db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
        for piece in (metal4 & side).merged().each():
            extent = piece.bbox()
            low, high = (extent.left, extent.right) if across else (extent.bottom, extent.top)
            spans = sorted((box.left, box.right) if across else (box.bottom, box.top)
                           for box in (cut.bbox() for cut in (via4 & db.Region(piece)).each()))
            gap, reach = 0, low
            for start, end in spans:
                gap, reach = max(gap, start - reach), max(reach, end)
            gap = max(gap, high - reach)
            if gap * dbu > VIA_GAP:
                problems.append(f"met4 under the side from ({x0 * dbu:.3f}, {y0 * dbu:.3f}) to ({x1 * dbu:.3f}, "
                                f"{y1 * dbu:.3f}) um has no via4 over {gap * dbu:.3f} um of it")
    return problems


class Surroundings:
    """The layout's shapes, flat and merged by layer, read once without the spiral cells, whose placements
    are added back for each check but the one under check, which keeps only its child cells."""

    def __init__(self, layout, top, placed):
        self.layout, self.top, self.placed = layout, top, placed
        self.read = {}
        self.bridges = None
        self.cell_bridges = {}

    def parent(self, layers):
        if tuple(layers) not in self.read:
            found = db.Region()
            for number, datatype in layers:
                index = self.layout.find_layer(number, datatype)
                if index is not None:
                    shapes = self.top.begin_shapes_rec(index)
                    shapes.unselect_cells([cell.cell_index() for cell, _ in self.placed.values()])
                    found.insert(shapes)
            self.read[tuple(layers)] = found.merged()
        return self.read[tuple(layers)]

    def spirals(self, layers, target, trans, via=None):
        """The shapes on layers of the spirals' placements, of target's by trans only its child cells. With
        the name of a via layer, the other placements give its cuts as they join metal (see bridged), bridged
        once in each spiral cell: a shield's mcon or a stack's via4 is thousands of cuts."""
        found = db.Region()
        for cell, where in self.placed.values():
            for place in where:
                if via and not (cell.cell_index() == target.cell_index() and place == trans):
                    if cell.cell_index() not in self.cell_bridges:
                        self.cell_bridges[cell.cell_index()] = bridged(
                            {name: metal(self.layout, cell, name) for name, _, _ in STACK})
                    found.insert(self.cell_bridges[cell.cell_index()][via].transformed(place))
                    continue
                for number, datatype in layers:
                    index = self.layout.find_layer(number, datatype)
                    if index is None:
                        continue
                    own = cell.begin_shapes_rec(index)
                    if cell.cell_index() == target.cell_index() and place == trans:
                        own.min_depth = 1
                    found.insert(db.Region(own).transformed(place))
        return found

    def without(self, target, trans, layers):
        """The shapes on layers, less those of target placed by trans."""
        extra = self.spirals(layers, target, trans)
        return self.parent(layers) if extra.is_empty() else (self.parent(layers) + extra).merged()

    def stack(self, target, trans):
        """The metal and vias by name, less those of target placed by trans, and the same with the vias as
        they join metal (see bridged), bridged once for the whole layout."""
        shapes = {name: self.without(target, trans, layers_of(name)) for name, _, _ in STACK}
        if self.bridges is None:
            self.bridges = bridged({name: self.parent(layers_of(name)) for name, _, _ in STACK})
        links = dict(shapes)
        for name in [name for name, _, _ in STACK][1::2]:
            extra = self.spirals(layers_of(name), target, trans, name)
            links[name] = self.bridges[name] if extra.is_empty() else (self.bridges[name] + extra).merged()
        return shapes, links


def bridged(shapes):
    """shapes (layer name: region) with each via layer's cuts as they join metal: the parts of the cuts inside
    an overlap of the metals below and above give way to the whole overlap, merged with the cuts' other parts.

    An overlap lies within one polygon of each metal and touches no other,
    and every cut that reaches into it or touches it joins those two
    polygons already; so the merged polygons join just what their cuts
    join. This holds as well when more metal is added later. A capacitor's
    thousands of via3 cuts become one polygon, which keeps the search
    through the layout short."""
    names = [name for name, _, _ in STACK]
    links = dict(shapes)
    for below, via, above in zip(names[0::2], names[1::2], names[2::2]):
        overlap = shapes[below] & shapes[above]
        links[via] = (shapes[via] - overlap + overlap.interacting(shapes[via])).merged()
    return links


def reached(shapes, seeds, links=None):
    """The metal and vias of shapes (layer name: region) joined through vias to any of seeds (layer name: region).

    A via layer's result holds the cuts as bridged() gives them, which links may hold already."""
    names = [name for name, _, _ in STACK]
    links = links or bridged(shapes)
    found = {name: db.Region() for name in names}
    for name, seed in seeds.items():
        # a cut joins only where it lies over its terminal
        cut = name.startswith("via") or name == "mcon"
        found[name] = (links[name].interacting(shapes[name].overlapping(seed)) if cut
                       else shapes[name].interacting(seed))
    while True:
        before = sum(region.count() for region in found.values())
        for below, via, above in zip(names[0::2], names[1::2], names[2::2]):
            cuts = links[via].interacting(found[below]) + links[via].interacting(found[above])
            found[via] = (found[via] + cuts).merged()
            found[below] = shapes[below].interacting(found[below] + found[via])
            found[above] = shapes[above].interacting(found[above] + found[via])
        if sum(region.count() for region in found.values()) == before:
            return found


def meets(shapes, own):
    """shapes that overlap own or share a length of edge with it (a corner alone does not join)."""
    joined = shapes.overlapping(own)
    edges = own.edges()
    for polygon in shapes.interacting(own).each():
        if not (db.Region(polygon).edges() & edges).is_empty():
            joined.insert(polygon)
    return joined.merged()


def outside_problems(layout, surroundings, target, trans, drawn):
    """Lines naming metal outside the spiral that meets its body, or that joins p1 to p2 past it; and that metal."""
    own = {name: metal(layout, target, name).transformed(trans) for name in ("met4", "met5")}
    zones = {name: db.Region(box).transformed(trans) for name, box in drawn["zones"].items()}
    terminals = zones["p1"] + zones["p2"]
    shapes, links = surroundings.stack(target, trans)
    # p2's pad may be joined on the met4 under it too
    body5, body4 = own["met5"] - terminals, own["met4"] - zones["p2"]
    problems = []
    for name, found in (("met5", meets(shapes["met5"] - terminals, body5)),
                        ("via4", shapes["via4"].overlapping(body5 + body4)),
                        ("met4", meets(shapes["met4"] - zones["p2"], body4)),
                        ("via3", shapes["via3"].overlapping(body4))):
        if not found.is_empty():
            centre = found.bbox().center()
            problems.append(f"{name} outside the spiral meets its turns or underpass near "
                            f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um")
    one = reached(shapes, {"met5": zones["p1"], "via4": zones["p1"]}, links)
    two = reached(shapes, {"met5": zones["p2"], "via4": zones["p2"], "met4": own["met4"] & zones["p2"]}, links)
    joined = [name for name in one if not (one[name] & two[name]).is_empty()]
    if joined:
        problems.append(f"p1 and p2 are joined outside the spiral on {', '.join(joined)}")
    return problems, shapes


def nearest(box, region):
    """The gap in database units, along x or y, from box to the nearest polygon of region, with the centre of
    that polygon's nearest part; None for an empty region. A slanted edge counts at its trapezoid's box."""
    best = None
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            piece = part.bbox()
            gap = max(box.left - piece.right, piece.left - box.right, box.bottom - piece.top, piece.bottom - box.top, 0)
            if best is None or gap < best[0]:
                best = (gap, piece.center())
    return best


def keep_out(layout, surroundings, target, trans, drawn):
    """Lines naming each layer with a shape of the layout nearer the box of the turns than KEEP_OUT, and a note on
    the nearest other shape when there is none.

    A wire that lands on a terminal may cross the margin: its polygons that
    touch the terminal's pin, on the terminal's LANDING layers, are let
    through outside the box of the turns and within the pin. Fill never is."""
    dbu = layout.dbu
    margin = round(KEEP_OUT / dbu)
    outline = drawn["outline"].transformed(trans)
    zone = db.Region(outline.enlarged(margin, margin))
    band = zone - db.Region(outline)
    window = outline.enlarged(NEAREST * margin, NEAREST * margin)
    pins = {name: db.Region(box.transformed(trans)) for name, box in drawn["zones"].items()}
    try:
        pins["bulk"] = db.Region(pin_of(layout, target, 68, "bulk").transformed(trans))
    except Refused:
        pass
    problems, closest = [], None
    for name, layers in KEEP_OUT_LAYERS.items():
        shapes = surroundings.without(target, trans, [pair for pair in layers if pair[1] != FILL])
        fill = surroundings.without(target, trans, [pair for pair in layers if pair[1] == FILL])
        landing, allowed = db.Region(), db.Region()
        for terminal, pin in pins.items():
            if name in LANDING[terminal]:
                wire = shapes.interacting(pin)
                landing += wire
                allowed += wire & (band + pin)
        rest = (shapes - allowed) + fill
        inside = rest & zone
        if not inside.is_empty():
            gap, centre = nearest(outline, inside)
            problems.append(f"{name} lies {gap * dbu:.3f} um from the box of its turns, inside the {KEEP_OUT:g} um "
                            f"keep-out, near ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
            continue
        found = nearest(outline, (shapes - landing + fill) & db.Region(window))
        if found and (closest is None or found[0] < closest[0]):
            closest = (found[0], name)
    if problems:
        return problems, None
    if closest is None:
        return [], f"clear, no other shape within {NEAREST * KEEP_OUT:g} um of the box of its turns"
    return [], f"clear, the nearest other shape ({closest[1]}) {closest[0] * dbu:.3f} um from the box of its turns"


def loops(layout, surroundings, target, trans, drawn):
    """Lines naming each layer of the layout with a polygon whose hole holds the spiral's centre, wherever it lies."""
    centre = trans * db.Point(0, 0)
    outline = drawn["outline"].transformed(trans)
    problems = []
    for name, layers in KEEP_OUT_LAYERS.items():
        polygon = around(surroundings.without(target, trans, layers), centre)
        if polygon is not None:
            gap, _ = nearest(outline, db.Region(polygon))
            problems.append(f"{name} closes a loop around the spiral, {gap * layout.dbu:.3f} um from the box "
                            f"of its turns at its nearest")
    return problems


def around(region, point):
    """The first polygon of region with a hole that holds point, or None."""
    for polygon in region.with_holes(1, None).each():
        holes = (db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes()))
        if any(hole.inside(point) for hole in holes):
            return polygon
    return None


def neumann(u, g):
    """The double integral of 1/r over two parallel filaments g apart is the sum of this at the four
    end-to-end offsets, as in lnasize::spiral::neumann."""
    u = abs(u)
    return u * math.asinh(u / g) - math.hypot(u, g)


def mean_distance(distance, first, second):
    """Geometric mean distance of two coplanar strips of widths first and second whose centre lines lie
    distance apart, in closed form; for equal widths Greenhouse's series in lnasize gives the same."""
    def once(t):
        return 0.0 if t == 0 else t * math.log(abs(t)) - t

    def twice(t):
        return 0.0 if t == 0 else t * t / 2 * math.log(abs(t)) - 0.75 * t * t

    if first == 0 and second == 0:
        return distance
    if first == 0 or second == 0:
        width = first or second
        return math.exp((once(distance + width / 2) - once(distance - width / 2)) / width)
    outer, inner = (first + second) / 2, (first - second) / 2
    return math.exp((twice(distance + outer) - twice(distance + inner) - twice(distance - inner)
                     + twice(distance - outer)) / (first * second))


def mutual(first, first_width, second, second_width):
    """Mutual inductance in henries of two coplanar centrelines, points in um, each carrying its current from its
    first point to its last: Neumann's formula over every pair of parallel segments, the pairs that
    lnasize::spiral::greenhouse sums within one spiral. Segments at right angles add nothing."""
    total = 0.0
    for (ax0, ay0), (ax1, ay1) in zip(first, first[1:]):
        for (bx0, by0), (bx1, by1) in zip(second, second[1:]):
            if abs(ay1 - ay0) < 1e-6 and abs(by1 - by0) < 1e-6:
                distance, a1, b1, a2, b2 = abs(by0 - ay0), ax0, ax1, bx0, bx1
            elif abs(ax1 - ax0) < 1e-6 and abs(bx1 - bx0) < 1e-6:
                distance, a1, b1, a2, b2 = abs(bx0 - ax0), ay0, ay1, by0, by1
            else:
                continue
            g = mean_distance(distance, first_width, second_width)
            total += neumann(b1 - a2, g) - neumann(b1 - b2, g) - neumann(a1 - a2, g) + neumann(a1 - b2, g)
    return PERMEABILITY / (4 * math.pi) * total * 1e-6


def couplings(layout, spirals):
    """Lines on every pair of placed spirals, each a tuple (name, trans, place, met5 centreline in um,
    width in um, inductance in H), and the problems that a pair over COUPLING gives each spiral's name."""
    dbu = layout.dbu
    spirals = sorted(spirals, key=lambda spiral: (spiral[0], spiral[1].disp.x, spiral[1].disp.y))
    lines, problems, paths = [], {}, []
    for name, trans, place, points, width, inductance in spirals:
        if not trans.is_ortho() or abs(trans.mag - 1) > 1e-9:
            problems.setdefault(name, []).append(f"placed at {trans.angle:g} degrees and magnification "
                                                 f"{trans.mag:g}{place}: its coupling is not estimated")
            paths.append(None)
            continue
        move = db.DCplxTrans(1, trans.angle, trans.is_mirror(), db.DVector(trans.disp.x * dbu, trans.disp.y * dbu))
        paths.append([(point.x, point.y) for point in (move * db.DPoint(x, y) for x, y in points)])
    for i, first in enumerate(spirals):
        for j in range(i + 1, len(spirals)):
            second = spirals[j]
            if paths[i] is None or paths[j] is None:
                continue
            value = mutual(paths[i], first[4], paths[j], second[4])
            k = value / math.sqrt(first[5] * second[5])
            over = abs(k) >= COUPLING
            lines.append(f"coupling {first[0]}{first[2]} and {second[0]}{second[2]}: M {value * 1e12:.3f} pH, "
                         f"L {first[5] * 1e9:.4f} and {second[5] * 1e9:.4f} nH, k {k:.5f}"
                         + (f", over the bound of {COUPLING:g}: FAIL" if over else ": ok"))
            if over:
                for one, other in ((first, second), (second, first)):
                    problems.setdefault(one[0], []).append(
                        f"coupled to {other[0]}{other[2]} with k {k:.5f}, over the bound of {COUPLING:g}{one[2]}")
    return lines, problems


def grid_lines(regions, low, high, step, along):
    lines = {low, high}
    for shapes in regions:
        for polygon in shapes.each():
            lines.update(point.x if along == "x" else point.y for point in polygon.each_point_hull())
    lines = sorted(value for value in lines if low <= value <= high)
    fine = [float(lines[0])]
    for a, b in zip(lines, lines[1:]):
        parts = max(1, math.ceil((b - a) / step))
        fine.extend(a + (b - a) * k / parts for k in range(1, parts + 1))
    return np.array(fine)


def raster(shapes, xs, ys):
    """Cells of the grid that shapes cover; each edge of shapes lies on a grid line."""
    filled = np.zeros((len(ys) - 1, len(xs) - 1), dtype=bool)
    for polygon in shapes.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            x0, x1 = np.searchsorted(xs, [box.left, box.right])
            y0, y1 = np.searchsorted(ys, [box.bottom, box.top])
            filled[y0:y1, x0:x1] = True
    return filled


def squares(shapes, one, zero, step):
    """Squares of sheet from region one to region zero through shapes; None where they do not meet.

    Non-Manhattan shapes are taken at the boxes of their trapezoids."""
    shapes = shapes.interacting(one).interacting(zero).merged()
    if shapes.is_empty():
        return None
    return resistance([(shapes, 1.0)], db.Region(), one, zero, step)


def resistance(sheets, links, one, zero, step):
    """Resistance from region one to region zero, each held on every sheet it covers, through sheets, pairs of a
    region and its sheet resistance, which join where links lies over two of them; None where they do not meet.

    Non-Manhattan shapes are taken at the boxes of their trapezoids."""
    regions = [region for region, _ in sheets]
    frame = sum(regions, db.Region()).bbox()
    xs = grid_lines([*regions, links, one, zero], frame.left, frame.right, step, "x")
    ys = grid_lines([*regions, links, one, zero], frame.bottom, frame.top, step, "y")
    dx, dy = np.diff(xs), np.diff(ys)
    joined = raster(links, xs, ys)
    nodes, count = [], 0
    for region in regions:
        filled = raster(region, xs, ys)
        node = np.full(filled.shape, -1)
        # a cell under links shares the node of the first sheet below it
        shared = np.zeros(filled.shape, dtype=bool)
        for earlier in nodes:
            take = joined & filled & ~shared & (earlier >= 0)
            node[take] = earlier[take]
            shared |= take
        fresh = filled & ~shared
        node[fresh] = np.arange(count, count + int(fresh.sum()))
        count += int(fresh.sum())
        nodes.append(node)
    high = np.unique(np.concatenate([node[raster(one, xs, ys) & (node >= 0)] for node in nodes]))
    low = np.unique(np.concatenate([node[raster(zero, xs, ys) & (node >= 0)] for node in nodes]))
    fixed = np.zeros(count, dtype=bool)
    fixed[high] = fixed[low] = True
    free = ~fixed
    parts = []
    for node, (_, sheet) in zip(nodes, sheets):
        filled = node >= 0
        both = filled[:, :-1] & filled[:, 1:]
        rows, columns = np.nonzero(both)
        parts.append((node[rows, columns], node[rows, columns + 1], dy[rows] / sheet, dx[columns] / 2,
                      dx[columns + 1] / 2))
        both = filled[:-1, :] & filled[1:, :]
        rows, columns = np.nonzero(both)
        parts.append((node[rows, columns], node[rows + 1, columns], dx[columns] / sheet, dy[rows] / 2,
                      dy[rows + 1] / 2))
    first, second, face, reach, other = (np.concatenate(column) for column in zip(*parts))
    if np.intersect1d(high, low).size or (fixed[first] & fixed[second]
                                          & (np.isin(first, high) != np.isin(second, high))).any():
        return 0.0
    # a terminal holds its potential up to its edge, not only at its cells' centres
    keep = ~(fixed[first] & fixed[second])
    first, second = first[keep], second[keep]
    reach = np.where(fixed[first], 0.0, reach[keep]) + np.where(fixed[second], 0.0, other[keep])
    conductance = face[keep] / reach

    def apply(values):
        flow = conductance * (values[first] - values[second])
        return np.bincount(first, flow, count) - np.bincount(second, flow, count)

    # conjugate gradients on the free cells, preconditioned by the diagonal
    potential = np.zeros(count)
    potential[high] = 1.0
    residual = -apply(potential)[free]
    diagonal = (np.bincount(first, conductance, count) + np.bincount(second, conductance, count))[free]
    # a cell that no face joins keeps its potential and must not divide by zero
    diagonal[diagonal == 0] = 1.0
    solution = np.zeros(free.sum())
    guess = residual / diagonal
    direction = guess.copy()
    product = residual @ guess
    target = 1e-20 * (residual @ residual)
    full = np.zeros(count)
    for _ in range(20 * count + 100):
        if residual @ residual <= target:
            break
        full[free] = direction
        image = apply(full)[free]
        alpha = product / (direction @ image)
        solution += alpha * direction
        residual -= alpha * image
        guess = residual / diagonal
        following = residual @ guess
        direction = guess + (following / product) * direction
        product = following
    else:
        raise Refused("the resistance solve did not converge")
    potential[free] = solution
    current = apply(potential)[high].sum()
    return 1.0 / current if current > 0 else None


def bend_squares(width, step, lead=None, pin=None):
    """Squares by which an L of wire width on the solver's own grid differs from its centreline.

    The L runs lead along x to its corner and on for four widths along y.
    By default the lead is four widths long and the first width of it is
    the terminal, which gives a plain bend; the outer end of a spiral has
    its own lead and its pin as the terminal, which may reach the corner."""
    lead = 4 * width if lead is None else lead
    pin = width if pin is None else pin
    half = width // 2
    shape = db.Region(db.Box(0, -half, lead + half, half)) + db.Region(db.Box(lead - half, -half, lead + half, 5 * width))
    one = db.Region(db.Box(0, -half, pin, half))
    zero = db.Region(db.Box(lead - half, 4 * width, lead + half, 5 * width))
    return squares(shape.merged(), one, zero, step) - ((lead - pin) / width + 4)


def check_cell(layout, top, surroundings, cell, expected, drawn, paths, shields, kit, where, coupled):
    """Lines on one spiral cell: the first with its numbers, then one for each problem, then a note on its
    keep-out for each placement that is clear. where holds its placements, coupled the problems of its pairs."""
    dbu = layout.dbu
    n, w, s, d, kind = expected
    expected = (int(round(n)), w * 1e6, s * 1e6, d * 1e6)
    # Ends and squares follow the path of the numbers as drawn: a width one
    # grid step off its expectation moves the outer end by n + 1/2 steps.
    path = paths[f"drawn:{cell.name}"]
    problems = compare(drawn, expected, path, dbu, kit["grid"])
    if drawn["kind"] != kind:
        problems.append(f"kind {drawn['kind']} drawn, {kind} expected")
    terminals = terminal_problems(drawn, path, dbu)
    problems += terminals
    problems += bulk_problems(layout, cell)
    problems += own_loops(layout, cell)
    if drawn["kind"] == "shield":
        problems += shield_problems(layout, cell, drawn["body"])
        problems += extent_problems(drawn["shield"], shields[f"drawn:{cell.name}"], dbu, kit["grid"])
    elif drawn["kind"] == "stack":
        problems += stack_problems(layout, cell, drawn, path)
    under = drawn["underpass"]
    width = under.width()
    step = width / CELLS_ACROSS
    inner = db.Box(under.left, under.top - width, under.right, under.top)
    outer = db.Box(under.left, under.bottom, under.right, under.bottom + width)
    # the model's squares between the drawn terminals: p1's pin, which may reach
    # the first corner, and the w squares at the underpass ends
    wide = width * dbu
    pin = wide if terminals else drawn["zones"]["p1"].right * dbu - path[0][0][0]
    (x0, y0), (x1, y1) = path[0][:2]
    start = bend_squares(width, step, round(math.hypot(x1 - x0, y1 - y0) / dbu), round(pin / dbu))
    wanted5 = (length(path[0]) - pin - wide / 2) / wide + start + (len(path[0]) - 3) * bend_squares(width, step)
    wanted4 = length(path[1]) / wide - 1
    # a stacked spiral's turns are met5 and met4 side by side but over the
    # cuts, which the underpass width and the wide spacing each side make
    stacked = drawn["kind"] == "stack"
    parallel = kit["met5"] * kit["met4"] / (kit["met5"] + kit["met4"])
    cuts = (drawn["n"] - 1) * (wide + 2 * kit["cut"]) / wide
    turns = parallel * (wanted5 - cuts) + kit["met5"] * cuts if stacked else kit["met5"] * wanted5
    if not where:
        problems.append(f"{top.name} holds no {cell.name}")
    found, notes = [], []
    for trans in where:
        place = placed(trans, where, dbu)
        outside, shapes = outside_problems(layout, surroundings, cell, trans, drawn)
        problems += [problem + place for problem in outside]
        kept, note = keep_out(layout, surroundings, cell, trans, drawn)
        problems += [problem + place for problem in kept + loops(layout, surroundings, cell, trans, drawn)]
        if note:
            notes.append(f"{cell.name}: keep-out {KEEP_OUT:g} um{place}: {note}")
        # the parent's metal over the spiral counts with it
        frame, back = db.Region(cell.bbox()), trans.inverted()
        over = db.Region(cell.bbox().transformed(trans).enlarged(1, 1))
        near = {name: (metal(layout, cell, name) + ((shapes[name] & over).transformed(back) & frame)).merged()
                for name in ("met5", "via4", "met4")}
        zones = {name: db.Region(box) for name, box in drawn["zones"].items()}
        joined = reached({name: near.get(name, db.Region()) for name, _, _ in STACK}, {"met5": zones["p1"]})
        if joined["met5"].interacting(zones["p2"]).is_empty():
            problems.append(f"p1 does not reach p2 through met5, via4 and met4{place}: the spiral is open")
            found.append(None)
            continue
        if terminals:
            continue
        if stacked:
            links = (near["via4"].sized(round(VIA_REACH / dbu)) & near["met4"] & near["met5"]).merged()
            drawn_turns = resistance([(near["met5"], kit["met5"]), (near["met4"], kit["met4"])], links,
                                     zones["p1"], db.Region(inner), step)
            if drawn_turns is None:
                problems.append(f"met5 and met4 of the turns do not join their terminals{place}")
            elif abs(drawn_turns - turns) > SQUARES_TOLERANCE * parallel:
                problems.append(f"met5 and met4 of the turns are {drawn_turns / parallel:.2f} squares of the two in "
                                f"parallel{place}, the model's {turns / parallel:.2f}")
        else:
            drawn5 = squares(near["met5"], zones["p1"], db.Region(inner), step)
            drawn_turns = None if drawn5 is None else kit["met5"] * drawn5
        drawn4 = squares(near["met4"], db.Region(inner), db.Region(outer), step)
        compared = [("met4", drawn4, wanted4)] if stacked else [("met5", drawn5, wanted5), ("met4", drawn4, wanted4)]
        for layer, value, wanted in compared:
            if value is None:
                problems.append(f"{layer} does not join its terminals{place}")
            elif abs(value - wanted) > SQUARES_TOLERANCE:
                problems.append(f"{layer} path is {value:.2f} squares{place}, the model's {wanted:.2f}")
        if drawn_turns is not None and drawn4 is not None:
            found.append(drawn_turns + kit["met4"] * drawn4)
    model = paths[f"expected:{cell.name}"]
    if stacked:
        cut = (expected[0] - 1) * (expected[1] + 2 * kit["cut"])
        modelled = (parallel * (length(model[0]) - cut) + kit["met5"] * cut
                    + kit["met4"] * length(model[1])) / expected[1]
    else:
        modelled = (kit["met5"] * length(model[0]) + kit["met4"] * length(model[1])) / expected[1]
    between = turns + kit["met4"] * wanted4
    problems += coupled
    ohms = ", ".join("open" if value is None else f"{value:.4f}" for value in found)
    ohms = ohms or ("unsolved" if terminals else "none")
    line = (f"{cell.name}: drawn/expected n {drawn['n']}/{expected[0]} w {spread(drawn['w'], dbu)}/{expected[1]:.3f} "
            f"s {spread(drawn['s'], dbu)}/{expected[2]:.3f} d {spread(drawn['d'], dbu)}/{expected[3]:.3f} um, "
            f"kind {drawn['kind']}/{kind}, R {ohms}/{between:.4f} ohm between terminals "
            f"(model {modelled:.4f} ohm end to end)")
    if problems:
        return [f"{line}: FAIL"] + [f"{cell.name}: FAIL: {problem}" for problem in problems] + notes
    return [f"{line}: ok"] + notes


def extent_problems(strips, half, dbu, grid):
    """Lines naming each side of the shield's strips, a box, more than one grid step from the model's half side."""
    if strips.empty():
        return ["the shield has no li1 outside its frame"]
    problems = []
    for side, value in (("left", -strips.left), ("bottom", -strips.bottom), ("right", strips.right),
                        ("top", strips.top)):
        if abs(value * dbu - half) > grid * 1.001:
            problems.append(f"the shield's strips reach {value * dbu:.3f} um from the centre on its {side}, where "
                            f"its drawn numbers put their edge at {half:.3f} um")
    return problems


def placed(trans, where, dbu):
    return f" at ({trans.disp.x * dbu:.3f}, {trans.disp.y * dbu:.3f}) um" if len(where) > 1 else ""


def spread(values, dbu):
    low, high = min(values) * dbu, max(values) * dbu
    return f"{low:.3f}" if high - low < 1e-9 else f"{low:.3f}..{high:.3f}"


def main():
    parser = argparse.ArgumentParser(
        description="Read each spiral's kind, turns, width, spacing and inner diameter back from a GDS, compare them "
        "with the model's, and test its DC path in the whole layout.",
        epilog="Every cell whose name starts with spiral_ is a spiral and needs an expectation. A spiral cell is "
        "one that layout/sky130/spiral.tcl draws: centred on its origin, with pins p1 and p2 on met5 and bulk on met1.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the layout's top cell (default: its only top cell)")
    parser.add_argument("--expect", help="a file of lines 'cell n w s d kind', in metres")
    parser.add_argument("--spiral", nargs=6, action="append", metavar=("CELL", "N", "W", "S", "D", "KIND"),
                        help="one expectation, in metres")
    arguments = parser.parse_args()
    try:
        expected = expectations(arguments)
        layout = db.Layout()
        options = db.LoadLayoutOptions()
        options.warn_level = 0
        try:
            layout.read(arguments.gds, options)
        except RuntimeError as error:
            raise Refused(f"cannot read {arguments.gds}: {str(error).splitlines()[0][:200]}") from None
        if arguments.top:
            if not layout.has_cell(arguments.top):
                raise Refused(f"{arguments.gds} has no cell {arguments.top}")
            top = layout.cell(arguments.top)
        else:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise Refused(f"{arguments.gds} has {len(tops)} top cells: name one with --top")
            top = tops[0]
        unexpected = sorted(cell.name for cell in layout.each_cell()
                            if SPIRAL_NAME.match(cell.name) and cell.name not in expected)
        if unexpected:
            raise Refused(f"no expectation for the spiral cells {', '.join(unexpected)}")
        if not expected:
            raise Refused(f"{arguments.gds} has no spiral cell and none is expected")
    except Refused as why:
        print(f"spiral check: FAIL: {why}")
        return 1
    found, numbers = {}, {f"expected:{name}": values for name, values in expected.items()}
    for name in expected:
        if layout.has_cell(name):
            try:
                found[name] = read_spiral(layout, layout.cell(name))
                numbers[f"drawn:{name}"] = drawn_numbers(found[name], layout.dbu)
            except Refused as why:
                found[name] = str(why)
    try:
        kit, paths, refused, inductances, shields = model(numbers)
    except Refused as why:
        print(f"spiral check: FAIL: {why}")
        return 1
    where = {name: placements(layout, top, layout.cell(name)) for name in expected if layout.has_cell(name)}
    surroundings = Surroundings(layout, top, {name: (layout.cell(name), places) for name, places in where.items()})
    spirals = []
    for name in expected:
        if isinstance(found.get(name), dict) and f"drawn:{name}" in paths and f"drawn:{name}" in inductances:
            width = found[name]["underpass"].width() * layout.dbu
            for trans in where[name]:
                spirals.append((name, trans, placed(trans, where[name], layout.dbu), paths[f"drawn:{name}"][0], width,
                                inductances[f"drawn:{name}"]))
    pairs, coupled = couplings(layout, spirals)
    failed = 0
    for name, values in expected.items():
        drawn = found.get(name)
        if f"expected:{name}" in refused:
            lines = [f"{name}: FAIL: the expectation is no spiral: {refused[f'expected:{name}']}"]
        elif drawn is None:
            lines = [f"{name}: FAIL: {arguments.gds} has no cell {name}"]
        elif isinstance(drawn, str):
            lines = [f"{name}: FAIL: its shapes are no spiral: {drawn}"]
        elif f"drawn:{name}" in refused:
            lines = [f"{name}: FAIL: the drawn numbers are no spiral: {refused[f'drawn:{name}']}"]
        else:
            lines = check_cell(layout, top, surroundings, layout.cell(name), values, drawn, paths, shields, kit,
                               where[name], coupled.get(name, []))
        failed += not lines[0].endswith(": ok")
        print("\n".join(lines), flush=True)
    for line in pairs:
        print(line)
    print(f"spiral check: {len(expected) - failed} of {len(expected)} spirals pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
