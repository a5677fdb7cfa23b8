# Reader of the kit's safe-operating-area messages in an ngspice log (row soa_devices).
#
# With `.param SWSOA=1` the kit's PSP model prints, at every evaluation, a line
#   OSDI(debug) n.xs8.xms.nsg13_hv_nmos: PSP103VA: Vgb=1.98 has exceeded Vgb_max=1.6
# for each terminal pair of a device past its limit. During gmin and source stepping
# it prints values of 1e9 V that mean nothing, so only what follows the converged
# operating point ("Initial Transient Solution") counts, and the deck's own end line
# ("soa: transient done") must follow it, or the log was cut short.
#
# Limits that the row applies (Architecture, "Switches at 1.14 V and -40 C"):
# - thin-oxide sg13_lv devices: the kit's check as it stands, 1.6 V on |Vgs|, |Vgd|,
#   |Vgb|, |Vds|, |Vdb| and |Vsb| (the SG13G2 Process Specification gives VGS up to
#   1.65 V at 125 C, so the kit's figure is the stricter one);
# - thick-oxide sg13_hv devices: the kit's 3.0 V on Vgs, Vgd, Vgb and Vds (the process
#   specification gives 3.3 V); on Vdb and Vsb the kit's card says 1.6 V, which the
#   process specification does not (its junction breakdown is 12 V) and which the card
#   contradicts itself, since it lets Vds reach 3.0 V with source and bulk together,
#   which is Vdb = 3.0 V. The row applies 3.0 V there, the stricter of the two device
#   ratings, and lists each thick-oxide junction that the kit flags below it as noted.
# Each device is counted once, however many messages it has.

namespace eval soa {
    variable op_marker  "Initial Transient Solution"
    variable end_marker "soa: transient done"
    variable hv_junction_limit 3.0
}

# Reads the log at `path`; returns a dict with
#   flagged: device -> its message farthest past its limit ({qty value limit})
#   noted:   device -> the largest thick-oxide junction voltage flagged below 3.0 V
# Fails on a log with no converged operating point, one cut short, or a kit message
# after the operating point that it cannot read.
proc soa::read_log {path} {
    variable op_marker
    variable end_marker
    variable hv_junction_limit
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f

    set op_line -1
    set end_line -1
    set n 0
    foreach line $lines {
        incr n
        if {$op_line < 0 && [string first $op_marker $line] >= 0} {
            set op_line $n
        } elseif {$op_line >= 0 && [string trim $line] eq $end_marker} {
            set end_line $n
        }
    }
    if {$op_line < 0} {
        error "$path: no converged operating point (no '$op_marker' line)"
    }
    if {$end_line < 0} {
        error "$path: cut short, no '$end_marker' line after the operating point"
    }

    set flagged [dict create]
    set noted [dict create]
    set pattern {^OSDI\(debug\) n\.(\S+)\.n(sg13_(?:lv|hv)_(?:nmos|pmos)): PSP103VA: (V[gdsb][gdsb])=(\S+) has exceeded (V[gdsb][gdsb])_max=(\S+)$}
    for {set i $op_line} {$i < $end_line - 1} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {![string match "OSDI(debug)*" $line]} {
            continue
        }
        if {![regexp $pattern $line -> device model qty value qty2 limit]
            || $qty ne $qty2 || ![string is double -strict $value]
            || ![string is double -strict $limit]} {
            error "$path: line [expr {$i + 1}]: kit message not read: $line"
        }
        set device [string tolower $device]
        set thick [string match "sg13_hv_*" $model]
        if {$thick && $qty in {Vdb Vsb}} {
            if {abs($value) <= $hv_junction_limit} {
                if {![dict exists $noted $device]
                    || abs($value) > [dict get $noted $device]} {
                    dict set noted $device [expr {abs($value)}]
                }
                continue
            }
            set limit $hv_junction_limit
        }
        set excess [expr {abs($value) - $limit}]
        if {![dict exists $flagged $device]
            || $excess > [lindex [dict get $flagged $device] 3]} {
            dict set flagged $device [list $qty $value $limit $excess]
        }
    }
    dict for {device message} $flagged {
        dict set flagged $device [lrange $message 0 2]
    }
    return [dict create flagged $flagged noted $noted]
}

# Prints the row's figure and one line a device; used as the soa bench's post script.
proc soa::report {path} {
    set result [read_log $path]
    dict for {device message} [dict get $result flagged] {
        lassign $message qty value limit
        puts "soa: flagged $device $qty=$value past $limit V"
    }
    dict for {device value} [dict get $result noted] {
        puts "soa: noted $device thick-oxide junction [format %.3f $value] V (kit card 1.6 V, row 3.0 V)"
    }
    puts "devices_flagged = [dict size [dict get $result flagged]]"
    puts "hv_junctions_noted = [dict size [dict get $result noted]]"
}

if {[info exists argv0] && [file tail $argv0] eq "soa.tcl"} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh tcl/soa.tcl \[LOG\] (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {soa::report $log} message]} {
        puts stderr "soa: failed: $message"
        exit 1
    }
}
