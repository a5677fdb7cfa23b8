# flow/reports.tcl on the report excerpts in tests/cases/flow_*.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow reports.tcl]
set cases [file join $here cases]

proc slacks_of {name} {
    flow_corner_slacks [file join $::cases $name] {slow fast}
}

# ---- route violations ----

test flow-route-1 {no violation left after three iterations} -body {
    flow_route_violations [file join $cases flow_route_clean.log]
} -result 0

test flow-route-2 {violations left: the last iteration's count, not the first} -body {
    flow_route_violations [file join $cases flow_route_left.log]
} -result 7

test flow-route-3 {a log cut off during an iteration fails} -body {
    flow_route_violations [file join $cases flow_route_unfinished.log]
} -returnCodes error -match glob \
    -result "*flow_route_unfinished.log: detailed routing did not complete (DRT-0198) after its last violation count"

test flow-route-4 {a missing log fails} -body {
    flow_route_violations [file join $cases flow_route_none.log]
} -returnCodes error -match glob \
    -result "*flow_route_none.log: missing, so no detailed-route violation count"

# ---- slack at each corner ----

test flow-slack-1 {setup: slow corner worse} -body {
    flow_worst_slack [slacks_of flow_slack_slow_worse.rpt] setup
} -result 0.1834

test flow-slack-2 {hold: slow corner worse} -body {
    flow_worst_slack [slacks_of flow_slack_slow_worse.rpt] hold
} -result 0.0412

test flow-slack-3 {setup: fast corner worse, and negative} -body {
    flow_worst_slack [slacks_of flow_slack_fast_worse.rpt] setup
} -result -0.0350

test flow-slack-4 {hold: fast corner worse, in the asynchronous group} -body {
    flow_worst_slack [slacks_of flow_slack_fast_worse.rpt] hold
} -result 0.1275

test flow-slack-5 {each corner keeps its own least slack over the groups} -body {
    slacks_of flow_slack_fast_worse.rpt
} -result {slow {setup 0.6120 hold 0.3100} fast {setup -0.0350 hold 0.1275}}

test flow-slack-6 {a slack that does not parse fails, naming file, line, group and corner} -body {
    slacks_of flow_slack_garbled.rpt
} -returnCodes error -match glob \
    -result "*flow_slack_garbled.rpt: line 17, slack '0.48x5' of group clk at fast setup is not a number"

test flow-slack-7 {a missing corner fails} -body {
    slacks_of flow_slack_no_fast.rpt
} -returnCodes error -match glob \
    -result "*flow_slack_no_fast.rpt: no setup slack at corner fast"

test flow-slack-8 {a missing report fails} -body {
    slacks_of flow_slack_none.rpt
} -returnCodes error -match glob \
    -result "*flow_slack_none.rpt: missing, so no slack at each corner"

# ---- figures of a work folder ----

set work [file join [temporaryDirectory] flow_work]
set base [file join ihp-sg13g2 flash4_enc base]

test flow-figures-1 {the three figures from a work folder's log and report} -setup {
    file mkdir [file join $work logs $base] [file join $work reports $base]
    file copy -force [file join $cases flow_route_left.log] [file join $work logs $base 5_2_route.log]
    file copy -force [file join $cases flow_slack_slow_worse.rpt] \
        [file join $work reports $base 6_corner_slack.rpt]
} -body {
    flow_figures $work
} -cleanup {
    file delete -force $work
} -result {route_violations 7 setup_slack_ns 0.1834 hold_slack_ns 0.0412}

test flow-figures-2 {a work folder without the corner report fails, naming it} -setup {
    file mkdir [file join $work logs $base]
    file copy -force [file join $cases flow_route_clean.log] [file join $work logs $base 5_2_route.log]
} -body {
    flow_figures $work
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result "*/6_corner_slack.rpt: missing, so no slack at each corner"

# Exit non-zero on a failure when run alone; under tests/all.tcl the counts decide.
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0 && [file normalize $argv0] eq [file join $here flow_reports.test]} {
    exit 1
}
