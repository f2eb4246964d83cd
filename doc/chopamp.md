# Top cell

`chopamp` is the whole block: the chopper clock driver (`clkgen` and two `levelshift`), the input modulator `chopper_in`, the preamplifier `preamp` and the output demodulator `chopper_out`. Each cell is drawn, extracted and checked on its own, and again inside the top, where signoff extracts the whole block flat. The chopped benches (`clock`, `clock_uneven`, `tone`, `chop`, `offset` and `rejection`) run on the block's flat R and C netlist.

| instance | cell | connections, in the cell's port order |
| --- | --- | --- |
| `xclkgen` | `clkgen` | `vddl vss clk phase1 phase2` |
| `xshift1` | `levelshift` | `vdd vddl vss phase1 phi1 phi1b` |
| `xshift2` | `levelshift` | `vdd vddl vss phase2 phi2 phi2b` |
| `xchopper_in` | `chopper_in` | `vdd vss inp inn gate_p gate_n phi1 phi1b phi2 phi2b` |
| `xpreamp` | `preamp` | `vdd vss gate_p gate_n amplified_p amplified_n ibias` |
| `xchopper_out` | `chopper_out` | `vdd vss amplified_p amplified_n outp outn phi1 phi1b phi2 phi2b` |

## Ports

| port | direction | domain | function | pin |
| --- | --- | --- | --- | --- |
| `vdd` | supply | 3.3 V | preamplifier, modulators, level shifter outputs | metal 5, bottom edge at the left |
| `vddl` | supply | 1.8 V | clock generator and level shifter inputs | metal 3, right edge at the bottom |
| `vss` | ground | both | common ground and substrate tie | metal 5, top edge at the left |
| `inp`, `inn` | input | 3.3 V | differential input | metal 3, left edge |
| `outp`, `outn` | output | 3.3 V | demodulated differential output | metal 4, top edge |
| `clk` | input | 1.8 V | 40 kHz clock, any duty cycle | metal 4, bottom edge at the right |
| `ibias` | input | 3.3 V | 1 uA reference current | metal 2, top edge |

