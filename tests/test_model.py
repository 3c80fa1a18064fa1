import shutil
from pathlib import Path

import numpy as np
import pytest

from noatally import model
from noatally.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
RESET_V = 1.805
STEP_DELAY_NS = 25.0
COL_TAU_NS = 60.0


# BLOCK RUNS

def test_reset_run_gives_its_known_step_leakage_delay_and_settling():
    run = model.block_run(CASES / "model_reset.dat")
    level, step = run["cluster"]
    # the droop adds 1 uV to each step
    assert step == pytest.approx(4.0e-3 + 1e-6, abs=2e-7)
    assert run["start"] == pytest.approx(RESET_V - 10.0 * 0.498e-6, abs=1e-7)
    hold_level, leak = run["leak"]
    assert leak == pytest.approx(2000.0, rel=1e-3)
    assert hold_level == pytest.approx(RESET_V - 10.0 * 1.95e-6, abs=1e-6)
    assert run["delay"] * 1e9 == pytest.approx(STEP_DELAY_NS, abs=0.2)
    assert run["tau"] * 1e9 == pytest.approx(COL_TAU_NS, rel=0.02)
    assert level == pytest.approx(RESET_V - 10.0 * 3.9e-6 - 3.9e-3 - 3.5 * 4.0e-3, abs=5e-5)


def test_halved_step_is_fitted_as_half():
    run = model.block_run(CASES / "model_reset_halved.dat")
    assert run["cluster"][1] == pytest.approx(2.0e-3 + 1e-6, abs=2e-7)


def test_full_scale_run_gives_its_known_step_and_leakage():
    run = model.block_run(CASES / "model_full.dat")
    assert run["cluster"][1] == pytest.approx(3.96e-3 + 3e-6, abs=2e-7)
    assert run["leak"][1] == pytest.approx(6000.0, rel=1e-3)
    assert run["tau"] * 1e9 == pytest.approx(COL_TAU_NS, rel=0.02)


def test_rising_hold_is_a_negative_leakage():
    time = np.linspace(0.0, 5e-6, 501)
    store = 1.3 + 5.0 * time
    level, leak = model.leak_fa(time, store, 1e-6, 4e-6)
    assert leak == pytest.approx(-1000.0, rel=1e-9)
    assert level == pytest.approx(1.3 + 5.0 * 2.5e-6, rel=1e-9)


def test_hold_window_outside_the_run_is_rejected():
    time = np.linspace(0.0, 3e-6, 301)
    with pytest.raises(model.FitError, match="does not cover"):
        model.leak_fa(time, np.full_like(time, 1.8), 1e-6, 3.9e-6)


