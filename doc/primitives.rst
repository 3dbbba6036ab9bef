.. ----------------------------------------------------------------------
.. doc/primitives.rst  datasheet of the primitive library
.. ----------------------------------------------------------------------

==============================
rebar primitives, IHP SG13G2
==============================

----------------------------------------------------------------------------
1. Description
----------------------------------------------------------------------------

The rebar primitives are layout cells of the 3.3 V devices of IHP SG13G2
(sg13_hv_nmos, sg13_hv_pmos) and of its rppd and rsil poly resistors, each
drawn from a spec of kind,
device, W, L, fingers, ratio, placement pattern and end dummies. Every
matched kind places its units in one common-centroid row with dummies at
both ends, and every cell carries its own substrate or well tie, either as
a strip under the row or as a closed tap ring. Each cell comes with a .mag,
a GDS, a SPICE subcircuit and an xschem symbol, and the two views are
written from the spec, apart from the layout. Every drawn device equals
its spec in total W, L and fingers, or in series squares for a resistor
group, whatever its units are split into.

A spec is refused before any file is written where its cell would span
more than 1 mm in either direction, estimated from the kit's least spacings,
or where its SPICE view would hold more than 400 devices, which keeps that
view under 50 KB.

----------------------------------------------------------------------------
2. Kinds and ports
----------------------------------------------------------------------------

The kinds and their ports are listed below. K counts the groups of a
unit_array from 1, and N the outputs of a mirror.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - Kind
     - Devices
     - Ports
     - Arrangement
   * - simple_mirror
     - nmos, pmos
     - ``in``, ``out1`` to ``outN``, ``s``, ``b``
     - one row, gates on ``in``, sources on ``s``
   * - cascode_mirror
     - nmos, pmos
     - ``in``, ``out1`` to ``outN``, ``cas``, ``x0`` to ``xN``, ``s``, ``b``
     - mirror row below and cascode row above, mirror gates on ``in``,
       cascode gates on ``cas``, the node under the input's cascode on
       ``x0`` and under output K's on ``xK``
   * - diff_pair
     - nmos, pmos
     - ``g1``, ``g2``, ``d1``, ``d2``, ``s``, ``b``
     - one row with a common source
   * - unit_array
     - nmos, pmos
     - ``dK``, ``gK``, ``sK``, ``b``
     - one row, every terminal of a group apart, dummies on ``b``
   * - unit_array
     - rppd, rsil
     - ``aK``, ``bK``, ``b``
     - one row, the units of a group in series from ``aK`` to ``bK``, the
       substrate tie on ``b``
   * - guard_ring
     - p+ tap, n+ tap in NWell
     - ``tie``
     - closed ring around an opening of ``w`` by ``l``

Any kind but guard_ring takes ``ring = true``, which draws a closed tap ring
around the cell in place of the tie strip, and the ring is then the bulk
``b``. The third terminal of every rppd and rsil is ``b`` in the SPICE
view, because Magic extracts both resistors with a substrate terminal, which
LVS compares.

A resistor unit is one straight body with square contacts in each head
(``b = 0``), drawn by the package's KLayout Python into a GDS cell of its
own and read by Magic after ``gds readonly true``, because Magic does not
write EXTBlock over a resistor body. A dummy unit has both heads strapped
together and down to the substrate tie or ring, because a floating dummy
leaves a node that only capacitors touch in the extracted netlist, where
ngspice's operating point falls back on gmin stepping. The two resistors
differ in the layers below, which are also how the own checks find their
bodies.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Item
     - rppd
     - rsil
   * - Body
     - GatPoly under SalBlock inside pSD
     - GatPoly under PolyRes and RES, with no pSD, nSD or SalBlock
   * - Markers over the body
     - PolyRes, HeatRes
     - PolyRes, RES, HeatRes
   * - Outline beyond all GatPoly
     - pSD and EXTBlock, 0.18 um (Rppd.b, Rppd.d)
     - EXTBlock, 0.18 um (Rsil.e)
   * - Head Cont to the body end
     - 0.20 um from SalBlock (Rppd.c)
     - 0.12 um from RES (Rsil.b)
   * - Least w and l
     - 0.5 um (Rppd.a, Rppd.e)
     - 0.5 um (Rsil.a, Rsil.f)

