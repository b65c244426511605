.. ----------------------------------------------------------------------
.. qmixer_sizing.rst  Sizing report of the SKY130 quadrature mixer
.. ----------------------------------------------------------------------

==================================
1. Quadrature mixer, SKY130 sizing
==================================

Each channel is a double-balanced switched-transconductor mixer after An
Ultra Low Voltage Micropower GPS Receiver RF Front-End for Wildlife Tracking,
Section 5.1. Four NMOS transconductors take the RF on their gates, and two
switches ground their source nodes on opposite LO phases. The drains are
cross-coupled into two res_xhigh_po load legs to vdd. A replica of one
transconductor finger and one switch, fed from a self-biased reference, sets
the gate bias. The sizes below come from ``nickel-sizer size
designs/qmixer.toml --kit sky130``, which ``make`` runs, and every figure of
sections 1.3 to 1.5 was printed by that command or written to
build/sky130/qmixer/sizes.json by ``make netlists`` at the commit that added
this sentence, except where a section names another run.

1.1 Ports
=========

The block's ports are listed below. The DC level of the RF pins is part of
the interface, because the RF coupling capacitors are PMOS devices whose
n-wells sit on the RF pins and whose gates sit at the transconductor bias.
They are accumulated only while the RF pins stay well below that bias.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.6 V (0.57 V to 0.63 V) and ground
   * - rf_p, rf_n
     - input
     - differential RF, DC level 0 V to 50 mV. A transformer-coupled LNA
       must centre-tap its secondary to vss.
   * - lo_ip, lo_in, lo_qp, lo_qn
     - input
     - LO at 0, 180, 270 and 90 degrees: lo_qp lags lo_ip by a quarter LO
       period. With a low-side LO the Q output then leads I by 90 degrees.
   * - if_ip, if_in, if_qp, if_qn
     - output
     - differential IF of the I and Q channels, 0.5 pF load each
   * - trim0 to trim3
     - input
     - bias trim, binary, trim3 most significant, nominal code 8

The conv bench drives the RF pins at 50 mV, the end of the range that gives
the least coupling capacitance.

1.2 Topology choices
====================

Two departures from the first plan were needed to make the block switch at
the slow, cold corner, and both were found on the schematic.

The switch gates are AC-coupled from the LO pins by PMOS capacitors (mk) and
biased through res_xhigh_po resistors (rk) from a diode-connected switch
replica (mwb). The replica runs at a quarter of a switch finger's current
density, so the DC gate bias sits below the switch threshold at every corner
and the LO swing turns each switch on for about half of the cycle. With the
LO DC-coupled, as first planned, the switch threshold moves from 0.42 V
(ff_hot) to 0.63 V (ss_cold) against a fixed 0 V to VDD swing. The switches
then overlapped at ff_hot and barely opened at ss_cold, and the gain was
-3.9 dB and -2.5 dB there, with eight transconductor fingers and the
schematic conv bench at those corners.

Each source node has an NMOS pull-up from vdd, driven by the opposite LO
phase, so an opened pair is lifted off rather than left to charge its own
source node.

1.3 Sizing rules
================

The solver sets three sizes from the targets of designs/qmixer.toml and the
lookup tables, and takes the others from the design file. The table lists
what sets each device group.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W per finger (um)
     - L (um)
     - Fingers
     - Set by
   * - transconductor
     - mt?1 to mt?4
     - 5.0
     - 0.35
     - 2
     - solver: gm/ID of 24 /V at tt needs VGS 0.458 V, which gives 0.746 uA
       a finger, so 1.8 uA takes two fingers
   * - load leg (res_xhigh_po)
     - rl?p, rl?n
     - 0.69
     - 20.93
     - 2 in parallel
     - solver: 33 kohm a leg at tt, from the resistor model at that corner
   * - reference resistor
     - rr
     - 0.35
     - 8.13
     - 1
     - solver: UT ln 4 over the reference current, 59.8 kohm at tt, so that
       the tail (one finger, mirrored 24/16 at trim code 8) runs at the
       transconductor's finger current
   * - switch
     - ms?a, ms?b
     - 5.0
     - 0.35
     - 8
     - design file
   * - pull-up
     - mu?a, mu?b
     - 1.0
     - 0.35
     - 2
     - design file
   * - LO coupling (PMOS)
     - mk?a, mk?b
     - 5.0
     - 5.0
     - 4
     - design file
   * - RF coupling (PMOS)
     - mcp, mcn
     - 8.0
     - 4.0
     - 8
     - design file
   * - replica (tail) and its switch
     - mr, mrs
     - 5.0
     - 0.35
     - 1 each
     - design file
   * - reference pair, K = 4, mirror and trim
     - mn1, mn2, mp1, mp2, mpf, mpt0 to mpt3
     - 4.0
     - 1.0
     - 4, 16, 16, 16, 16, then 1, 2, 4, 8
     - design file

