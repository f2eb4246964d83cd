import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vitrik import corners, flicker, noise, tables
from vitrik.size import area

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
ODD_HARMONICS = 99
STACK_TOP_VDS = 1.5
SOLVE_ROUNDS = 40
VOLTAGE_TOLERANCE = 1e-4
RESISTOR = {"type": "res_xhigh_po_1p41", "w": 1.41}
# the kit's res_xhigh_po card: sheet resistance by res corner, width and head resistance
SHEET = {"nominal": 2000.0, "low": 1700.0, "high": 2300.0}
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
HEAD = 188.2
MIM = {"type": "cap_mim_m3_1"}
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
# Magic's generator draws a MIM unit of at most 30 um on a side
MIM_SIDE_MOST = 30.0
# n-well and wiring at each X, as the plan's step runs took it; the extracted layout holds less
WELL_ALLOWANCE = 400e-15
# Magic's n-well area capacitance, and the generator's well around a thick pfet (um)
WELL_DENSITY = 120e-18
WELL_SIDE = 1.0
WELL_END = 1.31
DIFFUSION_STRIPE = 0.29
CHECK_FREQUENCIES = (("100 Hz", 100.0), ("1 kHz", 1e3), ("20 kHz", 20e3))
WHITE_HARMONIC = 5
# crossover of the common-mode follower loop at a quarter of the pole at X
COMPENSATION_SPAN = 4
COMPENSATION_STEP = 0.5e-12
# common-mode feedback crossover at most half its pole at the steered gates
CMFB_SPAN = 0.5
# the steered part at most a quarter of the tail away from the pair's balance, for range under mismatch
CMFB_IMBALANCE = 0.25
# source units above the replica stack, twice its current so that they sit in triode
REPLICA_SOURCE_UNITS = 2


class SizingError(RuntimeError):
    pass


# the plan's starting point, with every width drawn from fingers the device tables cover
STARTING_POINT = {
    "reference_stack": 6,
    "diode_units": 2,
    "sink_unit": {"w": 3.0, "l": 20.0},
    "source_unit": {"w": 3.0, "l": 20.0},
    "input": {"w": 600.0, "l": 2.0},
    "cascode": {"w": 3.0, "l": 20.0},
    "shunt": {"w": 50.0, "l": 4.0},
    "output_ratio": 0.5,
    "rs": 3640.0,
    # four units in parallel, so RL takes about 2x13 units of 9.8 um: long enough that the heads take under
    # 2 % of a unit, and few enough that the chopped benches stay within their time
    "rs_parallel": 4,
    # counted from the target gain, then centred on the chopped gain by judge
    "rl_series": None,
    # the narrowest device, so the divider stays under 0.5 uA; it is symmetric, so its width bin does not move vref
    "divider": {"w": 0.42, "l": 20.0},
    "cmfb": {"pair": {"w": 20.0, "l": 2.0}, "tail_units": 4, "load": {"w": 3.0, "l": 4.0}, "load_units": 3,
             "steer_units": 3},
}

UNITS = ({"w": 3.0, "l": 20.0}, {"w": 4.0, "l": 20.0}, {"w": 3.0, "l": 12.0})
SEARCH = {
    "reference_stack": (4, 5, 6, 7),
    "diode_units": (2, 4),
    # sink and source units move together, because the longer of their rows sets the width of the cell
    ("sink_unit", "source_unit"): tuple(itertools.product(UNITS, UNITS)),
    "input": ({"w": 300.0, "l": 1.0}, {"w": 400.0, "l": 1.0}, {"w": 600.0, "l": 1.0}, {"w": 600.0, "l": 2.0},
              {"w": 800.0, "l": 2.0}),
    "shunt": ({"w": 25.0, "l": 4.0}, {"w": 50.0, "l": 4.0}, {"w": 100.0, "l": 4.0}, {"w": 50.0, "l": 2.0}),
    "output_ratio": (0.5, 1.0),
    "rs": (2500.0, 3640.0, 5000.0),
    "cmfb": (
        {"pair": {"w": 20.0, "l": 2.0}, "tail_units": 4, "load": {"w": 3.0, "l": 4.0}, "load_units": 3, "steer_units": 3},
        {"pair": {"w": 20.0, "l": 2.0}, "tail_units": 2, "load": {"w": 3.0, "l": 4.0}, "load_units": 2, "steer_units": 3},
    ),
}
ROUNDS = 4
# searched whole before the coordinate rounds
GRID = ("reference_stack", "rs", "input", "cmfb")


# device tables

@dataclass
class Device:
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat


def _bracket(grid, value, what):
    grid = np.asarray(grid, dtype=float)
    if value < grid[0] - 1e-9 or value > grid[-1] + 1e-9:
        raise SizingError(f"{what} {value:.4g} V lies outside the table's {grid[0]:g} to {grid[-1]:g} V")
    value = min(max(value, grid[0]), grid[-1])
    upper = int(np.searchsorted(grid, value))
    upper = min(max(upper, 1), len(grid) - 1)
    share = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return upper - 1, upper, share


