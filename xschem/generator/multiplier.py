import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet  # noqa: E402

# Writes xschem/multiplier.sch, squarer.sch and squarer.sym; edit the sizes here, not the schematics.
OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent)

# SIZES
# The squarers run at k = 1/4 of the plain class-A currents: u + IC and 4 IB are drawn at k, and the
# output mirror applies 1/k once to the difference current at node d.
LOOP = dict(w=8, l=1, m=4)
LOOP_DUMMY = dict(w=8, l=1, m=1)
SPLIT = dict(w=4, l=2)  # PMOS splitter finger; each copy into a or b is one finger
SPLIT_DIODE = 4  # fingers of an input's diode, so a copy carries k (Ia - Ix)
STATIC_DIODE = 2  # fingers of the static IC diode, which carries 2 k Ia
BIAS_P = dict(w=10, l=10)  # PMOS finger of 25 nA
MB1_M = 8  # 4 k IB into b
MIRROR = dict(w=2, l=1, m=2)  # MP, MF and MO, 1:1:1
MN = dict(w=0.5, l=8)
SINK_TOP = dict(w=10, l=10)
SINK_FOOT = dict(w=0.75, l=10)
SINK_M = 4  # MS1 against the shared reference's one finger a level
CC = (12.0, 12.0)  # um, the MIM capacitor on d3
HOLD = (58.0, 58.0)  # um, about 5 pF on each shared bias node
MASTER = 24  # fingers of the ib diode
BOTTOM = dict(w=1, l=20)  # narrow, so the ib pin stays near 0.2 V at ff_hot
UPPER = dict(w=0.5, l=20)
IA_M = 34  # Ia = 17/12 IB into each input
STATIC_M = 17  # 2 k Ia into the static IC diode
PB_M = 6  # 2 x 25 nA into the PMOS bias diode
PED_M = 24  # IB into the pedestal mirror
UNIT_M = 2  # IB/12 into the trim reference, 16 units of IB/192
OUT_BOTTOM = dict(w=1, l=6)  # long and narrow, so its drain stays above 4 UT at ff_hot
OUT_TOP = dict(w=2, l=2)
OUT_DIODE = 2
OUT_COPY = 8
TURN_BOTTOM = dict(w=0.5, l=3)  # the NMOS mirror that turns squarer 3's output into a sink at d
TURN_TOP = dict(w=1, l=1)
TURN_M = 4
DAC_P = dict(w=1, l=10)
TRIM_SINK_TOP = dict(w=0.5, l=20)
TRIM_SINK_BOTTOM = dict(w=10, l=2)
SWITCH = dict(w=0.5, l=2)
INV_P = dict(w=1, l=0.5)
INV_N = dict(w=0.5, l=0.5)
TRIM_L = 36  # um a segment of the trim resistor, about 600 kohm
TRIM_B = 31
GATE_L = 110  # um a segment of the G resistor, about 2.4 Mohm
GATE_B = 41
BITS = 5

SQUARER_PINS = ["vdd", "vss", "g", "in_a", "in_b", "pb", "nd", "out"] + [f"t{bit}" for bit in range(BITS)] + ["pu", "nu", "nuc"]


