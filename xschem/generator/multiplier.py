import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

# Writes xschem/multiplier.sch, squarer_t.sch and squarer_t.sym; edit the sizes here, not the schematics.
OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent)

# SIZES
FEED = dict(w=10, l=10)
FOLD = dict(w=10, l=1)
LOOP = dict(w=10, l=1.8, m=24)
COPY = dict(w=4, l=20)  # NMOS bias finger
MASTER = 6  # fingers of the ib diode
BOTTOM = dict(w=4, l=20)  # its fingers and those of its copies
UPPER = dict(w=0.5, l=20)  # their cascodes
TOP = dict(w=0.5, l=20)  # its cascode
SUM = dict(w=2, l=20)  # the output mirror
SUM_M = 12
DAC_P = dict(w=1, l=10)
SINK_TOP = dict(w=0.5, l=20)
SINK_BOTTOM = dict(w=10, l=2)
SWITCH = dict(w=0.5, l=2)
INV_P = dict(w=1, l=0.5)
INV_N = dict(w=0.5, l=0.5)
TRIM_L = 39.6  # um a segment of the trim resistor
TRIM_B = 3  # its bends
GATE_L = 109  # um a segment of the G resistor
GATE_B = 19  # bends of the G resistor
BITS = 5


def squarer_t():
    s = Sheet()
    s.text("Class-A squarer of xschem/squarer_a.sch, at its sizes, with a gate-offset trim on M1. RT (rppd, 83 kohm) feeds the gate of M1")
    s.text("from g, and the DAC drives (code - 16) units of IB/96 through RT and nothing else, so gt sits at G + (code - 16) x 0.17 mV.")
    s.text("MPU are the binary units. MPA steers a unit into gt and MPB back into g, so g takes a steady 15 units whatever the code.")
    s.text("MNFC over MNF sink the opposite 16 units from gt as a copy of the stacked diodes MDDC and MDD in the multiplier, which")
    s.text("keeps MNF at the drain voltage of its reference while gt sits near G. MIP and MIN invert the bits for MPA.")
    s.text("The sources of M1 to M4 (a, b, c) hold only the loop devices, their feeds and their dummies, and every loop device sits in its own well.")
    # FEEDS
    s.row(0)
    s.mos("MC0", "p", "refc", "refc", "vdd", "vdd", m=24, **FEED)
    s.mos("MC1", "p", "a", "refc", "vdd", "vdd", m=24, **FEED)
    s.mos("MC2", "p", "b", "refc", "vdd", "vdd", m=24, **FEED)
    s.mos("MB0", "p", "ref4", "ref4", "vdd", "vdd", m=24, **FEED)
    s.mos("MB1", "p", "b", "ref4", "vdd", "vdd", m=24, **FEED)
    s.mos("MB2", "p", "nd", "ref4", "vdd", "vdd", m=24, **FEED)
    s.mos("MP", "p", "p", "p", "vdd", "vdd", w=2, l=8, m=2)
    s.mos("MF", "p", "c", "p", "vdd", "vdd", w=2, l=8, m=2)
    s.mos("MO", "p", "out", "p", "vdd", "vdd", w=2, l=8, m=2)
    # QUAD
    s.row(300)
    s.mos("M1", "p", "vss", "gt", "a", "a", **LOOP)
    s.mos("M2", "p", "vss", "a", "b", "b", **LOOP)
    s.mos("M3", "p", "d3", "c", "b", "b", **LOOP)
    s.mos("M4", "p", "vss", "g", "c", "c", **LOOP)
    s.mos("MDA", "p", "a", "a", "a", "a", w=10, l=1.8, m=4)
    s.mos("MDB", "p", "b", "b", "b", "b", w=10, l=1.8, m=4)
    s.mos("MDC", "p", "c", "c", "c", "c", w=10, l=1.8, m=4)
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
    s.mos("MN", "n", "p", "d3", "vss", "vss", w=0.5, l=0.13, m=1)
    s.cmim("CC", "d3", "vss", 60.0, 60.0)
    # TRIM
    s.row(900)
    s.rppd("RT", "g", "gt", "vss", 0.5, TRIM_L, TRIM_B)
    s.mos("MNFC", "n", "gt", "nuc", "xnf", "vss", m=1, **SINK_TOP)
    s.mos("MNF", "n", "xnf", "nu", "vss", "vss", m=1, **SINK_BOTTOM)
    for bit in range(BITS):
        s.row(1200 + 300 * bit)
        s.mos(f"MIP{bit}", "p", f"tn{bit}", f"t{bit}", "vdd", "vdd", **INV_P)
        s.mos(f"MIN{bit}", "n", f"tn{bit}", f"t{bit}", "vss", "vss", **INV_N)
        s.mos(f"MPU{bit}", "p", f"sp{bit}", "pu", "vdd", "vdd", m=2 ** bit, **DAC_P)
        s.mos(f"MPA{bit}", "p", "gt", f"tn{bit}", f"sp{bit}", "vdd", **SWITCH)
        s.mos(f"MPB{bit}", "p", "g", f"t{bit}", f"sp{bit}", "vdd", **SWITCH)
    s.iopins(["vdd", "vss", "g", "refc", "ref4", "out"] + [f"t{bit}" for bit in range(BITS)] + ["pu", "nu", "nuc"])
    s.write(f"{OUT}/squarer_t.sch")


