"""Bench run times of a sign-off run"""

import argparse
import collections
import sys
from pathlib import Path


def run_times(folder):
    """{bench: [(point, seconds)]} from the start and end stamps of each deck or command run."""
    found = collections.defaultdict(list)
    commands = list(Path(folder).glob("spec/*/*/run.log.cmd")) + list(Path(folder).glob("spec/*/*/command.log.cmd"))
    for command in sorted(commands):
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{log}: the run has no log")
        bench, point = command.parts[-3], command.parts[-2]
        found[bench].append((point, log.stat().st_mtime - command.stat().st_mtime))
    if not found:
        raise FileNotFoundError(f"{folder}: no runs under spec/")
    return dict(found)


def table(times):
    """Markdown table: runs, seconds a run and total minutes of each bench."""
    lines = ["| Bench | Runs | Seconds a run | Total minutes |", "|---|---|---|---|"]
    total = 0.0
    for bench, runs in sorted(times.items()):
        seconds = [value for _, value in runs]
        total += sum(seconds)
        lines.append(f"| {bench} | {len(runs)} | {min(seconds):.0f} to {max(seconds):.0f} | {sum(seconds) / 60:.1f} |")
    lines.append(f"| all | {sum(len(runs) for runs in times.values())} | | {total / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/seventh_rail")
    args = parser.parse_args()
    try:
        print(table(run_times(args.folder)))
    except FileNotFoundError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
