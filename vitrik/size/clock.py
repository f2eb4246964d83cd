import re
from pathlib import Path

import numpy as np

from vitrik import cells, corners, gap, ngspice

LOAD_WIDTH = 0.42
MOST_FINGER = 5.0
STEP_VOLTS = 0.01
CAPACITOR_BRACKET = (2.0, 5.0)
CAPACITOR_STEP = 0.25
LEAST_WIDTH = 0.42
HANDOVERS = 2
LOGIC = {"wn": 0.42, "wp": 0.84}
DELAY = {"l": 2.0, "wn": 0.42, "wp": 0.84, "cap_l": 2.0}
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SWITCH_LIMITS = {"switch_in": "input_switch_resistance", "switch_out": "output_switch_resistance"}
FIRST_GUESS = {"pulldown": 2.0, "load": LOAD_WIDTH, "switch_in": 8.0, "switch_out": 1.0}
PULLDOWN_WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0)
SWITCH_WIDTHS = (0.42, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 14.0, 20.0)
ROUNDS = 6


def label(width):
    return f"{width:g}".replace(".", "p")


def unit_deck(corner, spec):
    vdd, vddl = corner.vdd, corner.params["vddl"]
    common = spec.value("operating.input_common_mode")
    shifter_l = round(spec.value("clock_driver.shifter_length") * 1e6, 3)
    switch_l = round(spec.value("clock_driver.switch_length") * 1e6, 3)
    lines, prints = [], ["let load = abs(i(vload)) / " + str(LOAD_WIDTH), "print load"]
    for width in PULLDOWN_WIDTHS:
        name = label(width)
        lines += [f"vpulldown_{name} vdd pulldown_{name} 0",
                  f"xpulldown_{name} pulldown_{name} vddl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={shifter_l}"]
        prints += [f"let pulldown_{name} = abs(i(vpulldown_{name})) / {width}", f"print pulldown_{name}"]
    for width in SWITCH_WIDTHS:
        name = label(width)
        lines += [f"vsense_{name} b b_{name} 0",
                  f"xswitch_{name}_n b_{name} vdd a 0 sky130_fd_pr__nfet_g5v0d10v5 w={cells.snap_up(2 * width)} l={switch_l}",
                  f"xswitch_{name}_p b_{name} 0 a vdd sky130_fd_pr__pfet_g5v0d10v5 w={width} l={switch_l}"]
        prints += [f"let conductance_{name} = abs(i(vsense_{name})) / {STEP_VOLTS} / {width}",
                   f"print conductance_{name}"]
    body = "\n".join(lines)
    control = "\n".join(prints)
    return f"""* shifter currents and switch conductance at {corner.name}
{ngspice.corner_header(corner)}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vmid mid 0 {vdd / 2}
va a 0 {common}
vb b 0 {common + STEP_VOLTS}

* pull-downs on at vddl from a full drain, load fully on at half the supply
* transmission gates with nmos twice the pmos width, 10 mV across
vload load mid 0
xload load 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={LOAD_WIDTH} l={shifter_l}
{body}

.control
op
{control}
quit
.endc
.end
"""


def printed(folder):
    values = {}
    for line in ngspice.check_log(Path(folder) / "run.log").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = ngspice.finite(float(match.group(2)), f"{folder}: {match.group(1)}")
    return values


def unit_tables(spec, corner_list, folder):
    runs = [ngspice.Run(corner.name, unit_deck(corner, spec), Path(folder) / corner.name)
            for corner in corner_list]
    folders = ngspice.simulate_all(runs)
    tables = {}
    for corner in corner_list:
        values = printed(folders[corner.name])
        wanted = ["load"] + [f"pulldown_{label(width)}" for width in PULLDOWN_WIDTHS]
        wanted += [f"conductance_{label(width)}" for width in SWITCH_WIDTHS]
        missing = [name for name in wanted if name not in values]
        if missing:
            raise ngspice.SimulationError(f"{corner.name}: no {', '.join(missing)} in the log")
        tables[corner.name] = {
            "load": values["load"],
            "pulldown": [values[f"pulldown_{label(width)}"] for width in PULLDOWN_WIDTHS],
            "conductance": [values[f"conductance_{label(width)}"] for width in SWITCH_WIDTHS],
        }
    return tables


