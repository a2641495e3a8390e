// ----------------------------------------------------------------------------
// psrr_tb.sv  model under a supply tone at 5 mA
// ----------------------------------------------------------------------------
// Writes tone_model.txt (time, vdd, time, vout) over the window once the
// start-up has settled, then codes.txt with the output at codes -8, 0, +7.
// The model steps once a supply update. A supply step taken between model
// steps reaches pg through the feed-forward capacitance as one short pulse,
// and the samples then catch a sawtooth.

`timescale 1ns / 1ps
`include "loden_params.svh"

module psrr_tb #(
  parameter real tone_hz  = 10e3,
  parameter real update_s = 10e-9,   // far faster than the loop responds
  parameter real step_s   = 10e-9,   // one model step a supply update
  parameter int  decimate = 20,      // updates a sample
  parameter int  settle   = 500,     // samples before the window
  parameter int  window   = 2000,    // four periods at 10 kHz
  parameter bit  codes    = 1'b1
);

  localparam real pi     = 3.141592653589793;
  localparam real tone_v = 10e-3;

  real        vdd;
  real        vss = 0.0;
  real        vref = 0.9;
  real        iload = 5e-3;
  logic       en = 1'b0;
  logic [3:0] trim = 4'b0000;
  real        vout;
  real        supply_v;
  integer     samples;
  integer     outputs;

  loden #(`LODEN_PARAMS, .step_s(step_s)) dut (
    .vdd(vdd), .vss(vss), .vref(vref), .iload(iload),
    .en(en), .trim(trim), .vout(vout)
  );

  task automatic settle_code(input logic [3:0] code);
    trim = code;
    #(50e3);
    $fdisplay(outputs, "%0d %.9e", $signed(code), vout);
  endtask

  initial begin
    supply_v = `LODEN_VDD;
    vdd = supply_v;
    samples = $fopen("tone_model.txt", "w");

    #10 en = 1'b1;

    // supply tone
    for (longint index = 0; index < longint'(settle + window) * decimate; index++) begin
      vdd = supply_v + tone_v * $sin(2.0 * pi * tone_hz * index * update_s);
      if (index >= longint'(settle) * decimate && index % decimate == 0)
        $fdisplay(samples, "%.9e %.9e %.9e %.9e", index * update_s, vdd, index * update_s, vout);
      #(update_s * 1e9);
    end
    vdd = supply_v;
    $fclose(samples);

    // trim direction at DC
    if (codes) begin
      outputs = $fopen("codes.txt", "w");
      settle_code(4'b1000);
      settle_code(4'b0000);
      settle_code(4'b0111);
      $fclose(outputs);
    end
    $finish;
  end

endmodule
