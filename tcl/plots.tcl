# The datasheet's plots, drawn by gnuplot from run results.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl adc_metrics.tcl]

namespace eval plots {
    variable vrefn 0.35
    variable lsb 0.03125
    variable max_code 15
    variable offset_limit_mv 8.0
    variable offset_seeds 30
    variable sndr_limit_db 23.0
    variable corners {tt ss_cold ff_hot}
    variable phase_header {time v(clk) v(az) v(aze) v(cmp) v(lat) v(clkd)}

    variable terminal "pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced"
    variable colours {#1f5fa8 #c8501e #2e8b3e #7a3fa0 #a07a10 #207f80}
}

proc plots::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# ---- input files ----

# Lines that are neither blank nor comments, with their numbers, and the run line,
# which must be the file's first comment.
proc plots::read_input {path} {
    if {![file exists $path]} {
        error "$path: missing"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open: $channel"
    }
    set text [read $channel]
    close $channel

    set run ""
    set lines {}
    set number 0
    foreach line [split [string trimright $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] ne "#"} {
            lappend lines $number $line
            continue
        }
        if {$run ne ""} {
            continue
        }
        if {![regexp {^#\s*run:\s*(\S.*)$} $line -> run]} {
            error "$path line $number: the first comment line is \"$line\", not \"# run: ...\""
        }
        set run_line $number
    }
    if {$run eq ""} {
        error "$path line $number: no \"# run: ...\" line"
    }
    if {[llength $lines] == 0} {
        error "$path line $number: no data"
    }
    dict create path $path run $run run_line $run_line \
        source [source_of $path $run_line $run] lines $lines
}

# The source is the run line's first word (or part of a name, as in flash4_model)
# among extracted, layout, schematic, model and synthetic.
proc plots::source_of {path number run} {
    set names {extracted "extracted layout" layout "extracted layout" schematic schematic
        model model synthetic "synthetic test input"}
    set first -1
    foreach {word name} $names {
        set at [string first $word [string tolower $run]]
        if {$at >= 0 && ($first < 0 || $at < $first)} {
            set first $at
            set source $name
        }
    }
    if {$first < 0} {
        error "$path line $number: the run line names no source (model, schematic,\
            extracted or layout): \"$run\""
    }
    return $source
}

proc plots::read_transfer {path sources} {
    set input [read_input $path]
    if {[dict get $input source] ni $sources} {
        error "$path line [dict get $input run_line]: the run line names the\
            [dict get $input source], expected [join $sources {, }]: \"[dict get $input run]\""
    }
    set record [adc_metrics::read_record $path]

    # kind and rising ramp, with the data lines' numbers for the messages
    set numbers [lrange [dict keys [dict get $input lines]] 0 [dict get $record n]]
    if {[dict get $record kind] ne "ramp"} {
        error "$path line [lindex $numbers 0]: record kind [dict get $record kind], ramp expected"
    }
    set previous {}
    foreach vin [dict get $record vin] number [lrange $numbers 1 end] {
        if {$previous ne "" && $vin <= $previous} {
            error "$path line $number: vin $vin after $previous, the ramp is not rising"
        }
        set previous $vin
    }
    dict merge $input $record
}

proc plots::read_offsets {path} {
    variable offset_seeds
    set input [read_input $path]
    set values {}
    set seeds {}
    foreach {number line} [dict get $input lines] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: garbled line \"$line\": expected \"seed value\""
        }
        lassign $fields seed value
        if {![regexp {^[0-9]+$} $seed]} {
            error "$path line $number: seed \"$seed\" is not a whole number"
        }
        if {![is_number $value]} {
            error "$path line $number: offset \"$value\" is not a number"
        }
        set seed [scan $seed %d]
        if {$seed in $seeds} {
            error "$path line $number: seed $seed repeated"
        }
        lappend seeds $seed
        lappend values [expr {double($value)}]
    }
    if {[llength $values] < $offset_seeds} {
        error "$path line $number: [llength $values] seeds, $offset_seeds expected"
    }
    dict set input values $values
}

