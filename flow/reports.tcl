# Figures of an ORFS run of flash4_enc, read from its logs and reports

# OpenROAD's timer reports by scene, and its report_worst_slack takes none, so
# the final report's hook writes each corner's worst slack of every path group.
proc flow_corner_hook {} {
    return {
set file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $file w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $file a]
        puts $channel "== $corner $check"
        close $channel
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $file
    }
}
}
}

proc flow_read {file what} {
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: missing, so no $what"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# violations left after the last detailed-route iteration
proc flow_route_violations {log} {
    set text [flow_read $log "detailed-route violation count"]
    set count ""
    set complete 0
    foreach line [split $text \n] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S*)} $line -> value]} {
            set count [string trimright $value .]
            set complete 0
            if {![string is integer -strict $count]} {
                error "$log: violation count '$value' is not a number"
            }
        } elseif {[string match {*\[INFO DRT-0198\] Complete detail routing*} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "$log: no detailed-route violation count (DRT-0199)"
    }
    if {!$complete} {
        error "$log: detailed routing did not complete (DRT-0198) after its last violation count"
    }
    return $count
}

# {corner {setup SLACK hold SLACK}}: the least slack over the path groups
proc flow_corner_slacks {report corners} {
    set text [flow_read $report "slack at each corner"]
    set slacks [dict create]
    set section ""
    set state none
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^== (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            set state header
            continue
        }
        if {$state eq "header" && [regexp {^Group\s+Slack$} $line]} {
            set state rule
        } elseif {$state eq "rule" && [regexp {^-+$} $line]} {
            set state rows
        } elseif {$state eq "rows" && [regexp {^(\S+)\s+(\S+)$} $line -> group value]} {
            if {![string is double -strict $value]} {
                error "$report: line $number, slack '$value' of group $group at [join $section { }] is not a number"
            }
            if {![dict exists $slacks {*}$section] || $value < [dict get $slacks {*}$section]} {
                dict set slacks {*}$section $value
            }
        } else {
            error "$report: line $number not understood: '$line'"
        }
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "$report: no $check slack at corner $corner"
            }
        }
    }
    return $slacks
}

# least slack of a check over the corners
proc flow_worst_slack {slacks check} {
    set worst ""
    dict for {corner figures} $slacks {
        set value [dict get $figures $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

proc flow_figures {work {corners {slow fast}}} {
    set base [file join ihp-sg13g2 flash4_enc base]
    set violations [flow_route_violations [file join $work logs $base 5_2_route.log]]
    set slacks [flow_corner_slacks [file join $work reports $base 6_corner_slack.rpt] $corners]
    return [dict create \
        route_violations $violations \
        setup_slack_ns [flow_worst_slack $slacks setup] \
        hold_slack_ns [flow_worst_slack $slacks hold]]
}
