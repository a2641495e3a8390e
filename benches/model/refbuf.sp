* ----------------------------------------------------------------------------
* refbuf.sp  reference filter: R_nr, C_nr, the bypass and its thresholds
* ----------------------------------------------------------------------------
* The filter drives the amplifier's pair, whose gate is part of the load at
* ref, with pg and fb held at the regulator's operating point. ref is held
* by a source at the pin's level, so the filter needs no operating point of
* its own. The bypass is open with fb at its operating point and closes
* once fb is pulled to vss, as it is before the loop regulates.

vsupply vdd 0 {vdd}
vpin vref 0 dc 0.9 pwl(0 0.9 1 0.9)
vfilter ref 0 dc 0.9
vfb fb 0 dc {fb_op} pwl(0 {fb_op} 1 {fb_op})
ven en 0 {vdd}
ven_b en_b 0 0
vpg pg_src 0 dc {pg_op}
rpg pg_src pg 1

xbias vdd 0 en_b pbias nbias loden_bias
xref vdd 0 en_b pbias vref fb ref loden_refbuf
xea vdd 0 en en_b ref fb pbias nbias pg servo servo loden_ea

* The window reads ref through a second pseudo-resistor onto its own
* capacitor, which follows ref over seconds, and the comparator pairs couple
* part of the pin's move onto it. The ramps below are far faster than that,
* as every move of the pin that the window has to catch is.

.control
set num_threads=1

* bypass open: byp_b at the supply
op
let bypass_open_v = v(xref.byp_b)
let fb_level = v(fb)
set fb_value = $&fb_level
echo "bypass_open_v = $&bypass_open_v"

* R_nr from the conductance between the pin and ref, read at 10 mHz.
* ngspice puts gmin (1e-12 S) across every junction, and four of them join
* ref to the pin's well, so a simulated R_nr reads at most about 250 Gohm.
alter vpin acmag=1
ac dec 5 10m 100k
let conductance_f = real(i(vfilter))
meas ac conductance_nr find conductance_f at=10m
let r_nr = 1 / conductance_nr
echo "r_nr_ohm = $&r_nr"
alter vpin acmag=0

* C_nr, everything at ref against AC ground, read at 1 kHz
alter vfilter acmag=1
ac dec 5 10m 100k
let capacitance_f = imag(-i(vfilter)) / (2 * pi * frequency)
meas ac capacitance_nr find capacitance_f at=1k
echo "c_nr_f = $&capacitance_nr"
alter vfilter acmag=0

* supply charge onto ref, mostly through the gate-drain overlap of the
* pair's device whose resistor-loaded drain follows the supply, read at
* 10 kHz
alter vsupply acmag=1
ac dec 5 10m 100k
let supply_f = imag(i(vfilter)) / (2 * pi * frequency)
meas ac capacitance_supply find supply_f at=10k
echo "c_ref_sup_f = $&capacitance_supply"
alter vsupply acmag=0

* bypass closed by the regulation flag, fb at vss
alter vfb dc = 0
op
let bypass_closed_v = v(xref.byp_b)
echo "bypass_closed_v = $&bypass_closed_v"
alter vpin acmag=1
ac dec 5 10m 100k
let conductance_f = real(i(vfilter))
meas ac conductance_switch find conductance_f at=10m
let r_switch = 1 / conductance_switch
echo "r_switch_ohm = $&r_switch"
alter vpin acmag=0
alter vfb dc = $fb_value

* window: the pin ramps 10 mV above ref and back, then 10 mV below and
* back, 100 us a ramp
alter @vpin[pwl] = [ 0 0.9 2u 0.9 102u 0.91 202u 0.9 302u 0.89 402u 0.9 ]
save v(vref) v(ref) v(fb) v(xref.byp_b)
tran 50n 402u 0 50n
let window_v = v(vref) - v(ref)
let gate_v = v(xref.byp_b)
wrdata refbuf_window.txt window_v gate_v

* regulation flag: fb ramps 80 mV below its operating point and back
alter @vpin[pwl] = [ 0 0.9 1 0.9 ]
let fb_low = $fb_value - 0.08
set fb_low_value = $&fb_low
alter @vfb[pwl] = [ 0 $fb_value 2u $fb_value 102u $fb_low_value 202u $fb_value ]
tran 50n 202u 0 50n
let regulation_v = v(fb) - v(ref)
let gate_v = v(xref.byp_b)
wrdata refbuf_regulation.txt regulation_v gate_v
.endc
.end
