.. ----------------------------------------------------------------------
.. tables.rst  Lookup tables and mismatch of both kits
.. ----------------------------------------------------------------------

=================
1. Lookup tables
=================

Each table holds one unit finger of one device at one corner, swept by batch
ngspice over VGS, VDS, VSB, channel length and temperature. A design uses
whole multiples of that finger, so scaling by the finger count is exact. The
tables are built by ``make tables`` (``nickel-sizer sweep --kit KIT``) into
build/tables/KIT/DEVICE/CORNER.npz and are never committed. CI builds them
from source.

1.1 Contents
============

Every grid point stores the quantities below, per finger. PMOS tables store
magnitudes, and their axes are VSG, VSD and VBS.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Quantity
     - SKY130 (BSIM4 vectors)
     - SG13G2 (PSP vectors)
   * - ID
     - id
     - ids
   * - gm, gds, gmb
     - gm, gds, gmbs
     - gm, gds, gmb
   * - VTH
     - vth
     - vth
   * - Cgg
     - cgg + cgso + cgdo + cgbo
     - cgg + cgsol + cgdol
   * - Cgs
     - cgso - cgs
     - cgs + cgsol
   * - Cgd
     - cgdo - cgd
     - cgd + cgdol
   * - Cdd
     - cdd + capbd + cgdo
     - cdd + cjd + cgdol

BSIM4 reports its intrinsic capacitances without the overlaps, and cgs and cgd
with a negative sign. Each sum was chosen so that it equals the small-signal
capacitance of an AC run, and the test of section 1.5 holds it there. The
SKY130 finger is given a drain and source of 0.29 um by its width, so Cdd
carries the junction that the extraction will find. The SG13G2 subcircuit
works out its own diffusion.

1.2 Grid
========

The grid is the plan's default and lives in kits/KIT.toml. The VDS axis never
includes 0 V, where ID is leakage of either sign.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Axis
     - SKY130
     - SG13G2
   * - finger width
     - 5 um
     - 1 um
   * - VGS
     - 0 to 0.80 V in 10 mV steps, because the mixer's switch gates peak
       at 0.73 V at ss_cold (an ngspice run of the conv deck on the
       schematic with the gate voltages saved, at commit c4b2d3f)
     - NMOS 0.02 V, PMOS 0.12 V, to 0.70 V in 10 mV steps
   * - VDS
     - 2 to 50 mV in 2 mV steps, then to 0.70 V in 10 mV steps
     - the same
   * - VSB
     - 0, 0.1, 0.2, 0.3 V
     - the same
   * - L
     - 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5, 2.0 um
     - 0.13, 0.16, 0.2, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0,
       1.5, 2.0 um
   * - temperature
     - -40, -10, 27, 55, 85 C
     - the same
   * - corner
     - tt, ss, ff, sf, fs
     - the same (mos_tt and so on in cornerMOSlv.lib)

The SG13G2 VGS axes start above 0 V because the PSP gm follows the drain
terminal current, which carries the gate tunnelling current. Where the
channel carries only femtoamperes, gm turns negative. ``make tables`` with
the axes from 0 V refused both SG13G2 tables. A scan of the same decks at
every corner, read back with the sweeper's collection but without its table
check (a script outside the project), then found negative gm at VGS up to 0.01 V on the NMOS (ss, -40 C, L of 0.13 and
0.16 um, ID at most 2 fA) and at VSG up to 0.11 V on the PMOS (every corner,
ID at most 34 fA). A query below the start
is refused like any other point outside the grid.

1.3 Sweep
=========

One ngspice process runs for each kit, device and corner, one solver thread
each, in a pool as wide as the machine's cores, each in its own run folder.
It loads the models once. Every listed length is its own instance between
the same four nets, so one DC point solves all of them, and the deck nests
two-source DC sweeps (VGS inside VDS) under each VSB and temperature. A
sweep whose ngspice is missing, fails or prints an error stops with that
message and leaves no table. A table that holds a non-finite value, or a
non-positive ID, gm, gds or gmb, is refused with the place of the first one.

1.4 Interpolation
=================

VGS, VDS and VSB are interpolated by four-point Lagrange cubics and
temperature linearly in 1/T (kelvin). L and corner are discrete. ID, gm, gds
and gmb are interpolated as logarithms, and ID, gm and gmb are first divided
by 1 - exp(-VDS/UT), which takes out their fall to zero at VDS = 0. gm and
gmb are divided as well as ID because in weak inversion they are ID times a
constant. The capacitances and VTH are interpolated as they are.

