# kahvi-rail check
#
# Runs the Tcl tests, then signoff on every configuration in signoff/, then prints the pending
# list. The last line counts the steps: N passed, N failed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

proc say {message} {
    puts "check: $message"
    flush stdout
}

proc step_result {name ok} {
    if {$ok} {
        incr ::passed
        say "$name passed"
    } else {
        incr ::failed
        say "$name FAILED"
    }
}

# Run a command with its output streamed; return its exit code and its output.
proc run {args} {
    set output ""
    set channel [open |[list {*}$args 2>@1] r]
    fconfigure $channel -buffering line
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code 1
        }
    }
    return [list $code $output]
}

# Check the tools before anything runs on them.
foreach tool {ngspice signoff klayout make iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        say "$tool not found"
        step_result "tool $tool" 0
    }
}

# Run the tcltest files (trim procedure, model parameter extraction); count their cases.
foreach test {tests/trim.test tests/model.test} {
    say $test
    lassign [run [info nameofexecutable] $test] code output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            say "$skip test cases skipped, counted as failed"
            incr failed $skip
        }
        if {$code != 0 && $fail == 0} {
            step_result "$test exit code" 0
        }
    } else {
        step_result "$test summary" 0
    }
}

# Draw the core blocks that the layout configurations read.
say "make layout"
lassign [run make --no-print-directory layout] code output
step_result "make layout" [expr {$code == 0}]

# Measure the two layout rules that the project checks itself.
say "make layout-rules"
lassign [run make --no-print-directory layout-rules] code output
step_result "make layout-rules" [expr {$code == 0 && [regexp {rules: 0 violated or not measured} $output]}]

# Run signoff on each configuration, in the order of their names.
set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not $configurations *.limits.toml]
if {[llength $configurations] == 0} {
    step_result "signoff configurations" 0
}
foreach configuration $configurations {
    say "signoff run $configuration"
    lassign [run signoff run $configuration] code output
    set lines [split [string trim $output] \n]
    set verdict [lindex $lines end]
    say "verdict of $configuration: $verdict"
    step_result "signoff $configuration" [expr {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]}]
}

# Print the pending list: every figure not met and every part not built.
say "signoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    puts [read $channel]
    close $channel
} else {
    say "signoff/pending is missing"
    step_result "signoff/pending" 0
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
