#!/usr/bin/env python3
"""Supply current at the typical corner: analog from a transistor transient, logic from OpenSTA.

The analog part averages the VDD current over 24 converting cycles of the whole circuit. d_cosim draws no
current, so the logic's power comes from OpenSTA on the Yosys netlist of ilotrim_digital, with activity
from an Icarus run of one fast conversion of that netlist around an ideal integrator.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CYCLES = 24             # within 0.03 uA of the 64-cycle average at tt, in under half the run
FIRST_US = 8.0          # first integrating cycle after START at 6 us


def run(command, work, log_name):
    with open(os.path.join(work, log_name), "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed, see {log_name}")
    with open(os.path.join(work, log_name)) as log:
        return log.read()


def logic_current(work, vdd):
    liberty = os.path.expandvars(LIBERTY)
    models = os.path.expandvars(CELL_MODELS)
    with open(os.path.join(work, "synth.ys"), "w") as handle:
        handle.write(f"read_slang {ROOT}/rtl/ilotrim_ctrl.sv {ROOT}/rtl/trim_seq.sv {ROOT}/rtl/ilotrim_digital.sv\n"
                     "synth -top ilotrim_digital -flatten\n"
                     f"dfflibmap -liberty {liberty}\n"
                     f"abc -liberty {liberty}\n"
                     "opt_clean\n"
                     "write_verilog -noattr digital_netlist.v\n")
    run(["yosys", "-q", "-s", "synth.ys"], work, "yosys.log")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DDIGITAL_TOP", "-o", "activity.vvp",
         f"{models}/primitives.v", f"{models}/sky130_fd_sc_hd.v", "digital_netlist.v",
         f"{ROOT}/tests/rtl/ctrl_tb.sv"], work, "iverilog.log")
    output = run(["vvp", "-n", "activity.vvp", "+activity"], work, "activity.log")
    if not re.search(r"^failures = 0$", output, re.M):
        sys.exit("gate-level activity run failed its checks")
    with open(os.path.join(work, "power.tcl"), "w") as handle:
        handle.write(f"read_liberty {liberty}\n"
                     "read_verilog digital_netlist.v\n"
                     "link_design ilotrim_digital\n"
                     "create_clock -name clk -period 1000 [get_ports clk]\n"
                     "read_vcd -scope ctrl_tb/dut activity.vcd\n"
                     "report_power\n")
    report = run(["sta", "-no_init", "-exit", "power.tcl"], work, "sta.log")
    return total_power(report) / vdd


def total_power(report):
    """Total power in watts from an OpenSTA report_power table."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.M)
    if not match:
        raise ValueError("no total power in the OpenSTA report")
    internal, switching, leakage, total = (float(x) for x in match.groups())
    if abs(internal + switching + leakage - total) > 0.02 * total + 1e-12:
        raise ValueError("power report does not add up")
    return total


def analog_current(work, vdd):
    with open(os.path.join(ROOT, "benches/ilotrim_tb.inc")) as handle:
        testbench = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(ROOT, "benches/typical_code.inc")) as handle:
        code = handle.read()
    stop = FIRST_US + CYCLES + 1
    deck = f"""supply current of the whole circuit over {CYCLES} converting cycles
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/cir/ilotrim.sp
{testbench}
{code}
.control
set num_threads=1
save i(vdd) v(BUSY)
tran 50n {stop}u
meas tran busy find v(BUSY) at = {stop - 0.5}u
meas tran idd avg i(vdd) from = {FIRST_US}u to = {FIRST_US + CYCLES}u
let supply = -idd
echo "analog_supply_a = $&supply"
echo "busy_at_end = $&busy"
.endc
.end
"""
    with open(os.path.join(work, "idd.sp"), "w") as handle:
        handle.write(deck)
    log = run(["ngspice", "-b", "idd.sp"], work, "idd.log")
    supply = re.search(r"^analog_supply_a = (\S+)$", log, re.M)
    busy = re.search(r"^busy_at_end = (\S+)$", log, re.M)
    if not supply or not busy:
        sys.exit("analog supply current not measured")
    if float(busy.group(1)) < vdd / 2:
        sys.exit("the conversion was not running over the measured cycles")
    return float(supply.group(1))


def main():
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    logic = logic_current(work, vdd)
    analog = analog_current(work, vdd)
    print(f"analog_ua = {1e6 * analog:.3f}")
    print(f"logic_ua = {1e6 * logic:.3f}")
    print(f"supply_ua = {1e6 * (analog + logic):.3f}")


if __name__ == "__main__":
    main()
