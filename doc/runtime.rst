Sign-off run time
=================

CI runs ``make`` and ``make test`` on a clean clone (``.ci/run``). Nearly all of its
time is ``signoff run signoff/csa.toml``: the CSA's seven benches at the nine points
of the specification (tt, ss and ff at -40, 27 and 85 C), the low-supply points, 30
mismatch samples of the op bench, and the two faults, each of which rebuilds the
CSA and runs one row again at the nine points. The primitives, the netlists and
pytest take about two minutes together. signoff runs one ngspice process per core
that the job may use, each with one thread.

The budget is 45 minutes for the whole of ``.ci/run`` on 2 cores, faults included
(the specification allows 60).

CI times
--------

============================= ========== ========= ======== ========= ========= ===========
Run                           Commit     Cores     Wall     CPU       CSA spec  CSA faults
============================= ========== ========= ======== ========= ========= ===========
before, 2026-12-23 00:08 UTC  538318a    all 8     30.5 min 183.1 min 1411 s    350 s
before, 2026-12-23 01:24 UTC  538318a    0 and 1   97.5 min 179.6 min 4578 s    1158 s
after, 2026-12-23 03:59 UTC   96b4500    0 and 1   33.7 min 63.2 min  1629 s    294 s
after, 2026-12-23 04:35 UTC   328af10    all 8     10.6 min 58.0 min  480 s     92 s
after, 2026-12-23 04:48 UTC   51f8683    0 and 1   30.7 min 57.3 min  1459 s    287 s
after, 2026-12-23 06:13 UTC   217d442    0 and 1   34.0 min 64.5 min  1633 s    299 s
after, 2026-12-23 06:49 UTC   217d442    all 8     11.5 min 63.6 min  515 s     104 s
blocks, 2026-12-23 08:04 UTC  5d358ff    0 and 1   32.0 min 60.3 min  1512 s    301 s
blocks, 2026-12-23 08:42 UTC  be78c59    all 8     10.7 min 60.0 min  474 s     99 s
blocks, 2026-12-23 08:54 UTC  2dcd0ea    all 8     10.7 min 59.9 min  478 s     98 s
blocks, 2026-12-23 09:05 UTC  7e99964    0 and 1   31.7 min 59.9 min  1509 s    295 s
part two, 2026-12-23 15:34    1160eee    2 to 7    15.9 min 74.3 min  708 s     118 s
part two, 2026-12-23 15:34    1160eee    0 and 1   38.3 min 72.6 min  1847 s    318 s
part two, 2026-12-23 16:26    a68b374    0 and 1   33.5 min 63.1 min  1602 s    290 s
extraction, 2026-12-24 01:04  ecfd748    0 and 1   73.2 min 140.8 min 3602 s    568 s
settled, 2026-12-24 16:28     fdaacd5    0 and 1   46.6 min 88.4 min  2192 s    423 s
settled, 2026-12-24 16:28     fdaacd5    2 to 7    18.6 min 89.0 min  805 s     153 s
settled, 2026-12-24 16:49     255e8ef    2 to 7    19.0 min 91.6 min  822 s     154 s
============================= ========== ========= ======== ========= ========= ===========

Each run is ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone, with
``taskset -c 0,1`` for the 2-core runs, timed with ``/usr/bin/time``. Wall is the
whole of ``.ci/run``; CSA spec and faults are the wall times that signoff reports
for those checks. The commits after 96b4500 differ from it in documents, one row
of ``signoff/pending``, the tools of this page and one comment of the aggressor
bench, not in any simulation. The 2-core run of 96b4500 shared the machine with
``make forecast`` on the other six cores, and took 3 minutes longer than the run
of 51f8683. Commits 96b4500, 328af10 and 51f8683 belong to an earlier try whose
machine was shut down before its work landed, so they are not in this
repository's history: their changes, with that try's later mends to comments,
documents and the tools of this page, landed as commits 0a3fef5 to 217d442. The
runs of 217d442 were made on a new machine of the same kind; their folder times
add up to 4210 s against 4166 s for 51f8683, and the 2-core run took 3.3 minutes
longer, within the budget. The machine is an 8-core AMD EPYC virtual machine.

