# Receiver bench

The rx bench drives epb_cml2cmos_1 from ideal CML sources and reads its figures at the ports. One source sets the input difference AP - AN, and two controlled sources place AP and AN about a fixed common mode of VDD - swing/2, so each wire moves between VDD and VDD - swing with 30 ps edges (20 to 80 %). The receiver has its own VDD source, epb_bias_1 and the chain have theirs, and the tails return through VSST, which sits on a 0 V source of its own. The current in that source is the tail current (DR19). Y drives the effort study's chain (epb/rx_chain.json) into 150 fF at RX_Y, with 2 fF of wiring at Y and 5 fF at each later stage. The runs reported below used the earlier stand-in chain of epb_inv_4 and epb_inv_16.

The deck first solves three operating points (inputs balanced, AP high, AP low). For each one it prints the level of Y, the tail current and, under a line `epb_state NAME`, the VDS, VDSAT and current of every device. It then runs 1010, runs of 20 and one PRBS7 pass at 2 Gb/s and writes AP, AN, Y and RX_Y with wrdata. `python3 -m epb.benches decks` writes the decks and their marks files (bit times of the pattern) into benches/, and `python3 -m epb.measure rx` reads the run as signoff's post step.

| deck | marks | used by | what it adds |
|---|---|---|---|
| benches/rx_epb_cml2cmos_1.sp | benches/rx_epb_cml2cmos_1.marks.json | bench rx, at both swings and every corner | |
| benches/mc_rx_epb_cml2cmos_1.sp | benches/mc_rx_epb_cml2cmos_1.marks.json | bench mc_rx, 30 samples at 150 mV | the kit's MOS and resistor mismatch sections, the NMOS and rppd sentinels, and the input offset; 1010 runs straight into the PRBS7 pass |

The Monte Carlo deck leaves out the runs of 20 because no Monte Carlo row reads the slowest delay. Its post step is given the deck's own marks with `--marks`, and there the delay figures cover 1010 alone.

The swing is `.param swing`, 0.5 in the deck. signoff sets it from the rows' `at`, and our runner replaces it.

## Figures

| figure | definition |
|---|---|
| tail_ua | current into VSST in each of the three states, printed once per state so that the row judges every one |
| rx_delay_ps | AP - AN crossing zero to RX_Y at VDD/2, the slowest single edge over the whole record (1010, the runs of 20 and the PRBS7 pass) |
| dcd_pct | time with RX_Y above VDD/2 over whole periods of 1010, over the period, less 50 % |
| errors | bits of the PRBS7 pass where RX_Y, read half a bit after each bit start plus the mean delay, differs from the bit at AP |
| margin_mv | least VDS - VDSAT - 50 mV over the devices of the analogue stage in the three states |
| y_high_v, y_low_v, y_balanced_v | level of Y in the operating points |
| rail_pct | the larger of (VDD - y_high_v) and y_low_v, in % of VDD; an output of the wrong sense reads near 100 % |
| input_offset_mv | (mc_rx only) input difference at which Y crosses VDD/2, the mean of a rising and a falling DC sweep; each sweep first crosses ±100 mV in 4 mV steps, then reads the crossing in 0.25 mV steps over one coarse step each side of it |
| hysteresis_mv | (mc_rx only) rising less falling crossing of the same sweeps |

The headroom margin leaves out a side of the pair (its devices with their gates on one input) that carries under 5 % of the pair's current in that state. The measuring function can also leave out devices with a diffusion on a rail-to-rail output, but the receiver has none among its analogue devices: OUT and OUTB are held near the restoring inverters' threshold by the feedback resistors and swing only part of the supply, so the output-side cascodes and mirrors are judged like every other device. Either diffusion is checked because an extracted netlist may name drain and source the other way round. The post step prints every figure as `name = number` and then plain lines without an equals sign, for example:

    worst margin at xmt0 balanced
    excluded xmpa0 in low: pair side under 5 % of the pair current

