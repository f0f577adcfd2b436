#!/usr/bin/env python3
# ============================================================================
# margins.py                    Spacing margins of every drawn layer pair
# ============================================================================

# Run as: $PYTHON_EXE checks/margins.py REPORT GDS ...
# Each GDS holds the cell named by its file stem. Exit status is 0 when every
# judged spacing meets its rule plus margin, 1 on a violation and 2 when the
# check cannot run.

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import textwrap
import traceback

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "sky130_hd.tcl"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_GDS = KIT / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
NEIGHBOURS = (
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__dfxtp_1",
)

DBU = 0.001
SEARCH = 1.0


class CheckError(Exception):
    pass

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

DRAWN = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "psdm":   (94, 20),
    "npc":    (95, 20),
}
BOUNDARIES = ((235, 4), (236, 0), (81, 4))

# Derived layers, each with the drawn layers whose shapes it is made of. A
# derived shape is taken as a part of the cell that owns those shapes.
DERIVED = {
    "difftap":  (lambda drawn: drawn["diff"] + drawn["tap"],              ("diff", "tap")),
    "gate":     (lambda drawn: drawn["poly"] & drawn["diff"],             ("poly",)),
    "field":    (lambda drawn: drawn["poly"] - drawn["diff"],             ("poly",)),
    "dcon":     (lambda drawn: drawn["licon"].overlapping(drawn["diff"] + drawn["tap"]), ("licon",)),
    "pcon":     (lambda drawn: drawn["licon"].overlapping(drawn["poly"]), ("licon",)),
    "pdiff":    (lambda drawn: drawn["diff"] & drawn["psdm"],             ("diff",)),
}

# The names of the spacing table are read as follows where a plain lookup
# would be wrong. difftap.3 and licon.14 hold for tap (65/44) as for diff.
# poly.4 holds for poly on field only, so gates are cut out of the poly.
MEANINGS = {
    ("diff", "diff"):  ("difftap", "difftap"),
    ("poly", "diff"):  ("field", "diff"),
    ("pcon", "diff"):  ("pcon", "difftap"),
}


def meaning(pair):
    if pair in MEANINGS:
        return MEANINGS[pair]
    for name in pair:
        if name not in DRAWN and name not in DERIVED:
            raise CheckError(f"no layer is known for {name} of pair {{{' '.join(pair)}}}")
    return pair


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

PRINT_TABLE = r"""
if {[catch {source [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
dict for {pair entry} [dict get $::template spacing] {
    puts [list pair {*}$pair {*}$entry]
}
puts end
"""

NUMBER = r"[0-9]+(?:\.[0-9]+)?"
ROW = re.compile(rf"^pair (\w+) (\w+) (\S+) ({NUMBER}) ({NUMBER})$")


def rule_table(tclsh, template):
    if not pathlib.Path(template).is_file():
        raise CheckError(f"no template {template}")
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(PRINT_TABLE)
    try:
        result = subprocess.run([tclsh, script.name, str(template)], capture_output=True,
                                text=True, timeout=60, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CheckError(f"tclsh {tclsh} does not run: {error}")
    finally:
        os.unlink(script.name)
    if result.returncode != 0:
        raise CheckError(f"tclsh exited {result.returncode} on {template}: {result.stderr.strip()}")

    lines = result.stdout.splitlines()
    if not lines or lines[-1] != "end":
        raise CheckError(f"tclsh printed no complete spacing table for {template}")
    table = {}
    for line in lines[:-1]:
        match = ROW.match(line)
        if not match:
            raise CheckError(f"unparsable spacing row from tclsh: {line!r}")
        first, second, rule, value, margin = match.groups()
        pair = (first, second)
        if pair in table:
            raise CheckError(f"pair {{{first} {second}}} is given twice")
        meaning(pair)
        if float(value) <= 0:
            raise CheckError(f"pair {{{first} {second}}} has no positive rule value")
        table[pair] = (rule, float(value), float(margin))
    if not table:
        raise CheckError(f"the spacing table of {template} is empty")
    return table


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

class Cell:
    def __init__(self, name, width, drawn):
        self.name = name
        self.width = width
        self.drawn = drawn


def lef_size(path, name):
    if not path.is_file():
        return None
    text = path.read_text()
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not match:
        return None
    size = re.search(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})", match.group(1))
    return (float(size.group(1)), float(size.group(2))) if size else None


