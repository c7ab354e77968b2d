// stimulus shared by the logic's testbenches, on the including module's clk and rst_n

task automatic wait_clocks(int clocks);
  repeat (clocks) @(posedge clk);
endtask

// PD asserted anywhere in the clock, released just after a falling edge as the clock generator does
task automatic power_down(realtime phase, int clocks);
  @(posedge clk);
  #(phase) rst_n = 1'b0;
  wait_clocks(clocks);
  @(negedge clk);
  #1 rst_n = 1'b1;
endtask
