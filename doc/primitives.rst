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
diffusion row.

============= ==================================================================
Argument      Meaning
============= ==================================================================
``pattern``   finger order, left to right, as device names (``"DL A B B A DR"``)
``terminals`` for each device name its ``(gate, source, drain)`` nets
``w``, ``l``  finger width and gate length in nm (at least 420 and 150)
``body``      body net; with ``tap=True`` a tap strip on this net is drawn
``tap``       ``False`` leaves the body to an enclosing ring
============= ==================================================================

Neighbouring fingers share their diffusion region. The generator flips each finger so
that every shared region carries one net. When no choice of flips does that, the
pattern would short two nets through the diffusion, and the call is refused with a
``ShortError`` that names the fingers and nets. Place such devices in separate rows.

The row is routed in a fixed way that parents can rely on:

* every source and drain region has a contact column, and its ``locali`` strap runs
  up to a horizontal metal 1 bus of its net above the row;
* every gate has a poly contact below the row on a metal 1 bus of its gate net;
* the tap strip lies above the source and drain buses;
* a net that has more than one bus is joined by a metal 2 column at the right of the
  row.

Magic replaces a contact that is painted over another contact, so poly and
diffusion contacts never sit under an mcon. The mcon sits beside them on the same
``locali``.

The netlist has one kit device line per finger. netgen merges the parallel fingers
before it compares sizes.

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

Signed-off cells
----------------

=================== ====== ====================== ============== =========== ===========
Cell                Device Fingers                W / L (um)     Current     Area (um2)
=================== ====== ====================== ============== =========== ===========
``mirror_small``    nfet   2 + 2, 2 dummies       2 / 1          10 uA       52.9
``mirror_large``    pfet   8 + 8, 2 dummies       5 / 1          100 uA      215.0
``ptap_ring_small`` nfet   1, ring 0.58 um wide   1 / 0.5        none        18.6
``ptap_ring_large`` nfet   4, ring 0.82 um wide   5 / 1          none        81.0
=================== ====== ====================== ============== =========== ===========

The large mirror is a PMOS mirror at the current of the CSA's input-pair tail. Areas
are the ``CELL.area_um2`` figures of ``signoff run signoff/primitives.toml`` (run of
2026-12-21).

The ``mirror`` bench (``benches/mirror.sp``) feeds each mirror its design current,
holds OUT at the voltage of IN with an ideal source and prints the magnitude of
Iout/Iin - 1 in percent. The specification allows 1 % for each size.

================ ================== =============================================
Figure           tt, ss, ff at 27 C Run
================ ================== =============================================
small_error_pct  1.6e-5 % at most   ``signoff run signoff/primitives.toml``, 2026-12-21
large_error_pct  2.6e-6 % at most   ``signoff run signoff/primitives.toml``, 2026-12-21
================ ================== =============================================

These figures are the systematic error of the extracted layouts alone. With OUT held
at IN the two halves see the same bias, and the specification's row simulates no
mismatch. The random error is far larger. ``signoff sim signoff/primitives.toml
mirror --corner tt --samples 300`` (2026-12-21) gave a standard deviation of the
printed magnitude of 2.1 % for the small mirror and 0.56 % for the large one. Use the
large size, or larger, where the mismatch of a current source matters.

The generator's smallest sizes (420 nm fingers, 150 nm gates, a 580 nm ring, NMOS
and PMOS rows) were drawn once outside CI and passed Magic's full DRC and
``signoff run --only drc,lvs`` on 2026-12-21. They are not part of the signed-off
set.
