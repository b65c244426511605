.. ----------------------------------------------------------------------
.. layout.rst  SKY130 mixer layout and its area estimate
.. ----------------------------------------------------------------------

=========
1. Layout
=========

The SKY130 mixer is drawn by Magic from the solver's sizes. ``nickel-sizer
layout`` turns sizes.json into sizes.tcl, which holds every device with its
size and nets, the placement rules of the kit file's [layout] section and
the three row widths chosen for the block (section 1.3).
layout/magic/qmixer.tcl reads it, places the groups, routes them and writes
qmixer.gds with the line "qmixer: W x H um", which gives the outline. The
block has two channel columns, I on the left and Q as its mirror image, with
the bias generator in a centre column between them. The supply bars run
along the top and bottom edges, and the gate bias bars along the band that
parts the top tier from the rest.

1.1 Floorplan
=============

Each column is a stack of tiers, and each tier a row of groups, each group
inside its own guard ring. A group alone in its tier is drawn as wide as its
column. The first tiers of the three columns share the top band, and the
rest stand below it. The groups are listed below, from the top of each
column.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Group
     - Devices
     - Rows
   * - load
     - rl?p, rl?n
     - one row of both legs' segments interleaved, a dummy segment at each end
   * - quad
     - mt?1 to mt?4
     - common-centroid units in pairs of rows, end dummies in every row
       (section 1.2)
   * - switch
     - ml?a, ml?b, ms?a, ms?b
     - lift rows in pairs packed to the widest tier, then one row of both
       switches
   * - lo_a, lo_res, lo_b
     - mk?a, rk?a and rk?b, mk?b
     - the LO capacitors in rows of the LO width, and between them the
       switch gate resistors, their segments interleaved as the loads' are
   * - res, vdd_well, sense
     - rbp, rr and rbn, the trim switches and inverters, msu3
     - the top band of the centre column, with room for 20 trunk lanes in
       the vdd well
   * - cap_p, cap_n
     - mcp, mcn
     - RF capacitor fingers in rows of the RF width
   * - pb_well, nmos
     - mirror, trim units; reference, replica, start-up
     - islands packed into rows of the centre width

A resistor of m parallel segments is drawn as m segments side by side. The
bias resistors put theirs in the order rbp, rr, rbn, and the switch gate
resistors alternate a b, b a, so an even count shares one centroid.

1.2 Quad rows
=============

The quad is drawn from units of one finger of each transconductor, in the
order 1 2 3 4 and back. Each pair of rows holds the same units, the second
row started from the other drain. An even finger count is shared out
evenly over one or more such pairs, and an odd count takes one row. The
number of pairs is the one that gives the smallest outline with the
block's row widths, from one pair up to the fewest whose rows fit the wider
of the LO tier and the load, and the fewer on a tie. A quad a little wider
than the LO tier therefore widens the channel column (24 fingers at 0.35
um, trial quad24), and a much wider one takes a second pair of rows,
because a pair adds 16.8 um to the height of a block about 200 um tall.

1.3 Row widths
==============

Three row widths are chosen for each block: the LO width of the lo_a and
lo_b rows, the RF width of the cap_p and cap_n rows and the centre width of
the pb_well and nmos rows. With a fixed width, a finger count that crosses
a row adds a whole row to its column, so each width is taken from a list of
candidates in the kit file's [layout] section instead. The lists are given
in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Kit file list
     - Candidates (um)
     - Rows
   * - lo_widths_um
     - 11, 16.5, 21.5
     - 2, 3 or 4 LO fingers a row, of 4 um or of 5 um
   * - cap_widths_um
     - 70, 75, 80, 85, 90
     - 16 to 20 RF fingers of 4 um a row
   * - centre_widths_um
     - 75, 85, 100, 110
     - bias generator islands

Every candidate of each list is tried with every other, which makes 60
arrangements, and in each the quad takes its own pairs of rows (section
1.2). The arrangement of least drawn area (section 2.1) is kept. A tie goes
to the narrower outline, then to the narrower LO, RF and centre rows, so
candidates that give the same rows resolve to the narrowest. For example,
30 RF fingers take two rows of 15 in 70 um and in 75 um alike, and 70 um is
kept. Every list must hold at least one positive width, and no width twice.

