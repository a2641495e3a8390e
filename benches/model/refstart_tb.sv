// ----------------------------------------------------------------------------
// refstart_tb.sv  model start-up with C_nr discharged, and a late reference
// ----------------------------------------------------------------------------
// Same timing as benches/refstart.sp, late = 1 for the late reference.
// Writes refstart_model.txt (time, vout) and refstart_filter.txt (time,
// ref_f less vref).

`timescale 1ns / 1ps
`include "loden_params.svh"

module refstart_tb #(
  parameter real step_s   = 1e-9,
  parameter real sample_s = 1e-9,
  parameter real load_ohm = 1.4e3,
  parameter bit  late     = 1'b0
);

  real        vdd;
  real        vss = 0.0;
  real        vref = 0.9;
  real        iload = 0.0;
  logic       en = 1'b0;
  logic [3:0] trim = 4'b0000;
  real        vout;
  integer     samples;
  integer     filter;

  loden #(`LODEN_PARAMS, .step_s(step_s)) dut (
    .vdd(vdd), .vss(vss), .vref(vref), .iload(iload),
    .en(en), .trim(trim), .vout(vout)
  );

  // enable and reference against time, in seconds
  function automatic logic enable_at(input real time_s);
    if (late) return time_s >= 1e-6;
    return time_s >= 10e-9 && (time_s < 30e-6 || time_s >= 35e-6);
  endfunction

  function automatic real reference_at(input real time_s);
    if (!late || time_s >= 30e-6) return 0.9;
    if (time_s < 20e-6) return 0.0;
    return 0.9 * (time_s - 20e-6) / 10e-6;
  endfunction

  // The resistor's current follows the output one sample late.
  initial begin
    vdd = `LODEN_VDD;
    samples = $fopen("refstart_model.txt", "w");
    filter  = $fopen("refstart_filter.txt", "w");
    for (int index = 0; index <= 60e-6 / sample_s; index++) begin
      en    = enable_at(index * sample_s);
      vref  = reference_at(index * sample_s);
      iload = vout / load_ohm;
      #(sample_s * 1e9);
      $fdisplay(samples, "%.9e %.9e", (index + 1) * sample_s, vout);
      $fdisplay(filter, "%.9e %.9e", (index + 1) * sample_s, dut.ref_v - vref);
    end
    $fclose(samples);
    $fclose(filter);
    $finish;
  end

endmodule
