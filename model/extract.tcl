# Model parameter extraction

set extract_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $extract_root trim pick_code.tcl]
source [file join $extract_root bench spice.tcl]

# Lines of an ngspice log that void its results.
proc spice_faults {log} {
    set pattern {^\s*(error|fatal)\M|failed!|timestep too small|simulation\(s\) aborted|no such (command|vector)|is not a valid|unable to open|cannot open|undefined parameter|too (few|many) parameters|transient op}
    set faults {}
    foreach line [split $log \n] {
        if {[regexp -nocase $pattern $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# Figures printed as "name = number" in a log, each exactly once.
# A failed measure leaves its old value behind in ngspice, so any failure voids the whole log.
proc spice_results {log names} {
    foreach line [split $log \n] {
        if {[regexp -nocase {failed!|^\s*error: measure} $line]} {
            error "a measure failed: [string trim $line]"
        }
    }
    return [named_numbers $log $names "the log" -nocase]
}

# Numbers printed as "name = number" in a text, each name exactly once; ngspice prints its
# measures in lower case, so its logs are read with -nocase.
proc named_numbers {text names where args} {
    set found {}
    foreach name $names {
        set lines [regexp -all -inline -line {*}$args "^\\s*$name\\s*=.*$" $text]
        if {[llength $lines] == 0} {
            error "$name is missing from $where"
        }
        if {[llength $lines] > 1} {
            error "$name appears [llength $lines] times in $where"
        }
        regexp {=(.*)$} [lindex $lines 0] -> value
        dict set found $name [trim_number $name $value]
    }
    return $found
}

# Rows of a table written by ngspice's wrdata with one scale column and a header line.
# The header must name exactly the columns asked for, after the scale.
proc read_table {path columns} {
    if {![file exists $path]} {
        error "table [file tail $path] is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "table [file tail $path] has fewer than two rows"
    }
    set header [lrange [lindex $lines 0] 1 end]
    if {[string tolower $header] ne [string tolower $columns]} {
        error "table [file tail $path] has columns \"$header\", not \"$columns\""
    }
    set width [expr {[llength $columns] + 1}]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "table [file tail $path], line $number: not $width numbers"
        }
        set row {}
        foreach word $line {
            lappend row [trim_number "table [file tail $path], line $number" $word]
        }
        lappend rows $row
    }
    return $rows
}

# Scale value at the first crossing of a level by one column, by linear interpolation.
# edge is rise or fall; only crossings with the scale inside from..to count.
proc crossing {rows column level edge {from -1e300} {to 1e300}} {
    if {$edge ni {rise fall}} {
        error "edge \"$edge\" is neither rise nor fall"
    }
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        set y [lindex $row $column]
        if {$x < $from || $x > $to} {
            set previous {}
            continue
        }
        if {$previous ne {}} {
            lassign $previous x0 y0
            set hit [expr {$edge eq "rise" ? ($y0 < $level && $y >= $level) : ($y0 > $level && $y <= $level)}]
            if {$hit} {
                return [expr {$x0 + ($x - $x0) * ($level - $y0) / double($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    error "no $edge through $level in column $column"
}

# Column value at a scale value, by linear interpolation.
proc value_at {rows column x} {
    set previous {}
    foreach row $rows {
        set x1 [lindex $row 0]
        set y1 [lindex $row $column]
        if {$x1 == $x} {
            return $y1
        }
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {($x0 < $x && $x < $x1) || ($x1 < $x && $x < $x0)} {
                return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
            }
        }
        set previous [list $x1 $y1]
    }
    error "scale value $x is outside the table"
}

# Least-squares slope of a column against the scale, over the rows within span of x.
proc slope_at {rows column x span} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach row $rows {
        set u [expr {[lindex $row 0] - $x}]
        if {abs($u) > $span} {
            continue
        }
        set y [lindex $row $column]
        incr n
        set sx [expr {$sx + $u}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $u * $u}]
        set sxy [expr {$sxy + $u * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$n < 3 || $denominator <= 0} {
        error "fewer than three points within $span of $x"
    }
    return [expr {($n * $sxy - $sx * $sy) / $denominator}]
}

# Value of largest magnitude, sign kept.
proc largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set best [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($best)} {
            set best $value
        }
    }
    return $best
}

# Delay, threshold and hysteresis of a comparator from one transient table.
# Column 1 is the input less the reference, column 2 the output. The input crosses zero on
# the given edge inside the fast window (delay to the output's rising half level), then
# ramps slowly through the threshold and back inside the slow window.
proc comparator_figures {rows edge fast slow half} {
    lassign $fast fast_from fast_to
    lassign $slow slow_from slow_to
    set back [expr {$edge eq "fall" ? "rise" : "fall"}]

    # delay on the fast ramp
    set input_time [crossing $rows 1 0.0 $edge $fast_from $fast_to]
    set output_time [crossing $rows 2 $half rise $fast_from $fast_to]
    set delay [expr {$output_time - $input_time}]

    # threshold and release on the slow ramps
    set on [crossing $rows 2 $half rise $slow_from $slow_to]
    set off [crossing $rows 2 $half fall $on $slow_to]
    set trip [value_at $rows 1 $on]
    set release [value_at $rows 1 $off]
    set hysteresis [expr {$edge eq "fall" ? $release - $trip : $trip - $release}]
    return [dict create delay $delay trip $trip hysteresis $hysteresis]
}

# Time constant of a step response in one column: the time from the step to 63.2 % of the
# excursion from the level at the step to the level furthest from it. The furthest level is the
# final one for a plain exponential, and the peak where a slower path pulls the node back later.
proc time_constant {rows column start} {
    set initial [value_at $rows $column $start]
    set extreme $initial
    foreach row $rows {
        if {[lindex $row 0] > $start && abs([lindex $row $column] - $initial) > abs($extreme - $initial)} {
            set extreme [lindex $row $column]
        }
    }
    set change [expr {$extreme - $initial}]
    if {$change == 0} {
        error "column $column does not move after the step"
    }
    set level [expr {$initial + (1.0 - exp(-1.0)) * $change}]
    set edge [expr {$change > 0 ? "rise" : "fall"}]
    return [expr {[crossing $rows $column $level $edge $start] - $start}]
}

# Check a parameter against its physical range.
proc check_parameter {name value low high} {
    if {$value != $value} {
        error "$name is not a number"
    }
    if {$value < $low || $value > $high} {
        error [format "%s = %g is outside %g to %g" $name $value $low $high]
    }
    return $value
}

# Include file of the model's parameters, one line each: name, value, unit, run.
proc parameter_text {parameters} {
    set lines {}
    foreach {name entry} $parameters {
        lassign $entry value unit run
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "parameter name \"$name\" is not upper case"
        }
        set number [format %.6e [trim_number $name $value]]
        lappend lines "localparam real P_$name = $number;  // $unit, $run"
    }
    return "[join $lines \n]\n"
}

# Figures printed as "name = number" by the model's testbench, each exactly once.
proc model_figures {output names} {
    named_numbers $output $names "the model's output"
}

# Deck head: title, the corner's models and the cells.
proc deck_head {setup title} {
    list "* kahvi-rail model extraction, $title" \
        ".include \"[dict get $setup header]\"" \
        ".include \"[dict get $setup netlist]\"" \
        ""
}

# Bias block from a 1 uA pin current, enabled.
proc bias_lines {setup} {
    set vdd [dict get $setup vdd]
    list "* supply, enable and bias" \
        "vsup vdd 0 $vdd" \
        "ven en 0 $vdd" \
        "ibias 0 nb 1u" \
        "xbias vdd 0 en nb pb enb bias" \
        ""
}

# Write a deck, run ngspice on it in the run folder and return its log.
# Every analysis must run at the corner's temperature.
proc run_spice {setup name lines} {
    set log [spice_checked [dict get $setup folder] $name $lines spice_faults [list "set ng_nomodcheck"]]
    set temps [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $log]
    if {[llength $temps] == 0} {
        error "$name.sp ran no analysis"
    }
    foreach {line temp} $temps {
        if {abs($temp - [dict get $setup temp]) > 0.01} {
            error "$name.sp ran at $temp C, not [dict get $setup temp] C"
        }
    }
    return $log
}

# Divider taps and bleed at codes 8 and 9, and the output capacitor.
proc extract_output {setup} {
    set vdd [dict get $setup vdd]
    set lines [deck_head $setup "divider and output capacitor"]
    lappend lines \
        "* divider with OUT held at 0.8 V, code 8, then 9" \
        "xdiv out 0 fc fb fo trim3 trim2 trim1 trim0 div" \
        "vout out 0 0.8" \
        "vtrim3 trim3 0 $vdd" \
        "vtrim2 trim2 0 0" \
        "vtrim1 trim1 0 0" \
        "vtrim0 trim0 0 0" \
        "" \
        "* output capacitor driven at 1 MHz" \
        "xcout cap 0 cout" \
        "vcap cap 0 dc 0.8 ac 1" \
        "" \
        ".control" \
        "set numdgt=10" \
        "op" \
        "let bleed8 = -i(vout)" \
        "let fb8 = v(fb) / v(out)" \
        "let fc8 = v(fc) / v(out)" \
        "let fo8 = v(fo) / v(out)" \
        "print bleed8 fb8 fc8 fo8" \
        "alter vtrim0 dc = $vdd" \
        "op" \
        "let fb9 = v(fb) / v(out)" \
        "print fb9" \
        "ac lin 1 1meg 1meg" \
        "let cout = -imag(i(vcap)) / (2 * pi * 1e6)" \
        "print cout" \
        ".endc" \
        ".end"
    set found [spice_results [run_spice $setup output $lines] {bleed8 fb8 fc8 fo8 fb9 cout}]
    dict with found {
        return [dict create \
            C_OUT [list $cout F "output run, cout at 1 MHz"] \
            R_DIV [list [expr {0.8 / $bleed8}] Ohm "output run, div code 8"] \
            DIV_FB [list $fb8 1 "output run, div code 8"] \
            DIV_FC [list $fc8 1 "output run, div code 8"] \
            DIV_FO [list $fo8 1 "output run, div code 8"] \
            DIV_STEP [list [expr {$fb9 - $fb8}] 1 "output run, div codes 9 and 8"]]
    }
}

# Pass device: GATE swept with OUT at 0.8 V, then OUT swept at the 4 mA gate level.
proc extract_pass {setup} {
    set vdd [dict get $setup vdd]
    set folder [dict get $setup folder]
    set lines [deck_head $setup "pass device"]
    lappend lines \
        "* pass device with the sense copies into their loads' levels" \
        "xpass vdd 0 gate out tail ea_out iso icl pass" \
        "vsup vdd 0 $vdd" \
        "vout out 0 0.8" \
        "vtail tail 0 [expr {$vdd - 0.2}]" \
        "vea ea_out 0 0.4" \
        "viso iso 0 0.4" \
        "vicl icl 0 0.4" \
        "vgate gate 0 0" \
        "" \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vgate 0 $vdd 1m" \
        "let ipass = i(vout)" \
        "wrdata pass_gate.txt ipass" \
        "meas dc gate_4ma find v(gate) when i(vout)=4m" \
        "alter vgate dc = \$&gate_4ma" \
        "dc vout 0.7 0.9 2m" \
        "let ipass = i(vout)" \
        "wrdata pass_out.txt ipass" \
        ".endc" \
        ".end"
    run_spice $setup pass $lines

    # Vsg at each current, the pass current falling as GATE rises
    set rows [read_table [file join $folder pass_gate.txt] ipass]
    set result {}
    foreach {name current label} {PASS_VSG_LO 20e-6 "20 uA" PASS_VSG_MID 0.5e-3 "0.5 mA" PASS_VSG_HI 4e-3 "4 mA"} {
        set gate [crossing $rows 1 $current fall]
        dict set result $name [list [expr {$vdd - $gate}] V "pass run, GATE swept, $label"]
    }

    # output conductance at 0.8 V
    set rows [read_table [file join $folder pass_out.txt] ipass]
    set gds [expr {-[slope_at $rows 1 0.8 0.021]}]
    dict set result PASS_GDS [list $gds S "pass run, OUT swept at 4 mA"]
    return $result
}

# Soft start: EN raised at 1 us with the supply up, VREFS rising toward VREF.
proc extract_softstart {setup} {
    set vdd [dict get $setup vdd]
    set folder [dict get $setup folder]
    set lines [deck_head $setup "soft start"]
    lappend lines \
        "* supply up, EN raised at 1 us with a 10 ns edge through 1 kOhm" \
        "vsup vdd 0 $vdd" \
        "ven ens 0 pwl(0 0 1u 0 1.01u $vdd)" \
        "ren ens en 1k" \
        "ibias 0 nb 1u" \
        "xbias vdd 0 en nb pb enb bias" \
        "" \
        "* reference through 1 kOhm" \
        "vref vrs 0 0.6" \
        "rref vrs vref 1k" \
        "cref vref 0 1p" \
        "" \
        "* the ea's X and EA_OUT as held nodes, as in the soft-start bench" \
        "xss vdd 0 vref en enb nb vrefs ready readyb xea eaout softstart" \
        "rxea vdd xea 10meg" \
        "cxea xea 0 10p" \
        "reaout eaout 0 10meg" \
        "ceaout eaout 0 10p" \
        "cready ready 0 100f" \
        "" \
        ".options method=gear reltol=1e-4" \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(vrefs)" \
        "tran 5n 17u 0 10n" \
        "wrdata softstart.txt v(vrefs)" \
        ".endc" \
        ".end"
    run_spice $setup softstart $lines

    # time constant from EN's half level
    set rows [read_table [file join $folder softstart.txt] v(vrefs)]
    set tau [time_constant $rows 1 1.005e-6]
    return [dict create SS_TAU [list $tau s "softstart run, EN raised"]]
}

# Pass, follower and sink sharing GATE, with OUT held at 0.8 V, the sink and clamp idle.
proc gate_lines {setup ea_out} {
    set vdd [dict get $setup vdd]
    concat [bias_lines $setup] [list \
        "* GATE's own blocks; the sense copies into their loads' levels" \
        "xpass vdd 0 gate out tail ea_out iso icl pass" \
        "xsf vdd 0 ea_out gate pb en sf" \
        "xsc vdd 0 trip ovr nb pb icl gate x sinkclamp" \
        "cwgate gate 0 100f" \
        "vout out 0 0.8" \
        "vtail tail 0 [expr {$vdd - 0.2}]" \
        "viso iso 0 0.4" \
        "vtrip trip 0 0" \
        "vovr ovr 0 0" \
        "vx x 0 0.2" \
        "" \
        "* EA_OUT held, with a step source in series" \
        "vea ea_out eas $ea_out" \
        "vstep eas 0 pwl(0 0 20n 0 20.01n -10m)" \
        ""]
}

# Follower: EA_OUT swept, GATE free, so the pass current sets the follower's own copy.
proc extract_follower {setup} {
    set vdd [dict get $setup vdd]
    set folder [dict get $setup folder]
    set lines [concat [deck_head $setup "source follower"] [gate_lines $setup 0]]
    lappend lines \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vea 0 $vdd 1m" \
        "let ipass = i(vout)" \
        "wrdata follower.txt v(gate) ipass" \
        ".endc" \
        ".end"
    run_spice $setup follower $lines

    # Vsg where the pass carries 20 uA and 4 mA
    set rows [read_table [file join $folder follower.txt] {v(gate) ipass}]
    set result {}
    foreach {name current label} {SF_VSG_LO 20e-6 "no load" SF_VSG_HI 4e-3 "4 mA"} {
        set ea_out [crossing $rows 2 $current fall]
        set gate [value_at $rows 1 $ea_out]
        dict set result $name [list [expr {$gate - $ea_out}] V "follower run, EA_OUT swept, $label"]
        dict set result levels $name [list $ea_out $gate]
    }
    return $result
}

# GATE capacitance between the no-load and 4 mA levels, and the follower's step response at 4 mA.
# The capacitance is read from a 1 A test current at 20 MHz, above the copies' 1.3 MHz gate filter,
# at five EA_OUT levels, and averaged over GATE. After the step the filtered copies pull GATE back
# over about 120 ns, so the time constant is read against the peak of the response.
proc extract_gate {setup levels} {
    set folder [dict get $setup folder]
    lassign [dict get $levels SF_VSG_LO] ea_low gate_low
    lassign [dict get $levels SF_VSG_HI] ea_high gate_high
    set lines [concat [deck_head $setup "GATE capacitance and follower step"] [gate_lines $setup $ea_high]]
    lappend lines \
        "* test current into GATE" \
        "itest 0 gate dc 0 ac 1" \
        "" \
        ".options method=gear reltol=1e-4" \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames"
    set names {}
    for {set index 0} {$index < 5} {incr index} {
        set ea_out [expr {$ea_high + ($ea_low - $ea_high) * $index / 4.0}]
        lappend lines \
            "alter vea dc = $ea_out" \
            "op" \
            "let gate$index = v(gate)" \
            "print gate$index" \
            "ac lin 1 20meg 20meg" \
            "let cgate$index = imag(1 / v(gate)) / (2 * pi * 20e6)" \
            "print cgate$index"
        lappend names gate$index cgate$index
    }
    lappend lines \
        "alter vea dc = $ea_high" \
        "save v(gate)" \
        "tran 10p 250n 0 20p" \
        "wrdata follower_step.txt v(gate)" \
        ".endc" \
        ".end"
    set found [spice_results [run_spice $setup gate $lines] $names]

    # average over GATE by the trapezoid rule
    set charge 0.0
    for {set index 1} {$index < 5} {incr index} {
        set previous [expr {$index - 1}]
        set step [expr {[dict get $found gate$index] - [dict get $found gate$previous]}]
        set charge [expr {$charge + 0.5 * $step * ([dict get $found cgate$index] + [dict get $found cgate$previous])}]
    }
    set swing [expr {[dict get $found gate4] - [dict get $found gate0]}]
    if {$swing <= 0} {
        error "GATE does not rise from the 4 mA level to the no-load level"
    }

    # follower time constant, EA_OUT stepped down 10 mV at 20 ns
    set rows [read_table [file join $folder follower_step.txt] v(gate)]
    set tau [time_constant $rows 1 20.005e-9]
    return [dict create \
        C_GATE [list [expr {$charge / $swing}] F "gate run, pass, follower and sink at 20 MHz, no load to 4 mA"] \
        SF_TAU [list $tau s "gate run, EA_OUT stepped 10 mV at 4 mA"]]
}

# Balance, transconductance and slew current of the ea from FB swept against the current into X.
# The current falls as FB rises; a rising current means swapped inputs. The slew current is the
# larger magnitude 50 mV either side of balance.
proc amplifier_figures {rows} {
    if {[catch {crossing $rows 1 0.0 fall} balance]} {
        error "the current into X does not fall through zero as FB rises, so the inputs are swapped or the ea is dead"
    }
    set gm [expr {-[slope_at $rows 1 $balance 1.01e-3]}]
    if {$gm <= 0} {
        error "the current into X rises with FB at balance, so the inputs are swapped"
    }
    set low [value_at $rows 1 [expr {$balance - 0.05}]]
    set high [value_at $rows 1 [expr {$balance + 0.05}]]
    set slew [expr {abs([largest_magnitude [list $low $high]])}]
    return [dict create balance $balance gm $gm slew $slew]
}

# Error amplifier at no load and at 4 mA: X and EA_OUT held at their levels, GATE at the
# pass level of the load, so the pass copies feed the tail and EA_OUT as in the loop.
# X is first held at the mirror diode's level, where the loop keeps it. The gain and slew
# come from FB swept about VREFS, the Miller capacitance from X driven at 100 kHz (well
# below the nulling resistor's corner), and the pull-up from EA_OUT swept with X at VSS.
# The no-load runs are repeated with the start-up boost on.
proc extract_ea {setup levels} {
    set vdd [dict get $setup vdd]
    set folder [dict get $setup folder]
    set lines [concat [deck_head $setup "error amplifier"] [bias_lines $setup]]
    lappend lines \
        "* error amplifier and the pass copies, the start-up boost off at first" \
        "xea vdd 0 fb vrefs pb tail boost x ea_out ea" \
        "xpass vdd 0 gate out tail ea_out iso icl pass" \
        "vout out 0 0.8" \
        "viso iso 0 0.4" \
        "vicl icl 0 0.4" \
        "vboost boost 0 0" \
        "vrefs vrefs 0 0.6" \
        "vfb fb 0 0.6" \
        "vgate gate 0 0" \
        "vx x 0 dc 0.2 ac 1" \
        "vea ea_out 0 0.4" \
        "" \
        ".options method=gear reltol=1e-4" \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames"
    set names {}
    foreach load {low high} key {SF_VSG_LO SF_VSG_HI} {
        lassign [dict get $levels $key] ea_out gate
        if {$ea_out <= 0} {
            error "EA_OUT is at or below VSS at the $load load"
        }
        lappend lines \
            "* $load load" \
            "alter vgate dc = $gate" \
            "alter vea dc = $ea_out" \
            "alter vfb dc = 0.6" \
            "alter vx dc = 0.2" \
            "op" \
            "let x_$load = v(xea.d1)" \
            "print x_$load" \
            "alter vx dc = \$&x_$load" \
            "dc vfb 0.5 0.7 0.2m" \
            "let ix = i(vx)" \
            "wrdata ea_fb_$load.txt ix" \
            "alter vfb dc = 0.6" \
            "ac lin 1 100k 100k" \
            "let cc_$load = imag(i(vea)) / (2 * pi * 100e3)" \
            "print cc_$load" \
            "alter vx dc = 0" \
            "dc vea 0 $ea_out [expr {$ea_out / 50.0}]" \
            "let ipull = i(vea)" \
            "wrdata ea_pull_$load.txt ipull"
        lappend names x_$load cc_$load
    }
    lassign [dict get $levels SF_VSG_LO] ea_out gate
    lappend lines \
        "* no load with the start-up boost on" \
        "alter vboost dc = $vdd" \
        "alter vgate dc = $gate" \
        "alter vea dc = $ea_out" \
        "alter vfb dc = 0.6" \
        "alter vx dc = 0.2" \
        "op" \
        "let x_boost = v(xea.d1)" \
        "print x_boost" \
        "alter vx dc = \$&x_boost" \
        "dc vfb 0.5 0.7 0.2m" \
        "let ix = i(vx)" \
        "wrdata ea_fb_boost.txt ix" \
        "alter vx dc = 0" \
        "dc vea 0 $ea_out [expr {$ea_out / 50.0}]" \
        "let ipull = i(vea)" \
        "wrdata ea_pull_boost.txt ipull" \
        ".endc" ".end"
    lappend names x_boost
    set found [spice_results [run_spice $setup ea $lines] $names]

    set result {}
    foreach load {low high} suffix {LO HI} label {"no load" "4 mA"} {
        # balance, slope and slew
        set figures [amplifier_figures [read_table [file join $folder ea_fb_$load.txt] ix]]
        dict set result EA_GM_$suffix [list [dict get $figures gm] S "ea run, FB swept, $label"]
        dict set result EA_ISLEW_$suffix [list [dict get $figures slew] A "ea run, FB 50 mV off balance, $label"]

        # largest pull-up over EA_OUT
        set rows [read_table [file join $folder ea_pull_$load.txt] ipull]
        set pull [lindex [lsort -real -decreasing [lmap row $rows {lindex $row 1}]] 0]
        dict set result EA_IPULL_$suffix [list $pull A "ea run, X at VSS, EA_OUT swept, $label"]
        dict set result levels X_$suffix [dict get $found x_$load]
    }
    dict set result EA_CC [list [dict get $found cc_high] F "ea run, X driven at 100 kHz, 4 mA"]

    # start-up boost over the no-load figures
    set figures [amplifier_figures [read_table [file join $folder ea_fb_boost.txt] ix]]
    set slew [expr {[dict get $figures slew] - [lindex [dict get $result EA_ISLEW_LO] 0]}]
    dict set result EA_BOOST [list $slew A "ea run, FB 50 mV off balance, boost on against off, no load"]
    set rows [read_table [file join $folder ea_pull_boost.txt] ipull]
    set pull [lindex [lsort -real -decreasing [lmap row $rows {lindex $row 1}]] 0]
    set pull [expr {$pull - [lindex [dict get $result EA_IPULL_LO] 0]}]
    dict set result EA_BOOST_OUT [list $pull A "ea run, X at VSS, boost on against off, no load"]
    return $result
}

# Full pull of the sink at the no-load GATE level, and the Vsg at which the pull-up cancels it,
# from GATE swept upward against the net current pulled out of GATE.
proc sink_figures {rows vdd gate_low} {
    set imax [value_at $rows 1 $gate_low]
    set balance [crossing $rows 1 0.0 rise]
    return [dict create imax $imax vsg [expr {$vdd - $balance}]]
}

# Sink and clamp with the pass block for its clamp copy, OUT at 0.8 V, the ea's tail and output
# and the overshoot comparator's bias held, X at the ea's no-load level, OVR low; GATE and TRIP
# are the caller's sources.
proc sink_fixture {vdd levels gate trip} {
    list \
        "xsc vdd 0 trip ovr nb pb icl gate x sinkclamp" \
        "xpass vdd 0 gate out tail ea_out iso icl pass" \
        "vout out 0 0.8" \
        "vtail tail 0 [expr {$vdd - 0.2}]" \
        "vea ea_out 0 0.4" \
        "viso iso 0 0.4" \
        "vgate gate 0 $gate" \
        "vtrip trip 0 $trip" \
        "vovr ovr 0 0" \
        "vx x 0 [dict get $levels X_LO]"
}

# Sink with TRIP high, GATE swept from near the supply down past the sink's target, then the
# clamp with OVR high and low at the 4 mA gate level. The pass block is there for its clamp
# copy, X is held at the ea's no-load level.
proc extract_sink {setup levels} {
    set vdd [dict get $setup vdd]
    set folder [dict get $setup folder]
    set gate_low [lindex [dict get $levels SF_VSG_LO] 1]
    set gate_high [lindex [dict get $levels SF_VSG_HI] 1]
    set lines [concat [deck_head $setup "sink and clamp"] [bias_lines $setup]]
    lappend lines \
        "* sink and clamp on a held GATE" \
        {*}[sink_fixture $vdd $levels $gate_low $vdd] \
        "" \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vgate [expr {$vdd - 0.8}] [expr {$vdd - 0.02}] 1m" \
        "let isink = -i(vgate)" \
        "let ix = i(vx)" \
        "wrdata sink.txt isink" \
        "wrdata sink_x.txt ix" \
        "alter vtrip dc = 0" \
        "alter vgate dc = $gate_high" \
        "alter vovr dc = $vdd" \
        "op" \
        "let clamp_on = i(vgate)" \
        "print clamp_on" \
        "alter vovr dc = 0" \
        "op" \
        "let clamp_off = i(vgate)" \
        "print clamp_off" \
        ".endc" \
        ".end"
    set found [spice_results [run_spice $setup sink $lines] {clamp_on clamp_off}]

    set figures [sink_figures [read_table [file join $folder sink.txt] isink] $vdd $gate_low]

    # share onto X at the no-load level and on the target
    set rows [read_table [file join $folder sink_x.txt] ix]
    set target [expr {$vdd - [dict get $figures vsg]}]
    return [dict create \
        SINK_IMAX [list [dict get $figures imax] A "sink run, TRIP high, GATE at the no-load level"] \
        SINK_VSG [list [dict get $figures vsg] V "sink run, TRIP high, GATE swept"] \
        SINK_IX [list [value_at $rows 1 $gate_low] A "sink run, TRIP high, current into X at the no-load level"] \
        SINK_IX_TARGET [list [value_at $rows 1 $target] A "sink run, TRIP high, current into X on the target"] \
        CLAMP_I [list [expr {[dict get $found clamp_on] - [dict get $found clamp_off]}] A "sink run, OVR high against low, 4 mA"]]
}

# Drag of a node by a step on another, and its recovery: the node's fall from its level at
# start to its lowest point, per volt of the step, and the time constant of its return from there.
proc drag_figures {rows column start step} {
    if {$step <= 0} {
        error "the step is not a fall"
    }
    set level [value_at $rows $column $start]
    set lowest $level
    set lowest_time $start
    foreach row $rows {
        if {[lindex $row 0] > $start && [lindex $row $column] < $lowest} {
            set lowest [lindex $row $column]
            set lowest_time [lindex $row 0]
        }
    }
    if {$lowest >= $level} {
        error "column $column does not fall after the step"
    }
    set tau [time_constant $rows $column $lowest_time]
    return [dict create drag [expr {($level - $lowest) / $step}] tau $tau]
}

# Sink's gate g2 with TRIP raised at 10 ns and GATE pulled from its no-load level onto the
# sink's target between 10.2 and 10.7 ns, as the first trip after a load step does. The drag is
# read from 10 ns, so the kick of the TRIP edge through the switch counts toward it.
proc extract_sink_drag {setup levels target} {
    set vdd [dict get $setup vdd]
    set folder [dict get $setup folder]
    set gate_low [lindex [dict get $levels SF_VSG_LO] 1]
    set lines [concat [deck_head $setup "sink target drag"] [bias_lines $setup]]
    lappend lines \
        "* sink on a driven GATE" \
        {*}[sink_fixture $vdd $levels "pwl(0 $gate_low 10.2n $gate_low 10.7n $target)" \
            "pwl(0 0 10n 0 10.1n $vdd)"] \
        "" \
        ".options method=gear reltol=1e-4" \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(xsc.g2)" \
        "tran 50p 3u 0 1n" \
        "wrdata sink_drag.txt v(xsc.g2)" \
        ".endc" \
        ".end"
    run_spice $setup sink_drag $lines

    set figures [drag_figures [read_table [file join $folder sink_drag.txt] v(xsc.g2)] 1 10e-9 [expr {$gate_low - $target}]]
    return [dict create \
        SINK_DRAG [list [dict get $figures drag] 1 "sink drag run, GATE pulled onto the target"] \
        SINK_TAU [list [dict get $figures tau] s "sink drag run, g2 recovering on the target"]]
}

# Pull-up on a held GATE from the follower's source and the pass's follower copy, with EA_OUT
# 0.2 V above its level so that the follower is cut off, at the no-load and 4 mA levels.
proc extract_pullup {setup levels} {
    set lines [deck_head $setup "follower pull-up"]
    set names {}
    foreach load {low high} key {SF_VSG_LO SF_VSG_HI} {
        lassign [dict get $levels $key] ea_out gate
        if {$load eq "low"} {
            set lines [concat $lines [gate_lines $setup [expr {$ea_out + 0.2}]]]
            lappend lines "vhold gate 0 $gate" "" ".control" "set numdgt=10"
        } else {
            lappend lines "alter vea dc = [expr {$ea_out + 0.2}]" "alter vhold dc = $gate"
        }
        lappend lines "op" "let up_$load = i(vhold)" "print up_$load"
        lappend names up_$load
    }
    lappend lines ".endc" ".end"
    set found [spice_results [run_spice $setup pullup $lines] $names]
    return [dict create \
        SF_IUP_LO [list [dict get $found up_low] A "pull-up run, GATE held, follower cut off, no load"] \
        SF_IUP_HI [list [dict get $found up_high] A "pull-up run, GATE held, follower cut off, 4 mA"]]
}

# Points of a piecewise-linear source: pairs of duration and level, from a start level.
proc pwl_points {start steps} {
    set time 0.0
    set points [list 0 $start]
    foreach {duration level} $steps {
        set time [expr {$time + $duration}]
        lappend points [format %.6g $time] [format %.6g $level]
    }
    return $points
}

# Both comparators on the divider, OUT driven through 10 Ohm. The trip comparator sees FC fall
# at 24 mV/ns from regulation and, later, a slow ramp of 0.1 mV/ns through VREFS and back; the
# overshoot comparator then sees FO rise at 20 mV/ns and its own slow ramps. TRIP and OVR drive
# the sink and clamp inputs. The overshoot comparator runs on the pass copy at 4 mA.
proc extract_comparators {setup levels ratios} {
    set vdd [dict get $setup vdd]
    set folder [dict get $setup folder]
    set gate_high [lindex [dict get $levels SF_VSG_HI] 1]
    lassign $ratios fc fo

    # OUT: trip section, then overshoot section. Each slow ramp is approached at 0.5 mV/ns and
    # held for 30 ns first, because a faster approach trips the comparator through its lead capacitor.
    set slow 300e-9
    set trip_start [expr {0.615 / $fc}]
    set trip_end [expr {0.585 / $fc}]
    set over_start [expr {0.585 / $fo}]
    set over_end [expr {0.615 / $fo}]
    set steps [list \
        50e-9 0.8 [expr {0.3 * $fc / 24e6}] 0.5 20e-9 0.5 10e-9 0.8 60e-9 0.8 \
        [expr {abs(0.8 - $trip_start) * $fc / 0.5e6}] $trip_start 30e-9 $trip_start \
        $slow $trip_end $slow $trip_start 10e-9 0.8 \
        50e-9 0.8 [expr {0.275 * $fo / 20e6}] 1.075 20e-9 1.075 10e-9 0.8 60e-9 0.8 \
        [expr {abs(0.8 - $over_start) * $fo / 0.5e6}] $over_start 30e-9 $over_start \
        $slow $over_end $slow $over_start 10e-9 0.8]
    set points [pwl_points 0.8 $steps]
    set times [lmap {time level} $points {set time}]
    set trip_fast [list [lindex $times 1] [lindex $times 5]]
    set trip_slow [list [lindex $times 7] [lindex $times 9]]
    set over_fast [list [lindex $times 11] [lindex $times 15]]
    set over_slow [list [lindex $times 17] [lindex $times 19]]

    set lines [concat [deck_head $setup "comparators"] [bias_lines $setup]]
    lappend lines \
        "* OUT through 10 Ohm onto the divider at code 8" \
        "vout outs 0 pwl([join $points])" \
        "rout outs out 10" \
        "xdiv out 0 fc fb fo trim3 trim2 trim1 trim0 div" \
        "vtrim3 trim3 0 $vdd" \
        "vtrim2 trim2 0 0" \
        "vtrim1 trim1 0 0" \
        "vtrim0 trim0 0 0" \
        "" \
        "* VREFS behind the soft start's 200 kOhm and 10 pF, READY high through 1 kOhm" \
        "vref vref 0 0.6" \
        "rss vref vrefs 200k" \
        "css vrefs 0 10p" \
        "vready readys 0 $vdd" \
        "rready readys ready 1k" \
        "" \
        "* comparators, their bias copy from the pass at 4 mA, sink and clamp as their loads" \
        "xcmp vdd 0 vrefs fc nb ready trip cmp" \
        "xcmpo vdd 0 fo vrefs nb iso ready ovr cmpo" \
        "xpass vdd 0 gate pout tail ea_out iso icl pass" \
        "xsc vdd 0 trip ovr nb pb icl gate x sinkclamp" \
        "cwfc fc 0 20f" \
        "cwfo fo 0 20f" \
        "cwtrip trip 0 20f" \
        "cwovr ovr 0 20f" \
        "vgate gate 0 $gate_high" \
        "vpout pout 0 0.8" \
        "vtail tail 0 [expr {$vdd - 0.2}]" \
        "vea ea_out 0 0.4" \
        "vx x 0 [dict get $levels X_HI]" \
        "" \
        ".options method=gear reltol=1e-4" \
        ".control" \
        "set numdgt=10" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(fc) v(fo) v(vrefs) v(trip) v(ovr)" \
        "tran 10p [lindex $times end] 0 50p" \
        "let trip_input = v(fc) - v(vrefs)" \
        "let over_input = v(fo) - v(vrefs)" \
        "wrdata cmp.txt trip_input v(trip)" \
        "wrdata cmpo.txt over_input v(ovr)" \
        ".endc" \
        ".end"
    run_spice $setup comparators $lines

    set half [expr {$vdd / 2.0}]
    if {[catch {comparator_figures [read_table [file join $folder cmp.txt] {trip_input v(trip)}] fall $trip_fast $trip_slow $half} trip]} {
        error "trip comparator in the comparators run: $trip"
    }
    if {[catch {comparator_figures [read_table [file join $folder cmpo.txt] {over_input v(ovr)}] rise $over_fast $over_slow $half} over]} {
        error "overshoot comparator in the comparators run: $over"
    }
    dict create \
        CMP_DELAY [list [dict get $trip delay] s "comparators run, FC falling 24 mV/ns"] \
        CMP_TRIP [list [dict get $trip trip] V "comparators run, FC ramped 0.1 mV/ns"] \
        CMP_HYST [list [dict get $trip hysteresis] V "comparators run, FC ramped 0.1 mV/ns"] \
        CMPO_DELAY [list [dict get $over delay] s "comparators run, FO rising 20 mV/ns, 4 mA bias"] \
        CMPO_TRIP [list [dict get $over trip] V "comparators run, FO ramped 0.1 mV/ns, 4 mA bias"] \
        CMPO_HYST [list [dict get $over hysteresis] V "comparators run, FO ramped 0.1 mV/ns, 4 mA bias"]
}
