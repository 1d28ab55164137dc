// bias model
`timescale 1ns/1fs

module bias_model (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic [2:0] pre,
  output real        iref_i,
  output real        iref_p,
  output real        vpre
);
  import kokloop_params::*;

  real iref_i_meas, iref_p_meas, fref_meas, t_settle;
  real taps [0:7];
  real t_ref_last, fref;
  logic ready;
  int k;

  initial begin
    iref_i_meas = positive("bias_iref_i", get("bias_iref_i"));
    iref_p_meas = positive("bias_iref_p", get("bias_iref_p"));
    fref_meas = positive("bias_fref", get("bias_fref"));
    t_settle = positive("bias_t_settle", get("bias_t_settle")) * 1e9;
    if (count("bias_vpre") != 8)
      $fatal(1, "model: bias_vpre must list the eight preset taps");
    for (k = 0; k < 8; k++)
      taps[k] = get_at("bias_vpre", k);
    t_ref_last = -1.0;
    fref = 0.0;
    ready = 1'b0;
  end

  // reference frequency, for the switched-capacitor current
  always @(posedge ref_clk) begin
    if (t_ref_last >= 0.0)
      fref = 1e9 / ($realtime - t_ref_last);
    t_ref_last = $realtime;
  end

  // settle after power-up; a newer PD edge cancels an older wait
  int wake_id = 0;
  int wake = 0;
  always @(pd) begin
    ready = 1'b0;
    wake_id++;
    if (!pd)
      wake <= #(t_settle) wake_id;
  end
  always @(wake)
    if (wake == wake_id && !pd)
      ready = 1'b1;

  // powered from time 0 on, when PD starts low
  initial begin
    #0;
    if (pd === 1'b0) begin
      wake_id++;
      wake <= #(t_settle) wake_id;
    end
  end

  // IREF_I = fref Csc VR: no current until the reference has been seen
  always @* begin
    iref_i = (ready && !pd) ? iref_i_meas * fref / fref_meas : 0.0;
    iref_p = (ready && !pd) ? iref_p_meas : 0.0;
    vpre = (ready && !pd) ? taps[pre] : 0.0;
  end

endmodule
