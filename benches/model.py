#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py    model parameters from block runs, and delay comparison
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import sys

NUMBER = r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"
OVERDRIVES = (2, 5, 10, 20, 50)
POINTS = 41          # outa - g78 from -0.5 V to 0.5 V
LEVELS = 25          # out2 from 0 to vdd, and x from 0 to vdd
BUFFER_LEVELS = 49   # out2 from 0 to vdd in the buffer table
WELL_FIRST = -0.15   # input difference of the well time constants
WELL_STEP = 0.025
WELL_POINTS = 13
SOURCE_OHM = 10.0e3
# edge times of the fixture and the drive deck
KICK_EDGES = (100e-9, 300e-9)
KICK_SETTLED = 195e-9
SUPPLY_EDGE = 20e-9
DRIVE_EDGES = (20.1e-9, 60.1e-9)
# supply and temperature grid: name in the trips log, name in the model, value
GRID_VDD = (("v1v0", "1v0", 1.0), ("v1v2", "1v2", 1.2), ("v1v32", "1v32", 1.32))
GRID_TEMP = (("tm40", "m40c", -40.0), ("t27", "27c", 27.0), ("t105", "105c", 105.0))
# Hysteresis widths at HYST 00, 01, 10 and 11 and the time from EN rising
# to a decision, by corner supply and temperature, from runs of the
# hysteresis and enable benches at the four corners, with the preamp and
# trim DAC extracted (signoff sim signoff/riobulkcomp.toml hysteresis
# enable). A transistor run of the
# hysteresis bench takes 160 s a corner, too long to repeat in this bench.
HYST_SETTINGS = ("01", "10", "11")
HYST_WIDTHS_V = {
    (1.2,  27.0):  (0.25e-3, 5.33e-3, 10.24e-3, 20.04e-3),
    (1.0,  -40.0): (0.20e-3, 5.70e-3, 10.98e-3, 21.54e-3),
    (1.0,  105.0): (0.40e-3, 5.32e-3, 10.03e-3, 19.45e-3),
    (1.32, 105.0): (0.30e-3, 5.05e-3, 9.58e-3,  18.63e-3),
}
ENABLE_WAKE_S = {
    (1.2,  27.0):  2.08e-6,
    (1.0,  -40.0): 2.36e-6,
    (1.0,  105.0): 2.25e-6,
    (1.32, 105.0): 2.01e-6,
}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def figures(path):
    """Every 'name = number' line of a log, each name once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing log {path}")
    found = {}
    pattern = re.compile(rf"^([A-Za-z0-9_.\-]+) = ({NUMBER})$")
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice in {path}")
            found[match.group(1)] = float(match.group(2))
    return found


def need(values, name, path):
    if name not in values:
        raise BenchError(f"no {name} in {path}")
    return values[name]


def columns(path, count):
    """Rows of a wrdata file with count vectors: x then each value."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing data {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} does not parse") from None
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two rows")
    return rows


def interpolate(xs, ys, x):
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    if x <= xs[0]:
        return ys[0]
    for k in range(1, len(xs)):
        if x <= xs[k]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1]) if xs[k] != xs[k - 1] else 0.0
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    return ys[-1]