The switch, the pull-up and the LO coupling stay fixed, because their overlap
capacitance couples the LO onto the source nodes (section 1.6), which the
tables do not model. The MOS capacitors and the bias generator have no sizing
rule yet. The netlist and the layout are written from sizes.json, and the
fixed and solved groups are marked there.

1.4 Checks at the corners
=========================

The solver checks every device at the five corners of designs/qmixer.toml
(tt, ss_cold, ff_hot, ss_hot and ff_cold) and refuses a design that has no
margin in any check but the last. The bias voltages, the reference current,
the LO swing at the switch gates and the source node's capacitance come from
one ngspice operating point and AC run of the sized block at each corner; the
currents come from the tables. The switch's drop, which also sets the
transconductor's source in the gate-drive check, is the on phase's mean
source-node voltage weighted by the pair's current. The worst margin of each
check is listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Device
     - Worst corner
     - Value
     - Limit
     - Margin
   * - gate bias, at most VDD - 50 mV
     - replica (vb)
     - ss_cold
     - 502.9 mV
     - 520.0 mV
     - 17.1 mV
   * - gate bias
     - switch replica (vsw)
     - ss_cold
     - 430.5 mV
     - 520.0 mV
     - 89.5 mV
   * - gate drive, source at the switch's drop
     - transconductor
     - ss_cold
     - 500.8 mV
     - 520.0 mV
     - 19.2 mV
   * - VDS floor, 4 UT
     - transconductor
     - ss_hot
     - 461.6 mV
     - 123.5 mV
     - 338.2 mV
   * - VDS share, at least 0.12 V
     - transconductor
     - ss_hot
     - 461.6 mV
     - 120.0 mV
     - 341.6 mV
   * - load drop, at most 0.25 V
     - load
     - ff_hot
     - 123.7 mV
     - 250.0 mV
     - 126.3 mV
   * - switch drop, at most 30 mV
     - switch
     - ff_hot
     - 16.4 mV
     - 30.0 mV
     - 13.6 mV
   * - IF pole, drains and 0.5 pF, above 4.3 MHz
     - transconductor drains and load
     - ss_hot
     - 8.14 MHz
     - 4.30 MHz
     - 3.84 MHz
   * - predicted core current, at most 200 uA
     - block
     - ff_hot
     - 34.25 uA
     - 200.00 uA
     - 165.75 uA
   * - reference regime, v(nr) within 10 % of UT ln K
     - ref_res
     - ss_cold
     - 0.637
     - 0.9
     - -0.263 (reported, not refused)

The reference regime is rule 4 of the plan's running operating point. It is
missed at ss_cold (0.637) and at ff_hot (1.343), and it stays open with
finding R15.

1.5 Prediction of the running block
===================================

The switch gates are stepped through one LO cycle in 64 steps, at vsw plus
and minus the LO amplitude that the AC run finds at the gates (0.78 of VDD/2
at tt). The pull-up gates follow their LO pins. At each step both source
nodes are solved from the tables, with each node's charge carried from the
step before by backward Euler, so an opened node rises only as fast as its
pull-up and the transconductors charge its capacitance. The charge that the
pull-ups take from vdd is therefore part of the stepped pull-up current, and
the term 4 C dV f_LO is printed beside it as a check. In finding R12's case
(150 um transconductors, a 200 um switch, 160 um pull-ups and 0.34 pF on each
node, at ff_hot) tests/test_solver.py holds the two within 25 %; they read
214 uA and 251 uA. The loads' mean drop is
found by bisection. The core current adds both channels and the bias
branches, whose current is the ngspice operating point of the generator alone.

The LO's coupling through the switches' gate-drain capacitance (the kick) is
left out, because it drives each node below ground, outside the tables' VSB
axis. It is what sets the running current of this block, so the prediction
misses it by a factor of 2 to 7. The table sets the prediction beside the
extracted conv bench of ``signoff run signoff/qmixer_sky130.toml`` at commit
fa12564 (prediction from the same commit, views/sky130/qmixer_prediction.csv).

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted core current (uA)
     - conv core current, extracted (uA)
     - current_match
     - Predicted gain (dB)
     - conv gain, extracted (dB)
   * - tt
     - 15.97
     - 48.84
     - 3.06
     - -9.23
     - 8.91
   * - ss_cold
     - 4.783
     - 31.72
     - 6.63
     - -22.55
     - 10.19
   * - ff_hot
     - 34.25
     - 72.38
     - 2.11
     - -2.30
     - 7.75

current_match (0.8 to 1.25) is missed at every corner and stays in
signoff/pending until the block is re-sized to follow its prediction. At tt
the prediction puts 1.38 uA through each on-phase transconductor with its
source node at 12.3 mV on average, and lifts an opened node by 30 mV. The
gain is the fundamental of gm_a - gm_b over the cycle times RL, with the IF
pole; with so small a lift the opened pair keeps most of its current, so the
predicted gain is low.

1.6 Sizing bench
================

