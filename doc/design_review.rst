.. ----------------------------------------------------------------------
.. design_review.rst  Review findings and what covers them
.. ----------------------------------------------------------------------

=====================
1. Design review
=====================

Before any design work the plan went through a design review that worked
concrete cases at the worst corner. Each finding below was shown by a
failing case and is kept with its fix and the test or run that covers it.
Findings whose test belongs to a later step name that step. A second set of
cases (C1 to C4) was found later by reading the plan, and the cases that held
were simulated on the schematic and are kept in the same form.

1.1 Findings of the first review
================================

The table below lists every finding, its severity and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Magic extracts one transistor per finger, and one channel of 493
       fingers took 18 min for 1.395 us, so CI would need hours.
     - serious
     - Sign-off simulates the project's own extraction, with fingers whose
       four terminals share nets merged into m and mult, shorted dummies
       dropped and every capacitor kept, at most 80 MOS instances.
     - tests/test_extract.py holds the merged and unmerged netlists of the
       cell in tests/cases/ to one operating point; doc/budget.rst times one
       conv run on the extracted netlist at tt.
   * - R2
     - A four-level stack at ss, -40 C and 0.57 V carried about 1 nA/um, and
       the transient gain was -6.2 dB against the 4 dB row.
     - serious
     - No current source below the switches. The stack is load, transconductor
       and switch, and a replica sets the gate bias.
     - The ss_cold schematic run of conv is recorded in doc/qmixer_sizing.rst.
       tests/test_solver.py reports the old shares (a tail of 0.12 V below
       the switches) infeasible at ss_cold, where the transconductor needs
       its gate at 642 mV against 520 mV, and the present stack feasible.
   * - R3
     - With every LO pin at VDD/2 the switches starve, so a tail at twice its
       width moved the block current from 9.5 uA to 9.8 uA only.
     - serious
     - core_current averages the supply current over whole LO cycles with the
       LO running. The static point freezes the LO in one phase.
     - conv prints core_current_ua with the LO running and static_current_ua
       with it frozen. The tail_missized fault is planted on SKY130 and is a
       listed miss; tail_missized_match catches the same fault through
       current_match (the SKY130 sizing report, section 1.10).
   * - R4
     - Cubic interpolation through VDS = 0 was -98 % off at 5 mV, and
       interpolation in L and linear in temperature failed by 19 % and 5 %.
     - serious
     - VDS axis from 2 mV, L discrete, temperature in 1/T, no logarithm of a
       non-positive value.
     - tests/test_tables.py holds 207 points a kit and device (50 with VDS
       from 2 to 30 mV, the fixed points at 15, 25 and 35 mV and one at
       mid-cell) to fresh ngspice operating points within 5 %, and loads
       every table that ``make tables`` built. tests/test_table_interp.py
       refuses a table with a non-positive or non-finite value.
   * - R5
     - Sixteen samples put the 3 sigma of a 0.5 dB design anywhere from 0.35
       to 0.65 dB, so such a design passes 41 % of the time.
     - serious
     - Open. The solver sizes the transconductor and switch gate areas for a
       true 3 sigma at -40 C from the kit's fitted A_VT and A_R, but for
       0.52 dB: 0.3 dB drew some 39000 um2 against the 30000 um2 area row,
       and the block sized for 0.5 dB missed the row on its 16 samples
       (sizing report, section 1.8).
     - tests/test_matching.py holds the conversion to hand values and to
       cases just past the target. The 300-sample run at tt is in section
       1.8 of the sizing report.
   * - R6
     - The lvt subcircuit scales mismatch by 1/sqrt(l w mult), so m = 25 with
       mult = 1 gave 10.96 % spread against 2.02 % for 25 fingers.
     - serious
     - The netlist writer and the extraction merge set mult equal to m.
     - tests/test_mult.py holds the spread of an m = 25 device to a fifth of
       a unit finger's.
   * - R7
     - A tail at twice its width stays far below 200 uA, and a load leg at 0.9
       of its length still gave 34 dB of supply rejection.
     - serious
     - Each fault's size is part of its definition, and current_match catches
       a block drawn unlike its prediction.
     - The faults and their schematic shifts come with steps 3 and 5.
   * - R8
     - Every bench starts from an operating point that can land in either
       state of the self-biased generator, so a dead bias would pass.
     - serious
     - A startup row: the supply ramps from zero in 1 us with the LO frozen,
       and the bias must settle within 10 us at every corner.
     - The startup bench at tt, ss_cold and ff_hot in CI, with the guard of
       case C1.
   * - R9
     - No bench ran trim codes 0 or 15.
     - minor
     - The trim step is derived from the headroom bound.
     - The crossing study (step 7).
   * - R10
     - One 465 ns window gives bins whose noise power scatters by about 100 %.
     - minor
     - Noise at tt only, averaged to within 1 dB, printing its uncertainty.
     - The noise bench (step 4).
   * - R11
     - Model loading took 7.5 s to 9.5 s per ngspice process.
     - minor
     - Decks that run several simulations use alterparam and reset in one
       process. The budget uses 8 s.
     - doc/budget.rst, from the CI run.

