# Model bench

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root model extract.tcl]

proc progress {message} {
    puts "model: $message"
    flush stdout
}

# Parameters in the include file's order: unit, physical range, printed figure and its scale.
set model_parameters {
    C_OUT        F    20e-12  80e-12   c_out_pf            1e12
    C_GATE       F    1e-12   50e-12   c_gate_pf           1e12
    R_DIV        Ohm  10e3    200e3    r_div_kohm          1e-3
    DIV_FB       1    0.5     0.95     div_fb              1
    DIV_FC       1    0.5     0.95     div_fc              1
    DIV_FO       1    0.5     0.95     div_fo              1
    DIV_STEP     1    -0.02   -1e-4    div_step            1
    PASS_VSG_LO  V    1e-3    0.8      pass_vsg_lo_mv      1e3
    PASS_VSG_MID V    0.1     0.9      pass_vsg_mid_mv     1e3
    PASS_VSG_HI  V    0.15    1.0      pass_vsg_hi_mv      1e3
    PASS_GDS     S    1e-5    0.1      pass_gds_ms         1e3
    SF_VSG_LO    V    0.05    0.8      sf_vsg_lo_mv        1e3
    SF_VSG_HI    V    0.05    0.8      sf_vsg_hi_mv        1e3
    SF_TAU       s    0.1e-9  1e-6     sf_tau_ns           1e9
    SF_IUP_LO    A    1e-7    1e-3     sf_iup_lo_ua        1e6
    SF_IUP_HI    A    1e-7    1e-3     sf_iup_hi_ua        1e6
    EA_GM_LO     S    1e-9    1e-3     ea_gm_lo_ua_per_v   1e6
    EA_GM_HI     S    1e-9    1e-3     ea_gm_hi_ua_per_v   1e6
    EA_CC        F    1e-12   50e-12   ea_cc_pf            1e12
    EA_ISLEW_LO  A    1e-10   1e-4     ea_islew_lo_na      1e9
    EA_ISLEW_HI  A    1e-10   1e-4     ea_islew_hi_na      1e9
    EA_IPULL_LO  A    1e-8    1e-3     ea_ipull_lo_ua      1e6
    EA_IPULL_HI  A    1e-8    1e-3     ea_ipull_hi_ua      1e6
    EA_BOOST     A    1e-9    1e-4     ea_boost_na         1e9
    EA_BOOST_OUT A    1e-8    1e-3     ea_boost_out_ua     1e6
    CMP_DELAY    s    10e-12  20e-9    cmp_delay_ns        1e9
    CMP_TRIP     V    -0.05   0.05     cmp_trip_mv         1e3
    CMP_HYST     V    0.0     0.05     cmp_hyst_mv         1e3
    CMPO_DELAY   s    10e-12  20e-9    cmpo_delay_ns       1e9
    CMPO_TRIP    V    -0.05   0.05     cmpo_trip_mv        1e3
    CMPO_HYST    V    0.0     0.05     cmpo_hyst_mv        1e3
    SINK_IMAX    A    1e-4    0.05     sink_imax_ma        1e3
    SINK_VSG     V    0.1     1.0      sink_vsg_mv         1e3
    SINK_IX      A    1e-6    0.05     sink_ix_ua          1e6
    SINK_IX_TARGET A  1e-7    1e-3     sink_ix_target_ua   1e6
    SINK_DRAG    1    1e-3    1.0      sink_drag           1
    SINK_TAU     s    1e-9    10e-6    sink_tau_ns         1e9
    CLAMP_I      A    1e-6    5e-3     clamp_i_ua          1e6
    SS_TAU       s    1e-7    1e-4     ss_tau_us           1e6
}

