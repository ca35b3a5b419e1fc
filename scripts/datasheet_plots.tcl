#!/usr/bin/env tclsh
# The datasheet's curves as PNGs, drawn by gnuplot from the runs of make datasheet-runs.
# usage: datasheet_plots.tcl RUNS PLOTS

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

source [file join [file dirname [info script]] samples.tcl]

set width 640
set height 400
set retention_limit_ua 20.0

# RUNS
proc read_runs {folder} {
    set path [file join $folder runs.tsv]
    if {[catch {open $path r} channel]} { fail "cannot read $path; run make datasheet-runs first" }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set columns [split [lindex $lines 0] \t]
    set runs [dict create]
    foreach line [lrange $lines 1 end] {
        set run [dict create]
        foreach column $columns value [split $line \t] { dict set run $column $value }
        if {[dict get $run status] ne "ok"} { continue }
        foreach figure [dict get $run figures] {
            lassign [split $figure =] name value
            dict set run figure_$name $value
        }
        dict set runs [dict get $run run] $run
    }
    return $runs
}

# run names as scripts/datasheet_runs.tcl makes them
proc run_name {bench corner vdd temp} {
    set temp_word [expr {$temp < 0 ? "n[expr {-$temp}]c" : "${temp}c"}]
    return ${bench}_${corner}_[string map {. v} [format %.2f $vdd]]_$temp_word
}

proc figure {run name} {
    if {![dict exists $run figure_$name]} { fail "run [dict get $run run] has no figure $name" }
    return [dict get $run figure_$name]
}

proc run_file {folder run pattern} {
    set found [glob -nocomplain [file join $folder [dict get $run run] spec [dict get $run bench] * $pattern]]
    if {[llength $found] != 1} { fail "run [dict get $run run] has no single $pattern" }
    return [lindex $found 0]
}

# commits that the runs drawn started on, first and last, for the footnote; a run logs
# +changes when the tree held uncommitted changes to the circuits, decks or stimulus generator
proc commits {runs} {
    set found {}
    set changed 0
    foreach {run started} [lsort -index 1 -stride 2 [concat {*}[lmap run $runs { list $run [dict get $run started] }]]] {
        set commit [dict get $run commit]
        if {[string match *+changes $commit]} { set changed 1 }
        set commit [string map {+changes {}} $commit]
        if {$commit ni $found} { lappend found $commit }
    }
    if {[llength $found] == 1} {
        set text "make datasheet-runs at commit [lindex $found 0]"
    } else {
        set text "make datasheet-runs from commit [lindex $found 0] to [lindex $found end]"
    }
    if {$changed} { append text ", with uncommitted changes in the tree (see the run logs)" }
    return $text
}

proc temperatures {runs} {
    set found {}
    foreach run $runs { lappend found [dict get $run temp] }
    return [join [lsort -real -unique $found] /]
}

# GNUPLOT
proc quoted {text} { return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\"" }

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc plot_header {png title footnote} {
    global width height
    return [join [list \
        "set terminal pngcairo size $width,$height font 'DejaVu Sans,9' noenhanced" \
        "set output [quoted $png]" \
        "set label 98 [quoted $title] at screen 0.5, screen 0.96 center font ',11'" \
        "set tmargin 3" \
        "set label 99 [quoted $footnote] at screen 0.01, screen 0.085 font ',7.5'" \
        "set bmargin 6.5" \
        "set grid lc rgb '#dddddd'" \
        "set key top left box opaque"] \n]\n
}

proc draw {work name script} {
    set path [file join $work $name.gp]
    write_file $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot on $path: $message" }
}

