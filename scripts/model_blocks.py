"""Block simulations that feed the real-number model, and its parameter file."""

import math
import os
import subprocess

import measure

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
FRONTEND_TEMPS = [0.0, 10.0, 27.0, 40.0, 55.0, 67.0, 80.0, 95.0, 110.0]
CODES = 64
DRIVE_HZ = 1e6
PARALLEL = 3
STATE_LINE = "frontend"
OPTRAN = "optran 1 1 1 100n 200u 0"
PTAT_TOLERANCE = 0.02
COMPARATOR_TRIALS = 10
COMPARATOR_SPAN_MV = 50.0
COMPARATOR_STROBES = 3
COMPARATOR_STEP_PS = 20
COMPARATOR_WINDOW_PS = 3000


# DECKS
def preamble(title):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
"""


def frontend_deck(states, temperatures=FRONTEND_TEMPS):
    """EA, EB and BASE of the front end at every table temperature in the given DEM states.

    Every point is its own operating point, at the core bench's temperatures. A DC sweep of temperature is
    several times cheaper, but above 100 C at the fast corner it left every state but the first up to
    0.8 mV from its operating point, which is symmetric between states as the nominal circuit must be. At
    16 C the slow corner's operating point settled at a false point (VBE 0.52 V), so parse_frontend holds
    every point to PTAT. echo prints six digits, so each voltage goes out as whole millivolts and the rest
    in microvolts.

    The DEM state is set by altering the gate sources, because alterparam takes effect only after a reset,
    which reloads the circuit for every point. An op starts afresh either way, and the points came out the
    same to the last digit, except those that fell back to a transient op, which moved by up to 25 nV.

    ngspice's fallback transient op lasts 10 us by default and stops inside the bias start-up (25 to 60 us),
    so it is lengthened to 200 us. The log then shows which points fell back.
    """
    temps = " ".join(f"{t:g}" for t in temperatures)
    loops = "\n".join(f"""* STATE {state}
{dem_gate_lines(state)}
foreach t {temps}
  option temp = $t reltol=1e-6 vntol=1e-9
  op
  let ea_mv = floor(v(ea)*1e3)
  let ea_uv = (v(ea)*1e3 - ea_mv)*1e3
  let eb_mv = floor(v(eb)*1e3)
  let eb_uv = (v(eb)*1e3 - eb_mv)*1e3
  let base_mv = floor(v(base)*1e3)
  let base_uv = (v(base)*1e3 - base_mv)*1e3
  echo "{STATE_LINE} $t {state} $&ea_mv $&ea_uv $&eb_mv $&eb_uv $&base_mv $&base_uv"
end""" for state in states)
    return preamble("front end in the DEM states over temperature") + f""".include {ROOT}/benches/frontend.inc
