"""Host channel, a 100 ohm differential trace and connector with 14 dB loss at 8 GHz.

The two lines of the pair are uncoupled, so the differential response equals that of one 50 ohm
line (the odd mode) in a 50 ohm reference. Every network here is that one line, and its S21 is
the pair's Sdd21 in 100 ohm.

Run ``python -m medrx.channel --plot doc/channel_loss.png`` to regenerate the loss plot.
"""

import argparse

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

SPEED_OF_LIGHT = 299792458.0

# odd-mode line, FR4-like stripline
IMPEDANCE = 50.0
EPS_EFFECTIVE = 3.9
LOSS_TANGENT = 0.02
REFERENCE_FREQUENCY = 1e9
RELAXATION_LOW = 1e3
RELAXATION_HIGH = 1e12
R_DC = 8.0
SKIN = 4.0e-3
PIN_CAPACITANCE = 200e-15

# the length is the one fitted parameter (fit_length) and includes the connector
TARGET_LOSS_DB = 14.0
TARGET_FREQUENCY = 8e9
LENGTH = 0.2233

# spice ladder
SECTIONS = 32
FIT_LOW = 1e7
FIT_HIGH = 4e10
LINE_FREQUENCY = 1.3e11
SKIN_POLES = np.logspace(6, 11.5, 9)
DEBYE_POLES = np.logspace(7, 12, 8)


def external_inductance():
    return IMPEDANCE * np.sqrt(EPS_EFFECTIVE) / SPEED_OF_LIGHT


def reference_capacitance():
    return np.sqrt(EPS_EFFECTIVE) / (IMPEDANCE * SPEED_OF_LIGHT)


def relaxation(f):
    """Djordjevic-Sarkar shape, 1 at DC and falling to 0 well above RELAXATION_HIGH."""
    f = np.asarray(f, dtype=float)
    spread = np.log(RELAXATION_HIGH / RELAXATION_LOW)
    return np.log((RELAXATION_HIGH + 1j * f) / (RELAXATION_LOW + 1j * f)) / spread


def permittivity(f):
    """eps(f) = eps_inf + delta * relaxation(f), set to EPS_EFFECTIVE (1 - j LOSS_TANGENT) at 1 GHz."""
    shape = relaxation(REFERENCE_FREQUENCY)
    delta = -EPS_EFFECTIVE * LOSS_TANGENT / shape.imag
    eps_infinite = EPS_EFFECTIVE - delta * shape.real
    return eps_infinite + delta * relaxation(f)


def series_impedance(f):
    """Z = R_dc + SKIN sqrt(f) (1 + j) + j w L, per metre."""
    f = np.asarray(f, dtype=float)
    return R_DC + SKIN * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * external_inductance()


def shunt_admittance(f):
    """Y = j w C eps(f) / EPS_EFFECTIVE, per metre."""
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * reference_capacitance() * permittivity(f) / EPS_EFFECTIVE


def odd_mode_network(f, end_caps=True, length=LENGTH):
    """skrf Network of one line of the pair, with PIN_CAPACITANCE at both ends if end_caps."""
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    w = 2 * np.pi * frequency.f
    z = series_impedance(frequency.f)
    y = shunt_admittance(frequency.f)
    media = skrf.media.DistributedCircuit(
        frequency, z0_port=IMPEDANCE, R=z.real, L=z.imag / w, G=y.real, C=y.imag / w)

    network = media.line(length, unit="m")
    if end_caps:
        pin = media.shunt_capacitor(PIN_CAPACITANCE)
        network = pin ** network ** pin
    return network


def insertion_loss_db(f, end_caps=True, length=LENGTH):
    s21 = odd_mode_network(f, end_caps, length).s[:, 1, 0]
    return -20 * np.log10(np.abs(s21))


def fit_length():
    """Length that puts the loss, end caps included, on TARGET_LOSS_DB at TARGET_FREQUENCY."""
    def miss(length):
        return insertion_loss_db([TARGET_FREQUENCY], length=length)[0] - TARGET_LOSS_DB
    return brentq(miss, 0.01, 1.0, xtol=1e-5)


def line_capacitance():
    """Capacitance of the T sections. The lumped dielectric branches carry the rest."""
    return reference_capacitance() * permittivity(LINE_FREQUENCY).real / EPS_EFFECTIVE


def _fit_band():
    f = np.logspace(np.log10(FIT_LOW), np.log10(FIT_HIGH), 200)
    return f, 2j * np.pi * f


def _nonnegative_fit(basis, target):
    weights, _ = nnls(np.vstack([basis.real, basis.imag]),
                      np.concatenate([target.real, target.imag]))
    return weights


def skin_branches():
    """(R, L) per metre of R || L branches in series, summing to SKIN sqrt(f) (1 + j)."""
    f, s = _fit_band()
    target = SKIN * np.sqrt(f) * (1 + 1j)
    poles = 2 * np.pi * SKIN_POLES

    # weighted by the resistance, since the loss is what the fit must hold
    scale = R_DC + target.real
    basis = s[:, None] / (s[:, None] + poles) / scale[:, None]
    resistance = _nonnegative_fit(basis, target / scale)
    return [(r, r / p) for r, p in zip(resistance, poles) if r > 0]


def debye_branches():
    """(R, C) per metre of series R-C branches, plus a plain C, carrying Y - j w line_capacitance."""
    f, s = _fit_band()
    target = shunt_admittance(f) - s * line_capacitance()
    poles = 2 * np.pi * DEBYE_POLES

    # weighted by the conductance, since the loss is what the fit must hold
    scale = shunt_admittance(f).real
    basis = np.column_stack([s[:, None] * poles / (s[:, None] + poles), s]) / scale[:, None]
    weights = _nonnegative_fit(basis, target / scale)
    branches = [(1 / (p * c), c) for c, p in zip(weights[:-1], poles) if c > 0]
    return branches, weights[-1]


