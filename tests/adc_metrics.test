# tcl/adc_metrics.tcl on generated records and the records in tests/cases.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl adc_metrics.tcl]
set cases [file join $here cases]

set pi [expr {acos(-1.0)}]
set fs 250e6
set size 4096
set cycles 401
set lsb 0.03125
set vrefn 0.35

# VALUES TOLERANCE: every value within tolerance, lists of equal length
proc within {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

# ---- generators ----

# Park-Miller minimal standard generator, Box-Muller pairs
proc gaussian_noise {count seed} {
    set state $seed
    set noise {}
    while {[llength $noise] < $count} {
        set state [expr {(16807 * $state) % 2147483647}]
        set u1 [expr {$state / 2147483647.0}]
        set state [expr {(16807 * $state) % 2147483647}]
        set u2 [expr {$state / 2147483647.0}]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        set angle [expr {2.0 * acos(-1.0) * $u2}]
        lappend noise [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $noise 0 $count-1
}

proc sine {count cycles amplitude offset phase} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * cos(2.0 * acos(-1.0) * $cycles * $n / $count + $phase)}]
    }
    return $samples
}

# Scale the draw to the stated power exactly, about its own mean: the power
# of an unscaled 4096-sample draw scatters by about 0.1 dB, the tolerance.
proc noisy_sine {amplitude power seed} {
    global size cycles
    set noise [gaussian_noise $size $seed]
    set mean [expr {[tcl::mathop::+ {*}$noise] / $size}]
    set noise [lmap v $noise {expr {$v - $mean}}]
    set square 0.0
    foreach v $noise {
        set square [expr {$square + $v * $v}]
    }
    set gain [expr {sqrt($power * $size / $square)}]
    lmap s [sine $size $cycles $amplitude 8.0 0.9] v $noise {expr {$s + $gain * $v}}
}

# truncating quantiser on inputs in LSB; code k for thresholds[k-1] <= x
proc quantise {x thresholds} {
    set code 0
    foreach t $thresholds {
        if {$x >= $t} {
            incr code
        }
    }
    return $code
}

proc ideal_thresholds {} {
    set thresholds {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend thresholds [expr {double($k)}]
    }
    return $thresholds
}

# ramp from 0.3 LSB to 16.3 LSB in volts, and its codes
proc ramp {thresholds step} {
    global lsb vrefn
    set vin {}
    set code {}
    set steps [expr {int(16.0 / $step)}]
    for {set j 0} {$j <= $steps} {incr j} {
        set x [expr {0.3 + $j * $step}]
        lappend vin [expr {$vrefn + $x * $lsb}]
        lappend code [quantise $x $thresholds]
    }
    list $vin $code
}

proc ideal_levels {} {
    global lsb vrefn
    lmap k [ideal_thresholds] {expr {$vrefn + $k * $lsb}}
}

proc write_record {channel kind vin code} {
    global fs
    puts $channel "record $kind [llength $vin] $fs"
    set n 0
    foreach v $vin c $code {
        puts $channel [format "%d %.12g %d" $n $v $c]
        incr n
    }
    puts $channel end
    close $channel
}

# ---- 1: sine with Gaussian noise ----

set noise_power 0.0025
set noisy [noisy_sine 6.0 $noise_power 20240611]
set expected_sndr [expr {10.0 * log10(6.0 * 6.0 / 2.0 / $noise_power)}]

test sine-1.1 {SNDR of a sine with noise of stated power, within 0.1 dB} -body {
    dict get [adc_metrics::sndr $noisy $fs [expr {$cycles * $fs / $size}]] sndr_db
} -match within -result [list $expected_sndr 0.1]

test sine-1.2 {ENOB follows SNDR} -body {
    set result [adc_metrics::sndr $noisy $fs [expr {$cycles * $fs / $size}]]
    expr {([dict get $result sndr_db] - 1.76) / 6.02 - [dict get $result enob]}
} -match within -result {0.0 1e-12}

test sine-1.3 {fitted frequency from a guess 0.37 bin high} -body {
    set fit [adc_metrics::sine_fit $noisy $fs [expr {($cycles + 0.37) * $fs / $size}]]
    expr {[dict get $fit frequency] * $size / $fs}
} -match within -result [list $cycles 1e-3]

