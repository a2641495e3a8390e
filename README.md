# Loden

Loden is a capacitor-less low-dropout regulator for SKY130. It supplies
1.4 V from a 1.7 to 1.95 V input into 100 pF of on-chip load capacitance,
at 50 uA to 5 mA, for the column amplifiers and ramp generator of an image
sensor. Its headline figure is output noise, at most 45 uVrms from 10 Hz to
100 kHz.

The error amplifier loads its NMOS input pair with res_high_po resistors
instead of a current mirror. With gm1·RL near 13 the resistors add under a
twentieth of the pair's own noise power, where a mirror load adds about as
much as the pair. A pair of source-degenerated PMOS devices (M6 and M8)
with a degenerated NMOS mirror drives the pass gate, a common-mode servo
sets the first-stage tail, and Miller compensation from the output to the
pass gate sets the dominant pole. The amplifier and the bias reference are
drawn in Magic and simulated from their extracted layouts.

## 1. Block diagram

The signal path is shown below. loden_core keeps the divider tap (fb_tap)
apart from the pair gate (fb_gate), and the servo output (servo) apart from
the tail gate (tail), so that each loop can be broken for the stability
testbench. loden joins both pairs.

```
 vref --1k(bench)-- ref --+                                   vdd
                           v                                    |
             +-------------------+ out1,out2 +-----------+  pg +--------+
 fb_gate --> | M1/M2 pair        |---------->| M6 / M8   |---->| pass   |--+-- vout -- 100 pF, load
             | RL1, RL2 res_high |           | M9/M10    |     | pfet   |  |
             +---------^---------+           +-----^-----+     +--------+  |
                       | tail <-- servo            | pbias        ^ Cc+Rz  |
             +---------+---------------------------+------+       +--------+
             | loden_bias: beta multiplier, start-up, en_b |       |
             +---------------------------------------------+       |
 fb_tap <-- tap switches <-- res_high_po divider <----------------+
              ^ sel[15:0] <-- loden_trim <-- trim[3:0], en
```

The blocks are listed below.

| Cell | View | Function |
|---|---|---|
| loden_bias | cells/loden_bias.sch, layout/loden_bias.tcl | Beta-multiplier reference, 1 uA units, start-up sensed by a diode-type device, enable |
| loden_ea | cells/loden_ea.sch, layout/loden_ea.tcl | Resistor-loaded pair, M6/M8 second stage with 70 kohm source resistors, NMOS mirror with 250 kohm source resistors, common-mode tail servo, pg pull-up while disabled |
| loden_pass | cells/loden_pass.sch | pfet_01v8 pass device, W 300 um, L 0.15 um, 60 fingers |
| loden_comp | cells/loden_comp.sch | Cc of 5.25 pF (cap_mim_m3_1) in series with Rz of 2 kohm (res_high_po) |
| loden_div | cells/loden_div.sch | 47 kohm res_high_po divider, 16 taps, transmission gates to fb |
| loden_trim | rtl/loden_trim.sv | Tap decoder and enable buffer, synthesised onto sky130_fd_sc_hd and simulated as transistors |
| loden_core, loden | netlist/loden.spice | Top level with estimated wires between blocks |

The trim code is two's complement, and the output rises with the signed
code. Code 0000 selects tap 8 (sel8), code -8 selects sel0 nearest vout,
and code +7 selects sel15 nearest vss.

## 2. Results

