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

The following tools must be on the path. `.ci/run` installs the first group
from the distribution where they are missing.

| tool                 | use                                                  |
|----------------------|------------------------------------------------------|
| tclsh 8.6, tcltest   | the sizing tool and its unit tests                   |
| ngspice 45           | benches, with the kit's PSP and R3 models            |
| Magic 8.3            | layout generator                                     |
| KLayout, Python      | EXTBlock marking of rppd bodies in the GDS           |
| signoff              | DRC, LVS, extraction and the specification table     |

The IHP SG13G2 kit must lie in $PDK_ROOT/ihp-sg13g2.

## 4 Layout of the repository

| folder      | contents                                                     |
|-------------|--------------------------------------------------------------|
| bin/        | the `kiltank` command                                        |
| kiltank/    | the Tcl package                                              |
| templates/  | hand-written SPICE template of the core                      |
| magic/      | the Magic Tcl layout generator                               |
| benches/    | the reference fixture and the ngspice testbenches            |
| specs/      | specifications of the cores                                  |
| signoff/    | sign-off configuration, locked limits and open items         |
| tests/      | tcltest files, with their inputs in tests/cases              |
| doc/        | sizing notes and design review                               |
