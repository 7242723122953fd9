"""Wake testbench, run by signoff as the command bench ``wake`` at each corner."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from medrx import measure, stimulus, train
from medrx.characterise import read_waves, run_ngspice
from medrx.report import cpu_seconds
from benches import lane, soa

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tb" / "figures_typical.json"
CODE_NAMES = ("trim", "boost", "tap", "ref", "ode", "oee", "odo", "oeo")

# transistor deck: idle after the supply ramp, then the logic's own wake order
WAKE_AT = 20e-9
PULSE_AFTER = 5e-9
OUTPUT_WINDOW = 5e-9
MAX_STEP = 2e-9
PACE_STEP = 10e-12
PACE_BEFORE = 0.1e-9
PACE_BIAS = 4e-9
PACE_EDGE = 0.25e-9
SETTLE_SHARE = 0.01
FINAL_SHARE = 0.1
CLOCK_BUFFER = "xslice.xclocking.xckbuf"

# static swings of the clock buffer's retiming slave and output, for its state while clock_en is low
SLAVE_SWING = 0.225
OUTPUT_SWING = 0.28

# settled after bias_en: the tail line, the slice's vcc current and the clock buffer's driver tail
# base and output common mode
BIAS_SIGNALS = ("vbt", "vcc_current", "clock_tail", "clock_common_mode")


class WakeError(RuntimeError):
    pass


# logic

def count_wake(folder, figures=FIGURES):
    """Cycle counts and times of one wake from idle in the logic, trained around the model first."""
    results = train.run_tests(folder, "test_wake_count", {"LOGIC_FIGURES": figures})
    outcome = json.loads(results.read_text())
    if not outcome.get("trained"):
        raise WakeError("the logic did not train to active before idle")
    if not outcome.get("idle_reached") or outcome.get("state_idle") != "idle":
        raise WakeError(f"the logic did not reach idle: {outcome.get('state_idle')}")
    if not outcome.get("locked_after_wake"):
        raise WakeError(f"the logic did not lock after the wake: {outcome.get('state_after')}")
    return wake_counts(outcome)


def rising(edges, name):
    times = [time for time, signal, value in edges if signal == name and value == 1]
    if not times:
        raise WakeError(f"{name} did not rise after the wake")
    return times[0]


def wake_counts(outcome):
    released = outcome["released_ps"]
    edges = outcome["control_edges"]
    cfg = np.array(outcome["cfg_edges_ps"], dtype=float)
    bias_on = rising(edges, "bias_en")
    release = rising(edges, "divider_reset_n")
    clock_on = rising(edges, "clock_en")
    locked = rising(edges, "locked")
    if not released < bias_on < release < clock_on < locked:
        raise WakeError("the wake order is not bias_en, divider_reset_n, clock_en, locked")

    samples = [sample for sample in outcome["clk250_samples"] if sample[0] > clock_on]
    if not samples:
        raise WakeError("clk250 did not run after clock_en")
    fast = np.array([sample[0] for sample in samples], dtype=float)
    word = measure.first_clean_word([sample[1] for sample in samples], [sample[2] for sample in samples])
    word_at = fast[word]

    codes_word = samples[word][3]
    codes_before = outcome["codes_before"]
    retained = all(codes_word[name] == codes_before[name] for name in CODE_NAMES)
    retained &= all(outcome["codes_idle"][name] == codes_before[name] for name in CODE_NAMES)

    return {
        "cfg_to_bias_en": measure.edges_between(cfg, released, bias_on),
        "cfg_bias_wait": measure.edges_between(cfg, bias_on, release),
        "cfg_release_to_clock_en": measure.edges_between(cfg, release, clock_on),
        "cfg_to_locked": measure.edges_between(cfg, released, locked),
        "clk250_to_word": measure.edges_between(fast, clock_on, word_at),
        "bias_wait_ns": (release - bias_on) / 1e3,
        "spacing_ns": (clock_on - release) / 1e3,
        "to_bias_en_ns": (bias_on - released) / 1e3,
        "clock_en_ns": (clock_on - released) / 1e3,
        "first_clk250_ns": (fast[0] - released) / 1e3,
        "rtl_word_ns": (word_at - released) / 1e3,
        "rtl_locked_ns": (locked - released) / 1e3,
        "codes_retained": int(retained),
        "codes_before": codes_before,
        "codes_at_word": codes_word,
        "errors_after_wake": int(outcome["errors_after"]),
    }


# transistors

def held_clock(fall):
    """The bench clock held with ck8p high, one period from fall, then held high again."""
    ramp = float(stimulus.on_grid(stimulus.CLOCK_EDGE * stimulus.RAMP_PER_20_80))
    rise = float(stimulus.on_grid(fall + 0.5 / stimulus.CLOCK_FREQUENCY))
    times = [0.0, fall, fall + ramp, rise, rise + ramp]
    level = [1.0, 1.0, 0.0, 0.0, 1.0]
    low, high = -lane.CLOCK_SWING / 2, lane.CLOCK_SWING / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        corners = " ".join(f"{stimulus.grid_time(t)} {sign * (low + (high - low) * x):.6g}" for t, x in zip(times, level))
        lines += [f"Vclock{side} clock_s{side} clock_cm PWL({corners})",
                  f"Rclock{side} clock_s{side} ck8{side} {stimulus.CLOCK_RESISTANCE:g}"]
    return lines, rise


def silent_pads(source):
    """The far-end driver's pull-ups with its current off."""
    return [f"Rpad{side} {source} pad{side} {stimulus.DRIVER_RESISTANCE:g}" for side in ("p", "n")]


