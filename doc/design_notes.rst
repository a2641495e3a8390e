.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

======================
Loden design notes
======================

Each note records a failure met while building the regulator, its cause and
the fix that was kept. Figures name the run that showed them. Notes 1 to 8
come from the first cut, notes 9 to 25 from the second-stage rework, the
feed-forward branch and the layouts of loden_ea and loden_bias, and notes
26 onwards from the reference filter loden_refbuf.

1. Start-up too slow at ss_cold
===============================

With Cc of 10 pF the output took 21.7 us to come within 1% after enable at
ss_cold (whole ``signoff run``, first cut), against the 20 us limit. The
ramp is set by M10's pull on pg, which at full steer is only about 1.3 uA,
because M8 (pfet_01v8_lvt W 1 L 6) sits in strong inversion to give gm6 of
4.3 uS at 1 uA, and an extra 0.3 V of Vsg raises its current by a factor of
two to three, not the factor of eight that the plan assumed. The output then
rises at I/Cc. Cc was cut to 7 pF, which gave 16.3 us at ss_cold and kept
the phase margin at 63.9 degrees or more at every corner and load
(``signoff sim signoff/loden.toml startup`` and ``stability`` at each
corner). The crossover rose to 0.5 to 0.9 MHz, which also lifted the 10 kHz
rejection at ss_hot from 31.1 dB to 34.1 dB.

2. Ideal load sinks on a disabled output
========================================

The first regulation, load step and trim runs drew their load from an ideal
current sink from time zero. With enable low the sink pulled the output to
-1.5 V and beyond, and the output had not recovered when the first level was
measured (vout_1m_v of -1.52 V at tt). Every transient bench now starts its
sink 10 us after enable, once the output is up, and the startup bench loads
the output with a resistor (design review fault R8).

3. Servo capacitor too small
============================

A 3.6 pF servo capacitor put the tail servo's crossover at 3.8 MHz with about
51 degrees of margin, because its loop gain gm6·RL·gm_tail stays high where
headroom at ss_cold keeps gm_tail near 100 uS. The capacitor (an
nfet_01v8_lvt MOS capacitor to vss, W 60 L 20) was raised to about 10 pF,
which gives 70 degrees or more at every corner (servo_pm_deg, stability
bench). It is tied to vss, so supply ripple stays off the tail gate. The
cost is about 2.3 us of servo start after enable.

4. Pair area is set by gm1·RL, not by flicker noise
===================================================

With nfet_01v8_lvt the pair's noise is thermal above about 40 um² of gate
area, so the area is not what bounds it. The length is set instead by gm1·RL
near 16, because the servo makes the drop across RL equal the Vsg of M8
(about 0.95 V at tt), which asks for gm/Id near 17. The pair is W 20 L 4 nf 4
each, at 9.4 uVrms input-referred from 10 Hz to 100 kHz in the one-device
run (benches/blocks/loden_pair_noise.sp, tt). nfet_01v8_lvt was chosen over
nfet_01v8 because it showed about half the flicker noise at the same area
in a one-device .noise comparison at tt (a scratch run, not kept as a
testbench), and it leaves more tail headroom.

5. Model bins that fail at the slow corner
==========================================

pfet_01v8 W 0.42 L 20 fails BSIM4's parameter check at ss (negative Pclm)
and stops the run. pfet_01v8_lvt W 0.42 L 20 warns of a negative Pdibl2 and
writes bsim4v5.out into the working folder. The start-up pull-up in
loden_bias uses six pfet_01v8_lvt W 0.42 L 15 in series instead. A divider
switch device still makes ngspice write bsim4v5.out at ss and ff, so that
file is ignored by git.

6. Start-up injector surge
==========================

An injector of L 1 pulled about nine times the unit current out of pbias
during enable. At L 4 the surge is about four times the unit current and the
reference still starts within 0.7 us at every crossing run on the block
bench (benches/blocks/loden_bias_tb.sp).

7. Divider switches too resistive at ss_cold
============================================