def read_layout(path):
    if not pathlib.Path(path).is_file():
        raise CheckError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    return layout


def load_cell(layout, name, path, lef):
    if not layout.has_cell(name):
        raise CheckError(f"cell {name} is not in {path}")
    cell = layout.cell(name)
    scale = db.ICplxTrans(layout.dbu / DBU)

    def region(layer):
        index = layout.find_layer(db.LayerInfo(*layer))
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).transformed(scale)

    # Abutment edge from prBoundary, areaid.standardc or the LEF size
    box = None
    for layer in BOUNDARIES:
        outline = region(layer)
        if not outline.is_empty():
            box = outline.bbox()
            break
    if box is None:
        size = lef_size(lef, name)
        if size is None:
            raise CheckError(f"cell {name} in {path} has no boundary and no SIZE in {lef}")
        box = db.Box(0, 0, round(size[0] / DBU), round(size[1] / DBU))

    shift = db.Trans(-box.left, -box.bottom)
    drawn = {name_: region(layer).transformed(shift).merged() for name_, layer in DRAWN.items()}
    return Cell(name, box.width(), drawn)


# ----------------------------------------------------------------------------
# Arrangements
# ----------------------------------------------------------------------------

class Arrangement:
    def __init__(self, label, centre, neighbours):
        self.label = label
        self.centre = centre
        self.neighbours = neighbours


def placed(cell, x, mirrored):
    if mirrored:
        trans = db.Trans(db.Trans.M90, cell.width + x, 0)
    else:
        trans = db.Trans(x, 0)
    return {name: region.transformed(trans) for name, region in cell.drawn.items()}


def arrangements(cell, kit_cells):
    width = cell.width
    yield Arrangement("alone", cell, [])
    yield Arrangement("abutted to itself", cell, [(cell, width, False)])
    yield Arrangement("between mirrored copies", cell,
                      [(cell, -width, True), (cell, width, True)])
    # Kit cells are placed flipped as well, because a placer can flip them
    for kit in kit_cells:
        for mirrored in (False, True):
            label = f"between {kit.name}" + (" flipped" if mirrored else "")
            yield Arrangement(label, cell, [(kit, -kit.width, mirrored), (kit, width, mirrored)])


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

