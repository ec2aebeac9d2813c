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
| `make`      | sizes specs/osc1.tcl and writes build/lcosc (netlist, layout, sizing.tcl, tank.sp)  |
| `make test` | every view from source, then the unit tests beside `signoff run signoff/lcosc.toml`, whose log follows theirs |

`bin/kiltank size SPEC [--no-layout] [--build FOLDER]` is the tool itself.
It reads a specification of the wanted oscillator, sizes every device of the
core from it and writes FOLDER/NAME (build/lcosc by default). The folder holds
the netlist, the layout, sizing.tcl, which gives every size and prediction
with its origin, and tank.sp, the specified f0, tank and reference current
that the fixture and every bench read. Sizing specs/osc1.tcl, which tries
sixteen filter variants, takes about 37 s without the layout, and about 3 s
where the specification gives filter_sections, pole_ratio and pair_gm_id
(`time bin/kiltank size SPEC --no-layout`).

The following targets serve the design work and are not part of `make test`.

| command          | result                                                                  |
|------------------|-------------------------------------------------------------------------|
| `make tables`    | regenerates the g_m/I_D tables, with each point's channel noise gamma, and the rppd corner table in data/ (3 s) |
| `make bias`      | schematic operating points of the core and its bias at the five corners |
| `make agreement` | predicted AH0, supply current at rest and in oscillation, swing, NF, phase noise and bond-wire gain against the last sign-off at every corner |
| `make access`    | wire and via resistance of the core's paths in the last sign-off's netlist |
| `make spacing`   | metal spacing beside wide lines in build/lcosc/lcosc.gds (M1.e, M1.f, M2.e to M5.f, TM2.bR) |
| `tclsh tools/tank_range.tcl` | which tanks the tool sizes, over f0, R_p and L_p (19 min) |
| `tclsh tools/tank_range.tcl -limits` | the AH0 targets and the smallest idd_max that the reference tank accepts (12 min) |
| `tclsh tools/range_study.tcl` | sizes the range study's nineteen tanks at idd_max 1 mA, and at 2 mA where refused, checks each drawn core in DRC and LVS, runs the loop and osc benches on each schematic at the five corners and judges every corner against the rows (data/range_study.csv); `-tank NAME` runs some tanks, `-predict` judges the stored runs, `-extract NAME` extracts a tank's core and runs its loop bench |

The unit tests (`tclsh tests/all.tcl`) run every file of tests/ in its own
tclsh, two files at a time, and end with the counts of passed and failed
cases and of listed misses, summed over the files. A file that stops
before its counts, or fails while it is read, counts as a failed case.
`tclsh tests/all.tcl -file NAME.test` runs one file in the same process.
A listed miss is a case named in
tests/misses with its reason. It still runs and prints its failure, but it
does not fail the run, and a listed case that passes fails, so that the list
is cleared as the misses are mended.

`.ci/run` also runs `make agreement`, `make access` and `make spacing` after
`make test`. `make agreement` prints every corner that the sign-off measured
and fails when AH0, a supply current, the swing, NF or the phase noise at tt
lies more than 20% from its prediction. The phase noise is compared as a
density, so its 20% is +0.79 or -0.97 dB. The other corners and the
bond-wire gain are reported only. A miss of the agreement is allowed only
while signoff/pending lists kiltank:tool:agreement. `make access` fails when
the path from a pin through R_B to C_1 reaches 5% of R_B, in a core of two
sections also when the path from C_1 through R_F to C_F reaches 5% of R_F,
or when a path or the wiring capacitance of a pin, filter or gate node lies
more than 25% from the sizing tool's allowance. `make spacing` fails on any
space below the kit's wide-line rules, which section 3 explains.

## 2 Specification

A specification is a text file of one key and one value a line, with `#`
comments (specs/osc1.tcl is the reference). Every key of the following table
is required, and values are plain decimal numbers in SI units.