The runs marked blocks add the signal path's dummies to the CSA's schematic and
``signoff run signoff/csa_blocks.toml``, which draws nothing itself but signs off
the four block cells of ``doc/csa_layout.rst`` that ``make`` now builds: 5 s on 2
cores for DRC, LVS, extraction and the ``cf`` bench, and about 1 s more for the
build. The 2-core run of 5d358ff took 2 minutes less than that of 217d442 with 13
more devices in every bench; the difference lies within the spread between runs
of this page. The later runs are of commits
that differ from 5d358ff in tests, documents, comments, an import and checks of
the table in the drawing code, and draw the same blocks.

The runs marked part two add the bias, VREF, reset and power-on blocks to
``signoff run signoff/csa_blocks.toml`` (2 s of spec and 6 s of DRC for all eight
blocks in the 6-core run of 1160eee) and ``make``'s leakage step, whose three
extractions and leakage command took 7 s, timed on 2026-12-23 at commit a68b374
while the two CI runs of 1160eee held the machine. Those two runs started together
on a clean clone each, one on cores 2 to 7 and one on cores 0 and 1, so they shared the
machine's memory and caches for the first 16 minutes; the 2-core run's CSA spec
took 1847 s against 1509 s for 7e99964 with the same benches, and its wall time of
38.3 min stays within the budget. The run of a68b374 had the machine to itself but
for about a minute of block builds and sign-off on the other cores, and took
33.5 min, 1.8 minutes more than 7e99964. Commit 670066d, which follows it, changes
only where one row of ``csa_reset`` breaks its diffusion, with its tests and
documents, and runs the same benches.

The repair of the reset and the VREF filter (commits 140d723 to 3be4735) adds to
the sweep bench a twelfth transient, 10.5 us after 1 fC, and to the psrr bench a
second AC point; every other bench runs as before on eleven more devices. Its
2-core CI run on a clean clone of a2ad928, started 2026-12-23 at 22:01 UTC on a new
machine of this session, took 80.9 min in all and 3798 s for the CSA's spec stage,
against 33.5 min and 1602 s for a68b374, and every bench's folder times grew by about the same factor
(sweep 564 s, inject 1376 s, op 680 s, startup 438 s, aggressor 3275 s), the
aggressor and startup benches included, whose decks did not change. So the new
machine, not the circuit, is slower. On it, one at a time on a core of its own,
the op bench at tt, 27 C took 58.4 s on the schematic of 20467eb and 61.7 s on
that of a2ad928, and the psrr bench at ss, 85 C 14.7 and 14.3 s (``signoff sim``,
2026-12-23, about 23:05 UTC). Scaling the run of a68b374 by the sweep bench's extra
run, about a fifth of that bench, gives about 34.5 min on the machine of that run.
The project's own CI run at the landing of a516514 passed in 1932 s (32.2 min),
which shows the budget on the machine that CI runs on.

The project's extraction (commits 170a99e to ecfd748) adds ``make extraction``,
which writes Magic's netlists of the eight blocks and merges them (about 10 s),
and its pytest cases, of which the ngspice runs on the kit take about 40 s. The
2-core run of ecfd748 marked extraction, on the slower machine of the run of a2ad928, with
``make forecast`` on the other six cores, took 73.2 min: 3602 s of CSA spec against
3798 s for a2ad928, and pytest 71 s. Its two pytest failures, a test of the split
netlist that still looked for counts and the leakage test that still read
``build/extracted``, were mended in cc235cf, on whose tests the same build gave 983
passed and 2 xfailed.

