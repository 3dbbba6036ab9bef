.. ----------------------------------------------------------------------
.. doc/design_review.rst  design review findings and their cover
.. ----------------------------------------------------------------------

===========================
Design review of rebar-bias
===========================

The design review of the plan of rebar-bias and its locked specification
tables found the cases below, each of which failed for the plan as first
written. Every finding is carried here with the fix the project carries
and the test or run that covers it. A finding whose covering part is not
built yet says so and names the part that will cover it, and its open row
stands in signoff/pending.

----------------------------------------------------------------------------
1. Findings of the design review
----------------------------------------------------------------------------

The findings R1 to R10 of the design review are listed below, and each
is described after the table by its failing case, the fix in the project
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Ref
     - Finding
     - Severity
     - Covered by
     - Status
   * - R1
     - Row 1 (iref of 7 to 13 uA) cannot hold over the crossings with a plain
       constant-gm core.
     - high
     - sizing share sweep; ``make crossings``
     - covered on the schematic
   * - R2
     - The mismatch equation took the kit's per-device coefficients as pair values
       and budgeted one pair per branch.
     - high
     - tests/test_mismatch.py; ``make mc``
     - covered on the schematic
   * - R3
     - The start-up acted in the wrong sense.
     - high
     - startup bench: two ramps, outputs held and rising; nine releases,
       vgn at vss, supply and 1.2 V; tests/test_startup.py
     - covered after extraction at the five corners
   * - R4
     - Forced nodes that a deck cannot reach are dropped with only a warning, so
       row 5 and the start-up fault can run on weaker forcing.
     - medium
     - startup bench; tests/test_startup.py; cascode mirror cells in ``signoff
       run signoff/primitives.toml``
     - every net labelled on its trunk in the top cell
   * - R5
     - No kind could build the core pair, the single devices or the start-up.
     - high
     - grid cases with lvs; ``make checks``
     - covered
   * - R6
     - rppd bodies were invisible to LVS sizing and to the layout checks.
     - medium
     - tests/test_resistor_size.py; tests/test_matching.py
     - covered
   * - R7
     - The own LU.b and wide-metal tests could not tell a wrong script from a
       right one.
     - medium
     - tests/test_rules.py; ``make checks``
     - covered
   * - R8
     - Rounding both centroids to the 5 nm grid flips some symmetric rows.
     - low
     - tests/test_matching.py; ``make checks``
     - covered
   * - R9
     - The block's GDS would pass 50 KB.
     - medium
     - view size tests
     - pmos mirror and block GDS listed
   * - R10
     - The drain-voltage error of the b1 mirror was missing from the sizing.
     - medium
     - dc and ac benches; tests/test_estimates.py
     - covered, one listed test miss

1.1 R1, row 1 over the crossings
================================

A trial core (M1 40/2, K = 4, rppd of 34 squares) gave 0.735 of its 27 C
value at ff, wcs, -40 C and 1.457 at ss, bcs, 125 C. The spread of 1.98
exceeds the window of 13/7 = 1.857, and M1 from 10 to 400 um or K from 2 to
8 kept it at 1.96 or more.

The core stays constant-gm, because the predistortion of the multiplier
(the analog systems chapter, Eq. 8.6-48) needs iref to scale as 1/(beta
R^2). The sizing evaluates row 1 at every crossing before the schematic,
centres the current to split the miss, and records three attempts
(centring, inversion level and K, rppd geometry). A crossing that still
misses is listed in signoff/pending with its best figure.

The core sizing (``python -m rebar.bias.sizing``, doc/reports/sizing.rst)
runs the core alone at the five corners and the sixteen crossings for five
inversion levels, centres R, and records the three attempts, with which the
pure-rppd core still missed row 1 at eight crossings. It then sweeps the
share of R in rsil and chooses half of R in rsil, the widest least margin
over the 21 points, +7.8 % with the core alone (Section 6 of the report),
and tests/test_sizing.py holds the list of crossing misses, now empty, to
the report. ``make crossings`` runs the dc, ac, rout, supply and startup
benches on the block's schematic at every crossing
(doc/reports/crossings.rst), where iref stays within 7.59 to 12.17 uA.

