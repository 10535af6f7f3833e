Primitive library
=================

Every matched transistor structure in VANTIL is drawn by one row generator, and the
primitives are configurations of it. A primitive is a Python function that returns a
``Cell``: the Magic Tcl that draws it, the ``.subckt`` that describes it, its port
boxes and its bounding box. Layouts are painted from Magic's own layers (diffusion,
poly, contacts, ``locali``, metal and wells). No kit layout or device generator is
read or called.

Coordinates are integers in nanometres on the 5 nm grid. Every rule value comes from
``vantil/rules.py``, where each value carries the name of the SKY130 rule it encodes.
A size below a rule, a value off the grid or of the wrong type is refused with a
``RuleError`` that names the rule.

Building the cells
------------------

``make`` calls ``python -m vantil build``, which writes for every cell in
``vantil/cells.py``:

=========================== ===============================================
File                        Contents
=========================== ===============================================
``build/tcl/CELL.tcl``      Magic Tcl from the cell's function
``build/mag/CELL.mag``      the cell as saved by Magic in batch mode
``build/gds/CELL.gds``      GDS written by Magic
``build/spice/CELL.spice``  the schematic netlist from the same function
=========================== ===============================================

A Magic message such as ``Unrecognized layer`` stops the build, so a misspelt layer
can never leave a cell silently incomplete. You can build single cells with
``python -m vantil build mirror_small ptap_ring_small``.

Row generator
-------------

``vantil.devices.row(name, kind, pattern, terminals, w, l, body, tap=True)`` paints
fingers of ``nfet_01v8`` (``kind="nfet"``) or ``pfet_01v8`` (``kind="pfet"``) in one
diffusion row. ``vantil.devices.rows(...)`` takes a list of patterns instead and
stacks the rows upwards, each with its own buses, and joins the buses of every net
across all rows.

============= ==================================================================
Argument      Meaning
============= ==================================================================
``pattern``   finger order, left to right, as device names, with ``|`` for a
              diffusion break (``"DL A | B B | A DR"``)
``terminals`` for each device name its ``(gate, source, drain)`` nets
``w``, ``l``  finger width and gate length in nm (at least 420 and 150)
``body``      body net; with ``tap=True`` a tap strip on this net is drawn
``tap``       ``False`` leaves the body to an enclosing ring
``order``     nets whose metal 2 columns come first, left to right
============= ==================================================================

``vantil.devices.with_dummies(pattern, terminals, gate, source)`` adds a dummy finger
at each end of a pattern. Its drain is the net of the end region that it shares,
and its gate and source are the nets you give, which tie it off.

Neighbouring fingers share their diffusion region. The generator flips each finger so
that every shared region carries one net. When no choice of flips does that, the
pattern would short two nets through the diffusion, and the call is refused with a
``ShortError`` that names the fingers and nets. Put a diffusion break (``|``)
between such devices, or place them in separate rows. A break ends the diffusion
and starts a new one 270 nm away (difftap.3), and each side gets its own end region
with a contact column. Where the segments of a pattern mirror each other (``A | B B |
A``), the generator gives them mirrored region nets, so that the two halves of the
row see the same drains and sources at the breaks.

The row is routed in a fixed way that parents can rely on:

* every source and drain region has a contact column, and its ``locali`` strap runs
  up to a horizontal metal 1 bus of its net above the row;
* every gate has a poly contact below the row on a metal 1 bus of its gate net;
* a tap strip lies above every row's source and drain buses, and one more below the
  lowest row's gate buses, so every row has a tap on both sides. Both straps are on
  the body net and are joined by its metal 2 column;
* a net that has more than one bus is joined by a metal 2 column at the right of the
  rows. Every column spans all buses, so that two matched nets see the same
  crossings whatever their bus order.

Magic replaces a contact that is painted over another contact, so poly and
diffusion contacts never sit under an mcon. The mcon sits beside them on the same
``locali``.

The netlist has one kit device line per finger. netgen merges the parallel fingers
before it compares sizes.

