==========================
lcosc Design Review
==========================

1 Findings
==========

Every finding against the plan of the ``lcosc`` core is kept in the
following table, R1 to R12 from the first review of the plan, S1 and S2
from the second, N1 onwards from the schematic runs, C1 onwards from the
review of the built core, T1 onwards from the transient osc bench and its
fixture, B1 to B7, E5 and E7 from the review of the temperature-tracking
bias, G1 to G7 from the review of the sizing for any tank, E4 with H1 to
H4 from the noise bench and the Leeson figure, K3, K5 and L1 to L6 from
the two-section gate filter, F2, K2 and M1 to M9 from the filter chosen
per tank, A1 from AH0 at the loaded resonance, P1 from the package that
the rows assume, and W1 from the wide-line spacing rules, with its fix and
the test or run that covers it. A finding whose cover is a later step
names that step. Severity is serious where the finding would let a broken
core pass or a good one fail, and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - R1
     - A probe in one cross-coupling wire also sees the common mode and reads
       about 2 AH0 - 1, and it cannot be placed in an extracted cell.
     - serious
     - The loop is broken at the pins with antiphase series and shunt
       injection, T = -Y_core/Y_ext.
     - tests/loop.test (loop-1, loop-1b), loop bench in ``signoff run``,
       growth bench against ah0 (sizing notes, section 9)
   * - R2
     - With DC-coupled NMOS gates the split tail leaves saturation at ss and
       -40 C and the core does not start.
     - serious
     - NMOS gates AC-coupled through C_C and biased from a replica through R_T.
     - vtail_mv of the loop bench, vtail_min_mv of the swing bench at every
       corner (sizing notes, section 3)
   * - R3
     - A symmetric fixture with a common-mode supply ramp never starts a
       symmetric core, and a dead core reads plausible transient figures.
     - serious
     - The fixture seeds the tank at 40 ns at every corner and sample, with
       the differential pulse of T2. The osc bench must fail its run below
       100 mV of steady swing.
     - tests/fixture.test (seed-1 to seed-5); tests/osc_post.test (osc-13,
       osc-14); osc bench in ``signoff run``
   * - R4
     - AH0 = R_p/R_N leaves out the filter's loading and loss and the output
       conductance, 27% off.
     - serious
     - The hand estimate and the engine use the filter's H_LP and G_load
       (see S1).
     - sizing notes, sections 4 and 11; ``make agreement`` (AH0 within 5%)
   * - R5
     - With 1 nH bond wires the pin resonance lies where the core is lossy,
       so removing C_1 changes nothing and the fault cannot be caught.
     - serious
     - 4 nH and 1.0 ohm on each pin. Without C_1 the schematic core has
       ah_bw of 1.36 to 1.85 at 3.8 to 4.2 GHz.
     - tests/fixture.test (bond-1), C_1-removed run (sizing notes, section 5),
       faults no_lowpass_cap_gain and no_lowpass_cap_spur in ``signoff run``
   * - R6
     - ah_bw as the largest Re T over a band reads the skirt of a resonance
       above the band.
     - serious
     - ah_bw is taken only at zero-phase crossings with positive real part,
       now from 0.1 to 30 GHz outside 0.8 to 1.25 times the wanted crossing
       (see C2).
     - tests/loop.test (bw-1 to bw-7, window-1 to window-6)
   * - R7
     - A fault that is written but not caught turns CI red, because the list
       held only kiltank:faults rows.
     - serious
     - The pending list holds an lcosc:faults row for each fault entry.
     - signoff/pending
   * - R8
     - A swing predicted from the phase-noise power of equation 1.20 is half
       the AH0-driven swing.
     - serious
     - The swing is (4/pi) I_tail R_p', limited by headroom; equation 1.20 is a
       lower bound only.
     - swing bench against the estimate (sizing notes, section 6)
   * - R9
     - A spectrum of v(TP) alone carries the second harmonic above 2 GHz.
     - minor
     - The tone row is taken across the tank, and a second row holds
       non-harmonic tones at the pins.
     - osc bench, pending (lcosc:spec:spur, lcosc:spec:spur_pins)
   * - R10
     - The noise-factor hand check had the unit ohm squared.
     - minor
     - NF = i_n^2 R_p/(4kT) with the differential short-circuit noise current.
     - noise bench, pending (kiltank:benches:noise)
   * - R11
     - A well-filtered core prints ah_bw of 0, which a lone maximum fails.
     - minor
     - ah_bw is listed in as_printed of the loop bench.
     - signoff/lcosc.toml; tests/loop.test (loop-3, window-1)
   * - R12
     - A differential admittance driven with plus and minus 0.5 A overstated
       AH0 by a factor of 2.
     - minor
     - The loop bench drives 0.5 V or 0.5 A on each pin in antiphase and
       divides by the full differential voltage.
     - tests/loop.test (loop-1b: gneg_ms equals the stand-in's conductance),
       growth bench (sizing notes, section 9)
   * - S1
     - The plan's AH0 formula puts the core's loading in parallel with R_p,
       while the bench subtracts it from the core's negative conductance.
       Sized for 2.3 by the formula, a core reads near 2.8.
     - serious
     - AH0 = R_p (Re H_LP G_m - G_load), with R_p free of core loading. The
       loop bench prints gneg_res_ms and gext_res_ms, the two sides of that
       formula at the loaded resonance, and the engine takes the same ratio
       there (A1).
     - sizing notes, sections 4, 11 and 21; tests/sizing.test (predict-2);
       tests/loop.test (resonance-1)
   * - S2
     - Without C_1 the core runs at the bond-wire mode, so a post script that
       takes the carrier from zero crossings calls the spur the carrier and
       spur_pin_dbc passes.
     - serious
     - benches/osc_post.tcl takes the carrier and the harmonic grid from the
       strongest line between 0.8 and 1.2 f0, and a line above 2 f0 that
       exceeds it gives a positive figure.
     - tests/osc_post.test (osc-2, osc-5 to osc-10); fault
       no_lowpass_cap_spur in ``signoff run`` (sizing notes, section 15.5)
   * - N1
     - The PSP models report the gate overlaps apart from cgg, so cgg alone is
       a quarter to a third of the gate capacitance (13.8 against 46.8 fF for
       a PMOS unit). A filter sized from it has its pole 40% higher than drawn
       and AH0 comes out 16% high.
     - serious
     - Gate capacitance is cgg + cgsol + cgdol, checked against a 1 GHz AC
       run, in the hand calculation and in the device tables.
     - sizing notes, section 4 (tools/bias_op.tcl with tools/gate_cap.sp);
       tests/devices.test (parse-1)
   * - N2
     - The loop bench's zero-phase frequency lies 3% above the small-signal
       running frequency, because at that crossing the fixture cancels only
       1/AH0 of the core's susceptance.
     - minor
     - AH0 is read at the loaded resonance (f_res_ghz), within 0.5% of the
       small-signal envelope's frequency, and osc_freq is taken from the
       steady transient. mc_freq keeps the zero-phase crossing that its row
       names.
     - growth bench (sizing notes, sections 9 and 21.5)
   * - N3
     - At ss_cold, TP falls to 359 mV in the steady cycle, below the 0.4 V pin
       budget of the plan. No specification row limits it.
     - minor
     - Recorded. The pin low point follows the common mode, which the PMOS
       V_GS sets, and is to be recentred with the temperature-tracking bias.
     - swing bench at ss_cold (sizing notes, section 8)
   * - N4
     - A single 70 um cap_cmim for the decoupling exceeds the 30 um that
       Magic's generator draws.
     - minor
     - Eight 25 um units in parallel, written out as eight instances.
     - templates/lcosc.spice; lvs in ``signoff run``
   * - N5
     - With ngspice's default of 100 DC iterations the operating point fails at
       ff_cold once C_1 is removed, and the transient start that ngspice then
       tries never ends, so the fault run hangs instead of failing.
     - minor
     - itl1 = 1000 for every simulation of the configuration.
     - fault no_lowpass_cap_gain in ``signoff run``
   * - N6
     - With the gate capacitance measured by AC, C_1 of 97 fF is only 58% of
       the gate node, below the rule of three times half the device load
       (210 fF), so process spread of the devices moves the filter pole.
     - minor
     - The engine applies the rule, which gives C_1 of 13 um x 13 um in the
       core signed off now.
     - sizing notes, sections 5 and 12; tests/sizing.test (derive-2)
   * - N7
     - With the constant I_BIAS of the fixture, AH0 spreads by 1.53 over the
       corners against a window of 1.67. The engine keeps 2% at each end, and
       extraction takes 2.7% at ss_hot, so loop_gain holds there with 0.2%.
     - serious
     - Recorded. The temperature-tracking bias planned for the core narrows
       the spread. The engine refuses a specification whose predicted spread
       does not fit with its margins.
     - loop_gain at ss_hot in ``signoff run`` (sizing notes, section 12);
       tests/kiltank.test (unsized-2)
   * - N8
     - The engine places the gate-node pole at 2.2 f0 instead of deriving R_B
       and C_1 from the bond-wire mode and its loop-gain limit, so a fixture
       with other bond wires is not covered by the rule.
     - minor
     - Recorded. The bond-wire crossing is judged by bondwire_gain on the
       extracted core, and no_lowpass_cap_gain shows that row can fail.
     - bondwire_gain and fault no_lowpass_cap_gain in ``signoff run``
   * - N9
     - The predicted swing, (4/pi) I_tail R_p' with the small-signal loads of
       the core, was 22% below the extracted swing at tt.
     - minor
     - The pairs' output conductance no longer loads the predicted swing,
       because the tail current is steered whole. The prediction is now 9%
       low for the engine-sized core and 3% low for the first one.
     - ``make agreement`` in .ci/run (sizing notes, section 12)
   * - C1
     - The sign-off extracted capacitance only. With wire and via resistance
       the core of section 12 of the sizing notes read AH0 of 1.38 at tt and
       0.96 at ss_hot, where it did not start. Single via cuts and 2 um rppd
       heads put 75 to 83 ohm between each pin and C_1 against R_B of
       106 ohm, and 34 ohm between each pair source and R_EE.
     - serious
     - The locked file sets parasitics = "rc". The filter row sits between the
       R_B ends with GA and GB on plate-wide TopMetal1 and Metal5, every via
       on the signal and supply paths is an array, and the pins are TopMetal1
       pads on the outer R_B ends. The engine adds head and wiring
       allowances to R_B and R_EE and picks R_B wide enough for its heads.
       The pin through R_B to C_1 is now 3.9 ohm, 4.5% of R_B.
     - ``make access`` in .ci/run (5% limit, allowances within 25%);
       tests/access.test; loop rows in ``signoff run`` (sizing notes,
       section 13)
   * - C2
     - Crossings with positive real part at 1.35 to 1.97 GHz, with Re T up to
       0.50, lay below the 2 GHz edge of ah_bw, so bondwire_gain read 0.
     - serious
     - ah_bw covers every positive-real crossing from 0.1 to 30 GHz outside
       0.8 to 1.25 times the wanted crossing and prints its frequency. The
       signed-off core reads 0.621 at 2.13 GHz at ff_cold.
     - tests/loop.test (bw-3 at 1.9 GHz, bw-4 at 0.6 GHz, window-1 to
       window-6); bondwire_gain in ``signoff run``
   * - C3
     - A specification key was written unquoted into sizing.tcl, which the
       Magic generator sourced, so a key such as ``{[exec touch FILE]}`` ran
       on the user's machine.
     - serious
     - Keys are checked against the known set (specification keys and
       device sizes) and an unknown key is refused by name. Only checked
       keys and values reach sizing.tcl, and the Magic generator and the
       tools read it as data with ``kiltank::sizing::read_sizing``.
     - tests/kiltank.test (exec-1 with and without the layout,
       refused-exec_key, refused-typo_key); tests/layout.test (generator-4);
       tests/sizing.test (file-1 to file-5)
   * - C4
     - Sizes below the kit's limits passed the checks, Magic failed after
       the netlist and sizing file were written, and a good build was
       overwritten by a run that exited 1. A given R_EE width was replaced
       while the sizing file still called it the specification's. NaN, inf
       and 1e400 gave errors that named no key, and an AH0 target of 0.5 was
       ignored.
     - serious
     - Every given and derived size is checked against the kit's limits
       (finger width 0.15 to 10 um, at most 100 fingers, the tables'
       lengths, rppd from 0.5 um, cap_cmim 2 to 30 um, the 0.005 um grid)
       and every specification value against its range before anything is
       written. The build is written beside its folder and renamed into
       place when complete, and Magic's own message is printed. A given
       size is kept and its partner derived, and an AH0 target that the
       corners can't centre on within 3% is refused.
     - tests/kiltank.test (68 refused cases of tests/cases/spec/refused.tcl,
       each leaving an earlier build byte for byte; given-1 to given-5;
       layout-fail-1; build-1); tests/spec.test
   * - C5
     - The loop bench took the crossing nearest 1 GHz as the wanted mode, so
       a 500 MHz tank read AH0 = 0.13 at 1.13 GHz instead of 2.30 at
       0.49 GHz.
     - serious
     - ``kiltank size`` writes the specified f0, tank and reference current
       to tank.sp, which the fixture and every bench read. The loop bench
       takes the crossing nearest the specified f0, and growth and swing
       scale their windows with the tank. The key table holds the tool to
       tanks of 400 to 1500 ohm at 0.5 to 2 GHz. With the constant
       reference the engine still refuses tanks above about 1.2 GHz, where
       R_B falls below its shortest bar, and most 400 ohm tanks.
     - tests/benches.test (500 and 750 MHz tanks on the schematic at tt
       within 10% of the prediction); tests/loop.test; tests/fixture.test;
       tools/tank_range.tcl (sizing notes, section 14)
   * - C6
     - The engine scaled every rppd by one factor per process, while the kit
       model moves the body and the heads apart (sheet +12% and heads -9.5%
       at ss_hot). A 10 um bar moves by +10.8% at ss_hot where a 2 um bar
       moves by +5.1%, so the wide bars that the access budget asks for
       widened the AH0 spread over the corners to 1.65 against a window of
       1.67.
     - serious
     - The engine takes sheet and heads per corner from
       data/rppd_corners.csv. R_EE, which has no access limit, stays the
       narrowest bar, and the gate-node pole moved to 2.6 f0. The spread of
       the signed-off core is 1.54.
     - tests/sizing.test (passive-3 against the kit model, passive-4,
       passive-5); attempts table of the sizing notes, section 13.3
   * - C7
     - The engine's T = -Y_core/Y_ext ran 5 to 6% above the extracted loop
       bench at every corner, so a core centred by the engine landed at
       1.76 at ss_hot.
     - serious
     - A loop factor of 0.945, the mean share over two extracted cores,
       scales the predicted AH0, and the engine takes the tail with the most
       margin at its worse end. The signed-off core is predicted within
       0.5% at every corner.
     - tests/sizing.test (predict-2 within 3%); ``make agreement`` in
       .ci/run; sizing notes, section 13.4
   * - C8
     - With the constant reference, AH0 over mismatch at every corner spreads
       past the window: 8 of 30 samples below 1.8 at ss_hot and 1 of 30
       above 3.0 at ff_cold.
     - serious
     - Recorded. mc_loop_gain_corners stays pending until the
       temperature-tracking bias.
     - mc_loop_gain_corners in ``signoff run``, pending
       (lcosc:spec:mc_loop_gain_corners)
   * - C9
     - GA runs on TopMetal1 and GB on Metal5, because a cap_cmim has a top
       and a bottom plate, so the two gate nodes differ by 0.9 ohm to the
       pmos gates and by 6 fF of wiring.
     - minor
     - Recorded. Both stay far below the filter's resistance and
       capacitance, and the paths from the pins to C_1 agree within 0.3%.
     - ``make access`` table (sizing notes, section 13.2)
   * - T1
     - The growth bench took its peaks between 55 and 85 ns and the interval
       from the window starts. At ff_cold the tank reached 167 mV there, the
       peaks lay 19.2 ns apart instead of 20 ns, and compression lowered
       ah0_growth.
     - minor
     - The peaks are taken within 1.5 periods of the first times the tank
       reaches 2 mV and 20 mV, at their own times. The later peak is 26 to
       35 mV at every corner, and ah0_growth at ff_cold rose from 3.41 to
       3.62.
     - growth bench (sizing notes, section 15.2)
   * - T2
     - The seed was a 1 ns current pulse of 145 nA into TP alone. Half its
       charge was common mode, and a 1 ns pulse has a spectral null at
       1 GHz, so about 1 uV reached the wanted mode instead of 29 uV, and
       start-up read 0.67 to 1.25 times the growth-rate prediction.
     - serious
     - Fixed. The seed is one differential pulse across the tank, from its
       TN end into its TP end, of (k T Cp)^0.5 at 300 K in a tenth of the
       wanted period (144 aC in 100 ps for lcosc), with its width taken from
       the specified f0 in tank.sp. The growth envelope taken back to 40 ns
       gives 0.96 of (k T Cp)^0.5/C on the schematic at tt.
     - tests/fixture.test (seed-1 to seed-5, on an ideal capacitor for three
       tanks); tests/benches.test (seed-1); start-up against the prediction
       at every corner (sizing notes, section 15.4)
   * - T3
     - The ideal 20 uA reference drove IBIAS to 1.31 V during the supply ramp,
       above VDD, C_C lifted NGA to 1.45 V, and the nmos pair sat in triode
       for about 36 ns after the seed at ss_cold.
     - serious
     - Fixed. The reference has about 0.1 V of compliance,
       I = ibias tanh((V(board supply) - V(IBIAS))/50 mV). Over the first
       200 ns IBIAS peaks at 0.82 to 0.98 V and NGA at 1.05 to 1.21 V, and
       IBIAS never rises above the board supply. The operating point at
       1.2 V is unchanged.
     - tests/fixture.test (reference-1 to reference-4); tests/osc_bench.test
       (ramp-1 to ramp-5); ramp figures of the osc bench in ``signoff run``
       (sizing notes, section 15.7)
   * - T4
     - The third harmonic across the tank reads -40.8 dBc at ff_hot against
       the spur limit of -40 dBc, so spur has 0.8 dB of margin.
     - minor
     - Recorded. The row holds at every corner, and a 10 ps step moves the
       figure by 0.2 dB.
     - spur in ``signoff run`` (sizing notes, sections 15.1 and 15.3)
   * - T5
     - With C_1 removed the core runs at 3.25 to 3.29 GHz, and the post
       script took a noise peak 85 to 89 dB down in 0.8 to 1.2 f0 as the
       carrier. At ss_cold and ff_cold the real line lay within 3% of four
       times that false carrier and was cleared as a harmonic, so
       spur_pin_dbc read -19.5 and -22.8 dBc instead of about +88, and at
       ss_hot f0_ghz read 0.989 GHz, an osc_freq pass.
     - serious
     - Fixed. Where the strongest line of the pins above 0.1 f0 lies outside
       0.8 to 1.2 f0, f0_ghz reports it, parasitic reads 1, and both tone
       figures are taken against the line in the band with no harmonic
       clearance. no_lowpass_cap_spur now fails spur_pins with positive
       figures at every corner.
     - tests/osc_post.test (osc-1b to osc-1h, osc-2); no_lowpass_cap_spur in
       ``signoff run`` (sizing notes, section 15.5)
   * - T6
     - With the new fixture the 500 MHz core's osc run failed as squegging
       (100.5% envelope variation). A half cycle at the rounding floor
       before the supply ramp, next to a sample across the zero crossing,
       gave a parabola whose vertex lay near 1 ms, so a crest of 2e-11 V
       was counted in the last 200 ns.
     - serious
     - Fixed. A crest whose vertex falls outside its three samples stays on
       the sample. The lcosc figures of every corner and of the fault are
       unchanged to every printed digit when the post script is run again
       on the same waveforms.
     - tests/osc_post.test (osc-16b to osc-16d); tests/benches.test
       (tank500-3)
   * - B1
     - Every reference that sets its current with an absolute rppd value
       moves the wrong way at the locked corners, which pair ss with wcs and
       ff with bcs resistors: low at ss_hot, where AH0 is weakest, and high
       at ff_hot, where the supply binds. A g_m-holding current gave AH0 of
       1.40 to 1.58 at ss_cold and 1.07 mA at ff_hot.
     - serious
     - IBIAS stays a constant reference, and the die adds a T/R slope of
       0.25 of the sum at 27 C (0.20 since G1). Its resistor dependence is carried in the
       sizing tool, which takes the mirror's current as the sum at each
       corner. The mirror and R_EE, R_B and C_1 were re-sized for AH0 per
       milliampere.
     - loop bench and mc_loop_gain_corners in ``signoff run``; tests/sizing.test
       (predict-6, predict-7) (sizing notes, sections 16.2 to 16.6)
   * - B2
     - An operating point is one solution and can't show that the
       zero-current state is absent, and the 20 ns ramp can start a
       self-biased loop through its own capacitance even with a dead
       start-up device.
     - serious
     - Fixed by the biasstart bench: the bias is held off by .ic in an
       operating point at 1.2 V, released, and the core's supply current
       after 1 us is compared with an operating point forced onto the
       running state (row bias_startup). The fault no_startup removes the
       start-up device and fails the row.
     - tests/biasstart.test (biasstart-1 to biasstart-7); bias_startup and
       the fault no_startup in ``signoff run`` (sizing notes, section 16.7)
   * - B3
     - A target of 0.95 mA at the operating point becomes about 1.01 mA in
       oscillation with the 7% rise, over the 1.0 mA row.
     - minor
     - The sizing tool now holds 0.97 mA in oscillation at every corner,
       taking the supply at the operating point times 1.07, and refuses a
       tail that exceeds it at the hottest fast corner with the figure named.
     - supply_current in ``signoff run``; tests/kiltank.test (refused:
       supply_target, supply_just_over, supply_caps_ah0)
   * - B4
     - Headroom was required only at ss_cold, while a current that rises
       with temperature and falls with R leaves little at ff_hot and lifts
       the pins there.
     - minor
     - Headroom, pin range and IBIAS compliance are tabulated at the five
       corners and at the crossings. The sizing tool refuses an IBIAS node
       within 0.30 V of VDD. The crossing of ss devices with bcs resistors
       keeps 39 to 47 mV of headroom and stays with the open cross-corner
       study.
     - swing bench in ``signoff run``; ``make bias`` (sizing notes, sections
       16.3 and 16.6)
   * - B5
     - The loop bench took the tail current as the supply current less
       20 uA, which is wrong once the bias draws its own branches.
     - minor
     - The loop bench prints idd_op_ma, the whole supply current at the
       operating point, and the agreement check compares it with the tool's
       predicted supply current. No figure subtracts a fixed reference.
     - tests/agreement.test; supply_op in ``signoff run``; ``make agreement``
   * - B6
     - The stretch rows of tail current (0.6 to 0.75 mA) and swing (0.5 to
       0.65 V) can't hold with a current that rises with temperature.
     - minor
     - The tail row is replaced by supply_op, the supply current at the
       operating point against 0.9 mA, and the swing row is restated as 0.4
       to 0.7 V, the spread of the new core over the corners.
     - supply_op and swing in ``signoff run`` (sizing notes, section 16.6)
   * - B7
     - The reference's noise reaches both tail halves as common mode,
       multiplied by the mirror ratio, and does not show in NF.
     - minor
     - The transient phase-noise bench is to include the bias's own noise.
     - later step: the trnoise bench (kiltank:benches:trnoise, pending)
   * - E5
     - A DC sweep of the supply can't fail without the start-up device,
       because a beta multiplier in PSP's weak inversion has no zero-current
       solution.
     - serious
     - The locked row is bias_startup on the biasstart bench. The DC sweep
       is kept as a study outside CI, run once on the core and once on the
       patched copy.
     - supply_sweep bench with ``signoff sim`` (sizing notes, section 16.8)
   * - E7
     - A constant plus a T/R current can't reach a T^0.6 to T^0.8 law with
       little resistor dependence; the share that it needs moves the total
       by 6 to 9% with the rppd corners.
     - serious
     - The slope carries 0.25 of the sum at 27 C (0.20 since G1). The larger shares tried
       raised the third harmonic across the tank at ff_hot above the spur
       row, and the AH0 window is held by the filter, degeneration and
       mirror instead.
     - loop and osc benches in ``signoff run`` (sizing notes, sections 16.2
       and 16.6)
   * - G1
     - A fixed slope share and fixed bias devices can't follow another
       reference current or tank, and the share of 0.25 was kept for osc1
       although 0.20 gives the same AH0 margin with 18 uA less at ff_hot.
     - minor
     - Step 8 tries shares of 0.10 to 0.25 and keeps the most margin, or
       the least supply among shares within 0.5% of it. Branch devices and
       mirror fingers follow the current.
     - sizing.test bias-1 and bias-2, ``signoff run`` on the resized osc1
       (sizing notes, sections 17.2 and 17.6)
   * - G2
     - The swing model loaded the pins with the filter's small-signal loss
       and put the extracted swing 20% low at tt.
     - serious
     - The current limit without the filter's loss is blended with the
       pins' headroom, and every corner is reported.
     - ``make agreement`` in ``.ci/run`` (sizing notes, section 17.4)
   * - G3
     - From 1.25 GHz the pole at 2.6 f0 asks for an R_B shorter than a
       10 um bar between its TopMetal1 pads, so every such tank was refused.
     - serious
     - R_B widens to 12, 14 or 16 um where the narrow bars are too short.
       Wider bars break the filter row of the layout, so the generator and
       the specification check stop at 16 um.
     - sizing.test ends-2, layout.test generator-3b and generator-6,
       refused case wide_rb, DRC and LVS of the 2 GHz core (sizing notes,
       sections 17.3 and 17.5)
   * - G4
     - A tank that the budget stops was refused as "can't be honoured"
       without the budget, and the budget clause was added even where more
       tail would not lift the low corner into the window.
     - minor
     - Both refusals carry the clause with the next tail's AH0 and current
       against idd_max, and only where that tail keeps the high corner in
       the window.
     - refused cases supply_caps_ah0, supply_caps_centre and small_budget,
       sizing.test budget-2 and ends-3
   * - G5
     - A listed miss ran its body inside a procedure, so predict-7b could
       not read the test file's variables and failed on a missing variable,
       not on its figure.
     - serious
     - The listed case runs at the test file's level.
     - misses.test misses-6
   * - G6
     - A given R_B width that is too narrow for a larger tail ended the
       whole sizing with the R_B error, even where a smaller tail fits.
     - minor
     - The tail search stops at the first tail that fails and names the
       cause in the refusal.
     - kiltank.test given-7 and given-8
   * - G7
     - The tool sized tanks from 1.5 GHz whose bond-wire mode lies below
       the gate-node pole: the 1.5 GHz, 600 ohm tank read ah_bw = 1.196 and
       the 2 GHz, 800 ohm, Q 20 tank 1.096 at ff_cold on their schematics.
     - serious
     - The tool predicts the bond-wire gain from its admittance model over
       0.1 to 30 GHz at every corner and refuses a share whose tail brings
       it above 0.69. Both tanks are now refused.
     - sizing.test bondwire-1 to bondwire-3, refused case bondwire_mode,
       range study (sizing notes, section 17.7)
   * - E4
     - The Leeson figure as first planned read about 3 dB optimistic at
       ss_hot: NF was the active part's noise over the tank's where
       equation 1.22 needs the noise factor, the power came from the pin
       swing, and the second method took Rp where the pins see about
       985 ohm.
     - serious
     - NF = 1 + (every other source)/(Rp) at the tank nodes at the wanted
       crossing, the resonator power from the tank voltage, Q at the
       measured f0, kT at the corner's temperature, and g_ext in the
       second method.
     - noise and osc benches in ``signoff run``, noise.test noise-1 to
       noise-4, osc_post.test leeson-1 to leeson-14, hand calculation and
       short-circuit bench (sizing notes, sections 18.2 to 18.4)
   * - H1
     - The ratio read at the tank nodes of the closed small-signal loop
       gives NF 27% above the core's short-circuit noise at the pins over
       4kT g_ext (11.65 against 9.17 at tt, extracted). Rp's noise reaches
       the tank both through the loop and straight across the tank, and at
       AH0 of 2.3 the two paths partly cancel, while in steady oscillation
       the loop gain is 1 and only the pins' ratio stays. A stand-in core of
       pure conductance does not show it, because its crossing falls where
       the fixture is real.
     - minor
     - Kept as the locked row and the plan define NF. It reads NF high and
       the Leeson figure about 1 dB pessimistic, never low. The tool
       predicts both readings, and noise_sc records the pins' one.
     - noise_sc bench at tt, noise.test predict-noise-1 and predict-noise-4
       (sizing notes, section 18.4)
   * - H2
     - ngspice refuses a noise analysis under KLU, which lcosc.toml sets
       for every simulation, and without a last argument of 1 it keeps no
       source's contribution.
     - serious
     - The decks switch to the sparse solver for .noise and back to KLU,
       and ask for the contributions.
     - noise bench in ``signoff run``, noise.test noise-3
   * - H3
     - The noise source vectors of R3 resistors carry spaces in their
       names (nr1_body 1/f noise), which a reader of "name = value" words
       refused as a garbled line.
     - minor
     - noise_post.tcl reads the name up to the last equals sign.
     - noise.test shares-1
   * - H4
     - A tool model of NF with only the pins' noise read 9.07 at tt against
       11.65 on the noise bench, and a gate-noise factor fitted to close the
       gap matched the bench for the wrong reason.
     - minor
     - The tool carries the pins' noise to the tank nodes through its own
       fixture and core admittances, with no fitted factor, and agrees
       within 5 to 9% at every corner.
     - noise.test predict-noise-1 to predict-noise-4, ``make agreement``
       (sizing notes, section 18.5)
   * - K3
     - The plan's ladder used 25 to 80 fF capacitors on a node with about
       150 fF of device and wiring load, and the C_1 fault removed XC1
       alone. On osc1's ladder (C_1 of 4 um, C_F of 13 um) a patch without
       C_1 left ah_bw at 0.658 at ff_cold on the schematic, inside the row.
     - serious
     - C_F is sized by the gate-node rule, three times half the device
       load, and the ladder was measured again under it. The fault patch
       removes every shunt capacitor of the filter. Without both, osc1's
       ladder reads ah_bw of 13.9 to 22.2 at 5.8 to 6.4 GHz and oscillates
       at 3.37 to 3.46 GHz with spur_pins of +59 to +100 dBc at every
       corner (schematic).
     - tests/faults/no_lowpass_cap.patch with both faults in ``signoff
       run``, sizing.test ladder-1 (sizing notes, section 19.5)
   * - K5
     - The access check covered only the pin through R_B to C_1, while a
       ladder adds C_1 through R_F to C_F and moves the pair gates to PA
       and PB.
     - serious
     - tools/access.tcl finds a ladder by its R_F, checks C_1 through R_F
       to C_F at 5% of R_F on the worse side, and holds the wiring of GA,
       GB and PA, PB to the tool's allowances. C_F sits between the R_F
       ends in the filter row.
     - access.test ladder-1 to ladder-bad-14, ``make access`` on the
       extracted ladders (sizing notes, section 19.3)
   * - L1
     - A ladder whose equal bars came from the pole alone (40 ohm, 16 by
       2.21 um) read 3.23 ohm from the pin to C_1 when extracted, 8% of
       R_B. Bars at the floor of that first extraction still read 6.7%
       and 6.9% on osc1's ladder with its C_1 of 4 um.
     - serious
     - The ladder's bars are the shortest 16 um bars whose heads and wiring
       keep within 5%, with wiring allowances of 2.5 ohm (R_B) and
       1.25 ohm (R_F) from the extraction of osc1's ladder. The lower pole
       moves below 2.6 f0 where the bars ask for it. With such bars osc1
       is refused a ladder (AH0 1.27 at ss_hot).
     - sizing.test ladder-1, ladder-3b, ``make access`` on the ladder of a
       750 MHz tank of 1000 ohm (sizing notes, section 19.3)
   * - L2
     - The generator dropped GA and GB to the pmos gate lines at the edge
       of C_1, which lands on the lines only for C_1 of about 11 to 14 um.
       A C_1 of 8 um shorted GB to TP, 20 um left GA open, and a C_1 of
       10 by 16 um was placed 3 um too low.
     - serious
     - The drops are held between the TP and TN rails and the gate-line
       ends, and C_1's height comes from c1_l. osc1's GDS is unchanged
       (no shape in the XOR of all layers).
     - layout.test generator-11, sign-off DRC, LVS and PEX at C_1 of 8,
       20, 30, 10 by 16 and 16 by 10 um
   * - L3
     - A ladder's C_1 of 2 um, the kit's smallest, leaves C_1 unconnected
       in the layout's row, which LVS reports.
     - minor
     - The tool takes no ladder C_1 below 4 um, the smallest drawn clean,
       and the tool and the generator refuse a smaller one naming the
       limit.
     - kiltank.test refused cases, layout.test generator-8 and
       generator-10, sign-off DRC, LVS and PEX at C_1 of 4 um
   * - L4
     - A specification with every size given was sized without any check
       of its bond-wire gain.
     - serious
     - The tool keeps only the slope shares whose bond-wire gain stays
       below the row less its margin and refuses the core otherwise,
       naming the mode, as for a sized core.
     - sizing.test bondwire-4 to bondwire-7
   * - L5
     - The tool's AH0 of two ladders lies 7 to 10% below the extraction
       at the cold corners, because their supply current there reads 8 to
       11% low.
     - minor
     - The ladder's filter model agrees within 5% once the tail follows
       the measured current. The current is the fault of predict-7c and
       stays a listed miss.
     - sizing.test predict-ladder-1 to predict-ladder-3, listed misses
       predict-ladder-2c and predict-ladder-3c
   * - L6
     - One section takes R_B from its pole and limits only its heads, so a
       2 GHz tank of 800 ohm gets an R_B of 50.8 ohm whose heads and
       wiring allowance make 6.3% of it.
     - minor
     - Kept for one section, where the access floor would lower the poles
       of the fast tanks that the pending range row holds open. osc1's R_B
       path reads 4.4%.
     - listed miss ends-5
   * - F2
     - With one section at 2.6 f0 the tool refused every 1 GHz tank of
       600 ohm and below at any budget, by the budget at 1 mA and by the
       bond-wire mode at 1.5 and 2 mA.
     - serious
     - The tool sizes every variant of section count, pole ratio (2.0,
       2.3, 2.6 and 3.0 f0) and pair g_m/I_D (13 and 16) that the
       specification leaves open and keeps the one of most margin, the
       worst of AH0 against 1.8 and 3.0 and of ah_bw against 0.7.
       sizing.tcl holds every variant's margin and the figure that sets
       it. At 2 mA the 600 ohm tank of Q 29 is sized with its pole at
       2.0 f0, and within 1 mA the budget still refuses it.
     - sizing.test choose-1 to choose-8, budget-4, budget-5, range study
       (sizing notes, section 20)
   * - K2
     - The range study marked a tank sized when its benches ran, so a
       2 GHz tank read ah_bw of 0.97 on its schematic and was listed as
       sized.
     - serious
     - The study judges every corner against AH0, ah_bw, spur_pins, spur,
       osc_freq within 10% of the tank's f0 and the supply within the
       budget, draws and checks every sized core in DRC and LVS, and
       extracts a tank whose schematic and model part by more than 0.1
       in ah_bw.
     - range_study.test judge-1 to judge-4, data/range_study.csv (sizing
       notes, section 20.4)
   * - M1
     - The tail search kept the tail with the most AH0 margin and checked
       the bond-wire gain only afterwards, so a tank whose best AH0 tail
       broke the bond-wire row was refused though a smaller tail kept
       both.
     - serious
     - Each tail's margin is the worst of AH0 and ah_bw. The bond-wire
       gain is found only for a tail whose AH0 alone would be kept, since
       it can only lower the margin.
     - sizing.test budget-4, bondwire-2
   * - M2
     - The model's ah_bw lies below the extracted loop bench at ff_cold,
       by 5.8 to 8.8% on six cores of one section (osc1, and five cores
       of the range study from 400 to 600 ohm) and by 13 to 20% on three
       ladders.
     - serious
     - The tool takes the model's gain times the highest extracted ratio
       of its section count (1.088 and 1.198) and refuses above 0.6308
       for one section and 0.5729 for two. The first low-R_p core
       extracted, 600 ohm at 1 GHz, gave 1.063, and the 400 ohm core of
       two C_C units at 0.5 GHz raised it to 1.088.
     - sizing.test margin-1, margin-2, bondwire-4 to bondwire-7, range
       study with ``-extract`` (sizing notes, section 20.3)
   * - M3
     - A refusal that named AH0 at ss_hot did not say when the bond-wire
       mode or the mirror ratio had stopped the tail, so it did not say
       what would change it.
     - minor
     - The refusal names the tail from which the bond-wire mode breaks its
       bound and the tail at which the mirror ratio of 25 stops the
       search, with key ibias as the key that moves it, and where the
       budget stopped a slope share's tail search, the share, the tail
       and key idd_max. A refusal over several variants gives each
       variant's margin and the figure or key that limits it.
     - sizing.test bondwire-2, budget-5, ends-3
   * - M4
     - A C_C above one 30 um cap_cmim stopped the tail search of g_m/I_D
       16, so the variant that sizes the 750 MHz tank of 600 ohm within
       1 mA was never reached.
     - serious
     - Each C_C is made of the fewest equal square units that hold it, up
       to four a side (key cc_units), in the template and the layout.
     - kiltank.test, layout.test and sign-off DRC and LVS of cores with
       two to four units (sizing notes, section 20.1)
   * - M5
     - The engine of the last step took 5.7 s for osc1 without the
       layout, and sixteen variants with a first form of the chooser 74 s.
     - minor
     - The loop-gain crossings are found on every tenth to twenty-fifth
       point of the same grid and halved down to neighbouring points,
       which gave the same figures as the full grid on 170 corner cases,
       the bias points are kept between variants, and ladders that come
       out alike share their R_EE search. osc1 takes 37 s, and a
       specification that gives the variant keys about 3 s.
     - README section 1, sizing.test choose-2
   * - M6
     - No tank of the range study, nor of a grid of 0.5 to 1 GHz, 1000
       and 1500 ohm and Q 5 to 60, gets more margin from two sections than
       from one. The ladder's bars at their access floors and C_F at three
       times half the device load hold its lower pole at or below one
       section's.
     - minor
     - The ladder stays a variant and is never kept. A ladder whose
       lower pole sat at 4 f0 would beat one section at 3 f0 on the
       0.5 and 0.75 GHz tanks, but the pole ratios stop at 3.0 because
       the spur across the tank is not modelled.
     - listed miss choose-1b
   * - M7
     - The generator's drop of GB onto the PMOS gate line landed on the TP
       rail for rows of 20 um pairs (mp_w 20, mn_w 10), which shorted GB
       to TP on the 0.75, 1, 1.5 and 2 GHz tanks of 1500 ohm.
     - serious
     - The drop's Via4 is drawn only where its pad stays on the outer
       gate segment, Metal4 segments narrower than 0.6 um are left out,
       and the drop reaches the gate line through Metal5. osc1's GDS is
       unchanged. The study checks every sized core in DRC and LVS.
     - layout.test generator-11b, sign-off DRC and LVS of eight cores and
       34 edited sizings (sizing notes, section 20.4)
   * - M8
     - The tool does not model the spur across the tank. On their
       schematics at ff_hot five sized tanks of Q 15 to 22 miss the spur
       row (-32.8 to -39.3 dBc), E by 7.2 dB. The pole ratio moves it by
       less than 1 dB (B -40.3 dBc at 2.6 f0 against -39.3 at 3.0 f0, E
       and G slightly better at 3.0 f0).
     - serious
     - Not mended. The misses stay in signoff/pending under
       kiltank:sizing:tank_range with their figures.
     - range study, data/range_study.csv (sizing notes, section 20.4)
   * - M9
     - The tool predicts the small-signal crossing, but the oscillation of
       the tanks of 1.25 GHz and above and of the 500 ohm tank at 1 GHz
       with two C_C units runs 10 to 19% below f0 on the schematic,
       outside the study's 10% window, with the crossing 4 to 10% above
       it.
     - serious
     - Not mended. The misses stay in signoff/pending under
       kiltank:sizing:tank_range with their figures.
     - range study (sizing notes, section 20.4)
   * - A1
     - Re T at the zero-phase crossing reads about 20% below R_p/R_N, so
       osc1 centred on 2.3 read 2.31 to 3.50.
     - serious
     - Bench and tool read R_p/R_N where the susceptances cancel, and osc1
       is re-sized.
     - loop.test resonance-1 to -3, loop_gain
   * - P1
     - Tank-pin bond wires other than the fixture's 4 nH, 1 ohm move AH0 and
       the bond-wire gain; the README did not say so.
     - minor
     - README section 7 names them and the pads as every row's condition.
     - documents only
   * - W1
     - The NGA strap lay 0.21 um below the two R_B head stacks on its side,
       all wider than 0.39 um, where M5.e asks for 0.24 um. The kit's deck
       executes M5.e in the sign-off's DRC, but its shielded separation
       against the metal's own wide part reports no pair, so the core
       passed.
     - serious
     - The strap's top keeps 0.24 um from the head stacks.
       tools/wide_spacing.py runs M1.e, M1.f, M2.e to M5.f and TM2.bR
       unshielded with the kit's figures, and the item stays in
       signoff/pending as a tool row.
     - make spacing in CI, tests/layout.test (generator-1 and every drawn
       layout), tests/wide_spacing.test
