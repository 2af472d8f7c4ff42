// kahvi-rail real-number model
`timescale 1ns / 1ps

module kahvi_rail_model #(
  parameter real TIME_STEP = 20.0e-12,  // s, integration step

  // output and gate nodes
  parameter real C_OUT = 0.0,         // F
  parameter real C_GATE = 0.0,        // F

  // divider at trim code 8
  parameter real R_DIV = 0.0,         // Ohm
  parameter real DIV_FB = 0.0,        // 1
  parameter real DIV_FC = 0.0,        // 1
  parameter real DIV_FO = 0.0,        // 1
  parameter real DIV_STEP = 0.0,      // 1, code 9 minus code 8

  // pass device
  parameter real PASS_VSG_LO = 0.0,   // V, at 20 uA
  parameter real PASS_VSG_MID = 0.0,  // V, at 0.5 mA
  parameter real PASS_VSG_HI = 0.0,   // V, at 4 mA
  parameter real PASS_GDS = 0.0,      // S, at 4 mA

  // source follower
  parameter real SF_VSG_LO = 0.0,     // V
  parameter real SF_VSG_HI = 0.0,     // V
  parameter real SF_TAU = 0.0,        // s
  parameter real SF_IUP_LO = 0.0,     // A, pull-up on GATE with the follower cut off, no load
  parameter real SF_IUP_HI = 0.0,     // A, the same at 4 mA

  // error amplifier
  parameter real EA_GM_LO = 0.0,      // S
  parameter real EA_GM_HI = 0.0,      // S
  parameter real EA_CC = 0.0,         // F
  parameter real EA_ISLEW_LO = 0.0,   // A
  parameter real EA_ISLEW_HI = 0.0,   // A
  parameter real EA_IPULL_LO = 0.0,   // A
  parameter real EA_IPULL_HI = 0.0,   // A
  parameter real EA_BOOST = 0.0,      // A, added to the slew current while READY is low
  parameter real EA_BOOST_OUT = 0.0,  // A, added to the pull-up while READY is low

  // trip and overshoot comparators
  parameter real CMP_DELAY = 0.0,     // s
  parameter real CMP_TRIP = 0.0,      // V, FC - VREFS
  parameter real CMP_HYST = 0.0,      // V
  parameter real CMPO_DELAY = 0.0,    // s
  parameter real CMPO_TRIP = 0.0,     // V, FO - VREFS
  parameter real CMPO_HYST = 0.0,     // V

  // sink, clamp and soft start
  parameter real SINK_IMAX = 0.0,     // A
  parameter real SINK_VSG = 0.0,      // V
  parameter real SINK_IX = 0.0,       // A, into X with TRIP high, GATE at its no-load level
  parameter real SINK_IX_TARGET = 0.0, // A, into X with TRIP high, GATE on the sink's target
  parameter real SINK_DRAG = 0.0,     // 1, fall of the sink's target per volt of GATE fall
  parameter real SINK_TAU = 0.0,      // s, recovery of the sink's target
  parameter real CLAMP_I = 0.0,       // A
  parameter real SS_TAU = 0.0         // s
) (
  input  real        VDD,
  input  real        VREF,
  input  real        ILOAD,
  input  logic       EN,
  input  logic [3:0] TRIM,
  output real        OUT
);

  // points at which the block runs characterise
  localparam real I_LO = 20.0e-6;
  localparam real I_MID = 0.5e-3;
  localparam real I_HI = 4.0e-3;
  localparam real OUT_POINT = 0.8;
  localparam real SLEW_ERROR = 50.0e-3;
  localparam real READY_FRACTION = 0.97;
  localparam real THERMAL_VOLTAGE = 25.85e-3;

  localparam real STEP_NS = TIME_STEP * 1.0e9;
  localparam real CMP_DELAY_NS = CMP_DELAY * 1.0e9;
  localparam real CMPO_DELAY_NS = CMPO_DELAY * 1.0e9;

  // log-current slopes of the pass device, 1/V
  localparam real SLOPE_LOW = $ln(I_MID / I_LO) / (PASS_VSG_MID - PASS_VSG_LO);
  localparam real SLOPE_HIGH = $ln(I_HI / I_MID) / (PASS_VSG_HI - PASS_VSG_MID);
  localparam real LAMBDA = PASS_GDS / I_HI;

  // model state, visible to testbenches
  real  GATE = 0.0;
  real  EA_OUT = 0.0;
  real  VREFS = 0.0;
  real  I_PASS = 0.0;
  logic READY = 1'b0;
  logic TRIP;
  logic OVR;

  real  fb_ratio, fc_ratio, fo_ratio, r_div;
  real  fb, fc, fo, vsg, i_vsg, share;
  real  gm, i_slew, i_pull, sf_vsg, i_up, error, boost, i_x;
  real  i_follow, i_sink, i_share, i_clamp;
  real  sink_vsg, sink_shift = 0.0, vsg_before = 0.0;
  logic trip_sense = 1'b0;
  logic ovr_sense = 1'b0;
  logic trip_late = 1'b0;
  logic ovr_late = 1'b0;

  task automatic require(input string name, input real value);
    if (value == 0.0)
      $fatal(1, "kahvi_rail_model: parameter %s was not set", name);
  endtask

  initial begin
    require("C_OUT", C_OUT);
    require("C_GATE", C_GATE);
    require("R_DIV", R_DIV);
    require("DIV_FB", DIV_FB);
    require("DIV_FC", DIV_FC);
    require("DIV_FO", DIV_FO);
    require("DIV_STEP", DIV_STEP);
    require("PASS_VSG_LO", PASS_VSG_LO);
    require("PASS_VSG_MID", PASS_VSG_MID);
    require("PASS_VSG_HI", PASS_VSG_HI);
    require("PASS_GDS", PASS_GDS);
    require("SF_VSG_LO", SF_VSG_LO);
    require("SF_VSG_HI", SF_VSG_HI);
    require("SF_TAU", SF_TAU);
    require("SF_IUP_LO", SF_IUP_LO);
    require("SF_IUP_HI", SF_IUP_HI);
    require("EA_GM_LO", EA_GM_LO);
    require("EA_GM_HI", EA_GM_HI);
    require("EA_CC", EA_CC);
    require("EA_ISLEW_LO", EA_ISLEW_LO);
    require("EA_ISLEW_HI", EA_ISLEW_HI);
    require("EA_IPULL_LO", EA_IPULL_LO);
    require("EA_IPULL_HI", EA_IPULL_HI);
    require("EA_BOOST", EA_BOOST);
    require("EA_BOOST_OUT", EA_BOOST_OUT);
    require("CMP_DELAY", CMP_DELAY);
    require("CMP_TRIP", CMP_TRIP);
    require("CMP_HYST", CMP_HYST);
    require("CMPO_DELAY", CMPO_DELAY);
    require("CMPO_TRIP", CMPO_TRIP);
    require("CMPO_HYST", CMPO_HYST);
    require("SINK_IMAX", SINK_IMAX);
    require("SINK_VSG", SINK_VSG);
    require("SINK_IX", SINK_IX);
    require("SINK_IX_TARGET", SINK_IX_TARGET);
    require("SINK_DRAG", SINK_DRAG);
    require("SINK_TAU", SINK_TAU);
    require("CLAMP_I", CLAMP_I);
    require("SS_TAU", SS_TAU);
    require("TIME_STEP", TIME_STEP);

    // The points must rise, or the slopes change sign and the pass device runs backwards.
    if (!(PASS_VSG_LO < PASS_VSG_MID && PASS_VSG_MID < PASS_VSG_HI))
      $fatal(1, "kahvi_rail_model: pass Vsg points not rising: %g %g %g",
             PASS_VSG_LO, PASS_VSG_MID, PASS_VSG_HI);
    if (!(SINK_VSG > PASS_VSG_LO))
      $fatal(1, "kahvi_rail_model: SINK_VSG %g is not above PASS_VSG_LO %g",
             SINK_VSG, PASS_VSG_LO);
  end

  // divider at the trim code
  // The trim segments sit below every tap, so the string above each tap keeps its resistance.
  assign fb_ratio = DIV_FB + DIV_STEP * ($itor(TRIM) - 8.0);
  assign r_div = R_DIV * (1.0 - DIV_FB) / (1.0 - fb_ratio);
  assign fc_ratio = 1.0 - R_DIV * (1.0 - DIV_FC) / r_div;
  assign fo_ratio = 1.0 - R_DIV * (1.0 - DIV_FO) / r_div;

  // comparator delays
  always @(trip_sense) trip_late <= #(CMP_DELAY_NS) trip_sense;
  always @(ovr_sense) ovr_late <= #(CMPO_DELAY_NS) ovr_sense;
  assign TRIP = trip_late & READY;
  assign OVR = ovr_late & READY;

  // Expressions are written out in the step below, since a function call per term made vvp
  // four times slower.
  always #(STEP_NS) begin
    // Test the pins one by one: Icarus 13 reports every concatenation as unknown.
    if ($isunknown(EN) || $isunknown(TRIM)) begin
      OUT = $bitstoreal(64'h7ff8_0000_0000_0000);

    end else if (!EN) begin
      // disabled: pass off, follower and ea at VDD, soft start reset
      GATE = VDD;
      EA_OUT = VDD;
      VREFS = 0.0;
      READY = 1'b0;
      I_PASS = 0.0;
      OUT = OUT - TIME_STEP * (ILOAD + OUT / r_div) / C_OUT;
      if (OUT < 0.0) OUT = 0.0;

    end else begin
      // pass current: log-linear between the points, tangent above the top one
      vsg = VDD - GATE;
      if (vsg < PASS_VSG_MID)
        i_vsg = I_LO * $exp(SLOPE_LOW * (vsg - PASS_VSG_LO));
      else if (vsg < PASS_VSG_HI)
        i_vsg = I_MID * $exp(SLOPE_HIGH * (vsg - PASS_VSG_MID));
      else
        i_vsg = I_HI * (1.0 + SLOPE_HIGH * (vsg - PASS_VSG_HI));

      // output conductance, in proportion to the current, and the drop to zero at VDD
      // The drop is taken from weak inversion, where it is complete within a few UT.
      I_PASS = i_vsg * (1.0 + LAMBDA * (OUT_POINT - OUT));
      if (VDD - OUT < 10.0 * THERMAL_VOLTAGE)
        I_PASS = I_PASS * (1.0 - $exp((OUT - VDD) / THERMAL_VOLTAGE));

      // load-tracked figures, from no load to 4 mA
      share = (I_PASS - I_LO) / (I_HI - I_LO);
      if (share < 0.0) share = 0.0;
      if (share > 1.0) share = 1.0;
      gm = EA_GM_LO + (EA_GM_HI - EA_GM_LO) * share;
      i_slew = EA_ISLEW_LO + (EA_ISLEW_HI - EA_ISLEW_LO) * share;
      i_pull = EA_IPULL_LO + (EA_IPULL_HI - EA_IPULL_LO) * share;
      if (!READY) begin
        // start-up boost into the tail and EA_OUT (xbts, xbos)
        i_slew = i_slew + EA_BOOST;
        i_pull = i_pull + EA_BOOST_OUT;
      end
      sf_vsg = SF_VSG_LO + (SF_VSG_HI - SF_VSG_LO) * share;
      i_up = SF_IUP_LO + (SF_IUP_HI - SF_IUP_LO) * share;

      // taps and comparators
      fb = fb_ratio * OUT;
      fc = fc_ratio * OUT;
      fo = fo_ratio * OUT;
      if (fc - VREFS < CMP_TRIP)
        trip_sense = 1'b1;
      else if (fc - VREFS > CMP_TRIP + CMP_HYST)
        trip_sense = 1'b0;
      if (fo - VREFS > CMPO_TRIP)
        ovr_sense = 1'b1;
      else if (fo - VREFS < CMPO_TRIP - CMPO_HYST)
        ovr_sense = 1'b0;

      // sink target: xms drags its gate g2 with GATE, and the level shift xmr restores it
      sink_shift = sink_shift + SINK_DRAG * (vsg - vsg_before);
      sink_shift = sink_shift - TIME_STEP * sink_shift / SINK_TAU;
      vsg_before = vsg;
      sink_vsg = SINK_VSG + sink_shift;

      // sink fades out on its target, clamp counts pass current above 0.5 mA
      i_sink = TRIP && vsg < sink_vsg ? SINK_IMAX * (sink_vsg - vsg) / (SINK_VSG - PASS_VSG_LO) : 0.0;
      i_clamp = OVR && I_PASS > I_MID ? CLAMP_I * (I_PASS - I_MID) / (I_HI - I_MID) : 0.0;

      // the sink's share onto X (xmx through xxw) drags EA_OUT down with GATE
      // It still flows on the target, where the sink only cancels its pull-up, and fades
      // along the same line a few mV past it.
      i_share = TRIP ? SINK_IX_TARGET + (SINK_IX - SINK_IX_TARGET) * (sink_vsg - vsg) / (SINK_VSG - PASS_VSG_LO) : 0.0;
      if (i_share < 0.0) i_share = 0.0;

      // error amplifier: pair plus boost, slew and pull-up limited
      // The boost grows with the fourth power of the error and reaches the measured slew current
      // at 50 mV. Near balance it stays below the pair's own current, as the rectifiers hold it
      // off there; a square law lifted the no-load crossing and the loop cycled.
      error = fb - VREFS;
      boost = i_slew > gm * SLEW_ERROR ? (i_slew - gm * SLEW_ERROR) * (error * error) * (error * error)
                                         / (SLEW_ERROR * SLEW_ERROR * SLEW_ERROR * SLEW_ERROR) : 0.0;
      i_x = gm * error + (error < 0.0 ? -boost : boost);
      if (i_x < -i_slew) i_x = -i_slew;
      if (i_x > i_slew) i_x = i_slew;
      if (i_x > i_pull) i_x = i_pull;

      // follower: xmf pulls GATE down at will, its source xmc and the pass copy xmg lift it
      // While TRIP is high the lift is left out, as the sink's measured balance already holds it.
      i_follow = C_GATE * (EA_OUT + sf_vsg - GATE) / SF_TAU;
      if (i_follow > i_up) i_follow = i_up;
      if (TRIP && i_follow > 0.0) i_follow = 0.0;

      // integrate one step
      EA_OUT = EA_OUT + TIME_STEP * (i_x - i_share) / EA_CC;
      GATE = GATE + TIME_STEP * (i_follow + i_clamp - i_sink) / C_GATE;
      OUT = OUT + TIME_STEP * (I_PASS - ILOAD - OUT / r_div) / C_OUT;
      VREFS = VREFS + TIME_STEP * (VREF - VREFS) / SS_TAU;
      READY = VREFS >= READY_FRACTION * VREF;

      // rails
      if (EA_OUT > VDD) EA_OUT = VDD;
      if (EA_OUT < 0.0) EA_OUT = 0.0;
      if (GATE > VDD) GATE = VDD;
      if (GATE < 0.0) GATE = 0.0;
      if (OUT > VDD) OUT = VDD;
      if (OUT < 0.0) OUT = 0.0;
    end
  end

endmodule
