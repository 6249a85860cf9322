"""Write the xschem schematics of the ZC-CDTA from the unit tables below: python blocks/zc_cdta/draw.py

Every matched device is a row of separate unit instances, so that each unit draws its own
mismatch and a planted fault is one more unit. Nets are joined by labels.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PITCH_X = 200
PITCH_Y = 300

# unit sizes in um
SINK = (1, 4)            # every NMOS current sink and the IREF diode, in series parts
SINK_PARTS = 4
SOURCE = (4, 2)          # the transconductor loads
INPUT_SOURCE = (8, 4)        # the I1 sources and the PMOS bias diodes
MIRROR = (0.5, 4)        # M3, M4 and every NMOS copy of M3
MIRROR_CASCODE = (0.5, 0.5)
MIRROR_PARTS = 2
SINK_CASCODE = (2, 1)
FOLD = (1.5, 4)        # fold diode and its PMOS copies
FOLD_CASCODE = (1, 0.5)
DAMPING = (4, 4)         # NMOS capacitors on W
TAIL = (2, 4)            # the IB diode and the transconductor's tail
PAIR = (4, 1)            # transconductor pair, wide for weak inversion

# units per device
I1_UNITS = 15
M3_UNITS = 11
M4_UNITS = 2
SINK_UNITS = 7
IE_UNITS = 5
DAMPING_UNITS = 0
FOLD_UNITS = 10
TAIL_UNITS = 4
PAIR_UNITS = 4
LOAD_UNITS = 2
OUTPUT_UNITS = 2


class Sheet:
    def __init__(self, title):
        self.lines = [f"T {{{title}}} -160 -400 0 0 0.6 0.6 {{}}"]
        self.labels = 0
        self.row = 0

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.4 0.4 {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def wire(self, x0, y0, x1, y1):
        self.lines.append(f"N {x0} {y0} {x1} {y1} {{}}")

    def mos(self, name, kind, x, y, drain, gate, source, body, size, fingers=1):
        w, l = size
        self.lines.append(
            f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name}\nW={w:g}\nL={l:g}\nnf={fingers}\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel={kind}_01v8\nspiceprefix=X\n}}")
        top, bottom = (source, drain) if kind == "pfet" else (drain, source)
        self.label(x - 20, y, gate)
        self.wire(x + 20, y, x + 50, y)
        self.label(x + 50, y, body, 1)
        self.wire(x + 20, y - 30, x + 20, y - 60)
        self.label(x + 20, y - 60, top, 1)
        self.wire(x + 20, y + 30, x + 20, y + 60)
        self.label(x + 20, y + 60, bottom, 1)

    def stack(self, name, kind, x, y, drain, gate, source, body, size, parts=1):
        """One unit of parts series devices on one gate. The part at the drain keeps the unit's
        name, so a row's current and saturation are read from it; the parts below it are
        NAME_s1, NAME_s2 and so on toward the source."""
        for part in range(parts):
            top = f"{name}_n{part}" if part else drain
            bottom = f"{name}_n{part + 1}" if part < parts - 1 else source
            self.mos(f"{name}_s{part}" if part else name, kind, x + part * PITCH_X, y, top, gate, bottom, body, size)

    def units(self, caption, name, kind, count, drain, gate, source, body, size, parts=1):
        """One row of unit devices."""
        y = self.next_row(caption)
        for index in range(count):
            self.stack(f"{name}_{index}" if count > 1 else name, kind, index * parts * PITCH_X, y, drain, gate,
                       source, body, size, parts)

    def cascoded(self, caption, name, kind, count, drain, gate, cascode_gate, middle, source, body, size, cascode,
                 parts=1):
        """Unit devices, each under (NMOS) or over (PMOS) its own cascode device."""
        y = self.next_row(caption)
        for index in range(count):
            suffix = f"_{index}" if count > 1 else ""
            x = index * parts * PITCH_X
            self.mos(f"{name}C{suffix}", kind, x, y, drain, cascode_gate, middle, body, cascode)
            self.stack(f"{name}{suffix}", kind, x, y + 150, middle, gate, source, body, size, parts)
        self.row += 1

    def next_row(self, caption):
        y = self.row * PITCH_Y
        self.text(caption, -160, y - 130)
        self.row += 1
        return y

    def block(self, symbol, name, x, y, pins, nets):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for pin, (dx, dy) in pins.items():
            self.label(x + dx, y + dy, nets.get(pin, pin), 1 if dx > 0 else 0)

    def ports(self, inputs, outputs, inouts, unconnected=()):
        x = -600
        for index, net in enumerate(inouts + inputs + outputs):
            kind = "iopin" if net in inouts else ("ipin" if net in inputs else "opin")
            self.lines.append(f"C {{devices/{kind}.sym}} {x} {index * 40} 0 {1 if kind == 'iopin' else 0} "
                              f"{{name=p{index} lab={net}}}")
            # xschem fails a netlist with a port that reaches nothing unless it is marked
            if net in unconnected:
                self.lines.append(f"C {{devices/noconn.sym}} {x} {index * 40} 0 0 {{name=n{index}}}")

    def text_out(self):
        return HEADER + "\n".join(self.lines) + "\n"


def input_cell(plain=False):
    """The positive-feedback input cell, or its plain common-gate version with W held by the Ie sink."""
    sheet = Sheet("ZC-CDTA input cell, plain common gate with W held by the Ie sink" if plain else
                  "ZC-CDTA input cell, M1 gate driven from W by the M2-M4 feedback pair")
    sheet.units(f"I1, {I1_UNITS} units", "MI1", "pfet", I1_UNITS, "X", "VBP", "VDD", "VDD", INPUT_SOURCE)
    y = sheet.next_row("M1, own n-well on X, and M2")
    sheet.mos("M1", "pfet", 0, y, "Y", "W", "X", "X", (160, 0.5), fingers=16)
    sheet.mos("M2", "pfet", 400, y, "W", "W", "VDD", "VDD", (0.42, 0.5))
    sheet.cascoded(f"M3, {M3_UNITS} units, low-voltage cascode", "M3", "nfet", M3_UNITS, "Y", "Y", "VCN", "Y3",
                   "VSS", "VSS", MIRROR, MIRROR_CASCODE, MIRROR_PARTS)
    sheet.cascoded(f"Y sink, {SINK_UNITS} units", "MSY", "nfet", SINK_UNITS, "Y", "VBN", "VCN", "YS", "VSS", "VSS",
                   SINK, SINK_CASCODE, SINK_PARTS)
    if plain:
        sheet.units(f"Ie, {IE_UNITS + 1} units", "MIE", "nfet", IE_UNITS + 1, "W", "VBN", "VSS", "VSS", SINK, SINK_PARTS)
    else:
        sheet.cascoded(f"M4, {M4_UNITS} units", "M4", "nfet", M4_UNITS, "W", "Y", "VCN", "Y4", "VSS", "VSS",
                       MIRROR, MIRROR_CASCODE, MIRROR_PARTS)
        sheet.units(f"Ie, {IE_UNITS} units", "MIE", "nfet", IE_UNITS, "W", "VBN", "VSS", "VSS", SINK, SINK_PARTS)
    sheet.units(f"damping capacitors on W, {DAMPING_UNITS} units", "MCW", "nfet", DAMPING_UNITS, "VSS", "W", "VSS",
                "VSS", DAMPING)
    sheet.ports(["VBP", "VBN", "VCN"], [], ["VDD", "VSS", "X", "Y"])
    return sheet.text_out()


def input_bias():
    sheet = Sheet("ZC-CDTA bias, VBP, VCN and VCP from the reference at IREF")
    sheet.units("reference diode, 4 units", "MNR", "nfet", 4, "IREF", "IREF", "VSS", "VSS", SINK, SINK_PARTS)
    sheet.units("VBP feed and diode", "MNP", "nfet", 1, "VBP", "IREF", "VSS", "VSS", SINK, SINK_PARTS)
    sheet.units("", "MPR", "pfet", 1, "VBP", "VBP", "VDD", "VDD", INPUT_SOURCE)
    sheet.units("VCN feed", "MPC", "pfet", 1, "VCN", "VBP", "VDD", "VDD", INPUT_SOURCE)
    y = sheet.next_row("VCN stack")
    sheet.mos("MCT", "nfet", 0, y, "VCN", "VCN", "VCB", "VSS", (0.5, 4))
    sheet.stack("MCB", "nfet", 400, y, "VCB", "VCN", "VSS", "VSS", (0.5, 4), parts=4)
    sheet.units("VCP feed", "MNC", "nfet", 1, "VCP", "IREF", "VSS", "VSS", SINK, SINK_PARTS)
    y = sheet.next_row("VCP stack")
    sheet.mos("MPT", "pfet", 0, y, "VCP", "VCP", "VPB", "VDD", (0.5, 2))
    sheet.mos("MPB", "pfet", 400, y, "VPB", "VCP", "VDD", "VDD", (0.5, 4))
    sheet.ports([], ["VBP", "VCN", "VCP"], ["VDD", "VSS", "IREF"])
    return sheet.text_out()


def transconductor():
    sheet = Sheet("ZC-CDTA transconductor, XP = gm (VZ - VCM) and XN = -gm (VZ - VCM), tail copied from IB")
    sheet.units(f"IB diode, {TAIL_UNITS} units", "MIB", "nfet", TAIL_UNITS, "IB", "IB", "VSS", "VSS", TAIL)
    sheet.units(f"tail, {TAIL_UNITS} units", "MT", "nfet", TAIL_UNITS, "T", "IB", "VSS", "VSS", TAIL)
    sheet.units(f"pair, Z side, {PAIR_UNITS} units", "M5", "nfet", PAIR_UNITS, "D5", "Z", "T", "VSS", PAIR)
    sheet.units(f"pair, VCM side, {PAIR_UNITS} units", "M6", "nfet", PAIR_UNITS, "D6", "VCM", "T", "VSS", PAIR)

    # every PMOS copy has the units of its diode
    for name, drain, gate in (("MD5", "D5", "D5"), ("MD6", "D6", "D6"), ("MXP", "XP", "D5"), ("MXN", "XN", "D6"),
                              ("MK5", "K5", "D5"), ("MK6", "K6", "D6")):
        sheet.units(f"{name}, {LOAD_UNITS} units", name, "pfet", LOAD_UNITS, drain, gate, "VDD", "VDD", SOURCE)

    # XP sinks the VCM side's current and XN the Z side's
    for name, drain, gate in (("MN5", "K5", "K5"), ("MN6", "K6", "K6"), ("MSP", "XP", "K6"), ("MSN", "XN", "K5")):
        sheet.units(f"{name}, {OUTPUT_UNITS} units", name, "nfet", OUTPUT_UNITS, drain, gate, "VSS", "VSS", SINK, SINK_PARTS)
    sheet.ports(["Z", "VCM", "IB"], ["XP", "XN"], ["VDD", "VSS"])
    return sheet.text_out()


CELL_PINS = {"VDD": (0, -100), "VSS": (0, 100), "X": (-140, -40), "Y": (140, -40), "VBP": (-140, 0),
             "VBN": (-140, 20), "VCN": (-140, 40)}
BIAS_PINS = {"VDD": (0, -100), "VSS": (0, 100), "IREF": (-140, -20), "VBP": (140, -20), "VCN": (140, 20),
             "VCP": (140, 60)}
GM_PINS = {"VDD": (0, -100), "VSS": (0, 100), "Z": (-140, -40), "VCM": (-140, 0), "IB": (-140, 40),
           "XP": (140, -20), "XN": (140, 20)}


def zc_cdta():
    sheet = Sheet("ZC-CDTA, Iz = Ip - In out of Z and ZC, XP and XN from the voltage at Z")
    y = sheet.next_row("bias and input cells")
    sheet.block("input_bias.sym", "XBIAS", 0, y, BIAS_PINS, {})
    sheet.block("input_cell.sym", "XCP", 600, y, CELL_PINS, {"X": "P", "Y": "YP", "VBN": "IREF"})
    sheet.block("input_cell.sym", "XCN", 1200, y, CELL_PINS, {"X": "N", "Y": "YN", "VBN": "IREF"})
    sheet.block("transconductor.sym", "XGM", 1800, y, GM_PINS, {})
    sheet.row += 1

    # N path: copies of the N cell's M3 sink from Z and ZC
    sheet.cascoded(f"Z sink, {M3_UNITS} units", "MZN", "nfet", M3_UNITS, "Z", "YN", "VCN", "ZN3", "VSS", "VSS",
                   MIRROR, MIRROR_CASCODE, MIRROR_PARTS)
    sheet.cascoded(f"ZC sink, {M3_UNITS} units", "MCN", "nfet", M3_UNITS, "ZC", "YN", "VCN", "CN3", "VSS", "VSS",
                   MIRROR, MIRROR_CASCODE, MIRROR_PARTS)

    # P path: the P cell's M3 current folded into a PMOS diode, copied out of Z and ZC
    sheet.cascoded(f"fold feed, {M3_UNITS} units", "MFN", "nfet", M3_UNITS, "F", "YP", "VCN", "FN3", "VSS", "VSS",
                   MIRROR, MIRROR_CASCODE, MIRROR_PARTS)
    sheet.cascoded(f"fold diode, {FOLD_UNITS} units", "MF", "pfet", FOLD_UNITS, "F", "F", "VCP", "FS", "VDD", "VDD",
                   FOLD, FOLD_CASCODE)
    sheet.cascoded(f"Z source, {FOLD_UNITS} units", "MZP", "pfet", FOLD_UNITS, "Z", "F", "VCP", "ZP3", "VDD", "VDD",
                   FOLD, FOLD_CASCODE)
    sheet.cascoded(f"ZC source, {FOLD_UNITS} units", "MCP", "pfet", FOLD_UNITS, "ZC", "F", "VCP", "CP3", "VDD",
                   "VDD", FOLD, FOLD_CASCODE)
    sheet.ports(["IREF", "IB", "VCM"], ["Z", "ZC", "XP", "XN"], ["VDD", "VSS", "P", "N"])
    return sheet.text_out()


def main(argv):
    folder = Path(argv[0]) if argv else HERE
    for name, text in (("input_cell", input_cell()), ("input_cell_cg", input_cell(plain=True)),
                       ("input_bias", input_bias()), ("transconductor", transconductor()),
                       ("zc_cdta", zc_cdta())):
        (folder / f"{name}.sch").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