test sine-1.4 {fitted frequency from a guess 0.45 bin low} -body {
    set fit [adc_metrics::sine_fit $noisy $fs [expr {($cycles - 0.45) * $fs / $size}]]
    expr {[dict get $fit frequency] * $size / $fs}
} -match within -result [list $cycles 1e-3]

test sine-1.5 {noiseless sine: amplitude, offset, frequency in bins, phase} -body {
    set clean [sine $size $cycles 6.0 8.0 -2.1]
    set fit [adc_metrics::sine_fit $clean $fs [expr {($cycles + 0.3) * $fs / $size}]]
    list [dict get $fit amplitude] [dict get $fit offset] \
        [expr {[dict get $fit frequency] * $size / $fs}] [dict get $fit phase]
} -match within -result [list [list 6.0 8.0 $cycles -2.1] 1e-9]

test sine-1.6 {noiseless sine: residual near zero} -body {
    set clean [sine $size $cycles 6.0 8.0 -2.1]
    dict get [adc_metrics::sine_fit $clean $fs [expr {($cycles - 0.2) * $fs / $size}]] residual_rms
} -match within -result {0.0 1e-9}

test sine-1.7 {no convergence within the iteration limit is an error} -setup {
    set saved $adc_metrics::max_iterations
    set adc_metrics::max_iterations 1
} -body {
    adc_metrics::sine_fit $noisy $fs [expr {($cycles + 0.37) * $fs / $size}]
} -cleanup {
    set adc_metrics::max_iterations $saved
} -returnCodes error -match glob -result {sine_fit: no convergence in 1 iterations*}

test sine-1.8 {guess above fs/2 is an error} -body {
    adc_metrics::sine_fit $noisy $fs 130e6
} -returnCodes error -match glob -result {sine_fit: frequency guess*outside*}

# ---- 2: ideally quantised -0.5 dBFS sine ----

set full_amplitude [expr {8.0 * 10.0 ** (-0.5 / 20.0)}]
set exact [sine $size $cycles $full_amplitude 8.0 0.5]
write_record [file tempfile quantised_path adc_metrics.rec] sine \
    [lmap x $exact {expr {$vrefn + $x * $lsb}}] \
    [lmap x $exact {quantise $x [ideal_thresholds]}]
set quantised [adc_metrics::read_record $quantised_path]
file delete $quantised_path

# signal power of the exact sine over the mean square of code + 0.5 less it
set square 0.0
foreach v [dict get $quantised vin] c [dict get $quantised code] {
    set difference [expr {$c + 0.5 - ($v - $vrefn) / $lsb}]
    set square [expr {$square + $difference * $difference}]
}
set quantised_sndr [expr {10.0 * log10($full_amplitude ** 2 / 2.0 / ($square / $size))}]

test quantised-2.1 {record read back whole} -body {
    list [dict get $quantised kind] [dict get $quantised n] [llength [dict get $quantised code]]
} -result [list sine $size $size]

test quantised-2.2 {record's own SNDR from exact and quantised samples, 25.5 to 26.1 dB} -body {
    expr {$quantised_sndr > 25.5 && $quantised_sndr < 26.1}
} -result 1

test quantised-2.3 {fitted SNDR agrees with the record's own within 0.1 dB} -body {
    dict get [adc_metrics::sndr [dict get $quantised code] $fs [expr {($cycles + 0.2) * $fs / $size}]] sndr_db
} -match within -result [list $quantised_sndr 0.1]

test quantised-2.4 {fitted SNDR in 25.5 to 26.1 dB, above the uniform-noise 25.34 dB} -body {
    set db [dict get [adc_metrics::sndr [dict get $quantised code] $fs [expr {$cycles * $fs / $size}]] sndr_db]
    expr {$db > 25.5 && $db < 26.1}
} -result 1

# ---- 3: ramp with one shifted edge ----

foreach {name shift} {3.1 0.4 3.2 -0.4} {
    test ramp-$name "edge 6 moved by $shift LSB is the worst edge" -body {
        set thresholds [ideal_thresholds]
        lset thresholds 5 [expr {6.0 + $shift}]
        lassign [ramp $thresholds [expr {1.0 / 64}]] vin code
        set worst [adc_metrics::worst_edge [adc_metrics::transition_levels $vin $code] [ideal_levels]]
        list [dict get $worst edge] [expr {[dict get $worst error] / $lsb}]
    } -match within -result [list [list 6 $shift] [expr {1.0 / 64}]]
}

