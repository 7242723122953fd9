import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "summer.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("summer")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["v1", "v2", "v3", "v4"]

VIA = 0.19
VIA_SPACE = 0.29
ENCLOSURE = 0.05
TRACK_SPACE = 0.6


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(value / 0.005) * 0.005


def cuts(name, x1, y1, x2, y2):
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    pitch = VIA + VIA_SPACE
    nx = max(1, int((x2 - x1 - 2 * ENCLOSURE + VIA_SPACE + 1e-6) / pitch))
    ny = max(1, int((y2 - y1 - 2 * ENCLOSURE + VIA_SPACE + 1e-6) / pitch))
    x0 = snap((x1 + x2) / 2 - (nx * pitch - VIA_SPACE) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * pitch - VIA_SPACE) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + VIA, y0 + j * pitch + VIA)


def stack(x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        cuts(CUTS[level - 1], x1, y1, x2, y2)


def label(net, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def pcell(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirror, pya.DVector(x, y))))


class Frame:
    """A column's own coordinates, with y towards the collector. A column with s = -1 is flipped."""

    def __init__(self, x, y, s=1, hand=1):
        self.x, self.y, self.s, self.hand = x, y, s, hand

    def box(self, x1, y1, x2, y2):
        if self.hand < 0:
            x1, x2 = -x2, -x1
        return (self.x + x1, self.y + self.s * y1, self.x + x2, self.y + self.s * y2)

    def rect(self, name, *corners):
        rect(name, *self.box(*corners))

    def absolute_y(self, y):
        return self.y + self.s * y


# tracks and trunks

tracks = {}
trunks = {}


class Channel:
    def __init__(self, y_top, nets, widths=None, origin=0.0, s=1, space=TRACK_SPACE):
        widths = widths or {}
        self.y = {}
        self.width = {}
        cursor = y_top
        for net in nets:
            width = widths.get(net, 0.8)
            self.y[net] = origin + s * (cursor - width / 2)
            self.width[net] = width
            cursor -= width + space
        self.top = y_top
        self.bottom = cursor + space

    def add(self, net, x1, x2):
        key = (id(self), net)
        entry = tracks.setdefault(key, [self.y[net], self.width[net], min(x1, x2), max(x1, x2), net])
        entry[2] = min(entry[2], x1, x2)
        entry[3] = max(entry[3], x1, x2)


def stub(channel, net, frame, x1, x2, y_pin, pin_level, towards):
    """Pad from local y_pin towards the channel, then a straight stub to the net's track.

    A stub that runs up reaches its track on Metal2 and one that runs down on Metal4, so stubs
    from the rows on either side of a channel never meet.
    """
    near = frame.absolute_y(y_pin)
    far = frame.absolute_y(y_pin + towards * 0.7)
    ax1, _, ax2, _ = frame.box(x1, 0, x2, 0)
    level = 2 if far > near else 4
    stack(ax1, near, ax2, far, pin_level, level)
    y_track = channel.y[net]
    half = channel.width[net] / 2
    rect(METALS[level - 1], ax1, far, ax2, y_track)
    stack(ax1, y_track - half, ax2, y_track + half, min(level, 3), max(level, 3))
    channel.add(net, ax1, ax2)


# device footprints

NPN_TOP = 3.78
NPN_BOTTOM = -3.33
C_STRIP = (-0.925, 1.01, 0.925, 1.25)
B_STRIP = (-0.975, -1.26, 0.975, -1.02)
E_PLATE = (-0.925, -0.785, 0.925, 0.77)
B_LANE = (-0.975, -0.275)
E_LANE = (0.15, 0.925)


def npn(frame):
    x, y, _, _ = frame.box(0, 0, 0, 0)
    pcell("npn13G2", {"Nx": 1}, x, y, frame.s < 0)


def collector_up(frame, channel, net):
    frame.rect("m1", C_STRIP[0], C_STRIP[1], C_STRIP[2], NPN_TOP + 0.3)
    stub(channel, net, frame, C_STRIP[0], C_STRIP[2], NPN_TOP + 0.3, 1, +1)


