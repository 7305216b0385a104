# Wakel

Wakel (Wordline, Access and Keeper Elements Library) is a SKY130 library of Magic layout primitives and the SRAM blocks built from them.
It ends in a 16x16 tile of 256 bits for small memories.
Every layout comes from a Magic Tcl generator, every schematic from xschem, and every figure from an ngspice testbench.

## Set-up

On a fresh machine with the tools below, two commands build and test the library:

    make
    make test

`make` builds every layout, netlist and view under build/.
`make test` runs the unit tests of the project's own scripts, then `signoff run` on signoff/wakel_bitcell.toml (the bitcell and its tile), signoff/wakel_column.toml (the column periphery and the 16-row columns) and signoff/wakel_array.toml (the tile's core, row decoder and footer), then the project's own checks (tap distance, tap-strip ports, probe labels of the columns, margin agreement) and the second-method comparisons.
`make pending` prints the open items of signoff/pending.
`make mc` (the 500-sample Monte Carlo), `make study` (the bitcell sizing study), `make trends` (the trends against the reference paper), `make crossings` (the crossing corners) and `make budget` (the tile's standby leakage by block) run outside CI and write doc/mc.md, doc/cell_study.md, doc/trends.md, doc/crossings.md and doc/leakage.md.
`make pictures` draws the layout pictures of the datasheet into doc/.
.ci/run installs the Debian packages that are missing, calls `make test` with an empty HOME and prints the open items at the end.

## Tools

The project needs the following tools on PATH, with the sky130A PDK under $PDK_ROOT.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, LEF and the specification rows |
| magic | layout generators, extraction, LEF |
| netgen | LVS, through signoff |
| xschem | schematics and symbols |
| ngspice | testbenches |
| klayout | the kit's DRC deck, through signoff |
| tclsh | reduction scripts and unit tests (tcllib) |
| Python with klayout and numpy | the tap-distance check and the layout pictures, run as $PYTHON_EXE |

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending, the project's one list of open items.

## Layout of the repository

The folders are laid out as the following table shows.

| Folder | Contents |
|---|---|
| xschem/ | schematics and symbols, and the scripts that write those of wakel_core16x16 and wakel_row_decoder |
| layout/ | Magic Tcl generators, one file per cell family, each run through layout/wakel_build.tcl with WAKEL_CELL naming the cell, and the drawing procedures that every family shares (wakel_draw.tcl, wakel_parts.tcl) |
| benches/ | testbench decks and the tclsh scripts that reduce their curves |
| checks/ | the project's own checks |
| signoff/ | sign-off configurations, the locked limits files and the open items |
| views/ | committed LEF views and the site definition |
| doc/ | the datasheet (doc/datasheet.md) with its layout pictures, the review table (doc/design_review.rst) and the reports of the runs outside CI |
| tests/ | unit tests, test cases and planted-fault patches |

## Cells

Each cell's schematic is xschem/CELL.sch, with its symbol beside it, and its generator, benches and datasheet section are given in the following table.

| Cell | Generator | Benches | Wakel Datasheet, section |
|---|---|---|---|
| wakel_pair, wakel_access | layout/wakel_cell.tcl | through the bitcell | 1.1 |
| wakel_bitcell | layout/wakel_cell.tcl | benches/hold.sp, read.sp, write.sp, write_slow.sp, drv.sp, leakage.sp | 1.1 to 1.10 |
| wakel_tapstrip | layout/wakel_cell.tcl | checks/tapstrip_ports.tcl | 1.11 |
| wakel_array4x4 | layout/wakel_tile.tcl | checks/tap_distance.py | 1.11 |
| wakel_precharge, wakel_column_mux2, wakel_column_mux4, wakel_write_driver | layout/wakel_column.tcl | through the columns | 2.1 to 2.5 |
| wakel_sense_amp | layout/wakel_column.tcl | benches/sense.tcl with benches/sense.sp | 2.6 |
| wakel_periphery, wakel_periphery4 | layout/wakel_column.tcl | through the columns; benches/budget.tcl with benches/budget.sp (standby leakage of wakel_periphery) | 2.1, 2.3 |
| wakel_column16, wakel_column16_mux4 | layout/wakel_tile.tcl | benches/column.tcl with benches/bitline.sp and benches/colwrite.sp | 2.7 to 2.11 |
| wakel_core16x16 | layout/wakel_tile.tcl, schematic written by xschem/wakel_core16x16.tcl | benches/decoder.tcl with benches/decoder.sp, as the decoder's load; benches/standby.tcl, behind the footer; benches/budget.tcl with benches/budget.sp (standby leakage) | 3.1, 3.7 |
| wakel_row_decoder | layout/wakel_row.tcl, schematic written by xschem/wakel_row_decoder_sch.tcl | benches/decoder.tcl with benches/decoder.sp; benches/compare_decoder.tcl; tests/test_row_decoder.tcl (logic of the tables); benches/budget.tcl with benches/budget.sp (standby leakage) | 3.2 to 3.5 |
| wakel_footer | layout/wakel_row.tcl | benches/standby.tcl with benches/standby_sweep.sp, standby_hold.sp, standby.sp and standby_point.sp, on the core behind the footer; benches/compare_standby.tcl with benches/standby_settle.sp; tests/test_footer.tcl (finger plan) | 3.6 to 3.9 |
