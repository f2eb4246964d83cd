# Preamplifier

`preamp` is a PMOS folded flipped-voltage-follower transconductor with source degeneration, after the source-degenerated flipped voltage follower of *Fully-Integrated Low-Noise CMOS Chopper Amplifiers for Portable Sensor Systems*, section 2.3.1, with the drain of the input device folded through a cascode. It runs from 3.3 V on nfet_g5v0d10v5 and pfet_g5v0d10v5 with res_xhigh_po resistors and MIM capacitors, and it is sized by `make size` from `specs/sensor_3v3.yaml`. The cell has no layout yet and is held at schematic level.

Each half has an input device M1 in its own n-well tied to its source X. Its drain Y carries the sink MB, which draws Ib + If. The cascode MK takes If from Y up to Z, where the source MP delivers If from `vdd`. Z drives the gate of the shunt device M5 from `vdd` to X, which carries Ib and the signal current that RS passes between the two X nodes. M7 shares the gate of M5 at M = 0.5 of its width and delivers M times the signal current into the output, where the sinks MC take it back. RL lies between the outputs in two halves, and its midpoint `cm` senses the output common mode. The gain is

    A = Meff * (RL || 2*rout) / (RS + 2*Rx),   Rx = 1/(gm5 * gm1 * Zz)

with Meff = gm7/gm5 at the drain voltages of M5 and M7, and Zz the resistance at Z. RS and RL are built from one res_xhigh_po unit of W = 1.41 um, two units in parallel for RS and 25 in series for each half of RL, so M*RL/RS is a count of units (50, or 33.98 dB). A MIM capacitor from each Z to `vdd` compensates the follower loop.

## Ports

| port | direction | function |
| --- | --- | --- |
| `vdd`, `vss` | supply | 3.3 V and ground; `vss` also ties every NMOS body and resistor body |
| `inp`, `inn` | input | gates of the input devices, common mode 1.65 V |
| `outp`, `outn` | output | differential output current into RL and the 2 pF loads, common mode 1.65 V |
| `ibias` | input | 1 uA reference current fed from `vdd` |

The benches reach the inner nets `xp`, `xn` (X), `yp`, `yn` (Y), `zp`, `zn` (Z), `cm`, `vref`, `vbc`, `vbp` and `cmfb` by name.

## Bias and common mode

Every NMOS current source is built from one sink unit (3/20 um) and every PMOS source from one source unit (3/20 um), so mirror ratios are counts of equal devices. `ibias` flows into a diode-connected stack of five sink units. A single unit on that gate line (MB) then carries about five times `ibias`, and a stack of five units (MLEG) carries `ibias` into two diode-connected source units (MDIODE), which set the gate line of MP at 0.5 uA a unit.

`vbc` comes from a replica of MK (MKREP, same size) on a stack of ten sink units (MBREP) gated from the MB line. The stack carries If at the MB density and sets the replica's current. The two source units above it could give twice that, so they sit in triode and lift `vbc` to about 3.2 V, and Y = `vbc` - VGS(MK) then equals the drain voltage of the gated replica stack, about 1.6 V. That keeps MB (about 0.8 V of VDSAT) and M1 saturated at every corner, and it tracks the threshold of the NMOS cascode. A diode-connected MB replica would ask for more than `vdd` at this overdrive (design review, S1).