def base_down(frame, channel, net):
    frame.rect("m1", B_LANE[0], B_STRIP[1], B_LANE[1], NPN_BOTTOM - 0.3)
    stub(channel, net, frame, B_LANE[0], B_LANE[1], NPN_BOTTOM - 0.3, 1, -1)


def emitter_down(frame, channel, net):
    frame.rect("m2", E_LANE[0], E_PLATE[1], E_LANE[1], NPN_BOTTOM - 0.3)
    stub(channel, net, frame, E_LANE[0], E_LANE[1], NPN_BOTTOM - 0.3, 2, -1)


def join_lane(frame, row, net, x1, x2, low):
    y_local = (row.y[net] - frame.y) * frame.s
    ax1, ay1, ax2, ay2 = frame.box(x1, y_local - 0.35, x2, y_local + 0.35)
    stack(ax1, ay1, ax2, ay2, low, 3)
    row.add(net, ax1, ax2)


def emitter_to_resistor(frame, upper):
    frame.rect("m1", E_LANE[0], upper[1], E_LANE[1], upper[3] + 0.5)
    frame.rect("m2", E_LANE[0], E_PLATE[1], E_LANE[1], upper[1])
    cuts("v1", *frame.box(E_LANE[0], upper[1], E_LANE[1], upper[3] + 0.5))


def mini_base(frame, row, net):
    y_local = (row.y[net] - frame.y) * frame.s
    frame.rect("m1", B_LANE[0], B_STRIP[1], B_LANE[1], y_local)
    x1, y1, x2, y2 = frame.box(B_LANE[0], y_local - 0.35, B_LANE[1], y_local + 0.35)
    stack(x1, y1, x2, y2, 1, 3)
    row.add(net, x1, x2)


def rppd(frame, x, y_top, width, length):
    px, py = frame.box(x, y_top - length, x, y_top - length)[:2]
    pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, px, py, frame.s < 0)
    upper = (x + 0.02, y_top + 0.13, x + width - 0.02, y_top + 0.43)
    lower = (x + 0.02, y_top - length - 0.43, x + width - 0.02, y_top - length - 0.13)
    return upper, lower


def rppd_across(x_left, y_bottom, width, length, kind="rppd"):
    inner, outer = (0.13, 0.43) if kind == "rppd" else (0.15, 0.41)
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(1, False, pya.DVector(x_left + length, y_bottom))))
    left = (x_left - outer, y_bottom + 0.02, x_left - inner, y_bottom + width - 0.02)
    right = (x_left + length + inner, y_bottom + 0.02, x_left + length + outer, y_bottom + width - 0.02)
    return left, right


def gate_contact(frame, y_bottom, shift=0.0):
    frame.rect("poly", 0.34 + shift, y_bottom - 0.9, 0.47 + shift, y_bottom - 0.1)
    frame.rect("poly", 0.34 + shift, y_bottom - 0.9, 0.85 + shift, y_bottom - 0.6)
    frame.rect("cont", 0.62 + shift, y_bottom - 0.83, 0.78 + shift, y_bottom - 0.67)
    frame.rect("m1", 0.57 + shift, y_bottom - 1.1, 1.7 + shift, y_bottom - 0.4)


def source_tap(frame, y_bottom):
    frame.rect("m1", 0.015, y_bottom + 0.105, 0.305, y_bottom + 0.395)
    frame.rect("m2", -1.2, y_bottom + 0.105, 0.285, y_bottom + 0.395)
    cuts("v1", *frame.box(0.065, y_bottom + 0.155, 0.255, y_bottom + 0.345))


def drain_tap(frame, y_bottom, shift=0.0):
    frame.rect("m1", 0.5 + shift, y_bottom + 0.105, 0.79 + shift, y_bottom + 0.395)
    frame.rect("m2", 0.515 + shift, y_bottom + 0.105, 2.7 + shift, y_bottom + 0.395)
    cuts("v1", *frame.box(0.55 + shift, y_bottom + 0.155, 0.74 + shift, y_bottom + 0.345))