| key        | unit   | accepted range               | meaning                                      |
|------------|--------|------------------------------|----------------------------------------------|
| name       | -      | -                            | cell name, lcosc, the one cell that the template and the generator draw |
| kit        | -      | -                            | the kit, ihp-sg13g2                          |
| f0         | Hz     | 0.5e9 to 2e9                 | wanted oscillation frequency                 |
| offset     | Hz     | above 0 and below f0/10      | offset of the phase-noise figure             |
| pn_dbchz   | dBc/Hz | at least -200 and below 0    | phase noise at the offset                    |
| ah0_target | 1      | 1.8 to 3.0                   | AH0 at the centre of the corners             |
| nf         | 1      | 1 to 20                      | noise factor of the active part              |
| tank_lp    | H      | 0.2e-9 to 100e-9             | tank inductance                              |
| tank_cp    | F      | 0.2e-12 to 100e-12           | tank capacitance                             |
| tank_rp    | ohm    | 400 to 1500                  | tank parallel resistance                     |
| vdd        | V      | 1.08 to 1.32                 | supply of the 1.2 V devices, 10% either way  |
| ibias      | A      | 10e-6 to 40e-6               | reference current into IBIAS                 |
| idd_max    | A      | 0.2e-3 to 5e-3               | supply current budget in steady oscillation, reference included |

The keys of the following table may be left out, and the tool then
chooses them for the tank.

| key             | unit | accepted range | meaning                                      |
|-----------------|------|----------------|----------------------------------------------|
| filter_sections | 1    | 1 to 2         | RC sections of the gate filter, R_B and C_1 then R_F and C_F; chosen where none is given |
| pole_ratio      | 1    | 1.5 to 4       | gate-node pole, or the ladder's lower pole, over f0; chosen where none is given |
| pair_gm_id      | 1/V  | 8 to 20        | g_m/I_D of both pairs at tt; chosen where none is given |
| cc_units        | 1    | 1 to 4         | cap_cmim units of cc_w by cc_l that make each C_C; as few as hold it where none is given |

The tool sizes every filter variant that the specification leaves open:
one or two sections, the pole at 2.0, 2.3, 2.6 or 3.0 f0 and pair g_m/I_D
of 13 or 16, each with its own slope share, tail, degeneration and bias.
It keeps the variant with the most margin, where the margin is the worst
of AH0 at its lowest corner over 1.8, 3.0 over AH0 at its highest, and
0.7 over the bond-wire gain. The bond-wire gain is taken as the model's
times the ratio by which the extracted loop bench has exceeded it, 1.088
for one section and 1.198 for two. A variant is feasible with 2% of
margin. Of the feasible variants within 0.5% of the most margin, the one
that draws the least supply current is kept. sizing.tcl names the choice
and gives every variant's margin (margin_s1_p26_g13 for one section at
2.6 f0 and g_m/I_D 13) and the figure that sets it (limit_s1_p26_g13). A
tank that no variant sizes is refused with the message of the variant of
most margin, followed by the margins of the others.

With two sections, R_F leads each gate node on to its PMOS gate (nets PA
and PB), where C_F bridges the two sides and the NMOS coupling capacitors
sit. C_F is sized by the rule that C_1 follows in one section, three times
half the device load on the node. R_B and R_F are the shortest bars whose
heads and wiring keep within 5%, and C_1 is the largest that keeps the
ladder's lower pole at pole_ratio f0. A count other than 1 or 2 is
refused, and so is a size of R_F or C_F in a specification of one
section. Where one 30 um cap_cmim can't hold C_C, each side gets the
fewest equal units that can.

The tank must resonate within 10% of f0, and its Q, tank_rp/(2 pi f0
tank_lp), must lie between 5 and 200. AH0 is R_p/R_N as the loop bench
reads it (section 7), the core's negative conductance over the fixture's
where their susceptances cancel. The tool finds that loaded resonance in
its model of the core and the fixture and takes 0.96 of the model's ratio
there, the share that the extracted loop bench has read. The geometric
mean of the lowest and highest corner of AH0 must lie within 3% of
ah0_target, inside the specification's window of 1.8 to 3.0 with a 2%
margin at each end. A target that the degeneration cannot centre, or that
the slowest corner overrides, is refused. idd_max is the budget of
the supply_current row: the tool keeps the predicted supply current in
steady oscillation at 0.97 idd_max or below at every corner, and a tank that
needs more is refused with the figure that limits it and the budget.

