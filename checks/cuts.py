# ============================================================================
# cuts.py                       Cut redundancy of every drawn connection
# ============================================================================

# Run as: $PYTHON_EXE checks/cuts.py [--template TCL] REPORT GDS ..., from
# any folder. Each GDS must hold a top cell named as the file. The cut rule
# is read from the template through tclsh (TCLSH names another one). Exits 1
# where a connection has fewer cuts than the rule asks or cannot be judged,
# and 2 where the check cannot run.

import os
import pathlib
import subprocess
import sys
import tempfile
import traceback

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "sky130_hd.tcl"

# GDS layer and datatype
LAYERS = {
    "difftap":  (65, 20),
    "poly":     (66, 20),
    "licon1":   (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "boundary": (235, 4),
}

# Template values and how each is parsed
LENGTHS = ("beside_wide", "two_cuts_wide", "two_cuts_narrow")
COUNTS = ("gate_cuts", "mcon_cuts", "via_cuts")
TEXTS = ("gate_reason",)

READER = """
source $::env(CUTS_TEMPLATE)
set rule [dict get $::template cut_rule]
foreach key {%s} {
    puts "cut_rule $key [dict get $rule $key]"
}
puts "row_height [dict get $::template row_height]"
""" % " ".join(LENGTHS + COUNTS + TEXTS)

KINDS = ("diffusion", "gate", "mcon")


class Stop(Exception):
    """The check cannot run."""


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

def read_template(path, tclsh):
    # tclsh goes on after an error in a script read from its standard input
    # and exits 0, so the reader is run from a file of its own.
    env = dict(os.environ, CUTS_TEMPLATE=str(path))
    with tempfile.TemporaryDirectory() as folder:
        reader = pathlib.Path(folder) / "reader.tcl"
        reader.write_text(READER)
        try:
            result = subprocess.run([tclsh, str(reader)], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, env=env, timeout=120)
        except (OSError, subprocess.SubprocessError) as error:
            raise Stop(f"{tclsh} cannot run: {error}")
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[0]
        raise Stop(f"{tclsh} exited {result.returncode} on {path}: {last}")

    found = {}
    for line in result.stdout.splitlines():
        if not line.strip():
            continue
        words = line.split(" ", 2)
        if words[0] == "cut_rule" and len(words) == 3:
            key, text = words[1], words[2]
        elif words[0] == "row_height" and len(words) == 2:
            key, text = words[0], words[1]
        else:
            raise Stop(f"template print from {path} cannot be parsed: {line!r}")
        if key in found:
            raise Stop(f"template print from {path} repeats {key}")
        found[key] = text.strip()

    rule = {}
    for key in LENGTHS + ("row_height",):
        rule[key] = length(found, key, path)
    for key in COUNTS:
        text = found.get(key)
        if text is None or not text.isdigit() or int(text) < 1:
            raise Stop(f"template {path}: {key} is {text!r}, not a count of cuts")
        rule[key] = int(text)
    for key in TEXTS:
        if not found.get(key):
            raise Stop(f"template {path}: {key} is empty")
        rule[key] = found[key]
    unknown = set(found) - set(rule)
    if unknown:
        raise Stop(f"template print from {path} holds unknown keys {sorted(unknown)}")
    return rule


def length(found, key, path):
    text = found.get(key)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Stop(f"template {path}: {key} is {text!r}, not a length")
    if not 0 < value < 1000:
        raise Stop(f"template {path}: {key} is {text!r}, not a length in um")
    return value


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def pieces(region):
    return [db.Region(polygon) for polygon in region.merged().each()]


def owners(candidates, shape):
    """Indices of the candidate regions that overlap shape by some area."""
    box = shape.bbox()
    return [index for index, piece in enumerate(candidates)
            if piece.bbox().overlaps(box) and not (piece & shape).is_empty()]


def centre(cuts):
    box = db.Box()
    for cut in cuts:
        box += cut.bbox()
    return box.center()


def microns(value):
    """A rule value as written in the template: two decimals at least."""
    text = f"{value:.3f}".rstrip("0")
    return text + "0" * max(0, 2 - len(text.split(".")[1]))


def beside(cut, island, along_x):
    """Diffusion past the cut on its nearer side across the finger."""
    box = cut.bbox()
    outer = island.bbox().enlarged(1, 1)
    if along_x:
        band = db.Region(db.Box(outer.left, box.bottom, outer.right, box.top))
    else:
        band = db.Region(db.Box(box.left, outer.bottom, box.right, outer.top))
    gaps = band - island
    low = high = None
    for gap in gaps.each():
        edge = gap.bbox()
        if along_x:
            if edge.right <= box.left:
                low = box.left - edge.right if low is None else min(low, box.left - edge.right)
            elif edge.left >= box.right:
                high = edge.left - box.right if high is None else min(high, edge.left - box.right)
        else:
            if edge.top <= box.bottom:
                low = box.bottom - edge.top if low is None else min(low, box.bottom - edge.top)
            elif edge.bottom >= box.top:
                high = edge.bottom - box.top if high is None else min(high, edge.bottom - box.top)
    return min(low, high)


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Stop(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Stop(f"{path} cannot be read: {error}")
    cell = layout.cell(path.stem)
    if cell is None or not cell.is_top():
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise Stop(f"{path} has no top cell {path.stem} (top cells: {tops})")
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return layout, cell.name, shapes


def judge(path, rule):
    """Connections of one cell as site records, and faults that stop a judgement."""
    # The regions read their shapes from the layout lazily, so the layout is
    # held here until the cell is judged.
    layout, name, shapes = load(path)
    dbu = layout.dbu
    grid = lambda value: round(value / dbu)
    um = lambda value: value * dbu
    sites = []
    faults = []

    def site(kind, layer, cuts, asked, reason):
        point = centre(cuts)
        sites.append({"cell": name, "kind": kind, "layer": layer, "x": um(point.x),
                      "y": um(point.y), "cuts": len(cuts), "asked": asked, "reason": reason})

    def fault(cut, text):
        point = cut.bbox().center()
        faults.append(f"{name} at ({um(point.x):.3f}, {um(point.y):.3f}) um: {text}")

    diff = shapes["difftap"].merged()
    poly = shapes["poly"].merged()
    islands = pieces(diff)
    terminals = pieces(diff - poly)
    gates = pieces(diff & poly)
    polys = pieces(poly)
    lis = pieces(shapes["li1"])
    cuts = pieces(shapes["licon1"])

    if not cuts:
        raise Stop(f"{path} holds no licon1 ({LAYERS['licon1'][0]}/{LAYERS['licon1'][1]})")
    if not gates:
        raise Stop(f"{path} holds no transistor gate (poly over difftap)")

    # Licons by what they join
    diffusion = {}
    gate = {}
    for cut in cuts:
        on_li = owners(lis, cut)
        on_diff = owners(terminals, cut)
        on_gate = owners(gates, cut)
        on_poly = owners(polys, cut)
        if not on_li:
            fault(cut, "licon1 without li1 over it")
        elif on_gate or len(on_diff) > 1:
            fault(cut, "licon1 over a transistor gate")
        elif on_diff and on_poly:
            fault(cut, "licon1 on both poly and diffusion")
        elif on_diff:
            diffusion.setdefault((on_diff[0], on_li[0]), []).append(cut)
        elif on_poly:
            gate.setdefault((on_poly[0], on_li[0]), []).append(cut)
        else:
            fault(cut, "licon1 on neither poly nor diffusion")

    # Diffusion contacts
    two_wide = grid(rule["two_cuts_wide"])
    two_narrow = grid(rule["two_cuts_narrow"])
    beside_wide = grid(rule["beside_wide"])
    for (terminal, _), group in sorted(diffusion.items()):
        area = terminals[terminal]
        widths = []
        vertical = set()
        for piece in gates:
            if not piece.bbox().touches(area.bbox()):
                continue
            shared = piece.edges() & area
            if shared.length() == 0:
                continue
            upright = {edge.dx() == 0 for edge in shared.each()}
            vertical |= upright
            extent = piece.bbox()
            widths.append(extent.height() if upright == {True} else extent.width())
        if not widths:
            fault(group[0], "diffusion contact serves no transistor")
            continue
        if len(vertical) != 1:
            fault(group[0], "diffusion contact between gates of two orientations")
            continue
        island = islands[owners(islands, group[0])[0]]
        if any(not (cut - island).is_empty() for cut in group):
            fault(group[0], "licon1 not inside its diffusion")
            continue

        finger = min(widths)
        room = min(beside(cut, island, vertical == {True}) for cut in group)
        least = two_wide if room >= beside_wide else two_narrow
        asked = 2 if finger >= least else 1
        if asked == 1:
            reason = f"finger {um(finger):.3f} um, under {microns(um(least))} um"
        else:
            reason = f"finger {um(finger):.3f} um, two cuts from {microns(um(least))} um"
        site("diffusion", "licon1", group, asked, reason)

    # Gate contacts
    for _, group in sorted(gate.items()):
        asked = rule["gate_cuts"]
        site("gate", "licon1", group, asked, f"gate contact: {rule['gate_reason']}" if asked == 1 else "gate contact")

    # mcons by the li1 and met1 overlap that holds them
    if not shapes["via"].is_empty():
        raise Stop(f"{path} holds via1 ({LAYERS['via'][0]}/{LAYERS['via'][1]}), which this check does not judge")
    boundary = shapes["boundary"].bbox()
    if boundary.empty():
        raise Stop(f"{path} has no prBoundary ({LAYERS['boundary'][0]}/{LAYERS['boundary'][1]})")
    height = grid(rule["row_height"])
    lines = range(boundary.bottom, boundary.top + 1, height)
    metals = pieces(shapes["met1"])
    places = pieces(shapes["li1"] & shapes["met1"])
    held = {}
    for cut in pieces(shapes["mcon"]):
        found = owners(places, cut)
        if not found or not (cut - places[found[0]]).is_empty():
            fault(cut, "mcon not covered by both li1 and met1")
            continue
        held.setdefault(found[0], []).append(cut)
    for place, group in sorted(held.items()):
        metal = metals[owners(metals, places[place])[0]].bbox()
        rail = (metal.left <= boundary.left and metal.right >= boundary.right
                and any(metal.bottom < line < metal.top for line in lines))
        asked = rule["mcon_cuts"] if rail else rule["via_cuts"]
        reason = "rail" if rail else "via"
        site("mcon", "mcon", group, asked, reason + (": the cut rule asks one cut" if asked == 1 else ""))

    return name, sites, faults


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def header(paths):
    return ["# Cut redundancy, generated by checks/cuts.py from " + " ".join(str(path) for path in paths), ""]


def report(paths, cells, faults):
    lines = header(paths)
    every = [entry for _, sites in cells for entry in sites]
    single = lambda entry: entry["cuts"] == 1 and entry["asked"] == 1
    order = lambda entry: (entry["cell"], KINDS.index(entry["kind"]), entry["x"], entry["y"])
    short = sorted((entry for entry in every if entry["cuts"] < entry["asked"]), key=order)

    lines += ["Single-cut sites", ""]
    lines.append(f"{'cell':<16}{'x (um)':>8}{'y (um)':>9}  {'layer':<8}reason")
    for name, sites in cells:
        for entry in sorted(filter(single, sites), key=order):
            lines.append(f"{name:<16}{entry['x']:8.3f}{entry['y']:9.3f}  {entry['layer']:<8}{entry['reason']}")

    if short or faults:
        lines += ["", "Connections short of cuts", ""]
        for entry in short:
            lines.append(f"{entry['cell']} at ({entry['x']:.3f}, {entry['y']:.3f}) um, {entry['layer']}: "
                         f"{entry['cuts']} of {entry['asked']} cuts, {entry['reason']}")
        lines += faults

    lines += ["", "Single-cut sites per cell", ""]
    lines.append(f"{'cell':<16}{'diffusion':>10}{'gate':>6}{'mcon':>6}{'total':>7}{'short':>7}")
    for name, sites in cells:
        counts = [sum(1 for entry in sites if entry["kind"] == kind and single(entry)) for kind in KINDS]
        missing = sum(1 for entry in sites if entry["cuts"] < entry["asked"])
        lines.append(f"{name:<16}{counts[0]:10d}{counts[1]:6d}{counts[2]:6d}{sum(counts):7d}{missing:7d}")

    lines.append("")
    if short or faults:
        parts = []
        if short:
            parts.append(f"{len(short)} connection{'s' * (len(short) != 1)} short of cuts")
        if faults:
            parts.append(f"{len(faults)} connection{'s' * (len(faults) != 1)} not judged")
        lines.append("cuts: FAIL, " + ", ".join(parts))
    else:
        lines.append(f"cuts: every connection has the cuts that the cut rule asks "
                     f"({len(every)} connections in {len(cells)} cell{'s' * (len(cells) != 1)})")
    return lines, bool(short or faults)


def write(path, lines):
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    arguments = list(argv)
    template = TEMPLATE
    if arguments[:1] == ["--template"] and len(arguments) > 1:
        template = pathlib.Path(arguments[1])
        arguments = arguments[2:]
    if len(arguments) < 2 or arguments[0].startswith("-"):
        print("usage: checks/cuts.py [--template TCL] REPORT GDS ...", file=sys.stderr)
        return 2
    target, paths = arguments[0], arguments[1:]

    try:
        rule = read_template(template, os.environ.get("TCLSH", "tclsh"))
        cells = []
        faults = []
        for path in paths:
            name, sites, found = judge(path, rule)
            cells.append((name, sites))
            faults += found
    except Stop as error:
        write(target, header(paths) + [f"cuts: not judged, {error}"])
        print(f"cuts: {error}", file=sys.stderr)
        return 2

    lines, failed = report(paths, cells, faults)
    write(target, lines)
    if failed:
        start = lines.index("Connections short of cuts") + 2
        for line in lines[start:lines.index("Single-cut sites per cell") - 1]:
            print(f"cuts: {line}", file=sys.stderr)
    print(lines[-1])
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception:
        traceback.print_exc()
        print("cuts: the check crashed", file=sys.stderr)
        sys.exit(2)
