* loden supply ramp testbench
* ----------------------------------------------------------------------------
* supply_ramp.sp  supply from 0 to its corner value in 100 us, enable high
* ----------------------------------------------------------------------------

.include netlist/loden.spice

* The supply, not the corner's fixed source, ramps here, and enable follows
* it through 100 ohm.
vsupply vdd 0 pwl(0 0 100u {vdd})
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

.control
set num_threads=1
save v(vout)
tran 10n 150u
meas tran v_final avg v(vout) from=145u to=150u
meas tran v_peak max v(vout) from=0 to=150u
let ramp_overshoot_mv = (v_peak - v_final) * 1000
echo "ramp_peak_v = $&v_peak"
echo "ramp_overshoot_mv = $&ramp_overshoot_mv"
.endc
.end