The rows that read the CSA after a power-up of 1 s (commits 8cfad45 and e715683)
add one more power-up, at steps of at most 200 us, to the inject and psrr
benches. On a core of its own at ss, 85 C the inject bench took 98.2 s against
70.5 s for its earlier deck, and the psrr bench 15.5 s against 4.6 s (``signoff
sim``, 2026-12-24, 15:19 and 16:24 UTC). Over the nine points and the low-supply
point that adds about 360 CPU-seconds, about 3 minutes on 2 cores of this machine.

The runs marked settled add those power-ups. Each ran on a clean clone on this
session's 8-core machine, the 2-core run of fdaacd5 beside the two 6-core runs on
the other cores for most of its time. All three passed, with 984 tests passed and
1 xfailed. The 2-core run took 46.6 min, against 73.2 min for ecfd748 in the
previous session, which shared its machine with ``make forecast``. The project's CI
passed at the landing of 26eb6ef in 1752 s, so with the settled power-ups the
forecast for CI is about 32 min against the budget of 45. Commit 255e8ef differs
from fdaacd5 in one paragraph of ``doc/csa_benches.rst``.


``python -m vantil runtime build/signoff/csa`` lists every run of the last
``signoff run``: the time from the writing of its deck to the last line of its log,
which for a one-thread ngspice run on a core of its own is its CPU time. One
comparison stands behind this reading: the op run at tt, 27 C of the CI run of
2026-12-22 at commit 886ad3c took 68 s by its folder, and the same deck took 67.2
CPU-seconds under ``/usr/bin/time`` on a core of its own. Where more runs than cores
share the machine, as the two faults' runs do, the folder times add up to more
than the CPU time.

Time by bench, from the 2-core CI runs of 538318a and 96b4500:

=========================== ============= ==== ========== ========== =================
Stage                       Bench         Runs Before s   After s    Longest after
=========================== ============= ==== ========== ========== =================
spec                        aggressor     9    3314       1438       171 s, tt, 85 C
spec                        inject        9    859        586        70 s, tt, 85 C
spec                        noise         9    535        325        41 s, ff, 27 C
spec                        op, points    10   673        101        11 s, ss, -40 C
spec                        op, samples   30   2051       175        7 s
spec                        psrr          10   98         15         2 s
spec                        startup       10   276        216        23 s, ff, 27 C
spec                        sweep         9    1106       282        35 s, ff, -40 C
fault cf_doubled            sweep         9    2182       481        84 s, ss, -40 C
fault input_width_quartered noise         9    1184       546        69 s, ss, 85 C
all                                       114  12278      4166
=========================== ============= ==== ========== ========== =================

Before the cuts, every bench but the aggressor spent most of its time in the 2 ms
power-up transient that brings the CSA to its operating point (``optran``,
``doc/csa_benches.rst``, section Bench notes). ngspice runs it again before every
analysis, at steps of at most 100 ns then. The psrr bench, one power-up and one
AC point, took 10.4 s at steps of 100 ns and 1.3 s at 1 us at ss, 85 C (scratch
runs of 2026-12-23 of the deck of the CI run at 886ad3c). The sweep bench ran
it eleven times, the noise bench six times, the inject bench four times with two
copies of the CSA, and the op bench three times with two copies. The aggressor
bench ran its toggling at fixed steps of 10 ps, 270 000 time points at about
1.2 ms each (tt, 27 C in the CI run at 886ad3c).

What was cut
------------

Each cut was checked against the figures that it could move, at the nine points and
in the 30 samples: the CI run of 2026-12-22 at commit 886ad3c, whose benches are
those of 538318a, against the signoff run of 2026-12-23, 03:41 UTC on 5 cores with
the benches of commit 96b4500. Three of the points:

