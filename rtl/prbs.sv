// PRBS generator and checker

module prbs (
  input  logic        clk,
  input  logic        rst_n,

  // generator
  input  logic        gen_prbs15,
  output logic [15:0] gen_word,

  // checker
  input  logic        check_prbs15,
  input  logic        check_free,
  input  logic [15:0] check_word,
  output logic [15:0] track_word,
  output logic        track_last,
  output logic        received_last,
  output logic [5:0]  errors
);

  // Sixteen bits of x^7 + x^6 + 1 or x^15 + x^14 + 1 that follow a history, oldest bit in bit 0
  function automatic logic [15:0] prbs_next(input logic [14:0] history, input logic prbs15);
    logic [30:0] bits;
    bits = {16'b0, history};
    for (int u = 0; u < 16; u++) begin
      if (prbs15) bits[15 + u] = bits[u + 1] ^ bits[u];
      else        bits[15 + u] = bits[u + 9] ^ bits[u + 8];
    end
    return bits[30:15];
  endfunction

  function automatic logic [5:0] ones16(input logic [15:0] bits);
    logic [5:0] count;
    count = '0;
    for (int u = 0; u < 16; u++) count = count + 6'(bits[u]);
    return count;
  endfunction

  // run the generator from all ones
  logic [14:0] gen_q;

  assign gen_word = prbs_next(gen_q, gen_prbs15);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) gen_q <= '1;
    else        gen_q <= gen_word[15:1];
  end

  // keep the checker's histories
  logic [14:0] received_q;
  logic [14:0] free_q;
  logic [30:0] received;
  logic [15:0] predicted;
  logic [15:0] free_word;
  logic [15:0] expect_word;
  logic [15:0] mismatch;
  logic [15:0] zero_run;

  assign received  = {check_word, received_q};
  assign free_word = prbs_next(free_q, check_prbs15);

  // predict from received bits, and flag each bit that ends a run of zeros the sequence never holds
  always_comb begin
    for (int u = 0; u < 16; u++) begin
      if (check_prbs15) begin
        predicted[u] = received[u + 1] ^ received[u];
        zero_run[u]  = ~|received[u + 1 +: 15];
      end else begin
        predicted[u] = received[u + 9] ^ received[u + 8];
        zero_run[u]  = ~|received[u + 9 +: 7];
      end
    end
  end

  assign expect_word   = check_free ? free_word : predicted;
  assign received_last = received_q[14];
  assign mismatch      = check_word ^ expect_word;
  assign errors        = ones16(mismatch) + ones16(zero_run);

  // The threshold step tracks on the free-running PRBS7 expectation, taken straight from its
  // history. It runs only while training, when the checker runs free on PRBS7, so that no mode
  // select lengthens the vote count's path.
  assign track_word = prbs_next(free_q, 1'b0);
  assign track_last = free_q[14];

  // Free running takes the received history as its seed, so both histories follow the
  // received bits until check_free rises.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received_q <= '0;
      free_q     <= '1;
    end else begin
      received_q <= check_word[15:1];
      free_q     <= check_free ? free_word[15:1] : check_word[15:1];
    end
  end

endmodule
