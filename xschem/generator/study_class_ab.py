import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "study/class_ab")
CELL = "study/class_ab"
NOTE = "Written by xschem/generator/study_class_ab.py, which holds the sizes; edit it, not this schematic."

# SIZES
LOOP = dict(w=10, l=4, m=4)
FEED = dict(w=10, l=10)  # PMOS finger of pf, IB/12
FEED_TOP = dict(w=10, l=0.5)  # over each PMOS finger, twenty times its W/L
UNIT = dict(w=1, l=10)  # PMOS finger of pu (IB/192) and pw (IB/48)
UNIT_TOP = dict(w=1, l=0.5)
FOOT = dict(w=2, l=20)  # NMOS finger of IB/6
TOP = dict(w=0.5, l=20)  # its cascode
MASTER = 6  # fingers of the ib diode
SENSE = dict(w=2, l=40)  # the diode on d2, its copy and the replica, IB/6 a finger
SENSE_TOP = dict(w=0.5, l=20)  # the cascode of the copy and its replica
SENSE_M = 3
MN = dict(w=2, l=4)
MN_M = 2
SUM_FOOT = dict(w=4, l=20)  # the diode of MN(1) + MN(2)
SUM_TOP = dict(w=0.5, l=20)
SUM_M = 2
OUT_FOOT = dict(w=0.5, l=20)  # node s and its copies into iout
OUT_TOP = dict(w=0.5, l=40)
GAIN = 40  # 2k/a^2 = 36 with k = 1/2 and a = 1/6, raised for the 9 % that the drawn quad loses at full input
LIFT_L = 40  # um a segment of the rppd under the output mirror, 0.5 um wide
LIFT_B = 11  # its bends, about 250 kohm
G_DIODE = dict(w=0.5, l=10)
SWITCH = dict(w=0.5, l=1)
INV_P = dict(w=1, l=0.5)
INV_N = dict(w=0.5, l=0.5)
BITS = 5

# FINGERS OF PF (IB/12 EACH)
FEED_A = 6  # IB/2
FEED_B = 16  # 4/3 IB
FEED_E = 2  # IB/6, against a third of I2
OFFSET_IN = 14  # 1.5 IB less the 16 DAC units of IB/48 at code 16
COMPENSATION = 3  # IB/4, a of the input's 1.5 IB
FEED_S = 3  # IB/4, with IB/24 of pw and the output DAC (IB/12 at code 16) beside it
SOURCE_OUT = 20  # GAIN x IB/24
SQUARER = "class_ab_squarer"
SQUARER_PINS = ["vdd", "vss", "g", "pf", "vc", "c", "out"]


