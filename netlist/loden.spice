* ----------------------------------------------------------------------------
* loden.spice  Loden regulator top level
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Core with the main loop and the servo loop open
* ----------------------------------------------------------------------------
* fb_tap is the divider's selected tap and fb_gate the input-pair gate.
* servo is the servo's comparison node and tail the tail-device gate.
* loden joins each pair; only the stability testbench opens them.

.subckt loden_core vdd vss vref vout en trim0 trim1 trim2 trim3 fb_tap fb_gate servo tail

* trim decoder and enable buffer
xtrim vdd vss en trim0 trim1 trim2 trim3 en_buf en_b
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+     sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 loden_trim

* bias reference
xbias vdd vss en_b pbias nbias loden_bias

* reference noise filter; ref_f drives the pair's gate
xref vdd vss en_b pbias vref fb_gate ref_f loden_refbuf

* error amplifier
xea vdd vss en_buf en_b ref_f fb_gate pbias nbias pg servo tail loden_ea

* pass device and compensation
xpass vdd pg vout loden_pass
xcomp vout pg loden_comp

* feedback divider
xdiv vdd vss vout fb_tap
+    sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+    sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 loden_div

* wire estimates between blocks
* pg runs across the pass array, about 150 um of metal 2
cw_pg      pg      vss 15f
cw_fb_tap  fb_tap  vss 4f
cw_fb_gate fb_gate vss 4f
cw_pbias   pbias   vss 8f
cw_nbias   nbias   vss 5f
cw_vref    vref    vss 4f
cw_ref_f   ref_f   vss 4f
cw_tail    tail    vss 3f

.ends loden_core

* ----------------------------------------------------------------------------
* Regulator
* ----------------------------------------------------------------------------

.subckt loden vdd vss vref vout en trim0 trim1 trim2 trim3
xcore vdd vss vref vout en trim0 trim1 trim2 trim3 fb fb servo servo loden_core
.ends loden
