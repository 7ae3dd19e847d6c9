Verification run time
=====================

CI builds every layout, netlist and study from source, runs pytest and runs every signoff configuration whole. It must end within 60 minutes on a machine that may have only 2 cores, so the whole run must stay under about 100 core-minutes. This page gives what each step of ``make test`` costs today and the budget that the later blocks must fit.

Steps of make test
------------------

The figures below were taken on a fresh clone of main (commit f553d53) with an empty HOME and a fresh, empty virtual environment first on ``PATH``, on an 8-core machine (Intel Xeon at 2.00 GHz), by running each step of ``make`` and ``make test`` in turn under ``/usr/bin/time`` (``make venv``, ``make netlists`` and so on). CPU time is user and system time, and includes the children that each step waits for. The empty HOME means that pip had no cache, so ``make venv`` downloaded every package. The whole of ``.ci/run`` at the earlier commit be19a5a took 592 s of wall time and 23.5 minutes of CPU, and 945 s of wall time held to two cores with ``taskset -c 0,1``, as on the smallest CI machine. With the unit drawn, ``.ci/run`` on a clean clone at commit 2290e45 with an empty HOME took 866 s of wall time and 3328 CPU-seconds (55.5 core-minutes) on the same machine. With every unit bench on the extracted unit and the unbalanced_pair fault, ``.ci/run`` on a clean clone at commit 5bc51ba with an empty HOME took 1274 s of wall time and 4471 CPU-seconds (74.5 core-minutes), with other jobs on the machine for part of the run. With the bias cell drawn and the unit's benches on KLU, ``.ci/run`` on a clean clone with an empty HOME took 749 s of wall time and 2356 CPU-seconds (39.3 core-minutes) at commit c06fb34, and 851 s and 3052 CPU-seconds (50.9 core-minutes) at commit c67ad6c, which changed no layout, with no other job of this project on the machine in either run. The cause of the difference between the two was not looked into. With the unit's sign-off time repaired, ``.ci/run`` on a clean clone at commit cef6c73 with an empty HOME took 763 s of wall time and 2089 CPU-seconds (34.8 core-minutes), where the same run at 00a1c7b had taken 872 s and 2874 CPU-seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - Wall (s)
     - CPU (s)
     - What it does
   * - ``make venv``
     - 34.7
     - 34.2
     - makes .venv from the python3 on PATH and installs the sixteen pinned packages of requirements.txt into it, downloading each
   * - ``make netlists``
     - 2.9
     - 2.9
     - thirty-one xschem netlists, among them the unit, the bias cell and the study's stack
   * - ``make layouts``
     - 22.9
     - 22.7
     - twenty-eight layouts, of which sixteen draw devices with Magic, and klayout.db wiring
   * - ``build/studies/segmented.csv``
     - 10.7
     - 11.5
     - the segmented-generation model
   * - ``build/studies/common_mode.txt``
     - 65.5
     - 215.5
     - the common-mode study's design point, 7 ngspice runs on the extracted pair, cascode and mirror, at most 4 at a time
   * - ``make pytest``
     - 374.9
     - 379.2
     - 699 tests, among them the seven-corner NOR and enable edge decks (110 s at be19a5a), seven ``signoff sim`` runs, the mirror, pair and edge decks, and the fresh-clone test, which took 65 s of wall time in a run of ``tests/test_environment.py`` alone with ``--durations`` in the same clone
   * - ``make rings``
     - 0.7
     - 0.7
     - the guard-ring check on twenty-eight layouts
   * - ``make tap-lvs``
     - 10.2
     - 9.9
     - Magic extraction and match of the twelve rings and strips
   * - ``make hierarchy``
     - 0.1
     - 0.1
     - the unit's netlist holds primitive cells only
   * - ``signoff run signoff/primitives.toml``
     - 74.3
     - 346.6
     - DRC, LVS and extraction of twenty-eight cells, the pair, mirror and column benches at 7 corners with 40 mismatch runs each for the pair and the four mirrors, and the missing_guard_ring fault
   * - ``signoff run signoff/mixer_unit.toml``
     - 53.1
     - 351.2
     - the unit's four benches and the bias bench at 7 corners on the schematic, and the LO feedthrough bench over 20 mismatch samples at tt
   * - ``signoff run signoff/mixer_array.toml``
     - 1.3
     - 1.9
     - the array's rows, all open
   * - Total
     - 651.2
     - 1376.4
     -