class Owner:
    """Shapes of the centre cell, searched by position in half dbu."""

    STRIP = 2000

    def __init__(self, region):
        self.strips = {}
        doubled = region.transformed(db.ICplxTrans(2.0))
        for polygon in doubled.each():
            box = polygon.bbox()
            for strip in range(box.left // self.STRIP, box.right // self.STRIP + 1):
                self.strips.setdefault(strip, []).append((box, polygon))

    def holds(self, point):
        x, y = round(2 * point[0]), round(2 * point[1])
        probe = db.Box(x - 1, y - 1, x + 1, y + 1)
        for box, polygon in self.strips.get(x // self.STRIP, ()):
            if box.touches(probe) and polygon.touches(probe):
                return True
        return False


def point_on_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    if length == 0:
        return start
    t = ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length
    t = min(1.0, max(0.0, t))
    return (start[0] + t * dx, start[1] + t * dy)


def closest(first, second):
    """Distance and nearest points of two edges, in dbu.

    Parallel edges that face each other are met in the middle of their
    common stretch, so that a gap is owned by the cell where it lies and
    not by a shape that only ends beside it. The distance is rounded to
    a millionth of a dbu, so that edges which touch give exactly zero.
    """
    distance, near, far = nearest(first, second)
    return round(distance, 6), near, far


def nearest(first, second):
    a, b = (first.p1.x, first.p1.y), (first.p2.x, first.p2.y)
    c, d = (second.p1.x, second.p1.y), (second.p2.x, second.p2.y)
    if first.intersects(second) and not first.is_parallel(second):
        point = first.intersection_point(second)
        return 0.0, (point.x, point.y), (point.x, point.y)

    ux, uy = b[0] - a[0], b[1] - a[1]
    vx, vy = d[0] - c[0], d[1] - c[1]
    length = ux * ux + uy * uy
    if length and vx * vx + vy * vy and ux * vy - uy * vx == 0:
        low, high = sorted(((p[0] - a[0]) * ux + (p[1] - a[1]) * uy) / length for p in (c, d))
        low, high = max(0.0, low), min(1.0, high)
        if low <= high:
            t = (low + high) / 2
            near = (a[0] + t * ux, a[1] + t * uy)
            far = point_on_segment(near, c, d)
            return math.dist(near, far), near, far

    candidates = []
    for point in (a, b):
        other = point_on_segment(point, c, d)
        candidates.append((math.dist(point, other), point, other))
    for point in (c, d):
        other = point_on_segment(point, a, b)
        candidates.append((math.dist(other, point), other, point))
    return min(candidates)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

class Result:
    def __init__(self, pair, rule, value, margin):
        self.pair = pair
        self.rule = rule
        self.value = value
        self.margin = margin
        self.required = round((value + margin) / DBU)
        self.window = self.required + round(SEARCH / DBU)
        self.least = None
        self.absent = False
        self.violations = {}

    def record(self, distance, place):
        if self.least is None or distance < self.least:
            self.least = distance
        if distance < self.required - 1e-6:
            key = (round(place[0]), round(place[1]))
            if key not in self.violations or distance < self.violations[key]:
                self.violations[key] = distance


def layers_of(arrangement):
    """Drawn and derived layers of the whole row and of its centre cell."""
    drawn = {name: region.dup() for name, region in arrangement.centre.drawn.items()}
    for cell, x, mirrored in arrangement.neighbours:
        for name, region in placed(cell, x, mirrored).items():
            drawn[name] += region
    drawn = {name: region.merged() for name, region in drawn.items()}
    centre = arrangement.centre.drawn

    every = dict(drawn)
    owned = dict(centre)
    for name, (derive, sources) in DERIVED.items():
        every[name] = derive(drawn).merged()
        own = db.Region()
        for source in sources:
            own += centre[source]
        owned[name] = own.merged()
    return every, owned


def measure(pair, entry, every, owned):
    result = Result(pair, *entry)
    first, second = meaning(pair)
    own = (every[first] & owned[first]) + (every[second] & owned[second])
    if every[first].is_empty() or every[second].is_empty() or own.is_empty():
        result.absent = True
        return result
    metrics = db.Metrics.Euclidian
    own_first, own_second = Owner(owned[first]), Owner(owned[second])

    # Same-layer spacing is checked on the merged layer and takes in the
    # notches of one polygon, as the kit's deck does.
    if first == second:
        edge_pairs = every[first].space_check(result.window, False, metrics)
    else:
        edge_pairs = every[first].separation_check(every[second], result.window, False, metrics)

    # Field poly butts the diffusion of its own gate, so a touch along a gate
    # edge is not a poly.4 spacing.
    gate_edges = every["gate"].edges() if first == "field" else None

    for edge_pair in edge_pairs.each():
        distance, near, far = closest(edge_pair.first, edge_pair.second)
        if first == second:
            judged = own_first.holds(near) or own_first.holds(far)
        else:
            judged = own_first.holds(near) or own_second.holds(far)
        if not judged:
            continue
        if gate_edges is not None and distance == 0:
            if not (db.Edges([edge_pair.first]) & gate_edges).is_empty():
                continue
        result.record(distance, ((near[0] + far[0]) / 2, (near[1] + far[1]) / 2))

    # Shapes of two layers that overlap are a spacing of zero
    if first != second:
        overlap = (every[first] & every[second]).overlapping(owned[first] + owned[second])
        for polygon in overlap.each():
            centre = polygon.bbox().center()
            result.record(0.0, (centre.x, centre.y))
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def um(value):
    return f"{value * DBU:.3f}"


def least_text(result):
    if result.absent:
        return "no shape"
    if result.least is None:
        return f"> {um(result.window)}"
    return f"{math.floor(result.least * DBU * 10000 + 1e-6) / 10000:.4f}"


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_report(path, template, kit, sections, verdict):
    command = " ".join([shown(sys.argv[0])] + sys.argv[1:])
    notes = (
        f"Required spacing is the rule value plus its margin from the spacing table of "
        f"{shown(template)}, in um. Spacing is Euclidean, edge to edge, and for a pair of "
        f"one layer it takes in the notches of a merged polygon. Shapes of two layers that "
        f"overlap have a spacing of zero. diff stands for diff or tap in difftap.3 and "
        f"licon.14, and poly.4 applies to poly off the gate, whose touch along a gate edge "
        f"is left out. A pair is judged only where a shape of the cell itself is at its "
        f"nearest points. Places are in um, with the cell from x = 0 to its width, and a "
        f"least spacing of > X means that no judged pair is closer."
    )
    lines = [
        f"Generated by {shown(sys.argv[0])}, do not edit.",
        f"Command: $PYTHON_EXE {command}",
        f"Kit: {kit}",
        "",
        textwrap.fill(notes, 78),
        "",
    ]
    lines += sections
    lines.append(verdict)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def section(number, cell, arrangement, results):
    lines = [f"{number} {cell.name} {arrangement.label} (width {um(cell.width)} um)", ""]
    lines.append(f"  {'pair':<14}{'rule':<11}{'value':>7}{'margin':>8}{'required':>10}{'least':>11}  status")
    found = []
    for result in results:
        status = "FAIL" if result.violations else "pass"
        lines.append(f"  {' '.join(result.pair):<14}{result.rule:<11}{result.value:>7.3f}"
                     f"{result.margin:>8.3f}{um(result.required):>10}{least_text(result):>11}  {status}")
        for (x, y), distance in sorted(result.violations.items()):
            found.append(f"  {' '.join(result.pair):<14}{result.rule:<11}"
                         f"at ({um(x)}, {um(y)})  spacing {distance * DBU:.4f} < {um(result.required)}")
    lines.append("")
    if found:
        lines.append("  Violations")
        lines += found
        lines.append("")
    return lines, len(found)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run(arguments):
    table = rule_table(arguments.tclsh, arguments.template)

    cells = []
    for source in arguments.gds:
        path = pathlib.Path(source)
        lef = path.parent.parent / "lef" / f"{path.stem}.lef"
        cells.append(load_cell(read_layout(path), path.stem, path, lef))
    kit_layout = read_layout(arguments.kit)
    kit_cells = [load_cell(kit_layout, name, arguments.kit, arguments.kit_lef) for name in NEIGHBOURS]

    sections = []
    count = 0
    arranged = 0
    for major, cell in enumerate(cells, 1):
        for minor, arrangement in enumerate(arrangements(cell, kit_cells), 1):
            every, owned = layers_of(arrangement)
            results = [measure(pair, entry, every, owned) for pair, entry in table.items()]
            lines, found = section(f"{major}.{minor}", cell, arrangement, results)
            sections += lines
            count += found
            arranged += 1

    if count:
        verdict = f"MARGINS FAIL ({count} violations in {arranged} arrangements of {len(cells)} cells)"
    else:
        verdict = f"MARGINS PASS ({len(table)} pairs in {arranged} arrangements of {len(cells)} cells)"
    write_report(arguments.report, arguments.template, arguments.kit, sections, verdict)
    print(verdict)
    return 1 if count else 0


def main():
    parser = argparse.ArgumentParser(description="Spacing margins of every drawn layer pair")
    parser.add_argument("report")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--tclsh", default="tclsh")
    parser.add_argument("--kit", default=str(KIT_GDS))
    parser.add_argument("--kit-lef", default=str(KIT_LEF))
    arguments = parser.parse_args()
    arguments.kit_lef = pathlib.Path(arguments.kit_lef)

    try:
        return run(arguments)
    except CheckError as error:
        message = f"MARGINS ERROR ({error})"
    except Exception:
        traceback.print_exc()
        message = "MARGINS ERROR (the check crashed)"
    print(message, file=sys.stderr)
    try:
        write_report(arguments.report, arguments.template, arguments.kit, [], message)
    except OSError:
        pass
    return 2


if __name__ == "__main__":
    sys.exit(main())
