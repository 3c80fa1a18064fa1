from pathlib import Path

import numpy as np
import pytest

from noatally import calibrate
from noatally.calibrate import CalibrationError

CASES = Path(__file__).parent / "cases"
PIXELS = 16


def known_gain(pixel):
    return 3.0 + 0.1 * pixel


def known_offset(pixel):
    return 0.05 * (pixel - 8)


def read_table(path):
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(calibrate.TABLE_HEADER)
    rows = [line.split(",") for line in lines[1:]]
    return {int(row[0]): row for row in rows}


def run(name, tmp_path):
    table = tmp_path / "table.csv"
    return calibrate.run(CASES / name, table), table


# KNOWN ARRAY
def test_known_array_recovers_every_gain_and_offset(tmp_path):
    calibrations, table = run("calibration_known.csv", tmp_path)
    assert [item.pixel for item in calibrations] == list(range(PIXELS))
    for item in calibrations:
        assert item.gain_mv == pytest.approx(known_gain(item.pixel), abs=1e-5)
        assert item.offset_mv == pytest.approx(known_offset(item.pixel), abs=1e-4)
        assert item.reset_v == pytest.approx(1.3 + 0.005 * item.pixel, abs=1e-9)
        assert item.bursts == 5
        assert item.residual_pct < 1e-3
        assert item.flags == []
    rows = read_table(table)
    assert sorted(rows) == list(range(PIXELS))
    assert float(rows[7][2]) == pytest.approx(3.7, abs=1e-5)
    assert rows[7][6] == "ok"


def test_known_array_summary(tmp_path):
    calibrations, _ = run("calibration_known.csv", tmp_path)
    figures = calibrate.summary(calibrations)
    gains = np.array([known_gain(pixel) for pixel in range(PIXELS)])
    assert figures["pixels"] == PIXELS
    assert figures["flagged"] == 0
    assert figures["gain_mean_mv"] == pytest.approx(3.75, abs=1e-5)
    assert figures["gain_sigma_pct"] == pytest.approx(np.std(gains, ddof=1) / 3.75 * 100, rel=1e-4)
    assert (figures["gain_lowest_pixel"], figures["gain_highest_pixel"]) == (0, 15)


def test_command_line_writes_the_table(tmp_path, capsys):
    table = tmp_path / "table.csv"
    assert calibrate.main([str(CASES / "calibration_known.csv"), "-o", str(table)]) == 0
    assert "gain_mean_mv = 3.75" in capsys.readouterr().out
    assert len(read_table(table)) == PIXELS


# GAIN AND LINEARITY SCREENS
def test_halved_gain_is_flagged_low(tmp_path):
    calibrations, table = run("calibration_halved.csv", tmp_path)
    halved = calibrations[5]
    assert halved.gain_mv == pytest.approx(known_gain(5) / 2, abs=1e-5)
    assert halved.flags == ["gain_low"]
    assert [item.pixel for item in calibrations if item.flags] == [5]
    assert read_table(table)[5][6] == "gain_low"


def test_doubled_gain_is_flagged_high(tmp_path):
    calibrations, _ = run("calibration_doubled.csv", tmp_path)
    assert calibrations[5].gain_mv == pytest.approx(known_gain(5) * 2, abs=1e-5)
    assert [item.flags for item in calibrations if item.flags] == [["gain_high"]]


def test_inverted_slope_is_rejected_and_the_rest_written(tmp_path):
    table = tmp_path / "table.csv"
    with pytest.raises(CalibrationError, match=r"calibration_inverted.csv:24: pixel 5: COL rose") as caught:
        calibrate.run(CASES / "calibration_inverted.csv", table)
    assert {item.pixel for item in caught.value.rejections} == {5}
    assert len(caught.value.rejections) == 4
    assert sorted(read_table(table)) == [pixel for pixel in range(PIXELS) if pixel != 5]


