.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their coverage
.. ---------------------------------------------------------------------------

=====================
Loden design review
=====================

1. Review of the plan
=====================

The plan was read against the specification before design work, by
reviewers who had no part in it, and each fault below was shown with a
failing case worked by hand. A second reading of the corrected plan added
cases S1 to S4. Every fault was fixed in the plan, and no limit was eased.
The table gives the failing case, its severity, the fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the Miller capacitor across the pass device the error amplifier
       is one transconductance gm1·RL·gm6 into Cc. M6 at 10 uA and Cc of a
       few pF put the crossover at 15 to 110 MHz, far above the output pole,
       so the loop oscillates at every load.
     - fatal
     - M6 and M8 run near 1 uA with long channels, and Cc is sized from
       fc = β·gm1·RL·gm6/(2π·Cc) at the cold corner.
     - stability bench, pm_deg and crossover at four loads (row
       phase_margin)
   * - R2
     - A model with a fixed amplifier pole and no Cc reads the 10 kHz loop
       gain about 18 dB high, because the Miller pole moves with the pass
       device's gain.
     - serious
     - The model carries the pg node, Cc and Rz, gm_p and gds_p, and the
       supply term of M6.
     - model bench (row model_psrr), 0.11 dB at tt
   * - R3
     - With the divider tap and the pair gate on one net, the loop can only
       be broken by an ideal element inside the IP.
     - serious
     - loden_core brings out fb_tap and fb_gate, and loden joins them.
     - stability bench on loden_core
   * - R4
     - A tail servo that senses M8 alone acts on the differential signal,
       cuts the tail during a load edge and winds up on overshoot.
     - serious
     - The servo senses the common mode of out1 and out2 and needs 60
       degrees of its own margin.
     - stability bench, servo_pm_deg (row servo_margin); loadstep rows
   * - R5
     - With en_b alone the PMOS that holds pg at vdd while disabled cannot
       be gated.
     - minor
     - loden_ea takes en and en_b from the trim logic.
     - startup bench, vout_off_v (row output_disabled) and row startup
   * - R6
     - Other poles at only twice the crossover leave 34 degrees at ss_hot
       and 50 uA.
     - serious
     - The crossover stays below half the 50 uA output pole, and every
       other pole lies above ten times the crossover.
     - row phase_margin at every corner
   * - R7
     - At a 0.4 MHz crossover the 10 kHz loop gain is 32 dB and the
       ramp-tracking error exceeds the 250 mV undershoot limit.
     - serious
     - Crossover at least 0.65 MHz at ss_hot, Cc at least four times Cpg,
       undershoot estimated by S·(1 + Cpg/Cc)/(2π·fc·gm_p).
     - rows psrr_10k and load_undershoot
   * - R8
     - An ideal sink on a disabled output pulls it far below ground, so
       start-up takes 15 to 70 us with devices out of their model range.
     - serious
     - The startup bench loads the output with 100 pF and a resistor
       drawing the load current at 1.4 V.
     - startup bench (row startup)
   * - R9
     - A start-up inverter that trips near vdd/2 never sees nbias cross its
       threshold, so the injector stays on and shifts every bias.
     - serious
     - The start-up senses the reference with a device of the diode's
       type, and the injector current after start is printed.
     - startup bench, injector_pct (row injector_off)
   * - S1
     - A reference stuck at leakage, or an output that stops at 1.30 V,
       passes start-up rows that compare each signal with its own final
       value.
     - serious
     - The startup bench takes its targets from the enabled operating
       point at the same corner and load, and fails when the output or
       reference current settles more than 1% away.
     - startup bench, rows startup_target, startup_settle and
       reference_settle
   * - S2
     - The servo loop closes inside loden_ea, so its margin cannot be
       measured and a ringing servo passes every row.
     - serious
     - loden_ea and loden_core bring out servo and tail, and loden joins
       them.
     - stability bench, servo_pm_deg at every corner (row servo_margin)
   * - S3
     - A loop break by a large inductor and capacitor drops the load of
       the pair gate from fb_tap and hides the fb pole, reading about 5
       degrees high.
     - serious
     - Each loop is broken by a series voltage source that keeps both
       loads, with voltage and current injection combined.
     - stability bench
   * - S4
     - The plan did not fix the direction of the trim, so code +7 could
       lower the output by 2%.
     - serious
     - The output rises with the signed code, so sel15 is the tap nearest
       vss.
     - trim bench, trim_up_pct and trim_down_pct (rows trim_up and
       trim_down)

