"""Command benches run by signoff at each corner: ``python3 -m medrx.bench model``."""

import argparse
import os
import resource
import sys
from pathlib import Path

from medrx import characterise, model

GENERATED_BY = "python3 -m medrx.bench model (bench model); make figures copies the typical run"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def model_bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = characterise.training_figures(folder, GENERATED_BY)
    figures.save(folder / "figures.json")

    boost, tap = model.best_codes(figures)
    codes = {"boost": boost, "tap": tap, "ref": int(min(63, max(0, round(figures.cursors_mv(boost)[model.PRECURSORS]
                                                                        / figures.ref_mv_per_code)))),
             "ode": 0, "oee": 0, "odo": 0, "oeo": 0}
    margin_mv, margin_ui = model.margins(figures, codes)
    for name, value in codes.items():
        print_figure(f"code_{name}", value)
    for index, value in enumerate(figures.cursors_mv(boost)[:model.PRECURSORS + 5]):
        position = index - model.PRECURSORS
        print_figure(f"cursor_{'m' if position < 0 else ''}{abs(position)}_mv", float(value))
    print_figure("peak_eye_mv", float(model.peak_eye_mv(figures, boost, tap)))
    print_figure("margin_mv", margin_mv)
    print_figure("margin_ui", margin_ui)
    print_figure("noise_mv", figures.noise_mv[boost])
    print_figure("tap_mv_per_code", figures.tap_mv_per_code)
    print_figure("ref_mv_per_code", figures.ref_mv_per_code)
    print_figure("offset_mv_per_code", figures.offset_mv_per_code)
    print_figure("threshold_zero_mv", figures.threshold_zero_mv)
    print_figure("trim", figures.trim)
    print_figure("cpu_total_s", cpu_seconds())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m medrx.bench")
    parser.add_argument("bench", choices=["model"])
    options = parser.parse_args(argv)
    if options.bench == "model":
        model_bench()


if __name__ == "__main__":
    sys.exit(main())