.csparam supply_level={{vsupply}}
.control
set num_threads=1
{OPTRAN}
let high = supply_level
{loops}
.endc
.end
"""


def dem_gate_lines(state):
    """alter lines that put the gate sources of frontend.inc where its dem_state would put them."""
    lines = []
    for unit in range(6):
        to_b = state == unit if state < 6 else state != unit + 6
        lines.append(f"alter vga{unit} dc = {0 if to_b else '$&high'}")
        lines.append(f"alter vgb{unit} dc = {'$&high' if to_b else 0}")
    return "\n".join(lines)


SAMPLER_GATES = ["V_BASE", "V_EA", "V_EB", "A_EA", "A_EB", "R_REF", "R_REFN", "V_CM", "V_INT", "A_CM", "A_INT",
                 "R_CM", "R_INT", "RST", "OUTSW"] + [f"T{bit}" for bit in range(6)]


def gate_lines(closed):
    """alter lines that close the named sampler switches and open every other one."""
    lines = []
    for gate in SAMPLER_GATES:
        on = gate in closed
        lines.append(f"alter v{gate.lower()}_n dc = {'$&high' if on else 0}")
        lines.append(f"alter v{gate.lower()}_p dc = {0 if on else '$&high'}")
    return "\n".join(lines)


# PLATE COUPLINGS
# Each capacitor's (drive source, drive switch, parking switch, top plate to INTN, top plate to VCM). The
# parking switches hold the bottom plates on their quiet sources: PV on BASE, PA on EB, PR on VREFN.
PLATES = {
    "v": ("vea", "V_EA", "V_BASE", "V_INT", "V_CM"),
    "a": ("vea", "A_EA", "A_EB", "A_INT", "A_CM"),
    "r": ("vref", "R_REF", "R_REFN", "R_INT", "R_CM"),
}
COUPLINGS = [(bottom, top) for bottom in PLATES for top in PLATES if bottom != top]
COUPLING_CODE = 32


def coupling_name(bottom, top):
    return f"coupling_{bottom}_to_{top}"


def coupling_lines():
    """Charge into INTN from each bottom plate through each other capacitor's top plate, in C_V units.

    Bottom plate b is driven through its own switch with the other two parked, and only top plate t is on
    INTN. The charge with b parked is taken off, which leaves out the drive source's own wiring to INTN.
    """
    bank = [f"T{bit}" for bit in range(6) if COUPLING_CODE >> bit & 1]
    lines = []
    for index, (bottom, top) in enumerate(COUPLINGS):
        source, drive, parked, _, _ = PLATES[bottom]
        parked_others = [PLATES[other][2] for other in PLATES if other != bottom]
        tops = [PLATES[other][3 if other == top else 4] for other in PLATES]
        closed = parked_others + tops + bank
        lines.append(f"* {coupling_name(bottom, top)}")
        lines.append(f"alter {source} acmag = 1")
        lines.append(gate_lines(closed + [drive]))
        lines.append(f"ac lin 1 {DRIVE_HZ} {DRIVE_HZ}")
        lines.append("let charge[0] = imag(i(vint))/w")
        lines.append(gate_lines(closed + [parked]))
        lines.append(f"ac lin 1 {DRIVE_HZ} {DRIVE_HZ}")
        lines.append(f"let coupling[{index}] = (charge - imag(i(vint))/w)/c_v")
        lines.append(f"alter {source} acmag = 0")
    return "\n".join(lines)


def sampler_deck():
    """C_V, C_A at every code, C_R, C_int and the rest of the summing node, each across its own plates at 1 MHz.

    For C_V, C_A and C_R only the measured capacitor's top plate is on INTN, and every other bottom plate
    is parked on a quiet source; a floating PR or PA follows the driven plate through its wiring and reaches
    TV. In the loop C_V's and C_R's top plates are on INTN in every mode and C_A's in a conversion and trim
    T, so the deck also measures how each bottom plate reaches the other two top plates (coupling_lines).
    """
    sources = "\n".join(f"v{gate.lower()}_n {gate}_N 0 0\nv{gate.lower()}_p {gate}_P 0 {{vdd}}" for gate in SAMPLER_GATES)
    ports = " ".join(f"{gate}_N {gate}_P" for gate in SAMPLER_GATES[:15]) + " " + \
        " ".join(f"T{bit}_N T{bit}_P" for bit in range(6))
    bank_bits = "\n".join(
        f"  let on = floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})\n"
        f"  let gate_n = on*high\n  let gate_p = (1 - on)*high\n"
        f"  alter vt{bit}_n dc = $&gate_n\n  alter vt{bit}_p dc = $&gate_p" for bit in range(6))
    coupling_echoes = "\n".join(
        f"  let value = coupling[{index}]\n  echo \"sampler {coupling_name(bottom, top)} $&value\""
        for index, (bottom, top) in enumerate(COUPLINGS))
    return preamble("sampler capacitances for the model") + f"""vdd VDD 0 {{vdd}}
vcm VCM 0 0.5
vmid VMID 0 {{vdd/2}}
vref VREF 0 dc {{vref}} ac 0
veb EB 0 0.6
vbase BASE 0 0
vea EA 0 dc 0.6 ac 0
vint INTN 0 dc 0.5 ac 0
vout OUT 0 dc {{vdd/2}} ac 0
{sources}
xdut VDD 0 EA EB BASE VREF 0 VCM VMID INTN OUT {ports} sampler
.csparam supply_level={{vdd}}
.control
set num_threads=1
let failed = 0
let alpha = vector({CODES})
let c_v = 0
let c_r = 0
let c_int = 0
let c_node = 0
let coupling = vector({len(COUPLINGS)})
let charge = 0
let code = 0
let high = supply_level
let w = 2*pi*{DRIVE_HZ}

