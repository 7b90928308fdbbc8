# evenpitch-bridge design

The bridge carries signals between CML and 1.2 V CMOS on IHP SG13G2. A lane holds a CMOS-to-CML transmitter, a CML-to-CMOS receiver, their bias cell, a tapered inverter chain on the receiver output and a tap at each end, and it is exactly one row high. Every shape comes from our own leaf cells. Python describes each cell, writes Magic Tcl and runs Magic in batch, and the schematic netlist, the Verilog model and the LEF come from the same description.

This document describes what is built. The parts not built yet are listed at the end with the rules they must meet, and each has a row in `signoff/pending`.

## Leaf cells built

| cell | function | devices | width (sites) | area (um2) | kit cell of equal drive |
|---|---|---|---|---|---|
| epb_inv_1 | Y = !A | 1 NMOS and 1 PMOS finger | 3 | 5.443 | sg13g2_inv_1, 3 sites |
| epb_inv_2 | Y = !A | 2 fingers each | 4 | 7.258 | sg13g2_inv_2, 4 sites |
| epb_inv_4 | Y = !A | 4 fingers each | 6 | 10.886 | sg13g2_inv_4, 6 sites |
| epb_inv_8 | Y = !A | 8 fingers each | 10 | 18.144 | sg13g2_inv_8, 10 sites |
| epb_inv_16 | Y = !A | 16 fingers each | 19 | 34.474 | sg13g2_inv_16, 19 sites |
| epb_tap_1 | none | ties only | 2 | 3.629 | end cap |

A finger is an sg13_lv_nmos of 0.74 um and an sg13_lv_pmos of 1.185 um, both at L = 0.13 um. The ratio beta = 1.60 comes from the P:N ratio sweep on extracted layouts (report "P:N ratio of the unit inverter"), where it gives the least worst-corner difference between rise and fall and lies within 0.1 % of the least FO4 delay at every kit corner. We chose balanced edges over the last fraction of a percent of delay because the receiver chain is judged on duty cycle. The areas are those that `signoff run signoff/epb_cells.toml` reports as CELL.area_um2.

Ports follow the kit's order, outputs first, then inputs, then VDD and VSS.

| port | direction | cells |
|---|---|---|
| Y | output | inverters |
| A | input | inverters |
| VDD | supply, Metal1 rail at the top edge | every cell |
| VSS | ground, Metal1 rail at the bottom edge | every cell |

## Row template

Every cell is a whole number of CoreSite sites (0.48 um by 3.78 um) and shares rails, wells and implants with the kit's rows, so our cells and the kit's can sit side by side in either flip.

| item | drawn as |
|---|---|
| rails | Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD), across the full width |
| substrate tie | psd strip 0.30 um wide centred on y = 0, one 0.16 um contact per site |
| NWell tie | nsd strip 0.30 um wide centred on y = 3.78 um, one contact per site |
| NWell | from y = 1.75 um to 0.24 um above the NWell tie, and 0.24 um past each side |
| pSD band | y = 1.76 um to 3.60 um, 0.07 um past each side, set through the cell property MASKHINTS_PSD |
| boundary | FIXED_BBOX at (0, 0) to (width, 3.78 um), so the LEF SIZE is the abutment box and the GDS carries prBoundary |
| LEF header | CLASS CORE, SITE CoreSite, SYMMETRY X Y |

The ties are drawn as psd/psc and nsd/nsc rather than Magic's ptap/ntap, because those make Magic write nBuLay and SUBCUT. Every cell carries both ties, so the latch-up rule LU.b (20 um from N+ active to a substrate tie) holds wherever a cell is placed.

## Inverter layout

The fingers stand side by side on one NMOS and one PMOS diffusion, with a contact column between every pair of gates. The columns are 0.51 um apart, which is a 0.16 um contact, 0.11 um to each gate (Cnt.f) and the 0.13 um gate. Even columns are sources and go straight to their rail, odd columns are drains and run through the gap between the diffusions to form Y. Where a cell has more than one drain column, a Metal1 bar across the gap joins them.

| region | y (um) |
|---|---|
| NMOS diffusion | 0.52 to 1.26, two contacts per column |
| poly bar joining the gates, Y bar | 1.53 to 1.83 |
| A contact and its Metal1 pad (0.30 um wide) | contact 1.60 to 1.76, pad 1.42 to 1.94 |
| PMOS diffusion | 2.10 to 3.285, three contacts per column |