def slope(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0.0:
        raise BenchError("no spread for a slope")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def crossing(times, values, level, start):
    """First time after start at which values cross level."""
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if a == 0.0 or a * b < 0.0:
            return times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
    raise BenchError(f"no crossing of {level:g} after {start:g} s")


# ---------------------------------------------------------------------------
# Preamp dynamics
# ---------------------------------------------------------------------------

def lead_lag(inputs, step, zero, pole, lag):
    lead, drive, out = inputs[0], inputs[0], []
    for value in inputs:
        rate = (value - lead) / pole
        target = lead + zero * rate
        lead += rate * step
        drive += (target - drive) * step / lag
        out.append(drive)
    return out


def simplex(cost, start, scales, rounds=400):
    points = [list(start)]
    for k, scale in enumerate(scales):
        point = list(start)
        point[k] += scale
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(rounds):
        order = sorted(range(len(points)), key=lambda k: values[k])
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centre = [sum(p[i] for p in points[:-1]) / (len(points) - 1) for i in range(len(start))]
        worst = points[-1]
        reflected = [2 * c - w for c, w in zip(centre, worst)]
        value = cost(reflected)
        if value < values[0]:
            expanded = [3 * c - 2 * w for c, w in zip(centre, worst)]
            expanded_value = cost(expanded)
            if expanded_value < value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [0.5 * (c + w) for c, w in zip(centre, worst)]
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                best = points[0]
                points = [best] + [[0.5 * (b + p) for b, p in zip(best, point)]
                                   for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=lambda k: values[k])
    return points[best], values[best]


def fit_preamp_dynamics(rows):
    """Zero, pole and lag that carry the well step into the outa current."""
    times = [row[0] for row in rows]
    current = [row[1] for row in rows]
    well = [row[2] for row in rows]
    step = 0.1e-9
    edges = []
    for start in KICK_EDGES:
        before = interpolate(times, current, start - 1e-9)
        after = interpolate(times, current, start + KICK_SETTLED)
        well_before = interpolate(times, well, start - 1e-9)
        well_after = interpolate(times, well, start + KICK_SETTLED)
        if abs(after - before) < 1e-9 or abs(well_after - well_before) < 1e-3:
            raise BenchError("the preamp step moved no current")
        samples = [start - 2e-9 + k * step for k in range(int(62e-9 / step))]
        drive = [(interpolate(times, well, t) - well_before) / (well_after - well_before)
                 for t in samples]
        response = [(interpolate(times, current, t) - before) / (after - before) for t in samples]
        edges.append((drive, response))

    def cost(point):
        if min(point) < 0.05e-9 or max(point) > 100e-9:
            return 1e9
        total = 0.0
        for drive, response in edges:
            model = lead_lag(drive, step, *point)
            total += sum((m - r) ** 2 for m, r in zip(model, response))
        return total

    best, _ = simplex(cost, [8e-9, 3e-9, 3e-9], [2e-9, 1e-9, 1e-9])
    return best


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def grid_parameters(folder):
    """Well transconductance and mirror gm at each supply and temperature.

    Each grid file holds the input at its trip and 10 mV either side, with
    the gates steered by -40, 0 and 40 uA. The mirror devices carry the
    tail current at balance, a quarter of the span between the steering
    limits.
    """
    folder = pathlib.Path(folder)
    params = {}
    for supply, supply_name, _ in GRID_VDD:
        for celsius, celsius_name, _ in GRID_TEMP:
            name = f"{supply_name}_{celsius_name}"
            path = folder / f"model_grid_{supply}_{celsius}.txt"
            rows = columns(path, 2)
            if len(rows) != 9:
                raise BenchError(f"{path} holds {len(rows)} rows, not 9")
            if any(rows[k][0] != rows[k % 3][0] for k in range(3, 9)) or rows[0][0] >= rows[2][0]:
                raise BenchError(f"{path} is not three input sweeps")
            centre = rows[3:6]
            well_gain = slope([row[2] for row in centre], [row[1] for row in centre])
            if well_gain <= 0.0:
                raise BenchError(f"the preamp gain at {name} is not positive")
            tail = abs(rows[7][1] - rows[1][1]) / 4
            if tail <= 0.0:
                raise BenchError(f"the steering at {name} moved no current")
            params[f"well_gain_{name}_s"] = well_gain
            for kind in ("nmos", "pmos"):
                diode = columns(folder / f"model_{kind}_{celsius}.txt", 1)
                params[f"{kind}_gm_{name}_s"] = diode_gm(diode, tail)
    return params


def diode_gm(rows, current):
    """gm of a diode sweep (current, voltage) at the point nearest current."""
    currents = [row[0] for row in rows]
    volts = [row[1] for row in rows]
    if not currents[1] <= current <= currents[-2]:
        raise BenchError(f"{current * 1e6:.3g} uA is outside the diode sweep")
    k = min(range(1, len(rows) - 1), key=lambda index: abs(currents[index] - current))
    if volts[k + 1] == volts[k - 1]:
        raise BenchError("the diode sweep does not move")
    return abs((currents[k + 1] - currents[k - 1]) / (volts[k + 1] - volts[k - 1]))


def parameters(folder, corner_vdd, corner_temp):
    folder = pathlib.Path(folder)
    params = {}
    report = {}

    # trips
    trips = figures(folder / "model_trips.log")

    def trip(label):
        return need(trips, f"trip_{label}", folder / "model_trips.log")

    params["trip_mid_v"] = trip("bit5")
    for bit in range(6):
        params[f"weight_bit{bit}_v"] = trip(f"bit{bit}") - trip("code0")
    params["weight_test_v"] = trip("test") - trip("bit5")
    reference_mid = trip("c32_v1v2_t27")
    reference_span = trip("c0_v1v2_t27") - reference_mid
    if abs(reference_span) < 1e-3:
        raise BenchError("the trim code does not move the trip")
    for supply, supply_name, _ in GRID_VDD:
        for celsius, celsius_name, _ in GRID_TEMP:
            name = f"{supply_name}_{celsius_name}"
            middle = trip(f"c32_{supply}_{celsius}")
            params[f"trip_shift_{name}_v"] = middle - reference_mid
            params[f"weight_scale_{name}"] = (trip(f"c0_{supply}_{celsius}") - middle) / reference_span

    # The model scales a width by the trim weight at its supply and
    # temperature and adds its own buffer width, so the measured width is
    # taken less the width at 00 and divided by the weight at this corner.
    key = [(volts, degrees) for volts, degrees in HYST_WIDTHS_V
           if abs(volts - corner_vdd) < 1e-6 and abs(degrees - corner_temp) < 1e-6]
    if len(key) != 1 or key[0] not in ENABLE_WAKE_S:
        raise BenchError(f"no hysteresis widths at ({corner_vdd} V, {corner_temp} C)")
    grid = [f"{supply_name}_{celsius_name}" for _, supply_name, volts in GRID_VDD
            for _, celsius_name, degrees in GRID_TEMP
            if abs(volts - corner_vdd) < 1e-6 and abs(degrees - corner_temp) < 1e-6]
    scale = params[f"weight_scale_{grid[0]}"]
    widths = HYST_WIDTHS_V[key[0]]
    for setting, width in zip(HYST_SETTINGS, widths[1:]):
        params[f"hyst_width_{setting}_v"] = (width - widths[0]) / scale
    params["enable_wake_s"] = ENABLE_WAKE_S[key[0]]

    corner = [f"{supply}_{celsius}" for supply, _, volts in GRID_VDD
              for celsius, _, degrees in GRID_TEMP
              if abs(volts - corner_vdd) < 1e-6 and abs(degrees - corner_temp) < 1e-6]
    if len(corner) != 1:
        raise BenchError(f"the corner ({corner_vdd} V, {corner_temp} C) is not on the grid")
    corner_trip = trip(f"c32_{corner[0]}")
    report["model_trip_mv"] = 1e3 * corner_trip

    # preamp
    preamp = figures(folder / "model_preamp.log")
    gain = columns(folder / "model_gain.txt", 2)
    params["preamp_gain_s"] = slope([row[2] for row in gain], [row[1] for row in gain])
    if params["preamp_gain_s"] <= 0.0:
        raise BenchError("the preamp gain is not positive")
    steer = columns(folder / "model_steer.txt", 2)
    params["preamp_source_limit_a"] = max(row[1] for row in steer)
    params["preamp_sink_limit_a"] = -min(row[1] for row in steer)
    centre = [row for row in steer if abs(row[0]) <= 2.5e-6]
    gate_gain = slope([row[2] for row in centre], [row[1] for row in centre])
    params["pair_gm_over_gmb"] = abs(gate_gain) / params["preamp_gain_s"]
    params["source_resistance_ohm"] = SOURCE_OHM
    params["well_table_first_v"] = WELL_FIRST
    params["well_table_step_v"] = WELL_STEP
    params["well_table_points"] = WELL_POINTS
    for k in range(WELL_POINTS):
        tau = need(preamp, f"well_tau_ns_{k}", folder / "model_preamp.log") * 1e-9
        if tau <= 0.0:
            raise BenchError(f"the well time constant {k} is not positive")
        params[f"well_capacitance_f_{k}"] = tau / SOURCE_OHM
    zero, pole, lag = fit_preamp_dynamics(columns(folder / "model_step_current.txt", 2))
    params["preamp_zero_s"] = zero
    params["preamp_pole_s"] = pole
    params["preamp_lag_s"] = lag

    # outa table, at the trip input
    outa = columns(folder / "model_outa_table.txt", 1)
    if len(outa) != POINTS:
        raise BenchError(f"the outa table has {len(outa)} points, not {POINTS}")
    params["outa_table_first_v"] = outa[0][0]
    params["outa_table_step_v"] = (outa[-1][0] - outa[0][0]) / (len(outa) - 1)
    params["outa_table_points"] = len(outa)
    for k, row in enumerate(outa):
        params[f"outa_current_a_{k}"] = row[1]

    # capacitances of outa and out2 against out2
    stage2 = figures(folder / "model_stage2.log")
    for k in range(LEVELS):
        for name in ("outa", "forward", "reverse", "out2"):
            value = need(stage2, f"{name}_ff_{k}", folder / "model_stage2.log") * 1e-15
            params[f"{name}_capacitance_f_{k}"] = value
        if min(params[f"outa_capacitance_f_{k}"], params[f"out2_capacitance_f_{k}"]) <= 0.0:
            raise BenchError(f"a node capacitance at out2 level {k} is not positive")

    # stage 2 table, u inner and out2 outer
    grid = columns(folder / "model_stage2_table.txt", 1)
    if len(grid) != POINTS * LEVELS:
        raise BenchError(f"the stage 2 table has {len(grid)} points, not {POINTS * LEVELS}")
    params["stage2_table_first_v"] = grid[0][0]
    params["stage2_table_step_v"] = (grid[POINTS - 1][0] - grid[0][0]) / (POINTS - 1)
    params["stage2_table_points"] = POINTS
    params["stage2_out_first_v"] = 0.0
    params["stage2_out_step_v"] = corner_vdd / (LEVELS - 1)
    params["stage2_out_points"] = LEVELS
    for level in range(LEVELS):
        for k in range(POINTS):
            params[f"stage2_current_a_{level}_{k}"] = grid[level * POINTS + k][1]

    # buffer thresholds, and the node x inside it
    thresholds = figures(folder / "model_buffer.log")
    params["buffer_up_v"] = need(thresholds, "buffer_up_v", folder / "model_buffer.log")
    params["buffer_down_v"] = need(thresholds, "buffer_down_v", folder / "model_buffer.log")
    if not 0.0 < params["buffer_down_v"] <= params["buffer_up_v"] < corner_vdd:
        raise BenchError("the buffer thresholds are out of order")
    table = columns(folder / "model_buffer_table.txt", 1)
    if len(table) != BUFFER_LEVELS * LEVELS:
        raise BenchError(f"the buffer table has {len(table)} points, not {BUFFER_LEVELS * LEVELS}")
    params["buffer_node_step_v"] = corner_vdd / (LEVELS - 1)
    params["buffer_node_points"] = LEVELS
    params["buffer_out2_step_v"] = corner_vdd / (BUFFER_LEVELS - 1)
    params["buffer_out2_points"] = BUFFER_LEVELS
    for level in range(LEVELS):
        for k in range(BUFFER_LEVELS):
            params[f"buffer_current_a_{level}_{k}"] = table[level * BUFFER_LEVELS + k][1]

    # A node that the buffer does not have floats and carries no current, so
    # the pull-up at x = 0 and the pull-down at x = vdd are checked.
    if not (params["buffer_current_a_0_0"] > 0.0
            and params[f"buffer_current_a_{LEVELS - 1}_{BUFFER_LEVELS - 1}"] < 0.0):
        raise BenchError("the buffer table does not pull x towards its rest")
    for k in range(LEVELS):
        value = need(thresholds, f"node_ff_{k}", folder / "model_buffer.log") * 1e-15
        if value <= 0.0:
            raise BenchError(f"the capacitance of x at level {k} is not positive")
        params[f"buffer_capacitance_f_{k}"] = value

    # Delay from x through mid-rail to OUT through mid-rail. The first edge
    # of the drive deck takes OUT up, the second down.
    drive = columns(folder / "model_drive.txt", 4)
    times = [row[0] for row in drive]
    output = [row[2] for row in drive]
    node = [row[4] for row in drive]
    half = corner_vdd / 2
    for start, name in zip(DRIVE_EDGES, ("buffer_rise_s", "buffer_fall_s")):
        params[name] = max(crossing(times, output, half, start) - crossing(times, node, half, start), 0.0)

    # test mode
    params["test_feedthrough"] = need(figures(folder / "model_switch.log"), "switch_feedthrough",
                                      folder / "model_switch.log")

    # supply edge
    supply = columns(folder / "model_supply.txt", 1)
    times = [row[0] for row in supply]
    swing = [row[1] for row in supply]
    final = interpolate(times, swing, times[-1])
    after = [(t, u) for t, u in zip(times, swing) if t >= SUPPLY_EDGE]
    peak_time, peak = max(after, key=lambda item: abs(item[1] - final))
    zero_index = min(range(len(outa)), key=lambda k: abs(outa[k][0]))
    outa_slope = slope([row[0] for row in outa[zero_index - 2:zero_index + 3]],
                       [row[1] for row in outa[zero_index - 2:zero_index + 3]])
    gain_to_outa = params["preamp_gain_s"] / -outa_slope
    params["ripple_step_v_per_v"] = -(peak - final) / (gain_to_outa * 0.05)
    decay = None
    for t, u in after:
        if t > peak_time and abs(u - final) <= abs(peak - final) / math.e:
            decay = t - peak_time
            break
    if decay is None or decay <= 0.0:
        raise BenchError("the supply edge does not decay")
    params["ripple_decay_s"] = decay
    report["preamp_gain_to_outa"] = gain_to_outa

    report["tail_ua"] = (params["preamp_source_limit_a"] + params["preamp_sink_limit_a"]) / 4 * 1e6

    params.update(grid_parameters(folder))

    params["time_step_s"] = 0.05e-9
    return params, report, corner_trip


def write_parameters(params, path):
    lines = [f"{name} {value:.9g}" for name, value in params.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(transistor_log, model_log):
    transistors = figures(transistor_log)
    model = figures(model_log)
    lines, worst, where = [], None, None
    for overdrive in OVERDRIVES:
        for edge in ("rise", "fall"):
            name = f"{edge}_{overdrive}mv_ns"
            reference = need(transistors, f"tran_{name}", transistor_log)
            value = need(model, f"model_{name}", model_log)
            if reference <= 0.0:
                raise BenchError(f"tran_{name} is not positive")
            error = 100.0 * abs(value - reference) / reference
            lines.append(f"tran_{name} = {reference:.4g}")
            lines.append(f"model_{name} = {value:.4g}")
            if worst is None or error > worst:
                worst, where = error, (overdrive, edge)
    lines.append(f"delay_error_worst_overdrive_mv = {where[0]}")
    lines.append(f"delay_error_worst_rising = {1 if where[1] == 'rise' else 0}")
    lines.append(f"delay_error_pct = {worst:.4g}")
    return lines


def main(arguments):
    try:
        if len(arguments) == 5 and arguments[0] == "params":
            params, report, corner_trip = parameters(arguments[1], float(arguments[3]),
                                                     float(arguments[4]))
            write_parameters(params, arguments[2])
            for name, value in report.items():
                print(f"{name} = {value:.6g}")
            print(f"model_preamp_gain_us = {params['preamp_gain_s'] * 1e6:.6g}")
            # at no input difference, and at out2 mid-rail
            well = (WELL_POINTS - 1) // 2
            level = (LEVELS - 1) // 2
            print(f"model_well_ff = {params[f'well_capacitance_f_{well}'] * 1e15:.6g}")
            for name in ("outa", "out2", "forward", "reverse"):
                print(f"model_{name}_ff = {params[f'{name}_capacitance_f_{level}'] * 1e15:.6g}")
            print(f"model_gm_over_gmb = {params['pair_gm_over_gmb']:.6g}")
            print(f"model_zero_ns = {params['preamp_zero_s'] * 1e9:.6g}")
            print(f"model_pole_ns = {params['preamp_pole_s'] * 1e9:.6g}")
            print(f"model_lag_ns = {params['preamp_lag_s'] * 1e9:.6g}")
            print(f"model_buffer_rise_ns = {params['buffer_rise_s'] * 1e9:.6g}")
            print(f"model_buffer_fall_ns = {params['buffer_fall_s'] * 1e9:.6g}")
            print(f"model_buffer_up_v = {params['buffer_up_v']:.6g}")
            print(f"model_buffer_down_v = {params['buffer_down_v']:.6g}")
            print(f"model_test_feedthrough = {params['test_feedthrough']:.6g}")
            print(f"model_ripple_mv_per_v = {params['ripple_step_v_per_v'] * 1e3:.6g}")
            for bit in range(6):
                print(f"model_weight_bit{bit}_mv = {params[f'weight_bit{bit}_v'] * 1e3:.6g}")
            print(f"model_weight_test_mv = {params['weight_test_v'] * 1e3:.6g}")
        elif len(arguments) == 3 and arguments[0] == "compare":
            print("\n".join(compare(arguments[1], arguments[2])))
        else:
            raise BenchError("usage: model.py params FOLDER FILE VDD TEMP | compare TRAN MODEL")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
