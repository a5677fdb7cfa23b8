# agree bench: code transition levels of flash4 on transistors and of flash4_model on a slow ramp.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl adc_metrics.tcl]
source [file join $root tcl fit.tcl]
source [file join $root tcl model_run.tcl]
source [file join $root tcl ramp_record.tcl]

proc agree_run {folder} {
    global env
    set lsb [expr {($env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)) / 16.0}]

    # transistor ramp, side by side with the fit
    file mkdir $folder
    fit::spiceinit $folder
    fit::compose benches/agree_ramp.sp [file join $folder agree_ramp.sp]
    set ramp [open "|sh -c {cd '$folder' && ngspice -b agree_ramp.sp > agree_ramp.log 2>&1; echo \$?}" r]
    set fit_failed [catch {fit::run [file join $folder fit]} fit_message]
    set status [string trim [read $ramp]]
    close $ramp
    if {$fit_failed} {
        error $fit_message
    }
    if {$status ne "0"} {
        error "agree: the transistor ramp failed (exit $status, see [file join $folder agree_ramp.log])"
    }
    set transistors [file join $folder transistors.rec]
    ramp_record::convert [file join $folder agree_ramp.log] $transistors $env(SIGNOFF_FCLK)
    set measured [adc_metrics::read_record $transistors]

    # the model on the same ramp, random offsets at zero
    set first [lindex [dict get $measured vin] 0]
    set last [lindex [dict get $measured vin] end]
    set image [model_run::compile $folder]
    set record [file join $folder model.rec]
    model_run::run $image [list [list [file join $folder fit flash4.params] $record \
        [list kind ramp n [dict get $measured n] vstart $first vstop $last]]]
    set modelled [adc_metrics::read_record $record]

    set levels_transistors [adc_metrics::transition_levels [dict get $measured vin] [dict get $measured code]]
    set levels_model [adc_metrics::transition_levels [dict get $modelled vin] [dict get $modelled code]]
    set k 1
    foreach a $levels_transistors b $levels_model {
        set difference [expr {round(($b - $a) / $lsb * 1e6) / 1e6}]
        puts [format "agree: edge %2d transistors %.5f V model %.5f V difference %+.3f LSB" \
            $k $a $b $difference]
        incr k
    }
    set worst [adc_metrics::worst_edge $levels_model $levels_transistors]
    puts [format "max_edge_err_lsb = %.4f" [expr {abs([dict get $worst error]) / $lsb}]]
    puts [format "worst_edge = %d" [dict get $worst edge]]
    puts [format "ramp_step_lsb = %.4f" [expr {($last - $first) / ([dict get $measured n] - 1) / $lsb}]]
}

if {[catch {agree_run $env(SIGNOFF_DIR)} message]} {
    puts stderr $message
    exit 1
}
