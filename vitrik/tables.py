import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vitrik import corners, ngspice

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")
PREFIX = "sky130_fd_pr__"
GATE_STEP = 0.02
DRAIN_VOLTAGES = (0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.65, 2.4, 3.3)
BODY_VOLTAGES = (0.0, 0.25, 0.5, 1.0, 1.65, 2.4)
RAW = "sweeps.raw"
TOLERANCE = 1e-6


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Family:
    device: str
    polarity: str
    oxide: str
    width: float
    lengths: tuple
    kit_model: str

    @property
    def model(self):
        return PREFIX + self.device


FAMILIES = (
    Family("nfet_g5v0d10v5", "n", "thick", 6.0, (0.5, 0.8, 1.0, 2.0, 4.0, 8.0, 12.0, 20.0), "nhv_model"),
    Family("pfet_g5v0d10v5", "p", "thick", 6.0, (0.5, 0.8, 1.0, 2.0, 4.0, 8.0, 12.0, 20.0), "phv_model"),
    Family("nfet_01v8", "n", "thin", 2.0, (0.15, 0.25, 0.5, 1.0, 2.0), "nshort_model"),
    Family("pfet_01v8", "p", "thin", 2.0, (0.15, 0.25, 0.5, 1.0, 2.0), "pshort_model"),
)

# drain, gate, source and body nodes of each polarity and oxide
NODES = {
    ("n", "thick"): ("drain", "gate", "0", "nbody"),
    ("p", "thick"): ("pdrain", "pgate", "supply", "pbody"),
    ("n", "thin"): ("tdrain", "tgate", "0", "tbody"),
    ("p", "thin"): ("tpdrain", "tpgate", "tsupply", "tpbody"),
}


@dataclass(frozen=True)
class Grid:
    gate: tuple
    drain: tuple
    body: tuple

    @property
    def sweeps(self):
        return len(self.drain) * len(self.body)


def label(value):
    return f"{value:g}".replace(".", "p")


def instance(family, length):
    return f"x{family.device}_{label(length)}"


def vector(family, length, quantity):
    return f"@m.{instance(family, length)}.m{family.model}[{quantity}]"


def gate_grid(vdd, step=GATE_STEP):
    count = round(vdd / step)
    if abs(count * step - vdd) > TOLERANCE:
        raise TableError(f"the gate step {step} V does not divide the supply {vdd} V")
    return tuple(round(index * step, 9) for index in range(count + 1))


def default_grid(corner):
    return Grid(gate_grid(corner.vdd), DRAIN_VOLTAGES, BODY_VOLTAGES)


def scale(corner, oxide):
    if oxide == "thick":
        return 1.0
    if "vddl" not in corner.params:
        raise TableError(f"corner {corner.name}: no vddl among its params, so the thin-oxide grid is unknown")
    return corner.params["vddl"] / corner.vdd


def deck(corner, families=FAMILIES, grid=None):
    grid = grid or default_grid(corner)
    thin = scale(corner, "thin") if any(family.oxide == "thin" for family in families) else 1.0
    devices, saves = [], []
    for family in families:
        drain, gate, source, body = NODES[(family.polarity, family.oxide)]
        for length in family.lengths:
            devices.append(f"{instance(family, length)} {drain} {gate} {source} {body} "
                           f"{family.model} w={family.width:g} l={length:g}")
            saves += [vector(family, length, quantity) for quantity in QUANTITIES]
    save_lines = "\n".join(f"save {name}" for name in saves)
    return f"""* device tables at {corner.name}
{ngspice.corner_header(corner)}

* one gate sweep for every device, pmos sources at their supply
vgate gate 0 0
vdrain drain 0 {grid.drain[0]:g}
vbody body 0 {grid.body[0]:g}
vsupply supply 0 {corner.vdd:g}
vlow tsupply 0 {corner.vdd * thin:g}
ebody nbody 0 body 0 -1
epgate pgate 0 supply gate 1
epdrain pdrain 0 supply drain 1
epbody pbody supply body 0 1

* thin oxide sees the same grid scaled to the low supply
etgate tgate 0 gate 0 {thin:.9g}
etdrain tdrain 0 drain 0 {thin:.9g}
etbody tbody 0 body 0 {-thin:.9g}
etpgate tpgate 0 tsupply tgate 1
etpdrain tpdrain 0 tsupply tdrain 1
etpbody tpbody tsupply body 0 {thin:.9g}

{chr(10).join(devices)}

.control
* ngspice runs bsim4 on two openmp threads whatever OMP_NUM_THREADS says, and parallel runs then spin
* against each other, so the thread count is set before the circuit is read
pre_set num_threads=1
{save_lines}
save v(body) v(drain)
set filetype=binary
set appendwrite
foreach vsb {" ".join(f"{body:g}" for body in grid.body)}
  alter vbody dc = $vsb
  foreach vds {" ".join(f"{drain:g}" for drain in grid.drain)}
    alter vdrain dc = $vds
    dc vgate 0 {grid.gate[-1]:g} {grid.gate[1] - grid.gate[0]:g}
    write {RAW}
  end
end
quit
.endc
.end
"""


