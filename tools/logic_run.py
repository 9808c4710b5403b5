#!/usr/bin/env python3
"""seventh-rail logic benches in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/seventh_rail.sv", "rtl/controller.sv"]
BENCHES = {
    "bench": ("benches/logic_bench.sv", "failures"),
    "reset": ("benches/logic_reset.sv", "unknown_outputs"),
}


class RunError(Exception):
    pass


def log(message):
    print(f"logic_run: {message}", flush=True)


def figure(text, name):
    """Value of the one line 'name = N', which must come before the simulator's $finish."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines)
             if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not found:
        raise RunError(f"no '{name} = N' line in the output")
    if len(found) > 1:
        raise RunError(f"'{name} = N' printed {len(found)} times")
    match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\d+)\s*$", lines[found[0]])
    if not match:
        raise RunError(f"unreadable figure line: {lines[found[0]].strip()}")
    finish = [number for number, line in enumerate(lines) if "$finish called" in line]
    if not finish or finish[-1] < found[0]:
        raise RunError("the simulation did not reach $finish after its figure")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name} is not on the PATH")
    return path


def compile_bench(bench, folder, root=ROOT):
    """Compile the model, the controller and one bench into folder; returns the image."""
    sources = [root / source for source in SOURCES + [bench]]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise RunError(f"missing source {', '.join(missing)}")
    image = Path(folder) / (Path(bench).stem + ".vvp")
    command = [tool("iverilog"), "-g2012", "-o", str(image)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.stdout or result.stderr:
        print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0 or not image.is_file():
        raise RunError(f"iverilog failed on {bench} (exit {result.returncode})")
    return image


def simulate(image, folder):
    """Run a compiled bench in vvp, copy its output through and keep it as a log."""
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / (image.stem + ".log")).write_text(output)
    print(output, end="", flush=True)
    if result.returncode != 0:
        raise RunError(f"vvp failed on {image.name} (exit {result.returncode})")
    return output


def run(mode, folder, root=ROOT):
    """Run one bench or both; returns the figures and the errors."""
    figures = {}
    errors = []
    for name in (BENCHES if mode == "all" else [mode]):
        bench, figure_name = BENCHES[name]
        log(f"compiling {bench}")
        try:
            image = compile_bench(bench, folder, root)
            log(f"running {image.name}")
            figures[figure_name] = figure(simulate(image, folder), figure_name)
        except RunError as error:
            errors.append(f"{name}: {error}")
    return figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the controller's logic bench or reset test in Icarus.")
    parser.add_argument("mode", choices=list(BENCHES) + ["all"])
    parser.add_argument("--out", default="build/logic", help="work folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)

    # pick the work folder
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    figures, errors = run(arguments.mode, folder)
    for error in errors:
        log(f"error: {error}")
    if errors:
        return 1
    log("figures " + ", ".join(f"{name} {value}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
