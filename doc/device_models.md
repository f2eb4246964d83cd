# Device models

Vitrik sizes from its own knowledge of the kit's devices: DC tables of every device type and length at the nine corners of the specification, an all-region (EKV) fit of gm/ID to those tables, the kit's thermal noise factor, and flicker coefficients from `.noise` of single transistors. The fit follows *Information Power Efficiency Tradeoffs in Mixed Signal CMOS Circuits*, section 4.1: gm = kappa*ID/UT*G(IC) with G = 2/(1 + sqrt(1 + 4*IC)) and IC = ID/(IS*W/L), and the model's thermal factor is gamma = (1/2 + 2/3*IC)/(1 + IC).

## Tables

`make tables` writes one ngspice deck per corner, nine in parallel, each with a single `.lib` of the kit's combined library and one ngspice process, so the models load once per corner (`grep -c '^Circuit:' build/tables/runs/*/run.log` gives 1 for each). Every device type and length stands side by side and one gate source is swept from 0 to 3.3 V in 20 mV steps, while `alter` steps VSB (0, 0.25, 0.5, 1, 1.65, 2.4 V) and VDS (0.05 to 3.3 V, ten values) in the same run. Thin devices take their gate, drain and body through sources scaled to 1.8 V. The tables hold id, gm, gds, gmbs, cgg, vth and vdsat per point in `build/tables/CORNER.npz`. The preamplifier's cascode sits with its source near 1.7 V, hence the body voltage of 2.4 V, and its headroom is judged against the kit's own VDSAT.

| device | W (um) | L (um) |
| --- | --- | --- |
| nfet_g5v0d10v5, pfet_g5v0d10v5 | 6 | 0.5, 0.8, 1, 2, 4, 8, 12, 20 |
| nfet_01v8, pfet_01v8 | 2 | 0.15, 0.25, 0.5, 1, 2 |

The kit's model bins of all four types reach L = 20.2 um, so no length of the tables is extrapolated. The fit report prints the kit's length range beside each device.

## All-region fit

`make models` fits kappa, IS and VT0 for each device type, length and corner on gm/ID against ID at VSB = 0 and VDS of half the device's supply (1.65 V thick, 0.9 V thin). IS and kappa minimise the largest log error over the table points from IC 0.01 to 10, and VT0 is the gate voltage at IC = 0.75. The report `build/models/fit_report.txt` prints every point of that range where the fitted gm/ID is more than 10 % from the table, and the worst error of each device, length and corner. IS is taken at the widths above, and a device in another width bin differs from it. Only the `devices` bench measures that difference.

The ranges below run over the lengths of each device. The flicker coefficient K is that of the gate-referred density K/(Cox*W*L*f^EF), over the lengths and the six current densities of the extraction. EF is 0.89 for nfet_g5v0d10v5, 0.88 for pfet_g5v0d10v5, 0.84 for nfet_01v8 and 1.00 for pfet_01v8 at every corner.

