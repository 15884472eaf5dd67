// Real-number model of the witra reference, rails, power-good windows and level shifters.
`timescale 1ns / 1ps

module witra_model (
  input  logic ref_en,
  input  logic en_1v0,
  input  logic en_0v5,
  output logic ready,
  output logic pg_1v0,
  output logic pg_0v5,
  output logic over_1v0,
  output logic over_0v5,
  output real  vref_v,
  output real  vout_1v0_v,
  output real  vout_0v5_v
);

  `include "params.svh"

  localparam real STEP_S = 10e-9;       // integration step
  localparam real NS_PER_S = 1e9;

  // REFERENCE
  // vref steps to its final value once the core has started, and ready follows after its
  // own delay. Both drop at once when ref_en falls.
  logic ref_started;

  always @(ref_en) begin
    if (ref_en) begin
      ref_started <= #(REF_START_S * NS_PER_S) 1'b1;
      ready       <= #(REF_READY_DELAY_S * NS_PER_S) 1'b1;
    end else begin
      ref_started <= 1'b0;
      ready       <= 1'b0;
    end
  end

  initial begin
    ref_started = 1'b0;
    ready       = 1'b0;
  end

  real vtap_v;
  always_comb vref_v = ref_started ? REF_VREF_V : 0.0;
  always_comb vtap_v = REF_TAP_RATIO * vref_v;

  // LEVEL SHIFTERS
  logic en_h_1v0, en_h_0v5;
  initial {en_h_1v0, en_h_0v5} = 2'b00;
  always @(en_1v0) en_h_1v0 <= #(SHIFT_DELAY_1V0_S * NS_PER_S) en_1v0;
  always @(en_0v5) en_h_0v5 <= #(SHIFT_DELAY_0V5_S * NS_PER_S) en_0v5;

  // RAILS
  // Once the gate has slewed (the start delay), the pass device charges the load capacitor at
  // its limit less the load current, up to the knee. From there the rail settles to its final
  // value with one time constant, or under its soft start follows the ramp at the follow
  // current. A rail that overshoots goes to its peak instead, where the
  // pass device turns off, and then falls at its bleed current, and the 0.5 V rail at its
  // discharge current as well, until the loop holds it again at its regulated value.
  logic charging_1v0, charging_0v5;
  logic peaked_1v0, peaked_0v5;
  initial {charging_1v0, charging_0v5, peaked_1v0, peaked_0v5} = 4'b0000;

  always @(en_h_1v0) begin
    if (en_h_1v0) charging_1v0 <= #(RAIL_1V0_START_S * NS_PER_S) 1'b1;
    else          charging_1v0 <= 1'b0;
  end

  always @(en_h_0v5) begin
    if (en_h_0v5) charging_0v5 <= #(RAIL_0V5_START_S * NS_PER_S) 1'b1;
    else          charging_0v5 <= 1'b0;
  end

  // sink_a is a discharge current, which acts once the pass device is off. During the charge
  // it is already in the charging current and the peak of the block bench.
  function automatic real rail_step(input logic charging, input logic peaked, input real volts,
                                    input real charge_a, input real follow_a,
                                    input real load_a, input real cap_f,
                                    input real knee_v, input real final_v, input real tau_s,
                                    input real bleed_a, input real regulated_v, input real sink_a);
    real next_v;
    if (!charging)
      next_v = volts - (load_a + sink_a) / cap_f * STEP_S;
    else if (peaked) begin
      next_v = volts - (bleed_a + load_a + sink_a) / cap_f * STEP_S;
      if (next_v < regulated_v) next_v = regulated_v;
    end else if (volts < knee_v)
      next_v = volts + (charge_a - load_a) / cap_f * STEP_S;
    else if (follow_a > 0.0)
      next_v = volts + follow_a / cap_f * STEP_S > final_v ? final_v
               : volts + follow_a / cap_f * STEP_S;
    else
      next_v = final_v - (final_v - volts) * $exp(-STEP_S / tau_s);
    return next_v > 0.0 ? next_v : 0.0;
  endfunction

  // a rail with a bleed current has peaked once it is within a microvolt of its peak
  function automatic logic rail_peaked(input logic charging, input logic peaked, input real volts,
                                       input real final_v, input real bleed_a);
    return charging && (peaked || (bleed_a > 0.0 && volts > final_v - 1e-6));
  endfunction

  // OVER-SHOOT DISCHARGE
  // A comparator enabled with the reference turns the 0.5 V rail's sink on above a set level and
  // off below a clear level, both ratios of the rail to vref. The clear level is read where the
  // comparator cleared under the sink, so it holds the comparator's lag at that rate of fall.
  // The sink current is interpolated between its values at the clear level and at the peak.
  logic discharging;
  real  discharge_a;
  initial discharging = 1'b0;

  always @(vout_0v5_v or vref_v or ref_en) begin
    if (!ref_en)
      discharging = 1'b0;
    else if (vout_0v5_v > DIS_RISE_RATIO * vref_v)
      discharging = 1'b1;
    else if (vout_0v5_v < DIS_FALL_RATIO * vref_v)
      discharging = 1'b0;
  end

  always_comb
    discharge_a = discharging
                  ? DIS_SINK_LOW_A + (DIS_SINK_HIGH_A - DIS_SINK_LOW_A)
                    * (vout_0v5_v - DIS_SINK_LOW_V) / (DIS_SINK_HIGH_V - DIS_SINK_LOW_V)
                  : 0.0;

  initial begin
    vout_1v0_v = 0.0;
    vout_0v5_v = 0.0;
    forever begin
      #(STEP_S * NS_PER_S);
      vout_1v0_v = rail_step(charging_1v0, peaked_1v0, vout_1v0_v, RAIL_1V0_CHARGE_A,
                             RAIL_1V0_FOLLOW_A, RAIL_1V0_LOAD_A, RAIL_1V0_CAP_F, RAIL_1V0_KNEE_V, RAIL_1V0_FINAL_V,
                             RAIL_1V0_TAU_S, RAIL_1V0_BLEED_A, RAIL_1V0_REGULATED_V, 0.0);
      vout_0v5_v = rail_step(charging_0v5, peaked_0v5, vout_0v5_v, RAIL_0V5_CHARGE_A,
                             RAIL_0V5_FOLLOW_A, RAIL_0V5_LOAD_A, RAIL_0V5_CAP_F, RAIL_0V5_KNEE_V, RAIL_0V5_FINAL_V,
                             RAIL_0V5_TAU_S, RAIL_0V5_BLEED_A, RAIL_0V5_REGULATED_V,
                             discharge_a);
      peaked_1v0 = rail_peaked(charging_1v0, peaked_1v0, vout_1v0_v, RAIL_1V0_FINAL_V,
                               RAIL_1V0_BLEED_A);
      peaked_0v5 = rail_peaked(charging_0v5, peaked_0v5, vout_0v5_v, RAIL_0V5_FINAL_V,
                               RAIL_0V5_BLEED_A);
    end
  end

  // POWER-GOOD WINDOWS
  // Each rail is good above the 95 % tap and below vhi, and every comparator is enabled with
  // the reference. The 1.0 V rail is seen through the divider, the 0.5 V rail directly. Each
  // over-voltage comparator has its own trips, read where it switched on its rail or on a ramp
  // as slow as a bleeding rail, so they hold its delay, and the window's gate adds none.
  real vhi_v;
  always_comb vhi_v = REF_VHI_RATIO * vref_v;

  logic above_1v0, above_0v5, good_1v0, good_0v5;
  initial {above_1v0, above_0v5, good_1v0, good_0v5, over_1v0, over_0v5} = 6'b000000;

  always @(vout_1v0_v or vtap_v or ref_en) begin
    if (!ref_en)
      above_1v0 = 1'b0;
    else if (DIVIDER_RATIO * vout_1v0_v > CMP_RISE_RATIO * vtap_v)
      above_1v0 = 1'b1;
    else if (DIVIDER_RATIO * vout_1v0_v < CMP_FALL_RATIO * vtap_v)
      above_1v0 = 1'b0;
  end

  always @(vout_0v5_v or vtap_v or ref_en) begin
    if (!ref_en)
      above_0v5 = 1'b0;
    else if (vout_0v5_v > CMP_RISE_RATIO * vtap_v)
      above_0v5 = 1'b1;
    else if (vout_0v5_v < CMP_FALL_RATIO * vtap_v)
      above_0v5 = 1'b0;
  end

  always @(vout_1v0_v or vhi_v or ref_en) begin
    if (!ref_en)
      over_1v0 = 1'b0;
    else if (DIVIDER_RATIO * vout_1v0_v > OV_1V0_RISE_RATIO * vhi_v)
      over_1v0 = 1'b1;
    else if (DIVIDER_RATIO * vout_1v0_v < OV_1V0_FALL_RATIO * vhi_v)
      over_1v0 = 1'b0;
  end

  always @(vout_0v5_v or vhi_v or ref_en) begin
    if (!ref_en)
      over_0v5 = 1'b0;
    else if (vout_0v5_v > OV_0V5_RISE_RATIO * vhi_v)
      over_0v5 = 1'b1;
    else if (vout_0v5_v < OV_0V5_FALL_RATIO * vhi_v)
      over_0v5 = 1'b0;
  end

  always @(above_1v0) begin
    if (above_1v0) good_1v0 <= #(CMP_RISE_DELAY_S * NS_PER_S) 1'b1;
    else           good_1v0 <= #(CMP_FALL_DELAY_S * NS_PER_S) 1'b0;
  end

  always @(above_0v5) begin
    if (above_0v5) good_0v5 <= #(CMP_RISE_DELAY_S * NS_PER_S) 1'b1;
    else           good_0v5 <= #(CMP_FALL_DELAY_S * NS_PER_S) 1'b0;
  end

  always_comb pg_1v0 = good_1v0 && !over_1v0;
  always_comb pg_0v5 = good_0v5 && !over_0v5;

endmodule
