# model bench: sine-fit SNDR of flash4_model near fs/10 and fs/2 with this corner's fitted parameters.
# With the argument "sweep" it prints the SNDR against input frequency instead.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl adc_metrics.tcl]
source [file join $root tcl fit.tcl]
source [file join $root tcl model_run.tcl]

namespace eval model_bench {
    # coherent records: N samples, a prime number of cycles
    variable samples 4096
    variable cycles_fs10 409
    variable cycles_nyquist 2039
    variable cycles_sweep {41 101 211 307 409 613 823 1031 1231 1433 1637 1847 2039}

    # threshold offsets at the specification's residual-offset limit taken as 3 sigma
    variable sigma [expr {8e-3 / 3.0}]
    variable seeds {1 2 3 4 5}

    # the model ramp for DNL and INL: 1/16 LSB a conversion over the whole range
    variable ramp_steps 16
}

# Worst SNDR over the seeds' parameter files for a coherent sine of the given cycles.
proc model_bench::sine {image folder cycles} {
    variable samples
    variable seeds
    global env
    set fs $env(SIGNOFF_FCLK)
    set fin [expr {$fs * $cycles / $samples}]
    set vrefp $env(SIGNOFF_VREFP)
    set vrefn $env(SIGNOFF_VREFN)
    set amplitude [expr {($vrefp - $vrefn) / 2.0 * pow(10.0, -0.5 / 20.0)}]
    set options [list kind sine n $samples fin $fin amp $amplitude mid [expr {($vrefp + $vrefn) / 2.0}]]
    set jobs {}
    foreach seed $seeds {
        lappend jobs [list [file join $folder seed$seed.params] \
            [file join $folder sine${cycles}_seed$seed.rec] $options]
    }
    model_run::run $image $jobs
    set results {}
    foreach seed $seeds job $jobs {
        set codes [dict get [adc_metrics::read_record [lindex $job 1]] code]
        lappend results [adc_metrics::sndr $codes $fs $fin]
    }
    return [list $fin $results]
}

proc model_bench::worst {results} {
    set values {}
    foreach result $results {
        lappend values [dict get $result sndr_db]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc model_bench::prepare {folder} {
    variable seeds
    variable sigma
    fit::run [file join $folder fit]
    set image [model_run::compile $folder]
    foreach seed $seeds {
        model_run::with_offsets [file join $folder fit flash4.params] \
            [file join $folder seed$seed.params] $seed $sigma
    }
    return $image
}

proc model_bench::run {folder} {
    variable seeds
    variable cycles_fs10
    variable cycles_nyquist
    variable ramp_steps
    variable samples
    global env

    set image [prepare $folder]
    foreach {name cycles} [list fs/10 $cycles_fs10 fs/2 $cycles_nyquist] {
        lassign [sine $image $folder $cycles] fin results
        foreach seed $seeds result $results {
            puts [format "model: %s (%d cycles in %d, %.3f MHz) seed %d sndr %.2f dB enob %.2f" \
                $name $cycles $samples [expr {$fin / 1e6}] $seed [dict get $result sndr_db] [dict get $result enob]]
        }
        set worst($name) [worst $results]
    }
    puts [format "sndr_db = %.3f" $worst(fs/10)]
    puts [format "sndr_nyq_db = %.3f" $worst(fs/2)]

    # DNL and INL of a slow model ramp, first seed
    set lsb [expr {($env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)) / 16.0}]
    set count [expr {16 * $ramp_steps}]
    set record [file join $folder ramp.rec]
    model_run::run $image [list [list [file join $folder seed[lindex $seeds 0].params] $record \
        [list kind ramp n $count vstart $env(SIGNOFF_VREFN) \
        vstop [expr {$env(SIGNOFF_VREFN) + ($count - 1) * $lsb / $ramp_steps}]]]]
    set data [adc_metrics::read_record $record]
    set levels [adc_metrics::transition_levels [dict get $data vin] [dict get $data code]]
    set linearity [adc_metrics::dnl_inl $levels $lsb [expr {$env(SIGNOFF_VREFN) + $lsb}]]
    foreach name {dnl inl} {
        set largest 0.0
        foreach value [dict get $linearity $name] {
            set largest [expr {max($largest, abs($value))}]
        }
        puts [format "%s_max_lsb = %.3f" $name $largest]
    }
}

proc model_bench::sweep {folder} {
    variable cycles_sweep
    global env
    set image [prepare $folder]
    foreach cycles $cycles_sweep {
        lassign [sine $image $folder $cycles] fin results
        puts [format "sweep: %s %.6g %.3f" $env(SIGNOFF_CORNER) $fin [worst $results]]
    }
    puts "sweep_points = [llength $cycles_sweep]"
}

set mode [expr {[llength $argv] ? [lindex $argv 0] : "run"}]
if {$mode ni {run sweep}} {
    puts stderr "usage: tclsh tcl/model_bench.tcl ?sweep?"
    exit 2
}
if {[catch {model_bench::$mode $env(SIGNOFF_DIR)} message]} {
    puts stderr $message
    exit 1
}
