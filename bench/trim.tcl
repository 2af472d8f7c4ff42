# Production trim bench

set trim_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $trim_root trim pick_code.tcl]
source [file join $trim_root bench spice.tcl]

set trim_target 0.8

proc progress {message} {
    puts "trim: $message"
    flush stdout
}

# Signed error of an output against 0.8 V, in percent.
proc error_pct {out} {
    expr {100.0 * ($out - $::trim_target) / $::trim_target}
}

# Largest magnitude among signed errors.
proc worst_error {errors} {
    if {[llength $errors] == 0} {
        error "no errors to judge"
    }
    set worst 0.0
    foreach value $errors {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Measures by name from an ngspice log, each exactly once, finite and from a
# window inside the run. ngspice keeps a failed measure's old value in later
# expressions, so a failure is an error here and never a figure.
proc read_measures {log names} {
    set found {}
    foreach name $names {
        set lower [string tolower $name]
        foreach line [split $log \n] {
            if {[regexp -nocase "^\\s*(error: measure\\s+$lower\\M|\\.meas\\w*\\s+\\w+\\s+$lower\\M.*failed!)" $line]} {
                error "measure $lower failed: [string trim $line]"
            }
        }
        set lines [regexp -all -inline -nocase -line "^\\s*$lower\\s*=.*$" $log]
        if {[llength $lines] == 0} {
            error "measure $lower is missing from the log"
        }
        if {[llength $lines] > 1} {
            error "measure $lower appears [llength $lines] times in the log"
        }
        set line [lindex $lines 0]
        regexp -nocase "^\\s*$lower\\s*=\\s*(\\S*)" $line -> text
        if {[catch {trim_number "measure $lower" $text} value]} {
            error $value
        }
        if {[regexp -nocase {from=\s*(\S+)\s+to=\s*(\S+)} $line -> from to] && $to < $from} {
            error "measure $lower has a window outside the run"
        }
        dict set found $lower $value
    }
    return $found
}

# Lines of an ngspice log that make its results worthless.
proc log_faults {log} {
    set pattern {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted|no such command|is not a valid|unable to open|undefined parameter|too (few|many) parameters|transient op}
    set faults {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error: measure|^\s*\.meas.*failed!} $line]} {
            continue
        }
        if {[regexp -nocase $pattern $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# Run one deck in a folder and return its measures.
# A deck must run exactly one analysis, at the temperature it asks for.
proc run_deck {folder name lines temp measures} {
    set log [spice_checked $folder $name $lines log_faults]
    set temps [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $log]
    if {[llength $temps] != 2} {
        error "$name.sp ran [expr {[llength $temps] / 2}] analyses, not one"
    }
    if {abs([lindex $temps 1] - $temp) > 0.01} {
        error "$name.sp ran at [lindex $temps 1] C, not $temp C"
    }
    return [read_measures $log $measures]
}

# Regulator deck: supply ramped in 10 us, then the load stepped through
# its levels, each measured at the end of its window.
# The netlist is the same for every run, so the header's mismatch draws
# fall on the same devices in every deck of one sample.
proc regulator_deck {title code vdd temp loads} {
    global env trim_root
    set lines [list \
        "* $title" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $trim_root circuit kahvi_rail.spice]\"" \
        ".temp $temp" \
        "" \
        "* supply ramped in 10 us" \
        "vdd vdd 0 pwl(0 0 10u $vdd)" \
        "" \
        "* reference and bias through real source impedances" \
        "vref vref_source 0 0.6" \
        "rref vref_source vref 1k" \
        "cref vref 0 1p" \
        "ibias 0 ibias 1u" \
        "rbias ibias 0 100meg" \
        "" \
        "* enable and trim pins from the supply, or from ground, through 1 kOhm" \
        "ren vdd en 1k"]
    foreach bit {3 2 1 0} {
        set high [expr {($code >> $bit) & 1}]
        lappend lines "etrim$bit trim_source$bit 0 vdd 0 $high" "rtrim$bit trim_source$bit trim$bit 1k"
    }

    # step the load reference by 1 us ramps, 10 us apart, once the no-load start-up has settled
    set points [list 0 0 10u [expr {[lindex $loads 0] / 20.0}]]
    set windows [list {37u 40u}]
    set time 40
    foreach load [lrange $loads 1 end] {
        lappend points ${time}u [lindex $points end] [expr {$time + 1}]u [expr {$load / 20.0}]
        lappend windows [list [expr {$time + 8}]u [expr {$time + 10}]u]
        incr time 10
    }
    lappend lines \
        "" \
        "* load: kit NMOS mirror 1:20 fed from a reference current; L 4 um keeps it within" \
        "* -2 to +5 % of the reference over corners from 1 to 4 mA, with OUT at 0.8 V against the diode's 0.5-1 V" \
        "iload 0 load_ref pwl([join $points])" \
        "xload_ref load_ref load_ref 0 0 sg13_lv_nmos w=10u l=4u ng=1" \
        "xload load load_ref 0 0 sg13_lv_nmos w=200u l=4u ng=20" \
        "vsense out load 0" \
        "" \
        "xdut vdd 0 vref ibias en trim3 trim2 trim1 trim0 out kahvi_rail" \
        "" \
        ".save v(out) i(vsense)" \
        ".tran 10n [lindex $windows end 1]"
    set index 0
    foreach window $windows {
        lassign $window from to
        lappend lines \
            ".meas tran out_avg$index avg v(out) from=$from to=$to" \
            ".meas tran out_max$index max v(out) from=$from to=$to" \
            ".meas tran out_min$index min v(out) from=$from to=$to" \
            ".meas tran load$index avg i(vsense) from=$from to=$to"
        incr index
    }
    lappend lines ".end"
    return $lines
}

# Measure names of a deck with a number of load windows.
proc window_measures {count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names out_avg$index out_max$index out_min$index load$index
    }
    return $names
}

proc trim_bench {} {
    global env trim_root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $trim_root circuit kahvi_rail.spice] [file join $trim_root trim ratios.tcl]] {
        if {![file exists $path]} {
            error "missing $path"
        }
    }
    source [file join $trim_root trim ratios.tcl]
    set folder $env(SIGNOFF_DIR)
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "this corner"}]
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? ", sample $env(SIGNOFF_SEED)" : ""}]

    # read OUT at code 8, 1.2 V, 27 C, 2 mA
    progress "$corner$seed, code 8 at 1.2 V, 27 C, 2 mA"
    set lines [regulator_deck "kahvi-rail trim reading, code 8, 1.2 V, 27 C, 2 mA" 8 1.2 27 {2e-3}]
    set found [run_deck $folder trim_read $lines 27 [window_measures 1]]
    set reading [dict get $found out_avg0]
    set ripple [expr {[dict get $found out_max0] - [dict get $found out_min0]}]
    progress [format "OUT %.5f V at %.3f mA, %.3f mV peak to peak" $reading [expr {1e3 * [dict get $found load0]}] [expr {1e3 * $ripple}]]
    set load [dict get $found load0]
    if {abs($load - 2e-3) > 0.02e-3 + 0.06 * 2e-3} {
        error [format "load reached %.3f mA, not 2 mA, at the reading" [expr {1e3 * $load}]]
    }
    if {$ripple > 1e-3} {
        error [format "OUT still moves %.2f mV at the reading, so it cannot be trimmed" [expr {1e3 * $ripple}]]
    }
    set untrimmed [error_pct $reading]

    # pick the code and hold it over supply, temperature and load
    set code [pick_code $reading $div_ratios]
    progress "picked code $code"
    set loads {0 1e-3 2e-3 3e-3 4e-3}
    set errors {}
    foreach vdd {1.08 1.32} {
        foreach temp {-20 85} {
            set name [string map {. p - m} "trim_${vdd}v_${temp}c"]
            set lines [regulator_deck "kahvi-rail trimmed, code $code, $vdd V, $temp C, 0-4 mA" $code $vdd $temp $loads]
            set found [run_deck $folder $name $lines $temp [window_measures [llength $loads]]]
            set worst {}
            for {set index 0} {$index < [llength $loads]} {incr index} {
                foreach edge {max min} {
                    lappend worst [error_pct [dict get $found out_$edge$index]]
                }

                # check the load where OUT regulates; elsewhere the error itself tells
                set load [dict get $found load$index]
                set wanted [lindex $loads $index]
                if {abs([error_pct [dict get $found out_min$index]]) > 5 || abs([error_pct [dict get $found out_max$index]]) > 5} {
                    progress [format "OUT out of regulation at %.1f mA, $vdd V, $temp C: %.4f-%.4f V" \
                        [expr {1e3 * $wanted}] [dict get $found out_min$index] [dict get $found out_max$index]]
                } elseif {abs($load - $wanted) > 0.02e-3 + 0.06 * $wanted} {
                    error [format "load reached %.3f mA, not %.3f mA, at $vdd V, $temp C" [expr {1e3 * $load}] [expr {1e3 * $wanted}]]
                }
            }
            lappend errors {*}$worst
            set outs [lmap index [lsearch -all $loads *] {format %.4f [dict get $found out_avg$index]}]
            progress [format "code $code at $vdd V, $temp C: OUT [join $outs {, }] V at 0-4 mA, worst %.3f %%" [worst_error $worst]]
        }
    }

    puts [format "untrimmed_err_pct = %.4f" $untrimmed]
    puts "trim_code = $code"
    puts [format "trimmed_err_pct = %.4f" [worst_error $errors]]
}

# Run only as a script, so that the tests can source the procedures.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch trim_bench message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
