`timescale 1ns / 1ps

// ideal second-order loop at the logic's clock, for the testbenches: input_level while SHORT is low and
// input_offset while it is high, both as shares of full scale

module loop_model #(
    parameter realtime BIT_DELAY = 30.0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic short,
    output logic bitstream
);

  real input_level = 0.0;
  real input_offset = 0.0;
  real y1 = 0.0, y2 = 0.0;

  initial bitstream = 1'b0;

  always @(posedge clk) begin : loop
    real u, v;
    logic decision;
    if (rst_n !== 1'b1) begin
      y1 = 0.0;
      y2 = 0.0;
    end
    decision = y2 >= 0.0;
    v = decision ? 1.0 : -1.0;
    u = short ? input_offset : input_level;
    y2 = y2 + 0.5 * y1 - 0.25 * v;
    y1 = y1 + 0.25 * u - 0.25 * v;
    bitstream <= #(BIT_DELAY) decision;
  end

endmodule
