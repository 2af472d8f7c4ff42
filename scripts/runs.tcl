# kahvi-rail parallel signoff runs

namespace eval runs {
    variable queue {}
    variable parallel 1
    variable say puts
    variable ended {}
    variable total 0
    variable started 0
    variable finished 0
    variable running 0
    variable done 0
    variable output
    variable begin
}

# Run the jobs, at most parallel at a time, and return when the last one has ended.
# A job is a dict with a label, a folder and a command. The command's output is kept in
# folder/signoff.log, and ended is called with the job, the exit code, the output and the wall
# time in seconds. It returns the progress line for the run, and say prints it.
proc runs::run {jobs count report callback} {
    variable queue $jobs
    variable parallel $count
    variable say $report
    variable ended $callback
    variable total [llength $jobs]
    variable started 0
    variable finished 0
    variable running 0
    variable done 0
    start
    if {!$done} {
        vwait [namespace current]::done
    }
}

# Start runs until enough are going; set done when nothing is left
proc runs::start {} {
    variable queue
    variable parallel
    variable say
    variable total
    variable started
    variable running
    variable done
    variable output
    variable begin
    while {$running < $parallel && [llength $queue] > 0} {
        set queue [lassign $queue job]
        set channel [open |[concat [dict get $job command] {2>@1}] r]
        fconfigure $channel -blocking 0 -buffering line
        incr started
        incr running
        set output($channel) ""
        set begin($channel) [clock milliseconds]
        fileevent $channel readable [list [namespace current]::collect $channel $job]
        {*}$say "\[$started/$total\] start [dict get $job label]"
    }
    if {$running == 0 && [llength $queue] == 0} {
        set done 1
    }
}

# Gather a run's output; at its end, keep its log and hand the run on
proc runs::collect {channel job} {
    variable say
    variable ended
    variable total
    variable finished
    variable running
    variable output
    variable begin
    if {[gets $channel line] >= 0} {
        append output($channel) $line \n
        return
    }
    if {![eof $channel]} {
        return
    }
    set seconds [expr {([clock milliseconds] - $begin($channel)) / 1000.0}]
    set text $output($channel)
    unset output($channel) begin($channel)
    set code [finish $channel]

    set folder [dict get $job folder]
    file mkdir $folder
    set log [open $folder/signoff.log w]
    puts -nonewline $log $text
    close $log

    incr finished
    {*}$say "\[$finished/$total\] [{*}$ended $job $code $text $seconds]"
    incr running -1
    start
}

# Close a command's channel and return its exit code
proc runs::finish {channel} {
    fconfigure $channel -blocking 1
    if {![catch {close $channel} message options]} {
        return 0
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] eq "CHILDSTATUS"} {
        return [lindex $status 2]
    }
    return 1
}