def skin_impedance(f, branches):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return sum(r * s * l / (r + s * l) for r, l in branches)


def debye_admittance(f, branches, capacitance):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * capacitance + sum(s * c / (1 + s * r * c) for r, c in branches)


def _abcd(a, b, c, d):
    return np.moveaxis(np.array(np.broadcast_arrays(a, b, c, d)).reshape(2, 2, -1), -1, 0)


def ladder_network(f, sections=SECTIONS, end_caps=True):
    """skrf Network of the spice_netlist ladder for one line, evaluated in the frequency domain."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    step = LENGTH / sections
    inductance, capacitance = external_inductance(), line_capacitance()
    impedance = np.sqrt(inductance / capacitance)
    theta = 0.5 * s * step * np.sqrt(inductance * capacitance)
    debye, extra = debye_branches()

    half_line = _abcd(np.cosh(theta), impedance * np.sinh(theta),
                      np.sinh(theta) / impedance, np.cosh(theta))
    series = _abcd(1, step * (R_DC + skin_impedance(f, skin_branches())), 0, 1)
    shunt = _abcd(1, 0, step * debye_admittance(f, debye, extra), 1)
    abcd = np.linalg.matrix_power(half_line @ series @ shunt @ half_line, sections)
    if end_caps:
        pin = _abcd(1, 0, s * PIN_CAPACITANCE, 1)
        abcd = pin @ abcd @ pin
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, IMPEDANCE), z0=IMPEDANCE)


def _ladder_lines(side, start, end, sections):
    step = LENGTH / sections
    inductance, capacitance = external_inductance(), line_capacitance()
    impedance = np.sqrt(inductance / capacitance)
    delay = step * np.sqrt(inductance * capacitance)
    skin = skin_branches()
    debye, extra = debye_branches()

    # rel=10 keeps the T sections from flooding the transient with breakpoints
    lines = []
    node = start
    for k in range(sections):
        line_end = f"{side}{k}t"
        share = 0.5 if k == 0 else 1.0
        lines.append(f"T{side}{k} {node} 0 {line_end} 0 Z0={impedance:.6g} "
                     f"TD={share * delay:.6g} rel=10")

        # conductor loss
        lines.append(f"R{side}{k} {line_end} {side}{k}s0 {R_DC * step:.6g}")
        for i, (r, l) in enumerate(skin):
            a, b = f"{side}{k}s{i}", f"{side}{k}s{i + 1}"
            lines.append(f"R{side}{k}s{i} {a} {b} {r * step:.6g}")
            lines.append(f"L{side}{k}s{i} {a} {b} {l * step:.6g}")
        node = f"{side}{k}s{len(skin)}"

        # dielectric loss
        for i, (r, c) in enumerate(debye):
            lines.append(f"R{side}{k}d{i} {node} {side}{k}d{i} {r / step:.6g}")
            lines.append(f"C{side}{k}d{i} {side}{k}d{i} 0 {c * step:.6g}")
        if extra > 0:
            lines.append(f"C{side}{k} {node} 0 {extra * step:.6g}")

    lines.append(f"T{side}{sections} {node} 0 {end} 0 Z0={impedance:.6g} "
                 f"TD={0.5 * delay:.6g} rel=10")
    return lines


def spice_netlist(path=None, sections=SECTIONS):
    """ngspice subcircuit ``channel inp inn outp outn`` of the pair, without its end caps.

    Each line is a chain of lossless T sections with the conductor loss (R || L branches in
    series) and the dielectric loss (series R-C branches to ground) lumped between them. The
    return of both lines and of every shunt branch is node 0. The text is returned, and also
    written to path when one is given.
    """
    lines = [f"* host channel, {sections} sections a line, returned to node 0",
             ".subckt channel inp inn outp outn"]
    lines += _ladder_lines("p", "inp", "outp", sections)
    lines += _ladder_lines("n", "inn", "outn", sections)
    lines.append(".ends channel")
    text = "\n".join(lines) + "\n"
    if path is not None:
        with open(path, "w") as handle:
            handle.write(text)
    return text


def plot_loss(path):
    """Write the insertion loss plot (600 x 400 pixels) to path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 20e9, 400)
    loss = insertion_loss_db(f)
    marker = insertion_loss_db([TARGET_FREQUENCY])[0]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, -loss, label="with 200 fF a pin")
    axes.plot(f / 1e9, -insertion_loss_db(f, end_caps=False), "--", label="trace alone")
    axes.plot([TARGET_FREQUENCY / 1e9], [-marker], "o", color="black")
    axes.annotate(f"{marker:.1f} dB at {TARGET_FREQUENCY / 1e9:.0f} GHz",
                  (TARGET_FREQUENCY / 1e9, -marker), textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title(f"host channel, {LENGTH * 1e3:.0f} mm odd-mode model")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m medrx.channel")
    parser.add_argument("--plot", metavar="PNG", help="write the insertion loss plot")
    parser.add_argument("--netlist", metavar="SPICE", help="write the channel subcircuit")
    arguments = parser.parse_args(argv)
    if not (arguments.plot or arguments.netlist):
        parser.error("nothing to do, give --plot or --netlist")
    if arguments.plot:
        plot_loss(arguments.plot)
    if arguments.netlist:
        spice_netlist(arguments.netlist)


if __name__ == "__main__":
    main()
