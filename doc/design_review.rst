Design review
=============

The plan was reviewed once before any design work, in three parts (ordinary operation, limits and mode changes, budgets), and once more after the CI budget and the layout steps changed (DR1 to DR12). A second review of the plan by reading added cases C1 to C4, and we ran the shortest schematic simulation that shows each case where one exists. After those cases the plan's circuits changed to rhigh loads with a replica-feedback bias and a folded receiver, and two more rounds of review of the changed circuits added DR13 to DR19. The plan's later rounds on the drawn cells and the change to rppd added DR28 to DR37. Every row names the test or run that covers it. Where that test or run is not built yet, the row names the issue that adds it and the row of ``signoff/pending`` that holds it open.

Severity is either *blocks release* (the macro would fail its specification) or *test gap* (a fault would go unseen).

Rows of the plan's review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - DR1
     - The bias ratios contradicted each other, so the swing clipped near 0.9 V and the power table was four times low.
     - blocks release
     - Swing is (m/n)(VDD - VGS) with 0.5 um loads, n = 5 and m = 4. Power table redone.
     - tx bench rows tx_swing and tx_tail at six corners; bias bench rows bias_branch and bias_vbn in epb_cells; hand check of swing against tail current times load resistance
     - tx rows pass on the extracted cells at the six corners and six paired resistor corners (``signoff run signoff/epb_bridge.toml``, doc/circuits.md); the bias cell's ratios are now a replica of 3 tail fingers with 4 load units, so each tail carries four times the branch; ``tests/test_31_cml_opinion.py`` checks swing against tail current times one load unit (within 2 %) and the tail against four replica branches (within 5 %) at three points; the bias bench runs in the schematic study, and in epb_cells once the bias cell is listed there (``epb_cells:spec``)
   * - DR2
     - The receiver's mirror-side pair drain misses its headroom at ss, because the preamplifier's common mode is higher than planned.
     - blocks release
     - Shared PMOS shifts the preamplifier's common mode down, the mirror is 8 um or wider, and every headroom condition is a margin that the rx bench prints. Extended by C1.
     - rx bench row rx_headroom at six corners and six paired resistor corners, schematic first (doc/circuits.md), then extracted
     - the plan's preamplifier is replaced by the folded stage (doc/circuits.md, Receiver); the rx bench prints every margin, on the schematic at 18 combinations and both swings (``python3 -m epb.rxbench study``, commit ce72b94) and extracted at twelve corners (``signoff run signoff/epb_bridge.toml``); it misses at 500 mV at the ss corners on the tail and at ff, -40 C on an output-side cascode (``epb_bridge:spec:rx_headroom``)
   * - DR3
     - The logical-effort path started at the first leaf, which gave a 14 % worse chain that also inverted RX_Y.
     - blocks release
     - The restoring inverter is stage 1 and fixes H. Only chains with an even number of leaves are chosen or swept.
     - effort bench row effort_gap at three corners; lane bench errors row
     - covered for the chain: stage 1 is the receiver's output stage, whose gate width sets H (22.3 at tt), and only chains of 0, 2 or 4 leaves are chosen or swept (``test_a_chain_of_the_wrong_polarity_never_enters_the_sweep``); the chosen chain (8, then 16 + 4) is 2.46 % to 2.52 % from the best ladder chain (6 16) at the three kit corners, so effort_gap passes in the clean-clone CI run of 4f7dd34 (``.ci/run``, ``signoff run signoff/epb_bridge.toml``) (doc/effort.md); the lane's errors row waits for the lane (``epb:lane:epb_lane``)
   * - DR4
     - Magic's IHP tech has no boundary layer, so the LEF took the paint's box (4.22 um high) and the GDS had no prBoundary. The platform's tap script places no end cap.
     - blocks release
     - FIXED_BBOX at the abutment box before GDS and LEF are written. The routed block brings its own TAPCELL_TCL.
     - signoff lef, which judges each LEF's size and site against its layout (passes for all nine cells of epb_cells); signoff routed on flow/loopback, whose tap script places epb_tap_1 as the end cap of every row (passes); test ``test_width_off_the_site_grid`` checks that the generator refuses a width that is no whole number of sites
     - built: the routed block holds every row cell, the converters and the bias cell among them, and signoff lef and routed pass on epb_cells
   * - DR5
     - Magic wrote the committed views in place, so the rebuilt check compared fresh files with themselves.
     - test gap
     - Generators write under build/ only, ``make views`` copies, and each [[rebuilt]] entry pairs a committed folder with its build/ copy.
     - signoff rebuilt, which compares every committed LEF, netlist, model and Liberty file with its build/ copy (passes); planted fault ``tests/faults/stale_lef.patch`` edits a committed LEF and must fail rebuilt (caught)
     - built
   * - DR6
     - The lane bench read tail currents from devices inside the extracted macro, which would crash under the crossed-input fault.
     - blocks release
     - Tail currents come from the tx and rx benches on their own supplies. The lane and macro benches read ports only.
     - crossed-input fault must fail lvs and logic in epb_cells, lvs and the rx bench's errors row in epb_bridge, and the lane bench's errors row
     - the crossed-input fault is built (``tests/faults/crossed_inputs.patch``) and caught by lvs and logic in epb_cells and by lvs and rx_errors in epb_bridge, in the clean-clone CI run of 482e504 on 2 cores (``.ci/run`` with an empty HOME, whose ``signoff run`` caught 7 of 7 faults in epb_cells and 3 of 3 in epb_bridge, crossed_inputs_lvs and crossed_inputs_rx_errors among them); the rx bench reads only ports and labelled nets and counts errors in a fixed sense; the lane bench's errors row waits for the lane (``epb:fault:crossed_inputs``)
   * - DR7
     - The receiver was only driven by our own transmitter, so its range from 150 mV was never tested.
     - test gap
     - An rx bench drives the receiver from ideal CML sources at 150 mV and 500 mV.
     - rx bench rows rx_errors and rx_dcd at both swings, six corners
     - covered: rows rx_errors and rx_dcd at 150 mV and 500 mV pass at every corner of epb_bridge on the extracted cell, and at all 18 combinations on the schematic (zero errors, -1.22 % to +0.56 %, doc/circuits.md)
   * - DR8
     - With ties only at the lane ends, the receiver's pair would sit 21 to 35 um from a substrate tie (LU.b allows 20 um).
     - blocks release
     - Every leaf cell carries ties under its rails, and epb_tap_1 is the end cap.
     - test ``test_row_has_ties_under_both_rails``; signoff drc and abutment on the six leaf cells (pass); signoff drc on epb_lane and both macros
     - ties built; lane and macro drc not built: lane issue (``epb:lane:epb_lane``)
   * - DR9
     - The rate list and Monte Carlo on the 8-lane macro would take far past the CI budget, and a sweep over every width a million chains.
     - blocks release
     - Rate list and Monte Carlo on epb_lane only, one PRBS7 pass on the macros, a monotone ladder sweep, budget set for 2 cores.
     - CI step times measured in each issue's closing note
     - measured for the leaf cells in the leaf-inverter issue; repeated with each new bench
   * - DR10
     - ngspice starts two OpenMP threads per run by default, so two runs on 2 cores were 13 times slower.
     - blocks release
     - ``set num_threads=1`` beside every deck of ours and in ``[spice] init`` of both configurations.
     - ``[spice] init`` of epb_cells; the .spiceinit that epb.ngspice writes beside every deck; test ``test_one_thread_per_run`` (user time of a transistor deck no larger than 1.2 times its wall time; with two threads the same deck gave 25.7 s user against 13.2 s wall)
     - built for both configurations
   * - DR11
     - Monte Carlo samples would repeat the rate list, and the crossed-input fault's lane run was missing from the budget.
     - blocks release
     - The rate list moves into its own bench, and the fault is in the budget row.
     - CI step times in the lane issue's closing note
     - not built: lane issue (``epb:montecarlo:lane``)
   * - DR12
     - Half the square-root-of-2 ladder sizes cannot be built from leaves, and a rounded chosen chain could beat every ladder chain.
     - blocks release
     - Ladder 1, 2, 3, 4, 6, 8, 11, 16, 23, 32, 45, and the chosen chain is one more candidate.
     - the effort study's own tests, and a run that prints the best ladder chain beside the chosen one
     - covered: the ladder is fixed in epb/effort.py, every stage is built from repeated leaf instances (``test_stage_sizes_are_built_from_leaves``), the chosen chain is the 1069th candidate, and the effort bench prints the best ladder chain beside it (``best_leaf_1``, ``best_leaf_2``) in the clean-clone CI run of 4f7dd34 (``.ci/run``, ``signoff run signoff/epb_bridge.toml``); the stretch row misses (``epb:case:effort_gap_stretch``)