Every port is labelled on its metal in the top cell, on a pin shape that reaches the cell's edge. The instances' own port labels are taken out of their copies in `chopamp.gds`, because a port of one cell names another net of the top (the modulator's `outp` is `gate_p`) and two level shifters would label two nets `out`. A cell placed once keeps its inner labels, renamed to the net's flat name in the schematic (`xp` of `xpreamp` becomes `xpreamp_xp`, `select1` of `xclkgen` becomes `xclkgen_select1`), so that a bench probes `v(xdut.xpreamp.xp)` and sets the divider's state with `.nodeset` on the extracted block as on the schematic. The level shifters, placed twice, lose theirs. The top labels its own inner nets (`gate_p`, `gate_n`, `amplified_p`, `amplified_n`, the phases and the switch gates) on one of their wires.

## Schematic

`make netlists` writes an xschem symbol for every cell and for the block (`templates/xschem/symbol.sym.j2`: supplies at the top and bottom, outputs right, the other ports left, pins in the port order) and the top's schematic from its own template (`templates/xschem/chopamp.sch.j2`). The signal path runs left to right: input pins, `xchopper_in`, `xpreamp`, `xchopper_out`, output pins, joined by wires, with the preamplifier's inputs in line with the modulator's outputs. The clock driver lies below, with wires from the phases of `xclkgen` to the inputs of the two shifters and net labels on the switch gates of both modulators. The bias pin sits below the preamplifier, apart from the path. xschem netlists the top with the cells' symbols found through `XSCHEM_USER_LIBRARY_PATH`, and `vitrik.netlist` keeps only the top subcircuit (`build/netlist/chopamp.spice`), after it holds every instance line to the description and each cell's subcircuit that xschem wrote to the cell's port order. Signoff takes the cells' subcircuits from their own netlists.

## Layout

`vitrik/layout/chopamp.py` copies the five built layouts into one GDS, places them with klayout.db and routes between them. Device cells of one name come from one generator file, so each is copied once.

| cell | instance | lower left corner (um) | orientation | size as placed (um) |
| --- | --- | --- | --- | --- |
| `levelshift` | `xshift2` | 4.40, 6.60 | as drawn | 35.52 x 25.99 |
| `levelshift` | `xshift1` | 4.40, 34.59 | as drawn | 35.52 x 25.99 |
| `chopper_in` | `xchopper_in` | 4.40, 85.17 | mirrored top to bottom | 36.09 x 27.07 |
| `preamp` | `xpreamp` | 43.89, 6.60 | mirrored top to bottom | 208.20 x 100.255 |
| `chopper_out` | `xchopper_out` | 254.89, 83.78 | as drawn | 32.93 x 21.39 |
| slot of the ripple filter | | 294.22, 6.60 | | 141.37 x 106.105 |
| `clkgen` | `xclkgen` | 436.59, 6.60 | turned by 90 degrees | 37.03 x 107.705 |
| `chopamp` | | 0, 0 | | 474.22 x 114.905 |

The preamplifier is mirrored so that its port strip lies near the top, and the two modulators sit beside that strip. The input modulator is mirrored too, so that its outputs come in the order of the preamplifier's inputs: `gate_p` runs straight on metal 3 from the modulator to the preamplifier, and `gate_n` turns once on metal 2 over 1.7 um. On the other side `amplified_p` runs straight and `amplified_n` turns once. `ibias` leaves the preamplifier's right edge and rises on metal 2 to the top edge, away from the input side.

The two level shifters stand under the input modulator. Their outputs rise in four metal 1 columns at the left edge to the modulator's clock tracks and fall to a channel of metal 3 along the bottom of the block, which carries them to four metal 1 columns right of `chopper_out`. The channel holds, from the bottom up, `vddl`, `phase1`, `phase2`, `phi1`, `phi1b`, `phi2` and `phi2b` at a pitch of 0.8 um. `clkgen` is turned so that its port tracks run down to the channel, where metal 4 stubs join `phase1`, `phase2` and `vddl`, and `clk` drops on metal 4 to the bottom edge. Metal 2 columns between the shifters and the preamplifier take the phases up to the shifters' inputs.

In each modulator two of the four clock tracks lie on either side of the signal tracks, so two clock columns must pass the signal nets on each side. At the left edge `phi1` and `phi2` pass under `inp` and `inn`, and right of `chopper_out` `phi1b` and `phi2b` pass under `outp` and `outn`. There the clock runs on metal 1, the signal on metal 3, and a metal 2 plate on `vss` lies between them, tied to the modulator's own substrate ring through via1. Each plate covers the clock columns for 1 um beyond the signal tracks. Apart from these crossings, no clock wire of the top (`phi1`, `phi1b`, `phi2`, `phi2b`, `phase1`, `phase2`, `clk`) comes within 1 um of an input wire (`inp`, `inn`, `gate_p`, `gate_n`) on any metal. The nearest is the stub of `phi1b` to the input modulator, 1.2 um below `inp`. `make layout` fails a layout that breaks this (`shield_gaps`), a port without a label on metal at the edge, and any shape of any layer in the slot. Inside `chopper_in` as drawn, the clock tracks lie at the channel pitch of 0.8 um beside the signal tracks, and that is not changed here.

`vss` runs on a metal 5 rail along the top and `vdd` along the bottom. Metal 5 straps drop from them through via stacks onto the supply tracks of the shifters, the modulators and `clkgen`, and the preamplifier's `vdd` and `vss` join those of `chopper_in` in the gap between them (`vdd` on metal 2, `vss` on metal 4). `vddl` reaches the shifters through a metal 2 column from its channel track.

The slot of the ripple filter lies right after `chopper_out`, from the top of the channel to the `vss` rail, 141.37 x 106.105 um (15,000 um2), and holds no shape on any layer. The outputs leave `chopper_out` on metal 4 to the top edge before the slot, so a filter placed there can take them up.

## Area

The block is 474.22 x 114.905 um (54,490 um2, `chopamp.area_um2` of `signoff run signoff/chopamp.toml --only drc,lvs,pex,lef -j 3` at commit c9d1986), under the specification's 60,000 um2 and above the 49,500 um2 of the plan.

| part | plan (um2) | drawn (um2) |
| --- | --- | --- |
| `preamp` | 22,000 | 20,873 |
| `clkgen`, two `levelshift`, `chopper_in`, `chopper_out` | 7,500 | 7,516 |
| slot of the ripple filter | 15,000 | 15,000 |
| routing, rails, channel and free area | 5,000 | 11,101 |
| block | 49,500 | 54,490 |

The rest above the plan is mostly free area that the shapes of the cells leave. `clkgen` is 107.7 um long and fits beside the preamplifier only when turned, which sets the block's height 8 um above the preamplifier's. The column of `chopper_out` is empty below the modulator (about 40 x 77 um), and 24.6 um lie between the upper shifter and the input modulator. The clock channel along the whole width takes about 3,100 um2.

## Checks

`signoff run signoff/chopamp.toml --only drc,lvs,pex,lef -j 3` at commit c9d1986, after `make all`:

    PASS  lef          18 of 18 items passed
    PASS  drc          6 of 6 items passed
    PASS  pex          6 of 6 items passed
    PASS  lvs          6 of 6 items passed

The five cells' layouts come out of `make layout` byte for byte as before (compared with `cmp` against a build of the parent commit), and so do their netlists and LEFs. `make extract` writes `build/rc/chopamp.spice` by the project's own R and C extraction of the flattened block, with the supplies lumped. It holds 1,378 resistors and 3,451 fF of wiring capacitance (`chopamp.wiring_fF` of the signoff run above), of which the cells bring 3,060 fF on their own.

The capacitance from every clock net to the input nets, summed over the capacitors of `build/rc/chopamp.spice` and of `build/rc/chopper_in.spice` from the same `make extract`, shows what the top's wiring adds to the input modulator's own coupling:

| input net | in `chopamp` (fF) | in `chopper_in` alone (fF) |
| --- | --- | --- |
| `inp` | 3.477 | 3.310 |
| `inn` | 3.353 | 3.280 |
| `gate_p` (`outp` of `chopper_in`) | 5.692 | 5.690 |
| `gate_n` (`outn` of `chopper_in`) | 2.366 | 2.361 |
| sum | 14.889 | 14.642 | `make layout` runs the capm.10 check on the top as well, which finds the preamplifier's four MIM plates and no straddle.

`tests/test_chopamp.py` builds the six cells from the sized point and holds:

- every port labelled on metal at the edge, and fails a missing label, a pin that stops 1 nm short of the edge and a missing or empty layout,
- the inner nets of the top labelled,
- the slot empty and at least 15,000 um2, and finds a shape 10 nm inside its edge but not one 10 nm outside,
- the routing that the check reads equal to the top cell's own shapes,
- no clock wire within 1 um of an input wire without a shield, and finds the crossings once the shields are taken away, a wire at 0.99 um (not at 1.0 or 1.01 um), a crossing with its plate on metal 4 or none, and a plate 10 nm short of the reach,
- the schematic's instance lines equal to the block's connection table above, and fails a swapped net and an instance with a port left out,
- the block's symbol with its pins in the port order.

## Benches on the block

Every chopped bench instantiates `chopamp` as `xdut` and runs the block's flat R and C netlist (`build/rc/chopamp.spice`), fed from `vdd`, `vddl` and 1 uA into `ibias`, with the inputs at 1.65 V through the 1 kOhm source resistors and 2 pF on each output. The decks share these settings:

| setting | value | reason |
| --- | --- | --- |
| point ahead of each `clk` edge | a piecewise-linear source with one corner 20 ns before every edge (`benches.ahead_source`) | a long step into an edge can throw the resistor bodies of RL onto a false solution; pulse sources whose corners fell on the clock's own breakpoints left 173 of 180 edges without a point ahead, and the tone run at fs_cold then left the rails at 2156.25 us |
| `trtol` | 5 (`offset` and `rejection`: 3) | 5 held all nine corners within the rails over 8.25 ms of the tone deck and moved the gain by under 0.001 dB from 3 at fs_cold |
| `.nodeset` | every net of the block at its operating point at tt with `clk` low (`build/benches/start.json`, 227 nets, solved by `make benches` after extraction); the card opens with the bench's outputs and inputs | from partial first guesses the direct Newton start failed and gmin stepping threw a resistor body of RL out of range (see Soundness of the runs) |
| operating point | direct Newton from that start, `.option nodedamping` | damping holds each Newton step under 10 V where the start is far, so that no body of RL is thrown out of range |
| saved vectors | only those that the post script reads | the flat block has some 3,500 nodes |
| rail bound | both outputs, `amplified_p/n`, X and `cm` within the rails by 0.3 V, over the whole record | a false solution fails the run |

The project's extraction drops devices whose terminals all lie on one node (the shorted dummies, 32 of the block's 263), which carry no current and no charge. LVS and PEX pass without them. With the point ahead of each edge and `trtol=5`, the tone deck at fs_cold took 63 s of transient analysis for 2.25 ms on an idle core, against 107 s with the earlier pulse source of four corners ahead of each edge and `trtol=3` (hand runs of the same deck without the dummies, ngspice `rusage`, all vectors saved).