Every primitive ends with a latch-up check of its own geometry. Magic's full rules
grow each tap contact by 14.915 um in square steps (rules LU.2, LU.2.1 inside deep
n-well and LU.3), and any MOS diffusion left outside that reach is an error. The
check takes, for every diffusion, the largest distance of any point to the nearest
contact of the opposite tap, sampled on a 20 nm grid and held 20 nm short of the
reach, and refuses the cell with a ``RuleError`` that names the rule. With taps on
both sides the widest fingers are as follows, found on 2026-12-21 by stepping the
width of each configuration in 5 nm steps until the check refused it (gate length
150 nm):

=========================================== ============ ==========
Configuration                               Widest (um)  Rule
=========================================== ============ ==========
one NMOS or PMOS row, one gate net          26.505       LU.2, LU.3
two-row pair, three gate nets per row       25.630       LU.2, LU.3
sink pair in deep n-well                    25.085       LU.2.1
=========================================== ============ ==========

The edge cells ``edge_widest_row_n``, ``edge_widest_pair_p`` and
``edge_widest_sinks`` are drawn at exactly these widths and pass Magic's full rules
in ``signoff run signoff/primitives.toml``. As a one-off probe outside the tests,
the NMOS row was built 80 nm wider with the check switched off, and Magic's full
rules flagged LU.2 on it (2026-12-21).

Magic draws the nitride poly cut (NPC) 100 nm around every poly contact and closes
gaps of up to 260 nm, while rule npc.2 asks for 270 nm. At gate lengths of 345 to
355 nm the gate pitch would leave neighbouring NPC boxes 255 to 265 nm apart, so the
generator widens the shared regions by 10 nm steps until no gap lies between 250 and
270 nm. ``tests/test_devices.py`` checks the poly contacts of the Tcl at every gate
length from 150 to 500 nm in 5 nm steps, and the cell ``npc_nwell_ring`` (11 fingers
at L = 0.355 um) is signed off.

Current mirror
--------------

``current_mirror(name, kind="nfet", fingers=2, w=2000, l=1000, diode=True)`` draws
``fingers`` reference fingers (A) and as many output fingers (B) in ABBA order, with
one dummy finger at each end. A dummy has its gate and source on the rail, and its
drain on the region that it shares with the first or last active finger. With
``diode=False`` the reference is not diode-connected and the common gate becomes the
port ``G``, which suits cascode and source pairs. ``fingers`` must be even.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
IN       input     reference drain; with the diode, also the common gate
OUT      output    output drain
G        input     common gate (only with ``diode=False``)
VSS      supply    source and body rail of an NMOS mirror
VDD      supply    source and body rail of a PMOS mirror
======== ========= ===================================================

P-tap ring
----------

``ptap_ring(name, w=1000, l=500, fingers=1, width=580)`` draws a closed ring of p+
tap around one NMOS whose body is the ring's net. Each side of the ring carries a
row of contacts and a row of mcons, and the ring is strapped in ``locali`` and
metal 1. The ring is at least 580 nm wide, which holds a contact and an mcon side by
side with the 120 nm tap enclosure of rule licon.7 on both edges. The enclosed device
is drawn by the row generator without its own tap, 400 nm inside the ring.

A ring alone has no devices, and netgen reports such a cell as not checked. The
enclosed NMOS makes the compare a real one.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
D        inout     drain of the enclosed NMOS
G        input     gate of the enclosed NMOS
S        inout     source of the enclosed NMOS
VSS      supply    the ring, and the body of the enclosed NMOS
======== ========= ===================================================

Differential pair
-----------------

``diff_pair(name, kind="pfet", fingers=2, w=2000, l=500)`` draws a common-centroid
pair in two rows: ABBA in the lower row and BAAB in the upper one, each device with
``fingers`` fingers per row, and a dummy at each end of both rows. Both devices share
the source CS. A PMOS pair sits in its own n-well, tied to CS by the n-taps of its
rows, so that its threshold does not move with the common-source voltage. An NMOS
pair has its body on VSS. The dummies are off, with their gates on the body net.

Because the rows mirror each other, each drain has the same number of diffusion
regions, regions beside dummies and ``locali`` column lengths. The metal 2 columns are
placed GA, DA, CS, DB, GB from left to right, so that DA and DB have alike neighbours.
A first version placed the columns in the order the nets appeared and let each
column span only its own buses. Its small pair showed 1.7 % of drain capacitance
mismatch (``signoff sim signoff/primitives.toml diffpair --corner tt``, 2026-12-21),
most of it from a DA column two bus pitches longer than the DB column.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
DA, DB   output    drains of device A and device B
GA, GB   input     gates of device A and device B
CS       inout     common source, and the n-well of a PMOS pair
VSS      supply    body of an NMOS pair (NMOS only)
======== ========= ===================================================