proc plots::read_sndr {path} {
    set input [read_input $path]
    set points [dict create]
    set first 1
    foreach {number line} [dict get $input lines] {
        set fields [lmap field [split $line ,] {string trim $field}]
        if {$first && $fields eq {corner fin_hz sndr_db}} {
            set first 0
            continue
        }
        set first 0
        if {[llength $fields] != 3} {
            error "$path line $number: garbled line \"$line\": expected \"corner,fin_hz,sndr_db\""
        }
        lassign $fields corner fin sndr
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
            error "$path line $number: corner \"$corner\" is not a name"
        }
        if {![is_number $fin] || $fin <= 0} {
            error "$path line $number: fin_hz \"$fin\" is not a positive number"
        }
        if {![is_number $sndr]} {
            error "$path line $number: sndr_db \"$sndr\" is not a number"
        }
        if {[dict exists $points $corner] && [dict exists [dict get $points $corner] $fin]} {
            error "$path line $number: $corner at $fin Hz repeated"
        }
        dict set points $corner $fin [expr {double($sndr)}]
    }
    if {[dict size $points] == 0} {
        error "$path line $number: header but no data"
    }
    dict set input points $points
}

proc plots::read_phases {path} {
    variable phase_header
    set input [read_input $path]
    set rows {}
    set header 1
    set previous {}
    foreach {number line} [dict get $input lines] {
        set fields [regexp -all -inline {\S+} $line]
        if {$header} {
            if {$fields ne $phase_header} {
                error "$path line $number: header \"$line\", expected \"$phase_header\""
            }
            set header 0
            continue
        }
        if {[llength $fields] != [llength $phase_header]} {
            error "$path line $number: garbled line, [llength $fields] fields,\
                [llength $phase_header] expected"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: \"$field\" is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "$path line $number: time $time before $previous"
        }
        set previous $time
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path line $number: [llength $rows] rows of data, two or more needed"
    }

    # highest level over all phases, the trace height
    set full 0.0
    foreach row $rows {
        foreach value [lrange $row 1 end] {
            set full [expr {max($full, $value)}]
        }
    }
    if {$full <= 0} {
        error "$path line $number: every phase stays at or below 0 V"
    }
    dict merge $input [dict create rows $rows full $full]
}

# ---- gnuplot ----

proc plots::have_gnuplot {} {
    global auto_execs
    unset -nocomplain auto_execs(gnuplot)
    expr {[auto_execok gnuplot] ne ""}
}

# Debian's package; the package lists may be stale, so an install that fails is
# retried once after apt-get update.
proc plots::install_gnuplot {} {
    global env
    if {[have_gnuplot]} {
        return
    }
    puts "plots: gnuplot not found, installing gnuplot-nox"
    set env(DEBIAN_FRONTEND) noninteractive
    if {[catch {exec apt-get install -y --no-install-recommends gnuplot-nox >@ stderr 2>@ stderr}]} {
        catch {exec apt-get update >@ stderr 2>@ stderr}
        catch {exec apt-get install -y --no-install-recommends gnuplot-nox >@ stderr 2>@ stderr}
    }
    if {![have_gnuplot]} {
        error "gnuplot is not installed and \"apt-get install -y --no-install-recommends gnuplot-nox\" did not\
            install it; install gnuplot (with the pngcairo terminal) and run again"
    }
}

proc plots::quote {text} {
    return '[string map {' ''} $text]'
}

proc plots::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "    $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
}