| device | corner | kappa | IS (nA per square) | worst gm/ID error (%) | at L (um), IC | flicker K (1e-24 V2F/m2) |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_g5v0d10v5 | tt | 0.499 to 0.529 | 734 to 1020 | 13.00 | 0.5, 0.0102 | 0.89 to 4.09 |
| nfet_g5v0d10v5 | ss_cold | 0.494 to 0.527 | 660 to 892 | 12.80 | 0.5, 0.0106 | 0.70 to 3.37 |
| nfet_g5v0d10v5 | ss_hot | 0.513 to 0.551 | 637 to 1042 | 13.40 | 0.5, 9.93 | 1.18 to 4.66 |
| nfet_g5v0d10v5 | ff_cold | 0.494 to 0.532 | 669 to 947 | 13.33 | 0.5, 9.59 | 0.69 to 3.74 |
| nfet_g5v0d10v5 | ff_hot | 0.513 to 0.551 | 651 to 1152 | 13.16 | 0.5, 0.0126 | 1.16 to 5.03 |
| nfet_g5v0d10v5 | sf_cold | 0.496 to 0.529 | 680 to 929 | 12.92 | 0.5, 9.24 | 0.70 to 3.53 |
| nfet_g5v0d10v5 | sf_hot | 0.513 to 0.552 | 647 to 1126 | 13.10 | 0.5, 0.0123 | 1.17 to 4.81 |
| nfet_g5v0d10v5 | fs_cold | 0.493 to 0.527 | 670 to 934 | 12.67 | 0.5, 8.84 | 0.70 to 3.56 |
| nfet_g5v0d10v5 | fs_hot | 0.514 to 0.551 | 641 to 1071 | 13.37 | 0.5, 0.0117 | 1.17 to 4.86 |
| pfet_g5v0d10v5 | tt | 0.549 to 0.576 | 215 to 329 | 8.67 | 1, 9.51 | 0.10 to 0.60 |
| pfet_g5v0d10v5 | ss_cold | 0.507 to 0.559 | 184 to 268 | 6.99 | 1, 0.0346 | 0.08 to 0.47 |
| pfet_g5v0d10v5 | ss_hot | 0.567 to 0.612 | 235 to 380 | 10.23 | 0.8, 0.0428 | 0.13 to 0.83 |
| pfet_g5v0d10v5 | ff_cold | 0.507 to 0.557 | 191 to 311 | 7.09 | 0.8, 0.0831 | 0.08 to 0.46 |
| pfet_g5v0d10v5 | ff_hot | 0.567 to 0.612 | 248 to 415 | 10.23 | 0.8, 9.7 | 0.13 to 0.81 |
| pfet_g5v0d10v5 | sf_cold | 0.508 to 0.558 | 183 to 282 | 6.83 | 1, 0.0316 | 0.08 to 0.47 |
| pfet_g5v0d10v5 | sf_hot | 0.567 to 0.611 | 237 to 387 | 10.39 | 1, 0.0189 | 0.13 to 0.83 |
| pfet_g5v0d10v5 | fs_cold | 0.515 to 0.557 | 192 to 298 | 6.72 | 1, 8.8 | 0.08 to 0.46 |
| pfet_g5v0d10v5 | fs_hot | 0.567 to 0.611 | 249 to 402 | 10.44 | 0.8, 0.0417 | 0.13 to 0.81 |
| nfet_01v8 | tt | 0.641 to 0.676 | 894 to 1027 | 7.44 | 0.25, 9.71 | 0.90 to 3.51 |
| nfet_01v8 | ss_cold | 0.580 to 0.631 | 720 to 1128 | 5.91 | 0.15, 0.294 | 0.75 to 3.23 |
| nfet_01v8 | ss_hot | 0.689 to 0.721 | 911 to 1073 | 10.18 | 0.25, 0.0367 | 1.10 to 3.79 |
| nfet_01v8 | ff_cold | 0.587 to 0.631 | 869 to 1151 | 5.85 | 0.25, 0.0954 | 0.81 to 3.06 |
| nfet_01v8 | ff_hot | 0.639 to 0.720 | 1104 to 1331 | 10.07 | 0.25, 0.0407 | 1.12 to 3.56 |
| nfet_01v8 | sf_cold | 0.584 to 0.631 | 825 to 1135 | 5.91 | 0.25, 9.98 | 0.77 to 3.13 |
| nfet_01v8 | sf_hot | 0.664 to 0.721 | 1060 to 1140 | 10.01 | 0.25, 9.55 | 1.14 to 3.65 |
| nfet_01v8 | fs_cold | 0.583 to 0.634 | 811 to 1141 | 6.07 | 0.25, 9.79 | 0.76 to 3.16 |
| nfet_01v8 | fs_hot | 0.666 to 0.722 | 1044 to 1123 | 10.24 | 0.25, 0.034 | 1.14 to 3.69 |
| pfet_01v8 | tt | 0.410 to 0.496 | 526 to 563 | 10.94 | 0.15, 0.0111 | 0.36 to 2.94 |
| pfet_01v8 | ss_cold | 0.416 to 0.470 | 405 to 494 | 11.17 | 0.15, 9.49 | 0.32 to 2.58 |
| pfet_01v8 | ss_hot | 0.445 to 0.565 | 498 to 580 | 8.68 | 0.15, 9.88 | 0.39 to 3.25 |
| pfet_01v8 | ff_cold | 0.398 to 0.470 | 427 to 525 | 11.85 | 0.15, 0.0107 | 0.26 to 2.51 |
| pfet_01v8 | ff_hot | 0.418 to 0.566 | 530 to 659 | 8.60 | 0.15, 0.0131 | 0.32 to 3.10 |
| pfet_01v8 | sf_cold | 0.410 to 0.470 | 429 to 506 | 12.54 | 0.15, 0.0106 | 0.36 to 2.54 |
| pfet_01v8 | sf_hot | 0.436 to 0.566 | 509 to 611 | 9.42 | 0.15, 9.83 | 0.41 to 3.20 |
| pfet_01v8 | fs_cold | 0.407 to 0.468 | 417 to 516 | 10.39 | 0.15, 0.0117 | 0.30 to 2.55 |
| pfet_01v8 | fs_hot | 0.428 to 0.560 | 534 to 616 | 7.58 | 0.15, 9.92 | 0.35 to 3.14 |

