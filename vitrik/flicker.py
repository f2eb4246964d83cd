import argparse
import json
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vitrik import corners, ngspice, noise

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "chopamp.limits.toml"
GENERATOR = "python3 -m vitrik.flicker"


@dataclass(frozen=True)
class DeviceType:
    name: str
    polarity: int
    width: float
    lengths: tuple
    vds: float
    vgs_start: float
    toxe: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def cox(self):
        return noise.oxide_capacitance(self.toxe)


# widths match the device tables, and the all-region fit gives IC at the same geometry.
# toxe is the same in every bin and corner of nhv_model, phv_model, nshort_model and pshort_model
# in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
DEVICES = (
    DeviceType("nfet_g5v0d10v5", 1, 6.0, (0.5, 2.0, 8.0, 20.0), 1.65, 0.91, 1.16e-8),
    DeviceType("pfet_g5v0d10v5", -1, 6.0, (0.5, 2.0, 8.0, 20.0), 1.65, 1.23, 1.175e-8),
    DeviceType("nfet_01v8", 1, 2.0, (0.15, 0.5, 2.0), 0.9, 0.69, 4.148e-9),
    DeviceType("pfet_01v8", -1, 2.0, (0.15, 0.5, 2.0), 0.9, 1.05, 4.23e-9),
)
DEVICE_NAMES = tuple(kind.name for kind in DEVICES)

# drain current per square (ID*L/W), weak to strong inversion
DENSITIES = (1e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5)

# above 10 MHz the body network lifts the thermal part of long devices at low current
FREQUENCY_START = 1.0
FREQUENCY_STOP = 1e7
POINTS_PER_DECADE = 3
WHITE_FLATNESS = 0.01
POWER_LAW = 0.01
CONSISTENCY = 1e-4

NEWTON_STEPS = 6
NEWTON_CLAMP = 0.2
START_DENSITY = 1e-6
START_SLOPE_WEAK = 0.13
START_SLOPE_STRONG = 0.3
CURRENT_TOLERANCE = 2e-3
SATURATION_MARGIN = 0.1

# BSIM4 noise sources of one instance, as ngspice names them in a noise summary
SOURCES = ("id", "1overf", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "igs", "igd", "igb")
OPERATING = ("id", "gm", "gmbs", "gds", "vdsat", "vth", "vds", "vgs")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
POINT_KEYS = ("device", "length", "width", "density", *OPERATING, "thermal", "gamma", "flicker_1hz", "k", "ef")


class FlickerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    device: DeviceType
    length: float
    density: float

    @property
    def width(self):
        return self.device.width

    @property
    def current(self):
        return self.density * self.width / self.length

    # first guess of |VGS|, about n*UT*ln(10) a decade below the moderate-inversion point, square law above it
    @property
    def vgs_start(self):
        decades = math.log10(self.density / START_DENSITY)
        slope = START_SLOPE_WEAK if decades < 0 else START_SLOPE_STRONG
        return self.device.vgs_start + slope * decades

    @property
    def instance(self):
        return f"m.x{self.index}.m{self.device.model}"

    def source(self, name):
        return f"onoise.{self.instance}.{name}"

    def label(self):
        return f"{self.device.name} L={self.length:g} um at {self.density:g} A/sq"


def device_type(name):
    for kind in DEVICES:
        if kind.name == name:
            return kind
    raise FlickerError(f"unknown device type {name!r}, expected one of {', '.join(DEVICE_NAMES)}")


def grid(devices=DEVICES, densities=DENSITIES):
    points = []
    for kind in devices:
        for length in kind.lengths:
            for density in densities:
                points.append(Point(len(points), kind, length, density))
    return points


# deck

