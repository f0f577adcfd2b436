# ============================================================================
# test_cmp42_model.py           Vectors of the 4:2 compressor's Verilog model
# ============================================================================

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cmp42"
BENCH = CASES / "vectors_tb.v"


def run(model, folder):
    # A missing simulator must fail the test, never skip it
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    image = folder / "vectors.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(model), str(BENCH)],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


def test_cell_model_meets_every_vector(tmp_path):
    code, output = run(ROOT / "cells" / "ex_cmp42_1.v", tmp_path)
    assert code == 0, output
    assert "0 of 32 vectors miss equations (1) to (3), 0 miss the sum identity" in output


def test_printed_carry_fails(tmp_path):
    code, output = run(CASES / "printed_carry.v", tmp_path)
    assert code != 0
    assert "20 of 32 vectors miss equations (1) to (3), 20 miss the sum identity" in output


def test_swapped_inputs_fail(tmp_path):
    # X1 and X4 swapped in the equations, as the netlist fault of the brief
    # swaps them
    source = (ROOT / "cells" / "ex_cmp42_1.v").read_text()
    head, body = source.split("  assign COUT", 1)
    body = body.replace("X1", "@").replace("X4", "X1").replace("@", "X4")
    swapped = head + "  assign COUT" + body
    model = tmp_path / "swapped.v"
    model.write_text(swapped)
    code, output = run(model, tmp_path)
    assert code != 0
    assert "miss equations (1) to (3)" in output


def test_model_without_an_output_fails(tmp_path):
    source = (ROOT / "cells" / "ex_cmp42_1.v").read_text()
    broken = source.replace("  assign COUT  = (X1 ^ X2) ? X3 : X1;\n", "")
    assert broken != source
    model = tmp_path / "broken.v"
    model.write_text(broken)
    code, output = run(model, tmp_path)
    assert code != 0
