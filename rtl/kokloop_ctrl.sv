// kokloop loop controller
module kokloop_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic [13:0] cal,
  input  logic        perr,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic [5:0]  band,
  output logic [6:0]  trim,
  output logic [4:0]  n,
  output logic        preset,
  output logic [2:0]  pre,
  output logic        pump_en,
  output logic        rstb,
  output logic        calen,
  output logic        calclr,
  output logic        bias_pd,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  // assert reset at once, release it on REF
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // registers
  logic        enable;
  logic        manual;
  logic        recal;
  logic        n_accept;
  logic [4:0]  n_value;
  logic [5:0]  manual_band;
  logic [13:0] t_value;
  logic [7:0]  margin;
  logic [7:0]  settle;
  logic        lost_lock;
  logic [1:0]  research;
  logic [3:0]  state_code;
  logic [3:0]  cause;
  logic [13:0] dc;

  // Reset the registers from rst_n itself, so that a write on the first REF
  // edge after reset is kept. Their release needs no synchroniser because
  // every flop holds its reset value until written.
  regs registers (
    .clk         (clk),
    .rst_n       (rst_n),
    .addr        (addr),
    .wdata       (wdata),
    .we          (we),
    .rdata       (rdata),
    .enable      (enable),
    .manual      (manual),
    .recal       (recal),
    .n_accept    (n_accept),
    .n_value     (n_value),
    .manual_band (manual_band),
    .t_value     (t_value),
    .margin      (margin),
    .settle      (settle),
    .lol         (lol),
    .lock        (lock),
    .lol_event   (lost_lock),
    .cal_fail    (cal_fail),
    .research    (research),
    .state       (state_code),
    .cause       (cause),
    .band        (band),
    .trim        (trim),
    .dc          (dc)
  );

  // ring/2 counts at f = N fref over 16 and 256 REF cycles
  logic [13:0] target_short;
  logic [13:0] target_long;
  logic [11:0] margin_count;
  logic [12:0] margin_product;

  assign target_short   = {6'b0, n, 3'b0};
  assign target_long    = {2'b0, n, 7'b0};
  assign margin_product = {8'b0, n} * {5'b0, margin};
  assign margin_count   = margin_product[12:1];

  // sequencer
  logic       clear;
  logic       search_start;
  logic       search_settled;
  logic       step;
  logic       step_up;
  logic       search_done;
  logic       high_first;
  logic       fail_top;
  logic       fail_bottom;
  logic       fail_none;
  logic       fail_count;
  logic       cal_start;
  logic       cal_done;
  logic       too_slow;
  logic       too_fast;
  logic       dc_low;
  logic       dc_high;
  logic       read_error;
  logic [2:0] pre_cal;
  logic [2:0] tap;
  logic       loop_active;
  logic       loop_locked;
  logic       lock_event;
  logic       lol_event;
  logic       timeout_event;
  logic       hold_event;
  logic       window_abort;

  seq sequencer (
    .clk            (clk),
    .rst_n          (reset_n),
    .enable         (enable),
    .restart        (recal || n_accept),
    .manual         (manual),
    .n_value        (n_value),
    .settle         (settle),
    .clear          (clear),
    .search_start   (search_start),
    .search_settled (search_settled),
    .step           (step),
    .step_up        (step_up),
    .search_done    (search_done),
    .fail_top       (fail_top),
    .fail_bottom    (fail_bottom),
    .fail_none      (fail_none),
    .fail_count     (fail_count),
    .cal_start      (cal_start),
    .cal_done       (cal_done),
    .too_slow       (too_slow),
    .too_fast       (too_fast),
    .dc_low         (dc_low),
    .dc_high        (dc_high),
    .read_error     (read_error),
    .pre_cal        (pre_cal),
    .tap            (tap),
    .loop_active    (loop_active),
    .loop_locked    (loop_locked),
    .lock_event     (lock_event),
    .lol_event      (lol_event),
    .timeout_event  (timeout_event),
    .hold_event     (hold_event),
    .bias_pd        (bias_pd),
    .preset         (preset),
    .pre            (pre),
    .pump_en        (pump_en),
    .rstb           (rstb),
    .n              (n),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .lost_lock      (lost_lock),
    .research       (research),
    .state_code     (state_code),
    .cause          (cause)
  );

  // shared count windows
  logic        short_start;
  logic        long_start;
  logic        count_done;
  logic        count_error;
  logic [13:0] count;

  band_search search (
    .clk          (clk),
    .rst_n        (reset_n),
    .clear        (clear),
    .start        (search_start),
    .settled      (search_settled),
    .manual       (manual),
    .manual_band  (manual_band),
    .target       (target_short),
    .step         (step),
    .step_up      (step_up),
    .count_done   (count_done),
    .count_error  (count_error),
    .count        (count),
    .window_start (short_start),
    .band         (band),
    .high_first   (high_first),
    .done         (search_done),
    .fail_top     (fail_top),
    .fail_bottom  (fail_bottom),
    .fail_none    (fail_none),
    .fail_count   (fail_count)
  );

  cal calibration (
    .clk         (clk),
    .rst_n       (reset_n),
    .clear       (clear),
    .abort       (window_abort),
    .start       (cal_start),
    .high_first  (high_first),
    .manual      (manual),
    .n           (n),
    .target      (target_long),
    .margin      (margin_count),
    .t_value     (t_value),
    .cal         (cal),
    .short_start (short_start),
    .long_start  (long_start),
    .calen       (calen),
    .calclr      (calclr),
    .count_done  (count_done),
    .count_error (count_error),
    .count       (count),
    .pre_cal     (pre_cal),
    .done        (cal_done),
    .too_slow    (too_slow),
    .too_fast    (too_fast),
    .dc_low      (dc_low),
    .dc_high     (dc_high),
    .read_error  (read_error),
    .dc          (dc),
    .trim        (trim),
    .tap         (tap)
  );

  lock_det detector (
    .clk           (clk),
    .rst_n         (reset_n),
    .active        (loop_active),
    .locked        (loop_locked),
    .perr          (perr),
    .div_clk       (div_clk),
    .target        (target_long),
    .count_done    (count_done),
    .count_error   (count_error),
    .count         (count),
    .window_start  (long_start),
    .window_abort  (window_abort),
    .lock_event    (lock_event),
    .lol_event     (lol_event),
    .timeout_event (timeout_event),
    .hold_event    (hold_event)
  );

endmodule
