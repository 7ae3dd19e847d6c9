Verification run time
=====================

CI builds every layout, netlist and study from source, runs pytest and runs every signoff configuration whole. It must end within 60 minutes on a machine that may have only 2 cores, so the whole run must stay under about 100 core-minutes. This page gives what each step of ``make test`` costs today and the budget that the later blocks must fit.

Steps of make test
------------------

The figures below were taken on a fresh clone of main with an empty HOME, on an 8-core machine (Intel Xeon at 2.00 GHz), by running each step of ``make test`` in turn under ``/usr/bin/time``, after the power-mixer unit's schematic, its bias cell, the PMOS mirror and three more switch columns were added. CPU time includes the children that each step waits for. The whole of ``.ci/run`` on another fresh clone took 368 s of wall time and 13.9 minutes of CPU. Held to two cores with ``taskset -c 0,1``, as on the smallest CI machine, it took 590 s of wall time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - Wall (s)
     - CPU (s)
     - What it does
   * - ``make netlists``
     - 2.9
     - 2.9
     - thirty-one xschem netlists, among them the unit, the bias cell and the study's stack
   * - ``make layouts``
     - 30.4
     - 29.9
     - twenty-eight layouts, of which sixteen draw devices with Magic, and klayout.db wiring
   * - ``build/studies/segmented.csv``
     - 10.5
     - 11.3
     - the segmented-generation model
   * - ``build/studies/common_mode.txt``
     - 69.2
     - 225.2
     - the common-mode study's design point, 7 ngspice runs on the extracted pair, cascode and mirror, at most 4 at a time
   * - ``python3 -m pytest``
     - 215.9
     - 224.9
     - 512 tests, among them the seven-corner NOR and enable edge decks (82 s), four ``signoff sim`` runs and the mirror, pair and edge decks
   * - ``make rings``
     - 0.8
     - 0.8
     - the guard-ring check on twenty-eight layouts
   * - ``make tap-lvs``
     - 8.9
     - 8.9
     - Magic extraction and match of the twelve rings and strips
   * - ``make hierarchy``
     - 0.2
     - 0.2
     - the unit's netlist holds primitive cells only
   * - ``signoff run signoff/primitives.toml``
     - 45.4
     - 300.8
     - DRC, LVS and extraction of twenty-eight cells, the pair, mirror and column benches at 7 corners with 40 mismatch runs each for the pair and the four mirrors, and the missing_guard_ring fault
   * - ``signoff run signoff/mixer_unit.toml``
     - 8.6
     - 39.6
     - the conversion-gain and bias benches at 7 corners on the schematic
   * - ``signoff run signoff/mixer_array.toml``
     - 1.6
     - 2.5
     - the array's rows, all open
   * - Total
     - 394.4
     - 847.0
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
     - 4.5
     - 5
     - 5
   * - pytest
     - 3.7, over its line (below)
     - 2
     -
   * - Primitives, 28 cells, DRC, LVS and benches
     - 5.2 for 28 cells, with make rings and make tap-lvs
     - 10
     - 10
   * - Unit, extraction and four benches at 7 corners
     - 0.7 for the conversion-gain and bias benches on the schematic, with make hierarchy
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

pytest is over its line by 1.7 core-minutes. Most of the growth is the switch columns' edge tests, which run one ngspice process for each of the seven corners (82 s) and two bound sweeps (27 s), and every ngspice process spends 8 to 14 s of CPU loading the kit's models. The whole run stays far inside the 100 core-minutes, so the line is left as it is and the overrun is recorded here. The unit's line holds only the schematic benches so far, and its four benches on the extracted unit must be timed again when the unit is drawn.

The array benches must keep to these rules:

- A window with DC baseband is one settling LO period and one measured LO period, from the DC operating point. The probe checked this once against 10+20 periods, and the array bench checks it once more on the extracted array before it relies on it.
- The largest time step is 5 ps.
- Full scale, linearity, the corner leakage windows and the model comparison share one transient at each corner. Code 0 comes first, straight after the operating point, then the codes 1 to 16, then the zero-baseband window.
- A window with baseband tones is a whole multiple of 128 LO periods after its settling.
- The run times are measured again on the extracted array before its layout is signed off, and this budget is revised from them. Extraction was not measured by the probe. A stand-in of 1 fF on every node made the runs faster, not slower, but it has no coupling capacitors.

With these rules the probe puts the whole run near 80 to 94 core-minutes, or 40 to 47 minutes on 2 cores if the jobs pack well. With three settling and three measured periods and a 2 ps step, as the plan first read it, the array benches alone would need 158 core-minutes.