`clock` and `clock_uneven` record five chopper periods with the preamplifier running and judge the hand-overs after the first two. At sf_hot with `clk` at 30 % duty the first edge after the operating point makes a glitch of 1.5 ns on `phi1` and `phi1b`, with `trtol=1` as well as 3, so the start-up hand-overs are left out. `tone` is unchanged but for the block and the settings above.

`chop` is a command bench (`benches/chop.py`). It first runs `.noise` of the block with `clk` held low and the switch gates forced by sources on the phase nets, `phi1`, `phi1b` and `phi2` low and `phi2b` high, so that every NMOS switch is off and each input gate conducts through the PMOS of phase 1. The input of `.noise` is an AC current across RS between `xpreamp_xp` and `xpreamp_xn`, with a noise-only element of 4kT/R across every kit resistor, and the density of that current is fitted with a white and a 1/f part from 50 Hz to 100 kHz. The chopped transient then carries that fit as one trnoise current across RS (NT 2 us) and a differential pilot of 1 mVpp at 5 kHz, which lies outside the read band and off every fold of the chopper. After 0.25 ms the record of 4 ms (20 pilot periods, 80 chopper periods) is resampled at 1 us. The pilot gives the gain (the part in phase with the source), the pilot, mean and a linear drift are taken out, and a plain window keeps the bins of 250 Hz independent. The mean density of the 14 bins from 500 Hz up to 4 kHz, divided by the gain squared and multiplied by 900 Hz, is `vn_uvrms`. `vn_sigma_db` is its one-sigma spread from 28 degrees of freedom, `itotal_ua` the mean of the `vdd` and `vddl` currents over the whole record (the 1 uA into `ibias` is drawn from `vdd`), and `nef` follows from both at the corner's temperature. `--direct` also integrates 100 Hz to 1 kHz itself, which a long record resolves.

### Chopped noise, long form and spread

`make characterise` (outside CI, about three core-hours) writes the report *Chopped noise, long form*, from which these figures come (`make characterise` at 4080ae6):

| corner | long form, 100 Hz to 1 kHz (uVrms) | long form, flat estimate (uVrms) | flat over direct | sizer's prediction (uVrms) | CI form, mean of 10 (uVrms) | measured one sigma (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.7146 | 0.7077 | 0.990 | 0.5768 | 0.6989 | 1.47 |
| fs_hot, the largest CI figure | 0.7774 | 0.8087 | 1.040 | 0.7088 | 0.7750 | 0.95 |

The flat estimate of the CI form agrees with the direct integral within 4 %. The block reads 1.8 dB above the sizer's folded prediction at tt and 0.8 dB above it at fs_hot. The largest CI figure lies 7.8 dB below the 2 uVrms limit, which is more than 3.5 times the largest measured spread (5.1 dB), so the sizer's noise target is not tightened.

The measured spread is 1.6 to 2.5 times the 0.58 dB that the bench prints. Twenty consecutive 4 ms pieces of the 80 ms record at tt, read the same way, spread by 1.23 dB, so the excess lies in the noise of one run and not between runs. A run without the trnoise source read 0.7 nV/rtHz against about 20 nV/rtHz with it, so the simulator's own error is not the cause, and each bin alone scatters as a chi-squared figure of two degrees of freedom should. The bins of one piece therefore move together, and the printed spread, which assumes independent bins, is too small. The cause is not found.