# READ CLOCK-TO-Q
proc plot_access {runs work plots corner} {
    set drawn {}
    set lines {}
    set supplies {}
    foreach vdd {1.62 1.8 1.98} {
        set data ""
        foreach temp {-40 25 125} {
            set name [run_name access $corner $vdd $temp]
            if {![dict exists $runs $name]} { continue }
            set run [dict get $runs $name]
            lappend drawn $run
            append data "$temp [figure $run tcq_ns]\n"
        }
        if {$data eq ""} { continue }
        set path [file join $work access_${corner}_$vdd.dat]
        write_file $path $data
        lappend lines "[quoted $path] using 1:2 with linespoints lw 2 pt 7 title [quoted "[format %.2f $vdd] V"]"
        lappend supplies [format %.2f $vdd]
    }
    if {[llength $drawn] == 0} {
        puts "no access run at $corner: access_tcq_$corner.png not drawn"
        return
    }
    set png [file join $plots access_tcq_$corner.png]
    set title "Read clock-to-Q (access.tcq_ns) against temperature, $corner corner"
    set footnote "access bench, $corner, [join $supplies /] V, [temperatures $drawn] C, one signoff sim a point. Read of word 30 on port A, every bit moving.\nSchematic periphery with the extracted array (array_crit).\n[commits $drawn]."
    set script [plot_header $png $title $footnote]
    append script "set xlabel 'Temperature (C)'\nset ylabel 'Clock-to-Q (ns)'\nset xrange \[-50:135\]\nset xtics (-40, 25, 125)\n"
    append script "set key top center horizontal\nset offsets 0, 0, graph 0.2, graph 0.05\n"
    append script "plot [join $lines {, }]\n"
    draw $work access_$corner $script
}

# BUTTERFLY
# Crossing of a falling sampled curve f with the line y = x + c, as {x y}, or {} where none.
proc crossing {x f c} {
    set g0 [expr {[lindex $f 0] - [lindex $x 0]}]
    set g1 [expr {[lindex $f end] - [lindex $x end]}]
    if {$c > $g0 || $c < $g1} { return {} }
    set low 0
    set high [expr {[llength $x] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $f $middle] - [lindex $x $middle] >= $c} { set low $middle } else { set high $middle }
    }
    set ga [expr {[lindex $f $low] - [lindex $x $low]}]
    set gb [expr {[lindex $f $high] - [lindex $x $high]}]
    set share [expr {$ga == $gb ? 0.0 : ($ga - $c) / ($ga - $gb)}]
    set xc [expr {[lindex $x $low] + $share * ([lindex $x $high] - [lindex $x $low])}]
    return [list $xc [expr {$xc + $c}]]
}

# The largest square of each lobe, as two opposite corners, found as scripts/measure_snm.tcl finds
# its side: half B is mirrored, so on y = x + c it meets where its own curve gives -c.
proc lobe_squares {x ya yb} {
    set span [expr {[lindex $x end] - [lindex $x 0]}]
    set best [dict create a {0.0 {}} b {0.0 {}}]
    set steps 2000
    for {set step 0} {$step <= $steps} {incr step} {
        set c [expr {-$span + 2.0 * $span * $step / $steps}]
        set on_a [crossing $x $ya $c]
        set on_b [crossing $x $yb [expr {-$c}]]
        if {[llength $on_a] != 2 || [llength $on_b] != 2} { continue }
        set corner_b [list [lindex $on_b 1] [lindex $on_b 0]]
        set side [expr {[lindex $corner_b 0] - [lindex $on_a 0]}]
        set lobe [expr {$side > 0 ? "a" : "b"}]
        if {abs($side) > [lindex [dict get $best $lobe] 0]} { dict set best $lobe [list [expr {abs($side)}] [list $on_a $corner_b]] }
    }
    return $best
}

