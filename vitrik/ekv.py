import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vitrik import corners, tables

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
IC_RANGE = (0.01, 10.0)
MISS_PCT = 10.0
LEAST_POINTS = 8
SCAN_STEP = 0.02 * math.log(10)
REFINE_ROUNDS = 60
SOLVE_ROUNDS = 60
PLOT_CORNERS = ("tt", "ff_cold", "ss_hot")
GOLDEN = (math.sqrt(5) - 1) / 2


class FitError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def g_factor(ic):
    return 2 / (1 + np.sqrt(1 + 4 * np.asarray(ic, dtype=float)))


def gamma(ic):
    ic = np.asarray(ic, dtype=float)
    return (0.5 + 2 / 3 * ic) / (1 + ic)


def gate_term(ic):
    root = np.sqrt(1 + 4 * np.asarray(ic, dtype=float))
    return root - 2 + np.log(root - 1)


def inversion_from_gate(term):
    # solves sqrt(1+4IC) - 2 + ln(sqrt(1+4IC) - 1) = term with u = ln(sqrt(1+4IC) - 1)
    term = np.asarray(term, dtype=float)
    u = np.where(term < 1, term + 1, np.log1p(np.maximum(term, 0)))
    for _ in range(SOLVE_ROUNDS):
        u = u - (np.exp(u) + u - 1 - term) / (np.exp(u) + 1)
    root = 1 + np.exp(u)
    return (root ** 2 - 1) / 4


@dataclass(frozen=True)
class Fit:
    device: str
    corner: str
    length: float
    width: float
    temp: float
    kappa: float
    specific_current: float
    vt0: float
    interpolated: bool = False

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    def specific(self, width, length=None):
        return self.specific_current * width / (self.length if length is None else length)

    def inversion(self, current, width):
        return np.asarray(current, dtype=float) / self.specific(width)

    def gm_over_id(self, current, width):
        return self.kappa / self.ut * g_factor(self.inversion(current, width))

    def gate_voltage(self, current, width):
        return self.vt0 + self.ut / self.kappa * gate_term(self.inversion(current, width))

    def current(self, vgs, width):
        term = self.kappa * (np.asarray(vgs, dtype=float) - self.vt0) / self.ut
        return self.specific(width) * inversion_from_gate(term)


@dataclass
class Curve:
    vgs: np.ndarray
    current: np.ndarray
    gm_over_id: np.ndarray


def _residuals(curve, ut, specific):
    ic = curve.current / specific
    inside = (ic >= IC_RANGE[0]) & (ic <= IC_RANGE[1])
    residual = np.log(curve.gm_over_id * ut) - np.log(g_factor(ic))
    return inside, residual


def _cost(curve, ut, log_specific):
    inside, residual = _residuals(curve, ut, math.exp(log_specific))
    if inside.sum() < LEAST_POINTS:
        return math.inf
    chosen = residual[inside]
    return float(chosen.max() - chosen.min())


def fit_curve(curve, temp, width, length, what="curve"):
    ut = thermal_voltage(temp)
    usable = (curve.current > 0) & (curve.gm_over_id > 0) & np.isfinite(curve.current) & np.isfinite(curve.gm_over_id)
    curve = Curve(curve.vgs[usable], curve.current[usable], curve.gm_over_id[usable])
    if len(curve.current) < LEAST_POINTS:
        raise FitError(f"{what}: {len(curve.current)} usable points, a fit needs at least {LEAST_POINTS}")

    # each trial specific current is judged by its largest error over the points its own IC range holds
    low = math.log(curve.current.min() / IC_RANGE[0])
    high = math.log(curve.current.max() / IC_RANGE[1])
    if high < low:
        decades = math.log10(curve.current.max() / curve.current.min())
        raise FitError(f"{what}: the table spans {decades:.1f} decades of current, "
                       f"fewer than the {math.log10(IC_RANGE[1] / IC_RANGE[0]):.0f} of IC {IC_RANGE[0]:g} to {IC_RANGE[1]:g}")
    trials = np.arange(low, high + SCAN_STEP / 2, SCAN_STEP)
    costs = [_cost(curve, ut, trial) for trial in trials]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise FitError(f"{what}: fewer than {LEAST_POINTS} table points lie in IC {IC_RANGE[0]:g} to {IC_RANGE[1]:g} "
                       f"at any specific current")

    # golden section inside the neighbouring trials
    left = trials[max(best - 1, 0)]
    right = trials[min(best + 1, len(trials) - 1)]
    inner_left = right - GOLDEN * (right - left)
    inner_right = left + GOLDEN * (right - left)
    cost_left, cost_right = _cost(curve, ut, inner_left), _cost(curve, ut, inner_right)
    for _ in range(REFINE_ROUNDS):
        if cost_left <= cost_right:
            right, inner_right, cost_right = inner_right, inner_left, cost_left
            inner_left = right - GOLDEN * (right - left)
            cost_left = _cost(curve, ut, inner_left)
        else:
            left, inner_left, cost_left = inner_left, inner_right, cost_right
            inner_right = left + GOLDEN * (right - left)
            cost_right = _cost(curve, ut, inner_right)
    candidates = [(costs[best], trials[best]), (cost_left, inner_left), (cost_right, inner_right)]
    log_specific = min(candidates, key=lambda pair: pair[0])[1]

    specific = math.exp(log_specific)
    inside, residual = _residuals(curve, ut, specific)
    kappa = math.exp((residual[inside].max() + residual[inside].min()) / 2)
    ic = curve.current[inside] / specific
    vt0 = float(np.mean(curve.vgs[inside] - ut / kappa * gate_term(ic)))
    return kappa, specific * length / width, vt0


