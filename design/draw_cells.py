#!/usr/bin/env python3
# Schematic writer for the regular leaf cells

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

# pin offsets of the kit symbols at rotation 0
PINS = {
    "npn13G2": {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "s": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "sg13_lv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_hv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}

# unit rows: pitch and the levels of their buses about the row's centre line
PITCH = 80
COLLECTOR_BUS = -80
BASE_BUS = -50
SUBSTRATE_BUS = 50
EMITTER_BUS = 70

CAPTION = 0.3
NOTE = 0.25


def orient(dx, dy, rotation, flip):
    # xschem mirrors first, then turns clockwise in quarter turns
    if flip:
        dx = -dx
    for _ in range(rotation):
        dx, dy = -dy, dx
    return dx, dy


class Sheet:
    def __init__(self, title, ports, left, top):
        self.ports = {net: None for net in ports}
        self.lines = []
        self.counts = {}
        self.text(title + " (written by design/draw_cells.py)", left, top, 0.5)

    def serial(self, prefix):
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        return f"{prefix}{self.counts[prefix]}"

    def text(self, words, x, y, size=NOTE):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, net, x, y, side):
        flip = 1 if side == "left" else 0
        self.ports[net] = f"C {{iopin.sym}} {x} {y} 0 {flip} {{name=p{list(self.ports).index(net) + 1} lab={net}}}"

    def name(self, net, x, y):
        self.lines.append(f"C {{lab_wire.sym}} {x} {y} 0 0 {{name={self.serial('n')} lab={net}}}")

    def label(self, net, x, y):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 1 {{name={self.serial('l')} lab={net}}}")

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2, f"{net}: wire from {(x1, y1)} to {(x2, y2)} is not straight"
            if (x1, y1) != (x2, y2):
                self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def place(self, symbol, x, y, attributes, rotation=0, flip=False, texts=True):
        hide = "" if texts else " hide_texts=true"
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} {rotation} {int(flip)} {{{attributes}{hide}}}")
        pins = {}
        for pin, (dx, dy) in PINS[symbol].items():
            dx, dy = orient(dx, dy, rotation, flip)
            pins[pin] = (x + dx, y + dy)
        return pins

    def write(self, path):
        missing = [net for net, line in self.ports.items() if line is None]
        assert not missing, f"ports not placed: {missing}"
        path.write_text("\n".join([HEADER, *self.ports.values(), *self.lines]) + "\n")
        print(f"wrote {path}")


class Row:
    def __init__(self, y, collector_bus):
        self.drops = {"collector": [], "base": [], "substrate": [], "emitter": []}
        self.levels = {"collector": y + collector_bus, "base": y + BASE_BUS,
                       "substrate": y + SUBSTRATE_BUS, "emitter": y + EMITTER_BUS}

    def span(self, bus):
        return min(self.drops[bus]), max(self.drops[bus])


def npn_row(sheet, names, x, y, nx, nets, collector_bus=COLLECTOR_BUS, pitch=PITCH):
    # Units are drawn without their own texts, and a caption names the row.
    row = Row(y, collector_bus)
    for index, name in enumerate(names):
        pins = sheet.place("npn13G2", x + pitch * index, y,
                           f"name={name} model=npn13G2 spiceprefix=X Nx={nx}", texts=False)
        (cx, cy), (bx, by), (ex, ey), (sx, sy) = pins["c"], pins["b"], pins["e"], pins["s"]
        sheet.wire(nets["c"], (cx, cy), (cx, y + collector_bus))
        row.drops["collector"].append(cx)
        if nets["b"] == nets["c"]:
            sheet.wire(nets["b"], (bx, by), (bx, y + collector_bus))
            row.drops["collector"].append(bx)
        else:
            sheet.wire(nets["b"], (bx, by), (bx, y + BASE_BUS))
            row.drops["base"].append(bx)
        sheet.wire(nets["e"], (ex, ey), (ex, y + EMITTER_BUS))
        row.drops["emitter"].append(ex)
        if nets["s"] == nets["e"]:
            sheet.wire(nets["s"], (sx, sy), (ex, ey))
        else:
            sheet.wire(nets["s"], (sx, sy), (sx + 20, sy), (sx + 20, y + SUBSTRATE_BUS))
            row.drops["substrate"].append(sx + 20)
    return row


