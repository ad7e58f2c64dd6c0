"""Measurements shared by the benches and the readout fit."""

import math
import re

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
ALPHA_NOMINAL = 14.4
TRIM_MID = 32
TRIM_STEPS = 800                    # alpha(code) = 14.4 * (1 + (code - 32) / 800)
DEM_STATES = 12

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                    re.IGNORECASE)


class MeasureError(Exception):
    pass


def parse_figures(text, required=()):
    """Return the 'name = number' lines of a log as a dict; every required name must be there."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    for name, value in figures.items():
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"figure {name} is not a number")
    return figures


def parse_states(text):
    """Read 'state KEY S VEA VEB' lines: swept condition (temperature or supply), DEM state, emitter voltages."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "state":
            continue
        if len(fields) != 5:
            raise MeasureError(f"garbled state line: {line!r}")
        temp, state, vea, veb = float(fields[1]), int(float(fields[2])), float(fields[3]), float(fields[4])
        if not 0 <= state < DEM_STATES:
            raise MeasureError(f"DEM state out of range: {line!r}")
        rows.append((temp, state, vea, veb))
    return rows


FALLBACK_STARTED = "Transient op started"
FALLBACK_FINISHED = "Transient op finished successfully"
SETTLED_TOLERANCE = 5e-4


def fallbacks(text, line_tag):
    """Operating points that fell back to ngspice's transient op, from a log with line-buffered output.

    Returns the indices (0, 1, ...) of the `line_tag` lines whose operating point fell back, and whether
    an operating point after the last such line fell back. ngspice's notes on an operating point come
    before the echo line of its point. A transient op that did not finish fails.
    """
    points = set()
    started = finished = index = 0
    for line in text.splitlines():
        if FALLBACK_STARTED in line:
            started += 1
        elif FALLBACK_FINISHED in line:
            finished += 1
        elif "simulation(s) aborted" in line:
            raise MeasureError(f"an operating point failed: {line.strip()!r}")
        elif line.split()[:1] == [line_tag]:
            if started != finished:
                raise MeasureError(f"the transient op before {line.strip()!r} did not finish")
            if started:
                points.add(index)
            started = finished = 0
            index += 1
    if started != finished:
        raise MeasureError("a transient op at the end of the run did not finish")
    return points, started > 0


def settling_error(ratios, index):
    """Relative distance of point `index` of [(temp, delta-VBE / T)] from the line through the other points.

    The kit's delta-VBE / T rises by about 0.15 % from 0 to 110 C, nearly linearly, so a settled point lies
    within about 0.015 % of that line, and a transient op that stopped inside the bias start-up far off it.
    """
    others = [item for i, item in enumerate(ratios) if i != index]
    mean_t = sum(t for t, _ in others) / len(others)
    mean_r = sum(r for _, r in others) / len(others)
    slope = sum((t - mean_t) * (r - mean_r) for t, r in others) / sum((t - mean_t) ** 2 for t, _ in others)
    temp, ratio = ratios[index]
    return ratio / (mean_r + slope * (temp - mean_t)) - 1


def single_on_a(state):
    return state < 6


def frontend(rows):
    """DEM averages per swept condition: {KEY: (VBE of the single-unit PNP, delta-VBE)}.

    Every condition must carry all twelve states exactly once.
    """
    by_temp = {}
    for temp, state, vea, veb in rows:
        by_temp.setdefault(temp, {})
        if state in by_temp[temp]:
            raise MeasureError(f"DEM state {state} twice at {temp} C")
        by_temp[temp][state] = (vea, veb)
    result = {}
    for temp, states in by_temp.items():
        if sorted(states) != list(range(DEM_STATES)):
            raise MeasureError(f"incomplete DEM rotation at {temp} C")
        vbe = dvbe = 0.0
        for state, (vea, veb) in states.items():
            low, high = (vea, veb) if single_on_a(state) else (veb, vea)
            vbe += low
            dvbe += high - low
        result[temp] = (vbe / DEM_STATES, dvbe / DEM_STATES)
    return result


def alpha_chord(point1, point2):
    """Alpha that makes VBE + alpha * delta-VBE equal at two temperatures; points are (VBE, delta-VBE)."""
    (vbe1, dvbe1), (vbe2, dvbe2) = point1, point2
    if dvbe2 == dvbe1:
        raise MeasureError("delta-VBE equal at both points")
    return (vbe1 - vbe2) / (dvbe2 - dvbe1)


def trim_code(alpha):
    return TRIM_MID + round(TRIM_STEPS * (alpha / ALPHA_NOMINAL - 1))


def alpha_of_code(code):
    return ALPHA_NOMINAL * (1 + (code - TRIM_MID) / TRIM_STEPS)


def capacitor_alpha(code):
    """C_A / C_V as drawn: 13.824 units plus 0.018 units per code step."""
    return 13.824 + 0.018 * code


def mu(vbe, dvbe, alpha):
    return alpha * dvbe / (vbe + alpha * dvbe)


def mu_prime(mu_value, code):
    return mu_value * TRIM_STEPS / (768 + code)


def ideal_dvbe(temp_c, ratio=5):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15) * math.log(ratio)


def ratio_error_pct(dvbe, temp_c, ratio=5):
    return 100.0 * (dvbe / ideal_dvbe(temp_c, ratio) - 1)


def fit_readout(points, alpha):
    """Least-squares A, C, B of T = A mu' + C mu'^2 - B over (T, VBE, delta-VBE) points at the exact alpha."""
    if len(points) < 3:
        raise MeasureError("need at least three temperatures")
    rows = []
    for temp, vbe, dvbe in points:
        value = ALPHA_NOMINAL / alpha * mu(vbe, dvbe, alpha)
        rows.append((value, value * value, -1.0, temp))
    # normal equations, 3 x 3
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    vector = [sum(r[i] * r[3] for r in rows) for i in range(3)]
    a, c, b = solve3(matrix, vector)
    return {"A": a, "C": c, "B": b}


