`timescale 1ns/1fs
// Reset test of kokloop_ctrl
module reset_tb;

  logic        clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic [13:0] cal = '0;
  logic        perr = 1'b0;
  logic [3:0]  addr = '0;
  logic [7:0]  wdata = '0;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  logic [5:0]  band;
  logic [6:0]  trim;
  logic [4:0]  n;
  logic        preset;
  logic [2:0]  pre;
  logic        pump_en;
  logic        rstb;
  logic        calen;
  logic        calclr;
  logic        bias_pd;
  logic        lock;
  logic        lol;
  logic        cal_fail;

  always #10.0 clk = ~clk;
  always #7.3 div_clk = ~div_clk;

  kokloop_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .div_clk  (div_clk),
    .cal      (cal),
    .perr     (perr),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .rdata    (rdata),
    .band     (band),
    .trim     (trim),
    .n        (n),
    .preset   (preset),
    .pre      (pre),
    .pump_en  (pump_en),
    .rstb     (rstb),
    .calen    (calen),
    .calclr   (calclr),
    .bias_pd  (bias_pd),
    .lock     (lock),
    .lol      (lol),
    .cal_fail (cal_fail)
  );

  // every output but rdata, and rdata at each address
  localparam int OUTPUTS = 30;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  logic [7:0]         rdata_unknown = '0;
  int                 samples = 0;

  assign outputs = {band, trim, n, preset, pre, pump_en, rstb, calen, calclr, bias_pd, lock, lol, cal_fail};

  string names[OUTPUTS] = '{
    "band[5]", "band[4]", "band[3]", "band[2]", "band[1]", "band[0]",
    "trim[6]", "trim[5]", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
    "n[4]", "n[3]", "n[2]", "n[1]", "n[0]", "preset", "pre[2]", "pre[1]", "pre[0]",
    "pump_en", "rstb", "calen", "calclr", "bias_pd", "lock", "lol", "cal_fail"};

  task automatic sample();
    int a, i;
    for (i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
    for (a = 0; a < 16; a++) begin
      addr = 4'(a);
      #0.1;
      for (i = 0; i < 8; i++)
        if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1)
          rdata_unknown[i] = 1'b1;
    end
    samples++;
  endtask

  int i;
  int total;

  initial begin
    // assert reset with no clock edge yet: it must act at once
    #1.0 rst_n = 1'b0;
    #1.0 sample();
    $display("reset: asserted, %0d unknown output bits", $countones(unknown) + $countones(rdata_unknown));

    // hold it over a few clocks, then release and keep watching
    repeat (4) @(negedge clk) sample();
    rst_n = 1'b1;
    $display("reset: released at %.1f ns", $realtime);
    repeat (300) @(negedge clk) sample();

    total = $countones(unknown) + $countones(rdata_unknown);
    for (i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        $display("reset: %s unknown", names[OUTPUTS - 1 - i]);
    for (i = 0; i < 8; i++)
      if (rdata_unknown[i])
        $display("reset: rdata[%0d] unknown", i);
    $display("reset: %0d samples of %0d output bits and rdata at 16 addresses", samples, OUTPUTS);
    $display("reset: unknown_outputs %0d", total);
    $finish;
  end

endmodule