def bus(sheet, net, row, kind, left=None, right=None):
    # draw one of a row's buses, stretched to the given ends
    low, high = row.span(kind)
    low = low if left is None else min(low, left)
    high = high if right is None else max(high, right)
    level = row.levels[kind]
    sheet.wire(net, (low, level), (high, level))
    return low, high, level


def cap_row(sheet, names, x, y, attributes, upside_down=False):
    # a row of capacitor units; upside down puts c1 on top
    tops, bottoms = [], []
    for index, name in enumerate(names):
        pins = sheet.place("cap_cmim", x + PITCH * index, y, f"name={name} {attributes}",
                           rotation=2 if upside_down else 0, flip=upside_down, texts=False)
        top, bottom = ("c1", "c0") if upside_down else ("c0", "c1")
        tops.append(pins[top])
        bottoms.append(pins[bottom])
    return tops, bottoms


def decap():
    left, rail_vcc, rail_vss = -200, -160, 160
    sheet = Sheet("lna_decap: vcc decoupling and supply snubber", ["vcc", "vss"], left, -380)
    sheet.port("vcc", left, rail_vcc, "left")
    sheet.port("vss", left, rail_vss, "left")

    # decoupling between the rails
    names = [f"Cdecouple{index}" for index in range(DECOUPLING_UNITS)]
    tops, bottoms = cap_row(sheet, names, 0, -60, "model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1")
    for (x, y) in tops:
        sheet.wire("vcc", (x, y), (x, rail_vcc))
    for (x, y) in bottoms:
        sheet.wire("vss", (x, y), (x, rail_vss))
    sheet.text(f"Cdecouple0 to Cdecouple{DECOUPLING_UNITS - 1}:", -20, -280, CAPTION)
    sheet.text("cap_cmim 50 x 50 um", -20, -245, CAPTION)
    sheet.text("vcc decoupling, 3.8 pF a unit", -20, -205)

    # snubber capacitors over one resistor
    start = 480
    names = [f"Csnubber{index}" for index in range(SNUBBER_UNITS)]
    tops, bottoms = cap_row(sheet, names, start, -60, "model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1")
    for (x, y) in tops:
        sheet.wire("vcc", (x, y), (x, rail_vcc))
    resistor_x = start + PITCH * SNUBBER_UNITS
    for (x, y) in bottoms:
        sheet.wire("snubber", (x, y), (x, 20))
    sheet.wire("snubber", (start, 20), (resistor_x, 20))
    pins = sheet.place("rppd", resistor_x, 80,
                       "name=Rsnubber model=rppd spiceprefix=X w=30e-6 l=0.8e-6 m=1 b=0 body=vss")
    sheet.wire("snubber", pins["p"], (resistor_x, 20))
    sheet.wire("vss", pins["m"], (resistor_x, rail_vss))
    sheet.name("snubber", resistor_x - 40, 20)
    sheet.text(f"Csnubber0 to Csnubber{SNUBBER_UNITS - 1}: cap_cmim 50 x 50 um", start - 20, -280, CAPTION)
    sheet.text("30 pF in series with 8 ohm damps the vcc bond wire's resonance", start - 20, -205)
    sheet.text("8 ohm, near the square root of 1 nH over 15 pF", resistor_x + 20, 190)

    # rails
    sheet.wire("vcc", (left, rail_vcc), (start + PITCH * (SNUBBER_UNITS - 1), rail_vcc))
    sheet.wire("vss", (left, rail_vss), (resistor_x, rail_vss))
    return sheet