======================== ================= ================= =================
Figure                   tt, 27 C          ss, 85 C          ff, -40 C
======================== ================= ================= =================
gain, mV/fC              9.890 / 9.890     9.903 / 9.903     9.889 / 9.889
nonlinearity, %          0.3057 / 0.3056   0.2859 / 0.2859   0.2874 / 0.2875
shaped nonlinearity, %   0.3884 / 0.3883   0.4203 / 0.4203   0.3075 / 0.3076
cce                      0.9922 / 0.9921   0.9927 / 0.9926   0.9910 / 0.9910
enc at 2 pF, e-          140.3 / 140.3     143.1 / 143.1     132.7 / 132.7
enc at 1 pF, e-          105.8 / 105.8     108.0 / 108.0     96.54 / 96.54
enc at 3 pF, e-          192.9 / 192.9     199.2 / 199.2     181.8 / 181.8
psrr, dB                 55.44 / 55.48     54.27 / 54.29     44.95 / 44.79
phase margin, deg        68.65 / 68.65     67.99 / 67.99     68.07 / 68.07
rise, ns                 44.55 / 44.55     39.04 / 39.04     49.73 / 49.73
startup, ms              0.4944 / 0.4944   0.8175 / 0.8175   0.3582 / 0.3582
VREF at release, mV      1.776 / 1.775     0.5906 / 0.5825   5.137 / 5.137
tail headroom, mV        545.3 / 545.3     527.8 / 527.8     563.1 / 563.1
output margin, mV        402.7 / 402.2     213.6 / 213.7     621.0 / 620.9
floor margin, mV         91.45 / 91.89     99.68 / 99.59     76.61 / 76.70
leakage, pA              82.62 / 82.67     65.08 / 65.07     85.18 / 85.20
supply current, uA       120.0 / 124.7     154.6 / 154.6     95.61 / 90.38
aggressor pickup, fC     0.1085 / 0.1053   0.0997 / 0.0615   0.2155 / 0.1399
======================== ================= ================= =================

Over the 30 samples the least output margin went from 334.0 to 334.1 mV and the
least floor margin from 33.49 to 33.38 mV, no sample moved either by more than
1.6 mV, and the baseline's sigma stayed at 32.74 mV. Every other figure of the run
moved by less than 1.7 %, except the stretch figure ``leak_max_pa`` at ff, 85 C
(65.57 to 68.48 pA, missed against 1000 pA either way) and the two readings below
that were repaired on the way.

============================ ===================================================
Cut                          What it rests on
============================ ===================================================
power-up steps of 1 us in    steps of 1 us left every figure of the op, sweep and
the op, sweep and psrr       psrr benches within 1.7 % of steps of 100 ns at the
benches                      nine points and in the samples (table above, and
                             the signoff run of 2026-12-23, 02:52 UTC with 1 us
                             in every bench)
power-up steps of 200 ns in  1 us and 500 ns failed: the inject bench printed no
the inject, noise, startup   ``cce`` at ss and ff, -40 C, and the noise bench
and aggressor benches        gave 2.4 million electrons at 1 pF at tt, -40 C
                             (``doc/csa_benches.rst``)
one transient in the op      the baseline is held by ``Shold`` and ``Chold`` for
bench                        the open-loop copy, instead of a parameter set after
                             an operating point and a second power-up
no AC run in the op bench's  no row holds ``reset_gm_ns`` or ``reset_tau_us`` in a
samples                      sample
aggressor: logic from 20 ns, the 0.18 us before the logic and the last 2.5 us of
a 3.5 us first run, only     the first run carried no figure, and the unread vectors
the read vectors kept        only filled memory; 0.4 % on the pickup at ss, 27 C
                             in a scratch run
aggressor: steps set by the  fixed steps did not converge; see below
truncation error
============================ ===================================================

The aggressor's window of 2.5 us was not cut. In the CI run of 2026-12-22 at commit
886ad3c the largest disturbance came at the end of the window at five of the nine
points, so the condition for a shorter window (the largest pickup inside it, and
a move of less than 5 %) did not hold there. With the steps set by the truncation
error, the largest disturbance came 0.95 to 1.0 us after the logic started at all
nine points.

