// Start-up sequencer
module seq #(
  parameter int BIAS_CYCLES = 100,
  parameter int TAP_SETTLE = 50,
  parameter logic [2:0] PRE_MID = 3'd3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       manual,
  input  logic [4:0] n_value,
  input  logic [7:0] settle,
  output logic       clear,
  output logic       search_start,
  output logic       search_settled,
  output logic       step,
  output logic       step_up,
  input  logic       search_done,
  input  logic       fail_top,
  input  logic       fail_bottom,
  input  logic       fail_none,
  input  logic       fail_count,
  output logic       cal_start,
  input  logic       cal_done,
  input  logic       too_slow,
  input  logic       too_fast,
  input  logic       dc_low,
  input  logic       dc_high,
  input  logic       read_error,
  input  logic [2:0] pre_cal,
  input  logic [2:0] tap,
  output logic       loop_active,
  output logic       loop_locked,
  input  logic       lock_event,
  input  logic       lol_event,
  input  logic       timeout_event,
  input  logic       hold_event,
  output logic       bias_pd,
  output logic       preset,
  output logic [2:0] pre,
  output logic       pump_en,
  output logic       rstb,
  output logic [4:0] n,
  output logic       lock,
  output logic       cal_fail,
  output logic       lost_lock,
  output logic [1:0] research,
  output logic [3:0] state_code,
  output logic [3:0] cause
);

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    BIAS    = 4'd1,
    SEARCH  = 4'd2,
    CAL     = 4'd3,
    PRESET  = 4'd4,
    PUMPS   = 4'd5,
    ACQUIRE = 4'd6,
    LOCKED  = 4'd7,
    FAIL    = 4'd8
  } state_t;

  localparam logic [3:0] CAUSE_TOP      = 4'd1;
  localparam logic [3:0] CAUSE_BOTTOM   = 4'd2;
  localparam logic [3:0] CAUSE_NO_BAND  = 4'd3;
  localparam logic [3:0] CAUSE_DC_LOW   = 4'd4;
  localparam logic [3:0] CAUSE_DC_HIGH  = 4'd5;
  localparam logic [3:0] CAUSE_COUNT    = 4'd6;
  localparam logic [3:0] CAUSE_RESEARCH = 4'd7;
  localparam logic [3:0] CAUSE_MANUAL   = 4'd8;

  state_t     state;
  logic [7:0] timer;
  logic       stepping;
  logic       preset_core;
  logic       rstb_core;

  assign state_code  = state;
  assign loop_active = (state == ACQUIRE) || (state == LOCKED);
  assign loop_locked = (state == LOCKED);

  // a lock lost, or a lock wait that timed out
  logic lost;
  assign lost = (state == ACQUIRE && timeout_event) || (state == LOCKED && lol_event);

  logic begin_search;
  assign begin_search = (state == BIAS && timer == 8'(BIAS_CYCLES - 1))
                     || (restart && state >= SEARCH)
                     || (lost && research != 2'd2);

  // failures met in band search or calibration
  logic       fail_now;
  logic [3:0] fail_cause;

  always_comb begin
    fail_now   = 1'b0;
    fail_cause = 4'd0;
    if (state == SEARCH || (state == CAL && stepping)) begin
      fail_now = fail_top || fail_bottom || fail_none || fail_count;
      if (fail_top)         fail_cause = CAUSE_TOP;
      else if (fail_bottom) fail_cause = CAUSE_BOTTOM;
      else if (fail_none)   fail_cause = CAUSE_NO_BAND;
      else                  fail_cause = CAUSE_COUNT;
    end else if (state == CAL && cal_done) begin
      fail_now = 1'b1;
      if (read_error)                  fail_cause = CAUSE_COUNT;
      else if (dc_low)                 fail_cause = CAUSE_DC_LOW;
      else if (dc_high)                fail_cause = CAUSE_DC_HIGH;
      else if (too_slow && too_fast)   fail_cause = CAUSE_NO_BAND;
      else if (too_slow || too_fast)   begin
        fail_now   = manual;
        fail_cause = CAUSE_MANUAL;
      end else                         fail_now = 1'b0;
    end else if (lost && research == 2'd2) begin
      fail_now   = 1'b1;
      fail_cause = CAUSE_RESEARCH;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      stepping       <= 1'b0;
      clear          <= 1'b0;
      search_start   <= 1'b0;
      search_settled <= 1'b0;
      step           <= 1'b0;
      step_up        <= 1'b0;
      cal_start      <= 1'b0;
      bias_pd        <= 1'b1;
      preset_core    <= 1'b1;
      rstb_core      <= 1'b0;
      pump_en        <= 1'b0;
      lock           <= 1'b0;
      cal_fail       <= 1'b0;
      lost_lock      <= 1'b0;
      research       <= '0;
      cause          <= '0;
    end else begin
      clear        <= 1'b0;
      search_start <= 1'b0;
      step         <= 1'b0;
      cal_start    <= 1'b0;
      lost_lock    <= lost && state == LOCKED;

      if (!enable) begin
        // power down with the loop open and VI held
        clear       <= (state != IDLE);
        state       <= IDLE;
        timer       <= '0;
        bias_pd     <= 1'b1;
        preset_core <= 1'b1;
        rstb_core   <= 1'b0;
        pump_en     <= 1'b0;
        lock        <= 1'b0;
        cal_fail    <= 1'b0;
        research    <= '0;
        cause       <= '0;

      end else if (begin_search) begin
        // open the loop, preset VI mid-range and search
        state          <= SEARCH;
        clear          <= 1'b1;
        search_start   <= 1'b1;
        search_settled <= (state == BIAS);
        stepping       <= 1'b0;
        preset_core    <= 1'b1;
        rstb_core      <= 1'b0;
        pump_en        <= 1'b0;
        lock           <= 1'b0;
        cal_fail       <= 1'b0;
        cause          <= '0;
        if (restart)
          research <= '0;
        else if (lost)
          research <= research + 1'b1;

      end else if (fail_now) begin
        // leave the pumps off, VI preset mid-range and the divider held
        state       <= FAIL;
        clear       <= 1'b1;
        stepping    <= 1'b0;
        preset_core <= 1'b1;
        rstb_core   <= 1'b0;
        pump_en     <= 1'b0;
        lock        <= 1'b0;
        cal_fail    <= 1'b1;
        cause       <= fail_cause;

      end else begin
        case (state)
          IDLE: begin
            state   <= BIAS;
            timer   <= '0;
            bias_pd <= 1'b0;
          end

          BIAS: timer <= timer + 1'b1;

          SEARCH: if (search_done) begin
            cal_start <= 1'b1;
            state     <= CAL;
          end

          // calibrate, moving one band at a time until the target fits
          CAL: if (stepping) begin
            if (search_done) begin
              stepping  <= 1'b0;
              cal_start <= 1'b1;
            end
          end else if (cal_done) begin
            if (too_slow || too_fast) begin
              step     <= 1'b1;
              step_up  <= too_slow;
              stepping <= 1'b1;
            end else begin
              timer <= '0;
              state <= PRESET;
            end
          end

          // preset VI to the tap nearest the lock point
          PRESET: if (timer == 8'(TAP_SETTLE - 1)) begin
            timer   <= 8'd1;
            pump_en <= 1'b1;
            state   <= PUMPS;
          end else begin
            timer <= timer + 1'b1;
          end

          // let the pumps settle while the preset still holds VI
          PUMPS: if (timer >= settle) begin
            rstb_core   <= 1'b1;
            preset_core <= 1'b0;
            state       <= ACQUIRE;
          end else begin
            timer <= timer + 1'b1;
          end

          ACQUIRE: if (lock_event) begin
            lock  <= 1'b1;
            state <= LOCKED;
          end

          LOCKED: if (hold_event)
            research <= '0;

          default: ;
        endcase
      end
    end
  end

  // VI preset tap
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      pre <= PRE_MID;
    else begin
      case (state)
        CAL:                              pre <= pre_cal;
        PRESET, PUMPS, ACQUIRE, LOCKED:   pre <= tap;
        default:                          pre <= PRE_MID;
      endcase
    end
  end

  // Release PRESET and RSTB together on REF's falling edge, so that the
  // divider's first edge lands near the next REF rising edge. This is a
  // half-cycle path.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset <= 1'b1;
      rstb   <= 1'b0;
    end else begin
      preset <= preset_core;
      rstb   <= rstb_core;
    end
  end

  // take a new N only while the divider is held
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      n <= 5'd16;
    else if (!rstb_core && !rstb)
      n <= n_value;
  end

endmodule
