// Real-number model of the V-to-I converter and the trimmed ring oscillator.
`timescale 1ns / 1fs

module talvik_oscillator #(
    parameter real STEP            = 1.0e3 / 2.048 / 2,  // ns
    parameter real CENTRE          = 80.0e6,             // Hz at zero input
    parameter real LINEAR          = 110.0e6,            // Hz/V
    parameter real QUADRATIC       = 0.0,                // Hz/V^2
    parameter real CUBIC           = 0.0,                // Hz/V^3
    parameter real WHITE_DENSITY   = 0.0,                // Hz^2/Hz, one-sided
    parameter real FLICKER         = 0.0,                // Hz^2, K of the density K/f
    parameter real FLICKER_LOWEST  = 1.0,                // Hz, corner of the slowest source
    parameter int  FLICKER_DECADES = 6,
    parameter int  WHITE_SEED      = 1,
    parameter int  FLICKER_SEED    = 2
) (
    input  real  vin,
    input  logic white_enable,
    output logic clk_vco
);

  localparam real ZERO_INPUT = 0.3;  // V
  localparam real PI         = 3.141592653589793;
  localparam real SECONDS    = STEP * 1.0e-9;

  // TUNING CURVE
  function automatic real tuning(real input_voltage);
    real u;
    u = input_voltage - ZERO_INPUT;
    return CENTRE + u * (LINEAR + u * (QUADRATIC + u * CUBIC));
  endfunction

  // GAUSSIAN DRAWS
  task automatic gaussian(inout int state, output real value);
    real first;
    real second;
    first  = ($unsigned($random(state)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(state)) + 0.5) / 4294967296.0;
    value  = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endtask

  // FREQUENCY NOISE
  // The 1/f part is a sum of first-order low-passed white sources, one per decade. Each source
  // holds K ln(10) of variance, which sums to K/f between the lowest and highest corners, and
  // starts from a stationary draw because the slowest one outlasts a record.
  int  white_state   = WHITE_SEED;
  int  flicker_state = FLICKER_SEED;
  real white_sigma;
  real flicker_sigma;
  real pole  [FLICKER_DECADES];
  real drive [FLICKER_DECADES];
  real source[FLICKER_DECADES];
  real white;
  real flicker;
  real draw;

  task automatic draw_noise;
    flicker = 0.0;
    for (int decade = 0; decade < FLICKER_DECADES; decade++) begin
      gaussian(flicker_state, draw);
      source[decade] = pole[decade] * source[decade] + drive[decade] * draw;
      flicker += source[decade];
    end
    gaussian(white_state, draw);
    white = white_sigma * draw;
  endtask

  initial begin
    white_sigma   = $sqrt(WHITE_DENSITY / (2.0 * SECONDS));
    flicker_sigma = $sqrt(FLICKER * $ln(10.0));
    for (int decade = 0; decade < FLICKER_DECADES; decade++) begin
      pole[decade]  = $exp(-2.0 * PI * FLICKER_LOWEST * 10.0 ** decade * SECONDS);
      drive[decade] = flicker_sigma * $sqrt(1.0 - pole[decade] ** 2);
      gaussian(flicker_state, draw);
      source[decade] = flicker_sigma * draw;
    end
  end

  // PHASE AND EDGES
  // The phase is counted in cycles from the last falling edge, and clk_vco is high over the
  // second half of each cycle. Within a step the frequency is held, so each edge is placed where
  // the straight phase line crosses its half cycle. A negative frequency stops the ring.
  real    frequency;
  real    phase     = 0.0;
  real    next_edge = 0.5;
  real    advance;
  real    step_start;
  longint step_index = 0;

  task automatic wait_until(real instant);
    if (instant > $realtime) #(instant - $realtime);
  endtask

  initial begin
    clk_vco = 1'b0;
    #0;
    forever begin
      step_start = step_index * STEP;
      draw_noise();
      frequency = tuning(vin) + flicker + (white_enable ? white : 0.0);
      advance   = frequency > 0.0 ? frequency * SECONDS : 0.0;

      while (phase + advance >= next_edge) begin
        wait_until(step_start + (next_edge - phase) / advance * STEP);
        clk_vco = ~clk_vco;
        next_edge += 0.5;
      end

      phase += advance;
      next_edge -= $floor(phase);
      phase -= $floor(phase);
      step_index++;
      wait_until(step_index * STEP);
    end
  end

endmodule
