# Odrel

Odrel is a library of regular, one-directional parity and compare cells for SKY130. Every cell is double height, 5.44 um on a 0.46 um site, with poly lines on the site centres, li1 running vertically and met1 horizontally. Each cell comes in a strict and a relaxed variant of these fabric rules, and its sizes are to be tuned against post-layout delay, energy, area and delay spread.

xor2_1 is the first cell built, in both variants. The other cells and variants, and the steps that are not built yet, are rows in `signoff/pending`.

## Fresh machine

Two commands cover the normal flow.

```sh
make
make check
```

`make` builds the library on its defaults. It first makes a Python virtual environment in `build/venv` with `python3 -m venv`, without the machine's site packages, and installs the package there in editable mode with its test extra, at the exact versions of `constraints.txt`. Every target that runs the package depends on that step, and the environment is made again when `pyproject.toml` or `constraints.txt` changes. `make` then draws the GDS of every cell into `build/gds`, writes the LEF and CDL views under `build/`, extracts each cell with `signoff extract`, characterises it in ngspice at tt and ss into `build/lib` and writes the Verilog from that Liberty (`make liberty`, see `doc/characterisation.rst`). `make check` does the same, places and routes the block (`make block`), scores a few tuning candidates (`make tune-ci`), draws the minimum-width twins (`make twins`), runs the study bench (`make study`) and writes the datasheets (`make datasheets`), then runs the tests, the fold cases (`make folds`), `signoff run signoff/twins.toml` and `signoff run signoff/odrel.toml`, in that order. On a clean clone at 61f6596, `.ci/run` took 25 minutes on eight cores. Of that, making `build/venv` took 30 s, `make` itself (cells, views, extraction and characterisation) 54 s, `make block` 85 s, `make tune-ci` about 3 minutes (the CI grids of both variants), `make study` 7.7 minutes (28 ngspice sessions of 64 mismatch copies), the tests 8.6 minutes, and `make folds` with the two signoff runs about 3 minutes, of which signoff's runs of the two planted faults (`pdn_rails`, which places and routes a copy of the block, and `worst_corner`, which runs `tests/test_tune.py` on a patched copy) took 106 s. The stage times are read from the times of the files that each stage writes last.

