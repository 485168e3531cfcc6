// Self-checking testbench for the sequencer against its own reference model.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int HalfPeriodNs = 10_000;  // 50 kHz clock
  localparam int Cycles = 240;
  localparam int Seed = 7;

  logic       clk;
  logic       rst_n;
  logic [4:0] steer;
  logic       chop;
  logic       hold;

  int failures = 0;
  int cycles = 0;
  int rises_since_reset = 0;  // reference model state
  int steer_changes[5];  // one count per bit
  int chop_changes = 0;
  int hold_changes = 0;
  bit reset_this_half = 0;
  int random_state = Seed;

  sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .steer(steer),
      .chop (chop),
      .hold (hold)
  );

  // REFERENCE MODEL
  // Returns {hold, chop, steer} for the half that an edge has just started.
  function automatic logic [6:0] expected(input int rises, input bit rising_half, input bit in_reset);
    int period;
    if (in_reset || rises == 0) return {1'b1, 1'b0, 5'b00011};
    period = (rises - 1) % 6;
    if (period == 0) return {1'b1, 1'b0, 5'b00011};
    if (rising_half) return {1'b0, 1'b1, 5'(1 << (period - 1))};
    return {1'b0, 1'b0, 5'(~(1 << (period - 1)))};
  endfunction

  // CHECKS
  task automatic check(input string where, input logic [6:0] want);
    logic [6:0] got;
    got = {hold, chop, steer};
    if ($isunknown(got)) begin
      failures++;
      $display("FAIL %s at %0t ns: unknown output %b", where, $time, got);
    end else if (got !== want) begin
      failures++;
      $display("FAIL %s at %0t ns: hold chop steer = %b, expected %b", where, $time, got, want);
    end
  endtask

  // Each output bit may change at most once per edge, so a second event in a half is a glitch.
  // The bits of steer are counted apart, because a netlist updates them in separate delta cycles
  // of one time step.
  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : g_steer_bit
    always @(steer[bit_index]) steer_changes[bit_index]++;
  end
  always @(chop) chop_changes++;
  always @(hold) hold_changes++;

  task automatic check_glitches(input string where);
    int allowed;
    int steer_most;
    allowed = reset_this_half ? 2 : 1;
    steer_most = 0;
    foreach (steer_changes[bit_index]) begin
      if (steer_changes[bit_index] > steer_most) steer_most = steer_changes[bit_index];
    end
    if (steer_most > allowed || chop_changes > allowed || hold_changes > allowed) begin
      failures++;
      $display("FAIL %s at %0t ns: %0d, %0d, %0d events on a steer bit, chop, hold", where, $time,
               steer_most, chop_changes, hold_changes);
    end
  endtask

  // STIMULUS
  task automatic half_period(input bit rising);
    int settle;
    settle = 2;
    foreach (steer_changes[bit_index]) steer_changes[bit_index] = 0;
    chop_changes = 0;
    hold_changes = 0;
    reset_this_half = 0;
    clk = rising;
    if (rising && rst_n) rises_since_reset++;
    #(settle);
    check(rising ? "rise" : "fall", expected(rises_since_reset, rising, !rst_n));
    #(HalfPeriodNs - settle - 1);
    check(rising ? "before fall" : "before rise", expected(rises_since_reset, rising, !rst_n));
    check_glitches(rising ? "rising half" : "falling half");
    #1;
  endtask

  task automatic pulse_reset(input int delay_ns);
    // Asynchronous assertion inside a half period, released before the next edge.
    #(delay_ns);
    reset_this_half = 1;
    rst_n = 1'b0;
    #1;
    check("reset asserted", expected(0, 1'b0, 1'b1));
    #(HalfPeriodNs / 4);
    check("reset held", expected(0, 1'b0, 1'b1));
    rst_n = 1'b1;
    rises_since_reset = 0;
  endtask

  initial begin
    clk   = 1'b0;
    rst_n = 1'b1;

    // RESET TEST
    // Outputs are unknown before the first reset, and must be known from the reset edge on.
    #5 rst_n = 1'b0;
    #1 check("power-on reset", expected(0, 1'b0, 1'b1));
    #(HalfPeriodNs / 2);
    half_period(1'b1);  // clock runs during reset
    half_period(1'b0);
    check("reset, clock running", expected(0, 1'b0, 1'b1));
    rst_n = 1'b1;
    #(HalfPeriodNs / 2);
    check("after release", expected(0, 1'b0, 1'b0));

    // FREE RUN WITH ASYNCHRONOUS RESETS
    while (cycles < Cycles) begin
      half_period(1'b1);
      half_period(1'b0);
      cycles++;
      if (cycles % 50 == 17) begin
        fork
          pulse_reset(int'($unsigned($random(random_state)) % (HalfPeriodNs / 2)) + 10);
        join_none
        half_period(1'b1);
        half_period(1'b0);
        cycles++;
      end
    end

    $display("failures = %0d", failures);
    $display("cycles = %0d", cycles);
    $finish(0);
  end

endmodule