def tank():
    left = -400
    rail_vcc, bus_p, bus_n, rail_vss = -560, -440, 20, 140
    gate_y = -200
    control_y = {0: 200, 1: 240, 2: 280}
    sheet = Sheet("lna_tank: fixed capacitors, load resistors, 3-bit bank",
                  ["tank_p", "tank_n", "tc2", "tc1", "tc0", "vcc", "vss"], left, -680)
    sheet.port("vcc", left, rail_vcc, "left")
    sheet.port("tank_p", left, bus_p, "left")
    sheet.port("tank_n", left, bus_n, "left")
    sheet.port("vss", left, rail_vss, "left")
    for bit in (0, 1, 2):
        sheet.port(f"tc{bit}", left, control_y[bit], "left")

    # load and fixed share of the p side
    load = f"model=rppd spiceprefix=X w={LOAD_W}e-6 l={LOAD_L}e-6 m=1 b=0 body=vss"
    pins = sheet.place("rppd", -300, -500, f"name=Rload_p {load}")
    sheet.wire("vcc", pins["p"], (-300, rail_vcc))
    sheet.wire("tank_p", pins["m"], (-300, bus_p))
    fixed = f"model=cap_cmim spiceprefix=X w={FIXED_SIDE}e-6 l={FIXED_SIDE}e-6 m=1"
    tops, bottoms = cap_row(sheet, [f"Cfixed_p{index}" for index in range(FIXED_UNITS)], -200, -360, fixed)
    for (x, y) in tops:
        sheet.wire("tank_p", (x, y), (x, bus_p))
    for (x, y) in bottoms:
        sheet.wire("vss", (x, y), (x, -290))
    sheet.wire("vss", (bottoms[0][0], -290), (100, -290), (100, rail_vss))
    sheet.text(f"Cfixed_p0 to Cfixed_p{FIXED_UNITS - 1},", -220, -250, CAPTION)
    sheet.text(f"Cfixed_n0 to Cfixed_n{FIXED_UNITS - 1}:", -220, -215, CAPTION)
    sheet.text(f"cap_cmim {FIXED_SIDE} x {FIXED_SIDE} um, fixed share", -220, -170)
    sheet.text("of about 3.75 pF per side, with 0.25 nH", -220, -140)

    # fixed share of the n side
    tops, bottoms = cap_row(sheet, [f"Cfixed_n{index}" for index in range(FIXED_UNITS)], -200, 80, fixed)
    for (x, y) in tops:
        sheet.wire("tank_n", (x, y), (x, bus_n))
    for (x, y) in bottoms:
        sheet.wire("vss", (x, y), (x, rail_vss))

    # bank: each bit is a p capacitor row, a floating switch and an n capacitor row
    switch_x = 260
    hold = "model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss"
    unit = f"model=cap_cmim spiceprefix=X w={BANK_SIDE}e-6 l={BANK_SIDE}e-6 m=1"
    for bit in (0, 1, 2):
        units = 2 ** bit
        switch_w, switch_fingers = SWITCHES[bit]
        first = switch_x + 20
        hold_x = first + PITCH * units
        tops, bottoms = cap_row(sheet, [f"Cbank{bit}_p{index}" for index in range(units)], first, -360, unit)
        for (x, y) in tops:
            sheet.wire("tank_p", (x, y), (x, bus_p))
        for (x, y) in bottoms:
            sheet.wire(f"sw{bit}_p", (x, y), (x, -290))
        sheet.wire(f"sw{bit}_p", (first, -290), (hold_x, -290))
        pins = sheet.place("rppd", hold_x, -245, f"name=Rhold{bit}_p {hold}", texts=False)
        sheet.wire(f"sw{bit}_p", pins["p"], (hold_x, -290))
        sheet.wire("vss", pins["m"], (hold_x, gate_y))

        pins = sheet.place("sg13_lv_nmos", switch_x, gate_y,
                           f"name=Mbank{bit} model=sg13_lv_nmos spiceprefix=X w={switch_w}e-6 l=0.13e-6 "
                           f"ng={switch_fingers} m=1", texts=False)
        gate = pins["g"]
        sheet.text(f"Mbank{bit}", switch_x - 70, gate_y - 45)
        sheet.wire(f"sw{bit}_p", pins["d"], (first, -290))
        sheet.wire(f"sw{bit}_n", pins["s"], (first, -110))
        sheet.wire("vss", pins["b"], (hold_x, gate_y), (hold_x + 40, gate_y), (hold_x + 40, rail_vss))
        sheet.name(f"sw{bit}_p", hold_x - 20, -290)
        sheet.name(f"sw{bit}_n", hold_x - 20, -110)

        tops, bottoms = cap_row(sheet, [f"Cbank{bit}_n{index}" for index in range(units)], first, -60, unit,
                                upside_down=True)
        for (x, y) in tops:
            sheet.wire(f"sw{bit}_n", (x, y), (x, -110))
        for (x, y) in bottoms:
            sheet.wire("tank_n", (x, y), (x, bus_n))
        sheet.wire(f"sw{bit}_n", (first, -110), (hold_x, -110))
        pins = sheet.place("rppd", hold_x, -155, f"name=Rhold{bit}_n {hold}", rotation=2, flip=True,
                           texts=False)
        sheet.wire(f"sw{bit}_n", pins["p"], (hold_x, -110))
        sheet.wire("vss", pins["m"], (hold_x, gate_y))

        # gate from its control pin, under the vss rail
        riser = switch_x - 40
        sheet.wire(f"tc{bit}", (left, control_y[bit]), (riser, control_y[bit]))
        sheet.wire(f"tc{bit}", (riser, control_y[bit]), (riser, gate_y), gate)
        capacitors = (f"Cbank{bit}_p0 and Cbank{bit}_n0" if units == 1 else
                      f"Cbank{bit}_p0 to Cbank{bit}_p{units - 1} and Cbank{bit}_n0 to Cbank{bit}_n{units - 1}")
        sheet.text(f"bit {bit}: {capacitors}, cap_cmim {BANK_SIDE} um square. Mbank{bit}: sg13_lv_nmos "
                   f"{switch_w} um in {switch_fingers} fingers", 220, 340 + 35 * bit, CAPTION)
        last_cap = first + PITCH * (units - 1)
        switch_x = hold_x + 140
    bank_end = hold_x + 40
    sheet.text("one LSB unit is about 3 % of the tank after the switch's off capacitance", 220, 460)
    sheet.text("Rhold: rppd 0.5 x 40 um, 20 kohm holds the off switch at 0 V, far above the bank's reactance", 220,
               490)
    sheet.text("switch width scales with the bit so every bit has the same Q", 220, 520)

    # load of the n side, at the far end of the bank
    load_x = bank_end + 80
    pins = sheet.place("rppd", load_x, -500, f"name=Rload_n {load}")
    sheet.wire("vcc", pins["p"], (load_x, rail_vcc))
    sheet.wire("tank_n", pins["m"], (load_x, bus_n))
    sheet.text("Rload_p, Rload_n: about 40 ohm with the coil loss", load_x + 80, -420)
    sheet.text("gives 30 ohm per side, loaded Q 3.7", load_x + 80, -390)

    # rails and tank buses
    sheet.wire("vcc", (left, rail_vcc), (load_x, rail_vcc))
    sheet.wire("tank_p", (left, bus_p), (last_cap, bus_p))
    sheet.wire("tank_n", (left, bus_n), (load_x, bus_n))
    sheet.wire("vss", (left, rail_vss), (bank_end, rail_vss))
    return sheet


