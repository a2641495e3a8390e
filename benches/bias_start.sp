* loden_bias start-up testbench
* ----------------------------------------------------------------------------
* bias_start.sp  reference start after enable, amplifier bias load
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* The DC value is the enabled state for the target operating point. The
* transient starts from the pulse's first value, disabled.
ven en_src 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren en_src en_b 100

xbias vdd 0 en_b pbias nbias loden_bias

* ----------------------------------------------------------------------------
* Error amplifier bias inputs
* ----------------------------------------------------------------------------
* M15 and M16 of loden_ea, unit PMOS on pbias with their drains in the servo
* node, held here at 0.7 V. Nothing loads nbias. The reference current is
* read as the current of M15 through vprobe, because the extracted netlist
* renumbers the devices inside the block.
xm15 m15_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xm16 servo pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vprobe m15_drain servo 0
vservo servo 0 0.7

.control
set num_threads=1

* enabled target at the same corner
op
let iref_target = i(vprobe)
let ref_target_ua = iref_target * 1e6
echo "ref_target_ua = $&ref_target_ua"
set iref_goal = $&iref_target

save i(vprobe)
tran 5n 21u
let iref_target = $iref_goal

* first rise through 90% of the enabled current
let iref = i(vprobe)
let ninety = 0.9 * iref_target
meas tran t_ref when iref=$&ninety rise=1 from=1u
let ref_start_us = (t_ref - 1u) * 1e6
echo "ref_start_us = $&ref_start_us"

* where it settles, and what flows while disabled
meas tran iref_end avg iref from=19u to=21u
meas tran iref_off avg iref from=0.5u to=0.99u
let ref_error_pct = abs(iref_end / iref_target - 1) * 100
let ref_off_na = iref_off * 1e9
echo "ref_error_pct = $&ref_error_pct"
echo "ref_off_na = $&ref_off_na"
.endc
.end