class Tables:
    QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vdsat")

    def __init__(self, table, corner):
        self.table = table
        self.corner = corner
        self.cache = {}

    def _curves(self, device, length, vds, vsb):
        key = ("curves", device, length, round(vds, 7), round(vsb, 7))
        if key not in self.cache:
            self.cache[key] = self._blend(device, length, vds, vsb)
        return self.cache[key]

    def _blend(self, device, length, vds, vsb):
        lengths = [float(value) for value in self.table[f"{device}/lengths"]]
        matches = [index for index, known in enumerate(lengths) if abs(known - length) < 1e-9]
        if not matches:
            raise SizingError(f"{device} L={length:g} um is no table length ({', '.join(f'{v:g}' for v in lengths)})")
        index = matches[0]
        low_b, high_b, share_b = _bracket(self.table[f"{device}/vsb"], vsb, f"{device} VSB")
        low_d, high_d, share_d = _bracket(self.table[f"{device}/vds"], vds, f"{device} VDS")
        curves = {}
        for quantity in self.QUANTITIES:
            values = self.table[f"{device}/{quantity}"][index].astype(float)
            blend = lambda b, d: values[b, d]
            lower = (1 - share_d) * blend(low_b, low_d) + share_d * blend(low_b, high_d)
            upper = (1 - share_d) * blend(high_b, low_d) + share_d * blend(high_b, high_d)
            curves[quantity] = (1 - share_b) * lower + share_b * upper
        return np.asarray(self.table[f"{device}/vgs"], dtype=float), curves

    def width(self, device):
        return float(self.table[f"{device}/width"])

    def at_current(self, device, width, length, current, vds, vsb=0.0):
        vgs, curves = self._curves(device, length, vds, vsb)
        scale = width / self.width(device)
        drain = np.abs(curves["id"]) * scale
        if not drain[0] < current < drain[-1]:
            raise SizingError(f"{device} {width:g}/{length:g} at {self.corner}: {current * 1e6:.3g} uA is outside "
                              f"the table's {drain[0] * 1e6:.3g} to {drain[-1] * 1e6:.3g} uA at VDS {vds:.3f} V")
        gate = float(np.interp(math.log(current), np.log(np.maximum(drain, 1e-30)), vgs))
        return self._device(vgs, curves, scale, gate, vds, vsb)

    def at_gate(self, device, width, length, gate, vds, vsb=0.0):
        vgs, curves = self._curves(device, length, vds, vsb)
        _bracket(vgs, gate, f"{device} VGS")
        return self._device(vgs, curves, width / self.width(device), gate, vds, vsb)

    @staticmethod
    def _device(vgs, curves, scale, gate, vds, vsb):
        value = {quantity: float(np.interp(gate, vgs, np.abs(curves[quantity]))) for quantity in curves}
        return Device(gate, vds, vsb, value["id"] * scale, value["gm"] * scale, value["gds"] * scale,
                      value["gmbs"] * scale, value["cgg"] * scale, value["vdsat"])

    def drain_voltage(self, device, width, length, gate, current, vsb=0.0, highest=3.3):
        # triode or saturation, the drain voltage at which the device carries the current
        grid, carried = self._drain_curve(device, length, gate, vsb)
        carried = carried * width / self.width(device)
        keep = grid <= highest + 1e-9
        grid, carried = grid[keep], carried[keep]
        if current >= carried[-1]:
            raise SizingError(f"{device} {width:g}/{length:g} at {self.corner}: {current * 1e6:.3g} uA is more than "
                              f"it carries at VGS {gate:.3f} V")
        if current <= carried[0]:
            return float(grid[0] * current / carried[0])
        return float(np.interp(current, carried, grid))

    def _drain_curve(self, device, length, gate, vsb):
        key = (device, length, round(gate, 7), round(vsb, 7))
        if key not in self.cache:
            lengths = [float(value) for value in self.table[f"{device}/lengths"]]
            matches = [index for index, known in enumerate(lengths) if abs(known - length) < 1e-9]
            if not matches:
                raise SizingError(f"{device} L={length:g} um is no table length")
            low_b, high_b, share_b = _bracket(self.table[f"{device}/vsb"], vsb, f"{device} VSB")
            low_g, high_g, share_g = _bracket(self.table[f"{device}/vgs"], gate, f"{device} VGS")
            values = np.abs(self.table[f"{device}/id"][matches[0]].astype(float))
            plane = (1 - share_b) * values[low_b] + share_b * values[high_b]
            curve = (1 - share_g) * plane[:, low_g] + share_g * plane[:, high_g]
            self.cache[key] = (np.asarray(self.table[f"{device}/vds"], dtype=float), curve)
        return self.cache[key]


