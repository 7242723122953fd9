"""CPU seconds of every bench run under a signoff output folder, from the runs' own logs."""

import argparse
import re
import sys
from pathlib import Path

# command benches print cpu_total_s; decks print ngspice's rusage line
PATTERNS = [("cpu_total_s", re.compile(r"^cpu_total_s = ([0-9.eE+-]+)\s*$", re.M)),
            ("ngspice elapsed", re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M))]


def run_seconds(text):
    """(seconds, source) of one run log, or None when it reports neither figure."""
    for source, pattern in PATTERNS:
        found = pattern.findall(text)
        if found:
            return float(found[-1]), source
    return None


def table(folder):
    """Rows (run, seconds, source) of every run's log below folder (run.log of a deck, command.log of
    a command bench); a run without a figure reads None."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no signoff output folder {folder}")
    rows = []
    for log in sorted([*folder.rglob("run.log"), *folder.rglob("command.log")]):
        figure = run_seconds(log.read_text(errors="replace"))
        name = str(log.parent.relative_to(folder))
        rows.append((name, *(figure if figure else (None, "no cpu figure"))))
    if not rows:
        raise ValueError(f"no run log below {folder}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+")
    options = parser.parse_args(argv)
    total = 0.0
    for folder in options.folders:
        for name, seconds, source in table(folder):
            shown = f"{seconds:9.1f}" if seconds is not None else "        -"
            print(f"{shown} s  {name}  ({source})")
            total += seconds or 0.0
    print(f"{total:9.1f} s  in all")


if __name__ == "__main__":
    sys.exit(main())
