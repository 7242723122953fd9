import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from harness import CAUSES, CFG_PERIOD_PS, Lane, tap_words, untrainable
from medrx.model import Figures, best_codes, peak_eye_mv

FIGURES = Figures.load(os.environ["LOGIC_FIGURES"])
RESULTS = Path(os.environ["LOGIC_RESULTS"])

SPACING = 4
BIAS_WAIT = 40
CALIBRATION_TIMEOUT = 64 * 64
TRAINING_TIMEOUT = 256 * 64
START_LIMIT = BIAS_WAIT + 2 * SPACING + CALIBRATION_TIMEOUT + TRAINING_TIMEOUT + 64
EYE_SHARE = 0.9
CHECKED_CYCLES = 320
DITHER_CYCLES = 2048
TRAINING_OFFSETS_MV = (3.0, -4.0, -2.0, 1.5)
CALIBRATION_OFFSETS_MV = ((-25.0, 25.0, -12.5, 7.2), (25.0, -25.0, 16.8, -3.6))
TAP_WAIT_CYCLES = 40

results = {"cases": {}, "figures": {}}
shared = {}


class Case:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = {}

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
            cocotb.log.warning("%s: %s", self.name, message)
        return bool(condition)

    def save(self):
        results["cases"][self.name] = {"failures": len(self.misses), "misses": self.misses}
        results["figures"].update({f"{self.name}_{key}": value for key, value in self.figures.items()})
        RESULTS.write_text(json.dumps(results, indent=1) + "\n")


async def guarded(case, body):
    try:
        await body(case)
    except Exception:
        case.check(False, "raised " + traceback.format_exc(limit=3).replace("\n", " | "))
    case.save()


def eye_share(figures, codes):
    best = peak_eye_mv(figures, *best_codes(figures))
    return peak_eye_mv(figures, codes["boost"], codes["tap"]) / best


async def clean_bits(lane, case, label):
    """Clear the checker, run CHECKED_CYCLES groups of 64 bits and expect no error."""
    await lane.write("control", 0x2)
    await lane.cfg_cycles(8)
    first = lane.cycle
    while lane.cycle - first < CHECKED_CYCLES:
        await lane.cfg_cycles(16)
    await lane.cfg_cycles(8)
    errors = await lane.read("errors")
    status = await lane.status()
    bits = 64 * (lane.cycle - first)
    case.figures[f"{label}_bits"] = bits
    case.figures[f"{label}_errors"] = errors
    case.check(errors == 0, f"{label}: checker counted {errors} errors in {bits} bits")
    case.check(status["clean"], f"{label}: checker not in clean sequence")


async def codes_at(lane, signal, value, cfg_limit):
    """Codes at the pins at the edge of signal to value, or None if it does not come."""
    if not await lane.wait_for(signal, value, cfg_limit):
        return None
    return lane.codes()


@cocotb.test()
async def training(dut):
    lane = Lane(dut, FIGURES, offsets_mv=TRAINING_OFFSETS_MV, seed=1)
    shared["lane"] = lane
    lane.start()

    async def body(case):
        await lane.reset()
        if not case.check(await lane.wait_for(dut.mute, 0, START_LIMIT) and await lane.wait_for(dut.mute, 1, START_LIMIT),
                          "calibration did not start"):
            return
        await lane.wait_for(dut.mute, 0, CALIBRATION_TIMEOUT + 64)
        training_start = lane.cycle
        await lane.cfg_cycles(3)
        lane.recording = True
        locked = await lane.wait_for(dut.locked, 1, TRAINING_TIMEOUT + 64)
        lane.recording = False
        if not case.check(locked, f"not locked, state {(await lane.status())['state']}"):
            return
        codes = lane.codes()
        share = eye_share(FIGURES, codes)
        best = best_codes(FIGURES)
        case.figures.update({
            "cycles": lane.cycle - training_start, "boost": codes["boost"], "tap": codes["tap"], "ref": codes["ref"],
            "eye_mv": round(peak_eye_mv(FIGURES, codes["boost"], codes["tap"]), 2),
            "best_eye_mv": round(peak_eye_mv(FIGURES, *best), 2), "best_boost": best[0], "best_tap": best[1],
            "eye_share": round(share, 4),
        })
        case.check(share >= EYE_SHARE, f"eye {share:.3f} of the best at boost {codes['boost']} tap {codes['tap']}")
        results["trace"] = lane.trace

        # settled codes dither by one step at most
        seen = {name: {codes[name]} for name in ("boost", "tap", "ref")}
        first = lane.cycle
        while lane.cycle - first < DITHER_CYCLES:
            await RisingEdge(dut.clk250)
            now = lane.codes()
            for name in seen:
                seen[name].add(now[name])
        for name, values in seen.items():
            case.figures[f"{name}_range"] = [min(values), max(values)]
            case.check(max(values) - min(values) <= 1, f"{name} moved over {sorted(values)} in active")

        await clean_bits(lane, case, "active")
        shared["trained"] = True

    case = Case("training")
    await guarded(case, body)


