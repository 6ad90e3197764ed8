import os
from collections import defaultdict

import pya

# xmba and xmbb, the follower feedback devices
BA_WIDTH = 1.2
BA_FINGERS = 1

# xcc1 and xcc2, the antiparallel load between the outputs
CC_SIDE = 7.0

GDS = "build/layout/amp.gds"
PNG = "build/layout/amp.png"
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Text3": (30, 25), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
SWAP = {"outp": "outm", "np": "nm", "pp": "pm", "t1": "t2", "d1": "d2", "na": "nbb", "nca": "ncb", "xp": "xm",
        "rtp": "rtm", "rbp": "rbm"}
SWAP.update({value: key for key, value in SWAP.items()})
SUPPLIES = ("vdda", "vss")
PITCH = 0.6
EDGE = 17.6

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
amp = layout.create_cell("amp")


def rect(name, box):
    amp.shapes(layout.layer(*LAYERS[name])).insert(box)


def cut(name, point, size=0.19):
    rect(name, pya.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2))


def swapped(net):
    return SWAP.get(net, net)


# channels of Metal3 tracks, one net or a left|right pair to a track

class Channel:
    def __init__(self, top, tracks):
        self.y, self.reach, self.split = {}, defaultdict(list), set()
        for level, entry in enumerate(tracks):
            nets = entry.split("|") if entry else []
            for net in nets:
                self.y[net] = top - PITCH * (level + 1)
            self.split.update(net for net in nets if nets.count(net) > 1)
        self.bottom = top - PITCH * (len(tracks) + 1)

    def stub(self, net, point):
        """Metal2 from a Via1 at point to the net's track."""
        track = self.y[net]
        end = 0.145 if track > point.y else -0.145
        rect("Metal2", pya.DBox(point.x - 0.1, point.y - end, point.x + 0.1, track + end))
        cut("Via2", pya.DPoint(point.x, track))
        self.reach[net].append(point.x)

    def draw(self):
        """A track that is not shared runs symmetric about the centre, so that both halves see the same neighbours.

        A net paired with itself (vdda|vdda) is drawn as one piece on each side, with nothing across the centre.
        """
        shared = {net for net, y in self.y.items() if list(self.y.values()).count(y) > 1}
        for net, xs in self.reach.items():
            half = 0.19 if net.rstrip("'") in SUPPLIES else 0.1
            if net in self.split:
                pieces = [[x for x in xs if x < 0], [x for x in xs if x > 0]]
            elif net in shared:
                pieces = [xs]
            else:
                pieces = [[-max(map(abs, xs)), max(map(abs, xs))]]
            for piece in pieces:
                rect("Metal3", pya.DBox(min(piece) - 0.2, self.y[net] - half, max(piece) + 0.2, self.y[net] + half))


def riser(net, x, channels, end=None):
    """Metal4 through the net's tracks in channels, and on to a Via4 at end if there is one."""
    half = 0.19 if net.rstrip("'") in SUPPLIES else 0.1
    ys = [channel.y[net] for channel in channels] + ([] if end is None else [end])
    rect("Metal4", pya.DBox(x - half, min(ys) - 0.145, x + half, max(ys) + 0.145))
    for channel in channels:
        cut("Via3", pya.DPoint(x, channel.y[net]))
        channel.reach[net].append(x)


def label(net, channel, x):
    channel.reach[net].append(x)
    amp.shapes(layout.layer(*LAYERS["Text3"])).insert(pya.DText(net, x, channel.y[net]))


# transistors and taps

class Mos:
    def __init__(self, kind, w, l, fingers, x, y, flip):
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": str(fingers)})
        self.trans = pya.DTrans(0, flip, x, y)
        amp.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.height = round(w / fingers, 4)
        self.width = width(l, fingers)
        pitch = 0.38 + l
        self.columns = [0.15 + k * pitch for k in range(fingers + 1)]
        self.fingers = [(0.34 + k * pitch, 0.34 + k * pitch + l) for k in range(fingers)]

    def column(self, k):
        return (self.trans * pya.DPoint(self.columns[k], 0)).x

    def box(self, x1, y1, x2, y2):
        return self.trans * pya.DBox(x1, y1, x2, y2)

    def drain(self, k):
        """Via1 at the far end of column k."""
        x = self.columns[k]
        rect("Metal1", self.box(x - 0.105, self.height - 0.29, x + 0.105, self.height))
        point = self.trans * pya.DPoint(x, self.height - 0.145)
        cut("Via1", point)
        return point

    def gate(self, via=True):
        """Poly bar across the fingers, below the channel, with a contact and a Via1."""
        left, right = self.fingers[0][0], self.fingers[-1][1]
        middle = (left + right) / 2
        rect("GatPoly", self.box(min(left, middle - 0.15), -0.58, max(right, middle + 0.15), -0.18))
        rect("Cont", self.box(middle - 0.08, -0.51, middle + 0.08, -0.35))
        rect("Metal1", self.box(middle - 0.155, -0.58, middle + 0.155, -0.28))
        point = self.trans * pya.DPoint(middle, -0.43)
        if via:
            cut("Via1", point)
        return point

    def tie(self):
        """Gate, source and drain of a dummy joined in Metal1 under it."""
        self.gate(via=False)
        rect("Metal1", self.box(self.columns[0] - 0.08, -0.58, self.columns[-1] + 0.08, -0.28))
        for x in self.columns:
            rect("Metal1", self.box(x - 0.08, -0.58, x + 0.08, 0))