``nickel-sizer layout`` makes the choice with the area estimate and writes
the chosen widths into sizes.tcl as lo_width_um, cap_width_um and
centre_width_um. qmixer.tcl reads these single values and makes no choice
of its own, so it draws the arrangement that the estimate measured.

The solver's design point and three neighbours, each differing from it in
one capacitor count only, are compared in the next table. The fixed widths
are the 11, 70 and 75 um that every block used before the choice.

.. list-table::
   :header-rows: 1
   :widths: 14 20 12 16 20 12

   * - Block
     - Outline with fixed widths (um)
     - Drawn area (um2)
     - Chosen LO, RF and centre widths (um)
     - Outline with chosen widths (um)
     - Drawn area (um2)
   * - point
     - 138.92 x 203.65
     - 27888
     - 11, 70, 75
     - 138.92 x 203.65
     - 27888
   * - point_lo34
     - 138.92 x 203.65
     - 27888
     - 11, 70, 75
     - 138.92 x 203.65
     - 27888
   * - point_lo36
     - 138.92 x 207.59
     - 28427
     - 11, 70, 75
     - 138.92 x 207.59
     - 28427
   * - point_rf33
     - 138.92 x 229.65
     - 31448
     - 11, 75, 75
     - 144.05 x 203.65
     - 28933

With 33 RF fingers the 70 um rows need a third row, which makes the centre
column 26 um taller and sets the block's height. Rows of 75 um hold 17
fingers, so two rows remain and the block is 5.13 um wider instead. With the
2 um ring allowance on every side, this block comes to 30331 um2, against
32931 um2 with the fixed widths, and is still past the 30000 um2 area row.
The LO tier of 34 fingers still fits beside the centre column, and 36
fingers stand 3.9 um past it in 18 rows of two. Three fingers a row would
widen both channel columns by 8.6 um each, which costs more than the extra
height, so 11 um is kept.

1.4 Placement rules
===================

Every pitch, gap, margin and width that sets a group's size is in the kit
file's [layout] section, which the script and the estimate both read. The
script has no copy of these values, and draw.tcl refuses to start without
them. The Makefile rebuilds sizes.tcl when the kit file, the estimate or
``nickel-sizer layout`` changes. Note that the lookup tables are also
rebuilt when the kit file changes, so a change to the [layout] section
starts a new table sweep.

================
2. Area estimate
================

``nickel_sizer.area.estimate(sizes, kit)`` returns the outline that the
script would print, the drawn area, each column's width, top band and lower
height, each group's size and share of the drawn area, the chosen row
widths and the quad's pairs of rows. It builds the same groups from the
same devices and rules as the script and takes the same choices (tap
strips, lift rows, quad pairs, widened groups), with no Magic run. The
optional candidates argument replaces any of the kit file's lists of row
widths, and a garbled list is refused. ``nickel-sizer area SIZES --kit
sky130`` prints the same figures.

The solver calls the estimate about 100 times a sizing, so an estimate must
take less than 30 ms. Each group is built and measured once for all 60
arrangements, and the mean over 20 calls is 2.8 to 6.4 ms on the trials of
section 2.2, with no call above 13 ms. Only SKY130 has a layout, so any
other kit is refused with its name.

2.1 Calibration
===============

The area row is the bounding box of the drawn shapes, which stops short of
the outline at the left and right edges. The implant around the outer
substrate rings reaches 0.99 um from the outline's side, while the trunks
reach its top and bottom. The estimate's drawn area is therefore
(W - 2 x 0.99 um) x H. The inset is its one calibration figure, fitted on
the signed-off block, whose outline is 147.76 um by 201.94 um and whose area
row gives 29438.8 um2, or 145.78 um of drawn width. The figure is
kept in the kit file as drawn_inset_um.

2.2 Trials
==========

