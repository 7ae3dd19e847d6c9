Baseband common-mode study
==========================

The power-mixer unit has no tail current source. Its current is set by the triode resistance of the bottom LO switch and by the voltage on node X between the switch and the baseband pair, and node X sits one gate-source voltage below the baseband common mode (the power-mixer-array paper (Kousai and Hajimiri, IEEE JSSC, December 2009), Section III-B, Fig. 15). The common mode therefore sets the unit's current, its output and how both move over process and temperature. This study simulates one unit's switch, pair and cascode stack with the kit's models, finds the common mode at which the conversion gain is flattest against baseband amplitude, and fixes the unit's first sizes, the full-scale baseband amplitude and the replica that sets VCM. It is found in ``comseg.studies.common_mode``.

Circuit
-------

The schematic ``xschem/mixer_stack.sch`` holds the stack of one unit, drawn from ``sky130_fd_pr`` nfet_01v8 devices as in Fig. 12 of the paper.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Devices
     - Gate
     - Connection
   * - MS1, MS2
     - LOP, LON
     - Bottom switches, sources at VSS, drains x1 and x2
   * - MP1, MP2
     - BBP, BBN
     - Pair on x1, drains AP and AN
   * - MP3, MP4
     - BBP, BBN
     - Pair on x2, drains AN and AP
   * - MC1, MC2
     - VDD
     - Cascodes, sources AP and AN, drains OUTP and OUTN

The ports are VDD, VSS, LOP, LON, BBP, BBN, OUTP and OUTN. The study netlists the schematic into ``build/netlist/mixer_stack.spice`` with the kit's xschemrc when that file is missing, and refuses to run if the device sizes in the netlist differ from ``comseg.blocks.sizing.UNIT``.

The testbench ``benches/common_mode.sp`` drives LOP and LON with an ideal 915 MHz square wave of 1.8 V with 50 ps edges, and loads OUTP and OUTN with 800 ohm each to VDD, which is what one unit sees in the array (16 x 50 ohm). The baseband is BBP = VCM + vbb/2 and BBN = VCM - vbb/2, so vbb is the differential DC amplitude. VCM is either a fixed value or the output of a replica fed with 80 uA (IREF of 10 uA into the 1:8 mirror, taken as ideal here). The replicas run from their own supply, so the supply current idd is the stack alone. Each point runs 4 LO periods to settle and measures over the next 2, from a DC operating point.

The fundamental is the 915 MHz phasor of the differential output current i(OUTP) - i(OUTN), taken from the waveform that the deck writes with ``wrdata`` by ``comseg.spectrum``. The test suite checks it against ngspice's own ``fourier`` at the design point, in magnitude and phase.

Running the study
-----------------

Run the study from the top of the repository with ``PDK_ROOT`` set and ngspice and xschem on the path:

.. code-block:: sh

   python3 -m comseg.studies.common_mode --csv build/studies/common_mode.csv

``make studies`` runs exactly this command. It writes one ngspice run folder for each corner under ``build/studies/common_mode_runs/``, runs at most four single-threaded ngspice processes at a time, and prints every figure as ``name = value``. Any ngspice error, missing line or unreadable waveform stops the study with a message. The full run is 425 points in 7 ngspice runs. It took 103 to 153 CPU-seconds and 33 to 50 s of wall time on an 8-core machine, depending on the machine's other load.

You can try other sizes without editing the sizing module. For example, the plan's first sizing is run with:

.. code-block:: sh

   python3 -m comseg.studies.common_mode --csv build/work/first_sizing.csv \
       --runs build/work/first_sizing_runs --set switch_w=4 pair_finger_w=4 cascode_w=4 \
       vbb_fs=0.6 replica_ratio=4 replica_switch_w=1 replica_pair_w=4

``--corners tt ss_hot ff_cold`` limits a trial to the corners that decide the sizing.

Sweep
-----

At tt (27 C), ss_hot (ss, 125 C) and ff_cold (ff, -40 C) the common mode is fixed at 15 levels from 0.60 V to 1.30 V in 50 mV steps, and vbb takes the values 0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8 and 1.0 V. These 360 points go to the CSV file.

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

