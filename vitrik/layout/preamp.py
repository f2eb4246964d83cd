import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cell as placer
from . import devices

RESISTOR, CAPACITOR = "res_xhigh_po_1p41", "cap_mim_m3_1"
LAYERS = {**placer.LAYERS, "met1.label": (68, 5), "via3": (70, 44), "met4": (71, 20), "met4.label": (71, 5),
          "capm": (89, 44)}
# guard-ring contacts along a fifth of each side, since every tap contact becomes a node of the substrate
# mesh that Magic's resistance extraction writes
RING_COVERAGE = 20

# all lengths in nm
# blocks of a column share the tap of their rings, which lie on one another with their implant
BLOCK_STEP = -(placer.RING_WIDTH + 2 * placer.IMPLANT)
BUS_GAP = 300
RING_GAP = 600
CHANNEL_MARGIN = 100
CHANNEL_PITCH = 700
BUS_PITCH = 700
BUS_WIDTH = 400
SEGMENT_SPACE = 1300
RISER_OFFSET = 350
EDGE_MARGIN = 300
# metal 3 keeps 1.34 um from a MIM plate (capm.11), and 0.4 um from metal 3 wider than 3 um (met3.3d)
PLATE_CLEARANCE = 1400
WIDE_SPACE = 400
TAP_SPACE = 270
IMPLANT_SPACE = 380
STUB_WIDTH = 600
# tracks of the steered sinks: vss between the outputs, and each feedback node beside one output only
STEER_TRACKS = {"cmfb": "0", "outn": "1", "vss": "2", "outp": "3", "dump": "4"}
# bus columns without differential signal between the two sides of X, of Z and of the output, since
# neighbouring columns would couple the two sides along the whole bus
SHIELDED = {"cm": "o0", "cmfb": "o1", "dump": "o2", "vref": "o3", "outn": "o4", "tail": "o5", "outp": "o6",
            "xn": "x0", "vss": "x1", "xp": "x2", "zn": "z0", "vdd": "z1", "zp": "z2"}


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
        # nfets go without a guard ring of their own, since the block's p-tap ring ties the substrate
        self.left = {device["name"]: dict(device, ring=RING_COVERAGE, guard=0 if device["type"].startswith("nfet") else 1)
                     for device in cell["devices"] if device["type"] not in devices.PASSIVES}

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


def fingers(device):
    return [dict(device, w=device["w"] / device["nf"], nf=1)] * int(device["nf"])


def abut(name, units, start, counts, ports):
    """Units of one gate, type and size as the fingers of one generated device, each sharing a stripe with the next.

    A stripe net that no other terminal of the cell uses stays inside the device and gets no riser."""
    parts = [finger for unit in units for finger in fingers(unit)]
    first = parts[0]
    for part in parts:
        if any(part[key] != first[key] for key in ("type", "g", "b")) or abs(part["w"] - first["w"]) > 1e-9 \
                or abs(part["l"] - first["l"]) > 1e-9:
            raise devices.DescriptionError(f"{name}: {part['name']} differs from {first['name']} in gate, body, type or size")
    stripes = [start]
    for part in parts:
        if stripes[-1] not in (part["d"], part["s"]):
            raise devices.DescriptionError(f"{name}: {part['name']} does not meet {stripes[-1]}")
        stripes.append(part["s"] if stripes[-1] == part["d"] else part["d"])
    own = defaultdict(int)
    for unit in units:
        for key in devices.TERMINALS:
            own[unit[key]] += 1
    inner = sorted({net for net in stripes[1:-1] if own[net] == counts[net] and net not in ports})
    return dict(first, name=name, w=first["w"] * len(parts), nf=len(parts), s=stripes[0], d=stripes[1],
                stripes=stripes, inner=inner, members=[unit["name"] for unit in units])