The thick NMOS has kappa near 0.5 because its gm/ID in weak inversion flattens near 18 /V at tt in the kit's model (`build/plots/gmid_nfet_g5v0d10v5.png`).

## Misses beyond 10 %

299 table points lie more than 10 % from the fit. They sit at both ends of the IC range and concentrate on short devices (nfet_g5v0d10v5 at L = 0.5 to 1 um, pfet_01v8 at L = 0.15 um). nfet_g5v0d10v5 from L = 4 um up, pfet_g5v0d10v5 from L = 2 um up, and nfet_01v8 and pfet_01v8 at L = 0.5 um and above have none. Every point is listed in the report. Grouped by device, length and corner:

| device | L (um) | corner | misses | error range (%) |
| --- | --- | --- | --- | --- |
| nfet_g5v0d10v5 | 0.5 | tt | 10 | -11.5 to +13.0 |
| nfet_g5v0d10v5 | 0.5 | ss_cold | 8 | -11.3 to +12.8 |
| nfet_g5v0d10v5 | 0.5 | ss_hot | 14 | -11.8 to +13.4 |
| nfet_g5v0d10v5 | 0.5 | ff_cold | 9 | -11.8 to +13.3 |
| nfet_g5v0d10v5 | 0.5 | ff_hot | 14 | -11.6 to +13.2 |
| nfet_g5v0d10v5 | 0.5 | sf_cold | 8 | -11.4 to +12.9 |
| nfet_g5v0d10v5 | 0.5 | sf_hot | 13 | -11.6 to +13.1 |
| nfet_g5v0d10v5 | 0.5 | fs_cold | 8 | -11.2 to +12.7 |
| nfet_g5v0d10v5 | 0.5 | fs_hot | 13 | -11.8 to +13.4 |
| nfet_g5v0d10v5 | 0.8 | tt | 8 | -10.9 to +12.2 |
| nfet_g5v0d10v5 | 0.8 | ss_cold | 5 | -10.8 to +12.1 |
| nfet_g5v0d10v5 | 0.8 | ss_hot | 10 | -11.0 to +12.4 |
| nfet_g5v0d10v5 | 0.8 | ff_cold | 6 | -10.8 to +12.1 |
| nfet_g5v0d10v5 | 0.8 | ff_hot | 9 | -11.2 to +12.7 |
| nfet_g5v0d10v5 | 0.8 | sf_cold | 5 | -10.9 to +12.2 |
| nfet_g5v0d10v5 | 0.8 | sf_hot | 10 | -11.0 to +12.3 |
| nfet_g5v0d10v5 | 0.8 | fs_cold | 6 | -10.7 to +11.9 |
| nfet_g5v0d10v5 | 0.8 | fs_hot | 10 | -11.2 to +12.6 |
| nfet_g5v0d10v5 | 1 | tt | 2 | +11.1 to +11.1 |
| nfet_g5v0d10v5 | 1 | ss_cold | 3 | -10.0 to +11.1 |
| nfet_g5v0d10v5 | 1 | ss_hot | 5 | -10.2 to +11.4 |
| nfet_g5v0d10v5 | 1 | ff_cold | 4 | -10.2 to +11.4 |
| nfet_g5v0d10v5 | 1 | ff_hot | 7 | -10.3 to +11.4 |
| nfet_g5v0d10v5 | 1 | sf_cold | 2 | +10.9 to +11.1 |
| nfet_g5v0d10v5 | 1 | sf_hot | 6 | -10.2 to +11.4 |
| nfet_g5v0d10v5 | 1 | fs_cold | 3 | -10.1 to +11.2 |
| nfet_g5v0d10v5 | 1 | fs_hot | 6 | -10.2 to +11.4 |
| nfet_g5v0d10v5 | 2 | ss_cold | 2 | +10.1 to +10.1 |
| nfet_g5v0d10v5 | 2 | ss_hot | 2 | +10.3 to +10.3 |
| nfet_g5v0d10v5 | 2 | ff_hot | 2 | +10.1 to +10.1 |
| nfet_g5v0d10v5 | 2 | sf_hot | 1 | +10.2 to +10.2 |
| nfet_g5v0d10v5 | 2 | fs_hot | 2 | +10.1 to +10.1 |
| pfet_g5v0d10v5 | 0.5 | fs_hot | 2 | +10.0 to +10.0 |
| pfet_g5v0d10v5 | 0.8 | ss_hot | 3 | +10.0 to +10.2 |
| pfet_g5v0d10v5 | 0.8 | ff_hot | 4 | +10.1 to +10.2 |
| pfet_g5v0d10v5 | 0.8 | sf_hot | 4 | +10.1 to +10.2 |
| pfet_g5v0d10v5 | 0.8 | fs_hot | 3 | +10.3 to +10.4 |
| pfet_g5v0d10v5 | 1 | ss_hot | 3 | +10.0 to +10.1 |
| pfet_g5v0d10v5 | 1 | ff_hot | 4 | +10.0 to +10.2 |
| pfet_g5v0d10v5 | 1 | sf_hot | 4 | +10.0 to +10.4 |
| pfet_g5v0d10v5 | 1 | fs_hot | 5 | +10.1 to +10.4 |
| nfet_01v8 | 0.25 | ss_hot | 5 | +10.1 to +10.2 |
| nfet_01v8 | 0.25 | ff_hot | 2 | +10.1 to +10.1 |
| nfet_01v8 | 0.25 | sf_hot | 2 | +10.0 to +10.0 |
| nfet_01v8 | 0.25 | fs_hot | 4 | +10.1 to +10.2 |
| pfet_01v8 | 0.15 | tt | 3 | +10.2 to +10.9 |
| pfet_01v8 | 0.15 | ss_cold | 6 | -10.0 to +11.2 |
| pfet_01v8 | 0.15 | ff_cold | 10 | -10.6 to +11.8 |
| pfet_01v8 | 0.15 | sf_cold | 14 | -11.1 to +12.5 |
| pfet_01v8 | 0.15 | fs_cold | 2 | +10.4 to +10.4 |
| pfet_01v8 | 0.25 | ss_cold | 2 | +10.1 to +10.1 |
| pfet_01v8 | 0.25 | ff_cold | 2 | +10.3 to +10.3 |
| pfet_01v8 | 0.25 | sf_cold | 2 | +10.4 to +10.4 |

