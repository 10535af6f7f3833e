CSA testbenches
===============

The CSA is signed off by seven testbenches. Each is an xschem schematic in
``benches/`` that places the symbol ``xschem/csa.sym`` as ``xdut``, with ideal
sources and elements from xschem's ``devices`` library, and holds its ngspice
commands in a ``code_shown`` block. ``make`` netlists every ``benches/csa_*.sch`` into
``build/benches/`` and the CSA's own schematic ``xschem/csa.sch`` into
``build/spice/csa.spice``, and ``signoff run signoff/csa.toml`` runs the decks at every
corner and temperature of ``signoff/csa.limits.toml``.

A deck holds no model library, temperature or supply value. signoff supplies them,
sets ``{vdd}``, and replaces the deck's copy of ``csa`` with the netlisted schematic (and
later with the extracted layout).

Symbol
------

========= =========== ==============================================
Pin       Direction   Use
========= =========== ==============================================
``IN``    in          detector input, charge-sensitive node
``OUT``   out         amplifier output
``VDDA``  inout       analog supply, 1.8 V
``VSSA``  inout       analog ground
========= =========== ==============================================

The symbol's pin order is the order of the ``.subckt`` line. To open a schematic, use
the project's rc, which adds ``xschem/`` and ``benches/`` to the kit's library path::

    mkdir -p ~/.xschem
    xschem --rcfile xschem/xschemrc benches/csa_inject.sch

Common conditions
-----------------

==================== ==========================================================
Element              Value
==================== ==========================================================
``Vvdda``            ``{vdd}`` on VDDA; VSSA is the bench ground
``Cdet``             2 pF from IN to ground, without leakage
``Ctest``, ``Vtest`` 50 fF from IN to a falling step at 0.5 us with 1 ns edges,
                     so Q = -50 fF x ``vstep``
``Cload``            0.5 pF from OUT to ground
shaper               CR-RC, tau = 1 us, unity gain, buffered by three VCVS, with
                     ``noisy=0`` on both resistors
``Ireset``           op bench only: 0 A DC and 1 A AC out of IN, for the reset's
                     conductance
==================== ==========================================================

The benches probe seven inner nets of the CSA: ``tail`` (the input pair's common
source), ``fa`` (the fold node on IN's side), ``rt`` (the reset pair's tail),
``vref_f`` (the filtered VREF at the reference device's gate), ``hold`` (the
power-on hold, high while the switches are closed), ``ncg`` (the NMOS cascodes'
gate) and ``ncr`` (the diode that sets it). A schematic of the CSA must keep these
names.

Figures
-------

============ ============================ ================================================
Bench        Figure                       Definition
============ ============================ ================================================
op           ``idd_ua``                   quiescent current from ``Vvdda``
op           ``baseline_mv``              OUT at the operating point
op           ``tail_headroom_mv``         VDDA minus ``xdut.tail``
op           ``fold_mv``                  the fold node ``xdut.fa``
op           ``vref_mv``                  the filtered VREF ``xdut.vref_f``
op           ``reset_headroom_mv``        VDDA minus the reset pair's tail ``xdut.rt``
op           ``out50_mv``                 highest OUT after 50 fC
op           ``open_loop_db``             open-loop gain at the baseline, from the ramp
op           ``ceiling_mv``               lowest OUT above the baseline at which the
                                          open-loop gain is below half of its value at
                                          the baseline
op           ``floor_mv``                 highest OUT below the baseline at which the
                                          gain is below half of that value
op           ``output_margin_mv``         ``ceiling_mv`` minus ``out50_mv``
op           ``floor_margin_mv``          ``baseline_mv`` minus ``floor_mv``
op           ``reset_gm_ns``              the reset's small-signal conductance: the real
                                          part of the admittance that an AC current out
                                          of IN sees at OUT, at 1 Hz
op           ``reset_tau_us``             Cf over ``reset_gm_ns``, with Cf = 50 fC over
                                          ``out50_mv`` minus ``baseline_mv``
op           ``reset_source_pa``          largest current that the reset drives into IN
                                          on the open-loop copy's ramp, where the copy
                                          keeps a tenth of its gain at the baseline
op           ``reset_sink_pa``            largest current that it draws out of IN there
op           ``leak_max_pa``              the largest DC leakage out of IN at which
                                          ``output_margin_mv`` holds: the reset's
                                          current on that ramp where OUT is the
                                          ceiling less 50 mV less the 50 fC step,
                                          less its current at the baseline, and at
                                          most ``reset_source_pa``
