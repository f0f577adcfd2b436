# ============================================================================
# cells.py                      Fixture cells of the cut redundancy tests
# ============================================================================

# Run as: $PYTHON_EXE tests/cases/cuts/cells.py FOLDER
# Each cell is one nfet row on the sky130_hd template's heights, with its
# rails, one gate contact on every gate and the diffusion contacts that its
# entry asks for. Lengths are in nm.

import pathlib
import sys

import klayout.db as db

LAYERS = {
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

# Name, finger widths, cuts of each diffusion contact from the left, the
# diffusion past the outer cuts at each row end, and the mcons of a via
CELLS = {
    "cuts_0585_one":       ([585], [1, 1], (60, 60), None),
    "cuts_0590_one":       ([590], [1, 1], (60, 60), None),
    "cuts_0595_one":       ([595], [1, 1], (60, 60), None),
    "cuts_0600_one":       ([600], [1, 1], (60, 60), None),
    "cuts_0600_two":       ([600], [2, 2], (60, 60), None),
    "cuts_0635_narrow":    ([635], [1, 1], (40, 40), None),
    "cuts_0640_narrow":    ([640], [1, 1], (40, 40), None),
    "cuts_0640_two":       ([640], [2, 2], (40, 40), None),
    "cuts_least_left":     ([595, 630], [1, 1, 2], (60, 60), None),
    "cuts_least_right":    ([630, 595], [2, 1, 1], (60, 60), None),
    "cuts_shared_left":    ([600, 630], [2, 1, 2], (60, 60), None),
    "cuts_shared_right":   ([630, 600], [2, 1, 2], (60, 60), None),
    "cuts_beside_left":    ([620], [1, 2], (40, 60), None),
    "cuts_beside_right":   ([620], [2, 1], (60, 40), None),
    "cuts_beside_wide":    ([620], [1, 1], (40, 60), None),
    "cuts_via_one":        ([420], [1, 1], (60, 60), 1),
    "cuts_via_two":        ([420], [1, 1], (60, 60), 2),
}


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))


def row(layout, name, fingers, cuts, ends, via, rail_mcons=None):
    cell = layout.create_cell(name)
    put = lambda layer, *corners: box(cell, layout, layer, *corners)

    # Contact and gate columns
    contacts = [FIRST_CUT]
    gates = []
    for _ in fingers:
        gates.append(contacts[-1] + CUT + CONTACT_GAP)
        contacts.append(gates[-1] + GATE + CONTACT_GAP)
    middles = [left + CUT // 2 for left in contacts]
    diff_left = contacts[0] - ends[0]
    diff_right = contacts[-1] + CUT + ends[1]
    width = -(-(diff_right + 200) // SITE) * SITE

    # Diffusion, one rectangle for each finger
    for index, finger in enumerate(fingers):
        left = diff_left if index == 0 else middles[index]
        right = diff_right if index == len(fingers) - 1 else middles[index + 1]
        put("difftap", left, N_BOTTOM, right, N_BOTTOM + finger)
    put("nsdm", 0, -190, width, 1015)

    # Gates, each with one contact above the row
    top = N_BOTTOM + max(fingers) + POLY_END
    for left in gates:
        middle = left + GATE // 2
        put("poly", left, N_BOTTOM - POLY_END, left + GATE, max(top, 1450))
        put("poly", middle - 135, 1120, middle + 135, 1450)
        put("licon1", middle - 85, 1200, middle + 85, 1370)
        put("li1", middle - 85, 1120, middle + 85, 1450)
        put("npc", middle - 185, 1100, middle + 185, 1470)

    # Diffusion contacts stacked along the finger
    for left, count in zip(contacts, cuts):
        low = N_BOTTOM + ENCLOSURE
        for step in range(count):
            bottom = low + step * (CUT + CUT_SPACE)
            put("licon1", left, bottom, left + CUT, bottom + CUT)
        put("li1", left, low, left + CUT, low + count * CUT + (count - 1) * CUT_SPACE)

    # Rails on li1 and met1 with mcons every site
    for y in (0, HEIGHT):
        put("li1", 0, y - 85, width, y + 85)
        put("met1", 0, y - 240, width, y + 240)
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

    put("boundary", 0, 0, width, HEIGHT)
    return cell


def write(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (fingers, cuts, ends, via) in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        row(layout, name, fingers, cuts, ends, via)
        layout.write(str(folder / f"{name}.gds"))

    # A rail with one mcon, and a GDS whose top cell is not named as its file
    layout = db.Layout()
    layout.dbu = 0.001
    row(layout, "cuts_rail_one", [420], [1, 1], (60, 60), None, rail_mcons=[230])
    layout.write(str(folder / "cuts_rail_one.gds"))
    layout = db.Layout()
    layout.dbu = 0.001
    row(layout, "cuts_other", [420], [1, 1], (60, 60), None)
    layout.write(str(folder / "cuts_wrong_top.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: cells.py FOLDER", file=sys.stderr)
        sys.exit(2)
    write(sys.argv[1])
