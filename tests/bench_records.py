import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, time, columns):
    # wrdata's layout: a header of names, then one row of values a time point
    lines = [" time            " + "".join(f"v({name}) ".ljust(16) for name in columns)]
    for row in zip(time, *columns.values()):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
