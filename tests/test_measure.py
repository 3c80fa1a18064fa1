from pathlib import Path

import numpy as np
import pytest

from noatally import measure, post
from noatally.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def run_count(name, tmp_path, lone="count_lone.dat"):
    (tmp_path / "count.dat").write_text((CASES / name).read_text())
    (tmp_path / "count_lone.dat").write_text((CASES / lone).read_text())
    return post.count(tmp_path)


def test_linear_staircase_has_known_step_and_no_inl(tmp_path):
    figures = run_count("count_linear.dat", tmp_path)
    assert figures["col_step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["store_step_first_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["counted"] == 128
    assert figures["early_counted"] == 20
    assert figures["col_swing_mv"] == pytest.approx(512.0, abs=1e-6)
    assert figures["vcas_step_change_pct"] == pytest.approx(0.0, abs=1e-6)


def test_bowed_staircase_gives_its_inl(tmp_path):
    figures = run_count("count_bowed.dat", tmp_path)
    assert figures["inl_pct"] == pytest.approx(1.5 * 0.512 / (0.512), rel=1e-3)
    assert figures["counted"] == 128


def test_halved_step_is_measured_as_half(tmp_path):
    figures = run_count("count_halved.dat", tmp_path)
    assert figures["col_step_mv"] == pytest.approx(2.0, abs=1e-6)


def test_inverted_slope_counts_nothing_and_has_no_full_scale(tmp_path):
    (tmp_path / "count.dat").write_text((CASES / "count_inverted.dat").read_text())
    (tmp_path / "count_lone.dat").write_text((CASES / "count_lone.dat").read_text())
    with pytest.raises(WaveformError, match="does not fall"):
        post.count(tmp_path)
    time, (col, trig) = read_wrdata(tmp_path / "count.dat", ["col", "trig"])
    events = measure.event_times(time, trig, 128)
    step_sizes = measure.steps(measure.staircase_levels(time, col, events))
    assert np.median(step_sizes) == pytest.approx(-4e-3, abs=1e-9)
    assert measure.counted(step_sizes) == 0


@pytest.mark.parametrize("name", ["count_steps_small_first.dat", "count_steps_large_first.dat"])
def test_unequal_halves_give_the_same_spread_in_either_order(name, tmp_path):
    figures = run_count(name, tmp_path)
    small, large = 4.0, 4.4
    first, last = (small, large) if "small_first" in name else (large, small)
    assert figures["store_step_first_mv"] == pytest.approx(first, abs=1e-6)
    assert figures["store_step_last_mv"] == pytest.approx(last, abs=1e-6)
    assert figures["step_fs_pct"] == pytest.approx(abs(last / first - 1) * 100, rel=1e-6)
    assert figures["step_fs_pct"] > 9.0
    # the kink sits at mid-range, 64 small or large steps from the endpoint line
    full_scale = 64 * (small + large)
    assert figures["inl_pct"] == pytest.approx(64 * (large - small) / 2 / full_scale * 100, rel=1e-3)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_picks_the_larger_in_either_order(order):
    assert measure.worst(order) == 3.0


def test_truncated_file_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="fields where the header has"):
        run_count("count_truncated.dat", tmp_path)


def test_short_run_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="expected 128 events"):
        run_count("count_short.dat", tmp_path)


def test_garbled_file_is_rejected(tmp_path):
    with pytest.raises(WaveformError):
        run_count("count_garbled.dat", tmp_path)


@pytest.mark.parametrize("lone,lone_step", [("count_lone_larger.dat", 4.04), ("count_lone_smaller.dat", 3.96)])
def test_column_step_change_in_either_direction(lone, lone_step, tmp_path):
    figures = run_count("count_linear.dat", tmp_path, lone)
    assert figures["store_step_column_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["store_step_lone_mv"] == pytest.approx(lone_step, abs=1e-6)
    assert figures["vcas_step_change_pct"] == pytest.approx(abs(4.0 - lone_step) / lone_step * 100, rel=1e-6)


def test_missing_lone_run_is_rejected(tmp_path):
    (tmp_path / "count.dat").write_text((CASES / "count_linear.dat").read_text())
    with pytest.raises(WaveformError, match="count_lone.dat: no such file"):
        post.count(tmp_path)


def test_short_lone_run_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="expected 64 events"):
        run_count("count_linear.dat", tmp_path, "count_lone_short.dat")