inject       ``cce``                      1 - ``cin_ff`` x dVin / Q at 10 fC, with dVin the
                                          mean of IN from 2 to 3 us (not printed above 1)
inject       ``cin_ff``                   capacitance on IN other than Cf in fF, the
                                          imaginary part of a + b over omega at 100 kHz
inject       ``peak``                     OUT 1 us after 50 fC, in V
inject       ``rise_ns``                  10 to 90 % rise of OUT at 50 fC, from the
                                          baseline to ``peak``
inject       ``rise_settled_ns``          ``rise_ns`` after a 1 s power-up
inject       ``ncg_offset_settled_mv``    \|``xdut.ncg`` minus ``xdut.ncr``\| after that
                                          power-up
inject       ``phase_margin_deg``         180 + phase(T) where \|T\| falls through 1
inject       ``a0_db``                    open-loop gain at 10 Hz
sweep        ``gain_mv_fc``               least-squares slope of the OUT step, read 1 us
                                          after the charge, against \|Q\|, 0.5 to 50 fC
                                          in 11 log steps
sweep        ``nonlinearity_pct``         largest deviation from that line over the
                                          50 fC step
sweep        ``shaped_nonlinearity_pct``  the same on the shaper's peaks
sweep        ``step_0p5fc_mv_fc``         the OUT step 1 us after 0.5 fC, over the charge
                                          (also ``step_5fc_mv_fc``, ``step_50fc_mv_fc``)
sweep        ``gain_error_0p5fc_pct``     \|``step_0p5fc_mv_fc`` over ``step_50fc_mv_fc``
                                          minus 1\| in % (also ``gain_error_5fc_pct``)
sweep        ``creep_signed_pct``         OUT 10 us after 1 fC minus OUT 200 ns after it,
                                          over OUT 200 ns after it minus the baseline,
                                          in %
sweep        ``creep_pct``                the magnitude of ``creep_signed_pct``
noise        ``onoise_uv``                shaper output noise, 10 Hz to 100 MHz, with the
                                          poly body noise
noise        ``shaper_peak_uv_per_e``     shaper peak for 1 fC over 6241.5
noise        ``enc_e``                    ``onoise_uv`` over ``shaper_peak_uv_per_e``
noise        ``enc_1pf_e``                the same with ``Cdet`` at 1 pF
noise        ``enc_3pf_e``                the same with ``Cdet`` at 3 pF
noise        ``enc_slope_e_pf``           ``enc_3pf_e`` minus ``enc_1pf_e``, over 2 pF
noise        ``enc_pair_slope_e_pf``      the same slope of the input pair's own share
                                          (M1 and M2 by name, printed only where the
                                          netlist has them)
noise        ``enc_heads_only_e``         ``enc_e`` without the poly body noise, as
                                          ngspice's .noise gives it (also
                                          ``enc_1pf_heads_only_e``, ``enc_3pf_heads_only_e``)
psrr         ``psrr_db``                  20 log10 of 1 V on VDDA over OUT at 100 kHz
psrr         ``vref_filter_leak_pct``     ``xdut.vref_f`` over ``xdut.vref`` at 100 kHz,
                                          in %, with 1 uA AC driven into ``xdut.vref``
                                          alone
psrr         ``psrr_settled_db``          ``psrr_db`` after a 1 s power-up
startup      ``release_us``               first fall of ``xdut.hold`` through VDD/2
                                          after the 10 us ramp, from the ramp's end
startup      ``vref_error_mv``            ``xdut.vref_f`` at release against its
                                          operating point
startup      ``settle_ms``                last time OUT is more than 10 mV from its
                                          operating point, from the ramp's end
aggressor    ``shaper_peak_mv_per_fc``    shaper peak for 1 fC with the logic quiet
aggressor    ``pickup_fc``                largest distance of the shaper output from its
                                          value before the logic starts, while it
                                          toggles, over ``shaper_peak_mv_per_fc``
aggressor    ``bounce_mv``                largest \|VSSA\| against the board ground
aggressor    ``peak_ma``                  largest \|current\| in the return
aggressor    ``slew_ma_ns``               largest \|slope\| of that current
aggressor    ``period_pc``                the return's charge over one clock period, less
                                          the quiescent current
============ ============================ ================================================

Bench notes
-----------

