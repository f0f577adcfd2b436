# ============================================================================
# test_cuts.py                  Cut redundancy check on fixture cells
# ============================================================================

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "cuts.py"
CELLS = ROOT / "tests" / "cases" / "cuts" / "cells.py"
REPORT = ROOT / "reports" / "cuts.txt"

GATE_REASON = "gate contact: poly.2 at one-site pitch"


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


def run(tmp_path, *paths, template=None, env=None):
    report = tmp_path / "cuts.txt"
    command = [python_exe(), str(CHECK)]
    if template is not None:
        command += ["--template", str(template)]
    command += [str(report)] + [str(path) for path in paths]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, **(env or {})))
    text = report.read_text() if report.exists() else ""
    return result, text


def reasons(text, cell):
    return [line.split(None, 4)[4] for line in text.splitlines()
            if line.startswith(cell + " ") and "licon1" in line.split()[:5]]


# ----------------------------------------------------------------------------
# Diffusion contacts at the cut rule's thresholds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, finger, least", [
    ("cuts_0585_one",    "0.585", "0.60"),
    ("cuts_0590_one",    "0.590", "0.60"),
    ("cuts_0595_one",    "0.595", "0.60"),
    ("cuts_0635_narrow", "0.635", "0.64"),
])
def test_one_cut_under_threshold_passes(cells, tmp_path, cell, finger, least):
    result, text = run(tmp_path, cells / f"{cell}.gds")
    assert result.returncode == 0, result.stderr
    assert reasons(text, cell) == [f"finger {finger} um, under {least} um"] * 2 + [GATE_REASON]
    assert text.splitlines()[-1].startswith("cuts: every connection has the cuts")


@pytest.mark.parametrize("cell, finger, least", [
    ("cuts_0600_one",    "0.600", "0.60"),
    ("cuts_0640_narrow", "0.640", "0.64"),
])
def test_one_cut_at_threshold_fails(cells, tmp_path, cell, finger, least):
    result, text = run(tmp_path, cells / f"{cell}.gds")
    assert result.returncode == 1
    short = [line for line in text.splitlines() if line.startswith(f"{cell} at ")]
    assert short == [
        f"{cell} at (0.385, 0.370) um, licon1: 1 of 2 cuts, finger {finger} um, two cuts from {least} um",
        f"{cell} at (0.835, 0.370) um, licon1: 1 of 2 cuts, finger {finger} um, two cuts from {least} um",
    ]
    assert f"{cell} at (0.385, 0.370) um" in result.stderr
    assert text.splitlines()[-1] == "cuts: FAIL, 2 connections short of cuts"


@pytest.mark.parametrize("cell", ["cuts_0600_two", "cuts_0640_two"])
def test_two_cuts_at_threshold_pass(cells, tmp_path, cell):
    result, text = run(tmp_path, cells / f"{cell}.gds")
    assert result.returncode == 0, result.stderr
    assert reasons(text, cell) == [GATE_REASON]


# ----------------------------------------------------------------------------
# Least finger and least diffusion beside the cuts, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["cuts_least_left", "cuts_least_right"])
def test_shared_contact_takes_narrowest_finger(cells, tmp_path, cell):
    result, text = run(tmp_path, cells / f"{cell}.gds")
    assert result.returncode == 0, result.stderr
    assert reasons(text, cell).count("finger 0.595 um, under 0.60 um") == 2


@pytest.mark.parametrize("cell", ["cuts_shared_left", "cuts_shared_right"])
def test_shared_contact_of_wide_fingers_fails(cells, tmp_path, cell):
    result, text = run(tmp_path, cells / f"{cell}.gds")
    assert result.returncode == 1
    assert f"{cell} at (0.835, 0.370) um, licon1: 1 of 2 cuts, finger 0.600 um, two cuts from 0.60 um" in text


@pytest.mark.parametrize("cell, single", [
    ("cuts_beside_left",  "0.385"),
    ("cuts_beside_right", "0.835"),
])
def test_row_end_with_less_beside_takes_narrow_rule(cells, tmp_path, cell, single):
    result, text = run(tmp_path, cells / f"{cell}.gds")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in text.splitlines() if line.startswith(cell + " ")]
    assert [(row[1], " ".join(row[4:])) for row in rows if row[4] == "finger"] == [
        (single, "finger 0.620 um, under 0.64 um")]