2. Review of the first cut
==========================

The first cut was run at eleven corners beyond the four then locked, in six
dynamic cases, and its noise, stability and rejection figures were
reproduced by other methods. No binding row was missed. The findings all
pointed at the second stage (M6, M8, M9, M10) and the tail it sets, and
the second stage was reworked before the amplifier was drawn. The rework
degenerates M6, M8 and their servo copies with 70 kohm source resistors,
moves them to W/L 1, degenerates the mirror M9/M10 with 250 kohm, and cuts
Cc to 5.25 pF. It adds no loop and no block, so no further review of the
plan was run.

Figures after the fix come from ``signoff run signoff/loden.toml`` on
commit fbd0629 (extracted amplifier and bias) and from ``make crossings``
on commit 566bad2 (doc/crossings.rst), except where a row names another
run. Every binding row holds at the eight crossings, where the least phase
margin is 46.9 degrees (ss_cold_low_rc).

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - The mirror M9/M10 has about three times the gm of M6, so its noise
       current, mostly flicker, sets 53% of the output noise at tt and 58%
       at ff_hot. noise_stretch was missed at ff_hot (29.0 uVrms), ss_hot,
       fs_hot (32.0) and two crossings.
     - serious
     - RS9 and RS10 divide the mirror's noise current by gm9·RS9, and RS6,
       RS8 hold gm6 near 4 uS with a wider M6. The pair now gives about 70%
       of the noise. Worst output noise is 24.4 uVrms (fs_hot), so
       noise_stretch is met at every corner.
     - noise bench, rows noise and noise_stretch at every corner
   * - F2
     - M10 pulls only about 1.3 uA from pg against 7 pF, so pg slews at
       0.15 to 0.19 V/us. Start-up took 16.3 to 17.4 us at ss_cold, a
       release from 5 mA to 50 uA overshot 227 mV at ss_hot, and a 100 us
       supply ramp overshot to 1.446 V at ff_hot.
     - serious
     - With degeneration the pull on pg grows linearly with the steer of
       the pair, and Cc is 5.25 pF. Start-up is 14.1 us at worst (ss_cold,
       5 mA, after the second enable), the release overshoots 220 mV at
       worst (fs_hot) and the ramp overshoots 37 mV (fs_hot).
     - startup bench at 50 uA, 1 mA and 5 mA and after a second enable
       (rows startup and startup_mismatch); release and supply ramp cases
       in doc/crossings.rst
   * - F3
     - The servo makes the drop across RL equal the Vsg of M6, which falls
       when hot and with fast PMOS, so the tail and gm1 fall with it and
       the crossover spans 0.40 to 1.46 MHz. psrr_10k was 31.9 dB at
       fs_hot.
     - moderate
     - Not fixed. Three recorded attempts (doc/design_notes.rst, note 9)
       left psrr_10k at 32.3 to 33.0 dB at fs_hot against the aim of
       36 dB, because the crossover there follows the smaller drop, the
       high resistors and the high capacitor together. The crossover
       spread itself remains, but the supply feed-forward (section 3)
       now gives 50.7 dB at fs_hot, so the 36 dB aim is met.
     - rows psrr_10k, psrr_10k_cancel and phase_margin at every corner;
       doc/crossings.rst
   * - F4
     - M6 (W/L 1/6) needs a Vdsat of 0.55 V and leaves saturation at ff,
       1.7 V, 85 C and 50 uA, where its Vds is 0.46 V and the DC loop gain
       falls to 44.9 dB.
     - moderate
     - M6 is W 2 L 2, with a Vdsat of 0.24 V against a Vds of 0.38 V at
       that crossing (operating point of the schematic in a scratch
       ngspice run, not kept). The DC loop gain there is 57.6 dB at the
       lowest of the four loads (stability testbench in ``make
       crossings``, build/crossings/ff_hot_lv.log, not kept).
     - stability bench at the crossing ff_hot_lv, doc/crossings.rst
   * - F5
     - Rejection at 100 kHz equals the loop gain at 100 kHz, because with
       the loop open Cc holds pg to vout and the output follows the
       supply.
     - minor
     - Fixed by the supply feed-forward into pg (section 3). The
       rejection at 100 kHz is now 36.5 dB at worst over the five
       corners, where it was 13.0 dB.
     - rows psrr_100k (stretch) and psrr_100k_held
   * - F6
     - The disabled pass device leaks, about 8 uA at ff_hot. The output
       sits at 11.8 mV on 1.4 kohm, and at 0.23 V with no external load.
     - minor
     - Not for this stage. The output_disabled row is judged at 1 mA; the
       startup bench also prints the disabled output at 50 uA
       (vout_off_50u_v, 0.118 V at ff_hot) and at 5 mA, unjudged.
     - startup bench, row output_disabled and vout_off_50u_v

