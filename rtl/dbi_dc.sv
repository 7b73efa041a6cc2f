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

  // invert a byte with more than four zeros
  for (genvar ui = 0; ui < WRITE_UIS; ui++) begin : g_ui
    logic [7:0] data;
    logic [3:0] ones;

    for (genvar dq = 0; dq < 8; dq++) begin : g_gather
      assign data[dq] = write_data[dq][ui];
    end

    always_comb begin
      ones = '0;
      for (int dq = 0; dq < 8; dq++) ones = ones + 4'(data[dq]);
    end

    assign invert[ui] = write_enable && ones < 4'd4;
  end

  assign flip = read_enable ? ~read_wires[8] : '0;

  for (genvar dq = 0; dq < 8; dq++) begin : g_dq
    assign write_wires[dq] = write_data[dq] ^ invert;
    assign read_data[dq]   = read_wires[dq] ^ flip;
  end
  assign write_wires[8] = ~invert;

endmodule
