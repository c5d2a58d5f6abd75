# ---------------------------------------------------------------------------
# test_level.py   Input level of the spurs and stress benches
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import enfbench as bench  # noqa: E402
import levels_table  # noqa: E402
import stress  # noqa: E402


# ---------------------------------------------------------------------------
# dBm available to peak EMF
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("dbm, emf", [(-4, 0.39905), (-10, 0.2), (2, 0.79621), (0, 0.63246)])
def test_emf_of_available_power(dbm, emf):
    assert bench.source_emf(dbm) == pytest.approx(emf, rel=1e-4)


def test_emf_puts_the_available_power_into_a_matched_load():
    emf = bench.source_emf(-10)
    watts = (emf / 2) ** 2 / (2 * bench.SOURCE_OHMS)
    assert 10 * math.log10(watts / 1e-3) == pytest.approx(-10, abs=1e-9)


@pytest.mark.parametrize("level", ["high", "", None, "inf", "-inf", "nan", "1e400", 5000])
def test_level_that_cannot_be_applied_fails(level):
    with pytest.raises(bench.BenchError, match="cannot be applied"):
        bench.source_emf(level)


def test_unset_level_is_the_operating_level(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PIN_DBM", raising=False)
    level, emf = bench.input_level()
    assert emf == bench.SOURCE_EMF_V
    assert level == pytest.approx(-3.98, abs=0.005)
    assert bench.source_emf(level) == pytest.approx(emf)


def test_row_level_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "2")
    assert bench.input_level() == (2.0, pytest.approx(0.79621, rel=1e-4))


# ---------------------------------------------------------------------------
# benches stop on a bad level before any simulation
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("script, environment", [
    ("spurs.py", {"SIGNOFF_POINT": "low4.5"}),
    ("stress.py", {}),
])
@pytest.mark.parametrize("level", ["strong", "inf", "nan"])
def test_bench_exits_with_the_reason(script, environment, level, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment, SIGNOFF_PIN_DBM=level, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot be applied" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


# ---------------------------------------------------------------------------
# stress figures
# ---------------------------------------------------------------------------
def stress_table():
    time = np.linspace(0, 80e-9, 1601)
    ramp = np.clip(time / 50e-9, 0, 1)
    swing = 0.3 * np.sin(2 * np.pi * 1e9 * time) * ramp
    return {
        "time": time,
        "v(c1)": 2.6 * ramp - swing,
        "v(b1)": 2.4 * ramp + swing,
        "v(e1)": 1.6 * ramp + swing,
        "v(c2)": 2.0 * ramp,
        "v(b2)": 1.0 * ramp,
        "v(e2)": 0.2 * ramp,
        "v(d)": 1.0 * ramp,
        "v(g)": 1.1 * ramp,
    }


BIPOLARS = [("xdut.q1", {"c": "c1", "b": "b1", "e": "e1"}),
            ("xdut.q2", {"c": "c2", "b": "b2", "e": "e2"}),
            ("xdut.dummy", {"c": "0", "b": "0", "e": "0"})]
SWITCHES = [("xdut.m1", {"d": "d", "g": "g", "s": "0", "b": "0"})]


def test_stress_figures():
    found = stress.figures(stress_table(), BIPOLARS, SWITCHES, 60)
    assert found["vce_max_v"] == pytest.approx(1.8, abs=1e-3)
    assert found["vbc_max_v"] == pytest.approx(0.4, abs=1e-3)
    assert found["vce_min_v"] == pytest.approx(0.4, abs=1e-3)
    assert found["lv_max_v"] == pytest.approx(1.1, abs=1e-9)


def test_stress_needs_a_run_past_the_ramp():
    with pytest.raises(bench.BenchError, match="before 90"):
        stress.figures(stress_table(), BIPOLARS, SWITCHES, 90)


def test_levels_table_reads_the_device_lines(capsys):
    stress.figures(stress_table(), BIPOLARS, SWITCHES, 60)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("vce ")]
    assert len(lines) == 3
    found = {match[1]: float(match[2]) for match in map(levels_table.LINE.match, lines) if match}
    assert found == {"xdut.q1": pytest.approx(1.6, abs=1e-3), "xdut.q2": pytest.approx(1.8, abs=1e-3),
                     "xdut.dummy": 0.0}


def test_ratio_pin_is_read(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RATIO", raising=False)
    assert bench.ratio_pin() == 0
    monkeypatch.setenv("SIGNOFF_RATIO", "1")
    assert bench.ratio_pin() == 1


@pytest.mark.parametrize("text", ["2", "0.5", "high", "nan"])
def test_ratio_pin_that_is_no_level_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RATIO", text)
    with pytest.raises(bench.BenchError):
        bench.ratio_pin()
