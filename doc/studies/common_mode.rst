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

The ports are VDD, VSS, LOP, LON, BBP, BBN, OUTP and OUTN. The bias cell ``xschem/mixer_bias.sch`` is the one that the unit benches use (Power-mixer unit, Bias cell): current_mirror_p8 pushes eight times IREF into a diode-connected replica of one switch and both pair sides.

The study netlists both schematics with xschem into ``build/netlist`` when the netlists are missing, and refuses to run if a size in them differs from ``comseg.blocks.sizing.UNIT``. It then runs ``signoff extract signoff/primitives.toml`` on diff_pair_u, switch_column_nc and current_mirror_p8, which needs their layouts (``make layouts``), and puts the extracted netlists in place of their schematics. The LO switch stays a schematic in both the unit and the replica (see Extraction).

The testbench ``benches/common_mode.sp`` drives LOP and LON with an ideal 915 MHz square wave of 1.8 V with 50 ps edges, and loads OUTP and OUTN with 800 ohm each to VDD, which is what one unit sees in the array (16 x 50 ohm). The baseband is BBP = VCM + vbb/2 and BBN = VCM - vbb/2, so vbb is the differential DC amplitude. VCM is either a fixed value or the output of mixer_bias, fed with an ideal 10 uA sink at IREF. The bias cell runs from its own supply, so the supply current idd is the stack alone. Each point runs 4 LO periods to settle and measures over the next 2, from a DC operating point.

The fundamental is the 915 MHz phasor of the differential output current i(OUTP) - i(OUTN), taken from the waveform that the deck writes with ``wrdata`` by ``comseg.spectrum``. The test suite checks it against ngspice's own ``fourier`` at the design point, in magnitude and phase.

Running the study
-----------------

Run the study from the top of the repository with ``PDK_ROOT`` set, the layouts built, and ngspice, xschem and signoff on the path:

.. code-block:: sh

   python3 -m comseg.studies.common_mode --csv build/studies/common_mode.csv

``make sweep`` runs exactly this command. It writes one ngspice run folder for each run under ``build/studies/common_mode_runs/``, runs at most four single-threaded ngspice processes at a time, and prints every figure as ``name = value``. Each corner has a design run on the netlist with the extracted primitives, and the three sweep corners have a sweep run on the schematics as well, because the fixed common-mode sweep only maps the gain and runs several times faster without the extracted resistances. Any ngspice error, missing line or unreadable waveform stops the study with a message, and so does a miss of either budget at any corner or a stale record of the pair operating point. The full run is 425 points in 10 ngspice runs. On this machine it took 436 CPU-seconds and 135 s of wall time, with other jobs running.

``make studies``, and so ``make`` and CI, run the design runs alone (``--no-sweep``, 65 points in 7 runs, about 220 CPU-seconds) and keep the printout in ``build/studies/common_mode.txt``. They fail in the same way when a budget is missed.

The design point and every figure below come from that command. You can try other values of ``vbb_fs``, ``iref_ua`` and ``replica_ratio`` without editing the sizing module. The device sizes are drawn in the primitives and are not settable.

.. code-block:: sh

   python3 -m comseg.studies.common_mode --csv build/work/trial.csv --runs build/work/trial \
       --no-sweep --set replica_ratio=3.5

``--corners`` limits a trial to some corners, ``--no-sweep`` leaves out the fixed common-mode sweep, ``--schematic`` uses no extracted netlist, ``--extract CELL ...`` names the extracted primitives, ``--wiring same`` wires the second pair as the first plan did, ``--replica-series OHMS`` puts a resistor at the replica switch's drain and source, and ``--unit-extracted`` runs the extracted unit in place of the stack (see The extracted unit).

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
     - 0.993
     - 25.8 %
   * - ss_hot
     - 0.700
     - 5.5 %
     - 1.100
     - 19.4 %
   * - ff_cold
     - 0.751
     - 8.5 %
     - 0.936
     - 31.0 %

At tt and a fixed 0.70 V the gain rises from 0.487 to 0.559 mA/V between 0.1 V and 1.0 V. At that level the stack draws only 0.067 mA at zero baseband and 0.456 mA at 1.0 V, so it runs much like a class-AB stage.

