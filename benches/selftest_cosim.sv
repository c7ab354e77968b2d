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

  logic start;

  // the request path of the ADC's logic, with CAL held low
  arbiter requests (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .cal(1'b0),
      .busy(short),
      .start_test(start),
      .start_cal()
  );

  selftest controller (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .bitstream(bitstream),
      .short(short),
      .done(done),
      .pass(pass)
  );

  assign ones = controller.ones;

endmodule
