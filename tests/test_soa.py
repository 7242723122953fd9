import pytest

from benches import soa

PAIR = """
* pair on a tail
.subckt pair inp inn outp outn vbt vcc vss units=2
XRl vcc outn vss rppd w=0.4u l=1.28u   ; load
XRr vcc outp vss rppd w=0.4u l=1.28u
XQp outn inp tail vss npn13G2 Nx=1
XQn outp inn tail vss npn13G2 Nx=1
XQt tail vbt
+ et vss npn13G2 Nx=1 m={units}
XRt et vss vss rppd w=1u l=1.28u m={units}
.ends pair

.subckt two inp inn outp outn vbt vcc vss
Xfirst inp inn midp midn vbt vcc vss pair
Xsecond midp midn outp outn vbt vcc vss pair units=3
XCw midp vss cparasitic c=2f
.ends two
"""


def read(text=PAIR):
    return soa.read_subcircuits(text)


def test_hbts_of_a_parent_with_their_nets():
    devices = soa.hbts(read(), soa.top_instances(["Xdut a b c d vbt vcc 0 two"]), cells=["pair"])
    assert [device.path for device in devices] == [
        "xdut.xfirst.xqp", "xdut.xfirst.xqn", "xdut.xfirst.xqt",
        "xdut.xsecond.xqp", "xdut.xsecond.xqn", "xdut.xsecond.xqt"]
    first, second = devices[0], devices[3]
    assert (first.collector, first.base, first.emitter) == ("xdut.midn", "a", "xdut.xfirst.tail")
    assert (second.collector, second.base, second.emitter) == ("d", "xdut.midp", "xdut.xsecond.tail")
    tail = devices[2]
    assert (tail.collector, tail.base, tail.emitter) == ("xdut.xfirst.tail", "vbt", "xdut.xfirst.et")
    assert {device.block for device in devices} == {"pair"}


def test_hbts_outside_a_cell_are_left_out():
    devices = soa.hbts(read(), soa.top_instances(["Xdut a b c d vbt vcc 0 two"]), cells=["two"])
    assert len(devices) == 6 and {device.block for device in devices} == {"two"}
    assert soa.hbts(read(), soa.top_instances(["Xdut a b c d vbt vcc 0 two"]), cells=[]) == []


@pytest.mark.parametrize("text, message", [
    (PAIR.replace(".ends two", ""), "no .ends"),
    (PAIR.replace("Xsecond midp midn outp outn vbt vcc vss pair", "Xsecond midp midn outp outn vbt vcc pair"), "takes 7"),
    (PAIR.replace("XQt tail vbt\n+ et vss", "XQt tail vbt et"), "4 nodes"),
    (PAIR.replace("Xfirst inp inn midp midn vbt vcc vss pair", "Xfirst inp inn midp midn vbt vcc vss paer"), "no subcircuit"),
    ("+ XQ1 a b c d npn13G2\n" + PAIR, "continuation"),
    (PAIR.replace(".ends pair", ""), "inside"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(soa.NetlistError, match=message):
        soa.hbts(read(text), soa.top_instances(["Xdut a b c d vbt vcc 0 two"]), cells=["pair"])


def devices():
    return soa.hbts(read(), soa.top_instances(["Xdut a b c d vbt vcc 0 two"]), cells=["pair"])


def test_worst_picks_the_largest_of_either_order():
    found = devices()
    figures = {device.path: (1.0, -0.2) for device in found}
    figures["xdut.xsecond.xqt"] = (1.7, 0.05)
    figures["xdut.xfirst.xqn"] = (1.2, 0.31)
    for order in (found, found[::-1]):
        result = soa.worst(order, figures)["pair"]
        assert result["vce"] == (1.7, "xdut.xsecond.xqt")
        assert result["vbc"] == (0.31, "xdut.xfirst.xqn")


def test_read_figures_takes_the_larger_of_two_operating_points():
    found = devices()
    lines = [f"soa idle {index} 1.0 -0.5" for index in range(len(found))]
    lines += ["soa idle 2 1.9 -0.6", "soa idle 4 0.8 0.2", "Note: Simulation executed"]
    figures = soa.read_figures("\n".join(lines), found, "idle")
    assert figures["xdut.xfirst.xqt"] == (1.9, -0.5)
    assert figures["xdut.xsecond.xqn"] == (1.0, 0.2)
    assert soa.worst(found, figures)["pair"]["vce"] == (1.9, "xdut.xfirst.xqt")


@pytest.mark.parametrize("text", [
    "soa idle 0 1.0 -0.5",
    "\n".join(f"soa idle {index} 1.0" for index in range(6)),
    "\n".join(f"soa idle {index} 1.0 nan-ish" for index in range(6)),
    "\n".join(f"soa idle {index} 1.0 -0.5" for index in range(7)),
    "\n".join(f"soa active {index} 1.0 -0.5" for index in range(6)),
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises((soa.NetlistError, ValueError)):
        soa.read_figures(text, devices(), "idle")


def test_every_block_of_the_slice_is_found():
    text = soa.netlist_text_from([soa.ROOT / "circuits" / f"{name}.spice" for name in soa.LEAVES + soa.PARENTS])
    found = soa.hbts(soa.read_subcircuits(text), soa.top_instances(soa.bench_body()))
    counts = {block: sum(device.block == block for device in found) for block in soa.CELLS}
    assert all(counts[block] > 0 for block in soa.CELLS)
    assert counts["ctle"] == 24
    assert sum(device.path.startswith("xslice.xdfe.xslave") for device in found) == 4 * 7


def test_save_lines_hold_every_net_once():
    found = devices()
    lines = soa.save_lines(found, per_line=4)
    saved = [word for line in lines for word in line.split()[1:]]
    assert all(line.startswith("save ") and len(line.split()) <= 5 for line in lines)
    nets = {net for device in found for net in (device.collector, device.base, device.emitter)}
    assert sorted(saved) == sorted(nets) and len(saved) == len(set(saved))
    assert "xdut.xfirst.tail" in saved and "vbt" in saved
