// Lane logic: clock divider, resets, data source, gearbox, sequencer and registers.
module tx_top (
  input  logic        clk2g,
  input  logic        rstb,
  output logic        clk500,
  input  logic [31:0] data,        // user word on clk500, bit 0 sent first
  output logic [31:0] word,        // to the gearbox
  output logic [7:0]  d8,          // d0..d7 to the serializer
  input  logic        chk_valid,
  input  logic [31:0] chk_word,    // words into the PRBS checker, on clk500
  output logic [11:0] tap,         // cells 0..n-1 join the post tap
  output logic [5:0]  trim,
  output logic [5:0]  tc,          // calibration replica code
  output logic [3:0]  bias,
  output logic        cal_en,
  output logic        cal_swap,
  output logic        cal_strobe,
  input  logic        cmp_out,
  output logic        fe_req,
  input  logic        fe_valid,
  input  logic [7:0]  fe_metric,
  output logic        cal_done,
  output logic        cal_timeout,
  output logic        seq_done,
  output logic        seq_timeout,
  input  logic [4:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        wen,
  output logic [7:0]  rdata
);

  localparam logic [5:0] TRIM_RESET    = 6'd32;
  localparam logic [3:0] TAP_RESET     = 4'd9;
  localparam logic [7:0] CM_WAIT_RESET = 8'd160;

  // RESETS
  // Each domain asserts with rstb at once, clock or no clock, and releases on its own clock.
  logic [1:0] rst_2g_sync;
  logic [1:0] rst_500_sync;
  logic       rst_n_2g;
  logic       rst_n_500;

  always_ff @(posedge clk2g or negedge rstb) begin
    if (!rstb) rst_2g_sync <= 2'b00;
    else       rst_2g_sync <= {rst_2g_sync[0], 1'b1};
  end
  assign rst_n_2g = rst_2g_sync[1];

  always_ff @(posedge clk500 or negedge rstb) begin
    if (!rstb) rst_500_sync <= 2'b00;
    else       rst_500_sync <= {rst_500_sync[0], 1'b1};
  end
  assign rst_n_500 = rst_500_sync[1];

  // CLOCK DIVIDER
  logic [1:0] divider;

  always_ff @(posedge clk2g or negedge rst_n_2g) begin
    if (!rst_n_2g) divider <= 2'd0;
    else           divider <= divider + 2'd1;
  end

  // The flow defines clk500 on this buffer's output, since a generated clock on the divider
  // register's own output stops the clock tree builder.
`ifdef KIT_CELLS
  BUFx4_ASAP7_75t_L u_clk500_buf (.A(divider[1]), .Y(clk500));
`else
  assign clk500 = divider[1];
`endif

  // REGISTERS
  logic       start, chk_clear, tap_write;
  logic [1:0] source;
  logic [7:0] tap_wdata;
  logic [5:0] trim_default;
  logic [3:0] tap_default;
  logic [7:0] settle_count, decide_count, tap_settle_count, cal_limit, fe_limit, cm_wait, pattern;
  logic       busy, chk_locked;
  logic [3:0] tap_code;
  logic [7:0] chk_errors;
  logic [5:0] code_a, code_b;

  tx_regs #(.TRIM_RESET(TRIM_RESET), .TAP_RESET(TAP_RESET), .CM_WAIT_RESET(CM_WAIT_RESET)) u_regs (
    .clk(clk500), .rst_n(rst_n_500),
    .addr, .wdata, .wen, .rdata,
    .start, .source, .chk_clear, .tap_write, .tap_wdata,
    .bias, .trim_default, .tap_default,
    .settle_count, .decide_count, .tap_settle_count, .cal_limit, .fe_limit, .cm_wait, .pattern,
    .cal_done, .cal_timeout, .seq_done, .seq_timeout, .busy, .chk_locked,
    .trim, .tap_code, .chk_errors, .code_a, .code_b
  );

  // SEQUENCER
  tx_seq #(.TRIM_RESET(TRIM_RESET), .TAP_RESET(TAP_RESET)) u_seq (
    .clk(clk500), .rst_n(rst_n_500),
    .start, .settle_count, .decide_count, .tap_settle_count, .cal_limit, .fe_limit, .cm_wait,
    .trim_default, .tap_default, .tap_write, .tap_wdata,
    .cmp_out, .fe_valid, .fe_metric,
    .trim, .tc, .tap_code, .cal_en, .cal_swap, .cal_strobe, .fe_req,
    .busy, .cal_done, .cal_timeout, .seq_done, .seq_timeout, .code_a, .code_b
  );

  logic [12:0] tap_mask;

  assign tap_mask = (13'd1 << tap_code) - 13'd1;
  assign tap      = tap_mask[11:0];

  // DATA PATH
  logic [31:0] prbs_word;
  logic [31:0] data_word;

  always_ff @(posedge clk500 or negedge rst_n_500) begin
    if (!rst_n_500) data_word <= 32'd0;
    else            data_word <= data;
  end

  tx_prbs u_prbs (
    .clk(clk500), .rst_n(rst_n_500),
    .gen_en(1'b1), .gen_word(prbs_word),
    .chk_valid, .chk_word, .chk_clear, .chk_locked, .chk_errors
  );

  // Training ranks eyes on PRBS7 whatever the source, because an idle user word shows no eye.
  always_comb begin
    if (busy)
      word = prbs_word;
    else
      case (source)
        2'd1:    word = {4{pattern}};
        2'd2:    word = data_word;
        default: word = prbs_word;
      endcase
  end

  tx_gearbox u_gearbox (.clk2g, .rst_n(rst_n_2g), .word, .d8);

endmodule