def mos(frame, kind, width, y_bottom, length=0.13):
    x, y = frame.box(0, y_bottom, 0, y_bottom)[:2]
    pcell(kind, {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, y, frame.s < 0)


def shifts(width, length):
    """Offsets of the gate and the drain strip from a 0.13 um device at least 0.3 um wide.

    The PCell widens the diffusion under the contacts of a narrower device, which moves the gate
    by 0.03 um and the drain by twice that.
    """
    narrow = 0.03 if width < 0.3 else 0.0
    return narrow, 2 * narrow + length - 0.13


def ptap(channel, x):
    y = channel.y["vss"]
    pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)
    stack(x - 0.35, y - 0.35, x + 0.35, y + 0.35, 1, 3)
    channel.add("vss", x - 0.35, x + 0.35)


# floorplan

PITCH = 7.5
UNIT_ORDER = [15, 13, 11, 9, 7, 5, 3, 1, 2, 4, 6, 8, 10, 12, 14]
PAIRS = [(-20.25, "outp", "cascb", "compcm"), (-12.75, "outn", "inp", "emitp"), (-5.25, "outp", "tapp", "taptail"),
         (5.25, "outn", "tapn", "taptail"), (12.75, "outp", "inn", "emitn"), (20.25, "outn", "cascb", "compcm")]
TAIL_ORDER = ["emitp", "emitn", "emitn", None, "emitp", "emitp", "emitn"]
TAIL_JOIN = {"emitp": "tailp", "emitn": "tailn"}
FOOT_WIDTH = 20.0
X_BIAS = 30.0
X_LOGIC = 70.0
LOGIC_PITCH = 4.2
TAP_SLOT = 8
LEFT_TRUNKS = {"compcm": -90.0, "cascb": -88.0, "cbc": -86.0}
MINI_TOP = NPN_BOTTOM - 0.5

# vcc and loads

ch0 = Channel(0.0, ["vcc"], {"vcc": 1.6})
y_load = ch0.bottom - 2.6 - 1.2
load_heads = []
for x in (-11.25, 11.25):
    frame = Frame(x - 1.0, 0.0)
    upper, lower = rppd(frame, 0.0, y_load + 1.2, 2.0, 1.2)
    frame.rect("m1", upper[0], upper[1], upper[2], upper[3] + 0.6)
    stub(ch0, "vcc", frame, upper[0], upper[2], upper[3] + 0.6, 1, +1)
    frame.rect("m1", lower[0], lower[1] - 0.6, lower[2], lower[3])
    load_heads.append((frame, lower))

y_loads_bottom = load_heads[0][1][1] - 0.6
ch1 = Channel(y_loads_bottom - 0.7 - TRACK_SPACE, ["outp", "outn"], {"outp": 1.0, "outn": 1.0}, space=2.0)
for (frame, lower), net in zip(load_heads, ["outp", "outn"]):
    stub(ch1, net, frame, lower[0], lower[2], lower[1] - 0.6, 1, -1)

# main pair, tap pair and complement pair

y_pair = ch1.bottom - TRACK_SPACE - 1.0 - NPN_TOP
pair_frames = []
for x, collector, base, emitter in PAIRS:
    frame = Frame(x, y_pair, 1, -1 if x > 0 else 1)
    npn(frame)
    collector_up(frame, ch1, collector)
    pair_frames.append((frame, base, emitter))

ch2 = Channel(y_pair + NPN_BOTTOM - 1.0 - TRACK_SPACE,
              ["compcm", "cascb", "emitp", "inp", "tapp", "taptail", "tapn", "inn", "emitn", "cbc"],
              space=0.9)
for frame, base, emitter in pair_frames:
    base_down(frame, ch2, base)
    emitter_down(frame, ch2, emitter)

