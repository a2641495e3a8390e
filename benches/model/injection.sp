* ----------------------------------------------------------------------------
* injection.sp  supply feed-forward current into pg at 5 mA
* ----------------------------------------------------------------------------
* pg and fb are held at the regulator's operating point and en follows the
* supply, as the trim logic's enable buffer does in the regulator. The
* current into vpg is then all of the amplifier's supply current into pg.

vsupply vdd 0 {vdd}
vref ref_src 0 dc 0.9
rref ref_src ref 1k
ven_b en_b 0 0
vfb fb 0 dc {fb_op}
vpg pg_src 0 dc {pg_op}
rpg pg_src pg 1

xbias vdd 0 en_b pbias nbias loden_bias
xea vdd 0 vdd en_b ref fb pbias nbias pg servo servo loden_ea

.control
set num_threads=1
alter vsupply acmag=1
ac dec 40 100 100meg

* capacitive part, with the low-frequency conductance (gsup_ea_s) removed
let supply_f = i(vpg)
let conductance = real(supply_f[0])
let injected = supply_f - conductance
let capacitance_f = imag(injected) / (2 * pi * frequency)
meas ac c_inj find capacitance_f at=10k
echo "c_inj_f = $&c_inj"

* pole where the current falls 3 dB below s Cx, past any peaking
let roll_off = mag(injected) / (2 * pi * frequency * c_inj)
meas ac pole_inj when roll_off=0.7071 fall=1
echo "pole_inj_hz = $&pole_inj"
.endc
.end
