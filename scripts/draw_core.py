# ----------------------------------------------------------------------------
# draw_core.py    Layout of the modulator core, lulvox_core
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path(__file__).resolve().parent.parent / "build/gds/lulvox_core.gds"

# ---------------------------------------------------------------- device counts and sizes
RIN_UNITS        = 10
RDAC_UNITS       = 11
RZ_UNITS         = 1
RZ_PARALLEL      = 1
RU_UNITS         = 22
RL_UNITS         = 22
RPPD_UNIT        = {"w": "1u", "l": "70.5u"}
RPPD_DUMMIES     = 2

RB_UNITS         = 5
RBAL_UNITS       = 4
RF_UNITS         = 5
RX_UNITS         = 4
RB_UNIT          = {"w": "0.5u", "l": "62u"}
RBAL_UNIT        = {"w": "0.5u", "l": "56u"}
RX_UNIT          = {"w": "0.5u", "l": "67.4u"}
RHIGH_DUMMIES    = 2

INTEGRATOR_UNITS = 6
REPLICA_UNITS    = 6
REFERENCE_UNITS  = 1
FIRST_STAGE      = 2
MOS_DUMMIES      = 1
NMOS_UNIT        = {"w": "0.8u", "l": "6u", "ng": 1}
PMOS_UNIT        = {"w": "2.1u", "l": "7u", "ng": 1}

# Comparator stages, RUN inverter, DAC inverter and its two transmission gates, then the replica's
# RUN inverter and the switches at the ends of its copy: (size, gate, drain, source)
# The two switches to VDDO and VSS have drains on different nets, so each takes a column alone (None across).
SMALL_NMOS       = [({"w": "0.3u", "l": "1u",    "ng": 1}, "S1",        "S2",        "VSS"),
                    ({"w": "0.3u", "l": "0.13u", "ng": 1}, "S2",        "D",         "VSS"),
                    ({"w": "0.3u", "l": "0.13u", "ng": 1}, "RUN",       "RUNB",      "VSS"),
                    ({"w": "2u",   "l": "0.13u", "ng": 1}, "BS",        "DACI",      "VSS"),
                    ({"w": "2u",   "l": "0.13u", "ng": 1}, "RUNB",      "DAC",       "DACI"),
                    ({"w": "2u",   "l": "0.13u", "ng": 1}, "RUN",       "DAC",       "FB"),
                    ({"w": "0.3u", "l": "0.13u", "ng": 1}, "RUN",       "RUNB_ENDS", "VSS"),
                    ({"w": "0.5u", "l": "0.13u", "ng": 1}, "RUN",       "UPPER",     "FBP"),
                    ({"w": "0.5u", "l": "0.13u", "ng": 1}, "RUN",       "LOWER",     "FB"),
                    ({"w": "0.5u", "l": "0.13u", "ng": 1}, "RUNB_ENDS", "LOWER",     "VSS"),
                    None]
SMALL_PMOS       = [({"w": "0.6u", "l": "1u",    "ng": 1}, "S1",        "S2",        "VDD"),
                    ({"w": "0.6u", "l": "0.13u", "ng": 1}, "S2",        "D",         "VDD"),
                    ({"w": "0.6u", "l": "0.13u", "ng": 1}, "RUN",       "RUNB",      "VDD"),
                    ({"w": "4u",   "l": "0.13u", "ng": 1}, "BS",        "DACI",      "VDD"),
                    ({"w": "4u",   "l": "0.13u", "ng": 1}, "RUN",       "DAC",       "DACI"),
                    ({"w": "4u",   "l": "0.13u", "ng": 1}, "RUNB",      "DAC",       "FB"),
                    ({"w": "0.6u", "l": "0.13u", "ng": 1}, "RUN",       "RUNB_ENDS", "VDD"),
                    ({"w": "1u",   "l": "0.13u", "ng": 1}, "RUNB_ENDS", "UPPER",     "FBP"),
                    ({"w": "1u",   "l": "0.13u", "ng": 1}, "RUNB_ENDS", "LOWER",     "FB"),
                    None,
                    ({"w": "1u",   "l": "0.13u", "ng": 1}, "RUN",       "UPPER",     "VDDO")]
RAILS            = ("VDD", "VSS")

CI_SIDE          = 57.7
CD_SIDE          = 36.5

