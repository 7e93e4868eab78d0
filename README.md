# finch-pulse

finch-pulse is a library of low-clock-power flip-flops for IHP SG13G2 at 1.2 V: the clocked-pair-shared (CPSFF) and conditional data mapping (CDMFF) pulsed flip-flops and the dual-edge flip-flops of Comparative Analysis of Low Power Sequential Elements (sections 2 to 4), and the clock-gated dual-edge flip-flop of Low-power Dual-edge Triggered Flip Flop Implementation Using Single-edge Triggered Flip Flop. Each cell is drawn by the project's own C++ generator from its schematic netlist, which finds the column order itself, sits in the rows of sg13g2_stdcell and abuts its cells.

## Cells

| cell | function | status |
|---|---|---|
| fp_cpsff_1 | rising-edge D flip-flop, clocked-pair-shared implicit pulse with conditional discharge | drawn and characterised at tt and ss, with pulse, keeper, energy, race and hold benches and four planted faults |
| fp_cdmff_1, fp_detff_1, fp_detffg_1 | CDMFF, dual-edge, clock-gated dual-edge | not drawn yet |
| fp_cpsff_2, fp_cpsffr_1, fp_cpsffsc_1, fp_cpsff2b_1, fp_detffr_1 | drive, reset, scan and two-bit variants | not drawn yet |

Everything not built yet is a row of signoff/pending.

## Use

| command | does |
|---|---|
| `make` | builds the generator and every drawn cell's GDS and LEF, extracts and characterises each cell at tt and ss, and writes its Liberty and Verilog model under build/ |
| `make cells` | builds the GDS and LEF only |
| `make char`, `make liberty`, `make verilog` | the characterisation, the Liberty at tt and ss, and the Verilog models (doc/characterisation.md) |
| `make views` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, which are committed |
| `make sweep` | draws fp_cpsff_1 at every XC4P length from 0.35 to 1.00 um and fails if one does not route (not part of `make check`) |
| `make metal2` | prints the Metal2 length of every drawn cell, measured on its GDS by tools/metal2_length.py (doc/fp_cpsff_1.md, Layout) |
| `make fresh` | the same as `make cells` from an empty generator build folder, which the planted layout faults use in their copies of the project |
| `make drive` | holds the Q transitions of every _1 cell at 0.3 pF to 1.2 times those of the kit's sg13g2_dfrbp_1 (doc/characterisation.md, Output drive) |
| `make fresh-lib` | writes the Liberty again from the characterisation logs with a freshly built writer, for the planted Liberty fault |
| `make check` | the test command: unit tests (ctest, pytest), `make`, the output drive check (`make drive`), the tests on the extracted cell and its Liberty (`make cell-tests`), `signoff run signoff/finch_pulse.toml`, and the pending list; each stage prints its time |

`make cells` needs cmake, a C++17 compiler, Boost and the kit under `$PDK_ROOT/ihp-sg13g2`, and `make` also ngspice and `signoff`, whose `signoff extract` writes the netlist that is characterised. `make check` also needs Python 3 with venv and pip (its pip installs pytest, pytest-xdist, gdstk and klayout into build/venv), ngspice, and `signoff`. The build, ctest, fpchar and the pytest stage run as many jobs at a time as the machine has cores (`JOBS`, from `nproc`, which follows `taskset`).

## Sign-off

The project's sign-off command is `signoff`, which this project needs but does not contain. `make check` runs `signoff run signoff/finch_pulse.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending with its reason, and no release is cut while that list holds a row.

The locked limits in signoff/*.limits.toml are copies of the project's specification and are never edited here.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | schematic netlists, one a cell |
| char/ | the characteriser's description of the cells, corners and index points (library.toml) |
| benches/ | ngspice benches that signoff runs over the corners (energy benches at tt only, and the hold bench, a deck with the script that feeds it the Liberty hold entries, at tt and ss) |
| src/ | rules header and its generator, kit layer numbers, geometry core with its GDS writer and reader, placer and its column order search, router, LEF writer and its antenna areas, cell recipes, characteriser (char), Liberty and Verilog writers (liberty) |
| tools/ | Python tools: kit measurement and Metal2 length (KLayout), the output drive check and its Liberty reader |
| signoff/ | configurations, locked limits, pending list |
| lef/, lib/, verilog/ | committed views |
| doc/ | library template and antenna data, cell notes, review table |
| tests/ | unit tests, cases/, fixtures/, faults/ |