1.2 Cases of the second review
==============================

The cases below were read from the plan and checked on the schematic at one
corner each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A startup bench that settles to its own final value passes a bias that
       never leaves the zero-current state, and one whose start-up device
       never releases.
     - serious
     - The startup post script settles v(nr) into a 5 % band around the
       solver's predicted reference voltage for the corner, held to the end
       of the run, and prints a failing 1000 us where the run ends outside
       it. It first held v(nr) to 0.5 to 2 times UT ln K, a guard that a
       start-up that let go only in part passed.
     - startup in CI, on the extraction at three corners. A dead generator,
       a start-up that never lets go and one that let go only in part (a
       waveform ending at 1.77 of the prediction, tests/test_startup_post.py)
       all print 1000 us.
   * - C2
     - At ss, -40 C and 0.57 V the source node of an opened pair charges only
       from the pair's own nA current and moves a few mV in half an LO period,
       so the pair never switches off.
     - serious
     - The switch gates are AC-coupled from the LO pins and biased from a
       diode-connected switch replica, so the switch conducts for about half
       of each cycle at every corner. The opened node was first lifted by
       LO-clocked NMOS pull-ups from vdd, and is now lifted by a lift device
       on the opposite switch gate (section 1.5).
     - conv at ss_cold on the schematic (doc/qmixer_sizing.rst). With the LO
       DC-coupled the ss_cold gain was -2.5 dB, and AC coupling raised it to
       10.3 dB, both from ``signoff sim signoff/qmixer_sky130.toml conv
       --schematic --samples 0`` at the sizes of that time. The present sizes give
       5.40 dB (doc/qmixer_sizing.rst, section 1.7).
   * - C3
     - The MOS coupling capacitors lose capacitance when the RF pins sit at
       another DC level than the bench's.
     - moderate
     - The RF pins' DC level is specified as 0 V to 50 mV, with the next
       release's LNA centre-tapping its secondary to vss. In that range the
       PMOS capacitors are accumulated by the gate bias.
     - conv runs at rf_cm = 50 mV, the end of the range with the least
       capacitance. compress does not exist yet.
   * - C4
     - An inverted Q channel or Q switches driven from the I phases pass every
       row, and the meaning of 90 degrees is open.
     - serious
     - lo_qp lags lo_ip by a quarter LO period, so with a low-side LO the Q
       output leads I by 90 degrees at IF.
     - conv prints iq_phase_deg, held by the project's iq_phase row to 80 to
       100 degrees at every corner.

1.3 Findings of the review of the changed topology
==================================================