def test_lone_run_at_other_times_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="do not fall at"):
        run_count("count_linear.dat", tmp_path, "count_lone_late.dat")


def test_missing_file_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        post.count(tmp_path)


def test_missing_column_is_rejected(tmp_path):
    (tmp_path / "count.dat").write_text("time col trig\n0 1 0\n1e-9 1 0\n")
    with pytest.raises(WaveformError, match="no column store"):
        post.count(tmp_path)


def test_packet_step(tmp_path):
    (tmp_path / "packet.dat").write_text((CASES / "packet_known.dat").read_text())
    figures = post.packet(tmp_path)
    assert figures["step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["first_step_pct"] == pytest.approx(0.0, abs=1e-6)


INJECT_CASES = {"inject_low_first.dat": {"": (4.0, 4.1), "_near": (4.2, 4.05)},
                "inject_high_first.dat": {"": (4.1, 4.0), "_near": (3.9, 4.2)}}


@pytest.mark.parametrize("name", sorted(INJECT_CASES))
def test_inject_match_of_far_and_near_pixels_in_either_direction(name, tmp_path):
    (tmp_path / "inject.dat").write_text((CASES / name).read_text())
    figures = post.inject(tmp_path)
    for suffix, (injected, photon) in INJECT_CASES[name].items():
        assert figures[f"inject_step{suffix}_mv"] == pytest.approx(injected, abs=1e-6)
        assert figures[f"photon_step{suffix}_mv"] == pytest.approx(photon, abs=1e-6)
        assert figures[f"match{suffix}_pct"] == pytest.approx(abs(injected - photon) / photon * 100, rel=1e-6)


def test_inject_run_without_the_near_pixel_is_rejected(tmp_path):
    (tmp_path / "inject.dat").write_text((CASES / "inject_far_only.dat").read_text())
    with pytest.raises(WaveformError, match="no column store_near"):
        post.inject(tmp_path)


def run_wake(name, tmp_path, long="wake_long_known.dat"):
    (tmp_path / "wake.dat").write_text((CASES / name).read_text())
    if long:
        (tmp_path / "wake_long.dat").write_text((CASES / long).read_text())
    return post.wake(tmp_path)


def test_wake_settling_time(tmp_path):
    figures = run_wake("wake_known.dat", tmp_path)
    assert figures["settle_ns"] == pytest.approx(100 * np.log(50), abs=1.0)
    assert figures["col_swing_mv"] == pytest.approx(100.0, abs=0.01)


def test_wake_after_a_long_power_down_is_its_own_run(tmp_path):
    figures = run_wake("wake_known.dat", tmp_path)
    assert figures["long_settle_ns"] == pytest.approx(150 * np.log(100), abs=1.0)
    assert figures["long_col_swing_mv"] == pytest.approx(200.0, abs=0.01)
    swapped = run_wake("wake_long_known.dat", tmp_path, long="wake_known.dat")
    assert swapped["settle_ns"] == pytest.approx(150 * np.log(100), abs=1.0)
    assert swapped["long_settle_ns"] == pytest.approx(100 * np.log(50), abs=1.0)


def test_wake_needs_both_runs(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        run_wake("wake_known.dat", tmp_path, long=None)


def test_wake_row_lines_are_told_apart(tmp_path):
    figures = run_wake("wake_known.dat", tmp_path)
    assert figures["sel_fall_ns"] == pytest.approx(3 * np.log(20), abs=0.1)
    assert figures["sel_rise_ns"] == pytest.approx(5 * np.log(20), abs=0.1)


@pytest.mark.parametrize("name, message", [
    ("wake_no_row_change.dat", "sel_b never moves"),
    ("wake_late_select.dat", "does not move once at the power-down release"),
    ("wake_no_select.dat", "no column sel_a"),
])
def test_wake_needs_the_row_change_at_release(tmp_path, name, message):
    with pytest.raises(WaveformError, match=message):
        run_wake(name, tmp_path)


def test_settling_needs_a_long_enough_tail():
    time = np.linspace(0, 500e-9, 501)
    with pytest.raises(WaveformError, match="too short"):
        measure.settle_time(time, np.zeros_like(time), 100e-9, 2e-3)


def test_command_line_fails_on_a_bad_file(tmp_path, capsys):
    (tmp_path / "count.dat").write_text((CASES / "count_garbled.dat").read_text())
    assert post.main(["post", "count", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_zero_width_intercept(tmp_path):
    for name in ("packet_width_nominal.dat", "packet_width_short.dat"):
        (tmp_path / name).write_text((CASES / name).read_text())
    figures = post.packet_width(tmp_path)
    assert figures["width_nominal_ns"] == pytest.approx(8.0, abs=0.01)
    assert figures["width_short_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["intercept_pct"] == pytest.approx(0.4 / 4.0 * 100, abs=0.2)


def test_start_up_pulse_before_the_first_event_is_left_out(tmp_path):
    (tmp_path / "packet_width_nominal.dat").write_text((CASES / "packet_width_startup.dat").read_text())
    (tmp_path / "packet_width_short.dat").write_text((CASES / "packet_width_short.dat").read_text())
    figures = post.packet_width(tmp_path)
    assert figures["width_nominal_ns"] == pytest.approx(8.0, abs=0.01)
    assert figures["intercept_pct"] == pytest.approx(0.4 / 4.0 * 100, abs=0.2)


def test_a_pulse_missing_after_the_first_event_is_an_error():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    pulse = np.where((time > 0.5e-6) & (time < 0.52e-6), 1.8, 0.0)
    with pytest.raises(WaveformError, match="whole pulses"):
        post.pulse_widths(time, pulse, 2, 0.4e-6)


def test_widths_too_close_are_rejected(tmp_path):
    for name in ("packet_width_nominal.dat", "packet_width_short.dat"):
        (tmp_path / name).write_text((CASES / "packet_width_nominal.dat").read_text())
    with pytest.raises(WaveformError, match="too close"):
        post.packet_width(tmp_path)


@pytest.mark.parametrize("name,near,far", [("spacing_far_larger.dat", 4.0, 4.12),
                                           ("spacing_far_smaller.dat", 4.12, 4.0)])
def test_spacing_in_either_order(name, near, far, tmp_path):
    (tmp_path / "spacing.dat").write_text((CASES / name).read_text())
    figures = post.spacing(tmp_path)
    assert figures["step_100ns_mv"] == pytest.approx(near, abs=1e-3)
    assert figures["step_160ns_mv"] == pytest.approx(far, abs=1e-3)
    assert figures["spacing_pct"] == pytest.approx(abs(far / near - 1) * 100, abs=0.01)


# second-event steps of the close pairs in each case, against 4.0 mV at 100 ns
PAIRS = {"spacing_far_larger.dat": {"rearm": 4.1, "settled": 4.016, "50ns": 3.968},
         "spacing_far_smaller.dat": {"rearm": 3.992, "settled": 3.968, "50ns": 4.016}}


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_close_pairs_take_the_lead_from_the_pair(name, tmp_path):
    (tmp_path / "spacing.dat").write_text((CASES / name).read_text())
    figures = post.spacing(tmp_path)
    assert figures["gap_rearm_ns"] == pytest.approx(24.5, abs=1e-3)
    assert figures["gap_settled_ns"] == pytest.approx(33.5, abs=1e-3)
    # the lead's slow part left after 98 ns, 0.75 uV, falls into every second step alike
    assert figures["step_after_100ns_mv"] == pytest.approx(4.0, abs=1e-3)
    changes = {}
    for kind, step in PAIRS[name].items():
        changes[kind] = abs(step / 4.0 - 1) * 100
        assert figures[f"step_{kind}_mv"] == pytest.approx(step, abs=1e-3)
        assert figures[f"change_{kind}_pct"] == pytest.approx(changes[kind], abs=0.005)
    assert figures["change_from_rearm_pct"] == pytest.approx(max(changes.values()), abs=0.005)
    assert figures["change_from_settled_pct"] == pytest.approx(
        max(changes["settled"], changes["50ns"]), abs=0.005)


def test_pair_lost_in_the_dead_time_is_rejected(tmp_path):
    (tmp_path / "spacing.dat").write_text((CASES / "spacing_dead_time.dat").read_text())
    with pytest.raises(WaveformError, match="dead time"):
        post.spacing(tmp_path)


def test_short_spacing_run_is_rejected(tmp_path):
    (tmp_path / "spacing.dat").write_text((CASES / "spacing_short.dat").read_text())
    with pytest.raises(WaveformError, match="expected 48 events"):
        post.spacing(tmp_path)


def test_missing_spacing_file_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        post.spacing(tmp_path)