def cascode():
    left, right = -560, 1300
    sheet = Sheet("lna_cascode: drivers, cascodes, DC blocks and bias feeds",
                  ["bin_p", "bin_n", "e_p", "e_n", "tank_p", "tank_n", "vbias", "vcasc", "vss"], left, -100)
    casc_trunk, bias_trunk = -480, -440
    feeds = {}
    for side_index, side in enumerate(("p", "n")):
        top = 600 * side_index

        # cascodes under the tank bus, at twice the driver pitch
        names = [f"Qcascode_{side}{index}" for index in range(4)]
        cascodes = npn_row(sheet, names, 40, top + 100, 10,
                           {"c": f"tank_{side}", "b": "vcasc", "e": f"mid_{side}", "s": "vss"}, pitch=2 * PITCH)
        bus(sheet, f"tank_{side}", cascodes, "collector", right=right)
        bus(sheet, "vcasc", cascodes, "base", left=casc_trunk)
        _, end, level = bus(sheet, "vss", cascodes, "substrate", right=640)
        sheet.label("vss", end, level)
        sheet.port(f"tank_{side}", right, cascodes.levels["collector"], "right")
        sheet.name(f"tank_{side}", 1100, cascodes.levels["collector"])

        # drivers under the mid node
        names = [f"Qdrive_{side}{index}" for index in range(8)]
        drivers = npn_row(sheet, names, 0, top + 250, 10,
                          {"c": f"mid_{side}", "b": f"base_{side}", "e": f"e_{side}", "s": "vss"})
        low = min(cascodes.span("emitter")[0], drivers.span("collector")[0])
        high = max(cascodes.span("emitter")[1], drivers.span("collector")[1])
        sheet.wire(f"mid_{side}", (low, drivers.levels["collector"]), (high, drivers.levels["collector"]))
        sheet.name(f"mid_{side}", 100, drivers.levels["collector"])
        base_level = drivers.levels["base"]
        bus(sheet, f"base_{side}", drivers, "base", left=-320)
        _, end, level = bus(sheet, "vss", drivers, "substrate", right=640)
        sheet.label("vss", end, level)
        bus(sheet, f"e_{side}", drivers, "emitter", right=right)
        sheet.port(f"e_{side}", right, drivers.levels["emitter"], "right")
        sheet.name(f"e_{side}", 1100, drivers.levels["emitter"])

        # DC block and bias feed into the bases
        pins = sheet.place("cap_cmim", -350, base_level,
                           f"name=Cblock_{side} model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1", rotation=3,
                           texts=False)
        sheet.wire(f"bin_{side}", (left, base_level), pins["c0"])
        sheet.wire(f"base_{side}", pins["c1"], (-320, base_level))
        sheet.port(f"bin_{side}", left, base_level, "left")
        pins = sheet.place("rppd", -220, base_level - 60,
                           f"name=Rfeed_{side} model=rppd spiceprefix=X w=0.5e-6 l=9.57e-6 m=1 b=0 body=vss")
        sheet.wire(f"base_{side}", pins["m"], (-220, base_level))
        sheet.wire("vbias", pins["p"], (bias_trunk, pins["p"][1]))
        sheet.name(f"base_{side}", -120, base_level)
        feeds[side] = (pins["p"][1], cascodes.levels["base"])

        # clamp diode across the drivers' base-emitter junction, drawn upside down
        pins = sheet.place("npn13G2", -160, drivers.levels["base"] + 50,
                           f"name=Qclamp_{side} model=npn13G2 spiceprefix=X Nx={CLAMP_NX}", rotation=2, flip=True,
                           texts=False)
        emitter_level = drivers.levels["emitter"]
        sheet.wire(f"base_{side}", pins["e"], (pins["e"][0], base_level))
        sheet.wire(f"e_{side}", pins["b"], (pins["b"][0], emitter_level), (drivers.span("emitter")[0], emitter_level))
        sheet.wire(f"e_{side}", pins["c"], (pins["c"][0], emitter_level))
        sheet.wire("vss", pins["s"], (pins["s"][0] + 30, pins["s"][1]))
        sheet.label("vss", pins["s"][0] + 30, pins["s"][1])

        sheet.text(f"Qcascode_{side}0 to Qcascode_{side}3: npn13G2 Nx=10", 720, top + 70, CAPTION)
        sheet.text("40 emitters: half the driver's, to keep Ccs off the tank", 720, top + 105)
        sheet.text(f"Qdrive_{side}0 to Qdrive_{side}7: npn13G2 Nx=10", 720, top + 215, CAPTION)
        sheet.text("80 emitters at 75 uA each: NFmin floor and Re(Zopt) 50 ohm", 720, top + 250)
        sheet.text(f"Cblock_{side}: cap_cmim 36 um square, about 2 pF,", -400, top + 360)
        sheet.text("-15 ohm at 5.2 GHz, absorbed by Lb", -400, top + 390)
        sheet.text(f"Rfeed_{side}: 5 kohm feed, 40 times the bias diode's base resistor", -400, top + 420)
        sheet.text(f"Qclamp_{side}: npn13G2 Nx={CLAMP_NX}, emitter on base_{side}, base and collector on e_{side}",
                   -400, top + 460, CAPTION)
        sheet.text("conducts when a zap pulls the base below the emitter and holds the", -400, top + 495)
        sheet.text("drivers' reverse Vbe under vbe_max (1.6 V), reverse biased in operation", -400, top + 525)

    # bias trunks from the left pins to both halves
    sheet.wire("vcasc", (left, feeds["p"][1]), (casc_trunk, feeds["p"][1]), (casc_trunk, feeds["n"][1]))
    sheet.wire("vbias", (left, feeds["p"][0]), (bias_trunk, feeds["p"][0]), (bias_trunk, feeds["n"][0]))
    sheet.port("vcasc", left, feeds["p"][1], "left")
    sheet.port("vbias", left, feeds["p"][0], "left")
    sheet.port("vss", left, 1140, "left")
    return sheet


