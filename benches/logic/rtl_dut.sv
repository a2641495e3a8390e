// ----------------------------------------------------------------------------
// rtl_dut.sv  testbench binding of the trim RTL
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loden_trim_dut (
  input  logic        en,
  input  logic [3:0]  trim,
  output logic        en_buf,
  output logic        en_b,
  output logic [15:0] sel
);

  loden_trim rtl (.en, .trim, .en_buf, .en_b, .sel);

endmodule
