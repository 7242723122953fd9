import numpy as np

UI = 62.5e-12

# far-end driver
DRIVER_SWING = 0.8
DRIVER_LOAD = 100.0
DRIVER_RESISTANCE = 50.0

# each pin sees its pull-up in parallel with half the differential load
DRIVER_PIN_LOAD = 1 / (1 / DRIVER_RESISTANCE + 2 / DRIVER_LOAD)
DRIVER_CURRENT = DRIVER_SWING / (2 * DRIVER_PIN_LOAD)
DRIVER_EDGE = 15e-12
DRIVER_PIN_CAPACITANCE = 200e-15
JITTER_RMS = 0.3e-12
JITTER_SEED = 1

# bench clock
CLOCK_FREQUENCY = 8e9
CLOCK_EDGE = 20e-12
CLOCK_RESISTANCE = 50.0

# a linear ramp spends 60 percent of its 0-100 time between 20 and 80 percent
RAMP_PER_20_80 = 1 / 0.6

# Every source corner of a bench lies on this grid. Two corners a few femtoseconds apart force
# the transient down to femtosecond steps, where Newton can fail.
GRID = 0.25e-12


def on_grid(t):
    return np.round(np.asarray(t, dtype=float) / GRID) * GRID


def grid_time(t):
    """A time on GRID as ngspice text, exact to the grid."""
    return f"{int(np.round(t / GRID)) * GRID * 1e12:.2f}p"


def prbs7(n, seed=0x7F):
    """First n bits of PRBS7 (x^7 + x^6 + 1), b[k] = b[k-6] ^ b[k-7], starting with the seed's bits."""
    if not 1 <= int(seed) <= 0x7F:
        raise ValueError("seed must be a non-zero 7-bit value")
    if n < 0:
        raise ValueError("n must not be negative")
    state = int(seed)
    bits = np.zeros(n, dtype=int)
    for k in range(n):
        bits[k] = (state >> 6) & 1
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def _pwl(name, plus, minus, times, values):
    points = [f"{grid_time(t)} {v:.6g}" for t, v in zip(times, values)]
    lines = [f"{name} {plus} {minus} pwl("]
    for i in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[i:i + 6]))
    lines.append("+ )")
    return lines