@cocotb.test()
async def idle_wake(dut):
    lane = shared.get("lane")
    if lane is not None:
        lane.start()

    async def body(case):
        if not case.check(lane is not None and shared.get("trained"), "no trained lane from the training case"):
            return

        # idle from active
        edges_from = len(lane.edges)
        dut.idle.value = 1
        stopped = await codes_at(lane, dut.clock_en, 0, 100)
        if not case.check(stopped is not None, "clock_en did not drop after idle"):
            return
        case.check(await lane.wait_for(dut.bias_en, 0, 100), "bias_en did not drop")
        cycle = lane.cycle
        await lane.cfg_cycles(50)
        case.check(lane.cycle == cycle, "clk250 ran in idle")
        status = await lane.status()
        case.check(status["state"] == "idle" and status["trained"], f"idle status {status}")
        case.check(lane.codes() == stopped, "codes changed in idle")

        # wake with the retained codes
        dut.idle.value = 0
        woken = cocotb_time()
        started = await codes_at(lane, dut.clock_en, 1, BIAS_WAIT + 100)
        if not case.check(started is not None, "clock_en did not rise at wake"):
            return
        case.check(started == stopped, f"codes at wake {started} differ from {stopped}")
        case.check(await lane.wait_for(dut.locked, 1, 200), "not locked after wake")
        case.figures["wake_ns"] = (cocotb_time() - woken) / 1000
        shared["idle_edges"] = lane.edges[edges_from:]
        case.check(not any(name == "mute" for _, name, _ in shared["idle_edges"]), "wake went through calibration")
        await clean_bits(lane, case, "wake")

        # idle asked for during training waits for active
        lane.use(FIGURES, offsets_mv=TRAINING_OFFSETS_MV, seed=3)
        await lane.reset()
        case.check(await lane.wait_for(dut.mute, 1, START_LIMIT), "calibration did not start")
        case.check(await lane.wait_for(dut.mute, 0, CALIBRATION_TIMEOUT + 64), "training did not start")
        await lane.cfg_cycles(100)
        dut.idle.value = 1
        await lane.cfg_cycles(50)
        status = await lane.status()
        case.check(status["state"] == "train", f"idle during training left {status['state']}")
        locked = await codes_at(lane, dut.locked, 1, TRAINING_TIMEOUT + 64)
        if not case.check(locked is not None, "training did not reach active with idle asked for"):
            dut.idle.value = 0
            return
        stopped = await codes_at(lane, dut.clock_en, 0, 100)
        case.check(stopped is not None and await lane.wait_for(dut.bias_en, 0, 100), "idle not served in active")
        if stopped is not None:
            case.check(eye_share(FIGURES, stopped) >= EYE_SHARE, f"codes kept in idle {stopped} are not trained")
        status = await lane.status()
        case.check(status["state"] == "idle" and status["trained"], f"idle status {status}")
        dut.idle.value = 0
        started = await codes_at(lane, dut.clock_en, 1, BIAS_WAIT + 100)
        case.check(started is not None and started == stopped, f"codes at wake {started} differ from {stopped}")
        case.check(await lane.wait_for(dut.locked, 1, 200), "not locked after wake")

    case = Case("idle_wake")
    await guarded(case, body)


@cocotb.test()
async def control_order(dut):
    async def body(case):
        edges = shared.get("idle_edges")
        if not case.check(edges, "no idle and wake from the idle and wake case"):
            return
        order = [(time, name, value) for time, name, value in edges
                 if name in ("frozen", "clock_en", "divider_reset_n", "bias_en")]
        names = [f"{name}={value}" for _, name, value in order]
        case.figures["sequence"] = " ".join(names)
        controls = [name for name in names if not name.startswith("frozen")]
        expected = ["clock_en=0", "divider_reset_n=0", "bias_en=0", "bias_en=1", "divider_reset_n=1", "clock_en=1"]
        case.check(controls[:6] == expected, f"order {' '.join(controls)}")
        case.check("frozen=1" in names and "clock_en=0" in names
                   and names.index("frozen=1") < names.index("clock_en=0"), "clock stopped before the lms froze")
        times = {}
        for time, name, value in order:
            times.setdefault(f"{name}={value}", time)
        spans = {
            "clock_stop_to_divider_reset": ("clock_en=0", "divider_reset_n=0", SPACING),
            "divider_reset_to_bias_off": ("divider_reset_n=0", "bias_en=0", SPACING),
            "bias_on_to_divider_release": ("bias_en=1", "divider_reset_n=1", BIAS_WAIT),
            "divider_release_to_clock_start": ("divider_reset_n=1", "clock_en=1", SPACING),
        }
        for label, (first, second, cycles) in spans.items():
            if not case.check(first in times and second in times, f"{label}: edge missing"):
                continue
            span = (times[second] - times[first]) / CFG_PERIOD_PS
            case.figures[f"{label}_cycles"] = span
            case.check(span == cycles, f"{label}: {span} cfg_clk cycles, expected {cycles}")

    case = Case("control_order")
    await guarded(case, body)