1.2 R2, mismatch budget
=======================

A 1:1 nmos 10/2 mirror at 10 uA gave 1.83 % over 200 samples against 1.35 %
predicted, and a 5/5 pair gave 1.00 % against 0.62 %. A sink branch passes
through two pairs, so 0.99 % on paper reads about 1.4 %.

Each pair is budgeted with (1/N_in + 1/N_out) over the per-device A_VT and
A_beta plus the W and L terms, and variances add along the whole chain of a
branch. The target is 0.75 % per branch, because a sigma from 30 samples
spreads by 13 %.

rebar/bias/mismatch.py reads the kit's per-instance coefficients and adds
the pairs of each branch's chain; the sizing report gives every branch's
sigma (0.64 % at worst, b1). tests/test_mismatch.py holds the equation to a
300-sample ngspice run of a 1:1 pmos and nmos mirror of the sizing's units
within 15 %, and an area four times larger to about half the sigma. On the
block's schematic the 30 samples of ``signoff run signoff/rebar_bias.toml``
give 0.26 to 0.58 %, and ``make mc`` gives 0.28 to 0.62 % at 300 samples,
within 12.3 % of the sizing's prediction for every branch
(doc/reports/mc.rst, tests/test_mc.py). No run after extraction exists yet.

1.3 R3, start-up sense
======================

Current injected into ``vgp`` in the zero state (``vgp`` at vdd, ``vgn`` at
0) has no path. ``vgp`` rose to 4.07 V and iref stayed at 25 pA, while 1 uA
drawn out of ``vgp`` gave 7.6 uA.

The start-up draws current out of ``vgp`` (or injects it into ``vgn``)
while ``vgn`` is low, and then turns off.

The start-up decides on the core's current, not on ``vgn``: its sense
device MSN mirrors MBN, the diode on ``vcn`` that a pmos copy feeds, at a
quarter of its squares, against the long pmos load MSL. While that copy
carries less than about four times MSL's current, the sense node stays high and
MST1 draws current out of ``vgp`` and MST2 out of ``vcp``. ``vgn`` alone
is no sign of current, because it holds its charge while ``vcn`` is low
and the core's cascodes are off. The sizing gives the pull current, the
charge it moves and its working leak at every corner
(doc/reports/sizing.rst, Section 10). The startup bench starts the block
on two 10 us ramps, with the outputs held from t = 0 and with them rising
with the supply, and from the zero state held with ``vgn`` at vss, at the
supply and at 1.2 V, at 3.0, 3.3 and 3.6 V (Section 2.1 and 2.2 give the
figures). The start-up's current in the working state stays under 1 % of
iref at every corner (tests/test_startup.py).

A start-up that sensed ``vgn`` kept the zero state with ``vgn`` high at
every corner after extraction, and with the outputs rising its ramp took
15.4 us at ss; MSN now mirrors MBN.

1.4 R4, forced nodes
====================

ngspice 45 ignores a ``.nodeset`` on a missing node and exits 0, and under
a layout fault signoff reaches only nets labelled in the top cell. The
trial core with no start-up at all, forced on ``vgp``, ``vgn`` and the top
of R, still converged to 6.65 uA, so an opened start-up would pass.

Every node that a bench forces or probes (core and cascode gates, cascode
mid nodes, top of R, start-up sense and output) is labelled on metal in the
top cell. The startup bench prints each forced node at the first point, so
a missing name is an ngspice error that voids the run.

The startup bench holds twelve nodes by ``.ic`` and prints each at the
first point of every release. Every one is a net of the block's schematic
(vgn, vcn, n1, n2, nb, rtop, vgp, vcp, pmos_mid0 to pmos_mid2 and sense),
so the bench reaches it by the same name after extraction. The pmos
mirror's cascode mid nodes were inner nets of its cell. Every cascode
mirror now brings them out as ports ``x0`` to ``xN``, labelled at the left
end of their Metal2 tracks like its other ports, and the block names those
of the pmos mirror pmos_mid0 to pmos_mid9. The grid and bias cascode
mirrors pass drc, lvs and pex in ``signoff run signoff/primitives.toml``.