def stack(tables, device, unit, count, gate, current):
    # bottom up: each device's drain voltage at the stack current, its source raised by the ones below
    source = 0.0
    for _ in range(count):
        source += tables.drain_voltage(device, unit["w"], unit["l"], gate - source, current, vsb=source)
    return source


def stack_current(tables, device, unit, count, gate, top_vds=STACK_TOP_VDS):
    # the current at which the stack's lower devices leave the top one its drain voltage
    low, high = 1e-10, tables.at_gate(device, unit["w"], unit["l"], gate, top_vds).id
    for _ in range(SOLVE_ROUNDS):
        middle = math.sqrt(low * high)
        try:
            height = stack(tables, device, unit, count - 1, gate, middle)
            fits = tables.at_gate(device, unit["w"], unit["l"], gate - height, top_vds, vsb=height).id > middle
        except SizingError:
            fits = False
        low, high = (middle, high) if fits else (low, middle)
    return low


def diode_stack_gate(tables, device, unit, count, current, highest):
    # gate of a diode-connected stack carrying the current
    low, high = 0.2, highest
    for _ in range(SOLVE_ROUNDS):
        middle = (low + high) / 2
        try:
            height = stack(tables, device, unit, count - 1, middle, current)
            top = tables.at_gate(device, unit["w"], unit["l"], middle - height, middle - height, vsb=height).id
        except SizingError:
            top = 0.0
        low, high = (middle, high) if top < current else (low, middle)
    return (low + high) / 2


# noise coefficients

class NoiseCoefficients:
    def __init__(self, document):
        self.points = document["points"]
        self.devices = document["devices"]
        self.temp = float(document["temp"])

    def _grid(self, device, quantity):
        chosen = [entry for entry in self.points if entry["device"] == device]
        if not chosen:
            raise SizingError(f"the noise extraction holds no {device}")
        lengths = sorted({float(entry["length"]) for entry in chosen})
        densities = sorted({float(entry["density"]) for entry in chosen})
        values = np.full((len(lengths), len(densities)), np.nan)
        for entry in chosen:
            values[lengths.index(float(entry["length"])), densities.index(float(entry["density"]))] = entry[quantity]
        if np.isnan(values).any():
            raise SizingError(f"the noise extraction of {device} misses a length or current density")
        return np.array(lengths), np.array(densities), values

    def value(self, device, quantity, length, density):
        lengths, densities, values = self._grid(device, quantity)
        if not lengths[0] <= length <= lengths[-1]:
            raise SizingError(f"{device} L={length:g} um lies outside the noise extraction's lengths")
        logs = np.log(values) if quantity == "k" else values
        row = np.array([np.interp(math.log(length), np.log(lengths), logs[:, column])
                        for column in range(len(densities))])
        # beyond the extracted densities the last decade's slope goes on, for one decade at most
        where = math.log(density)
        edges = np.log(densities)
        if where > edges[-1] + math.log(10) or where < edges[0] - math.log(10):
            raise SizingError(f"{device} at {density:.3g} A per square lies over a decade outside the noise extraction")
        if where > edges[-1]:
            result = row[-1] + (row[-1] - row[-2]) / (edges[-1] - edges[-2]) * (where - edges[-1])
        elif where < edges[0]:
            result = row[0] + (row[1] - row[0]) / (edges[1] - edges[0]) * (where - edges[0])
        else:
            result = float(np.interp(where, edges, row))
        return math.exp(result) if quantity == "k" else result

    def exponent(self, device):
        values = {entry["ef"] for entry in self.points if entry["device"] == device}
        return float(np.mean(sorted(values)))

    def cox(self, device):
        return float(self.devices[device]["cox"])


# the design at one corner

def resistance(unit_length, corner):
    body = SHEET[corner.res] * (unit_length - LENGTH_LOSS) / (RESISTOR["w"] - WIDTH_LOSS)
    return body + 2 * HEAD / (2 * RESISTOR["w"])


def unit_length(value):
    return round((value - 2 * HEAD / (2 * RESISTOR["w"])) * (RESISTOR["w"] - WIDTH_LOSS) / SHEET["nominal"]
                 + LENGTH_LOSS, 3)


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_DENSITY) - MIM_GROWTH, 2)


def mim_units(capacitance):
    """The fewest equal MIM units, each within the generator's largest side, that make up a capacitance."""
    count = 1
    while mim_side(capacitance / count) > MIM_SIDE_MOST:
        count += 1
    side = mim_side(capacitance / count)
    return {**MIM, "w": side, "l": side, "units": count}


def well_capacitance(input_device, finger):
    """Hand estimate of the n-well capacitance at one X, whose input device is drawn as two quarters in wells of their own."""
    quarter = round(input_device["w"] / finger) // 2
    width = quarter * input_device["l"] + (quarter + 1) * DIFFUSION_STRIPE + 2 * WELL_SIDE
    height = finger + 2 * WELL_END
    return 2 * WELL_DENSITY * width * height


