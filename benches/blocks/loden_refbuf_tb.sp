loden_refbuf block testbench
* ----------------------------------------------------------------------------
* loden_refbuf_tb.sp  bypass thresholds over 30 mismatch seeds
* ----------------------------------------------------------------------------
* The pin and the filtered node are held by ideal sources, so the bypass
* switch only carries current between them. The pin is ramped, because at DC
* the comparator's own copy of ref (ref_c, behind a second pseudo-resistor)
* would sit between ref and the pin, where junction and channel leakage meet.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include build/loden_bias.spice
.include build/loden_refbuf.spice

.param vdd = 1.8
.temp 27
.option num_threads=1

vsupply vdd   0 {vdd}
vpin    vref  0 pwl(0 0.9 2u 0.9 22u 0.91 62u 0.89 82u 0.9)
vfilter ref   0 0.9
vfb     fb    0 pwl(0 0.9 82u 0.9 84u 0.82 124u 0.9)
ven_b   en_b  0 0
xbias   vdd 0 en_b pbias nbias loden_bias
xref    vdd 0 en_b pbias vref fb ref loden_refbuf

.control
set num_threads=1
let seeds = 30
let close_up = 0 * vector(30)
let open_up = 0 * vector(30)
let close_down = 0 * vector(30)
let open_down = 0 * vector(30)
let regulated = 0 * vector(30)
let seed = 0
while seed < seeds
  setseed $&seed
  reset

  * pin up out of the window, down past the other side and back, then fb
  * from 80 mV below ref up to it
  tran 20n 124u
  meas tran pin_close_up find v(vref) when v(xref.byp_b)=0.9 fall=1 from=2u to=22u
  meas tran pin_open_up find v(vref) when v(xref.byp_b)=0.9 rise=1 from=22u to=42u
  meas tran pin_close_down find v(vref) when v(xref.byp_b)=0.9 fall=1 from=42u to=62u
  meas tran pin_open_down find v(vref) when v(xref.byp_b)=0.9 rise=1 from=62u to=82u
  meas tran fb_open find v(fb) when v(xref.byp_b)=0.9 rise=1 from=84u to=124u

  let close_up[seed] = 1000 * (pin_close_up - 0.9)
  let open_up[seed] = 1000 * (pin_open_up - 0.9)
  let close_down[seed] = 1000 * (0.9 - pin_close_down)
  let open_down[seed] = 1000 * (0.9 - pin_open_down)
  let regulated[seed] = 1000 * (0.9 - fb_open)
  destroy all
  let seed = seed + 1
end

* thresholds in mV from the centre, mean and spread over the seeds
foreach name close_up open_up close_down open_down regulated
  let mean = mean($name)
  let spread = sqrt(mean(($name - mean) * ($name - mean)))
  let least = vecmin($name)
  echo "{$name}_mean_mv = $&mean"
  echo "{$name}_sigma_mv = $&spread"
  echo "{$name}_least_mv = $&least"
end
.endc
.end