The resistance of one rsil body is compared with the kit's model in
tests/test_rsil.py. The netlist of rsil_single (w 0.5 um, l 20 um) from
``signoff extract`` reads 287.2 Ohm at tt and 27 C with 1 V across it. Its
sheet of 7.0 Ohm per square on the subcircuit's effective width of
w + 0.01 um and two heads of 4.5 Ohm um / w give 292.5 Ohm by hand, so the
extracted body reads 1.8 % low, which the model's further width offset
(``xw``) accounts for. The test holds the two within 5 %.

The characterisation of the bias (``python -m rebar.bias.characterise``,
rebar/bias/characterisation/table.json) fits rsil bodies of 0.5 um and 2 um
width at the nine process and temperature points. At tt and 27 C the 0.5 um
bodies give 6.731 Ohm per drawn square and a head of 9.00 Ohm, against
7.0 Ohm per square on w + 0.02 um and 4.5 Ohm um / w from the kit's model
parameters, and the 2 um bodies a head of 2.25 Ohm.

----------------------------------------------------------------------------
3. Placement
----------------------------------------------------------------------------

A common-centroid row places the units of every device mirror-symmetric
about its centre. One device with an odd count takes the centre slot, so a
row never holds more units than the ratio asks for where at most one count
is odd. Where two or more counts are odd, every unit is split in two, and
the drawn device keeps the spec's total as shown below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Ratio
     - Row
     - Units drawn
   * - (1, 2)
     - ``D B A B D``
     - as the spec
   * - (1, 4)
     - ``D B B A B B D``
     - as the spec
   * - (1, 2, 2)
     - ``D B C A C B D``
     - as the spec
   * - (1, 1)
     - ``D A B B A D``
     - two half units of each device
   * - (1, 3)
     - ``D B A B B B B A B D``
     - two half units for each unit

A MOS unit is split into half its fingers where their count is even, and
otherwise into fingers of half the width, which must stay 0.30 um or wider
on the 5 nm grid. A resistor unit is split into two bodies of half its
length in series, each at least 0.5 um long (Rppd.e, Rsil.f). A spec whose units cannot be
split is refused with a ``SpecError`` that names the ways out (more
fingers, a wider finger or longer body, a ratio with at most one odd count,
or the interdigitated pattern). ``interdigitated`` alternates whole units
and makes no centroid claim, and an explicit row is accepted only where its
centroids coincide, its units split by its multiple of the ratio.

A split costs the following. A half-width finger has twice the gate
stripes of the whole device and more edge per um of W. A split rppd unit
has two more heads in series, which raise the group's resistance over that
of one whole body: 12.0 % for rppd_array_1x1 (two bodies of 1 um for a
unit of 2 um, w 1 um) and 8.3 % for rppd_array_1x3 (1.5 um for 3 um), while
group A of rppd_array_1x8, which is not split, reads one whole body within
0.01 %. These figures come from 1 V across each group of the netlist of
``signoff extract`` at tt, against one rppd of the unit's size in the same
ngspice run (the deck of tests/test_rppd_resistance.py). The squares in
series are unchanged.

----------------------------------------------------------------------------
4. Grid of cases
----------------------------------------------------------------------------

The cases of tests/cases/grid.toml are built and signed off on every run of
``make test``. The areas below are the ``area_um2`` figures of ``signoff run
signoff/primitives.toml``, and the tables are written from that run by
``python -m rebar.checks.area_table``. ``make test`` runs the same command
with ``--check`` after the sign-off and fails where a table differs from
the run. The other columns are taken from the cases, and the layout column
names split units (Section 3), the pattern where it is not common centroid,
dummies other than one at each end, and the ring.

The last column of the grid table is the area over one device of the same
W, L and fingers drawn by the kit's own Magic generator, which the command
draws as ``make kit-area`` does. The kit's MOS device has no substrate tie,
and its rppd and rsil carry a guard ring.

The grid cases are listed below.

.. area table grid, written by python -m rebar.checks.area_table from signoff run signoff/primitives.toml

