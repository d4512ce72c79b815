"""Draws the core (vg, cmem, outmirror, latch) from its SPICE files and writes build/gds/core.gds."""

import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
BLOCKS = ("vg", "cmem", "outmirror", "latch")

# Coordinates are integer nanometres on the 5 nm grid.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvi": (75, 20), "lvid": (81, 60),
}
LABEL = (68, 5)

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", ""),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvt"),
    "sky130_fd_pr__nfet_03v3_nvt": ("n", "nvt"),
    "sky130_fd_pr__pfet_01v8": ("p", ""),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "lvt"),
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RES_MODEL = "sky130_fd_pr__res_high_po"
RAIL = {"n": "vss", "p": "vdd", "r": "vss"}

# Rows from the bottom up: blocks (the first is the default for a bare name), kind, order, mirrored.
# A tuple is a matched pair, "A+B" a series stack on one diffusion, and "dummy" a copy of its
# neighbour with every terminal on the row's rail. A mirrored row turns its sources and drains up,
# so that it shares one channel with the row above, which keeps m, od and r short. The bias-line filters'
# resistors lie under the capacitor row, so that the held gate keeps a single channel to XM1.
ROWS = [
    ("cmem vg", "n", ["XRJ", "vg.XRP", "vg.XRN"], True),
    ("cmem vg", "n", ["XCS", "XCJ", "vg.XCP", "vg.XCN"], True),
    ("cmem vg", "n", ["XM1", ("XS1", "XD1"), "XMC", "XK4", ("vg.XC1", "vg.XC2"), ("vg.XN1", "vg.XN2"), "XK2", "XK3",
                      "XB1", "XB6", "XB8", ("vg.XNBC", "vg.XNAC"), ("vg.XNB", "vg.XNA"), "vg.XB0", "vg.XB1",
                      "vg.XB4", "vg.XB6"], True),
    ("cmem vg", "p", ["XJC", "XJ1", "XJ2", "XJ3", "XJ4", "XJ5", "XJ6", "XJ7", "XJ8", "XJ9", "XJ10", "XK1", "XB2",
                      "XB5", "XB7", ("vg.XPA", "vg.XPB"), "vg.XS1", "vg.XS2", "vg.XS3", "vg.XS4", "vg.XS5", "vg.XB2",
                      "vg.XB3", "vg.XB5"], False),
    # output units I R D D R I, with the diode pair in the middle, which keeps its inner node short
    ("outmirror", "n", ["XMIVN", "XMBN", "XMRDN", "dummy", "XMI1", "XKI1", "XMR1", "XKR1", "XMD1", "XKD1",
                        "XKD2", "XMD2", "XKR2", "XMR2", "XKI2", "XMI2", "dummy"], True),
    # standing current I R B B S S B B R I, with od's pair in the middle
    ("outmirror", "p", ["XMIVP", "XMSII", "XMSIO", "XMRDP", "dummy", "XMSI1", "XMSR1", "XMB1", "XMB2", "XMS1",
                        "XMS2", "XMB3", "XMB4", "XMSR2", "XMSI2", "dummy", "XMCD", "XMCC",
                        "XRD1", "XRR1", "XRI1", "XRI2", "XRR2", "XRD2"], False),
    ("latch", "n", ["XMIN", "XMT", ("XMN1", "XMN2"), ("XMI1", "XMI2"), "XMV1N", "XMV2N", "XMA3", "XMA4",
                    "XMB3", "XMB4", ("XDNR1", "XDNR2"), "XCR", "XCRP"], True),
    ("latch", "p", ["XMIP", ("XMP1", "XMP2"), "XMPO1", "XMPO2", "XMPX1", "XMPX2", "XMV1P", "XMV2P",
                    "XMA1", "XMA2", "XMB1", "XMB2", ("XMSR", "XMSP"), ("XDPS1", "XDPS2"), "XDPC", "XDTRIM"], False),
    # threshold mirror T C T C T C C T C T C T
    ("outmirror", "p", ["dummy", "XMT1A+XMT1B", "XMC1A+XMC1B", "XMT2A+XMT2B", "XMC2A+XMC2B",
                        "XMT3A+XMT3B", "XMC3A+XMC3B", "XMC4A+XMC4B", "XMT4A+XMT4B", "XMC5A+XMC5B",
                        "XMT5A+XMT5B", "XMC6A+XMC6B", "XMT6A+XMT6B", "dummy"], False),
]

# Wiring on m and od slows the read by about 1 nA a fF at tt, so these nodes get the tracks nearest their rows.
CRITICAL = ["cmem.vg", "m", "outmirror.od", "r", "latch.rp", "x", "latch.o1", "latch.o2"]

# A held or deciding net keeps an empty track between itself and any net outside its group wherever their
# tracks run side by side, and as much space where two tracks meet end to end on one level. The two nets
# of a group may sit side by side, because their coupling is the same both ways. Next to each other, m
# moved the held gate by 0.6 mV in the read, and one side of the latch saw the strobe and rp.
GUARDED = [{"m", "outmirror.od"}, {"r", "latch.rp"}, {"latch.o1", "latch.o2"}, {"latch.x1", "latch.x2"},
           {"cmem.vg"}]

