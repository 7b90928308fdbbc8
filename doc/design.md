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
| epb_cmos2cml_1 | YP = A, YN = !A (CML) | split, drive inverters, NMOS pair, 15 tail fingers, two rppd loads | 68 | 123.38 | none |
| epb_bias_1 | VBN | rhigh divider, replica of 5 rppd units and 3 tail fingers, amplifier, VBN diode, compensation | 242 | 439.08 | none |
| epb_cml2cmos_1 | Y = AP (CML in) | NMOS pair, tail on VBL, rhigh feeds, folded PMOS cascodes, mirrors, restoring and output inverters | 190 | 344.74 | none |

A finger is an sg13_lv_nmos of 0.74 um and an sg13_lv_pmos of 1.035 um, both at L = 0.13 um. The ratio beta = 1.40 comes from the P:N ratio sweep on extracted layouts (report "P:N ratio of the unit inverter", written by `python3 -m epb.beta`). On the FO4 bench described below it gives the least worst-corner difference between rise and fall (0.4 ps), while the least mean FO4 delay lies near beta = 1.6 and is 1.7 % to 1.9 % faster, depending on the corner. We chose balanced edges over that delay because the receiver chain is judged on duty cycle. An earlier sweep chose 1.60 on a bench whose input edge came from a copy at fanout 1. That edge was too fast, and it turned the sign of rise minus fall at beta = 1.6. The areas are those that `signoff run signoff/epb_cells.toml` reports as CELL.area_um2 (on commit 946b8a0), and the inverters' equal the kit's at every drive.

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
| PMOS diffusion | 2.10 to 3.135, three contacts per column |

The A contact sits in the gap above the first source column, which no drain strap crosses, so the gate needs no room beyond the diffusion. This is why sixteen fingers fit in 19 sites. The drain straps and the A pad are at least 0.26 um wide, so a Via1 lands on either pin without a patch. The diffusion is centred in the cell, which leaves 0.21 um (epb_inv_8) to 0.33 um (epb_inv_16) to each side.

Magic writes the gate poly into the A pin of the LEF, because the tech declares GatPoly a masterslice layer. The LEF step removes it, and the lef check compares the result with the layout.

## End cap

epb_tap_1 is two sites of the row alone: rails, both tie strips and the NWell. It closes the wells and implants at the end of a lane and at the end of every row of the routed block, where the block's own tap script places it.

## Transmitter and bias cell

epb_cmos2cml_1 steers a tail of 12 NMOS fingers between two rhigh loads, so each wire swings down from VDD by one load times the tail current. Its input is split into a true and a complementary drive through an inverter on one branch and an always-on transmission gate on the other, and an equal inverter after each branch drives the pair. epb_bias_1 makes the tails' gate voltage VBN with a loop: a replica of a quarter of one transmitter half ends at VREP, and an amplifier holds VREP at VREF = 0.7 VDD from an rhigh divider, so the settled swing of every transmitter on that VBN is near 0.3 VDD whatever the resistor's corner.

Both cells are placed by the placement layer (epb/place.py), which puts NMOS fingers in the lower half of the row, PMOS fingers and the loads in the upper half under the pSD band, and joins each net with Metal2 straps on fixed rows. The rhigh units come from the kit's Magic generator, with EXTBlock through the cell property MASKHINTS_EXTBLOCK and nSD from a small cell that a first Magic run writes and the cell's run reads back with `gds readonly true`. The sizes, the schematic study over 18 corner combinations, the loop's step and start-up runs, the Monte Carlo and the figures of the extracted cells are in doc/circuits.md.

| port | direction | level |
|---|---|---|
| YP, YN | output | CML, high at VDD, low about 0.3 VDD below it |
| A | input | CMOS |
| VBN | input (transmitter), output (bias cell) | about 0.4 V to 0.6 V |

