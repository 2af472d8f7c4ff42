# Trim code selection

# Read one finite decimal number, or raise an error naming what and why.
# Tcl's own parser would also take hex, octal and NaN, so the form is checked here first.
proc trim_number {what text} {
    if {[catch {llength $text} words]} {
        error "$what \"$text\" is not a number"
    }
    if {$words == 0} {
        error "$what is empty"
    }
    if {$words > 1} {
        error "$what \"$text\" is not exactly one number"
    }
    set word [string trim $text]
    if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $word]} {
        error "$what \"$word\" is not finite"
    }
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word]} {
        error "$what \"$word\" is not a number"
    }
    scan $word %g value
    if {$value != $value || abs($value) > 1.7976931348623157e308} {
        error "$what \"$word\" is not finite"
    }
    return $value
}

# Index of the predicted output nearest 0.8 V.
# Outputs within 1 nV of each other are a tie, so that rounding in the
# ratios cannot decide it: the code nearer 8 wins, then the lower code.
proc nearest_code {predicted} {
    set target 0.8
    set tie 1e-9

    # try codes in order of preference: 8, 7, 9, 6, 10 and so on
    set order {}
    for {set code 0} {$code < [llength $predicted]} {incr code} {
        lappend order [list [expr {abs($code - 8)}] $code]
    }
    set order [lsort -index 0 -integer [lsort -index 1 -integer $order]]

    set best ""
    foreach pair $order {
        set code [lindex $pair 1]
        set miss [expr {abs([lindex $predicted $code] - $target)}]
        if {$best eq "" || $miss < $best_miss - $tie} {
            set best $code
            set best_miss $miss
        }
    }
    return $best
}

# Code whose predicted OUT is nearest 0.8 V, from OUT read at code 8.
proc pick_code {reading ratios} {
    set out [trim_number "reading" $reading]
    if {$out < 0.5 || $out > 1.1} {
        error "reading [format %g $out] V is outside 0.5-1.1 V"
    }

    # check the table
    if {[catch {llength $ratios} count]} {
        error "ratio table is not a list of numbers"
    }
    if {$count != 16} {
        error "ratio table has $count entries, not 16"
    }
    set values {}
    set code 0
    foreach text $ratios {
        set value [trim_number "ratio at code $code" $text]
        if {$value <= 0 || $value > 1} {
            error "ratio at code $code ([format %g $value]) lies outside 0 to 1"
        }
        lappend values $value
        incr code
    }
    set sense 0
    for {set code 1} {$code < 16} {incr code} {
        set previous [lindex $values [expr {$code - 1}]]
        set value [lindex $values $code]
        if {$value == $previous} {
            error "ratio table is not strictly monotonic: codes [expr {$code - 1}] and $code both hold $value"
        }
        set step [expr {$value > $previous ? 1 : -1}]
        if {$sense == 0} {
            set sense $step
        } elseif {$step != $sense} {
            set way [expr {$sense > 0 ? "increases" : "decreases"}]
            set turn [expr {$sense > 0 ? "decreases" : "increases"}]
            error "ratio table is not monotonic: it $way up to code [expr {$code - 1}] and $turn at code $code"
        }
    }

    # predict OUT at every code
    set mid [lindex $values 8]
    set predicted {}
    foreach value $values {
        lappend predicted [expr {$out * $mid / $value}]
    }
    return [nearest_code $predicted]
}