A specification may also give any device size, in um, and a given size is
kept. Its partner is derived around it: the fingers of a given width, the
other side of a capacitor, the length of a resistor of given width. The
widths of R_B and R_EE are chosen before their lengths, so rb_l and ree_l
need rb_w and ree_w. R_B is at most 10 um wide, and 12 to 16 um wide where
the gate-node pole asks for a bar shorter than its TopMetal1 pads allow
(from about 1.5 GHz at 2.6 f0). The device keys and their limits are listed in the
following table. The limits come from the kit's Magic device generator and
device parameters, except the MOSFET lengths, which are those of the sizing
tool's tables, and the length and width of R_B, which its TopMetal1 pads
and the filter row of the layout set.

| keys                                   | device       | limits                                          |
|----------------------------------------|--------------|-------------------------------------------------|
| mp_w, mp_l, mp_ng                      | sg13_lv_pmos | finger w/ng 0.15 to 10, at most 100 fingers, l of 0.13, 0.5 or 1 |
| mn_w, mn_l, mn_ng, mt_w, mt_l, mt_ng, mr_w, mr_l, mr_ng | sg13_lv_nmos | as sg13_lv_pmos                 |
| ree_w, ree_l, rb_w, rb_l, rt_w, rt_l, rg_w, rg_l, rd_w, rd_l | rppd | w and l 0.5 to 1000, rb_l at least 2.1, rb_w at most 16 |
| rf_w, rf_l                             | rppd         | as R_B, two sections only                       |
| c1_w, c1_l, cc_w, cc_l, cd_w, cd_l     | cap_cmim     | w and l 2 to 30, cc_w and cc_l for each of cc_units |
| cf_w, cf_l                             | cap_cmim     | w and l 2 to 30, square, two sections only      |

The devices of the temperature-tracking bias (prefixes mb, mk, mq, mu, mv,
mx and rs) are sized by the tool and can't be given. It tries slope shares of
0.10 to 0.25 of the summed reference, and keeps the one with the most AH0
margin over the corners, or of those within 0.5% of it, the one that draws
the least supply current. sizing.tcl names the share as slope_share.

Every size, given or derived, must also lie on the kit's 0.005 um grid, and
finger counts must be whole numbers. The tool checks the whole specification
and every derived size before it writes anything. An unknown key, a missing
key, a value that is not a plain number (NaN, inf, 1e400, 0x10), a value
outside its range, or a specification that can't be sized ends it with a
one-line error that names the key and the limit, and exit status 1. The
build is written beside its folder and moved into place only when complete,
so a failing run leaves an earlier build as it was. When Magic fails, its own
message is printed. tests/cases/spec/refused.tcl holds the refused cases,
each with the phrase that its error must contain.

## 3 Sign-off

The design is judged by the `signoff` command, which the project needs but does
not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is on the open-item list, signoff/pending,
which CI prints after each run. No release is made while that list holds a row.

The sign-off's DRC executes the kit's wide-line spacing rules (M1.e, M1.f,
M2.e to M5.f and TM2.bR), but the kit's deck checks each metal against its
own wide part with a shielded separation. The wide part's edges lie on the
metal's own and shield every pair, so these rules report nothing. The
project's own check, tools/wide_spacing.py, runs the same rules with the
kit's figures unshielded. It runs on the built core in CI (`make spacing`)
and on every layout that tests/layout.test draws. The item stays open in
signoff/pending as a tool row.

## 4 Tools

The following tools must be on the path. `.ci/run` installs each one that is
missing from the distribution or from PyPI, except `signoff`.

| tool                 | use                                                  |
|----------------------|------------------------------------------------------|
| tclsh 8.6, tcltest   | the sizing tool and its unit tests                   |
| ngspice 45           | benches, with the kit's PSP and R3 models            |
| Magic 8.3            | layout generator                                     |
| KLayout, Python      | EXTBlock marking of rppd bodies, wide-line spacing   |
| Python 3, sympy      | independent derivation of the resonator figures      |
| signoff              | DRC, LVS, extraction and the specification table     |

