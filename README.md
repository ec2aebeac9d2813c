# Kiltank

Kiltank sizes negative-resistance LC oscillator cores for an external high-Q
tank on IHP SG13G2 low-voltage CMOS at 1.2 V, following the chapter "Practical
Harmonic Oscillator Design". A specification goes in, and every run ends in an
ngspice netlist and a Magic layout of the core. The first core, `lcosc`, drives
the chapter's 1 GHz tank (5 nH, 5 pF, 800 ohm) through two bond-wired pins.

## 1 Commands

The project has two commands, run from the repository's root.

| command     | result                                                                              |
|-------------|-------------------------------------------------------------------------------------|
| `make`      | sizes specs/osc1.tcl and writes build/lcosc/lcosc.spice, lcosc.mag and lcosc.gds     |
| `make test` | unit tests, every view from source, then `signoff run signoff/lcosc.toml`          |

`bin/kiltank size SPEC` is the tool itself. It checks the whole specification
before it writes anything, and a missing file, missing key, non-numeric value
or unknown kit ends it with a one-line error and exit status 1.

## 2 Sign-off

The design is judged by the `signoff` command, which the project needs but does
not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is on the open-item list, signoff/pending,
which CI prints after each run. No release is made while that list holds a row.

## 3 Tools

The following tools must be on the path. `.ci/run` installs each one that is
missing from the distribution or from PyPI, except `signoff`.

| tool                 | use                                                  |
|----------------------|------------------------------------------------------|
| tclsh 8.6, tcltest   | the sizing tool and its unit tests                   |
| ngspice 45           | benches, with the kit's PSP and R3 models            |
| Magic 8.3            | layout generator                                     |
| KLayout, Python      | EXTBlock marking of rppd bodies in the GDS           |
| Python 3, sympy      | independent derivation of the resonator figures      |
| signoff              | DRC, LVS, extraction and the specification table     |

The IHP SG13G2 kit must lie in $PDK_ROOT/ihp-sg13g2.

## 4 Layout of the repository

| folder      | contents                                                     |
|-------------|--------------------------------------------------------------|
| bin/        | the `kiltank` command                                        |
| kiltank/    | the Tcl package (resonator algebra, sizing, netlist, layout) |
| templates/  | hand-written SPICE template of the core                      |
| magic/      | the Magic Tcl layout generator                               |
| benches/    | the reference fixture and the ngspice testbenches            |
| specs/      | specifications of the cores                                  |
| signoff/    | sign-off configuration, locked limits and open items         |
| tests/      | tcltest files, inputs in tests/cases, fault patches in tests/faults |
| tools/      | sympy derivation, EXTBlock marking, schematic bias points    |
| doc/        | sizing notes and design review                               |

## 5 Resonator Algebra

The package `kiltank::resonator` holds the resonator algebra of "Practical
Harmonic Oscillator Design", sections 1.2 to 1.4. Every procedure takes and
returns SI units, temperatures in kelvin, and raises an error that names the
argument when a value is not a number or lies outside its range. The
procedures are listed in the following table.

| procedure                               | result                                          | chapter    |
|-----------------------------------------|-------------------------------------------------|------------|
| `f0 L C`                                | resonant frequency                              | 1.7, 1.13  |
| `q_series L C R_s`, `q_parallel L C R_p` | quality factor                                 | 1.8, 1.14  |
| `series_to_parallel R_s L_s Q`          | {R_p L_p}, and `parallel_to_series` back        | 1.10, 1.11 |
| `detuning f f0`, `detuning_offset df f0` | exact and linear detuning                      | 1.4        |
| `transfer H0 Q nu`                      | {real imaginary} of H0/(1 + jQ nu)              | 1.5, 1.12  |
| `tap_ratio C_top C_bottom`, `tapped_resistance R_s Q n` | n and n^2 Q^2 R_s inside R_s to Q^2 R_s | 1.16 |
| `colpitts_h0`, `colpitts_f0`, `colpitts_q` | two-port resonator                           | 1.17 to 1.19 |
| `minimum_power L nu Q NF AH0 T`         | minimum resonator power                         | 1.20       |
| `leeson P nu Q NF AH0 T`                | modified Leeson phase noise in dBc/Hz           | 1.22       |
| `negative_resistance_bipolar R_EE I_E T` | R_N of a degenerated bipolar pair              | 1.21       |
| `negative_resistance_complementary R_EE g_mn g_mp` | (R_EE + 2/g_mn) in parallel with 2/g_mp | 1.21 |

tests/resonator.test recomputes the chapter's worked figures, and
tests/derivation.test compares the package with tools/derive.py, which derives
the same expressions in sympy from the circuit equations.
