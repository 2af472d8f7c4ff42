# ngspice runs for the Tcl benches

# Write the start-up file that loads the kit's OSDI models on one thread.
proc spice_init {folder {extra {}}} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [concat [list "set num_threads=1"] $extra]
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $kit $name.osdi]
        if {![file exists $path]} {
            error "missing $path"
        }
        lappend lines "osdi $path"
    }
    set file [open [file join $folder .spiceinit] w]
    puts $file [join $lines \n]
    close $file
}

# Write a deck into a folder, run ngspice on it there and keep its log beside it.
# Returns the exit status (0 or 1) and the log; judging the log is the caller's.
# signoff's own start-up file is used when it set one, else one is written here.
proc spice_run {folder name lines {extra {}}} {
    set file [open [file join $folder $name.sp] w]
    puts $file [join $lines \n]
    close $file

    set own [expr {![info exists ::env(SPICE_USERINIT_DIR)]}]
    if {$own} {
        spice_init $folder $extra
        set ::env(SPICE_USERINIT_DIR) $folder
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    if {$own} {
        unset ::env(SPICE_USERINIT_DIR)
    }
    set file [open [file join $folder $name.log] w]
    puts $file $log
    close $file
    return [list $failed $log]
}

# Run a deck as spice_run does and return its log, or raise an error on the first line that the
# caller's fault reader finds, or on ngspice's own failure.
proc spice_checked {folder name lines faults {extra {}}} {
    lassign [spice_run $folder $name $lines $extra] failed log
    set found [$faults $log]
    if {[llength $found] > 0} {
        error "ngspice on $name.sp: [lindex $found 0]"
    }
    if {$failed} {
        error "ngspice failed on $name.sp: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}
