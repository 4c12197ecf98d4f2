#!/usr/bin/env python3
# Schematic writer for the regular leaf cells

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit symbols at rotation 0
PINS = {
    "npn13G2": {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "s": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "sg13_lv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_hv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}


class Sheet:
    def __init__(self, title):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = {}
        self.text(title + " (written by design/draw_cells.py)", -400, -700, 0.4)

    def text(self, words, x, y, size=0.25):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, index, net):
        self.lines.append(f"C {{iopin.sym}} -400 {-600 + 30 * index} 0 0 {{name=p{index} lab={net}}}")

    def place(self, symbol, x, y, attributes, pins, note=None, series="l"):
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in pins.items():
            dx, dy = PINS[symbol][pin]
            self.labels[series] = self.labels.get(series, 0) + 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 "
                              f"{{name={series}{self.labels[series]} lab={net}}}")
        if note:
            self.text(note, x + 40, y - 45)

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")
        print(f"wrote {path}")


def cascode():
    sheet = Sheet("lna_cascode: drivers, cascodes, DC blocks and bias feeds")
    ports = ["bin_p", "bin_n", "e_p", "e_n", "tank_p", "tank_n", "vbias", "vcasc", "vss"]
    for index, net in enumerate(ports):
        sheet.port(index, net)
    for side_index, side in enumerate(("p", "n")):
        y = side_index * 400
        sheet.place("cap_cmim", 0, y, f"name=Cblock_{side} model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1",
                    {"c0": f"bin_{side}", "c1": f"base_{side}"},
                    "36 um square, about 2 pF, -15 ohm at 5.2 GHz, absorbed by Lb")
        sheet.place("rppd", 0, y + 200,
                    f"name=Rfeed_{side} model=rppd spiceprefix=X w=0.5e-6 l=9.57e-6 m=1 b=0 body=vss",
                    {"p": "vbias", "m": f"base_{side}"},
                    "5 kohm feed, 40 times the bias diode's base resistor")
        for index in range(8):
            sheet.place("npn13G2", 300 + 120 * index, y,
                        f"name=Qdrive_{side}{index} model=npn13G2 spiceprefix=X Nx=10",
                        {"c": f"mid_{side}", "b": f"base_{side}", "e": f"e_{side}", "s": "vss"},
                        "80 emitters at 75 uA each: NFmin floor and Re(Zopt) 50 ohm" if index == 0 else None)
        for index in range(4):
            sheet.place("npn13G2", 300 + 120 * index, y + 200,
                        f"name=Qcascode_{side}{index} model=npn13G2 spiceprefix=X Nx=10",
                        {"c": f"tank_{side}", "b": "vcasc", "e": f"mid_{side}", "s": "vss"},
                        "40 emitters: half the driver's, to keep Ccs off the tank" if index == 0 else None)
    return sheet


def tank():
    sheet = Sheet("lna_tank: fixed capacitors, load resistors, 3-bit bank")
    ports = ["tank_p", "tank_n", "tc2", "tc1", "tc0", "vcc", "vss"]
    for index, net in enumerate(ports):
        sheet.port(index, net)
    for side_index, side in enumerate(("p", "n")):
        y = side_index * 300
        # Units beyond the third take labels of their own series, so the bank keeps
        # the label numbers that the planted fault's patch expects.
        for index in range(FIXED_UNITS):
            sheet.place("cap_cmim", 120 * index, y,
                        f"name=Cfixed_{side}{index} model=cap_cmim spiceprefix=X w={FIXED_SIDE}e-6 "
                        f"l={FIXED_SIDE}e-6 m=1",
                        {"c0": f"tank_{side}", "c1": "vss"},
                        "fixed share of about 3.75 pF per side, with 0.25 nH" if index == 0 else None,
                        series="l" if index < 3 else "lf")
        sheet.place("rppd", 120 * FIXED_UNITS + 60, y,
                    f"name=Rload_{side} model=rppd spiceprefix=X w={LOAD_W}e-6 l={LOAD_L}e-6 m=1 b=0 body=vss",
                    {"p": "vcc", "m": f"tank_{side}"},
                    "about 40 ohm with the coil loss gives 30 ohm per side, loaded Q 3.7")
    for bit, gate in ((0, "tc0"), (1, "tc1"), (2, "tc2")):
        x = 1200 + 500 * bit
        units = 2 ** bit
        for side_index, side in enumerate(("p", "n")):
            for index in range(units):
                sheet.place("cap_cmim", x + 100 * index, 600 + 300 * side_index,
                            f"name=Cbank{bit}_{side}{index} model=cap_cmim spiceprefix=X w={BANK_SIDE}e-6 "
                            f"l={BANK_SIDE}e-6 m=1",
                            {"c0": f"tank_{side}", "c1": f"sw{bit}_{side}"},
                            "one LSB unit, about 3 % of the tank after the switch's off capacitance"
                            if bit == 0 and index == 0 and side == "p" else None)
            sheet.place("rppd", x, 800 + 300 * side_index,
                        f"name=Rhold{bit}_{side} model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss",
                        {"p": f"sw{bit}_{side}", "m": "vss"},
                        "20 kohm holds the off switch at 0 V, far above the bank's reactance"
                        if bit == 0 and side == "p" else None)
        sheet.place("sg13_lv_nmos", x + 300, 1300,
                    f"name=Mbank{bit} model=sg13_lv_nmos spiceprefix=X w={SWITCH_W * units}e-6 l=0.13e-6 "
                    f"ng={SWITCH_FINGERS * units} m=1",
                    {"d": f"sw{bit}_p", "g": gate, "s": f"sw{bit}_n", "b": "vss"},
                    "width scales with the bit so every bit has the same Q" if bit == 0 else None)
    return sheet


