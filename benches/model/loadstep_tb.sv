// ----------------------------------------------------------------------------
// loadstep_tb.sv  model under the 0.5 to 5 mA load step
// ----------------------------------------------------------------------------
// Same timing as benches/loadstep.sp. Writes loadstep_model.txt (time, vout).

`timescale 1ns / 1ps
`include "loden_params.svh"

module loadstep_tb #(
  parameter real step_s   = 1e-9,
  parameter real sample_s = 10e-9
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

  // load current against time, in seconds
  function automatic real load_at(input real time_s);
    if (time_s < 10e-6) return 0.0;
    if (time_s < 11e-6) return 0.5e-3 * (time_s - 10e-6) / 1e-6;
    if (time_s < 30e-6) return 0.5e-3;
    if (time_s < 31e-6) return 0.5e-3 + 4.5e-3 * (time_s - 30e-6) / 1e-6;
    if (time_s < 60e-6) return 5e-3;
    if (time_s < 61e-6) return 5e-3 - 4.5e-3 * (time_s - 60e-6) / 1e-6;
    return 0.5e-3;
  endfunction

  initial begin
    vdd = `LODEN_VDD;
    samples = $fopen("loadstep_model.txt", "w");
    for (int index = 0; index <= 90e-6 / sample_s; index++) begin
      en    = (index * sample_s >= 0.2e-6);
      iload = load_at(index * sample_s);
      #(sample_s * 1e9);
      $fdisplay(samples, "%.9e %.9e", (index + 1) * sample_s, vout);
    end
    $fclose(samples);
    $finish;
  end

endmodule
