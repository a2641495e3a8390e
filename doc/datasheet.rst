======================================================
Loden: low-noise capacitor-less LDO regulator, SKY130
======================================================

1. Description
==============

Loden is a capacitor-less low-dropout regulator for the SKY130 process. It
supplies 1.4 V from a 1.7 to 1.95 V input into 100 pF of on-chip load
capacitance, at 50 uA to 5 mA, and feeds the column amplifiers and ramp
generator of an image sensor. Its output noise from 10 Hz to 100 kHz is
18.1 uVrms typical and 24.8 uVrms at worst over the five corners, and a
reference with 200 nV/rtHz of its own noise leaves these figures
unchanged.

The error amplifier loads its NMOS input pair with res_high_po resistors
instead of a current mirror, so the load adds under a twentieth of the
pair's own noise power. A pair of source-degenerated PMOS devices with a
degenerated NMOS mirror drives the pass gate, and a common-mode servo sets
the first-stage tail so that the second stage carries its bias current at
every corner. Miller compensation from the output to the pass gate sets
the dominant pole, with a series resistor for the zero. A feed-forward
branch drives the pass gate with a current proportional to the slope of
the supply, so that the gate follows the supply by 1 + gds/gm of the pass
device and supply ripple is cancelled where the loop gain alone would
leave it. A filter of 101 pF behind a MOS pseudo-resistor stands between
the reference pin and the input pair, with a bypass switch that lets it
follow the pin at enable and whenever the two differ by a few millivolts.
A 4-bit two's-complement code trims the output over -2.3% to +2.1% in
steps of 0.31%.

Features:

* Output noise 18.1 uVrms (10 Hz to 100 kHz, 1 mA, typical)
* Reference noise filtered at least 84.9 dB at 1 kHz
* Dropout 105 mV typical, 117 mV maximum at 5 mA
* Supply rejection 53.7 dB typical, 50.3 dB minimum at 10 kHz and 5 mA
* Supply rejection 36.4 dB minimum at 100 kHz and 5 mA at the five corners
  of section 5, lower at 1.95 V
* Phase margin at least 62 degrees from 50 uA to 5 mA with 100 pF
* Quiescent current 51.1 uA typical
* Start-up within 13.6 us of enable at every corner

2. Block diagram
================

The regulator is made of six analog blocks and the trim logic, as shown
below. loden_core brings out the divider tap (fb_tap) and the pair gate
(fb_gate), and the servo node and tail gate, so that the stability
testbench can break each loop. loden joins both pairs.

::

  vref --> loden_refbuf: R_nr, C_nr, bypass
             | ref_f                                      vdd
             v                                             |
   +-----------------+ out1,out2 +-----------+   pg   +--------+
   | M1/M2 pair      |---------->| M6 / M8   |---+--->| pass   |--+-- vout
   | RL1, RL2        |           | M9/M10    |   |    | pfet   |  |
   +--^----------^---+           +-----^-----+   |    +--------+  |
      |          |                     |         +-MCG,Cx         |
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
loden_refbuf   Reference noise filter: pseudo-resistor, 101 pF, bypass switch,
               window comparator and regulation flag
loden_ea       Resistor-loaded pair, M6/M8 second stage, mirror, tail servo,
               supply feed-forward into pg
loden_pass     pfet_01v8 pass device, W 300 um, L 0.15 um, 60 fingers
loden_comp     Cc of 5.6 pF (cap_mim_m3_1) in series with Rz of 3.45 kohm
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
vref     input      0.9 V reference, driven through 1 kohm (loading in section 7)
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
Reference         0.9 V through 1 kohm  Its noise is filtered (section 7)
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
on commit 3ff16fa, which ended SIGNOFF PASS. In the source column,
"extracted" means the whole regulator with the drawn amplifier, bias
reference and reference filter simulated from their extracted layouts
with wiring capacitance, and the pass device, divider, compensation and
trim gates from their schematics with junction areas and estimated wires.
"Model" is the real-number model with parameters from block testbenches
at the same corner, and "layout" the drawn block alone.