def interpolate(widths, values, width, what):
    if not widths[0] <= width <= widths[-1]:
        raise ngspice.SimulationError(f"{what} width {width} um lies outside the simulated {widths[0]} to {widths[-1]} um")
    return float(np.interp(width, widths, values))


def at_widths(tables, widths):
    return {name: {
        "pulldown": interpolate(PULLDOWN_WIDTHS, table["pulldown"], widths["pulldown"], "pull-down"),
        "load": table["load"],
        "conductance_in": interpolate(SWITCH_WIDTHS, table["conductance"], widths["switch_in"], "input switch"),
        "conductance_out": interpolate(SWITCH_WIDTHS, table["conductance"], widths["switch_out"], "output switch"),
    } for name, table in tables.items()}


def size_shifter(spec, figures, names):
    ratio_per_width = {name: figures[name]["pulldown"] / figures[name]["load"] for name in names}
    target = spec.value("clock_driver.shifter_ratio")
    least = corners.worst(ratio_per_width, "smallest", names)
    pulldown_width = cells.snap_up(target * LOAD_WIDTH / least.value)
    ratio = {name: ratio_per_width[name] * pulldown_width / LOAD_WIDTH for name in names}
    held = corners.holds(ratio, "smallest", target, names)
    return {
        "wn": pulldown_width, "wp": LOAD_WIDTH, "finger": MOST_FINGER,
        "l": round(spec.value("clock_driver.shifter_length") * 1e6, 3),
        "logic_l": round(spec.value("clock_driver.logic_length") * 1e6, 3),
        "ratio_per_width": ratio_per_width, "ratio": ratio,
        "worst_corner": held.corner, "worst_ratio": held.value,
        "best_corner": corners.worst(ratio_per_width, "largest", names).corner,
    }


def size_switch(spec, figures, names, key):
    limit = spec.value(f"clock_driver.{SWITCH_LIMITS[key]}")
    unit_resistance = {name: 1 / figures[name][f"conductance_{key.removeprefix('switch_')}"] for name in names}
    highest = corners.worst(unit_resistance, "largest", names)
    wp = cells.snap_up(highest.value / limit)
    resistance = {name: unit_resistance[name] / wp for name in names}
    held = corners.holds(resistance, "largest", limit, names)
    return {
        "wn": cells.snap_up(2 * wp), "wp": wp, "finger": MOST_FINGER,
        "l": round(spec.value("clock_driver.switch_length") * 1e6, 3),
        "resistance": resistance, "worst_corner": held.corner, "worst_resistance": held.value,
    }


def size_devices(spec, corner_list, build):
    names = [corner.name for corner in corner_list]
    tables = unit_tables(spec, corner_list, Path(build) / "size" / "units")

    # the per-width figures move with the width bin, so size again at the widths just found
    widths = dict(FIRST_GUESS)
    for _ in range(ROUNDS):
        figures = at_widths(tables, widths)
        shifter = size_shifter(spec, figures, names)
        switch_in = size_switch(spec, figures, names, "switch_in")
        switch_out = size_switch(spec, figures, names, "switch_out")
        found = {"pulldown": shifter["wn"], "load": shifter["wp"],
                 "switch_in": switch_in["wp"], "switch_out": switch_out["wp"]}
        if found == widths:
            return figures, shifter, switch_in, switch_out
        widths = found
    raise ngspice.SimulationError(f"switch and shifter widths did not settle in {ROUNDS} rounds: {widths}")


def size_buffers(shifter, switch_in, switch_out):
    nmos_gates = 2 * (switch_in["wn"] + switch_out["wn"])
    pmos_gates = 2 * (switch_in["wp"] + switch_out["wp"])
    last = max(1.0, cells.snap_up(nmos_gates / 12))
    first = max(0.5, cells.snap_up((pmos_gates + 3 * last) / 12))
    shifter["buffer"] = {"wn1": first, "wp1": cells.snap_up(2 * first),
                         "wn2": last, "wp2": cells.snap_up(2 * last)}


def block(logic, delay, shifter, switch_in, switch_out):
    return [cells.clkgen(logic, delay), cells.levelshift(shifter),
            cells.chopper("chopper_in", switch_in), cells.chopper("chopper_out", switch_out)]


