#!/usr/bin/env python3
"""Writes xschem/lo_core.sch. Run from the repository root.

Stacks are wired columns from rail to output and the driver chains are wired
stage to stage; clocks, divider outputs, the hold and the rails are labels.
"""

import sys

from sheet import Sheet

# sizes in um, all at l = 0.13 um
SIZE = {
    "first_p": 14, "first_n": 8, "enable_p": 2,
    "clock_p": 8, "clock_n": 10,
    "window_p": 12, "window_n": 8,
    "sync_clock_p": 8, "sync_clock_n": 2,
    "latch_p": 6, "latch_n": 4,
    "keep_p": 0.5, "keep_n": 0.3,
    "clear_p": 0.5, "clear_n": 0.5,
    "flop_p": 1, "flop_n": 0.5, "flop_fast_p": 6, "flop_fast_n": 4,
    "hold_p": 8, "hold_n": 16, "hold_b_p": 2, "hold_b_n": 1,
    "gate_hold_p": 8, "gate_clock_p": 8, "gate_data_p": 1,
    "gate_clock_n": 8, "gate_data_n": 8, "gate_hold_n": 1,
    "first_drive_p": 9, "first_drive_n": 7,
    "second_drive_p": 16, "second_drive_n": 10,
    "driver_p": 48, "driver_n": 28,
    "switch": 176,
    "header": 120,
}


def clocked_inverter(sheet, x, y, name, data, clock, clock_bar, gate_p, gate_n, out, note_p, note_n):
    """Data at the rails, clock next to the output, an enable device between."""
    points = sheet.column(x, y, [
        ("rail", "vdd"),
        ("p", "MPd" + name, SIZE["latch_p"], data, note_p[0]),
        ("p", "MPe" + name, SIZE["latch_p"], gate_p, note_p[1]),
        ("p", "MPc" + name, SIZE["latch_p"], clock_bar, note_p[2]),
        ("tap", "out"),
        ("n", "MNc" + name, SIZE["latch_n"], clock, note_n[2]),
        ("n", "MNe" + name, SIZE["latch_n"], gate_n, note_n[1]),
        ("n", "MNd" + name, SIZE["latch_n"], data, note_n[0]),
        ("rail", "vss")])
    ox, oy = points["out"]
    sheet.wire(ox, oy, ox + 100, oy)
    sheet.label(ox + 100, oy, out)


def latch_node(sheet, x, y, name, node, pull_down_gate, pull_up_gate, notes):
    """Clear devices of one divider node: one n and one p on every node, so all four load alike."""
    sheet.column(x, y, [("rail", "vdd"), ("p", "MPr" + name, SIZE["clear_p"], pull_up_gate, notes[0]),
                        ("tap", "node"), ("rail", node)])
    sheet.column(x, y + 220, [("rail", node), ("n", "MNr" + name, SIZE["clear_n"], pull_down_gate, notes[1]),
                              ("rail", "vss")])


def flop(sheet, x, y, name, data, out, fast=False):
    """Rising-edge flop on ks_p, its slave node cleared high while bias_en is low (clocks stopped low).

    The slave node is the output, low once data has been taken.
    """
    w_p, w_n = SIZE["flop_p"], SIZE["flop_n"]
    fast_p, fast_n = (SIZE["flop_fast_p"], SIZE["flop_fast_n"]) if fast else (w_p, w_n)
    stages = [
        # name, input, n clock, p clock, output
        ("m", data, "ks_n", "ks_p", "mb" + name),
        ("mk", "m" + name, "ks_p", "ks_n", "mb" + name),
        ("s", "m" + name, "ks_p", "ks_n", out),
        ("sk", "q" + name, "ks_n", "ks_p", out),
    ]
    column = x
    for stage, net_in, clock_n, clock_p, net_out in stages:
        note = "minimum flop, lo_en is slow" if stage == "m" and name == "1" else None
        if stage == "s" and fast:
            note = "fast clock-to-q, so the hold ends early"
        clear = stage in ("m", "s")
        stage_p, stage_n = (fast_p, fast_n) if stage == "s" else (w_p, w_n)
        items = [("rail", "vdd"),
                 ("p", "MPd%s%s" % (stage, name), stage_p, net_in, note),
                 ("p", "MPc%s%s" % (stage, name), stage_p, clock_p, None)]
        items += [("tap", "out"),
                  ("n", "MNc%s%s" % (stage, name), stage_n, clock_n, None),
                  ("n", "MNd%s%s" % (stage, name), stage_n, net_in, None),
                  ("rail", "vss")]
        points = sheet.column(column, y, items)
        ox, oy = points["out"]
        sheet.wire(ox, oy, ox + 60, oy)
        sheet.label(ox + 60, oy, net_out)
        if clear:
            sheet.column(column + 380, y, [("rail", "vdd"),
                                           ("p", "MPr%s%s" % (stage, name), w_p, "bias_en",
                                            "clears the flop in power-down" if stage == "m" and name == "1" else None),
                                           ("rail", net_out)])
        column += 700
    inner_p, inner_n = (2, 1) if fast else (w_p, w_n)
    sheet.inverter(column, y, "m" + name, inner_p, inner_n, "mb" + name, "m" + name, [None, None])
    sheet.inverter(column + 520, y, "q" + name, *((8, 4) if fast else (w_p, w_n)), out, "q" + name, [None, None])


