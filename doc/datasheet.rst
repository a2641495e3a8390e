======================================================
Loden: low-noise capacitor-less LDO regulator, SKY130
======================================================

1. Description
==============

Loden is a capacitor-less low-dropout regulator for the SKY130 process. It
supplies 1.4 V from a 1.7 to 1.95 V input into 100 pF of on-chip load
capacitance, at 50 uA to 5 mA, and feeds the column amplifiers and ramp
generator of an image sensor. Its output noise from 10 Hz to 100 kHz is
18.1 uVrms typical and 24.4 uVrms at worst over the five corners.

The error amplifier loads its NMOS input pair with res_high_po resistors
instead of a current mirror, so the load adds under a twentieth of the
pair's own noise power. A pair of source-degenerated PMOS devices with a
degenerated NMOS mirror drives the pass gate, and a common-mode servo sets
the first-stage tail so that the second stage carries its bias current at
every corner. Miller compensation from the output to the pass gate sets
the dominant pole, with a series resistor for the zero. A 4-bit
two's-complement code trims the output over -2.3% to +2.1% in steps of
0.31%.

Features:

* Output noise 18.1 uVrms (10 Hz to 100 kHz, 1 mA, typical)
* Dropout 117 mV typical, 130 mV maximum at 5 mA
* Supply rejection 39.8 dB typical, 32.7 dB minimum at 10 kHz and 5 mA
* Phase margin at least 57 degrees from 50 uA to 5 mA with 100 pF
* Quiescent current 45.7 uA typical
* Start-up within 14.2 us of enable at every corner

2. Block diagram
================

The regulator is made of five analog blocks and the trim logic, as shown
below. loden_core brings out the divider tap (fb_tap) and the pair gate
(fb_gate), and the servo node and tail gate, so that the stability
testbench can break each loop. loden joins both pairs.

::

  vref --+                                                vdd
         v                                                 |
   +-----------------+ out1,out2 +-----------+   pg   +--------+
   | M1/M2 pair      |---------->| M6 / M8   |------->| pass   |--+-- vout
   | RL1, RL2        |           | M9/M10    |        | pfet   |  |
   +--^----------^---+           +-----^-----+        +--------+  |
      | fb       | tail <- servo       | pbias           ^ Cc+Rz  |
      |    +-----+---------------------+-----+           +--------+
      |    | loden_bias: beta multiplier,    |                    |
      |    | start-up, enable                |                    |
      |    +---------------------------------+                    |
      +--- tap switches <-- res_high_po divider <-----------------+
              ^ sel[15:0] <-- loden_trim <-- trim[3:0], en

The blocks are listed in the table below.

=============  ==================================================================
Cell           Function
=============  ==================================================================
loden_bias     Beta-multiplier reference, 1 uA units, start-up, enable
loden_ea       Resistor-loaded pair, M6/M8 second stage, mirror, tail servo
loden_pass     pfet_01v8 pass device, W 300 um, L 0.15 um, 60 fingers
loden_comp     Cc of 5.25 pF (cap_mim_m3_1) in series with Rz of 2 kohm
loden_div      47 kohm res_high_po divider with 16 taps and transmission gates
loden_trim     Tap decoder and enable buffer on sky130_fd_sc_hd cells
=============  ==================================================================

3. Pins
=======

The pins of loden are listed below.

=======  =========  ==============================================================
Pin      Direction  Description
=======  =========  ==============================================================
vdd      supply     Input supply, 1.7 to 1.95 V
vss      supply     Ground
vref     input      0.9 V reference, driven through 1 kohm
vout     output     Regulated 1.4 V output
en       input      Enable, active high, CMOS levels of vdd
trim0-3  input      Static trim code, two's complement, trim3 is the sign
=======  =========  ==============================================================

4. Conditions of use
====================

The figures of this datasheet hold under the conditions below.

================  ====================  ========================================
Condition         Value                 Note
================  ====================  ========================================
Supply            1.7 to 1.95 V
Temperature       -40 to 85 C
Load current      50 uA to 5 mA         Minimum load 50 uA for the loop's margin
Load capacitance  100 pF on chip        No external capacitor
Reference         0.9 V through 1 kohm  The 1 kohm's noise is included
Enable edges      1 ns                  Through 100 ohm in the testbenches
Trim pins         static                A change moves the output by one step
================  ====================  ========================================

