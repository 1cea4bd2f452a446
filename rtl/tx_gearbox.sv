// 32:8 gearbox from the 500 MHz word to the 2 GHz serializer inputs.
module tx_gearbox (
  input  logic        clk2g,
  input  logic        rst_n,      // released synchronously to clk2g
  input  logic [31:0] word,       // changes on the rising clk500 edge
  output logic [7:0]  d8          // d8[0] leaves first
);

  logic [1:0]  phase;
  logic [23:0] rest;

  // Loading at phase 0 samples word three clk2g cycles after clk500 rose and one before it
  // rises again, which gives the crossing from clk500 both setup and hold margin.
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 2'd0;
      rest  <= 24'd0;
      d8    <= 8'd0;
    end else begin
      phase <= phase + 2'd1;
      if (phase == 2'd0) begin
        d8   <= word[7:0];
        rest <= word[31:8];
      end else begin
        d8   <= rest[7:0];
        rest <= {8'd0, rest[23:8]};
      end
    end
  end

endmodule
