# Preamplifier

`preamp` is a PMOS folded flipped-voltage-follower transconductor with source degeneration, after the source-degenerated flipped voltage follower of *Fully-Integrated Low-Noise CMOS Chopper Amplifiers for Portable Sensor Systems*, section 2.3.1, with the drain of the input device folded through a cascode. It runs from 3.3 V on nfet_g5v0d10v5 and pfet_g5v0d10v5 with res_xhigh_po resistors and MIM capacitors, and it is sized by `make size` from `specs/sensor_3v3.yaml`. It is laid out from Magic's device generators and klayout.db, extracted, and held at the nine corners alone and chopped between the modulators.

Each half has an input device M1 in its own n-well tied to its source X. Its drain Y carries the sink MB, which draws Ib + If. The cascode MK takes If from Y up to Z, where the source MP delivers If from `vdd`. Z drives the gate of the shunt device M5 from `vdd` to X, which carries Ib and the signal current that RS passes between the two X nodes. M7 shares the gate of M5 at M = 0.5 of its width and delivers M times the signal current into the output, where the sinks MC take it back. RL lies between the outputs in two halves, and its midpoint `cm` senses the output common mode. The gain is

    A = Meff * (RL || 2*rout) / (RS + 2*Rx),   Rx = 1/(gm5 * gm1 * Zz)

with Meff = gm7/gm5 at the drain voltages of M5 and M7, and Zz the resistance at Z. RS and RL are built from one res_xhigh_po unit of W = 1.41 um and L = 9.826 um, four units in parallel for RS and 13 in series for each half of RL, so M*RL/RS is a count of units (52, or 34.32 dB). The count is chosen for the chopped gain, which loses 0.1 to 0.3 dB to the settling of the follower loop in every chopper half period. A MIM capacitor from each Z to `vdd` compensates the follower loop.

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
- the 0.1 % settling of a differential step, the loop at Z (X loaded by RS/2) behind the output pole of RL/2 and the load;
- the chopped gain. The load capacitors sit after the demodulator and keep their charge at each chopper edge, so only the output current reverses, behind the differential follower loop with time constant tau = (CZ + Cgates)(gm1 + 2/RS)/(gm5*gm1). The demodulated mean of each half period T/2 then keeps 1 - 2*tau/(T/2)*(1 - exp(-T/(2*tau))) of the static gain.

RL comes in whole units. The sizer counts them from the target first, then takes the count, two either side of it, whose worst-corner chopped gain lies closest to 34 dB, and judges the point again with that count. The gain target applies to the chopped gain. M1, M5 and M7 are described in fingers of at most 25 um (16, 2 and 1), and the schematic carries the fingers, so its drain and source junctions are those of a fingered device.

The chopper frequency is taken from the specification and never searched. The search starts from the plan's starting point, runs through every combination of the reference stack (Ib + If), RS, the input device and the common-mode tail, and then varies the sink and source units as a pair, the input device, M5, M and RS one at a time until no change helps. The two units move together because the longer of their rows sets the width of the cell. It keeps the smallest worst-corner current among the points that meet every target at its worst corner, picked by `vitrik.corners.worst`. Where no point meets them, `make size` names the failed targets and records the best point it found.

The sizer also estimates the outline of every candidate from its cell sizes (`vitrik/size/area.py`) on the floorplan of the layout (Layout): the one or two rows of fingered devices of each block with their dummies and gaps, a channel of one track a net beside them and the block's ring, the blocks of a column stacked on their shared rings, the resistor row as long as its segments or its MIM units, whichever is longer, with a channel below and above the plates, and the bus between the columns. The cell ring adds nothing, since it lies on the block rings. A block of one row also takes the 0.1 um by which a riser pad stands out of its channel where the outermost track is a device net, as in `preamp_steer`. A generated transistor of n fingers of length L is n*(L + 0.29 um) wide plus 0.66 um as a bare nfet or 2.29 um as a pfet in its ring, and its finger width plus 0.645 um or 2.62 um high (`vitrik/layout/pitches.py`). `tests/test_area.py` holds these pitches to every thick-oxide device, resistor segment and MIM unit that Magic drew in `build/gds/devices` within 6 nm. The gaps, rings, margins and pitches are the layout's own constants, imported from its code. The count of nets in each channel and in the bus and the shift of the quad's upper row were read from the layout of commit 13bee30. The test holds the channel counts to the layout's own plan of the sized point and of the layout test's case, but the bus count and the shift must be read again when the floorplan changes. A point whose input device cannot be halved into the quad, or whose M5 and M7 fingers differ so that they cannot abut, is refused as undrawable.

The estimate and the target go into `build/sized/POINT.json` as `area_um2` and `area_target_um2`, with each block's outline under `outline`. A point over the area target ranks below every point that meets all targets and above every point that misses another one. `make size` records the best point found and fails where its estimate is over the target, printing the estimate against the target, just as it fails where an electrical target is missed.

| target (specification file) | value | held at the worst corner of |
| --- | --- | --- |
| chopped gain within the window of 34 dB | 0.3 dB | largest error |
| VDS - VDSAT of every signal-path device | at least 100 mV | smallest margin |
| chopped noise, 100 Hz to 1 kHz | at most 1.2 uVrms | largest |
| NEF | at most 4.0 | largest |
| supply current of the block with the clock driver | at most 25 uA | largest |
| settling to 0.1 % of a differential step | at most 4 us | largest |
| common-mode feedback crossover over its gate pole | at most 0.5 | largest |
| steered current off the pair's balance | at most a quarter of the tail | largest |
| estimated outline of the cell | at most 22,000 um2 | the same at every corner |

## Sizes

From `build/sized/sensor_3v3.json` of the run named under Runs.

| device | role | type | W/L (um) | current at tt |
| --- | --- | --- | --- | --- |
| M1P, M1N | input, own n-well tied to X, 16 fingers | pfet_g5v0d10v5 | 400/1 | 4.92 uA |
| MBP, MBN | sink at Y, one sink unit | nfet_g5v0d10v5 | 3/20 | 5.42 uA |
| MKP, MKN | cascode from Y to Z | nfet_g5v0d10v5 | 3/20 | 0.50 uA |
| MPP, MPN | source at Z, one source unit | pfet_g5v0d10v5 | 3/20 | 0.50 uA |
| M5P, M5N | shunt from `vdd` to X, 2 fingers | pfet_g5v0d10v5 | 50/4 | 4.92 uA |
| M7P, M7N | output, M = 0.5 | pfet_g5v0d10v5 | 25/4 | 2.54 uA |
| MCFP, MCFN | output sink, stack of three sink units | nfet_g5v0d10v5 | 3/20 each | 1.70 uA |
| MCSP, MCSN | steered output sink, three units | nfet_g5v0d10v5 | 3/4 each | 0.84 uA |
| MREF | reference, diode-connected stack of five | nfet_g5v0d10v5 | 3/20 each | 1 uA |
| MLEG, MDIODE | PMOS gate line: stack of five into two diode units | nfet/pfet_g5v0d10v5 | 3/20 each | 1 uA |
| MRSRC, MKREP, MBREP | `vbc` replica: two source units, MK replica, stack of ten | | 3/20 each | 0.49 uA |
| MTAIL, MSENSE, MREFIN | feedback tail (two units) and pair | pfet_g5v0d10v5 | 3/20, 20/2 | 0.99 uA |
| MDUMP, MLOAD | pair loads, two diode units each | nfet_g5v0d10v5 | 3/4 each | |
| MDIV1, MDIV2 | common-mode reference divider | pfet_g5v0d10v5 | 0.42/20 | 0.14 uA |
| RS1 to RS4 | degeneration, four units in parallel | res_xhigh_po_1p41 | 1.41/9.826 | 3.64 kOhm |
| RLP, RLN | load, 13 units in series each | res_xhigh_po_1p41 | 1.41/9.826 | 2 x 189 kOhm |
| CZP1, CZP2, CZN1, CZN2 | compensation from Z to `vdd`, two units a side | cap_mim_m3_1 | 22.21/22.21 each | 2.0 pF a side |

