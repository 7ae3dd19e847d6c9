Design review
=============

Three reviewers worked through the plan for comseg before any design work, and a second set of cases was raised against it later by reading the plan and the specification. This table carries every finding with the case that showed it, the fix that was taken and the test or run that covers it. A finding stays open until the test or run that covers it has landed. Each open finding also has its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 27 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - One finger removed from one side of one pair in one unit of sixteen gave -44.7 dBc at tt, -43.1 dBc at ss_hot and -46.3 dBc at ff_cold in a lumped probe, all inside the -40 dBc row, so the planned fault could not fail the row. A unit draws only 0.54 to 0.75 of its full-scale current at zero baseband, and the narrowed side draws less.
     - high
     - The unbalanced-pair fault is planted in the unit cell, which the array places sixteen times. The unit gets its own zero-baseband leakage row of -40 dBc of unit full scale. The one-unit case is recorded and not planted.
     - The unbalanced_pair fault on the unit and on the array, and the one-unit case rerun on the schematic when the unit is drawn. The ratio of zero-baseband to full-scale current that the hand estimate needs is printed by the common-mode study for each corner. With the study's sizes it is 0.74 to 0.93, above the review's 0.54 to 0.75, so a pair imbalance leaks more at zero baseband than the review assumed. The pair primitive's imbalance and offset bounds are derived with these ratios (common-mode study, Bounds for the differential pair).
     - open
   * - R2
     - A switch and a cascode stacked in one diffusion column shared the diffusion between them, which shorted node X to the cascode source and bypassed the pair.
     - high
     - switch_column draws one to three series devices of one type and shares diffusion only between devices in series. The LO switch and the cascode are separate one-high NMOS columns.
     - ``comseg.primitives.switch_column`` refuses, and writes no GDS for, any column in which one device's drain and the next device's source are different nets. The test ``test_switch_and_cascode_in_one_column_name_both_nets`` in ``tests/test_switch_column.py`` describes the failing case (switch drain X, cascode source AP) and the refusal names both nets. The six column sizes, among them the LO switch (switch_column_n1) and the cascode (switch_column_nc) as separate one-high NMOS columns, pass DRC and LVS in ``signoff run signoff/primitives.toml``. LVS of the unit against its schematic and the hierarchy check come with the unit.
     - open, until the unit passes LVS
   * - R3
     - The model comparison printed segment_error_lsb, but no row bounded it, so a model with double the unit amplitude passed.
     - high
     - A project row bounds segment_error_lsb at 0.25 unit, and the doubled_model fault must fail it.
     - The doubled_model fault, which comes with the Verilog-A model.
     - open
   * - R4
     - A transistor-level LO tree drew 1.66 mA and its NOR stages 1.58 mA at ff_cold, against 2.5 mA budgeted, and the unit's fundamental budget was set for -2 dBm while the array was sized for -3 dBm.
     - medium
     - The design point is -3 dBm at ss_hot. The budget is 0.56 mA for each unit with its NOR drivers, 1.7 mA for the tree, 0.3 mA for the bias and 1.04 mA of margin. The unit's fundamental budget is 0.39 mA.
     - A schematic bench of one tree phase with sixteen NOR gates and switches, then the unit and array sign-off runs. The stack's own current at ff_cold is recorded by the common-mode study.
     - open
   * - R5
     - An ideal source driving a gate returns its charge every period, so sixteen NOR inputs and 100 fF of wire took 0.55 mA per phase while the source's average current read 3.2 uA.
     - medium
     - The benches drive LOP, LON and T[15:0] through fixed reference inverters supplied from the measured VDD.
     - A test that hangs 1 pF on LOP and must see idd_ma rise by 1.65 mA within 10%. It comes with the fullscale bench.
     - open
   * - R6
     - A cross-coupled pair on the NOR outputs fought every disabled unit, whose outputs are both low, and drew 0.27 to 0.37 mA per disabled unit.
     - medium
     - The cross-coupled pair sits on the inverted LO lines at the tree's leaves, and the enable device sits at the top of the NOR's PMOS stack.
     - The unit bench with EN low, which must show under 1 uA at all seven corners.
     - open
   * - R7
     - A ring of dummy units around the 4 x 4 grid made 6 x 6 sites and about 23700 um2 with the periphery, against 15000 um2.
     - high
     - The array is tiled with the dummy ring off. Each pair has its own end dummies and each unit its own guard ring.
     - The tiler test ``test_blank_unit_tiled_four_by_four_is_72_by_128`` in ``tests/test_unit_array.py`` tiles a blank cell with an 18 x 32 um outline 4 x 4 and reads back exactly 72 x 128 um, and with the dummy ring 108 x 192 um (20736 um2). Both ran in ``make test``. The array's own area row (mixer_array area) comes with the array and is open in ``signoff/pending`` on its own row.
     - closed
   * - R8
     - With baseband tones at multiples of 915 MHz / 128, a window of a whole number of LO periods that is not a multiple of 128 cuts the tones and smears IMD3.
     - medium
     - With baseband tones present, the window is a whole multiple of 128 LO periods.
     - A test of the two-tone post script with a synthetic signal whose IMD3 is known. The DFT that the post script will use already has that test, with tones 2 and 3 steps of 915 MHz / 128 above the LO in a 128-period window, and refuses a window that cuts a tone (tests/test_spectrum.py). The post script itself comes with the imd3 bench.
     - open
   * - R9
     - A check that only asks whether each device lies inside some closed ring passes a unit whose pair has lost its own ring.
     - medium
     - Each generator declares the rings it draws, and the check fails if a declared ring is missing, open or of the wrong type.
     - The missing_guard_ring fault in ``signoff/primitives.toml``, which removes the pair's ring while its declaration stays, and must make ``make rings`` fail. The test ``test_pair_that_lost_its_ring_inside_an_outer_ring_fails`` in ``tests/test_guard_ring_check.py`` draws a gate inside a declared inner ring that is not drawn, inside a drawn outer ring, and the check fails with the inner ring missing. Both ran in ``make test`` and ``signoff run signoff/primitives.toml``.
     - closed
   * - R10
     - With the common mode fixed at 0.956 V, one unit gave 0.441 mA of fundamental at ss_hot and drew 0.689 mA at ff_cold with its NOR drivers, so the two unit budgets could not both hold.
     - medium
     - The replica and mirror are a cell of their own, mixer_bias, which the unit benches instantiate with an ideal 10 uA IREF.
     - The conversion-gain bench at ss_hot and ff_cold. The fixed and replica common modes are compared on the schematic stack by the common-mode study.
     - open

Second review
-------------

These cases were raised by reading the plan and the specification. Each was run on the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 28 30 12

   * - Case
     - Failing case
     - Run
     - Fix
     - Status
   * - 1
     - With three settling and three measured LO periods per window and the plan's simulation speed, linearity at seven corners and leakage over 40 mismatch samples alone would need about 91 core-minutes against 50 budgeted, so CI could not finish within 60 minutes on 2 cores.
     - A schematic approximant of the array (``tests/cases/budget_probe``) at tt. With 3+3 windows and a 2 ps step, the array benches came to 158 core-minutes, so the case holds for the plan as written. With 1+1 windows and a 5 ps step they came to 44, or 30 with one shared transient per corner, and the 1+1 figures matched 10+20 windows within 1e-7 of their margins.
     - The window rules and the fixed budget on the verification page: 1+1 windows from the operating point, a 5 ps step, one shared transient per corner with code 0 first. The run times are measured again on the extracted array before its layout is signed off.
     - open, with the array (comseg:cell:mixer_array in signoff/pending)
