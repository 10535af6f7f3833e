CSA input-device sizing
=======================

The CSA's input pair is sized for the least equivalent noise charge (ENC) behind an
ideal CR-RC shaper of 1 us peaking time, with the 2 pF detector and Cf = 100 fF.
Every noise term is computed from the kit's own ``.noise`` spectra of each device at
its operating point. No textbook white-noise factor and no pure 1/f slope is assumed,
because the kit's NMOS departs from both.

Every figure on this page comes from ``python -m vantil size`` (``make size``), run on
2026-12-21 from the committed device tables, and is stored in
``design/csa_sizing.json``. ``tests/test_sizing.py`` holds that file equal to a fresh
run.

Device tables
-------------

``make tables`` (``python -m vantil tables``) sweeps one 10 um wide ``pfet_01v8`` and
``nfet_01v8`` of each length, with 0.6 V across it and the body on the source, and
writes four files to ``design/tables/``. Each ngspice run has its own folder and one
thread, and the runs are spread over up to four cores. It took 12 s on 2026-12-21.

=========================== ================================================================
File                        Contents
=========================== ================================================================
``pfet_01v8_dc.csv``        VSG, gm, gm/ID, gds and Cgg at 0.005 to 20 uA/um, L = 0.15,
                            0.25, 0.35, 0.5, 1 and 2 um, at tt, ss and ff and at -40, 27
                            and 85 C
``pfet_01v8_noise.csv``     the same operating points at tt, 27 and 85 C, with the
                            input-referred noise density from 1 Hz to 100 MHz
``nfet_01v8_dc.csv``        as for the PMOS, at L = 0.5, 1, 2 and 4 um
``nfet_01v8_noise.csv``     as for the PMOS
=========================== ================================================================

A density that the gate sweep to 1.8 V cannot reach has no row. The long PMOS stop
short of 20 uA/um (10 uA/um at L = 1 um and 5 uA/um at L = 2 um).

Values of a device of width W are taken at its current density I/W and scaled by W:
gm and Cgg grow with W, and the noise density falls as 1/W. Between table rows the
values are interpolated in log density. A density outside the rows is an error, never
an extrapolation.