## Layout

`make devices` draws every transistor variant, the resistor segment and the MIM unit with Magic's own generators from a Tcl script, and `make layout` places and wires them with klayout.db (`vitrik/layout/preamp.py`, which builds each transistor block with the row placer of the clock cells). Units of one gate, type and size that meet drain to source are drawn as the fingers of one generated device, so a series stack is a row of abutted gates on one diffusion and parallel units share their stripes. A stripe whose net no other terminal of the cell uses stays inside the device and gets no riser. Each finger is extracted as a unit of its own, so the netlist is that of the schematic. The nfets are drawn without a guard ring of their own, and the p-tap ring of their block ties their bodies. Each pfet array keeps the generator's ring, whose n-tap ties its well.

Each block holds one or two rows facing a routing channel inside a p-tap ring, and the blocks of a column lie on one another's rings. A block of one row has its channel on one side, and the output block is placed mirrored, so that its channel and not its wells meets the quad. Every port track of a block runs on metal 3 from edge to edge. Channel tracks lie at a pitch of 0.7 um, the outermost centred 0.1 um from the edge of its row. The blocks stand in two columns on either side of one bus of metal 4 columns at a pitch of 0.7 um, one per net, 0.3 um from the blocks, and each exit meets the bus on metal 3 from its own side. The bus is ordered so that exits of the two columns at nearly one height never overlap, and the right column rises by a few tens of nanometres where no order allows that. A net without differential signal lies between the columns of the two sides of X (`vss`), of Z (`vdd`) and of the output (`tail`), and `vss` between the two outputs in the channel of the steered sinks. The seven ports run on metal 3 from edge to edge in a strip at the lowest height where no block has metal 3, which is over the upper row of `preamp_sinks` and the lower row of the quad, with the inputs at one end and the outputs at the other. The p-tap ring on `vss` around the cell lies on the rings of the blocks that reach the cell's edge and keeps the tap spacing from any block ring that it does not overlap. A right column shorter than the left one by less than two ring widths is centred on it, so that its rings at both ends overlap the cell ring. The inner nets of the bus carry labels on metal 4 and the inner nodes of RL labels on metal 1.

| block | column | rows, from the bottom | size (um) |
| --- | --- | --- | --- |
| `preamp_sinks` | left | MCFP1-3 and MBP as one device; MCFN1-3 and MBN as one device | 128.7 x 13.3 |
| `preamp_sources` | left | MPP, MDIODE1-2 and MPN as one device; MDIV1, MRSRC1, MTAIL1-2 and MRSRC2 as one device | 132.6 x 18.6 |
| `preamp_bias1` | left | the MREF stack, MKP; the MLEG stack, MKN | 127.0 x 14.7 |
| `preamp_bias2` | left | MBREP1-5, MKREP; MBREP6-10, MDIV2 | 129.7 x 13.3 |
| `preamp_passives` | left | one row of 32 segments under the four MIM units | 101.7 x 34.8 |
| `preamp_steer` | left | MCSP1-3 and MLOAD1, MDUMP1-2, MLOAD2 and MCSN3-1 as three devices, channel above | 61.8 x 9.0 |
| `preamp_quad` | right | M1P M1N; M1N M1P (quarters) | 56.3 x 61.9 |
| `preamp_output` | right | M5P and M7P as one device, MSENSE, MREFIN, M7N and M5N as one device, channel below | 61.3 x 38.5 |

The cell is 208.2 x 100.3 um (20,873 um2, `preamp.area_um2` of `signoff run signoff/chopamp.toml --only drc,lvs,pex,lef` at commit ed0cacd), of which the blocks take 17,700 um2 and the bus and the free area beside the shorter blocks the rest. The widest row, the fold sources between two dummies of 3/20 um, sets the width of the left column (132.6 um), and the bus takes 14.3 um with its gaps. The steered sinks have a block of their own atop the left column, which takes their row and its clearance off the right column, so the two columns differ by 0.5 um in height. The free area lies beside the resistor row (31 x 35 um), beside the steered sinks (71 x 9 um), beside the quad (5 x 62 um) and in the two corners that the shift of the quad's upper row leaves (15 x 28 um each). Neighbouring pfets of one body net outside the quad share one well, joined across the gap between their generator rings with n-well and the thick-oxide marker, since their rings cannot lie closer than the gate risers allow and the kit asks 2 um between separate thick-oxide wells.

The sizer's estimate (Sizing) gives the sized point the outline of the drawn cell, 208.2 x 100.255 um (20,873 um2, `area_um2` of `make size` against the GDS of `make all`, both at commit b415760), and every block its drawn size but the quad, which it takes as 51.53 um wide against 56.28 um. The output block is wider, so the quad's error does not reach the cell. For the layout test's case (`tests/cases/cells/preamp_sized.json`, M1 of 600/2 um, RS of two units and RL of 2x25) the estimate is 272.27 x 100.255 um (27,296 um2) against the 267.52 x 100.255 um (26,820 um2) drawn, 1.8 % high. There the quad sets the width of the right column, and its upper row moves by 5.75 um against the 10.5 um that the estimate takes, so the quad is estimated 87.85 um wide against 83.10 um. Every other block of the case is estimated at its drawn size. The case's figures come from `vitrik.size.area.estimate` and from the cell that `vitrik.layout.devices.build` and `vitrik.layout.cell.build` draw from the case as `tests/test_area.py` does, at commit b415760. The test holds both cells and each of their blocks within 10 % in width and height.

Each input device is split into two quarters of 8 fingers. The quarters lie crosswise in two rows (M1P, M1N below and M1N, M1P above), and the upper row repeats the lower row's places moved as a whole by the least step that leaves the channel's tracks an order (15.25 um), so the two devices share one centroid. Each quarter sits in its own n-well, 12.61 x 27.62 um, tied to its source X through the generator's n-tap ring, and both quarters of a device join at X in the channel. Every row of a matched array ends in a shorted dummy of its end device's finger and length on the row's body net: the input quad, M5 and M7 with the common-mode pair, each fixed output stack with its MB, MP with the bias diodes, and the steered sinks with the pair loads. The two rows of `preamp_sinks` are alike, so MBP and MBN lie one above the other at the same end. The stacks of the reference and the replica have no dummies.

