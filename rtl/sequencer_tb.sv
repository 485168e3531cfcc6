// Self-checking testbench for the sequencer against its own reference model, in both modes.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int HalfPeriodNs = 10_000;  // 50 kHz clock
  localparam int FreeCycles = 120;  // random run after the directed tests
  localparam int Seed = 7;

  logic       clk;
  logic       rst_n;
  logic       vbe_mode;
  logic [4:0] steer;
  logic       chop;
  logic       hold;
  logic       vbe;

  int failures = 0;
  int cycles = 0;
  // Reference model state: the period's place in its frame (-1 before the first rising edge after
  // a reset) and the mode that the frame sampled at its start.
  int model_place = -1;
  bit model_mode = 0;
  int steer_changes[5];  // one count per bit
  int chop_changes = 0;
  int hold_changes = 0;
  int vbe_changes = 0;
  bit reset_this_half = 0;
  int random_state = Seed;
  int mode_changes = 0;  // coverage of the directed tests
  int resets = 0;
  int free_start;

  sequencer dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .vbe_mode(vbe_mode),
      .steer   (steer),
      .chop    (chop),
      .hold    (hold),
      .vbe     (vbe)
  );

  // REFERENCE MODEL
  // A frame is the hold period, in VBE mode one VBE period, then the rotation k = 0 to 4.
  function automatic int frame_length(input bit mode);
    return mode ? 7 : 6;
  endfunction

  // The place that the next rising edge starts.
  function automatic int next_place();
    if (model_place < 0 || model_place == frame_length(model_mode) - 1) return 0;
    return model_place + 1;
  endfunction

  function automatic void advance_model();
    model_place = next_place();
    if (model_place == 0) model_mode = vbe_mode;
  endfunction

  // Returns {vbe, hold, chop, steer} for the half that an edge has just started.
  function automatic logic [7:0] expected(input int place, input bit mode, input bit rising_half,
                                          input bit in_reset);
    int k;
    if (in_reset || place <= 0) return {1'b0, 1'b1, 1'b0, 5'b00011};
    if (mode && place == 1) return rising_half ? {1'b1, 1'b0, 1'b0, 5'b00011}
                                               : {1'b0, 1'b0, 1'b1, 5'b00011};
    k = place - 1 - int'(mode);
    if (rising_half) return {1'b0, 1'b0, 1'b1, 5'(1 << k)};
    return {1'b0, 1'b0, 1'b0, 5'(~(1 << k))};
  endfunction

  function automatic logic [7:0] expected_now(input bit rising_half);
    return expected(model_place, model_mode, rising_half, !rst_n);
  endfunction

  localparam logic [7:0] ResetState = {1'b0, 1'b1, 1'b0, 5'b00011};

  // CHECKS
  task automatic check(input string where, input logic [7:0] want);
    logic [7:0] got;
    got = {vbe, hold, chop, steer};
    if ($isunknown(got)) begin
      failures++;
      $display("FAIL %s at %0t ns: unknown output %b", where, $time, got);
    end else if (got !== want) begin
      failures++;
      $display("FAIL %s at %0t ns (place %0d, mode %0d): vbe hold chop steer = %b, expected %b",
               where, $time, model_place, model_mode, got, want);
    end
  endtask

  // Each output bit may change at most once per edge, so a second event in a half is a glitch.
  // The bits of steer are counted apart, because a netlist updates them in separate delta cycles
  // of one time step. An asynchronous reset moves both parts of an output at once, which may glitch
  // (in a netlist, in delta cycles), so the events of its assertion are not counted; the half's
  // events before it are checked, and none may follow it.
  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : g_steer_bit
    always @(steer[bit_index]) steer_changes[bit_index]++;
  end
  always @(chop) chop_changes++;
  always @(hold) hold_changes++;
  always @(vbe) vbe_changes++;

  task automatic check_glitches(input string where);
    int allowed;
    int steer_most;
    allowed = reset_this_half ? 0 : 1;
    steer_most = 0;
    foreach (steer_changes[bit_index]) begin
      if (steer_changes[bit_index] > steer_most) steer_most = steer_changes[bit_index];
    end
    if (steer_most > allowed || chop_changes > allowed || hold_changes > allowed
        || vbe_changes > allowed) begin
      failures++;
      $display("FAIL %s at %0t ns: %0d, %0d, %0d, %0d events on a steer bit, chop, hold, vbe", where,
               $time, steer_most, chop_changes, hold_changes, vbe_changes);
    end
  endtask

  task automatic clear_events();
    foreach (steer_changes[bit_index]) steer_changes[bit_index] = 0;
    chop_changes = 0;
    hold_changes = 0;
    vbe_changes = 0;
  endtask

  // STIMULUS
  task automatic half_period(input bit rising);
    int settle;
    settle = 2;
    clear_events();
    reset_this_half = 0;
    clk = rising;
    if (rising && rst_n) advance_model();
    #(settle);
    check(rising ? "rise" : "fall", expected_now(rising));
    #(HalfPeriodNs - settle - 1);
    check(rising ? "before fall" : "before rise", expected_now(rising));
    check_glitches(rising ? "rising half" : "falling half");
    #1;
  endtask

  task automatic period_once();
    half_period(1'b1);
    half_period(1'b0);
    cycles++;
  endtask

  // A delay into a half period that keeps clear of both its edges.
  function automatic int inside_half();
    return int'($unsigned($random(random_state)) % (HalfPeriodNs - 40)) + 20;
  endfunction

  task automatic pulse_reset(input int delay_ns, input bit mode_during_reset);
    // Asynchronous assertion inside a half period, released before the next edge. The mode input
    // may move while rst_n is low; the reset frame takes the value at its first rising edge.
    #(delay_ns);
    check_glitches("half before a reset");
    rst_n = 1'b0;
    resets++;
    #1;
    check("reset asserted", ResetState);
    clear_events();
    reset_this_half = 1;
    vbe_mode = mode_during_reset;
    #(HalfPeriodNs / 4);
    check("reset held", ResetState);
    rst_n = 1'b1;
    model_place = -1;
  endtask

  task automatic flip_mode_after(input int delay_ns);
    #(delay_ns);
    vbe_mode = !vbe_mode;
    mode_changes++;
  endtask

  task automatic set_mode_after(input int delay_ns, input bit mode);
    #(delay_ns);
    vbe_mode = mode;
  endtask

  // Runs until a frame sampled in the given mode has started and its period at the given place
  // comes next. The mode input moves inside a half period, never at an edge, where the order of
  // the two events would be a race.
  task automatic run_to(input bit mode, input int place);
    if (vbe_mode !== mode) begin
      fork
        set_mode_after(inside_half(), mode);
      join_none
      period_once();
    end
    while (!(model_mode == mode && model_place >= 0 && next_place() == place)) period_once();
  endtask

  initial begin
    clk      = 1'b0;
    rst_n    = 1'b1;
    vbe_mode = 1'b0;

    // RESET TEST
    // Outputs are unknown before the first reset, and must be known from the reset edge on.
    #5 rst_n = 1'b0;
    #1 check("power-on reset", ResetState);
    #(HalfPeriodNs / 2);
    half_period(1'b1);  // clock runs during reset
    half_period(1'b0);
    check("reset, clock running", ResetState);
    rst_n = 1'b1;
    #(HalfPeriodNs / 2);
    check("after release", ResetState);

    // BOTH MODES FREE RUNNING
    repeat (3 * 6) period_once();
    run_to(1'b1, 0);
    repeat (3 * 7) period_once();

    // MODE CHANGES IN MID-FRAME
    // In each period of a frame of either mode, in the rising half and then in the falling half;
    // the frame runs on in its sampled mode and the next one takes the new mode.
    for (int from = 0; from < 2; from++) begin
      for (int place = 0; place < frame_length(from); place++) begin
        for (int falling = 0; falling < 2; falling++) begin
          run_to(from, place);
          fork
            flip_mode_after(falling * HalfPeriodNs + inside_half());
          join_none
          period_once();
          while (next_place() != 0) period_once();
          if (model_mode != from) begin
            failures++;
            $display("FAIL bench: the frame with a mode change lost its mode");
          end
          period_once();  // the next frame samples the new mode
          if (model_mode == from) begin
            failures++;
            $display("FAIL bench: the frame after a mode change kept the old mode");
          end
          repeat (frame_length(!from) - 1) period_once();
        end
      end
    end

    // A mode pulse that ends before the frame's start changes nothing.
    run_to(1'b0, 3);
    fork
      begin
        #(HalfPeriodNs + inside_half());
        vbe_mode = 1'b1;
        #(4 * HalfPeriodNs);
        vbe_mode = 1'b0;
      end
    join_none
    repeat (4 + 6) period_once();

    // RESET IN EACH PERIOD OF A FRAME IN BOTH MODES
    // In the rising and the falling half; the mode input moves during the reset in half the cases.
    for (int mode = 0; mode < 2; mode++) begin
      for (int place = 0; place < frame_length(mode); place++) begin
        for (int falling = 0; falling < 2; falling++) begin
          run_to(mode, place);
          if (!falling) begin
            fork
              pulse_reset(inside_half() % (HalfPeriodNs / 2) + 10, (place % 2 == 1) ^ mode);
            join_none
          end
          half_period(1'b1);
          if (falling) begin
            fork
              pulse_reset(inside_half() % (HalfPeriodNs / 2) + 10, (place % 2 == 0) ^ mode);
            join_none
          end
          half_period(1'b0);
          cycles++;
          repeat (8) period_once();
        end
      end
    end

    // FREE RUN WITH RANDOM MODE CHANGES AND ASYNCHRONOUS RESETS
    free_start = cycles;
    while (cycles < free_start + FreeCycles) begin
      period_once();
      if (cycles % 5 == 2) begin
        fork
          flip_mode_after(inside_half() + HalfPeriodNs * ($unsigned($random(random_state)) % 2));
        join_none
      end
      if (cycles % 50 == 17) begin
        fork
          pulse_reset(int'($unsigned($random(random_state)) % (HalfPeriodNs / 2)) + 10, vbe_mode);
        join_none
        period_once();
      end
    end

    if (resets < 2 * 13 + 2 || mode_changes < 2 * 13 + 20) begin
      failures++;
      $display("FAIL bench: only %0d resets and %0d mode changes", resets, mode_changes);
    end
    $display("resets = %0d", resets);
    $display("mode_changes = %0d", mode_changes);
    $display("failures = %0d", failures);
    $display("cycles = %0d", cycles);
    $finish(0);
  end

endmodule
