Baseband common-mode study
==========================

The power-mixer unit has no tail current source. Its current is set by the triode resistance of the bottom LO switch and by the voltage on node X between the switch and the baseband pair, and node X sits one gate-source voltage below the baseband common mode (the power-mixer-array paper (Kousai and Hajimiri, IEEE JSSC, December 2009), Section III-B, Fig. 15). The common mode therefore sets the unit's current, its output and how both move over process and temperature. This study simulates one unit's switch, pair and cascode stack with the kit's models and the bias cell that sets VCM, finds the common mode at which the conversion gain is flattest against baseband amplitude, and fixes the unit's sizes, the full-scale baseband amplitude and the replica. It is found in ``comseg.studies.common_mode``.

Circuit
-------

The schematic ``xschem/mixer_stack.sch`` holds the stack of one unit, built from the primitive cells that the unit uses.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - Instances
     - Cell
     - Connection
   * - XS1, XS2
     - switch_column_n1
     - bottom switches, gates LOP and LON, sources at VSS, drains x1 and x2
   * - XP1
     - diff_pair_u
     - pair on x1, GA on BBP and GB on BBN, DA on AP and DB on AN
   * - XP2
     - diff_pair_u
     - pair on x2, GA on BBN and GB on BBP, DA on AP and DB on AN
   * - XC1, XC2
     - switch_column_nc
     - cascodes, gates at VDD, sources AP and AN, drains OUTP and OUTN

The ports are VDD, VSS, LOP, LON, BBP, BBN, OUTP and OUTN. The bias cell ``xschem/mixer_bias.sch`` is the one that the unit benches use (Power-mixer unit, Bias cell). current_mirror_p8 pushes eight times IREF into a diode-connected copy of one unit at zero baseband: five switch_column_n1 cells in series with their gates at VDD, from the pair's source RX to VSS, under the replica pair diff_pair_r, whose gates and drains are all at VCM (see Replica).

The study netlists both schematics with xschem into ``build/netlist`` when the netlists are missing. It refuses to run if a size in them, or the number of switch cells in the replica, differs from ``comseg.sizing.UNIT``. It then runs ``signoff extract signoff/primitives.toml`` on diff_pair_u, switch_column_nc, current_mirror_p8, switch_column_n1 and diff_pair_r, which needs their layouts (``make layouts``), and puts the extracted netlists in place of their schematics. The stack's two LO switches and the replica's five switch cells are therefore the same extracted cell, with Magic's terminal resistance of 91 ohm at the drain and at the source (see Series replica).

The testbench ``benches/common_mode.sp`` drives LOP and LON with an ideal 915 MHz square wave of 1.8 V with 50 ps edges, and loads OUTP and OUTN with 800 ohm each to VDD, which is what one unit sees in the array (16 x 50 ohm). The baseband is BBP = VCM + vbb/2 and BBN = VCM - vbb/2, so vbb is the differential DC amplitude. VCM is either a fixed value or the output of mixer_bias, fed with an ideal 10 uA sink at IREF. The bias cell runs from its own supply, so the supply current idd is the stack alone. Each point runs 4 LO periods to settle and measures over the next 2, from a DC operating point.

The fundamental is the 915 MHz phasor of the differential output current i(OUTP) - i(OUTN), taken from the waveform that the deck writes with ``wrdata`` by ``comseg.spectrum``. The test suite checks it against ngspice's own ``fourier`` at the design point, in magnitude and phase.

Running the study
-----------------

Run the study from the top of the repository with ``PDK_ROOT`` set, the layouts built, and ngspice, xschem and signoff on the path:

.. code-block:: sh

   python3 -m comseg.studies.common_mode --csv build/studies/common_mode.csv

``make sweep`` runs exactly this command. It writes one ngspice run folder for each run under ``build/studies/common_mode_runs/``, runs at most four single-threaded ngspice processes at a time, and prints every figure as ``name = value``. Each corner has a design run on the netlist with the extracted primitives, and the three sweep corners have a sweep run on the schematics as well, because the fixed common-mode sweep only maps the gain and runs several times faster without the extracted resistances. Any ngspice error, missing line or unreadable waveform stops the study with a message, and so does a miss of either budget at any corner or a stale record of the pair operating point. The full run is 425 points in 10 ngspice runs. At commit e1ff172 it took 628.5 CPU-seconds and 181 s of wall time, with ``make unit-study`` running on the same machine.

``make studies``, and so ``make`` and CI, run the design runs alone (``--no-sweep``, 56 points in 7 runs) and keep the printout in ``build/studies/common_mode.txt``. They fail in the same way when a budget is missed.

``make unit-study`` runs the extracted unit in place of the stack at all seven corners, once in each view of the LO switch terminals, into ``build/studies/common_mode_unit_magic.txt`` and ``build/studies/common_mode_unit_contacts.txt`` (see Series replica). It fails when the unit misses either budget at any corner in either view.

The stack's design point and figures below come from ``make sweep`` at commit e1ff172, and the unit's from ``make unit-study`` at the same commit. You can try other values of ``vbb_fs``, ``iref_ua``, ``replica_copies`` and ``replica_finger_w`` without editing the sizing module. The unit's device sizes are drawn in the primitives and are not settable. A trial finger width other than the drawn 2 um runs diff_pair_r as its schematic, and the study prints a note when it does so.

.. code-block:: sh

   python3 -m comseg.studies.common_mode --runs build/work/trial \
       --no-sweep --unit-extracted --set replica_finger_w=2.4

``--corners`` limits a trial to some corners, ``--no-sweep`` leaves out the fixed common-mode sweep, ``--schematic`` uses no extracted netlist, ``--extract CELL ...`` names the extracted primitives (all five above by default), ``--wiring same`` wires the second pair as the first plan did, ``--view contacts`` sets every extracted LO switch terminal to the contact estimate (see Series replica), and ``--unit-extracted`` runs the extracted unit in place of the stack (see The extracted unit).

Code
~~~~

The study is the package ``comseg.studies.common_mode``. To follow the design point, read the analysis module. The others hold the netlist and simulator plumbing.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Contents
   * - ``analysis``
     - the points of every run, the figures that the study prints, the flattest gain and common mode, and the unit budgets with the checks against them
   * - ``netlists``
     - netlisting the schematics, extracting the primitives and the unit with signoff, composing the stack or the unit with the bias cell, and the checks against ``comseg.sizing.UNIT``
   * - ``views``
     - the contact view of the LO switch terminals, the trial replica's series count and finger width, and the first plan's pair wiring
   * - ``runs``
     - writing, running and reading the ngspice decks
   * - ``command_line``
     - the options above, which ``python3 -m comseg.studies.common_mode`` runs
   * - the package itself
     - the corners, the study's error and the look-up of the kit and the tools

