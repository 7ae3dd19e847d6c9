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
     - The unbalanced_pair fault on the unit and on the array, and the one-unit case rerun on the schematic when the unit is drawn. The ratio of zero-baseband to full-scale current that the hand estimate needs is printed by the common-mode study for each corner. At the present design point it is 0.71 to 0.88, above the review's 0.54 to 0.75, so a pair imbalance leaks more at zero baseband than the review assumed. The pair primitive's imbalance and offset bounds are derived with these ratios (common-mode study, Bounds for the differential pair). The one-finger-fewer case is ``tests/faults/unbalanced_pair.patch``, which gives side A of XP1 one finger of 8 um in a copy of the project, in the unit's layout and its schematic. On the schematic, before the unit was drawn, ``make unbalanced-pair`` gave leak_zero_dbc of -17.0 dBc at tt and -15.2 dBc at ss_hot against the faulty unit's own full scale of 0.445 mA and 0.375 mA, where the lumped probe had -20.6 dBc. The target now draws and extracts the patched unit, and at commit fc6b509 it gave -17.4 dBc at tt and -15.7 dBc at ss_hot against a full scale of 0.345 mA and 0.309 mA on the extracted unit with the bias cell's schematic. The patch is the unit's unbalanced_pair fault in ``signoff/mixer_unit.toml``, which fails the unit's leak_zero row (Power-mixer unit, Unbalanced-pair fault).
     - open until the fault runs on the array; the unit's part is closed
   * - R2
     - A switch and a cascode stacked in one diffusion column shared the diffusion between them, which shorted node X to the cascode source and bypassed the pair.
     - high
     - switch_column draws one to three series devices of one type and shares diffusion only between devices in series. The LO switch and the cascode are separate one-high NMOS columns.
     - ``comseg.primitives.switch_column`` refuses, and writes no GDS for, any column in which one device's drain and the next device's source are different nets. The test ``test_switch_and_cascode_in_one_column_name_both_nets`` in ``tests/test_switch_column.py`` describes the failing case (switch drain X, cascode source AP) and the refusal names both nets. The six column sizes, among them the LO switch (switch_column_n1) and the cascode (switch_column_nc) as separate one-high NMOS columns, pass DRC and LVS in ``signoff run signoff/primitives.toml``. The unit's schematic uses the separate columns (``xschem/mixer_unit.sch``), and ``make hierarchy`` checks that its netlist holds primitive cells only. The unit's layout, drawn from these columns, passes LVS against its schematic with pins and sizes in ``signoff run signoff/mixer_unit.toml`` at commit 1133d4d (Power-mixer unit, Layout).
     - closed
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
     - A test that hangs 1 pF on LOP and must see idd_ma rise by 1.65 mA within 10%. It comes with the fullscale bench. On the unit, ``test_lo_load_is_drawn_from_the_driver_supply_alone`` in ``tests/test_lo_feedthrough.py`` hangs 1 pF on LOP_B in a copy of the LO feedthrough bench at tt. The reference inverters' supply rose by 1.689 mA against C V f = 1.647 mA, and the unit's own supply moved by 8.9 uA at full scale and by 0.014 uA when disabled, against the test's bound of 1 % of C V f.
     - open until the array's test lands; the unit's part is closed
   * - R6
     - A cross-coupled pair on the NOR outputs fought every disabled unit, whose outputs are both low, and drew 0.27 to 0.37 mA per disabled unit.
     - medium
     - The cross-coupled pair sits on the inverted LO lines at the tree's leaves, and the enable device sits at the top of the NOR's PMOS stack.
     - The unit bench with EN low, which must show under 1 uA at all seven corners. The LO feedthrough bench (``benches/lo_feedthrough.sp``) measures idd_off_ua 16 LO periods after EN falls. In ``signoff run signoff/mixer_unit.toml`` on the schematic it read 0.161 uA at tt and 0.416 uA at ff_hot, the most (Power-mixer unit, Budgets).
     - closed on the schematic. The extracted unit comes with its layout.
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
     - A test of the two-tone post script with a synthetic signal whose IMD3 is known. ``tests/test_two_tone.py`` checks ``benches/two_tone.py`` on synthetic sidebands and on a cubic nonlinearity against its closed form, refuses a window that cuts a tone or that is not a whole multiple of 128 LO periods (129, 192, 255 and 257 periods), and compares the figure with ngspice's ``fourier`` on a small deck within 0.01 dB. The unit's two-tone bench measures one window of 128 LO periods, and printed imd3_dbc of -41.6 to -51.3 dBc over the seven corners in ``signoff run signoff/mixer_unit.toml`` on the schematic.
     - closed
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
     - The conversion-gain bench (``benches/conversion_gain.sp``) instantiates mixer_bias from an ideal 10 uA sink. In ``signoff run signoff/mixer_unit.toml`` on the schematic it gave 0.4582 mA of fundamental at ff_hot, the least of the seven corners, and 0.5183 mA of supply at ff_cold, the most (Power-mixer unit, Budgets). The common-mode study compares the fixed and replica common modes on the stack with the extracted pair (common-mode study, Fixed common mode).
     - closed on the schematic. The extracted unit comes with its layout.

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