After the move to AC-coupled switch gates and LO-clocked pull-ups, one
reviewer who had no part in the change worked cases through the rewritten
plan with ngspice operating points and DC sweeps on SKY130. Its five findings
are listed below. R12 to R15 are covered by the solver, its sizing bench and
the benches. R16 is covered only in part and stays open in signoff/pending,
for the reason given with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The pull-ups lift each opened source node from vdd, and the switch
       dumps that charge, so the block draws 4 C dV f_LO on top of the
       channels, near 300 uA at ff_hot in the review's case.
     - serious
     - The pull-ups are gone. A lift device (a MOS capacitor from the
       opposite switch gate) lifts each opened node with charge from the LO
       drive, which leaves through the switch to vss, so vdd carries only
       the transconductors and the bias.
     - tests/test_solver.py holds the predicted core current to eight
       transconductors and the bias, and refuses a design whose channels
       pass 200 uA at ff_hot (229 uA). current_match is met at three
       corners on the extraction (doc/qmixer_sizing.rst, section 1.5).
   * - R13
     - 1 UT on the source node moves a weak-inversion current by 2.2 times,
       while current_match allows 0.27 UT.
     - serious
     - Each on-phase transconductor's mean current is held within 10 % of its
       table value.
     - conv prints transconductor_ratio_i1 to _q4 and the worst of them, on
       the schematic and on the extraction at three corners, from a copy of
       each transconductor in the testbench driven with the block's gate,
       drain and source voltages (doc/qmixer_sizing.rst, section 1.5).
       tests/test_coherent.py holds the ratios to hand values.
   * - R14
     - On current times the duty cycle over-predicts the running current by
       9 % to 20 %.
     - moderate
     - The prediction steps the switch gates through the LO swing and solves
       both pairs at each step.
     - tests/test_sizing_bench.py holds the solver's ID, gm and gds at eight
       of the 128 steps at tt to ngspice operating points with the switch
       gates, source nodes and IF pins held, and the lift devices' gate
       capacitance. They agree within 0.3 % (doc/qmixer_sizing.rst, section
       1.6). tests/test_solver.py holds one stepped source node at tt to a
       transient of the same node.
   * - R15
     - The startup band of 5 % is tighter than a table prediction of a PTAT
       reference can be.
     - moderate
     - The predicted bias current is an ngspice operating point of the sized
       generator, checked against UT ln K / R.
     - The prediction view holds each corner's reference voltage from that
       operating point (reference_mv), and startup settles when v(nr) stays
       within 5 % of it to the end of the run. tests/test_startup_post.py
       holds a waveform that ends at 1.77 of the prediction to a failing
       1000 us, and the band's edges at 4.9 % and 5.1 %.
   * - R16
     - With AC-coupled gates a frozen LO leaves both pairs half on, a state
       that nothing predicts.
     - minor
     - Static figures and the noise bench hold the switch gates themselves.
     - In part: the sizing bench holds the switch gates (tests/test_sizing_bench.py).
       The noise bench does not exist yet, and conv's static_current_ua still
       reads the frozen-LO state.

1.4 Findings of the review of the solver's flow
===============================================

The solver, its make flow and its stepped prediction were written into a copy
of the plan, and one reviewer who had no part in them worked cases through it
with hand calculations and ngspice DC points of a single SKY130 finger. The
review ran after the solver was built. Its five findings and what was done
with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The prediction leaves out the LO kick and holds each source node at
       or above 0 V, but on the first block the node swung down to -99 mV
       at tt, which raises a finger's current 13 times (18 times at
       ss_cold), so no such prediction can follow this block.
     - serious
     - The block was changed so that the kick is reversed: the lift device
       takes up the switch's charge and lifts the node (section 1.5). The
       prediction carries the switch's gate-drain capacitance and the lift
       device's gate-to-channel capacitance times each gate step, and takes
       the switch with its terminals swapped below ground, on a node grid
       from -50 mV. VSB is held at zero below ground.
     - The node's lowest point is -1.3 mV to +1.2 mV in the ngspice runs of
       the conv deck named in doc/qmixer_sizing.rst, section 1.2.
       tests/test_solver.py holds one stepped node at tt to a transient of
       the same node.
   * - S2
     - The plan text both carried the pull-ups' charge inside the stepped
       current and added 4 C dV f_LO on top, which would count it twice
       (28 uA for 100 fF and a 45 mV lift).
     - serious
     - The pull-ups are gone (R12), and the core current is the stepped
       transconductor currents and the bias branches alone.
     - tests/test_solver.py holds the predicted core current to that sum.
   * - S3
     - A tail fault patched into the design file is absorbed by the solver,
       which halves the reference resistor, and a solver that wrote the
       committed prediction would measure a patched copy against itself.
     - serious
     - As built: the fault patches the netlist writer, the solver writes
       its prediction under build/, and only ``make views`` renews the
       committed view.
     - The fault's build log in ``signoff run signoff/qmixer_sky130.toml
       --only faults`` at commit 92a4205 shows the reference at 59.8 kohm,
       as designed, and vb at ss_cold moved from 502.9 mV to 484.7 mV. No
       test holds the resistor length in a patched copy.
   * - S4
     - Source nodes solved from 0 V ask the tables for switch VDS below
       their 2 mV floor.
     - moderate
     - As built: below 2 mV the current follows 1 - exp(-VDS/UT) from its
       2 mV value, and is zero at 0 V.
     - tests/test_solver.py holds the extended switch current at 0.5, 1 and
       1.5 mV to fresh ngspice points within 5 %.
   * - S5
     - The switch drop and the transconductor's source were read at the
       crest of the switch gate, the point of least drop, which passes a
       switch whose drop is above 43 mV for half of its on phase.
     - moderate
     - Both are now the on phase's mean source voltage weighted by the
       pair's current.
     - The limit tests of tests/test_solver.py; the worst margins of
       doc/qmixer_sizing.rst, section 1.4.

