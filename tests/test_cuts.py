# ============================================================================
# test_cuts.py                  Cut redundancy check on fixture cells
# ============================================================================

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "cuts.py"
TEMPLATE = ROOT / "template" / "sky130_hd.tcl"
CELLS = ROOT / "tests" / "cases" / "cuts" / "cells.py"
REPORT = ROOT / "reports" / "cuts.txt"

GATE_REASON = "gate contact: strap li.3, strap li.3, diffusion licon.9, diffusion licon.14"

# The single gate contact of a one-gate fixture row and its four forms
GATE_RECORD = """single licon 0.610 1.285 A
form 0.350 0.000 li1 strap li.3
form -0.350 0.000 li1 strap li.3
form 0.000 0.350 licon diffusion licon.9
form 0.000 -0.350 licon diffusion licon.14
"""

# The single via of cuts_via_rail
VIA_RECORD = """single mcon 0.300 1.870 X
form 0.370 0.000 li1 strap li.3
form -0.370 0.000 met1 edge m1.2
form 0.000 0.370 met1 rail m1.2
form 0.000 -0.370 li1 pad li.3
"""


def python_exe():
    """The Python with klayout. A missing one fails the test, never skips it."""
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it must name a Python with the klayout module")
    if not os.access(path, os.X_OK):
        pytest.fail(f"PYTHON_EXE {path} is not an executable")
    return path


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cuts")
    subprocess.run([python_exe(), str(CELLS), str(folder)], check=True, timeout=120)
    return folder


def gds(cells, name):
    return cells / "gds" / f"{name}.gds"


def run(tmp_path, *paths, template=None, singles=None, env=None):
    report = tmp_path / "cuts.txt"
    command = [python_exe(), str(CHECK)]
    if template is not None:
        command += ["--template", str(template)]
    if singles is not None:
        command += ["--singles", str(singles)]
    command += [str(report)] + [str(path) for path in paths]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, **(env or {})))
    text = report.read_text() if report.exists() else ""
    return result, text


def singles(tmp_path, name, text):
    """A folder holding one single-cut list."""
    folder = tmp_path / "singles"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.cuts").write_text(text)
    return folder


def reasons(text, cell):
    return [line.split(None, 4)[4] for line in text.splitlines()
            if line.startswith(cell + " ") and "licon1" in line.split()[:5]]


def last(text):
    return text.splitlines()[-1]


# ----------------------------------------------------------------------------
# Diffusion contacts at the cut rule's threshold
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, finger", [
    ("cuts_0585_one", "0.585"),
    ("cuts_0590_one", "0.590"),
    ("cuts_0595_one", "0.595"),
])
def test_one_cut_under_threshold_passes(cells, tmp_path, cell, finger):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 0, result.stderr
    assert reasons(text, cell) == [f"finger {finger} um, under 0.60 um"] * 2 + [GATE_REASON]
    assert last(text).startswith("cuts: every connection has the cuts")


# A finger of 0.635 um with only 0.04 um of diffusion beside its cuts still
# asks two cuts, because the count comes from the finger alone.
@pytest.mark.parametrize("cell, finger", [
    ("cuts_0600_one",    "0.600"),
    ("cuts_0635_narrow", "0.635"),
    ("cuts_0640_narrow", "0.640"),
])
def test_one_cut_at_or_over_threshold_fails(cells, tmp_path, cell, finger):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 1
    short = [line for line in text.splitlines() if line.startswith(f"{cell} at ")]
    assert short == [
        f"{cell} at (0.385, 0.370) um, licon1: 1 of 2 cuts, finger {finger} um, two cuts from 0.60 um",
        f"{cell} at (0.835, 0.370) um, licon1: 1 of 2 cuts, finger {finger} um, two cuts from 0.60 um",
    ]
    assert f"{cell} at (0.385, 0.370) um" in result.stderr
    assert last(text) == "cuts: FAIL, 2 connections short of cuts"


@pytest.mark.parametrize("cell", ["cuts_0600_two", "cuts_0640_two"])
def test_two_cuts_at_threshold_pass(cells, tmp_path, cell):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 0, result.stderr
    assert reasons(text, cell) == [GATE_REASON]