@cocotb.test()
async def offset_calibration(dut):
    lane = shared.get("lane") or Lane(dut, FIGURES)
    lane.start()

    async def body(case):
        for run, offsets in enumerate(CALIBRATION_OFFSETS_MV):
            lane.use(FIGURES, offsets_mv=offsets, seed=10 + run)
            dut.idle.value = 0
            await lane.reset()
            case.check(await lane.wait_for(dut.mute, 1, START_LIMIT), "calibration did not start")
            ended = await codes_at(lane, dut.mute, 0, CALIBRATION_TIMEOUT + 64)
            if not case.check(ended is not None and not int(dut.fault.value), f"calibration {run} did not end"):
                continue
            for slicer, name, offset in zip(("de", "ee", "do", "eo"), ("ode", "oee", "odo", "oeo"), offsets):
                zero = FIGURES.threshold_zero_mv if name in ("ode", "odo") else FIGURES.error_threshold_zero_mv
                ideal = min(range(-32, 32), key=lambda code: abs(zero + FIGURES.offset_mv_per_code * code + offset))
                case.figures[f"run{run}_{slicer}"] = [offset, ended[name], ideal]
                case.check(abs(ended[name] - ideal) <= 1,
                           f"slicer {slicer} with {offset} mV ended at {ended[name]}, ideal {ideal}")

    case = Case("offset_calibration")
    await guarded(case, body)


@cocotb.test()
async def untrainable_channel(dut):
    lane = shared.get("lane") or Lane(dut, FIGURES)
    lane.start()
    hopeless = untrainable(FIGURES)
    fault_case = Case("fault_idle")

    async def body(case):
        best = best_codes(hopeless)
        case.figures["best_eye_mv"] = round(peak_eye_mv(hopeless, *best), 2)
        case.check(peak_eye_mv(hopeless, *best) < 0, "the untrainable channel has an open eye")
        lane.use(hopeless, offsets_mv=TRAINING_OFFSETS_MV, seed=4)
        dut.idle.value = 0
        await lane.reset()
        case.check(await lane.wait_for(dut.mute, 1, START_LIMIT), "calibration did not start")
        if not case.check(await lane.wait_for(dut.mute, 0, CALIBRATION_TIMEOUT + 64), "training did not start"):
            return
        started = cocotb_time()
        shared["fault_edges"] = len(lane.edges)
        await lane.cfg_cycles(100)
        dut.idle.value = 1
        await lane.cfg_cycles(50)
        status = await lane.status()
        fault_case.check(status["state"] == "train", f"idle during training left {status['state']}")
        faulted = await lane.wait_for(dut.fault, 1, TRAINING_TIMEOUT + 64)
        took = (cocotb_time() - started) / CFG_PERIOD_PS
        case.figures["cycles_to_fault"] = round(took)
        if not case.check(faulted, "no fault within the training time-out"):
            return
        case.check(took <= TRAINING_TIMEOUT + 8, f"fault after {took:.0f} cfg_clk cycles")
        cause = await lane.read("fault")
        case.figures["cause"] = CAUSES[cause & 0xF] if (cause & 0xF) < len(CAUSES) else cause & 0xF
        case.figures["limits"] = cause >> 4
        case.check(CAUSES[cause & 0xF] in ("training_moving", "training_errors") if (cause & 0xF) < len(CAUSES)
                   else False, f"fault cause {cause & 0xF}")

    async def served(case):
        case.check(await lane.wait_for(dut.bias_en, 0, 100), "idle not served in the fault state")
        await lane.cfg_cycles(1)
        sequence = [f"{name}={value}" for _, name, value in lane.edges[shared.get("fault_edges", 0):]
                    if name in ("fault", "clock_en", "bias_en")]
        case.figures["sequence"] = " ".join(sequence)
        case.check(sequence[:4] == ["fault=1", "fault=0", "clock_en=0", "bias_en=0"],
                   f"idle entry from the fault state {' '.join(sequence)}")
        status = await lane.status()
        case.check(status["state"] == "idle" and not status["trained"], f"idle status {status}")
        lane.use(FIGURES, offsets_mv=TRAINING_OFFSETS_MV, seed=5)
        dut.idle.value = 0
        case.check(await lane.wait_for(dut.mute, 1, BIAS_WAIT + 100), "wake did not calibrate")
        locked = await lane.wait_for(dut.locked, 1, CALIBRATION_TIMEOUT + TRAINING_TIMEOUT + 128)
        if not case.check(locked, f"wake onto a trainable channel did not lock, {(await lane.status())['state']}"):
            return
        codes = lane.codes()
        share = eye_share(FIGURES, codes)
        case.figures["eye_share"] = round(share, 4)
        case.check(share >= EYE_SHARE, f"eye {share:.3f} of the best after the wake")
        status = await lane.status()
        case.check(status["state"] == "active" and status["trained"], f"status after wake {status}")

    case = Case("untrainable")
    await guarded(case, body)
    await guarded(fault_case, served)
    dut.idle.value = 0


