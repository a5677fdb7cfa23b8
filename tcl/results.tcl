# The datasheet's plot inputs, gathered from the runs of make agree-tt, make sndr-sweep and
# make offset, each marked with the run that made it.

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build budget]
set corners {tt ss_cold ff_hot}

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: missing (run its make target first)"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/results.tcl OUTPUT_FOLDER"
    exit 2
}
set out [lindex $argv 0]
file mkdir $out
# the commit that each run started from, written beside its folder by its make target
proc commit_of {run} {
    set text [string trim [slurp $run.commit]]
    if {![regexp {^[0-9a-f]{7,}( with uncommitted changes)?$} $text]} {
        fail "$run.commit: \"$text\" names no commit"
    }
    return $text
}

# transfer curves and phases: the agree bench at tt
set agree [file join $runs agree_tt spec agree tt]
set origin "make agree-tt (signoff sim signoff/flash.toml agree --corner tt) at [commit_of [file join $runs agree_tt]]"
spill [file join $out transfer_transistors.rec] \
    "# run: $origin, flash4 on the schematic\n[slurp [file join $agree transistors.rec]]"
spill [file join $out transfer_model.rec] \
    "# run: $origin, flash4_model with the fit's parameters\n[slurp [file join $agree model.rec]]"

set lines [split [string trim [slurp [file join $agree fit track.dat]]] \n]
set names [lindex $lines 0]
set wanted {time v(clk) v(az) v(aze) v(cmp) v(lat) v(clkd)}
set columns {}
foreach name $wanted {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        fail "[file join $agree fit track.dat]: no column $name"
    }
    lappend columns $index
}
set phases "# run: $origin, the fit's track deck, the converter's column on the schematic\n$wanted\n"
foreach line [lrange $lines 1 end] {
    if {[lindex $line 0] > 8.2e-9} break
    set row {}
    foreach index $columns {
        lappend row [lindex $line $index]
    }
    append phases "$row\n"
}
spill [file join $out phases.dat] $phases

# SNDR against input frequency
set commits {}
foreach corner $corners {
    lappend commits [commit_of [file join $runs sndr_sweep_$corner]]
}
set csv "# run: make sndr-sweep (signoff sim signoff/flash.toml sndr_sweep) at [join [lsort -unique $commits] {, }], flash4_model with each corner's fit, worst of five offset seeds\ncorner,fin_hz,sndr_db\n"
foreach corner $corners {
    set log [file join $runs sndr_sweep_$corner spec sndr_sweep $corner command.log]
    set points 0
    foreach line [split [slurp $log] \n] {
        if {[lindex $line 0] ne "sweep:"} continue
        lassign $line - name fin sndr
        if {$name ne $corner || ![string is double -strict $fin] || ![string is double -strict $sndr]} {
            fail "$log: garbled line \"$line\""
        }
        append csv "$corner,$fin,$sndr\n"
        incr points
    }
    if {$points == 0} {
        fail "$log: no sweep lines"
    }
}
spill [file join $out sndr_sweep.csv] $csv

# residual offset over the 30 seeds
foreach corner $corners {
    set text "# run: make offset (signoff sim signoff/flash.toml offset --corner $corner --samples 30) at [commit_of [file join $runs offset_$corner]], slice on the schematic\n"
    set found 0
    foreach log [lsort -dictionary [glob -nocomplain [file join $runs offset_$corner spec offset ${corner}_sample_* run.log]]] {
        regexp {_sample_([0-9]+)$} [file dirname $log] -> seed
        set value ""
        foreach line [split [slurp $log] \n] {
            if {[regexp {^residual_mv\s*=\s*(\S+)$} $line -> value]} break
        }
        if {![string is double -strict $value]} {
            fail "$log: no residual_mv"
        }
        append text "$seed $value\n"
        incr found
    }
    if {$found != 30} {
        fail "offset at $corner: $found samples, 30 expected"
    }
    spill [file join $out offset_$corner.txt] $text
}
puts "results: plot inputs written to $out"
