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

You can draw one block with ``python -m vantil build csa_input``. Then
``signoff run signoff/csa_blocks.toml`` runs DRC (the kit's KLayout deck and Magic's
full rules), LVS with pins and sizes against the cut netlist and extraction on each
block, and the ``cf`` bench on ``csa_input`` (section `Feedback capacitance`_). CI
runs it with the other configurations.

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
       Column 2: MPD and MF; MPL; MPC; MPG; MQBR and MQCR; MQB and MQC; MFC and MGC;
       MNR; RR; MNC; MNF. Column 3: RC; MPV, MV and MG (two rows on ``pvr``); CNB,
       CPB, CPC, CPG and CNC; MW3 to MW5
     - 137.29 x 143.36
     - 19682.6
     - nb, pbl, pcg, ng, vtp, pcas, pbias, ncg, vrefc, hold, VDDA, VSSA
   * - ``csa_vref``
     - CV (11 units in one row); MPR1 and MPR2; CVM; MNG; CNG; MW6 and MW7; CNR
       (2 x 2); MPRR; MPI; RV; MVC
     - 145.65 x 136.13
     - 19826.7
     - vref_f, vref, pbl, vtp, pcas, vrefc, VDDA, VSSA
   * - ``csa_reset``
     - MROA1; MRPB1; MROA2; MRPB2; MRA and MRB (in their n-well on ``rt``); MRT;
       MRNA, MRNB and MROB; MRPA; MNS; RS; MK6
     - 37.86 x 127.29
     - 4818.6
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

**Grouping.** The blocks follow the table's sections, with these changes:

- MV is drawn in ``csa_bias``, in one interdigitated row with MPV (its mirror's
  diode) and MG, because VREF's mismatch comes mostly from that mirror (the
  baseline's sigma in ``signoff/pending``). ``vrefc`` then crosses to ``csa_vref``,
  where MVC sits.
- MDV shares the row of MD1 to MD4 and MB1 on ``nb``, since all six mirror the bias
  current from ``nb``.
- The switches MW3 and MW4 that bypass the ``pbias`` and ``pcas`` filters are drawn in
  ``csa_bias`` beside those filters, so only ``hold`` crosses from ``csa_power_on``
  and the filter nodes stay inside the bias block. MNF and MW5, which filter
  ``ncg``, sit there too, and MNG, CNG, CVM, MW6 and MW7 of the VREF filter sit in
  ``csa_vref``.
- The clamps go to the block that holds their resistor node: MK1 to MK3 (``rb``,
  ``rr``, ``vtp``) to ``csa_bias``, MK4 and MK5 (``sa``, ``sb``) to ``csa_fold``,
  and MK6 (``osh``) to ``csa_reset``.

**Known limits.** CV's 11 units form one row, because the MiM generator fills a
full grid and 11 is prime; that row sets the width of ``csa_vref``. The matched rows
of these blocks (the ``nb`` mirror, MB3 with MB4, MPV with MV and MG, MRNB with MROB)
have no end dummies, so their outer fingers see a row end that the inner ones do
not. In ``csa_reset`` the row generator puts IN's bus of MRPB1 beside ``rpb`` and
the VDDA tap strap (design review R25); the neighbour test of that block is kept as
a listed miss (``test_reset_in_has_no_vdda_follower_beside_it``, marked xfail)
until the rows on IN are redrawn.

IN's neighbours
---------------

A capacitance from a net that follows VDDA to IN moves OUT by about C / Cf, so no bus
or strap of such a net may run beside IN's wiring (design review R14). In
``csa_input`` IN's metal is the pair's gate bus of M1 in each row, the pair's metal 2
column of IN, IN's spine and its jog to Cf, and Cf's bottom plate. Their neighbours
are ``tail`` (the dummies' gate bus and the n-well's tap strap), ``vref_f``, ``fa``,
``fb``, OUT through Cf, and the VSSA ring, none of which follows VDDA. The test
``test_in_has_no_vdda_follower_beside_it`` looks 2 um round IN's metal on metal 1 to
3 for the nets of ``vantil.blocks.FOLLOW_VDDA``; that list is read from the circuit
(the PMOS gate lines and the nodes a PMOS gate-source voltage or drain-source drop
below VDDA), not from a simulation. The same test runs on IN and ``vref_f`` in
``csa_vref`` and ``csa_power_on`` (``test_sensitive_net_has_no_vdda_follower_beside_it``)
and finds none; in ``csa_reset`` it finds ``rpb`` and VDDA beside IN (section
`Bias, reference, reset and power-on blocks`_). The test of extracted capacitance
weighted by each net's ripple in the psrr bench stays listed as
``vantil:test:in_vdda_cap``.

