Verification run time
=====================

CI builds every layout, netlist and study from source, runs pytest and runs every signoff configuration whole. It must end within 60 minutes on a machine that may have only 2 cores, so the whole run must stay under about 100 core-minutes. This page gives what each step of ``make test`` costs today and the budget that the later blocks must fit.

Steps of make test
------------------

The figures below were taken on a fresh clone of main (commit be19a5a) with an empty HOME, on an 8-core machine (Intel Xeon at 2.00 GHz), by running each step of ``make test`` in turn under ``/usr/bin/time``, after the unit's LO feedthrough, two-tone and start-up benches were added. CPU time is user and system time, and includes the children that each step waits for. The whole of ``.ci/run`` on another fresh clone took 592 s of wall time and 23.5 minutes of CPU. Held to two cores with ``taskset -c 0,1``, as on the smallest CI machine, it took 945 s of wall time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - Wall (s)
     - CPU (s)
     - What it does
   * - ``make netlists``
     - 4.4
     - 3.3
     - thirty-one xschem netlists, among them the unit, the bias cell and the study's stack
   * - ``make layouts``
     - 33.8
     - 31.2
     - twenty-eight layouts, of which sixteen draw devices with Magic, and klayout.db wiring
   * - ``build/studies/segmented.csv``
     - 12.7
     - 12.6
     - the segmented-generation model
   * - ``build/studies/common_mode.txt``
     - 82.9
     - 258.1
     - the common-mode study's design point, 7 ngspice runs on the extracted pair, cascode and mirror, at most 4 at a time
   * - ``python3 -m pytest``
     - 327.0
     - 331.9
     - 686 tests, among them the seven-corner NOR and enable edge decks (110 s), seven ``signoff sim`` runs and the mirror, pair and edge decks
   * - ``make rings``
     - 0.9
     - 0.9
     - the guard-ring check on twenty-eight layouts
   * - ``make tap-lvs``
     - 11.6
     - 11.2
     - Magic extraction and match of the twelve rings and strips
   * - ``make hierarchy``
     - 0.4
     - 0.3
     - the unit's netlist holds primitive cells only
   * - ``signoff run signoff/primitives.toml``
     - 80.9
     - 394.5
     - DRC, LVS and extraction of twenty-eight cells, the pair, mirror and column benches at 7 corners with 40 mismatch runs each for the pair and the four mirrors, and the missing_guard_ring fault
   * - ``signoff run signoff/mixer_unit.toml``
     - 65.0
     - 386.0
     - the unit's four benches and the bias bench at 7 corners on the schematic, and the LO feedthrough bench over 20 mismatch samples at tt
   * - ``signoff run signoff/mixer_array.toml``
     - 1.5
     - 2.0
     - the array's rows, all open
   * - Total
     - 621.1
     - 1432.0
     -

The unit's sign-off splits by bench as below, from ``signoff sim signoff/mixer_unit.toml BENCH --schematic`` for each bench in turn at the same commit. The operating point of the bias bench costs 0.8 s a run with the kit's models loaded, so almost all of the other runs' time is their transient.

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

Every ngspice run spends about 8 to 14 s of CPU loading the kit's models before it simulates anything, so the number of runs matters as much as their length. The common-mode study runs many operating points inside each ngspice process for that reason.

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
   * - Build of all layouts, netlists and studies
     - 5.1, over its line (below)
     - 5
     - 5
   * - pytest
     - 5.5, over its line (below)
     - 2
     -
   * - Primitives, 28 cells, DRC, LVS and benches
     - 6.8 for 28 cells, with make rings and make tap-lvs
     - 10
     - 10
   * - Unit, extraction and four benches at 7 corners
     - 6.4 for the four benches and the bias bench on the schematic, 20 mismatch samples included, with make hierarchy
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
     - missing_guard_ring, 5 s of wall time, counted in the primitives line
     - 20
     - 20
   * - Total
     -
     - 92
     - 100

pytest is over its line by 3.5 core-minutes. The switch columns' edge tests run one ngspice process for each of the seven corners (110 s) and two bound sweeps, and the unit's benches add three ``signoff sim`` runs at tt: the LO feedthrough bench with and without 1 pF on LOP_B, and the two-tone bench's back-off. The build is over its line by 0.1 core-minutes. Its common-mode study took 258 and 264 CPU-seconds in two runs at this commit. The whole run stays far inside the 100 core-minutes, so both lines are left as they are and the overruns are recorded here.

The unit's line holds its four benches and the bias bench on the schematic, 6.4 of its 15 core-minutes. The plan measured one unit bench at 17.7 CPU-s on the rc netlist against 6.2 s on the schematic. If every transient here slowed by that factor, the unit would need about 18 core-minutes, so the benches must be timed again on the extracted unit when it is drawn. Most of the cost is the 20 mismatch samples of the LO feedthrough bench (132 s) and the two-tone bench's 136 LO periods at seven corners (116 s).

The array benches must keep to these rules:

- A window with DC baseband is one settling LO period and one measured LO period, from the DC operating point. The probe checked this once against 10+20 periods, and the array bench checks it once more on the extracted array before it relies on it.
- The largest time step is 5 ps.
- Full scale, linearity, the corner leakage windows and the model comparison share one transient at each corner. Code 0 comes first, straight after the operating point, then the codes 1 to 16, then the zero-baseband window.
- A window with baseband tones is a whole multiple of 128 LO periods after its settling.
- The run times are measured again on the extracted array before its layout is signed off, and this budget is revised from them. Extraction was not measured by the probe. A stand-in of 1 fF on every node made the runs faster, not slower, but it has no coupling capacitors.

With these rules the probe puts the whole run near 80 to 94 core-minutes, or 40 to 47 minutes on 2 cores if the jobs pack well. With three settling and three measured periods and a 2 ps step, as the plan first read it, the array benches alone would need 158 core-minutes.