## Signed-off figures

`taskset -c 0,1 bash .ci/run` on a clean clone at commit aa81035 with an empty HOME ended SIGNOFF PASS in 32.5 min: lock, LEF, DRC, PEX and LVS of the six cells, all 15 rows of the specification and the project's own rows, and the three faults. Every figure below comes from that run (`build/signoff/chopamp/spec/values.csv`), on the extracted netlists. The worst corner of each row is in bold, for a two-sided row the corner farthest from the middle of its window.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| noise | ≤ 2 | uVrms | 0.7232 | 0.4629 | 0.7019 | 0.5783 | **0.8795** | 0.6771 | 0.7613 | 0.6493 | 0.6764 |
| supply_current | ≤ 30 | uA | 19.41 | 19.52 | 19.25 | 19.62 | **20.48** | 19.56 | 19.31 | 19.58 | 20.01 |
| gain | ≥ 33, ≤ 35 | dB | 33.92 | 34.05 | 33.73 | 34.03 | **33.66** | 34.06 | 33.72 | 34.02 | 33.68 |
| clock_gap | ≥ 2 | ns | 13.53 | 14.35 | 18.99 | **10.76** | 14.21 | 12.01 | 15.52 | 11.94 | 16.61 |
| gmid_prediction | ≤ 10 | % | 7.401 | 7.349 | **8.701** | 7.658 | 8.411 | 7.13 | 8.514 | 7.172 | 8.594 |
| gain_prediction | ≤ 2 | dB | 0.2568 | 0.2216 | 0.3253 | 0.2322 | 0.3223 | 0.223 | 0.3192 | 0.229 | **0.3298** |
| noise_prediction | ≤ 2 | dB | 0.4809 | **0.632** | 0.5487 | 0.5038 | 0.499 | 0.5392 | 0.4919 | 0.5373 | 0.5399 |
| trnoise_check | ≤ 2 | dB | 0.6184 | 0.4992 | 0.2363 | 0.4822 | 0.201 | **1.304** | 0.5952 | 0.5037 | 0.4173 |
| nef (stretch) | ≤ 6 |  | 4.093 | 3.382 | 2.982 | 4.236 | 3.854 | **4.952** | 3.239 | 4.752 | 2.93 |
| thd (stretch) | ≤ 1 | % | 0.00274 | 0.00178 | **0.00572** | 0.00297 | 0.00492 | 0.00183 | 0.00443 | 0.00177 | 0.0047 |
| duty | ≤ 0.1 | % | 0.0005 | 0.00104 | 0.00062 | 0.00047 | 0.00025 | 0.00057 | 0.00066 | **0.00132** | 0.00029 |
| overshoot | ≤ 10 | % | 1.38 | 1.15 | 1.479 | 1.283 | **1.676** | 1.185 | 1.565 | 1.213 | 1.535 |
| static_gain | ≥ 33, ≤ 35 | dB | 34.2 | 34.26 | 34.15 | 34.23 | 34.11 | **34.27** | 34.15 | 34.23 | 34.11 |
| settle | ≤ 5 | us | 3.502 | 3.68 | **4.429** | 2.876 | 4.111 | 3.28 | 4.207 | 3.264 | 4.207 |

The rows with mismatch samples run at tt only, as the specification gives them, and are judged on the mean plus and minus three sigma:

| row | limit | unit | samples at tt | mean − 3 sigma | mean + 3 sigma |
| --- | --- | --- | --- | --- | --- |
| offset | ≥ -50, ≤ 50 | uV | 40 | -3.57 | -2.635 |
| area | ≤ 60000 | um2 | | 54490.2 | |
| psrr (stretch) | ≥ 80 | dB | 10 | 103.4 | 132.4 |
| cmrr (stretch) | ≥ 80 | dB | 10 | 105.1 | 119.7 |
| ripple (stretch) | ≤ 50 | uV | 40 | -1083 | 3037 |



The ripple stretch row misses by a factor of 60, since the chopped offset of the preamplifier is the ripple and the ripple filter is not built, and it stays in `signoff/pending` with its figure. The rejection figures are lower bounds at `reltol=3e-4` (see Offset and rejection). The noise figures are single draws whose spread is measured above: the largest, 0.88 uVrms at ff_hot, lies 7.1 dB under the limit, where the CI run at a629be1 had its largest at sf_hot (0.86 uVrms). NEF reaches 4.95 at sf_cold, under the stretch row's 6 and above the sizer's own target of 4.0 (5.36 at ss_cold at a629be1), because the block reads 0.8 to 1.9 dB above the sizer's folded noise prediction (see the long form above). The three faults were caught: `halved_degeneration` by `static_gain` from `step`, `weak_shifter_pulldown` by `clock_gap` on the block, and `swapped_worst_corner` by the sizer's own test.

## Cost

Measured from the file times of each run of the CI run above (two runs at a time on two cores), against the plan's cost table. The same benches ran 1.3 times as long at a629be1 and up to twice as long at df994cd on slower days of the same machine:

