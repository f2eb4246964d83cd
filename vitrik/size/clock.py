import re
from pathlib import Path

from vitrik import cells, corners, gap, ngspice

LOAD_WIDTH = 0.42
MOST_FINGER = 5.0
STEP_VOLTS = 0.01
CAPACITOR_WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)
LOGIC = {"wn": 0.42, "wp": 0.84}
DELAY = {"l": 2.0, "wn": 0.42, "wp": 0.84, "cap_l": 2.0}
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


SWITCH_LIMITS = {"switch_in": "input_switch_resistance", "switch_out": "output_switch_resistance"}
FIRST_GUESS = {"pulldown": 2.0, "load": LOAD_WIDTH, "switch_in": 8.0, "switch_out": 1.0}


def unit_deck(corner, spec, widths):
    vdd, vddl = corner.vdd, corner.params["vddl"]
    common = spec.value("operating.input_common_mode")
    shifter_l = round(spec.value("clock_driver.shifter_length") * 1e6, 3)
    switch_l = round(spec.value("clock_driver.switch_length") * 1e6, 3)
    switches = []
    for name in ("switch_in", "switch_out"):
        wp = widths[name]
        switches.append(f"""vsense_{name} b b_{name} 0
x{name}_n b_{name} vdd a 0 sky130_fd_pr__nfet_g5v0d10v5 w={cells.snap_up(2 * wp)} l={switch_l}
x{name}_p b_{name} 0 a vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={switch_l}""")
    return f"""* shifter currents and switch conductance at {corner.name}
{ngspice.corner_header(corner)}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vmid mid 0 {vdd / 2}

* pull-down on at vddl from a full drain, load fully on at half the supply
vpulldown vdd pulldown 0
xpulldown pulldown vddl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={widths["pulldown"]} l={shifter_l}
vload load mid 0
xload load 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={widths["load"]} l={shifter_l}

* transmission gates with nmos twice the pmos width
va a 0 {common}
vb b 0 {common + STEP_VOLTS}
{chr(10).join(switches)}

.control
op
let pulldown = abs(i(vpulldown)) / {widths["pulldown"]}
let load = abs(i(vload)) / {widths["load"]}
let conductance_in = abs(i(vsense_switch_in)) / {STEP_VOLTS} / {widths["switch_in"]}
let conductance_out = abs(i(vsense_switch_out)) / {STEP_VOLTS} / {widths["switch_out"]}
print pulldown
print load
print conductance_in
print conductance_out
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


def unit_figures(spec, corner_list, widths, folder):
    runs = [ngspice.Run(corner.name, unit_deck(corner, spec, widths), Path(folder) / corner.name)
            for corner in corner_list]
    folders = ngspice.simulate_all(runs)
    figures = {}
    for corner in corner_list:
        values = printed(folders[corner.name])
        missing = {"pulldown", "load", "conductance_in", "conductance_out"} - values.keys()
        if missing:
            raise ngspice.SimulationError(f"{corner.name}: no {', '.join(sorted(missing))} in the log")
        figures[corner.name] = values
    return figures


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
    widths = dict(FIRST_GUESS)

    # second pass at the first pass's widths, since the per-width figures move with the width bin
    for attempt in ("first", "second"):
        figures = unit_figures(spec, corner_list, widths, Path(build) / "size" / attempt)
        shifter = size_shifter(spec, figures, names)
        switch_in = size_switch(spec, figures, names, "switch_in")
        switch_out = size_switch(spec, figures, names, "switch_out")
        widths = {"pulldown": shifter["wn"], "load": shifter["wp"],
                  "switch_in": switch_in["wp"], "switch_out": switch_out["wp"]}
    return figures, shifter, switch_in, switch_out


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
    chopper_period = 2 * clock_period
    stop = chopper_period * (handovers / 2 + 0.25)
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


def size_delay(spec, corner, shifter, switch_in, switch_out, build):
    length = round(spec.value("clock_driver.logic_length") * 1e6, 3)
    logic = dict(LOGIC, l=length)
    runs, described = [], {}
    for width in CAPACITOR_WIDTHS:
        delay = dict(DELAY, cap_w=width)
        described[width] = block(logic, delay, shifter, switch_in, switch_out)
        name = f"cap_{width:g}"
        runs.append(ngspice.Run(name, driver_deck(spec, corner, described[width], 4),
                                Path(build) / "size" / "delay" / name))
    folders = ngspice.simulate_all(runs)
    gaps = {}
    for width, run in zip(CAPACITOR_WIDTHS, runs):
        columns = gap.read_wrdata(Path(folders[run.name]) / "clock_gates.txt")
        result = gap.measure(columns.pop("time"), columns, corner.vdd, expected=4)
        missing = result.missing_lines()
        if missing:
            raise ngspice.SimulationError(f"{run.name}: at {corner.name} {'; '.join(missing)}")
        gaps[width] = round(float(result.gap) * 1e9, 3)
    target = spec.value("clock_driver.gap_target") * 1e9
    width = min(CAPACITOR_WIDTHS, key=lambda item: (abs(gaps[item] - target), item))
    return logic, dict(DELAY, cap_w=width), {f"{item:g}": gaps[item] for item in CAPACITOR_WIDTHS}


def size(spec, build="build"):
    corner_list = corners.load(spec.limits)
    figures, shifter, switch_in, switch_out = size_devices(spec, corner_list, build)
    size_buffers(shifter, switch_in, switch_out)
    typical = next(corner for corner in corner_list if corner.name == "tt")
    logic, delay, gaps = size_delay(spec, typical, shifter, switch_in, switch_out, build)
    return {
        "shifter": shifter, "switch_in": switch_in, "switch_out": switch_out,
        "logic": logic, "delay": dict(delay, gap_ns_at_tt=gaps),
        "units": figures,
    }


def describe(sized):
    return block(sized["logic"], sized["delay"], sized["shifter"], sized["switch_in"], sized["switch_out"])
