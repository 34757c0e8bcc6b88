# anilay

anilay is a Tcl library of Magic layout generators for the SKY130 3.3 V
devices (`sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and
`sky130_fd_pr__cap_mim_m3_1`), with hand-written SPICE schematics and ngspice
testbenches beside it. The generators draw thick-oxide finger rows,
common-centroid differential pairs with dummies, ratioed current mirrors,
guard rings, 3.3 V transmission gates and common-centroid MiM unit-capacitor
arrays with Magic's own layers. Placement procedures in the same package
place the cells of a block in rows, run its metal3 trunks over them and
write its layout, so a block's layout script holds only the block's own
choices. `doc/anilay.rst` is
the package's reference. The first block built with the package is the
load-compensated current-output OTA of *The CMOS amplifier in
switched-capacitor circuits* (section 6.3.1). It serves a
parasitic-insensitive switched-capacitor integrator with power-down and a
fast wake path, laid out whole and signed off after extraction
(`doc/sc_integrator.rst`). The second block, a second-order
switched-capacitor low-pass filter from the same cells, has its schematic,
benches and hand calculation, and is judged on the schematic until its
layout is drawn (`doc/lowpass.rst`).

## Set-up

Two commands do all of the set-up on a fresh machine, from the repository's
root:

| command | does |
| --- | --- |
| `make` | builds every layout (`build/mag`, `build/gds`), those of the OTA, the two transmission gates, the capacitor array, the integrator and the gallery, and every netlist (`build/spice`), the low-pass filter's too, from source, after checking each block's schematic against its `params.tcl` |
| `make test` | runs the unit tests (`tclsh tests/run.tcl`, ending with the line `N passed, N failed`), then `make check-rings`, then `signoff run signoff/sc_integrator.toml` and `signoff run signoff/lowpass.toml` |
| `make check-rings` | runs the library's ring check (`checks/guard_rings.py`) on every built GDS against its schematic: every transistor in a closed tap ring of its type, and the device counts equal |

## Tools

The project needs Magic, Netgen, ngspice, Tcl 8.6, GNU Make, GNU patch, rsync, the sky130A kit
under `PDK_ROOT` and the machine's sign-off command, `signoff`. The ring
check needs a Python 3 with KLayout's `klayout` module, named by
`PYTHON_EXE` (by default `/opt/eda/bin/python3`). `signoff`
judges the layouts, the extracted netlists and the specification rows, and
the project builds what it judges. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `.ci/run` prints.

## Specification

`signoff/sc_integrator.limits.toml` is a copy of the locked specification and
must not be edited. `signoff/sc_integrator.toml` includes it and names the
cells, layouts, schematics and benches. `signoff/lowpass.limits.toml` is the
locked specification of the second-order low-pass filter, copied in the same
way and included by `signoff/lowpass.toml`. The filter has a schematic and
no layout yet, so its rows are judged on the schematic and stand in
`signoff/pending` (`doc/lowpass.rst`).
Figures not yet met, and parts not yet built, are listed in `signoff/pending`.

## Folders

| folder | holds |
| --- | --- |
| `anilay/` | the Tcl package: generators, placement procedures and rule values |
| `blocks/` | one folder per block with its `params.tcl`, layout script and schematic, `check_params.tcl`, which compares each schematic with its `params.tcl`, and `blocks/gallery/`, the primitives drawn on their own at several sizes with their schematics |
| `benches/` | ngspice testbenches, the capacitor array's ratio script (`caparray_ratio.tcl`), and `benches/measure/` for the shared measurement scripts |
| `checks/` | the library's own ring check, `guard_rings.py` |
| `study/` | the OTA sizing study on the extracted OTA (`study/ota_sizing/`), the wake cases (`study/wake/`), the low-pass filter's hand calculation and studies (`study/lowpass/`), the study of the reference paper's slew-rate and settling relations (`paper_relations.tcl`) and the corner crossings outside CI (`crossings.tcl`, run through `signoff/crossings.toml`), with their result tables |
| `signoff/` | the sign-off configuration, the locked limits copy and `pending` |
| `tests/` | `run.tcl`, which runs `tests/tcl/` under tclsh and `tests/magic/` under Magic, `tests/cases/` for inputs written here, and `tests/misses` for failing cases that are kept |
| `doc/` | the package reference, the gallery's area table, the references of the OTA, the transmission gate (`tgate.rst`), the capacitor array (`caparray.rst`), the integrator (`sc_integrator.rst`) and the low-pass filter (`lowpass.rst`), the generated comparison of the paper's relations with simulation (`paper_relations.rst`), the design review table, `doc/layouts/` with the layout pictures and `render.py`, which draws them from `build/gds`, and `doc/plots/` with the datasheet plots and `plots.py`, which draws them from a `signoff run`'s run folders and needs matplotlib in `PYTHON_EXE` |
| `build/` | everything `make` and `signoff` write, not kept in git |
