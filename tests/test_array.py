from pathlib import Path

import numpy as np
import pytest

from noatally import array
from noatally.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def run(name, tmp_path):
    (tmp_path / "array.dat").write_text((CASES / name).read_text())
    return array.array(tmp_path)


def test_known_counts_are_read_exactly(tmp_path):
    figures = run("array_known.dat", tmp_path)
    assert figures["col_step_mv"] == pytest.approx(3.4, abs=1e-6)
    for pixel, given in (("00", 0), ("01", 16), ("10", 40), ("11", 64)):
        assert figures[f"events{pixel}"] == given
        assert figures[f"count{pixel}"] == pytest.approx(given, abs=1e-6)
    assert figures["count_error"] == pytest.approx(0.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["select_kick_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_halved_step_is_measured_as_half(tmp_path):
    figures = run("array_halved.dat", tmp_path)
    assert figures["col_step_mv"] == pytest.approx(1.7, abs=1e-6)
    assert figures["count_error"] == pytest.approx(0.0, abs=1e-6)


def test_offset_common_to_the_pixels_is_measured_and_removed(tmp_path):
    figures = run("array_kicked.dat", tmp_path)
    assert figures["col_step_mv"] == pytest.approx(3.4, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(1.7, abs=1e-6)
    assert figures["offset_counts"] == pytest.approx(0.5, abs=1e-6)
    assert figures["count01"] == pytest.approx(16, abs=1e-6)
    assert figures["count_error"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_pixels_give_the_count_difference(tmp_path):
    figures = run("array_swapped.dat", tmp_path)
    assert figures["count01"] == pytest.approx(40, abs=1e-6)
    assert figures["count10"] == pytest.approx(16, abs=1e-6)
    assert figures["count_error"] == pytest.approx(24, abs=1e-6)


def test_wrong_read_on_the_fullest_pixel_moves_the_others(tmp_path):
    figures = run("array_reference_wrong.dat", tmp_path)
    assert figures["count11"] == pytest.approx(64, abs=1e-6)
    assert figures["count01"] == pytest.approx(16 * 64 / 40, abs=1e-6)
    assert figures["count_error"] == pytest.approx(24, abs=1e-6)


def test_wrong_read_on_the_dark_pixel_moves_the_others(tmp_path):
    figures = run("array_dark_wrong.dat", tmp_path)
    assert figures["count00"] == pytest.approx(0, abs=1e-6)
    assert figures["count01"] == pytest.approx(0, abs=1e-6)
    assert figures["count10"] == pytest.approx(32, abs=1e-6)
    assert figures["count_error"] == pytest.approx(16, abs=1e-6)


@pytest.mark.parametrize("name", ["array_larger_first.dat", "array_larger_last.dat"])
def test_worst_error_is_found_in_either_pixel(name, tmp_path):
    figures = run(name, tmp_path)
    assert figures["count_error"] == pytest.approx(1.4, abs=1e-6)
    larger = "01" if "first" in name else "10"
    assert abs(figures[f"count{larger}"] - figures[f"events{larger}"]) == pytest.approx(1.4, abs=1e-6)


def test_inverted_reads_are_rejected(tmp_path):
    with pytest.raises(WaveformError, match="not positive"):
        run("array_inverted.dat", tmp_path)


@pytest.mark.parametrize("name", ["array_short.dat", "array_truncated.dat", "array_garbled.dat"])
def test_cut_or_garbled_file_is_rejected(name, tmp_path):
    with pytest.raises(WaveformError):
        run(name, tmp_path)


def test_missing_file_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        array.array(tmp_path)


def test_window_mean_weights_uneven_time_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 2.0])
    # ramp from 0 to 2 over the first second, then flat
    assert array.window_mean(time, signal, 0.0, 4.0) == pytest.approx((1.0 + 6.0) / 4.0)
    with pytest.raises(WaveformError, match="outside"):
        array.window_mean(time, signal, 3.0, 5.0)


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert array.main(["array"]) == 2
