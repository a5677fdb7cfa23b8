# tclsh flow/run.tcl [WORKDIR], from the project's root
source [file join [file dirname [info script]] reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] > 1} {
    fail "usage: tclsh flow/run.tcl \[WORKDIR\]"
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME must name the ORFS flow folder"
}
set root [pwd]
if {![file exists [file join $root flow config.mk]]} {
    fail "start from the project's root: no flow/config.mk in $root"
}
if {[llength $argv]} {
    set work [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/flow
}
set work [file normalize $work]

# a whole run each time: the flow's make tracks neither config.mk nor the scripts below
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# tracks on the cells' grid, 0.48 um across and 0.42 um up, on Metal1 to Metal5;
# TopMetal1 and TopMetal2 as the platform has them
set tracks [open [file join $work make_tracks.tcl] w]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $tracks "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
}
puts $tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
puts $tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
close $tracks

# per-corner slack report, read by flow/reports.tcl
set hook [open [file join $work corner_slack.tcl] w]
puts -nonewline $hook [flow_corner_hook]
close $hook

# Yosys's abc writes its scratch files under TMPDIR.
set env(TMPDIR) /tmp
set log [file join $work flow.log]
cd $work
if {[catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        PROJECT_ROOT=$root WORK_HOME=$work finish >& $log
}]} {
    fail "the flow failed, see $log"
}

if {[catch {flow_figures $work} figures]} {
    fail $figures
}
dict for {name value} $figures {
    puts "$name = $value"
}
