# ---------------------------------------------------------------------------
# test_waves.py   wrdata table reader
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from enfmeas import MeasurementError
from enfmeas.waves import column, read_table

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def test_good_table():
    table = read_table(CASES / "wrdata_good.txt")
    assert list(table) == ["time", "v(outp)", "v(outn)"]
    assert column(table, "V(OUTP)")[2] == pytest.approx(0.2)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_ragged.txt", "wrdata_noheader.txt",
                                  "wrdata_backwards.txt", "wrdata_short.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(MeasurementError):
        column(read_table(CASES / "wrdata_good.txt"), "v(nothere)")
