# Estimation result in words

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import run_summary  # noqa: E402

SEQUENCE = os.path.join(ROOT, "tests", "cases", "sequence_post.log")
MODEL = os.path.join(ROOT, "tests", "cases", "model_post.log")


def figures():
    return (run_summary.read_figures(SEQUENCE, run_summary.SEQUENCE_NAMES),
            run_summary.read_figures(MODEL, run_summary.MODEL_NAMES))


def test_measured_step_from_fine_range():
    # 5.1 MHz over 255 codes is 20 kHz a code
    lines = run_summary.summary(*figures(), 4)
    assert lines[1].startswith("Fine step measured by the transistor run")
    assert lines[1].endswith("20.0 kHz a code")


def test_model_estimate_labelled():
    lines = run_summary.summary(*figures(), 4)
    assert lines[2].startswith("Step estimate of the tank model at T = 2^15")
    assert "28.66 kHz against a true mean step of 28.80 kHz, 0.50 % off" in lines[2]
    assert "(MSB 9, LSB 19, 2.440 GHz)" in lines[2]


def test_count_resolution_of_a_short_mask():
    # One count over 4 REF cycles of 25 ns is 16 / (255 x 100 ns), 627 kHz; over 4096 cycles 0.61 kHz
    assert "steps of 627 kHz" in run_summary.summary(*figures(), 4)[3]
    assert "steps of 1 kHz" in run_summary.summary(*figures(), 4096)[3]


def test_flags_in_words():
    sequence, model = figures()
    assert run_summary.summary(sequence, model, 4)[0].endswith("GAIN_LOCK is set and EST_ERROR is clear")
    sequence.update(gain_lock=0, est_error=1)
    assert run_summary.summary(sequence, model, 4)[0].endswith("GAIN_LOCK is clear and EST_ERROR is set")


def test_garbled_flag_fails():
    sequence, model = figures()
    sequence["gain_lock"] = 0.5
    with pytest.raises(ValueError):
        run_summary.summary(sequence, model, 4)


def test_dead_bank_fails():
    sequence, model = figures()
    sequence["fine_range_mhz"] = -0.2
    with pytest.raises(ValueError, match="did not move"):
        run_summary.summary(sequence, model, 4)


def test_missing_figure_fails(tmp_path):
    short = tmp_path / "post.log"
    short.write_text("".join(line for line in open(MODEL) if not line.startswith("true_step_khz")))
    with pytest.raises(ValueError, match="true_step_khz"):
        run_summary.read_figures(str(short), run_summary.MODEL_NAMES)


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "post.log"
    garbled.write_text(open(SEQUENCE).read().replace("fine_range_mhz = 5.1", "fine_range_mhz = nan MHz"))
    with pytest.raises(ValueError, match="fine_range_mhz"):
        run_summary.read_figures(str(garbled), run_summary.SEQUENCE_NAMES)


def test_command_prints_both_sources():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "run_summary.py"), SEQUENCE, MODEL,
                             "--cycles", "4"], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "measured by the transistor run" in result.stdout
    assert "of the tank model" in result.stdout


def test_command_fails_without_model_log(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "run_summary.py"), SEQUENCE,
                             str(tmp_path / "none.log"), "--cycles", "4"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.log" in result.stderr