The package replaced a single module of about 1100 lines at commit ac5ffb3 and left every figure as it was. The same command at commit ab70c96 and at commit ac5ffb3, each on a fresh build, gave the same output apart from the run order and the CPU and wall times. The comparison covered ``build/studies/common_mode.txt`` from ``make studies`` at seven corners, and the printout and csv of ``python3 -m comseg.studies.common_mode --corners tt --csv FILE``, whose csv was equal byte for byte. Every GDS that ``make`` wrote, 42 files with the extraction copies of the study included, compared equal with klayout's ``LayoutDiff``.

Sweep
-----

At tt (27 C), ss_hot (ss, 125 C) and ff_cold (ff, -40 C) the common mode is fixed at 15 levels from 0.60 V to 1.30 V in 50 mV steps, and vbb takes the values 0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8 and 1.0 V. These 360 points run on the schematics and go to the CSV file.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Column
     - Unit
     - Meaning
   * - corner
     -
     - Corner name of the locked limits file
   * - vcm
     - V
     - Baseband common mode
   * - vbb
     - V
     - Differential baseband amplitude
   * - vx
     - V
     - Node x1, averaged over the middle of its switch's on half-period
   * - idd
     - mA
     - Average supply current of the stack
   * - fundamental
     - mA
     - Peak 915 MHz component of i(OUTP) - i(OUTN)
   * - gain
     - mA/V
     - fundamental / vbb, written as nan at zero amplitude

At every one of the seven corners the study also runs the stack with the common mode from the bias cell (at zero baseband, at vbb_fs and, at the three sweep corners, at the grid amplitudes below vbb_fs), with the common mode fixed at 0.956 V and at this design's tt replica level, and with the other replica form.

Flattest conversion gain
------------------------

As vbb grows, node X follows the higher gate of each pair and the switch stage carries more current, so the switch-stage transconductance rises with amplitude (Figs. 16 and 17 of the paper). The pair's current gain saturates at the same time. Below some common mode the rising switch stage wins and the gain expands with amplitude, and above it the pair wins and the gain compresses. Where the two cancel the gain is flattest (Fig. 18 of the paper).

The study takes, for each fixed common mode, the spread of the gain over vbb from 0.1 V to 1.0 V (largest less smallest, over the mean), and refines the level of least spread with a parabola through its neighbours.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Flattest common mode (V)
     - Gain spread there
     - Common mode from the bias cell (V)
     - Gain spread, 0.1 V to vbb_fs, at that level
   * - tt
     - 0.719
     - 9.8 %
     - 1.111
     - 28.2 %
   * - ss_hot
     - 0.700
     - 5.5 %
     - 1.212
     - 20.3 %
   * - ff_cold
     - 0.751
     - 8.5 %
     - 1.051
     - 36.9 %

At tt and a fixed 0.70 V the gain rises from 0.487 to 0.559 mA/V between 0.1 V and 1.0 V. At that level the stack draws only 0.067 mA at zero baseband and 0.456 mA at 1.0 V, so it runs much like a class-AB stage.

The design point is not at the flattest common mode. A unit biased there has little current at zero baseband, and its full-scale current is set by the pair and switch strength, which moves strongly with process. At 0.70 V and 1.0 V of amplitude the fundamental is 0.414 mA at ss_hot while the stack draws 0.583 mA at ff_cold, over the stack's 0.52 mA, and a replica that copies the zero-baseband state cannot hold the full-scale current at that bias (see Replica). The chosen common mode is therefore set by the unit budgets, and the conversion gain falls by 19 % (ss_hot) to 31 % (ff_cold) from 0.1 V to full scale. The array's amplitude steps come from the thermometer code, so this compression reaches the stretch rows (IMD3, AM-PM) and not the INL and DNL rows.

Design point
------------

The unit budgets are a fundamental of at least 0.39 mA peak and at most 0.56 mA of supply current with the NOR drivers, both at full scale and at every corner. The NOR drivers and the enable inverter drew 16.4 uA at tt and 16.2 uA at ff_cold in the conversion-gain bench, so the study holds the stack itself to 0.52 mA. The fundamental binds at the hot corners and the current at the cold ones.

The figure that decides the sizing is the least fundamental over the greatest stack current, both at vbb_fs with the bias cell's common mode. The replica current scales both by nearly the same factor, so this ratio has to reach 0.39 / 0.52 = 0.75 for any replica current to meet both budgets, and the margin above 0.75 is what can be shared between them. It is 0.915 for the chosen sizes.

The chosen sizes give the following at every corner, with vbb_fs = 0.38 V and the common mode from the bias cell. The stack's LO switches and the bias cell's primitives are extracted.

.. list-table::
   :header-rows: 1
   :widths: 13 13 13 16 16 13 16

   * - Corner
     - VCM (V)
     - V_X at full scale (V)
     - idd at zero baseband (mA)
     - idd at full scale (mA)
     - Zero / full scale
     - Fundamental at full scale (mA)
   * - tt
     - 1.111
     - 0.2831
     - 0.3767
     - 0.4445
     - 0.8475
     - 0.5239
   * - tt_cold
     - 1.091
     - 0.2599
     - 0.3810
     - 0.4745
     - 0.8029
     - 0.5797
   * - tt_hot
     - 1.150
     - 0.3235
     - 0.3714
     - 0.4163
     - 0.8919
     - 0.4584
   * - ss_cold
     - 1.132
     - 0.2779
     - 0.3806
     - 0.4645
     - 0.8195
     - 0.5664
   * - ss_hot
     - 1.212
     - 0.3554
     - 0.3693
     - 0.4066
     - 0.9083
     - 0.4429
   * - ff_cold
     - 1.051
     - 0.2438
     - 0.3808
     - 0.4839
     - 0.7869
     - 0.5929
   * - ff_hot
     - 1.093
     - 0.2945
     - 0.3723
     - 0.4244
     - 0.8772
     - 0.4701

The fundamental is least at ss_hot, 0.4429 mA, 13.6 % above its budget, and next least at tt_hot (0.4584 mA). The stack current is greatest at ff_cold, 0.4839 mA, 6.9 % under the stack's 0.52 mA. The stack has none of the unit's own wiring and no NOR drivers, so the drawn unit's figures decide the margins (see Series replica). In Magic's view the unit's fundamental is 0.4291 mA at ss_hot, 10.0 % over 0.39 mA, and its supply with the drivers is 0.4847 mA at ff_cold, 13.4 % under 0.56 mA.

