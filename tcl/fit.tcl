# The model's parameters at one corner, fitted from block simulations of the converter.

package provide fit 1.0

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # levels of the track deck, the slice that decides near each, and its ramp slope
    variable track_levels {0.4 xd1 0.6 xs8 0.8 xd15}
    variable track_slope 50e6

    # taps whose slice threshold is searched; the others are interpolated
    variable offset_taps {1 8 15}

    # The latch holds q below this preamp output. The overdrive row resolves 4 mV times
    # the gain from VIN (about 28 mV) with hundreds of ps left in lat, so the floor sits
    # far below any input that reaches the latch; it moves no edge measurably.
    variable latch_res 1e-4
}

proc fit::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc fit::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "fit: cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---- simulation logs ----

# Figures printed as "name = value"; each must appear exactly once and parse.
proc fit::values {log names} {
    set result [dict create]
    set number 0
    foreach line [split [read_file $log] \n] {
        incr number
        foreach name $names {
            if {![regexp "^[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} continue
            if {![is_number $value]} {
                error "fit: $log line $number: $name is not a number: \"$line\""
            }
            if {[dict exists $result $name]} {
                error "fit: $log line $number: $name printed twice"
            }
            dict set result $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "fit: $log: no line \"$name = ...\" (the run failed or was cut short)"
        }
    }
    return $result
}

# Ladder taps printed as "tap K V", K = 1..15, each once.
proc fit::taps {log} {
    set taps [dict create]
    set number 0
    foreach line [split [read_file $log] \n] {
        incr number
        if {![string match "tap *" $line]} continue
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]
                || ![is_number [lindex $line 2]]} {
            error "fit: $log line $number: garbled tap line \"$line\""
        }
        lassign $line - k volts
        if {$k < 1 || $k > 15 || [dict exists $taps $k]} {
            error "fit: $log line $number: tap $k out of range or repeated"
        }
        dict set taps $k [expr {double($volts)}]
    }
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        if {![dict exists $taps $k]} {
            error "fit: $log: tap $k missing"
        }
        lappend result [dict get $taps $k]
    }
    return $result
}

# wrdata with one time column and a header of vector names.
proc fit::waveform {path} {
    set lines [split [string trim [read_file $path]] \n]
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "fit: $path: no header of vector names"
    }
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "fit: $path line $number: [llength $line] fields, [llength $names] expected"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                error "fit: $path line $number: \"$value\" is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {$number < 3} {
        error "fit: $path: no data"
    }
    return $columns
}

# ---- waveform measures ----

