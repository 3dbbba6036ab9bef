# rebar-bias

rebar-bias is a library of analog layout primitives for the 3.3 V devices of the IHP SG13G2 process (sg13_hv_nmos, sg13_hv_pmos and rppd), and the constant-gm bias generator built from them. The Python package `rebar` turns a primitive spec (kind, device, W, L, fingers, ratio, placement pattern and end dummies) into a Magic Tcl script, and Magic draws the .mag and GDS from it. The SPICE subcircuit and the xschem symbol of each cell are written from the spec and never read back from the layout, so LVS compares two descriptions that were made apart.

## 1. Primitives

The kinds of the library are listed below. Port names are fixed, so a block or a testbench can rely on them.

| Kind | Devices | Ports |
|---|---|---|
| simple_mirror | sg13_hv_nmos, sg13_hv_pmos | `in`, `out1` to `outN`, `s`, `b` |
| cascode_mirror | sg13_hv_nmos, sg13_hv_pmos | `in`, `out1` to `outN`, `cas`, `s`, `b` |
| diff_pair | sg13_hv_nmos, sg13_hv_pmos | `g1`, `g2`, `d1`, `d2`, `s`, `b` |
| unit_array | sg13_hv_nmos, sg13_hv_pmos | `dK`, `gK`, `sK` for each group K, and `b` |
| unit_array | rppd | `aK`, `bK` for each group K |
| guard_ring | p+ tap (nmos), n+ tap in NWell (pmos) | `tie` |

Every matched kind is placed in one row with at least one dummy unit at each end. A unit is one device of `fingers` gate stripes on an Activ island of its own. Sources and drains are strapped on Metal1 and routed on Metal2 tracks below the row, gates on Metal2 tracks above it. Dummy gates are strapped to their own source strip, on the source rail of a mirror or pair and on the bulk of a unit_array. The substrate or well tie runs the whole length of the row below the tracks. `common_centroid` places the units of each device mirror symmetric about the row centre (`D A B B A D` for 1:1, `D B A B B A B D` for 1:2). Where any count of the ratio is odd, every device is drawn with twice its units, so a ratio (1, 4) places 2 and 8 units. `interdigitated` alternates the units with no centroid claim.

A pmos unit carries its own NWell, 0.62 um beyond its Activ (NW.c1), inside the NWell of the row, and an nmos or rppd unit lies on the default substrate. Every unit cell therefore extracts on its own in Magic, and a hierarchical extraction (`extract all`, then `ext2spice` with hierarchy on) lists the devices in the unit subcircuit. tests/test_magic_extract.py counts the devices found that way in four grid cells against the placement.

A cascode mirror is drawn in two rows with the same pattern. The lower row holds the mirror devices, whose drains are the nets `x0` to `xN`, and the upper row the cascode devices, whose gates are `cas`. The mirror gates are tied to `in` at the drain of the input cascode, so `cas` must be biased by the user. Nets that run in both rows are joined on Metal3 at the right end.

An rppd unit is one straight body with square contacts in each head (bar 0), drawn by the package's KLayout Python into a GDS cell of its own, because Magic does not write EXTBlock over an rppd body. Magic reads it after `gds readonly true` and keeps its layers. The units of a group are joined in series from `aK` to `bK`, and dummy units have both heads joined. The rppd substrate terminal is node 0 in the subcircuit, and the cell has a substrate tie without a port.

With `ring = true` the tie strip is replaced by a closed tap ring around the whole cell, which then carries `b` (MOS kinds) or the unlabelled substrate (rppd). A guard_ring cell alone is a ring whose opening is `w` by `l`.

A spec is checked when it is made. A bad value raises `SpecError`, which names the field, the value and the rule, and no file is written. The limits taken from the kit are a 5 nm grid, a minimum L of 0.45 um (nmos) and 0.40 um (pmos), finger widths under 0.3 um in steps of 10 nm, and an rppd body of at least 0.5 um by 0.5 um. The row generator draws fingers of 0.30 um and wider only.

## 2. Grid of cases

