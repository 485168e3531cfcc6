// Cosimulation adapter that inverts the sequencer outputs whose reset level is high.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vbe_mode,
    output logic [4:0] steer_flipped,  // units 0 and 1 inverted
    output logic       chop,
    output logic       hold_n,
    output logic       vbe
);

  logic [4:0] steer;
  logic       hold;

  sequencer core (
      .clk     (clk),
      .rst_n   (rst_n),
      .vbe_mode(vbe_mode),
      .steer   (steer),
      .chop    (chop),
      .hold    (hold),
      .vbe     (vbe)
  );

  assign steer_flipped = steer ^ 5'b00011;
  assign hold_n = ~hold;

endmodule