def plan(cell):
    """Blocks of rows around a channel in two columns, the resistor array and the compensation capacitors."""
    pick = Picker(cell)
    blocks = []
    counts = defaultdict(int)
    for device in cell["devices"]:
        for key in devices.TERMINALS + ("p", "m", "c0", "c1"):
            if key in device:
                counts[device[key]] += 1

    def block(name, rows, members, column, aligned=False, last=False, flipped=False, keys=None):
        blocks.append({"name": f"{cell['name']}_{name}", "ports": [], "devices": members, "rows": rows,
                       "column": column, "aligned": aligned, "shared_wells": not aligned, "last": last,
                       "flipped": flipped, "keys": keys or {}})

    def group(name, units, start):
        """Runs of abutted units, a new device wherever the next unit does not meet the last stripe."""
        found, run, stripe = [], [], start
        for number, unit in enumerate(units):
            if stripe not in (unit["d"], unit["s"]):
                found.append(abut(f"{name}{len(found) + 1}", run, begin, counts, cell["ports"]))
                following = units[number + 1:number + 2]
                run, stripe = [], unit["s"] if following and unit["d"] in (following[0]["d"], following[0]["s"]) else unit["d"]
            if not run:
                begin = stripe
            run.append(unit)
            for _ in range(int(unit["nf"])):
                stripe = unit["s"] if stripe == unit["d"] else unit["d"]
        found.append(abut(f"{name}{len(found) + 1}" if found else name, run, begin, counts, cell["ports"]))
        return found

    # input pair as ABBA in two rows, each quarter in its own well
    first, second = halves(pick.one("M1P")), halves(pick.one("M1N"))
    block("quad", [row([first[0], second[0]]), row([second[1], first[1]])], first + second, 1, aligned=True)

    # shunt and output devices over the quad, their channel below them so that their wells keep clear of
    # the quad's; steered sinks and loads in a row of their own atop the left column; both mirrored about
    # the middle
    steer_p, steer_n = pick.take("MCSP"), pick.take("MCSN")
    loads, dumps = pick.take("MLOAD"), pick.take("MDUMP")
    half = len(loads) // 2
    steer = [*group("MSTEERP", steer_p + loads[:half], "outp"), *group("MDUMP", dumps, "vss"),
             *group("MSTEERN", loads[half:] + steer_n[::-1], "cmfb")]
    shunt = [*group("MSHUNTP", [pick.one("M5P"), pick.one("M7P")], "vdd"), pick.one("MSENSE"), pick.one("MREFIN"),
             *group("MSHUNTN", [pick.one("M7N"), pick.one("M5N")], "outn")]
    block("output", [row(shunt)], shunt, 1, flipped=True)

    # fold sinks, each at the end of its side's fixed output stack, the two rows alike
    sink_p = group("MSINKP", pick.take("MCFP") + [pick.one("MBP")], "outp")
    sink_n = group("MSINKN", pick.take("MCFN") + [pick.one("MBN")], "outn")
    block("sinks", [row(sink_p), row(sink_n)], sink_p + sink_n, 0)

    # fold sources between the bias diodes, then the bias sources and the reference divider
    sources = group("MSOURCE", [pick.one("MPP"), *pick.take("MDIODE"), pick.one("MPN")], "zp")
    replicas, tails = pick.take("MRSRC"), pick.take("MTAIL")
    others = [pick.one("MDIV1"), *group("MBIASP", [replicas[0], *tails, *replicas[1:]], "vbc")]
    block("sources", [row(sources), row(others, False)], sources + others, 0)
    divider = pick.one("MDIV2")

    # reference and replica stacks, each beside a cascode
    replica = pick.take("MBREP")
    middle = len(replica) // 2
    stacks = [*group("MREF", pick.take("MREF"), "ibias"), *group("MLEG", pick.take("MLEG"), "vbp"),
              *group("MBREPA", replica[:middle], "yrep"), *group("MBREPB", replica[middle:], replica[middle]["d"])]
    cascodes = [pick.one("MKP"), pick.one("MKN"), pick.one("MKREP")]
    block("bias1", [row([stacks[0], cascodes[0]], False), row([stacks[1], cascodes[1]], False)],
          stacks[:2] + cascodes[:2], 0)
    # the lower divider, in a well on vref, ends the shorter row of the replica stack
    block("bias2", [row([stacks[2], cascodes[2]], False), row([stacks[3], divider], False)],
          stacks[2:] + cascodes[2:] + [divider], 0)
    block("steer", [row(steer)], steer, 0, last=True, keys=STEER_TRACKS)
    if pick.left:
        raise devices.DescriptionError(f"{cell['name']}: no block holds {', '.join(sorted(pick.left))}")

    segments = resistor_array(cell)
    capacitors = [device for device in passives(cell) if device["type"] == CAPACITOR]
    outside = {net for segment in segments for net in segment["heads"]} | set(cell["ports"])
    outside |= {device[key] for device in capacitors for key in ("c0", "c1")}
    used = defaultdict(set)
    for one in blocks:
        for device in one["devices"]:
            for net in placer.device_nets(device):
                used[net].add(one["name"])
    for one in blocks:
        nets = {net for device in one["devices"] for net in placer.device_nets(device)}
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
    flipped: bool = False

    def placement(self, x, y):
        return db.Trans(db.Trans.M0, x, y + self.outline.height()) if self.flipped else db.Trans(x, y)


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


