# ---------------------------------------------------------------------------
# test_cpu_table.py   Sign-off CPU totals from ngspice logs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import cpu_table  # noqa: E402


def ngspice_log(path, *seconds, banner=True):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * deck"] if banner else []
    lines += [f"Total analysis time (seconds) = {value}" for value in seconds]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def signoff(tmp_path):
    ngspice_log(tmp_path / "ennfrac/spec/spurs/tt_point_high9.2/trim.log", 60)
    ngspice_log(tmp_path / "ennfrac/spec/spurs/tt_point_high9.2/spurs.log", 120)
    ngspice_log(tmp_path / "ennfrac/spec/spurs/ss_cold_point_high9.2/spurs.log", 300)
    ngspice_log(tmp_path / "ennfrac/spec/function/tt/run.log", 30)
    ngspice_log(tmp_path / "ennfrac/faults/lo_swap/run/spec/function/tt/run.log", 90)
    ngspice_log(tmp_path / "enf_ppf/spec/ppf_trim/tt_range_0/ppf_trim.log", 6)
    (tmp_path / "ennfrac/spec/spurs/tt_point_high9.2/command.log").write_text("code_i = 3\n")
    return tmp_path


def test_total_counts_rows_samples_faults_and_configurations(signoff):
    found = cpu_table.collect(signoff)
    assert sum(seconds for seconds, _ in found.values()) == pytest.approx(606)
    assert found[("ennfrac", "spurs")][0] == pytest.approx(480)
    assert len(found[("ennfrac", "spurs")][1]) == 2
    assert found[("ennfrac", "fault lo_swap (function)")][0] == pytest.approx(90)
    assert found[("enf_ppf", "ppf_trim")][0] == pytest.approx(6)


def test_main_prints_total_and_cores(signoff, capsys):
    cpu_table.main(signoff)
    printed = capsys.readouterr().out
    assert "total ngspice CPU: 10.1 min" in printed
    assert "| spurs | 1 | 180 |" in printed


def test_process_cpu_time_wins_over_analysis_time(signoff):
    log = signoff / "ennfrac/spec/spurs/tt_point_high9.2/spurs.log"
    log.write_text(log.read_text() + "ngspice process CPU time (seconds) = 45\n")
    kinds = {}
    found = cpu_table.collect(signoff, kinds)
    assert found[("ennfrac", "spurs")][0] == pytest.approx(405)
    assert kinds == {"cpu": 1, "analysis": 5}


def test_log_without_time_fails(signoff):
    ngspice_log(signoff / "ennfrac/spec/stress/tt_vdd_3.3/stress.log")
    with pytest.raises(cpu_table.CpuError, match="without"):
        cpu_table.collect(signoff)


def test_garbled_time_fails(signoff):
    (signoff / "ennfrac/spec/function/tt/run.log").write_text("Circuit: x\nTotal analysis time (seconds) = 1.2.3\n")
    with pytest.raises(cpu_table.CpuError, match="unreadable"):
        cpu_table.collect(signoff)


def test_no_logs_fails(tmp_path):
    (tmp_path / "ennfrac/spec").mkdir(parents=True)
    with pytest.raises(cpu_table.CpuError, match="no ngspice log"):
        cpu_table.collect(tmp_path)


def test_two_core_estimate(signoff, capsys):
    cpu_table.main(signoff, command_seconds=606 + 120)
    printed = capsys.readouterr().out
    assert "estimate for two cores: 7.0 min (ngspice 10.1 / 2 + the rest 2.0)" in printed


def test_two_core_estimate_refuses_missing_runs(signoff):
    with pytest.raises(cpu_table.CpuError, match="not waited for"):
        cpu_table.main(signoff, command_seconds=300)


def test_command_cpu_counts_its_children():
    burn = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass\n"
    status, seconds = cpu_table.command_cpu([sys.executable, "-c", burn + "raise SystemExit(3)"])
    assert status == 3
    assert 0.45 <= seconds < 5


def test_run_prints_the_estimate(tmp_path, capsys):
    ngspice_log(tmp_path / "ennfrac/spec/function/tt/run.log", 0.001)
    status = cpu_table.run_and_table(tmp_path, [sys.executable, "-c", "pass"])
    assert status == 0
    assert "estimate for two cores:" in capsys.readouterr().out
