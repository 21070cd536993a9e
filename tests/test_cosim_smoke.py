# Logic through ngspice's d_cosim bridge

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_rows(text):
    # Rows of "index time fine mask count overflow lock error delta"
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 9 and fields[0].isdigit():
            rows.append([float(field) for field in fields[1:]])
    return rows


def test_one_estimation_through_the_bridge():
    print("running tests/cases/cosim_smoke.sp")
    done = subprocess.run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    rows = read_rows(done.stdout)
    assert len(rows) > 30, done.stdout[-2000:]

    # FINE leaves FINE_IN for all high, then all low, then returns
    fine = [round(row[1]) for row in rows if row[0] > 0]
    changes = [value for index, value in enumerate(fine) if index == 0 or value != fine[index - 1]]
    print("FINE sequence", changes)
    assert changes == [0x35, 255, 0, 0x35]

    # Both masks see the same DIV16, so the difference is 0 and the lock is set
    assert max(round(row[3]) for row in rows) == 15
    last = rows[-1]
    assert round(last[5]) == 1 and round(last[6]) == 0
    assert round(last[7]) == 0

    # DITHER carries FINE_FRAC 8 over 32 DIV16 periods, bridge edges aside
    mean = re.search(r"^dither_mean\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert mean, "no dither mean measured"
    print("DITHER mean", mean.group(1))
    assert abs(float(mean.group(1)) - 8 / 32) < 0.01
