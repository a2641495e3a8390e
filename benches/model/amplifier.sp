* ----------------------------------------------------------------------------
* amplifier.sp  error amplifier at the 5 mA operating point
* ----------------------------------------------------------------------------
* pg and fb are held at the regulator's own operating point, so the current
* into vpg is the amplifier's output current with the loop closed.

vsupply vdd 0 {vdd}
vref ref_src 0 dc 0.9
rref ref_src ref 1k
ven en 0 {vdd}
ven_b en_b 0 0
vfb fb 0 dc {fb_op}
vpg pg_src 0 dc {pg_op}
rpg pg_src pg 1

xbias vdd 0 en_b pbias nbias loden_bias
xea vdd 0 en en_b ref fb pbias nbias pg servo servo loden_ea

.control
set num_threads=1

* transconductance and its second pole
alter vfb acmag=1
ac dec 40 100 100meg
let gm = i(vpg)
let gm_low = real(gm[0])
let lag = 180 / pi * cph(gm / gm_low)
meas ac pole_hz when lag=-45 fall=1
echo "gm_ea_s = $&gm_low"
echo "pole_ea_hz = $&pole_hz"
alter vfb acmag=0

* output conductance and capacitance
alter vpg acmag=1
ac dec 10 1k 10meg
let conductance_f = real(-i(vpg))
let capacitance_f = imag(-i(vpg)) / (2 * pi * frequency)
meas ac conductance find conductance_f at=10k
meas ac capacitance find capacitance_f at=1meg
echo "go_ea_s = $&conductance"
echo "c_ea_f = $&capacitance"
alter vpg acmag=0

* supply term into pg
alter vsupply acmag=1
ac dec 10 100 10k
let supply_f = real(i(vpg))
meas ac supply_low find supply_f at=100
echo "gsup_ea_s = $&supply_low"
alter vsupply acmag=0

* large-signal curve, output current against the error at fb
op
let fb_level = v(fb)
let low = fb_level - 0.15
let high = fb_level + 0.15
set fb_value = $&fb_level
set low_value = $&low
set high_value = $&high
dc vfb $low_value $high_value 0.5m
let error = v(fb) - $fb_value
let current = i(vpg)
wrdata amplifier_curve.txt error current

* full-steer currents
alter vfb dc = 1.0
op
let source_current = i(vpg)
echo "source_current_a = $&source_current"
alter vfb dc = 0.8
op
let sink_current = -i(vpg)
echo "sink_current_a = $&sink_current"

* lowest pg, with nothing but the amplifier on it
alter rpg = 1e12
op
let pg_floor = v(pg)
echo "pg_min_v = $&pg_floor"
.endc
.end