| item | runs | chopped ms | plan at 38 s a chopped ms (core-min) | plan at 25 s (core-min) | measured (core-min) | s a chopped ms |
| --- | --- | --- | --- | --- | --- | --- |
| `tone`, 2.25 ms | 9 | 20 | 13 | 8.5 | 8.6 | 25 |
| `chop`, operating point, `.noise`, 4.25 ms | 9 | 38 | 24 | 16 | 16.1 | 25 |
| `offset`, 0.35 ms, a model load each | 40 | 14 | 12 | 9 | 7.5 | 32 |
| `rejection`, 0.6 ms at `reltol=3e-4` | 10 | 6 | 5 | 3.5 | 4.8 | 48 |
| `noise_static` | 9 | | 9 | 9 | 8.1 | |
| `clock`, 0.2625 ms on the block (one bench, the plan had two on the clock cells) | 9 | 2.4 | 3.5 | 3.5 | 2.3 | 59 |
| `devices`, `step` | 18 | | 2 | 2 | 2.1 | |
| benches before the faults, in all | | | 76.5 (with 8 of checks) | 59.5 (with 8 of checks) | 49.5 (`spec` took 1502 s on two cores) | |

The costs a chopped millisecond include each run's model load and operating point, which weigh most in the short records of `offset` and `clock`. The lock, LEF, DRC, PEX and LVS took 39 s, and the faults 222 s after the rest.

| CI step under `taskset -c 0,1` | wall (s) |
| --- | --- |
| python packages | 1 |
| `make all` | 101 |
| `signoff run` | 1725 |
| `make size test` (843 passed, 2 expected failures) | 126 |
| CI in all | 1953 (32.5 min) |

## Offset and rejection

The `offset` and `rejection` benches run the whole extracted block (`build/rc/chopamp.spice`) chopped and without noise, from one template (`templates/benches/offset.spice.j2`). The inputs sit at the common mode of 1.65 V through the 1 kOhm source resistors, 1 uA flows into `ibias`, each output carries 2 pF, and `clk` runs at 40 kHz. As in the `tone` deck, a piecewise-linear source puts one time point 20 ns ahead of every `clk` edge, built for the deck's own duty cycle and stop time. Every read spans whole chopper periods of 50 us. The output is referred to the input by the sizer's predicted chopped gain at the corner (34.18 dB at tt), which both scripts print as `gain_used_db`.

| bench | `clk` duty cycle | record | stimulus | reads | tolerances | figures |
| --- | --- | --- | --- | --- | --- | --- |
| `offset` | 30 % | 0.35 ms | none | 250 to 350 us | `trtol=5` | `vos_uv`, `ripple_uv` |
| `rejection` | 50 % | 0.6 ms | `vdd` +10 mV at 300 us, then the input common mode +10 mV at 450 us, each rising over 100 ns | 200 to 300, 350 to 450 and 500 to 600 us | `trtol=3` | `psrr_db`, `cmrr_db` |

`benches/offset.py` divides the mean of the differential output over the read by the gain for `vos_uv`, and the amplitude of the output's 20 kHz fundamental over the same read by the gain for `ripple_uv` (a square of amplitude a gives 4a/pi). It also prints the difference between the means of the two periods (`vos_drift_uv`). Both integrals are taken by the trapezoid rule on the simulator's own time points.

`benches/rejection.py` takes each step as recorded, as the change of the mean of `vdd` or of the common-mode source between the reads on either side of it. The step must lie within 1 % of 10 mV, and the other source must not move by more than 0.1 mV across it. The change of the input-referred output mean across the step is printed as `psrr_change_uv` or `cmrr_change_uv`, and each figure is 20 log10(step / (|change| + resolution)), with the resolution of the record as described below.

### Resolution of the rejection figures

The mean of one chopper period in a still record does not stay constant. Now and then it jumps by a fixed amount and keeps the new value, at the preamplifier's outputs as well as after the demodulator. The jumps shrink with the tolerances, so they belong to the simulator, not to the circuit. Hand runs of the rejection deck of the first mismatch sample (seed 1), as signoff wrote it at commit 0eb674a, give:

| setting | largest jump of a period mean at the input (nV) | change across the `vdd` step (nV) | change across the common-mode step (nV) | CPU (s) |
| --- | --- | --- | --- | --- |
| `trtol=3` (from the next commit) | 27.3 | -14.1 | -30.2 | 42 |
| `trtol=1` | 16.0 | 24.2 | -15.2 | 53 |
| `trtol=3`, `reltol=1e-4` (until commit c2e3788) | 1.6 | 0.7 | -15.4 | 83 |
| `trtol=1`, `reltol=1e-4` | 0.06 | 2.2 | -15.4 | 111 |
| `trtol=1`, `reltol=1e-5`, `vntol=1e-8`, `abstol=1e-14` (reference) | 0.03 | 1.6 | -14.8 | 209 |

The CPU times come from runs three at a time on a loaded machine and compare only with each other. The first row's CPU is that of the same deck without the steps. With the default tolerances the ten samples of `signoff sim signoff/chopamp.toml rejection --corner tt --samples 10 -j 3` at commit 185824e showed jumps of up to 119 nV (sample 8), the figures were bounds of 90 to 105 dB, and the three-sigma figures of 83.0 and 80.8 dB sat within 3 dB of the rows, though the changes themselves lie near 2 and 15 nV. Until commit c2e3788 the rejection deck ran at `reltol=1e-4`, where the jumps of sample 8 fell to 1.1 nV, for about twice the CPU, and the table below and the figures under Figures come from that setting. The two-core CI could not afford it (its rejection runs took 49 s each against 29 s at the default), so the deck then ran at the default `reltol`. Four mismatch samples at tt at the default (`signoff sim` of that deck, `--samples 4`) read resolutions of 31 to 121 nV and bounds of 96 to 103 dB for `psrr_db` and 98 to 105 dB for `cmrr_db`, where `reltol=1e-4` gave 121 to 126 and 113 to 115 dB. Those bounds spread so widely that their three-sigma figure over ten samples depends on the machine: the CI run at a629be1 here gave 84.9 and 84.0 dB, the CI run on record for commit 9f72b57 78.9 and 79.7 dB, below the rows. The deck therefore now runs at `reltol=3e-4`. Hand runs of the rejection deck that `make benches` wrote at commit b69927b, with `reltol` set by hand, for samples 1 to 3 at tt (with the header of signoff's CI decks, on otherwise idle cores, read by `benches/rejection.py`) gave:

