// Rotation, chopper, hold and VBE control for one Aster-pixel channel.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vbe_mode,
    output logic [4:0] steer,
    output logic       chop,
    output logic       hold,
    output logic       vbe
);

  // PERIOD ENCODING
  localparam logic [2:0] PERIOD_HOLD  = 3'd0;  // 1 to 5 rotate k = 0 to 4
  localparam logic [2:0] PERIOD_LAST  = 3'd5;
  localparam logic [2:0] PERIOD_RESET = 3'd6;  // before the first rising edge
  localparam logic [2:0] PERIOD_VBE   = 3'd7;  // between hold and rotation in VBE mode

  localparam logic [4:0] STEER_HOLD = 5'b00011;

  logic [2:0] period;
  logic [2:0] period_next;
  logic       mode;  // vbe_mode as sampled at the frame's start
  logic       frame_start;
  logic       rotating_next, rotating;

  // Each output is rise_part ^ fall_part. Only one part changes at a time,
  // so the XOR cannot glitch.
  logic [4:0] steer_rise, steer_fall;
  logic       chop_rise, chop_fall;
  logic       hold_rise, hold_fall;
  logic       vbe_rise, vbe_fall;

  logic [4:0] steer_one;   // one-unit half of the current period
  logic [4:0] steer_four;  // four-unit half of the current period
  logic [4:0] steer_at_rise, steer_at_fall;
  logic       chop_at_rise, chop_at_fall;
  logic       hold_at_rise, hold_at_fall;
  logic       vbe_at_rise, vbe_at_fall;

  // PERIOD COUNTER
  always_comb begin
    if (period == PERIOD_LAST || period == PERIOD_RESET) period_next = PERIOD_HOLD;
    else if (period == PERIOD_HOLD && mode) period_next = PERIOD_VBE;
    else if (period == PERIOD_VBE) period_next = 3'd1;
    else period_next = period + 3'd1;
  end

  assign frame_start = period_next == PERIOD_HOLD;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) period <= PERIOD_RESET;
    else period <= period_next;
  end

  // MODE
  // Sampled at the rising edge that starts each hold period, so after a reset the first rising
  // edge (which starts the reset frame's hold period) samples it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) mode <= 1'b0;
    else if (frame_start) mode <= vbe_mode;
  end

  // VALUES AT EACH EDGE
  assign rotating_next = period_next != PERIOD_HOLD && period_next != PERIOD_VBE;
  assign rotating = period != PERIOD_HOLD && period != PERIOD_RESET && period != PERIOD_VBE;

  always_comb begin
    steer_one = 5'b00000;
    if (rotating_next) steer_one[period_next - 3'd1] = 1'b1;

    steer_four = 5'b11111;
    if (rotating) steer_four[period - 3'd1] = 1'b0;
  end

  always_comb begin
    vbe_at_rise = 1'b0;
    vbe_at_fall = 1'b0;

    if (period_next == PERIOD_HOLD) begin
      steer_at_rise = STEER_HOLD;
      chop_at_rise  = 1'b0;
      hold_at_rise  = 1'b1;
    end else if (period_next == PERIOD_VBE) begin
      steer_at_rise = STEER_HOLD;
      chop_at_rise  = 1'b0;
      hold_at_rise  = 1'b0;
      vbe_at_rise   = 1'b1;
    end else begin
      steer_at_rise = steer_one;
      chop_at_rise  = 1'b1;
      hold_at_rise  = 1'b0;
    end

    if (period == PERIOD_HOLD || period == PERIOD_RESET) begin
      steer_at_fall = STEER_HOLD;
      chop_at_fall  = 1'b0;
      hold_at_fall  = 1'b1;
    end else if (period == PERIOD_VBE) begin
      // The plate's step drives aop - aon positive, so chop is 0 in the first half (review F2).
      steer_at_fall = STEER_HOLD;
      chop_at_fall  = 1'b1;
      hold_at_fall  = 1'b0;
    end else begin
      steer_at_fall = steer_four;
      chop_at_fall  = 1'b0;
      hold_at_fall  = 1'b0;
    end
  end

  // RISING EDGE HALF
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      steer_rise <= STEER_HOLD;
      chop_rise  <= 1'b0;
      hold_rise  <= 1'b1;
      vbe_rise   <= 1'b0;
    end else begin
      steer_rise <= steer_at_rise ^ steer_fall;
      chop_rise  <= chop_at_rise ^ chop_fall;
      hold_rise  <= hold_at_rise ^ hold_fall;
      vbe_rise   <= vbe_at_rise ^ vbe_fall;
    end
  end

  // FALLING EDGE HALF
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      steer_fall <= 5'b00000;
      chop_fall  <= 1'b0;
      hold_fall  <= 1'b0;
      vbe_fall   <= 1'b0;
    end else begin
      steer_fall <= steer_at_fall ^ steer_rise;
      chop_fall  <= chop_at_fall ^ chop_rise;
      hold_fall  <= hold_at_fall ^ hold_rise;
      vbe_fall   <= vbe_at_fall ^ vbe_rise;
    end
  end

  // OUTPUTS
  assign steer = steer_rise ^ steer_fall;
  assign chop  = chop_rise ^ chop_fall;
  assign hold  = hold_rise ^ hold_fall;
  assign vbe   = vbe_rise ^ vbe_fall;

endmodule
