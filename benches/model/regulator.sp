* ----------------------------------------------------------------------------
* regulator.sp  operating point and 10 kHz supply tone at 5 mA
* ----------------------------------------------------------------------------

vsupply vdd 0 dc {vdd} sin({vdd} 10m 10k)
vref ref_src 0 dc 0.9
rref ref_src vref 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
ven en 0 {vdd}
cload vout 0 100p
iload vout 0 5m

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

.control
set num_threads=1

* operating point the blocks are biased at
op
let vout_op = v(vout)
let pg_op = v(x1.xcore.pg)
let fb_op = v(x1.fb)
let ref_op = v(vref)
let ref_f_op = v(x1.xcore.ref_f)
let supply_current = -i(vsupply)
echo "vout_v = $&vout_op"
echo "pg_v = $&pg_op"
echo "fb_v = $&fb_op"
echo "ref_v = $&ref_op"
echo "ref_f_v = $&ref_f_op"
echo "supply_current_a = $&supply_current"

* small-signal rejection, for the records of the model
alter vsupply acmag=1
ac dec 10 100 10meg
let rejection = -db(v(vout))
wrdata rejection_transistor.txt rejection

* supply tone, read over four periods after 100 us
save v(vdd) v(vout)
tran 0.2u 500u 0 0.2u
linearize v(vdd) v(vout)
wrdata tone_transistor.txt v(vdd) v(vout)
.endc
.end
