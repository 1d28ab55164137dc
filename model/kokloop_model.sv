// kokloop model, top level
`timescale 1ns/1fs

module kokloop_model (
  input  logic        ref_clk,
  input  logic        pd,
  input  logic [2:0]  pre,
  input  logic        preset,
  input  logic        en,
  input  logic [5:0]  band,
  input  logic [6:0]  trim_i,
  input  logic [6:0]  trim_p,
  input  logic [4:0]  n,
  input  logic        rstb,
  input  logic        calen,
  input  logic        calclr,
  output logic        div,
  output logic        perr,
  output logic [13:0] cal,
  output logic        p0,
  output real         vi,
  output real         vp
);

  real iref_i, iref_p, vpre;
  real i_int, i_prop, c_int, c_prop;
  real tr_t, tr_vi, tr_vp, tr_rate, tr_inf, tr_taui, tr_winf, tr_taup;
  int traj;
  logic up, dn, s1p, tap;

  bias_model u_bias (
    .ref_clk(ref_clk), .pd(pd), .pre(pre),
    .iref_i(iref_i), .iref_p(iref_p), .vpre(vpre)
  );

  pfd_model u_pfd (
    .ref_clk(ref_clk), .div(div), .rstb(rstb),
    .up(up), .dn(dn), .perr(perr)
  );

  // integral pump into VI, proportional pump into VP
  cp_model #(.NAME("cpi")) u_cpi (
    .up(up), .dn(dn), .en(en), .trim(trim_i),
    .iref(iref_i), .vout(vi), .iout(i_int), .csw(c_int)
  );

  cp_model #(.NAME("cpp")) u_cpp (
    .up(up), .dn(dn), .en(en), .trim(trim_p),
    .iref(iref_p), .vout(vp), .iout(i_prop), .csw(c_prop)
  );

  lf_model u_lf (
    .i_int(i_int), .i_prop(i_prop), .c_int(c_int), .c_prop(c_prop), .preset(preset), .vpre(vpre),
    .vi(vi), .vp(vp), .tr_t(tr_t), .tr_vi(tr_vi), .tr_vp(tr_vp), .tr_rate(tr_rate),
    .tr_inf(tr_inf), .tr_taui(tr_taui), .tr_winf(tr_winf), .tr_taup(tr_taup), .traj(traj)
  );

  ring_model u_ring (
    .band(band), .tr_t(tr_t), .tr_vi(tr_vi), .tr_vp(tr_vp), .tr_rate(tr_rate),
    .tr_inf(tr_inf), .tr_taui(tr_taui), .tr_winf(tr_winf), .tr_taup(tr_taup), .traj(traj),
    .s1p(s1p)
  );

  // P0's buffer: lane output and the divider's tap
  phbuf_model u_phbuf (.inp(s1p), .out(p0), .outd(tap));

  div_model u_div (
    .ck(tap), .n(n), .rstb(rstb), .calen(calen), .calclr(calclr),
    .div(div), .cal(cal)
  );

endmodule