# ----------------------------------------------------------------------------
# Least finger in both orders, and no count from the diffusion beside the cuts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["cuts_least_left", "cuts_least_right"])
def test_shared_contact_takes_narrowest_finger(cells, tmp_path, cell):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 0, result.stderr
    assert reasons(text, cell).count("finger 0.595 um, under 0.60 um") == 2


@pytest.mark.parametrize("cell", ["cuts_shared_left", "cuts_shared_right"])
def test_shared_contact_of_wide_fingers_fails(cells, tmp_path, cell):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 1
    assert f"{cell} at (0.835, 0.370) um, licon1: 1 of 2 cuts, finger 0.600 um, two cuts from 0.60 um" in text


@pytest.mark.parametrize("cell, single", [
    ("cuts_beside_left",  "0.385"),
    ("cuts_beside_right", "0.835"),
])
def test_row_end_with_less_beside_still_asks_two(cells, tmp_path, cell, single):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 1
    short = [line for line in text.splitlines() if line.startswith(f"{cell} at ")]
    assert short == [f"{cell} at ({single}, 0.370) um, licon1: 1 of 2 cuts, finger 0.620 um, two cuts from 0.60 um"]
    assert last(text) == "cuts: FAIL, 1 connection short of cuts"


def test_row_ends_with_wide_and_narrow_beside_both_ask_two(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_beside_wide"))
    assert result.returncode == 1
    for x in ("0.385", "0.835"):
        assert (f"cuts_beside_wide at ({x}, 0.370) um, licon1: 1 of 2 cuts, "
                "finger 0.620 um, two cuts from 0.60 um") in text


def test_signal_nfet_at_contacted_pitch_asks_two(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_0630_pitch"))
    assert result.returncode == 1
    for x in ("0.385", "0.835"):
        assert (f"cuts_0630_pitch at ({x}, 0.370) um, licon1: 1 of 2 cuts, "
                "finger 0.630 um, two cuts from 0.60 um") in text
    assert last(text) == "cuts: FAIL, 2 connections short of cuts"


# ----------------------------------------------------------------------------
# Gate contacts, vias and rails
# ----------------------------------------------------------------------------

def test_gate_contact_with_one_cut_passes(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"))
    assert result.returncode == 0, result.stderr
    rows = [line.split(None, 4) for line in text.splitlines() if line.startswith("cuts_0595_one ")]
    assert ["cuts_0595_one", "0.610", "1.285", "licon1", GATE_REASON] in rows


def test_gate_contact_with_two_cuts_passes(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_gate_two"))
    assert result.returncode == 0, result.stderr
    assert reasons(text, "cuts_gate_two") == ["finger 0.420 um, under 0.60 um"] * 2


def test_via_with_one_mcon_fails(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_via_one"))
    assert result.returncode == 1
    assert "cuts_via_one at (0.485, 1.885) um, mcon: 1 of 2 cuts, via" in text
    assert last(text) == "cuts: FAIL, 1 connection short of cuts"


def test_via_with_two_mcons_passes(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_via_two"))
    assert result.returncode == 0, result.stderr
    assert "mcon" not in "\n".join(line for line in text.splitlines() if line.startswith("cuts_via_two "))


def test_rail_with_one_mcon_fails(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_rail_one"))
    assert result.returncode == 1
    assert "cuts_rail_one at (0.230, 0.000) um, mcon: 1 of 2 cuts, rail" in text
    assert "cuts_rail_one at (0.230, 2.720) um, mcon: 1 of 2 cuts, rail" in text


def test_counts_per_cell(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), gds(cells, "cuts_via_one"))
    assert result.returncode == 1
    rows = [line.split() for line in text.splitlines()]
    assert ["cuts_0595_one", "2", "1", "0", "3", "0"] in rows
    assert ["cuts_via_one", "2", "1", "0", "3", "1"] in rows


# ----------------------------------------------------------------------------
# Single cuts against their list
# ----------------------------------------------------------------------------

def test_single_licon_closed_by_its_blocker_passes(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_pitch_215"))
    assert result.returncode == 0, result.stderr
    assert ("gate contact: gate poly.2, strap li.3, diffusion licon.9, diffusion licon.14"
            in reasons(text, "cuts_pitch_215"))


@pytest.mark.parametrize("cell, distance", [("cuts_pitch_220", "0.220"), ("cuts_pitch_225", "0.225")])
def test_single_licon_with_blocker_at_or_past_rule_fails(cells, tmp_path, cell, distance):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 1
    line = (f"{cell} at (0.610, 1.285) um, licon1: single cut, form (0.350, 0.000) "
            f"not closed by gate under poly.2 (distance {distance} um)")
    assert line in text
    assert line in result.stderr
    assert last(text) == "cuts: FAIL, 1 form not closed"
    assert [cell, "3", "0", "0", "3", "1"] in [row.split() for row in text.splitlines()]


def test_single_licon_without_its_blocker_fails(cells, tmp_path):
    listed = GATE_RECORD.replace("0.350 0.000 li1 strap li.3", "0.350 0.000 poly gate poly.2")
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), singles=singles(tmp_path, "cuts_0595_one", listed + "end\n"))
    assert result.returncode == 1
    assert ("cuts_0595_one at (0.610, 1.285) um, licon1: single cut, form (0.350, 0.000) "
            "not closed by gate under poly.2 (none drawn)") in text


def test_single_mcon_closed_by_rail_passes(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_via_rail"))
    assert result.returncode == 0, result.stderr
    rows = [line.split(None, 4) for line in text.splitlines() if line.startswith("cuts_via_rail ")]
    assert ["cuts_via_rail", "0.300", "1.870", "mcon", "via: strap li.3, edge m1.2, rail m1.2, pad li.3"] in rows


def test_single_mcon_with_rail_moved_away_fails(cells, tmp_path):
    result, text = run(tmp_path, cells / "moved" / "gds" / "cuts_via_rail.gds", singles=cells / "cuts")
    assert result.returncode == 1
    assert ("cuts_via_rail at (0.300, 1.870) um, mcon: single cut, form (0.000, 0.370) "
            "not closed by rail under m1.2 (distance 0.265 um)") in text
    assert last(text) == "cuts: FAIL, 1 form not closed"


@pytest.mark.parametrize("cell, x, distance", [
    ("cuts_edge_110", "0.595", None),
    ("cuts_edge_115", "0.600", "0.115"),
    ("cuts_edge_120", "0.605", "0.120"),
])
def test_edge_blocker_at_its_limit(cells, tmp_path, cell, x, distance):
    result, text = run(tmp_path, gds(cells, cell))
    if distance is None:
        assert result.returncode == 0, result.stderr
        assert "gate contact: strap li.3, edge poly.2, diffusion licon.9, diffusion licon.14" in reasons(text, cell)
    else:
        assert result.returncode == 1
        assert (f"{cell} at ({x}, 1.285) um, licon1: single cut, form (-0.350, 0.000) "
                f"not closed by edge under poly.2 (distance {distance} um)") in text


@pytest.mark.parametrize("cell", ["cuts_nearer_left", "cuts_nearer_right"])
def test_nearer_of_two_gates_closes_a_form(cells, tmp_path, cell):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 0, result.stderr
    assert "gate contact: gate poly.2, gate poly.2, diffusion licon.9, diffusion licon.14" in reasons(text, cell)


@pytest.mark.parametrize("cell, x", [("cuts_apart_left", "1.455"), ("cuts_apart_right", "1.530")])
def test_open_form_reports_nearer_of_two_gates(cells, tmp_path, cell, x):
    result, text = run(tmp_path, gds(cells, cell))
    assert result.returncode == 1
    assert (f"{cell} at ({x}, 1.285) um, licon1: single cut, form (0.350, 0.000) "
            "not closed by gate under poly.2 (distance 0.225 um)") in text


def gate_cuts(tmp_path, count):
    """A copy of the template whose cut rule asks count licons of a gate contact."""
    text = TEMPLATE.read_text()
    found = re.findall(r"^ +gate_cuts +\d+", text, re.MULTILINE)
    assert len(found) == 1, "the template holds no single gate_cuts entry"
    copy = tmp_path / f"gate_cuts_{count}.tcl"
    copy.write_text(text.replace(found[0], f"    gate_cuts {count}"))
    return copy


def test_single_cut_without_record_fails(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), template=gate_cuts(tmp_path, 2),
                       singles=singles(tmp_path, "cuts_0595_one", "end\n"))
    assert result.returncode == 1
    assert "cuts_0595_one at (0.610, 1.285) um, licon1: 1 of 2 cuts, gate contact" in text
    assert last(text) == "cuts: FAIL, 1 connection short of cuts"


def test_single_gate_contact_where_the_rule_asks_one_passes(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), template=gate_cuts(tmp_path, 1),
                       singles=singles(tmp_path, "cuts_0595_one", "end\n"))
    assert result.returncode == 0, result.stderr
    assert "gate contact: the cut rule asks one cut" in text


def test_record_for_gate_contact_of_two_cuts_fails(cells, tmp_path):
    listed = singles(tmp_path, "cuts_gate_two", GATE_RECORD + "end\n")
    result, text = run(tmp_path, gds(cells, "cuts_gate_two"), singles=listed)
    assert result.returncode == 1
    assert ("cuts_gate_two at (0.610, 1.285) um, licon1: single-cut record, "
            "but the gate contact there is drawn with 2 cuts") in text
    assert last(text) == "cuts: FAIL, 1 single-cut record without a single cut"


@pytest.mark.parametrize("record, text", [
    ("single licon 0.385 0.370 A", "licon1: single-cut record, but the licon1 there is a diffusion contact"),
    ("single licon 0.700 1.285 A", "licon1: single-cut record, but no licon1 is judged there"),
    ("single mcon 0.610 1.285 A",  "mcon: single-cut record, but no mcon is judged there"),
    ("single mcon 0.230 0.000 A",  "mcon: single-cut record, but the mcon there is on a rail"),
])
def test_record_without_its_single_cut_fails(cells, tmp_path, record, text):
    kind = record.split()[1]
    forms = GATE_RECORD.splitlines()[1:] if kind == "licon" else VIA_RECORD.splitlines()[1:]
    listed = GATE_RECORD + record + "\n" + "\n".join(forms) + "\nend\n"
    result, report = run(tmp_path, gds(cells, "cuts_0595_one"), singles=singles(tmp_path, "cuts_0595_one", listed))
    assert result.returncode == 1
    x, y = record.split()[2:4]
    assert f"cuts_0595_one at ({x}, {y}) um, {text}" in report


# Forms of the gate contact at (0.610, 1.285) and the via at (0.300, 1.870)
# of cuts_via_rail, each named alone with the other three closed, and the
# distance that an open one reports
@pytest.mark.parametrize("kind, offset, closure, distance", [
    ("licon", "0.350 0.000",  "licon diffusion licon.14", "distance 0.245 um"),
    ("licon", "0.000 -0.350", "licon diffusion licon.14", None),
    ("licon", "0.000 -0.350", "licon diffusion licon.9",  "distance 0.595 um"),
    ("licon", "0.350 0.000",  "licon strap licon.2",      "distance 0.745 um"),
    ("licon", "0.350 0.000",  "licon pad licon.2",        "none drawn"),
    ("licon", "0.000 0.350",  "li1 strap li.3",           None),
    ("licon", "0.000 0.350",  "li1 pad li.3",             "none drawn"),
    ("licon", "0.000 0.350",  "li1 rail li.3",            "distance 0.915 um"),
    ("licon", "-0.350 0.000", "li1 edge li.3",            "distance 0.175 um"),
    ("licon", "0.350 0.000",  "poly pad poly.2",          "none drawn"),
    ("licon", "0.000 -0.350", "poly diffusion poly.4",    "distance 0.135 um"),
    ("licon", "0.350 0.000",  "npc gate npc.4",           "distance 0.435 um"),
    ("licon", "0.000 -0.350", "npc gate npc.4",           None),
    ("licon", "0.350 0.000",  "npc strap licon.4",        "distance 0.645 um"),
    ("licon", "-0.350 0.000", "npc edge npc.2",           None),
    ("licon", "0.350 0.000",  "psdm diffusion psd.5a",    "distance 0.125 um"),
    ("licon", "-0.350 0.000", "psdm edge psd.1",          None),
    ("mcon",  "0.000 0.370",  "mcon rail ct.2",           "distance 0.310 um"),
    ("mcon",  "0.000 0.370",  "li1 rail li.3",            "distance 0.310 um"),
    ("mcon",  "0.370 0.000",  "met1 edge m1.2",           "distance 0.185 um"),
    ("mcon",  "-0.370 0.000", "li1 edge li.3",            None),
])
def test_each_blocker_is_found_as_named(cells, tmp_path, kind, offset, closure, distance):
    records = {"licon": GATE_RECORD, "mcon": VIA_RECORD}
    lines = records[kind].splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"form {offset} "))
    lines[index] = f"form {offset} {closure}"
    records[kind] = "\n".join(lines) + "\n"
    listed = singles(tmp_path, "cuts_via_rail", records["licon"] + records["mcon"] + "end\n")
    result, text = run(tmp_path, gds(cells, "cuts_via_rail"), singles=listed)
    if distance is None:
        assert result.returncode == 0, result.stderr
        return
    assert result.returncode == 1
    place = "(0.610, 1.285) um, licon1" if kind == "licon" else "(0.300, 1.870) um, mcon"
    dx, dy = offset.split()
    layer, blocker, rule = closure.split()
    assert [line for line in text.splitlines() if line.startswith("cuts_via_rail at")] == [
        f"cuts_via_rail at {place}: single cut, form ({dx}, {dy}) not closed by {blocker} under {rule} ({distance})"]


# ----------------------------------------------------------------------------
# A missing or garbled single-cut list fails
# ----------------------------------------------------------------------------

def edit(number, text):
    """The list of cuts_0595_one with its line number + 1 replaced, or dropped for None."""
    lines = ("# Single cuts of cuts_0595_one\n" + GATE_RECORD + "end\n").splitlines()
    lines[number] = text
    return "\n".join(line for line in lines if line is not None) + "\n"


@pytest.mark.parametrize("listed, message", [
    (edit(2, "form 0.350 0.000 li1 strap"),                "line 3: cannot be parsed"),
    (edit(5, None),                                        "line 2: single licon has 3 forms, not four"),
    (edit(6, None),                                        "line 6: the list has no end"),
    (edit(6, "form 0.350 0.000 li1 strap li.3\nend"),      "line 7: single licon has more than four forms"),
    (edit(2, "form 0.300 0.000 li1 strap li.3"),           "line 3: offset 0.300 0.000 is not 0.350 um"),
    (edit(3, "form 0.350 0.000 li1 strap li.3"),           "line 4: repeats offset 0.350 0.000"),
    (edit(2, "form 0.35 0.000 li1 strap li.3"),            "line 3: '0.35' is not a length in um with three decimals"),
    (edit(1, "single via 0.610 1.285 A"),                  "line 2: unknown kind 'via'"),
    (edit(2, "form 0.350 0.000 li2 strap li.3"),           "line 3: unknown layer 'li2'"),
    (edit(2, "form 0.350 0.000 li1 wall li.3"),            "line 3: unknown blocker 'wall'"),
    (edit(2, "form 0.350 0.000 li1 strap li.4"),           "line 3: unknown rule 'li.4'"),
    (edit(2, "form 0.350 0.000 li1 gate li.3"),            "line 3: gate does not close li1 under li.3"),
    (edit(2, "form 0.350 0.000 met1 edge m1.2"),           "line 3: layer met1 is no form of a single licon"),
    (edit(6, GATE_RECORD + "end"),                         "line 7: repeats single licon 0.610 1.285"),
    (edit(1, "form 0.350 0.000 li1 strap li.3"),           "line 2: form before any single"),
    (edit(6, "end\nsingle licon 0.610 1.285 A"),           "line 8: text after end"),
    ("",                                                   "line 1: the list has no end"),
])
def test_garbled_single_list_fails(cells, tmp_path, listed, message):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), singles=singles(tmp_path, "cuts_0595_one", listed))
    assert result.returncode == 2, result.stderr
    assert message in result.stderr
    assert last(text).startswith("cuts: not judged")


