* loden load step testbench
* ----------------------------------------------------------------------------
* loadstep.sp  0.5 to 5 mA and back with 1 us edges
* ----------------------------------------------------------------------------

.include netlist/loden.spice
.include benches/supply.spice

ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src en 100
* The sink starts once the output is up, because an ideal sink drags a
* disabled output below ground.
iload vout 0 pwl(0 0 10u 0 11u 0.5m 30u 0.5m 31u 5m 60u 5m 61u 0.5m)

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

.control
set num_threads=1
save v(vout)
tran 5n 90u

* curve for the datasheet
wrdata loadstep.txt v(vout)

* levels before each edge and at the end of each step
meas tran v_light avg v(vout) from=28u to=30u
meas tran v_heavy avg v(vout) from=58u to=60u
meas tran v_end avg v(vout) from=88u to=90u
meas tran v_min min v(vout) from=30u to=60u
meas tran v_max max v(vout) from=60u to=90u
let undershoot_mv = (v_light - v_min) * 1000
let overshoot_mv = (v_max - v_heavy) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

* settling into 1% of the final level, from the start of each edge
let band = 0.01 * v_heavy
let error_rise = abs(v(vout) - v_heavy)
meas tran t_rise when error_rise=$&band cross=last from=30u to=60u
let band = 0.01 * v_end
let error_fall = abs(v(vout) - v_end)
meas tran t_fall when error_fall=$&band cross=last from=60u to=90u
let settle_rise_us = (t_rise - 30u) * 1e6
let settle_fall_us = (t_fall - 60u) * 1e6
echo "settle_us = $&settle_rise_us"
echo "settle_us = $&settle_fall_us"
.endc
.end