The table gives the worst value of every locked row at each of the five
corners, from `signoff run signoff/loden.toml` on commit ba4f557, which
ended SIGNOFF PASS with all 35 rows met and its three planted faults
caught. The amplifier (loden_ea) and the bias reference (loden_bias) are
simulated from their extracted layouts with wiring capacitance. The
divider, pass device, compensation and trim logic are schematic netlists
with junction areas, and the wires between blocks are estimates in
netlist/loden.spice. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V,
-40 C, high passives), ss_hot (1.7 V, 85 C, high), ff_hot (1.95 V, 85 C,
low) and fs_hot (fs, 1.7 V, 85 C, high). doc/datasheet.rst gives the same
figures as least, typical and greatest values.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| Output noise, 10 Hz to 100 kHz, 1 mA | at most 45 | uVrms | 18.1 | 14.6 | 21.8 | 21.2 | 24.4 |
| Output noise, stretch | at most 25 | uVrms | 18.1 | 14.6 | 21.8 | 21.2 | 24.4 |
| Dropout at 5 mA | at most 250 | mV | 117.4 | 126.4 | 129.8 | 110.0 | 108.4 |
| Phase margin, 50 uA to 5 mA | at least 45 | deg | 58.6 | 57.3 | 60.0 | 60.5 | 68.5 |
| Supply rejection, 10 kHz, 5 mA | at least 30 | dB | 39.8 | 40.8 | 36.1 | 39.3 | 32.7 |
| Supply rejection, 100 kHz, 5 mA, stretch | at least 28 | dB | 19.9 | 20.9 | 16.2 | 19.4 | 13.0 |
| Load step undershoot | at most 250 | mV | 49.2 | 41.0 | 72.8 | 56.7 | 91.5 |
| Load step overshoot | at most 250 | mV | 66.5 | 56.7 | 99.7 | 76.1 | 127.3 |
| Load step settling to 1% | at most 10 | us | 1.25 | 1.24 | 1.45 | 1.28 | 1.75 |
| Start-up to 1% | at most 20 | us | 9.29 | 14.2 | 11.0 | 6.13 | 11.1 |
| Reference start to 90% | at most 20 | us | 0.51 | 0.552 | 0.752 | 0.454 | 0.658 |
| Quiescent current, no load | at most 120 | uA | 45.7 |  |  |  |  |
| Output at 1 mA, typical | 1.386 to 1.414 | V | 1.4001 |  |  |  |  |
| Output at 50 uA, 1 mA, 5 mA | 1.379 to 1.421 | V | 1.3998 to 1.4003 | 1.3997 to 1.4001 | 1.3996 to 1.4003 | 1.4002 to 1.4019 | 1.3996 to 1.4009 |
| Model against transistors, rejection at 10 kHz | at most 3 | dB | 0.106 |  |  |  |  |
| Trim logic bench, failed checks | at most 0 |  | 0 |  |  |  |  |
| Trim logic reset test, unknown outputs | at most 0 |  | 0 |  |  |  |  |
| Flow setup slack, slow and fast | at least 0 | ns | 9.819 |  |  |  |  |
| Flow hold slack, slow and fast | at least 0 | ns | 8.430 |  |  |  |  |
| Flow detailed-route violations | at most 0 |  | 0 |  |  |  |  |

The output at 1 mA with 20 fixed-seed mismatch samples at tt spans 1.3939
to 1.4069 V (mean plus and minus three sigma, limit 1.372 to 1.428 V). The
stretch row of 28 dB at 100 kHz is missed (13.0 dB at fs_hot) and gates
nothing. The 10 kHz rejection at fs_hot, 32.7 dB, meets its row but not
the design aim of 36 dB (doc/design_notes.rst, note 9).

The project rows of the same run are all met at every corner: trim range
of +2.15% and -2.34% at worst with steps of at most 0.313%, the same range
from the model, servo phase margin of at least 75.3 degrees, start-up
injector current below 0.0004% of the reference current, output below
12 mV while disabled at 1 mA, start-up judged against the enabled
operating point, and start-up after each enable at three loads with 10
mismatch samples (9.88 us at worst).

The real-number model (model/loden.sv) takes its parameters from block
testbenches at each corner (model/model_bench.tcl). Under a 10 mV, 10 kHz
supply tone at 5 mA its rejection was within 0.12 dB of the transistors'
at all five corners of the same run (39.68 against 39.79 dB at tt, 32.65
against 32.74 dB at fs_hot). `make model-runs` on commit ba4f557 ran the
records too long for CI on the model and wrote doc/model_runs.rst: the
rejection from 100 Hz to 10 MHz stayed within 0.20 dB of the transistors,
and the load step and start-up at tt are within 7 mV and 0.1 us.

The trim logic has a self-checking testbench (129 checks on the RTL and
on the gate netlist in Icarus) and a reset test (256 cases of x, z, 0 and
1 on the trim pins with enable low). It goes through the stock OpenROAD
flow for sky130hd (flow/config.mk). Synthesis maps it to 29 cells
(173 um²). The die is 60 by 60 um with a core of 39.56 by 38.08 um, and
the routed block holds 65 cells, of which 23 are port buffers and 16 are
taps. A 20 ns virtual clock times the static pins with 4 ns outside at
each end and a 5% derate, at the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners. The setup slack is set at the slow corner
and the hold slack at the fast one.

