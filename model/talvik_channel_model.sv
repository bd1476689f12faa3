// Channel model: sensor input, oscillator model and the counter RTL, writing every valid count.
`timescale 1ns / 1fs

module talvik_channel_model #(
    parameter real STEP            = 1.0e3 / 2.048 / 2,  // ns
    parameter real CENTRE          = 80.0e6,             // Hz
    parameter real LINEAR          = 110.0e6,            // Hz/V
    parameter real QUADRATIC       = 0.0,                // Hz/V^2
    parameter real CUBIC           = 0.0,                // Hz/V^3
    parameter real WHITE_DENSITY   = 0.0,                // Hz^2/Hz
    parameter real FLICKER         = 0.0,                // Hz^2
    parameter real FLICKER_LOWEST  = 1.0,                // Hz
    parameter int  FLICKER_DECADES = 6,
    parameter int  WHITE_SEED      = 1,
    parameter int  FLICKER_SEED    = 2
);

  // Sample clock and reset as the channel bench drives them, with each time at the middle of its ramp
  localparam real SAMPLE_PERIOD = 1.0e3 / 2.048;  // ns
  localparam real RESET_RELEASE = 1000.5;         // ns
  localparam real FIRST_SAMPLE  = 1100.0;         // ns

  real    offset    = 0.3;   // V
  real    amplitude = 0.0;   // V
  real    tone      = 1.0e3; // Hz
  int     samples   = 32;
  int     white     = 1;
  string  path      = "counts.txt";

  real    vin;
  logic   clk_vco;
  logic   clk_sample = 1'b0;
  logic   rst_n      = 1'b0;
  logic   white_enable;
  logic [5:0] count;
  logic   valid;
  int     file;
  int     written = 0;

  talvik_oscillator #(
      .STEP           (STEP),
      .CENTRE         (CENTRE),
      .LINEAR         (LINEAR),
      .QUADRATIC      (QUADRATIC),
      .CUBIC          (CUBIC),
      .WHITE_DENSITY  (WHITE_DENSITY),
      .FLICKER        (FLICKER),
      .FLICKER_LOWEST (FLICKER_LOWEST),
      .FLICKER_DECADES(FLICKER_DECADES),
      .WHITE_SEED     (WHITE_SEED),
      .FLICKER_SEED   (FLICKER_SEED)
  ) oscillator (
      .vin         (vin),
      .white_enable(white_enable),
      .clk_vco     (clk_vco)
  );

  talvik_counter counter (
      .clk_vco   (clk_vco),
      .clk_sample(clk_sample),
      .rst_n     (rst_n),
      .count     (count),
      .valid     (valid)
  );

  // RUN SETTINGS
  initial begin
    void'($value$plusargs("offset=%g", offset));
    void'($value$plusargs("amplitude=%g", amplitude));
    void'($value$plusargs("tone=%g", tone));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("white=%d", white));
    void'($value$plusargs("counts=%s", path));
    white_enable = white != 0;
    vin = offset;
    $display("parameters CENTRE %.17g LINEAR %.17g QUADRATIC %.17g CUBIC %.17g WHITE_DENSITY %.17g FLICKER %.17g",
             CENTRE, LINEAR, QUADRATIC, CUBIC, WHITE_DENSITY, FLICKER);
    $display("parameters FLICKER_LOWEST %.17g FLICKER_DECADES %0d WHITE_SEED %0d FLICKER_SEED %0d STEP %.17g",
             FLICKER_LOWEST, FLICKER_DECADES, WHITE_SEED, FLICKER_SEED, STEP);
    $display("settings offset %.17g amplitude %.17g tone %.17g samples %0d white %0d", offset, amplitude, tone,
             samples, white_enable);
    if (samples <= 0) $finish(0);
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("error: cannot write %s", path);
      $finish(1);
    end
    $fdisplay(file, "# talvik_channel_model: offset %g V, amplitude %g V, tone %g Hz, white noise %0s, %0d samples",
              offset, amplitude, tone, white_enable ? "on" : "off", samples);
  end

  // SENSOR INPUT
  // The sine is updated half a step after each of the oscillator's steps, so the two never
  // meet in one time slot.
  initial
    if (amplitude != 0.0) begin
      #(STEP / 2);
      forever begin
        vin = offset + amplitude * $sin(2.0 * 3.141592653589793 * tone * $realtime * 1.0e-9);
        #(STEP);
      end
    end

  // RESET AND SAMPLE CLOCK
  initial #(RESET_RELEASE) rst_n = 1'b1;

  initial begin
    #(FIRST_SAMPLE);
    forever begin
      clk_sample = 1'b1;
      #(SAMPLE_PERIOD / 2) clk_sample = 1'b0;
      #(SAMPLE_PERIOD / 2);
    end
  end

  // COUNTS
  always @(negedge clk_sample)
    if (valid) begin
      $fdisplay(file, "%0d", count);
      written++;
      if (written == samples) begin
        $fclose(file);
        $finish(0);
      end
    end

endmodule
