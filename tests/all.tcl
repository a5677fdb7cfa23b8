# Every tests/*.test file, each in its own tclsh, then one line of counts.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tcltest_[pid]]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch {*}$argv

# cleanupTests clears the totals that runAllTests gathered: copy them on its way in
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
trace add execution tcltest::cleanupTests enter \
    [list apply {args {array set ::totals [array get ::tcltest::numTests]}}]

set file_errors [tcltest::runAllTests]
file delete -force $scratch

set counts "tcltest: $totals(Passed) passed, $totals(Failed) failed"
if {$totals(Skipped) > 0} {
    append counts ", $totals(Skipped) skipped (counted as not passed)"
}
if {$file_errors && $totals(Failed) == 0} {
    append counts ", test files with errors (listed above)"
}
if {$totals(Passed) + $totals(Failed) == 0} {
    append counts ", no test ran"
}
puts $counts
exit [expr {$file_errors || $totals(Failed) > 0 || $totals(Skipped) > 0
    || $totals(Passed) == 0}]