========================================================  ==========  =======  ======  ======  ================  =========
Parameter (condition)                                     Unit        Min      Typ     Max     Limit             Source
========================================================  ==========  =======  ======  ======  ================  =========
Output at 1 mA, code 0                                    V                    1.4003          1.386 to 1.414    extracted
Output at 50 uA, 1 mA and 5 mA, code 0                    V           1.3997   1.4003  1.4025  1.379 to 1.421    extracted
Output at 1 mA, mismatch, mean -3 and +3 sigma (20 runs)  V           1.3936           1.4087  1.372 to 1.428    extracted
Output noise, 10 Hz to 100 kHz, 1 mA                      uVrms       14.7     18.1    24.8    45 (stretch 25)   extracted
Output noise, 200 nV/rtHz reference at the pin            uVrms       14.7     18.1    24.8    25                extracted
Output noise, 200 nV/rtHz reference, mismatch (10 runs)   uVrms       17.9             18.3    25                extracted
Output noise of the reference filter                      uVrms       0.016    0.017   0.019   2                 extracted
Output offset from leakage into the reference filter      mV          -0.0006  0.0000  0.0000  -3 to 3           extracted
Dropout at 5 mA, output 1% low                            mV          96.7     105     117     250               extracted
Phase margin, 50 uA to 5 mA                               deg         62.2     62.3    87.3    45 minimum        extracted
Crossover frequency, 50 uA to 5 mA                        MHz         0.41     0.95    1.12                      extracted
Gain margin, 50 uA to 5 mA                                dB          22.7     23.8    35.5                      extracted
Supply rejection, 10 kHz, 5 mA                            dB          50.3     53.7    56.2    30 minimum        extracted
Supply rejection, 100 kHz, 5 mA                           dB          36.4     36.4    51.1    28 (stretch)      extracted
Supply rejection, 1 MHz, 5 mA                             dB          -0.7     0.6     2.0                       extracted
Undershoot, 0.5 to 5 mA in 1 us                           mV          42.7     50.4    92.5    250               extracted
Overshoot, 5 to 0.5 mA in 1 us                            mV          66.8     73.0    137.0   250               extracted
Settling to 1% after a load edge                          us          1.13     1.31    1.81    10                extracted
Start-up to 1% after enable, 50 uA to 5 mA                us          3.62     8.06    13.6    20                extracted
Start-up with mismatch, tt, 10 runs                       us          5.85             8.72    20                extracted
Start-up to 1% with the filter at 0 V, 1 mA               us          4.34     7.41    12.7    20                extracted
Start-up to 1% after a late reference, from its settling  us          1.02     1.48    4.27    20                extracted
Bypass gate after start-up, against vdd                   V           0.000    0.000   0.000   -0.1 minimum      extracted
Reference at 90% after enable                             us          0.48     0.55    0.81    20                extracted
Output while disabled, 1 mA resistive load                V           0.000    0.000   0.012   -0.1 to 0.1       extracted
Quiescent current, no load                                uA                   51.1            120               extracted
Tail servo phase margin                                   deg         75.6     78.6    80.6    60 minimum        extracted
Injector current after start, share of reference          %           0.0001   0.0001  0.0003  1                 extracted
Trim range up, code 0 to +7                               %           2.15     2.17    2.19    2 minimum         extracted
Trim range down, code 0 to -8                             %           2.34     2.37    2.39    2 minimum         extracted
Largest trim step                                         %           0.306    0.310   0.313   0.35              extracted
Amplifier noise at its input, 10 Hz to 100 kHz            uVrms       8.51     10.9    15.2    28.9              layout
Bias reference at 90% after enable, block alone           us          0.39     0.43    0.64    20                layout
Reference at 1 kHz below the pin, filter alone            dB          84.9     86.5    86.8    66 minimum        layout
Model rejection at 10 kHz and 5 mA                        dB          50.5     54.2    56.9                      model
Model against transistors, rejection at 10 kHz            dB          0.24     0.51    0.75    3 at tt, 1 all    model
Model trim range up, code 0 to +7                         %           2.14     2.17    2.19    2 minimum         model
Model trim range down, code 0 to -8                       %           2.34     2.37    2.39    2 minimum         model
========================================================  ==========  =======  ======  ======  ================  =========

