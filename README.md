# rebar-bias

rebar-bias is a library of analog layout primitives for the 3.3 V devices of the IHP SG13G2 process (sg13_hv_nmos and sg13_hv_pmos) and its rppd and rsil poly resistors, and the constant-gm bias generator built from them. The Python package `rebar` turns a primitive spec (kind, device, W, L, fingers, ratio, placement pattern and end dummies) into a Magic Tcl script, and Magic draws the .mag and GDS from it. The SPICE subcircuit and the xschem symbol of each cell are written from the spec and never read back from the layout, so LVS compares two descriptions that were made apart. The datasheet of the primitives, doc/primitives.rst, gives the kinds and their ports, the grid of signed-off cases with their areas, the layout checks and the measured figures.

## 1. Design

Every matched kind places its units in one row with at least one dummy unit at each end. A unit is one device of its fingers on an Activ island of its own, and every unit of a cell is an instance of one unit cell. Sources and drains are strapped on Metal1 and routed on Metal2 tracks below the row, gates on Metal2 tracks above it, and the substrate or well tie runs the whole length of the row below the tracks, or as a closed tap ring with `ring = true`. A cascode mirror stacks a cascode row over the mirror row, and nets that run in both rows are joined on Metal3.

`common_centroid` places the units of each device mirror-symmetric about the row centre. The one device with an odd count takes the centre slot (`D B A B D` for 1:2, `D B B A B B D` for 1:4). Where two or more counts are odd, every unit is split in two, so that the drawn device still equals the spec: a MOS unit takes half its fingers where their count is even and otherwise half the finger width, and a resistor unit half its length in series (`D A B B A D` for 1:1). A spec whose units cannot be split is refused with the ways out. `interdigitated` alternates whole units and makes no centroid claim.

An rppd or rsil unit is one straight body with square contacts in each head, drawn by the package's KLayout Python into a GDS cell of its own, because Magic does not write EXTBlock over a resistor body. Magic reads it after `gds readonly true`. An rppd body is GatPoly under SalBlock inside pSD, and an rsil body is GatPoly under PolyRes and RES with EXTBlock around it and no pSD, nSD or SalBlock. The units of a group are joined in series from `aK` to `bK`, dummies have both heads joined to the substrate tie or ring, because a floating dummy leaves a node that only capacitors touch after extraction, and the substrate tie or ring is the bulk port `b`, which is also the third terminal of every resistor in the SPICE view.

A spec is checked when it is made. A bad value raises `SpecError`, which names the field, the value and the rule, and no file is written. A pmos unit carries its own NWell, so every unit cell extracts on its own in Magic.

The bias generator is sized from the kit's own devices. `python -m rebar.bias.characterise` measures VT, beta, the slope factor, gm/ID and the Early voltage of single hv devices and the sheet and head resistance of rppd at 2 um width and of rsil at 0.5 and 2 um at the corners of the specification into rebar/bias/characterisation/table.json, and `python -m rebar.bias.sizing` sizes the constant-gm core from that table alone, runs the core in ngspice at every corner and crossing and chooses its inversion level, then the share of R in rsil (rppd and rsil bodies in series, R centred on the 21 points), then sizes the copy tree, the eight branches, the wide-band mirror of b1 and the start-up by hand, with the kit's mismatch coefficients. It writes every device to rebar/bias/sizes.json, the block's cells to tests/cases/bias.toml and the predicted figure of every row to doc/reports/sizing.rst, beside the figures of the block's testbenches at tt, which run on cells written from the new sizes. The dc bench prints beta R^2 iref as measured (beta_r2_iref_raw), and Python divides it by its figure at tt, which `python -m rebar.bias.interface` records in rebar/bias/interface.json. `make sizing` runs the characterisation, the sizing, the views and that record once, in that order (about 3 min on three cores).

The block's resistor is rppd in series with rsil, half of R in rsil at typ 27 C (two rppd bodies of 2 x 13.685 um, then seven rsil bodies of 0.5 x 36.945 um, 7214 Ohm), because the steeper temperature coefficient of rsil narrows the spread of iref over the crossings of the specification from 2.18 to 1.58 (core alone, doc/reports/sizing.rst, Section 6). The pin vss_ref is the low end of R and is tied to vss at the block; an offset between vss_ref and vss moves iref, by percents for each millivolt, because R carries well under 0.1 V. The sink mirror's cascodes sit on vcs and b1's on a bias of its own, vcb, set by the diode MBB from a ninth pmos output, because no single vcs keeps both mirrors saturated with b1 at 100 uA. b1's units sit at an inversion coefficient of 3 for a wider window between its devices and its cascodes. On the schematic, `signoff run signoff/rebar_bias.toml` gives iref of 9.22 uA at tt and 7.93 to 10.96 uA over the five corners, `make crossings` gives 7.59 to 12.17 uA over the sixteen crossings, and `make saturation` leaves every held device at least 56 mV above VDS,sat at every corner and crossing, at both currents of b1.