test ramp-3.3 {other edges of the shifted ramp within the ramp step} -body {
    set thresholds [ideal_thresholds]
    lset thresholds 5 6.4
    lassign [ramp $thresholds [expr {1.0 / 64}]] vin code
    set errors [adc_metrics::edge_errors [adc_metrics::transition_levels $vin $code] [ideal_levels]]
    lmap e [lreplace $errors 5 5] {expr {$e / $lsb}}
} -match within -result [list [lrepeat 14 0.0] [expr {1.0 / 64}]]

test ramp-3.4 {code jumping 3 to 5 sets edges 4 and 5 at the same level} -body {
    adc_metrics::transition_levels {0.0 1.0 2.0 3.0 4.0 5.0 6.0} {0 1 2 3 5 6 7} 3
} -result {0.5 1.5 2.5 3.5 3.5 4.5 5.5}

test ramp-3.5 {first crossing: a bubble back below an edge does not move it} -body {
    adc_metrics::transition_levels {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0} {0 1 2 1 3 4 5 6} 2
} -result {0.5 1.5 3.5}

test ramp-3.6 {falling ramp is an error} -body {
    adc_metrics::transition_levels {0.0 1.0 0.5 3.0} {0 1 1 3} 2
} -returnCodes error -match glob -result {transition_levels: ramp not rising at sample 2*}

test ramp-3.7 {edge never crossed is an error} -body {
    adc_metrics::transition_levels {0.0 1.0 2.0 3.0} {0 1 2 2} 2
} -returnCodes error -match glob -result {transition_levels: edge 3 never crossed*}

test ramp-3.8 {edge crossed before the first sample is an error} -body {
    adc_metrics::transition_levels {0.0 1.0 2.0 3.0} {1 1 2 3} 2
} -returnCodes error -match glob -result {transition_levels: edge 1 crossed before the first sample*}

test ramp-3.9 {edges crossed before the first sample are named} -body {
    adc_metrics::transition_levels {0.0 1.0 2.0 3.0} {2 2 3 3} 2
} -returnCodes error -match glob -result {transition_levels: edges 1..2 crossed before the first sample*}

# ---- 4: worst edge and its sign ----

proc levels_with {errors} {
    set levels [ideal_levels]
    foreach {edge error} $errors {
        lset levels $edge-1 [expr {[lindex $levels $edge-1] + $error}]
    }
    return $levels
}

test worst-4.1 {0.1 at edge 3 and -0.25 at edge 11: edge 11, negative} -body {
    set worst [adc_metrics::worst_edge [levels_with {3 0.1 11 -0.25}] [ideal_levels]]
    list [dict get $worst edge] [dict get $worst error]
} -match within -result {{11 -0.25} 1e-12}

test worst-4.2 {0.25 at edge 3 and -0.1 at edge 11: edge 3, positive} -body {
    set worst [adc_metrics::worst_edge [levels_with {3 0.25 11 -0.1}] [ideal_levels]]
    list [dict get $worst edge] [dict get $worst error]
} -match within -result {{3 0.25} 1e-12}

test worst-4.3 {edge errors are levels less reference, in order} -body {
    adc_metrics::edge_errors {1.0 2.5 2.75} {1.0 2.0 3.0}
} -match within -result {{0.0 0.5 -0.25} 1e-12}

