"""Command benches run by signoff at each corner: ``python3 -m benches.model model``."""

import argparse
import os
import sys
from pathlib import Path

from medrx import characterise, model
from medrx.report import cpu_seconds, print_figure

GENERATED_BY = "python3 -m benches.model model (bench model); make figures copies the typical run"


def model_codes(figures):
    """Codes of the largest peak-distortion eye, the reference at h0 and every offset zero."""
    boost, tap = model.best_codes(figures)
    h0 = figures.cursors_mv(boost)[model.PRECURSORS]
    return {"boost": boost, "tap": tap, "ref": int(min(63, max(0, round(h0 / figures.ref_mv_per_code)))),
            "ode": 0, "oee": 0, "odo": 0, "oeo": 0}


def plot_margins(figures_path, output):
    """Inner level, 1e-12 contour and estimated error rate against the sampling phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figures = model.Figures.load(figures_path)
    codes = model_codes(figures)
    phases = np.linspace(-figures.ui / 2, figures.ui / 2, 401)
    level, sigma, loss = model.contour(figures, codes, phases)
    margin_mv, margin_ui = model.margins(figures, codes)
    rate = np.maximum(model.error_rate(figures, codes, phases), 1e-30)
    ui = phases / figures.ui
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), dpi=100, sharex=True)
    upper.plot(ui, level, label="inner level of a one")
    upper.plot(ui, level - loss, label="less sensitivity and residual offset")
    upper.plot(ui, level - loss - model.Q * sigma, label="1e-12 contour")
    upper.axhline(0, color="black", lw=0.8)
    upper.axvline(0, color="black", lw=0.8, ls="--")
    upper.annotate(f"margin {margin_mv:.1f} mV", (0, level[200] - loss - model.Q * sigma[200]),
                   textcoords="offset points", xytext=(6, -14))
    upper.set_ylabel("summer output (mV)")
    upper.set_ylim(bottom=-20)
    upper.legend(loc="lower center", fontsize=8)
    lower.semilogy(ui, rate)
    lower.axhline(model.TARGET_RATE, color="black", lw=0.8, ls=":")
    for side in (-margin_ui, margin_ui):
        lower.axvline(side, color="C3", lw=0.8, ls="--")
    lower.set_ylim(1e-30, 1)
    lower.set_xlabel("sampling phase from the set instant (UI)")
    lower.set_ylabel("estimated error rate")
    lower.set_title(f"timing margin {margin_ui:.3f} UI a side", fontsize=9)
    upper.set_title(f"model on figures of the {figures.notes.get('netlist', 'schematic')} slice, {figures.corner}, "
                    f"boost {codes['boost']}, tap {codes['tap']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def model_bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = characterise.characterise(folder, GENERATED_BY, scope="model")
    figures.save(folder / "figures.json")

    codes = model_codes(figures)
    boost, tap = codes["boost"], codes["tap"]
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
    for name in ("clock_to_output_s", "tap_delay_s", "tap_rise_s", "aperture_s", "sampling_offset_s", "setup_s"):
        print_figure(name[:-2] + "_ps", 1e12 * getattr(figures, name))
    print_figure("sensitivity_mv", figures.sensitivity_mv)

    print_figure("cpu_total_s", cpu_seconds())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="characterise the corner and run the model (bench model)")
    plot = commands.add_parser("plot", help="margin scan of a figures file")
    plot.add_argument("figures")
    plot.add_argument("output")
    options = parser.parse_args(argv)
    if options.command == "model":
        model_bench()
    else:
        plot_margins(options.figures, options.output)


if __name__ == "__main__":
    sys.exit(main())
