# Estimation result in words

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import run_summary  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "sequence_post.log")


def test_step_from_delta_n():
    # 255 counts over 4096 cycles of 25 ns is 16 / 102.4 us, so 156.25 kHz
    lines = run_summary.summary(run_summary.read_figures(CASE), 4096)
    assert "= 156.2 kHz" in lines[1]
    assert "mean fine step of 20.0 kHz" in lines[2]
    assert lines[3] == "GAIN_LOCK is set and EST_ERROR is clear"


def test_flags_in_words():
    figures = dict(run_summary.read_figures(CASE), gain_lock=0, est_error=1)
    assert run_summary.summary(figures, 4)[3] == "GAIN_LOCK is clear and EST_ERROR is set"


def test_garbled_flag_fails():
    figures = dict(run_summary.read_figures(CASE), gain_lock=0.5)
    with pytest.raises(ValueError):
        run_summary.summary(figures, 4)


def test_missing_figure_fails(tmp_path):
    short = tmp_path / "post.log"
    short.write_text("".join(line for line in open(CASE) if not line.startswith("delta_n")))
    with pytest.raises(ValueError, match="delta_n"):
        run_summary.read_figures(str(short))


def test_command_notes_short_mask():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "run_summary.py"), CASE, "--cycles", "4"],
                            capture_output=True, text=True, check=True)
    assert "one count of quantisation" in result.stdout