def bias():
    left, right = -440, 2760
    rail_vcc, rail_vss = -400, 2760
    vss_trunk, switch_x, iref_trunk, trim_trunk, sink_trunk = -340, -240, -100, 1000, 1640
    pmos_y = -300
    sheet = Sheet("lna_bias: reference mirror with 3-bit trim, cascode divider, sink reference",
                  ["iref", "bc2", "bc1", "bc0", "vbias", "vcasc", "vsink", "vcc", "vss"], left, -560)
    sheet.port("vcc", left, rail_vcc, "left")
    sheet.port("vss", left, rail_vss, "left")
    sheet.port("iref", left, COLLECTOR_BUS, "left")

    # mirror array: groups of rows of one LSB each, one after another down the sheet
    groups = [
        ("Qref", REFERENCE_UNITS, 5, {"c": "iref", "b": "iref", "e": "vss", "s": "vss"},
         f"Qref0 to Qref{REFERENCE_UNITS - 1}: npn13G2 Nx=5, reference diode",
         "100 uA over 100 emitters sets 1 uA a trim emitter"),
        ("Qsink", SINK_REFERENCE_UNITS, 5, {"c": "sink_ref", "b": "iref", "e": "vss", "s": "vss"},
         f"Qsink0 to Qsink{SINK_REFERENCE_UNITS - 1}: npn13G2 Nx=5", "40 uA for the sink branch"),
        ("Qfixed", FIXED_LEG_UNITS, 4, {"c": "trim_sum", "b": "iref", "e": "vss", "s": "vss"},
         f"Qfixed0 to Qfixed{FIXED_LEG_UNITS - 1}: npn13G2 Nx=4", f"fixed leg, {4 * FIXED_LEG_UNITS} emitters"),
    ]
    for bit in range(3):
        count = TRIM_UNIT * 2 ** bit
        groups.append((f"Qbit{bit}_", count, 1,
                       {"c": "trim_sum", "b": "iref", "e": f"emitter{bit}", "s": "vss"},
                       f"Qbit{bit}_0 to Qbit{bit}_{count - 1}: npn13G2 Nx=1", f"bit {bit}: {count} single emitters"))
    y = 0
    last_base = None
    last_collector = None
    for prefix, count, nx, nets, caption, note in groups:
        # The first caption goes above the iref pin line, the others into the gap before their group.
        if y:
            sheet.text(caption, 0, y - 150, CAPTION)
            sheet.text(note, 660, y - 150)
        else:
            sheet.text(caption, 0, -250, CAPTION)
            sheet.text(note, 0, -210)
        first_emitter = None
        for start in range(0, count, TRIM_UNIT):
            names = [f"{prefix}{index}" for index in range(start, min(count, start + TRIM_UNIT))]
            row = npn_row(sheet, names, 0, y, nx, nets)
            if nets["c"] == "iref":
                bus(sheet, "iref", row, "collector", left=iref_trunk)
            elif nets["c"] == "trim_sum":
                bus(sheet, "trim_sum", row, "collector", right=trim_trunk)
                last_collector = row.levels["collector"]
            else:
                bus(sheet, nets["c"], row, "collector", right=sink_trunk)
                sink_level = row.levels["collector"]
            if nets["b"] != nets["c"]:
                bus(sheet, "iref", row, "base", left=iref_trunk)
                last_base = row.levels["base"]
            if nets["e"] == "vss":
                bus(sheet, "vss", row, "emitter", left=vss_trunk)
            else:
                bus(sheet, nets["e"], row, "emitter", left=switch_x + 20)
                first_emitter = first_emitter or row.levels["emitter"]
                _, end, level = bus(sheet, "vss", row, "substrate", right=960)
                sheet.label("vss", end, level)
            y += 180
        if nets["e"] != "vss":
            bit = int(prefix[4])
            last_emitter = row.levels["emitter"]
            gate = last_emitter + 60
            pins = sheet.place("sg13_lv_nmos", switch_x, gate,
                               f"name=Mbit{bit} model=sg13_lv_nmos spiceprefix=X w={20 * 2 ** bit}e-6 l=0.13e-6 "
                               f"ng={2 * 2 ** bit} m=1")
            sheet.wire(f"emitter{bit}", (switch_x + 20, first_emitter), pins["d"])
            sheet.wire("vss", pins["b"], pins["s"], (vss_trunk, pins["s"][1]))
            sheet.wire(f"bc{bit}", (left, gate), pins["g"])
            sheet.port(f"bc{bit}", left, gate, "left")
            sheet.name(f"emitter{bit}", -160, first_emitter)
            if bit == 2:
                sheet.text("Mbit0 to Mbit2: wide enough to drop under 1 mV", 0, gate + 20)
        y += 70
    sheet.wire("iref", (left, COLLECTOR_BUS), (iref_trunk, COLLECTOR_BUS), (iref_trunk, last_base))
    sheet.wire("vss", (vss_trunk, EMITTER_BUS), (vss_trunk, rail_vss))

    # trim mirror and driver reference
    def pmos_mirror(net, trunk, level, diode, output, name_y):
        # diode-connected device on the trunk, output device beside it
        pins = sheet.place("sg13_hv_pmos", trunk + 20, pmos_y, diode, flip=True)
        sheet.wire("vcc", pins["b"], pins["s"], (pins["s"][0], rail_vcc))
        sheet.wire(net, pins["d"], (trunk, level))
        gate = pins["g"]
        pins = sheet.place("sg13_hv_pmos", trunk + 140, pmos_y, output)
        sheet.wire("vcc", pins["b"], pins["s"], (pins["s"][0], rail_vcc))
        sheet.wire(net, gate, pins["g"])
        sheet.wire(net, (gate[0] + 20, pmos_y), (gate[0] + 20, pmos_y + 60), (trunk, pmos_y + 60))
        sheet.name(net, trunk, name_y)
        return pins["d"][0]

    vbias_x = pmos_mirror("trim_sum", trim_trunk, last_collector,
                          f"name=Mtrim model=sg13_hv_pmos spiceprefix=X w={TRIM_FINGERS * 10}e-6 l=0.5e-6 "
                          f"ng={TRIM_FINGERS} m=1",
                          f"name=Mbias model=sg13_hv_pmos spiceprefix=X w={BIAS_FINGERS * 10}e-6 l=0.5e-6 "
                          f"ng={BIAS_FINGERS} m=1", 450)
    sheet.text("Mtrim: 10 um fingers keep Vsg low at ss_cold", trim_trunk + 190, pmos_y + 110)
    sheet.text("Mbias: finger count sets the driver current scale", trim_trunk + 190, pmos_y + 140)

    # sink mirror
    vsink_x = pmos_mirror("sink_ref", sink_trunk, sink_level,
                          "name=Msink model=sg13_hv_pmos spiceprefix=X w=60e-6 l=0.5e-6 ng=6 m=1",
                          "name=Mvsink model=sg13_hv_pmos spiceprefix=X w=300e-6 l=0.5e-6 ng=30 m=1", 100)
    sheet.text("Mvsink: 1:5, 200 uA into the sink diode", sink_trunk + 190, pmos_y + 110)

    # diodes of single emitters behind a base resistor, with their decoupling
    def diode(prefix, count, node, base, x, resistor, size, capacitor):
        row = npn_row(sheet, [f"{prefix}{index}" for index in range(count)], x + 80, rail_vss - EMITTER_BUS, 1,
                      {"c": node, "b": base, "e": "vss", "s": "vss"}, collector_bus=-140)
        level = row.levels["collector"]
        pins = sheet.place("rppd", x + 40, (level + row.levels["base"]) // 2,
                           f"name={resistor} model=rppd spiceprefix=X w=0.5e-6 {size} body=vss", texts=False)
        sheet.wire(node, pins["p"], (x + 40, level))
        sheet.wire(base, pins["m"], (x + 40, row.levels["base"]))
        _, end, _ = bus(sheet, base, row, "base", left=x + 40)
        cap_x = x + 80 + PITCH * count
        pins = sheet.place("cap_cmim", cap_x, level + 70,
                           f"name={capacitor} model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1", texts=False)
        sheet.wire(node, pins["c0"], (cap_x, level))
        sheet.wire("vss", pins["c1"], (cap_x, rail_vss))
        bus(sheet, node, row, "collector", left=x, right=cap_x)
        sheet.name(base, end, row.levels["base"])
        sheet.wire(node, (x, pmos_y + 30), (x, level))

    diode("Qb", BIAS_DIODE_UNITS, "vbias", "base_qb", vbias_x, "Rb", "l=20.6e-6 m=1 b=9", "Cbias")
    diode("Qv", SINK_DIODE_UNITS, "vsink", "base_qv", vsink_x, "Rv", f"l={SINK_COMPENSATION_L}e-6 m=1 b=0", "Csink")
    legend = [
        (vbias_x + 30, [(f"Qb0 to Qb{BIAS_DIODE_UNITS - 1}: npn13G2 Nx=1", CAPTION),
                        ("four single emitters, 1:20 to one driver", NOTE),
                        ("Rb: rppd 0.5 x 20.6 um, b=9, that is 20 x 5 kohm", NOTE),
                        ("plus 8 kohm of base-current compensation", NOTE),
                        ("Cbias: cap_cmim 40 um square", NOTE)]),
        (vsink_x + 30, [(f"Qv0 to Qv{SINK_DIODE_UNITS - 1}: npn13G2 Nx=1", CAPTION),
                        ("two single emitters, 1:10 to", NOTE),
                        ("each buffer sink pair", NOTE),
                        (f"Rv: rppd 0.5 x {SINK_COMPENSATION_L} um, offsets", NOTE),
                        ("the sink base currents", NOTE),
                        ("Csink: cap_cmim 40 um square", NOTE)]),
    ]

    # cascode divider, fed down its own vcc line
    divider_x = vsink_x + 440
    pins = sheet.place("rppd", divider_x, 2560, "name=Rtop model=rppd spiceprefix=X w=4e-6 l=3e-6 m=1 b=0 body=vss",
                       texts=False)
    sheet.wire("vcc", pins["p"], (divider_x, rail_vcc))
    sheet.wire("vcasc", pins["m"], (divider_x, 2620))
    pins = sheet.place("rppd", divider_x, 2690,
                       "name=Rbottom model=rppd spiceprefix=X w=4e-6 l=38e-6 m=1 b=2 body=vss", texts=False)
    sheet.wire("vcasc", pins["p"], (divider_x, 2620))
    sheet.wire("vss", pins["m"], (divider_x, rail_vss))
    for index in (1, 2):
        x = divider_x + PITCH * index
        pins = sheet.place("cap_cmim", x, 2690,
                           f"name=Ccasc{index} model=cap_cmim spiceprefix=X w=58e-6 l=58e-6 m=1", texts=False)
        sheet.wire("vcasc", pins["c0"], (x, 2620))
        sheet.wire("vss", pins["c1"], (x, rail_vss))
    sheet.wire("vcasc", (divider_x, 2620), (right, 2620))
    legend.append((divider_x + 30, [("Rtop, Rbottom, Ccasc1, Ccasc2", CAPTION),
                                     ("Rtop: rppd 4 x 3 um", NOTE),
                                     ("Rbottom: rppd 4 x 38 um, b=2", NOTE),
                                     ("Ccasc1, Ccasc2: cap_cmim 58 um square", NOTE),
                                     ("Rtop's length sets the ratio,", NOTE),
                                     ("about 0.08 % per 0.1 um", NOTE)]))
    for x, lines in legend:
        for index, (words, size) in enumerate(lines):
            sheet.text(words, x, 1900 + 40 * index, size)

    # outputs, rails
    sheet.wire("vbias", (vbias_x, 1000), (right, 1000))
    sheet.wire("vsink", (vsink_x, 1100), (right, 1100))
    sheet.port("vbias", right, 1000, "right")
    sheet.port("vsink", right, 1100, "right")
    sheet.port("vcasc", right, 2620, "right")
    sheet.wire("vcc", (left, rail_vcc), (divider_x, rail_vcc))
    sheet.wire("vss", (left, rail_vss), (divider_x + 2 * PITCH, rail_vss))
    return sheet