left, right = rppd_across(-0.7, y_pair - 0.5, 1.0, 1.4)
for head, net, outward in [(left, "emitp", -0.5), (right, "emitn", 0.5)]:
    x1, x2 = (head[0] + outward, head[2]) if outward < 0 else (head[0], head[2] + outward)
    rect("m1", x1, y_pair + NPN_BOTTOM - 0.3, x2, head[3])
    stub(ch2, net, Frame(0.0, 0.0), x1, x2, y_pair + NPN_BOTTOM - 0.3, 1, -1)

# switches below emitter resistors


def switch(frame, width, top, head, channel, gate_net):
    bottom = top - width
    mos(frame, "nmos", width, bottom)
    frame.rect("m1", 0.58, top - 0.3, 0.74, head[3])
    if width >= FOOT_WIDTH:
        # widened strips keep a tail unit's 0.25 mA within 1 mA per um of Metal1
        frame.rect("m1", 0.0, bottom, 0.26, top)
        frame.rect("m1", 0.48, bottom + 0.6, 0.8, head[3])
    gate_contact(frame, bottom)
    stub(channel, gate_net, frame, 1.0, 1.7, bottom - 0.4, 1, -1)
    source_tap(frame, bottom)
    stub(channel, "vss", frame, -1.2, -0.5, bottom + 0.395, 2, -1)
    middle = bottom + width / 2
    x, y = frame.box(-1.9, middle - 0.5, -1.9, middle - 0.5)[:2]
    pcell("ptap1", {"w": "1u", "l": "1u"}, x, y - (1.0 if frame.s < 0 else 0.0))
    frame.rect("m1", -1.8, middle - 0.2, 0.26, middle + 0.2)
    return bottom - 1.1


# tails with their foot, degeneration, cascode and cascode bias

y_tail = ch2.bottom - TRACK_SPACE - 1.0 - NPN_TOP
row3 = Channel(MINI_TOP, ["vbt", "tailp", "tailn"], origin=y_tail)
tail_resistor_top = row3.bottom - 0.9
foot_row = Channel(tail_resistor_top - 1.28 - 0.61 - 0.5, ["foot"], origin=y_tail)
foot_top = foot_row.bottom - 0.9
tail_columns = []
for index, collector in enumerate(TAIL_ORDER):
    if collector is None:
        continue
    frame = Frame((index - 3) * PITCH, y_tail)
    npn(frame)
    collector_up(frame, ch2, collector)
    mini_base(frame, row3, "vbt")
    join_lane(frame, row3, TAIL_JOIN[collector], E_LANE[0], E_LANE[1], 2)
    upper, lower = rppd(frame, 0.0, tail_resistor_top, 1.0, 1.28)
    emitter_to_resistor(frame, upper)
    join_lane(frame, foot_row, "foot", 0.3, 1.0, 1)
    tail_columns.append((frame, lower))

frame = Frame(0.0, y_tail)
npn(frame)
collector_up(frame, ch2, "taptail")
cascode = frame

frame = Frame(X_BIAS, y_tail)
npn(frame)
collector_up(frame, ch2, "cbc")
mini_base(frame, row3, "vbt")
left, right = rppd_across(X_BIAS + 6.0, y_tail - 0.5, 0.5, 12.5)
rect("m2", X_BIAS + E_LANE[0], y_tail - 0.4, left[2], y_tail + 0.4)
rect("m1", left[0], y_tail - 0.4, left[2], y_tail + 0.4)
cuts("v1", left[0], y_tail - 0.4, left[2], y_tail + 0.4)
rect("m1", right[0], right[1], right[2] + 0.5, right[3])
stub(foot_row, "foot", Frame(0.0, 0.0), right[0], right[2] + 0.5, right[1], 1, -1)

foot_bottoms = [frame.absolute_y(foot_top - FOOT_WIDTH - 1.1) for frame, lower in tail_columns]

# the foot's pull-up runs under the tail row