The design point is not at the flattest common mode. A unit biased there has little current at zero baseband, and its full-scale current is set by the pair and switch strength, which moves strongly with process. At 0.70 V and 1.0 V of amplitude the fundamental is 0.414 mA at ss_hot while the stack draws 0.583 mA at ff_cold, over the stack's 0.52 mA, and a replica that copies the zero-baseband state cannot hold the full-scale current at that bias (see Replica). The chosen common mode is therefore set by the unit budgets, and the conversion gain falls by 18 % (ss_hot) to 27 % (ff_cold) from 0.1 V to full scale. The array's amplitude steps come from the thermometer code, so this compression reaches the stretch rows (IMD3, AM-PM) and not the INL and DNL rows.

Design point
------------

The unit budgets are a fundamental of at least 0.39 mA peak and at most 0.56 mA of supply current with the NOR drivers, both at full scale and at every corner. The NOR drivers and the enable inverter drew 16.4 uA at tt and 16.2 uA at ff_cold in the conversion-gain bench, so the study holds the stack itself to 0.52 mA. The fundamental binds at the hot corners and the current at the cold ones.

The figure that decides the sizing is the least fundamental over the greatest stack current, both at vbb_fs with the bias cell's common mode. The replica current scales both by nearly the same factor, so this ratio has to reach 0.39 / 0.52 = 0.75 for any replica current to meet both budgets, and the margin above 0.75 is what can be shared between them. It is 0.914 for the chosen sizes.

The chosen sizes give the following at every corner, with vbb_fs = 0.38 V and the common mode from the bias cell.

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
     - 0.993
     - 0.190
     - 0.349
     - 0.439
     - 0.793
     - 0.517
   * - tt_cold
     - 0.980
     - 0.167
     - 0.354
     - 0.481
     - 0.735
     - 0.588
   * - tt_hot
     - 1.022
     - 0.227
     - 0.342
     - 0.402
     - 0.850
     - 0.444
   * - ss_cold
     - 1.030
     - 0.190
     - 0.369
     - 0.481
     - 0.768
     - 0.587
   * - ss_hot
     - 1.100
     - 0.268
     - 0.357
     - 0.406
     - 0.879
     - 0.445
   * - ff_cold
     - 0.936
     - 0.148
     - 0.342
     - 0.485
     - 0.705
     - 0.593
   * - ff_hot
     - 0.957
     - 0.195
     - 0.330
     - 0.401
     - 0.823
     - 0.443

The fundamental is least at ff_hot, 0.4432 mA, 13.6 % above its budget, with tt_hot (0.4436 mA) and ss_hot (0.4451 mA) within 0.5 % of it. The stack current is greatest at ff_cold, 0.485 mA, 6.7 % under the stack's 0.52 mA. With its NOR drivers the unit drew 0.518 mA at ff_cold on the schematic, 7.4 % under 0.56 mA (Power-mixer unit, Budgets). The fundamental gets the larger share of the margin because the unit's own wiring will lower it after extraction, and because the LO switch's contact resistance is not yet tracked by a drawn replica (see Extraction).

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
   * - tt, VCM 0.993 V
     - 0.10
     - 0.147
     - 0.356
     - 0.177
     - 1.77
   * -
     - 0.20
     - 0.156
     - 0.376
     - 0.337
     - 1.68
   * -
     - 0.30
     - 0.173
     - 0.408
     - 0.453
     - 1.51
   * -
     - 0.38
     - 0.190
     - 0.439
     - 0.517
     - 1.36
   * - ss_hot, VCM 1.100 V
     - 0.10
     - 0.231
     - 0.361
     - 0.143
     - 1.43
   * -
     - 0.20
     - 0.239
     - 0.371
     - 0.277
     - 1.39
   * -
     - 0.30
     - 0.253
     - 0.388
     - 0.385
     - 1.28
   * -
     - 0.38
     - 0.268
     - 0.406
     - 0.445
     - 1.17
   * - ff_cold, VCM 0.936 V
     - 0.10
     - 0.102
     - 0.354
     - 0.214
     - 2.13
   * -
     - 0.20
     - 0.113
     - 0.387
     - 0.395
     - 1.98
   * -
     - 0.30
     - 0.131
     - 0.438
     - 0.519
     - 1.73
   * -
     - 0.38
     - 0.148
     - 0.485
     - 0.593
     - 1.56