Review of the unit
------------------

One reviewer read the plan, the common-mode study and the landed pair, and ran short stack simulations with the kit's models before the unit was drawn. The findings and what was done about each are below. The figures come from the common-mode study's runs named on its page (common-mode study, Design point and Extraction) and from ``signoff run signoff/mixer_unit.toml``.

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
     - The LO switch is 2.1 um / 0.15 um, the least width whose fifth the kit can draw, in ``comseg.sizing.UNIT`` and in switch_column_n1. The replica switch, first 0.575 um (2.1 um over a replica ratio of 3.65), is now five switch_column_n1 cells in series (L3).
     - ``test_fifth_of_the_switch_is_a_legal_device`` in ``tests/test_mixer_unit.py`` divides the committed width by five and passes it through the generators' size check (kit minimum and 5 nm grid), and a width 5 nm narrower fails it. The 1.5 um switch stays in as the strict expected failure ``test_first_study_switch_meets_the_bound_at_ss_hot`` in ``tests/test_switch_column.py``: extracted, it reads about 1000 ohm at ss_hot against the column's 828 ohm bound. The narrow_switches fault itself comes with the array.
     - open until the narrow_switches fault lands with the array
   * - U2
     - The study named ss_hot as binding, but tt_hot and ff_hot were lower. With the extracted pair the fundamental fell to 0.396 mA at tt_hot and ff_hot, and with a PMOS 1:8 mirror in place of the ideal 80 uA the unit read 0.384 mA.
     - The study was run again with the extracted diff_pair_u, switch_column_nc and current_mirror_p8 in the stack and the bias cell. The replica ratio went from 3.571 to 3.65 with the 2.1 um switch. The fundamental binds at the three hot corners (0.4432 mA at ff_hot, 13.6 % over 0.39 mA) and the stack current at ff_cold (0.485 mA). That replica of scaled kit devices was later replaced by five LO switch cells in series under a drawn pair of 2 um fingers, because it could not carry the LO switch's terminal resistance (L3).
     - The common-mode study at all seven corners (``make studies``, which fails when either budget is missed), and the conversion-gain bench at all seven corners on the schematic, with mixer_bias built from current_mirror_p8. The extracted LO switch carries 91 ohm at its drain and at its source. With that in the unit alone the fundamental falls to 0.371 mA at ff_hot. With the replica switch given the same resistance scaled by the replica ratio, it is 0.422 mA.
     - closed. On the drawn unit beside the bias cell's schematic the fundamental read 0.362 mA at ff_hot and missed at the three hot corners, because the schematic replica did not carry the LO switch's terminal resistance (common-mode study, The extracted unit). With the replica built from five LO switch cells (L3) and the bias cell drawn, ``signoff run signoff/mixer_unit.toml`` at commit e1ff172 runs the conversion-gain bench on the unit and the bias cell extracted with wire resistance at all seven corners: the fundamental binds at ss_hot, 0.429 mA, 10.1 % over 0.39 mA, and the supply at ff_cold, 0.493 mA, 12.0 % under 0.56 mA, and the run ends in SIGNOFF PASS (Power-mixer unit, On the extracted unit and bias cell).
   * - U3
     - Gate A of both pairs on BBP put unequal charge from x1 and x2 into AP and AN in antiphase. The stack leaked -46.2 dBc at tt and -43.8 dBc at ss_hot at zero baseband.
     - Gate A of the pair on x1 goes to BBP and gate A of the pair on x2 to BBN, so both drain A strips land on AP (``xschem/mixer_unit.sch``). The primitives guide was corrected.
     - ``test_both_drain_a_strips_land_on_ap`` in ``tests/test_mixer_unit.py``. The study's stack with the extracted pair leaked -44.6 dBc at ss_hot and -46.8 dBc at tt with the old wiring, and under -210 dBc at every corner with the new one, at a cost of 0.03 dB of full scale at ss_hot (common-mode study, Pair wiring). On the unit's schematic, without mismatch, the LO feedthrough bench read leak_zero_dbc at about -235 dBc at every corner, the simulator's floor, in ``signoff run signoff/mixer_unit.toml``.
     - closed. On the drawn unit beside the bias cell's schematic it read -44.9 dBc at ff_hot, and -64.5 dBc after the antiphase rerouting (L7). With the unit and the bias cell extracted, in ``signoff run signoff/mixer_unit.toml`` at commit e1ff172, leak_zero binds at ss_hot, -67.3 dBc, 27.3 dB inside the row, at all seven corners.
   * - U4
     - A disabled NOR took 4.0 uA per phase from whatever drove LO_b, and the bias cell on the unit's supply added at least 90 uA to every unit figure.
     - The unit benches drive LO_b and EN through reference inverters on a supply of their own and run mixer_bias on a third supply.
     - The conversion-gain, LO feedthrough, two-tone and start-up benches all do so. The disabled-unit row (idd_off) read 0.161 to 0.416 uA over the seven corners on the schematic, the most at ff_hot, in ``signoff run signoff/mixer_unit.toml``. The feedthrough bench opens with an EN-high window at full scale, which is the reference of its dBc figures. The 1 pF test on LOP_B (R5) saw the driver supply rise by 1.689 mA against C V f = 1.647 mA and the unit's own supply move by 8.9 uA at most. With the unit and the bias cell extracted, in ``signoff run signoff/mixer_unit.toml`` at commit e1ff172, idd_off binds at ff_hot, 0.593 uA, and the bias cell's supply, on its own supply, at 89.6 uA (ff_hot).
     - closed
   * - U5
     - Faults that rerun their row at every corner would burst the CI budget.
     - A fault that costs more than its line becomes a command fault that runs one bench at one corner.
     - The timed fault runs, with the unit's first fault and again with the array. The unit's unbalanced_pair fault as a row fault on leak_zero, rerunning the LO feedthrough bench at all seven corners on the extracted unit, cost about 12 core-minutes. It is therefore a command fault that runs that bench at ss_hot alone, which took 91 CPU-seconds, its run on a clean copy included, in ``signoff run signoff/mixer_unit.toml --only faults`` on the tree that was committed as fc6b509 (Verification run time).
     - open until the array's faults are timed; the unit's part is closed

