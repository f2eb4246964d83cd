import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cell as placer
from . import devices

RESISTOR, CAPACITOR = "res_xhigh_po_1p41", "cap_mim_m3_1"
LAYERS = {**placer.LAYERS, "met1.label": (68, 5), "via3": (70, 44), "met4": (71, 20), "met4.label": (71, 5)}
ROW_MOST = 6
# guard-ring contacts along a fifth of each side, since every tap contact becomes a node of the substrate
# mesh that Magic's resistance extraction writes
RING_COVERAGE = 20

# all lengths in nm
BLOCK_GAP = 1500
BUS_GAP = 1500
BUS_PITCH = 800
BUS_WIDTH = 400
SEGMENT_SPACE = 1300
RISER_OFFSET = 350
PLATE_GAP = 3000
# metal 3 keeps 1.34 um from a MIM plate (capm.11)
PLATE_CLEARANCE = 1800
STUB_WIDTH = 600


def passives(cell):
    return [device for device in cell["devices"] if device["type"] in devices.PASSIVES]


def resistor_name(device):
    return f"{RESISTOR}_l{devices.number(device['l'])}"


def capacitor_name(device):
    return f"{CAPACITOR}_w{devices.number(device['w'])}_l{devices.number(device['l'])}"


def passive_items(cells):
    """Generator calls for every resistor and capacitor variant, as (name, generator, parameters)."""
    found = {}
    for one in (device for cell in cells for device in passives(cell)):
        if one["type"] == RESISTOR:
            found[resistor_name(one)] = (RESISTOR, {"w": one["w"], "l": one["l"], "m": 1, "nx": 1, "guard": 0,
                                                    "full_metal": 1})
        else:
            found[capacitor_name(one)] = (CAPACITOR, {"w": one["w"], "l": one["l"], "nx": 1, "ny": 1})
    return [(name, kind, parameters) for name, (kind, parameters) in sorted(found.items())]


def placed_cells(cells):
    """The transistor cells that the placer draws: a cell with passives becomes its blocks."""
    found = []
    for cell in cells:
        found += plan(cell).blocks if passives(cell) else [cell]
    return found


@dataclass
class Plan:
    blocks: list
    segments: list
    capacitors: list
    ports: list = field(default_factory=list)


class Picker:
    def __init__(self, cell):
        self.cell = cell
        self.left = {device["name"]: dict(device, ring=RING_COVERAGE) for device in cell["devices"]
                     if device["type"] not in devices.PASSIVES}

    def take(self, prefix, required=True):
        pattern = re.compile(rf"{prefix}(\d*)")
        found = sorted((int(match.group(1) or 0), name) for name in self.left if (match := pattern.fullmatch(name)))
        if required and not found:
            raise devices.DescriptionError(f"{self.cell['name']}: no device {prefix}")
        return [self.left.pop(name) for _, name in found]

    def one(self, name):
        found = self.take(name)
        if len(found) != 1:
            raise devices.DescriptionError(f"{self.cell['name']}: expected one device {name}")
        return found[0]