The IHP SG13G2 kit must lie in $PDK_ROOT/ihp-sg13g2.

## 5 Layout of the repository

| folder      | contents                                                     |
|-------------|--------------------------------------------------------------|
| bin/        | the `kiltank` command                                        |
| kiltank/    | the Tcl package (resonator algebra, device tables, specification, gate filter, sizing, netlist, layout) |
| templates/  | hand-written SPICE template of the core                      |
| magic/      | the Magic Tcl layout generator                               |
| benches/    | the reference fixture and the ngspice testbenches, which read the built tank.sp |
| specs/      | specifications of the cores                                  |
| data/       | g_m/I_D tables and the rppd corner table, generated by tools/tables.tcl and tools/rppd_corners.tcl, and the range study's figures, generated by tools/range_study.tcl |
| signoff/    | sign-off configuration, locked limits and open items         |
| tests/      | tcltest files, inputs in tests/cases, fault patches in tests/faults, listed misses in tests/misses |
| tools/      | table generators, sympy derivation, EXTBlock marking, wide-line spacing, agreement and access checks, schematic bias points, tank range and range study |
| doc/        | sizing notes and design review                               |

## 6 Resonator Algebra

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

## 7 Benches

Every bench places the core in benches/fixture.sp, the reference fixture of
the specification, and `signoff` runs it at the five corners on the extracted
core. Each tank pin reaches the tank through a bond wire of 4 nH and 1 ohm
and sits on an 8 by 8 um pad with the kit's ESD diodes. The tool sizes the
core for these bond wires and pads, and every row is claimed with them.
Other bond wires move AH0 and the bond-wire gain, so a core for another
package needs its own fixture and loop bench. The fixture feeds IBIAS
through an output stage of about 0.1 V of compliance,
I = ibias tanh((V(board supply) - V(IBIAS))/50 mV), so IBIAS never rises
above the board supply. Its seed is one differential current
pulse across the tank at 40 ns, drawn from the tank's TN end and driven
into its TP end, of the tank's kT/C charge (k T Cp)^0.5 at 300 K in one
tenth of the wanted period (144 aC in 100 ps for lcosc, 29 uV across
5 pF). The benches are listed in the following table.

| bench  | deck                                   | analyses                                            | figures                                   |
|--------|----------------------------------------|-----------------------------------------------------|-------------------------------------------|
| loop   | benches/loop.sp                        | op, then ac from 0.1 to 30 GHz with the loop broken at the pins | f0_ghz, ah0, f_res_ghz, ah0_t, ah_bw, idd_op_ma, vtail_mv |
| biasstart | benches/biasstart.sp                | op with the bias held off, 1 us transient after its release, op forced onto the running state | start_ratio, vn_held_mv, core_forced_ma, idd_forced_ma |
| supply_sweep | benches/supply_sweep.sp          | DC sweep of the board supply from 0 V in 10 mV steps, each from the last solution (study, outside CI) | sweep_ratio, vn_sweep_mv |
| osc_slow | benches/osc_slow.sp                  | 101.5 us transient from a 100 us supply ramp (study, outside CI, schematic) | swing_end_mv, idd_end_ma, vn_end_mv |
| growth | benches/growth.sp                      | transient from the operating point, seed only       | ah0_growth, f_growth_ghz, seed_uv         |
| swing  | benches/swing.sp                       | transient from the operating point, seed only       | swing_mv, vtail_min_mv, idd_steady_ma     |
| noise  | benches/noise.sp, benches/noise_post.tcl | op, the loop sweep, .noise at the wanted crossing | f0_ghz, ah0, gext_ms, nf, and nf_GROUP for each device group |
| noise_sc | benches/noise_sc.sp                  | the loop sweep, .noise of the short-circuit current of a second core with shorted pins (second method, outside CI) | four_kt, in2, nf_sc |
| osc    | benches/osc.sp, benches/osc_post.tcl   | op, the loop sweep and .noise at the wanted crossing, then a 1.5 us transient from the 20 ns supply ramp, seed at 40 ns | ah0, nf, f0_ghz, idd_ma, swing_mv, tank_mv, startup_ns, spur_dbc, spur_pin_dbc, pres_uw, pn_dbchz, ramp peaks |

