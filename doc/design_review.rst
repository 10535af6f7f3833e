Design review
=============

The plan of the CSA and its primitives was reviewed before design work by passes
that worked concrete cases through it. This table keeps each finding with its
failing case, its fix and what in this repository covers it. Where the covering
bench or test does not exist yet, the row says so, and ``signoff/pending`` holds a
``vantil:`` row for it. The ENC, headroom and current figures below come from
``python -m vantil size`` (run of 2026-12-21), and the MiM spread from the kit's
corner files through ``vantil/passives.py``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 24 42

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R1 headroom
     - VREF from an NMOS diode is highest where the input pair's VSG is highest. At ss,
       -40 C that leaves 0.15 V on the tail against 0.25 V.
     - VREF proportional to absolute temperature (0.39 V at -40 C), output baseline
       shifted 0.25 V above IN.
     - ``vantil/sizing/csa.py`` refuses any size with less than 0.25 V at the nine
       points (tests ``test_headroom_edges``, ``test_candidate_past_headroom_is_refused``,
       ``test_slow_cold_is_the_tightest_point``). The chosen size keeps 0.425 V at ss,
       -40 C (``doc/sizing.rst``). The CSA's op bench prints ``tail_headroom_mv`` and
       ``output_margin_mv`` at the nine points, held by own rows of
       ``signoff/csa.toml`` (at least 250 mV and 50 mV), and ``doc/csa.rst`` shows the
       whole window.
   * - R2 noise budget
     - gm of 0.86 mS, not 1.2 mS, and the kit's NMOS (white factor near 2.3, flicker
       as f^-0.84) left out. Undegenerated sinks give about 248 e- at 85 C.
     - Degenerated sinks, and a sizing code that integrates each device's own
       ``.noise`` spectrum.
     - ``noise_terms`` in ``vantil/sizing/csa.py`` on the tables of ``make tables``;
       tests ``test_flicker_slope_is_not_assumed`` and
       ``test_hand_enc_of_input_pair_and_reset``. The CSA's noise bench (ENC row at the
       nine points) and ``test_enc_matches_sizing`` in
       ``tests/test_csa_acceptance.py`` (within 25 % of the sizing total at tt, 27 C).
   * - R3 VREF noise
     - The 5 uA diode gives 8.5 nV/rtHz in series with the input, 245 to 260 e- at
       85 C.
     - A series element of many megohms into a MiM, corner at 1 kHz or lower, and the
       term in the budget.
     - The term "VREF and its filter" of the sizing code (19.7 e- at 27 C with
       150 Mohm and 8 pF). The CSA filters VREF through gigaohms of weak-inversion
       NMOS into 2.3 pF, and its noise bench holds the ENC row at the nine points.
   * - R4 reset and start-up
     - The reset gives at most about 67 pA, so charging IN takes 25 to 40 ms against
       10 ms, and 1 nA of shot noise would add 107 e-.
     - A power-on switch from IN to the filtered VREF during start-up, and 2qI of
       100 pA in the budget.
     - The term "reset and switch leakage" (34.0 e-), held to its closed form by
       ``test_white_parallel_closed_form``. The CSA's startup bench holds the start-up
       row at the nine points, and its noise bench the ENC row with the reset and the
       switches in place.
   * - R5 PSRR path
     - VDDA ripple moves the tail current, and through M1's Cgs the input, giving
       29 dB at 10 V of Early voltage and 21 dB at 0.15 V of headroom.
     - A long or cascoded tail, cascoded bias, PMOS gate lines decoupled to VDDA, and
       less than 2 fF from IN to nets that follow VDDA.
     - The CSA's psrr bench holds the PSRR row at the nine points.
       ``tests/test_coupling.py`` holds the ripple-weighted capacitance onto IN and
       ``vref_f`` in the extracted blocks under 2 fF; the top cell's is listed as
       ``vantil:test:in_vdda_cap``.
   * - R6 supply current
     - The constant-gm bias scales with T/R, so 156 uA at 27 C becomes 215 to 271 uA
       at 85 C.
     - Bias in weak inversion, and the budget set at 27 C with its 85 C value shown.
     - The sizing search refuses any current whose total exceeds 250 uA at 85 C with
       low resistance (tests ``test_current_budget_edges``,
       ``test_candidate_past_budget_is_refused``). The chosen size draws 245.8 uA
       there. The CSA's op bench holds the supply-current row at the nine points.
   * - R7 width fault
     - With a quarter of the input width, gm1 falls less than C_T, so ENC stays near
       150 e- against 250 e-.
     - None. The design is not weakened to catch a fault.
     - ``python -m vantil size`` records 135.8 e- at 27 C and 141.7 e- at 85 C for the
       quartered width. The fault ``input_width_quartered`` in ``signoff/csa.toml``
       plants it; in ``signoff run signoff/csa.toml`` of 2026-12-22 the ENC under the
       fault was 138.8 to 157.8 e- at the nine points, so the ENC row does not fail,
       and the miss is listed as ``csa:faults:input_width_quartered``.
   * - R8 lone rings
     - netgen reports a cell without devices as not checked.
     - Each ring cell encloses one device whose body is the ring's net.
     - The lvs items of ``ptap_ring_small``, ``ptap_ring_large``,
       ``nwell_ring_small``, ``nwell_ring_large``, ``dnw_nfet_small`` and
       ``dnw_nfet_large`` in ``signoff run signoff/primitives.toml``.
   * - R9 MiM corners
     - One 100 fF plate spans 86.6 to 114.5 fF over the kit's passive corners, a ratio
       of 1.32 against the gain row's 1.35 (the plan's figure was 1.41).
     - Nominal passives at the binding corners, Cf as one large unit, and the passives
       crossing run and listed.
     - The spread is computed by ``vantil/passives.py`` (``doc/primitives.rst``), and
       the single 6.92 um unit ``edge_mim_single`` is signed off. The CSA's sweep bench
       holds the gain row at the nine points, and ``test_gain_matches_cce_over_cf``
       compares it with CCE/Cf. The passives crossing is run by ``make crossings``
       (``doc/crossings.rst``), and its gain miss is listed as
       ``vantil:crossing:gain_passives``.
   * - R10 assembly
     - Cascode pairs share a gate but not a source, so a mirror or pair with a forced
       common source would short the fold nodes.
     - One row generator with a terminal map per device.
     - ``vantil/devices.py`` and ``tests/test_devices.py``
       (``test_shorting_pattern_fails``, ``test_garbled_terminal_map_fails``);
       ``sinks_large`` holds the CSA's two sinks with separate drains and sources,
       across diffusion breaks. The CSA's own LVS needs its layout:
       ``vantil:layout:csa``.
   * - R11 ring check
     - Magic does not write its comment layer, so a marker there vanishes, and a
       marker drawn with the deep n-well would vanish with it.
     - A marker layer that reaches the GDS, and the isolated devices listed from the
       schematic.
     - ``test_deep_nwell_and_isolated_ptap_reach_gds`` shows the deep n-well and the
       isolated p-tap in the GDS. The ring check, its marker test and its two faults
       are not built yet: ``vantil:check:rings``, ``vantil:fault:guard_ring_deleted``,
       ``vantil:fault:dnw_removed``.