epb_cml2cmos_1 is placed by the same layer, 190 sites wide (91.2 um). Its order is set by the six Metal2 rows rather than by the devices. Over the tail and the pair, TAIL, VSST, FA, FB and AP each need a row, so the four feed units stand alone beside the pair with nothing beneath them (Stack alone), and the tail's gate contact sits at its end, which leaves the channel above the tail to TAIL. The cascodes and the NMOS mirrors follow, then RB1, the inverters and RB2, each feedback resistor beside its own inverter. The upper half over RB1 holds the VBP diode, and the replica's four units lie over RB2. Without an output leaf that order does not route, and a second floorplan with the diode and the replica at the end is taken.

The pair, the VBL mirror and both NMOS mirrors are common-centroid (ABBA) in one orientation. Each block of a patterned stack gets the same number of fingers, so a mirror of two 1 um fingers per device is drawn as four fingers of 0.5 um per device (AABBBBAA), and a patterned island is never reversed to share a column. No dummies are drawn, because a dummy would be a device of the schematic as well. The pair's gate wiring is short but not symmetric. AP has a contact at each end of the pair and a strap between them, AN one contact in the middle. Liberty gives AP 9.3 fF to 9.7 fF and AN 7.7 fF to 8.1 fF over the three corners, within the transmitter's 10 fF per wire.

## Characterisation

The characteriser simulates the netlists that `signoff extract` writes, at the three kit corners of the specification. Every deck holds one input slew and all seven loads, with a rising and then a falling input edge, so a cell takes seven decks per corner. The decks run in a pool of workers whose size is a count (by default one per core that the process may run on), each in its own folder with one ngspice thread. The transmitter's decks are started first, because they are the longest runs.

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

The Verilog models take their specify delays from the typical Liberty tables at 40 ps input slew and 10 fF per unit of drive.

The leaf decks take their time steps from ngspice's truncation error control, with gear integration and trtol=0.15 as signoff runs them, and a 20 ps cap (ERROR_CONTROL and LEAF_MAX_STEP_PS in epb/characterise.py). ngspice then takes short steps wherever an output moves, at every input slew and load, and long ones over the settled stretches. We ran the same decks at a uniform 0.5 ps step on the netlists that `signoff extract` wrote at commit 0bb4aeb, whose cells are the ones characterised here. Every delay and slew of the five inverters at the three corners (2940 points) in the committed Liberty lies within 1.1 % and 0.8 ps of those runs. tests/test_36_leaf_steps.py holds three points of the transition tables to the 0.5 ps step within the specification's 5 % or 2 ps.

### Transmitter decks

Each of the seven load copies of epb_cmos2cml_1 has a bias cell of its own, so a transmitter deck holds fourteen cells and is by far the slowest to run. Its delay and slew thresholds are shares of each output's own settled swing, read just before each input edge. The pair switches in some 20 ps even on a slow input ramp, so the edges need short time steps, while the settled stretches between them do not. We therefore cap the step at 20 ps and add a guide source, a PWL source at 0 V, whose corners lie two fine steps apart from the start of each input ramp to 0.7 ns after its end. ngspice lands on every corner and restarts its step at a tenth of the spacing, so over an edge no step is much longer than the fine step (a twentieth of the input ramp, within 1 ps and 4 ps) and most are well under it. The run ends 0.7 ns after the second ramp.

| item | value |
|---|---|
| settling before the first edge | 1 ns |
| first edge to second edge | input ramp plus 3 ns |
| fine step | ramp / 20, within 1 ps to 4 ps |
| fine stretch | input ramp plus 0.7 ns, at each edge |
| step cap elsewhere | 20 ps |

The characteriser reads where each output crosses its last threshold and fails if that lies past the fine stretch. At the kit corners the last crossing comes at most 0.5 ns after the ramp ends. We ran four of the decks (typ_1p20V_25C at 10 ps and 640 ps, fast_1p32V_m40C at 160 ps and 320 ps) at a uniform 0.25 ps step as well. Every delay and slew of the guided runs lies within 1.5 % of those, and nearer to them than the earlier runs with the fine step over the whole run. The largest errors are in the transitions at the smallest load, edges of 10 ps to 15 ps.

