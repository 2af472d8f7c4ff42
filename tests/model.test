# Model extraction tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root model extract.tcl]

customMatch near {apply {{expected actual} {
    foreach want $expected got $actual {
        if {$got eq "" || abs($got - $want) > 1e-3 * abs($want) + 1e-15} {
            return 0
        }
    }
    return 1
}}}
customMatch contains {apply {{expected actual} {expr {[string first $expected $actual] >= 0}}}}

proc case_table {name columns} {
    read_table [file join $::cases $name] $columns
}

proc case_text {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

# Comparators: piecewise-linear inputs, so every answer is exact.
# trip_fall: input falls 24 mV/ns through zero at 10 ns, the output crosses 0.6 V at 10.8 ns;
# on the slow ramp it trips at -4 mV and releases at -1 mV.
puts "comparator figures"
test trip_comparator {delay, threshold and hysteresis on a falling input} -body {
    set figures [comparator_figures [case_table trip_fall.txt {trip_input v(trip)}] fall {0 50e-9} {60e-9 700e-9} 0.6]
    list [dict get $figures delay] [dict get $figures trip] [dict get $figures hysteresis]
} -match near -result {0.8e-9 -0.004 0.003}

# over_rise: input rises 20 mV/ns through zero at 10 ns, output at 10.9 ns; trips at +2 mV,
# releases at -1 mV.
test overshoot_comparator {delay, threshold and hysteresis on a rising input} -body {
    set figures [comparator_figures [case_table over_rise.txt {over_input v(ovr)}] rise {0 50e-9} {60e-9 700e-9} 0.6]
    list [dict get $figures delay] [dict get $figures trip] [dict get $figures hysteresis]
} -match near -result {0.9e-9 0.002 0.003}

# Read as rising, the input's return at 31 ns is taken, so the delay comes out negative and the
# bench's range check refuses it.
test comparator_wrong_edge {a falling input read as rising finds its return, not its fall} -body {
    dict get [comparator_figures [case_table trip_fall.txt {trip_input v(trip)}] rise {0 50e-9} {60e-9 700e-9} 0.6] delay
} -match near -result {-20.2e-9}

test comparator_no_output {an output that never reaches half supply is an error} -body {
    comparator_figures [case_table trip_fall.txt {trip_input v(trip)}] fall {0 50e-9} {60e-9 700e-9} 1.3
} -returnCodes error -match contains -result {no rise through 1.3}

# Crossings and interpolation
puts "crossings"
test crossing_rise {first rising crossing, interpolated} -body {
    crossing {{0 0} {1 1} {2 0} {3 1}} 1 0.25 rise
} -match near -result {0.25}

test crossing_fall {first falling crossing, interpolated} -body {
    crossing {{0 0} {1 1} {2 0} {3 1}} 1 0.25 fall
} -match near -result {1.75}

test crossing_window {a crossing before the window is skipped} -body {
    crossing {{0 0} {1 1} {2 0} {3 1}} 1 0.25 rise 1.5
} -match near -result {2.25}

test crossing_none {no crossing is an error} -body {
    crossing {{0 0} {1 1}} 1 2 rise
} -returnCodes error -match contains -result {no rise through 2}

test crossing_bad_edge {an edge other than rise or fall is an error} -body {
    crossing {{0 0} {1 1}} 1 0.5 up
} -returnCodes error -match contains -result {neither rise nor fall}

test value_outside {a scale value outside the table is an error} -body {
    value_at {{0 0} {1 1}} 1 2
} -returnCodes error -match contains -result {outside the table}

test slope_few_points {a slope from fewer than three points is an error} -body {
    slope_at {{0 0} {1 1} {2 2}} 1 0 1.5
} -returnCodes error -match contains -result {fewer than three points}

# Time constants
puts "time constants"
test rc_rise {2 us exponential from 1 us} -body {
    time_constant [case_table rc_rise.txt v(vrefs)] 1 1e-6
} -match near -result {2e-6}

# pulled_back: GATE falls 10 mV with a 5 ns time constant from 20 ns, then is pulled back 4 mV
# by 250 ns. The peak, 10 mV less 3.4 uV, puts 63.2 % at 4.997 ns.
test pulled_back {a fast fall read against its peak, not the later level} -body {
    time_constant [case_table pulled_back.txt v(gate)] 1 20e-9
} -match near -result {4.997e-9}

test flat_step {a column that does not move is an error} -body {
    time_constant {{0 1} {1 1} {2 1}} 1 0.5
} -returnCodes error -match contains -result {does not move}

# Error amplifier: 20 uS at 0.6012 V, 1.2 uA on one side and 0.9 uA on the other
puts "ea figures"
test ea_larger_below {slew taken from the side below balance} -body {
    set figures [amplifier_figures [case_table ea_low_side.txt ix]]
    list [dict get $figures balance] [dict get $figures gm] [dict get $figures slew]
} -match near -result {0.6012 2e-5 1.2e-6}

test ea_larger_above {slew taken from the side above balance} -body {
    set figures [amplifier_figures [case_table ea_high_side.txt ix]]
    list [dict get $figures balance] [dict get $figures gm] [dict get $figures slew]
} -match near -result {0.6012 2e-5 1.2e-6}

test ea_swapped {a current rising with FB is an error} -body {
    amplifier_figures [case_table ea_swapped.txt ix]
} -returnCodes error -match contains -result {inputs are swapped}

# Sink: net pull zero at GATE 0.78 V, 4.3 mA at 0.98 V, supply 1.2 V
test sink {full pull and zero-pull Vsg} -body {
    set figures [sink_figures [case_table sink.txt isink] 1.2 0.98]
    list [dict get $figures imax] [dict get $figures vsg]
} -match near -result {4.3e-3 0.42}

# Sink target drag: g2 falls 35 mV from 0.38 V over 10 to 11 ns, under a 0.2 V GATE step, and
# returns with 200 ns. The return is sampled every 5 ns, so its time constant is checked to 1 ns.
test drag {drag per volt and recovery time constant} -body {
    set figures [drag_figures [case_table drag.txt v(xsc.g2)] 1 10e-9 0.2]
    list [dict get $figures drag] [expr {abs([dict get $figures tau] - 200e-9) < 1e-9}]
} -match near -result {0.175 1}

test drag_none {a node that does not fall is an error} -body {
    drag_figures {{0 1} {1 1} {2 1.1}} 1 0.5 0.2
} -returnCodes error -match contains -result {does not fall}

test drag_rising_step {a step that is not a fall is an error} -body {
    drag_figures [case_table drag.txt v(xsc.g2)] 1 10e-9 -0.2
} -returnCodes error -match contains -result {not a fall}

# Extremes in every order
puts "extremes"
test largest_first {largest magnitude first} -body {
    largest_magnitude {-3 1 2}
} -result -3
test largest_middle {largest magnitude in the middle} -body {
    largest_magnitude {1 -3 2}
} -result -3
test largest_last {largest magnitude last} -body {
    largest_magnitude {2 1 -3}
} -result -3
test largest_positive {positive beats a smaller negative, both orders} -body {
    list [largest_magnitude {-2 3}] [largest_magnitude {3 -2}]
} -result {3 3}
test largest_empty {no values is an error} -body {
    largest_magnitude {}
} -returnCodes error -match contains -result {no values}

# Tables from ngspice: missing, empty and garbled ones fail
puts "tables"
test table_missing {a missing table is an error} -body {
    case_table absent.txt v(trip)
} -returnCodes error -match contains -result {is missing}
test table_empty {an empty table is an error} -body {
    case_table empty.txt v(trip)
} -returnCodes error -match contains -result {fewer than two rows}
test table_garbled {a word in a table is an error} -body {
    case_table garbled.txt v(trip)
} -returnCodes error -match contains -result {"abc" is not a number}
test table_short_row {a short row is an error} -body {
    case_table short_row.txt v(trip)
} -returnCodes error -match contains -result {line 3: not 2 numbers}
test table_nan {NaN in a table is an error} -body {
    case_table nan.txt v(trip)
} -returnCodes error -match contains -result {"nan" is not finite}
test table_wrong_column {a table of another vector is an error} -body {
    case_table wrong_column.txt v(trip)
} -returnCodes error -match contains -result {has columns "v(ovr)"}

# Figures from ngspice logs
puts "ngspice logs"
test log_good {every figure read once} -body {
    set found [spice_results [case_text good.log] {bleed8 fb8 cout}]
    list [dict get $found bleed8] [dict get $found fb8] [dict get $found cout]
} -match near -result {1.9952089712e-05 0.75020177121 4.0052591e-11}
test log_failed_measure {a failed measure voids the log, even with the figures present} -body {
    spice_results [case_text failed_measure.log] {bleed8 fb8}
} -returnCodes error -match contains -result {a measure failed}
test log_empty {an empty log is an error} -body {
    spice_results "" {bleed8}
} -returnCodes error -match contains -result {bleed8 is missing}
test log_missing_figure {a figure not printed is an error} -body {
    spice_results [case_text good.log] {bleed8 fb9}
} -returnCodes error -match contains -result {fb9 is missing}
test log_duplicate {a figure printed twice is an error} -body {
    spice_results [case_text duplicate.log] {fb8}
} -returnCodes error -match contains -result {appears 2 times}
test log_complex {a complex value is an error} -body {
    spice_results [case_text complex.log] {fb8}
} -returnCodes error -match contains -result {is not a number}
test log_blank_value {a figure with no value is an error} -body {
    spice_results "fb8 = \n" {fb8}
} -returnCodes error -match contains -result {fb8 is empty}
test log_faults {error lines void a run} -body {
    spice_faults "Doing analysis\nError: no such vector v(gate)\ndoAnalyses: TRAN:  Timestep too small\n"
} -result {{Error: no such vector v(gate)} {doAnalyses: TRAN:  Timestep too small}}

# Figures from the model's testbench
puts "model output"
test model_good {both figures read} -body {
    set found [model_figures [case_text model_good.log] {undershoot_mv settle_ns}]
    list [dict get $found undershoot_mv] [dict get $found settle_ns]
} -match near -result {91.25 112.5}
test model_nan {NaN is an error} -body {
    model_figures [case_text model_nan.log] {undershoot_mv settle_ns}
} -returnCodes error -match contains -result {"nan" is not finite}
test model_missing {a missing figure is an error} -body {
    model_figures [case_text model_missing.log] {undershoot_mv settle_ns}
} -returnCodes error -match contains -result {settle_ns is missing}
test model_twice {a figure printed twice is an error} -body {
    model_figures [case_text model_twice.log] {undershoot_mv settle_ns}
} -returnCodes error -match contains -result {appears 2 times}

# Parameters
puts "parameters"
test parameter_line {include line format} -body {
    parameter_text {CMP_DELAY {8.1e-10 s {comparators run}}}
} -result "localparam real P_CMP_DELAY = 8.100000e-10;  // s, comparators run\n"
test parameter_range {a value outside its range is an error} -body {
    check_parameter C_GATE 0.0 1e-12 50e-12
} -returnCodes error -match contains -result {C_GATE = 0 is outside}
test parameter_nan {a NaN value is an error} -body {
    parameter_text {C_GATE {nan F {gate run}}}
} -returnCodes error -match contains -result {is not finite}
test parameter_name {a lower-case name is an error} -body {
    parameter_text {c_gate {1e-12 F {gate run}}}
} -returnCodes error -match contains -result {is not upper case}

# The bench, the model and its testbench must name the same parameters.
puts "interface"
source [file join $root bench model.tcl]
proc interface_names {pattern path} {
    set file [open [file join $::root $path]]
    set text [read $file]
    close $file
    lsort [lmap {match name} [regexp -all -inline $pattern $text] {set name}]
}
set bench_names [lsort [lmap {name unit low high figure scale} $model_parameters {set name}]]
test interface_model {every bench parameter is a model parameter with a 0.0 default} -body {
    lsearch -all -inline -not [interface_names {parameter real ([A-Z][A-Z0-9_]*) = 0\.0,?\s} model/kahvi_rail.sv] TIME_STEP
} -result $bench_names
test interface_required {every model parameter is checked for 0.0} -body {
    lsearch -all -inline -not [interface_names {require\("([A-Z][A-Z0-9_]*)"} model/kahvi_rail.sv] TIME_STEP
} -result $bench_names
test interface_testbench {every bench parameter reaches the model from the include file} -body {
    interface_names {\.([A-Z][A-Z0-9_]*)\(P_\1\)} model/tb_step.sv
} -result $bench_names

cleanupTests
