* ----------------------------------------------------------------------------
* divider.sp  tap ratio at each of the 16 selects
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vout vout 0 dc {vout_op}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0

xdiv vdd 0 vout fb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+    sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 loden_div

.control
set num_threads=1
op
let supply = v(vdd)
set supply_value = $&supply

foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vsel$tap dc = $supply_value
  op
  let ratio = v(fb) / v(vout)
  echo "ratio_tap$tap = $&ratio"
  if $tap = 8
    let resistance = -v(vout) / i(vout)
    echo "r_divider_ohm = $&resistance"
  end
  alter vsel$tap dc = 0
end
.endc
.end
