* loden_refbuf filter testbench
* ----------------------------------------------------------------------------
* refbuf_filter.sp  rejection of reference noise and own noise at ref
* ----------------------------------------------------------------------------

.include build/loden_bias.spice

* supply, and the specification's reference: 0.9 V through 1 kohm
vsupply vdd 0 {vdd}
vref ref_src 0 dc 0.9
rref ref_src vref 1k

* ----------------------------------------------------------------------------
* Enable, bias and feedback
* ----------------------------------------------------------------------------
* fb follows the filtered node through a noiseless VCVS, as a regulating loop
* holds it, so the bypass stays open at the operating point.

ven    en_b_src 0 0
ren    en_b_src en_b 100
xbias  vdd 0 en_b pbias nbias loden_bias
xref   vdd 0 en_b pbias vref fb ref loden_refbuf
efb    fb 0 ref 0 1

* the pair's gate as the filter's load
xpair  pair_d ref pair_s 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=4
+ ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
vpair_d pair_d 0 1.0
vpair_s pair_s 0 0.35

* KLU gives wrong noise, so the sparse solver is kept
.option sparse

.control
set num_threads=1
set sqrnoise
alter vref acmag=1

op
let bypass_gate_v = v(xref.byp_b) - v(vdd)
echo "bypass_gate_v = $&bypass_gate_v"

* reference noise reaching the pair's gate
ac dec 10 1e-4 100k
meas ac gain_1k find vdb(ref) at=1k
let rejection_1k_db = -gain_1k
echo "rejection_1k_db = $&rejection_1k_db"
meas ac corner_hz when vdb(ref)=-3 fall=1
echo "corner_hz = $&corner_hz"

* the filter's own noise at the pair's gate, the 1 kohm removed
noise v(ref) vref dec 20 10 100k 1
setplot noise2
let own_uvrms = sqrt(onoise_total - onoise_total_rref) * 1e6
echo "own_uvrms = $&own_uvrms"
.endc
.end
