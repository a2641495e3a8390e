* loden load release testbench
* ----------------------------------------------------------------------------
* release.sp  5 mA to 50 uA in 1 us, outside the specified step
* ----------------------------------------------------------------------------

.include netlist/loden.spice
.include benches/supply.spice

ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_src en 100
iload vout 0 pwl(0 0 10u 0 11u 5m 30u 5m 31u 50u)

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

.control
set num_threads=1
save v(vout)
tran 5n 70u
meas tran v_heavy avg v(vout) from=28u to=30u
meas tran v_light avg v(vout) from=68u to=70u
meas tran v_max max v(vout) from=30u to=70u
let release_overshoot_mv = (v_max - v_light) * 1000
echo "release_overshoot_mv = $&release_overshoot_mv"
let band = 0.01 * v_light
let error = abs(v(vout) - v_light)
meas tran t_settle when error=$&band cross=last from=30u to=70u
let release_settle_us = (t_settle - 30u) * 1e6
echo "release_settle_us = $&release_settle_us"
.endc
.end
