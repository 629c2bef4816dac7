"""The committed redundancy bench against its generator"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = os.path.join(ROOT, "benches", "make_redundancy.py")
BENCH = os.path.join(ROOT, "benches", "quantizer_redundancy.sp")


def test_committed_bench_is_the_generated_one(tmp_path):
    output = tmp_path / "quantizer_redundancy.sp"
    subprocess.run([sys.executable, GENERATOR, str(output)], check=True, capture_output=True)
    with open(BENCH) as handle:
        assert output.read_text() == handle.read()


def test_every_case_sits_a_quarter_lsb_from_a_threshold():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import make_redundancy

    for _, _, _, at_fine in make_redundancy.CASES:
        distance = abs(at_fine / 75.0 - round(at_fine / 75.0))
        assert distance >= 0.25
