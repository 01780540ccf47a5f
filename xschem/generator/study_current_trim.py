import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

# Writes xschem/study/current_trim/multiplier.sch, ct_squarer.sch and ct_squarer.sym; edit the sizes here, not the schematics.
HERE = Path(__file__).resolve().parent
OUT = sys.argv[1] if len(sys.argv) > 1 else str(HERE.parent / "study" / "current_trim")
CELL = "study/current_trim"

# SIZES
FEED = dict(w=10, l=10)
LOOP = dict(w=10, l=5, m=48)
DUMMY = dict(w=10, l=5, m=4)
MIRROR = dict(w=2, l=10, m=2)  # MP, MF, MO and the second copy of squarer 3
CC = (60.0, 60.0)  # um of the MIM capacitor on d3
MN = dict(w=0.5, l=4)
COPY = dict(w=4, l=20)  # NMOS bias finger
MASTER = 6  # fingers of the ib diode
BOTTOM = dict(w=4, l=20)  # its fingers and those of its copies
UPPER = dict(w=0.5, l=20)  # their cascodes
TOP = dict(w=0.5, l=20)  # splitter cascodes
SPLIT = 16  # fingers of a splitter's diode
SPLIT_COPY = 8  # fingers of each copy into a squarer, k = 1/2
SUM = dict(w=2, l=20)  # the output mirror
SUM_M = 12
SUM_COPY = 24  # its copy off iout, gain 1/k
IC_FEED = 17
IC_GATE = 6  # MG, 6/17 IC into RG
RETURN = 4  # MCZ and MZ3, IC at 4/17
RETURN_DIODE = 8  # MPZ, so that MC3 gives back IC/2
DAC_P = dict(w=1, l=10)
SINK_TOP = dict(w=0.5, l=20)
SINK_BOTTOM = dict(w=10, l=2)
SWITCH = dict(w=0.5, l=2)
INV_P = dict(w=1, l=0.5)
INV_N = dict(w=0.5, l=0.5)
UNIT_IN = 10  # fingers of the input unit diode on IB/6, so a code is IB/60
UNIT_OUT_FEED = 3  # fingers of IB into the output unit diode
UNIT_OUT = 20  # fingers of that diode, so a code is IB/40
GATE_L = 109  # um a segment of the G resistor
GATE_B = 19  # bends of the G resistor
BITS = 5
SQUARER_PINS = ["vdd", "vss", "g", "refc", "ref4", "out", "p"]