The reset holds IN with a few picoamps, so the DC problem of the CSA has more than
one solution, and Newton iterations from zero can also settle on false states of the
kit's ``res_xhigh_po`` model. Every bench therefore reaches its operating point
through a 2 ms power-up transient from zero (``optran``). ngspice runs this
power-up again before every analysis, so it is most of the time of every bench
but the aggressor (``doc/runtime.rst``). The inject, noise, startup and aggressor
benches take steps of at most 200 ns, and the op, sweep and psrr benches steps of
at most 1 us.

Coarser steps leave the slow nodes of the reset elsewhere at -40 C. With steps of
1 us, in the signoff run of 2026-12-23, 02:52 UTC, the inject bench found the capacitance on IN 4.7 % lower at 10 kHz than at
100 kHz at the three -40 C points and printed no ``cce``, and the noise bench gave
2.4 million electrons at 1 pF at tt, -40 C. In ``signoff sim`` runs of the two
benches at the three -40 C points on 2026-12-23, steps of 500 ns still failed the
first at ss and ff, -40 C, and steps of 200 ns passed both. The op, sweep and psrr
figures moved by less than 2 % between steps of 100 ns and 1 us at the nine points
and in the 30 samples, apart from the supply current (below) and ``leak_max_pa``
at ff, 85 C (4.4 %), in the runs that ``doc/runtime.rst`` names. In scratch runs of
2026-12-23 at steps of 200 ns, a power-up of 1.5 ms gave 56.6 dB of PSRR at ss, 85 C against 54.3 dB at 2 ms and 54.3 to 54.4 dB at 3
and 5 ms, so 2 ms is kept. ``reset`` drops
this setting, so a bench that resets sets it again. signoff notes that the operating
points converged through the transient fallback, which is this setting.

The gigaohm nodes of the bias and VREF filters settle on junction leakage, which
can take far longer than 2 ms. The inject and psrr benches therefore run once more
after a power-up of 1 s at steps of at most 200 us, and print ``rise_settled_ns``,
``psrr_settled_db`` and how far the cascode gate ``ncg`` then sits from its diode
``ncr``. ngspice's default gmin of 1e-12 S, which it places across every junction,
counts as leakage in these runs. The step is chosen by trial, because ngspice's
power-up transient did not finish every run at other steps. In scratch copies of
both decks, run on the schematic on 2026-12-24 from 15:20 to 16:00 UTC, steps of
200 us finished at the nine points at 1.8 V and 1.62 V, and gave the same rise as
steps of 1 ms and 50 us at ss, -40 C (42.19 ns). Steps of 1 ms failed to converge
at ss, -40 C and ss, 27 C with VDDA at 1.62 V, and the inject deck with steps of
100 us had not finished its power-up at ss, -40 C after 10 minutes.

The op bench finds the output ceiling and floor on a second copy, ``xol``, with its
own supply, so that ``idd_ua`` counts ``xdut`` alone. A servo ``Bol_in`` sets the copy's
IN to its own filtered VREF plus (OUT - ``ol_set``) / 20, so that OUT follows
``ol_set`` within about 1 % while the gain holds. The bench runs one transient from
the operating point and reads the operating-point figures at its first time point.
The switch ``Shold`` opens at 100 ns and leaves the baseline on ``Chold``, and
``Bol_set`` makes ``ol_set`` from it: the baseline until 0.2 ms, 0.35 V below it at
0.3 ms and then a ramp to 1.78 V at 1.4 ms. The gain is taken along the
ramp as the change of OUT over 20 time points against the change of the copy's
differential input, IN minus its own filtered VREF, because that node takes up
charge from the tail during the ramp and would otherwise make the gain look
infinite where IN turns. Points where that differential input did not move at all
over the 20 time points are left out; one Monte Carlo sample of ``make mc`` divided
by zero there before. A copy with its IN on a fixed source instead has no
reliable operating point at full gain. When the ramp does not pass within 10 mV of
the baseline, or the gain never falls to half, the bench prints a note and no
figure.

``idd_ua`` is the mean of the supply current from 150 to 450 ns, before the 50 fC
step. The operating point that the power-up transient leaves still carries the
capacitors' currents of its last step: read there, in scratch runs of 2026-12-23
of the op deck at ff, -40 C, the supply current was 95.6, 82.7 and 88.8 uA with power-up steps of 100 ns, 200 ns and 1 us, while a
20 us transient after each settled at 90.44 uA in every case. The figures of
earlier runs therefore carry up to about 6 % of error, and this reading is 3 to
6 % higher or lower than them at the nine points.