The replica-biased curves at the three sweep corners are listed below. The gain is in mA/V.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 16 12

   * - Corner
     - vbb (V)
     - V_X (V)
     - idd (mA)
     - Fundamental (mA)
     - Gain
   * - tt, VCM 1.111 V
     - 0.10
     - 0.2364
     - 0.3817
     - 0.1838
     - 1.8382
   * -
     - 0.20
     - 0.2463
     - 0.3964
     - 0.3497
     - 1.7484
   * -
     - 0.30
     - 0.2641
     - 0.4204
     - 0.4664
     - 1.5546
   * -
     - 0.38
     - 0.2831
     - 0.4445
     - 0.5239
     - 1.3787
   * - ss_hot, VCM 1.212 V
     - 0.10
     - 0.3194
     - 0.3721
     - 0.1433
     - 1.4326
   * -
     - 0.20
     - 0.3268
     - 0.3801
     - 0.2784
     - 1.3918
   * -
     - 0.30
     - 0.3403
     - 0.3931
     - 0.3855
     - 1.2850
   * -
     - 0.38
     - 0.3554
     - 0.4066
     - 0.4429
     - 1.1655
   * - ff_cold, VCM 1.051 V
     - 0.10
     - 0.1894
     - 0.3887
     - 0.2271
     - 2.2710
   * -
     - 0.20
     - 0.2018
     - 0.4121
     - 0.4172
     - 2.0858
   * -
     - 0.30
     - 0.2231
     - 0.4491
     - 0.5335
     - 1.7784
   * -
     - 0.38
     - 0.2438
     - 0.4839
     - 0.5929
     - 1.5604

VCM runs from 1.05 V (ff_cold) to 1.21 V (ss_hot), so at full scale BBP reaches 1.40 V at ss_hot. The baseband driver must be able to deliver that from the 1.8 V supply. With the contact estimate of the switch terminals VCM is 60 to 64 mV lower (see Series replica).

Sizes
-----

The sizes are held in ``comseg.sizing.UNIT`` and drawn by the primitives. The LO switch is 2.1 um / 0.15 um, the least width whose fifth the kit can draw, so the narrow-switch fault can be drawn (design review, U1). It is stronger than the 1.5 um switch of the first design point, and the replica, which is built from the same switch cell, follows it.

