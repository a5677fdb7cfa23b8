# Conversion records to code transition levels, DNL, INL and sine-fit SNDR.

package provide adc_metrics 1.0

namespace eval adc_metrics {
    namespace export read_record transition_levels edge_errors worst_edge \
        dnl_inl sine_fit sndr

    variable max_code 15
    variable max_iterations 50
    variable frequency_tolerance 1e-12
}

# ---- conversion record ----

proc adc_metrics::is_count {text} {
    regexp {^[0-9]+$} $text
}

proc adc_metrics::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc adc_metrics::read_record {path} {
    variable max_code
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set text [read $channel]
    close $channel

    set lineno 0
    set header 0
    set ended 0
    set count 0
    set vin {}
    set code {}
    foreach line [split [string trimright $text] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $lineno"
        set fields [regexp -all -inline {\S+} $line]

        # header
        if {!$header} {
            lassign $fields keyword kind size fs
            if {[llength $fields] != 4 || $keyword ne "record"} {
                error "$where: expected the header \"record KIND N FS\", found \"$line\""
            }
            if {$kind ni {sine ramp}} {
                error "$where: record kind \"$kind\" is neither sine nor ramp"
            }
            if {![is_count $size] || [scan $size %d] < 1} {
                error "$where: N \"$size\" is not a positive whole number"
            }
            if {![is_number $fs] || $fs <= 0} {
                error "$where: FS \"$fs\" is not a positive number"
            }
            set size [scan $size %d]
            set header 1
            continue
        }

        if {$ended} {
            error "$where: extra data after end: \"$line\""
        }
        if {$line eq "end"} {
            if {$count < $size} {
                error "$where: record truncated: end after $count of $size data lines"
            }
            set ended 1
            continue
        }
        if {$count == $size} {
            error "$where: more than $size data lines, or end missing: \"$line\""
        }

        # data line
        if {[llength $fields] != 3} {
            error "$where: garbled data line \"$line\": expected \"n vin code\""
        }
        lassign $fields index voltage value
        if {![is_count $index]} {
            error "$where: garbled data line \"$line\": index \"$index\" is not a whole number"
        }
        if {![is_number $voltage]} {
            error "$where: garbled data line \"$line\": vin \"$voltage\" is not a number"
        }
        if {![regexp {^[-+]?[0-9]+$} $value]} {
            error "$where: garbled data line \"$line\": code \"$value\" is not a whole number"
        }
        set index [scan $index %d]
        set value [scan $value %d]
        if {$index != $count} {
            error "$where: index $index out of order, expected $count"
        }
        if {$value < 0 || $value > $max_code} {
            error "$where: code $value outside 0..$max_code"
        }
        lappend vin [expr {double($voltage)}]
        lappend code $value
        incr count
    }

    # end of file
    if {!$header} {
        error "$path line $lineno: no record header before the end of the file"
    }
    if {$count < $size} {
        error "$path line $lineno: record truncated: file ends after $count of $size data lines, no end"
    }
    if {!$ended} {
        error "$path line $lineno: record has no end line"
    }
    dict create kind $kind n $size fs [expr {double($fs)}] vin $vin code $code
}

# ---- static linearity ----

# First crossing: T(k) lies midway between the first input that reads k or
# more and the input before it, so later bubbles back below k are ignored.
proc adc_metrics::transition_levels {vin code {bits 4}} {
    set count [llength $vin]
    if {$count != [llength $code]} {
        error "transition_levels: [llength $vin] inputs but [llength $code] codes"
    }
    if {$count < 2} {
        error "transition_levels: a ramp needs two or more samples, got $count"
    }
    set edges [expr {(1 << $bits) - 1}]

    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $vin $i] <= [lindex $vin $i-1]} {
            error "transition_levels: ramp not rising at sample $i\
                ([lindex $vin $i-1] then [lindex $vin $i])"
        }
    }

    set first [lindex $code 0]
    if {$first >= 1} {
        set crossed [expr {$first == 1 ? "edge 1" : "edges 1..[expr {min($first, $edges)}]"}]
        error "transition_levels: $crossed crossed before the first sample (first code $first)"
    }

    set levels {}
    set next 1
    for {set i 1} {$i < $count && $next <= $edges} {incr i} {
        set value [lindex $code $i]
        if {$value < $next} {
            continue
        }
        set level [expr {0.5 * ([lindex $vin $i-1] + [lindex $vin $i])}]
        while {$next <= $value && $next <= $edges} {
            lappend levels $level
            incr next
        }
    }
    if {$next <= $edges} {
        error "transition_levels: edge $next never crossed (highest code\
            [tcl::mathfunc::max {*}$code])"
    }
    return $levels
}