proc model_bench {} {
    global env model_root model_parameters

    # check the run's setting and the tools
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![info exists env(SPICE_USERINIT_DIR)] && ![info exists env(PDK_ROOT)]} {
        error "neither SPICE_USERINIT_DIR nor PDK_ROOT is set"
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the path"
        }
    }
    set sources [list [file join $model_root model kahvi_rail.sv] [file join $model_root model tb_step.sv]]
    foreach path [concat [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] $sources] {
        if {![file exists $path]} {
            error "missing $path"
        }
    }
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    file delete [file join $folder kahvi_rail_params.svh] [file join $folder model_sim]
    set setup [dict create \
        header $env(SIGNOFF_HEADER) \
        netlist $env(SIGNOFF_NETLIST) \
        folder $folder \
        vdd [trim_number SIGNOFF_VDD $env(SIGNOFF_VDD)] \
        temp [trim_number SIGNOFF_TEMP $env(SIGNOFF_TEMP)]]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "this corner"}]
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? ", sample $env(SIGNOFF_SEED)" : ""}]

    # run the blocks; later runs start from the levels found by earlier ones
    progress "$corner$seed, divider and output capacitor"
    set found [extract_output $setup]
    progress "pass device"
    set found [dict merge $found [extract_pass $setup]]
    progress "soft start"
    set found [dict merge $found [extract_softstart $setup]]
    progress "source follower"
    set follower [extract_follower $setup]
    set levels [dict get $follower levels]
    set found [dict merge $found [dict remove $follower levels]]
    progress "GATE capacitance and follower step"
    set found [dict merge $found [extract_gate $setup $levels]]
    progress "follower pull-up"
    set found [dict merge $found [extract_pullup $setup $levels]]
    progress "ea, FB swept at no load and 4 mA"
    set amplifier [extract_ea $setup $levels]
    set levels [dict merge $levels [dict get $amplifier levels]]
    set found [dict merge $found [dict remove $amplifier levels]]
    progress "sink and clamp"
    set found [dict merge $found [extract_sink $setup $levels]]
    progress "sink target drag"
    set target [expr {[dict get $setup vdd] - [lindex [dict get $found SINK_VSG] 0]}]
    set found [dict merge $found [extract_sink_drag $setup $levels $target]]
    progress "comparators"
    set ratios [list [lindex [dict get $found DIV_FC] 0] [lindex [dict get $found DIV_FO] 0]]
    set found [dict merge $found [extract_comparators $setup $levels $ratios]]

    # check every parameter and write the include file
    set parameters {}
    set figures {}
    foreach {name unit low high figure scale} $model_parameters {
        if {![dict exists $found $name]} {
            error "$name was not measured"
        }
        lassign [dict get $found $name] value unit_found run
        if {$unit_found ne $unit} {
            error "$name came in $unit_found, not $unit"
        }
        check_parameter $name $value $low $high
        lappend parameters $name [list $value $unit $run]
        lappend figures $figure [expr {$value * $scale}]
    }
    foreach {low high} {PASS_VSG_LO PASS_VSG_MID PASS_VSG_MID PASS_VSG_HI} {
        if {[lindex [dict get $found $low] 0] >= [lindex [dict get $found $high] 0]} {
            error "$low is not below $high"
        }
    }
    set file [open [file join $folder kahvi_rail_params.svh] w]
    puts -nonewline $file [parameter_text $parameters]
    close $file

    # run the model's step
    progress "model step in Icarus"
    set binary [file join $folder model_sim]
    set supply -Ptb_step.SUPPLY=[dict get $setup vdd]
    if {[catch {exec iverilog -g2012 -I $folder $supply -o $binary {*}$sources 2>@1} output]} {
        error "iverilog failed: [string trim $output]"
    }
    set failed [catch {exec vvp -n $binary 2>@1} output]
    set file [open [file join $folder model.log] w]
    puts $file $output
    close $file
    if {$failed || [regexp -nocase -line {^\s*(fatal|error)\M.*$} $output reason]} {
        if {![regexp -nocase -line {^\s*(fatal|error)\M.*$} $output reason]} {
            set reason [lindex [split [string trim [string map {"child process exited abnormally" ""} $output]] \n] end]
        }
        error "the model's testbench failed: [string trim $reason]"
    }
    set results [model_figures $output {undershoot_mv}]
    set settled [regexp -line {^\s*settle_ns\s*=} $output]
    if {$settled} {
        set results [dict merge $results [model_figures $output {settle_ns}]]
    } elseif {![regexp -line {^tb_step: OUT is not back within 1 % .*$} $output note]} {
        error "the model's testbench printed neither settle_ns nor why it has none"
    }

    foreach {figure value} $figures {
        puts [format "%s = %.6g" $figure $value]
    }
    puts [format "undershoot_mv = %.6g" [dict get $results undershoot_mv]]
    if {$settled} {
        puts [format "settle_ns = %.6g" [dict get $results settle_ns]]
    } else {
        progress "no settling figure: [string range $note 9 end]"
    }
}

# Run only as a script, so that the tests can source the procedures.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model_bench message]} {
        puts stderr "model: $message"
        exit 1
    }
}
