.. ----------------------------------------------------------------------
.. layout.rst  SKY130 mixer layout and its area estimate
.. ----------------------------------------------------------------------

=========
1. Layout
=========

The SKY130 mixer is drawn by Magic from the solver's sizes. ``nickel-sizer
layout`` turns sizes.json into sizes.tcl, which holds every device with its
size and nets and the placement rules of the kit file's [layout] section.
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
     - the LO capacitors two fingers a row in 11 um, and between them the
       switch gate resistors, their segments interleaved as the loads' are
   * - res, vdd_well, sense
     - rbp, rr and rbn, the trim switches and inverters, msu3
     - the top band of the centre column, with room for 20 trunk lanes in
       the vdd well
   * - cap_p, cap_n
     - mcp, mcn
     - RF capacitor fingers in rows of 70 um
   * - pb_well, nmos
     - mirror, trim units; reference, replica, start-up
     - islands packed into rows of 75 um

A resistor of m parallel segments is drawn as m segments side by side. The
bias resistors put theirs in the order rbp, rr, rbn, and the switch gate
resistors alternate a b, b a, so an even count shares one centroid.

1.2 Quad rows
=============

The quad is drawn from units of one finger of each transconductor, in the
order 1 2 3 4 and back. Each pair of rows holds the same units, the second
row started from the other drain. An even finger count is shared out
evenly over one or more such pairs, and an odd count takes one row. The
number of pairs is the one that gives the smallest outline, from one pair
up to the fewest whose rows fit the wider of the LO tier and the load, and
the fewer on a tie. A quad a little wider than the LO tier therefore widens
the channel column (24 fingers at 0.35 um, trial quad24), and a much wider
one takes a second pair of rows, because a pair adds 16.8 um to the height
of a block about 200 um tall.

1.3 Placement rules
===================

Every pitch, gap, margin and width that sets a group's size is in the kit
file's [layout] section, which the script and the estimate both read. The
script has no copy of these values, and draw.tcl refuses to start without
them. The Makefile rebuilds sizes.tcl when the kit file changes.

================
2. Area estimate
================

``nickel_sizer.area.estimate(sizes, kit)`` returns the outline that the
script would print, the drawn area, each column's width, top band and lower
height, and each group's size and share of the drawn area. It builds the
same groups from the same devices and rules as the script and takes the
same choices (tap strips, lift rows, quad pairs, widened groups), with no
Magic run. It takes about 4 ms for the signed-off sizes. ``nickel-sizer area
SIZES --kit sky130`` prints the same figures. Only SKY130 has a layout, so
any other kit is refused with its name.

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

The estimate is held to nine size sets, each drawn and checked. The core
sizes of each trial are given below as w/l/m in um (m is the finger count,
or the parallel segments of a resistor); the other roles keep the
signed-off block's sizes.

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

Each trial's drawn outline and area row are set beside the estimate in the
next table. Every trial passed DRC and LVS. The estimate equals the drawn
figures to the 5 nm grid in every trial, so no trial misses the 5 % aim
or the case file's 0.1 % tolerance.

.. list-table::
   :header-rows: 1
   :widths: 12 20 14 20 14 10 10

   * - Trial
     - Drawn outline (um)
     - Area row (um2)
     - Estimated outline (um)
     - Estimated area (um2)
     - Error
     - DRC, LVS
   * - today
     - 147.76 x 201.94
     - 29438.8
     - 147.76 x 201.94
     - 29438.8
     - 0.00 %
     - pass
   * - small
     - 146.92 x 167.65
     - 24299.2
     - 146.92 x 167.65
     - 24299.2
     - 0.00 %
     - pass
   * - lift96
     - 163.62 x 228.11
     - 36871.7
     - 163.62 x 228.11
     - 36871.7
     - 0.00 %
     - pass
   * - long
     - 172.00 x 408.85
     - 69512.7
     - 172.00 x 408.85
     - 69512.7
     - 0.00 %
     - pass
   * - parallel
     - 253.15 x 254.11
     - 63824.8
     - 253.15 x 254.11
     - 63824.8
     - 0.00 %
     - pass
   * - mid
     - 163.69 x 334.65
     - 54116.3
     - 163.69 x 334.65
     - 54116.3
     - 0.00 %
     - pass
   * - odd
     - 163.20 x 167.65
     - 27028.5
     - 163.20 x 167.65
     - 27028.5
     - 0.00 %
     - pass
   * - largest
     - 276.19 x 392.05
     - 107504.0
     - 276.19 x 392.05
     - 107504.0
     - 0.00 %
     - pass
   * - quad24
     - 148.90 x 201.94
     - 29669.0
     - 148.90 x 201.94
     - 29669.0
     - 0.00 %
     - pass

2.3 How the figures were made
=============================

All figures come from commit 8c42992, Magic 8.3.629 and signoff 1.6c. The
outlines were drawn by ``make area-trials``, which writes each trial's
sizes.json, sizes.tcl and netlist into build/trials/NAME, runs qmixer.tcl
there and prints the outline beside the estimate. The area row and the DRC
and LVS results come from ``signoff run signoff/qmixer_sky130.toml --only
drc,lvs``, run from the project's root once for each trial, with the
trial's qmixer.gds copied into build/sky130/qmixer and its netlist into
views/sky130/qmixer.spice (the committed netlist was put back afterwards).
The area row's figure is the qmixer.area_um2 of that run's report.json. The
trials and their figures are kept in the test case file of area trials,
and the tests draw each trial again and hold the estimate to it.

The parallel trial was also extracted by layout/magic/extract.tcl and
merged by ``nickel-sizer extract``, which gave 51 devices from 840 and no
error. The other trials were not extracted, and no trial was simulated.

2.4 Limits
==========

The outline follows channel I, as the script does, so a fault that draws
the Q channel otherwise (q_switch_halved) is estimated from channel I's
groups. The LO tier keeps its fixed 11 um rows, so an LO capacitor of more
than 32 fingers sets the block's height. With 64 fingers and the other sizes
of the signed-off block, the channel column stands 283.7 um below the top
band against the centre column's 168.2 um.