The reader refuses a table without the generator's first line, a value that is not a
number and a value that is not finite (nan or inf), and it names the file and line.
``tests/test_tables.py`` compares the tables with a direct ngspice operating point of
400/0.5 um at 50 uA, 280/0.25 um at 55 uA and 360/0.15 um at 55 uA, and with the
single-device figures of the VANTIL architecture document (section CSA, "Operating
point and headroom").

ENC integration
---------------

``vantil/sizing/enc.py`` integrates

.. code-block:: text

   ENC^2 = (e/q)^2 * integral of [ e_n^2(f) C_T^2 + i_n^2(f) / (2 pi f)^2 ] |H(f)|^2 df

with H = j x/(1 + j x)^2, x = 2 pi f tau, over a log grid from x = 1e-6 to 1e6. The
factor e makes the shaper's step peak one. For a white series density this gives
e^2/8 e_w^2 C_T^2/tau, for a white parallel density e^2/8 i_n^2 tau and for A_f/f
e^2/2 A_f C_T^2. The tests hold the integral to these closed forms within 0.01 %, and
to the exact result for A/f^0.84 within 0.1 %, which differs from the 1/f closed form
by more than 5 %.

A white density low-passed by a single pole at f_c gives exactly the white ENC times
a/(1 + a), with a = 2 pi f_c tau. The tests check this form against a numerical
integral before the VREF term relies on it.

Noise terms
-----------

=========================== ====================================================================
Term                        Model
=========================== ====================================================================
Input pair, white and 1/f   twice one device's input-referred spectrum. The white part is the
                            density at 100 MHz, and the 1/f part is the rest.
Degenerated sinks           two NMOS sinks, each carrying its pair half and its folded branch,
                            at 1 uA/um and L = 2 um with 0.25 V across a res_xhigh_po at 27 C.
                            Each gives (i_d^2 + gm^2 4kT Rs)/(1 + gm Rs)^2 at the fold node,
                            referred to the input through gm1.
Load mirror                 two PMOS of the cascoded mirror at the folded branch current
                            (8 uA at 27 C), 0.5 uA/um and L = 2 um, referred through gm1.
VREF and its filter         4kT (R_VREF + R_f) in series with M2's gate, low-passed by
                            R_f = 150 Mohm and 8 pF (133 Hz)
Reset and switch leakage    shot noise 2qI of 100 pA in all, at the input
=========================== ====================================================================

The sinks, the load and the degeneration resistors are drawn once, so their widths
and the resistor's value are set by the 27 C currents. At 85 C their current density
rises with the bias current (1.39 uA/um in the sinks, 0.70 uA/um in the load), and
the resistor follows its temperature coefficient (3968 ohm at 27 C, 3400 ohm at
85 C). Note that a sink's noise therefore falls slightly from 27 to 85 C, because the
degeneration gm Rs grows.

The total input capacitance is C_T = Cdet + Cf + 0.1 pF of wiring + Cgg of M1. The
cascodes are left out, because the sinks' high output resistance degenerates their
noise.

``tests/test_sizing.py`` checks each term against a hand value at 250/0.5 um and
50 uA, 27 C, where the pair (0.2 uA/um), the sinks (1 uA/um) and the load
(0.5 uA/um) sit exactly on table rows. The hand values split each table spectrum into
A/f^alpha, fitted at 10 Hz and 1 kHz, and a white rest at 10 MHz, and use the closed
forms above. Every term must agree within 5 %, and the checks must reject the code's
term scaled by 2 or by the square root of 2.

Search and constraints
----------------------

The search tries every table length, the drain current of each input device from 10
to 80 uA in 5 uA steps, and W from 40 to 800 um in 40 um steps. Each width is one
that ``diff_pair`` can draw with 10 um fingers. The pair is drawn in two rows, ABBA
over BAAB, so a device of width W has W/20 um fingers in each row, and that count
must be even and at least 2. The finger width must be on the 5 nm grid and at least
0.42 um (rule difftap.2). A width that breaks any of these stops the search with an
error that names the reason.

A candidate is refused when either of these fails:

* The supply current at 85 C with low resistance stays within the specification's
  250 uA. The constant-gm bias scales every current by T/R, and res_xhigh_po falls by
  2.47e-3/K, so a current at 85 C is 1.393 times its 27 C value. The currents scale
  as 1/R, and the kit's low resistor corner has 0.85 times the nominal sheet
  resistance of res_xhigh_po (1700 against 2000 ohm per square), so that corner adds
  a factor of 1/0.85 = 1.176. The factor is read from the kit's corner files. The
  currents of the rest of the CSA are fixed at 27 C: 2 x 8 uA of folded branches,
  20 uA of bias and 4 uA for VREF, the level shift and the reset. The budget
  therefore allows at most 56.3 uA in each input device.
* The tail keeps at least 0.25 V, VDDA - VREF - VSG, at all nine points of tt, ss and
  ff at -40, 27 and 85 C. VREF is 0.50 V at 27 C and proportional to absolute
  temperature (0.39 V at -40 C, 0.60 V at 85 C), and VSG is taken at the current
  that the bias gives at that temperature. A point that is not a finite voltage fails.

Every candidate within the budget must lie inside the tables. At -40 C the bias
current falls to 0.667 times its 27 C value, so the least density of the search is
10 uA x 0.667 / 800 um = 0.0083 uA/um, which the 0.005 uA/um rows cover. A candidate
that the tables cannot serve stops the search with an error that names it.

Of the 1200 candidates within the budget, 969 keep the headroom, and the one of least
ENC at 27 C is taken.

Result
------

The input pair is two PMOS of W/L = 280/0.25 um, each at 55 uA at 27 C. gm1 is
0.87 mS at 27 C and 1.06 mS at 85 C, and C_T is 2.50 pF.

=========================== ============ ============
Term                        27 C (e-)    85 C (e-)
=========================== ============ ============
Input pair, white           71.7         75.0
Input pair, 1/f             49.4         51.3
Degenerated sinks           61.8         60.8
Load mirror                 29.9         28.5
VREF and its filter         19.7         21.5
Reset and switch leakage    34.0         34.0
Total                       117.6        119.9
=========================== ============ ============

The total at 85 C is 119.9 e-, within the 200 e- that this budget allows itself and
the 250 e- of the specification. The total is the ENC of the summed spectra, which
equals the quadrature sum of the terms.

``input_pair`` in ``design/csa_sizing.json`` gives the device in the terms that
``diff_pair`` takes. You draw it as ``diff_pair(name, "pfet", fingers=14, w=10000,
l=250)``, with ``w`` and ``l`` in nm.

======================== ======== ==============================================
Field                    Value    Meaning
======================== ======== ==============================================
``w_um``                 280      total width of each device, in um
``l_um``                 0.25     gate length, in um
``id_ua``                55       drain current of each device at 27 C, in uA
``finger_w_um``          10       width of one finger, in um
``rows``                 2        rows of the pair
``fingers_per_row``      14       fingers of each device in each row
``fingers_per_device``   28       fingers of each device in both rows
``fingers_per_pair``     56       fingers of both devices, dummies not counted
``w_per_pair_um``        560      total width of both devices, in um
======================== ======== ==============================================

Tail headroom in volts:

======== ======== ======== ========
Process  -40 C    27 C     85 C
======== ======== ======== ========
tt       0.446    0.465    0.473
ss       0.425    0.443    0.450
ff       0.468    0.488    0.498
======== ======== ======== ========

Supply current from VDDA in uA:

================================ ======== ======== ==================
Branch                           27 C     85 C     85 C, low R
================================ ======== ======== ==================
Input pair tail                  110.0    153.2    180.2
Folded branches (2 x 8 at 27 C)  16.0     22.3     26.2
Bias cell                        20.0     27.9     32.8
VREF, level shift and reset      4.0      5.6      6.6
Total                            150.0    208.9    245.8
================================ ======== ======== ==================

The search chose a shorter and narrower device than the plan's 400/0.5 um, because
Cgg of M1 is small against the 2 pF detector at this length. The common-centroid pair
``diffpair_large`` of the primitive library (400 um at L = 0.5 um) remains larger than
this size.

Change from the earlier pick
----------------------------

The earlier run of ``python -m vantil size``, with tables that stopped at
L = 0.35 um and 0.01 uA/um, picked 280/0.35 um at 55 uA per device, with an ENC of
120.1 e- at 27 C and 124.8 e- at 85 C. The pick moved to L = 0.25 um once the tables
held that length, and the width and the current did not change. At the same width
and current, Cgg of M1 falls from 0.41 to 0.30 pF, so C_T falls from 2.61 to 2.50 pF
and the pair's white term from 76.1 to 71.7 e-, while its 1/f term rises only from
49.0 to 49.4 e-. At L = 0.15 um the 1/f term grows further and outweighs the smaller
Cgg. The best candidate of each length at 27 C (``best_by_length`` in
``design/csa_sizing.json``):

========== ========== ========== =============== =============== ============
L (um)     W (um)     ID (uA)    Pair white (e-) Pair 1/f (e-)   Total (e-)
========== ========== ========== =============== =============== ============
0.15       360        55         73.8            52.2            120.8
0.25       280        55         71.7            49.4            117.6
0.35       280        55         76.1            49.0            120.1
0.5        240        55         82.5            49.3            125.8
1          480        55         116.1           68.5            179.5
2          440        20         120.5           243.8           401.7
========== ========== ========== =============== =============== ============

The 85 C figures also changed because the sinks and the load now keep their 27 C
widths and resistor, and the current table changed because the low-resistance factor
is now the kit's 1/0.85 instead of 1.15. Neither change moves the pick.

Input width quartered
---------------------

With W = 70 um and the same current, gm1 falls to 0.80 mS while C_T falls to 2.29 pF,
so ENC only rises to 135.8 e- at 27 C and 141.7 e- at 85 C (``width_quartered`` in
``design/csa_sizing.json``). The ENC row's 250 e- cannot catch this fault. The fault
entry will be kept and listed as a miss, and the test that holds the schematic's sizes
equal to ``design/csa_sizing.json`` will see the change as a separate check.

Limits of this budget
---------------------

Noise is computed at 27 and 85 C, on the tt models only, because the tables hold
spectra at tt. The sinks' and the load's densities and the VREF filter are plan
values, not searched. The parasitic wiring capacitance (0.1 pF) and the leakage
(100 pA) are estimates until the CSA layout is extracted.