def mim_places(pitch, segment, count, width, last_gap):
    """Left edges of the MIM units over the resistor row, each edge of a unit in a gap between segments.

    pitch is the segment pitch and segment the half width of a segment; the gap left of segment 0 counts too."""
    gap = pitch - 2 * segment
    for offset in range(EDGE_MARGIN, gap - EDGE_MARGIN + 1, 10):
        right = (offset + width) % pitch
        if EDGE_MARGIN <= right <= gap - EDGE_MARGIN:
            break
    else:
        raise placer.LayoutError("no MIM edge falls in the gaps of the resistor row")
    span = (offset + width) // pitch
    places, first = [], -1
    for _ in range(count):
        if first + span > last_gap:
            raise placer.LayoutError(f"the resistor row holds {len(places)} MIM units, not {count}")
        places.append(first * pitch + segment + offset)
        first += span + 1
    return places


def passive_block(layout, name, segments, capacitors, ports, gds_folder):
    """The resistor row with the compensation capacitors over it.

    Neighbours in a string share a head through a jumper on metal 2, so that a MIM edge, which lies in a gap
    between segments, crosses nothing below metal 2 (capm.10). Bottom heads drop to a channel below the
    plates and top heads rise to a channel above them, which also takes the top plates."""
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

    # segments, head jumpers and labels of the inner string nodes
    joined = {}
    for number, segment in enumerate(segments):
        x = number * pitch
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
        for side, head in enumerate(heads):
            net, y = segment["heads"][side], (head.bottom + head.top) // 20 * 10
            sheet.add("met1", net, head.moved(x, 0), generated=True)
            joined[(number, side)] = (number, side)
            if number and segments[number - 1]["heads"][side] == net:
                for spot in (x - pitch, x):
                    sheet.add("via1", net, placer.square(spot, y, 150))
                sheet.add("met2", net, placer.box(x - pitch - 200, y - 200, x + 200, y + 200))
                joined[(number, side)] = joined[(number - 1, side)]
                if net not in ports:
                    top.shapes(index["met1.label"]).insert(db.Text(net, db.Trans(x, y // 10 * 10)))

    # capacitor units over the row, mirrored about the middle
    groups = defaultdict(list)
    for device in capacitors:
        groups[device["c0"]].append(device)
    bottoms = {device["c1"] for device in capacitors}
    if len(bottoms) != 1 or len(groups) != 2:
        raise placer.LayoutError(f"{name}: expected two top-plate nets over one bottom-plate net")
    bottom_net = bottoms.pop()
    first, second = sorted(groups)
    units = groups[first][:len(groups[first]) // 2] + groups[second] + groups[first][len(groups[first]) // 2:]
    cells = [read_cell(layout, Path(gds_folder) / f"{capacitor_name(device)}.gds", capacitor_name(device)) for device in units]
    marks = [metal_pieces(layout, one, "capm") for one in cells]
    if any(len(found) != 1 for found in marks) or len({found[0].width() for found in marks}) != 1:
        raise placer.LayoutError(f"{name}: expected capacitor units of one size, each with one MIM plate")
    lefts = mim_places(pitch, outline.right, len(units), marks[0][0].width(), len(segments) - 1)
    plates, mims, stubs = [], [], defaultdict(list)
    for device, one, mark, left in zip(units, cells, marks, lefts):
        # turned so that the bottom plate's contact strip lies below the plate, away from the neighbours'
        # plates (capm.11) and from the top plate's stub
        turned = db.Trans(db.Trans.R270) * mark[0]
        trans = db.Trans(3, False, left - turned.left, (outline.bottom + outline.top) // 2 - turned.center().y)
        top.insert(db.CellInstArray(one.cell_index(), trans))
        plate, upper = metal_pieces(layout, one, "met3"), metal_pieces(layout, one, "met4")
        if len(plate) != 1 or not upper:
            raise placer.LayoutError(f"{one.name}: expected one metal 3 plate and a metal 4 top plate")
        plates.append(trans * plate[0])
        mims.append(trans * mark[0])
        top_plate = trans * max(upper, key=lambda piece: piece.area())
        stubs[device["c0"]].append(((top_plate.left + top_plate.right) // 20 * 10, top_plate.top))
    for one, other in zip(plates, plates[1:]):
        if other.left - one.right < placer.SPACE["met3"]:
            raise placer.LayoutError(f"{name}: capacitor plates at {one} and {other} too close")

    # a channel below the plates for the bottom heads, one above for the top heads and the top plates
    risers = defaultdict(list)
    for number, segment in enumerate(segments):
        for side in (0, 1):
            net = segment["heads"][side]
            if net in ports and joined[(number, side)] not in [spot for spot, _ in risers[side, net]]:
                risers[side, net].append((joined[(number, side)], number * pitch + (RISER_OFFSET if side else -RISER_OFFSET)))
    # vss between the two top-plate nets, which would couple along the whole row, then the resistor nets
    below = sorted({net for side, net in risers if side == 0})
    if "vss" not in {net for side, net in risers if side == 1}:
        raise placer.LayoutError(f"{name}: no top head on vss to part the top-plate tracks")
    above = [first, "vss", second] + sorted({net for side, net in risers if side == 1} - {first, second, "vss"})
    low = min(mims[0].bottom - PLATE_CLEARANCE, plates[0].bottom - WIDE_SPACE) - placer.TRACK_WIDTH // 2
    high = max(mims[0].top + PLATE_CLEARANCE, plates[0].top + WIDE_SPACE) + placer.TRACK_WIDTH // 2
    tracks = {0: {net: low - number * CHANNEL_PITCH for number, net in enumerate(below)},
              1: {net: high + number * CHANNEL_PITCH for number, net in enumerate(above)}}
    missing = [net for net in ports if not any(net == key for _, key in risers)]
    if missing:
        raise placer.LayoutError(f"{name}: no segment head on {', '.join(missing)}")
    taps = defaultdict(list)
    for (side, net), found in risers.items():
        y = (heads[side].bottom + heads[side].top) // 20 * 10
        track = tracks[side][net]
        for _, x in found:
            sheet.add("via1", net, placer.square(x, y, 150))
            sheet.add("met2", net, placer.box(x - placer.RISER // 2, min(y, track) - 200, x + placer.RISER // 2,
                                              max(y, track) + 200))
            sheet.add("via2", net, placer.square(x, track, 200))
            taps[side, net].append(x)
    for net, found in stubs.items():
        for centre, plate_top in found:
            sheet.add("met4", net, placer.box(centre - STUB_WIDTH // 2, plate_top - 1000, centre + STUB_WIDTH // 2,
                                              tracks[1][net] + 300))
            sheet.add("via3", net, placer.square(centre, tracks[1][net], 200))
            taps[1, net].append(centre)

    right = max(plates[-1].right, (len(segments) - 1) * pitch + outline.right)
    content = db.Box(min(plates[0].left, outline.left), min(tracks[0].values()) - placer.TRACK_WIDTH, right,
                     max(tracks[1].values()) + placer.TRACK_WIDTH)
    inner = content.enlarged(RING_GAP, RING_GAP)
    sides = (inner.left - placer.RING_WIDTH // 2, inner.right + placer.RING_WIDTH // 2)
    ring = placer.substrate_ring(top, index, inner, sheet, [(x, tracks[1]["vss"]) for x in sides])
    for side in (0, 1):
        for net, y in tracks[side].items():
            start = ring.left if (side, net) == (1, "vss") else min(taps[side, net]) - 300
            sheet.add("met3", net, placer.box(start, y - 200, ring.right, y + 200))
    for one, other in zip(plates, plates[1:]):
        middle = (one.bottom + one.top) // 20 * 10
        sheet.add("met3", bottom_net, placer.box(one.right - 500, middle - 1000, other.left + 500, middle + 1000))
    middle = (plates[-1].bottom + plates[-1].top) // 20 * 10
    sheet.add("met3", bottom_net, placer.box(plates[-1].right - 500, middle - 200, ring.right, middle + 200))
    for x in sides:
        via_stack(sheet, "vss", x, tracks[1]["vss"], "met1", "met3")
    check(sheet, name)
    for layer in ("met4",):
        for net in sheet.nets(layer):
            sheet.shapes[layer][net] = list(db.Region(sheet.shapes[layer][net]).merged().each())
    draw(sheet, top, index, ("met1", "via1", "met2", "via2", "met3", "via3", "met4"))
    exits = defaultdict(list)
    for side in (0, 1):
        for net, y in tracks[side].items():
            exits[net].append(y)
    exits[bottom_net].append(middle)
    return place_at_origin(top, ring, dict(exits), index)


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


def bus_order(columns, start=0):
    """Nets of the bus from the left and the height of the right column's foot, at least start. An exit from
    the left column must end left of a right-column exit of another net at nearly the same height, since both
    run on metal 3 to the bus, and the right column rises by a little wherever no order allows that."""
    for foot in range(start, start + placer.TRACK_PITCH * 4, 50):
        order = exit_order(columns, foot)
        if order:
            return order, foot
    raise placer.LayoutError("the exits of the two columns cross on metal 3 whatever the order of the bus")


def exit_order(columns, foot):
    heights = []
    for number, column in enumerate(columns):
        y, found = (0 if number == 0 else foot), []
        for block in column:
            found += [(net, y + exit_y) for net, spots in block.exits.items() for exit_y in spots]
            y += block.outline.height() + BLOCK_STEP
        heights.append(found)
    used = [{net for net, _ in found} for found in heights]
    after = defaultdict(set)
    for net, y in heights[0]:
        for other, other_y in heights[1]:
            if net != other and abs(y - other_y) < placer.TRACK_WIDTH + placer.SPACE["met3"]:
                after[net].add(other)
    nets = sorted(used[0] | used[1])

    def rank(net):
        return (0 if net not in used[1] else 2 if net not in used[0] else 1), SHIELDED.get(net, net), net

    return placer.ranked_order(nets, after, rank)


def free_band(metal3, count, highest):
    """The lowest track of a strip of count tracks that crosses the cell where no block has metal 3, such as
    over the upper row of a block, and at most highest."""
    reach = placer.TRACK_WIDTH // 2 + placer.SPACE["met3"]
    height = (count - 1) * placer.TRACK_PITCH + 2 * reach
    taken = sorted((piece.bbox().bottom, piece.bbox().top) for piece in metal3.merged().each())
    bottom = 0
    for low, high in taken:
        if low - bottom >= height:
            break
        bottom = max(bottom, high)
    return min(bottom + reach, highest)


def clear_of_rings(outline, blocks):
    """The outline moved out on every side where a block ring would lie beside the cell ring closer than the
    tap spacing allows. A block ring less than a ring width away overlaps the cell ring and merges with it."""
    reach = placer.RING_WIDTH + TAP_SPACE

    def apart(gaps):
        return any(placer.RING_WIDTH < gap < reach for gap in gaps)

    left, bottom, right, top = outline.left, outline.bottom, outline.right, outline.top
    if apart(one.left - outline.left for one in blocks):
        left -= reach
    if apart(one.bottom - outline.bottom for one in blocks):
        bottom -= reach
    if apart(outline.right - one.right for one in blocks):
        right += reach
    if apart(outline.top - one.top for one in blocks):
        top += reach
    return db.Box(left, bottom, right, top)


def cell_ring(top, index, outline, blocks, sheet, ties):
    """A p-tap ring on vss along the edge of outline, tied to metal 1 at ties only.

    Where a block reaches the edge, its own ring lies under this one, so contacts go only where no block is,
    since two contacts that overlap in part make a shape that no contact rule allows."""
    outer = outline.enlarged(-placer.IMPLANT, -placer.IMPLANT)
    inner = outer.enlarged(-placer.RING_WIDTH, -placer.RING_WIDTH)
    ring = db.Region(outer) - db.Region(inner)
    top.shapes(index["tap"]).insert(ring)
    top.shapes(index["li"]).insert(ring)
    # implant that closes a gap under the implant spacing between this ring and a block's
    covered = db.Region(blocks)
    implant = db.Region(outline) - db.Region(inner.enlarged(-placer.IMPLANT, -placer.IMPLANT))
    closed = (implant + covered).sized(IMPLANT_SPACE // 2).sized(-IMPLANT_SPACE // 2) & db.Region(outline)
    top.shapes(index["psdm"]).insert((closed - covered) + implant)
    for x, y in placer.ring_spots(inner, outer, placer.SPARSE_PITCH):
        near = placer.square(x, y, placer.CONTACT + 2 * placer.CONTACT)
        if covered.interacting(db.Region(near)).is_empty() and all(
                max(abs(x - tie_x), abs(y - tie_y)) > 2 * placer.CONTACT for tie_x, tie_y in ties):
            top.shapes(index["licon"]).insert(placer.square(x, y, placer.CONTACT))
    for x, y in ties:
        if not covered.interacting(db.Region(placer.square(x, y, 3 * placer.CONTACT))).is_empty():
            raise placer.LayoutError(f"the cell ring's tie at {x}, {y} lies on a block")
        top.shapes(index["licon"]).insert(placer.square(x, y, placer.CONTACT))
        top.shapes(index["mcon"]).insert(placer.square(x, y, placer.CONTACT))
        sheet.add("met1", "vss", placer.square(x, y, 400))


def build_preamp(cell, gds_folder, out_path=None):
    name = cell["name"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {key: layout.layer(*value) for key, value in LAYERS.items()}
    chosen = plan(cell)

    blocks = []
    for one in chosen.blocks:
        built = placer.build_cell(one, gds_folder, layout=layout, pins=False, sparse_ring=True, ring_gap=RING_GAP,
                                  margin=CHANNEL_MARGIN, pitch=CHANNEL_PITCH)
        height = built.outline.height()
        exits = {net: [height - built.tracks[net] if one["flipped"] else built.tracks[net]] for net in one["ports"]}
        blocks.append((Block(built.top, built.outline, exits, one["flipped"]), one["column"]))
    resistor_ports = sorted({net for segment in chosen.segments for net in segment["heads"]}
                            & ({*chosen.ports, "vss"} | {net for one in chosen.blocks for net in one["ports"]}))
    # the passives close the left column, below any block that must end it
    position = next((number for number, one in enumerate(chosen.blocks) if one["last"]), len(blocks))
    blocks.insert(position, (passive_block(layout, f"{name}_passives", chosen.segments, chosen.capacitors,
                                           resistor_ports, gds_folder), 0))

    # two columns of blocks facing one bus of metal 4 between them, the nets of the left column on its left
    sheet = placer.Sheet()
    columns = columns_of(blocks)
    if len(columns) != 2:
        raise placer.LayoutError(f"{name}: expected two columns of blocks, found {len(columns)}")
    # a right column a little shorter than the left one is centred on it, so that the block rings at both
    # ends lie on the cell ring
    heights = [sum(block.outline.height() + BLOCK_STEP for block in column) - BLOCK_STEP for column in columns]
    lift = heights[0] - heights[1]
    nets, foot = bus_order(columns, lift // 100 * 50 if 0 < lift <= 2 * placer.RING_WIDTH else 0)
    bus_left = max(block.outline.width() for block in columns[0]) + BUS_GAP
    spots = {net: bus_left + number * BUS_PITCH + BUS_WIDTH // 2 for number, net in enumerate(nets)}
    right = bus_left + (len(nets) - 1) * BUS_PITCH + BUS_WIDTH + BUS_GAP
    reach, placed = defaultdict(list), []
    for number, column in enumerate(columns):
        x, y = (0, 0) if number == 0 else (right, foot)
        for block in column:
            top.insert(db.CellInstArray(block.cell.cell_index(), block.placement(x, y)))
            placed.append(block.outline.moved(x, y))
            for net, found in block.exits.items():
                for exit_y in found:
                    ends = (x + block.outline.right - 200, spots[net] + 200) if number == 0 else (spots[net] - 200, x + 200)
                    sheet.add("met3", net, placer.box(*ends[:1], y + exit_y - 200, *ends[1:], y + exit_y + 200))
                    sheet.add("via3", net, placer.square(spots[net], y + exit_y, 200))
                    reach[net].append(y + exit_y)
            y += block.outline.height() + BLOCK_STEP
    buses = [(spots, reach)]
    total_width = right + max(block.outline.width() for block in columns[1])

    # a strip of metal 3 across the top joins the buses and carries the ports
    content = top.bbox()
    count = defaultdict(int)
    for spots, _ in buses:
        for net in spots:
            count[net] += 1
    missing = [port for port in chosen.ports if not count[port]]
    if missing:
        raise placer.LayoutError(f"{name}: no block reaches the ports {', '.join(missing)}")
    # inputs and outputs at the two ends of the strip, the supplies and the bias between them
    strip_nets = sorted((net for net in count if count[net] > 1 or net in chosen.ports),
                        key=lambda net: (0 if net.startswith("in") else 2 if net.startswith("out") else 1, net))
    metal3 = db.Region(top.begin_shapes_rec(index["met3"]))
    for net in sheet.nets("met3"):
        metal3 += sheet.region("met3", net)
    base = free_band(metal3, len(strip_nets), content.top + BUS_GAP)
    strip = {net: base + number * CHANNEL_PITCH for number, net in enumerate(strip_nets)}
    for spots, reach in buses:
        for net, spot in spots.items():
            low, high = min(reach[net]), max(reach[net])
            if net in strip:
                low, high = min(low, strip[net]), max(high, strip[net])
                sheet.add("via3", net, placer.square(spot, strip[net], 200))
            sheet.add("met4", net, placer.box(spot - BUS_WIDTH // 2, low - 300, spot + BUS_WIDTH // 2, high + 300))
            if net not in chosen.ports:
                top.shapes(index["met4.label"]).insert(db.Text(net, db.Trans(spot, low)))

    # the cell ring lies on the rings of the blocks at the cell's edge
    outline = db.Box(0, 0, total_width, base + len(strip_nets) * CHANNEL_PITCH)
    for one in placed:
        outline += one
    for layer in ("met3", "met4"):
        for net in sheet.nets(layer):
            outline += sheet.region(layer, net).bbox()
    outline = clear_of_rings(outline, placed)
    middle = placer.IMPLANT + placer.RING_WIDTH // 2
    ties = [(buses[0][0]["vss"], outline.bottom + middle), (buses[0][0]["vss"], outline.top - middle)]
    cell_ring(top, index, outline, placed, sheet, ties)
    for x, y in ties:
        via_stack(sheet, "vss", x, y, "met1", "met4")
        sheet.add("met3", "vss", placer.box(x - 250, y - 250, x + 250, y + 250))
    sheet.add("met4", "vss", placer.box(ties[0][0] - BUS_WIDTH // 2, ties[0][1] - 300, ties[0][0] + BUS_WIDTH // 2,
                                        ties[1][1] + 300))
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

    for layer in ("met3", "met4"):
        for net in sheet.nets(layer):
            sheet.shapes[layer][net] = list(db.Region(sheet.shapes[layer][net]).merged().each())
    if clashes := sheet.clashes("met3"):
        raise placer.LayoutError(f"{name}: met3 of different nets too close: {clashes[:3]}")
    sheet.thin_vias("via3", placer.VIA_PITCH["via2"])
    draw(sheet, top, index, ("met1", "via1", "met2", "via2", "met3", "via3", "met4"))
    top.shapes(index["boundary"]).insert(outline)
    top.transform(db.Trans(-outline.left, -outline.bottom))
    if out_path:
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(out_path), options)
    return layout, top, outline.moved(-outline.left, -outline.bottom)