A query outside the grid on any axis, at a length that is not listed or at a
corner that is not tabulated, is refused with an error that names the axis,
the value and the range. There is no extrapolation.

``nickel-sizer lookup`` prints one point, and ``Table.lookup`` in
nickel_sizer/table.py takes NumPy arrays.

1.5 Accuracy
============

tests/test_tables.py draws 200 points a kit and device (seed 4) inside the
region of use, with at least 1 nA a finger by the table, off every grid line
by at least a tenth of a cell, at listed lengths. A quarter have VDS from 2 to
30 mV, and the temperatures fill the four cells in turn. Seven fixed points
are added at tt (VGS 0.405 V, the shortest length): VDS of 15, 25 and 35 mV
at VSB of 0 and 0.1 V, and one at 41 C, VSB 0.15 V and VDS 0.105 V. Each is
compared with a fresh ngspice operating point, one process a corner. The
table below gives the worst of ID, gm and gds, from ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 46

   * - Device
     - Points
     - Worst
     - Where
   * - sky130_fd_pr__nfet_01v8_lvt
     - 207
     - 1.22 %
     - gds, fs, L 2 um, -1 C
   * - sky130_fd_pr__pfet_01v8_lvt
     - 207
     - 4.01 %
     - gm, sf, L 0.6 um, 13 C, VSG 0.68 V
   * - sg13_lv_nmos
     - 207
     - 1.51 %
     - gds, ff, L 0.35 um, 5 C
   * - sg13_lv_pmos
     - 207
     - 2.59 %
     - gds, fs, L 0.85 um, 5 C

No point misses 5 %, so tests/cases/op_agreement_misses.toml lists none. The
same run printed gmb within 4.23 % and VTH within 2.49 mV at every point. The
test also prints the worst point in each cell of each axis.

Temperature is the limiting axis, because interpolation is exact at the
grid temperatures and errs most between them. ``make probe-tables`` measures the error where it is largest, at the centres
of the temperature cells in 1/T (600 points a corner, seed 11). The table
below is from that run, summed over the five corners. The margin to 5 % is
thin on the PMOS of both kits, and more temperatures in the grid would be
the remedy if a later probe finds a miss.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 44

   * - Device
     - Points
     - Worst
     - Points over 4 %
   * - sky130_fd_pr__nfet_01v8_lvt
     - 3000
     - 2.37 %
     - none
   * - sky130_fd_pr__pfet_01v8_lvt
     - 3000
     - 4.83 %
     - 26, none over 5 %
   * - sg13_lv_nmos
     - 3000
     - 3.39 %
     - none
   * - sg13_lv_pmos
     - 3000
     - 4.54 %
     - 2, none over 5 %

The hand and second-simulation checks in the same test file gave the figures
below at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - gm/ID 150 mV below VTH (L 1 um, 27 C, VDS 0.3 V) against 1/(n UT), n
       from the slope of the table's ID
     - 27.58 against 27.58 /V (SKY130 NMOS, n 1.40), 20.94 against 20.94 /V
       (SKY130 PMOS, n 1.85), 31.33 against 31.33 /V (SG13G2 NMOS, n 1.23),
       31.52 against 31.52 /V (SG13G2 PMOS, n 1.23), held within 3 %
   * - Cgg, Cgs, Cgd and Cdd against the currents of an AC run at 1 MHz
       (VGS 0.405 V, VDS 0.305 V, VSB 0.05 V, shortest L, 30 C)
     - within 0.8 % on all four devices, held within 5 %

1.6 Speed
=========

``make bench-tables`` sweeps the SKY130 NMOS at tt three ways in one run:
the sweeper, its own deck run by ngspice alone, and a per-point loader that
starts one ngspice process for each L, VSB and temperature (200 processes,
in a pool of 8). CPU seconds count this process and its children. The sweeper
and the plain deck ran three times each, in turns, and the table gives the
fastest run of each (the slowest took 25.8 s and 27.1 s). The figures are from
one run of ``make bench-tables`` on an 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Method
     - Wall
     - CPU
     - Points per CPU second
   * - sweeper
     - 22.3 s
     - 22.3 s
     - 57,280
   * - plain deck
     - 21.8 s
     - 21.8 s
     - 58,734
   * - per-point loader
     - 210.2 s
     - 1643.6 s
     - 778

