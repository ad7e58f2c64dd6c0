"""The real-number model under Verilator: build, jobs, trims and the step search."""

import math
import os
import resource
import subprocess

import measure

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = ["model/model_tb.sv", "model/modulator_model.sv", "model/heater_model.sv", "rtl/ilotrim_digital.sv",
           "rtl/ilotrim_ctrl.sv", "rtl/trim_seq.sv"]
FINE_CYCLES = 8192
FAST_CYCLES = 1024
TRIM_AMBIENT = 27.0
TAU = 0.05


# Verilator's own library, which every testbench links
RUNTIME_OBJECTS = ("verilated.o", "verilated_threads.o", "verilated_timing.o")


def kept_runtime(objects):
    """Verilator arguments that keep the library objects already compiled in the folder `objects`.

    Verilator's makefile recompiles them for each new top, because their options could have changed. Every
    build that shares a folder here uses the same C++ options, so the first build's objects serve the rest.
    """
    arguments = []
    for name in RUNTIME_OBJECTS:
        if os.path.exists(os.path.join(objects, name)):
            arguments += ["-MAKEFLAGS", f"--assume-old={name}"]
    return arguments


def build(work, top="model_tb", sources=SOURCES, objects=None):
    """Verilate a testbench and its sources into work/obj_TOP; return the binary's path.

    Tops built into one folder `objects` instead share Verilator's library objects, so the caller starts
    that folder empty. model/ is on the include path for the testbenches' shared harness. The generated
    model code is compiled with -O2 in place of Verilator's -Os: it builds as fast and runs the conversions
    a third faster, with the same results.
    """
    shared = objects is not None
    if not shared:
        objects = os.path.join(work, f"obj_{top}")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--timescale", "1ns/1ps", "-j", "2",
               "-MAKEFLAGS", "OPT_FAST=-O2", "--top-module", top, f"-I{os.path.join(ROOT, 'model')}",
               "-Mdir", objects, "-o", top]
    if shared:
        command += kept_runtime(objects)
    command += [os.path.join(ROOT, source) for source in sources]
    with open(os.path.join(work, f"verilator_{top}.log"), "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    binary = os.path.join(objects, top)
    if result.returncode != 0 or not os.path.exists(binary):
        raise measure.MeasureError(f"Verilator build of {top} failed (see verilator_{top}.log)")
    return binary


class Model:
    """One model binary with one parameter file; every call runs a batch of jobs in one process."""

    def __init__(self, binary, parameters, work):
        if not os.path.exists(parameters):
            raise measure.MeasureError(f"no parameter file {parameters}")
        self.binary = binary
        self.parameters = parameters
        self.work = work
        self.batches = 0
        self.cycles = 0

    def run(self, jobs):
        """Run job lines; return one result line (split) for each, in order."""
        if not jobs:
            return []
        self.batches += 1
        job_path = os.path.join(self.work, "jobs.txt")
        result_path = os.path.join(self.work, "results.txt")
        with open(job_path, "w") as handle:
            handle.write("\n".join(jobs) + "\n")
        if os.path.exists(result_path):
            os.remove(result_path)
        result = subprocess.run([self.binary, f"+params={self.parameters}", f"+jobs={job_path}",
                                 f"+results={result_path}"], cwd=self.work, capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(result_path):
            raise measure.MeasureError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
        with open(result_path) as handle:
            lines = [line.split() for line in handle.read().splitlines()]
        if not lines or lines[-1] != ["end"] or len(lines) != len(jobs) + 1:
            raise measure.MeasureError(f"model returned {len(lines) - 1} results for {len(jobs)} jobs")
        for job, line in zip(jobs, lines):
            if job.split()[0] != line[0]:
                raise measure.MeasureError(f"model answered {line[0]} to {job.split()[0]}")
        return lines[:-1]

    def counts(self, temps, fine, code):
        lines = self.run([f"convert {temp:.6f} {int(fine)} {code}" for temp in temps])
        self.cycles += len(temps) * (FINE_CYCLES if fine else FAST_CYCLES)
        return [int(line[4]) for line in lines]

    def ones(self, mode, temp, code):
        line, = self.run([f"bits {mode} {temp:.6f} {code}"])
        return int(line[4])

    def trim(self, rise, ambient=TRIM_AMBIENT, tau=TAU):
        """The sequencer's trim: {counts, code, fail, die}; counts are those of the conversions that ran."""
        line, = self.run([f"trim {ambient:.6f} {rise:.6f} {tau:.6f}"])
        conversions = int(line[4])
        self.cycles += conversions * 65536 + (1 << 19)
        return {"counts": [int(x) for x in line[5:5 + conversions]], "code": int(line[11]),
                "fail": bool(int(line[12])), "die": float(line[13])}


# STEP SEARCH
def find_transitions(count_many, windows, spacing, tolerance):
    """Temperatures at which COUNT changes, inside each (low, high) window.

    Each window is sampled at no more than `spacing`, and every neighbouring pair with different counts is
    bisected, all windows together in rounds, until it is narrower than `tolerance`. count_many takes a list
    of temperatures and returns their counts. Returns, for each window, sorted (temperature, below, above).
    """
    if spacing <= 0 or tolerance <= 0:
        raise measure.MeasureError("spacing and tolerance must be positive")
    grids = []
    for low, high in windows:
        if high <= low:
            raise measure.MeasureError(f"empty window {low} to {high}")
        points = max(2, int(math.ceil((high - low) / spacing)) + 1)
        grids.append([low + (high - low) * i / (points - 1) for i in range(points)])
    flat = [t for grid in grids for t in grid]
    values = count_many(flat)
    if len(values) != len(flat):
        raise measure.MeasureError("count_many returned the wrong number of counts")
    brackets = []
    index = 0
    for window, grid in enumerate(grids):
        counts = values[index:index + len(grid)]
        index += len(grid)
        brackets += [(window, a, ca, b, cb) for a, ca, b, cb in zip(grid, counts, grid[1:], counts[1:]) if ca != cb]
    while any(b - a > tolerance for _, a, _, b, _ in brackets):
        open_brackets = [item for item in brackets if item[3] - item[1] > tolerance]
        done = [item for item in brackets if item[3] - item[1] <= tolerance]
        middles = [(a + b) / 2 for _, a, _, b, _ in open_brackets]
        counts = count_many(middles)
        if len(counts) != len(middles):
            raise measure.MeasureError("count_many returned the wrong number of counts")
        brackets = done
        for (window, a, ca, b, cb), middle, cm in zip(open_brackets, middles, counts):
            if cm != ca:
                brackets.append((window, a, ca, middle, cm))
            if cm != cb:
                brackets.append((window, middle, cm, b, cb))
    result = [[] for _ in windows]
    for window, a, ca, b, cb in brackets:
        result[window].append(((a + b) / 2, ca, cb))
    return [sorted(items) for items in result]


def widest_step(transitions):
    """Widest temperature interval between neighbouring transitions of one window, or None with fewer than two."""
    if len(transitions) < 2:
        return None
    return max(b[0] - a[0] for a, b in zip(transitions, transitions[1:]))


def widest_coarse_interval(temps, counts, span):
    """Window of width `span` centred on the coarse interval with the least COUNT change per degree."""
    if len(temps) < 2 or len(temps) != len(counts):
        raise measure.MeasureError("coarse sweep too short")
    best = min(range(len(temps) - 1),
               key=lambda i: (abs(counts[i + 1] - counts[i]) / (temps[i + 1] - temps[i]), i))
    centre = (temps[best] + temps[best + 1]) / 2
    low = min(max(temps[0], centre - span / 2), temps[-1] - span)
    return low, low + span


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    if not values:
        raise measure.MeasureError("no values")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


# FRONT END OF THE PARAMETER FILE
def read_frontend(path):
    """{temp: [(EA, EB, BASE) for each DEM state]} from a model parameter file."""
    table = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "frontend":
                if len(fields) != 6:
                    raise measure.MeasureError(f"garbled parameter line: {line!r}")
                table.setdefault(float(fields[1]), []).append(tuple(float(x) for x in fields[3:6]))
    if len(table) < 4 or any(len(states) != measure.DEM_STATES for states in table.values()):
        raise measure.MeasureError(f"incomplete front end in {path}")
    return table


def lagrange(xs, ys, x):
    """Four-point Lagrange interpolation, the same windows as the model's."""
    first = 0
    while first < len(xs) - 4 and x > xs[first + 2]:
        first += 1
    value = 0.0
    for i in range(first, first + 4):
        weight = 1.0
        for j in range(first, first + 4):
            if j != i:
                weight *= (x - xs[j]) / (xs[i] - xs[j])
        value += weight * ys[i]
    return value


def frontend_ratio(table, temp, alpha):
    """mu that the DEM-averaged front end gives at `temp` for C_A/C_V = alpha."""
    temps = sorted(table)
    vbe, dvbe = [], []
    for t in temps:
        low = high = 0.0
        for state, (ea, eb, base) in enumerate(table[t]):
            single, other = (ea, eb) if measure.single_on_a(state) else (eb, ea)
            low += single - base
            high += other - single
        vbe.append(low / measure.DEM_STATES)
        dvbe.append(high / measure.DEM_STATES)
    return measure.mu(lagrange(temps, vbe, temp), lagrange(temps, dvbe, temp), alpha)


def cpu_seconds():
    """CPU of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def prepare(work, vdd, vref, temperatures=None):
    """Block simulations, parameter file and build in `work`; returns (Model, figures with their CPU)."""
    import model_blocks

    os.makedirs(work, exist_ok=True)
    start = cpu_seconds()
    if temperatures is None:
        temperatures = model_blocks.FRONTEND_TEMPS
    parameters, figures = model_blocks.simulate(work, vdd, vref, temperatures)
    middle = cpu_seconds()
    binary = build(work)
    figures["blocks_cpu_s"] = middle - start
    figures["build_cpu_s"] = cpu_seconds() - middle
    return Model(binary, parameters, work), figures


def read_alpha(path):
    """C_A(code)/C_V for every code from a model parameter file."""
    alpha = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == "alpha":
                if len(fields) != 3:
                    raise measure.MeasureError(f"garbled parameter line: {line!r}")
                alpha[int(fields[1])] = float(fields[2])
    if sorted(alpha) != list(range(64)):
        raise measure.MeasureError(f"incomplete trim bank in {path}")
    return alpha