class Drawing(Sheet):
    def write(self, path):
        self.text("Written by xschem/generator/study_current_trim.py, which holds the sizes; edit it, not this schematic.")
        with open(path, "w") as out:
            out.write("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(self.texts + self.lines) + "\n")


def squarer():
    s = Drawing()
    s.text("Class-A squarer at half the baseline's loop currents: I1 = I2 = k (u + IC), I3 = 4 k IB, I4 = k (u + IC)^2/(4 IB), k = 1/2.")
    s.text("The loop from d3 through MN, MP and MF into c holds M3 at 4 k IB, and MO copies k I4 to out. p is a pin so that squarer 3")
    s.text("can take a second copy and reach I4 at full scale. There is no trim inside the squarer, and the sources of M1 to M4 (a, b, c)")
    s.text("hold only the loop devices, their feeds and their dummies. Every loop device sits in its own well.")
    # FEEDS
    s.row(0)
    s.mos("MC0", "p", "refc", "refc", "vdd", "vdd", m=24, **FEED)
    s.mos("MC1", "p", "a", "refc", "vdd", "vdd", m=24, **FEED)
    s.mos("MC2", "p", "b", "refc", "vdd", "vdd", m=24, **FEED)
    s.mos("MB0", "p", "ref4", "ref4", "vdd", "vdd", m=24, **FEED)
    s.mos("MB1", "p", "b", "ref4", "vdd", "vdd", m=24, **FEED)
    s.mos("MB2", "p", "nd", "ref4", "vdd", "vdd", m=24, **FEED)
    s.mos("MP", "p", "p", "p", "vdd", "vdd", **MIRROR)
    s.mos("MF", "p", "c", "p", "vdd", "vdd", **MIRROR)
    s.mos("MO", "p", "out", "p", "vdd", "vdd", **MIRROR)
    # QUAD
    s.row(300)
    s.mos("M1", "p", "vss", "g", "a", "a", **LOOP)
    s.mos("M2", "p", "vss", "a", "b", "b", **LOOP)
    s.mos("M3", "p", "d3", "c", "b", "b", **LOOP)
    s.mos("M4", "p", "vss", "g", "c", "c", **LOOP)
    s.mos("MDA", "p", "a", "a", "a", "a", **DUMMY)
    s.mos("MDB", "p", "b", "b", "b", "b", **DUMMY)
    s.mos("MDC", "p", "c", "c", "c", "c", **DUMMY)
    # SINK AND LOOP
    s.row(600)
    s.mos("MS0", "n", "nd", "nd", "s0a", "vss", w=10, l=10, m=16)
    s.mos("MS0A", "n", "s0a", "nd", "s0b", "vss", w=6, l=10, m=4)
    s.mos("MS0B", "n", "s0b", "nd", "s0c", "vss", w=6, l=10, m=4)
    s.mos("MS0C", "n", "s0c", "nd", "vss", "vss", w=6, l=10, m=4)
    s.mos("MS1", "n", "d3", "nd", "s1a", "vss", w=10, l=10, m=16)
    s.mos("MS1A", "n", "s1a", "nd", "s1b", "vss", w=6, l=10, m=4)
    s.mos("MS1B", "n", "s1b", "nd", "s1c", "vss", w=6, l=10, m=4)
    s.mos("MS1C", "n", "s1c", "nd", "vss", "vss", w=6, l=10, m=4)
    s.mos("MN", "n", "p", "d3", "vss", "vss", m=1, **MN)
    s.cmim("CC", "d3", "vss", *CC)
    s.iopins(SQUARER_PINS)
    s.write(f"{OUT}/ct_squarer.sch")


def squarer_pins(nets):
    """Pin positions of ct_squarer.sym, as drawn by symbol() below."""
    positions = [(0, -200), (0, 200), (-140, -120), (-140, -80), (-140, -40), (140, -120), (140, -60)]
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
    text += "T {Written by xschem/generator/study_current_trim.py} -120 190 0 0 0.15 0.15 {}\n"
    with open(f"{OUT}/ct_squarer.sym", "w") as out:
        out.write(text)


def cascode_copy(s, name, out, fingers, top="ib", bottom="nb", upper=UPPER, lower=BOTTOM):
    """An NMOS copy drawn as the output side of two stacked diodes."""
    s.mos(f"{name}C", "n", out, top, f"x{name.lower()}", "vss", m=fingers, **upper)
    s.mos(name, "n", f"x{name.lower()}", bottom, "vss", "vss", m=fingers, **lower)


def dac(s, code, node, unit, fingers):
    """Five binary PMOS units on gate unit, each steered into node or to vss by its bit."""
    for bit in range(BITS):
        name = f"{code}_{bit}"
        s.row(2100 + 900 * (code - 1) + 150 * bit)
        s.mos(f"MIP{name}", "p", f"tn{name}", f"t{name}", "vdd", "vdd", **INV_P)
        s.mos(f"MIN{name}", "n", f"tn{name}", f"t{name}", "vss", "vss", **INV_N)
        s.mos(f"MPU{name}", "p", f"sp{name}", unit, "vdd", "vdd", m=fingers * 2 ** bit, **DAC_P)
        s.mos(f"MPA{name}", "p", node, f"tn{name}", f"sp{name}", "vdd", **SWITCH)
        s.mos(f"MPB{name}", "p", "vss", f"t{name}", f"sp{name}", "vdd", **SWITCH)


def multiplier():
    s = Drawing()
    s.text("Class-A multiplier with three current trims, Iout = I4(3) - I4(1) - I4(2) + 2 IB, from three ct_squarer cells whose loops run at k = 1/2.")
    s.text("MIBC over MIB hold ib on two stacked diodes, and every NMOS copy of IB is cascoded the same way. MIC draws IC = 17/6 IB from MCI.")
    s.text("The splitters MXC/MX and MYC/MY carry Ix + IC and Iy + IC, and their copies at half width feed k (Ix + IC) and k (Iy + IC)")
    s.text("into squarers 1 to 3. MC3 returns k IC to squarer 3 from MPZ, fed at 4/17 scale through MCZ, MZC/MZ and MZ3.")
    s.text("MG drives 6/17 IC into RG, which sets G near 0.23 V at tt.")
    s.text("Squarer 3 gives k I4 through its own MO and again through MO3B, so I4 reaches iout. Squarers 1 and 2 drain k I4 each into")
    s.text("the stacked diode MSC/MS, whose copy MOBC/MOB, twice as wide, takes I4(1) + I4(2) off iout. The pedestal 2 IB comes from mirror12.")
    s.text("Trims: code 1 adds (code - 16) IB/60 to ix, code 2 the same to iy, and code 3 adds (code - 16) IB/40 to iout.")
    s.text("Each is five binary PMOS units steered into its node or to vss by PMOS switches, against a fixed cascoded NMOS sink of 16 units.")
    s.text("An input offset current nulls the feedthrough of the other input, and the output current nulls the offset.")
    # BIAS
    s.row(0)
    s.mos("MIBC", "n", "ib", "ib", "nb", "vss", m=MASTER, **UPPER)
    s.mos("MIB", "n", "nb", "nb", "vss", "vss", m=MASTER, **BOTTOM)
    cascode_copy(s, "MIC", "pic", IC_FEED)
    cascode_copy(s, "MQ1", "ref4_1", 2 * MASTER)
    cascode_copy(s, "MQ2", "ref4_2", 2 * MASTER)
    cascode_copy(s, "MQ3", "ref4_3", 2 * MASTER)
    cascode_copy(s, "MPE", "ped", MASTER)
    cascode_copy(s, "MDU", "pu", 1)
    cascode_copy(s, "MDV", "pv", UNIT_OUT_FEED)
    s.row(300)
    s.mos("MCI", "p", "pic", "pic", "vdd", "vdd", m=IC_FEED, **FEED)
    s.mos("MCX", "p", "ix", "pic", "vdd", "vdd", m=IC_FEED, **FEED)
    s.mos("MCY", "p", "iy", "pic", "vdd", "vdd", m=IC_FEED, **FEED)
    s.mos("MCZ", "p", "z", "pic", "vdd", "vdd", m=RETURN, **FEED)
    s.mos("MG", "p", "g", "pic", "vdd", "vdd", m=IC_GATE, **FEED)
    s.rppd("RG", "g", "vss", "vss", 0.5, GATE_L, GATE_B)
    s.row(450)
    s.mos("MZC", "n", "z", "z", "xz", "vss", m=RETURN, **TOP)
    s.mos("MZ", "n", "xz", "xz", "vss", "vss", m=RETURN, **COPY)
    cascode_copy(s, "MZ3", "pz", RETURN, "z", "xz", TOP, COPY)
    s.mos("MPZ", "p", "pz", "pz", "vdd", "vdd", m=RETURN_DIODE, **FEED)
    s.mos("MC3", "p", "refc3", "pz", "vdd", "vdd", m=IC_FEED, **FEED)
    # SPLITTERS
    for row, letter, pin, alone in ((600, "X", "ix", 1), (900, "Y", "iy", 2)):
        s.row(row)
        bottom = f"x{letter.lower()}"
        s.mos(f"M{letter}C", "n", pin, pin, bottom, "vss", m=SPLIT, **TOP)
        s.mos(f"M{letter}", "n", bottom, bottom, "vss", "vss", m=SPLIT, **COPY)
        cascode_copy(s, f"M{letter}{alone}", f"refc{alone}", SPLIT_COPY, pin, bottom, TOP, COPY)
        cascode_copy(s, f"M{letter}3", "refc3", SPLIT_COPY, pin, bottom, TOP, COPY)
    # OUTPUT
    s.row(1200)
    s.mos("MSC", "n", "sum", "sum", "xs", "vss", m=SUM_M, **SUM)
    s.mos("MS", "n", "xs", "xs", "vss", "vss", m=SUM_M, **SUM)
    s.mos("MOBC", "n", "iout", "sum", "xmob", "vss", m=SUM_COPY, **SUM)
    s.mos("MOB", "n", "xmob", "xs", "vss", "vss", m=SUM_COPY, **SUM)
    s.mos("MO3B", "p", "iout", "p3", "vdd", "vdd", **MIRROR)
    s.instance("XPED", "mirror12.sym", [(0, -60, "vdd"), (-80, 0, "ped"), (80, 0, "iout"), (0, 60, "vss")])
    # SQUARERS
    s.row(1600)
    for number, out in ((1, "sum"), (2, "sum"), (3, "iout")):
        nets = ["vdd", "vss", "g", f"refc{number}", f"ref4_{number}", out, f"p{number}"]
        s.instance(f"XS{number}", f"{CELL}/ct_squarer.sym", squarer_pins(nets))
    # TRIM REFERENCES
    s.row(1900)
    s.mos("MDP", "p", "pu", "pu", "vdd", "vdd", m=UNIT_IN, **DAC_P)
    s.mos("MDN", "p", "nuc", "pu", "vdd", "vdd", m=16, **DAC_P)
    s.mos("MDDC", "n", "nuc", "nuc", "nu", "vss", m=1, **SINK_TOP)
    s.mos("MDD", "n", "nu", "nu", "vss", "vss", m=1, **SINK_BOTTOM)
    s.mos("MNXC", "n", "ix", "nuc", "xnx", "vss", m=1, **SINK_TOP)
    s.mos("MNX", "n", "xnx", "nu", "vss", "vss", m=1, **SINK_BOTTOM)
    s.mos("MNYC", "n", "iy", "nuc", "xny", "vss", m=1, **SINK_TOP)
    s.mos("MNY", "n", "xny", "nu", "vss", "vss", m=1, **SINK_BOTTOM)
    s.row(2000)
    s.mos("MDQ", "p", "pv", "pv", "vdd", "vdd", m=UNIT_OUT, **DAC_P)
    s.mos("MDO", "p", "nvc", "pv", "vdd", "vdd", m=16, **DAC_P)
    s.mos("MDEC", "n", "nvc", "nvc", "nv", "vss", m=1, **SINK_TOP)
    s.mos("MDE", "n", "nv", "nv", "vss", "vss", m=1, **SINK_BOTTOM)
    s.mos("MNOC", "n", "iout", "nvc", "xno", "vss", m=1, **SINK_TOP)
    s.mos("MNO", "n", "xno", "nv", "vss", "vss", m=1, **SINK_BOTTOM)
    # TRIMS
    dac(s, 1, "ix", "pu", 1)
    dac(s, 2, "iy", "pu", 1)
    dac(s, 3, "iout", "pv", 1)
    s.iopins(["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(BITS)] + ["iout"])
    s.write(f"{OUT}/multiplier.sch")


squarer()
symbol()
multiplier()
