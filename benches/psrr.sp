* loden supply rejection testbench
* ----------------------------------------------------------------------------
* psrr.sp  rejection of supply ripple at 5 mA
* ----------------------------------------------------------------------------

.include netlist/loden.spice
.include benches/supply.spice

ven en_src 0 {vdd}
ren en_src en 100
iload vout 0 5m

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

.control
set num_threads=1
alter vsupply acmag=1

op
let vout_op_v = v(vout)
echo "vout_op_v = $&vout_op_v"

ac dec 20 100 10meg
let rejection = -db(v(vout))
meas ac rejection_10k find rejection at=10k
meas ac rejection_100k find rejection at=100k
meas ac rejection_1m find rejection at=1meg
echo "psrr_10k_db = $&rejection_10k"
echo "psrr_100k_db = $&rejection_100k"
echo "psrr_1m_db = $&rejection_1m"

* curve for the datasheet
wrdata psrr.txt rejection
.endc
.end