RS and RL are one row of unit segments (1.41 x 9.826 um, no guard ring of their own) between two dummy segments whose heads are tied to `vss`: the 13 units of RLP, the four units of RS in the middle, then the 13 units of RLN. Neighbours in a string share one head through a jumper of metal 2, at the bottom and the top in turn, and the RS units join all their top heads on `xp` and all their bottom heads on `xn`, so RS and RL keep their ratio along the row. The compensation capacitor of each side is two MIM units of 22.21 um, since Magic's generator draws no unit over 30 um. The four units lie over the resistor row in the order CZP1, CZN1, CZN2, CZP2, each turned so that the contact strip of its bottom plate lies below the plate, away from its neighbours. Every plate edge lies in a gap between segments, at least 0.3 um from both, and the jumpers are on metal 2, so a plate edge crosses nothing below metal 2 (rule capm.10). The bottom heads drop on metal 2 to a channel below the plates and the top heads rise to a channel above them, which also takes the top plates on metal 4, with `vss` between the tracks of the two sides. The channel above keeps 1.4 um of metal 3 from every MIM plate, where capm.11 asks 1.34 um. The channel below keeps 0.4 um from the bottom plates' metal 3 (met3.3d, for metal 3 wider than 3 um), whose contact strips lie between it and the MIM plates. Neither the kit's KLayout deck nor Magic checks capm.10, so `make layout` runs the project's own check (`vitrik/layout/capm.py`) on every built layout, and it finds four plates and no straddle in this cell.

The guard rings and block rings are thin in contacts: the generator places tap contacts along a fifth of each side of a pfet's ring, and the block rings have a contact every 10 um with metal 1 only at their two ties to `vss`. The cell ring has a contact every 10 um only where no block ring lies under it, since two contacts that overlap in part form no legal contact, and metal 1 only at its two ties, which meet the `vss` column of the bus at the bottom and the top of the cell. With contacts all round, Magic's resistance extraction of the first layout wrote 46,472 resistors on `vss`, a mesh of the substrate between the tap contacts, and with the thin rings 4,504 of them out of 5,611.

### Extraction

Every cell is signed off on the project's own R and C extraction, which `signoff/chopamp.toml` names with `extracted`, and signoff holds each netlist to the schematic and to at least half of its own extraction's capacitance. `make extract` (`vitrik/extract.py`, `templates/magic/extract.tcl.j2`) runs one Magic process a cell on a flattened copy of its GDS: `extract all`, `extresist` on every net but `vss`, `vdd` and `vddl`, and `ext2spice` with the resistances, into `build/rc/CELL.spice` with the schematic's port order. The supply nets stay lumped, since at about 20 uA they drop well under 1 mV. Magic 8.3.629's `extresist` moves coupling capacitance to ground and drops the ground capacitance of unlabelled nets, so the capacitors come from the capacitance-only netlist of the same extraction: a capacitor to a lumped net is spread over the subnodes of a split net by their area, and a coupling between two split nets sits between their nearest subnodes. Each cell keeps exactly the wiring capacitance of Magic's capacitance-only extraction.

Magic splits every net into many small pieces, 16,783 resistors in the preamplifier, most of them on the bias lines and on X, and on the first layout's mesh `step` at tt took 201.6 s of CPU against 15.4 s with capacitance only. The extraction therefore takes out each subnode that no device terminal, port or label uses by the star-mesh transform, fewest neighbours first, as long as the resistors that the transform puts between the subnode's neighbours are no more than those that it takes away. The transform is exact at DC, so every resistance between the nodes that remain is kept, and the network stays as sparse as Magic wrote it. A subnode that is taken out hands its capacitors whole to the neighbour that it is most strongly joined to, so the total capacitance is unchanged. A piece of wire that reaches no device or port fails the extraction. The clock cells label every inner track on metal 3, so the nets that the clock benches name in `.nodeset` keep their names, and the `step` deck sets the outputs and `cm` to the input common mode as its first guess, without which the operating point of the resistive netlist overflowed in a body of RL at tt. The resistive matrices are larger, so the sign-off asks ngspice for KLU (`options = "klu"` in `signoff/chopamp.toml`), and the `.noise` decks of `noise_static` ask for the Sparse solver again, since ngspice runs `.noise` with no other.

| cell | devices | Magic's resistors | nodes | resistors kept | nodes kept | capacitors | wiring capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `chopper_in` | 24 | 624 | 458 | 112 | 92 | 205 | 112.4 |
| `chopper_out` | 12 | 40 | 50 | 40 | 38 | 94 | 70.1 |
| `clkgen` | 58 | 321 | 301 | 177 | 172 | 443 | 302.9 |
| `levelshift` | 14 | 163 | 126 | 31 | 33 | 108 | 64.2 |
| `preamp` | 141 | 16,783 | 11,300 | 1,015 | 600 | 1,438 | 2446.2 |