### Run cache

Every characterisation run leaves its ngspice log in build/ngspice-cache, under a key made from the deck, the contents of each netlist and model file that it includes (with the files that those include), the .spiceinit with the OSDI models it loads, and the ngspice binary. The included files enter the key by content and not by path, so a copy of the project at another path finds the same keys. A later `make char` takes the stored log of an unchanged deck instead of running it and reduces it again, so a change to the reduction in Python still shows in the tables. This is what keeps the swapped_delay_edges fault of signoff short, since signoff plants it in a copy that carries build/. A damaged entry fails the run, and `python3 -m epb char --no-cache` runs every deck.

### Receiver

The characteriser knows epb_cml2cmos_1 by its inputs. Besides VBN from its bias cell it has one pair, AP and AN, named as one signal with P and N appended, and the two wires always switch together as complements. Each wire is driven between 0.7 VDD and VDD, which is the transmitter's settled swing (RX_SWING in epb/characterise.py). The arcs check of signoff drives the inputs at the levels of the cell's entry in signoff/epb_cells.toml, so that entry must state the same levels, and tests/test_22_receiver.py compares the two.

| item | value |
|---|---|
| input slew | 20 % to 80 % of the CML swing, the same seven values as above |
| delay | from the crossing of AP and AN to Y at 50 % of VDD |
| output slew | 20 % to 80 % of VDD |
| window | the input ramp plus 2 ns after each edge, because Y reaches the heaviest load about 0.5 ns after the crossing at slow_1p08V_125C |
| bias | one epb_bias_1 per deck, shared by the seven copies; VSST at 0 V |
| pin capacitance | each wire's charge over its own swing while the other moves as its complement; VBN from one more copy whose VBN is ramped from 0 to VDD |
| static power | VDD current at the end of each window, at 80 ps and 10 fF, in the states AP&!AN and !AP&AN |
| energy | VDD charge of each window less the settled current over it, and on a rising Y less the charge that the load took |

The shared bias cell moves VBN by about 20 uV over a deck, and a deck fails if it moves by more than 1 mV. A bias cell per copy gave the same delays within 0.1 ps. The receiver's decks do not cap the step tightly. They run with gear integration and trtol=0.15, as signoff does, so ngspice takes short steps on the edges and up to 50 ps in between. On the schematic netlist this matched a 1 ps step cap within 0.1 ps in a tenth of the run time.

## FO4 bench

FO4 delay follows the field's definition: the cell under test drives four copies of itself, and its input edge looks like its own output edge. In epb/fo4.py an ideal 50 ps ramp drives two shaping copies in a row. Each shaping copy drives the next stage and three side copies, and every side copy is loaded by four more, so both shaping stages work at fanout 4 with loaded loads. The cell under test sits on a supply of its own behind a zero-volt source that reads its input charge, and it drives four copies with four more behind each. Rise and fall are named by the output edge, and delays are taken at half the supply.

| figure | how it is read |
|---|---|
| rise, fall | 50 % of the cell's input to 50 % of its output |
| input capacitance | charge into the input over one rising and one falling swing, averaged, over VDD |
| energy per transition | supply charge of the cell under test over a rise and a fall, times VDD, less leakage, halved |
| leakage | from the cell's supply, its input and its output, with the input held low and high |

The same bench serves the P:N ratio sweep and the comparison with the kit's inverters. A bench with one shaping copy that drives only the cell under test gives an input edge that is too fast and a delay that is too short, and the second-opinion test below requires it to fall more than 3 % below a long chain, where the bench above must agree with the chain within 3 %.

## Second opinions

tests/test_30_second_opinion.py checks the figures that signoff does not simulate again. It reads the extracted netlists with their parallel fingers merged (build/merged, see Receiver chain) and the committed Liberty files, and it runs epb_inv_1 and epb_inv_16 at typ_1p20V_25C and slow_1p08V_125C, except where the table says otherwise.