proc adc_metrics::check_pair {command levels reference} {
    if {[llength $levels] == 0 || [llength $reference] == 0} {
        error "$command: empty list of levels"
    }
    if {[llength $levels] != [llength $reference]} {
        error "$command: [llength $levels] levels against [llength $reference] references"
    }
}

proc adc_metrics::edge_errors {levels reference} {
    check_pair edge_errors $levels $reference
    lmap level $levels target $reference {expr {$level - $target}}
}

proc adc_metrics::worst_edge {levels reference} {
    check_pair worst_edge $levels $reference
    set edge 0
    set worst 0.0
    set k 0
    foreach level $levels target $reference {
        incr k
        set difference [expr {$level - $target}]
        if {$edge == 0 || abs($difference) > abs($worst)} {
            set edge $k
            set worst $difference
        }
    }
    dict create edge $edge error $worst
}

proc adc_metrics::dnl_inl {levels lsb first} {
    if {[llength $levels] < 2} {
        error "dnl_inl: two or more levels needed, got [llength $levels]"
    }
    if {!($lsb > 0)} {
        error "dnl_inl: LSB $lsb is not positive"
    }
    set dnl {}
    foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
        lappend dnl [expr {($upper - $lower) / $lsb - 1.0}]
    }
    set inl {}
    set k 0
    foreach level $levels {
        lappend inl [expr {($level - $first - $k * $lsb) / $lsb}]
        incr k
    }
    dict create dnl $dnl inl $inl
}

# ---- sine fit ----

# Gaussian elimination with partial pivoting on the equilibrated normal
# equations; the frequency column is larger than the others by about N times A.
proc adc_metrics::solve {matrix rhs} {
    set size [llength $rhs]
    set scale {}
    for {set i 0} {$i < $size} {incr i} {
        set diagonal [lindex $matrix $i $i]
        if {!($diagonal > 0)} {
            error "sine_fit: singular normal equations"
        }
        lappend scale [expr {1.0 / sqrt($diagonal)}]
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] * [lindex $scale $i] * [lindex $scale $j]}]
        }
        lset rhs $i [expr {[lindex $rhs $i] * [lindex $scale $i]}]
    }

    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-13} {
            error "sine_fit: singular normal equations"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set j $col} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $col $j]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor * [lindex $rhs $col]}]
        }
    }

    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $x $j]}]
        }
        lset x $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    lmap value $x factor $scale {expr {$value * $factor}}
}

