// Wake of witra_seq against the real-number model, from enable to power_good.
`timescale 1ns / 1ps

module tb_witra_model;

  localparam real CLOCK_PERIOD_NS = 781.25;   // 1.28 MHz bench clock
  localparam real FIRST_EDGE_NS   = 102.5;    // as the transistor benches' clock source
  localparam real RESET_NS        = 2000.0;
  localparam real ENABLE_NS       = 10000.0;
  localparam real TIMEOUT_NS      = 1.0e6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic ready, pg_1v0, pg_0v5, over_1v0, over_0v5;
  logic vin_ok = 1'b1;                        // the model has no input rail to lose
  logic ref_en, en_1v0, en_0v5, power_good;
  real  vref_v, vout_1v0_v, vout_0v5_v;

  witra_seq sequencer (
    .clk, .rst_n, .en, .ready, .vin_ok, .pg_1v0, .pg_0v5, .over_1v0, .over_0v5,
    .ref_en, .en_1v0, .en_0v5, .power_good
  );

  witra_model analog (
    .ref_en, .en_1v0, .en_0v5, .ready, .pg_1v0, .pg_0v5, .over_1v0, .over_0v5,
    .vref_v, .vout_1v0_v, .vout_0v5_v
  );

  // CLOCK AND STIMULUS
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD_NS / 2);
      clk = 1'b0;
      #(CLOCK_PERIOD_NS / 2);
    end
  end

  initial begin
    #(RESET_NS) rst_n = 1'b1;
    #(ENABLE_NS - RESET_NS) en = 1'b1;
  end

  // ENABLE EDGES
  // printed with the wake, so that a block bench can enable the rails at the same times
  realtime ref_en_ns = -1.0, en_1v0_ns = -1.0, en_0v5_ns = -1.0;
  always @(posedge ref_en) if (ref_en_ns < 0.0) ref_en_ns = $realtime;
  always @(posedge en_1v0) if (en_1v0_ns < 0.0) en_1v0_ns = $realtime;
  always @(posedge en_0v5) if (en_0v5_ns < 0.0) en_0v5_ns = $realtime;

  // WAKE
  // A wake that never ends prints no figure, so the run counts as failed.
  initial begin
    fork
      begin
        @(posedge power_good);
        $display("wake_us = %.6g", ($realtime - ENABLE_NS) * 1e-3);
        $display("vout_1v0 = %.6g", vout_1v0_v);
        $display("vout_0v5 = %.6g", vout_0v5_v);
        $display("edge_ref_en_us = %.6g", (ref_en_ns - ENABLE_NS) * 1e-3);
        $display("edge_en_1v0_us = %.6g", (en_1v0_ns - ENABLE_NS) * 1e-3);
        $display("edge_en_0v5_us = %.6g", (en_0v5_ns - ENABLE_NS) * 1e-3);
      end
      begin
        #(TIMEOUT_NS);
        $display("ERROR: no power_good within %.0f us of enable", TIMEOUT_NS * 1e-3);
      end
    join_any
    $finish;
  end

endmodule