## Noise

`python3 -m vitrik.flicker`, run by `make models`, biases every device type at four thick lengths (0.5, 2, 8, 20 um) or three thin ones (0.15, 0.5, 2 um) at six current densities from 10 nA to 10 uA per square, in saturation, and runs `.noise` from 1 Hz to 10 MHz. One deck per corner holds every device, and the devices take turns as the output of `.noise` in the same session. The white part of the drain-current density gives the kit's thermal factor gamma_kit = S/(4kT*gm), and the flicker part gives K and EF. Above 10 MHz the white part of long devices at low current rises, so the sweep stops there. The results are in `build/noise/CORNER.json` and `build/noise/noise_report.txt`.

The kit's thermal factor differs from gamma(IC) as the design review found. At tt and L = 8 um:

| device | current density (A per square) | IC | gamma_kit | gamma(IC) |
| --- | --- | --- | --- | --- |
| pfet_g5v0d10v5 | 1e-8 | 0.045 | 0.32 | 0.51 |
| | 1e-7 | 0.45 | 0.46 | 0.55 |
| | 1e-6 | 4.5 | 0.60 | 0.64 |
| nfet_g5v0d10v5 | 1e-7 | 0.13 | 1.04 | 0.52 |
| | 1e-6 | 1.3 | 1.49 | 0.59 |
| | 1e-5 (0.45 V overdrive) | 12.9 | 1.44 | 0.66 |