The amplifier's and the bias reference's block rows come from ``signoff
run signoff/loden_ea.toml`` and ``signoff run signoff/loden_bias.toml`` on
commit 6b4edbc, and the filter's from ``signoff run
signoff/loden_refbuf.toml`` on commit 3ff16fa. All three ended SIGNOFF
PASS with zero DRC errors and an LVS match. The 100 kHz rejection is a
stretch row of the specification, and a project row now holds it at
28 dB, with another at 45 dB at 10 kHz. The reference filter took 0.4 to
0.8 dB of the 10 kHz rejection against commit 6b4edbc, because the supply
reaches the filtered node, mostly through the gate-drain capacitance of
the pair's reference side (about 11 fF at tt, model bench), where the
pin's 1 kohm held it before.

The loop gain at 100 kHz is only about 20 dB with the crossover near
1 MHz, and with the loop open the output follows the supply, because Cc
holds pg to vout and the ripple appears whole across the pass device's
Vsg. The feed-forward branch in loden_ea cancels that path. Four MIM units
Cx (about 7.1 pF, bottom plate on vdd, with 0.33 pF more at the edges of
the drawn array) feed a node held by a local loop,
and a common-gate device (MCG) carries their current into pg. Cx is sized
so that pg follows the supply by 1 + r, where r = gds/gm of the pass
device at 5 mA (0.17 at tt, 0.36 at fs_hot), with Cx in proportion to Cc
so that both follow the MIM corner. The branch draws 0.3 uA through MCG,
and a matched sink takes the same current from the mirror node, so pg
stays balanced and the output moves by at most 0.3 mV. A clamp empties
the node after a fast supply rise, so a supply ramp of 2 us with enable
high settles within 7 us of its end (doc/crossings.rst). The rejection at
each corner is listed below.

================  ======  =======  ======  ======  ======
Rejection (dB)    tt      ss_cold  ss_hot  ff_hot  fs_hot
================  ======  =======  ======  ======  ======
10 kHz            53.7    56.2     53.6    52.8    50.3
100 kHz           36.4    38.5     51.1    37.5    41.9
1 MHz             0.6     0.6      -0.4    2.0     -0.7
================  ======  =======  ======  ======  ======

Without the branch (commit bd79f96) the same testbench gave 32.7 to
40.8 dB at 10 kHz, 13.0 to 20.9 dB at 100 kHz and 0.2 to 2.8 dB at
1 MHz. Near 1 MHz the branch's own pole lets the injected current lag,
which costs up to 2.2 dB there.

The trim logic is judged on its own. Its self-checking testbench made 129
checks on the RTL and on the gate netlist with no failure, the reset test
found no unknown output in 256 cases with enable low, and the stock
OpenROAD flow on sky130hd gave 9.82 ns of setup slack, 8.43 ns of hold
slack and no routing violation (section 10).

6. Noise
========

The noise is dominated by the flicker and thermal noise of the input pair.
The breakdown below comes from tools/noise_budget.tcl after the noise
testbench at tt and 1 mA, run as ``signoff sim signoff/loden.toml noise
--corner tt,fs_hot --schematic`` on commit 0984963, because the extracted
blocks' devices carry new names and cannot be told apart by group. The
total is 18.13 uVrms at the output, 11.66 uVrms at the reference input
with a closed-loop gain of 1.555, taken from the filtered reference to
the output. Each share is given as the resistance at the reference input
whose thermal noise over the same band gives the same power. The whole
amounts to 82.0 kohm.

==================================================  ===========  =====================
Contributor                                         Share        Equivalent resistance
==================================================  ===========  =====================
Input pair M1, M2                                   71.3%        58.4 kohm
Divider and its tap switches                        13.6%        11.2 kohm
Second stage, mirror and servo                      10.3%        8.45 kohm
Load resistors RL1, RL2                             2.7%         2.19 kohm
Supply feed-forward branch                          1.9%         1.57 kohm
Bias reference and trim logic                       0.2%         184 ohm
Pass device and the rest                            0.01%        5.2 ohm
Reference filter                                    under 0.01%  0.1 ohm
==================================================  ===========  =====================