Tap switches of 2 um came out at 8 kohm at ss, -40 C and 1.7 V with fb at
0.9 V, which would have put the Thevenin resistance at tap 8 above the 16
kohm that the fb pole allows. Both devices of each transmission gate are now
6 um wide (nf 2), giving 2.47 kohm there, while the 16 open switches add 78
fF at fb (benches/blocks/loden_div_tb.sp).

8. Divider ratio drift
======================

Top and bottom strings of different resistor widths let tap 8 drift with
temperature, because the poly contact resistance has no temperature
coefficient in the model while the body has one. Both strings use the same
res_high_po_1p41 unit with lengths 0.5% apart, and tap 8 holds 1.3999 to
1.4002 V across the block bench's corners.

9. Crossover spread at fs_hot
=============================

After the mirror was degenerated (note 10) the 10 kHz rejection at fs_hot
stayed near 32 dB against an aim of 36 dB at every corner, because the
crossover there is 0.41 to 0.50 MHz while it reaches 1.5 to 1.7 MHz at ss,
-40 C with low passives. fs_hot combines fast PMOS and high temperature,
which shrink the Vsg of M6 and so the first-stage drop, with high
resistors and a high capacitor. Three attempts were recorded, each run with
``signoff sim`` of the psrr and stability testbenches at the five corners
and the crossings ss_cold_low_rc and sf_cold_hv, on a scratch copy of the
tree with the amplifier's netlist edited by hand (runs not kept):

* M6 W 1 L 4 with 80 kohm source resistors, Cc 5.25 pF: 32.3 dB at
  fs_hot, 34.5 dB at ss_hot, phase margin 63 degrees at the corners and
  54.3 degrees at ss_cold_low_rc.
* M6 W 1.5 L 2 with 60 kohm: 33.0 dB at fs_hot, 36.2 dB at ss_hot, phase
  margin 58.7 degrees at the corners and 48.7 degrees at ss_cold_low_rc.
* M6 W 0.5 L 3 with 40 kohm, near its zero-temperature-coefficient point so
  that the drop holds when hot: 32.8 dB at fs_hot, but M6 leaves saturation
  at ff, 1.7 V, 85 C (Vds 0.41 V, Vdsat 0.52 V), which is finding F4.

Every step up in gm6 raised the crossover at the fast corners more than at
fs_hot. The design keeps M6 W 2 L 2 with 70 kohm (32.8 dB at fs_hot,
36.1 dB at ss_hot, phase margin 58.7 degrees at the corners and 48.5 at
ss_cold_low_rc), which also cures F4. The aim stays open. A servo target
that does not follow the PMOS threshold, or a reference that rises with
temperature, is the place to look next.

10. Mirror noise in the second stage
====================================

The mirror M9/M10 (nfet_01v8 W 2 L 4 at 1 uA) had about three times the gm
of M6, so its drain noise, mostly flicker, gave 53% of the output noise at
tt (finding F1). Source resistors of 250 kohm (res_high_po_0p35, L 275)
reduce its noise current by about gm9·RS9, which is 5, and the poly has no
flicker noise in the model. M6 and M8 went to W 2 L 2 with 70 kohm, which
keeps gm6 near 4 uS at a lower Vdsat. The output noise at fs_hot fell from
32.0 to 24.4 uVrms, and the pair is now about 70% of it (noise testbench,
``signoff sim`` at the five corners, scratch copy as in note 9).

11. Device probes lost in an extracted netlist
==============================================

The startup testbench read the reference current and the start-up
injector as device currents (@m.x1.xcore.xbias.xm3...). An extracted
netlist numbers its devices (x0, x1, ...), so those probes find nothing.
The reference is now read as the voltage across R_B (the net rb keeps its
name), and the injector through two replicas outside the IP: a unit PMOS
on pbias and a copy of the injector on kick, each drawing from a bench
source.

12. Averaging a chattering current
==================================