At every one of the seven corners the study also runs the stack with the common mode from the replica (at zero baseband, at vbb_fs and, at the three sweep corners, at the grid amplitudes below vbb_fs), with the common mode fixed at 0.956 V and at this design's tt replica level, and with the other replica form.

Flattest conversion gain
------------------------

As vbb grows, node X follows the higher gate of each pair and the switch stage carries more current, so the switch-stage transconductance rises with amplitude (Figs. 16 and 17 of the paper). The pair's current gain saturates at the same time. Below some common mode the rising switch stage wins and the gain expands with amplitude, and above it the pair wins and the gain compresses. Where the two cancel the gain is flattest (Fig. 18 of the paper).

The study takes, for each fixed common mode, the spread of the gain over vbb from 0.1 V to 1.0 V (largest less smallest, over the mean), and refines the level of least spread with a parabola through its neighbours. The figures below come from the study command above.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Flattest common mode (V)
     - Gain spread there
     - Common mode from the replica (V)
     - Gain spread, 0.1 V to vbb_fs, at that level
   * - tt
     - 0.705
     - 3.4 %
     - 1.053
     - 32.9 %
   * - ss_hot
     - 0.673
     - 10.6 %
     - 1.251
     - 24.1 %
   * - ff_cold
     - 0.732
     - 17.3 %
     - 0.972
     - 38.8 %

At tt and a fixed 0.70 V the gain stays between 0.431 and 0.448 mA/V from 0.1 V to 1.0 V. It dips to its least value near 0.34 V and rises again, which is the cancellation of Fig. 18. At that level the stack draws only 0.058 mA at zero baseband and 0.36 mA at 1.0 V, so it runs much like a class-AB stage.

The design point is not at the flattest common mode. A unit biased there has little current at zero baseband, and its full-scale current is set by the pair and switch strength, which moves strongly with process. At 0.70 V and 1.0 V of amplitude the fundamental is 0.327 mA at ss_hot while the stack draws 0.467 mA at ff_cold, so neither unit budget holds, and a replica that copies the zero-baseband state cannot hold the full-scale current at that bias (see Replica). The chosen common mode is therefore set by the unit budgets, and the conversion gain compresses by 24 to 39 % from small signal to full scale. The array's amplitude steps come from the thermometer code, so this compression reaches the stretch rows (IMD3, AM-PM) and not the INL and DNL rows.

Design point
------------

The unit budgets are a fundamental of at least 0.39 mA peak at ss_hot and at most 0.56 mA of supply current at ff_cold with the NOR drivers. The design review (R4) measured 1.58 mA for the 16 NOR stages at ff_cold, about 0.1 mA for each unit, so the stack itself must stay near 0.46 mA at ff_cold. Both figures are taken at full scale.

The figure that decides the sizing is the ss_hot fundamental divided by the ff_cold supply current, both at vbb_fs with the replica's common mode. The replica current scales both by nearly the same factor, so this ratio has to reach 0.39 / 0.46 = 0.848 for any replica current to meet both budgets, and the margin above 0.848 is what can be shared between them.

The chosen sizes give the following at every corner, with vbb_fs = 0.38 V and the common mode from the replica.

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
     - 1.053
     - 0.257
     - 0.324
     - 0.392
     - 0.827
     - 0.480
   * - tt_cold
     - 1.025
     - 0.222
     - 0.329
     - 0.427
     - 0.771
     - 0.534
   * - tt_hot
     - 1.104
     - 0.313
     - 0.315
     - 0.359
     - 0.879
     - 0.420
   * - ss_cold
     - 1.099
     - 0.264
     - 0.351
     - 0.430
     - 0.816
     - 0.541
   * - ss_hot
     - 1.251
     - 0.402
     - 0.344
     - 0.372
     - 0.925
     - 0.433
   * - ff_cold
     - 0.972
     - 0.195
     - 0.320
     - 0.433
     - 0.738
     - 0.541
   * - ff_hot
     - 1.018
     - 0.263
     - 0.304
     - 0.359
     - 0.849
     - 0.420

The fundamental at ss_hot is 0.433 mA, 11.0 % above its budget, and the stack draws 0.433 mA at ff_cold, 5.9 % under 0.46 mA. The fundamental gets the larger share of the margin because layout capacitance on node X and on the outputs will lower it after extraction. The NOR share was measured with 4 um switches, and the 1.5 um switch loads the NOR less, so the current margin is likely larger than shown.