VCM runs from 0.94 V (ff_cold) to 1.10 V (ss_hot), so at full scale BBP reaches 1.29 V at ss_hot. The baseband driver must be able to deliver that from the 1.8 V supply.

Sizes
-----

The sizes are held in ``comseg.blocks.sizing.UNIT`` and drawn by the primitives. The LO switch is 2.1 um / 0.15 um, the least width whose fifth the kit can draw, so the narrow-switch fault can be drawn (design review, U1). It is stronger than the 1.5 um switch of the first design point, which the replica ratio takes up.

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

The replica in mixer_bias is a diode-connected copy of one switch, held on, and both sides of one pair, with its gate at VCM. It copies the zero-baseband state.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Value
     - Reason
   * - Form
     - zero-baseband state
     - Its gate voltage is VCM itself
   * - Ratio (unit width / replica width)
     - 3.65
     - Shares the margin between the two budgets (below)
   * - Replica switch
     - 0.575 um / 0.15 um
     - 2.1 um / 3.65
   * - Replica pair, both sides together
     - 4 x 2.19 um / 0.5 um
     - 2 x 2 x 8 um / 3.65
   * - Replica current
     - 80 uA (10 uA IREF, current_mirror_p8)
     - 90 uA with IREF, inside the 0.3 mA bias budget

The ratio was set with trials at all seven corners (``--no-sweep --extract diff_pair_u --set replica_ratio=R``, so with the extracted pair and a first schematic of the PMOS mirror). At 3.5 the least fundamental was 0.420 mA and the greatest stack current 0.472 mA, at 3.7 0.438 and 0.489 mA, and at 3.9 0.450 and 0.515 mA. 3.65 gives the fundamental a margin of 13.6 % and the unit's current 7 to 10 %.

At 80 uA the replica sets a zero-baseband stack current of 0.330 to 0.369 mA over the seven corners, a spread of 12 %. The stack draws about 4.4 times the replica current rather than 3.65 times, because the replica's pair drain sits at VCM (about 1.0 V) while the unit's sits at the cascode source (about 0.88 V). The ratio was chosen with this in the simulation, so no correction is needed, but a change of the mirror or of the replica geometry must be rerun through the study. The mirror's own error at the corners' VCM is -0.4 to -0.8 % (primitives guide, Current mirror).

A copy of the full-scale state would be the switch and the conducting side of the pair alone, with its gate at the full-scale BBP level, VCM + vbb_fs/2. The study runs it at every corner from an ideal 80 uA with an ideal 0.19 V shift between its gate and VCM and the same ratio.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Replica form
     - Least fundamental (mA)
     - Greatest stack idd (mA)
     - Ratio
   * - Zero-baseband state (chosen, mixer_bias)
     - 0.443
     - 0.485
     - 0.914
   * - Full-scale state, ideal current and shift
     - 0.354
     - 0.347
     - 1.020

The full-scale form holds the full-scale current instead of the zero-baseband current and gives 12 % more ratio. It was not chosen because its gate is not at VCM. VCM would have to come from the replica gate through a level shift equal to half the baseband driver's full-scale amplitude, and an error in that shift moves VCM one for one. None of the primitives draws the resistor that such a shift would need.

Fixed common mode (design review, R10)
---------------------------------------

The review found that the unit budgets could not both hold with the common mode fixed at 0.956 V. The study reruns that case with the chosen sizes. For a fair comparison it also fixes the common mode at this design's own tt replica level, 0.993 V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Common mode
     - Least fundamental (mA)
     - Greatest stack idd (mA)
   * - Fixed at 0.956 V
     - 0.345
     - 0.510
   * - Fixed at 0.993 V (tt replica level)
     - 0.372
     - 0.556
   * - From the bias cell
     - 0.443
     - 0.485
   * - Budget
     - at least 0.39
     - at most 0.52

A fixed common mode fails at least one budget at either level. At 0.956 V the current holds, but the fundamental falls 1.1 dB short at the hot corners. The bias cell meets both.

