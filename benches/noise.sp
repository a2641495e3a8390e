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

* A noisy reference for the second run: a resistor's noise, scaled by a
* transconductance into the pin through the 1 kohm source, gives 200 nV/rtHz
* at the pin (1 Mohm at 27 C is 128.7 nV/rtHz). Its gain is 0 in the first run.
rnoise_ref ref_noise 0 1meg temp=27
gnoise_ref 0 vref ref_noise 0 0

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

* Leakage into the filtered node, at the output. The operating point is the
* settled state, which a transient of microseconds cannot reach through R_nr.
let leak_offset_mv = 1000 * (v(x1.xcore.ref_f) - v(vref)) * v(vout) / v(x1.xcore.ref_f)
echo "leak_offset_mv = $&leak_offset_mv"

* Closed-loop gain from the pair's reference gate, because the filter keeps
* the pin's own signal from the output above a few millihertz
ac dec 1 100 100
let gain_low = mag(v(vout) / v(x1.xcore.ref_f))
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

* again with a 200 nV/rtHz reference at the pin
alter @gnoise_ref[gain] = 1.5541e-3
noise v(vout) vref dec 20 10 100k 1
let vn_ref200_uvrms = sqrt(onoise_total) * 1e6
echo "vn_ref200_uvrms = $&vn_ref200_uvrms"
.endc
.end
