# Transmitter and bias cell

The transmitter (epb_cmos2cml_1) turns a CMOS input into a CML pair that swings down from VDD. An NMOS pair steers a tail current between two rppd loads. The bias cell (epb_bias_1) makes VBN, the gate voltage of that tail, with a loop that holds the swing of a replica at 0.3 VDD. The settled swing of every transmitter on the same VBN then follows VDD and not the resistor's process or temperature, which only moves the tail current and the load time constant.

Both cells are described once in epb/cml.py (class Sizes), and the schematic netlists, the layouts and the benches read the same record. The tables below come from the runs named with each. The schematic study is made by `make study` (`python3 -m epb.benches study`) at commit ed91f8e and the Monte Carlo by `python3 -m epb.benches mc` at commit 4ea5267, whose cells and benches are the same (only the delay's definition changed since, and the Monte Carlo table holds no delay). The extracted runs come from `signoff run signoff/epb_bridge.toml` at commit ed91f8e. The reasons for the sizes quote figures from exploratory runs of the same schematic bench at single points while sizing. Those runs changed one size at a time, their scripts were not kept, and they are marked (sizing run) where they appear.

## Transmitter

| part | devices (W by L per finger) | role |
|---|---|---|
| split inverter | 2 NMOS fingers of 0.74 um, 2 PMOS fingers of 0.47 um, L = 0.13 um | N1 = !A |
| transmission gate | 2 NMOS fingers of 0.5 um (gate at VDD), 2 PMOS fingers of 0.75 um (gate at VSS) | N2 = A, delayed as the inverter is |
| drive inverters | two equal inverters of one NMOS finger of 0.75 um and one PMOS finger of 1.0 um | AT = A from N1, AB = !A from N2 |
| pair | one finger of 1 um by 0.13 um a side | AB on the YP side, AT on the YN side |
| tail | 15 fingers of 1 um by 0.5 um on VBN | 120 uA to 190 uA over corners |
| loads | one rppd unit of 1 um by 8.8 um a side, over the NWell | 2.33 kOhm at typical by the kit's model |

The cell is 68 sites wide (32.6 um).

The plan split A with an inverter on one side and a transmission gate on the other, straight into the pair. On the schematic that split left a duty-cycle error spread of 3 % to 4 % across corners, and no sizing of the inverter, the gate or a pair of cross-coupled keepers brought the spread under 2.7 % (sizing runs). The pair turns on when its rising gate passes the tail node plus a threshold, which is late in the edge. On one side that edge comes from the inverter and on the other from the transmission gate, and the two move differently over corners. With an equal inverter between each branch and the pair, both gates are driven by the same kind of stage, and the spread fell to about 1 %. The extra stage costs about 50 ps at ss, -40 C (sizing runs).

The split's PMOS is set on the extracted cell, because the drawn wiring loads AT more than AB and slows its rising edge. With the rhigh loads, two pair fingers and two drive fingers a side, 0.55 um brought the extracted error to -0.28 % to +0.63 %. The rppd cell drives one pair finger from one drive finger a side, and with 0.55 um its extracted error reached -1.24 % at ss, -40 C (DR38). 0.47 um centres it, and the extracted table below gives the result. A floorplan with equal wires on both branches would be the better cure, and the placement layer could not route the ones we tried with rhigh.

### rhigh and rppd

The loads and the replica's units are rppd. With rhigh, the sheet resistance spreads by 25 % each way over the resistor corners and falls by 2300 ppm/K, so with the swing held at 0.3 VDD the tail spread from 78 uA to 180 uA. The tail binds tx_tail where the resistor is lowest (ff, -40 C and ss, 125 C with the best-case resistor), and the slowest edge binds where it is highest (ss, -40 C with the worst-case resistor), so the rhigh cell met tx_delay with about 10 fF of receiver input a wire and 4 ps to spare. rppd spreads by 10 % and moves by +170 ppm/K, so the same swing takes 120 uA to 190 uA and the load can be lower where the delay binds.

A load of 1 um by 8.8 um is 2.33 kOhm at typical. One pair finger and one drive finger a side are about 22 ps faster at ss, -40 C than two and two on the schematic, because the drive inverter then sees a smaller gate and the pair's gate edge is steeper. Fifteen tail fingers with a replica of three keep the replica branch under bias_branch at ff, -40 C with the best-case resistor (38 uA, against 47 uA with twelve fingers and four units) and keep VBN at ss, 125 C away from the top of bias_vbn. The divider stays rhigh. Its ratio sigma under mismatch is 7.5 per mille over 30 seeds at tt, about 8 mV to 10 mV of swing sigma, which leaves the worst Monte Carlo swing well inside the rows, and an rppd divider of 0.5 um by 13 um units (1.1 per mille) did not place in the bias cell's floorplan (sizing runs).

| figure | rhigh cell (commit ed91f8e) | rppd cell |
|---|---|---|
| loads | 1 um by 1.85 um, 3.05 kOhm typical | 1 um by 8.8 um, 2.33 kOhm typical |
| resistor body area, transmitter and bias cell | 11.1 um2 (6 units of 1.85 um2) | 61.6 um2 (7 units of 8.8 um2) |
| transmitter width | 56 sites (26.9 um) | 68 sites (32.6 um) |
| bias cell width | 187 sites (89.8 um) | 242 sites (116.2 um) |
| tail current over the 18 combinations, schematic | 78 uA to 180 uA | see the study below |
| receiver input a wire at tx_delay 240 ps, ss, -40 C, worst-case resistor, schematic | about 9 fF | about 57 fF (45 fF gives 225 ps) |
| slowest edge on the extracted cells with the receiver as load | 246 ps (10 fF stand-in) | see the extracted table |

### Receiver input budget

The bench loads each wire with 30 fF of wire and the receiver itself (epb_cml2cmos_1 on the same VBN, its extracted netlist under signoff), so the budget follows the drawn pair. With capacitors standing in for the receiver at ss, -40 C with the worst-case resistor, the schematic rppd cell gave 199 ps at 30 fF, 217 ps at 40 fF and 225 ps at 45 fF a wire, with the swing at rate at 290, 274 and 265 mV and the tail at ff, -40 C at 187 uA (sizing runs of `epb.benches.run_tx` with `receiver_ff`). The sweep below is the same on the netlists that signoff extracted from the cells of commit 482e504, from `python3 -m epb.benches budget --extracted FOLDER`, at ss, -40 C with the worst-case resistor. The plan's receiver pair (28 fingers of 1 um by 0.2 um a side) would load each wire with about 55 fF, and a 16-finger pair of 1 um by 0.13 um about 43 fF at 150 mV and 30 fF to 34 fF at the transmitter's own swing (sizing runs of the receiver study).

| receiver input per wire (fF) | swing_mv | tx_delay_ps |
|---|---|---|
| 20 | 283 | 196.2 |
| 25 | 276 | 204.7 |
| 30 | 269 | 213.3 |
| 35 | 263 | 221.9 |
| 40 | 255 | 230.5 |
| 45 | 246 | 239.0 |
| 50 | 238 | 247.6 |

On the drawn transmitter the slowest edge stays at or under 240 ps, 10 ps inside tx_delay, with up to 45 fF a wire, and every swing stays above 230 mV. The re-sized receiver may therefore load each wire with up to about 45 fF.

## Bias cell

| part | devices (W by L per finger) | role |
|---|---|---|
| divider | 10 equal rhigh units of 0.5 um by 2 um, 3 above VREF and 7 below | VREF = 0.7 VDD, 68 kOhm in all |
| replica | 5 rppd load units in series (as the transmitter's), a 0.2 um switch with its gate at VDD, 3 tail fingers on VBN | a fifth of a transmitter half, ending at VREP |
| amplifier pair | 4 fingers of 0.3 um by 2 um a side | VREF on the mirror's diode side, VREP on the output side |
| amplifier mirror | 4 PMOS fingers of 1 um by 2 um a side | |
| amplifier bias | NMOS 0.15 um by 0.5 um on VBN, with NMOS 0.15 um by 4 um whose gate is at VDD | keeps the loop out of the zero-current state |
| output | 4 PMOS fingers of 1 um by 0.5 um from VG into one NMOS diode finger of 1 um by 0.5 um | VBN |
| compensation | rhigh 0.5 um by 2 um (6.8 kOhm) from VG to 4 PMOS gates of 1 um by 4 um with source, drain and well at VDD | the dominant pole at VG, with a zero |

The cell is 242 sites wide (116.2 um). The five replica units take 48 um of the upper half, and the divider and the amplifier pair fill the lower half, so the plan's 40 to 80 sites are not reached.

The replica has 3 of the 15 tail fingers and 5 load units in series, so its drop equals the swing when the amplifier forces VREP to VREF. Each tail then carries five times the replica branch, and the branch stays inside bias_branch (7.5 uA to 50 uA) at every corner. The plan's replica carried an eighth of a tail with 8 units, which gives the same drop, but a replica tail of one finger matches the transmitter's twelve far worse.

The amplifier's input common mode is VREF, 0.756 V at ss, 1.08 V. With a mirror of one 1 um by 2 um finger, its VSG at 125 C left the diode-side input device with about 110 mV across it, on the edge of saturation in weak inversion, and the swing rose 53 mV above 0.3 VDD at ss, 125 C with the best-case resistor (sizing runs). Four mirror fingers lower VSG, and the settled swing there is now 318 mV against 324 mV for 0.3 VDD (study table). The amplifier itself still shows about +29 mV of systematic offset there (VREP above VREF, sizing run on an operating point of the bias bench), and an error of the opposite sign between the replica's tail and the transmitter's hides most of it. On the extracted cells the settled swing there is 309 mV. This is a listed weakness (epb:case:bias_offset_hot), because a change that moves either error alone shows it. Four input fingers lowered the swing's sigma under mismatch at ss, -40 C from 18.7 mV to 15.1 mV (sizing runs, 30 seeds each).

The compensation is the gate of four PMOS fingers of 16 um2 in all, whose capacitance at its bias is about 170 fF to 190 fF by the plan's 10.7 to 11.7 fF/um2, and the step and start-up runs simulate that device itself with the real VBN load (the transmitter's tail and a receiver VBL finger). Without the series resistor, seven fingers still left three to four excursions at ff, -40 C and ss, -40 C (sizing runs), because the replica node (four units and the amplifier's gates) and VBN add poles near the loop's crossover. The 6.8 kOhm resistor adds a zero, and with it four fingers settled the step as well as seven did (sizing runs). The table below gives the result at the chosen sizes.

## Schematic study

All 18 combinations of the six bridge corners and the kit's three resistor corners, from `make study` (`python3 -m epb.benches study`) at commit 482e504. The tx bench drives A through epb_inv_2 with 1010, runs of 20 ones and 20 zeros, and one PRBS7 pass at 2 Gb/s, and each wire carries 30 fF and the receiver (epb_cml2cmos_1 on the same VBN). The bias bench is an operating point of epb_bias_1 with one transmitter on VBN, and it reads the replica branch through a copy of the replica's switch and tail at VBN.

| corner | res | swing_mv | settled_mv | tail_ua, both states | delay_ps | dcd_pct | vbn_v | branch_ua | bias_ua |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | typ | 351 | 358 | 152.7, 152.9 | 122 | +0.67 | 0.476 | 30.8 | 65.8 |
| typ_1p20V_25C | bcs | 352 | 357 | 168.7, 168.9 | 115 | +0.61 | 0.488 | 34.1 | 76.2 |
| typ_1p20V_25C | wcs | 349 | 361 | 139.4, 139.6 | 128 | +0.72 | 0.465 | 28.1 | 58.4 |
| slow_1p08V_125C | typ | 308 | 316 | 131.9, 132.1 | 157 | +0.67 | 0.534 | 26.7 | 64.4 |
| slow_1p08V_125C | bcs | 301 | 308 | 142.3, 142.5 | 150 | +0.59 | 0.572 | 28.9 | 77.2 |
| slow_1p08V_125C | wcs | 309 | 320 | 121.8, 122.0 | 163 | +0.77 | 0.507 | 24.6 | 55.5 |
| fast_1p32V_m40C | typ | 386 | 394 | 169.1, 169.3 | 103 | +0.66 | 0.441 | 34.3 | 72.8 |
| fast_1p32V_m40C | bcs | 387 | 393 | 187.0, 187.2 | 96 | +0.66 | 0.451 | 38.0 | 83.3 |
| fast_1p32V_m40C | wcs | 383 | 394 | 154.3, 154.5 | 110 | +0.68 | 0.432 | 31.3 | 65.2 |
| slow_1p08V_m40C | typ | 314 | 324 | 137.1, 137.3 | 159 | +0.46 | 0.560 | 27.8 | 59.2 |
| slow_1p08V_m40C | bcs | 313 | 321 | 150.6, 150.8 | 153 | +0.35 | 0.584 | 30.7 | 70.3 |
| slow_1p08V_m40C | wcs | 313 | 326 | 125.8, 126.0 | 165 | +0.58 | 0.545 | 25.4 | 52.0 |
| sf_1p20V_25C | typ | 352 | 358 | 152.9, 153.1 | 120 | +1.08 | 0.507 | 30.8 | 65.5 |
| sf_1p20V_25C | bcs | 352 | 356 | 168.9, 169.1 | 113 | +1.01 | 0.520 | 34.1 | 76.0 |
| sf_1p20V_25C | wcs | 349 | 358 | 139.7, 139.9 | 126 | +1.14 | 0.496 | 28.1 | 58.1 |
| fs_1p20V_25C | typ | 351 | 358 | 152.6, 152.8 | 123 | +0.36 | 0.446 | 30.9 | 66.2 |
| fs_1p20V_25C | bcs | 352 | 358 | 168.7, 168.9 | 117 | +0.30 | 0.458 | 34.2 | 76.5 |
| fs_1p20V_25C | wcs | 349 | 359 | 139.3, 139.5 | 130 | +0.40 | 0.436 | 28.2 | 58.8 |

VBN stays 82 mV inside the low end of bias_vbn (0.432 V at ff, -40 C, worst-case resistor) and 66 mV inside the high end (0.584 V at ss, -40 C, best-case resistor). The tail reaches 187 uA at ff, -40 C with the best-case resistor, 13 uA under tx_tail. On the schematic the duty-cycle error passes 1 % at the three sf combinations, by up to 0.14 %, because the split is set for the drawn cell's wiring (above), where it reads +0.70 % at most.

### Step and start-up

A 30 mV step on VDD, and a start-up with VDD ramped from 0 in 10 us and every node at 0, at the three corners and two resistor corners the plan names, from the same run. After a step the band is a tenth of the peak error, and an excursion is a stretch outside it, so one excursion is a response with no overshoot and two is one overshoot. After a start-up the band is 2 % of the final level, and the settling time is counted from the end of the ramp (negative: settled before VDD stopped rising).

| run | point | VBN | VBN excursions or overshoots | VBN settling ns | swing | swing excursions or overshoots | swing settling ns |
|---|---|---|---|---|---|---|---|
| start | fast_1p32V_m40C_res_bcs | overshoot 7.0 % | 1 | -1670.0 | overshoot 0.0 % | 0 | -194.7 |
| start | fast_1p32V_m40C_res_wcs | overshoot 6.8 % | 1 | -1771.8 | overshoot 0.0 % | 0 | -195.5 |
| start | slow_1p08V_125C_res_bcs | overshoot 2.9 % | 1 | -329.8 | overshoot 0.1 % | 0 | -111.5 |
| start | slow_1p08V_125C_res_wcs | overshoot 8.3 % | 1 | -338.8 | overshoot 0.1 % | 0 | -171.5 |
| start | slow_1p08V_m40C_res_bcs | overshoot 13.3 % | 1 | -165.5 | overshoot 0.1 % | 0 | -173.8 |
| start | slow_1p08V_m40C_res_wcs | overshoot 16.8 % | 1 | -459.9 | overshoot 0.0 % | 0 | -179.2 |
| step | fast_1p32V_m40C_res_bcs | peak 1.9 mV | 3 | 4.3 | peak 8.9 mV | 2 | 1.6 |
| step | fast_1p32V_m40C_res_wcs | peak 2.1 mV | 2 | 2.3 | peak 8.9 mV | 2 | 2.4 |
| step | slow_1p08V_125C_res_bcs | peak 14.8 mV | 1 | 24.5 | peak 14.0 mV | 2 | 21.9 |
| step | slow_1p08V_125C_res_wcs | peak 8.8 mV | 1 | 15.6 | peak 10.5 mV | 2 | 16.0 |
| step | slow_1p08V_m40C_res_bcs | peak 14.3 mV | 1 | 9.1 | peak 17.2 mV | 2 | 9.5 |
| step | slow_1p08V_m40C_res_wcs | peak 5.4 mV | 1 | 5.7 | peak 13.6 mV | 2 | 5.9 |

One of the six step runs shows a second overshoot of VBN (three excursions) at ff, -40 C with the best-case resistor, with a peak of 1.9 mV, while the swing there overshoots once. The plan asked for at most one, so this stays a listed miss (epb:case:bias_step_overshoot). Every step settles within 25 ns, and the peak swing error is under 18 mV.

### Mismatch

The tx bench with the kit's MOS and resistor mismatch sections, 30 fixed seeds (1 to 30), from `python3 -m epb.benches mc` at commit 482e504, with two samples at ff, -40 C (seeds 16 and 17) run again alone after their first runs were stopped. The Monte Carlo deck stands in for the receiver with 10 fF a wire, no less than its Liberty input. The bench carries two sentinels: two equal NMOS diodes of 1 um by 0.13 um at 10 uA, and two equal rppd units of 0.5 um by 10 um at 20 uA.

| point | samples | swing_mv least | swing_mv greatest | settled least | settled greatest | NMOS sentinel sigma mV | rppd sentinel sigma mV | tx_delay_ps greatest | tx_dcd_pct least | tx_dcd_pct greatest | tail_ua greatest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_1p08V_m40C wcs | 30 of 30 | 278 | 341 | 292 | 358 | 16.53 | 1.40 | 172.6 | -0.28 | +1.28 | 144.8 |
| fast_1p32V_m40C bcs | 30 of 30 | 347 | 415 | 355 | 423 | 16.37 | 1.15 | 99.7 | +0.19 | +0.97 | 200.8 |

Every swing holds its rows. Two figures pass the nominal rows' limits in single samples: the duty-cycle error at ss, -40 C reaches +1.28 % against tx_dcd's 1 %, and the tail at ff, -40 C reaches 200.8 uA (seed 10) against tx_tail's 200 uA. Neither row is judged under mismatch by the specification, and both are listed misses (epb:case:mc_tx_nominal_rows). The extracted figures of the same bench come from the sign-off run below.

The NMOS sentinel's sigma agrees with the kit's coefficient: 3.9 mV um over the square root of 0.13 um2 is 10.8 mV per device, or 15.3 mV for the difference of two. The rppd sentinel's agrees with the model's coefficients (1.5 %um on the sheet resistance), 1.32 mV for the difference of two units (doc/design.md).

## Extracted cells

The clean-clone CI run of commit 482e504 (`.ci/run` on cores 0 and 1, with an empty HOME) runs `signoff run signoff/epb_bridge.toml`, whose tx bench takes the netlists that signoff extracts at the six locked corners with the typical resistor and at six more that pair each with its binding resistor corner (the configuration gives the reason). Its Monte Carlo rows run 30 samples at ss, -40 C with the worst-case resistor and at ff, -40 C with the best-case one, with 10 fF a wire for the receiver.

| row | least | greatest | limit |
|---|---|---|---|
| tx_swing (mV) | 280.8 (ss, 125 C) | 379.9 | 200 to 500 |
| tx_swing_settled (mV) | 287.7 (ss, 125 C) | 387.2 | 200 to 500 |
| tx_tail (uA), both states | 122.8 | 185.2 (ff, -40 C, bcs) | 30 to 200 |
| tx_delay (ps) | 99.5 | 176.9 (ss, -40 C, wcs) | 0 to 250 |
| tx_vbn (V) | 0.436 | 0.576 (ss, 125 C, bcs) | 0.35 to 0.65 |
| tx_dcd (%), A through epb_inv_2 (How the figures are read) | -0.70 (ss, -40 C) | +0.70 (sf, 25 C, wcs) | -1 to 1 |
| mc_tx_swing (mV) | 275.5 | 401.1 | 200 to 500, every sample |
| mc_tx_swing_settled (mV) | 285.9 | 409.6 | 200 to 500, every sample |
| mc_tx_sentinel (mV, sigma) | 14.93 | | at least 0.5 |
| mc_tx_sentinel_res (mV, sigma) | 1.56 | | at least 0.5 |

The Monte Carlo samples of the same run also print the nominal rows' figures, which the specification does not judge under mismatch. The slowest edge is 186.6 ps at most and the tail 196.9 uA at most, both inside their rows, but the duty-cycle error passes 1 % in 7 of 60 samples: six at ss, -40 C with the worst-case resistor (down to -1.78 %, sample 5) and one at ff, -40 C with the best-case one (+1.10 %, sample 20). These are a listed miss (epb:case:mc_tx_nominal_rows).

The settled swings of that run were read at the end of each run of 20 plus the turnaround of 1010, and a settled level can leave sooner than a 1010 bit turns. From the next commit on they are read at the boundary itself, which reads the same waveforms of that run 0.1 mV to 13.0 mV higher (287.7 mV becomes 300.7 mV at ss, 125 C), and the same within 0.02 mV at a 5 ps and a 10 ps step cap (doc/receiver_bench.md, Time step).

### Extracted cells at all 18 combinations

The same study on the netlists that signoff extracted from the drawn cells of commit 482e504 (build/signoff/epb_bridge/netlists after `signoff run signoff/epb_bridge.toml`), from `python3 -m epb.benches study --extracted FOLDER`.

| corner | res | swing_mv | settled_mv | tail_ua, both states | delay_ps | dcd_pct | vbn_v | branch_ua | bias_ua |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | typ | 339 | 344 | 151.7, 151.9 | 128 | +0.15 | 0.477 | 31.2 | 65.8 |
| typ_1p20V_25C | bcs | 345 | 352 | 167.2, 167.5 | 121 | +0.03 | 0.489 | 34.5 | 76.2 |
| typ_1p20V_25C | wcs | 336 | 345 | 138.6, 138.8 | 134 | +0.24 | 0.467 | 28.5 | 58.4 |
| slow_1p08V_125C | typ | 281 | 288 | 126.6, 126.8 | 170 | -0.31 | 0.538 | 27.0 | 64.2 |
| slow_1p08V_125C | bcs | 281 | 291 | 136.0, 136.1 | 164 | -0.38 | 0.577 | 29.1 | 77.1 |
| slow_1p08V_125C | wcs | 284 | 294 | 117.6, 117.7 | 176 | -0.21 | 0.510 | 24.8 | 55.3 |
| fast_1p32V_m40C | typ | 376 | 387 | 167.2, 167.4 | 106 | +0.48 | 0.441 | 34.2 | 73.1 |
| fast_1p32V_m40C | bcs | 380 | 387 | 185.0, 185.2 | 100 | +0.44 | 0.451 | 37.9 | 83.6 |
| fast_1p32V_m40C | wcs | 368 | 378 | 152.5, 152.7 | 113 | +0.51 | 0.432 | 31.2 | 65.5 |
| slow_1p08V_m40C | typ | 293 | 298 | 132.3, 132.5 | 171 | -0.70 | 0.564 | 28.5 | 58.5 |
| slow_1p08V_m40C | bcs | 288 | 292 | 143.6, 143.8 | 166 | -0.79 | 0.589 | 31.2 | 69.5 |
| slow_1p08V_m40C | wcs | 296 | 305 | 122.8, 123.1 | 177 | -0.58 | 0.550 | 26.2 | 51.4 |
| sf_1p20V_25C | typ | 341 | 346 | 152.2, 152.5 | 126 | +0.59 | 0.509 | 31.4 | 65.3 |
| sf_1p20V_25C | bcs | 345 | 353 | 167.2, 167.5 | 120 | +0.47 | 0.522 | 34.7 | 75.7 |
| sf_1p20V_25C | wcs | 340 | 348 | 139.3, 139.6 | 132 | +0.70 | 0.498 | 28.7 | 57.9 |
| fs_1p20V_25C | typ | 336 | 342 | 151.0, 151.3 | 130 | -0.17 | 0.447 | 30.9 | 66.3 |
| fs_1p20V_25C | bcs | 344 | 351 | 166.8, 167.1 | 123 | -0.28 | 0.458 | 34.2 | 76.7 |
| fs_1p20V_25C | wcs | 333 | 343 | 137.9, 138.1 | 136 | -0.09 | 0.436 | 28.2 | 59.0 |

| run | point | VBN | VBN excursions or overshoots | VBN settling ns | swing | swing excursions or overshoots | swing settling ns |
|---|---|---|---|---|---|---|---|
| start | fast_1p32V_m40C_res_bcs | overshoot 10.1 % | 1 | -1636.2 | overshoot 0.0 % | 0 | -192.8 |
| start | fast_1p32V_m40C_res_wcs | overshoot 9.9 % | 1 | -1731.5 | overshoot 0.0 % | 0 | -193.6 |
| start | slow_1p08V_125C_res_bcs | overshoot 4.3 % | 1 | -297.9 | overshoot 0.1 % | 0 | -105.6 |
| start | slow_1p08V_125C_res_wcs | overshoot 12.6 % | 1 | -328.4 | overshoot 0.1 % | 0 | -146.6 |
| start | slow_1p08V_m40C_res_bcs | overshoot 19.8 % | 1 | -161.7 | overshoot 0.1 % | 0 | -134.3 |
| start | slow_1p08V_m40C_res_wcs | overshoot 25.3 % | 1 | -452.3 | overshoot 0.0 % | 0 | -126.2 |
| step | fast_1p32V_m40C_res_bcs | peak 2.9 mV | 2 | 1.8 | peak 10.8 mV | 2 | 1.9 |
| step | fast_1p32V_m40C_res_wcs | peak 3.2 mV | 3 | 4.5 | peak 12.5 mV | 3 | 4.6 |
| step | slow_1p08V_125C_res_bcs | peak 16.4 mV | 1 | 25.5 | peak 14.4 mV | 2 | 22.4 |
| step | slow_1p08V_125C_res_wcs | peak 9.9 mV | 1 | 16.0 | peak 11.7 mV | 2 | 16.0 |
| step | slow_1p08V_m40C_res_bcs | peak 15.5 mV | 1 | 9.4 | peak 15.0 mV | 2 | 9.8 |
| step | slow_1p08V_m40C_res_wcs | peak 6.4 mV | 1 | 5.4 | peak 13.6 mV | 2 | 5.6 |

On the drawn cells the duty-cycle error stays within -0.79 % and +0.70 %, the slowest edge takes 177 ps, and VBN stays within 0.432 V to 0.589 V. The settled swing read 10 mV to 30 mV under the schematic's at the same tail current. Both tables read it at the end of each run plus the turnaround of 1010, which reads a level that leaves early up to 13 mV low (above), so up to 13 mV of that gap is the read, and the rest has not been traced to a part of the drawn cell. One step run (ff, -40 C, worst-case resistor) shows a second overshoot of VBN and of the swing, with peaks of 3.2 mV and 12.5 mV, and settles in 4.6 ns.


## How the figures are read

| figure | definition |
|---|---|
| swing_mv | per wire, the lowest high level less the highest low level, over 1010 and one PRBS7 pass, the worse wire |
| swing_settled_mv | per wire, the level at the end of 20 ones less the level at the end of 20 zeros, the worse wire |
| tx_delay_ps | A at 50 % to the YP and YN crossing, the slowest single edge over 1010, the runs of 20 and the PRBS7 pass (edges after a run start from the full swing and are the slowest) |
| tx_dcd_pct | time with YP above YN over whole periods of 1010, over the period, less 50 %, with A driven through epb_inv_2 from a 30 ps edge (below) |
| tail_ua | the transmitter's own supply current at the end of each run of 20 equal bits, printed once for each state so that the row judges both |

tx_dcd holds with A driven as on the tx bench, through epb_inv_2 from a 30 ps edge. That inverter rises more slowly than it falls, so A arrives with a duty-cycle error of its own, -0.54 % at typ_1p20V_25C and -0.72 % at slow_1p08V_125C (read at VDD/2 over the six whole periods of 1010), and it offsets part of the transmitter's own error, which is positive. With the kit's sg13g2_buf_1 on A, whose error is +0.03 % at typ_1p20V_25C, tx_dcd reads +1.17 % at typ_1p20V_25C, +1.28 % at typ_1p20V_25C with the worst-case resistor and at slow_1p08V_125C, and +1.47 % at sf_1p20V_25C with the worst-case resistor, so it fails its 1 % there. A block that drives TX_A from a kit buffer therefore misses tx_dcd at these four points. These come from runs of the tx bench on the netlists that `signoff extract` wrote from the cells of commit 946b8a0, once as committed and once with the kit's schematic sg13g2_buf_1 in place of epb_inv_2 and the data's sense turned over (tx_dcd with epb_inv_2 reads +0.16 %, +0.25 %, -0.31 % and +0.70 % at the same four points).

A bit ends at the outputs where the wires turn toward the next bit. The bench finds that turnaround as the extreme of YP - YN before each crossing of 1010 and samples every bit at its boundary plus the earliest turnaround, so a sample never catches a wire already on its way to the next bit. A settled level is flat up to the boundary that ends its run and can leave it sooner than a 1010 bit turns, so the settled swing is read at the boundary itself. The figures are computed by epb/measure.py from the waveform that the deck writes, both in our study and as signoff's post step.

## Second opinions

tests/test_31_cml_opinion.py checks the swing and the tail current at tt with the typical resistor, ss, 125 C with the best-case one, and ss, -40 C with the worst-case one, against an operating point of the schematic. The settled swing equals the tail current times one load unit's resistance within 2 %, where the resistance comes from a unit alone at 20 uA. The tail current equals five times the replica branch within 5 %, where the branch is the drop over the replica's five units divided by five unit resistances. At these three points the rppd cells give ratios of 1.000 and 0.983 to 0.992 (`epb.benches.second_opinion` on the schematic). The duty-cycle error from the crossings is compared with the time YP spends above YN, integrated over whole periods, within 0.2 %.

# Receiver

The receiver (epb_cml2cmos_1) turns a CML pair that swings down from VDD into a CMOS output, Y = AP. It is the plan's folded stage with split outputs, with the three faults of its last review (DR17 to DR19) fixed and its input pair cut down to the transmitter's load budget. Its devices are described once in epb/rx.py (class Sizes).

An NMOS pair takes AP and AN directly. Its drains FA and FB hang from rhigh feeds, so they sit a few hundred millivolts below VDD in every state. PMOS cascodes with their gates at VBP take what the pair leaves of each feed's current and fold it down. OUT gets the FB half directly and the FA half through an NMOS mirror, and OUTB the opposite. OUT and OUTB each drive a restoring inverter with an rhigh resistor from its output back to its input, which holds the balanced input at the inverter's own switching point. Two cross-coupled inverters between the restoring inverters' outputs (O1 and O2) pull the slower edge along. A leaf inverter on O1 drives Y, and an equal leaf on O2 keeps the two sides loaded alike. The pair's inputs are arranged so that Y = AP after the leaf.

| part | devices (W by L per finger) | role |
|---|---|---|
| VBL | one NMOS finger of 1 um by 0.5 um on VBN, a PMOS mirror of 4 fingers of 1 um by 0.5 um a side, a diode of one tail finger | the tails' gate, at VBN's density |
| pair | 5 fingers of 1 um by 0.13 um a side | input, about 9 fF a wire |
| tail | 16 fingers of 1 um by 0.13 um on VBL, returning through VSST | 105 uA to 267 uA over the 18 combinations |
| feeds | 2 rhigh units of 1 um by 2 um in parallel a side, over the NWell | about 1.6 kOhm a side at typical |
| cascodes | four halves of 4 PMOS fingers of 1 um by 0.13 um, gate at VBP | fold the current down to OUT and OUTB |
| VBP | 4 rhigh units of 0.5 um by 0.9 um in series, a PMOS diode of 4 fingers of 1 um by 0.13 um, 2 tail fingers on VBL | replica of a feed |
| mirrors | four devices of 2 NMOS fingers of 1 um by 0.3 um | the folded halves into OUT and OUTB |
| restoring inverters | 2 fingers of 0.74 um NMOS and 1.185 um PMOS each | O1 from OUT, O2 from OUTB |
| feedback | rhigh 0.5 um by 5 um (about 16.5 kOhm at typical) across each restoring inverter | balance at the inverter's threshold |
| cross-coupled | 2 fingers of 0.3 um NMOS and 0.48 um PMOS each way | between O1 and O2 |
| leaves | 2 fingers of 0.74 um NMOS and 1.185 um PMOS on O1 (to Y) and on O2 | Y is loaded by no resistor |

## Why these sizes

The input pair is set by the transmitter. The transmitter's slowest edge reaches tx_delay (250 ps) with 12 fF of receiver input a wire at ss, -40 C with the worst-case resistor (Transmitter, above), so the pair must stay near 10 fF. We measured the input as the charge that one wire's source delivers over an edge, divided by the swing, on the schematic at ss, -40 C with the worst-case resistor: 11.1 fF with 6 fingers, 14.8 fF with 8 and 18.4 fF with 10 (sizing runs). Five fingers give about 9.3 fF, and the drawn cell adds about 1 fF of wiring on each input. The plan's 28 fingers of 1 um by 0.2 um would load each wire with about 55 fF.

A small pair has a large gate-source voltage, and that sets the receiver's headroom. In the balanced state at 500 mV both gates sit at VDD - 0.25 V, and the tail's drain is that common mode less the pair's VGS. The tail therefore runs at VBN's density (one diode finger in VBL) and at L = 0.13 um, which lowers its VDSAT, and it has 16 fingers. With half the density (two diode fingers) and 20 tail fingers the tail current at ss, -40 C with the worst-case resistor fell to 59 uA to 69 uA, under rx_tail, and the delay rose to about 700 ps (sizing runs). With 20 fingers at full density the delay at that point improved by 10 ps to 20 ps, and the tail margin at ss, 125 C with the best-case resistor fell by another 20 mV (sizing runs).

The feeds were 1.4 um by 2.8 um units in the plan, three a side. Two units a side of 1 um by 2 um double each feed's resistance, so a larger share of the pair's current change reaches the cascodes and less flows in the feeds. The 1 um units also fit the upper half of the row, which a 1.4 um unit does not. The VBP replica's diode has four fingers, because with two the replica tail's margin at ss, 125 C with the best-case resistor was -35 mV (sizing runs).

The restoring stage sets most of the delay. At ss, -40 C and 1.08 V both devices of an inverter at its switching point sit close to their threshold, so an inverter held there by its resistor is slow to leave it. Through the stages of an earlier sizing at that point, OUT crossed its midpoint about 100 ps after the input, O1 about 195 ps later, Y about 110 ps after O1, and the stand-in chain took another 200 ps (sizing runs). We tried the cross-coupled pair on the leaves instead of O1 and O2 (about 100 ps slower), no cross-coupled pair (about 175 ps slower), no feedback resistor (about 100 ps slower, because the folded current is then too small to slew OUT quickly), feedback resistors of 16 um and 32 um (50 ps to 150 ps slower) and of 2 um (the latch no longer flipped), and Y taken from O1 without a leaf (no faster, and O1 carries the resistor's current). Doubling the tail current gained only about 50 ps. None of these brings rx_delay under 600 ps at ss, -40 C, which is a listed miss (below).

The feedback resistor also sets how far OUT and OUTB move. They are held near the restoring inverters' threshold, so they are not rail-to-rail nodes, and the output-side cascodes and mirrors must keep their headroom like the rest. With 6 um resistors those devices lost 10 mV at tt and 109 mV at ff, -40 C with the worst-case resistor at 500 mV (DR24). With 5 um the tt margin is +54 mV and the ff one -47 mV, while the delay at ss, 125 C with the best-case resistor rises from 542 ps to 587 ps. A 4 um resistor clears ff but gives 692 ps there (sizing runs).

## Schematic study

All 18 combinations of the six bridge corners and the kit's three resistor corners at both swings, from `python3 -m epb.rxbench study` at commit 482e504, where the bias cell is the rppd one. The rx bench drives AP and AN from ideal CML sources with 1010, runs of 20 ones and 20 zeros and one PRBS7 pass at 2 Gb/s, and loads Y with the effort study's chain (epb_inv_8, then epb_inv_16 and epb_inv_4 into 150 fF). epb_bias_1 makes VBN. The bench is described in doc/receiver_bench.md.

| point | swing mV | tail_ua | rx_delay_ps | dcd_pct | errors | margin_mv | worst device | y high V | y low V | rail_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_res_typ | 150 | 206 | 359 | -1.60 | 0 | 137.3 | xmcb0 balanced | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_typ | 500 | 203 | 351 | -1.22 | 0 | 19.7 | xmcb0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_bcs | 150 | 227 | 346 | -1.50 | 0 | 120.9 | xmda0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_bcs | 500 | 224 | 330 | -1.05 | 0 | 99.1 | xmt0 balanced | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_wcs | 150 | 189 | 380 | -1.79 | 0 | 83.7 | xmcb0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_wcs | 500 | 186 | 374 | -1.42 | 0 | -63.8 | xmcb0 high | 1.200 | 0.000 | 0.0 |
| slow_1p08V_125C_res_typ | 150 | 205 | 572 | -1.95 | 0 | 49.7 | xmda0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_typ | 500 | 201 | 507 | -1.12 | 0 | -25.1 | xmt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_bcs | 150 | 252 | 664 | -3.85 | 0 | 34.3 | xmrt0 balanced | 1.079 | 0.001 | 0.0 |
| slow_1p08V_125C_res_bcs | 500 | 246 | 522 | -0.85 | 0 | -51.8 | xmt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_wcs | 150 | 174 | 557 | -2.02 | 0 | 52.2 | xmda0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_wcs | 500 | 171 | 515 | -1.31 | 0 | -5.0 | xmt0 balanced | 1.080 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_typ | 150 | 249 | 279 | -1.59 | 0 | 36.9 | xmcb0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_typ | 500 | 246 | 276 | -1.26 | 0 | -127.6 | xmcb0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_bcs | 150 | 274 | 252 | -1.33 | 0 | 115.0 | xmpa0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_bcs | 500 | 271 | 251 | -1.01 | 0 | -20.8 | xmcb0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_wcs | 150 | 229 | 305 | -1.85 | 0 | -48.9 | xmcb0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_wcs | 500 | 226 | 296 | -1.48 | 0 | -172.9 | xmcb0 high | 1.320 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_typ | 150 | 174 | 585 | -2.02 | 0 | -14.7 | xmrt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_typ | 500 | 172 | 545 | -2.07 | 0 | -48.7 | xmcb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_bcs | 150 | 215 | 606 | -1.43 | 0 | -28.8 | xmrt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_bcs | 500 | 212 | 531 | -1.78 | 0 | -62.7 | xmt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_wcs | 150 | 151 | 597 | -2.43 | 0 | -12.8 | xmrt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_wcs | 500 | 149 | 568 | -2.39 | 0 | -82.5 | xmcb0 high | 1.080 | 0.000 | 0.0 |
| sf_1p20V_25C_res_typ | 150 | 205 | 354 | -1.32 | 0 | 96.0 | xmcb0 balanced | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_typ | 500 | 202 | 345 | -0.87 | 0 | -7.5 | xmcb0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_bcs | 150 | 227 | 340 | -1.21 | 0 | 90.7 | xmda0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_bcs | 500 | 224 | 325 | -0.72 | 0 | 77.2 | xmt0 balanced | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_wcs | 150 | 187 | 374 | -1.50 | 0 | 49.2 | xmcb0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_wcs | 500 | 185 | 368 | -1.13 | 0 | -84.4 | xmcb0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_typ | 150 | 208 | 364 | -1.79 | 0 | 123.4 | xmrt0 balanced | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_typ | 500 | 205 | 356 | -1.48 | 0 | 41.6 | xmcb0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_bcs | 150 | 229 | 351 | -1.69 | 0 | 147.0 | xmrt0 balanced | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_bcs | 500 | 226 | 335 | -1.32 | 0 | 122.9 | xmt0 balanced | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_wcs | 150 | 191 | 384 | -1.96 | 0 | 104.1 | xmpa0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_wcs | 500 | 189 | 379 | -1.64 | 0 | -46.9 | xmcb0 high | 1.200 | 0.000 | 0.0 |

Every run counts zero errors, and the duty-cycle error stays within -3.85 % to -0.72 %. Y sits on its rails in both switched states at every point (rail_pct 0.0), which covers DR17. The tail current at VSST runs from 149 uA to 274 uA.

The rppd bias cell holds the transmitter's tail between 122 uA and 187 uA, and the receiver's tails follow VBN's density, so at ss, -40 C they carry more than with the rhigh bias cell (149 uA against 105 uA with the worst-case resistor). That makes the receiver faster where it was slowest and costs it headroom everywhere. Two rows miss, and both are listed in signoff/pending:

| row | worst | where | cause |
|---|---|---|---|
| rx_headroom | -172.9 mV | ff, -40 C, worst-case resistor, 500 mV, AP high (output-side cascode into OUT) | OUT moves furthest at 500 mV |
| rx_headroom | -28.8 mV | ss, -40 C, best-case resistor, 150 mV, balanced (the VBP replica's tail) | the replica's tail runs at the tails' density, and its drain is set by VBP; not yet studied further |
| rx_delay | 664 ps | ss, 125 C, best-case resistor, 150 mV | not yet explained; the duty-cycle error is largest there too (-3.85 %), and the extracted cell reads 617 ps |
| rx_delay | 606 ps | ss, -40 C, best-case resistor, 150 mV | the restoring stage at 1.08 V and -40 C |

With the rhigh bias cell (commit ce72b94, stand-in chain) the headroom missed only at 500 mV, by 59.9 mV at most, and the delay at ss, -40 C was 599 ps to 674 ps.

## Mismatch

The mc_rx bench of the clean-clone CI run of commit 482e504, on the extracted cells at 150 mV with the kit's MOS and resistor mismatch sections and 30 samples a point. The deck carries the NMOS and rppd sentinels and reads the input offset from a DC sweep of AP - AN.

| point | samples with a value | errors in any | dcd_pct mean | dcd_pct sigma | dcd 3 sigma bound | rx_delay_ps mean | rx_delay_ps greatest | offset mean mV | offset sigma mV |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C typ | 30 of 30 | 0 | -0.42 | 1.98 | 6.38 | 417 | 439 | -0.67 | 7.98 |
| slow_1p08V_m40C wcs | 29 of 30 | 0 | -1.62 | 3.27 | 11.44 | 740 | 856 | -4.83 | 7.14 |

Every sample with a value counts zero errors, but the duty-cycle error spreads to a 3 sigma bound of 6.4 % at tt and 11.4 % at ss, -40 C, against rx_mc_dcd's 5 %, and sample 29 at ss, -40 C misses whole cycles of 1010, so it gives no value. The spread follows the input offset, whose sigma of 8.0 mV at tt is over our goal of 5 mV. The five-finger pair alone gives about 6.8 mV (3.9 mV um over the square root of 0.65 um2 is 4.8 mV a side, by the coefficient the transmitter section uses), and the two-finger mirrors and the cascodes add to it. Their areas are what the headroom and the delay allowed. These are the listed misses rx_mc_errors and rx_mc_dcd in signoff/pending (DR25, DR37). The NMOS sentinel reads 14.08 mV and the rppd sentinel 1.68 mV at tt.

## Extracted cell

The rx bench of the same run on the extracted cell (190 sites) with the rppd bias cell keeps every point free of errors, its duty-cycle error within -3.73 % and -0.92 %, its tail within 139 uA to 287 uA and Y within 0.04 % of its rails. It is slower than the schematic at ss, -40 C, where rx_delay reads up to 724 ps (worst-case resistor, 150 mV), and 5 of 24 points miss that row. The headroom misses at 14 of 24 points, at 500 mV at every corner (down to -150 mV at ff, -40 C) and at 150 mV at ss, -40 C. These are the listed misses rx_delay and rx_headroom in signoff/pending.


## rppd receiver study

The receiver still has rhigh feeds and its 5-finger pair. A schematic study of an rppd receiver (sizing runs, with the transmitter and bias cell of 1 um by 9.2 um loads, close to the committed 8.8 um) looked for sizes that meet every rx row at the 18 combinations and both swings, with the delay at ss, -40 C well under 600 ps so that extraction has room. Its best candidate:

| part | candidate | committed rhigh cell |
|---|---|---|
| pair | 16 fingers of 1 um by 0.13 um a side | 5 fingers |
| feeds | 2 rppd units of 1 um by 8 um a side, about 1.06 kOhm a side at typical | 2 rhigh units of 1 um by 2 um, about 1.6 kOhm |
| VBP replica | 2 rppd units of 0.5 um by 5.1 um, 3 tail fingers | 4 rhigh units of 0.5 um by 0.9 um, 2 tail fingers |
| mirrors | 2 fingers of 1 um by 0.5 um | 2 fingers of 1 um by 0.3 um |
| restoring inverters, leaves, cross-coupled | 3 fingers each, restoring NMOS 1 um | 2 fingers each, NMOS 0.74 um |
| feedback | rppd 0.5 um by 30 um (15.4 kOhm), with an always-on transmission gate of 0.15 um by 2 um across it | rhigh 0.5 um by 5 um (16.5 kOhm) |
| rppd body | 102 um of length, 67 um2 | none |

| figure | candidate, schematic | committed cell, extracted |
|---|---|---|
| rx_delay at ss, -40 C, 150 mV (typical, best-case, worst-case resistor) | 590, 585, 598 ps | 685 ps (typical), 724 ps (worst-case) |
| worst headroom over 36 points | +18.2 mV (tail, balanced, ss, -40 C, best-case resistor, 500 mV) | -150 mV |
| tail current | 179 uA to 341 uA | 139 uA to 287 uA |
| input a wire at 150 mV, and at 360 mV | 43 fF, and 30 fF to 34 fF | about 10 fF |
| input offset sigma at tt, 30 seeds | 6.5 mV (pair 4.1, mirrors 3.4, cascodes 2.3, output stage 1.4, feeds 0.7 mV) | 8.0 mV |
| dcd 3 sigma bound at tt, and at ss, -40 C, worst-case resistor | 4.2 %, and 10.8 % (mean delay there 620 ps) | 6.4 %, and 11.4 % |

The transmission gate conducts far more at ff and at 125 C than at ss, -40 C, so OUT moves less where the tails are largest, and it took the headroom at ff, -40 C from -110 mV to about -20 mV for about 10 ps at ss, -40 C. The candidate meets every nominal row on the schematic, but only 2 ps under rx_delay at ss, -40 C, which leaves nothing for extraction, and it misses the Monte Carlo dcd bound there. With every resistor on rppd, no size of this structure came under about 588 ps at that point. An lv inverter at its switching point carries about 1 uA a finger there, so it works in weak inversion, and OUT can move only from about 0.28 V to 0.78 V before the cascode or the mirror loses its headroom, so the restoring NMOS never sees more than about 0.78 V. Biasing OUT and OUTB from a self-biased replica inverter, so that the restoring inverters run open, was slower (776 ps at best), and splitting OUT into a cascode node and a mirror node kept Y on a rail at balance. The receiver therefore needs another conversion stage, which is a change to the plan's structure and gets its own review.

### A preamplifier ahead of the folded stage

A second conversion stage ahead of the folded one was tried next, with every resistor on rppd. Its pair has 8 fingers of 1 um by 0.13 um a side on 6 tail fingers from VBL, returning through VSST, with one rppd unit of 1 um by 8.8 um as the load on each side, and its outputs drive the folded stage in place of AP and AN. The folded stage keeps its sizes, with feeds of one rppd unit of 1 um by 6.1 um a side, a VBP replica of four units of 0.5 um by 6.3 um and feedback resistors of 0.5 um by 32 um. These were schematic runs of `python3 -m epb.rxbench study` and `mc` on an option of epb/rx.py written on top of commit 482e504, which was not landed.

| figure | preamplifier option, schematic |
|---|---|
| rx_delay at ss, -40 C (typical, best-case, worst-case resistor), 150 mV | 705, 672, 720 ps |
| rx_delay at ss, 125 C | 586 ps to 639 ps |
| worst headroom over 36 points | -50.1 mV (the VBP replica's tail, balanced, ss, 125 C, best-case resistor) |
| tail current | 207 uA to 370 uA |
| input a wire, 150 mV | 15.5 fF to 18.2 fF |
| input offset sigma at tt, 30 seeds | 8.0 mV |
| dcd 3 sigma bound at tt, and at ss, -40 C, worst-case resistor | 8.4 %, and 26.2 % over 24 samples, six of which miss cycles of 1010 |

The preamplifier switches fully at 150 mV, so its outputs move about 0.15 V at either swing and it adds about 50 ps at ss, -40 C without easing the restoring stage. Three other second stages were tried at ss, -40 C with the worst-case resistor only: a folded stage whose outputs swing from rail to rail without feedback (764 ps to 883 ps, because only about 45 uA of folded current reaches OUT), an NMOS pair into PMOS diodes mirrored to push-pull outputs (653 ps to 930 ps, and -53 mV to -159 mV of headroom on the second pair), and a stage without a tail on crossed PMOS mirrors (no clean 1010). At that corner both device kinds need about 0.62 V to 0.75 V of gate drive at a useful current, so a PMOS diode, an NMOS pair and a tail in series fit in 1.08 V only with the pair's common mode within about 50 mV of 0.85 V, which no level set by a resistor holds over the corners. The time must therefore come from the restoring stage or the chain, whose study is still open (epb_bridge:spec:rx_delay).

### More drive in the restoring stage

A second study kept the folded stage's netlist and looked for time in its sizes, with the feeds and the VBP replica on rppd (one unit of 1 um by 6.1 um a side, four units of 0.5 um by 6.3 um) and the feedback still on rhigh, because an rppd feedback resistor of the same value was 25 ps to 85 ps slower at ss, -40 C. These were schematic runs of `python3 -m epb.rxbench study` and `mc` on a size option written on top of commit 482e504, which was not landed.

| part | committed cell | option |
|---|---|---|
| pair | 5 fingers a side | 12 fingers a side |
| tail | 16 fingers | 20 fingers |
| restoring inverters and leaves | 2 fingers | 3 fingers |
| feedback | rhigh 0.5 um by 5 um | rhigh 0.5 um by 4 um |
| cross-coupled pair | 2 fingers at L = 0.13 um | 2 fingers at L = 0.3 um |

| figure | option, schematic | committed cell, schematic, same runs |
|---|---|---|
| rx_delay at ss, -40 C, 150 mV (typical, best-case, worst-case resistor) | 555, 557, 569 ps | 585, 606, 597 ps |
| rx_delay, worst of 36 points | 569 ps | 664 ps |
| headroom misses over 36 points | 17, worst -133.4 mV (cascode into OUT, AP high, ff, -40 C, worst-case resistor, 500 mV) | 17, worst -172.9 mV |
| input a wire, 150 mV | 25.6 fF to 28.4 fF | 10.2 fF |
| input offset sigma at tt, 30 seeds | 6.1 mV | |
| dcd 3 sigma bound at tt, and at ss, -40 C, worst-case resistor | 5.00 %, and 8.68 % | |

The slowest edge at ss, -40 C with the worst-case resistor splits into 80 ps from the input to OUT, 178 ps from OUT to O1, 133 ps from O1 to Y and 178 ps through the chain, against 71, 189, 146 and 191 ps for the committed cell. The option meets rx_delay on the schematic with 31 ps kept for extraction, but not the headroom. OUT rests at the restoring inverter's threshold, and at ss, -40 C the inverter needs OUT about 0.2 V past it before O1 moves, which leaves the cascode into OUT no room at 1.08 V. A feedback resistor that gives that excursion at ss, -40 C gives too much at ff, -40 C, where the folded current is about 1.5 times larger, and a shorter resistor cut the worst miss to about -95 mV only by taking the slowest point to 598 ps. Restoring stages biased by a current of their own (an NMOS diode on OUT copied into O1, a self-biased inverter copied into O1, the mirror diodes' currents steering O1, a clamp inverter) were slower or lost bits of 1010 at 150 mV. The headroom at ff, -40 C therefore needs OUT's excursion to follow the corner, and that is where the next study starts (epb_bridge:spec:rx_headroom, epb_bridge:spec:rx_delay).
