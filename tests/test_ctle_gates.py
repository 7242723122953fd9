import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ctle_gates.sp"
VCC = 2.5
EDGE = 200e-12


def control_block():
    text = BENCH.read_text()
    start = text.index(".save")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def edge(start, rising):
    """Corners of a linear gate edge of EDGE that starts at start."""
    low, high = (0, VCC) if rising else (VCC, 0)
    return [(start, low), (start + EDGE, high)]


def gate_source(name, corners):
    points = " ".join(f"{time:.6g} {level:g}" for time, level in [(0, 0)] + corners)
    return f"v{name} {name} 0 pwl({points})"


def gates(power_up, step_up, step_down):
    """Stand-in gate waves: power-up ramps of gates 2 and 4, and edge starts in the two steps.

    At 40 ns bits 0, 1 and 3 rise and bit 4 falls. At 80 ns bits 0 to 3 fall and bit 4 rises,
    each starting step_up[bit] later, and at 120 ns the reverse, step_down[bit] later.
    """
    lines = []
    for bit in range(5):
        corners = []
        if bit in (2, 4):
            corners += [(power_up[bit], VCC)]
        if bit in (0, 1, 3):
            corners += edge(40.1e-9, True)
        if bit == 4:
            corners += edge(40.1e-9, False)
        corners += edge(80e-9 + step_up[bit], bit == 4)
        corners += edge(120e-9 + step_down[bit], bit != 4)
        lines.append(gate_source(f"gate{bit}", corners))
    return lines


def run(tmp_path, gate_lines, trim_ramp):
    deck = ["ctle gate measure check", f"vcc vcc 0 pwl(0 0 300p {VCC})", "XDUT stand_in", "XTERM trim_stand_in",
            ".subckt stand_in", *gate_lines, ".ends stand_in",
            ".subckt trim_stand_in", gate_source("g3", [(trim_ramp, VCC)]), ".ends trim_stand_in",
            control_block(), ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+_ps) = (\S+)", output, re.M)}
    return result.returncode, output, figures


def check(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=3), name


def test_worst_from_the_small_bits(tmp_path):
    # ninety percent is reached 180 ps into an edge, mid-swing 100 ps into it
    lines = gates({2: 500e-12, 4: 800e-12}, [100e-12, 150e-12, 200e-12, 400e-12, 300e-12],
                  [500e-12, 100e-12, 100e-12, 100e-12, 250e-12])
    code, output, figures = run(tmp_path, lines, 1000e-12)
    assert code == 0, output
    check(figures, {"gate_rise_ps": 680, "gate_fall_ps": 580, "gate_settle_ps": 680, "gate_skew_ps": 400,
                    "gate_powerup_ps": 720, "trim_gate_powerup_ps": 900})


def test_worst_from_bit_four(tmp_path):
    lines = gates({2: 900e-12, 4: 400e-12}, [100e-12, 100e-12, 100e-12, 100e-12, 700e-12],
                  [200e-12, 200e-12, 200e-12, 300e-12, 900e-12])
    code, output, figures = run(tmp_path, lines, 600e-12)
    assert code == 0, output
    check(figures, {"gate_rise_ps": 880, "gate_fall_ps": 1080, "gate_settle_ps": 1080, "gate_skew_ps": 700,
                    "gate_powerup_ps": 810, "trim_gate_powerup_ps": 540})


def test_gate_that_never_rises_gives_no_figure(tmp_path):
    lines = gates({2: 500e-12, 4: 800e-12}, [100e-12] * 5, [100e-12] * 5)
    lines[4] = gate_source("gate4", [(800e-12, VCC), (40.1e-9, VCC), (40.3e-9, 0)])
    code, output, figures = run(tmp_path, lines, 1000e-12)
    # signoff voids a run on any ngspice error, so the error itself is the failure
    assert "Error: measure" in output
    assert "gate_settle_ps" not in figures and "gate_rise_ps" not in figures
