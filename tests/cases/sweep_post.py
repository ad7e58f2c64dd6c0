"""Figures of a finished whole conversion of `make conversion-sweep`, read again from its run folder.

Usage, from the project's root of the run:
    HOME=build/signoff/conversion/spice python3 tests/cases/sweep_post.py CORNER VDD TEMP
HOME gives ngspice the run's own .spiceinit, which the model's block simulations need.
"""

import os
import sys

corner, vdd, temp = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
root = os.getcwd()
work = os.path.join(root, "build/signoff/conversion/spec/conversion", corner)
os.environ.update(SIGNOFF_DIR=work, SIGNOFF_HEADER=os.path.join(work, "header.spice"),
                  SIGNOFF_NETLIST=os.path.join(work, "cells.spice"), SIGNOFF_VDD=str(vdd),
                  SIGNOFF_TEMP=str(temp), SIGNOFF_VREF="1.2")
sys.path.insert(0, os.path.join(root, "benches"))

import conversion  # noqa: E402

with open(os.path.join(work, "whole.log")) as handle:
    conversion.whole_figures(work, handle.read())
