# ============================================================================
# cells.py                      Fixture cells of the cut redundancy tests
# ============================================================================

# Run as: $PYTHON_EXE tests/cases/cuts/cells.py FOLDER
# Writes FOLDER/gds/NAME.gds and the single-cut list FOLDER/cuts/NAME.cuts of
# every cell, and FOLDER/moved/gds/cuts_via_rail.gds with its top rail moved
# away from the via. Each cell is one nfet row on the sky130_hd template's
# heights with a pfet strip above, its rails, a gate contact on every gate and
# the diffusion contacts that its entry asks for. Lengths are in nm.

import pathlib
import sys

import klayout.db as db

LAYERS = {
    "nwell":    (64, 20),
    "difftap":  (65, 20),
    "poly":     (66, 20),
    "licon1":   (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "nsdm":     (93, 44),
    "npc":      (95, 20),
    "boundary": (235, 4),
}

# Row heights and pitches
HEIGHT      = 2720
N_BOTTOM    = 245
CUT         = 170
CUT_SPACE   = 180
ENCLOSURE   = 40
CONTACT_GAP = 65
GATE        = 150
POLY_END    = 130
SITE        = 460
FIRST_CUT   = 300
STRAP_TOP   = 1050
P_BOTTOM    = 1615
P_WIDTH     = 420
NWELL       = (1305, 2910)
RAIL_HALF   = 240

# Second-cut steps of a licon and an mcon
LICON_STEP  = 350
MCON_STEP   = 370

# Forms that close a gate contact of the row: the straps on both sides, the
# pfet strip above and the nfet finger below
STANDARD = {
    "+x": ("li1",   "strap",     "li.3"),
    "-x": ("li1",   "strap",     "li.3"),
    "+y": ("licon", "diffusion", "licon.9"),
    "-y": ("licon", "diffusion", "licon.14"),
}
BY_GATE = dict(STANDARD, **{"+x": ("poly", "gate", "poly.2")})
BETWEEN_GATES = dict(STANDARD, **{"+x": ("poly", "gate", "poly.2"), "-x": ("poly", "gate", "poly.2")})
BY_EDGE = dict(STANDARD, **{"-x": ("poly", "edge", "poly.2")})

# Forms of the single via of cuts_via_rail
VIA = {
    "+y": ("met1", "rail",  "m1.2"),
    "-x": ("met1", "edge",  "m1.2"),
    "+x": ("li1",  "strap", "li.3"),
    "-y": ("li1",  "pad",   "li.3"),
}

# Each cell: finger widths, cuts of each diffusion contact from the left,
# and options of row()
CELLS = {
    "cuts_0585_one":       ([585], [1, 1], {}),
    "cuts_0590_one":       ([590], [1, 1], {}),
    "cuts_0595_one":       ([595], [1, 1], {}),
    "cuts_0600_one":       ([600], [1, 1], {}),
    "cuts_0600_two":       ([600], [2, 2], {}),
    "cuts_0635_narrow":    ([635], [1, 1], {"ends": (40, 40)}),
    "cuts_0640_narrow":    ([640], [1, 1], {"ends": (40, 40)}),
    "cuts_0640_two":       ([640], [2, 2], {"ends": (40, 40)}),
    "cuts_least_left":     ([595, 630], [1, 1, 2], {}),
    "cuts_least_right":    ([630, 595], [2, 1, 1], {}),
    "cuts_shared_left":    ([600, 630], [2, 1, 2], {}),
    "cuts_shared_right":   ([630, 600], [2, 1, 2], {}),
    "cuts_beside_left":    ([620], [1, 2], {"ends": (40, 60)}),
    "cuts_beside_right":   ([620], [2, 1], {"ends": (60, 40)}),
    "cuts_beside_wide":    ([620], [1, 1], {"ends": (40, 60)}),
    "cuts_0630_pitch":     ([630, 630], [1, 1, 2], {"ends": (40, 60)}),
    "cuts_via_one":        ([420], [1, 1], {"via": 1}),
    "cuts_via_two":        ([420], [1, 1], {"via": 2}),
    "cuts_rail_one":       ([420], [1, 1], {"rail_mcons": [230]}),
    "cuts_via_rail":       ([420], [1, 1], {"single_via": (300, 1870), "strap_tops": {1: 2200}}),
    "cuts_gate_two":       ([420], [1, 1], {"gate_cuts": [2]}),

    # Gate contact 0 against the pad of gate 1 at poly.2 (220 nm) and 5 nm
    # to either side
    "cuts_pitch_215":      ([420, 420], [1, 1, 1], {"gaps": [385], "gate_cuts": [1, 2], "forms": {0: BY_GATE}}),
    "cuts_pitch_220":      ([420, 420], [1, 1, 1], {"gaps": [390], "gate_cuts": [1, 2], "forms": {0: BY_GATE}}),
    "cuts_pitch_225":      ([420, 420], [1, 1, 1], {"gaps": [395], "gate_cuts": [1, 2], "forms": {0: BY_GATE}}),

    # Gate contact 1 between two gates, one of them at 215 or 225 nm and the
    # other at 300 nm from its +x form
    "cuts_nearer_left":    ([420] * 3, [1] * 4, {"gaps": [385, 470], "gate_cuts": [2, 1, 2], "forms": {1: BETWEEN_GATES}}),
    "cuts_nearer_right":   ([420] * 3, [1] * 4, {"gaps": [470, 385], "gate_cuts": [2, 1, 2], "forms": {1: BETWEEN_GATES}}),
    "cuts_apart_left":     ([420] * 3, [1] * 4, {"gaps": [395, 470], "gate_cuts": [2, 1, 2], "forms": {1: BETWEEN_GATES}}),
    "cuts_apart_right":    ([420] * 3, [1] * 4, {"gaps": [470, 395], "gate_cuts": [2, 1, 2], "forms": {1: BETWEEN_GATES}}),

    # Gate contact poly 110, 115 and 120 nm from the left edge in its -x form
    "cuts_edge_110":       ([420], [1, 1], {"first_cut": 285, "forms": {0: BY_EDGE}}),
    "cuts_edge_115":       ([420], [1, 1], {"first_cut": 290, "forms": {0: BY_EDGE}}),
    "cuts_edge_120":       ([420], [1, 1], {"first_cut": 295, "forms": {0: BY_EDGE}}),
}


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))