The sweeper took 1.025 times the plain deck's CPU time, inside the goal of
1.2, and the per-point loader 73.7 times the sweeper's, nearly all of it model
loading. A vectorised lookup of 200,000 points ran at 35,025 points per CPU
second. Building every table of both kits with ``make tables`` took 3 min 11 s
on 8 cores (16.2 CPU minutes).


===========
2. Mismatch
===========

The Pelgrom coefficients of each kit's two MOS devices and its resistor are
fitted from a Monte Carlo of unit pairs and kept in a generated section at
the end of the kit file, which the kit loader reads
(``kit.mismatch_of("nmos")``, ``kit.mismatch_of("resistor")``). The section
is written by ``make mismatch`` (``nickel-sizer mismatch --kit KIT``) and is
committed. Rerunning it with the same seed gives the same text.

2.1 Bench
=========

Each pair is two fingers of the kit's finger width at one length, and every
finger draws its own mismatch in one seeded ngspice operating point. The bench
is set in ``[spice.mismatch]`` of the kit file, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Setting
     - SKY130
     - SG13G2
   * - Model section
     - tt_mm of sky130.lib.spice
     - mos_tt_mismatch of cornerMOSlv.lib
   * - Devices
     - nfet_01v8_lvt, pfet_01v8_lvt
     - sg13_lv_nmos, sg13_lv_pmos
   * - W x L (um)
     - 5 x 0.35, 5 x 1, 5 x 2
     - 1 x 0.13, 1 x 1, 1 x 2
   * - VGS (NMOS, V)
     - 0.84, 0.78, 0.76
     - 0.76, 0.55, 0.53
   * - VSG (PMOS, V)
     - 0.64, 0.74, 0.74
     - 0.73, 0.65, 0.65
   * - VDS, temperature
     - 0.4 V, 27 C
     - 0.4 V, 27 C
   * - Pairs per length, seed
     - 250, 1
     - 250, 1

Each gate voltage is the device's VT at tt plus 0.3 V, so every pair runs in
strong inversion. The run is refused when a gate lies more than 50 mV from
0.3 V above the mean VT of its length, when vth does not move with the draw,
or when two fingers draw the same value. ΔVT is the difference of the pair's vth vectors,
and the relative difference of the current factor is
Δβ/β = ΔID/ID + (gm/ID)·ΔVT, with ID and gm/ID the means of the pair.

The coefficients follow σ(ΔVT) = A_VT/sqrt(WL) and σ(Δβ/β) = A_beta/sqrt(WL)
for the difference of a pair. Each is the least-squares slope of σ against
1/sqrt(WL) through the origin over the three lengths. Its 95 % interval is
the chi-square interval of a sigma, taken at the degrees of freedom that the
slope's variance works out to. The interval of one sigma lies within ±10 %
from 234 pairs up, so fewer are refused. SKY130 runs for about 3 min,
nearly all of it spent expanding the 3000 device subcircuits, and SG13G2 for
about 10 s.

2.2 Coefficients
================

The table below holds each length's sigmas with its own coefficient
(σ·sqrt(WL)), and the fit over the three lengths with its 95 % interval in
parentheses. It was made by ``make mismatch`` with ngspice-45, from the command
lines ``nickel-sizer mismatch --kit sky130 --pairs 250 --seed 1`` and
``nickel-sizer mismatch --kit sg13g2 --pairs 250 --seed 1``.