def curve_of(table, device, length_index, what):
    vds = table[f"{device}/vds"]
    half = vds[-1] / 2
    drain = np.flatnonzero(np.abs(vds - half) < 1e-6)
    if table[f"{device}/vsb"][0] != 0 or len(drain) != 1:
        raise FitError(f"{what}: the table has no point at vsb 0 and vds {half:g} V")
    index = (length_index, 0, int(drain[0]))
    current = table[f"{device}/id"][index].astype(float)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = table[f"{device}/gm"][index].astype(float) / current
    return Curve(table[f"{device}/vgs"].astype(float), current, ratio), float(half)


@dataclass
class Point:
    vgs: float
    current: float
    ic: float
    table: float
    fitted: float

    @property
    def error_pct(self):
        return 100 * (self.fitted - self.table) / self.table


def compare(fit, curve):
    ic = fit.inversion(curve.current, fit.width)
    fitted = fit.gm_over_id(curve.current, fit.width)
    points = []
    for index in np.flatnonzero((ic >= IC_RANGE[0]) & (ic <= IC_RANGE[1])):
        if not curve.gm_over_id[index] > 0:
            raise FitError(f"{fit.device} L={fit.length:g} um at {fit.corner}: gm/ID {curve.gm_over_id[index]} "
                           f"at vgs {curve.vgs[index]:.3f} V inside the IC range")
        points.append(Point(float(curve.vgs[index]), float(curve.current[index]), float(ic[index]),
                            float(curve.gm_over_id[index]), float(fitted[index])))
    return points


def worst_point(points):
    if not points:
        raise FitError("no table point in the IC range to judge")
    labels = {f"vgs {point.vgs:.4f} V": point for point in points}
    pick = corners.worst({name: abs(point.error_pct) for name, point in labels.items()}, "largest")
    return labels[pick.corner]


def is_miss(point):
    return abs(point.error_pct) > MISS_PCT


@dataclass
class Result:
    fit: Fit
    vds: float
    points: list
    extrapolated: bool
    kit_lengths: tuple = ()

    @property
    def worst(self):
        return worst_point(self.points)

    @property
    def misses(self):
        return [point for point in self.points if is_miss(point)]


def fit_table(table, corner):
    results = {}
    for device in (str(name) for name in table["devices"]):
        width = float(table[f"{device}/width"])
        results[device] = []
        for index, length in enumerate(table[f"{device}/lengths"]):
            what = f"{device} L={length:g} um at {corner.name}"
            curve, vds = curve_of(table, device, index, what)
            kappa, specific_current, vt0 = fit_curve(curve, corner.temp, width, float(length), what)
            fit = Fit(device, corner.name, float(length), width, corner.temp, kappa, specific_current, vt0)
            results[device].append(Result(fit, vds, compare(fit, curve), bool(table[f"{device}/extrapolated"][index]),
                                          tuple(float(value) for value in table[f"{device}/kit_lengths"])))
    return results