def width(l, fingers):
    return 0.3 + fingers * (0.38 + l)


def tap(kind, x, y):
    cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": "0.78u"})
    amp.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    if kind == "ntap1":
        # The tap's own nBuLay must lie inside the one that its well generates, 1 um in from the well's
        # edge, or the two leave notches (NBL.b); so the well reaches 1.3 um past the tap.
        rect("NWell", pya.DBox(x - 1.3, y - 1.3, x + 2.3, y + 2.08))
    point = pya.DPoint(x + 0.5, y + 0.39)
    cut("Via1", point)
    return point


def row(y, flip, items, sd_channel, gate_channel):
    """Lay items from the centre outwards as a left copy and its mirror image.

    An item is (kind, w, l, fingers, columns, gate, mirror); columns name the nets left to right on the left
    copy, gate None makes a dummy, and mirror says whether the right copy takes the other half's nets.
    (tap, net, lift) is a 1 um tap, lifted from the row's edge; ("gap", g) widens the space before the next
    item. Returns {item index: [left device, right device]}.
    """
    placed, offset, gap = defaultdict(list), 0.3, 0
    for index, item in enumerate(items):
        if item[0] == "gap":
            gap = item[1]
            continue
        offset += gap
        gap = 0.6
        if item[0].endswith("tap1"):
            kind, net, lift = item
            for x in (-offset - 1, offset):
                sd_channel.stub(net, tap(kind, x, y - 0.78 - lift if flip else y + lift))
            offset += 1
            continue
        kind, w, l, fingers, columns, gate, mirror = item
        rename = swapped if mirror else (lambda net: net)
        size = width(l, fingers)
        for side, nets, gate_net in ((-1, columns, gate), (1, [rename(net) for net in reversed(columns)], gate and rename(gate))):
            x = -offset - size if side < 0 else offset
            device = Mos(kind, w, l, fingers, x, y, flip)
            for k, net in enumerate(nets):
                if gate_net or k == 0:
                    sd_channel.stub(net, device.drain(k))
            if gate_net:
                gate_channel.stub(gate_net, device.gate())
            else:
                device.tie()
            placed[index].append(device)
        offset += size
    return placed


# floor plan, from the top down
# A row2 stub must end above a row3 stub at nearly the same x, so in ch2 nbb lies over np, d1, d2 and t1,
# and na and d1 lie over nca and ncb.

load = Channel(2 * PITCH, ["outp", "outm"])
ch0 = Channel(0, ["outp|outm", "pp|pm", "t1|t2", "vdda"])
row1 = ch0.bottom - 5
ch1 = Channel(row1 - 0.6, ["t1|t2", "vcasp", "vdda", "", "xp", "", "", "xm", "", "vdda'", "nca|ncb"])
row2 = ch1.bottom - 0.6
ch2 = Channel(row2 - 4.0, ["nbb", "np", "na", "d2", "d1", "nm", "nca", "t1|t2", "ncb", "vdda|vdda", "vss"])
row3 = ch2.bottom - 2
ch3 = Channel(row3 - 0.6, ["d1", "d2", "nb", "cmfbi", "vcasn", "rs", "rsb"])
row4 = ch3.bottom - 0.6
ch4 = Channel(row4 - 2.5, ["np|nm", "vss", "cmfbo", "rbp|rbm", "vbcm", "outp|outm", "rtp|rtm", "vcm", "vdda"])
row5 = ch4.bottom - 0.5
ch5 = Channel(row5 - 0.6, ["rs", "rsb"])
caps = ch5.bottom - 1.0