.. list-table::
   :header-rows: 1
   :widths: 9 22 11 7 11 11 15 14

   * - Kit
     - Device
     - W x L (um)
     - Pairs
     - σ(ΔVT) (mV)
     - σ(Δβ/β) (%)
     - A_VT (mV·um)
     - A_beta (%·um)
   * - SKY130
     - sky130_fd_pr__nfet_01v8_lvt
     - 5 x 0.35
     - 250
     - 5.542
     - 0.0351
     - 7.331
     - 0.0464
   * - SKY130
     -
     - 5 x 1
     - 250
     - 3.485
     - 0.0131
     - 7.792
     - 0.0292
   * - SKY130
     -
     - 5 x 2
     - 250
     - 2.465
     - 0.0333
     - 7.796
     - 0.1052
   * - SKY130
     -
     - fit
     - 750
     -
     -
     - 7.490 (7.054 to 7.984)
     - 0.0492 (0.0464 to 0.0525)
   * - SKY130
     - sky130_fd_pr__pfet_01v8_lvt
     - 5 x 0.35
     - 250
     - 11.700
     - 1.5667
     - 15.478
     - 2.0726
   * - SKY130
     -
     - 5 x 1
     - 250
     - 6.701
     - 0.9817
     - 14.985
     - 2.1952
   * - SKY130
     -
     - 5 x 2
     - 250
     - 4.759
     - 0.7407
     - 15.048
     - 2.3424
   * - SKY130
     -
     - fit
     - 750
     -
     -
     - 15.315 (14.424 to 16.325)
     - 2.1317 (2.0076 to 2.2722)
   * - SG13G2
     - sg13_lv_nmos
     - 1 x 0.13
     - 250
     - 15.905
     - 2.0389
     - 5.735
     - 0.7352
   * - SG13G2
     -
     - 1 x 1
     - 250
     - 5.505
     - 0.9876
     - 5.505
     - 0.9876
   * - SG13G2
     -
     - 1 x 2
     - 250
     - 3.986
     - 0.7338
     - 5.637
     - 1.0377
   * - SG13G2
     -
     - fit
     - 750
     -
     -
     - 5.704 (5.310 to 6.162)
     - 0.7791 (0.7253 to 0.8416)
   * - SG13G2
     - sg13_lv_pmos
     - 1 x 0.13
     - 250
     - 9.400
     - 3.8803
     - 3.389
     - 1.3991
   * - SG13G2
     -
     - 1 x 1
     - 250
     - 3.338
     - 0.7692
     - 3.338
     - 0.7692
   * - SG13G2
     -
     - 1 x 2
     - 250
     - 2.128
     - 0.5954
     - 3.009
     - 0.8420
   * - SG13G2
     -
     - fit
     - 750
     -
     -
     - 3.363 (3.131 to 3.633)
     - 1.3002 (1.2104 to 1.4046)

The SKY130 lvt models carry their mismatch in delvto alone, with
sw_mm_vth0·AGAUSS/sqrt(l·w·mult) in models_fet.spice. The expected A_VT of
a pair is sqrt(2)·sw_mm_vth0, which is 7.716 mV·um for the NMOS
(sw_mm_vth0 = 5.456e-3) and 15.401 mV·um for the PMOS (1.089e-2). The fits
lie 2.9 % and 0.6 % below these, and the rerun test holds them within 10 %.

The current factor of SKY130 has no draw of its own, yet its fitted A_beta
is 0.049 %·um on the NMOS and 2.13 %·um on the PMOS. Its pair differences
are fully correlated with ΔVT (|r| of 0.999 to 1.000 at every length). The
BSIM4 mobility of these models (mobmod 0) depends on Vgsteff + 2·Vth, and a
VT draw alone moves the current through it. The SKY130 A_beta is therefore
part of the VT term and must not be added as a separate source.

The SG13G2 models draw delvto and a mobility factor (factuo) for each finger,
and also W and L by a few nanometres. The delvto terms of
sg13g2_moslv_mismatch.lib alone would give 5.515 mV·um (NMOS) and
3.111 mV·um (PMOS), and the fits come out 3.4 % and 8.1 % above them. The
length draw does not scale with the area, so the 0.13 um coefficients
differ from the longer ones, most of all the PMOS A_beta (1.40 %·um at
0.13 um against 0.77 and 0.84 %·um).

2.3 Resistors
=============

The kit resistor is run in pairs in a second ngspice deck, with the seed and
pair count of the MOS run. Every resistor has 0.1 V across it from a source
of its own, and its resistance is that voltage over the source current.
ΔR/R is the difference of a pair over the pair's mean, and A_R follows
σ(ΔR/R) = A_R/sqrt(WL), fitted through the origin over the sizes with the
interval of section 2.1. The run is refused when two resistors draw the same
value, when a size has no spread, or when the mean of a size lies more than
25 % from the sheet resistance times L/W, which catches a width given in the
wrong unit. The bench is set by the resistor keys of ``[spice.mismatch]``, as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Setting
     - SKY130
     - SG13G2
   * - Model section
     - tt_mm of sky130.lib.spice
     - res_typ_mismatch of cornerRES.lib
   * - Device
     - sky130_fd_pr__res_xhigh_po
     - rppd
   * - Instance
     - w and l in um, m=1 mult=1, as the netlist writes it
     - w and l in metres, m=1, mm_ok left at its default of 1
   * - W x L (um)
     - 0.69 x 5, 0.69 x 19, 1.41 x 19, 2.85 x 19
     - 0.5 x 5, 1 x 5, 2 x 20, 4 x 20
   * - Voltage, temperature
     - 0.1 V, 27 C
     - 0.1 V, 27 C
   * - Run time
     - about 12 s
     - about 2 s