y_pullup = min(foot_bottoms) - 2.0
left, right = rppd_across(-55.0, y_pullup, 0.5, 100.0, "rhigh")
rect("m1", left[0] - 0.5, left[1], left[2], left[3])
stub(foot_row, "foot", Frame(0.0, 0.0), left[0] - 0.5, left[2], left[3], 1, +1)
rect("m1", right[0], right[1], right[2] + 0.5, right[3])

ch3 = Channel(y_pullup - 0.7 - TRACK_SPACE, ["footgate", "cascb", "dacsum", "vss", "vdd"], {"vss": 1.2})
stub(ch3, "vdd", Frame(0.0, 0.0), right[0], right[2] + 0.5, right[1], 1, -1)
for frame, lower in tail_columns:
    switch(frame, FOOT_WIDTH, foot_top, lower, ch3, "footgate")
below_tracks = row3.bottom - 0.3
cascode.rect("m1", B_LANE[0], B_STRIP[1], B_LANE[1], below_tracks)
stub(ch3, "cascb", cascode, B_LANE[0], B_LANE[1], below_tracks, 1, -1)
cascode.rect("m2", E_LANE[0], E_PLATE[1], E_LANE[1], below_tracks)
stub(ch3, "dacsum", cascode, E_LANE[0], E_LANE[1], below_tracks, 2, -1)

# tap dac and its complement

BINARY_CELLS = [(32.3, 1.0), (14.3, 2.0)]
UNIT_CELL = (6.33, 5.0)
DACS = []
for bits, units in [("bit", "unit"), ("bitc", "unitc")]:
    cells = [BINARY_CELLS[0] + (f"{bits}0",)]
    cells += [UNIT_CELL + (f"{units}{unit}",) for unit in UNIT_ORDER]
    cells += [BINARY_CELLS[1] + (f"{bits}1",)]
    DACS.append(cells)
DAC_RESISTOR_TOP = MINI_TOP - (0.8 + TRACK_SPACE) - 0.3
DAC_BOTTOM = min(DAC_RESISTOR_TOP - length - 0.61 - 0.6 - width - 1.1 for length, width, _ in DACS[0])


def dac_column(frame, cell, collector_channel, collector_net, row, gate_channel):
    length, width, gate_net = cell
    npn(frame)
    collector_up(frame, collector_channel, collector_net)
    mini_base(frame, row, "vbt")
    upper, lower = rppd(frame, 0.3, DAC_RESISTOR_TOP, 0.5, length)
    emitter_to_resistor(frame, upper)
    switch(frame, width, DAC_RESISTOR_TOP - length - 0.61 - 0.6, lower, gate_channel, gate_net)


# foot gate drive on vdd
# each column holds a pmos above the gate channel and an nmos below it, as (width, length, drain,
# gate, source)

LOGIC = [
    ((0.3, 1.0, "footgateb", "vbt", "vdd"), (1.0, 0.13, "footgateb", "vbt", "vss")),
    ((12.0, 0.13, "footgate", "footgateb", "vdd"), (6.0, 0.13, "footgate", "footgateb", "vss")),
]
ELEMENT_PORTS = [cell[2] for dac in DACS for cell in dac]

logic_x = []
taps_x = []
x = X_LOGIC
for index, column in enumerate(LOGIC):
    if index % TAP_SLOT == 0:
        taps_x.append(x)
        x += LOGIC_PITCH
    logic_x.append(x)
    x += LOGIC_PITCH + max(shifts(width, length)[1] for width, length, *_ in column)
taps_x.append(x)
x_last = x
RIGHT_TRUNKS = {"vbt": x_last + 4.0, "vss": x_last + 6.5, "vdd": x_last + 9.0, "footgate": x_last + 11.0}
X_PORTS = x_last + 13.0

# the gate channel shares a level among nets whose spans do not overlap

spans = {}


def reach(net, x1, x2):
    low, high = spans.get(net, (x1, x2))
    spans[net] = (min(low, x1), max(high, x2))