def halves(device):
    if device["nf"] % 2:
        raise devices.DescriptionError(f"{device['name']}: the common-centroid quad needs an even finger count")
    return [dict(device, name=f"{device['name']}_{index}", w=device["w"] / 2, nf=device["nf"] // 2) for index in (1, 2)]


def row(names, dummies=True):
    return {"devices": [device["name"] for device in names], "dummies": dummies}


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def plan(cell):
    """Blocks of rows around a channel in two columns, the resistor array and the compensation capacitors."""
    pick = Picker(cell)
    blocks = []

    def block(name, rows, members, column, aligned=False):
        blocks.append({"name": f"{cell['name']}_{name}", "ports": [], "devices": members, "rows": rows,
                       "column": column, "aligned": aligned})

    # input pair as ABBA in two rows, each quarter in its own well
    first, second = halves(pick.one("M1P")), halves(pick.one("M1N"))
    block("quad", [row([first[0], second[0]]), row([second[1], first[1]])], first + second, 1, aligned=True)

    # shunt and output devices over the output sinks, both mirrored about the middle
    shunt = [pick.one("M5P"), pick.one("M7P"), pick.one("MSENSE"), pick.one("MREFIN"), pick.one("M7N"), pick.one("M5N")]
    steer_p, steer_n = pick.take("MCSP"), pick.take("MCSN")
    loads, dumps = pick.take("MLOAD"), pick.take("MDUMP")
    steer = steer_p + loads[:len(loads) // 2] + dumps + loads[len(loads) // 2:] + steer_n[::-1]
    block("output", [row(steer), row(shunt)], steer + shunt, 1)

    # fold and output sinks, the first of each fixed stack beside the fold sinks
    fixed_p, fixed_n = pick.take("MCFP"), pick.take("MCFN")
    sinks = [fixed_p[0], pick.one("MBP"), pick.one("MBN"), fixed_n[0]]
    rest = fixed_p[1:][::-1] + fixed_n[1:]
    block("sinks", [row(sinks), row(rest)] if rest else [row(sinks)], sinks + rest, 0)

    # fold sources, the bias sources that mirror them and the reference divider
    diodes, replicas, tails = pick.take("MDIODE"), pick.take("MRSRC"), pick.take("MTAIL")
    sources = [pick.one("MPP"), *diodes, pick.one("MPN")]
    others = [pick.one("MDIV1"), *replicas[:len(replicas) // 2], *tails, *replicas[len(replicas) // 2:], pick.one("MDIV2")]
    block("sources", [row(sources), row(others, False)], sources + others, 0)

    # cascodes, reference and replica stacks
    stacks = [pick.one("MKP"), pick.one("MKREP"), pick.one("MKN")] + pick.take("MREF") + pick.take("MLEG") + pick.take("MBREP")
    rows = chunks(stacks, ROW_MOST)
    for number, start in enumerate(range(0, len(rows), 2), 1):
        pairs = rows[start:start + 2]
        block(f"bias{number}", [row(one, False) for one in pairs], [device for one in pairs for device in one], 0)
    if pick.left:
        raise devices.DescriptionError(f"{cell['name']}: no block holds {', '.join(sorted(pick.left))}")

    segments = resistor_array(cell)
    capacitors = [device for device in passives(cell) if device["type"] == CAPACITOR]
    outside = {net for segment in segments for net in segment["heads"]} | set(cell["ports"])
    outside |= {device[key] for device in capacitors for key in ("c0", "c1")}
    used = defaultdict(set)
    for one in blocks:
        for device in one["devices"]:
            for key in devices.TERMINALS:
                used[device[key]].add(one["name"])
    for one in blocks:
        nets = {device[key] for device in one["devices"] for key in devices.TERMINALS}
        one["ports"] = sorted(net for net in nets if net in outside or len(used[net]) > 1 or net == "vss")
        if "vss" not in one["ports"]:
            one["ports"].append("vss")
    return Plan(blocks, segments, capacitors, list(cell["ports"]))


def chain(prefix, resistors, start):
    """Segments of a series string in order from the net start, each with its two nets."""
    by_node = defaultdict(list)
    for device in resistors:
        by_node[device["p"]].append(device)
        by_node[device["m"]].append(device)
    ends = [node for node, found in by_node.items() if len(found) == 1]
    if len(ends) != 2:
        raise devices.DescriptionError(f"the resistors {prefix} do not form one series string")
    if start not in ends:
        raise devices.DescriptionError(f"the resistors {prefix} do not end on {start}")
    node, ordered, left = start, [], list(resistors)
    while left:
        device = next(one for one in left if node in (one["p"], one["m"]))
        left.remove(device)
        following = device["m"] if device["p"] == node else device["p"]
        ordered.append((device, node, following))
        node = following
    return ordered


def resistor_array(cell):
    """One row of unit segments: a dummy, one load half, the degeneration units, the other load half, a dummy.

    Each segment carries (bottom net, top net), alternating so that neighbours in a string share a head."""
    found = [device for device in passives(cell) if device["type"] == RESISTOR]
    if not found:
        raise devices.DescriptionError(f"{cell['name']}: no resistor")
    units = {(device["w"], device["l"]) for device in found}
    if len(units) != 1:
        raise devices.DescriptionError(f"{cell['name']}: the resistors are not one unit segment")
    degeneration = [device for device in found if re.fullmatch(r"RS\d+", device["name"])]
    load_p = chain("RLP", [device for device in found if re.fullmatch(r"RLP\d+", device["name"])], "outp")
    load_n = chain("RLN", [device for device in found if re.fullmatch(r"RLN\d+", device["name"])], "cm")
    if len(degeneration) + len(load_p) + len(load_n) != len(found):
        raise devices.DescriptionError(f"{cell['name']}: a resistor is neither RS nor RL")
    body = {device["b"] for device in found}
    if body != {"vss"}:
        raise devices.DescriptionError(f"{cell['name']}: resistor bodies must be on vss")
    unit = found[0]

    def strung(ordered, flip):
        out = []
        for index, (device, start, end) in enumerate(ordered):
            heads = (start, end) if (index % 2 == 0) != flip else (end, start)
            out.append({"name": device["name"], "device": device, "heads": heads})
        return out

    # the first string ends on its top head, so the second string starts from a top head too
    first = strung(load_p, False)
    dummy = {"name": "DUMMY", "device": unit, "heads": ("vss", "vss")}
    middle = [{"name": device["name"], "device": device, "heads": (device["m"], device["p"])} for device in degeneration]
    second = strung(load_n, False)
    return [dummy, *first, *middle, *second, dict(dummy, name="DUMMYR")]


def read_cell(layout, path, name):
    if not path.is_file():
        raise placer.LayoutError(f"device GDS {path} is missing; run the device step first")
    if layout.has_cell(name):
        return layout.cell(name)
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        raise placer.LayoutError(f"{path} has no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


def metal_pieces(layout, cell, key):
    index = layout.find_layer(*LAYERS[key])
    if index is None:
        return []
    return sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()),
                  key=lambda one: (one.bottom, one.left))


@dataclass
class Block:
    cell: db.Cell
    outline: db.Box
    exits: dict


def via_stack(sheet, net, x, y, low, high):
    """Vias and pads from metal low up to metal high at one spot."""
    order = ["met1", "met2", "met3", "met4"]
    for lower in order[order.index(low):order.index(high)]:
        upper = order[order.index(lower) + 1]
        via = {"met1": "via1", "met2": "via2", "met3": "via3"}[lower]
        sheet.add(via, net, placer.square(x, y, 150 if via == "via1" else 200))
        if upper != high:
            sheet.add(upper, net, placer.square(x, y, 400))


def draw(sheet, top, index, layers):
    for layer in layers:
        for shapes in sheet.shapes[layer].values():
            top.shapes(index[layer]).insert(db.Region(shapes).merged())


def resistor_block(layout, name, segments, ports, gds_folder):
    top = layout.create_cell(name)
    index = {key: layout.layer(*value) for key, value in LAYERS.items()}
    unit = read_cell(layout, Path(gds_folder) / f"{resistor_name(segments[0]['device'])}.gds",
                     resistor_name(segments[0]["device"]))
    heads = metal_pieces(layout, unit, "met1")
    if len(heads) != 2:
        raise placer.LayoutError(f"{unit.name}: expected two heads on metal 1, found {len(heads)}")
    outline = unit.bbox()
    pitch = outline.width() + SEGMENT_SPACE
    sheet = placer.Sheet()
    nets = sorted(ports)
    base = outline.top + placer.CHANNEL_MARGIN
    tracks = {net: base + number * placer.TRACK_PITCH for number, net in enumerate(nets)}
    channel_top = base + (len(nets) - 1) * placer.TRACK_PITCH + placer.CHANNEL_MARGIN

    # segments, head jumpers and labels of the inner string nodes
    joined = {}
    for number, segment in enumerate(segments):
        x = number * pitch
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
        for side, head in enumerate(heads):
            net = segment["heads"][side]
            sheet.add("met1", net, head.moved(x, 0), generated=True)
            joined[(number, side)] = (number, side)
            if number and segments[number - 1]["heads"][side] == net:
                sheet.add("met1", net, placer.box(x - pitch, head.bottom, x, head.top))
                joined[(number, side)] = joined[(number - 1, side)]
                if net not in ports:
                    top.shapes(index["met1.label"]).insert(db.Text(net, db.Trans(x - pitch // 2, (head.bottom + head.top) // 20 * 10)))

    # one riser for each joined group of heads on a port net
    risen, taps = set(), defaultdict(list)
    for number, segment in enumerate(segments):
        for side, head in enumerate(heads):
            net = segment["heads"][side]
            if net not in ports or joined[(number, side)] in risen:
                continue
            risen.add(joined[(number, side)])
            x = number * pitch + (RISER_OFFSET if side else -RISER_OFFSET)
            y = (head.bottom + head.top) // 20 * 10
            sheet.add("via1", net, placer.square(x, y, 150))
            sheet.add("met2", net, placer.box(x - placer.RISER // 2, y - 200, x + placer.RISER // 2, tracks[net] + 200))
            sheet.add("via2", net, placer.square(x, tracks[net], 200))
            taps[net].append(x)
    missing = [net for net in ports if net not in taps]
    if missing:
        raise placer.LayoutError(f"{name}: no segment head on {', '.join(missing)}")

    content = db.Box(outline.left, outline.bottom, (len(segments) - 1) * pitch + outline.right, channel_top)
    inner = content.enlarged(placer.RING_GAP, placer.RING_GAP)
    sides = (inner.left - placer.RING_WIDTH // 2, inner.right + placer.RING_WIDTH // 2)
    ring = placer.substrate_ring(top, index, inner, sheet, [(x, tracks["vss"]) for x in sides])
    for net, y in tracks.items():
        sheet.add("met3", net, placer.box(min(taps[net]) - 200 if net != "vss" else ring.left, y - 200, ring.right,
                                          y + 200))
    for x in sides:
        via_stack(sheet, "vss", x, tracks["vss"], "met1", "met3")
    check(sheet, name)
    draw(sheet, top, index, ("met1", "via1", "met2", "via2", "met3"))
    return place_at_origin(top, ring, {net: [y] for net, y in tracks.items()}, index)


def capacitor_block(layout, name, capacitors, gds_folder):
    """Capacitor units in one row, mirrored about the middle, bottom plates joined on metal 3.

    Each top plate rises on metal 4 past the plates' edge and drops to its net's metal 3 track."""
    top = layout.create_cell(name)
    index = {key: layout.layer(*value) for key, value in LAYERS.items()}
    groups = defaultdict(list)
    for device in capacitors:
        groups[device["c0"]].append(device)
    bottoms = {device["c1"] for device in capacitors}
    if len(bottoms) != 1 or len(groups) != 2:
        raise placer.LayoutError(f"{name}: expected two top-plate nets over one bottom-plate net")
    bottom_net = bottoms.pop()
    first, second = sorted(groups)
    units = groups[first][:len(groups[first]) // 2] + groups[second] + groups[first][len(groups[first]) // 2:]
    sheet = placer.Sheet()
    x, plates, stubs = 0, [], defaultdict(list)
    for device in units:
        unit = read_cell(layout, Path(gds_folder) / f"{capacitor_name(device)}.gds", capacitor_name(device))
        plate = metal_pieces(layout, unit, "met3")
        upper = metal_pieces(layout, unit, "met4")
        if len(plate) != 1 or not upper:
            raise placer.LayoutError(f"{unit.name}: expected one metal 3 plate and a metal 4 top plate")
        trans = db.Trans(x - plate[0].left, -plate[0].bottom)
        top.insert(db.CellInstArray(unit.cell_index(), trans))
        plates.append(trans * plate[0])
        top_plate = trans * max(upper, key=lambda one: one.area())
        stubs[device["c0"]].append(((top_plate.left + top_plate.right) // 20 * 10, top_plate.top))
        x = plates[-1].right + PLATE_GAP
    right = plates[-1].right + 2 * placer.CLEARANCE
    tracks = {net: plates[0].top + PLATE_CLEARANCE + placer.TRACK_WIDTH // 2 + number * placer.TRACK_PITCH
              for number, net in enumerate(sorted(groups))}
    for net, found in stubs.items():
        for centre, plate_top in found:
            sheet.add("met4", net, placer.box(centre - STUB_WIDTH // 2, plate_top - 1000, centre + STUB_WIDTH // 2,
                                              tracks[net] + 300))
            sheet.add("via3", net, placer.square(centre, tracks[net], 200))
        start = min(centre for centre, _ in found)
        sheet.add("met3", net, placer.box(start - 300, tracks[net] - 200, right, tracks[net] + 200))
    for one, other in zip(plates, plates[1:]):
        middle = (one.bottom + one.top) // 20 * 10
        sheet.add("met3", bottom_net, placer.box(one.right - 500, middle - 1000, other.left + 500, middle + 1000))
    middle = (plates[-1].bottom + plates[-1].top) // 20 * 10
    sheet.add("met3", bottom_net, placer.box(plates[-1].right - 500, middle - 200, right, middle + 200))
    for layer in ("met3", "met4"):
        for net in sheet.nets(layer):
            sheet.shapes[layer][net] = list(db.Region(sheet.shapes[layer][net]).merged().each())
    draw(sheet, top, index, ("met3", "via3", "met4"))
    outline = top.bbox()
    outline = db.Box(outline.left, outline.bottom, right, outline.top + placer.CLEARANCE)
    exits = {bottom_net: [middle], **{net: [y] for net, y in tracks.items()}}
    return place_at_origin(top, outline, exits, index)


def check(sheet, name):
    for layer, pitch in placer.VIA_PITCH.items():
        sheet.thin_vias(layer, pitch)
    for layer in placer.SPACE:
        sheet.close_gaps(layer)
        if clashes := sheet.clashes(layer):
            raise placer.LayoutError(f"{name}: {layer} of different nets too close: {clashes[:3]}")


def place_at_origin(top, outline, exits, index):
    top.shapes(index["boundary"]).insert(outline)
    top.transform(db.Trans(-outline.left, -outline.bottom))
    moved = {net: [y - outline.bottom for y in found] for net, found in exits.items()}
    return Block(top, outline.moved(-outline.left, -outline.bottom), moved)


def columns_of(blocks):
    """Blocks by their column, each column from the bottom up in the order given."""
    columns = defaultdict(list)
    for block, column in blocks:
        columns[column].append(block)
    return [columns[number] for number in sorted(columns)]


def build_preamp(cell, gds_folder, out_path=None):
    name = cell["name"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {key: layout.layer(*value) for key, value in LAYERS.items()}
    chosen = plan(cell)

    blocks = []
    for one in chosen.blocks:
        built = placer.build_cell(one, gds_folder, layout=layout, pins=False, sparse_ring=True)
        blocks.append((Block(built.top, built.outline, {net: [built.tracks[net]] for net in one["ports"]}), one["column"]))
    resistor_ports = sorted({net for segment in chosen.segments for net in segment["heads"]}
                            & ({*chosen.ports, "vss"} | {net for one in chosen.blocks for net in one["ports"]}))
    blocks.append((resistor_block(layout, f"{name}_resistors", chosen.segments, resistor_ports, gds_folder), 0))
    blocks.append((capacitor_block(layout, f"{name}_capacitors", chosen.capacitors, gds_folder), 1))

    # columns of blocks, each with a bus of metal 4 on its right
    sheet = placer.Sheet()
    buses, x = [], 0
    for column in columns_of(blocks):
        width = max(block.outline.width() for block in column)
        nets = sorted({net for block in column for net in block.exits})
        bus_left = x + width + BUS_GAP
        spots = {net: bus_left + number * BUS_PITCH + BUS_WIDTH // 2 for number, net in enumerate(nets)}
        y, reach = 0, defaultdict(list)
        for block in column:
            top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(x, y)))
            for net, found in block.exits.items():
                for exit_y in found:
                    sheet.add("met3", net, placer.box(x + block.outline.right - 200, y + exit_y - 200, spots[net] + 200,
                                                      y + exit_y + 200))
                    sheet.add("via3", net, placer.square(spots[net], y + exit_y, 200))
                    reach[net].append(y + exit_y)
            y += block.outline.height() + BLOCK_GAP
        buses.append((spots, reach))
        x = bus_left + len(nets) * BUS_PITCH + BUS_GAP
    total_width = x

    # a strip of metal 3 across the top joins the buses and carries the ports
    content = top.bbox()
    count = defaultdict(int)
    for spots, _ in buses:
        for net in spots:
            count[net] += 1
    missing = [port for port in chosen.ports if not count[port]]
    if missing:
        raise placer.LayoutError(f"{name}: no block reaches the ports {', '.join(missing)}")
    strip_nets = sorted(net for net in count if count[net] > 1 or net in chosen.ports)
    base = content.top + BUS_GAP
    strip = {net: base + number * placer.TRACK_PITCH for number, net in enumerate(strip_nets)}
    for spots, reach in buses:
        for net, spot in spots.items():
            low, high = min(reach[net]), max(reach[net])
            if net in strip:
                high = strip[net]
                sheet.add("via3", net, placer.square(spot, strip[net], 200))
            sheet.add("met4", net, placer.box(spot - BUS_WIDTH // 2, low - 300, spot + BUS_WIDTH // 2, high + 300))
            if net not in chosen.ports:
                top.shapes(index["met4.label"]).insert(db.Text(net, db.Trans(spot, low)))

    content = top.bbox() + db.Box(0, 0, total_width, base + len(strip_nets) * placer.TRACK_PITCH)
    for layer in ("met3", "met4"):
        for net in sheet.nets(layer):
            content += sheet.region(layer, net).bbox()
    inner = content.enlarged(placer.RING_GAP, placer.RING_GAP)
    sides = (inner.left - placer.RING_WIDTH // 2, inner.right + placer.RING_WIDTH // 2)
    outline = placer.substrate_ring(top, index, inner, sheet, [(x, strip["vss"]) for x in sides])
    for net, y in strip.items():
        xs = [spots[net] for spots, _ in buses if net in spots]
        if net in chosen.ports:
            x0, x1 = outline.left, outline.right
        else:
            x0, x1 = min(xs) - 200, max(xs) + 200
        track = placer.box(x0, y - placer.TRACK_WIDTH // 2, x1, y + placer.TRACK_WIDTH // 2)
        sheet.add("met3", net, track)
        if net in chosen.ports:
            top.shapes(index["met3.pin"]).insert(track)
            top.shapes(index["met3.pin"]).insert(db.Text(net, db.Trans(x0 + placer.TRACK_WIDTH, y)))
    for x in sides:
        via_stack(sheet, "vss", x, strip["vss"], "met1", "met3")

    for layer in ("met3", "met4"):
        for net in sheet.nets(layer):
            sheet.shapes[layer][net] = list(db.Region(sheet.shapes[layer][net]).merged().each())
    draw(sheet, top, index, ("met1", "via1", "met2", "via2", "met3", "via3", "met4"))
    top.shapes(index["boundary"]).insert(outline)
    top.transform(db.Trans(-outline.left, -outline.bottom))
    if out_path:
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(out_path), options)
    return layout, top, outline.moved(-outline.left, -outline.bottom)