The replica-biased curves at the three sweep corners are listed below (study command above). The gain is in mA/V.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 16 12

   * - Corner
     - vbb (V)
     - V_X (V)
     - idd (mA)
     - Fundamental (mA)
     - Gain
   * - tt, VCM 1.053 V
     - 0.10
     - 0.205
     - 0.329
     - 0.176
     - 1.76
   * -
     - 0.20
     - 0.217
     - 0.344
     - 0.329
     - 1.65
   * -
     - 0.30
     - 0.237
     - 0.368
     - 0.431
     - 1.44
   * -
     - 0.38
     - 0.257
     - 0.392
     - 0.480
     - 1.26
   * - ss_hot, VCM 1.251 V
     - 0.10
     - 0.361
     - 0.346
     - 0.146
     - 1.46
   * -
     - 0.20
     - 0.369
     - 0.352
     - 0.280
     - 1.40
   * -
     - 0.30
     - 0.384
     - 0.362
     - 0.382
     - 1.27
   * -
     - 0.38
     - 0.402
     - 0.372
     - 0.433
     - 1.14
   * - ff_cold, VCM 0.972 V
     - 0.10
     - 0.140
     - 0.329
     - 0.211
     - 2.11
   * -
     - 0.20
     - 0.153
     - 0.356
     - 0.380
     - 1.90
   * -
     - 0.30
     - 0.175
     - 0.397
     - 0.484
     - 1.61
   * -
     - 0.38
     - 0.195
     - 0.433
     - 0.541
     - 1.42

VCM runs from 0.97 V (ff_cold) to 1.25 V (ss_hot), so at full scale BBP reaches 1.44 V at ss_hot. The baseband driver must be able to deliver that from the 1.8 V supply.

Sizes
-----

The sizes are held in ``comseg.blocks.sizing.UNIT`` and drawn in ``xschem/mixer_stack.sch``. Each was checked by changing it alone, at vbb_fs = 0.38 V, with ``--corners tt ss_hot ff_cold`` and the ``--set`` arguments in the last column. The replica widths were scaled with the unit. The figure is the ss_hot fundamental over the ff_cold supply current, which must reach 0.848.

.. list-table::
   :header-rows: 1
   :widths: 16 18 42 24

   * - Device
     - Size
     - Reason
     - Ratio when changed
   * - Bottom switch
     - 1.5 um / 0.15 um
     - A narrow switch raises node X to 0.20 V at zero baseband (tt). The switch resistance then degenerates the stack, so the full-scale current follows the zero-baseband current that the replica holds. It also loads the NOR driver less.
     - 0.862 with ``switch_w=4 replica_switch_w=1.12``
   * - Pair, each side
     - 2 fingers x 8 um / 0.5 um
     - The wider pair switches fully with a smaller baseband amplitude and keeps VCM lower (1.25 V at ss_hot against 1.36 V with 4 um fingers). Two fingers per side fit the ABBA order with one finger per device in each slot. L stays at 0.5 um for matching.
     - 0.893 with ``pair_finger_w=4 replica_pair_w=4.48``
   * - Cascode
     - 8 um / 0.15 um
     - The wider cascode holds AP and AN higher at full scale, so the pair leaves saturation later.
     - 0.943 with ``cascode_w=4``
   * - Full-scale amplitude
     - vbb_fs = 0.38 V
     - The ratio hardly changes from 0.34 V to 0.42 V, so vbb_fs only shares the margin between the two budgets. The fundamental and current margins are 5.3 % and 9.9 % at 0.34 V, and 15.3 % and 1.9 % at 0.42 V.
     - 0.990 with ``vbb_fs=0.34``, 0.997 with ``vbb_fs=0.42``

With the plan's first sizing (4 um switches and cascodes, 2 x 4 um pairs, 0.6 V full scale and a replica of a quarter of one unit) the ratio is 0.850 (the trial command under Running the study). That is the bound itself, so those sizes could meet the two budgets only with no margin at all. The chosen sizes give 1.000, so 18 % can be shared.

Replica
-------

