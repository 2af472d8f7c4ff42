# kahvi-rail datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/runs.tcl

set config scripts/plots.toml
set outdir build/plots
set parallel 2
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set source "schematic, typical"
set credit "(scripts/plots.tcl)"

proc say {message} {
    puts "plots: $message"
    flush stdout
}

proc fail {message} {
    say "FAILED: $message"
    exit 1
}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Find the one line of a deck that equals a given line
proc locate {lines line deck} {
    set found [lsearch -all -exact $lines $line]
    if {[llength $found] != 1} {
        fail "$deck: expected the line \"$line\" once, found it [llength $found] times"
    }
    return [lindex $found 0]
}

proc insert_after {lines line deck added} {
    set index [locate $lines $line $deck]
    return [concat [lrange $lines 0 $index] $added [lrange $lines [expr {$index + 1}] end]]
}

proc replace_line {lines line deck added} {
    set index [locate $lines $line $deck]
    return [concat [lrange $lines 0 [expr {$index - 1}]] $added [lrange $lines [expr {$index + 1}] end]]
}

# Start a scratch deck from a committed bench
proc bench_deck {bench} {
    set deck bench/$bench.sp
    set lines [read_lines $deck]
    return [insert_after $lines "set num_threads=1" $deck \
        [list "set wr_singlescale" "set wr_vecnames"]]
}

# Write the scratch decks
proc write_decks {folder} {
    file mkdir $folder

    # load step, with GATE saved as well
    set lines [bench_deck step]
    set lines [insert_after $lines \
        "save v(out) i(vload) v(xdut.xcore.trip) v(xdut.xcore.ovr) v(xdut.xcore.ea_out) v(vdd)" \
        bench/step.sp [list "save v(xdut.xcore.gate)"]]
    set lines [insert_after $lines "tran 50p 45u 0 0.5n" bench/step.sp \
        [list "wrdata step.dat v(out) v(xdut.xcore.gate) v(xdut.xcore.trip) i(vload)"]]
    write_lines $folder/step.sp $lines

    # start-up, with the soft-start reference saved as well
    set lines [bench_deck startup]
    set lines [insert_after $lines \
        "save v(out) v(en) v(vdd) v(xdut.xcore.trip) v(xdut.xcore.ovr)" \
        bench/startup.sp [list "save v(xdut.xcore.vrefs)"]]
    set lines [insert_after $lines "tran 1n 60u 0 5n" bench/startup.sp \
        [list "wrdata startup.dat v(vdd) v(out) v(xdut.xcore.vrefs) v(en)"]]
    write_lines $folder/startup.sp $lines

    # loop gain at no load and 4 mA; the 0.5 mA run is skipped to save a transient
    set lines [bench_deck loop]
    set lines [insert_after $lines "foreach run 1 2 3" bench/loop.sp \
        [list "  if \$run = 2" "    continue" "  end"]]
    set lines [insert_after $lines "    let ph = cph(tl) * 180 / pi" bench/loop.sp \
        [list "    wrdata loop-\$run gdb ph"]]
    write_lines $folder/loop.sp $lines

    # Supply rejection at 4 mA from the loop bench's seeded operating point. The probe stays
    # closed with no AC drive, and the unit AC source is moved onto the supply for one sweep.
    set lines [bench_deck loop]
    set lines [lreplace $lines 0 0 "* kahvi-rail supply rejection at 4 mA, AC at the settled operating point"]
    set lines [insert_after $lines "foreach run 1 2 3" bench/loop.sp \
        [list "  if \$run < 3" "    continue" "  end"]]
    set lines [insert_after $lines "  if \$bad = 0" bench/loop.sp [list \
        "    alter @vsup\[acmag\] = 1" \
        "    ac dec 40 1k 100meg" \
        "    let psrr = -db(v(out) / v(vdd))" \
        "    let vdd_ac = mag(v(vdd))" \
        "    wrdata psrr.dat psrr vdd_ac" \
        "    alter @vsup\[acmag\] = 0"]]
    write_lines $folder/psrr.sp $lines

    # Output against trim code: the dc bench at 2 mA and no load, its trim pins driven as in
    # the step bench. Each point is appended before the bench's own checks, and 2 mA goes
    # first, so that a no-load run that has not settled still leaves both points.
    set step [read_lines bench/step.sp]
    set first [locate $step "* regulator at trim code {code}, 8 unless a run sets it" bench/step.sp]
    set last [locate $step "rt0 ts0 t0 1k" bench/step.sp]
    set lines [bench_deck dc]
    set lines [lreplace $lines 0 0 "* kahvi-rail output against trim code, no load and 2 mA"]
    set lines [replace_line $lines "* regulator, code 8" bench/dc.sp [lrange $step $first $last]]
    set lines [replace_line $lines "xdut vdd 0 vref ibias en t3 t0 t0 t0 out kahvi_rail" bench/dc.sp {}]
    set lines [replace_line $lines "rt3 vdd t3 1k" bench/dc.sp {}]
    set lines [replace_line $lines "rt0 t0 0 1k" bench/dc.sp {}]
    set lines [insert_after $lines "set loads = ( 0 0.5m 2m 4m )" bench/dc.sp \
        [list "set loads = ( 2m 0 )"]]
    set lines [insert_after $lines \
        "  meas tran ovr_hi max v(xdut.xcore.ovr) from=43u to=45u > /dev/null" bench/dc.sp [list \
        "  let trim_out = -1" \
        "  meas tran trim_out avg v(out) from=43u to=45u > /dev/null" \
        "  echo \"\$load \$&trim_out \$&vlo \$&vhi\" >> trim.dat"]]
    write_lines $folder/trim.sp $lines
}