def squarer():
    s = Sheet()
    s.text("Class-A squarer with its loop at k = 1/4 of IB's scale, output k I4 sourced by MO.")
    s.text("MXA, MXB copy the input diode on in_a into a and b, MYA, MYB the one on in_b, so I1 = I2 = k (IC - u). MB1 adds 4 k IB into b,")
    s.text("and MS1 under d3 is a copy of the shared sink reference nd. MN closes the loop through MP and MF, so I4 = I1 I2 / I3.")
    s.text("RT (rppd, about 600 kohm) feeds the gate of M1 from g, and the DAC drives (code - 16) units of IB/192 through it and nothing else.")
    s.text("The sources of M1 to M4 (a, b, c) hold only the loop devices, their feeds and their dummies, and every loop device sits in its own well.")
    # FEEDS
    s.row(0)
    s.mos("MXA", "p", "a", "in_a", "vdd", "vdd", m=1, **SPLIT)
    s.mos("MXB", "p", "b", "in_a", "vdd", "vdd", m=1, **SPLIT)
    s.mos("MYA", "p", "a", "in_b", "vdd", "vdd", m=1, **SPLIT)
    s.mos("MYB", "p", "b", "in_b", "vdd", "vdd", m=1, **SPLIT)
    s.mos("MB1", "p", "b", "pb", "vdd", "vdd", m=MB1_M, **BIAS_P)
    s.mos("MP", "p", "p", "p", "vdd", "vdd", **MIRROR)
    s.mos("MF", "p", "c", "p", "vdd", "vdd", **MIRROR)
    s.mos("MO", "p", "out", "p", "vdd", "vdd", **MIRROR)
    # QUAD
    s.row(300)
    s.mos("M1", "p", "vss", "gt", "a", "a", **LOOP)
    s.mos("M2", "p", "vss", "a", "b", "b", **LOOP)
    s.mos("M3", "p", "d3", "c", "b", "b", **LOOP)
    s.mos("M4", "p", "vss", "g", "c", "c", **LOOP)
    s.mos("MDA", "p", "a", "a", "a", "a", **LOOP_DUMMY)
    s.mos("MDB", "p", "b", "b", "b", "b", **LOOP_DUMMY)
    s.mos("MDC", "p", "c", "c", "c", "c", **LOOP_DUMMY)
    # SINK AND LOOP
    s.row(600)
    s.mos("MS1", "n", "d3", "nd", "s1a", "vss", m=SINK_M, **SINK_TOP)
    s.mos("MS1A", "n", "s1a", "nd", "s1b", "vss", m=SINK_M, **SINK_FOOT)
    s.mos("MS1B", "n", "s1b", "nd", "s1c", "vss", m=SINK_M, **SINK_FOOT)
    s.mos("MS1C", "n", "s1c", "nd", "vss", "vss", m=SINK_M, **SINK_FOOT)
    s.mos("MN", "n", "p", "d3", "vss", "vss", m=1, **MN)
    s.cmim("CC", "d3", "vss", *CC)
    # TRIM
    s.row(900)
    s.rppd("RT", "g", "gt", "vss", 0.5, TRIM_L, TRIM_B)
    s.mos("MNFC", "n", "gt", "nuc", "xnf", "vss", m=1, **TRIM_SINK_TOP)
    s.mos("MNF", "n", "xnf", "nu", "vss", "vss", m=1, **TRIM_SINK_BOTTOM)
    for bit in range(BITS):
        s.row(1200 + 300 * bit)
        s.mos(f"MIP{bit}", "p", f"tn{bit}", f"t{bit}", "vdd", "vdd", **INV_P)
        s.mos(f"MIN{bit}", "n", f"tn{bit}", f"t{bit}", "vss", "vss", **INV_N)
        s.mos(f"MPU{bit}", "p", f"sp{bit}", "pu", "vdd", "vdd", m=2 ** bit, **DAC_P)
        s.mos(f"MPA{bit}", "p", "gt", f"tn{bit}", f"sp{bit}", "vdd", **SWITCH)
        s.mos(f"MPB{bit}", "p", "g", f"t{bit}", f"sp{bit}", "vdd", **SWITCH)
    s.iopins(SQUARER_PINS)
    s.write(f"{OUT}/squarer.sch")


def squarer_pins(nets):
    """Pin positions of the squarer symbols, as drawn by symbol() below."""
    positions = [(0, -200), (0, 200)] + [(-140, -140 + 40 * index) for index in range(6)]
    positions += [(140, -120 + 30 * index) for index in range(BITS)] + [(140, 60 + 30 * index) for index in range(3)]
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
    with open(f"{OUT}/squarer.sym", "w") as out:
        out.write(text)


def cascode_copy(s, name, out, fingers):
    """An NMOS copy drawn as the output side of the stacked ib diodes."""
    s.mos(f"{name}C", "n", out, "ib", f"x{name.lower()}", "vss", m=fingers, **UPPER)
    s.mos(name, "n", f"x{name.lower()}", "nb", "vss", "vss", m=fingers, **BOTTOM)