The first replica probes read the injector at 2.2% of the reference at
tt, where the device itself carries 6e-14 A. The probe current chatters by
about 35 nA from time step to time step with a mean near zero, and the
testbench averaged its magnitude. It now averages the signed current, which
gives 1.2 pA, the leakage of the replica's drain junction.

13. Disabled output at 50 uA
============================

With the startup testbench loaded by 28 kohm as well as 1.4 kohm, the
disabled output at ff_hot sits at 0.118 V, above the 0.1 V of the
output_disabled row, because the pass device leaks about 8 uA (finding
F6). The row is judged at 1 mA as before, and the values at 50 uA and 5 mA
are printed under their own names.

14. Magic layout scripts
========================

Four faults were met while drawing loden_bias and loden_ea by script.
Metal painted over a contact cut replaces the cut, so vias vanished and the
first extraction of loden_bias had 42 nets against 13. Every cut is now
collected and painted after all metal. Port labels placed on a via were
moved by Magic to the contact layer, so labels sit on bare metal away from
cuts. Magic's ``load`` read the previous loden_ea.mag, so a second run drew
over the first, and the script now empties its folder. Magic exits with
status 0 after an error in a script, so the make rule checks that the view
was written.

15. Pair dummies kept by LVS
============================

With M1 and M2 in ABBA/BAAB rows of shared diffusion, each row ended on a
drain, so the dummies had drain and source on out1 and their gates on
vss. LVS keeps such a device, since a dummy is dropped only when its
drain, gate and source are one net, and tying its gate to out1 would load
that node. The rows are drawn AABB over BBAA instead, which is still a
common centroid in both axes and ends each row on the source, so the
dummies are tied to src.

16. Snake resistor length
=========================

RS9 and RS10 (L 275) are drawn by the kit's generator as four-finger
snakes. With fingers of 68.75 um, Magic extracted 271.2 um, 1.4% short,
because each bend counts about 1.26 um short, and LVS allows 1%. The
fingers are 69.7 um long, on the 10 nm grid, which extracts 275.03 um.

17. Model tone on a staircase
=============================

The first model bench changed the supply every 0.2 us and read the output
at the same instants. Each step of the supply kicks the output through the
pass device's gds and gate capacitance, and the loop pulls it back within
the step, so the samples caught one point of a sawtooth. The model then
read 45.6 dB at tt against 39.8 dB from the transistors, although the
output averaged over each step gave 39.6 dB. The supply is now updated
every 10 ns, far faster than the loop, and read every 0.2 us, which gives
39.7 dB.

18. Injection node above pg at ss_cold
======================================

The first feed-forward branch held its injection node inj with a plain
nfet_01v8_lvt amplifier (W 4 L 1) whose gate sat on inj, so inj stood at
that device's Vgs, 0.46 V at tt and above 0.45 V at ss_cold. At ss_cold
and 5 mA the pass gate pg sits at only 0.45 V, so the common-gate device
MCG was left with 1 mV across it and passed no signal. Rejection at
100 kHz rose to 31.8 to 53.7 dB at four corners but stayed at 19.8 dB at
ss_cold (``signoff sim`` of a scratch psrr sweep of Cx at the five
corners, schematic, runs not kept). A wider or shorter lvt amplifier could
not bring inj down far enough at -40 C. The amplifier MRG now senses inj
through the lvt PMOS follower MLV, so inj sits at Vgs(MRG) - Vsg(MLV),
0.17 V at ss_cold and 0.63 V at fs_hot. Both ends follow the PMOS corner
as pg does, which keeps at least 0.14 V across MCG at every corner, and
the sink MSX keeps its headroom.

19. Local loop of the injection node ringing
============================================

With a plain current-source load on the gate of MCG, the loop around inj
had a DC gain of several hundred against the 7 pF of Cx, and its second
pole at the gate lay below the loop's crossover. The supply rejection
showed a resonance of 27 dB near 1 MHz at ss_cold and ss_hot (scratch
injection-node testbench, schematic, run not kept). RZG in series with
the MOS capacitor MCZ now sets the loop gain to about gm(MRG)·RZG above
80 kHz, which keeps the gate pole above the crossover. The rejection dips
at most 1 dB below 0 dB between 100 kHz and 20 MHz.