Repairs after the first primitives
----------------------------------

Trying the primitives and the sizing code as a new user would (random sizes in each
generator's accepted range, a second reading of the benches, damaged tables) found
six weaknesses, each repaired before the CSA schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Weakness
     - Repair
     - Covered by
   * - Fingers wider than about 13.2 um failed LU.2, LU.3 or LU.2.1, because a row
       had one tap strip above its buses.
     - A tap strip on both sides of every row, and a latch-up reach check that refuses
       wider fingers with the rule's name.
     - The cells ``wide_pair_n``, ``wide_mirror_p``, ``wide_dnw_row`` and the three
       ``edge_widest_*`` cells in ``signoff run signoff/primitives.toml``; tests
       ``test_row_has_tap_above_and_below``, ``test_widest_finger_passes``,
       ``test_finger_past_widest_fails``, ``test_reach_just_inside_and_past``,
       ``test_farthest_point_takes_nearest_contact``,
       ``test_row_without_tap_fails_reach``.
   * - At L = 0.355 um neighbouring NPC boxes stood 265 nm apart, which Magic does
       not close and npc.2 refuses.
     - Shared regions widened in 10 nm steps until no NPC gap lies between 250 and
       270 nm.
     - The cell ``npc_nwell_ring``; tests ``test_no_npc_gap_below_npc2_at_any_length``
       (150 to 500 nm in 5 nm steps), ``test_npc_gap_model``,
       ``test_npc_model_needs_contacts``.
   * - Two NMOS with separate sources could only be drawn AA over BB, and
       ``dnw_nfet_large`` joined the sinks' sources, which removes their degeneration.
     - Diffusion breaks in the finger pattern, and ``sink_pair`` with SA and SB in
       common-centroid order in deep n-well.
     - The cells ``sinks_small`` and ``sinks_large``; tests
       ``test_split_sources_without_break_fail``,
       ``test_break_gives_each_segment_its_regions``,
       ``test_mirrored_segments_get_mirrored_regions``,
       ``test_break_separates_diffusion``, ``test_garbled_break_fails``,
       ``test_sink_pair_is_common_centroid_by_rows``, and
       ``test_mos_array_is_common_centroid`` on the built sinks.
   * - The matching rows simulated no mismatch.
     - Signed figures over 30 mismatch samples for every matched primitive, and the
       mirrors extracted with wire resistance.
     - The eight sigma rows of ``signoff run signoff/primitives.toml``;
       ``test_sigma_matches_hand_value`` (one Pelgrom hand value per kind),
       ``test_sigma_just_past_tolerance_fails``, ``test_missing_report_fails``,
       ``test_missing_row_fails``, ``test_garbled_figure_fails``. Five sigma rows are
       not met and are listed as ``vantil:stretch:`` rows.
   * - ``read_table`` took NaN, ``headroom_ok`` passed a NaN point, and ``search``
       dropped candidates outside the tables.
     - Non-finite values refused, every headroom point finite and at least the limit,
       a candidate outside the tables an error, the tables extended to L = 0.15 and
       0.25 um and to 0.005 uA/um, the low-resistance factor read from the kit, and
       only widths that ``diff_pair`` can draw.
     - ``test_table_with_non_finite_value_fails``,
       ``test_non_finite_headroom_point_fails``,
       ``test_one_low_headroom_point_fails_in_either_order``,
       ``test_candidate_outside_the_table_fails``,
       ``test_candidate_just_inside_the_table_is_kept``,
       ``test_low_res_factor_comes_from_the_kit``, ``test_undrawable_width_fails``,
       ``test_search_refuses_an_undrawable_width``,
       ``test_hand_enc_of_sinks_load_and_vref``,
       ``test_hand_check_catches_a_factor_of_two``,
       ``test_sizing_result_is_reproduced``.
   * - The port-label test compared two copies of one list, and the common-centroid
       tests read instance names.
     - Labels read back from the built GDS against the written ``.subckt`` line, and
       placement taken from the built geometry.
     - ``test_port_labels_match_subckt``, ``test_port_order_matches_subckt``,
       ``test_gds_without_a_label_fails``, ``test_mos_array_is_common_centroid``,
       ``test_array_is_common_centroid``, ``test_mos_gates_moved_in_x``,
       ``test_mos_gates_moved_in_y``, ``test_array_units_moved``.

Second review
-------------

Two more cases were found by reading the plan and the specification after the first
primitives had landed. Both held for the plan as it then stood, which was changed.
The failing cases below are hand calculations from the plan's own values and from
``design/csa_sizing.json``, made before the CSA existed. R12 is now covered on the
CSA schematic. R13 needs the layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R12 power-on release
     - The bias cell's start-up branch turns off about 50 us after a 10 us VDDA ramp,
       and it opened the power-on switch. The VREF filter's time constant is at least
       159 us for a 1 kHz corner and 1.2 ms for the sizing code's 150 Mohm and 8 pF,
       so IN was released at 0.14 V or less (0.5 V x (1 - exp(-50/159))) while M2
       went on to 0.50 V. The reset's 67 pA then needs 0.36 V x 3.1 pF / 67 pA, about
       17 ms, against the 10 ms row.
     - A power-on timer (a bias current into a MiM, into an inverter) holds IN on the
       filtered VREF node and bypasses the filter's series element until VREF has
       settled, then opens both switches together.
     - The CSA's startup bench prints ``release_us``, ``vref_error_mv`` and
       ``settle_ms`` at the nine points. In the signoff run named in ``doc/csa.rst``
       the switches open 130 to 340 us after the ramp, with the filtered VREF within
       a few millivolts of its final value, and OUT settles within 0.8 ms. The own
       row ``release_vref_error_mv`` of ``signoff/csa.toml`` holds VREF within 10 mV
       at release.
   * - R13 guarded devices
     - The sensitive region listed the input pair, its tail, the NMOS sinks and
       cascodes, the VREF filter and Cf, but not the cascoded PMOS load, the reset's
       output devices or the power-on switches, which touch IN or OUT directly. The
       ring check reads only marked regions, so such a device beside the logic would
       pass it, and no bench models substrate coupling.
     - Every device with a terminal on IN, on the fold nodes or on OUT's cascode stack
       sits in a marked, ringed region. The ring check takes that list from the
       schematic by instance name and fails when a listed device is not inside a
       marked region.
     - Not built yet: the ring check with its list test (one device moved out of its
       ring must fail) and the guard-ring fault (``vantil:check:rings``,
       ``vantil:fault:guard_ring_deleted``), and the case stays open as
       ``vantil:review:guarded_devices``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Failing case
     - Fix
     - Covered by
   * - A rising test step injects positive charge, and OUT falls into its floor.
     - A falling step, gain against the magnitude of Q.
     - The charge-division bench ``tests/cases/charge_division.sp`` and the CSA's
       inject and sweep benches use a falling step.
   * - CCE at 10 fC depends on 33 to 100 uV at IN, below default tolerances.
     - ``reltol=1e-5``, ``vntol=1e-9`` and a cross-check against 1 - Cdet/(A Cf).
     - The charge-division bench runs at ``reltol=1e-6``, ``vntol=1e-12`` and matches
       its closed form within 0.5 % (``tests/test_charge_division.py``). The CSA's
       inject bench runs at ``reltol=1e-5``, ``vntol=1e-9``, and
       ``test_cce_matches_loop_gain`` compares its CCE with 1 - Cdet/(A Cf).
   * - A start-up time read from the run's own end cannot exceed the run.
     - Target from the op bench, at least 20 ms, no value when unsettled.
     - The CSA's startup bench takes its target from an operating point at the same
       corner, runs 20 ms and prints a note instead of ``settle_ms`` when OUT ends
       outside the band.
   * - The rise is about 51 ns at 27 C and the 50 fC step slews.
     - More branch current or less load, or the stretch row listed.
     - The CSA's inject bench. With about 10 uA per folded branch the stretch rise row
       is met at the nine points on the schematic.
   * - Baseline sigma from the reset's output mismatch is about 32 mV.
     - Large output-path devices, or the stretch row listed.
     - The baseline_sigma row runs 30 samples of the op bench in CI. On the schematic
       it is not met and is listed as ``vantil:stretch:baseline_sigma``.
   * - The Verilog-A decay cannot match while the reset saturates.
     - Model the saturation current, compare the decay at 2 fC or less.
     - ``vantil:view:csa_verilog_a``.
   * - Fault runs were missing from the CI time budget.
     - Each fault runs only its own row or check.
     - The faults ``cf_doubled`` (gain row) and ``input_width_quartered`` (ENC row) in
       ``signoff/csa.toml`` each run one bench at the nine points; the ring faults
       are ``vantil:fault:*`` rows.
   * - The kit's models ignore ``mult=`` for size.
     - ``m=`` or ``nf=`` on kit devices, never ``m=`` on the project's own subcircuits.
     - Every generator writes one kit device line per finger, unit or strip, and the
       lvs items of all cells in ``signoff/primitives.toml`` compare them.

Findings of the crossing runs
-----------------------------

The crossing runs of ``doc/crossings.rst`` broke the CSA's schematic at two points
beyond the nine. Both were mended, and each point is kept as an own row of
``signoff/csa.toml``.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Failing case
     - Fix
     - Covered by
   * - ff, 85 C, 1.62 V: PSRR 11.0 dB and output margin 6.3 mV, with the load's NMOS
       cascode MN6 and the bias cascode MB6 out of saturation.
     - A wider PMOS load mirror, MB6's gate on ``ng``, and the ``pcg`` and ``pcas``
       diodes resized.
     - The rows ``psrr_low_supply_db`` and ``output_margin_low_supply_mv``.
   * - ss, -40 C, 1.62 V: the bias cell does not start, because the start-up device
       fed MB1 from a node below MB1's threshold.
     - The start-up device feeds MB1 from VDDA.
     - The row ``startup_low_supply_ms``.
   * - A scratch run found the bias resistor's node at 9e7 V, a negative-resistance
       state of the kit's ``res_xhigh_po`` model.
     - An off PMOS junction to VDDA on every resistor node that had none.
     - Every bench's operating point at the nine points; a clamp that failed would
       not be seen unless the state came back.


Findings of the schematic trial before layout
---------------------------------------------

The schematic was tried as a detector designer would before its layout is drawn:
``signoff sim`` on the schematic, tt, 27 C unless named, with bench copies that
change one thing each. Every binding row held at the nine points, but the figures
below held only by luck or by the way they were read. The figures under "Failing
case" come from those trial runs; those under "Covered by" from the signoff run of
2026-12-22 at 16:21 UTC, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Failing case
     - Fix
     - Covered by
   * - ENC held only at 2 pF: 174.5 e- at 1 pF, 134.7 at 2 pF, 222.9 at 3 pF. The
       bias cell's noise reached the tail through ``pbias`` and ``pcas`` and
       cancelled at OUT only where the capacitance on IN matched CV's.
     - Low-pass filters of a few hundred hertz on ``pbias`` and ``pcas``: a
       replica-biased NMOS pseudo-resistor (MQB, MQC) into a MiM to VDDA, bypassed at
       power-on by the timer (MW3, MW4) as VREF's filter is.
     - The noise bench prints ``enc_e`` at 1, 2 and 3 pF in one run; own rows
       ``enc_1pf`` and ``enc_3pf`` (at most 250 e-) are met at the nine points (96.5 to 117.0 e- and 181.8 to 206.6 e-); the stretch row
       ``enc_slope`` (at most 40 e-/pF) is not met, 42.6 to 45.6 e-/pF;
       ``test_slope_matches_pair_alone`` holds the input pair's share of the slope to
       the hand value of 30.1 e-/pF within 35 %.
   * - ENC left out the body noise of the ``res_xhigh_po`` resistors: ngspice's
       .noise does not count the kit's voltage-dependent body resistor.
     - The noise bench is a command bench that adds a 4kT/R generator across every
       such body in its copy of the netlist.
     - Every ENC figure counts the bodies; ``test_body_noise_matches_sink_resistors``
       holds the added part to a hand calculation for R3 and R4 within 35 %;
       ``test_one_resistor_makes_4ktr`` and the generator tests in
       ``tests/test_noise_bench.py``.
   * - CCE read above 1 at -40 C (1.0055 to 1.0064): IN was read at OUT's peak,
       while ringing, over the detector alone.
     - IN averaged 2 to 3 us after the step, and every capacitance on IN counted
       (``cin_ff`` from the bench's own AC runs).
     - The ``cce`` row; ``test_cce_is_a_fraction_at_every_point``,
       ``test_cce_above_one_is_refused``, ``test_case_run_above_one_is_refused`` and
       ``test_cce_matches_loop_gain`` (1 - CCE against Cin / (A Cf) at tt, 27 C,
       within 35 %).
   * - The baseline sat 64 to 81 mV above the output floor, and moved with VREF's
       mismatch: with VREF 90 mV low it sat on the floor and the open-loop gain fell
       from 67.1 to 57.5 dB.
     - The cascode gate line ``ncg`` on a tap of VREF's resistor, so the fold node
       follows VREF; VREF's mirror on its own long devices; wider sinks.
     - The op bench's ``floor_margin_mv``; own rows ``floor_margin_mv`` (met,
       73.8 to 104.9 mV at the nine points) and ``floor_margin_mc_mv`` (not met: least 33.5 mV, 4 of 30 samples under 50 mV; listed in
       ``signoff/pending``).
   * - Reset constants: the output devices carry about 55 pA, not 1/320 of the
       reset's tail, so the trial put gm_f near 1.5 nS, not the 0.7 nS in the CSA
       guide (the op bench now measures 0.96 nS at tt, 27 C).
     - The op bench measures the reset's conductance, time constant and largest
       currents; the guide gives them beside the design values.
     - The op bench's ``reset_gm_ns``, ``reset_tau_us``, ``reset_source_pa`` and
       ``reset_sink_pa`` (0.73 to 2.07 nS, 48.6 to 138.1 us, at least 65.1 and
       74.6 pA at the nine points in ``signoff sim`` of 2026-12-22, 21:41 UTC),
       compared once with closed-loop DC runs at tt, 27 C (``doc/csa_benches.rst``);
       the CSA guide's section Reset and detector leakage.
   * - Detector leakage: the reset supplies at most about 90 pA, so a leakier
       detector drives OUT to a rail.
     - The op bench prints the largest leakage at which the output margin holds;
       the CSA guide says what a user with a leakier detector must do.
     - The op bench's ``leak_max_pa`` and the stretch own row ``leakage`` (at least
       1 nA at the nine points): missed, 65.1 to 151.5 pA in the same run, listed as
       ``vantil:stretch:leakage``; compared with closed-loop DC runs at three points.
   * - The Monte Carlo record was made on the schematic before these repairs and
       did not give the samples' seeds.
     - ``make mc`` on the repaired schematic, with each sample's seed, and the worst
       sample of each figure run alone with its seed.
     - ``make mc`` of 2026-12-22 on the repaired schematic: ``doc/mc.rst`` gives
       every sample's seed, and ``python -m vantil mc_alone`` reran the worst sample
       of each of its seven figures alone from its seed with the same figure
       (``tests/test_mc.py``, ``tests/test_mc_alone.py``).