The block's top cell `rebar_bias` is typed out as Magic Tcl (cells/rebar_bias.tcl, generated) by `python -m rebar.bias.layout` from the bias cells and the floorplan rebar/bias/floorplan.toml, which it writes too. The cells are stacked in one column with 3 um between them, b1's mirror and the start-up below the sink mirror and the core group under the pmos bank. Every port is reached at the left end of its Metal2 track through a via to a Metal3 jog, every bulk through a Metal1 bar and a via stack, and every net runs on a vertical Metal4 trunk in a channel on the left, packed by the trunks' spans, with vdd and vss as 2 um Metal4 rails outermost. Every net is labelled on its trunk, and the twelve pins are ports in the order of the subcircuit. doc/figures/rebar_bias.png shows the floorplan as drawn (`make figures`). `make block` builds it, and `make test` holds the Tcl to a fresh run and runs the own LU.b and wide-metal scripts on it (`python -m rebar.checks.block`). signoff/rebar_bias.toml names the layout, so drc, lvs and pex run on the block and every row is judged on its extracted netlist. Every dummy resistor unit is strapped to its tie, because a floating dummy left a node that only capacitors touch, on which ngspice's operating point fell back on gmin stepping and gave wrong branch currents after extraction.

The ac bench sets b1 to 100 uA at every corner before its AC analysis. Its control block runs four op analyses, each of which adds the remaining miss of b1 to the DC of the current source iin on b1_in, so that the source draws current out of b1_in where b1 carries more than 100 uA on its own. A last op must leave b1 within 0.01 uA of 100 uA, and a miss prints an error line, which voids the run in signoff and in the project's own runner. The bench prints b1's current (b1_ua) and the top-up (b1_topup_ua) beside f3db_mhz. The rout bench prints the current of each branch at its held voltage (b2_ua to b6_ua) beside its R_out. tests/test_bench_currents.py holds b1 to that bound at the five corners and at every crossing, and the branch currents at tt to their ratio times the dc bench's iref within 3 %.

`python -m rebar.bias.estimates FOLDER` sets f3dB of b1 and R_out of b2 to b6 from the block's operating point at tt, with b1 topped up as in the ac bench (gm / (2 pi C_in), the two-node loop of b1 and (gm + gmb) ro2 ro1), beside the ac and rout benches, which tests/test_estimates.py holds within 25 % and a factor of 1.5.

The startup bench times iref to 90 % of the started operating point on a 10 us supply ramp, twice: once with every output held at its voltage (sinks at 1.2 V, sources at 2.1 V) from t = 0, and once with every output rising from 0 with the supply to that voltage over the 10 us, as an output on the block's own supply does; t90_us is the later of the two. It then holds the core's zero-current state by `.ic` on twelve nodes and releases it at 3.0, 3.3 and 3.6 V, each time three ways: with vgn at vss like the core's other low nodes, with vgn at the supply and with vgn at 1.2 V, the other eleven nodes at their zero-state values (vcn, n1, n2, nb and rtop at vss, vgp, vcp, pmos_mid0 to pmos_mid2 and sense at the supply); forced_min_ua is the least final iref of the nine releases. A high vgn is forced because it is no sign of current: with vcn low the core's cascodes are off, and vgn holds its charge. The start-up therefore senses the core's current, not vgn: its sense device MSN mirrors MBN, the diode on vcn that a pmos copy feeds, against the long pmos load MSL. Before the ramps the bench prints the start-up's working current as startup_off_change_pct, the fall of iref in percent when a bench resistor from the sense node to vss is stepped from 1 TOhm to 1 Ohm, which turns the start-up off. tests/test_startup.py opens the start-up in a copy of the block's netlist, where the released current stays under 1 uA and the ramp's measure fails, and ties MSN's gate to vgn in another copy, where the releases with vgn high stay under 1 uA. The psrr bench drives the supply with 1 V AC at 1 MHz, and the settle bench steps each consumer by 1 V toward the other rail, each in its own window.

The startup and ac benches also write their waveforms, in ngspice's raw format, into the folder of each run. Each startup file holds the supply, iref and the twelve forced nodes, bench_startup_ramp.raw and bench_startup_ramp_rising.raw for the two ramps, and bench_startup_3v0.raw, bench_startup_3v0_vgn_vdd.raw, bench_startup_3v0_vgn_1v2.raw and likewise for 3v3 and 3v6 for the releases. bench_ac.raw holds the AC current of b1 and its gain over the value at 1 kHz (norm). `signoff sim signoff/rebar_bias.toml startup ac --schematic --corner tt` leaves them in build/signoff/rebar_bias.sim.startup+ac/spec/startup/tt/ and spec/ac/tt/. In xschem, Waves > Tran or Waves > Ac loads one, and Simulation > Graphs > Add waveform graph plots its vectors. In ngspice, `load bench_startup_3v0.raw` followed by `plot i(vref)` shows the release.