Review of the unit's layout plan
--------------------------------

One reviewer read the plan's unit and bias-cell layout sections against the landed primitives, their GDS and Magic's extraction. L6 was found while the unit was drawn. The figures come from ``signoff run signoff/mixer_unit.toml`` at commit 1133d4d unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 28 10

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - The guard ring's met1 band is VSS, so a VDD rail on met1 at the unit's edge shorts to it, and units tiled at a pitch of 31.71 um put one unit's top rail on the next unit's bottom rail. diff_pair_u draws DA on met2 and DB on met3 across most of its width, so a met2 or met3 strap over a pair shorts to AP, AN or the baseband, and a met2 LO line entering from the side crosses the neighbours' baseband straps.
     - VSS is the ring band. VDD is one vertical met3 strap at x = -8.2 um in every unit. OUTP, OUTN, BBP and BBN are vertical met4 straps from edge to edge, and LOP_B, LON_B and EN are met4 pins inside the unit (Power-mixer unit, Layout).
     - DRC and LVS with pins and sizes of the unit and of the 2 x 2 tile ``mixer_unit_2x2``, built with the unit array tiler, whose schematic gives each column's straps one net. Both pass, and both extract with wire resistance.
     - closed
   * - L2
     - diff_pair_u brings its source and drains out at its bottom and its gates at its top, so a switch below and a cascode above the pair forces X or AP and AN across it. Both NORs on one side and the pair wiring of U3 make exact mirror halves impossible, and 0.2 fF from LOP_B to OUTP alone took the disabled schematic unit from -155 to -50.8 dBc at ff_hot.
     - The switch and the cascode of each pair stand below it, the two pairs share one tap band, and the unit is held to balance rows: balance (coupling differences under 0.1 fF) and balance_wiring (wiring differences under 5 %). The switches stand side by side under the pairs' inner ends and the cascodes below them, because the column beside the pairs does not fit (L6).
     - ``comseg.checks.balance`` on the extracted unit, with ``tests/test_balance.py``: 0.049 fF (GN to OUTP against OUTN) and 1.49 % (GP against GN) as first drawn. The LO feedthrough bench at all seven corners on the extracted unit, with the bias cell's schematic: -78.2 dBc at ff_hot, 28 dB inside its row. These rules missed the antiphase leak of L7, which added a third rule; after that rerouting, at commit 037f873, the figures are 0.0133 fF, 1.33 % and 0.0336 fF, and the feedthrough -81.3 dBc at ff_hot.
     - closed
   * - L3
     - A replica built from series copies of switch_column_n1 cannot draw the ratio of 3.65. Four copies put the fundamental 2.7 % over its budget at ss_hot, and five put the supply 2.1 % under its budget.
     - The replica takes a whole number of series switch cells and a second trim, settled in both resistance views at all seven corners.
     - The common-mode study's replica of whole switch_column_n1 cells in series beside a pair of its own scale, with the extracted unit in place of the stack, in Magic's view of the switch terminals and with each terminal set to its six contacts in parallel (30.8 ohm), at all seven corners (common-mode study, Series replica). At the drawn 2 um pair fingers, four cells missed the fundamental in Magic's view (0.3887 mA at ss_hot) and met it by 1.9 % with the contact estimate. Five cells with a pair scaled by five (1.6 um fingers, run as its schematic) left the supply 2.8 % under its budget at ff_cold with the contact estimate. The settled point is five cells and 2 um fingers (diff_pair_r): the fundamental binds at ss_hot in both views (0.4291 mA, 10.0 % over, and 0.4371 mA), the supply at ff_cold (0.4847 mA, 13.4 % under, and 0.5028 mA, 10.2 % under), from ``make unit-study`` at commit e1ff172. The drawn bias cell with both cells extracted gives 0.429 mA at ss_hot and 0.493 mA at ff_cold in ``signoff run signoff/mixer_unit.toml`` at commit e1ff172.
     - closed
   * - L4
     - XP1 and XP2 are the same cell, so one finger fewer drawn in diff_pair_u reaches both pairs and leaks only 0.26 nA, where the same edit on XP1 alone leaks 61 uA at tt_hot.
     - The fault's patch adds a pair size with one finger fewer on one side and places it on XP1 alone.
     - The unbalanced_pair fault of ``signoff/mixer_unit.toml``. Its patch adds diff_pair_u_a1, whose right-hand side-A finger has its gate on the ring, and places it on XP1 alone in the unit's layout and schematic. ``test_unbalanced_pair_patch_puts_a_pair_of_its_own_on_xp1_alone`` in ``tests/test_mixer_unit_layout.py`` checks that the patched unit holds diff_pair_u_a1 at XP1 and diff_pair_u at XP2. In the sign-off run at commit fc6b509 the fault's command, the LO feedthrough bench at ss_hot on the extracted unit, missed the leak_zero row. The same patch as a row fault, run at commit 7cea842 before the entry was made a command fault, gave -15.7 to -18.8 dBc over the seven corners (Power-mixer unit, Unbalanced-pair fault).
     - closed
   * - L5
     - The tracked replica moved the unit's fundamental by 0.42 dB, more than a tenth of the array's power margin, so the array needs wire resistance, and the time budget was sized from a schematic rate.
     - The array is extracted with "rc", and its budget lines are measured again from an rc run of the unit before the array benches are written.
     - One array run at ff_hot with "c" and with "rc". The unit's rc sign-off time is on the verification page: 2778 CPU-seconds (46.3 core-minutes) for ``signoff run signoff/mixer_unit.toml`` at commit fc6b509, and one conversion-gain run at tt costs five to six times as much on the rc netlist as on the schematic (37.2 against 5.9 CPU-seconds of ngspice at fc6b509).
     - open until the array's runs land; the unit's part is closed
   * - L6
     - The plan's column of NOR drivers beside the pairs needs 17.29 um of the ring's 17.42 um opening with 0.27 um between separate tap rings. Their p+ implants must keep 0.38 um (psdm.1), so separate substrate rings need 0.63 um band to band, and the column, the pairs and the gap to the ring need 17.65 um. The pair cannot share the ring's band instead: a search over its offset from -4 to 5 um in 5 nm steps, placing both rings' cuts with ``comseg.draw.cut_row`` in a script that was not committed, found none that lines up both its licon and mcon rows with the ring's.
     - Only the enable pull-up (3.21 um of n-well) stands beside the pairs. The NOR drivers stand in two lanes below the pairs, mirrored about the pairs' shared band, with the enable pull-down at the top of the left lane. Every separate substrate ring stands 0.63 um from its neighbours.
     - DRC of the unit and the tile. The first drawing, with 0.27 um gaps and not committed, failed psdm.1 39 times and nsdm.1 once in KLayout's deck in ``signoff run signoff/mixer_unit.toml --only drc,lvs``.
     - closed

