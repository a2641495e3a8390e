// ----------------------------------------------------------------------------
// startup_tb.sv  model start-up into a resistive load
// ----------------------------------------------------------------------------
// Same timing as the first enable of benches/startup.sp. Writes
// startup_model.txt (time, vout).

`timescale 1ns / 1ps
`include "loden_params.svh"

module startup_tb #(
  parameter real step_s   = 1e-9,
  parameter real sample_s = 1e-9,
  parameter real load_ohm = 280.0
);

  real        vdd;
  real        vss = 0.0;
  real        vref = 0.9;
  real        iload = 0.0;
  logic       en = 1'b0;
  logic [3:0] trim = 4'b0000;
  real        vout;
  integer     samples;

  loden #(`LODEN_PARAMS, .step_s(step_s)) dut (
    .vdd(vdd), .vss(vss), .vref(vref), .iload(iload),
    .en(en), .trim(trim), .vout(vout)
  );

  // The resistor's current follows the output one sample late.
  initial begin
    vdd = `LODEN_VDD;
    samples = $fopen("startup_model.txt", "w");
    for (int index = 0; index <= 30e-6 / sample_s; index++) begin
      en    = (index * sample_s >= 1e-6);
      iload = vout / load_ohm;
      #(sample_s * 1e9);
      $fdisplay(samples, "%.9e %.9e", (index + 1) * sample_s, vout);
    end
    $fclose(samples);
    $finish;
  end

endmodule