Cases of the second review
--------------------------

Cases C1 and C4 were run as schematic decks of the plan's devices (``benches/review/``). They are studies of the plan, not benches of the product, and the numbers below come from those runs at one corner each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - C1
     - The headroom conditions use the balanced gate voltage, so they pass while the conducting devices are in triode. At ss, 1.08 V, 125 C with a settled 500 mV input (``op_case1_preamp_ss125.sp``, ``op_case1_amp_ss125.sp``) the conducting preamplifier device had a margin of -269 mV and the amplifier's mirror-side device -154 mV. The same run gave the preamplifier tail 4 mV in the balanced state and a preamplifier swing of 0.64 V.
     - blocks release
     - Every receiver headroom condition is written for the settled, switched state as well as the balanced one. The plan has since replaced the preamplifier and amplifier by a folded stage whose pair drains hang from rhigh feeds near VDD, and the rx bench prints every margin in the balanced and both switched states before layout.
     - rx bench row rx_headroom, switched and balanced, at 150 mV and 500 mV, six corners
     - built: the rx bench prints the margin of every analogue device in the balanced and both switched states; the listed misses are at 500 mV (``epb_bridge:spec:rx_headroom``, ``epb:case:rx_headroom_switched``)
   * - C2
     - Monte Carlo never runs the receiver at its minimum swing, and no Monte Carlo row counts errors, so a sample with bit errors or a late weak side passes.
     - blocks release
     - Mismatch samples also run the rx bench at 150 mV, at typical and at ss, 1.08 V, -40 C, with zero PRBS7 errors in every sample and dcd_pct held to the mc_dcd limits.
     - rx bench Monte Carlo rows at 150 mV; lane Monte Carlo errors row
     - built: rows rx_mc_errors and rx_mc_dcd at tt and at ss, -40 C with the worst-case resistor; on the extracted cell every sample at tt counts zero errors, while at ss, -40 C some samples count errors and seven give no value, and the duty-cycle error's 3 sigma bound is 8.6 % and 19.6 % (``epb_bridge:spec:rx_mc_errors``, ``epb_bridge:spec:rx_mc_dcd``, ``epb:case:mc_rx_min_swing``); lane Monte Carlo waits for the lane
   * - C3
     - No bench runs a receiver beside a transmitter that carries unrelated data, so crosstalk from TX_A and neighbouring RX_Y edges onto a weak receiver crossing is never simulated.
     - blocks release
     - Lane and macro runs with RX pairs driven at 150 mV from sources of realistic impedance, independent data per lane, and the phase between directions swept. Zero errors.
     - lane and macro benches with independent RX drive
     - case holds by reading the plan; not built: lane issue (``epb:case:rx_with_unrelated_tx``)
   * - C4
     - Swing has no stated pattern, so a settled reading passes while the swing at 2 Gb/s is below 200 mV. At ss, 1.08 V, -40 C the plan's transmitter (``tran_case4_tx_1010_ssm40.sp``) gave 241 mV settled and 159 mV at the end of each bit of 1010, with 40 fF per wire.
     - blocks release
     - swing_mv is the smallest peak-to-peak excursion of each wire over 1010 and PRBS7 at 2 Gb/s, swing_settled_mv the settled swing, both held to 200 mV to 500 mV. The transmitter's load and tail are chosen for this.
     - tx and lane bench rows on both figures at six corners
     - covered for the transmitter: tx_swing (bit ends over 1010 and one PRBS7 pass) and tx_swing_settled pass on the extracted cells at twelve corners, least 275 mV at ss, -40 C with the worst-case resistor (doc/circuits.md); through the lane and the real receiver input not built (``epb:case:swing_at_rate``)