def deck(corner, points):
    lines, control = [], ["set wr_singlescale", "set wr_vecnames"]
    for point in points:
        k, kind = point.index, point.device
        sign = kind.polarity
        lines += [
            f"vg{k} g{k} 0 dc {sign * point.vgs_start:.4f} ac 1",
            f"vd{k} n{k} 0 dc {sign * kind.vds}",
            f"vs{k} n{k} d{k} dc 0",
            f"x{k} d{k} g{k} 0 0 {kind.model} w={point.width:g} l={point.length:g}",
            f"h{k} out{k} 0 vs{k} 1",
        ]
        control += [f"let target{k} = {point.current:.6e}", f"let vgs{k} = {sign * point.vgs_start:.4f}"]

    # newton steps on ln(ID) of the channel, one op for all devices
    for _ in range(NEWTON_STEPS):
        control.append("op")
        for point in points:
            k, sign = point.index, point.device.polarity
            control += [
                f"let channel{k} = abs(@{point.instance}[id])",
                f"let step{k} = ln(target{k} / channel{k}) * channel{k} / abs(@{point.instance}[gm])",
                f"let vgs{k} = vgs{k} + {sign} * {NEWTON_CLAMP} * tanh(step{k} / {NEWTON_CLAMP})",
                f"alter vg{k} dc = vgs{k}",
            ]
        control.append("destroy all")

    # vgs in the device's own sense, as bsim4 gives the other quantities
    control.append("op")
    for point in points:
        k = point.index
        for name in OPERATING:
            value = f"{point.device.polarity} * v(g{k})" if name == "vgs" else f"@{point.instance}[{name}]"
            control.append(f"let {name}_{k} = {value}")
        control.append("print " + " ".join(f"{name}_{k}" for name in OPERATING))
    control.append("destroy all")

    # a noise analysis has one output and one input, and the devices take turns in the same session
    for point in points:
        k = point.index
        vectors = " ".join(point.source(name) for name in SOURCES)
        control += [
            f"noise v(out{k}) vg{k} dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g} 1",
            "setplot noise1",
            f"wrdata noise{k}.txt onoise_spectrum inoise_spectrum {vectors}",
            "destroy all",
        ]

    body = "\n".join(lines)
    script = "\n".join(control)
    return f"""* single-transistor noise at {corner.name}
{ngspice.corner_header(corner)}

* gate and drain held by sources, drain current copied to out by a unity ccvs
{body}

.control
{script}
quit
.endc
.end
"""


# results

def operating_points(log_text, points):
    values = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlickerError(f"unparsed value in the line {line.strip()!r}") from None
    found = {}
    for point in points:
        entry = {}
        for name in OPERATING:
            key = f"{name}_{point.index}"
            if key not in values:
                raise FlickerError(f"{point.label()}: no {key} in the log")
            if not math.isfinite(values[key]):
                raise FlickerError(f"{point.label()}: {key} is not a number")
            entry[name] = values[key]
        found[point.index] = entry
    return found


def check_bias(point, operating):
    current = abs(operating["id"])
    if abs(current / point.current - 1) > CURRENT_TOLERANCE:
        raise FlickerError(f"{point.label()}: drain current {current:.4g} A missed the target {point.current:.4g} A")
    if not operating["gm"] > 0:
        raise FlickerError(f"{point.label()}: gm of {operating['gm']:g} S")
    headroom = abs(operating["vds"]) - abs(operating["vdsat"])
    if headroom < SATURATION_MARGIN:
        raise FlickerError(f"{point.label()}: |VDS| - |VDSAT| is {headroom:.3f} V, "
                           f"less than the {SATURATION_MARGIN} V that saturation needs here")


def analyse(point, operating, path, temp):
    names = ["onoise_spectrum", "inoise_spectrum"] + [point.source(name) for name in SOURCES]
    densities = noise.read_densities(path, names)
    frequency = densities["frequency"]
    total = densities["onoise_spectrum"]
    flicker = densities[point.source("1overf")]
    white = sum(densities[point.source(name)] for name in SOURCES if name != "1overf")

    if np.any(total <= 0):
        raise FlickerError(f"{path}: zero total density")
    mismatch = np.abs(flicker + white - total) / total
    if mismatch.max() > CONSISTENCY:
        raise FlickerError(f"{path}: the sources add up to {mismatch.max():.2%} off the total density")
    if np.any(flicker <= 0) or np.any(white <= 0):
        raise FlickerError(f"{path}: zero flicker or thermal density")
    spread = white.max() / white.min() - 1
    if spread > WHITE_FLATNESS:
        raise FlickerError(f"{path}: the thermal density moves by {spread:.1%} over the sweep")

    gm = operating["gm"]
    thermal = float(white[0])
    try:
        coefficient, exponent = noise.fit_power_law(frequency, flicker / gm**2, POWER_LAW)
    except noise.NoiseError as error:
        raise FlickerError(f"{path}: {error}") from None
    area = point.width * point.length * 1e-12
    return {
        "device": point.device.name,
        "length": point.length,
        "width": point.width,
        "density": point.density,
        **{name: operating[name] for name in OPERATING},
        "thermal": thermal,
        "gamma": thermal / (4 * noise.BOLTZMANN * noise.kelvin(temp) * gm),
        "flicker_1hz": coefficient * gm**2,
        "k": coefficient * point.device.cox * area,
        "ef": exponent,
    }