The unit's sign-off splits by bench as below, from ``signoff sim signoff/mixer_unit.toml BENCH --schematic`` for each bench in turn at commit be19a5a. The operating point of the bias bench costs 0.8 s a run with the kit's models loaded, so almost all of the other runs' time is their transient.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Bench
     - Runs
     - CPU (s)
     - CPU a run (s)
     - Transient
   * - conversion_gain
     - 7
     - 48.6
     - 6.9
     - 30 LO periods, 5 ps largest step
   * - bias
     - 7
     - 5.8
     - 0.8
     - operating point
   * - lo_feedthrough
     - 27
     - 178.3
     - 6.6
     - 28 LO periods, 5 ps largest step, 7 corners and 20 mismatch samples
   * - two_tone
     - 7
     - 115.5
     - 16.5
     - 136 LO periods, 10 ps largest step
   * - startup
     - 7
     - 63.7
     - 9.1
     - 40 LO periods, 5 ps largest step
   * - Total
     - 55
     - 411.9
     -
     -

The common-mode study's sweep over fixed common modes (``make sweep``) is not part of ``make test``. It adds three runs on the schematics and took 436 CPU-seconds for the whole study with the sweep.

At be19a5a every ngspice run spent about 8 to 14 s of CPU loading the kit's models before it simulated anything, so the number of runs mattered as much as their length, and the common-mode study runs many operating points inside each ngspice process for that reason. With the model files that signoff now includes, the bias bench's whole run at tt, its operating point included, took 1.0 CPU-second at ab70c96 and 0.6 at 35ecb9b (Unit sign-off time), so a run's cost is now almost all its transient.

The array's cost
----------------

The array is not drawn yet, so its cost was measured on a schematic-level approximant of the 16-unit array in ``tests/cases/budget_probe`` (314 device instances with the LO tree, NOR gates, replica and reference inverters), at tt and 27 C, one ngspice process at a time. The probe's own page gives the commands and every figure. It gave 3.19 CPU-s per simulated ns with a largest step of 2 ps, 1.72 with 5 ps, and a fixed 13.6 CPU-s for each run. The 5 ps step moved output power by 0.0002 dB and supply current by 0.003 mA against the 2 ps step.

From a DC operating point the array reaches its periodic state within one LO period. One settling period and one measured period (1+1) gave the same full-scale power, supply current and zero-baseband leakage as 10 settling and 20 measured periods, within 1e-7 of each figure's margin to its row. Stepping the code 0 to 16 in one transient with 1+1 windows moved INL and DNL by at most 3e-5 unit.

One case needs care. When the gated state (code 0) follows full scale in one transient, its window still holds the tail of full scale, which reads -70.5 dBc with 1+1. That is 3% of the leakage amplitude at the -40 dBc limit. Code 0 must therefore come first, straight after the operating point.

Budget
------

The budget below is fixed from these figures. The array lines use the rules that follow it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part
     - Measured (core-minutes)
     - Budget (core-minutes)
     - Plan
   * - Build of the environment and all layouts, netlists and studies
     - 4.8, of which 0.6 is the environment
     - 5
     - 5
   * - pytest
     - 6.3, over its line (below)
     - 2
     -
   * - Primitives, 28 cells, DRC, LVS and benches
     - 6.0 for 28 cells, with make rings and make tap-lvs
     - 10
     - 10
   * - Unit, extraction and four benches at 7 corners
     - 11.7 on the unit and the bias cell extracted with wire resistance at 35ecb9b, and 12.9 at 366e238, its fault included (Unit sign-off time); 22.4 at ab70c96 and 30.9 at e1ff172 before that repair; 62.4 with the default solver at a2ece43; 41.8 on the unit alone at 037f873; 5.9 on the schematic at f553d53
     - 15
     - 15
   * - Array, extraction and benches at 7 corners, model bench included
     - 9.5 (probe, one shared transient per corner)
     - 15
     - 25
   * - Array leakage over 40 mismatch samples
     - 16.6 (probe)
     - 20
     - 25
   * - Array IMD3 at tt, 128 measured periods
     - 4.3 (probe, extrapolated)
     - 5
     -
   * - Faults, each rebuilding its part and rerunning one row
     - missing_guard_ring, 5 s of wall time, counted in the primitives line; unbalanced_pair, 1.5, counted in the unit's line
     - 20
     - 20
   * - Total
     -
     - 92
     - 100

