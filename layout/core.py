"""Charge-domain core layout"""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_cap_array as array  # noqa: E402
from banks import BANKS, NETS  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "core.gds"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5), "met5": (72, 5)}

# Unit grid: 2 x 2 um capm at a 4 um pitch, the met3 plate 0.14 um around it and 0.52 um below,
# where the via2 of the plate sits clear of the capm.
PITCH = 4.0
PLATE = (-0.14, -0.52, 2.14, 2.14)
TRACK_PITCH = 0.4
FIRST_TRACK = -0.25
X0, Y0 = 49.0, 4.0

# Switch area: global lines, kit-cell column, nfet column, the nwell band of the pfets, bank buses
GLOBALS = ("VSS", "VDD", "VREF", "VIN", "PH1", "ph1_bar", "ph1_buf", "ph2_bar", "ph2_buf", "hys_bar", "PH2")
CELL_X = 8.6
PTAP_X = 17.3
NFET_X = 18.5
NWELL_BAND = (30.6, 38.0)
PFET_X = 31.6
NTAP_X = 37.6
BUS_X = 39.7
BUS_NETS = ("VSS",) + tuple(net for _, net, _ in BANKS)
SLICE = 8.0
CHANNEL = 3.3
BANK_LINE = 6.81

# Hold-latch nets that cross from the offset slice to the rail slice: riser x, rail track, offset track
LATCH_RISERS = {"rail_hold": (15.0, 2, 0), "ph1_late_bar": (15.5, 4, 4), "rail_hold_bar": (16.0, 5, 7)}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.kit = None

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, name, x, y):
        self.top.shapes(self.text[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    # Cuts with their landing pads
    def mcon(self, x, y):
        self.centred("mcon", x, y, 0.17, 0.17)
        self.centred("met1", x, y, 0.26, 0.34)

    def via1(self, x, y):
        """Via1 between a horizontal met1 track and a vertical met2 line, both on a 0.4 um pitch."""
        self.centred("via1", x, y, 0.15, 0.15)
        self.centred("met1", x, y, 0.32, 0.26)
        self.centred("met2", x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.2, 0.2)
        self.centred("met2", x, y, 0.37, 0.37)
        self.centred("met3", x, y, 0.5, 0.5)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.2, 0.2)
        self.centred("met3", x, y, 0.5, 0.5)
        self.centred("met4", x, y, 0.5, 0.5)

    def via4(self, x, y):
        self.centred("via4", x, y, 0.8, 0.8)
        self.centred("met4", x, y, 1.18, 1.18)
        self.centred("met5", x, y, 1.6, 1.6)

    def stub(self, x, y1, y2):
        """A met2 riser from a via1 at y1 to a via1 at y2."""
        self.via1(x, y1)
        self.via1(x, y2)
        self.box("met2", x - 0.13, min(y1, y2) - 0.16, x + 0.13, max(y1, y2) + 0.16)

    def kit_cell(self, name, x, y):
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(str(KIT_CELLS))
        full = f"sky130_fd_sc_hd__{name}"
        cell = self.layout.cell(full)
        if cell is None:
            cell = self.layout.create_cell(full)
            cell.copy_tree(self.kit.cell(full))
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell


# Unit capacitors

def unit(drawing, x, y, track, dummy):
    """One 2 x 2 um MIM unit with its lower-left capm corner at (x, y), tapped onto a row track."""
    drawing.box("capm", x, y, x + 2, y + 2)
    drawing.box("met3", x + PLATE[0], y + PLATE[1], x + PLATE[2], y + PLATE[3])
    for dx in (0.5, 1.3):
        for dy in (0.5, 1.3):
            drawing.box("via3", x + dx, y + dy, x + dx + 0.2, y + dy + 0.2)

    # Drop the bottom plate to its row track
    track_y = y + FIRST_TRACK + TRACK_PITCH * track
    drawing.box("via2", x + 0.2, y - 0.35, x + 0.4, y - 0.15)
    drawing.box("met2", x + 0.115, y - 0.435, x + 0.93, y - 0.065)
    drawing.box("met2", x + 0.67, min(y - 0.435, track_y - 0.16), x + 0.93, max(y - 0.065, track_y + 0.16))
    drawing.box("via1", x + 0.725, track_y - 0.075, x + 0.875, track_y + 0.075)

    # Tie a dummy's capm to its own plate
    if dummy:
        drawing.box("via3", x + 1.5, y - 0.43, x + 1.7, y - 0.23)
        drawing.box("met4", x + PLATE[0], y + PLATE[1], x + PLATE[2], y + PLATE[3])


def draw_array(drawing):
    plan = array.floor_plan()
    grid = array.unit_grid(plan)
    rows, columns = array.ROWS + 2 * array.RING, array.COLUMNS + 2 * array.RING
    order = {net: index for index, net in enumerate(BUS_NETS)}
    if array.crowded_rows(grid):
        raise SystemExit("layout: a row needs more tracks than fit under its plates")
    tracks = {row: array.row_nets(grid, row) for row in range(rows)}
    reaches = {}

    # Place every unit and note how far each row track must run
    for (row, column), (bank, _, _, bottom) in grid.items():
        nets = tracks[row]
        x, y = X0 + PITCH * column, Y0 + PITCH * row
        unit(drawing, x, y, nets.index(bottom), bank == "dummy")
        key = (row, nets.index(bottom), bottom)
        reaches[key] = max(reaches.get(key, x), x)

    # Run each row track from its bus to its last unit
    for (row, track, net), last in reaches.items():
        y = Y0 + PITCH * row + FIRST_TRACK + TRACK_PITCH * track
        bus = BUS_X + 0.8 * order[net]
        drawing.box("met1", bus - 0.2, y - 0.13, last + 1.0, y + 0.13)
        drawing.via1(bus, y)

    # Bank buses beside the array
    for index, net in enumerate(BUS_NETS):
        x = BUS_X + 0.8 * index
        low, high = (Y0 - 0.5, Y0 + PITCH * (rows - 1) + 2.0) if net == "VSS" else (Y0 + PITCH - 0.5, Y0 + PITCH * (rows - 2) + 2.0)
        drawing.box("met2", x - 0.2, low, x + 0.2, high)
        drawing.label("met2", net, x, low + 1.0)

    # Column straps on met4, TOP leaving at the top and REFP at the bottom through met5
    first, last = Y0 + PITCH, Y0 + PITCH * (rows - 2)
    for column in range(1, columns - 1):
        x = X0 + PITCH * column
        if array.plate(column - 1) == "TOP":
            drawing.box("met4", x + PLATE[0], first + PLATE[1], x + PLATE[2], last + 3.18)
            drawing.via4(x + 1.0, last + 2.59)
            drawing.box("met5", x + 0.2, last + 1.88, x + 1.8, TOP_BUS[1])
        else:
            drawing.box("met4", x + PLATE[0], first - 1.56, x + PLATE[2], last + PLATE[3])
            drawing.via4(x + 1.0, first - 0.97)
            drawing.box("met5", x + 0.2, REFP_BUS[0], x + 1.8, first - 0.26)
    right = X0 + PITCH * (columns - 2) + 1.8
    drawing.box("met5", RESET_X, TOP_BUS[0], right, TOP_BUS[1])
    drawing.box("met5", RESET_X, REFP_BUS[0], right, REFP_BUS[1])
    drawing.label("met5", "TOP", right - 1.0, sum(TOP_BUS) / 2)
    drawing.label("met5", "REFP", right - 1.0, sum(REFP_BUS) / 2)
    return plan


# Own MOSFETs

def mosfet(drawing, kind, x, y, width, length, fingers, flavour=""):
    """Draw a multi-finger MOSFET with its diffusion from (x, y); return the gate, source and drain tap points."""
    pitch = 0.28 + length
    contacts = [x + 0.145 + pitch * index for index in range(fingers + 1)]
    right = contacts[-1] + 0.145
    top = y + width
    drawing.box("diff", x, y, right, top)
    drawing.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if flavour == "lvt":
        drawing.box("lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)

    # Gate fingers joined by a poly bar above the diffusion, contacted at its left end
    for index in range(fingers):
        left = contacts[index] + 0.14
        drawing.box("poly", left, y - 0.13, left + length, top + 0.53)
    drawing.box("poly", x - 0.58, top + 0.2, contacts[-1] - 0.14, top + 0.53)
    gate = (x - 0.415, top + 0.365)
    drawing.centred("licon", *gate, 0.17, 0.17)
    drawing.centred("npc", *gate, 0.37, 0.37)
    drawing.centred("li", *gate, 0.17, 0.34)
    drawing.mcon(*gate)

    # Contact every source and drain column
    count = max(1, int((width - 0.29) / 0.34) + 1)
    span = 0.17 * count + 0.17 * (count - 1)
    bottom = y + (width - span) / 2
    li_low, li_high = bottom - 0.085, bottom + span + 0.085
    mcons = max(1, int((li_high - li_low - 0.17) / 0.36) + 1)
    mcon_span = 0.17 * mcons + 0.19 * (mcons - 1)
    mcon_low = (li_low + li_high - mcon_span) / 2
    for index, cx in enumerate(contacts):
        for k in range(count):
            drawing.box("licon", cx - 0.085, bottom + 0.34 * k, cx + 0.085, bottom + 0.34 * k + 0.17)
        drawing.box("li", cx - 0.085, li_low, cx + 0.085, li_high)
        for k in range(mcons):
            drawing.box("mcon", cx - 0.085, mcon_low + 0.36 * k, cx + 0.085, mcon_low + 0.36 * k + 0.17)
        strip_low, strip_high = mcon_low - 0.06, mcon_low + mcon_span + 0.06
        if index % 2 == 0:
            drawing.box("met1", cx - 0.115, y - 0.6, cx + 0.115, strip_high)
        else:
            drawing.box("met1", cx - 0.115, strip_low, cx + 0.115, top + 1.0)

    # Source bar below, drain bar above
    source = (right + 0.4, y - 0.45)
    drawing.box("met1", x + 0.03, y - 0.6, source[0] + 0.13, y - 0.3)
    drains = contacts[1::2]
    drawing.box("met1", drains[0] - 0.115, top + 0.7, drains[-1] + 0.115, top + 1.0)
    drain = (drains[0], top + 0.85)
    return {"gate": gate, "source": source, "drain": drain, "right": source[0] + 0.13, "bottom": y - 0.6}


# Switch slices

def track_y(base, index):
    return base + CHANNEL + TRACK_PITCH * index


def global_x(net):
    return 0.3 + 0.8 * GLOBALS.index(net)


def channel(drawing, base, index, net, right, left=None):
    """A met1 track of the slice channel, tied to its global line when it has one."""
    y = track_y(base, index)
    if left is None:
        left = global_x(net) - 0.2
        drawing.via1(global_x(net), y)
    drawing.box("met1", left, y - 0.13, right, y + 0.13)
    return y


def rails(drawing, base, power_right, ground_right):
    drawing.box("met1", global_x("VSS") - 0.2, base - 0.24, ground_right, base + 0.24)
    drawing.via1(global_x("VSS"), base)
    if power_right is not None:
        drawing.box("met1", global_x("VDD") - 0.2, base + 2.48, power_right, base + 2.96)
        drawing.via1(global_x("VDD"), base + 2.72)


def cell_row(drawing, base, names):
    """A row of kit cells between two tap cells; return each cell's origin."""
    x = CELL_X
    drawing.kit_cell("tapvpwrvgnd_1", x, base)
    x += 0.46
    origins = []
    for name in names:
        drawing.kit_cell(name, x, base)
        origins.append(x)
        x += WIDTHS.get(name, 1.38)
    drawing.kit_cell("tapvpwrvgnd_1", x, base)
    return origins, x + 0.46


# Pin taps of the kit cells (cell coordinates): input A, input B, output Y
# The nor2_1 output is tapped on its lower leg, because its upper leg shares the B input's column.
PINS = {
    "nand2_1": {"A": (1.1, 1.2), "B": (0.265, 1.19), "Y": (0.68, 2.1)},
    "nor2_1": {"A": (1.12, 1.2), "B": (0.26, 1.2), "Y": (0.68, 0.6)},
    "nor2_2": {"A": (0.3, 1.175), "B": (1.1, 1.175), "Y": (1.54, 1.9)},
    "inv_1": {"A": (0.485, 1.195), "Y": (0.9, 2.1)},
    "inv_2": {"A": (0.27, 1.2), "Y": (0.69, 2.1)},
}
WIDTHS = {"nor2_2": 2.3}


def pin(drawing, name, origin, base, which, y_to):
    x, y = PINS[name][which]
    drawing.mcon(origin + x, base + y)
    drawing.stub(origin + x, base + y, y_to)
    return origin + x


def device(drawing, kind, x, base, width, length, fingers, flavour=""):
    return mosfet(drawing, kind, x, base + 1.0, width, length, fingers, flavour)


def bank_slice(drawing, base, bus_net, select, sizes, port):
    """Select logic and the three switches of one switched bank."""
    width, fingers = sizes
    origins, cells_right = cell_row(drawing, base, ("nand2_1", "nand2_1", "inv_1"))
    low_nand, ref_nand, ref_inv = origins

    # Switches: bank to VSS, and a transmission gate to VREF
    low = device(drawing, "n", NFET_X, base, width, 0.15, fingers)
    ref_n = device(drawing, "n", low["right"] + 1.2 + 0.545, base, width, 0.15, fingers)
    ref_p = device(drawing, "p", PFET_X, base, width, 0.15, fingers)
    rails(drawing, base, cells_right, low["right"])
    drawing.box("met1", NFET_X + 0.03, base, NFET_X + 0.26, low["bottom"] + 0.1)

    # Channel tracks and their taps
    ends = {"ph1_bar": 0, "ph2_buf": 1, "select": 2, "low": 3, "ref_bar": 4, "ref": 5, "VREF": 6}
    y = {net: track_y(base, index) for net, index in ends.items()}
    xs = {
        "ph1_bar": [pin(drawing, "nand2_1", low_nand, base, "A", y["ph1_bar"])],
        "ph2_buf": [pin(drawing, "nand2_1", ref_nand, base, "A", y["ph2_buf"])],
        "select": [pin(drawing, "nand2_1", low_nand, base, "B", y["select"]), pin(drawing, "nand2_1", ref_nand, base, "B", y["select"])],
        "low": [pin(drawing, "nand2_1", low_nand, base, "Y", y["low"])],
        "ref_bar": [pin(drawing, "nand2_1", ref_nand, base, "Y", y["ref_bar"]), pin(drawing, "inv_1", ref_inv, base, "A", y["ref_bar"])],
        "ref": [pin(drawing, "inv_1", ref_inv, base, "Y", y["ref"])],
    }
    for net, switch in (("low", low), ("ref", ref_n), ("ref_bar", ref_p)):
        drawing.stub(switch["gate"][0], switch["gate"][1], y[net])
        xs[net].append(switch["gate"][0])
    xs["VREF"] = []
    for switch in (ref_n, ref_p):
        drawing.stub(switch["source"][0], switch["source"][1], y["VREF"])
        xs["VREF"].append(switch["source"][0])
    for net in ("ph1_bar", "ph2_buf", "VREF"):
        channel(drawing, base, ends[net], net, max(xs[net]) + 0.2)
    for net in ("low", "ref_bar", "ref"):
        channel(drawing, base, ends[net], net, max(xs[net]) + 0.2, min(xs[net]) - 0.2)
    if port:
        channel(drawing, base, 2, None, max(xs["select"]) + 0.2, left=0.0)
        drawing.label("met1", port, 0.2, y["select"])
    else:
        channel(drawing, base, 2, select, max(xs["select"]) + 0.2)

    bank_line(drawing, base, bus_net, (low, ref_n, ref_p))


def local_track(drawing, base, index, xs):
    """A met1 track of the slice channel between its own taps only."""
    y = track_y(base, index)
    drawing.box("met1", min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)


def bank_line(drawing, base, bus_net, switches):
    y = base + BANK_LINE
    for switch in switches:
        drawing.stub(switch["drain"][0], switch["drain"][1], y)
    start = min(switch["drain"][0] for switch in switches) - 0.2
    bus = BUS_X + 0.8 * BUS_NETS.index(bus_net)
    drawing.box("met1", start, y - 0.2, bus + 0.2, y + 0.2)
    drawing.via1(bus, y)


def rail_slice(drawing, base):
    """Rail transmission gate on low-threshold devices, the rail bank's switch to VSS, and the gates that drive them."""
    origins, cells_right = cell_row(drawing, base, ("nor2_1", "nor2_1", "inv_1"))
    hold_reset, sample, sample_bar = origins
    gate_n = device(drawing, "n", NFET_X, base, 0.84, 0.15, 1, "lvt")
    low = device(drawing, "n", gate_n["right"] + 1.2 + 0.545, base, 0.9, 0.15, 7)
    gate_p = device(drawing, "p", PFET_X, base, 0.84, 0.35, 1, "lvt")
    rails(drawing, base, cells_right, low["right"])
    drawing.box("met1", low["source"][0] - 0.13, base, low["source"][0] + 0.13, low["bottom"] + 0.1)

    # Tap the latch reset and sample gates onto their tracks
    tracks = {"rail_sample_bar": 1, "rail_sample": 3}
    tracks.update({net: rail for net, (_, rail, _) in LATCH_RISERS.items()})
    y = {net: track_y(base, index) for net, index in tracks.items()}
    xs = {
        "rail_sample_bar": [pin(drawing, "inv_1", sample_bar, base, "Y", y["rail_sample_bar"])],
        "rail_hold": [pin(drawing, "nor2_1", hold_reset, base, "B", y["rail_hold"]), pin(drawing, "nor2_1", sample, base, "B", y["rail_hold"])],
        "rail_sample": [pin(drawing, "nor2_1", sample, base, "Y", y["rail_sample"]), pin(drawing, "inv_1", sample_bar, base, "A", y["rail_sample"])],
        "ph1_late_bar": [pin(drawing, "nor2_1", sample, base, "A", y["ph1_late_bar"])],
        "rail_hold_bar": [pin(drawing, "nor2_1", hold_reset, base, "Y", y["rail_hold_bar"])],
    }
    for net, switch in (("rail_sample_bar", gate_p), ("rail_hold", low), ("rail_sample", gate_n)):
        drawing.stub(switch["gate"][0], switch["gate"][1], y[net])
        xs[net].append(switch["gate"][0])
    for net in LATCH_RISERS:
        xs[net].append(LATCH_RISERS[net][0])
    for net, index in tracks.items():
        local_track(drawing, base, index, xs[net])

    # Bring PH2 from its global line to the latch reset
    channel(drawing, base, 6, "PH2", pin(drawing, "nor2_1", hold_reset, base, "A", track_y(base, 6)) + 0.2)

    # Run VIN on the lowest track, so that the switching gate lines lie farther from the REFP bus below
    y = channel(drawing, base, 0, "VIN", gate_p["source"][0] + 0.2)
    for switch in (gate_n, gate_p):
        drawing.stub(switch["source"][0], switch["source"][1], y)
    bank_line(drawing, base, "BRAIL", (gate_n, low, gate_p))


def offset_slice(drawing, base):
    """Offset bank switches, and the delay and set gate of the rail bank's hold latch."""
    origins, cells_right = cell_row(drawing, base, ("inv_1", "inv_1", "nor2_2"))
    late_bar, late, hold_set = origins
    low = device(drawing, "n", NFET_X, base, 0.82, 0.15, 10)
    ref_n = device(drawing, "n", low["right"] + 1.2 + 0.545, base, 0.82, 0.15, 10)
    ref_p = device(drawing, "p", PFET_X, base, 0.82, 0.15, 10)
    rails(drawing, base, cells_right, low["right"])
    drawing.box("met1", low["source"][0] - 0.13, base, low["source"][0] + 0.13, low["bottom"] + 0.1)
    for index, net, switch in ((2, "ph1_buf", low), (1, "ph2_buf", ref_n), (3, "ph2_bar", ref_p)):
        y = channel(drawing, base, index, net, switch["gate"][0] + 0.2)
        drawing.stub(switch["gate"][0], switch["gate"][1], y)
    y = channel(drawing, base, 6, "VREF", ref_p["source"][0] + 0.2)
    for switch in (ref_n, ref_p):
        drawing.stub(switch["source"][0], switch["source"][1], y)
    bank_line(drawing, base, "BOFF", (low, ref_n, ref_p))

    # Delay PH1 by two gates and set the latch, on the tracks left free by the switches
    pin(drawing, "inv_1", late_bar, base, "A", track_y(base, 2))
    tracks = {"ph1_late": 5}
    tracks.update({net: offset for net, (_, _, offset) in LATCH_RISERS.items()})
    y = {net: track_y(base, index) for net, index in tracks.items()}
    xs = {
        "ph1_late_bar": [pin(drawing, "inv_1", late_bar, base, "Y", y["ph1_late_bar"]), pin(drawing, "inv_1", late, base, "A", y["ph1_late_bar"])],
        "ph1_late": [pin(drawing, "inv_1", late, base, "Y", y["ph1_late"]), pin(drawing, "nor2_2", hold_set, base, "A", y["ph1_late"])],
        "rail_hold_bar": [pin(drawing, "nor2_2", hold_set, base, "B", y["rail_hold_bar"])],
        "rail_hold": [pin(drawing, "nor2_2", hold_set, base, "Y", y["rail_hold"])],
    }
    for net in LATCH_RISERS:
        xs[net].append(LATCH_RISERS[net][0])
    for net, index in tracks.items():
        local_track(drawing, base, index, xs[net])


def reset_slice(drawing, base):
    """Top or reference plate reset to VREF on PH1, with the drain stacked up to the plate's met5 bus."""
    switch = device(drawing, "n", RESET_X + 0.6, base, 0.84, 0.15, 1)
    y = channel(drawing, base, 2, "PH1", switch["gate"][0] + 0.2)
    drawing.stub(switch["gate"][0], switch["gate"][1], y)
    y = channel(drawing, base, 6, "VREF", switch["source"][0] + 0.2)
    drawing.stub(switch["source"][0], switch["source"][1], y)
    x, y = switch["drain"]
    drawing.via1(x, y)
    drawing.via2(x, y)
    drawing.via3(x, y)
    drawing.via4(x, y)


def buffer_slice(drawing, base):
    """Phase and hysteresis buffers; their outputs feed the global lines."""
    origins, cells_right = cell_row(drawing, base, ("inv_2", "inv_2", "inv_2", "inv_2", "inv_1"))
    chain = (("PH1", "ph1_bar"), ("ph1_bar", "ph1_buf"), ("PH2", "ph2_bar"), ("ph2_bar", "ph2_buf"), ("HYS", "hys_bar"))
    tracks = {"PH1": 0, "ph1_bar": 1, "ph1_buf": 2, "PH2": 3, "ph2_bar": 4, "ph2_buf": 5, "HYS": 6, "hys_bar": 7}
    reach = {}
    for origin, name, (source, target) in zip(origins, ("inv_2",) * 4 + ("inv_1",), chain):
        for which, net in (("A", source), ("Y", target)):
            x = pin(drawing, name, origin, base, which, track_y(base, tracks[net]))
            reach[net] = max(reach.get(net, x), x)
    for net, index in tracks.items():
        if net in GLOBALS:
            channel(drawing, base, index, net, reach[net] + 0.2)
        else:
            channel(drawing, base, index, None, reach[net] + 0.2, left=0.0)
            drawing.label("met1", net, 0.2, track_y(base, index))

    # Tie the nwell band's tap to this row's VPWR rail
    rails(drawing, base, NTAP_X + 0.3, cells_right)


# Floor plan of the switch area, bottom to top
# The plate buses run on met5 level with the drains of the two reset switches, REFP below the array and TOP above.
RESET_X = NFET_X
TOP_RESET = Y0 + 88
TOP_BUS = (TOP_RESET + 1.89, TOP_RESET + 3.49)
REFP_BUS = (Y0 - 4 + 1.89, Y0 - 4 + 3.49)
BANK_SIZES = {
    "hysteresis": (0.42, 1), "bit0": (0.42, 1), "bit1": (0.42, 1), "bit2": (0.42, 1),
    "bit3": (0.8, 1), "bit4": (0.8, 2), "bit5": (0.8, 4),
}


def draw_switches(drawing):
    base = Y0 - 4
    reset_slice(drawing, base)
    ground_line(drawing, base)
    rail_slice(drawing, base + SLICE)
    offset_slice(drawing, base + 2 * SLICE)
    for x, rail, offset in LATCH_RISERS.values():
        drawing.stub(x, track_y(base + SLICE, rail), track_y(base + 2 * SLICE, offset))
    slot = 3
    for name, net, _ in BANKS:
        if name in BANK_SIZES:
            port = None if name == "hysteresis" else f"CODE{name[3:]}"
            bank_slice(drawing, base + slot * SLICE, net, "hys_bar", BANK_SIZES[name], port)
            slot += 1
    buffer_slice(drawing, base + slot * SLICE)
    ground_line(drawing, base + slot * SLICE)
    reset_slice(drawing, TOP_RESET)

    # Global lines, and the nwell band of the pfets with its tap
    low, high = base - 0.5, TOP_RESET + 6.5
    for net in GLOBALS:
        x = global_x(net)
        drawing.box("met2", x - 0.2, low, x + 0.2, high)
        if net.isupper():
            drawing.label("met2", net, x, low + 0.5)
    drawing.box("nwell", NWELL_BAND[0], base + SLICE, NWELL_BAND[1], base + (slot + 1) * SLICE - 4.3)
    tap_strip(drawing, NTAP_X, base + SLICE + 0.6, base + (slot + 1) * SLICE - 4.7, "nsdm")
    drawing.mcon(NTAP_X, base + slot * SLICE + 2.72)

    # Substrate tap beside the nfets, tied to every VGND rail that crosses it
    tap_strip(drawing, PTAP_X, base + 0.3, TOP_RESET + 6.0, "psdm")
    for slice_base in range(1, slot + 1):
        drawing.mcon(PTAP_X, base + slice_base * SLICE)


def tap_strip(drawing, x, low, high, implant):
    """A vertical tap diffusion with a contacted li strip along it."""
    drawing.box("tap", x - 0.145, low, x + 0.145, high)
    drawing.box(implant, x - 0.27, low - 0.125, x + 0.27, high + 0.125)
    count = int((high - low - 0.24 - 0.17) / 0.34) + 1
    for k in range(count):
        drawing.box("licon", x - 0.085, low + 0.12 + 0.34 * k, x + 0.085, low + 0.29 + 0.34 * k)
    drawing.box("li", x - 0.085, low + 0.04, x + 0.085, low + 0.37 + 0.34 * (count - 1))


def ground_line(drawing, base):
    """Tie the VSS global line to the VSS bus of the array through a row gap."""
    y = base + BANK_LINE
    drawing.box("met1", global_x("VSS") - 0.2, y - 0.2, BUS_X + 0.2, y + 0.2)
    drawing.via1(global_x("VSS"), y)
    drawing.via1(BUS_X, y)


def main():
    print("layout: drawing the core")
    drawing = Drawing()
    plan = draw_array(drawing)
    draw_switches(drawing)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    units = sum(1 for _ in drawing.top.shapes(drawing.index["capm"]).each())
    print(f"layout: wrote {OUTPUT.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um, {units} units, {len(plan)} active")
    return 0


if __name__ == "__main__":
    sys.exit(main())
