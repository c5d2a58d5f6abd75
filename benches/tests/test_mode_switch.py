# ---------------------------------------------------------------------------
# test_mode_switch.py   Windows and edges of the RATIO toggle bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import mode_switch  # noqa: E402


def test_three_windows_of_whole_periods_clear_of_both_edges():
    windows, (rise, fall) = mode_switch.plan()
    period = 3 / mode_switch.FIN
    before, third, back = windows
    assert before[1] < rise < third[0] < third[1] < fall < back[0] < back[1]
    for start, stop in windows:
        assert (stop - start) / period == pytest.approx(mode_switch.PERIODS)
        assert (start - before[0]) / period == pytest.approx(round((start - before[0]) / period))
    for edge, window in ((rise, third), (fall, back)):
        assert window[0] - edge >= (mode_switch.EDGE_NS + mode_switch.AFTER_NS) * 1e-9
