// Calibration count window
module count_window #(
  parameter int LONG = 256,
  parameter int SHORT = 16,
  parameter int READ_WAIT = 4,
  parameter int READ_TRIES = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        short_start,
  input  logic        long_start,
  input  logic [13:0] cal,
  output logic        calen,
  output logic        calclr,
  output logic        done,
  output logic        error,
  output logic [13:0] count
);

  typedef enum logic [2:0] {IDLE, CLEAR, GAP, RUN, WAIT, READ} state_t;

  state_t      state;
  logic [8:0]  timer;
  logic [3:0]  tries;
  logic        calen_core;
  logic        calclr_core;

  // The count comes from the ring's clock domain. Sample it through two
  // stages only after the gate has closed, and take it once both agree,
  // which they do only when it has stopped.
  logic [13:0] cal_meta;
  logic        steady;
  logic        sampling;

  assign sampling = (state == WAIT) || (state == READ);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_meta <= '0;
      count    <= '0;
    end else if (sampling) begin
      cal_meta <= cal;
      count    <= cal_meta;
    end
  end

  assign steady = (cal_meta == count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      tries       <= '0;
      calen_core  <= 1'b0;
      calclr_core <= 1'b0;
      done        <= 1'b0;
      error       <= 1'b0;
    end else begin
      done  <= 1'b0;
      error <= 1'b0;
      if (clear) begin
        state       <= IDLE;
        calen_core  <= 1'b0;
        calclr_core <= 1'b0;
      end else begin
        case (state)
          IDLE: if (short_start || long_start) begin
            calclr_core <= 1'b1;
            timer       <= long_start ? 9'(LONG - 1) : 9'(SHORT - 1);
            state       <= CLEAR;
          end

          // one idle cycle between the clear and the gate
          CLEAR: begin
            calclr_core <= 1'b0;
            state       <= GAP;
          end

          GAP: begin
            calen_core <= 1'b1;
            state      <= RUN;
          end

          // gate open for exactly LONG or SHORT reference cycles
          RUN: if (timer == 0) begin
            calen_core <= 1'b0;
            timer      <= 9'(READ_WAIT - 1);
            state      <= WAIT;
          end else begin
            timer <= timer - 1'b1;
          end

          // Wait for the divider's retimed gate, its ripple and the
          // synchroniser before the first look.
          WAIT: if (timer == 0) begin
            tries <= '0;
            state <= READ;
          end else begin
            timer <= timer - 1'b1;
          end

          READ: if (steady) begin
            done  <= 1'b1;
            state <= IDLE;
          end else if (tries == 4'(READ_TRIES - 1)) begin
            error <= 1'b1;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            tries <= tries + 1'b1;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // Launch the gate and the clear on REF's falling edge. The divider retimes
  // them to its own clock, and the window spans whole REF periods between
  // falling edges. This is a half-cycle path.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      calen  <= 1'b0;
      calclr <= 1'b0;
    end else begin
      calen  <= calen_core;
      calclr <= calclr_core;
    end
  end

endmodule