Sign-off time
-------------

Timing CI on 2 cores (design review R17) before the layout gave these findings.
``doc/runtime.rst`` holds the runs and figures.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Fix
     - Covered by
   * - CI took 97.5 min on 2 cores at commit 538318a against the budget of 45 min;
       ngspice ran the 2 ms power-up before every analysis at steps of 100 ns, and
       the aggressor ran 270 000 steps of 10 ps at each point (CI run at 886ad3c).
     - Power-up steps of 1 us in the op, sweep and psrr benches and 200 ns in the
       others, one transient in the op bench, no AC run in its samples, the
       aggressor's steps set by the truncation error.
     - The 2-core CI runs in ``doc/runtime.rst``; every figure before and after at
       the nine points and in the samples, three points shown there.
   * - Steps of 1 us or 500 ns left the reset's slow nodes elsewhere at -40 C: no
       ``cce`` at the -40 C points, 2.4 million electrons at 1 pF at tt, -40 C.
     - Those benches keep 200 ns.
     - The inject bench's own check that the capacitance on IN agrees within 1 %
       from 10 kHz to 1 MHz, and the ``cce`` and ``enc_1pf`` rows.
   * - The supply current was read at the power-up's last step and carried up to
       6 % of capacitor current (82.7 to 95.6 uA at ff, -40 C for a DC current of
       90.44 uA).
     - The mean over 150 to 450 ns of the op bench's transient.
     - The ``supply_current`` row; the comparison in ``doc/csa_benches.rst``.
   * - The aggressor's fixed steps did not converge: 0.128, 0.108 and 0.265 fC at
       steps of 5, 10 and 20 ps at tt, 27 C, and a pickup that grew to the end of
       the window at five points.
     - Steps set by the truncation error at a relative tolerance of 1e-5.
     - Scratch runs at 1e-6 (1.8 % and 1.0 % at tt and ff, -40 C) and with the
       largest step at 50, 100 and 500 ps (0.1053 fC at tt, 27 C each); the
       stretch row ``aggressor_pickup``.
   * - Magic will extract one device per finger, about seven times the schematic's
       MOS instances, and no bench had been timed on such a netlist.
     - ``tests/fingers.py`` and ``make forecast``.
     - The forecast table in ``doc/runtime.rst``.

