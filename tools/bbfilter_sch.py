#!/usr/bin/env python3
"""Writes xschem/bbfilter.sch. Run from the repository root.

One row per baseband node runs from the mixer side on the left to the TIA
input on the right. The two rows of a pair sit one above the other, with the
pair's cross capacitor wired between them.
"""

import sys

from sheet import Sheet, number

# sizes in um
MIM = 57.68
# 5 pF units. A differential signal sees the shunt plus twice the cross
# capacitor (80 + 2 x 40 = 160 pF per node); the common mode sees the shunt
# alone, and the lo release, which returns the channel charge of the three
# switches that the hold kept on, dips the TIA input common mode by that
# charge over four shunts: 80 pF in place of 40 pF took the worst dip at
# fast_hot from 0.77 to 0.51% of the level (design review, case 29).
SHUNT_M = 16
CROSS_M = 8
RB_W, RB_L = 4, 7.434

ROW = 400
PAIR = 900


class Filter(Sheet):
    def mim(self, name, x, y, m, note):
        self.put("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=%d spiceprefix=X}"
                 % (x, y, name, number(MIM), number(MIM), m))
        if note:
            self.text(x + 130, y - 10, note)

    def resistor(self, name, x, y, note):
        self.put("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%su l=%su model=rppd body=vss spiceprefix=X b=0 m=1}"
                 % (x, y, name, number(RB_W), number(RB_L)))
        if note:
            self.text(x + 170, y - 10, note)


def node_row(sheet, y, phase):
    """bb node with its shunts, then Rb down to the TIA input."""
    index, first = phase // 90, phase == 0
    sheet.label(0, y, "bb%d" % phase, right=False)
    for start, end in ((0, 200), (200, 700), (700, 1000), (1000, 1500)):
        sheet.wire(start, y, end, y)

    sheet.mim("C%d" % (index + 1), 200, y + 30, SHUNT_M,
              "Cb 80 pF, shunt return for the single-ended rf current, common-mode hold at the lo release" if first else "sizes as the bb0 row")
    sheet.capacitor("cap_cpara", "C%d" % (index + 10), 700, y + 30, "20f", None, None, None)
    if first:
        sheet.text(830, y + 20, "bb route")
    for x in (200, 700):
        sheet.wire(x, y + 60, x, y + 140)
        sheet.label(x, y + 140, "vss")

    sheet.resistor("R%d" % (index + 1), 1500, y + 30, "Rb 500 ohm, a 2 MHz pole with 160 pF" if first else None)
    sheet.wire(1500, y + 60, 1500, y + 120)
    sheet.label(1500, y + 120, "ti%d" % phase)


def main(path):
    sheet = Filter()
    sheet.header()

    pins = ["bb0", "bb90", "bb180", "bb270", "ti0", "ti90", "ti180", "ti270", "vss"]
    sheet.pins([("iopin", net) for net in pins], -600, -400)

    sheet.text(-600, -600, "bbfilter: Rb and Cb at each baseband node, Cb across each pair", 0.4)
    sheet.text(-600, -540, "drawn by tools/bbfilter_sch.py, which is the source. Edit sizes there.", 0.25)

    # I pair above the Q pair
    for pair, (upper, lower) in enumerate(((0, 180), (90, 270))):
        y = pair * PAIR
        sheet.text(-100, y - 120, "I pair" if pair == 0 else "Q pair", 0.3)
        for row, phase in enumerate((upper, lower)):
            node_row(sheet, y + row * ROW, phase)
        sheet.wire(1000, y, 1000, y + ROW // 2 - 30)
        sheet.mim("C%d" % (pair + 5), 1000, y + ROW // 2, CROSS_M,
                  "40 pF across the pair, 160 pF per node for a differential signal" if pair == 0 else "as C5")
        sheet.wire(1000, y + ROW // 2 + 30, 1000, y + ROW)

    with open(path, "w") as handle:
        handle.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/bbfilter.sch")