* C_V
alter vea acmag = 1
{gate_lines(['V_EA', 'V_INT', 'A_CM', 'A_EB', 'R_REFN', 'R_CM'])}
ac lin 1 {DRIVE_HZ} {DRIVE_HZ}
let c_v[0] = imag(i(vint)/(v(xdut.pv) - v(xdut.tv)))/w

* C_A AT EVERY CODE
{gate_lines(['V_CM', 'A_EA', 'A_INT', 'V_BASE', 'R_REFN', 'R_CM'])}
let code[0] = 0
while code lt {CODES}
{bank_bits}
  ac lin 1 {DRIVE_HZ} {DRIVE_HZ}
  let c_a = imag(i(vint)/(v(xdut.pa) - v(xdut.ta)))/w
  let alpha[code] = c_a/c_v
  let code[0] = code + 1
end

* C_R
alter vea acmag = 0
alter vref acmag = 1
{gate_lines(['R_REF', 'R_INT', 'V_CM', 'A_CM', 'V_BASE', 'A_EB'])}
ac lin 1 {DRIVE_HZ} {DRIVE_HZ}
let c_r[0] = imag(i(vint)/(v(xdut.pr) - v(xdut.tr)))/w

* C_INT, DRIVEN FROM OUT THROUGH ITS OUTPUT SWITCH
alter vref acmag = 0
alter vout acmag = 1
{gate_lines(['OUTSW', 'V_CM', 'A_CM', 'R_CM', 'V_BASE', 'A_EB', 'R_REFN'])}
ac lin 1 {DRIVE_HZ} {DRIVE_HZ}
let c_int[0] = imag(i(vint)/(v(xdut.ci) - v(intn)))/w

* EVERYTHING ELSE ON THE SUMMING NODE
alter vout acmag = 0
alter vint acmag = 1
ac lin 1 {DRIVE_HZ} {DRIVE_HZ}
let c_node[0] = -imag(i(vint))/w - c_int
alter vint acmag = 0

* EACH BOTTOM PLATE ONTO THE OTHER TOP PLATES
{coupling_lines()}

if c_v le 0 or c_r le 0 or c_int le 0 or c_node le 0 or alpha[32] le 0
  echo "error: a capacitance came out non-positive"
  let failed[0] = 1
end
if failed = 0
  let ratio_r = c_r/c_v
  let ratio_int = c_int/c_v
  let ratio_node = c_node/c_v
  let c_v_ff = c_v*1e15
  echo "sampler c_v_ff $&c_v_ff"
  echo "sampler c_r $&ratio_r"
  echo "sampler c_int $&ratio_int"
  echo "sampler c_hold $&ratio_node"
  let code[0] = 0
  while code lt {CODES}
    let value = alpha[code]
    echo "sampler alpha_$&code $&value"
    let code[0] = code + 1
  end
{coupling_echoes}
end
.endc
.end
"""


def ota_deck():
    """DC gain and offset of the OTA with the bias block and its integrator load, OUT servoed to VMID."""
    return preamble("integrator OTA gain and offset for the model") + f"""vdd VDD 0 {{vdd}}
