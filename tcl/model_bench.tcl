# model bench: sine-fit SNDR of flash4_model near fs/10 and fs/2 with this corner's fitted parameters.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl adc_metrics.tcl]
source [file join $root tcl fit.tcl]
source [file join $root tcl model_run.tcl]

namespace eval model_bench {
    # coherent records: N samples, a prime number of cycles
    variable samples 4096
    variable cycles_fs10 409
    variable cycles_nyquist 2039

    # threshold offsets at the specification's residual-offset limit taken as 3 sigma
    variable sigma 8e-3/3
    variable seeds {1 2 3 4 5}

    # the model ramp for DNL and INL: 1/16 LSB a conversion over the whole range
    variable ramp_steps 16
}

proc model_bench::sine {image params folder name cycles} {
    variable samples
    global env
    set fs $env(SIGNOFF_FCLK)
    set fin [expr {$fs * $cycles / $samples}]
    set vrefp $env(SIGNOFF_VREFP)
    set vrefn $env(SIGNOFF_VREFN)
    set amplitude [expr {($vrefp - $vrefn) / 2.0 * pow(10.0, -0.5 / 20.0)}]
    set record [model_run::run $image $params [file join $folder $name.rec] \
        [list kind sine n $samples fin $fin amp $amplitude mid [expr {($vrefp + $vrefn) / 2.0}]]]
    set codes [dict get [adc_metrics::read_record $record] code]
    return [adc_metrics::sndr $codes $fs $fin]
}

proc model_bench::run {folder} {
    variable seeds
    variable sigma
    variable cycles_fs10
    variable cycles_nyquist
    variable ramp_steps
    global env

    fit::run [file join $folder fit]
    set image [model_run::compile $folder]
    set base [file join $folder fit flash4.params]

    set worst {}
    set worst_nyquist {}
    foreach seed $seeds {
        set params [file join $folder seed$seed.params]
        model_run::with_offsets $base $params $seed [expr $sigma]
        set fs10 [sine $image $params $folder fs10_seed$seed $cycles_fs10]
        set nyquist [sine $image $params $folder nyquist_seed$seed $cycles_nyquist]
        puts [format "model: seed %d sndr %.2f dB (enob %.2f) near fs/10, %.2f dB near fs/2" $seed \
            [dict get $fs10 sndr_db] [dict get $fs10 enob] [dict get $nyquist sndr_db]]
        lappend worst [dict get $fs10 sndr_db]
        lappend worst_nyquist [dict get $nyquist sndr_db]
    }
    puts [format "sndr_db = %.3f" [tcl::mathfunc::min {*}$worst]]
    puts [format "sndr_nyq_db = %.3f" [tcl::mathfunc::min {*}$worst_nyquist]]

    # DNL and INL of a slow model ramp, first seed
    set lsb [expr {($env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)) / 16.0}]
    set count [expr {16 * $ramp_steps}]
    set record [model_run::run $image [file join $folder seed[lindex $seeds 0].params] \
        [file join $folder ramp.rec] [list kind ramp n $count \
        vstart $env(SIGNOFF_VREFN) vstop [expr {$env(SIGNOFF_VREFN) + ($count - 1) * $lsb / $ramp_steps}]]]
    set data [adc_metrics::read_record $record]
    set levels [adc_metrics::transition_levels [dict get $data vin] [dict get $data code]]
    set linearity [adc_metrics::dnl_inl $levels $lsb [expr {$env(SIGNOFF_VREFN) + $lsb}]]
    set dnl 0.0
    foreach value [dict get $linearity dnl] {
        set dnl [expr {max($dnl, abs($value))}]
    }
    set inl 0.0
    foreach value [dict get $linearity inl] {
        set inl [expr {max($inl, abs($value))}]
    }
    puts [format "dnl_max_lsb = %.3f" $dnl]
    puts [format "inl_max_lsb = %.3f" $inl]
}

if {[catch {model_bench::run $env(SIGNOFF_DIR)} message]} {
    puts stderr $message
    exit 1
}