Nothing is installed outside the work tree. The EDA tools and the PDK are taken from the machine (see Tools), and a package that the code imports but `pyproject.toml` does not list fails `tests/test_imports.py`. The makefiles use `build/venv/bin/python` unless `PYTHON` is given, and `make clean` removes the environment with the rest of `build/`.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending` with its reason, so the run is clean apart from known open work. CI runs `.ci/run`, which installs make, rsync and patch from Debian where they are missing, checks that the tools are on the path, makes `build/venv` anew, runs `make check` and prints `signoff/pending` at the end.

## Tools

| Tool | Version | Where |
|---|---|---|
| Python | 3.11 (`python3` on PATH) | on PATH |
| klayout, numpy, scipy, pytest | exact versions in `constraints.txt` (klayout 0.30.12, numpy 2.4.6, scipy 1.17.1 with HiGHS 1.12.0, pytest 9.2.0) | installed by `make venv` into `build/venv` from PyPI |
| Magic | 8.3 | on PATH |
| Netgen | 1.5 | on PATH |
| ngspice | 45 | on PATH |
| KLayout | 0.30 | on PATH |
| sky130A | process kit | `$PDK_ROOT`, with `PDK=sky130A` |
| `signoff` | the machine's sign-off command | on PATH; we need it and do not ship it |
| OpenROAD | 26Q2 | on PATH, with the sky130hd platform under `$FLOW_HOME/platforms/sky130hd` |
| OpenROAD-flow-scripts | as installed with OpenROAD | `$FLOW_HOME` (default `/opt/orfs/flow`); `make block` runs its Makefile |
| Yosys | 0.69 | on PATH; synthesis of the routed block |
| Icarus Verilog | 13.0 | on PATH; `tests/test_verilog.py` compiles the models |
| Verilator | 5.046 | on PATH; `tests/test_verilog.py` lints the models |

If `$PDK_ROOT` holds no sky130A, `python3 -m odrel build` stops with a message that names the folder it looked in.

`tests/test_pin_access.py` places every cell in OpenROAD in the orientations R0, MY, MX and R180 and fails on any signal pin that detailed routing has no access point for. To see the counts for one set of views, run `ODREL_LEF_DIR=build/lef openroad -no_init -exit tests/pin_access.tcl`; it prints a line `access INSTANCE PIN POINTS PREFERRED` per pin.

## Working on a cell

The command line takes one verb at a time. It runs in the environment that `make venv` makes, so either activate it (`. build/venv/bin/activate`) or call `build/venv/bin/python -m odrel VERB`.

| Command | Result |
|---|---|
| `python3 -m odrel list` | full names of the cells built so far, such as `odrel_strict__xor2_1` |
| `python3 -m odrel build [CELL ...] [--variant V]` | GDS in `build/gds` |
| `python3 -m odrel views [CELL ...] [--variant V] [--out DIR]` | LEF (with antenna areas on the signal pins), CDL and the site LEF under `DIR` (default `build/`) |
| `python3 -m odrel characterize [CELL ...] [--variant V] [--corner C ...] [--jobs N]` | one ngspice session per cell and corner on `build/extracted/CELL.spice`, and one Liberty file per variant and corner in `build/lib`; it prints the time of each session |
| `python3 -m odrel verilog [CELL ...] [--variant V] [--lib DIR] [--out DIR]` | Verilog with specify delays from the tt Liberty in `DIR/verilog` |
| `python3 -m odrel check [GDS ...]` | nearest poly licon to drawn psdm (licon.9, 0.11 um) on each GDS, default every built cell; exit 1 on a violation |
| `python3 -m odrel folds [--out DIR] [--jobs N] [--table FILE]` | the fold cases of xor2_1 (every combination of one and two fingers of its four regions, and each region alone at three and four) as GDS, CDL and LEF under `DIR` (default `build/folds/`), each drawn in a worker pinned to one core; a built case is printed with its placement and a refused one with its reason, each with its node count, `--table` writes the outcome table, and the command fails when the cases that build differ from `signoff/folds.toml` or when a case is left undecided |
| `python3 -m odrel endpads CELL [--search]` | whether each placement of the cell takes the strict variant's end pads, at the committed strict sizes and at the least widths, with the levels and heights of each gap or the refusal and the net it names; `--search` also moves each region to every first column from 2 to 6 and reverses its chain, and prints the narrowest placements that take them |
| `python3 -m odrel tune [CELL ...] [--variant V] [--jobs N] [--candidates N] [--grid ci] [--out DIR]` | the tuning loop (see `doc/tuning.rst`): every candidate in its own folder under `DIR` (default `build/tune/`) and in `DIR/NAME/candidates.csv` as it finishes; a full run then writes `cells/CELL/pareto_VARIANT.csv` and the chosen sizes into `sizes.toml`, and `--grid ci` scores four fixed candidates and writes nothing under `cells/` |
| `python3 -m odrel twins [--out DIR]` | the minimum-width twins of every cell and variant (`_mw` with 0.36 um nfets, `_mw42` with 0.42 um nfets) as GDS, CDL and LEF under `DIR` (default `build/twins/`); the command fails when they differ from the list in `signoff/twins.toml` |
| `python3 -m odrel study [--copies N] [--out DIR] [--jobs N] [--pending FILE]` | the study bench (see `doc/study.rst`) on every cell, its twins and the hd neighbours at tt and ss with `N` mismatch copies (default 64), writing `study.csv`, `sigma.csv`, `remeasure.csv` and `compare.md` in `DIR` (default `build/study/`); each miss is printed, and with `--pending` the command fails unless every miss has its own row in `FILE` and every study row there is still missed |
| `python3 -m odrel block-report [--results DIR] [--out FILE]` | the report of the routed block from the flow's results (default `build/block/results/sky130hd/odrel_check/base`) as reStructuredText (default `doc/block.rst`) |
| `python3 -m odrel compare [--study DIR] [--out FILE]` | the comparison with the hd cells, written from `study.csv`, `sigma.csv` and `remeasure.csv` in `DIR` (default `build/study/`, where the study bench writes them) to `FILE` (default `reports/compare.md`); a missing file, column, corner, twin or hd neighbour, or a figure that is empty or not a number, ends the run with the file and the subject |
| `python3 -m odrel datasheets [--out DIR] [--lib DIR] [--lef DIR] [--study FILE] [--sigma FILE]` | one Markdown page per cell, `DIR/NAME.md` (default `build/datasheets/`, and `--out datasheets` writes the committed copy), from the committed `lib/` and `lef/` and from `reports/study.csv` and `reports/sigma.csv` |

Without a cell name these verbs take every cell in the library, and without `--variant` every variant built so far. A bad source file or a placement the generator cannot wire ends the run with `odrel:` and the reason, and exit status 2.

A cell's `placement.toml` may hold more than one placement: the top-level tables are the first, and each `[[placement]]` table after them (with `[[placement.region]]`, `[[placement.strap]]` and so on) is tried in turn. A placement may name the variants it serves (`variants = ["relaxed"]`), and by default it serves both. The generator builds the first placement of the variant that wires at the asked finger counts, so relaxed xor2_1 keeps its 7-site `narrow` placement at one finger and takes the 8-site `wide` one for the folds that the narrow one cannot wire. Strict xor2_1 has one placement, the 13-site `ends`, because every contacted line of the strict variant ends at its own pad (see `doc/fabric.rst`, End pads of the strict variant). Every placement has the same regions in the same rows and the same series nodes, because one schematic serves them all. A region's finger count in `sizes.toml` may be 1 to 4; the generator folds the region and assigns the heights of its straps, the levels of its pads and the tracks of its pins again as one integer program, or refuses the count and names the rules and nets that bind (see `doc/fabric.rst`, Folding). The whole decision of one cell at its counts, over every placement, has a budget of 5000 branch-and-bound nodes (`assign.NODES`), and a case that spends it is refused as undecided, never as having no wiring. Only a proven refusal moves on to the next placement, and the binding groups are searched after the last one is refused. Each option of the program carries a fixed tie-break below one nm of length, taken from a CRC of its item and label, so wirings of equal length are ordered by the program and not by the HiGHS release. Two wirings whose tie-breaks also add up to the same sum are still possible, though unlikely. Width limits depend on the half: a relaxed half whose gap staggers its pads at the asked counts has the narrower pfet limit, a strict half has the limits that its end pads leave, and `sizes.toml` is checked against them when it is read (see `doc/fabric.rst`, Finger limits). `make folds` draws the fold cases and runs `signoff run signoff/folds.toml --only drc,lvs` on them, and `make check` runs it before the main sign-off.

The views in `lef/`, `cdl/`, `lib/` and `verilog/` are committed, and sign-off compares them with a fresh build (Liberty figures within 1 %). After changing a cell we run `make commit-views`, then `make study` and `make commit-study`, and commit the result with the source. The datasheets in `datasheets/` are compared the same way, exactly. `make clean` removes `build/`.

## Tuning

`make tune` runs the tuning loop on every cell and variant. It searches the finger count (1 to 4, and in strict only the counts that the strict placement builds) and width of every region with scipy's differential evolution, 120 candidates per cell and variant, and scores each on its own extracted netlist at tt and ss with mismatch (16 copies per corner). The Pareto table goes to `cells/CELL/pareto_VARIANT.csv` and the chosen sizes to `sizes.toml`, after which `make commit-views` writes the views again. `make check` runs `make tune-ci`, which scores the minimum-width version and the four fixed candidates of the CI grid of each xor2_1 variant end to end. In strict the three folded candidates of the grid map onto one finger, the only count that the strict placement builds, so the strict grid holds the committed sizes, the widest one-finger sizes and the minimum-width version, each scored once. `doc/tuning.rst` describes the bench, the choice and the results.

## Study

`make study` re-measures every cell at its committed sizes beside its two minimum-width twins and the hd cells xor2_1, xnor2_1, xor3_1 and xnor3_1, at tt and ss with 64 mismatch copies, and decides the sigma target with a one-sided F-test at 5 %. A miss, or a figure that strays from the tuning loop's Pareto table, must stand as a row in `signoff/pending`. `make mismatch` runs the same bench with 500 copies into `build/mismatch`, outside CI. Its one run so far covered the tuned cells and their twins, and its tables are kept in `reports/mismatch/`. `make commit-study` copies the tables and `compare.md` of the last `make study` into `reports/` and writes `datasheets/` from them and from the committed Liberty and LEF. The twins are signed off on their own by `signoff/twins.toml`. `doc/study.rst` describes the bench and its results, and `reports/compare.md` sets each cell beside hd.

## Using the cells in a block

The views follow sky130_fd_sc_hd, so our cells sit beside hd cells in an OpenROAD-flow-scripts block on the sky130hd platform. The flow needs five additions to its `config.mk`, and `block/config.mk` is a working example.

| Variable | Value |
|---|---|
| `ADDITIONAL_SITES` | `odrel_dh`, so that `initialize_floorplan` makes double-height rows |
| `ADDITIONAL_LEFS` | `lef/odrel_dh.lef` first, then the cell LEFs in `lef/` |
| `ADDITIONAL_LIBS` | the Liberty of each variant at the block's corner, such as `lib/odrel_strict__tt_025C_1v80.lib` |
| `ADDITIONAL_GDS` | the cells' GDS from `make cells` (`build/gds/*.gds`) |
| `PRE_PDN_TCL`, `POST_PDN_TCL` | `block/pdn_hide_dh_rows.tcl` and `block/pdn_restore_dh_rows.tcl` |

`odrel_dh.lef` must be read before the cell LEFs, because a macro that names a site OpenROAD has not seen yet gets the warning ODB-0186 (unknown site) and no site.

The platform's `pdn.tcl` draws a met1 follow-pin rail along every row and takes the upper edge of an R0 row as power. An odrel_dh row is two unithd rows high with VGND on both edges, so without the two scripts pdngen puts VDD on the outer VGND rail of every odrel cell. The first script removes the odrel_dh rows before pdngen and the second rebuilds them afterwards, so the rails come from the unithd rows only.

Each strict and relaxed cell has its own `cell_footprint` (for example `odrel_strict__xor2`), so a resizer run with `MATCH_CELL_FOOTPRINT=1` may change a cell's drive but never its variant. An output's `max_capacitance` is the load at which its slowest output slew reaches the library's `max_transition` of 1.5 ns. The Verilog models declare VGND, VNB, VPB and VPWR only under `USE_POWER_PINS`, as hd's do, so a synthesised netlist without power pins simulates and lints. Each GDS draws `nwell.pin` and `pwell.pin` under the VPB and VNB labels, so Magic extracts the body ports as well.

The LEF gives ANTENNAGATEAREA on each input and ANTENNADIFFAREA on each output, as hd does, so `check_antennas` and `repair_antennas` count the gates and drains of our cells on the nets that reach them (see *The regular fabric*, Antenna areas).

## Routed block

`make block` places and routes `block/odrel_check.v` with OpenROAD-flow-scripts on sky130hd, using the views that `make` has just built. The block is an error-check slice (an 8-bit parity tree, a 3-input parity, a 2-bit equality and a 2-bit greater-than) on registered inputs and outputs. It instantiates every odrel cell by name in both variants, and synthesis maps the flip-flops and the remaining gates to hd cells. The flow runs from an empty `build/block` on `nproc` cores with `OR_SEED = 1`, and `signoff run` judges the DRC and LVS of its `6_final.gds` in the routed check. `make block` ends with `python3 -m odrel block-report`, which reads the final database with OpenROAD and writes the instances, rows, areas, abutment and slack at tt to `build/block/block.rst`. `doc/block.rst` is the same report, written to `doc/` from the run it names. When a cell is added to the library, the block must instantiate it in both variants, because signoff's routed check looks for every cell of the library in the block.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | source of each cell (placements, sizes and schematic) and the tuning loop's Pareto tables |
| `odrel/` | the Python package |
| `lef/`, `cdl/`, `lib/`, `verilog/` | committed views, rebuilt and compared in CI |
| `datasheets/` | one page per cell, rebuilt in CI from the committed views and study tables and compared |
| `reports/` | the study's tables and the comparison with hd, from `make study` and `make commit-study` |
| `block/` | the routed block's Verilog, constraints and flow configuration |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest suite |
| `doc/` | design documents |