proc fit::crossings {time values level direction} {
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {($direction eq "rise" && $previous_v < $level && $v >= $level)
                || ($direction eq "fall" && $previous_v > $level && $v <= $level)} {
            lappend result [expr {$previous_t + ($level - $previous_v)
                / ($v - $previous_v) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

proc fit::value_at {time values at} {
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$t >= $at} {
            if {$t == $previous_t} {return $v}
            return [expr {$previous_v + ($v - $previous_v) * ($at - $previous_t)
                / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "fit: time $at lies beyond the waveform"
}

proc fit::first_after {times after what} {
    foreach t $times {
        if {$t > $after} {return $t}
    }
    error "fit: no $what after [format %.4g $after] s"
}

# Phase timing of conversion 4 and the lag at each level from the track deck's waveform.
# Conversion 2k is held at the level and conversion 2k + 1 ramps through it; the lag is
# the extra error of the ramp's held sample over the slope.
proc fit::track {path vdd} {
    variable track_levels
    variable track_slope
    set wave [waveform $path]
    foreach name {v(vins) v(clk) v(aze) v(lat) v(clkd) v(qd5)} {
        if {![dict exists $wave $name]} {
            error "fit: $path: no column $name"
        }
    }
    set time [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set clock [crossings $time [dict get $wave v(clk)] $half rise]
    set samples [crossings $time [dict get $wave v(aze)] $half fall]
    if {[llength $clock] < 7 || [llength $samples] < 7} {
        error "fit: $path: [llength $clock] clock edges and [llength $samples] sampling instants, 7 needed"
    }

    # sampling instant k follows clock edge k
    set instants {}
    foreach edge [lrange $clock 0 6] {
        lappend instants [first_after $samples $edge "sampling instant"]
    }

    set edge [lindex $clock 3]
    set sample [lindex $instants 3]
    set lat [first_after [crossings $time [dict get $wave v(lat)] $half rise] $sample "lat rise"]
    set clkd [first_after [crossings $time [dict get $wave v(clkd)] $half rise] $edge "clkd rise"]
    set q [first_after [crossings $time [dict get $wave v(qd5)] $half rise] $lat "q rise of slice 5"]
    set result [dict create \
        t_sample [expr {$sample - $edge}] \
        t_cmp [expr {$lat - $sample}] \
        t_decide [expr {$q - $lat}] \
        t_clkd [expr {$clkd - $edge}]]

    set k 1
    set lags {}
    foreach {level slice} $track_levels {
        set node v($slice.xp)
        if {![dict exists $wave $node]} {
            error "fit: $path: no column $node"
        }
        set errors {}
        foreach conversion [list $k [expr {$k + 1}]] {
            set at [lindex $instants $conversion]
            set source [value_at $time [dict get $wave v(vins)] $at]
            lappend errors [expr {$source - [value_at $time [dict get $wave $node] $at]}]
        }
        set lag [expr {([lindex $errors 1] - [lindex $errors 0]) / $track_slope}]
        if {$lag <= 0 || $lag > 2e-9} {
            error "fit: $path: lag [format %.3g $lag] s at $level V is not a settling lag"
        }
        lappend lags $level $lag
        incr k 2
    }
    dict set result track $lags
    return $result
}

# Threshold of each slice less its tap, linear between the searched taps.
proc fit::interpolate {points} {
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        foreach {k0 y0} [lrange $points 0 end-2] {k1 y1} [lrange $points 2 end] {
            if {$k1 eq ""} break
            if {$k >= $k0 && $k <= $k1} {
                lappend result [expr {$y0 + ($y1 - $y0) * ($k - $k0) / double($k1 - $k0)}]
                break
            }
        }
    }
    if {[llength $result] != 15} {
        error "fit: offsets known at taps [dict keys $points] do not span taps 1 to 15"
    }
    return $result
}

# DC gain from the gain at the start of lat, which the preamp reaches after t_cmp of
# first-order settling.
proc fit::gain_dc {gain tau t_cmp} {
    if {$tau <= 0 || $gain <= 0} {
        error "fit: preamp gain $gain and time constant $tau must be positive"
    }
    return [expr {$gain / (1.0 - exp(-$t_cmp / $tau))}]
}

proc fit::write_params {path params} {
    set channel [open $path w]
    puts $channel "# flash4_model parameters, written by tcl/fit.tcl from block simulations"
    foreach key {fclk vrefp vrefn} {
        puts $channel "$key [dict get $params $key]"
    }
    foreach volts [dict get $params tap] offset [dict get $params offset] k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        puts $channel [format "tap %d %.7g" $k $volts]
        puts $channel [format "offset %d %.6g" $k $offset]
    }
    foreach {level tau} [dict get $params track] {
        puts $channel [format "track %s %.5g" $level $tau]
    }
    foreach key {t_sample alpha gain_dc tau_pre t_cmp latch_res t_decide t_clkd} {
        puts $channel [format "%s %.6g" $key [dict get $params $key]]
    }
    close $channel
}

proc fit::read_params {path} {
    set params [dict create]
    foreach line [split [read_file $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        switch -- [lindex $line 0] {
            tap - offset - track {dict lappend params [lindex $line 0] {*}[lrange $line 1 end]}
            default {dict set params [lindex $line 0] [lindex $line 1]}
        }
    }
    return $params
}

# ---- simulations ----

# A deck of the project, with the corner's header and netlist ahead of its body.
proc fit::compose {deck target {substitutions {}}} {
    variable root
    global env
    set lines [split [read_file [file join $root $deck]] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    set body [string map $substitutions $body]
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
}

proc fit::spiceinit {folder} {
    variable root
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    puts $channel "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi $osdi/$model.osdi"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
}

# Runs the decks side by side, one ngspice thread each, all at once or at most JOBS at a
# time (in order), and fails if any fails.
proc fit::simulate {folder runs {jobs 0}} {
    set waiting {}
    foreach {name deck substitutions} $runs {
        compose $deck [file join $folder $name.sp] $substitutions
        lappend waiting $name
    }
    set channels {}
    set failed {}
    while {[llength $waiting] || [llength $channels]} {
        if {[llength $waiting] && ($jobs < 1 || [llength $channels] < $jobs)} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            lappend channels [list $name [open "|sh -c {cd '$folder' && ngspice -b $name.sp > $name.log 2>&1; echo \$?}" r]]
            continue
        }
        lassign [lindex $channels 0] name channel
        set channels [lrange $channels 1 end]
        set status [string trim [read $channel]]
        close $channel
        if {$status ne "0"} {
            lappend failed "$name (exit $status, see [file join $folder $name.log])"
        }
    }
    if {[llength $failed]} {
        error "fit: simulation failed: [join $failed {, }]"
    }
}

proc fit::run {folder {jobs 0}} {
    variable offset_taps
    variable latch_res
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_FCLK SIGNOFF_VREFP SIGNOFF_VREFN PDK_ROOT} {
        if {![info exists env($name)]} {
            error "fit: $name is not set (run from a signoff command bench)"
        }
    }
    file mkdir $folder
    spiceinit $folder

    set runs [list fit_ladder benches/fit/ladder.sp {} fit_track benches/fit/track.sp {} \
        fit_preamp benches/az_op.sp {}]
    foreach tap $offset_taps {
        lappend runs fit_offset$tap benches/offset.sp [list ".param tap = 8" ".param tap = $tap"]
    }
    simulate $folder $runs $jobs

    set params [dict create fclk $env(SIGNOFF_FCLK) vrefp $env(SIGNOFF_VREFP) \
        vrefn $env(SIGNOFF_VREFN) latch_res $latch_res]
    dict set params tap [taps [file join $folder fit_ladder.log]]
    set params [dict merge $params [track [file join $folder track.dat] $env(SIGNOFF_VDD)]]
    set preamp [values [file join $folder fit_preamp.log] {gain alpha settle_tau_ps}]
    set tau [expr {1e-12 * [dict get $preamp settle_tau_ps]}]
    dict set params alpha [dict get $preamp alpha]
    dict set params tau_pre $tau
    dict set params gain_dc [gain_dc [dict get $preamp gain] $tau [dict get $params t_cmp]]
    set points {}
    foreach tap $offset_taps {
        set residual [dict get [values [file join $folder fit_offset$tap.log] residual_mv] residual_mv]
        lappend points $tap [expr {1e-3 * $residual}]
    }
    dict set params offset [interpolate $points]
    write_params [file join $folder flash4.params] $params
    return $params
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/fit.tcl FOLDER"
        exit 2
    }
    if {[catch {fit::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
