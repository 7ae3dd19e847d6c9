Design review
=============

Three reviewers worked through the plan for comseg before any design work, and further cases were raised later against the plan, the specification and the drawn unit. Each table gives the failing case, the fix or the reason for none, and the test or run that covers it. The history of each fix is kept on the page of the part it concerns, which the cells cite. A finding stays open until the test or run that covers it has landed, and every open finding has its row in ``signoff/pending``.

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
     - One finger removed from one side of one pair in one unit of sixteen leaked -44.7 dBc at tt, -43.1 dBc at ss_hot and -46.3 dBc at ff_cold in a lumped probe, inside the -40 dBc row, so the planned fault could not fail it.
     - high
     - The unbalanced-pair fault is planted in the unit cell, which the array places sixteen times, and the unit gets its own zero-baseband leakage row of -40 dBc of unit full scale. The one-unit case is recorded and not planted.
     - The unbalanced_pair fault (``tests/faults/unbalanced_pair.patch``) on the unit and on the array, and the one-finger-fewer case of ``make unbalanced-pair`` (Power-mixer unit, Unbalanced-pair fault). The study prints the zero-baseband to full-scale ratio behind the pair's bounds (common-mode study, Zero-baseband and full-scale current).
     - open until the fault runs on the array; the unit's part is closed
   * - R2
     - A switch and a cascode stacked in one diffusion column shared the diffusion between them, which shorted node X to the cascode source and bypassed the pair.
     - high
     - ``comseg.primitives.switch_column`` shares diffusion only between devices in series and writes no GDS for a column that would join two different nets. The LO switch and the cascode are separate one-high NMOS columns.
     - ``test_switch_and_cascode_in_one_column_name_both_nets`` in ``tests/test_switch_column.py``, ``signoff run signoff/primitives.toml``, ``make hierarchy`` on ``xschem/mixer_unit.sch``, and the unit's LVS in ``signoff run signoff/mixer_unit.toml`` at commit 1133d4d (Power-mixer unit, Layout).
     - closed
   * - R3
     - The model comparison printed segment_error_lsb, but no row bounded it, so a model with double the unit amplitude passed.
     - high
     - A project row bounds segment_error_lsb at 0.25 unit, and the doubled_model fault must fail it.
     - The doubled_model fault, which comes with the Verilog-A model.
     - open
   * - R4
     - A transistor-level LO tree drew 1.66 mA and its NOR stages 1.58 mA at ff_cold against 2.5 mA budgeted, and the unit's fundamental budget was set for -2 dBm while the array was sized for -3 dBm.
     - medium
     - The design point is -3 dBm at ss_hot, with 0.56 mA for each unit and its NOR drivers, 1.7 mA for the tree, 0.3 mA for the bias, 1.04 mA of margin and 0.39 mA of unit fundamental.
     - A schematic bench of one tree phase with sixteen NOR gates and switches, then the unit and array sign-off runs. The stack's own current at ff_cold is recorded by the common-mode study (common-mode study, Design point).
     - open
   * - R5
     - An ideal source driving a gate returns its charge every period, so sixteen NOR inputs and 100 fF of wire took 0.55 mA per phase while the source's average current read 3.2 uA.
     - medium
     - The benches drive LOP, LON and T[15:0] through fixed reference inverters supplied from the measured VDD.
     - A test of the fullscale bench that hangs 1 pF on LOP and must see idd_ma rise by 1.65 mA within 10%. On the unit, ``test_lo_load_is_drawn_from_the_driver_supply_alone`` in ``tests/test_lo_feedthrough.py`` (Power-mixer unit, LO feedthrough bench).
     - open until the array's test lands; the unit's part is closed
   * - R6
     - A cross-coupled pair on the NOR outputs fought every disabled unit, whose outputs are both low, and drew 0.27 to 0.37 mA per disabled unit.
     - medium
     - The cross-coupled pair sits on the inverted LO lines at the tree's leaves, and the enable device sits at the top of the NOR's PMOS stack.
     - idd_off_ua of the LO feedthrough bench (``benches/lo_feedthrough.sp``) read at most 0.416 uA on the schematic (Power-mixer unit, Budgets) and 0.593 uA at ff_hot on the extracted unit and bias cell in ``signoff run signoff/mixer_unit.toml`` at commit e1ff172 (Power-mixer unit, On the extracted unit and bias cell).
     - closed
   * - R7
     - A ring of dummy units around the 4 x 4 grid made 6 x 6 sites and about 23700 um2 with the periphery, against 15000 um2.
     - high
     - The array is tiled with the dummy ring off. Each pair has its own end dummies and each unit its own guard ring.
     - ``test_blank_unit_tiled_four_by_four_is_72_by_128`` in ``tests/test_unit_array.py``, run in ``make test``, reads 72 x 128 um, and 108 x 192 um (20736 um2) with the dummy ring (primitives guide, Unit array). The array's own area row (mixer_array area) comes with the array and is open in ``signoff/pending``.
     - closed
   * - R8
     - With baseband tones at multiples of 915 MHz / 128, a window of a whole number of LO periods that is not a multiple of 128 cuts the tones and smears IMD3.
     - medium
     - With baseband tones present, the window is a whole multiple of 128 LO periods.
     - ``tests/test_two_tone.py`` on ``benches/two_tone.py`` (Power-mixer unit, Two-tone bench). The unit's two-tone bench, one window of 128 LO periods, printed imd3_dbc of -41.6 to -51.3 dBc in ``signoff run signoff/mixer_unit.toml`` on the schematic.
     - closed
   * - R9
     - A check that only asks whether each device lies inside some closed ring passes a unit whose pair has lost its own ring.
     - medium
     - Each generator declares the rings it draws, and the check fails if a declared ring is missing, open or of the wrong type.
     - The missing_guard_ring fault of ``signoff/primitives.toml``, which must make ``make rings`` fail, and ``test_pair_that_lost_its_ring_inside_an_outer_ring_fails`` in ``tests/test_guard_ring_check.py``, both run in ``make test`` and ``signoff run signoff/primitives.toml`` (primitives guide, Guard-ring check).
     - closed
   * - R10
     - With the common mode fixed at 0.956 V, one unit gave 0.441 mA of fundamental at ss_hot and drew 0.689 mA at ff_cold with its NOR drivers, so the two unit budgets could not both hold.
     - medium
     - The replica and mirror are a cell of their own, mixer_bias, which the unit benches instantiate with an ideal 10 uA IREF.
     - The conversion-gain bench (``benches/conversion_gain.sp``) meets both budgets on the schematic (Power-mixer unit, Budgets) and on the extracted unit and bias cell at commit e1ff172, with 0.429 mA at ss_hot and 0.493 mA at ff_cold (Power-mixer unit, On the extracted unit and bias cell). The study compares the fixed and replica common modes (common-mode study, Fixed common mode).
     - closed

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
     - With three settling and three measured LO periods per window at the plan's simulation speed, linearity at seven corners and leakage over 40 mismatch samples would need about 91 core-minutes against 50 budgeted, so CI could not finish within 60 minutes on 2 cores.
     - The array approximant ``tests/cases/budget_probe`` at tt needed 158 core-minutes for the array benches with 3+3 windows and a 2 ps step. With 1+1 windows, which match 10+20 windows, and a 5 ps step it needed 44, or 30 with one shared transient per corner (Verification run time, The array's cost).
     - The window rules and the fixed budget, with the run times measured again on the extracted array before its layout is signed off (Verification run time, Budget).
     - open, with the array (comseg:cell:mixer_array in signoff/pending)

Review of the unit
------------------

One reviewer read the plan, the common-mode study and the landed pair, and ran short stack simulations with the kit's models before the unit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 28 10

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - U1
     - The study sized the LO switch at 1.5 um / 0.15 um. One fifth of that is 0.3 um, under the kit's 0.42 um, so the narrow_switches fault could not be drawn.
     - The LO switch is 2.1 um / 0.15 um, the least width whose fifth the kit can draw, in ``comseg.sizing.UNIT`` and in switch_column_n1. The replica switch, first 0.575 um, is now five switch_column_n1 cells in series (L3).
     - ``test_fifth_of_the_switch_is_a_legal_device`` in ``tests/test_mixer_unit.py`` and the strict expected failure ``test_first_study_switch_meets_the_bound_at_ss_hot`` in ``tests/test_switch_column.py`` (common-mode study, Sizes). The narrow_switches fault itself comes with the array.
     - open until the narrow_switches fault lands with the array
   * - U2
     - The study named ss_hot as binding, but tt_hot and ff_hot were lower. With the extracted pair the fundamental fell to 0.396 mA at tt_hot and ff_hot, and with a PMOS 1:8 mirror in place of the ideal 80 uA the unit read 0.384 mA.
     - The study was run again with the extracted primitives and the bias cell (common-mode study, Extraction). The scaled replica could not carry the LO switch's terminal resistance and was replaced by five LO switch cells in series (L3).
     - The common-mode study at all seven corners (``make studies``, which fails when either budget is missed), and the conversion-gain bench, which ends in SIGNOFF PASS on the extracted unit and bias cell in ``signoff run signoff/mixer_unit.toml`` at commit e1ff172 (Power-mixer unit, On the extracted unit and bias cell).
     - closed
   * - U3
     - Gate A of both pairs on BBP put unequal charge from x1 and x2 into AP and AN in antiphase. The stack leaked -46.2 dBc at tt and -43.8 dBc at ss_hot at zero baseband.
     - Gate A of the pair on x1 goes to BBP and gate A of the pair on x2 to BBN, so both drain A strips land on AP (``xschem/mixer_unit.sch``). The primitives guide was corrected.
     - ``test_both_drain_a_strips_land_on_ap`` in ``tests/test_mixer_unit.py``, the study's stack in both wirings (common-mode study, Pair wiring), and the LO feedthrough bench, where leak_zero binds at -67.3 dBc at ss_hot at commit e1ff172 (Power-mixer unit, On the extracted unit and bias cell).
     - closed
   * - U4
     - A disabled NOR took 4.0 uA per phase from whatever drove LO_b, and the bias cell on the unit's supply added at least 90 uA to every unit figure.
     - The unit benches drive LO_b and EN through reference inverters on a supply of their own and run mixer_bias on a third supply.
     - The conversion-gain, LO feedthrough, two-tone and start-up benches and the 1 pF test of R5 (Power-mixer unit, LO feedthrough bench). At commit e1ff172 idd_off binds at 0.593 uA and the bias cell's own supply at 89.6 uA, both at ff_hot (Power-mixer unit, On the extracted unit and bias cell).
     - closed
   * - U5
     - Faults that rerun their row at every corner would burst the CI budget.
     - A fault that costs more than its line becomes a command fault that runs one bench at one corner.
     - The timed fault runs, with the unit's first fault and again with the array. The unit's unbalanced_pair fault, about 12 core-minutes as a row fault, runs as a command fault in 91 CPU-seconds at commit fc6b509 (Verification run time, Budget).
     - open until the array's faults are timed; the unit's part is closed

Review of the unit's layout plan
--------------------------------

One reviewer read the plan's unit and bias-cell layout sections against the landed primitives, their GDS and Magic's extraction. L6 was found while the unit was drawn. The runs are ``signoff run signoff/mixer_unit.toml`` at commit 1133d4d unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 28 10

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - A VDD rail on met1 at the unit's edge shorts to the ring's VSS band and, at the tiling pitch of 31.71 um, to the next unit's rail. A met2 or met3 strap over a pair shorts to the pair's drain strips (Power-mixer unit, Layout).
     - VSS is the ring band, VDD one vertical met3 strap at x = -8.2 um, OUTP, OUTN, BBP and BBN vertical met4 straps from edge to edge, and LOP_B, LON_B and EN met4 pins inside the unit.
     - DRC, LVS with pins and sizes, and extraction with wire resistance of the unit and of the 2 x 2 tile ``mixer_unit_2x2``, whose schematic gives each column's straps one net (Power-mixer unit, Layout).
     - closed
   * - L2
     - A switch below and a cascode above a pair would force X or AP and AN across it. Exact mirror halves are impossible, and 0.2 fF from LOP_B to OUTP alone took the disabled schematic unit to -50.8 dBc at ff_hot.
     - The switch and the cascode of each pair stand below it, the pairs share one tap band, and the unit is held to the rows balance (coupling differences under 0.1 fF) and balance_wiring (wiring differences under 5 %).
     - ``comseg.checks.balance`` with ``tests/test_balance.py``, and the LO feedthrough bench on the extracted unit, as first drawn and after the rerouting of L7 at commit 037f873 (Power-mixer unit, Balance).
     - closed
   * - L3
     - A replica built from series copies of switch_column_n1 cannot draw the ratio of 3.65. Four copies put the fundamental 2.7 % over its budget at ss_hot, and five put the supply 2.1 % under its budget.
     - The replica takes a whole number of series switch cells and a second trim, settled in both resistance views at all seven corners.
     - The study's trials and settled point on the extracted unit in both views, from ``make unit-study`` at commit e1ff172 (common-mode study, Series replica), and the drawn bias cell in ``signoff run signoff/mixer_unit.toml`` at commit e1ff172 (Power-mixer unit, On the extracted unit and bias cell).
     - closed
   * - L4
     - XP1 and XP2 are the same cell, so one finger fewer drawn in diff_pair_u reaches both pairs and leaks only 0.26 nA, where the same edit on XP1 alone leaks 61 uA at tt_hot.
     - The fault's patch adds a pair size with one finger fewer on one side and places it on XP1 alone.
     - The unbalanced_pair fault of ``signoff/mixer_unit.toml``, which fails the leak_zero row from commit fc6b509 on (row form at 7cea842), and ``test_unbalanced_pair_patch_puts_a_pair_of_its_own_on_xp1_alone`` in ``tests/test_mixer_unit_layout.py`` (Power-mixer unit, Unbalanced-pair fault).
     - closed
   * - L5
     - The tracked replica moved the unit's fundamental by 0.42 dB, more than a tenth of the array's power margin, so the array needs wire resistance, and the time budget was sized from a schematic rate.
     - The array is extracted with "rc", and its budget lines are measured again from an rc run of the unit before the array benches are written.
     - One array run at ff_hot with "c" and with "rc". The unit's rc sign-off time, 46.3 core-minutes at commit fc6b509 and 11.7 to 12.9 since the time repair at 35ecb9b, and the rc cost of each bench run are on the verification page (Verification run time, Budget and Unit sign-off time).
     - open until the array's runs land; the unit's part is closed
   * - L6
     - The plan's column of NOR drivers beside the pairs needs 17.65 um of the ring's 17.42 um opening, because separate substrate rings must stand 0.63 um apart (psdm.1), and the pair cannot share the ring's band (Power-mixer unit, Layout).
     - Only the enable pull-up (3.21 um of n-well) stands beside the pairs, and the NOR drivers stand in two mirrored lanes below them, every separate substrate ring 0.63 um from its neighbours.
     - DRC of the unit and the tile. A first drawing with 0.27 um gaps, not committed, failed psdm.1 39 times and nsdm.1 once in KLayout's deck in ``signoff run signoff/mixer_unit.toml --only drc,lvs``.
     - closed

Review of the array plan
------------------------

Before the array is drawn, L7 and L8 were measured on the landed unit and one reviewer read the array plan. The array's findings A1 to A5 come with the array and are open in ``signoff/pending``. L7 is closed, and L8 waits for the array's leak_zero row.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 28 10

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L7
     - The drawn unit passed every balance row yet leaked -44.9 dBc at zero baseband at ff_hot on its rc netlist, because its antiphase gate and x nets coupled unequally into the pair drains and the outputs. The array's sixteen identical units add this leak in phase.
     - A fourth balance rule bounds the differential injection of each antiphase pair of nets into OUTP and OUTN and into AP and AN at 0.05 fF, and the unit's gate and x wiring is rerouted to meet it.
     - The row injection (``injection_ff`` of ``comseg.checks.balance``, tests in ``tests/test_balance.py``) reads 0.0336 fF, against 1.0131 fF before, and leak_zero -64.5 dBc at ff_hot, in ``signoff run signoff/mixer_unit.toml`` at commit 037f873 (Power-mixer unit, Balance).
     - closed
   * - L8
     - 1 pF on LOP_B alone fails leak_zero on the extracted unit at ss_hot and tt_hot.
     - The array's LO tree must load both phases alike.
     - The array's leak_zero row (Power-mixer unit, Open points).
     - open, with the array (mixer_array:spec:leak_zero in signoff/pending)
