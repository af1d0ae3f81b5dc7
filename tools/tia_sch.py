#!/usr/bin/env python3
"""Writes xschem/tia.sch and xschem/tia.sym. Run from the repository root.

Bias and enable on the left, then the input pair, the output stage and the
CMFB amplifier. The two Rf-Cf loops run over the top, nested so that they do
not cross, stagep crosses the pair once and stagen runs under the output
stage. The rails, the pins, enb, nb, cms and pcmg are labels.
"""

import sys

from sheet import Sheet

# kind, w, l, ng, m, as, ad, ps, pd
DEVICE = {
    "MI1": ("p", "1u", "0.13u", 1, 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "MI2": ("n", "0.5u", "0.13u", 1, 1, "0.145p", "0.145p", "1.08u", "1.08u"),
    "MS1": ("p", "4u", "0.13u", 1, 1, "1.16p", "1.16p", "4.58u", "4.58u"),
    "MS2": ("p", "1u", "0.13u", 1, 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "MS3": ("p", "1u", "0.13u", 1, 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "MS4": ("n", "1u", "0.13u", 1, 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "MS5": ("n", "1u", "0.13u", 1, 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "MS6": ("n", "1u", "0.13u", 1, 1, "0.29p", "0.29p", "1.58u", "1.58u"),
    "MB1": ("p", "8u", "0.5u", 2, 1, "2.32p", "1.16p", "9.16u", "0.58u"),
    "MB2": ("p", "8u", "0.5u", 2, 1, "2.32p", "1.16p", "9.16u", "0.58u"),
    "MB3": ("n", "8u", "0.5u", 2, 1, "2.32p", "1.16p", "9.16u", "0.58u"),
    "M0": ("p", "8u", "0.5u", 2, 15, "2.32p", "1.16p", "9.16u", "0.58u"),
    "M1": ("p", "100u", "0.5u", 20, 1, "15.95p", "14.5p", "16.38u", "5.8u"),
    "M2": ("p", "100u", "0.5u", 20, 1, "15.95p", "14.5p", "16.38u", "5.8u"),
    "M3": ("n", "8u", "1u", 1, 5, "2.32p", "2.32p", "8.58u", "8.58u"),
    "M4": ("n", "8u", "1u", 1, 5, "2.32p", "2.32p", "8.58u", "8.58u"),
    "M5": ("p", "4u", "0.3u", 1, 16, "1.16p", "1.16p", "4.58u", "4.58u"),
    "M7": ("p", "4u", "0.3u", 1, 16, "1.16p", "1.16p", "4.58u", "4.58u"),
    "M6": ("n", "8u", "1u", 1, 9, "2.32p", "2.32p", "8.58u", "8.58u"),
    "M8": ("n", "8u", "1u", 1, 9, "2.32p", "2.32p", "8.58u", "8.58u"),
    "M12": ("p", "4u", "0.3u", 1, 1, "1.16p", "1.16p", "4.58u", "4.58u"),
    "M13": ("p", "4u", "0.3u", 1, 1, "1.16p", "1.16p", "4.58u", "4.58u"),
    "M9": ("n", "20u", "1u", 4, 1, "4.35p", "2.9p", "11.74u", "1.16u"),
    "M10": ("n", "20u", "1u", 4, 1, "4.35p", "2.9p", "11.74u", "1.16u"),
    "M11": ("n", "8u", "0.5u", 2, 3, "2.32p", "1.16p", "9.16u", "0.58u"),
}

# model, w, l
RESISTOR = {
    "R1": ("rhigh", "1u", "70.47u"), "R2": ("rhigh", "1u", "70.47u"),
    "R3": ("rppd", "1u", "1.66u"), "R4": ("rppd", "1u", "1.66u"),
    "R5": ("rhigh", "1u", "35.18u"), "R6": ("rhigh", "1u", "35.18u"),
    "R7": ("rppd", "2u", "15.16u"), "R8": ("rppd", "2u", "15.16u"),
    "R9": ("rppd", "2u", "7.445u"), "R10": ("rppd", "2u", "7.445u"),
}

# side, m
MIM = {
    "C1": ("36.5u", 1), "C2": ("36.5u", 1),
    "C3": ("11.4u", 1), "C4": ("11.4u", 1),
    "C5": ("57.68u", 4), "C6": ("57.68u", 4),
}

PINS = [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "vcmo"),
        ("iopin", "ib"), ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss")]

# rails, device rows and the two feedback bands
VDD = 0
P_ROW = 60
PAIR_ROW = 200
N_ROW = 440
VSS = 560
TAIL = 130
INNER = -160
OUTER = -240
TITLE = -340

# rotation and flip of a two-pin symbol by the place of its first pin. The bottom case is
# mirrored rather than turned, so that the symbol's text stays on the right.
ORIENT = {"top": "0 0", "bottom": "2 1"}


def ends(x, y, first):
    """First and second pin of a two-pin symbol 60 long."""
    step = -30 if first == "top" else 30
    return (x, y + step), (x, y - step)


class TiaSheet(Sheet):
    def mos(self, kind, name, x, y, w, gate, bulk, note, flip=False):
        """Sizes and junctions from DEVICE, so w is not used. Flipped, the gate is on the right."""
        kind, width, length, ng, m, area_s, area_d, per_s, per_d = DEVICE[name]
        model = "sg13_lv_%smos" % kind
        self.put("C {sg13g2_pr/%s.sym} %d %d 0 %d {name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X\n"
                 "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"\n"
                 "as=%s ad=%s ps=%s pd=%s}"
                 % (model, x, y, 1 if flip else 0, name, length, width, ng, m, model,
                    area_s, area_d, per_s, per_d))
        side = -1 if flip else 1
        if gate:
            self.label(x - 20 * side, y, gate, right=flip)
        if bulk:
            self.label(x + 20 * side, y, bulk, right=not flip)
        if note:
            self.note(x - 110 - width(note) if flip else x + 110, y, note)

    def device(self, name, column, y, gate=None, note=None, flip=False, bulk=None, at=None):
        """MOS with drain and source on the wire at x = column.

        The note goes right of the device, or left when flipped, unless at
        places it relative to the column.
        """
        kind = DEVICE[name][0]
        if bulk is None:
            bulk = "vdd" if kind == "p" else "vss"
        self.mos(kind, name, column + 20 if flip else column - 20, y, None, gate, bulk, None, flip)
        if note:
            if at is None:
                at = (-90 - width(note), 0) if flip else (90, 0)
            self.note(column + at[0], y + at[1], note)

    def note(self, x, y, words):
        """Text whose lines are centred on y."""
        self.text(x, y - 7 - 7 * words.count("\n"), words)

    def resistor(self, name, x, y, first, note=None, at=(130, 0)):
        model, w, l = RESISTOR[name]
        self.put("C {sg13g2_pr/%s.sym} %d %d %s {name=%s w=%s l=%s model=%s body=vss spiceprefix=X b=0 m=1}"
                 % (model, x, y, ORIENT[first], name, w, l, model))
        if note:
            self.note(x + at[0], y + at[1], note)
        return ends(x, y, first)

    def mim(self, name, x, y, first, note=None, at=(130, 0)):
        side, m = MIM[name]
        self.put("C {sg13g2_pr/cap_cmim.sym} %d %d %s {name=%s model=cap_cmim w=%s l=%s m=%d spiceprefix=X}"
                 % (x, y, ORIENT[first], name, side, side, m))
        if note:
            self.note(x + at[0], y + at[1], note)
        return ends(x, y, first)

    def load(self, name, x, y, value):
        """Wire load hung from a node at y, to a local vss."""
        self.wire(x, y, x, y + 20)
        self.capacitor("cap_cpara", name, x, y + 50, value, None, "vss", None)
        self.note(x + 15, y + 90, "wire load")

    def probe(self, symbol, name, x, y, first):
        value = "value=\"dc 0 ac 0\"" + (" savecurrent=false" if symbol == "vsource" else "")
        self.put("C {%s.sym} %d %d %s {name=%s %s}" % (symbol, x, y, ORIENT[first], name, value))
        return ends(x, y, first)

    def path(self, *points):
        for start, end in zip(points, points[1:]):
            self.wire(*start, *end)

    def rail(self, x, y, net):
        """Wire a pin at y to the vdd or vss row."""
        end = VDD if net == "vdd" else VSS
        self.wire(x, y, x, end)
        self.label(x, end, net)


def width(words):
    """Width of a note at text size 0.2."""
    return 52 * max(len(line) for line in words.split("\n")) // 10


def enable_and_bias(sheet, ib_end):
    sheet.text(80, TITLE, "enable and bias", 0.3)

    # enable inverter
    x = 200
    sheet.device("MI1", x, P_ROW)
    sheet.device("MI2", x, PAIR_ROW)
    sheet.note(x + 30, PAIR_ROW + 70, "enable inverter")
    sheet.rail(x, P_ROW - 30, "vdd")
    sheet.rail(x, PAIR_ROW + 30, "vss")
    sheet.path((x, P_ROW + 30), (x, TAIL), (x, PAIR_ROW - 30))
    sheet.path((x - 40, P_ROW), (x - 40, TAIL), (x - 40, PAIR_ROW))
    sheet.wire(x - 100, TAIL, x - 40, TAIL)
    sheet.label(x - 100, TAIL, "en", right=False)
    sheet.path((x, TAIL), (x + 100, TAIL), (x + 100, PAIR_ROW + 100), (x + 200, PAIR_ROW + 100))
    sheet.label(x + 100, TAIL, "enb")

    # nmos bias diode, pulled low when disabled
    column = 440
    sheet.device("MS4", column, PAIR_ROW + 100, note="pulls nb low\nwhen disabled", at=(40, 90))
    sheet.rail(column, PAIR_ROW + 130, "vss")
    nb = PAIR_ROW - 70
    diode = 700
    sheet.device("MB2", diode, P_ROW, flip=True, note="20 uA into the\nnmos bias diode")
    sheet.device("MB3", diode, PAIR_ROW, note="nmos bias diode", at=(10, 70))
    sheet.rail(diode, P_ROW - 30, "vdd")
    sheet.rail(diode, PAIR_ROW + 30, "vss")
    sheet.path((diode, P_ROW + 30), (diode, nb), (diode, PAIR_ROW - 30))
    sheet.path((column, PAIR_ROW + 70), (column, nb), (diode - 40, nb), (diode, nb))
    sheet.wire(diode - 40, nb, diode - 40, PAIR_ROW)
    sheet.label(column, nb, "nb", right=False)

    # ib diode under its header
    unit = 1000
    ib = PAIR_ROW + 60
    sheet.device("MS1", unit, P_ROW, "enb", "wide header, small\ndrop at 20 uA")
    sheet.device("MB1", unit, PAIR_ROW, note="20 uA diode from ib,\nunit of every pmos mirror")
    sheet.rail(unit, P_ROW - 30, "vdd")
    head = TAIL - 20
    sheet.path((unit, P_ROW + 30), (unit, head), (unit, PAIR_ROW - 30))
    sheet.label(unit, head, "head")
    sheet.path((unit, PAIR_ROW + 30), (unit, ib))
    sheet.path((unit - 40, PAIR_ROW), (unit - 40, ib))
    sheet.path((diode + 40, P_ROW), (diode + 160, P_ROW), (diode + 160, ib), (unit - 40, ib), (unit, ib))
    sheet.label(diode + 160, ib, "ib", right=False)

    # mirror gates to vdd when disabled
    column = 1300
    sheet.device("MS2", column, P_ROW, "en", "pulls the mirror\ngates to vdd\nwhen disabled")
    sheet.rail(column, P_ROW - 30, "vdd")
    sheet.path((column, P_ROW + 30), (column, ib))
    sheet.path((unit, ib), (column, ib), (ib_end, ib), (ib_end, P_ROW))
    return (ib_end, P_ROW)


def first_stage(sheet, left, right, ib):
    """Input pair over its loads, the columns at left and right."""
    middle = (left + right) // 2
    stage_out = 310
    chain = 340
    pull = 390
    sheet.text(left - 500, TITLE, "input pair and first stage", 0.3)

    # tail from the ib line
    sheet.device("M0", left, P_ROW, note="300 uA tail, 15 units, L = 0.5u\nkeeps vsd near 0.3 V at slow_cold")
    sheet.rail(left, P_ROW - 30, "vdd")
    sheet.path(ib, (left - 40, P_ROW))
    sheet.path((left, P_ROW + 30), (left, TAIL - 20), (left, TAIL), (left, PAIR_ROW - 30))
    sheet.label(left, TAIL - 20, "tail", right=False)
    sheet.path((left, TAIL), (left + 80, TAIL), (middle, TAIL), (right - 80, TAIL), (right, TAIL),
               (right, PAIR_ROW - 30))
    sheet.load("C17", middle, TAIL, "10f")

    # pair, bodies tied to the tail
    sheet.device("M1", left, PAIR_ROW, None, "long channel, body tied to\nthe source for the 0.2 V input",
                 bulk="", at=(100, 0))
    sheet.device("M2", right, PAIR_ROW, None, "as M1, wide for gm\nat 150 uA a side", flip=True, bulk="",
                 at=(-200, 0))
    sheet.path((left, PAIR_ROW), (left + 80, PAIR_ROW), (left + 80, TAIL))
    sheet.path((right, PAIR_ROW), (right - 80, PAIR_ROW), (right - 80, TAIL))

    # inputs with their shunt resistors; the feedback arrives at the tap
    tap_p = left - 300
    sheet.path((left - 500, PAIR_ROW), (left - 400, PAIR_ROW), (tap_p, PAIR_ROW), (left - 180, PAIR_ROW),
               (left - 40, PAIR_ROW))
    sheet.label(left - 500, PAIR_ROW, "inp", right=False)
    top, bottom = sheet.resistor("R9", left - 400, PAIR_ROW + 60, "top", "Rsh = Rf/2 puts the\ninputs at vcmo/3",
                                 (-40, 90))
    sheet.wire(left - 400, PAIR_ROW, *top)
    sheet.label(*bottom, "vss")
    sheet.load("C12", left - 180, PAIR_ROW, "20f")
    tap_n = right + 140
    sheet.path((right + 40, PAIR_ROW), (tap_n, PAIR_ROW), (right + 260, PAIR_ROW), (right + 380, PAIR_ROW),
               (right + 460, PAIR_ROW))
    sheet.label(right + 460, PAIR_ROW, "inn")
    top, bottom = sheet.resistor("R10", right + 260, PAIR_ROW + 60, "top", "as R9", (-70, 0))
    sheet.wire(right + 260, PAIR_ROW, *top)
    sheet.label(*bottom, "vss")
    sheet.load("C13", right + 380, PAIR_ROW, "20f")

    # loads, their gates from the common mode of the stage
    sheet.device("M3", left, N_ROW, None, "load holds the stage\ndrains near 0.4 V", flip=True, at=(60, 70))
    sheet.device("M4", right, N_ROW, None, "as M3")
    sheet.path((left, PAIR_ROW + 30), (left, stage_out), (left, chain), (left, pull), (left, N_ROW - 30))
    sheet.path((right, PAIR_ROW + 30), (right, chain), (right, pull), (right, N_ROW - 30))
    gates = [(left + 40, N_ROW), (middle, N_ROW), (right - 40, N_ROW)]
    for name, column, side, note in (("R1", left, 1, "local common mode\nof the first stage"),
                                     ("R2", right, -1, "as R1")):
        x = column + side * 120
        top, bottom = sheet.resistor(name, x, N_ROW - 40, "top", note, (130, 0) if side > 0 else (-40 - width(note), 0))
        sheet.path((column, chain), (x, chain), top)
        gates.insert(1 if side > 0 else -1, (x, N_ROW))
        sheet.wire(*bottom, x, N_ROW)
        sheet.rail(column, N_ROW + 30, "vss")
    sheet.path(*gates)
    sheet.path((middle, N_ROW), (middle, N_ROW + 40))
    sheet.label(middle, N_ROW + 40, "cmloc")

    # output nmos off when disabled
    for name, column, side, note in (("MS5", left - 340, 1, "turns the output\nnmos off when disabled"),
                                     ("MS6", right + 340, -1, "as MS5")):
        sheet.device(name, column, N_ROW, "enb", note, at=(30, 90))
        sheet.path((column, N_ROW - 30), (column, pull), (column + side * 160, pull), (column + side * 340, pull))
        sheet.rail(column, N_ROW + 30, "vss")
    sheet.load("C14", left - 180, pull, "5f")
    sheet.load("C15", right + 180, pull, "5f")
    sheet.label(left - 340, pull, "stagep", right=False)
    return (left, stage_out), (right + 340, pull), (tap_p, PAIR_ROW), (tap_n, PAIR_ROW)


def output_stage(sheet, left, right, stagep, stagen):
    """Output columns at left (outp) and right (outn), each with its Miller network outside."""
    riser = 120
    sense = 160
    miller = 270
    sheet.text(left - 400, TITLE, "output stage", 0.3)

    sheet.device("M5", left, P_ROW, None, "mirrors the cmfb diode, carries\nthe Rf and Rsh current too")
    sheet.device("M7", right, P_ROW, None, "as M5")
    sheet.device("M6", left, N_ROW, None, "ratioed to the stage load,\nsets the output current")
    sheet.device("M8", right, N_ROW, None, "as M6", flip=True)
    # vss ends short of the bottom row, so that stagen can pass under
    for column in (left, right):
        sheet.rail(column, P_ROW - 30, "vdd")
        sheet.path((column, P_ROW + 30), (column, riser), (column, sense), (column, miller), (column, N_ROW - 30))
        sheet.path((column, N_ROW + 30), (column, N_ROW + 50))
        sheet.label(column, N_ROW + 50, "vss")

    # output pmos gates from the cmfb
    sheet.path((left - 40, P_ROW), (left - 40, -60), (right - 40, -60), (right - 40, P_ROW))
    sheet.label(right - 40, -60, "pcmg")

    # stagep over the pair, stagen under the output stage
    drop = left - 420
    sheet.path(stagep, (drop, stagep[1]), (drop, N_ROW), (left - 260, N_ROW), (left - 40, N_ROW))
    rise = right + 400
    under = 520
    sheet.path(stagen, (stagen[0] + 80, stagen[1]), (stagen[0] + 80, under - 40), (stagen[0] + 80, under),
               (rise, under), (rise, N_ROW), (right + 260, N_ROW), (right + 40, N_ROW))
    sheet.label(stagen[0] + 80, under - 40, "stagen")

    # miller networks, resistor at the gate
    for column, side, names, notes in ((left, -1, ("R3", "C1", "zp"), ("nulling resistor moves\nthe zero into the lhp",
                                                                         "Miller capacitor, 2 pF")),
                                       (right, 1, ("R4", "C2", "zn"), ("as R3", "as C1"))):
        x = column + side * 260
        at = (-40 - max(width(note) for note in notes), 0)
        gate, zero = sheet.resistor(names[0], x, N_ROW - 60, "bottom", notes[0], at)
        sheet.wire(*gate, x, N_ROW)
        bottom, top = sheet.mim(names[1], x, miller + 30, "bottom", notes[1], at)
        sheet.path(zero, (x, zero[1] - 10), bottom)
        sheet.path(top, (x, miller), (column, miller))
        sheet.label(x, zero[1] - 10, names[2], right=side > 0)

    # common-mode sense between the outputs
    cms = 280
    middle = (left + right) // 2
    sense_points = [(left + 100, cms), (left + 240, cms), (middle, cms), (right - 240, cms), (right - 100, cms)]
    sensors = ((left, 1, "R5", "C3", ("output sense, light\nagainst the 20 kohm load", "bypass keeps\nthe sense fast")),
               (right, -1, "R6", "C4", ("as R5", "as C3")))
    for column, side, resistor, capacitor, notes in sensors:
        near, far = column + side * 100, column + side * 240
        top, bottom = sheet.resistor(resistor, near, sense + 60, "top", None)
        sheet.path((column, sense), (near, sense), (far, sense))
        sheet.path((near, sense), top)
        sheet.wire(*bottom, near, cms)
        top, bottom = sheet.mim(capacitor, far, sense + 60, "top", None)
        sheet.path((far, sense), top)
        sheet.wire(*bottom, far, cms)
        sheet.note(near - 20, cms + 40, notes[0])
        sheet.note(far - 20, cms + 40, notes[1])
    sheet.path(*sense_points)
    sheet.path((middle, cms), (middle, cms + 40))
    sheet.label(middle, cms + 40, "cms")
    return (left, riser), (right, riser)


def feedback(sheet, output, tap, band, resistor, capacitor, probes, side, notes):
    """Riser from an output through its probes to the band, down through Rf and Cf to the input tap."""
    out_x, out_y = output
    x = out_x + side * 140
    sheet.path(output, (x, out_y))
    sheet.label(x, out_y, "outp" if side < 0 else "outn", right=side > 0)

    # zero-volt probe in the loop, zero-amp probe to vss beside it
    plus, minus = sheet.probe("vsource", probes[0], x, 20, "top")
    note = "stability bench\nbreaks the loop here"
    sheet.note(x - 20 - width(note) if side < 0 else x + 100, 20, note)
    sheet.path((x, out_y), minus)
    fed = -100
    sheet.path(plus, (x, fed), (x, band))
    net = "fbp" if side < 0 else "fbn"
    sheet.path((x, fed), (x + side * 100, fed))
    sheet.label(*sheet.probe("isource", probes[1], x + side * 100, fed + 30, "bottom")[0], "vss")
    sheet.label(x + side * 100, fed, net, right=side > 0)

    sheet.load("C10" if side < 0 else "C11", x, out_y, "30f")

    # Rf and Cf side by side on the way down, above the ib line
    tap_x = tap[0]
    top, bottom = -140, -20
    sheet.path((x, band), (tap_x, band), (tap_x, top))
    lower, upper = sheet.resistor(resistor, tap_x, (top + bottom) // 2, "bottom", notes[0], (-40 - width(notes[0]), 0))
    sheet.path((tap_x, top), upper)
    sheet.path(lower, (tap_x, bottom), tap)
    lower, upper = sheet.mim(capacitor, tap_x + 100, (top + bottom) // 2, "bottom", notes[1])
    sheet.path((tap_x, top), (tap_x + 100, top), upper)
    sheet.path(lower, (tap_x + 100, bottom), (tap_x, bottom))


def cmfb(sheet, left, right):
    """CMFB pair between the columns left and right, its diode feeding the output pmos gates."""
    middle = (left + right) // 2
    diode = 120
    tail = 300
    sheet.text(left - 100, TITLE, "common-mode feedback", 0.3)

    sheet.device("M12", left, P_ROW, None, "diode load")
    sheet.device("M13", right, P_ROW, None, "diode, sets the\noutput pmos gates", flip=True)
    sheet.device("M9", left, PAIR_ROW, "cms", "L = 1u lowers Vt\nat the 0.6 V input")
    sheet.device("M10", right, PAIR_ROW, "vcmo", "as M9", flip=True)
    for column, side in ((left, -1), (right, 1)):
        sheet.rail(column, P_ROW - 30, "vdd")
        sheet.path((column, P_ROW + 30), (column, diode), (column, PAIR_ROW - 30))
        sheet.path((column + side * 40, P_ROW), (column + side * 40, diode), (column, diode))
        sheet.path((column, PAIR_ROW + 30), (column, tail), (middle, tail))
    sheet.label(left, diode, "pcmd")

    # tail from the nmos bias
    sheet.device("M11", middle, N_ROW, "nb", "60 uA cmfb tail, 3 units")
    sheet.path((middle, tail), (middle, tail + 40), (middle, N_ROW - 30))
    sheet.label(middle, tail + 40, "cmtail")
    sheet.rail(middle, N_ROW + 30, "vss")

    # off switch, load and probes on pcm
    switch = right + 300
    sheet.device("MS3", switch, P_ROW, "en", "turns the output\npmos off when disabled")
    sheet.rail(switch, P_ROW - 30, "vdd")
    probe = switch + 300
    sheet.path((right + 40, diode), (switch - 120, diode), (switch, diode), (probe, diode))
    sheet.path((switch, P_ROW + 30), (switch, diode))
    sheet.load("C16", switch - 120, diode, "10f")
    sheet.label(probe, diode, "pcm")
    plus, minus = sheet.probe("vsource", "Vcm", probe, P_ROW, "top")
    sheet.wire(probe, diode, *minus)
    gate = -20
    sheet.path(plus, (probe, gate), (probe + 120, gate))
    sheet.label(*sheet.probe("isource", "Icm", probe + 120, gate + 30, "bottom")[0], "vss")
    sheet.label(probe, gate, "pcmg", right=False)
    sheet.note(probe + 40, -100, "zero-volt and zero-amp probes where the stability bench\n"
               "breaks the loops, a short and an open in every other run")


def symbol(path):
    """Box with the pins in subcircuit order: inputs left, outputs right, supplies top and bottom."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit", "format=\"@name @pinlist @symname\"", "template=\"name=x1\"", "}",
             "V {}", "S {}", "E {}",
             "L 4 -130 -120 130 -120 {}", "L 4 130 -120 130 120 {}",
             "L 4 130 120 -130 120 {}", "L 4 -130 120 -130 -120 {}"]
    direction = {"ipin": "in", "opin": "out", "iopin": "inout"}
    left = right = 0
    for kind, net in PINS:
        if net == "vdd":
            lines += ["B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}", "L 7 0 -140 0 -120 {}",
                      "T {vdd} -10 -115 0 0 0.2 0.2 {}"]
        elif net == "vss":
            lines += ["B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}", "L 7 0 120 0 140 {}",
                      "T {vss} -10 100 0 0 0.2 0.2 {}"]
        elif kind == "opin":
            y = -20 + 40 * right
            right += 1
            lines += ["B 5 147.5 %.1f 152.5 %.1f {name=%s dir=out}" % (y - 2.5, y + 2.5, net),
                      "L 7 130 %d 150 %d {}" % (y, y),
                      "T {%s} 125 %d 0 1 0.2 0.2 {}" % (net, y - 6)]
        else:
            y = -80 + 40 * left
            left += 1
            lines += ["B 5 -152.5 %.1f -147.5 %.1f {name=%s dir=%s}" % (y - 2.5, y + 2.5, net, direction[kind]),
                      "L 7 -150 %d -130 %d {}" % (y, y),
                      "T {%s} -125 %d 0 0 0.2 0.2 {}" % (net, y - 6)]
    lines += ["T {@symname} -20 -20 0 0 0.3 0.3 {}",
              "T {@name} 135 -145 0 0 0.2 0.2 {}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(path):
    sheet = TiaSheet()
    sheet.header()

    sheet.pins(PINS, -400, -600)

    sheet.text(-400, -800, "tia: Rf-Cf transimpedance amplifier, two-stage Miller with CMFB", 0.4)
    sheet.text(-400, -740, "drawn by tools/tia_sch.py, which is the source", 0.25)

    ib = enable_and_bias(sheet, 1500)
    stagep, stagen, tap_p, tap_n = first_stage(sheet, 2100, 2800, ib)
    outp, outn = output_stage(sheet, 3900, 4600, stagep, stagen)
    feedback(sheet, outp, tap_n, INNER, "R8", "C6", ("Vfbp", "Ifbp"), -1, ("as R7", "as C5"))
    cmfb(sheet, 5300, 5800)
    feedback(sheet, outn, tap_p, OUTER, "R7", "C5", ("Vfbn", "Ifbn"), 1,
             ("Rf = 2 kohm", "Cf = 20 pF for\nthe 4 MHz pole"))

    with open(path, "w") as handle:
        handle.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/tia.sch")
    symbol(sys.argv[2] if len(sys.argv) > 2 else "xschem/tia.sym")
