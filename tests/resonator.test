# ----------------------------------------------------------------------------
# resonator.test  resonator algebra against the chapter's worked figures
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [file join $root kiltank]
package require kiltank
namespace import -force kiltank::resonator::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# ---------------------------------------------------------------- worked figures
# Chapter, section 1.4: minimum resonator power of the two oscillators, with
# NF = 1, AH0 = 1 and 300 K. The chapter rounds them to 3 uW and 1.2 mW.
test power-1 {oscillator 1 needs 3.31 uW} -body {
    set power [minimum_power -100 [detuning_offset 100e3 1e9] 25 1 1 300]
    puts [format "    oscillator 1: %.3f uW (chapter: 3 uW)" [expr {$power*1e6}]]
    within $power 3.31e-6 0.01
} -result 1

test power-2 {oscillator 2 needs 1.35 mW} -body {
    set power [minimum_power -101 [detuning_offset 25e3 900e6] 5 1 1 300]
    puts [format "    oscillator 2: %.3f mW (chapter: 1.2 mW)" [expr {$power*1e3}]]
    within $power 1.35e-3 0.01
} -result 1

test tank-1 {the 5 nH, 5 pF, 800 ohm tank runs at 1.0066 GHz with Q = 25.30} -body {
    list [within [f0 5e-9 5e-12] 1.0066e9 0.01] [within [q_parallel 5e-9 5e-12 800] 25.30 0.01] \
        [within [f0 5e-9 5e-12] 1.0066e9 1e-4] [within [q_parallel 5e-9 5e-12 800] 25.30 1e-3]
} -result {1 1 1 1}

# The chapter's figure with R_EE is lost from the copy. 198 ohm at 300 uA and
# 300 K gives its -370 ohm, and 800 ohm over that is its AH0 of 2.2.
test bipolar-1 {R_EE = 198 ohm and I_E = 300 uA give -370 ohm and AH0 = 2.2} -body {
    set rn [negative_resistance_bipolar 198 300e-6 300]
    list [within $rn 370 0.01] [format %.1f [expr {800/$rn}]]
} -result {1 2.2}

test complementary-1 {the complementary pair is both halves in parallel} -body {
    set rn [negative_resistance_complementary 135 4.9e-3 4.96e-3]
    set nmos [expr {135 + 2/4.9e-3}]
    set pmos [expr {2/4.96e-3}]
    within $rn [expr {1/(1/$nmos + 1/$pmos)}] 1e-12
} -result 1

test complementary-2 {without degeneration two equal pairs give 1/g_m} -body {
    within [negative_resistance_complementary 0 5e-3 5e-3] 200 1e-12
} -result 1

# ---------------------------------------------------------------- relations
test series-1 {series Q is omega0 L/R_s} -body {
    set omega [expr {2*acos(-1)*[f0 5e-9 5e-12]}]
    within [q_series 5e-9 5e-12 1.25] [expr {$omega*5e-9/1.25}] 1e-12
} -result 1

test detuning-1 {exact and approximate detuning agree near f0} -body {
    set exact [detuning [expr {1e9 + 100e3}] 1e9]
    set approx [detuning_offset 100e3 1e9]
    list [within $exact $approx 2e-4] [expr {$exact < $approx}]
} -result {1 1}

test detuning-2 {detuning changes sign below f0} -body {
    expr {[detuning 0.9e9 1e9] < 0}
} -result 1

test transfer-1 {H is H0 at resonance and H0/sqrt(2) at Q nu = 1, lagging} -body {
    lassign [transfer 800 25 0] real imaginary
    lassign [transfer 800 25 0.04] real2 imaginary2
    list [within $real 800 1e-12] [expr {$imaginary == 0}] \
        [within [expr {hypot($real2, $imaginary2)}] [expr {800/sqrt(2)}] 1e-12] \
        [within [expr {atan2($imaginary2, $real2)}] [expr {-acos(-1)/4}] 1e-12]
} -result {1 1 1 1}

test tap-1 {capacitive tap ratio} -body {
    tap_ratio 1e-12 3e-12
} -result 0.25

test tap-2 {a tap inside 1.16 gives n^2 Q^2 R_s} -body {
    within [tapped_resistance 1.25 25 0.5] [expr {0.25*625*1.25}] 1e-12
} -result 1

test colpitts-1 {Colpitts H0, f0 and Q} -body {
    list [within [colpitts_h0 800 10e-12 10e-12] -200 1e-12] \
        [within [colpitts_f0 5e-9 10e-12 10e-12] [f0 5e-9 5e-12] 1e-12] \
        [within [colpitts_q 5e-9 10e-12 10e-12 800] [q_parallel 5e-9 5e-12 800] 1e-12]
} -result {1 1 1}