# output pmos: xmop fingers either side of xmu1, then the cascode
outputs = row(row1, False, [
    ("pmos", 5, 0.3, 1, ["vdda", "pp"], "t1", True),
    ("pmos", 4, 0.3, 1, ["t1", "vdda"], "t1", True),
    ("pmos", 5, 0.3, 1, ["pp", "vdda"], "t1", True),
    ("pmos", 20, 0.3, 4, ["pp", "outp", "pp", "outp", "pp"], "vcasp", True),
    ("pmos", 5, 0.3, 1, ["vdda", "vdda"], None, False),
    ("ntap1", "vdda", 5 - 0.78),
], ch0, ch1)

# input pair and followers in wells A | B B | A, with xmba and xmbb outside
ba_columns = ["vdda" if k % 2 == 0 else "na" for k in range(BA_FINGERS + 1)]
input_row = row(row2, True, [
    ("pmos", 2, 0.25, 1, ["ncb", "nbb"], "xp", False),
    ("pmos", 4, 0.25, 1, ["d2", "nbb"], "xm", False),
    ("pmos", 4, 0.25, 1, ["nbb", "nbb"], None, False),
    ("gap", 3.0),
    ("pmos", 4, 0.25, 1, ["na", "na"], None, False),
    ("pmos", 4, 0.25, 1, ["d1", "na"], "xp", False),
    ("pmos", 2, 0.25, 1, ["nca", "na"], "xm", False),
    ("pmos", 2, 0.25, 1, ["na", "na"], None, False),
    ("gap", 3.0),
    ("pmos", BA_WIDTH, 0.3, BA_FINGERS, ba_columns, "nca", True),
    ("pmos", BA_WIDTH / BA_FINGERS, 0.3, 1, ["vdda", "vdda"], None, False),
], ch2, ch1)

# a tap under each well, between two devices so that its Metal2 clears theirs
ch2.stub("nbb", tap("ntap1", -0.5, row2 - 2 - 1.38))
for outer, height, nets in ((6, 4, ("na", "na")), (10, BA_WIDTH / BA_FINGERS, ("vdda", "vdda"))):
    for side, device in enumerate(input_row[outer]):
        middle = device.trans.disp.x + device.width + 0.3 if side == 0 else device.trans.disp.x - 0.3
        ch2.stub(nets[side], tap("ntap1", middle - 0.5, row2 - height - 1.38))

# nmos mirrors: xmsp inside, xmsm outside, xmd and xmt between
mirrors = row(row3, False, [
    ("nmos", 1.875, 0.3, 1, ["vss", "np"], "d2", False),
    ("nmos", 2, 0.3, 1, ["vss", "d1"], "d1", True),
    ("nmos", 2, 0.3, 1, ["t1", "vss"], "d1", True),
    ("nmos", 1.875, 0.3, 1, ["vss", "nm"], "d1", False),
    ("nmos", 2, 0.3, 1, ["vss", "vss"], None, False),
    ("nmos", 2, 0.5, 1, ["nca", "vss"], "nb", True),
    ("ptap1", "vss", 0),
], ch2, ch3)

# output nmos and the cmfb switches
row(row4, True, [
    ("nmos", 5, 0.5, 2, ["vss", "np", "vss"], "cmfbi", True),
    ("nmos", 10, 0.3, 4, ["np", "outp", "np", "outp", "np"], "vcasn", True),
    ("nmos", 0.5, 0.13, 1, ["outp", "rtp"], "rs", True),
    ("nmos", 0.5, 0.13, 1, ["rtp", "vcm"], "rsb", True),
    ("nmos", 0.5, 0.13, 1, ["cmfbo", "rbp"], "rs", True),
    ("nmos", 0.5, 0.13, 1, ["rbp", "vbcm"], "rsb", True),
    ("ptap1", "vss", 0),
], ch4, ch3)

# pmos halves of the cmfb switches
row(row5, False, [
    ("pmos", 0.5, 0.13, 1, ["vcm", "rtp"], "rs", True),
    ("pmos", 0.5, 0.13, 1, ["rtp", "outp"], "rsb", True),
    ("ntap1", "vdda", 0),
], ch4, ch5)

