# agree_fine bench: code transition levels of flash4 on transistors, each found in a fine
# window about its edge on agree's coarse ramp, against flash4_model's on its own fine ramp.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl adc_metrics.tcl]
source [file join $root tcl fit.tcl]
source [file join $root tcl model_run.tcl]
source [file join $root tcl ramp_record.tcl]

namespace eval agree_fine {
    # ramp steps a LSB in the windows and in the model's ramp
    variable steps 64

    # window samples each side of a coarse edge: 1/8 LSB, twice the coarse bracket's half
    variable half_width 8

    # samples over which a code may alternate about its edge before the window fails
    variable max_mixed 6

    # conversions held at a window's start level before its ramp; the taps carry a few
    # mV of the conversion before, and the jump into a window is up to a LSB
    variable warmup 3

    # window runs side by side; beside the coarse ramp the fit takes one fewer
    variable runs 3

    # the model's ramp, in LSB above VREFN, over agree's coarse ramp
    variable ramp_start 0.5
    variable ramp_stop 15.5
}

# ---- window source ----

# Each window holds START for WARMUP conversions, then ramps one STEP a clock period over
# its SAMPLES conversions; VIN jumps to the next start 50 ps after the next window's clk
# rise, 2.3 ns or more before its sampling instant. Cycles 0 and 1 are reset.
proc agree_fine::window_source {starts step warmup samples} {
    if {[llength $starts] == 0} {
        error "window_source: no windows"
    }
    if {$warmup < 1 || $samples < 2} {
        error "window_source: $warmup warm-up conversions and $samples samples a window;\
            one and two at least"
    }
    set length [expr {$warmup + $samples}]
    set points {}
    set cycle 2
    foreach start $starts {
        if {$cycle == 2} {
            lappend points [format "0 %.7f" $start]
        } else {
            lappend points [format "{0.2n + %d*tclk + 50p} %.7f" $cycle $start]
        }
        lappend points [format "{0.2n + %d*tclk} %.7f" [expr {$cycle + $warmup}] $start]
        lappend points [format "{0.2n + %d*tclk} %.7f" [expr {$cycle + $length}] \
            [expr {$start + $samples * $step}]]
        incr cycle $length
    }
    set text "* [llength $starts] windows, each $warmup warm-up conversions and $samples samples\n"
    append text ".param conversions = [expr {[llength $starts] * $length}]\n"
    append text "Vvin vins 0 PWL([join $points "\n+ "])\n"
    return $text
}

# ---- levels ----

proc agree_fine::largest_step {vin} {
    set largest 0.0
    foreach lower [lrange $vin 0 end-1] upper [lrange $vin 1 end] {
        set largest [expr {max($largest, $upper - $lower)}]
    }
    return $largest
}

# Edge EDGE's level in its window, as a dict of level and band: the codes go from EDGE - 1
# to EDGE, and the level lies midway between the last sample below the change and the
# first above it.
proc agree_fine::edge_level {vin code edge} {
    set count [llength $vin]
    if {$count != [llength $code]} {
        error "edge $edge: $count inputs but [llength $code] codes"
    }
    if {$count < 2} {
        error "edge $edge: $count samples in its window, two or more needed"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $vin $i] <= [lindex $vin $i-1]} {
            error [format "edge %d: window not rising at sample %d (%.7f then %.7f V)" \
                $edge $i [lindex $vin $i-1] [lindex $vin $i]]
        }
    }
    set below [expr {$edge - 1}]
    set first_up -1
    set last_down -1
    for {set i 0} {$i < $count} {incr i} {
        set value [lindex $code $i]
        if {$value != $below && $value != $edge} {
            error "edge $edge: sample $i reads $value at [format %.7f [lindex $vin $i]] V;\
                only $below and $edge belong in its window (codes $code)"
        }
        if {$value == $edge && $first_up < 0} {
            set first_up $i
        }
        if {$value == $below} {
            set last_down $i
        }
    }
    if {[lindex $code 0] == $edge} {
        error "edge $edge: below its window, the first sample reads $edge at [format %.7f [lindex $vin 0]] V"
    }
    if {[lindex $code end] == $below} {
        error "edge $edge: above its window, the last sample reads $below at [format %.7f [lindex $vin end]] V"
    }

    # A comparator that carries its last decision can alternate in a narrow band about
    # its threshold; the level is then the middle of the band, read between the last
    # sample below it and the first above it, and half the band is its uncertainty.
    variable max_mixed
    set mixed [expr {$last_down - $first_up + 1}]
    if {$mixed > $max_mixed} {
        error "edge $edge: the code alternates over $mixed samples, more than $max_mixed (codes $code)"
    }
    set low [lindex $vin [expr {$first_up - 1}]]
    set high [lindex $vin [expr {max($first_up, $last_down + 1)}]]
    dict create level [expr {0.5 * ($low + $high)}] band [expr {0.5 * ($high - $low)}]
}

