* loden output noise testbench
* ----------------------------------------------------------------------------
* noise.sp  integrated output noise at 1 mA, 10 Hz to 100 kHz
* ----------------------------------------------------------------------------

.include netlist/loden.spice
.include benches/supply.spice

ven en_src 0 {vdd}
ren en_src en 100
iload vout 0 1m

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 loden

* KLU gives wrong noise, so the sparse solver is kept
.option sparse

.control
set num_threads=1
set sqrnoise
alter vref acmag=1

* operating point
op
let vout_op_v = v(vout)
echo "vout_op_v = $&vout_op_v"

* closed-loop gain from the reference
ac dec 1 100 100
let gain_low = mag(v(vout))
set gain_value = $&gain_low

* noise with the contribution of every device
noise v(vout) vref dec 20 10 100k 1
setplot noise2
let vn_uvrms = sqrt(onoise_total) * 1e6
echo "vn_uvrms = $&vn_uvrms"
print all > noise_contrib.txt
echo "closed_loop_gain = $gain_value" >> noise_contrib.txt
echo "f_low = 10" >> noise_contrib.txt
echo "f_high = 100000" >> noise_contrib.txt

* density for the datasheet, in V^2/Hz under sqrnoise
wrdata noise_density.txt noise1.onoise_spectrum
.endc
.end