def _variable(name):
    if name[:2] in ("i(", "v(") and name.endswith(")") and name[2] == "@":
        return name[2:-1]
    return name


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: raw file is missing")
    data = path.read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        start = data.find(b"Binary:\n", offset)
        if start < 0:
            raise TableError(f"{path}: plot {len(plots) + 1} has no binary section")
        header = data[offset:start].decode("ascii", errors="replace").splitlines()
        fields = {}
        names = []
        for line in header:
            if line.startswith("\t"):
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise TableError(f"{path}: plot {len(plots) + 1}: unparsed variable line {line.strip()!r}")
                names.append(_variable(parts[1]))
            elif ":" in line:
                key, _, value = line.partition(":")
                fields[key.strip()] = value.strip()
            elif line.strip():
                raise TableError(f"{path}: plot {len(plots) + 1}: unparsed header line {line!r}")
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise TableError(f"{path}: plot {len(plots) + 1}: no variable or point count in the header") from None
        if fields.get("Flags") != "real":
            raise TableError(f"{path}: plot {len(plots) + 1}: flags {fields.get('Flags')!r}, expected real")
        if count != len(names) or count == 0:
            raise TableError(f"{path}: plot {len(plots) + 1}: {len(names)} variables listed, header says {count}")
        body = start + len(b"Binary:\n")
        end = body + 8 * count * points
        if end > len(data):
            raise TableError(f"{path}: plot {len(plots) + 1}: truncated, {len(data) - body} of {end - body} bytes")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=body).reshape(points, count)
        plots.append({"name": fields.get("Plotname", ""), "names": names, "data": values})
        offset = end
    if not plots:
        raise TableError(f"{path}: no plots")
    return plots


def check_log(path, grid):
    text = ngspice.check_log(path)
    loads = sum(1 for line in text.splitlines() if line.startswith("Circuit:"))
    sweeps = sum(1 for line in text.splitlines() if line.startswith("No. of Data Rows"))
    if loads != 1:
        raise TableError(f"{path}: the circuit and its models were loaded {loads} times, expected once")
    if sweeps != grid.sweeps:
        raise TableError(f"{path}: {sweeps} sweeps in the log, expected {grid.sweeps}")
    return loads


def _near(values, expected, what):
    values = np.asarray(values)
    if values.shape != np.shape(expected) or not np.allclose(values, expected, rtol=0, atol=1e-6):
        raise TableError(f"{what}: expected {np.asarray(expected).ravel()[:4]}..., got {values.ravel()[:4]}...")


def collect(plots, families, grid, where):
    if len(plots) != grid.sweeps:
        raise TableError(f"{where}: {len(plots)} plots, expected {grid.sweeps}")
    arrays = {}
    for family in families:
        shape = (len(family.lengths), len(grid.body), len(grid.drain), len(grid.gate))
        for quantity in QUANTITIES:
            arrays[f"{family.device}/{quantity}"] = np.empty(shape)

    for number, plot in enumerate(plots):
        body_index, drain_index = divmod(number, len(grid.drain))
        columns = {name: plot["data"][:, column] for column, name in enumerate(plot["names"])}
        here = f"{where}: sweep {number + 1} (vsb {grid.body[body_index]:g} V, vds {grid.drain[drain_index]:g} V)"
        for name in ("v(v-sweep)", "v(body)", "v(drain)"):
            if name not in columns:
                raise TableError(f"{here}: no vector {name}")
        _near(columns["v(v-sweep)"], grid.gate, f"{here}: gate sweep")
        _near(columns["v(body)"], np.full(len(grid.gate), grid.body[body_index]), f"{here}: body voltage")
        _near(columns["v(drain)"], np.full(len(grid.gate), grid.drain[drain_index]), f"{here}: drain voltage")
        for family in families:
            for length_index, length in enumerate(family.lengths):
                for quantity in QUANTITIES:
                    name = vector(family, length, quantity)
                    if name not in columns:
                        raise TableError(f"{here}: no vector {name}")
                    values = columns[name]
                    if not np.all(np.isfinite(values)):
                        raise TableError(f"{here}: {name} is nan or infinite")
                    arrays[f"{family.device}/{quantity}"][length_index, body_index, drain_index] = values
    return arrays


def first_error(runs):
    for run in runs:
        try:
            ngspice.check_log(Path(run.folder) / "run.log")
        except ngspice.SimulationError as error:
            return f" ({error})"
    return ""


