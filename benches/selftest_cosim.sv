`timescale 1ns / 1ps

// the controller as d_cosim loads it, with its count of ones brought out
module selftest_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic bitstream,
    output logic short,
    output logic done,
    output logic pass,
    output logic [8:0] ones
);

  selftest controller (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .bitstream(bitstream),
      .short(short),
      .done(done),
      .pass(pass)
  );

  assign ones = controller.ones;

endmodule