| `reltol` | `psrr_db` | `cmrr_db` | CPU a run (s) |
| --- | --- | --- | --- |
| default | 88.3 to 102.5 | 91.4 to 103.0 | 24.8 to 35.6 |
| 3e-4 | 111.4 to 120.9 | 109.9 to 114.8 | 30.7 to 33.7 |
| 1e-4 | 127.2 to 129.4 | 115.1 to 115.5 | 49.8 to 52.5 |

The printed figures stay lower bounds where the script says so, now some 10 dB under the rejection that `reltol=1e-4` resolves instead of 20 to 30 dB. The offset bench runs at `trtol=5` since commit c2e3788, which moved the offset of six samples by under 0.1 uV from `trtol=3`, 500 times below its limit.

The script takes the resolution of a record as twice the largest spread of the single period means within a still stretch, and at least 2 nV. The still stretches are the first read together with the two periods ahead of it (100 to 300 us) and each of the two later reads. A change is the difference of two means, each of which can be off by one jump, hence twice the spread. At `reltol=1e-4` the change also read up to 0.45 nV off the reference in samples whose records barely wandered, and 2 nV keeps four times that. Adding the resolution makes each figure a lower bound, and where the change lies within the resolution the script prints that the figure is a bound only. The reference setting was run by hand on the decks of all ten samples of the sign-off run below, and every printed figure lies under the reference's figure:

| sample | resolution (nV) | `vdd` change, bench / reference (nV) | `psrr_db`, bench / reference | common-mode change, bench / reference (nV) | `cmrr_db`, bench / reference |
| --- | --- | --- | --- | --- | --- |
| 1 | 3.27 | 0.67 / 1.62 | 128.08 / 135.80 | -15.37 / -14.79 | 114.59 / 116.60 |
| 2 | 5.19 | 3.91 / 1.97 | 120.82 / 134.12 | -14.28 / -14.18 | 114.22 / 116.97 |
| 3 | 2.00 | 1.46 / 1.91 | 129.23 / 134.39 | -15.10 / -15.01 | 115.34 / 116.47 |
| 4 | 6.30 | -1.15 / 2.66 | 122.56 / 131.51 | -14.91 / -14.83 | 113.47 / 116.58 |
| 5 | 2.00 | 1.99 / 2.37 | 127.99 / 132.51 | -15.32 / -15.47 | 115.23 / 116.21 |
| 6 | 2.00 | 1.91 / 1.62 | 128.16 / 135.78 | -15.84 / -14.42 | 114.97 / 116.82 |
| 7 | 2.00 | 1.21 / 1.78 | 129.88 / 135.00 | -14.53 / -14.58 | 115.63 / 116.72 |
| 8 | 2.18 | 0.76 / 1.99 | 130.62 / 134.03 | -14.97 / -14.76 | 115.31 / 116.62 |
| 9 | 2.32 | 2.40 / 2.09 | 126.51 / 133.60 | -14.78 / -15.02 | 115.34 / 116.47 |
| 10 | 2.00 | 2.85 / 2.69 | 126.28 / 131.42 | -15.95 / -15.74 | 114.92 / 116.06 |

The least resolution of 2 nV was chosen from these ten samples, so they do not test it independently. A second draw, `signoff sim signoff/chopamp.toml rejection --corner tt --samples 10 --seed 2 -j 3` at commit 33a8b1f, gave 123.5 dB for `psrr` and 113.8 dB for `cmrr`, and the reference setting run by hand on its ten decks again lies above every printed figure:

| sample | resolution (nV) | `vdd` change, bench / reference (nV) | `psrr_db`, bench / reference | common-mode change, bench / reference (nV) | `cmrr_db`, bench / reference |
| --- | --- | --- | --- | --- | --- |
| 20001 | 2.10 | 2.48 / 2.36 | 126.79 / 132.53 | -16.06 / -15.10 | 114.81 / 116.42 |
| 20002 | 2.00 | 1.98 / 2.51 | 128.01 / 131.99 | -16.24 / -16.22 | 114.78 / 115.80 |
| 20003 | 4.03 | 0.47 / 2.47 | 126.93 / 132.16 | -15.66 / -15.48 | 114.12 / 116.20 |
| 20004 | 2.00 | 1.35 / 2.71 | 129.49 / 131.34 | -15.28 / -15.73 | 115.25 / 116.06 |
| 20005 | 2.00 | 2.00 / 1.93 | 127.96 / 134.28 | -16.46 / -15.85 | 114.68 / 116.00 |
| 20006 | 2.00 | 3.52 / 2.26 | 125.16 / 132.92 | -15.30 / -14.90 | 115.24 / 116.53 |
| 20007 | 2.00 | 2.08 / 2.60 | 127.80 / 131.71 | -15.55 / -15.65 | 115.11 / 116.11 |
| 20008 | 2.00 | 2.58 / 2.61 | 126.78 / 131.68 | -15.55 / -15.17 | 115.12 / 116.38 |
| 20009 | 2.00 | 2.93 / 2.28 | 126.15 / 132.85 | -14.89 / -15.44 | 115.45 / 116.23 |
| 20010 | 2.00 | 2.86 / 2.31 | 126.26 / 132.72 | -15.90 / -15.33 | 114.94 / 116.29 |