def kit_lengths(kit_model, models=None):
    path = Path(models) if models else ngspice.model_library().parent / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise TableError(f"{path}: the kit's transistor models are missing")
    text = path.read_text(errors="replace")
    bins = re.findall(rf"^\.model {re.escape(kit_model)}\.\d+ [np]mos\s*\n\+[^\n]*?lmin = (\S+) lmax = (\S+)",
                      text, flags=re.MULTILINE)
    if not bins:
        raise TableError(f"{path}: no bins of {kit_model}")
    return min(float(low) for low, _ in bins) * 1e6, max(float(high) for _, high in bins) * 1e6


def table_arrays(corner, families, grid, arrays, bins):
    thin = scale(corner, "thin") if any(family.oxide == "thin" for family in families) else 1.0
    result = {
        "generator": np.array("vitrik.tables"),
        "corner": np.array(corner.name),
        "process": np.array(corner.process),
        "temp": np.array(corner.temp),
        "vdd": np.array(corner.vdd),
        "devices": np.array([family.device for family in families]),
    }
    for family in families:
        factor = thin if family.oxide == "thin" else 1.0
        lowest, highest = bins[family.device]
        lengths = np.array(family.lengths)
        result.update({
            f"{family.device}/lengths": lengths,
            f"{family.device}/width": np.array(family.width),
            f"{family.device}/vgs": np.array(grid.gate) * factor,
            f"{family.device}/vds": np.array(grid.drain) * factor,
            f"{family.device}/vsb": np.array(grid.body) * factor,
            f"{family.device}/kit_lengths": np.array([lowest, highest]),
            f"{family.device}/extrapolated": (lengths < lowest - 1e-9) | (lengths > highest + 1e-9),
        })
        for quantity in QUANTITIES:
            result[f"{family.device}/{quantity}"] = arrays[f"{family.device}/{quantity}"].astype(np.float32)
    return result


def build(limits, out, families=FAMILIES, grid_for=default_grid, models=None):
    corner_list = corners.load(limits)
    out = Path(out)
    runs, grids = [], {}
    for corner in corner_list:
        grids[corner.name] = grid_for(corner)
        runs.append(ngspice.Run(corner.name, deck(corner, families, grids[corner.name]), out / "runs" / corner.name))
    bins = {family.device: kit_lengths(family.kit_model, models) for family in families}
    try:
        folders = ngspice.simulate_all(runs)
    except ngspice.SimulationError as error:
        raise TableError(f"{error}{first_error(runs)}") from None

    tables = {}
    for corner in corner_list:
        if corner.name not in folders:
            raise TableError(f"corner {corner.name}: no run")
        folder = folders[corner.name]
        grid = grids[corner.name]
        check_log(Path(folder) / "run.log", grid)
        arrays = collect(read_raw(Path(folder) / RAW), families, grid, f"{folder / RAW}")
        tables[corner.name] = table_arrays(corner, families, grid, arrays, bins)

    for corner in corner_list:
        np.savez_compressed(out / f"{corner.name}.npz", **tables[corner.name])
    return [out / f"{corner.name}.npz" for corner in corner_list]


def load(folder, corner_names):
    folder = Path(folder)
    missing = [name for name in corner_names if not (folder / f"{name}.npz").is_file()]
    if missing:
        raise TableError(f"{folder}: no table for corner {', '.join(missing)}; run make tables")
    tables = {}
    for name in corner_names:
        path = folder / f"{name}.npz"
        try:
            with np.load(path, allow_pickle=False) as stored:
                table = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError) as error:
            raise TableError(f"{path}: garbled table ({error})") from None
        if "devices" not in table or str(table.get("corner")) != name:
            raise TableError(f"{path}: not a device table of corner {name}")
        for device in table["devices"]:
            for key in ("lengths", "width", "vgs", "vds", "vsb", "extrapolated") + QUANTITIES:
                if f"{device}/{key}" not in table:
                    raise TableError(f"{path}: {device} has no {key}")
            shape = (len(table[f"{device}/lengths"]), len(table[f"{device}/vsb"]),
                     len(table[f"{device}/vds"]), len(table[f"{device}/vgs"]))
            for quantity in QUANTITIES:
                values = table[f"{device}/{quantity}"]
                if values.shape != shape:
                    raise TableError(f"{path}: {device} {quantity} has shape {values.shape}, expected {shape}")
                if not np.all(np.isfinite(values)):
                    raise TableError(f"{path}: {device} {quantity} holds nan or infinite values")
        tables[name] = table
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vitrik.tables")
    parser.add_argument("limits")
    parser.add_argument("--out", default="build/tables")
    arguments = parser.parse_args(argv)
    try:
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        paths = build(arguments.limits, arguments.out)
        load(arguments.out, [path.stem for path in paths])
    except (TableError, ngspice.SimulationError, corners.CornerError, OSError) as error:
        print(f"vitrik.tables: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"{path}: {path.stat().st_size / 1e6:.1f} MB, one model load in {path.parent / 'runs' / path.stem / 'run.log'}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s over {len(paths)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
