import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# signoff runs this script by its path, so the package is taken from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vitrik import ekv, ngspice  # noqa: E402

QUANTITIES = ("id", "gm", "vds", "vgs", "vdsat", "vth")
PRINTED = re.compile(r"^@m\.xdut\.(x\w+)\.m\w+\[(\w+)\]\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
SATURATION_MARGIN = 0.05
# below its threshold by more than this, a device counts as off rather than biased
OFF_BELOW_THRESHOLD = 0.2
# a gate this close to its source is off even where a short hot device reports a threshold near zero
OFF_GATE = 0.1


class BenchError(RuntimeError):
    pass


def read_devices(netlist, cell):
    try:
        _, instances = ngspice.kit_instances(netlist, cell)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    devices = []
    for item in instances:
        # passives carry no gm/ID, so only their lines are checked
        if item["group"] != "mos":
            continue
        if "w" not in item["sizes"] or "l" not in item["sizes"]:
            raise BenchError(f"{netlist}: device {item['name']} has no w or l")
        drain, gate, source, body = item["nodes"]
        # the kit's models take w as the width of all nf fingers together
        devices.append({"name": item["name"], "d": drain, "g": gate, "s": source, "b": body, "type": item["kind"],
                        "w": item["sizes"]["w"], "l": item["sizes"]["l"]})
    if not devices:
        raise BenchError(f"{netlist}: subcircuit {cell} holds no device")
    return devices


def deck(header, netlist, fixture, devices, vdd, vddl):
    probes = []
    for device in devices:
        path = f"@m.xdut.{device['name']}.msky130_fd_pr__{device['type']}"
        probes += [f"print {path}[{quantity}]" for quantity in QUANTITIES]
    text = Path(fixture).read_text()
    return "\n".join([
        "* devices: operating point against the all-region fit",
        f".include {header}",
        f".include {netlist}",
        f".param vdd={vdd} vddl={vddl}",
        text,
        ".control",
        "pre_set num_threads=1",
        "op",
        *probes,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def operating_points(log, devices):
    found = {device["name"]: {} for device in devices}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            name, quantity, value = match.groups()
            if name.lower() in found:
                found[name.lower()][quantity.lower()] = float(value)
    for name, values in found.items():
        missing = [quantity for quantity in QUANTITIES if quantity not in values]
        if missing:
            raise BenchError(f"device {name}: no {', '.join(missing)} in the ngspice log")
    return found


def biased(device, point):
    if device["d"] == device["s"]:
        return False
    vds, vdsat = abs(point["vds"]), abs(point["vdsat"])
    above = abs(point["vgs"]) - abs(point["vth"])
    return vds >= vdsat + SATURATION_MARGIN and above > -OFF_BELOW_THRESHOLD and abs(point["vgs"]) >= OFF_GATE


def errors(devices, points, corner, models):
    held, fits = [], None
    low, high = ekv.IC_RANGE
    for device in devices:
        point = points[device["name"]]
        if not biased(device, point):
            continue
        fits = fits or ekv.load(models, [corner])
        current = abs(point["id"])
        level = ekv.inversion(fits, device["type"], device["l"], corner, current, device["w"])
        if not low <= level <= high:
            continue
        predicted = ekv.gm_over_id(fits, device["type"], device["l"], corner, current, device["w"])
        simulated = abs(point["gm"]) / current
        held.append((device["name"], level, predicted, simulated, abs(predicted / simulated - 1) * 100))
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID of every device biased in saturation against the fit")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--fixture", required=True)
    parser.add_argument("--models", default=str(ROOT / "build" / "models"))
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd, vddl = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VDDL"]
    except KeyError as error:
        print(f"devices: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        devices = read_devices(netlist, arguments.cell)
        (folder / "devices.spice").write_text(deck(header, netlist, arguments.fixture, devices, vdd, vddl))
        result = subprocess.run(["ngspice", "-b", "-o", "devices.log", "devices.spice"], cwd=folder,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"the operating point of {arguments.cell} failed, see {folder / 'devices.log'}")
        log = ngspice.check_log(folder / "devices.log")
        held = errors(devices, operating_points(log, devices), corner, arguments.models)
    except (BenchError, ngspice.SimulationError, ekv.FitError, OSError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1

    if not held:
        print(f"devices: no device of {arguments.cell} is biased in saturation at {corner}, "
              f"so nothing can be held against the fit", file=sys.stderr)
        return 1
    for name, level, predicted, simulated, error in held:
        print(f"device {name}: IC {level:.3g}, gm/ID {simulated:.3f} simulated, {predicted:.3f} fitted, {error:.2f} %")
    print(f"gmid_pred_err_pct = {max(item[4] for item in held):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