# One run note a line at the bottom; equal notes are printed once.
proc plots::run_notes {inputs} {
    set notes {}
    foreach {name input} $inputs {
        dict lappend notes [dict get $input run] $name
    }
    set lines {}
    if {[dict size $notes] == 1} {
        lappend lines "run: [lindex [dict keys $notes] 0]"
    } else {
        dict for {run names} $notes {
            lappend lines "[join $names {, }] run: $run"
        }
    }
    set lines [concat {*}[lmap line $lines {wrap $line 110}]]
    set script "set bmargin [expr {4 + [llength $lines]}]\n"
    set y 0.015
    foreach line [lreverse $lines] {
        append script "set label [quote $line] at screen 0.01, screen $y left font ',7' textcolor rgb '#555555'\n"
        set y [expr {$y + 0.03}]
    }
    return $script
}

proc plots::sources {inputs} {
    set names {}
    foreach {name input} $inputs {
        set source [dict get $input source]
        if {$source ni $names} {
            lappend names $source
        }
    }
    join $names " and "
}

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
}

proc plots::draw {scratch name body} {
    variable terminal
    set target [file join $scratch $name]
    set script "set terminal $terminal\nset output [quote $target]\n$body\nset output\n"
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed on $name: $message"
    }
    if {![file exists $target] || [file size $target] == 0} {
        error "gnuplot wrote no $name"
    }
    return $target
}

# ---- plots ----

proc plots::label {name input} {
    set source [dict get $input source]
    expr {$source eq $name ? $name : "$name ($source)"}
}

proc plots::transfer {scratch transistors model} {
    variable vrefn
    variable lsb
    variable max_code
    variable colours

    # ideal staircase over the records' span
    set low [expr {min([lindex [dict get $transistors vin] 0], [lindex [dict get $model vin] 0])}]
    set high [expr {max([lindex [dict get $transistors vin] end], [lindex [dict get $model vin] end])}]
    set ideal [list [list $low [expr {max(0, min($max_code, int(floor(($low - $vrefn) / $lsb))))}]]]
    for {set k 1} {$k <= $max_code} {incr k} {
        set threshold [expr {$vrefn + $k * $lsb}]
        if {$threshold > $low && $threshold < $high} {
            lappend ideal [list $threshold $k]
        }
    }
    lappend ideal [list $high [lindex $ideal end 1]]

    set body [datablock ideal $ideal]
    foreach {block record} [list transistors $transistors model $model] {
        append body [datablock $block [lmap vin [dict get $record vin] code [dict get $record code] {
            list $vin $code}]]
    }
    set inputs [list transistors $transistors model $model]
    append body [run_notes $inputs]
    append body "set title [quote "Transfer curve on a slow ramp ([sources $inputs])"]
set xlabel 'VIN (V)'
set ylabel 'output code'
set xrange \[$low:$high\]
set yrange \[-0.5:[expr {$max_code + 0.5}]\]
set ytics 0, 1, $max_code
set xtics [expr {$high - $low <= 0.7 ? 0.05 : 0.1}]
set mxtics 5
set grid xtics ytics lc rgb '#dddddd'
set key bottom right Left reverse box opaque
plot \$transistors with steps lw 4 lc rgb '[lindex $colours 0]' title [quote [label transistors $transistors]], \\
     \$model with steps lw 1.5 lc rgb '[lindex $colours 1]' title [quote [label model $model]], \\
     \$ideal with steps dt 2 lw 1.2 lc rgb '#000000' title [quote "ideal thresholds (VREFN + k LSB)"]
"
    draw $scratch transfer.png $body
}