| figure | compared with | band |
|---|---|---|
| FO4 rise and fall, the mean too | the middle (fourth) stage of a chain of seven identical stages, each driving the next stage and three side copies loaded by four | within 3 % |
| FO4 mean of the bench with one shaping copy at fanout 1 | the same chain | more than 3 % below it, so the chain tells the two benches apart |
| FO4 rise and fall, loads replaced by a capacitor of 4 C_in | the Liberty cell_rise and cell_fall at the bench's own input slew and 4 C_in | 1.00 to 1.22 times the table, because the shaped edge has an inverter's tail where the table's ramp is straight |
| FO4 rise and fall with real loads | the same table points | 0.85 to 1.05 times the table |
| energy per transition | half the Liberty rise_power plus fall_power at that point, plus half of 4 C_in VDD squared | within 10 % |
| leakage in each input state | the Liberty leakage_power | within 1 % |
| input charge of the cell under test, over VDD | the Liberty pin capacitance | within 2 % |
| Liberty pin capacitance, typ_1p20V_25C only | a small-signal capacitance summed over 41 bias points from 0 to VDD (epb/gatecap.py) | within 3 % |
| FO4 rise and fall of a skewed inverter (0.74 um NMOS, 0.4 um PMOS), typ_1p20V_25C only | its own characterised table, into 4 C_in | rise above 1.35 times fall in both, each 1.00 to 1.25 times the table, and rise against the table's fall (and the other way round) outside that band |

The skewed inverter is drawn, extracted and characterised by the test itself, so that a swapped edge or sense cannot hide behind a balanced cell.

tests/test_32_rx_opinion.py checks the receiver's delay on its schematic netlist at fast_1p32V_m40C, 160 ps input slew and 5 fF. A plain transient of one receiver with a 1 ps step and ngspice's default integration writes its waveforms, and the test finds the AP and AN crossing and the 50 % point of Y itself. Rise and fall must each agree with the characteriser within 2 %. They differ by about 6 % at that point, so a swapped edge fails.

## Receiver chain

The receiver's output stage drives a chain of leaf inverters into the 150 fF on RX_Y. `make` runs `python3 -m epb.effort build`, which fits delay against fanout for every leaf and for the receiver at the three kit corners, chooses the chain at the typical corner by logical effort, and writes it to build/effort/rx_chain.json. The committed copy, epb/rx_chain.json, is what the rx bench and the lane read, and the rebuilt check holds it to the fresh choice. The chain has an even number of leaves, because Y already follows AP. The same step writes the effort bench's deck, a brute-force sweep of 1068 ladder chains and the chosen one, which signoff runs at the three kit corners for effort_gap. Each stage size is a small subcircuit of leaf instances, and one loop in the control block measures every chain, because signoff reads a deck in a time that grows with the square of its lines (185 s for the first form of 16,000 lines, 15 s for this one of 7,600). doc/effort.md reports the fits, the choice and the sweep, and is written by `python3 -m epb.effort_report`.

The leaves run in epb_bridge from their extracted netlists with equal parallel fingers written once with m (epb/parallel.py). Magic gives every finger a device of its own, and each device of the kit carries its own copy of the model cards, so a sweep of thirty thousand devices took about four times as long before the merge. The merged netlists give the same delays (a thousand chains read to 0.0 ps in a comparison run), and signoff holds them to the schematic as it holds its own extraction.

| figure | second opinion | band |
|---|---|---|
| tau | FO4 delay of epb_inv_1 on the FO4 bench, which should be 4 g + p times tau, near 5 | FO4 / tau within 10 % of 4 + p and between 4.5 and 5.5 |
| p of epb_inv_1 | its own drain junctions, twice its gate-drain overlaps and the wiring on Y from the merged netlist and the kit's model cards, over the measured input capacitance | fitted over estimated within 0.6 to 1.4 |
| the chosen chain's delay | the delay the fits predict for it behind epb_inv_2 | within 10 % |