The op bench also measures the reset. ``Ireset``, a current source of 0 A DC and
1 A AC from IN to ground, adds nothing to the other figures. An AC run at 1 Hz on
the operating point gives the admittance 1 / v(OUT) that it sees, whose real part
is the reset's conductance ``reset_gm_ns``; the imaginary part is the feedback
capacitance less the reset's lag. On the open-loop copy's ramp, the current that
the reset drives into IN is the servo's charge over 20 time points less the charge
that Cf takes as OUT - IN ramps, with Cf from the 50 fC step; the servo's current
alone ripples by some picoamps. The reset lags the ramp by some tens of
microseconds, so on the steep part of its curve this reads less current than the
same OUT holds at DC, and on its flat ends about the same: at tt, 27 C it read
-19 pA at the baseline, where the reset carries nothing at DC. ``reset_source_pa``
and ``reset_sink_pa`` are therefore lower bounds. ``leak_max_pa`` takes the reading
at the baseline off the reading at its OUT, which matched the DC runs within 1 pA at
-20 and +20 pA, and is held to at most ``reset_source_pa``, since on the flat end
the offset fades. The AC run comes last and reaches its operating point through
its own power-up, with ``Shold`` open. A Monte Carlo sample leaves it out, since
``Vmc`` reads the kit's mismatch switch and no row holds ``reset_gm_ns`` or
``reset_tau_us`` there.
A DC operating
point cannot be swept instead: ngspice's ``dc`` on a leakage source at IN starts
from an operating point of its own, which landed on another solution with OUT at
1.44 V, and every point then ran its own 2 ms transient.

Scratch runs of the deck on 2026-12-22 at tt, 27 C compared these figures once with the
closed-loop copy at DC, with a constant current out of IN and an operating point
through the 2 ms transient each:

=========================== ======================= ==================================
Figure                      op bench                Closed loop at DC
=========================== ======================= ==================================
``reset_gm_ns``             0.965                   0.95 (OUT 614.7 and 656.8 mV at
                                                    -20 and +20 pA)
``reset_source_pa``         82.6                    80 pA held (OUT 791.8 mV), 90 pA
                                                    drove OUT to 1.80 V
``reset_sink_pa``           111.2                   120 pA held (OUT 488.4 mV)
``leak_max_pa``             82.6                    80 pA held with OUT 791.8 mV, below
                                                    the 987 mV that the margin allows
=========================== ======================= ==================================

The same comparison of ``leak_max_pa`` at two more points, in scratch runs of the
same day:

=========================== ======================= ==================================
Point                       op bench                Closed loop at DC
=========================== ======================= ==================================
tt, 85 C                    67.1                    60 pA held with OUT 881.7 mV, below
                                                    the 936 mV that the margin allows
ff, 85 C, 1.62 V            14.6                    10 and 20 pA moved OUT by 13.2 and
                                                    27.4 mV against the 22.7 mV allowed:
                                                    about 16.6 pA
=========================== ======================= ==================================

Of the 26 such operating points, five (+40, +85 and -60 pA at tt, 27 C, +20 pA
at tt, 85 C, and +30 pA at ff, 85 C, 1.62 V) settled on another solution of the DC
problem, with OUT at 463.6 to 557.3 mV and IN 110 to 362 mV below VREF,
and are left out of the table. Whether the CSA can reach that state from power-up
with a leaky detector was not run. It did not stay in it after an overload: in a
scratch transient of the closed-loop copy on 2026-12-22 at tt, 27 C, 1 nA out of IN for 300 us
drove OUT to 1.80 V and IN 59 mV below VREF, and 1 nA into IN drove OUT to 148 mV
and IN 72 mV above. 3.6 ms after the current ended, OUT was within 1.6 mV of its
baseline in the first case, and 2.6 ms after it within 0.2 mV in the second, with IN
back at VREF.

The inject bench finds the loop gain on a third copy, ``xlg``, whose IN is driven by
1 V AC in series with a servo that holds its OUT at the closed-loop baseline. AC is
run with 0.5 pF and then 1 pF on OUT. With i the current into IN and v_i, v_o the
input and output of each run, the bench solves i = a v_i + b v_o from the two runs,
forms A = v_o1 / v_i1 and T = b A / a, and reads the phase margin where \|T\| last
falls through 1. The servo is part of the measured a and b, so it does not bias T.