The replica is a diode-connected copy of one switch, held on, and both sides of one pair, with its gate at VCM. It copies the zero-baseband state.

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
     - 1.5 / 0.42 = 3.571
     - The 0.42 um switch is the kit's narrowest nfet_01v8
   * - Replica switch
     - 0.42 um / 0.15 um
     - 1.5 um / 3.571
   * - Replica pair, both sides together
     - 8.96 um / 0.5 um
     - 2 x 2 x 8 um / 3.571
   * - Replica current
     - 80 uA (10 uA IREF, 1:8 mirror)
     - 90 uA with IREF, inside the 0.3 mA bias budget

At 80 uA the replica sets a zero-baseband stack current of 0.304 to 0.351 mA over the seven corners, a spread of 15 %. The stack draws about 4.0 times the replica current rather than 3.571 times, because the replica's pair drain sits at VCM (about 1.05 V) while the unit's sits at the cascode source (about 0.89 V) and because the 0.42 um switch does not scale exactly. The ratio was chosen with this in the simulation, so no correction is needed, but a change of the mirror or of the replica geometry must be rerun through the study.

A copy of the full-scale state would be the switch and the conducting side of the pair alone, with its gate at the full-scale BBP level, VCM + vbb_fs/2. The study runs it at every corner with an ideal 0.19 V shift between its gate and VCM and the same 3.571 ratio (0.42 um switch, 4.48 um pair side).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Replica form
     - ss_hot fundamental (mA)
     - ff_cold idd (mA)
     - Ratio
   * - Zero-baseband state (chosen)
     - 0.433
     - 0.433
     - 1.000
   * - Full-scale state, ideal 0.19 V shift
     - 0.401
     - 0.322
     - 1.243

The full-scale form holds the full-scale current instead of the zero-baseband current and gives 24 % more ratio. It also allows a bias nearer the flattest common mode. It was not chosen because its gate is not at VCM. VCM would have to come from the replica gate through a level shift equal to half the baseband driver's full-scale amplitude, and an error in that shift moves VCM one for one. None of the six primitives draws the resistor that such a shift would need. If the budget tightens after extraction, that form is the first thing to reconsider.

Fixed common mode (design review, R10)
---------------------------------------

The review found that the unit budgets could not both hold with the common mode fixed at 0.956 V. The study reruns that case with the chosen sizes (study command above). For a fair comparison it also fixes the common mode at this design's own tt replica level, 1.053 V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Common mode
     - ss_hot fundamental (mA)
     - ff_cold stack idd (mA)
   * - Fixed at 0.956 V
     - 0.289
     - 0.418
   * - Fixed at 1.053 V (tt replica level)
     - 0.344
     - 0.507
   * - From the replica
     - 0.433
     - 0.433
   * - Budget
     - at least 0.39
     - near 0.46 or less

A fixed common mode fails at least one budget at either level. At 0.956 V the ff_cold current holds, but the ss_hot fundamental falls 2.6 dB short of its budget. The replica meets both. The plan's first sizing gives 0.431 mA and 0.601 mA with 0.956 V fixed, close to the review's 0.441 mA and 0.689 mA with its NOR drivers.

Zero-baseband and full-scale current (design review, R1)
---------------------------------------------------------

The study prints ``ratio_zero_fs_<corner>``, the stack current at zero baseband over that at full scale, both with the replica's common mode.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Sizing
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Chosen
     - 0.827
     - 0.771
     - 0.879
     - 0.816
     - 0.925
     - 0.738
     - 0.849
   * - Plan's first sizing
     - 0.670
     - 0.586
     - 0.768
     - 0.609
     - 0.798
     - 0.567
     - 0.741

The chosen unit draws 74 to 93 % of its full-scale current at zero baseband, against 57 to 80 % for the first sizing. Mismatch in the pair therefore produces more LO leakage at zero baseband relative to full scale than the review's estimate assumed, partly offset by the pair's doubled area. The zero-baseband leakage rows have to be checked with the unit's mismatch bench, which this study does not run.

Pair operating point
--------------------