xbias VDD 0 PBIAS PCASC NBIAS VCM VMID bias
xota VDD 0 VCM SUM OUT NBIAS ota
xcint OUT SUM sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xchold0 SUM 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xchold1 SUM 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcs SUM SAMPLE sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75
rsample SAMPLE VCM 2k
ccomp OUT 0 50f
* A huge inductor closes the loop at DC only, and the controlled source puts OUT near VMID.
lservo OUT PARKED 1e12
eservo PARKED SHIFT VMID VCM 1
vshift SHIFT SUM dc 0
.option sparse
.control
set num_threads=1
{OPTRAN}
* Each op makes a new plot, so the values travel in variables.
op
let offset = v(sum) - v(vcm)
let out0 = v(out)
echo "ota offset $&offset"
echo "ota out $&out0"
alter vshift dc = -0.01
op
let out_low = v(out)
let sum_low = v(sum)
set out_low = "$&out_low"
set sum_low = "$&sum_low"
alter vshift dc = 0.01
op
let gain = (v(out) - $out_low)/(v(sum) - $sum_low)
echo "ota gain $&gain"
.endc
.end
"""


def comparator_deck():
    """Comparator threshold by bisection: each trial strobes three times at one input difference and reads Q.

    Both inputs come through 2 kohm and 1 pF, near the OTA's output and the decoupled VMID. The first
    strobes after the operating point can disagree with the later ones, so Q is read after the last.
    The step through each regeneration is kept short against the latch's time constant: at ff, 1.98 V,
    110 C a 0.2 ns step let the trapezoidal rule flip the growing mode's sign and read +33.4 mV as the
    threshold, against +0.2 mV with 20 ps throughout. A 20 ps step everywhere costs about ten times the
    points, so the short steps are confined to the first 3 ns after each rising clock edge by the corners
    of a dummy source, where the threshold reads the same.
    """
    corners = []
    for strobe in range(COMPARATOR_STROBES):
        edge_ps = 500000 + 1000000 * strobe
        steps = range(0, COMPARATOR_WINDOW_PS + 1, COMPARATOR_STEP_PS)
        corners += [f"{(edge_ps + step) / 1000:g}n 0" for step in steps]
    windows = "\n".join("+ " + " ".join(corners[i:i + 10]) for i in range(0, len(corners), 10))
    return preamble("comparator threshold for the model") + f"""vdd VDD 0 {{vdd}}
vclock CLOCKSOURCE 0 pulse(0 {{vdd}} 500n 1n 1n 499n 1u)
rclock CLOCKSOURCE CLK 300
cclock CLK 0 100f
vinn INNSOURCE 0 {{vdd/2}}
rinn INNSOURCE INN 2k
cinn INN 0 1p
vinp INPSOURCE 0 {{vdd/2}}
rinp INPSOURCE INP 2k
cinp INP 0 1p
xdut VDD 0 INP INN CLK Q QB comparator
xloadq QBUF Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqn QBUF Q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
cq Q 0 5f
cqb QB 0 5f
vsteps STEPS 0 pwl(0 0
{windows})
rsteps STEPS 0 1
.csparam supply_level={{vdd}}
.control
set num_threads=1
save v(q)
let low = vector(1)
let high = vector(1)
let trial = vector(1)
let flips = vector(1)
let reference = vector(1)
let at_high = vector(1)
let low[0] = -{COMPARATOR_SPAN_MV / 1000}
let high[0] = {COMPARATOR_SPAN_MV / 1000}
let middle = supply_level/2
* Trial 0 reads Q at the low end and trial 1 at the high end; the rest bisect for the level where Q
* leaves its low-end value, whichever way it points.
while trial lt {COMPARATOR_TRIALS}
  if trial eq 0
    let level = middle + low
  else
    if trial eq 1
      let level = middle + high
    else
      let level = middle + (low + high)/2
    end
  end
  alter vinp dc = $&level
  tran 1n {COMPARATOR_STROBES - 0.4:g}u 0 0.2n
  let decided = 0
  meas tran decided find v(q) at={COMPARATOR_STROBES - 0.41:g}u
  let state = decided gt supply_level/2
  if trial eq 0
    let reference[0] = state
  else
    if trial eq 1
      let at_high[0] = state
    else
      if state eq reference
        let low[0] = (low + high)/2
      else
        let high[0] = (low + high)/2
        let flips[0] = flips + 1
      end
    end
  end
  let trial[0] = trial + 1
