# Runs flash4_model in Icarus on a parameter file and returns its conversion record.

package provide model_run 1.0

namespace eval model_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {model/flash4_model.sv model/flash4_model_tb.sv rtl/flash4_enc.sv}
}

proc model_run::compile {folder} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder flash4_model.vvp]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $image
}

# Model runs side by side, one vvp each; a job is {params record options}, where the
# options are the testbench's plusargs without the plus sign.
proc model_run::run {image jobs} {
    set channels {}
    foreach job $jobs {
        lassign $job params record options
        set arguments [list +params=$params +record=$record]
        foreach {name value} $options {
            lappend arguments +$name=$value
        }
        file delete $record
        lappend channels $params $record [open |[list vvp -n $image {*}$arguments 2>@1] r]
    }
    set failed {}
    foreach {params record channel} $channels {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            lappend failed "$params: [string trim $output] $message"
        } elseif {![file exists $record]} {
            lappend failed "$params: no record written"
        }
    }
    if {[llength $failed]} {
        error "model: vvp failed on [join $failed {; }]"
    }
}

# The fitted parameters with each threshold moved by a normal draw of the given sigma
# (Box-Muller on Tcl's seeded generator, so each seed gives the same draws).
proc model_run::with_offsets {base target seed sigma} {
    set channel [open $base r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    expr {srand($seed)}
    set draws {}
    while {[llength $draws] < 15} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend draws [expr {$sigma * $radius * cos(2.0 * acos(-1) * $u2)}]
        lappend draws [expr {$sigma * $radius * sin(2.0 * acos(-1) * $u2)}]
    }
    set channel [open $target w]
    puts $channel "# [file tail $base] with normal threshold offsets, sigma $sigma V, seed $seed"
    set found 0
    foreach line $lines {
        if {[lindex $line 0] eq "offset"} {
            lassign $line - k volts
            set line [format "offset %d %.6g" $k [expr {$volts + [lindex $draws [expr {$k - 1}]]}]]
            incr found
        }
        puts $channel $line
    }
    close $channel
    if {$found != 15} {
        error "model: $base holds $found offset lines, 15 expected"
    }
    return [lrange $draws 0 14]
}
