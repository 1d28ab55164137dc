// ring oscillator model
`timescale 1ns/1fs

module ring_model (
  input  logic [5:0] band,
  input  real        tr_t,
  input  real        tr_vi,
  input  real        tr_vp,
  input  real        tr_rate,
  input  real        tr_inf,
  input  real        tr_taui,
  input  real        tr_winf,
  input  real        tr_taup,
  input  int         traj,
  output logic       s1p
);
  import kokloop_params::*;

  localparam int BANDS = 64;
  localparam int MAX_POINTS = 11;
  localparam real F_MIN = 1e6;

  // per-band table f(VI) with VP = VI, its Hermite slopes, and Kp/K points
  real tab_v [0:BANDS-1][0:MAX_POINTS-1];
  real tab_f [0:BANDS-1][0:MAX_POINTS-1];
  real tab_k [0:BANDS-1][0:MAX_POINTS-1];
  int tab_n [0:BANDS-1];
  real kpr_v [0:BANDS-1][0:MAX_POINTS-1];
  real kpr_r [0:BANDS-1][0:MAX_POINTS-1];
  int kpr_n [0:BANDS-1];
  int kpr_from [0:BANDS-1];

  // trajectory of VI and VP from the filter, as last taken
  real at_t, at_vi, at_w, at_rate, at_inf, at_taui, at_winf, at_taup;

  // linearisation at the anchor (the last change of trajectory or band):
  // phase (cycles), VI, F, K, Kp there; frozen at F_MIN while the VP term
  // would take f below it
  real an_t, an_phase, an_vi, an_f, an_k, an_kp, an_vi_int, an_w_int;
  real t_edge;
  logic frozen;
  logic stopped = 1'b1;
  logic ready = 1'b0;
  event start;
  real next_phase;
  int wake_id = 0;
  int wake = 0;

  initial begin : setup
    int b, k, line, m, best;
    real h0, h1, d0, d1;
    for (b = 0; b < BANDS; b++) begin
      tab_n[b] = 0;
      kpr_n[b] = 0;
      line = find("ring_f", b);
      if (line < 0)
        continue;
      m = counts[line] - 1;
      if (m < 2 || m % 2 != 0 || m / 2 > MAX_POINTS)
        $fatal(1, "model: ring_f %0d must list 1 to %0d pairs of VI and f", b, MAX_POINTS);
      tab_n[b] = m / 2;
      for (k = 0; k < tab_n[b]; k++) begin
        tab_v[b][k] = value(line, 1 + 2 * k);
        tab_f[b][k] = positive("ring_f", value(line, 2 + 2 * k));
        if (k > 0 && tab_v[b][k] <= tab_v[b][k - 1])
          $fatal(1, "model: ring_f %0d must list VI rising", b);
      end
      // slopes: three-point differences inside, one-sided at the ends; a
      // band of one point has no gain
      for (k = 0; k < tab_n[b]; k++) begin
        if (tab_n[b] == 1)
          tab_k[b][k] = 0.0;
        else if (tab_n[b] == 2)
          tab_k[b][k] = (tab_f[b][1] - tab_f[b][0]) / (tab_v[b][1] - tab_v[b][0]);
        else if (k == 0 || k == tab_n[b] - 1) begin
          m = (k == 0) ? 1 : tab_n[b] - 2;
          h0 = tab_v[b][m] - tab_v[b][m - 1];
          h1 = tab_v[b][m + 1] - tab_v[b][m];
          d0 = (tab_f[b][m] - tab_f[b][m - 1]) / h0;
          d1 = (tab_f[b][m + 1] - tab_f[b][m]) / h1;
          if (k == 0)
            tab_k[b][k] = d0 - (d1 - d0) * h0 / (h0 + h1);
          else
            tab_k[b][k] = d1 + (d1 - d0) * h1 / (h0 + h1);
        end else begin
          h0 = tab_v[b][k] - tab_v[b][k - 1];
          h1 = tab_v[b][k + 1] - tab_v[b][k];
          d0 = (tab_f[b][k] - tab_f[b][k - 1]) / h0;
          d1 = (tab_f[b][k + 1] - tab_f[b][k]) / h1;
          tab_k[b][k] = (d0 * h1 + d1 * h0) / (h0 + h1);
        end
      end
      line = find("ring_kpr", b);
      if (line >= 0) begin
        m = counts[line] - 1;
        if (m < 2 || m % 2 != 0 || m / 2 > MAX_POINTS)
          $fatal(1, "model: ring_kpr %0d must list 1 to %0d pairs of VI and Kp/K", b, MAX_POINTS);
        kpr_n[b] = m / 2;
        for (k = 0; k < kpr_n[b]; k++) begin
          kpr_v[b][k] = value(line, 1 + 2 * k);
          kpr_r[b][k] = value(line, 2 + 2 * k);
        end
      end
    end
    // a band without its own Kp/K takes the nearest band's that has one
    for (b = 0; b < BANDS; b++) begin
      best = -1;
      for (k = 0; k < BANDS; k++)
        if (kpr_n[k] > 0 && (best < 0 || (k > b ? k - b : b - k) < (best > b ? best - b : b - best)))
          best = k;
      if (best < 0)
        $fatal(1, "model: no ring_kpr line in the parameter file");
      kpr_from[b] = best;
    end
    s1p = 1'b0;
    at_t = 0.0;
    at_taui = 0.0;
    at_taup = 1.0;
    frozen = 1'b0;
    an_t = 0.0;
    an_phase = 0.0;
    t_edge = 0.0;
    next_phase = 1.0;
    ready = 1'b1;
    -> start;
  end

  // f(VI) and its slope K: cubic Hermite between points, linear beyond
  real band_f, band_k;

  task f_and_k(int b, real x);
    int k, n;
    real h, s, s2, s3;
    n = tab_n[b];
    if (x <= tab_v[b][0]) begin
      band_k = tab_k[b][0];
      band_f = tab_f[b][0] + band_k * (x - tab_v[b][0]);
    end else if (x >= tab_v[b][n - 1]) begin
      band_k = tab_k[b][n - 1];
      band_f = tab_f[b][n - 1] + band_k * (x - tab_v[b][n - 1]);
    end else begin
      for (k = 1; k < n - 1 && x > tab_v[b][k]; k++);
      h = tab_v[b][k] - tab_v[b][k - 1];
      s = (x - tab_v[b][k - 1]) / h;
      s2 = s * s;
      s3 = s2 * s;
      band_f = (2 * s3 - 3 * s2 + 1) * tab_f[b][k - 1] + (s3 - 2 * s2 + s) * h * tab_k[b][k - 1]
             + (-2 * s3 + 3 * s2) * tab_f[b][k] + (s3 - s2) * h * tab_k[b][k];
      band_k = ((6 * s2 - 6 * s) * tab_f[b][k - 1] + (3 * s2 - 4 * s + 1) * h * tab_k[b][k - 1]
              + (-6 * s2 + 6 * s) * tab_f[b][k] + (3 * s2 - 2 * s) * h * tab_k[b][k]) / h;
    end
  endtask

  // Kp/K: linear between points, held beyond
  function real kp_ratio(int b, real x);
    int k, n, c;
    c = kpr_from[b];
    n = kpr_n[c];
    if (n == 1 || x <= kpr_v[c][0])
      return kpr_r[c][0];
    for (k = 1; k < n; k++)
      if (x <= kpr_v[c][k])
        return kpr_r[c][k - 1] + (kpr_r[c][k] - kpr_r[c][k - 1]) * (x - kpr_v[c][k - 1]) / (kpr_v[c][k] - kpr_v[c][k - 1]);
    return kpr_r[c][n - 1];
  endfunction

  // VI and VP - VI along the trajectory, and their integrals from at_t (times in ns)
  function real vi_at(real t);
    real dt;
    dt = (t - at_t) * 1e-9;
    if (at_taui > 0.0)
      return at_inf + (at_vi - at_inf) * $exp(-dt / at_taui);
    return at_vi + at_rate * dt;
  endfunction

  function real vi_int(real t);
    real dt;
    dt = (t - at_t) * 1e-9;
    if (at_taui > 0.0)
      return at_inf * dt + (at_vi - at_inf) * at_taui * (1.0 - $exp(-dt / at_taui));
    return at_vi * dt + 0.5 * at_rate * dt * dt;
  endfunction

  function real w_at(real t);
    return at_winf + (at_w - at_winf) * $exp(-(t - at_t) * 1e-9 / at_taup);
  endfunction

  function real w_int(real t);
    real dt;
    dt = (t - at_t) * 1e-9;
    return at_winf * dt + (at_w - at_winf) * at_taup * (1.0 - $exp(-dt / at_taup));
  endfunction

  // f = F(VIa) + K (VI - VIa) + Kp (VP - VI), linearised in VI at the anchor,
  // and the phase (cycles) it integrates to
  function real freq_at(real t);
    real f;
    if (frozen || stopped)
      return F_MIN;
    f = an_f + an_k * (vi_at(t) - an_vi) + an_kp * w_at(t);
    return (f > F_MIN) ? f : F_MIN;
  endfunction

  function real phase_at(real t);
    if (stopped)
      return an_phase;
    if (frozen)
      return an_phase + F_MIN * (t - an_t) * 1e-9;
    return an_phase + an_f * (t - an_t) * 1e-9
         + an_k * (vi_int(t) - an_vi_int - an_vi * (t - an_t) * 1e-9)
         + an_kp * (w_int(t) - an_w_int);
  endfunction

  task take_trajectory();
    at_t = tr_t;
    at_vi = tr_vi;
    at_w = tr_vp - tr_vi;
    at_rate = tr_rate;
    at_inf = tr_inf;
    at_taui = tr_taui;
    at_winf = tr_winf;
    at_taup = (tr_taup > 0.0) ? tr_taup : 1e-15;
  endtask

  // the ring stands still while the band code is unknown; a band without a
  // table stops the run
  function int band_now();
    if (^band === 1'bx)
      return -1;
    if (tab_n[band] == 0)
      $fatal(1, "model: the ring runs in band %0d, which the parameter file does not hold", band);
    return band;
  endfunction

  task anchor();
    int b;
    b = band_now();
    stopped = (b < 0);
    if (stopped)
      return;
    an_vi = vi_at(an_t);
    an_vi_int = vi_int(an_t);
    an_w_int = w_int(an_t);
    f_and_k(b, an_vi);
    an_f = (band_f > F_MIN) ? band_f : F_MIN;
    an_k = band_k;
    an_kp = kp_ratio(b, an_vi) * an_k;
    frozen = 1'b0;
    frozen = (an_f + an_kp * w_at(an_t) < F_MIN);
  endtask

  // time (ns) where the phase reaches the next cycle: Newton on the exact
  // phase, from the last edge one period on
  function real edge_time();
    real t, r, lo;
    int i;
    lo = $realtime;
    if (next_phase - phase_at(lo) < 1e-9)
      return lo;
    t = t_edge + 1e9 / freq_at(t_edge);
    if (t <= lo)
      t = lo + (next_phase - phase_at(lo)) / freq_at(lo) * 1e9;
    for (i = 0; i < 40; i++) begin
      r = phase_at(t) - next_phase;
      if (r < 1e-7 && r > -1e-7)
        return t;
      t = t - r / freq_at(t) * 1e9;
      if (t < lo)
        t = lo;
    end
    $fatal(1, "model: ring edge time did not converge at %t (phase %g to %g, f %g)", $realtime, phase_at(t), next_phase, freq_at(t));
    return t;
  endfunction

  task schedule();
    real t;
    wake_id++;
    if (!stopped) begin
      t = edge_time();
      wake <= #(t - $realtime) wake_id;
    end
  endtask

  // a rising edge; the falling edge half a cycle later
  always @(wake)
    if (wake == wake_id) begin
      s1p = 1'b1;
      t_edge = $realtime;
      next_phase = next_phase + 1.0;
      s1p <= #(0.5e9 / freq_at(t_edge)) 1'b0;
      schedule();
    end

  // new trajectory or band: carry the phase to now, then anchor again
  always @(start or traj or band)
    if (ready) begin
      an_phase = phase_at($realtime);
      an_t = $realtime;
      take_trajectory();
      anchor();
      schedule();
    end

endmodule
