// Training sequencer: termination calibration, then the de-emphasis tap search.
module tx_seq #(
  parameter logic [5:0] TRIM_RESET = 6'd32,
  parameter logic [3:0] TAP_RESET  = 4'd9
) (
  input  logic       clk,              // clk500
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] settle_count,     // cycles after a tc change
  input  logic [7:0] decide_count,     // cycles after the strobe, before the synchroniser's two
  input  logic [7:0] tap_settle_count, // cycles after a tap code change
  input  logic [7:0] cal_limit,        // calibration limit in units of 256 cycles
  input  logic [7:0] fe_limit,         // handshake limit in units of 16 cycles
  input  logic [7:0] cm_wait,          // common-mode recovery after calibration, units of 256 cycles
  input  logic [5:0] trim_default,
  input  logic [3:0] tap_default,
  input  logic       tap_write,
  input  logic [7:0] tap_wdata,
  input  logic       cmp_out,          // asynchronous, 1 when rep is above rext
  input  logic       fe_valid,         // asynchronous
  input  logic [7:0] fe_metric,        // held while fe_valid is high
  output logic [5:0] trim,
  output logic [5:0] tc,               // calibration replica code, swept
  output logic [3:0] tap_code,
  output logic       cal_en,
  output logic       cal_swap,
  output logic       cal_strobe,
  output logic       fe_req,
  output logic       busy,
  output logic       cal_done,
  output logic       cal_timeout,
  output logic       seq_done,
  output logic       seq_timeout,
  output logic [5:0] code_a,
  output logic [5:0] code_b
);

  localparam logic [5:0] TRIM_LAST = 6'd63;
  localparam logic [5:0] TAP_LAST  = 6'd12;

  typedef enum logic [3:0] {
    IDLE,
    CAL_SETTLE,
    CAL_STROBE,
    CAL_DECIDE,
    CM_RECOVER,
    SEARCH_SETTLE,
    SEARCH_IDLE,
    SEARCH_WAIT,
    SEARCH_DROP
  } state_t;

  function automatic logic [3:0] clamp_tap(input logic [7:0] value);
    clamp_tap = (value > 8'd12) ? 4'd12 : value[3:0];
  endfunction

  // SYNCHRONISERS
  logic cmp_meta, cmp_sync;
  logic valid_meta, valid_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta   <= 1'b0;
      cmp_sync   <= 1'b0;
      valid_meta <= 1'b0;
      valid_sync <= 1'b0;
    end else begin
      cmp_meta   <= cmp_out;
      cmp_sync   <= cmp_meta;
      valid_meta <= fe_valid;
      valid_sync <= valid_meta;
    end
  end

  // STATE
  state_t      state;
  logic [8:0]  count;
  logic [5:0]  code;
  logic        sweep_b;
  logic        above;
  logic [15:0] cal_cycles;
  logic [15:0] recover;
  logic [11:0] fe_cycles;
  logic [7:0]  metric;
  logic [7:0]  best;
  logic [3:0]  best_code;

  logic       cal_expired;
  logic       fe_expired;
  logic       cmp_read;
  logic       cal_fail;
  logic       cal_pass;
  logic       better;
  logic [6:0] code_sum;

  assign cal_expired = cal_cycles >= {cal_limit, 8'd0};
  assign fe_expired  = fe_cycles >= {fe_limit, 4'd0};
  assign cmp_read    = (state == CAL_DECIDE) && (count == 9'd0);
  assign better      = (code == 6'd0) || (metric > best);
  assign code_sum    = {1'b0, code_a} + {1'b0, code};

  // A first code that reads below (rext high or open) or a sweep with no crossing (rext low)
  // ends calibration like the cycle limit, with the default trim.
  assign cal_fail = cal_expired
                 || (cmp_read && !cmp_sync && !above)
                 || (cmp_read && cmp_sync && code == TRIM_LAST);
  assign cal_pass = cmp_read && !cmp_sync && above && sweep_b && !cal_expired;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      count       <= 9'd0;
      code        <= 6'd0;
      sweep_b     <= 1'b0;
      above       <= 1'b0;
      cal_cycles  <= 16'd0;
      recover     <= 16'd0;
      fe_cycles   <= 12'd0;
      metric      <= 8'd0;
      best        <= 8'd0;
      best_code   <= 4'd0;
      trim        <= TRIM_RESET;
      tc          <= 6'd0;
      tap_code    <= TAP_RESET;
      cal_en      <= 1'b0;
      cal_swap    <= 1'b0;
      cal_strobe  <= 1'b0;
      fe_req      <= 1'b0;
      busy        <= 1'b0;
      cal_done    <= 1'b0;
      cal_timeout <= 1'b0;
      seq_done    <= 1'b0;
      seq_timeout <= 1'b0;
      code_a      <= 6'd0;
      code_b      <= 6'd0;
    end else begin
      case (state)

        IDLE: begin
          if (start) begin
            busy        <= 1'b1;
            cal_done    <= 1'b0;
            cal_timeout <= 1'b0;
            seq_done    <= 1'b0;
            seq_timeout <= 1'b0;
            code_a      <= 6'd0;
            code_b      <= 6'd0;
            cal_en      <= 1'b1;
            cal_swap    <= 1'b0;
            sweep_b     <= 1'b0;
            above       <= 1'b0;
            code        <= 6'd0;
            tc          <= 6'd0;
            cal_cycles  <= 16'd0;
            count       <= {1'b0, settle_count};
            state       <= CAL_SETTLE;
          end else if (tap_write) begin
            tap_code <= clamp_tap(tap_wdata);
          end
        end

        // CALIBRATION
        // The sweep moves only tc. trim, which the termination takes,
        // keeps its value until the result.
        CAL_SETTLE, CAL_STROBE, CAL_DECIDE: begin
          cal_cycles <= cal_cycles + 16'd1;
          if (cal_fail || cal_pass) begin
            trim        <= cal_pass ? code_sum[6:1] : trim_default;
            code_b      <= cal_pass ? code : code_b;
            cal_done    <= cal_pass;
            cal_timeout <= cal_fail;
            cal_en      <= 1'b0;
            cal_swap    <= 1'b0;
            cal_strobe  <= 1'b0;
            code        <= 6'd0;
            tc          <= 6'd0;
            tap_code    <= 4'd0;
            recover     <= {cm_wait, 8'd0};
            state       <= CM_RECOVER;
          end else if (state == CAL_SETTLE) begin
            if (count == 9'd0) begin
              cal_strobe <= 1'b1;
              state      <= CAL_STROBE;
            end else begin
              count <= count - 9'd1;
            end
          end else if (state == CAL_STROBE) begin
            cal_strobe <= 1'b0;
            count      <= {1'b0, decide_count} + 9'd2;
            state      <= CAL_DECIDE;
          end else if (!cmp_read) begin
            count <= count - 9'd1;
          end else if (cmp_sync) begin
            above <= 1'b1;
            code  <= code + 6'd1;
            tc    <= code + 6'd1;
            count <= {1'b0, settle_count};
            state <= CAL_SETTLE;
          end else begin
            code_a   <= code;
            sweep_b  <= 1'b1;
            cal_swap <= 1'b1;
            above    <= 1'b0;
            code     <= 6'd0;
            tc       <= 6'd0;
            count    <= {1'b0, settle_count};
            state    <= CAL_SETTLE;
          end
        end

        // COMMON-MODE RECOVERY
        // vcmref steps with the new trim, and the common-mode loop needs microseconds to follow,
        // so the search waits before it ranks any eye.
        CM_RECOVER: begin
          if (recover == 16'd0) begin
            count <= {1'b0, tap_settle_count};
            state <= SEARCH_SETTLE;
          end else begin
            recover <= recover - 16'd1;
          end
        end

        // DE-EMPHASIS SEARCH
        SEARCH_SETTLE: begin
          if (count == 9'd0) begin
            fe_cycles <= 12'd0;
            state     <= SEARCH_IDLE;
          end else begin
            count <= count - 9'd1;
          end
        end

        // A fe_valid still high from the settling code is no answer, so fe_req waits for it to clear.
        // Ties keep the lower code.
        SEARCH_IDLE, SEARCH_WAIT, SEARCH_DROP: begin
          fe_cycles <= fe_cycles + 12'd1;
          if (fe_expired) begin
            fe_req      <= 1'b0;
            tap_code    <= clamp_tap({4'd0, tap_default});
            seq_timeout <= 1'b1;
            busy        <= 1'b0;
            state       <= IDLE;
          end else if (state == SEARCH_IDLE) begin
            if (!valid_meta && !valid_sync) begin
              fe_req    <= 1'b1;
              fe_cycles <= 12'd0;
              state     <= SEARCH_WAIT;
            end
          end else if (state == SEARCH_WAIT) begin
            if (valid_sync) begin
              metric    <= fe_metric;
              fe_req    <= 1'b0;
              fe_cycles <= 12'd0;
              state     <= SEARCH_DROP;
            end
          end else if (!valid_sync) begin
            if (better) begin
              best      <= metric;
              best_code <= code[3:0];
            end
            if (code == TAP_LAST) begin
              tap_code <= better ? code[3:0] : best_code;
              seq_done <= 1'b1;
              busy     <= 1'b0;
              state    <= IDLE;
            end else begin
              code     <= code + 6'd1;
              tap_code <= clamp_tap({2'd0, code + 6'd1});
              count    <= {1'b0, tap_settle_count};
              state    <= SEARCH_SETTLE;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