for index in range(len(DACS[0])):
    x = (index - (len(DACS[0]) - 1) / 2) * PITCH
    for cells in DACS:
        reach(cells[index][2], x + 1.0, x + 1.7)
        reach("vss", x - 1.2, x - 0.5)
for x, column in zip(logic_x, LOGIC):
    for width, length, drain, gate, source in column:
        gate_shift, drain_shift = shifts(width, length)
        reach(source, x - 1.2, x - 0.5)
        reach(gate, x + 1.0 + gate_shift, x + 1.7 + gate_shift)
        reach(drain, x + 2.0 + drain_shift, x + 2.7 + drain_shift)
for x in taps_x:
    reach("vdd", x - 0.35, x + 0.35)
    reach("vss", x - 0.35, x + 0.35)
for net, x in RIGHT_TRUNKS.items():
    if net in spans:
        reach(net, x, x + 1.0)
# every element gate runs on to the right edge, where the logic's registers reach it
for net in ELEMENT_PORTS:
    reach(net, spans[net][0], X_PORTS)

levels = []
level_of = {}
for net in sorted(spans, key=lambda name: spans[name][0]):
    for index, right_end in enumerate(levels):
        if right_end + 1.5 < spans[net][0]:
            break
    else:
        index = len(levels)
        levels.append(0.0)
    levels[index] = spans[net][1]
    level_of[net] = index
GATE_LEVELS = [[net for net in spans if level_of[net] == index] for index in range(len(levels))]


class PackedChannel(Channel):
    """Levels 0.6 um wide at a 1.6 um pitch, which keeps the long gate wires apart. Supplies take 1 um."""

    def __init__(self, y_top, groups):
        self.y, self.width = {}, {}
        cursor = y_top
        for group in groups:
            width = 1.0 if {"vss", "vdd"} & set(group) else 0.6
            for net in group:
                self.y[net] = cursor - width / 2
                self.width[net] = width
            cursor -= width + 1.6 - width
        self.top, self.bottom = y_top, cursor + 1.0


y_dac = ch3.bottom - TRACK_SPACE - 1.0 - NPN_TOP
ch4 = PackedChannel(y_dac + DAC_BOTTOM - TRACK_SPACE, GATE_LEVELS)
y_complement = ch4.bottom - TRACK_SPACE + DAC_BOTTOM
ch5 = Channel(y_complement - NPN_TOP - 1.0 - TRACK_SPACE, ["compcm", "vss"], {"vss": 1.2})
dac_rows = [Channel(MINI_TOP, ["vbt"], origin=y_dac), Channel(MINI_TOP, ["vbt"], origin=y_complement, s=-1)]

for index in range(len(DACS[0])):
    x = (index - (len(DACS[0]) - 1) / 2) * PITCH
    dac_column(Frame(x, y_dac), DACS[0][index], ch3, "dacsum", dac_rows[0], ch4)
    dac_column(Frame(x, y_complement, -1), DACS[1][index], ch5, "compcm", dac_rows[1], ch4)
    if index < len(DACS[0]) - 1:
        ptap(ch3, x + PITCH / 2)
        ptap(ch5, x + PITCH / 2)


for net in ELEMENT_PORTS:
    ch4.add(net, spans[net][0], X_PORTS)


def logic_column(frame, kind, device, channel):
    width, length, drain, gate, source = device
    gate_shift, drain_shift = shifts(width, length)
    mos(frame, kind, width, 0.0, length)
    gate_contact(frame, 0.0, gate_shift)
    stub(channel, gate, frame, 1.0 + gate_shift, 1.7 + gate_shift, -0.4, 1, -1)
    source_tap(frame, 0.0)
    stub(channel, source, frame, -1.2, -0.5, 0.395, 2, -1)
    drain_tap(frame, 0.0, drain_shift)
    stub(channel, drain, frame, 2.0 + drain_shift, 2.7 + drain_shift, 0.395, 2, -1)