While enable is low every tap switch is open, the pass gate is pulled to
vdd and the reference is held at zero current. A load must not pull the
output below ground while the regulator is disabled. The testbenches load
a disabled output with a resistor for this reason.

5. Electrical characteristics
=============================

The table gives each figure as the least, typical and greatest value over
the five corners, with its limit. The corners are tt (1.8 V, 27 C),
ss_cold (1.7 V, -40 C, resistors and capacitors high), ss_hot (1.7 V,
85 C, high), ff_hot (1.95 V, 85 C, low) and fs_hot (1.7 V, 85 C, high).
The typical value is the tt figure, the worst at tt where a testbench
prints several. All figures come from ``signoff run signoff/loden.toml``
on commit ba4f557, which ended SIGNOFF PASS. In the source column,
"extracted" means the whole regulator with the drawn amplifier and bias
reference simulated from their extracted layouts with wiring capacitance,
and the pass device, divider, compensation and trim gates from their
schematics with junction areas and estimated wires. "Model" is the
real-number model with parameters from block testbenches at the same
corner, and "layout" the drawn block alone.

========================================================  ==========  ======  ======  ======  ================  =========
Parameter (condition)                                     Unit        Min     Typ     Max     Limit             Source
========================================================  ==========  ======  ======  ======  ================  =========
Output at 1 mA, code 0                                    V                   1.4001          1.386 to 1.414    extracted
Output at 50 uA, 1 mA and 5 mA, code 0                    V           1.3996  1.4001  1.4019  1.379 to 1.421    extracted
Output at 1 mA, mismatch, mean -3 and +3 sigma (20 runs)  V           1.3939          1.4069  1.372 to 1.428    extracted
Output noise, 10 Hz to 100 kHz, 1 mA                      uVrms       14.6    18.1    24.4    45 (stretch 25)   extracted
Dropout at 5 mA, output 1% low                            mV          108     117     130     250               extracted
Phase margin, 50 uA to 5 mA                               deg         57.3    58.6    85.7    45 minimum        extracted
Crossover frequency, 50 uA to 5 mA                        MHz         0.44    0.92    1.19                      extracted
Gain margin, 50 uA to 5 mA                                dB          16.8    19.5    36.2                      extracted
Supply rejection, 10 kHz, 5 mA                            dB          32.7    39.8    40.8    30 minimum        extracted
Supply rejection, 100 kHz, 5 mA                           dB          13.0    19.9    20.9    28 (stretch)      extracted
Undershoot, 0.5 to 5 mA in 1 us                           mV          41.0    49.2    91.5    250               extracted
Overshoot, 5 to 0.5 mA in 1 us                            mV          56.7    66.5    127.3   250               extracted
Settling to 1% after a load edge                          us          1.09    1.25    1.75    10                extracted
Start-up to 1% after enable, 50 uA to 5 mA                us          4.95    9.29    14.2    20                extracted
Start-up with mismatch, tt, 10 runs                       us          7.20            9.88    20                extracted
Reference at 90% after enable                             us          0.44    0.51    0.75    20                extracted
Output while disabled, 1 mA resistive load                V           0.000   0.000   0.012   -0.1 to 0.1       extracted
Quiescent current, no load                                uA                  45.7            120               extracted
Tail servo phase margin                                   deg         75.3    78.3    80.4    60 minimum        extracted
Injector current after start, share of reference          %           0.0001  0.0001  0.0003  1                 extracted
Trim range up, code 0 to +7                               %           2.15    2.17    2.19    2 minimum         extracted
Trim range down, code 0 to -8                             %           2.34    2.37    2.39    2 minimum         extracted
Largest trim step                                         %           0.306   0.310   0.313   0.35              extracted
Amplifier noise at its input, 10 Hz to 100 kHz            uVrms       8.42    10.8    14.9    28.9              layout
Bias reference at 90% after enable, block alone           us          0.39    0.43    0.64    20                layout
Model rejection at 10 kHz and 5 mA                        dB          32.7    39.7    40.7                      model
Model against transistors, rejection at 10 kHz            dB                  0.11            3 at tt           model
Model trim range up, code 0 to +7                         %           2.14    2.17    2.19    2 minimum         model
Model trim range down, code 0 to -8                       %           2.34    2.37    2.39    2 minimum         model
========================================================  ==========  ======  ======  ======  ================  =========

