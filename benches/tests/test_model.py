# ---------------------------------------------------------------------------
# test_model.py   The real-number model compiles clean and divides by 1.5
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enfmeas.ratio import ratio_error_pct, settle_time  # noqa: E402
from enfmeas.spectrum import spurs  # noqa: E402

SOURCES = [ROOT / "model/enf_model.sv", ROOT / "model/enf_model_tb.sv"]
CASE = ROOT / "tests/cases/model_tt_sample1.par"
WINDOW = 48


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "enf_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and not done.stdout.strip() and not done.stderr.strip(), done.stdout + done.stderr
    return path


def parameters(**changes):
    lines = [line for line in CASE.read_text().splitlines() if line.strip()]
    found = []
    for line in lines:
        words = line.split()
        if words[0] in changes:
            value = changes.pop(words[0])
            if value is None:
                continue
            line = f"{words[0]} {value}"
        found.append(line)
    found += [f"{name} {value}" for name, value in changes.items()]
    return "\n".join(found) + "\n"


def run(binary, folder, text, stop=22e-9):
    (folder / "case.par").write_text(text)
    done = subprocess.run(["vvp", "-n", str(binary), "+parameters=case.par", "+waveform=case.txt", f"+stop={stop}"],
                          cwd=folder, capture_output=True, text=True)
    return done, folder / "case.txt"


def figures(table):
    time, rfout, _, lo_i, _ = np.loadtxt(table, skiprows=1).T
    fin = read("fin")
    start = time[-1] - WINDOW * 3 / fin * (1 + 1e-9)
    assert settle_time(time, lo_i, fin) < start
    return spurs(time, rfout, fin, start, WINDOW), ratio_error_pct(time, rfout, lo_i, fin, start, time[-1])


def read(name):
    for line in CASE.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return float(words[1])
    raise KeyError(name)


def test_divides_by_one_and_a_half(binary, tmp_path):
    done, table = run(binary, tmp_path, parameters())
    assert done.returncode == 0 and "FATAL" not in done.stdout and "WARNING" not in done.stdout, done.stdout
    tones, ratio = figures(table)
    assert ratio < 0.01
    # the run's own figures: fin/3 of this sample about -39 dBc, image under -20 dBc
    assert -45 < tones["third_dbc"] < -33
    assert tones["image_dbc"] < -20


def test_quarter_gain_q_raises_the_image(binary, tmp_path):
    done, table = run(binary, tmp_path, parameters(gain_q=read("gain_q") / 4))
    assert done.returncode == 0, done.stdout
    tones, _ = figures(table)
    assert tones["image_dbc"] > -10


def test_a_missing_parameter_fails(binary, tmp_path):
    done, _ = run(binary, tmp_path, parameters(latch_q_fall=None))
    assert "FATAL" in done.stdout and "sets 43 parameters" in done.stdout


def test_an_unknown_parameter_fails(binary, tmp_path):
    done, _ = run(binary, tmp_path, parameters(gain_z=1.0))
    assert "FATAL" in done.stdout and "unknown parameter gain_z" in done.stdout


def test_fin_outside_the_filter_table_fails(binary, tmp_path):
    done, _ = run(binary, tmp_path, parameters(fin=12e9, step=1 / (12e9 * 64)))
    assert "FATAL" in done.stdout and "outside the filter table" in done.stdout