``test_fifth_of_the_switch_is_a_legal_device`` in ``tests/test_mixer_unit.py`` divides the committed width by five and passes the result through the generators' size check (the kit minimum and the 5 nm grid), and a width 5 nm narrower must fail it. The 1.5 um switch stays in the suite as the strict expected failure ``test_first_study_switch_meets_the_bound_at_ss_hot`` in ``tests/test_switch_column.py``, because extracted it reads 1000.8 ohm at ss_hot against the column's 828 ohm bound (the test's printout with ``pytest -s`` at commit dc8bc2f).

The other sizes were chosen at the first design point, with the 1.5 um switch and the pair's schematic, by changing each one alone at vbb_fs = 0.38 V at tt, ss_hot and ff_cold. The figure is the ss_hot fundamental over the ff_cold supply current, which was 1.000 for the sizes kept. Those runs are not repeated at the new design point.

.. list-table::
   :header-rows: 1
   :widths: 16 18 46 20

   * - Device
     - Size
     - Reason
     - Figure when changed, first design point
   * - Pair, each side
     - 2 fingers x 8 um / 0.5 um
     - The wider pair switches fully with a smaller baseband amplitude and keeps VCM lower. Two fingers per side fit the ABBA order with one finger per device in each slot. L stays at 0.5 um for matching.
     - 0.893 with 4 um fingers
   * - Cascode
     - 8 um / 0.15 um
     - The wider cascode holds AP and AN higher at full scale, so the pair leaves saturation later.
     - 0.943 with 4 um
   * - Full-scale amplitude
     - vbb_fs = 0.38 V
     - The figure hardly changed from 0.34 V to 0.42 V, so vbb_fs only shares the margin between the two budgets.
     - 0.990 at 0.34 V, 0.997 at 0.42 V

Replica
-------

The replica in mixer_bias is a diode-connected copy of one unit at zero baseband, held on. Its gate is VCM.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Item
     - Value
     - Against the unit
   * - Form
     - zero-baseband state
     - Its gate voltage is VCM itself
   * - Switch
     - five switch_column_n1 cells (2.1 um / 0.15 um) in series, gates at VDD, from RX to VSS
     - switch ratio 5 (``replica_copies``)
   * - Pair
     - diff_pair_r, 2 fingers x 2 um / 0.5 um a side (8 um in all), gates and drains at VCM
     - pair ratio 32 / 8 = 4 (``replica_finger_w``)
   * - Replica current
     - 80 uA (10 uA IREF, current_mirror_p8)
     - 90 uA with IREF, inside the 0.3 mA bias budget

The switch count and the pair's finger width were settled on the extracted unit in both views of the switch terminals (see Series replica).

At 80 uA the replica sets a zero-baseband stack current of 0.3693 mA (ss_hot) to 0.3810 mA (tt_cold) over the seven corners, a spread of 3.2 %, where the former replica's spread was 12 % (commit 54c7b9a). The stack draws 4.6 to 4.8 times the replica's 80 uA, between the pair ratio and the switch ratio. The replica's pair drain sits at VCM (1.05 to 1.21 V), while the unit's sits at the cascode source (0.80 to 0.95 V, Pair operating point). The simulation includes this, so no correction is needed, but a change of the mirror or of the replica must be run through the study again. The mirror's own error at the corners' VCM is -0.52 to -0.74 % (primitives guide, Current mirror, PMOS form).

A copy of the full-scale state would be the switch and the conducting side of the pair alone, with its gate at the full-scale BBP level, VCM + vbb_fs/2. The study runs it at every corner from an ideal 80 uA with an ideal 0.19 V shift between its gate and VCM, and with the same ratios: a 0.42 um / 0.15 um switch (2.1 um over 5) and a 4 um / 0.5 um pair side (16 um over 4). Both are schematic devices, without the terminal resistance that the bias cell's switch cells carry. A trial with more than five copies would make the copy's switch narrower than the kit allows, so it is then held at 0.42 um with its gate lengthened in proportion.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Replica form
     - Least fundamental (mA)
     - Greatest stack idd (mA)
     - Ratio
   * - Zero-baseband state (chosen, mixer_bias)
     - 0.4429, ss_hot
     - 0.4839, ff_cold
     - 0.915
   * - Full-scale state, ideal current and shift
     - 0.3653, ff_hot
     - 0.3970, ss_hot
     - 0.920

The full-scale form holds the full-scale current instead of the zero-baseband current. At these ratios its ratio is about the same as the chosen form's (0.920 against 0.915), and at 80 uA its fundamental is under the budget. It was not chosen because its gate is not at VCM. VCM would have to come from the replica gate through a level shift equal to half the baseband driver's full-scale amplitude, and an error in that shift moves VCM one for one. None of the primitives draws the resistor that such a shift would need.

Fixed common mode (design review, R10)
---------------------------------------

The review found that the unit budgets could not both hold with the common mode fixed at 0.956 V. The study reruns that case with the chosen sizes. For a fair comparison it also fixes the common mode at this design's own tt replica level, 1.111 V. The figures and their corners below were read from the run folders of ``make sweep`` at commit e1ff172.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Common mode
     - Least fundamental (mA)
     - Greatest stack idd (mA)
   * - Fixed at 0.956 V
     - 0.2949, ss_hot
     - 0.3947, ff_cold
   * - Fixed at 1.111 V (tt replica level)
     - 0.3913, ss_hot
     - 0.5384, ff_cold
   * - From the bias cell
     - 0.4429, ss_hot
     - 0.4839, ff_cold
   * - Budget
     - at least 0.39
     - at most 0.52

A fixed common mode fails one budget at either level. At 0.956 V the current holds, but the fundamental misses at every corner except tt_cold and ff_cold, by 2.4 dB at ss_hot. At 1.111 V the fundamental holds at ss_hot with 0.3 % to spare, but the stack draws 0.5384 mA at ff_cold, 3.5 % over 0.52 mA. The bias cell meets both.

Pair wiring (design review, U3)
-------------------------------

Drain A of diff_pair_u has two strips and both dummies, and couples 3.39 fF to the common source, against 1.69 fF for drain B. Node X swings at the LO rate. With gate A of both pairs on BBP, as the first plan had it, x1 and x2 inject unequal charge into AP and AN in antiphase, which is LO leakage at zero baseband, and it is the same in every unit. The committed wiring puts gate A of the pair on x2 on BBN, so both drain A strips land on AP and the charge from x1 and x2 cancels.

The study prints ``leak_zero_dbc_<corner>``, the fundamental at zero baseband against that at full scale, with the extracted pair. The old wiring was run with ``--corners ss_hot tt --no-sweep --wiring same``. The table below is from the design point of commit 54c7b9a, with the former replica, and the old wiring has not been run again since.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Wiring of the pair on x2
     - tt (dBc)
     - ss_hot (dBc)
     - Fundamental at ss_hot (mA)
   * - Gate A on BBP (first plan)
     - -46.8
     - -44.6
     - 0.4467
   * - Gate A on BBN (committed)
     - -214.4
     - -211.0
     - 0.4451

With the committed wiring the leakage was under -210 dBc at all seven corners, which is the simulator's floor, at a cost of 0.03 dB of full scale at ss_hot. The old wiring was 4.6 dB from the unit's -40 dBc row before the unit's own wiring was drawn. In ``make sweep`` at commit e1ff172 the committed wiring is still under -210 dBc at every corner (-210.4 dBc at ss_hot). Mismatch is not simulated here.

Extraction (design review, U2)
------------------------------

The runs in this section used the former replica, one 0.575 um / 0.15 um switch and four 2.19 um / 0.5 um pair fingers, each scaled from the unit by a ratio of 3.65. They were recorded with commit 54c7b9a, and they led to the series replica (see Series replica).

At that commit the pair, the cascode and the PMOS mirror were extracted from their signed-off layouts. The LO switch was not, in the unit or in the replica, because the replica was not drawn. The extracted switch_column_n1 carries 91 ohm from its drain label to the device and 91 ohm from its source label, mostly contact and local-interconnect resistance, and a replica switch drawn the same way would have carried about 3.65 times that. Both are DC series resistances, so they move the current and VCM together if the replica's contacts scale with its width. Three runs at all seven corners with ``--no-sweep`` showed the effect.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Stack and bias cell
     - Least fundamental (mA)
     - Greatest stack idd (mA)
     - Ratio
   * - Schematics only (``--schematic``)
     - 0.458, ff_hot
     - 0.493, ff_cold
     - 0.929
   * - Extracted pair, cascode and mirror (the design point of that commit)
     - 0.443, ff_hot
     - 0.485, ff_cold
     - 0.914
   * - And the extracted LO switch, replica switch without resistance
     - 0.371, ff_hot
     - 0.385, ss_cold
     - 0.965
   * - And the extracted LO switch, 333 ohm at the replica switch's drain and source (``--replica-series 333``, an option since removed)
     - 0.422, ff_hot
     - 0.438, ss_cold
     - 0.962

The second row is the rerun that answered design review U2, with diff_pair_u, switch_column_nc and current_mirror_p8 extracted in the stack and the bias cell. With the 2.1 um switch the replica ratio went from 3.571 to 3.65. The fundamental bound at the three hot corners, least at ff_hot (0.4432 mA, 13.6 % over 0.39 mA), and the stack current at ff_cold (0.485 mA).

The extracted pair, cascode and mirror cost 3.2 % of the fundamental. The LO switch's resistance in the unit alone took the fundamental under its budget, by 4.9 % at ff_hot. With the same resistance scaled into the replica, VCM rose by about 70 mV and the fundamental stayed 8.1 % above its budget. The replica's switch therefore had to carry the LO switch's contacts and straps, which the series replica now does. The drawn unit, with all of its wiring, is run in the next section.

The extracted unit (design review, U2)
--------------------------------------

The figures in this section ran the former replica (see Extraction) on the tree that was committed as 171c054, whose unit, stack and bias cell are those of commit 1133d4d. The option itself is described as it now stands. The present replica's figures on the extracted unit are in Series replica.

``--unit-extracted`` puts the drawn unit, mixer_unit, in place of the stack. The study takes the unit's netlist as signoff extracts it, with wire resistance, from ``build/extracted/mixer_unit.spice``, and runs ``signoff extract signoff/mixer_unit.toml mixer_unit`` first when that file is missing or older than ``build/gds/mixer_unit.gds``. It stops with a message when it must extract and signoff is not on the path, when the layout is missing, and when the netlist is garbled, lacks one of the unit's ports, has a port that the deck does not drive, or lacks the nets x1 and ap. The deck ``benches/common_mode_unit.sp`` is the stack's deck with three changes: LOP_B and LON_B take the inverted ideal LO, EN is held at 1.8 V, and the unit's ports are matched to the deck's nodes by name. The unit's own NOR drivers then drive the switch gates. The bias cell, vbb_fs, the loads and the measurements stay as they are at the design point. The option runs the bias cell's two points at each corner, zero baseband and vbb_fs, and leaves out the sweep, the fixed common modes and the other replica form, so you must give ``--no-sweep`` with it.

Two figures mean something slightly different on the unit. Its idd is the unit's own supply, so it includes the NOR drivers and the enable inverter, which drew about 16 uA in the conversion-gain bench and which the stack's idd leaves out. Its budget is therefore the unit's 0.56 mA rather than the stack's 0.52 mA, and the study takes ``margin_idd_pct`` against 0.56 mA. V_X is read on the piece of net x1 that carries the label, which Magic puts at a pair's source terminal, so it includes the drop across the LO switch's extracted drain and source resistance.

The figures below came from these two commands, run with their ``--runs`` folders outside the repository.

.. code-block:: sh

   python3 -m comseg.studies.common_mode --no-sweep --jobs 3 \
       --corners tt tt_hot ss_hot ff_hot ff_cold ss_cold --runs build/work/stack
   python3 -m comseg.studies.common_mode --no-sweep --jobs 3 --unit-extracted \
       --corners tt tt_hot ss_hot ff_hot ff_cold ss_cold --runs build/work/unit

At that commit the stack's LO switch was a schematic. The unit's run was 12 points in 6 ngspice runs. It took 213 CPU-seconds of ngspice and 73 s of wall time, three runs at a time, with other jobs on the machine. The stack's run took 213 CPU-seconds for its 48 points, so a point of the unit cost about four times a point of the stack: the extracted unit held 1249 resistors and 392 capacitors.

.. list-table::
   :header-rows: 1
   :widths: 12 10 13 13 10 13 13 8 8

   * - Corner
     - VCM (V)
     - Fundamental, stack (mA)
     - Fundamental, unit (mA)
     - Change
     - idd, stack alone (mA)
     - idd, unit with drivers (mA)
     - V_X, stack (V)
     - V_X, unit (V)
   * - tt
     - 0.993
     - 0.517
     - 0.405
     - -21.5 %
     - 0.439
     - 0.376
     - 0.190
     - 0.225
   * - tt_hot
     - 1.022
     - 0.444
     - 0.368
     - -17.2 %
     - 0.402
     - 0.368
     - 0.227
     - 0.262
   * - ss_hot
     - 1.100
     - 0.445
     - 0.374
     - -15.9 %
     - 0.406
     - 0.373
     - 0.268
     - 0.305
   * - ff_hot
     - 0.957
     - 0.443
     - 0.362
     - -18.4 %
     - 0.401
     - 0.363
     - 0.195
     - 0.229
   * - ff_cold
     - 0.936
     - 0.593
     - 0.435
     - -26.7 %
     - 0.485
     - 0.386
     - 0.148
     - 0.186
   * - ss_cold
     - 1.030
     - 0.587
     - 0.441
     - -24.7 %
     - 0.481
     - 0.384
     - 0.190
     - 0.228

All figures are at vbb_fs = 0.38 V with the common mode from the bias cell, and VCM is the same for both because the bias cell is the same.

How far the unit moved
~~~~~~~~~~~~~~~~~~~~~~

The unit's full-scale fundamental was 16 to 27 % under that design point's. It still bound at the hot corners, and at ff_hot it was 0.362 mA, 7.3 % under its 0.39 mA budget, where the stack had 13.6 % above it. The unit's supply, with its drivers, was 8 to 9 % under the stack's alone at the hot corners and about 20 % under at the cold ones. It was greatest at ff_cold, 0.386 mA, 31 % under 0.56 mA. The unit therefore had current to spare and lacked fundamental. The least fundamental over the greatest current was 0.938 for the unit, with its drivers, against the 0.39 / 0.56 = 0.70 that both unit budgets need, so a higher replica current could meet both (Design point).

Why it moved
~~~~~~~~~~~~

The bias cell sets VCM where its replica carries 80 uA, and the former replica was a schematic, so its switch had no terminal resistance. In the drawn unit each LO switch carries 95 ohm from the device's drain to the x net and 93 to 95 ohm from its source into VSS, in series with its channel. At tt and zero baseband the stack's schematic switch dropped 0.144 V at about 0.37 mA, about 390 ohm, so the terminals added about half again to the switch branch. At the same VCM the unit's switch stage was therefore weaker: at zero baseband the unit drew, less the drivers' 16 uA, 13 to 24 % less than the stack, and at full scale V_X at the pair sat 34 to 38 mV higher, which took the same amount from the pairs' gate-source voltage.

Two trials at the same six corners showed that this resistance was most of the move. In the first, a scratch copy of the extracted netlist had the four resistors at the switches' terminals (the only ones under 200 ohm that touch a switch's drain or source) set to 1 milliohm. It was run by a script outside the repository that handed the copy to the study in place of the extracted netlist and then ran the study's unit command above. In the second, ``--replica-series 333`` put 333 ohm at the replica switch's drain and source, which is the primitive switch's 91 ohm scaled by the replica ratio of 3.65. Each took about 208 CPU-seconds of ngspice.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Unit and bias cell
     - Least fundamental (mA)
     - Greatest supply (mA)
     - VCM at tt (V)
   * - Stack with schematic switch, the design point of that commit (supply of the stack alone)
     - 0.443, ff_hot
     - 0.485, ff_cold
     - 0.993
   * - Extracted unit
     - 0.362, ff_hot
     - 0.386, ff_cold
     - 0.993
   * - Extracted unit, switch terminal resistors shorted
     - 0.432, ff_hot
     - 0.485, ff_cold
     - 0.993
   * - Extracted unit, 333 ohm at the replica switch's drain and source
     - 0.411, ff_hot
     - 0.443, ff_cold
     - 1.061

