// Register port of the lane logic.
module tx_regs #(
  parameter logic [5:0] TRIM_RESET    = 6'd32,
  parameter logic [3:0] TAP_RESET     = 4'd9,
  parameter logic [7:0] CM_WAIT_RESET = 8'd32
) (
  input  logic       clk,              // clk500
  input  logic       rst_n,
  input  logic [4:0] addr,
  input  logic [7:0] wdata,
  input  logic       wen,
  output logic [7:0] rdata,            // valid the cycle after addr
  output logic       start,
  output logic [1:0] source,           // 0 PRBS7, 1 pattern, 2 data input, 3 PRBS7
  output logic       chk_clear,
  output logic       tap_write,
  output logic [7:0] tap_wdata,
  output logic [3:0] bias,
  output logic [5:0] trim_default,
  output logic [3:0] tap_default,
  output logic [7:0] settle_count,
  output logic [7:0] decide_count,
  output logic [7:0] tap_settle_count,
  output logic [7:0] cal_limit,
  output logic [7:0] fe_limit,
  output logic [7:0] cm_wait,
  output logic [7:0] pattern,
  input  logic       cal_done,
  input  logic       cal_timeout,
  input  logic       seq_done,
  input  logic       seq_timeout,
  input  logic       busy,
  input  logic       chk_locked,
  input  logic [5:0] trim,
  input  logic [3:0] tap_code,
  input  logic [7:0] chk_errors,
  input  logic [5:0] code_a,
  input  logic [5:0] code_b
);

  // ADDRESSES
  localparam logic [4:0] CONTROL      = 5'h00;
  localparam logic [4:0] STATUS       = 5'h01;
  localparam logic [4:0] TRIM         = 5'h02;
  localparam logic [4:0] TAP          = 5'h03;
  localparam logic [4:0] BIAS         = 5'h04;
  localparam logic [4:0] TRIM_DEFAULT = 5'h05;
  localparam logic [4:0] TAP_DEFAULT  = 5'h06;
  localparam logic [4:0] SETTLE       = 5'h07;
  localparam logic [4:0] DECIDE       = 5'h08;
  localparam logic [4:0] TAP_SETTLE   = 5'h09;
  localparam logic [4:0] CAL_LIMIT    = 5'h0A;
  localparam logic [4:0] FE_LIMIT     = 5'h0B;
  localparam logic [4:0] ERRORS       = 5'h0C;
  localparam logic [4:0] CODE_A       = 5'h0D;
  localparam logic [4:0] CODE_B       = 5'h0E;
  localparam logic [4:0] PATTERN      = 5'h0F;
  localparam logic [4:0] CM_WAIT      = 5'h10;

  function automatic logic [3:0] clamp_tap(input logic [7:0] value);
    clamp_tap = (value > 8'd12) ? 4'd12 : value[3:0];
  endfunction

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start            <= 1'b0;
      source           <= 2'd0;
      chk_clear        <= 1'b0;
      tap_write        <= 1'b0;
      tap_wdata        <= 8'd0;
      bias             <= 4'd8;
      trim_default     <= TRIM_RESET;
      tap_default      <= TAP_RESET;
      settle_count     <= 8'd8;
      decide_count     <= 8'd1;
      tap_settle_count <= 8'd16;
      cal_limit        <= 8'd32;
      fe_limit         <= 8'd64;
      cm_wait          <= CM_WAIT_RESET;
      pattern          <= 8'h55;
    end else begin
      start     <= wen && addr == CONTROL && wdata[0];
      chk_clear <= wen && addr == CONTROL && wdata[2];
      tap_write <= wen && addr == TAP;
      if (wen) begin
        case (addr)
          CONTROL:      source           <= wdata[4:3];
          TAP:          tap_wdata        <= wdata;
          BIAS:         bias             <= wdata[3:0];
          TRIM_DEFAULT: trim_default     <= wdata[5:0];
          TAP_DEFAULT:  tap_default      <= clamp_tap(wdata);
          SETTLE:       settle_count     <= wdata;
          DECIDE:       decide_count     <= wdata;
          TAP_SETTLE:   tap_settle_count <= wdata;
          CAL_LIMIT:    cal_limit        <= wdata;
          FE_LIMIT:     fe_limit         <= wdata;
          PATTERN:      pattern          <= wdata;
          CM_WAIT:      cm_wait          <= wdata;
          default: ;
        endcase
      end
    end
  end

  // READS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 8'd0;
    end else begin
      case (addr)
        CONTROL:      rdata <= {3'd0, source, 3'd0};
        STATUS:       rdata <= {2'd0, chk_locked, busy, seq_timeout, seq_done, cal_timeout, cal_done};
        TRIM:         rdata <= {2'd0, trim};
        TAP:          rdata <= {4'd0, tap_code};
        BIAS:         rdata <= {4'd0, bias};
        TRIM_DEFAULT: rdata <= {2'd0, trim_default};
        TAP_DEFAULT:  rdata <= {4'd0, tap_default};
        SETTLE:       rdata <= settle_count;
        DECIDE:       rdata <= decide_count;
        TAP_SETTLE:   rdata <= tap_settle_count;
        CAL_LIMIT:    rdata <= cal_limit;
        FE_LIMIT:     rdata <= fe_limit;
        ERRORS:       rdata <= chk_errors;
        CODE_A:       rdata <= {2'd0, code_a};
        CODE_B:       rdata <= {2'd0, code_b};
        PATTERN:      rdata <= pattern;
        CM_WAIT:      rdata <= cm_wait;
        default:      rdata <= 8'd0;
      endcase
    end
  end

endmodule