tests/test_startup.py holds that all twelve nodes are printed, that each
is a net of cells/rebar_bias.spice, that a misspelt node voids the run, and
that ngspice stops on the ``.ic`` line of a block netlist that lacks
pmos_mid0. The opened start-up on the schematic
(tests/faults/startup_open.patch) reads under 1 uA at tt, ss and cold.
The block's top cell labels every net on its Metal4 trunk, the twelve
forced nodes among them, and the startup bench runs on the extracted
netlist in ``signoff run signoff/rebar_bias.toml``. The run under the
layout fault comes with the block's faults (issue 21).

1.5 R5, kinds for the core
==========================

M1 and M2 share a gate but not a source. As a simple_mirror the sources are
tied and R is shorted (324 uA in the trial), and unit_array had only two
ports per group.

A MOS unit_array has ports ``dK``, ``gK`` and ``sK`` for each group K and
one bulk ``b``. A single device is a unit_array of one group, and the core
pair is a unit_array (1, 4) in a common-centroid pattern.

The grid case ``nmos_core_pair_1x4`` (a unit_array (1, 4) with the sources
``s1`` and ``s2`` apart) and the single devices ``nmos_single`` and
``pmos_single`` pass drc and lvs in ``signoff run
signoff/primitives.toml``, and ``make checks`` finds the core pair's
centroids equal on the GDS.

1.6 R6, rppd bodies in the checks
=================================

signoff does not compare resistor bodies, and the device finder looked only
for GatPoly over Activ in ThickGateOx. An rppd array drawn with l halved,
or placed ``D A A B B D``, passed every check with no device found.

Each rppd's w and l in signoff's extracted netlist is compared with the
drawn unit within 1 %, and the series squares of each group, traced from
``aK`` to ``bK``, with the spec's within 1 %. The finder also finds rppd
bodies (GatPoly with pSD and SalBlock outside Activ) and assigns them by
the nets of their heads. A matched cell whose count of found units differs
from the spec, zero included, fails.

