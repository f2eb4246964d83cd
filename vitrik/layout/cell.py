import heapq
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import devices

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3.pin": (70, 16), "met3.label": (70, 5), "psdm": (94, 20), "boundary": (235, 4),
}
WIRING = ("met1", "via1", "met2", "via2", "met3")
WELL, THICK = (64, 20), (75, 20)
SPACE = {"met1": 140, "met2": 140, "met3": 300}
VIA_PITCH = {"via1": 320, "via2": 400}

# all lengths in nm
WELL_GAP = 2000
NWELL_GAP = 1300
TAP_GAP = 600
HVI_GAP = 800
CHANNEL_MARGIN = 1200
TRACK_PITCH = 800
TRACK_WIDTH = 400
TRACK_MIN = 1000
RISER = 300
STRAP_GAP = 400
CLEARANCE = 300
COLUMN_GAP = 500
SHIFT = 250
SHIFT_MAX = 4000
RING_GAP = 1500
RING_WIDTH = 410
CONTACT = 170
CONTACT_PITCH = 500
SPARSE_PITCH = 10000
IMPLANT = 130


class LayoutError(RuntimeError):
    pass


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


@dataclass
class Footprint:
    name: str
    bbox: db.Box
    ring: db.Box
    ring_metal: db.Box
    stripes: list
    pads: list