1.5 Findings of the review of the lift device
=============================================

The pull-ups were replaced by lift devices, the prediction was changed to
carry the node's charge with table capacitances, and conv was given copies of
the transconductors. The change was written into a copy of the plan, and one
reviewer who had no part in it worked cases through it for about ten minutes
before it was built, with ngspice runs of a reduced half channel of its own
(its own sizes and biases, ideal loads and gate drive) and hand estimates.
Its findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The plan asked for a lift of 4 n UT (172 mV at tt, 190 mV to 196 mV
       at ff_hot), which a lift device of three times the switch missed
       at ff_hot (187 mV), and the plan's own 0.1 V to 0.17 V missed it
       everywhere.
     - moderate
     - The solver sizes the lift device against a lift target at every
       corner. The target was set at 4 UT (lift_ut in designs/qmixer.toml).
       At 5 UT the search did not settle: each added finger lowered the
       swing at the switch gates, and ss_hot needed 104 fingers after six
       passes.
     - tests/test_solver.py holds the solver's count to the fewest that
       meets the target at every corner, and the lift check to its limit.
   * - L2
     - The node sits near ground for only a fifth of the cycle, so on
       current times half the duty over-predicts the mean by 54 %.
     - moderate
     - The prediction, the finger count's effect and current_match use the
       stepped mean current. The gate-drive check still uses the on current
       at the pair-weighted on-phase node.
     - Predicted against schematic transconductor current at three corners,
       within 3.3 % (doc/qmixer_sizing.rst, section 1.5).
   * - L3
     - The tables carry no source-side junction capacitance, and leaving the
       junctions out moves the mean current by 3.3 % and the lift from
       188 mV to 218 mV.
     - moderate
     - Each diffusion's junction is taken as cdd less cgd of the device off,
       reverse-biased by the node, and the netlist writer gives every MOS its
       diffusion areas and perimeters, so the schematic carries junctions too.
     - tests/test_solver.py, stepped node against a transient at tt (lift
       within 10 %, current within 5 %).
   * - L4
     - The extraction's merge drops shorted dummies, which could drop the
       lift devices, whose drain and source share a net.
     - minor
     - As built: the merge drops only devices whose drain, gate and source
       share one net, and the lift device's gate is on the opposite switch
       gate.
     - The extracted netlist holds the four lift devices with their full
       finger count (checked by reading build/sky130/qmixer/qmixer_pex.spice).
   * - L5
     - The gain at ss_cold and ff_hot was not shown under the change; the
       reviewer's own sizes gave -3.1 dB and 2.5 dB there.
     - minor
     - The schematic conv runs at ss_cold and ff_hot were made before the
       layout was redrawn.
     - doc/qmixer_sizing.rst, section 1.7.

1.6 Findings of the review of the reference's wells
===================================================

