// offset calibration through the SHORT path, and the offset register that the host shares

module calibration #(
    parameter int SETTLING_WORDS = 3,
    parameter int AVERAGED_WORDS = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,       // accepted request from the arbiter, one clock wide
    input  logic        [ 1:0] dec,
    input  logic               word,        // decimator's word strobe, held back or not
    input  logic signed [24:0] raw,
    input  logic signed [23:0] offset_in,
    input  logic               offset_wr,
    output logic               short,
    output logic               done,
    output logic signed [23:0] offset
);

  localparam int SHIFT = $clog2(AVERAGED_WORDS);
  localparam int LAST = SETTLING_WORDS + AVERAGED_WORDS - 1;
  localparam logic signed [27:0] HIGHEST = 28'sd8388607;

  logic [$clog2(LAST+1)-1:0] words;
  logic signed [27:0] sum, total, mean;
  logic [1:0] dec_last;
  logic restart, finish;

  // a new DEC restarts the decimator's count and leaves its differentiators, so the wait starts again
  assign restart = dec != dec_last;
  assign finish = short && word && !restart && words == LAST;

  assign total = sum + 28'(raw);
  assign mean = (total + 28'sd4) >>> SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dec_last <= 2'b00;
    else dec_last <= dec;
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      short <= 1'b0;
      done <= 1'b0;
      words <= '0;
      sum <= '0;
    end else if (start) begin
      short <= 1'b1;
      done <= 1'b0;
      words <= '0;
      sum <= '0;
    end else if (short) begin
      if (restart) begin
        words <= '0;
        sum <= '0;
      end else if (word) begin
        words <= words + 1'b1;
        if (words >= SETTLING_WORDS) sum <= total;
        if (finish) begin
          short <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  // offset register
  // the mean of a full-scale input is 2^23, one code above the register's range, so it saturates
  // a calibration that ends on the clock of a host write wins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) offset <= '0;
    else if (finish) offset <= mean > HIGHEST ? HIGHEST[23:0] : mean[23:0];
    else if (offset_wr) offset <= offset_in;
  end

endmodule