Each output sink is a stack of three sink units from the MB line (about 1.7 uA) and three steered units of 3/4 um whose gates the common-mode feedback drives (about 0.8 uA). The feedback is a PMOS pair (20/2 um) on a tail of two source units (1 uA). The pair compares `cm` with `vref`, and the side of `vref` feeds two diode-connected units that mirror into the steered units, so a high output common mode raises the sink current. Only the steered part of each sink is in the loop, so its gates form a small node: the crossover on the 2 pF loads lies at 436 to 620 kHz and the pole at the steered gates at 5.1 to 8.1 MHz, at most a tenth of it at every corner (the sizer's figures). `vref` is the midpoint of two diode-connected PMOS devices of 0.42/20 um in wells tied to their sources, which draws 0.1 to 0.2 uA and sits at half the supply whatever the process.

## Sizing

`python3 -m vitrik size` (run by `make size`) sizes the preamplifier after the clock driver. It reads the device tables (`make tables`, which now also hold VDSAT and a body voltage of 2.4 V for the cascode), the all-region fit and the noise extraction (`make models`). At each of the nine corners it solves the operating point from the tables alone: the gate line of the reference stack, the replica's current and `vbc`, then X, Y and Z by iteration, the drain voltages of M5 and M7 and the stacks of the output sinks. From that point it predicts:

- the gain with Meff at the real drain voltages and Rx;
- the input-referred density of the plan, vn^2 = 2*Sv1 + 4kT*RS + 2*(RS/2)^2*(S5 + S7/M^2 + SC/M^2) + 2*(RS/2 + 1/gm1)^2*(SB + SP), with the thermal noise of RL referred to the input added; each drain-current density is 4kT*gamma_kit*gm plus K*gm^2/(Cox*W*L*f^EF), with gamma_kit and K interpolated from the extraction at the device's own length and current density;
- the chopped density, the white floor plus the flicker folded over the odd harmonics of the chopper frequency with weights 8/(pi*k)^2 (k up to 99), and its rms over 100 Hz to 1 kHz;
- NEF with the whole block's current, the clock driver's 1.3 uA included, and kT and UT at the corner;
- VDS - VDSAT of M1, MB, MK, MP, M5, M7 and both parts of MC;
- the compensation at Z, sized on the common-mode follower loop so that its crossover gm5/CZ lies at a quarter of the pole gm1/CX at X, with CX the gate capacitance of M1 and 400 fF of n-well and wiring, less the gate capacitance of M5 and M7 at Z;
- the 0.1 % settling of a differential step, the loop at Z (X loaded by RS/2) behind the output pole of RL/2 and the load.

The chopper frequency is taken from the specification and never searched. The search starts from the plan's starting point, runs through every combination of the reference stack (Ib + If), RS, the input device and the common-mode tail, and then varies the sink and source units, the input device, M5, M and RS one at a time until no change helps. It keeps the smallest worst-corner current among the points that meet every target at its worst corner, picked by `vitrik.corners.worst`. Where no point meets them, `make size` names the failed targets and records the best point it found.

| target (specification file) | value | held at the worst corner of |
| --- | --- | --- |
| gain within the window of 34 dB | 0.3 dB | largest error |
| VDS - VDSAT of every signal-path device | at least 100 mV | smallest margin |
| chopped noise, 100 Hz to 1 kHz | at most 1.29 uVrms | largest |
| NEF | at most 4.0 | largest |
| supply current of the block with the clock driver | at most 25 uA | largest |
| settling to 0.1 % of a differential step | at most 4 us | largest |
| common-mode feedback crossover over its gate pole | at most 0.5 | largest |
| steered current off the pair's balance | at most a quarter of the tail | largest |

## Sizes

From `build/sized/sensor_3v3.json` of the run named under Runs.

| device | role | type | W/L (um) | current at tt |
| --- | --- | --- | --- | --- |
| M1P, M1N | input, own n-well tied to X | pfet_g5v0d10v5 | 400/1 | 4.92 uA |
| MBP, MBN | sink at Y, one sink unit | nfet_g5v0d10v5 | 3/20 | 5.42 uA |
| MKP, MKN | cascode from Y to Z | nfet_g5v0d10v5 | 3/20 | 0.50 uA |
| MPP, MPN | source at Z, one source unit | pfet_g5v0d10v5 | 3/20 | 0.50 uA |
| M5P, M5N | shunt from `vdd` to X | pfet_g5v0d10v5 | 50/4 | 4.92 uA |
| M7P, M7N | output, M = 0.5 | pfet_g5v0d10v5 | 25/4 | 2.54 uA |
| MCFP, MCFN | output sink, stack of three sink units | nfet_g5v0d10v5 | 3/20 each | 1.70 uA |
| MCSP, MCSN | steered output sink, three units | nfet_g5v0d10v5 | 3/4 each | 0.84 uA |
| MREF | reference, diode-connected stack of five | nfet_g5v0d10v5 | 3/20 each | 1 uA |
| MLEG, MDIODE | PMOS gate line: stack of five into two diode units | nfet/pfet_g5v0d10v5 | 3/20 each | 1 uA |
| MRSRC, MKREP, MBREP | `vbc` replica: two source units, MK replica, stack of ten | | 3/20 each | 0.49 uA |
| MTAIL, MSENSE, MREFIN | feedback tail (two units) and pair | pfet_g5v0d10v5 | 3/20, 20/2 | 0.99 uA |
| MDUMP, MLOAD | pair loads, two diode units each | nfet_g5v0d10v5 | 3/4 each | |
| MDIV1, MDIV2 | common-mode reference divider | pfet_g5v0d10v5 | 0.42/20 | 0.14 uA |
| RS1, RS2 | degeneration, two units in parallel | res_xhigh_po_1p41 | 1.41/4.897 | 3.63 kOhm |
| RLP, RLN | load, 25 units in series each | res_xhigh_po_1p41 | 1.41/4.897 | 2 x 181 kOhm |
| CZP, CZN | compensation from Z to `vdd` | cap_mim_m3_1 | 31.47/31.47 | 2.0 pF |

## Predicted figures

The sizer's predictions per corner, the worst corner of each target in bold.

| corner | gain (dB) | chopped noise (uVrms) | NEF | current with the clock driver (uA) | least VDS - VDSAT (mV) | settling (us) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 34.03 | 0.577 | 3.37 | 20.69 | 269 (MK) | 3.01 |
| ss_cold | 34.06 | 0.513 | **3.88** | 20.85 | 209 (MK) | 3.11 |
| ss_hot | 33.98 | **0.726** | 3.18 | 20.50 | 287 (MK) | 3.78 |
| ff_cold | 34.07 | 0.471 | 3.55 | 20.81 | 262 (MK) | 2.51 |
| ff_hot | 33.99 | 0.694 | 3.04 | 20.50 | 339 (MK) | **3.78** |
| sf_cold | **34.08** | 0.492 | 3.72 | **20.87** | **118 (MK)** | 2.79 |
| sf_hot | 34.00 | 0.710 | 3.11 | 20.51 | 195 (MK) | 3.74 |
| fs_cold | 34.05 | 0.490 | 3.69 | 20.79 | 353 (MK) | 2.78 |
| fs_hot | 33.97 | 0.709 | 3.11 | 20.49 | 430 (MK) | 3.73 |

Shares of the chopped density (%), the operating point and the effective mirror ratio:

| corner | X (V) | Y (V) | Z (V) | `vbc` (V) | Meff/M | Rx (Ohm) | input pair | RS | MB | MP | M5 | M7 | MC | RL |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.563 | 1.640 | 2.153 | 3.183 | 1.020 | 2 | 38 | 16 | 36 | 2 | 1 | 2 | 4 | 1 |
| ss_cold | 2.752 | 1.611 | 2.015 | 3.202 | 1.027 | 2 | 31 | 18 | 35 | 1 | 2 | 4 | 8 | 1 |
| ss_hot | 2.399 | 1.646 | 2.250 | 3.157 | 1.015 | 3 | 41 | 16 | 34 | 2 | 1 | 2 | 3 | 1 |
| ff_cold | 2.661 | 1.643 | 2.099 | 3.204 | 1.024 | 2 | 36 | 16 | 37 | 1 | 1 | 2 | 5 | 1 |
| ff_hot | 2.307 | 1.683 | 2.335 | 3.160 | 1.013 | 3 | 45 | 13 | 36 | 2 | 1 | 1 | 2 | 1 |
| sf_cold | 2.795 | 1.659 | 1.974 | 3.202 | 1.028 | 3 | 33 | 17 | 36 | 1 | 1 | 3 | 7 | 1 |
| sf_hot | 2.442 | 1.700 | 2.209 | 3.157 | 1.016 | 4 | 43 | 14 | 35 | 2 | 1 | 2 | 2 | 1 |
| fs_cold | 2.617 | 1.596 | 2.140 | 3.204 | 1.023 | 1 | 33 | 18 | 36 | 1 | 2 | 3 | 7 | 1 |
| fs_hot | 2.264 | 1.631 | 2.376 | 3.160 | 1.012 | 3 | 43 | 14 | 35 | 2 | 1 | 2 | 2 | 1 |

The least margin is that of MK at the cold corners, where Z sits lowest because M5 needs its largest gate voltage. MB and the input pair share most of the chopped noise, MB through 1/gm1 of about 10 kOhm.

## Schematic-level figures

`signoff run signoff/chopamp.toml` holds the schematic netlist of `preamp` (xschem, `build/netlist/preamp.spice`) at the nine corners with two command benches. `devices` runs `.op` in `benches/fixtures/preamp.spice` and holds gm/ID of every device biased in saturation with IC from 0.01 to 10 against the all-region fit at its own current and size (row `gmid_prediction`, at most 10 %). MB and the output stacks run above IC = 10 and the lower devices of each stack are in triode, so the row does not hold them. `noise_static` runs `.noise` with a 4kT/R element across every kit resistor, sized from a probe of its geometry at the corner, and compares the input-referred density with the sizer's prediction at 100 Hz, 1 kHz, 20 kHz and the white floor at 100 kHz (row `noise_prediction`, at most 2 dB). Both rows are met at every corner on the schematic. The densities are simulated / predicted in nV/rtHz, the worst corner of each row in bold.

| corner | gm/ID error, worst device (%) | density error, worst check (dB) | 100 Hz | 1 kHz | 20 kHz | white floor (100 kHz) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 7.59 (MREF1) | 0.51 | 104.3 / 110.6 | 40.8 / 42.8 | 19.5 / 19.6 | 17.5 / 17.4 |
| ss_cold | **8.96 (MREF1)** | **0.67** | 100.4 / 108.4 | 38.6 / 41.2 | 17.2 / 17.5 | 15.1 / 15.1 |
| ss_hot | 8.71 (M7P) | 0.57 | 115.9 / 123.9 | 46.5 / 49.0 | 24.4 / 24.6 | 22.5 / 22.4 |
| ff_cold | 7.94 (MREF1) | 0.54 | 94.6 / 100.7 | 36.3 / 38.3 | 16.0 / 16.1 | 14.0 / 13.8 |
| ff_hot | 8.42 (M7P) | 0.52 | 113.3 / 120.3 | 45.3 / 47.4 | 23.4 / 23.5 | 21.6 / 21.4 |
| sf_cold | 8.27 (MREF1) | 0.57 | 97.8 / 104.5 | 37.5 / 39.7 | 16.7 / 16.8 | 14.6 / 14.4 |
| sf_hot | 8.52 (M7P) | 0.52 | 115.1 / 122.2 | 46.0 / 48.2 | 24.0 / 24.1 | 22.1 / 21.9 |
| fs_cold | 8.62 (MREF1) | 0.57 | 97.1 / 103.7 | 37.3 / 39.4 | 16.6 / 16.7 | 14.6 / 14.4 |
| fs_hot | 8.60 (M7P) | 0.56 | 114.0 / 121.7 | 45.7 / 48.1 | 23.9 / 24.0 | 22.0 / 21.8 |

The prediction reads high at low frequency at every corner, by 0.4 to 0.7 dB at 100 Hz and 1 kHz, where flicker dominates. The largest gm/ID errors are the tops of the reference stacks (3 um wide, against the 6 um of the tables) and M7 in moderate inversion.

## Transient checks outside CI

The step rows of the plan (`overshoot`, `settle`) come with the `step` bench of the next issue. Before it, the sized schematic was run at the nine corners with plain transient decks outside CI (ideal sources, 2 pF loads, 400 fF added at each X for the n-well, a 10 ns step and 25 us of record), to check the compensation rule and the common-mode feedback:

| step | read at | overshoot | 0.1 % settling |
| --- | --- | --- | --- |
| 1 mV differential at the inputs | outputs | 0.0 % at every corner | 2.48 to 3.90 us (ss_hot) |
| 1 mV common mode at the inputs | mean of the X nodes | 5.7 to 8.1 % (ff_hot) | |
| 100 nA into both outputs | `cm` | 0.0 % at every corner | 1.56 to 2.03 us |

The output common mode sits at 1.648 to 1.664 V at the nine corners (`.op` of the same decks). A first sizing that took only the gate capacitance of M1 at X chose 1.5 pF at Z and oscillated in common mode at ff_hot and fs_hot with the 400 fF added, which is why the sizer keeps 400 fF at X until the layout gives the well's own figure.

## Runs

The sizes and predictions come from `make size` at commit 5681065, and the schematic-level figures from `signoff run signoff/chopamp.toml` at the same commit, which ended SIGNOFF OPEN with the rows above met on the schematic and every other row pending. The CI run of commit 32440ef made the same sized point and ended the same way. The transient checks were run by hand on the same sized point and are not part of CI. `tests/test_size_preamp.py` holds the noise expression against `.noise` of the plan's starting point at tt within 1 dB (0.56, 0.46, 0.09 and -0.04 dB at the four checks), and the folded sum and the chopper-frequency rule as described in *Design review*.

## Misses and limits

- The sizer's gm and VDSAT come from tables at W = 6 um; every device of the cell is drawn at 3 um or wider, where the kit's current per width is within 6 % of the table's, except the divider (0.42 um), whose current the sizer reads 25 % low.
- The flicker coefficients of MB (about 36 uA per square) are extrapolated beyond the extraction's 10 uA per square along the last decade's slope.
- The compensation at Z assumes 400 fF of n-well and wiring at each X until the layout exists.
- The chopped noise, the chopped gain and the step rows are predictions or hand runs until the `tone`, `step` and `chop` benches exist; `gain`, `gain_prediction`, `noise`, `supply_current` and `trnoise_check` stay pending.