The 0.69 x 19 um size is that of the mixer's IF load legs. The table below
holds the mean resistance, σ(ΔR/R) and own coefficient (σ·sqrt(WL)) of each
size, and the fit over the four sizes with its 95 % interval in parentheses.
It was made by the same ``make mismatch`` run as section 2.2, with
ngspice-45 and the command lines given there.

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 8 12 12 18

   * - Kit
     - Device
     - W x L (um)
     - Pairs
     - R (ohm)
     - σ(ΔR/R) (%)
     - A_R (%·um)
   * - SKY130
     - sky130_fd_pr__res_xhigh_po
     - 0.69 x 5
     - 250
     - 15798
     - 3.7172
     - 6.9044
   * - SKY130
     -
     - 0.69 x 19
     - 250
     - 59989
     - 1.8143
     - 6.5693
   * - SKY130
     -
     - 1.41 x 19
     - 250
     - 28123
     - 1.2359
     - 6.3968
   * - SKY130
     -
     - 2.85 x 19
     - 250
     - 13646
     - 0.8756
     - 6.4434
   * - SKY130
     -
     - fit
     - 1000
     -
     -
     - 6.7787 (6.3773 to 7.2345)
   * - SG13G2
     - rppd
     - 0.5 x 5
     - 250
     - 2689
     - 1.8645
     - 2.9480
   * - SG13G2
     -
     - 1 x 5
     - 250
     - 1360
     - 1.0669
     - 2.3857
   * - SG13G2
     -
     - 2 x 20
     - 250
     - 2624
     - 0.3649
     - 2.3080
   * - SG13G2
     -
     - 4 x 20
     - 250
     - 1315
     - 0.2543
     - 2.2744
   * - SG13G2
     -
     - fit
     - 1000
     -
     -
     - 2.7333 (2.5745 to 2.9131)

The SKY130 body draws sw_mm_sky130_fd_pr__res_xhigh_po·AGAUSS/sqrt(w·l·mult)
in models_resistors.spice, so the expected A_R of a pair is
sqrt(2) × 4.640e-2, or 6.562 %·um. Each head draws
sw_mm_sky130_fd_pr__res_generic_po_head (6.3e-2) over sqrt(w·mult) alone,
but the two heads hold only 0.3 % to 1.2 % of R at these sizes. Their share
dilutes the body draw by 0.9 % and their own draw adds 0.05 %, so the model
gives 6.504 %·um over these sizes. The fit lies 3.3 % above 6.562 %·um and
4.2 % above 6.504 %·um, both inside its interval, and the rerun test holds it
within 10 % of 6.562 %·um.

The SG13G2 rppd is an r3_cmc resistor. It draws the sheet resistance by
smm_rsh = 1.5 %·um over sqrt(m·w·l), and also its width and length by
smm_w = smm_l = 0.01 um^1.5 over sqrt(m·l) and sqrt(m·w). The sheet term
alone gives sqrt(2) × 1.5 = 2.121 %·um, which is the value kept in the kit
file. With the width and length draws, each size's coefficient becomes
sqrt(2.121² + 2/W + 2/L), and the fit of these over the four sizes is
2.833 %·um. The measured fit lies 3.5 % below that, because the contact
resistance has no draw, and 29 % above the sheet term alone. The rerun test
holds it within 10 % of 2.833 %·um. The width draw does not scale with the
area, so the SG13G2 A_R grows for narrow resistors (2.95 %·um at 0.5 um wide
against 2.27 %·um at 4 um) and holds only near the sizes it was fitted at.

Each draw of the SG13G2 mismatch section is gauss(1, 1, 1), a normal number
of mean 1 rather than 0. Every resistor therefore moves by one sigma of its
own draw, which cancels in a pair but moves the mean resistance (by +0.4 %
at 0.5 x 5 um against res_typ).
