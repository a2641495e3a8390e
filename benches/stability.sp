* loden loop stability testbench
* ----------------------------------------------------------------------------
* stability.sp  main and servo loop gain at four loads
* ----------------------------------------------------------------------------

.include netlist/loden.spice
.include benches/supply.spice

ven en_src 0 {vdd}
ren en_src en 100
iload vout 0 1m

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* Each loop is closed for DC by a 0 V source, so both sides keep their real
* loads. The loop gain comes from a voltage and a current injection at the
* same point (Middlebrook's double injection), because neither side of
* either break is a clean voltage source.

vinj_main fb_gate fb_tap dc 0 ac 0
iinj_main 0 fb_gate dc 0 ac 0
vinj_servo tail servo dc 0 ac 0
iinj_servo 0 tail dc 0 ac 0

x1 vdd 0 vref vout en trim0 trim1 trim2 trim3 fb_tap fb_gate servo tail loden_core

.control
set num_threads=1
let loads = vector(4)
let loads[0] = 50u
let loads[1] = 200u
let loads[2] = 1m
let loads[3] = 5m
let index = 0

while index < 4
  let load = loads[index]
  alter iload dc = $&load
  op
  let vout_op = v(vout)
  echo "vout_op_v = $&vout_op"

  * main loop, voltage then current injection
  alter vinj_main acmag = 1
  ac dec 20 10 1g
  let tv = -v(fb_tap) / v(fb_gate)
  set voltage_plot = $curplot
  alter vinj_main acmag = 0
  alter iinj_main acmag = 1
  ac dec 20 10 1g
  let ti = i(vinj_main) / (1 - i(vinj_main))
  alter iinj_main acmag = 0
  let loopgain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  meas ac fc_hz when gain_db=0 fall=1
  meas ac phase_fc find phase_deg at=$&fc_hz
  let pm_deg = 180 + phase_fc
  let fc_mhz = fc_hz / 1e6
  let lf_gain_db = gain_db[0]
  echo "pm_deg = $&pm_deg"
  echo "crossover_mhz = $&fc_mhz"
  echo "dc_loop_gain_db = $&lf_gain_db"

  * main loop curves, one file a load
  if index eq 0
    wrdata loop_gain_50u.txt gain_db phase_deg
  end
  if index eq 1
    wrdata loop_gain_200u.txt gain_db phase_deg
  end
  if index eq 2
    wrdata loop_gain_1m.txt gain_db phase_deg
  end
  if index eq 3
    wrdata loop_gain_5m.txt gain_db phase_deg
  end

  * gain margin where the phase passes -180 degrees, if it does
  let beyond = phase_deg lt -180
  if mean(beyond) gt 0
    let gain_margin_db = -vecmax(gain_db * beyond - 1000 * (1 - beyond))
    echo "gain_margin_db = $&gain_margin_db"
  end
  destroy all

  * servo loop, main loop closed
  alter vinj_servo acmag = 1
  ac dec 20 1 1g
  let tv = -v(servo) / v(tail)
  set voltage_plot = $curplot
  alter vinj_servo acmag = 0
  alter iinj_servo acmag = 1
  ac dec 20 1 1g
  let ti = i(vinj_servo) / (1 - i(vinj_servo))
  alter iinj_servo acmag = 0
  let loopgain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  meas ac servo_fc_hz when gain_db=0 fall=1
  meas ac servo_phase_fc find phase_deg at=$&servo_fc_hz
  let servo_pm_deg = 180 + servo_phase_fc
  let servo_fc_khz = servo_fc_hz / 1e3
  echo "servo_pm_deg = $&servo_pm_deg"
  echo "servo_crossover_khz = $&servo_fc_khz"
  destroy all

  let index = index + 1
end
.endc
.end