Layout of the blocks
--------------------

Drawing the four blocks of the signal path and the four of part two
(``doc/csa_layout.rst``) covered two findings of the review of the layout plan and
gave five of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Fix
     - Covered by
   * - R15: the generators' end dummies were missing from the device table, so a
       block cut from it would fail LVS on every dummy that shares a diffusion with
       a signal net.
     - The signal path's dummies (MXP1 to MXL2, RX1) are devices of the table, tied
       as the generators tie them, and the schematic carries them.
     - LVS of ``csa_input``, ``csa_tail``, ``csa_fold`` and ``csa_load`` in
       ``signoff run signoff/csa_blocks.toml``; every binding row of
       ``signoff/csa.toml`` on the schematic with the dummies (run of 2026-12-23,
       07:50 UTC). The blocks of part two draw no dummies, so their rows need
       none in the table.
   * - R14 in the blocks: a row whose bus carries IN must keep the buses and straps
       of nets that follow VDDA off IN's side.
     - In ``csa_input`` IN's neighbours are ``tail``, ``vref_f``, ``fa``, ``fb``, OUT
       through Cf and the VSSA ring. In ``csa_power_on`` and ``csa_vref`` no net that
       follows VDDA lies beside IN or ``vref_f``; in ``csa_reset`` MRPB1's row puts
       ``rpb`` and the VDDA tap strap beside IN (R25), mended by the quiet rows
       (section `Extraction and the inputs' coupling`_).
     - ``test_in_has_no_vdda_follower_beside_it`` and its failing counterpart
       ``test_follower_beside_in_is_found``; ``test_sensitive_net_has_no_vdda_follower_beside_it``
       and ``test_reset_in_has_no_vdda_follower_beside_it``, a listed miss until the
       quiet rows. The
       extracted, ripple-weighted test stays listed as ``vantil:test:in_vdda_cap``.
   * - MN3 and MN4 of 14 fingers could not fill the sink pair's two
       common-centroid rows, which need an even count per row.
     - 16 fingers of 7/2 um, the same 112 um of width.
     - The block's LVS; the CSA rows on the schematic (run of 2026-12-23, 07:50 UTC).
   * - The extracted ``csa_input`` has 103.94 fF from IN to OUT against the MiM's
       99.41 fF; at high R and C (118.38 fF) the gain would fall to about
       8.30 mV/fC, under the gain row's 8.5 (``signoff run
       signoff/csa_blocks.toml`` of 2026-12-23, 08:02 UTC).
     - Not mended here. The later review traced 4.00 fF of it to the MiM's area
       term (R24), which the project's extraction removes, so Cf keeps its size
       (section `Extraction and the inputs' coupling`_).
     - The ``cf`` bench's rows ``cf_gain_ff`` (met), ``cf_passives_ff`` and ``cf_ff``
       (stretch, missed and listed in ``signoff/pending``).
   * - The first DRC of ``csa_fold`` found a 50 nm metal 3 notch between two via
       stacks of VSSA 540 nm apart, which the wiring module's spacing check, which
       compares nets, did not see.
     - A spine fills the gap between its own pads nearer than the spacing rule.
     - DRC of the four blocks.
   * - The bias, VREF, reset and power-on blocks: the first LVS left the VSSA
       terminals of RB, RR and RC open inside their p-tap rings, because a resistor
       array joins only its dummies to the ring.
     - A resistor part ties a terminal on its body net to its ring's side.
     - LVS of ``csa_bias`` in ``signoff run signoff/csa_blocks.toml``;
       ``test_resistor_on_the_body_is_tied_to_its_ring``.
   * - The junctions that the blocks of part two draw on ``vref_f`` and IN leak at
       85 C, which moves VREF through the filter's gigaohms and adds shot noise on IN.
     - Measured, not mended: 467 fA out of ``vref_f`` (a 2.80 mV shift against the
       85 C floor margin's 49.5 mV) and 4.63 e- of parallel noise against the 34 e-
       of the budget (run of 2026-12-23, 15:30 UTC); 3.90 e- with the reset's
       smaller top devices (run of about 22:10 UTC, ``doc/csa_layout.rst``).
     - ``make``'s leakage step, which stops on a miss, and ``tests/test_leakage.py``
       with its one ngspice comparison.

Gain against charge and the VREF filter
---------------------------------------

The repair of the schematic after the trial of the schematic beyond its rows
(``doc/csa.rst``, sections Gain against charge and creep, and VREF filter).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Fix
     - Covered by
   * - R23: the step per fC grew by 5.7 % from 0.5 to 50 fC, because MRB's gate on
       IN had its source ``rt`` following OUT.
     - MRB's gate on VREF, so that no gate on IN has a source or drain that
       follows OUT.
     - The own rows ``gain_error_0p5fc_pct`` and ``gain_error_5fc_pct``, met at
       the nine points (at most 0.50 %, run of 2026-12-23, 21:21 UTC).
   * - R23: OUT crept up by 2.7 % over 10 us after 1 fC. Scratch ammeter runs put
       it on the reset's output stacks, whose channel charge and slow middle nodes
       outweighed the reset's own decay, and not on MRB.
     - The top devices of the output stacks 1.2/12 um, which balance the two at 27
       and 85 C.
     - The own row ``creep_pct``, missed at two points (-3.00 % at ss, -40 C) and
       listed in ``signoff/pending`` with its attempts.
   * - R28: the VREF filter passed 0.90 % of VREF at 100 kHz and the tail moved by
       2.6 % of it, mostly through ``ncg``, the fold nodes and the input pair's
       gate-drain capacitance.
     - MNF between MNC's diode and ``ncg``; MPR1's gate on a held copy of ``nrg``;
       CVM on the filter's middle node; MW5 to MW7 short the new elements at
       power-up.
     - The own row ``vref_filter_leak_pct``, met at the nine points (at most
       0.0138 %); ``release_vref_error_mv`` and ``startup``.
   * - The inject bench withheld ``cce`` at four points once the CCE came near 1,
       because IN's drift was judged against IN's own step of a few microvolts.
     - IN's drift is judged as charge, at most 0.5 % of the 10 fC.
     - The ``cce`` row at the nine points.
   * - Junction leakage pulled ``ncg`` over 200 mV below ``ncr`` at 85 C, because
       MNF, its only DC path, had zero gate drive.
     - MNF's gate on a replica diode at 14 nA.
     - Own rows ``ncg_offset_settled_mv``, ``rise_settled`` and
       ``psrr_settled_db``, read after 1 s.

Extraction and the inputs' coupling
-----------------------------------

The findings R24 to R26 of the review before the top cell, mended in the blocks
(``doc/csa_layout.rst``, sections Extraction and IN's neighbours).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Fix
     - Covered by
   * - R24: Magic counts metal 4 over each MiM's top plate against the bottom
       plate at 84.03 aF/um2 besides the device, 4.00 of the 4.53 fF that
       ``csa_input`` added between IN and OUT, so ``cf_ff`` and
       ``cf_passives_ff`` missed on the extraction only.
     - The project's extraction takes the tech file's area term times W times L
       off the capacitance between each MiM's own plates. Cf stays 6.9 um.
     - ``tests/test_extraction.py``: two bare units (0.50 and 0.70 fF left, under
       the edge term), the ``cf`` figure against a hand figure (99.94 against
       99.76 fF), refusals. ``cf_ff`` and ``cf_passives_ff`` are met (99.94 fF;
       86.63 and 114.38 fF) in ``signoff run signoff/csa_blocks.toml`` of
       2026-12-24, 00:55 UTC.
   * - R25: MRPB1's row put IN's bus 0.20 um from ``rpb`` and near the VDDA tap
       strap; its ripple-weighted coupling was 3.47 fF in ``csa_reset`` alone.
     - Quiet rows: IN's bus spans its own contact, above the other buses, with
       2 um of VSSA between it and every other bus or strap; likewise
       ``vref_f`` in MPR1's row. The devices stay one finger each, IN on the left
       end, because two 0.6 um fingers moved the creep at tt, 27 C from -0.27 %
       to +0.62 %.
     - ``tests/test_coupling.py`` on every block that holds an input: IN 0.789 fF,
       ``vref_f`` 0.299 fF against 2 fF; the neighbour tests, the former listed
       miss among them, pass. The top cell's wiring is not drawn yet
       (``vantil:test:in_vdda_cap``).
   * - R26: Magic writes one line per finger, and the split netlist costs about
       7 times the schematic's CPU time.
     - Parallel fingers and MiM units merged with ``m`` and ``mult`` (``mf`` for
       the MiM), shorted devices dropped, resistor strips kept, and every block
       signed off on that netlist through ``extracted``.
     - ``test_merged_block_draws_the_port_currents_of_its_fingers`` (within
       1e-6 on ``csa_input`` and ``csa_reset``), the merge and refusal tests, and
       ``make forecast`` (``doc/runtime.rst``). signoff's check that a project's
       netlist keeps half of Magic's capacitance fails on ``csa_power_on``, whose
       wiring lies mostly over CT; it is a ``tool:`` row of ``signoff/pending``.