The reference's own 1 kohm no longer reaches the output, because the
filter passes nothing above a few tens of millihertz (section 7). The
feed-forward branch adds noise in two ways. Its sinks put their current
noise into pg, and the voltage noise of the node that holds Cx drives a
current s·Cx·v into pg, which rises with frequency. The sinks share their
gate with a reference diode whose own noise cancels at pg, and the branch
takes 3.6% of the power at fs_hot (24.79 uVrms in the same run). With the
blocks extracted, the run of commit 3ff16fa gives 18.13 uVrms at tt and
24.79 uVrms at fs_hot. res_high_po has thermal noise and no flicker noise
in the kit's model.

7. Reference filter
===================

loden_refbuf stands between the vref pin and the gate of M2, the reference
side of the input pair. A pseudo-resistor R_nr, two diode-connected
pfet_01v8 back to back, charges C_nr, eleven nfet_01v8 capacitors under
twelve MIM units, 101 pF at least in 12,900 um². R_nr reads 65 to 250 Gohm
in simulation (model bench on commit 3ff16fa, where ngspice's minimum
conductance across each junction caps the cold figures), so the filter's
corner lies between 6 and 37 mHz (testbench refbuf_filter, schematic) and
a reference reaches the pair's gate 84.9 to 86.8 dB down at 1 kHz (the
same testbench on the extracted filter). The pair's gate draws no current,
and every junction on the filtered node lies in a well tied to the pin, at
zero bias, so leakage moves the output by under 1 uV at every corner.

A bypass switch (pfet_01v8_lvt, 2.6 to 4.1 kohm, body on the pin) joins
the pin to the filtered node. It is closed while enable is low, from
enable until fb comes within about 30 mV of the filtered node, and
whenever the pin and the filtered node differ by more than about 5 mV. It
reopens once they are within about 3 mV. Each comparator resolves its own
decision, so a single four-input NOR of their outputs and en_b drives the
switch, drawn as transistors in the cell, and the trim logic is not
involved. The window comparator reads its own copy of the filtered node
(ref_c, 16 pF behind a second pseudo-resistor and a switch that closes
with the bypass), so that its input pairs cannot couple the pin onto C_nr.
The thresholds of the block testbench (benches/blocks/loden_refbuf_tb.sp,
30 mismatch seeds at tt, and a copy with the ss models at 1.7 V and -40 C)
are listed below.

=======================================  ============  ============  ===============
Threshold (mV)                           tt, mean      tt, sigma     ss, -40 C, mean
=======================================  ============  ============  ===============
Pin above the filter, bypass closes      4.81          0.40          3.88
Pin above the filter, bypass reopens     2.75          0.38          2.15
Pin below the filter, bypass closes      5.06          0.49          4.12
Pin below the filter, bypass reopens     2.70          0.47          2.04
fb below the filter, bypass released     30.6          4.1           27.7
=======================================  ============  ============  ===============

The thresholds follow absolute temperature. The least reopening threshold
over the 30 seeds at -40 C is 0.9 mV, so a closed bypass always found the
window. A reference that moves by less than the closing threshold after
the bypass has opened (a slow drift of a few millivolts) is followed
through R_nr alone, over seconds.

Opening the switch leaves about 0.15 mV on the filter (0.2 mV at the
output), which R_nr settles over seconds. The specification's load step
takes fb more than 30 mV below the filter at fs_hot, so the bypass closes
for the step, and the filter then moves by about 20 uV (a scratch copy of
the loadstep testbench at tt and fs_hot that probes the filter).

The pin is loaded as follows (``ac`` of the extracted filter at tt, and
the model bench for the switch).

=========================================  ===================================================
Bypass                                     Load on vref
=========================================  ===================================================
Open (regulating)                          2.0 pF of gates and wells, no DC current
Closed (disabled, starting, or following)  101 pF through 2.6 to 4.1 kohm, plus the 2.0 pF
=========================================  ===================================================