# ---------------------------------------------------------------- pitches and widths, um
RPPD_PITCH       = 1.36
RHIGH_PITCH      = 1.36
MOS_PITCH        = 8.6
SMALL_PITCH      = 3.0
TRACK_PITCH      = 0.7
TRACK_WIDTH      = 0.3
STUB_WIDTH       = 0.26
RISER_WIDTH      = 0.4
RISER_SPACE      = 1.0
SUPPLY_WIDTH     = 1.2
RAIL_HEIGHT      = 1.6
VIA              = 0.19
PAD              = 0.4

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "pSD": (14, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lulvox_core")


# ---------------------------------------------------------------- drawing
def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, side):
    x, y = snap(x), snap(y)
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def stack(x, y, low, high, bare=False):
    """Vias from metal number low up to high, padded on every metal. A bare stack leaves the lowest metal as it is."""
    for metal in range(low, high):
        square(CUTS[metal - 1], x, y, VIA)
        if metal > low or not bare:
            square(METALS[metal - 1], x, y, PAD)
        square(METALS[metal], x, y, PAD)


def label(metal, x, y, text):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, snap(x), snap(y)))


def place(cell, x, y, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, mirror, snap(x), snap(y))))


variants = {}


def device(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def boxes(cell, layer):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()), key=lambda box: (box.left, box.bottom))


def spread(groups):
    """Units of several groups in one line, each group's spaced evenly about the middle."""
    # Ties go to the first group left of the middle and to the last one right of it, so the line mirrors.
    slots = []
    for rank, (name, count) in enumerate(groups):
        for unit in range(count):
            position = (unit + 0.5) / count
            slots.append((position, rank if position < 0.5 else -rank, name, unit))
    return [(name, unit) for *_, name, unit in sorted(slots)]


# ---------------------------------------------------------------- channels
class Channel:
    """Metal2 tracks between two rows, one a net, reached by Metal1 stubs and Metal3 risers."""

    def __init__(self, name):
        self.name, self.pins, self.reach = name, [], {}

    def pin(self, net, x, anchor):
        self.pins.append((net, x, anchor))

    def nets(self):
        return {net for net, *_ in self.pins} | set(self.reach)

    def assign(self):
        self.spans = {}
        for net, x in [(net, x) for net, x, _ in self.pins] + list(self.reach.items()):
            left, right = self.spans.get(net, (x, x))
            self.spans[net] = (min(left, x), max(right, x))
        ends, self.track = [], {}
        for net in sorted(self.spans, key=lambda net: self.spans[net]):
            free = next((track for track, end in enumerate(ends) if end < self.spans[net][0] - 0.8), len(ends))
            ends[free:free + 1] = [self.spans[net][1]]
            self.track[net] = free
        self.height = 1.2 + max(len(ends) - 1, 0) * TRACK_PITCH

    def draw(self, bottom, rows):
        self.y = {net: bottom + 0.6 + track * TRACK_PITCH for net, track in self.track.items()}
        for net, (left, right) in self.spans.items():
            rect("Metal2", left - 0.25, self.y[net] - TRACK_WIDTH / 2, right + 0.25, self.y[net] + TRACK_WIDTH / 2)
        for net, x, (row, offset) in self.pins:
            start, end = rows[row] + offset, self.y[net]
            rect("Metal1", x - STUB_WIDTH / 2, start, x + STUB_WIDTH / 2, end + (0.2 if end > start else -0.2))
            square("Via1", x, end, VIA)


channels = {name: Channel(name) for name in ("array_bottom", "array_top", "nmos_gates", "drains", "pmos_gates")}
rail_stubs = []  # (x, row, offset, rail): Metal1 from a pin straight into a supply rail
risers = {}      # net: x of its Metal3 riser, and [(y, what it lands on)]


def riser(net, x, fixed=False):
    return risers.setdefault(net, {"x": snap(x), "fixed": fixed, "ends": []})


