// Self-checking testbench for witra_seq, driving inputs on the falling clock edge.
`timescale 1ns / 1ps

module tb_witra_seq;

  // Inputs change on the falling edge, so a change is seen by the state
  // register on the third rising edge (two synchroniser flops, then the state).
  localparam realtime HALF_PERIOD   = 390.625;   // 1.28 MHz
  localparam int      SYNC          = 3;
  localparam int      REF_LATENCY   = 2 + 32;
  localparam int      WAKE_SETTLE   = SYNC + 16;
  localparam int      RESTORE       = 2 + 16;
  localparam int      STEP          = 2;
  localparam int      OV_FILTER     = 24;
  localparam int      OV_LATENCY    = SYNC + OV_FILTER - 1;
  localparam int      TIMEOUT_US    = 20000;

  logic clk = 1'b0;
  logic rst_n, en, ready, vin_ok, pg_1v0, pg_0v5, over_1v0, over_0v5;
  wire  ref_en, en_1v0, en_0v5, power_good;

  int failures        = 0;
  int unknown_outputs = 0;
  bit monitor_on      = 1'b0;

  witra_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .ready(ready), .vin_ok(vin_ok),
    .pg_1v0(pg_1v0), .pg_0v5(pg_0v5), .over_1v0(over_1v0), .over_0v5(over_0v5),
    .ref_en(ref_en), .en_1v0(en_1v0), .en_0v5(en_0v5), .power_good(power_good)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // HELPERS
  function automatic logic [3:0] outputs();
    return {ref_en, en_1v0, en_0v5, power_good};
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s (outputs %b)", $time, message, outputs());
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic expect_outputs(input logic [3:0] expected, input string message);
    if (outputs() !== expected) fail($sformatf("%s, expected %b", message, expected));
  endtask

  // Waits until the outputs equal the target and checks that this takes exactly the given count.
  task automatic expect_after(input logic [3:0] target, input int latency, input string message);
    int n;
    for (n = 1; n <= latency + 4; n++) begin
      @(negedge clk);
      if (outputs() === target) break;
    end
    if (n != latency) fail($sformatf("%s after %0d cycles, expected %0d", message, n, latency));
  endtask

  task automatic hold_outputs(input logic [3:0] expected, input int n, input string message);
    repeat (n) begin
      @(negedge clk);
      expect_outputs(expected, message);
    end
  endtask

  task automatic idle_inputs();
    en = 1'b0; ready = 1'b0; vin_ok = 1'b0; pg_1v0 = 1'b0; pg_0v5 = 1'b0;
    over_1v0 = 1'b0; over_0v5 = 1'b0;
  endtask

  // An over flag takes its own pg low, as pgwin does.
  task automatic set_over(input logic rail_1v0, input logic rail_0v5);
    if (rail_1v0) begin over_1v0 = 1'b1; pg_1v0 = 1'b0; end
    if (rail_0v5) begin over_0v5 = 1'b1; pg_0v5 = 1'b0; end
  endtask

  task automatic clear_over(input logic rail_1v0, input logic rail_0v5);
    if (rail_1v0) begin over_1v0 = 1'b0; pg_1v0 = 1'b1; end
    if (rail_0v5) begin over_0v5 = 1'b0; pg_0v5 = 1'b1; end
  endtask

  // Drops en and checks the order and spacing of the shutdown from the present outputs.
  task automatic shutdown(input string from);
    logic [3:0] now, expected;
    int fall_0v5, fall_1v0, fall_ref, k;
    now = outputs();
    k = 0;
    fall_0v5 = 1000; fall_1v0 = 1000; fall_ref = 1000;
    if (now[1]) begin fall_0v5 = SYNC + STEP * (k + 1); k++; end
    if (now[2]) begin fall_1v0 = SYNC + STEP * (k + 1); k++; end
    if (now[3]) begin fall_ref = SYNC + STEP * (k + 1); k++; end
    en = 1'b0;
    for (int n = 1; n <= SYNC + 2 * STEP * 4; n++) begin
      @(negedge clk);
      expected = now;
      if (n >= SYNC)     expected[0] = 1'b0;
      if (n >= fall_0v5) expected[1] = 1'b0;
      if (n >= fall_1v0) expected[2] = 1'b0;
      if (n >= fall_ref) expected[3] = 1'b0;
      expect_outputs(expected, $sformatf("shutdown from %s, cycle %0d", from, n));
    end
    ready = 1'b0; pg_1v0 = 1'b0; pg_0v5 = 1'b0; over_1v0 = 1'b0; over_0v5 = 1'b0;
    cycles(4);
  endtask

  // Drops vin_ok and checks that the rails go down in order while the reference stays on.
  task automatic drop(input string from);
    logic [3:0] now, expected;
    int fall_0v5, fall_1v0, k;
    now = outputs();
    k = 0;
    fall_0v5 = 1000; fall_1v0 = 1000;
    if (now[1]) begin fall_0v5 = SYNC + STEP * (k + 1); k++; end
    if (now[2]) begin fall_1v0 = SYNC + STEP * (k + 1); k++; end
    vin_ok = 1'b0;
    for (int n = 1; n <= SYNC + 2 * STEP * 3; n++) begin
      @(negedge clk);
      expected = now;
      if (n >= SYNC)     expected[0] = 1'b0;
      if (n >= fall_0v5) expected[1] = 1'b0;
      if (n >= fall_1v0) expected[2] = 1'b0;
      expect_outputs(expected, $sformatf("drop from %s, cycle %0d", from, n));
    end
    pg_1v0 = 1'b0; pg_0v5 = 1'b0; over_1v0 = 1'b0; over_0v5 = 1'b0;
    hold_outputs(4'b1000, 40, $sformatf("ref held after a drop from %s", from));
  endtask

  // WAKE STEPS
  task automatic to_ref();
    en = 1'b1;
    expect_after(4'b1000, SYNC, "ref_en on en");
  endtask

  task automatic to_rail_1v0();
    ready = 1'b1;
    expect_after(4'b1100, REF_LATENCY, "en_1v0 on ready");
  endtask

  task automatic to_rail_0v5();
    hold_outputs(4'b1100, 10, "waiting for pg_1v0");
    pg_1v0 = 1'b1;
    expect_after(4'b1110, SYNC, "en_0v5 on pg_1v0");
  endtask

  task automatic to_settle();
    hold_outputs(4'b1110, 10, "waiting for pg_0v5");
    pg_0v5 = 1'b1;
    cycles(SYNC + 4);
    expect_outputs(4'b1110, "settling");
  endtask

  task automatic to_on();
    to_ref();
    to_rail_1v0();
    to_rail_0v5();
    hold_outputs(4'b1110, 10, "waiting for pg_0v5");
    pg_0v5 = 1'b1;
    expect_after(4'b1111, WAKE_SETTLE, "power_good on pg_0v5");
  endtask

  // MONITOR
  // Outputs must always be a thermometer: power_good, en_0v5, en_1v0, ref_en.
  always @(negedge clk) begin
    if (monitor_on) begin
      if ((^outputs()) === 1'bx) fail("unknown output");
      else if ((power_good && !en_0v5) || (en_0v5 && !en_1v0) || (en_1v0 && !ref_en))
        fail("outputs out of order");
    end
  end

  // RESET TEST
  task automatic count_unknown(input string phase);
    logic [3:0] value;
    value = outputs();
    for (int i = 0; i < 4; i++) if (value[i] === 1'bx || value[i] === 1'bz) unknown_outputs++;
    if (value !== 4'b0000) fail($sformatf("outputs not low in reset (%s)", phase));
  endtask

  task automatic reset_test();
    // inputs unknown, clock stopped
    force clk = 1'bx;
    rst_n = 1'b0;
    en = 1'bx; ready = 1'bx; vin_ok = 1'bx; pg_1v0 = 1'bx; pg_0v5 = 1'bx;
    over_1v0 = 1'bx; over_0v5 = 1'bx;
    #(10);
    count_unknown("inputs unknown");
    release clk;
    clk = 1'b0;
    #(HALF_PERIOD * 4);
    count_unknown("inputs unknown, clock running");

    en = 1'b1; ready = 1'b1; vin_ok = 1'b1; pg_1v0 = 1'b1; pg_0v5 = 1'b1;
    over_1v0 = 1'b1; over_0v5 = 1'b1;
    cycles(4);
    count_unknown("inputs high");

    idle_inputs();
    cycles(4);
    count_unknown("inputs low");
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-6, 3, " us", 12);
    reset_test();
    @(negedge clk);
    rst_n = 1'b1;
    monitor_on = 1'b1;

    // off stays off without en
    ready = 1'b1; vin_ok = 1'b1; pg_1v0 = 1'b1; pg_0v5 = 1'b1;
    hold_outputs(4'b0000, 40, "off without en");
    idle_inputs();
    vin_ok = 1'b1;

    // wake to power_good
    to_on();
    hold_outputs(4'b1111, 20, "on");

    // comparator drops in ON
    pg_1v0 = 1'b0;
    expect_after(4'b1110, SYNC, "power_good off on pg_1v0 drop");
    cycles(5);
    pg_1v0 = 1'b1;
    expect_after(4'b1111, RESTORE, "power_good back after pg_1v0");
    pg_0v5 = 1'b0;
    expect_after(4'b1110, SYNC, "power_good off on pg_0v5 drop");
    pg_0v5 = 1'b1;
    expect_after(4'b1111, RESTORE, "power_good back after pg_0v5");

    // a one-cycle glitch is still seen by the synchroniser
    pg_0v5 = 1'b0;
    cycles(1);
    pg_0v5 = 1'b1;
    expect_after(4'b1110, SYNC - 1, "power_good off on a short pg_0v5 drop");
    expect_after(4'b1111, RESTORE - 2, "power_good back after a short drop");

    // OVER-VOLTAGE FILTER
    // one cycle short of the count holds power_good, on either rail
    set_over(1, 0);
    hold_outputs(4'b1111, OV_FILTER - 1, "on with over_1v0 high");
    clear_over(1, 0);
    hold_outputs(4'b1111, 30, "on after over_1v0 shorter than the count");
    set_over(0, 1);
    hold_outputs(4'b1111, OV_FILTER - 1, "on with over_0v5 high");
    clear_over(0, 1);
    hold_outputs(4'b1111, 30, "on after over_0v5 shorter than the count");

    // pg back one cycle after its over flag clears, as the synchronisers can see pgwin's delay
    set_over(0, 1);
    cycles(10);
    over_0v5 = 1'b0;
    cycles(1);
    pg_0v5 = 1'b1;
    hold_outputs(4'b1111, 30, "on with pg_0v5 one cycle behind over_0v5");

    // exactly the count drops power_good, then the wake settles again
    set_over(1, 0);
    cycles(OV_FILTER);
    clear_over(1, 0);
    expect_after(4'b1110, OV_LATENCY - OV_FILTER, "power_good off after over_1v0 for the count");
    expect_after(4'b1111, RESTORE - 2, "power_good back after over_1v0 for the count");

    // a flag that stays high holds SETTLE until it clears
    set_over(0, 1);
    expect_after(4'b1110, OV_LATENCY, "power_good off on a long over_0v5");
    hold_outputs(4'b1110, 40, "settle while over_0v5 stays high");
    clear_over(0, 1);
    expect_after(4'b1111, RESTORE, "power_good back after a long over_0v5");

    // a rail that falls from above its window to below it is dropped one cycle after the flag
    set_over(1, 0);
    cycles(10);
    over_1v0 = 1'b0;
    expect_after(4'b1110, SYNC + 1, "power_good off on pg_1v0 low after over_1v0");
    pg_1v0 = 1'b1;
    expect_after(4'b1111, RESTORE, "power_good back after pg_1v0 under its window");

    // one rail below its window during the other one's count drops power_good at once
    set_over(0, 1);
    cycles(10);
    pg_1v0 = 1'b0;
    expect_after(4'b1110, SYNC, "power_good off on pg_1v0 during an over_0v5 count");
    clear_over(0, 1);
    pg_1v0 = 1'b1;
    expect_after(4'b1111, RESTORE, "power_good back after pg_1v0 during a count");

    // both flags at once, shorter than the count, then as long as it
    set_over(1, 1);
    hold_outputs(4'b1111, OV_FILTER - 1, "on with both over flags high");
    clear_over(1, 1);
    hold_outputs(4'b1111, 30, "on after both over flags shorter than the count");
    set_over(1, 1);
    expect_after(4'b1110, OV_LATENCY, "power_good off on both over flags");
    clear_over(1, 1);
    expect_after(4'b1111, RESTORE, "power_good back after both over flags");

    // each rail counts from its own flag, whatever the other flag does
    set_over(1, 0);
    cycles(10);
    set_over(0, 1);
    cycles(10);
    clear_over(1, 0);
    expect_after(4'b1110, OV_LATENCY - 10, "power_good off on over_0v5 counted from its own rise");
    clear_over(0, 1);
    expect_after(4'b1111, RESTORE, "power_good back after the staggered flags");
    set_over(1, 0);
    for (int i = 0; i < 2; i++) begin
      hold_outputs(4'b1111, 4, "on with over_1v0 counting");
      set_over(0, 1);
      hold_outputs(4'b1111, 4, "on with over_1v0 counting and over_0v5 high");
      clear_over(0, 1);
    end
    expect_after(4'b1110, OV_LATENCY - 16, "power_good off on over_1v0 with over_0v5 pulsing");
    clear_over(1, 0);
    expect_after(4'b1111, RESTORE, "power_good back after over_1v0 with over_0v5 pulsing");

    // a flag that clears restarts its own count
    set_over(0, 1);
    cycles(OV_FILTER - 4);
    clear_over(0, 1);
    cycles(2);
    set_over(0, 1);
    hold_outputs(4'b1111, OV_FILTER - 1, "on with over_0v5 high again after a clear");
    clear_over(0, 1);
    hold_outputs(4'b1111, 30, "on after two short over_0v5 flags");

    // comparator drops in SETTLE restart the count
    shutdown("on");
    to_ref();
    to_rail_1v0();
    to_rail_0v5();
    pg_0v5 = 1'b1;
    cycles(SYNC + 10);
    pg_1v0 = 1'b0;
    cycles(2);
    pg_1v0 = 1'b1;
    expect_after(4'b1111, RESTORE, "power_good after a pg_1v0 drop in settle");
    shutdown("on, after a drop in settle");

    to_ref();
    to_rail_1v0();
    to_rail_0v5();
    pg_0v5 = 1'b1;
    cycles(SYNC + 12);
    pg_0v5 = 1'b0;
    cycles(3);
    pg_0v5 = 1'b1;
    expect_after(4'b1111, RESTORE, "power_good after a pg_0v5 drop in settle");

    // en falls in every state
    shutdown("on, after a pg_0v5 drop in settle");

    // en falling during a count, and on the very cycle the count ends
    to_on();
    set_over(1, 0);
    cycles(10);
    shutdown("on, during an over_1v0 count");
    to_on();
    set_over(0, 1);
    cycles(OV_FILTER - 1);
    shutdown("on, as the over_0v5 count ends");

    // a one-cycle en pulse wakes the reference, then shuts it down again
    en = 1'b1;
    cycles(1);
    en = 1'b0;
    expect_after(4'b1000, SYNC - 1, "ref_en on a short en pulse");
    expect_after(4'b0000, 1 + STEP, "ref_en off after a short en pulse");
    hold_outputs(4'b0000, 10, "off after a short en pulse");

    to_ref();
    hold_outputs(4'b1000, 50, "ref without ready");
    shutdown("ref, before ready");

    to_ref();
    ready = 1'b1;
    cycles(20);
    expect_outputs(4'b1000, "ref counting");
    shutdown("ref, counting");

    to_ref();
    ready = 1'b1;
    cycles(10);
    ready = 1'b0;
    cycles(10);
    ready = 1'b1;
    expect_after(4'b1100, REF_LATENCY, "en_1v0 after ready dropped in ref");
    shutdown("rail_1v0");

    to_ref();
    to_rail_1v0();
    to_rail_0v5();
    shutdown("rail_0v5");

    to_ref();
    to_rail_1v0();
    to_rail_0v5();
    to_settle();
    shutdown("settle");

    // en back high during shutdown: the shutdown completes, then the wake restarts
    to_on();
    en = 1'b0;
    expect_after(4'b1110, SYNC, "power_good off when en falls");
    en = 1'b1;
    expect_after(4'b1100, STEP, "en_0v5 off with en back high");
    expect_after(4'b1000, STEP, "en_1v0 off with en back high");
    expect_after(4'b0000, STEP, "ref_en off with en back high");
    expect_after(4'b1000, 1, "wake again after shutdown");
    expect_after(4'b1100, REF_LATENCY - 2, "en_1v0 on wake again");
    expect_after(4'b1110, 1, "en_0v5 on wake again");
    expect_after(4'b1111, 1 + 16, "power_good on wake again");
    shutdown("on, after a second wake");

    // INPUT RAIL LOCKOUT
    // vin_ok low in REF holds the rails off, however long ready has been high
    vin_ok = 1'b0;
    to_ref();
    ready = 1'b1;
    hold_outputs(4'b1000, 3 * REF_LATENCY, "ref without vin_ok");
    vin_ok = 1'b1;
    expect_after(4'b1100, REF_LATENCY, "en_1v0 on vin_ok");

    // vin_ok falling in every state with a rail up, then returning
    drop("rail_1v0");
    vin_ok = 1'b1;
    expect_after(4'b1100, REF_LATENCY, "en_1v0 on vin_ok back after rail_1v0");
    to_rail_0v5();
    drop("rail_0v5");
    vin_ok = 1'b1;
    expect_after(4'b1100, REF_LATENCY, "en_1v0 on vin_ok back after rail_0v5");
    to_rail_0v5();
    to_settle();
    drop("settle");
    vin_ok = 1'b1;
    expect_after(4'b1100, REF_LATENCY, "en_1v0 on vin_ok back after settle");
    to_rail_0v5();
    hold_outputs(4'b1110, 10, "waiting for pg_0v5");
    pg_0v5 = 1'b1;
    expect_after(4'b1111, WAKE_SETTLE, "power_good on vin_ok back after settle");
    hold_outputs(4'b1111, 20, "on before the drop");
    drop("on");
    vin_ok = 1'b1;
    expect_after(4'b1100, REF_LATENCY, "en_1v0 on vin_ok back after on");
    to_rail_0v5();
    hold_outputs(4'b1110, 10, "waiting for pg_0v5");
    pg_0v5 = 1'b1;
    expect_after(4'b1111, WAKE_SETTLE, "power_good on vin_ok back after on");

    // a one-cycle vin_ok drop still takes the rails down, and REF counts again at once
    vin_ok = 1'b0;
    cycles(1);
    vin_ok = 1'b1;
    expect_after(4'b1110, SYNC - 1, "power_good off on a short vin_ok drop");
    pg_1v0 = 1'b0; pg_0v5 = 1'b0;
    expect_after(4'b1100, STEP, "en_0v5 off on a short vin_ok drop");
    expect_after(4'b1000, STEP, "en_1v0 off on a short vin_ok drop");
    expect_after(4'b1100, REF_LATENCY - 2, "en_1v0 after a short vin_ok drop");
    to_rail_0v5();
    hold_outputs(4'b1110, 10, "waiting for pg_0v5");
    pg_0v5 = 1'b1;
    expect_after(4'b1111, WAKE_SETTLE, "power_good after a short vin_ok drop");

    // en falling in DROP shuts down from there
    vin_ok = 1'b0;
    expect_after(4'b1110, SYNC, "power_good off on vin_ok before en falls");
    en = 1'b0;
    expect_after(4'b1100, STEP, "en_0v5 off in drop with en falling");
    expect_after(4'b1000, 1 + STEP, "en_1v0 off in shutdown from drop");
    expect_after(4'b0000, STEP, "ref_en off in shutdown from drop");
    hold_outputs(4'b0000, 20, "off after shutdown from drop");
    ready = 1'b0; pg_1v0 = 1'b0; pg_0v5 = 1'b0;
    vin_ok = 1'b1;
    cycles(4);

    // en and vin_ok falling together: en wins and the reference goes off too
    to_on();
    vin_ok = 1'b0;
    shutdown("on, with vin_ok falling at the same edge");
    vin_ok = 1'b1;

    // a one-cycle en drop in DROP still shuts down, then the wake restarts from OFF
    to_on();
    vin_ok = 1'b0;
    expect_after(4'b1110, SYNC, "power_good off on vin_ok");
    en = 1'b0;
    cycles(1);
    en = 1'b1;
    vin_ok = 1'b1;
    pg_1v0 = 1'b0; pg_0v5 = 1'b0;
    expect_after(4'b1100, 1, "en_0v5 off in drop with en pulsed low");
    expect_after(4'b1000, 1 + STEP, "en_1v0 off in shutdown from drop");
    expect_after(4'b0000, STEP, "ref_en off in shutdown from drop");
    expect_after(4'b1000, 1, "ref_en again with en back high");
    expect_after(4'b1100, REF_LATENCY - 2, "en_1v0 again with en back high");
    to_rail_0v5();
    hold_outputs(4'b1110, 10, "waiting for pg_0v5");
    pg_0v5 = 1'b1;
    expect_after(4'b1111, WAKE_SETTLE, "power_good again with en back high");
    shutdown("on, after an en pulse in drop");

    // reset in the middle, away from the clock edge
    to_on();
    #(HALF_PERIOD / 3);
    rst_n = 1'b0;
    #(1);
    expect_outputs(4'b0000, "outputs off at once in reset");
    cycles(3);
    expect_outputs(4'b0000, "outputs held off in reset");
    rst_n = 1'b1;
    expect_after(4'b1000, SYNC, "ref_en after reset with en high");
    expect_after(4'b1100, REF_LATENCY - 2, "en_1v0 after reset");
    expect_after(4'b1110, SYNC - 2, "en_0v5 after reset");
    expect_after(4'b1111, 1 + 16, "power_good after reset");
    shutdown("on, after reset");

    monitor_on = 1'b0;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #(TIMEOUT_US * 1000.0);
    failures++;
    $display("FAIL: timeout");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