20. Amplifier noise through Cx
==============================

A voltage at inj drives a current s·Cx·v into pg, so the input noise of
the amplifier that holds inj rises with frequency at the output. With
MRG at W 0.42 L 8 (chosen for a flat Vgs over temperature) the branch
added 119 uV² at fs_hot, five times its 24 uV² allowance, and MRG alone
gave 44.6 uV² (noise testbench, schematic, fs_hot, scratch run). MRG is
now W 6 L 8 at 1 uA, MLV W 64 L 0.5 at 1 uA, and the sinks run at 0.3 uA
with 0.15 V across 450 kohm, which brings the branch near 20 uV² at
fs_hot. The sinks share their gate with the diode MSR, whose noise then
reaches pg through MSX and, with the opposite sign, through MSN and the
mirror, so it cancels (MSR gives 1.4e-15 V² against 2.4e-12 V² for MSX).

21. Pass gate charges taken as reciprocal
=========================================

The model used the drain's capacitance to the gate (112 fF) in the gate's
equation as well, so pg saw 214 fF from the supply where the gate's own
charge gives 318 fF. With the feed-forward in place this alone put the
model 1.02 dB from the transistors at 10 kHz (tt). The pass bench now
measures the gate's charge with the drain driven, and the gate equation
takes cgs_p_f and cgd_p_f while the output equation takes cdg_p_f and
cdb_p_f, which gives 0.52 dB (model bench at tt, schematic).

22. One slope factor for the pass device
========================================

The slope factor n_pass is now fitted at the light-load point of the pass
bench (50 uA plus the divider), which cures the ringing of the model at
50 uA (a 50 to 60 uA step rebounds 191 uV against 294 uV from the
transistors, where the typed n of 1.3 gave 30 uV). The short pass device
keeps gm/I near 14.5 /V from 1 uA to 250 uA, which the EKV law cannot
follow, so gm_p is then 9 to 13% low between 0.5 and 2 mA. The model's
0.5 to 5 mA load step overshoots 83.0 mV against 68.5 mV from the
transistors at tt (``make model-runs`` on commit 361d064, schematic). With
the fitted amplifier curve and n of 1.3 the same step matched within
2 mV, so the difference comes from the slope factor. A mobility term and a
series resistance were tried in scratch fits and did not bring the
mid-range gm within 6%. The load step stays a recorded difference, and the
rejection at 10 kHz, which the model row judges, is within 1 dB at every
corner.

23. Model tone on a staircase again
===================================

