// ----------------------------------------------------------------------------
// loden_trim_reset_tb.sv  unknown outputs while disabled
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loden_trim_reset_tb;

  logic        en;
  logic [3:0]  trim;
  logic        en_buf;
  logic        en_b;
  logic [15:0] sel;

  int cases;
  int unknowns;

  loden_trim_dut dut (.en, .trim, .en_buf, .en_b, .sel);

  function automatic int unknown_bits(input logic [17:0] value);
    int count = 0;
    for (int index = 0; index < 18; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    logic levels [4];
    int   found;

    levels   = '{1'b0, 1'b1, 1'bx, 1'bz};
    cases    = 0;
    unknowns = 0;

    // Every mix of 0, 1, x and z on the four trim pins, en held low
    en = 1'b0;
    for (int pattern = 0; pattern < 256; pattern++) begin
      for (int pin = 0; pin < 4; pin++)
        trim[pin] = levels[(pattern >> (2 * pin)) & 3];
      #10;
      found = unknown_bits({en_buf, en_b, sel});
      if (found > 0)
        $display("UNKNOWN  trim %b: en_buf %b en_b %b sel %b", trim, en_buf, en_b, sel);
      cases++;
      unknowns += found;
    end

    $display("cases = %0d", cases);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