With the switch terminals shorted, the unit's fundamental came back to within 2.6 % (ff_hot) to 4.7 % (ss_cold) of the stack's, and its zero-baseband current less the drivers to within 5 % of the stack's. The switch's terminal resistance therefore accounted for 81 to 86 % of the fundamental that the unit lost at each corner. The rest came from the unit's other wiring and from the NOR drivers' gate edges, which the study does not separate. With the resistance scaled into the replica instead, VCM rose by 66 to 71 mV and the fundamental came back to 0.411 mA, 5.4 % over its budget, with the current 21 % under 0.56 mA. That was 2.6 % under the 0.422 mA that the stack with the extracted switch gave in the same trial (Extraction), which is about what the first trial leaves to the unit's other wiring and its NOR drivers. The replica's switch therefore had to be drawn like the LO switch, with the same contacts and straps, which led to the series replica.

The unit also gave 2.0 to 2.3 uA of fundamental at zero baseband, -44.8 to -46.1 dBc against full scale, where the stack gave none. This came from the drawn unit's own asymmetry, which the replica neither causes nor corrects, and it was reduced by the rerouting of design review L7 (see Series replica for the present figures).

Against signoff's bench at that commit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion-gain bench of ``signoff/mixer_unit.toml`` then ran the same extracted unit beside the bias cell's schematic. At tt, ``signoff sim signoff/mixer_unit.toml conversion_gain --corner tt`` on the same tree took 56 CPU-seconds and gave 0.4056 mA of fundamental and 0.3789 mA of supply at full scale. The study gave 0.4053 mA and 0.3755 mA with the extracted mirror, and 0.4054 mA and 0.3756 mA with the bias cell's schematic mirror as the bench had it. The fundamental agreed to within 0.1 %, and the supply was 0.9 % (3.4 uA) lower in the study.