In the second draw the largest error took 1.36 of its 2 nV of resolution (sample 20004, supply step). This is a check on 20 samples at tt, not a proof that holds for every record.

### Soundness of the runs

Every run fails when `outp`, `outn`, `amplified_p`, `amplified_n`, either X or `cm` leaves the rails by more than 0.3 V, as in `tone`. The upper rail is the largest recorded `vdd`, 3.31 V after the supply step. The record's own `clk` must keep each period within 1e-4 of 25 us and rise as often as due within each read, so that a read spans whole chopper periods of the clock that ran. A read that is not a whole number of periods, a record that ends before the last read does, a missing, repeated, garbled or non-finite column and a missing or non-numeric prediction fail the run.

With mismatch the direct Newton start of the operating point failed in all 40 samples of the offset bench. In 15 of them it first drove a resistor body of RL out of range (`Error: 2.92483e+241, 2 out of range for ^` at sample 3), ngspice printed that error and then found the operating point by gmin stepping, and signoff voided those runs. The decks then went to gmin stepping at once (`.option noopiter`), but gmin stepping too throws a body out of range now and then: the CI run on record for commit 9f72b57 voided two `offset` samples (the first at tt sample 16) and the `weak_shifter_pulldown` copy's `clock` run at fs_cold (`Error: 1.28996e+181, 2 out of range for ^` in `b.xdut.x110.x0.brbody`, during dynamic gmin stepping). The kit's body of res_xhigh_po has the resistance `rbody*(1 - bp2 + bp2*sqrt(1 + (bq2*|v|*Efac)^2))` with `bp2 = -0.1228`, which falls to zero and turns negative beyond about 68 V across a body of 9.83 um, so one wide Newton step can run away.

Hand runs of the operating point alone, taken from the CI decks of commit df994cd with signoff's start-up file (`ngbehavior=hsa`), counted the runs that printed the error:

| start | runs | error printed | found without stepping |
| --- | --- | --- | --- |
| partial first guesses, `noopiter` (the decks of 9f72b57) | 507 | 7 | none tried |
| the same with `nodedamping` | 507 | 1 (in true gmin stepping) | none tried |
| partial first guesses, source stepping (`noopiter gminsteps=0`) | 207 | 13 | none tried |
| every net of the block from the tt operating point, `nodedamping` | 594 | 0 | 542 |

