#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trimdac.py    types out the trim DAC array schematic
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

OUTPUT = pathlib.Path(__file__).resolve().parent / "trimdac.sch"
VERSION = "xschem version=3.4.7 file_version=1.2"
RULE = "* " + "-" * 75

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
# One column a bit, then the half unit. Each entry holds the unit width,
# the finger count (the unit is repeated as fingers), the steering width
# and the two steering gates (None where the column steers into g2 only).

COLUMNS = [
    ("0", "0.5u", 1,  "0.5u", "T0", "T0b"),
    ("1", "1u",   2,  "0.5u", "T1", "T1b"),
    ("2", "2u",   4,  "0.5u", "T2", "T2b"),
    ("3", "4u",   8,  "0.5u", "T3", "T3b"),
    ("4", "8u",   16, "1u",   "T4", "T4b"),
    ("5", "16u",  32, "1u",   "T5", "T5b"),
    ("H", "0.5u", 1,  "0.5u", "TESTb", None),
]
INVERTERS = [("0", "T0"), ("1", "T1"), ("2", "T2"), ("3", "T3"), ("4", "T4"),
             ("5", "T5"), ("T", "TEST")]
TITLES = ["bit 0, 1 unit", "bit 1, 2 units", "bit 2, 4 units", "bit 3, 8 units",
          "bit 4, 16 units", "bit 5, 32 units", "half unit"]

REASONS = {
    "0": "32 nA unit at typ, because the\nlong-channel threshold is lower.\n"
         "10 um2 for 1.4 % sigma.",
    "H": "One unit into g2 shifts the\nsearch by half an LSB, which is\n"
         "two units. SH centres the\nsearch residual.",
}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

PITCH      = 520
FIRST_X    = 200
PIN_X      = -200
RIGHT_X    = FIRST_X + len(COLUMNS) * PITCH

VDD_Y      = -400
UNIT_Y     = -320
CASCODE_Y  = -200
COMMON_Y   = -100
STEER_Y    = 0
G2_Y       = 120
G1_Y       = 200
INVERTER_VDD_Y = 360
INVERTER_P_Y   = 440
INVERTER_N_Y   = 560
VSS_Y      = 640


class Sheet:

    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, body, x, y, size, layer=None):
        properties = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{properties}}}")

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def device(self, symbol, x, y, flip, name, model, width, length, fingers):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name={name} w={width} l={length} "
                          f"ng={fingers} model={model} spiceprefix=X}}")

    def label(self, net, x, y, right, wire=False):
        self.labels += 1
        symbol = "devices/lab_wire.sym" if wire else "devices/lab_pin.sym"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, number, net, x, y, flip=0):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p{number} lab={net}}}")


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def pmos(sheet, x, y, flip, name, width, length, fingers):
    sheet.device(PMOS, x, y, flip, name, "sg13_lv_pmos", width, length, fingers)


def nmos(sheet, x, y, flip, name, width, length, fingers):
    sheet.device(NMOS, x, y, flip, name, "sg13_lv_nmos", width, length, fingers)


def draw_column(sheet, index, column):
    bit, width, fingers, steer_width, gate_a, gate_b = column
    x = FIRST_X + index * PITCH
    middle = x + 130
    common = f"c{bit.lower()}"
    unit = f"u{bit.lower()}"
    sheet.text(TITLES[index], x + 40, VDD_Y - 50, 0.3, layer=4)

    # unit source and cascode
    pmos(sheet, x + 110, UNIT_Y, 0, f"U{bit}", width, "20u", fingers)
    pmos(sheet, x + 110, CASCODE_Y, 0, f"K{bit}", width, "1u", fingers)
    sheet.wire((middle, VDD_Y), (middle, UNIT_Y - 30))
    sheet.wire((middle, UNIT_Y), (x + 200, UNIT_Y), (x + 200, VDD_Y))
    sheet.wire((middle, CASCODE_Y), (x + 180, CASCODE_Y))
    sheet.label("VDD", x + 180, CASCODE_Y, True)
    sheet.wire((middle, UNIT_Y + 30), (middle, CASCODE_Y - 30))
    sheet.label(unit, middle, CASCODE_Y - 50, False, wire=True)
    sheet.wire((middle, CASCODE_Y + 30), (middle, COMMON_Y))
    if index == 0:
        sheet.wire((PIN_X, UNIT_Y), (x + 90, UNIT_Y))
        sheet.wire((PIN_X, CASCODE_Y), (x + 90, CASCODE_Y))
    else:
        sheet.wire((x + 90, UNIT_Y), (x + 50, UNIT_Y))
        sheet.label("pbias", x + 50, UNIT_Y, False)
        sheet.wire((x + 90, CASCODE_Y), (x + 50, CASCODE_Y))
        sheet.label("pcasc", x + 50, CASCODE_Y, False)

    # steering into g2
    steer = f"S{bit}" if gate_b is None else f"S{bit}A"
    pmos(sheet, x, STEER_Y, 0, steer, steer_width, "0.13u", 1)
    right = x + 240 if gate_b is not None else middle
    sheet.wire((x + 20, COMMON_Y), (right, COMMON_Y))
    sheet.label(common, x + 80, COMMON_Y, False, wire=True)
    sheet.wire((x + 20, COMMON_Y), (x + 20, STEER_Y - 30))
    sheet.wire((x + 20, STEER_Y), (x + 70, STEER_Y))
    sheet.label("VDD", x + 70, STEER_Y, True)
    sheet.wire((x + 20, STEER_Y + 30), (x + 20, G2_Y))
    if index == 0:
        sheet.wire((PIN_X, STEER_Y), (x - 20, STEER_Y))
    else:
        sheet.wire((x - 20, STEER_Y), (x - 60, STEER_Y))
        sheet.label(gate_a, x - 60, STEER_Y, False)

    # steering into g1, its drain crossing the g2 bus
    if gate_b is not None:
        pmos(sheet, x + 260, STEER_Y, 1, f"S{bit}B", steer_width, "0.13u", 1)
        sheet.wire((x + 240, COMMON_Y), (x + 240, STEER_Y - 30))
        sheet.wire((x + 240, STEER_Y), (x + 190, STEER_Y))
        sheet.label("VDD", x + 190, STEER_Y, False)
        sheet.wire((x + 280, STEER_Y), (x + 320, STEER_Y))
        sheet.label(gate_b, x + 320, STEER_Y, True)
        sheet.wire((x + 240, STEER_Y + 30), (x + 240, G1_Y))

    if bit in REASONS:
        sheet.text(REASONS[bit], x + 230, UNIT_Y - 10, 0.2, layer=8)


