# Top cell

`chopamp` is the whole block: the chopper clock driver (`clkgen` and two `levelshift`), the input modulator `chopper_in`, the preamplifier `preamp` and the output demodulator `chopper_out`. Its cells are connected as in the chopped `tone` bench. Each cell is drawn, extracted and checked on its own, and again inside the top, where signoff extracts the whole block flat.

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

Every port is labelled on its metal in the top cell, on a pin shape that reaches the cell's edge. The instances' own port labels are taken out of their copies in `chopamp.gds`, because a port of one cell names another net of the top (the modulator's `outp` is `gate_p`) and two level shifters would label two nets `out`. The preamplifier keeps its inner labels (X, Y, Z and the resistor nodes), which no other cell repeats, and the top labels its own inner nets (`gate_p`, `gate_n`, `amplified_p`, `amplified_n`, the phases and the switch gates) on one of their wires, so that they keep their names in the flat extraction.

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
- the schematic's instance lines equal to the tone bench's, and fails a swapped net and an instance with a port left out,
- the block's symbol with its pins in the port order.

## Known limits

- The block is 5,000 um2 above the plan's estimate, though under the limit.
- Antenna rules are not run by the sign-off, and the long metal 1 clock columns (about 90 um at the left edge) and the metal 3 channel have not been checked for them.
- The 1 um distance and the shields cover the top's own wiring. The clock and signal tracks inside `chopper_in` keep their drawn pitch of 0.8 um.
- The top has no substrate ring of its own. Each cell keeps its own ring tied to `vss`.
- No bench runs on the top cell yet. The benches still connect the cells in their decks.