def test_run_with_a_lost_event_is_rejected(tmp_path):
    lines = (CASES / "model_reset.dat").read_text().splitlines()
    header = lines[1].split()
    trig = header.index("trig")
    kept = []
    for line in lines:
        fields = line.split()
        if len(fields) == len(header) and fields[0][0] in "0123456789":
            if 4.29e-6 <= float(fields[0]) < 4.32e-6:
                fields[trig] = "0.0"
            line = " ".join(fields)
        kept.append(line)
    (tmp_path / "lost.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(WaveformError, match="expected 8 events, found 7"):
        model.block_run(tmp_path / "lost.dat")


def test_missing_run_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        model.block_run(tmp_path / "reset.dat")


# STEP FIT

def test_step_fit_known_answer():
    steps = model.fit_steps(1.79, (1.77, 4.0e-3), (1.27, 3.96e-3))
    slope = -0.04e-3 / 0.5
    step_at_reset = 4.0e-3 - slope * 0.02
    assert steps["STEP_MV"] == pytest.approx(step_at_reset * 1e3, rel=1e-9)
    assert steps["FULL_SCALE_MV"] == pytest.approx(520.0, rel=1e-9)
    assert steps["STEP_CHANGE"] == pytest.approx(slope * 0.52 / step_at_reset, rel=1e-9)


@pytest.mark.parametrize("full_step,sign", [(3.96e-3, -1), (4.04e-3, 1)])
def test_step_change_takes_the_sign_of_the_full_scale_step(full_step, sign):
    steps = model.fit_steps(1.79, (1.77, 4.0e-3), (1.27, full_step))
    assert np.sign(steps["STEP_CHANGE"]) == sign
    assert abs(steps["STEP_CHANGE"]) == pytest.approx(0.01, rel=0.05)


def test_doubled_step_doubles_the_fitted_step():
    single = model.fit_steps(1.79, (1.77, 4.0e-3), (1.27, 3.96e-3))
    double = model.fit_steps(1.79, (1.77, 8.0e-3), (1.27, 7.92e-3))
    assert double["STEP_MV"] == pytest.approx(2 * single["STEP_MV"], rel=1e-9)
    assert double["STEP_CHANGE"] == pytest.approx(single["STEP_CHANGE"], rel=1e-9)


@pytest.mark.parametrize("near_reset,near_full,message", [
    ((1.27, 3.96e-3), (1.77, 4.0e-3), "in order"),
    ((1.77, -4.0e-3), (1.27, 3.96e-3), "not positive"),
    ((1.77, 4.0e-3), (1.75, 3.96e-3), "too close"),
    ((1.77, float("nan")), (1.27, 3.96e-3), "not finite"),
])
def test_bad_clusters_are_rejected(near_reset, near_full, message):
    with pytest.raises(model.FitError, match=message):
        model.fit_steps(1.79, near_reset, near_full)


# FOLLOWER FIT

def test_follower_fit_known_answer():
    transfer, residual = model.follower_run(CASES / "model_follower.dat", RESET_V)
    assert transfer["SF_GAIN"] == pytest.approx(0.873, rel=1e-6)
    assert transfer["SF_OFFSET_V"] == pytest.approx(0.55, abs=1e-6)
    assert transfer["SF_CURVE"] == pytest.approx(-0.01, abs=1e-5)
    assert transfer["SF_CUBIC"] == pytest.approx(0.02, abs=1e-5)
    assert residual < 1e-6


def test_halved_follower_gain_is_fitted_as_half():
    store = np.linspace(1.25, 1.8, 40)
    transfer, _ = model.fit_follower(store, 0.4365 * (store - 0.55), RESET_V)
    assert transfer["SF_GAIN"] == pytest.approx(0.4365, rel=1e-9)
    assert transfer["SF_OFFSET_V"] == pytest.approx(0.55, rel=1e-9)


def test_inverted_follower_is_rejected():
    store = np.linspace(1.25, 1.8, 40)
    with pytest.raises(model.FitError, match="does not follow"):
        model.fit_follower(store, 2.0 - 0.873 * store, RESET_V)


def test_garbled_follower_sweep_is_rejected():
    with pytest.raises(WaveformError, match="not a number"):
        model.follower_run(CASES / "model_follower_garbled.dat", RESET_V)


def test_transient_file_is_not_taken_for_a_sweep():
    with pytest.raises(WaveformError, match="does not start with v-sweep"):
        model.follower_run(CASES / "model_reset.dat", RESET_V)


def test_short_follower_sweep_is_rejected():
    with pytest.raises(model.FitError, match="too few points"):
        model.fit_follower([1.7, 1.8], [1.0, 1.09], RESET_V)


# COUNT RUN

def test_count_run_levels():
    start, sampled, settled = model.count_run(CASES / "model_count.dat")
    full = RESET_V - 128 * 3.5e-3
    drop = RESET_V - full
    expected = 0.873 * (full - 0.55) - 0.01 * drop ** 2 + 0.02 * drop ** 3
    assert start == pytest.approx(0.873 * (RESET_V - 0.55), abs=1e-9)
    assert sampled == pytest.approx(expected, abs=1e-9)
    assert settled == pytest.approx(expected, abs=1e-9)


def test_count_run_at_other_times_is_rejected():
    with pytest.raises(WaveformError, match="not at the model bench's time"):
        model.count_run(CASES / "model_count_early.dat")


def test_short_count_run_is_rejected():
    with pytest.raises(WaveformError, match="expected 128 events"):
        model.count_run(CASES / "model_reset.dat")


# DECKS AND LOGS

def test_deck_inlines_bench_parts_and_replaces_names(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "part.spice").write_text("Rpart a b 1k $ wire estimate\n")
    template = tmp_path / "deck.spice"
    template.write_text("title\n.include $SIGNOFF_HEADER\n.include $ROOT/benches/part.spice\n.param x = $LEVEL\n")
    text = model.deck_text(template, {"SIGNOFF_HEADER": "/h.spice", "LEVEL": "1.25"}, root=tmp_path)
    assert text == "title\n.include /h.spice\nRpart a b 1k $ wire estimate\n.param x = 1.25\n"


def test_deck_with_a_name_left_unreplaced_is_rejected(tmp_path):
    template = tmp_path / "deck.spice"
    template.write_text("title\n.param x = $START_LEVEL\n")
    with pytest.raises(model.SimulationError, match="nothing replaces"):
        model.deck_text(template, {}, root=tmp_path)


@pytest.mark.parametrize("line", ["Error: no such vector v(xpix.store)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                                  "tran simulation(s) aborted"])
def test_simulation_failures_in_the_log_are_caught(line):
    with pytest.raises(model.SimulationError):
        model.check_log(f"Note: something\n{line}\n", "reset")


def test_model_warnings_in_the_log_pass():
    model.check_log("Warning: Model issue on line 116 :\nunrecognized parameter (tref) - ignored\n", "reset")


@pytest.mark.parametrize("text", ["col_start = 1.09\ncol_sampled = 0.65\n",
                                  "col_start = 1.09\ncol_sampled = 0.65\ncol_settled = x\n",
                                  "col_start = 1.09\ncol_sampled = 0.65\ncol_settled = nan\n"])
def test_incomplete_model_printout_is_rejected(text):
    with pytest.raises(model.SimulationError):
        model.parse_model_output(text)


# COMMAND

def test_command_without_its_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["model", "/nonexistent/run"]) == 2


@pytest.mark.parametrize("error", [model.FitError("fit"), model.SimulationError("ngspice"), WaveformError("file")])
def test_command_fails_when_a_run_or_fit_fails(error, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def failing(folder):
        raise error

    monkeypatch.setattr(model, "bench", failing)
    assert model.main(["model", str(tmp_path)]) == 1


def test_failed_ngspice_run_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(model.subprocess, "run", lambda *args, **kwargs: model.subprocess.CompletedProcess(args, 1, "", "boom"))
    with pytest.raises(model.SimulationError, match="exited with 1"):
        model.ngspice(tmp_path, "reset", "title\n.end\n")


# THE MODEL ITSELF

def parameters(**changes):
    values = dict(RESET_V=1.8, STEP_MV=4.0, STEP_CHANGE=0.0, FULL_SCALE_MV=512.0, STEP_DELAY_NS=25.0,
                  LEAK_RESET_FA=0.0, LEAK_FULL_FA=0.0, SF_OFFSET_V=0.5, SF_GAIN=1.0, SF_CURVE=0.0,
                  SF_CUBIC=0.0, COL_TAU_NS=0.0)
    values.update(changes)
    return model.Parameters(**values)


def run(tmp_path, **changes):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be run")
    return model.run_model(tmp_path, parameters(**changes))


def test_model_counts_128_steps(tmp_path):
    start, sampled, settled = run(tmp_path)
    assert start == pytest.approx(1.3, abs=1e-9)
    assert sampled == pytest.approx(1.3 - 0.512, abs=1e-9)
    assert settled == pytest.approx(1.3 - 0.512, abs=1e-9)


def test_model_per_pixel_gain_halves_the_swing(tmp_path):
    _, _, settled = run(tmp_path, STEP_MV=2.0)
    assert settled == pytest.approx(1.3 - 0.256, abs=1e-9)


def test_model_step_nonlinearity(tmp_path):
    _, _, settled = run(tmp_path, STEP_CHANGE=-0.02)
    store = 1.8
    for _ in range(128):
        store -= 4e-3 * (1 - 0.02 * (1.8 - store) / 0.512)
    assert settled == pytest.approx(store - 0.5, abs=1e-9)
    assert settled > 1.3 - 0.512 + 4e-3


def test_model_leakage_lowers_the_level(tmp_path):
    _, _, settled = run(tmp_path, LEAK_RESET_FA=2000.0, LEAK_FULL_FA=2000.0)
    # 10 V/s from the release at 0.5 us to 1 us after the last event
    assert settled == pytest.approx(1.3 - 0.512 - 10.0 * 14.2e-6, abs=2e-6)


def test_model_column_settling(tmp_path):
    _, sampled, settled = run(tmp_path, COL_TAU_NS=60.0)
    assert settled == pytest.approx(1.3 - 0.512, abs=1e-6)
    # each step lands 25 ns after its event and has 73 ns to settle
    lag = np.exp(-73.0 / 60.0)
    residual = 4e-3 * lag / (1 - np.exp(-100.0 / 60.0))
    assert sampled - settled == pytest.approx(residual, rel=0.02)


def test_model_clips_at_the_column_floor(tmp_path):
    _, _, settled = run(tmp_path, STEP_MV=8.0)
    assert settled == pytest.approx(0.35, abs=1e-12)
