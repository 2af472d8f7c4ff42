# Trim procedure and bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim]
source [file join $root bench trim.tcl]

customMatch contains {apply {{expected actual} {expr {[string first $expected $actual] >= 0}}}}
customMatch numbers {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach {name value} $expected {
        if {![dict exists $actual $name] || abs([dict get $actual $name] - $value) > 1e-12 * abs($value)} {
            return 0
        }
    }
    return 1
}}}

# Read a case file into a list of cases, each a dictionary. A line is a key
# and the rest of the line; "case" starts a case and "table" names a ratio
# table for later cases. Anything else is an error, so a garbled file fails.
proc read_cases {path} {
    set file [open $path]
    set text [read $file]
    close $file

    set tables {}
    set found {}
    set case {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\w+)(?: (.*))?$} $line -> key rest]} {
            error "[file tail $path]:$number: cannot read \"$line\""
        }
        switch -- $key {
            table {
                if {[llength $rest] == 1} {
                    if {![dict exists $tables $rest]} {
                        error "[file tail $path]:$number: no table named $rest"
                    }
                    dict set case ratios [dict get $tables $rest]
                } else {
                    dict set tables [lindex $rest 0] [lrange $rest 1 end]
                }
            }
            case {
                if {[dict size $case] > 0} {
                    lappend found $case
                }
                set case [dict create name $rest line $number]
            }
            reading - ratios - predicted - names - expect {
                if {[dict size $case] == 0} {
                    error "[file tail $path]:$number: $key before any case"
                }
                dict set case $key $rest
            }
            log {
                dict append case log $rest\n
            }
            default {
                error "[file tail $path]:$number: unknown key $key"
            }
        }
    }
    if {[dict size $case] > 0} {
        lappend found $case
    }
    if {[llength $found] == 0} {
        error "[file tail $path] holds no cases"
    }
    return $found
}

# Make one test of a case: the call that it names, and the code or the
# message fragment that it expects.
proc case_test {file case} {
    set name $file-[dict get $case name]
    if {![dict exists $case expect]} {
        test $name "case at line [dict get $case line]" -body {
            error "the case expects nothing"
        } -result {}
        return
    }
    if {[dict exists $case predicted]} {
        set body [list nearest_code [dict get $case predicted]]
    } elseif {[dict exists $case names]} {
        set body [list read_measures [dict get $case log] [dict get $case names]]
    } elseif {[dict exists $case reading] && [dict exists $case ratios]} {
        set body [list pick_code [dict get $case reading] [dict get $case ratios]]
    } else {
        set body [list error "the case at line [dict get $case line] lacks a reading or a table"]
    }

    set expect [dict get $case expect]
    set outcome [string range $expect [string length [lindex $expect 0]]+1 end]
    switch -- [lindex $expect 0] {
        code {
            test $name "case at line [dict get $case line]" -body $body -result $outcome
        }
        measures {
            test $name "case at line [dict get $case line]" -body $body -match numbers -result $outcome
        }
        error {
            test $name "case at line [dict get $case line]" -body $body \
                -returnCodes error -match contains -result $outcome
        }
        default {
            test $name "case at line [dict get $case line]" -body [list error "unknown expectation \"$expect\""] -result {}
        }
    }
}

# run every case file; a missing or unreadable one is a failed test
foreach file {known orders ties garbled measures} {
    set path [file join $cases $file.cases]
    if {[catch {read_cases $path} found]} {
        puts "trim.test: cannot read tests/cases/trim/$file.cases"
        test $file-cases "read tests/cases/trim/$file.cases" -body [list error $found] -result {}
        continue
    }
    puts "trim.test: [llength $found] cases from tests/cases/trim/$file.cases"
    foreach case $found {
        case_test $file $case
    }
}

# error figures
puts "trim.test: error figures"
test error-pct-high "0.808 V is 1 % high" -body {
    format %.9f [error_pct 0.808]
} -result 1.000000000
test error-pct-low "0.792 V is 1 % low" -body {
    format %.9f [error_pct 0.792]
} -result -1.000000000
test worst-negative-last "worst of 0.3 and -0.5" -body {
    worst_error {0.3 -0.5}
} -result 0.5
test worst-negative-first "worst of -0.5 and 0.3" -body {
    worst_error {-0.5 0.3}
} -result 0.5
test worst-positive-first "worst of 0.5 and -0.3" -body {
    worst_error {0.5 -0.3}
} -result 0.5
test worst-positive-last "worst of -0.3 and 0.5" -body {
    worst_error {-0.3 0.5}
} -result 0.5
test worst-empty "no errors to judge" -body {
    worst_error {}
} -returnCodes error -match contains -result "no errors"

# generated table
puts "trim.test: trim/ratios.tcl"
test ratios-header "the table says where it comes from" -body {
    set file [open [file join $root trim ratios.tcl]]
    set first [gets $file]
    close $file
    string match "*generated by trim/make_ratios.tcl*do not edit*" $first
} -result 1
test ratios-table "16 ratios falling with code, code 8 kept at 0.8 V" -body {
    source [file join $root trim ratios.tcl]
    list [llength $div_ratios] [pick_code 0.8 $div_ratios] \
        [expr {[lindex $div_ratios 0] > [lindex $div_ratios 15]}]
} -result {16 8 1}
test ratios-steps "every step raises OUT by 0.1-0.8 %" -body {
    source [file join $root trim ratios.tcl]
    set bad {}
    for {set code 1} {$code < 16} {incr code} {
        set step [expr {100 * ([lindex $div_ratios [expr {$code - 1}]] / [lindex $div_ratios $code] - 1)}]
        if {$step < 0.1 || $step > 0.8} {
            lappend bad $code [format %.3f $step]
        }
    }
    set bad
} -result {}
test ratios-current "the table matches circuit/div.spice as it stands" -body {
    set fresh [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kahvi-rail-ratios-[pid].tcl]
    exec tclsh [file join $root trim make_ratios.tcl] $fresh
    set file [open $fresh]
    set made [read $file]
    close $file
    file delete $fresh
    set file [open [file join $root trim ratios.tcl]]
    set kept [read $file]
    close $file
    expr {$made eq $kept}
} -result 1
test ratios-reach "codes 0 and 15 reach at least 2.5 % either way" -body {
    source [file join $root trim ratios.tcl]
    set middle [lindex $div_ratios 8]
    list [expr {$middle / [lindex $div_ratios 0] < 0.975}] [expr {$middle / [lindex $div_ratios 15] > 1.025}]
} -result {1 1}

