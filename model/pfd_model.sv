// phase-frequency detector model
`timescale 1ns/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic div,
  input  logic rstb,
  output logic up,
  output logic dn,
  output logic perr
);
  import kokloop_params::*;

  real t_delay, t_reset, window;
  real t_up, t_dn;
  logic q_up, q_dn, busy;

  initial begin
    t_delay = positive("pfd_t_delay", get("pfd_t_delay")) * 1e9;
    t_reset = positive("pfd_t_reset", get("pfd_t_reset")) * 1e9;
    window = positive("pfd_window", get("pfd_window")) * 1e9;
    q_up = 1'b0;
    q_dn = 1'b0;
    busy = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    perr = 1'b0;
  end

  // both sides set: clear them after the reset delay and register PERR
  task automatic check_reset();
    if (q_up && q_dn && !busy) begin
      busy = 1'b1;
      #(t_reset);
      if (rstb) begin
        perr <= #(t_delay) ((t_up - t_dn) > window || (t_dn - t_up) > window);
        q_up = 1'b0;
        q_dn = 1'b0;
      end
      busy = 1'b0;
    end
  endtask

  always @(posedge ref_clk)
    if (rstb && !q_up) begin
      q_up = 1'b1;
      t_up = $realtime;
      check_reset();
    end

  always @(posedge div)
    if (rstb && !q_dn) begin
      q_dn = 1'b1;
      t_dn = $realtime;
      check_reset();
    end

  // reset holds both sides idle and armed
  always @(rstb)
    if (!rstb) begin
      q_up = 1'b0;
      q_dn = 1'b0;
      perr = 1'b0;
    end

  always @(q_up) up <= #(t_delay) q_up;
  always @(q_dn) dn <= #(t_delay) q_dn;

endmodule