def corner_result(corner, points, folder):
    log_text = ngspice.check_log(Path(folder) / "run.log")
    operating = operating_points(log_text, points)
    found = []
    for point in points:
        check_bias(point, operating[point.index])
        found.append(analyse(point, operating[point.index], Path(folder) / f"noise{point.index}.txt", corner.temp))
    return {
        "generator": GENERATOR,
        "corner": corner.name,
        "process": corner.process,
        "temp": corner.temp,
        "devices": {kind.name: {"width": kind.width, "vds": kind.vds, "cox": kind.cox}
                    for kind in DEVICES if any(point.device == kind for point in points)},
        "frequency": {"start": FREQUENCY_START, "stop": FREQUENCY_STOP, "per_decade": POINTS_PER_DECADE},
        "points": found,
    }


def extract(corner_list, out, points=None):
    points = points or grid()
    folder = Path(out) / "noise"
    runs = [ngspice.Run(corner.name, deck(corner, points), folder / "runs" / corner.name) for corner in corner_list]
    folders = ngspice.simulate_all(runs)
    results = {}
    for corner in corner_list:
        try:
            result = corner_result(corner, points, folders[corner.name])
        except (FlickerError, noise.NoiseError) as error:
            raise FlickerError(f"{corner.name}: {error}") from None
        (folder / f"{corner.name}.json").write_text(json.dumps(result, indent=1) + "\n")
        results[corner.name] = result
    return results


def load(folder, corner_names):
    results = {}
    for name in corner_names:
        path = Path(folder) / f"{name}.json"
        if not path.is_file():
            raise FlickerError(f"{path}: no noise extraction for corner {name}")
        try:
            document = json.loads(path.read_text())
            points = document["points"]
            missing = sorted({key for entry in points for key in POINT_KEYS if key not in entry})
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise FlickerError(f"{path}: garbled noise extraction ({error!r})") from None
        if missing or not points:
            raise FlickerError(f"{path}: points without {', '.join(missing) or 'any entry'}")
        results[name] = document
    return results


# IC of every point by corner and the gamma(IC) function, or None and the reason the fit is not there
def inversion_levels(results, models):
    try:
        from vitrik import ekv
    except ModuleNotFoundError as error:
        if error.name != "vitrik.ekv":
            raise
        return None, "the all-region fit (vitrik.ekv) is not in this package"
    missing = [name for name in results if not (Path(models) / f"{name}.json").is_file()]
    if missing:
        return None, f"{models} holds no all-region fit for {', '.join(missing)} (make models)"
    try:
        fits = ekv.load(models, list(results))
        levels = {name: [float(ekv.inversion(fits, entry["device"], entry["length"], name, abs(entry["id"]),
                                             entry["width"]))
                         for entry in result["points"]]
                  for name, result in results.items()}
    except ekv.FitError as error:
        raise FlickerError(f"IC from the all-region fit: {error}") from None
    return levels, ekv.gamma


# report

def flicker_worst(results, device, length, density, names):
    values = {}
    for name in names:
        chosen = [entry for entry in results[name]["points"] if entry["device"] == device
                  and entry["length"] == length and entry["density"] == density]
        if len(chosen) != 1:
            raise FlickerError(f"{name}: {len(chosen)} points for {device} L={length:g} um at {density:g} A/sq")
        values[name] = chosen[0]["k"]
    return corners.worst(values, "largest", names)