At enable the pin must supply about 91 pC to a filter that starts at 0 V,
with a time constant of about 0.4 us through a 1 kohm source. The bypass
conducts only once the pin has risen above the switch's threshold voltage,
since its gate drive is the pin's voltage, so a late reference is followed
from there on. With C_nr at 0 V the output was within 1% 12.7 us after
enable at worst, and 4.27 us after a reference that rose 19 us after
enable had settled (refstart testbench in the run of section 5). The
bypass opened after every start-up, at every corner and in 10 mismatch
samples at tt. The filter and its comparators draw about 2.7 uA from vdd
(quiescent current of 51.1 uA on commit 3ff16fa against 48.4 uA on commit
6b4edbc).

8. Trim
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

9. Real-number model
====================

model/loden.sv is a real-number SystemVerilog model with the pins of loden
and one more input, iload, the load current, because a real-valued output
cannot carry the load's current back. It steps every 1 ns by default with
a linearly implicit Euler update of three states: the pass gate, the
output and the voltage across Cc. The error amplifier is a
transconductance behind its second pole, with its output conductance, its
capacitance at pg, the supply term of the second stage, and a drive that
saturates towards its full-steer currents along a fitted knee on each
side. The feed-forward branch is a current s·Cx·v(vdd) into pg through its
own pole. The pass device is an EKV law fitted to the current, gm_p and
gds_p at 5 mA, with its slope factor fitted at a light-load point, and
with the gate's and the drain's capacitances taken separately, since they
are not reciprocal. The divider applies the trim rule, and the enable
delay holds the output low until the amplifier pulls the gate down.
The amplifier compares the divided output with a fourth state, the
filtered reference, which follows the pin through R_nr and C_nr, or
through the switch as well while the bypass is closed. The bypass
follows the rule of section 7, with its window edge moving in while it is
closed. The supply's coupling onto the filtered node is a charge share
into C_nr. The comparators' own copy of the filtered node is left out, so
after a late reference the model lets go of the bypass about 1 us sooner
than the transistors and leaves the filter about 3 mV from the pin, where
the transistors leave 0.2 mV (doc/model_runs.rst).

The model bench (model/model_bench.tcl) runs the block testbenches under
benches/model at each corner, writes the parameters, runs the model in
Icarus under a 10 mV, 10 kHz supply tone at 5 mA, and compares it with the
transistor regulator under the same tone. The parameters at tt in the run
of commit 3ff16fa are given below.

=============  ==========  =====  =====================================================
Parameter      Value       Unit   Testbench
=============  ==========  =====  =====================================================
gm_ea_s        59.9        uS     amplifier, fb to pg, at the 5 mA operating point
pole_ea_hz     6.19        MHz    amplifier, 45 degrees of transconductance lag
go_ea_s        47.2        nS     amplifier, output conductance at pg
c_ea_f         47.0        fF     amplifier, output capacitance at pg
gsup_ea_s      0.45        nS     amplifier and bias, supply to pg current
source_ea_a    1.71        uA     amplifier, full steer into pg
sink_ea_a      1.98        uA     amplifier, full steer out of pg
knee_source    4.15               amplifier, DC sweep of fb
knee_sink      4.01               amplifier, DC sweep of fb
t_enable_s     0.48        us     amplifier and bias, enable to half the pull-down
c_inj_f        7.46        pF     feed-forward, supply to pg current at 10 kHz
pole_inj_hz    1.57        MHz    feed-forward, 3 dB below s·Cx
gm_p_s         26.8        mS     pass device at 5.03 mA, Vsg 1.067 V
gds_p_s        4.58        mS     pass device at Vsd 0.40 V
n_pass         2.05               pass device, gm at 50 uA plus the divider
cgs_p_f        318         fF     pass device, gate charge against the source
cgd_p_f        7.8         fF     pass device, gate charge against the drain
cdg_p_f        112         fF     pass device, drain charge against the gate
cc_f           5.64        pF     compensation
rz_ohm         3.45        kohm   compensation
ratio_code0    0.6428             divider, sel8
ratio_step     0.001949           divider, mean step a code
r_divider_ohm  47.0        kohm   divider
r_nr_ohm       248         Gohm   reference filter, conductance at 10 mHz, capped by gmin
c_nr_f         106         pF     reference filter, capacitance at ref_f at 1 kHz
c_ref_sup_f    11.7        fF     reference filter with the amplifier, supply onto ref_f
r_switch_ohm   3.02        kohm   reference filter, bypass closed by fb at vss
window_close   4.60        mV     reference filter, pin ramped out of the window
window_open    3.11        mV     reference filter, pin ramped back in
regulation_v   30.4        mV     reference filter, fb ramped up to ref_f
=============  ==========  =====  =====================================================

