`timescale 1ns / 1ps

module adc_reset_tb;

  logic clk = 1'b0;
  logic rst_n, test, cal, bitstream, offset_wr;
  logic [1:0] dec;
  logic signed [23:0] offset_in;
  logic short, done, pass, cal_done, drdy;
  logic signed [23:0] dout, offset_out;
  int unknowns = 0;

  adc dut (
      .clk(clk),
      .rst_n(rst_n),
      .bitstream(bitstream),
      .test(test),
      .cal(cal),
      .dec(dec),
      .offset_in(offset_in),
      .offset_wr(offset_wr),
      .short(short),
      .done(done),
      .pass(pass),
      .cal_done(cal_done),
      .dout(dout),
      .drdy(drdy),
      .offset_out(offset_out)
  );

  task automatic check_one(string name, logic [23:0] value, string when);
    if ($isunknown(value)) begin
      unknowns++;
      $display("unknown: %s is %b %s", name, value, when);
    end
  endtask

  task automatic check(string when);
    check_one("short", short, when);
    check_one("done", done, when);
    check_one("pass", pass, when);
    check_one("cal_done", cal_done, when);
    check_one("drdy", drdy, when);
    check_one("dout", dout, when);
    check_one("offset_out", offset_out, when);
  endtask

  // PD from power-up with the clock stopped and every other input unknown
  initial begin
    #1 rst_n = 1'b0;
    #1 check("1 ns after reset, before any clock edge");
    #100 check("101 ns after reset, before any clock edge");

    repeat (4) begin
      #250 clk = 1'b1;
      #1 check($sformatf("after the clock edge at %0.0f ns, in reset", $realtime - 1));
      #249 clk = 1'b0;
    end

    // release just after an edge, with the inputs known
    test = 1'b0;
    cal = 1'b0;
    bitstream = 1'b0;
    dec = 2'b00;
    offset_in = '0;
    offset_wr = 1'b0;
    #250 clk = 1'b1;
    #5 rst_n = 1'b1;
    #1 check("after the release");
    #244 clk = 1'b0;

    // past the first word, so that the decimator's registers are seen loaded
    repeat (300) begin
      #250 clk = 1'b1;
      #1 check($sformatf("after the clock edge at %0.0f ns, released", $realtime - 1));
      #249 clk = 1'b0;
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
