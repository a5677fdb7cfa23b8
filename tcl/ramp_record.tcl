# The agree_ramp bench's ngspice log to a conversion record of kind ramp.

namespace eval ramp_record {
    variable max_code 15
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ramp_record::convert {log record fs} {
    variable max_code
    variable number
    if {![regexp $number $fs] || $fs <= 0} {
        error "FS \"$fs\" is not a positive number"
    }
    if {[catch {open $log r} channel]} {
        error "$log: cannot open: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set total ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set where "$log line $lineno"
        if {[regexp -nocase {^\s*(error|fatal)\y|error:|simulation\(s\) aborted|timestep too small|no such command} $line]} {
            error "$where: ngspice error: \"[string trim $line]\""
        }

        # count line
        if {[regexp {^\s*ramp_conversions\y} $line]} {
            if {$total ne ""} {
                error "$where: ramp_conversions repeated"
            }
            if {![regexp {^\s*ramp_conversions\s*=\s*([0-9]+)\s*$} $line -> total]} {
                error "$where: garbled count line \"$line\""
            }
            set total [scan $total %d]
            continue
        }

        # conversion line
        if {![regexp {^\s*ramp:} $line]} {
            continue
        }
        if {$total ne ""} {
            error "$where: conversion after the count line: \"$line\""
        }
        if {[regexp {^\s*ramp:\s+([0-9]+)\s+not measured\s*$} $line -> n]} {
            error "$where: conversion [scan $n %d] not measured"
        }
        if {![regexp {^\s*ramp:\s+([0-9]+)\s+(\S+)\s+([0-9]+)\s*$} $line -> n vin code]
                || ![regexp $number $vin]} {
            error "$where: garbled conversion line \"$line\""
        }
        set n [scan $n %d]
        set code [scan $code %d]
        set expected [llength $rows]
        if {$n < $expected} {
            error "$where: conversion $n repeated"
        }
        if {$n > $expected} {
            error "$where: conversion $expected missing (found $n)"
        }
        if {$code > $max_code} {
            error "$where: code $code outside 0..$max_code"
        }
        lappend rows [list $n $vin $code]
    }

    if {$total eq ""} {
        error "$log: no ramp_conversions line"
    }
    if {$total != [llength $rows]} {
        error "$log: ramp_conversions = $total but [llength $rows] conversions read"
    }
    if {$total == 0} {
        error "$log: no conversions"
    }

    if {[catch {open $record w} channel]} {
        error "$record: cannot write: $channel"
    }
    puts $channel "record ramp $total $fs"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    puts $channel end
    close $channel
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh ramp_record.tcl LOG RECORD FS"
        exit 2
    }
    if {[catch {ramp_record::convert {*}$argv} message]} {
        puts stderr "ramp_record: $message"
        exit 1
    }
}