# ---------------------------------------------------------------- resistor rows
# (chain, units, first net, last net, side of the first head, unit)
RPPD_CHAINS = [
    ("rin",  RIN_UNITS,  "IN",   "X",     "top",    RPPD_UNIT),
    ("rdac", RDAC_UNITS, "DAC",  "X",     "bottom", RPPD_UNIT),
    ("ru",   RU_UNITS,   "GATE", "UPPER", "top",    RPPD_UNIT),
    ("rl",   RL_UNITS,   "GATE", "LOWER", "top",    RPPD_UNIT),
]
# Rz is RZ_PARALLEL single units side by side, each a chain of its own
RPPD_CHAINS[2:2] = [(f"rz{index}", RZ_UNITS, "X", "ZERO", "top", RPPD_UNIT) for index in range(RZ_PARALLEL)]
RHIGH_CHAINS = [
    ("rb",   RB_UNITS,   "IN",   "VMID", "top",    RB_UNIT),
    ("rbal", RBAL_UNITS, "BAL",  "X",    "top",    RBAL_UNIT),
    ("rf",   RF_UNITS,   "BAL",  "GATE", "top",    RBAL_UNIT),
    ("rx",   RX_UNITS,   "X",    "VSS",  "top",    RX_UNIT),
    ("rxr",  RX_UNITS,   "GATE", "VSS",  "top",    RX_UNIT),
]
chains = {name: (count, first, last, side) for name, count, first, last, side, _ in RPPD_CHAINS + RHIGH_CHAINS}


def heads(name, unit):
    """Nets on the top and the bottom head of one unit; a chain snakes from its start side."""
    if name == "dummy":
        return "VSS", "VSS"
    count, first, last, side = chains[name]
    start = first if unit == 0 else f"{name}{unit}"
    end = last if unit == count - 1 else f"{name}{unit + 1}"
    return (start, end) if (side == "top") == (unit % 2 == 0) else (end, start)


def resistor_row(kind, chain_list, dummies, left, pitch):
    """(cell, x, name, unit) of every column, dummies at both ends taking the unit beside them."""
    units = {name: device(kind, params) for name, *_, params in chain_list}
    order = spread([(name, count) for name, count, *_ in chain_list])
    cells = [units[name] for name, _ in order]
    order = [("dummy", 0)] * dummies + order + [("dummy", 0)] * dummies
    cells = [cells[0]] * dummies + cells + [cells[-1]] * dummies
    return [(cell, left + column * pitch, name, unit) for column, (cell, (name, unit)) in enumerate(zip(cells, order))]


def head_boxes(cell):
    return sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom)


rppd_columns = resistor_row("rppd", RPPD_CHAINS, RPPD_DUMMIES, 0.0, RPPD_PITCH)
head_bottom, head_top = head_boxes(rppd_columns[0][0])
array_right = len(rppd_columns) * RPPD_PITCH
rhigh_left = array_right + 2.0
# The rhigh units do not abut: at a shorter pitch a short unit's head lies beside its longer
# neighbour's salicide block, under the 0.2 um that Sal.d asks.
rhigh_columns = resistor_row("rhigh", RHIGH_CHAINS, RHIGH_DUMMIES, rhigh_left, RHIGH_PITCH)
rhigh_right = rhigh_columns[-1][1] + RHIGH_PITCH

# Every unit's top head lies level with the rppd heads, so a shorter unit reaches the lower channel by a longer stub.
resistors = []
for cell, x, name, unit in rppd_columns + rhigh_columns:
    bottom, top_head = head_boxes(cell)
    lift = head_top.top - top_head.top
    resistors.append((cell, x, lift))
    top_net, bottom_net = heads(name, unit)
    pin_x = x + top_head.center().x
    ends = [(top_net, head_top.top - 0.1, "array_top", "mos_vss"),
            (bottom_net, lift + bottom.bottom + 0.1, "array_bottom", "array_vss")]
    for net, offset, channel, rail in ends:
        if net == "VSS":
            rail_stubs.append((pin_x, "array", offset, rail))
        else:
            channels[channel].pin(net, pin_x, ("array", offset))

# ---------------------------------------------------------------- transistor rows
GROUPS = [("integrator", INTEGRATOR_UNITS, "X", "INT"), ("replica", REPLICA_UNITS, "GATE", "BAL"),
          ("reference", REFERENCE_UNITS, "VMID", "VMID"),
          ("first", FIRST_STAGE, "INT", "S1")]
group_nets = {name: (gate, drain) for name, _, gate, drain in GROUPS}
order = ["dummy"] * MOS_DUMMIES + [name for name, _ in spread([(name, count) for name, count, *_ in GROUPS])] + ["dummy"] * MOS_DUMMIES
small_left = len(order) * MOS_PITCH + 1.0
block_right = max(small_left + len(SMALL_NMOS) * SMALL_PITCH + 1.0, rhigh_right + 2.0)


