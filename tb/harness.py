import dataclasses

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from medrx.characterise import TAP_PORTS, tap_levels
from medrx.model import Slice
from medrx.stimulus import prbs7

CFG_PERIOD_PS = 8000
# clk250 is slightly off 250 MHz, so its edges walk through every phase of cfg_clk
FAST_HALF_PERIOD_PS = 2002
LATENCY_CYCLES = 2

# lanes e0 e1 e2 e3 o0 o1 o2 o3 take these places in each group of eight
ORDER = (6, 2, 4, 0, 7, 3, 5, 1)
PLACE = np.array([8 * j + ORDER[lane] for lane in range(8) for j in range(8)])

ADDRESS = {
    "control": 0x00, "status": 0x01, "fault": 0x02, "errors": 0x03, "bias_wait": 0x04,
    "calibration_timeout": 0x05, "training_timeout": 0x06,
    "trim": 0x10, "boost": 0x11, "tap": 0x12, "ref": 0x13, "ode": 0x14, "oee": 0x15, "odo": 0x16, "oeo": 0x17,
}
STATES = ("reset", "bias_wait", "release", "calibrate", "train", "active", "freeze", "clock_stop",
          "divider_reset", "idle", "wake_check", "fault")
CAUSES = ("none", "calibration_time", "calibration_range", "training_moving", "training_errors",
          "freeze_time", "wake_time")
CODE_PORTS = {"boost": "ctle_code", "tap": "tap_code", "ref": "ref_code", "ode": "offset_de",
              "oee": "offset_ee", "odo": "offset_do", "oeo": "offset_eo"}
WEIGHTS = 1 << np.arange(64, dtype=object)


def tap_words(code):
    """(enable, complement) of the summers' tap elements for a tap code, as the logic's two
    17-bit outputs: the bit 0 and bit 1 cells in bits 0 and 1, unit k in bit k + 1."""
    levels = list(tap_levels(code).values())
    half = len(TAP_PORTS) // 2
    return (sum(level << index for index, level in enumerate(levels[:half])),
            sum(level << index for index, level in enumerate(levels[half:])))


def signed6(value):
    return value - 64 if value >= 32 else value


def decode_status(word):
    return {
        "state": STATES[word & 0xF] if (word & 0xF) < len(STATES) else f"unknown_{word & 0xF}",
        "locked": bool(word >> 4 & 1), "fault": bool(word >> 5 & 1), "trained": bool(word >> 6 & 1),
        "load_busy": bool(word >> 7 & 1), "refused_address": bool(word >> 8 & 1),
        "refused_value": bool(word >> 9 & 1), "refused_busy": bool(word >> 10 & 1),
        "clean": bool(word >> 11 & 1), "settled": bool(word >> 12 & 1),
    }