The pair's bench sets its tail current and holds its drains at the cascode source voltage. The study prints these for each corner at zero baseband with the replica's common mode, and ``comseg.blocks.sizing.PAIR_OPERATING_POINT`` records them. The tail current is the current through one pair while its switch is on, and the drain voltage is AP in that interval. The study stops with an error when the record no longer matches its run, and when the committed sizes miss either unit budget with the replica's common mode.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Tail (mA)
     - Drain (V)
     - VCM (V)
   * - tt
     - 0.3406
     - 0.887
     - 1.053
   * - tt_cold
     - 0.3451
     - 0.864
     - 1.025
   * - tt_hot
     - 0.3341
     - 0.923
     - 1.104
   * - ss_cold
     - 0.3703
     - 0.810
     - 1.099
   * - ss_hot
     - 0.3677
     - 0.864
     - 1.251
   * - ff_cold
     - 0.3334
     - 0.928
     - 0.972
   * - ff_hot
     - 0.3203
     - 0.971
     - 1.018

Limits
------

The study is pre-layout. The netlist is the LVS form, which carries no diffusion areas, so junction capacitance on node X, AP and AN is missing. The LO is an ideal square wave rather than the NOR drivers, the replica current is an ideal 80 uA without mirror error, VDD is 1.8 V, and no mismatch is simulated. The unit benches on the extracted unit, with the bias cell and NOR drivers, decide the budgets.

Bounds for the differential pair
--------------------------------

The pair primitive is characterised on its own, with the bench ``benches/diff_pair.sp`` on the extracted cell. The bench feeds the common source from an ideal tail current, holds both drains at the cascode source voltage and sweeps the differential input around zero. It prints the drain current imbalance at zero input, :math:`\delta = |I_A - I_B| / (I_A + I_B)`, at every corner, and the input offset (the input at which the two drain currents are equal) for each of 40 mismatch samples at tt. The unit pair runs at the tt operating point above (0.34 mA tail, drains at 0.89 V, gates at 1.05 V). The small pair has half the width and half the tail, and the large pair twice both.

The bounds come from the zero-baseband leakage. With the baseband at zero, the pair on x1 steers :math:`I_z (1 + \delta_1)/2` to AP and the pair on x2 steers :math:`I_z (1 + \delta_2)/2` to AN, where :math:`I_z` is the zero-baseband stack current. The differential output is then a square wave of :math:`I_z \delta_1` and :math:`-I_z \delta_2` in the two LO phases, whose fundamental is :math:`(2/\pi) I_z (\delta_1 + \delta_2)`. At full scale the output alternates between :math:`\pm g I_f`, where :math:`I_f` is the full-scale stack current and *g* the fraction of the ideal square-wave fundamental that the unit reaches, so the full-scale fundamental is :math:`(4/\pi) g I_f`. The leakage of one unit relative to its own full scale is therefore

.. math::

   L = \frac{r}{g} \cdot \frac{\delta_1 + \delta_2}{2}, \qquad r = I_z / I_f

From the design-point table, *g* is the full-scale fundamental over :math:`(4/\pi) I_f`. It is 0.962 at tt and 0.914 at ss_hot, and r/g is largest at ss_hot, where it is 1.012.

A systematic imbalance is drawn into every unit and adds in phase over the array, so it must hold the unit's own -40 dBc row. The pair is given a tenth of that amplitude (-60 dBc), which gives :math:`\delta \le 10^{-3} / 1.012`, or 0.099 %. The bound is set at 0.09 % for every size, because a systematic imbalance does not scale with area.

Mismatch is random from pair to pair, so over the 32 pairs of the array the leakage adds in power. Relative to the array's full scale (16 units), the array leakage is :math:`(r/g) \sum_j \delta_j / 32`, with a standard deviation of :math:`(r/g)\,\sigma_\delta / \sqrt{32}`. The array's mismatch row allows -35 dBc, worst of 40 samples at tt. The pair is given half of that amplitude (0.0089), and the worst of 40 samples is taken as 2.5 standard deviations. With r/g = 0.860 at tt this allows :math:`\sigma_\delta` of 1.95 %.

The bench prints the unit pair's transconductance as ``gm_u_ms``. It reads 1.57 mS at 0.34 mA of tail (``signoff sim signoff/primitives.toml pair --corner tt --schematic``), so :math:`\delta = 4.62\ \mathrm{V^{-1}} \times V_{os}`. The allowed :math:`\sigma_\delta` is then an offset deviation of 4.21 mV, and 2.5 times that, 10.5 mV, bounds the worst of the 40 samples. Offset scales with the inverse square root of the gate area at equal current density, so the bound is 14.9 mV for the small pair and 7.4 mV for the large pair.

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
