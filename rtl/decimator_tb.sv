`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime PERIOD = 500.0;
  localparam int MOST_CLOCKS = 16384;
  localparam int RESET_CLOCKS = 3;

  // cases written by tests/cases/make_decimator_cases.py
  string cases[] = '{
      "dc_256",
      "dc_512",
      "dc_1024",
      "sine",
      "ones_zeros_256",
      "ones_zeros_512",
      "ones_zeros_1024",
      "dec_change",
      "offset",
      "short",
      "reset"
  };

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bitstream = 1'b0;
  logic [1:0] dec = 2'b00;
  logic short = 1'b0;
  logic signed [23:0] offset = '0;
  logic signed [24:0] raw;
  logic word;
  logic signed [23:0] dout;
  logic drdy;

  decimator dut (
      .clk(clk),
      .rst_n(rst_n),
      .bitstream(bitstream),
      .dec(dec),
      .short(short),
      .offset(offset),
      .raw(raw),
      .word(word),
      .dout(dout),
      .drdy(drdy)
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  string case_name = "start";

  function automatic void fail(string what);
    failures++;
    $display("failure: %s: %s", case_name, what);
  endfunction

  // one case's inputs and expected outputs, per clock
  logic bit_in[MOST_CLOCKS];
  logic [1:0] dec_in[MOST_CLOCKS];
  logic short_in[MOST_CLOCKS];
  logic rst_in[MOST_CLOCKS];
  logic signed [23:0] offset_in[MOST_CLOCKS];
  logic given[MOST_CLOCKS];
  logic word_out[MOST_CLOCKS];
  logic signed [24:0] raw_out[MOST_CLOCKS];
  logic drdy_out[MOST_CLOCKS];
  logic signed [23:0] dout_out[MOST_CLOCKS];
  int clocks;

  // reads a case file; returns 0 where it cannot be used
  function automatic bit load(string path);
    int file, line_number, fields, count, clock;
    string line;
    logic [63:0] bits;
    logic [1:0] next_dec;
    logic next_short, next_rst, next_word, next_drdy;
    logic [23:0] next_offset, next_dout;
    logic [24:0] next_raw;
    bit controls_set, readable;

    clocks = 0;
    controls_set = 0;
    for (int index = 0; index < MOST_CLOCKS; index++) given[index] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open %s", path));
      return 0;
    end

    line_number = 0;
    readable = 1;
    while (readable && $fgets(line, file) > 0) begin
      line_number++;
      if (line[0] == "#") continue;

      // Icarus gives $isunknown of a concatenation of automatic variables as 1, so parity stands in for it
      case (line[0])
        "s": begin
          fields = $sscanf(line, "s %h %h %h %h", next_dec, next_short, next_rst, next_offset);
          readable = fields == 4 && (^{next_dec, next_short, next_rst, next_offset}) !== 1'bx;
          controls_set = readable;
        end
        "b": begin
          fields = $sscanf(line, "b %d %h", count, bits);
          readable = fields == 2 && (^bits) !== 1'bx && controls_set && count >= 1 && count <= 64
              && clocks + count <= MOST_CLOCKS;
          for (int index = 0; readable && index < count; index++) begin
            bit_in[clocks] = bits[index];
            dec_in[clocks] = next_dec;
            short_in[clocks] = next_short;
            rst_in[clocks] = next_rst;
            offset_in[clocks] = next_offset;
            clocks++;
          end
        end
        "o": begin
          fields = $sscanf(line, "o %d %h %h %h %h", clock, next_word, next_raw, next_drdy, next_dout);
          readable = fields == 5 && (^{next_word, next_raw, next_drdy, next_dout}) !== 1'bx
              && clock >= 0 && clock < clocks;
          if (readable) begin
            given[clock] = 1'b1;
            word_out[clock] = next_word;
            raw_out[clock] = next_raw;
            drdy_out[clock] = next_drdy;
            dout_out[clock] = next_dout;
          end
        end
        default: readable = 0;
      endcase
    end

    if (!readable) begin
      if (line.len() > 0 && line[line.len()-1] == "\n") line = line.substr(0, line.len() - 2);
      fail($sformatf("%s line %0d is not a record: %s", path, line_number, line));
      $fclose(file);
      return 0;
    end
    $fclose(file);
    if (clocks == 0) begin
      fail($sformatf("%s holds no clocks", path));
      return 0;
    end
    return 1;
  endfunction

  logic signed [24:0] raw_held;
  logic signed [23:0] dout_held;

  // outputs after each edge, where no record is given: word and drdy low, raw and dout held
  task automatic compare(int clock);
    logic word_expected, drdy_expected;
    word_expected = given[clock] ? word_out[clock] : 1'b0;
    drdy_expected = given[clock] ? drdy_out[clock] : 1'b0;
    if (given[clock]) begin
      raw_held = raw_out[clock];
      dout_held = dout_out[clock];
    end
    if (word !== word_expected) fail($sformatf("clock %0d: word is %b, expected %b", clock, word, word_expected));
    if (raw !== raw_held) fail($sformatf("clock %0d: raw is %0d, expected %0d", clock, raw, raw_held));
    if (drdy !== drdy_expected) fail($sformatf("clock %0d: drdy is %b, expected %b", clock, drdy, drdy_expected));
    if (dout !== dout_held) fail($sformatf("clock %0d: dout is %0d, expected %0d", clock, dout, dout_held));
  endtask

  // inputs change at the falling edge, outputs are compared at the next one
  task automatic replay(string folder, string name);
    int words, ready;

    case_name = name;
    if (!load($sformatf("%s/decimator_%s.txt", folder, name))) return;

    @(negedge clk);
    rst_n = 1'b0;
    repeat (RESET_CLOCKS) @(negedge clk);

    raw_held = '0;
    dout_held = '0;
    words = 0;
    ready = 0;
    for (int clock = 0; clock < clocks; clock++) begin
      rst_n = rst_in[clock];
      bitstream = bit_in[clock];
      dec = dec_in[clock];
      short = short_in[clock];
      offset = offset_in[clock];
      @(negedge clk);
      compare(clock);
      words += word === 1'b1;
      ready += drdy === 1'b1;
    end
    $display("case %s: %0d clocks, %0d words, %0d with drdy", name, clocks, words, ready);
  endtask

  string folder;

  initial begin
    if (!$value$plusargs("cases=%s", folder)) fail("no case folder given (+cases=FOLDER)");
    else foreach (cases[index]) replay(folder, cases[index]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