N-well ring
-----------

``nwell_ring(name, w=1000, l=500, fingers=1, width=580)`` draws a closed ring of n+ tap
with contacts on every side, strapped in ``locali`` and metal 1, around one PMOS. One
n-well covers the ring and everything inside it, so the enclosed PMOS has the ring's
net as its body. The ports are D, G and S of the PMOS and VDD, the ring.

Deep n-well enclosure
---------------------

``dnw_enclosure(name, patterns, terminals, w, l, ports, width=580)`` draws NMOS rows
from the row generator, each with its own p-tap on VPW, in an isolated p-well. The
p-well is the hole of an n-well ring over the edge of a deep n-well. The n-well
reaches 0.4 um outside the deep n-well edge and 1.03 um inside it, and an n-tap ring
inside the n-well ties both to VNW. The NMOS diffusion stays 0.34 um from the n-well.

Magic extracts the isolated p-well as the net of the p-taps inside it, so VPW is the
body of every enclosed NMOS, and the schematic says exactly that. The deep n-well,
the n-well ring and its taps form the one net VNW. No well diode is extracted, and the
schematic has none. The p-tap of the isolated well and the deep n-well reach the GDS
on layers 65/44 with 94/20 and 64/18, which ``tests/test_build.py`` reads back with
klayout.db.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
(ports)  any       the device nets named in ``ports``
VPW      supply    the isolated p-well and its taps (VSSA in the CSA)
VNW      supply    the deep n-well and the n-well ring (VDDA in the CSA)
======== ========= ===================================================

Degenerated sink pair
---------------------

``sink_pair(name, fingers=2, w=2000, l=1000, width=580)`` draws the CSA's two NMOS
current sinks with a common gate G and their own sources SA and SB, which carry the
``res_xhigh_po`` degeneration resistors of the folded cascode. Shared diffusion would
join SA and SB, so the devices are separated by diffusion breaks. The lower row is
``A | B B | A`` and the upper row ``B | A A | B`` (for ``fingers=2``, the count of
fingers per row and device), each with a dummy at both ends. The dummies have gate
and source on VPW, and their drains on the end region they share. Both sinks
therefore have their centroid on the array's centre in both axes, and each drain has
the same count of regions at breaks. The rows sit in a deep n-well enclosure.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
DA, DB   output    drains of sink A and sink B (the fold nodes)
G        input     common gate
SA, SB   inout     sources, each to its own degeneration resistor
VPW      supply    isolated p-well and body of every device (VSSA)
VNW      supply    deep n-well and n-well ring (VDDA)
======== ========= ===================================================

Unit MiM capacitor array
------------------------

``mim_array(name, unit=5000, groups=None, grid=None, dummies=True)`` draws a grid of
equal square ``cap_mim_m3_1`` units of side ``unit`` (nm). Give either ``groups``, a
dict of group name and unit count, or ``grid``, rows of group letters from top to
bottom. With ``groups`` the units are placed for you: two equal groups on an array
where mates share a colour fill a checkerboard, and other counts are placed in
point-symmetric pairs. A map whose groups do not share the array's centre is refused,
and so are counts that cannot be placed that way, more than two groups, and the name
D, which the dummy ring uses. With ``dummies`` a ring of dummy units surrounds the
array, each with its plates shorted through a via 3 and all joined in metal 3 to VSS.

Every unit has its own metal 3 bottom plate and a metal 4 pad over its top plate.
The rows are 2 um apart, and the routing runs in these channels. The first group
takes its top plate up to a metal 4 line and its bottom plate down, through a
metal 3 tab and a via 2, to a metal 2 line. The second group does the opposite, so
that the two groups' routing mirrors under a vertical flip. Lines of one net are
joined by a metal 3 strap at the right, and every line runs to the last strap.
A first version ended each line at its own strap, and its small array showed 0.44 %
of ratio error against the 0.5 % row (``signoff sim signoff/primitives.toml mimcap
--corner tt``, 2026-12-21). Lines of equal length brought it to 0.09 %.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
G_TOP    inout     top plates of group G (the netlist gives this first)
G_BOT    inout     bottom plates of group G
VSS      inout     the dummy ring (only with ``dummies``)
======== ========= ===================================================

