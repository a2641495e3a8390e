* loden reference filter start-up testbench
* ----------------------------------------------------------------------------
* refstart.sp  start-up with C_nr discharged, and a reference that comes late
* ----------------------------------------------------------------------------

.include netlist/loden.spice
.include benches/supply.spice

* Enable rises 10 ns into the run, drops at 30 us and rises again at 35 us.
* The second case moves it to 1 us and holds it high.
ven en_src 0 pwl(0 0 10n 0 11n {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd})
ren en_src en 100

rload vout 0 1.4k

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

* An operating point would charge C_nr through R_nr, so the filtered node is
* held at 0 V for the initial solution and released at the start.
.ic v(x1.xcore.ref_f)=0

.control
set num_threads=1
save v(vout) v(vref) v(x1.xcore.ref_f)

* ----------------------------------------------------------------------------
* Enable with C_nr at 0 V, then again after 5 us low
* ----------------------------------------------------------------------------
tran 5n 60u
meas tran vout_end avg v(vout) from=28u to=30u
let band = 0.01 * vout_end
let error = abs(v(vout) - vout_end)
meas tran t_first when error=$&band cross=last from=0 to=30u
let startup_cold_us = (t_first - 11n) * 1e6
echo "startup_cold_us = $&startup_cold_us"
meas tran vout_again avg v(vout) from=58u to=60u
let error = abs(v(vout) - vout_again)
meas tran t_again when error=$&band cross=last from=35u to=60u
let startup_cold_us = (t_again - 35.001u) * 1e6
echo "startup_cold_us = $&startup_cold_us"

* what the filtered node holds against the pin once enabled
meas tran offset_end avg v(x1.xcore.ref_f) from=28u to=30u
meas tran pin_end avg v(vref) from=28u to=30u
let ref_error_mv = 1000 * (offset_end - pin_end)
echo "ref_error_mv = $&ref_error_mv"
set vout_goal = $&vout_end
destroy all

* ----------------------------------------------------------------------------
* Reference rising from 0 V at 20 us to 0.9 V at 30 us, enabled at 1 us
* ----------------------------------------------------------------------------
alter @vref[pwl] = [ 0 0 20u 0 30u 0.9 ]
let supply_level = @vsupply[dc]
alter @ven[pwl] = [ 0 0 1u 0 1.001u $&supply_level ]
tran 5n 60u
let vout_target = $vout_goal
let band = 0.01 * vout_target
let error = abs(v(vout) - vout_target)
meas tran t_late when error=$&band cross=last from=20u to=60u
let startup_late_us = (t_late - 30u) * 1e6
echo "startup_late_us = $&startup_late_us"

* the residual that the filter is left to settle over seconds
meas tran vout_late avg v(vout) from=58u to=60u
let late_error_pct = abs(vout_late / vout_target - 1) * 100
echo "late_error_pct = $&late_error_pct"
meas tran offset_late avg v(x1.xcore.ref_f) from=58u to=60u
meas tran pin_late avg v(vref) from=58u to=60u
let ref_error_mv = 1000 * (offset_late - pin_late)
echo "ref_error_mv = $&ref_error_mv"
.endc
.end
