# ============================================================================
# cuts.py                       Cut redundancy of every drawn connection
# ============================================================================

# Run as: $PYTHON_EXE checks/cuts.py [--template TCL] [--singles DIR] REPORT
# GDS ..., from any folder. Each GDS must hold a top cell named as the file,
# and its single-cut gate contacts and vias must be listed in DIR/NAME.cuts,
# where DIR is the folder cuts beside the GDS folder unless --singles names
# another. The cut rule and the rule values are read from the template through
# tclsh (TCLSH names another one). Exits 1 where a connection has fewer cuts
# than the rule asks, a listed single cut is not closed or a connection cannot
# be judged, and 2 where the check cannot run.

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import traceback

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "sky130_hd.tcl"

# GDS layer and datatype
LAYERS = {
    "nwell":    (64, 20),
    "difftap":  (65, 20),
    "poly":     (66, 20),
    "licon1":   (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "boundary": (235, 4),
}

# Template values read by the check
COUNTS = ("gate_cuts", "mcon_cuts", "via_cuts")
WIDTHS = ("licon", "mcon")
ENCLOSURES = ("li_licon_end", "met1_mcon", "met1_mcon_end", "poly_licon",
              "poly_licon_end", "npc_licon", "psdm_pdiff")

# Spacing pairs and the kit rule that each entry must name
SPACINGS = {
    "li li":       "li.3",
    "met1 met1":   "m1.2",
    "mcon mcon":   "ct.2",
    "licon licon": "licon.2",
    "pcon diff":   "licon.14",
    "pcon pdiff":  "licon.9",
    "pcon psdm":   "licon.9",
    "poly poly":   "poly.2",
    "poly diff":   "poly.4",
    "npc gate":    "npc.4",
    "npc dcon":    "licon.4",
    "npc npc":     "npc.2",
}
IMPLANTS = {"psdm": "psd.1"}

READER = """
source $::env(CUTS_TEMPLATE)
foreach key {two_cuts_wide %s} {
    puts "cut_rule $key [dict get $::template cut_rule $key]"
}
puts "row_height [dict get $::template row_height]"
foreach key {%s} {
    puts "widths $key [dict get $::template widths $key]"
}
foreach key {%s} {
    puts "enclosures $key [dict get $::template enclosures $key]"
}
foreach pair {%s} {
    puts "spacing [join $pair _] [dict get $::template spacing $pair]"
}
foreach key {%s} {
    puts "implant_widths $key [dict get $::template implant_widths $key]"
}
""" % (" ".join(COUNTS), " ".join(WIDTHS), " ".join(ENCLOSURES),
       " ".join("{%s}" % pair for pair in SPACINGS), " ".join(IMPLANTS))

# Words of each template print line
PRINTS = {"cut_rule": 3, "row_height": 2, "widths": 3, "enclosures": 3,
          "spacing": 5, "implant_widths": 5}

# Forms of a second cut that a single cut may name. Each limit is a spacing
# with its margin (gap), half of one with its margin from the cell edge
# (half), an enclosure without margin or an implant width with its margin.
FORMS = {
    ("licon", "diffusion", "licon.14"):  ("gap",        "pcon_diff"),
    ("licon", "diffusion", "licon.9"):   ("gap",        "pcon_pdiff"),
    ("licon", "strap",     "licon.2"):   ("gap",        "licon_licon"),
    ("licon", "pad",       "licon.2"):   ("gap",        "licon_licon"),
    ("mcon",  "rail",      "ct.2"):      ("gap",        "mcon_mcon"),
    ("li1",   "strap",     "li.3"):      ("gap",        "li_li"),
    ("li1",   "pad",       "li.3"):      ("gap",        "li_li"),
    ("li1",   "rail",      "li.3"):      ("gap",        "li_li"),
    ("li1",   "edge",      "li.3"):      ("half",       "li_li"),
    ("met1",  "rail",      "m1.2"):      ("gap",        "met1_met1"),
    ("met1",  "edge",      "m1.2"):      ("half",       "met1_met1"),
    ("poly",  "gate",      "poly.2"):    ("gap",        "poly_poly"),
    ("poly",  "pad",       "poly.2"):    ("gap",        "poly_poly"),
    ("poly",  "diffusion", "poly.4"):    ("gap",        "poly_diff"),
    ("poly",  "edge",      "poly.2"):    ("half",       "poly_poly"),
    ("npc",   "gate",      "npc.4"):     ("gap",        "npc_gate"),
    ("npc",   "strap",     "licon.4"):   ("gap",        "npc_dcon"),
    ("npc",   "edge",      "npc.2"):     ("half",       "npc_npc"),
    ("psdm",  "diffusion", "psd.5a"):    ("enclosure",  "psdm_pdiff"),
    ("psdm",  "edge",      "psd.1"):     ("implant",    "psdm"),
}
FORM_LAYERS = {
    "licon": ("licon", "li1", "poly", "npc", "psdm"),
    "mcon":  ("mcon", "li1", "met1"),
}
BLOCKERS = sorted({blocker for _, blocker, _ in FORMS})
RULES = sorted({rule for _, _, rule in FORMS})
NUMBER = re.compile(r"-?[0-9]+\.[0-9]{3}")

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
        words = line.split()
        if not words:
            continue
        if PRINTS.get(words[0]) != len(words):
            raise Stop(f"template print from {path} cannot be parsed: {line!r}")
        size = 1 if words[0] == "row_height" else 2
        key = " ".join(words[:size])
        if key in found:
            raise Stop(f"template print from {path} repeats {key}")
        found[key] = words[size:]

    asked = (["cut_rule two_cuts_wide", "row_height"] + [f"cut_rule {key}" for key in COUNTS]
             + [f"widths {key}" for key in WIDTHS] + [f"enclosures {key}" for key in ENCLOSURES]
             + [f"spacing {pair.replace(' ', '_')}" for pair in SPACINGS]
             + [f"implant_widths {key}" for key in IMPLANTS])
    unknown = set(found) - set(asked)
    if unknown:
        raise Stop(f"template print from {path} holds unknown keys {sorted(unknown)}")
    missing = [key for key in asked if key not in found]
    if missing:
        raise Stop(f"template print from {path} lacks {missing[0]}")

    value = lambda key: length(found[key][0], key, path)
    rule = {"two_cuts_wide": value("cut_rule two_cuts_wide"), "row_height": value("row_height")}
    for key in COUNTS:
        text = found[f"cut_rule {key}"][0]
        if not text.isdigit() or int(text) < 1:
            raise Stop(f"template {path}: {key} is {text!r}, not a count of cuts")
        rule[key] = int(text)
    rule["widths"] = {key: value(f"widths {key}") for key in WIDTHS}
    rule["enclosures"] = {key: value(f"enclosures {key}") for key in ENCLOSURES}
    rule["spacing"] = {}
    for pair, name in SPACINGS.items():
        rule["spacing"][pair.replace(" ", "_")] = entry(found, "spacing", pair, name, path)
    rule["implant"] = {key: entry(found, "implant_widths", key, name, path)
                       for key, name in IMPLANTS.items()}
    return rule


def length(text, key, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Stop(f"template {path}: {key} is {text!r}, not a length")
    if not 0 < value < 1000:
        raise Stop(f"template {path}: {key} is {text!r}, not a length in um")
    return value


def entry(found, group, key, name, path):
    """A rule entry of the template as its value and margin in um."""
    words = found[f"{group} {key.replace(' ', '_')}"]
    if words[0] != name:
        raise Stop(f"template {path}: {group} {{{key}}} is rule {words[0]}, not {name}")
    value = length(words[1], f"{group} {{{key}}}", path)
    try:
        margin = float(words[2])
    except ValueError:
        margin = -1
    if not 0 <= margin < 1:
        raise Stop(f"template {path}: {group} {{{key}}} has margin {words[2]!r}, not a length in um")
    return value, margin


def limits(rule, dbu):
    """Form limits, growths and second-cut steps in database units."""
    grid = lambda value: round(value / dbu)
    spacing = rule["spacing"]
    limit = {}
    for key, (kind, source) in FORMS.items():
        if kind == "gap":
            limit[key] = grid(sum(spacing[source]))
        elif kind == "half":
            limit[key] = grid(spacing[source][0] / 2 + spacing[source][1])
        elif kind == "enclosure":
            limit[key] = grid(rule["enclosures"][source])
        else:
            limit[key] = grid(sum(rule["implant"][source]))
    grow = {key: grid(value) for key, value in rule["enclosures"].items()}
    grow["psdm_around"] = grid(sum(spacing["pcon_psdm"]))
    step = {"licon": grid(rule["widths"]["licon"] + sum(spacing["licon_licon"])),
            "mcon": grid(rule["widths"]["mcon"] + sum(spacing["mcon_mcon"]))}
    return limit, grow, step


# ----------------------------------------------------------------------------
# Single-cut list
# ----------------------------------------------------------------------------

def read_singles(path, step, dbu):
    """Records of a single-cut list, keyed by kind and cut centre in database units."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Stop(f"no single-cut list {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Stop(f"{path} cannot be read: {error}")

    def garbled(number, text):
        return Stop(f"{path} line {number}: {text}")

    def grid(word, number):
        if not NUMBER.fullmatch(word):
            raise garbled(number, f"{word!r} is not a length in um with three decimals")
        return round(float(word) / dbu)

    def complete(record):
        if record is not None and len(record["forms"]) != 4:
            raise garbled(record["line"], f"single {record['kind']} has {len(record['forms'])} forms, not four")

    records = {}
    record = None
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise garbled(number, "text after end")
        if words[0] == "single" and len(words) == 5:
            complete(record)
            kind = words[1]
            if kind not in FORM_LAYERS:
                raise garbled(number, f"unknown kind {kind!r}")
            point = (grid(words[2], number), grid(words[3], number))
            if (kind, point) in records:
                raise garbled(number, f"repeats single {kind} {words[2]} {words[3]}")
            record = {"kind": kind, "x": point[0], "y": point[1], "net": words[4],
                      "forms": [], "line": number}
            records[(kind, point)] = record
        elif words[0] == "form" and len(words) == 6:
            if record is None:
                raise garbled(number, "form before any single")
            if len(record["forms"]) == 4:
                raise garbled(number, f"single {record['kind']} has more than four forms")
            offset = (grid(words[1], number), grid(words[2], number))
            pitch = step[record["kind"]]
            if offset not in ((pitch, 0), (-pitch, 0), (0, pitch), (0, -pitch)):
                raise garbled(number, f"offset {words[1]} {words[2]} is not "
                                      f"{pitch * dbu:.3f} um along x or y")
            if any(form["offset"] == offset for form in record["forms"]):
                raise garbled(number, f"repeats offset {words[1]} {words[2]}")
            layer, blocker, rule = words[3:]
            if layer not in FORM_LAYERS["licon"] + FORM_LAYERS["mcon"]:
                raise garbled(number, f"unknown layer {layer!r}")
            if blocker not in BLOCKERS:
                raise garbled(number, f"unknown blocker {blocker!r}")
            if rule not in RULES:
                raise garbled(number, f"unknown rule {rule!r}")
            if layer not in FORM_LAYERS[record["kind"]]:
                raise garbled(number, f"layer {layer} is no form of a single {record['kind']}")
            if (layer, blocker, rule) not in FORMS:
                raise garbled(number, f"{blocker} does not close {layer} under {rule}")
            record["forms"].append({"offset": offset, "layer": layer, "blocker": blocker, "rule": rule})
        elif words == ["end"]:
            complete(record)
            ended = True
        else:
            raise garbled(number, f"cannot be parsed: {line.strip()!r}")
    if not ended:
        raise garbled(max(1, len(lines)), "the list has no end")
    return records


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def pieces(region):
    return [db.Region(polygon) for polygon in region.merged().each()]


def outline(piece):
    return next(piece.each())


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


def meets(edge, box):
    """Whether an edge touches or crosses a box."""
    low, high = 0.0, 1.0
    for start, delta, least, most in ((edge.x1, edge.dx(), box.left, box.right),
                                      (edge.y1, edge.dy(), box.bottom, box.top)):
        if delta == 0:
            if not least <= start <= most:
                return False
            continue
        first, second = sorted(((least - start) / delta, (most - start) / delta))
        low, high = max(low, first), min(high, second)
        if low > high:
            return False
    return True


def point_to_box(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return dx * dx + dy * dy


def point_to_edge(x, y, edge):
    dx, dy = edge.dx(), edge.dy()
    along = dx * dx + dy * dy
    t = 0.0 if along == 0 else max(0.0, min(1.0, ((x - edge.x1) * dx + (y - edge.y1) * dy) / along))
    return (x - edge.x1 - t * dx) ** 2 + (y - edge.y1 - t * dy) ** 2


def edge_to_box(edge, box):
    if meets(edge, box):
        return 0
    corners = ((box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top))
    return min([point_to_box(edge.x1, edge.y1, box), point_to_box(edge.x2, edge.y2, box)]
               + [point_to_edge(x, y, edge) for x, y in corners])


def separation(box, shape):
    """Squared Euclidean distance from a box to a polygon or an edge, 0 where they meet."""
    if isinstance(shape, db.Edge):
        return edge_to_box(shape, box)
    outer = shape.bbox()
    if box.overlaps(outer) and shape.inside(box.center()):
        return 0
    return min(edge_to_box(edge, box) for edge in shape.each_edge())


def form_shape(kind, layer, cut, offset, grow):
    """The shape that the second cut of a form stands for on its layer."""
    second = cut.moved(*offset)
    if layer in ("licon", "mcon"):
        return second
    both = cut + second
    # The least enclosures that any two-cut contact there must have: li1
    # over the cuts, met1 by m1.4 and poly by licon.8 on every side. The end
    # enclosures may stand on either of two sides, so they close nothing.
    if layer == "li1":
        return both
    if layer == "met1":
        return both.enlarged(grow["met1_mcon"], grow["met1_mcon"])
    if layer == "poly":
        return both.enlarged(grow["poly_licon"], grow["poly_licon"])
    if layer == "npc":
        return both.enlarged(grow["npc_licon"], grow["npc_licon"])
    return both.enlarged(grow["psdm_around"], grow["psdm_around"])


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


def judge(path, rule, singles):
    """Connections of one cell as site records, with the faults and stray records that fail it."""
    # The regions read their shapes from the layout lazily, so the layout is
    # held here until the cell is judged.
    layout, name, shapes = load(path)
    dbu = layout.dbu
    grid = lambda value: round(value / dbu)
    um = lambda value: value * dbu
    limit, grow, step = limits(rule, dbu)
    records = read_singles(pathlib.Path(singles) / f"{name}.cuts", step, dbu)
    sites = []
    faults = []
    strays = []

    def site(kind, layer, cuts, asked, reason, opens=()):
        point = centre(cuts)
        sites.append({"cell": name, "kind": kind, "layer": layer, "x": um(point.x), "y": um(point.y),
                      "cuts": len(cuts), "asked": asked, "reason": reason, "open": list(opens)})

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

    # Diffusion contacts, by the narrowest finger that each serves
    two_wide = grid(rule["two_cuts_wide"])
    for (terminal, _), group in sorted(diffusion.items()):
        area = terminals[terminal]
        widths = []
        for piece in gates:
            if not piece.bbox().touches(area.bbox()):
                continue
            shared = piece.edges() & area
            if shared.length() == 0:
                continue
            upright = {edge.dx() == 0 for edge in shared.each()}
            extent = piece.bbox()
            widths.append(extent.height() if upright == {True} else extent.width())
        if not widths:
            fault(group[0], "diffusion contact serves no transistor")
            continue
        island = islands[owners(islands, group[0])[0]]
        if any(not (cut - island).is_empty() for cut in group):
            fault(group[0], "licon1 not inside its diffusion")
            continue

        finger = min(widths)
        asked = 2 if finger >= two_wide else 1
        if asked == 1:
            reason = f"finger {um(finger):.3f} um, under {microns(rule['two_cuts_wide'])} um"
        else:
            reason = f"finger {um(finger):.3f} um, two cuts from {microns(rule['two_cuts_wide'])} um"
        site("diffusion", "licon1", group, asked, reason)

    # mcons by the li1 and met1 overlap that holds them
    if not shapes["via"].is_empty():
        raise Stop(f"{path} holds via1 ({LAYERS['via'][0]}/{LAYERS['via'][1]}), which this check does not judge")
    boundary = shapes["boundary"].bbox()
    if boundary.empty():
        raise Stop(f"{path} has no prBoundary ({LAYERS['boundary'][0]}/{LAYERS['boundary'][1]})")
    height = grid(rule["row_height"])
    lines = range(boundary.bottom, boundary.top + 1, height)
    rail = lambda box: (box.left <= boundary.left and box.right >= boundary.right
                        and any(box.bottom < line < box.top for line in lines))
    metals = pieces(shapes["met1"])
    places = pieces(shapes["li1"] & shapes["met1"])
    mcons = pieces(shapes["mcon"])
    held = {}
    for cut in mcons:
        found = owners(places, cut)
        if not found or not (cut - places[found[0]]).is_empty():
            fault(cut, "mcon not covered by both li1 and met1")
            continue
        held.setdefault(found[0], []).append(cut)
    place_metal = {place: owners(metals, places[place])[0] for place in held}

    # Fixed shapes that a second cut can break a rule against
    li_rails = {index for index, piece in enumerate(lis) if rail(piece.bbox())}
    met1_rails = {index for index, piece in enumerate(metals) if rail(piece.bbox())}
    rails = [lis[index] for index in li_rails] + [metals[index] for index in met1_rails]
    rail_mcons = [outline(cut) for cut in mcons if any((cut - piece).is_empty() for piece in rails)]
    gate_polys = {index for piece in gates for index in owners(polys, piece)}
    pfet = list((diff & shapes["nwell"]).merged().each())
    edges = [db.Edge(boundary.left, boundary.bottom, boundary.left, boundary.top),
             db.Edge(boundary.right, boundary.bottom, boundary.right, boundary.top)]
    chosen = lambda candidates, indices, own: [outline(candidates[index]) for index in sorted(indices)
                                               if index != own]

    def blockers(blocker, rule_name, own):
        if blocker == "diffusion":
            return pfet if rule_name in ("licon.9", "psd.5a") else [outline(piece) for piece in islands]
        if blocker == "strap" and rule_name == "li.3":
            return chosen(lis, {li for _, li in diffusion}, own.get("li1"))
        if blocker == "strap":
            return [outline(cut) for group in diffusion.values() for cut in group]
        if blocker == "gate" and rule_name == "poly.2":
            return chosen(polys, gate_polys, own.get("poly"))
        if blocker == "gate":
            return [outline(piece) for piece in gates]
        if blocker == "pad" and rule_name == "licon.2":
            return [outline(cut) for (piece, _), group in gate.items() if piece != own.get("poly")
                    for cut in group]
        if blocker == "pad" and rule_name == "li.3":
            return chosen(lis, {li for _, li in gate}, own.get("li1"))
        if blocker == "pad":
            return chosen(polys, {piece for piece, _ in gate}, own.get("poly"))
        if blocker == "rail" and rule_name == "li.3":
            return chosen(lis, li_rails, own.get("li1"))
        if blocker == "rail" and rule_name == "m1.2":
            return chosen(metals, met1_rails, own.get("met1"))
        if blocker == "rail":
            return rail_mcons
        return edges

    def closure(record, cut, own):
        """Lines of the forms of a single cut that no named blocker closes."""
        layer = "licon1" if record["kind"] == "licon" else "mcon"
        opens = []
        for form in record["forms"]:
            key = (form["layer"], form["blocker"], form["rule"])
            shape = form_shape(record["kind"], form["layer"], cut.bbox(), form["offset"], grow)
            nearest = min((separation(shape, item) for item in blockers(form["blocker"], form["rule"], own)),
                          default=None)
            if nearest is not None and nearest < limit[key] ** 2:
                continue
            distance = "none drawn" if nearest is None else f"distance {um(math.sqrt(nearest)):.3f} um"
            dx, dy = form["offset"]
            opens.append(f"{name} at ({um(record['x']):.3f}, {um(record['y']):.3f}) um, {layer}: single cut, "
                         f"form ({um(dx):.3f}, {um(dy):.3f}) not closed by {form['blocker']} "
                         f"under {form['rule']} ({distance})")
        return opens

    # Single-cut records against the drawn cuts
    drawn = {}
    for key, group in gate.items():
        for cut in group:
            drawn[("licon", cut.bbox().center())] = ("gate", key, group)
    for key, group in diffusion.items():
        for cut in group:
            drawn[("licon", cut.bbox().center())] = ("diffusion", key, group)
    for place, group in held.items():
        for cut in group:
            drawn[("mcon", cut.bbox().center())] = ("mcon", place, group)
    claimed = {}
    for (kind, (x, y)), record in records.items():
        found = drawn.get((kind, db.Point(x, y)))
        layer = "licon1" if kind == "licon" else kind
        text = None
        if found is None:
            text = f"no {layer} is judged there"
        elif found[0] == "diffusion":
            text = "the licon1 there is a diffusion contact"
        elif found[0] == "mcon" and place_metal[found[1]] in met1_rails:
            text = "the mcon there is on a rail"
        elif len(found[2]) > 1:
            what = "gate contact" if found[0] == "gate" else "via"
            text = f"the {what} there is drawn with {len(found[2])} cuts"
        if text:
            strays.append(f"{name} at ({um(x):.3f}, {um(y):.3f}) um, {layer}: single-cut record, but {text}")
        else:
            claimed[found[:2]] = record

    def single(kind, group, record, own, asked, what):
        layer = "licon1" if kind == "gate" else "mcon"
        if record is None:
            site(kind, layer, group, asked, what + (": the cut rule asks one cut" if asked == 1 else ""))
            return
        opens = closure(record, group[0], own)
        if opens:
            site(kind, layer, group, asked, f"{what}: single cut not closed", opens)
        else:
            blocked = ", ".join(f"{form['blocker']} {form['rule']}" for form in record["forms"])
            site(kind, layer, group, 1, f"{what}: {blocked}")

    # Gate contacts
    for key, group in sorted(gate.items()):
        single("gate", group, claimed.get(("gate", key)), {"poly": key[0], "li1": key[1]},
               rule["gate_cuts"], "gate contact")

    # Rails and vias
    for place, group in sorted(held.items()):
        if place_metal[place] in met1_rails:
            asked = rule["mcon_cuts"]
            site("mcon", "mcon", group, asked, "rail" + (": the cut rule asks one cut" if asked == 1 else ""))
            continue
        own = {"li1": owners(lis, places[place])[0], "met1": place_metal[place]}
        single("mcon", group, claimed.get(("mcon", place)), own, rule["via_cuts"], "via")

    return name, sites, faults, strays


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def header(paths):
    return ["# Cut redundancy, generated by checks/cuts.py from " + " ".join(str(path) for path in paths), ""]


def plural(count, noun):
    return f"{count} {noun}{'s' * (count != 1)}"


def report(paths, cells, faults, strays):
    lines = header(paths)
    every = [entry for _, sites in cells for entry in sites]
    single = lambda entry: entry["cuts"] == 1 and entry["asked"] == 1 and not entry["open"]
    failing = lambda entry: entry["cuts"] < entry["asked"] or entry["open"]
    order = lambda entry: (entry["cell"], KINDS.index(entry["kind"]), entry["x"], entry["y"])
    short = sorted((entry for entry in every if entry["cuts"] < entry["asked"] and not entry["open"]), key=order)
    opens = [line for entry in sorted(every, key=order) for line in entry["open"]]
    failed = bool(short or opens or strays or faults)

    lines += ["Single-cut sites", ""]
    lines.append(f"{'cell':<16}{'x (um)':>8}{'y (um)':>9}  {'layer':<8}reason")
    for name, sites in cells:
        for entry in sorted(filter(single, sites), key=order):
            lines.append(f"{name:<16}{entry['x']:8.3f}{entry['y']:9.3f}  {entry['layer']:<8}{entry['reason']}")

    if failed:
        lines += ["", "Connections short of cuts", ""]
        for entry in short:
            lines.append(f"{entry['cell']} at ({entry['x']:.3f}, {entry['y']:.3f}) um, {entry['layer']}: "
                         f"{entry['cuts']} of {entry['asked']} cuts, {entry['reason']}")
        lines += opens + strays + faults

    lines += ["", "Single-cut sites per cell", ""]
    lines.append(f"{'cell':<16}{'diffusion':>10}{'gate':>6}{'mcon':>6}{'total':>7}{'short':>7}")
    for name, sites in cells:
        counts = [sum(1 for entry in sites if entry["kind"] == kind and single(entry)) for kind in KINDS]
        missing = sum(1 for entry in sites if failing(entry))
        lines.append(f"{name:<16}{counts[0]:10d}{counts[1]:6d}{counts[2]:6d}{sum(counts):7d}{missing:7d}")

    lines.append("")
    if failed:
        parts = []
        if short:
            parts.append(plural(len(short), "connection") + " short of cuts")
        if opens:
            parts.append(plural(len(opens), "form") + " not closed")
        if strays:
            parts.append(plural(len(strays), "single-cut record") + " without a single cut")
        if faults:
            parts.append(plural(len(faults), "connection") + " not judged")
        lines.append("cuts: FAIL, " + ", ".join(parts))
    else:
        lines.append(f"cuts: every connection has the cuts that the cut rule asks "
                     f"({plural(len(every), 'connection')} in {plural(len(cells), 'cell')})")
    return lines, failed


def write(path, lines):
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


USAGE = "usage: checks/cuts.py [--template TCL] [--singles DIR] REPORT GDS ..."


def main(argv):
    arguments = list(argv)
    options = {"--template": TEMPLATE, "--singles": None}
    while arguments[:1] and arguments[0] in options and len(arguments) > 1:
        options[arguments[0]] = pathlib.Path(arguments[1])
        arguments = arguments[2:]
    if len(arguments) < 2 or arguments[0].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    target, paths = arguments[0], arguments[1:]

    try:
        rule = read_template(options["--template"], os.environ.get("TCLSH", "tclsh"))
        cells = []
        faults = []
        strays = []
        for path in paths:
            singles = options["--singles"] or pathlib.Path(path).absolute().parent.parent / "cuts"
            name, sites, found, stray = judge(path, rule, singles)
            cells.append((name, sites))
            faults += found
            strays += stray
    except Stop as error:
        write(target, header(paths) + [f"cuts: not judged, {error}"])
        print(f"cuts: {error}", file=sys.stderr)
        return 2

    lines, failed = report(paths, cells, faults, strays)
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
