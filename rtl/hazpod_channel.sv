// Hazpod channel logic

module hazpod_channel #(
  parameter int unsigned DIV_RESET_WORDS = 4,
  parameter int unsigned ZQ_SETTLE       = 4,
  parameter int unsigned ZQ_TIMEOUT      = 512,
  parameter int unsigned DLY_SETTLE      = 4,
  parameter int unsigned DLY_JUMP        = 4,
  parameter int unsigned DLY_RESYNC      = 1,
  parameter int unsigned DLY_COUNT       = 8,
  parameter int unsigned DLY_TIMEOUT     = 2048,
  parameter int unsigned LOCK_WORDS      = 4,
  parameter int unsigned VOTE            = 4,
  parameter int unsigned ADAPT_WORDS     = 160,
  parameter int unsigned AVG_WORDS       = 64,
  parameter int unsigned VTH_TIMEOUT     = 4096,
  parameter int unsigned SLIP_WAIT       = 3,
  parameter int unsigned SLIP_COUNT      = 4,
  parameter int unsigned SLIP_TIMEOUT    = 512,
  parameter logic [31:0] MARK            = 32'h179F17AF  // 32 distinct 16-bit windows, at most four zeros a UI
) (
  input  logic              word_clk,
  input  logic              rst_n,
  input  logic              phy_clk,

  // registers
  input  logic              reg_write,
  input  logic [7:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  output logic [15:0]       reg_rdata,

  // data
  input  logic [15:0][15:0] wr_data,       // from word_clk flops, taken directly on the crossing edge
  output logic [15:0][15:0] rd_data,       // settles after the crossing edge, take it on word_clk
  output logic [1:0]        dram_pattern,

  // pins
  output logic [17:0][7:0]  tx_data,
  input  logic [17:0][7:0]  rx_data,
  output logic              div_rst,
  output logic              tx_en,
  output logic              odt_en,
  output logic [1:0]        sr_code,
  output logic [5:0]        pu_code,
  output logic [5:0]        pd_code,
  output logic              zq_sel,
  input  logic              zq_cmp,
  output logic [17:0][5:0]  dly_code,
  output logic [17:0]       rx_edge_sel,
  output logic [17:0][6:0]  vth0_code,
  output logic [17:0][6:0]  vth1_code,
  output logic [17:0][6:0]  vth2_code,
  output logic [17:0][6:0]  vth3_code
);

  // 16 DQ, then the DBI of each byte
  localparam int unsigned PINS = 18;

  // synchronise the reset and hold the dividers
  logic                          word_rst_n;
  logic [$clog2(DIV_RESET_WORDS + 1)-1:0] div_count_q;
  logic                          div_counting;

  reset_sync u_reset_sync (
    .clk        (word_clk),
    .rst_n      (rst_n),
    .rst_sync_n (word_rst_n)
  );

  assign div_counting = div_count_q != ($bits(div_count_q))'(DIV_RESET_WORDS - 1);

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      div_count_q <= '0;
      div_rst     <= 1'b1;
    end else begin
      if (div_counting) div_count_q <= div_count_q + 1'b1;
      div_rst <= div_counting;
    end
  end

  // Toggle once a word, held at 0 with the dividers, so that the phy side's first samples after
  // div_rst match the synchroniser's reset value until the first real change.
  logic word_toggle_q;

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) word_toggle_q <= 1'b0;
    else             word_toggle_q <= !div_rst && !word_toggle_q;
  end

  // Invert div_rst once for all phy flops, to avoid an inverter at each flop.
  logic phy_rst_n;

  assign phy_rst_n = !div_rst;

  // Sample the toggle on phy_clk's falling edges, which lie at least 1.6 ns from its change at every
  // divider latency, through two synchroniser stages and one stage to compare with. The change shows
  // two falling edges after the one that first sees it, a whole word later, so crossing_q rises on
  // the same edge of every word and marks the rising edge after that falling edge.
  logic [2:0] toggle_q;
  logic       crossing_q;
  logic       crossing;

  always_ff @(negedge phy_clk or negedge phy_rst_n) begin
    if (!phy_rst_n) begin
      toggle_q   <= '0;
      crossing_q <= 1'b0;
    end else begin
      toggle_q   <= {toggle_q[1:0], word_toggle_q};
      crossing_q <= toggle_q[1] ^ toggle_q[2];
    end
  end

  assign crossing = crossing_q;

  // The gears take their select from the rising edge before the crossing edge instead, because the
  // DBI encoders and the byte pairs behind it need a whole phy cycle. toggle_q changes only on
  // falling edges, so this copy and crossing_q agree at every rising edge.
  logic gear_crossing_q;

  always_ff @(posedge phy_clk or negedge phy_rst_n) begin
    if (!phy_rst_n) gear_crossing_q <= 1'b0;
    else            gear_crossing_q <= toggle_q[1] ^ toggle_q[2];
  end

  // synchronise the comparator
  logic [1:0] zq_cmp_q;

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) zq_cmp_q <= '0;
    else             zq_cmp_q <= {zq_cmp_q[0], zq_cmp};
  end

  // hold the registers
  logic              start;
  logic              dbi_en;
  logic              prbs15;
  logic              prbs_tx;
  logic              check_run;
  logic [3:0]        step_enable;
  logic [4:0]        pin_select;
  logic [6:0]        vth_start;
  logic [5:0]        ui_codes;
  logic [14:0]       zq;
  logic [17:0][4:0]  slip;
  logic              busy;
  logic [11:0]       flags;
  logic [19:0]       train_time;
  logic [4:0]        train_pin;
  logic              train_zq_write;
  logic [14:0]       train_zq;
  logic              train_delay_write;
  logic [5:0]        train_delay;
  logic [3:0]        train_vth_write;
  logic [6:0]        train_vth;
  logic              train_slip_write;
  logic [4:0]        train_slip;
  logic              train_window_write;
  logic [6:0]        train_window;
  logic              train_fail_write;
  logic [5:0]        check_errors;

  hazpod_regs #(
    .PINS (PINS)
  ) u_regs (
    .clk                (word_clk),
    .rst_n              (word_rst_n),
    .reg_write          (reg_write),
    .reg_addr           (reg_addr),
    .reg_wdata          (reg_wdata),
    .reg_rdata          (reg_rdata),
    .start              (start),
    .tx_en              (tx_en),
    .odt_en             (odt_en),
    .dbi_en             (dbi_en),
    .prbs15             (prbs15),
    .prbs_tx            (prbs_tx),
    .check_run          (check_run),
    .step_enable        (step_enable),
    .pin_select         (pin_select),
    .vth_start          (vth_start),
    .ui_codes           (ui_codes),
    .zq                 (zq),
    .pu_code            (pu_code),
    .pd_code            (pd_code),
    .sr_code            (sr_code),
    .zq_sel             (zq_sel),
    .dly_code           (dly_code),
    .rx_edge_sel        (rx_edge_sel),
    .slip               (slip),
    .vth0_code          (vth0_code),
    .vth1_code          (vth1_code),
    .vth2_code          (vth2_code),
    .vth3_code          (vth3_code),
    .busy               (busy),
    .flags              (flags),
    .train_time         (train_time),
    .train_pin          (train_pin),
    .train_zq_write     (train_zq_write),
    .train_zq           (train_zq),
    .train_delay_write  (train_delay_write),
    .train_delay        (train_delay),
    .train_vth_write    (train_vth_write),
    .train_vth          (train_vth),
    .train_slip_write   (train_slip_write),
    .train_slip         (train_slip),
    .train_window_write (train_window_write),
    .train_window       (train_window),
    .train_fail_write   (train_fail_write),
    .error_count        (check_run && !busy),
    .error_add          (check_errors)
  );

  // register the selected pin's word for the checker
  logic [17:0][15:0] slipped;
  logic [4:0]        check_pin;
  logic [15:0]       check_word_q;
  logic [15:0]       gen_word;
  logic [15:0]       track_word;
  logic              track_last;
  logic              received_last;
  logic              check_free;
  logic [17:0]       slip_odd;

  assign check_pin = busy ? train_pin : pin_select;

  // A selected pin above 17 selects no pin.
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n)               check_word_q <= '0;
    else if (check_pin < 5'(PINS)) check_word_q <= slipped[check_pin];
    else                           check_word_q <= '0;
  end

  prbs u_prbs (
    .clk           (word_clk),
    .rst_n         (word_rst_n),
    .gen_prbs15    (prbs15),
    .gen_word      (gen_word),
    .check_prbs15  (prbs15 && !busy),
    .check_free    (check_free),
    .check_word    (check_word_q),
    .track_word    (track_word),
    .track_last    (track_last),
    .received_last (received_last),
    .errors        (check_errors)
  );

  hazpod_train #(
    .PINS         (PINS),
    .ZQ_SETTLE    (ZQ_SETTLE),
    .ZQ_TIMEOUT   (ZQ_TIMEOUT),
    .DLY_SETTLE   (DLY_SETTLE),
    .DLY_JUMP     (DLY_JUMP),
    .DLY_RESYNC   (DLY_RESYNC),
    .DLY_COUNT    (DLY_COUNT),
    .DLY_TIMEOUT  (DLY_TIMEOUT),
    .LOCK_WORDS   (LOCK_WORDS),
    .VOTE         (VOTE),
    .ADAPT_WORDS  (ADAPT_WORDS),
    .AVG_WORDS    (AVG_WORDS),
    .VTH_TIMEOUT  (VTH_TIMEOUT),
    .SLIP_WAIT    (SLIP_WAIT),
    .SLIP_COUNT   (SLIP_COUNT),
    .SLIP_TIMEOUT (SLIP_TIMEOUT),
    .MARK         (MARK)
  ) u_train (
    .clk            (word_clk),
    .rst_n          (word_rst_n),
    .start          (start),
    .step_enable    (step_enable),
    .vth_start      (vth_start),
    .ui_codes       (ui_codes),
    .busy           (busy),
    .flags          (flags),
    .train_time     (train_time),
    .dram_pattern   (dram_pattern),
    .zq_cmp         (zq_cmp_q[1]),
    .zq             (zq),
    .zq_write       (train_zq_write),
    .zq_value       (train_zq),
    .pin            (train_pin),
    .check_free     (check_free),
    .check_word     (check_word_q),
    .track_word     (track_word),
    .track_last     (track_last),
    .received_last  (received_last),
    .check_errors   (check_errors),
    .check_slip_odd (slip_odd[train_pin]),
    .delay_write    (train_delay_write),
    .delay_value    (train_delay),
    .vth_write      (train_vth_write),
    .vth_value      (train_vth),
    .slip_write     (train_slip_write),
    .slip_value     (train_slip),
    .window_write   (train_window_write),
    .window_value   (train_window),
    .fail_write     (train_fail_write)
  );

  // Split the user's and the generator's words into the bytes of each phy edge. The crossing edge
  // takes wr_data and gen_word straight from the word domain, so the DBI encoders below work on
  // 8 UIs a byte in the phy domain instead of 16 in the word domain.
  logic [15:0][7:0] write_half;
  logic [7:0]       gen_half;

  tx_gear #(
    .WIRES (17)
  ) u_tx_gear (
    .word      ({gen_word, wr_data}),
    .phy_clk   (phy_clk),
    .phy_rst_n (phy_rst_n),
    .crossing  (gear_crossing_q),
    .half      ({gen_half, write_half})
  );

  // Use the transmit modes directly on the crossing edge and a copy on the other one, so that a
  // register write near a word edge never reaches that edge's flops.
  logic [6:0] tx_mode_q;
  logic       tx_dbi;
  logic       tx_prbs;
  logic [4:0] tx_pin;

  always_ff @(posedge phy_clk or negedge phy_rst_n) begin
    if (!phy_rst_n)    tx_mode_q <= '0;
    else if (crossing) tx_mode_q <= {dbi_en, prbs_tx, pin_select};
  end

  assign tx_dbi  = gear_crossing_q ? dbi_en : tx_mode_q[6];
  assign tx_prbs = gear_crossing_q ? prbs_tx : tx_mode_q[5];
  assign tx_pin  = gear_crossing_q ? pin_select : tx_mode_q[4:0];

  // encode and decode each byte
  logic [17:0][7:0] tx_byte;

  for (genvar b = 0; b < 2; b++) begin : g_byte
    logic [8:0][7:0]  write_wires;
    logic [8:0][15:0] read_wires;

    assign read_wires = {slipped[16 + b], slipped[8 * b +: 8]};

    dbi_dc #(
      .WRITE_UIS (8),
      .READ_UIS  (16)
    ) u_dbi_dc (
      .write_enable (tx_dbi),
      .read_enable  (dbi_en),
      .write_data   (write_half[8 * b +: 8]),
      .write_wires  (write_wires),
      .read_wires   (read_wires),
      .read_data    (rd_data[8 * b +: 8])
    );

    // replace the selected pin's byte with the generator's
    for (genvar w = 0; w < 9; w++) begin : g_wire
      localparam int unsigned PIN = w < 8 ? 8 * b + w : 16 + b;
      assign tx_byte[PIN] = tx_prbs && tx_pin == 5'(PIN) ? gen_half : write_wires[w];
    end
  end

  // register the pins' bytes
  always_ff @(posedge phy_clk or negedge phy_rst_n) begin
    if (!phy_rst_n) tx_data <= '0;
    else            tx_data <= tx_byte;
  end

  // gear each pin
  for (genvar p = 0; p < PINS; p++) begin : g_pin
    assign slip_odd[p] = slip[p][0];

    rx_gear u_rx_gear (
      .phy_clk    (phy_clk),
      .phy_rst_n  (phy_rst_n),
      .crossing   (gear_crossing_q),
      .rx_data    (rx_data[p]),
      .word_clk   (word_clk),
      .word_rst_n (word_rst_n),
      .slip       (slip[p]),
      .word       (slipped[p])
    );
  end

endmodule