@cocotb.test()
async def register_refusal(dut):
    lane = shared.get("lane") or Lane(dut, FIGURES)
    lane.start()

    async def body(case):
        dut.idle.value = 0
        await lane.reset()
        await lane.write("bias_wait", 1000)
        mapped = ("fault", "errors", "bias_wait", "calibration_timeout", "training_timeout",
                  "trim", "boost", "tap", "ref", "ode", "oee", "odo", "oeo")

        async def snapshot():
            return {name: await lane.read(name) for name in mapped}

        before = await snapshot()
        case.check(before["bias_wait"] == 1000 and before["tap"] == 32, f"registers after reset {before}")
        refusals = (
            (0x99, 1, "refused_address"), (0x01, 0, "refused_address"), (0x07, 5, "refused_address"),
            ("boost", 32, "refused_value"), ("tap", 64, "refused_value"), ("ref", 0x100, "refused_value"),
            ("trim", 16, "refused_value"), ("ode", 32, "refused_value"), ("oee", 0xFFDF, "refused_value"),
            ("bias_wait", 0, "refused_value"), ("bias_wait", 1024, "refused_value"),
            ("training_timeout", 0, "refused_value"), ("control", 0x8, "refused_value"),
        )
        for address, value, flag in refusals:
            await lane.write(address, value)
            status = await lane.status()
            case.check(status[flag], f"write {value:#x} to {address} did not set {flag}")
            after = await snapshot()
            case.check(after == before, f"write {value:#x} to {address} changed {after}")
            await lane.write("control", 0x4)
            status = await lane.status()
            case.check(not any(status[name] for name in ("refused_address", "refused_value", "refused_busy")),
                       "refusal not cleared")

        # a code write waits for clk250, and a second one meanwhile is refused
        await lane.write("trim", 5)
        status = await lane.status()
        case.check(status["load_busy"] and not status["refused_value"], f"trim write {status}")
        await lane.write("tap", 10)
        status = await lane.status()
        case.check(status["refused_busy"], "code write while busy not refused")
        await lane.write("bias_wait", BIAS_WAIT)
        case.check(await lane.wait_for(dut.mute, 1, 200), "calibration did not start")
        await lane.cfg_cycles(20)
        case.check(int(dut.term_trim.value) == 5 and await lane.read("trim") == 5, "trim write not applied")
        case.check(not (await lane.status())["load_busy"], "load still busy")

        # every tap code through the override, against the element enables registered after it
        checked = set()
        for code in range(64):
            await lane.write("tap", code)
            before = None
            for _ in range(TAP_WAIT_CYCLES):
                await FallingEdge(dut.clk250)
                if before == code:
                    found = (int(dut.tap_enable.value), int(dut.tap_complement.value))
                    expected = tap_words(code)
                    case.check(found == expected, f"tap {code} gave enables {found[0]:#07x} and complements "
                                                  f"{found[1]:#07x}, not {expected[0]:#07x} and {expected[1]:#07x}")
                    checked.add(code)
                    break
                before = int(dut.tap_code.value)
            for _ in range(TAP_WAIT_CYCLES):
                if not (await lane.status())["load_busy"]:
                    break
        missed = sorted(set(range(64)) - checked)
        case.check(not missed, f"tap codes never reached: {missed}")

    case = Case("register_refusal")
    await guarded(case, body)


def cocotb_time():
    from cocotb.simtime import get_sim_time

    return get_sim_time(unit="ps")