proc plot_butterfly {runs work plots} {
    set name [run_name snm sf 1.62 125]
    if {![dict exists $runs $name]} {
        puts "no snm run: snm_butterfly_sf.png not drawn"
        return
    }
    set run [dict get $runs $name]
    set samples [read_samples [run_file $::folder $run curves.txt]]
    set x [dict get $samples data v(in)]
    set ya [dict get $samples data v(out_a)]
    set yb [dict get $samples data v(out_b)]
    set data ""
    foreach in $x out_a $ya out_b $yb { append data "$in $out_a $out_b\n" }
    set path [file join $work snm_curves.dat]
    write_file $path $data

    set objects ""
    set object 1
    dict for {lobe found} [lobe_squares $x $ya $yb] {
        lassign $found side corners
        if {[llength $corners] != 2} { continue }
        lassign $corners from to
        set left [expr {min([lindex $from 0], [lindex $to 0])}]
        set right [expr {max([lindex $from 0], [lindex $to 0])}]
        set bottom [expr {min([lindex $from 1], [lindex $to 1])}]
        set top [expr {max([lindex $from 1], [lindex $to 1])}]
        append objects "set object $object rectangle from $left,$bottom to $right,$top fs empty border lc rgb '#888888' dt 2 lw 1.5\n"
        incr object
    }

    set vdd [dict get $run vdd]
    set snm [figure $run hsnm_mv]
    set png [file join $plots snm_butterfly_sf.png]
    set title "Butterfly curves of an unselected-column cell, sf, $vdd V, [dict get $run temp] C"
    set footnote "snm bench, sf, $vdd V, [dict get $run temp] C, nominal cell (--samples 0). Both word lines on, bit-lines precharged, Y lines off.\nSchematic cell (dp10_half) with its own X devices; this bench holds neither the array nor the periphery.\n[commits [list $run]]."
    set script [plot_header $png $title $footnote]
    append script "set size ratio -1\nset lmargin at screen 0.14\nset rmargin at screen 0.64\nset tmargin at screen 0.9\nset bmargin at screen 0.26\nset xrange \[0:$vdd\]\nset yrange \[0:$vdd\]\n"
    append script "set xlabel 'q (V)'\nset ylabel 'qn (V)'\nset key at screen 0.66, screen 0.82 left top box\n"
    append script $objects
    append script "set label 1 [quoted [format "hold SNM %.1f mV\nlobes %.1f and %.1f mV" $snm [figure $run lobe_a_mv] [figure $run lobe_b_mv]]] at screen 0.67, screen 0.62\n"
    append script "plot [quoted $path] using 1:2 with lines lw 2 title 'half A', [quoted $path] using 3:1 with lines lw 2 title 'half B, mirrored'\n"
    draw $work snm_butterfly $script
}

# RETENTION CURRENT
proc plot_retention {runs work plots} {
    global retention_limit_ua
    set drawn {}
    set lines {}
    set conditions {}
    foreach {corner vdd} {ff 1.98 tt 1.8} {
        set data ""
        foreach temp {-40 25 85 125} {
            set name [run_name retention $corner $vdd $temp]
            if {![dict exists $runs $name]} { continue }
            set run [dict get $runs $name]
            lappend drawn $run
            append data "$temp [figure $run iddq_ua]\n"
        }
        if {$data eq ""} { continue }
        set path [file join $work retention_$corner.dat]
        write_file $path $data
        set volts [format %.2f $vdd]
        lappend lines "[quoted $path] using 1:2 with linespoints lw 2 pt 7 title [quoted "$corner, $volts V"]"
        lappend conditions "$corner $volts V"
    }
    if {[llength $drawn] == 0} {
        puts "no retention run: retention_iddq.png not drawn"
        return
    }
    set png [file join $plots retention_iddq.png]
    set title "Retention current (retention.iddq_ua) against temperature"
    set footnote "retention bench, [join $conditions { and }], [temperatures $drawn] C, mean i(vdd) over 5 to 25 ns in RETAIN, every clock running.\nSchematic periphery with the extracted full array. The limit holds at ff, 1.98 V, 125 C.\n[commits $drawn]."
    set script [plot_header $png $title $footnote]
    append script "set xlabel 'Temperature (C)'\nset ylabel 'Supply current (uA)'\nset logscale y\nset xrange \[-50:135\]\nset xtics (-40, 25, 85, 125)\nset key bottom right\n"
    append script "set format y '%g'\n"
    append script "plot [join $lines {, }], $retention_limit_ua with lines lw 2 dt 2 lc rgb '#c00000' title [quoted "limit [format %g $retention_limit_ua] uA"]\n"
    draw $work retention $script
}

# WAKE-UP
proc first_fall {scale values level from} {
    foreach t $scale v $values {
        if {$t < $from} { set last [list $t $v]; continue }
        if {[info exists last] && [lindex $last 1] >= $level && $v < $level} {
            lassign $last t0 v0
            return [expr {$t0 + ($t - $t0) * ($v0 - $level) / ($v0 - $v)}]
        }
        set last [list $t $v]
    }
    fail "no fall of sleep_req through $level V"
}