@dataclass
class Design:
    reference_stack: int
    diode_units: int
    sink_unit: dict
    source_unit: dict
    input: dict
    cascode: dict
    shunt: dict
    output_ratio: float
    rs: float
    rs_parallel: int
    rl_series: int | None
    divider: dict
    cmfb: dict

    @property
    def output(self):
        return {"w": round(self.shunt["w"] * self.output_ratio, 3), "l": self.shunt["l"]}

    def key(self):
        return json.dumps(self.__dict__, sort_keys=True)


def chopped_density(white, pink, exponent, chopper, harmonics=ODD_HARMONICS):
    # square-wave chopping folds the density at every odd harmonic k down with weight 8/(pi k)^2
    odd = np.arange(1, harmonics + 1, 2)
    return white + float(np.sum(8 / (math.pi * odd) ** 2 * pink / (odd * chopper) ** exponent))


def fold_current(design, ibias):
    return ibias / design.diode_units


def replica_count(design):
    return design.reference_stack * design.diode_units


def fixed_stack(design, ibias):
    # nominal currents: the output branch less the steered part at balance, in stacks of sink units
    fold = fold_current(design, ibias)
    output = design.output_ratio * (design.reference_stack * ibias - fold)
    steered = design.cmfb["tail_units"] * fold / 2 * design.cmfb["steer_units"] / design.cmfb["load_units"]
    if output <= steered:
        raise SizingError(f"the output branch ({output * 1e6:.3g} uA) carries no more than its steered part")
    return max(1, round(design.reference_stack * ibias / (output - steered)))


def load_series(design, gain):
    # gain = 2 * M * n * p for RS of p units in parallel and RL of 2n units in series
    if design.rl_series is not None:
        return design.rl_series
    series = round(gain / (2 * design.output_ratio * design.rs_parallel))
    return max(series, 1)


def bias(design, corner, tables_, ibias):
    sink, source = design.sink_unit, design.source_unit
    key = ("bias", json.dumps([sink, source, design.reference_stack, design.diode_units], sort_keys=True))
    if key in tables_.cache:
        return tables_.cache[key]
    vdd = corner.vdd

    # reference and pmos bias
    vbn = diode_stack_gate(tables_, N, sink, design.reference_stack, ibias, vdd)
    leg = stack_current(tables_, N, sink, design.reference_stack, vbn)
    fold = leg / design.diode_units
    vbp = tables_.at_current(P, source["w"], source["l"], fold, vds=1.65).vgs
    for _ in range(SOLVE_ROUNDS):
        diode = tables_.at_current(P, source["w"], source["l"], fold, vds=vbp)
        if abs(diode.vgs - vbp) < VOLTAGE_TOLERANCE:
            break
        vbp = diode.vgs

    # replica: the gated stack sets the current, its pmos source sits in triode and sets vbc
    replica_stack = replica_count(design)
    replica = stack_current(tables_, N, sink, replica_stack, vbn)
    if replica >= REPLICA_SOURCE_UNITS * fold:
        raise SizingError(f"at {corner.name} the replica stack carries {replica * 1e6:.3g} uA, more than its source gives")
    vbc = vdd - tables_.drain_voltage(P, source["w"], source["l"], vbp, replica / REPLICA_SOURCE_UNITS)

    tables_.cache[key] = (vbn, leg, fold, vbp, replica, replica_stack, vbc)
    return tables_.cache[key]


