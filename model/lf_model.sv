// loop filter model
`timescale 1ns/1fs

module lf_model (
  input  real  i_int,
  input  real  i_prop,
  input  real  c_int,
  input  real  c_prop,
  input  logic preset,
  input  real  vpre,
  output real  vi,
  output real  vp,
  output real  tr_t,
  output real  tr_vi,
  output real  tr_vp,
  output real  tr_rate,
  output real  tr_inf,
  output real  tr_taui,
  output real  tr_winf,
  output real  tr_taup,
  output int   traj
);
  import kokloop_params::*;

  localparam int MAX_POINTS = 12;

  // Refresh VI and VP this often (ns), and take the currents again while a
  // pump drives or the preset moves VI: the pumps' compliance follows VI and
  // VP, and Cvp's share of VP follows VI's slope.
  localparam real T_UPDATE = 1.0;

  real c1, rp, cp, cvp, rpre, vdd, i_leak;
  real c_int_was, c_prop_was;
  real off_v [0:MAX_POINTS-1], off_d [0:MAX_POINTS-1];
  int n_off;
  logic active;

  initial begin : setup
    int line, k;
    c1 = positive("lf_c1", get("lf_c1"));
    rp = positive("lf_rp", get("lf_rp"));
    cp = positive("lf_cp", get("lf_cp"));
    cvp = get("lf_cvp");
    if (cvp < 0.0)
      $fatal(1, "model: lf_cvp must not be negative");
    rpre = positive("lf_rpre", get("lf_rpre"));
    i_leak = get("lf_i_leak");
    vdd = positive("vdd", get("vdd"));
    line = line_of("lf_vp0_off", -1);
    n_off = counts[line] / 2;
    if (n_off < 1 || counts[line] % 2 != 0 || n_off > MAX_POINTS)
      $fatal(1, "model: lf_vp0_off must list 1 to %0d pairs of VI and offset", MAX_POINTS);
    for (k = 0; k < n_off; k++) begin
      off_v[k] = value(line, 2 * k);
      off_d[k] = value(line, 2 * k + 1);
    end
    tr_t = 0.0;
    tr_vi = 0.0;
    tr_vp = 0.0;
    tr_taup = rp * (cp + cvp);
    c_int_was = 0.0;
    c_prop_was = 0.0;
    traj = 0;
    update();
  end

  // VP0 - VI, the buffer's offset: linear between points, held beyond
  function automatic real offset(real x);
    int k;
    if (x <= off_v[0])
      return off_d[0];
    for (k = 1; k < n_off; k++)
      if (x <= off_v[k])
        return off_d[k - 1] + (off_d[k] - off_d[k - 1]) * (x - off_v[k - 1]) / (off_v[k] - off_v[k - 1]);
    return off_d[n_off - 1];
  endfunction

  // VI and VP along the trajectory; exactly the state at its own time, so
  // that updates within one time step give the pumps the same voltage and
  // end (rounding would otherwise trade a last bit with them for ever)
  function automatic real vi_at(real t);
    real dt, v;
    if (t == tr_t)
      return tr_vi;
    dt = (t - tr_t) * 1e-9;
    v = (tr_taui > 0.0) ? tr_inf + (tr_vi - tr_inf) * $exp(-dt / tr_taui) : tr_vi + tr_rate * dt;
    return (v < 0.0) ? 0.0 : (v > vdd) ? vdd : v;
  endfunction

  function automatic real vp_at(real t);
    real w0;
    if (t == tr_t)
      return tr_vp;
    w0 = tr_vp - tr_vi;
    return vi_at(t) + tr_winf + (w0 - tr_winf) * $exp(-(t - tr_t) * 1e-9 / tr_taup);
  endfunction

  // C1 takes the integral pump and the preset gate; VP relaxes to VP0 through
  // Rp with tau_p = Rp (Cp + Cvp), pushed by the proportional pump. While a
  // pump side drives, its steering node hangs on the node too: it comes in at
  // the node's resting level (its dump is held there) and shares its charge,
  // and leaves holding its own. The leakage i_leak drains C1 at all times
  // (the filter's switch and MIM leakage; the logic bench also plants a large
  // one to hold the locked loop at a fixed phase error).
  task automatic update();
    real v, w, slope, off;
    v = vi_at($realtime);
    w = vp_at($realtime);
    off = offset(v);
    if (c_prop > c_prop_was)
      w = v + off + (w - v - off) * (cp + cvp + c_prop_was) / (cp + cvp + c_prop);
    c_int_was = c_int;
    c_prop_was = c_prop;
    tr_t = $realtime;
    tr_vi = v;
    tr_vp = w;
    if (preset) begin
      tr_taui = rpre * (c1 + c_int);
      tr_inf = vpre + (i_int - i_leak) * rpre;
      tr_rate = 0.0;
      slope = (tr_inf - v) / tr_taui;
    end else begin
      tr_taui = 0.0;
      tr_inf = v;
      tr_rate = (i_int - i_leak) / (c1 + c_int);
      slope = tr_rate;
    end
    tr_taup = rp * (cp + cvp + c_prop);
    tr_winf = off + rp * (i_prop - (cvp + c_prop) * slope);
    active = i_int != 0.0 || i_prop != 0.0 || (preset && (tr_inf - v > 1e-6 || v - tr_inf > 1e-6));
    vi = v;
    vp = w;
    traj = traj + 1;
  endtask

  always @(i_int or i_prop or c_int or c_prop or preset or vpre)
    update();

  always #(T_UPDATE)
    if (active)
      update();
    else begin
      vi = vi_at($realtime);
      vp = vp_at($realtime);
    end

  // set the state, for runs that start in lock
  task automatic set_state(input real vi_start, input real vp_start);
    tr_t = $realtime;
    tr_vi = vi_start;
    tr_vp = vp_start;
    update();
  endtask

endmodule