# cascode sizes
CLAMP_NX = 4

# bias sizes
REFERENCE_UNITS = 20
FIXED_LEG_UNITS = 31
TRIM_UNIT = 12
TRIM_FINGERS = 24
BIAS_FINGERS = 33
BIAS_DIODE_UNITS = 4
SINK_REFERENCE_UNITS = 8
SINK_DIODE_UNITS = 2
SINK_COMPENSATION_L = 11

# tank sizes
FIXED_UNITS = 4
FIXED_SIDE = 21.13
LOAD_W = 20
LOAD_L = 4
BANK_SIDE = 9
# Bank switch of each bit: width in um and fingers. The odd finger counts
# give each side of a switch one of its two outer strips, so the p and n
# switch nodes carry the same diffusion. The widths keep the on-resistance of
# the earlier 6 um fingers (24, 48 and 96 um in 4, 8 and 16 fingers).
SWITCHES = {0: (24.3, 5), 1: (47.67, 7), 2: (95.7, 15)}

# decoupling sizes
DECOUPLING_UNITS = 4
SNUBBER_UNITS = 8


# lna_cascode, lna_bias, lna_tank and lna_decap are rows of repeated PDK devices, so this script
# places them and wires every pin. Edit the sizes here and run make schematics, and commit the
# .sch files it writes beside it.
def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    cascode().write(out / "lna_cascode.sch")
    tank().write(out / "lna_tank.sch")
    decap().write(out / "lna_decap.sch")
    bias().write(out / "lna_bias.sch")


if __name__ == "__main__":
    main()
