// TEST and CAL requests into the self-test and the calibration, one sequence at a time

module arbiter (
    input  logic clk,
    input  logic rst_n,
    input  logic test,        // asynchronous request
    input  logic cal,         // asynchronous request
    input  logic busy,        // SHORT is owned
    output logic start_test,
    output logic start_cal
);

  logic test_meta, test_sync, test_last;
  logic cal_meta, cal_sync, cal_last;
  logic test_request, cal_request;

  // synchronisers and edge detectors
  // every stage resets to 1, so a request held high through reset starts nothing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta <= 1'b1;
      test_sync <= 1'b1;
      test_last <= 1'b1;
      cal_meta <= 1'b1;
      cal_sync <= 1'b1;
      cal_last <= 1'b1;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
      test_last <= test_sync;
      cal_meta <= cal;
      cal_sync <= cal_meta;
      cal_last <= cal_sync;
    end
  end

  assign test_request = test_sync && !test_last;
  assign cal_request = cal_sync && !cal_last;

  // fixed priority, TEST first
  // a request that meets a running sequence is dropped rather than queued
  assign start_test = test_request && !busy;
  assign start_cal = cal_request && !test_request && !busy;

endmodule