`signoff` signs the cells off: drc, lvs, extraction, the pair bench against the square law, the committed views and the planted faults. It merges parallel devices, drops shorted dummies and does not compare resistor bodies, so the project checks the built GDS and signoff's extracted netlists with its own KLayout Python (rebar/checks) against the spec.

## 2. Use

### 2.1 Setup

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), `magic`, `xschem`, `ngspice` and `klayout`, with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk). `.ci/run` installs the Debian packages it is missing and then calls `make test`. It passes with an empty HOME.

### 2.2 Commands

Two commands set up and run everything on a fresh machine, from the project's root. Each is listed below with its time from a fresh clone.

| Command | What it does | Time |
|---|---|---|
| `make` | builds every cell and its views, runs the own layout checks, then `signoff run` on each configuration | 17.5 min on 2 cores |
| `make test` | installs the virtual environment, builds every cell, runs the own layout checks and pytest, holds the characterisation table, the sizing, the dc bench's typical product and the saturation report to fresh runs, runs `signoff run` on signoff/primitives.toml and signoff/rebar_bias.toml whole and prints signoff/pending | 27 min on 2 cores, 15.7 min on 8 cores |

The 2-core times were taken with `taskset -c 0,1 make` and `taskset -c 0,1 bash .ci/run` (which calls `make test`) on fresh clones of commit 55ebe7a with an empty HOME, and the 8-core time with `bash .ci/run` on a fresh clone of commit a5c80b5, on a machine shared with other work. Most of the time goes to `signoff run signoff/rebar_bias.toml`, whose benches run on the block's extracted netlist: its spec took 978 s on 2 cores, of which the settle bench ran about 140 s and the startup bench about 80 s at ss, each on one core.