The reference could not hold rule 4 at every corner with sizes alone (the
best sizes found gave 0.893 at ss_cold and 1.120 at ff_hot), so the PMOS
devices gated by pb were moved into an n-well tied to pb. The change was
written into a copy of the plan, and one reviewer who had no part in it
worked cases through it for about ten minutes before it was built, with
ngspice runs of a sketch of the generator (its own finger counts and
resistor, no trim, no start-up branch) and hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The plan's figures named no supply, and the sketch moved by 2 % to
       5 % between 0.57 V and 0.63 V; mismatch gave 2.5 % to 2.7 % sigma at
       ss -40 C, so about 7 % of parts would miss rule 4 at the ss corners.
     - serious
     - Each corner runs at its own supply (ss at 0.57 V, ff at 0.63 V). The
       generator is sized for the band under 3 sigma of mismatch at tt and
       checked nominally at every corner; at ss_cold the band under mismatch
       is a listed miss (R21).
     - ``make generator-mc``, 64 samples at tt, ss_cold and ff_hot beside
       the predicted sigma (doc/qmixer_sizing.rst, section 1.14).
   * - B2
     - With the body on pb the mirror follows a supply tone more strongly:
       10 % ripple on a mirror output for 10 mV at 4.3 MHz with 0.25 pF of
       well capacitance.
     - moderate
     - Open: no decoupling from pb to vdd was added, and the tone's effect
       on the IF waits for the supply bench (supply_rejection in
       signoff/pending). The solver now runs the generator's supply
       transfer at 4.3 MHz at every corner: pb follows vdd at 0.85 (tt),
       0.70 (ss_cold) and 0.90 (ff_hot), and vb carries 0.12, 0.17 and 0.09
       of the tone, vsw 0.20, 0.37 and 0.13.
     - The supply transfer in the sizes file (bias_generator), without the
       core's gates behind rb and rk (doc/qmixer_sizing.rst, section 1.14).
   * - B3
     - The schematic carries no well-to-substrate capacitance on pb, and the
       wells on pb add no escape from the dead state, so start-up rests on
       the start-up branch alone.
     - moderate
     - Open in part: the startup bench runs on the extraction. Whether
       Magic's extraction carries the pb well's capacitance to the substrate
       was not checked.
     - startup on the extraction at three corners (doc/qmixer_sizing.rst,
       section 1.5).
   * - B4
     - The junction current was stated per device but is per finger, and the
       drains above pb are forward-biased too: 5.3 nA into pb at ss 85 C,
       0.9 % of the branch current.
     - minor
     - Recorded. The junctions are in the schematic's diffusion areas, so the
       solver's operating points include them.
     - None beyond the operating points.

1.7 Findings of the review of the start-up branch
=================================================

The start-up pull-up's gate was moved from vss to nb, which turns it off once
the generator runs, and the sense device was cut from 96 to 24 fingers. The
change was written into a copy of the plan, and one reviewer who had no part
in it worked cases through it for about ten minutes before it was built,
with ngspice transients of its own rebuilt generator (its own finger counts
and resistor, no trim or switch-bias load on pb) and hand estimates of
mismatch and well capacitance.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At ss -40 C and 0.57 V the small pull-up charges su slowly. With 0.4 pF
       of well capacitance on pb, 20 fF more on su and the pull-up 22 mV to
       33 mV weaker (2 to 3 sigma), start-up took 11.3 us to 15.1 us against
       7.2 us nominal.
     - serious
     - The solver sizes the pull-up and the sense device so that the
       generator alone settles within 8 us at every corner with the pull-up
       3 sigma weak (4.61 us at ss_cold), and holds the kick under 1 % of
       the reference with the pull-up 3 sigma strong.
     - The startup bench on the extraction at ss_cold over 16 samples
       (studies/qmixer_sky130_startup_mc.toml): 3.63 us to 4.89 us to each
       sample's own final value, against the 10 us row. Against the band
       around the nominal prediction 2 of 16 never settle, their reference
       5.4 % and 5.1 % off, a listed miss of the study (doc/qmixer_sizing.rst,
       section 1.14).
   * - T2
     - At ff 85 C and 0.63 V with high resistors (a crossing, not a sign-off
       corner) su sits at 85 mV with 24 sense fingers, and a pull-up 45 mV
       stronger moves v(nr) by 6.4 %.
     - moderate
     - Open. The hold is not checked at the crossings or under mismatch.
     - None yet (qmixer:study:crossings in signoff/pending).
   * - T3
     - The startup row does not say whether its time counts from the start
       or from the end of the 1 us ramp.
     - minor
     - The bench counts from time zero, the start of the ramp, which is the
       stricter reading.
     - benches/sky130/startup.sp and nickel_sizer/bench_post.py.
   * - T4
     - The kick pulls pb to 0 V, so v(nr) peaks at 9.5 times its final value
       at tt and the pb wells are forward-biased by the whole supply for a
       moment.
     - minor
     - Recorded. No second stable state was found at any corner the
       review ran.
     - startup on the extraction at three corners ends at the operating
       point (bias_ratio).

1.8 Findings of the review of the core sizing rules
===================================================

