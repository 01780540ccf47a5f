* ideal multiplier: class-A squarers, or a share ab of the exact class-AB law, each with a gain error, a gate-offset trim and a pole
* The law is explicit, so tight tolerances cost nothing, and the tests compare it with hand values to 1e-4.
.options reltol=1e-9 abstol=1e-18 vntol=1e-12
.subckt multiplier vdd vss ib ix iy t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 iout
+ e1=0 e2=0 e3=0 step=100u slope=1.33 offset=0 psr=0 draw=2u drawx=0 trimdraw=0 tempco=0 ab=0
+ pole1=1e12 pole2=1e12 pole3=1e12

* INPUTS
* The pin currents are carried on as voltages in microamps.
Vib ib vss 0.3
Vix ix vss 0.5
Viy iy vss 0.5
Bbias bias vss V = 1e6 * i(Vib)
Bx x vss V = 1e6 * i(Vix)
By y vss V = 1e6 * i(Viy)

* CODES
Bcode1 code1 vss V = u(v(t1_0) - v(vdd) / 2) + 2 * u(v(t1_1) - v(vdd) / 2) + 4 * u(v(t1_2) - v(vdd) / 2) + 8 * u(v(t1_3) - v(vdd) / 2) + 16 * u(v(t1_4) - v(vdd) / 2)
Bcode2 code2 vss V = u(v(t2_0) - v(vdd) / 2) + 2 * u(v(t2_1) - v(vdd) / 2) + 4 * u(v(t2_2) - v(vdd) / 2) + 8 * u(v(t2_3) - v(vdd) / 2) + 16 * u(v(t2_4) - v(vdd) / 2)
Bcode3 code3 vss V = u(v(t3_0) - v(vdd) / 2) + 2 * u(v(t3_1) - v(vdd) / 2) + 4 * u(v(t3_2) - v(vdd) / 2) + 8 * u(v(t3_3) - v(vdd) / 2) + 16 * u(v(t3_4) - v(vdd) / 2)

* SQUARER GAINS
* A code moves the gate of M1 by (code - 16) * step, so the gain follows exp(dV/(n*UT)) at the simulated temperature.
Bgain1 gain1 vss V = (1 + e1) * exp((v(code1) - 16) * step / (slope * 8.617333e-5 * (temper + 273.15)))
Bgain2 gain2 vss V = (1 + e2) * exp((v(code2) - 16) * step / (slope * 8.617333e-5 * (temper + 273.15)))
Bgain3 gain3 vss V = (1 + e3) * exp((v(code3) - 16) * step / (slope * 8.617333e-5 * (temper + 273.15)))

* SQUARERS
Bsquare1 square1 vss V = v(gain1) * ((1 - ab) * (v(x) + 2 * sqrt(2) * v(bias))^2 / (4 * v(bias)) + ab * sqrt(v(x)^2 + 4 * v(bias)^2))
Bsquare2 square2 vss V = v(gain2) * ((1 - ab) * (v(y) + 2 * sqrt(2) * v(bias))^2 / (4 * v(bias)) + ab * sqrt(v(y)^2 + 4 * v(bias)^2))
Bsquare3 square3 vss V = v(gain3) * ((1 - ab) * (v(x) + v(y) + 2 * sqrt(2) * v(bias))^2 / (4 * v(bias)) + ab * sqrt((v(x) + v(y))^2 + 4 * v(bias)^2))

* POLES
* Each squarer's output reaches the sum through one first-order lag, pole in Hz.
Rlag1 square1 lag1 1meg noisy=0
Clag1 lag1 vss {1 / (6.283185307179586e6 * pole1)}
Rlag2 square2 lag2 1meg noisy=0
Clag2 lag2 vss {1 / (6.283185307179586e6 * pole2)}
Rlag3 square3 lag3 1meg noisy=0
Clag3 lag3 vss {1 / (6.283185307179586e6 * pole3)}

* OUTPUT AND SUPPLY
* The output is sourced from vss, so the supply carries the draw alone.
Bout vss iout I = 1e-6 * (v(lag3) - v(lag1) - v(lag2) + 2 * v(bias)) + offset + psr * (v(vdd) - 1.2)
Bdraw vdd vss I = draw * v(vdd) / 1.2 * (1 + tempco * (temper - 27)) + drawx * i(Vix) + trimdraw * (v(code1) + v(code2) + v(code3))
.ends