The drawn blocks are signed off in their own configurations, both of which
end SIGNOFF PASS with zero DRC errors and an LVS match. The figures below
come from the extracted layouts, in `signoff run signoff/loden_ea.toml`
and `signoff run signoff/loden_bias.toml` on commit ba4f557.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| Amplifier noise at its input, 10 Hz to 100 kHz (uVrms) | at most 28.9 | 10.8 | 8.42 | 13.0 | 12.9 | 14.9 |
| Bias reference at 90% after enable (us) | at most 20 | 0.426 | 0.458 | 0.639 | 0.388 | 0.566 |

loden_ea takes 11,841 um² and loden_bias 2,498 um². Their layouts are
shown in doc/loden_ea_layout.png and doc/loden_bias_layout.png.

The noise budget (tools/noise_budget.tcl, run after the noise testbench)
groups the devices of the extracted amplifier together, because extraction
numbers them afresh. `signoff sim signoff/loden.toml noise --corner tt
--schematic` on commit ba4f557 splits the 18.06 uVrms at tt as follows:
input pair 71.7%, divider with its switches and the 1 kohm reference
resistor 15.0%, second stage, servo and bias 10.7%, load resistors 2.7%,
pass device and the rest under 0.01%. The kit's res_high_po model has
thermal noise and no flicker noise.

## 3. Open items

signoff/pending is empty: every row is met and every part of the
specification is built. The four planted faults are caught in the same
runs: a pass device of 30 um (tests/faults/pass_width.patch) by the vout
rows, a doubled Miller capacitor (tests/faults/miller_multiplier.patch) by
the 10 kHz rejection row, with the model's rejection falling with it, a
trim decoder without its sign-bit inversion (tests/faults/tap_sign.patch)
by the logic bench, and two metal tracks on one line in the bias layout
(tests/faults/bias_track_short.patch) by LVS. The 100 kHz stretch row is
missed and the 36 dB aim at 10 kHz is not reached, as above. `make
crossings` runs every testbench at eight crossings outside the five
corners and writes doc/crossings.rst. Findings F1 to F6 of the review of
the first cut are in doc/design_review.rst, with F3, F5 and F6 still open.

## 4. Use

`signoff`, the project's sign-off tool, must be installed, with xschem,
Yosys, ngspice, Icarus Verilog, Magic, Netgen, KLayout,
OpenROAD-flow-scripts under FLOW_HOME and the sky130A kit under PDK_ROOT.
Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that every failure is on the pending list.

```
make setup    # distribution packages, and a check that the tools are present
make test     # netlists, layouts, tcltest cases, then signoff run on every configuration
```

`make` alone builds every netlist into build/, `make layout` the layouts
into build/layout/, `make layout-png` the layout pictures in doc/, and
`make blocks` runs the block testbenches under benches/blocks at tt.
`make crossings` runs every testbench at the crossings outside the five
corners and writes doc/crossings.rst. `make logic` runs the trim logic's
testbenches in Icarus, and `make flow` the OpenROAD flow on the trim logic
in build/flow. `make model-runs` runs the long records of the model and
writes doc/model_runs.rst, and `make plots` draws the datasheet's curves
with gnuplot (it installs gnuplot-nox). While designing, one testbench
runs at one corner with `signoff sim signoff/loden.toml BENCH --corner tt`.

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics |
| netlist/ | loden.spice, the top level |
| rtl/ | loden_trim.sv |
| model/ | loden.sv, the real-number model, its bench and its records |
| benches/ | ngspice testbenches, block testbenches under blocks/ and model/, SystemVerilog testbenches under logic/ and model/, and the cases outside the load step under extra/ |
| layout/ | Magic Tcl scripts of loden_ea and loden_bias |
| flow/ | OpenROAD flow configuration, SDC and run script of loden_trim |
| tools/ | noise_budget.tcl, synth_trim.tcl, gates_to_spice.tcl, crossings.tcl, layout_png.py, gnuplot scripts under plots/ |
| tests/ | tcltest cases, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits, the pending list |
| doc/ | datasheet, design review, design notes, model records, crossings, plots and layout pictures |
