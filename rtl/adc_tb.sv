`timescale 1ns / 1ps

module adc_tb;

  localparam realtime PERIOD = 500.0;
  localparam realtime BIT_DELAY = 30.0;
  localparam int TEST_CLOCKS = 32 + 256;
  localparam int SETTLING_WORDS = 3;
  localparam int AVERAGED_WORDS = 8;
  localparam int HIGHEST = 8388607;
  localparam int LOWEST = -8388608;

  // the recorded bitstream, the ideal modulator at +1.5 mV of a 0.6 V full scale
  localparam int RECORDED_LINES = 640;
  localparam real RECORDED_CODES = 1.5e-3 / 0.6 * 8388608.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic test = 1'b0;
  logic cal = 1'b0;
  logic [1:0] dec = 2'b00;
  logic signed [23:0] offset_in = '0;
  logic offset_wr = 1'b0;
  logic bitstream;
  logic short, done, pass, cal_done, drdy;
  logic signed [23:0] dout, offset_out;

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

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  string case_name = "power-up";
  integer seed = 11;

  function automatic void fail(string what);
    failures++;
    $display("failure: %0.3f us, %s: %s", $realtime / 1000.0, case_name, what);
  endfunction

  function automatic int ratio_of(logic [1:0] code);
    return code == 2'b00 ? 256 : code == 2'b01 ? 512 : 1024;
  endfunction

  function automatic longint saturate(longint value);
    return value > HIGHEST ? HIGHEST : value < LOWEST ? LOWEST : value;
  endfunction

  // behavioural modulator
  logic model_bit;

  loop_model #(.BIT_DELAY(BIT_DELAY)) loop (
      .clk(clk),
      .rst_n(rst_n),
      .short(short),
      .bitstream(model_bit)
  );

  initial loop.input_level = 0.25;

  // recorded bitstream, played whatever SHORT does, since it stands for a zero input with the offset
  logic [63:0] recorded[RECORDED_LINES];
  logic playing = 1'b0;
  logic recorded_bit = 1'b0;
  int played = 0;
  string cases;

  always @(posedge clk) begin
    if (playing) begin
      if (played == RECORDED_LINES * 64) fail("the recorded bitstream ran out");
      else begin
        recorded_bit <= #(BIT_DELAY) recorded[played/64][63-played%64];
        played++;
      end
    end
  end

  assign bitstream = playing ? recorded_bit : model_bit;

  // reference of the calibration, sampled between the edges
  // it follows the calibration's own SHORT, and checks the words it averages and what it leaves behind
  logic reference_running = 1'b0, reference_ending = 1'b0;
  logic [1:0] reference_dec_last = 2'b00;
  logic last_cal_done = 1'b0, last_done = 1'b0, last_test_short = 1'b0;
  logic signed [23:0] last_offset = '0;
  int reference_words = 0, reference_clocks = 0, sequence_clocks = 0;
  longint reference_sum = 0, expected_offset = 0;

  always @(negedge clk) begin : reference
    if (rst_n !== 1'b1) begin
      reference_running = 1'b0;
      reference_ending = 1'b0;
      reference_dec_last = 2'b00;
    end else begin
      if (dut.test_short === 1'b1 && dut.cal_short === 1'b1) fail("the self-test and the calibration both own SHORT");
      if (drdy === 1'b1 && (short === 1'b1 || last_test_short === 1'b1 || reference_ending))
        fail("DRDY with SHORT high or just released");
      if (drdy === 1'b1 && dout !== 24'(saturate(longint'(dut.raw) - last_offset)))
        fail($sformatf("DOUT is %0d for raw %0d and offset %0d", dout, dut.raw, last_offset));
      if (cal_done === 1'b1 && last_cal_done !== 1'b1 && !reference_ending)
        fail("CAL_DONE rose without a finished calibration");
      if (done === 1'b1 && last_done !== 1'b1 && !(last_test_short === 1'b1 && dut.test_short === 1'b0))
        fail("DONE rose without a finished self-test");

      if (reference_ending) begin
        reference_ending = 1'b0;
        sequence_clocks = reference_clocks;
        if (dut.cal_short !== 1'b0) fail("SHORT still high after the last averaged word");
        if (cal_done !== 1'b1) fail("CAL_DONE did not rise after the last averaged word");
        if (offset_out !== 24'(expected_offset))
          fail($sformatf("offset register holds %0d, the mean of the words is %0d", offset_out, expected_offset));
      end else if (dut.cal_short === 1'b1 && !reference_running) begin
        reference_running = 1'b1;
        reference_words = 0;
        reference_sum = 0;
        reference_clocks = 0;
        if (cal_done !== 1'b0) fail("CAL_DONE did not fall when the calibration was accepted");
      end else if (dut.cal_short !== 1'b1 && reference_running) begin
        reference_running = 1'b0;
        fail("SHORT fell before the calibration had its words");
      end

      if (reference_running) begin
        reference_clocks++;
        if (cal_done !== 1'b0) fail("CAL_DONE high while the calibration runs");
        if (dec !== reference_dec_last) begin
          reference_words = 0;
          reference_sum = 0;
        end else if (dut.word === 1'b1) begin
          reference_words++;
          if (reference_words > SETTLING_WORDS) reference_sum += dut.raw;
          if (reference_words == SETTLING_WORDS + AVERAGED_WORDS) begin
            expected_offset = saturate((reference_sum + 4) >>> 3);
            reference_running = 1'b0;
            reference_ending = 1'b1;
            reference_clocks++;
          end
        end
      end
      reference_dec_last = dec;
    end
    last_cal_done = cal_done;
    last_done = done;
    last_test_short = dut.test_short;
    last_offset = offset_out;
  end

  // PD clears every output at once, without a clock
  always @(negedge rst_n) begin
    #0.001;
    if (short !== 1'b0 || done !== 1'b0 || pass !== 1'b0 || cal_done !== 1'b0 || drdy !== 1'b0)
      fail($sformatf("reset left short, done, pass, cal_done, drdy at %b%b%b%b%b", short, done, pass, cal_done, drdy));
    if (dout !== '0 || offset_out !== '0) fail($sformatf("reset left DOUT at %0d and the offset at %0d", dout, offset_out));
  end

  // stimulus
  `include "clock_tasks.svh"

  task automatic play_recorded();
    @(posedge clk);
    played = 0;
    playing = 1'b1;
  endtask

  // DEC, like the offset register's inputs, changes in the first half of the clock
  task automatic set_dec(logic [1:0] code);
    @(posedge clk);
    #100 dec = code;
  endtask

  task automatic write_offset(int value);
    @(posedge clk);
    #100 offset_in = 24'(value);
    offset_wr = 1'b1;
    @(posedge clk);
    #100 offset_wr = 1'b0;
    if (offset_out !== 24'(value)) fail($sformatf("offset register reads %0d after writing %0d", offset_out, value));
  endtask

  task automatic pulse_cal(realtime phase);
    @(posedge clk);
    #(phase) cal = 1'b1;
    wait_clocks(6);
    #100 cal = 1'b0;
  endtask

  task automatic pulse_test(realtime phase);
    @(posedge clk);
    #(phase) test = 1'b1;
    wait_clocks(6);
    #100 test = 1'b0;
  endtask

  // clocks from CAL rising to CAL_DONE, or -1 where CAL_DONE never rose
  task automatic calibrate(realtime phase, output int clocks);
    int ratio;
    ratio = ratio_of(dec);
    @(posedge clk);
    #(phase) cal = 1'b1;
    clocks = 0;
    repeat (6) begin
      @(posedge clk);
      clocks++;
    end
    #100 cal = 1'b0;
    while (cal_done !== 1'b1 && clocks < (SETTLING_WORDS + AVERAGED_WORDS + 2) * ratio) begin
      @(posedge clk);
      clocks++;
    end
    if (cal_done !== 1'b1) begin
      fail("CAL_DONE never rose");
      clocks = -1;
    end
    #1;
  endtask

  // the calibration proper: SHORT up for at least ten words and at most eleven
  task automatic check_length(int ratio);
    if (sequence_clocks <= (SETTLING_WORDS + AVERAGED_WORDS - 1) * ratio ||
        sequence_clocks > (SETTLING_WORDS + AVERAGED_WORDS) * ratio + 1)
      fail($sformatf("SHORT was high for %0d clocks at ratio %0d", sequence_clocks, ratio));
  endtask

  // mean of the next words that DRDY marks
  task automatic mean_of_words(int words, output real mean);
    longint sum;
    int clocks;
    sum = 0;
    for (int index = 0; index < words; index++) begin
      clocks = 0;
      @(negedge clk);
      while (drdy !== 1'b1 && clocks < 5 * 1024) begin
        @(negedge clk);
        clocks++;
      end
      if (drdy !== 1'b1) fail("DRDY never rose");
      sum += dout;
    end
    mean = real'(sum) / words;
  endtask

  // nothing starts and nothing finishes for a number of clocks
  task automatic expect_quiet(int clocks, logic done_level, logic cal_done_level);
    repeat (clocks) begin
      @(negedge clk);
      if (short !== 1'b0) fail("SHORT rose");
      if (done !== done_level) fail($sformatf("DONE is %b, expected %b", done, done_level));
      if (cal_done !== cal_done_level) fail($sformatf("CAL_DONE is %b, expected %b", cal_done, cal_done_level));
    end
  endtask

  task automatic wait_for_done();
    int clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < TEST_CLOCKS + 16) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) fail("DONE never rose");
  endtask

  int clocks, ratio, test_clocks;
  int lengths[3];
  logic signed [23:0] kept;
  real mean;
  logic [1:0] codes[3] = '{2'b00, 2'b01, 2'b10};

  initial begin
    if (!$value$plusargs("cases=%s", cases)) begin
      fail("no +cases= folder given for the recorded bitstream");
      $display("failures = %0d", failures);
      $finish;
    end
    $readmemb({cases, "/logic_offset_bits.txt"}, recorded);
    if ($isunknown(recorded[0]) || $isunknown(recorded[RECORDED_LINES-1])) fail("the recorded bitstream did not load");

    #1 rst_n = 1'b0;
    wait_clocks(4);
    #5 rst_n = 1'b1;
    wait_clocks(5);

    // length of the sequence at each ratio, on the recorded offset
    foreach (codes[index]) begin
      ratio = ratio_of(codes[index]);
      case_name = $sformatf("calibration at ratio %0d", ratio);
      set_dec(codes[index]);
      play_recorded();
      wait_clocks(2 * ratio + {$random(seed)} % ratio);
      calibrate(211.0, clocks);
      check_length(ratio);
      lengths[index] = clocks;
      $display("note: calibration at ratio %0d, CAL to CAL_DONE %0d clocks, SHORT high %0d clocks, offset %0d",
               ratio, clocks, sequence_clocks, offset_out);
      if (ratio == 256 && clocks * PERIOD >= 3.0e6) fail($sformatf("%0d clocks take 3 ms or more", clocks));
      if (ratio == 1024 && (offset_out < RECORDED_CODES - 1.0 || offset_out > RECORDED_CODES + 1.0))
        fail($sformatf("offset %0d is more than one code from the recorded %0.2f", offset_out, RECORDED_CODES));
      mean_of_words(SETTLING_WORDS + AVERAGED_WORDS, mean);
      $display("note: mean of %0d words after it %0.3f", SETTLING_WORDS + AVERAGED_WORDS, mean);
      if (ratio == 1024 && (mean < -1.0 || mean > 1.0))
        fail($sformatf("mean of the words after it is %0.3f, more than one code from zero", mean));
      playing = 1'b0;
    end

    // a second calibration, so that CAL_DONE falls when it is accepted
    case_name = "calibration after another";
    set_dec(2'b00);
    loop.input_offset = 0.01;
    wait_clocks(20);
    calibrate(17.0, clocks);
    kept = offset_out;

    // PD released with CAL high
    case_name = "PD released with CAL high";
    @(posedge clk);
    #97 rst_n = 1'b0;
    #50 cal = 1'b1;
    wait_clocks(3);
    #5 rst_n = 1'b1;
    expect_quiet(12 * 256, 1'b0, 1'b0);
    #100 cal = 1'b0;
    wait_clocks(4);
    calibrate(300.0, clocks);

    // PD during a calibration
    case_name = "PD during a calibration";
    pulse_cal(66.0);
    wait_clocks(5 * 256);
    if (dut.cal_short !== 1'b1) fail("no calibration runs");
    power_down(333.0, 2);
    expect_quiet(12 * 256, 1'b0, 1'b0);
    if (offset_out !== '0) fail($sformatf("offset register holds %0d after PD", offset_out));

    // a finished calibration and a finished self-test, so that both flags are high from here on
    case_name = "calibration before the requests";
    calibrate(123.0, clocks);
    kept = offset_out;
    case_name = "self-test before the requests";
    pulse_test(250.0);
    wait_for_done();
    if (pass !== 1'b1) fail("the self-test failed");

    // TEST and CAL on the same edge: the self-test has priority, and the calibration is dropped
    case_name = "TEST and CAL on the same edge";
    @(posedge clk);
    #(PERIOD - 0.001);
    test = 1'b1;
    cal = 1'b1;
    wait_clocks(4);
    if (dut.test_short !== 1'b1) fail("the self-test did not start");
    test_clocks = 0;
    while (short === 1'b1 && test_clocks < TEST_CLOCKS + 16) begin
      @(negedge clk);
      if (dut.cal_short !== 1'b0) fail("a calibration started beside the self-test");
      if (cal_done !== 1'b1) fail("CAL_DONE fell for a calibration that was not accepted");
      test_clocks++;
    end
    test = 1'b0;
    cal = 1'b0;
    if (done !== 1'b1 || pass !== 1'b1) fail($sformatf("the self-test ended with done %b, pass %b", done, pass));
    expect_quiet(12 * 256, 1'b1, 1'b1);
    if (offset_out !== kept) fail("the offset register changed");

    // CAL during a self-test
    case_name = "CAL during a self-test";
    pulse_test(400.0);
    wait_clocks(100);
    if (dut.test_short !== 1'b1) fail("no self-test runs");
    pulse_cal(10.0);
    wait_for_done();
    if (pass !== 1'b1) fail("the self-test failed");
    if (cal_done !== 1'b1) fail("CAL_DONE fell for a calibration that was not accepted");
    expect_quiet(12 * 256, 1'b1, 1'b1);
    if (offset_out !== kept) fail("the offset register changed");

    // TEST during a calibration
    case_name = "TEST during a calibration";
    loop.input_offset = -0.02;
    pulse_cal(222.0);
    wait_clocks(4 * 256);
    if (dut.cal_short !== 1'b1) fail("no calibration runs");
    pulse_test(480.0);
    repeat (8 * 256) begin
      @(negedge clk);
      if (dut.test_short !== 1'b0) fail("a self-test started during the calibration");
      if (done !== 1'b1) fail("DONE fell for a self-test that was not accepted");
      if (cal_done === 1'b1) break;
    end
    while (cal_done !== 1'b1 && dut.cal_short === 1'b1) @(negedge clk);
    if (done !== 1'b1 || pass !== 1'b1) fail("the flags of the last self-test changed");
    expect_quiet(12 * 256, 1'b1, 1'b1);
    loop.input_offset = 0.0;

    // DEC changed in the middle of the averaged words, on the recorded offset
    case_name = "DEC change during a calibration";
    play_recorded();
    wait_clocks(3 * 256);
    pulse_cal(150.0);
    wait_clocks(6 * 256);
    if (dut.cal_short !== 1'b1) fail("no calibration runs");
    set_dec(2'b10);
    clocks = 0;
    while (cal_done !== 1'b1 && clocks < 12 * 1024) begin
      @(posedge clk);
      clocks++;
    end
    if (cal_done !== 1'b1) fail("CAL_DONE never rose");
    else if (clocks < (SETTLING_WORDS + AVERAGED_WORDS) * 1024 - 1)
      fail($sformatf("CAL_DONE rose %0d clocks after the change, before eleven words at ratio 1024", clocks));
    #1;
    if (offset_out < RECORDED_CODES - 1.0 || offset_out > RECORDED_CODES + 1.0)
      fail($sformatf("offset %0d is more than one code from the recorded %0.2f", offset_out, RECORDED_CODES));
    playing = 1'b0;
    set_dec(2'b00);

    // host writes while words are converted, one of them past the negative end of the sum
    case_name = "offset written during conversion";
    loop.input_level = 0.25;
    wait_clocks(6 * 256);
    write_offset(12345);
    mean_of_words(2, mean);
    write_offset(-8388608);
    mean_of_words(2, mean);
    if (mean != HIGHEST) fail($sformatf("DOUT is %0.1f for a quarter of full scale less the lowest offset", mean));
    loop.input_level = -0.25;
    wait_clocks(4 * 256);
    write_offset(8388607);
    mean_of_words(6, mean);
    if (mean != LOWEST) fail($sformatf("DOUT is %0.1f for minus a quarter of full scale less the highest offset", mean));
    write_offset(0);
    mean_of_words(2, mean);

    $display("note: CAL to CAL_DONE at ratios 256, 512 and 1024: %0d, %0d, %0d clocks", lengths[0], lengths[1], lengths[2]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
