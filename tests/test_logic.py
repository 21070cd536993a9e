# Estimation, dither and modulation logic in Icarus

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import logic_bench  # noqa: E402

FIGURES = "unknown_outputs = {}\ndither_mean_errors = {}\ndev_code_errors = {}\n"


def test_logic_bench(tmp_path):
    output = logic_bench.run_bench(str(tmp_path))
    print(output)
    assert logic_bench.figures(output) == {"failures": 0, "unknown_outputs": 0, "dither_mean_errors": 0,
                                           "dev_code_errors": 0}


def test_summary_missing_fails():
    with pytest.raises(ValueError):
        logic_bench.figures("case one\n  pass one\n" + FIGURES.format(0, 0, 0))


def test_short_run_fails():
    with pytest.raises(ValueError):
        logic_bench.figures("3 passed, 0 failed\n" + FIGURES.format(0, 0, 0))


@pytest.mark.parametrize("name", ["unknown_outputs", "dither_mean_errors", "dev_code_errors"])
def test_missing_figure_fails(name):
    text = f"{logic_bench.CASES} passed, 0 failed\n" + FIGURES.format(0, 0, 0)
    text = "\n".join(line for line in text.splitlines() if not line.startswith(name)) + "\n"
    with pytest.raises(ValueError):
        logic_bench.figures(text)


def test_failures_are_counted():
    text = f"{logic_bench.CASES - 2} passed, 2 failed\n" + FIGURES.format(1, 3, 4)
    assert logic_bench.figures(text) == {"failures": 2, "unknown_outputs": 1, "dither_mean_errors": 3,
                                         "dev_code_errors": 4}