pytest is over its line by 4.3 core-minutes. The switch columns' edge tests run one ngspice process for each of the seven corners (110 s at be19a5a) and two bound sweeps, and the unit's benches add three ``signoff sim`` runs at tt: the LO feedthrough bench with and without 1 pF on LOP_B, and the two-tone bench's back-off. The fresh-clone test adds about 1.1 core-minutes: it makes a second project environment in a clone, from pip's cache when ``make venv`` has filled it, and draws the twenty-eight layouts there. The build, with the environment now in it, is under its line at f553d53 (4.8), but its common-mode study took 258 and 264 CPU-seconds in two runs at be19a5a against 216 here, so it can go over. The whole run stays far inside the 100 core-minutes, so the lines are left as they are and the overruns are recorded here.

The unit's line held its four benches and the bias bench on the schematic, 5.9 of its 15 core-minutes at f553d53 (6.4 at be19a5a). Since the unit is drawn, signoff runs every bench on the unit extracted with wire resistance, at all seven corners. ``signoff run signoff/mixer_unit.toml`` at commit fc6b509 took 441 s of wall time and 2778 CPU-seconds (46.3 core-minutes) on the 8-core machine, measured with ``/usr/bin/time``, so the unit is over its line by 31.3 core-minutes. That run includes the unbalanced_pair fault, about 1.5 core-minutes (below), and other jobs shared the machine for part of it. The same configuration at commit 1133d4d, with the same layout and benches and no fault, took 318 s and 2396 CPU-seconds (39.9 core-minutes). At commit 037f873, with the unit rerouted for the antiphase rule (design review, L7), the run took 426 s and 2510 CPU-seconds (41.8 core-minutes), with no other job of this project on the machine, so the unit is over its line by 26.8 core-minutes.

Since the bias cell is drawn, every bench also runs the bias cell extracted with wire resistance (796 resistors). ``time signoff run signoff/mixer_unit.toml`` at commit a2ece43, with ngspice's default solver, took 613 s of wall time and 3742 CPU-seconds (62.4 core-minutes), its fault included, with no other job of this project on the machine. On the same tree, ``signoff sim signoff/mixer_unit.toml conversion_gain --corner tt`` took 57.6 s of wall time and 57.9 CPU-seconds, and the same command with ``options = "klu"`` in the configuration's ``[spice]`` table took 30.2 s and 30.5 CPU-seconds, under ``/usr/bin/time``, with the same figures to the fifth digit. The configuration therefore solves with KLU. ``time signoff run signoff/mixer_unit.toml`` at commit e1ff172, which differs from a2ece43 only in that option, took 307 s of wall time and 1856 CPU-seconds (30.9 core-minutes), again alone on the machine, and every figure agreed with the a2ece43 run within 0.1 % except imd3 at tt_hot (-50.5 against -50.7 dBc). The unit was then over its line by 15.9 core-minutes. The same command at ab70c96, on the same layout, took 1347 CPU-seconds (22.4 core-minutes), and since 35ecb9b the unit is inside its line, at 11.7 to 12.9 core-minutes in three runs (Unit sign-off time).