test worst-4.4 {lists of unequal length are an error} -body {
    adc_metrics::worst_edge {1.0 2.0} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {worst_edge: 2 levels against 3 references}

test worst-4.5 {empty lists are an error} -body {
    adc_metrics::edge_errors {} {}
} -returnCodes error -result {edge_errors: empty list of levels}

# ---- 5: record files ----

test record-5.1 {valid record with comments} -body {
    set record [adc_metrics::read_record [file join $cases metrics_valid.rec]]
    dict with record {list $kind $n $fs $vin $code}
} -result {sine 4 250000000.0 {0.6 0.79 0.6 0.41} {8 14 8 2}}

test record-5.2 {truncated record: fewer data lines and no end} -body {
    adc_metrics::read_record [file join $cases metrics_truncated.rec]
} -returnCodes error -match glob \
    -result {*metrics_truncated.rec line 5: record truncated: file ends after 4 of 6 data lines, no end}

test record-5.3 {truncated record: end after 3 of 6 data lines} -body {
    adc_metrics::read_record [file join $cases metrics_early_end.rec]
} -returnCodes error -match glob \
    -result {*metrics_early_end.rec line 5: record truncated: end after 3 of 6 data lines}

test record-5.4 {record without end} -body {
    adc_metrics::read_record [file join $cases metrics_no_end.rec]
} -returnCodes error -match glob -result {*metrics_no_end.rec line 4: record has no end line}

test record-5.5 {garbled line} -body {
    adc_metrics::read_record [file join $cases metrics_garbled.rec]
} -returnCodes error -match glob \
    -result {*metrics_garbled.rec line 5: garbled data line "2 0.41O 1": vin "0.41O" is not a number}

test record-5.6 {code outside 0..15} -body {
    adc_metrics::read_record [file join $cases metrics_code_range.rec]
} -returnCodes error -match glob -result {*metrics_code_range.rec line 3: code 16 outside 0..15}

test record-5.7 {index out of order} -body {
    adc_metrics::read_record [file join $cases metrics_order.rec]
} -returnCodes error -match glob -result {*metrics_order.rec line 4: index 3 out of order, expected 2}

test record-5.8 {data after end} -body {
    adc_metrics::read_record [file join $cases metrics_extra.rec]
} -returnCodes error -match glob -result {*metrics_extra.rec line 6: extra data after end: "3 0.440 2"}

test record-5.9 {more data lines than N} -body {
    adc_metrics::read_record [file join $cases metrics_too_many.rec]
} -returnCodes error -match glob -result {*metrics_too_many.rec line 4: more than 2 data lines*}

test record-5.10 {unknown record kind} -body {
    adc_metrics::read_record [file join $cases metrics_bad_kind.rec]
} -returnCodes error -match glob -result {*metrics_bad_kind.rec line 1: record kind "step" is neither sine nor ramp}

test record-5.11 {missing file} -body {
    adc_metrics::read_record [file join $cases metrics_absent.rec]
} -returnCodes error -match glob -result {*metrics_absent.rec: cannot open*}

# ---- 6: DNL and INL with one wide code ----

set wide [adc_metrics::read_record [file join $cases metrics_wide_code.rec]]
set wide_levels [adc_metrics::transition_levels [dict get $wide vin] [dict get $wide code]]
set wide_linearity [adc_metrics::dnl_inl $wide_levels $lsb [expr {$vrefn + $lsb}]]

test linearity-6.1 {DNL: code 9 is +0.5 LSB wide, every other code ideal} -body {
    dict get $wide_linearity dnl
} -match within -result {{0 0 0 0 0 0 0 0 0.5 0 0 0 0 0} 1e-9}

test linearity-6.2 {INL: +0.5 LSB from edge 10 up} -body {
    dict get $wide_linearity inl
} -match within -result {{0 0 0 0 0 0 0 0 0 0.5 0.5 0.5 0.5 0.5 0.5} 1e-9}

test linearity-6.3 {INL of each edge less the first is the running sum of DNL} -body {
    set inl [dict get $wide_linearity inl]
    set running 0.0
    lmap d [dict get $wide_linearity dnl] level [lrange $inl 1 end] {
        set running [expr {$running + $d}]
        expr {$level - [lindex $inl 0] - $running}
    }
} -match within -result [list [lrepeat 14 0.0] 1e-9]

test linearity-6.4 {narrow code: edge 10 moved down, code 9 at -0.25 LSB and code 10 at +0.25 LSB} -body {
    set levels [ideal_levels]
    lset levels 9 [expr {[lindex $levels 9] - 0.25 * $lsb}]
    lrange [dict get [adc_metrics::dnl_inl $levels $lsb [expr {$vrefn + $lsb}]] dnl] 7 10
} -match within -result {{0 -0.25 0.25 0} 1e-9}

cleanupTests