def solve3(matrix, vector):
    m = [row[:] + [v] for row, v in zip(matrix, vector)]
    for col in range(3):
        pivot = max(range(col, 3), key=lambda r: abs(m[r][col]))
        if abs(m[pivot][col]) < 1e-300:
            raise MeasureError("singular fit")
        m[col], m[pivot] = m[pivot], m[col]
        for r in range(3):
            if r != col:
                factor = m[r][col] / m[col][col]
                m[r] = [x - factor * y for x, y in zip(m[r], m[col])]
    return [m[i][3] / m[i][i] for i in range(3)]


def mu_of_count(count, cycles):
    """mu of a conversion of N cycles from COUNT in half counts: (COUNT - 2) / (2 N - 2).

    Each chopped half starts from a reset integrator at the comparator's threshold with a dVBE packet,
    and its final decision adds half a count. In an ideal loop the final integrator state is spread
    evenly over one packet, so the mean of COUNT is 2 N mu + 2 (1 - mu) half counts, one half count
    at mu = 0.5. This estimate removes that bias; what is left is the quantization, within about
    +-1 half count (scripts/ideal_loop.py).
    """
    if cycles <= 1:
        raise MeasureError("no cycles")
    if not 0 <= count <= 2 * cycles + 2:
        raise MeasureError(f"count {count} out of range for {cycles} cycles")
    return (count - 2) / (2 * cycles - 2)


def temperature(count, cycles, code, constants):
    """Reading of a conversion from COUNT in half counts."""
    return temperature_of_mu(mu_of_count(count, cycles), code, constants)


def temperature_of_mu(mu_value, code, constants):
    value = mu_prime(mu_value, code)
    return constants["A"] * value + constants["C"] * value * value - constants["B"]


def bits_value(levels, threshold):
    """Integer from bit voltages, most significant first."""
    value = 0
    for level in levels:
        if math.isnan(level):
            raise MeasureError("bit level is not a number")
        value = 2 * value + (1 if level > threshold else 0)
    return value


def worst(values):
    """Largest magnitude of a list of signed errors."""
    if not values:
        raise MeasureError("no values")
    return max(abs(v) for v in values)


# CORE HEADROOM
SHOW_NAME = re.compile(r"^m\.xcore\.([^.]+)\.")


def core_roles(netlist):
    """Unit, cascode and switch devices of the core subcircuit in a netlist, by lower-case instance name.

    Returns {name: (role, node)}, where node is the switch's own cascode node (the end that is not an
    emitter), so that the two switches of a unit share it. Dummies, with the gate on VDD, are left out.
    """
    roles = {}
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "core"
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(fields) < 6 or "fet" not in fields[5]:
            continue
        drain, gate, source = fields[1:4]
        if gate == "PBIAS":
            roles[keyword] = ("unit", None)
        elif gate == "PCASC":
            roles[keyword] = ("cascode", None)
        elif gate.startswith(("TOA", "TOB")):
            node = source if drain in ("EA", "EB") else drain
            roles[keyword] = ("switch", node)
    counts = [role for role, _ in roles.values()]
    if counts.count("unit") != 6 or counts.count("cascode") != 6 or counts.count("switch") != 12:
        raise MeasureError("the core netlist lacks some of its 6 units, 6 cascodes and 12 switches")
    return roles


def parse_show(text, tag):
    """Tables of ngspice's 'show m : id vds vdsat' that follow each line starting with `tag`.

    Returns one {device: {parameter: value}} per table, device names as ngspice prints them.
    """
    tables = []
    names = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == tag:
            tables.append({})
            names = None
        elif fields[0] == "state":
            names = None
        elif tables and fields[0] == "device":
            names = fields[1:]
            for name in names:
                tables[-1].setdefault(name, {})
        elif tables and names and fields[0] in ("id", "vds", "vdsat") and len(fields) == len(names) + 1:
            for name, value in zip(names, fields[1:]):
                tables[-1][name][fields[0]] = float(value)
    return tables


def core_headroom(tables, roles):
    """Least vds - vdsat of the units and cascodes, and of vdsat - vds of each conducting switch.

    A switch conducts when it carries more than its partner on the same cascode node. Its figure is
    vdsat - vds, because a switch must stay in triode. The largest drop of a conducting switch is kept too.
    """
    if not tables:
        raise MeasureError("no headroom table in the run")
    least = {"unit": math.inf, "cascode": math.inf, "switch": math.inf}
    drop = 0.0
    for table in tables:
        found = {}
        for name, values in table.items():
            match = SHOW_NAME.match(name)
            if match and match.group(1) in roles:
                if set(values) != {"id", "vds", "vdsat"}:
                    raise MeasureError(f"headroom table lacks a parameter of {name}")
                found[match.group(1)] = values
        if set(found) != set(roles):
            raise MeasureError("a headroom table lacks some of the core's devices")
        pairs = {}
        for name, (role, node) in roles.items():
            values = found[name]
            vds, vdsat = abs(values["vds"]), abs(values["vdsat"])
            if role == "switch":
                pairs.setdefault(node, []).append((abs(values["id"]), vds, vdsat))
            else:
                least[role] = min(least[role], vds - vdsat)
        for pair in pairs.values():
            if len(pair) != 2:
                raise MeasureError("a cascode node without its two switches")
            _, vds, vdsat = max(pair)
            least["switch"] = min(least["switch"], vdsat - vds)
            drop = max(drop, vds)
    return least["unit"], least["cascode"], least["switch"], drop