def pacing(events):
    """A silent source with corners from each event (time, doubling) on, PACE_STEP apart at first and
    twice as far apart after every doubling, up to MAX_STEP.

    The bias follower fails to converge when a long step lands on the supply ramp, on a control
    edge or on the settling that follows, so these corners hold the step down there and let it grow
    over the settled stretches.
    """
    corners = set()
    for event, doubling in events:
        time, step = max(event - PACE_BEFORE, 0.0), PACE_STEP
        while step < MAX_STEP:
            corners.add(float(stimulus.on_grid(time)))
            time += step
            step = PACE_STEP * 2 ** int((time - event) / doubling) if time > event else PACE_STEP
    values = [f"{stimulus.grid_time(time)} {1e-6 * (index % 2):g}" for index, time in enumerate(sorted(corners))]
    lines = ["Vpace pace 0 PWL("] + ["+ " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)] + ["+ )"]
    return lines + ["Rpace pace 0 1k"]


def wake_deck(levels, bias_wait, spacing, output):
    """From the supply ramp in idle, bias_en, the divider release and clock_en in the logic's order and
    spacing, and one bench clock period after clock_en."""
    vcc = float(os.environ["SIGNOFF_VCC"])
    release = float(stimulus.on_grid(WAKE_AT + bias_wait))
    clock_on = float(stimulus.on_grid(release + spacing))
    fall = float(stimulus.on_grid(clock_on + PULSE_AFTER))
    clock, rise = held_clock(fall)
    stop = rise + OUTPUT_WINDOW
    lines = ["* medrx wake", ".option klu rshunt=1e12", *soa.includes()]
    lines += [f"V{name} {name} 0 {lane.ramp(level)}" for name, level in lane.SUPPLIES.items()] + ["Vss vss 0 0"]
    lines += lane.static_levels(levels, powered=True)
    lines += lane.release("bias_en", WAKE_AT) + lane.release("reset_n", release) + lane.release("clock_en", clock_on)
    lines += silent_pads("vtx")
    lines += [f"Vclock_cm clock_cm 0 {lane.ramp(vcc - lane.CLOCK_BELOW_VCC)}"] + clock
    lines += soa.bench_body()
    lines += pacing([(0.0, PACE_EDGE), (WAKE_AT, PACE_BIAS)] + [(time, PACE_EDGE) for time in (release, clock_on, fall)])
    probes = ["bias_en", "reset_n", "clock_en", "ck8p", "ck8n", "xslice.vbt", "xslice.c8p", "xslice.c8n",
              f"{CLOCK_BUFFER}.tb", f"{CLOCK_BUFFER}.mp", f"{CLOCK_BUFFER}.mn", f"{CLOCK_BUFFER}.enp",
              f"{CLOCK_BUFFER}.enn"]

    # uic starts from the all-zero state, which the ramped supplies make consistent
    lines += [f".tran {MAX_STEP:g} {stimulus.grid_time(stop)} 0 {MAX_STEP:g} uic",
              ".control", "save " + " ".join(probes + ["vvcc#branch", "vvdd#branch"]), "run", "rusage all",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {output} " + " ".join(f"v({node})" for node in probes) + " i(Vvcc) i(Vvdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(t, v, level, rising_edge, after=0.0):
    found = lane.crossings(t, v, level, rising=rising_edge)
    found = found[found > after]
    if found.size == 0:
        raise WakeError("an expected edge is missing from the waveforms")
    return float(found[0])


def analyse_wake(waves, vcc, vdd):
    """Settling times after bias_en, clock_en and the first clock period, and the running power with
    every tail on and the clock stopped."""
    t = waves["time"]
    bias_on = crossing(t, waves["v(bias_en)"], vdd / 2, True)
    release = crossing(t, waves["v(reset_n)"], vdd / 2, True)
    clock_on = crossing(t, waves["v(clock_en)"], vdd / 2, True)
    clock = waves["v(ck8p)"] - waves["v(ck8n)"]
    fall = crossing(t, clock, 0.0, False, after=clock_on)
    rise = crossing(t, clock, 0.0, True, after=fall)

    signals = {
        "vbt": waves["v(xslice.vbt)"],
        "vcc_current": -waves["i(vvcc)"],
        "clock_tail": waves[f"v({CLOCK_BUFFER}.tb)"],
        "clock_common_mode": (waves["v(xslice.c8p)"] + waves["v(xslice.c8n)"]) / 2,
    }

    def settle(v, start, stop):
        return measure.settling_time(t, v, start, stop, SETTLE_SHARE, FINAL_SHARE)

    figures = {f"settle_{name}_ns": 1e9 * settle(v, bias_on, release - PACE_BEFORE) for name, v in signals.items()}
    figures["settle_vdd_current_ns"] = 1e9 * settle(-waves["i(vvdd)"], bias_on, release - PACE_BEFORE)
    figures["bias_settle_ns"] = max(figures[f"settle_{name}_ns"] for name in BIAS_SIGNALS)
    figures.update(held_state(waves, bias_on + 1e-9 * figures["bias_settle_ns"], clock_on - PACE_BEFORE))
    master = waves[f"v({CLOCK_BUFFER}.mp)"] - waves[f"v({CLOCK_BUFFER}.mn)"]
    figures["clock_enable_settle_ns"] = 1e9 * settle(master, clock_on, fall - PACE_BEFORE)
    figures["clock_output_settle_ns"] = 1e9 * settle(waves["v(xslice.c8p)"] - waves["v(xslice.c8n)"], rise, t[-1])

    # idle before the wake and every tail on before the release, clock stopped in both
    def power(start, stop):
        window = (t >= start) & (t <= stop)
        return measure.supply_power_mw({"vcc": -waves["i(vvcc)"][window], "vdd": -waves["i(vvdd)"][window]},
                                       {"vcc": vcc, "vdd": vdd}, t[window])

    span = release - bias_on
    figures["active_mw"] = power(release - FINAL_SHARE * span, release)
    figures["idle_transient_mw"] = power(bias_on - 5e-9, bias_on - 0.1e-9)
    figures["vbt_v"] = float(np.interp(release, t, waves["v(xslice.vbt)"]))
    figures["vcc_current_ma"] = 1e3 * float(np.interp(release, t, -waves["i(vvcc)"]))
    return figures


def held_state(waves, start, stop):
    """The clock buffer's state with the bench clock held high, from the bias settling to clock_en.

    It is disabled when the retiming slave and the output stay below minus half their static swings.
    """
    t = waves["time"]
    window = (t >= start) & (t <= stop)
    if not window.any():
        raise WakeError("no time points between the bias settling and clock_en")
    slave = waves[f"v({CLOCK_BUFFER}.enp)"] - waves[f"v({CLOCK_BUFFER}.enn)"]
    output = waves["v(xslice.c8p)"] - waves["v(xslice.c8n)"]
    slave_mv, output_mv = 1e3 * float(slave[window].max()), 1e3 * float(output[window].max())
    enabled = slave_mv > -500 * SLAVE_SWING or output_mv > -500 * OUTPUT_SWING
    return {"held_slave_mv": slave_mv, "held_output_mv": output_mv, "held_enabled": int(enabled)}


def idle_deck(levels, solver, shunt):
    """The whole slice in idle by a DC sweep of vcc, as the soa testbench reaches idle."""
    vcc = float(os.environ["SIGNOFF_VCC"])
    lines = ["* medrx wake idle", f".option {solver} rshunt={shunt:g}", *soa.includes()]
    lines += ["Vvcc vcc 0 DC {vcc}", "Vvdd vdd 0 DC {vdd}", "Vss vss 0 0"]
    lines += [f"V{name} {name} vcc DC 0" for name, level in lane.SUPPLIES.items() if level == "vcc" and name != "vcc"]
    lines += lane.static_levels(levels | {"bias_en": 0, "clock_en": 0, "reset_n": 0}, powered=False)
    lines += silent_pads("vtx")
    lines += [f"Vclock_cm clock_cm vcc DC {-lane.CLOCK_BELOW_VCC:g}"]
    lines += [f"Vclockp clock_sp clock_cm DC {lane.CLOCK_SWING / 2:g}", f"Vclockn clock_sn clock_cm DC {-lane.CLOCK_SWING / 2:g}",
              f"Rclockp clock_sp ck8p {stimulus.CLOCK_RESISTANCE:g}", f"Rclockn clock_sn ck8n {stimulus.CLOCK_RESISTANCE:g}"]
    lines += soa.bench_body()

    # The bench clock and the pads return their current to vcc through their sources, so the
    # slice's own vcc current adds that back and leaves out what the pads and vterm draw.
    control = [".control", f"dc Vvcc {soa.IDLE_SWEEP_FROM:g} {vcc:g} {soa.IDLE_SWEEP_STEP:g}",
               "let end = length(v(vcc)) - 1", "let vcc_end = v(vcc)[end]",
               "let slice_vcc = -i(Vvcc)[end] + i(Vvterm)[end] + i(Vvtx)[end] + i(Vclock_cm)[end]",
               "let slice_vdd = -i(Vvdd)[end]",
               'echo "idle_vcc_v $&vcc_end"', 'echo "idle_vcc_a $&slice_vcc"', 'echo "idle_vdd_a $&slice_vdd"',
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_echoed(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            if len(words) != 2 or words[0] in found:
                raise WakeError(f"garbled line: {line!r}")
            found[words[0]] = float(words[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise WakeError(f"no {', '.join(missing)} in the idle log")
    return found


def idle_power(folder, levels, vcc, vdd):
    for solver, shunt in soa.IDLE_SOLVERS:
        name = f"idle_{solver}_{shunt:g}"
        try:
            run_ngspice(idle_deck(levels, solver, shunt), folder, name)
        except RuntimeError:
            continue
        found = read_echoed((Path(folder) / f"{name}.log").read_text(errors="replace"),
                            ("idle_vcc_v", "idle_vcc_a", "idle_vdd_a"))
        if abs(found["idle_vcc_v"] - vcc) > 1e-3:
            raise WakeError("the idle sweep did not end at vcc")
        power = measure.supply_power_mw({"vcc": found["idle_vcc_a"], "vdd": found["idle_vdd_a"]}, {"vcc": vcc, "vdd": vdd})
        return power, 1e3 * found["idle_vcc_a"], 1e3 * found["idle_vdd_a"]
    raise WakeError("no idle operating point of the slice converged")


def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    folder = Path(os.environ["SIGNOFF_DIR"])
    vcc, vdd = float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    _, levels = lane.read_codes()
    try:
        counts = count_wake(folder / "logic")
        print(f"cpu_logic_s = {cpu_seconds():.1f}")
        before = cpu_seconds()
        run_ngspice(wake_deck(levels, 1e-9 * counts["bias_wait_ns"], 1e-9 * counts["spacing_ns"], "wake.txt"),
                    folder, "wake")
        figures = analyse_wake(read_waves(folder / "wake.txt"), vcc, vdd)
        idle_mw, idle_vcc_ma, idle_vdd_ma = idle_power(folder, levels, vcc, vdd)
        print(f"cpu_transistors_s = {cpu_seconds() - before:.1f}")
    except (WakeError, train.LogicError, RuntimeError, ValueError, OSError) as error:
        print(f"wake bench: {error}", file=sys.stderr)
        return 1

    for name, value in counts.items():
        if name.startswith("codes_") and isinstance(value, dict):
            print(f"# {name} " + " ".join(f"{code}={value[code]}" for code in CODE_NAMES))
        else:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # the logic's fixed bias wait stands in for the transistors wherever they settle sooner
    bias_late = max(0.0, figures["bias_settle_ns"] - counts["bias_wait_ns"])
    wake_ns = counts["rtl_word_ns"] + bias_late + figures["clock_enable_settle_ns"]
    print(f"bias_wait_covered = {int(bias_late == 0)}")
    print(f"wake_ns = {wake_ns:.1f}")
    print(f"idle_vcc_ma = {idle_vcc_ma:.6g}")
    print(f"idle_vdd_ma = {idle_vdd_ma:.6g}")
    print(f"idle_mw = {idle_mw:.6g}")
    print(f"idle_pct = {100 * idle_mw / figures['active_mw']:.4g}")
    print(f"cpu_total_s = {cpu_seconds():.1f}")
    if not counts["codes_retained"]:
        print("wake bench: a code changed between idle and the first clean word", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
