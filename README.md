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
pass gate sets the dominant pole. A feed-forward branch injects into the
pass gate a current proportional to the slope of the supply, so that the
gate follows the supply by 1 + gds/gm of the pass device and the supply
ripple no longer reaches the output through the pass device's Vsg. A
reference filter (loden_refbuf) between the vref pin and the pair's gate
holds the reference on 101 pF behind a pseudo-resistor of 65 Gohm or
more, so the reference's own noise no longer reaches the output, and a
bypass switch lets the filter follow the pin at enable and whenever the
two differ by a few millivolts. The amplifier, the bias reference and the
reference filter are drawn in Magic and simulated from their extracted
layouts.

## 1. Block diagram

The signal path is shown below. loden_core keeps the divider tap (fb_tap)
apart from the pair gate (fb_gate), and the servo output (servo) apart from
the tail gate (tail), so that each loop can be broken for the stability
testbench. loden joins both pairs.

```
 vref --1k(bench)--> loden_refbuf: R_nr, C_nr, bypass
                           | ref_f                              vdd
                           v                                    |
             +-------------------+ out1,out2 +-----------+  pg +--------+
 fb_gate --> | M1/M2 pair        |---------->| M6 / M8   |---->| pass   |--+-- vout -- 100 pF, load
             | RL1, RL2 res_high |           | M9/M10    |     | pfet   |  |
             +---------^---------+           +-----^-----+  +->+--------+  |
                       |                           | Cx,MCG-+     |        |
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
| loden_ea | cells/loden_ea.sch, layout/loden_ea.tcl | Resistor-loaded pair, M6/M8 second stage with 70 kohm source resistors, NMOS mirror with 250 kohm source resistors, common-mode tail servo, supply feed-forward into pg, pg pull-up while disabled |
| loden_refbuf | cells/loden_refbuf.sch, layout/loden_refbuf.tcl | Reference noise filter: MOS pseudo-resistor R_nr and 101 pF C_nr (MOS under MIM), bypass switch driven by a window comparator with hysteresis and a regulation flag from fb |
| loden_pass | cells/loden_pass.sch | pfet_01v8 pass device, W 300 um, L 0.15 um, 60 fingers |
| loden_comp | cells/loden_comp.sch | Cc of 5.6 pF (cap_mim_m3_1) in series with Rz of 3.45 kohm (res_high_po) |
| loden_div | cells/loden_div.sch | 47 kohm res_high_po divider, 16 taps, transmission gates to fb |
| loden_trim | rtl/loden_trim.sv | Tap decoder and enable buffer, synthesised onto sky130_fd_sc_hd and simulated as transistors |
| loden_core, loden | netlist/loden.spice | Top level with estimated wires between blocks |

The reference pin is loaded by 2.0 pF of gates and wells with no DC
current while the bypass is open, and by C_nr (101 pF) through the bypass
switch (2.6 to 4.1 kohm) while it is closed: while enable is low, from
enable until fb comes within about 30 mV of the filtered node, and while
the pin and the filter differ by more than about 5 mV. At the first
enable after a power-up the reference must supply about 91 pC
(datasheet, section 7).

The trim code is two's complement, and the output rises with the signed
code. Code 0000 selects tap 8 (sel8), code -8 selects sel0 nearest vout,
and code +7 selects sel15 nearest vss.

## 2. Results

The table gives the worst value of every locked row at each of the five
corners, from `signoff run signoff/loden.toml` on commit 3ff16fa, which
ended SIGNOFF PASS with all 46 rows met and its three planted faults
caught. The amplifier (loden_ea), the bias reference (loden_bias) and the
reference filter (loden_refbuf) are simulated from their extracted
layouts with wiring capacitance. The divider, pass device, compensation
and trim logic are schematic netlists with junction areas, and the wires
between blocks are estimates in netlist/loden.spice. The corners are tt
(1.8 V, 27 C), ss_cold (1.7 V, -40 C, high passives), ss_hot (1.7 V,
85 C, high), ff_hot (1.95 V, 85 C, low) and fs_hot (fs, 1.7 V, 85 C,
high). doc/datasheet.rst gives the same figures as least, typical and
greatest values.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| Output noise, 10 Hz to 100 kHz, 1 mA | at most 45 | uVrms | 18.1 | 14.7 | 22.0 | 21.4 | 24.8 |
| Output noise, stretch | at most 25 | uVrms | 18.1 | 14.7 | 22.0 | 21.4 | 24.8 |
| Dropout at 5 mA | at most 250 | mV | 105.4 | 116.7 | 115.6 | 96.7 | 97.2 |
| Phase margin, 50 uA to 5 mA | at least 45 | deg | 62.3 | 62.2 | 63.6 | 63.4 | 71.2 |
| Supply rejection, 10 kHz, 5 mA | at least 30 | dB | 53.7 | 56.2 | 53.6 | 52.8 | 50.3 |
| Supply rejection, 100 kHz, 5 mA, stretch | at least 28 | dB | 36.4 | 38.5 | 51.1 | 37.5 | 41.9 |
| Load step undershoot | at most 250 | mV | 50.4 | 42.7 | 72.8 | 58.2 | 92.5 |
| Load step overshoot | at most 250 | mV | 73.0 | 66.8 | 111.3 | 80.7 | 137.0 |
| Load step settling to 1% | at most 10 | us | 1.31 | 1.38 | 1.56 | 1.31 | 1.81 |
| Start-up to 1% | at most 20 | us | 8.06 | 13.6 | 9.41 | 4.87 | 8.21 |
| Reference start to 90% | at most 20 | us | 0.547 | 0.591 | 0.805 | 0.487 | 0.702 |
| Quiescent current, no load | at most 120 | uA | 51.1 |  |  |  |  |
| Output at 1 mA, typical | 1.386 to 1.414 | V | 1.4003 |  |  |  |  |
| Output at 50 uA, 1 mA, 5 mA | 1.379 to 1.421 | V | 1.4001 to 1.4006 | 1.3997 to 1.4001 | 1.3999 to 1.4006 | 1.4006 to 1.4025 | 1.4000 to 1.4014 |
| Model against transistors, rejection at 10 kHz | at most 3 | dB | 0.507 |  |  |  |  |
| Trim logic bench, failed checks | at most 0 |  | 0 |  |  |  |  |
| Trim logic reset test, unknown outputs | at most 0 |  | 0 |  |  |  |  |
| Flow setup slack, slow and fast | at least 0 | ns | 9.819 |  |  |  |  |
| Flow hold slack, slow and fast | at least 0 | ns | 8.430 |  |  |  |  |
| Flow detailed-route violations | at most 0 |  | 0 |  |  |  |  |

The output at 1 mA with 20 fixed-seed mismatch samples at tt spans 1.3936
to 1.4087 V (mean plus and minus three sigma, limit 1.372 to 1.428 V). The
stretch rows hold at every corner, 24.79 uVrms of noise and 36.4 dB at
100 kHz at worst.

The reference filter's rows in the same run are listed below. The noisy
reference is a resistor's noise scaled by a transconductance into the pin
on the testbench side, 200 nV/rtHz at the pin, and the start-up cases
begin with the filter at 0 V.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| Output noise with a 200 nV/rtHz reference | at most 25 | uVrms | 18.1 | 14.7 | 22.0 | 21.4 | 24.8 |
| Output noise of the filter itself | at most 2 | uVrms | 0.017 | 0.016 | 0.019 | 0.018 | 0.019 |
| Output offset from leakage into the filter | -3 to 3 | mV | 0.00002 | -0.0006 | -0.0002 | -0.0004 | -0.0001 |
| Start-up to 1% with C_nr at 0 V, and after 5 us low | at most 20 | us | 7.41 | 12.7 | 8.49 | 4.37 | 7.20 |
| Start-up to 1% after a late reference, from its settling | at most 20 | us | 1.48 | 4.27 | 2.07 | 1.02 | 1.37 |
| Bypass gate against vdd after each start-up | at least -0.1 | V | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

With 10 fixed-seed mismatch samples at tt the bypass opened after every
start-up, and the output noise with the 200 nV/rtHz reference stayed
between 17.94 and 18.34 uVrms. Without the filter that reference gives
about 100 uVrms at the output (scratch noise run at tt on the design
without the filter).

The feed-forward branch drives pg with s·Cx·v(vdd) through a common-gate
device whose source node is held by a local loop. It changes the supply
rejection at 5 mA as follows (psrr testbench in the same run, and the same
testbench at the five corners on commit bd79f96, with the 1 MHz figure
added in a scratch copy, for the figures without it).

| Frequency | Without, bd79f96 (dB) | With, tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| 10 kHz | 32.7 to 40.8 | 53.7 | 56.2 | 53.6 | 52.8 | 50.3 |
| 100 kHz | 13.0 to 20.9 | 36.4 | 38.5 | 51.1 | 37.5 | 41.9 |
| 1 MHz | 0.2 to 2.8 | 0.6 | 0.6 | -0.4 | 2.0 | -0.7 |

Above the loop's crossover the rejection falls to about 0 dB with or
without the branch. Near 1 MHz the branch's own pole (1.2 to 2.0 MHz,
model bench) lets the injected current lag, so the rejection there is up
to 2.2 dB lower than without it, and the supply reaches the output with
at most 0.7 dB of gain. The branch adds 2.7 uA of quiescent current,
0.41 uVrms of output noise at fs_hot (3.6% of the power) and at most
0.3 mV of output offset at the corners (regulation testbench on commit
6b4edbc against bd79f96's). The filter took 0.4 to 0.8 dB of the 10 kHz
rejection, because the supply now reaches the filtered node, mostly
through the gate-drain capacitance of the pair's reference side, where the
pin's 1 kohm used to hold it (about 11 fF at tt, model bench).

The project rows of the same run are all met at every corner: rejection
of at least 45 dB at 10 kHz and 28 dB at 100 kHz, trim range of +2.15%
and -2.34% at worst with steps of at most 0.313%, the same range from the
model, the model within 0.75 dB of the transistors at 10 kHz at every
corner, servo phase margin of at least 75.6 degrees, start-up injector
current below 0.0004% of the reference current, output below 12 mV while
disabled at 1 mA, start-up judged against the enabled operating point,
and start-up after each enable at three loads with 10 mismatch samples
(8.72 us at worst).

The real-number model (model/loden.sv) takes its parameters from block
testbenches at each corner (model/model_bench.tcl), now with the pass
device's slope factor fitted at a light-load point, a fitted large-signal
curve for the amplifier, the feed-forward as a supply-to-pg current
through its own pole, and the reference filter with its bypass (R_nr,
C_nr, the switch, the window and regulation thresholds and the supply's
coupling onto the filtered node, from benches/model/refbuf.sp). Under a
10 mV, 10 kHz supply tone at 5 mA its rejection was within 0.75 dB of the
transistors' at all five corners of the same run (54.22 against
53.71 dB at tt, 50.54 against 50.30 dB at fs_hot). `make model-runs`
writes doc/model_runs.rst, which names the commit it ran on.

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

The drawn blocks are signed off in their own configurations, each of which
ends SIGNOFF PASS with zero DRC errors and an LVS match. The figures below
come from the extracted layouts, in `signoff run signoff/loden_ea.toml`
and `signoff run signoff/loden_bias.toml` on commit 6b4edbc and `signoff
run signoff/loden_refbuf.toml` on commit 3ff16fa. The filter's row is a
project row in its own configuration.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| Amplifier noise at its input, 10 Hz to 100 kHz (uVrms) | at most 28.9 | 10.9 | 8.51 | 13.2 | 13.1 | 15.2 |
| Bias reference at 90% after enable (us) | at most 20 | 0.426 | 0.458 | 0.639 | 0.388 | 0.566 |
| Reference at 1 kHz below the pin, at the pair's gate (dB) | at least 66 | 86.5 | 86.8 | 84.9 | 85.0 | 85.2 |

loden_ea takes 8,555 um², loden_bias 2,498 um² and loden_refbuf
25,242 um². Their layouts are shown in doc/loden_ea_layout.png,
doc/loden_bias_layout.png and doc/loden_refbuf_layout.png. The
amplifier's layout holds the feed-forward branch, with the four Cx units
over the resistor banks. RL1 and RL2 are drawn ABBA, RS9 and RS10 and the
sink resistors RSX and RSN are interleaved in one ring each with end
dummies, and the PMOS row stands under the load resistors' near ends with
M9 and M10 under M8 and M6. The cell is larger than the 7,000 um² aimed at
(its devices with their rings take about 6,500 um²), and out1 and out2 each
run about 37 um on metal3 against the aim of 10 um, because the PMOS and
NMOS rows stand between the load and the pair. Extraction puts 0.18 fF
between out1 and out2 and 0.33 pF from inj to vdd at the edges of the Cx
array, which raises the injection by about 4.5%, so the Cx units are
drawn 29.7 um square for a ratio to Cc that the extracted runs centre.

In loden_refbuf, C_nr takes the west half as eleven rows of MOS
capacitor (ten 10 um fingers at L 10 each) under twelve MIM units of
30 um, 12,900 um² up to its tap ring and MIM bus, with only ref and vss
over it. The rows face in pairs across p-tap lines, because no diffusion
may stand more than 15 um from a tap. Each window pair is one row of
A B B A fingers between dummies, with its hysteresis device and switch
beside it, and each PMOS mirror one row with its diode on the outer
fingers. The two halves of the window mirror each other about the vdd
ring side that their mirrors share. The pseudo-resistors and both
switches stand in one nwell tied to vref, apart from the vdd wells. The
cell is taller than its east column needs, so the top of that column is
partly empty, and ref_c's capacitor stands there.

The noise budget (tools/noise_budget.tcl, run after the noise testbench)
groups the devices of the extracted amplifier together, because extraction
numbers them afresh, so the split below comes from the schematic. `signoff
sim signoff/loden.toml noise --corner tt,fs_hot --schematic` on commit
0984963 splits the 18.13 uVrms at tt as follows: input pair 71.3%, divider
with its switches 13.6%, second stage and servo 10.3%, load resistors
2.7%, feed-forward branch 1.9%, bias and trim logic 0.2%, pass device and
the rest 0.01%, and the reference filter 0.018 uVrms, under 0.01%. The
1 kohm of the reference no longer reaches the output. At fs_hot
(24.79 uVrms) the feed-forward branch takes 3.6%. The kit's res_high_po
model has thermal noise and no flicker noise.

## 3. Open items

signoff/pending is empty: every row is met and every part of the
specification is built. The four planted faults are caught in the same
runs: a pass device of 30 um (tests/faults/pass_width.patch) by the vout
rows, a doubled Miller capacitor (tests/faults/miller_multiplier.patch) by
the 45 dB rejection row at 10 kHz, with the model's rejection falling with
it, a trim decoder without its sign-bit inversion
(tests/faults/tap_sign.patch) by the logic bench, and two metal tracks on
one line in the bias layout (tests/faults/bias_track_short.patch) by LVS.
`make crossings` runs every testbench at nine crossings outside the five
corners and writes doc/crossings.rst. The findings of the reviews are in
doc/design_review.rst. F6 (the disabled output at light load), U4 (the
overshoot on recovery from dropout), U5 (the sinks' headroom at sf and
-40 C) and U6 (the injection pole below 2 MHz) stay open. T2 and T3 are
covered by the reference filter's rows.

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
writes doc/model_runs.rst (`SCHEMATIC=1` takes the drawn blocks from their
schematics), and `make plots` draws the datasheet's curves with gnuplot (it
installs gnuplot-nox), the rejection curve beside that of commit bd79f96,
which it builds in a git worktree under build/plots. While designing, one testbench
runs at one corner with `signoff sim signoff/loden.toml BENCH --corner tt`.

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics |
| netlist/ | loden.spice, the top level |
| rtl/ | loden_trim.sv |
| model/ | loden.sv, the real-number model, its bench and its records |
| benches/ | ngspice testbenches, block testbenches under blocks/ and model/, SystemVerilog testbenches under logic/ and model/, and the cases outside the load step under extra/ |
| layout/ | Magic Tcl scripts of loden_ea, loden_bias and loden_refbuf |
| flow/ | OpenROAD flow configuration, SDC and run script of loden_trim |
| tools/ | noise_budget.tcl, synth_trim.tcl, gates_to_spice.tcl, crossings.tcl, layout_png.py, gnuplot scripts under plots/ |
| tests/ | tcltest cases, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | configurations, the locked limits, the pending list |
| doc/ | datasheet, design review, design notes, model records, crossings, plots and layout pictures |
