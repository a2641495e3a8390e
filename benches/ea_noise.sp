* loden_ea input-referred noise testbench
* ----------------------------------------------------------------------------
* ea_noise.sp  error amplifier noise referred to the reference input
* ----------------------------------------------------------------------------

.include build/loden_bias.spice
.include build/loden_pass.spice
.include build/loden_comp.spice
.include benches/supply.spice

* ----------------------------------------------------------------------------
* Enables and load
* ----------------------------------------------------------------------------

ven        en_src     0  {vdd}
ren        en_src     en 100
ven_b      en_b_src   0  0
ren_b      en_b_src   en_b 100
ven_bias   bias_src   0  0
ren_bias   bias_src   en_b_bias 100
iload      vout       0  1m

* ----------------------------------------------------------------------------
* Amplifier, bias, pass device and compensation
* ----------------------------------------------------------------------------

xbias vdd 0 en_b_bias pbias nbias loden_bias
xea   vdd 0 en en_b vref fb pbias nbias pg servo servo loden_ea
xpass vdd pg vout loden_pass
xcomp vout pg loden_comp

* The divider is not part of the amplifier, so a noiseless VCVS closes the
* loop at the nominal ratio of 0.9 V to 1.4 V.
efb fb 0 vout 0 {0.9/1.4}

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

* noise referred to vref through the closed-loop gain
noise v(vout) vref dec 20 10 100k 1
setplot noise2
let vn_in_uvrms = sqrt(inoise_total) * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
.endc
.end