Review of the changed design
----------------------------

After the leaf cells were drawn and cases C1 to C4 were added to the design, one reviewer got the plan's requirements and the changed design, and reported only faults shown with a failing case. The reviewer ran the C4 transmitter deck with the load width swept and found no failing case in the drawn row template, the inverter layout, the bias_vbn row or the new headroom and Monte Carlo rules.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - R1
     - The first fix written for C4 (a smaller load with a larger tail at the same m/n) cannot meet swing at rate and the tail limit together. With n = 5, m = 4 and 40 fF per wire, loads of 0.80, 0.82 and 0.85 um gave 198, 200 and 202 mV at rate at ss, 1.08 V, -40 C, while the tail at ff, 1.32 V, -40 C rose to 200, 204 and about 210 uA (tx_tail allows 200 uA) and the branch past the 50 uA of bias_branch. A larger m/n fails 500 mV at ff, because the settled swing spreads 2 to 1. The plan also gives only 188 mV at rate at ss, 1.08 V, 125 C.
     - blocks release
     - The bias narrows the corner spread of the swing before load and tail are set. The plan now uses rhigh loads and a replica-feedback bias that holds the settled swing at 0.3 VDD.
     - six-corner schematic tx bench printing swing_mv, swing_settled_mv, tail_ua and branch current over a sweep of load width and m/n, then the same on the extracted cells
     - covered: ``make study`` over 18 combinations gives 282 mV to 382 mV at rate with the tail at 78 uA to 180 uA, and the extracted cells give 275 mV to 370 mV with 79 uA to 178 uA (doc/circuits.md)
   * - R2
     - The eight-step phase sweep of C3 on the macros would cost about 24.5 core-minutes per corner (8 passes of about 3 core-minutes on x8 and x4), about 147 core-minutes over six corners, or 73 minutes on 2 cores against 20 for all of epb_bridge.
     - blocks release
     - The eight-step sweep runs on epb_lane only. In x8, lane i gets a phase offset of i/8 of a bit, so one pass covers every phase, and x4 takes two passes. Each transmitter is checked in the same pass.
     - CI step times in the lane issue's closing note, with the macro pass timed on 2 cores
     - not built: lane issue (``epb:case:rx_with_unrelated_tx``)
   * - R3
     - The 150 mV drive of the C3 bench was not defined at the RX pins. Read as a settled level behind the transmitter's load and 40 fF, it gives 99 mV at the pins at ss, 1.08 V, -40 C on 1010 at 2 Gb/s (129 mV with a 0.82 um load), so a receiver that meets its 150 mV requirement would fail the bench.
     - blocks release
     - The drive is set per corner so that the swing at the RX pins, by the swing_mv definition, is 150 mV to 160 mV, and the bench prints it.
     - lane and macro benches print swing_mv of their own RX drive, with a row holding it at 150 mV to 160 mV at every corner
     - not built: lane issue (``epb:case:rx_with_unrelated_tx``)