The noise prediction of the preamplifier will therefore use gamma_kit, and print gamma(IC) beside it.

Each kind of extracted figure is held to a hand calculation in `tests/test_flicker.py`. The flicker density of nfet_g5v0d10v5 at L = 2 um, tt, 10 nA per square and 100 Hz, computed by hand from the card's BSIM4 parameters (fnoimod = 1), must lie within 20 % of the extraction. The thermal factor of nfet_g5v0d10v5 at L = 20 um and 0.45 V overdrive, computed by hand with the card's tnoimod = 1, must lie within 3 %.

## Resistor noise

ngspice takes the body of res_xhigh_po as a behavioural resistor without thermal noise, so only its heads are noisy. `tests/test_noise.py` runs a res_xhigh_po of W = 0.35 um and about 100 kOhm in `.noise` and shows the kit's density far below 4kT*R. The noise-only element of `vitrik.noise` restores it within 0.5 dB. The element is a resistor R shorted by a zero-volt source whose current a unity current-controlled source copies between the two nodes, so it adds 4kT/R of current noise and no DC or signal current. It belongs in benches only.

The same behavioural body drops the temperature coefficients of the resistor, so a kit resistor keeps its 27 C value at 125 C (about 100 kOhm where the card gives 78 kOhm at sf_hot). `test_kit_resistor_follows_its_card_when_hot` holds that case as an expected failure, and benches must size 4kT/R from the simulated resistance.

## The devices bench

The `devices` bench of the specification runs `.op` of the extracted netlist of a cell in a fixture at each corner and holds the gm/ID of every device biased in saturation (VDS at least 50 mV above VDSAT, the gate at least 0.1 V from the source and less than 0.2 V below the threshold, IC from 0.01 to 10) against the fit at its own current, width and length. It runs on the extracted `preamp` in `benches/fixtures/preamp.spice`, and the worst device is within the row's 10 % at every corner (*Preamplifier*, Extracted figures).

## Hazards

| hazard | handling |
| --- | --- |
| this ngspice starts a second OpenMP thread for bsim4 whatever OMP_NUM_THREADS says, and two runs sharing two cores then slow down many times | every run folder of `vitrik.ngspice` gets a `.spiceinit` with `set num_threads=1`, the table decks set it with `pre_set`, and the sign-off configuration passes it in `[spice] init` |
| the process sections of the kit's combined library include nominal resistors and capacitors | `vitrik.ngspice.corner_header` writes out the process section and puts the res and cap corner of the specification in place of the nominal files, so every own run takes its corner's passives |
| the kit's models take w of a fingered MOSFET as the width of all nf fingers together | the `devices` bench reads w as the total width since commit 5e55c5f; before it multiplied w by nf, and a run with M5 of 50/4 drawn in two fingers read M5 at half its current density and 17.8 % off the fit at sf_cold |
| the fault copy with RS halved left the supply rails at a clock edge at sf_hot in the chopped `tone` run (the midpoint of RL at -465 V, deterministic for that netlist, and gone in hand runs with a time step of 0.5 us or with Gear integration), which is a false Newton solution, not the circuit | the `tone` bench reads the in-phase gain, so such a run fails the gain row rather than voiding it; the sound design's nine runs stay within the supply after start-up |

## Runs

Every figure on this page comes from `taskset -c 0,1 bash .ci/run` on a clean clone at commit a9dfbed with an empty HOME, which took 5 min 22 s on two cores and ended with SIGNOFF OPEN and 305 tests passed with 1 expected failure. `make all` took 106 s wall and 179 s CPU, of which the ngspice runs of `make tables` took 45 s of CPU and those of the noise extraction 76 s.