The model's rejection agrees with the transistors within 0.75 dB at every
corner in the same run.

======================  ======  =======  ======  ======  ======
Rejection at 10 kHz     tt      ss_cold  ss_hot  ff_hot  fs_hot
======================  ======  =======  ======  ======  ======
Model (dB)              54.22   56.93    54.00   53.10   50.54
Transistors (dB)        53.71   56.18    53.63   52.76   50.30
======================  ======  =======  ======  ======  ======

Records too long for CI run on the model with ``make model-runs`` and are
kept in doc/model_runs.rst, which names its commit and gives the model's
rejection from 100 Hz to 10 MHz, the load step, the start-up and the
start-up with the reference filter next to the transistors'. On commit
00e9df0 the model's rejection stayed within 1.7 dB of the transistors' up
to 100 kHz, but read 9.0 dB high at 1 MHz, where the branch's current has
a second-order response that the model's single pole does not follow. The
slope factor fitted at light load leaves gm_p 9 to 13% low between 0.5 and
2 mA, so the model's load step from 0.5 to 5 mA overshot 88.5 mV against
73.0 mV from the transistors (design notes, note 22), and its start-up at
5 mA took 7.76 us against 8.06 us.

10. Trim logic
==============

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

11. Typical curves
==================

The curves were drawn by ``make plots`` from each testbench's own wrdata
output at tt (doc/plots.txt names the commit). The rejection curve is
drawn beside that of commit bd79f96, the design without the feed-forward,
from the same testbench run in a worktree of that commit.

Output noise density at 1 mA and its running integral from 10 Hz:

.. image:: noise_density.png

Supply rejection at 5 mA from 100 Hz to 10 MHz, with and without the
feed-forward:

.. image:: psrr.png

Main loop gain and phase at 50 uA and 5 mA:

.. image:: loop_gain.png

Output during the load step from 0.5 to 5 mA and back, 1 us edges:

.. image:: loadstep.png

Output after enable into 28 kohm, 1.4 kohm and 280 ohm with 100 pF:

.. image:: startup.png

12. Layout
==========

The error amplifier and the bias reference are drawn by Magic Tcl scripts
from the kit's generated devices. The input pair is a common-centroid
array with dummies. RL1 and RL2 are drawn ABBA, and RS9 with RS10 and the
feed-forward sinks' resistors RSX with RSN are interleaved in one ring
each with end dummies. The PMOS row of the second stage stands under the
load resistors' near ends, with M9 and M10 under M8 and M6, and the four
Cx units lie over the resistor banks. loden_ea takes 8,555 um² and
loden_bias 2,498 um² (``signoff run`` of each block's configuration on
commit c0f25e3).

In loden_refbuf, C_nr fills the west half as eleven rows of MOS capacitor
under twelve MIM units, with only ref and vss over it. The rows face in
pairs across p-tap lines, because no diffusion may stand more than 15 um
from a tap. Each window pair is one row of A B B A fingers between
dummies, with its hysteresis device and switch beside it, and each PMOS
mirror one row with its diode on the outer fingers. The two halves of the
window mirror each other about a shared vdd ring side. The
pseudo-resistors and both switches stand in one nwell tied to vref. The
cell takes 25,242 um² (``signoff run signoff/loden_refbuf.toml`` on
commit 3ff16fa), of which C_nr takes 12,900 um². The pictures were drawn
by ``make layout-png``.

.. image:: loden_ea_layout.png

.. image:: loden_bias_layout.png

.. image:: loden_refbuf_layout.png