The kit gives C = Ca (w + dw)(l + dw) for a unit of w x l um. ``vantil.passives``
reads Ca and dw from the kit's corner files:

========== ============== ============= ================ ===================
Corner     Ca (fF/um2)    dw (um)       5 x 5 um unit    6.92 x 6.92 um unit
========== ============== ============= ================ ===================
low        1.78           0.055         45.5 fF          86.6 fF
nominal    2.00           0.150         53.0 fF          100.0 fF
high       2.23           0.245         61.3 fF          114.5 fF
========== ============== ============= ================ ===================

A single plate therefore spans a ratio of 1.32 between the passive corners.

Poly resistor array
-------------------

``resistor_array(name, w=690, l=5000, groups=None, series=True, space=600,
dummies=True)`` draws parallel ``res_xhigh_po`` strips of width ``w`` and body length
``l`` (nm), ``space`` apart. One group, or two groups of equal even counts interleaved
ABBA, are accepted, with one dummy strip at each end. With ``series`` each group's
strips form one string, joined alternately at the top and the bottom. Otherwise
the strips of a group are in parallel. Each terminal's ``locali`` runs out to a metal 1
track, and tracks are shared where spans do not overlap. A p-tap ring ties the
substrate, which is the resistors' body, to VSS, and the dummies' ends are on VSS
too.

Magic extracts a strip as ``res_xhigh_po_0p69`` (for 0.69 um) with L equal to the body
length plus 0.16 um. The netlist gives the same L, because netgen compares the length
of a series string.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
G_P      inout     first end of group G (bottom of its first strip)
G_N      inout     last end of group G
VSS      supply    substrate ring, resistor body and dummies
======== ========= ===================================================

The kit's strip is R = Rs (l - 0.0592)/(w - 0.056) plus a head of
188.2/(w - 0.056 + 1.41) ohm at each end (with a narrow-strip term below 0.69 um).
``vantil.passives`` reads Rs and the head factor from the kit's corner files:

========== ============ ============= ==================================
Corner     Rs (ohm/sq)  Head factor   0.69 x 5 um strip (L = 5.16 um)
========== ============ ============= ==================================
low        1700         0.875         13.84 kOhm
nominal    2000         1.000         16.28 kOhm
high       2300         1.125         18.71 kOhm
========== ============ ============= ==================================

Signed-off cells
----------------

==================== ====== ========================== ============ ========= ==========
Cell                 Device Fingers                    W / L (um)   Current   Area (um2)
==================== ====== ========================== ============ ========= ==========
``mirror_small``     nfet   2 + 2, 2 dummies           2 / 1        10 uA     58.1
``mirror_large``     pfet   8 + 8, 2 dummies           5 / 1        100 uA    232.9
``ptap_ring_small``  nfet   1, ring 0.58 um wide       1 / 0.5      none      18.6
``ptap_ring_large``  nfet   4, ring 0.82 um wide       5 / 1        none      81.0
``diffpair_small``   nfet   2 + 2 per row, two rows    2 / 0.5      10 uA     110.1
``diffpair_large``   pfet   20 + 20 per row, two rows  10 / 0.5     50 uA     1055.5
``nwell_ring_small`` pfet   1, ring 0.58 um wide       1 / 0.5      none      20.7
``nwell_ring_large`` pfet   4, ring 0.82 um wide       5 / 1        none      85.4
``dnw_nfet_small``   nfet   one device of 2 fingers    1 / 0.5      none      60.1
``dnw_nfet_large``   nfet   2 + 2 per row, two rows    5 / 1        none      454.3
``sinks_small``      nfet   2 + 2 per row, two rows    2 / 1        none      310.0
``sinks_large``      nfet   4 + 4 per row, two rows    8 / 2        none      971.9
``mimcap_small``     MiM    2 x 2 (A, B), dummy ring   5 x 5        none      928.9
``mimcap_large``     MiM    4 x 4 (A, B), dummy ring   5 x 5        none      1941.7
``resistor_small``   xhigh  2 + 2 in series, 2 dummies 0.69 x 5     0.1 V     199.2
``resistor_large``   xhigh  8 + 8 in series, 2 dummies 0.69 x 40    0.1 V     1412.3
==================== ====== ========================== ============ ========= ==========