test leeson-1 {Leeson rises 3 dB per halving of the power} -body {
    set nu [detuning_offset 100e3 1e9]
    within [expr {[leeson 1e-6 $nu 25 1 1 300] - [leeson 2e-6 $nu 25 1 1 300]}] \
        [expr {10*log10(2)}] 1e-12
} -result 1

test leeson-2 {Leeson rises with temperature through kT} -body {
    set nu [detuning_offset 100e3 1e9]
    within [expr {[leeson 1e-6 $nu 25 1 1 600] - [leeson 1e-6 $nu 25 1 1 300]}] \
        [expr {10*log10(2)}] 1e-12
} -result 1

# ---------------------------------------------------------------- round trips
test round-1 {Leeson of the minimum power gives the phase noise back} -body {
    set nu [detuning_offset 100e3 1e9]
    set power [minimum_power -100 $nu 25 4 2.3 398.15]
    within [leeson $power $nu 25 4 2.3 398.15] -100 1e-12
} -result 1

test round-2 {series to parallel and back gives R_s and L_s} -body {
    lassign [series_to_parallel 1.25 5e-9 25.3] rp lp
    lassign [parallel_to_series $rp $lp 25.3] rs ls
    list [within $rs 1.25 1e-12] [within $ls 5e-9 1e-12] [within $rp [expr {(1 + 25.3**2)*1.25}] 1e-12]
} -result {1 1 1}

# ---------------------------------------------------------------- bad input
test bad-resistance-0 {zero parallel resistance} -body {
    q_parallel 5e-9 5e-12 0
} -returnCodes error -result {resistance must be positive: 0}

test bad-q-2 {zero Q in the power} -body {
    minimum_power -100 2e-4 0 1 1 300
} -returnCodes error -result {q must be positive: 0}

test bad-q-3 {negative Q} -body {
    transfer 800 -25 0
} -returnCodes error -result {q must be positive: -25}

test bad-frequency-1 {zero frequency} -body {
    detuning 0 1e9
} -returnCodes error -result {frequency must be positive: 0}

test bad-frequency-2 {negative f0} -body {
    detuning_offset 100e3 -1e9
} -returnCodes error -result {f0 must be positive: -1e9}

test bad-offset-1 {zero offset} -body {
    detuning_offset 0 1e9
} -returnCodes error -result {offset must be positive: 0}

test bad-power-1 {zero power} -body {
    leeson 0 2e-4 25 1 1 300
} -returnCodes error -result {power must be positive: 0}

test bad-power-2 {negative power} -body {
    leeson -1e-6 2e-4 25 1 1 300
} -returnCodes error -result {power must be positive: -1e-6}

test bad-temperature-1 {zero kelvin} -body {
    leeson 1e-6 2e-4 25 1 1 0
} -returnCodes error -result {temperature must be positive: 0}

test bad-temperature-2 {Celsius by mistake} -body {
    minimum_power -100 2e-4 25 1 1 -40
} -returnCodes error -result {temperature must be positive: -40}

test bad-resistance-1 {zero series resistance} -body {
    series_to_parallel 0 5e-9 25
} -returnCodes error -result {resistance must be positive: 0}

test bad-resistance-2 {negative degeneration} -body {
    negative_resistance_bipolar -1 300e-6 300
} -returnCodes error -result {r_ee must not be negative: -1}

test bad-tap-1 {a tap just below 1/Q gives R_T below R_s} -body {
    tapped_resistance 1.25 25 0.0399
} -returnCodes error -match glob -result {ratio 0.0399 puts R_T = * outside 1.25 to 781.25}

test bad-tap-2 {a tap at 1/Q gives R_T equal to R_s} -body {
    tapped_resistance 1.25 25 0.04
} -returnCodes error -match glob -result {ratio 0.04 puts R_T = * outside*}

test bad-tap-3 {an untapped ratio of 1 is outside the open range} -body {
    tapped_resistance 1.25 25 1
} -returnCodes error -match glob -result {ratio 1 puts R_T = 781.25 outside 1.25 to 781.25}

test good-tap-1 {a tap just above 1/Q is inside} -body {
    expr {[tapped_resistance 1.25 25 0.0401] > 1.25}
} -result 1

test bad-number-1 {a value with a unit} -body {
    f0 5nH 5e-12
} -returnCodes error -result {inductance is not a number: 5nH}

test bad-number-2 {an empty argument} -body {
    transfer {} 25 0
} -returnCodes error -result {h0 is not a number: }

cleanupTests
