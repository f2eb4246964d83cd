import argparse
import json
import sys
from pathlib import Path

from vitrik import benches, cells, corners, ngspice, spec as specification
from vitrik.size import clock, preamp


def sized_path(build, point):
    return Path(build) / "sized" / f"{point}.json"


def command_size(arguments):
    spec = specification.load(arguments.spec)
    figures = clock.size(spec, arguments.build)
    amplifier = preamp.size(spec, arguments.build)
    result = {"generator": "vitrik size", "point": spec.point, "clock_driver": figures, "preamp": amplifier}
    path = sized_path(arguments.build, spec.point)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    shifter = figures["shifter"]
    print(f"level shifter: pull-down {shifter['wn']} um over load {shifter['wp']} um, "
          f"least ratio {shifter['worst_ratio']:.2f} at {shifter['worst_corner']}")
    for key in ("switch_in", "switch_out"):
        switch = figures[key]
        print(f"{key}: nmos {switch['wn']} um, pmos {switch['wp']} um, "
              f"{switch['worst_resistance']:.0f} Ohm at {switch['worst_corner']}")
    print(f"delay capacitor width {figures['delay']['cap_w']} um, gaps at tt {figures['delay']['gap_ns_at_tt']}")
    print(preamp.summary(amplifier))
    print(path)
    electrical = [figure for figure in amplifier["failed"] if figure != "area_um2"]
    if electrical:
        print(f"vitrik: no point met the preamplifier targets {', '.join(amplifier['failed'])}; "
              f"the best point found is recorded", file=sys.stderr)
        return 1
    if "area_um2" in amplifier["failed"] or amplifier["area_um2"] > amplifier["area_target_um2"]:
        print(f"vitrik: no point met the preamplifier's area target; the estimated outline of the recorded point is "
              f"{amplifier['area_um2']:.0f} um2 against a target of at most {amplifier['area_target_um2']:g} um2",
              file=sys.stderr)
        return 1
    return 0


def command_cells(arguments):
    spec = specification.load(arguments.spec)
    sized = json.loads(sized_path(arguments.build, spec.point).read_text())
    folder = Path(arguments.build) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    drawn = clock.describe(sized["clock_driver"]) + [cells.preamp(sized["preamp"]["cell"]), cells.chopamp()]
    described = drawn
    for path, chosen in ((folder / f"{spec.point}.json", described), (folder / f"{spec.point}.layout.json", drawn)):
        path.write_text(json.dumps({"generator": "vitrik cells", "cells": chosen}, indent=1) + "\n")
        print(path)


def command_benches(arguments):
    spec = specification.load(arguments.spec)
    build = Path(arguments.build)
    half_series = benches.rl_half_series(sized_path(build, spec.point))
    start = benches.starting_point(spec, half_series, build / "rc" / "chopamp.spice", build / "benches" / "start")
    for path in benches.write(spec, build / "benches", start):
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vitrik")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the clock driver, the switches and the preamplifier")
    size.add_argument("spec")
    size.set_defaults(run=command_size)
    described = commands.add_parser("cells", help="describe the cells of a sized point")
    described.add_argument("spec")
    described.set_defaults(run=command_cells)
    decks = commands.add_parser("benches", help="write the benches of a point, after extraction")
    decks.add_argument("spec")
    decks.set_defaults(run=command_benches)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (specification.SpecError, corners.CornerError, ngspice.SimulationError, preamp.SizingError,
            benches.StartError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"vitrik: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