Pair wiring (design review, U3)
-------------------------------

Drain A of diff_pair_u has two strips and both dummies, and couples 3.39 fF to the common source, against 1.69 fF for drain B. Node X swings at the LO rate. With gate A of both pairs on BBP, as the first plan had it, x1 and x2 inject unequal charge into AP and AN in antiphase, which is LO leakage at zero baseband, and it is the same in every unit. The committed wiring puts gate A of the pair on x2 on BBN, so both drain A strips land on AP and the charge from x1 and x2 cancels.

The study prints ``leak_zero_dbc_<corner>``, the fundamental at zero baseband against that at full scale, with the extracted pair. The old wiring was run with ``--corners ss_hot tt --no-sweep --wiring same``.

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

With the committed wiring the leakage is under -210 dBc at all seven corners, which is the simulator's floor, at a cost of 0.03 dB of full scale at ss_hot. The old wiring was 4.6 dB from the unit's -40 dBc row before the unit's own wiring is drawn. Mismatch is not simulated here.

Extraction (design review, U2)
------------------------------

The pair, the cascode and the PMOS mirror are extracted from their signed-off layouts. The LO switch is not, in the unit or in the replica, because the replica is not drawn yet. The extracted switch_column_n1 carries 91 ohm from its drain label to the device and 91 ohm from its source label, mostly contact and local-interconnect resistance, and the replica switch drawn the same way would carry about 3.65 times that. Both are DC series resistances, so they move the current and VCM together if the replica's contacts scale with its width. Three runs at all seven corners with ``--no-sweep`` show the effect.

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
   * - Extracted pair, cascode and mirror (the design point)
     - 0.443, ff_hot
     - 0.485, ff_cold
     - 0.914
   * - And the extracted LO switch, replica switch without resistance
     - 0.371, ff_hot
     - 0.385, ss_cold
     - 0.965
   * - And the extracted LO switch, 333 ohm at the replica switch's drain and source (``--replica-series 333``)
     - 0.422, ff_hot
     - 0.438, ss_cold
     - 0.962

The extracted pair, cascode and mirror cost 3.2 % of the fundamental. The LO switch's resistance in the unit alone would take the fundamental under its budget, by 4.9 % at ff_hot. With the same resistance scaled into the replica, VCM rises by about 70 mV and the fundamental stays 8.1 % above its budget. The bias cell's layout must therefore draw its replica switch like the LO switch, with the same contacts and straps per unit width, and the study is run again when it is drawn. The drawn unit, with all of its wiring, is run in the next section.

The extracted unit (design review, U2)
--------------------------------------

``--unit-extracted`` puts the drawn unit, mixer_unit, in place of the stack. The study takes the unit's netlist as signoff extracts it, with wire resistance, from ``build/extracted/mixer_unit.spice``, and runs ``signoff extract signoff/mixer_unit.toml mixer_unit`` first when that file is missing or older than ``build/gds/mixer_unit.gds``. It stops with a message when it must extract and signoff is not on the path, when the layout is missing, and when the netlist is garbled, lacks one of the unit's ports, has a port that the deck does not drive, or lacks the nets x1 and ap. The deck ``benches/common_mode_unit.sp`` is the stack's deck with three changes: LOP_B and LON_B take the inverted ideal LO, EN is held at 1.8 V, and the unit's ports are matched to the deck's nodes by name. The unit's own NOR drivers then drive the switch gates. The bias cell, vbb_fs, the loads and the measurements stay as they are at the design point. The option runs the bias cell's two points at each corner, zero baseband and vbb_fs, and leaves out the sweep, the fixed common modes and the other replica form, so you must give ``--no-sweep`` with it.

Two figures mean something slightly different on the unit. Its idd is the unit's own supply, so it includes the NOR drivers and the enable inverter, which drew about 16 uA in the conversion-gain bench and which the stack's idd leaves out. Its budget is therefore the unit's 0.56 mA rather than the stack's 0.52 mA, and the study takes ``margin_idd_pct`` against 0.56 mA. V_X is read on the piece of net x1 that carries the label, which Magic puts at a pair's source terminal, so it includes the drop across the LO switch's extracted drain and source resistance.