def evaluate(design, spec, corner, device_tables, coefficients, fixed_current):
    vdd = corner.vdd
    common = spec.value("operating.input_common_mode")
    ibias = spec.value("operating.reference_current")
    chopper = spec.value("operating.chopper_frequency")
    low, high = spec.value("preamp.noise_band_low"), spec.value("preamp.noise_band_high")
    target_gain = 10 ** (spec.value("preamp.gain") / 20)
    sink, source = design.sink_unit, design.source_unit
    tables_ = device_tables

    vbn, leg, fold, vbp, replica, replica_stack, vbc = bias(design, corner, tables_, ibias)

    # follower: Y from vbc, X from the input, Z from the shunt
    y = 1.2
    x = common + 1.0
    for _ in range(SOLVE_ROUNDS):
        sink_device = tables_.at_gate(N, sink["w"], sink["l"], vbn, y)
        follower = sink_device.id - fold
        if follower <= 0:
            raise SizingError(f"at {corner.name} the sink carries less than the fold current")
        m1 = tables_.at_current(P, design.input["w"], design.input["l"], follower, vds=max(x - y, 0.05))
        x_new = common + m1.vgs
        m5 = tables_.at_current(P, design.shunt["w"], design.shunt["l"], follower, vds=vdd - x_new)
        z = vdd - m5.vgs
        cascode = tables_.at_current(N, design.cascode["w"], design.cascode["l"], fold, vds=max(z - y, 0.05), vsb=y)
        y_new = vbc - cascode.vgs
        settled = abs(y_new - y) < VOLTAGE_TOLERANCE and abs(x_new - x) < VOLTAGE_TOLERANCE
        x, y = x_new, min(max(y_new, 0.05), vdd - 0.05)
        if settled:
            break
    else:
        raise SizingError(f"the operating point at {corner.name} did not settle")
    m1 = tables_.at_current(P, design.input["w"], design.input["l"], follower, vds=x - y)
    mp = tables_.at_current(P, source["w"], source["l"], fold, vds=vdd - z)
    m7 = tables_.at_gate(P, design.output["w"], design.output["l"], m5.vgs, vdd - common)
    effective = m7.gm / m5.gm

    # output sinks: a fixed stack from vbn and the steered units
    steer_balance = design.cmfb["tail_units"] * fold / 2 * design.cmfb["steer_units"] / design.cmfb["load_units"]
    fixed_count = fixed_stack(design, ibias)
    fixed = stack_current(tables_, N, sink, fixed_count, vbn, top_vds=common)
    fixed_height = stack(tables_, N, sink, fixed_count - 1, vbn, fixed)
    fixed_top = tables_.at_gate(N, sink["w"], sink["l"], vbn - fixed_height, common - fixed_height, vsb=fixed_height)
    # the stack as one long device: a unit at count times the current has its inversion level
    long_unit = tables_.at_current(N, sink["w"], sink["l"], fixed * fixed_count, vds=1.65)
    fixed_equivalent = Device(long_unit.vgs, common, 0.0, long_unit.id, long_unit.gm / fixed_count, 0.0, 0.0, 0.0,
                              long_unit.vdsat)
    steered = m7.id - fixed
    load = design.cmfb["load"]
    steer = tables_.at_current(N, load["w"] * design.cmfb["steer_units"], load["l"], max(steered, 1e-9), vds=common)

    # resistors from one unit segment
    series = load_series(design, target_gain)
    unit = resistance(unit_length(design.rs * design.rs_parallel), corner)
    rs = unit / design.rs_parallel
    rl = 2 * series * unit
    output_resistance = 1 / (m7.gds + fixed_top.gds + steer.gds)
    rk = 1 / cascode.gds
    below = 1 / (m1.gds + sink_device.gds)
    zz = 1 / (mp.gds + 1 / (rk + below + cascode.gm * rk * below))
    rx = 1 / (m5.gm * m1.gm * zz)
    gain = effective * (rl * 2 * output_resistance / (rl + 2 * output_resistance)) / (rs + 2 * rx)

    # input-referred density, the plan's weights and the load's own thermal noise
    kt4 = 4 * noise.BOLTZMANN * noise.kelvin(corner.temp)
    ratio = design.output_ratio

    def term(device, width, length, op, weight, area_factor=1):
        density = op.id * length / width
        gamma = coefficients.value(device, "gamma", length, density)
        pink = coefficients.value(device, "k", length, density) * op.gm**2 \
            / (coefficients.cox(device) * width * length * area_factor * 1e-12)
        return weight * kt4 * gamma * op.gm, weight * pink, coefficients.exponent(device)

    steer_width = load["w"] * design.cmfb["steer_units"]
    weight_x, weight_y = 2 * (rs / 2) ** 2, 2 * (rs / 2 + 1 / m1.gm) ** 2
    terms = {
        "input pair": term(P, design.input["w"], design.input["l"], m1, 2 / m1.gm**2),
        "RS": (kt4 * rs, 0.0, 1.0),
        "M5": term(P, design.shunt["w"], design.shunt["l"], m5, weight_x),
        "M7": term(P, design.output["w"], design.output["l"], m7, weight_x / ratio**2),
        "MC": tuple(a + b for a, b in zip(term(N, sink["w"], sink["l"], fixed_equivalent, weight_x / ratio**2, fixed_count)[:2],
                                          term(N, steer_width, load["l"], steer, weight_x / ratio**2)[:2])) + (coefficients.exponent(N),),
        "MB": term(N, sink["w"], sink["l"], sink_device, weight_y),
        "MP": term(P, source["w"], source["l"], mp, weight_y),
        "RL": (kt4 * rl / gain**2, 0.0, 1.0),
    }

    folded = {name: chopped_density(white, pink, exponent, chopper) for name, (white, pink, exponent) in terms.items()}
    white = sum(value[0] for value in terms.values())
    chopped = sum(folded.values())
    rms = math.sqrt(chopped * (high - low))
    shares = {name: value / chopped for name, value in folded.items()}

    # supply current: block, bias, cmfb, divider and the clock driver's budget
    tail = tables_.at_gate(P, source["w"], source["l"], vbp, 0.6).id * design.cmfb["tail_units"]
    divider = tables_.at_gate(P, design.divider["w"], design.divider["l"], vdd / 2, vdd / 2).id
    block = ibias + leg + replica + tail + divider + 2 * sink_device.id + 2 * m7.id
    total = block + fixed_current
    nef = noise.nef(rms, total, corner.temp, high - low)

    # compensation on the common-mode follower loop: crossover gm5/Cz at half the pole gm1/CX
    node_x = m1.cgg + WELL_ALLOWANCE
    gates_z = m5.cgg + m7.cgg
    compensation = max(COMPENSATION_SPAN * m5.gm * node_x / m1.gm - gates_z, 0.0)

    # common-mode feedback: crossover on the load against the pole at the steered gates
    pair = tables_.at_current(P, design.cmfb["pair"]["w"], design.cmfb["pair"]["l"], tail / 2, vds=1.0)
    load_diode = tables_.at_current(N, load["w"] * design.cmfb["load_units"], load["l"], tail / 2, vds=0.9)
    steer_gates = load_diode.cgg + 2 * steer.cgg
    crossover = pair.gm / 2 * design.cmfb["steer_units"] / design.cmfb["load_units"] / spec.value("operating.load_capacitance")
    gate_pole = load_diode.gm / steer_gates

    margins = {
        "M1": m1.margin,
        "MB": sink_device.margin,
        "MK": (z - y) - cascode.vdsat,
        "MP": mp.margin,
        "M5": m5.margin,
        "M7": m7.margin,
        "MC": min(fixed_top.margin, steer.margin),
    }
    def check(label, frequency):
        parts = {name: white + pink / frequency**exponent for name, (white, pink, exponent) in terms.items()}
        return {"label": label, "frequency": frequency, "density": sum(parts.values()), "parts": parts}

    checks = [check(label, frequency) for label, frequency in CHECK_FREQUENCIES]
    checks.append(check("white floor", WHITE_HARMONIC * chopper))
    return {
        "gain_db": 20 * math.log10(gain),
        "effective_ratio": effective,
        "rx": rx,
        "gm": {"input": m1.gm, "shunt": m5.gm, "output": m7.gm, "sink": sink_device.gm, "source": mp.gm},
        "rs": rs,
        "rl": rl,
        "rl_series": series,
        "output_resistance": output_resistance,
        "white_density": white,
        "chopped_density": chopped,
        "chopped_rms": rms,
        "nef": nef,
        "block_current": block,
        "total_current": total,
        "least_margin": min(margins.values()),
        "margins": margins,
        "shares": shares,
        "noise_checks": checks,
        "compensation_needed": compensation,
        "gates_at_z": gates_z,
        "output_time_constant": rl / 2 * spec.value("operating.load_capacitance"),
        "cmfb_crossover_hz": crossover / (2 * math.pi),
        "cmfb_gate_pole_hz": gate_pole / (2 * math.pi),
        "cmfb_span": crossover / gate_pole,
        "cmfb_imbalance": abs(steered / (tail * design.cmfb["steer_units"] / design.cmfb["load_units"]) - 0.5),
        "fixed_stack": fixed_count,
        "replica_stack": replica_stack,
        "nodes": {"x": x, "y": y, "z": z, "vbc": vbc, "vbn": vbn, "vbp": vdd - vbp},
        "currents": {"sink": sink_device.id, "follower": follower, "fold": fold, "output": m7.id,
                     "fixed_sink": fixed, "steered": steered, "replica": replica, "tail": tail,
                     "divider": divider, "leg": leg},
        "gamma": {"input": coefficients.value(P, "gamma", design.input["l"], m1.id * design.input["l"] / design.input["w"]),
                  "sink": coefficients.value(N, "gamma", sink["l"], sink_device.id * sink["l"] / sink["w"])},
    }