y_pmos = ch4.top + TRACK_SPACE + 1.1
y_nmos = ch4.bottom - TRACK_SPACE - 1.1
for x, (pmos, nmos) in zip(logic_x, LOGIC):
    logic_column(Frame(x, y_pmos), "pmos", pmos, ch4)
    logic_column(Frame(x, y_nmos, -1), "nmos", nmos, ch4)
for x in taps_x:
    pcell("ntap1", {"w": "1u", "l": "1u"}, x - 0.5, y_pmos)
    stub(ch4, "vdd", Frame(x - 0.5, y_pmos), 0.15, 0.85, 0.97, 1, -1)
    pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y_nmos - 1.0)
    stub(ch4, "vss", Frame(x - 0.5, y_nmos, -1), 0.15, 0.85, 0.97, 1, -1)
tallest = max(pmos[0] for pmos, nmos in LOGIC)
rect("nwell", X_LOGIC - 1.5, y_pmos - 0.6, x_last + 1.5, y_pmos + tallest + 0.6)

# bias resistors of the cascode, in the left margin

y_cascb = y_load + 1.2 - 54.0
upper, lower = rppd(Frame(-74.0, 0.0), 0.0, y_load + 1.2, 0.5, 54.0)
rect("m1", -74.0 + upper[0], upper[1], -74.0 + upper[2], upper[3] + 0.6)
stub(ch0, "vcc", Frame(-74.0, 0.0), upper[0], upper[2], upper[3] + 0.6, 1, +1)
upper2, lower2 = rppd(Frame(-76.0, 0.0), 0.0, y_cascb, 0.5, 38.0)
rect("m1", -74.0 + lower[0], lower[1], -76.0 + upper2[0], lower[3])
rect("m1", -76.0 + upper2[0], lower[1], -76.0 + upper2[2], upper2[3])
for y_head, net in [((lower[1] + lower[3]) / 2, "cascb"), ((lower2[1] + lower2[3]) / 2, "cbc")]:
    x_trunk = LEFT_TRUNKS[net]
    rect("m1", -76.6, y_head - 0.35, -76.0 + upper2[2], y_head + 0.35)
    stack(-77.3, y_head - 0.35, -76.6, y_head + 0.35, 1, 2)
    rect("m2", x_trunk, y_head - 0.35, -76.6, y_head + 0.35)
    stack(x_trunk - 0.5, y_head - 0.35, x_trunk + 0.5, y_head + 0.35, 2, 5)
    trunks.setdefault(net, []).append(y_head)

# trunks and tracks


for net, x in {**LEFT_TRUNKS, **RIGHT_TRUNKS}.items():
    width = 1.6 if net == "vss" else 1.0
    points = list(trunks.get(net, []))
    for (key, entry) in list(tracks.items()):
        y, track_width, x1, x2, track_net = entry
        if track_net != net:
            continue
        entry[2] = min(x1, x - width / 2)
        entry[3] = max(x2, x + width / 2)
        stack(x - width / 2, y - track_width / 2, x + width / 2, y + track_width / 2, 3, 5)
        points.append(y)
    if len(points) > 1:
        rect("m5", x - width / 2, min(points) - 0.4, x + width / 2, max(points) + 0.4)

for y, width, x1, x2, net in tracks.values():
    rect("m3", x1 - 0.2, y - width / 2, x2 + 0.2, y + width / 2)

# ports

def port(channel, net, at_right):
    y, width, x1, x2, _ = tracks[(id(channel), net)]
    label(net, "m3", x2 - 0.4 if at_right else x1 + 0.4, y)


port(ch2, "inp", False)
port(ch2, "inn", True)
port(ch2, "tapp", False)
port(ch2, "tapn", True)
port(ch1, "outp", False)
port(ch1, "outn", True)
for net in ELEMENT_PORTS:
    port(ch4, net, True)
port(row3, "vbt", True)
port(ch0, "vcc", False)
port(ch4, "vdd", True)
port(ch4, "vss", True)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)

# picture for the notes

view = pya.LayoutView()
view.load_layout(OUT, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "build", "gds", "summer.png"), 760, 1000)
