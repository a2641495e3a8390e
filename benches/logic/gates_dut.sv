// ----------------------------------------------------------------------------
// gates_dut.sv  testbench binding of the trim gate netlist
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Yosys splits the buses into escaped bit names, so each bit is bound here
module loden_trim_dut (
  input  logic        en,
  input  logic [3:0]  trim,
  output logic        en_buf,
  output logic        en_b,
  output logic [15:0] sel
);

  loden_trim gates (
    .en         (en),
    .\trim[0]   (trim[0]),
    .\trim[1]   (trim[1]),
    .\trim[2]   (trim[2]),
    .\trim[3]   (trim[3]),
    .en_buf     (en_buf),
    .en_b       (en_b),
    .\sel[0]    (sel[0]),
    .\sel[1]    (sel[1]),
    .\sel[2]    (sel[2]),
    .\sel[3]    (sel[3]),
    .\sel[4]    (sel[4]),
    .\sel[5]    (sel[5]),
    .\sel[6]    (sel[6]),
    .\sel[7]    (sel[7]),
    .\sel[8]    (sel[8]),
    .\sel[9]    (sel[9]),
    .\sel[10]   (sel[10]),
    .\sel[11]   (sel[11]),
    .\sel[12]   (sel[12]),
    .\sel[13]   (sel[13]),
    .\sel[14]   (sel[14]),
    .\sel[15]   (sel[15])
  );

endmodule
