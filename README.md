# wenrix

wenrix sizes, draws and signs off the front end of an optical receiver on SKY130 (sky130_fd_pr). The front end is an inverter-based shunt-feedback transimpedance amplifier (TIA) with a 2-bit switched feedback resistor, a full replica for a pseudo-differential output and a regulated inverter rail, all in the block `tia`, which takes only VDD and a bias current IREF. The tool sizes the TIA core and its rail from a written specification and device tables, turns the sizes into SPICE schematics and a KLayout layout drawn with its own klayout.db primitives, and proves them after Magic extraction with the project's ngspice benches. It also sizes the bandgap reference that supplies the TIA's bias current, and signs it off on its schematic until it is laid out.

## 1 Commands

Two commands are used. The first runs the main job, which draws the layout, renders the schematics and signs off the TIA and the bandgap. The second runs the tests, which also build the layout from source and run both sign-offs.

```
make signoff
make check
```

Both commands set up a fresh machine themselves. On first use in a Python environment (a new venv, for example) they install wenrix and the packages it imports into the environment of `python3` with pip, and leave a stamp in build/install/ for that environment, which is renewed when pyproject.toml changes. The tools that the flow calls (ngspice, Magic, Netgen, KLayout and `signoff`) and the sky130A kit under $PDK_ROOT must be on the machine. .ci/run checks for them, installs make where it is missing and runs `make check`.

The make targets are listed below.

| Target | Does |
|---|---|
| install | installs the Python packages into the environment of `python3`, once for each environment |
| lock | copies the locked specification from ../shared/lock into signoff/ (not run in CI) |
| lut | `wenrix lut --corner tt,ss,ff`, the device tables in build/lut |
| bound | `wenrix bound --cin 104f --bw 1.2G`, the transimpedance limit and optimum R_F |
| size | `wenrix size tia --spec specs/tia.toml`, which writes views/tia/sizing.json, the sizes with their predictions, and `wenrix size bandgap --spec specs/bgr.toml`, which writes views/bgr/sizing.json with the bandgap's schematic and IREF stand-in beside it |
| resize | the same sizings into build/views/, which the sign-offs compare with the committed files |
| schematic | renders build/views/tia.spice, tia_core.spice and tia_rail.spice from views/tia/sizing.json |
| layout | draws build/gds/tia.gds, with tia_core.gds and tia_rail.gds beside it, from views/tia/sizing.json |
| layout-check | the project's own layout checks of build/gds/tia.gds: guard rings (`python3 -m wenrix.checks.rings`), common centroid of the input pairs (`wenrix.checks.centroid`) and the licon slots of every poly-resistor head (`wenrix.checks.heads`) |
| signoff | resize, layout and schematic, then `wenrix signoff tia` and `wenrix signoff bgr`, which run `signoff run signoff/tia.toml` and `signoff run signoff/bgr.toml` |
| check | install, lut, bound, resize, layout, schematic, layout-check, both sign-off runs, the pending list, then pytest, printing each step's time; a pytest run that collects no test fails |
| mutants | applies each deliberate test bug of tests/mutants/ to a copy of the checkout and runs the test that it names there, which must fail (not run in CI) |

## 2 Sign-off

The project needs the `signoff` command on PATH. It runs the kit's DRC, Magic extraction and netgen LVS, extracts parasitics, runs the benches in benches/ on the extracted netlist at every corner and temperature, and holds each figure against the locked limits in signoff/tia.limits.toml and the project's own rows in signoff/tia.toml. The TIA benches supply VDD only, feed IREF from a stand-in that follows the bandgap's law (views/bgr/iref_law.spice) and draw the bandgap's 0.1 mA budget from VDD. signoff/bgr.toml does the same for the bandgap against signoff/bgr.limits.toml and its own rows, on the schematic, since the bandgap has no layout in the first release; each bench of the bandgap also prints a physical-state figure of its operating points (`python3 -m wenrix.state`), so that a false solution of the simulator never reads as a figure. The TIA's run also plants each fault of signoff/tia.toml in a copy of the project and requires the check that it names to fail, the project's own layout checks included. Only its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of figures not yet met and parts not yet built, which CI prints.

## 3 Files

The repository holds the sources below. Nothing in build/ is committed.

| Path | Holds |
|---|---|
| wenrix/ | the Python package: cli, kits, lut, tables, personick, bound, tia (the core's model), rail (the rail's model), size (the search), bandgap (the bandgap sizing), mismatch (the Pelgrom estimate of the dark offset), simulate, prediction, state (the physical-state figure of the bandgap's benches), netlist, layout/, checks/ (the own layout checks) |
| wenrix/templates/ | jinja2 templates of the schematics and the IREF stand-in |
| specs/ | tia.toml, the TIA's sizing input (margins, grid, rail, IREF law, parts and wiring allowance), and bgr.toml, the bandgap's |
| views/tia/ | sizing.json (the sizes and predictions, written by `wenrix size tia`) and the schematics tia.spice, tia_core.spice and tia_rail.spice, rendered from it |
| views/bgr/ | sizing.json, bgr.spice and iref_law.spice, all written by `wenrix size bandgap` |
| benches/ | ngspice benches of the TIA (ac, noise, steps, tran, op, dc, range, loop), of the bandgap (bgr_op, temp, psrr, startup, bgr_loop) and of the bandgap biasing the TIA (ramp) |
| signoff/ | tia.toml, bgr.toml, the locked limits copies and the pending list |
| doc/ | design_review.rst, tia.md (the block's datasheet), tia_core.md (the core's datasheet), size_tia.md (sizing method), bgr.md (the bandgap's datasheet and sizing), lut.md (device tables), bound.md (transimpedance limit) |
| tests/ | pytest tests; cases/ for inputs the project writes, fixtures/ for files from elsewhere, faults/ for the deliberate test bugs that signoff/tia.toml plants as [[fault]] entries, mutants/ for the deliberate bugs in the tool's own code, each naming the test that must catch it |
