# Clock driver and modulators

The chopper clock driver turns the 1.8 V input `clk` into two non-overlapping phases at 3.3 V, each with its complement, and drives the transmission gates of the input modulator `chopper_in` and the output demodulator `chopper_out`. `clkgen` divides `clk` by two with an edge-triggered six-gate flip-flop, so the phases take their timing from the rising edges of `clk` alone and its duty cycle never reaches the modulators. `clk` therefore runs at 40 kHz for the 20 kHz chopper frequency of the first specification point, at any duty cycle. A NAND latch with a delay chain in each feedback path makes the two phases. Each delay chain is two long-channel inverters (L = 2 um) loaded by nfet_01v8 capacitors, and the sizer sets the capacitor width for a gap of about 10 ns at tt on the schematic.

Each `levelshift` has a thin-oxide input inverter, pull-downs nfet_g5v0d10v5 driven from 1.8 V, a cross-coupled pair of pfet_g5v0d10v5 loads, and two 3.3 V inverters in series on the node that follows the input. The first inverter gives the complement for the PMOS gates, and the second gives the phase for the NMOS gates, so both switch gates turn on after the slow rising edge of the shifter and turn off after its fast falling edge. Each modulator is four transmission gates. Phase 1 passes `inp` to `outp` and `inn` to `outn`, and phase 2 crosses them. Every NMOS switch is twice the width of its PMOS.

## Ports

| cell | port | direction | domain | function |
| --- | --- | --- | --- | --- |
| `clkgen` | `vddl`, `vss` | supply | 1.8 V | |
| | `clk` | input | 1.8 V | 40 kHz, any duty cycle |
| | `phase1`, `phase2` | output | 1.8 V | non-overlapping phases, active high |
| `levelshift` | `vdd`, `vddl`, `vss` | supply | 3.3 V and 1.8 V | |
| | `in` | input | 1.8 V | phase from `clkgen` |
| | `out`, `outb` | output | 3.3 V | phase for the NMOS gates and complement for the PMOS gates |
| `chopper_in`, `chopper_out` | `vdd`, `vss` | supply | 3.3 V | PMOS wells and NMOS bodies |
| | `inp`, `inn` | input | 3.3 V | |
| | `outp`, `outn` | output | 3.3 V | |
| | `phi1`, `phi1b`, `phi2`, `phi2b` | input | 3.3 V | switch gates |

## Sizing

`make size` runs one ngspice deck per corner, nine in parallel with one thread each and one model load each. Every deck holds pull-downs and transmission gates at a range of widths. The pull-down current is taken at VGS = `vddl` with its drain at `vdd`, where a flip starts. The load current is taken with the load fully on and half the supply across it. Both are divided by the width. The switch conductance is taken with 10 mV across the gate at the 1.65 V common mode. The sizer reads these figures at the widths that it is about to choose, because the current per width changes between the kit's width bins, and repeats until the widths settle. Each constraint is held at its worst corner by the one pick of `vitrik.corners`.

| device | W (um) | L (um) | held to |
| --- | --- | --- | --- |
| shifter load MP1, MP2 | 0.42 | 0.5 | kit minimum |
| shifter pull-down MN1, MN2 | 2.095 | 0.5 | current ratio of at least 3 at the worst corner |
| shifter buffer MNA, MPA / MNB, MPB | 2.055, 4.11 / 2.735, 5.47 | 0.5 | a twelfth of the gate width driven |
| `chopper_in` switch, NMOS / PMOS | 14.54 / 7.27 | 0.5 | 600 Ohm at the worst corner |
| `chopper_out` switch, NMOS / PMOS | 1.87 / 0.935 | 0.5 | 5 kOhm at the worst corner |
| delay capacitor | 3.75 | 2 | 9.86 ns at tt on the schematic |
| logic | 0.42 / 0.84 | 0.15 | |

Per corner, from `build/sized/sensor_3v3.json` of the run named below. The worst corner of each figure is in bold.

| corner | shifter current ratio per width | shifter current ratio, sized | `chopper_in` switch (Ohm) | `chopper_out` switch (Ohm) |
| --- | --- | --- | --- | --- |
| tt | 0.813 | 4.06 | 413 | 3368 |
| ss_cold | 0.789 | 3.94 | 408 | 3423 |
| ss_hot | 0.831 | 4.14 | 593 | **4996** |
| ff_cold | 0.774 | 3.86 | 289 | 2290 |
| ff_hot | 0.811 | 4.05 | 456 | 3617 |
| sf_cold | 0.996 | 4.97 | 288 | 2305 |
| sf_hot | 1.028 | 5.13 | 456 | 3680 |
| fs_cold | **0.603** | **3.01** | 421 | 3522 |
| fs_hot | 0.647 | 3.23 | **600** | 4977 |

The worst shifter corner is fs_cold and the best is sf_hot, because the kit's section named sf has the faster NMOS. The best corner depends on the bias point: with half the supply across both devices, sf_cold leads sf_hot by under 1 %.

## Layout

`make devices` draws every transistor variant with Magic's generators and `make layout` places each cell with the row placer of `vitrik/layout/cell.py`: NMOS devices in the lower row and PMOS devices in the upper row, mirrored to face one routing channel of metal 3 tracks between them, each row ending in a dummy, inside a p-tap ring on `vss`. Ports run on metal 3 from edge to edge and carry pins, and every inner track carries a label on metal 3, so the extracted nets keep the names that the benches use. Neighbouring pfets of one body net share one n-well across the gap between their generator rings.

