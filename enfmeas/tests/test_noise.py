# ---------------------------------------------------------------------------
# test_noise.py   Rawfile reader and device noise totals
# ---------------------------------------------------------------------------
import pytest

from enfmeas import MeasurementError
from enfmeas.noise import by_block, device_totals, read_raw
from enfmeas.spectrum import density_dbm_hz

NAMES = ["frequency", "inoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_r1_1overf",
         "onoise_q.x1.qnpn13g2", "onoise_q.x1.qnpn13g2_ic", "onoise_q.x1.qnpn13g2_ib",
         "onoise_n.x2.nr1", "onoise_n.x2.nr1_body thermal noise", "onoise_n.x2.nr1_flicker",
         "onoise_n.x2.nr1_flicker", "onoise_spectrum"]

# r1 3e-18, the npn 5e-18 (4 + 1), nr1 2e-18: 1e-17 in all; twice that at 4 GHz
ROWS = [["3.0e9", "1e-16", "3e-18", "3e-18", "0", "5e-18", "4e-18", "1e-18", "2e-18", "2e-18", "0", "0", "1e-17"],
        ["4.0e9", "2e-16", "6e-18", "6e-18", "0", "1e-17", "8e-18", "2e-18", "4e-18", "4e-18", "0", "0", "2e-17"]]

BOLTZMANN = 1.380649e-23


def rawfile(path, rows=ROWS, names=NAMES, points=None, flags="real"):
    lines = ["Title: * noise case", "Date: none", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines += [f" {number}\t{row[0]}"] + [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(row, column, value):
    rows = [list(line) for line in ROWS]
    rows[row][column] = value
    return rows


def test_totals_by_device(tmp_path):
    vectors = read_raw(rawfile(tmp_path / "good.raw"))
    assert [name for name, _ in vectors] == NAMES
    scale, total, devices = device_totals(vectors)
    assert list(scale) == [3.0e9, 4.0e9]
    assert sorted(devices) == ["n.x2.nr1", "q.x1.qnpn13g2", "r1"]
    assert list(devices["q.x1.qnpn13g2"]) == pytest.approx([5e-18, 1e-17])
    assert list(total) == pytest.approx([1e-17, 2e-17])


@pytest.mark.parametrize("rows, reason", [
    (changed(1, 3, "-6e-18"), "negative"),
    (changed(0, 12, "1.2e-17"), "add up"),
    (changed(0, 5, "nan"), "not finite"),
])
def test_untrustworthy_noise_fails(tmp_path, rows, reason):
    with pytest.raises(MeasurementError, match=reason):
        device_totals(read_raw(rawfile(tmp_path / "bad.raw", rows)))


def test_missing_total_fails(tmp_path):
    rows = [row[:-1] for row in ROWS]
    with pytest.raises(MeasurementError):
        device_totals(read_raw(rawfile(tmp_path / "bad.raw", rows, NAMES[:-1])))


@pytest.mark.parametrize("options", [{"rows": changed(1, 5, "1.0e-1x")}, {"points": 3}, {"flags": "complex"}])
def test_garbled_rawfile_fails(tmp_path, options):
    with pytest.raises(MeasurementError):
        read_raw(rawfile(tmp_path / "bad.raw", **options))


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "missing.raw")


def test_blocks_follow_wiring_levels():
    devices = {"q.xdut.xirm.xgi.x53.qnpn13g2": 1.0, "q.xdut.xirm.xgi.x54.qnpn13g2": 2.0,
               "r.xdut.xs2d.xq1.rt": 4.0, "n.xdut.xbias.xrgm.nr1": 8.0, "rload": 16.0}
    assert by_block(devices, {"xdut", "xirm"}) == {"xdut.xirm.xgi": 3.0, "xdut.xs2d": 4.0, "xdut.xbias": 8.0,
                                                 "rload": 16.0}


def test_density_in_dbm():
    # kT into the load at 290 K: -174 dBm/Hz
    assert density_dbm_hz(BOLTZMANN * 290 * 50) == pytest.approx(-173.98, abs=0.01)
    assert density_dbm_hz(4 * BOLTZMANN * 290 * 50) == pytest.approx(-167.96, abs=0.01)
    assert density_dbm_hz(BOLTZMANN * 290 * 100, load=100) == pytest.approx(-173.98, abs=0.01)
    for bad in (0.0, -1e-18, float("nan")):
        with pytest.raises(MeasurementError):
            density_dbm_hz(bad)
