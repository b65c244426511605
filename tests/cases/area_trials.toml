# ----------------------------------------------------------------------
# area_trials.toml  Drawn mixer outlines held against the area estimate
# ----------------------------------------------------------------------
# Each trial is the base sizes with its own core sizes put in. drawn_um is
# the outline that qmixer.tcl printed and area_um2 the area row's figure
# from the drc and lvs checks of sign-off, both on the drawn trial. The
# figures were drawn by `make area-trials` at commit 753435a, where the row
# widths are chosen for each block, and checked by `signoff run
# signoff/qmixer_sky130.toml --only drc,lvs` with the trial in
# build/sky130/qmixer and its netlist in views/sky130, Magic 8.3.629.
# tolerance_pct holds the estimate's width, height and area to the drawn
# ones. A trial that misses keeps its figures and gives the reason in miss.

# ---- Base sizes ---------------------------------------------------------
# The signed-off block as the solver sized it before the core was solved
# from targets.
[base]
transconductor     = { w = 5.0,  l = 0.35,  m = 16 }
switch             = { w = 5.0,  l = 0.35,  m = 12 }
lift               = { w = 5.0,  l = 0.5,   m = 24 }
load               = { w = 0.69, l = 19.03, m = 2 }
coupling           = { w = 8.0,  l = 4.0,   m = 32 }
bias_res           = { w = 0.35, l = 4.0,   m = 1 }
lo_coupling        = { w = 5.0,  l = 5.0,   m = 32 }
lo_bias_res        = { w = 0.35, l = 20.0,  m = 1 }
switch_bias        = { w = 5.0,  l = 0.35,  m = 1 }
switch_bias_mirror = { w = 4.0,  l = 3.1,   m = 16 }
tail               = { w = 5.0,  l = 0.35,  m = 2 }
replica_switch     = { w = 5.0,  l = 0.35,  m = 2 }
bias_cap           = { w = 5.0,  l = 5.0,   m = 2 }
ref_n1             = { w = 25.0, l = 4.6,   m = 4 }
ref_n2             = { w = 25.0, l = 4.6,   m = 16 }
ref_res            = { w = 0.35, l = 7.81,  m = 1 }
ref_p              = { w = 4.0,  l = 3.1,   m = 32 }
ref_p_out          = { w = 4.0,  l = 3.1,   m = 27 }
trim_fixed         = { w = 4.0,  l = 3.1,   m = 32 }
trim_unit          = { w = 4.0,  l = 3.1,   m = 2 }
trim_switch        = { w = 1.0,  l = 0.35,  m = 1 }
inverter_n         = { w = 0.42, l = 0.35,  m = 1 }
inverter_p         = { w = 0.42, l = 0.35,  m = 1 }
startup_pull       = { w = 0.42, l = 0.35,  m = 1 }
startup_kick       = { w = 5.0,  l = 0.35,  m = 4 }
startup_sense      = { w = 4.0,  l = 1.0,   m = 48 }

# ---- Trials ---------------------------------------------------------------
[[trial]]
name          = "today"
about         = "the base sizes"
drawn_um      = [147.76, 201.94]
area_um2      = 29438.8
tolerance_pct = 0.1
sizes         = {}

[[trial]]
name          = "small"
about         = "fewest fingers, fewest capacitor fingers, shortest resistors"
drawn_um      = [188.19, 121.05]
area_um2      = 22540.7
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.35, m = 8 }
switch         = { w = 5.0,  l = 0.35, m = 4 }
lift           = { w = 5.0,  l = 0.35, m = 4 }
load           = { w = 0.35, l = 1.0,  m = 1 }
lo_coupling    = { w = 5.0,  l = 5.0,  m = 4 }
coupling       = { w = 5.0,  l = 5.0,  m = 8 }
lo_bias_res    = { w = 0.35, l = 0.7,  m = 1 }
bias_res       = { w = 0.35, l = 0.7,  m = 1 }

