// PRBS7 word generator and a self-locking checker with a saturating error count.
module tx_prbs (
  input  logic        clk,        // clk500
  input  logic        rst_n,
  input  logic        gen_en,
  output logic [31:0] gen_word,   // bit 0 is the earliest bit
  input  logic        chk_valid,
  input  logic [31:0] chk_word,
  input  logic        chk_clear,
  output logic        chk_locked,
  output logic [7:0]  chk_errors
);

  localparam logic [6:0] SEED = 7'h7F;
  localparam logic [2:0] LOCK_WORDS = 3'd4;  // error-free words after the seed
  // A slipped or foreign stream gets about half of each word wrong (16 of 32), while 8 errors in
  // one word of a link that still runs has no credible rate, so 8 separates slip from noise.
  localparam logic [5:0] SLIP_BITS = 6'd8;

  // x^7 + x^6 + 1, each bit taken from the top of the register
  function automatic logic [38:0] advance32(input logic [6:0] state);
    logic [6:0]  next;
    logic [31:0] bits;
    next = state;
    for (int i = 0; i < 32; i++) begin
      bits[i] = next[6];
      next = {next[5:0], next[6] ^ next[5]};
    end
    advance32 = {next, bits};
  endfunction

  // the next 32 bits from a window of the last seven, oldest in bit 6
  function automatic logic [38:0] predict32(input logic [6:0] window);
    logic [6:0]  last;
    logic [31:0] bits;
    last = window;
    for (int i = 0; i < 32; i++) begin
      bits[i] = last[6] ^ last[5];
      last = {last[5:0], bits[i]};
    end
    predict32 = {last, bits};
  endfunction

  // GENERATOR
  logic [6:0]  gen_state;
  logic [38:0] gen_next;

  assign gen_next = advance32(gen_state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gen_state <= SEED;
      gen_word  <= 32'd0;
    end else if (gen_en) begin
      gen_state <= gen_next[38:32];
      gen_word  <= gen_next[31:0];
    end
  end

  // CHECKER
  // While unlocked, the window takes the last seven bits received, so every word that breaks the
  // sequence seeds it again. PRBS7 never holds seven zeros in a row, and an all-zero window
  // would predict a dead input as error-free, so it never counts towards lock. Once locked, the
  // window follows the checker's own sequence and each wrong bit counts once.
  logic [6:0]  chk_window;
  logic [6:0]  chk_received;
  logic [38:0] chk_next;
  logic [31:0] chk_diff;
  logic [5:0]  chk_wrong;
  logic [8:0]  chk_sum;
  logic [2:0]  chk_clean;
  logic        chk_seeded;
  logic        chk_match;

  assign chk_received = {chk_word[25], chk_word[26], chk_word[27], chk_word[28],
                         chk_word[29], chk_word[30], chk_word[31]};
  assign chk_next     = predict32(chk_window);
  assign chk_diff     = chk_word ^ chk_next[31:0];
  assign chk_sum      = {1'b0, chk_errors} + {3'd0, chk_wrong};
  assign chk_seeded   = chk_window != 7'd0;
  assign chk_match    = chk_seeded && chk_diff == 32'd0;

  always_comb begin
    chk_wrong = 6'd0;
    for (int i = 0; i < 32; i++)
      chk_wrong = chk_wrong + {5'd0, chk_diff[i]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chk_window <= 7'd0;
      chk_clean  <= 3'd0;
      chk_locked <= 1'b0;
      chk_errors <= 8'd0;
    end else if (chk_clear) begin
      chk_window <= 7'd0;
      chk_clean  <= 3'd0;
      chk_locked <= 1'b0;
      chk_errors <= 8'd0;
    end else if (chk_valid) begin
      if (!chk_locked) begin
        chk_window <= chk_received;
        chk_clean  <= chk_match ? chk_clean + 3'd1 : 3'd0;
        chk_locked <= chk_match && chk_clean == LOCK_WORDS - 3'd1;
      end else begin
        chk_errors <= chk_sum[8] ? 8'hFF : chk_sum[7:0];
        if (chk_wrong >= SLIP_BITS) begin
          chk_window <= chk_received;
          chk_clean  <= 3'd0;
          chk_locked <= 1'b0;
        end else begin
          chk_window <= chk_next[38:32];
        end
      end
    end
  end

endmodule