The aggressor's steps were the one cut that moved a figure. Fixed steps of 5, 10
and 20 ps gave 0.128, 0.108 and 0.265 fC at tt, 27 C, so the old figure carried
step error of tens of percent, and at tt, -40 C it grew to 0.587 fC at the end of
the window. With the truncation error in control at a relative tolerance of 1e-5
and steps of at most 100 ps, the figure at tt, 27 C was 0.1053 fC with the largest
step at 50, 100 or 500 ps, and it moved by 1.8 % at tt, -40 C and 1.0 % at ff,
-40 C when the tolerance went to 1e-6 (scratch runs of 2026-12-23). At 1e-4 it
was cheaper again but 22 % low at tt, -40 C. The row is a stretch row and was
missed before and after: 0.079 to 0.587 fC and now 0.035 to 0.140 fC against
0.1 fC. At the three points of the table the bounce moved by at most 0.7 %, the
return's peak current by at most 1.9 %, its slope by 3.4 to 4.1 % (finer steps
resolve the steepest edge) and one period's charge by 0.2 %.

``make mc`` and ``make crossings`` were not run again with these benches, so
``doc/mc.rst`` and ``doc/crossings.rst`` keep the figures of their own runs.

Two readings were repaired. The supply current was read at the operating point
that the power-up left, which carried some microamps of capacitor current from
its last step: 95.6, 82.7 and 88.8 uA at ff, -40 C with steps of 100 ns, 200 ns and
1 us, where a transient after each settled at 90.44 uA (scratch runs of
2026-12-23). It is now the mean over
150 to 450 ns of the op bench's transient, 3 to 6 % off the old figures and far
inside the 250 uA of the row. The old aggressor figure is the second.

What was kept, and why
----------------------

* The power-up lasts 2 ms. At 1.5 ms the PSRR at ss, 85 C read 56.6 dB against
  54.3 dB at 2 ms and 54.3 to 54.4 dB at 3 and 5 ms (scratch runs of 2026-12-23
  at steps of 200 ns). The CSA does not settle within 0.6 ms at every point: the
  startup bench's ``settle_ms`` reaches 0.82 ms at ss, 85 C in the signoff run of
  2026-12-23, 03:41 UTC.
* The startup bench keeps steps of 1 us over its 20 ms. A pulse source that forced
  steps of 0.5 us up to 1 ms and allowed 10 us after cut its run from 11 s to 3 s
  in scratch runs of 2026-12-23,
  but moved ``release_vref_error_mv`` from 5.14 to 0.02 mV at ff, -40 C and from
  1.78 to 0.23 mV at tt, 27 C, so that figure rests on the step at the release.
* The op bench's open-loop copy runs in the samples too, because the rows
  ``output_margin_mc_mv`` and ``floor_margin_mc_mv`` need its ramp, not only the
  baseline.
* The faults rerun their rows at the nine points, as signoff does.

Forecast with the layout
------------------------

Magic extracts one device per finger, and each generator adds end dummies. The
project's extraction (``doc/csa_layout.rst``, section Extraction) merges the
fingers back and drops shorted dummies, but keeps every resistor strip as its own
line, because ngspice ignores ``m`` on the kit's ``res_xhigh_po_1p41`` and its
siblings. ``make forecast`` runs every bench at tt, 27 C (and at 1.62 V where a row
asks for it) on four netlists of the CSA:

- the netlisted schematic;
- the schematic split into its fingers, strips and MiM units, with two dummies
  beside each MOS device and each resistor (``tests/fingers.py``; 449 fingers and
  200 dummies), which is what Magic's own netlist would cost;
- that split netlist merged by ``python -m vantil extraction --no-wiring`` (154
  devices: 122 MOS, 21 strips, 11 MiM);
- the eight blocks' own extraction joined by net name (``tests/blocks_top.py``;
  91 MOS, 21 strips, 11 MiM and 488 wiring capacitors), which is the layout
  without the top cell's wiring.

``make forecast`` of 2026-12-24, 00:36 to 01:44 UTC, at commits 67e0727 and
after (the schematic did not change), ten runs of each netlist on cores 2 to 7 while
the 2-core CI run below used cores 0 and 1 from 01:04 UTC:

