#!/usr/bin/env python3
# Logic testbench in Icarus

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [
    "benches/tb_dco_logic.sv",
    "rtl/mask_gen.sv",
    "rtl/counter.sv",
    "rtl/estimator.sv",
    "rtl/deviation.sv",
    "rtl/modulation.sv",
    "rtl/dither.sv",
    "rtl/fraction_crossing.sv",
    "rtl/dco_logic.sv",
]
CASES = 52


def run_bench(folder):
    # Build and run the testbench
    image = os.path.join(folder, "tb_dco_logic.vvp")
    print("compiling the logic testbench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-s", "tb_dco_logic", "-o", image] + SOURCES, cwd=ROOT, check=True)
    print("running the logic testbench", flush=True)
    return subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def figures(output):
    # Read the summary; a missing line is a failure of the bench itself
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    counts = {}
    for name in ("unknown_outputs", "dither_mean_errors", "dev_code_errors"):
        found = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if not found:
            raise ValueError(f"the testbench printed no {name}")
        counts[name] = int(found.group(1))
    if not summary:
        raise ValueError("the testbench printed no summary")
    passed, failed = int(summary.group(1)), int(summary.group(2))
    if passed + failed != CASES:
        raise ValueError(f"the testbench ran {passed + failed} cases, not {CASES}")
    return {"failures": failed, **counts}


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    output = run_bench(folder)
    print(output)
    try:
        found = figures(output)
    except ValueError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