These run in tests/test_35_effort_opinion.py.

## Routed block

flow/loopback is a small block that takes our row cells through the flow scripts' ihp-sg13g2 platform. A PRBS7 generator (x^7 + x^6 + 1) built from the kit's cells drives epb_cmos2cml_1, whose YP and YN drive AP and AN of epb_cml2cmos_1, and the receiver's Y runs through a chain of epb_inv_1, _2, _4, _8 and _16 into a self-synchronising checker that sets a sticky error. Both converters keep the sense of the data and the chain has five stages, so the checker takes the chain's inverse. One epb_bias_1 gives VBN to both converters. Our cells enter through ADDITIONAL_LEFS, ADDITIONAL_GDS and the per-corner Liberty variables, stay out of synthesis through DONT_USE_CELLS, and are kept with `(* keep, dont_touch = 1 *)`. The block's own tap script places epb_tap_1 as the end cap of every row, and its own power grid fits the small core.

The three CML cells are fixed by the tap script before the grid is drawn, each in the first gap between taps that holds it, in rows taken from the middle of the core outwards. The receiver's tails return through VSST, a Metal1 pin inside the cell. A global connection puts VSST on VSS, and a step after the grid (tie_vsst.tcl) draws a Metal1 strip from every VSST piece down to the cell's own VSS rail where the drop clears the cell's other Metal1, so the block's LVS sees the tails on VSS. A ground net is never routed, so without the strips VSST would stay open in the layout.

Our LEFs carry no cut layers. Where a pin joins its own Metal1 to its own Metal2, a router via dropped on the Metal1 merged with the cell's Via1 (V1.a, M2.c1), so the tap script also blocks Via1 over every such overlap of a fixed cell, grown by the cut spacing (pin_cuts.tcl). The router then reaches those pins on their Metal2.

| item | value |
|---|---|
| clock | 5 ns |
| core | about 7,400 um2 at 25 % utilisation and aspect ratio 0.3, so that a row holds the receiver |
| instances | about 530 in the routed DEF, of which 38 are epb_tap_1, placed 160 um apart in a row |
| run | one thread, results under build/flow/loopback, nothing committed |

An Icarus testbench runs 300 clean cycles, then forces one wrong bit after the chain and expects the error flag. It also checks on every cycle that AN is the complement of AP, because the receiver's model reads AP alone. It runs on the RTL and on the routed netlist.

## Views and build

| view | made by | where |
|---|---|---|
| Magic Tcl, .mag, GDS | `python3 -m epb build` and Magic | build/ only |
| LEF and site LEF | Magic, then the LEF step | build/lef, copied to lef/ |
| schematic netlist | the cell description | build/spice, copied to spice/ |
| Verilog model | the cell description and the typical Liberty | build/verilog, copied to verilog/ |
| Liberty, three corners | the characteriser | build/lib, copied to lib/ |

`make` draws every cell into a fresh staging folder and moves the views into build/ only when every cell succeeded, so a failed build leaves build/ as it was. It then extracts the cells with `signoff extract` and characterises them. `make views` copies the LEF, netlists, models and Liberty into the committed folders, and the rebuilt check of signoff compares each committed file with its build/ copy.

## CI budget

CI must end within 60 minutes on 2 cores. The plan gives each step a budget, and we keep each step as run counts times measured seconds per run, so a new bench is costed before it is added. The figures below are from the clean-clone CI run of commit 482e504 (`.ci/run` under `taskset -c 0,1` with an empty HOME), which passed in 3093 s. Other simulations shared the machine on its remaining cores during that run.

