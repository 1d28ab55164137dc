// phase buffer model
`timescale 1ns/1fs

module phbuf_model (
  input  logic inp,
  output logic out,
  output logic outd
);
  import kokloop_params::*;

  real t_out, t_tap;

  initial begin
    t_out = positive("phbuf_t_out", get("phbuf_t_out")) * 1e9;
    t_tap = positive("phbuf_t_tap", get("phbuf_t_tap")) * 1e9;
    out = 1'b0;
    outd = 1'b0;
  end

  always @(inp) begin
    out <= #(t_out) inp;
    outd <= #(t_tap) inp;
  end

endmodule