The A contact sits in the gap above the first source column, which no drain strap crosses, so the gate needs no room beyond the diffusion. This is why sixteen fingers fit in 19 sites. The drain straps and the A pad are at least 0.26 um wide, so a Via1 lands on either pin without a patch. The diffusion is centred in the cell, which leaves 0.21 um (epb_inv_8) to 0.33 um (epb_inv_16) to each side.

Magic writes the gate poly into the A pin of the LEF, because the tech declares GatPoly a masterslice layer. The LEF step removes it, and the lef check compares the result with the layout.

## End cap

epb_tap_1 is two sites of the row alone: rails, both tie strips and the NWell. It closes the wells and implants at the end of a lane and at the end of every row of the routed block, where the block's own tap script places it.

## Characterisation

The characteriser simulates the netlists that `signoff extract` writes, at the three kit corners of the specification. Every deck holds one input slew and all seven loads, with a rising and then a falling input edge, so a cell takes seven decks per corner. The decks run in a pool of workers whose size is a count (one per core by default), each in its own folder with one ngspice thread.

| item | value |
|---|---|
| corners | typ_1p20V_25C (tt, 1.20 V, 25 C), slow_1p08V_125C (ss, 1.08 V, 125 C), fast_1p32V_m40C (ff, 1.32 V, -40 C) |
| input slew (20 % to 80 %) | 10, 20, 40, 80, 160, 320 and 640 ps, as a straight ramp |
| load | 0.5, 2, 5, 10, 20, 40 and 80 fF times the drive (1 to 16) |
| delay, slew | 50 % to 50 %, and 20 % to 80 % of the output |
| energy | supply energy of each edge, less leakage, and on a rising output less the charge that the load took |
| pin capacitance | input charge over the swing at 80 ps and 10 fF per unit of drive, rising and falling |
| leakage | by input state, from the supply and from the input (gate tunnelling), in pW |

The supply energy of a single edge can be negative: when A rises, the PMOS gate-to-source capacitance pushes charge back into VDD, and the falling edge draws it again. Only the sum of a rise and a fall is a switching energy, and that is what the arcs check compares.

The Verilog models take their specify delays from the typical Liberty tables at 40 ps input slew and 10 fF per unit of drive. Figures that signoff does not simulate again (FO4 delay, input capacitance, energy and leakage in the kit comparison and the beta sweep) are checked against the Liberty tables and against a small-signal sum of the input capacitance in tests/test_30_second_opinion.py.

## Routed block

flow/loopback is a small block that takes our row cells through the flow scripts' ihp-sg13g2 platform. A PRBS7 generator (x^7 + x^6 + 1) built from the kit's cells drives a chain of epb_inv_1, _2, _4, _8 and _16, and a self-synchronising checker on the chain's inverse sets a sticky error. Our cells enter through ADDITIONAL_LEFS, ADDITIONAL_GDS and the per-corner Liberty variables, stay out of synthesis through DONT_USE_CELLS, and are kept with `(* keep, dont_touch = 1 *)`. The block's own tap script places epb_tap_1 as the end cap of every row, and its own power grid fits the small core.

| item | value |
|---|---|
| clock | 5 ns |
| core | about 55 um by 49 um at 35 % utilisation |
| instances | about 250, of which 41 are epb_tap_1 |
| run | one thread, results under build/flow/loopback, nothing committed |

An Icarus testbench runs 300 clean cycles, then forces one wrong bit after the chain and expects the error flag. It runs on the RTL and on the routed netlist. The converters and the bias cell join the block when they exist.

## Views and build

| view | made by | where |
|---|---|---|
| Magic Tcl, .mag, GDS | `python3 -m epb build` and Magic | build/ only |
| LEF and site LEF | Magic, then the LEF step | build/lef, copied to lef/ |
| schematic netlist | the cell description | build/spice, copied to spice/ |
| Verilog model | the cell description and the typical Liberty | build/verilog, copied to verilog/ |
| Liberty, three corners | the characteriser | build/lib, copied to lib/ |

