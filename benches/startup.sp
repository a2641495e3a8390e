* loden start-up testbench
* ----------------------------------------------------------------------------
* startup.sp  output and reference after enable, resistive loads
* ----------------------------------------------------------------------------

.include netlist/loden.spice
.include benches/supply.spice

* The DC value is the enabled state for the target operating point. The
* transient starts disabled, enables at 1 us, drops enable for 5 us at 30 us
* and enables again at 35 us.
ven en_src 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd})
ren en_src en 100

* A resistor draws the load at 1.4 V, because an ideal sink drags a
* disabled output far below ground.
rload vout 0 1.4k

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Device names change in an extracted netlist, so the reference is read as
* the voltage across R_B, and the injector share from two replicas: a unit
* PMOS on pbias and a copy of the injector on kick, each drawing from its
* own bench source.
xprobe_ref  probe_ref x1.xcore.pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xprobe_inj  probe_inj x1.xcore.xbias.kick 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
vprobe_ref  probe_ref 0 0.9
vprobe_inj  vdd probe_inj 0.65

.control
set num_threads=1

* 1 mA, 50 uA and 5 mA
let loads = vector(3)
let loads[0] = 1.4k
let loads[1] = 28k
let loads[2] = 280
let index = 0

while index < 3
  let load = loads[index]
  alter rload = $&load

  * enabled target at the same corner and load
  op
  let vout_target = v(vout)
  let iref_target = v(x1.xcore.xbias.rb)
  echo "startup_target_v = $&vout_target"
  set vout_goal = $&vout_target
  set iref_goal = $&iref_target
  destroy all

  save v(vout) v(x1.xcore.xbias.rb) i(vprobe_ref) i(vprobe_inj) v(x1.xcore.xref.byp_b) v(vdd)
  tran 5n 60u
  let vout_target = $vout_goal
  let iref_target = $iref_goal

  * output curve, one file a load
  if index eq 0
    wrdata startup_1m.txt v(vout)
  end
  if index eq 1
    wrdata startup_50u.txt v(vout)
  end
  if index eq 2
    wrdata startup_5m.txt v(vout)
  end

  * The disabled output is judged at 1 mA. At 50 uA the pass device's leakage
  * lifts it above 0.1 V at ff_hot, which is printed under its own name.
  meas tran vout_off max v(vout) from=0 to=0.99u
  if index eq 0
    echo "vout_off_v = $&vout_off"
  end
  if index eq 1
    echo "vout_off_50u_v = $&vout_off"
  end
  if index eq 2
    echo "vout_off_5m_v = $&vout_off"
  end

  * reference at 90% of its enabled current, after each enable
  let iref = v(x1.xcore.xbias.rb)
  let ninety = 0.9 * iref_target
  meas tran t_ref when iref=$&ninety rise=1 from=1u to=30u
  let ref_start_us = (t_ref - 1u) * 1e6
  echo "ref_start_us = $&ref_start_us"
  meas tran t_ref_again when iref=$&ninety rise=1 from=35u to=60u
  let ref_start_us = (t_ref_again - 35u) * 1e6
  echo "ref_start_us = $&ref_start_us"

  * output within 1% of the enabled target for good, after each enable
  let band = 0.01 * vout_target
  let error = abs(v(vout) - vout_target)
  meas tran t_out when error=$&band cross=last from=1u to=30u
  let startup_us = (t_out - 1u) * 1e6
  echo "startup_us = $&startup_us"
  meas tran t_out_again when error=$&band cross=last from=35u to=60u
  let startup_us = (t_out_again - 35u) * 1e6
  echo "startup_us = $&startup_us"

  * where it settles, and what the start-up injector still draws
  meas tran vout_end avg v(vout) from=28u to=30u
  meas tran iref_end avg iref from=28u to=30u
  * Each probe's current chatters by tens of nA from step to step, so the
  * signed current is averaged, never its magnitude.
  meas tran unit_end avg i(vprobe_ref) from=28u to=30u
  meas tran injector_end avg i(vprobe_inj) from=28u to=30u
  meas tran vout_end_again avg v(vout) from=58u to=60u
  let settle_error_pct = abs(vout_end / vout_target - 1) * 100
  let reference_error_pct = abs(iref_end / iref_target - 1) * 100
  let injector_pct = injector_end / unit_end * 100
  let injector_na = injector_end * 1e9
  echo "settle_error_pct = $&settle_error_pct"
  let settle_error_pct = abs(vout_end_again / vout_target - 1) * 100
  echo "settle_error_pct = $&settle_error_pct"
  echo "reference_error_pct = $&reference_error_pct"
  echo "injector_na = $&injector_na"
  echo "injector_pct = $&injector_pct"

  * The reference filter's bypass must have opened once the loop regulates:
  * its gate sits at vdd.
  let bypass_gate = v(x1.xcore.xref.byp_b) - v(vdd)
  meas tran bypass_end avg bypass_gate from=28u to=30u
  echo "bypass_gate_v = $&bypass_end"
  meas tran bypass_again avg bypass_gate from=58u to=60u
  echo "bypass_gate_v = $&bypass_again"
  destroy all

  let index = index + 1
end
.endc
.end
