#!/usr/bin/env python3
"""Writes xschem/lnta.sch. Run from the repository root.

The enable inverter, the replica bias, the cascode gate follower and the gate
node run left to right into the cascode stack. The replica diode, the cascode
gate line and the gate node are wired. The cell's pins, enb and the rails are
labels.
"""

import sys

from sheet import Sheet, number

# name: type, w, l, ng, as, ad, ps, pd (um, um2)
# junctions: 0.29 um for every diffusion, perimeters without the gate edges
DEVICES = {
    "M1": ("n", 192, 0.13, 48, 29, 27.84, 22.5, 13.92),
    "M2": ("n", 192, 0.13, 48, 29, 27.84, 22.5, 13.92),
    "M3": ("n", 12.3, 0.13, 3, 2.378, 2.378, 5.26, 5.26),
    "M9": ("n", 12.3, 0.13, 3, 2.378, 2.378, 5.26, 5.26),
    "M10": ("p", 16, 0.5, 4, 3.48, 2.32, 9.74, 1.16),
    "M4": ("n", 1, 0.13, 1, 0.29, 0.29, 1.58, 1.58),
    "M5": ("n", 1, 0.13, 1, 0.29, 0.29, 1.58, 1.58),
    "M6": ("p", 1, 1, 1, 0.29, 0.29, 1.58, 1.58),
    "M7": ("n", 0.5, 0.13, 1, 0.145, 0.145, 1.08, 1.08),
    "M8": ("p", 1, 0.13, 1, 0.29, 0.29, 1.58, 1.58),
}

TOP = -120
BOTTOM = 340