def read_footprint(path, name, fingers, guard=True):
    """Terminals of a generated device in its own coordinates, checked against what the generator is known to draw.

    A device without a guard ring takes its outline for the ring and has no body terminal."""
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(name):
        raise LayoutError(f"{path} has no cell {name}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LayoutError(f"{path} has a database unit of {layout.dbu} um, not 0.001")
    cell = layout.cell(name)

    def region(key):
        index = layout.find_layer(*LAYERS[key])
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    diff, poly, tap, metal = region("diff"), region("poly"), region("tap"), region("met1")
    if diff.is_empty() or tap.is_empty() != (not guard):
        raise LayoutError(f"{name}: no diffusion, or a guard ring {'missing' if guard else 'drawn'}")
    stripes, pads, rings = [], [], []
    for polygon in metal.each():
        piece = db.Region(polygon)
        if not piece.interacting(diff).is_empty():
            stripes.append(polygon.bbox())
        elif not piece.interacting(tap).is_empty():
            rings.append(polygon.bbox())
        elif not piece.interacting(poly).is_empty():
            pads.append(polygon.bbox())
        else:
            raise LayoutError(f"{name}: metal 1 at {polygon.bbox()} is on no diffusion, tap or poly")
    stripes.sort(key=lambda one: one.left)
    channel = diff.bbox()
    if len(stripes) != fingers + 1:
        raise LayoutError(f"{name}: {len(stripes)} source and drain stripes, expected {fingers + 1}")
    if guard and (len(rings) != 1 or rings[0].left <= channel.right):
        raise LayoutError(f"{name}: expected metal 1 on the right side of the guard ring only, found {len(rings)} pieces")
    sided = []
    for pad in pads:
        if pad.bottom >= channel.top:
            sided.append((pad, 1))
        elif pad.top <= channel.bottom:
            sided.append((pad, -1))
        else:
            raise LayoutError(f"{name}: gate pad at {pad} lies beside the channel")
    if not poly.not_interacting(db.Region([pad for pad, _ in sided])).is_empty():
        raise LayoutError(f"{name}: a gate has no metal 1 pad")
    if not guard:
        return Footprint(name, cell.bbox(), cell.bbox(), None, stripes, sided)
    return Footprint(name, cell.bbox(), tap.bbox(), rings[0], stripes, sided)


def stripe_nets(device, count):
    """Net of each source and drain stripe. A device may name them, so that its fingers are several abutted units."""
    if "stripes" in device:
        if len(device["stripes"]) != count:
            raise LayoutError(f"{device['name']}: {len(device['stripes'])} stripe nets for {count} stripes")
        return list(device["stripes"])
    return [device["s"] if index % 2 == 0 else device["d"] for index in range(count)]


def device_nets(device):
    """Nets that a device brings to the channel, once for each terminal."""
    if "stripes" not in device:
        return [device[key] for key in devices.TERMINALS]
    inner = set(device.get("inner", ()))
    return [net for net in device["stripes"] if net not in inner] + [device["g"], device["b"]]


def terminals(device, footprint):
    """The generator's metal 1 with the net of each piece: [(net, box)]."""
    found = list(zip(stripe_nets(device, len(footprint.stripes)), footprint.stripes))
    found += [(device["g"], pad) for pad, _ in footprint.pads]
    return found + ([(device["b"], footprint.ring_metal)] if footprint.ring_metal else [])


def risers(device, footprint, track):
    """Wiring from one device to its tracks, with the channel above: ({layer: [(net, box)]}, [(net, x)]).

    track(net) gives the centre of the net's track in the device's coordinates.
    """
    shapes, taps = defaultdict(list), []

    def up(net, x, bottom, layer):
        y = track(net)
        shapes[layer].append((net, box(x - RISER // 2, bottom, x + RISER // 2, y + 200)))
        if layer == "met1":
            shapes["via1"].append((net, square(x, y, 150)))
            shapes["met2"].append((net, box(x - RISER // 2, y - 200, x + RISER // 2, y + 200)))
        shapes["via2"].append((net, square(x, y, 200)))
        taps.append((net, x))

    inner = set(device.get("inner", ()))
    for net, stripe in terminals(device, footprint)[:len(footprint.stripes)]:
        if net in inner:
            continue
        x, y = stripe.center().x, stripe.top - 160
        shapes["met1"].append((net, box(x - 130, y - 160, x + 130, y + 160)))
        shapes["via1"].append((net, square(x, y, 150)))
        up(net, x, y - 160, "met2")

    gate = device["g"]
    right = footprint.ring.left - STRAP_GAP
    left = right - RISER
    bottom = track(gate)
    for side in (-1, 1):
        pads = [pad for pad, where in footprint.pads if where == side]
        if pads:
            y0, y1 = max(pad.bottom for pad in pads), min(pad.top for pad in pads)
            if y1 - y0 < 140:
                raise LayoutError(f"{footprint.name}: the gate pads on one side are not level")
            shapes["met1"].append((gate, box(left, y0, max(pad.right for pad in pads), y1)))
            bottom = min(bottom, y0)
    up(gate, left + RISER // 2, bottom, "met1")

    ring = footprint.ring_metal
    if ring:
        up(device["b"], ring.center().x, ring.top - 300, "met1")
    return shapes, taps


class Sheet:
    """Shapes of the cell by layer and net: what is drawn, and the generator's own metal for the checks."""

    def __init__(self):
        self.shapes = defaultdict(lambda: defaultdict(list))
        self.generated = defaultdict(lambda: defaultdict(list))

    def add(self, layer, net, shape, generated=False):
        (self.generated if generated else self.shapes)[layer][net].append(shape)

    def nets(self, layer):
        return sorted({*self.shapes[layer], *self.generated[layer]})

    def region(self, layer, net):
        return db.Region(self.shapes[layer][net] + self.generated[layer][net]).merged()

    def close_gaps(self, layer):
        """Fill gaps under the spacing rule between pieces of one net, such as risers of both rows on one track."""
        half = SPACE[layer] // 2
        for net in self.nets(layer):
            own = db.Region(self.generated[layer][net])
            closed = self.region(layer, net).sized(half).sized(-half) - own
            self.shapes[layer][net] = [polygon for polygon in closed.each()]

    def thin_vias(self, layer, pitch):
        """Drop a via that crowds another of its own net, whose metal is joined to it by then."""
        kept = []
        for net in sorted(self.shapes[layer]):
            own = []
            for shape in sorted(self.shapes[layer][net], key=lambda one: (one.left, one.bottom)):
                crowded = [other_net for other_net, other in kept
                           if max(abs(other.center().x - shape.center().x), abs(other.center().y - shape.center().y)) < pitch]
                if any(other_net != net for other_net in crowded):
                    raise LayoutError(f"{layer} of {net} at {shape} crowds another net's")
                if not crowded:
                    kept.append((net, shape))
                    own.append(shape)
            self.shapes[layer][net] = own

    def clashes(self, layer):
        half = SPACE[layer] // 2
        grown = {net: self.region(layer, net).sized(half) for net in self.nets(layer)}
        nets = list(grown)
        found = [(net, other, (grown[net] & grown[other]).bbox()) for number, net in enumerate(nets) for other in nets[number + 1:]
                 if not (grown[net] & grown[other]).is_empty()]
        merged = db.Region()
        for net in nets:
            merged += self.region(layer, net)
        found += [("space", "", pair.bbox()) for pair in merged.merged().space_check(SPACE[layer]).each()]
        return found


def columns(device, footprint):
    """(net, x) of each riser that enters the channel, in the device's coordinates."""
    inner = set(device.get("inner", ()))
    found = [(net, stripe.center().x) for net, stripe in terminals(device, footprint)[:len(footprint.stripes)]
             if net not in inner]
    found.append((device["g"], footprint.ring.left - STRAP_GAP - RISER // 2))
    return found + ([(device["b"], footprint.ring_metal.center().x)] if footprint.ring_metal else [])


def usage(rows):
    used = defaultdict(lambda: [0, 0])
    for level, row in enumerate(rows):
        for device in row:
            for net in device_nets(device):
                used[net][level] += 1
    return used


def track_order(rows, above, ports, keys=None):
    """Nets from the bottom of the channel up. above[net] holds the nets whose tracks must lie higher.

    Within that order, nets of the lower row come first, shared ones next and nets of the upper row last,
    each group by keys[net] where given and by name otherwise.
    """
    used = usage(rows)
    nets = sorted(set(used) | set(ports))

    def rank(net):
        low, high = used.get(net, (0, 0))
        group = 0 if not high else 2 if not low else 1
        return group, (high - low) / max(high + low, 1), (keys or {}).get(net, net), net

    order = ranked_order(nets, above, rank)
    if order is None:
        raise LayoutError("the channel's vertical constraints form a loop")
    return order


def ranked_order(nets, after, rank):
    """Nets with every net of after[net] placed later, the least rank first where there is a choice; None for a loop."""
    before = defaultdict(int)
    for net in nets:
        for other in after.get(net, ()):
            before[other] += 1
    ready = [(rank(net), net) for net in nets if not before[net]]
    heapq.heapify(ready)
    order = []
    while ready:
        _, net = heapq.heappop(ready)
        order.append(net)
        for other in after.get(net, ()):
            before[other] -= 1
            if not before[other]:
                heapq.heappush(ready, (rank(other), other))
    return order if len(order) == len(nets) else None


def row_shift(row, footprints, places, lower, above):
    """The least shift of a whole upper row over the lower row's places that leaves the tracks an order."""
    for attempt in range(SHIFT_MAX):
        shift = attempt * SHIFT
        trial = {net: set(nets) for net, nets in above.items()}
        for device, place in zip(row, places):
            for high, spot in columns(device, footprints[devices.variant(device).name]):
                for low, other in lower:
                    if low != high and abs(other - spot - place - shift) < COLUMN_GAP:
                        trial.setdefault(low, set()).add(high)
        if not has_loop(trial):
            return shift
    raise LayoutError("no shift of the upper row leaves the channel's tracks an order")


def has_loop(above):
    state = {}

    def visit(net):
        state[net] = 1
        for other in above.get(net, ()):
            if state.get(other) == 1 or (other not in state and visit(other)):
                return True
        state[net] = 2
        return False

    return any(net not in state and visit(net) for net in list(above))


def gap(one, other):
    """Room between two device outlines. Nfets of one type share their tap implant or hvi marker, and thin
    pfets keep the n-well spacing. Every other pair keeps 2 um, the spacing of thick-oxide n-wells."""
    if one.type == other.type:
        return {"nfet_01v8": TAP_GAP, "nfet_g5v0d10v5": HVI_GAP, "pfet_01v8": NWELL_GAP}.get(one.type, WELL_GAP)
    return WELL_GAP


def ring_spots(inner, outer, pitch):
    """Contact places along the middle of a ring between inner and outer, at pitch."""
    middle = RING_WIDTH // 2
    spots = []
    for y in (inner.bottom - middle, inner.top + middle):
        spots += [(x, y) for x in range(outer.left + middle + 50, outer.right - middle - 50, pitch)]
    for x in (inner.left - middle, inner.right + middle):
        spots += [(x, y) for y in range(inner.bottom + middle + 200, inner.top - middle - 200, pitch)]
    return spots


def substrate_ring(top, index, inner, sheet, ties=None):
    """A p-tap ring with li1 around everything, on vss. Returns the outline of the cell.

    Without ties the ring carries metal 1 all round. With ties, metal 1 sits only on those spots and the
    contacts to the tap are sparse, because a ring of dense contacts under metal 1 makes Magic's
    resistance extraction write tens of thousands of resistors on vss."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    ring = db.Region(outer) - db.Region(inner)
    top.shapes(index["tap"]).insert(ring)
    top.shapes(index["li"]).insert(ring)
    outline = outer.enlarged(IMPLANT, IMPLANT)
    top.shapes(index["psdm"]).insert(db.Region(outline) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))
    if ties is None:
        for side in (box(outer.left, outer.bottom, outer.right, inner.bottom), box(outer.left, inner.top, outer.right, outer.top),
                     box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top)):
            sheet.add("met1", "vss", side)
    for x, y in ring_spots(inner, outer, CONTACT_PITCH if ties is None else SPARSE_PITCH):
        top.shapes(index["licon"]).insert(square(x, y, CONTACT))
        if ties is None:
            top.shapes(index["mcon"]).insert(square(x, y, CONTACT))
    for x, y in ties or ():
        top.shapes(index["licon"]).insert(square(x, y, CONTACT))
        top.shapes(index["mcon"]).insert(square(x, y, CONTACT))
        sheet.add("met1", "vss", square(x, y, 400))
    return outline


@dataclass
class Built:
    layout: db.Layout
    top: db.Cell
    tracks: dict
    outline: db.Box
    sheet: Sheet


def read_devices(rows, layout, gds_folder):
    cells, footprints = {}, {}
    for device in (device for row in rows for device in row):
        one = devices.variant(device)
        if one.name in cells:
            continue
        if layout.has_cell(one.name):
            cells[one.name] = layout.cell(one.name)
            footprints[one.name] = read_footprint(Path(gds_folder) / f"{one.name}.gds", one.name, one.fingers, one.guard)
            continue
        path = Path(gds_folder) / f"{one.name}.gds"
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"device GDS {path} is missing; run the device step first")
        footprints[one.name] = read_footprint(path, one.name, one.fingers, one.guard)
        source = db.Layout()
        source.read(str(path))
        cells[one.name] = layout.create_cell(one.name)
        cells[one.name].copy_tree(source.cell(one.name))
    return cells, footprints


def build_cell(cell, gds_folder, out_path=None, layout=None, pins=True, sparse_ring=False, ring_gap=RING_GAP,
               margin=CHANNEL_MARGIN, pitch=TRACK_PITCH):
    """One cell, or a block of a larger cell, of rows around a channel. The description's keys, where given,
    order the tracks that the channel leaves free (track_order)."""
    name, ports = cell["name"], cell["ports"]
    rows = devices.rows(cell)
    count = len(usage(rows).keys() | set(ports))
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {key: layout.layer(*value) for key, value in LAYERS.items()}
    cells, footprints = read_devices(rows, layout, gds_folder)
    upper = 2 * margin + (count - 1) * pitch

    # rows below and above one channel, the upper one mirrored to face it
    # An upper device moves right until the risers of both rows still allow an order of the tracks,
    # since a lower riser must end below any upper riser that it meets in the channel.
    slots, above, lower, bridges = [], defaultdict(set), [], []
    # An aligned cell repeats the lower row's places in the upper row, moved by half a stripe pitch so that
    # no riser meets another; the two rows then keep one centroid for devices placed crosswise.
    aligned, places = cell.get("aligned", False), []
    if aligned and [devices.variant(device) for device in rows[0]] != [devices.variant(device) for device in rows[-1]]:
        raise LayoutError(f"{name}: aligned rows must hold the same devices in the same order")
    for level, row in enumerate(rows):
        previous, joined = None, False
        shift = row_shift(row, footprints, places, lower, above) if aligned and level else 0
        for position, device in enumerate(row):
            one = devices.variant(device)
            footprint = footprints[one.name]
            metal_left = footprint.ring.left - STRAP_GAP - RISER
            metal_right = max(footprint.bbox.right, footprint.ring_metal.center().x + RISER // 2
                              if footprint.ring_metal else footprint.bbox.right)
            if previous is None:
                start = -min(footprint.bbox.left, metal_left)
            else:
                kind, outline, right, body = previous
                room = gap(kind, one)
                # pfets on one body net may join their wells where the cell allows it
                joined = cell.get("shared_wells") and kind.type == one.type and not one.nmos and body == device["b"]
                start = max(outline.right + (0 if joined else room) - footprint.bbox.left, right + CLEARANCE - metal_left)
            risers_x = columns(device, footprint)
            if aligned and level:
                attempts = [places[position] + shift]
            else:
                attempts = [start + attempt * SHIFT for attempt in range(SHIFT_MAX)]
            for x in attempts:
                edges = [(low, high) for high, spot in risers_x for low, other in lower
                         if low != high and abs(other - spot - x) < COLUMN_GAP]
                trial = {net: set(nets) for net, nets in above.items()}
                for low, high in edges:
                    trial.setdefault(low, set()).add(high)
                if not edges or not has_loop(trial):
                    break
            else:
                raise LayoutError(f"{name}: no room found for {device['name']}")
            if level == 0:
                places.append(x)
            for low, high in edges:
                above[low].add(high)
            if level == 0:
                lower += [(net, spot + x) for net, spot in risers_x]
            trans = db.Trans(0, True, x, upper + footprint.bbox.top) if level else db.Trans(x, -footprint.bbox.top)
            slots.append((device, footprint, trans))
            if previous is not None and joined:
                here = trans * footprint.bbox
                bridges.append(box(outline.right, max(outline.bottom, here.bottom), here.left, min(outline.top, here.top)))
            previous = (one, trans * footprint.bbox, x + metal_right, device["b"])

    nets = track_order(rows, above, ports, cell.get("keys"))
    tracks = {net: margin + number * pitch for number, net in enumerate(nets)}
    sheet, taps, outlines = Sheet(), defaultdict(list), db.Box()
    for device, footprint, trans in slots:
        inverse = trans.inverted()
        local, device_taps = risers(device, footprint, lambda net: (inverse * db.Point(0, tracks[net])).y)
        for layer, pieces in local.items():
            for net, shape in pieces:
                sheet.add(layer, net, trans * shape)
        for net, shape in terminals(device, footprint):
            sheet.add("met1", net, trans * shape, generated=True)
        for net, x in device_taps:
            taps[net].append((trans * db.Point(x, 0)).x)
        top.insert(db.CellInstArray(cells[footprint.name].cell_index(), trans))
        outlines += trans * footprint.bbox

    content = outlines + db.Box(outlines.left, 0, outlines.right, upper)
    for layer in ("met1", "met2"):
        for net in sheet.nets(layer):
            content += sheet.region(layer, net).bbox()
    inner = content.enlarged(ring_gap, ring_gap)
    sides = (inner.left - RING_WIDTH // 2, inner.right + RING_WIDTH // 2)
    ties = [(x, tracks["vss"]) for x in sides] if sparse_ring else None
    outline = substrate_ring(top, index, inner, sheet, ties)

    # metal 3 tracks, ports from edge to edge
    for net in nets:
        y = tracks[net]
        if net in ports:
            x0, x1 = outline.left, outline.right
        else:
            x0, x1 = min(taps[net]) - TRACK_WIDTH, max(taps[net]) + TRACK_WIDTH
            if x1 - x0 < TRACK_MIN:
                x0, x1 = (x0 + x1 - TRACK_MIN) // 2, (x0 + x1 + TRACK_MIN) // 2
        track = box(x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)
        sheet.add("met3", net, track)
        if net in ports and pins:
            top.shapes(index["met3.pin"]).insert(track)
            top.shapes(index["met3.pin"]).insert(db.Text(net, db.Trans(x0 + TRACK_WIDTH, y)))
        elif pins:
            top.shapes(index["met3.label"]).insert(db.Text(net, db.Trans(x0 + TRACK_WIDTH, y)))
    for x in sides:
        y = tracks["vss"]
        for layer in ("met1", "met2"):
            sheet.add(layer, "vss", box(x - RISER // 2, y - 200, x + RISER // 2, y + 200))
        sheet.add("via1", "vss", square(x, y, 150))
        sheet.add("via2", "vss", square(x, y, 200))

    for layer, pitch in VIA_PITCH.items():
        sheet.thin_vias(layer, pitch)
    for layer in SPACE:
        sheet.close_gaps(layer)
        if clashes := sheet.clashes(layer):
            raise LayoutError(f"{name}: {layer} of different nets too close: {clashes[:3]}")
    for layer in WIRING:
        for shapes in sheet.shapes[layer].values():
            top.shapes(index[layer]).insert(db.Region(shapes))
    # wells of one body net joined across the gap, with the thick-oxide marker
    for layer in (WELL, THICK) if bridges else ():
        top.shapes(layout.layer(*layer)).insert(db.Region(bridges))
    top.shapes(index["boundary"]).insert(outline)
    top.transform(db.Trans(-outline.left, -outline.bottom))
    tracks = {net: y - outline.bottom for net, y in tracks.items()}
    outline = outline.moved(-outline.left, -outline.bottom)

    if out_path:
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(out_path), options)
    return Built(layout, top, tracks, outline, sheet)


def build(cells, out):
    from . import chopamp, preamp

    out = Path(out)
    written = {}
    # a cell of instances is built last, from the GDS of the cells just written
    for cell in sorted(cells, key=lambda one: "instances" in one):
        path = out / "gds" / f"{cell['name']}.gds"
        path.unlink(missing_ok=True)
        if "instances" in cell:
            chopamp.build_top(cell, out)
        elif preamp.passives(cell):
            preamp.build_preamp(cell, out / "gds" / "devices", path)
        else:
            build_cell(cell, out / "gds" / "devices", path)
        written[cell["name"]] = path
    return written


def main(argv=None):
    from .chopamp import TopError

    return devices.command(argv, "python3 -m vitrik.layout.cell", "place and wire each cell", build,
                           (LayoutError, TopError))


if __name__ == "__main__":
    sys.exit(main())
