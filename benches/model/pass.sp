* ----------------------------------------------------------------------------
* pass.sp  pass device at the 5 mA operating point
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vpg pg 0 dc {pg_op}
vout vout 0 dc {vout_op}

xpass vdd pg vout loden_pass

.control
set num_threads=1

op
let drain_current = i(vout)
let source_gate = v(vdd) - v(pg)
echo "i_pass_a = $&drain_current"
echo "vsg_pass_v = $&source_gate"

* gate transconductance and gate capacitances
alter vpg acmag=1
ac dec 10 100 10meg
let gm_f = -real(i(vout))
let cgate_f = imag(-i(vpg)) / (2 * pi * frequency)
let cgd_f = imag(i(vout)) / (2 * pi * frequency)
meas ac gm_low find gm_f at=100
meas ac cgate find cgate_f at=1meg
meas ac cgd find cgd_f at=1meg
let cgs = cgate - cgd
echo "gm_p_s = $&gm_low"
echo "cgs_p_f = $&cgs"
echo "cgd_p_f = $&cgd"
set gate_drain = $&cgd
alter vpg acmag=0

* output conductance and drain capacitance
alter vout acmag=1
ac dec 10 100 10meg
let gds_f = -real(i(vout))
let cout_f = -imag(i(vout)) / (2 * pi * frequency)
meas ac gds_low find gds_f at=100
meas ac cout find cout_f at=1meg
let cdb = cout - $gate_drain
echo "gds_p_s = $&gds_low"
echo "cdb_p_f = $&cdb"
alter vout acmag=0

* on-resistance with the gate at vss, for the dropout limit
alter vpg dc = 0
alter vout dc = {vdd - 0.1}
op
let on_resistance = 0.1 / i(vout)
echo "r_on_ohm = $&on_resistance"
.endc
.end