The figures below come from these two commands, run with their ``--runs`` folders outside the repository on the tree that was committed as 171c054, whose unit, stack and bias cell are those of commit 1133d4d. ``make unit-study`` runs the second into ``build/studies/common_mode_unit.txt``.

.. code-block:: sh

   python3 -m comseg.studies.common_mode --no-sweep --jobs 3 \
       --corners tt tt_hot ss_hot ff_hot ff_cold ss_cold --runs build/work/stack
   python3 -m comseg.studies.common_mode --no-sweep --jobs 3 --unit-extracted \
       --corners tt tt_hot ss_hot ff_hot ff_cold ss_cold --runs build/work/unit

The unit's run is 12 points in 6 ngspice runs. It took 213 CPU-seconds of ngspice and 73 s of wall time, three runs at a time, with other jobs on the machine. The stack's run took 213 CPU-seconds for its 48 points, so a point of the unit costs about four times a point of the stack: the extracted unit holds 1249 resistors and 392 capacitors.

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

The unit's full-scale fundamental is 16 to 27 % under the design point's. It still binds at the hot corners, and at ff_hot it is 0.362 mA, 7.3 % under its 0.39 mA budget, where the design point had 13.6 % above it. The unit's supply, with its drivers, is 8 to 9 % under the stack's alone at the hot corners and about 20 % under at the cold ones. It is greatest at ff_cold, 0.386 mA, 31 % under 0.56 mA. The unit therefore has current to spare and lacks fundamental. The least fundamental over the greatest current is 0.938 for the unit, with its drivers, against the 0.39 / 0.56 = 0.70 that both unit budgets need, so a higher replica current could meet both (Design point). The second trial below shows one way to raise it.

Why it moved
~~~~~~~~~~~~

The bias cell sets VCM where its replica carries 80 uA, and the replica is a schematic, so its switch has no terminal resistance. In the drawn unit each LO switch carries 95 ohm from the device's drain to the x net and 93 to 95 ohm from its source into VSS, in series with its channel. At tt and zero baseband the stack's switch drops 0.144 V at about 0.37 mA, about 390 ohm, so the terminals add about half again to the switch branch. At the same VCM the unit's switch stage is therefore weaker: at zero baseband the unit draws, less the drivers' 16 uA, 13 to 24 % less than the stack, and at full scale V_X at the pair sits 34 to 38 mV higher, which takes the same amount from the pairs' gate-source voltage.

Two trials at the same six corners show that this resistance is most of the move. In the first, a scratch copy of the extracted netlist has the four resistors at the switches' terminals (the only ones under 200 ohm that touch a switch's drain or source) set to 1 milliohm. It was run by a script outside the repository that hands the copy to the study in place of the extracted netlist and then runs the study's unit command above. In the second, ``--replica-series 333`` puts 333 ohm at the replica switch's drain and source, which is the primitive switch's 91 ohm scaled by the replica ratio of 3.65. Each took about 208 CPU-seconds of ngspice.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Unit and bias cell
     - Least fundamental (mA)
     - Greatest supply (mA)
     - VCM at tt (V)
   * - Stack with schematic switch, the design point (supply of the stack alone)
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

With the switch terminals shorted, the unit's fundamental comes back to within 2.6 % (ff_hot) to 4.7 % (ss_cold) of the stack's, and its zero-baseband current less the drivers to within 5 % of the stack's. The switch's terminal resistance therefore accounts for 81 to 86 % of the fundamental that the unit lost at each corner. The rest comes from the unit's other wiring and from the NOR drivers' gate edges, which the study does not separate. With the resistance scaled into the replica instead, VCM rises by 66 to 71 mV and the fundamental comes back to 0.411 mA, 5.4 % over its budget, with the current 21 % under 0.56 mA. That is 2.6 % under the 0.422 mA that the stack with the extracted switch gave in the same trial (Extraction), which is about what the first trial leaves to the unit's other wiring and its NOR drivers. The bias cell's layout must therefore draw its replica switch like the LO switch, with the same contacts and straps per unit width, as the Extraction section asks, and you should run this option again when it is drawn.