def draw_inverter(sheet, index, inverter):
    name, net = inverter
    x = FIRST_X + index * PITCH
    middle = x + 130
    pmos(sheet, x + 110, INVERTER_P_Y, 0, f"I{name}P", "0.6u", "0.13u", 1)
    nmos(sheet, x + 110, INVERTER_N_Y, 0, f"I{name}N", "0.3u", "0.13u", 1)
    sheet.wire((middle, INVERTER_VDD_Y), (middle, INVERTER_P_Y - 30))
    sheet.wire((middle, INVERTER_N_Y + 30), (middle, VSS_Y))
    sheet.wire((middle, INVERTER_P_Y), (x + 200, INVERTER_P_Y), (x + 200, INVERTER_VDD_Y))
    sheet.wire((middle, INVERTER_N_Y), (x + 200, INVERTER_N_Y), (x + 200, VSS_Y))

    # gates and output
    middle_y = (INVERTER_P_Y + INVERTER_N_Y) // 2
    sheet.wire((x + 90, INVERTER_P_Y), (x + 60, INVERTER_P_Y), (x + 60, INVERTER_N_Y),
               (x + 90, INVERTER_N_Y))
    sheet.wire((x + 60, middle_y), (x, middle_y))
    sheet.label(net, x, middle_y, False)
    sheet.wire((middle, INVERTER_P_Y + 30), (middle, INVERTER_N_Y - 30))
    sheet.wire((middle, middle_y), (x + 240, middle_y))
    sheet.label(net + "b", x + 240, middle_y, True)


def draw():
    sheet = Sheet()
    sheet.lines += [
        "v {" + VERSION,
        RULE,
        "* trimdac.sch    6-bit binary trim current DAC",
        RULE,
        "* Generated by xschem/trimdac.py. Edit the script, not this file.",
        "}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
    ]
    sheet.text("trimdac    6-bit binary trim current DAC", PIN_X, VDD_Y - 180, 0.5)
    sheet.text("generated by xschem/trimdac.py", PIN_X, VDD_Y - 120, 0.3)

    # group titles
    sheet.text("unit sources,\n1/80 of MB1 in W/L", PIN_X + 20, UNIT_Y + 20, 0.25, layer=4)
    sheet.text("cascodes", PIN_X + 20, CASCODE_Y + 20, 0.25, layer=4)
    sheet.text("steering, a set\nbit goes to g1", PIN_X + 20, STEER_Y + 20, 0.25, layer=4)
    sheet.text("switch phases", PIN_X + 20, INVERTER_P_Y - 40, 0.25, layer=4)

    # supplies
    sheet.wire((PIN_X, VDD_Y), (RIGHT_X - 280, VDD_Y))
    sheet.wire((0, INVERTER_VDD_Y), (RIGHT_X - 280, INVERTER_VDD_Y))
    sheet.label("VDD", 0, INVERTER_VDD_Y, False)
    sheet.wire((PIN_X, VSS_Y), (RIGHT_X - 280, VSS_Y))

    # ports in .subckt order
    sheet.pin("iopin", 1, "VDD", PIN_X, VDD_Y, flip=1)
    sheet.pin("iopin", 2, "VSS", PIN_X, VSS_Y, flip=1)
    sheet.pin("ipin", 3, "pbias", PIN_X, UNIT_Y)
    sheet.pin("ipin", 4, "pcasc", PIN_X, CASCODE_Y)
    sheet.pin("ipin", 5, "T0", PIN_X, STEER_Y)
    for number, net in enumerate(["T1", "T2", "T3", "T4", "T5", "TEST"], 6):
        sheet.pin("ipin", number, net, PIN_X, STEER_Y + 40 * (number - 5) + 40)
    sheet.pin("opin", 12, "g1", RIGHT_X, G1_Y)
    sheet.pin("opin", 13, "g2", RIGHT_X, G2_Y)

    for index, column in enumerate(COLUMNS):
        draw_column(sheet, index, column)
    for index, inverter in enumerate(INVERTERS):
        draw_inverter(sheet, index, inverter)

    # output buses
    sheet.wire((FIRST_X + 20, G2_Y), (RIGHT_X, G2_Y))
    sheet.wire((FIRST_X + 240, G1_Y), (RIGHT_X, G1_Y))
    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the trim DAC schematic.")
    parser.add_argument("--check", action="store_true",
                        help="compare the committed schematic with the script's output")
    args = parser.parse_args(argv)

    schematic = draw()
    if args.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != schematic:
            print(f"{OUTPUT.name} differs from the output of trimdac.py; run make schematics")
            return 1
        print(f"{OUTPUT.name} matches trimdac.py")
        return 0
    OUTPUT.write_text(schematic)
    print(f"wrote {OUTPUT.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