Series replica (design review, L3)
----------------------------------

The replica tracks the unit only if its switch carries the same series resistance per unit of current as the LO switch, whichever estimate of that resistance holds. A switch scaled down in width cannot do that, because its terminal contacts do not scale with it. The former 0.575 um replica switch had one diffusion contact at each terminal where the 2.1 um LO switch has six, and Magic's lumped terminal resistance scales in yet another way. The replica's switch is therefore built from whole LO switch cells. k copies of switch_column_n1 in series, with their gates at VDD, carry k times the LO switch's terminals and in deep triode conduct like one switch k times longer, for a switch ratio of k. A whole k cannot give the former ratio of 3.65, so the replica pair's finger width is a second trim. The pair is its own drawn cell, diff_pair_r, with two fingers a side as in the unit's pair.

Two views of the switch terminals
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``--view`` chooses how the study treats the terminal resistance of every extracted LO switch. The budgets must hold in both views.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - View
     - Each LO switch terminal
     - Source
   * - magic (default)
     - as extracted: 91 ohm in switch_column_n1, 93 to 95 ohm in the drawn unit
     - Magic's extraction, which lumps the contacts, the local interconnect and the strap into one resistor
   * - contacts
     - 30.83 ohm
     - 185 ohm, the ndc contact value of the Magic technology file, over the 6 diffusion contacts of each terminal, which the study counts in the built GDS of switch_column_n1

In the contacts view the study sets the one resistor under 200 ohm at each drain and source of every 2.1 um / 0.15 um device, in the extracted unit and in the extracted switch_column_n1, which the stack's LO switches and the five replica cells all use. It prints how many it set. With ``--unit-extracted`` that is six: four in the unit and two in the switch cell.

Trials
~~~~~~

The trials ran the extracted unit at all seven corners in each view. The series count was tried with the drawn pair (2 um fingers, extracted). The finger width was tried with five copies and diff_pair_r as its schematic, at 1.6 um (the pair scaled by 5, like the switch), 2.0 um and 2.4 um, so that the three widths compare like with like.

.. code-block:: sh

   python3 -m comseg.studies.common_mode --no-sweep --unit-extracted --jobs 2 --view VIEW \
       --runs RUNS --set replica_copies=4
   python3 -m comseg.studies.common_mode --no-sweep --unit-extracted --jobs 2 --view VIEW \
       --runs RUNS --extract diff_pair_u switch_column_nc current_mirror_p8 switch_column_n1 \
       --set replica_finger_w=1.6

The 2.0 um schematic trial gives no ``--set``, and the 2.4 um trial sets ``replica_finger_w=2.4``. The trial at four copies ran at commit 2271364, which lets a trial of the series count keep the extracted pair and otherwise leaves the study and the design as they were. The trial at six copies ran at commit 4e860a8, which also keeps the deck's full-scale comparison switch drawable, a branch on the bias supply that the unit's figures do not use. The others ran at commit e1ff172. Each took 197 to 240 CPU-seconds of ngspice, two or three runs at a time, with other trials running on the same machine.

.. list-table::
   :header-rows: 1
   :widths: 28 12 18 18 12 12

   * - Replica
     - View
     - Least fundamental (mA)
     - Greatest supply (mA)
     - VCM at tt (V)
     - Least margin
   * - k = 4, drawn pair
     - magic
     - 0.3887, ss_hot
     - 0.4454, ff_cold
     - 1.051
     - -0.3 %
   * -
     - contacts
     - 0.3973, ss_hot
     - 0.4682, ff_cold
     - 1.003
     - 1.9 %
   * - k = 5, drawn pair (chosen)
     - magic
     - 0.4291, ss_hot
     - 0.4847, ff_cold
     - 1.111
     - 10.0 %
   * -
     - contacts
     - 0.4371, ss_hot
     - 0.5028, ff_cold
     - 1.049
     - 10.2 %
   * - k = 6, drawn pair
     - magic
     - 0.4566, ss_hot
     - 0.5239, ff_cold
     - 1.172
     - 6.4 %
   * -
     - contacts
     - 0.4706, ss_hot
     - 0.5375, ff_cold
     - 1.097
     - 4.0 %
   * - k = 5, 1.6 um schematic pair
     - magic
     - 0.4457, ss_hot
     - 0.5197, ff_cold
     - 1.156
     - 7.2 %
   * -
     - contacts
     - 0.4588, ss_hot
     - 0.5444, ff_cold
     - 1.094
     - 2.8 %
   * - k = 5, 2.0 um schematic pair
     - magic
     - 0.4310, ss_hot
     - 0.4944, ff_cold
     - 1.120
     - 10.5 %
   * -
     - contacts
     - 0.4393, ss_hot
     - 0.5141, ff_cold
     - 1.058
     - 8.2 %
   * - k = 5, 2.4 um schematic pair
     - magic
     - 0.4185, ss_hot
     - 0.4760, ff_cold
     - 1.095
     - 7.3 %
   * -
     - contacts
     - 0.4237, ss_hot
     - 0.4920, ff_cold
     - 1.033
     - 8.6 %

The least margin is the smaller of the fundamental's margin over 0.39 mA and the supply's under 0.56 mA.

Four copies miss the fundamental in Magic's view, by 0.3 % at ss_hot, and six copies leave the supply only 4.0 % under its budget at ff_cold with the contact estimate. With five copies the finger width shares the margin between the two budgets. The 1.6 um fingers raise VCM and leave the supply only 2.8 % under its budget with the contact estimate. The 2.4 um fingers lower VCM and leave the fundamental 7.3 % over its budget in Magic's view. The 2.0 um fingers give the largest least margin of the three, 8.2 % with the schematic pair.