| step | measured | budget |
|---|---|---|
| `make`: draw 10 s, extract 2 s, characterise 327 s, effort fits 116 s, routed block 121 s | 576 s | 6 min, with the effort fits under the effort study's 6 min |
| tests: venv 17 s, pytest 219 s (708 tests), block simulations 5 s | 241 s | 4 min |
| `signoff run signoff/epb_cells.toml` (faults 103 s, arcs 98 s) | 202 s | 8 min |
| `signoff run signoff/epb_bridge.toml`: drawn checks 49 s, spec 1715 s, faults 358 s | 2072 s | 30 min |

The make step is 100 s over its budget without the effort fits. Characterisation runs 153 decks worth 655 core-seconds, of which the transmitter's 24 decks take 262 s (each copy has a bias cell of its own and a 1 ps step over the fastest input edge), the receiver's 21 decks 201 s and epb_inv_16's 21 decks 96 s. Since then `make` runs the effort fits and the routed block side by side after characterisation, because the flow keeps to one thread, and the two took 194 s together against 237 s one after the other (a clean `make` of this Makefile on commit b60d70b, on two cores that other jobs shared). The leaf decks now step by error control (Characterisation). The five inverters' decks at the three corners took 108 core-seconds in that form, against 220 with the step capped at a twentieth of the input ramp, in runs on the extracted netlists of commit 0bb4aeb, each form run two decks at a time on two cores while the other cores ran the same kind of load.

The spec check of epb_bridge is the largest item. Seconds per run are the time from the deck to its last file in build/signoff/epb_bridge/spec, one ngspice thread each, and two runs go at once.

| bench | runs | seconds a run at 482e504 | core-seconds | after this change |
|---|---|---|---|---|
| tx, 12 corners | 12 | 42.8 | 513 | about 22 s a run at a 10 ps cap, 264 |
| rx, 12 corners, 2 swings, and rx_tail at the deck's swing | 36 | 13.9 | 501 | unchanged |
| effort, 1068 chains and the chosen one a deck, three kit corners | 3 | 243 | 730 | unchanged |
| mc_tx, 30 samples at two points | 60 | 15.2 | 912 | about 8 s a run at a 10 ps cap, 480 |
| mc_rx, 30 samples at two points | 60 | 11.2 | 672 | unchanged |
| total | 171 | | 3328 | about 2650 |

The clean-clone CI run of commit b60d70b, the first with the 10 ps cap, passed in 2783 s on two cores that other jobs shared: `make` 586 s, tests 217 s, epb_cells 201 s and epb_bridge 1778 s (drawn checks about 45 s, spec 1451 s, faults 327 s). Its tx runs took 24.3 s and its mc_tx runs 9.0 s on average, so the spec check's runs came to 2829 core-seconds (effort 797, rx 557, mc_rx 643).

The clean-clone CI run of commit f868509, with the effort fits and the routed block side by side and nothing else on the machine, passed in 2918 s: `make` 528 s (characterisation 332 s, effort fits and routed block together 184 s), tests 249 s, epb_cells 224 s and epb_bridge 1917 s (spec 1536 s, faults 380 s). Its runs were about 10 % slower than those of b60d70b (rx 17.6 s against 15.5 s a run), so epb_bridge is at its 30-minute budget in one run and 117 s over it in the other, and `make` is still 168 s over its 6 minutes.

The clean-clone CI run of commit 946b8a0, the first with the leaf decks on error control, passed in 3099 s while our other simulations ran on the machine's remaining cores: `make` 572 s (characterisation 333 s), tests 284 s (venv 25 s, pytest 253 s with one file after another), epb_cells 252 s and epb_bridge 1990 s (spec 1592 s, faults 385 s). Characterisation took no less wall time than before although the leaf decks take half their core-seconds, because the transmitter's decks end the pool. The tests now run in two processes, each test file whole in one of them (TEST_JOBS in the Makefile), which took pytest from 245 s to 151 s on two cores of the same machine during that run.

