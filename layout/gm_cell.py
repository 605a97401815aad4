import os
import pya

GRID = 0.005
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

RAIL = (-1.5, -0.7)
TRACK = 0.45
GAP = 0.7
VSS_SPINE = (-3.5, -1.5)
PITCH_RES = 1.32
PAIRS = {}
for a, b in [("xp", "xn"), ("dp", "dn"), ("inp", "inn"), ("outp", "outn"), ("senp", "senn"),
             ("s1", "s2"), ("tk1", "tk2")]:
    PAIRS[a], PAIRS[b] = b, a

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gm_cell")
m4_used = []


def snap(value):
    return round(value / GRID) * GRID


class Frame:
    def __init__(self, x=0.0, y=0.0, flip=False):
        self.x, self.y, self.flip = x, y, flip

    def pt(self, x, y):
        return self.x + x, (self.y - y) if self.flip else (self.y + y)

    def trans(self, x, y):
        gx, gy = self.pt(x, y)
        return pya.DTrans(pya.DTrans.M0 if self.flip else pya.DTrans.R0, pya.DVector(gx, gy))


PLAIN = Frame()


def rect(layer, x1, y1, x2, y2, frame=PLAIN):
    ax, ay = frame.pt(x1, y1)
    bx, by = frame.pt(x2, y2)
    box = pya.DBox(snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def via(level, x, y, frame=PLAIN):
    rect("via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095, frame)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, params, x, y, frame=PLAIN):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), frame.trans(x, y)))


def um(value):
    return ("%.3f" % value).rstrip("0").rstrip(".") + "u"


def m4_segment(x, y0, y1, net):
    lo, hi = min(y0, y1) - 0.145, max(y0, y1) + 0.145
    m4_used.append((x, lo, hi, net))
    rect("m4", x - 0.1, lo, x + 0.1, hi)


def m4_free(x, y0, y1, net):
    lo, hi = min(y0, y1) - 0.145, max(y0, y1) + 0.145
    for ux, ulo, uhi, unet in m4_used:
        if unet != net and abs(ux - x) < 0.42 and lo < uhi + 0.22 and ulo < hi + 0.22:
            return False
    return True


# row items

class Island:
    def __init__(self, net, spine=False):
        self.net, self.spine = net, spine


class Mos:
    def __init__(self, kind, wf, l, strips, gates):
        assert len(strips) == len(gates) + 1
        self.kind, self.wf, self.l = kind, wf, l
        self.strips, self.gates = strips, gates
        self.pitch = l + 0.38
        self.body = len(gates) * self.pitch + 0.3

    def end_strap(self, rail):
        return self.l < 0.62 and any(g != rail for g in self.gates)

    def width(self, rail):
        return self.body + (0.405 if self.end_strap(rail) else 0.0)

    def top(self, rail):
        return self.wf + (0.52 if any(g != rail for g in self.gates) else 0.0)

    def nets(self, rail):
        return [n for n in self.strips + self.gates if n != rail]

    def draw(self, row, x, rail):
        frame, wf, pitch = row.frame, self.wf, self.pitch
        ng = len(self.gates)
        pcell(self.kind, {"w": um(wf * ng), "l": um(self.l), "ng": str(ng)}, x, 0.0, frame)
        centres = [x + 0.15 + i * pitch for i in range(ng + 1)]
        fingers = [x + 0.34 + i * pitch + self.l / 2 for i in range(ng)]

        for centre, net in zip(centres, self.strips):
            if net == rail:
                rect("m1", centre - 0.08, RAIL[1] - 0.05, centre + 0.08, 0.0, frame)
            else:
                rect("m1", centre - 0.105, wf - 0.29, centre + 0.105, wf, frame)
                via(1, centre, wf - 0.145, frame)
                row.strap(centre, wf - 0.29, net)

        runs = []
        for i, net in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1][2] = i
            else:
                runs.append([net, i, i])
        for net, first, last in runs:
            x0 = fingers[first] - self.l / 2
            x1 = fingers[last] + self.l / 2
            contacts = fingers[first:last + 1]
            if net == rail:
                rect("poly", x0, -0.52, x1, -0.14, frame)
                for f in contacts:
                    rect("cont", f - 0.08, -0.425, f + 0.08, -0.265, frame)
                rect("m1", contacts[0] - 0.17, RAIL[1] - 0.05, contacts[-1] + 0.17, -0.2, frame)
                continue
            rect("poly", min(x0, contacts[0] - 0.15), wf + 0.14, max(x1, contacts[-1] + 0.15), wf + 0.52, frame)
            for f in contacts:
                rect("cont", f - 0.08, wf + 0.265, f + 0.08, wf + 0.425, frame)
            if self.l >= 0.62:
                gx = contacts[len(contacts) // 2]
            else:
                gx = x + self.body + 0.3
            rect("m1", min(contacts[0] - 0.17, gx - 0.105), wf + 0.2,
                 max(contacts[-1] + 0.17, gx + 0.105), wf + 0.49, frame)
            via(1, gx, wf + 0.345, frame)
            row.strap(gx, wf + 0.2, net)


# A dummy in a well of its own sits on the well's net. On vdd its p+ diffusion would be
# forward biased into a well held near vs.
def dummy(kind, wf, l, net):
    return Mos(kind, wf, l, [net, net], [net])


class Res:
    # one straight rppd segment, bottom terminal brought out beside the body
    def __init__(self, l, bottom, upper):
        self.l, self.bottom, self.upper = l, bottom, upper

    def width(self, rail):
        return 1.4

    def top(self, rail):
        return self.l + 0.86

    def nets(self, rail):
        return [self.bottom, self.upper]

    def draw(self, row, x, rail):
        frame, px = row.frame, x + 0.2
        pcell("rppd", {"w": "0.5u", "l": um(self.l), "b": "0"}, px, 0.43, frame)
        rect("m1", px + 0.02, 0.0, px + 1.15, 0.3, frame)
        via(1, px + 0.95, 0.15, frame)
        row.strap(px + 0.95, 0.0, self.bottom)
        via(1, px + 0.25, self.l + 0.71, frame)
        row.strap(px + 0.25, self.l + 0.56, self.upper)


class ResChain:
    # straight rppd segments in series, joined on Metal1, both ends on the channel side
    def __init__(self, segments, l, first, last):
        assert segments % 2 == 0
        self.segments, self.l, self.first, self.last = segments, l, first, last

    def width(self, rail):
        return self.segments * PITCH_RES

    def top(self, rail):
        return self.l + 0.86

    def nets(self, rail):
        return [n for n in (self.first, self.last) if n != "vss"]

    def draw(self, row, x, rail, yoff=0.0):
        frame, l = row.frame, self.l
        lower = (yoff, yoff + 0.3)
        upper = (yoff + l + 0.56, yoff + l + 0.86)
        origins = [x + 0.2 + i * PITCH_RES for i in range(self.segments)]
        for px in origins:
            pcell("rppd", {"w": "0.5u", "l": um(l), "b": "0"}, px, yoff + 0.43, frame)
        for i in range(self.segments - 1):
            y0, y1 = lower if i % 2 == 0 else upper
            rect("m1", origins[i] + 0.02, y0, origins[i + 1] + 0.48, y1, frame)
        for px, net in ((origins[0], self.first), (origins[-1], self.last)):
            if net == "vss":
                rect("m1", VSS_SPINE[0], upper[0], px + 0.48, upper[1], frame)
                gy = frame.pt(0.0, sum(upper) / 2)[1]
                for k in range(4):
                    via(1, VSS_SPINE[0] + 0.3 + k * 0.45, gy)
            else:
                via(1, px + 0.25, upper[0] + 0.15, frame)
                row.strap(px + 0.25, upper[0], net)


class Cap:
    def __init__(self, size, upper, lower):
        self.size, self.upper, self.lower = size, upper, lower

    def width(self, rail):
        return self.size + 1.2

    def top(self, rail):
        return self.size + 2.8

    def nets(self, rail):
        return [self.upper, self.lower]

    def draw(self, row, x, rail, yoff=0.0):
        frame, s = row.frame, self.size
        pcell("cmim", {"w": um(s), "l": um(s)}, x + 0.6, yoff + 0.6, frame)
        edge = yoff + s + 1.2
        xb = x + 0.6 + s * 0.25
        xt = x + 0.6 + s * 0.75

        # bottom plate tab
        rect("m5", xb - 0.3, edge - 0.1, xb + 0.3, edge + 0.8, frame)
        via(4, xb, edge + 0.5, frame)
        row.stub(xb, edge + 0.5, self.lower)

        # top plate through its own Metal5 island
        rect("topm1", xt - 0.82, edge - 1.0, xt + 0.82, edge + 1.24, frame)
        rect("topvia1", xt - 0.21, edge + 0.4, xt + 0.21, edge + 0.82, frame)
        rect("m5", xt - 0.31, edge + 0.3, xt + 0.31, edge + 1.6, frame)
        via(4, xt, edge + 1.3, frame)
        row.stub(xt, edge + 1.3, self.upper)


# rows: devices from y = 0 up, rail below, channel above (mirrored when flip)

class Row:
    def __init__(self, name, kind, flip, items, rail=None, order=()):
        self.name, self.kind, self.flip = name, kind, flip
        self.items = items
        self.rail = rail
        self.order = list(order)
        self.frame = None
        self.xs = {}

    def place(self, x0):
        self.placed, self.islands = [], []
        x = x0
        rail, island = self.rail, None
        for item in self.items:
            if isinstance(item, Island):
                if island is not None:
                    x = self.close(island, x) + 2.0
                island = {"net": item.net, "x0": x, "spine": item.spine, "wf": 0.0}
                rail = item.net
                x += 0.8
                continue
            self.placed.append((item, x, rail))
            if island is not None:
                island["wf"] = max(island["wf"], getattr(item, "wf", 0.0))
            x += item.width(rail) + GAP
        if island is not None:
            x = self.close(island, x)
        else:
            x -= GAP
        self.x0, self.x1 = x0, x
        return x

    def close(self, island, x):
        last = x - GAP
        if island["spine"]:
            island["tap"] = None
            island["x1"] = last + 0.8
        else:
            island["tap"] = last + 0.7
            island["x1"] = last + 1.3
        self.islands.append(island)
        return island["x1"]

    def nets(self):
        used = [net for item, x, rail in self.placed for net in item.nets(rail)]
        used += [island["net"] for island in self.islands if island["tap"] is not None]
        found = []
        for net in self.order + used:
            if net in used and net not in found:
                found.append(net)
        return found

    def prepare(self):
        self.reach = max(item.top(rail) for item, x, rail in self.placed)
        self.tracks = {net: self.reach + 0.5 + i * TRACK for i, net in enumerate(self.nets())}

    def setup(self, y):
        self.frame = Frame(0.0, y, self.flip)

    def span(self):
        return self.reach + 0.5 + (len(self.tracks) - 1) * TRACK

    def strap(self, x, y0, net):
        ty = self.tracks[net]
        rect("m2", x - 0.1, y0, x + 0.1, ty + 0.145, self.frame)
        via(2, x, ty, self.frame)
        self.xs.setdefault(net, []).append(x)

    def stub(self, x, y0, net):
        ty = self.tracks[net]
        gx, g0 = self.frame.pt(x, y0)
        gx, g1 = self.frame.pt(x, ty)
        m4_segment(gx, g0, g1, net)
        via(3, x, ty, self.frame)
        self.xs.setdefault(net, []).append(x)

    def track_y(self, net):
        return self.frame.pt(0.0, self.tracks[net])[1]

    def draw(self):
        for item, x, rail in self.placed:
            if isinstance(item, (Cap, ResChain)):
                item.draw(self, x, rail, self.reach - item.top(rail))
            else:
                item.draw(self, x, rail)
        if self.kind == "n":
            self.draw_rail(VSS_SPINE[0], self.x1, "vss")
            x = self.x0 + 0.3
            while x + 0.78 <= self.x1:
                pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, RAIL[0] + 0.01, self.frame)
                x += 8.0
        for island in self.islands:
            net, x0, x1 = island["net"], island["x0"], island["x1"]
            self.draw_rail(x0, VDD_SPINE[1] if island["spine"] else x1, net)
            rect("activ", x0 + 0.3, RAIL[0] + 0.1, x1 - 0.3, RAIL[1] - 0.1, self.frame)
            count = int((x1 - x0 - 0.92) / 0.36) + 1
            for k in range(count):
                cx = x0 + 0.38 + k * 0.36
                rect("cont", cx, RAIL[0] + 0.32, cx + 0.16, RAIL[0] + 0.48, self.frame)
            rect("nwell", x0, RAIL[0] - 0.35, x1, island["wf"] + 0.45, self.frame)
            tap = island["tap"]
            if tap is not None:
                rect("m1", tap - 0.105, RAIL[1] - 0.05, tap + 0.105, 0.3, self.frame)
                via(1, tap, 0.15, self.frame)
                self.strap(tap, 0.0, net)

    def draw_rail(self, x0, x1, net):
        rect("m1", x0, RAIL[0], x1, RAIL[1], self.frame)
        spine = VSS_SPINE if net == "vss" else VDD_SPINE if net == "vdd" else None
        if spine and (x0 <= spine[0] or x1 >= spine[1]):
            for k in range(4):
                for dy in (-0.21, 0.21):
                    via(1, spine[0] + 0.3 + k * 0.45, sum(RAIL) / 2 + dy, self.frame)

    def draw_tracks(self):
        for net, ty in self.tracks.items():
            xs = self.xs.get(net, [])
            if not xs:
                continue
            # the two halves of a differential pair get tracks of one length, so both see the same load
            twin = PAIRS.get(net)
            if twin in self.xs:
                xs = xs + self.xs[twin]
            x0, x1 = min(xs) - 0.145, max(xs) + 0.145
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            if net == "vdd":
                x1 = VDD_SPINE[1]
                for k in range(4):
                    via(2, VDD_SPINE[0] + 0.3 + k * 0.45, ty, self.frame)
            rect("m3", x0, ty - 0.1, x1, ty + 0.1, self.frame)


# sink array: xmsp, xmsn, xnd and xnq on one gate, four rows in common centroid

def sink_row(drains, ends):
    strips = []
    for i, d in enumerate(drains):
        strips.append(d)
        if i < len(drains) - 1 or not ends[1]:
            strips.append("vss")
    if not ends[0]:
        strips.insert(0, "vss")
    gates = ["q"] * (len(strips) - 1)
    sink_dummy = dummy("nmos", 4.0, 10.0, "vss")
    return [sink_dummy, Mos("nmos", 4.0, 10.0, strips, gates), sink_dummy]


S1 = Row("s1", "n", False, sink_row(["xp", "xn", "xp", "dfast", "xn", "xp", "xn"], (True, True)),
         "vss", ["xp", "q", "xn", "dfast"])
S2 = Row("s2", "n", True, sink_row(["xp", "xn", "xp", "xn", "xp", "xn"], (False, False)),
         "vss", ["xp", "q", "xn"])
S3 = Row("s3", "n", False, sink_row(["xn", "xp", "xn", "xp", "xn", "xp"], (False, False)),
         "vss", ["xn", "q", "xp"])
S4 = Row("s4", "n", True, sink_row(["xp", "xn", "q", "dfast", "xp", "xn", "dfast"], (False, True)),
         "vss", ["xn", "q", "xp", "dfast"])

# fold sinks and the nb mirrors
K = Row("k", "n", False, [
    dummy("nmos", 2.0, 10.0, "vss"),
    Mos("nmos", 2.0, 10.0, ["nk", "vss", "xp", "vss", "xn", "vss", "xn", "vss", "xp", "vss"], ["nk"] * 9),
    dummy("nmos", 2.0, 10.0, "vss"),
    Mos("nmos", 2.0, 4.0, ["tk1", "vss", "tk2"], ["nb", "nb"]),
    Mos("nmos", 2.0, 4.0, ["nb", "vss"], ["nb"]),
    Mos("nmos", 0.8, 4.0, ["ta", "vss"], ["nb"]),
    Mos("nmos", 1.6, 4.0, ["vc", "vss"], ["nb"]),
    Mos("nmos", 1.0, 3.0, ["ifold", "vss", "nk"], ["nb", "nb"]),
    Mos("nmos", 1.0, 0.13, ["nb", "vss", "nk"], ["enb", "enb"]),
    Mos("nmos", 1.0, 0.13, ["dfast", "vss"], ["enb"]),
    Mos("nmos", 0.5, 0.13, ["enb", "vss"], ["en"]),
], "vss", ["xp", "nk", "xn", "nb"])

# fast sinks, fold pair, cmfb detectors and the drain loop amplifier
fast_drains = ["xp", "xn", "xp", "xn", "xp", "dfast", "xn", "xp", "xn", "xp", "xn"]
fast_strips = []
for i, d in enumerate(fast_drains):
    fast_strips += [d] if i == len(fast_drains) - 1 else [d, "vss"]
fast_gates = ["f"] * 9 + ["dfast"] * 2 + ["f"] * 9
F = Row("f", "n", True, [
    dummy("nmos", 0.5, 1.0, "vss"),
    Mos("nmos", 0.5, 1.0, fast_strips, fast_gates),
    dummy("nmos", 0.5, 1.0, "vss"),
    Res(1.0, "f", "dfast"),
    dummy("nmos", 8.0, 2.0, "vss"),
    Mos("nmos", 8.0, 2.0, ["xp", "outn"], ["vbc"]),
    Mos("nmos", 8.0, 2.0, ["xn", "outp", "xn"], ["vbc", "vbc"]),
    Mos("nmos", 8.0, 2.0, ["outn", "xp"], ["vbc"]),
    dummy("nmos", 8.0, 2.0, "vss"),
    Mos("nmos", 8.0, 2.0, ["kn", "vss", "dfast"], ["kn", "kn"]),
    Mos("nmos", 4.0, 2.0, ["vbc", "xb"], ["vbc"]),
    dummy("nmos", 1.0, 1.0, "vss"),
    Mos("nmos", 1.0, 1.0, ["s1", "tk1", "s2", "tk1", "s1"], ["senp", "vs", "vs", "senp"]),
    Mos("nmos", 1.0, 1.0, ["s1", "tk2", "s2", "tk2", "s1"], ["senn", "vs", "vs", "senn"]),
    dummy("nmos", 1.0, 1.0, "vss"),
    dummy("nmos", 5.0, 4.0, "vss"),
    Mos("nmos", 5.0, 4.0, ["o1", "ta", "om", "ta", "o1", "ta", "om", "ta", "o1"],
        ["vd", "dr", "dr", "vd", "vd", "dr", "dr", "vd"]),
    dummy("nmos", 5.0, 4.0, "vss"),
], "vss", ["outn", "xp", "vbc", "xn", "outp", "vd"])


# drain holders, each in a well on its own source
def cg_island(net, strips):
    unit = dummy("pmos", 8.0, 1.0, net)
    return [Island(net), unit, Mos("pmos", 8.0, 1.0, strips, ["vc"] * (len(strips) - 1)), unit]


def alternate(a, b, fingers):
    return [a if i % 2 == 0 else b for i in range(fingers + 1)]


CG = Row("cg", "p", False,
         cg_island("dr", ["dr", "q", "dr"])
         + cg_island("dp", alternate("dp", "xp", 12))
         + cg_island("dn", alternate("dn", "xn", 24))
         + cg_island("dp", alternate("dp", "xp", 12))
         + cg_island("dc", alternate("dc", "dfast", 6))
         + [Island("vdd", spine=True),
            Mos("pmos", 4.0, 2.0, ["vbc", "vdd"], ["ib"]),
            Mos("pmos", 2.0, 12.0, ["q", "vdd"], ["ib"]),
            Mos("pmos", 12.0, 6.0, ["dfast", "vdd"], ["ib"])],
         None, ["xp", "dp", "vc", "dn", "xn", "dr"])


# triode pair and replicas in wells on the inputs, bias devices beside them
def triode(strips):
    return Mos("pmos", 8.0, 1.92, strips, ["vg"] * (len(strips) - 1))


def replica(source_right):
    return Mos("pmos", 6.0, 1.92, ["dc", "vs"] if source_right else ["vs", "dc"], ["vg"])


T = Row("t", "p", True, [
    Island("vs"), dummy("pmos", 8.0, 1.92, "vs"), triode(["dr", "vs"]), dummy("pmos", 8.0, 1.92, "vs"),
    Island("inp"), replica(True), dummy("pmos", 8.0, 1.92, "inp"), triode(alternate("vs", "dp", 6)),
    dummy("pmos", 8.0, 1.92, "inp"),
    Island("inn"), replica(True), dummy("pmos", 8.0, 1.92, "inn"), triode(alternate("vs", "dn", 12)),
    dummy("pmos", 8.0, 1.92, "inn"), replica(False),
    Island("inp"), dummy("pmos", 8.0, 1.92, "inp"), triode(alternate("vs", "dp", 6)),
    dummy("pmos", 8.0, 1.92, "inp"), replica(False),
    Island("vdd", spine=True),
    Mos("pmos", 8.0, 2.0, ["vdd", "ib", "vdd"], ["ib", "ib"]),
    Mos("pmos", 8.0, 2.0, ["nb", "vdd"], ["ib"]),
    Mos("pmos", 4.0, 2.0, ["o1", "vdd", "om"], ["om", "om"]),
    Mos("pmos", 8.0, 1.0, ["vc", "vdd"], ["o1"]),
    Mos("pmos", 4.0, 1.0, ["s1", "vdd", "s2"], ["s1", "s2"]),
    Mos("pmos", 0.6, 1.0, ["dfast", "vdd", "kn"], ["s1", "s2"]),
    Mos("pmos", 4.2, 1.0, ["dfast", "cmfull", "kn"], ["s1", "s2"]),
    Mos("pmos", 1.0, 0.13, ["ib", "vdd", "enb"], ["en", "en"]),
], None, ["inp", "dp", "vg", "dn", "inn", "vs"])


# loads with the fold reference
def load_row(name, flip, middle, extra=()):
    drains = ["outn", "outp", "outp", "outn"] + middle + ["outn", "outp", "outp", "outn"]
    strips = ["vdd"]
    for d in drains:
        strips += [d, "vdd"]
    gates = ["lf"] * 8 + ["ifold"] * 4 + ["lf"] * 8
    unit = dummy("pmos", 8.0, 6.0, "vdd")
    return Row(name, "p", flip, [Island("vdd", spine=True), unit, Mos("pmos", 8.0, 6.0, strips, gates), unit]
               + list(extra), None, ["nk", "outn", "lf", "outp", "ifold"])


L1 = load_row("l1", False, ["ifold", "nk"], [Res(2.0, "lf", "ifold")])
L2 = load_row("l2", True, ["nk", "ifold"])
L3 = load_row("l3", False, ["ifold", "nk"])

# resistors and capacitors
TOP = Row("top", "n", True, [
    ResChain(20, 30.7, "vss", "xb"),
    ResChain(2, 28.5, "vcz", "vc"),
    Cap(36.0, "o1", "vcz"),
    Cap(26.0, "vg", "vs"),
    Cap(10.0, "lf", "vdd"),
], None, ["xb", "vcz", "vc", "o1", "vg", "vs", "lf", "vdd"])

ROWS = [S1, S2, S3, S4, K, F, CG, T, L1, L2, L3, TOP]

# floorplan

width = max(row.place(0.0) for row in ROWS)
VDD_SPINE = (width + 1.5, width + 3.5)

pairs = [(S1, S2), (S3, S4), (K, F), (CG, T), (L1, L2), (L3, TOP)]
between = {(S2, S3): 2.2, (S4, K): 2.2, (F, CG): 4.35, (T, L1): 5.7, (L2, L3): 2.2}
for row in ROWS:
    row.prepare()
previous = None
for lower, upper in pairs:
    y = 0.0 if previous is None else previous.frame.y + between[(previous, lower)]
    lower.setup(y)
    upper.setup(y + lower.span() + 0.6 + upper.span())
    previous = upper

for row in ROWS:
    row.draw()

# risers between channels

tracks_by_net = {}
for row in ROWS:
    for net in row.tracks:
        if row.xs.get(net):
            tracks_by_net.setdefault(net, []).append(row)
for net, rows in tracks_by_net.items():
    if len(rows) < 2 or net == "vdd":
        continue
    ys = [row.track_y(net) for row in rows]
    xs = sorted(x for row in rows for x in row.xs[net])
    preferred = xs[len(xs) // 2]
    for k in range(400):
        step = (k + 1) // 2 * (1 if k % 2 else -1)
        x = snap(preferred + step * 0.45)
        if 0.5 < x < width - 0.5 and m4_free(x, min(ys), max(ys), net):
            break
    else:
        raise RuntimeError("no column for " + net)
    m4_segment(x, min(ys), max(ys), net)
    for row, ty in zip(rows, ys):
        via(3, x, ty)
        row.xs[net].append(x)

for row in ROWS:
    row.draw_tracks()

# supply spines
y_low = S1.frame.y + RAIL[0]
y_high = TOP.frame.y - RAIL[0]
rect("m2", VSS_SPINE[0], y_low, VSS_SPINE[1], y_high)
rect("m2", VDD_SPINE[0], y_low, VDD_SPINE[1], y_high)

# ports
label("m2", "vss", sum(VSS_SPINE) / 2, y_low + 1.0)
label("m2", "vdd", sum(VDD_SPINE) / 2, y_low + 1.0)
for net in ["inp", "inn", "outp", "outn", "senp", "senn", "vs", "vd", "vg", "ib", "ifold", "en", "cmfull"]:
    row = tracks_by_net[net][0]
    label("m3", net, min(row.xs[net]), row.track_y(net))

bbox = top.dbbox()
print("cell %.2f x %.2f um" % (bbox.width(), bbox.height()))
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/gm_cell.gds")
