// ----------------------------------------------------------------------------
// psrr_tb.sv  model under a 10 kHz supply tone at 5 mA
// ----------------------------------------------------------------------------
// Writes tone_model.txt (time, vdd, time, vout) over four periods once the
// start-up has settled, then codes.txt with the output at codes -8, 0, +7.

`timescale 1ns / 1ps
`include "loden_params.svh"

module psrr_tb;

  localparam real pi        = 3.141592653589793;
  localparam real tone_hz   = 10e3;
  localparam real tone_v    = 10e-3;
  localparam real update_s  = 10e-9;
  localparam int  decimate  = 20;     // updates a sample
  localparam int  settle    = 500;    // samples before the window
  localparam int  window    = 2000;   // four periods

  real        vdd;
  real        vss = 0.0;
  real        vref = 0.9;
  real        iload = 5e-3;
  logic       en = 1'b0;
  logic [3:0] trim = 4'b0000;
  real        vout;
  real        supply_v;
  integer     samples;
  integer     codes;

  loden #(`LODEN_PARAMS) dut (
    .vdd(vdd), .vss(vss), .vref(vref), .iload(iload),
    .en(en), .trim(trim), .vout(vout)
  );

  task automatic settle_code(input logic [3:0] code);
    trim = code;
    #(50e3);
    $fdisplay(codes, "%0d %.9e", $signed(code), vout);
  endtask

  initial begin
    supply_v = `LODEN_VDD;
    vdd = supply_v;
    samples = $fopen("tone_model.txt", "w");
    codes   = $fopen("codes.txt", "w");

    #10 en = 1'b1;

    // supply tone, updated far faster than the loop responds
    for (int index = 0; index < (settle + window) * decimate; index++) begin
      vdd = supply_v + tone_v * $sin(2.0 * pi * tone_hz * index * update_s);
      if (index >= settle * decimate && index % decimate == 0)
        $fdisplay(samples, "%.9e %.9e %.9e %.9e", index * update_s, vdd, index * update_s, vout);
      #(update_s * 1e9);
    end
    vdd = supply_v;
    $fclose(samples);

    // trim direction at DC
    settle_code(4'b1000);
    settle_code(4'b0000);
    settle_code(4'b0111);

    $fclose(codes);
    $finish;
  end

endmodule