# A met4 joint of one of these nets keeps 1 um from the other's stubs. The held gate's joint had run
# beside m's stub at the switch.
HELD_APART = [{"m", "cmem.vg"}]

# r and od meet in the channel between the outmirror rows, where side by side they shared 3.4 fF and
# cost 11 nA of read error. Tracks of the two sets keep this much metal-to-metal space wherever they
# overlap, and the first set's tracks also keep it from the second set's devices in the rows either side.
CLEAR_OF = [({"r", "latch.rp"}, {"m", "outmirror.od"}, 4000)]

# The memory switch has m and the held gate on its two columns. At the minimum pitch their strips and
# stubs put 0.8 fF between them, which moved the held current by about 35 nA as m rose to the read level.
SPREAD = {("cmem", "XS1"): 400}

FINGER_MAX = 5000
TALL_LENGTH = 15000
SEGMENT_MAX = 25000
ITEM_GAP = 800
TAP_EVERY = 12000
WELL_GAP = 2000
CLEARANCE = 500
MIM_CLEARANCE = 1300
TRACK_PITCH = 700
TRACK_WIDTH = 400
STUB_WIDTH = 280
SLACK = 2 * TRACK_PITCH


def snap(value):
    return 5 * round(value / 5)


def nm(text):
    return snap(float(text) * 1000)


# Netlist