The runs were 120 and then 300 more mismatch samples at tt (seeds 1 to 420), the nine corners of the `clock`, `tone` and `weak_shifter_pulldown` clock decks, and 20 mismatch samples at each of fs_cold, ss_cold and sf_hot, which CI does not run; the last row covers the first 207 and 387 more. The runs that still needed gmin stepping from the whole start were the cold corners (sf_cold, the fault copy's ss_cold, and most mismatch samples at ss_cold). Every chopped deck, and `chop`'s operating point and transient, therefore start from that operating point with node damping. `make benches` solves it once with the same first guesses as before and, if that solve fails or leaves the rails, once more by source stepping. A net that a block lacks, as a renamed wire in a fault's copy might, draws a warning from ngspice and is passed over, since the card opens with a bench node. `chop` solves its operating point with the clock held, and the `.noise` run after it, at `reltol=1e-5`, because its check holds the `.noise` run to that point within 1 mV, and from the start of tt the default tolerance stopped 1.2 mV short at ss_hot and 2 mV short at ff_hot (X at 2.4188 V where both solves at `reltol=1e-5` found 2.4176 V), which failed both runs in the CI run at commit cd35b04. Gmin stepping does not keep the `.nodeset` of the divider, so in several samples the divider still starts between its states (about 0.9 V on both select nodes) or in the other one. The clock settles it within the first periods, four chopper periods ahead of the first read, and the figures of those samples lie among the others.

### Figures

`signoff sim signoff/chopamp.toml offset --corner tt --samples 40 -j 3` at commit 185824e and `signoff sim signoff/chopamp.toml rejection --corner tt --samples 10 -j 3` at commit 33a8b1f gave the figures below, each after `make benches`, on the build of the block that was present at commit 446ee96 and was not rebuilt:

| figure | row | samples | mean | sigma | least | greatest | row's figure | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `vos_uv` | -50 to 50 uV | 40 | -3.07 | 0.14 | -3.34 | -2.77 | -3.48 and -2.65 (mean and three sigma) | met |
| `ripple_uv` | at most 50 uV, stretch | 40 | 977 | 687 | 54 | 2861 | 3037 | missed |
| `psrr_db` | at least 80 dB, stretch | 10 | 127.0 | 3.1 | 120.8 | 130.6 | 117.6 | met |
| `cmrr_db` | at least 80 dB, stretch | 10 | 114.9 | 0.65 | 113.5 | 115.6 | 112.9 | met |

The preamplifier's own offset, read as the mean of its outputs over the same periods divided by the gain, spreads from -1549 to 2187 uV over the 40 samples (sigma 903 uV), and chopping leaves 0.14 uV of it as spread in `vos_uv`. The residual offset of about -3.1 uV is therefore common to all samples. With `clk` at 50 % duty the first read of the rejection deck of sample 1 gives -3.20 uV at the reference setting, against -3.16 uV in the offset bench at 30 %, a difference within the offset bench's own jumps, so the duty cycle of `clk` does not reach the offset. The ripple is the preamplifier's offset chopped up to 20 kHz. `ripple_uv` over 4/pi times the preamplifier's offset lies within 0.965 to 1.089 in all 40 samples, and the ripple row stays pending until the ripple filter is built. The change across the common-mode step lies within -14.3 to -16.0 nV in every sample, so the common-mode rejection of about 116 dB is common to all samples, while the change across the supply step spreads from -1.1 to 3.9 nV.

Two hand runs of the sample 1 decks hold each figure kind to a known input. With +10 uV and -10 uV in series with the two source resistors (20 uV differential), `vos_uv` moved from -3.160 to 16.325 uV, by 19.48 uV. That is 20 uV times the chopped gain of 33.95 dB over the predicted 34.18 dB, and `tone` measured 33.92 dB at tt. With a differential input step of 1 uV added at the `vdd` step, `psrr_change_uv` read 0.975 uV and `psrr_db` 80.19 dB, where 1 uV at the same gain ratio (0.974) plus the 0.7 nV of the supply gives 0.975 uV and 80.22 dB. A swapped sign or a factor of two would show in either run. `tests/test_offset_rejection.py` holds the scripts to synthetic records with a known offset, a square ripple whose fundamental is 4a/pi, known changes across each step and known jumps in the still stretches, in either order for the larger jump, and fails reads that are not whole periods, a `clk` 2 % off, a stopped `clk`, a record that is too short, a missing or garbled column, a node 10 mV past the rail bound (not one 10 mV inside), a recorded step 1.1 % off and a missing prediction.

### Cost

| bench | command | runs | record | time points a run | time a run (s) | whole command |
| --- | --- | --- | --- | --- | --- | --- |
| `offset` | as under Figures, commit 185824e | 40 | 0.35 ms | 2,100 | 14 to 26, median 17 | 4 min 14 s, 720 s of CPU |
| `rejection` | as under Figures, commit 3958d5f (the same deck) | 10 | 0.6 ms | 7,575 | 51 to 83, median 60 | 4 min 6 s, 646 s of CPU |
| `rejection` | as under Figures, commit 33a8b1f | 10 | 0.6 ms | 7,575 | 58 to 108, median 73 | 5 min 1 s |

The time a run is measured from the writing of the deck to that of the record, three runs at a time on a machine with six to seven of its eight cores busy, and is close to the run's CPU. The CPU of the whole command includes signoff's extraction of the block and the scripts. A chopped millisecond takes about 50 s in the offset bench and 100 to 120 s in the rejection bench at `reltol=1e-4`, against the 38 s of the plan's cost table, which gives the two benches 12 and 5 core-minutes. They took 12 and 11 core-minutes here.

## Known limits

- `vn_sigma_db`, the spread that `chop` prints, assumes independent bins and reads 0.58 dB where ten repeats measured 0.95 to 1.47 dB. The cause is not found.
- The block's chopped noise reads 0.8 to 1.9 dB above the sizer's folded prediction, and NEF (4.95 at sf_cold at aa81035, 5.36 at ss_cold at a629be1) lies above the sizer's target of 4.0. The sizer's noise model is not corrected here.
- `noise_static` still finds its operating point by Sparse alone, which is how `chop` met a false point at ff_hot. A false point there would read as a large density error, not as a pass, but it is not checked against the rails.
- The CI took 32.5 min on two cores at aa81035, 40.6 min at a629be1 and 52.2 min at df994cd with the same benches on a slower day of the same machine, so its margin under 45 minutes depends on the machine's speed, and a further bench on the block needs a cost cut first.
- The block is 5,000 um2 above the plan's estimate, though under the limit.
- Antenna rules are not run by the sign-off, and the long metal 1 clock columns (about 90 um at the left edge) and the metal 3 channel have not been checked for them.
- The 1 um distance and the shields cover the top's own wiring. The clock and signal tracks inside `chopper_in` keep their drawn pitch of 0.8 um.
- The top has no substrate ring of its own. Each cell keeps its own ring tied to `vss`.
- The rejection figures are lower bounds, shown to hold against a tighter setting on 20 samples at tt, not proved for every record. The least resolution of 2 nV was set at `reltol=1e-4`; at `reltol=3e-4` each record's own resolution rules where it is larger. The three-sigma statistic over bounds is not itself a bound on the statistic of the true figures.
- At the cold corners the operating point still needs gmin stepping from the start of tt. No run of 594 threw a body out of range with node damping, but that is a count, not a proof, and a run that meets it is voided and its row reads as not measured.
- Only `vdd` is stepped. `vddl` and the 1 uA into `ibias` are held.
- The rejection deck runs at `reltol=3e-4` to fit the two-core CI, so its figures are lower bounds of 110 to 121 dB where `reltol=1e-4` resolved 115 to 129 dB.
- The input-referred figures use the predicted chopped gain, which lies 0.26 dB above the gain that `tone` measured at tt, so `vos_uv` and `ripple_uv` read 3 % low and the rejection figures 0.26 dB high.
- The offset and rejection benches run at tt only, as their rows ask.
- The ripple row is missed by a factor of 60 until the ripple filter is built.
