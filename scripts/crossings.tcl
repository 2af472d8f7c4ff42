# kahvi-rail corner crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/runs.tcl

# Take another configuration and document from the command line, for trying the script out
set config [expr {$argc > 0 ? [lindex $argv 0] : "scripts/crossings.toml"}]
set document [expr {$argc > 1 ? [lindex $argv 1] : "doc/corner-crossings.md"}]
set outdir build/crossings
set parallel 2

proc say {message} {
    puts "crossings: $message"
    flush stdout
}

# Read the corners and benches from the configuration
proc read_config {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set benches {}
    set section ""
    set entry {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([a-z]+)\]\]?$} $line -> name]} {
            if {$section eq "corner"} {
                lappend corners $entry
            } elseif {$section eq "bench"} {
                lappend benches $entry
            }
            set section $name
            set entry {}
        } elseif {[regexp {^([a-z_]+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set entry $key $value
        }
    }
    return [list $corners $benches]
}

lassign [read_config $config] corners benches

# Take every corner but typical as a crossing
set crossings {}
foreach corner $corners {
    if {[dict get $corner name] ne "typical"} {
        lappend crossings $corner
    }
}
if {[llength $crossings] == 0 || [llength $benches] == 0} {
    say "no crossing or no bench in $config"
    exit 1
}

# Queue one run for each bench and crossing
set jobs {}
foreach bench $benches {
    foreach crossing $crossings {
        set name [dict get $bench name]
        set where [dict get $crossing name]
        set out $outdir/$name-$where
        lappend jobs [dict create bench $name crossing $where label "$name at $where" folder $out \
            command [list signoff sim $config $name --corner $where --samples 0 --schematic -j 1 --out $out]]
    }
}
set total [llength $jobs]
array set result {}

# Note the sources as they stand when the runs start
set commit [string trim [exec git rev-parse --short HEAD]]
if {[catch {exec git diff --quiet HEAD -- circuit bench}]} {
    set source "commit $commit with local changes"
} else {
    set source "commit $commit"
}

file delete -force $outdir
file mkdir $outdir
say "$total runs of [llength $benches] benches at [llength $crossings] crossings, $parallel at a time, output in $outdir"

# Record a finished run's result and return its progress line
proc ended {job code text seconds} {
    set bench [dict get $job bench]
    set crossing [dict get $job crossing]
    set entry [judge $bench $crossing $code $text [dict get $job folder]]
    dict set entry seconds $seconds
    set ::result($bench,$crossing) $entry
    if {[dict get $entry ok]} {
        return "$bench at $crossing: [join [dict get $entry figures] {, }] ([format %.1f $seconds] s)"
    }
    return "$bench at $crossing FAILED: [dict get $entry reason] ([format %.1f $seconds] s)"
}

# Take the figures from signoff's line for the run, and treat anything else as a failure.
# A deck that prints nothing still leaves signoff with exit 0, so the line is read, never the exit code alone.
proc judge {bench crossing code text out} {
    set figures {}
    set reason ""
    set line ""
    foreach candidate [split $text \n] {
        if {[string match "$bench $crossing: *" $candidate]} {
            set line [string range $candidate [string length "$bench $crossing: "] end]
        }
    }
    if {$line eq ""} {
        set tail [lrange [split [string trim $text] \n] end-2 end]
        set reason "signoff printed no result (exit $code): [join $tail { / }]"
    } else {
        foreach item [split $line ,] {
            set item [string trim $item]
            if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)=([-+0-9.eE]+|nan|inf|-inf)$} $item -> name value]} {
                lappend figures "$name = $value"
            } else {
                set figures {}
                set reason $line
                break
            }
        }
        if {$reason eq "" && [llength $figures] == 0} {
            set reason "no figure: $line"
        }
        if {$reason eq "" && $code != 0} {
            set reason "signoff exited with $code after printing figures"
        }
    }
    if {$reason eq ""} {
        return [dict create ok 1 figures $figures reason ""]
    }

    # Add the last error lines and any figures that the deck printed before it stopped.
    set printed {}
    set errors {}
    set path $out/spec/$bench/$crossing/run.log
    if {[file exists $path]} {
        set channel [open $path r]
        foreach logline [split [read $channel] \n] {
            set logline [string trim $logline]
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)$} $logline -> name value]} {
                lappend printed "$name = $value"
            } elseif {[regexp -nocase {error|not finished|interrupted|too small|abort} $logline]} {
                lappend errors $logline
            }
        }
        close $channel
    }
    set kept {}
    foreach error [lrange $errors end-2 end] {
        if {[string first $error $reason] < 0} {
            lappend kept $error
        }
    }
    set errors $kept
    if {[llength $errors] > 0} {
        append reason " (log: [join $errors { / }])"
    }
    return [dict create ok 0 figures $printed reason $reason]
}

# Run every job, two at a time
runs::run $jobs $parallel say ended

# Describe the crossings for the document
proc describe {crossing} {
    set text "[dict get $crossing name] ([dict get $crossing process], [dict get $crossing vdd] V, [dict get $crossing temp] C"
    if {[dict exists $crossing res]} {
        append text ", resistors, capacitors and HBTs [dict get $crossing res]"
    } else {
        append text ", typical passives"
    }
    return "$text)"
}

# Escape a table cell
proc cell {text} {
    return [string map [list | \\| \n " "] $text]
}

# Write the document
set names {}
foreach crossing $crossings {
    lappend names [describe $crossing]
}

set failed 0
set rows {}
foreach bench $benches {
    set name [dict get $bench name]
    foreach crossing $crossings {
        set where [dict get $crossing name]
        set entry $result($name,$where)
        set seconds [format %.1f [dict get $entry seconds]]
        if {[dict get $entry ok]} {
            set shown [join [dict get $entry figures] ", "]
        } else {
            incr failed
            set shown "FAILED: [dict get $entry reason]"
            if {[llength [dict get $entry figures]] > 0} {
                append shown ". Printed before it stopped: [join [dict get $entry figures] {, }]"
            }
        }
        lappend rows "| $name | $where | [cell $shown] | $seconds |"
    }
}

set channel [open $document w]
puts $channel "# Corner crossings"
puts $channel ""
puts $channel "This file is generated by scripts/crossings.tcl (make crossings) and must not be edited by hand."
puts $channel ""
puts $channel "Each block's own bench was run once at every crossing in $config, on the schematics in circuit/\
    with the benches in bench/, both at $source, without mismatch and outside CI. The crossings are [join [lrange $names 0 end-1] {, }] and [lindex $names end].\
    Each run is `signoff sim $config BENCH --corner CROSSING --samples 0 --schematic -j 1`, with its logs in $outdir/BENCH-CROSSING/.\
    A run that stopped with an error, ran out of time or printed no figure is listed as failed, with the reason signoff gave\
    and the last error lines of its log. The wall time is that of the whole signoff call.\
    $failed of $total runs failed."
puts $channel ""
puts $channel "| Bench | Crossing | Figures | Wall time (s) |"
puts $channel "|---|---|---|---|"
foreach row $rows {
    puts $channel $row
}
close $channel

say "wrote $document: $total runs, $failed failed"
exit [expr {$failed > 0}]