# Queue the runs, longest first
proc queue_runs {} {
    set queue [list {loop loop {}} {psrr psrr {}} {step step {}} {startup startup {}}]
    foreach code $::codes {
        lappend queue [list trim-$code trim [list --at code=$code]]
    }
    return $queue
}

# Make a queued run into a job for the runner
proc job {run} {
    lassign $run name bench extra
    set out $::outdir/runs/$name
    set command [concat [list signoff sim $::config $bench --corner typical --samples 0 \
        --schematic -j 1 --out $out] $extra]
    return [dict create name $name bench $bench label $name folder $out command $command]
}

# Note the bench's own verdict on a finished run and return its progress line
proc ended {job code text seconds} {
    set verdict [verdict [dict get $job name] [dict get $job bench]]
    if {[figures_only $verdict]} {
        return "[dict get $job name] done ([format %.1f $seconds] s): $verdict"
    }
    return "[dict get $job name] ended with an error ([format %.1f $seconds] s): $verdict"
}

# Folder of a run's ngspice files
proc run_folder {name bench} {
    set folders [glob -nocomplain -type d $::outdir/runs/$name/spec/$bench/*]
    if {[llength $folders] != 1} {
        fail "$name: expected one run folder under $::outdir/runs/$name/spec/$bench, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# Read a wrdata file, check its columns and its reach, and return its path
proc check_data {name bench file columns scale_end} {
    set path [run_folder $name $bench]/$file
    if {![file exists $path]} {
        fail "$name: no $file, so the analysis did not finish (see [file dirname $path]/run.log)"
    }
    set lines [read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        fail "$name: $file holds the vectors {$header}, expected {$columns}"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] < 10} {
        fail "$name: $file holds only [llength $rows] points"
    }
    foreach row $rows {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $columns]} {
            fail "$name: $file has a short row: $row"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "$name: $file has a value that is not a number: $row"
            }
        }
    }
    set reach [lindex [regexp -all -inline {\S+} [lindex $rows end]] 0]
    if {$reach < 0.999 * $scale_end} {
        fail "$name: $file ends at $reach, short of $scale_end"
    }
    return $path
}

proc gnuplot {name script} {
    set path $::outdir/$name.gp
    write_lines $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot on $path: $message"
    }
    set png $::outdir/$name.png
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    say "drew $name ([expr {[file size $png] / 1024}] kB)"
}

proc terminal {name} {
    return [list \
        "set terminal pngcairo size 900,600 font 'Sans,10' linewidth 1.5" \
        "set output '$::outdir/$name.png'" \
        "set grid lc rgb '#d0d0d0'"]
}

# Line that signoff printed for a run, without its name
proc verdict {name bench} {
    set path $::outdir/runs/$name/signoff.log
    if {![file exists $path]} {
        fail "$name: no $path, so the run was never made"
    }
    set text [join [read_lines $path] \n]
    foreach candidate [split $text \n] {
        if {[string match "$bench *: *" $candidate]} {
            return [string range $candidate [expr {[string first ": " $candidate] + 2}] end]
        }
    }
    return "signoff printed no result: [lindex [split [string trim $text] \n] end]"
}

proc figures_only {verdict} {
    return [regexp {^([A-Za-z_][A-Za-z0-9_.]*=[-+0-9.eE]+(, |$))+$} $verdict]
}

# Figure printed by a run under a name, or empty
proc figure {name bench key} {
    if {[regexp "(?:^|, )$key=(\[-+0-9.eE\]+)" [verdict $name $bench] -> value]} {
        return $value
    }
    return ""
}

# Linear interpolation of column y at x in a two-column table
proc interpolate {path x} {
    set previous {}
    foreach row [lrange [read_lines $path] 1 end] {
        lassign [regexp -all -inline {\S+} $row] xx yy
        if {$xx >= $x} {
            if {$previous eq ""} {
                return $yy
            }
            lassign $previous x0 y0
            return [expr {$y0 + ($yy - $y0) * ($x - $x0) / ($xx - $x0)}]
        }
        set previous [list $xx $yy]
    }
    fail "$path does not reach $x"
}

# Draw the load step
proc draw_step {} {
    set data [check_data step step step.dat {time v(out) v(xdut.xcore.gate) v(xdut.xcore.trip) i(vload)} 45e-6]
    set script [terminal plot-step]
    lappend script \
        "set multiplot layout 3,1 title \"Load step 0 to 4 to 0.5 mA, 10 ns edges\\n$::source, bench/step.sp $::credit\"" \
        "set xrange \[39.9:42\]" \
        "set lmargin 10" \
        "set format x ''" \
        "set key bottom right" \
        "set ylabel 'OUT (V)'" \
        "set ytics 0.1" \
        "plot '$data' using (\$1*1e6):2 with lines lc rgb '#1f4e9c' title 'OUT'" \
        "set ylabel 'V'" \
        "set yrange \[-0.1:1.3\]" \
        "set ytics 0.2" \
        "set key at graph 0.98,0.5 right top" \
        "plot '$data' using (\$1*1e6):3 with lines lc rgb '#b03a2e' title 'GATE', \
            '' using (\$1*1e6):4 with lines lc rgb '#6c6c6c' title 'TRIP'" \
        "set autoscale y" \
        "set format x '%g'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'load (mA)'" \
        "set ytics 1" \
        "set key default" \
        "set key top right" \
        "set yrange \[-0.3:4.5\]" \
        "plot '$data' using (\$1*1e6):(\$5*1e3) with lines lc rgb '#2e7d32' title 'load current'" \
        "unset multiplot"
    gnuplot plot-step $script
}

# Draw the loop gain at no load and 4 mA
proc draw_loop {} {
    set noload [check_data loop loop loop-1 {frequency gdb ph} 1e9]
    set heavy [check_data loop loop loop-3 {frequency gdb ph} 1e9]
    set titles {}
    foreach {key fc label} {pm_noload_deg fc_noload_khz "no load" pm_4ma_deg fc_4ma_khz "4 mA"} {
        set pm [figure loop loop $key]
        set crossing [figure loop loop $fc]
        if {$pm eq "" || $crossing eq ""} {
            fail "loop: the bench printed no $key or $fc ([verdict loop loop])"
        }
        if {$crossing >= 1000} {
            set crossing [format "%.2f MHz" [expr {$crossing / 1000.0}]]
        } else {
            set crossing [format "%.1f kHz" $crossing]
        }
        lappend titles [format "%s, phase margin %.0f deg at %s" $label $pm $crossing]
    }
    set script [terminal plot-loop]
    lappend script \
        "set multiplot layout 2,1 title \"Loop gain at the ea input (Tian probe)\\n$::source, bench/loop.sp $::credit\"" \
        "set logscale x" \
        "set xrange \[*:1e9\]" \
        "set format x ''" \
        "set lmargin 10" \
        "set ylabel 'gain (dB)'" \
        "set key top right" \
        "plot '$noload' using 1:2 with lines lc rgb '#1f4e9c' title '[lindex $titles 0]', \
            '$heavy' using 1:2 with lines lc rgb '#b03a2e' title '[lindex $titles 1]', \
            0 with lines dt 2 lc rgb '#6c6c6c' notitle" \
        "set format x '10^{%T}'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'phase (deg)'" \
        "set key bottom left" \
        "plot '$noload' using 1:3 with lines lc rgb '#1f4e9c' title 'no load', \
            '$heavy' using 1:3 with lines lc rgb '#b03a2e' title '4 mA', \
            -180 with lines dt 2 lc rgb '#6c6c6c' notitle" \
        "unset multiplot"
    gnuplot plot-loop $script
}

# Draw the supply rejection at 4 mA
proc draw_psrr {} {
    set data [check_data psrr psrr psrr.dat {frequency psrr vdd_ac} 1e8]
    foreach row [lrange [read_lines $data] 1 end] {
        if {abs([lindex [regexp -all -inline {\S+} $row] 2] - 1.0) > 1e-6} {
            fail "psrr: the AC drive on VDD is not 1 V: $row"
        }
    }
    set at1meg [interpolate $data 1e6]
    set label [format "%.1f dB at 1 MHz" $at1meg]
    say "psrr: $label"
    set script [terminal plot-psrr]
    lappend script \
        "set title \"Supply rejection at 4 mA, AC at the settled operating point\\n$::source, AC from bench/loop.sp $::credit\"" \
        "set logscale x" \
        "set xrange \[1e3:1e8\]" \
        "set format x '10^{%T}'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'PSRR (dB)'" \
        "set key top right" \
        "set label 1 '$label' at 1e6,$at1meg offset 1,1" \
        "set label 2 'specification, at least 18 dB at 1 MHz' at 1.5e3,18 offset 0,0.8 tc rgb '#b03a2e'" \
        "plot '$data' using 1:2 with lines lc rgb '#1f4e9c' title 'PSRR, 4 mA', \
            18 with lines dt 2 lc rgb '#b03a2e' notitle, \
            '-' using 1:2 with points pt 7 ps 1.2 lc rgb '#1f4e9c' notitle" \
        "1e6 $at1meg" \
        "e"
    gnuplot plot-psrr $script
}

# Draw the start-up
proc draw_startup {} {
    set data [check_data startup startup startup.dat {time v(vdd) v(out) v(xdut.xcore.vrefs) v(en)} 60e-6]
    set script [terminal plot-startup]
    lappend script \
        "set title \"Start-up from a 10 us supply ramp, EN low from 40 to 41 us, no load\\n$::source, bench/startup.sp $::credit\"" \
        "set xrange \[0:60\]" \
        "set yrange \[-0.05:1.35\]" \
        "set xlabel 'time (us)'" \
        "set ylabel 'V'" \
        "set key at 38,0.45 right" \
        "plot '$data' using (\$1*1e6):2 with lines lc rgb '#6c6c6c' title 'VDD', \
            '' using (\$1*1e6):5 with lines dt 3 lc rgb '#2e7d32' title 'EN', \
            '' using (\$1*1e6):4 with lines lc rgb '#e08a00' title 'VREFS (soft start)', \
            '' using (\$1*1e6):3 with lines lc rgb '#1f4e9c' title 'OUT'"
    gnuplot plot-startup $script
}

# Gather the trim points and draw OUT against code
proc draw_trim {} {
    set table $::outdir/trim.dat
    set rows [list "# code out_noload low_noload high_noload out_2ma"]
    foreach code $::codes {
        set path [run_folder trim-$code trim]/trim.dat
        if {![file exists $path]} {
            fail "trim-$code: no trim.dat, so no load was measured ([verdict trim-$code trim])"
        }
        set points {}
        foreach row [read_lines $path] {
            lassign [regexp -all -inline {\S+} $row] load out low high
            if {![string is double -strict $out] || ![string is double -strict $low] || ![string is double -strict $high]} {
                fail "trim-$code: unreadable point: $row"
            }
            dict set points [expr {$load > 0 ? "heavy" : "none"}] [list $out $low $high]
        }
        if {![dict exists $points none] || ![dict exists $points heavy]} {
            fail "trim-$code: the run stopped before both loads were measured ([verdict trim-$code trim])"
        }
        lappend rows "$code [dict get $points none] [lindex [dict get $points heavy] 0]"
    }
    write_lines $table $rows
    set script [terminal plot-trim]
    lappend script \
        "set title \"Output against trim code\\n$::source, bench/dc.sp with the trim pins of bench/step.sp $::credit\"" \
        "set xrange \[-0.5:15.5\]" \
        "set xtics 1" \
        "set xlabel 'trim code'" \
        "set ylabel 'OUT (V)'" \
        "set key top left" \
        "plot '$table' using 1:2:3:4 with yerrorlines pt 7 lc rgb '#1f4e9c' title 'no load (bars: least to greatest over the last 2 us)', \
            '' using 1:5 with linespoints pt 5 lc rgb '#b03a2e' title '2 mA', \
            0.8 with lines dt 2 lc rgb '#6c6c6c' title 'target 0.8 V'"
    gnuplot plot-trim $script
}

# Check the tools
if {[catch {exec gnuplot --version} version]} {
    fail "gnuplot is not installed (make plots installs it)"
}
say "using $version"

# Write the decks and run them; --draw draws again from the runs in build/plots, for trying
# out the plots
set started_at [clock seconds]
if {[lindex $argv 0] eq "--draw"} {
    say "drawing from the runs in $outdir/runs"
} else {
    file delete -force $outdir

    # Copy the schematics and write the decks first, so that an edit in circuit/ or bench/
    # during the runs cannot mix two versions of the design in one set of plots. The decks
    # include ../circuit/kahvi_rail.spice, which is then the copy.
    file mkdir $outdir/circuit
    foreach path [glob circuit/*.spice] {
        file copy $path $outdir/circuit
    }
    write_decks $outdir/decks
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[catch {exec git diff --quiet HEAD -- circuit bench}]} {
        say "copied the schematics and wrote the decks from commit $commit with local changes"
    } else {
        say "copied the schematics and wrote the decks from commit $commit"
    }

    set jobs [lmap run [queue_runs] {job $run}]
    say "[llength $jobs] runs at typical on the schematic, $parallel at a time, output in $outdir/runs"
    runs::run $jobs $parallel say ended
}

# Draw every plot, then replace those in doc/ only when all five are drawn
draw_step
draw_loop
draw_psrr
draw_startup
draw_trim
foreach name {plot-step plot-loop plot-psrr plot-startup plot-trim} {
    file copy -force $outdir/$name.png doc/$name.png
}
say "copied the five plots into doc/"

# List the runs that the bench's own checks stopped after the analysis. Their waveforms were
# checked on their own above, so these are notes, never failures.
foreach job [queue_runs] {
    lassign $job name bench
    set verdict [verdict $name $bench]
    if {![figures_only $verdict]} {
        say "note: drawn, but the bench's own check stopped $name: $verdict"
    }
}
say "done in [expr {[clock seconds] - $started_at}] s"