Because Cf joins IN and OUT, its admittance cancels in a + b, and (a + b) / j omega is
the rest of the capacitance on IN: the detector, the test capacitor and the CSA's own
input. The bench prints it as ``cin_ff`` at 100 kHz. In scratch runs of the deck at
tt, 27 C and -40 C, the two loads hardly changed the copy's output below a few kHz, so
the two runs were nearly alike and the solution poorly conditioned there. At 100 kHz
the real part of a + b, mostly the reset, was more than four orders below omega C.
The bench prints no ``cce`` when the value at 10 kHz or at 1 MHz is
more than 1 % away from the one at 100 kHz.

The CCE is read from IN after the loop has settled, as the mean from 2 to 3 us, and
counts ``cin_ff`` against the 10 fC. At OUT's peak IN is still ringing, and at -40 C
it had swung past its rest there, which gave a CCE above 1. The bench prints a note
and no ``cce`` when the means of IN over the two halves of the window differ by more
than 0.5 % of the 10 fC, counted through ``cin_ff``, when those of OUT differ by more
than 1 % of its step, or when the CCE comes out above 1. IN's drift is judged as
charge rather than against IN's own step, because a CCE near 1 leaves only
microvolts on IN, and a drift of a fraction of a microvolt would then withhold the
figure. The ``cce`` row then fails for want of a figure.

In ``signoff sim signoff/csa.toml inject`` at the nine points before the repair of
the reset (``doc/csa.rst``, section Gain against charge and creep), ``cin_ff`` lay
between 2254 and 2262 fF, of which about 205 fF is the CSA's own, and moved by at
most 0.1 % from 10 kHz to 1 MHz. The halves of IN differed by less than 2 % of its
step and those of OUT by at most 0.3 %, while OUT crept up by about 0.3 % per
microsecond. After the repair, in ``signoff run signoff/csa.toml --only spec`` of
2026-12-23, 21:21 UTC, ``cin_ff`` lay between 2256 and 2262 fF, and the halves of
IN differed by at most 0.016 % of the 10 fC.

The kit's ``res_xhigh_po`` writes its body as a voltage-dependent resistor, which
ngspice's .noise leaves out, so only the two head resistors of each strip make
noise. The noise bench is therefore a command bench, ``python3 -m vantil
noise_bench``. It copies the netlist that signoff supplies and places a generator of
4kT/R across the body of every ``res_xhigh_po`` instance: a resistor of the body's
zero-bias value, shorted by a 0 V source whose current a unity CCCS copies across
the body. The value is the kit's own body expression with the instance's W, L and
``m``, without the mismatch draw, and the resistor carries the body's model card, so
its tc1 and tc2 as well. It then runs the netlisted deck with ngspice on one thread
in the run's folder and prints the figures. It fails when a netlist, the deck or the
kit model is missing or cannot be read, when ngspice reports an error, or when a
figure is missing. The deck computes every analysis at 2, 1 and 3 pF with ``alter``
on ``Cdet``, and ``print all`` on the integrated noise gives each source's share, from
which the script takes the bodies' share for ``enc_heads_only_e``. The script
also prints the ENC of each body at 2 pF. ngspice's log is ``ngspice.log`` in the
run's folder, and the figures are in ``command.log``.

Note that ngspice drops the tc1 and tc2 of the kit's body resistor, so the body that
sets the bias does not follow temperature, while the generator does. In a scratch run
of one instance at tt, R3 measured 3329.1, 3329.6 and 3328.3 Ohm at -40, 27 and
85 C.

The startup bench ramps VDDA from 0 V to ``{vdd}`` in 10 us and runs 20 ms from that
state at steps of 1 us or less, without ``uic``. Steps of 5 us across the release kick
the filtered VREF by millivolts. Its targets come from an operating point at full
VDDA, taken with the ramp's first value set to ``{vdd}``. It sets ``gmin=1e-15``,
because at the default 1 pS the simulator's junction shunts pull the gigaohm filter
node a few millivolts off VREF. It prints ``settle_ms`` only when OUT ends the run
inside the 10 mV band, otherwise a note, and the start-up row then fails for want of
a figure.

The aggressor bench
-------------------

The aggressor bench puts on-die logic beside the CSA. Its elements differ from the
common conditions above:

==================== ==========================================================
Element              Value
==================== ==========================================================
``xinv[15:0]``       16 ``sky130_fd_sc_hd__inv_4``, all driven by ``Vclk``, on VDDD
                     and VSSD; signoff supplies the kit's cell, extracted by Magic
``Cy[15:0]``         20 fF from each inverter's output to VSSD
``Vclk``             0 to ``{vdd}`` at 10 MHz, 100 ps edges, from the board ground
``Vvddd``            ``{vdd}`` on VDDD from the board ground
``Rret``, ``Lret``   1 ohm in series with 1 nH from the die ground to the board
                     ground, with ``Vret`` (0 V) to read the current
die ground           VSSA and VSSD are one net, ``vssa``
``Cload``            0.5 pF from OUT to the die ground, as the next stage's input
                     on the die
``Cdet``, ``Ctest``  to the board ground, as are ``Vvdda``, ``Vtest`` and the shaper
==================== ==========================================================

The bench first injects 1 fC at 1 us with the logic quiet and runs to 3.5 us, for
the shaper's peak per fC, which comes about 1 us after the charge. It then starts
again from the operating point with no charge, starts the logic at 20 ns and runs
to 2.52 us, keeping only the shaper output, the die ground and the return current.
The return rings near 6 GHz with the capacitance of the die ground. The steps of
this run are set by the truncation error at a relative tolerance of 1e-5, with at
most 100 ps. They ran from below a femtosecond at the clock edges to the 100 ps
bound, 66 700 time points at tt, 27 C against 252 000 at fixed steps of 10 ps
(scratch run of 2026-12-23).

Fixed steps did not converge: at tt, 27 C steps of 5, 10 and 20 ps gave 0.128,
0.108 and 0.265 fC, and at five of the nine points the pickup from steps of 10 ps
still grew at the end of the window, up to 0.587 fC at tt, -40 C. With the
truncation error in control the pickup at tt, 27 C was 0.1053 fC with the largest
step at 50, 100 or 500 ps, and it moved by 1.8 % at tt, -40 C and by 1.0 % at ff,
-40 C from a tolerance of 1e-5 to 1e-6 (scratch runs of 2026-12-23). In the
signoff run of 2026-12-23, 03:41 UTC the largest disturbance came 0.95 to 1.0 us
after the logic started at every point, well inside the window.

The return's charge over one period is checked against the inverters' loads,
16 x 20 fF x VDD, and the bounce against R i + L di/dt from ``peak_ma`` and
``slew_ma_ns``, by ``tests/test_csa_aggressor.py`` at tt, 27 C. A bench whose logic
does not toggle carries almost no charge and fails the first.

Gain against charge, creep and the VREF filter
----------------------------------------------

The sweep bench reads every OUT step 1 us after its charge, so that a slow drift of
OUT after the step cannot move the gain, nonlinearity and gain-error figures with
the window's length. The charges of 0.5, 5 and 50 fC are the first, sixth and last
of its 11 log steps. A twelfth run injects 1 fC and follows OUT for 10 us after it.
The bench prints the signed creep and its magnitude, which the row ``creep_pct``
judges, and writes OUT of that run to ``creep_out.txt`` in the run's folder.

Two figures are compared with a second reading at tt, 27 C by
``tests/test_csa_acceptance.py``, each within 25 %, which catches a factor of 2:

- ``step_50fc_mv_fc`` against ``gain_mv_fc``, the slope over all 11 charges.
- ``creep_signed_pct`` against the creep read from ``creep_out.txt`` by time
  averages: the baseline over the first 400 ns, OUT from 150 to 250 ns after the
  charge, and OUT from 9.9 to 10 us after it.

The psrr bench holds a current source ``Iprobe`` into ``xdut.vref``, off in the PSRR
run. A second AC run at 100 kHz turns VDDA's AC off and drives 1 uA into VREF, and
``vref_filter_leak_pct`` is the share of VREF's swing that reaches ``vref_f``. VREF's
node is the resistor string's, about 150 kOhm at 100 kHz at tt, 27 C in a scratch AC
run, so the current
stands for any noise that the string and its mirror put on VREF.

Running one bench
-----------------

``make netlists`` netlists the CSA and its testbenches without building the layouts.
``signoff sim signoff/csa.toml inject --corner tt`` then prints every figure of one
bench at the three temperatures, and leaves each run's deck and log in
``build/signoff/``. xschem exits with 0 when a symbol cannot be found, so the build
also fails when a netlist holds xschem's ``IS MISSING`` mark.