def report(results, levels, gamma_of, reason=None):
    names = list(results)
    lines = [
        f"generated by {GENERATOR} from .noise of single transistors in saturation at every corner",
        "gamma_kit is the white drain-current density over 4kT*gm, gamma(IC) = (1/2 + 2/3*IC)/(1 + IC) as in",
        "Information Power Efficiency Tradeoffs in Mixed Signal CMOS Circuits, section 4.1.",
        "The gate-referred flicker density S_flicker/gm^2 is fitted as K/(Cox*W*L*f^EF) with drawn W and L",
        "at every point, so K is kept per current density (ID*L/W).",
    ]
    if levels is None:
        lines.append(f"IC and gamma(IC) are not given: {reason}.")
    lines.append("")

    header = (f"  {'corner':8} {'ID/sq A':>9} {'ID A':>9} {'|VGS| V':>7} {'Vov V':>6} {'gm/ID':>6} {'IC':>7} "
              f"{'gamma_kit':>9} {'gamma(IC)':>9} {'K V2F/m2':>10} {'EF':>5}")
    first = results[names[0]]
    for kind in DEVICES:
        if kind.name not in first["devices"]:
            continue
        lines.append(f"{kind.name}  W = {kind.width:g} um  |VDS| = {kind.vds:g} V  Cox = {kind.cox * 1e3:.3f} mF/m2")
        for length in kind.lengths:
            lines += [f" L = {length:g} um", header]
            for name in names:
                for index, entry in enumerate(results[name]["points"]):
                    if entry["device"] != kind.name or entry["length"] != length:
                        continue
                    ratio = entry["gm"] / abs(entry["id"])
                    overdrive = abs(entry["vgs"]) - abs(entry["vth"])
                    if levels is None:
                        ic_text, model_text = f"{'-':>7}", f"{'-':>9}"
                    else:
                        ic = levels[name][index]
                        ic_text, model_text = f"{ic:7.3g}", f"{float(gamma_of(ic)):9.3f}"
                    lines.append(f"  {name:8} {entry['density']:9.2e} {abs(entry['id']):9.2e} {abs(entry['vgs']):7.3f} "
                                 f"{overdrive:6.3f} {ratio:6.1f} {ic_text} {entry['gamma']:9.3f} {model_text} "
                                 f"{entry['k']:10.3e} {entry['ef']:5.3f}")
        lines.append("")

    reference = "tt" if "tt" in names else names[0]
    lines += [f"K at {reference} and its largest value over the corners",
              f"  {'device':15} {'L um':>5} {'ID/sq A':>9} {'K':>10} {'EF':>5} {'largest K':>10} corner"]
    for kind in DEVICES:
        if kind.name not in first["devices"]:
            continue
        for length in kind.lengths:
            for entry in results[reference]["points"]:
                if entry["device"] != kind.name or entry["length"] != length:
                    continue
                pick = flicker_worst(results, kind.name, length, entry["density"], names)
                lines.append(f"  {kind.name:15} {length:5g} {entry['density']:9.2e} {entry['k']:10.3e} "
                             f"{entry['ef']:5.3f} {pick.value:10.3e} {pick.corner}")
    return "\n".join(lines) + "\n"


def write_report(results, out, models=None):
    models = Path(models) if models else Path(out) / "models"
    levels, found = inversion_levels(results, models)
    if levels is None:
        text = report(results, None, None, found)
    else:
        text = report(results, levels, found)
    path = Path(out) / "noise" / "noise_report.txt"
    path.write_text(text)
    return path, levels is not None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vitrik.flicker")
    parser.add_argument("limits", nargs="?", default=str(LIMITS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--models", help="folder of the all-region fit, default OUT/models")
    parser.add_argument("--corners", help="comma-separated corner names, default every corner of the limits")
    arguments = parser.parse_args(argv)
    try:
        corner_list = corners.load(arguments.limits)
        if arguments.corners:
            wanted = arguments.corners.split(",")
            unknown = [name for name in wanted if name not in {corner.name for corner in corner_list}]
            if unknown:
                raise FlickerError(f"unknown corners {', '.join(unknown)}")
            corner_list = [corner for corner in corner_list if corner.name in wanted]
        (Path(arguments.out) / "noise").mkdir(parents=True, exist_ok=True)
        results = extract(corner_list, arguments.out)
        path, with_ic = write_report(results, arguments.out, arguments.models)
    except (FlickerError, noise.NoiseError, ngspice.SimulationError, corners.CornerError, OSError) as error:
        print(f"vitrik.flicker: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{path}: {sum(len(result['points']) for result in results.values())} points over "
          f"{len(results)} corners{'' if with_ic else ', without IC'}")
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s over {len(results)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