def model_document(corner, results, table):
    devices = {}
    for device, found in results.items():
        devices[device] = {
            "width": found[0].fit.width,
            "vds": found[0].vds,
            "vsb": 0.0,
            "kit_lengths": [float(value) for value in table[f"{device}/kit_lengths"]],
            "lengths": [{
                "length": result.fit.length,
                "kappa": result.fit.kappa,
                "specific_current": result.fit.specific_current,
                "vt0": result.fit.vt0,
                "points": len(result.points),
                "worst_error_pct": result.worst.error_pct,
                "worst_ic": result.worst.ic,
                "misses": len(result.misses),
                "extrapolated": result.extrapolated,
            } for result in found],
        }
    return {
        "generator": "vitrik.ekv",
        "corner": corner.name,
        "temp": corner.temp,
        "ut": thermal_voltage(corner.temp),
        "ic_range": list(IC_RANGE),
        "miss_pct": MISS_PCT,
        "devices": devices,
    }


def report(corner_list, fitted, tables_folder):
    names = [corner.name for corner in corner_list]
    devices = list(fitted[names[0]])
    lines = [
        f"generated by vitrik.ekv from {tables_folder}",
        f"gm/ID of the all-region fit against the device tables at vsb 0 and vds of half the device's supply, "
        f"IC {IC_RANGE[0]:g} to {IC_RANGE[1]:g}, misses beyond {MISS_PCT:g} %, IS per square",
        "",
        "devices",
        f"{'device':15} {'W/um':>4} {'vds/V':>5} {'kit bins L/um':>13}  extrapolated lengths",
    ]
    for device in devices:
        first = fitted[names[0]][device]
        bins = "{:g} to {:g}".format(*first[0].kit_lengths) if first[0].kit_lengths else "unknown"
        beyond = ", ".join(f"{result.fit.length:g}" for result in first if result.extrapolated) or "none"
        lines.append(f"{device:15} {first[0].fit.width:4g} {first[0].vds:5.3g} {bins:>13}  {beyond}")
    lines += [
        "",
        "fit",
        f"{'corner':8} {'device':15} {'L/um':>5} {'W/um':>4} {'vds/V':>5} {'kappa':>6} {'IS/nA':>8} {'VT0/V':>6} "
        f"{'points':>6} {'worst %':>8} {'at IC':>7} {'misses':>6}",
    ]
    for name in names:
        for device in devices:
            for result in fitted[name][device]:
                fit, worst = result.fit, result.worst
                note = "  extrapolated beyond the kit's bins" if result.extrapolated else ""
                lines.append(f"{name:8} {device:15} {fit.length:5g} {fit.width:4g} {result.vds:5.3g} {fit.kappa:6.3f} "
                             f"{fit.specific_current * 1e9:8.2f} {fit.vt0:6.3f} {len(result.points):6d} "
                             f"{worst.error_pct:8.2f} {worst.ic:7.3f} {len(result.misses):6d}{note}")

    lines += ["", "misses",
              f"{'corner':8} {'device':15} {'L/um':>5} {'vgs/V':>6} {'ID/A':>10} {'IC':>7} {'table':>7} {'fit':>7} {'error %':>8}"]
    count = 0
    for name in names:
        for device in devices:
            for result in fitted[name][device]:
                for point in result.misses:
                    count += 1
                    lines.append(f"{name:8} {device:15} {result.fit.length:5g} {point.vgs:6.3f} {point.current:10.3e} "
                                 f"{point.ic:7.3f} {point.table:7.2f} {point.fitted:7.2f} {point.error_pct:8.2f}")
    lines.append(f"{count} misses")

    lines += ["", "worst over corners",
              f"{'device':15} {'L/um':>5} {'worst %':>8} {'corner':8} {'at IC':>7} {'misses':>6}"]
    for device in devices:
        for index, result in enumerate(fitted[names[0]][device]):
            by_corner = {name: fitted[name][device][index] for name in names}
            pick = corners.worst({name: abs(found.worst.error_pct) for name, found in by_corner.items()}, "largest", names)
            chosen = by_corner[pick.corner].worst
            misses = sum(len(found.misses) for found in by_corner.values())
            lines.append(f"{device:15} {result.fit.length:5g} {chosen.error_pct:8.2f} {pick.corner:8} {chosen.ic:7.3f} {misses:6d}")
    return "\n".join(lines) + "\n"