def decap():
    sheet = Sheet("lna_decap: vcc decoupling and supply snubber")
    for index, net in enumerate(["vcc", "vss"]):
        sheet.port(index, net)
    for index in range(DECOUPLING_UNITS):
        sheet.place("cap_cmim", 120 * index, 0,
                    f"name=Cdecouple{index} model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1",
                    {"c0": "vcc", "c1": "vss"},
                    "vcc decoupling, 3.8 pF a unit" if index == 0 else None)
    for index in range(SNUBBER_UNITS):
        sheet.place("cap_cmim", 120 * index, 300,
                    f"name=Csnubber{index} model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1",
                    {"c0": "vcc", "c1": "snubber"},
                    "30 pF in series with 8 ohm damps the vcc bond wire's resonance" if index == 0 else None)
    sheet.place("rppd", 120 * SNUBBER_UNITS + 60, 300,
                f"name=Rsnubber model=rppd spiceprefix=X w=30e-6 l=0.8e-6 m=1 b=0 body=vss",
                {"p": "snubber", "m": "vss"},
                "8 ohm, near the square root of 1 nH over 15 pF")
    return sheet


def bias():
    sheet = Sheet("lna_bias: reference mirror with 3-bit trim, cascode divider, sink reference")
    ports = ["iref", "bc2", "bc1", "bc0", "vbias", "vcasc", "vsink", "vcc", "vss"]
    for index, net in enumerate(ports):
        sheet.port(index, net)

    # reference and trim legs
    def units(name, count, nx, pins, x, y, note):
        for index in range(count):
            sheet.place("npn13G2", x + 60 * (index % 16), y + 80 * (index // 16),
                        f"name={name}{index} model=npn13G2 spiceprefix=X Nx={nx}", pins,
                        note if index == 0 else None)

    # diode of single emitters behind a base resistor, with its decoupling
    def diode(name, count, node, base, x, y, note, resistor, size, resistor_note, capacitor):
        units(name, count, 1, {"c": node, "b": base, "e": "vss", "s": "vss"}, x, y, note)
        sheet.place("rppd", x + 300, y,
                    f"name={resistor} model=rppd spiceprefix=X w=0.5e-6 {size} body=vss",
                    {"p": node, "m": base}, resistor_note)
        sheet.place("cap_cmim", x + 500, y,
                    f"name={capacitor} model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1",
                    {"c0": node, "c1": "vss"})

    units("Qref", REFERENCE_UNITS, 5, {"c": "iref", "b": "iref", "e": "vss", "s": "vss"}, 0, 0,
          "100 uA over 100 emitters sets 1 uA a trim emitter")
    units("Qfixed", FIXED_LEG_UNITS, 4, {"c": "trim_sum", "b": "iref", "e": "vss", "s": "vss"}, 0, 200,
          f"fixed leg, {4 * FIXED_LEG_UNITS} emitters")
    for bit in range(3):
        count = TRIM_UNIT * 2 ** bit
        units(f"Qbit{bit}_", count, 1, {"c": "trim_sum", "b": "iref", "e": f"emitter{bit}", "s": "vss"},
              0, 500 + 300 * bit, f"bit {bit}: {count} single emitters")
        sheet.place("sg13_lv_nmos", 1100, 500 + 300 * bit,
                    f"name=Mbit{bit} model=sg13_lv_nmos spiceprefix=X w={20 * 2 ** bit}e-6 l=0.13e-6 "
                    f"ng={2 * 2 ** bit} m=1",
                    {"d": f"emitter{bit}", "g": f"bc{bit}", "s": "vss", "b": "vss"},
                    "wide enough to drop under 1 mV" if bit == 0 else None)

    # trim mirror and driver reference
    sheet.place("sg13_hv_pmos", 0, 1600,
                f"name=Mtrim model=sg13_hv_pmos spiceprefix=X w={TRIM_FINGERS * 10}e-6 l=0.5e-6 "
                f"ng={TRIM_FINGERS} m=1",
                {"d": "trim_sum", "g": "trim_sum", "s": "vcc", "b": "vcc"},
                "10 um fingers keep Vsg low at ss_cold")
    sheet.place("sg13_hv_pmos", 200, 1600,
                f"name=Mbias model=sg13_hv_pmos spiceprefix=X w={BIAS_FINGERS * 10}e-6 l=0.5e-6 "
                f"ng={BIAS_FINGERS} m=1",
                {"d": "vbias", "g": "trim_sum", "s": "vcc", "b": "vcc"},
                "finger count sets the driver current scale")
    diode("Qb", BIAS_DIODE_UNITS, "vbias", "base_qb", 400, 1600, "four single emitters, 1:20 to one driver",
          "Rb", "l=20.6e-6 m=1 b=9", "20 x 5 kohm plus 8 kohm of base-current compensation", "Cbias")

    # sink reference
    units("Qsink", SINK_REFERENCE_UNITS, 5, {"c": "sink_ref", "b": "iref", "e": "vss", "s": "vss"},
          0, 1900, "40 uA for the sink branch")
    sheet.place("sg13_hv_pmos", 600, 1900,
                "name=Msink model=sg13_hv_pmos spiceprefix=X w=60e-6 l=0.5e-6 ng=6 m=1",
                {"d": "sink_ref", "g": "sink_ref", "s": "vcc", "b": "vcc"})
    sheet.place("sg13_hv_pmos", 800, 1900,
                "name=Mvsink model=sg13_hv_pmos spiceprefix=X w=300e-6 l=0.5e-6 ng=30 m=1",
                {"d": "vsink", "g": "sink_ref", "s": "vcc", "b": "vcc"},
                "1:5, 200 uA into the sink diode")
    diode("Qv", SINK_DIODE_UNITS, "vsink", "base_qv", 1000, 1900, "two single emitters, 1:10 to each buffer sink pair",
          "Rv", f"l={SINK_COMPENSATION_L}e-6 m=1 b=0", "offsets the sink base currents", "Csink")

    # cascode divider
    sheet.place("rppd", 0, 2200,
                "name=Rtop model=rppd spiceprefix=X w=4e-6 l=3e-6 m=1 b=0 body=vss",
                {"p": "vcc", "m": "vcasc"},
                "length sets the ratio, about 0.08 % per 0.1 um")
    sheet.place("rppd", 0, 2400,
                "name=Rbottom model=rppd spiceprefix=X w=4e-6 l=38e-6 m=1 b=2 body=vss",
                {"p": "vcasc", "m": "vss"})
    for index in (1, 2):
        sheet.place("cap_cmim", 100 + 120 * index, 2300,
                    f"name=Ccasc{index} model=cap_cmim spiceprefix=X w=58e-6 l=58e-6 m=1",
                    {"c0": "vcasc", "c1": "vss"})
    return sheet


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
SWITCH_W = 24
SWITCH_FINGERS = 4
DECOUPLING_UNITS = 4
SNUBBER_UNITS = 8


# lna_cascode, lna_bias, lna_tank and lna_decap are rows of repeated PDK devices, so this script
# places them and labels every pin. Edit the sizes here and run make
# schematics; the .sch files it writes are committed beside it.
def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    cascode().write(out / "lna_cascode.sch")
    tank().write(out / "lna_tank.sch")
    decap().write(out / "lna_decap.sch")
    bias().write(out / "lna_bias.sch")


if __name__ == "__main__":
    main()