.. list-table::
   :header-rows: 1
   :widths: 28 14 7 16 7 16 7 5

   * - Cell
     - Kind
     - Device
     - W x fingers / L (um)
     - Ratio
     - Layout
     - Area (um2)
     - Over kit
   * - nmos_mirror_1x1
     - simple_mirror
     - nmos
     - 2 x 2 / 1
     - 1:1
     - half units
     - 71.41
     - 7.24
   * - nmos_mirror_1x4
     - simple_mirror
     - nmos
     - 2 x 2 / 1
     - 1:4
     -
     - 131.17
     - 13.3
   * - nmos_mirror_1x2x2
     - simple_mirror
     - nmos
     - 1 x 1 / 2
     - 1:2:2
     - 2 dummies an end
     - 134.35
     - 24.0
   * - pmos_mirror_1x1
     - simple_mirror
     - pmos
     - 3 x 2 / 1
     - 1:1
     - half units
     - 121.13
     - 6.64
   * - pmos_mirror_1x2
     - simple_mirror
     - pmos
     - 2 x 2 / 0.8
     - 1:2
     -
     - 124.87
     - 9.88
   * - nmos_pair_w4_l1
     - diff_pair
     - nmos
     - 4 x 2 / 1
     - 1:1
     - half units
     - 100.34
     - 5.88
   * - nmos_pair_w1p5_l0p45
     - diff_pair
     - nmos
     - 1.5 x 1 / 0.45
     - 1:1
     - half-width units
     - 43.05
     - 11.5
   * - nmos_pair_w2_l2_interdigitated
     - diff_pair
     - nmos
     - 2 x 4 / 2
     - 1:1
     - interdigitated
     - 232.66
     - 8.20
   * - pmos_pair_w3_l1
     - diff_pair
     - pmos
     - 3 x 2 / 1
     - 1:1
     - half units
     - 122.14
     - 6.70
   * - nmos_cascode_1x2
     - cascode_mirror
     - nmos
     - 2 x 2 / 1
     - 1:2
     -
     - 214.69
     - 21.8
   * - pmos_cascode_1x1
     - cascode_mirror
     - pmos
     - 3 x 2 / 1
     - 1:1
     - half units
     - 242.62
     - 13.3
   * - nmos_core_pair_1x4
     - unit_array
     - nmos
     - 5 x 4 / 2
     - 1:4
     -
     - 697.96
     - 11.7
   * - nmos_single
     - unit_array
     - nmos
     - 2 x 2 / 0.5
     - 1
     - no dummies
     - 14.69
     - 2.06
   * - pmos_single
     - unit_array
     - pmos
     - 2 x 2 / 0.5
     - 1
     - no dummies
     - 29.45
     - 2.75
   * - nmos_mirror_1x1_ring
     - simple_mirror
     - nmos
     - 2 x 2 / 1
     - 1:1
     - half units, p+ ring
     - 108.53
     - 11.0
   * - pmos_pair_w3_l1_ring
     - diff_pair
     - pmos
     - 3 x 2 / 1
     - 1:1
     - half units, n+ ring in NWell
     - 162.62
     - 8.92
   * - nmos_guard_ring
     - guard_ring
     - p+ tap
     - opening 5 x 3
     -
     -
     - 26.67
     - no device
   * - pmos_guard_ring
     - guard_ring
     - n+ tap
     - opening 5 x 3
     -
     -
     - 44.16
     - no device
   * - rppd_array_1x1
     - unit_array
     - rppd
     - 1 / 2
     - 1:1
     - half-length units
     - 71.31
     - 6.63
   * - rppd_array_1x4
     - unit_array
     - rppd
     - 1 / 4
     - 1:4
     -
     - 122.63
     - 7.80
   * - rppd_single
     - unit_array
     - rppd
     - 0.5 / 1
     - 1
     - no dummies
     - 5.09
     - 0.770
   * - rppd_array_1x1_ring
     - unit_array
     - rppd
     - 1 / 2
     - 1:1
     - half-length units, p+ ring
     - 103.32
     - 9.60
   * - rsil_single
     - unit_array
     - rsil
     - 0.5 / 20
     - 1
     - no dummies
     - 26.95
     - 0.614
   * - rsil_array_1x2
     - unit_array
     - rsil
     - 0.5 / 10
     - 1:2
     -
     - 99.57
     - 4.13
   * - rsil_array_1x1_ring
     - unit_array
     - rsil
     - 1 / 4
     - 1:1
     - half-length units, p+ ring
     - 114.47
     - 7.47
   * - nmos_mirror_1x3
     - simple_mirror
     - nmos
     - 3 x 3 / 1
     - 1:3
     - half-width units
     - 229.27
     - 12.3
   * - pmos_pair_w2_f3
     - diff_pair
     - pmos
     - 2 x 3 / 1
     - 1:1
     - half-width units
     - 197.44
     - 10.7
   * - pmos_cascode_1x3
     - cascode_mirror
     - pmos
     - 2 x 2 / 1
     - 1:3
     - half units
     - 310.81
     - 22.3
   * - nmos_array_3x5
     - unit_array
     - nmos
     - 1 x 1 / 1
     - 3:5
     - half-width units
     - 196.88
     - 51.0
   * - rppd_array_1x3
     - unit_array
     - rppd
     - 1 / 3
     - 1:3
     - half-length units
     - 138.64
     - 10.5
   * - rppd_array_1x8
     - unit_array
     - rppd
     - 2 / 10
     - 1:8
     -
     - 487.25
     - 11.3