tests/test_resistor_size.py (l halved fails, 0.5 % long passes, each side of 1
% for a body and for a group's squares, a forked or broken chain fails) and
tests/test_matching.py (``D A A B B D`` and a row ending in A fail for rppd
as for MOS, no units found fails). ``make checks`` runs both on every rppd
grid case.

1.7 R7, own rule scripts
========================

The LU.b method of the kit's deck passes an N+ strip that touches the sized
tie but reaches 34 um from it, and square-cornered sizing misses a diagonal
island at 20.5 um. The single planned case (N+ at 20.05 um) is flagged by
every method, and no case probed the width and run qualifiers.

LU.b is measured per point, as N+ Activ outside NWell minus the tie grown
by a Euclidean 20 um, which must be empty. The tests add a strip whose far
end is at 20.05 um, a diagonal island at 20.05 um, and a case just inside
and one just past every width and run qualifier.

In tests/test_rules.py a strip whose far end is at 20.05 um fails and one at
19.95 um passes, likewise a diagonal island, and every width and run
qualifier has a case just inside and one just past it. ``make checks`` runs
both scripts on every grid case, beside signoff's drc.

1.8 R8, centroid rounding
=========================

A ``D A B B A D`` row with L 0.45 um, pitch 0.865 um and a 20 nm offset
gives 2.4075 and 2.4074999999999998 um, which round to different grid
points. 693 of 14,080 trials flipped.

Centroids are compared in integer database units by cross-multiplying the
area-weighted sums. Any difference fails, which is stricter than one grid
step, so one unit moved by 10 nm in a device of four units (a centroid
shift of 2.5 nm) fails as well.

In tests/test_matching.py a symmetric row whose centroid lies on a half grid
point passes, one unit moved by 10 nm fails, one of four units moved by 10
nm (2.5 nm of centroid) fails, and a 5 nm shift of the whole cell changes
no verdict. ``make checks`` runs the centroid check on every grid case.

1.9 R9, view size
=================

One Magic-generated hv nmos with 10 fingers and a ring wrote 68,492 bytes,
623 of its 1,075 shapes being contact cuts. With contacts written as arrays
it was 10,828 bytes, and the block holds at least 15 such groups.

Layout is hierarchical. Unit devices are reused as subcells, contacts are
written as arrays, each GDS view holds one cell's own shapes and
references, and signoff reads the .mag hierarchy. rppd units are small
read-only GDS cells from the package's KLayout Python, which Magic reads
after ``gds readonly true``.

The size test fails any built or committed view of 50 KB or more on the
largest grid case and on the largest case of each kind, and on every
layout view of the bias cells and of the block (tests/test_build.py,
tests/test_layout.py). The block's .mag (44933 B) and Tcl (40402 B) pass.
Its GDS, into which Magic writes the whole hierarchy, and the pmos
mirror's views miss and are listed (``rebar:views:size``).

1.10 R10, drain-voltage error of b1
===================================

``b1_in`` sits at the diode's VGS while ``b1`` is held at 1.2 V. At L 1.5
um (W L of 100 um2) the ratio at tt was 1.022, outside row 2 before any
random error. L 2 um gave 1.012 at 205 MHz and L 3 um gave 1.003 at 145
MHz.

The sizing includes dVDS / (VA' L) for b1 and every branch. b1 uses L of at
least 2.5 um, or a cascode that holds its drain at the diode's voltage with
the cascode node's pole in the bandwidth equation.

b1 is a cascode mirror whose cascodes hold both drains at one voltage, and
the sizing gives its remaining error and f3dB with the input cascode's
junction and the bias source in C_in and both cascodes' source nodes in the
loop (54 to 76 MHz by hand at 100 uA over the five corners,
doc/reports/sizing.rst, Section 8). tests/test_block.py holds the
drain-voltage term dVDS / (VA' L) to one uncascoded mirror simulated at L
1.5 um within 30 %, which misses since b1's units moved to an inversion
coefficient of 3 and is listed (``rebar:test:block:b1_drain_term``). On the
block's schematic, ``signoff run signoff/rebar_bias.toml`` gives
``b1_ratio`` 1.0005 at tt and f3dB of 76.7 to 99.8 MHz with b1 at 100 uA
over the five corners, 91.2 MHz at tt. tests/test_estimates.py holds the tt
figure to the same two-node loop built from the op values of the ac bench
at 100 uA, which ``python -m rebar.bias.estimates`` gives as 84.0 MHz,
within 25 %. The plain gm / (2 pi C_in) of the op, 65.1 MHz there, misses
the 25 % and is listed (``rebar:test:estimates:simple_f3db``).

----------------------------------------------------------------------------
2. Findings on the changed plan
----------------------------------------------------------------------------

The findings S1 to S5 were made on the plan after the primitives were
built, partly on a stand-in cascoded core in ngspice (L 2 um, K = 4,
5 kOhm, tt, 27 C, 18.96 uA). Each is described after the table as in
Section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Ref
     - Finding
     - Severity
     - Covered by
     - Status
   * - S1
     - A start-up acting on one main gate cannot start a core whose cascodes are
       self-biased.
     - high
     - startup bench at corners and crossings: two ramps, outputs held and
       rising
     - covered after extraction at the corners, on the schematic at the
       crossings
   * - S2
     - The forced DC test from ``.nodeset`` passes a core with no start-up.
     - high
     - startup bench: nine releases from ``.ic``, vgn at vss, supply and
       1.2 V; tests/test_startup.py
     - layout fault not built yet
   * - S3
     - The rppd bulk is vss in the layout but a net of its own in the schematic.
     - medium
     - lvs of the rppd grid cases and of the block
     - covered
   * - S4
     - Half units broke the unit-count invariant, and the plan's 1:2 example broke
       its own rule.
     - medium
     - tests/test_pattern.py; tests/test_size.py
     - covered
   * - S5
     - A tolerance of one grid step misses a displaced unit of a device with many
       units.
     - low
     - tests/test_matching.py
     - covered

2.1 S1, start-up of the cascodes
================================

On a 10 us ramp to 3.3 V the start-up was fully on and ``vgp`` near 0 V,
but the PMOS cascode gate sat at 2.97 V, the NMOS cascode gate at 0.13 V
and the current in R at 9.9 pA. A second pull-down on the PMOS cascode gate
from the same sense node started the core to 18.96 uA.

The sense node of the start-up also pulls the PMOS cascode gate low.

The sense node drives MST1 on vgp and MST2 on vcp, and the sizing's
start-up estimate covers the charge of both gate nodes at every corner and
at the two 3.0 V crossings (22.5 times at worst in 5 us,
doc/reports/sizing.rst, Section 10). The pull devices are 1 um long,
because at 4 um the block's extracted wiring (about 1 pF on vgp) held t90
to 21.4 us at ss. The startup bench starts the block on both 10 us ramps,
with the outputs held from t = 0 and with them rising with the supply, at
every corner after extraction, t90 4.37 to 5.29 us in ``signoff run
signoff/rebar_bias.toml``, and on the schematic at every crossing, 6.64 us
at worst (ss, bcs, 125 C, 3.0 V, ``make crossings``), and from the held
zero state. At hot, the weakest corner by hand, the release from the zero
state takes 0.080 us against 0.191 us of C dV / I (tests/test_startup.py),
which misses the factor of 2 and is listed
(``rebar:test:startup:release_hand``).

2.2 S2, forced zero state
=========================

With the start-up removed and every zero-state node given a ``.nodeset``,
gmin stepping converged to 18.94 uA at 3.0 V, so forced_min_ua passed. A 10
us transient from ``.ic`` without ``uic`` held 0.1 pA without the start-up
and 18.96 uA with it.

The zero state is held and released, by a DC continuation with the forcing
resistance swept from 1 Ohm to 1 TOhm, or by a short transient from
``.ic``, at 3.0, 3.3 and 3.6 V. A copy without the start-up must read near
zero.

The startup bench releases the ``.ic`` state in a transient at 3.0, 3.3 and
3.6 V, each time with ``vgn`` at vss, at the supply and at 1.2 V and the
other eleven nodes at their zero-state values. With the start-up opened in
a copy of the block's netlist, forced_min_ua reads under 1 uA at tt, ss
and cold, and with MSN's gate on ``vgn`` in another copy the releases with
``vgn`` high read under 1 uA at tt (tests/test_startup.py). With the
start-up in place every release ends at the started current, 7.92 uA at
worst (ss) after extraction (``signoff run signoff/rebar_bias.toml``). The
start-up fault on the layout is not built yet
(``rebar:block:faults:startup_open``).

2.3 S3, rppd bulk
=================

Magic extracts the rppd with a substrate terminal, which the kit's netgen
setup compares. In the block it lands on vss through the ties, while the
rppd subcircuit had no bulk port.

Every rppd cell has a bulk port ``b``, labelled on its substrate tie or
ring, and each rppd's third terminal is ``b`` in the SPICE view and the
symbol.

Every rppd grid case, whose bulk is the named port ``b`` and not ground,
passes lvs in ``signoff run signoff/primitives.toml``, and
tests/test_rppd.py holds the port and the third terminal. The block's
layout, with the ``b`` of both resistor cells routed to vss, passes lvs
against cells/rebar_bias.spice in ``signoff run signoff/rebar_bias.toml``.

2.4 S4, half units
==================

A (1, 1) pair has two odd counts, so it is drawn in half units, and a check
that expects one unit per device fails every pair. With one odd count, 1:2
is ``D B A B D``.

A row splits its units only where two or more counts are odd, and a split
unit keeps the device's total (half the fingers, else half the finger
width, or half the rppd length in series). The checks count against the
spec, with drawn units against the ratio and the split, gate width against
units times fingers times w, and rppd squares per group against the spec's.

tests/test_pattern.py (the rows of every ratio), tests/test_size.py (half
units pass, a device drawn with twice its W fails, a body of the right
squares and the wrong width fails), tests/test_extracted_size.py (the total
W of every MOS device of the grid in signoff's extracted netlist),
tests/test_rppd_resistance.py (group A of an rppd (1, 8) reads one unit
within 1 %), and ``make checks`` on every grid case, six of them odd-count
cases.

2.5 S5, centroid tolerance
==========================

In ``D B B A B B D``, moving one M2 unit by 10 nm moves its centroid by 2.5
nm, under the 5 nm step.

Centroids must be exactly equal in integer database units.

In tests/test_matching.py one of the four B units of ``D B B A B B D`` moved
by 10 nm in x or y fails the centroid check with a spread of 5/2 nm.

----------------------------------------------------------------------------
3. Cases worked on the changed plan
----------------------------------------------------------------------------

The three cases below held for the plan as written. Each concerns a part
that was not built then, so the rule that the part must follow is entered
with it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Ref
     - Case
     - Kind
     - Covered by
     - Status
   * - 1
     - The crossing corners run only the dc bench.
     - case
     - ``make crossings``
     - runs after extraction not built yet
   * - 2
     - The t90 figure can pass when the core has not started.
     - case
     - startup bench; tests/test_startup.py
     - covered on the schematic
   * - 3
     - beta R^2 I drifts when the core runs near weak inversion.
     - case
     - sizing; dc bench; tests/test_interface.py
     - covered, one listed test miss

3.1 Case 1, crossings of every bench
====================================

The start-up, output resistance and line rows are never simulated at a
crossing. Yet at ss, wcs, -40 C and 3.0 V the start-up device is weakest
and a 20 uA source at 2.1 V has the least cascode headroom.

``make crossings`` runs every bench that feeds a gating row (dc, ac, rout,
startup, supply) at every crossing, on the schematic and after extraction,
and lists any row that was not run.

``make crossings`` runs the dc, ac, rout, supply and startup benches on the
schematic at every crossing (doc/reports/crossings.rst). The runs after
extraction are not built yet, so the case stays listed in signoff/pending
(``rebar:review:crossings_all_benches``)

3.2 Case 2, t90 of a core that never starts
===========================================

The final value is taken from the last transient point of a short run. A
core that stays off reaches 90 % of its own near-zero final value at once.

The final value comes from the started DC operating point at the same
corner and supply. The figure fails if the transient never reaches 90 % of
it.

The startup bench runs the op of the started core at the corner and supply
first and measures t90 of each ramp against 90 % of its iref. A ramp that
keeps no t90 counts as 1e30 us in t90_us. With the start-up opened both
measures fail, t90_us reads 1e30 and the run is void at tt, ss and cold
(tests/test_startup.py).

3.3 Case 3, drift near weak inversion
=====================================

Near weak inversion I = n (kT/q) ln K / R, with no beta in it. By the
case's estimate beta R^2 I then drifts about -18 % hot and +23 % cold, and
the predistortion of Eq. 8.6-48 (the analog systems chapter, Section 8.6)
loses its tracking.

The sizing prints beta R^2 I normalised to its typical value at every
corner, chooses the inversion level with the least drift that still meets
row 1, and gives the remaining error to the multiplier as an interface
figure before layout.

The core sizing prints beta R^2 iref over tt at every corner and crossing,
with beta by the dc bench's definition from the table's law of M1, and
chose the level of least drift and then the rsil share (4.4 % at worst on
the core alone); tests/test_sizing.py holds the figure at hot to a hand
product written apart from the sizing's model. The dc bench prints
``beta_r2_iref_raw`` on the block at every corner, with beta measured on a
unit of M1 beside the block and R read from the core, and divided by its tt
figure (rebar/bias/interface.json) it reads 0.952 at hot and 4.8 % at worst
(``python -m rebar.bias.sizing``, Section 11 of its report). tests/test_interface.py
holds the hot figure to the table's hand product within 0.015, which misses
by 0.024 and is listed (``rebar:test:interface:hot_drift``).

----------------------------------------------------------------------------
4. Findings on the plan for the composite resistor
----------------------------------------------------------------------------

The findings T1 to T6 were made on the plan after the block's schematic
missed row 1 at eight crossings and its resistor became rppd in series with
rsil. The failing cases were worked on a rebuilt netlist of the block with
an rsil share of 0.525 (R of 7327 Ohm). Each is described after the table
as in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Ref
     - Finding
     - Severity
     - Covered by
     - Status
   * - T1
     - One shared cascode bias cannot keep the b1 mirror and the sink mirror
       saturated at 100 uA.
     - medium
     - ac bench; ``make saturation``
     - covered on the schematic
   * - T2
     - The startup bench stops on an ngspice error after extraction, so the
       start-up fault would count as caught without being tested.
     - medium
     - startup bench (``startup_off_change_pct``); tests/test_startup.py
     - runs after extraction; the fault on the layout not built yet (issue
       21)
   * - T3
     - rsil bodies were checked nowhere.
     - medium
     - rsil grid cases; tests/test_rsil.py
     - covered
   * - T4
     - The drift figure was defined two ways.
     - low
     - dc bench; sizing drift
     - datasheet not built yet
   * - T5
     - The rppd-length fault's effect was overstated.
     - low
     - the rppd fault on the layout
     - not built yet (issue 21)
   * - T6
     - An unrouted first layout step would move every row onto an unrouted
       extraction.
     - medium
     - make block; ``signoff run signoff/rebar_bias.toml``
     - covered

4.1 T1, saturation margin
=========================

With b1 at 100 uA, the b1 input device sits at +39 mV (ff, wcs, -40 C, 3.0
V) and its input cascode at +42 mV (ff, bcs, 125 C, 3.6 V), while the sink
mirror's input cascode needs a vcs diode at least 1.12 times wider. At ss,
bcs, 125 C b1 carries 120.5 uA on its own.

Every device that must be saturated keeps 50 mV of VDS - VDSAT at every
corner and crossing, at the branches' own currents and with b1 at 100 uA.
b1 gets a cascode bias of its own, or units resized so that one window
opens, and the ac bench sets b1 to 100 uA in either direction.

The ac bench sets b1 to 100 uA with DC on b1_in, added or drawn out, and a
run whose b1 misses 100 uA by over 0.01 uA is void.
tests/test_bench_currents.py holds b1 at the five corners and every
crossing, where the top-up of the composite block runs from -21.8 uA at
ss, bcs, 125 C, 3.6 V to +24.0 uA at ff, wcs, -40 C, 3.0 V (``make
crossings``). b1 has a cascode bias
of its own, vcb from the diode MBB, and its units sit at an inversion
coefficient of 3. ``python -m rebar.bias.saturation`` reads VDS and VDSAT
of every held device of the block's schematic at the 21 points at both
currents (doc/reports/saturation.rst), and the least margin is 56.1 mV
(b1's input cascode, ff, bcs, 125 C, 3.6 V, b1 at 100 uA). ``make test``
holds that report to a fresh run, and tests/test_saturation.py holds the
tool to margins just inside and past 50 mV and the kit's VDSAT of a sink
unit to the table's EKV law. The cascode margins of the sizing (sinks 35
mV, b1 65 mV above the hand VDS,sat at tt) were set from that run, because
the sizing's hand headroom (Section 9 of its report) departs from the
simulated table by tens of mV, low on the mirror units and high on the
input cascodes.

4.2 T2, startup bench after extraction
======================================

``startup_leak_pct`` reads a device parameter of the start-up, and signoff
renumbers the devices of an extracted netlist, so the run ends on "no such
device or model name" and is void.

No bench reads a device parameter. The start-up's working current is the
change in iref when a bench resistor from the sense node to vss is stepped
from 1 TOhm to 1 Ohm, and the start-up fault must be caught by
forced_min_ua with a valid run.

The startup bench reads no device parameter. Its op runs with a bench
resistor (rsense) of 1 TOhm from the sense node to vss, rsense is altered
to 1 Ohm, and a second op gives the fall of iref in percent of iref as
``startup_off_change_pct``. rsense is then restored before the ramp. A
top-level card on a node that the block lacks makes a node of its own, so
the run is voided where the shorted sense node stays above 0.1 mV.

With the pull devices at 1 um, MSN mirroring MBN and the layout named,
``signoff run signoff/rebar_bias.toml`` runs the bench on the extracted
netlist with no ngspice error, with the figures below (t90 the later of
the two ramps, forced_min_ua the least of the nine releases). The
start-up fault on the layout is planted with the block's other faults
(issue 21). In the working block the start-up's current lies far below
ngspice's tolerance, so ``startup_off_change_pct`` is an upper bound on it
and not a measure of it.

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 40

   * - Corner
     - t90 (us)
     - forced_min_ua (uA)
     - startup_off_change_pct (%)
   * - tt
     - 4.64
     - 9.22
     - 3.1e-7
   * - ss
     - 4.68
     - 7.92
     - 9.0e-8
   * - ff
     - 4.64
     - 10.96
     - 1.0e-6
   * - cold
     - 4.37
     - 9.33
     - -1.2e-7
   * - hot
     - 5.29
     - 9.53
     - 1.9e-4

tests/test_startup.py holds the figure under 1 % of iref at every corner.
In a copy whose sense device is tied as a diode
(tests/faults/startup_leak.patch), the pull-down devices carry a few
percent of iref, and the test holds the bench's figure to their own
current, read from the schematic, within a factor of 2. It also voids the
run for a short that leaves the sense node 0.101 mV up and passes one at
0.099 mV. The run after extraction (issue 20, the block layout) and the
start-up fault on the layout (issue 21) remain, under the rows
``rebar_bias:spec:startup_time``, ``rebar_bias:spec:startup_forced`` and
``rebar:block:faults:startup_open`` of signoff/pending.

4.3 T3, rsil bodies
===================

The unit finder looked only for rppd's layers and signoff does not compare
resistor bodies, so an rsil cell drawn with l halved would pass, and an
rsil array would find no units.

rsil is a device of unit_array, drawn by the same unit writer as rppd. The
size check, the unit finder, the unit count and the ring check know rsil by
its own layers (GatPoly under PolyRes and RES, with no pSD, nSD or
SalBlock), and the size check reads the rsil lines of signoff's extracted
netlist.

The grid cases rsil_single, rsil_array_1x2 (common centroid) and
rsil_array_1x1_ring pass drc, lvs and pex in ``signoff run
signoff/primitives.toml`` and every own check in ``make checks``.
tests/test_rsil.py fails an rsil cell whose spec asks for twice the drawn
l, on the GDS and on the extracted netlist, and holds the extracted
rsil_single to the kit's sheet and head figures within 5 %.
tests/test_resistor_size.py fails an rsil body of half its l, an rsil cell
extracted with rppd bodies and the reverse. tests/test_matching.py finds
the units of a sketched rsil array, fails ``D A A B B D`` and a unit moved
by 10 nm, counts zero units where the markers lie off every GatPoly, and
refuses a body under SalBlock.

4.4 T4, drift definition
========================

The plan fitted beta at fixed currents, the dc bench at currents
proportional to each corner's iref. On the composite core they differ in
sign at ss (-1.10 against +1.68 %) and at ff (+1.06 against -2.13 %).

One definition holds, the bench's, in which beta is the squared slope of
sqrt(2 ID) of a unit of M1 between 0.62 and 3.1 times the corner's own iref.

The dc bench measures beta R^2 iref by this definition on the composite
block, 4.8 % at worst (hot) over its tt figure, and the sizing takes its drift by the same
definition from the table's law of M1 (4.4 % on the core alone). The
datasheet that states the definition is not built yet and comes with the
Verilog-A model, LEF and datasheet step of the plan.

4.5 T5, rppd-length fault
=========================

With the composite, halving the rppd part raises iref about 1.5 times:
14.20 uA at tt, 12.04 uA at ss (inside row 1) and 17.18 uA at ff.

The fault halves the rppd part of R in the layout and must fail spec:iref
at tt, ff, cold and hot, not at ss.

Not built yet. Issue 21 (the block after extraction) adds the ``[[fault]]``
entry on the layout. The open row is
``rebar:block:faults:rppd_half_length``.

4.6 T6, naming the layout
=========================

signoff judges rows on the schematic only while the top cell names no
layout, so a placed but unrouted layout fails every row after extraction.

The block's layout is named in signoff/rebar_bias.toml only once it is
placed and routed whole.

The block is placed and routed whole by ``python -m rebar.bias.layout``
(``make block``), and only then was it named in signoff/rebar_bias.toml,
where it passes drc, lvs and pex and every binding row on its extracted
netlist at the five corners and over 30 samples.