``dnw_nfet_large`` holds two matched NMOS (DA, DB) with a common gate G and one
common source S, in ABBA and BAAB rows with dummies. Because its sources are joined,
it cannot hold the CSA's degenerated sinks, whose noise budget relies on a separate
resistor under each source (without degeneration the sinks' term grows from about
61 to about 220 e-). The CSA uses ``sinks_large`` instead: two sinks of 64 um at
L = 2 um, the size of a sink at its 63 uA at 1 uA/um, each with its own source.
The large pair has 400 um of width on each side at L = 0.5 um, the size class of the
CSA's input pair. Currents are the design currents of the benches, per half for a
pair.

The large mirror is a PMOS mirror at the current of the CSA's input-pair tail. Areas
are the ``CELL.area_um2`` figures of ``signoff run signoff/primitives.toml`` (run of
2026-12-21). All sixteen cells pass the drc, lvs and pex items of that run, and the run ends in
SIGNOFF PASS.

The same run signs off four cells at sizes that once broke the rules: ``wide_pair_n``
(NMOS pair, 8 fingers of 23.285 um at L = 0.745 um), ``wide_mirror_p`` (PMOS mirror
with diode, 22 fingers of 14.755 um at L = 1.42 um), ``wide_dnw_row`` (12 NMOS
fingers of 14.66 um at L = 2.85 um in deep n-well, ring 1.48 um wide) and
``npc_nwell_ring`` (11 fingers of 1.025 um at L = 0.355 um, ring 1.665 um wide). With
a tap above the buses only, the first three failed LU.2, LU.3 and LU.2.1, and the
last failed npc.2.

The configuration also signs off fourteen ``edge_*`` cells in ``vantil/cells.py`` at
the generators' limits: rows of 420 nm fingers and 150 nm gates, the widest fingers
that the latch-up reach allows (see the row generator), 580 nm rings, a 1 um MiM
unit, a single 6.92 um MiM unit (the size of a 100 fF feedback capacitor), an odd
MiM array without dummies, 350 nm resistor strips 210 nm apart and a parallel group.
A first run of these cells found metal 3 straps below the minimum area (met3.6) on
single-line nets, and the straps are now at least 0.7 um long.

The ``mirror`` bench (``benches/mirror.sp``) feeds each mirror its design current,
holds OUT at the voltage of IN with an ideal source and prints Iout/Iin - 1 in
percent, once as a magnitude (``small_error_pct``, ``large_error_pct``) and once
signed (``small_mismatch_pct``, ``large_mismatch_pct``). The deck holds one instance
of each size, so both halves of a mirror carry the same sample's mismatch.

Every matched primitive is judged by two kinds of rows. The systematic rows
(``mirror_small``, ``diffpair_small`` and so on) hold the layout's own error. They are
simulated on the extracted netlist at tt, ss and ff with the devices at their nominal
values. The sigma rows (``mirror_small_sigma``, ``diffpair_small_offset`` and so on)
hold the random mismatch of the devices, as the standard deviation of the signed
figure over 30 mismatch samples at tt. Each sample is one run with its own fixed seed,
in which the kit draws a fresh deviation for every device instance. The sigma rows are
stretch rows, which are printed and gate nothing. They are listed under `Random
mismatch`_ below.

The mirrors are extracted with wire resistance (``parasitics = "rc"``), so their
systematic error includes the drops along the source lines. The specification allows
1 % for each size.

=================== ========= ============ ============ ============
Figure              Limit     tt           ss           ff
=================== ========= ============ ============ ============
small_error_pct     1 %       0.0113 %     0.0110 %     0.0117 %
large_error_pct     1 %       0.0033 %     0.0032 %     0.0035 %
=================== ========= ============ ============ ============

The figures are from ``signoff run signoff/primitives.toml`` (run of 2026-12-21), at
27 C. An earlier run of the same date, with the mirrors extracted without wire
resistance, gave at most 1.6e-5 % and 2.6e-6 %. The source lines thus account for
almost all of the systematic error, which is still two orders of magnitude below the
limit.