.. end of area table grid

The cells of the bias generator are written to tests/cases/bias.toml by the
sizing of the block (Sizing of the bias generator core, Section 7), and are
built and signed off with the grid in the same run. Their total is a first
estimate of the block's area before placement and routing, against the
20 000 um2 of the area stretch row. The pmos mirror, whose nine outputs and
cascodes are units of M3 at L 4 um, and the sink mirror take most of it.
The bias cells are listed below.

.. area table bias, written by python -m rebar.checks.area_table from signoff run signoff/primitives.toml

.. list-table::
   :header-rows: 1
   :widths: 26 14 7 16 14 14 9

   * - Cell
     - Kind
     - Device
     - W x fingers / L (um)
     - Ratio
     - Layout
     - Area (um2)
   * - bias_core_pair
     - unit_array
     - nmos
     - 5.45 x 1 / 2
     - 1:2:1
     - half-width units
     - 282.43
   * - bias_core_cascodes
     - unit_array
     - nmos
     - 8.73 x 5 / 1
     - 1:1:1
     - half-width units
     - 648.63
   * - bias_pmos_mirror
     - cascode_mirror
     - pmos
     - 8.36 x 6 / 4
     - 1:1:1:1:1:10:2:2:1:1
     - half units, n+ ring in NWell
     - 23767.47
   * - bias_sink_mirror
     - cascode_mirror
     - nmos
     - 8.92 x 4 / 8
     - 1:2:2:2:1
     - half units, p+ ring
     - 9795.39
   * - bias_b1_mirror
     - cascode_mirror
     - nmos
     - 9.7 x 30 / 2
     - 1:1
     - half units, p+ ring
     - 6166.06
   * - bias_diode_vcn
     - unit_array
     - nmos
     - 2.69 x 1 / 4
     - 1
     - no dummies
     - 30.73
   * - bias_diode_vcs
     - unit_array
     - nmos
     - 2.49 x 1 / 4
     - 1
     - no dummies
     - 29.57
   * - bias_diode_vcb
     - unit_array
     - nmos
     - 4.56 x 1 / 4
     - 1
     - no dummies
     - 41.61
   * - bias_diode_vcp
     - unit_array
     - pmos
     - 5.27 x 1 / 4
     - 1
     - no dummies
     - 69.82
   * - bias_startup_sense
     - unit_array
     - nmos
     - 0.67 x 1 / 4
     - 1
     - no dummies
     - 18.97
   * - bias_startup_pull
     - unit_array
     - nmos
     - 0.6 x 1 / 1
     - 1:1
     - half-width units
     - 67.09
   * - bias_startup_load
     - unit_array
     - pmos
     - 0.3 x 1 / 53.545
     - 1
     - no dummies
     - 262.53
   * - bias_core_rppd
     - unit_array
     - rppd
     - 2 / 13.685
     - 2
     -
     - 199.65
   * - bias_core_rsil
     - unit_array
     - rsil
     - 0.5 / 36.945
     - 7
     -
     - 508.92
   * - all cells
     -
     -
     -
     -
     -
     - 41888.88

.. end of area table bias

A guard_ring alone holds no device, and ``signoff run`` fails the lvs of a
cell without devices. The lvs items of the two standalone rings therefore
stay open in signoff/pending with a ``tool:`` reason, and their drc passes.

----------------------------------------------------------------------------
5. Layout checks
----------------------------------------------------------------------------

