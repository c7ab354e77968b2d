// self-test controller of the modulator, on VDDD, clocked by CLK after its receiver

module selftest #(
    parameter int SETTLE_CLOCKS = 32,
    parameter int COUNT_CLOCKS = 256,
    parameter int WINDOW_LOW = 116,
    parameter int WINDOW_HIGH = 140
) (
    input  logic clk,
    input  logic rst_n,      // clockgen's rstn: asserted by PD at once, released after its synchroniser
    input  logic start,      // accepted request from the arbiter, one clock wide
    input  logic bitstream,  // modulator bit, settled well before the next clk rise
    output logic short,      // input switches to VCM
    output logic done,
    output logic pass
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT,
    FINISHED
  } state_t;

  state_t state;
  logic [$clog2(COUNT_CLOCKS)-1:0] clocks;
  logic [$clog2(COUNT_CLOCKS+1)-1:0] ones;

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      clocks <= '0;
      ones <= '0;
      short <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISHED: begin
          if (start) begin
            state <= SETTLE;
            clocks <= '0;
            ones <= '0;
            short <= 1'b1;
            done <= 1'b0;
            pass <= 1'b0;
          end
        end

        SETTLE: begin
          clocks <= clocks + 1'b1;
          if (clocks == SETTLE_CLOCKS - 1) begin
            state <= COUNT;
            clocks <= '0;
          end
        end

        COUNT: begin
          ones <= ones + bitstream;
          clocks <= clocks + 1'b1;
          if (clocks == COUNT_CLOCKS - 1) begin
            state <= FINISHED;
            short <= 1'b0;
            done <= 1'b1;
            pass <= (ones + bitstream >= WINDOW_LOW) && (ones + bitstream <= WINDOW_HIGH);
          end
        end

        default: begin
          state <= IDLE;
          short <= 1'b0;
          done <= 1'b0;
          pass <= 1'b0;
        end
      endcase
    end
  end

endmodule