The loop, noise, noise_sc and osc decks break the loop at the pins with
the same injection sources, and benches/loop_ac.inc, which they include,
sweeps T = -Y_core/Y_ext from 0.1 to 30 GHz and finds the wanted crossing
(f0_ghz), Re T there (ah0_t), the fixture's conductance there (gext_ms) and
ah_bw. AH0 is R_p/R_N of "Practical Harmonic Oscillator Design", section
1.4.1: the core's negative conductance over the fixture's conductance, both
differential at the pins, at the loaded resonance (f_res_ghz), the rising
zero of Im(Y_core + Y_ext) nearest the wanted crossing. Re T at the
crossing is the same ratio where the fixture cancels only 1/AH0 of the
core's susceptance, about 3% higher in frequency, where the bond-wired tank
shows a higher conductance, so ah0_t reads 13 to 16% below AH0 on the
signed-off lcosc (sizing notes, section 21.1). ah_bw keeps Re T at the
other crossings. benches/noise_factor.inc
runs .noise at the wanted crossing with the tank nodes as output and gives
NF = 1 + (every source but Rp)/(Rp), both as power densities there. The
totals of .noise on the closed core scale as 1/(AH0 - 1)^2, so only this
ratio is used. The fixture's own losses (bond-wire and supply-wire
resistance, pads and ESD) count with the core, which reads NF about 0.5%
high. ngspice runs no noise analysis under KLU, so both decks switch to
the sparse solver for it and back to KLU.

The noise deck writes every source's contribution to noise.dat, and
`tclsh benches/noise_post.tcl` sums them by device group, each group as
its power over Rp's, so that 1 and the groups add up to nf. It finds the
group of each device of the netlist that the run simulates from its model
and the nets that it joins, with an extracted net's pieces taken back to
their label. The groups are listed in the following table.

| figure        | sources                                                    |
|---------------|------------------------------------------------------------|
| nf_pmos       | pmos devices with the gate on GA or GB                     |
| nf_nmos       | nmos devices with the gate on NGA or NGB                   |
| nf_tail       | nmos devices with the gate on VM: tail and mirror diode    |
| nf_rb         | rppd between a pin and GA or GB                            |
| nf_ree        | rppd between SA and SB                                     |
| nf_rg         | rppd between IBIAS and NGA or NGB                          |
| nf_bias       | every other device: slope, start-up, R_T and R_S           |
| nf_caps       | series resistance of C_1 and C_C                           |
| nf_decoupling | C_D and R_D                                                |
| nf_dummy      | devices with drain and source on VDD or VSS                |
| nf_wiring     | the extraction's wire and via resistors                    |
| nf_bondwire   | the fixture's bond-wire resistance on the tank pins        |
| nf_fixture    | the fixture's pads, ESD diodes and supply bond wires       |

The script fails when noise.dat or the netlist is missing, a line is
garbled, a source belongs to no group, or the sources do not add up to
the total within 1e-6.

The osc deck writes the loop's AH0 and NF to osc_loop.dat and the pin and
tank voltages and the board's supply current to osc.dat in its run folder,
and `tclsh benches/osc_post.tcl` takes the figures from both files. The spectra are Hann-windowed transforms of the last
200 ns, of the largest power of two points that the run holds there, and
must reach 10 f0 (8192 points to 20 GHz for lcosc). A line's level is the
power of its main lobe. The
figures are defined as follows, with f0 the specified frequency from tank.sp,
so that 2 f0 is the 2 GHz of the specification's spur rows for lcosc.

