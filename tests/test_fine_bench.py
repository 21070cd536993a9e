# Fine bench read-out on a known bank

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# OUTP and OUTN load the tank unequally, so reading OUTP's current alone would give 50 fF
KNOWN_BANK = """* known bank
.param vdd=1.8
.subckt fine_bank vdd vss outp outn line7 line6 line5 line4 line3 line2 line1 line0 dither
racross outp outn 1k
cp outp vss 100f
cn outn vss 60f
.ends
"""


def run_bench(folder, bank):
    with open(os.path.join(ROOT, "benches", "fine.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + "\n" + bank + body)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    return done.stdout


def values(text, name):
    return [float(line.split()[2]) for line in text.splitlines()
            if line.split()[:2] == [name, "="]]


def test_loss_and_capacitance_of_a_known_bank(tmp_path):
    print("running benches/fine.sp on a 1 kohm, 100 fF and 60 fF bank")
    output = run_bench(str(tmp_path), KNOWN_BANK)

    # Check the loss against 1/R
    loss = values(output, "loss_us")
    assert len(loss) == 1, output[-2000:]
    assert abs(loss[0] - 1000) < 1

    # Check every code's capacitance against the differential 40 fF
    with open(tmp_path / "fine.dat") as handle:
        record = handle.read()
    c_diff = values(record, "c_diff")
    assert len(c_diff) == 256
    assert all(abs(value - 40e-15) < 0.01e-15 for value in c_diff)


def test_broken_bank_gives_no_figures(tmp_path):
    print("running benches/fine.sp with no bank")
    output = run_bench(str(tmp_path), "* no bank\n.param vdd=1.8\n")
    assert values(output, "loss_us") == []
    assert not (tmp_path / "fine.dat").exists()
