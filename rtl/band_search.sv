// Band search
module band_search #(
  parameter int FIRST_SETTLE = 50,
  parameter int BAND_SETTLE = 12,
  parameter int MAX_STEPS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic        settled,
  input  logic        manual,
  input  logic [5:0]  manual_band,
  input  logic [13:0] target,
  input  logic        step,
  input  logic        step_up,
  input  logic        count_done,
  input  logic        count_error,
  input  logic [13:0] count,
  output logic        window_start,
  output logic [5:0]  band,
  output logic        high_first,
  output logic        done,
  output logic        fail_top,
  output logic        fail_bottom,
  output logic        fail_none,
  output logic        fail_count
);

  typedef enum logic [1:0] {IDLE, TRIAL, LOWER, UPPER} phase_t;

  phase_t      phase;
  logic [5:0]  result;
  logic [2:0]  bit_index;
  logic [5:0]  timer;
  logic        waiting;
  logic [13:0] count_other;
  logic [2:0]  steps;
  logic        last_up;

  // keep the trial bit while the band is at or below the target
  logic [5:0] kept;
  assign kept = (count <= target) ? band : result;

  // distances of b and b + 1 from the target, one of them just counted
  logic [13:0] lower;
  logic [13:0] upper;
  logic [13:0] lower_distance;
  logic [13:0] upper_distance;

  assign lower = (phase == LOWER) ? count : count_other;
  assign upper = (phase == UPPER) ? count : count_other;
  assign lower_distance = (lower > target) ? lower - target : target - lower;
  assign upper_distance = (upper > target) ? upper - target : target - upper;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      result       <= '0;
      bit_index    <= '0;
      timer        <= '0;
      waiting      <= 1'b0;
      count_other  <= '0;
      steps        <= '0;
      last_up      <= 1'b0;
      band         <= 6'd32;
      high_first   <= 1'b0;
      window_start <= 1'b0;
      done         <= 1'b0;
      fail_top     <= 1'b0;
      fail_bottom  <= 1'b0;
      fail_none    <= 1'b0;
      fail_count   <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;
      fail_top     <= 1'b0;
      fail_bottom  <= 1'b0;
      fail_none    <= 1'b0;
      fail_count   <= 1'b0;

      if (start) begin
        steps   <= '0;
        waiting <= 1'b0;
        if (manual) begin
          band       <= manual_band;
          high_first <= 1'b0;
          phase <= IDLE;
          done  <= 1'b1;
        end else begin
          result    <= '0;
          bit_index <= 3'd5;
          band      <= 6'b100000;
          timer     <= settled ? 6'(BAND_SETTLE - 1) : 6'(FIRST_SETTLE - 1);
          phase     <= TRIAL;
        end

      end else if (clear) begin
        phase   <= IDLE;
        waiting <= 1'b0;

      // move one band after a calibration that missed the target
      end else if (step) begin
        if (step_up && band == 6'd63) begin
          fail_top <= 1'b1;
        end else if (!step_up && band == 6'd0) begin
          fail_bottom <= 1'b1;
        end else if (steps == 3'(MAX_STEPS) || (steps != 0 && step_up != last_up)) begin
          fail_none <= 1'b1;
        end else begin
          band       <= step_up ? band + 1'b1 : band - 1'b1;
          high_first <= step_up;
          steps      <= steps + 1'b1;
          last_up    <= step_up;
          done       <= 1'b1;
        end

      end else if (phase != IDLE) begin
        if (!waiting) begin
          if (timer == 0) begin
            window_start <= 1'b1;
            waiting      <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end
        end else if (count_done) begin
          waiting <= 1'b0;
          timer   <= 6'(BAND_SETTLE - 1);
          if (count_error) begin
            fail_count <= 1'b1;
            phase      <= IDLE;
          end else begin
            case (phase)
              // Search the bits from the top. The last trial has counted
              // one of b and b + 1 already.
              TRIAL: if (bit_index != 0) begin
                result    <= kept;
                band      <= kept | (6'd1 << (bit_index - 1'b1));
                bit_index <= bit_index - 1'b1;
              end else if (count > target) begin
                count_other <= count;
                band        <= result;
                phase       <= LOWER;
              end else if (band == 6'd63) begin
                high_first <= (count < target);
                done       <= 1'b1;
                phase      <= IDLE;
              end else begin
                count_other <= count;
                band        <= band + 1'b1;
                phase       <= UPPER;
              end

              // keep the nearer and note on which side of the target it sits
              LOWER, UPPER: begin
                if (lower_distance <= upper_distance) begin
                  band       <= (phase == UPPER) ? band - 1'b1 : band;
                  high_first <= (lower < target);
                end else begin
                  band       <= (phase == LOWER) ? band + 1'b1 : band;
                  high_first <= (upper < target);
                end
                done  <= 1'b1;
                phase <= IDLE;
              end

              default: phase <= IDLE;
            endcase
          end
        end
      end
    end
  end

endmodule