The sizing bench (``make sizing-bench``, nickel_sizer/sizing_bench.py) holds
the I channel's switch gates, LO pins, source nodes and IF pins at the
solver's values of eight of the 64 steps at tt, and reads each device's
operating point. With AC-coupled gates a frozen LO would leave both pairs
half on, so the gates themselves are held (findings R14 and R16). The table
lists four of the steps, from the run of ``make sizing-bench`` at the commit
that added this section. The solver's values are table values at the same
terminal voltages.

.. list-table::
   :header-rows: 1

   * - Step (LO degrees)
     - Device
     - ID solver / ngspice
     - gm solver / ngspice (uS)
     - gds solver / ngspice (uS)
   * - 0
     - mti1
     - 0.737 / 0.737 uA
     - 18.35 / 18.35
     - 0.337 / 0.337
   * - 0
     - msia
     - 0.369 / 0.369 uA
     - 9.65 / 9.65
     - 6.05 / 6.05
   * - 90
     - mti1
     - 1.674 / 1.674 uA
     - 39.91 / 39.91
     - 0.720 / 0.720
   * - 90
     - msia
     - 7.886 / 7.886 uA
     - 94.49 / 94.49
     - 1900 / 1900
   * - 180
     - mti1
     - 1.515 / 1.515 uA
     - 36.34 / 36.34
     - 0.658 / 0.658
   * - 270
     - muia
     - 4.058 / 2.853 uA
     - 75.86 / 55.31
     - 1.187 / 0.768

The transconductors and the switches agree within 0.1 % at every step
(tests/test_sizing_bench.py). The pull-ups read 1.4 to 1.5 times high: they are
1 um fingers, and the tables hold a 5 um finger scaled by width, which loses
the narrow device's higher threshold. That test is a listed miss, and the
lift of the opened nodes is over-predicted with it.

1.7 Schematic run at ss_cold
============================

The run below was made on the schematic with the hand sizes that the solver
replaced, before the layout was built, as the review asked (finding R2). The
solver changed only the load legs (21 um to 20.93 um) and the reference
resistor (8 um to 8.13 um), and the run was not repeated.

.. code-block:: none

   signoff sim signoff/qmixer_sky130.toml conv --schematic --corner ss_cold

It printed these figures for the nominal run at ss_cold, and its 16 mismatch
samples at ss_cold gave a 3 sigma I/Q imbalance of 0.43 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - gain_db (worse of I and Q)
     - 13.62 dB
   * - core_current_ua
     - 43.7 uA
   * - iq_imbalance_db
     - -0.013 dB
   * - iq_phase_deg
     - 90.10 degrees
   * - static_current_ua
     - 1.37 uA

1.8 Known weaknesses
====================

The weaknesses below were found on the schematic and are not mended yet.

The reference is crushed at ss_cold. Its mirror needs 0.51 V of VSG there, so
mn2 is left with little VDS and the voltage across rr ends at 0.63 of UT ln K.
The startup bench reports this ratio as bias_ratio, and 0.63 is its ss_cold
figure from ``signoff sim signoff/qmixer_sky130.toml startup --schematic
--samples 0``. The solver's operating point of the generator alone gives
0.637 at ss_cold and 1.343 at ff_hot (section 1.4).

The running current is set by the LO kick on the source nodes, not by the
bias, and the prediction leaves the kick out (section 1.5).

The I/Q imbalance was dominated by the transconductors' threshold mismatch
when they had eight fingers, found by switching off each group's mismatch in
turn (mult raised on that group alone). The attribution was not repeated at
two fingers. Wider or longer transconductors add source-node capacitance and
lost more gain and matching than their area won. Sixteen samples at tt
(``signoff sim signoff/qmixer_sky130.toml conv --corner tt``, with and
without ``--schematic``) gave 3 sigma of 0.41 dB on the schematic and 1.01 dB
on the extraction. The extraction's lower gain at tt (9.0 dB against 12.0 dB
on the schematic, from the same runs' nominal points) leaves the switching
more sensitive. Four fingers a transconductor gave 0.48 dB on the schematic
and 0.98 dB on the extraction, and one finger 0.45 dB on the schematic.

The static point with the LO frozen no longer puts a quad in one phase,
because the switch gates are AC-coupled and rest at their bias.
static_current_ua therefore reads the block with both pairs partly on.

1.9 Planted fault
=================

The tail_missized fault draws the replica's tail at twice its width. Its patch
changes the netlist writer, so the netlist and the layout get two tail
fingers while the committed prediction keeps one (``make views`` alone renews
the committed prediction). Its shift was simulated on the schematic before it
was planted, when the patch changed the hand size in the design file, with
``signoff sim signoff/qmixer_sky130.toml conv --schematic --samples 0`` on a
patched copy. The table compares it with the same run of the unpatched
design.

.. list-table::
   :header-rows: 1

   * - Corner
     - core_current_ua, as designed
     - core_current_ua, tail at twice its width