The block rows come from ``signoff run signoff/loden_ea.toml`` and
``signoff run signoff/loden_bias.toml`` on the same commit, both of which
ended SIGNOFF PASS with zero DRC errors and an LVS match. The 100 kHz
rejection is a stretch row of the specification and gates nothing. It is
missed at every corner, because the loop gain at 100 kHz is only about
20 dB with the crossover near 1 MHz. The lowest 10 kHz rejection, at
fs_hot, meets its row by 2.7 dB, short of the 36 dB that the design aimed
for (design notes, note 9).

The trim logic is judged on its own. Its self-checking testbench made 129
checks on the RTL and on the gate netlist with no failure, the reset test
found no unknown output in 256 cases with enable low, and the stock
OpenROAD flow on sky130hd gave 9.82 ns of setup slack, 8.43 ns of hold
slack and no routing violation (section 9).

6. Noise
========

The noise is dominated by the flicker and thermal noise of the input pair.
The breakdown below comes from tools/noise_budget.tcl after the noise
testbench at tt and 1 mA, run as ``signoff sim signoff/loden.toml noise
--corner tt --schematic`` on commit ba4f557, because the extracted
amplifier's devices carry new names and cannot be told apart by group.
The total is 18.06 uVrms at the output, 11.61 uVrms at the reference input
with a closed-loop gain of 1.555. Each share is given as the resistance
at the reference input whose thermal noise over the same band gives the
same power. The whole amounts to 81.3 kohm.

==================================================  ===========  =====================
Contributor                                         Share        Equivalent resistance
==================================================  ===========  =====================
Input pair M1, M2                                   71.7%        58.3 kohm
Divider, its tap switches and the 1 kohm reference  15.0%        12.2 kohm
Second stage, mirror, servo and bias                10.7%        8.69 kohm
Load resistors RL1, RL2                             2.7%         2.18 kohm
Pass device and the rest                            under 0.01%  3.1 ohm
==================================================  ===========  =====================

With the amplifier extracted the same testbench gives 18.06 uVrms at tt
and 24.44 uVrms at fs_hot, where the amplifier holds 88.4% and the divider
11.5% of the power. The largest single devices are the four fingers of
each pair transistor, at 9.0% each at tt. res_high_po has thermal noise
and no flicker noise in the kit's model.

7. Trim
=======

The code is two's complement and selects tap index code + 8, so code 0000
selects sel8 and the output rises with the signed code. The table gives
the divider's tap ratio from the divider block testbench at tt, as the
model bench measured it, and the output that it sets with the 0.9 V
reference. The transistor regulator at tt gave 1.3669 V at code -8,
1.4001 V at code 0 and 1.4304 V at code +7 (trim testbench).

======  ====  ======  ======  ==========  ======
Code    Bits  Select  Ratio   Output (V)  Change
======  ====  ======  ======  ==========  ======
-8      1000  sel0    0.6584  1.3669      -2.37%
-7      1001  sel1    0.6565  1.3710      -2.08%
-6      1010  sel2    0.6545  1.3750      -1.79%
-5      1011  sel3    0.6526  1.3791      -1.49%
-4      1100  sel4    0.6506  1.3833      -1.20%
-3      1101  sel5    0.6487  1.3874      -0.90%
-2      1110  sel6    0.6467  1.3916      -0.60%
-1      1111  sel7    0.6448  1.3958      -0.30%
0       0000  sel8    0.6428  1.4001      0.00%
+1      0001  sel9    0.6409  1.4043      +0.30%
+2      0010  sel10   0.6389  1.4086      +0.61%
+3      0011  sel11   0.6370  1.4129      +0.92%
+4      0100  sel12   0.6350  1.4172      +1.23%
+5      0101  sel13   0.6331  1.4216      +1.54%
+6      0110  sel14   0.6311  1.4260      +1.85%
+7      0111  sel15   0.6292  1.4304      +2.17%
======  ====  ======  ======  ==========  ======

8. Real-number model
====================

model/loden.sv is a real-number SystemVerilog model with the pins of loden
and one more input, iload, the load current, because a real-valued output
cannot carry the load's current back. It steps every 1 ns by default with
a linearly implicit Euler update of three states: the pass gate, the
output and the voltage across Cc. The error amplifier is a
transconductance behind its second pole, with its output conductance, its
capacitance at pg, the supply term of the second stage and its full-steer
current limits. The pass device is an EKV law fitted to the current, gm_p
and gds_p at 5 mA, with its gate capacitances. The divider applies the
trim rule, and the enable delay holds the output low until the amplifier
pulls the gate down.

