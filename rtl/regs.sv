// Register block
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic        enable,
  output logic        manual,
  output logic        recal,
  output logic        n_accept,
  output logic [4:0]  n_value,
  output logic [5:0]  manual_band,
  output logic [13:0] t_value,
  output logic [7:0]  margin,
  output logic [7:0]  settle,
  output logic        lol,
  input  logic        lock,
  input  logic        lol_event,
  input  logic        cal_fail,
  input  logic [1:0]  research,
  input  logic [3:0]  state,
  input  logic [3:0]  cause,
  input  logic [5:0]  band,
  input  logic [6:0]  trim,
  input  logic [13:0] dc
);

  localparam logic [3:0] CTRL     = 4'h0;
  localparam logic [3:0] NDIV     = 4'h1;
  localparam logic [3:0] BANDSET  = 4'h2;
  localparam logic [3:0] TLOW     = 4'h3;
  localparam logic [3:0] THIGH    = 4'h4;
  localparam logic [3:0] MARGIN   = 4'h5;
  localparam logic [3:0] SETTLE   = 4'h6;
  localparam logic [3:0] STATUS   = 4'h7;
  localparam logic [3:0] STATE    = 4'h8;
  localparam logic [3:0] BANDNOW  = 4'h9;
  localparam logic [3:0] TRIMNOW  = 4'hA;
  localparam logic [3:0] DCLOW    = 4'hB;
  localparam logic [3:0] DCHIGH   = 4'hC;

  // T = 1958 gives TRIM 51 at 300 MHz/V and N = 16 with taps 0 and 7
  localparam logic [13:0] T_RESET = 14'd1958;

  logic n_refused;
  logic n_legal;

  assign n_legal = (wdata >= 8'd8) && (wdata <= 8'd16);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      manual      <= 1'b0;
      recal       <= 1'b0;
      n_accept    <= 1'b0;
      n_value     <= 5'd16;
      manual_band <= 6'd32;
      t_value     <= T_RESET;
      margin      <= 8'd14;
      settle      <= 8'd100;
      lol         <= 1'b0;
      n_refused   <= 1'b0;
    end else begin
      recal    <= 1'b0;
      n_accept <= 1'b0;

      if (we) begin
        case (addr)
          CTRL: begin
            enable <= wdata[0];
            manual <= wdata[1];
            recal  <= wdata[2];
          end

          // refuse N outside 8...16 and keep the old one
          NDIV: if (n_legal) begin
            n_value  <= wdata[4:0];
            n_accept <= 1'b1;
          end else begin
            n_refused <= 1'b1;
          end

          BANDSET: manual_band <= wdata[5:0];
          TLOW:    t_value[7:0] <= wdata;
          THIGH:   t_value[13:8] <= wdata[5:0];
          MARGIN:  margin <= wdata;
          SETTLE:  settle <= wdata;

          // sticky flags clear on a written one
          STATUS: begin
            if (wdata[1]) lol <= 1'b0;
            if (wdata[3]) n_refused <= 1'b0;
          end

          default: ;
        endcase
      end

      if (lol_event)
        lol <= 1'b1;
    end
  end

  always_comb begin
    case (addr)
      CTRL:    rdata = {5'b0, 1'b0, manual, enable};
      NDIV:    rdata = {3'b0, n_value};
      BANDSET: rdata = {2'b0, manual_band};
      TLOW:    rdata = t_value[7:0];
      THIGH:   rdata = {2'b0, t_value[13:8]};
      MARGIN:  rdata = margin;
      SETTLE:  rdata = settle;
      STATUS:  rdata = {2'b0, research, n_refused, cal_fail, lol, lock};
      STATE:   rdata = {cause, state};
      BANDNOW: rdata = {2'b0, band};
      TRIMNOW: rdata = {1'b0, trim};
      DCLOW:   rdata = dc[7:0];
      DCHIGH:  rdata = {2'b0, dc[13:8]};
      default: rdata = 8'h00;
    endcase
  end

endmodule