A PRBS bit read wrong is counted in errors and does not stop the run. An input edge that RX_Y never follows counts as a delay to the end of the record, so it fails rx_delay as well. A missing or unreadable wave, log, netlist or marks file, a state missing from the log, a device without an operating point, or a device name that `show` cut inside the device's own name fails the post step with a message and a non-zero exit. `show` prints 21 characters of a name (n.xr.xmcb1.nsg13_lv_p), which keeps the instance and the device at today's names.

## Rows

The locked rows rx_errors, rx_dcd, rx_delay, rx_headroom and rx_tail read the rx bench. We add rx_rail (rail_pct at most 10 % in both switched states, both swings, every corner) for DR17, and the Monte Carlo rows of the mc_rx bench at 150 mV:

| row | figure | corners | bound |
|---|---|---|---|
| rx_mc_errors | errors | typ_1p20V_25C, slow_1p08V_m40C_res_wcs | 0 in every sample |
| rx_mc_dcd | dcd_pct, 3 sigma about the mean | the same | within 5 % |
| rx_mc_dcd_stretch | dcd_pct, 3 sigma about the mean | the same | within 2 % (stretch) |
| rx_mc_offset_stretch | input_offset_mv, sigma | typ_1p20V_25C | at most 5 mV (stretch, the goal of DR15) |
| rx_mc_sentinel, rx_mc_sentinel_res | sentinel_mv, sentinel_res_mv, sigma | typ_1p20V_25C | at least 0.5 mV |

signoff/epb_bridge.toml lists epb_cml2cmos_1, epb_inv_4 and epb_inv_16 as library cells, so signoff draws, extracts and checks them with the transmitter and runs both benches on the extracted netlists. `signoff sim signoff/epb_bridge.toml rx --schematic` runs the rx bench on the schematics.

## Time step

Every run has one thread, and the epb_bridge step must fit in 30 minutes on two cores with the transmitter's benches beside 36 rx runs and 60 Monte Carlo samples. The rx bench runs at both swings at every corner and once more at the deck's own 500 mV for rx_tail, which has no `at`. Almost every step of these decks takes the step cap, so the cost of a run follows the cap. The rx deck caps the step at 15 ps and the mc_rx deck at 20 ps, where the first decks used 5 ps. The mc_rx deck is also 20 ns shorter without the runs of 20, and its offset sweeps take 168 points in place of 802, which saves about 2.5 s a sample.

Guide corners as on the characteriser's CML decks (doc/design.md, section Transmitter decks) do not pay here. The PRBS pass has an edge every 0.5 ns to 3.5 ns and RX_Y follows its input by up to 0.7 ns, so fine stretches over the edges cover most of the run. With a 50 ps cap and 10 ps steps for 1 ns after each edge, a run at tt took 35 s of wall time against 16 s for a plain 20 ps cap, and it read the same delay within 0.1 ps.

The runs below compare the decks of commit cf06e3d (5 ps everywhere, full pattern in mc_rx, 0.5 mV offset sweeps) with those of commit 1d24e88. Each is one run of `rxbench.run_rx` on the schematic, or on the extracted netlists of the receiver at the sizes of commit 06409ea where marked. The margins, tail currents and error counts are the same in every pair.

| point | deck | rx_delay_ps 5 ps | rx_delay_ps new | dcd_pct 5 ps | dcd_pct new | input_offset_mv 5 ps | input_offset_mv new |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_res_typ, 150 mV | rx | 365.70 | 366.66 | -0.534 | -0.562 | | |
| fast_1p32V_m40C_res_bcs, 500 mV | rx | 258.62 | 260.10 | -0.488 | -0.529 | | |
| slow_1p08V_m40C_res_wcs, 150 mV | rx | 633.35 | 633.78 | -0.086 | -0.099 | | |
| slow_1p08V_125C_res_bcs, 500 mV | rx | 481.53 | 481.97 | +0.640 | +0.636 | | |
| typ_1p20V_25C_res_typ, 150 mV, extracted | rx | 401.82 | 402.55 | +0.313 | +0.283 | | |
| typ_1p20V_25C_res_typ, seed 1 | mc_rx | | | -2.458 | -2.493 | +12.018 | +12.018 |
| slow_1p08V_m40C_res_wcs, seed 1 | mc_rx | | | -3.926 | -3.956 | +9.272 | +9.273 |
| typ_1p20V_25C_res_typ, seed 1, extracted | mc_rx | | | +2.544 | +2.493 | -7.525 | -7.525 |

