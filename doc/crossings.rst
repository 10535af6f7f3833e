CSA crossing runs
=================

Every CI run holds the CSA's rows at nine points: tt, ss and ff with nominal
resistors and capacitors and VDDA at 1.8 V, each at -40, 27 and 85 C. The plan's
crossings go beyond them: VDDA at 1.62 V, and the kit's low and high resistor and
capacitor corners against the transistor corners. This page holds one run of each
crossing, outside CI, on the CSA's schematic.

You run them with::

    make crossings

which calls ``signoff sim signoff/csa_crossings.toml`` once for each case below and
leaves the figures in ``build/crossings/CASE.txt``. ``signoff/csa_crossings.toml``
includes ``signoff/csa.toml`` and adds three corners: ``ff_low_supply`` (ff, 85 C,
1.62 V), ``ss_low_rc`` (ss, low resistance and capacitance) and ``ff_high_rc`` (ff,
high resistance and capacitance). CI does not run it.

Every figure on this page comes from the commands of ``make crossings``, run on
2026-12-22 with ``-j 2`` on the schematic of this commit, except where a figure is
said to be from an earlier schematic.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Point
     - Benches
     - Result
   * - slow and cold
     - ss, -40 C, 1.8 V
     - op, startup
     - works
   * - slow and cold, low supply
     - ss, -40 C, 1.62 V
     - op, psrr, startup
     - works after a mend; kept as the row ``startup_low_supply_ms``
   * - fast and hot, low supply
     - ff, 85 C, 1.62 V
     - op, inject, sweep, noise, psrr, startup
     - works after a mend; kept as the rows ``psrr_low_supply_db`` and
       ``output_margin_low_supply_mv``
   * - passives against transistors
     - ss with low R and C, ff with high R and C, each at -40, 27 and 85 C
     - sweep
     - gain row missed at one point by 0.16 %, listed
   * - supply current, low R
     - ss, 85 C, low R and C
     - op
     - works
   * - slow and hot, low R and C, low supply
     - ss, 85 C, low R and C, 1.62 V
     - op (one row)
     - output margin missed, listed

Slow and cold at 1.8 V is one of the nine points of every CI run, so CI holds
all seven benches there; it is run here once more for the table. The slow and cold
case at 1.62 V and the last case are not in the plan's list of crossings.
``--corner`` replaces the corner of every row, so the own rows at 1.62 V are held at
1.62 V at each case's corner too. That is how a first run of this page found the CSA
without bias at ss, -40 C, 1.62 V, which ``make crossings`` now runs on purpose, and
how the last case, the op bench's output margin at ss, 85 C, 1.62 V with low R and
C, is run.

Figures
-------

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - ss, -40 C, 1.8 V
     - ss, -40 C, 1.62 V
     - ff, 85 C, 1.62 V
   * - Supply current (uA)
     - 89.6
     - 94.7
     - 147.2
   * - Baseline (mV)
     - 482.6
     - 474.6
     - 745.0
   * - Tail headroom (mV)
     - 490.6
     - 320.8
     - 431.2
   * - Output ceiling (mV)
     - 1584.6
     - 1407.0
     - 1330.9
   * - Output margin (mV)
     - 601.2
     - 431.9
     - 87.6
   * - PSRR (dB)
     - (CI)
     - 40.3
     - 34.2
   * - Start-up (ms)
     - 0.243
     - 0.206
     - 0.597
   * - VREF error at release (mV)
     - 0.71
     - 0.26
     - 0.67
   * - Gain (mV/fC)
     - (CI)
     - (not run)
     - 9.970
   * - Nonlinearity (%)
     - (CI)
     - (not run)
     - 0.056
   * - ENC (e- rms)
     - (CI)
     - (not run)
     - 145.1
   * - CCE
     - (CI)
     - (not run)
     - 0.9905
   * - Phase margin (deg)
     - (CI)
     - (not run)
     - 71.7
   * - Rise, 50 fC (ns)
     - (CI)
     - (not run)
     - 41.8

"(CI)" marks a figure that the CI run holds at that point; "(not run)" a bench that
the case did not run.

What broke, and the mends
-------------------------

**Fast and hot at low supply.** On the earlier schematic (the one of
``signoff run signoff/csa.toml`` of 2026-12-21), ``signoff sim`` at ff, 85 C, 1.62 V
gave a PSRR of 11.0 dB against 30 dB, an output margin of 6.3 mV against 50 mV and
an ENC of 207 e-. Node voltages from a scratch run at that point showed why:

- the NMOS cascode MN6 on the load's diode side had 0.10 V across it, because the
  load's diode ``pg`` sits one PMOS gate-source voltage (1.05 V) below VDDA, so the
  fold node ``fb`` followed VDDA;
- the bias cell's cascode MB6 had 0.02 V across it, so the bias followed VDDA;
- the output ceiling, just below the PMOS cascode's source ``pa``, fell with VDDA
  to 1.28 V, while 50 fC takes OUT to 1.27 V.

The mends, each checked in scratch runs at the nine points and at this point:

- the PMOS load mirror MP3, MP4 went from 4 to 12 fingers of 8/2 um, which brings
  it near weak inversion and lifts ``pg``;
- MB6 takes its gate from ``ng`` (about 0.9 V) instead of ``ncg`` (about 1.2 V);
- the line ``pcg`` comes from a 0.42/3 um diode instead of 0.42/4 um, which lifts
  ``pa`` and the output ceiling, and ``pcas`` from a 0.42/1.5 um diode instead of
  0.42/2 um, which moves the tail's headroom from MT1 to its cascode MT2.

The own rows ``psrr_low_supply_db`` and ``output_margin_low_supply_mv`` of
``signoff/csa.toml`` now hold this point in every CI run.

**Slow and cold at low supply.** On the schematic with the mends above, the CSA
drew 6.5 uA at ss, -40 C, 1.62 V and its output sat at 68 mV: the bias cell had not
started. The start-up device MS1 fed the diode MB1 from the PMOS diode node ``nc``,
which there sits 1.11 V below VDDA, at 0.51 V, below what MB1 needs to conduct.
MS1 now feeds MB1 from VDDA. In operation MS2 holds MS1's gate at about 20 mV, so
MS1 is off. The own row ``startup_low_supply_ms`` now holds this point in every CI
run.

**False states of the resistor model.** One of the scratch runs of the mends found
an operating point at ss, 85 C with the bias resistor's node at 9e7 V, a state of
the kit's ``res_xhigh_po`` model in which its resistance is negative. The CSA now
has an off PMOS junction on each resistor node that had none (``doc/csa.rst``,
Design), and the same scratch run then found the normal state.

Passives against transistors
----------------------------

The MiM feedback capacitor follows the capacitor corner, so the charge gain moves by
the MiM's spread (design review R9). The sweep bench gave:

=================== ========= ========= =========
Gain (mV/fC)        -40 C     27 C      85 C
=================== ========= ========= =========
ss, low R and C     11.492    11.499    11.518
ff, high R and C    8.828     8.722     8.716
=================== ========= ========= =========

The gain row (8.5 to 11.5 mV/fC) is missed at ss, 85 C with low R and C, by
0.018 mV/fC, and met at the other five points. Nonlinearity stays at or below
0.103 %. Over these six points the gain spans 8.716 to 11.518 mV/fC, a ratio of
1.321 against the row's 11.5/8.5 = 1.353, so a Cf between 0.2 % and 2.5 % larger
would hold both ends. This run did not try it: the layout
sizes Cf again together with its extracted IN-to-OUT parasitic (design review R9),
and that is where the trim belongs. The project's extraction of ``csa_input`` now
adds 0.53 fF to the MiM's 99.41 fF (``doc/csa_layout.rst``, section Feedback
capacitance), 0.5 %, inside that range; the crossing has not been run again on it,
so the miss stays listed as ``vantil:crossing:gain_passives``.

Supply current with low resistance
----------------------------------

At ss, 85 C with low resistance and capacitance, the bias currents rise with 1/R,
and the op bench gave a supply current of 184.3 uA against 250 uA, a tail headroom
of 504 mV and an output margin of 124.6 mV: the block works.

The same run also held the own row ``output_margin_low_supply_mv`` at that corner
with VDDA at 1.62 V, because ``--corner`` replaces a row's corner. There the output
margin was -48.1 mV: with the gain at its highest (low C) and the baseline at its
highest (85 C), 50 fC takes OUT to 1334 mV, above the ceiling of 1286 mV, so the
largest charges clip. This point, slow and hot with low passives and a low supply,
is beyond the plan's list of crossings. It is not mended: the baseline at 85 C sits
only about 70 mV above the output floor, so it cannot move down without a lower
fold node at high temperature, which is a change to the cascode bias ``ncg`` and
the VREF's temperature slope. It is listed as
``vantil:crossing:output_margin_low_rc_low_supply``.
