#!/usr/bin/env python3
"""Writes xschem/bias.sch and xschem/bias.sym. Run from the repository root.

The iref diode, the enable pass gate and the two mirrors are wired, with the
nmos gate line under the n row and the pmos gate line over the p row. The
rails, the pins and the enable pair are labels.
"""

import sys

from sheet import Sheet

# kind, w, l, ng, as, ad, ps, pd
DEVICE = {
    "M1": ("n", "4u", "2u", 2, "1.16p", "0.58p", "5.16u", "0.58u"),
    "M2": ("n", "1u", "0.13u", 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "M3": ("p", "2u", "0.13u", 1, "0.58p", "0.58p", "2.58u", "2.58u"),
    "M4": ("n", "1u", "0.13u", 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "M5": ("n", "4u", "2u", 2, "1.16p", "0.58p", "5.16u", "0.58u"),
    "M6": ("n", "4u", "2u", 2, "1.16p", "0.58p", "5.16u", "0.58u"),
    "M7": ("n", "4u", "2u", 2, "1.16p", "0.58p", "5.16u", "0.58u"),
    "M8": ("p", "8u", "2u", 2, "2.32p", "1.16p", "9.16u", "0.58u"),
    "M9": ("p", "1u", "0.13u", 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "M10": ("p", "8u", "2u", 2, "2.32p", "1.16p", "9.16u", "0.58u"),
    "M11": ("p", "120u", "2u", 30, "18.56p", "17.4p", "17.28u", "8.7u"),
    "M12": ("n", "0.5u", "0.13u", 1, "0.145p", "0.145p", "1.08u", "1.08u"),
    "M13": ("p", "1u", "0.13u", 1, "0.29p", "0.29p", "1.58u", "1.58u"),
}

PINS = [("ipin", "iref"), ("ipin", "bias_en"),
        ("opin", "vcmo"), ("opin", "ib_lnta"), ("opin", "ib_tia_i"), ("opin", "ib_tia_q"),
        ("iopin", "vdd"), ("iopin", "vss")]

# rows: p sources, p gate line, n sources, n gate line
P_ROW = -200
N_ROW = 200
P_GATES = P_ROW - 90
N_GATES = N_ROW + 100


class BiasSheet(Sheet):
    def mos(self, kind, name, x, y, w, gate, bulk, note):
        """Sizes and junctions from DEVICE, so w is not used."""
        kind, width, length, ng, area_s, area_d, per_s, per_d = DEVICE[name]
        model = "sg13_lv_%smos" % kind
        self.put("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X\n"
                 "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"\n"
                 "as=%s ad=%s ps=%s pd=%s}"
                 % (model, x, y, name, length, width, ng, model, area_s, area_d, per_s, per_d))
        if gate is not None:
            self.label(x - 20, y, gate, right=False)
        self.label(x + 20, y, bulk)
        if note:
            self.text(x + 110, y - 10, note)

    def device(self, name, x, y, gate=None, note=None):
        kind = DEVICE[name][0]
        self.mos(kind, name, x, y, None, gate, "vdd" if kind == "p" else "vss", note)

    def resistor(self, name, x, y, width, length, bottom):
        """rppd with its body tied to the bottom net."""
        self.put("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1}"
                 % (x, y, name, width, length, bottom))
        self.label(x, y + 30, bottom)

    def path(self, *points):
        for start, end in zip(points, points[1:]):
            self.wire(*start, *end)

    def rail(self, x, y, net):
        """Wire a source at y to a rail label 20 further out."""
        end = y - 20 if y < 0 else y + 20
        self.wire(x, y, x, end)
        self.label(x, end, net)


def symbol(path):
    inputs = [net for kind, net in PINS if kind == "ipin"]
    outputs = [net for kind, net in PINS if kind == "opin"]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit", "format=\"@name @pinlist @symname\"", "template=\"name=x1\"", "}",
             "V {}", "S {}", "E {}",
             "L 4 -130 -100 130 -100 {}", "L 4 130 -100 130 100 {}",
             "L 4 130 100 -130 100 {}", "L 4 -130 100 -130 -100 {}"]
    for index, net in enumerate(inputs):
        y = -50 + 40 * index
        lines += ["B 5 -152.5 %.1f -147.5 %.1f {name=%s dir=in}" % (y - 2.5, y + 2.5, net),
                  "L 7 -150 %d -130 %d {}" % (y, y),
                  "T {%s} -125 %d 0 0 0.2 0.2 {}" % (net, y - 6)]
    for index, net in enumerate(outputs):
        y = -60 + 40 * index
        lines += ["B 5 147.5 %.1f 152.5 %.1f {name=%s dir=out}" % (y - 2.5, y + 2.5, net),
                  "L 7 130 %d 150 %d {}" % (y, y),
                  "T {%s} 125 %d 0 1 0.2 0.2 {}" % (net, y - 6)]
    lines += ["B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}", "L 7 0 -120 0 -100 {}",
              "T {vdd} -10 -95 0 0 0.2 0.2 {}",
              "B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}", "L 7 0 100 0 120 {}",
              "T {vss} -10 80 0 0 0.2 0.2 {}",
              "T {@symname} -30 -30 0 0 0.3 0.3 {}",
              "T {@name} 135 -125 0 0 0.2 0.2 {}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(path):
    sheet = BiasSheet()
    sheet.header()

    sheet.pins(PINS, -1400, -600)

    sheet.text(-1400, -800, "bias: iref diode, enable pass gate, 20 uA mirrors, vcmo and the block currents", 0.4)
    sheet.text(-1400, -740, "drawn by tools/bias_sch.py, which is the source", 0.25)

    # enable inverter
    points = sheet.column(-1100, -100, [
        ("rail", "vdd"), ("p", "M13", None, "=", "enable inverter, p twice the n"),
        ("tap", "out"), ("n", "M12", None, "=", "minimum size"), ("rail", "vss")])
    ix, iy = points["in"]
    ox, oy = points["out"]
    sheet.wire(ix - 60, iy, ix, iy)
    sheet.label(ix - 60, iy, "bias_en", right=False)
    sheet.wire(ox, oy, ox + 120, oy)
    sheet.label(ox + 120, oy, "bias_enb")

    # iref diode
    x = -600
    sheet.text(x - 100, -320, "iref diode and enable", 0.3)
    sheet.device("M1", x, N_ROW, note="iref diode, 20 uA, never switched\nlong and narrow to stay out of weak inversion")
    sheet.rail(x + 20, N_ROW + 30, "vss")
    iref = N_ROW - 100
    sheet.path((x - 120, iref), (x - 20, iref), (x + 20, iref), (x + 20, N_ROW - 30))
    sheet.label(x - 120, iref, "iref", right=False)
    sheet.wire(x - 20, iref, x - 20, N_ROW)

    # pass gate from iref to nbias, on while bias_en is high
    pass_y = N_ROW - 200
    nbias = pass_y - 60
    sheet.device("M3", -250, pass_y, "bias_enb", "pass gate, the pmos\ncarries it at slow_cold")
    sheet.device("M2", 150, pass_y, "bias_en", "no dc current,\nminimum size")
    sheet.path((x + 20, iref), (-230, iref), (170, iref))
    for column in (-230, 170):
        sheet.wire(column, iref, column, pass_y + 30)
        sheet.wire(column, pass_y - 30, column, nbias)
    sheet.device("M4", 600, N_ROW, "bias_enb", "mirror gates to vss\nwhen off")
    sheet.rail(620, N_ROW + 30, "vss")
    mirror = 1000
    sheet.path((-230, nbias), (170, nbias), (620, nbias), (mirror - 20, nbias))
    sheet.wire(620, nbias, 620, N_ROW - 30)
    sheet.label(mirror - 20, nbias, "nbias")

    # nmos mirror: pmos diode feed and the two tia sinks
    sheet.text(mirror - 100, -420, "20 uA mirrors", 0.3)
    sheet.path((mirror - 20, nbias), (mirror - 20, N_ROW), (mirror - 20, N_GATES))
    sinks = [("M5", mirror, None, "20 uA into the pmos diode"),
             ("M6", mirror + 500, "ib_tia_i", "20 uA sink, 1:1"),
             ("M7", mirror + 900, "ib_tia_q", "20 uA sink, 1:1")]
    for name, x, out, note in sinks:
        sheet.device(name, x, N_ROW, note=note)
        sheet.rail(x + 20, N_ROW + 30, "vss")
        if x != mirror:
            sheet.wire(x - 20, N_ROW, x - 20, N_GATES)
        if out:
            sheet.wire(x + 20, N_ROW - 30, x + 20, N_ROW - 100)
            sheet.label(x + 20, N_ROW - 100, out)
    line = [(mirror - 20, N_GATES), (mirror + 230, N_GATES), (mirror + 480, N_GATES), (mirror + 880, N_GATES)]
    sheet.path(*line)
    sheet.capacitor("cap_cpara", "C2", mirror + 230, N_GATES + 60, "20f", None, "vss", None)
    sheet.text(mirror + 350, N_GATES + 50, "estimated wire load")
    sheet.wire(mirror + 230, N_GATES, mirror + 230, N_GATES + 30)

    # pmos diode over M5, its off switch to the left
    diode = mirror - 60
    sheet.device("M8", mirror, P_ROW, note="pmos diode, 20 uA")
    sheet.rail(mirror + 20, P_ROW - 30, "vdd")
    sheet.device("M9", 500, P_ROW, "bias_en", "pmos gates to vdd\nwhen off")
    sheet.rail(520, P_ROW - 30, "vdd")
    drain = P_ROW + 80
    sheet.path((520, P_ROW + 30), (520, drain), (diode, drain), (mirror + 20, drain))
    sheet.path((mirror + 20, P_ROW + 30), (mirror + 20, drain), (mirror + 20, 0), (mirror + 20, N_ROW - 30))
    sheet.path((diode, drain), (diode, P_GATES), (mirror - 20, P_GATES), (mirror - 20, P_ROW))
    sheet.label(mirror + 20, 0, "pbias")

    # pmos mirror: vcmo and the lnta current
    sheet.text(mirror + 1300, -420, "vcmo and lnta bias", 0.3)
    taps = [mirror - 20, mirror + 230, mirror + 1380, mirror + 2180]
    sheet.path(*[(tap, P_GATES) for tap in taps])
    sheet.capacitor("cap_cpara", "C3", mirror + 230, P_GATES + 60, "20f", None, "vss", None)
    sheet.text(mirror + 350, P_GATES + 50, "estimated wire load")
    sheet.wire(mirror + 230, P_GATES, mirror + 230, P_GATES + 30)

    x = mirror + 1400
    sheet.device("M10", x, P_ROW, note="20 uA into 30 kohm")
    sheet.rail(x + 20, P_ROW - 30, "vdd")
    sheet.wire(x - 20, P_ROW, x - 20, P_GATES)
    vcmo = P_ROW + 120
    sheet.path((x + 20, P_ROW + 30), (x + 20, vcmo), (x + 200, vcmo), (x + 360, vcmo))
    sheet.label(x + 360, vcmo, "vcmo")
    sheet.wire(x + 20, vcmo, x + 20, vcmo + 70)
    sheet.capacitor("cap_cmim", "C1", x + 20, vcmo + 100, "36.5e-6", None, "vss", None)
    sheet.text(x - 330, vcmo + 70, "2 pF, holds vcmo against\nthe cmfb gates")
    sheet.wire(x + 200, vcmo, x + 200, vcmo + 70)
    sheet.resistor("R1", x + 200, vcmo + 100, "1u", "117.8u", "vss")
    sheet.text(x + 240, vcmo + 200, "30.5 kohm sets 0.6 V with 19.6 uA\nw = 1u for accuracy")

    x = mirror + 2200
    sheet.device("M11", x, P_ROW, note="300 uA, ratio 15")
    sheet.rail(x + 20, P_ROW - 30, "vdd")
    sheet.wire(x - 20, P_ROW, x - 20, P_GATES)
    sheet.wire(x + 20, P_ROW + 30, x + 20, P_ROW + 120)
    sheet.label(x + 20, P_ROW + 120, "ib_lnta")

    with open(path, "w") as handle:
        handle.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/bias.sch")
    symbol(sys.argv[2] if len(sys.argv) > 2 else "xschem/bias.sym")