def read_subckts(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            subckts[current][1].append(words)
    return subckts


def read_core():
    core_ports, core_elements = read_subckts(SPICE / "core.spice")["core"]
    instances = {}
    for words in core_elements:
        if words[0][0] != "x" or words[-1] not in BLOCKS:
            raise SystemExit(f"core.spice: {words[0]} is not a block instance, so it cannot be drawn")
        instances[words[-1]] = words[1:-1]

    devices = {}
    for block in BLOCKS:
        ports, elements = read_subckts(SPICE / f"{block}.spice")[block]
        outer = dict(zip(ports, instances[block]))
        for words in elements:
            model_at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            model = words[model_at]
            params = dict(word.split("=") for word in words[model_at + 1:])
            nets = [outer.get(net, f"{block}.{net}") for net in words[1:model_at]]
            device = {"name": words[0], "block": block, "nets": nets,
                      "w": nm(params.get("w", "0")), "l": nm(params.get("l", "0")),
                      "nf": int(params.get("nf", "0"))}
            if model in MOS_MODELS:
                device["type"], device["vt"] = MOS_MODELS[model]
                device["kind"] = device["type"]
                if nets[3] != RAIL[device["type"]]:
                    raise SystemExit(f"{block}.{words[0]}: body on {nets[3]}, which this layout cannot draw")
            elif model == MIM_MODEL:
                device["kind"] = "n"
            elif model.startswith(RES_MODEL):
                device["kind"] = "r"
            else:
                raise SystemExit(f"{block}.{words[0]}: no drawing for {model}")
            device["model"] = model
            devices[(block, words[0])] = device
    return core_ports, devices


# Device drawings, each in its own coordinates with a list of terminals.
# A terminal is (net, x, y, direction, met1): its met2 stub starts at y and runs up or down.

class Item:
    def __init__(self, margin=0, well=False):
        self.shapes = []
        self.terminals = []
        self.margin = margin
        self.well = well

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def bbox(self):
        return (min(s[1] for s in self.shapes), min(s[2] for s in self.shapes),
                max(s[3] for s in self.shapes), max(s[4] for s in self.shapes))


def contact_column(item, xc, bottom, top, margin, strap=None):
    """Licons, li1, mcons and met1 over a diffusion column, with via1 under it.

    A strapped column has no via1: its met1 runs up to the strap's height instead."""
    count = max(1, (top - bottom - 2 * margin - 170) // 340 + 1)
    span = (count - 1) * 340 + 170
    start = snap(bottom + (top - bottom - span) / 2)
    for k in range(count):
        item.box("licon", xc - 85, start + 340 * k, xc + 85, start + 340 * k + 170)
    li_bottom, li_top = start - 80, start + span + 80
    if li_top - li_bottom < 360:
        li_bottom, li_top = snap((li_bottom + li_top) / 2) - 180, snap((li_bottom + li_top) / 2) + 180
    item.box("li", xc - 85, li_bottom, xc + 85, li_top)

    count = max(1, (li_top - li_bottom - 170) // 360 + 1)
    span = (count - 1) * 360 + 170
    start = snap(li_bottom + (li_top - li_bottom - span) / 2)
    for k in range(count):
        item.box("mcon", xc - 85, start + 360 * k, xc + 85, start + 360 * k + 170)
    if strap is not None:
        item.box("met1", xc - 130, start - 60, xc + 130, strap)
        return None
    item.box("met1", xc - 130, bottom - 535, xc + 130, start + span + 60)
    item.box("via1", xc - 75, bottom - 450, xc + 75, bottom - 300)
    item.box("met2", xc - 140, bottom - 535, xc + 140, bottom - 215)
    return bottom - 215


def mos_strip(kind, vt, width, length, columns, gate, spread=0):
    """Fingers on one diffusion: columns are the nets between and beside the gates, spread apart by extra diffusion."""
    item = Item(well=kind == "p")
    gates = len(columns) - 1
    pitch = length + 290 + 2 * spread
    total = gates * length + (gates + 1) * 290 + 2 * gates * spread
    item.box("diff", 0, 0, total, width)
    implant = "nsdm" if kind == "n" else "psdm"
    item.box(implant, -125, -125, total + 125, width + 125)
    if vt:
        item.box("lvtn", -180, -180, total + 180, width + 180)
    if vt == "nvt":
        item.box("hvi", -200, -200, total + 200, width + 200)
        item.box("lvid", -100, -100, total + 100, width + 100)
    # Columns on the gate's own net, a diode's drain or an idle device's source, join the gate contact in
    # met1 on the gate side, so they need no stub or track.
    strapped = []
    for i, net in enumerate(columns):
        xc = 145 + i * pitch
        if net == gate:
            contact_column(item, xc, 0, width, 60, strap=width + 600)
            strapped.append(xc)
            continue
        stub = contact_column(item, xc, 0, width, 60)
        item.terminals.append((net, xc, stub, "down", True))

    # gate fingers joined by a poly bar with one contact above the diffusion
    gx = snap(total / 2)
    left, right = 290 + spread, 290 + spread + (gates - 1) * pitch + length
    for i in range(gates):
        item.box("poly", 290 + spread + i * pitch, -130, 290 + spread + i * pitch + length, width + 600)
    item.box("poly", min(left, gx - 165), width + 270, max(right, gx + 165), width + 600)
    item.box("licon", gx - 85, width + 350, gx + 85, width + 520)
    item.box("npc", gx - 185, width + 250, gx + 185, width + 620)
    item.box("li", gx - 165, width + 270, gx + 165, width + 600)
    item.box("mcon", gx - 85, width + 350, gx + 85, width + 520)
    item.box("met1", min([gx - 165] + [xc - 130 for xc in strapped]), width + 270,
             max([gx + 165] + [xc + 130 for xc in strapped]), width + 600)
    item.box("via1", gx - 75, width + 360, gx + 75, width + 510)
    item.box("met2", gx - 140, width + 275, gx + 140, width + 595)
    item.terminals.append((gate, gx, width + 275, "up", True))
    return item


def contact_row(item, x1, x2, y):
    """Licons, li1, mcons and a met1 bar across a diffusion band 0.29 um high."""
    count = max(1, (x2 - x1 - 290) // 340 + 1)
    start = snap(x1 + (x2 - x1 - (count - 1) * 340 - 170) / 2)
    for k in range(count):
        item.box("licon", start + 340 * k, y + 60, start + 340 * k + 170, y + 230)
    li_left, li_right = start - 80, start + (count - 1) * 340 + 250
    item.box("li", li_left, y - 20, li_right, y + 310)
    count = max(1, (li_right - li_left - 170) // 360 + 1)
    start = snap(li_left + (li_right - li_left - (count - 1) * 360 - 170) / 2)
    for k in range(count):
        item.box("mcon", start + 360 * k, y + 60, start + 360 * k + 170, y + 230)
    item.box("met1", start - 60, y, start + (count - 1) * 360 + 230, y + 290)


def tall_strip(kind, vt, width, length, nodes, gate):
    """A long-channel device turned on its side: gates cross a vertical diffusion, nodes listed from the bottom."""
    item = Item(well=kind == "p")
    gates = len(nodes) - 1
    height = gates * length + (gates + 1) * 290
    item.box("diff", 0, 0, width, height)
    item.box("nsdm" if kind == "n" else "psdm", -125, -125, width + 125, height + 125)
    if vt:
        item.box("lvtn", -180, -180, width + 180, height + 180)

    # first node at the bottom, last at the top, inner nodes led out to the left
    xc = snap(width / 2)
    for i, net in enumerate(nodes):
        y = i * (length + 290)
        contact_row(item, 0, width, y)
        if i == 0:
            item.box("met1", xc - 130, -535, xc + 130, 290)
            item.box("via1", xc - 75, -450, xc + 75, -300)
            item.box("met2", xc - 140, -535, xc + 140, -215)
            item.terminals.append((net, xc, -215, "down", True))
        elif i == gates:
            item.box("met1", xc - 130, height - 290, xc + 130, height + 535)
            item.box("via1", xc - 75, height + 300, xc + 75, height + 450)
            item.box("met2", xc - 140, height + 215, xc + 140, height + 535)
            item.terminals.append((net, xc, height + 215, "up", True))
        else:
            item.box("met1", -610, y, xc, y + 290)
            item.box("met1", -610, y - 15, -290, y + 305)
            item.box("via1", -525, y + 70, -375, y + 220)
            item.box("met2", -590, y - 15, -310, y + 305)
            item.terminals.append((net, -450, y - 15, "up", True))

    # gates joined on the right, one contact at the top end of the top gate
    for i in range(gates):
        yg = 290 + i * (length + 290)
        item.box("poly", -130, yg, width + 665, yg + length)
    yc = height - 455
    item.box("poly", width + 335, 290, width + 665, height - 290)
    item.box("licon", width + 415, yc - 85, width + 585, yc + 85)
    item.box("npc", width + 315, yc - 185, width + 685, yc + 185)
    item.box("li", width + 335, yc - 165, width + 665, yc + 165)
    item.box("mcon", width + 415, yc - 85, width + 585, yc + 85)
    item.box("met1", width + 335, yc - 165, width + 665, yc + 165)
    item.box("via1", width + 425, yc - 75, width + 575, yc + 75)
    item.box("met2", width + 360, yc - 160, width + 640, yc + 160)
    item.terminals.append((gate, width + 500, yc - 160, "up", True))
    return item


def tap(kind, height=1000):
    """Substrate tap (kind n, in an nfet row) or nwell tap (kind p)."""
    item = Item(well=kind == "p")
    item.box("tap", 0, 0, 410, height)
    item.box("nsdm" if kind == "p" else "psdm", -125, -125, 535, height + 125)
    stub = contact_column(item, 205, 0, height, 120)
    item.terminals.append((RAIL[kind], 205, stub, "down", True))
    return item


def mim(device):
    """cap_mim_m3_1: both plates led down to met2, the top one from an island 1.3 um clear of the bottom plate."""
    # met3 of other nets keeps 1.34 um from a capm in Magic's rules
    item = Item(margin=1400)
    width, length = device["w"], device["l"]
    top_net, bottom_net = device["nets"][:2]
    y0 = 1400
    item.box("capm", 0, y0, width, y0 + length)
    item.box("met3", -140, y0 - 140, width + 140, y0 + length + 140)

    columns = (width - 480) // 400 + 1
    rows = (length - 480) // 400 + 1
    x_start = snap((width - (columns - 1) * 400 - 200) / 2)
    y_start = y0 + snap((length - (rows - 1) * 400 - 200) / 2)
    for i in range(columns):
        for j in range(rows):
            item.box("via3", x_start + 400 * i, y_start + 400 * j, x_start + 400 * i + 200, y_start + 400 * j + 200)
    x_end = x_start + (columns - 1) * 400 + 200
    y_end = y_start + (rows - 1) * 400 + 200
    item.box("met4", x_start - 65, y_start - 65, x_end + 65, y_end + 65)

    # top plate lead
    island = width + 140 + 1300
    item.box("met4", x_end, y0 + 200, island + 600, y0 + 800)
    item.box("met3", island, 1000, island + 600, y0 + 900)
    item.box("via3", island + 200, y0 + 400, island + 400, y0 + 600)
    item.box("via2", island + 200, 1100, island + 400, 1300)
    item.box("met2", island + 160, 1015, island + 440, 1385)
    item.terminals.append((top_net, island + 300, 1385, "down", False))

    # bottom plate lead
    xc = snap(width / 2)
    item.box("met3", xc - 300, 300, xc + 300, y0 - 140)
    item.box("via2", xc - 100, 400, xc + 100, 600)
    item.box("met2", xc - 140, 315, xc + 140, 685)
    item.terminals.append((bottom_net, xc, 685, "down", False))
    return item


def resistors(devices):
    """res_high_po as straight vertical segments, an even number per resistor, joined in li1."""
    item = Item()
    x = 0
    for device in devices:
        width = device["w"]
        count = 2 * math.ceil(device["l"] / (2 * SEGMENT_MAX))
        body = snap(device["l"] / count)
        heads = []
        for k in range(count):
            xc = x + snap(width / 2)
            item.box("poly", x, 0, x + width, body + 4160)
            item.box("polyres", x, 2080, x + width, 2080 + body)
            for y in (80, body + 2080):
                item.box("licon", xc - 95, y, xc + 95, y + 2000)
                item.box("li", xc - 175, y - 80, xc + 175, y + 2080)
            heads.append(xc)
            x += width + 600

        # series joins, alternately at the top and at the bottom
        for k in range(count - 1):
            y = body + 2000 if k % 2 == 0 else 0
            item.box("li", heads[k] - 175, y, heads[k + 1] + 175, y + 2160)

        for xc, net in ((heads[0], device["nets"][0]), (heads[-1], device["nets"][1])):
            item.box("mcon", xc - 85, 100, xc + 85, 270)
            item.box("met1", xc - 160, 25, xc + 160, 345)
            item.box("via1", xc - 75, 110, xc + 75, 260)
            item.box("met2", xc - 140, 25, xc + 140, 345)
            item.terminals.append((net, xc, 345, "down", True))
        x += 600

    x1, y1, x2, y2 = item.bbox()
    item.box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    item.box("psdm", x1 - 110, y1 - 110, x2 + 110, y2 + 110)
    item.box("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    return item


# Placement

def fingers(device, paired=False):
    count = device["nf"] or max(1, math.ceil(device["w"] / FINGER_MAX))
    if paired and count % 2 and device["w"] // (count + 1) >= 420:
        count += 1
    return count


def device_strips(device, count, flip=False):
    source, drain = device["nets"][2], device["nets"][0]
    width = snap(device["w"] / count)
    if device["l"] >= TALL_LENGTH:
        # pfet drains face the row below, and their sources the one above
        nodes = [drain, source] if flip != (device["type"] == "p") else [source, drain]
        return [tall_strip(device["type"], device["vt"], width, device["l"], nodes, device["nets"][1])
                for _ in range(count)]
    columns = [source if i % 2 == 0 else drain for i in range(count + 1)]
    if flip:
        columns.reverse()
    spread = SPREAD.get((device["block"], device["name"].upper()), 0)
    return [mos_strip(device["type"], device["vt"], width, device["l"], columns, device["nets"][1], spread)]


def plain_strips(device):
    return device_strips(device, fingers(device))


def pair_strips(first, second):
    same = all(first[key] == second[key] for key in ("w", "l", "type", "vt"))
    count = fingers(first, paired=True)
    if not same or count % 2:
        return plain_strips(first) + plain_strips(second)

    # halves placed A B B A, the outer halves mirrored
    half = count // 2
    halves = []
    for device, flip in ((first, False), (second, False), (second, True), (first, True)):
        part = dict(device, w=snap(device["w"] / 2))
        halves.extend(device_strips(part, half, flip))
    return halves


def stack_strip(first, second):
    if (first["nets"][0] != second["nets"][2] or first["nets"][1] != second["nets"][1]
            or any(first[key] != second[key] for key in ("w", "l", "type", "vt"))):
        return plain_strips(first) + plain_strips(second)
    nodes = [first["nets"][2], first["nets"][0], second["nets"][0]]
    drawing = tall_strip if first["l"] >= TALL_LENGTH else mos_strip
    if drawing is tall_strip and first["type"] == "p":
        nodes.reverse()
    return [drawing(first["type"], first["vt"], first["w"], first["l"], nodes, first["nets"][1])]


def dummy_of(item, kind):
    rail = RAIL[kind]
    dummy = Item(item.margin, item.well)
    dummy.shapes = list(item.shapes)
    dummy.terminals = [(rail,) + terminal[1:] for terminal in item.terminals]
    return dummy


def build_rows(devices):
    used = set()
    rows = []
    for blocks, kind, order, mirrored in ROWS:
        home = blocks.split()[0]
        entries = []
        for entry in order:
            if entry == "dummy":
                entries.append("dummy")
                continue
            names = entry if isinstance(entry, tuple) else tuple(entry.split("+"))
            keys = [tuple(name.lower().split(".")) if "." in name else (home, name.lower()) for name in names]
            if any(key not in devices or key in used for key in keys):
                keys = [key for key in keys if key in devices and key not in used]
                entries.extend([devices[key]] for key in keys)
            else:
                entries.append([devices[key] for key in keys] + (["stack"] if "+" in str(entry) else []))
            used.update(keys)
        rows.append([blocks.split(), kind, entries, mirrored])

    # devices that no order names go at the end of the first row of their block and kind
    for key, device in devices.items():
        if key in used:
            continue
        row = next((row for row in rows if device["block"] in row[0] and row[1] == device["kind"]), None)
        if row is None:
            row = [[device["block"]], device["kind"], [], False]
            rows.append(row)
        row[2].append([device])

    built = []
    for _, kind, entries, mirrored in rows:
        bank = [entry[0] for entry in entries if entry != "dummy" and entry[0]["kind"] == "r"]
        items = []
        for entry in entries:
            if entry == "dummy":
                items.append("dummy")
            elif entry[0]["kind"] == "r":
                if entry[0] is bank[0]:
                    items.append(resistors(bank))
            elif entry[-1] == "stack":
                items.extend(stack_strip(entry[0], entry[1]))
            elif len(entry) == 2:
                items.extend(pair_strips(entry[0], entry[1]))
            elif entry[0]["model"] == MIM_MODEL:
                items.append(mim(entry[0]))
            else:
                items.extend(plain_strips(entry[0]))
        for i, item in enumerate(items):
            if item == "dummy":
                neighbour = items[i + 1] if i + 1 < len(items) and items[i + 1] != "dummy" else items[i - 1]
                items[i] = dummy_of(neighbour, kind)
        built.append((kind, items, mirrored))
    return built


def add_item(placed, item, x):
    x1, _, x2, _ = item.bbox()
    x += item.margin
    placed.append((item, x - x1))
    return x + x2 - x1 + ITEM_GAP + item.margin


def place_row(kind, items):
    """Items left to right in runs that start and end with a tap.

    In a pfet row each run of pfets has a well of its own, and anything else (a resistor bank) stands apart.
    """
    runs = []
    for item in items:
        if kind == "p" and not item.well:
            runs.append([item])
        elif runs and runs[-1][0].well == item.well and (kind != "p" or item.well):
            runs[-1].append(item)
        else:
            runs.append([item])

    placed = []
    x = 0
    for run in runs:
        if kind == "p" and not run[0].well:
            x = add_item(placed, run[0], x + WELL_GAP) + WELL_GAP
            continue
        start = len(placed)
        x = place_run(placed, kind, run, x)
        if kind == "p":
            wells = [(s, dx) for item, dx in placed[start:] for s in item.shapes if s[0] in ("diff", "tap")]
            well = Item()
            well.box("nwell", min(s[1] + dx for s, dx in wells) - 180, min(s[2] for s, _ in wells) - 180,
                     max(s[3] + dx for s, dx in wells) + 180, max(s[4] for s, _ in wells) + 180)
            placed.append((well, 0))
    return placed


def place_run(placed, kind, items, x):
    # taps also stand between the items, at most TAP_EVERY apart, so that tall devices stay near one
    height = max([1000] + [s[4] for item in items for s in item.shapes if s[0] == "diff"])
    x = add_item(placed, tap(kind, height), x)
    last_tap = x
    sequence = items + [tap(kind, height)]
    for item in sequence:
        x1, _, x2, _ = item.bbox()
        if item is not sequence[-1] and x + x2 - x1 - last_tap > TAP_EVERY:
            x = add_item(placed, tap(kind, height), x)
            last_tap = x
        x = add_item(placed, item, x)
    return x


def draw(core_ports, devices, out):
    rows = build_rows(devices)
    # each row's devices by net, for the clearance from their tracks
    layout = []
    presence = []
    for kind, items, mirrored in rows:
        placed = place_row(kind, items)
        present = {}
        for item, dx in placed:
            x1, _, x2, _ = item.bbox()
            for net in {terminal[0] for terminal in item.terminals}:
                present.setdefault(net, []).append((x1 + dx, x2 + dx))
        presence.append(present)
        shapes, terminals = [], []
        for item, dx in placed:
            shapes.extend((s[0], s[1] + dx, s[2], s[3] + dx, s[4]) for s in item.shapes)
            terminals.extend((t[0], t[1] + dx, t[2], t[3], t[4]) for t in item.terminals)
        if mirrored:
            flip = {"up": "down", "down": "up"}
            shapes = [(s[0], s[1], -s[4], s[3], -s[2]) for s in shapes]
            terminals = [(t[0], t[1], -t[2], flip[t[3]], t[4]) for t in terminals]
        layout.append((shapes, terminals))

    # nets that need a wire: two or more terminals
    count = {}
    for _, terminals in layout:
        for terminal in terminals:
            count[terminal[0]] = count.get(terminal[0], 0) + 1

    # the high-impedance nodes lie nearest their row, then the nets with the most stubs, and the rails farthest
    def routed(terminals, direction):
        stubs = {}
        for net, _, _, way, _ in terminals:
            if way == direction and count[net] > 1:
                stubs[net] = stubs.get(net, 0) + 1
        return sorted(stubs, key=lambda net: (CRITICAL.index(net) if net in CRITICAL else len(CRITICAL),
                                              net in RAIL.values(), -stubs[net]))

    def extents(terminals, direction):
        spans = {}
        for net, x, _, way, _ in terminals:
            if way == direction and count[net] > 1:
                low, high = spans.get(net, (x - SLACK, x + SLACK))
                spans[net] = (min(low, x - SLACK), max(high, x + SLACK))
        return spans

    # Each net's tracks from the bottom up, a channel's lower side before its upper side. A track
    # reserves its level a little past its end stubs, and where two neighbours do not overlap, both
    # reserve the gap between them, so that the met4 joint always finds a place.
    sides = [(extents(layout[k - 1][1], "up") if k > 0 else {},
              extents(layout[k][1], "down") if k < len(layout) else {}) for k in range(len(layout) + 1)]
    chain = {}
    for k, pair in enumerate(sides):
        for side, spans in enumerate(pair):
            for net in spans:
                chain.setdefault(net, []).append((k, side))
    for net, keys in chain.items():
        for (k1, s1), (k2, s2) in zip(keys, keys[1:]):
            first, second = sides[k1][s1][net], sides[k2][s2][net]
            gap = (min(first[1], second[1]), max(first[0], second[0]))
            if gap[0] < gap[1]:
                sides[k1][s1][net] = (min(first[0], gap[0]), max(first[1], gap[1]))
                sides[k2][s2][net] = (min(second[0], gap[0]), max(second[1], gap[1]))

    def group(net):
        return next((k for k, members in enumerate(GUARDED) if net in members), None)

    # Tracks that run side by side sit this many pitches apart: an empty track wherever a guarded net
    # meets another group, and CLEAR_OF's space. Where two tracks share a level, their ends keep a margin
    # set the same way.
    def rule(first, second):
        if first == second:
            return 1, 1000
        space = space_between(first, second)
        if space:
            space += TRACK_WIDTH
            return math.ceil(space / TRACK_PITCH), space
        if group(first) != group(second) and (group(first) is not None or group(second) is not None):
            return 2, 1000 + TRACK_PITCH
        return 1, 1000

    def beside(first, second, margin):
        return first[0] - margin < second[1] and second[0] - margin < first[1]

    def conflicts(net, spans, others, other_spans):
        for other in others:
            pitches, margin = rule(net, other)
            if beside(spans[net], other_spans[other], margin):
                yield other, pitches

    # the first level that keeps CLEAR_OF's space from the row's devices on the other set's nets
    def first_level(net, spans, present, clearance):
        lowest = 0
        for one, other, space in CLEAR_OF:
            if net in one and any(beside(spans[net], extent, space) for name in other
                                  for extent in present.get(name, [])):
                lowest = max(lowest, math.ceil((space - clearance) / TRACK_PITCH))
        return lowest

    # levels from the row outward: each net in turn of priority takes the lowest level the rules allow
    def stacked(nets, spans, present, clearance):
        level = {}
        for net in nets:
            near = list(conflicts(net, spans, level, spans))
            at = first_level(net, spans, present, clearance)
            while any(abs(at - level[other]) < pitches for other, pitches in near):
                at += 1
            level[net] = at
        return level

    # both sides of a channel, the upper one counted down from the top
    def spaced(lower, upper, low_spans, up_spans, low_present, up_present, clearance):
        low = stacked(lower, low_spans, low_present, clearance)
        up = stacked(upper, up_spans, up_present, clearance)
        top = max(list(low.values()) + list(up.values()), default=0)
        if low and up:
            pairs = [(low[a], up[b], pitches) for a in low
                     for b, pitches in conflicts(a, low_spans, up, up_spans)]
            while any(top - there - here < pitches for here, there, pitches in pairs):
                top += 1
        return low, {net: top - there for net, there in up.items()}, top

    # the stretch of its level that each track may grow into for a joint, short of any track the rules keep it from
    width = max(s[3] for shapes, _ in layout for s in shapes)

    def free_room(low, up, low_y, up_y, low_spans, up_spans):
        pieces = [(net, low[net], low_spans[net], low_y[net]) for net in low]
        pieces += [(net, up[net], up_spans[net], up_y[net]) for net in up]
        room = {}
        for net, level, (start, end), yt in pieces:
            left, right = 0, width
            for other, there, (other_start, other_end), other_y in pieces:
                pitches, margin = rule(net, other)
                if (other, other_y) == (net, yt) or abs(level - there) >= pitches:
                    continue
                if other_end <= start:
                    left = max(left, other_end + margin)
                elif other_start >= end:
                    right = min(right, other_start - margin)
            room[(net, yt)] = (left, right)
        return room

    # channels below, between and above the rows
    cell = gdstk.Cell("core")
    tracks = []
    stubs = []
    room = {}
    y = 0
    for k in range(len(layout) + 1):
        lower = routed(layout[k - 1][1], "up") if k > 0 else []
        upper = routed(layout[k][1], "down") if k < len(layout) else []
        low_spans, up_spans = sides[k]
        # met3 keeps 1.2 um from a MIM's bottom plate
        near_mim = any(s[0] == "capm" for j in (k - 1, k) if 0 <= j < len(layout) for s in layout[j][0])
        clearance = MIM_CLEARANCE if near_mim else CLEARANCE
        y += clearance + TRACK_WIDTH // 2
        low, up, top = spaced(lower, upper, low_spans, up_spans, presence[k - 1] if k > 0 else {},
                              presence[k] if k < len(layout) else {}, clearance)
        low_y = {net: y + there * TRACK_PITCH for net, there in low.items()}
        up_y = {net: y + there * TRACK_PITCH for net, there in up.items()}
        room.update(free_room(low, up, low_y, up_y, low_spans, up_spans))
        y += top * TRACK_PITCH + TRACK_WIDTH // 2 + clearance

        if k > 0:
            for net, x, ys, way, _ in layout[k - 1][1]:
                if way == "up" and net in low_y:
                    stubs.append((net, x, ys, low_y[net]))
                    tracks.append((net, low_y[net], x))
        if k < len(layout):
            shapes, terminals = layout[k]
            bottom = min(s[2] for s in shapes)
            top = max(s[4] for s in shapes)
            shift = y - bottom
            layout[k] = ([(s[0], s[1], s[2] + shift, s[3], s[4] + shift) for s in shapes],
                         [(t[0], t[1], t[2] + shift, t[3], t[4]) for t in terminals])
            for net, x, ys, way, _ in layout[k][1]:
                if way == "down" and net in up_y:
                    stubs.append((net, x, ys, up_y[net]))
                    tracks.append((net, up_y[net], x))
            y += top - bottom

    for shapes, _ in layout:
        for layer, x1, y1, x2, y2 in shapes:
            rect(cell, layer, x1, y1, x2, y2)

    # met2 stubs from each terminal to its track
    for x, ys, yt in sorted({stub[1:] for stub in stubs}):
        rect(cell, "met2", x - STUB_WIDTH // 2, min(ys, yt - 185), x + STUB_WIDTH // 2, max(ys, yt + 185))
        rect(cell, "via2", x - 100, yt - 100, x + 100, yt + 100)

    # met3 tracks, joined by met4 where a net has more than one
    spans = {}
    for net, yt, x in tracks:
        spans.setdefault((net, yt), []).append(x)
    levels = {}
    for net, yt in spans:
        levels.setdefault(net, []).append(yt)

    def apart(first, second):
        return {first, second} in HELD_APART

    joints = place_trunks(levels, spans, room, [s for shapes, _ in layout for s in shapes if s[0] == "met4"],
                          stubs, apart)
    ends = {key: list(xs) for key, xs in spans.items()}
    for net, x, low, high in joints:
        ends[(net, low)].append(x)
        ends[(net, high)].append(x)
        for yt in (low, high):
            rect(cell, "via3", x - 100, yt - 100, x + 100, yt + 100)
        rect(cell, "met4", x - 200, low - 200, x + 200, high + 200)
    for (net, yt), xs in ends.items():
        rect(cell, "met3", min(xs) - 200, yt - TRACK_WIDTH // 2, max(xs) + 200, yt + TRACK_WIDTH // 2)

    # port labels on met1
    for port in core_ports:
        spot = next(((x, ys + (160 if way == "up" else -160)) for _, terminals in layout
                     for net, x, ys, way, met1 in terminals if net == port and met1), None)
        if spot is None:
            raise SystemExit(f"port {port} has no terminal on met1 to carry its label")
        cell.add(gdstk.Label(port, (spot[0] / 1000, spot[1] / 1000), layer=LABEL[0], texttype=LABEL[1]))

    library = gdstk.Library("wadcurrentcds", unit=1e-6, precision=5e-9)
    library.add(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    x1, y1, x2, y2 = cell.bounding_box()[0] + cell.bounding_box()[1]
    print(f"{out}: {len(devices)} devices in {len(layout)} rows, {x2 - x1:.1f} x {y2 - y1:.1f} um")


def space_between(first, second):
    """The metal-to-metal space that CLEAR_OF asks between two nets, or 0."""
    for one, other, space in CLEAR_OF:
        if (first in one and second in other) or (first in other and second in one):
            return space
    return 0


def place_trunks(levels, spans, room, mim_met4, net_stubs, apart):
    """met4 joins each net's tracks in order of height, each joint where the two tracks overlap or come nearest.

    A joint stays where both its tracks have room to grow on their levels, and keeps clear of the stubs of
    every net that apart() says it must not couple to. Where the overlap allows, it also crosses no track
    of a net that CLEAR_OF keeps its net from, and keeps that space from the other net's joints."""
    blocked = [(s[1] - 1500, s[2] - 1500, s[3] + 1500, s[4] + 1500) for s in mim_met4]
    guard = 1000
    joints = []
    for net, heights in levels.items():
        heights = sorted(heights)
        joints.extend((net, low, high) for low, high in zip(heights, heights[1:]))

    taken = []
    placed = []
    for net, low, high in sorted(joints, key=lambda joint: joint[1] - joint[2]):
        below, above = spans[(net, low)], spans[(net, high)]
        left, right = max(min(below), min(above)), min(max(below), max(above))
        centre = snap((left + right) / 2)
        inside = (max(room[(net, low)][0], room[(net, high)][0]), min(room[(net, low)][1], room[(net, high)][1]))
        reach = max(centre - inside[0], inside[1] - centre)
        stubs = below + above
        y1, y2 = low - 600, high + 600

        keep_out = [(sx - guard, min(ys, yt), sx + guard, max(ys, yt))
                    for other, sx, ys, yt in net_stubs if apart(net, other)]

        def fits(x):
            return (inside[0] <= x <= inside[1]
                    and not any(kx1 < x + 200 and x - 200 < kx2 and ky1 < y2 and y1 < ky2
                                for kx1, ky1, kx2, ky2 in keep_out)
                    and all(abs(x - stub) >= 450 for stub in stubs)
                    and not any(abs(x - tx) < TRACK_PITCH and ty1 < y2 and y1 < ty2 and (name, tx) != (net, x)
                                for name, tx, ty1, ty2 in taken)
                    and not any(bx1 < x + 200 and x - 200 < bx2 and by1 < y2 and y1 < by2
                                for bx1, by1, bx2, by2 in blocked))

        shunned = [(min(xs) - 400, yt - 200, max(xs) + 400, yt + 200)
                   for (other, yt), xs in spans.items() if space_between(net, other)]
        shunned += [(tx - 400 - space_between(net, name), ty1, tx + 400 + space_between(net, name), ty2)
                    for name, tx, ty1, ty2 in taken if space_between(net, name)]

        def quiet(x):
            return not any(kx1 < x and x < kx2 and ky1 < high and low < ky2 for kx1, ky1, kx2, ky2 in shunned)

        def around(reach):
            step = 0
            while TRACK_PITCH * ((step + 1) // 2) <= reach:
                yield centre + TRACK_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
                step += 1

        x = next((x for x in around(abs(right - left) // 2) if fits(x) and quiet(x)), None)
        if x is None:
            x = next((x for x in around(reach) if fits(x)), None)
        if x is None:
            raise SystemExit(f"no room for a met4 joint of {net} between {low / 1000} and {high / 1000} um")
        taken.append((net, x, y1, y2))
        placed.append((net, x, low, high))
    return placed


def rect(cell, layer, x1, y1, x2, y2):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000), layer=number, datatype=datatype))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "core.gds")
    args = parser.parse_args()
    core_ports, devices = read_core()
    draw(core_ports, devices, args.out)


if __name__ == "__main__":
    main()
