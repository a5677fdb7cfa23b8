# Tests of the agree_fine bench's windows and levels (tcl/agree_fine.tcl).

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl agree_fine.tcl]
set cases [file join $here cases]
set record [file join [tcltest::temporaryDirectory] agree_window_test.rec]

proc rounded {values} {
    lmap value $values {format %.8f $value}
}

# the case logs: edges 4 and 5, two warm-ups and five samples a window
proc windows {case} {
    agree_fine::read_windows [file join $::cases agree_window_$case.log] $::record {4 5} 2 5 250e6
}

test agree-fine-1 {a window log reads each edge midway between the samples where it changes} -body {
    set results [windows good]
    list [lmap result $results {dict get $result edge}] \
        [rounded [lmap result $results {dict get $result level}]] \
        [rounded [lmap result $results {dict get $result step}]]
} -cleanup {
    file delete $record
} -result {{4 5} {0.45776365 0.48950195} {0.00048830 0.00048830}}

foreach {name case message} {
    2 noedge   {*edge 5: above its window, the last sample reads 4 at 0.4897461 V}
    4 below    {*edge 4: below its window, the first sample reads 4 at 0.4565430 V}
    5 warmup   {*edge 5: warm-up conversion 8 reads 5 at 0.4875000 V, not 4}
    6 cut      {*line 11: garbled conversion line*}
    7 garbled  {*line 7: garbled conversion line*}
} {
    test agree-fine-$name "a window log that is $case fails" -body {
        windows $case
    } -cleanup {
        file delete $record
    } -returnCodes error -match glob -result $message
}

test agree-fine-3 {a code that alternates in a narrow band reads the band's middle, with half the band as its uncertainty} -body {
    set results [windows twoedges]
    list [rounded [lmap result $results {dict get $result level}]] \
        [rounded [lmap result $results {dict get $result band}]]
} -cleanup {
    file delete $record
} -result {{0.45727540 0.48950195} {0.00073240 0.00024415}}

test agree-fine-3b {a code that alternates over more samples than allowed fails} -setup {
    set saved $agree_fine::max_mixed
    set agree_fine::max_mixed 1
} -body {
    windows twoedges
} -cleanup {
    set agree_fine::max_mixed $saved
    file delete $record
} -returnCodes error -match glob -result {*edge 4: the code alternates over 2 samples, more than 1*}

test agree-fine-8 {every failing window of a log is named} -setup {
    set saved $agree_fine::max_mixed
    set agree_fine::max_mixed 1
} -body {
    windows both
} -cleanup {
    set agree_fine::max_mixed $saved
    file delete $record
} -returnCodes error -match glob -result {*edge 4: the code alternates over 2 samples*
*edge 5: above its window*}

test agree-fine-9 {a log whose conversions do not fill the windows fails} -body {
    agree_fine::read_windows [file join $cases agree_window_good.log] $record {4 5} 2 6 250e6
} -cleanup {
    file delete $record
} -returnCodes error -match glob -result {*14 conversions, but 2 windows of 2 warm-ups and 6 samples make 16}

test agree-fine-10 {a code of neither side of the edge fails} -body {
    agree_fine::edge_level {0.1 0.2 0.3 0.4} {3 3 5 5} 4
} -returnCodes error -match glob -result {edge 4: sample 2 reads 5 at 0.3000000 V;*only 3 and 4*}

test agree-fine-11 {a window that does not rise fails} -body {
    agree_fine::edge_level {0.1 0.2 0.2 0.4} {3 3 4 4} 4
} -returnCodes error -match glob -result {edge 4: window not rising at sample 2*}

test agree-fine-12 {the model's ramp levels; a code stepping back down fails} -body {
    set levels [agree_fine::ramp_levels {0.0 0.1 0.2 0.3 0.4} {0 1 2 2 3} 2]
    list [rounded $levels] [catch {agree_fine::ramp_levels {0.0 0.1 0.2 0.3 0.4} {0 1 2 1 3} 2} message] $message
} -match glob -result {{0.05000000 0.15000000 0.35000000} 1 {ramp: code 2 then 1 at sample 3 (0.3000000 V), not monotonic}}

test agree-fine-13 {the source holds, ramps and jumps at the cycles of its windows} -body {
    agree_fine::window_source {0.4 0.43} 0.001 2 3
} -result {* 2 windows, each 2 warm-up conversions and 3 samples
.param conversions = 10
Vvin vins 0 PWL(0 0.4000000
+ {0.2n + 4*tclk} 0.4000000
+ {0.2n + 7*tclk} 0.4030000
+ {0.2n + 7*tclk + 50p} 0.4300000
+ {0.2n + 9*tclk} 0.4300000
+ {0.2n + 12*tclk} 0.4330000)
}

cleanupTests