proc plots::mean_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# 1 mV bins from whole millivolts; the corners side by side in each bin.
proc plots::offset_histogram {scratch offsets} {
    variable offset_limit_mv
    variable colours

    set low [expr {-$offset_limit_mv - 2}]
    set high [expr {$offset_limit_mv + 2}]
    dict for {corner input} $offsets {
        foreach value [dict get $input values] {
            set low [expr {min($low, floor($value) - 1)}]
            set high [expr {max($high, floor($value) + 2)}]
        }
    }
    set low [expr {int($low)}]
    set high [expr {int($high)}]

    set rows {}
    set tallest 0
    for {set bin $low} {$bin < $high} {incr bin} {
        set row [list $bin]
        dict for {corner input} $offsets {
            set count 0
            foreach value [dict get $input values] {
                if {int(floor($value)) == $bin} {
                    incr count
                }
            }
            lappend row $count
            set tallest [expr {max($tallest, $count)}]
        }
        lappend rows $row
    }

    set count [dict size $offsets]
    set width [expr {1.0 / $count}]
    set plots [list "keyentry with lines dt 2 lw 2 lc rgb '#d00000' title [quote [format "+/-%g mV limit" $offset_limit_mv]]"]
    set column 2
    dict for {corner input} $offsets {
        lassign [mean_sigma [dict get $input values]] mean sigma
        set title [format "%s: mean %.2f mV, sigma %.2f mV, %d seeds" \
            $corner $mean $sigma [llength [dict get $input values]]]
        set shift [expr {($column - 1.5) * $width}]
        lappend plots "\$offsets using (\$1 + $shift):$column with boxes\
            lc rgb '[lindex $colours [expr {$column - 2}]]' title [quote $title]"
        incr column
    }

    set body [datablock offsets $rows]
    append body [run_notes $offsets]
    append body "set title [quote "Residual offset after auto-zero ([sources $offsets])"]
set xlabel 'residual offset (mV), 1 mV bins'
set ylabel 'seeds'
set xrange \[$low:$high\]
set yrange \[0:[expr {int(ceil($tallest * 1.7)) + 1}]\]
set xtics 2
set mxtics 2
set grid ytics lc rgb '#dddddd'
set boxwidth [expr {0.9 * $width}] absolute
set style fill solid 0.75 border lc rgb '#333333'
set key top left Left reverse box opaque
set arrow from -$offset_limit_mv, graph 0 to -$offset_limit_mv, graph 1 nohead dt 2 lw 2 lc rgb '#d00000' front
set arrow from $offset_limit_mv, graph 0 to $offset_limit_mv, graph 1 nohead dt 2 lw 2 lc rgb '#d00000' front
plot [join $plots ", \\\n     "]
"
    draw $scratch offset_histogram.png $body
}

proc plots::sndr_frequency {scratch sweep} {
    variable sndr_limit_db
    variable colours

    set body ""
    set plots {}
    set index 0
    set low $sndr_limit_db
    set high $sndr_limit_db
    set fmax 0.0
    dict for {corner points} [dict get $sweep points] {
        set rows {}
        foreach fin [lsort -real [dict keys $points]] {
            set sndr [dict get $points $fin]
            lappend rows [list [expr {$fin / 1e6}] $sndr]
            set low [expr {min($low, $sndr)}]
            set high [expr {max($high, $sndr)}]
            set fmax [expr {max($fmax, $fin / 1e6)}]
        }
        append body [datablock corner$index $rows]
        lappend plots "\$corner$index with linespoints lw 1.5 pt 7 ps 0.7\
            lc rgb '[lindex $colours $index]' title [quote $corner]"
        incr index
    }
    lappend plots "$sndr_limit_db with lines dt 2 lw 2 lc rgb '#d00000' title [quote [format "%g dB limit" $sndr_limit_db]]"

    append body [run_notes [list sweep $sweep]]
    append body "set title [quote "SNDR against input frequency ([sources [list sweep $sweep]])"]
set xlabel 'input frequency (MHz)'
set ylabel 'SNDR (dB)'
set xrange \[0:[expr {ceil($fmax / 10.0) * 10}]\]
set yrange \[[expr {floor($low) - 1}]:[expr {ceil($high) + 1}]\]
set mxtics 2
set grid xtics ytics lc rgb '#dddddd'
set tmargin 4.5
set title offset 0, 0.3
set key at graph 0.5, graph 1.0 center bottom horizontal
plot [join $plots ", \\\n     "]
"
    draw $scratch sndr_frequency.png $body
}

