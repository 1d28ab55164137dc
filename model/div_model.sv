// divider model
`timescale 1ns/1fs

module div_model (
  input  logic        ck,
  input  logic [4:0]  n,
  input  logic        rstb,
  input  logic        calen,
  input  logic        calclr,
  output logic        div,
  output logic [13:0] cal
);
  import kokloop_params::*;

  real t_delay;
  logic div_q;
  logic [4:0] n_taken;
  int edges_left;
  logic high;
  logic d2, en_rise, en;

  initial begin
    t_delay = positive("div_t_delay", get("div_t_delay")) * 1e9;
    div_q = 1'b0;
    high = 1'b0;
    edges_left = 0;
    d2 = 1'b0;
    en_rise = 1'b0;
    en = 1'b0;
    cal = 14'd0;
  end

  // N is taken only while RSTB is low (from time 0 on, when it starts low)
  always @(n or rstb) if (!rstb) n_taken = n;

  // DIV low in reset; released, it first rises on CK edge floor(N/2), then every N
  assign div = div_q && rstb;

  always @(rstb)
    if (!rstb) begin
      div_q = 1'b0;
      high = 1'b0;
    end else begin
      if (^n_taken === 1'bx)
        n_taken = n;
      div_q = 1'b0;
      edges_left = n_taken / 2;
    end

  always @(posedge ck)
    if (rstb) begin
      if (high) begin
        high = 1'b0;
        div_q <= #(t_delay) 1'b0;
      end
      edges_left = edges_left - 1;
      if (edges_left == 0) begin
        high = 1'b1;
        div_q <= #(t_delay) 1'b1;
        edges_left = n_taken;
      end
    end

  // calibration: CK/2 pulses counted while CALEN, retimed by CK/2, is high
  always @(posedge ck) begin
    d2 = ~d2;
    if (d2)
      en_rise = calen;
    else begin
      if (en && !calclr)
        cal = cal + 14'd1;
      en = en_rise;
    end
  end

  always @(posedge calclr) cal = 14'd0;

endmodule