`make` draws every cell into a fresh staging folder and moves the views into build/ only when every cell succeeded, so a failed build leaves build/ as it was. It then extracts the cells with `signoff extract` and characterises them. `make views` copies the LEF, netlists, models and Liberty into the committed folders, and the rebuilt check of signoff compares each committed file with its build/ copy.

## Parts not built yet

These parts are planned. Each rule below was added after a second review of the plan (cases C1 to C4 of the design review table), and each part's case stands in `signoff/pending` until its bench passes.

### Bias cell

The bias cell's stated bench prints the replica branch current and VBN at each kit corner. Rows bias_branch (7.5 uA to 50 uA, so that four times it lies inside the 30 uA to 200 uA of tx_tail) and bias_vbn (0.35 V to 0.65 V) are already in the configuration and fail until the cell exists.

### Transmitter swing

The swing of a CML wire is judged at rate, not only settled. The tx and lane benches print two figures per wire, and both must lie within 200 mV to 500 mV.

| figure | definition |
|---|---|
| swing_mv | smallest peak-to-peak excursion of each wire, over a 1010 pattern and one PRBS7 pass at 2 Gb/s, read at the end of each bit |
| swing_settled_mv | settled swing after a long run of one value |

A schematic run of the plan's transmitter at ss, 1.08 V and -40 C gave 241 mV settled but only 159 mV at the end of each bit of 1010 at 2 Gb/s, with 40 fF per wire. The plan also leaves about 188 mV at rate at ss, 1.08 V and 125 C. A smaller load with a larger tail at the same m/n does not close this. Widening the loads until swing_mv reaches 200 mV at ss and -40 C (about 0.82 um) takes the tail to about 204 uA at ff, 1.32 V and -40 C, past the 200 uA of tx_tail, and the branch past 50 uA. A larger m/n is closed too, because the settled swing already spreads 2 to 1 over the corners and ff would pass 500 mV. The bias must therefore narrow the corner spread of the swing (for example a replica bias with feedback on the swing) before the load and tail are set, and it must be centred on both slow corners. A six-corner schematic tx bench prints swing_mv, swing_settled_mv, tail_ua and the branch current side by side over a sweep of load width and m/n before layout. The bias_branch row is then set from the chosen m.

### Receiver headroom

Every headroom condition of the receiver is written for the settled, switched state, not for the balanced one. In the preamplifier the conducting input gate is at VDD and its source follows it; in the amplifier the conducting gate is at the preamplifier's high output level, VDD minus the shift. The rx bench prints the margin VDS - VDSAT - 50 mV of every saturated device in both the balanced and the switched state, at 150 mV and 500 mV input, at all six bridge corners, first on the schematic and then on the extracted cell. The level-shift structure and the preamplifier swing are settled against these margins before layout.

A schematic run of the plan's preamplifier and amplifier at ss, 1.08 V and 125 C with a settled 500 mV input gave margins of -269 mV on the conducting preamplifier device and -154 mV on the amplifier's mirror-side device. The same run gave the preamplifier tail only 4 mV of margin in the balanced state, and 0.5 um loads gave 0.64 V of preamplifier swing, above its 0.44 V limit. The receiver structure must change before layout.

### Mismatch at the minimum swing

Monte Carlo also runs the rx bench at 150 mV input, with the same 30 fixed seeds, at the typical corner and at ss, 1.08 V and -40 C. Every sample must have zero PRBS7 errors, and dcd_pct is held to the limits of mc_dcd. In the lane's Monte Carlo, every sample must also count zero errors, not only meet the duty-cycle and delay rows.

### Receiver beside a busy transmitter

A lane and a macro bench drive every RX pair from sources with a realistic output impedance (the transmitter's own load resistance and 30 fF), with data independent of TX_A. The drive level is set per corner so that the swing at the RX pins, by the swing_mv definition above, is 150 mV to 160 mV, and the bench prints that swing with a row holding it there. Each lane gets a different pattern. On epb_lane the phase between the two directions is swept over one bit in eight steps. On epb_bridge_x8, lane i gets a phase offset of i/8 of a bit, so one pass covers all eight phases, and epb_bridge_x4 takes two passes with offsets. Each transmitter is checked by its own output sense in the same pass, so the macros need no second pass. Every run must count zero errors on RX_Y.