# Each phase in its own lane, top to bottom in header order, scaled to 0.7 of a lane.
proc plots::phases {scratch phases} {
    variable phase_header
    variable colours

    set names [lrange $phase_header 1 end]
    set count [llength $names]
    set full [dict get $phases full]
    set tics {}
    set plots {}
    set index 0
    foreach name $names {
        set base [expr {$count - 1 - $index}]
        lappend tics "[quote [regsub {^v\((.*)\)$} $name {\1}]] [expr {$base + 0.35}]"
        lappend plots "\$phases using (\$1 * 1e9):($base + 0.7 * \$[expr {$index + 2}] / $full)\
            with lines lw 1.5 lc rgb '[lindex $colours $index]' notitle"
        incr index
    }
    set rows [dict get $phases rows]
    set start [expr {[lindex $rows 0 0] * 1e9}]
    set stop [expr {[lindex $rows end 0] * 1e9}]

    set body [datablock phases $rows]
    append body [run_notes [list phases $phases]]
    append body "set title [quote "Clock phases ([sources [list phases $phases]])"]
set xlabel 'time (ns)'
set ylabel [quote [format "each lane 0 to %.2f V" $full]]
set xrange \[$start:$stop\]
set yrange \[-0.15:[expr {$count - 0.1}]\]
set ytics ([join $tics {, }])
set ytics nomirror scale 0
[expr {$stop - $start <= 10 ? "set xtics 0.5" : ""}]
set mxtics 5
set grid xtics mxtics lc rgb '#dddddd', lc rgb '#f0f0f0'
set key off
plot [join $plots ", \\\n     "]
"
    draw $scratch phases.png $body
}

# ---- main ----

proc plots::main {input output} {
    variable corners
    if {![file isdirectory $input]} {
        error "$input: no such input folder"
    }

    # every input read and checked before anything is drawn
    set transistors [read_transfer [file join $input transfer_transistors.rec] \
        {schematic "extracted layout" "synthetic test input"}]
    set model [read_transfer [file join $input transfer_model.rec] {model "synthetic test input"}]
    set offsets [dict create]
    foreach corner $corners {
        set path [file join $input offset_$corner.txt]
        if {[file exists $path]} {
            dict set offsets $corner [read_offsets $path]
        }
    }
    if {[dict size $offsets] == 0} {
        error "[file join $input offset_CORNER.txt]: missing for every corner ([join $corners {, }])"
    }
    set sweep [read_sndr [file join $input sndr_sweep.csv]]
    set phases [read_phases [file join $input phases.dat]]

    install_gnuplot

    # drawn in a scratch folder, moved to the output only when all four are made
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plots_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    try {
        set made [list \
            [transfer $scratch $transistors $model] \
            [offset_histogram $scratch $offsets] \
            [sndr_frequency $scratch $sweep] \
            [phases $scratch $phases]]
        file mkdir $output
        foreach png $made {
            file rename -force $png [file join $output [file tail $png]]
        }
    } finally {
        file delete -force $scratch
    }

    puts [format "plots: transfer.png: %d and %d conversions (%s)" \
        [dict get $transistors n] [dict get $model n] [sources [list t $transistors m $model]]]
    set described {}
    dict for {corner data} $offsets {
        lappend described "$corner [llength [dict get $data values]]"
    }
    puts "plots: offset_histogram.png: seeds [join $described {, }] ([sources $offsets])"
    set described {}
    dict for {corner points} [dict get $sweep points] {
        lappend described "$corner [dict size $points]"
    }
    puts "plots: sndr_frequency.png: points [join $described {, }] ([dict get $sweep source])"
    puts "plots: phases.png: [llength [dict get $phases rows]] time points ([dict get $phases source])"
    puts "plots: 4 plots written to $output"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/plots.tcl INPUT_FOLDER OUTPUT_FOLDER"
    exit 2
}
if {[catch {plots::main {*}$argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