# Least squares on cos, sin, 1 and, with four columns, the derivative in
# omega at the previous A and B; time t in samples from the record's middle.
proc adc_metrics::fit_step {samples omega middle {a {}} {b {}}} {
    set columns [expr {$a eq "" ? 3 : 4}]
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} cc cs c1 cd ss s1 sd dd d1
    lassign {0.0 0.0 0.0 0.0} yc ys y1 yd
    set n 0
    foreach y $samples {
        set t [expr {$n - $middle}]
        set c [expr {cos($omega * $t)}]
        set s [expr {sin($omega * $t)}]
        set cc [expr {$cc + $c * $c}]
        set cs [expr {$cs + $c * $s}]
        set c1 [expr {$c1 + $c}]
        set ss [expr {$ss + $s * $s}]
        set s1 [expr {$s1 + $s}]
        set yc [expr {$yc + $y * $c}]
        set ys [expr {$ys + $y * $s}]
        set y1 [expr {$y1 + $y}]
        if {$columns == 4} {
            set d [expr {$t * ($b * $c - $a * $s)}]
            set cd [expr {$cd + $c * $d}]
            set sd [expr {$sd + $s * $d}]
            set dd [expr {$dd + $d * $d}]
            set d1 [expr {$d1 + $d}]
            set yd [expr {$yd + $y * $d}]
        }
        incr n
    }
    set count [expr {double($n)}]
    if {$columns == 3} {
        set matrix [list [list $cc $cs $c1] [list $cs $ss $s1] [list $c1 $s1 $count]]
        set rhs [list $yc $ys $y1]
    } else {
        set matrix [list [list $cc $cs $c1 $cd] [list $cs $ss $s1 $sd] \
            [list $c1 $s1 $count $d1] [list $cd $sd $d1 $dd]]
        set rhs [list $yc $ys $y1 $yd]
    }
    solve $matrix $rhs
}

proc adc_metrics::sine_fit {samples fs fguess} {
    variable max_iterations
    variable frequency_tolerance
    set count [llength $samples]
    if {$count < 8} {
        error "sine_fit: eight or more samples needed, got $count"
    }
    if {!($fs > 0)} {
        error "sine_fit: sample rate $fs is not positive"
    }
    if {!($fguess > 0 && $fguess < 0.5 * $fs)} {
        error "sine_fit: frequency guess $fguess outside 0 .. fs/2 ([expr {0.5 * $fs}])"
    }
    set pi [expr {acos(-1.0)}]
    set middle [expr {0.5 * ($count - 1)}]
    set omega [expr {2.0 * $pi * $fguess / $fs}]
    set tolerance [expr {2.0 * $pi * $frequency_tolerance}]

    # three-parameter fit at the guess
    lassign [fit_step $samples $omega $middle] a b offset

    # four-parameter iterations
    set converged 0
    for {set iteration 1} {$iteration <= $max_iterations} {incr iteration} {
        lassign [fit_step $samples $omega $middle $a $b] a b offset step
        set omega [expr {$omega + $step}]
        if {!($omega > 0 && $omega < $pi)} {
            error "sine_fit: frequency left 0 .. fs/2 at iteration $iteration\
                ([expr {$omega * $fs / (2.0 * $pi)}] Hz from a guess of $fguess Hz)"
        }
        if {abs($step) < $tolerance} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "sine_fit: no convergence in $max_iterations iterations\
            (last frequency step [expr {abs($step) / (2.0 * $pi)}] of fs)"
    }

    # residual
    set sum 0.0
    set n 0
    foreach y $samples {
        set t [expr {$n - $middle}]
        set r [expr {$y - $a * cos($omega * $t) - $b * sin($omega * $t) - $offset}]
        set sum [expr {$sum + $r * $r}]
        incr n
    }

    # y = amplitude cos(omega n + phase) + offset, phase at n = 0
    set amplitude [expr {hypot($a, $b)}]
    set phase [expr {atan2(-$b, $a) - $omega * $middle}]
    set phase [expr {$phase - 2.0 * $pi * floor(($phase + $pi) / (2.0 * $pi))}]
    dict create amplitude $amplitude offset $offset \
        frequency [expr {$omega * $fs / (2.0 * $pi)}] phase $phase \
        residual_rms [expr {sqrt($sum / $count)}] iterations $iteration
}

proc adc_metrics::sndr {samples fs fguess} {
    set fit [sine_fit $samples $fs $fguess]
    set amplitude [dict get $fit amplitude]
    set noise [dict get $fit residual_rms]
    if {!($noise > 0)} {
        error "sndr: zero residual, SNDR unbounded"
    }
    set db [expr {20.0 * log10($amplitude / (sqrt(2.0) * $noise))}]
    dict merge [dict create sndr_db $db enob [expr {($db - 1.76) / 6.02}]] $fit
}