Review of the array plan
------------------------

Before the array is drawn, one finding was measured on the landed unit and one reviewer read the array plan. The array's findings A1 to A5 come with the array and are open in ``signoff/pending``. L7 concerns the unit and is closed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 28 10

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L7
     - The drawn unit passes every balance row and still leaks -44.9 dBc at zero baseband at ff_hot on its rc netlist, against about -235 dBc on the schematic (Power-mixer unit, On the extracted unit). The switch gates GP and GN and the x nets, which swing in antiphase, couple unequally into the pair drains and the outputs. Every unit carries the same layout, so the array's sixteen copies add this leak in phase.
     - A fourth balance rule bounds the differential injection of each antiphase pair of nets into OUTP and OUTN and into AP and AN at 0.05 fF, and the unit's gate and x wiring is rerouted to meet it.
     - The row injection of ``signoff/mixer_unit.toml``, which ``comseg.checks.balance`` prints as ``injection_ff``, with its tests in ``tests/test_balance.py``. The unit is rerouted: AP and AN run stacked down the mirror axis to just above the cascodes, and VSS met4 lines with met3 plates and met2 fences stand between each side's output and drain wiring and the antiphase nets (Power-mixer unit, Balance). Before the rerouting the check read 1.0131 fF on the failing case (X1 and X2 into the outputs). In ``signoff run signoff/mixer_unit.toml`` at commit 037f873 the row passes at 0.0336 fF, and the zero-baseband leakage on the extracted unit reads -64.5 dBc at ff_hot and -64.5 to -66.2 dBc over the seven corners, against -44.9 to -46.1 dBc before (Power-mixer unit, On the extracted unit).
     - closed
