import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

ERROR_PATTERNS = re.compile(
    r"(^|\W)(error|fatal|could not find|unknown subckt|singular matrix|"
    r"timestep too small|no such file|aborted|not found)(\W|$)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    deck: str
    folder: Path


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(MODEL_LIBRARY.replace("$PDK_ROOT", pdk_root))
    if not path.is_file():
        raise SimulationError(f"model library {path} is missing")
    return path


def corner_header(corner):
    return "\n".join([
        f".lib {model_library()} {corner.process}",
        f".temp {corner.temp}",
        f".option temp={corner.temp} seed=1",
    ])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: result file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: nan or infinite value")
    return {name: data[:, column] for column, name in enumerate(names)}


def check_log(path):
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    if not text:
        raise SimulationError(f"{path}: empty or missing ngspice log")
    for line in text.splitlines():
        if ERROR_PATTERNS.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{path}: {line.strip()}")
    return text


def simulate(run, timeout=1800):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(run.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(run.deck)
    # this ngspice starts a second OpenMP thread for bsim4 whatever OMP_NUM_THREADS says
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", "run.log", "deck.spice"],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{run.name}: ngspice did not finish") from None
    if result.returncode != 0:
        raise SimulationError(f"{run.name}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    check_log(folder / "run.log")
    return folder


def cores():
    return len(os.sched_getaffinity(0)) or 1


def simulate_all(runs, jobs=None):
    jobs = jobs or cores()
    with ThreadPoolExecutor(max_workers=min(jobs, len(runs) or 1)) as pool:
        folders = list(pool.map(simulate, runs))
    return dict(zip((run.name for run in runs), folders))


def finite(value, what):
    if not math.isfinite(value):
        raise SimulationError(f"{what} is not a number")
    return value