The new decks read the slowest delay up to 1.5 ps longer, at the fast corner where the edges are sharpest, and dcd_pct within 0.05 %. At 1 ps the same two points read 365.58 ps and -0.531 % at tt, and 258.41 ps and -0.482 % at ff, so the 5 ps deck was itself within 0.3 ps and 0.01 % of a finer step.

CPU time of one run, at tt, 150 mV and seed 1, on a shared machine:

| deck | netlist | 5 ps deck (s) | new deck (s) |
|---|---|---|---|
| rx | schematic | 36.2 | 13.8 |
| rx | extracted | 44.3 | 16.5 |
| mc_rx | schematic | 37.6 | 10.9 |
| mc_rx | extracted | 51.8 | 12.9 |

On the extracted netlists the 36 rx runs and 60 samples take about 23 CPU minutes against 78 before, or about 11 minutes on two cores against 39. The whole epb_bridge step of the extracted results below took 25.2 minutes on two cores that other jobs shared.

### Transmitter decks

The tx and mc_tx decks capped the step at 5 ps. The runs below take the decks and extracted netlists of the clean-clone CI run of commit 482e504 (build/signoff/epb_bridge/spec) and run each again with a 10 ps cap, one thread a run, two runs at once on two cores of their own, and the same post step. The 5 ps columns are the CI run's own figures.

| point | swing_mv 5 ps | swing_mv 10 ps | tx_delay_ps 5 ps | tx_delay_ps 10 ps | tx_dcd_pct 5 ps | tx_dcd_pct 10 ps | turnaround_ps 5 ps | turnaround_ps 10 ps |
|---|---|---|---|---|---|---|---|---|
| fast_1p32V_m40C | 376.4 | 376.3 | 106.30 | 106.19 | +0.48 | +0.48 | 2.5 | 0.0 |
| fast_1p32V_m40C_res_bcs | 379.9 | 379.9 | 99.51 | 99.39 | +0.44 | +0.43 | 2.5 | 0.0 |
| fs_1p20V_25C | 336.4 | 340.6 | 129.52 | 129.41 | -0.17 | -0.18 | 57.5 | 10.0 |
| fs_1p20V_25C_res_wcs | 333.4 | 333.9 | 136.06 | 135.90 | -0.09 | -0.08 | 57.5 | 60.0 |
| sf_1p20V_25C | 341.1 | 339.7 | 125.94 | 125.96 | +0.59 | +0.58 | 57.5 | 50.0 |
| sf_1p20V_25C_res_wcs | 339.6 | 338.0 | 132.34 | 132.25 | +0.70 | +0.70 | 57.5 | 50.0 |
| slow_1p08V_125C | 280.8 | 280.3 | 169.57 | 169.59 | -0.31 | -0.31 | 92.5 | 90.0 |
| slow_1p08V_125C_res_bcs | 280.8 | 281.2 | 163.51 | 163.46 | -0.38 | -0.39 | 12.5 | 15.0 |
| slow_1p08V_m40C | 292.7 | 289.7 | 171.13 | 171.07 | -0.70 | -0.71 | 107.5 | 100.0 |
| slow_1p08V_m40C_res_wcs | 295.9 | 293.1 | 176.94 | 176.84 | -0.58 | -0.60 | 107.5 | 100.0 |
| typ_1p20V_25C | 338.8 | 337.4 | 127.60 | 127.51 | +0.15 | +0.16 | 57.5 | 50.0 |
| typ_1p20V_25C_res_wcs | 336.4 | 336.9 | 134.09 | 133.93 | +0.24 | +0.25 | 57.5 | 60.0 |
| mc_tx, slow_1p08V_m40C_res_wcs, sample 1 | 300.2 | 297.5 | 181.91 | 181.88 | +0.04 | +0.02 | 107.5 | 100.0 |
| mc_tx, sample 2 | 304.2 | 301.3 | 179.14 | 179.07 | -0.37 | -0.39 | 107.5 | 100.0 |
| mc_tx, sample 3 | 305.4 | 305.3 | 181.34 | 181.30 | -0.49 | -0.49 | 112.5 | 110.0 |
| mc_tx, sample 4 | 298.1 | 298.4 | 184.24 | 184.10 | +0.12 | +0.11 | 107.5 | 110.0 |