def row(kind, unit, small, rail):
    """(cell, x, gate, drain, source) of each device in a row; a dummy has its gate and drain on the rail."""
    found = [(device(kind, unit), column * MOS_PITCH + 0.5, *group_nets.get(name, (None, None)), rail) for column, name in enumerate(order)]
    return found + [(device(kind, entry[0]), small_left + k * SMALL_PITCH, *entry[1:]) for k, entry in enumerate(small) if entry]


rows = {"nmos": row("nmos", NMOS_UNIT, SMALL_NMOS, "VSS"), "pmos": row("pmos", PMOS_UNIT, SMALL_PMOS, "VDD")}
row_rail = {"nmos": "mos_vss", "pmos": "mos_vdd"}
row_gates = {"nmos": "nmos_gates", "pmos": "pmos_gates"}


def outward(kind):
    return -1 if kind == "nmos" else 1


# Every source jogs 0.5 um out of its device's end, clear of the pad of a short gate. A source on a
# signal net takes a track of the gate channel from there.
for kind, devices in rows.items():
    side = outward(kind)
    for cell, x, gate, drain, source in devices:
        active, drain_strip = boxes(cell, "Activ")[0], boxes(cell, "Metal1")[-1]
        edge = active.bottom if side < 0 else active.top
        gate_x = x + boxes(cell, "GatPoly")[0].center().x
        source_end = (x + active.left - 0.5, kind, edge - side * 0.13)
        if source in RAILS:
            rail_stubs.append((*source_end, row_rail[kind]))
        else:
            channels[row_gates[kind]].pin(source, source_end[0], source_end[1:])
        if gate:
            channels[row_gates[kind]].pin(gate, gate_x, (kind, edge + side * 0.45))
            channels["drains"].pin(drain, x + drain_strip.center().x, (kind, (active.top if side < 0 else active.bottom) + side * 0.1))
        else:
            rail_stubs.append((gate_x, kind, edge + side * 0.45, row_rail[kind]))
            rail_stubs.append((x + drain_strip.center().x, kind, edge - side * 0.1, row_rail[kind]))

