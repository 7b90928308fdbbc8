# evenpitch-bridge

evenpitch-bridge is a level-bridge macro for IHP SG13G2. Each lane carries one signal from 1.2 V CMOS to CML and one from CML back to CMOS, and it is exactly one standard-cell row high, so lanes stack like rows into a macro of 4 or 8 lanes. Every shape comes from our own leaf cells: CMOS-to-CML and CML-to-CMOS converters, a bias cell, inverters in five widths and a tap. Mismatch tolerance is the figure we lead with. The receiver's inverter chain is sized by logical effort and checked against a brute-force sweep of 1068 chains (doc/effort.md).

The leaf cells are ordinary row cells on the kit's CoreSite. They abut the kit's cells, carry LEF, SPICE and Verilog views, and are described once in Python (epb/), which writes Magic Tcl and runs Magic in batch. The design is described in doc/design.md.

| cell | function | width (sites) | state |
|---|---|---|---|
| epb_inv_1, _2, _4, _8, _16 | Y = !A | 3, 4, 6, 10, 19 | drawn, checked and characterised |
| epb_tap_1 | end cap | 2 | drawn and checked |
| epb_cmos2cml_1 | CMOS to CML, YP = A, YN = !A, rppd loads | 68 | drawn and checked, tx bench rows pass at twelve corners with A driven through epb_inv_2 from a 30 ps edge, as on the tx bench; with the kit's sg13g2_buf_1 on A, tx_dcd fails its 1 % at the typical corner (doc/circuits.md, How the figures are read) |
| epb_bias_1 | VBN for the lane's tails, rppd replica | 242 | drawn and checked, bias bench in epb_cells and the corner study |
| epb_cml2cmos_1 | CML to CMOS, Y = AP | 190 | drawn, checked and characterised |
| receiver chain | leaves of 8 and 16 + 4 unit inverters into 150 fF, chosen by logical effort (doc/effort.md) | | fitted, chosen and swept at three corners |
| lane, macros | 4 and 8 lanes | | planned, not built yet |

What is not built or not met yet is listed in `signoff/pending`, which CI prints on every run.

## Set-up

On a fresh machine with the tools below, two commands:

    make          # builds every view from source under build/
    make check    # runs the tests and `signoff run` on signoff/epb_cells.toml and signoff/epb_bridge.toml

`make` draws the cells, extracts them, characterises them at three corners, fits the leaves for the effort study and chooses the receiver's chain, and routes the loopback block of flow/loopback (a few minutes on two cores). The characteriser keeps each ngspice log in build/ngspice-cache and takes it again for a deck whose inputs have not changed, so a second `make` only simulates what changed. `make views` copies the built LEF, netlists, Verilog and Liberty into lef/, spice/, verilog/ and lib/, which are committed. `make clean` removes build/ and the cache with it. The reports in doc/ are made by `python3 -m epb.beta` (P:N ratio sweep), `python3 -m epb.compare` (comparison with the kit's inverters) and `build/venv/bin/python -m epb.effort_report --run WORDS` (the effort study, from a sign-off run), and each names the run that made it. `make study` runs the transmitter's and bias cell's schematic benches over the six bridge corners and the kit's three resistor corners, and `python3 -m epb.benches mc` their Monte Carlo; both are design studies reported in doc/circuits.md, not CI steps. The receiver's bench has its own runner, `python3 -m epb.rxbench study` and `python3 -m epb.rxbench mc`, described in doc/receiver_bench.md.

## Tools

| tool | used for |
|---|---|
| magic | drawing every cell, GDS and LEF |
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic and the rest |
| netgen, klayout, ngspice | run by signoff and by our characteriser |
| OpenROAD flow scripts in $FLOW_HOME (default /opt/orfs/flow), yosys, openroad | the routed loopback block |
| iverilog | the loopback block's testbench |
| python3 (3.11 or later) with venv | the generators; the tests and the effort report run in build/venv with pytest, pytest-xdist, liberty-parser and matplotlib from PyPI |
| IHP SG13G2 under $PDK_ROOT (default /opt/pdk) | the kit |

`signoff` is a tool the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state until the whole first release exists. CI (.ci/run) installs the packages it uses, runs `make check` and fails when the sign-off fails.

## Layout

    epb/            cell descriptions, Magic writer, views, characteriser and effort study (Python), and the chosen chain (rx_chain.json)
    spice/ lef/ lib/ verilog/    committed views, copies of build/
    signoff/        configuration, locked limits and the pending list
    benches/        ngspice decks
    flow/loopback/  the routed PRBS7 block
    tests/          tests, tests/cases, tests/fixtures, tests/faults (planted faults)
    doc/            design document, design review, P:N ratio sweep, kit comparison, effort study