The table below gives one ngspice run of each bench at tt on the extracted unit against the schematic. The conversion-gain figures are from commit fc6b509: ``signoff sim signoff/mixer_unit.toml conversion_gain --corner tt`` with and without ``--schematic`` wrote the decks, and ``ngspice -b run.sp`` of each deck was timed with ``/usr/bin/time``. The whole ``signoff sim`` command took 50.1 CPU-seconds on the rc netlist and 7.4 on the schematic, because it also extracts and matches the unit. The other benches' figures are from ``signoff sim signoff/mixer_unit.toml BENCH --corner tt`` under ``/usr/bin/time`` at commit 1133d4d. Each transient costs five to six times as much as on the schematic, where the plan's single measurement was about three times.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - CPU a run, extracted (s)
     - CPU a run, schematic (s)
     - Ratio
   * - conversion_gain (fc6b509, ngspice alone)
     - 37.2
     - 5.9
     - 6.3
   * - conversion_gain (1133d4d)
     - 36.2
     - 6.9
     - 5.2
   * - lo_feedthrough
     - 37.7
     - 6.6
     - 5.7
   * - two_tone
     - 81.6
     - 16.5
     - 4.9
   * - startup
     - 46.7
     - 9.1
     - 5.1
   * - bias
     - 1.9
     - 0.8
     - 2.4

From these rates, the seven corners cost about 250 CPU-seconds for conversion_gain, 265 for lo_feedthrough, 570 for two_tone and 330 for startup, and the 20 mismatch samples of the stretch row leak_zero_mc about 750 (12.5 core-minutes). Three savings were listed here as estimates: a 20 ps step on the conversion-gain, LO feedthrough and start-up decks, folding the conversion-gain bench's figures into the feedthrough deck, and running the two-tone bench at tt alone. The first was measured and taken, with a deck of its own for the mismatch samples (Unit sign-off time). The second would merge two benches and the third would drop six corners' figures, so neither was tried.

Faults are timed in the same way. The unit's unbalanced_pair fault, written first as a row fault on leak_zero, reruns the LO feedthrough bench at all seven corners on the rebuilt and extracted copy. ``signoff run signoff/mixer_unit.toml --only faults`` in that form took 3395 CPU-seconds, of which the run on a clean copy of the whole specification, which ``--only faults`` needs, was about 2690 by the full run above less its fault. The row fault is therefore about 700 CPU-seconds (12 core-minutes), an estimate by difference, over the 5 core-minutes that a fault may cost (design review, U5). The entry is therefore a command fault that runs the LO feedthrough bench at ss_hot alone. ``signoff run signoff/mixer_unit.toml --only faults`` in that form, on the tree that was committed as fc6b509, took 91 CPU-seconds, its run on a clean copy included.

With the unit at 46.3 core-minutes, the measured lines and the array's budget lines add up to about 123 core-minutes (4.8, 6.3, 6.0 and 46.3 measured, 40 for the array and 20 for faults budgeted), over the 100 that 60 minutes on 2 cores allow. With the unit at 41.8, from the run at 037f873, the sum is about 118, and with the unit and the bias cell at 30.9, from the run at e1ff172, about 108. With the unit at 12.9, from the slowest run of the repaired decks at 366e238, it is about 90, before pytest's 3.0 core-minutes of long-form tests (Unit sign-off time). The array's lines must still be measured again from an rc run before its benches are written (design review, L5).

The array benches must keep to these rules:

- A window with DC baseband is one settling LO period and one measured LO period, from the DC operating point. The probe checked this once against 10+20 periods, and the array bench checks it once more on the extracted array before it relies on it.
- The largest time step is 5 ps.
- Full scale, linearity, the corner leakage windows and the model comparison share one transient at each corner. Code 0 comes first, straight after the operating point, then the codes 1 to 16, then the zero-baseband window.
- A window with baseband tones is a whole multiple of 128 LO periods after its settling.
- The run times are measured again on the extracted array before its layout is signed off, and this budget is revised from them. Extraction was not measured by the probe. A stand-in of 1 fF on every node made the runs faster, not slower, but it has no coupling capacitors.