Rows of the changed circuits
----------------------------

The changed circuits had two more rounds of review: DR13 to DR16 on the rhigh transmitter, the replica-feedback bias and the folded receiver, and DR17 to DR19 on the receiver with split outputs and restoring inverters balanced by feedback resistors. Each reviewer ran short schematic decks to show a fault. The issue named in the last column adds the test or run that covers the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - DR13
     - The bias loop needs about 300 fF from VG to VDD to stay stable, about 26 to 28 um2 of PMOS gate, far more than the cell's first width allowed, and an NMOS cannot give capacitance to VDD.
     - blocks release
     - The compensation is sized from the drawn device's own capacitance at its bias, or the loop is changed so that it needs less. The bias cell is 40 to 80 sites wide.
     - VDD step and start-up runs on the drawn capacitor with the real VBN load, at ff -40 C worst-case, ss 125 C best-case and ss -40 C resistor, on the schematic and then extracted
     - schematic runs built (``make study``): the compensation is four PMOS gates of 1 um by 4 um behind a 6.8 kOhm rhigh zero, simulated as the kit's device with the transmitter's tail and a VBL finger on VBN; the same runs on the extracted cells come from ``python3 -m epb.benches study --extracted``; every run settles, and a second overshoot shows at two of six step points on the schematic and one on the extracted cells (``epb:case:bias_step_overshoot``); the cell is 187 sites, not 40 to 80
   * - DR14
     - Load-resistor mismatch moves each wire's swing, and the loop cannot correct it. Small rhigh units put the 3 sigma end of the settled swing below 200 mV at ss, -40 C and one sample above 500 mV at ff, -40 C.
     - blocks release
     - Loads and replica units are sized for matching, and the swing at rate is checked again with their larger capacitance.
     - tx bench under MOS and resistor mismatch, 30 fixed seeds, at ss, 1.08 V, -40 C and ff, 1.32 V, -40 C, with swing_mv and swing_settled_mv within 200 mV to 500 mV in every sample
     - covered: rows mc_tx_swing and mc_tx_swing_settled in epb_bridge pass on the extracted cells at ss, -40 C with the worst-case resistor and ff, -40 C with the best-case one (242 mV to 430 mV over 60 samples), with loads of 1 um by 1.85 um and four amplifier input fingers
   * - DR15
     - The receiver's offset left out resistor mismatch, which is about as large as the MOS part, and the only mismatch sentinel was an NMOS pair, so a run without the resistor sections would pass.
     - test gap
     - Every Monte Carlo sample loads the MOS and the resistor mismatch sections, an rhigh sentinel stands beside the NMOS one, and the feeds and the cascode-gate replica are sized for matching.
     - rx Monte Carlo at 150 mV with both sections; sentinel rows for both device kinds
     - built: the mc_rx bench loads both mismatch sections and carries both sentinels (rows rx_mc_sentinel and rx_mc_sentinel_res pass); the feeds are two 1 um by 2 um units a side and the replica four 0.5 um by 0.9 um units; the offset sigma is about 14 mV against the goal of 5 mV (DR25)
   * - DR16
     - The budget for epb_bridge does not hold on 2 cores if all 18 combinations of MOS and resistor corners run as corners, and extracted netlists are slower than the schematic decks it was measured on.
     - blocks release
     - Each locked corner is paired with its worst resistor corner by the ``res`` key, with the reason, and the 18 combinations run in a schematic study outside CI. The extracted lane and one macro are timed on 2 cores before more benches are added.
     - CI step times on 2 cores (taskset -c 0,1) in each issue's closing note, and the budget table in doc/
     - pairing built as six added corners under names of their own, because no included file's corner can be overridden, as signoff documents; the 18 combinations run in ``make study``; the epb_bridge step with the transmitter's rows is timed in the transmitter issue's closing note; the lane and macro timing waits for the lane
   * - DR17
     - With static inputs the restoring inverter's output, loaded by its feedback resistor, stays 0.13 V to 0.19 V from a rail at ss, 125 C, outside 10 % of the supply, so the logic check on the cell would fail.
     - blocks release
     - The cell's output port is a node that no feedback resistor loads, for example a first chain leaf inside the cell.
     - static operating points at ss 125 C and ss -40 C, three resistor corners, 150 mV and 500 mV, both states, with the port within 10 % of a rail; signoff logic on epb_cml2cmos_1
     - covered: Y is the output of a leaf inverter that no resistor loads; row rx_rail holds Y within 10 % of a rail in both static states at every corner and both swings (0.0 % at all 36 schematic points), and signoff logic passes on epb_cml2cmos_1
   * - DR18
     - Through the expected chain into 150 fF the delay is 588 ps to 596 ps at ss, -40 C with the worst-case resistor against 600 ps, because the resistor-loaded stage 1 gives the first leaf a slow edge. A little more wiring breaks the row.
     - blocks release
     - Stage 1 and the chain are sized for the corner where rx_delay binds, with stage 1 counted as the slow stage it is.
     - rx bench with the chosen chain on the extracted cell at ss -40 C with the worst-case resistor, both swings (receiver issue); the effort study reports rx_delay there (effort-study issue)
     - covered by the runs named here, and the row misses: through the stand-in chain the receiver took 599 ps to 674 ps at ss, -40 C on the schematic (``python3 -m epb.rxbench study`` at commit ce72b94) and 681 ps to 838 ps on the extracted cell (``signoff run signoff/epb_bridge.toml`` in the CI run of a391283); through the chain the effort study chose it takes 842 ps at 150 mV and 753 ps at 500 mV there with the worst-case resistor in the clean-clone CI run of 4f7dd34 (``.ci/run``, ``signoff run signoff/epb_bridge.toml``), which doc/effort.md prints beside the gap, so the receiver's own stage must get faster (``epb_bridge:spec:rx_delay``)
   * - DR19
     - The rx bench reads only ports, and the receiver's supply current is well above its tail current, so rx_tail either fails its 400 uA row or cannot be read at all.
     - blocks release
     - The tails return through a port of their own, tied to VSS in the lane, and the rx bench reads rx_tail there.
     - rx bench tail_ua, checked once against the device currents in a schematic operating point at ff -40 C and ss 125 C with the best-case resistor
     - covered: the tails return through VSST and the rx bench reads tail_ua there (row rx_tail passes, 105 uA to 267 uA on the schematic); ``tests/test_33_rx_bench_opinion.py`` checks it against the tail devices' currents in an operating point at ff -40 C and ss 125 C with the best-case resistor, within 0.2 %

