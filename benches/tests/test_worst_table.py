# ---------------------------------------------------------------------------
# test_worst_table.py   Row worsts of two sign-off reports side by side
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import worst_table  # noqa: E402


def report(path, figures, texts):
    items = [{"name": name, "status": "pass", "text": text} for name, text in texts.items()]
    path.write_text(json.dumps({"figures": {f"spec.{name}": value for name, value in figures.items()},
                                "checks": {"spec": {"items": items}}}))
    return path


def test_rows_side_by_side(tmp_path, capsys):
    before = report(tmp_path / "a.json", {"image": -25.1, "pout": -15.5},
                    {"image": "-25.1 dBc (at most -10) at ss_cold", "pout": "-15.5 dBm (at least -17) at ff_hot"})
    after = report(tmp_path / "b.json", {"image": -25.3, "second": -31.0},
                   {"image": "-25.3 dBc (at most -10) at ss_cold", "second": "-31 dBc (at most -30) at tt"})
    worst_table.main(before, after, "old", "new")
    printed = capsys.readouterr().out
    assert "| image | at most -10 | -25.1 | -25.3 | -0.2 | dBc |" in printed
    assert "| pout | at least -17 | -15.5 | - | - | dBm |" in printed
    assert "| second | at most -30 | - | -31 | - | dBc |" in printed


def test_report_without_spec_fails(tmp_path):
    path = tmp_path / "c.json"
    path.write_text(json.dumps({"figures": {}}))
    with pytest.raises(SystemExit, match="no"):
        worst_table.rows(path)