def phase_slice(sheet, x, y, phase, clock, data):
    first = phase == 0
    note = (lambda words: words if first else None)
    if not first:
        sheet.text(x + 110, y + 40, "sizes as the phase-0 slice, so the four phases match")
    # and-or-invert: clock next to the output in the n stack, hold at the rail in the p stack
    points = sheet.column(x, y, [
        ("rail", "vdd"),
        ("p", "MPgh%d" % phase, SIZE["gate_hold_p"], "hold", note("series hold, wide so the pulse ends fast")),
        ("tap", "split"),
        ("p", "MPgc%d" % phase, SIZE["gate_clock_p"], clock, note("window fall ends the pulse, wide against mismatch")),
        ("tap", "out"),
        ("n", "MNgc%d" % phase, SIZE["gate_clock_n"], clock, note("window rise starts the pulse, late input at the output, wide against mismatch")),
        ("n", "MNgd%d" % phase, SIZE["gate_data_n"], data, note("equal to the clock device so the stack is symmetric")),
        ("rail", "vss")])
    sx, sy = points["split"]
    ox, oy = points["out"]
    # data p in parallel with the clock p, hold n in parallel with the n stack
    px = x + 500
    sheet.wire(sx, sy, px + 20, sy)
    sheet.wire(px + 20, sy, px + 20, sy + 20)
    sheet.mos("p", "MPgd%d" % phase, px, sy + 50, SIZE["gate_data_p"], data, "vdd",
              note("weak, so a late data edge barely moves the pulse end"))
    sheet.wire(px + 20, sy + 80, px + 20, oy)
    sheet.wire(ox, oy, px + 20, oy)
    sheet.wire(px + 20, oy, px + 20, oy + 20)
    sheet.mos("n", "MNgh%d" % phase, px, oy + 50, SIZE["gate_hold_n"], "hold", "vss",
              note("holds the phase high, static"))
    sheet.wire(px + 20, oy + 80, px + 20, oy + 100)
    sheet.label(px + 20, oy + 100, "vss")
    # tapered drivers, each stage wired to the next
    pre = (px + 20, oy)
    sheet.label(px + 20, oy, "pre%d" % phase)
    x1 = x + 1100
    chain_y = oy - 80
    sheet.link(pre, (x1 - 20, oy))
    sheet.inverter(x1, chain_y, "a%d" % phase, SIZE["first_drive_p"], SIZE["first_drive_n"], None, None,
                   [note("fanout 2, wide against mismatch"), note("fanout 2")])
    x2 = x1 + 520
    sheet.wire(x1 + 20, oy, x2 - 20, oy)
    sheet.label(x1 + 20, oy, "a%d" % phase)
    sheet.inverter(x2, chain_y, "b%d" % phase, SIZE["second_drive_p"], SIZE["second_drive_n"], None, None,
                   [note("fanout 3, rise and fall alike"), note("fanout 3")])
    x3 = x2 + 520
    sheet.wire(x2 + 20, oy, x3 - 20, oy)
    sheet.label(x2 + 20, oy, "b%d" % phase)
    sheet.inverter(x3, chain_y, "d%d" % phase, SIZE["driver_p"], SIZE["driver_n"], None, None,
                   [note("0.42 pF switch gate in about 40 ps at typ"), note("n a little stronger, the fall leads")],
                   top="vdd_drv")
    gate = "g%d" % phase
    xs = x3 + 600
    sheet.wire(x3 + 20, oy, x3 + 60, oy)
    sheet.wire(x3 + 60, oy, xs - 20, oy)
    sheet.label(x3 + 60, oy, gate)
    sheet.mos("n", "MS%d" % phase, xs, oy, SIZE["switch"], None, "vss",
              note("Ron 10 ohm at slow_cold, three times the blocker peak"))
    sheet.label(xs + 20, oy - 30, "rf")
    sheet.label(xs + 20, oy + 30, "bb%d" % phase)
    sheet.capacitor("cap_cpara", "Cg%d" % phase, xs + 60, oy + 200, "20f", gate, "vss",
                    note("gate route"))