The solver was changed to size every device of the mixer core from targets:
the transconductor's fingers from the core current and its length from the
imbalance target, the switch from its drop and the transconductor's gate
drive, the lift device from its lift, both coupling capacitors from their
swing fractions, the loads from their share of the imbalance and the gate
bias resistors from their nodes' settling. The change was written into a
copy of the plan, and one reviewer who had no part in it worked cases
through it for about ten minutes before it was built, with short ngspice runs
of single SKY130 fingers and a one-capacitor transient of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The first block's source nodes swung to -98 mV at tt and -117 mV at
       ss_cold, and a switch gate at its VDD - 50 mV bias with a swing ratio
       of 0.77 peaks at 0.74 V at ss_cold, past a 0.70 V VGS axis.
     - serious
     - As built before the change: the node grid starts at -50 mV with the
       switch's terminals swapped below ground and VSB held at zero there
       (section 1.4, S1), the SKY130 VGS axis runs to 0.80 V, and a gate
       above it is taken as fully on. The NMOS VSB axis now runs to 0.7 V.
       A search counts a candidate whose node leaves the grid as not met.
     - tests/test_solver.py holds the stepped node to a transient at tt;
       the table agreement test of tests/test_tables.py draws over the
       longer VSB axis.
   * - K2
     - A lift from a reference, predicted quasi-statically, reached 87 mV
       where the solver would accept 103 mV, and its charge (3.4 uA a
       finger at 1.57 GHz) was not counted.
     - serious
     - Not applicable to this block: the lift is capacitive, the node's
       charge is carried from step to step, and the lift's charge comes from
       the LO drive and leaves through the switch, not from vdd (R12).
     - tests/test_solver.py, stepped node and current against a transient.
   * - K3
     - A replica at 0.35 um biasing a 1.0 um quad carries 0.95, 1.23 and
       1.99 of its current at ff_hot, tt and ss_cold, which would take the
       load drop from 0.25 V to 0.40 V at ss_cold.
     - serious
     - The tail takes the transconductor's length (it is solved with it),
       so the replica is a finger of the transconductor at every length of
       the study. The resistor widths come from the kit file.
     - tests/test_solver.py, sizes marked solved and the tail's length.
   * - K4
     - A switch's gate capacitance is 8.0 fF at 0.52 V and 11.1 fF at
       0.74 V, so a capacitor sized on the small-signal ratio (0.77) passed
       only 0.70 of the upward swing, and the switch's mean current fell by
       13 %.
     - minor
     - Open. The coupling fingers are sized on the AC ratio at the bias, and
       the stepped prediction uses the same ratio.
     - The three schematic conv runs beside the prediction
       (doc/qmixer_sizing.rst, section 1.13).
   * - K5
     - The shares of the imbalance, the current target's step, the stopping
       rule and two corners' passives were not defined.
     - minor
     - The shares are the least-area split of the imbalance budget, with the
       transconductor and the switch held at the areas that their current
       and drop give. The transconductor's fingers come in pairs, so the
       core current sits within one pair of its target. The whole core is
       sized again after each change of the transconductor or the switch's
       floor, until neither moves. Every corner of designs/qmixer.toml
       names its resistor section; ff at 85 C and 0.57 V is a crossing.
     - tests/test_core_rules.py; qmixer:study:crossings in signoff/pending.

1.9 Findings of the review of the design space
==============================================

