"""Shared drawing helpers for the generated xschem leaves (tools/*_sch.py).

Sheet collects xschem lines: devices with their junction areas, labels,
wires and notes, and stacked columns of MOS devices from rail to rail.
"""

L = 0.13
END = 0.29
INNER = 0.38

def fingers(w):
    """Fingers of at most 2 um, so that gate resistance stays low."""
    return max(1, int(round(w / 2.0 + 0.499)))


def junctions(w, ng):
    """as, ad, ps, pd for ng fingers: end diffusions 0.29 um, shared ones 0.38 um."""
    wf = w / ng
    regions = [END] + [INNER] * (ng - 1) + [END]
    source = regions[0::2]
    drain = regions[1::2]
    area = lambda group: sum(wf * length for length in group)
    perimeter = lambda group: sum(2 * (wf + length) for length in group)
    return area(source), area(drain), perimeter(source), perimeter(drain)


def number(value):
    text = "%.4f" % value
    return text.rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = {"l": 0}

    def put(self, line):
        self.lines.append(line)

    def header(self):
        self.put("v {xschem version=3.4.7 file_version=1.2}")
        for key in "GKVSE":
            self.put("%s {}" % key)

    def pins(self, pins, x, y):
        """Pin symbols in the subcircuit's order, as (kind, net)."""
        for index, (kind, net) in enumerate(pins):
            self.put("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, x, y + 40 * index, index + 1, net))

    def label(self, x, y, net, right=True):
        self.count["l"] += 1
        self.put("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if right else 0, self.count["l"], net))

    def wire(self, x1, y1, x2, y2):
        if (x1, y1) != (x2, y2):
            self.put("N %d %d %d %d {}" % (x1, y1, x2, y2))

    def text(self, x, y, words, size=0.2):
        self.put("T {%s} %d %d 0 0 %s %s {}" % (words, x, y, size, size))

    def mos(self, kind, name, x, y, w, gate, bulk, note):
        ng = fingers(w)
        area_s, area_d, per_s, per_d = junctions(w, ng)
        model = "sg13_lv_%smos" % kind
        self.put("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n"
                 "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"\n"
                 "as=%sp ad=%sp ps=%su pd=%su}"
                 % (model, x, y, name, number(L), number(w), ng, model,
                    number(area_s), number(area_d), number(per_s), number(per_d)))
        if gate is not None:
            self.label(x - 20, y, gate, right=False)
        self.label(x + 20, y, bulk)
        if note:
            self.text(x + 110, y - 10, note)

    def capacitor(self, symbol, name, x, y, value, top, bottom, note):
        if symbol == "cap_cmim":
            body = "name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (name, value, value)
        else:
            body = "name=%s model=cparasitic C=%s spiceprefix=X" % (name, value)
        self.put("C {sg13g2_pr/%s.sym} %d %d 0 0 {%s}" % (symbol, x, y, body))
        if top:
            self.label(x, y - 30, top)
        if bottom:
            self.label(x, y + 30, bottom)
        if note:
            self.text(x + 40, y - 10, note)

    def column(self, x, y, items):
        """Series devices from a top rail down to a bottom rail.

        items: ("rail", net), ("tap", key), or (kind, name, w, gate, note).
        A gate of "=" is wired to the next "=" gate of the column.
        Returns the tap points by key.
        """
        points = {}
        cursor = y
        joined = []
        for item in items:
            if item[0] == "rail":
                if cursor != y:
                    self.wire(x + 20, cursor, x + 20, cursor + 20)
                    cursor += 20
                self.label(x + 20, cursor, item[1])
            elif item[0] == "tap":
                points[item[1]] = (x + 20, cursor)
            else:
                kind, name, w, gate, note = item
                self.wire(x + 20, cursor, x + 20, cursor + 20)
                centre = cursor + 50
                self.mos(kind, name, x, centre, w, None if gate == "=" else gate,
                         "vdd" if kind == "p" else "vss", note)
                if gate == "=":
                    joined.append(centre)
                cursor += 80
        for upper, lower in zip(joined[0::2], joined[1::2]):
            middle = upper + 30
            self.wire(x - 20, upper, x - 20, middle)
            self.wire(x - 20, middle, x - 20, lower)
            points["in"] = (x - 20, middle)
        return points

    def inverter(self, x, y, name, wp, wn, net_in, net_out, notes, top="vdd", bottom="vss"):
        """Inverter whose input and output sit at height y + 80."""
        points = self.column(x, y, [("rail", top), ("p", "MP" + name, wp, "=", notes[0]),
                                    ("tap", "out"), ("n", "MN" + name, wn, "=", notes[1]),
                                    ("rail", bottom)])
        if net_in:
            self.wire(x - 60, y + 80, x - 20, y + 80)
            self.label(x - 60, y + 80, net_in, right=False)
        if net_out:
            self.wire(x + 20, y + 80, x + 60, y + 80)
            self.label(x + 60, y + 80, net_out)
        return points

    def link(self, start, end):
        """Horizontal, then vertical."""
        (x1, y1), (x2, y2) = start, end
        self.wire(x1, y1, x2, y1)
        self.wire(x2, y1, x2, y2)