With these rules the probe puts the whole run near 80 to 94 core-minutes, or 40 to 47 minutes on 2 cores if the jobs pack well. With three settling and three measured periods and a 2 ps step, as the plan first read it, the array benches alone would need 158 core-minutes.

Unit sign-off time
------------------

The unit's sign-off was over its 15-core-minute line, and it was brought back by changing only how its figures are simulated, each change measured first. No corner, sample, row, bench or fault was dropped, and no limit moved.

``/usr/bin/time signoff run signoff/mixer_unit.toml`` at commit ab70c96, on a fresh build of that commit, took 227 s of wall time and 1347 CPU-seconds (22.4 core-minutes), its fault included, with no other job of this project on the 8-core machine. It ended in SIGNOFF PASS. The same layout and benches had taken 1856 CPU-seconds at e1ff172 (Budget, above); the cause of the difference was not looked into. At commit 35ecb9b, which changes only the decks and the solver option below, the same command took 144 s of wall time and 699 CPU-seconds (11.7 core-minutes), again alone on the machine, and ended in SIGNOFF PASS. A run of the same tree before it was committed took 121 s and 631 CPU-seconds, and a run at 366e238, which only shares code between the two feedthrough post scripts, took 153 s and 773 CPU-seconds (12.9 core-minutes) and wrote a ``spec/values.csv`` equal byte for byte to that of 35ecb9b. The three runs of the same decks spread by 23 %, and the cause was not looked into. The unit is 2.1 core-minutes inside its line by the slowest of them.

What changed:

- **A 20 ps step.** The conversion-gain, LO feedthrough and start-up decks take a largest time step of 20 ps in place of 5 ps. ``benches/long/`` keeps each deck as it was, and ``tests/test_long_forms.py`` runs each short deck and its long form at tt on the extracted unit, through ``signoff sim``, and holds every figure that the post script prints to the tolerances below.
- **KLU's pivot tolerance.** With a 20 ps step and KLU's default pivot tolerance, Newton failed to converge at many time points at the hot corners. The LO feedthrough deck took 166 CPU-seconds at tt_hot and 213 at ff_hot (2010 and 2467 rejected time points), and the conversion-gain deck 140 at ff_hot. Even with the old 5 ps step, the conversion-gain deck took 130 CPU-seconds at ff_hot against 19 at tt, each alone, with 1067 rejected time points at ff_hot. With ``pivrel=0.1`` in the configuration's solver options, every run of the three decks took 6 to 13 CPU-seconds. ngspice's default solver at 20 ps gave the same figures at ff_hot (feedthrough -83.355 dBc in both), but took about twice as long: 113 CPU-seconds for the conversion-gain deck at seven corners, against 53 with KLU at ``pivrel=0.1``. The configuration therefore keeps KLU with ``pivrel=0.1``.
- **A mismatch deck.** The 20 samples of leak_zero_mc run on ``benches/leak_zero.sp``, which holds the LO feedthrough deck's reference and zero-baseband windows without its gated segment: 8 LO periods in place of 28. Its instances are those of the feedthrough deck in the same order, so a seed draws the same sample in both. The operating point of sample 17 gave the same output and supply currents to seven digits in both decks (i(VDD) = -438.859 uA). Over the 20 samples, the mismatch deck at 20 ps moved leak_zero_dbc by at most 0.74 dB from the feedthrough deck at 5 ps (sample 7, at -66.4 dBc), and by at most 0.20 dB for the samples within 20 dB of the -40 dBc bar. ``tests/test_long_forms.py`` compares the two decks over the first three samples at tt.

These were measured, and not taken:

- **The two-tone bench on the array's frame.** Two tones on 4 and 5 steps of 915 MHz / 16, one settling period and 16 measured periods (21 LO periods in place of 136), took 47 CPU-seconds for the seven corners in place of 308. It moved imd3_dbc by 1.7 to 4.5 dB: -42.95 against -46.35 dBc at tt, and 4.4 dB at tt_hot, ss_hot and ff_hot. With four settling periods in place of one it gave the same -42.95 dBc at tt, so the move comes from the tones' frequency (229 and 286 MHz in place of 28.6 and 35.7 MHz), not from settling. The deck keeps its frame.
- **A 20 ps step on the two-tone bench.** With KLU at ``pivrel=0.1``, it moved imd3_dbc by 0.75 dB at ss_hot (-49.64 against -50.39 dBc), over the 0.5 dB tolerance. The deck keeps its 10 ps step.