``make checks`` runs the project's own checks below on the built GDS of
every grid case they apply to, and on the netlists that ``signoff extract``
writes for every case. A check that cannot run fails, and a failure listed
in signoff/pending as ``rebar:check:CHECK:CELL`` is printed as open.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Check
     - Applies to
     - Fails when
   * - finger_count
     - MOS cells
     - a unit has other than the drawn unit's gate stripes, or a device
       other than its drawn units times those
   * - unit_count
     - cells with devices
     - the units found for a device differ from its count in the ratio
       times the split, the dummies differ from ``dummies`` at each end of
       every row (or from the dummies of an explicit row), or no unit is
       found
   * - device_size
     - cells with devices
     - a device's gate width summed over its stripes differs from units
       times fingers times w of the spec, a stripe from the spec's l, a
       resistor body from the spec's w, or a resistor group's series
       squares from the spec's
   * - centroid
     - matched rows in common centroid
     - the area-weighted centroids of the devices of one row differ at
       all, compared in integer database units
   * - end_dummies
     - matched kinds
     - a row has fewer than ``dummies`` dummy units at either end
   * - ring_closure
     - ringed cells and guard rings
     - the tap Activ or its Metal1 is not one polygon with one hole, or a
       device lies outside the hole
   * - resistor_size
     - rppd and rsil cells
     - in the netlist of ``signoff extract``, a resistor of the spec's
       device differs from the drawn unit's w or l by more than 1 %, a
       group's chain from ``aK`` to ``bK`` forks or breaks, its series
       squares differ from the spec's by more than 1 %, the units or
       dummies differ in number from the spec's, or a resistor of the
       other device is found
   * - lu_b
     - every cell
     - a point of N+ Activ outside NWell lies more than 20 um (Euclidean)
       from a pSD substrate tie
   * - wide_metal
     - every cell
     - a space beside a wide line is under the wide-metal spacing of the
       kit's rules (M1.e, M1.f, Mn.e, Mn.f and the TopMetal2 rule), with
       the width and run qualifiers

The last two repeat rules of the kit's deck, which ``signoff run`` also
applies, and their verdict is reported beside signoff's, never in its
place. On small probe layouts the kit's deck did not flag two 0.4 um Metal2
lines 0.235 um apart, nor an N+ strip whose far end lies 20.05 um from a
tie, and the own scripts flag both.

Planted faults of signoff/primitives.toml guard three of the checks. The
fault ``ring_segment_deleted`` opens every tap ring, which ring_closure
must report on nmos_mirror_1x1_ring, and ``rsil_length_halved`` draws every
rsil unit at half its length, which device_size must report on
rsil_single. signoff's own extraction of that copy already stops on the
rsil length, so resistor_size is held to the halved body on an edited
extracted netlist in tests/test_rsil.py. Every expected count is taken
from the spec and never from the placement code that draws the row. The
fault end_dummies_dropped, which tests/test_matching.py and
tests/test_resistor_size.py plant in a copy, draws every row without its
end dummies, and unit_count and resistor_size must report it.

Two views are checked by pytest as well. ``python -m rebar.checks.symbol_pins``
netlists every committed symbol with xschem alone and compares each
instance's pin order with the ``.subckt`` line, and signoff plants a symbol
writer with its pins in side order (fault ``symbol_side_order``), which it
must catch. tests/test_magic_extract.py runs Magic's hierarchical
extraction on an nmos, two pmos and an rppd cell and counts the devices
against the placement. tests/test_extracted_size.py sums the W of every MOS
device of the grid in signoff's extracted netlists against the spec.

----------------------------------------------------------------------------
6. Layout pictures
----------------------------------------------------------------------------

One cell of each kind is shown below, drawn from build/gds by ``make
figures`` with the kit's layer colours (Activ, GatPoly, Cont, metals, vias,
NWell, SalBlock and pSD only). The pictures were drawn from the layout code
of commit fc796ca6febe, which ``make figures`` records in
doc/figures/drawn_at.txt.

.. figure:: figures/nmos_mirror_1x4.png

   simple_mirror nmos_mirror_1x4, W 2 um x 2 fingers, L 1 um, 1:4, the
   input device in the centre slot.

.. figure:: figures/nmos_cascode_1x2.png

   cascode_mirror nmos_cascode_1x2, W 2 um x 2 fingers, L 1 um, 1:2.

.. figure:: figures/nmos_pair_w4_l1.png

   diff_pair nmos_pair_w4_l1, W 4 um x 2 fingers, L 1 um, in half units of
   one finger.

.. figure:: figures/nmos_core_pair_1x4.png

   unit_array nmos_core_pair_1x4, the core pair of the bias, W 5 um x 4
   fingers, L 2 um, 1:4 with separate sources.

.. figure:: figures/rppd_array_1x4.png

   unit_array rppd_array_1x4, rppd units of w 1 um and l 4 um, 1:4.

.. figure:: figures/pmos_pair_w3_l1_ring.png

   diff_pair pmos_pair_w3_l1_ring, W 3 um x 2 fingers, L 1 um, in half
   units of one finger, in an n+ tap ring in NWell.

----------------------------------------------------------------------------
7. Differential pair against the square law
----------------------------------------------------------------------------

7.1 Bench
=========

