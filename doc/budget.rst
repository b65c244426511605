.. ----------------------------------------------------------------------
.. budget.rst  Simulation and CI time budget
.. ----------------------------------------------------------------------

==================
1. Time budget
==================

CI must end within 60 minutes on a machine with 2 cores, so the whole run is
budgeted in CPU minutes. The figures below were measured on the SKY130 mixer,
with one ngspice thread a run, which the sign-off configuration sets with
``set num_threads=1``. The single-run timings come from the first block, with
pull-ups; the extraction counts, the solver and the whole CI runs name the
block with lift devices where they were measured on it.

1.1 Measured figures
====================

Each figure names the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Figure
     - Value
     - Command
   * - one conv run on the extracted netlist at tt (615 ns simulated)
     - 47.4 s
     - ``ngspice -b run.sp`` in a copy of build/signoff/qmixer_sky130/spec/conv/tt,
       with ``set num_threads=1`` in its .spiceinit, timed with GNU time
   * - the same run with ngspice's default two threads
     - 36.8 s wall, 72.2 s CPU
     - the same command without that .spiceinit line
   * - one conv run on the schematic at tt
     - 27.7 s
     - the same command in a copy of the schematic run of
       ``signoff sim signoff/qmixer_sky130.toml conv --schematic --samples 0``
   * - extraction factor (extracted over schematic)
     - 1.71
     - the two runs above
   * - model loading, combined SKY130 library
     - 7.0 s (7.0 s to 9.9 s over three runs)
     - ``ngspice -b`` on the ``.lib`` line of the tt corner with a one-resistor
       circuit and an op, timed with GNU time on an idle machine
   * - lookup tables of both kits (20 sweeps)
     - 3 min 11 s wall, 16.2 CPU minutes
     - ``make tables`` from an empty build/tables on 8 cores
   * - one solver run of the SKY130 mixer (two resistor fits, five corner
       operating points and the stepped prediction at five corners in each
       of the lift device's passes)
     - 22.6 s wall, 25.4 s CPU
     - ``nickel-sizer size designs/qmixer.toml --kit sky130`` under
       ``taskset -c 0,1``, timed with GNU time at the commit that added the
       lift device's search
   * - one solver run with the I/Q matching slopes at five corners (one
       pass of the transconductor's gate area)
     - 62.8 s wall, 65.7 s CPU
     - ``nickel-sizer size designs/qmixer.toml --kit sky130`` under
       ``taskset -c 4,5``, timed with GNU time at commit 0960e7b. The
       slopes take six stepped LO cycles a role and corner, about 1.7 s
       each.
   * - Monte Carlo of unit pairs, SKY130 (MOS and resistor decks)
     - 189 s
     - the SKY130 spice test of tests/test_mismatch.py, which reruns
       ``nickel-sizer mismatch --kit sky130`` with the recorded seed; nearly
       all of it is ngspice expanding 3000 device subcircuits
   * - attribution study, schematic and extraction, 16 samples each
     - 53.7 min wall, 204 CPU minutes
     - ``make attribution`` at commit b9563e2, four runs at a time on a
       shared machine
   * - 300 conv samples on the extraction at tt
     - about 77 min wall on 8 cores shared with other runs
     - ``signoff sim signoff/qmixer_sky130.toml conv --corner tt --samples
       300`` on the build of commit a7ac056
   * - disk taken by the tables of both kits
     - 1.1 GB (SKY130 502 MB, with VGS to 0.8 V; SG13G2 555 MB)
     - ``du -sh build/tables`` and its kit folders, with the lift devices'
       grid
   * - MOS instances in the merged extraction
     - 51 (from 712 fingers, 8 shorted dummies dropped)
     - ``nickel-sizer extract`` on the block with lift devices and the pb
       well
   * - wiring capacitance kept in the extraction
     - 3743.9 fF in 377 capacitors
     - the same run. The first block, with two fingers a transconductor, kept
       1101 fF in 319 capacitors, and the timed runs above used an earlier
       layout with 1572 fF in 410 capacitors.
   * - whole CI run, clean clone, 2 cores
     - 777 s (spec 533 s, the tail_missized fault 113 s)
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME, at
       commit 521b554, while other runs used the remaining cores
   * - whole CI run with the tables built inside it, clean clone, 2 cores
     - 1108 s (tables 482 s, tests 144 s, sign-off 453 s)
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME, at
       commit 53a8467, while other work used the remaining cores
   * - whole CI run, clean clone, 2 cores, with build/venv made by make
     - 996 s (tables 411 s, tests 153 s, sign-off 428 s)
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME, at
       commit c54fc92, while other work used the remaining cores
   * - whole CI run, clean clone, 2 cores, block with lift devices
     - 1649 s (tables 575 s, tests 288 s, sign-off 752 s with both tail
       faults)
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME, at
       commit 04af18d, while other work used the remaining cores
   * - the tests alone, 2 cores, block with the I/Q matching sizing
     - 627 s, of which the SKY130 Monte Carlo rerun takes 203 s and the
       solver fixture 65 s
     - ``taskset -c 2,3 build/venv/bin/python -m pytest -q -rx --durations=30
       tests`` at commit 0960e7b, while other work used the remaining cores
   * - whole CI run, clean clone, 2 cores, block of 18 transconductor
       fingers
     - 2948 s (tables 575 s, tests 752 s, sign-off 1466 s, of which the
       faults 1038 s)
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME, at
       commit 2baa976, where both tail faults' builds stopped at the solver's
       gain check, since made a reported check
   * - lookup tables of both kits with the NMOS VSB axis to 0.7 V (six
       points), 2 cores
     - 448 s wall, 862 s CPU, against 309 s and 607 s with four points
     - ``taskset -c 6,7 make tables`` from an empty build/tables, on a
       machine loaded by other work
   * - disk taken by the tables with the longer NMOS VSB axis
     - 1.3 GB
     - ``du -sh build/tables``
   * - one solver run that sizes every core device (couplings, switch,
       lift, transconductor, loads, bias resistors) with the matching slopes
     - 101.6 s wall, 110.1 s CPU
     - ``nickel-sizer size designs/qmixer.toml --kit sky130`` under
       ``taskset -c 0,1``, timed with GNU time at commit 7a1fa33, on a
       shared machine
   * - one solver run that also sizes the bias generator (one generator
       sizing, 5 corners, about 60 ngspice runs of the generator alone)
     - 136 s wall, 265 s CPU
     - ``make netlists`` on 8 shared cores, timed with the shell's time, at
       the commit that sized the generator
   * - generator Monte Carlo, 64 copies at 3 corners
     - 11.8 s wall on 4 jobs
     - ``make generator-mc``; kept out of CI
   * - startup bench over 16 mismatch samples at ss_cold, extraction
     - about 25 s wall on 3 cores
     - ``signoff sim studies/qmixer_sky130_startup_mc.toml startup --corner
       ss_cold --samples 16 -j 3``; kept out of CI
   * - design space study, 70 points
     - 216.5 s wall on 6 jobs, 14.9 CPU minutes
     - ``make explore EXPLORE_JOBS=6`` on the code of commit f22d586, on a
       shared machine; kept out of CI
   * - the tests alone, 8 cores shared, re-sized block
     - 605 s wall (815 passed, 3 listed misses)
     - ``make test`` at commit 28e8719 while a sign-off run and the design
       space study used the other cores
   * - whole CI run, clean clone, 2 cores, block sized from every core rule
     - 2495 s (tables 417 s, tests 586 s, sign-off 1377 s, of which the
       spec 464 s and the three faults 912 s)
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone with an empty HOME and
       a copy of shared beside it, at commit a11e2e4, while other work used
       the remaining cores
   * - whole CI run, clean clone, 8 cores
     - 290 s (19.1 CPU minutes)
     - ``bash .ci/run`` in a fresh clone with an empty HOME, at commit
       e54990a, before the tail_missized fault was planted

The model loading figure is close to the 7.5 s to 9.5 s of finding R11. An
earlier version of this table gave 0.5 s, which a new run did not reproduce.
The plan gives the tables 10 CPU minutes for both kits. They take 16.2, of
which SKY130 model loading is about 1.2 (ten loads of 7 s). The rest is the
grid itself, 1.28 million points a SKY130 table and up to 1.74 million on
SG13G2.

1.2 Budget table
================

The table repeats the plan's budget for SKY130 with the measured cost in place
of the assumed one. A conv run costs 47 s of CPU, which is 77 s for each
simulated microsecond, against the plan's 26 s (13 s measured without
parasitics, doubled). The bench's time step is set by its 28.4 ps output grid,
which the coherent DFT needs, and this accounts for most of the difference.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Simulated
     - CPU, plan
     - CPU, measured or scaled
   * - conv (3 corners, 16 samples)
     - 19
     - 11.7 us
     - 8 min
     - 15.0 min (measured runs)
   * - supply (16 samples)
     - 16
     - 9.8 us
     - 6 min
     - 12.6 min (scaled, not built)
   * - compress (3 corners, 6 steps)
     - 3
     - 11.1 us
     - 5 min
     - 14.2 min (scaled, not built)
   * - leak and noise
     - 4
     - 6.8 us
     - 3 min
     - 8.7 min (scaled, not built)
   * - startup (3 corners)
     - 3
     - 60 us
     - 1 min
     - 0.1 min (6.9 s of CPU for the 3 schematic runs of
       ``signoff sim signoff/qmixer_sky130.toml startup --schematic --samples 0``)
   * - faults
     - 35
     - 21.5 us
     - 15 min
     - 2.4 min for tail_missized (3 conv runs); q_switch_halved takes 16
       conv runs on the extraction, the others are not built
   * - DRC, LVS, extraction
     -
     -
     - 3 min
     - 0.5 min

Scaled at 77 s a simulated microsecond, the benches that are not built yet
would take the SKY130 sign-off well past the plan's 41 CPU minutes. The levers
named by the plan stay in order: fewer MOS instances are not available (51 is
already the schematic's count), so a coarser output grid for the benches that
need no DFT, and shorter settling, come first.
