import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "label": (70, 5),
}

SD = 0.29            # source or drain column
ISLAND_GAP = 0.8
RING_CLEAR = 0.45    # devices to the inner edge of their tap ring
TAP = 0.41           # tap ring width
TRACK = 0.7          # met3 track pitch in a channel
TRUNK = 0.7          # met4 trunk pitch
PART_GAP = 3.0       # between rows that share a channel
RES_PITCH = {0.35: 1.2, 0.69: 1.6}
RES_HEAD = 2.08      # poly beyond the body at each end of a resistor segment
LANES = {"top": (1.13, 0.66, 0.19), "bottom": (-0.19, -0.66, -1.13, -1.6)}   # met2 jumpers over the heads, clear of the end pads


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# NETLIST

def read_netlist(path):
    """{cell: (ports, {instance: (nodes, model, sizes)})} of a SPICE file."""
    cells, devices = {}, None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            devices = {}
            cells[words[1]] = (words[2:], devices)
        elif words[0][0] in "xX" and devices is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            sizes = {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            devices[words[0].upper()] = (nodes[:-1], nodes[-1].replace("sky130_fd_pr__", ""), sizes)
    return cells


def segments(item):
    """Tokens of a placement string, with NAME:N standing for N copies."""
    tokens = []
    for word in item.split():
        name, _, count = word.partition(":")
        tokens += [name] * int(count or 1)
    return tokens


# DRAWING

class Drawing:
    def __init__(self, name, plan):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.ports, self.devices = read_netlist(ROOT / "cells" / f"{name}.spice")[name]
        self.tiers = [tier if isinstance(tier, list) else [tier] for tier in plan["rows"]]   # rows side by side share a channel
        self.beside = plan.get("beside", {})   # sense pins drawn at the pin of the net they sense
        self.uses = Counter(token for tier in self.tiers for row in tier for item in row["items"]
                            for strip in (item.split(":", 1)[1].split(",") if row["kind"] == "iso" else [item]) for token in segments(strip))
        self.labelled = set()
        self.pads = []       # (x, y, net): met2 pads that rise into the channel above their row

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.square("via1", x, y, 0.075)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def cuts(self, layer, x, y1, y2, pitch, horizontal=False):
        """A line of 0.17 um cuts centred on x, spread evenly between y1 and y2."""
        count = max(1, int((y2 - y1 - 0.17) / pitch + 1e-6) + 1)
        start = snap(y1 + (y2 - y1 - 0.17 - (count - 1) * pitch) / 2)
        for index in range(count):
            low = snap(start + index * pitch)
            self.box(layer, *((low, x - 0.085, low + 0.17, x + 0.085) if horizontal else (x - 0.085, low, x + 0.085, low + 0.17)))

    # MOS

    def strip(self, x, y0, item):
        """Fingers in a line; neighbours that share a net share a diffusion. D is a dummy on the rail beside it."""
        tokens = segments(item)
        real = [self.devices[token] for token in tokens if token != "D"]
        model, length = real[0][1], real[0][2]["l"]
        width = snap(real[0][2]["w"] / self.uses[next(token for token in tokens if token != "D")])
        fingers, left = [], None
        for at, token in enumerate(tokens):
            if token == "D":
                fingers.append(None)
                continue
            (drain, gate, source, _), kind, sizes = self.devices[token]
            assert kind == model and sizes["l"] == length and snap(sizes["w"] / self.uses[token]) == width, token
            after = tokens[at + 1] if at + 1 < len(tokens) else "D"
            following = self.devices[after][0][::2] if after != "D" else ()
            if left in (drain, source):
                turn = left == drain
            else:
                turn = after == "D" or (source in following and drain not in following)   # dummies sit on sources
            ends = (drain, source) if turn else (source, drain)
            fingers.append((ends[0], gate, ends[1]))
            left = ends[1]
        for at, finger in enumerate(fingers):
            if finger is None:
                after = next((one for one in fingers[at + 1:] if one), None)
                rail = fingers[at - 1][2] if at else after[0]
                fingers[at] = (rail, rail, rail)
        islands = []
        for finger in fingers:
            if not islands or islands[-1][-1][2] != finger[0]:
                islands.append([])
            islands[-1].append(finger)
        for island in islands:
            x = self.island(x, y0, width, length, model, island) + ISLAND_GAP
        return x - ISLAND_GAP, y0 + width

    def island(self, x0, y0, width, length, model, fingers):
        # Short gates get wider columns, so that the met2 risers of a gate and its columns keep their spacing.
        column = max(SD, snap(0.84 - length))
        top, x = y0 + width, x0
        self.column(x, y0, width, fingers[0][0], column)
        x += column
        for left, gate, right in fingers:
            self.box("poly", x, y0 - 0.13, x + length, top + 0.49)
            centre = snap(x + length / 2)
            self.square("licon", centre, top + 0.325, 0.085)
            self.box("npc", centre - 0.185, top + 0.14, centre + 0.185, top + 0.51)
            self.box("li", centre - 0.125, top + 0.16, centre + 0.125, top + 0.49)
            self.square("mcon", centre, top + 0.325, 0.085)
            self.box("met1", centre - 0.16, top + 0.165, centre + 0.16, top + 0.485)
            self.square("via1", centre, top + 0.325, 0.075)
            self.box("met2", centre - 0.13, top + 0.165, centre + 0.13, top + 0.485)
            self.pads.append((centre, top + 0.485, gate))
            x += length
            self.column(x, y0, width, right, column)
            x += column
        self.box("diff", x0, y0, x, top)
        self.box("psdm" if model.startswith("pfet") else "nsdm", x0 - 0.125, y0 - 0.125, x + 0.125, top + 0.125)
        if model.endswith("lvt"):
            self.box("lvtn", x0 - 0.18, y0 - 0.18, x + 0.18, top + 0.18)
        return x

    def column(self, x, y0, width, net, size=SD):
        centre = snap(x + size / 2)
        self.cuts("licon", centre, y0 + 0.08, y0 + width - 0.08, 0.34)
        self.box("li", centre - 0.085, y0, centre + 0.085, y0 + width)
        self.cuts("mcon", centre, y0 + 0.06, y0 + width - 0.08, 0.36)
        self.box("met1", centre - 0.13, y0, centre + 0.13, y0 + width - 0.02)
        self.square("via1", centre, y0 + width - 0.18, 0.075)
        self.box("met2", centre - 0.13, y0 + width - 0.34, centre + 0.13, y0 + width - 0.02)
        self.pads.append((centre, y0 + width - 0.02, net))

    def devices_row(self, x, y, items):
        """Islands of every item side by side, bottoms at y. Returns the inner box of their ring."""
        top = y
        for item in items:
            x, high = self.strip(x, y, item)
            x += ISLAND_GAP
            top = max(top, high)
        return x - ISLAND_GAP, top

    def ring(self, x1, y1, x2, y2, net, implant):
        """A tap ring around the box, tied to net at its top left corner. Returns its outer box."""
        sides = [(x1 - TAP, y1 - TAP, x2 + TAP, y1), (x1 - TAP, y2, x2 + TAP, y2 + TAP), (x1 - TAP, y1, x1, y2), (x2, y1, x2 + TAP, y2)]
        for side in sides:
            for layer in ("tap", "li", "met1"):
                self.box(layer, *side)
            self.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        for y in (y1 - TAP / 2, y2 + TAP / 2):
            for layer in ("licon", "mcon"):
                self.cuts(layer, y, x1 - 0.3, x2 + 0.3, 0.5, horizontal=True)
        for x in (x1 - TAP / 2, x2 + TAP / 2):
            for layer in ("licon", "mcon"):
                self.cuts(layer, x, y1 + 0.1, y2 - 0.1, 0.5)
        self.square("via1", x1 - TAP / 2, y2 + TAP / 2, 0.075)
        self.box("met2", x1 - TAP / 2 - 0.13, y2 + 0.045, x1 - TAP / 2 + 0.13, y2 + TAP)
        self.pads.append((x1 - TAP / 2, y2 + TAP, net))
        return x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP

    def mos_row(self, y, row):
        """NMOS on the substrate in a VSS ring, or PMOS in an n-well in a VDD ring."""
        y1 = y + TAP + RING_CLEAR + 0.13
        x2, top = self.devices_row(TAP + RING_CLEAR, y1, row["items"])
        pmos = row["kind"] == "p"
        outer = self.ring(TAP, y1 - 0.13 - RING_CLEAR, x2 + RING_CLEAR, top + 0.49 + RING_CLEAR,
                          "VDD" if pmos else "VSS", "nsdm" if pmos else "psdm")
        if pmos:
            self.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
            return outer[3] + 0.18
        return outer[3]

    def iso_row(self, y, row):
        """NMOS groups, each in a p-well of its own over one deep n-well, ringed by an n-well tied to VDD."""
        x, holes = 1.9, []
        base = y + 1.9 + TAP + RING_CLEAR + 0.13
        for item in row["items"]:
            net, _, strips = item.partition(":")
            x2, top = self.devices_row(x + TAP + RING_CLEAR, base, strips.split(","))
            outer = self.ring(x + TAP, base - 0.13 - RING_CLEAR, x2 + RING_CLEAR, top + 0.49 + RING_CLEAR, net.strip(), "psdm")
            holes.append((outer[0] - 0.3, outer[2] + 0.3, outer[3] + 0.3))
            x = outer[2] + 0.3 + 1.2 + 0.3
        inner = db.DBox(holes[0][0], y + 1.6, holes[-1][1], max(hole[2] for hole in holes))
        well = db.Region(inner.enlarged(1.6, 1.6).to_itype(0.001))
        for left, right, _ in holes:
            well -= db.Region(db.DBox(left, inner.bottom, right, inner.top).to_itype(0.001))
        self.cell.shapes(self.layout.layer(*LAYERS["nwell"])).insert(well)
        dnwell = inner.enlarged(1.03, 1.03)
        self.box("dnwell", dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
        self.ring(inner.left - 0.5, inner.bottom - 0.5, inner.right + 0.5, inner.top + 0.5, "VDD", "nsdm")
        return inner.top + 1.6

    # RESISTORS

    def resistor_row(self, y, row):
        x, top = 1.0, y
        for item in row["items"]:
            x, high = self.resistors(x, y + 0.5, segments(item))
            x += 2.0
            top = max(top, high)
        return top + 0.5

    def resistors(self, x0, y0, tokens):
        """Straight segments in a line. Each resistor runs through its own segments in the order given,
        joined alternately at the bottom and the top, so that both its ends are at the top. R is a floating dummy segment."""
        count = Counter(token for token in tokens if token != "R")
        width = self.devices[next(iter(count))][2]["w"]
        body = snap(self.devices[next(iter(count))][2]["l"] / count[next(iter(count))])
        assert all(snap(self.devices[name][2]["l"] / count[name]) == body for name in count), tokens
        pitch = RES_PITCH[width]
        bottom, top = y0 + RES_HEAD, y0 + RES_HEAD + body
        xs = [snap(x0 + 0.5 + at * pitch) for at in range(len(tokens))]
        for x, token in zip(xs, tokens):
            self.box("poly", x - width / 2, bottom - RES_HEAD, x + width / 2, top + RES_HEAD)
            if token == "R":
                continue
            self.box("polyres", x - width / 2, bottom, x + width / 2, top)
            metal = max(0.16, width / 2 - 0.05)
            for low, high in ((bottom - 2.0, bottom), (top, top + 2.0)):
                self.box("licon", x - 0.095, low, x + 0.095, high)
                self.box("li", x - max(width, 0.35) / 2, low - 0.08, x + max(width, 0.35) / 2, high + 0.08)
                for column in ((x,) if width < 0.5 else (x - 0.18, x + 0.18)):
                    self.cuts("mcon", column, low, high, 0.36)
                self.box("met1", x - metal, low - 0.055, x + metal, high + 0.05)
        self.box("npc", xs[0] - width / 2 - 0.095, bottom - RES_HEAD - 0.095, xs[-1] + width / 2 + 0.095, top + RES_HEAD + 0.095)
        self.box("psdm", xs[0] - width / 2 - 0.11, bottom - RES_HEAD - 0.11, xs[-1] + width / 2 + 0.11, top + RES_HEAD + 0.11)
        self.box("rpm", xs[0] - width / 2 - 0.46, bottom - RES_HEAD - 0.2, xs[-1] + width / 2 + 0.46, top + RES_HEAD + 0.2)
        lanes = {"top": [], "bottom": []}
        for name in count:
            places = [at for at, token in enumerate(tokens) if token == name]
            assert len(places) % 2 == 0 and self.devices[name][2]["w"] == width, name
            nodes = self.devices[name][0]
            for end, at in ((nodes[0], places[0]), (nodes[1], places[-1])):
                self.via1(xs[at], top + 1.6)
                self.pads.append((xs[at], top + 1.76, end))
            for step, (one, other) in enumerate(zip(places, places[1:])):
                side = "bottom" if step % 2 == 0 else "top"
                if other == one + 1:
                    edge = bottom - 1.0 if side == "bottom" else top + 1.0
                    self.box("met1", xs[one], edge - 0.25, xs[other], edge + 0.25)
                    continue
                lane = next(n for n in range(len(LANES[side])) if all(o > xs[other] + 0.5 or e < xs[one] - 0.5 for n2, o, e in lanes[side] if n2 == n))
                lanes[side].append((lane, xs[one], xs[other]))
                level = (bottom if side == "bottom" else top) + LANES[side][lane]
                self.via1(xs[one], level)
                self.via1(xs[other], level)
                self.box("met2", xs[one], level - 0.16, xs[other], level + 0.16)
        return xs[-1] + pitch - 0.5, top + RES_HEAD

    # CAPACITOR

    def mim_row(self, y, row):
        x, top = 0.0, y
        for name in row["items"]:
            (plate, bottom_plate, *_), _, sizes = self.devices[name]
            left, low = x + 1.5, y + 0.5
            right, high = left + sizes["w"], low + sizes["l"]
            self.box("capm", left, low, right, high)
            self.box("met3", x, low - 0.2, right + 0.2, high + 0.2)
            self.box("met4", left + 0.1, low + 0.1, right + 2.2, high - 0.1)
            count = int((sizes["w"] - 0.6) / 0.8)
            for column in range(count + 1):
                for line in range(int((sizes["l"] - 0.6) / 0.8) + 1):
                    self.square("via3", left + 0.4 + column * 0.8, low + 0.4 + line * 0.8, 0.1)
            self.stack(x + 0.4, high - 0.3, bottom_plate, 2)
            self.stack(right + 2.0, high - 0.3, plate, 3)
            x, top = right + 4.0, max(top, high + 0.2)
        return top + 1.2

    def stack(self, x, y, net, metal):
        """Vias from met3 (or met4) down to a met2 pad that rises into the channel."""
        if metal == 3:
            self.square("via3", x, y, 0.1)
            self.box("met3", x - 0.2, y - 0.35, x + 0.2, y + 0.35)
        self.square("via2", x, y, 0.1)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.pads.append((x, y + 0.185, net))

    # WIRING

    def draw(self):
        top, rows = self.cell, []
        self.keepouts = []   # (tier, x1, x2): MIM plates, which no trunk may cross
        for tier in self.tiers:
            cell, height, pads, x = self.layout.create_cell(f"{top.name}_row{len(rows)}"), 0.0, [], 0.0
            for index, row in enumerate(tier):
                self.cell, self.pads = self.layout.create_cell(f"{cell.name}_{index}"), []
                high = {"n": self.mos_row, "p": self.mos_row, "iso": self.iso_row, "res": self.resistor_row, "mim": self.mim_row}[row["kind"]](0.0, row)
                cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, 0)))
                if row["kind"] == "mim":
                    self.keepouts.append((len(rows), x + self.cell.dbbox().left, x + self.cell.dbbox().right))
                pads += [(x + px, py, net) for px, py, net in self.pads]
                height, x = max(height, high), x + self.cell.dbbox().right + PART_GAP
            rows.append((cell, height, pads))
        self.cell = top

        # TRUNKS
        # A net used by more than one row rises on a met4 trunk over the cell, in the free slot nearest the middle of its pads.
        spans = [{net: [x for x, _, name in pads if name == net] for *_, net in pads} for _, _, pads in rows]
        reach = {net: [at for at, span in enumerate(spans) if net in span] for span in spans for net in span}
        trunk_x, taken = {}, []
        for net in sorted((net for net in reach if len(reach[net]) > 1), key=lambda net: (reach[net][0] - reach[net][-1], net)):
            first, last = reach[net][0], reach[net][-1]
            xs = sorted(x for at in reach[net] for x in spans[at][net])
            middle = round(xs[len(xs) // 2] / TRUNK)
            for step in sorted(range(-400, 400), key=abs):
                x = snap((middle + step) * TRUNK)
                if all(abs(x - other) > TRUNK / 2 or high < first or low > last for other, low, high in taken) and \
                        all(not low - 1.0 < x < high + 1.0 for at, low, high in self.keepouts if first < at <= last):
                    break
            trunk_x[net] = x
            taken.append((x, first, last))

        # CHANNELS
        # Tracks are packed left to right, so that nets whose spans do not overlap share a level.
        y, levels = 0.0, {}
        for (cell, height, pads), span in zip(rows, spans):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y)))
            base = y + height + 0.8
            ends = []
            reach_of = {net: span[net] + ([trunk_x[net]] if net in trunk_x else []) for net in span}
            for net in sorted(span, key=lambda net: min(reach_of[net])):
                xs = reach_of[net]
                label_x = min(xs) - 0.1

                # A sense track runs on to the pin of its sensed net, so that the level above ties them with a short strap.
                # It runs to the sensed net's trunk instead where that net has no pad in this channel.
                if net in self.beside:
                    sensed = self.beside[net]
                    anchor = min(reach_of[sensed]) if sensed in reach_of else trunk_x[sensed]
                    xs = xs + [anchor]
                    label_x = anchor - 0.1
                low, high = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.6)
                lane = next((at for at, end in enumerate(ends) if end + 0.3 <= low), len(ends))
                ends[lane:lane + 1] = [high]
                level = base + TRACK * lane
                self.box("met3", low, level - 0.2, high, level + 0.2)
                for x, bottom, name in pads:
                    if name == net:
                        self.box("met2", x - 0.1, y + bottom - 0.05, x + 0.1, level)
                        self.box("met2", x - 0.14, level - 0.185, x + 0.14, level + 0.185)
                        self.square("via2", x, level, 0.1)
                if net in trunk_x:
                    self.square("via3", trunk_x[net], level, 0.1)
                    levels.setdefault(net, []).append(level)
                if net in self.ports and net not in self.labelled:
                    self.labelled.add(net)
                    self.cell.shapes(self.layout.layer(*LAYERS["label"])).insert(db.DText(net, label_x, level))
            y = base + TRACK * len(ends) + 0.8
        for net, spots in levels.items():
            self.box("met4", trunk_x[net] - 0.2, min(spots) - 0.2, trunk_x[net] + 0.2, max(spots) + 0.2)
        assert set(self.ports) <= self.labelled, set(self.ports) - self.labelled
        top.flatten(-1, True)