class Drawing(Sheet):
    def write(self, path):
        self.text(NOTE)
        with open(path, "w") as out:
            out.write("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                      + "\n".join(self.texts + self.lines) + "\n")


def pair(s, name, drain, gate, fingers, foot=FEED, top=FEED_TOP):
    """A PMOS copy as a foot under a wide top, both gates on the diode node, so that every foot sits
    near 4 UT whatever its drain and the copies keep their ratio from 0.2 V below vdd down."""
    s.mos(name, "p", f"x{name.lower()}", gate, "vdd", "vdd", m=fingers, **foot)
    s.mos(f"{name}C", "p", drain, gate, f"x{name.lower()}", "vdd", m=fingers, **top)


def copy(s, name, drain, top, fingers, bottom="nb", foot=FOOT, upper=TOP):
    """An NMOS copy drawn as the output side of two stacked diodes."""
    s.mos(name, "n", f"x{name.lower()}", bottom, "vss", "vss", m=fingers, **foot)
    s.mos(f"{name}C", "n", drain, top, f"x{name.lower()}", "vss", m=fingers, **upper)


def squarer():
    s = Drawing()
    s.text("Class-AB squarer of the source paper, section 3, on an up-down PMOS quad held at I1 = I2 = IB/2.")
    s.text("M3 is diode-connected into c, so I4 - I3 is the current that the multiplier injects into c, and I3 I4 = (IB/2)^2.")
    s.text("MFB feeds b with 4/3 IB. The PMOS MN takes from b what M2 and M3 leave and drives it out, so out carries 5/6 IB - I3.")
    s.text("M2 drains into the diode MD, whose copy MC sinks I2/3 from e against the IB/6 of MFE. The gate of MN on e closes the loop")
    s.text("that holds I2 at IB/2, and only the diode's own voltage sits under M2. The cascode MCC takes its gate vc from a replica of")
    s.text("MD in the multiplier, which holds the drain of MC at the voltage of d2 even where MD leaves saturation (ff_hot).")
    s.text("M1 and M4 sit in wells on a and c, M2 and M3 share a well on b, and MN has its own well on b.")
    s.text("The sources a, b and c hold only loop devices and their feeds (MFA, MFB, MN, and the multiplier's injection into c).")
    # FEEDS
    s.row(0)
    pair(s, "MFA", "a", "pf", FEED_A)
    pair(s, "MFB", "b", "pf", FEED_B)
    pair(s, "MFE", "e", "pf", FEED_E)
    # QUAD
    s.row(300)
    s.mos("M1", "p", "vss", "g", "a", "a", **LOOP)
    s.mos("M2", "p", "d2", "a", "b", "b", **LOOP)
    s.mos("M3", "p", "c", "c", "b", "b", **LOOP)
    s.mos("M4", "p", "vss", "g", "c", "c", **LOOP)
    # FEEDBACK
    s.row(600)
    s.mos("MD", "n", "d2", "d2", "vss", "vss", m=SENSE_M, **SENSE)
    s.mos("MC", "n", "xc", "d2", "vss", "vss", m=1, **SENSE)
    s.mos("MCC", "n", "e", "vc", "xc", "vss", m=1, **SENSE_TOP)
    s.mos("MN", "p", "out", "e", "b", "b", m=MN_M, **MN)
    s.iopins(SQUARER_PINS)
    s.write(f"{OUT}/{SQUARER}.sch")


def squarer_pins(nets):
    positions = [(0, -200), (0, 200), (-140, -120), (-140, -60), (-140, 0), (140, -60), (140, 60)]
    return [(x, y, net) for (x, y), net in zip(positions, nets)]


def symbol():
    labels = []
    boxes = []
    lines = ["L 4 -120 -180 120 -180 {}", "L 4 120 -180 120 180 {}", "L 4 120 180 -120 180 {}", "L 4 -120 180 -120 -180 {}"]
    for (x, y, net) in squarer_pins(SQUARER_PINS):
        if x == 0:
            lines.append(f"L 4 0 {y} 0 {y + (20 if y < 0 else -20)} {{}}")
            labels.append(f"T {{{net}}} 5 {y + (22 if y < 0 else -35)} 0 0 0.15 0.15 {{}}")
        elif x < 0:
            lines.append(f"L 4 {x} {y} {x + 20} {y} {{}}")
            labels.append(f"T {{{net}}} {x + 25} {y - 5} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"L 4 {x - 20} {y} {x} {y} {{}}")
            labels.append(f"T {{{net}}} {x - 55} {y - 5} 0 0 0.15 0.15 {{}}")
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir=inout}}")
    text = ("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
            "template=\"name=x1\"\n}\nV {}\nS {}\nE {}\n")
    text += "\n".join(lines + boxes) + "\n"
    text += "T {@symname} -40 -10 0 0 0.25 0.25 {}\nT {@name} 5 -215 0 0 0.2 0.2 {}\n" + "\n".join(labels) + "\n"
    text += f"T {{{NOTE}}} -120 200 0 0 0.1 0.1 {{}}\n"
    with open(f"{OUT}/{SQUARER}.sym", "w") as out:
        out.write(text)


def dac(s, row, code, unit, target):
    """Five binary units, pairs as the diode of unit, each switched into target by its bit."""
    for bit in range(BITS):
        s.row(row + 300 * bit)
        name = f"t{code}_{bit}"
        s.mos(f"MIP{code}{bit}", "p", f"{name}n", name, "vdd", "vdd", **INV_P)
        s.mos(f"MIN{code}{bit}", "n", f"{name}n", name, "vss", "vss", **INV_N)
        pair(s, f"MU{code}{bit}", f"u{code}{bit}", unit, 2 ** bit, UNIT, UNIT_TOP)
        s.mos(f"MW{code}{bit}", "p", target, f"{name}n", f"u{code}{bit}", "vdd", **SWITCH)


