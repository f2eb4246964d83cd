import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import cell as placer
from . import devices
from .cell import box, square

LAYERS = {
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "boundary": (235, 4),
}
PINS = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
SPACE = {"met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}
VIAS = {"via1": 150, "via2": 200, "via3": 200, "via4": 800}
METALS = ("met1", "met2", "met3", "met4", "met5")
CLOCKS = ("phi1", "phi1b", "phi2", "phi2b", "phase1", "phase2", "clk")
INPUTS = ("inp", "inn", "gate_p", "gate_n")

# all lengths in nm
WIDTH = 400
PITCH = 800
PAD = 400
EDGE = 1000
CELL_GAP = 2000
OVERLAP = 400
RAIL = 1600
DROP = 1200
# a clock track keeps this far from an input track, or a vss shield lies between them
CLOCK_DISTANCE = 1000
# metal 2 wider than 3 um keeps 0.28 um from other metal 2
WIDE_SPACE = 300
# the ripple filter of later work
SLOT_AREA = 15000e6
# the channel below the cells, from the bottom up
CHANNEL = ("vddl", "phase1", "phase2", "phi1", "phi1b", "phi2", "phi2b")
# clock columns beside each modulator, from the modulator outwards
LEFT_COLUMNS = ("phi1", "phi2", "phi1b", "phi2b")
RIGHT_COLUMNS = ("phi1", "phi2", "phi1b", "phi2b")


class TopError(RuntimeError):
    pass


@dataclass
class Child:
    name: str
    cell: db.Cell
    width: int
    height: int
    tracks: dict


def boundary_of(layout, top):
    index = layout.find_layer(*LAYERS["boundary"])
    return db.Region(top.shapes(index)).bbox() if index is not None else db.Box()


def read_child(layout, path, name, instance=None):
    """A built cell copied into the top layout, with its port tracks by height.

    Its port labels go, since in the flattened top a port of one instance names a net of the top by another
    name (the modulator's outp is gate_p). Inner labels stay only for a cell placed once, renamed to the
    schematic's flat name of the net (xp of xpreamp becomes xpreamp_xp), so that benches reach them."""
    source, top = read_top(path, name)
    outline = boundary_of(source, top)
    if outline.empty() or outline.left != 0 or outline.bottom != 0:
        raise TopError(f"{name}: expected a boundary with its corner at the origin")
    pin = source.find_layer(*PINS["met3"])
    tracks = {}
    for shape in top.shapes(pin).each() if pin is not None else ():
        if shape.is_text():
            tracks[shape.text.string] = shape.text.trans.disp.y
    wanted = {top.cell_index(), *top.called_cells()}
    labelled = set()
    for index in source.layer_indexes():
        info = source.get_info(index)
        for cell_index in wanted:
            shapes = source.cell(cell_index).shapes(index)
            for shape in list(shapes.each()):
                if not shape.is_text():
                    continue
                labelled.add(cell_index)
                if info.datatype == 16 or instance is None:
                    shapes.erase(shape)
                else:
                    text = shape.text
                    text.string = f"{instance}_{text.string}"
                    shape.text = text
    if layout.has_cell(name):
        raise TopError(f"cell {name} read twice")
    layers = {index: layout.layer(source.get_info(index)) for index in source.layer_indexes()}
    copied = {}
    for index in source.each_cell_bottom_up():
        if index not in wanted:
            continue
        one = source.cell(index)
        # device cells of one name come from one generator file, so a second copy is dropped
        if index != top.cell_index() and layout.has_cell(one.name):
            if index in labelled:
                raise TopError(f"{name}: the shared cell {one.name} holds labels")
            copied[index] = layout.cell(one.name).cell_index()
            continue
        target = layout.create_cell(one.name)
        for layer, mapped in layers.items():
            for shape in one.shapes(layer).each():
                target.shapes(mapped).insert(shape)
        for instance in one.each_inst():
            array = instance.cell_inst.dup()
            array.cell_index = copied[array.cell_index]
            target.insert(array)
        copied[index] = target.cell_index()
    target = layout.cell(copied[top.cell_index()])
    return Child(name, target, outline.width(), outline.height(), tracks)


class Drawing(placer.Sheet):
    """Shapes of the top cell's own wiring by layer and net, on every metal up to metal 5."""

    def wire(self, layer, net, x0, y0, x1, y1, width=WIDTH):
        half = width // 2
        self.add(layer, net, box(x0 - half if x0 == x1 else x0, y0 - half if y0 == y1 else y0,
                                 x1 + half if x0 == x1 else x1, y1 + half if y0 == y1 else y1))

    def stack(self, net, x, y, low, high):
        """Vias and pads from metal low up to metal high at one spot."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            via = "via" + lower[-1]
            self.add(via, net, square(x, y, VIAS[via]))
            self.add(lower, net, square(x, y, DROP if upper == "met5" else PAD))
            self.add(upper, net, square(x, y, RAIL if upper == "met5" else PAD))

    def clashes_between_nets(self):
        found = []
        for layer, space in SPACE.items():
            nets = sorted(self.shapes[layer])
            grown = {net: self.region(layer, net).sized(space // 2) for net in nets}
            for number, net in enumerate(nets):
                for other in nets[number + 1:]:
                    overlap = grown[net] & grown[other]
                    if not overlap.is_empty():
                        found.append((layer, net, other, overlap.bbox()))
        return found


def shield_gaps(drawing, clocks=CLOCKS, inputs=INPUTS, distance=CLOCK_DISTANCE):
    """Parts of a clock wire within distance of an input wire with no vss shield on a metal between them.

    Wires on one metal or on neighbouring metals have no metal between them, so any part within the distance
    counts there."""
    found = []
    for clock_layer in METALS:
        for input_layer in METALS:
            low, high = sorted((METALS.index(clock_layer), METALS.index(input_layer)))
            between = METALS[low + 1:high]
            for clock in clocks:
                near_clock = drawing.region(clock_layer, clock)
                if near_clock.is_empty():
                    continue
                for signal in inputs:
                    reach = drawing.region(input_layer, signal).sized(distance)
                    exposed = near_clock & reach
                    if between:
                        shield = db.Region()
                        for layer in between:
                            shield += drawing.region(layer, "vss")
                        exposed -= shield
                    if not exposed.is_empty():
                        found.append((clock, clock_layer, signal, input_layer, exposed.bbox()))
    return found


def read_top(path, name):
    layout = devices.read_gds(path, TopError)
    if not layout.has_cell(name):
        raise TopError(f"{path} holds no cell {name}")
    return layout, layout.cell(name)


def port_labels(path, name, ports):
    """Metal of each port's label in the top cell, which must sit on a pin shape that reaches the outline."""
    layout, top = read_top(path, name)
    outline = boundary_of(layout, top)
    if outline.empty():
        raise TopError(f"{name} has no boundary")
    edge = db.Region(outline) - db.Region(outline.enlarged(-1, -1))
    found = {}
    for metal, layer in PINS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = db.Region(top.shapes(index))
        for text in db.Texts(top.shapes(index)).each():
            spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
            under = shapes.interacting(spot)
            if under.is_empty():
                raise TopError(f"{name}: the label {text.string} on {metal} has no pin shape under it")
            if (under & edge).is_empty():
                raise TopError(f"{name}: the pin {text.string} on {metal} does not reach the edge of the cell")
            if text.string in found:
                raise TopError(f"{name}: the port {text.string} is labelled twice")
            found[text.string] = metal
    if missing := [port for port in ports if port not in found]:
        raise TopError(f"{name}: no label on metal for {', '.join(missing)}")
    if extra := sorted(set(found) - set(ports)):
        raise TopError(f"{name}: labels {', '.join(extra)} are no ports")
    return found


def slot_contents(path, name, slot):
    """Every shape of the cell, its instances included, that enters the slot, as (layer, box)."""
    layout, top = read_top(path, name)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == LAYERS["boundary"]:
            continue
        inside = db.Region(top.begin_shapes_rec(index)) & db.Region(slot)
        found += [(f"{info.layer}/{info.datatype}", polygon.bbox()) for polygon in inside.each()]
    return found


def shield_vias(low, high, tie):
    """Heights of the vias from a shield down to a cell's ring, clear of the cell's own tie at height tie."""
    return [y for y in range(low + 300, high - 200, 500) if abs(y - tie) >= 600]


def flipped(child, trans):
    """Absolute height of each port track of a child placed with trans."""
    return {net: (trans * db.Point(0, y)).y for net, y in child.tracks.items()}


def build_top(cell, out, gds_folder=None):
    """chopamp: the modulators beside the preamplifier at its port strip, the level shifters under the input
    modulator, the clock channel along the bottom, the slot of the ripple filter after the output modulator
    and the divider at the right."""
    out = Path(out)
    gds_folder = Path(gds_folder or out / "gds")
    name = cell["name"]
    by_cell = defaultdict(list)
    for instance in cell["instances"]:
        by_cell[instance["cell"]].append(instance)
    wanted = {"clkgen": 1, "levelshift": 2, "chopper_in": 1, "preamp": 1, "chopper_out": 1}
    if {key: len(found) for key, found in by_cell.items()} != wanted:
        raise TopError(f"{name}: expected one clkgen, two levelshift, one of each modulator and one preamp")
    shifters = sorted(by_cell["levelshift"], key=lambda one: one["name"])

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    children = {key: read_child(layout, gds_folder / f"{key}.gds", key,
                                by_cell[key][0]["name"] if count == 1 else None) for key, count in wanted.items()}
    for key, child in children.items():
        described = set(by_cell[key][0]["nets"])
        if set(child.tracks) != described:
            raise TopError(f"{key}: the layout's port labels {sorted(child.tracks)} differ from {sorted(described)}")
    drawing = Drawing()

    def place(child, trans):
        top.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def net(instance, port):
        return instance["nets"][port]

    # heights: the channel, then the cells
    channel = {net_name: EDGE + number * PITCH for number, net_name in enumerate(CHANNEL)}
    base = channel[CHANNEL[-1]] + WIDTH // 2 + 600
    shifter = children["levelshift"]

    # left column: level shifters under the input modulator, with the clock columns outside it
    left_columns = {net_name: EDGE + (len(LEFT_COLUMNS) - 1 - number) * PITCH for number, net_name in enumerate(LEFT_COLUMNS)}
    column_x = max(left_columns.values()) + WIDTH // 2 + 800
    preamp, modulator, demodulator = children["preamp"], children["chopper_in"], children["chopper_out"]

    # the preamplifier mirrored so that its port strip lies near the top, the input modulator mirrored so
    # that its outputs come in the order of the preamplifier's inputs
    gate_x = column_x + max(modulator.width, shifter.width)
    inner = {"vdd": gate_x + 800, "gate_n": gate_x + 1600, "vss": gate_x + 2400}
    preamp_x = inner["vss"] + 1000
    preamp_trans = db.Trans(db.Trans.M0, preamp_x, base + preamp.height)
    preamp_tracks = flipped(preamp, preamp_trans)
    modulator_tracks_local = flipped(modulator, db.Trans(db.Trans.M0, 0, modulator.height))
    modulator_y = preamp_tracks["inp"] - modulator_tracks_local["outp"]
    modulator_trans = db.Trans(db.Trans.M0, column_x, modulator_y + modulator.height)
    modulator_tracks = flipped(modulator, modulator_trans)
    place(preamp, preamp_trans)
    place(modulator, modulator_trans)

    shift_places = {}
    y = base
    for instance in reversed(shifters):
        shift_places[instance["name"]] = db.Trans(column_x, y)
        place(shifter, shift_places[instance["name"]])
        y += shifter.height + CELL_GAP
    if y > modulator_y:
        raise TopError(f"{name}: the level shifters do not fit under the input modulator")

    # output modulator at the preamplifier's outputs
    amplified = {"bias": preamp_x + preamp.width + 1000}
    amplified["turn"] = amplified["bias"] + 800
    demodulator_x = amplified["turn"] + 1000
    demodulator_y = preamp_tracks["outp"] - demodulator.tracks["inp"]
    demodulator_trans = db.Trans(demodulator_x, demodulator_y)
    demodulator_tracks = flipped(demodulator, demodulator_trans)
    place(demodulator, demodulator_trans)
    right_edge = demodulator_x + demodulator.width
    right_columns = {net_name: right_edge + EDGE + number * PITCH for number, net_name in enumerate(RIGHT_COLUMNS)}
    output_columns = {"outn": max(right_columns.values()) + EDGE, "outp": max(right_columns.values()) + EDGE + PITCH}

    # heights of the top and the slot
    divider = children["clkgen"]
    tops = [modulator_y + modulator.height, demodulator_y + demodulator.height, base + preamp.height,
            base + divider.width]
    height = max(tops) + 600
    rail_vss = height - 600 - RAIL // 2
    slot_top = rail_vss - RAIL // 2
    slot_left = max(output_columns.values()) + WIDTH // 2 + 1000
    slot_width = math.ceil(SLOT_AREA / (slot_top - base) / 10) * 10
    slot = db.Box(slot_left, base, slot_left + slot_width, slot_top)

    # divider at the right, turned so that its tracks run down to the channel
    divider_x = slot.right + 1000
    divider_trans = db.Trans(db.Trans.R90, divider_x + divider.height, base)
    place(divider, divider_trans)
    divider_tracks = {net_name: (divider_trans * db.Point(0, y)).x for net_name, y in divider.tracks.items()}
    width = divider_x + divider.height + 600

    # channel tracks
    ends = defaultdict(list)
    for net_name in LEFT_COLUMNS:
        ends[net_name] += [left_columns[net_name], right_columns[net_name]]
    ends["phase1"] += [inner["vdd"], divider_tracks["phase1"]]
    ends["phase2"] += [inner["gate_n"], divider_tracks["phase2"]]
    ends["vddl"] += [inner["vss"], width]
    for net_name, y in channel.items():
        drawing.wire("met3", net_name, min(ends[net_name]) - PAD // 2, y, min(max(ends[net_name]) + PAD // 2, width), y)

    # clock columns of the input modulator, fed by the level shifters on their way up
    for net_name, x in left_columns.items():
        top_y = modulator_tracks[net_name]
        drawing.wire("met1", net_name, x, channel[net_name], x, top_y)
        drawing.stack(net_name, x, channel[net_name], "met1", "met3")
        drawing.stack(net_name, x, top_y, "met1", "met3")
        drawing.wire("met3", net_name, x, top_y, column_x + OVERLAP, top_y)
    for instance in shifters:
        trans = shift_places[instance["name"]]
        for port in ("out", "outb"):
            x, y = left_columns[net(instance, port)], (trans * db.Point(0, shifter.tracks[port])).y
            drawing.stack(net(instance, port), x, y, "met1", "met3")
            drawing.wire("met3", net(instance, port), x, y, column_x + OVERLAP, y)

    # inputs from the left edge over a vss shield where they pass the clock columns
    for port in ("inp", "inn"):
        y = modulator_tracks[port]
        drawing.wire("met3", port, 0, y, column_x + OVERLAP, y)
    crossing = [left_columns[net_name] for net_name in LEFT_COLUMNS if modulator_tracks[net_name] > modulator_tracks["inn"]]
    low = min(modulator_tracks[port] for port in ("inp", "inn")) - WIDTH // 2 - CLOCK_DISTANCE
    high = max(modulator_tracks[port] for port in ("inp", "inn")) + WIDTH // 2 + CLOCK_DISTANCE
    ring = column_x + placer.IMPLANT + placer.RING_WIDTH // 2
    # the shield reaches up to the modulator's own vss tie on its ring, since wide metal 2 keeps 0.28 um
    # from any other piece
    high = max(high, modulator_tracks["vss"] + 200)
    drawing.add("met2", "vss", box(min(crossing) - WIDTH // 2, low, ring + 200, high))
    for y in shield_vias(low, high, modulator_tracks["vss"]):
        drawing.add("via1", "vss", square(ring, y, VIAS["via1"]))

    # phases from the divider to the level shifters, in the columns of the upper turns but far below them
    for instance, column in zip(shifters, ("vdd", "gate_n")):
        phase = net(instance, "in")
        x = inner[column]
        y = (shift_places[instance["name"]] * db.Point(0, shifter.tracks["in"])).y
        drawing.wire("met2", phase, x, channel[phase], x, y)
        drawing.stack(phase, x, channel[phase], "met2", "met3")
        drawing.stack(phase, x, y, "met2", "met3")
        drawing.wire("met3", phase, column_x + shifter.width - OVERLAP, y, x, y)
        column_top = (shift_places[instance["name"]] * db.Point(0, shifter.tracks["vddl"])).y
        drawing.stack("vddl", inner["vss"], column_top, "met2", "met3")
        drawing.wire("met3", "vddl", column_x + shifter.width - OVERLAP, column_top, inner["vss"], column_top)
    vddl_top = max((shift_places[one["name"]] * db.Point(0, shifter.tracks["vddl"])).y for one in shifters)
    drawing.wire("met2", "vddl", inner["vss"], channel["vddl"], inner["vss"], vddl_top)
    drawing.stack("vddl", inner["vss"], channel["vddl"], "met2", "met3")

    # modulator to preamplifier: gate_p straight, gate_n, vdd and vss turned
    modulator_right = column_x + modulator.width
    gate_p = modulator_tracks["outp"]
    drawing.wire("met3", "gate_p", modulator_right - OVERLAP, gate_p, preamp_x + OVERLAP, gate_p)
    for port, column, via_top in (("outn", "gate_n", "met3"), ("vdd", "vdd", "met3"), ("vss", "vss", "met4")):
        turn = "met4" if via_top == "met4" else "met2"
        preamp_port = "inn" if port == "outn" else port
        x, start, end = inner[column], modulator_tracks[port], preamp_tracks[preamp_port]
        net_name = net(by_cell["chopper_in"][0], port)
        drawing.wire("met3", net_name, modulator_right - OVERLAP, start, x, start)
        drawing.wire("met3", net_name, x, end, preamp_x + OVERLAP, end)
        drawing.wire(turn, net_name, x, start, x, end)
        for y in (start, end):
            drawing.stack(net_name, x, y, *sorted(("met3", turn)))

    # preamplifier to output modulator: amplified_p straight, amplified_n turned, ibias up to the top edge
    preamp_right = preamp_x + preamp.width
    drawing.wire("met3", "amplified_p", preamp_right - OVERLAP, preamp_tracks["outp"], demodulator_x + OVERLAP,
                 preamp_tracks["outp"])
    x, start, end = amplified["turn"], preamp_tracks["outn"], demodulator_tracks["inn"]
    drawing.wire("met3", "amplified_n", preamp_right - OVERLAP, start, x, start)
    drawing.wire("met2", "amplified_n", x, start, x, end)
    drawing.wire("met3", "amplified_n", x, end, demodulator_x + OVERLAP, end)
    for y in (start, end):
        drawing.stack("amplified_n", x, y, "met2", "met3")
    x, y = amplified["bias"], preamp_tracks["ibias"]
    drawing.wire("met3", "ibias", preamp_right - OVERLAP, y, x, y)
    drawing.stack("ibias", x, y, "met2", "met3")
    drawing.wire("met2", "ibias", x, y, x, height)

    # clock columns of the output modulator, and the outputs up to the top edge over a vss shield
    for net_name, x in right_columns.items():
        top_y = demodulator_tracks[net_name]
        drawing.wire("met1", net_name, x, channel[net_name], x, top_y)
        drawing.stack(net_name, x, channel[net_name], "met1", "met3")
        drawing.stack(net_name, x, top_y, "met1", "met3")
        drawing.wire("met3", net_name, right_edge - OVERLAP, top_y, x, top_y)
    for port, x in output_columns.items():
        y = demodulator_tracks[port]
        drawing.wire("met3", port, right_edge - OVERLAP, y, x, y)
        drawing.stack(port, x, y, "met3", "met4")
        drawing.wire("met4", port, x, y, x, height)
    crossing = [right_columns[net_name] for net_name in RIGHT_COLUMNS
                if demodulator_tracks[net_name] > max(demodulator_tracks[port] for port in output_columns)]
    low = min(demodulator_tracks[port] for port in output_columns) - WIDTH // 2 - CLOCK_DISTANCE
    high = max(demodulator_tracks[port] for port in output_columns) + WIDTH // 2 + CLOCK_DISTANCE
    ring = right_edge - placer.IMPLANT - placer.RING_WIDTH // 2
    low = min(low, demodulator_tracks["vss"] - 200)
    high = min(high, min(demodulator_tracks[net_name] for net_name in RIGHT_COLUMNS
                         if demodulator_tracks[net_name] > high - CLOCK_DISTANCE) - PAD // 2 - WIDE_SPACE)
    drawing.add("met2", "vss", box(ring - 200, low, max(crossing) + WIDTH // 2, high))
    for y in shield_vias(low, high, demodulator_tracks["vss"]):
        drawing.add("via1", "vss", square(ring, y, VIAS["via1"]))

    # divider: phases and vddl down to the channel, clk down to the bottom edge
    for net_name in ("phase1", "phase2", "vddl"):
        x = divider_tracks[net_name]
        drawing.stack(net_name, x, base + 300, "met3", "met4")
        drawing.wire("met4", net_name, x, channel[net_name], x, base + 300)
        drawing.stack(net_name, x, channel[net_name], "met3", "met4")
    x = divider_tracks["clk"]
    drawing.stack("clk", x, base + 300, "met3", "met4")
    drawing.wire("met4", "clk", x, 0, x, base + 300)

    # supplies on metal 5: vss along the top, vdd along the bottom, dropped onto the cells' tracks
    drops = defaultdict(list)
    left_vss, left_vdd = column_x + 12000, column_x + 20000
    right_vss, right_vdd = demodulator_x + 10000, demodulator_x + 20000
    for instance in shifters:
        trans = shift_places[instance["name"]]
        drops["vss", left_vss].append((trans * db.Point(0, shifter.tracks["vss"])).y)
        drops["vdd", left_vdd].append((trans * db.Point(0, shifter.tracks["vdd"])).y)
    drops["vss", left_vss].append(modulator_tracks["vss"])
    drops["vdd", left_vdd].append(modulator_tracks["vdd"])
    drops["vss", right_vss].append(demodulator_tracks["vss"])
    drops["vdd", right_vdd].append(demodulator_tracks["vdd"])
    drops["vss", divider_tracks["vss"]].append(rail_vss)
    rail_vdd = 300 + RAIL // 2
    for (net_name, x), heights in drops.items():
        rail = rail_vss if net_name == "vss" else rail_vdd
        drawing.wire("met5", net_name, x, min(heights + [rail]), x, max(heights + [rail]), RAIL)
        for y in heights:
            drawing.stack(net_name, x, y, "met3", "met5")
    drawing.wire("met5", "vss", 0, rail_vss, width, rail_vss, RAIL)
    drawing.wire("met5", "vdd", 0, rail_vdd, right_vdd + RAIL, rail_vdd, RAIL)

    # ports on metal at the edges
    pins = {
        "inp": ("met3", box(0, modulator_tracks["inp"] - WIDTH // 2, 800, modulator_tracks["inp"] + WIDTH // 2)),
        "inn": ("met3", box(0, modulator_tracks["inn"] - WIDTH // 2, 800, modulator_tracks["inn"] + WIDTH // 2)),
        "outp": ("met4", box(output_columns["outp"] - WIDTH // 2, height - 800, output_columns["outp"] + WIDTH // 2, height)),
        "outn": ("met4", box(output_columns["outn"] - WIDTH // 2, height - 800, output_columns["outn"] + WIDTH // 2, height)),
        "ibias": ("met2", box(amplified["bias"] - WIDTH // 2, height - 800, amplified["bias"] + WIDTH // 2, height)),
        "clk": ("met4", box(divider_tracks["clk"] - WIDTH // 2, 0, divider_tracks["clk"] + WIDTH // 2, 800)),
        "vddl": ("met3", box(width - 800, channel["vddl"] - WIDTH // 2, width, channel["vddl"] + WIDTH // 2)),
        "vss": ("met5", box(0, rail_vss - RAIL // 2, 2 * RAIL, rail_vss + RAIL // 2)),
        "vdd": ("met5", box(0, rail_vdd - RAIL // 2, 2 * RAIL, rail_vdd + RAIL // 2)),
    }
    if set(pins) != set(cell["ports"]):
        raise TopError(f"{name}: pins {sorted(pins)} do not match the ports {sorted(cell['ports'])}")

    if clashes := drawing.clashes_between_nets():
        raise TopError(f"{name}: wiring of different nets too close: {clashes[:3]}")
    if gaps := shield_gaps(drawing):
        raise TopError(f"{name}: a clock wire comes near an input wire without a shield: {gaps[:3]}")
    outline = db.Box(0, 0, width, height)
    for layer, by_net in drawing.shapes.items():
        index = layout.layer(*LAYERS[layer])
        for shapes in by_net.values():
            merged = db.Region(shapes).merged()
            if not (merged & db.Region(slot)).is_empty():
                raise TopError(f"{name}: {layer} wiring enters the slot of the ripple filter")
            top.shapes(index).insert(merged)
    # inner nets keep their names through the flat extraction
    for net_name in sorted({one for by_net in drawing.shapes.values() for one in by_net} - set(pins)):
        layer = next(layer for layer in ("met3", "met2", "met1", "met4") if drawing.shapes[layer][net_name])
        spot = drawing.shapes[layer][net_name][0].center()
        top.shapes(layout.layer(LAYERS[layer][0], 5)).insert(db.Text(net_name, db.Trans(spot.x, spot.y)))
    for port, (layer, shape) in pins.items():
        index = layout.layer(*PINS[layer])
        top.shapes(index).insert(shape)
        top.shapes(index).insert(db.Text(port, db.Trans(shape.center().x, shape.center().y)))
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(outline)

    path = out / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    port_labels(path, name, cell["ports"])
    if inside := slot_contents(path, name, slot):
        raise TopError(f"{name}: shapes in the slot of the ripple filter: {inside[:3]}")
    return {"path": path, "outline": outline, "slot": slot, "drawing": drawing, "layout": layout, "top": top}