Each effort deck spends about 34 s reading its netlist, 55 s expanding the subcircuits of 6300 instances and 29 s on its operating point before 149 s of transient (ngspice's own figures on a copy of the typical deck). A .nodeset for every chain node made the operating point slower, so it was not kept. The bridge's faults take 358 s, most of it the rx_errors run of the crossed-input fault, which runs the rx bench at 24 points on one core.

The benches still to come were costed at about 3,470 core-seconds on schematic decks at a 20 ps cap (DR35: the lane at six corners 156, the rate list 505, the x4 and x8 macros 1,872, the lane Monte Carlo 780 and the crossed-input fault's lane run 156). On extracted netlists the runs so far took 1.2 to 1.4 times their schematic time (doc/receiver_bench.md, Time step), so these benches would add about 35 to 40 minutes on 2 cores to an epb_bridge step that already takes about 29 minutes with the 10 ps cap. That does not fit, so before they are added the cost per run must fall: the macro bench needs a settled operating point and one PRBS7 pass, and the effort deck's parse and expansion time and the transmitter's characterisation decks are the next places to cut.

## Parts not built yet

These parts are planned, and each has a row in `signoff/pending` until its bench passes. The sizes in the plan come from schematic studies and are a starting point. The rules below come from the design review table (cases C1 to C4 and rows DR15 to DR19) and from the transmitter's study, and every figure they name is a limit or a run of ours.

The built receiver already misses four of the lane's rows by its own figures on the extracted cell, from the clean-clone CI run of commit 482e504 (doc/circuits.md, Extracted cell and Mismatch), so the lane will not meet them with this receiver:

| row | limit | the receiver alone |
|---|---|---|
| lane_delay | at most 600 ps | rx_delay reads 724 ps at ss, -40 C with the worst-case resistor at 150 mV |
| lane_dcd | within 3 % | the rx bench reads down to -3.73 % |
| mc_dcd | 3 sigma within 5 % | rx_mc_dcd reaches 11.4 % at ss, -40 C with the worst-case resistor |
| mc_delay_spread | sigma at most 10 ps | at ss, -40 C with the worst-case resistor rx_delay has a mean of 740 ps and reaches 856 ps over 29 samples, so its sigma is at least 21 ps (35.1 ps in the same samples of the clean-clone CI run of bac6385) |

### Receiver

The receiver's inputs sit within 75 mV to 250 mV of VDD, so every pair device that conducts in the settled, switched state has its gate at VDD. The plan's receiver is therefore a folded stage. An NMOS pair takes RX_P and RX_N directly and draws its current through rhigh feed resistors, so its drains stay a few hundred millivolts below VDD in every state. PMOS common-gate devices fold the rest of each feed's current down into NMOS mirrors, and each cascode is split so that two complementary outputs are formed. Each output drives a restoring inverter with an rhigh resistor across it, which holds the inverter's input at its own switching point at balance. The pair's tail runs from VBL, a node at half the current density of VBN, because the stack cannot afford VBN's density at 1.08 V.

| rule | from |
|---|---|
| Every headroom margin is printed by the rx bench in the balanced state and in both settled switched states, at 150 mV and 500 mV, at all corners, and must be at least 0. Only a device whose drain is the rail-to-rail output, or a pair device carrying under 5 % of the tail, is excluded, and the bench lists the exclusions. | C1, DR2 |
| The output port is a node that no feedback resistor loads, so that it settles within 10 % of a rail with static inputs at ss 125 C and ss -40 C at every resistor corner. | DR17 |
| Stage 1 and the chain are sized at the corner where rx_delay binds (ss, -40 C, worst-case resistor), counting the resistor-loaded stage 1 as the slow stage it is. | DR18 |
| The tails return through a port of their own, tied to VSS in the lane, and the rx bench reads rx_tail there. | DR19 |
| Each input loads its wire with at most about 20 fF, because the transmitter's swing at rate at ss, -40 C with the worst-case resistor was 245 mV with 20 fF and 132 mV with the plan's 28-finger pair (doc/circuits.md). | transmitter study |
| Monte Carlo loads the MOS and the resistor mismatch sections, and the feeds and the cascode-gate replica are sized for matching. Beside the NMOS sentinel stands a resistor sentinel, a pair of rppd units of 0.5 um by 10 um at 20 uA. | DR15 |

A schematic run of the first plan's preamplifier and amplifier at ss, 1.08 V and 125 C with a settled 500 mV input (benches/review/op_case1_preamp_ss125.sp and op_case1_amp_ss125.sp) gave margins of -269 mV on the conducting preamplifier device and -154 mV on the amplifier's mirror-side device, which is why that structure was dropped.

### rppd resistors

Every resistor that sets a swing, a drop or a bias is to become the kit's rppd. We drew a throw-away analog cell of four rppd units (two of 1 um by 9.2 um, two of 0.5 um by 10 um) through epb/magic.py with the generator taken from each device's model (`magic::gencell sg13g2::rppd NAME w W l L guard 0 bar 0 vias 0 doports 0`) and ran `signoff run --only drc,lvs,pex` on it at commit d2919c2. The cell and its scripts were not kept. Magic writes pSD (0.18 um round the poly) and SalBlock by itself, and no nSD, which is right for rppd. It writes no EXTBlock, and lvs then finds no rppd at all ("the resistor ... has no EXTBlock (111/0), so it is no device"), while drc still passes. With EXTBlock painted as the poly grown by 0.18 um in the first Magic run, exactly as for rhigh but without the nSD rectangles, drc, lvs and pex pass, with "c" and with "rc" parasitics. The generator's heads are 0.43 um long, as for rhigh, so the placement layer's head and contact values hold. The generators now draw every rppd unit this way: epb/magic.py calls the generator named by the device's model, and the first Magic run paints EXTBlock for every resistor and nSD for the rhigh units only.

The kit's model gives R = 2 x 35 Ohm um / w + rsh l / (w + 0.012 um) at 27 C, with rsh = 260, 234 and 286 Ohm per square at res_typ, res_bcs and res_wcs, +170 ppm/K on the body and -950 ppm/K on the heads. The extracted units read 2433.6 Ohm (1 um by 9.2 um) and 5218.1 Ohm (0.5 um by 10 um) at res_typ, equal to the formula within 0.001 %, and Magic's own label is 0.4 % to 1.7 % low because it leaves out the heads. Two 0.5 um by 10 um units at 20 uA each differ with a sigma of 1.35 mV over 30 seeds under res_typ_mismatch, against 1.32 mV from the model's coefficients (1.5 %um on rsh, 0.01 um on w and l). Note that the kit draws each mismatch term as 1 plus a unit normal, so a single unit in a mismatch run reads about 0.3 % high (5232.7 Ohm against 5216.7 Ohm over the 30 seeds). Differences between units are not affected.

### Mismatch at the minimum swing

Monte Carlo also runs the rx bench at 150 mV input, with 30 fixed seeds, at the typical corner and at ss, 1.08 V and -40 C. Every sample must have zero PRBS7 errors, and dcd_pct is held to the limits of mc_dcd, which the built receiver already misses (above). In the lane's Monte Carlo, every sample must also count zero errors, not only meet the duty-cycle and delay rows (case C2).

### Receiver beside a busy transmitter

A lane and a macro bench drive every RX pair from sources with a realistic output impedance (the transmitter's own load resistance and 30 fF), with data independent of TX_A (cases C3, R2 and R3). The drive level is set per corner so that the swing at the RX pins, by the swing_mv definition above, is 150 mV to 160 mV, and the bench prints that swing with a row holding it there. Each lane gets a different pattern. On epb_lane the phase between the two directions is swept over one bit in eight steps. On epb_bridge_x8, lane i gets a phase offset of i/8 of a bit, so one pass covers all eight phases, and epb_bridge_x4 takes two passes with offsets. Each transmitter is checked by its own output sense in the same pass. Every run must count zero errors on RX_Y.