The pair bench xschem/pair.sch places every diff_pair case of the grid with
an ideal tail current I_SS, the gates at 1.65 V plus and minus V1/2 and the
drains held at 2.5 V (nmos) or 0.8 V (pmos) through 0 V sources that
measure ID1 and ID2. V1 is swept from -0.5 V to 0.5 V in 1 mV steps. The
post script fits beta from the slope of ID1 - ID2 at V1 = 0, which is
sqrt(beta I_SS) for Eq. 8.6-42 of the analog systems chapter (Section 8.6),
and reports two figures for each case.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - law_err_pct
     - largest deviation of ID1 - ID2 from beta V1 sqrt(I_SS/beta - V1^2/4)
       for \|V1\| up to 0.3 sqrt(I_SS/beta), in percent of the law's value
       at the range end (row pair_law, at most 1 %)
   * - thd_pct
     - total harmonic distortion of ID1 - ID2 for a sine V1 of peak
       0.3 sqrt(I_SS/beta), read off the swept DC transfer (stretch row
       pair_thd, against the chapter's 0.2 %)

The fit and both figures were compared with a hand calculation on a
behavioural pair that follows the law exactly (beta 400 uA/V^2, I_SS
40 uA). The fitted beta was within 7.5e-6 of the known one, law_err_pct was
2.5e-5 %, and thd_pct was 0.28567 % against 0.28565 % from the series
expansion of the law. A cubic term worth 1.05 % of the law's value at the
range end fails the pair_law limit, and one worth 0.95 % passes
(tests/test_pair_law.py).

7.2 Tail current
================

The tail current of each pair is chosen so that each device runs at
2ID/gm = sqrt(I_SS/beta) near 300 mV at tt, an inversion coefficient of 14
to 20, which is strong inversion below the current at which the fitted beta
peaks and mobility degradation starts to lower it. The 0.45 um pair runs at
27.5 uA and 247 mV, near an inversion coefficient of 10. Far below these
currents the pairs tend to the exponential law and the law error grows.
The fitted beta and overdrive below are printed by the post script of the
pair bench (``python -m rebar.checks.pair_law`` on the tt run of ``signoff
run signoff/primitives.toml``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Cell
     - I_SS
     - sqrt(I_SS/beta) at tt
     - beta at tt (uA/V^2)
   * - nmos_pair_w4_l1
     - 75 uA
     - 306 mV
     - 800
   * - nmos_pair_w1p5_l0p45
     - 27.5 uA
     - 247 mV
     - 451
   * - nmos_pair_w2_l2_interdigitated
     - 30 uA
     - 295 mV
     - 345
   * - pmos_pair_w3_l1, pmos_pair_w3_l1_ring
     - 15 uA
     - 306 mV
     - 161
   * - pmos_pair_w2_f3
     - 15 uA
     - 300 mV
     - 167

The split pairs draw half the W that they were drawn with before units were
split, and their fitted beta is half the former figure (nmos_pair_w4_l1:
800 against 1600 uA/V^2), so their tails were halved to keep the overdrive.

7.3 Results
===========

The figures below were printed by the pair bench in ``signoff run
signoff/primitives.toml`` on the extracted netlists, at the three corners
of the primitives table. The ringed pmos pair gave the same figures as the
plain one to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Cell
     - law_err_pct tt
     - ss
     - ff
     - thd_pct tt
     - ss
     - ff
   * - nmos_pair_w4_l1
     - 0.278
     - 0.271
     - 0.285
     - 0.355
     - 0.354
     - 0.357
   * - nmos_pair_w1p5_l0p45
     - 0.157
     - 0.137
     - 0.173
     - 0.325
     - 0.320
     - 0.329
   * - nmos_pair_w2_l2_interdigitated
     - 0.297
     - 0.291
     - 0.304
     - 0.360
     - 0.359
     - 0.362
   * - pmos_pair_w3_l1, pmos_pair_w3_l1_ring
     - 0.243
     - 0.238
     - 0.246
     - 0.347
     - 0.346
     - 0.348
   * - pmos_pair_w2_f3
     - 0.251
     - 0.247
     - 0.255
     - 0.349
     - 0.348
     - 0.350

The pair_law row is met on every case at every corner, with 0.304 % at
worst. No case meets the chapter's 0.2 % THD, and none can while it follows
the square law, because Eq. 8.6-42 alone gives 0.286 % for a sine of peak
0.3 sqrt(I_SS/beta). The claim would need a peak of about
0.25 sqrt(I_SS/beta). The stretch row gates nothing and is listed in
signoff/pending with its worst figure.