def test_list_with_comments_and_blank_lines_passes(cells, tmp_path):
    listed = "\n# gate A\n" + GATE_RECORD.replace("\nform", "\n\n# form\nform") + "\nend\n\n# done\n"
    result, _ = run(tmp_path, gds(cells, "cuts_0595_one"), singles=singles(tmp_path, "cuts_0595_one", listed))
    assert result.returncode == 0, result.stderr


def test_missing_single_list_fails(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), singles=tmp_path)
    assert result.returncode == 2
    assert f"no single-cut list {tmp_path / 'cuts_0595_one.cuts'}" in result.stderr
    assert last(text).startswith("cuts: not judged, no single-cut list")


def test_missing_list_in_default_folder_fails(cells, tmp_path):
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    (folder / "cuts_0595_one.gds").write_bytes(gds(cells, "cuts_0595_one").read_bytes())
    result, _ = run(tmp_path, folder / "cuts_0595_one.gds")
    assert result.returncode == 2
    assert f"no single-cut list {tmp_path / 'build' / 'cuts' / 'cuts_0595_one.cuts'}" in result.stderr


# ----------------------------------------------------------------------------
# A check that cannot run fails
# ----------------------------------------------------------------------------

def test_missing_gds_fails(cells, tmp_path):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr
    assert last(text).startswith("cuts: not judged, no GDS")