The plan's review of the core sizing and the design space found the
faults below, with the failing cases of shared design review R17 to R21.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - Only 561 um2 of the 30000 um2 area row was free, and neither the
       solver nor a study would stop a block that grew past it.
     - serious
     - The solver estimates the block's outline from the layout's placement
       rules (nickel_sizer/area.py), keeps room for a guard ring (ring_um)
       and refuses by the area any search that would grow past the row.
     - tests/test_solver.py, a fifth of the imbalance target refused by the
       area; tests/test_area.py, the estimate against drawn blocks.
   * - R18
     - gm/ID 24 and 22 stopped at the tables' 0.3 V VSB top once the lift
       search reached 192 fingers, and long devices and capacitors were off
       the tables.
     - serious
     - The NMOS VSB axis reaches 0.7 V, the capacitors are measured in the
       solver's own ngspice runs, no search has a finger bound but the area,
       and a refusal names a limit of the block.
     - tests/test_solver.py, each point of the issue's table sized or refused
       by a block limit.
   * - R19
     - The 114 kohm switch-gate resistors took about 300 ns to clear an
       offset against the benches' 150 ns of settling.
     - serious
     - Every coupled gate's bias resistor is the largest value whose node
       settles to 1 % within a fifth of settle_ns at every corner, and its
       high-pass corner sits at least corner_ratio below the signal.
     - tests/test_core_rules.py, the range by hand and its limits; the
       settling check at every corner of the sizing report.
   * - R20
     - Nothing chose L, and repeating the choice in CI would cost about
       10 CPU minutes.
     - serious
     - The transconductor's length is the shortest tabulated one whose gate
       area meets the imbalance target; the design space study is kept out
       of CI (make explore).
     - tests/test_solver.py, a tighter target gives the longer length by
       the square-root law, checked by hand at one point.
   * - R21
     - The reference's band under mismatch at every corner would take 2.3 to
       3.3 times its area.
     - serious
     - The generator is sized for the band nominally at every corner and
       under 3 sigma of mismatch at tt (section 1.10). At ss_cold the band
       under mismatch is a listed miss: 64 samples reach 0.129 of UT ln K
       (mean 0.944, sigma 2.58 %), 3 of them outside the band.
     - ``make generator-mc`` (doc/generator_mc/qmixer_sky130.csv): at tt
       3 sigma and the mean's offset reach 0.066 of the band's 0.10; the
       listed miss is the expected failure in tests/test_generator_rules.py.

1.10 Findings of the review of the generator sizing
===================================================

The bias generator's sizing rules were written into a copy of the plan
(its section 5.1), and one reviewer who had no part in them worked cases
through them for about ten minutes before they were built, with ngspice
runs of single devices and of a sketch of the generator, and hand
estimates. The rules as built differ from the reviewed text where the
table says so, and in one rule the review did not see: the replica takes the
width that carries a fixed 1.5 times the reference (replica_ratio) instead of
the fewest whole fingers, so that the generator's sizing does not depend on
the core and one sizing serves every solve.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - At ss_cold the replica's gm (13.7 uS on a sketch) against 0.5 to
       0.7 pF of quad gates behind the RF gate resistors gives vb a time
       constant near 45 ns, so vb cannot settle to 1 % in 30 ns, and a
       settling rule for the capacitor on vb would leave none.
     - serious
     - Open. The capacitor on vb is sized instead to hold vb's impedance at
       f_LO under the RF gate resistor's over corner_ratio, as the AC
       ground of those resistors. vb's own settling is not checked; the
       benches start from the operating point.
     - None yet.
   * - G2
     - The startup figure judges each sample against the nominal
       prediction, so a sample that settles quickly but ends more than 5 %
       off never settles.
     - serious
     - bench_post startup also prints settle_own_us, the settling to the
       sample's own final value. The sign-off row keeps the prediction's
       band.
     - tests/test_startup_post.py; the 16-sample run at ss_cold gives both
       figures (R21 and T1 above).
   * - G3
     - A single 0.42 um by 0.35 um trim switch passes 9 to 26 nA with 20 mV
       across it at ss_cold, against 170 nA in the 8-unit leg.
     - serious
     - Not met as stated: each bit's switch has as many fingers as its
       unit has (8 on bit 3), and the solver sizes the switch for a drop of
       at most 1 UT at every corner. The drop is 8.2 mV at ss_cold against
       20.1 mV.
     - The trim switch check at every corner of the sizing report. Run on
       the bias section alone, trim codes 0 and 15 fall short of trim_range
       (sizing report, section 1.14). No bench of the project runs them (R9).
   * - G4
     - The trim and mwp outputs get no VSD floor, and at ss_cold a mirror
       output at 50 mV copies a third of its share.
     - moderate
     - Open. The corners' operating points, which set the core's
       prediction, include the shortfall; the counts give the ratio only
       at tt. vb's margin to VDD - 50 mV is 15.9 mV at ss_cold.
     - None yet.
   * - G5
     - Centring mp1 before the pair is sized leaves the band off-centre
       once the pair's fingers change.
     - moderate
     - The pair's fingers are searched with mp1 centred at each count, and
       the chosen sizes are checked again at every corner with the two
       neighbouring mp1 counts.
     - The reference band check at every corner of the sizing report.