Review of the transmitter and bias cell as built (fifth round)
--------------------------------------------------------------

After the transmitter and bias cell were sized and drawn (doc/circuits.md), one fresh reviewer got the plan's requirements and the changed design and reported only faults it showed with a run of the benches, on the extracted cells of commit 4ea5267. The reviewer also reproduced the study's figures at ss, -40 C with the worst-case resistor, ran the extracted cells at resistor combinations that signoff does not run (ss, 125 C and sf with the worst-case resistor), repeated the step and start-up runs on the extracted cells and two Monte Carlo seeds, and checked that the bit-end sampling can only read a swing low. None of those failed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - DR20
     - With the plan's receiver input stage on each wire (the 28-finger pair with its tail, feeds, cascodes and mirrors) in place of the bench's 10 fF, the extracted transmitter gave 152.5 mV of swing at rate and 279 ps of delay at ss, 1.08 V, -40 C with the worst-case resistor, against 200 mV and 250 ps.
     - blocks release
     - The receiver's input is held to a stated budget per wire, and the receiver issue sizes its pair for it, or the transmitter is sized again for the receiver's real input. The tx bench replaces its 10 fF by the extracted receiver once it exists.
     - tx bench with the extracted receiver's input on each wire (receiver issue); lane bench rows lane_swing and lane_delay
     - held: the receiver's pair is five fingers of 1 um by 0.13 um, and its Liberty gives 9.3 fF to 9.7 fF on AP and 7.7 fF to 8.1 fF on AN; with the real receiver on the extracted transmitter the slowest edge took 240.4 ps at ss, -40 C with the worst-case resistor (sixth review round); the lane bench waits for the lane (``epb:case:swing_at_rate``)
   * - DR21
     - The stated budget of about 20 fF a wire came from the swing alone. At 20 fF the extracted transmitter's delay was 249.3 ps and at 21 fF 250.7 ps, so a receiver drawn to the budget fails tx_delay.
     - blocks release
     - The budget is stated from tx_delay as well as the swing, on the slowest edge (DR22).
     - doc/circuits.md gives the budget at the chosen sizes from a sweep of the receiver capacitor on the extracted cells
     - fixed in doc/circuits.md at the sizes of this issue
   * - DR22
     - tx_delay was the mean over the rising and over the falling edges of 1010, which are the fastest. Every edge after two or more equal bits is 13 ps to 25 ps slower, because the wires start from the full swing, and with 15 fF for the receiver the bench read 241.4 ps while edges of the PRBS7 pass took 260.4 ps.
     - test gap
     - tx_delay is the slowest single edge over 1010, the runs of 20 and the PRBS7 pass.
     - epb/measure.py reports the slowest edge, with test ``test_slowest_single_edge``; row tx_delay in epb_bridge
     - fixed
   * - DR23
     - bias_vbn was judged only at the three kit corners with the typical resistor, while VBN is highest at ss, 125 C with the best-case resistor. With 1.2 um tail fingers VBN read 0.665 V there while the three kit corners stayed inside, and the loop had lost regulation (261 mV settled against 324 mV).
     - test gap
     - A row of our own holds tx.vbn_v to 0.35 V to 0.65 V at every corner of epb_bridge, the paired resistor corners too.
     - row tx_vbn in epb_bridge
     - fixed