def plot(fitted, folder):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        return None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shown = [name for name in PLOT_CORNERS if name in fitted]
    paths = []
    for device in next(iter(fitted.values())):
        figure, axes = pyplot.subplots(1, len(shown), figsize=(5 * len(shown), 4), sharey=True, squeeze=False)
        for axis, name in zip(axes[0], shown):
            for number, result in enumerate(fitted[name][device]):
                colour = f"C{number % 10}"
                ic = np.array([point.ic for point in result.points])
                axis.semilogx(ic, [point.table for point in result.points], "o", color=colour, markersize=3)
                grid = np.logspace(math.log10(IC_RANGE[0]), math.log10(IC_RANGE[1]), 100)
                axis.semilogx(grid, result.fit.kappa / result.fit.ut * g_factor(grid), "-", color=colour,
                              label=f"L = {result.fit.length:g} um")
            axis.set_title(f"{device} at {name}")
            axis.set_xlabel("IC")
            axis.grid(True, which="both", alpha=0.3)
        axes[0][0].set_ylabel("gm/ID (1/V), table as dots, fit as lines")
        axes[0][-1].legend(fontsize="small")
        figure.tight_layout()
        path = folder / f"gmid_{device}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        paths.append(path)
    return paths


def build(limits, tables_folder, out, plots=None):
    corner_list = corners.load(limits)
    names = [corner.name for corner in corner_list]
    stored = tables.load(tables_folder, names)
    fitted = {corner.name: fit_table(stored[corner.name], corner) for corner in corner_list}
    devices = list(fitted[names[0]])
    for name in names:
        if list(fitted[name]) != devices:
            raise FitError(f"corner {name}: devices {list(fitted[name])} differ from {devices} at {names[0]}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corner_list:
        document = model_document(corner, fitted[corner.name], stored[corner.name])
        (out / f"{corner.name}.json").write_text(json.dumps(document, indent=1) + "\n")
    (out / "fit_report.txt").write_text(report(corner_list, fitted, tables_folder))
    drawn = plot(fitted, plots) if plots else None
    return fitted, drawn


def load(folder, corner_names):
    folder = Path(folder)
    fits = {}
    for name in corner_names:
        path = folder / f"{name}.json"
        if not path.is_file():
            raise FitError(f"{folder}: no fit for corner {name}; run make models")
        try:
            document = json.loads(path.read_text())
            fits[name] = {
                device: {
                    float(entry["length"]): Fit(device, name, float(entry["length"]), float(found["width"]),
                                                float(document["temp"]), float(entry["kappa"]),
                                                float(entry["specific_current"]), float(entry["vt0"]))
                    for entry in found["lengths"]
                }
                for device, found in document["devices"].items()
            }
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise FitError(f"{path}: garbled fit ({error!r})") from None
    return fits


def fit_at(fits, device, length, corner):
    if corner not in fits:
        raise FitError(f"no fit at corner {corner}")
    if device not in fits[corner]:
        raise FitError(f"no fit of {device} at {corner}")
    by_length = fits[corner][device]
    lengths = sorted(by_length)
    for known in lengths:
        if abs(known - length) < 1e-9:
            return by_length[known]
    if not lengths[0] < length < lengths[-1]:
        raise FitError(f"{device} L={length:g} um lies outside the fitted {lengths[0]:g} to {lengths[-1]:g} um")

    # kappa, ln IS and VT0 move linearly in ln L between the fitted lengths
    above = next(known for known in lengths if known > length)
    below = lengths[lengths.index(above) - 1]
    share = math.log(length / below) / math.log(above / below)
    low, high = by_length[below], by_length[above]
    return Fit(device, corner, length, low.width, low.temp,
               low.kappa + share * (high.kappa - low.kappa),
               math.exp(math.log(low.specific_current) + share * math.log(high.specific_current / low.specific_current)),
               low.vt0 + share * (high.vt0 - low.vt0), interpolated=True)


def gm_over_id(fits, device, length, corner, current, width):
    return fit_at(fits, device, length, corner).gm_over_id(current, width)


def inversion(fits, device, length, corner, current, width):
    return fit_at(fits, device, length, corner).inversion(current, width)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vitrik.ekv")
    parser.add_argument("limits")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/models")
    parser.add_argument("--plots", default="build/plots")
    arguments = parser.parse_args(argv)
    try:
        fitted, drawn = build(arguments.limits, arguments.tables, arguments.out, arguments.plots)
    except (FitError, tables.TableError, corners.CornerError, OSError) as error:
        print(f"vitrik.ekv: {error}", file=sys.stderr)
        return 1
    misses = sum(len(result.misses) for by_device in fitted.values() for found in by_device.values() for result in found)
    print(f"{Path(arguments.out) / 'fit_report.txt'}: {misses} table points beyond {MISS_PCT:g} % in IC "
          f"{IC_RANGE[0]:g} to {IC_RANGE[1]:g}")
    if drawn is None:
        print("plots not drawn: matplotlib is not installed")
    else:
        for path in drawn:
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