# ---------------------------------------------------------------- flip-flop and capacitors
library = db.Layout()
library.read(str(KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
flop = layout.create_cell("sg13g2_dfrbp_1")
flop.copy_tree(library.cell("sg13g2_dfrbp_1"))
FLOP_PINS = {"D": (0.4275, 1.48), "RESET_B": (2.4475, 1.7375), "CLK": (6.72, 1.68), "QB": (11.5325, 1.255), "BS": (13.3525, 2.625)}
flop_left = block_right - 16.5
for net, (x, _) in FLOP_PINS.items():
    riser(net, flop_left + x, fixed=True)

cd = device("cmim", {"w": f"{CD_SIDE}u", "l": f"{CD_SIDE}u"})
ci = device("cmim", {"w": f"{CI_SIDE}u", "l": f"{CI_SIDE}u"})
cd_left = 1.0
ci_left = cd_left + CD_SIDE + 4.0
riser("BAL", cd_left + CD_SIDE / 2)
riser("ZERO", ci_left + 6.0)
riser("INT", ci_left + CI_SIDE / 2)

# ---------------------------------------------------------------- riser columns
vss_left, vss_right = -2.5, block_right + 0.5
found_in = {}
for channel in channels.values():
    for net in channel.nets():
        found_in.setdefault(net, set()).add(channel.name)
for net, names in found_in.items():
    if net not in RAILS and net not in risers and len(names) > 1:
        xs = [x for channel in channels.values() for pin_net, x, _ in channel.pins if pin_net == net]
        riser(net, sum(xs) / len(xs))

taken = [spec["x"] for spec in risers.values() if spec["fixed"]] + [vss_left, vss_right]
for net, spec in sorted(risers.items(), key=lambda item: item[1]["x"]):
    if not spec["fixed"]:
        wanted = spec["x"]
        steps = (wanted + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1) for step in range(1000))
        spec["x"] = snap(next(x for x in steps if all(abs(x - other) >= RISER_SPACE for other in taken)))
        taken.append(spec["x"])
    for channel in channels.values():
        if net in channel.nets():
            channel.reach[net] = spec["x"]

# ---------------------------------------------------------------- vertical plan
for channel in channels.values():
    channel.assign()
nmos_height = max(boxes(cell, "Activ")[0].top for cell, *_ in rows["nmos"])
pmos_height = max(boxes(cell, "Activ")[0].top for cell, *_ in rows["pmos"])
y = {"array_vss": 0.0}
y["array_bottom"] = y["array_vss"] + RAIL_HEIGHT
y["array"]        = y["array_bottom"] + channels["array_bottom"].height - head_bottom.bottom
y["array_top"]    = y["array"] + head_top.top
y["mos_vss"]      = y["array_top"] + channels["array_top"].height
y["nmos_gates"]   = y["mos_vss"] + RAIL_HEIGHT
y["nmos"]         = y["nmos_gates"] + channels["nmos_gates"].height + 0.75
y["drains"]       = y["nmos"] + nmos_height
y["pmos"]         = y["drains"] + channels["drains"].height
y["pmos_gates"]   = y["pmos"] + pmos_height + 0.75
y["mos_vdd"]      = y["pmos_gates"] + channels["pmos_gates"].height
y["flop"]         = y["mos_vdd"] + RAIL_HEIGHT - 0.22 + 3.78
y["caps"]         = y["flop"] + 4.72
left_edge, right_edge = -4.0, block_right + 3.5

# ---------------------------------------------------------------- devices
for cell, x, lift in resistors:
    place(cell, x, y["array"] + lift)
for kind, devices in rows.items():
    for cell, x, *_ in devices:
        place(cell, x, y[kind])
# Flipped, so that the flip-flop's VDD rail lies along the top edge of the block's own.
place(flop, flop_left, y["flop"], mirror=True)
place(cd, cd_left, y["caps"])
place(ci, ci_left, y["caps"])

# ---------------------------------------------------------------- gate contacts and source jogs
for kind, devices in rows.items():
    side = outward(kind)
    for cell, x, *_ in devices:
        active, source = boxes(cell, "Activ")[0], boxes(cell, "Metal1")[0]
        gate_x = x + boxes(cell, "GatPoly")[0].center().x
        edge = y[kind] + (active.bottom if side < 0 else active.top)
        rect("GatPoly", gate_x - 0.15, edge + side * 0.18, gate_x + 0.15, edge + side * 0.6)
        square("Cont", gate_x, edge + side * 0.45, 0.16)
        rect("Metal1", gate_x - 0.13, edge + side * 0.32, gate_x + 0.13, edge + side * 0.58)
        rect("Metal1", x + active.left - 0.5 - STUB_WIDTH / 2, edge, x + source.right, edge - side * 0.26)

# ---------------------------------------------------------------- supply rails and taps
ptap, ntap = device("ptap1", {}), device("ntap1", {"w": "1u", "l": "1u"})
for rail in ("array_vss", "mos_vss", "mos_vdd"):
    rect("Metal1", left_edge, y[rail], right_edge, y[rail] + RAIL_HEIGHT)
    tap = ntap if rail == "mos_vdd" else ptap
    tap_box = boxes(tap, "Activ")[0]
    x = left_edge + 1.5
    while x < right_edge - 2.0:
        if rail != "mos_vdd" or not flop_left - 1.0 < x < flop_left + 15.0:
            place(tap, x - tap_box.center().x, y[rail] + RAIL_HEIGHT / 2 - tap_box.center().y)
        x += 6.0 if rail == "array_vss" else MOS_PITCH
rect("NWell", left_edge, y["pmos"] - 0.8, right_edge, y["mos_vdd"] + RAIL_HEIGHT + 0.3)
rect("Metal1", flop_left + 13.0, y["flop"] - 0.22, right_edge, y["flop"] + 0.22)
for x, start, offset, rail in rail_stubs:
    rect("Metal1", x - STUB_WIDTH / 2, y[start] + offset, x + STUB_WIDTH / 2, y[rail] + RAIL_HEIGHT / 2)

# ---------------------------------------------------------------- tracks
for name, channel in channels.items():
    channel.draw(y[name], y)

# ---------------------------------------------------------------- risers
# Flip-flop pins take a via without a Metal1 pad, which would touch the cell's own wiring.
for net, (x, pin_y) in FLOP_PINS.items():
    risers[net]["ends"].append((y["flop"] - pin_y, "pin"))
    if net in ("CLK", "RESET_B", "QB"):
        risers[net]["ends"].append((y["flop"] + 2.0, "label"))
for net, spec in risers.items():
    spec["ends"] += [(channel.y[net], "track") for channel in channels.values() if net in channel.reach]
tab_y = y["caps"] - 3.3
risers["BAL"]["ends"].append((tab_y, "plate"))
risers["ZERO"]["ends"].append((tab_y, "plate"))
risers["INT"]["ends"].append((y["caps"] + 4.0, "plate"))

for net, spec in risers.items():
    x = spec["x"]
    low, high = min(end for end, _ in spec["ends"]), max(end for end, _ in spec["ends"])
    rect("Metal3", x - RISER_WIDTH / 2, low - 0.25, x + RISER_WIDTH / 2, high + 0.25)
    for end, kind in spec["ends"]:
        if kind == "pin":
            stack(x, end, 1, 3, bare=True)
        elif kind == "track":
            square("Via2", x, end, VIA)
        elif kind == "plate":
            stack(x, end, 3, 5)

# ---------------------------------------------------------------- ground risers
rect("Metal3", vss_left - SUPPLY_WIDTH / 2, y["array_vss"], vss_left + SUPPLY_WIDTH / 2, y["caps"] + 4.5)
for rail in ("array_vss", "mos_vss"):
    stack(vss_left, y[rail] + RAIL_HEIGHT / 2, 1, 3)
stack(vss_left, y["caps"] + 4.0, 3, 5)
rect("Metal5", vss_left - 0.6, y["caps"] + 3.0, cd_left, y["caps"] + 5.0)
rect("Metal3", vss_right - SUPPLY_WIDTH / 2, y["mos_vss"], vss_right + SUPPLY_WIDTH / 2, y["flop"] + 0.3)
stack(vss_right, y["mos_vss"] + RAIL_HEIGHT / 2, 1, 3)
stack(vss_right, y["flop"], 1, 3)

# ---------------------------------------------------------------- top plates
# Each top plate reaches its riser through a TopMetal1 tab and a Metal5 island below the bottom plate.
for net in ("BAL", "ZERO"):
    x = risers[net]["x"]
    rect("Metal5", x - 0.6, tab_y - 0.5, x + 0.6, y["caps"] - 1.6)
    square("TopVia1", x, y["caps"] - 2.2, 0.42)
    rect("TopMetal1", x - 1.0, y["caps"] - 2.9, x + 1.0, y["caps"] + 1.0)

# ---------------------------------------------------------------- labels
label("Metal1", left_edge + 0.5, y["array_vss"] + RAIL_HEIGHT / 2, "VSS")
label("Metal1", left_edge + 0.5, y["mos_vdd"] + RAIL_HEIGHT / 2, "VDD")
for net in ("CLK", "RESET_B", "QB"):
    label("Metal3", risers[net]["x"], y["flop"] + 2.0, net)
label("Metal3", risers["BS"]["x"], y["flop"] - FLOP_PINS["BS"][1], "BS")
label("Metal3", risers["INT"]["x"], channels["drains"].y["INT"], "INT")
label("Metal3", risers["VMID"]["x"], channels["nmos_gates"].y["VMID"], "VMID")
label("Metal3", risers["BAL"]["x"], channels["drains"].y["BAL"], "BAL")
label("Metal2", channels["array_top"].spans["IN"][0], channels["array_top"].y["IN"], "IN")
label("Metal2", channels["pmos_gates"].spans["VDDO"][0], channels["pmos_gates"].y["VDDO"], "VDDO")
label("Metal3", risers["RUN"]["x"], channels["nmos_gates"].y["RUN"], "RUN")
label("Metal3", risers["FB"]["x"], channels["nmos_gates"].y["FB"], "FB")
label("Metal3", risers["FBP"]["x"], channels["nmos_gates"].y["FBP"], "FBP")
label("Metal3", risers["X"]["x"], channels["nmos_gates"].y["X"], "xint/x")

# ---------------------------------------------------------------- output
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(str(OUTPUT), options)
size = top.dbbox()
print(f"{OUTPUT}: {size.width():.2f} x {size.height():.2f} um")
