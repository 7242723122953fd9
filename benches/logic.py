"""Logic bench: the self-checking bench in Verilator around the model, then the reset test in Icarus."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from medrx.report import cpu_seconds
from medrx.train import ROOT, LogicError, run_icarus, run_tests

CASES = ("training", "offset_calibration", "idle_wake", "control_order", "untrainable", "fault_idle",
         "register_refusal")
FIGURES = ROOT / "tb" / "figures_typical.json"
RESET_TEST = ROOT / "tb" / "reset_test.sv"
SHOWN = ("training_eye_mv", "training_best_eye_mv", "training_eye_share", "training_boost", "training_tap",
         "training_ref", "training_cycles", "training_active_bits", "training_active_errors", "idle_wake_wake_bits", "idle_wake_wake_ns",
         "untrainable_best_eye_mv", "untrainable_cycles_to_fault", "fault_idle_eye_share")


def parse_unknown(text):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError("the reset test printed no single unknown_outputs line")
    return int(found[0])


def case_counts(outcome):
    try:
        return {name: int(outcome["cases"][name]["failures"]) for name in CASES}
    except (KeyError, TypeError, ValueError) as error:
        raise LogicError(f"results lack the case {error}") from None


def reset_test(folder):
    return parse_unknown(run_icarus(folder, "reset_test", RESET_TEST, "reset test"))


def self_check(folder, figures):
    results = run_tests(folder, "test_logic", {"LOGIC_FIGURES": figures})
    try:
        outcome = json.loads(results.read_text())
    except ValueError as error:
        raise LogicError(f"unreadable results in {results}: {error}") from None
    return case_counts(outcome), outcome


def plot_trace(trace, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not trace:
        raise LogicError("the training case left no trace")
    first = trace[0][0]
    updates = [2 * (cycle - first) for cycle, *_ in trace]
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for column, label in ((1, "CTLE boost"), (2, "DFE tap"), (3, "reference level")):
        axis.step(updates, [row[column] for row in trace], where="post", label=label)
    axis.set_xlabel("LMS updates (error samples)")
    axis.set_ylabel("code")
    axis.set_title("Training from boost 16, tap 0, ref 32, logic bench, model at typical")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--figures", default=str(FIGURES))
    parser.add_argument("--trace", help="write the training trace plot here")
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        counts, outcome = self_check(folder, Path(args.figures).resolve())
        unknown = reset_test(folder)
        if args.trace:
            plot_trace(outcome.get("trace"), args.trace)
    except (LogicError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in CASES:
        for miss in outcome["cases"][name]["misses"]:
            print(f"miss {name}: {miss}")
    for name in SHOWN:
        if name in outcome["figures"]:
            print(f"{name} = {outcome['figures'][name]}")
    for name in CASES:
        print(f"failures_{name} = {counts[name]}")
    print(f"failures = {sum(counts.values())}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_total_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
