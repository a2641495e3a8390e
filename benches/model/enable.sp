* ----------------------------------------------------------------------------
* enable.sp  delay from enable to the amplifier's full pull-down
* ----------------------------------------------------------------------------
* The output starts at 0 V, so fb is held at vss and the amplifier steers
* its whole current into pulling pg down once the bias and servo are up.

vsupply vdd 0 {vdd}
vref ref_src 0 dc 0.9
rref ref_src ref 1k
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 100
ven_b en_b_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren_b en_b_src en_b 100
vfb fb 0 dc 0
vpg pg 0 dc {pg_op}

xbias vdd 0 en_b pbias nbias loden_bias
xea vdd 0 en en_b ref fb pbias nbias pg servo servo loden_ea

.control
set num_threads=1
save i(vpg)
tran 5n 21u
let sink = -i(vpg)
meas tran sink_final avg sink from=19u to=21u
let half = sink_final / 2
meas tran release when sink=$&half rise=1
let delay = release - 1u
echo "t_enable_s = $&delay"
.endc
.end
