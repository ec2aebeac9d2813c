==========================
lcosc Design Review
==========================

1 Findings
==========

Every finding against the plan of the ``lcosc`` core is kept in the following
table, R1 to R12 from the first review of the plan, S1 and S2 from the second,
and N1 onwards from the schematic runs, with its fix and the test or run that covers it. A finding whose cover
is a later step names that step. Severity is serious where the finding would
let a broken core pass or a good one fail, and minor otherwise.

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
     - The fixture injects 145 aC into TP at 40 ns at every corner and sample.
       The osc bench must fail its run below 100 mV of steady swing.
     - tests/fixture.test (seed-1, seed-2); the dead-swing failure comes with
       the osc bench, pending (lcosc:spec:startup)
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
       fault no_lowpass_cap_gain in ``signoff run``; its spur_pins entry is
       pending (kiltank:faults:no_lowpass_cap)
   * - R6
     - ah_bw as the largest Re T over a band reads the skirt of a resonance
       above the band.
     - serious
     - ah_bw is taken only at zero-phase crossings with positive real part
       from 2 to 30 GHz.
     - tests/loop.test (bw-1, bw-2, edge-1, edge-2)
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
     - signoff/lcosc.toml; tests/loop.test (loop-3, edge-1)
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
       loop bench prints gneg_ms and gext_ms, the two sides of that formula,
       and the engine takes T = -Y_core/Y_ext at its zero-phase crossing.
     - sizing notes, sections 4 and 11; tests/sizing.test (predict-2)
   * - S2
     - Without C_1 the core runs at the bond-wire mode, so a post script that
       takes the carrier from zero crossings calls the spur the carrier and
       spur_pin_dbc passes.
     - serious
     - The osc post script must take the carrier and harmonic grid from the
       strongest line between 0.8 and 1.2 GHz, and report a failing value
       when a line above 2 GHz exceeds it.
     - osc bench, pending (lcosc:spec:spur_pins, lcosc:faults:no_lowpass_cap_spur)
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
     - osc_freq is taken from the steady transient, and mc_freq from the loop
       bench is read with that offset in mind.
     - growth bench (sizing notes, section 9)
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