# search

@dataclass
class Judged:
    design: Design
    corners: dict
    worst: dict
    failed: list
    violation: float
    reason: str = ""
    area: dict | None = None

    @property
    def feasible(self):
        return not self.failed and not self.reason

    @property
    def tier(self):
        # every target met, only the area missed, an electrical target missed
        if self.feasible:
            return 0
        return 1 if self.failed == ["area_um2"] else 2


def targets(spec):
    return {
        "gain_error_db": ("largest", spec.value("preamp.gain_window")),
        "least_margin": ("smallest", spec.value("preamp.headroom")),
        "chopped_rms": ("largest", spec.value("preamp.noise_target")),
        "nef": ("largest", spec.value("preamp.nef_target")),
        "total_current": ("largest", spec.value("preamp.current_target")),
        "cmfb_span": ("largest", CMFB_SPAN),
        "cmfb_imbalance": ("largest", CMFB_IMBALANCE),
        "settle_time": ("largest", spec.value("preamp.settle_target")),
    }


def loop_time_constant(result, capacitance):
    # the differential follower loop, X loaded by RS/2, as one pole at Z
    gm = result["gm"]
    return (capacitance + result["gates_at_z"]) * (gm["input"] + 2 / result["rs"]) / (gm["shunt"] * gm["input"])