With Cx feeding pg, each 10 ns supply step reached pg as a one-step pulse
when the model stepped every 1 ns, and the samples caught a sawtooth
(56.76 dB at tt against 55.68 dB from the model's own linear solution).
The model now steps once per supply update.

24. Redrawing the amplifier with the branch
===========================================

Five faults were met while loden_ea was redrawn with the feed-forward
branch. The kit's generator clips a MIM unit at 30 um, so the Cx units
came out at 30.0 um until the call passed wmax and lmax with the size. The
generated 2 x 2 MIM array left its columns unjoined, so the bottom plates
are now filled into one metal3 plate on vdd and the top plates are joined
on metal4. LVS refused devices whose source reached vss only through the
substrate under their own guard ring, so every such ring is joined to vss
in metal. Magic asks unrelated metal3 to keep 1.34 um from a MIM edge
(capm.11), which keeps the metal3 spines of the west column 1.7 um clear.
The clamp MK shares the well of MLV through a bridging well rectangle,
because two wells on one net less than 1.27 um apart are flagged by
nwell.2a when they do not touch. The cell ends at 8,555 um² against an aim
of 7,000 um², because only the resistor row can lie under the Cx array,
and out1 and out2 run about 37 um on metal3 against an aim of 10 um,
because the PMOS and NMOS rows stand between the load's near ends and the
pair (``signoff run signoff/loden_ea.toml`` on commit c0f25e3, SIGNOFF
PASS).

25. Margin and rejection at the crossings
=========================================

With the feed-forward in place the 100 kHz rejection was aimed at 31 dB at
every corner and crossing, and the phase margin at 50 degrees at every
crossing once the amplifier was redrawn. Three changes were tried, each
run with ``signoff sim`` of the psrr and stability testbenches at the
corners and crossings.

* Cc from 5.25 to 5.6 pF, with Cx in proportion: the least margin at
  ss_cold_low_rc rose from 48.9 to 51.0 degrees on the schematic, and the
  release overshoot at fs_hot from 226 to 232 mV (scratch runs, schematic).
  Kept.
* With the redrawn amplifier extracted (``make crossings`` on commit
  c0f25e3) the margin at ss_cold_low_rc was 48.7 degrees, and the rejection
  at 100 kHz at ff_hot_high_rc was 29.6 dB. Extraction adds 336 fF from inj
  to vdd at the edges of the Cx array, which moves the cancellation
  towards the fs_hot end (63.5 dB there, 34.4 dB at tt).
* Rz from 2.0 to 3.45 kohm (two segments of 6.28 um) and the Cx units
  from 30.2 to 29.7 um: with the extracted amplifier the margin at
  ss_cold_low_rc is 51.8 degrees and the rejection at 100 kHz at
  ff_hot_high_rc 31.8 dB, at tt 36.4 dB (scratch runs on the extracted
  netlist with the sizes edited). Kept, and rerun in ``make crossings``.

26. Area of the reference filter's capacitor
============================================

A MOS capacitor alone cannot give C_nr 100 pF inside 13,000 um². An
nfet_01v8 in inversion at 0.9 V gives 7.40 to 7.58 fF/um² of gate over the
corners, and a pfet_01v8 in accumulation 7.85 to 8.08 fF/um² (one device of
W 10 L 10 in ``ac`` at tt, ss and ff, -40 to 85 C, scratch runs), so the
gate alone would need 12,700 to 13,500 um² before any contact or ring. The
MOS capacitors now take 11,000 um² of gate (81 pF) and twelve
cap_mim_m3_1 units of 30 um are stacked over them (1.62 to 1.82 pF each at
low and nominal capacitance), which gives at least 101 pF in the same
footprint.

27. Window comparator coupling the pin onto the filtered node
=============================================================

With the window pairs' gates on the pin and on the filtered node directly,
the reference reached the pair's gate 37.5 dB down at every frequency
above 1 Hz, where a 0.5 Hz filter should give 66 dB at 1 kHz (testbench
refbuf_filter at tt on the first schematic). The pairs' common sources
follow the pin through the pin-side device, and the gate capacitance of
the filter-side device (about 0.65 pF for each comparator in moderate
inversion) carries that swing onto C_nr. A second pseudo-resistor now
feeds the comparators' copy of the filtered node (ref_c), with a switch
that closes with the bypass. ref_c holds 16 pF of the MOS capacitors, so
the pairs move it by 7.6% of the pin (-22.4 dB, scratch ``ac`` of the
block at tt), and the reference reaches the pair's gate 89.8 dB down at
1 kHz at tt and 85.7 dB down at worst (testbench refbuf_filter at the five
corners, schematic).
A first try without those 16 pF left ref_c following the pin at -3 dB, so
the window opened only at three times its threshold.

28. Comparator output levels at the cold corner
===============================================

A single-stage window comparator with an 8.7% width offset left its output
at 1.23 V at tt and at 0.78 V at ss_cold with the inputs equal, because the
small current imbalance meets the pair's and mirror's output conductance
well inside the supply (operating point of the regulator at each corner,
scratch runs). At ss_cold that level sits under the switching point of the
following gate, which closed the bypass at the operating point and let a
200 nV/rtHz reference through (86.9 uVrms at the output). Each comparator
now has a second stage, a PMOS common-source device at the mirror diode's
current density with an NMOS sink, which resolves the same imbalance into
logic levels at every corner.

29. Comparator bias taken from nbias
====================================

Biasing the comparators' tails from the bias reference's nbias raised the
bias reference's own noise at the output from 0.83 to 4.13 uV² at fs_hot,
more than the 4.75 uV² that the filter removed with the 1 kohm (noise
testbench at fs_hot, device shares compared against the design without the
filter, scratch runs). The comparators now take a local NMOS diode fed by
one unit PMOS on pbias, which costs 1 uA and returns the bias share to
within 1.6 uV² of its old value.

30. Comparator thresholds with mismatch
=======================================

A window pair of W 20 L 10 with a PMOS mirror of W 6 L 6 gave a threshold
sigma of 1.08 mV over 30 seeds (scratch run at tt), against a threshold of
about 3 mV at 27 C that falls with temperature. With an ideal mirror the
pair alone gave 0.32 mV, so the mirror dominated. A mirror of W 20 L 20
gives 0.47 mV. In the block testbench (benches/blocks/loden_refbuf_tb.sp,
30 seeds at tt, ``make blocks``) the bypass closes 4.8 and 5.1 mV out
(sigma 0.40 and 0.49 mV) and reopens 2.7 mV out (sigma 0.38 and 0.47 mV,
least 1.5 mV), and the regulation flag releases it 30.6 mV below ref
(sigma 4.1 mV, least 22.2 mV). The same testbench with the ss models at
1.7 V and -40 C (a scratch copy) gives 3.9 and 4.1 mV to close, 2.1 and
2.0 mV to reopen (sigma 0.39 and 0.48 mV, least 0.9 mV) and 27.7 mV for
the flag, because the thresholds scale with absolute temperature. The
reopening edge is thus 4.3 sigma from zero at the cold corner. A wider
offset would lift that margin at the cost of a larger residual after a
late reference, which is the trade that the hysteresis sets.

31. Altering a transconductance in ngspice
==========================================

``alter gnoise_ref gain=...`` was accepted without an error and left the
source at its netlist value, so the noise testbench's second run read the
same total as the first. ``alter @gnoise_ref[gain] = ...`` sets it, which
the noise of the scaled resistor in the second run shows (2.7e-17 V² at
fs_hot against 0 before).

32. Drawing the reference filter
================================

The layout met these rules of the kit's decks on the way to zero DRC
errors (layout/loden_refbuf.tcl, ``signoff run
signoff/loden_refbuf.toml``).

* Magic's full rules hold every n-diffusion within 15 um of a p-tap
  (LU.2), so one guard ring around the 123 um MOS capacitor array failed.
  The rows are drawn without rings, facing in pairs, with a p-tap line
  between pairs.
* cap_mim_m3_1 brings its bottom plate up to a metal4 strip on its east
  side, and the next column's top plate needs 0.4 um from it (met4.5b),
  so the columns stand 31.9 um apart and their top plates join on a
  metal4 bus above the top row.
* A lone via3 landing pad fails the metal3 minimum area (met3.6), so it
  is drawn 0.4 by 0.62 um.
* Gate contacts on one side only move the diffusion off the centre of the
  generated cell and of its ring by 0.155 to 0.18 um, so the script
  measures both offsets from each generated cell.
* An inner strip cannot reach its ring through a row of gate contacts
  (local interconnect 0.14 um from the contact against 0.17 um), so the
  mirrors and PMOS rows take contacts on one side and ties on the other.
* Neighbouring PMOS rings leave their generated wells 0.07 um apart
  (nwell.2a), so one nwell is drawn under each row, and two byp_b metal3
  risers 0.44 um apart (met3.2) are filled into one shape.

The schematic holds the capacitors as drawn (eleven rows of ten fingers
on ref, rows of 8, 7 and 7 fingers on ref_c), so that LVS compares them
one to one.
