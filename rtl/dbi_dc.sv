// DBI-DC for one byte

module dbi_dc #(
  parameter int unsigned WRITE_UIS = 8,
  parameter int unsigned READ_UIS  = 16
) (
  input  logic                           write_enable,
  input  logic                           read_enable,
  input  logic [7:0][WRITE_UIS-1:0]      write_data,   // [dq][ui]
  output logic [8:0][WRITE_UIS-1:0]      write_wires,  // DBI on wire 8
  input  logic [8:0][READ_UIS-1:0]       read_wires,
  output logic [7:0][READ_UIS-1:0]       read_data
);

  logic [WRITE_UIS-1:0] invert;
  logic [READ_UIS-1:0]  flip;

  // At least one, two, three and four ones among four bits
  function automatic logic [4:1] at_least(input logic [3:0] bits);
    at_least[1] = |bits;
    at_least[2] = (bits[0] && (bits[1] || bits[2] || bits[3])) || (bits[1] && (bits[2] || bits[3])) || (bits[2] && bits[3]);
    at_least[3] = (bits[0] && bits[1] && (bits[2] || bits[3])) || (bits[2] && bits[3] && (bits[0] || bits[1]));
    at_least[4] = &bits;
  endfunction

  // Invert a byte with more than four zeros. The ones are counted as two thermometers, because
  // an adder chain left the write gear's crossing path too deep for the slow corner.
  for (genvar ui = 0; ui < WRITE_UIS; ui++) begin : g_ui
    logic [7:0] data;
    logic [4:1] low;
    logic [4:1] high;
    logic       four_ones;

    for (genvar dq = 0; dq < 8; dq++) begin : g_gather
      assign data[dq] = write_data[dq][ui];
    end

    assign low       = at_least(data[3:0]);
    assign high      = at_least(data[7:4]);
    assign four_ones = low[4] || high[4] || (low[3] && high[1]) || (low[2] && high[2]) || (low[1] && high[3]);
    assign invert[ui] = write_enable && !four_ones;
  end

  assign flip = read_enable ? ~read_wires[8] : '0;

  for (genvar dq = 0; dq < 8; dq++) begin : g_dq
    assign write_wires[dq] = write_data[dq] ^ invert;
    assign read_data[dq]   = read_wires[dq] ^ flip;
  end
  assign write_wires[8] = ~invert;

endmodule