The table comes from `make extract` on the build of commit 1dae0fc. `tests/test_extract.py` holds the metal 1 resistance of a drawn wire to its hand figure (0.125 Ohm a square from Magic's tech file, times 400 squares, 50.0 Ohm; read 50.000 Ohm), a series pair to its sum, a star of three resistors to its delta by hand, the resistances of a mesh between three of its nodes to those of the whole mesh, a hub that would add resistors and stays, and the move of a capacitor to the nearer end with the two resistors in either order, and it fails a missing layout, a Magic error, a port that differs from the schematic and a wire that reaches nothing.

The two `step` and `tone` decks at tt were run side by side with `signoff sim` on the build of commit 1dae0fc, one with the R and C netlists and KLU as signed off, the other from a configuration without `extracted` and KLU, which simulates signoff's capacitance-only extraction with the default solver. Each run had a core of its own (`taskset`) while two fault copies of the sign-off ran on the machine, so the two saw the same load:

| reading at tt | C only | R and C |
| --- | --- | --- |
| static gain, `step` (dB) | 34.316 | 34.203 |
| common-mode overshoot at X (%) | 1.374 | 1.380 |
| differential settling (us) | 3.509 | 3.502 |
| `step` CPU (s) | 12.8 | 17.9 |
| chopped gain at 1 mVpp, `tone` (dB) | 34.027 | 33.917 |
| chopped gain at 4 mVpp (dB) | 34.027 | 33.916 |
| THD at 4 mVpp (%) | 0.0031 | 0.0043 |
| `tone` time points in 2.25 ms | 15,857 | 15,187 |
| `tone` CPU (s) | 116.4 | 162.2 |
| CPU per chopped ms (s) | 51.7 | 72.1 |

The wiring resistance lowers the gain by 0.11 dB, static and chopped alike, because the wiring between the RS units and the sources of the input pair adds to RS. It leaves the step response as it was. The resistive netlists cost 1.4 times as much CPU in both benches. Both tone runs cost more per chopped millisecond than the 39.6 s of the C-only deck under Cost of the chopped run, which was measured on a less loaded machine.

In the layout of 20,873 um2 the extracted capacitance from X to `vss` is 118.6 fF at `xp` and 123.3 fF at `xn`, and 236.7 and 237.5 fF from X to every other net, against 234 and 237 fF in the dense layout and 296 and 304 fF in the first layout. In the dense layout the top-plate tracks of the two sides ran side by side above the resistor row and their bus columns were neighbours, which put 39.1 fF between `zp` and `zn`. With `vss` and `vdd` between them, 24.7 fF remain. Each output holds about 44 fF more than in the dense layout (166 against 123 fF), from the channel of the steered sinks and the tighter channels and bus. These figures are sums over signoff's capacitance-only netlist of `preamp` from the run named in Layout. The n-well of the two quarters at each X, estimated by hand from the generator's well (the quarter's diffusion, 8 fingers of 1 um with nine stripes of 0.29 um, plus 1.0 um at each side and 1.31 um at each end, at Magic's 120 aF/um2), is 83.6 fF (`vitrik.size.preamp.well_capacitance`, held to the drawn wells by `tests/test_preamp_layout.py`). The rest is wiring. The sizer's compensation rule keeps its allowance of 400 fF of n-well and wiring at X, above what the extraction holds.

## Predicted figures

The sizer's predictions per corner, the worst corner of each target in bold.

| corner | gain, static (dB) | gain, chopped (dB) | chopped noise (uVrms) | NEF | current with the clock driver (uA) | least VDS - VDSAT (mV) | settling (us) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 34.37 | 34.18 | 0.577 | 3.38 | 20.83 | 269 (MK) | 3.09 |
| ss_cold | 34.39 | 34.27 | 0.514 | **3.89** | 20.96 | 209 (MK) | 3.23 |
| ss_hot | 34.31 | 34.05 | **0.726** | 3.20 | 20.64 | 287 (MK) | 3.82 |
| ff_cold | 34.41 | 34.26 | 0.471 | 3.57 | 20.95 | 262 (MK) | 2.58 |
| ff_hot | 34.32 | 33.99 | 0.694 | 3.05 | 20.66 | 339 (MK) | 3.82 |
| sf_cold | 34.42 | **34.29** | 0.492 | 3.72 | **20.96** | **118 (MK)** | 2.89 |
| sf_hot | 34.33 | 34.04 | 0.710 | 3.12 | 20.64 | 195 (MK) | 3.88 |
| fs_cold | 34.38 | 34.25 | 0.489 | 3.70 | 20.95 | 353 (MK) | 2.88 |
| fs_hot | 34.30 | 34.01 | 0.709 | 3.12 | 20.66 | 430 (MK) | **3.88** |

Operating point, effective mirror ratio, time constant of the differential loop and shares of the chopped density (%):

| corner | X (V) | Y (V) | Z (V) | `vbc` (V) | Meff/M | Rx (Ohm) | loop time constant (ns) | input pair | RS | MB | MP | M5 | M7 | MC | RL |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.563 | 1.640 | 2.153 | 3.183 | 1.020 | 2 | 270 | 38 | 16 | 36 | 2 | 1 | 2 | 4 | 1 |
| ss_cold | 2.752 | 1.611 | 2.015 | 3.202 | 1.027 | 2 | 174 | 31 | 18 | 35 | 1 | 2 | 4 | 8 | 1 |
| ss_hot | 2.399 | 1.646 | 2.250 | 3.157 | 1.015 | 3 | 368 | 41 | 16 | 34 | 2 | 1 | 2 | 3 | 1 |
| ff_cold | 2.661 | 1.643 | 2.099 | 3.204 | 1.024 | 2 | 216 | 36 | 16 | 37 | 1 | 1 | 2 | 5 | 1 |
| ff_hot | 2.307 | 1.683 | 2.335 | 3.160 | 1.013 | 3 | 475 | 45 | 13 | 36 | 2 | 1 | 1 | 2 | 0 |
| sf_cold | 2.795 | 1.659 | 1.974 | 3.202 | 1.028 | 3 | 193 | 33 | 17 | 36 | 1 | 1 | 3 | 7 | 1 |
| sf_hot | 2.442 | 1.700 | 2.209 | 3.157 | 1.016 | 4 | 416 | 43 | 14 | 35 | 2 | 1 | 2 | 2 | 1 |
| fs_cold | 2.617 | 1.596 | 2.140 | 3.204 | 1.023 | 1 | 189 | 33 | 18 | 36 | 1 | 2 | 3 | 7 | 1 |
| fs_hot | 2.264 | 1.631 | 2.376 | 3.160 | 1.012 | 3 | 411 | 43 | 14 | 35 | 2 | 1 | 2 | 2 | 1 |

The least margin is that of MK at the cold corners, where Z sits lowest because M5 needs its largest gate voltage. MB and the input pair share most of the chopped noise, MB through 1/gm1 of about 10 kOhm.

## Extracted figures

`signoff run signoff/chopamp.toml` holds the R and C netlist of `preamp` (Extraction) at the nine corners with five benches, and the chopped bench carries the R and C netlists of the clock cells and modulators too. The figures below hold the layout of 20,873 um2 and come from the hand run of the sign-off named under Runs. Each worst corner is in bold.

`devices` runs `.op` in `benches/fixtures/preamp.spice` and holds gm/ID of every device biased in saturation with IC from 0.01 to 10 against the all-region fit at its own current and size (row `gmid_prediction`, at most 10 %). MB and the output stacks run above IC = 10 and the lower devices of each stack are in triode, so the row does not hold them. `noise_static` runs `.noise` with a 4kT/R element across every kit resistor that carries current, sized from a probe of its geometry at the corner, and compares the input-referred density with the sizer's prediction at 100 Hz, 1 kHz, 20 kHz and the white floor at 100 kHz (row `noise_prediction`, at most 2 dB). The dummy segments of the resistor row have both heads on `vss` and take no element. The densities are simulated / predicted in nV/rtHz.

| corner | gm/ID error, worst device (%) | density error, worst check (dB) | 100 Hz | 1 kHz | 20 kHz | white floor (100 kHz) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 7.40 | 0.48 | 104.7 / 110.6 | 40.9 / 42.8 | 19.6 / 19.6 | 17.7 / 17.4 |
| ss_cold | 7.35 | **0.63** | 100.8 / 108.4 | 38.8 / 41.3 | 17.4 / 17.5 | 15.3 / 15.1 |
| ss_hot | **8.70** | 0.55 | 116.3 / 123.9 | 46.7 / 49.0 | 24.6 / 24.6 | 22.7 / 22.4 |
| ff_cold | 7.66 | 0.50 | 95.0 / 100.7 | 36.5 / 38.2 | 16.2 / 16.1 | 14.2 / 13.8 |
| ff_hot | 8.41 | 0.50 | 113.6 / 120.3 | 45.4 / 47.4 | 23.6 / 23.5 | 21.7 / 21.3 |
| sf_cold | 7.13 | 0.54 | 98.2 / 104.5 | 37.7 / 39.7 | 16.8 / 16.8 | 14.7 / 14.4 |
| sf_hot | 8.51 | 0.49 | 115.4 / 122.2 | 46.2 / 48.2 | 24.1 / 24.1 | 22.2 / 21.9 |
| fs_cold | 7.17 | 0.54 | 97.5 / 103.7 | 37.5 / 39.4 | 16.7 / 16.7 | 14.7 / 14.4 |
| fs_hot | 8.59 | 0.54 | 114.3 / 121.7 | 45.9 / 48.1 | 24.1 / 24.0 | 22.2 / 21.8 |

The prediction reads high at low frequency at every corner, where flicker dominates. The largest gm/ID errors are the tops of the reference stacks (3 um wide, against the 6 um of the tables) and M7 in moderate inversion.

### Chopped gain and distortion

`tone` (`build/benches/tone.spice`, read by `benches/tone.py`) places `preamp` between `chopper_in` and `chopper_out`, clocked by `clkgen` and two `levelshift` from a 40 kHz `clk`, with the 1 kOhm source resistors, 1 uA into `ibias` and 2 pF on each output. Every cell is the extracted one. A differential tone of 1 kHz runs at 1 mVpp from 0.25 ms, and a second source adds 3 mVpp in phase from 1.25 ms, so the record of 2.25 ms holds one whole period at each amplitude. The script takes the Fourier series of the differential source and output over each period by the trapezoid rule on the simulator's own time points. The gain is the part of the output in phase with the source at the fundamental, over the source. An output with no in-phase part above -60 dB reads -60 dB, so that an inverted or broken chopper fails the gain row instead of voiding the run, and the phase is printed beside it. The source must hold its nominal amplitude within 1 % and leak under 1 % into other harmonics, which fails a window that is not one whole period. THD takes harmonics 2 to 10 of the 4 mVpp period. `gain_pred_err_db` is the absolute difference to the sizer's chopped gain at the corner. A run in which a node leaves the rails fails whole (Soundness of the chopped run, below).

| corner | predicted chopped (dB) | chopped gain (dB) | error (dB) | phase (degrees) | gain at 4 mVpp (dB) | THD at 4 mVpp (%) | THD at 1 mVpp (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 34.18 | 33.92 | 0.26 | -0.28 | 33.92 | 0.0043 | 0.0120 |
| ss_cold | 34.27 | 34.05 | 0.22 | -0.27 | 34.05 | 0.0040 | 0.0057 |
| ss_hot | 34.05 | 33.73 | 0.33 | -0.37 | 33.73 | 0.0034 | 0.0046 |
| ff_cold | 34.26 | 34.02 | 0.23 | -0.23 | 34.02 | 0.0028 | 0.0134 |
| ff_hot | 33.99 | **33.66** | 0.32 | -0.34 | 33.66 | **0.0057** | 0.0066 |
| sf_cold | 34.29 | **34.06** | 0.22 | -0.24 | 34.06 | 0.0028 | 0.0054 |
| sf_hot | 34.04 | 33.72 | 0.32 | -0.35 | 33.72 | 0.0051 | 0.0050 |
| fs_cold | 34.25 | 34.02 | 0.23 | -0.24 | 34.02 | 0.0027 | 0.0065 |
| fs_hot | 34.01 | 33.68 | **0.33** | -0.35 | 33.68 | 0.0046 | 0.0051 |

On the R and C netlists the gain lies 0.22 to 0.33 dB below the sizer's chopped prediction, most at the hot corners, and 0.21 to 0.45 dB below the static gain of the same netlist (`step`, below), which is the loss of the follower loop's settling in each half period. The 4 mVpp period reads the same gain within 0.002 dB. The wiring resistance takes about 0.11 dB (Extraction): the dense layout with capacitance only read 33.79 to 34.18 dB, and the first layout 33.77 to 34.16 dB in CI at commit 19bc8bf.

### Soundness of the chopped run

The `tone` deck of commit b15366b (250 Hz, 8.25 ms, `trtol=1`, a 1 us step limit) does not finish at fs_cold. Rerun by hand with every node saved, it reaches the `clk` edge at 4731.25 us with a step of 182 ns, and the next step of 0.39 ns puts the inner nodes of the RL string at -328 V and +150 V, with 476 V across the body of one segment, the outputs of the preamplifier at 4.7 V and `cm` beyond 1 MV. The run then crawls until ngspice stops it with a time step too small at 4756.25 us. The failing deck was reduced by hand runs at fs_cold to 5 ms:

| deck | result | time points | CPU (s) |
| --- | --- | --- | --- |
| the CI deck as it is | leaves the rails at 4731.25 us, aborts at 4756.25 us | 38,774 | 351 |
| every res_xhigh_po body replaced by a linear resistor of its simulated value (14.56 kOhm) with the same two parasitic capacitors | within the rails to 5 ms | 40,773 | 198 |
| the kit's resistors, the clock driver replaced by ideal phases (2 ns edges, 20 ns apart) | within the rails to 5 ms | 20,974 | 59 |

The jump therefore lies in the body of res_xhigh_po, a behavioural resistor whose value depends on the voltage across it. The kit's voltage coefficient lowers the value of one unit from 14.56 kOhm at 0 V to 6.9 kOhm at 40 V and to a few hundred ohms near 100 V (a DC sweep of one unit at fs_cold). The inner nodes of RL are loaded by nothing but these bodies, their heads and a few femtofarads, so a Newton iterate that puts tens of volts across one segment meets a far smaller resistance and can settle on a state that no supply can drive. The state is numerical, not a latch of the circuit: the same deck with linear bodies is sound, the time of the jump moves with the tolerances (4.76 ms at `trtol=1`, 5.2 ms at `trtol=2` in the previous session's runs, 5.33 ms with a 0.25 us step limit, design review F1), and the state it reaches holds nodes of a polysilicon string hundreds of volts away from every supply. No part of the design changes, and the case stays as a test: `tests/test_tone_step_benches.py` gives the reader a record with `cm` at -35 V, and records 10 mV inside and outside the rail bound at either rail.

Every chopped run is now bounded. `benches/tone.py` fails a run in which `outp`, `outn`, the preamplifier's outputs, either X or `cm` leaves the rails by more than 0.3 V, and names the first such node and its time, so a false solution never reads as a figure. The deck also puts a time point 50 ns ahead of every `clk` edge with a second pulse source into a resistor, so that no long flat step runs into an edge.

The recipes below were run on the short form (1 kHz, 2.25 ms) at all nine corners and some on a record of 8.25 ms with the same tone, which holds 660 `clk` edges. The gain is compared with the reference at `trtol=1` with the time points ahead of the edges. Time points are at tt. All runs are hand runs of the extracted decks that signoff wrote at commit 19bc8bf, eight at a time on eight cores, so their CPU times are not comparable with the table under Cost.

| recipe | 2.25 ms, nine corners | 8.25 ms, nine corners | largest gain difference to the reference (dB) | largest THD at 4 mVpp (%) | time points at tt in 2.25 ms |
| --- | --- | --- | --- | --- | --- |
| `trtol=1`, no point ahead of the edges | sound | sound at fs_cold (the one corner run) | 0.0014 | 0.026 | 17,543 |
| `trtol=1`, 50 ns ahead (reference) | sound | not run | 0 | 0.0063 | 21,600 |
| `trtol=2`, 50 ns ahead | sound | not run | 0.0002 | 0.0065 | 17,949 |
| `trtol=3`, 50 ns ahead (chosen) | sound | sound | 0.0003 | 0.0065 | 15,903 |
| `trtol=5`, 50 ns ahead | sound | sound | 0.0003 | 0.0066 | 13,978 |
| `trtol=7`, 50 ns ahead | sound | fs_hot leaves the rails at 2456.27 us (`amplified_p` at 4.32 V), the other eight sound | 0.0008 | 0.014 | 13,257 |
| `trtol=7`, 50 ns ahead, `.option newtrunc` | not run | run at fs_hot to 2.47 ms only: leaves the rails at the same time point | | | |

At `trtol=7` the jump came at 19 ns after the edge, inside the burst of the level shifters with steps of 2.5 ns, so short steps alone do not prevent it. The bench runs at `trtol=3`: it was sound over the longer record at every corner, two settings away from the one that failed, and its gain lies within 0.0003 dB of the reference. `trtol=5` was sound too and takes 12 % fewer points, but sits next to the failing setting. On the dense layout's netlist the same setting stayed within the rails over 8.25 ms at all nine corners too. The deck of b15366b at fs_cold with the time points ahead of the edges stayed within the rails to 8.25 ms at `trtol=1` (83,887 time points) and at `trtol=3` (60,791). Settings tried before and not repeated here: a 0.5 us step limit, `rshunt=1e12`, Gear integration and `reltol=1e-4` (previous session, all read a wrong gain at fs_cold), and `.option xmu=0.4` and 200 fF across each half of RL (design review F1, no help).

The THD that the time step leaves is the figure of the 1 mVpp period, where the circuit's own distortion is sixteen times smaller than at 4 mVpp for a third harmonic and four times for a second: at `trtol=3` it read 0.0017 to 0.0103 % against 0.0020 to 0.0065 % at 4 mVpp on the first layout, and reads 0.0018 to 0.0195 % against 0.0020 to 0.0060 % on the dense one, so the THD figure of the bench is the floor of the simulation, at least 50 times below the 1 % stretch row. The reference setting leaves the same floor, and `trtol=7` twice it.

### Cost of the chopped run

A chopped millisecond is the unit of cost. The two `tone` decks at tt, as signoff writes them, were run by hand side by side, each pinned to a core of its own, on a machine otherwise running four `noise_static` runs, so that both saw the same load:

| deck | record | time points | points per ms | points within 20 ns after a `clk` edge | points per edge in all | CPU (s) | CPU per chopped ms (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| commit b15366b: 250 Hz, `trtol=1` | 8.25 ms | 63,823 | 7,736 | 66.5 | 96.7 | 396.0 | 48.0 |
| commit 19bc8bf: 1 kHz, `trtol=3`, 50 ns ahead of each edge | 2.25 ms | 15,903 | 7,068 | 42.9 | 88.4 | 89.0 | 39.6 |

The short form costs 18 % less per chopped millisecond and 4.4 times less per run. The 8.25 ms deck with the points ahead of the edges and `trtol=3` (Soundness, above) took 60,791 points at fs_cold, against 60,932 with the 1 kHz tone, so the faster tone adds nothing, and part of what the looser tolerance saves is spent on the points ahead of the edges, about 23 a `clk` edge at `trtol=1` (21,600 against 17,543 points in 2.25 ms). The CPU per point on this machine (6.2 ms before, 5.6 ms after) is higher than in the runs behind the plan's cost table (4.5 ms), so the 25 s per chopped millisecond that the table needs is missed by either measure: 39.6 s here, or about 32 s at the table's 4.5 ms a point.

Most of the cost lies in the clock driver's edges. On a rising `clk` edge the steps fall to 0.05 to 0.1 ns while the divider, the NAND latch and each level shifter switch, in two bursts about 15 ns apart, and the falling edge, which moves only the input stage of `clkgen`, takes a third as many points. With ideal phases in place of `clkgen` and the level shifters, the same deck at fs_cold took 59 s for 5 ms against 351 s for 4.76 ms with the extracted driver (Soundness, above, both on a loaded machine). A looser `trtol` removes points at the edges, but `trtol=7` was not sound over a longer record. One time point ahead of each edge and one in the middle of each flat part (a triangle source) cut the points at tt to 12,009, but the 1 mVpp period then read 0.096 % of THD against 0.004 %, so the time step in the flat parts had grown too coarse, and that setting is not used. A point 20 ns ahead in place of 50 ns saved 1 %. The sign-off now runs KLU (Extraction). On the dense layout's R and C netlists the `tone` deck at tt took 18,077 time points with KLU against 18,093 with the default solver and 114 s of CPU against 154 s (hand runs of the deck that signoff wrote, side by side), so KLU takes no more steps at the edges and saves a quarter of the CPU there.

### Step response

`step` (`build/benches/step.spice`, read by `benches/step.py`) runs `preamp` unchopped with the same sources and loads. A differential step of 1 mV at 5 us is read at X (xp - xn) for overshoot and at the outputs (outp - outn) for settling. An input common-mode step of 1 mV at 25 us is read at X ((xp + xn)/2) for overshoot. A current step of 100 nA into both outputs at 45 us is read at `cm`, the midpoint of RL, for overshoot and settling. Each step edge takes 1 ns and each reading a 20 us window. Overshoot is the peak past the final value, the mean of the window's last 2 us, over the step's own size. Settling is the time after the step at which the reading re-enters a band of 0.1 % of the step for the last time. A window whose last 2 us still move by more than the band counts as not settled and reads its whole 20 us. `overshoot_pct` is the worst of the three overshoots (row `overshoot`, at most 10 %) and `settle_us` the slower of the two settlings (row `settle`, at most 5 us). `static_gain_db` is the settled change of outp - outn over the change of the recorded differential source across the same window (row `static_gain`, 33 to 35 dB). It is taken signed, so an inverted output fails the run, and an input step more than 1 % off 1 mV or an output that has not settled in the window fails it too. The deck no longer adds 400 fF at each X, since the extraction carries the wells and wiring.

The table holds the layout of 20,873 um2 on its R and C netlists, from the sign-off run named under Runs.

| corner | differential step at X (%) | common-mode step at X (%) | output step at `cm` (%) | differential settling (us) | output common-mode settling (us) | static gain (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.00 | 1.38 | 0.06 | 3.50 | 1.26 | 34.20 |
| ss_cold | 0.00 | 1.15 | 0.08 | 3.68 | 1.12 | 34.26 |
| ss_hot | 0.00 | 1.48 | 0.35 | **4.43** | 2.19 | 34.15 |
| ff_cold | 0.00 | 1.28 | 0.00 | 2.88 | 1.48 | 34.23 |
| ff_hot | 0.00 | **1.68** | 0.01 | 4.11 | 1.59 | **34.11** |
| sf_cold | 0.00 | 1.18 | 0.03 | 3.28 | 1.22 | **34.27** |
| sf_hot | 0.00 | 1.56 | 0.21 | 4.21 | 2.08 | 34.15 |
| fs_cold | 0.00 | 1.21 | 0.00 | 3.26 | 1.39 | 34.23 |
| fs_hot | 0.00 | 1.53 | 0.05 | 4.21 | 1.46 | 34.11 |

The first layout, in the CI run named under Runs, overshot by 2.00 % at most (ff_hot), settled in 4.14 us at the slowest (ss_hot) and read the same static gain within 0.01 dB. The dense layout of 24,018 um2 settled 0.25 to 0.34 us slower at the hot corners (4.39 us at ss_hot) and no longer overshot on the differential step, with 39.1 fF between the two Z nodes. The layout of 20,873 um2 settled another 0.03 to 0.07 us slower at every corner with capacitance only (4.45 us at ss_hot, `signoff sim signoff/chopamp.toml step` at commit ed0cacd), though the coupling between the Z nodes fell to 24.7 fF. Its largest change at the nodes of the differential loop is the 44 fF more at each output (Extraction), about 2 % of the 2 pF load. No run has separated the two. The R and C netlists settle up to 0.05 us faster than the capacitance-only ones, and never slower.

On the schematic with the 400 fF allowance at each X the input common-mode step overshot by up to 9.6 % (ff_hot), and on the extracted cell it overshoots by 1.7 % at most, which is what the sizer's rule (crossover at a quarter of the pole at X) gives with two poles alone. The common-mode loop does not ring, so the compensation keeps its 2.0 pF, and the slowest settling is 4.43 us at ss_hot. The static gain lies 0.13 to 0.21 dB below the sizer's static prediction (34.30 to 34.42 dB), of which about 0.11 dB is the wiring in series with RS. A hand run of the first layout's extracted netlist at tt read 34.3156 dB from this bench, 34.3156 dB from `.ac` at 1 Hz to 1 kHz and 34.3155 dB from `.op` at plus and minus 0.5 mV, so the reading agrees with two other simulations. Hand runs of the schematic deck at ff_hot, with the netlist edited, showed how the overshoot follows the capacitance at X:

| change at ff_hot, schematic with 400 fF at X | common-mode overshoot (%) | differential settling (us) |
| --- | --- | --- |
| none | 9.6 | 3.75 |
| M1 in one finger of 400 um | 12.4 | 3.66 |
| 100 fF more at each X | 12.4 | 3.77 |
| 100 fF more at each Z | 9.3 | 3.92 |
| CZ of 2.5 pF, M1 in 24 fingers | 8.5 | 4.42 at the slowest corner |
| CZ of 3.0 pF, M1 in one finger | 9.5 | 5.01 |
| one unit of 14.6 kOhm in series with each CZ, M1 in 24 fingers | 9.9 | 3.88 |
| MK of 10/2 um, M1 in one finger | 13.6 | 3.77 |
| 200 fF at each Y | 146 (oscillates) | |

### Transient noise

The rest of `noise_static` proves the trnoise source that the chopped bench will use. A second `.noise` run drives an AC current source between `xdut.xp` and `xdut.xn`, across RS, with the same 4kT/R elements, and reads the input-referred current density. `vitrik/trnoise.py` fits S(f) = Sw + K/f^a to it from 50 Hz to 100 kHz by least squares of the relative misfit, with Sw and K solved for each exponent a and a searched from 0.3 to 1.7. The kit's flicker has an exponent of 0.886 at every corner, where a pure 1/f part would miss the density by up to 19 % at single frequencies. The fit misses by 0.02 % rms.

One trnoise current source across RS then carries the fit in two transients of the unchopped cell with no other noise source: 200 ms at NT = 40 us for 100 Hz to 1 kHz (5000 noise samples, the interpolation costing 0.05 dB at 1 kHz), and 5 ms at NT = 2 us, exactly as the chopped bench sets it, for 10 kHz to 60 kHz (10 ms until commit c2e3788; the CI run at commit 3056506 read a spread of 0.21 dB at tt, and 5 ms leaves about 0.30 dB, under a fifth of the 2 dB row). trnoise draws a gaussian sample of rms NA every NT and joins the samples by straight lines, so its one-sided density is 2*NA^2*NT, and the white amplitude is NA = sqrt(Sw/(2*NT)). Its flicker part filters samples of rms NAMP by (1 - z^-1)^(-a/2), which gives K = 2*NAMP^2*NT^(1 - a)/(2*pi)^a, read from the ngspice source and held by a second simulation of the source alone into a resistor. The output record is resampled at NT/2 and its band power taken by Welch's method with seven Hann segments at half overlap, after a start of 50 NT. The band power of the `.noise` output density is the reference. `trnoise_err_db` is the worse band's absolute error (row `trnoise_check`, at most 2 dB), and `trnoise_err_sigma_db` its one-sigma spread, 10/ln(10)*sqrt(2/n) with n the degrees of freedom of the estimate.

| corner | white (A2/Hz) | flicker at 1 Hz (A2/Hz) | exponent | 100 Hz to 1 kHz (dB) | 10 kHz to 60 kHz (dB) | trnoise_err_db | sigma (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.08e-23 | 4.57e-20 | 0.887 | +0.32 (0.40) | -0.28 (0.21) | 0.32 | 0.40 |
| ss_cold | 1.17e-23 | 3.26e-20 | 0.887 | +0.20 (0.40) | +0.04 (0.21) | 0.20 | 0.40 |
| ss_hot | 2.66e-23 | 4.24e-20 | 0.887 | -0.84 (0.40) | +0.13 (0.21) | **0.84** | 0.40 |
| ff_cold | 1.8e-23 | 5.21e-20 | 0.887 | -0.30 (0.40) | -0.09 (0.21) | 0.30 | 0.40 |
| ff_hot | 4.38e-23 | 7.29e-20 | 0.886 | +0.62 (0.40) | -0.15 (0.21) | 0.62 | 0.40 |
| sf_cold | 1.42e-23 | 4.06e-20 | 0.887 | -0.21 (0.40) | -0.12 (0.21) | 0.21 | 0.40 |
| sf_hot | 3.35e-23 | 5.5e-20 | 0.886 | +0.13 (0.40) | +0.10 (0.21) | 0.13 | 0.40 |
| fs_cold | 1.42e-23 | 4e-20 | 0.887 | -0.26 (0.40) | -0.15 (0.21) | 0.26 | 0.40 |
| fs_hot | 3.34e-23 | 5.37e-20 | 0.886 | -0.42 (0.40) | -0.50 (0.21) | 0.50 | 0.21 |

The low band holds about 235 degrees of freedom (0.40 dB) and the high band about 840 (0.21 dB). trnoise does not repeat from run to run, so every figure is a fresh draw. Ten runs of the bench at tt outside CI at NT = 40 us, on the netlist and header of the CI run named under Runs, gave a figure of 0.43 dB on average with a standard deviation of 0.17 dB (0.21 to 0.75 dB); the low band read +0.09 dB on average (standard deviation 0.46 dB) and the high band -0.18 dB (0.29 dB). Ten earlier runs with the low band at NT = 20 us, on the extracted netlist of the same layout, gave a figure of 0.32 dB on average with a standard deviation of 0.20 dB (0.09 to 0.79 dB); the low band read -0.24 dB on average (standard deviation 0.21 dB) and the high band -0.17 dB (0.20 dB). The source's own droop at NT = 2 us, the sinc^4 of the linear interpolation, costs about 0.1 dB at 60 kHz, and nothing corrects it.

`tests/test_trnoise.py` holds the white amplitude to a hand figure for a given density and NT, where a wrong NT would cost a factor of sqrt(10), the flicker amplitude the same way, the fit to synthetic densities, the band power to sines and white records of known power, the spread to repeated records, and a short run of the source alone against the density it is set for.

### Fault

`halved_degeneration` (`tests/faults/halved_degeneration.patch`) makes the sizer hand the cells twice its count of RS units, so the schematic and the layout have RS halved while RL keeps its units. `signoff run` builds the copy with `make size cells netlists devices layout views extract`, extracts it and runs `step` on it for the row `static_gain`, which nine short unchopped runs judge where nine chopped `tone` runs would lengthen the serial tail of the faults. In the run named under Runs the copy read 39.97 to 40.17 dB on its R and C netlists, 5.9 dB above the sound cell at every corner, and the fault was caught. The chopped gain row would fail too, but it is not run on the copy.

## Runs

The figures of the layout of 20,873 um2 on its R and C netlists come from `signoff run signoff/chopamp.toml -j 6`, run by hand on the build of commit 1dae0fc (`make all`) on eight cores shared with other work, in 12.8 min. Its lock, DRC, LVS, PEX, LEF and three faults passed, and every row that it ran was met except `noise_prediction` and `trnoise_check`, because the `noise_static` run at tt failed: the operating point of its low-band transient overflowed in a body of RL, an error that the bench refuses. The bench now gives the outputs and `cm` the common mode as a first guess, as `step` does, and `signoff sim signoff/chopamp.toml noise_static -j 6` on the bench of commit 33b91f2 ran it at the nine corners, met both rows and gave the density and trnoise tables. The layout itself was first checked on its own tree with `signoff run signoff/chopamp.toml --only drc,lvs,pex,lef` and `signoff sim signoff/chopamp.toml step -j 3`, with capacitance only. The clock cells come out of `make layout` as before except for the labels of their inner tracks. The sizes and predictions come from `make size` at commit 19bc8bf, the same point as at commit 7f37bd4: the noise target of 1.2 uVrms moved nothing, since NEF binds first. The area target of 22,000 um2 moved nothing either. `make size` at commit b415760, with the estimate on the floorplan of the layout of 20,873 um2, meets every target and records the same design, sizes, predictions and worst corners as the `make size` of `make all` at commit 961fbdd, which had estimated the same point at 23,127 um2 and recorded the area as missed. Its estimate is 20,873 um2, 1,127 um2 under the target. The same search with the target lifted (`vitrik.size.preamp.size` with `preamp.area_target` read as 10^12 um2, at commit b415760) returns the same design, sizes and predictions, so the target does not bind. With a copy of the specification file whose target is 20,000 um2, `python3 -m vitrik size` at commit b415760 recorded the same point and exited 1 with its estimate of 20,873 um2 against the target. On the dense layout's floorplan, `make size` at commit 4e8c946 recorded the design of commit b8f929e unchanged with an estimate of 24,018 um2, because no point that the search reached met the other targets inside 22,000 um2. A hand judgement at that commit (`vitrik.size.preamp.judge` on the recorded design with sink and source units of 3/12 um) shows what fitting would cost: the shorter rows fit the cell in an estimated 20,579 um2, but NEF rises from 3.89 to 4.58 at ss_cold, the chopped noise from 0.726 to 0.823 uVrms at ss_hot and the least margin falls from 118 to 99 mV at sf_cold, so it misses NEF and headroom. The extracted figures of the dense layout come from `signoff run signoff/chopamp.toml`, run by hand on eight cores on the tree of commit 973a13d after `make all`. It ended SIGNOFF OPEN, with lock, DRC, LVS, PEX, LEF and the three faults passed and the spec open on pending rows only, in 11.2 min. The first layout's figures and the CI times in the README come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 19bc8bf with an empty HOME and the shared folder beside it, which ended SIGNOFF OPEN in 26.8 min on two cores (`make all` 135 s, `signoff run` 1296 s, tests 175 s); in that run the nine `tone` runs took 94 to 134 s each and the nine `noise_static` runs 70 to 88 s, two at a time. The short `tone` deck at `trtol=3` was also run by hand over 8.25 ms at the nine corners on the dense layout's netlist and stayed within the rails at every one. The reductions, recipes and costs of the chopped run and the comparisons of extractions, integration settings and compensation variants are hand runs outside CI, as stated where they appear.

`tests/test_size_preamp.py` holds the static gain expression to an AC run of the sized schematic at 100 Hz within 0.3 dB at tt, fs_hot and ss_cold (design review, O1), the loss of the chopped gain to a hand figure, the count of RL units to the worse corner in either order, and the noise expression against `.noise` of the plan's starting point at tt within 1 dB. `tests/test_area.py` holds the pitches to the generated devices, the area estimate of the sized point and of the layout test's case to their drawn cells within 10 %, in total and block by block, the channel net counts to the layout's own plan of both, the sinks block, the steered sinks' block of one row and the resistor row to hand figures from the pitches, and the growth of each block with its sizes. It fails a point 22 um2 over the target and keeps one 22 um2 under it, ranks a point over the target below one that meets it in either order, and fails a missing or garbled pitch, size or device GDS. It runs the `size` command with the sizers replaced by stubs that return a point 22 um2 over the target, which must exit 1 with the estimate and the target, also where the point lists no miss, a point 22 um2 under it, which must exit 0, and a point without an estimate, which must fail. `tests/test_preamp_layout.py` builds the layout from a sized case and holds the quad's common centroid and wells, the resistor strings, the stacks drawn as abutted units, the bare nfets inside a tied p-tap ring, the MIM units over whole segments with no straddle, the ports, the substrate ring's ties, the cell ring's clearance of the block rings just inside and just past each limit, the quiet nets between the two sides of X, Z and the output in the bus, between the top-plate tracks and between the outputs of the steered sinks, the mirrored output block and the well estimate. `tests/test_waveform.py` and `tests/test_tone_step_benches.py` hold the tone reading to a sine fitted by least squares on the same samples, and the step readings to second-order responses of known overshoot and settling, with cases just past each row's limit and garbled records.

## Misses and limits

- The sizer's estimate takes the shift of the quad's upper row as 10.5 um, where the placer finds 15.25 um at M1 of 400/1 um and 5.75 um at 600/2 um, so a quad that sets the width of the right column is estimated up to about 5 um off in width (Layout).
- The cell is 20,873 um2 (first layout 47,600 um2, dense layout 24,018 um2), within the target of 22,000 um2. About 2,900 um2 of it stays free beside the resistor row, beside the steered sinks and the quad and in the quad's corners (Layout), since no block is narrow enough to fill those places without a column of its own.
- The layout of 20,873 um2 settles in 4.43 us at ss_hot on its R and C netlists, against the limit of 5 us. The cause of the 0.06 us that it lost to the dense layout with capacitance only is not separated.
- The R and C netlists read 0.11 dB less gain than capacitance only, static and chopped, from the wiring in series with RS, which the sizer does not count. The chopped gain keeps 0.66 dB to the limit at ff_hot.
- The extraction hands the capacitance of each subnode that it takes out whole to one neighbour, which keeps the total but moves it along the wire by up to one removed piece. No bench has been run on Magic's unreduced R and C netlists of this layout to bound what that moves.
- The sizer's gm and VDSAT come from tables at W = 6 um; every device of the cell is drawn at 3 um or wider, where the kit's current per width is within 6 % of the table's, except the divider (0.42 um), whose current the sizer reads 25 % low.
- The flicker coefficients of MB (about 36 uA per square) are extrapolated beyond the extraction's 10 uA per square along the last decade's slope.
- The compensation rule keeps its 400 fF allowance at X, above the extracted 300 fF, and holds only the pole at X.
- The prediction of the chopped gain reads up to 0.25 dB high at the hot corners.
- THD at these levels is the floor that the time step leaves (up to 0.01 % at 1 mVpp), not the circuit's distortion.
- The trnoise source reads about 0.1 dB low at 60 kHz from its own interpolation.
- The chopped run is sound by measurement, not by construction. The kit's resistor body admits a false solution after a clock edge, `trtol=7` met it at fs_hot 2.46 ms into a longer record, and the rail bound is what keeps such a run from reading as a figure. On the R and C netlists of the layout of 20,873 um2 the recipe stayed within the rails at the nine corners over 2.25 ms in the sign-off run, but the record of 8.25 ms was not repeated on them.
- A chopped millisecond of the `tone` deck at tt cost 39.6 s of CPU with capacitance only on a lightly loaded machine, and 72.1 s on the R and C netlists against 51.7 s with capacitance only side by side on a loaded one (Extraction), all above the 25 s that the plan's cost table needs for the top cell (Cost of the chopped run). The chopped benches of the top cell do not fit CI's budget at this cost.
- The chopped noise is a prediction until the `chop` bench exists; `noise` and `supply_current` stay pending.