# PLACEMENT

PLANS = {
    "bias_ref": {
        "rows": [
            {"kind": "mim", "items": ["XCDL"]},
            {"kind": "res", "items": ["XRS:6", "XRD1:32", "XRD2:48", "XRQS:6", "XRQ:12"]},
            {"kind": "n", "items": ["D XMN2A XMN2B XMN2C XMN2D D", "D XMN1 D", "D XSU2 D", "D XMN2E XMN2F XMN2G XMN2H D",
                                    "D XCQN2A XCQN2B XCQN2C XCQN2D XCQN1 XCQN2E XCQN2F XCQN2G XCQN2H D", "XCQIN", "XSU3", "XSUPD", "XVDDAPD", "XFI1", "XMPD2 XDLR XDLN XFN1 XFN2", "XIPD1", "XIPD5"]},
            {"kind": "p", "items": ["D XMP1 XMP2 XO1 XO2 XO3 XO4 XO5 D", "D XCQP1 XCQP2 D", "XCQIP", "XDLP", "XSU0", "XSU1",
                                    "XMPD1", "XFI2", "XFP1 XFP2", "XIPD2", "XIPD6"]},
            {"kind": "p", "items": ["XHDR1:4 XHDR2:4"]},
        ],
    },
    "iccii": {
        "beside": {"XS": "X", "XC": "X"},
        "rows": [
            {"kind": "res", "items": [
                "R XRNSINK1:5 XRNSINK2:5 XRNREF:5 XRNSINK3:5 XRNSINK4:10 XRNSINK3:5 XRNREF:5 XRNSINK2:5 XRNSINK1:5 R",
                "R XRNZOUT1:5 XRNZOUT2:5 XRNZIN:5 XRNZOUT3:5 XRNZOUT4:10 XRNZOUT3:5 XRNZIN:5 XRNZOUT2:5 XRNZOUT1:5 R",
                "XRNTURN:10 XRREF_SHIFT:10"]},
            {"kind": "n", "items": [
                "D XNTAIL XNY_TAIL_IN XNX_TAIL_REF XNY_TAIL_REF XNX_TAIL_IN:2 XNY_TAIL_REF XNX_TAIL_REF XNY_TAIL_IN XNTAIL D",
                "XPD_IBIAS XPD_NBIAS XPD_NTAIL XPD_ZGATE XNPSPLIT_ON"]},
            {"kind": "res", "items": [
                "R XRY_IN XRY_REF:2 XRY_IN:2 XRY_REF:2 XRY_IN XRX_IN XRX_REF:2 XRX_IN:2 XRX_REF:2 XRX_IN R",
                "R XRPZSRC1:5 XRPZSRC2:5 XRPTURN:5 XRPZSRC3:5 XRPZSRC4:10 XRPZSRC3:5 XRPTURN:5 XRPZSRC2:5 XRPZSRC1:5 R",
                "XRPTAIL:10 XRPSPLIT_SRC:10",
                "XRPSPLIT:28",
                "XRPSHIFT:4"]},
            [{"kind": "iso", "items": [
                "y_well: D XNY_IN XNY_REF:2 XNY_IN:2 XNY_REF:2 XNY_IN D",
                "x_well: D XNX_IN XNX_REF:2 XNX_IN:2 XNX_REF:2 XNX_IN D"]},
             {"kind": "n", "items": [
                "D XNSINK1 XNSINK2 XNREF XNSINK3 XNSINK4 XNTURN D",
                "D XNZOUT1 XNZOUT2 XNZIN XNZOUT3 XNZOUT4 D",
                "D XNSINK_CAS1 XNSINK_CAS2 XNREF_CAS XNSINK_CAS3 XNSINK_CAS4 XNTURN_CAS D",
                "D XNZOUT_CAS1 XNZOUT_CAS2 XNZIN_CAS XNZOUT_CAS3 XNZOUT_CAS4 D"]}],
            [{"kind": "mim", "items": ["XCCOMP"]},
             {"kind": "p", "items": [
                "D XPLOAD_IN1 XPLOAD_OUT1 XPLOAD_OUT2 XPLOAD_IN2 D",
                "D XPOUT1 XPOUT2 XPOUT3 XPOUT4 XPOUT5 D",
                "D XPZSRC1 XPZSRC2 XPTURN XPZSRC3 XPZSRC4 XPTAIL XPSPLIT_SRC D",
                "XPD_PBIAS XPD_PCAS XPD_PSPLIT"]}],
            {"kind": "p", "items": [
                "D XPLOAD_IN_CAS1:4 XPLOAD_OUT_CAS1:4 XPLOAD_OUT_CAS2:4 XPLOAD_IN_CAS2:4 D",
                "D XPSPLIT1:2 XPSPLIT2:2 XPSPLIT3:2 XPSPLIT4:2 XPSPLIT5:4 XPSPLIT4:2 XPSPLIT3:2 XPSPLIT2:2 XPSPLIT1:2 D",
                "D XPZSRC_CAS1:4 XPZSRC_CAS2:4 XPZSRC_CAS3:4 XPZSRC_CAS4:4 D",
                "D XPTURN_CAS:4 XPTAIL_CAS:4 D"]},
            {"kind": "res", "items": [
                "R XRLOAD_IN1:3 XRLOAD_OUT1:3 XRLOAD_OUT2:3 XRLOAD_IN2:6 XRLOAD_OUT2:3 XRLOAD_OUT1:3 XRLOAD_IN1:3 R",
                "R XRSPLIT1:3 XRSPLIT2:3 XRSPLIT3:3 XRSPLIT4:3 XRSPLIT5:6 XRSPLIT4:3 XRSPLIT3:3 XRSPLIT2:3 XRSPLIT1:3 R"]},
        ],
    },
}


def main(names):
    for name in names or PLANS:
        drawing = Drawing(name, PLANS[name])
        drawing.draw()
        target = ROOT / "build" / "gds" / f"{name}.gds"
        target.parent.mkdir(parents=True, exist_ok=True)
        drawing.layout.write(str(target))
        box = drawing.cell.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