def steering(bits, ui=UI, start=0.0, seed=JITTER_SEED):
    """PWL corners (times, fraction) of the current steered to outn, 1 while a bit is one.

    Every bit boundary gets its own gaussian offset of JITTER_RMS from a generator seeded with
    seed, so an edge's jitter does not depend on the data around it. Corners lie on GRID.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if start < 0:
        raise ValueError("start must not be negative")
    ramp = float(on_grid(DRIVER_EDGE * RAMP_PER_20_80))
    jitter = np.random.default_rng(seed).normal(0.0, JITTER_RMS, bits.size)

    times, fraction = [0.0], [float(bits[0])]
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            begin = float(on_grid(start + k * ui + jitter[k] - ramp / 2))
            times += [begin, begin + ramp]
            fraction += [float(bits[k - 1]), float(bits[k])]
    return np.array(times), np.array(fraction)


def driver_lines(bits, outp, outn, vcc, ui=UI, start=0.0, name="driver", seed=JITTER_SEED):
    """ngspice lines of the far-end CML driver sending bits, bit k from start + k ui.

    DRIVER_CURRENT is steered between outp and outn, each with DRIVER_RESISTANCE to vcc and
    DRIVER_PIN_CAPACITANCE to node 0, so a 100 ohm differential load sees 800 mVppd. The steering
    follows linear ramps with DRIVER_EDGE from 20 to 80 percent.
    """
    times, fraction = steering(bits, ui, start, seed)
    lines = [f"* {name}: far-end cml driver, {len(bits)} bits"]
    lines += _pwl(f"I{name}p", outp, "0", times, DRIVER_CURRENT * (1 - fraction))
    lines += _pwl(f"I{name}n", outn, "0", times, DRIVER_CURRENT * fraction)
    lines += [f"R{name}p {vcc} {outp} {DRIVER_RESISTANCE:g}",
              f"R{name}n {vcc} {outn} {DRIVER_RESISTANCE:g}",
              f"C{name}p {outp} 0 {DRIVER_PIN_CAPACITANCE:.6g}",
              f"C{name}n {outn} 0 {DRIVER_PIN_CAPACITANCE:.6g}"]
    return "\n".join(lines) + "\n"


def clock_lines(outp, outn, phase, amplitude, common_mode, stop, name="clock",
                frequency=CLOCK_FREQUENCY, reference="0", hold=None):
    """ngspice lines of the differential bench clock, each side through CLOCK_RESISTANCE.

    amplitude is the peak-to-peak open-circuit swing of each side and common_mode its middle.
    outp rises through its middle at phase (taken modulo the period) and every period after it,
    with CLOCK_EDGE from 20 to 80 percent, starting low at t = 0. With hold, the clock stops
    after its last rising edge before hold and stays high. Every corner lies on GRID, and the
    source is written up to stop. Both sides are referred to the node reference, which a bench
    can ramp with its supplies.
    """
    if amplitude <= 0 or frequency <= 0 or stop <= 0:
        raise ValueError("amplitude, frequency and stop must be positive")
    period = 1 / frequency
    ramp = float(on_grid(CLOCK_EDGE * RAMP_PER_20_80))
    first = float(on_grid((phase - ramp / 2) % period))
    if first < GRID:
        first += period
    end = stop if hold is None else min(stop, hold)
    edges = []
    while True:
        begin = float(on_grid(first + len(edges) * period / 2))
        if begin + ramp > end:
            break
        edges.append(begin)
    if hold is not None and len(edges) % 2 == 0:
        edges.pop()
    times, level = [0.0], [0.0]
    for k, begin in enumerate(edges):
        times += [begin, begin + ramp]
        level += [float(k % 2), float(1 - k % 2)]
    if times[-1] < stop:
        times.append(float(on_grid(stop)))
        level.append(level[-1])
    low, high = common_mode - amplitude / 2, common_mode + amplitude / 2
    level = np.array(level)
    lines = [f"* {name}: bench clock, {frequency / 1e9:g} GHz"]
    lines += _pwl(f"V{name}p", f"{name}_sp", reference, times, low + (high - low) * level)
    lines += _pwl(f"V{name}n", f"{name}_sn", reference, times, high - (high - low) * level)
    lines += [f"R{name}p {name}_sp {outp} {CLOCK_RESISTANCE:g}",
              f"R{name}n {name}_sn {outn} {CLOCK_RESISTANCE:g}"]
    return "\n".join(lines) + "\n"


def sampling_phase(t, v, ui=UI, steps=256):
    """Time of the main cursor h0 that maximises h0 - sum(|h_k|, k not 0 or 1), cursors one ui apart.

    t and v are a pulse response settled to zero at both ends, and cursors outside the record
    count as zero. The search covers one ui either side of the peak in steps of ui / steps.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise ValueError("t must increase and t, v must be finite")
    if t[-1] - t[0] < 2 * ui:
        raise ValueError("pulse response shorter than 2 ui")

    peak = t[np.argmax(v)]
    candidates = peak + ui * np.arange(-steps, steps + 1) / steps
    candidates = candidates[(candidates >= t[0]) & (candidates <= t[-1])]
    offsets = np.arange(-int((t[-1] - t[0]) / ui) - 1, int((t[-1] - t[0]) / ui) + 2)

    times = candidates[:, None] + ui * offsets[None, :]
    cursors = np.where((times >= t[0]) & (times <= t[-1]), np.interp(times, t, v), 0.0)
    main = cursors[:, offsets == 0][:, 0]
    residual = np.abs(cursors[:, (offsets != 0) & (offsets != 1)]).sum(axis=1)
    return candidates[np.argmax(main - residual)]
