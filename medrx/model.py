"""Peak-distortion model of the receive slice at the summer output, from block figures of one corner."""

import json
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.stats import norm

from medrx import measure

BOOST_CODES = 32
TAP_CODES = 64
REF_CODES = 64
OFFSET_RANGE = (-32, 31)
PRECURSORS = 2

TARGET_RATE = 1e-12
Q = float(norm.isf(TARGET_RATE))
INPUT_NOISE_MV = 1.0
JITTER_RMS = 1e-12

# lane eye, as the lane testbench measures its own
EYE_POINTS = 64
PHASE_STEP = 0.25e-12

CODE_NAMES = ("boost", "tap", "ref", "ode", "oee", "odo", "oeo")
SLICERS = ("de", "ee", "do", "eo")


@dataclass
class Figures:
    corner: str
    ui: float
    pulse_start: float
    pulse_step: float
    tail_start: float
    tail_step: float
    pulses_mv: dict
    sampling_s: dict
    noise_mv: dict
    tap_mv_per_code: float
    ref_mv_per_code: float
    offset_mv_per_code: float
    threshold_zero_mv: float
    error_threshold_zero_mv: float
    trim: int
    generated_by: str
    clock_to_output_s: float | None = None
    tap_delay_s: float | None = None
    tap_rise_s: float | None = None
    sensitivity_mv: float | None = None
    aperture_s: float | None = None
    sampling_offset_s: float | None = None
    setup_s: float | None = None
    clock_delay_s: float | None = None
    pad_arrival_s: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.pulses_mv = {int(code): np.asarray(values, dtype=float) for code, values in self.pulses_mv.items()}
        self.sampling_s = {int(code): float(value) for code, value in self.sampling_s.items()}
        self.noise_mv = {int(code): float(value) for code, value in self.noise_mv.items()}
        self.pad_arrival_s = {int(code): float(value) for code, value in self.pad_arrival_s.items()}
        self.check()

    def check(self):
        if sorted(self.pulses_mv) != list(range(BOOST_CODES)):
            raise ValueError("figures must hold a pulse for every boost code")
        if sorted(self.sampling_s) != list(range(BOOST_CODES)) or sorted(self.noise_mv) != list(range(BOOST_CODES)):
            raise ValueError("figures must hold a sampling instant and a noise for every boost code")
        lengths = {values.size for values in self.pulses_mv.values()}
        if len(lengths) != 1 or lengths.pop() < 8:
            raise ValueError("pulses must share one time axis")
        numbers = [self.ui, self.pulse_start, self.pulse_step, self.tail_start, self.tail_step, self.tap_mv_per_code, self.ref_mv_per_code,
                   self.offset_mv_per_code, self.threshold_zero_mv, self.error_threshold_zero_mv]
        numbers += [value for value in (self.clock_to_output_s, self.tap_delay_s, self.tap_rise_s, self.sensitivity_mv,
                                        self.aperture_s, self.sampling_offset_s, self.setup_s, self.clock_delay_s)
                    if value is not None]
        numbers += list(self.sampling_s.values()) + list(self.noise_mv.values())
        if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in numbers):
            raise ValueError("figures hold a missing or non-finite number")
        if not all(np.all(np.isfinite(values)) for values in self.pulses_mv.values()):
            raise ValueError("a pulse holds a non-finite value")
        if self.ui <= 0 or self.pulse_step <= 0 or self.tail_step <= 0 or min(self.noise_mv.values()) < 0:
            raise ValueError("ui, pulse steps and noise must be positive")
        if not 0 < self.fine_points() < next(iter(self.pulses_mv.values())).size:
            raise ValueError("the tail must start inside the pulse record")
        if not isinstance(self.trim, int) or not 0 <= self.trim < 16:
            raise ValueError("trim must be a 4-bit code")
        if not self.generated_by:
            raise ValueError("figures must name the command that wrote them")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not a figures file: {error}") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path} is not a figures file")
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path} has unknown keys {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError(f"{path} lacks figures: {error}") from None

    def save(self, path):
        data = {"generated_by": self.generated_by}
        data |= {item.name: getattr(self, item.name) for item in fields(self) if item.name != "generated_by"}
        data["pulses_mv"] = {str(code): [round(float(v), 3) for v in values] for code, values in self.pulses_mv.items()}
        for name in ("sampling_s", "noise_mv", "pad_arrival_s"):
            data[name] = {str(code): value for code, value in data[name].items()}
        lines = [f"{json.dumps(name)}: {json.dumps(value)}" for name, value in data.items()]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    def fine_points(self):
        return int(round((self.tail_start - self.pulse_start) / self.pulse_step))

    def time_axis(self):
        """Pulse times: pulse_step up to tail_start, then the slower tail at tail_step."""
        count = next(iter(self.pulses_mv.values())).size
        fine = self.fine_points()
        return np.concatenate([self.pulse_start + self.pulse_step * np.arange(fine),
                               self.tail_start + self.tail_step * np.arange(count - fine)])

    def pulse_at(self, boost, times):
        """Pulse of a boost code at absolute times (s, from the launch of the pulse), zero off the record."""
        return np.interp(times, self.time_axis(), self.pulses_mv[boost], left=0.0, right=0.0)

    def postcursors(self, boost):
        return int((self.time_axis()[-1] - self.sampling_s[boost]) / self.ui)

    def cursors_mv(self, boost, phase=0.0):
        """h[-2] .. h[+K] at the code's sampling instant moved by phase (s)."""
        n = np.arange(-PRECURSORS, self.postcursors(boost) + 1)
        return self.pulse_at(boost, self.sampling_s[boost] + phase + n * self.ui)

    def residual_offset_mv(self):
        """Offset left after trim: half a step of the offset dac."""
        return abs(self.offset_mv_per_code) / 2

    def tap_settled(self):
        """Share of the tap step reached at the next sampling instant, one UI after the closing edge."""
        if self.tap_delay_s is None or self.tap_rise_s is None:
            return 1.0
        return float(transition(self.ui - self.tap_delay_s, self.tap_rise_s))


def transition(t, rise):
    """0 to 1 raised-cosine edge centred on t = 0 with rise from 10 to 90 percent."""
    width = rise / 0.5903
    x = np.clip(np.asarray(t, dtype=float) / width + 0.5, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def sampling_instant(t, pulse, ui, tap_limit):
    """Centre of the inner eye: the middle of the main cursor times whose inner level is at least
    half its highest.

    The tap can take off a positive h1 up to tap_limit (same unit as pulse) and nothing of a
    negative one. The peak of the inner level is often a cusp where a cursor crosses zero, and a
    phase set there loses timing margin to jitter on its steep side. The eye is asymmetric, and
    its width at zero is far wider than what the slicer's sensitivity and the noise leave, so the
    centre is taken at half height. The search covers one ui either side of the pulse's peak in
    steps of t's grid.
    """
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    peak = t[np.argmax(pulse)]
    step = t[1] - t[0]
    candidates = np.arange(peak - ui, peak + ui + step / 2, step)
    offsets = np.arange(-int((peak - t[0]) / ui) - 1, int((t[-1] - peak) / ui) + 2)
    cursors = np.interp(candidates[:, None] + ui * offsets[None, :], t, pulse, left=0.0, right=0.0)
    main = cursors[:, offsets == 0][:, 0]
    first = cursors[:, offsets == 1][:, 0]
    rest = np.abs(cursors[:, (offsets != 0) & (offsets != 1)]).sum(axis=1)
    level = main - rest - np.abs(first - np.clip(first, 0.0, tap_limit))
    best = int(np.argmax(level))
    closed = np.nonzero(level <= level[best] / 2)[0]
    later, earlier = closed[closed > best], closed[closed < best]
    right = later[0] if later.size else candidates.size - 1
    left = earlier[-1] if earlier.size else 0
    return float((candidates[left] + candidates[right]) / 2)


def check_codes(codes):
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise ValueError(f"codes lack {', '.join(missing)}")
    limits = {"boost": (0, BOOST_CODES - 1), "tap": (0, TAP_CODES - 1), "ref": (0, REF_CODES - 1)}
    for name in CODE_NAMES:
        low, high = limits.get(name, OFFSET_RANGE)
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise ValueError(f"code {name} = {value!r} is outside {low} .. {high}")


def equalised(figures, boost, tap, phase=0.0):
    """Cursors after the DFE: h1 less the settled tap."""
    cursors = figures.cursors_mv(boost, phase).copy()
    cursors[PRECURSORS + 1] -= figures.tap_mv_per_code * tap * figures.tap_settled()
    return cursors


def inner_level(cursors):
    """Lowest level of a one at the sampling instant: h0 less every other cursor's worst sign."""
    return cursors[PRECURSORS] - (np.abs(cursors).sum() - abs(cursors[PRECURSORS]))


def peak_eye_mv(figures, boost, tap):
    return 2 * inner_level(equalised(figures, boost, tap))


def best_codes(figures):
    """(boost, tap) of the largest peak-distortion eye over every boost and tap code."""
    taps = np.arange(TAP_CODES)
    best = None
    for boost in range(BOOST_CODES):
        cursors = figures.cursors_mv(boost)
        h1 = cursors[PRECURSORS + 1] - figures.tap_mv_per_code * taps * figures.tap_settled()
        rest = np.abs(cursors).sum() - abs(cursors[PRECURSORS]) - abs(cursors[PRECURSORS + 1])
        eye = 2 * (cursors[PRECURSORS] - rest - np.abs(h1))
        tap = int(np.argmax(eye))
        if best is None or eye[tap] > best[0] + 1e-9:
            best = (eye[tap], boost, tap)
    return best[1], best[2]


def aperture_filter(figures, boost):
    """Pulse seen through the slicer's aperture, its mean over a window of aperture_s, on the fine part.

    The tail changes little within an aperture and is kept as it is.
    """
    pulse = figures.pulses_mv[boost].copy()
    if not figures.aperture_s:
        return pulse
    fine = figures.fine_points()
    width = max(1, int(round(figures.aperture_s / figures.pulse_step)))
    pulse[:fine] = np.convolve(pulse[:fine], np.ones(width) / width, mode="same")
    return pulse


def contour(figures, codes, phases):
    """(inner level, sigma, deterministic loss) in mV at each phase offset (s) from the sampling instant.

    The inner level of a one is taken through the slicer's aperture. Noise and jitter add as
    Gaussians, the jitter through the slope of the inner level at that phase, so the contour
    narrows where the eye's edge is steep. The slicer's sensitivity and the residual offset after
    trim are lost from the level outright.
    """
    boost, tap = codes["boost"], codes["tap"]
    phases = np.asarray(phases, dtype=float)
    pulse = aperture_filter(figures, boost)
    n = np.arange(-PRECURSORS, figures.postcursors(boost) + 1)
    times = figures.sampling_s[boost] + phases[:, None] + n[None, :] * figures.ui
    cursors = np.interp(times, figures.time_axis(), pulse, left=0.0, right=0.0)
    cursors[:, PRECURSORS + 1] -= figures.tap_mv_per_code * tap * figures.tap_settled()
    level = cursors[:, PRECURSORS] - (np.abs(cursors).sum(axis=1) - np.abs(cursors[:, PRECURSORS]))
    slope = np.gradient(level, phases) if phases.size > 1 else np.zeros(1)
    sigma = np.hypot(figures.noise_mv[boost], JITTER_RMS * slope)
    return level, sigma, (figures.sensitivity_mv or 0.0) + figures.residual_offset_mv()


def opening_mv(figures, codes, phases):
    """Distance (mV) from the trimmed threshold to the 1e-12 contour at each phase offset (s)."""
    level, sigma, loss = contour(figures, codes, phases)
    return level - Q * sigma - loss


def error_rate(figures, codes, phases):
    """Estimated one-sided error rate of the data slicer at its trimmed threshold at each phase."""
    level, sigma, loss = contour(figures, codes, phases)
    return norm.sf((level - loss) / sigma)


def margins(figures, codes):
    """(margin_mv, margin_ui) at an estimated error rate of 1e-12, both one-sided.

    The voltage margin is how far the data slicer's threshold can move from its trimmed value, the
    timing margin how far the sampling phase can move from the code's sampling instant, before the
    estimated rate passes 1e-12.
    """
    check_codes(codes)
    phases = np.arange(-figures.ui, figures.ui + PHASE_STEP / 2, PHASE_STEP)
    opening = opening_mv(figures, codes, phases)
    centre = int(np.argmin(np.abs(phases)))
    margin_mv = float(opening[centre])
    if margin_mv <= 0:
        return margin_mv, 0.0
    closed = np.nonzero(opening <= 0)[0]
    later = closed[closed > centre]
    earlier = closed[closed < centre]
    right = edge_phase(phases, opening, later[0]) if later.size else phases[-1]
    left = edge_phase(phases, opening, earlier[-1]) if earlier.size else phases[0]
    return margin_mv, float(min(right, -left) / figures.ui)


def edge_phase(phases, opening, index):
    """Phase where the opening crosses zero next to the closed point index."""
    other = index - 1 if phases[index] > 0 else index + 1
    a, b = opening[other], opening[index]
    return phases[other] + (phases[index] - phases[other]) * a / (a - b)


def summer_waves(figures, codes, sent, times):
    """Both summer outputs (mV) at the given times, for the sent bits and the tap feedback.

    Bit k is launched at k UI. The driver holds the first bit's level before it, as the lane's
    driver does. The tap at each summer follows the other path's data slicer, which decides at its
    closing edges, one UI apart on alternate paths. The tap is half way tap_delay_s after the edge
    and rises in tap_rise_s from 10 to 90 percent.
    """
    boost = codes["boost"]
    symbols = 2.0 * np.asarray(sent, dtype=float) - 1.0
    ui = figures.ui
    axis = figures.time_axis()
    times = np.asarray(times, dtype=float)

    # channel and front end, with the history before bit 0
    total = np.zeros_like(times)
    for k, symbol in enumerate(symbols):
        total += symbol * np.interp(times - k * ui, axis, figures.pulses_mv[boost], left=0.0, right=0.0)
    history = int(np.ceil((axis[-1] - axis[0]) / ui)) + 1
    for k in range(1, history + 1):
        total += symbols[0] * np.interp(times + k * ui, axis, figures.pulses_mv[boost], left=0.0, right=0.0)

    # tap feedback from the other path's decisions
    weight = figures.tap_mv_per_code * codes["tap"]
    delay = figures.tap_delay_s or 0.0
    rise = figures.tap_rise_s or 0.0
    closing = figures.sampling_s[boost] + ui * np.arange(symbols.size)
    waves = {}
    for parity, name in ((0, "even"), (1, "odd")):
        other = np.arange(1 - parity, symbols.size, 2)
        decision = np.full_like(times, symbols[0])
        previous = symbols[0]
        for k in other:
            step = symbols[k] - previous
            if step:
                edge = times - closing[k] - delay
                decision += step * (transition(edge, rise) if rise else (edge >= 0).astype(float))
            previous = symbols[k]
        waves[name] = total - weight * decision
    return waves


def lane_eye(figures, codes, sent, first):
    """(eye_mv, eye_ui) at the summer outputs over sent[first:], measured as the lane measures its own:
    a window of one UI around each of a path's own bits, the worse of the two paths."""
    check_codes(codes)
    sent = np.asarray(sent, dtype=int)
    if sent.ndim != 1 or sent.size <= first + 2 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent must be bits with more than two after first")
    ui = figures.ui
    grid = np.linspace(-ui / 2, ui / 2 * (1 - 1e-9), EYE_POINTS)
    instant = figures.sampling_s[codes["boost"]]
    eyes = []
    for parity, name in ((0, "even"), (1, "odd")):
        indices = [k for k in range(first, sent.size) if k % 2 == parity]
        times = np.concatenate([instant + k * ui + grid for k in indices])
        values = summer_waves(figures, codes, sent, times)[name]
        segments_t = np.concatenate([index * ui + grid + ui / 2 for index in range(len(indices))])
        eyes.append(measure.eye(segments_t, 1e-3 * values, ui, 0.0, bits=sent[indices]))
    return min(eye[0] for eye in eyes), min(eye[1] for eye in eyes)


class Slice:
    """The receive slice at the sampled level: cursors, DFE tap, thresholds, offsets and noise.

    Precursors of bits not yet passed to run count as zero, so the last two bits of a call see
    slightly less ISI than the lane would give them.
    """

    def __init__(self, figures, offsets_mv=(0, 0, 0, 0), seed=None):
        if len(offsets_mv) != 4:
            raise ValueError("offsets_mv must give the four slicers' input offsets (de, ee, do, eo)")
        self.figures = figures
        self.offsets_mv = dict(zip(SLICERS, (float(value) for value in offsets_mv)))
        self.random = None if seed is None else np.random.default_rng(seed)
        self.history = np.full(max(figures.postcursors(boost) for boost in range(BOOST_CODES)) + 1, -1.0)
        self.last_decision = -1.0
        self.count = 0

    def thresholds_mv(self, codes, path):
        """(data, error) thresholds of one path (0 even, 1 odd) at the summer output."""
        figures = self.figures
        data_code, error_code = (codes["ode"], codes["oee"]) if path == 0 else (codes["odo"], codes["oeo"])
        data_offset, error_offset = (("de", "ee") if path == 0 else ("do", "eo"))
        data = figures.threshold_zero_mv + figures.offset_mv_per_code * data_code + self.offsets_mv[data_offset]
        error = (figures.error_threshold_zero_mv + figures.ref_mv_per_code * codes["ref"]
                 + figures.offset_mv_per_code * error_code + self.offsets_mv[error_offset])
        return data, error

    def run(self, codes, bits, mute=False):
        check_codes(codes)
        bits = np.asarray(bits)
        if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("bits must be a 1-D array of 0 and 1")
        figures = self.figures
        cursors = figures.cursors_mv(codes["boost"])
        post = cursors[PRECURSORS:]
        pre = cursors[:PRECURSORS][::-1]
        symbols = 2.0 * bits - 1.0
        stream = np.concatenate([self.history, symbols])
        start = self.history.size
        tap = figures.tap_mv_per_code * codes["tap"]
        thresholds = [self.thresholds_mv(codes, path) for path in (0, 1)]
        noise = (self.random.normal(0.0, figures.noise_mv[codes["boost"]], bits.size)
                 if self.random is not None else np.zeros(bits.size))
        data = np.zeros(bits.size, dtype=int)
        error = np.zeros(bits.size, dtype=int)
        for k in range(bits.size):
            position = start + k
            level = 0.0
            if not mute:
                level = post @ stream[position - np.arange(post.size)]
                ahead = stream[position + 1:position + 1 + PRECURSORS]
                level += pre[:ahead.size] @ ahead
            level += noise[k] - tap * self.last_decision
            data_threshold, error_threshold = thresholds[(self.count + k) % 2]
            data[k] = int(level > data_threshold)
            error[k] = int(level > error_threshold)
            self.last_decision = 2.0 * data[k] - 1.0
        self.history = stream[-self.history.size:]
        self.count += bits.size
        return data, error
