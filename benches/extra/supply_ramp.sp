* loden supply ramp testbench
* ----------------------------------------------------------------------------
* supply_ramp.sp  supply from 0 to its corner value, enable high
* ----------------------------------------------------------------------------

.include netlist/loden.spice

* The supply, not the corner's fixed source, ramps here, and enable follows
* it through 100 ohm.
.param ramp_time = 100u
vsupply vdd 0 pwl(0 0 {ramp_time} {vdd})
vref ref_src 0 dc 0.9
rref ref_src vref 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
cload vout 0 100p
ren vdd en 100
rload vout 0 1.4k

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

* After a power-up the reference filter holds no charge. An operating point
* would charge it through R_nr, so both of its nodes start at 0 V.
.ic v(x1.xcore.ref_f)=0 v(x1.xcore.xref.ref_c)=0

.control
set num_threads=1
save v(vout)

* ramps of 100, 10 and 2 us, each followed by 50 us at the full supply
foreach ramp 100e-6 10e-6 2e-6
  alterparam ramp_time = $ramp
  reset
  let stop = $ramp + 50e-6
  tran 10n $&stop
  let last = stop - 5e-6
  meas tran v_final avg v(vout) from=$&last to=$&stop
  meas tran v_peak max v(vout) from=0 to=$&stop

  * settling after the ramp ends, against 1% of the final output
  let error = abs(v(vout) - v_final) / v_final
  meas tran t_out when error=0.01 cross=last
  let ramp_settle_us = (t_out - $ramp) * 1e6
  if ramp_settle_us < 0
    let ramp_settle_us = 0
  end
  let ramp_overshoot_mv = (v_peak - v_final) * 1000
  echo "ramp_us = $ramp"
  echo "ramp_peak_v = $&v_peak"
  echo "ramp_overshoot_mv = $&ramp_overshoot_mv"
  echo "ramp_settle_us = $&ramp_settle_us"
  destroy all
end
.endc
.end