def test_gds_without_its_top_cell_fails(cells, tmp_path):
    result, _ = run(tmp_path, gds(cells, "cuts_wrong_top"))
    assert result.returncode == 2
    assert "no top cell cuts_wrong_top" in result.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "cuts_garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    result, _ = run(tmp_path, garbled)
    assert result.returncode == 2


def template_with(tmp_path, text):
    path = tmp_path / "template.tcl"
    path.write_text(f"source {{{ROOT / 'template' / 'sky130_hd.tcl'}}}\n{text}\n")
    return path


@pytest.mark.parametrize("change, message", [
    ("dict set ::template cut_rule two_cuts_wide 0.6x", "two_cuts_wide is '0.6x', not a length"),
    ("dict set ::template cut_rule mcon_cuts two", "mcon_cuts is 'two', not a count"),
    ("dict unset ::template cut_rule via_cuts", "exited 1"),
    ("dict set ::template spacing {poly poly} {poly.3 0.21 0.01}", "spacing {poly poly} is rule poly.3, not poly.2"),
    ("dict set ::template spacing {li li} {li.3 0.17 x}", "spacing {li li} has margin 'x'"),
    ("dict set ::template spacing {li li} {li.3 0.17}", "cannot be parsed"),
    ("dict set ::template enclosures npc_licon -0.1", "npc_licon is '-0.1', not a length in um"),
    ("dict unset ::template implant_widths", "exited 1"),
    ("error {template broken}", "exited 1"),
])
def test_garbled_template_fails(cells, tmp_path, change, message):
    result, text = run(tmp_path, gds(cells, "cuts_0595_one"), template=template_with(tmp_path, change))
    assert result.returncode == 2
    assert message in result.stderr
    assert last(text).startswith("cuts: not judged")


