CSA testbenches
===============

The CSA is signed off by six testbenches. Each is an xschem schematic in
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
==================== ==========================================================

The benches probe three inner nets of the CSA: ``xdut.tail`` (the input pair's common
source), ``xdut.vref_f`` (the filtered VREF at the reference device's gate) and
``xdut.hold`` (the power-on hold, high while the switches are closed). A schematic of
the CSA must keep these names.

Figures
-------

============ ============================ ================================================
Bench        Figure                       Definition
============ ============================ ================================================
op           ``idd_ua``                   quiescent current from ``Vvdda``
op           ``baseline_mv``              OUT at the operating point
op           ``tail_headroom_mv``         VDDA minus ``xdut.tail``
op           ``out50_mv``                 highest OUT after 50 fC
op           ``ceiling_mv``               highest OUT at which the open-loop gain is at
                                          least half of its value at the baseline
op           ``output_margin_mv``         ``ceiling_mv`` minus ``out50_mv``
inject       ``cce``                      1 - 2 pF x dVin / Q at 10 fC, with dVin taken
                                          at OUT's peak
inject       ``rise_ns``                  10 to 90 % rise of OUT at 50 fC
inject       ``phase_margin_deg``         180 + phase(T) where \|T\| falls through 1
inject       ``a0_db``                    open-loop gain at 10 Hz
sweep        ``gain_mv_fc``               least-squares slope of the OUT step against
                                          \|Q\|, 0.5 to 50 fC in 11 log steps
sweep        ``nonlinearity_pct``         largest deviation from that line over the
                                          50 fC step
sweep        ``shaped_nonlinearity_pct``  the same on the shaper's peaks
noise        ``onoise_uv``                shaper output noise, 10 Hz to 100 MHz
noise        ``shaper_peak_uv_per_e``     shaper peak for 1 fC over 6241.5
noise        ``enc_e``                    ``onoise_uv`` over ``shaper_peak_uv_per_e``
psrr         ``psrr_db``                  20 log10 of 1 V on VDDA over OUT at 100 kHz
startup      ``release_us``               first fall of ``xdut.hold`` through VDD/2
                                          after the 10 us ramp, from the ramp's end
startup      ``vref_error_mv``            ``xdut.vref_f`` at release against its
                                          operating point
startup      ``settle_ms``                last time OUT is more than 10 mV from its
                                          operating point, from the ramp's end
============ ============================ ================================================

Bench notes
-----------

The op bench measures the output ceiling on a second copy, ``xol``, whose IN is forced
by ``Vol_in`` and which has its own supply, so that ``idd_ua`` counts ``xdut`` alone.
The copy is swept over ``xdut.vref_f`` +/- 10 mV in 10 uV steps, and then again in
2000 steps across the points whose gain exceeds 1 % of the peak. At an open-loop gain
of 40,000 one 10 uV step moves OUT by 0.4 V, so the first sweep alone cannot place
the ceiling. When no point of the second sweep lies within 10 mV of the baseline,
the bench prints a note and no ceiling, and the ``output_margin_mv`` row fails.

The inject bench finds the loop gain on a third copy, ``xlg``. Its IN is driven by
1 V AC through 1 F, so that its DC stays the circuit's own, and AC is run with 0.5 pF
and then 1 pF on OUT. With i the current into IN and v_o the output of each run, the
bench solves b = (i1 - i2) / (v_o1 - v_o2), a = (i1 - b v_o1) / v_in and A = v_o1 / v_in,
and forms T = b A / a. The 1 F capacitor is set to 1e-18 F for the transients,
because it otherwise holds the time step to a fraction of a nanosecond.

The startup bench ramps VDDA from 0 V to ``{vdd}`` in 10 us and runs 20 ms from that
state, without ``uic``. Its targets come from an operating point at full VDDA. It
prints ``settle_ms`` only when OUT ends the run inside the 10 mV band; otherwise it
prints a note, and the start-up row fails for want of a figure.

Running one bench
-----------------

``make netlists`` netlists the CSA and its testbenches without building the layouts.
``signoff sim signoff/csa.toml inject --corner tt`` then prints every figure of one
bench at the three temperatures, and leaves each run's deck and log in
``build/signoff/``. xschem exits with 0 when a symbol cannot be found, so the build
also fails when a netlist holds xschem's ``IS MISSING`` mark.