[[trial]]
name          = "lift96"
about         = "96 lift fingers at 0.35 um beside 32 switch fingers"
drawn_um      = [204.89, 167.91]
area_um2      = 34070.6
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.35, m = 24 }
switch         = { w = 5.0,  l = 0.35, m = 32 }
lift           = { w = 5.0,  l = 0.35, m = 96 }
load           = { w = 1.41, l = 30.0, m = 3 }
lo_coupling    = { w = 5.0,  l = 5.0,  m = 16 }
coupling       = { w = 5.0,  l = 5.0,  m = 48 }
lo_bias_res    = { w = 0.69, l = 10.0, m = 2 }
bias_res       = { w = 0.69, l = 8.0,  m = 2 }

[[trial]]
name          = "long"
about         = "40 transconductor fingers at 1 um, the longest loads"
drawn_um      = [192.42, 318.05]
area_um2      = 60569.4
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 1.0,  m = 40 }
switch         = { w = 5.0,  l = 0.35, m = 20 }
lift           = { w = 5.0,  l = 1.0,  m = 48 }
load           = { w = 2.85, l = 60.0, m = 6 }
lo_coupling    = { w = 5.0,  l = 5.0,  m = 64 }
coupling       = { w = 5.0,  l = 5.0,  m = 96 }
lo_bias_res    = { w = 1.41, l = 20.0, m = 4 }
bias_res       = { w = 2.85, l = 40.0, m = 3 }

[[trial]]
name          = "parallel"
about         = "eight parallel segments in every bias resistor"
drawn_um      = [287.79, 191.51]
area_um2      = 54735.5
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.6,  m = 12 }
switch         = { w = 5.0,  l = 0.35, m = 8 }
lift           = { w = 5.0,  l = 0.7,  m = 60 }
load           = { w = 0.35, l = 10.0, m = 4 }
lo_coupling    = { w = 5.0,  l = 5.0,  m = 24 }
coupling       = { w = 5.0,  l = 5.0,  m = 64 }
lo_bias_res    = { w = 2.85, l = 40.0, m = 8 }
bias_res       = { w = 1.41, l = 40.0, m = 8 }

[[trial]]
name          = "mid"
about         = "middle of the ranges, 72 lift fingers at 0.85 um"
drawn_um      = [206.01, 213.51]
area_um2      = 43562.4
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.5,  m = 32 }
switch         = { w = 5.0,  l = 0.35, m = 16 }
lift           = { w = 5.0,  l = 0.85, m = 72 }
load           = { w = 0.69, l = 45.0, m = 5 }
lo_coupling    = { w = 5.0,  l = 5.0,  m = 48 }
coupling       = { w = 5.0,  l = 5.0,  m = 24 }
lo_bias_res    = { w = 0.69, l = 12.0, m = 3 }
bias_res       = { w = 2.85, l = 25.0, m = 5 }

[[trial]]
name          = "odd"
about         = "odd finger and segment counts"
drawn_um      = [204.47, 121.05]
area_um2      = 24511.4
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.42, m = 13 }
switch         = { w = 5.0,  l = 0.35, m = 6 }
lift           = { w = 5.0,  l = 0.35, m = 12 }
load           = { w = 0.69, l = 5.0,  m = 1 }
lo_coupling    = { w = 5.0,  l = 5.0,  m = 5 }
coupling       = { w = 5.0,  l = 5.0,  m = 9 }
lo_bias_res    = { w = 0.35, l = 3.0,  m = 7 }
bias_res       = { w = 0.69, l = 1.5,  m = 6 }

[[trial]]
name          = "largest"
about         = "the top of every range"
drawn_um      = [326.08, 259.71]
area_um2      = 84172.0
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 1.0,  m = 40 }
switch         = { w = 5.0,  l = 0.35, m = 32 }
lift           = { w = 5.0,  l = 1.0,  m = 96 }
load           = { w = 2.85, l = 60.0, m = 6 }
lo_coupling    = { w = 5.0,  l = 5.0,  m = 64 }
coupling       = { w = 5.0,  l = 5.0,  m = 96 }
lo_bias_res    = { w = 2.85, l = 40.0, m = 8 }
bias_res       = { w = 2.85, l = 40.0, m = 8 }