def multiplier():
    s = Sheet()
    s.text("Class-A multiplier, Iout = 2 IB - k (I4(1) + I4(2) - I4(3)) / k, from three squarers with gate-offset trims.")
    s.text("Each input enters its own PMOS diode (MX, MY), which MAX and MAY bias with Ia = 17/12 IB, so the diode carries Ia - Ix and its")
    s.text("copies feed a and b of the squarers at 1/4. Squarer 3 takes both inputs, so it sees IC = 2 Ia; squarers 1 and 2 take the rest of IC")
    s.text("from MA, the static diode. MS0 to MS0C, fed by MSR, are the reference of the sinks under d3. MG and the steady trim units set G on RG.")
    s.text("Squarers 1 and 2 source k I4 into node d, and squarer 3's output turns on MTC/MT and leaves d through MTOC/MTO,")
    s.text("so the stacked diode MDC/MD carries k (2 IB - Ix Iy/(2 IB)).")
    s.text("Its copy MOC/MOU takes four times that off iout, and mirror12 adds the pedestal 2 IB.")
    s.text("CND, CPB and CPA hold the shared bias nodes nd, pb and pa. Without them the drains on d3 and b pull these nodes with the signal")
    s.text("and every squarer's I3 moves with it, which doubled the THD at 50 kHz and put 4 % of it at 5 kHz.")
    # BIAS
    s.row(0)
    s.mos("MIBC", "n", "ib", "ib", "nb", "vss", m=MASTER, **UPPER)
    s.mos("MIB", "n", "nb", "nb", "vss", "vss", m=MASTER, **BOTTOM)
    cascode_copy(s, "MAX", "ix", IA_M)
    cascode_copy(s, "MAY", "iy", IA_M)
    cascode_copy(s, "MST", "pa", STATIC_M)
    cascode_copy(s, "MBP", "pb", PB_M)
    cascode_copy(s, "MPE", "ped", PED_M)
    cascode_copy(s, "MDU", "pu", UNIT_M)
    # SPLITTERS AND PMOS BIAS
    s.row(300)
    s.mos("MX", "p", "ix", "ix", "vdd", "vdd", m=SPLIT_DIODE, **SPLIT)
    s.mos("MY", "p", "iy", "iy", "vdd", "vdd", m=SPLIT_DIODE, **SPLIT)
    s.mos("MA", "p", "pa", "pa", "vdd", "vdd", m=STATIC_DIODE, **SPLIT)
    s.mos("MPB", "p", "pb", "pb", "vdd", "vdd", m=2, **BIAS_P)
    s.mos("MSR", "p", "nd", "pb", "vdd", "vdd", m=2, **BIAS_P)
    s.mos("MG", "p", "g", "pb", "vdd", "vdd", m=1, **BIAS_P)
    s.rppd("RG", "g", "vss", "vss", 0.5, GATE_L, GATE_B)
    # SINK REFERENCE
    s.row(450)
    s.mos("MS0", "n", "nd", "nd", "s0a", "vss", m=1, **SINK_TOP)
    s.mos("MS0A", "n", "s0a", "nd", "s0b", "vss", m=1, **SINK_FOOT)
    s.mos("MS0B", "n", "s0b", "nd", "s0c", "vss", m=1, **SINK_FOOT)
    s.mos("MS0C", "n", "s0c", "nd", "vss", "vss", m=1, **SINK_FOOT)
    s.cmim("CND", "nd", "vss", *HOLD)
    s.cmim("CPB", "vdd", "pb", *HOLD)
    s.cmim("CPA", "vdd", "pa", *HOLD)
    # TRIM REFERENCES
    s.row(600)
    s.mos("MDP", "p", "pu", "pu", "vdd", "vdd", m=16, **DAC_P)
    s.mos("MDN", "p", "nuc", "pu", "vdd", "vdd", m=16, **DAC_P)
    s.mos("MDDC", "n", "nuc", "nuc", "nu", "vss", m=1, **TRIM_SINK_TOP)
    s.mos("MDD", "n", "nu", "nu", "vss", "vss", m=1, **TRIM_SINK_BOTTOM)
    # OUTPUT
    s.row(900)
    s.mos("MDC", "n", "d", "d", "xd", "vss", m=OUT_DIODE, **OUT_TOP)
    s.mos("MD", "n", "xd", "xd", "vss", "vss", m=OUT_DIODE, **OUT_BOTTOM)
    s.mos("MOC", "n", "iout", "d", "xo", "vss", m=OUT_COPY, **OUT_TOP)
    s.mos("MOU", "n", "xo", "xd", "vss", "vss", m=OUT_COPY, **OUT_BOTTOM)
    s.instance("XPED", "mirror12.sym", [(0, -60, "vdd"), (-80, 0, "ped"), (80, 0, "iout"), (0, 60, "vss")])
    s.row(1100)
    s.mos("MTC", "n", "n3", "n3", "xt", "vss", m=TURN_M, **TURN_TOP)
    s.mos("MT", "n", "xt", "xt", "vss", "vss", m=TURN_M, **TURN_BOTTOM)
    s.mos("MTOC", "n", "d", "n3", "xto", "vss", m=TURN_M, **TURN_TOP)
    s.mos("MTO", "n", "xto", "xt", "vss", "vss", m=TURN_M, **TURN_BOTTOM)
    # SQUARERS
    s.row(1400)
    for number, in_a, in_b, out in ((1, "ix", "pa", "d"), (2, "iy", "pa", "d"), (3, "ix", "iy", "n3")):
        nets = ["vdd", "vss", "g", in_a, in_b, "pb", "nd", out] + [f"t{number}_{bit}" for bit in range(BITS)] + ["pu", "nu", "nuc"]
        s.instance(f"XS{number}", "squarer.sym", squarer_pins(nets))
    s.iopins(["vdd", "vss", "ib", "ix", "iy"] + [f"t{k}_{bit}" for k in (1, 2, 3) for bit in range(BITS)] + ["iout"])
    s.write(f"{OUT}/multiplier.sch")


Path(OUT).mkdir(parents=True, exist_ok=True)
squarer()
symbol()
multiplier()
