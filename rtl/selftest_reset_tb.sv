`timescale 1ns / 1ps

module selftest_reset_tb;

  logic clk = 1'b0;
  logic rst_n, test, bitstream;
  logic short, done, pass;
  int unknowns = 0;

  adc dut (
      .clk(clk),
      .rst_n(rst_n),
      .bitstream(bitstream),
      .test(test),
      .cal(1'b0),
      .dec(2'b00),
      .offset_in(24'd0),
      .offset_wr(1'b0),
      .short(short),
      .done(done),
      .pass(pass),
      .cal_done(),
      .dout(),
      .drdy(),
      .offset_out()
  );

  task automatic check(string when);
    if ($isunknown(short)) begin
      unknowns++;
      $display("unknown: short is %b %s", short, when);
    end
    if ($isunknown(done)) begin
      unknowns++;
      $display("unknown: done is %b %s", done, when);
    end
    if ($isunknown(pass)) begin
      unknowns++;
      $display("unknown: pass is %b %s", pass, when);
    end
  endtask

  // PD from power-up with the clock stopped and the other inputs unknown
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
    bitstream = 1'b0;
    #250 clk = 1'b1;
    #5 rst_n = 1'b1;
    #1 check("after the release");
    #244 clk = 1'b0;
    repeat (8) begin
      #250 clk = 1'b1;
      #1 check($sformatf("after the clock edge at %0.0f ns, released", $realtime - 1));
      #249 clk = 1'b0;
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
