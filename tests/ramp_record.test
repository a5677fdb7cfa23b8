# Tests of the agree_ramp log reader (tcl/ramp_record.tcl).

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl ramp_record.tcl]
source [file join $here .. tcl adc_metrics.tcl]
set cases [file join $here cases]
set record [file join [tcltest::temporaryDirectory] ramp_test.rec]

test ramp-1 {a clean log becomes a record that reads back} -body {
    ramp_record::convert [file join $cases ramp_good.log] $record 250e6
    set data [adc_metrics::read_record $record]
    list [dict get $data n] [dict get $data code] [lindex [dict get $data vin] 1]
} -cleanup {
    file delete $record
} -result {3 {0 0 1} 0.3702063}

foreach {name case message} {
    2 garbled  {*line 3: garbled conversion line*}
    3 notmeas  {*line 3: conversion 1 not measured*}
    4 badcount {*4*3*}
    5 err      {*ngspice error*out of interval*}
    6 missing  {*conversion*}
} {
    test ramp-$name "a log that is $case fails" -body {
        ramp_record::convert [file join $cases ramp_$case.log] $record 250e6
    } -cleanup {
        file delete $record
    } -returnCodes error -match glob -result $message
}

cleanupTests
