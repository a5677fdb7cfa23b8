# Known-answer tests of the model's fit (tcl/fit.tcl).

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl fit.tcl]
set cases [file join $here cases]

# Synthetic track waveform: a first-order block with a known time constant at each
# level tracks the source while az is high and holds otherwise, restarting from a
# fixed plate level at each az rise, as the bottom plates restart from their taps.
# Edges sit at known times after each clock rise at 0.2 ns + (k - 1) 4 ns: sampling
# 2.5 ns, lat 3.4 ns, clkd 1.0 ns, and slice 5's q 0.25 ns after lat in conversion 4.
proc synthetic_track {path taus} {
    set period 4e-9
    set step 2e-12
    set slope 50e6
    set levels {0.6 0.4 0.4 0.6 0.6 0.8 0.8}
    set ramps {0 0 1 0 1 0 1}
    set starts {0.6 0.38 0.38 0.6 0.6 0.82 0.82}
    set channel [open $path w]
    puts $channel "time v(vins) v(clk) v(aze) v(lat) v(clkd) v(qd5) v(xd1.xp) v(xs8.xp) v(xd15.xp)"
    set plate 0.6
    set count [expr {int(7 * $period / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set k [expr {min(6, int($t / $period))}]
        set phase [expr {$t - 0.2e-9 - $k * $period}]
        set level [lindex $levels $k]
        set source [expr {[lindex $ramps $k] ? $level + $slope * ($phase - 2.5e-9) : $level}]
        set az [expr {$phase >= 1.0e-9 && $phase < 2.5e-9}]
        if {$az && $phase < 1.0e-9 + $step} {
            set plate [lindex $starts $k]
        }
        set tau [dict get $taus [expr {$level == 0.4 ? "0.4" : $level == 0.6 ? "0.6" : "0.8"}]]
        if {$az} {
            set plate [expr {$plate + ($source - $plate) * (1.0 - exp(-$step / $tau))}]
        }
        set clk [expr {$phase >= 0 && $phase < 2e-9 ? 1.2 : 0.0}]
        set aze [expr {$az ? 1.2 : 0.0}]
        set lat [expr {$phase >= 3.4e-9 || $phase < 0.6e-9 ? 1.2 : 0.0}]
        set clkd [expr {$phase >= 1.0e-9 && $phase < 2.6e-9 ? 1.2 : 0.0}]
        set q [expr {$k > 3 || ($k == 3 && $phase >= 3.65e-9) ? 1.2 : 0.0}]
        puts $channel [format "%.6e %.9f %.3f %.3f %.3f %.3f %.3f %.9f %.9f %.9f" \
            $t $source $clk $aze $lat $clkd $q $plate $plate $plate]
    }
    close $channel
}

set taus {0.4 150e-12 0.6 110e-12 0.8 90e-12}
set track_file [file join [tcltest::temporaryDirectory] track_synthetic.dat]
synthetic_track $track_file $taus

test fit-track-1 {lag of a first-order block read within 2% at each level} -body {
    set result [fit::track $track_file 1.2]
    set errors {}
    foreach {level lag} [dict get $result track] {
        lappend errors [format %.3f [expr {abs($lag / [dict get $taus $level] - 1.0)}]]
    }
    expr {[tcl::mathfunc::max {*}$errors] < 0.02}
} -result 1

test fit-track-2 {lags come in the order of the levels, not swapped} -body {
    set lags [dict get [fit::track $track_file 1.2] track]
    expr {[lindex $lags 1] > [lindex $lags 3] && [lindex $lags 3] > [lindex $lags 5]}
} -result 1

test fit-track-3 {phase timing read from known edges} -body {
    set result [fit::track $track_file 1.2]
    list [format %.2f [expr {1e9 * [dict get $result t_sample]}]] \
        [format %.2f [expr {1e9 * [dict get $result t_cmp]}]] \
        [format %.2f [expr {1e9 * [dict get $result t_clkd]}]] \
        [format %.2f [expr {1e9 * [dict get $result t_decide]}]]
} -result {2.50 0.90 1.00 0.25}

test fit-track-4 {a garbled waveform line fails} -body {
    set channel [open $track_file r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    lset lines 100 [string map {e- x-} [lindex $lines 100]]
    set garbled [file join [tcltest::temporaryDirectory] track_garbled.dat]
    set channel [open $garbled w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    fit::track $garbled 1.2
} -cleanup {
    file delete $garbled
} -returnCodes error -match glob -result {*line 101*is not a number*}

test fit-track-5 {a waveform without its header fails} -body {
    set headless [file join [tcltest::temporaryDirectory] track_headless.dat]
    set channel [open $headless w]
    puts $channel "0 0.6 0 0 0 0 0 0.6 0.6 0.6"
    close $channel
    fit::track $headless 1.2
} -cleanup {
    file delete $headless
} -returnCodes error -match glob -result {*no header*}

test fit-values-1 {figures read from a simulation log} -body {
    fit::values [file join $cases fit_preamp.log] {gain alpha settle_tau_ps}
} -result {gain 8.125 alpha 0.5401 settle_tau_ps 212.5}

test fit-values-2 {a garbled figure fails} -body {
    fit::values [file join $cases fit_preamp_garbled.log] {gain alpha settle_tau_ps}
} -returnCodes error -match glob -result {*line 5: alpha is not a number*}

test fit-values-3 {a log cut short fails} -body {
    fit::values [file join $cases fit_offset_cut.log] residual_mv
} -returnCodes error -match glob -result {*no line "residual_mv = ..."*}

test fit-taps-1 {ladder taps read in order} -body {
    set taps [fit::taps [file join $cases fit_ladder.log]]
    list [llength $taps] [lindex $taps 0] [lindex $taps 7] [lindex $taps 14]
} -result {15 0.382503 0.6 0.817496}

test fit-taps-2 {a missing tap fails} -body {
    fit::taps [file join $cases fit_ladder_missing.log]
} -returnCodes error -match glob -result {*tap 9 missing*}

test fit-interpolate-1 {offsets linear between taps 1, 8 and 15} -body {
    set offsets [fit::interpolate {1 -0.007 8 0.0 15 0.0035}]
    list [llength $offsets] [format %.4f [lindex $offsets 0]] [format %.4f [lindex $offsets 3]] \
        [format %.4f [lindex $offsets 7]] [format %.4f [lindex $offsets 9]] [format %.4f [lindex $offsets 14]]
} -result {15 -0.0070 -0.0040 0.0000 0.0010 0.0035}

test fit-gain-1 {DC gain from the gain at lat and the settling} -body {
    format %.3f [fit::gain_dc 7.0 200e-12 1.4e-9]
} -result [format %.3f [expr {7.0 / (1.0 - exp(-7.0))}]]

file delete $track_file
cleanupTests