The ``diffpair`` bench (``benches/diffpair.sp``) holds both drains of each pair at a
DC voltage (1.2 V for the NMOS pair, 0.3 V for the PMOS pair) with both gates at one
common-mode voltage (1.0 V and 0.5 V) and an ideal tail of twice the design current.
It drives a 1 V AC signal at 1 MHz onto one drain of one copy of the pair, and onto
the other drain of a second copy, and takes C = -Im(I)/omega. It prints
``small_cap_mismatch_pct`` and ``large_cap_mismatch_pct``, the magnitude of
C(DA) - C(DB) over their mean. The specification allows 2 % for each size.

=================== =================== ============ ============ ============
Figure              Limit               tt           ss           ff
=================== =================== ============ ============ ============
small C(DA)         none                12.76 fF     13.11 fF     12.37 fF
small mismatch      2 % at most         0.020 %      0.020 %      0.021 %
large C(DA)         none                112.9 fF     114.7 fF     110.9 fF
large mismatch      2 % at most         0.0015 %     0.0015 %     0.0016 %
=================== =================== ============ ============ ============

The figures are from ``signoff run signoff/primitives.toml`` (run of 2026-12-21), at
27 C. ``tests/test_drain_cap.py`` compares the small pair's C(DA) and C(DB) at tt with
a hand estimate from the same extracted netlist: junction area and perimeter terms
from the kit's ``nfet_01v8`` model card at 1.2 V of reverse bias, gate overlap, and
every extracted wiring capacitor on the drain. The estimate was 14.1 fF against
12.76 fF simulated, and the test holds the ratio between 0.75 and 1.33.

A third copy of each pair measures the input offset. Its drains are held as above and
GB is at the common-mode voltage. GA is driven by a behavioural source of 1e8 V/A from
the difference of the two drain currents, with the sign that makes the loop negative
for either device type, so that the operating point settles with equal currents. The
bench prints V(GA) - V(GB) in mV as ``small_offset_mv`` and ``large_offset_mv``, and
the current difference left over as ``small_offset_residual_pct`` and
``large_offset_residual_pct`` (below 0.002 % in every sample). The source is held
within 0.2 V of the common-mode voltage, because without that bound some samples of
the large pair settled at a false operating point with GA thousands of volts away.
Without mismatch the offset is below 1e-7 mV at every corner.

The ``mimcap`` bench (``benches/mimcap.sp``) runs two AC analyses at 1 MHz on one copy
of each array. The first drives 1 V onto A_TOP and the second, after ``alter`` of the
two sources, onto B_TOP, with every other port at AC ground. Each capacitance thus
includes the routing of its top plate, and both groups carry the same sample's
mismatch, because a run keeps its mismatch across ``alter``. The ``resistor`` bench
(``benches/resistor.sp``) puts 0.1 V across both strings of one instance, with the
substrate at 0 V, and divides by the current. The resistor cells are extracted with
wire resistance (``parasitics = "rc"``), so the ratio includes contacts and routing.
The specification allows 0.5 % for each ratio.

=================== ============ ============ ============
Figure              Limit        small        large
=================== ============ ============ ============
C(A_TOP)            none         125.0 fF     487.0 fF
MiM ratio error     0.5 %        0.091 %      0.069 %
R(A)                none         32.98 kOhm   1.015 MOhm
resistor ratio      0.5 %        0.058 %      0.0019 %
=================== ============ ============ ============

The figures are from ``signoff run signoff/primitives.toml`` (run of 2026-12-21) and
are the same at tt, ss and ff, because the specification's corners keep the passives
nominal. ``tests/test_passives.py`` compares the small figures with hand values from
the kit's parameters: two 5 x 5 um units (106.1 fF) plus the extracted wiring
capacitance of A_TOP against C(A_TOP), and two strips of L = 5.16 um (32.55 kOhm)
against R(A), each within 5 %.

Random mismatch
---------------

The kit draws mismatch for every device of the primitives when its switch
``MC_MM_SWITCH`` is 1, as it is in every mismatch sample. Each device instance, and so
each finger, unit or strip, draws on its own, and each deviation shrinks with the
square root of the device's area. Both passive kinds have mismatch in the kit, so
their sigma is not zero. The matching constants are global parameters of the kit's
continuous models:

================ ============================================== =============== ====================================
Device           Parameter                                      Value           What it varies
================ ============================================== =============== ====================================
``nfet_01v8``    ``sw_mm_vth0_sky130_fd_pr__nfet_01v8``         3.356 mV um     threshold, over sqrt(W L)
``pfet_01v8``    ``sw_mm_vth0_sky130_fd_pr__pfet_01v8``         5.856 mV um     threshold, over sqrt(W L)
``cap_mim_m3_1`` ``sw_mm_cmim``                                 0.47 % um       Ca, over sqrt((w + dw)(l + dw))
``res_xhigh_po`` ``sw_mm_sky130_fd_pr__res_xhigh_po``           4.64 % um       body, over sqrt(w l)
``res_xhigh_po`` ``sw_mm_sky130_fd_pr__res_generic_po_head``    6.3 % um^0.5    both heads of a strip, over sqrt(w)
================ ============================================== =============== ====================================

The transistor models vary only the threshold. The NMOS model also multiplies its
threshold draw by a geometry factor, which is 1.18 for a 2 x 1 um finger and 1.28 for
a 2 x 0.5 um finger. Note that a constant is the sigma of one device, so the
difference of two equal devices has sqrt(2) times that sigma.

These are the sigma rows of ``signoff run signoff/primitives.toml`` (run of
2026-12-21), each over 30 samples at tt. The 300-sample column is from ``signoff sim
signoff/primitives.toml BENCH --corner tt --samples 300`` on the same day, which uses
the first 30 seeds too. A sample sigma of 30 draws scatters by about 13 %.

======================== ========== ============ ============= ===========
Row                      Limit      30 samples   300 samples   Row met
======================== ========== ============ ============= ===========
mirror_small_sigma       1 %        2.89 %       3.57 %        no
mirror_large_sigma       1 %        1.05 %       0.97 %        no
diffpair_small_offset    1 mV       2.60 mV      3.21 mV       no
diffpair_large_offset    1 mV       0.62 mV      0.60 mV       yes
mimcap_small_sigma       0.5 %      0.073 %      0.078 %       yes
mimcap_large_sigma       0.5 %      0.038 %      0.040 %       yes
resistor_small_sigma     0.5 %      2.25 %       2.46 %        no
resistor_large_sigma     0.5 %      0.51 %       0.47 %        no
======================== ========== ============ ============= ===========

For the mirrors and the resistor arrays the random error is 40 to 300 times the
systematic error, so their matching is set by device area. For the MiM arrays both
are below 0.1 % and of similar size. The large mirror and the large resistor array
lie within sampling scatter of their limits, and only their 300-sample figures meet
them. At the same current density, the small mirror would need about 13 times its
device area to meet its row, the small pair about 10 times and the small resistor
array about 24 times. Use the large sizes, or larger, where random mismatch matters.

``tests/test_mismatch.py`` checks one row of each kind against a Pelgrom hand value.
It reads the matching constants, the switch and the geometry factor from the kit's
model files, the device sizes from the cell's schematic netlist and, for the mirror,
gm/ID from an operating point of that netlist at tt. It holds the ratio of the
run's sigma to the hand value between 1/1.6 and 1.6, which catches an error of a
factor of 2 in either direction.

======================== ============================================================ ========== ============
Row                      Hand calculation                                             Hand       30 samples
======================== ============================================================ ========== ============
mirror_small_sigma       2 + 2 fingers of 2 x 1 um, 2.80 mV for one finger,           3.51 %     2.89 %
                         2.80 mV between the halves, gm/ID of 12.5 /V at 10 uA
diffpair_large_offset    40 + 40 fingers of 10 x 0.5 um, 2.62 mV for one finger,      0.586 mV   0.618 mV
                         0.414 mV for each half
mimcap_small_sigma       2 + 2 units of 5 x 5 um, 0.091 % for one unit, 0.068 fF      0.077 %    0.073 %
                         for each group over its 125.0 fF
resistor_small_sigma     2 + 2 strips of 0.69 x 5.16 um, 396 Ohm of body and          2.40 %     2.25 %
                         14 Ohm of heads for one strip, 560 Ohm for each string
                         over its 32.98 kOhm
======================== ============================================================ ========== ============

The mirror's ratio of 0.82 is sampling scatter, because its 300-sample sigma of
3.57 % agrees with the hand value within 2 %.