The drawn pair sets VCM 4 to 12 mV lower than its schematic at the same 2 um width, in both views (9.5 mV at tt in Magic's view, 11.5 mV at ff_cold, 4.1 mV at ss_hot with the contact estimate). The unit then draws 0.4 to 2.2 % less supply and gives 0.4 to 2.5 % less fundamental, and the least margin rises from 8.2 % to 10.0 %. The cause of the lower VCM was not investigated.

The replica is therefore five switch cells under the drawn pair with 2 um fingers, whose least margin over both views is 10.0 %, the fundamental at ss_hot in Magic's view, with the supply at ff_cold with the contact estimate next at 10.2 %.

The design review's figures for L3 were taken on the stack, before the unit and the bias cell were drawn: four copies left the fundamental 2.7 % over its budget at ss_hot, and five copies left the supply 2.1 % under its budget at ff_cold with the contact estimate. On the drawn unit four copies miss the fundamental in Magic's view instead of passing narrowly. Five copies with the pair scaled by 5 leave the supply 2.8 % under its budget, close to the stack's figure, and the 2 um fingers widen that margin to 10.2 %.

Settled point
~~~~~~~~~~~~~

``make unit-study`` at commit e1ff172 ran the committed design in each view, at all seven corners:

.. code-block:: sh

   python3 -m comseg.studies.common_mode --no-sweep --unit-extracted --jobs 4 --view magic \
       --runs build/studies/common_mode_unit_magic_runs
   python3 -m comseg.studies.common_mode --no-sweep --unit-extracted --jobs 4 --view contacts \
       --runs build/studies/common_mode_unit_contacts_runs

Each view is 14 points in 7 ngspice runs. Magic's view took 250.8 CPU-seconds of ngspice and 73.2 s of wall time, and the contact estimate 224.5 CPU-seconds and 68.0 s, four runs at a time with ``make sweep`` running on the same machine. All figures are at vbb_fs = 0.38 V with the common mode from the bias cell, and the supply includes the NOR drivers.

.. list-table:: Magic's view
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - VCM (V)
     - V_X at full scale (V)
     - Supply at full scale (mA)
     - Fundamental at full scale (mA)
   * - tt
     - 1.111
     - 0.2898
     - 0.4526
     - 0.5054
   * - tt_cold
     - 1.091
     - 0.2655
     - 0.4712
     - 0.5553
   * - tt_hot
     - 1.150
     - 0.3323
     - 0.4368
     - 0.4452
   * - ss_cold
     - 1.132
     - 0.2866
     - 0.4535
     - 0.5390
   * - ss_hot
     - 1.212
     - 0.3699
     - 0.4238
     - 0.4291
   * - ff_cold
     - 1.051
     - 0.2487
     - 0.4847
     - 0.5699
   * - ff_hot
     - 1.093
     - 0.3009
     - 0.4455
     - 0.4567

.. list-table:: Contact estimate
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - VCM (V)
     - V_X at full scale (V)
     - Supply at full scale (mA)
     - Fundamental at full scale (mA)
   * - tt
     - 1.049
     - 0.2356
     - 0.4628
     - 0.5178
   * - tt_cold
     - 1.030
     - 0.2103
     - 0.4874
     - 0.5768
   * - tt_hot
     - 1.088
     - 0.2790
     - 0.4429
     - 0.4519
   * - ss_cold
     - 1.071
     - 0.2314
     - 0.4679
     - 0.5583
   * - ss_hot
     - 1.148
     - 0.3162
     - 0.4298
     - 0.4371
   * - ff_cold
     - 0.991
     - 0.1935
     - 0.5028
     - 0.5938
   * - ff_hot
     - 1.032
     - 0.2480
     - 0.4520
     - 0.4635

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Budget
     - Magic's view
     - Contact estimate
   * - Fundamental, at least 0.39 mA
     - 0.4291 mA at ss_hot, 10.0 % over
     - 0.4371 mA at ss_hot, 12.1 % over
   * - Supply, at most 0.56 mA
     - 0.4847 mA at ff_cold, 13.4 % under
     - 0.5028 mA at ff_cold, 10.2 % under

The contact estimate lowers the terminal resistance in the unit and in the replica alike. VCM falls by 60 to 64 mV, and the unit draws more current and gives more fundamental, so Magic's view binds the fundamental and the contact estimate binds the supply. Against the stack at the same commit, whose LO switches are extracted too, the unit in Magic's view gives 3.1 % less fundamental at ss_hot. Less the drivers' 16 uA or so, it also draws about 3 % less current at ff_cold.

At zero baseband the unit leaks -67.2 dBc (ss_hot) to -69.5 dBc (ff_cold) in Magic's view and -67.0 to -69.2 dBc with the contact estimate, from its own asymmetry, against the -40 dBc of the leak_zero row.

Against signoff's bench
~~~~~~~~~~~~~~~~~~~~~~~

The conversion-gain bench of ``signoff/mixer_unit.toml`` runs the same extracted unit beside the bias cell extracted with wire resistance. The study's bias cell is the schematic with its three primitives extracted, so the two bias cells differ only by the drawn cell's own wiring. The bench's figures below are from ``signoff run signoff/mixer_unit.toml`` at commit e1ff172, and the study's from ``make unit-study`` in Magic's view at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Bench
     - Study
     - Difference
   * - Fundamental at full scale, tt (mA)
     - 0.5065
     - 0.5054
     - -0.2 %
   * - Fundamental at full scale, ss_hot (mA)
     - 0.4293
     - 0.4291
     - -0.05 %
   * - Supply at full scale, ff_cold (mA)
     - 0.4930
     - 0.4847
     - -1.7 %
   * - VCM at tt (V)
     - 1.1115
     - 1.1105
     - -1.0 mV

The two differ in how they drive the unit. The bench drives LOP_B and LON_B through 30 um / 60 um reference inverters on their own supply, steps the baseband through its levels and measures each over the last two of its LO periods. The study drives LOP_B and LON_B with ideal 50 ps edges and settles for 4 LO periods from the operating point. In both, the switch gates are driven by the unit's own NOR drivers, which set the gate edges, so the input edges hardly move the fundamental. The supply difference may come from the NOR gates' shorter crowbar current with ideal input edges or from the bench's shorter settling, two LO periods after each baseband step against four from the operating point. Which of the two it is was not checked.

``tests/test_common_mode_unit.py`` extracts the unit and the bias cell's three primitives afresh, runs the study's unit deck at tt (one ngspice point), and holds its fundamental within 3 % of the bench's 0.5065 mA. On the tree of commit e1ff172 it gave 0.50538 mA, 0.22 % under the bench. It also requires the fundamental to lag an LO square wave that is high while LOP_B is low by less than a quarter period. It lags by 63.6 degrees, so a swapped output, LO or baseband, which turns it by half a period, fails.

Zero-baseband and full-scale current (design review, R1)
---------------------------------------------------------

The study prints ``ratio_zero_fs_<corner>``, the current at zero baseband over that at full scale, both with the bias cell's common mode. The first two rows are from ``make sweep`` and ``make unit-study`` at commit e1ff172.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Design point
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Chosen, stack
     - 0.8475
     - 0.8029
     - 0.8919
     - 0.8195
     - 0.9083
     - 0.7869
     - 0.8772
   * - Chosen, drawn unit in Magic's view
     - 0.8604
     - 0.8188
     - 0.9017
     - 0.8358
     - 0.9176
     - 0.8025
     - 0.8874
   * - First (1.5 um switch, schematics)
     - 0.827
     - 0.771
     - 0.879
     - 0.816
     - 0.925
     - 0.738
     - 0.849

The stack draws 79 to 91 % of its full-scale current at zero baseband, and the drawn unit 80 to 92 %, against 54 to 75 % in the review's estimate. Mismatch in the pair therefore produces more LO leakage at zero baseband relative to full scale than the review assumed. The zero-baseband leakage rows have to be checked with the unit's mismatch bench, which this study does not run.

Pair operating point
--------------------

The pair's bench sets its tail current and holds its drains at the cascode source voltage, and the mirror benches hold OUT at VCM. The study prints these for each corner at zero baseband with the bias cell's common mode, and ``comseg.sizing.PAIR_OPERATING_POINT`` records them. The tail current is the current through one pair while its switch is on, and the drain voltage is AP in that interval. The study stops with an error when the record no longer matches its run. The figures below are from ``make sweep`` at commit e1ff172, on the stack.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Tail (mA)
     - Drain (V)
     - VCM (V)
   * - tt
     - 0.3999
     - 0.8695
     - 1.111
   * - tt_cold
     - 0.4038
     - 0.8492
     - 1.091
   * - tt_hot
     - 0.3951
     - 0.9020
     - 1.150
   * - ss_cold
     - 0.4055
     - 0.7996
     - 1.132
   * - ss_hot
     - 0.3945
     - 0.8543
     - 1.212
   * - ff_cold
     - 0.4012
     - 0.9121
     - 1.051
   * - ff_hot
     - 0.3943
     - 0.9458
     - 1.093

Limits
------

The stack of the design point has none of the unit's own wiring, and the LO is an ideal square wave rather than the NOR drivers. ``--unit-extracted`` puts the extracted unit, with its wiring and NOR drivers, in place of the stack and drives the drivers with ideal edges. In both, the bias cell is its schematic with its three primitives extracted, so its own wiring is left out (1.0 mV of VCM at tt, Series replica). The contact view is an estimate from the contact count alone. VDD is 1.8 V, and no mismatch is simulated. The unit benches on the extracted unit and bias cell decide the budgets.

Bounds for the differential pair
--------------------------------

The pair primitive is characterised on its own, with the bench ``benches/diff_pair.sp`` on the extracted cell. The bench feeds the common source from an ideal tail current, holds both drains at the cascode source voltage and sweeps the differential input around zero. It prints the drain current imbalance at zero input, :math:`\delta = |I_A - I_B| / (I_A + I_B)`, at every corner, and the input offset (the input at which the two drain currents are equal) for each of 40 mismatch samples at tt. The unit pair runs at the tt operating point (0.3999 mA tail, drains at 0.870 V, gates at 1.111 V, Pair operating point). The small pair has half the width and half the tail, and the large pair twice both. The bounds below were derived at the first design point (0.34 mA, 0.89 V, 1.05 V) and checked again at the design point of commit 54c7b9a (0.3685 mA, 0.878 V, 0.993 V).

The bounds come from the zero-baseband leakage. With the baseband at zero, the pair on x1 steers :math:`I_z (1 + \delta_1)/2` to AP and the pair on x2 steers :math:`I_z (1 + \delta_2)/2` to AN, where :math:`I_z` is the zero-baseband stack current. The differential output is then a square wave of :math:`I_z \delta_1` and :math:`-I_z \delta_2` in the two LO phases, whose fundamental is :math:`(2/\pi) I_z (\delta_1 + \delta_2)`. At full scale the output alternates between :math:`\pm g I_f`, where :math:`I_f` is the full-scale stack current and *g* the fraction of the ideal square-wave fundamental that the unit reaches, so the full-scale fundamental is :math:`(4/\pi) g I_f`. The leakage of one unit relative to its own full scale is therefore

.. math::

   L = \frac{r}{g} \cdot \frac{\delta_1 + \delta_2}{2}, \qquad r = I_z / I_f

From the design-point table, *g* is the full-scale fundamental over :math:`(4/\pi) I_f`. It is 0.962 at tt and 0.914 at ss_hot, and r/g is largest at ss_hot, where it is 1.012. At the design point of commit 54c7b9a r/g was 1.021 at ss_hot and 0.859 at tt, so the imbalance bound below still held with 8 % to spare and the offset bound was unchanged to within 0.2 %. At commit e1ff172 (Design point) r/g is 1.062 at ss_hot and 0.916 at tt. The imbalance bound still holds with 4 % to spare, and the offset bound has not been checked again at this operating point.

A systematic imbalance is drawn into every unit and adds in phase over the array, so it must hold the unit's own -40 dBc row. The pair is given a tenth of that amplitude (-60 dBc), which gives :math:`\delta \le 10^{-3} / 1.012`, or 0.099 %. The bound is set at 0.09 % for every size, because a systematic imbalance does not scale with area.

Mismatch is random from pair to pair, so over the 32 pairs of the array the leakage adds in power. Relative to the array's full scale (16 units), the array leakage is :math:`(r/g) \sum_j \delta_j / 32`, with a standard deviation of :math:`(r/g)\,\sigma_\delta / \sqrt{32}`. The array's mismatch row allows -35 dBc, worst of 40 samples at tt. The pair is given half of that amplitude (0.0089), and the worst of 40 samples is taken as 2.5 standard deviations. With r/g = 0.860 at tt this allows :math:`\sigma_\delta` of 1.95 %.

The bench prints the unit pair's transconductance as ``gm_u_ms``. It reads 1.57 mS at 0.34 mA of tail (``signoff sim signoff/primitives.toml pair --corner tt --schematic``), so :math:`\delta = 4.62\ \mathrm{V^{-1}} \times V_{os}`. The allowed :math:`\sigma_\delta` is then an offset deviation of 4.21 mV, and 2.5 times that, 10.5 mV, bounds the worst of the 40 samples. Offset scales with the inverse square root of the gate area at equal current density, so the bound is 14.9 mV for the small pair and 7.4 mV for the large pair. At the operating point of commit 54c7b9a it read 1.64 mS at 0.3685 mA (``signoff sim signoff/primitives.toml pair --corner tt --schematic --samples 0``), or 4.44 per volt, which with r/g = 0.859 would allow 11.0 mV. The bounds stay at the first design point's figures, which are the tighter.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Cell
     - Size, each side
     - Imbalance, every corner
     - Offset, worst of 40 at tt
   * - diff_pair_s
     - 2 fingers x 4 um / 0.5 um
     - at most 0.09 %
     - at most 14.9 mV
   * - diff_pair_u
     - 2 fingers x 8 um / 0.5 um
     - at most 0.09 %
     - at most 10.5 mV
   * - diff_pair_l
     - 4 fingers x 8 um / 0.5 um
     - at most 0.09 %
     - at most 7.4 mV

These bounds are the rows of ``signoff/primitives.toml``. The measured figures are in that configuration's report (``build/signoff/primitives/report.json``) after ``make test``.