def settling(result, capacitance, accuracy=1e-3):
    # the loop pole behind the output pole
    loop = loop_time_constant(result, capacitance)
    output = result["output_time_constant"]
    slow, fast = max(loop, output), min(loop, output)
    if slow - fast < 1e-3 * slow:
        return slow * (math.log(1 / accuracy) + math.log(math.log(1 / accuracy)))
    return slow * math.log(slow / (slow - fast) / accuracy)


def chopped_gain(result, capacitance, chopper):
    # the load capacitors sit after the demodulator and keep their charge, so each half period only the
    # output current swings from -A to +A behind the loop pole, and the demodulated mean loses its area
    half = 1 / (2 * chopper)
    tau = loop_time_constant(result, capacitance)
    kept = 1 - 2 * tau / half * (1 - math.exp(-half / tau))
    if kept <= 0:
        raise SizingError(f"the follower loop ({tau * 1e6:.3g} us) does not settle within a chopper half period")
    return result["gain_db"] + 20 * math.log10(kept)


def resized_gain(result, series):
    # RL in parallel with both output resistances, for another count of units
    unit = result["rl"] / (2 * result["rl_series"])
    ro = 2 * result["output_resistance"]
    load = lambda count: 2 * count * unit * ro / (2 * count * unit + ro)
    return result["chopped_gain_db"] + 20 * math.log10(load(series) / load(result["rl_series"]))


def centred_series(results, target_db):
    counted = next(iter(results.values()))["rl_series"]
    choices = range(max(counted - 2, 1), counted + 3)
    errors = {count: max(abs(resized_gain(result, count) - target_db) for result in results.values())
              for count in choices}
    return min(choices, key=lambda count: (errors[count], count))


def judge(design, spec, names, models, fixed_current):
    judged = judge_counted(design, spec, names, models, fixed_current)
    if design.rl_series is not None or judged.reason:
        return judged
    # RL comes in whole units, so the count is set once the chopped gain of every corner is known
    count = centred_series(judged.corners, spec.value("preamp.gain"))
    return judge_counted(Design(**{**design.__dict__, "rl_series": count}), spec, names, models, fixed_current)


def judge_counted(design, spec, names, models, fixed_current):
    results = {}
    try:
        for name in names:
            results[name] = evaluate(design, spec, models[name][0], models[name][1], models[name][2], fixed_current)
    except SizingError as error:
        return Judged(design, {}, {}, [], math.inf, str(error))
    capacitance, _ = compensation(results)
    chopper = spec.value("operating.chopper_frequency")
    try:
        for result in results.values():
            result["compensation"] = capacitance
            result["settle_time"] = settling(result, capacitance)
            result["loop_time_constant"] = loop_time_constant(result, capacitance)
            result["chopped_gain_db"] = chopped_gain(result, capacitance, chopper)
            result["gain_error_db"] = abs(result["chopped_gain_db"] - spec.value("preamp.gain"))
    except SizingError as error:
        return Judged(design, {}, {}, [], math.inf, str(error))
    try:
        outline = area.estimate(cell_sizes(design, spec, capacitance))
    except area.Undrawable as error:
        return Judged(design, {}, {}, [], math.inf, str(error))
    worst, failed, violation = assess(results, spec, names, outline["area_um2"])
    return Judged(design, results, worst, failed, violation, area=outline)


def assess(results, spec, names, area_um2):
    worst, failed, violation = {}, [], 0.0
    for figure, (sense, limit) in targets(spec).items():
        pick = corners.worst({name: results[name][figure] for name in names}, sense, names)
        worst[figure] = {"corner": pick.corner, "value": pick.value, "sense": sense, "target": limit}
        over = (pick.value - limit) / limit if sense == "largest" else (limit - pick.value) / limit
        if over > 0:
            failed.append(figure)
            violation += over
    # the drawn outline does not change with the corner
    limit = spec.value("preamp.area_target")
    if area_um2 > limit:
        failed.append("area_um2")
        violation += (area_um2 - limit) / limit
    return worst, failed, violation


def better(candidate, best):
    if candidate.reason:
        return False
    if best.reason:
        return True
    if candidate.tier != best.tier:
        return candidate.tier < best.tier
    if candidate.tier == 2:
        return candidate.violation < best.violation - 1e-9
    current, held = candidate.worst["total_current"]["value"], best.worst["total_current"]["value"]
    if abs(current - held) > 1e-9:
        return current < held
    return candidate.worst["chopped_rms"]["value"] < best.worst["chopped_rms"]["value"]