def test_gate_reason_in_template_is_ignored(cells, tmp_path):
    change = "dict set ::template cut_rule gate_reason \"two\\nlines\""
    result, _ = run(tmp_path, gds(cells, "cuts_0595_one"), template=template_with(tmp_path, change))
    assert result.returncode == 0, result.stderr


def test_form_limit_moves_with_template_margin(cells, tmp_path):
    wider = template_with(tmp_path, "dict set ::template spacing {poly poly} {poly.2 0.21 0.02}")
    result, _ = run(tmp_path, gds(cells, "cuts_pitch_225"), template=wider)
    assert result.returncode == 0, result.stderr
    bare = template_with(tmp_path, "dict set ::template spacing {poly poly} {poly.2 0.21 0}")
    result, text = run(tmp_path, gds(cells, "cuts_pitch_215"), template=bare)
    assert result.returncode == 1
    assert "not closed by gate under poly.2 (distance 0.215 um)" in text


def test_garbled_tclsh_print_fails(cells, tmp_path):
    tclsh = tmp_path / "tclsh"
    tclsh.write_text("#!/bin/sh\ncat >/dev/null\necho 'cut_rule'\necho '%%%'\n")
    tclsh.chmod(0o755)
    result, _ = run(tmp_path, gds(cells, "cuts_0595_one"), env={"TCLSH": str(tclsh)})
    assert result.returncode == 2
    assert "cannot be parsed" in result.stderr


def test_absent_tclsh_fails(cells, tmp_path):
    result, _ = run(tmp_path, gds(cells, "cuts_0595_one"), env={"TCLSH": str(tmp_path / "nothing")})
    assert result.returncode == 2
    assert "cannot run" in result.stderr


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

def test_committed_report_is_generated_and_passes():
    lines = REPORT.read_text().splitlines()
    assert lines[0].startswith("# Cut redundancy, generated by checks/cuts.py from build/gds/")
    assert lines[-1].startswith("cuts: every connection has the cuts that the cut rule asks")
