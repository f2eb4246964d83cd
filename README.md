# Vitrik

Vitrik sizes a chopper-stabilised preamplifier and its chopper clock driver from a specification file and carries them to layout on SKY130. The preamplifier side runs from 3.3 V on the thick-oxide devices nfet_g5v0d10v5 and pfet_g5v0d10v5 with res_xhigh_po resistors. The clock side runs from 1.8 V on nfet_01v8 and pfet_01v8 logic, and level shifters drive the 3.3 V transmission gates. The first specification point is `specs/sensor_3v3.yaml`, a sensor front end with 34 dB of gain and at most 2 uVrms of chopped input-referred noise from 100 Hz to 1 kHz.

The clock driver and both modulators are built (`clkgen`, `levelshift`, `chopper_in` and `chopper_out`), and so are the device tables, the all-region fit and the noise extraction. The preamplifier `preamp`, a folded flipped voltage follower, is sized from them, drawn as an xschem schematic and laid out in 20,873 um2, within a target of 22,000 um2. The top cell `chopamp` places the five cells with the slot of the ripple filter and routes between them in 54,490 um2 (`doc/chopamp.md`). Every cell is signed off on the project's own R and C extraction. The preamplifier's extracted netlist is held by the `devices` bench, `noise_static` (`.noise` against the sizer, and the trnoise source of the chopped bench against `.noise`) and the `step` bench, which also reads the static gain. The chopped benches run on the whole extracted block: `clock` (gap and duty error), `tone` (gain and distortion), `chop` (noise, supply current and NEF, with `.noise` of the block and a fitted trnoise source), `offset` (40 mismatch samples) and `rejection` (10 samples), each failing any run in which a node leaves the rails. `make characterise` runs the long form of `chop` and the spread of its CI form (`doc/characterisation.md`). The ripple stretch row misses until the ripple filter of later work is built, and it stands in `signoff/pending` with the views and studies not built yet.

## Set-up

The flow needs ngspice, Magic, netgen, xschem and KLayout on PATH, the SKY130 kit under `$PDK_ROOT/sky130A`, and the sign-off command `signoff` (see below). Python 3.11 with the packages below is enough for the rest.

Main job, from the specification to a sign-off run:

    python3 -m pip install numpy PyYAML Jinja2 klayout matplotlib pytest pytest-xdist && make all && signoff run signoff/chopamp.toml

Tests:

    python3 -m pip install numpy PyYAML Jinja2 klayout matplotlib pytest pytest-xdist && make size test

`bash .ci/run` does both from a clean clone, installs what is missing and prints the wall and CPU time of each step. Run as `taskset -c 0,1 bash .ci/run` on a clean clone at commit aa81035 with an empty HOME and the shared folder beside it, it took 32.5 min on two cores and ended SIGNOFF PASS, with no failed row:

| step | wall (s) | CPU (s) |
| --- | --- | --- |
| python packages | 1 | 1 |
| `make all` | 101 | 149 |
| `signoff run` | 1725 | 3420 |
| `make size test` (843 passed, 2 expected failures) | 126 | 131 |
| CI in all | 1953 | |

Inside `signoff run`, the spec benches took 1502 s and the three faults 222 s. The machine's speed varies from day to day: the same benches took 40.6 min in all at commit a629be1 and 52.2 min at commit df994cd, each bench run there 25 to 100 % slower, so the margin under 45 minutes depends on it. The chopped decks start from the block's own operating point at tt, solved by `make benches` after extraction, because from partial first guesses gmin stepping now and then threw a resistor body of RL out of range, an error that voids the run (the CI run on record for commit 9f72b57 lost two offset samples (the first at tt sample 16) and the `weak_shifter_pulldown` copy's clock run at fs_cold to it; `doc/chopamp.md`, Soundness of the runs). `doc/chopamp.md` (Cost) gives each bench's core-minutes against the plan's cost table. A stretch row gates nothing, so the missed ripple row leaves the verdict at PASS while it stands in `signoff/pending` with the views and studies not built yet.

## Sign-off

The project signs off with `signoff`, a tool that the project needs and does not contain: `signoff run signoff/chopamp.toml` runs DRC, LVS, extraction and the LEF check of every cell, every bench of the specification on the extracted netlists at the nine corners, and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row, cell, view and fault of the plan that is not met or not built yet.

`signoff/chopamp.limits.toml` is a locked copy of the specification's limits and is never edited here.

## Flow

| target | what it does | output under `build/` |
| --- | --- | --- |
| `make tables` | DC tables of the four device types at every length and corner, one model load per corner | `tables/CORNER.npz` |
| `make models` | all-region fit of gm/ID, the kit's thermal factor and flicker coefficients from `.noise` | `models/CORNER.json`, `noise/CORNER.json`, reports, `plots/` |
| `make size` | sizes the level shifter, the switches and the non-overlap delay from per-corner ngspice runs, then the preamplifier from the tables, the fit and the noise extraction, with its outline estimated from the layout's pitches and held to the area target | `sized/POINT.json` |
| `make cells` | describes the cells from the sizes, for the schematics and for the layout | `cells/POINT.json`, `cells/POINT.layout.json` |
| `make netlists` | xschem schematics and symbols from jinja2 templates, netlisted in batch with the kit's xschemrc; the top's schematic holds the other cells as symbols | `xschem/*.sch`, `xschem/*.sym`, `netlist/*.spice` |
| `make benches` | the benches of the point, after extraction, with the block's operating point at tt that the chopped benches start from | `benches/*.spice`, `benches/start.json` |
| `make devices` | every transistor, resistor and MIM variant of the drawn cells by Magic's generators from a Tcl script | `gds/devices/*.gds` |
| `make layout` | each drawn cell placed and wired with klayout.db, and the top placed from the built cells and routed, then every built layout checked against rule capm.10 (`vitrik/layout/capm.py`), which neither the kit's deck nor Magic checks | `gds/CELL.gds` |
| `make views` | LEF abstracts of the drawn cells | `lef/CELL.lef` |
| `make extract` | R and C extraction of every cell by Magic, with `extresist` on every net but the supplies, reduced by the star-mesh transform where that adds no resistor; the netlists that signoff holds and simulates (`doc/preamp.md`, Extraction) | `rc/CELL.spice` |
| `make test` | the project's own tests, one worker a core | |
| `make characterise` | outside CI, about three core-hours: the chopped noise bench's CI form at every corner, its long form of 80 ms at tt and at the corner of the largest figure, and ten repeats of the CI form at each, with the report | `characterise/`, `doc/characterisation.md` |

Every ngspice run has a run folder of its own and one thread (`OMP_NUM_THREADS=1`, and `set num_threads=1` in its `.spiceinit`, because this ngspice starts a second thread for bsim4 otherwise).

## Documents

| document | contents |
| --- | --- |
| `doc/chopamp.md` | the top cell, its ports, floorplan, routing, area and checks, the benches on the block, its signed-off figures and their cost |
| `doc/characterisation.md` | the long form and spread of the chopped noise bench, written by `make characterise` |
| `doc/clock_driver.md` | the clock driver and modulators, their sizes and signed-off figures |
| `doc/preamp.md` | the preamplifier, its bias and common-mode feedback, the sizer, its sizes and predictions, its layout and extraction, its extracted, chopped, step and transient-noise figures, and its fault |
| `doc/device_models.md` | device tables, the all-region fit, thermal and flicker noise, and their misses |
| `doc/design_review.rst` | the findings of the reviews of the plan, with fix and cover |