=========== =========== =========== ====== =========== ====== =========== ======
Bench       Schematic s Split s     Ratio  Merged s    Ratio  Blocks s    Ratio
=========== =========== =========== ====== =========== ====== =========== ======
aggressor   351         1788        5.1    685         1.95   631         1.80
inject      210         1699        8.1    407         1.94   410         1.95
noise       129         894         6.9    248         1.92   193         1.50
op          96          580         6.0    130         1.35   139         1.45
psrr        29          156         5.4    35          1.21   30          1.03
startup     142         1020        7.2    246         1.73   221         1.56
sweep       119         656         5.5    186         1.56   173         1.45
all         1076        6793        6.3    1937        1.80   1797        1.67
=========== =========== =========== ====== =========== ====== =========== ======

The schematic's runs were made before the CI run started and with two sweep runs
on cores 0 and 1, so the runs differ in load. One pair was run alike, each netlist
alone on cores 2 to 7 (``signoff sim ... op inject --at vdd=1.8``, 2026-12-24,
01:50 to 01:57 UTC): op 25 s and inject 146 s on the schematic against 47 and 290 s
on the blocks, 1.9 and 2.0 times. The blocks without their 488 wiring capacitors
took 54 and 264 s, so the wiring costs nothing that can be seen, and the devices
cost it all.

**The strips.** The blocks hold 21 strips where the schematic has 8 resistor lines
with ``m``. The kit's generic ``sky130_fd_pr__res_xhigh_po``, which takes ``w``,
does honour ``m`` (a scratch ngspice run of 2026-12-24, about 01:53 UTC: 135.1 uA for ``m=2``
against 67.5 uA for ``m=1`` at 1 V over 1.41 x 10 um, where ``res_xhigh_po_1p41``
gives 67.5 uA for both). Written that way, seven lines with ``m`` and ``mult`` in
place of the 21 strips, the blocks' netlist ran all ten runs in 1010 s against
1797 s (scratch run of 2026-12-24, 01:57 to 02:06 UTC, in the same conditions as the
blocks' run), with the same figures to the printed digits (gain 9.9304 mV/fC, PSRR
42.516 dB). The extraction does not do this yet: it keeps the strips as drawn, and
neither LVS nor the noise bench's resistor generators have been run on the merged
form.

**CI with the layout.** The 2-core CI run of ecfd748 below gives each bench's folder
time on this machine. Scaled by the blocks' ratios, with the faults' sweep and noise
runs scaled like their benches, the CSA's 9123 core-seconds become about 15 100, 1.66
times. The landing CI run of a516514 passed in 1932 s; with nine tenths of it in the
CSA's runs, the layout would take it to about 51 minutes, over the budget of 45.
With the strips merged as above, the blocks cost about what the schematic does, and
the forecast is about the 32 minutes of today's CI. What must still be cut therefore is the strips'
cost, by that merge (with its LVS and its noise bench checked) or by fewer strips
drawn; the top cell's wiring will add its own capacitors, which cost little here.

On the blocks joined by net name at tt, 27 C, every row of the run held that the
schematic holds there, except that the inject bench printed no ``cce`` (IN's drift
over the read window exceeded 0.5 % of the charge). The PSRR fell from 59.5 to
42.5 dB and ``vref_filter_leak_pct`` rose from 0.003 to 0.055 %, against rows of
30 dB and 0.1 %. These runs are forecasts, not sign-off; ``vantil:layout:csa`` holds
the rows on the extracted top cell.

Measuring it again
------------------

================================================ ==========================================
Command                                          What it gives
================================================ ==========================================
``python -m vantil runtime build/signoff/csa``   every run of the last ``signoff run``, by
                                                 stage and bench, with the check times of
                                                 ``report.json``
``python -m vantil runtime --sim FOLDER``        the same for the ``--out`` folder of
                                                 ``signoff sim``
``make forecast``                                the forecast table's run times
================================================ ==========================================

Time a change that adds runs with ``taskset -c 0,1`` on a clean clone, and update
this page with the run that made its figures.
