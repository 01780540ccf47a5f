# A small candidate for the tests of gauge_quad.sizing: three squarers that each draw one branch
# u + IC, so that every figure has a closed form.
name = "small"

[bias]
ib = 200e-9
ic = "2 * sqrt(2) * ib"
g = 0.25

[supply_bias]
ib = 240e-9
ic = "2 * sqrt(2) * ib"

[inputs]
u1 = "ix"
u2 = "iy"
u3 = "ix + iy"

[squarer]
i1 = "u + ic"
i4 = "(u + ic)**2 / (4 * ib)"

[sizes]
loop = { device = "pmos", w = 10, l = 2, fingers = 20 }
copy = { device = "pmos", w = 2, l = 10, fingers = 2 }

[[branch]]
name = "feed"
squarers = [1, 2, 3]
current = "i1"
source = "copy"

[[stack]]
name = "feed headroom"
squarers = [1, 2, 3]
need = "vdsat(copy, i1)"
have = "vdd - g - vsg(loop, i1)"

[[offset]]
name = "loop device"
kind = "device"
squarers = [3]
size = "loop"
current = "i1"
weight = "i4"

[[offset]]
name = "feed copy"
kind = "pair"
squarers = [3]
size = "copy"
reference = "copy"
current = "i1"
weight = "i4"

[[offset]]
name = "ratio"
kind = "mean"
value = "-1.4e-9"

[[pole]]
name = "node a"
squarers = [1, 2, 3]
g = "gm(loop, i1)"
c = "cgg(loop, i1)"

[[noise]]
name = "feed"
squarers = [3]
size = "copy"
current = "i1"
gain = "1"

[trim]
kind = "gate"
bits = 5
step = "0.2e-3"
squarers = [3]
