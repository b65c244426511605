# nickel-sizer

nickel-sizer sizes analog circuits that run from a 0.6 V supply with their
devices in weak and moderate inversion, on the open SKY130 and SG13G2 PDKs.
Conventional gm/ID tables are taken at VDS = VDD/2, in saturation and at one
temperature, and those three assumptions fail first at this supply. The tool
sweeps its tables over VGS, VDS, VSB, L, corner and temperature with batch
ngspice, sizes devices with a weak-inversion solver, and writes sized
netlists, coherent transient testbenches, a layout script, a symbol, LEF, a
Verilog-A model and a datasheet.

It is proven on the quadrature switched-transconductor mixer of a micropower
GPS front end (An Ultra Low Voltage Micropower GPS Receiver RF Front-End for
Wildlife Tracking, Chapter 5), built from one design file on both kits, and on
its neighbour, a process and temperature sensor that sets the mixer's bias
trim. Today the lookup tables are swept on both kits, and the SKY130 mixer is
sized by the solver and taken through layout, extraction and sign-off. The
solver sets every size of the mixer core from the design file's targets and
the kit file's facts; the bias generator keeps its sizes in the design file
until it is sized from its own targets. The
SG13G2 build, the bench writer and the sensor are listed in signoff/pending
until they exist.

## 1. Set-up

PDK_ROOT must name the folder that holds the kits (sky130A and ihp-sg13g2),
and ngspice, Magic and Python 3.11 or newer must be on PATH. On such a
machine, a fresh clone is set up and tested with exactly two commands.

| Command     | Result |
| ----------- | ------ |
| `make`      | build/venv and the SKY130 tables, then the default design, the SKY130 mixer: its sizes (build/sky130/qmixer/sizes.json), sized netlist, layout (build/sky130/qmixer/qmixer.gds) and merged extraction |
| `make test` | the lookup tables of both kits where they are missing or stale, then the tests (pytest) |

Both commands make build/venv when it is missing or older than
pyproject.toml, install the package there with its test extras (NumPy and
pytest, fetched from PyPI), and run every Python step from it. The system
Python needs neither NumPy nor pytest, and HOME may be empty. A missing
PDK_ROOT or kit, a missing ngspice or Magic, and a Python older than the one
pyproject.toml names each stop make with one line that names what is
missing. SciPy is not used.

The tables take about 16 CPU minutes (doc/budget.rst), and `make tables`
builds them alone. `make views` copies the solver's prediction into
views/sky130/qmixer_prediction.csv, the committed view that the conv bench
measures current_match against, and `make sizing-bench` sets the solver's
stepped operating points beside ngspice at tt (doc/qmixer_sizing.rst). `make bench-tables` times the sweeper
and `make probe-tables` measures the table error at the temperature cell
centres (doc/tables.rst). `make attribution` reruns the conv bench's 16
mismatch samples with mismatch in one device group at a time, on the netlists
that `make` built. It takes about 50 minutes on four cores and is neither part
of `make` nor of CI (doc/qmixer_sizing.rst, section 1.11). `make explore`
sizes the mixer core over a grid of the transconductor's gm/ID and L at the
design file's core current, three points at a time, and writes
doc/explore/qmixer_sky130.csv and doc/explore/qmixer_sky130.png. It is a study
like the attribution and is kept out of `make` and CI. `make area-trials`
draws the trial size sets of the area estimate's case file in build/trials and
sets each outline beside the estimate (layout document, section 2.3).
`make generator-mc` draws 64 mismatch samples of the bias generator alone at
tt, ss_cold and ff_hot and sets the spread of its reference voltage beside the
solver's predicted sigma, in doc/generator_mc/qmixer_sky130.csv, and
studies/qmixer_sky130_startup_mc.toml runs the startup bench over mismatch
samples with `signoff sim` (doc/qmixer_sizing.rst, section 1.14). Both are
studies, kept out of `make` and CI. The console script `nickel-sizer` is
build/venv/bin/nickel-sizer.

## 2. Sign-off

Sign-off is the machine's `signoff` command, which the project needs but
does not contain. `make signoff` runs `signoff run signoff/qmixer_sky130.toml`
on what was just built, with build/venv/bin first on PATH because the benches'
post scripts call python3. Only its last line SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, the one list
of unmet figures and unbuilt parts, which CI prints on every run.

## 3. Commands

The command line has one verb per step.

| Command | Writes |
| ------- | ------ |
| `nickel-sizer sweep --kit KIT` | build/tables/KIT/DEVICE/CORNER.npz for both devices and every corner |
| `nickel-sizer mismatch --kit KIT` | the generated mismatch section of kits/KIT.toml: Pelgrom coefficients of the MOS devices and the resistor, fitted to a Monte Carlo of unit pairs (`make mismatch` runs both kits) |
| `nickel-sizer lookup --kit KIT --device DEV --vgs V --vds V --vsb V --l L --temp T --corner C` | ID, gm, gds, gm/ID and the capacitances of one finger, on standard output |
| `nickel-sizer size designs/qmixer.toml --kit sky130` | build/sky130/qmixer/sizes.json, build/sky130/qmixer/qmixer_prediction.csv and views/sky130/qmixer.spice, after checking every device at each corner of the design file |
| `nickel-sizer netlist SIZES --kit sky130 -o FILE` | the sized netlist from a sizes.json |
| `nickel-sizer layout SIZES --kit sky130 -o FILE` | the sizes file that layout/magic/qmixer.tcl reads, with the kit file's placement rules |
| `nickel-sizer area SIZES --kit sky130` | the outline and drawn area that the layout script would give, and each group's share, on standard output (layout document, section 2) |
| `nickel-sizer extract MAGIC.spice --kit sky130 --schematic SCH -o OUT` | the finger-merged extraction that sign-off simulates |
| `nickel-sizer explore designs/qmixer.toml --kit sky130 [--gm-id ...] [--lengths ...] [--jobs N] [-o DIR]` | DIR/qmixer_sky130.csv and DIR/qmixer_sky130.png (DIR defaults to build/sky130/qmixer/explore, which also holds one folder a point): predicted gain, area estimate and each check's worst margin at every point, with refused and crashed points marked; a crashed point makes it exit non-zero |
| `nickel-sizer generator-mc [--sizes FILE] [--samples N] [--seed S] [--corners ...]` | doc/generator_mc/qmixer_sky130.csv: mean, sigma and range of v(nr) over UT ln K at each corner, with the solver's predicted sigma beside them |
| `nickel-sizer attribution` | build/attribution/attribution.md, the I/Q imbalance's mismatch variance split by device group, on the schematic and the extraction |

## 4. Layout of the repository

| Path | Contents |
| ---- | -------- |
| nickel_sizer/ | the Python package |
| kits/ | kit facts: models, device names, rules, operating-point vectors, the table grid and the fitted mismatch |
| designs/ | design files |
| benches/sky130/ | testbenches that signoff runs |
| layout/magic/ | the Magic layout and extraction scripts |
| views/sky130/ | the sized netlist and the solver's prediction, one row a corner |
| signoff/ | sign-off configuration, the locked limits and pending |
| doc/ | sizing notes, design review table, budget, layout and area estimate |
| tests/ | pytest; tests/cases/ holds inputs written here |