At 10 ps tx_delay moves by 0.16 ps and tx_dcd by 0.02 % at most, and a run takes 20 s to 25 s against 42 s to 48 s (tx) and 7.9 s to 8.1 s against 14.6 s to 14.8 s (mc_tx). The swing moves by up to 4.2 mV, because the turnaround that places its samples is the extreme of a flat stretch of YP - YN and lands elsewhere on it with a different step (57.5 ps against 10 ps at fs, 25 C). That read stays a listed miss (epb:case:tx_turnaround_flat). The settled swing read at the run's own boundary agrees within 0.02 mV at both caps on all twelve corners. Both decks now cap the step at 10 ps.

## Our runner

`python3 -m epb.rxbench study` runs the rx deck on the schematic (or with `--extracted FOLDER` on signoff's netlists) at the six bridge corners, each with the three resistor corners, at 150 mV and 500 mV, and prints a table and every figure past a row. `python3 -m epb.rxbench mc` runs the mc_rx deck with seeds 1 to 30 at 150 mV at tt and at ss, 1.08 V, -40 C with the worst-case resistor, and prints the spread of dcd_pct and rx_delay_ps, the mean and sigma of the input offset and the sentinels' sigma. Each run has its own folder and one thread, and `--jobs` sets how many run at once.

## Schematic results

The study below is `python3 -m epb.rxbench study` on the schematic, with the receiver's sizes of commit 65f773d and the bench of commit 2d6cfe3.

| point | swing mV | tail_ua | rx_delay_ps | dcd_pct | errors | margin_mv | worst device | y high V | y low V | rail_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_res_typ | 150 | 190 | 374 | +0.37 | 0 | 103.6 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_typ | 500 | 189 | 366 | +0.50 | 0 | 76.3 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_bcs | 150 | 241 | 346 | +0.75 | 0 | 63.4 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_bcs | 500 | 239 | 336 | +0.80 | 0 | 32.4 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_wcs | 150 | 158 | 402 | +0.06 | 0 | 131.0 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| typ_1p20V_25C_res_wcs | 500 | 157 | 395 | +0.24 | 0 | 106.6 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| slow_1p08V_125C_res_typ | 150 | 201 | 525 | +2.20 | 0 | -52.6 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_typ | 500 | 199 | 495 | +2.02 | 0 | -83.1 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_bcs | 150 | 267 | 522 | +3.53 | 0 | -109.4 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_bcs | 500 | 264 | 476 | +2.76 | 0 | -142.9 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_wcs | 150 | 165 | 542 | +1.59 | 0 | -16.0 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_125C_res_wcs | 500 | 163 | 517 | +1.60 | 0 | -43.9 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_typ | 150 | 201 | 302 | -0.61 | 0 | 110.5 | xmpa0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_typ | 500 | 200 | 292 | -0.36 | 0 | 91.0 | xmpa0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_bcs | 150 | 253 | 269 | -0.28 | 0 | 128.6 | xmpa0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_bcs | 500 | 251 | 261 | -0.10 | 0 | 107.0 | xmpa0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_wcs | 150 | 168 | 330 | -0.89 | 0 | 96.1 | xmpa0 high | 1.320 | 0.000 | 0.0 |
| fast_1p32V_m40C_res_wcs | 500 | 167 | 321 | -0.59 | 0 | 78.1 | xmpa0 high | 1.320 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_typ | 150 | 131 | 587 | +1.68 | 0 | 68.2 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_typ | 500 | 131 | 564 | +1.52 | 0 | 8.8 | xmt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_bcs | 150 | 168 | 562 | +2.23 | 0 | 34.4 | xmdb0 high | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_bcs | 500 | 167 | 528 | +1.85 | 0 | -16.4 | xmt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_wcs | 150 | 108 | 618 | +1.33 | 0 | 89.5 | xmrt0 balanced | 1.080 | 0.000 | 0.0 |
| slow_1p08V_m40C_res_wcs | 500 | 108 | 604 | +1.29 | 0 | 26.7 | xmt0 balanced | 1.080 | 0.000 | 0.0 |
| sf_1p20V_25C_res_typ | 150 | 189 | 369 | +0.09 | 0 | 63.1 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_typ | 500 | 188 | 361 | +0.20 | 0 | 36.0 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_bcs | 150 | 240 | 342 | +0.46 | 0 | 22.5 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_bcs | 500 | 238 | 331 | +0.52 | 0 | -8.5 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_wcs | 150 | 157 | 397 | -0.22 | 0 | 90.6 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| sf_1p20V_25C_res_wcs | 500 | 156 | 389 | -0.07 | 0 | 66.7 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_typ | 150 | 191 | 378 | +0.59 | 0 | 139.6 | xmrt0 balanced | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_typ | 500 | 190 | 370 | +0.71 | 0 | 116.5 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_bcs | 150 | 242 | 350 | +0.97 | 0 | 103.9 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_bcs | 500 | 240 | 340 | +0.99 | 0 | 73.1 | xmdb0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_wcs | 150 | 159 | 407 | +0.28 | 0 | 132.3 | xmpa0 high | 1.200 | 0.000 | 0.0 |
| fs_1p20V_25C_res_wcs | 500 | 158 | 400 | +0.47 | 0 | 115.4 | xmpa0 high | 1.200 | 0.000 | 0.0 |

Every point counts zero errors, holds dcd_pct within 3.6 % and keeps Y on its rails in both switched states. Two locked rows fail. The headroom is negative at ss, 125 C with every resistor corner (down to -143 mV at 500 mV with the best-case resistor), where the cascode xmdb0 into MB leaves the saturation it needs in the AP-high state, and just below zero at ss, -40 C with the best-case resistor and at sf with the best-case resistor, both at 500 mV. The slowest edge takes 618 ps at 150 mV and 604 ps at 500 mV at ss, -40 C with the worst-case resistor, against 600 ps. The tail current stays between 108 uA and 267 uA.

Monte Carlo at 150 mV with seeds 1 to 30 at the same commits (`python3 -m epb.rxbench mc`):

| point | samples | errors in any | dcd_pct mean | dcd_pct sigma | dcd 3 sigma bound | rx_delay_ps mean | rx_delay_ps sigma | offset mean mV | offset sigma mV | hysteresis mean mV | NMOS sentinel sigma mV | rhigh sentinel sigma mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C typ | 30 of 30 | 0 | +1.08 | 2.41 | 8.31 | 385 | 8.9 | -2.79 | 9.85 | -0.00 | 13.00 | 3.47 |
| slow_1p08V_m40C wcs | 30 of 30 | 0 | +2.40 | 4.04 | 14.52 | 637 | 25.4 | -5.11 | 9.14 | -0.00 | 13.17 | 5.02 |

Every sample at both points counts zero errors, but the duty-cycle error spreads with a sigma of 2.41 % at tt and 4.04 % at ss, -40 C, so its 3 sigma bound (8.3 % and 14.5 %) fails rx_mc_dcd at both. At ss, -40 C the mean slowest edge (637 ps) is also past rx_delay. At tt the spread follows the input offset, with a correlation of -0.98 over the 30 samples and a slope of -0.24 % per mV. The offset's sigma is 9.85 mV, about twice the goal of DR15, so the offset has to come down before rx_mc_dcd can pass.

## Extracted results

The figures below come from `signoff run signoff/epb_bridge.toml` in a CI run of commit a391283 (a clean clone, `.ci/run` on two cores), on the netlists that signoff extracted from the drawn receiver of 190 sites. The commits after it up to d6e5d04 draw the same cells. Besides documents, tests and the crossed-input patch they changed the Liberty writer's code (the Liberty files come out the same) and our runners in epb/benches.py and epb/rxbench.py (the decks in benches/ come out the same). The worst device is named as in the extracted netlist, with its drain, gate and source.

| corner | swing mV | tail_ua | rx_delay_ps | dcd_pct | errors | margin_mv | worst device | rail_pct |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 150 | 210 to 212 | 406 | -0.79 | 0 | 139.5 | x59 (outb, vbp, fa) balanced | 0.000 |
| typ_1p20V_25C | 500 | 189 to 209 | 403 | -0.84 | 0 | 13.0 | x61 (fb, vbp, out) high | 0.000 |
| typ_1p20V_25C_res_wcs | 150 | 175 to 177 | 449 | -1.07 | 0 | 132.8 | x61 (fb, vbp, out) high | 0.000 |
| typ_1p20V_25C_res_wcs | 500 | 157 to 175 | 443 | -1.19 | 0 | -7.0 | x61 (fb, vbp, out) high | 0.000 |
| slow_1p08V_125C | 150 | 218 to 220 | 583 | -0.52 | 0 | 45.1 | x59 (outb, vbp, fa) high | 0.004 |
| slow_1p08V_125C | 500 | 191 to 215 | 540 | -0.41 | 0 | -40.1 | x102 (tail, vbl, VSST) balanced | 0.001 |
| slow_1p08V_125C_res_bcs | 150 | 288 to 290 | 583 | -0.01 | 0 | 1.6 | x27 (vbp, vbl, VSST) balanced | 0.028 |
| slow_1p08V_125C_res_bcs | 500 | 250 to 282 | 512 | +0.06 | 0 | -78.8 | x102 (tail, vbl, VSST) balanced | 0.002 |
| fast_1p32V_m40C | 150 | 225 to 226 | 327 | -1.22 | 0 | 91.5 | x29 (tail, AP, fa) high | 0.000 |
| fast_1p32V_m40C | 500 | 206 to 224 | 340 | -1.18 | 0 | -64.8 | x61 (fb, vbp, out) high | 0.000 |
| fast_1p32V_m40C_res_bcs | 150 | 282 to 284 | 284 | -0.91 | 0 | 112.0 | x29 (tail, AP, fa) high | 0.000 |
| fast_1p32V_m40C_res_bcs | 500 | 259 to 280 | 293 | -0.85 | 0 | -37.8 | x61 (fb, vbp, out) high | 0.000 |
| slow_1p08V_m40C | 150 | 137 to 139 | 742 | -0.58 | 0 | 71.1 | x27 (vbp, vbl, VSST) balanced | 0.000 |
| slow_1p08V_m40C | 500 | 119 to 138 | 681 | -0.97 | 0 | -17.8 | x102 (tail, vbl, VSST) balanced | 0.000 |
| slow_1p08V_m40C_res_wcs | 150 | 113 to 115 | 838 | -1.10 | 0 | 88.0 | x27 (vbp, vbl, VSST) balanced | 0.000 |
| slow_1p08V_m40C_res_wcs | 500 | 98 to 114 | 744 | -1.36 | 0 | 1.3 | x102 (tail, vbl, VSST) balanced | 0.000 |
| sf_1p20V_25C | 150 | 208 to 210 | 402 | -0.98 | 0 | 101.4 | x59 (outb, vbp, fa) balanced | 0.000 |
| sf_1p20V_25C | 500 | 186 to 207 | 399 | -0.96 | 0 | -6.9 | x61 (fb, vbp, out) high | 0.000 |
| sf_1p20V_25C_res_wcs | 150 | 173 to 175 | 444 | -1.27 | 0 | 103.6 | x61 (fb, vbp, out) high | 0.000 |
| sf_1p20V_25C_res_wcs | 500 | 154 to 173 | 437 | -1.27 | 0 | -24.2 | x61 (fb, vbp, out) high | 0.000 |
| fs_1p20V_25C | 150 | 214 to 216 | 411 | -0.70 | 0 | 122.7 | x27 (vbp, vbl, VSST) balanced | 0.000 |
| fs_1p20V_25C | 500 | 192 to 213 | 408 | -0.80 | 0 | 29.4 | x61 (fb, vbp, out) high | 0.000 |
| fs_1p20V_25C_res_wcs | 150 | 179 to 180 | 454 | -0.96 | 0 | 122.6 | x29 (tail, AP, fa) high | 0.000 |
| fs_1p20V_25C_res_wcs | 500 | 160 to 178 | 448 | -1.20 | 0 | 7.1 | x61 (fb, vbp, out) high | 0.000 |

Every point counts zero errors, holds dcd_pct within -1.4 % to +0.1 % and keeps Y on its rails. rx_tail holds at every corner (98 uA to 290 uA over the three states). rx_headroom misses at 500 mV at 8 of the 12 corners: on the tail in the balanced state at ss, 125 C (-40.1 mV with the typical resistor, -78.8 mV with the best-case one) and ss, -40 C (-17.8 mV), and on the output-side cascode from FB into OUT with AP high at ff, -40 C (-64.8 mV, -37.8 mV), sf (-6.9 mV, -24.2 mV) and tt with the worst-case resistor (-7.0 mV). rx_delay misses at ss, -40 C at both swings: 742 ps and 681 ps with the typical resistor, 838 ps and 744 ps with the worst-case one. Against the schematic the extracted slowest edge is 40 ps to 210 ps longer, most at ss, -40 C, because the restoring stage's nodes run the length of a 91 um cell.

Monte Carlo in the same run, 30 samples at 150 mV:

| point | samples with a value | errors, most in a sample | dcd_pct mean | dcd_pct sigma | dcd 3 sigma bound | offset mean mV | offset sigma mV | NMOS sentinel sigma mV | rhigh sentinel sigma mV |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 30 of 30 | 0 | -0.43 | 2.71 | 8.55 | +3.09 | 11.48 | 15.32 | 3.01 |
| slow_1p08V_m40C_res_wcs | 23 of 30 | 70 | +0.84 | 6.24 | 19.56 | -0.62 | 11.42 | 15.49 | 4.35 |

At tt every sample counts zero errors, but dcd_pct spreads past rx_mc_dcd. At ss, -40 C with the worst-case resistor some samples count PRBS7 errors, and in seven (seeds 1, 2, 5, 14, 22, 24 and 29) RX_Y misses whole cycles of 1010, so the post step refuses the duty cycle and the sample gives no value. rx_mc_errors and rx_mc_dcd both fail there and are listed in signoff/pending. Both sentinel rows hold.

## Second opinions

tests/test_33_rx_bench_opinion.py checks three figures once on the schematic.

| figure | second opinion | agreement |
|---|---|---|
| dcd_pct | mean of RX_Y over whole periods of 1010, less the areas of a lone rising and a lone falling edge (read on the edges that start the runs of 20), at tt, 150 mV | within 0.05 % (0.371 % against 0.372 %); without the edge areas the mean reads 0.09 % |
| tail_ua | sum of the drain currents of the tail and the replica's tail in the same operating point, at ff, -40 C and ss, 125 C with the best-case resistor, 150 mV, in each state | within 0.2 % |
| input offset sigma | Pelgrom sum over the pair, the feeds, the four cascodes and the mirror on the side of OUT, from the kit's coefficients and the balanced operating point's gm | with the rppd transmitter and bias cell, 10.78 mV simulated over seeds 1 to 30 against 9.33 mV by hand (pair 7.0, mirrors 4.7, feeds 3.1, cascodes 2.5), a ratio of 1.16 inside the test's 0.7 to 1.4 (the test run on this change); with the rhigh bias cell of commit ce72b94 it read 14.8 mV against 9.35 mV, a ratio of 1.58, and the test was an expected failure |

The hand sum leaves out the mirror on OUTB, the restoring inverters and the cross-coupled pair, the VBP replica, and the threshold shift that a length error causes. At the earlier sizes (six pair fingers, one mirror finger) it read 8.69 mV against 9.85 mV simulated. With the rhigh bias cell the gap was too large for those terms to be small. The rppd bias cell sets a different VBN, so the receiver's tails and the gain in front of the restoring stage change with it, and the left-out terms now fit in the test's band.
