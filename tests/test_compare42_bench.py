# ============================================================================
# test_compare42_bench.py       The compressor comparison bench and its walk
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches" / "compare42.py"


def load():
    spec = importlib.util.spec_from_file_location("compare42", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_deck_is_the_generated_one():
    result = subprocess.run([sys.executable, str(GENERATOR)], capture_output=True, text=True,
                            check=True, timeout=60)
    assert result.stdout == (ROOT / "benches" / "compare42.sp").read_text()


def test_walk_flips_one_input_and_sum_each_step():
    bench = load()
    walk = bench.gray_walk()
    assert sorted(set(walk)) == list(range(32))
    for before, after in zip(walk, walk[1:]):
        flipped = [a != b for a, b in zip(bench.bits(before), bench.bits(after))]
        assert sum(flipped) == 1
        assert sum(bench.bits(before)) % 2 != sum(bench.bits(after)) % 2


def test_drawn_vectors_are_fixed():
    first = load().vectors()[1]
    second = load().vectors()[1]
    assert first == second and len(first) == 64 and len(set(first)) > 16
