// ----------------------------------------------------------------------------
// loden_trim_tb.sv  self-checking testbench of the trim decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loden_trim_tb;

  logic        en;
  logic [3:0]  trim;
  logic        en_buf;
  logic        en_b;
  logic [15:0] sel;

  int checks;
  int failures;

  loden_trim_dut dut (.en, .trim, .en_buf, .en_b, .sel);

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL  %s", what);
    end
  endtask

  // Index of the only high select, or -1
  function automatic int selected_tap(input logic [15:0] value);
    int tap   = -1;
    int count = 0;
    for (int index = 0; index < 16; index++) begin
      if (value[index] === 1'b1) begin
        tap = index;
        count++;
      end else if (value[index] !== 1'b0) begin
        count = 2;
      end
    end
    return (count == 1) ? tap : -1;
  endfunction

  initial begin
    int          tap;
    int          last_tap;
    logic [15:0] expected;

    checks   = 0;
    failures = 0;

    // Enabled, signed code rising from -8 to +7
    en       = 1'b1;
    last_tap = -1;
    for (int code = -8; code <= 7; code++) begin
      trim = code[3:0];
      #10;
      expected = 16'b1 << (code + 8);
      tap      = selected_tap(sel);
      check(sel === expected,
            $sformatf("code %0d enabled: sel %b, expected %b", code, sel, expected));
      check(tap >= 0, $sformatf("code %0d enabled: sel %b is not one-hot", code, sel));
      check(tap > last_tap,
            $sformatf("code %0d enabled: tap %0d does not rise above %0d", code, tap, last_tap));
      check(en_buf === 1'b1, $sformatf("code %0d enabled: en_buf %b", code, en_buf));
      check(en_b === 1'b0, $sformatf("code %0d enabled: en_b %b", code, en_b));
      if (code == 7)
        check(tap == 15, $sformatf("code +7 selects tap %0d, not the tap nearest vss", tap));
      last_tap = tap;
    end

    // Disabled, every code
    en = 1'b0;
    for (int code = -8; code <= 7; code++) begin
      trim = code[3:0];
      #10;
      check(sel === 16'b0, $sformatf("code %0d disabled: sel %b", code, sel));
      check(en_buf === 1'b0, $sformatf("code %0d disabled: en_buf %b", code, en_buf));
      check(en_b === 1'b1, $sformatf("code %0d disabled: en_b %b", code, en_b));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
