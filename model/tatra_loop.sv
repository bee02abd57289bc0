// Real-number model of the Tatra-Twopath loop. Voltages are differential, and a decision bit of 1 is d = +1.
`timescale 1ns / 1ps

// Input switches of both paths in res1. Path a samples in even periods and path b in odd ones, and
// x holds the latest sample until the next p1. The input is kept here as a sum of tones because
// every switch samples it at its own lagged instant, which a held sample cannot give.
module sampler #(parameter int MAX_TONES = 8, parameter int MAX_STEPS = 64) (
  input  logic clk,
  input  logic rst,
  input  int   n,
  output real  x
);
  localparam real PI = 3.14159265358979323846;

  real lag_a_s, lag_b_s, lag_slope_s_per_v, lag_curve_s_per_v2;
  real first_sample_s, period_s;

  real tone_amp_v [0:MAX_TONES-1];
  real tone_hz    [0:MAX_TONES-1];
  real tone_phase [0:MAX_TONES-1];
  real tone_ref_s [0:MAX_TONES-1];
  int  tones;

  int  step_start [0:MAX_STEPS-1];
  real step_scale [0:MAX_STEPS-1];
  int  steps;
  int  step;          // next envelope step to take effect
  real scale;

  task automatic add_tone(input real amp_v, input real hz, input real phase, input real ref_s);
    if (tones == MAX_TONES) $fatal(1, "sampler: more than %0d tones", MAX_TONES);
    tone_amp_v[tones] = amp_v;
    tone_hz[tones] = hz;
    tone_phase[tones] = phase;
    tone_ref_s[tones] = ref_s;
    tones += 1;
  endtask

  task automatic add_step(input int start, input real factor);
    if (steps == MAX_STEPS) $fatal(1, "sampler: more than %0d envelope steps", MAX_STEPS);
    if (steps > 0 && start <= step_start[steps-1])
      $fatal(1, "sampler: envelope step at period %0d does not follow period %0d", start, step_start[steps-1]);
    step_start[steps] = start;
    step_scale[steps] = factor;
    steps += 1;
  endtask

  // One side is sampled at t_m - lag(v_side), and v_side depends on that instant, so the
  // instant is found in two fixed-point steps from the lag at VCM. Everything is inline because
  // function calls cost Icarus more than the arithmetic.
  always @(posedge clk) begin
    real t_m, t, lag_vcm_s, sign, offset, sum, sampled [0:1];
    if (rst) begin
      step = 0;
      scale = 1.0;
      x <= 0.0;
    end else begin
      while (step < steps && step_start[step] <= n) begin
        scale = step_scale[step];
        step += 1;
      end
      t_m = first_sample_s + n * period_s;
      lag_vcm_s = (n % 2 == 0) ? lag_a_s : lag_b_s;
      for (int side = 0; side < 2; side++) begin
        sign = side == 0 ? 1.0 : -1.0;
        t = t_m - lag_vcm_s;
        for (int iteration = 0; iteration < 3; iteration++) begin
          if (iteration > 0)
            t = t_m - (lag_vcm_s + lag_slope_s_per_v * offset + lag_curve_s_per_v2 * offset * offset);
          sum = 0.0;
          for (int i = 0; i < tones; i++)
            sum += tone_amp_v[i] * $sin(2.0 * PI * tone_hz[i] * (t - tone_ref_s[i]) + tone_phase[i]);
          offset = sign * scale * sum / 2.0;   // v_side - VCM
        end
        sampled[side] = offset;
      end
      x <= sampled[0] - sampled[1];
    end
  end
endmodule


// Pseudo-2-path resonator: one OTA, input capacitors of path a and b, feedback capacitors K0..K2.
// In p2 of period n the path sampled in n-1 is dumped with its DAC charge, K(n mod 3) integrates,
// K((n+1) mod 3) holding v[n-2] is dumped into the opposite side and emptied, and
// K((n+2) mod 3) holds v[n-1].
module resonator #(parameter int STAGE = 1) (
  input  logic clk,
  input  logic rst,
  input  int   n,
  input  real  vin,
  input  logic d_a,
  input  logic d_b,
  output real  v,
  output real  seen
);
  localparam real VREF = 0.8;

  // index 0 is path a, 1 is path b
  real in_weight [0:1];
  real dac_weight [0:1];
  real offset_v [0:1];
  real dump, carry, settle, clip_v, beta, a0_db, a_edge_db, edge_v, noise_v, seed;

  real held [0:1];   // input capacitors
  real k [0:2];      // feedback capacitors
  real inv_a0, inv_a_edge;
  int  noise_state;

  always @(negedge clk) begin
    int integ, dumped, last, path;
    real d, v_lin, v_new, inv_a;
    if (rst) begin
      held[0] = 0.0;
      held[1] = 0.0;
      k[0] = 0.0;
      k[1] = 0.0;
      k[2] = 0.0;
      inv_a0 = 10.0 ** (-a0_db / 20.0);
      inv_a_edge = 10.0 ** (-a_edge_db / 20.0);
      noise_state = 1000 * $rtoi(seed) + STAGE;   // integer part of the seed, one sequence a stage
      v <= 0.0;
      seen <= 0.0;
    end else begin
      integ = n % 3;
      dumped = (n + 1) % 3;
      last = (n + 2) % 3;
      path = (n % 2 == 0) ? 1 : 0;   // sampled in n-1
      d = (path == 0 ? d_a : d_b) ? 1.0 : -1.0;

      // input sample of this period, taken as p1 ends
      held[n % 2] = vin;

      // integration
      v_lin = -dump * k[dumped] - in_weight[path] * held[path] + dac_weight[path] * VREF * d + offset_v[path]
              + carry * k[last];
      k[dumped] = 0.0;

      // OTA gain bend, then the swing limit. The linear gain error at A0 is part of the weights,
      // so only the bend away from A0 is applied.
      v_new = v_lin;
      for (int i = 0; i < 3; i++) begin
        inv_a = inv_a0 + (inv_a_edge - inv_a0) * (v_new / edge_v) * (v_new / edge_v);
        v_new = v_lin * ((1.0 + inv_a0 / beta) / (1.0 + inv_a / beta));
      end
      if (v_new > clip_v) v_new = clip_v;
      if (v_new < -clip_v) v_new = -clip_v;
      // $dist_normal returns an integer, so it is drawn in steps of 1e-6 sigma
      if (noise_v != 0.0)
        v_new += noise_v * 1.0e-6 * $dist_normal(noise_state, 0, 1000000);
      k[integ] = v_new;

      v <= v_new;
      seen <= v_new - settle * (v_new - k[last]);
    end
  end
endmodule


// StrongARM and SR latch, strobed early in p1 of n+1 on the held v2[n]. The first strobe, at the
// start of period 0, decides on the reset state.
module comparator (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic d
);
  real offset_v, hyst_v;

  always @(posedge clk)
    if (rst)
      d <= 1'b0;
    else
      d <= (vin + offset_v + hyst_v * (d ? 1.0 : -1.0) / 2.0) > 0.0;
endmodule


// One DAC latch per path. The latch of the path dumped in p2 of m+2 loads d[m] in p2 of m+1, and
// the first dump (path b in period 0) sees latch b's cleared d = -1.
module dac (
  input  logic clk,
  input  logic rst,
  input  int   n,
  input  logic d,
  output logic d_a,
  output logic d_b
);
  always @(negedge clk)
    if (rst) begin
      d_a <= 1'b0;
      d_b <= 1'b0;
    end else if (n % 2 == 0)
      d_a <= d;
    else
      d_b <= d;
endmodule


// The loop: sampler, two resonators, comparator and DAC latches. Phase p1 work runs on the rising
// clock edge and p2 work on the falling edge. Every output that another block reads is a
// nonblocking assignment, so the order of the processes at an edge does not matter.
module tatra_loop (
  input  logic clk,
  input  logic rst,
  output logic dout,
  output real  v1,
  output real  v2
);
  int n;
  real x, v1_seen, v2_seen;
  logic d, d_a, d_b;

  // Period count, 0 in the first period after reset. It moves on the falling edge so that both
  // the p1 (rising) and the p2 (falling) processes of a period see the same n.
  always @(negedge clk)
    n <= rst ? 0 : n + 1;

  sampler input_switches (.clk, .rst, .n, .x);
  resonator #(.STAGE(1)) res1 (.clk, .rst, .n, .vin(x), .d_a, .d_b, .v(v1), .seen(v1_seen));
  resonator #(.STAGE(2)) res2 (.clk, .rst, .n, .vin(v1_seen), .d_a, .d_b, .v(v2), .seen(v2_seen));
  comparator comp (.clk, .rst, .vin(v2_seen), .d);
  dac latches (.clk, .rst, .n, .d, .d_a, .d_b);

  assign dout = d;
endmodule
