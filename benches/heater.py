#!/usr/bin/env python3
"""X_V and X_T over 128 cycles with the heater off and at full current, die temperature held.

The heater's current returns through HEATN, so the references must not move: the ones of each trim mode
must agree within one count between the two runs.
"""

import os

import loop

# The third field is the testbench's heat parameter; 1 ORs a high level into the logic's heat_en, so HEAT_EN
# stays high through a single trim conversion, which never raises it by itself.
CASES = [("trim_v_off", 1, 0), ("trim_v_on", 1, 1), ("trim_t_off", 2, 0), ("trim_t_on", 2, 1)]


def main():
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = loop.typical_code()
    results = loop.run_cases(CASES, work, vdd, code)
    for name, _, _ in CASES:
        print(f"ones_{name} = {results[name][0]}")
    shift_v = results["trim_v_on"][0] - results["trim_v_off"][0]
    shift_t = results["trim_t_on"][0] - results["trim_t_off"][0]
    print(f"heater_shift_v = {shift_v}")
    print(f"heater_shift_t = {shift_t}")
    print(f"heater_shift_counts = {max(abs(shift_v), abs(shift_t))}")


if __name__ == "__main__":
    main()