The estimate is held to thirteen size sets, each drawn and checked. The
core sizes of each trial are given below as w/l/m in um (m is the finger
count, or the parallel segments of a resistor). The other roles keep the
signed-off block's sizes, except ref_res, which is 0.35/7.65/1 in the four
trials of the design point.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 12 10 10 13 13

   * - Trial
     - Transconductor
     - Switch
     - Lift
     - Load
     - LO cap
     - RF cap
     - Switch gate res
     - Gate bias res
   * - today
     - 5/0.35/16
     - 5/0.35/12
     - 5/0.5/24
     - 0.69/19.03/2
     - 5/5/32
     - 8/4/32
     - 0.35/20/1
     - 0.35/4/1
   * - small
     - 5/0.35/8
     - 5/0.35/4
     - 5/0.35/4
     - 0.35/1/1
     - 5/5/4
     - 5/5/8
     - 0.35/0.7/1
     - 0.35/0.7/1
   * - lift96
     - 5/0.35/24
     - 5/0.35/32
     - 5/0.35/96
     - 1.41/30/3
     - 5/5/16
     - 5/5/48
     - 0.69/10/2
     - 0.69/8/2
   * - long
     - 5/1/40
     - 5/0.35/20
     - 5/1/48
     - 2.85/60/6
     - 5/5/64
     - 5/5/96
     - 1.41/20/4
     - 2.85/40/3
   * - parallel
     - 5/0.6/12
     - 5/0.35/8
     - 5/0.7/60
     - 0.35/10/4
     - 5/5/24
     - 5/5/64
     - 2.85/40/8
     - 1.41/40/8
   * - mid
     - 5/0.5/32
     - 5/0.35/16
     - 5/0.85/72
     - 0.69/45/5
     - 5/5/48
     - 5/5/24
     - 0.69/12/3
     - 2.85/25/5
   * - odd
     - 5/0.42/13
     - 5/0.35/6
     - 5/0.35/12
     - 0.69/5/1
     - 5/5/5
     - 5/5/9
     - 0.35/3/7
     - 0.69/1.5/6
   * - largest
     - 5/1/40
     - 5/0.35/32
     - 5/1/96
     - 2.85/60/6
     - 5/5/64
     - 5/5/96
     - 2.85/40/8
     - 2.85/40/8
   * - quad24
     - 5/0.35/24
     - 5/0.35/12
     - 5/0.5/24
     - 0.69/19.03/2
     - 5/5/32
     - 8/4/32
     - 0.35/20/1
     - 0.35/4/1
   * - point
     - 5/0.35/20
     - 5/0.35/6
     - 5/0.35/36
     - 0.35/12.23/3
     - 5/4/28
     - 10/4/30
     - 0.35/0.88/2
     - 0.35/0.81/5
   * - point_lo34
     - 5/0.35/20
     - 5/0.35/6
     - 5/0.35/36
     - 0.35/12.23/3
     - 5/4/34
     - 10/4/30
     - 0.35/0.88/2
     - 0.35/0.81/5
   * - point_lo36
     - 5/0.35/20
     - 5/0.35/6
     - 5/0.35/36
     - 0.35/12.23/3
     - 5/4/36
     - 10/4/30
     - 0.35/0.88/2
     - 0.35/0.81/5
   * - point_rf33
     - 5/0.35/20
     - 5/0.35/6
     - 5/0.35/36
     - 0.35/12.23/3
     - 5/4/28
     - 10/4/33
     - 0.35/0.88/2
     - 0.35/0.81/5