# decks through ngspice, on the divider alone
puts "trim.test: ngspice on circuit/div.spice"
set kit [expr {[info exists env(PDK_ROOT)] ? "$env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" : "PDK_ROOT-is-not-set"}]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kahvi-rail-trim-test-[pid]]
file mkdir $folder

proc divider_deck {temp code measures} {
    global kit root
    set bits {}
    foreach bit {3 2 1 0} {
        lappend bits [expr {($code >> $bit) & 1 ? "high" : "0"}]
    }
    return [list \
        "* divider at code $code" \
        ".lib $kit/cornerMOSlv.lib mos_tt" \
        ".lib $kit/cornerRES.lib res_typ" \
        ".lib $kit/cornerCAP.lib cap_typ" \
        ".temp $temp" \
        ".include [file join $root circuit div.spice]" \
        "vout out 0 pwl(0 0 10u 0.8)" \
        "vhigh high 0 1.2" \
        "xdiv out 0 fc fb fo [join $bits] div" \
        ".tran 100n 20u" \
        {*}$measures \
        ".end"]
}

test deck-known-tap "FB at code 8 is 0.8 V * 63 / 84 = 0.6 V" -body {
    set lines [divider_deck 27 8 {".meas tran fb_avg avg v(fb) from=15u to=20u"}]
    set found [run_deck $folder tap $lines 27 fb_avg]
    expr {abs([dict get $found fb_avg] - 0.6) < 1e-3}
} -result 1
test deck-lsb-order "FB at code 1 is 0.8 V * 70 / 91 = 0.615 V, not code 8's" -body {
    set lines [divider_deck 27 1 {".meas tran fb_avg avg v(fb) from=15u to=20u"}]
    set found [run_deck $folder lsb $lines 27 fb_avg]
    expr {abs([dict get $found fb_avg] - 0.6154) < 1.5e-3}
} -result 1
test deck-window-outside "a window past the run fails" -body {
    set lines [divider_deck 27 8 {".meas tran fb_late avg v(fb) from=25u to=30u"}]
    run_deck $folder late $lines 27 fb_late
} -returnCodes error -match contains -result "window outside the run"
test deck-failed-measure "a crossing that never comes fails" -body {
    set lines [divider_deck 27 8 {".meas tran fb_cross when v(fb)=2"}]
    run_deck $folder cross $lines 27 fb_cross
} -returnCodes error -match contains -result "measure fb_cross failed"
test deck-missing-measure "a measure the deck never makes fails" -body {
    set lines [divider_deck 27 8 {".meas tran fb_avg avg v(fb) from=15u to=20u"}]
    run_deck $folder absent $lines 27 {fb_avg fo_avg}
} -returnCodes error -match contains -result "measure fo_avg is missing"
test deck-wrong-temperature "a deck that runs at another temperature fails" -body {
    set lines [divider_deck 85 8 {".meas tran fb_avg avg v(fb) from=15u to=20u"}]
    run_deck $folder hot $lines 27 fb_avg
} -returnCodes error -match contains -result "ran at 85"
test deck-broken "an unknown subcircuit fails" -body {
    set lines [divider_deck 27 8 {".meas tran fb_avg avg v(fb) from=15u to=20u"}]
    lset lines 8 "xdiv out 0 fc fb fo high 0 0 0 nokit_div"
    run_deck $folder broken $lines 27 fb_avg
} -returnCodes error -match contains -result "ngspice"
file delete -force $folder

# regulator deck text
puts "trim.test: regulator deck"
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
test deck-trim-bits "code 5 drives TRIM2 and TRIM0 high" -body {
    set lines [regulator_deck "code 5" 5 1.2 27 {0}]
    lmap bit {3 2 1 0} {lindex [lsearch -inline -regexp $lines "^etrim$bit "] end}
} -result {0 1 0 1}
test deck-load-steps "the mirror reference steps 0, 50, 100 and 200 uA" -body {
    set lines [regulator_deck "loads" 8 1.2 27 {0 1e-3 2e-3 4e-3}]
    regexp {^iload 0 load_ref pwl\((.*)\)$} [lsearch -inline -regexp $lines {^iload }] -> points
    lmap {time value} $points {expr {$value * 1e6}}
} -result {0.0 0.0 0.0 50.0 50.0 100.0 100.0 200.0}
test deck-windows "every window ends inside the run" -body {
    set lines [regulator_deck "loads" 8 1.2 27 {0 1e-3 2e-3 3e-3 4e-3}]
    regexp {^\.tran \S+ (\S+)u$} [lsearch -inline -regexp $lines {^\.tran }] -> stop
    set late {}
    foreach line [lsearch -all -inline -regexp $lines {^\.meas }] {
        regexp {to=(\S+)u} $line -> to
        if {$to > $stop} {
            lappend late $line
        }
    }
    list $stop [llength [lsearch -all -regexp $lines {^\.meas }]] $late
} -result {80 20 {}}
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)

# fail on any failed or skipped test
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
