// logic of the ADC: requests, self-test, offset calibration and sinc3 decimator

module adc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bitstream,
    input  logic               test,
    input  logic               cal,
    input  logic        [ 1:0] dec,
    input  logic signed [23:0] offset_in,
    input  logic               offset_wr,
    output logic               short,
    output logic               done,
    output logic               pass,
    output logic               cal_done,
    output logic signed [23:0] dout,
    output logic               drdy,
    output logic signed [23:0] offset_out
);

  logic start_test, start_cal;
  logic test_short, cal_short;
  logic word;
  logic signed [24:0] raw;

  assign short = test_short || cal_short;

  arbiter requests (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .cal(cal),
      .busy(short),
      .start_test(start_test),
      .start_cal(start_cal)
  );

  selftest check (
      .clk(clk),
      .rst_n(rst_n),
      .start(start_test),
      .bitstream(bitstream),
      .short(test_short),
      .done(done),
      .pass(pass)
  );

  calibration trim (
      .clk(clk),
      .rst_n(rst_n),
      .start(start_cal),
      .dec(dec),
      .word(word),
      .raw(raw),
      .offset_in(offset_in),
      .offset_wr(offset_wr),
      .short(cal_short),
      .done(cal_done),
      .offset(offset_out)
  );

  decimator filter (
      .clk(clk),
      .rst_n(rst_n),
      .bitstream(bitstream),
      .dec(dec),
      .short(short),
      .offset(offset_out),
      .raw(raw),
      .word(word),
      .dout(dout),
      .drdy(drdy)
  );

endmodule
