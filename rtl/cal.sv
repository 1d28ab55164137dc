// Gain calibration: counts and trim
module cal #(
  parameter int TAP_SETTLE = 50,
  parameter int DC_MIN = 64,
  parameter int DC_MAX = 2047,
  parameter logic [2:0] PRE_LOW = 3'd0,
  parameter logic [2:0] PRE_HIGH = 3'd7
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        abort,
  input  logic        start,
  input  logic        high_first,
  input  logic        manual,
  input  logic [4:0]  n,
  input  logic [13:0] target,
  input  logic [11:0] margin,
  input  logic [13:0] t_value,
  input  logic [13:0] cal,
  input  logic        short_start,
  input  logic        long_start,
  output logic        calen,
  output logic        calclr,
  output logic        count_done,
  output logic        count_error,
  output logic [13:0] count,
  output logic [2:0]  pre_cal,
  output logic        done,
  output logic        too_slow,
  output logic        too_fast,
  output logic        dc_low,
  output logic        dc_high,
  output logic        read_error,
  output logic [13:0] dc,
  output logic [6:0]  trim,
  output logic [2:0]  tap
);

  typedef enum logic [2:0] {
    IDLE, SETTLE_FIRST, COUNT_FIRST, SETTLE_SECOND, COUNT_SECOND, CHECK, FIND_TRIM, FIND_TAP
  } state_t;

  state_t      state;
  logic [5:0]  timer;
  logic        own_start;
  logic        first_high;
  logic [13:0] count_low;
  logic [13:0] count_high;

  count_window window (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (clear || abort),
    .short_start (short_start),
    .long_start  (long_start || own_start),
    .cal         (cal),
    .calen       (calen),
    .calclr      (calclr),
    .done        (count_done),
    .error       (count_error),
    .count       (count)
  );

  assign dc = count_high - count_low;

  // keep a margin to both ends of VI's range, none in manual
  function automatic logic too_slow_at(input logic [13:0] high);
    if (manual)
      too_slow_at = (high <= target);
    else
      too_slow_at = ({1'b0, high} < {1'b0, target} + {3'b0, margin});
  endfunction

  function automatic logic too_fast_at(input logic [13:0] low);
    if (manual)
      too_fast_at = (low >= target);
    else
      too_fast_at = ({1'b0, low} + {3'b0, margin} > {1'b0, target});
  endfunction

  // Find TRIM = T N / dc and the tap 7 (target - c_low) / dc, both rounded,
  // one bit a cycle: keep a trial bit while trial times dc stays within the
  // numerator.
  logic [6:0]  quotient;
  logic [2:0]  bit_index;
  logic [6:0]  trial;
  logic [20:0] product;
  logic [20:0] numerator;
  logic [13:0] lock_offset;
  logic [6:0]  next_quotient;

  assign trial         = quotient | (7'd1 << bit_index);
  assign product       = {14'b0, trial} * {7'b0, dc};
  assign lock_offset   = target - count_low;
  assign numerator     = ((state == FIND_TRIM) ? {2'b0, t_value} * {16'b0, n}
                                               : ({7'b0, lock_offset} << 3) - {7'b0, lock_offset})
                       + {8'b0, dc[13:1]};
  assign next_quotient = (product <= numerator) ? trial : quotient;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      own_start  <= 1'b0;
      first_high <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
      quotient   <= '0;
      bit_index  <= '0;
      pre_cal    <= PRE_LOW;
      done       <= 1'b0;
      too_slow   <= 1'b0;
      too_fast   <= 1'b0;
      dc_low     <= 1'b0;
      dc_high    <= 1'b0;
      read_error <= 1'b0;
      trim       <= 7'd16;
      tap        <= 3'd3;
    end else begin
      own_start <= 1'b0;
      done      <= 1'b0;
      if (start) begin
        first_high <= high_first;
        pre_cal    <= high_first ? PRE_HIGH : PRE_LOW;
        timer      <= 6'(TAP_SETTLE - 1);
        too_slow   <= 1'b0;
        too_fast   <= 1'b0;
        dc_low     <= 1'b0;
        dc_high    <= 1'b0;
        read_error <= 1'b0;
        state      <= SETTLE_FIRST;
      end else if (clear) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: ;

          // Count first at the end of VI's range where the band is more
          // likely to miss the target. A miss there needs no second count.
          SETTLE_FIRST: if (timer == 0) begin
            own_start <= 1'b1;
            state     <= COUNT_FIRST;
          end else begin
            timer <= timer - 1'b1;
          end

          COUNT_FIRST: if (count_done) begin
            if (count_error) begin
              read_error <= 1'b1;
              done       <= 1'b1;
              state      <= IDLE;
            end else begin
              if (first_high)
                count_high <= count;
              else
                count_low <= count;
              if (first_high ? too_slow_at(count) : too_fast_at(count)) begin
                too_slow <= first_high;
                too_fast <= !first_high;
                done     <= 1'b1;
                state    <= IDLE;
              end else begin
                pre_cal <= first_high ? PRE_LOW : PRE_HIGH;
                timer   <= 6'(TAP_SETTLE - 1);
                state   <= SETTLE_SECOND;
              end
            end
          end

          // then at the other end
          SETTLE_SECOND: if (timer == 0) begin
            own_start <= 1'b1;
            state     <= COUNT_SECOND;
          end else begin
            timer <= timer - 1'b1;
          end

          COUNT_SECOND: if (count_done) begin
            if (count_error) begin
              read_error <= 1'b1;
              done       <= 1'b1;
              state      <= IDLE;
            end else begin
              if (first_high)
                count_low <= count;
              else
                count_high <= count;
              state <= CHECK;
            end
          end

          // check the difference, then the band
          CHECK: begin
            if (count_high <= count_low || dc < 14'(DC_MIN)) begin
              dc_low <= 1'b1;
              done   <= 1'b1;
              state  <= IDLE;
            end else if (dc > 14'(DC_MAX)) begin
              dc_high <= 1'b1;
              done    <= 1'b1;
              state   <= IDLE;
            end else if (too_fast_at(count_low) || too_slow_at(count_high)) begin
              too_fast <= too_fast_at(count_low);
              too_slow <= too_slow_at(count_high);
              done     <= 1'b1;
              state    <= IDLE;
            end else begin
              quotient  <= '0;
              bit_index <= 3'd6;
              state     <= FIND_TRIM;
            end
          end

          // clamp TRIM to the pump's range
          FIND_TRIM: if (bit_index == 0) begin
            trim      <= (next_quotient < 7'd16) ? 7'd16 : next_quotient;
            quotient  <= '0;
            bit_index <= 3'd2;
            state     <= FIND_TAP;
          end else begin
            quotient  <= next_quotient;
            bit_index <= bit_index - 1'b1;
          end

          // preset tap nearest the lock point
          FIND_TAP: if (bit_index == 0) begin
            tap   <= next_quotient[2:0];
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            quotient  <= next_quotient;
            bit_index <= bit_index - 1'b1;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
