# ============================================================================
# test_margins.py               Spacing margin check on fixtures and cells
# ============================================================================

import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "margins.py"
CASES = ROOT / "tests" / "cases" / "margins"
TEMPLATE = ROOT / "template" / "sky130_hd.tcl"
ROW = 2.72
KIT_WIDTH = 1.0
NEIGHBOURS = (
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__dfxtp_1",
)
LAYERS = {
    "diff":   (65, 20),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "met1":   (68, 20),
    "psdm":   (94, 20),
    "npc":    (95, 20),
}

TABLE = r"""
source [lindex $argv 0]
dict for {pair entry} [dict get $::template spacing] {
    puts [list {*}$pair {*}[lrange $entry 1 2]]
}
"""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def python():
    # A missing PYTHON_EXE must fail the run, not skip it
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE is not set"
    assert os.access(path, os.X_OK), f"PYTHON_EXE {path} cannot be run"
    return path


@pytest.fixture(scope="session")
def rules(tmp_path_factory):
    """Rule value and relaxed value (rule plus margin) of each pair, in um."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    script = tmp_path_factory.mktemp("rules") / "table.tcl"
    script.write_text(TABLE)
    output = subprocess.run([tclsh, str(script), str(TEMPLATE)], capture_output=True, text=True,
                            check=True, timeout=60, stdin=subprocess.DEVNULL).stdout
    table = {}
    for line in output.splitlines():
        first, second, value, margin = line.split()
        table[f"{first} {second}"] = (float(value), round(float(value) + float(margin), 3))
    return table


def box(layer, x1, y1, x2, y2):
    return [*LAYERS[layer], round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)]


def cell(name, width, shapes, boundary=True):
    return {"name": name, "boundary": [0, 0, width, ROW] if boundary else None, "shapes": shapes}


class Bench:
    def __init__(self, python, folder):
        self.python = python
        self.folder = folder

    def build(self, files):
        spec = self.folder / "spec.json"
        spec.write_text(json.dumps([{"path": str(path), "cells": cells} for path, cells in files]))
        subprocess.run([self.python, str(CASES / "build_gds.py"), str(spec)], check=True,
                       timeout=120, stdin=subprocess.DEVNULL)

    def kit(self, shapes=(), name="kit.gds", names=NEIGHBOURS):
        path = self.folder / name
        self.build([(path, [cell(kit, KIT_WIDTH, list(shapes)) for kit in names])])
        return path

    def own(self, shapes, width=3.0, name="own_cell", boundary=True):
        path = self.folder / f"{name}.gds"
        self.build([(path, [cell(name, width, shapes, boundary)])])
        return path

    def run(self, gds, *options, kit="empty", environment=None):
        """Runs the check against an empty kit unless told otherwise.

        kit=None leaves the kit of the PDK in place.
        """
        if kit == "empty":
            kit = None if "--kit" in options else self.kit()
        report = self.folder / "margins.txt"
        command = [self.python, str(SCRIPT), str(report), *map(str, gds), *options]
        if kit is not None:
            command += ["--kit", str(kit)]
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600,
                                stdin=subprocess.DEVNULL, env=environment)
        text = report.read_text() if report.exists() else ""
        return result, text


@pytest.fixture
def bench(python, tmp_path):
    return Bench(python, tmp_path)


def section(report, label):
    """Lines of the first arrangement whose title ends with label."""
    lines = report.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"^\d+\.\d+ ", line) and re.search(rf" {re.escape(label)} \(width", line):
            end = index + 1
            while end < len(lines) and not re.match(r"^(\d+\.\d+ |MARGINS )", lines[end]):
                end += 1
            return lines[index:end]
    raise AssertionError(f"no arrangement {label} in the report\n{report}")


def row(lines, pair):
    for line in lines:
        tokens = line.split()
        if len(tokens) > 7 and " ".join(tokens[:2]) == pair and tokens[3] != "at":
            return " ".join(tokens[6:-1]), tokens[-1]
    raise AssertionError(f"no row for {pair}\n" + "\n".join(lines))


def violations(lines, pair):
    return [line for line in lines if line.split()[:2] == pair.split() and " at (" in line]


# ----------------------------------------------------------------------------
# One pair below and at its relaxed value
# ----------------------------------------------------------------------------

def two_boxes(layer, size):
    def shapes(gap):
        return [box(layer, 1.0, 1.0, 1.0 + size, 1.0 + size),
                box(layer, 1.0 + size + gap, 1.0, 1.0 + 2 * size + gap, 1.0 + size)]
    return shapes


def npc_over_gate(gap):
    # Gate from x 1.2 to 1.35, npc above it across the field poly
    return [box("diff", 0.6, 0.6, 2.0, 1.2),
            box("poly", 1.2, 0.4, 1.35, 1.6),
            box("npc", 1.0, 1.2 + gap, 1.6, 1.6 + gap)]


def pcon_beside_diff(gap):
    # Poly pad enclosing its licon by 0.05, so field poly stays clear of diff
    left = 1.2 + gap
    return [box("diff", 0.6, 0.6, 1.2, 1.2),
            box("poly", left - 0.05, 0.65, left + 0.22, 0.92),
            box("licon", left, 0.7, left + 0.17, 0.87)]


PAIRS = {
    "li li":        two_boxes("li", 0.3),
    "met1 met1":    two_boxes("met1", 0.3),
    "diff diff":    two_boxes("diff", 0.4),
    "licon licon":  two_boxes("licon", 0.17),
    "npc gate":     npc_over_gate,
    "pcon diff":    pcon_beside_diff,
}


@pytest.mark.parametrize("pair", PAIRS)
def test_below_relaxed_fails(bench, rules, pair):
    relaxed = rules[pair][1]
    result, report = bench.run([bench.own(PAIRS[pair](round(relaxed - 0.005, 3)))])
    assert result.returncode == 1, result.stdout + result.stderr
    alone = section(report, "alone")
    least, status = row(alone, pair)
    assert (least, status) == (f"{relaxed - 0.005:.4f}", "FAIL")
    assert len(violations(alone, pair)) == 1
    assert report.splitlines()[-1].startswith("MARGINS FAIL")


@pytest.mark.parametrize("pair", PAIRS)
def test_at_relaxed_passes(bench, rules, pair):
    relaxed = rules[pair][1]
    result, report = bench.run([bench.own(PAIRS[pair](relaxed))])
    assert result.returncode == 0, result.stdout + result.stderr + report
    assert row(section(report, "alone"), pair) == (f"{relaxed:.4f}", "pass")
    assert report.splitlines()[-1].startswith("MARGINS PASS")


def test_notch_of_one_polygon_fails(bench, rules):
    relaxed = rules["li li"][1]
    gap = round(relaxed - 0.005, 3)
    shapes = [box("li", 1.0, 1.0, 1.4 + gap, 1.2),
              box("li", 1.0, 1.2, 1.2, 1.8),
              box("li", 1.2 + gap, 1.2, 1.4 + gap, 1.8)]
    result, report = bench.run([bench.own(shapes)])
    assert result.returncode == 1
    assert row(section(report, "alone"), "li li") == (f"{gap:.4f}", "FAIL")


def test_fragments_of_one_shape_pass(bench):
    shapes = [box("li", 1.0, 1.0, 1.5, 1.2), box("li", 1.5, 1.0, 2.0, 1.2), box("li", 1.4, 1.1, 1.6, 1.6)]
    result, report = bench.run([bench.own(shapes)])
    assert result.returncode == 0, report
    assert row(section(report, "alone"), "li li")[1] == "pass"


@pytest.mark.parametrize("diff, gate", [((0.6, 2.0), 1.2), ((0.145, 2.305), 1.07)])
def test_gate_exit_passes_and_butting_poly_fails(bench, diff, gate):
    # The second transistor, from a routing case, once left a rounding error
    # at the gate edge
    transistor = [box("diff", diff[0], 0.6, diff[1], 1.2), box("poly", gate, 0.4, gate + 0.15, 1.4)]
    result, report = bench.run([bench.own(transistor)])
    assert result.returncode == 0, report

    stub = transistor + [box("poly", gate + 0.4, 1.2, gate + 0.55, 1.6)]
    result, report = bench.run([bench.own(stub)])
    assert result.returncode == 1
    assert row(section(report, "alone"), "poly diff") == ("0.0000", "FAIL")


def test_pcon_under_psdm_fails(bench):
    shapes = [box("poly", 1.0, 1.0, 1.27, 1.33), box("licon", 1.05, 1.08, 1.22, 1.25),
              box("psdm", 0.8, 0.9, 1.6, 1.5)]
    result, report = bench.run([bench.own(shapes)])
    assert result.returncode == 1
    assert row(section(report, "alone"), "pcon psdm") == ("0.0000", "FAIL")


# ----------------------------------------------------------------------------
# Abutment
# ----------------------------------------------------------------------------

def test_kit_pair_at_rule_is_not_judged(bench, rules):
    value = rules["li li"][0]
    kit = bench.kit([box("li", 0.3, 1.0, 0.45, 1.5), box("li", 0.45 + value, 1.0, 0.6 + value, 1.5)])
    result, report = bench.run([bench.own([box("li", 1.0, 1.0, 1.3, 1.5)])], kit=kit)
    assert result.returncode == 0, report
    assert "Violations" not in report
    assert row(section(report, f"between {NEIGHBOURS[0]}"), "li li") == (f"> {rules['li li'][1] + 1:.3f}", "pass")


def test_own_kit_pair_at_rule_across_junction_fails(bench, rules):
    value = rules["li li"][0]
    half = round(value / 2, 3)
    kit = bench.kit([box("li", KIT_WIDTH - half - 0.15, 1.0, KIT_WIDTH - half, 1.5)])
    result, report = bench.run([bench.own([box("li", half, 1.0, half + 0.15, 1.5)])], kit=kit)
    assert result.returncode == 1
    for name in NEIGHBOURS:
        beside = section(report, f"between {name}")
        assert row(beside, "li li") == (f"{value:.4f}", "FAIL")
        assert violations(beside, "li li") == [
            f"  li li         li.3       at (0.000, 1.250)  spacing {value:.4f} < {rules['li li'][1]:.3f}"]
        assert row(section(report, f"between {name} flipped"), "li li")[1] == "pass"
    assert row(section(report, "alone"), "li li")[1] == "pass"


def test_mirrored_abutment_fails_where_plain_abutment_passes(bench, rules):
    value = rules["li li"][0]
    half = round(value / 2, 3)
    result, report = bench.run([bench.own([box("li", half, 1.0, half + 0.15, 1.5)])])
    assert result.returncode == 1
    assert row(section(report, "alone"), "li li")[1] == "pass"
    assert row(section(report, "abutted to itself"), "li li")[1] == "pass"
    mirrored = section(report, "between mirrored copies")
    assert row(mirrored, "li li") == (f"{value:.4f}", "FAIL")
    assert len(violations(mirrored, "li li")) == 1


# ----------------------------------------------------------------------------
# Least spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gaps", [(0.25, 0.2), (0.2, 0.25)])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_spacing_is_picked(bench, gaps, reverse):
    left = 1.0
    shapes = []
    for gap in (0, *gaps):
        left += gap
        shapes.append(box("li", left, 1.0, left + 0.3, 1.5))
        left += 0.3
    if reverse:
        shapes.reverse()
    result, report = bench.run([bench.own(shapes)])
    assert result.returncode == 0, report
    assert row(section(report, "alone"), "li li") == ("0.2000", "pass")


# ----------------------------------------------------------------------------
# A check that cannot run fails
# ----------------------------------------------------------------------------

def assert_error(result, report, text):
    assert result.returncode == 2, result.stdout + result.stderr
    assert text in result.stderr, result.stderr
    assert report.splitlines()[-1].startswith("MARGINS ERROR")


def test_missing_gds_fails(bench):
    result, report = bench.run([bench.folder / "absent.gds"])
    assert_error(result, report, "no GDS")


def test_missing_kit_fails(bench):
    own = bench.own([box("li", 1.0, 1.0, 1.3, 1.5)])
    result, report = bench.run([own], "--kit", bench.folder / "nokit" / "sky130_fd_sc_hd.gds")
    assert_error(result, report, "no GDS")


def test_wrong_pdk_root_fails(bench):
    own = bench.own([box("li", 1.0, 1.0, 1.3, 1.5)])
    environment = dict(os.environ, PDK_ROOT=str(bench.folder / "nokit"))
    result, report = bench.run([own], kit=None, environment=environment)
    assert_error(result, report, "nokit")


def test_kit_cell_absent_fails(bench):
    kit = bench.kit(names=NEIGHBOURS[:2])
    result, report = bench.run([bench.own([box("li", 1.0, 1.0, 1.3, 1.5)])], kit=kit)
    assert_error(result, report, f"cell {NEIGHBOURS[2]} is not in")


def test_cell_absent_from_gds_fails(bench):
    path = bench.folder / "other.gds"
    bench.build([(path, [cell("own_cell", 3.0, [box("li", 1.0, 1.0, 1.3, 1.5)])])])
    result, report = bench.run([path])
    assert_error(result, report, "cell other is not in")


def test_cell_without_boundary_fails(bench):
    result, report = bench.run([bench.own([box("li", 1.0, 1.0, 1.3, 1.5)], boundary=False)])
    assert_error(result, report, "has no boundary")


@pytest.mark.parametrize("template, text", [
    ("garbled_entry.tcl", "unparsable spacing row"),
    ("noisy.tcl", "unparsable spacing row"),
    ("broken.tcl", "tclsh exited 1"),
    ("empty_table.tcl", "is empty"),
    ("unknown_layer.tcl", "no layer is known for met2"),
])
def test_bad_template_fails(bench, template, text):
    own = bench.own([box("li", 1.0, 1.0, 1.3, 1.5)])
    result, report = bench.run([own], "--template", CASES / template)
    assert_error(result, report, text)


def test_missing_tclsh_fails(bench):
    own = bench.own([box("li", 1.0, 1.0, 1.3, 1.5)])
    result, report = bench.run([own], "--tclsh", bench.folder / "bin" / "tclsh")
    assert_error(result, report, "does not run")