end
let threshold = (low + high)/2
let sense = 2*at_high - 1
echo "comparator changes $&flips"
echo "comparator ends_differ $&at_high"
echo "comparator sense $&sense"
echo "comparator reference $&reference"
echo "comparator threshold $&threshold"
.endc
.end
"""


# RUNS
def run_decks(decks, work, parallel=PARALLEL):
    """Run {name: deck text} with at most `parallel` ngspice processes side by side.

    Returns {name: log text} and {name: CPU seconds of that ngspice}.
    """
    pending = list(decks.items())
    running = {}
    logs, cpu = {}, {}
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            path = os.path.join(work, f"{name}.sp")
            with open(path, "w") as handle:
                handle.write(text)
            log = open(os.path.join(work, f"{name}.log"), "w")
            # Line-buffered, so that ngspice's notes on stderr stay beside the echo lines they belong to.
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path], cwd=work, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[process.pid] = (name, process, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, log = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise measure.MeasureError(f"ngspice failed in {name} (see {name}.log)")
        with open(os.path.join(work, f"{name}.log")) as handle:
            logs[name] = handle.read()
    return logs, cpu


# PARSING
def parse_frontend(text, temps):
    """{(temp, state): (EA, EB, BASE)} and the set of points that fell back to a transient op.

    Every state at every temperature must be there exactly once.
    """
    fell_back, _ = measure.fallbacks(text, STATE_LINE)
    table = {}
    fallbacks = set()
    for index, line in enumerate(line for line in text.splitlines() if line.split()[:1] == [STATE_LINE]):
        fields = line.split()
        if len(fields) != 9:
            raise measure.MeasureError(f"garbled front-end line: {line!r}")
        try:
            temp, state = float(fields[1]), int(float(fields[2]))
            parts = [float(x) for x in fields[3:]]
        except ValueError as error:
            raise measure.MeasureError(f"garbled front-end line: {line!r}") from error
        if any(not -1e-6 <= rest < 1000.0 + 1e-6 for rest in parts[1::2]):
            raise measure.MeasureError(f"garbled front-end line: {line!r}")
        values = tuple(1e-3 * (whole + 1e-3 * rest) for whole, rest in zip(parts[0::2], parts[1::2]))
        if any(math.isnan(v) or not -0.1 <= v < 2.0 for v in values):
            raise measure.MeasureError(f"front-end voltage out of range: {line!r}")
        if (temp, state) in table:
            raise measure.MeasureError(f"DEM state {state} twice at {temp} C")
        if index in fell_back:
            fallbacks.add((temp, state))
        table[(temp, state)] = values
    wanted = {(t, s) for t in temps for s in range(measure.DEM_STATES)}
    if set(table) != wanted:
        raise measure.MeasureError(f"front end: {len(wanted - set(table))} state points missing")
    check_ptat(table, fallbacks)
    return table, fallbacks


def delta_vbe_over_t(table, state):
    """[(temp, delta-VBE / T)] of one DEM state, by temperature."""
    points = sorted((temp, values) for (temp, s), values in table.items() if s == state)
    result = []
    for temp, (ea, eb, base) in points:
        single, other = (ea, eb) if measure.single_on_a(state) else (eb, ea)
        result.append((temp, (other - single) / (temp + 273.15)))
    return result


def check_ptat(table, fallbacks=frozenset()):
    """Every point's delta-VBE must lie within 2 % of PTAT through its state's mean, and VBE must fall.

    A false operating point of the bias moves delta-VBE by far more, so it cannot pass into the model. A
    point that fell back to a transient op is kept only if the transient settled: within 0.05 % of the line
    through its state's other points. A 10 us fallback left a point 2.7 % low.
    """
    for state in range(measure.DEM_STATES):
        ratios = delta_vbe_over_t(table, state)
        mean = sum(ratio for _, ratio in ratios) / len(ratios)
        for index, (temp, ratio) in enumerate(ratios):
            if abs(ratio / mean - 1) > PTAT_TOLERANCE:
                raise measure.MeasureError(f"front end: delta-VBE of state {state} at {temp:g} C is not PTAT")
            if (temp, state) not in fallbacks:
                continue
            error = measure.settling_error(ratios, index)
            if abs(error) > measure.SETTLED_TOLERANCE:
                raise measure.MeasureError(f"front end: the transient op of state {state} at {temp:g} C did not "
                                           f"settle ({100 * error:+.3f} % off PTAT)")
        points = sorted((temp, values) for (temp, s), values in table.items() if s == state)
        vbes = [(ea if measure.single_on_a(state) else eb) - base for _, (ea, eb, base) in points]
        if any(b >= a for a, b in zip(vbes, vbes[1:])):
            raise measure.MeasureError(f"front end: VBE of state {state} does not fall with temperature")


def parse_tagged(text, tag, required):
    """'TAG NAME VALUE' lines as {NAME: VALUE}; every required name must be there and be a number."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == tag:
            try:
                values[fields[1]] = float(fields[2])
            except ValueError as error:
                raise measure.MeasureError(f"garbled {tag} line: {line!r}") from error
    missing = [name for name in required if name not in values]
    if missing:
        raise measure.MeasureError(f"{tag}: missing " + ", ".join(missing))
    if any(math.isnan(v) or math.isinf(v) for v in values.values()):
        raise measure.MeasureError(f"{tag}: a value is not a number")
    return values


