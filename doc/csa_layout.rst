CSA layout
==========

The CSA's layout is a two-level hierarchy: block cells that place generated cells
and wire them, under a top cell that places the blocks. It is built in three parts,
each signed off as it lands. This page covers the first two: the wiring module, the
one device table that both the schematic and the layout read, the four blocks of the
signal path, and the bias, VREF, reset and power-on blocks that draw the rest of the
table. The top cell is not drawn yet (see `What is not drawn yet`_).

Building and signing off the blocks
-----------------------------------

``make`` runs ``python -m vantil build``, which draws every block after the
library's cells. For each block it writes the block and each of its parts:

=================================== ================================================
File                                Contents
=================================== ================================================
``build/tcl/BLOCK.tcl``             Magic Tcl that places the parts and draws the
                                    block's rings, wiring and port labels
``build/tcl/BLOCK_PART.tcl``        Magic Tcl of one part, a generated cell
``build/mag/*.mag``                 the block and its parts as saved by Magic
``build/gds/BLOCK.gds``             the block with its parts as subcells
``build/spice/BLOCK.spice``         the block's netlist, cut from the device table
=================================== ================================================

You can draw one block with ``python -m vantil build csa_input``. ``make`` then
writes the project's extraction of every block (section `Extraction`_), and
``signoff run signoff/csa_blocks.toml`` runs DRC (the kit's KLayout deck and Magic's
full rules), LVS with pins and sizes against the cut netlist, the check of the
project's extraction against Magic's on each block, and the ``cf`` bench on
``csa_input`` (section `Feedback capacitance`_). CI runs it with the other
configurations.

One device table
----------------

The device table in ``vantil/schematic.py`` gives every device its kind, pins, W, L
and finger count. ``python -m vantil schematic`` writes ``xschem/csa.sch`` from it,
and ``vantil/blocks.py`` reads the same table to draw each block and to write its
netlist, so the schematic and the layout cannot drift. The finger sizes of the
signal path are named once at the top of the table (``wt``, ``lt1`` and so on) and
used by each device and by its dummies.

**Dummies.** The generators put a dummy finger at each end of every row and a dummy
strip at each end of a resistor array. A dummy that shares its diffusion with a
signal net is not a shorted device, so LVS counts it (design review R15). These
dummies are devices of the table, tied as the generators tie them, and the
schematic's simulations carry their junctions as the layout does:

======== ============================ ================ =========== =====================
Device   Pins (D, G, S, B or P, M)    W x L (um)       Fingers     Drawn by
======== ============================ ================ =========== =====================
MXP1     fa, tail, tail, tail         10 x 0.25        2           the pair's row ends
MXP2     fb, tail, tail, tail         10 x 0.25        2           the pair's row ends
MXT1     tm, VDDA, VDDA, VDDA         5 x 1            1           MT1's row ends
MXT2     VDDA, VDDA, VDDA, VDDA       5 x 1            5           MT1's row ends
MXT3     tail, VDDA, VDDA, VDDA       5 x 0.5          3           MT2's row ends
MXT4     tm, VDDA, VDDA, VDDA         5 x 0.5          1           MT2's row ends
MXS1     fa, VSSA, VSSA, VSSA         7 x 2            2           the sink pair's ends
MXS2     fb, VSSA, VSSA, VSSA         7 x 2            2           the sink pair's ends
RX1      VSSA, VSSA                   1.41 x 18        2           the resistor array
MXC1     fa, VSSA, VSSA, VSSA         4 x 2            2           the cascodes' ends
MXC2     pg, VSSA, VSSA, VSSA         4 x 2            2           the cascodes' ends
MXL1     pa, VDDA, VDDA, VDDA         8 x 2            2           the load mirror's ends
MXL2     pa, VDDA, VDDA, VDDA         8 x 1            2           the load cascodes' ends
======== ============================ ================ =========== =====================

A dummy whose pins are all one net (MXT2, RX1) is a shorted device, which LVS drops;
it stays in the table so that the table lists every drawn device. When you change a
device's finger count, the generator may tie its dummies differently; the block's LVS
then fails until the table's dummies follow.

**The sinks.** MN3 and MN4 are drawn as 16 fingers of 7/2 um each, in place of the
schematic's earlier 14 fingers of 8/2 um: the sink pair fills two common-centroid
rows with an even finger count per row, and 14 fingers give 7 per row. The total
width, 112 um, and the length are unchanged.

**Block netlists.** ``vantil.blocks.block_netlist(BLOCK)`` writes one line per table
device of the block, with its finger count as ``m``. The block's ports are every net
that a device outside the block also uses, then VDDA and VSSA where the block's
devices or rings use them. A supply that nothing in the block touches is not a port,
because a pin with nothing on it would be an open pin in LVS: ``csa_input`` has no
VDDA (its only supply is the p-tap ring on VSSA), and ``csa_tail`` and ``csa_load``
have no VSSA (they hold PMOS only, in n-wells on VDDA). Each device
appears in exactly one block: ``vantil.blocks.check_coverage`` refuses a device in
no block or in two, and the test ``test_whole_table_is_drawn_exactly_once`` runs it
over the whole table.

Wiring module
-------------

``vantil/wiring.py`` draws a block's wiring. A ``Wiring`` holds the block's layout
and the metal of its placed parts as obstacles, each tagged with its net where the
part's generator names it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Call
     - What it draws
   * - ``path(net, layer, points, width)``
     - a Manhattan path on metal 1 to 4 through the points, square-ended, at least the layer's width rule
   * - ``rect(net, layer, rect)``
     - one rectangle, held to the width rule
   * - ``via(net, x, y, bottom, top)``
     - a via stack centred on (x, y), with a pad on every metal from ``bottom`` up to ``top``
   * - ``nets_near(net, layer, d)``
     - the nets whose metal on a layer lies within ``d`` of the net's own

Every width, spacing and via size comes from ``vantil/rules.py``. A path narrower
than the layer's width rule, a width that would put its centre line off the 5 nm
grid, a slanted segment, or a shape nearer to another net's metal (or to a part's
metal of no named net) than the spacing rule is refused with a ``RuleError`` that
names the rule. Metal wider than 3 um takes the wide spacing (m2.3b, m3.3d).

======= ============== ============ ======================================================
Metal   Least width    Spacing      Via stack pad (nm square)
======= ============== ============ ======================================================
1       140 (m1.1)     140 (m1.2)   320: via 1 box of 260 with 30 past it (via.5a)
2       140 (m2.1)     140 (m2.2)   370: via 2 box of 280 with 45 past it (via2.4a)
3       300 (m3.1)     300 (m3.2)   490: the 0.24 um2 least area (m3.6)
4       300 (m4.1)     300 (m4.2)   490: the 0.24 um2 least area (m4.4a)
======= ============== ============ ======================================================

Magic draws a via with the least enclosure of both metals inside its box, so the
boxes are the cut with that enclosure (via 1 260 nm, via 2 280 nm, via 3 320 nm).
The library cell ``edge_wiring`` of ``signoff/primitives.toml`` draws every least
width on metal 1 to 4, the least metal 2 spacing between two nets, a metal 3 strap
wider than 3 um at the wide spacing, and stacks from metal 1 to metal 4, and is
clean in DRC and LVS.

A block places its parts with ``Assembly.place``, which puts a part's origin at the
point given (Magic's ``getcell CELL child 0 0``). Each net of a block runs on its own
vertical metal 3 spine over the parts, 1 um from the next, with a via stack down to
the net's metal 1 bus in each part that it joins; a spine that carries a port runs on
to the block's top or bottom edge, 2 um past the parts, where its end is labelled.
The parts hold metal 1 and 2 only (apart from Cf), so a spine crosses them freely.
Metal 4 stays free inside the blocks except for the MiM's top plate and its lines,
so that the top cell can run its straps there; the test
``test_metal4_only_on_mim_tops`` holds this.

Blocks of the signal path
-------------------------

Sizes are each block's bounding box, with its port wires, as ``vantil.blocks``
draws it at the commit of this page. Areas are the ``CELL.area_um2`` figures of the
sign-off run named in `Sign-off runs`_.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 10 34

   * - Block
     - Devices
     - Size (um)
     - Area (um2)
     - Ports
   * - ``csa_input``
     - M1, M2, MXP1, MXP2, CF
     - 36.39 x 35.60
     - 1300.1
     - fa, IN, tail, fb, vref_f, OUT, VSSA
   * - ``csa_tail``
     - MT1, MT2, MXT1 to MXT4
     - 29.21 x 47.54
     - 1388.6
     - pbias, tail, pcas, VDDA
   * - ``csa_fold``
     - MN3 to MN6, R3, R4, MXS1, MXS2, RX1, MXC1, MXC2, MK4, MK5
     - 50.17 x 95.92
     - 4812.1
     - fa, ng, fb, OUT, ncg, pg, VDDA, VSSA
   * - ``csa_load``
     - MP3 to MP6, MXL1, MXL2
     - 60.61 x 29.84
     - 1808.6
     - pg, OUT, pcg, VDDA

``csa_input``
   M1 and M2 are the library's common-centroid pair (``diff_pair``, 14 fingers of
   each device in each of two rows, ABBA over BAAB), in their own n-well tied to
   ``tail``. A p-tap ring on VSSA encloses the pair, 0.6 um from its n-well. Cf is one
   6.9 um MiM unit (``mim_array`` without dummies) left of the ring, its straps
   facing the pair; no MiM plate lies over the pair (``test_no_mim_over_the_pair``).
   IN leaves the pair on the spine nearest Cf, joins Cf's bottom-plate strap 1 um
   below the ring, and ends at the bottom edge beside ``vref_f``. OUT rises from Cf's
   top-plate strap to the top edge, with ``tail``, ``fa``, ``fb`` and VSSA.

``csa_tail``
   MT1 (55 fingers of 5/1 um) in three rows of 19, 18 and 18 fingers, and MT2 (55 of
   5/0.5 um) in two rows of 28 and 27 above it, each row with its tap strips and end
   dummies. A spine joins ``tm``; ``pbias``, ``pcas``, ``tail`` and VDDA end at the
   top edge.

``csa_fold``
   R3 and R4 at the foot, as the library's resistor array of 8 parallel strips each,
   interleaved ABBA with a dummy strip at each end, in its p-tap ring on VSSA. Above
   them MN3 and MN4 as the library's ``sink_pair`` (A | B B | A over B | A A | B with
   separate sources) in deep n-well, and on top MN5 and MN6 in a second deep n-well
   in the same order, both with their p-well taps on VSSA and their n-well rings on
   VDDA. The two deep n-wells are 6 um apart in their bounding boxes, which keeps the
   wells 6.8 um apart (dnwell.3, 6.3 um). The clamps MK4 and MK5 on ``sa`` and
   ``sb`` share one row below the resistors, their buses run on to the spines of
   ``sa``, ``sb`` and VDDA, so ``sa`` and ``sb`` are no longer ports. Every port ends
   at the top edge.

``csa_load``
   MP3 and MP4 as the library's mirror without a diode (12 fingers each, ABBA, end
   dummies), and MP5 and MP6 above them in one row, A | B B | A A | B B | A with
   diffusion breaks, because each cascode has its own source and drain. Spines join
   ``pa`` and ``pb``; ``pg``, OUT, ``pcg`` and VDDA end at the top edge.

Bias, reference, reset and power-on blocks
------------------------------------------

These four blocks hold 74 of the table's devices, and ``csa_fold`` now holds the
clamps MK4 and MK5 as well. Most of them are single devices of their own size, so
the blocks are drawn as stacks rather than placed by hand.
``vantil.blocks.STACKS`` lists each block's parts from the foot up, and
``draw_stack`` places them:

- A part is one of three kinds. MOS devices of one kind, W, L and body share the rows
  of one ``rows`` cell. ``interleave`` spreads the fingers of the devices on one gate
  net among themselves (A B B A for two devices of one even count, otherwise in
  pairs at even steps) and puts the gate nets' groups one after another; every
  second row is mirrored, so that each device's centroid sits mid-row; and
  ``with_breaks`` and ``joined`` put a diffusion break wherever two neighbours share
  no net, between the groups where one is needed there. A resistor is a
  ``resistor_array`` of its strips, with its ring tied to a terminal on VSSA. A MiM
  is a ``mim_array`` of its units. None of these parts carries dummies, because the
  schematic holds none for these devices.
- The parts of a column sit 2 um apart with their left edges aligned. Each net of a
  column that is a port, or that another part uses, gets a metal 3 spine in a
  channel left of the column, 3 um from the parts and 1 um from the next spine. Each
  part reaches the spine on a metal 2 run from its lowest metal 1 bus of the net, a
  MiM from its bottom-plate line or, for the top plate, from its metal 3 strap level
  with its lowest top-plate line, so that no metal 4 leaves the MiM.
- ``csa_bias`` would stand 364 um tall in one column (as drawn at commit b715ed0),
  so ``COLUMNS`` splits it into
  three of about equal height. A net used in more than one column meets on its own
  metal 2 track 2 um above the columns, 1 um from the next track, and its port runs
  up from the spine of the first column that holds it.
- The parts that hold IN or ``vref_f`` come first, at the foot, and those nets'
  ports leave at the bottom edge on the spines nearest the parts, so that their
  wiring stays in the lowest rows, which the top cell can ring
  (``vantil.blocks.SENSITIVE``). Every other port ends at the top edge.

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 10 22

   * - Block
     - Parts, from the foot (devices)
     - Size (um)
     - Area (um2)
     - Ports
   * - ``csa_bias``
     - column 1: MB1, MD1 to MD4, MDV (two rows on ``nb``); MB2 (two rows); MB6 and
       MS2; MS1; RB; MK1 to MK3; MB3 and MB4 (A B B A); MB8; MS3, MQBI, MQCI.
       Column 2: MPD and MF; MPL; MPC; MPG; MQBR, MQCR and MNFR; MQB, MQC and MNF;
       MNFI; MFC and MGC; MNR; RR. Column 3: MNC; RC; MPV, MV and MG (two rows on
       ``pvr``); CNB, CPB, CPC, CPG and CNC; MW3 to MW5
     - 142.44 x 145.94
     - 20787.0
     - nb, pbl, pcg, ng, vtp, pcas, pbias, ncg, vrefc, hold, VDDA, VSSA
   * - ``csa_vref``
     - CV (11 units in one row); MPR1 and MPR2; CVM; MNG; CNG; MW6 and MW7; CNR
       (2 x 2); MPRR; MPI; RV; MVC
     - 145.65 x 137.93
     - 20088.8
     - vref_f, vref, pbl, vtp, pcas, vrefc, VDDA, VSSA
   * - ``csa_reset``
     - MROA1; MRPB1; MROA2; MRPB2; MRA and MRB (in their n-well on ``rt``); MRT;
       MRNA, MRNB and MROB; MRPA; MNS; RS; MK6
     - 37.86 x 132.49
     - 5015.2
     - IN, vref, pbl, nb, OUT, VDDA, VSSA
   * - ``csa_power_on``
     - MW1 and MW2; MIN; MIP; MPT1 and MPT2; CT (4 x 4)
     - 61.15 x 74.79
     - 4573.0
     - IN, hold, vref_f, vref, pbl, VDDA, VSSA

As ``vantil.blocks`` draws them at the commit of this page, the sensitive parts are
CV with MPR1 and MPR2 in ``csa_vref``, the top devices of the output stacks, MROA1
and MRPB1, in ``csa_reset``, and MW1 with MW2 in ``csa_power_on``. The stacks' lower
devices have their own parts, because the top devices are 1.2/12 um and the lower
ones 2/20 um (``doc/csa.rst``, section Gain against charge and creep).
``test_sensitive_nets_stay_in_the_parts_at_the_foot`` holds every shape of IN and
``vref_f`` below the top of those parts and their ports on the bottom edge.

**Quiet rows.** The rows of MROA1, MRPB1 and MPR1 draw IN or ``vref_f`` as a quiet
net (``vantil.blocks.QUIET``; ``quiet``, ``shield`` and ``inner`` of
``vantil.devices.rows``):

- The quiet net's metal 1 bus spans only its own contacts, and it lies above the
  other source and drain buses.
- A VSSA line fills the 2 um between the quiet bus and every other bus, and between
  it and the tap strap where that strap is not VSSA. VSSA becomes a port of the
  part, so the block runs it to its spine.
- The quiet net takes an inner diffusion where the fingers allow one, so that end
  dummies sit on the other net; a pattern that can only put it on an end is refused
  with a message that names the rule. The three devices are one finger each, so
  they are drawn with the quiet net on the left end, nearest the spines
  (``QUIET_AT_END``). MPR1 is one finger of the least width. MROA1 and MRPB1 could
  be split into two fingers of 0.6 um with IN between them, but on the schematic
  that moved the reset's creep at tt, 27 C from -0.27 % to +0.62 % and
  ``gain_error_0p5fc_pct`` at ff, -40 C from 0.50 % to 0.99 % (``signoff sim
  signoff/csa.toml sweep`` of 2026-12-24, 00:24 to 00:33 UTC). Splitting MRPB1
  alone gave +0.66 %, MROA1 alone -0.29 %. With MRPB1 in two fingers 0.6 um wide
  the creep stayed between +0.42 and +0.61 % for L of 6 to 20 um, and two fingers
  of 0.8/16, 0.84/17, 1/20 and 1.2/20 um gave +0.54, +0.57, +0.73 and +0.80 %
  (scratch runs at tt, 27 C, 2026-12-24, 00:39 to 00:49 UTC). The table keeps
  1.2/12 um, the size that the figures of ``signoff/csa.toml`` rest on.

The power-on switches MW1 and MW2 share one row that holds both inputs (IN, MW1,
``vref_f``, MW2, ``vref``). That row is drawn as before, because its weighted
coupling is 0.003 fF on IN and 0.045 fF on ``vref_f`` (section `IN's neighbours`_).

**Grouping.** The blocks follow the table's sections, with these changes:

- MV is drawn in ``csa_bias``, in one interdigitated row with MPV (its mirror's
  diode) and MG, because VREF's mismatch comes mostly from that mirror (the
  baseline's sigma in ``signoff/pending``). ``vrefc`` then crosses to ``csa_vref``,
  where MVC sits.
- MDV shares the row of MD1 to MD4 and MB1 on ``nb``, since all six mirror the bias
  current from ``nb``.
- The switches MW3 and MW4 that bypass the ``pbias`` and ``pcas`` filters are drawn in
  ``csa_bias`` beside those filters, so only ``hold`` crosses from ``csa_power_on``
  and the filter nodes stay inside the bias block. MNF with its replica MNFR and
  bias MNFI, and MW5, which filter ``ncg``, sit there too, and MNG, CNG, CVM, MW6
  and MW7 of the VREF filter sit in
  ``csa_vref``.
- The clamps go to the block that holds their resistor node: MK1 to MK3 (``rb``,
  ``rr``, ``vtp``) to ``csa_bias``, MK4 and MK5 (``sa``, ``sb``) to ``csa_fold``,
  and MK6 (``osh``) to ``csa_reset``.

**Known limits.** CV's 11 units form one row, because the MiM generator fills a
full grid and 11 is prime; that row sets the width of ``csa_vref``. The matched rows
of these blocks (the ``nb`` mirror, MB3 with MB4, MPV with MV and MG, MRNB with MROB)
have no end dummies, so their outer fingers see a row end that the inner ones do
not. The quiet rows make ``csa_reset`` 5015.2 um2 and ``csa_vref`` 20088.8 um2,
against 4818.6 and 19826.7 um2 before.

IN's neighbours
---------------

A capacitance C from a net that follows VDDA to IN moves OUT by about C / Cf of the
ripple, so IN and ``vref_f`` must see less than 2 fF from such nets in all
(design review R5 and R25). ``tests/test_coupling.py`` reads the project's
extraction of every block that holds an input (``csa_input``, ``csa_reset`` and
``csa_power_on`` for IN; ``csa_input``, ``csa_vref`` and ``csa_power_on`` for
``vref_f``) and sums, over the blocks:

- every wiring capacitor from the input to another net, weighted by that net's
  ripple over VDDA's at 100 kHz;
- the gate overlap of every dummy (a MOS whose gate is on its drain, source or
  body) with its drain or source on the input, weighted by its gate's ripple, at
  the kit's ``cgdo`` (0.245 fF/um for the nfet and 0.0525 fF/um for the pfet at tt).

The ripple of every CSA net is in ``design/ripple.csv``, which
``python -m vantil ripple`` writes from an AC run of the psrr bench at tt, 27 C on
the schematic: the bench's own power-up and one AC point at 100 kHz, with every node
written out. VSSA is 0 and VDDA 1. The table's OUT gives 62.17 dB, the psrr bench's
own figure at tt, 27 C in ``signoff run signoff/csa.toml`` of 2026-12-24, 16:03 UTC,
and the test holds the two within 0.5 dB. A net that the table lacks, or a netlist
or table that cannot be read, fails the test.

``tests/test_coupling.py`` of 2026-12-24, about 16:20 UTC, on the blocks as committed
with this page (``make extraction`` and the ripple table of 2026-12-24, about
14:55 UTC):

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Input
     - Block
     - Weighted (fF)
     - Largest terms (fF, capacitance times ripple)
   * - IN
     - ``csa_input``
     - 0.202
     - ``tail`` 0.098 (14.88 x 0.0066), ``fa`` 0.088 (7.01 x 0.0125)
   * - IN
     - ``csa_reset``
     - 0.584
     - VDDA 0.314, ``rp`` 0.150 (0.151 x 0.990), ``rpb`` 0.090 (0.091 x 0.997)
   * - IN
     - ``csa_power_on``
     - 0.003
     - ``vref`` 0.002
   * - IN
     - all three
     - **0.789**
     - against 2 fF
   * - ``vref_f``
     - ``csa_input``
     - 0.234
     - ``fb`` 0.127 (7.04 x 0.0180), ``tail`` 0.096 (14.55 x 0.0066)
   * - ``vref_f``
     - ``csa_vref``
     - 0.020
     - ``vref`` 0.010, ``nrg`` 0.010
   * - ``vref_f``
     - ``csa_power_on``
     - 0.045
     - ``vref`` 0.044 (0.73 x 0.059)
   * - ``vref_f``
     - all three
     - **0.299**
     - against 2 fF

Before the quiet rows, ``csa_reset`` alone gave IN 3.470 fF (``rpb`` 1.707 and VDDA
1.538), which design review R25 found to take the PSRR under its row. No block now
holds a dummy on either input. The figure of ``csa_reset`` is checked once against an
ngspice AC run of its wiring capacitors, with every other net driven by its ripple
and IN held at AC ground: 0.5838 fF both ways. No figure has been compared with a
hand estimate from the drawn geometry; the nearest, the area and full edge fringe of
IN's contact column and bus over MRPB1's n-well from the tech file's coefficients,
gives 0.32 fF against the 0.18 fF that Magic finds from IN to VDDA in that part
alone, because Magic shields the fringe by the neighbouring gate and VSSA line. The
test is listed in ``signoff/pending`` (``vantil:test:coupling_hand_estimate``).
The ripple-weighted figure covers the blocks; the top cell's wiring between them is
not drawn yet, so ``vantil:test:in_vdda_cap`` stays listed for the top cell.

``test_in_has_no_vdda_follower_beside_it`` and
``test_sensitive_net_has_no_vdda_follower_beside_it`` still look 2 um round the
inputs' metal on metal 1 to 3 for the nets of ``vantil.blocks.FOLLOW_VDDA``, read
from the circuit rather than from a simulation; they find none in any block.

The project's extraction of ``csa_input`` (``make extraction``, 2026-12-24, 00:55
UTC) gives the wiring capacitance from each input to the block's other nets. The two inputs see their own side's nets alike, as the
common-centroid pair should:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - To
     - From IN (fF)
     - From ``vref_f`` (fF)
   * - ``tail``
     - 14.88
     - 14.55
   * - own drain (``fa`` for IN, ``fb`` for ``vref_f``)
     - 7.01
     - 7.04
   * - the other input
     - 6.92
     - 6.92
   * - OUT
     - 0.53
     - 0.03
   * - VSSA
     - 4.47
     - 2.10
   * - other drain
     - 0.50
     - 0.25

About 34 fF of wiring on IN against the detector's 2 pF adds some 2 % to the
capacitance that sets the series noise. IN's extra coupling to VSSA comes from Cf's
bottom plate and its jog past the ring. Magic's own netlist gives 4.53 fF to OUT,
of which 4.00 fF is the MiM's area term that the project's extraction removes.

Leakage on the gigaohm nodes
----------------------------

The filtered VREF ``vref_f`` is held by about 6 Gohm (the VREF paragraph of the CSA
guide), the filter's midpoint ``vm`` and the reset pair's source ``rt`` by nanoamps,
and IN by the reset's output devices. Their drawn diffusions leak. ``make`` runs
``python -m vantil leakage`` on the project's extraction of ``csa_vref``,
``csa_reset`` and ``csa_power_on`` (section `Extraction`_, which keeps each merged
device's diffusion in total), and writes ``build/leakage.txt``:

- Each MOS drain or source on one of the four nets is read with its extracted area
  and perimeter. Its reverse saturation current comes from the kit's own BSIM4
  junction parameters of the device's bin at tt (``jss``, ``jsws``, ``njs``,
  ``xtis``), at 85 C with BSIM4's temperature law, and with the gate edge left out
  of the perimeter as the kit's ``permod = 1`` does. An n+ diffusion draws current
  out of its node and a p+ diffusion in an n-well on VDDA pushes current in; a
  diffusion in a well on its own net counts nothing.
- The VREF shift is the net current into ``vref_f`` times 6 Gohm. It must stay below
  the margin of the ``floor_margin_mv`` rows at 85 C, the least of their figures in
  the last ``signoff run signoff/csa.toml`` less the row's 50 mV.
- The parallel noise on IN counts the sum of the magnitudes, because the shot noise
  of opposite currents adds: ENC^2 = (e^2/8) 2qI tau / q^2 for the CR-RC shaper of
  1 us of the noise budget, at most the 34 e- that the budget gives the reset and
  switches.

Either miss stops ``make``. The run of 2026-12-24, about 16:20 UTC, on the project's
extraction of the blocks as committed with this page and the CSA run of 2026-12-24,
16:03 UTC, read as below, the same figures as the run of 2026-12-23, about 22:10
UTC, on Magic's netlists before the quiet rows. The reset's smaller top devices cut
IN's junctions, and MW7 adds one on ``vm``:

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 12 14 14 20

   * - Block
     - Device
     - Net
     - Area (um2)
     - Perimeter (um)
     - Into node at 85 C (fA)
     - Kind
   * - ``csa_vref``
     - MPR1
     - vref_f
     - 0.1113
     - 1.370
     - -266.7
     - n+, row end
   * - ``csa_power_on``
     - MW1
     - vref_f
     - 0.0588
     - 0.700
     - -100.4
     - n+, shared with MW2
   * - ``csa_power_on``
     - MW2
     - vref_f
     - 0.0588
     - 0.700
     - -100.4
     - n+, shared with MW1
   * - ``csa_vref``
     - MPR1, MPR2
     - vm
     - 0.0588 each
     - 0.700 each
     - -200.7 in all
     - n+, shared
   * - ``csa_vref``
     - MW7
     - vm
     - 0.1113
     - 1.370
     - -266.7
     - n+, row end
   * - ``csa_reset``
     - MRT
     - rt
     - 0.1113
     - 1.370
     - +256.7
     - p+ in the VDDA well
   * - ``csa_reset``
     - MRA, MRB
     - rt
     - 0.5600 each
     - 4.280 each
     - 0
     - p+ in their own well on rt
   * - ``csa_reset``
     - MRPB1
     - IN
     - 0.3180
     - 2.930
     - +468.4
     - p+ in the VDDA well
   * - ``csa_reset``
     - MROA1
     - IN
     - 0.3180
     - 2.930
     - -582.2
     - n+
   * - ``csa_power_on``
     - MW1
     - IN
     - 0.1113
     - 1.370
     - -266.7
     - n+, row end

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Figure
     - Value
     - Limit
     - Result
   * - VREF shift, 467.4 fA out of ``vref_f`` through 6 Gohm
     - 2.80 mV
     - below 38.28 mV (88.28 mV at ss, 85 C, less 50)
     - met
   * - Parallel ENC on IN, 1.317 pA of magnitudes (380.5 fA net, out of IN)
     - 3.90 e-
     - at most 34 e-
     - met

The hand figure is compared with ngspice once, in ``tests/test_leakage.py``: the
deck ``benches/junction_leak.sp`` places MPR1's row-end geometry on an nfet and a
pfet, reverse-biased by 1 V at 85 C with ``gmin=1e-15``, because at the default
1 pS the bias alone would carry 1 pA beside a junction of 0.27 pA. In the pytest run of
2026-12-23, 17:35 UTC at commit 5339a46, ngspice gives 266.677 fA against the hand's
266.676 fA once gmin's 1 fA is taken off (256.742 fA for both on the pfet), and the
test refuses a ratio outside 0.9 to 1.1, tight enough to catch a perimeter that
still counts the gate edge (about 1.3 times high on a 0.42 um finger). Two
junctions are not counted: the n-well of MRA and MRB, which sits on ``rt`` and
leaks to the substrate, because Magic does not extract it as a device, and any
body terminal on these nets. Neither touches ``vref_f`` or IN.

Extraction
----------

Magic writes one device per finger and counts each MiM's area twice, so the blocks
are simulated and signed off on the project's own extraction. ``make extraction``
runs ``signoff extract signoff/csa_blocks.toml -D own_extraction=``, which gives
Magic's flat netlist of every block with the schematic's port order and net names
in ``build/magic``, and then ``python -m vantil extraction build/magic build/pex
--config signoff/csa_blocks.toml``. The configuration's ``extracted`` entry names
``build/pex/{cell}.spice``; emptying it on the command line makes ``signoff
extract`` give Magic's netlist, so that the project reads the same extraction that
signoff compares its own against, and needs no Magic script of its own.

``vantil/extraction.py`` changes three things and keeps the rest:

=============================== ===================================================
Element                         In the project's netlist
=============================== ===================================================
MOS fingers of one model, W, L  one instance with ``m`` and ``mult`` both set to
and four nets                   the count, drain and source put in name order, and
                                the diffusion areas and perimeters kept in total
MiM units of one size and       one instance with ``m`` and ``mf`` set to the count
plates                          (``mf`` scales the kit's MiM mismatch)
a device whose pins are all     dropped
one net
a resistor strip                kept as its own line, because ngspice ignores ``m``
                                on a lone ``res_xhigh_po_1p41`` line
                                (``test_ngspice_ignores_m_on_a_lone_strip``)
capacitance between a MiM's     less the area term, 84.03 aF/um2 (the tech file's
own plates                      metal 4 over metal 3 term) times W times L per unit
every other capacitor and the   as Magic wrote it
tie of an untied substrate
=============================== ===================================================

It refuses, naming the line or device, a line it cannot parse, a model other than
the kit's 1.8 V nfet and pfet, MiM and ``res_xhigh_po`` strips, a ``mult`` or ``mf``
that differs from ``m``, a MiM whose plates carry less capacitance than its area
term, and a netlist without devices. The merge cuts the four signal-path blocks
from 285 device lines to 42 and all eight from 449 to 123.

**The MiM's area term.** The kit's Magic tech file orders the MiM's top-plate plane
after metal 3 and metal 4, so metal 4 over a top plate is extracted against the
bottom plate at 84.03 aF/um2, although in silicon the top plate shields it (design
review R24). The kit's MiM model already holds the plates' capacitance, so the term
is counted twice. On two bare units, extracted by Magic from the parts that the
blocks use (``tests/cases/mim_units.toml``, pytest of 2026-12-24, about 00:26 UTC):

=============== ========= ============= ============== ==========
Unit            Side (um) Magic (fF)    Area term (fF) Left (fF)
=============== ========= ============= ============== ==========
Cf              6.9       4.499         4.001          0.498
CVM             10        9.098         8.403          0.695
=============== ========= ============= ============== ==========

What is left is the plates' edge coupling, below the tech file's metal 4 edge term
over metal 3 (70.52 aF/um round the unit: 1.95 and 2.82 fF), which the test holds
it to.

**Cost.** ``make forecast`` times the benches on the schematic, on the schematic
split into its fingers and dummies (``tests/fingers.py``, which writes each finger
as Magic does), and on that split netlist merged by this module; ``doc/runtime.rst``
gives the figures.

**Sign-off.** signoff checks that the project's netlist matches the schematic and
holds at least half of Magic's wiring capacitance. Seven blocks pass. In
``csa_power_on`` the 16 units of CT carry 134.4 fF of Magic's 237.0 fF as area
term, so the project's netlist keeps 102.5 fF and the check fails. This is a fault
of the check for a block whose wiring lies mostly over MiMs, listed as a ``tool:``
row in ``signoff/pending`` (``csa_blocks:pex:csa_power_on``). In its place
``test_power_on_holds_magic_capacitance_less_the_area_terms`` holds Magic's total
less the project's to the 16 area terms by hand, within 1e-4, and LVS of the block
passes in the same run. ``signoff run signoff/csa_blocks.toml`` therefore ends
``SIGNOFF OPEN``.

Feedback capacitance
--------------------

The ``cf`` bench (``benches/csa_cf.sp``) drives IN of the extracted ``csa_input``
with 1 V of AC at 100 kHz, holds every other port at a DC level near the operating
point, and reads the capacitance from IN to OUT from the current into OUT's source:
Cf's MiM with the block's own wiring between the two nets. The charge gain is about
983.2 fF mV/fC over that capacitance (the schematic's 9.890 mV/fC at tt, 27 C in
``signoff run signoff/csa.toml`` of 2026-12-22, 16:21 UTC, with its MiM of 99.41 fF),
which gives three rows. The figures are from ``signoff run
signoff/csa_blocks.toml`` of 2026-12-24, 00:55 UTC, on the project's extraction:

.. list-table::
   :header-rows: 1
   :widths: 18 34 26 22

   * - Row
     - Limit (fF)
     - Corners
     - Figure (fF)
   * - ``cf_gain_ff``
     - 85.50 to 115.67, from the gain row's 8.5 to 11.5 mV/fC
     - tt, ss, ff
     - 99.94 at each
   * - ``cf_passives_ff``
     - the same, a stretch row
     - ss with low R and C; ff with high R and C
     - 86.63 and 114.38: met
   * - ``cf_ff``
     - 98.81 to 101.15, a stretch row: the passives crossing's window of 9.72 to 9.95 mV/fC
     - tt
     - 99.94: met

On the schematic the same bench gives 99.405 fF at tt (``signoff sim
signoff/csa_blocks.toml cf --corner tt --samples 0 --schematic`` of 2026-12-23), the
MiM alone, which agrees with the CSA guide's one-point run of the MiM (99.41 fF).
The block adds 0.53 fF between IN and OUT. On Magic's own netlist it added 4.53 fF
(103.94 fF, run of 2026-12-23, 08:02 UTC), which missed ``cf_ff`` and, at ff with
high R and C (118.38 fF), ``cf_passives_ff``. Of those 4.53 fF, 4.00 fF was the MiM's
area term of section `Extraction`_, which silicon does not have; sizing Cf down to
it would have put the silicon's gain at ss with low R and C near 11.8 mV/fC, over
the gain row's 11.5 (design review R24). Cf stays 6.9 um. The rest is the plates'
edges and the top plate's tab, and ``test_feedback_capacitance_matches_a_hand_figure``
compares the bench's 99.94 fF with a hand figure of 99.76 fF: the kit's MiM at
6.875 um in silicon (2.00 fF/um2 and 0.19 fF/um at typical) and the tab's 0.056 um2
over the bottom plate's rim. It allows 1.5 fF, so the area term kept (+4.0 fF) or
taken twice (-4.0 fF) fails.

Sign-off runs
-------------

``signoff run signoff/csa_blocks.toml`` of 2026-12-24, 00:55 UTC, on the eight
blocks and on the project's extraction, and again at 14:53 UTC with ``csa_bias``
redrawn with MNF's replica, ended ``SIGNOFF OPEN``: every check passed but the
extraction check of ``csa_power_on``, which is the ``tool:`` row of section
`Extraction`_.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 16 16 26

   * - Block
     - DRC
     - LVS
     - Area (um2)
     - Wiring (fF)
     - Bench
   * - ``csa_input``
     - clean
     - match
     - 1300.1
     - 183.2
     - ``cf``, rows above
   * - ``csa_tail``
     - clean
     - match
     - 1388.6
     - 323.8
     - none
   * - ``csa_fold``
     - clean
     - match
     - 4812.1
     - 732.0
     - none
   * - ``csa_load``
     - clean
     - match
     - 1808.6
     - 229.7
     - none
   * - ``csa_bias``
     - clean
     - match
     - 20787.0
     - 1073.2
     - none
   * - ``csa_vref``
     - clean
     - match
     - 20088.8
     - 184.2
     - none
   * - ``csa_reset``
     - clean
     - match
     - 5015.2
     - 218.1
     - none
   * - ``csa_power_on``
     - clean
     - match
     - 4573.0
     - 102.5 (open)
     - none

DRC is clean in both the kit's KLayout deck and Magic's full rules; LVS matches
pins, devices and sizes within 1 % after parallel fingers are merged and shorted
dummies dropped. Wiring is the ``CELL.wiring_fF`` figure of the project's
extraction, which signoff does not give for ``csa_power_on``; its 102.5 fF is the
sum of the project's netlist, against 237.0 fF in Magic's. The MiMs' area terms
account for the fall from Magic's own figures in ``csa_input``, ``csa_bias`` and
``csa_vref`` (187.2 and 328.0 fF in the run of 2026-12-23, 21:21 UTC, and 1115.3 fF
for ``csa_bias`` as redrawn with MNF's replica, ``make extraction`` of 2026-12-24,
14:52 UTC). The
first run of the blocks found one Magic and KLayout m3.2 error in ``csa_fold``: the
metal 3 pads of two via stacks of VSSA 540 nm apart left a 50 nm notch. A spine now
fills the gap between pads nearer than the spacing rule.
The first run of the four blocks of part two was clean in DRC, but LVS found the
VSSA terminals of RB, RR and RC open inside their rings; a resistor part now ties a
terminal on its body net to the ring's side.

The schematic with the dummies
------------------------------

With the dummies in the table, ``signoff run signoff/csa.toml`` of 2026-12-23,
07:50 UTC (10.2 min on 8 cores) met every binding row on the schematic at the nine
points and kept the same open rows. At three of the points, against the signoff run
of 2026-12-23, 03:41 UTC with the same benches and without the dummies (the second
figure of each pair in ``doc/runtime.rst``, section What was cut):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, before / after
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - gain, mV/fC
     - 9.890 / 9.889
     - 9.903 / 9.902
     - 9.889 / 9.889
   * - cce
     - 0.9921 / 0.9921
     - 0.9926 / 0.9927
     - 0.9910 / 0.9910
   * - enc at 2 pF, e-
     - 140.3 / 140.3
     - 143.1 / 143.2
     - 132.7 / 132.8
   * - nonlinearity, %
     - 0.3056 / 0.3058
     - 0.2859 / 0.2898
     - 0.2875 / 0.2878
   * - psrr, dB
     - 55.48 / 55.87
     - 54.29 / 54.20
     - 44.79 / 45.28
   * - phase margin, deg
     - 68.65 / 68.13
     - 67.99 / 67.39
     - 68.07 / 67.65
   * - startup, ms
     - 0.4944 / 0.4904
     - 0.8175 / 0.8273
     - 0.3582 / 0.3707
   * - VREF at release, mV
     - 1.775 / 1.861
     - 0.5825 / 0.2916
     - 5.137 / 1.915
   * - output margin, mV
     - 402.2 / 403.5
     - 213.7 / 213.8
     - 620.9 / 621.0
   * - floor margin, mV
     - 91.89 / 92.00
     - 99.59 / 99.53
     - 76.70 / 76.64
   * - supply current, uA
     - 124.7 / 124.7
     - 154.6 / 154.5
     - 90.38 / 90.37
   * - aggressor pickup, fC
     - 0.1053 / 0.0969
     - 0.0615 / 0.0558
     - 0.1399 / 0.1278

The dummies' junctions on ``fa``, ``fb``, ``pa``, ``pg``, ``tm`` and ``tail`` take
about half a degree of phase margin (66.9 to 69.0 degrees at the nine points). The
release figure moved most, as ``doc/runtime.rst`` says it can, because it rests on
the step at the release. Over the 30 samples, against the same run, the least floor
margin rose from 33.4 to 39.8 mV (sample 21, the one sample under 50 mV) and the least output margin
fell from 334.1 to 311.5 mV; the baseline's sigma is 33.9 mV against 32.7.

What is not drawn yet
---------------------

Every device of the table is now drawn in a block. The top cell, with the blocks,
the guard rings and region markers of the sensitive region, the supply straps and
the rows on its extracted netlist, stays listed as ``vantil:layout:csa`` in
``signoff/pending``.
