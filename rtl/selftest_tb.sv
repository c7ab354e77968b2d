`timescale 1ns / 1ps

module selftest_tb;

  localparam realtime PERIOD = 500.0;
  localparam realtime BIT_DELAY = 30.0;
  localparam int SETTLE_CLOCKS = 32;
  localparam int COUNT_CLOCKS = 256;
  localparam int WINDOW_LOW = 116;
  localparam int WINDOW_HIGH = 140;
  localparam int PATTERN_LENGTH = SETTLE_CLOCKS + COUNT_CLOCKS + 1;

  // a TEST edge closer than this to a CLK edge may be sampled at either edge
  localparam realtime APERTURE = 0.2;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic test = 1'b0;
  logic bitstream;
  logic short, done, pass;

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

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  string case_name = "power-up";
  integer seed = 7;

  function automatic void fail(string what);
    failures++;
    $display("failure: %0.3f us, %s: %s", $realtime / 1000.0, case_name, what);
  endfunction

  // behavioural modulator
  logic model_bit;

  loop_model #(.BIT_DELAY(BIT_DELAY)) loop (
      .clk(clk),
      .rst_n(rst_n),
      .short(short),
      .bitstream(model_bit)
  );

  initial loop.input_level = 0.45;

  // pattern source, indexed by clocks since SHORT rose
  logic pattern[PATTERN_LENGTH];
  logic use_pattern = 1'b0;
  logic pattern_bit = 1'b0;
  int pattern_index = 0;

  always @(posedge clk) begin
    if (short !== 1'b1) pattern_index = 0;
    else if (pattern_index < PATTERN_LENGTH - 1) pattern_index++;
    pattern_bit <= #(BIT_DELAY) pattern[pattern_index];
  end

  assign bitstream = use_pattern ? pattern_bit : model_bit;

  // ones in the window, and the bits either side of it opposite to the window's ends,
  // so that a window moved by one clock changes the count
  task automatic make_pattern(int ones, bit ends_high);
    int placed, index;
    for (index = 0; index < PATTERN_LENGTH; index++) pattern[index] = !ends_high;
    for (index = SETTLE_CLOCKS; index < SETTLE_CLOCKS + COUNT_CLOCKS; index++) pattern[index] = 1'b0;
    pattern[SETTLE_CLOCKS] = ends_high;
    pattern[SETTLE_CLOCKS+COUNT_CLOCKS-1] = ends_high;
    placed = ends_high ? 2 : 0;
    while (placed < ones) begin
      index = SETTLE_CLOCKS + 1 + {$random(seed)} % (COUNT_CLOCKS - 2);
      if (!pattern[index]) begin
        pattern[index] = 1'b1;
        placed++;
      end
    end
  endtask

  // reference controller
  // TEST is seen twice at every edge, one aperture before it and one after, and each view has its own
  // edge detector. Where the two views start a test at different edges, either start is accepted.
  logic test_early = 1'b0;
  always @(test) test_early <= #(APERTURE) test;

  logic [2:0] history_early = 3'b111, history_late = 3'b111;
  logic expect_short = 1'b0, expect_done = 1'b0, expect_pass = 1'b0;
  int expect_clocks = 0, expect_ones = 0;

  task automatic reference_reset();
    history_early = 3'b111;
    history_late = 3'b111;
    expect_short = 1'b0;
    expect_done = 1'b0;
    expect_pass = 1'b0;
    expect_clocks = 0;
    expect_ones = 0;
  endtask

  task automatic reference_step(logic early, logic late, logic sample);
    logic request_early, request_late, start;
    request_early = history_early[1] && !history_early[2];
    request_late = history_late[1] && !history_late[2];
    history_early = {history_early[1:0], early};
    history_late = {history_late[1:0], late};

    if (expect_short) begin
      expect_clocks++;
      if (expect_clocks > SETTLE_CLOCKS) expect_ones += sample;
      if (expect_clocks == SETTLE_CLOCKS + COUNT_CLOCKS) begin
        expect_short = 1'b0;
        expect_done = 1'b1;
        expect_pass = expect_ones >= WINDOW_LOW && expect_ones <= WINDOW_HIGH;
      end
    end else begin
      start = request_early || request_late && short === 1'b1;
      if (start) begin
        expect_short = 1'b1;
        expect_done = 1'b0;
        expect_pass = 1'b0;
        expect_clocks = 0;
        expect_ones = 0;
      end
    end
  endtask

  task automatic compare();
    if (short !== expect_short) fail($sformatf("short is %b, expected %b", short, expect_short));
    if (done !== expect_done) fail($sformatf("done is %b, expected %b", done, expect_done));
    if (pass !== expect_pass) fail($sformatf("pass is %b, expected %b", pass, expect_pass));
  endtask

  always @(posedge clk) begin : reference
    logic early, late, sample;
    early = test_early;
    #(APERTURE);
    late = test;
    sample = bitstream;
    if (rst_n !== 1'b1) reference_reset();
    else reference_step(early, late, sample);
    compare();
  end

  // PD clears every output at once, without a clock
  always @(negedge rst_n) begin
    reference_reset();
    #0.001;
    if (short !== 1'b0 || done !== 1'b0 || pass !== 1'b0)
      fail($sformatf("reset left short, done, pass at %b%b%b", short, done, pass));
  end

  // stimulus
  `include "clock_tasks.svh"

  // TEST rises at phase from a CLK rising edge, negative before it
  task automatic raise_test(realtime phase);
    @(posedge clk);
    #(PERIOD + phase) test = 1'b1;
  endtask

  task automatic drop_test(int clocks);
    wait_clocks(clocks);
    #100 test = 1'b0;
  endtask

  task automatic finish_test(int expect_result);
    int clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < SETTLE_CLOCKS + COUNT_CLOCKS + 16) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) fail("done never rose");
    else if (expect_result >= 0 && pass !== expect_result[0])
      fail($sformatf("pass is %b, the window %0d to %0d gives %0d", pass, WINDOW_LOW, WINDOW_HIGH, expect_result));
    wait_clocks(3);
  endtask

  task automatic run_test(string name, realtime phase, int expect_result);
    case_name = name;
    raise_test(phase);
    drop_test(6);
    finish_test(expect_result);
  endtask

  task automatic run_pattern(int ones, bit ends_high);
    int expect_result;
    use_pattern = 1'b1;
    make_pattern(ones, ends_high);
    expect_result = ones >= WINDOW_LOW && ones <= WINDOW_HIGH;
    run_test($sformatf("pattern of %0d ones, window ends %0d", ones, ends_high), 137.0, expect_result);
    if (expect_ones != ones) fail($sformatf("the reference counted %0d ones of the pattern's %0d", expect_ones, ones));
    use_pattern = 1'b0;
  endtask

  realtime phase;
  int picoseconds;
  int ones_cases[4] = '{116, 141, 140, 115};

  initial begin
    #1 rst_n = 1'b0;
    wait_clocks(4);
    #5 rst_n = 1'b1;
    wait_clocks(5);

    // TEST against the clock edge
    run_test("TEST 0.15 ns before the edge", -0.15, 1);
    run_test("TEST at the edge", 0.0, 1);
    run_test("TEST 0.15 ns after the edge", 0.15, 1);
    run_test("TEST 0.3 ns before the edge", -0.3, 1);
    run_test("TEST 0.3 ns after the edge", 0.3, 1);
    run_test("TEST 1 ps before the edge", -0.001, 1);
    run_test("TEST 1 ps after the edge", 0.001, 1);
    repeat (4) begin
      picoseconds = {$random(seed)} % 1000;
      phase = (picoseconds - 500) / 1000.0;
      run_test($sformatf("TEST %0.3f ns from the edge", phase), phase, 1);
    end
    repeat (4) begin
      picoseconds = {$random(seed)} % 500000;
      phase = picoseconds / 1000.0;
      run_test($sformatf("TEST %0.3f ns after the edge", phase), phase, 1);
    end

    // offsets of the behavioural modulator
    loop.input_offset = 0.05;
    run_test("offset 0.05 of full scale", 211.0, 1);
    loop.input_offset = 0.15;
    run_test("offset 0.15 of full scale", 211.0, 0);
    loop.input_offset = -0.15;
    run_test("offset -0.15 of full scale", 211.0, 0);
    loop.input_offset = 0.0;

    // counts at the window's bounds, pass and fail alternating
    foreach (ones_cases[i]) run_pattern(ones_cases[i], 1'b1);
    foreach (ones_cases[i]) run_pattern(ones_cases[i], 1'b0);

    // a second rise while a test runs is ignored
    case_name = "TEST again during the count";
    raise_test(61.0);
    drop_test(6);
    wait_clocks(100);
    raise_test(83.0);
    drop_test(6);
    finish_test(1);
    wait_clocks(10);

    // TEST held high through reset
    case_name = "TEST held high through reset";
    @(posedge clk);
    #97 rst_n = 1'b0;
    #50 test = 1'b1;
    wait_clocks(3);
    #5 rst_n = 1'b1;
    wait_clocks(SETTLE_CLOCKS + COUNT_CLOCKS + 10);
    if (short !== 1'b0 || done !== 1'b0) fail("a test started from a TEST held through reset");
    drop_test(0);
    wait_clocks(4);
    run_test("TEST after one held through reset", 171.0, 1);

    // PD in the middle of the count, then a test from idle
    case_name = "PD during the count";
    raise_test(233.0);
    drop_test(6);
    wait_clocks(150);
    power_down(301.0, 3);
    wait_clocks(20);
    if (short !== 1'b0 || done !== 1'b0 || pass !== 1'b0) fail("not idle after PD");
    run_test("test after PD during the count", 19.0, 1);

    // PD while the settling clocks run
    case_name = "PD while settling";
    raise_test(45.0);
    drop_test(6);
    wait_clocks(12);
    power_down(444.0, 2);
    wait_clocks(10);

    // PD with DONE and PASS high
    run_test("test before PD", 77.0, 1);
    case_name = "PD after a passed test";
    power_down(123.0, 2);
    wait_clocks(10);
    run_test("test after PD", 350.0, 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
