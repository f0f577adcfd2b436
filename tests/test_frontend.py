# ============================================================================
# test_frontend.py              Front-end Tcl tests run under pytest
# ============================================================================

import pathlib
import shutil
import subprocess

import pytest

TCL_TESTS = pathlib.Path(__file__).resolve().parent / "tcl"


@pytest.mark.parametrize("script", ["test_reader.tcl", "test_fold.tcl", "test_order.tcl", "test_layout.tcl", "test_contacts.tcl", "test_labels.tcl", "test_char.tcl", "test_sizes.tcl", "test_breaks.tcl"])
def test_tcl(script):
    # A missing tclsh must fail the run, not skip it
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    result = subprocess.run(
        [tclsh, str(TCL_TESTS / script)],
        capture_output=True,
        text=True,
        timeout=600,
        stdin=subprocess.DEVNULL,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{script} exited {result.returncode}\n{output}"
    assert "Failed\t0" in output, output


def test_problem_digest():
    # The digest script's own tests, which keep it able to compare builds
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    result = subprocess.run(
        [tclsh, str(TCL_TESTS / "problem_digest.tcl"), "-test"],
        capture_output=True,
        text=True,
        timeout=600,
        stdin=subprocess.DEVNULL,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"problem_digest.tcl -test exited {result.returncode}\n{output}"
    assert "Failed\t0" in output, output