The unit also gives 2.0 to 2.3 uA of fundamental at zero baseband, -44.8 to -46.1 dBc against full scale, where the stack gives none. This comes from the drawn unit's own asymmetry, which the replica neither causes nor corrects, and the LO feedthrough bench's leak_zero row (at most -40 dBc) checks it.

Against signoff's bench
~~~~~~~~~~~~~~~~~~~~~~~

The conversion-gain bench of ``signoff/mixer_unit.toml`` runs the same extracted unit beside the bias cell's schematic. At tt, ``signoff sim signoff/mixer_unit.toml conversion_gain --corner tt`` on the same tree took 56 CPU-seconds and gave 0.4056 mA of fundamental and 0.3789 mA of supply at full scale. The study gives 0.4053 mA and 0.3755 mA with the extracted mirror, and 0.4054 mA and 0.3756 mA with the bias cell's schematic mirror as the bench has it. The fundamental agrees to within 0.1 %, and the supply is 0.9 % (3.4 uA) lower in the study.

The two differ in how they drive the unit. The bench drives LOP_B and LON_B through 30 um / 60 um reference inverters on their own supply, steps the baseband through its levels and measures each over the last two of its LO periods. The study drives LOP_B and LON_B with ideal 50 ps edges and settles for 4 LO periods from the operating point. In both, the switch gates are driven by the unit's own NOR drivers, which set the gate edges, so the input edges hardly move the fundamental. The supply difference may come from the NOR gates' shorter crowbar current with ideal input edges or from the bench's shorter settling, two LO periods after each baseband step against four from the operating point. Which of the two it is was not checked.

``tests/test_common_mode_unit.py`` extracts the unit afresh, runs the study's unit deck at tt with the bias cell's schematic (one ngspice point, about 22 CPU-seconds with the extraction), and holds its fundamental within 3 % of the bench's 0.4056 mA. It also requires the fundamental to lag an LO square wave that is high while LOP_B is low by less than a quarter period; it lags by 65 degrees, so a swapped output, LO or baseband, which turns it by half a period, fails.

Zero-baseband and full-scale current (design review, R1)
---------------------------------------------------------

The study prints ``ratio_zero_fs_<corner>``, the stack current at zero baseband over that at full scale, both with the bias cell's common mode.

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
   * - Chosen
     - 0.793
     - 0.735
     - 0.850
     - 0.768
     - 0.879
     - 0.705
     - 0.823
   * - First (1.5 um switch, schematics)
     - 0.827
     - 0.771
     - 0.879
     - 0.816
     - 0.925
     - 0.738
     - 0.849

The unit draws 71 to 88 % of its full-scale current at zero baseband, against 54 to 75 % in the review's estimate. Mismatch in the pair therefore produces more LO leakage at zero baseband relative to full scale than the review assumed. The zero-baseband leakage rows have to be checked with the unit's mismatch bench, which this study does not run.

Pair operating point
--------------------

The pair's bench sets its tail current and holds its drains at the cascode source voltage, and the mirror benches hold OUT at VCM. The study prints these for each corner at zero baseband with the bias cell's common mode, and ``comseg.blocks.sizing.PAIR_OPERATING_POINT`` records them. The tail current is the current through one pair while its switch is on, and the drain voltage is AP in that interval. The study stops with an error when the record no longer matches its run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Tail (mA)
     - Drain (V)
     - VCM (V)
   * - tt
     - 0.3685
     - 0.878
     - 0.993
   * - tt_cold
     - 0.3734
     - 0.856
     - 0.980
   * - tt_hot
     - 0.3627
     - 0.912
     - 1.022
   * - ss_cold
     - 0.3916
     - 0.803
     - 1.030
   * - ss_hot
     - 0.3804
     - 0.858
     - 1.100
   * - ff_cold
     - 0.3587
     - 0.921
     - 0.936
   * - ff_hot
     - 0.3478
     - 0.961
     - 0.957

Limits
------