def main(path):
    sheet = Sheet()
    sheet.header()

    pins = [("ipin", "lo2x_p"), ("ipin", "lo2x_n"), ("ipin", "bias_en"), ("ipin", "lo_en"),
            ("iopin", "rf"), ("iopin", "bb0"), ("iopin", "bb90"), ("iopin", "bb180"), ("iopin", "bb270"),
            ("iopin", "vdd"), ("iopin", "vss")]
    sheet.pins(pins, -1400, -600)

    sheet.text(-1400, -800, "lo_core: 2xLO gates, synchroniser and hold, divide-by-2, four phase slices", 0.4)
    sheet.text(-1400, -740, "drawn by tools/lo_core_sch.py, which is the source; edit sizes there", 0.25)

    # 2xlo input gates: both clocks stop low while bias_en is low
    sheet.text(0, -300, "2xLO input gates", 0.3)
    for row, (side, source) in enumerate((("p", "lo2x_p"), ("n", "lo2x_n"))):
        y = row * 700
        points = sheet.column(0, y - 200, [
            ("rail", "vdd"), ("tap", "top"),
            ("p", "MPin" + side, SIZE["first_p"], source, "rise sets a window edge, wide against mismatch" if side == "p" else "same as the p side"),
            ("tap", "out"),
            ("n", "MNin" + side, SIZE["first_n"], source, None),
            ("n", "MNen" + side, SIZE["first_n"], "bias_en", "bias_en low blocks the 2xLO" if side == "p" else None),
            ("rail", "vss")])
        ox, oy = points["out"]
        sheet.wire(ox, oy, ox + 480, oy)
        sheet.wire(ox + 480, oy, ox + 480, oy - 20)
        sheet.mos("p", "MPen" + side, 480, oy - 50, SIZE["enable_p"], "bias_en", "vdd",
                  "holds ckb high in power-down only" if side == "p" else None)
        sheet.wire(ox + 480, oy - 80, ox + 480, oy - 100)
        sheet.label(ox + 480, oy - 100, "vdd")
        clock_bar = "ckb_" + side
        sheet.wire(ox + 480, oy, ox + 700, oy)
        sheet.label(ox + 700, oy, clock_bar)
        sheet.inverter(1100, oy - 80, "ck" + side, SIZE["clock_p"], SIZE["clock_n"], clock_bar, "ck_" + side,
                       ["four latch clock devices and one window gate" if side == "p" else "same load as ck_p",
                        "fall sets a window edge, wide against mismatch" if side == "p" else None])
        sheet.capacitor("cap_cpara", "Cwck" + side, 1240, oy + 200, "15f", "ck_" + side, "vss", "clock route")
        other = "n" if side == "p" else "p"
        window = sheet.column(2300, oy - 240, [
            ("rail", "vdd"),
            ("p", "MPwa" + other, SIZE["window_p"], "ck_" + side,
             "window clock: high only while ck_%s and ckb_%s are both low" % (side, other)),
            ("p", "MPwb" + other, SIZE["window_p"], "ckb_" + other,
             "narrow, so that w_n opens well after the hold release" if side == "p" else None),
            ("tap", "out"),
            ("n", "MNwa" + other, SIZE["window_n"], "ck_" + side,
             "window fall ends the pulse, wide against mismatch" if side == "p" else None),
            ("rail", "vss")])
        wx, wy = window["out"]
        sheet.wire(wx, wy, wx + 480, wy)
        sheet.wire(wx + 480, wy, wx + 480, wy + 20)
        sheet.mos("n", "MNwb" + other, wx + 460, wy + 50, SIZE["window_n"], "ckb_" + other, "vss", None)
        sheet.wire(wx + 480, wy + 80, wx + 480, wy + 100)
        sheet.label(wx + 480, wy + 100, "vss")
        sheet.wire(wx + 480, wy, wx + 640, wy)
        sheet.label(wx + 640, wy, "w_" + other)
        sheet.capacitor("cap_cpara", "Cww" + other, wx + 700, wy + 200, "15f", "w_" + other, "vss", "window route")
        sheet.inverter(1700, oy - 80, "ks" + side, SIZE["sync_clock_p"], SIZE["sync_clock_n"], clock_bar, "ks_" + side,
                       ["keeps the flops off the phase clocks, early ks_p rise for the hold release" if side == "p" else "same as ks_p", None])

    sheet.inverter(3600, -200, "enb", 2, 1, "bias_en", "bias_en_b", ["header gate only", None])

    # synchroniser and hold
    sheet.text(0, 1260, "synchroniser: two flops on the 2xLO, hold released early in a ck_p half period", 0.3)
    sheet.text(0, 1340, "flop devices 1u/0.5u except the second flop's slave and output", 0.25)
    flop(sheet, 0, 1400, "1", "lo_en", "qb1")
    flop(sheet, 0, 2000, "2", "q1", "qb2", fast=True)
    sheet.inverter(4400, 1400, "hold", SIZE["hold_p"], SIZE["hold_n"], "q2", "hold",
                   ["static: a flop node is held weakly for half of each period", "four phase gates and divider enable, fast fall ahead of w_n"])
    sheet.inverter(4400, 2000, "holdb", SIZE["hold_b_p"], SIZE["hold_b_n"], "hold", "hold_b",
                   ["slave enable and one clear", None])

    # divider: master on ck_p, slave on ck_n, each node from an identical clocked inverter
    sheet.text(0, 2700, "divide-by-2: four identical clocked inverters, weak cross-couples, a clear device pair on every node", 0.3)
    stages = [
        # name, data, clock, clock bar, p enable, n enable, output, clear n gate, clear p gate
        ("m", "s", "ck_p", "ck_n", "vss", "vdd", "m", "vss", "vdd"),
        ("mb", "sb", "ck_p", "ck_n", "vss", "vdd", "mb", "vss", "vdd"),
        ("s", "mb", "ck_n", "ck_p", "hold", "vdd", "s", "hold", "vdd"),
        ("sb", "m", "ck_n", "ck_p", "vss", "hold_b", "sb", "vss", "hold_b"),
    ]
    for index, (name, data, clock, clock_bar, gate_p, gate_n, out, clear_n, clear_p) in enumerate(stages):
        x = index * 1000
        first = index == 0
        clocked_inverter(sheet, x, 2800, name, data, clock, clock_bar, gate_p, gate_n, out,
                         ["latch p, settles within a 2xLO half period at slow_cold" if first else None,
                          "enable, off in the hold on s and sb only" if first else None,
                          None],
                         ["stack of three, wide enough for slow_cold" if first else None, None, None])
        latch_node(sheet, x + 520, 2800, name, out, clear_n, clear_p,
                   ["clears sb high in the hold (dummy elsewhere)" if first else None,
                    "clears s low in the hold (dummy elsewhere)" if first else None])
    sheet.text(0, 3500, "every divider node: one clocked inverter, one clear pair and one keeper, sized as the m node", 0.25)
    for index, (a, b) in enumerate((("m", "mb"), ("mb", "m"), ("s", "sb"), ("sb", "s"))):
        sheet.inverter(index * 1000, 3600, "k" + a, SIZE["keep_p"], SIZE["keep_n"], a, b,
                       ["weak cross-couple keeps m and mb apart" if index == 0 else None, None])

    # four phase slices
    sheet.text(0, 4200, "four identical phase slices: and-or-invert on the clock and one divider output, three-stage taper", 0.3)
    for row, (phase, clock, data) in enumerate(((0, "w_n", "m"), (90, "w_p", "s"), (180, "w_n", "mb"), (270, "w_p", "sb"))):
        phase_slice(sheet, 0, 4300 + row * 700, phase, clock, data)

    # driver supply header
    sheet.text(0, 7200, "driver supply", 0.3)
    sheet.column(0, 7300, [("rail", "vdd"),
                           ("p", "MPhead", SIZE["header"], "bias_en_b", "opened in power-down, wide for a small drop at the driver current"),
                           ("rail", "vdd_drv")])
    sheet.capacitor("cap_cmim", "Cdrv", 600, 7400, "30e-6", "vdd_drv", "vss", "1.35 pF, supplies the switch-gate charge")
    sheet.capacitor("cap_cpara", "Cwrf", 1000, 7400, "30f", "rf", "vss", "rf route to the four switches")

    with open(path, "w") as handle:
        handle.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/lo_core.sch")