def driver_deck(spec, corner, described, handovers):
    clock_period = 1 / spec.value("operating.clock_frequency")
    stop = clock_period * (handovers - 0.5)
    vddl = corner.params["vddl"]
    common = spec.value("operating.input_common_mode")
    subckts = "\n\n".join(cells.spice_subckt(cell) for cell in described)
    return f"""* clock driver at {corner.name}
{ngspice.corner_header(corner)}
.option trtol=1
{subckts}

vdd vdd 0 {corner.vdd}
vddl vddl 0 {vddl}
vclk clk 0 pulse(0 {vddl} {clock_period / 4} 1n 1n {clock_period / 2 - 1e-9} {clock_period})
xclkgen vddl 0 clk phase1 phase2 clkgen
.nodeset v(xclkgen.select1)=0 v(xclkgen.select2)={vddl}
xshift1 vdd vddl 0 phase1 phi1 phi1b levelshift
xshift2 vdd vddl 0 phase2 phi2 phi2b levelshift
vcommon common 0 {common}
xin vdd 0 common common input_p input_n phi1 phi1b phi2 phi2b chopper_in
xout vdd 0 common common output_p output_n phi1 phi1b phi2 phi2b chopper_out
cout_p output_p 0 {spec.value("operating.load_capacitance")}
cout_n output_n 0 {spec.value("operating.load_capacitance")}

.control
tran 50n {stop}
set wr_singlescale
set wr_vecnames
wrdata clock_gates.txt v(phi1) v(phi1b) v(phi2) v(phi2b)
quit
.endc
.end
"""


def delay_gaps(spec, corner, widths, switches, folder):
    shifter, switch_in, switch_out = switches
    logic = dict(LOGIC, l=round(spec.value("clock_driver.logic_length") * 1e6, 3))
    runs = []
    for width in widths:
        described = block(logic, dict(DELAY, cap_w=width), shifter, switch_in, switch_out)
        name = f"cap_{label(width)}"
        runs.append(ngspice.Run(name, driver_deck(spec, corner, described, HANDOVERS), Path(folder) / name))
    folders = ngspice.simulate_all(runs)
    gaps = {}
    for width, run in zip(widths, runs):
        columns, _ = gap.read_wrdata(Path(folders[run.name]) / "clock_gates.txt")
        result = gap.measure(columns.pop("time"), columns, corner.vdd, expected=HANDOVERS)
        missing = result.missing_lines()
        if missing:
            raise ngspice.SimulationError(f"{run.name}: at {corner.name} {'; '.join(missing)}")
        gaps[width] = round(float(result.gap) * 1e9, 3)
    return logic, gaps


def size_delay(spec, corner, switches, build):
    # the gap grows almost linearly with the capacitor width, so two runs bracket it and a third checks
    low, high = CAPACITOR_BRACKET
    logic, gaps = delay_gaps(spec, corner, CAPACITOR_BRACKET, switches, Path(build) / "size" / "delay")
    slope = (gaps[high] - gaps[low]) / (high - low)
    if slope <= 0:
        raise ngspice.SimulationError(f"the gap at {corner.name} does not grow with the delay capacitor: {gaps}")
    target = spec.value("clock_driver.gap_target") * 1e9
    width = round((low + (target - gaps[low]) / slope) / CAPACITOR_STEP) * CAPACITOR_STEP
    width = min(max(width, LEAST_WIDTH), 2 * high)
    _, checked = delay_gaps(spec, corner, (width,), switches, Path(build) / "size" / "delay")
    gaps.update(checked)
    return logic, dict(DELAY, cap_w=width), {f"{item:g}": gaps[item] for item in sorted(gaps)}


def size(spec, build="build"):
    corner_list = corners.load(spec.limits)
    figures, shifter, switch_in, switch_out = size_devices(spec, corner_list, build)
    size_buffers(shifter, switch_in, switch_out)
    typical = next((corner for corner in corner_list if corner.name == "tt"), None)
    if typical is None:
        raise corners.CornerError(f"{spec.limits}: no corner tt to size the non-overlap delay at")
    logic, delay, gaps = size_delay(spec, typical, (shifter, switch_in, switch_out), build)
    return {
        "shifter": shifter, "switch_in": switch_in, "switch_out": switch_out,
        "logic": logic, "delay": dict(delay, gap_ns_at_tt=gaps),
        "units": figures,
    }


def describe(sized):
    return block(sized["logic"], sized["delay"], sized["shifter"], sized["switch_in"], sized["switch_out"])
