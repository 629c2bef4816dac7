"""Figures of the whole-modulator run, from made-up records"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "modulator_post.py")
PERIOD = 6.25e-9
PORTS = ["vrefp", "vrefn", "vc1p", "vc1n", "vc2p", "vc2n", "vc3p", "vc3n",
         "vcmi", "vcmq", "ibota1", "ibota2", "ibdac"]


def codes_for(count):
    codes = np.array([(3 * n) % 20 for n in range(count)])
    codes[3:8] = 0
    codes[30:34] = 19
    codes[60:62] = 0
    return codes


def write_record(folder, codes, vdd=1.2, drop=None, level=None):
    """Register outputs that change on each CLKD rise and hold the code of the period before."""
    time = np.arange(0, 274 * PERIOD, 0.05e-9)
    period = np.floor((time - 4.6875e-9) / PERIOD).astype(int)
    held = np.where(period >= 0, codes[np.clip(period, 0, len(codes) - 1)], 0)
    count = np.clip(held, 0, 19)
    coarse_count = np.minimum(count // 4, 3)
    fine = count - 4 * coarse_count
    columns = {"time": time}
    for index in range(3):
        columns[f"v(c{index})"] = vdd * (coarse_count > index)
    for bit in range(3):
        columns[f"v(f{bit})"] = vdd * ((fine >> bit) & 1)
    slope = 0.04 / 1.5625e-9
    columns["v(xdut.yp)"] = 0.6 + slope * time / 2
    columns["v(xdut.yn)"] = 0.6 - slope * time / 2
    columns["i(vdd)"] = np.full(len(time), -2e-3)
    for port in PORTS:
        columns[f"i(vmeas_{port})"] = np.full(len(time), 10e-6 if port == "ibota1" else 0.0)
    if level is not None:
        columns["v(f0)"][(time > 120 * PERIOD) & (time < 121 * PERIOD)] = level
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(os.path.join(folder, "modulator.dat"), data, header=" ".join(names), comments=" ")


def run_post(folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_figures_of_a_known_record(tmp_path):
    codes = codes_for(274)
    write_record(tmp_path, codes)
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["end_run_max"] == 4
    assert figures["power_mw"] == pytest.approx(2.412, rel=1e-3)
    assert figures["drift_max_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["start_end_run"] == 1
    written = np.loadtxt(tmp_path / "codes.txt")
    assert list(written[:5]) == list(codes[4:9])


def test_codes_are_taken_from_the_period_before_each_output_edge(tmp_path):
    codes = codes_for(274)
    write_record(tmp_path, codes)
    run_post(tmp_path)
    written = np.loadtxt(tmp_path / "codes.txt")
    assert len(written) == 256
    assert list(written) == list(codes[4:260])


def test_a_missing_column_fails(tmp_path):
    write_record(tmp_path, codes_for(274), drop="v(f1)")
    status, _ = run_post(tmp_path)
    assert status != 0


def test_an_undecided_bit_fails(tmp_path):
    write_record(tmp_path, codes_for(274), level=0.6)
    status, _ = run_post(tmp_path)
    assert status != 0


def test_a_missing_supply_setting_fails(tmp_path):
    write_record(tmp_path, codes_for(274))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_VDD", None)
    result = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert result.returncode != 0