3. Review of the supply feed-forward plan
=========================================

The plan for the supply feed-forward was read by a reviewer who had no
part in it, against the specification and the landed design's results.
Each fault below was fixed in the plan before the branch was designed,
and no limit was eased. Figures come from ``signoff run
signoff/loden.toml`` on commit 6b4edbc (amplifier and bias extracted)
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The branch's own bias puts its whole current noise into pg, where
       gm_ea is only 33 uS at fs_hot. A sink and a source of 3 uA add
       78 uV² at the output and break the 25 uVrms stretch row. A plain
       common-gate node at 1 uA reaches only 0.5 MHz, and charging Cx
       through 1 uA after a power-up with enable high adds about 11 us.
     - serious
     - The sinks run at 0.3 uA with 0.15 V across their resistors, the
       injection node is held by a local loop, and the clamp MK empties
       Cx after a fast supply rise. Output noise at fs_hot is 24.85 uVrms
       against 24.44 before the branch.
     - rows noise and noise_stretch at every corner; supply ramp of 100,
       10 and 2 us with enable high, row ramp_settling in doc/crossings.rst
   * - T2
     - The filter sizes of the first draft of the reference filter break
       the noise split between the branch and the filter.
     - serious
     - The 32.5 uV² of headroom at fs_hot is split, 24 uV² for the branch
       and 4 uV² for the filter. The branch uses about 20 uV². The filter
       (loden_refbuf) holds 101 pF behind a pseudo-resistor of 65 Gohm or
       more (model bench), and adds 0.019 uVrms at worst, while the 1 kohm
       of the bench's reference no longer reaches the output.
       Output noise with a 200 nV/rtHz reference equals the noise without
       it to four digits, 24.79 uVrms at fs_hot (``signoff run
       signoff/loden.toml`` on commit 3ff16fa, filter extracted).
     - rows noise, noise_stretch, filter_noise, noise_ref200 and
       noise_ref200_mismatch at every corner
   * - T3
     - A reference filter bypass tied only to the enable edge freezes a
       late reference, and benches that start from an operating point
       hide it.
     - serious
     - The bypass is closed while enable is low, stays closed until fb
       comes within about 30 mV of the filtered node, and closes whenever
       the pin and the filter differ by more than about 5 mV (reopening
       inside about 3 mV). The refstart testbench holds the filter at
       0 V for its initial solution with .ic, enables 10 ns later, and
       then runs a reference that rises 19 us after enable. The supply
       ramp of doc/crossings.rst also starts with the filter at 0 V.
     - testbench refstart, rows startup_filter_cold and
       startup_late_reference; rows filter_engaged and
       filter_engaged_mismatch on the startup testbench
   * - T4
     - With the branch in place a doubled Cc still meets the 30 dB row at
       10 kHz, so the planted fault miller_multiplier escapes.
     - serious
     - Project row psrr_10k_cancel holds 45 dB at 10 kHz at every corner,
       and the fault points at it. With the fault the rejection falls to
       31.9 to 41.2 dB and signoff reports the fault caught. The model's
       rejection falls with it, from 54.8 to 40.3 dB at tt (``signoff
       sim signoff/loden.toml model --corner tt`` on a patched copy).
     - fault miller_multiplier on row psrr_10k_cancel
   * - T5
     - Centring k on r instead of 1 + r gives only 2.6 dB, and a 3 uA
       bias puts 2.7 mV of offset at the output at fs_hot.
     - minor
     - Cx is sized for k = 1 + r between tt and fs_hot. The branch's DC
       current is taken from both sides of the mirror by matched sinks,
       which moves the output by at most 0.3 mV at the corners.
     - rows vout and vout_mismatch