def row(layout, name, fingers, cuts, ends=(60, 60), via=None, rail_mcons=None, single_via=None,
        strap_tops=None, gate_cuts=None, gaps=None, first_cut=FIRST_CUT, top_rail=RAIL_HALF, forms=None):
    """Draws one row and returns its single cuts as (kind, x, y, net, forms)."""
    cell = layout.create_cell(name)
    put = lambda layer, *corners: box(cell, layout, layer, *corners)
    gate_cuts = gate_cuts or [1] * len(fingers)
    gaps = [0] + (gaps or [0] * (len(fingers) - 1))
    singles = []

    # Contact and gate columns
    contacts = [first_cut]
    gates = []
    for gap in gaps:
        gates.append(contacts[-1] + CUT + CONTACT_GAP + gap)
        contacts.append(gates[-1] + GATE + CONTACT_GAP)
    middles = [left + CUT // 2 for left in contacts]
    diff_left = contacts[0] - ends[0]
    diff_right = contacts[-1] + CUT + ends[1]
    width = -(-(diff_right + 200) // SITE) * SITE

    # Diffusion, one rectangle for each finger, and the pfet strip
    for index, finger in enumerate(fingers):
        left = diff_left if index == 0 else middles[index]
        right = diff_right if index == len(fingers) - 1 else middles[index + 1]
        put("difftap", left, N_BOTTOM, right, N_BOTTOM + finger)
    put("nsdm", 0, -190, width, 1015)
    put("difftap", diff_left, P_BOTTOM, diff_right, P_BOTTOM + P_WIDTH)
    put("nwell", 0, NWELL[0], width, NWELL[1])

    # Gates, each with its contact above the row and a second licon in x
    # where it has two
    top = N_BOTTOM + max(fingers) + POLY_END
    for index, left in enumerate(gates):
        middle = left + GATE // 2
        reach = (gate_cuts[index] - 1) * LICON_STEP
        put("poly", left, N_BOTTOM - POLY_END, left + GATE, max(top, 1450))
        put("poly", middle - 135, 1120, middle + 135 + reach, 1450)
        for step in range(gate_cuts[index]):
            put("licon1", middle - 85 + step * LICON_STEP, 1200, middle + 85 + step * LICON_STEP, 1370)
        put("li1", middle - 85, 1120, middle + 85 + reach, 1450)
        put("npc", middle - 185, 1100, middle + 185 + reach, 1470)
        if gate_cuts[index] == 1:
            closures = (forms or {}).get(index, STANDARD)
            singles.append(("licon", middle, 1285, chr(ord("A") + index), closures))

    # Diffusion contacts stacked along the finger, each strap rising above it
    for index, (left, count) in enumerate(zip(contacts, cuts)):
        low = N_BOTTOM + ENCLOSURE
        for step in range(count):
            bottom = low + step * (CUT + CUT_SPACE)
            put("licon1", left, bottom, left + CUT, bottom + CUT)
        put("li1", left, low, left + CUT, (strap_tops or {}).get(index, STRAP_TOP))

    # Rails on li1 and met1 with mcons every site
    for y, half in ((0, RAIL_HALF), (HEIGHT, top_rail)):
        put("li1", 0, y - 85, width, y + 85)
        put("met1", 0, y - half, width, y + half)
        places = range(SITE // 2, width, SITE) if rail_mcons is None else rail_mcons
        for x in places:
            put("mcon", x - 85, y - 85, x + 85, y + 85)

    # A via on an li1 wire of its own
    if via:
        put("li1", 300, 1800, 1100, 1970)
        put("met1", 300, 1740, 1100, 2030)
        for step in range(via):
            left = 400 + step * (CUT + 200)
            put("mcon", left, 1800, left + CUT, 1970)

    # A via of one mcon on li1 and met1 pads of its own
    if single_via:
        x, y = single_via
        put("li1", x - 85, y - 85, x + 85, y + 85)
        put("met1", x - 115, y - 145, x + 115, y + 145)
        put("mcon", x - 85, y - 85, x + 85, y + 85)
        singles.append(("mcon", x, y, "X", VIA))

    put("boundary", 0, 0, width, HEIGHT)
    return singles


def um(value):
    return f"{value / 1000:.3f}"


def single_list(name, singles):
    steps = {"licon": LICON_STEP, "mcon": MCON_STEP}
    offsets = lambda step: {"+x": (step, 0), "-x": (-step, 0), "+y": (0, step), "-y": (0, -step)}
    lines = [f"# Single cuts of {name}, generated by tests/cases/cuts/cells.py"]
    for kind, x, y, net, closures in singles:
        lines.append(f"single {kind} {um(x)} {um(y)} {net}")
        for direction, (dx, dy) in offsets(steps[kind]).items():
            lines.append(f"form {um(dx)} {um(dy)} {' '.join(closures[direction])}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def build(folder, name, fingers, cuts, options, cell_name=None):
    layout = db.Layout()
    layout.dbu = 0.001
    singles = row(layout, cell_name or name, fingers, cuts, **options)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"))
    return singles


def write(folder):
    folder = pathlib.Path(folder)
    (folder / "cuts").mkdir(parents=True, exist_ok=True)
    for name, (fingers, cuts, options) in CELLS.items():
        singles = build(folder, name, fingers, cuts, options)
        (folder / "cuts" / f"{name}.cuts").write_text(single_list(name, singles))

    # The via cell with its top rail narrowed, and a GDS whose top cell is
    # not named as its file
    fingers, cuts, options = CELLS["cuts_via_rail"]
    build(folder / "moved", "cuts_via_rail", fingers, cuts, dict(options, top_rail=100))
    build(folder, "cuts_wrong_top", [420], [1, 1], {}, cell_name="cuts_other")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: cells.py FOLDER", file=sys.stderr)
        sys.exit(2)
    write(sys.argv[1])
