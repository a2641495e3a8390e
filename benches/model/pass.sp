* ----------------------------------------------------------------------------
* pass.sp  pass device at the 5 mA and light-load operating points
* ----------------------------------------------------------------------------
* i_light is the pass current at the 50 uA load, divider included. vlight
* carries it into .control as a node voltage.

vsupply vdd 0 {vdd}
vpg pg 0 dc {pg_op}
vout vout 0 dc {vout_op}
vlight light 0 dc {i_light}

xpass vdd pg vout loden_pass

.control
set num_threads=1

op
let drain_current = i(vout)
let source_gate = v(vdd) - v(pg)
echo "i_pass_a = $&drain_current"
echo "vsg_pass_v = $&source_gate"

* gate transconductance, gate capacitance and the drain's charge against
* the gate
alter vpg acmag=1
ac dec 10 100 10meg
let gm_f = -real(i(vout))
let cgate_f = imag(-i(vpg)) / (2 * pi * frequency)
let cdg_f = imag(i(vout)) / (2 * pi * frequency)
meas ac gm_low find gm_f at=100
meas ac cgate find cgate_f at=1meg
meas ac cdg find cdg_f at=1meg
echo "gm_p_s = $&gm_low"
echo "cdg_p_f = $&cdg"
set gate_total = $&cgate
set drain_gate = $&cdg
alter vpg acmag=0

* output conductance, drain capacitance and the gate's charge against the
* drain. The charges are not reciprocal: in saturation the gate barely
* sees the drain, while the drain sees the gate through the channel.
alter vout acmag=1
ac dec 10 100 10meg
let gds_f = -real(i(vout))
let cout_f = -imag(i(vout)) / (2 * pi * frequency)
let cgd_f = imag(i(vpg)) / (2 * pi * frequency)
meas ac gds_low find gds_f at=100
meas ac cout find cout_f at=1meg
meas ac cgd find cgd_f at=1meg
let cgs = $gate_total - cgd
let cdb = cout - $drain_gate
echo "gds_p_s = $&gds_low"
echo "cgs_p_f = $&cgs"
echo "cgd_p_f = $&cgd"
echo "cdb_p_f = $&cdb"
alter vout acmag=0

* gate voltage and gm at the light current, same source-drain voltage
op
let supply = v(vdd)
let target = v(light)
set supply_value = $&supply
set target_value = $&target
dc vpg 0 $supply_value 0.5m
let drain_current = i(vout)
meas dc pg_light when drain_current=$target_value
alter vpg dc = $&pg_light
op
let light_current = i(vout)
echo "i_pass_light_a = $&light_current"
alter vpg acmag=1
ac dec 10 100 1k
let gm_f = -real(i(vout))
meas ac gm_light find gm_f at=100
echo "gm_p_light_s = $&gm_light"
alter vpg acmag=0

* on-resistance with the gate at vss, for the dropout limit
alter vpg dc = 0
alter vout dc = {vdd - 0.1}
op
let on_resistance = 0.1 / i(vout)
echo "r_on_ohm = $&on_resistance"
.endc
.end