Review of the receiver as sized (sixth round)
---------------------------------------------

After the receiver was sized on the schematic (doc/circuits.md, Receiver), one fresh reviewer got the plan's requirements and the changed design and reported only faults it showed with a run. The runs were schematic rx benches at the sizes of commit cf06e3d, over the 36 points of six corners, three resistor corners and two swings, and four Monte Carlo seeds at ss, -40 C with the worst-case resistor. The reviewer also checked the receiver's input on the extracted transmitter, which gave 240.4 ps of slowest edge at ss, -40 C with the worst-case resistor (246.0 ps with the bench's ideal 10 fF), a VBN shared with the transmitter's bias cell, a start-up from VDD = 0 at ss 125 C and ss -40 C, the output's sense, the tail current at VSST and the inputs' common mode. None of those failed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - DR24
     - The headroom margin left out every device with a diffusion on OUT or OUTB as a rail-to-rail output. The feedback resistors hold those nodes near the restoring inverters' threshold (0.538 V and 0.555 V at ss, 125 C, best-case resistor, 150 mV, switched), so they are not rail-to-rail, and the devices left out miss the row at 500 mV: -10.5 mV at tt, -109.3 mV at ff, -40 C with the worst-case resistor, while the bench reported +77 mV to +137 mV there.
     - blocks release
     - The output-side cascodes and mirrors are judged like every other analogue device.
     - rx bench row rx_headroom; test ``test_post_step`` checks that no output device is left out by default
     - fixed in the bench (commit 29a7903); the margins it now reports are a listed miss (``epb_bridge:spec:rx_headroom``)
   * - DR25
     - Under the kit's MOS and resistor mismatch the duty-cycle error spreads far past mc_dcd. Four seeds at ss, -40 C with the worst-case resistor at 150 mV gave -3.9 %, -9.2 %, -1.2 % and -1.4 % (3 sigma about 15 %), with an input offset sigma of about 10 mV, twice the goal.
     - blocks release
     - Lower the input offset (pair and mirrors) and the conversion of offset into duty-cycle error by the slow restoring stage (about 0.4 % per mV here).
     - mc_rx bench rows rx_mc_dcd and rx_mc_errors, 30 seeds at tt and at ss, -40 C with the worst-case resistor
     - open: the pair is held to the transmitter's load budget (DR20); on the extracted cell the offset sigma is about 11.5 mV and samples at ss, -40 C count errors, listed misses (``epb_bridge:spec:rx_mc_errors``, ``epb_bridge:spec:rx_mc_dcd``, ``epb:case:mc_rx_min_swing``)
   * - DR26
     - rx_delay read the slowest edge only up to the end of the run of 20 zeros, so the rising edge after it and every PRBS7 edge went unmeasured. An RX_Y edge delayed to 602 ps at 35 ns still read 365.7 ps.
     - test gap
     - rx_delay is the slowest edge over the whole record, and an edge that RX_Y never follows counts to the end of the record.
     - tests ``test_slowest_edge_anywhere_in_the_record`` and ``test_an_edge_the_output_never_follows_counts_to_the_end``
     - fixed (commit 29a7903)
   * - DR27
     - The exclusion of a quiet pair device compared each finger with 5 % of the pair's current. With more than ten fingers a side every finger of the balanced pair falls under 5 %, so the pair would never be judged in the balanced state.
     - test gap
     - A side of the pair (its devices with their gates on one input) is left out only when its whole current is under 5 % of the pair's.
     - tests ``test_a_pair_side_is_judged_by_its_whole_current`` and ``test_a_pair_side_just_under_5_percent_is_excluded``
     - fixed (commit 29a7903)

Rows of the drawn cells and the rppd change
-------------------------------------------

The plan's fifth and sixth review rounds looked at the transmitter and receiver as drawn with rhigh and at the change of every swing, drop and bias resistor to rppd (DR28 to DR37). The rows below carry the plan's failing cases in short. Most of them are closed by the rppd issue, which re-sizes the transmitter, the bias cell and the receiver together. A fresh review of the rppd transmitter and bias cell, given only the specification, the plan and the changed sizes, added DR38 to DR40, each with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - DR28
     - With rhigh the transmitter's tail spreads from 78 uA to 180 uA and it meets tx_delay with only 9 fF of receiver input a wire. The 5-finger pair this forces misses rx_headroom, rx_delay and the Monte Carlo rows.
     - blocks release
     - rppd for every resistor that sets a swing, a drop or a bias.
     - tx bench with the receiver's own input at every corner on the extracted cells; rx rows and rx Monte Carlo on the extracted receiver
     - open for the receiver: the transmitter and the bias cell are rppd, and their tx rows pass at the twelve sign-off corners on the extracted cells with the receiver as load (tx_delay at most 177 ps, tail at most 185 uA, doc/circuits.md); the receiver still has rhigh feeds and its 5-finger pair (``epb_bridge:spec:rx_headroom``, ``epb_bridge:spec:rx_delay``, ``epb_bridge:spec:rx_mc_dcd``, ``epb_bridge:spec:rx_mc_errors``)
   * - DR29
     - CI took 78 min 41 s on 2 cores against 60 minutes, before the lane, the macros, the lane Monte Carlo and the effort study exist.
     - blocks release
     - A budget per step on 2 cores, step caps of 15 ps to 20 ps where a comparison shows the same figures, and no ngspice run in a test that a bench already makes.
     - step times of each CI run on 2 cores in every closing note; the budget by step and by bench in doc/design.md (CI budget)
     - open: the clean-clone CI run of 482e504 took 3093 s on 2 cores (make 576 s, tests 241 s, epb_cells 202 s, epb_bridge 2072 s), inside 60 minutes but over the make and epb_bridge budgets; the tx and mc_tx decks now cap the step at 10 ps (doc/receiver_bench.md, Time step), the clean-clone CI run of b60d70b took 2783 s (make 586 s, tests 217 s, epb_cells 201 s, epb_bridge 1778 s) and that of f868509 2918 s (make 528 s, tests 249 s, epb_cells 224 s, epb_bridge 1917 s), so make is over its budget and epb_bridge at or just over it
   * - DR30
     - The tx decks printed tail_ua as -1e6 * max(itx_high, itx_low). A supplying source's current is negative, so the smaller state was judged, and states of 205 uA and 195 uA printed 195.
     - test gap
     - One tail_ua line per state.
     - tests ``test_tail_of_each_state_is_printed`` (a small ngspice deck with the two currents in both orders) and ``test_tx_decks_print_the_tail_of_both_states``
     - fixed in the tx and mc_tx decks
   * - DR31
     - With rppd and a 24-finger pair the receiver's delay at ss, 1.08 V, -40 C through the stand-in chain is still 616 ps to 656 ps.
     - blocks release
     - The effort study sizes the chain from the receiver's real output stage, and the output stage may change.
     - rx_delay through the chosen chain on the extracted cells at ss, -40 C with every resistor corner
     - open: the effort study's chain is built and moves the extracted delay at ss, -40 C by a few picoseconds (doc/effort.md), so the output stage is what remains, in the rppd issue (``epb_bridge:spec:rx_delay``)
   * - DR32
     - An rppd load pair as the resistor sentinel gives 0.44 mV of sigma at 20 uA, under the rows' 0.5 mV floor.
     - test gap
     - The sentinel is an rppd pair sized for its sigma (0.5 um by 10 um at 20 uA).
     - sentinel rows of the Monte Carlo benches
     - fixed: both Monte Carlo decks carry a pair of rppd units of 0.5 um by 10 um at 20 uA, whose sigma on the extracted run of the rppd transmitter change was 1.35 mV in mc_tx and 1.68 mV in mc_rx (``signoff run signoff/epb_bridge.toml``), against 1.32 mV from the kit's coefficients (doc/design.md)
   * - DR33
     - The receiver's and the transmitter's rppd studies used different bias cells. With the smaller bias the larger receiver loses 70.9 mV of headroom at ff, -40 C with the worst-case resistor.
     - blocks release
     - One bias cell for both converters, and the receiver study run again on it.
     - rx_headroom at every corner on the extracted cells with the drawn bias cell
     - open: rppd issue
   * - DR34
     - The transmitter's input budget was found with a linear capacitor. With the receiver cell and chain as its load, tx_delay is 239.7 ps before extraction at ss, -40 C with the worst-case resistor.
     - blocks release
     - The tx bench takes the receiver cell as its load, and the budget is closed jointly at that corner with at least 10 ps kept for extraction.
     - tx_delay at every corner with the receiver as load, extracted
     - open for the joint budget: the tx bench takes the receiver cell as its load, and with the rppd transmitter tx_delay is at most 177 ps on the extracted cells; with capacitors standing in, the schematic transmitter keeps 225 ps at 45 fF a wire at ss, -40 C with the worst-case resistor, so the budget waits for the re-sized receiver
   * - DR35
     - The benches still to come add about 3,470 core-seconds, so epb_bridge would take about 71 minutes on 2 cores.
     - blocks release
     - The budget is kept as run counts times measured seconds, with coarser step caps, a cheaper macro run and paired resistor corners only where a row depends on the resistor.
     - CI on 2 cores in every closing note, with the run counts and seconds per bench
     - open: run counts and seconds per bench of the CI run of 482e504 are in doc/design.md (CI budget), and the benches still to come do not fit the 30-minute step at today's cost per run (lane issue)
   * - DR36
     - The resistor pairing was chosen for rhigh. With rppd, rx_delay at ss, 125 C binds at the worst-case resistor, and at ff, -40 C headroom and the tail currents bind at opposite resistor corners.
     - test gap
     - The pairing is chosen again from the rppd study, ss, 125 C with the worst-case resistor and ff, -40 C with both.
     - the paired corners of signoff/epb_bridge.toml, with their reasons
     - open: rppd issue
   * - DR37
     - The recommended receiver misses the ss, -40 C Monte Carlo guard, a dcd 3 sigma bound of 6.88 % at an offset sigma of 5.43 mV.
     - blocks release
     - The offset sigma is brought toward 4 mV, mainly through the mirrors.
     - rx_mc_dcd at ss, -40 C with the worst-case resistor
     - open: rppd issue (``epb_bridge:spec:rx_mc_dcd``)
   * - DR38
     - The rppd transmitter with one pair finger and one drive finger a side, with the split PMOS of 0.55 um that was set for two drive fingers, gives tx_dcd of -1.24 % at ss, 1.08 V, -40 C (res_typ), -1.31 % (res_bcs) and -1.15 % (res_wcs) on the extracted cells, against 1 %. The schematic reads -0.10 % to +0.07 % there, so only the extracted cell shows it.
     - blocks release
     - The split PMOS is set again on the extracted cell, 0.47 um, which brings the extracted error at the six points swept to about -0.7 % to +0.7 %.
     - tx_dcd at the twelve sign-off corners on the extracted cells (``signoff run signoff/epb_bridge.toml``)
     - fixed in the rppd transmitter change; figures in doc/circuits.md
   * - DR39
     - The committed bias deck (benches/dc_epb_bias_1.sp) still sensed the replica branch through a 0.5 um switch after the replica switch became 0.2 um, so the branch read 4 % to 46 % high on the extracted cells, and ``test_committed_decks_are_current`` fails.
     - test gap
     - The decks are written again from the sizes in the same change (``python3 -m epb.benches decks``). The reviewer's copy of the change lacked the regenerated deck, and the change as committed carries it.
     - ``test_committed_decks_are_current``
     - fixed in the rppd transmitter change
   * - DR40
     - After a 30 mV VDD step the rppd bias loop shows two overshoots (three excursions of VBN and of the swing) at ff, 1.32 V, -40 C with the worst-case resistor on the extracted cells, and three VBN excursions at ff, -40 C with the best-case resistor on the schematic. The plan allows one.
     - test gap
     - None yet. The listed miss names the points where it shows.
     - step runs of the schematic and extracted studies (``python3 -m epb.benches study``, with ``--extracted``)
     - open (``epb:case:bias_step_overshoot``)
   * - DR41
     - Leaf transition tables at slow input slews read up to 12.5 % (4.5 ps) long.
     - blocks release
     - Leaf decks step by error control.
     - ``tests/test_36_leaf_steps.py``; 0.5 ps comparison (doc/design.md, Characterisation)
     - fixed