def search(spec, names, models, fixed_current, start=None, options=None, rounds=ROUNDS):
    options = options or SEARCH
    design = Design(**(start or STARTING_POINT))
    best = judge(design, spec, names, models, fixed_current)
    tried = {design.key(): best}

    def changed(key, choice):
        keys, values = (key, choice) if isinstance(key, tuple) else ((key,), (choice,))
        return Design(**{**design.__dict__, **dict(zip(keys, values))})

    def consider(candidate):
        nonlocal design, best
        if candidate.key() not in tried:
            tried[candidate.key()] = judge(candidate, spec, names, models, fixed_current)
        if better(tried[candidate.key()], best):
            design, best = candidate, tried[candidate.key()]
            return True
        return False

    # whole grid of the structural choices, then one variable at a time
    grid = [key for key in GRID if key in options]
    for choice in itertools.product(*(options[key] for key in grid)):
        consider(Design(**{**design.__dict__, **dict(zip(grid, choice))}))
    for _ in range(rounds):
        moved = False
        for key, choices in options.items():
            for choice in choices:
                moved |= consider(changed(key, choice))
        if not moved:
            break
    return best, len(tried)


def compensation(results):
    needed = corners.worst({name: result["compensation_needed"] for name, result in results.items()}, "largest")
    return max(math.ceil(needed.value / COMPENSATION_STEP - 1e-9), 1) * COMPENSATION_STEP, needed.corner


def cell_sizes(design, spec, capacitance):
    ibias = spec.value("operating.reference_current")
    gain = 10 ** (spec.value("preamp.gain") / 20)
    return {
        "sink_unit": design.sink_unit,
        "source_unit": design.source_unit,
        "reference_stack": design.reference_stack,
        "diode_units": design.diode_units,
        "replica_source_units": REPLICA_SOURCE_UNITS,
        "replica_stack": replica_count(design),
        "input": design.input,
        "cascode": design.cascode,
        "shunt": design.shunt,
        "output": design.output,
        "sink_fixed_stack": fixed_stack(design, ibias),
        "cmfb": design.cmfb,
        "compensation": mim_units(capacitance),
        "resistor": {**RESISTOR, "l": unit_length(design.rs * design.rs_parallel)},
        "rs_parallel": design.rs_parallel,
        "rl_half_series": load_series(design, gain),
        "divider": design.divider,
    }


def models_at(spec, corner_list, build):
    names = [corner.name for corner in corner_list]
    try:
        stored = tables.load(Path(build) / "tables", names)
        extracted = flicker.load(Path(build) / "noise", names)
    except (tables.TableError, flicker.FlickerError) as error:
        raise SizingError(str(error)) from None
    models = {}
    for corner in corner_list:
        try:
            models[corner.name] = (corner, Tables(stored[corner.name], corner.name),
                                   NoiseCoefficients(extracted[corner.name]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"corner {corner.name}: garbled noise extraction ({error!r})") from None
    return models


def size(spec, build="build", start=None, options=None):
    corner_list = corners.load(spec.limits)
    names = [corner.name for corner in corner_list]
    models = models_at(spec, corner_list, build)
    fixed_current = spec.value("clock_driver.current_budget")
    try:
        best, count = search(spec, names, models, fixed_current, start, options)
    except area.PitchError as error:
        raise SizingError(f"area estimate: {error}") from None
    if best.reason:
        raise SizingError(f"no point of the search could be evaluated: {best.reason}")
    capacitance, held_at = compensation(best.corners)
    prediction = {}
    for name, result in best.corners.items():
        prediction[name] = {key: value for key, value in result.items()}
    return {
        "met": best.feasible,
        "failed": best.failed,
        "points_tried": count,
        "design": best.design.__dict__,
        "cell": cell_sizes(best.design, spec, capacitance),
        "compensation": {"capacitance": capacitance, "held_at": held_at,
                         "rule": f"crossover gm5/Cz at 1/{COMPENSATION_SPAN} of the pole gm1/CX"},
        "worst": best.worst,
        "area_um2": best.area["area_um2"],
        "area_target_um2": spec.value("preamp.area_target"),
        "outline": best.area,
        "prediction": prediction,
    }


def summary(sized):
    lines = [f"preamplifier: {'every target met' if sized['met'] else 'targets missed: ' + ', '.join(sized['failed'])}, "
             f"{sized['points_tried']} points tried"]
    for figure, held in sized["worst"].items():
        bound = "at most" if held["sense"] == "largest" else "at least"
        lines.append(f"  {figure:16} {held['value']:.4g} at {held['corner']} (target {bound} {held['target']:g})")
    lines.append(f"  {'area_um2':16} {sized['area_um2']:.0f} (target at most {sized['area_target_um2']:g})")
    cell = sized["cell"]
    lines.append(f"  Ib+If {cell['reference_stack']} x ibias, M1 {cell['input']['w']:g}/{cell['input']['l']:g}, "
                 f"M5 {cell['shunt']['w']:g}/{cell['shunt']['l']:g}, M7 {cell['output']['w']:g}/{cell['output']['l']:g}, "
                 f"RS {cell['rs_parallel']} and RL 2x{cell['rl_half_series']} units of L={cell['resistor']['l']:g} um, "
                 f"Cz {sized['compensation']['capacitance'] * 1e12:.1f} pF")
    return "\n".join(lines)