# mim capacitors: refresh outside, sense inside, the sense pair on one bottom plate
for side in (-1, 1):
    for centre, top_net, bottom_net, bottom_x in ((4.05, "outp", "cmfbo", 4.05), (12.15, "rtp", "rbp", 10.65)):
        x = side * centre
        top_net, bottom_net = (top_net, bottom_net) if side < 0 else (swapped(top_net), swapped(bottom_net))
        cell = layout.create_cell("cmim", "SG13_dev", {"w": "6.3u", "l": "6.3u"})
        amp.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - 3.15, caps - 6.3)))
        rect("TopMetal1", pya.DBox(x - 0.82, caps - 0.5, x + 0.82, caps + 2.04))
        cut("TopVia1", pya.DPoint(x, caps + 1.41), 0.42)
        rect("Metal5", pya.DBox(x - 0.31, caps + 1.1, x + 0.31, caps + 1.72))
        cut("Via4", pya.DPoint(x, caps + 1.41))
        riser(top_net, x, [ch4], caps + 1.41)
        if bottom_net != "cmfbo":
            cut("Via4", pya.DPoint(side * bottom_x, caps + 0.3))
            riser(bottom_net, side * bottom_x, [ch4], caps + 0.3)
rect("Metal5", pya.DBox(-0.9, caps - 6.9, 0.9, caps + 0.6))
cut("Via4", pya.DPoint(0, caps + 0.3))
riser("cmfbo", 0, [ch4], caps + 0.3)

# load capacitors above the output pmos, xcc1 on the outp side
base = load.y["outp"] + 2.1
for side in (-1, 1):
    x = side * (CC_SIDE / 2 + 0.9)
    top_net, bottom_net = ("outp", "outm") if side < 0 else ("outm", "outp")
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{CC_SIDE:.4g}u", "l": f"{CC_SIDE:.4g}u"})
    amp.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - CC_SIDE / 2, base)))
    rect("TopMetal1", pya.DBox(x - 0.82, base - 2.04, x + 0.82, base + 0.5))
    cut("TopVia1", pya.DPoint(x, base - 1.41), 0.42)
    rect("Metal5", pya.DBox(x - 0.31, base - 1.72, x + 0.31, base - 1.1))
    cut("Via4", pya.DPoint(x, base - 1.41))
    riser(top_net, x, [load, ch0], base - 1.41)
    cut("Via4", pya.DPoint(x - side * 1.5, base - 0.3))
    riser(bottom_net, x - side * 1.5, [load], base - 0.3)

# Metal4 risers over the outer wells join each net's tracks
# nca stands 0.8 from the vdda lane, not one pitch, because it runs beside it from ch1 to ch2.
lanes = [("vdda", 12.8, [ch0, ch1, ch2, ch4]), ("nca", 13.6, [ch1, ch2]), ("vss", 14.2, [ch2, ch4]),
         ("outp", 14.8, [ch0, ch4]), ("rs", 15.4, [ch3, ch5])]
for net, x, channels in lanes:
    riser(net, -x, channels)
    riser(swapped(net) if net != "rs" else "rsb", x, channels)

# inner risers
# d1, np and t1 cross over the rows beside their own devices instead of on the outer lanes, so that their
# tracks stop well short of the block's edges. t1 drops in the gap outside xmu1, clear of the input row's stubs.
xmu1, xmop = outputs[1][0], outputs[2][0]
inner = [("d1", mirrors[1][0].column(1), [ch2, ch3]), ("np", mirrors[0][0].column(1), [ch2, ch4]),
         ("t1", (xmu1.trans.disp.x + xmop.trans.disp.x + xmop.width) / 2, [ch0, ch1, ch2])]
for net, x, channels in inner:
    riser(net, x, channels)
    riser(swapped(net), -x, channels)

# vdda shields outside the input tracks
for x in (-12.8, 12.8):
    riser("vdda'", x, [ch1])

# ports
for net, channel, side in (("vcasp", ch1, -1), ("nb", ch3, -1), ("cmfbi", ch3, -1),
                           ("vcasn", ch3, -1), ("rs", ch3, -1), ("rsb", ch3, 1), ("outp", ch4, -1), ("outm", ch4, 1),
                           ("cmfbo", ch4, -1), ("vbcm", ch4, -1), ("vcm", ch4, -1), ("vdda", ch0, -1), ("vss", ch2, -1)):
    label(net, channel, side * EDGE)

# both input tracks end at the outermost input gate
span = max(map(abs, ch1.reach["xp"] + ch1.reach["xm"]))
for net, side in (("xp", -1), ("xm", 1)):
    label(net, ch1, side * span)

for channel in (load, ch0, ch1, ch2, ch3, ch4, ch5):
    channel.draw()

# wells drawn as rectangles, and pSD closed over the gaps between devices
wells = pya.Region(amp.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).sized(350).sized(-350)
for well in wells.each():
    rect("NWell", well.bbox())
implant = pya.Region(amp.begin_shapes_rec(layout.layer(*LAYERS["pSD"])))
rect("pSD", implant.sized(350).sized(-350))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 640, 720)
