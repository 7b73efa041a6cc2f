// Transmit gear, 16 to 8 bits a wire

module tx_gear #(
  parameter int unsigned WIRES = 1
) (
  input  logic [WIRES-1:0][15:0] word,

  input  logic                   phy_clk,
  input  logic                   phy_rst_n,
  input  logic                   crossing,
  output logic [WIRES-1:0][7:0]  half
);

  // Copy the high bytes on every edge. Only the crossing edge's copy is sent, so it needs no
  // enable.
  for (genvar w = 0; w < WIRES; w++) begin : g_wire
    logic [7:0] high_q;

    always_ff @(posedge phy_clk or negedge phy_rst_n) begin
      if (!phy_rst_n) high_q <= '0;
      else            high_q <= word[w][15:8];
    end

    assign half[w] = crossing ? word[w][7:0] : high_q;
  end

endmodule
