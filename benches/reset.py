#!/usr/bin/env python3
"""Reset test of ilotrim_digital in Icarus; prints unknown_outputs."""

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = ["benches/cosim/ilotrim_digital_cosim.sv", "rtl/ilotrim_ctrl.sv", "rtl/trim_seq.sv", "rtl/ilotrim_digital.sv",
           "tests/rtl/reset_tb.sv"]


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    image = os.path.join(work, "reset_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, s) for s in SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    sys.stdout.write(result.stdout)
    if not re.search(r"^unknown_outputs = \d+$", result.stdout, re.M):
        sys.exit("reset test printed no result")


if __name__ == "__main__":
    main()
