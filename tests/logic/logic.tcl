# logic: the encoder's self-checking bench and reset test in Icarus Verilog.

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc tail_of {path} {
    if {[catch {open $path r} channel]} { return "" }
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    return [join [lrange $lines end-19 end] "\n"]
}

# run a tool with its output into a log; a non-zero exit fails the run
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        puts stderr [tail_of $log]
        fail "[file tail [lindex $args 0]] failed ($message), log $log"
    }
}

# the one line `name = N` of a log
proc figure {log name} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^${name}\\s*=" $line]} { lappend found $line }
    }
    if {[llength $found] == 0} { fail "no '$name' line in $log" }
    if {[llength $found] > 1} { fail "[llength $found] '$name' lines in $log" }
    if {![regexp "^${name} = (\[0-9\]+)\$" [lindex $found 0] -> value]} {
        fail "garbled line '[lindex $found 0]' in $log"
    }
    return [scan $value %d]
}

# Project root and work folder
set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[llength $argv] > 1} { fail "usage: tclsh tests/logic/logic.tcl \[WORKDIR\]" }
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
cd $root
foreach path {rtl/flash4_enc.sv model/flash4_model.sv model/default.params tests/logic/enc_tb.sv tests/logic/reset_tb.sv} {
    if {![file isfile $path]} { fail "missing $path under $root" }
}
file mkdir $work

# Icarus Verilog 13: the benches are written for it and run with it
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
}
if {[catch {exec iverilog -V 2>@1} version] || ![regexp {Icarus Verilog version ([0-9]+)\.} $version -> major]} {
    fail "iverilog -V gave no version"
}
if {$major < 13} { fail "[auto_execok iverilog] is Icarus Verilog $major; 13 or later needed" }

# Compile
run [file join $work enc_tb.compile.log] iverilog -g2012 -s enc_tb -o [file join $work enc_tb.vvp] \
    tests/logic/enc_tb.sv rtl/flash4_enc.sv model/flash4_model.sv
run [file join $work reset_tb.compile.log] iverilog -g2012 -s reset_tb -o [file join $work reset_tb.vvp] \
    tests/logic/reset_tb.sv rtl/flash4_enc.sv

# Run
set enc_log [file join $work enc_tb.log]
set reset_log [file join $work reset_tb.log]
run $enc_log vvp -n [file join $work enc_tb.vvp] +params=[file join $root model default.params]
run $reset_log vvp -n [file join $work reset_tb.vvp]

# Results
set failures [figure $enc_log failures]
set checks [figure $enc_log checks]
set unknowns [figure $reset_log reset_unknowns]
set reset_checks [figure $reset_log reset_checks]
set reset_wrong [figure $reset_log reset_wrong]
if {$checks == 0} { fail "enc_tb made no checks" }
if {$reset_checks == 0} { fail "reset_tb made no checks" }

puts "failures = $failures"
puts "checks = $checks"
puts "reset_unknowns = $unknowns"
puts "reset_checks = $reset_checks"
puts "reset_wrong = $reset_wrong"

# No row judges d off 0 in reset or still 0 after it, so that fails the run.
if {$reset_wrong > 0} { fail "reset_tb: d off its reset value in reset or stuck after release ($reset_wrong), log $reset_log" }