class Leaf(Sheet):
    def fet(self, name, x, y, gate, bulk, note, flip=False):
        """Gate on the left, or on the right when flipped."""
        kind, w, l, ng, area_s, area_d, per_s, per_d = DEVICES[name]
        model = "sg13_lv_%smos" % kind
        self.put("C {sg13g2_pr/%s.sym} %d %d 0 %d {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n"
                 "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"\n"
                 "as=%sp ad=%sp ps=%su pd=%su}"
                 % (model, x, y, 1 if flip else 0, name, number(l), number(w), ng, model,
                    number(area_s), number(area_d), number(per_s), number(per_d)))
        side = -1 if flip else 1
        if gate:
            self.label(x - 20 * side, y, gate, right=flip)
        if bulk:
            self.label(x + 20 * side, y, bulk, right=not flip)
        if note:
            self.note(x + 110, y, note)

    def note(self, x, y, lines):
        """One or more lines, centred on y."""
        if isinstance(lines, str):
            lines = [lines]
        self.text(x, y - 7 - 7 * (len(lines) - 1), "\n".join(lines))

    def resistor(self, name, x, y, w, l, note):
        self.put("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%su l=%su model=rppd body=vss spiceprefix=X b=0 m=1}"
                 % (x, y, name, number(w), number(l)))
        self.note(x + 170, y, note)

    def shunt(self, symbol, name, x, y, value, note):
        """Capacitor hung from a wire at height y, its lower end taken to vss at the bottom."""
        self.capacitor(symbol, name, x, y + 30, value, None, None, None)
        self.note(x + 130, y + 30, note)
        self.wire(x, y + 60, x, BOTTOM)
        self.label(x, BOTTOM, "vss")

    def stack(self, x, y, items, top=None, bottom=None):
        """Series devices down a column at a pitch of 100, the first centred at y.

        items alternate nets and devices (name, gate, bulk, note[, flip]). A
        flipped device keeps its drain and source on the column. A net between
        two devices has its point halfway down the wire that joins them. The
        end nets are taken to top and bottom and labelled there when given.
        """
        points = {items[0]: (x + 20, y - 30)}
        for index in range(1, len(items), 2):
            name, gate, bulk, note = items[index][:4]
            flip = len(items[index]) > 4
            centre = y + 100 * (index // 2)
            self.fet(name, x + 40 if flip else x, centre, gate, bulk, note, flip)
            if index + 2 < len(items):
                self.path((x + 20, centre + 30), (x + 20, centre + 50), (x + 20, centre + 70))
                points[items[index + 1]] = (x + 20, centre + 50)
            else:
                points[items[index + 1]] = (x + 20, centre + 30)
        for net, end in ((items[0], top), (items[-1], bottom)):
            if end is not None:
                self.wire(*points[net], x + 20, end)
                self.label(x + 20, end, net)
                points[net] = (x + 20, end)
        return points

    def path(self, *points):
        for start, end in zip(points, points[1:]):
            self.wire(*start, *end)


def main(path):
    sheet = Leaf()
    sheet.header()

    pins = [("iopin", "gate"), ("iopin", "source"), ("iopin", "drain"), ("ipin", "ib"), ("ipin", "en"),
            ("iopin", "vdd"), ("iopin", "vss")]
    sheet.pins(pins, -1400, -600)

    sheet.text(-1400, -800, "lnta: inductively degenerated cascode, gate bias from a cascoded replica", 0.4)
    sheet.text(-1400, -740, "drawn by tools/lnta_sch.py, which is the source. Edit sizes there.", 0.25)

    # enable inverter
    inverter = -1000
    sheet.text(inverter - 80, -240, "enable", 0.3)
    points = sheet.stack(inverter, 0, [
        "vdd", ("M8", None, "vdd", "enable inverter"),
        "enb", ("M7", None, "vss", "minimum size, enb drives three small gates"),
        "vss"], top=TOP, bottom=BOTTOM)
    sheet.path((inverter - 20, 0), (inverter - 20, 50), (inverter - 20, 100))
    sheet.path((inverter - 20, 50), (inverter - 80, 50))
    sheet.label(inverter - 80, 50, "en", right=False)
    sheet.path(points["enb"], (inverter + 80, 50))
    sheet.label(inverter + 80, 50, "enb")

    # ib filter and gate feed
    sheet.text(-580, -240, "replica bias", 0.3)
    replica = 650
    sheet.label(-500, 0, "ib", right=False)
    sheet.path((-500, 0), (-400, 0), (-50, 0), (replica - 60, 0), (replica + 20, 0))
    sheet.shunt("cap_cmim", "C2", -400, 0, "20e-6", "filters replica and ib noise")
    sheet.resistor("R1", -50, 30, 0.5, 19.2, "10 kohm, isolates the gate at RF")
    sheet.wire(-50, 60, -50, 120)
    sheet.label(-50, 120, "gate")

    # replica of the stack, a diode through M9
    points = sheet.stack(replica, 50, [
        "ib", ("M9", None, "vss", None, "flip"),
        "replica_mid", ("M3", None, "vss", ["replica of M1 at 1/15.6, diode through M9",
                                             "centres M1 at 4.7 mA from 300 uA",
                                             "three 4.1u fingers, 4.5% sigma at slow_cold"]),
        "vss"], bottom=BOTTOM)
    sheet.wire(*points["ib"], replica + 20, 0)
    sheet.label(*points["replica_mid"], "replica_mid")
    sheet.path((replica - 60, 0), (replica - 60, 150), (replica - 20, 150))
    sheet.note(replica + 90, 20, ["replica of M2 at the same ratio", "holds the replica drain at mid"])

    # cascode gates: follower, its load and the power-down pull-down
    sheet.text(1070, -240, "cascode gates", 0.3)
    follower = 1150
    points = sheet.stack(follower, 0, [
        "vdd", ("M6", "enb", "vdd", ["follower load, 0.3 to 24 uA",
                                     "pulls the cascode gates near vdd at slow_cold,",
                                     "where the follower is off"]),
        "cascode", ("M10", "ib", None, ["follower, cascode gates one pmos vgs above ib,",
                                        "so M9 holds the replica drain near mid at fast_hot",
                                        "16u in 4u fingers for a low vgs"]),
        "vss"], top=TOP, bottom=BOTTOM)
    sheet.path((follower + 20, 100), (follower + 60, 100), (follower + 60, 50))
    pull_down, shunt, stack = 1650, 1950, 3450
    sheet.path((replica + 60, 50), points["cascode"], (follower + 60, 50), (pull_down + 20, 50),
               (shunt, 50), (stack - 160, 50), (stack - 20, 50))
    sheet.wire(stack - 160, 50, stack - 160, 20)
    sheet.label(stack - 160, 20, "cascode")
    sheet.stack(pull_down, 80, ["cascode", ("M5", "enb", "vss", "cascode gate pull-down"), "vss"], bottom=BOTTOM)
    sheet.shunt("cap_cmim", "C3", shunt, 50, "36.5e-6", "2 pF, rf ground for the cascode gates")

    # gate node
    sheet.text(2320, -240, "gate node and cascode stack", 0.3)
    sheet.label(2400, 150, "gate", right=False)
    sheet.path((2400, 150), (2500, 150), (2750, 150), (3000, 150), (stack - 20, 150))
    sheet.stack(2480, 180, ["gate", ("M4", "enb", "vss", "gate pull-down"), "vss"], bottom=BOTTOM)
    sheet.shunt("cap_cpara", "C5", 2750, 150, "20f", "gate route")
    sheet.capacitor("cap_cmim", "C1", 3000, 180, "30.5e-6", None, None, None)
    sheet.note(3130, 180, "cex 1.4 pF sets omega_T,eff for 80 mS")

    # cascode stack
    points = sheet.stack(stack, 50, [
        "drain", ("M2", None, "vss", "same size as M1, source at 0.36 to 0.41 V"),
        "mid", ("M1", None, "vss", "4.7 mA at gm/id 10 sets gm"),
        "source"])
    sheet.label(*points["mid"], "mid")
    sheet.path(points["drain"], (stack + 20, 0), (4200, 0), (4500, 0))
    sheet.label(4500, 0, "drain")
    sheet.shunt("cap_cpara", "C4", 4200, 0, "30f", "drain route")
    sheet.path(points["source"], (stack + 20, 240), (3900, 240), (4050, 240))
    sheet.path((3000, 210), (3000, 240), (stack + 20, 240))
    sheet.label(4050, 240, "source")
    sheet.shunt("cap_cpara", "C6", 3900, 240, "20f", "source route")

    with open(path, "w") as handle:
        handle.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/lnta.sch")