proc plot_wake {runs work plots} {
    set name [run_name wake ss 1.62 -40]
    if {![dict exists $runs $name]} {
        puts "no wake run: wake_ss.png not drawn"
        return
    }
    set run [dict get $runs $name]
    set samples [read_samples [run_file $::folder $run wave.txt]]
    set scale [dict get $samples scale]
    set names {v(sleep_req) v(xdut.vdda) v(ready) v(clka) v(douta1)}
    set shown {sleep_req vdda ready clka douta1}
    set step 2.0
    set data ""
    set columns {}
    foreach name $names { lappend columns [dict get $samples data $name] }
    set index 0
    foreach t $scale {
        set line [format %.4f [expr {$t * 1e9}]]
        set lane [llength $names]
        foreach column $columns {
            incr lane -1
            append line " " [format %.5f [expr {[lindex $column $index] + $lane * $step}]]
        }
        append data $line\n
        incr index
    }
    set path [file join $work wake_wave.dat]
    write_file $path $data

    set vdd [dict get $run vdd]
    set twake [figure $run twake_ns]
    # the same reference edge as twake_ns: sleep_req through half the supply, searched from 24.2 ns
    set request [expr {1e9 * [first_fall $scale [dict get $samples data v(sleep_req)] [expr {0.5 * $vdd}] 24.2e-9]}]
    set settled [expr {$request + $twake}]
    set tics {}
    set traces {}
    set lane [llength $names]
    foreach label $shown {
        incr lane -1
        lappend tics "'$label' [expr {$lane * $step + $vdd / 2.0}]"
    }
    set column 2
    foreach label $shown colour {#7030a0 #008060 #0070c0 #c07000 #c00000} {
        lappend traces "[quoted $path] using 1:$column with lines lw 1.5 lc rgb '$colour' notitle"
        incr column
    }

    set png [file join $plots wake_ss.png]
    set title "Wake-up from the request to the first correct read, ss, $vdd V, [dict get $run temp] C"
    set footnote "wake_wave record bench (the wake deck with clka saved), ss, $vdd V, [dict get $run temp] C. Each trace 0 to $vdd V. Port A reads word 31.\nSchematic periphery with the extracted full array.\n[commits [list $run]]."
    set script [plot_header $png $title $footnote]
    append script "set xlabel 'Time (ns)'\nset ytics ([join $tics {, }])\nset grid noytics xtics\nunset key\nset xrange \[0:75\]\nset yrange \[-0.3:[expr {[llength $names] * $step + 0.6}]\]\n"
    append script "set arrow 1 from $request, graph 0 to $request, graph 1 nohead dt 2 lc rgb '#555555'\n"
    append script "set arrow 2 from $settled, graph 0 to $settled, graph 1 nohead dt 2 lc rgb '#555555'\n"
    append script "set arrow 3 from $request, graph 0.97 to $settled, graph 0.97 heads size screen 0.008,90 lc rgb '#555555'\n"
    append script "set label 1 [quoted [format "twake %.2f ns" $twake]] at [expr {($request + $settled) / 2.0}], graph 0.93 center front\n"
    append script "plot [join $traces {, }]\n"
    draw $work wake $script
}

# MAIN
# sourced by its test without arguments, which then calls the procedures itself
if {[info exists ::datasheet_plots_test]} { return }
if {$argc != 2} {
    puts stderr "usage: datasheet_plots.tcl RUNS PLOTS"
    exit 2
}
lassign $argv folder plots
set work [file join $folder plots]
file mkdir $work $plots
set runs [read_runs $folder]
plot_access $runs $work $plots ss
plot_access $runs $work $plots tt
plot_butterfly $runs $work $plots
plot_retention $runs $work $plots
plot_wake $runs $work $plots
foreach png [lsort [glob -nocomplain -directory $plots *.png]] {
    puts [format "%-40s %6.1f kB" $png [expr {[file size $png] / 1024.0}]]
}