Fewer settling periods were not tried. The line holds without them.

Each of these trials was a rerun of the decks that the run at ab70c96 wrote, with the one change edited into each deck, run by ngspice with signoff's own start-up file (``ngbehavior=hsa``), eight at a time, with the bench's post script after each run. Without that start-up file ngspice draws other mismatch samples from the same seed, so the start-up file is needed to rerun a sample. ``tests/cases/unit_time`` keeps the edits and the commands.

The table below gives each bench's CPU-seconds a run, from the decks that the runs at ab70c96 and 35ecb9b wrote. The tt column reruns the tt deck alone, one ngspice process on an otherwise idle machine. The batch columns rerun every deck of both runs in one batch, eight ngspice processes at a time, as signoff runs them, which costs more CPU a run than one process alone.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 14 14 14

   * - Bench
     - Runs
     - tt alone, before (s)
     - tt alone, after (s)
     - Batch, before (s)
     - Batch, after (s)
     - What changed
   * - conversion_gain
     - 7
     - 18.5
     - 8.2
     - 328.1
     - 82.3
     - 20 ps step, pivot tolerance
   * - lo_feedthrough
     - 7
     - 16.5
     - 7.1
     - 194.3
     - 77.5
     - 20 ps step, pivot tolerance
   * - leak_zero_mc samples
     - 20
     - 20.7 (sample 1)
     - 3.4 (sample 1)
     - 377.2
     - 55.2
     - the mismatch deck, 8 LO periods in place of 28, 20 ps step
   * - startup
     - 7
     - 22.6
     - 10.0
     - 215.4
     - 105.1
     - 20 ps step, pivot tolerance
   * - two_tone
     - 7
     - 39.0
     - 44.6
     - 412.4
     - 362.1
     - pivot tolerance only
   * - bias
     - 7
     - 1.0
     - 0.6
     - 3.9
     - 3.5
     - none
   * - Total
     - 55
     -
     -
     - 1531.3
     - 685.7
     -

The pivot tolerance costs the two-tone deck about 14 % at tt, and saves more than that at the corners where KLU's default failed (ss_hot and ff_hot), so the batch still fell by 12 %.

The table that follows pairs every figure of the two sign-off runs, at every corner and sample, with the move from before to after. The tolerances are those of this repair: fund_fs and idd_fs within 0.5 %, startup within 0.05 ns, imd3 within 0.5 dB, feedthrough, leak_zero and each of the 20 mismatch samples within 1 dB, or 3 dB where both runs are more than 20 dB inside the bar, and any other figure within 1 dB. Every figure held. The largest moves were 0.07 % for fund_fs (ss_cold), 0.12 % for idd_fs (ss_cold), 0.0023 ns for startup (ss_cold), 0.19 dB for imd3 (tt_hot), 0.48 dB for leak_zero (tt, 28 dB inside its bar), 2.2 % (0.19 dB) for idd_off (tt_hot) and 0.74 dB for a mismatch sample (sample 7, 26 dB inside). The datasheet of the unit's own page is now generated from the run at 35ecb9b. ``comseg.run_comparison`` writes the table from the two runs' ``spec/values.csv``, which are kept in ``tests/fixtures/unit_runs``, and a test checks that the committed table is what its command writes.

.. include:: mixer_unit_signoff_runs.rst

``tests/test_long_forms.py`` adds two ``signoff sim`` runs to pytest: six decks at tt, and two decks over three samples at tt. It took 61 s of wall time and 179 CPU-seconds (3.0 core-minutes) alone under ``/usr/bin/time`` on the tree of 35ecb9b, and counts in pytest's line.