The model bench (model/model_bench.tcl) runs the block testbenches under
benches/model at each corner, writes the parameters, runs the model in
Icarus under a 10 mV, 10 kHz supply tone at 5 mA, and compares it with the
transistor regulator under the same tone. The parameters at tt are given
below.

=============  ==========  =====  =====================================================
Parameter      Value       Unit   Testbench
=============  ==========  =====  =====================================================
gm_ea_s        60.0        uS     amplifier, fb to pg, at the 5 mA operating point
pole_ea_hz     6.10        MHz    amplifier, 45 degrees of transconductance lag
go_ea_s        48.3        nS     amplifier, output conductance at pg
c_ea_f         15.8        fF     amplifier, output capacitance at pg
gsup_ea_s      -1.55       nS     amplifier and bias, supply to pg current
source_ea_a    2.03        uA     amplifier, full steer into pg
sink_ea_a      1.96        uA     amplifier, full steer out of pg
t_enable_s     2.29        us     amplifier and bias, enable to half the pull-down
gm_p_s         26.8        mS     pass device at 5.03 mA, Vsg 1.067 V
gds_p_s        4.58        mS     pass device at Vsd 0.40 V
cgs_p_f        214         fF     pass device
cgd_p_f        112         fF     pass device
cc_f           5.28        pF     compensation
rz_ohm         2.00        kohm   compensation
ratio_code0    0.6428             divider, sel8
ratio_step     0.001949           divider, mean step a code
r_divider_ohm  47.0        kohm   divider
=============  ==========  =====  =====================================================

The model's rejection agrees with the transistors within 0.12 dB at every
corner in the same run.

======================  ======  =======  ======  ======  ======
Rejection at 10 kHz     tt      ss_cold  ss_hot  ff_hot  fs_hot
======================  ======  =======  ======  ======  ======
Model (dB)              39.68   40.74    35.97   39.16   32.65
Transistors (dB)        39.79   40.84    36.06   39.28   32.74
======================  ======  =======  ======  ======  ======

Records too long for CI run on the model with ``make model-runs`` and are
kept in doc/model_runs.rst. On commit ba4f557 the model's rejection from
100 Hz to 10 MHz stayed within 0.20 dB of the transistors' AC curve, its
load-step undershoot and overshoot were 45.3 and 59.6 mV against 49.2 and
66.5 mV, and its start-up at 5 mA took 9.21 us against 9.29 us.

9. Trim logic
=============

loden_trim is synthesised by Yosys onto sky130_fd_sc_hd in 29 cells, and
its gate netlist, written as SPICE over the kit's cells, is the one that
the transistor testbenches simulate. The stock OpenROAD flow places and
routes it on sky130hd in a 60 by 60 um die with a core of 39.56 by
38.08 um. A 20 ns virtual clock times the static pins with a 5% derate at
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners.
The figures of the same run are listed below.

=================================================  ========  ========
Figure                                             Limit     Value
=================================================  ========  ========
Failed checks, self-checking bench, RTL and gates  0         0
Unknown outputs while disabled, Icarus             0         0
Worst setup slack, slow and fast                   0 ns      9.82 ns
Worst hold slack, slow and fast                    0 ns      8.43 ns
Detailed-route violations                          0         0
=================================================  ========  ========

10. Typical curves
==================

The curves were drawn by ``make plots`` on commit 79cd07d from each
testbench's own wrdata output at tt (doc/plots.txt). The circuit and the
testbenches' figures are the same as on commit ba4f557.

Output noise density at 1 mA and its running integral from 10 Hz:

.. image:: noise_density.png

Supply rejection at 5 mA from 100 Hz to 10 MHz:

.. image:: psrr.png

Main loop gain and phase at 50 uA and 5 mA:

.. image:: loop_gain.png

Output during the load step from 0.5 to 5 mA and back, 1 us edges:

.. image:: loadstep.png

Output after enable into 28 kohm, 1.4 kohm and 280 ohm with 100 pF:

.. image:: startup.png

11. Layout
==========

The error amplifier and the bias reference are drawn by Magic Tcl scripts
from the kit's generated devices. The input pair is a common-centroid
array with dummies, RL1 and RL2 are interleaved with dummies, and the
matched pairs sit side by side inside guard rings. loden_ea takes
11,841 um² and loden_bias 2,498 um². The pictures were drawn by ``make
layout-png``.

.. image:: loden_ea_layout.png

.. image:: loden_bias_layout.png