def multiplier():
    s = Drawing()
    s.text("Class-AB multiplier of the squarer study, attempt 1: Iout = 40 (I3(3) - I3(1) - I3(2) + IB/2), from three class_ab_squarer cells.")
    s.text("MIBC over MIB hold ib on two stacked diodes, and every NMOS copy of IB/6 is such a pair. MPF makes pf, IB/12 a finger.")
    s.text("Every PMOS copy is a foot under a top of twenty times its W/L with both gates on one node, which holds the foot near 4 UT.")
    s.text("Each input pin sits on six pairs (MXD, MYD) that carry the input and 1.5 IB, 14 fingers of pf plus the DAC at code 16.")
    s.text("One pair each (MX1, MX3, MY2, MY3) sinks a sixth of it from c of its squarers, and MCP1 to MCP3 return a sixth of 1.5 IB,")
    s.text("so c takes -Ix/6 in squarer 1, -Iy/6 in squarer 2 and -(Ix + Iy)/6 in squarer 3.")
    s.text("Node s sums the squarers' outputs: squarer 3 drives into it, squarers 1 and 2 come off it through MRD and MR, and MFS with MWS")
    s.text("add IB/4 + IB/24, and the output DAC IB/12 at code 16, which leaves IB/24 less the product over 40 in the diode MSDC over MSD.")
    s.text("MOUT copies it 40 times off iout, and MSRC adds 40 x IB/24. The DACs add codes of IB/48 to ix and iy and of IB/192 to s, so a code")
    s.text("of the output trim moves iout by 40 IB/192, and the offset that the gain of 40 puts on iout stays inside its range.")
    s.text("Every current in the squarers and at s comes from pf, so an error of pf against ib moves the gain and not the offset.")
    s.text("MSD and MOUT stand on RL, about 250 kohm, which lifts s some 75 mV so that MR keeps its cascode saturated at ff_hot.")
    s.text("MVF, MVR and MDR make vc for the cascodes MCC of the squarers, MDR being one finger of MD at a third of its current.")
    s.text("MG1 over MG2 hold g two PMOS source-gate voltages at IB/6 below vdd, so b stays clear of vdd at every corner.")
    # BIAS
    s.row(0)
    s.mos("MIBC", "n", "ib", "ib", "nb", "vss", m=MASTER, **TOP)
    s.mos("MIB", "n", "nb", "nb", "vss", "vss", m=MASTER, **FOOT)
    copy(s, "MPFN", "pf", "ib", MASTER // 2)
    copy(s, "MPUN", "pu", "ib", 1)
    copy(s, "MPWN", "pw", "ib", 1)
    s.row(300)
    pair(s, "MPF", "pf", "pf", 6)
    pair(s, "MPU", "pu", "pu", 32, UNIT, UNIT_TOP)
    pair(s, "MPW", "pw", "pw", 8, UNIT, UNIT_TOP)
    pair(s, "MVF", "vc", "pf", 2)
    s.mos("MVR", "n", "vc", "vc", "yr", "vss", m=1, **SENSE_TOP)
    s.mos("MDR", "n", "yr", "yr", "vss", "vss", m=1, **SENSE)
    s.mos("MG1", "p", "xg", "xg", "vdd", "vdd", m=1, **G_DIODE)
    s.mos("MG2", "p", "g", "g", "xg", "xg", m=1, **G_DIODE)
    copy(s, "MGN", "g", "ib", 1)
    # INPUTS
    for row, letter, pin, alone in ((600, "X", "ix", 1), (900, "Y", "iy", 2)):
        s.row(row)
        pair(s, f"MF{letter}", pin, "pf", OFFSET_IN)
        bottom = f"x{letter.lower()}"
        s.mos(f"M{letter}DC", "n", pin, pin, bottom, "vss", m=6, **TOP)
        s.mos(f"M{letter}D", "n", bottom, bottom, "vss", "vss", m=6, **FOOT)
        copy(s, f"M{letter}{alone}", f"c{alone}", pin, 1, bottom)
        copy(s, f"M{letter}3", "c3", pin, 1, bottom)
    s.row(1200)
    pair(s, "MCP1", "c1", "pf", COMPENSATION)
    pair(s, "MCP2", "c2", "pf", COMPENSATION)
    pair(s, "MCP3", "c3", "pf", 2 * COMPENSATION)
    # OUTPUT
    s.row(1500)
    s.mos("MRDC", "n", "r12", "r12", "xr12", "vss", m=SUM_M, **SUM_TOP)
    s.mos("MRD", "n", "xr12", "xr12", "vss", "vss", m=SUM_M, **SUM_FOOT)
    copy(s, "MR", "s", "r12", SUM_M, "xr12", SUM_FOOT, SUM_TOP)
    pair(s, "MFS", "s", "pf", FEED_S)
    pair(s, "MWS", "s", "pw", 2, UNIT, UNIT_TOP)
    s.mos("MSDC", "n", "s", "s", "xs", "vss", m=1, **OUT_TOP)
    s.mos("MSD", "n", "xs", "xs", "lift", "vss", m=1, **OUT_FOOT)
    s.mos("MOUT", "n", "xout", "xs", "lift", "vss", m=GAIN, **OUT_FOOT)
    s.mos("MOUTC", "n", "iout", "s", "xout", "vss", m=GAIN, **OUT_TOP)
    s.rppd("RL", "lift", "vss", "vss", 0.5, LIFT_L, LIFT_B)
    pair(s, "MSRC", "iout", "pf", SOURCE_OUT)
    # SQUARERS
    s.row(1800)
    for number, out in ((1, "r12"), (2, "r12"), (3, "s")):
        nets = ["vdd", "vss", "g", "pf", "vc", f"c{number}", out]
        s.instance(f"XS{number}", f"{CELL}/{SQUARER}.sym", squarer_pins(nets))
    # TRIMS
    dac(s, 2100, 1, "pw", "ix")
    dac(s, 2100 + 300 * BITS, 2, "pw", "iy")
    dac(s, 2100 + 600 * BITS, 3, "pu", "s")
    s.iopins(["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(BITS)] + ["iout"])
    s.write(f"{OUT}/multiplier.sch")


Path(OUT).mkdir(parents=True, exist_ok=True)
squarer()
symbol()
multiplier()
