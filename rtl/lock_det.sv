// Lock detector
module lock_det #(
  parameter int CLEAN_CYCLES = 64,
  parameter int PERSIST_CYCLES = 16,
  parameter int ACQUIRE_CYCLES = 1024,
  parameter int HOLD_WINDOWS = 4,
  parameter int DIV_QUIET = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        locked,
  input  logic        perr,
  input  logic        div_clk,
  input  logic [13:0] target,
  input  logic        count_done,
  input  logic        count_error,
  input  logic [13:0] count,
  output logic        window_start,
  output logic        window_abort,
  output logic        lock_event,
  output logic        lol_event,
  output logic        timeout_event,
  output logic        hold_event
);

  // synchronise PERR, which the detector launches near REF's rising edge
  logic perr_sync;

  sync2 #(.WIDTH(1)) perr_sync2 (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (perr),
    .q     (perr_sync)
  );

  // Count DIV edges in Gray code in DIV's own domain. A toggle flop would
  // alias in lock, where DIV keeps a fixed phase to REF, and two samples of
  // it two REF cycles apart could be equal.
  logic [1:0] div_gray;
  logic [1:0] div_sync;
  logic [1:0] div_last;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      div_gray <= 2'b00;
    else
      div_gray <= {div_gray[0], ~div_gray[1]};
  end

  sync2 #(.WIDTH(2)) div_sync2 (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (div_gray),
    .q     (div_sync)
  );

  // cycle counters
  logic [6:0] clean;
  logic [4:0] persist;
  logic [3:0] quiet;
  logic       perr_clean;
  logic       perr_persists;
  logic       div_dead;

  assign perr_clean    = (clean == 7'(CLEAN_CYCLES));
  assign perr_persists = (persist == 5'(PERSIST_CYCLES));
  assign div_dead      = (quiet == 4'(DIV_QUIET));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_last <= 2'b00;
      clean    <= '0;
      persist  <= '0;
      quiet    <= '0;
    end else begin
      div_last <= div_sync;

      if (!active || perr_sync)
        clean <= '0;
      else if (!perr_clean)
        clean <= clean + 1'b1;

      if (!active || !perr_sync)
        persist <= '0;
      else if (!perr_persists)
        persist <= persist + 1'b1;

      if (!active || div_sync != div_last)
        quiet <= '0;
      else if (!div_dead)
        quiet <= quiet + 1'b1;
    end
  end

  // frequency within one count of the target
  logic on_target;
  assign on_target = ({1'b0, count} + 15'd1 >= {1'b0, target}) && (count <= target + 14'd1);

  // back-to-back windows while the loop is closed
  logic       running;
  logic [9:0] waited;
  logic [2:0] good;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running       <= 1'b0;
      waited        <= '0;
      good          <= '0;
      window_start  <= 1'b0;
      window_abort  <= 1'b0;
      lock_event    <= 1'b0;
      lol_event     <= 1'b0;
      timeout_event <= 1'b0;
      hold_event    <= 1'b0;
    end else begin
      window_start  <= 1'b0;
      window_abort  <= 1'b0;
      lock_event    <= 1'b0;
      lol_event     <= 1'b0;
      timeout_event <= 1'b0;
      hold_event    <= 1'b0;

      if (!active) begin
        running <= 1'b0;
        waited  <= '0;
        good    <= '0;
      end else begin
        if (running) begin
          if (count_done) begin
            running <= 1'b0;
            if (locked) begin
              if (count_error || !on_target)
                lol_event <= 1'b1;
              else if (good != 3'(HOLD_WINDOWS)) begin
                good <= good + 1'b1;
                if (good == 3'(HOLD_WINDOWS - 1))
                  hold_event <= 1'b1;
              end
            end else if (count_error) begin
              timeout_event <= 1'b1;
            end else if (on_target && perr_clean) begin
              lock_event <= 1'b1;
            end

          // Restart the window at each PERR while acquiring. A window that
          // spans the pull-in counts its slipped cycles and cannot pass.
          end else if (!locked && perr_sync) begin
            window_abort <= 1'b1;
            running      <= 1'b0;
          end
        end else if (!window_abort && (locked || !perr_sync)) begin
          window_start <= 1'b1;
          running      <= 1'b1;
        end

        // give up on a lock that does not come
        if (!locked) begin
          if (waited == 10'(ACQUIRE_CYCLES - 1))
            timeout_event <= 1'b1;
          else
            waited <= waited + 1'b1;
        end

        if (locked && (perr_persists || div_dead))
          lol_event <= 1'b1;
        if (!locked && div_dead)
          timeout_event <= 1'b1;
      end
    end
  end

endmodule
