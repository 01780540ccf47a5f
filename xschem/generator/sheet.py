HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"


class Sheet:
    def __init__(self):
        self.lines = []
        self.texts = []
        self.label = 0
        self.x = 0
        self.y = 0
        self.names = set()

    def text(self, line):
        y = -360 + 30 * len(self.texts)
        self.texts.append(f"T {{{line}}} -60 {y} 0 0 0.3 0.3 {{}}")

    def row(self, y):
        self.x, self.y = 0, y

    def _next(self):
        x, y = self.x, self.y
        self.x += 200
        return x, y

    def pin(self, x, y, net, left):
        self.label += 1
        rotation = "0 0" if left else "2 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rotation} {{name=l{self.label} lab={net}}}")

    def mos(self, name, kind, d, g, s, b, w, l, m=1):
        assert name not in self.names, name
        self.names.add(name)
        x, y = self._next()
        symbol, model = (PMOS, "sg13_lv_pmos") if kind == "p" else (NMOS, "sg13_lv_nmos")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nl={l}u\nw={w}u\nng=1\nm={m}\nmodel={model}\nspiceprefix=X\n}}")
        self.pin(x - 20, y, g, True)
        self.pin(x + 20, y, b, False)
        if kind == "p":
            self.pin(x + 20, y - 30, s, False)
            self.pin(x + 20, y + 30, d, False)
        else:
            self.pin(x + 20, y - 30, d, False)
            self.pin(x + 20, y + 30, s, False)

    def rppd(self, name, plus, minus, body, w, l, b=0):
        assert name not in self.names, name
        self.names.add(name)
        x, y = self._next()
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={w}e-6\nl={l}e-6\nmodel=rppd\nbody={body}\nspiceprefix=X\nb={b}\nm=1\n}}")
        self.pin(x, y - 30, plus, False)
        self.pin(x, y + 30, minus, False)

    def cmim(self, name, top, bottom, w, l):
        assert name not in self.names, name
        self.names.add(name)
        x, y = self._next()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={w}e-6\nl={l}e-6\nm=1\nspiceprefix=X\n}}")
        self.pin(x, y - 30, top, False)
        self.pin(x, y + 30, bottom, False)

    def instance(self, name, symbol, pins):
        """pins: list of (x offset, y offset, net) of the symbol's pins, in order."""
        assert name not in self.names, name
        self.names.add(name)
        x, y = self._next()
        self.x += 200
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for px, py, net in pins:
            self.pin(x + px, y + py, net, px < 0)

    def iopins(self, names):
        for index, name in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} -200 {-100 + 40 * index} 2 0 {{name=p{index + 1} lab={name}}}")

    def write(self, path):
        self.text("Written by xschem/generator/multiplier.py, which holds the sizes; edit it, not this schematic.")
        with open(path, "w") as out:
            out.write(HEADER + "\n".join(self.texts + self.lines) + "\n")
