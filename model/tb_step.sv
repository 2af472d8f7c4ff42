// kahvi-rail model load step
`timescale 1ns / 1ps

module tb_step;
  `include "kahvi_rail_params.svh"

  parameter real TIME_STEP = 20.0e-12;  // s, model and sampling step
  parameter real SUPPLY = 1.2;          // V
  parameter real REFERENCE = 0.6;       // V
  parameter real START_LIMIT = 200.0e-6;  // s, latest start of the load step
  parameter int  CODE = 8;

  // load step, as in the transistor bench
  localparam real HIGH_LOAD = 4.0e-3;
  localparam real LOW_LOAD = 0.5e-3;
  localparam real EDGE_NS = 10.0;
  localparam real HOLD_NS = 1000.0;
  localparam real STEP_NS = TIME_STEP * 1.0e9;
  localparam real LIMIT_NS = START_LIMIT * 1.0e9;

  // idle before the step: OUT within 1 mV over three 1 us windows, no TRIP or OVR
  localparam real IDLE_NS = 1000.0;
  localparam int  IDLE_WINDOWS = 3;
  localparam real IDLE_BAND = 1.0e-3;

  // OUT is kept from 100 ns before the rising edge to the end
  localparam int  TRACE_SIZE = $rtoi((2.0 * HOLD_NS + 100.0) / STEP_NS) + 16;

  real        vdd = 0.0;
  real        vref = 0.0;
  real        iload = 0.0;
  logic       en = 1'b0;
  logic [3:0] trim = 4'(CODE);
  real        out;

  kahvi_rail_model #(
    .TIME_STEP(TIME_STEP),
    .C_OUT(P_C_OUT), .C_GATE(P_C_GATE),
    .R_DIV(P_R_DIV), .DIV_FB(P_DIV_FB), .DIV_FC(P_DIV_FC), .DIV_FO(P_DIV_FO),
    .DIV_STEP(P_DIV_STEP),
    .PASS_VSG_LO(P_PASS_VSG_LO), .PASS_VSG_MID(P_PASS_VSG_MID), .PASS_VSG_HI(P_PASS_VSG_HI),
    .PASS_GDS(P_PASS_GDS),
    .SF_VSG_LO(P_SF_VSG_LO), .SF_VSG_HI(P_SF_VSG_HI), .SF_TAU(P_SF_TAU),
    .SF_IUP_LO(P_SF_IUP_LO), .SF_IUP_HI(P_SF_IUP_HI),
    .EA_GM_LO(P_EA_GM_LO), .EA_GM_HI(P_EA_GM_HI), .EA_CC(P_EA_CC),
    .EA_ISLEW_LO(P_EA_ISLEW_LO), .EA_ISLEW_HI(P_EA_ISLEW_HI),
    .EA_IPULL_LO(P_EA_IPULL_LO), .EA_IPULL_HI(P_EA_IPULL_HI),
    .EA_BOOST(P_EA_BOOST), .EA_BOOST_OUT(P_EA_BOOST_OUT),
    .CMP_DELAY(P_CMP_DELAY), .CMP_TRIP(P_CMP_TRIP), .CMP_HYST(P_CMP_HYST),
    .CMPO_DELAY(P_CMPO_DELAY), .CMPO_TRIP(P_CMPO_TRIP), .CMPO_HYST(P_CMPO_HYST),
    .SINK_IMAX(P_SINK_IMAX), .SINK_VSG(P_SINK_VSG), .SINK_IX(P_SINK_IX), .SINK_IX_TARGET(P_SINK_IX_TARGET),
    .SINK_DRAG(P_SINK_DRAG), .SINK_TAU(P_SINK_TAU),
    .CLAMP_I(P_CLAMP_I),
    .SS_TAU(P_SS_TAU)
  ) dut (
    .VDD(vdd), .VREF(vref), .ILOAD(iload), .EN(en), .TRIM(trim), .OUT(out)
  );

  real  trace_time [0:TRACE_SIZE-1];
  real  trace_out [0:TRACE_SIZE-1];
  int   trace_count = 0;
  real  idle_low = 1.0e9;
  real  idle_high = -1.0e9;
  int   idle_pulses = 0;
  int   trips_rise = 0, trips_fall = 0, clamps_rise = 0, clamps_fall = 0;
  logic trip_before = 1'b0, ovr_before = 1'b0;
  real  now;
  real  rise_ns = 1.0e18, fall_ns = 1.0e18, end_ns = 1.0e18;

  function automatic real mean_between(input real from_ns, input real to_ns);
    real sum = 0.0;
    int  count = 0;
    for (int k = 0; k < trace_count; k++)
      if (trace_time[k] >= from_ns && trace_time[k] <= to_ns) begin
        sum += trace_out[k];
        count++;
      end
    if (count == 0) $fatal(1, "tb_step: no samples between %.1f and %.1f ns", from_ns, to_ns);
    return sum / count;
  endfunction

  // time of the last exit from the 1 % band around final, in ns after start_ns; -1 when OUT is
  // still outside the band at the end of the window
  function automatic real settle_after(input real start_ns, input real to_ns, input real final_value);
    real deviation, next_deviation;
    int  last = -1, first = -1, stop = -1;
    for (int k = 0; k < trace_count; k++)
      if (trace_time[k] >= start_ns && trace_time[k] <= to_ns) begin
        if (first < 0) first = k;
        stop = k;
        if ($abs(trace_out[k] - final_value) >= 0.01 * $abs(final_value)) last = k;
      end
    if (first < 0) $fatal(1, "tb_step: no samples after the edge at %.1f ns", start_ns);
    if (last < 0) return 0.0;
    if (last == stop) begin
      $display("tb_step: OUT has not settled %.0f ns after the edge, still outside 1 %% of %.4f V",
               to_ns - start_ns, final_value);
      return -1.0;
    end
    deviation = $abs(trace_out[last] - final_value) / $abs(final_value);
    next_deviation = $abs(trace_out[last + 1] - final_value) / $abs(final_value);
    return trace_time[last] - start_ns
           + (trace_time[last + 1] - trace_time[last]) * (deviation - 0.01) / (deviation - next_deviation);
  endfunction

  // check OUT and the comparators every nanosecond
  // A NaN fails every comparison, so the first test catches it.
  always #1.0 begin
    if (!(out >= 0.0 && out <= vdd))
      $fatal(1, "tb_step: OUT is %f V at %.3f ns, not a level within 0..VDD", out, $realtime);
    if ((dut.TRIP ^ dut.OVR ^ dut.READY) === 1'bx)
      $fatal(1, "tb_step: TRIP, OVR or READY unknown at %.3f ns", $realtime);
  end

  // drive the load and record OUT every step after the reset test
  // The load is written out here rather than called, to keep vvp fast.
  initial begin : sample
    #2000.0;
    forever begin
      #(STEP_NS);
      now = $realtime;
      if (now < rise_ns)
        iload = 0.0;
      else if (now < rise_ns + EDGE_NS)
        iload = HIGH_LOAD * (now - rise_ns) / EDGE_NS;
      else if (now < fall_ns)
        iload = HIGH_LOAD;
      else if (now < fall_ns + EDGE_NS)
        iload = HIGH_LOAD + (LOW_LOAD - HIGH_LOAD) * (now - fall_ns) / EDGE_NS;
      else
        iload = LOW_LOAD;

      if (now < rise_ns) begin
        if (out < idle_low) idle_low = out;
        if (out > idle_high) idle_high = out;
        if (dut.TRIP || dut.OVR) idle_pulses++;
      end else begin
        if (dut.TRIP && !trip_before) begin
          if (now < fall_ns) trips_rise++;
          else trips_fall++;
        end
        if (dut.OVR && !ovr_before) begin
          if (now < fall_ns) clamps_rise++;
          else clamps_fall++;
        end
      end
      trip_before = dut.TRIP;
      ovr_before = dut.OVR;

      if (now >= rise_ns - 100.0 && trace_count < TRACE_SIZE) begin
        trace_time[trace_count] = now;
        trace_out[trace_count] = out;
        trace_count++;
      end
    end
  end

  initial begin : run
    real target, v_pre, v_min, v_max, v_high, v_low;
    real undershoot_mv, overshoot_mv, settle_rise_ns, settle_fall_ns, settle_ns;
    int  idle_count;

    // reset: EN low, then high
    vdd = SUPPLY;
    vref = REFERENCE;
    $display("tb_step: EN low, VDD %.3f V, VREF %.3f V, trim code %0d", SUPPLY, REFERENCE, CODE);
    #1000.0;
    $display("tb_step: EN low for 1 us, OUT = %.4f V", out);
    en = 1'b1;
    #1000.0;
    $display("tb_step: reset test passed, OUT = %.4f V 1 us after EN", out);

    // start-up: wait for OUT to idle near its target
    target = REFERENCE / (P_DIV_FB + P_DIV_STEP * (CODE - 8));
    idle_count = 0;
    while (idle_count < IDLE_WINDOWS) begin
      if ($realtime + IDLE_NS > LIMIT_NS)
        $fatal(1, "tb_step: OUT not idle near %.4f V within %.0f us: %.4f to %.4f V, %0d TRIP or OVR samples in the last microsecond",
               target, LIMIT_NS * 1.0e-3, idle_low, idle_high, idle_pulses);
      idle_low = 1.0e9;
      idle_high = -1.0e9;
      idle_pulses = 0;
      #(IDLE_NS);
      if (dut.READY && idle_high - idle_low < IDLE_BAND && idle_pulses == 0 && $abs(idle_high - target) < 0.04)
        idle_count++;
      else
        idle_count = 0;
    end
    $display("tb_step: idle at %.1f us, OUT %.4f to %.4f V, EA_OUT %.4f V, GATE %.4f V",
             $realtime * 1.0e-3, idle_low, idle_high, dut.EA_OUT, dut.GATE);
    rise_ns = $realtime + 100.0;
    fall_ns = rise_ns + HOLD_NS;
    end_ns = fall_ns + HOLD_NS;

    // rising edge
    #(rise_ns - $realtime);
    $display("tb_step: load 0 to %.1f mA at %.0f ns", HIGH_LOAD * 1.0e3, rise_ns);
    #(fall_ns - rise_ns);
    v_pre = mean_between(rise_ns - 90.0, rise_ns - 10.0);
    v_high = mean_between(fall_ns - 100.0, fall_ns - 10.0);
    v_min = 1.0e9;
    for (int k = 0; k < trace_count; k++)
      if (trace_time[k] >= rise_ns && trace_out[k] < v_min) v_min = trace_out[k];
    undershoot_mv = (v_pre - v_min) * 1.0e3;
    if (!(undershoot_mv > 0.0))
      $fatal(1, "tb_step: no undershoot measured (%.3f mV)", undershoot_mv);
    $display("tb_step: OUT %.4f V before, %.4f V at 4 mA, undershoot %.2f mV, %0d TRIP and %0d OVR pulses",
             v_pre, v_high, undershoot_mv, trips_rise, clamps_rise);
    settle_rise_ns = settle_after(rise_ns, fall_ns - 10.0, v_high);
    $display("tb_step: settled %.1f ns after the rising edge", settle_rise_ns);

    // falling edge
    $display("tb_step: load %.1f to %.1f mA at %.0f ns", HIGH_LOAD * 1.0e3, LOW_LOAD * 1.0e3, fall_ns);
    #(end_ns - fall_ns);
    v_low = mean_between(end_ns - 100.0, end_ns - 10.0);
    v_max = -1.0e9;
    for (int k = 0; k < trace_count; k++)
      if (trace_time[k] >= fall_ns && trace_out[k] > v_max) v_max = trace_out[k];
    overshoot_mv = (v_max - v_high) * 1.0e3;
    $display("tb_step: OUT %.4f V at 0.5 mA, overshoot %.2f mV, %0d TRIP and %0d OVR pulses",
             v_low, overshoot_mv, trips_fall, clamps_fall);
    settle_fall_ns = settle_after(fall_ns, end_ns - 10.0, v_low);
    $display("tb_step: settled %.1f ns after the falling edge", settle_fall_ns);

    // report; a settling time counts only where OUT came back within 1 % of its level before
    // the step, as in the transistor bench
    $display("undershoot_mv = %.3f", undershoot_mv);
    settle_ns = settle_rise_ns > settle_fall_ns ? settle_rise_ns : settle_fall_ns;
    if (settle_ns != settle_ns) $fatal(1, "tb_step: settling time is not a number");
    if (settle_rise_ns < 0.0 || settle_fall_ns < 0.0 ||
        $abs(v_high - v_pre) >= 0.01 * v_pre || $abs(v_low - v_pre) >= 0.01 * v_pre)
      $display("tb_step: OUT is not back within 1 %% of %.4f V after both edges (%.4f and %.4f V), so no settling time is given",
               v_pre, v_high, v_low);
    else
      $display("settle_ns = %.2f", settle_ns);
    $finish;
  end

endmodule
