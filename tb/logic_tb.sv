`timescale 1ns/1fs
// Logic bench around the loop model

module logic_tb;

  // REF for the logic and, offset, for the loop
  real  ref_period = 20.0;
  real  ref_offset = 0.0;
  real  jitter = 0.0;
  logic ref_src = 1'b0;
  logic clk = 1'b0;
  logic ref_clk = 1'b0;

  always begin
    #(ref_period / 2.0);
    ref_src = ~ref_src;
  end

  always @(ref_src) clk <= #1.0 ref_src;
  always @(ref_src) ref_clk <= #(1.0 + ref_offset) ref_src;

  int rng = 1;

  function automatic real uniform();
    return ($unsigned($random(rng)) % 1000000) / 1000000.0;
  endfunction

  function automatic real spread();
    return 0.2 + jitter * (2.0 * uniform() - 1.0);
  endfunction

  // logic
  logic        rst_n;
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

  // the loop's outputs, and the same as the logic sees them
  logic        div_loop;
  logic        perr_loop;
  logic [13:0] cal_loop;
  logic        p0;
  real         vi;
  real         vp;
  logic        div_seen = 1'b0;
  logic        perr_seen = 1'b0;
  logic [13:0] cal_seen = '0;
  logic        calen_loop = 1'b0;
  logic        calclr_loop = 1'b0;
  logic        perr_force = 1'b0;

  always @(div_loop) div_seen <= #(spread()) div_loop;
  always @(perr_loop or perr_force) perr_seen <= #(spread()) (perr_loop | perr_force);
  always @(cal_loop) cal_seen <= #(spread()) cal_loop;
  always @(calen) calen_loop <= #(spread()) calen;
  always @(calclr) calclr_loop <= #(spread()) calclr;

  kokloop_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .div_clk  (div_seen),
    .cal      (cal_seen),
    .perr     (perr_seen),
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

  kokloop_model plant (
    .ref_clk (ref_clk),
    .pd      (bias_pd),
    .pre     (pre),
    .preset  (preset),
    .en      (pump_en),
    .band    (band),
    .trim_i  (trim),
    .trim_p  (trim),
    .n       (n),
    .rstb    (rstb),
    .calen   (calen_loop),
    .calclr  (calclr_loop),
    .div     (div_loop),
    .perr    (perr_loop),
    .cal     (cal_loop),
    .p0      (p0),
    .vi      (vi),
    .vp      (vp)
  );

  // checks
  string case_name;
  int    failures = 0;
  int    checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) begin
      $display("logic: %s ok: %s", case_name, what);
    end else begin
      failures++;
      $display("logic: %s FAIL: %s", case_name, what);
    end
    $fflush();
  endtask

  function automatic real us(input real t);
    return t / 1000.0;
  endfunction

  // phase error at the loop's detector inputs, once a DIV cycle
  real t_ref_edge = -1.0e9;
  real t_div_edge = -1.0e9;
  real phase_error = 0.0;
  int  held = 0;
  real t_held = -1.0;

  always @(posedge ref_clk) begin
    if ($realtime - t_div_edge > 1.5 * ref_period)
      held = 0;
    t_ref_edge = $realtime;
  end

  always @(posedge div_loop) begin
    phase_error = $realtime - t_ref_edge;
    if (phase_error > ref_period / 2.0)
      phase_error = phase_error - ref_period;
    t_div_edge = $realtime;
    if (phase_error < 0.1 && phase_error > -0.1) begin
      held++;
      if (held == 64 && t_held < 0.0)
        t_held = $realtime;
    end else begin
      held = 0;
    end
  end

  // phase error and DIV's period over a number of DIV cycles
  real offset_mean, offset_min, offset_max, offset_period;

  task automatic measure_offset(input int cycles);
    real sum, t_first;
    int k;
    sum = 0.0;
    offset_min = 1.0e9;
    offset_max = -1.0e9;
    @(posedge div_loop);
    #0.01;
    t_first = t_div_edge;
    for (k = 0; k < cycles; k++) begin
      @(posedge div_loop);
      #0.01;
      sum = sum + phase_error;
      if (phase_error < offset_min) offset_min = phase_error;
      if (phase_error > offset_max) offset_max = phase_error;
    end
    offset_mean = sum / cycles;
    offset_period = (t_div_edge - t_first) / cycles;
    $display("logic: %s phase error %.3f ns mean, %.3f ... %.3f ns, DIV period %.4f ns over %0d cycles",
             case_name, offset_mean, offset_min, offset_max, offset_period, cycles);
  endtask

  // lock windows: at the target, or one count off
  int windows_on = 0;
  int windows_off = 0;

  always @(posedge clk) begin
    if (dut.count_done && dut.loop_locked && !dut.count_error) begin
      if (dut.count == dut.target_long)
        windows_on++;
      else
        windows_off++;
    end
  end

  // the divider takes N only while it is held
  int n_while_running = 0;
  always @(n) if (rstb === 1'b1) n_while_running++;

  // events
  real t_start = 0.0;
  real t_lock = -1.0;
  int  lock_drops = 0;
  int  lol_rises = 0;
  int  pump_rises = 0;
  int  rstb_rises = 0;

  always @(posedge lock) if (t_lock < 0.0) t_lock = $realtime;
  always @(negedge lock) if (rst_n) lock_drops++;
  always @(posedge lol) lol_rises++;
  always @(posedge pump_en) pump_rises++;
  always @(posedge rstb) rstb_rises++;

  // progress: the sequencer's steps as they happen
  string state_names[9] = '{"idle", "bias", "search", "cal", "preset", "pumps", "acquire", "locked", "fail"};

  always @(dut.state_code) begin
    if (rst_n === 1'b1 && dut.state_code < 9)
      $display("logic: %s %.2f us %s, band %0d, trim %0d, N %0d", case_name, us($realtime - t_start),
               state_names[dut.state_code], band, trim, n);
    $fflush();
  end

  // register port
  task automatic write_reg(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk);
    addr  = a;
    wdata = d;
    we    = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk);
    addr = a;
    #1;
    d = rdata;
  endtask

  task automatic wait_until_lock(input real deadline);
    while (lock !== 1'b1 && $realtime < deadline)
      #100;
  endtask

  task automatic wait_for(input real t);
    #(t);
  endtask

  // K Ii / N against the value that T sets: TRIM = T N / dc and
  // dc = K dV M / (2 fref) give K Ii / N = IREF_I T 2 fref / (16 dV M)
  task automatic check_gain();
    real k, delta_v, ratio;
    k       = plant.u_ring.an_k;
    delta_v = plant.u_bias.taps[7] - plant.u_bias.taps[0];
    ratio   = k * trim * delta_v * 256.0 / (2.0 * n * dut.t_value * 1e9 / ref_period);
    $display("logic: %s band %0d, trim %0d, VI %.3f V, K %.1f MHz/V, K Ii/N %.3f of the value T sets",
             case_name, band, trim, vi, k / 1e6, ratio);
    check(ratio > 0.8 && ratio < 1.2, $sformatf("K Ii/N at %.3f of the value T sets (0.8 ... 1.2)", ratio));
    // the band kept leaves the drift margin on both sides of the target
    check(dut.calibration.count_low + dut.margin_count <= dut.target_long
          && dut.calibration.count_high >= dut.target_long + dut.margin_count,
          $sformatf("band's counts %0d and %0d leave the margin %0d to the target %0d",
                    dut.calibration.count_low, dut.calibration.count_high, dut.margin_count,
                    dut.target_long));
  endtask

  // lock from reset at the bench's N
  task automatic expect_lock(input real since, input string what);
    real deadline;
    deadline = since + 40000.0;
    wait_until_lock(deadline + 100.0);
    if (lock === 1'b1)
      $display("logic: %s locked %.2f us after %s", case_name, us($realtime - since), what);
    check(lock === 1'b1 && $realtime <= deadline,
          $sformatf("lock asserted within 40 us of %s", what));
    while (t_held < 0.0 && $realtime < deadline)
      #100;
    check(t_held >= 0.0 && t_held <= deadline,
          $sformatf("phase error within 100 ps for 64 cycles within 40 us of %s (%.2f us)", what,
                    t_held < 0.0 ? -1.0 : us(t_held - since)));
  endtask

  task automatic expect_held(input real duration);
    int drops;
    drops = lock_drops;
    #(duration);
    check(lock === 1'b1 && lock_drops == drops && lol === 1'b0 && cal_fail === 1'b0,
          $sformatf("lock held for %.1f us without loss", us(duration)));
    check(held >= 64, $sformatf("phase error within 100 ps at the end (%0d cycles, last %.1f ps)",
                                held, phase_error * 1000.0));
  endtask

  task automatic expect_fail(input int cause, input real deadline);
    logic [7:0] status;
    logic [7:0] state;
    while (cal_fail !== 1'b1 && $realtime < deadline)
      #100;
    check(cal_fail === 1'b1, $sformatf("cal_fail by %.0f us (%.2f us)", us(deadline - t_start),
                                       us($realtime - t_start)));
    #200;
    read_reg(4'h8, state);
    read_reg(4'h7, status);
    check(state[7:4] == cause, $sformatf("cause %0d read back (expected %0d)", state[7:4], cause));
    check(status[2] == 1'b1, "CAL_FAIL readable in STATUS");
    check(pump_en === 1'b0 && preset === 1'b1 && pre === 3'd3 && rstb === 1'b0 && lock === 1'b0,
          "safe state: pumps off, VI preset to tap 3, divider held, no lock");
    check(vi > plant.u_bias.taps[3] - 0.02 && vi < plant.u_bias.taps[3] + 0.02,
          $sformatf("VI at the mid tap (%.3f V)", vi));
  endtask

  // cases
  string      scenario;
  int         n_start;
  int         seed;
  int         cause;
  real        t_mark;
  logic [7:0] value;

  initial begin
    if (!$value$plusargs("case=%s", scenario))
      $fatal(1, "logic_tb: no +case=SCENARIO");
    if (!$value$plusargs("name=%s", case_name))
      case_name = scenario;
    if (!$value$plusargs("n=%d", n_start))
      n_start = 16;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("cause=%d", cause))
      cause = 0;
    rng = seed;
    if (scenario == "sweep") begin
      jitter     = 0.1;
      ref_offset = -1.0;
    end

    // release reset at a random phase of REF and of the ring
    #1 rst_n = 1'b0;
    #(100.0 + 20.0 * uniform());
    rst_n   = 1'b1;
    t_start = $realtime;
    $display("logic: %s N %0d, seed %0d, reset released at %.3f ns", case_name, n_start, seed, t_start);
    $fflush();
    // write N on the first REF edge after reset
    if (n_start != 16)
      write_reg(4'h1, 8'(n_start));

    if (scenario == "lock") begin
      expect_lock(t_start, "reset");
      expect_held(4000.0);
      check_gain();

    end else if (scenario == "calfail") begin
      expect_fail(cause, t_start + 60000.0);
      check(pump_rises == 0 && rstb_rises == 0, "the loop never closed");

    end else if (scenario == "ref_step") begin
      expect_lock(t_start, "reset");
      expect_held(3000.0);
      ref_period = 21.0;
      t_mark = $realtime;
      $display("logic: %s reference stepped to %.2f MHz", case_name, 1000.0 / ref_period);
      while (lol !== 1'b1 && $realtime < t_mark + 10000.0)
        #100;
      check(lol === 1'b1, $sformatf("loss of lock flagged (%.2f us after the step)", us($realtime - t_mark)));
      t_held = -1.0;
      #100;
      expect_lock($realtime, "the loss of lock");
      read_reg(4'h7, value);
      check(value[5:4] == 2'd1, $sformatf("one loss counted (%0d)", value[5:4]));
      write_reg(4'h7, 8'h02);
      check(lol === 1'b0, "LOL cleared by writing one");
      // four lock windows that hold clear the count of losses
      expect_held(26000.0);
      read_reg(4'h7, value);
      check(value[5:4] == 2'd0, $sformatf("count of losses cleared once the lock held (%0d)", value[5:4]));
      check_gain();

    end else if (scenario == "n_change") begin
      expect_lock(t_start, "reset");
      expect_held(3000.0);
      // a loss of lock first (PERR forced for 24 cycles), so that the count
      // of losses stands at one when N is written
      perr_force = 1'b1;
      #(24.0 * ref_period);
      perr_force = 1'b0;
      check(lol === 1'b1, "loss of lock flagged after 24 cycles of PERR");
      t_held = -1.0;
      expect_lock($realtime, "the loss of lock");
      write_reg(4'h7, 8'h02);
      read_reg(4'h7, value);
      check(value[5:4] == 2'd1, $sformatf("one loss counted before the write of N (%0d)", value[5:4]));
      t_mark = $realtime;
      write_reg(4'h1, 8'd10);
      #(2.0 * ref_period);
      check(lock === 1'b0, "lock cleared by the write of N");
      check(rstb === 1'b0, "divider held after the write of N");
      #(2.0 * ref_period);
      check(n == 5'd10, $sformatf("N applied (%0d)", n));
      read_reg(4'h7, value);
      check(value[5:4] == 2'd0, "re-search count cleared");
      t_held = -1.0;
      expect_lock(t_mark, "the write of N");
      expect_held(4000.0);
      check_gain();

    end else if (scenario == "n_refused") begin
      expect_lock(t_start, "reset");
      write_reg(4'h1, 8'd7);
      read_reg(4'h7, value);
      check(value[3] == 1'b1, "N = 7 flagged");
      read_reg(4'h1, value);
      check(value == 8'(n_start) && n == 5'(n_start), $sformatf("N = 7 refused, N stays %0d", value));
      write_reg(4'h7, 8'h08);
      read_reg(4'h7, value);
      check(value[3] == 1'b0, "flag cleared by writing one");
      write_reg(4'h1, 8'd17);
      read_reg(4'h7, value);
      check(value[3] == 1'b1, "N = 17 flagged");
      read_reg(4'h1, value);
      check(value == 8'(n_start) && n == 5'(n_start), $sformatf("N = 17 refused, N stays %0d", value));
      expect_held(4000.0);

    end else if (scenario == "manual") begin
      expect_lock(t_start, "reset");
      expect_held(3000.0);
      t_mark = $realtime;
      write_reg(4'h2, 8'(band + 1));
      write_reg(4'h0, 8'h07);
      #(4.0 * ref_period);
      check(lock === 1'b0 && band == 6'(dut.manual_band), $sformatf("manual band %0d taken", band));
      t_held = -1.0;
      expect_lock(t_mark, "the manual band");
      expect_held(4000.0);
      check_gain();
      write_reg(4'h2, 8'(band + 10));
      write_reg(4'h0, 8'h07);
      t_mark = $realtime;
      expect_fail(8, t_mark + 20000.0);

    end else if (scenario == "perr_held") begin
      perr_force = 1'b1;
      t_mark = t_start + 150000.0;
      while (cal_fail !== 1'b1 && $realtime < t_mark)
        #200;
      check(t_lock < 0.0, "no lock declared with PERR held high");
      check(rstb_rises >= 1, $sformatf("the loop closed (%0d times)", rstb_rises));
      expect_fail(7, t_mark);

    end else if (scenario == "phase_offset") begin
      // C1 drains (lf_i_leak), so the closed loop holds the frequency exactly
      // with the detector's pulses about 1 ns wide: no lock may be declared
      while (rstb !== 1'b1 && $realtime < t_start + 60000.0)
        #100;
      check(rstb === 1'b1, $sformatf("the loop closed (%.2f us)", us($realtime - t_start)));
      #8000.0;
      measure_offset(64);
      check(offset_mean > 0.8 && offset_mean < 1.2 && offset_max - offset_min < 0.05,
            $sformatf("phase error held at %.3f ns (%.3f ... %.3f) over 64 cycles (0.8 ... 1.2 ns)",
                      offset_mean, offset_min, offset_max));
      check(offset_period > ref_period - 0.0005 && offset_period < ref_period + 0.0005,
            $sformatf("DIV's mean period %.4f ns, REF's %.4f ns (exact frequency)", offset_period, ref_period));
      // the lock wait ends without a lock, the loop opens and searches again
      t_mark = $realtime + 25000.0;
      while (dut.research == 2'd0 && $realtime < t_mark)
        #200;
      check(t_lock < 0.0, "no lock declared at exact frequency with a 1 ns phase error");
      check(dut.research == 2'd1 && rstb === 1'b0 && lock === 1'b0,
            $sformatf("the lock wait ended in a new search (%.2f us)", us($realtime - t_start)));

    end else if (scenario == "sweep") begin
      expect_lock(t_start, "reset");
      expect_held(3000.0);
      t_mark = $realtime;
      $display("logic: %s sweeping the loop's REF from -1 to +1 ns against the logic's", case_name);
      $fflush();
      while (ref_offset < 1.0) begin
        #100;
        ref_offset = ref_offset + 0.01;
      end
      $display("logic: %s lock windows: %0d at the target, %0d one count off", case_name,
               windows_on, windows_off);
      check(lock === 1'b1 && lock_drops == 0 && lol === 1'b0,
            $sformatf("lock held through the sweep (%.1f us)", us($realtime - t_mark)));

    end else begin
      $fatal(1, "logic_tb: unknown scenario %s", scenario);
    end

    check(n_while_running == 0, $sformatf("N never changed while the divider ran (%0d)", n_while_running));
    $display("logic: %s end: %0d checks, %0d failures, %.2f us simulated", case_name, checks, failures,
             us($realtime));
    $fflush();
    $finish;
  end

endmodule
