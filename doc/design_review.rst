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
       listed miss (doc/qmixer_sizing.rst, section 1.8).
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
     - The solver designs for a true 3 sigma of 0.3 dB at -40 C.
     - Solver unit test (step 3) and the 300-sample run (step 7).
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
     - The startup post script also holds the final voltage across the
       reference resistor to within 0.5 to 2 times UT ln K at the run's
       temperature, and prints a failing 1000 us where it is outside. The 5 %
       band around the solver's own prediction comes with the solver.
     - startup in CI. The guard catches a dead generator and a start-up that
       never lets go. A start-up that let go only in part was seen on the
       schematic while it was sized (final ratio 1.77 at ff_hot). That lies
       inside the guard and is not caught until the solver's band exists.
   * - C2
     - At ss, -40 C and 0.57 V the source node of an opened pair charges only
       from the pair's own nA current and moves a few mV in half an LO period,
       so the pair never switches off.
     - serious
     - Each source node has an LO-clocked NMOS pull-up from the opposite
       phase. The switch gates are AC-coupled from the LO pins and biased
       from a diode-connected switch replica, so the switch conducts for about
       half of each cycle at every corner.
     - conv at ss_cold on the schematic (doc/qmixer_sizing.rst). With the LO
       DC-coupled the ss_cold gain was -2.5 dB, and AC coupling raised it to
       10.3 dB, both from ``signoff sim signoff/qmixer_sky130.toml conv
       --schematic --samples 0`` at the sizes of that time. The present sizes give
       13.6 dB (doc/qmixer_sizing.rst, section 1.6).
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
are listed below. R12 and R14 are covered by the solver and its sizing bench.
R13, R15 and R16 are covered only in part and stay open in signoff/pending,
each for the reason given with it.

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
     - The prediction adds the pull-up charge term with the node's whole
       capacitance, and the solver sizes node capacitance and lift inside
       200 uA.
     - tests/test_solver.py refuses the review's case at ff_hot (0.34 pF a
       node, 302 uA predicted) and holds the stepped pull-up current to
       4 C dV f_LO within 25 %. The solver carries each node's charge from
       step to step, so the pull-ups' charge is inside the stepped current.
       current_match is measured by conv at three corners and missed (2.1 to
       6.6, doc/qmixer_sizing.rst, section 1.5).
   * - R13
     - 1 UT on the source node moves a weak-inversion current by 2.2 times,
       while current_match allows 0.27 UT.
     - serious
     - Each on-phase transconductor's mean current is held within 10 % of its
       table value.
     - Open: conv does not print that ratio yet. The prediction view holds
       each on-phase transconductor's mean table current (on_current_ua).
   * - R14
     - On current times the duty cycle over-predicts the running current by
       9 % to 20 %.
     - moderate
     - The prediction steps the switch gates through the LO swing and solves
       both pairs at each step.
     - tests/test_sizing_bench.py holds the solver's ID, gm and gds at eight
       of the 64 steps at tt to ngspice operating points with the switch
       gates, LO pins, source nodes and IF pins held. Transconductors and
       switches agree within 0.1 %. The 1 um pull-ups read 1.4 to 1.5 times
       high against the 5 um table finger, a listed miss
       (doc/qmixer_sizing.rst, section 1.6).
   * - R15
     - The startup band of 5 % is tighter than a table prediction of a PTAT
       reference can be.
     - moderate
     - The predicted bias current is an ngspice operating point of the sized
       generator, checked against UT ln K / R.
     - In part: the solver's bias current is an ngspice operating point of
       the generator alone at each corner, and v(nr) against UT ln K is
       reported (0.637 at ss_cold and 1.343 at ff_hot, printed by
       ``nickel-sizer size``, doc/qmixer_sizing.rst, section 1.4). The startup band around
       that prediction and the test of a waveform ending at 1.77 of it are
       not in place.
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
     - Open. The review proposes sweeping VSB to -0.15 V, taking the switch
       with its terminals swapped below ground and adding Cgd times each
       gate step to the node's charge. It is left to the re-sizing of the
       block, which may instead choose a route without the kick.
     - current_match is missed at every corner (doc/qmixer_sizing.rst,
       section 1.5), and the gain cross-check against the schematic conv
       bench in tests/test_coherent.py is a listed miss.
   * - S2
     - The plan text both carried the pull-ups' charge inside the stepped
       current and added 4 C dV f_LO on top, which would count it twice
       (28 uA for 100 fF and a 45 mV lift).
     - serious
     - The solver sums only the stepped currents from vdd and the bias
       branches, and prints 4 C dV f_LO beside them.
     - tests/test_solver.py holds the stepped pull-up current to 4 C dV
       f_LO within 25 % at two points, and the core current is their sum
       without the term.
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
