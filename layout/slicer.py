import os
import sys

import klayout.db as db

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "slicer.gds")
PNG = os.path.join(ROOT, "build", "gds", "slicer.png")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("slicer")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(value / 0.005) * 0.005


def hwire(name, x1, x2, y, width):
    rect(name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width):
    rect(name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def stack(x, y, lower, upper, count=1):
    # via arrays with 0.11 um of metal around them on every layer
    size, space = 0.19, 0.22
    span = count * size + (count - 1) * space
    half = span / 2 + 0.11
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(METALS[index], x - half, y - half, x + half, y + half)
    for index in range(first, last):
        for i in range(count):
            for j in range(count):
                vx = x - span / 2 + i * (size + space)
                vy = y - span / 2 + j * (size + space)
                rect(VIAS[index], vx, vy, vx + size, vy + size)


def place(cell_name, params, x, y, mirror=False):
    cell = layout.create_cell(cell_name, "SG13_dev", params)
    trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def label(net, name, x, y, size=0.4):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    top.shapes(layout.layer(*PIN[name])).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(layout.layer(*PIN[name])).insert(db.DText(net, x, y))


# devices, each returning the Metal3 points of its terminals

EMITTER_PITCH = 1.85


def npn(x, y, nx=1, mirror=False, emitter_vias=2):
    place("npn13G2", {"Nx": nx}, x, y, mirror)
    sign = -1 if mirror else 1
    last = (nx - 1) * EMITTER_PITCH
    collector_low, collector_high = (1.01, 1.25) if nx == 1 else (1.02, 1.46)
    rect("Metal1", x - sign * 2.2, y + collector_low, x - sign * 0.9, y + collector_high)
    rect("Metal1", x + sign * (last + 0.9), y - 1.26, x + sign * (last + 2.2), y - 1.02)
    collector = (x - sign * 2.0, y + (collector_low + collector_high) / 2)
    base = (x + sign * (last + 2.0), y - 1.14)
    emitter = (x + sign * last / 2, y)
    stack(*collector, "Metal1", "Metal3")
    stack(*base, "Metal1", "Metal3")
    stack(*emitter, "Metal2", "Metal3", emitter_vias)
    return {"C": collector, "B": base, "E": emitter}


def resistor(kind, x, y, width, length):
    # body from (x, y) to (x + width, y + length); terminals brought out 0.55 um past each end
    x = snap(x)
    place(kind, {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
    pin_low = -0.41 if kind == "rhigh" else -0.43
    rect("Metal1", x + 0.02, y - 0.75, x + width - 0.02, y + pin_low + 0.26)
    rect("Metal1", x + 0.02, y + length - pin_low - 0.26, x + width - 0.02, y + length + 0.75)
    return {"low": (snap(x + width / 2), y - 0.55), "high": (snap(x + width / 2), y + length + 0.55)}


def gate_contact(x, y, length=0.13):
    # poly pad and contact 0.85 um below the channel
    centre = x + 0.34 + length / 2
    rect("GatPoly", x + 0.34, y - 0.9, x + 0.34 + length, y)
    rect("GatPoly", centre - 0.18, y - 1.21, centre + 0.18, y - 0.85)
    rect("Cont", centre - 0.08, y - 1.11, centre + 0.08, y - 0.95)
    rect("Metal1", centre - 0.205, y - 1.235, centre + 0.205, y - 0.825)
    stack(centre, y - 1.03, "Metal1", "Metal3")
    return (centre, y - 1.03)


def nmos_switch(x, y, width):
    # source brought out to the left, under the drain end of the channel
    place("nmos", {"w": f"{width:g}u", "l": "0.13u"}, x, y)
    rect("Metal1", x - 0.6, y - 0.3, x + 0.23, y + 0.2)
    return gate_contact(x, y)


def connect(net, points, track, width=0.3, vertical=0.3, vias=1, reach=()):
    xs = [x for x, _ in points] + list(reach)
    for x, y in points:
        vwire("Metal3", x, min(y, track), max(y, track), vertical)
        stack(x, track, "Metal3", "Metal4", vias)
    hwire("Metal4", min(xs), max(xs), track, width)


def ptap(x, y):
    # substrate tie centred on (x, y)
    place("ptap1", {}, x - 0.39, y - 0.39)


# dac columns
# emitters, devices, collector net, switch gate, resistor width and length, segments, switch width
# (no resistor width: the devices share the resistor and switch of the column before)

LEVEL = [(1, 1, 0.5, 0.5), (2, 1, 0.92, 1), (4, 1, 1.76, 2), (8, 1, 3.44, 4), (8, 2, 6.8, 8), (8, 4, 13.52, 16)]
OFFSET = [(1, 1, 0.5, 0.5), (1, 1, 0.5, 0.5), (1, 1, 0.5, 0.5), (2, 1, 0.92, 1), (4, 1, 1.76, 2), (8, 1, 3.44, 4)]
columns = []
for bit, (nx, count, width, switch) in enumerate(LEVEL):
    columns.append((nx, count, "sinkn", f"level{bit}", width, 59.4, 1, switch))
    columns.append((nx, count, "sinkp", f"levelb{bit}", width, 59.4, 1, switch))
for bit, (nx, count, width, switch) in enumerate(OFFSET):
    segments, length = {0: (5, 25), 1: (1, 58.6)}.get(bit, (1, 27.0))
    set_sink, clear_sink = ("sinkp", "sinkn") if bit == 5 else ("sinkn", "sinkp")
    columns.append((nx, count, set_sink, f"offset{bit}", width, length, segments, switch))
    columns.append((nx, count, clear_sink, f"offsetb{bit}", width, length, segments, switch))
columns.append((10, 2, "sinkp", "vdd", 4.41, 20, 1, 5))
columns.append((10, 3, "sinkn", "vdd", 13.945, 20, 1, 15))
columns.append((10, 3, "sinkn", "vdd", None, 20, 1, 15))

GATE_NETS = [f"level{b}" for b in range(6)] + [f"levelb{b}" for b in range(6)] + \
    [f"offset{b}" for b in range(6)] + [f"offsetb{b}" for b in range(6)] + ["vdd", "footgate"]
gate_track = {net: 1.0 + 0.6 * index for index, net in enumerate(GATE_NETS)}

VSS_RAIL = (17.0, 18.5)
SWITCH_Y = 20.5
RESISTOR_Y = 38.0
UNIT_LENGTH = 59.4
NPN_Y = 102.0
NPN_PITCH = 7.5
# bias lines leave the dac on the lower tracks and the core on the upper ones, joined left of the dac
DAC_TRACK = {"vbt": 128.6, "sinkp": 129.6, "sinkn": 130.6, "cascb": 131.6, "vcc": 132.6}
CORE_TRACK = {"foot": 134.4, "vss": 136.3, "vbt": 138.0, "sinkp": 139.0, "sinkn": 140.0, "cascb": 141.0, "vcc": 142.8}
RISER = {"vbt": -9.5, "sinkp": -10.5, "sinkn": -11.5, "cascb": -12.5, "vcc": -14.5}

tracks = {"sinkp": [], "sinkn": [], "vbt": [], "cascb": [], "vcc": []}
core_tracks = {"sinkp": [], "sinkn": [], "vbt": [], "cascb": [], "vcc": [], "vss": [], "foot": []}
gates = {net: [] for net in GATE_NETS}

# cascode bias column, leftmost
x_left = 0.0
x0 = x_left + 3.35
bias = npn(x0, NPN_Y)
emitter_resistor = resistor("rppd", x0 - 0.25, RESISTOR_Y + UNIT_LENGTH - 12.5, 0.5, 12.5)
stack(*emitter_resistor["high"], "Metal1", "Metal3")
vwire("Metal3", x0, emitter_resistor["high"][1], NPN_Y, 0.3)
stack(*emitter_resistor["low"], "Metal1", "Metal4")
foot_low = emitter_resistor["low"]
collector_resistor = resistor("rppd", x0 - 2.25, RESISTOR_Y + UNIT_LENGTH - 46, 0.5, 46)
stack(*collector_resistor["high"], "Metal1", "Metal3")
vwire("Metal3", x0 - 2.0, collector_resistor["high"][1], bias["C"][1], 0.3)
supply_resistor = resistor("rppd", x0 - 4.25, RESISTOR_Y + UNIT_LENGTH - 46, 0.5, 46)
stack(*supply_resistor["high"], "Metal1", "Metal3")
tracks["vcc"].append(supply_resistor["high"])
low_y = supply_resistor["low"][1]
rect("Metal1", x0 - 4.23, low_y - 0.2, x0 - 1.77, low_y + 0.2)
stack(x0 - 3.0, low_y, "Metal1", "Metal3")
tracks["cascb"].append((x0 - 3.0, low_y))
tracks["vbt"].append(bias["B"])
x_left += 6.7 + 0.6

# code cells
for nx, count, sink, gate, width, length, segments, switch in columns:
    x0 = x_left + 3.35
    last = (nx - 1) * EMITTER_PITCH
    x_emitter = x0 + last / 2
    devices = [npn(x0, NPN_Y + k * NPN_PITCH, nx) for k in range(count)]
    top_device = devices[-1]
    tracks[sink].append(devices[0]["C"])
    tracks["vbt"].append(devices[0]["B"])
    if count > 1:
        vwire("Metal3", x_emitter, NPN_Y, top_device["E"][1], 0.3)
    if width is None:
        # second half of XQfn, sharing the resistor and switch of the column before
        link_y = NPN_Y - 6.0
        vwire("Metal3", x_emitter, link_y, NPN_Y, 0.3)
        for x in (x_emitter, previous_emitter):
            stack(x, link_y, "Metal3", "Metal4")
        hwire("Metal4", previous_emitter, x_emitter, link_y, 0.3)
        x_left += 6.7 + last + 0.6
        continue
    previous_emitter = x_emitter

    centres = [x_emitter + (k - (segments - 1) / 2) * 1.4 for k in range(segments)]
    pieces = [resistor("rhigh", c - width / 2, RESISTOR_Y, width, length) for c in centres]
    stack(*pieces[0]["high"], "Metal1", "Metal3")
    if segments == 1:
        vwire("Metal3", x_emitter, pieces[0]["high"][1], NPN_Y, 0.3)
    else:
        jog = pieces[0]["high"][1] + 1.2
        vwire("Metal3", x_emitter, jog, NPN_Y, 0.3)
        hwire("Metal3", centres[0], x_emitter, jog, 0.3)
        vwire("Metal3", centres[0], pieces[0]["high"][1], jog, 0.3)
    for k in range(segments - 1):
        end = "low" if k % 2 == 0 else "high"
        y = pieces[k][end][1]
        rect("Metal1", centres[k] - 0.23, y - 0.15, centres[k + 1] + 0.23, y + 0.15)

    x_switch = centres[-1] - 0.66
    gate_point = nmos_switch(x_switch, SWITCH_Y, switch)
    rect("Metal1", x_switch + 0.58, SWITCH_Y + switch - 0.1, x_switch + 0.74, pieces[-1]["low"][1])
    rect("Metal1", x_switch - 0.6, VSS_RAIL[1] - 0.1, x_switch - 0.4, SWITCH_Y + 0.2)
    gates[gate].append(gate_point)
    ptap(x_switch - 1.6, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)
    x_left += 6.7 + last + 0.6

dac_right = x_left
rect("Metal1", -34.0, VSS_RAIL[0], dac_right, VSS_RAIL[1])

# latch core, mirrored about xc
P = 7.4
xc = round(dac_right / 2, 1)
ROW_D, ROW_C, ROW_B, ROW_A, ROW_TOP = 145.0, 151.5, 163.5, 177.5, 189.5
CH_BC = {"taila": 156.1, "tailb": 157.3, "ckp": 158.5, "ckn": 159.3}
CH_AB = {"emitr": 167.9, "emita": 169.3, "emitb": 170.3, "dp": 171.5, "dn": 172.3}
CH_A = {"hp": 182.9, "vrp": 184.3, "vrn": 185.1, "hn": 186.5}
# qn left of the centre and qp right of it, each a short stub under its load
OUT_TRACK = 180.6
EMITO_TRACK = 154.6
TAILEO_LINK = 148.6
VCC_TRACK = 205.5


# row A: input and regeneration pairs
q2 = npn(xc - 2.5 * P, ROW_A)
q1 = npn(xc - 1.5 * P, ROW_A)
q5 = npn(xc - 0.5 * P, ROW_A)
q6 = npn(xc + 0.5 * P, ROW_A, mirror=True)
q3 = npn(xc + 1.5 * P, ROW_A, mirror=True)
q4 = npn(xc + 2.5 * P, ROW_A, mirror=True)

# row B: ladder cascodes and clock pairs
qcp = npn(xc - 3 * P, ROW_B)
q7 = npn(xc - 2 * P, ROW_B)
q8 = npn(xc - P, ROW_B)
q10 = npn(xc + P, ROW_B, mirror=True)
q9 = npn(xc + 2 * P, ROW_B, mirror=True)
qcn = npn(xc + 3 * P, ROW_B, mirror=True)
qop = npn(xc - 4 * P, ROW_B)
qon = npn(xc + 4 * P, ROW_B, mirror=True)

# row C and D: tails over their emitter resistors
tails = {}
for name, offset, mirror in (("a1", -2 * P, False), ("a2", -P, False), ("b2", P, True), ("b1", 2 * P, True)):
    device = npn(xc + offset, ROW_C, mirror=mirror)
    degeneration = resistor("rppd", xc + offset - 0.5, ROW_D, 1.0, 1.28)
    stack(*degeneration["high"], "Metal1", "Metal3", 2)
    vwire("Metal3", xc + offset, degeneration["high"][1], ROW_C, 0.6)
    stack(*degeneration["low"], "Metal1", "Metal3", 2)
    core_tracks["foot"].append(degeneration["low"])
    tails[name] = device
for side in ("a", "b"):
    first, second = tails[side + "1"]["E"], tails[side + "2"]["E"]
    y = ROW_D + 2.6
    for x, _ in (first, second):
        stack(x, y, "Metal3", "Metal4", 2)
    hwire("Metal4", min(first[0], second[0]), max(first[0], second[0]), y, 0.6)

# buffer tails outside the latch tails, their emitters joined on one line
buffer_tails = []
for offset, mirror in ((-5 * P, False), (-4 * P, False), (4 * P, True), (5 * P, True)):
    device = npn(xc + offset, ROW_C, mirror=mirror)
    degeneration = resistor("rppd", xc + offset - 0.5, ROW_D, 1.0, 1.28)
    stack(*degeneration["high"], "Metal1", "Metal3", 2)
    vwire("Metal3", xc + offset, degeneration["high"][1], ROW_C, 0.6)
    stack(*degeneration["low"], "Metal1", "Metal3", 2)
    stack(xc + offset, TAILEO_LINK, "Metal3", "Metal4", 2)
    core_tracks["foot"].append(degeneration["low"])
    buffer_tails.append(device)
hwire("Metal4", xc - 5 * P, xc + 5 * P, TAILEO_LINK, 0.6)

# top row: loads, ladder resistors and reference capacitors
load_p = resistor("rppd", xc - 10.0, ROW_TOP, 2.0, 1.66)
load_n = resistor("rppd", xc + 8.0, ROW_TOP, 2.0, 1.66)
# output loads above the buffer collectors, so that no output track runs beside hp or hn
output_n = resistor("rppd", xc - 30.5, ROW_TOP, 2.0, 1.66)
output_p = resistor("rppd", xc + 28.5, ROW_TOP, 2.0, 1.66)
ladder_p = resistor("rhigh", xc - 27.0, ROW_TOP, 2.0, 2.15)
ladder_n = resistor("rhigh", xc + 25.0, ROW_TOP, 2.0, 2.15)
for device in (load_p, load_n, output_p, output_n, ladder_p, ladder_n):
    for end in ("low", "high"):
        stack(*device[end], "Metal1", "Metal3", 2)
capacitors = {}
for net, x in (("vrp", xc - 42.0), ("vrn", xc + 32.0)):
    place("cmim", {"w": "10u", "l": "10u"}, x, ROW_TOP)
    # bottom plate tab on Metal5 down to Metal4, top plate tab on TopMetal1 up to Metal5
    rect("Metal5", x + 4.0, ROW_TOP - 2.2, x + 6.0, ROW_TOP - 0.6)
    stack(x + 5.0, ROW_TOP - 1.4, "Metal4", "Metal5", 2)
    rect("TopMetal1", x + 4.0, ROW_TOP + 9.5, x + 6.0, ROW_TOP + 13.4)
    rect("Metal5", x + 4.3, ROW_TOP + 11.4, x + 5.7, ROW_TOP + 13.1)
    rect("TopVia1", x + 4.79, ROW_TOP + 11.79, x + 5.21, ROW_TOP + 12.21)
    stack(x + 5.0, ROW_TOP + 12.6, "Metal4", "Metal5", 1)
    vwire("Metal4", x + 5.0, CH_A[net], ROW_TOP - 1.4, 0.5)
    vwire("Metal4", x + 5.0, ROW_TOP + 12.6, VCC_TRACK, 1.0)
    capacitors[net] = x + 5.0

# core wiring
# Currents are up to 1 mA in the latch (regeneration emitters, loads) and 1.25 mA in each supply.
connect("hp", [q2["C"], q3["C"], q6["C"], q5["B"], qop["B"], load_p["low"]], CH_A["hp"], 1.0, 0.6)
connect("hn", [q1["C"], q4["C"], q5["C"], q6["B"], qon["B"], load_n["low"]], CH_A["hn"], 1.0, 0.6)
connect("qn", [qop["C"], output_n["low"]], OUT_TRACK, 1.0, 0.6)
connect("qp", [qon["C"], output_p["low"]], OUT_TRACK, 1.0, 0.6)
connect("emito", [qop["E"], qon["E"]] + [device["C"] for device in buffer_tails], EMITO_TRACK, 1.0, 1.0, 2)
connect("vrp", [q2["B"], qcp["C"], ladder_p["low"]], CH_A["vrp"], reach=[capacitors["vrp"]])
connect("vrn", [q4["B"], qcn["C"], ladder_n["low"]], CH_A["vrn"], reach=[capacitors["vrn"]])
connect("vcc", [load_p["high"], load_n["high"], output_p["high"], output_n["high"], ladder_p["high"], ladder_n["high"]],
        VCC_TRACK, 2.0, 1.0, 2,
        reach=[capacitors["vrp"], capacitors["vrn"]])
connect("emita", [q1["E"], q2["E"], q7["C"]], CH_AB["emita"], 0.6, 0.6, 2)
connect("emitb", [q3["E"], q4["E"], q9["C"]], CH_AB["emitb"], 0.6, 0.6, 2)
connect("emitr", [q5["E"], q6["E"], q8["C"], q10["C"]], CH_AB["emitr"], 1.0, 1.0, 2)
connect("dp", [q1["B"]], CH_AB["dp"], reach=[q1["B"][0] - 3.0])
connect("dn", [q3["B"]], CH_AB["dn"], reach=[q3["B"][0] + 3.0])
connect("ckp", [q7["B"], q9["B"]], CH_BC["ckp"])
connect("ckn", [q8["B"], q10["B"]], CH_BC["ckn"])
connect("taila", [q7["E"], q8["E"], tails["a1"]["C"], tails["a2"]["C"]], CH_BC["taila"], 0.6, 0.6, 2)
connect("tailb", [q9["E"], q10["E"], tails["b1"]["C"], tails["b2"]["C"]], CH_BC["tailb"], 0.6, 0.6, 2)
core_tracks["sinkp"].append(qcp["E"])
core_tracks["sinkn"].append(qcn["E"])
core_tracks["cascb"] += [qcp["B"], qcn["B"]]
core_tracks["vbt"] += [tails[name]["B"] for name in tails] + [device["B"] for device in buffer_tails]

# supplies and bias lines between the dac and the core
vcc_riser = xc - 50.0
stack(vcc_riser, VCC_TRACK, "Metal3", "Metal4", 2)
vwire("Metal3", vcc_riser, CORE_TRACK["vcc"], VCC_TRACK, 2.0)
hwire("Metal4", vcc_riser, xc, VCC_TRACK, 2.0)
core_tracks["vcc"].append((vcc_riser, CORE_TRACK["vcc"]))
for x in (xc - 11.1, xc + 11.1, xc - 3.7, xc + 3.7):
    ptap(x, CORE_TRACK["vss"])
    stack(x, CORE_TRACK["vss"], "Metal1", "Metal3")
    core_tracks["vss"].append((x, CORE_TRACK["vss"]))
rail_y = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
stack(-4.0, rail_y, "Metal1", "Metal3", 2)
core_tracks["vss"].append((-4.0, rail_y))
for net, riser in RISER.items():
    connect(net, tracks[net], DAC_TRACK[net], reach=[riser])
    stack(riser, DAC_TRACK[net], "Metal3", "Metal4")
    core_tracks[net].append((riser, DAC_TRACK[net]))
    connect(net, core_tracks[net], CORE_TRACK[net], 2.0 if net == "vcc" else 0.3)
# code inverters below the gate channel
inverter_x = [-40.0 + 2.2 * k for k in range(12)]
INV_N, INV_P = -6.0, -4.0
for k, x in enumerate(inverter_x):
    code, inverse = (f"level{k}", f"levelb{k}") if k < 6 else (f"offset{k - 6}", f"offsetb{k - 6}")
    place("nmos", {"w": "0.5u", "l": "0.13u"}, x, INV_N)
    place("pmos", {"w": "1u", "l": "0.13u"}, x, INV_P)
    rect("GatPoly", x + 0.34, INV_N + 0.5, x + 0.47, INV_P)
    rect("GatPoly", x + 0.225, INV_N + 1.07, x + 0.585, INV_N + 1.43)
    rect("Cont", x + 0.325, INV_N + 1.17, x + 0.485, INV_N + 1.33)
    rect("Metal1", x + 0.2, INV_N + 1.045, x + 0.61, INV_N + 1.455)
    stack(x + 0.405, INV_N + 1.25, "Metal1", "Metal3")
    rect("Metal1", x + 1.0, INV_N + 0.1, x + 1.2, INV_P + 0.9)
    rect("Metal1", x + 0.58, INV_N + 0.1, x + 1.2, INV_N + 0.4)
    rect("Metal1", x + 0.58, INV_P + 0.35, x + 1.2, INV_P + 0.65)
    stack(x + 1.1, INV_N + 1.25, "Metal1", "Metal3")
    rect("Metal1", x + 0.07, INV_N - 1.4, x + 0.23, INV_N + 0.2)
    rect("Metal1", x + 0.07, INV_P + 0.8, x + 0.23, INV_P + 2.2)
    gates[code].append((x + 0.405, INV_N + 1.25))
    gates[inverse].append((x + 1.1, INV_N + 1.25))
inverter_left, inverter_right = inverter_x[0] - 3.0, inverter_x[-1] + 4.0
rect("NWell", inverter_left, INV_P - 0.6, inverter_right, INV_P + 3.0)
rect("Metal1", inverter_left, INV_P + 1.8, inverter_right, INV_P + 2.6)
rect("Metal1", inverter_left, INV_N - 2.2, inverter_right, INV_N - 1.2)
# well ties at the right end and in the foot driver's part keep every pmos within 20 um of one (LU.a)
for x, y in ((inverter_right - 1.7, INV_P + 0.3), (-48.5, -8.0)):
    place("ntap1", {"w": "1u", "l": "1u"}, x, y)
    rect("Metal1", x, y, x + 1.0, INV_P + 2.6)
for k in range(3):
    ptap(inverter_left + 1.0 + 12.0 * k, INV_N - 1.7)
vdd_riser = inverter_left + 2.0
stack(vdd_riser, INV_P + 2.2, "Metal1", "Metal3")
gates["vdd"].append((vdd_riser, INV_P + 2.2))
vss_riser = inverter_left - 1.0
stack(vss_riser, INV_N - 1.7, "Metal1", "Metal3", 2)
rect("Metal1", vss_riser - 0.5, INV_N - 2.2, inverter_left, INV_N - 1.2)
core_tracks["vss"].append((vss_riser, INV_N - 1.7))
# tail foot: eight 20 um fingers of XMf left of the dac, XRfu, and the two inverters of its gate
FOOT_X = -32.0
FOOT_FINGER = 20
FOOT_PITCH = 2.2  # centre to centre of the fingers
foot_drains = []
for k in range(8):
    x = FOOT_X + FOOT_PITCH * k
    gates["footgate"].append(nmos_switch(x, SWITCH_Y, FOOT_FINGER))
    rect("Metal1", x - 0.6, VSS_RAIL[1] - 0.1, x - 0.4, SWITCH_Y + 0.2)
    rect("Metal1", x + 0.58, SWITCH_Y + FOOT_FINGER - 0.1, x + 0.74, SWITCH_Y + FOOT_FINGER + 1.2)
    foot_drains.append(x + 0.66)
for x in (FOOT_X - 1.0, FOOT_X + 8.0, FOOT_X + 17.0):
    ptap(x, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)
# the rail's ties lie 22.4 um or more below the fingers' drain ends; a tie on each side
# of the fingers, 12 um up and strapped to the rail, keeps every part of them within 11.5 um
# of one (LU.b)
FOOT_TIE_Y = SWITCH_Y + 12.0
for x in (FOOT_X - 1.6, FOOT_X + FOOT_PITCH * 7 + 1.8):
    ptap(x, FOOT_TIE_Y)
    rect("Metal1", x - 0.15, VSS_RAIL[1] - 0.1, x + 0.15, FOOT_TIE_Y)
foot_y = SWITCH_Y + FOOT_FINGER + 1.2
foot_riser = FOOT_X - 2.0
rect("Metal1", foot_riser - 0.5, foot_y - 0.5, foot_drains[-1] + 0.08, foot_y + 0.5)
stack(foot_riser, foot_y, "Metal1", "Metal3", 2)
vwire("Metal3", foot_riser, foot_y, CORE_TRACK["foot"], 1.0)
core_tracks["foot"].append((foot_riser, CORE_TRACK["foot"]))
stack(foot_riser, foot_low[1], "Metal3", "Metal4")
hwire("Metal4", foot_riser, foot_low[0], foot_low[1], 0.3)

pull_up = resistor("rhigh", foot_riser - 2.25, SWITCH_Y + 0.5, 0.5, 100)
stack(*pull_up["high"], "Metal1", "Metal4")
stack(foot_riser, pull_up["high"][1], "Metal3", "Metal4")
hwire("Metal4", pull_up["high"][0], foot_riser, pull_up["high"][1], 0.3)
stack(*pull_up["low"], "Metal1", "Metal3")
gates["vdd"].append(pull_up["low"])

DRIVER_X, DRIVER_VSS = -58.0, (-21.0, -20.0)
x_b = DRIVER_X + 5.0
rect("Metal1", DRIVER_X - 1.0, DRIVER_VSS[0], -44.1, DRIVER_VSS[1])
rect("Metal1", -44.9, DRIVER_VSS[0], -44.1, INV_N - 1.2)
rect("Metal1", DRIVER_X - 1.0, INV_P + 1.8, inverter_left, INV_P + 2.6)
rect("NWell", DRIVER_X - 0.5, -11.4, inverter_left, INV_P + 3.0)
ptap(DRIVER_X + 2.5, sum(DRIVER_VSS) / 2)
# vbt to footgateb: nmos 1 um, pmos 0.3 um by 1 um
place("nmos", {"w": "1u", "l": "0.13u"}, DRIVER_X, -16.0)
place("pmos", {"w": "0.3u", "l": "1u"}, DRIVER_X, -11.0)
n_gate = gate_contact(DRIVER_X, -16.0)
p_gate = gate_contact(DRIVER_X, -11.0, 1.0)
vwire("Metal3", n_gate[0], n_gate[1], p_gate[1], 0.3)
hwire("Metal3", n_gate[0], p_gate[0], p_gate[1], 0.41)
vbt_x = DRIVER_X - 1.5
hwire("Metal3", vbt_x, n_gate[0], n_gate[1], 0.3)
vwire("Metal3", vbt_x, n_gate[1], DAC_TRACK["vbt"], 0.3)
stack(vbt_x, DAC_TRACK["vbt"], "Metal3", "Metal4")
hwire("Metal4", vbt_x, RISER["vbt"], DAC_TRACK["vbt"], 0.3)
rect("Metal1", DRIVER_X - 0.6, -16.3, DRIVER_X + 0.23, -15.8)
rect("Metal1", DRIVER_X - 0.6, DRIVER_VSS[1] - 0.1, DRIVER_X - 0.4, -15.8)
rect("Metal1", DRIVER_X + 0.07, -10.7, DRIVER_X + 0.23, INV_P + 2.0)
rect("Metal1", DRIVER_X + 0.58, -15.0, DRIVER_X + 0.74, -13.9)
rect("Metal1", DRIVER_X + 0.58, -14.2, DRIVER_X + 1.61, -13.9)
rect("Metal1", DRIVER_X + 1.45, -14.2, DRIVER_X + 1.61, -10.9)
stack(DRIVER_X + 1.53, -14.05, "Metal1", "Metal2")
# footgateb to footgate: nmos 4 um, pmos 8 um
place("nmos", {"w": "4u", "l": "0.13u"}, x_b, -17.5)
place("pmos", {"w": "8u", "l": "0.13u"}, x_b, -11.0)
n_gate = gate_contact(x_b, -17.5)
p_gate = gate_contact(x_b, -11.0)
vwire("Metal3", n_gate[0], n_gate[1], p_gate[1], 0.3)
hwire("Metal2", DRIVER_X + 1.53, n_gate[0], -14.05, 0.3)
stack(n_gate[0], -14.05, "Metal2", "Metal3")
rect("Metal1", x_b - 0.6, -17.8, x_b + 0.23, -17.3)
rect("Metal1", x_b - 0.6, DRIVER_VSS[1] - 0.1, x_b - 0.4, -17.3)
rect("Metal1", x_b + 0.07, -3.2, x_b + 0.23, INV_P + 2.0)
rect("Metal1", x_b + 0.58, -13.8, x_b + 1.4, -13.5)
rect("Metal1", x_b + 1.2, -13.8, x_b + 1.4, -10.2)
rect("Metal1", x_b + 0.58, -10.5, x_b + 1.4, -10.2)
stack(x_b + 1.3, -12.0, "Metal1", "Metal3")
gates["footgate"].append((x_b + 1.3, -12.0))

connect("foot", core_tracks["foot"], CORE_TRACK["foot"], 1.0, 0.6, 2)
connect("vss", core_tracks["vss"], CORE_TRACK["vss"], 2.0, 1.0, 2)

for net, points in gates.items():
    connect(net, points, gate_track[net])

# ports, in the order of the subcircuit
ports = {
    "dp": (q1["B"][0] - 3.0, CH_AB["dp"]), "dn": (q3["B"][0] + 3.0, CH_AB["dn"]),
    "ckp": (q7["B"][0], CH_BC["ckp"]), "ckn": (q8["B"][0], CH_BC["ckn"]),
    "qp": (output_p["low"][0], OUT_TRACK), "qn": (output_n["low"][0], OUT_TRACK),
}
for bit in range(6):
    ports[f"offset{bit}"] = (inverter_x[6 + bit] + 0.405, gate_track[f"offset{bit}"])
for bit in range(6):
    ports[f"level{bit}"] = (inverter_x[bit] + 0.405, gate_track[f"level{bit}"])
ports["vbt"] = (RISER["vbt"], CORE_TRACK["vbt"])
ports["vcc"] = (vcc_riser, VCC_TRACK)
ports["vdd"] = (vdd_riser, gate_track["vdd"])
ports["vss"] = (vss_riser, CORE_TRACK["vss"])
for net, (x, y) in ports.items():
    label(net, "Metal4", x, y, 0.3)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

import klayout.lay as lay
view = lay.LayoutView()
view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
index = view.load_layout(GDS, True)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 700)