At the design point the LO switch and the replica are schematics, the LO is an ideal square wave rather than the NOR drivers, and the stack has none of the unit's own wiring. ``--unit-extracted`` puts the extracted unit, with its wiring and NOR drivers, in place of the stack and drives the drivers with ideal edges, but the replica stays a schematic (see The extracted unit). VDD is 1.8 V, and no mismatch is simulated. The unit benches on the extracted unit, with the bias cell and NOR drivers, decide the budgets.

Bounds for the differential pair
--------------------------------

The pair primitive is characterised on its own, with the bench ``benches/diff_pair.sp`` on the extracted cell. The bench feeds the common source from an ideal tail current, holds both drains at the cascode source voltage and sweeps the differential input around zero. It prints the drain current imbalance at zero input, :math:`\delta = |I_A - I_B| / (I_A + I_B)`, at every corner, and the input offset (the input at which the two drain currents are equal) for each of 40 mismatch samples at tt. The unit pair runs at the tt operating point (0.3685 mA tail, drains at 0.878 V, gates at 0.993 V, Pair operating point). The small pair has half the width and half the tail, and the large pair twice both. The bounds below were derived at the first design point (0.34 mA, 0.89 V, 1.05 V) and checked again at the present one.

The bounds come from the zero-baseband leakage. With the baseband at zero, the pair on x1 steers :math:`I_z (1 + \delta_1)/2` to AP and the pair on x2 steers :math:`I_z (1 + \delta_2)/2` to AN, where :math:`I_z` is the zero-baseband stack current. The differential output is then a square wave of :math:`I_z \delta_1` and :math:`-I_z \delta_2` in the two LO phases, whose fundamental is :math:`(2/\pi) I_z (\delta_1 + \delta_2)`. At full scale the output alternates between :math:`\pm g I_f`, where :math:`I_f` is the full-scale stack current and *g* the fraction of the ideal square-wave fundamental that the unit reaches, so the full-scale fundamental is :math:`(4/\pi) g I_f`. The leakage of one unit relative to its own full scale is therefore

.. math::

   L = \frac{r}{g} \cdot \frac{\delta_1 + \delta_2}{2}, \qquad r = I_z / I_f

From the design-point table, *g* is the full-scale fundamental over :math:`(4/\pi) I_f`. It is 0.962 at tt and 0.914 at ss_hot, and r/g is largest at ss_hot, where it is 1.012. At the present design point r/g is 1.021 at ss_hot and 0.859 at tt, so the imbalance bound below still holds with 8 % to spare and the offset bound is unchanged to within 0.2 %.

A systematic imbalance is drawn into every unit and adds in phase over the array, so it must hold the unit's own -40 dBc row. The pair is given a tenth of that amplitude (-60 dBc), which gives :math:`\delta \le 10^{-3} / 1.012`, or 0.099 %. The bound is set at 0.09 % for every size, because a systematic imbalance does not scale with area.

Mismatch is random from pair to pair, so over the 32 pairs of the array the leakage adds in power. Relative to the array's full scale (16 units), the array leakage is :math:`(r/g) \sum_j \delta_j / 32`, with a standard deviation of :math:`(r/g)\,\sigma_\delta / \sqrt{32}`. The array's mismatch row allows -35 dBc, worst of 40 samples at tt. The pair is given half of that amplitude (0.0089), and the worst of 40 samples is taken as 2.5 standard deviations. With r/g = 0.860 at tt this allows :math:`\sigma_\delta` of 1.95 %.

The bench prints the unit pair's transconductance as ``gm_u_ms``. It reads 1.57 mS at 0.34 mA of tail (``signoff sim signoff/primitives.toml pair --corner tt --schematic``), so :math:`\delta = 4.62\ \mathrm{V^{-1}} \times V_{os}`. The allowed :math:`\sigma_\delta` is then an offset deviation of 4.21 mV, and 2.5 times that, 10.5 mV, bounds the worst of the 40 samples. Offset scales with the inverse square root of the gate area at equal current density, so the bound is 14.9 mV for the small pair and 7.4 mV for the large pair. At the present operating point it reads 1.64 mS at 0.3685 mA (``signoff sim signoff/primitives.toml pair --corner tt --schematic --samples 0``), or 4.44 per volt, which with r/g = 0.859 would allow 11.0 mV. The bounds stay at the first design point's figures, which are the tighter.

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
