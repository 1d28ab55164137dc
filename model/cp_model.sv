// charge pump model
`timescale 1ns/1fs

module cp_model #(
  parameter string NAME = "cpi"
) (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic [6:0] trim,
  input  real        iref,
  input  real        vout,
  output real        iout,
  output real        csw
);
  import kokloop_params::*;

  localparam int MAX_POINTS = 32;

  // compliance tables, source side 0 and sink side 1: I / (IREF TRIM/16) against OUT
  real tab_v [0:1][0:MAX_POINTS-1];
  real tab_g [0:1][0:MAX_POINTS-1];
  int tab_n [0:1];

  task automatic read_table(input int side, input string name);
    int line, k;
    line = line_of(name, -1);
    tab_n[side] = counts[line] / 2;
    if (tab_n[side] < 2 || counts[line] % 2 != 0 || tab_n[side] > MAX_POINTS)
      $fatal(1, "model: %s must list 2 to %0d pairs of OUT and gain", name, MAX_POINTS);
    for (k = 0; k < tab_n[side]; k++) begin
      tab_v[side][k] = value(line, 2 * k);
      tab_g[side][k] = value(line, 2 * k + 1);
      if (k > 0 && tab_v[side][k] <= tab_v[side][k - 1])
        $fatal(1, "model: %s must list OUT rising", name);
    end
  endtask

  // gain at OUT: linear between points, held beyond the ends
  function automatic real gain(int side, real x);
    int k;
    if (x <= tab_v[side][0])
      return tab_g[side][0];
    for (k = 1; k < tab_n[side]; k++)
      if (x <= tab_v[side][k])
        return tab_g[side][k - 1] + (tab_g[side][k] - tab_g[side][k - 1])
               * (x - tab_v[side][k - 1]) / (tab_v[side][k] - tab_v[side][k - 1]);
    return tab_g[side][tab_n[side] - 1];
  endfunction

  // steering node capacitance that hangs on OUT while a side drives
  real csw_up, csw_dn;

  initial begin
    tab_n[0] = 0;
    tab_n[1] = 0;
    read_table(0, {NAME, "_up"});
    read_table(1, {NAME, "_dn"});
    csw_up = get({NAME, "_csw_up"});
    csw_dn = get({NAME, "_csw_dn"});
    if (csw_up < 0.0 || csw_dn < 0.0)
      $fatal(1, "model: %s_csw_up and _dn must not be negative", NAME);
    csw = 0.0;
  end

  // I = IREF TRIM/16 on each side, clipped as the transistors' near the rails
  always @(up or dn or en or trim or iref or vout) begin : current
    real g_up, g_dn;
    g_up = up ? gain(0, vout) : 0.0;
    g_dn = dn ? gain(1, vout) : 0.0;
    if (!en || tab_n[0] == 0 || tab_n[1] == 0) begin
      iout = 0.0;
      csw = 0.0;
    end else begin
      iout = iref * trim / 16.0 * (g_up - g_dn);
      csw = (up ? csw_up : 0.0) + (dn ? csw_dn : 0.0);
    end
  end

endmodule