def test_bump_gives_its_residual_and_only_the_larger_is_flagged(tmp_path):
    calibrations, _ = run("calibration_bumped.csv", tmp_path)
    small, large = calibrations
    # worst residual 0.8 of the bump, against a swing of 4 mV x 128 counts
    assert small.residual_pct == pytest.approx(0.8 * 8 / 512 * 100, rel=1e-6)
    assert large.residual_pct == pytest.approx(0.8 * 16 / 512 * 100, rel=1e-6)
    assert small.gain_mv == pytest.approx(4.0, abs=1e-9)
    assert (small.flags, large.flags) == ([], ["nonlinear"])


@pytest.mark.parametrize("name", ["calibration_low_first.csv", "calibration_high_first.csv"])
def test_extremes_are_found_in_either_order(name, tmp_path):
    calibrations, _ = run(name, tmp_path)
    figures = calibrate.summary(calibrations)
    low_pixel = 0 if "low_first" in name else 1
    high_pixel = 1 - low_pixel
    assert figures["gain_lowest_mv"] == pytest.approx(3.2, abs=1e-6)
    assert figures["gain_lowest_pixel"] == low_pixel
    assert figures["gain_highest_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["gain_highest_pixel"] == high_pixel
    # the higher-gain pixel carries the larger bump
    assert figures["residual_worst_pct"] == pytest.approx(0.8 * 6.0 / (4.0 * 128) * 100, rel=1e-6)
    assert figures["residual_worst_pixel"] == high_pixel


# COUNT ERRORS
def test_exposure_count_errors(tmp_path):
    calibrations, _ = run("calibration_known.csv", tmp_path)
    exposures, rejections = calibrate.read_raw(CASES / "calibration_exposure.csv")
    assert rejections == []
    figures = calibrate.count_errors(calibrations, exposures)
    own = (np.arange(PIXELS) - 8) / 10
    assert figures["exposures"] == PIXELS
    assert figures["calibrated_rms_counts"] == pytest.approx(np.sqrt(np.mean(own**2)), abs=1e-4)
    assert figures["calibrated_worst_counts"] == pytest.approx(0.8, abs=1e-4)
    assert figures["calibrated_worst_pixel"] == 0

    gains = known_gain(np.arange(PIXELS))
    offsets = known_offset(np.arange(PIXELS))
    drops = gains * (100 + own) + offsets
    common = (drops - offsets.mean()) / gains.mean() - 100
    assert figures["common_gain_mv"] == pytest.approx(3.75, abs=1e-5)
    assert figures["common_rms_counts"] == pytest.approx(np.sqrt(np.mean(common**2)), abs=1e-3)
    assert figures["common_worst_counts"] == pytest.approx(np.max(np.abs(common)), abs=1e-3)
    assert figures["common_worst_pixel"] == int(np.argmax(np.abs(common)))


@pytest.mark.parametrize("errors", [(0.25, -1.5), (-1.5, 0.25)])
def test_worst_count_error_in_either_order(errors):
    calibrations = [calibrate.Calibration(pixel, 5, 4.0, 0.0, 1.3, 0.0) for pixel in (0, 1)]
    exposures = {pixel: [calibrate.Burst(1, 100, 1.3, 1.3 - 4.0 * (100 + error) * 1e-3)]
                 for pixel, error in enumerate(errors)}
    figures = calibrate.count_errors(calibrations, exposures)
    assert figures["calibrated_worst_counts"] == pytest.approx(1.5, abs=1e-9)
    assert figures["calibrated_worst_pixel"] == errors.index(-1.5)


def test_pixel_without_exposure_is_refused(tmp_path):
    calibrations, _ = run("calibration_known.csv", tmp_path)
    exposures, _ = calibrate.read_raw(CASES / "calibration_exposure.csv")
    del exposures[3]
    with pytest.raises(CalibrationError, match="no exposure for pixel 3"):
        calibrate.count_errors(calibrations, exposures)


# BAD FILES
def test_missing_file_is_rejected_and_nothing_written(tmp_path):
    table = tmp_path / "table.csv"
    with pytest.raises(CalibrationError, match="no such file"):
        calibrate.run(tmp_path / "absent.csv", table)
    assert not table.exists()
    assert calibrate.main([str(tmp_path / "absent.csv"), "-o", str(table)]) == 1


def test_wrong_header_is_rejected(tmp_path):
    raw = tmp_path / "raw.csv"
    raw.write_text("pixel,count,col_after_v,col_before_v\n0,0,1.3,1.3\nend,1\n")
    with pytest.raises(CalibrationError, match=r"raw.csv:1: header is"):
        calibrate.run(raw, tmp_path / "table.csv")


def test_empty_file_is_rejected(tmp_path):
    raw = tmp_path / "raw.csv"
    raw.write_text("# nothing\n")
    with pytest.raises(CalibrationError, match="no header"):
        calibrate.run(raw, tmp_path / "table.csv")


def test_truncated_file_names_the_cut_record(tmp_path):
    table = tmp_path / "table.csv"
    with pytest.raises(CalibrationError) as caught:
        calibrate.run(CASES / "calibration_truncated.csv", table)
    text = str(caught.value)
    assert "calibration_truncated.csv:53: pixel 2: 3 fields where the header has 4" in text
    assert "calibration_truncated.csv:53: pixel 1: no end line" in text
    # pixel 0 has all four bursts it got before the cut
    assert sorted(read_table(table)) == [0]


def test_file_cut_at_a_line_boundary_is_rejected(tmp_path):
    table = tmp_path / "table.csv"
    with pytest.raises(CalibrationError, match=r"calibration_truncated_at_line.csv:52: pixel 1: no end line"):
        calibrate.run(CASES / "calibration_truncated_at_line.csv", table)
    assert sorted(read_table(table)) == [0]


def test_garbled_record_is_rejected_and_the_rest_written(tmp_path):
    table = tmp_path / "table.csv"
    with pytest.raises(CalibrationError, match=r"calibration_garbled.csv:43: pixel 8: expected a pixel index") as caught:
        calibrate.run(CASES / "calibration_garbled.csv", table)
    assert len(caught.value.rejections) == 1
    assert sorted(read_table(table)) == [pixel for pixel in range(PIXELS) if pixel != 8]


def test_too_few_bursts_are_rejected(tmp_path):
    table = tmp_path / "table.csv"
    with pytest.raises(CalibrationError, match=r"calibration_too_few.csv:38: pixel 3: 3 bursts of 3 counts"):
        calibrate.run(CASES / "calibration_too_few.csv", table)
    assert 3 not in read_table(table)


def test_wrong_way_burst_is_rejected(tmp_path):
    table = tmp_path / "table.csv"
    with pytest.raises(CalibrationError,
                       match=r"calibration_wrong_way.csv:26: pixel 7: COL rose by 1.000 mV after a burst of 32"):
        calibrate.run(CASES / "calibration_wrong_way.csv", table)
    assert sorted(read_table(table)) == [pixel for pixel in range(PIXELS) if pixel != 7]


@pytest.mark.parametrize("text,reason", [
    ("0,0,1.3,1.3\nend,2\n", "does not match the 1 records"),
    ("0,0,1.3,1.3\nend,1\n1,0,1.3,1.3\n", "record after the end line"),
    ("0,256,1.3,1.3\nend,1\n", "a count from 0 to 255"),
    ("0,1.5,1.3,1.3\nend,1\n", "a count from 0 to 255"),
    ("-1,0,1.3,1.3\nend,1\n", "expected a pixel index"),
    ("0,0,nan,1.3\nend,1\n", "two voltages"),
])
def test_bad_records_are_rejected(tmp_path, text, reason):
    raw = tmp_path / "raw.csv"
    raw.write_text(",".join(calibrate.HEADER) + "\n" + text)
    with pytest.raises(CalibrationError, match=reason):
        calibrate.run(raw, tmp_path / "table.csv")


def test_dead_pixel_is_flagged_low_and_nonlinear(tmp_path):
    raw = tmp_path / "raw.csv"
    rows = [f"0,{count},1.3,1.3" for count in (0, 32, 64, 128)]
    raw.write_text(",".join(calibrate.HEADER) + "\n" + "\n".join(rows) + "\nend,4\n")
    (dead,) = calibrate.run(raw, tmp_path / "table.csv")
    assert dead.gain_mv == pytest.approx(0.0, abs=1e-12)
    assert dead.flags == ["gain_low", "nonlinear"]