SQUARER_PINS = ["vdd", "vss", "g", "refc", "ref4", "out"] + [f"t{bit}" for bit in range(BITS)] + ["pu", "nu", "nuc"]


def squarer_pins(nets):
    """Pin positions of squarer_t.sym, as drawn by symbol() below."""
    positions = [(0, -200), (0, 200), (-140, -120), (-140, -80), (-140, -40), (140, -120)]
    positions += [(140, -60 + 30 * bit) for bit in range(BITS)]
    positions += [(-140, 40), (-140, 80), (-140, 120)]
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
    with open(f"{OUT}/squarer_t.sym", "w") as out:
        out.write(text)


def cascode_copy(s, name, out, fingers, top="ib", bottom="nb", upper=UPPER, lower=BOTTOM):
    """An NMOS copy drawn as the output side of two stacked diodes."""
    s.mos(f"{name}C", "n", out, top, f"x{name.lower()}", "vss", m=fingers, **upper)
    s.mos(name, "n", f"x{name.lower()}", bottom, "vss", "vss", m=fingers, **lower)


def multiplier():
    s = Sheet()
    s.text("Class-A multiplier, Iout = I4(3) - I4(1) - I4(2) + 2 IB, from three squarer_t cells with gate-offset trims.")
    s.text("MIBC over MIB hold ib on two stacked diodes, and every NMOS copy of IB is cascoded the same way. MIC draws IC = 17/6 IB from MCI.")
    s.text("The splitters MXC/MX and MYC/MY carry Ix + IC and Iy + IC into squarers 1 to 3. MC3 returns one IC to squarer 3 from MPZ, which")
    s.text("is fed at 4/17 scale through the same kind of PMOS feed, stacked diode and NMOS copy (MCZ, MZC/MZ, MZ3C/MZ3) as the splitters,")
    s.text("so that the returned IC carries the splitters' own copy errors.")
    s.text("MG drives 3/17 IC into RG, which with the steady 15 trim units of each squarer sets G near 0.22 V at tt.")
    s.text("MDU, MDP and MDN make the trim unit, IB/96, and MDDC over MDD the reference of the fixed trim sink.")
    s.text("Squarers 1 and 2 drain into the stacked diode MSC/MS, whose copy MOBC/MOB takes them off iout. The pedestal 2 IB comes from mirror12.")
    # BIAS
    s.row(0)
    s.mos("MIBC", "n", "ib", "ib", "nb", "vss", m=MASTER, **UPPER)
    s.mos("MIB", "n", "nb", "nb", "vss", "vss", m=MASTER, **BOTTOM)
    cascode_copy(s, "MIC", "pic", 17)
    cascode_copy(s, "MQ1", "ref4_1", 4 * MASTER)
    cascode_copy(s, "MQ2", "ref4_2", 4 * MASTER)
    cascode_copy(s, "MQ3", "ref4_3", 4 * MASTER)
    cascode_copy(s, "MPE", "ped", MASTER)
    cascode_copy(s, "MDU", "pu", 1)
    s.row(300)
    s.mos("MCI", "p", "pic", "pic", "vdd", "vdd", m=17, **FEED)
    s.mos("MCX", "p", "ix", "pic", "vdd", "vdd", m=17, **FEED)
    s.mos("MCY", "p", "iy", "pic", "vdd", "vdd", m=17, **FEED)
    s.mos("MCZ", "p", "z", "pic", "vdd", "vdd", m=4, **FEED)
    s.mos("MG", "p", "g", "pic", "vdd", "vdd", m=3, **FEED)
    s.row(450)
    s.mos("MZC", "n", "z", "z", "xz", "vss", m=4, **TOP)
    s.mos("MZ", "n", "xz", "xz", "vss", "vss", m=4, **COPY)
    cascode_copy(s, "MZ3", "pz", 4, "z", "xz", TOP, COPY)
    s.mos("MPZ", "p", "pz", "pz", "vdd", "vdd", m=4, **FEED)
    s.mos("MC3", "p", "refc3", "pz", "vdd", "vdd", m=17, **FEED)
    s.rppd("RG", "g", "vss", "vss", 0.5, GATE_L, GATE_B)
    s.mos("MDP", "p", "pu", "pu", "vdd", "vdd", m=16, **DAC_P)
    s.mos("MDN", "p", "nuc", "pu", "vdd", "vdd", m=16, **DAC_P)
    s.mos("MDDC", "n", "nuc", "nuc", "nu", "vss", m=1, **SINK_TOP)
    s.mos("MDD", "n", "nu", "nu", "vss", "vss", m=1, **SINK_BOTTOM)
    # SPLITTERS
    for row, letter, pin, alone in ((600, "X", "ix", 1), (900, "Y", "iy", 2)):
        s.row(row)
        bottom = f"x{letter.lower()}"
        s.mos(f"M{letter}C", "n", pin, pin, bottom, "vss", m=16, **TOP)
        s.mos(f"M{letter}", "n", bottom, bottom, "vss", "vss", m=16, **COPY)
        cascode_copy(s, f"M{letter}{alone}", f"refc{alone}", 16, pin, bottom, TOP, COPY)
        cascode_copy(s, f"M{letter}3", "refc3", 16, pin, bottom, TOP, COPY)
    # OUTPUT
    s.row(1200)
    s.mos("MSC", "n", "sum", "sum", "xs", "vss", m=SUM_M, **SUM)
    s.mos("MS", "n", "xs", "xs", "vss", "vss", m=SUM_M, **SUM)
    s.mos("MOBC", "n", "iout", "sum", "xmob", "vss", m=SUM_M, **SUM)
    s.mos("MOB", "n", "xmob", "xs", "vss", "vss", m=SUM_M, **SUM)
    s.instance("XPED", "mirror12.sym", [(0, -60, "vdd"), (-80, 0, "ped"), (80, 0, "iout"), (0, 60, "vss")])
    # SQUARERS
    s.row(1600)
    for number, refc, ref4, out in ((1, "refc1", "ref4_1", "sum"), (2, "refc2", "ref4_2", "sum"), (3, "refc3", "ref4_3", "iout")):
        nets = ["vdd", "vss", "g", refc, ref4, out] + [f"t{number}_{bit}" for bit in range(BITS)] + ["pu", "nu", "nuc"]
        s.instance(f"XS{number}", "squarer_t.sym", squarer_pins(nets))
    s.iopins(["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(BITS)] + ["iout"])
    s.write(f"{OUT}/multiplier.sch")


squarer_t()
symbol()
multiplier()
