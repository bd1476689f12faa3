// Self-checking testbench of the counter against an edge-counting reference.
`timescale 1ns / 1fs

module talvik_counter_tb;

  localparam real SAMPLE_PERIOD = 1.0e3 / 2.048;  // ns
  localparam real FIRST_SAMPLE  = 100.0;
  localparam real GUARD         = 0.1;             // ns between a reset release and a clk_sample rising edge
  localparam real INPUT_LOW     = 0.1;             // V, about 17 counts
  localparam real INPUT_HIGH    = 0.5;             // V, about 60 counts
  localparam int  SAMPLES       = 4000;
  localparam int  RESETS        = 6;
  localparam int  LATENCY       = 5;
  localparam int  MIN_CHECKS    = SAMPLES - (RESETS + 1) * (LATENCY + 7);
  localparam int  REPORTED      = 20;

  real        vin = INPUT_HIGH;
  logic       oscillator_clock;
  logic       vco_running = 1'b0;
  logic       clk_vco;
  logic       clk_sample = 1'b0;
  logic       rst_n;
  logic [5:0] count;
  logic       valid;

  // The model's tuning is steeper than the channel's, so that the sensor range sweeps the counts
  // over most of the counter's range. Its white part gives about 2% of frequency noise per step.
  talvik_oscillator #(
      .CENTRE       (80.0e6),
      .LINEAR       (220.0e6),
      .QUADRATIC    (-20.0e6),
      .CUBIC        (-40.0e6),
      .WHITE_DENSITY(1.25e6),
      .FLICKER      (1.0e9)
  ) oscillator (
      .vin         (vin),
      .white_enable(1'b1),
      .clk_vco     (oscillator_clock)
  );

  assign clk_vco = vco_running & oscillator_clock;

  talvik_counter dut (
      .clk_vco   (clk_vco),
      .clk_sample(clk_sample),
      .rst_n     (rst_n),
      .count     (count),
      .valid     (valid)
  );

  int  seed = 1;
  int  failures = 0;
  int  checks = 0;
  int  valid_checks = 0;
  int  reset_checks = 0;
  int  lowest = 63;
  int  highest = 0;
  bit  finished = 1'b0;
  bit  watching = 1'b0;
  int  vco_edges = 0;
  int  sample_index = 0;
  int  release_index = 0;
  int  vco_at_sample[0:SAMPLES + 1];
  int  coincident = 0;
  real last_vco_edge = -1.0;
  real last_sample_edge = -1.0;

  // HELPERS
  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  function automatic bit near_sample_edge(real at);
    real phase;
    int  nearest;
    phase = at - FIRST_SAMPLE;
    if (phase < -GUARD) return 1'b0;
    nearest = $rtoi(phase / SAMPLE_PERIOD + 0.5);
    return (phase - nearest * SAMPLE_PERIOD < GUARD) && (nearest * SAMPLE_PERIOD - phase < GUARD);
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic finish_test(string reason);
    if (finished) return;
    finished = 1'b1;
    if (reason != "") fail(reason);
    $display("checks = %0d (valid %0d, reset %0d), counts %0d to %0d", checks, valid_checks, reset_checks,
             lowest, highest);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // SAMPLE CLOCK
  // The reference count is snapshotted at each rising edge. The model places clk_vco edges to
  // the femtosecond, so an edge at the very instant of a sample edge, whose order the reference
  // cannot know, is counted and fails the run.
  initial begin
    #(FIRST_SAMPLE);
    repeat (SAMPLES + 1) begin
      sample_index++;
      vco_at_sample[sample_index] = vco_edges;
      last_sample_edge = $realtime;
      if (last_vco_edge == $realtime) coincident++;
      clk_sample = 1'b1;
      #(SAMPLE_PERIOD / 2) clk_sample = 1'b0;
      #(SAMPLE_PERIOD / 2);
    end
    if (coincident > 0)
      finish_test($sformatf("%0d clk_vco edges fell on a clk_sample rising edge", coincident));
    else if (valid_checks < MIN_CHECKS)
      finish_test($sformatf("only %0d valid samples checked, %0d expected", valid_checks, MIN_CHECKS));
    else if (lowest > 20 || highest < 60)
      finish_test($sformatf("counts %0d to %0d do not reach both ends of the range", lowest, highest));
    else
      finish_test("");
  end

  // OSCILLATOR CLOCK
  // It starts only after the first release, as a slow ring would, so its reset synchroniser
  // must already be cleared asynchronously. The gate opens on a falling edge of the model's clock.
  initial begin
    #(uniform(700.0, 900.0));
    @(negedge oscillator_clock) vco_running = 1'b1;
  end

  always @(posedge clk_vco) begin
    vco_edges++;
    last_vco_edge = $realtime;
    if (last_sample_edge == $realtime) coincident++;
  end

  // OSCILLATOR INPUT
  // Each stretch holds a level or ramps to it, one step a sample period. The first two
  // stretches hold the range ends.
  initial begin
    real start;
    real level;
    int  periods;
    bit  ramp;
    for (int stretch = 0; !finished; stretch++) begin
      start = vin;
      case (stretch)
        0:       level = INPUT_HIGH;
        1:       level = INPUT_LOW;
        default: level = uniform(INPUT_LOW, INPUT_HIGH);
      endcase
      periods = stretch < 2 ? 60 : $rtoi(uniform(1.0, 300.0));
      ramp    = stretch >= 2 && uniform(0.0, 1.0) < 0.5;
      for (int period = 1; period <= periods; period++) begin
        vin = ramp ? start + (level - start) * period / periods : level;
        #(SAMPLE_PERIOD);
      end
    end
  end

  // RESET SEQUENCE
  // rst_n goes from x to 0 at time 0 with both clocks still, then is pulsed low at random times,
  // once for less than a clk_vco period. Releases keep clear of clk_sample rising edges.
  initial begin
    int pulse;
    rst_n = 1'b0;
    #1.0;
    watching = 1'b1;
    if (count !== 6'd0 || valid !== 1'b0) fail("outputs not zero in reset with the clocks still");
    reset_checks++;
    @(posedge clk_sample) #(uniform(0.1, 0.9) * SAMPLE_PERIOD);
    release_index = sample_index;
    rst_n = 1'b1;
    for (pulse = 0; pulse < RESETS; pulse++) begin
      repeat ($rtoi(uniform(100.0, 500.0))) @(posedge clk_sample);
      #(uniform(0.0, SAMPLE_PERIOD));
      rst_n = 1'b0;
      #0.5;
      if (count !== 6'd0 || valid !== 1'b0) fail("outputs not zero 0.5 ns after rst_n fell");
      reset_checks++;
      if (pulse == RESETS - 1) begin
        #(uniform(0.5, 5.0));
        if (near_sample_edge($realtime)) #(3 * GUARD);
      end else begin
        repeat ($rtoi(uniform(0.0, 4.0))) @(posedge clk_sample);
        @(posedge clk_sample) #(uniform(0.1, 0.9) * SAMPLE_PERIOD);
      end
      release_index = sample_index;
      rst_n = 1'b1;
    end
  end

  // REFERENCE CHECK
  // Outputs are read mid-period. After clk_sample edge n since release (n from 5 on), count
  // holds the clk_vco edges between edges n-2 and n-1.
  always @(negedge clk_sample) begin
    int  since_release;
    bit  expect_valid;
    logic [5:0] expect_count;
    checks++;
    if (!rst_n) begin
      expect_valid = 1'b0;
      expect_count = 6'd0;
    end else begin
      since_release = sample_index - release_index;
      expect_valid  = since_release >= LATENCY;
      expect_count  = expect_valid ? 6'(vco_at_sample[sample_index - 1] - vco_at_sample[sample_index - 2]) : 6'd0;
    end
    if (expect_valid) begin
      valid_checks++;
      if (expect_count < lowest) lowest = expect_count;
      if (expect_count > highest) highest = expect_count;
    end
    if (valid !== expect_valid || count !== expect_count)
      fail($sformatf("sample %0d: count %0d valid %b, expected %0d valid %b", sample_index, count, valid,
                     expect_count, expect_valid));
  end

  // UNKNOWN OUTPUTS
  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the
  // reduction XOR, which is x for any x or z bit, stands in.
  always @(count, valid)
    if (watching && (^{count, valid}) === 1'bx) fail($sformatf("unknown output count %b valid %b", count, valid));

  // ONE BIT PER EDGE
  // Zero-delay simulation cannot show a torn capture, so the Gray property is checked where the
  // sampler reads it. The changed bits go through a variable because Icarus 13 miscounts
  // $countones of an expression.
  logic [5:0] gray_before = 6'd0;
  logic [5:0] gray_changed;

  always @(dut.vco_gray) begin
    gray_changed = dut.vco_gray ^ gray_before;
    if (rst_n && $countones(gray_changed) != 1)
      fail($sformatf("sampled word went from %b to %b", gray_before, dut.vco_gray));
    gray_before = dut.vco_gray;
  end

  // WATCHDOG
  initial begin
    #(FIRST_SAMPLE + (SAMPLES + 20) * SAMPLE_PERIOD);
    finish_test("the run did not reach its last sample");
  end

  initial
    if ($value$plusargs("seed=%d", seed)) $display("seed = %0d", seed);

endmodule