| figure       | definition                                                                                  |
|--------------|---------------------------------------------------------------------------------------------|
| f0_ghz       | the carrier, the strongest line of V(TP) - V(TN) between 0.8 and 1.2 f0, unless a parasitic mode runs |
| parasitic    | 1 where the strongest line of V(TP) - V(TN) above 0.1 f0 lies outside 0.8 to 1.2 f0, else 0 |
| band_ghz     | the strongest line of V(TP) - V(TN) between 0.8 and 1.2 f0                                   |
| idd_ma       | mean supply current from the board over the last 200 ns, reference included                 |
| swing_mv     | mean half-cycle peak of V(TP) - V(TN) over the last 200 ns                                   |
| startup_ns   | from the start of the supply ramp to the first time the half-cycle peaks reach 90% of swing_mv |
| spur_dbc     | the strongest line above 2 f0 across the tank, harmonics included, against the tank's carrier |
| spur_pin_dbc | the strongest line above 2 f0 of V(TP) - V(TN) more than 3% from every harmonic of the carrier, against the carrier |
| tank_mv      | mean half-cycle peak across the tank over the last 200 ns                                   |
| pres_uw      | resonator power tank_mv^2/(2 Rp)                                                            |
| pn_dbchz     | equation 1.22 with kiltank::resonator at the specification's offset (100 kHz for lcosc): kT at the corner's temperature (SIGNOFF_TEMP), P_res = pres_uw, Q = Rp/(2 pi f0_ghz Lp), detuning 2 offset/f0_ghz, NF and AH0 of the deck |

Where a parasitic mode runs, the core's strongest line lies outside the band
and the line in the band is only a noise peak. f0_ghz then reports the
strongest line, so osc_freq fails with its value, and both tone figures are
taken against the line in the band with no harmonic clearance. Without this
rule a core without C_1, running at 3.28 GHz, lay within 3% of four times a
noise peak of 0.807 GHz and was cleared as its harmonic. A line above 2 f0
that is stronger than the carrier gives a positive figure, so a bond-wire
mode that takes over fails the spur rows. Above about 16.5
times the carrier the 3% clearances of neighbouring harmonics overlap, so
spur_pin_dbc counts no line there, while spur_dbc still does. The script exits
non-zero, and the run fails, when the steady swing is below 100 mV, when the
half-cycle peaks of the last 200 ns vary by more than 5% of their mean
(squegging), when osc.dat is missing, empty, garbled or too short for the
spectrum, or when the Leeson figure can't be computed: osc_loop.dat is
missing or garbled, AH0 or NF is missing, AH0 is not positive, NF is below
1, the tank swing is not positive or the corner's temperature is not
given. tests/osc_post.test holds it to synthetic waveforms.

The osc deck also measures the supply ramp, as the following table lists.
None of these figures has a row, and each sign-off run records them. The
growth, supply_sweep, osc_slow and noise_sc benches have no row either, so
`signoff run` leaves them out, and `signoff sim signoff/lcosc.toml BENCH`
runs them.

| figure        | definition                                                                 |
|---------------|----------------------------------------------------------------------------|
| ibias_peak_v  | the highest V(IBIAS) over the first 200 ns                                  |
| nga_peak_v, ngb_peak_v | the highest voltage of each nmos gate node over the first 200 ns   |
| ibias_above_v | the most that V(IBIAS) rises above the board supply over the first 200 ns, 0 at the start |
| device_ramp_v | the largest voltage across a terminal pair of the core's transistors and capacitors over the first 200 ns |
| device_run_v  | the same over the whole run; the deck's log names the pair                  |

tests/osc_bench.test runs the deck on a stand-in core whose nets are held by
sources, with the larger peak in either gate node and a peak on each side of
200 ns.

idd_op_ma of the loop bench is the whole board supply current at the
operating point, tail, bias branches and reference together. The biasstart
bench holds the bias off with .ic (VN, SX and VM at VSS, VP at VDD) in the
operating point at 1.2 V, releases it and averages the core's own supply
current, read at its VDD pin, over 0.9 to 1 us. start_ratio is that current
over the current of an operating point forced onto the running state by
nodesets on VN and VP. The pin current leaves out IBIAS, which keeps 70% of
the tail running even with a dead slope branch, so a branch that stays off
reads about 0.7. The core may oscillate from the seed during the
microsecond, which raises a healthy ratio to 1.03 to 1.08. ngspice drops an
.ic on a net that the netlist lacks without an error, so the deck reads VN
at the start of the transient (vn_held_mv) and sets start_ratio to 0 when
the branch was not held below 50 mV. A DC sweep of the supply is no
substitute, because a beta multiplier in PSP's weak inversion has no
zero-current solution even without its start-up device.
