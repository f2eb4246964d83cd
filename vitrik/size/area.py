import math
from dataclasses import dataclass

from vitrik import cells
from vitrik.layout import pitches as pitch_table
from vitrik.layout.pitches import PitchError

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"


class Undrawable(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    type: str
    finger: float
    length: float
    fingers: int
    body: str = "vss"

    @property
    def guard(self):
        # nfets share their block's ring, pfets keep their own
        return 0 if self.type == N else 1


def floorplan(pitches, key, table=None):
    found = pitch_table.entry(table or pitch_table.section(pitches, "floorplan"), key, "floorplan")
    return pitch_table.number(found, f"floorplan.{key}")


def size(sizes, key):
    if key not in sizes:
        raise PitchError(f"the sizes hold no {key!r}")
    return sizes[key]


def unit(sizes, key):
    found = size(sizes, key)
    if not isinstance(found, dict) or "w" not in found or "l" not in found:
        raise PitchError(f"{key}: expected w and l, got {found!r}")
    return pitch_table.number(found["w"], f"{key}.w"), pitch_table.number(found["l"], f"{key}.l")


def count(table, key):
    found = table.get(key) if isinstance(table, dict) else None
    if isinstance(found, bool) or not isinstance(found, int) or found < 1:
        raise PitchError(f"{key}: expected a whole count, got {found!r}")
    return found


def row_width(row, joined, pitches):
    """Width of one row of pieces from the gate strap of the first to the outline of the last."""
    strap, clearance = floorplan(pitches, "strap"), floorplan(pitches, "clearance")
    width, previous = 0.0, None
    for piece in row:
        chosen = pitch_table.entry(pitch_table.section(pitches, "transistors"), (piece.type, piece.guard),
                                   "transistor pitches")
        inset = pitch_table.number(pitch_table.entry(chosen, "inset", piece.type), f"{piece.type}.inset")
        lead = max(strap - inset, 0.0)
        if previous is None:
            width += lead
        else:
            # pfets on one body join their wells where the block allows it
            if piece.type == previous.type == N:
                room = floorplan(pitches, "nfet_gap")
            elif piece.type == previous.type == P and joined and piece.body == previous.body:
                room = 0.0
            else:
                room = floorplan(pitches, "well_gap")
            width += max(room, clearance + lead)
        width += pitch_table.transistor(piece.type, piece.guard, piece.finger, piece.length, piece.fingers, pitches)[0]
        previous = piece
    return width


def row_height(row, pitches):
    return max(pitch_table.transistor(piece.type, piece.guard, piece.finger, piece.length, piece.fingers, pitches)[1]
               for piece in row)


def with_dummies(row):
    first, last = row[0], row[-1]
    return [Piece(first.type, first.finger, first.length, 1, first.body), *row,
            Piece(last.type, last.finger, last.length, 1, last.body)]


def block(name, lower, upper, pitches, shift=0.0, joined=True):
    """Outline (width, height in um) of a block inside its p-tap ring: two rows facing one channel, or one row
    beside its channel where upper is None."""
    ring = floorplan(pitches, "block_ring")
    plan = pitch_table.section(pitches, "floorplan")
    nets = floorplan(pitches, name, pitch_table.entry(plan, "channel_nets", "floorplan"))
    channel = 2 * floorplan(pitches, "channel_margin") + (nets - 1) * floorplan(pitches, "channel_pitch")
    if upper is None:
        edge = floorplan(pitches, name, pitch_table.entry(plan, "edge_riser", "floorplan"))
        reach = max(floorplan(pitches, "riser_reach") - floorplan(pitches, "channel_margin"), 0.0)
        width, height = row_width(lower, joined, pitches), row_height(lower, pitches) + channel + edge * reach
    else:
        width = max(row_width(lower, joined, pitches), shift + row_width(upper, joined, pitches))
        height = row_height(lower, pitches) + channel + row_height(upper, pitches)
    return width + 2 * ring, height + 2 * ring


def input_quarter(sizes):
    width, length = unit(sizes, "input")
    fingers, drawn = cells.fingers(width, cells.PREAMP_FINGER) if width > cells.PREAMP_FINGER else (1, width)
    if fingers % 2:
        raise Undrawable(f"the input device of {width:g} um takes {fingers} fingers, which the quad cannot halve")
    return drawn / fingers, length, fingers // 2


def runs(unit_size, counts):
    """Abutted runs of alternating units, the first of each count starting on its own signal stripe: a run ends
    where a count leaves that stripe rather than the shared one."""
    found, fingers = [], 0
    for number, units in enumerate(counts):
        if not units:
            continue
        if fingers and number and counts[number - 1] % 2 == 0:
            found.append(fingers)
            fingers = 0
        fingers += units
    found.append(fingers)
    return [Piece(N, *unit_size, fingers) for fingers in found if fingers]


def fingered(sizes, key):
    width, length = unit(sizes, key)
    fingers, drawn = cells.fingers(width, cells.PREAMP_FINGER) if width > cells.PREAMP_FINGER else (1, width)
    return drawn / fingers, length, fingers


def transistor_blocks(sizes, pitches):
    sink, source, cascode, divider = (unit(sizes, key) for key in ("sink_unit", "source_unit", "cascode", "divider"))
    cmfb = size(sizes, "cmfb")
    load, pair = unit(cmfb, "load"), unit(cmfb, "pair")
    loads, steers, tails = (count(cmfb, key) for key in ("load_units", "steer_units", "tail_units"))
    reference, replica = count(sizes, "reference_stack"), count(sizes, "replica_stack")
    blocks = {}

    # fold sinks at the end of the fixed output stacks
    stack = Piece(N, *sink, count(sizes, "sink_fixed_stack") + 1)
    blocks["sinks"] = block("sinks", with_dummies([stack]), with_dummies([stack]), pitches), 0

    # fold sources with the bias diodes, then the divider and the bias sources
    sources = Piece(P, *source, 2 + count(sizes, "diode_units"), "vdd")
    biased = Piece(P, *source, count(sizes, "replica_source_units") + tails, "vdd")
    blocks["sources"] = block("sources", with_dummies([sources]), [Piece(P, *divider, 1, "vdd"), biased], pitches), 0

    # reference and replica stacks beside the cascodes
    mk = Piece(N, *cascode, 1)
    blocks["bias1"] = block("bias1", [Piece(N, *sink, reference), mk], [Piece(N, *sink, reference), mk], pitches), 0
    blocks["bias2"] = block("bias2", [Piece(N, *sink, replica // 2), mk],
                            [Piece(N, *sink, replica - replica // 2), Piece(P, *divider, 1, "vref")], pitches), 0

    # input quad in two rows, the upper one moved along so that no riser meets another
    finger, length, fingers = input_quarter(sizes)
    quarters = with_dummies([Piece(P, finger, length, fingers, "xp"), Piece(P, finger, length, fingers, "xn")])
    blocks["quad"] = block("quad", quarters, quarters, pitches, floorplan(pitches, "quad_shift"), False), 1

    # steered sinks and loads in a row of their own atop the left column
    # a run of units breaks where the next unit does not share the last stripe
    half = loads // 2
    steered = runs(load, [steers, half]) + [Piece(N, *load, loads)] + runs(load, [loads - half, steers])
    blocks["steer"] = block("steer", with_dummies(steered), None, pitches), 0

    # shunt and output devices with the common-mode pair in one row over the quad
    shunt, output = fingered(sizes, "shunt"), fingered(sizes, "output")
    # M5 and M7 abut as the fingers of one device, so their fingers must be alike
    if abs(shunt[0] - output[0]) > 1e-9 or shunt[1] != output[1]:
        raise Undrawable(f"M5 in fingers of {shunt[0]:g}/{shunt[1]:g} um and M7 in fingers of {output[0]:g}/{output[1]:g} um "
                         f"cannot abut")
    follower = [Piece(P, shunt[0], shunt[1], shunt[2] + output[2], "vdd")]
    sensing = [Piece(P, *pair, 1, "tail"), Piece(P, *pair, 1, "tail")]
    blocks["output"] = block("output", with_dummies(follower + sensing + follower[::-1]), None, pitches), 1
    return blocks


def passive_block(sizes, pitches):
    """Outline of the resistor row with the compensation MIMs over it, a channel below and one above."""
    width, length = unit(sizes, "resistor")
    segment_width, segment_height = pitch_table.resistor(width, length, pitches)
    segments = count(sizes, "rs_parallel") + 2 * count(sizes, "rl_half_series") + 2
    spacing = floorplan(pitches, "segment_space")
    pitch = segment_width + spacing

    plate = size(sizes, "compensation")
    side = pitch_table.number(pitch_table.entry(plate, "w", "compensation"), "compensation.w")
    units = 2 * count(plate, "units")
    plate_width, plate_height = pitch_table.mim(side, pitches)
    margin = (plate_width - side) / 2
    # each MIM unit spans whole segments, with both edges in the gaps between them
    span = math.floor((floorplan(pitches, "mim_margin") + side) / pitch) + 1
    overhang = spacing - floorplan(pitches, "mim_margin") + margin
    row = (segments - 1) * pitch + segment_width
    plates = (units - 1) * span * pitch + plate_width - overhang
    tracks = floorplan(pitches, "passive_tracks")
    ring = floorplan(pitches, "block_ring")
    # the bottom plate reaches past the MIM by half of across on three sides and by the rest of along on the
    # side of its contact strip, which faces the channel below
    mim_pitches = pitch_table.section(pitches, "mim")
    across = pitch_table.number(pitch_table.entry(mim_pitches, "across", "MIM pitches"), "MIM pitches.across")
    along = pitch_table.number(pitch_table.entry(mim_pitches, "along", "MIM pitches"), "MIM pitches.along")
    clearance, wide = floorplan(pitches, "plate_clearance"), floorplan(pitches, "wide_space")
    below = max(clearance - (along - across / 2), wide)
    above = max(clearance - across / 2, wide)
    # a track's centre lies half a track past the clearance, and the outermost track keeps a track width inside
    channels = below + above + 3 * floorplan(pitches, "track_width") + (tracks - 2) * floorplan(pitches, "channel_pitch")
    return overhang + max(row, plates) + 2 * ring, max(plate_height, segment_height) + channels + 2 * ring


def estimate(sizes, pitches=None):
    """Outline of the preamplifier (um and um2) from its cell sizes: two columns of blocks beside one bus."""
    pitches = pitch_table.PITCHES if pitches is None else pitches
    if not isinstance(sizes, dict):
        raise PitchError(f"expected the cell sizes, got {sizes!r}")
    blocks = transistor_blocks(sizes, pitches)
    blocks["passives"] = passive_block(sizes, pitches), 0
    step = floorplan(pitches, "block_step")
    columns = []
    for number in (0, 1):
        chosen = [outline for outline, column in blocks.values() if column == number]
        columns.append((max(width for width, _ in chosen), sum(height for _, height in chosen) + (len(chosen) - 1) * step))
    # the cell ring lies on the rings of the blocks at the cell's edge
    bus = 2 * floorplan(pitches, "bus_gap") + (floorplan(pitches, "bus_nets") - 1) * floorplan(pitches, "bus_pitch") \
        + floorplan(pitches, "bus_width")
    width = columns[0][0] + bus + columns[1][0]
    height = max(columns[0][1], columns[1][1] + floorplan(pitches, "foot"))
    return {"area_um2": width * height, "width_um": width, "height_um": height,
            "blocks": {name: {"width_um": outline[0], "height_um": outline[1]} for name, (outline, _) in blocks.items()}}