The cases of tests/cases/grid.toml are built and signed off on every run of `make test`. The areas below are the `area_um2` figures of `signoff run signoff/primitives.toml` in the run made for issue 3, where every case passed drc and every case with a device passed lvs. The last column is the area over that of one device of the same W, L and fingers drawn by the kit's own Magic generator, as printed by `make kit-area` in the same tree. The kit's MOS device has no substrate tie, and its rppd carries a guard ring.

| Cell | Kind | Device | W x fingers / L (um) | Ratio | Area (um2) | Over the kit device |
|---|---|---|---|---|---|---|
| nmos_mirror_1x1 | simple_mirror | nmos | 2 x 2 / 1 | 1:1 | 113.56 | 11.5 |
| nmos_mirror_1x4 | simple_mirror | nmos | 2 x 2 / 1 | 1:4 | 219.23 | 22.2 |
| nmos_mirror_1x2x2 | simple_mirror | nmos | 1 x 1 / 2, two dummies an end | 1:2:2 | 205.04 | 36.6 |
| pmos_mirror_1x1 | simple_mirror | pmos | 3 x 2 / 1 | 1:1 | 185.88 | 10.2 |
| pmos_mirror_1x2 | simple_mirror | pmos | 2 x 2 / 0.8 | 1:2 | 187.48 | 14.8 |
| nmos_pair_w4_l1 | diff_pair | nmos | 4 x 2 / 1 | 1:1 | 163.19 | 9.56 |
| nmos_pair_w1p5_l0p45 | diff_pair | nmos | 1.5 x 1 / 0.45 | 1:1 | 50.49 | 13.5 |
| nmos_pair_w2_l2_interdigitated | diff_pair | nmos | 2 x 4 / 2, interdigitated | 1:1 | 232.66 | 8.20 |
| pmos_pair_w3_l1 | diff_pair | pmos | 3 x 2 / 1 | 1:1 | 191.03 | 10.5 |
| nmos_cascode_1x2 | cascode_mirror | nmos | 2 x 2 / 1 | 1:2 | 324.20 | 32.9 |
| pmos_cascode_1x1 | cascode_mirror | pmos | 3 x 2 / 1 | 1:1 | 360.86 | 19.8 |
| nmos_core_pair_1x4 | unit_array | nmos | 5 x 4 / 2, sources apart | 1:4 | 1188.01 | 20.0 |
| nmos_single | unit_array | nmos | 2 x 2 / 0.5, no dummies | 1 | 14.69 | 2.06 |
| pmos_single | unit_array | pmos | 2 x 2 / 0.5, no dummies | 1 | 29.45 | 2.75 |
| nmos_mirror_1x1_ring | simple_mirror | nmos | 2 x 2 / 1, p+ ring | 1:1 | 164.17 | 16.6 |
| pmos_pair_w3_l1_ring | diff_pair | pmos | 3 x 2 / 1, n+ ring in NWell | 1:1 | 242.77 | 13.3 |
| nmos_guard_ring | guard_ring | p+ tap | opening 5 x 3 | | 26.67 | no device |
| pmos_guard_ring | guard_ring | n+ tap | opening 5 x 3 | | 44.16 | no device |
| rppd_array_1x1 | unit_array | rppd | 1 / 2 | 1:1 | 82.47 | 7.66 |
| rppd_array_1x4 | unit_array | rppd | 1 / 4 | 1:4 | 223.12 | 14.2 |
| rppd_single | unit_array | rppd | 0.5 / 1, no dummies | 1 | 5.09 | 0.770 |
| rppd_array_1x1_ring | unit_array | rppd | 1 / 2, p+ ring | 1:1 | 116.60 | 10.8 |

A guard_ring alone holds no device, and `signoff run` fails the lvs of a cell without devices. The lvs items of the two standalone rings therefore stay open in signoff/pending, and their drc passes.

## 3. Layout checks

`signoff` merges parallel devices, drops shorted dummies and does not compare resistor bodies, so the project checks the built GDS with its own KLayout Python (rebar/checks). `make checks` runs the checks below on every grid case they apply to, and pytest runs them on the grid and on small GDS cases drawn by the tests. A check that cannot run fails, and a failure listed in signoff/pending as `rebar:check:CHECK:CELL` is printed as open.

