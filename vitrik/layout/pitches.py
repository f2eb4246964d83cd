import math
import re
from pathlib import Path

import klayout.db as db

from . import cell as placer
from . import devices
from . import preamp as drawn


class PitchError(ValueError):
    pass


# footprints of Magic's generators (um): a transistor is fingers*(L + stripe) + side wide and W + end high,
# with its tap ring inset from the outline; a bare nfet has no ring
TRANSISTORS = {
    ("nfet_g5v0d10v5", 0): {"stripe": 0.29, "side": 0.66, "end": 0.645, "inset": 0.0},
    ("nfet_g5v0d10v5", 1): {"stripe": 0.29, "side": 2.0, "end": 2.28, "inset": 0.185},
    ("pfet_g5v0d10v5", 1): {"stripe": 0.29, "side": 2.29, "end": 2.62, "inset": 0.33},
}
# a resistor segment is W + side wide and L + end high
RESISTOR = {"side": 0.4, "end": 4.564}
# a MIM unit of a given side, turned as the resistor row places it: its bottom plate is side + across wide
# and side + along high
MIM = {"across": 0.4, "along": 1.86}


def um(value):
    return value / 1000


# floorplan of the preamplifier (um), from the layout's own constants where it has them
FLOORPLAN = {
    # p-tap ring of a block, each side (the cell ring lies on the block rings)
    "block_ring": um(drawn.RING_GAP + placer.RING_WIDTH + placer.IMPLANT),
    "channel_margin": um(drawn.CHANNEL_MARGIN),
    "channel_pitch": um(drawn.CHANNEL_PITCH),
    "track_width": um(placer.TRACK_WIDTH),
    # the gate strap left of a device's ring, and the room between one device's metal and the next strap
    "strap": um(placer.STRAP_GAP + placer.RISER),
    "clearance": um(placer.CLEARANCE),
    "nfet_gap": um(placer.HVI_GAP),
    "well_gap": um(placer.WELL_GAP),
    "block_step": um(drawn.BLOCK_STEP),
    "bus_gap": um(drawn.BUS_GAP),
    "bus_pitch": um(drawn.BUS_PITCH),
    "bus_width": um(drawn.BUS_WIDTH),
    "segment_space": um(drawn.SEGMENT_SPACE),
    "mim_margin": um(drawn.EDGE_MARGIN),
    "plate_clearance": um(drawn.PLATE_CLEARANCE),
    "wide_space": um(drawn.WIDE_SPACE),
    # nets of each block's channel, of the bus and of the resistor row's two channels, counted on the layout of
    # commit 13bee30
    "channel_nets": {"sinks": 6, "sources": 8, "bias1": 8, "bias2": 6, "quad": 7, "output": 13, "steer": 5},
    "bus_nets": 20,
    "passive_tracks": 10,
    # a riser pad reaches half a track width past its track, so it stands out of a one-row block's channel
    # where the outermost track is a device net, as in steer but not in output, whose outermost track is vss
    "riser_reach": um(placer.TRACK_WIDTH // 2),
    "edge_riser": {"output": 0, "steer": 1},
    # the placer's shift of the quad's upper row, 15.25 um at 400/1 and 5.75 um at 600/2 as drawn
    "quad_shift": 10.5,
    # the rise of the right column over the left one; the port strip finds room over a block and adds nothing
    "foot": 0.0,
}


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PitchError(f"{where}: expected a number, got {value!r}")
    return float(value)


def entry(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise PitchError(f"{where}: no entry {key!r}")
    return table[key]


def section(pitches, key):
    return entry(PITCHES if pitches is None else pitches, key, "pitches")


def transistor(kind, guard, finger, length, fingers, pitches=None):
    """Width and height (um) of a generated transistor."""
    chosen = entry(section(pitches, "transistors"), (kind, guard), "transistor pitches")
    where = f"pitches of {kind} (guard {guard})"
    stripe, side, end = (number(entry(chosen, key, where), f"{where}.{key}") for key in ("stripe", "side", "end"))
    if fingers < 1 or int(fingers) != fingers:
        raise PitchError(f"{kind}: {fingers!r} fingers")
    return fingers * (length + stripe) + side, finger + end


def resistor(width, length, pitches=None):
    chosen = section(pitches, "resistor")
    return (width + number(entry(chosen, "side", "resistor pitches"), "resistor pitches.side"),
            length + number(entry(chosen, "end", "resistor pitches"), "resistor pitches.end"))


def mim(side, pitches=None):
    chosen = section(pitches, "mim")
    return (side + number(entry(chosen, "across", "MIM pitches"), "MIM pitches.across"),
            side + number(entry(chosen, "along", "MIM pitches"), "MIM pitches.along"))


PITCHES = {"transistors": TRANSISTORS, "resistor": RESISTOR, "mim": MIM, "floorplan": FLOORPLAN}


# drawn footprints

NAME = re.compile(r"(?P<type>[np]fet_g5v0d10v5)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_nf(?P<nf>\d+)(?:_ring\d+)?(?P<bare>_bare)?")
RESISTOR_NAME = re.compile(r"res_xhigh_po_(?P<w>1p41)_l(?P<l>[0-9p]+)")
MIM_NAME = re.compile(r"cap_mim_m3_1_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)")


def value(text):
    return float(text.replace("p", "."))


def measure(path):
    """Outline (width, height in um) and tap inset of the one cell in a generated device GDS."""
    path = Path(path)
    layout = devices.read_gds(path, PitchError)
    if not layout.has_cell(path.stem):
        raise PitchError(f"{path}: no cell {path.stem}")
    cell = layout.cell(path.stem)
    outline = cell.bbox()
    if outline.empty():
        raise PitchError(f"{path}: cell {path.stem} is empty")
    index = layout.find_layer(*placer.LAYERS["tap"])
    tap = db.Region(cell.begin_shapes_rec(index)).bbox() if index is not None else db.Box()
    inset = 0.0 if tap.empty() else (tap.left - outline.left) * layout.dbu
    return outline.width() * layout.dbu, outline.height() * layout.dbu, inset


def predicted(name, pitches=None):
    """Outline (width, height in um) and tap inset that the pitches give a generated device, by its name."""
    if match := NAME.fullmatch(name):
        guard = 0 if match["bare"] else 1
        fingers = int(match["nf"])
        width, height = transistor(match["type"], guard, value(match["w"]), value(match["l"]), fingers, pitches)
        chosen = entry(section(pitches, "transistors"), (match["type"], guard), "transistor pitches")
        return width, height, number(entry(chosen, "inset", name), f"{name}.inset")
    if match := RESISTOR_NAME.fullmatch(name):
        return (*resistor(value(match["w"]), value(match["l"]), pitches), 0.0)
    if match := MIM_NAME.fullmatch(name):
        if match["w"] != match["l"]:
            raise PitchError(f"{name}: the layout turns square MIM units only")
        width, height = mim(value(match["w"]), pitches)
        # the generator draws it with the contact strip to the side, so across and along swap
        return height, width, 0.0
    raise PitchError(f"{name}: no pitches for this device")
