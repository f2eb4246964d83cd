import argparse
import sys

import klayout.db as db

from . import devices

CAPM = (89, 44)
# the layers that a MIM may cover whole or clear, but never cross (rule capm.10)
BELOW = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


class CheckError(RuntimeError):
    pass


def straddles(path):
    """Every shape below a MIM that crosses its edge, as (layer, box in um), for the top cell of one GDS."""
    layout = devices.read_gds(path, CheckError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells, where one is expected")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    plates = region(CAPM)
    found = []
    for name, pair in BELOW.items():
        # a shape that touches the plate and is not wholly inside it crosses the plate's edge
        crossing = region(pair).interacting(plates) - region(pair).inside(plates)
        for polygon in crossing.each():
            found.append((name, polygon.bbox().to_dtype(layout.dbu)))
    return top.name, plates.count(), found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rule capm.10: no MIM plate straddles nwell, diff, tap, poly, "
                                                 "li1 or met1.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            name, count, found = straddles(path)
        except CheckError as error:
            print(f"capm.10: {error}", file=sys.stderr)
            failed = True
            continue
        for layer, box in found:
            print(f"capm.10: {name}: {layer} crosses a MIM edge at {box}", file=sys.stderr)
        failed |= bool(found)
        print(f"capm.10: {name}: {count} MIM plates, {len(found)} straddles")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
