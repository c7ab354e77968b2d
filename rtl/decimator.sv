// sinc3 decimator of the modulator's bitstream, with the offset register subtracted from its output word

module decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bitstream,
    input  logic        [ 1:0] dec,        // 00: 256, 01: 512, 10 and 11: 1024
    input  logic               short,
    input  logic signed [23:0] offset,
    output logic signed [24:0] raw,        // every word, before the offset
    output logic               word,
    output logic signed [23:0] dout,       // updates only with drdy
    output logic               drdy
);

  localparam int WIDTH = 31;
  localparam int SETTLING_WORDS = 3;
  localparam logic signed [25:0] HIGHEST = 26'sd8388607;
  localparam logic signed [25:0] LOWEST = -26'sd8388608;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] sum1, sum2, sum3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] difference1, difference2, difference3;
  logic [9:0] count, last;
  logic [1:0] dec_last;
  logic [1:0] settling;
  logic short_last;
  logic restart, boundary, hold, ready;
  logic signed [31:0] half, centered, rounded;
  logic signed [24:0] scaled;
  logic signed [25:0] corrected;

  // integrators, summed through in one clock so that the word ends on the bit sampled at its boundary
  assign sum1 = integrator1 + WIDTH'(bitstream);
  assign sum2 = integrator2 + sum1;
  assign sum3 = integrator3 + sum2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= sum1;
      integrator2 <= sum2;
      integrator3 <= sum3;
    end
  end

  // decimation ratio
  always_comb begin
    case (dec)
      2'b00: begin
        last = 10'd255;
        half = 32'sd8388608;
      end
      2'b01: begin
        last = 10'd511;
        half = 32'sd67108864;
      end
      default: begin
        last = 10'd1023;
        half = 32'sd536870912;
      end
    endcase
  end

  // word boundaries
  // a new dec sampled at one edge gives words R, 2R, ... edges later, and 10 to 11 counts as new
  // dec_last resets to 00, so a dec other than 00 restarts the count at the first edge after reset
  assign restart = dec != dec_last;
  assign boundary = !restart && count == last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      dec_last <= 2'b00;
    end else begin
      count <= restart || boundary ? '0 : count + 1'b1;
      dec_last <= dec;
    end
  end

  // settling words held back
  assign hold = short || short_last;
  assign ready = boundary && !hold && settling == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      short_last <= 1'b0;
      settling <= 2'(SETTLING_WORDS);
    end else begin
      short_last <= short;
      if (restart || hold) settling <= 2'(SETTLING_WORDS);
      else if (boundary && settling != '0) settling <= settling - 1'b1;
    end
  end

  // differentiators
  assign difference1 = sum3 - delay1;
  assign difference2 = difference1 - delay2;
  assign difference3 = difference2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
    end else if (boundary) begin
      delay1 <= sum3;
      delay2 <= difference1;
      delay3 <= difference2;
    end
  end

  // mid-scale, scaling with rounding half up, offset and saturation
  assign centered = $signed({1'b0, difference3}) - half;

  assign rounded = dec == 2'b00 ? centered : dec == 2'b01 ? (centered + 32'sd4) >>> 3 : (centered + 32'sd32) >>> 6;
  assign scaled = rounded[24:0];

  assign corrected = $signed({scaled[24], scaled}) - $signed({{2{offset[23]}}, offset});

  // raw and word at every boundary, dout and drdy at the same edge for the words released
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      raw <= '0;
      word <= 1'b0;
      dout <= '0;
      drdy <= 1'b0;
    end else begin
      word <= boundary;
      drdy <= ready;
      if (boundary) raw <= scaled;
      if (ready) begin
        if (corrected > HIGHEST) dout <= HIGHEST[23:0];
        else if (corrected < LOWEST) dout <= LOWEST[23:0];
        else dout <= corrected[23:0];
      end
    end
  end

endmodule