4. Review of the feed-forward branch
====================================

The branch as designed (schematic on commit 82ef30c) was reviewed by a
reviewer who had no part in it, with scratch runs at the five corners and
40 further combinations of process, supply, temperature and passives.
The review found no latched state and kept the local loop above 43
degrees of margin everywhere. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - U1
     - With enable tied high, a supply ramp of 10 us or 2 us carries the
       injection node up with Cx to 1.6 V or more, and only the 0.3 uA
       sink discharges it. Meanwhile MSN still takes its current from the
       mirror, so the output sits up to 13 mV low and settles 26 to 34 us
       after the ramp ends.
     - serious
     - The clamp MK (pfet_01v8_lvt W 2 L 0.5, in the well of MLV) pulls
       inj to vss whenever cg falls a threshold below it, which happens
       only when the local loop saturates. Settling after the ramp is
       6.9 us at worst (schematic, five corners). MK is off by the Vgs of
       MCG in normal operation.
     - supply ramp of 100, 10 and 2 us, rows ramp_settling and
       ramp_overshoot in doc/crossings.rst
   * - U2
     - The drawn amplifier did not yet hold the branch, so the regulator
       configuration simulated an extraction without it.
     - fatal
     - layout/loden_ea.tcl draws the branch. signoff/loden_ea.toml ends
       SIGNOFF PASS with an LVS match.
     - signoff/loden_ea.toml
   * - U3
     - The real-number model had no injection, 15.3 dB from the
       transistors at 10 kHz.
     - serious
     - The model injects s·Cx·v(vdd) into pg through its own pole, with
       both taken from benches/model/injection.sp at each corner. The
       model is within 0.80 dB of the transistors at every corner.
     - rows model_psrr and model_psrr_corners
   * - U4
     - Recovering from dropout (supply 1.8 to 1.5 V and back, 1 us edges,
       5 mA), pg falls to 0.17 V and inj follows it through MCG, so Cx
       hangs on pg on the way out. The overshoot is 226 mV at tt against
       148 mV before the branch.
     - moderate
     - Not fixed. No row bounds it and it stays under the 250 mV of the
       load step. Limiting cg, so that MCG opens when pg falls below inj,
       is the place to start.
     - not covered by a kept testbench
   * - U5
     - At sf, -40 C, 1.7 V the level shift puts inj at 0.077 V, so MSX is
       in triode and takes 42% less than MSN. The output moves 1.6 mV with
       high passives and 2.4 mV with low passives.
     - minor
     - Not fixed. Both stay inside the output rows, and the crossing
       sf_cold_low_rc is now in doc/crossings.rst. An n-type level shift
       would track MCG and MSX more closely.
     - row vout at the crossings in doc/crossings.rst
   * - U6
     - The injection pole (the local loop's crossover) is 0.6 to 1.3 MHz
       against the 2 MHz of the plan. At fs, 85 C, 1.95 V with high
       passives the rejection at 100 kHz is 30.6 dB against the 31 dB
       aim.
     - minor
     - Not fixed. A larger RZG left that figure within 0.1 dB, because the
       shortfall there comes from the centring of Cx at 1.95 V, not from
       the pole. With Cx re-centred for the extracted layout it is
       29.3 dB there (scratch run on the extracted netlist), and that
       combination is outside the crossings that doc/crossings.rst runs.
       The 28 dB row holds.
     - row psrr_100k_held