The extraction of ``csa_input`` (``signoff extract signoff/csa_blocks.toml
csa_input``, 2026-12-23) gives the wiring capacitance from each input to the
block's other nets. The two inputs see their own side's nets alike, as the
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
     - 4.53
     - 0.03
   * - VSSA
     - 4.47
     - 2.10
   * - other drain
     - 0.50
     - 0.25

About 38 fF of wiring on IN against the detector's 2 pF adds some 2 % to the
capacitance that sets the series noise. IN's extra coupling to OUT and VSSA comes
from Cf's bottom plate and its jog past the ring.

Leakage on the gigaohm nodes
----------------------------

The filtered VREF ``vref_f`` is held by about 6 Gohm (the VREF paragraph of the CSA
guide), the filter's midpoint ``vm`` and the reset pair's source ``rt`` by nanoamps,
and IN by the reset's output devices. Their drawn diffusions leak. ``make`` runs
``signoff extract`` on ``csa_vref``, ``csa_reset`` and ``csa_power_on`` and then
``python -m vantil leakage`` on the three netlists, which writes
``build/leakage.txt``:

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

Either miss stops ``make``. The run of 2026-12-23, about 22:10 UTC, on the blocks as
committed with this page and the CSA run of 2026-12-23, 21:21 UTC, read as below.
The reset's smaller top devices cut IN's junctions, and MW7 adds one on ``vm``:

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
     - below 34.08 mV (84.08 mV at ss, 85 C, less 50)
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

Feedback capacitance
--------------------

The ``cf`` bench (``benches/csa_cf.sp``) drives IN of the extracted ``csa_input``
with 1 V of AC at 100 kHz, holds every other port at a DC level near the operating
point, and reads the capacitance from IN to OUT from the current into OUT's source:
Cf's MiM with the block's own wiring between the two nets. The charge gain is about
983.2 fF mV/fC over that capacitance (the schematic's 9.890 mV/fC at tt, 27 C in
``signoff run signoff/csa.toml`` of 2026-12-22, 16:21 UTC, with its MiM of 99.41 fF),
which gives three rows. The figures are from ``signoff run
signoff/csa_blocks.toml`` of 2026-12-23, 08:02 UTC:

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
     - 103.94 at each
   * - ``cf_passives_ff``
     - the same, a stretch row
     - ss with low R and C; ff with high R and C
     - 90.64 and 118.38: missed at high R and C
   * - ``cf_ff``
     - 98.81 to 101.15, a stretch row: the passives crossing's window of 9.72 to 9.95 mV/fC
     - tt
     - 103.94: missed

On the schematic the same bench gives 99.405 fF at tt (``signoff sim
signoff/csa_blocks.toml cf --corner tt --samples 0 --schematic`` of 2026-12-23), the
MiM alone,
which agrees with the CSA guide's one-point run of the MiM (99.41 fF). The extracted
block adds 4.5 fF between IN and OUT (4.53 fF in the extracted netlist of
``signoff extract signoff/csa_blocks.toml csa_input`` of 2026-12-23). Its share of
the MiM's plate edges, where the top plate meets the bottom plate's metal 3 margin,
and of the straps and lines was not separated; by its size, about 0.16 fF per um of
the plates' 27.6 um perimeter, the edges are the likely source. With that
coupling the gain at high R and C would fall to about 8.30 mV/fC, below the gain
row's 8.5; at typical passives it is about 9.46 mV/fC. The top cell's part sizes Cf
from its extraction: a total capacitance 2.3 to 5.7 % below today's holds both ends
of the passives crossing. Both stretch rows are listed in ``signoff/pending``.

Sign-off runs
-------------

``signoff run signoff/csa_blocks.toml`` of 2026-12-23, 21:21 UTC, on the eight
blocks as committed with this page, ended ``SIGNOFF PASS``:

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
     - 187.2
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
     - 19682.6
     - 1067.4
     - none
   * - ``csa_vref``
     - clean
     - match
     - 19826.7
     - 328.0
     - none
   * - ``csa_reset``
     - clean
     - match
     - 4818.6
     - 208.0
     - none
   * - ``csa_power_on``
     - clean
     - match
     - 4573.0
     - 237.0
     - none

DRC is clean in both the kit's KLayout deck and Magic's full rules; LVS matches
pins, devices and sizes within 1 % after parallel fingers are merged and shorted
dummies dropped. Wiring is the ``CELL.wiring_fF`` figure of the extraction. The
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
