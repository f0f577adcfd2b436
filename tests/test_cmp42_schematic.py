# ============================================================================
# test_cmp42_schematic.py       The compressor's schematic on all 32 vectors
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "ex_cmp42_1.spice"
INPUTS = ("X1", "X2", "X3", "X4", "CIN")
VDD = 1.8


def expected(x1, x2, x3, x4, cin):
    t = x1 ^ x2 ^ x3 ^ x4
    return {"SUM": t ^ cin, "CARRY": cin if t else x4, "COUT": x3 if x1 ^ x2 else x1}


def deck(netlist):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["* ex_cmp42_1 schematic on all 32 input vectors",
             f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             f'.include "{netlist}"',
             ".option temp=25",
             f"VPWR vpwr 0 {VDD}"]
    for pin in INPUTS:
        lines += [f".param l_{pin.lower()}=0", f"V{pin} {pin.lower()} 0 {{l_{pin.lower()}}}"]
    lines += ["Xdut cin x1 x2 x3 x4 0 0 vpwr vpwr carry cout sum ex_cmp42_1", ".control"]
    for vector in range(32):
        bits = [(vector >> (4 - index)) & 1 for index in range(5)]
        for pin, bit in zip(INPUTS, bits):
            lines.append(f"alterparam l_{pin.lower()}={VDD * bit}")
        lines += ["reset", "op",
                  f"echo VECTOR {vector} $&v(sum) $&v(carry) $&v(cout)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(netlist, folder):
    # A missing simulator must fail the test, never skip it
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice must be on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / "vectors.sp"
    path.write_text(deck(netlist))
    result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True,
                            cwd=folder, timeout=300, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^VECTOR (\d+) (\S+) (\S+) (\S+)$", result.stdout, re.M)
    assert len(found) == 32, result.stdout[-2000:]
    misses = []
    for vector, *levels in found:
        vector = int(vector)
        bits = [(vector >> (4 - index)) & 1 for index in range(5)]
        want = expected(*bits)
        for name, level in zip(("SUM", "CARRY", "COUT"), levels):
            level = float(level)
            if not (level > 0.9 * VDD if want[name] else level < 0.1 * VDD):
                misses.append((vector, name, level))
    return misses


def test_schematic_meets_every_vector(tmp_path):
    assert run(NETLIST, tmp_path) == []


def test_swapped_inputs_miss_vectors(tmp_path):
    # X1 and X4 swapped at the subcircuit's ports, as the brief's fault does
    text = NETLIST.read_text()
    swapped = text.replace(".subckt ex_cmp42_1 CIN X1 X2 X3 X4", ".subckt ex_cmp42_1 CIN X4 X2 X3 X1")
    assert swapped != text
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swapped)
    misses = run(netlist, tmp_path)
    # SUM is symmetric in X1 and X4, and COUT and CARRY are not
    assert {name for _, name, _ in misses} == {"COUT", "CARRY"}, misses