[[trial]]
name          = "quad24"
about         = "24 transconductor fingers in one pair of rows that widen the channel"
drawn_um      = [148.90, 201.94]
area_um2      = 29669.0
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.35, m = 24 }

# ---- Design point and its neighbours ------------------------------------------
# The solver's design point, and copies of it with one capacitor count
# changed. 34 LO fingers still fit beside the centre column, 36 stand past
# it, and 33 RF fingers no longer fit two rows of 70 um.
[[trial]]
name          = "point"
about         = "the solver's design point"
drawn_um      = [138.92, 203.65]
area_um2      = 27887.8
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.35,  m = 20 }
switch         = { w = 5.0,  l = 0.35,  m = 6 }
lift           = { w = 5.0,  l = 0.35,  m = 36 }
load           = { w = 0.35, l = 12.23, m = 3 }
coupling       = { w = 10.0, l = 4.0,   m = 30 }
bias_res       = { w = 0.35, l = 0.81,  m = 5 }
lo_coupling    = { w = 5.0,  l = 4.0,   m = 28 }
lo_bias_res    = { w = 0.35, l = 0.88,  m = 2 }
ref_res        = { w = 0.35, l = 7.65,  m = 1 }

[[trial]]
name          = "point_lo34"
about         = "the design point with 34 LO capacitor fingers"
drawn_um      = [138.92, 203.65]
area_um2      = 27887.8
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.35,  m = 20 }
switch         = { w = 5.0,  l = 0.35,  m = 6 }
lift           = { w = 5.0,  l = 0.35,  m = 36 }
load           = { w = 0.35, l = 12.23, m = 3 }
coupling       = { w = 10.0, l = 4.0,   m = 30 }
bias_res       = { w = 0.35, l = 0.81,  m = 5 }
lo_coupling    = { w = 5.0,  l = 4.0,   m = 34 }
lo_bias_res    = { w = 0.35, l = 0.88,  m = 2 }
ref_res        = { w = 0.35, l = 7.65,  m = 1 }

[[trial]]
name          = "point_lo36"
about         = "the design point with 36 LO capacitor fingers"
drawn_um      = [138.92, 207.59]
area_um2      = 28427.4
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.35,  m = 20 }
switch         = { w = 5.0,  l = 0.35,  m = 6 }
lift           = { w = 5.0,  l = 0.35,  m = 36 }
load           = { w = 0.35, l = 12.23, m = 3 }
coupling       = { w = 10.0, l = 4.0,   m = 30 }
bias_res       = { w = 0.35, l = 0.81,  m = 5 }
lo_coupling    = { w = 5.0,  l = 4.0,   m = 36 }
lo_bias_res    = { w = 0.35, l = 0.88,  m = 2 }
ref_res        = { w = 0.35, l = 7.65,  m = 1 }

[[trial]]
name          = "point_rf33"
about         = "the design point with 33 RF capacitor fingers"
drawn_um      = [144.05, 203.65]
area_um2      = 28932.6
tolerance_pct = 0.1
[trial.sizes]
transconductor = { w = 5.0,  l = 0.35,  m = 20 }
switch         = { w = 5.0,  l = 0.35,  m = 6 }
lift           = { w = 5.0,  l = 0.35,  m = 36 }
load           = { w = 0.35, l = 12.23, m = 3 }
coupling       = { w = 10.0, l = 4.0,   m = 33 }
bias_res       = { w = 0.35, l = 0.81,  m = 5 }
lo_coupling    = { w = 5.0,  l = 4.0,   m = 28 }
lo_bias_res    = { w = 0.35, l = 0.88,  m = 2 }
ref_res        = { w = 0.35, l = 7.65,  m = 1 }
