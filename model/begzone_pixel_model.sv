// begzone pixel, real-number model
`timescale 1ns/1ps

module begzone_pixel_model
  import begzone_model_parameters::*;
(
  input  real  LEVEL,
  input  logic SAMPLE,
  input  logic COMPARE,
  input  logic UPDATE_MAX,
  input  logic UPDATE_MIN,
  output real  VMAX,
  output real  VMIN,
  output logic Q_MAX,
  output logic Q_MIN
);

  // Levels in volts, drift rates in volts a second
  real alpha_max;
  real alpha_min;
  real injection_max;
  real injection_min;
  real drift_max;
  real drift_min;
  real set_max;
  real release_max;
  real set_min;
  real release_min;
  real noise_sigma;
  int  noise_seed;

  real noise;
  real vp;
  real c1;
  realtime drift_start;

  // Read the parameters
  initial begin
    alpha_max     = value("alpha_max");
    alpha_min     = value("alpha_min");
    injection_max = value("injection_max_mv") * 1e-3;
    injection_min = value("injection_min_mv") * 1e-3;
    drift_max     = value("drift_max_mv_per_s") * 1e-3;
    drift_min     = value("drift_min_mv_per_s") * 1e-3;
    set_max       = value("set_max_mv") * 1e-3;
    release_max   = value("release_max_mv") * 1e-3;
    set_min       = value("set_min_mv") * 1e-3;
    release_min   = value("release_min_mv") * 1e-3;
    noise_sigma   = value("noise_mv") * 1e-3;
    noise_seed    = int'(value("seed"));

    noise = 0.0;
    c1 = 0.0;
    VMAX = 0.9;
    VMIN = 0.9;
    Q_MAX = 1'b0;
    Q_MIN = 1'b0;
    drift_start = 0.0;
  end

  // Set the state that the pixel powers up in
  // The latches power up unknown, and a latch of unknown state compares at
  // its set threshold.
  task automatic power_on(input real vmax_level, input real vmin_level);
    drift_start = $realtime;
    VMAX = vmax_level;
    VMIN = vmin_level;
    Q_MAX = 1'bx;
    Q_MIN = 1'bx;
  endtask

  // Drift both bounds up to now
  task automatic drift_bounds;
    real seconds;
    seconds = ($realtime - drift_start) * 1e-9;
    VMAX = VMAX + drift_max * seconds;
    VMIN = VMIN + drift_min * seconds;
    drift_start = $realtime;
  endtask

  // Follow the light level at V_P
  always @(LEVEL or noise)
    vp = LEVEL + noise;

  // Draw this frame's noise as the sample opens
  always @(posedge SAMPLE)
    if (noise_sigma > 0.0)
      noise = noise_sigma * $dist_normal(noise_seed, 0, 1000000) * 1e-6;

  // Hold V_P on C1 as the sample closes
  always @(negedge SAMPLE)
    c1 = vp;

  // Decide on live V_P against the held bounds
  always @(posedge COMPARE)
    if (COMPARE === 1'b1) begin
      drift_bounds();
      Q_MAX <= vp - VMAX > (Q_MAX === 1'b1 ? release_max : set_max);
      Q_MIN <= VMIN - vp > (Q_MIN === 1'b1 ? release_min : set_min);
    end

  // Move each bound by alpha of its distance to the sample
  always @(posedge UPDATE_MAX)
    if (UPDATE_MAX === 1'b1) begin
      drift_bounds();
      VMAX = VMAX + alpha_max * (c1 - VMAX) + injection_max;
    end

  always @(posedge UPDATE_MIN)
    if (UPDATE_MIN === 1'b1) begin
      drift_bounds();
      VMIN = VMIN + alpha_min * (c1 - VMIN) + injection_min;
    end

endmodule