On a fresh machine `signoff run signoff/primitives.toml` ends with `SIGNOFF OPEN`, because the lvs of the two standalone guard rings is listed with a `tool:` reason, and `signoff run signoff/rebar_bias.toml` ends with `SIGNOFF PASS`, because every binding row of the block is met on its extracted netlist. signoff/pending still holds rows (the stretch rows, the block's planted faults, LEF and datasheet, and listed test misses), and no release is cut while it does. The last line of a whole `signoff run` is one of the verdicts below.

| Last line | Exit | Meaning |
|---|---|---|
| `SIGNOFF PASS` | 0 | Every check passed or had nothing to judge. Only this verdict is signed off. |
| `SIGNOFF OPEN` | 0 | Every check that failed is listed in signoff/pending. No release is cut while that list holds a row. |
| `SIGNOFF FAIL` | 1 | A check failed that signoff/pending does not list, and the command stops. |
| `SIGNOFF ERROR` | 2 | The configuration cannot be read. |

### 2.3 Spec

A cell is one `[[case]]` table of a TOML file under tests/cases/. Its fields are listed below.

| Field | Type | Default | Meaning |
|---|---|---|---|
| `name` | text | | cell name, a lower-case letter followed by lower-case letters, digits or `_`, at most 60 characters |
| `kind` | text | | `simple_mirror`, `cascode_mirror`, `diff_pair`, `unit_array` or `guard_ring` |
| `device` | text | | `sg13_hv_nmos` or `sg13_hv_pmos`, and `rppd` or `rsil` in a `unit_array` |
| `w` (um) | number | | width of one finger, of a resistor body, or of a guard_ring opening |
| `l` (um) | number | | gate length, length of a resistor unit, or height of a guard_ring opening |
| `fingers` | int | 1 | fingers of one MOS unit (1 for a resistor) |
| `ratio` | list of ints | `[1, 1]` | units of each device (A, B, ...), a mirror's input first |
| `pattern` | text | `common_centroid` | `common_centroid`, `interdigitated` or an explicit row such as `D A B B A D` |
| `dummies` | int | 1 | dummy units at each end of the row, at least 1 for a matched kind |
| `ring` | bool | false | closed tap ring in place of the tie strip |
| `kit` | text | `ihp-sg13g2` | process kit, which takes no other value |

Note that `w` is the width of one finger, while the SPICE view writes the total width of a unit beside its finger count, so `w = 2` with `fingers = 2` is written as `w=4u ng=2`. A unit split in two appears as two devices. Lengths lie on the 5 nm grid.

A spec is refused, and no file is written, where its cell would span more than 1000 um or its SPICE view would hold more than 400 devices. The length of a row is counted from the kit's minimum contact and gate spacing, so it never exceeds the drawn row. The largest cell today, bias_pmos_mirror, is drawn 620 um long by `make cells` and writes 84 devices.

### 2.4 One cell by hand

One cell is built, extracted and checked by hand from a fresh clone as shown below. The virtual environment holds the package, and Magic finds the kit's magicrc through `PDK_ROOT`.

```
make .venv/done
. .venv/bin/activate
export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
python -m rebar tcl tests/cases/grid.toml nmos_mirror_1x4
python -m rebar magic nmos_mirror_1x4
python -m rebar views tests/cases/grid.toml --out build/views
signoff extract signoff/primitives.toml nmos_mirror_1x4
python -m rebar.checks all tests/cases/grid.toml nmos_mirror_1x4
```

Each step takes a few seconds, and its output is listed below.

| Step | Output |
|---|---|
| `rebar tcl` | build/tcl/CELL.tcl, and for rppd or rsil the unit's build/gds/CELL_unit.gds |
| `rebar magic` | build/mag/CELL.mag with its unit cell, and build/gds/CELL.gds |
| `rebar views` | the SPICE view and the symbol of every case of the file, not only of CELL (62 files for the 31 cases of grid.toml) |
| `signoff extract` | build/extracted/CELL.spice, extracted from the GDS |
| `rebar.checks all` | one line (PASS, FAIL or OPEN) for each own check that applies to the cell, and no file |

The own checks read the cell from build/gds and its extraction from build/extracted, so `signoff extract` must run first. A cell of the bias generator is built in the same way from tests/cases/bias.toml. `signoff run signoff/primitives.toml` signs off every cell with drc, lvs and the rest of its checks.

### 2.5 Decks by hand

A deck is run by hand from its own folder, with `PDK=ihp-sg13g2` and `PDK_ROOT` in the environment and a copy of the kit's `.spiceinit` beside the deck. The `.spiceinit` sets the model search path and loads the compact models from `$PDK_ROOT/$PDK`. Without it ngspice stops on `Could not find library file cornerMOShv.lib`, and under the machine's default kit it stops on `Error opening osdi lib` for a path of that kit. The Makefile exports both and copies the `.spiceinit` beside xschem/pair.spice when `make` or `make test` runs.

```
export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
cd xschem && ngspice -b pair.spice
```

### 2.6 Reports of the block

`make crossings` runs the dc, ac, rout, supply and startup benches of the block, every bench that feeds a binding row, on its schematic at every crossing of the specification and writes doc/reports/crossings.rst.

`make mc` runs the dc bench at 300 and at 30 mismatch samples through `signoff sim --schematic` and writes the sigma of each branch ratio beside the sizing's prediction to doc/reports/mc.rst (about 3.5 min on three cores).

`make saturation` runs an op of the block's schematic inside the dc bench at every corner and crossing, at the branches' own currents and again with b1 brought to 100 uA by a dc top-up at b1_in, and writes the least VDS - VDSAT of every held device to doc/reports/saturation.rst (about 15 s on three cores). The devices are read from the netlist, and every kit MOS device is held except dummies (gate on the source net) and the devices of the start-up cells (bias_startup_*). A device under 50 mV is listed as a finding and does not fail the command. `python -m rebar.bias.saturation --check` fails when the committed report differs from a fresh run.

## 3. Files

The folders of the project are listed below.

| Path | Contents |
|---|---|
| rebar/ | spec, placement patterns, kit rules and own layout choices, Tcl writer, rppd and rsil units, kinds, views, and the own checks in rebar/checks |
| rebar/bias/ | characterisation of the kit's devices, the hand model and sizing of the bias generator, the sizing table sizes.json, and the block's floorplan (floorplan.toml) and top-cell generator (layout.py) |
| tests/cases/ | the grid of cases (grid.toml) and the cells of the bias generator (bias.toml, written by the sizing), all built and signed off |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| cells/ | SPICE subcircuits and xschem symbols of every case, generated by `make update-views`, and of the block, netlisted by xschem from xschem/rebar_bias.sch |
| xschem/ | the block's schematic rebar_bias.sch, typed out by rebar_bias_sch.py from the block's cell table, and its testbenches bench_dc, bench_ac, bench_rout, bench_supply, bench_startup, bench_psrr and bench_settle, typed out by bias_benches_sch.py; the pair testbench pair.sch, typed out by pair_sch.py. xschem netlists each (`make block-views` renews the committed copies, `make xschem/pair.spice` the pair's) |
| signoff/ | sign-off configurations (primitives.toml for every case, rebar_bias.toml for the block, whose rows run on its schematic until it has a layout), the locked specification tables and the pending list |
| doc/ | datasheet of the primitives, design review table, sizing report (doc/reports/sizing.rst), layout pictures generated by `make figures` |