def test_row_end_with_wide_beside_takes_wide_rule(cells, tmp_path):
    result, text = run(tmp_path, cells / "cuts_beside_wide.gds")
    assert result.returncode == 1
    assert ("cuts_beside_wide at (0.835, 0.370) um, licon1: 1 of 2 cuts, "
            "finger 0.620 um, two cuts from 0.60 um") in text
    rows = [line.split(None, 4) for line in text.splitlines() if line.startswith("cuts_beside_wide ")]
    assert ["cuts_beside_wide", "0.385", "0.370", "licon1", "finger 0.620 um, under 0.64 um"] in rows


# ----------------------------------------------------------------------------
# Gate contacts, vias and rails
# ----------------------------------------------------------------------------

def test_gate_contact_with_one_cut_passes(cells, tmp_path):
    result, text = run(tmp_path, cells / "cuts_0595_one.gds")
    assert result.returncode == 0, result.stderr
    rows = [line.split(None, 4) for line in text.splitlines() if line.startswith("cuts_0595_one ")]
    assert ["cuts_0595_one", "0.610", "1.285", "licon1", GATE_REASON] in rows


def test_via_with_one_mcon_fails(cells, tmp_path):
    result, text = run(tmp_path, cells / "cuts_via_one.gds")
    assert result.returncode == 1
    assert "cuts_via_one at (0.485, 1.885) um, mcon: 1 of 2 cuts, via" in text
    assert text.splitlines()[-1] == "cuts: FAIL, 1 connection short of cuts"


def test_via_with_two_mcons_passes(cells, tmp_path):
    result, text = run(tmp_path, cells / "cuts_via_two.gds")
    assert result.returncode == 0, result.stderr
    assert "mcon" not in "\n".join(line for line in text.splitlines() if line.startswith("cuts_via_two "))


def test_rail_with_one_mcon_fails(cells, tmp_path):
    result, text = run(tmp_path, cells / "cuts_rail_one.gds")
    assert result.returncode == 1
    assert "cuts_rail_one at (0.230, 0.000) um, mcon: 1 of 2 cuts, rail" in text
    assert "cuts_rail_one at (0.230, 2.720) um, mcon: 1 of 2 cuts, rail" in text


def test_counts_per_cell(cells, tmp_path):
    result, text = run(tmp_path, cells / "cuts_0595_one.gds", cells / "cuts_via_one.gds")
    assert result.returncode == 1
    rows = [line.split() for line in text.splitlines()]
    assert ["cuts_0595_one", "2", "1", "0", "3", "0"] in rows
    assert ["cuts_via_one", "2", "1", "0", "3", "1"] in rows


# ----------------------------------------------------------------------------
# A check that cannot run fails
# ----------------------------------------------------------------------------

def test_missing_gds_fails(cells, tmp_path):
    result, text = run(tmp_path, cells / "cuts_0595_one.gds", tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr
    assert text.splitlines()[-1].startswith("cuts: not judged, no GDS")


def test_gds_without_its_top_cell_fails(cells, tmp_path):
    result, _ = run(tmp_path, cells / "cuts_wrong_top.gds")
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
    ("dict set ::template cut_rule gate_reason {}", "gate_reason is empty"),
    ("dict set ::template cut_rule gate_reason \"two\\nlines\"", "cannot be parsed"),
    ("dict unset ::template cut_rule via_cuts", "exited 1"),
    ("error {template broken}", "exited 1"),
])
def test_garbled_template_fails(cells, tmp_path, change, message):
    result, text = run(tmp_path, cells / "cuts_0595_one.gds", template=template_with(tmp_path, change))
    assert result.returncode == 2
    assert message in result.stderr
    assert text.splitlines()[-1].startswith("cuts: not judged")


def test_garbled_tclsh_print_fails(cells, tmp_path):
    tclsh = tmp_path / "tclsh"
    tclsh.write_text("#!/bin/sh\ncat >/dev/null\necho 'cut_rule'\necho '%%%'\n")
    tclsh.chmod(0o755)
    result, _ = run(tmp_path, cells / "cuts_0595_one.gds", env={"TCLSH": str(tclsh)})
    assert result.returncode == 2
    assert "cannot be parsed" in result.stderr


def test_absent_tclsh_fails(cells, tmp_path):
    result, _ = run(tmp_path, cells / "cuts_0595_one.gds", env={"TCLSH": str(tmp_path / "nothing")})
    assert result.returncode == 2
    assert "cannot run" in result.stderr


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

def test_committed_report_is_generated_and_passes():
    lines = REPORT.read_text().splitlines()
    assert lines[0].startswith("# Cut redundancy, generated by checks/cuts.py from build/gds/")
    assert lines[-1].startswith("cuts: every connection has the cuts that the cut rule asks")