| cell | lower row (NMOS) | upper row (PMOS) | size (um) | area (um2) |
| --- | --- | --- | --- | --- |
| `clkgen` | the divider's and latch's pull-downs, the delay chains with their capacitors, the output inverters | the pull-ups in the same order | 107.7 x 37.0 | 3988.3 |
| `levelshift` | MNI, MN1, MN2, MNA, MNB | MPI, MP1, MP2, MPA, MPB | 35.5 x 26.0 | 923.2 |
| `chopper_in` | MN1 to MN4 | MP1, MP3, MP2, MP4 | 36.1 x 27.1 | 977.0 |
| `chopper_out` | MN1 to MN4 | MP1, MP3, MP2, MP4 | 32.9 x 21.4 | 704.4 |

The clock side takes 7,516 um2 with its two level shifters. The sizes are the `area_um2` figures of the sign-off run named below. The placement has not changed since the first layout. The labels of the inner tracks were added for the R and C extraction and change no shape.

## Signed-off figures

`signoff run signoff/chopamp.toml` on the R and C netlists of the project's own extraction (*Preamplifier*, Extraction). The gap is the least non-overlap at the switch gates over every hand-over of four chopper periods, measured at half of `vdd` on both gates of both phases (row `clock_gap`, at least 2 ns). The duty error is the difference of the two phases' conduction times over twice the chopper period, with `clk` at 30 % duty cycle (the project's own row `duty`, at most 0.1 %).

| corner | gap, R and C (ns) | duty error, R and C (%) |
| --- | --- | --- |
| tt | 13.83 | 0.00063 |
| ss_cold | 14.41 | 0.00081 |
| ss_hot | 18.85 | **0.00088** |
| ff_cold | **10.63** | 0.00050 |
| ff_hot | 14.10 | 0.00052 |
| sf_cold | 12.14 | 0.00056 |
| sf_hot | 15.74 | 0.00057 |
| fs_cold | 12.41 | 0.00070 |
| fs_hot | 16.54 | 0.00070 |

The gap after extraction is about 4 ns longer than on the schematic (9.86 ns at tt in the sizer's run), because the wiring of the delay chains adds to the capacitors. The sizer works from the schematic, so the extracted gap is not held to 10 ns.

| cell | area (um2) | devices | DRC, LVS, PEX, LEF |
| --- | --- | --- | --- |
| `clkgen` | 3988.3 | 54 | pass |
| `levelshift` | 923.16 | 10 | pass |
| `chopper_in` | 976.96 | 8 | pass |
| `chopper_out` | 704.37 | 8 | pass |

Mismatch is not simulated for these rows, and antenna rules are not run by the sign-off.

The clock benches set `.option trtol=1`, because with the default, large time steps across a clock edge left the divider in the wrong state. They also set `.nodeset` on the divider's outputs, because its operating point can rest between its two states (at ff_cold that gave a runt first edge). The LEF pins of the cells are all INOUT.

### Extraction with resistance

The cells are signed off on the project's own R and C extraction since the layout of 20,873 um2 of the preamplifier. Until then they were signed off with capacitance only, and a hand run with signoff's own resistance extraction (`parasitics = "rc"`) gave gaps within 0.2 ns of the capacitance-only ones, at eight to fourteen times the CPU of each `clock` run (92 to 162 s against 11 to 12 s). The project's extraction keeps 177 of Magic's 321 resistors in `clkgen`, 31 of 163 in `levelshift`, 112 of 624 in `chopper_in` and all 40 in `chopper_out` (*Preamplifier*, Extraction), and every inner track of the clock cells carries a label, so the divider's nets keep the names that the benches set in `.nodeset`. The gaps on it lie within 0.04 ns of the capacitance-only gaps of the earlier sign-off, slightly wider:

| corner | gap, R and C (ns) | gap, C only (ns) |
| --- | --- | --- |
| tt | 13.83 | 13.80 |
| ss_cold | 14.41 | 14.37 |
| ss_hot | 18.85 | 18.83 |
| ff_cold | **10.63** | **10.61** |
| ff_hot | 14.10 | 14.08 |
| sf_cold | 12.14 | 12.11 |
| sf_hot | 15.74 | 15.72 |
| fs_cold | 12.41 | 12.37 |
| fs_hot | 16.54 | 16.51 |

The R and C gaps come from the sign-off run named below, the C-only gaps from the sign-off at commit 0983058.

## Faults

| fault | patch | result |
| --- | --- | --- |
| `weak_shifter_pulldown` | pull-downs at the load width and twice the length, about half the load's drive | gap 0 at tt and at every cold corner (the shifters never flip), 229 to 1064 ns at the hot corners, so `clock_gap` fails |
| `swapped_worst_corner` | the corner pick takes the best corner | `tests/test_size_clock.py` fails with "level shifter held at sf_hot, expected fs_cold" |

## Runs

The sizing tables match `build/sized/sensor_3v3.json` of `make size` at commit 1dae0fc, the same sizes and figures as at commit e4f4b23. The layout sizes, the signed-off gaps and duty errors and the fault results come from `signoff run signoff/chopamp.toml -j 6`, run by hand on the build of commit 1dae0fc with eight cores shared with other work. Its lock, DRC, LVS, PEX, LEF and the three faults passed, and its clock rows were met at every corner. Its one failure was `noise_static` at tt, whose operating point overflowed in a resistor body before the bench set a first guess, which the clock rows do not touch (*Preamplifier*, Runs). The two-core CI time of the whole flow is in the README.
