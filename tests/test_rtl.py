import os
import re
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def run_bench(tmp_path, sources, defines=()):
    image = str(tmp_path / "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + [f"-D{d}" for d in defines]
                   + [os.path.join(ROOT, s) for s in sources], check=True)
    return subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True).stdout


def test_control_against_ideal_integrator(tmp_path):
    output = run_bench(tmp_path, ["rtl/ilotrim_ctrl.sv", "tests/rtl/ctrl_tb.sv"])
    assert re.search(r"^failures = 0$", output, re.M), output


def test_digital_top_converts_as_the_control_alone(tmp_path):
    output = run_bench(tmp_path, ["rtl/ilotrim_ctrl.sv", "rtl/trim_seq.sv", "rtl/ilotrim_digital.sv",
                                  "tests/rtl/ctrl_tb.sv"], defines=["DIGITAL_TOP"])
    assert re.search(r"^failures = 0$", output, re.M), output


def test_digital_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench(tmp_path, ["benches/cosim/ilotrim_digital_cosim.sv", "rtl/ilotrim_ctrl.sv", "rtl/trim_seq.sv",
                                  "rtl/ilotrim_digital.sv", "tests/rtl/reset_tb.sv"])
    assert re.search(r"^unknown_outputs = 0$", output, re.M), output