# PARAMETER FILE
def parameter_text(frontend, sampler, ota, threshold, vref):
    """The model's parameter file, in the order that modulator_model.sv reads it."""
    temps = sorted({temp for temp, _ in frontend})
    lines = [f"temperatures {len(temps)}"]
    for temp in temps:
        for state in range(measure.DEM_STATES):
            ea, eb, base = frontend[(temp, state)]
            lines.append(f"frontend {temp:g} {state} {ea:.9f} {eb:.9f} {base:.9f}")
    for code in range(CODES):
        lines.append(f"alpha {code} {sampler[f'alpha_{code}']:.9f}")
    lines += [
        f"c_r {sampler['c_r']:.9f}",
        f"c_int {sampler['c_int']:.9f}",
        f"c_hold {sampler['c_hold']:.9f}",
    ] + [f"{name} {sampler[name]:.9f}" for name in (coupling_name(*pair) for pair in COUPLINGS)] + [
        f"ota_gain {ota['gain']:.6f}",
        f"ota_offset {ota['offset']:.9e}",
        f"v_th {threshold:.9e}",
        f"vref {vref:.9f}",
        "end 0",
    ]
    return "\n".join(lines) + "\n"


def simulate(work, vdd, vref, temperatures=FRONTEND_TEMPS):
    """Run every block deck in `work`, write model.params there, and return (path, figures)."""
    decks = {
        "frontend_a": frontend_deck(range(0, 4), temperatures),
        "frontend_b": frontend_deck(range(4, 8), temperatures),
        "frontend_c": frontend_deck(range(8, 12), temperatures),
        "sampler": sampler_deck(),
        "ota": ota_deck(),
        "comparator": comparator_deck(),
    }
    logs, cpu = run_decks(decks, work)
    frontend, fallbacks = parse_frontend(logs["frontend_a"] + logs["frontend_b"] + logs["frontend_c"], temperatures)
    if measure.FALLBACK_STARTED in logs["ota"]:
        raise measure.MeasureError("the OTA deck's operating point fell back to a transient, which its DC servo "
                                   "does not follow")
    sampler = parse_tagged(logs["sampler"], "sampler",
                           ["c_v_ff", "c_r", "c_int", "c_hold"] + [f"alpha_{c}" for c in range(CODES)]
                           + [coupling_name(*pair) for pair in COUPLINGS])
    ota = parse_tagged(logs["ota"], "ota", ["offset", "gain", "out"])
    ota["gain"] = abs(ota["gain"])
    if ota["gain"] < 10:
        raise measure.MeasureError(f"OTA gain {ota['gain']:.3g} V/V: the servo did not hold the loop")
    comparator = parse_tagged(logs["comparator"], "comparator", ["threshold", "sense", "reference"])
    if comparator["sense"] * (2 * comparator["reference"] - 1) >= 0:
        raise measure.MeasureError("comparator gave the same decision at both ends of its search span")
    threshold = comparator["threshold"]
    path = os.path.join(work, "model.params")
    with open(path, "w") as handle:
        handle.write(parameter_text(frontend, sampler, ota, threshold, vref))
    figures = {
        "c_v_ff": sampler["c_v_ff"],
        "alpha_32": sampler["alpha_32"],
        "ota_gain_db": 20 * math.log10(ota["gain"]),
        "ota_offset_mv": 1e3 * ota["offset"],
        "comparator_threshold_mv": 1e3 * threshold,
        "comparator_sense": comparator["sense"],
        "frontend_fallbacks": len(fallbacks),
    }
    figures.update({name: sampler[name] for name in (coupling_name(*pair) for pair in COUPLINGS)})
    figures.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    return path, figures
