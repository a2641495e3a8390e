// ----------------------------------------------------------------------------
// loden.sv  real-number model of the Loden regulator
// ----------------------------------------------------------------------------
// The load current is an input (iload), because a real-valued vout cannot
// carry the load's current back to the regulator. The amplifier compares the
// divided output with the filtered reference ref_f, not with the pin.

`timescale 1ns / 1ps

module loden #(
  // integration
  parameter real step_s        = 1e-9,

  // error amplifier, characterised at pg_ea_v and vdd_ea_v
  parameter real gm_ea_s       = 60e-6,
  parameter real pole_ea_hz    = 6.1e6,
  parameter real go_ea_s       = 48e-9,
  parameter real c_ea_f        = 16e-15,
  parameter real gsup_ea_s     = -1.5e-9,
  parameter real offset_ea_v   = -0.16e-3,
  parameter real source_ea_a   = 2.0e-6,
  parameter real sink_ea_a     = 2.0e-6,
  parameter real knee_source   = 4.0,
  parameter real knee_sink     = 4.0,
  parameter real pg_min_v      = 0.0,
  parameter real pg_ea_v       = 0.738,
  parameter real vdd_ea_v      = 1.8,
  parameter real t_enable_s    = 2.3e-6,

  // supply feed-forward into pg
  parameter real c_inj_f       = 6.9e-12,
  parameter real pole_inj_hz   = 1.8e6,

  // pass device, characterised at 5 mA
  parameter real i_pass_a      = 5.03e-3,
  parameter real vsg_pass_v    = 1.062,
  parameter real vsd_pass_v    = 0.4,
  parameter real gm_p_s        = 27.2e-3,
  parameter real gds_p_s       = 4.7e-3,
  parameter real cgs_p_f       = 318e-15,    // gate charge against the source
  parameter real cgd_p_f       = 8e-15,      // gate charge against the drain
  parameter real cdg_p_f       = 112e-15,    // drain charge against the gate
  parameter real cdb_p_f       = -7e-15,     // drain charge against the source
  parameter real n_pass        = 2.0,
  parameter real temp_c        = 27.0,

  // reference filter and its bypass, R_nr as simulated (gmin-limited)
  parameter real r_nr_ohm      = 247e9,
  parameter real c_nr_f        = 88e-12,     // all of ref_f against AC ground
  parameter real c_ref_sup_f   = 11e-15,     // of which from the supply
  parameter real r_switch_ohm  = 3.1e3,
  parameter real window_close_v = 4.8e-3,    // |vref - ref_f| that closes the bypass
  parameter real window_open_v = 3.2e-3,     // and that a closed one must fall inside
  parameter real regulation_v  = 30e-3,      // fb below ref_f that keeps it closed

  // compensation
  parameter real cc_f          = 5.28e-12,
  parameter real rz_ohm        = 2.0e3,

  // divider and trim
  parameter real r_divider_ohm = 47e3,
  parameter real ratio_code0   = 0.642831,
  parameter real ratio_step    = 0.001949,

  // load
  parameter real c_load_f      = 100e-12
) (
  input  real        vdd,
  input  real        vss,
  input  real        vref,
  input  real        iload,
  input  logic       en,
  input  logic [3:0] trim,
  output real        vout
);

  localparam real pi       = 3.141592653589793;
  localparam real boltzmann_per_charge = 8.617333e-5;

  // ==========================================================================
  // Pass device
  // ==========================================================================
  // Forward and reverse EKV currents with a drain-induced threshold shift,
  // fitted so that current, gm_p and gds_p equal the characterised ones.
  // The model bench fits n_pass to gm_p at the light-load current.

  real thermal_v;
  real spec_a;
  real vt_pass_v;
  real dibl;

  function automatic real ekv(input real x);
    return (x > 60.0) ? 0.25 * x * x : $pow($ln(1.0 + $exp(0.5 * x)), 2.0);
  endfunction

  function automatic real ekv_slope(input real x);
    real e;
    e = $exp(-0.5 * x);
    return (x > 60.0) ? 0.5 * x : $ln(1.0 + $exp(0.5 * x)) / (1.0 + e);
  endfunction

  // gm over current at the characterisation point, for a forward level x
  function automatic real gm_per_amp(input real x);
    real reverse;
    reverse = x - vsd_pass_v / thermal_v;
    return (ekv_slope(x) - ekv_slope(reverse))
           / ((ekv(x) - ekv(reverse)) * n_pass * thermal_v);
  endfunction

  initial begin
    real low;
    real high;
    real middle;
    real forward;
    real reverse;

    thermal_v = boltzmann_per_charge * (temp_c + 273.15);

    // gm/I falls as the forward level rises
    low  = -20.0;
    high = 200.0;
    repeat (100) begin
      middle = 0.5 * (low + high);
      if (gm_per_amp(middle) > gm_p_s / i_pass_a) low = middle;
      else high = middle;
    end
    forward = 0.5 * (low + high);
    reverse = forward - vsd_pass_v / thermal_v;

    spec_a    = i_pass_a / (ekv(forward) - ekv(reverse));
    dibl      = (gds_p_s - spec_a * ekv_slope(reverse) / thermal_v) / gm_p_s;
    vt_pass_v = vsg_pass_v + dibl * vsd_pass_v - n_pass * thermal_v * forward;
  end

  task automatic pass_device(input real vsg, input real vsd,
                             output real current, output real gm, output real gds);
    real forward;
    real reverse;
    forward = (vsg - vt_pass_v + dibl * vsd) / (n_pass * thermal_v);
    reverse = forward - vsd / thermal_v;
    current = spec_a * (ekv(forward) - ekv(reverse));
    gm      = spec_a * (ekv_slope(forward) - ekv_slope(reverse)) / (n_pass * thermal_v);
    gds     = dibl * gm + spec_a * ekv_slope(reverse) / thermal_v;
  endtask

  // ==========================================================================
  // Amplifier output stage
  // ==========================================================================
  // The drive x saturates at the full-steer current of its side as
  // x / (1 + |x / limit|^knee)^(1/knee), fitted to the amplifier's DC sweep.

  function automatic real saturate(input real drive, input real limit, input real knee);
    real ratio;
    ratio = $abs(drive) / limit;
    if (ratio < 1.0)
      return drive / $pow(1.0 + $pow(ratio, knee), 1.0 / knee);
    return ((drive < 0.0) ? -limit : limit) / $pow(1.0 + $pow(ratio, -knee), 1.0 / knee);
  endfunction

  // d saturate / d drive
  function automatic real saturate_slope(input real drive, input real limit, input real knee);
    real ratio;
    ratio = $abs(drive) / limit;
    if (ratio < 1.0)
      return $pow(1.0 + $pow(ratio, knee), -1.0 - 1.0 / knee);
    return $pow(ratio, -knee - 1.0) * $pow(1.0 + $pow(ratio, -knee), -1.0 - 1.0 / knee);
  endfunction

  // ==========================================================================
  // State
  // ==========================================================================

  real pg_v;           // pass gate
  real out_v;          // output, against vss
  real ref_v;          // filtered reference ref_f, against vss
  logic bypass;        // switch across R_nr closed
  real cc_v;           // across Cc, Rz side to vout
  real gm_current_a;   // amplifier current behind its second pole
  real inj_a;          // feed-forward current behind its pole
  real vdd_last_v;
  real enabled_s;
  logic released;

  initial begin
    pg_v         = 0.0;
    out_v        = 0.0;
    ref_v        = 0.0;
    bypass       = 1'b1;
    cc_v         = 0.0;
    gm_current_a = 0.0;
    inj_a        = 0.0;
    vdd_last_v   = 0.0;
    enabled_s    = 0.0;
    released     = 1'b0;
    vout         = 0.0;
  end

  // ==========================================================================
  // Time step
  // ==========================================================================

  always #(step_s * 1e9) begin : step
    real supply_v;
    real error_v;
    real drive_a;
    real amplifier_a;
    real amplifier_g;
    real pass_a;
    real pass_gm;
    real pass_gds;
    real gz;
    real rz_a;
    real a11, a12, a13, a21, a22, a23, a31, a32, a33;
    real f1, f2, f3;
    real det;
    real d1, d2, d3;
    real ratio;
    real window_v;
    real filter_ohm;

    supply_v = vdd - vss;

    // trim code is two's complement, and the output rises with it
    ratio = ratio_code0 - $itor($signed(trim)) * ratio_step;

    // Reference filter. The bypass is closed while disabled, while the pin
    // and ref_f differ by more than the window, whose edge moves in with
    // the bypass closed, and while fb is more than regulation_v below ref_f.
    // C_nr charges from the pin through R_nr, and through the switch too
    // while the bypass is closed, and takes the supply's share of charge.
    // The window's own copy of ref_f, behind a small switch and its own
    // capacitor, is left out, so the bypass lets go right at the window's
    // inner edge. After a late reference at tt the transistors let go about
    // 2 us later, with ref_f 0.26 mV from the pin against the model's 3.2 mV.
    window_v   = bypass ? window_open_v : window_close_v;
    bypass     = !en || $abs(vref - vss - ref_v) > window_v
                 || ratio * out_v < ref_v - regulation_v;
    filter_ohm = bypass ? 1.0 / (1.0 / r_nr_ohm + 1.0 / r_switch_ohm) : r_nr_ohm;
    ref_v      = ref_v + c_ref_sup_f / c_nr_f * (supply_v - vdd_last_v)
                 + (1.0 - $exp(-step_s / (filter_ohm * c_nr_f))) * (vref - vss - ref_v);

    // enable delay, output held low while disabled
    if (!en) begin
      enabled_s = 0.0;
      released  = 1'b0;
    end else if (!released) begin
      enabled_s = enabled_s + step_s;
      released  = (enabled_s >= t_enable_s);
    end

    if (!released) begin
      pg_v         = supply_v;
      out_v        = 0.0;
      cc_v         = supply_v;
      gm_current_a = 0.0;
      inj_a        = 0.0;
    end else begin

      // error amplifier: transconductance behind its second pole
      error_v      = ratio * out_v - ref_v - offset_ea_v;
      gm_current_a = gm_current_a + (1.0 - $exp(-2.0 * pi * pole_ea_hz * step_s))
                                    * (gm_ea_s * error_v - gm_current_a);
      drive_a      = gm_current_a + gsup_ea_s * (supply_v - vdd_ea_v)
                     - go_ea_s * (pg_v - pg_ea_v);
      if (drive_a >= 0.0) begin
        amplifier_a = saturate(drive_a, source_ea_a, knee_source);
        amplifier_g = go_ea_s * saturate_slope(drive_a, source_ea_a, knee_source);
      end else begin
        amplifier_a = saturate(drive_a, sink_ea_a, knee_sink);
        amplifier_g = go_ea_s * saturate_slope(drive_a, sink_ea_a, knee_sink);
      end

      // supply feed-forward: s Cx vdd behind its pole
      inj_a = inj_a + (1.0 - $exp(-2.0 * pi * pole_inj_hz * step_s))
                      * (c_inj_f * (supply_v - vdd_last_v) / step_s - inj_a);

      // pass device and Rz at the present state
      pass_device(supply_v - pg_v, supply_v - out_v, pass_a, pass_gm, pass_gds);
      gz   = 1.0 / rz_ohm;
      rz_a = gz * (pg_v - out_v - cc_v);

      // node equations at pg, vout and across Cc (linearly implicit Euler)
      f1 = amplifier_a + inj_a - rz_a + cgs_p_f * (supply_v - vdd_last_v) / step_s;
      f2 = pass_a + rz_a - iload - out_v / r_divider_ohm
           + cdb_p_f * (supply_v - vdd_last_v) / step_s;
      f3 = rz_a;

      a11 = (c_ea_f + cgs_p_f + cgd_p_f) / step_s + amplifier_g + gz;
      a12 = -cgd_p_f / step_s - gz;
      a13 = -gz;
      a21 = -cdg_p_f / step_s + pass_gm - gz;
      a22 = (c_load_f + cdg_p_f + cdb_p_f) / step_s + pass_gds + gz + 1.0 / r_divider_ohm;
      a23 = gz;
      a31 = -gz;
      a32 = gz;
      a33 = cc_f / step_s + gz;

      det = a11 * (a22 * a33 - a23 * a32)
          - a12 * (a21 * a33 - a23 * a31)
          + a13 * (a21 * a32 - a22 * a31);
      d1 = (f1 * (a22 * a33 - a23 * a32)
          - a12 * (f2 * a33 - a23 * f3)
          + a13 * (f2 * a32 - a22 * f3)) / det;
      d2 = (a11 * (f2 * a33 - a23 * f3)
          - f1 * (a21 * a33 - a23 * a31)
          + a13 * (a21 * f3 - f2 * a31)) / det;
      d3 = (a11 * (a22 * f3 - f2 * a32)
          - a12 * (a21 * f3 - f2 * a31)
          + f1 * (a21 * a32 - a22 * a31)) / det;

      pg_v  = pg_v + d1;
      out_v = out_v + d2;
      cc_v  = cc_v + d3;

      // amplifier swing
      if (pg_v > supply_v) pg_v = supply_v;
      if (pg_v < pg_min_v) pg_v = pg_min_v;
    end

    vdd_last_v = supply_v;
    vout       = vss + out_v;
  end

endmodule
