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
``nfet_01v8`` of each length at |VDS| = 0.6 V, with the body on the source, and writes
four files to ``design/tables/``. Each ngspice run has its own folder and one thread,
and the runs are spread over up to four cores. It took about one minute on 2026-12-21.

=========================== ================================================================
File                        Contents
=========================== ================================================================
``pfet_01v8_dc.csv``        VSG, gm, gds and Cgg at 0.01 to 20 uA/um, L = 0.35, 0.5, 1, 2 um,
                            at tt, ss and ff and at -40, 27 and 85 C
``pfet_01v8_noise.csv``     the same operating points at tt, 27 and 85 C, with the
                            input-referred noise density from 1 Hz to 100 MHz
``nfet_01v8_dc.csv``        as for the PMOS, at L = 0.5, 1, 2, 4 um
``nfet_01v8_noise.csv``     as for the PMOS
=========================== ================================================================

Values of a device of width W are taken at its current density I/W and scaled by W:
gm and Cgg grow with W, and the noise density falls as 1/W. Between table rows the
values are interpolated in log density.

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

Noise terms
-----------

=========================== ====================================================================
Term                        Model
=========================== ====================================================================
Input pair, white and 1/f   twice one device's input-referred spectrum. The white part is the
                            density at 100 MHz, and the 1/f part is the rest.
Degenerated sinks           two NMOS sinks, each carrying its pair half and its folded branch,
                            at 1 uA/um and L = 2 um with 0.25 V across a res_xhigh_po. Each
                            gives (i_d^2 + gm^2 4kT Rs)/(1 + gm Rs)^2 at the fold node, referred
                            to the input through gm1.
Load mirror                 two PMOS of the cascoded mirror at the folded branch current
                            (8 uA), 0.5 uA/um and L = 2 um, referred through gm1.
VREF and its filter         4kT (R_VREF + R_f) in series with M2's gate, low-passed by
                            R_f = 150 Mohm and 8 pF (133 Hz)
Reset and switch leakage    shot noise 2qI of 100 pA in all, at the input
=========================== ====================================================================

The total input capacitance is C_T = Cdet + Cf + 0.1 pF of wiring + Cgg of M1. The
cascodes are left out, because the sinks' high output resistance degenerates their
noise.

Search and constraints
----------------------

The search tries W from 40 to 800 um in 20 um steps, every table length and the drain
current of each input device from 10 to 80 uA in 5 uA steps. A candidate is refused
when either of these fails:

* The supply current at 85 C with low resistance stays within the specification's
  250 uA. The constant-gm bias scales every current by T/R, and res_xhigh_po falls by
  2.47e-3/K, so a current at 85 C is 1.393 times its 27 C value. The low-resistance
  corner adds 15 %. The currents of the rest of the CSA are fixed at 27 C: 2 x 8 uA of
  folded branches, 20 uA of bias and 4 uA for VREF, the level shift and the reset.
* The tail keeps at least 0.25 V, VDDA - VREF - VSG, at all nine points of tt, ss and
  ff at -40, 27 and 85 C. VREF is 0.50 V at 27 C and proportional to absolute
  temperature (0.39 V at -40 C, 0.60 V at 85 C), and VSG is taken at the current
  that the bias gives at that temperature.

Of the candidates left, the one of least ENC at 27 C is taken.

Result
------

The input pair is two PMOS of W/L = 280/0.35 um (28 fingers of 10 um each), each
at 55 uA at 27 C. gm1 is 0.91 mS at 27 C and 1.09 mS at 85 C, and C_T is 2.61 pF.

=========================== ============ ============
Term                        27 C (e-)    85 C (e-)
=========================== ============ ============
Input pair, white           76.1         79.3
Input pair, 1/f             49.0         51.0
Degenerated sinks           61.4         64.2
Load mirror                 29.7         30.0
VREF and its filter         20.6         22.4
Reset and switch leakage    34.0         34.0
Total                       120.1        124.8
=========================== ============ ============

The total at 85 C is 124.8 e-, within the 200 e- that this budget allows itself and
the 250 e- of the specification. The total is the ENC of the summed spectra, which
equals the quadrature sum of the terms.

Tail headroom in volts:

======== ======== ======== ========
Process  -40 C    27 C     85 C
======== ======== ======== ========
tt       0.375    0.384    0.385
ss       0.355    0.364    0.364
ff       0.395    0.405    0.407
======== ======== ======== ========

Supply current from VDDA in uA:

================================ ======== ======== ==================
Branch                           27 C     85 C     85 C, low R
================================ ======== ======== ==================
Input pair tail                  110.0    153.2    176.2
Folded branches (2 x 8 at 27 C)  16.0     22.3     25.6
Bias cell                        20.0     27.9     32.0
VREF, level shift and reset      4.0      5.6      6.4
Total                            150.0    208.9    240.3
================================ ======== ======== ==================

The search chose a shorter and narrower device than the plan's 400/0.5 um, because
Cgg of M1 is small against the 2 pF detector at this length. The common-centroid pair
``diffpair_large`` of the primitive library (400 um at L = 0.5 um) remains larger than
this size.

Input width quartered
---------------------

With W = 70 um and the same current, gm1 falls to 0.80 mS while C_T falls to 2.32 pF,
so ENC only rises to 137.7 e- at 27 C and 145.8 e- at 85 C (``width_quartered`` in
``design/csa_sizing.json``). The ENC row's 250 e- cannot catch this fault. The fault
entry will be kept and listed as a miss, and the test that holds the schematic's sizes
equal to ``design/csa_sizing.json`` will see the change as a separate check.

Limits of this budget
---------------------

Noise is computed at 27 and 85 C, on the tt models only, because the tables hold
spectra at tt. The sinks' and the load's densities and the VREF filter are plan
values, not searched. The parasitic wiring capacitance (0.1 pF) and the leakage
(100 pA) are estimates until the CSA layout is extracted.