| Check | Applies to | Fails when |
|---|---|---|
| finger_count | MOS cells | a unit has other than `fingers` gate stripes, or a device other than its units times `fingers` |
| unit_count | cells with devices | the units found for a device or the dummies differ from the placement, none found included |
| centroid | matched rows in common centroid | the area-weighted centroids of the devices of one row differ at all, compared in integer database units |
| end_dummies | matched kinds | a row has fewer than `dummies` dummy units at either end |
| ring_closure | ringed cells and guard rings | the tap Activ or its Metal1 is not one polygon with one hole, or a device lies outside the hole |
| rppd_size | rppd cells | an rppd in the netlist of `signoff extract` differs from the spec's w or l by more than 1 % |
| lu_b | every cell | a point of N+ Activ outside NWell lies more than 20 um (Euclidean) from a pSD substrate tie |
| wide_metal | every cell | a space beside a wide line is under the wide-metal spacing (Metal1 0.22 um beside a line over 0.3 um, Metal2 to Metal5 0.24 um beside a line over 0.39 um, both over a run above 1 um, 0.6 um where width and run pass 10 um, TopMetal2 5 um beside a line over 5 um over a run above 50 um) |

The last two repeat rules of the kit's deck, which `signoff run` also applies, and their verdict is reported beside signoff's, never in its place. They measure per point where the deck measures per polygon. On small probe layouts, the kit's deck run alone (`run_drc.py` with the latchup and metal tables) did not flag two 0.4 um Metal2 lines 0.235 um apart, nor an N+ strip whose far end lies 20.05 um from a tie, and the own scripts flag both. No grid cell has a line wide enough for the wide-metal rule, so that rule has nothing to measure on the grid yet.

MOS units are found as GatPoly over Activ inside ThickGateOx and rppd units as GatPoly under SalBlock and pSD outside Activ. Each unit is assigned to its device by the nets of its terminals, named from the port labels and, for internal nets, from the devices already identified. In the run made for issue 4, every check passed on every grid case, and the centroid check is not applicable to the interdigitated pair and the single devices.

## 4. Use

Two commands set up and run everything on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds every cell and its views, then runs `signoff run` on each configuration |
| `make test` | installs the virtual environment, builds every cell, runs pytest, runs `signoff run signoff/primitives.toml` whole and prints signoff/pending |

The differential pair is measured against the square law of the analog systems chapter (Section 8.6, Eq. 8.6-42) by the pair bench at every corner of the primitives table; doc/primitives.rst gives the bench, the tail currents and the results. `make kit-area` prints the area of every grid cell over one device of the kit's own generator.

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), `magic`, `xschem`, `ngspice` and `klayout`, with the IHP SG13G2 kit under `PDK_ROOT`. The Makefile exports `PDK=ihp-sg13g2`. `.ci/run` installs the Debian packages it is missing, then calls `make test`, and it passes with an empty HOME.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

One cell is built by hand as shown below.

```
python -m rebar tcl tests/cases/grid.toml nmos_mirror_1x4
python -m rebar magic nmos_mirror_1x4
python -m rebar views tests/cases/grid.toml --out build/views
```

## 5. Files

| Path | Contents |
|---|---|
| rebar/ | spec, placement patterns, rule values, Tcl writer, rppd units, kinds and views |
| tests/cases/grid.toml | the grid of sizes that is built and signed off |
| tests/faults/ | planted faults, each a patch that a test applies to a copy |
| cells/ | SPICE subcircuits and xschem symbols of the grid, generated by `make update-views` |
| xschem/ | testbenches; pair.sch is typed out by pair_sch.py and pair.spice is netlisted by xschem (`make xschem/pair.spice`) |
| signoff/ | sign-off configurations, the locked specification tables and the pending list |
| doc/ | datasheet of the primitives (primitives.rst), design review table, layout pictures generated by `make figures` |