# A window run's log to one result a window, in order: edge, level, band and largest step.
# Every conversion after reset is in the log, each window's warm-ups first; a warm-up
# must read EDGE - 1 like the window's first sample. Every failing window is named.
proc agree_fine::read_windows {log record edges warmup samples fs} {
    ramp_record::convert $log $record $fs
    set data [adc_metrics::read_record $record]
    set length [expr {$warmup + $samples}]
    set expected [expr {[llength $edges] * $length}]
    if {[dict get $data n] != $expected} {
        error "$log: [dict get $data n] conversions, but [llength $edges] windows of\
            $warmup warm-ups and $samples samples make $expected"
    }
    set results {}
    set problems {}
    set first 0
    foreach edge $edges {
        set vin [lrange [dict get $data vin] $first [expr {$first + $length - 1}]]
        set code [lrange [dict get $data code] $first [expr {$first + $length - 1}]]
        set failed 0
        for {set i 0} {$i < $warmup} {incr i} {
            if {[lindex $code $i] != $edge - 1} {
                lappend problems "$log: edge $edge: warm-up conversion [expr {$first + $i}] reads\
                    [lindex $code $i] at [format %.7f [lindex $vin $i]] V, not [expr {$edge - 1}]"
                set failed 1
                break
            }
        }
        set vin [lrange $vin $warmup end]
        set code [lrange $code $warmup end]
        if {!$failed && [catch {edge_level $vin $code $edge} reading]} {
            lappend problems "$log: $reading"
        } elseif {!$failed} {
            lappend results [dict create edge $edge level [dict get $reading level] \
                band [dict get $reading band] step [largest_step $vin]]
        }
        incr first $length
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $results
}

# The model's levels on a ramp through every code, which must never step back down.
proc agree_fine::ramp_levels {vin code {bits 4}} {
    for {set i 1} {$i < [llength $code]} {incr i} {
        if {[lindex $code $i] < [lindex $code $i-1]} {
            error [format "ramp: code %d then %d at sample %d (%.7f V), not monotonic" \
                [lindex $code $i-1] [lindex $code $i] $i [lindex $vin $i]]
        }
    }
    adc_metrics::transition_levels $vin $code $bits
}

# ---- the bench ----

proc agree_fine::run {folder} {
    variable steps
    variable half_width
    variable warmup
    variable runs
    variable ramp_start
    variable ramp_stop
    global env
    set fs $env(SIGNOFF_FCLK)
    set vrefn $env(SIGNOFF_VREFN)
    set lsb [expr {($env(SIGNOFF_VREFP) - $vrefn) / 16.0}]
    set step [expr {$lsb / $steps}]
    set samples [expr {2 * $half_width + 1}]

    # pass 1: agree's coarse ramp, the fit beside it, then the model's fine ramp
    file mkdir $folder
    fit::spiceinit $folder
    fit::compose benches/agree_ramp.sp [file join $folder agree_ramp.sp]
    set ramp [open "|sh -c {cd '$folder' && ngspice -b agree_ramp.sp > agree_ramp.log 2>&1; echo \$?}" r]
    set failed [catch {
        fit::run [file join $folder fit] [expr {$runs - 1}]
        set image [model_run::compile $folder]
        set record [file join $folder model.rec]
        set count [expr {round(($ramp_stop - $ramp_start) * $steps) + 1}]
        model_run::run $image [list [list [file join $folder fit flash4.params] $record \
            [list kind ramp n $count vstart [expr {$vrefn + $ramp_start * $lsb}] \
            vstop [expr {$vrefn + $ramp_stop * $lsb}]]]]
        set modelled [adc_metrics::read_record $record]
    } message]
    set status [string trim [read $ramp]]
    close $ramp
    if {$failed} {
        error $message
    }
    if {$status ne "0"} {
        error "agree_fine: the coarse ramp failed (exit $status, see [file join $folder agree_ramp.log])"
    }
    set coarse_record [file join $folder coarse.rec]
    ramp_record::convert [file join $folder agree_ramp.log] $coarse_record $fs
    set coarse [adc_metrics::read_record $coarse_record]
    set coarse_levels [adc_metrics::transition_levels [dict get $coarse vin] [dict get $coarse code]]
    set model_levels [ramp_levels [dict get $modelled vin] [dict get $modelled code]]
    set largest [largest_step [dict get $modelled vin]]

    # pass 2: a window about each coarse edge, consecutive edges in each run; the first
    # sample sits 0.6 step above its start (the sampling instant is 0.6 period after clk)
    set size [expr {int(ceil(15.0 / $runs))}]
    set groups {}
    set index 0
    for {set first 1} {$first <= 15} {incr first $size} {
        set edges {}
        set starts {}
        for {set edge $first} {$edge < $first + $size && $edge <= 15} {incr edge} {
            lappend edges $edge
            lappend starts [expr {[lindex $coarse_levels $edge-1] - ($half_width + 0.5) * $step}]
        }
        set run [file join $folder window[incr index]]
        file mkdir $run
        fit::spiceinit $run
        set channel [open [file join $run agree_window.inc] w]
        puts -nonewline $channel [window_source $starts $step $warmup $samples]
        close $channel
        fit::compose benches/agree_window.sp [file join $run agree_window.sp]
        lappend groups $run $edges \
            [open "|sh -c {cd '$run' && ngspice -b agree_window.sp > agree_window.log 2>&1; echo \$?}" r]
    }
    set problems {}
    set windows {}
    foreach {run edges channel} $groups {
        set status [string trim [read $channel]]
        close $channel
        set log [file join $run agree_window.log]
        if {$status ne "0"} {
            lappend problems "edges [join $edges ,]: the window run failed (exit $status, see $log)"
        } elseif {[catch {read_windows $log [file join $run windows.rec] $edges $warmup $samples $fs} result]} {
            lappend problems {*}[split $result \n]
        } else {
            lappend windows {*}$result
        }
    }

    # the windows read, then any that failed, and no figure unless all 15 were read
    set levels {}
    set widest 0
    foreach window $windows {
        set edge [dict get $window edge]
        set level [dict get $window level]
        set band [dict get $window band]
        set widest [expr {max($widest, $band)}]
        set coarse_level [lindex $coarse_levels $edge-1]
        set model_level [lindex $model_levels $edge-1]
        puts [format "agree_fine: edge %2d transistors %.7f V +/- %.4f LSB (coarse %.5f V, %+.4f LSB) model %.7f V difference %+.4f LSB" \
            $edge $level [expr {$band / $lsb}] $coarse_level [expr {($level - $coarse_level) / $lsb}] $model_level \
            [expr {($model_level - $level) / $lsb}]]
        lappend levels $level
        set largest [expr {max($largest, [dict get $window step])}]
    }
    if {[llength $problems] || [llength $levels] != 15} {
        error "agree_fine: [join $problems "\nagree_fine: "]"
    }
    set worst [adc_metrics::worst_edge $model_levels $levels]
    puts [format "max_edge_err_fine_lsb = %.4f" [expr {abs([dict get $worst error]) / $lsb}]]
    puts [format "worst_edge_fine = %d" [dict get $worst edge]]
    puts [format "ramp_step_fine_lsb = %.4f" [expr {$largest / $lsb}]]
    puts [format "edge_band_fine_lsb = %.4f" [expr {$widest / $lsb}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agree_fine::run $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
