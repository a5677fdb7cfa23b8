# Tests of the kit's SOA message reader (tcl/soa.tcl) on log excerpts written here.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl soa.tcl]
set cases [file join $here cases]

test soa-1 {messages during the operating point are not counted} -body {
    set r [soa::read_log [file join $cases soa_clean.log]]
    list [dict size [dict get $r flagged]] [dict size [dict get $r noted]]
} -result {0 0}

test soa-2 {messages after it are, each device once, with its message farthest past its limit} -body {
    set r [soa::read_log [file join $cases soa_flagged.log]]
    set flagged [dict get $r flagged]
    list [lsort [dict keys $flagged]] [dict get $flagged xs8.xms] [dict get $flagged xboot.xmpp]
} -result {{xboot.xmni xboot.xmpp xs8.xms} {Vgb 1.98 1.6} {Vsb -3.2 3.0}}

test soa-3 {a thick-oxide junction under 3.0 V is noted, not counted} -body {
    set r [soa::read_log [file join $cases soa_flagged.log]]
    dict get $r noted
} -result {xboot.xmng1 2.04}

test soa-4 {the report prints the figure} -body {
    soa::report [file join $cases soa_flagged.log]
} -match glob -output {*devices_flagged = 3
hv_junctions_noted = 1
}

foreach {name case message} {
    5 no_op   {*no converged operating point*}
    6 cut     {*cut short*}
    7 garbled {*line 5: kit message not read*}
} {
    test soa-$name "a log that is $case fails" -body {
        soa::read_log [file join $cases soa_$case.log]
    } -returnCodes error -match glob -result $message
}

test soa-8 {a missing log fails} -body {
    soa::read_log [file join $cases soa_absent.log]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
