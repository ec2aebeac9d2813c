#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# derive.py  resonator figures re-derived from circuit equations
# ----------------------------------------------------------------------------
import sympy as sp

j = sp.I
k_boltzmann = sp.Rational(1380649, 10**29)
q_electron = sp.Rational(1602176634, 10**28)

L, C, R, Rs, omega, T = sp.symbols("L C R R_s omega T", positive=True)
P, NF, AH0, Q, nu, dB = sp.symbols("P NF AH0 Q nu dB", real=True)
f, f0, offset = sp.symbols("f f_0 Delta_f", positive=True)


# ---------------------------------------------------------------- parallel RLC
# resonance where the admittance is real, Q as stored over dissipated energy
admittance = 1 / R + j * omega * C + 1 / (j * omega * L)
omega0 = [root for root in sp.solve(sp.im(sp.expand(admittance)), omega) if root.is_positive][0]
amplitude = sp.symbols("V", positive=True)
stored = C * amplitude**2 / 2
dissipated = amplitude**2 / (2 * R)
q_parallel = sp.simplify(omega0 * stored / dissipated)
f_resonance = omega0 / (2 * sp.pi)


# ---------------------------------------------------------------- series to parallel
# the admittance of R_s + j omega L split into a conductance and a susceptance
branch = 1 / (Rs + j * omega * L)
rp_expr = sp.simplify(1 / sp.re(sp.expand_complex(branch)))
lp_expr = sp.simplify(-1 / (omega * sp.im(sp.expand_complex(branch))))
at_q = {omega: Q * Rs / L}
rp_of_q = sp.simplify(rp_expr.subs(at_q))
lp_of_q = sp.simplify(lp_expr.subs(at_q))


# ---------------------------------------------------------------- detuning
# first-order term of f/f0 - f0/f at f = f0 + offset
exact_detuning = f / f0 - f0 / f
linear_detuning = sp.series(exact_detuning.subs(f, f0 + offset), offset, 0, 2).removeO()


# ---------------------------------------------------------------- Leeson solved for power
leeson = 10 * sp.log(2 * k_boltzmann * T / P * NF / (Q**2 * nu**2) * AH0, 10)
power_expr = sp.solve(sp.Eq(dB, leeson), P)[0]


# ---------------------------------------------------------------- cross-coupled pairs
# collectors driven by +vt/2 and -vt/2, bases from the opposite collector,
# emitters bridged by R_EE with ideal tail sources
def pair_resistance(gm, ree):
    vt, ve1, ve2 = sp.symbols("v_t v_e1 v_e2")
    v1, v2 = vt / 2, -vt / 2
    ic1 = gm * (v2 - ve1)
    ic2 = gm * (v1 - ve2)
    if ree == 0:
        emitters = [sp.Eq(ve1, ve2), sp.Eq(ic1 + ic2, 0)]
    else:
        emitters = [sp.Eq(ic1, (ve1 - ve2) / ree), sp.Eq(ic1 + ic2, 0)]
    solution = sp.solve(emitters, [ve1, ve2], dict=True)[0]
    # current drawn from the source into collector 1
    current = sp.simplify(ic1.subs(solution))
    return sp.simplify(vt / current)


gm, ree = sp.symbols("g_m R_EE", positive=True)
degenerated = pair_resistance(gm, ree)
plain = pair_resistance(gm, 0)


def complementary(ree_value, gmn, gmp):
    nmos = -degenerated.subs({gm: gmn, ree: ree_value})
    pmos = -plain.subs(gm, gmp)
    return 1 / (1 / nmos + 1 / pmos)


# ---------------------------------------------------------------- Colpitts two-port
# current into one end, voltage at the other, tap grounded
C1, C2 = sp.symbols("C_1 C_2", positive=True)
vx, vy, current = sp.symbols("v_x v_y i")
bridge = 1 / R + 1 / (j * omega * L)
nodes = [sp.Eq(current, vx * j * omega * C1 + (vx - vy) * bridge),
         sp.Eq(0, vy * j * omega * C2 + (vy - vx) * bridge)]
transfer = sp.solve(nodes, [vx, vy], dict=True)[0][vy] / current
colpitts_omega0 = 1 / sp.sqrt(L * C1 * C2 / (C1 + C2))
colpitts_h0 = sp.simplify(sp.re(sp.expand_complex(transfer.subs(omega, colpitts_omega0))))
colpitts_q = sp.simplify(R / (colpitts_omega0 * L))


# ---------------------------------------------------------------- figures
def value(expression, **values):
    symbols = {symbol.name: symbol for symbol in expression.free_symbols}
    return sp.N(expression.subs({symbols[name]: sp.nsimplify(number) for name, number in values.items()
                                 if name in symbols}), 20)


def nu_of(delta, carrier):
    return linear_detuning.subs({offset: sp.nsimplify(delta), f0: sp.nsimplify(carrier)})


tank = {"L": 5e-9, "C": 5e-12, "R": 800}
figures = [
    ("power_osc1_w", value(power_expr, dB=-100, T=300, NF=1, AH0=1, Q=25, nu=nu_of(100e3, 1e9))),
    ("power_osc2_w", value(power_expr, dB=-101, T=300, NF=1, AH0=1, Q=5, nu=nu_of(25e3, 900e6))),
    ("tank_f0_hz", value(f_resonance, **tank)),
    ("tank_q", value(q_parallel, **tank)),
    ("detuning_exact", value(exact_detuning, f=1.0001e9, f_0=1e9)),
    ("detuning_linear", value(nu_of(100e3, 1e9))),
    ("parallel_rp_ohm", value(rp_of_q, R_s=1.25, Q=25.3)),
    ("parallel_lp_h", value(lp_of_q, R_s=1.25, L=5e-9, Q=25.3)),
    ("leeson_dbchz", value(leeson, P=40e-6, T=300, NF=1, AH0=2.2, Q=25, nu=nu_of(100e3, 1e9))),
    ("bipolar_rn_ohm", value(-degenerated, R_EE=198, g_m=q_electron * sp.nsimplify(300e-6) / (k_boltzmann * 300))),
    ("complementary_rn_ohm", sp.N(complementary(135, sp.nsimplify(4.9e-3), sp.nsimplify(4.96e-3)), 20)),
    ("colpitts_h0_ohm", value(colpitts_h0, R=800, C_1=10e-12, C_2=10e-12)),
    ("colpitts_f0_hz", value(colpitts_omega0 / (2 * sp.pi), L=5e-9, C_1=10e-12, C_2=10e-12)),
    ("colpitts_q", value(colpitts_q, R=800, L=5e-9, C_1=10e-12, C_2=10e-12)),
]

print(f"omega0 = {omega0}, Q = {q_parallel}")
print(f"R_p = {rp_of_q}, L_p = {lp_of_q}")
print(f"nu = {linear_detuning}, P_res = {power_expr}")
print(f"R_N = {-degenerated} (degenerated), {-plain} (plain)")
print(f"Colpitts H0 = {colpitts_h0}")
for name, number in figures:
    print(f"{name} = {float(number):.15e}")