Each trial's chosen row widths, drawn outline and area row are set beside
the estimate in the next table. Every trial passed DRC and LVS. The
estimate equals the drawn figures to the 5 nm grid in every trial, so no
trial misses the 5 % aim or the case file's 0.1 % tolerance.

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 12 18 12 7 7

   * - Trial
     - LO, RF and centre widths (um)
     - Drawn outline (um)
     - Area row (um2)
     - Estimated outline (um)
     - Estimated area (um2)
     - Error
     - DRC, LVS
   * - today
     - 11, 70, 75
     - 147.76 x 201.94
     - 29438.8
     - 147.76 x 201.94
     - 29438.8
     - 0.00 %
     - pass
   * - small
     - 11, 70, 110
     - 188.19 x 121.05
     - 22540.7
     - 188.19 x 121.05
     - 22540.7
     - 0.00 %
     - pass
   * - lift96
     - 11, 85, 110
     - 204.89 x 167.91
     - 34070.6
     - 204.89 x 167.91
     - 34070.6
     - 0.00 %
     - pass
   * - long
     - 16.5, 70, 75
     - 192.42 x 318.05
     - 60569.4
     - 192.42 x 318.05
     - 60569.4
     - 0.00 %
     - pass
   * - parallel
     - 11, 85, 110
     - 287.79 x 191.51
     - 54735.5
     - 287.79 x 191.51
     - 54735.5
     - 0.00 %
     - pass
   * - mid
     - 21.5, 70, 75
     - 206.01 x 213.51
     - 43562.4
     - 206.01 x 213.51
     - 43562.4
     - 0.00 %
     - pass
   * - odd
     - 11, 70, 110
     - 204.47 x 121.05
     - 24511.4
     - 204.47 x 121.05
     - 24511.4
     - 0.00 %
     - pass
   * - largest
     - 21.5, 85, 100
     - 326.08 x 259.71
     - 84172.0
     - 326.08 x 259.71
     - 84172.0
     - 0.00 %
     - pass
   * - quad24
     - 11, 70, 75
     - 148.90 x 201.94
     - 29669.0
     - 148.90 x 201.94
     - 29669.0
     - 0.00 %
     - pass
   * - point
     - 11, 70, 75
     - 138.92 x 203.65
     - 27887.8
     - 138.92 x 203.65
     - 27887.8
     - 0.00 %
     - pass
   * - point_lo34
     - 11, 70, 75
     - 138.92 x 203.65
     - 27887.8
     - 138.92 x 203.65
     - 27887.8
     - 0.00 %
     - pass
   * - point_lo36
     - 11, 70, 75
     - 138.92 x 207.59
     - 28427.4
     - 138.92 x 207.59
     - 28427.4
     - 0.00 %
     - pass
   * - point_rf33
     - 11, 75, 75
     - 144.05 x 203.65
     - 28932.6
     - 144.05 x 203.65
     - 28932.6
     - 0.00 %
     - pass

2.3 How the figures were made
=============================

All figures come from commit 753435a, where the row widths are chosen for
each block, Magic 8.3.629 and signoff 1.6c. The outlines were drawn by
``make area-trials``, which writes each trial's sizes.json, sizes.tcl and
netlist into build/trials/NAME, runs qmixer.tcl there and prints the
outline beside the estimate. The area row and the DRC
and LVS results come from ``signoff run signoff/qmixer_sky130.toml --only
drc,lvs``, run from the project's root once for each trial, with the
trial's qmixer.gds copied into build/sky130/qmixer and its netlist into
views/sky130/qmixer.spice (the committed netlist was put back afterwards).
The area row's figure is the qmixer.area_um2 of that run's report.json. The
trials and their figures are kept in the test case file of area trials,
and the tests draw each trial again and hold the estimate to it.

The four trials of the design point went through DRC and LVS as drawn from
copies of the design point's sizes.json, each with one count changed, by
``nickel-sizer layout``, ``nickel-sizer netlist`` and qmixer.tcl. Their
sizes.tcl and netlists equal those that ``make area-trials`` writes, and
their GDS files differ from its only in the time stamps.

The parallel trial was extracted by layout/magic/extract.tcl and merged by
``nickel-sizer extract`` at commit 8c42992, with the fixed row widths, which
gave 51 devices from 840 and no error. No trial was extracted with the
chosen row widths, and no trial was simulated. The fixed-width figures of
section 1.3 were drawn by the same script at commit 6dd1e42 and were not
put through DRC or LVS.

2.4 Limits
==========

The outline follows channel I, as the script does, so a fault that draws
the Q channel otherwise (q_switch_halved) is estimated from channel I's
groups.

The choice reaches only as far as its lists. At the design point, 40 RF
fingers still take two rows of 90 um (29796 um2), but 41 fingers need a
third row, and the block returns to 70 um rows at 31448 um2. With 64 LO
fingers and the other sizes of the signed-off block, the 21.5 um rows hold
four fingers, so the channel column stands 165.3 um below the top band
against 283.7 um in fixed 11 um rows. The choice weighs drawn area only,
not the shape of the block, so the small trial is drawn 188.19 um wide and
121.05 um tall.