class Lane:
    """The logic with the analog slice around it: clk250 from the gated dividers, data and error bits
    from medrx.model.Slice with the codes at the logic's pins."""

    def __init__(self, dut, figures, offsets_mv=(0.0, 0.0, 0.0, 0.0), seed=1):
        self.dut = dut
        self.slice = Slice(figures, offsets_mv=offsets_mv, seed=seed)
        self.pattern = np.tile(prbs7(127), 64).reshape(127, 64)
        self.cycle = 0
        self.sent_groups = 0
        self.pipeline = [(0, 0)] * LATENCY_CYCLES
        self.trace = []
        self.recording = False
        self.edges = []
        self.started = False

    def use(self, figures, offsets_mv=(0.0, 0.0, 0.0, 0.0), seed=2):
        self.slice = Slice(figures, offsets_mv=offsets_mv, seed=seed)

    def codes(self):
        dut = self.dut
        values = {name: int(getattr(dut, port).value) for name, port in CODE_PORTS.items()}
        for name in ("ode", "oee", "odo", "oeo"):
            values[name] = signed6(values[name])
        return values

    def start(self):
        """Start the clocks and the watcher; cocotb ends them with every test, so each test calls this."""
        dut = self.dut
        if self.started:
            Clock(dut.cfg_clk, CFG_PERIOD_PS, unit="ps").start(start_high=False)
            cocotb.start_soon(self._fast_clock())
            cocotb.start_soon(self._watch_controls())
            return
        self.started = True
        dut.clk250.value = 0
        dut.rst_n.value = 0
        dut.data.value = 0
        dut.error.value = 0
        dut.idle.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0
        dut.cfg_write.value = 0
        dut.cfg_read.value = 0
        Clock(dut.cfg_clk, CFG_PERIOD_PS, unit="ps").start(start_high=False)
        cocotb.start_soon(self._fast_clock())
        cocotb.start_soon(self._watch_controls())

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.cfg_cycles(3)
        await Timer(1300, unit="ps")
        self.dut.rst_n.value = 1
        await self.cfg_cycles(3)

    async def cfg_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.cfg_clk)

    async def _fast_clock(self):
        dut = self.dut
        await Timer(700, unit="ps")
        while True:
            await Timer(FAST_HALF_PERIOD_PS, unit="ps")
            if int(dut.clk250.value):
                dut.clk250.value = 0
                self._drive()
            elif int(dut.clock_en.value) and int(dut.divider_reset_n.value):
                dut.clk250.value = 1

    def _drive(self):
        dut = self.dut
        codes = self.codes()
        sent = self.pattern[self.sent_groups % 127]
        self.sent_groups += 1
        data, error = self.slice.run(codes, sent, mute=bool(int(dut.mute.value)))
        data_word = int(np.dot(data[PLACE], WEIGHTS))
        error_bits = int(error[62]) | int(error[63]) << 1
        self.pipeline.append((data_word, error_bits))
        data_word, error_bits = self.pipeline.pop(0)
        dut.data.value = data_word
        dut.error.value = error_bits
        self.cycle += 1
        if self.recording:
            self.trace.append((self.cycle, codes["boost"], codes["tap"], codes["ref"]))

    async def _watch_controls(self):
        dut = self.dut
        signals = {"bias_en": dut.bias_en, "divider_reset_n": dut.divider_reset_n, "clock_en": dut.clock_en,
                   "frozen": dut.frozen, "mute": dut.mute, "locked": dut.locked, "fault": dut.fault}
        previous = {name: int(signal.value) for name, signal in signals.items()}
        while True:
            await First(*(signal.value_change for signal in signals.values()))
            now = cocotb_time_ps()
            for name, signal in signals.items():
                value = int(signal.value)
                if value != previous[name]:
                    self.edges.append((now, name, value))
                    previous[name] = value

    # register access
    async def write(self, name_or_address, value):
        dut = self.dut
        address = ADDRESS.get(name_or_address, name_or_address)
        await FallingEdge(dut.cfg_clk)
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = value & 0xFFFF
        dut.cfg_write.value = 1
        await FallingEdge(dut.cfg_clk)
        dut.cfg_write.value = 0

    async def read(self, name_or_address):
        dut = self.dut
        address = ADDRESS.get(name_or_address, name_or_address)
        await FallingEdge(dut.cfg_clk)
        dut.cfg_addr.value = address
        dut.cfg_read.value = 1
        await FallingEdge(dut.cfg_clk)
        dut.cfg_read.value = 0
        return int(dut.cfg_rdata.value)

    async def status(self):
        return decode_status(await self.read("status"))

    async def read_codes(self):
        values = {}
        for name in ("trim", "boost", "tap", "ref", "ode", "oee", "odo", "oeo"):
            word = await self.read(name)
            values[name] = word - 0x10000 if word >= 0x8000 else word
        return values

    async def wait_for(self, signal, value, cfg_limit):
        """Wait until signal has value, at most cfg_limit cfg_clk cycles; True if it did."""
        if int(signal.value) == value:
            return True
        edge = RisingEdge(signal) if value else FallingEdge(signal)
        limit = Timer(cfg_limit * CFG_PERIOD_PS, unit="ps")
        while True:
            fired = await First(edge, limit)
            if fired is limit:
                return int(signal.value) == value
            if int(signal.value) == value:
                return True

    async def wait_state(self, names, cfg_limit, poll=16):
        for _ in range(0, cfg_limit, poll):
            status = await self.status()
            if status["state"] in names:
                return status
            await self.cfg_cycles(poll - 2)
        return await self.status()


def cocotb_time_ps():
    from cocotb.simtime import get_sim_time

    return get_sim_time(unit="ps")


def untrainable(figures, pole_ui=4.0):
    """The same slice behind a further single pole of pole_ui UI, sampled at each code's new peak.

    A pole of 4 UI adds about 22 dB of loss at 8 GHz, far beyond the CTLE's boost, and closes the
    peak-distortion eye at every code."""
    ui = figures.ui
    times = np.arange(0.0, 10 * pole_ui * ui, figures.pulse_step)
    kernel = np.exp(-times / (pole_ui * ui))
    kernel /= kernel.sum()
    pulses = {code: np.convolve(pulse, kernel)[:pulse.size] for code, pulse in figures.pulses_mv.items()}
    axis = figures.time_axis()
    sampling = {code: float(axis[int(np.argmax(pulse))]) for code, pulse in pulses.items()}
    return dataclasses.replace(figures, pulses_mv=pulses, sampling_s=sampling,
                               generated_by=f"{figures.generated_by}, behind a pole of {pole_ui} UI")
