Primitives
==========

Every primitive is a Python generator that draws its transistors with Magic's sky130 device generators, places and wires them with klayout.db, and writes one GDS cell into ``build/gds``. Beside each GDS it writes ``CELL.rings.json``, which declares the type and box of every guard ring that the cell draws, and which the guard-ring check reads. Each size has its own xschem schematic in ``xschem/``, and ``signoff/primitives.toml`` signs every size off for DRC, LVS and, where the size has one, its bench on the extracted cell. A size that a block's schematic places also has a symbol, ``xschem/CELL.sym``, which ``python3 -m comseg.symbols CELL`` writes from the schematic's ports in their netlist order. Write it again whenever the ports change, because a test compares every committed symbol with its schematic. Bad input (an unknown device, a size under the kit's minimum, a size off the 5 nm grid or a finger count that the placement cannot balance) stops the generator with a message, and no GDS is written.

Differential pair
-----------------

``comseg.primitives.diff_pair`` draws an NMOS pair (sky130_fd_pr__nfet_01v8) in one diffusion, interdigitated in ABBA order with one dummy finger at each end. Every diffusion strip between two fingers of different devices is the common source, so the two drains never share a strip. Both dummies sit next to a drain A strip, with their gates tied to VSS and their outer strips on S. A substrate guard ring, drawn by ``guard_ring`` in a child cell named ``CELL_ring``, encloses the pair and is the VSS port.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - GA, GB
     - met1, met2
     - gates of side A and side B
   * - DA, DB
     - met2, met3
     - drains of side A and side B, on rails below the pair
   * - S
     - met1
     - common source, on a rail below the pair
   * - VSS
     - met1
     - substrate ring and dummy gates

To draw a size, run ``python3 -m comseg.primitives.diff_pair --out build/gds CELL``. The four sizes are set from ``comseg.sizing.UNIT``, which the common-mode study fixes. diff_pair_s, diff_pair_u and diff_pair_l follow the unit's pair. diff_pair_r takes its finger width from ``replica_finger_w`` and its length and finger count from the unit's pair.

.. list-table::
   :header-rows: 1
   :widths: 18 30 17 35

   * - Cell
     - Each side
     - Area (um2)
     - Use
   * - diff_pair_s
     - 2 fingers x 4 um / 0.5 um
     - 62.95
     - half the unit's width
   * - diff_pair_u
     - 2 fingers x 8 um / 0.5 um
     - 90.59
     - the power-mixer unit's pair
   * - diff_pair_l
     - 4 fingers x 8 um / 0.5 um
     - 132.02
     - twice the unit's width
   * - diff_pair_r
     - 2 fingers x 2 um / 0.5 um
     - 49.13
     - the bias cell's replica pair

The areas are from ``signoff run signoff/primitives.toml`` at commit e1ff172. In the bias cell (mixer_bias), diff_pair_r has the gates and drains of both sides at VCM and its source on the replica's chain of five switch_column_n1 cells. Its DRC, LVS and extraction are signed off with the other sizes, but it has no row in the bench below. Its two sides are tied together in its only use, so an imbalance or an input offset between them means nothing there.

The bench ``benches/diff_pair.sp`` runs on the extracted cells with wire resistance (``parasitics = "rc"``). It feeds the common source of diff_pair_u from an ideal tail current at the unit's tt operating point in ``comseg.sizing.PAIR_OPERATING_POINT`` (0.3999 mA), and diff_pair_s and diff_pair_l from half and twice that. It holds both drains at the cascode source voltage (0.870 V), biases both gates at VCM (1.111 V) and prints the drain current imbalance at zero input and the input offset. The bounds are derived in the common-mode study (Bounds for the differential pair). The figures below are from ``signoff run signoff/primitives.toml`` at commit e1ff172.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 20 20

   * - Cell
     - Imbalance, worst corner
     - Bound
     - Offset, worst of 40 at tt
     - Bound
   * - diff_pair_s
     - 0.0095 % (ff_hot)
     - 0.09 %
     - 7.59 mV
     - 14.9 mV
   * - diff_pair_u
     - 0.0153 % (ff_hot)
     - 0.09 %
     - 5.55 mV
     - 10.5 mV
   * - diff_pair_l
     - 0.0102 % (ff_hot)
     - 0.09 %
     - 2.72 mV
     - 7.4 mV

Over the seven corners the imbalance is 0.0077 to 0.0095 % for diff_pair_s, 0.0131 to 0.0153 % for diff_pair_u and 0.0087 to 0.0102 % for diff_pair_l, least at ss_cold and greatest at ff_hot for every size. Before commit a2ece43 the bench ran at the operating point of commit 54c7b9a (0.3685 mA of tail, drains at 0.878 V, gates at 0.993 V). The figures recorded at commit 0cb8a30 at that point were at most 0.0118 % of imbalance (diff_pair_u, ff_cold) and offsets of 7.57, 5.53 and 2.71 mV.

The imbalance comes from the wire resistance of the routing. With capacitance-only extraction the same bench read at most 2e-5 % (a run of the same configuration with ``parasitics = "c"``, recorded at commit 5fde1ea).

Note that the layout is not mirror-symmetric between the sides. Drain A has two strips at the ends, next to the dummies, and drain B has one shared strip in the middle, so drain A carries more junction capacitance and the leakage of the two off dummies. The ABBA order cancels linear gradients but not this difference, and the bench above measures DC only. In the power-mixer unit, connect GA of the pair on x1 to BBP and GA of the pair on x2 to BBN, so that both drain A strips land on AP. Node X of each pair swings at the LO rate and couples to drain A through 3.39 fF and to drain B through 1.69 fF, and with this wiring the charge that x1 and x2 inject into AP cancels, as does the charge into AN. Do not connect GA of both pairs to BBP. That balances the capacitance of AP and AN, but x1 and x2 then inject unequal charge into each node in antiphase, and the stack leaked -44.6 dBc at ss_hot at zero baseband against under -200 dBc with the wiring above (common-mode study, Pair wiring).

Every corner of the imbalance row runs at the tt operating point given above. The operating point of the unit moves with the corner (0.394 to 0.406 mA of tail, drains at 0.80 to 0.95 V and VCM at 1.05 to 1.21 V), and the bench does not follow it.

Current mirror
--------------

``comseg.primitives.current_mirror`` draws a ratioed NMOS mirror (sky130_fd_pr__nfet_01v8) in one diffusion. The reference device (A) and the output device (B) are built from units, each unit being two fingers that share one drain strip. The units are placed in a palindromic order, so the centroids of A and B both sit in the middle of the row. Every strip between two units is a source strip on VSS, so a drain strip only ever joins two fingers of one device. The end dummies have their gates and both of their strips on VSS, so no dummy junction hangs on IN or OUT. The reference is diode-connected inside the cell, because every IN drain strip also rises on met2 to the gate rail. A substrate guard ring, drawn by ``guard_ring`` in a child cell named ``CELL_ring``, encloses the mirror and is tied to the VSS rail at both ends. The same generator also draws a PMOS form, described under PMOS form below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - IN
     - met2
     - reference drain and the shared gate, on a rail below the mirror
   * - OUT
     - met3
     - output drain, on a rail below IN
   * - VSS
     - met1
     - sources, dummies and substrate ring, labelled in the middle of the source rail

The shared gate is not a port of its own. It is the IN net, and a second port would only put a second label on that net. A later form that needs the gate apart, such as a cell with several outputs, can add it. The benches take VSS at the middle of the source rail. In a parent cell, connect VSS there or at both sides of the ring, so that the source return stays as symmetric as in the bench.

To draw a size, run ``python3 -m comseg.primitives.current_mirror --out build/gds CELL``. Every finger is 2 um / 8 um, from ``mirror_finger_w`` and ``mirror_l`` in ``comseg.sizing.UNIT``. The input current is the unit's 10 uA reference for every reference unit. A 1:1 mirror with one unit on each side would be AB, which has no palindromic order, so the 1:1 size has two units on each side and takes 20 uA.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 15 15 20

   * - Cell
     - Ratio
     - Unit order
     - Input (uA)
     - Output (uA)
     - Area (um2)
   * - current_mirror_1
     - 1:1
     - ABBA
     - 20
     - 20
     - 597.19
   * - current_mirror_4
     - 1:4
     - BBABB
     - 10
     - 40
     - 713.58
   * - current_mirror_8
     - 1:8
     - BBBBABBBB
     - 10
     - 80
     - 1179.15

The areas are from ``signoff run signoff/primitives.toml`` at commit e1ff172. The cells are one row high (about 7 um with the ring), so current_mirror_8 is about 168 um long.

The generator refuses a ratio or reference unit count that is not a whole number of one or more, and a pair of counts that are both odd (1:3 with one reference unit, for example), because no palindromic order exists for them. It also refuses the sizes that every primitive refuses. At lengths of 0.25 um and under, Magic's generator contacts two neighbouring gates together, which would tie a dummy to the mirror's gate, so the generator stops with a message there (0.3 um was drawn with separate gates).

Choice of size
~~~~~~~~~~~~~~

In strong inversion and at a fixed current, gm/ID scales as the square root of W/L and the threshold spread as the inverse square root of WL, so the mismatch of the ratio scales with 1/L alone. L is therefore chosen for mismatch and W for the input voltage. The kit's threshold mismatch coefficient (3.356 mV um for one device) and the simulated gm/ID at 5 uA per finger give a spread of about 0.6 % for 1:4 at 2 um / 4 um. A schematic trial with one device per finger and 40 mismatch samples at tt gave 0.35 % at 2 um / 8 um. At that length the gate-source voltage at 2 um is 0.93 to 1.01 V over the corners, 0.13 to 0.20 V under VCM (1.05 to 1.21 V at the design point of commit e1ff172), so the two drains see similar voltages and the systematic error stays small. A 1.5 um finger moved the input to 0.99 to 1.12 V with the same spread (0.36 %), and leaves less headroom for whatever drives IREF.

Bench
~~~~~

The bench ``benches/current_mirror.py`` runs from ``signoff/primitives.toml`` as one command bench for each size (``python3 -m benches.current_mirror CELL``). For each corner and mismatch sample it writes a deck around signoff's header and extracted netlist, with wire resistance (``parasitics = "rc"``). An ideal source feeds IN with the design input current, and OUT is held by a voltage source at the replica's gate voltage of that corner (``vcm_v`` in ``comseg.sizing.PAIR_OPERATING_POINT``). The bench prints the signed ratio error, :math:`100\,(I_{OUT} / (N I_{IN}) - 1)`, as ``error_N_pct``. A positive error means that OUT carries more than N times the input.

The figures below are from ``signoff run signoff/primitives.toml`` at commit e1ff172. The IN voltage is that of current_mirror_8.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 19 19 20

   * - Corner
     - OUT, VCM (V)
     - IN (V)
     - current_mirror_1 (%)
     - current_mirror_4 (%)
     - current_mirror_8 (%)
   * - tt
     - 1.111
     - 0.964
     - +0.144
     - +0.198
     - +0.139
   * - tt_cold
     - 1.091
     - 0.947
     - +0.164
     - +0.231
     - +0.158
   * - tt_hot
     - 1.150
     - 0.989
     - +0.147
     - +0.190
     - +0.144
   * - ss_cold
     - 1.132
     - 0.969
     - +0.190
     - +0.255
     - +0.184
   * - ss_hot
     - 1.212
     - 1.013
     - +0.182
     - +0.225
     - +0.179
   * - ff_cold
     - 1.051
     - 0.925
     - +0.139
     - +0.206
     - +0.133
   * - ff_hot
     - 1.093
     - 0.964
     - +0.115
     - +0.159
     - +0.111
   * - Bound
     -
     -
     - within 1.5
     - within 1.5
     - within 1.5

The error grows with OUT less IN, which is largest at ss_hot (0.20 V) and smallest at ff_cold (0.13 V). For the same difference the error is larger at the cold corners, so every size reads its largest error at ss_cold (0.16 V). The same cells read -0.046 to +0.107 % in the run recorded at commit 0cb8a30, with VCM at 0.94 to 1.10 V, and +0.01 to +0.26 % in the run recorded at commit 239e5c6, at the first design point's VCM (0.97 to 1.25 V). On the schematic every size read +0.114 % at tt at that first VCM, and the extracted cells differed from that by -0.05 to +0.01 points. The cause of that spread among the sizes (wire resistance or the drawn junctions) was not isolated.

The spread over 40 fixed-seed mismatch samples at tt, from the same run, is listed below. The ff_cold column is from ``signoff sim signoff/primitives.toml mirror_N --corner ff_cold`` at the first design point's VCM, recorded at commit 239e5c6, and is not a row.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Sigma at tt (%)
     - Sigma at ff_cold (%)
     - Bound at tt (%)
   * - current_mirror_1
     - 0.260
     - 0.323
     - 0.5
   * - current_mirror_4
     - 0.354
     - 0.439
     - 0.5
   * - current_mirror_8
     - 0.258
     - 0.320
     - 0.5

current_mirror_4 has the largest spread because the sum of the inverse gate areas of its two sides is the largest (2 reference and 8 output fingers). In the schematics every finger is its own device (``MA[1:0]``, ``MB[15:0]``). Note that one kit nfet_01v8 instance with several fingers (W = 16 um, nf = 8) does not simulate as that many separate 2 um fingers. Written that way, the 1:4 and 1:8 schematics read +12.5 % at tt, while the 1:1 schematic, whose two sides had equal W and nf, read correctly. With ``m`` instead, the systematic figure is right, but one mismatch sample is copied into every finger, and the 1:4 schematic read a spread of 0.73 %.

``tests/test_current_mirror.py`` compares each size's bench figure at tt on the schematic with the output conductance times OUT less IN, where the conductance comes from two more runs 20 mV either side of VCM. At the first design point's VCM (commit 239e5c6) the two read +0.114 % and +0.112 %, and the test allows 10 %. Another test holds the 1:8 output current between 7.6 and 8.4 times the input.

Bounds
~~~~~~

The mirror sets the replica current, and through VCM the current of every unit. Two runs of the common-mode study with ``--set iref_ua=9.5`` and ``--set iref_ua=10.5``, recorded at commit 239e5c6, measured how the unit's budget figures follow the replica current. The full-scale stack current at ff_cold moves by 0.60 % for each 1 % of replica current, and the full-scale fundamental by 0.69 % at tt_hot and 0.68 % at ff_hot. The zero-baseband current follows almost in proportion (0.96 % at ff_cold), but the full-scale figures do not.

The tightest margins in the study's design-point table at that commit were the stack current at ff_cold (0.433 mA against 0.46 mA, 5.9 %) and the fundamental at tt_hot and ff_hot (0.420 mA against 0.39 mA, 7.7 %). The mirror is given half of the tighter one, 2.95 % of the ff_cold current. That share is split as if the stack followed the mirror in proportion: a systematic error within 1.5 % at every corner, and a mismatch spread whose three sigma is at most 1.5 %, which is a sigma of at most 0.5 % at tt.

The measured sensitivities leave room that the bounds do not use. At ff_cold the spread is 1.24 times that at tt (table above), so a mirror at both bounds moves the ff_cold current by at most 0.60 x (1.5 + 3 x 1.24 x 0.5) = 2.0 %, inside the 2.95 % share. It moves the hot-corner fundamental by at most 0.69 x 3.0 = 2.1 %, inside half of 7.7 %. The rest is kept, because the unit review (U2) found that extraction takes most of the fundamental's margin.

The same bounds hold for all three sizes. The budgets limit the relative error of whatever current a mirror sets, whatever its ratio, and all three sizes use the same finger at the same current density. In the run at commit e1ff172 the systematic error is largest at ss_cold for every size (+0.255 % for current_mirror_4), and the spread binds for current_mirror_4 (0.354 % against 0.5 %).

PMOS form
~~~~~~~~~

The power-mixer unit's bias cell (mixer_bias) needs a 1:8 PMOS mirror. An external sink draws 10 uA out of IN, and OUT pushes 80 uA from VDD into a diode-connected NMOS replica whose gate and drain sit at VCM. When a size's device is sky130_fd_pr__pfet_01v8, the generator draws this form. The unit order, the end dummies and the rails are those of the NMOS form with VDD in place of VSS, so the sources, the dummies' gates and both strips of each dummy are on VDD. A well guard ring (n+ tap in n-well), drawn by ``guard_ring`` in the child cell ``CELL_ring`` and declared as the substrate ring is, encloses the mirror and is tied to the VDD rail at both ends. Its n-well covers the whole mirror and is the body of every finger. IN is diode-connected inside the cell, as in the NMOS form.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - IN
     - met2
     - reference drain and the shared gate, on a rail below the mirror. The design current is drawn out of it.
   * - OUT
     - met3
     - output drain, on a rail below IN
   * - VDD
     - met1
     - sources, dummies, well ring and body, labelled in the middle of the source rail

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 20 10 10 10

   * - Cell
     - Ratio
     - Unit order
     - Finger
     - Input (uA)
     - Output (uA)
     - Area (um2)
   * - current_mirror_p8
     - 1:8
     - BBBBABBBB
     - 6 um / 5.5 um
     - 10
     - 80
     - 1320.8

The finger is ``PMOS_MIRROR_FINGER_W`` and ``PMOS_MIRROR_L`` in ``comseg.sizing``. The cell is 118.2 um x 11.2 um, n-well included (area from ``signoff run signoff/primitives.toml`` at commit e1ff172).

The PMOS mirror sees a much larger drain voltage difference than the NMOS one. IN sits a PMOS gate-source voltage (1.29 to 1.47 V) below VDD, at 0.33 to 0.51 V, while OUT sits at VCM. At the corners' VCM of commit e1ff172 the output's source-drain voltage is therefore 0.58 to 0.81 V less than the input's, against at most 0.20 V in the NMOS mirror. The output's conductance times that difference sets the systematic error, which is always negative. At the top of the VCM range that the bias cell must allow (0.90 to 1.35 V), only 0.45 V is left across the output, so the output also needs a small overdrive to stay in saturation. The kit's PMOS threshold mismatch coefficient (5.856 mV um) is 1.7 times the NMOS one.

The finger was chosen from a trial on bare kit devices, one reference and one output finger at 5 uA each, at all seven corners. The trial was recorded at commit cda41ce, so the corners' VCM in the table below is that of the first design point (0.97 to 1.25 V). The spread below is computed from each trial's simulated gm/ID and the kit's coefficient for one reference unit and eight output units. The kit varies only the threshold of a pfet_01v8, so this is the spread that many samples would approach.

.. list-table::
   :header-rows: 1
   :widths: 16 22 31 31

   * - W / L (um)
     - Sigma at tt (%)
     - Worst error at the corners' VCM (%)
     - Worst error at VCM 1.35 V (%)
   * - 8 / 4
     - 0.55
     - -0.67
     - -0.99
   * - 4 / 8
     - 0.27
     - -1.80
     - -5.84
   * - 5 / 6
     - 0.37
     - -0.70
     - -1.73
   * - 6 / 5
     - 0.44
     - -0.76
     - -1.23
   * - 6 / 5.5
     - 0.40
     - -0.79
     - -1.34
   * - 6 / 6
     - 0.37
     - -0.83
     - -1.48
   * - 8 / 6
     - 0.37
     - -1.06
     - -1.59

In strong inversion the spread falls with L alone, as for the NMOS mirror. Narrow long fingers leave the output too little headroom at ss_hot, and fingers wider than about 6.5 um gain output conductance in the kit's model, so their error grows at every VCM. 6 um / 5.5 um keeps both the spread and the error at 1.35 V inside the bounds with some margin. The 6 um / 6 um finger would lower the spread to about 0.37 % but leave only 0.02 points at 1.35 V before extraction.

The PMOS size runs in the same bench as a command bench, ``python3 -m benches.current_mirror current_mirror_p8``. VDD is held at the corner's supply, an ideal sink draws the design current out of IN, OUT is held at the corner's VCM, and the bench prints ``error_p8_pct``. The figures below are from ``signoff run signoff/primitives.toml`` at commit e1ff172, with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - OUT, VCM (V)
     - IN (V)
     - current_mirror_p8 (%)
   * - tt
     - 1.111
     - 0.399
     - -0.630
   * - tt_cold
     - 1.091
     - 0.338
     - -0.693
   * - tt_hot
     - 1.150
     - 0.499
     - -0.599
   * - ss_cold
     - 1.132
     - 0.326
     - -0.737
   * - ss_hot
     - 1.212
     - 0.486
     - -0.717
   * - ff_cold
     - 1.051
     - 0.350
     - -0.652
   * - ff_hot
     - 1.093
     - 0.511
     - -0.517
   * - Bound
     -
     -
     - within 1.5

The same run gives a spread of 0.438 % over 40 fixed-seed mismatch samples at tt, against the bound of 0.5 %. At the first design point's VCM, ``signoff sim signoff/primitives.toml mirror_p8 --corner ff_cold -j 3`` gave 0.498 % at ff_cold (recorded at commit cda41ce), which is not a row. At that VCM (1.053 V at tt) the schematic read -0.532 % and the extracted cell -0.563 %, so extraction moves the error by 0.03 points.

VCM moves whenever the unit is sized again, so the error was also taken over the whole range that the bias cell must allow. With ``--at vcm=V``, the bench holds OUT at V instead of the corner's VCM. The run ``signoff sim signoff/primitives.toml mirror_p8 --at vcm=0.9,1.0,1.1,1.2,1.3,1.35 --samples 0 -j 3`` on the extracted cell, recorded at commit cda41ce, gave the following over all seven corners:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - VCM (V)
     - Error, least to most (%)
     - Worst corner
   * - 0.90
     - -0.32 to -0.50
     - ff_cold
   * - 1.00
     - -0.41 to -0.60
     - ff_cold
   * - 1.10
     - -0.53 to -0.71
     - ff_cold
   * - 1.20
     - -0.69 to -0.84
     - ff_cold
   * - 1.30
     - -0.98 to -1.03
     - ff_cold
   * - 1.35
     - -1.17 to -1.38
     - ss_hot

From 0.90 V to 1.35 V the error therefore moves by about 0.7 points at the cold corners and 1.05 points at the hot ones. It stays inside 1.5 % everywhere, and it grows fastest above 1.3 V, where the output nears the edge of saturation at the hot corners. The corners' VCM at commit e1ff172 (1.05 to 1.21 V) lies inside this range. A VCM above 1.35 V needs a new finger.

The PMOS form is held to the same bounds as the NMOS sizes, because the bias cell's budget limits the relative error of the current that it sets. At ff_cold its spread was 1.14 times that at tt (commit cda41ce), under the 1.24 that the bound derivation assumes. The spread binds (0.438 % against 0.5 %). In the run at commit e1ff172 the systematic error is largest at ss_cold (-0.737 %).

``tests/test_current_mirror.py`` compares the schematic's figure at tt with the output conductance times OUT less IN. Because the conductance at OUT is about 1.4 times its value midway between the two drain voltages, the test takes it midway. At the first design point's VCM (commit cda41ce) the bench read -0.532 % and the midway conductance gave -0.511 %, while the conductance at OUT would have given -0.711 %. The test allows 10 %.

Switch column
-------------

``comseg.primitives.switch_column`` draws one to three devices of one type (sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8) in series in one diffusion. Diffusion is shared only where one device's drain is the next device's source, so no two nets that the schematic keeps apart are joined. The column is one multi-finger device from Magic's generator with one finger for each device. Its diffusion strips alternate between the fingers, so the strips are the chain of nets from the first source to the last drain, and each finger keeps its own gate. The first source leaves the column on met1 to the left and the last drain on met1 to the right. Each gate leaves on met1 above or below the diffusion, wherever the generator put its poly contact (it alternates them when L is under 0.26 um). An intermediate node that you ask for is brought up on met2 and labelled. Any other intermediate node keeps its contacted strip but carries no label, so LVS treats it as an internal net. An NMOS column sits in a substrate ring and a PMOS column in a well ring, both drawn by ``guard_ring`` in the child cell ``CELL_ring``, and the ring is the body port.

You describe a column as a list of devices from its source end, each with its own source, gate and drain nets, its device type, W and L. For an NMOS column the source end is the bottom (VSS side), and for a PMOS column it is the supply side. The body net names the ring.

.. code-block:: python

   from comseg.primitives.switch_column import Column, Device, PFET, build

   pull_up = Column("nor_pull_up", (
       Device("S", "EN_B", "N1", 2.5, 0.15, PFET),
       Device("N1", "LO_B", "D", 2.5, 0.15, PFET)), body="VDD")
   build(pull_up, "build/gds")

Pass ``brought_out=("N1",)`` to label an intermediate node. The generator stops with a message and writes no GDS for any of the following:

- a device whose drain net differs from the next device's source net, because their shared strip would join the two nets (design review, R2: a switch and a cascode in one column shorted node X to the cascode source)
- no device, or more than three
- devices of different types, or an unknown device
- a device whose source and drain are one net
- a width or length under the kit's minimum, or off the 5 nm grid
- devices of different widths or lengths, because one multi-finger device draws the column
- a net used twice among the strips, the gates and the body, because the drawn pieces are not joined in the cell (join them in the cell above)
- a node to bring out that is not an intermediate node, or is named twice, and a net name that cannot be a label

``test_switch_and_cascode_in_one_column_name_both_nets`` in ``tests/test_switch_column.py`` describes the first case, a switch whose drain is X under a cascode whose source is AP, and checks that the generator refuses it and names both nets.

To draw the sizes, run ``python3 -m comseg.primitives.switch_column --out build/gds [CELL ...]``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Cell
     - Port
     - Layer
     - Description
   * - all
     - S
     - met1
     - source of the first device, left of the column
   * -
     - D
     - met1
     - drain of the last device, right of the column
   * - switch_column_n1
     - G
     - met1
     - gate, above the column
   * -
     - VSS
     - met1
     - substrate ring and body
   * - switch_column_p2
     - G1, G2
     - met1
     - G1 is the enable device at S (the supply side), below the column. G2 is the LO device at D, above it.
   * -
     - VDD
     - met1
     - well ring and body. S is a separate port, which the cell above ties to VDD.
   * - switch_column_n2
     - G1, G2
     - met1
     - G1 is the device at S, below the column. G2 is the device at D, above it.
   * -
     - N1
     - met2
     - node between the two devices, above the column
   * -
     - VSS
     - met1
     - substrate ring and body
   * - switch_column_nc, switch_column_nd
     - G
     - met1
     - gate, above the column
   * -
     - VSS
     - met1
     - substrate ring and body
   * - switch_column_pi
     - G
     - met1
     - gate, above the column
   * -
     - VDD
     - met1
     - well ring and body. S is a separate port, which the cell above ties to VDD.

The areas are from ``signoff run signoff/primitives.toml`` at commit e1ff172.

.. list-table::
   :header-rows: 1
   :widths: 20 30 14 36

   * - Cell
     - Devices
     - Area (um2)
     - Use
   * - switch_column_n1
     - one nfet_01v8, 2.1 um / 0.15 um
     - 14.42
     - the unit's LO switch
   * - switch_column_p2
     - two pfet_01v8 in series, 2.5 um / 0.15 um each
     - 22.04
     - the NOR pull-up, enable device at the supply
   * - switch_column_n2
     - two nfet_01v8 in series, 1 um / 0.15 um each
     - 15.24
     - a stacked pull-down into the same gate, with its inner node brought out
   * - switch_column_nc
     - one nfet_01v8, 8 um / 0.15 um
     - 32.71
     - the unit's cascode, gate at VDD
   * - switch_column_nd
     - one nfet_01v8, 0.6 um / 0.15 um
     - 9.77
     - the NOR pull-downs (gates LO_B and EN_B) and the enable inverter's pull-down
   * - switch_column_pi
     - one pfet_01v8, 0.42 um / 0.15 um
     - 10.61
     - the enable inverter's pull-up, from EN to EN_B

The LO switch is 2.1 um / 0.15 um. The common-mode study sized it at 1.5 um, but at that width the extracted switch misses the bound derived below (see Bounds), mostly through its contact resistance. 2.1 um is the least width whose fifth the kit can still draw, which the narrow-switch fault needs (U1 in the design review), and it meets the bound. Its length follows ``comseg.sizing.UNIT``. The unit's sizes were settled again with this switch at commit 54c7b9a.

The two-high columns drive the LO switch's gate, and their widths were chosen for edges well inside the 150 ps bound below. Into the load of the Bounds paragraph, the pull-up gives a 109 ps rise at ss_cold and the pull-down a 79 ps fall at ss_hot (``tests/test_switch_column.py``, which prints every edge). A run of all seven corners with the 1.5 um switch as load found these corners the slowest. A narrower pull-up would load the LO tree less, but at 1.75 um the rise already reaches 148 ps. Note that the unit's NOR uses one-high pull-downs, so the two-high NMOS size serves gates that need a series pull-down and shows an inner node brought out.

The cascode takes its size from ``comseg.sizing.UNIT`` (cascode_w and cascode_l), so it follows the unit's sizes.

The unit's NOR gate is NOR(LO_B, EN_B). switch_column_p2 pulls the output up from VDD with EN_B on G1, and two switch_column_nd in parallel pull it down to VSS, one with LO_B on its gate and one with EN_B. While the unit is enabled, the LO_B pull-down alone discharges the LO switch's gate, so its width sets the fall. At 0.6 um the fall is faster than the pull-up's rise at every corner, into the load of the Bounds paragraph (80 ps against 103 ps at ss_hot, its slowest corner). At 0.5 um the ss_hot fall (99 ps) only just beats the rise (102 ps), and the contacts of the extracted cell add more resistance in proportion to a narrow device, so 0.6 um was chosen. The two pull-downs put 1.2 um of NMOS drain on the output, close to the 1.25 um that the pull-up's bound assumes. A wider pull-down would load the LO tree more, although the pull-up's 2.5 um gate dominates that load. On a full step at tt, one NOR's LO_B input draws 3.74 fF of charge per volt with 0.6 um pull-downs, 3.59 fF with 0.5 um and 3.47 fF with 0.42 um.

The enable inverter turns the unit's EN input (active high) into EN_B, which drives G1 of both NOR pull-ups and the gates of both EN_B pull-downs. Its pull-up is switch_column_pi at the kit's least PMOS width, which loads EN least, and its pull-down is switch_column_nd. Into that load and 10 fF of wire, EN_B settles to within 10 % of its final level at most 699 ps after EN crosses half VDD, against the unit's 20 ns start-up budget, so a wider pull-up is not needed.

The edges of both gates are listed below for every corner. The kit-device figures are from ``test_nor_fall_is_no_slower_than_its_rise`` and ``test_enable_settles_well_within_start_up``, with the loads given under Bounds. The extracted figures are from ``test_extracted_nor_and_enable_edges``, which builds the same gates from the netlists that ``signoff extract`` writes for switch_column_n1, _p2, _nd and _pi. EN_B settling is timed from EN crossing half VDD until EN_B is within 10 % of its final level. All times are in ps, and each pair gives the kit devices first and the extracted cells second.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - NOR rise (p2)
     - NOR fall (nd)
     - EN_B settling, rise (pi)
     - EN_B settling, fall (nd)
   * - tt
     - 94, 127
     - 57, 86
     - 558, 656
     - 132, 152
   * - tt_cold
     - 96, 129
     - 50, 76
     - 577, 685
     - 114, 135
   * - tt_hot
     - 92, 124
     - 68, 101
     - 538, 624
     - 161, 178
   * - ss_cold
     - 109, 147
     - 59, 88
     - 699, 820
     - 132, 155
   * - ss_hot
     - 103, 139
     - 80, 119
     - 652, 750
     - 188, 207
   * - ff_cold
     - 86, 116
     - 43, 65
     - 474, 570
     - 98, 118
   * - ff_hot
     - 85, 113
     - 57, 85
     - 449, 527
     - 136, 153

The plan asks for edges of about 50 ps on the LO switch's gate. Only the fall at the cold corners comes near it, and the pull-up's rise takes about twice as long. The extracted cells are slower than the kit devices because they add their drain junctions and the resistance of their contacts, gates and wires, which the kit devices of the bound derivation leave out. Note that with the extracted cells the pull-up's rise reaches 147 ps at ss_cold, only 3 ps inside the 150 ps limit below.

The bench ``benches/switch_column.sp`` runs on the extracted cells with wire resistance (``parasitics = "rc"``). Each column is turned fully on (NMOS gates at VDD, PMOS gates at 0 V with S and the well at VDD) with 50 mV across it, and the bench prints the on-resistance of each size as ``ron_n1_ohm``, ``ron_p2_ohm``, ``ron_n2_ohm``, ``ron_nc_ohm``, ``ron_nd_ohm`` and ``ron_pi_ohm``. The figures below are from ``signoff run signoff/primitives.toml`` at commit e1ff172, in ohms.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Cell
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - switch_column_n1
     - 565
     - 488
     - 682
     - 522
     - 742
     - 458
     - 626
   * - switch_column_p2
     - 3029
     - 2977
     - 3062
     - 3276
     - 3365
     - 2700
     - 2790
   * - switch_column_n2
     - 1891
     - 1552
     - 2417
     - 1730
     - 2753
     - 1398
     - 2127
   * - switch_column_nc
     - 120
     - 98
     - 146
     - 109
     - 159
     - 78
     - 146
   * - switch_column_nd
     - 2069
     - 1755
     - 2537
     - 1982
     - 2937
     - 1573
     - 2213
   * - switch_column_pi
     - 10608
     - 10599
     - 10521
     - 12083
     - 12238
     - 9259
     - 9153

The test suite runs the bench at ss_hot on the extracted cells and compares each figure with a deck of bare kit devices of the same sizes at 50 mV. The extracted cells read 1.32 (n1), 1.07 (p2), 1.08 (n2), 1.16 (nc), 1.18 (nd) and 1.12 (pi) times the bare devices. Two bare 1 um devices in series read 1.98 times one of them, and the extracted n2 2.15 times.

Most of the difference is the diffusion contacts and the local interconnect above them. Magic's extraction puts 91 ohm between each end strip of the 2.1 um LO switch and its port, 183 ohm in all, at every corner, and 97 ohm (194 ohm in all) at 1.5 um. The technology file rates each diffusion contact at 185 ohm (585 ohm on p+ diffusion). The kit's device model and the common-mode study, which simulates the schematic, leave this resistance out.

Bounds
~~~~~~

The LO switch's resistance degenerates the unit's stack, so it lowers the fundamental. This bound was derived at commit d4cc775, where the design-point table of the common-mode study left the least margin at tt_hot and ff_hot (0.420 mA against the 0.39 mA budget, 7.7 %) and 0.433 mA at ss_hot. The sensitivity comes from the study run with the switch 10 % narrower, which raises its resistance by 11 %. The command below was run at that commit, whose ``--set`` option accepted any field of the unit's sizing. The study's ``--set`` now accepts only the trial fields vbb_fs, iref_ua, replica_copies and replica_finger_w, so the command no longer runs as written.

.. code-block:: sh

   python3 -m comseg.studies.common_mode --csv build/work/sw_1.35.csv --runs build/work/sw_1.35_runs \
       --corners tt_hot ff_hot ss_hot tt --set switch_w=1.35 replica_ratio=3.2143

``replica_ratio`` only set the other replica form of that study, whose switch would otherwise have fallen under the kit's minimum width. The resistances are those of the bare kit device at 50 mV, from ``signoff sim signoff/primitives.toml column --corner CORNER --schematic`` at 1.5 um and a deck of the bare device at 1.35 um. The layout's wiring is given a quarter of the margin.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Fundamental at 1.5 um, 1.35 um (mA)
     - Switch at 1.5 um, 1.35 um (ohm)
     - Sensitivity (uA/ohm)
     - Margin (mA)
     - A quarter (uA)
     - Wiring allowed (ohm)
   * - tt_hot
     - 0.4203, 0.3887
     - 715.0, 800.2
     - 0.371
     - 0.0303
     - 7.6
     - 20.4
   * - ff_hot
     - 0.4197, 0.3905
     - 630.4, 703.1
     - 0.401
     - 0.0297
     - 7.4
     - 18.5
   * - ss_hot
     - 0.4328, 0.3983
     - 809.6, 909.5
     - 0.345
     - 0.0428
     - 10.7
     - 31.0

ff_hot binds the wiring at 18.5 ohm. The extracted resistances do not change with the corner, so the same 18.5 ohm holds at every corner. The row is one bound at every corner, and the switch's own resistance is largest at ss_hot (809.6 ohm), so the bound is 809.6 + 18.5 = 828 ohm and ss_hot is the corner at which it binds. A narrower switch changes its whole characteristic, not only its resistance at 50 mV, so this sensitivity is on the high side and the bound errs on the tight side.

The study's 1.5 um switch misses this bound. Extracted, it reads 1001 ohm at ss_hot (``signoff run signoff/primitives.toml`` with the 1.5 um switch, before it was widened), because its 194 ohm of contact and metal resistance alone is ten times the allowance. At the sensitivity above it would cost the unit about 0.08 mA of fundamental at ff_hot, more than twice the whole margin. The wiring allowance is not widened to hide it. The test ``test_first_study_switch_meets_the_bound_at_ss_hot`` redraws the 1.5 um switch in a scratch copy, runs the bench on it at ss_hot and is listed as an expected failure. The drawn 2.1 um switch reads 742 ohm at ss_hot, 86 ohm under the bound. A wider switch also draws more current and loads the NOR more, so the common-mode study was run again with this switch when the unit was settled at commit 54c7b9a (U1, U2). The limit in ``signoff/primitives.toml`` is still the bound derived here.

The cascode's resistance also costs fundamental, and it was bounded in the same way at commit 143d5b2, from the same design point. The study was run with the cascode alone made 10 % narrower. The ``--set`` option of that commit accepted ``cascode_w``, which the study no longer accepts, so the command below no longer runs as written.

.. code-block:: sh

   python3 -m comseg.studies.common_mode --csv build/work/cascode_7.2.csv --runs build/work/cascode_7.2_runs \
       --corners tt_hot ff_hot ss_hot --jobs 3 --set cascode_w=7.2

The run without ``--set`` gave the fundamentals at 8 um. The study prints four digits, which is too coarse for these differences, so the fundamentals below were read again from the run folders with ``comseg.studies.common_mode.runs.collect``. The resistances are those of the bare kit device at 50 mV, from a deck of the bare device at both widths. The cascode's wiring is given a further quarter of the margin, so together with the switch's quarter, half of the margin is left for the rest of the unit's layout.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Fundamental at 8 um, 7.2 um (mA)
     - Cascode at 8 um, 7.2 um (ohm)
     - Sensitivity (uA/ohm)
     - Margin (mA)
     - A quarter (uA)
     - Wiring allowed (ohm)
   * - tt_hot
     - 0.42027, 0.41975
     - 124.9, 138.9
     - 0.037
     - 0.0303
     - 7.6
     - 205
   * - ff_hot
     - 0.41971, 0.41936
     - 124.8, 138.7
     - 0.026
     - 0.0297
     - 7.4
     - 289
   * - ss_hot
     - 0.43275, 0.43092
     - 137.0, 152.4
     - 0.118
     - 0.0428
     - 10.7
     - 90.2

Unlike the switch, the cascode weighs most at ss_hot, so ss_hot binds the wiring at 90.2 ohm. The cascode's own resistance is also largest at ss_hot (137.0 ohm), so the bound is 137.0 + 90.2 = 227 ohm at every corner. A narrower cascode also needs more gate-source voltage, which lowers the pair's drain voltage (by 15 mV at ss_hot), so this sensitivity is on the high side and the bound errs on the tight side. A copy of the stack netlist with 25 ohm in series with each end of both cascodes, run through the study's functions at the same corners, lost only 1.18 uA of fundamental at ss_hot, or 0.024 uA/ohm, which is a fifth of the sensitivity above. The cascode made 10 % wider (``--set cascode_w=8.8`` at commit 143d5b2) gave 0.107 uA/ohm at ss_hot. The extracted cascode reads 159 ohm at ss_hot, 68 ohm under the bound. At the sensitivity above, its 21.5 ohm of contact and metal resistance costs about 2.5 uA of the 42.8 uA margin at ss_hot. The unit was settled again at commit 54c7b9a (U1, U2), and the limit in ``signoff/primitives.toml`` is still the bound derived here.

The two-high columns drive the LO switch's gate. The design review found that LO edges slowed to 150 ps cost only 0.06 dB at ss_hot, so each column must give a 10-90 % edge of at most 150 ps at its slowest corner. The load is the gate of the drawn LO switch (2.64 fF, its gate charge per 1.8 V at ss_hot with drain and source at 0 V, from the transient of the bare kit device in ``test_switch_gate_charge_per_volt``, against 1.88 fF from the same deck run at 1.5 um) and 5 fF allowed for the wire to it. The drain of an off device of the other type also sits on the node, half the pull-up's width for the rise and twice the pull-down's width for the fall. The rule 2.2 R C <= 150 ps then gives R <= 8.9 kohm, but the bench's resistance is taken at 50 mV, where the devices conduct best. During an edge they start in saturation and also charge their own drain junctions, and the transient below gave edges 1.7 to 2.2 times 2.2 R C. The bounds therefore come from that transient. The test deck draws each column at five widths, reads its resistance at 50 mV and its edge into the load, and finds where the edge reaches 150 ps. The resistances in the table below are those that ``test_edge_meets_its_limit_at_the_bound`` in ``tests/test_switch_column.py`` prints, and for the one-high NOR and enable columns those of the tests named below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Slowest edge
     - Resistance at the limit
     - Bound
     - Extracted, worst corner
   * - switch_column_p2
     - rise, ss_cold
     - 4544 ohm
     - 4500 ohm
     - 3365 ohm (ss_hot)
   * - switch_column_n2
     - fall, ss_hot
     - 5303 ohm
     - 5300 ohm
     - 2753 ohm (ss_hot)
   * - switch_column_nd
     - fall, ss_hot
     - 5369 ohm
     - 5300 ohm
     - 2937 ohm (ss_hot)
   * - switch_column_pi
     - EN_B settling, ss_cold
     - 41542 ohm (at 2 ns)
     - 41000 ohm
     - 12238 ohm (ss_hot)

The pull-up's rise is slowest at ss_cold even though its resistance is highest at ss_hot, because at the cold corner the device carries less current in saturation for the same resistance at 50 mV. The row holds at every corner, so it keeps the ss_cold resistance under 4500 ohm, and the larger ss_hot resistance is held to the same number, which is tighter than ss_hot alone needs. The test suite checks that the edge at the bound is between 140 ps and 150 ps and that the chosen sizes stay under 0.8 of both the bound and the 150 ps limit. The load follows the drawn LO switch, so that test fails if the switch is sized again and the bound no longer gives 150 ps.

The NOR pull-down is held to the same 150 ps limit on its fall, in the NOR as the unit builds it: the drawn pull-up with its LO device turning off, the EN_B pull-down off, and the load above. A narrower device cannot reach the limit, because even at the kit's least width (0.42 um) the fall takes only 123 ps at ss_hot. The test deck therefore adds resistance in series with the least-width device, split between its two ends, and finds where the fall reaches 150 ps. At equal resistance the least-width device is the slower one (about 3770 ohm gives 123 ps at 0.42 um, and 102 ps at 0.6 um with resistance added), so the bound errs on the tight side. The fall is slowest at ss_hot. ``test_nor_pull_down_edge_meets_its_limit_at_the_bound`` checks the bound as the two-high test does.

The enable pull-up is bounded by the unit's 20 ns start-up budget, of which EN_B is given a tenth. After EN crosses half VDD, EN_B must be within 10 % of its final level within 2 ns. The load is what the enable inverter drives in the unit: the G1 gates of both NOR pull-ups and the gates of both EN_B pull-downs, with each NOR's output on an LO switch gate and 5 fF, the inverter's own pull-down, and 10 fF of wire on EN_B, twice the LO gate's allowance because EN_B reaches both NORs. The two NORs are held in opposite LO phases. The pull-up is drawn at the kit's least width, so resistance is added in series as for the NOR pull-down. Settling is slowest at ss_cold, where it reaches 2 ns at 41542 ohm. ``test_enable_pull_up_settles_within_its_limit_at_the_bound`` checks that EN_B settles in 1860 ps to 2000 ps at the bound and that the drawn size stays under 0.8 of the bound and of 2 ns. EN_B falls through switch_column_nd. With that column at its bound (the least width with 1700 ohm in series), EN_B still settles in 361 ps at ss_hot, so the NOR's fall sets the tighter bound.

Guard rings
-----------

``comseg.primitives.guard_ring`` draws a contacted tap ring around a box that you give. The band is one contact wide with its enclosure on both sides (0.29 um), and it carries local interconnect and a closed met1 band over contacts on all four sides. The box is the band's inner edge, so devices and their implants must keep their own spacing to it.

.. list-table::
   :header-rows: 1
   :widths: 15 55 15 15

   * - Type
     - Layers
     - Port
     - Use
   * - substrate
     - p+ tap (psdm), not in n-well
     - VSS
     - around NMOS devices
   * - well
     - n+ tap (nsdm), with n-well over the band and the whole box (0.18 um past the band)
     - VDD
     - around PMOS devices

The cuts of each horizontal side stop short of the corner squares, so two rings can overlap by one band, as the tiled units of an array do, without the cuts of one landing beside the cuts of the other.

A generator that needs a ring calls ``guard_ring.make(kind, x1, y1, x2, y2)``, draws it with ``guard_ring.place`` into a child cell and lists it in its declaration. ``make`` refuses an unknown type, a box off the 5 nm grid and a box under 0.91 um on a side, the least box that holds one mcon on every side and an implant hole that the kit allows.

The six ring cells are centred on the origin. The large size puts the tap's outer edge at 18 um x 32 um, the outline of one power-mixer unit. Areas are from ``signoff run signoff/primitives.toml`` at commit e1ff172 (the cell's bounding box, implant and n-well included).

.. list-table::
   :header-rows: 1
   :widths: 25 30 20

   * - Cell
     - Enclosed box
     - Area (um2)
   * - guard_ring_sub_s, guard_ring_well_s
     - 2 um x 2 um
     - 8.01, 8.64
   * - guard_ring_sub_m, guard_ring_well_m
     - 6 um x 10 um
     - 73.97, 75.92
   * - guard_ring_sub_l, guard_ring_well_l
     - 17.42 um x 31.42 um
     - 588.56, 594.13

To draw them, run ``python3 -m comseg.primitives.guard_ring --out build/gds [CELL ...]``.

Tap strips
----------

``comseg.primitives.tap_strip`` draws a straight contacted tap, 0.29 um wide, from x = 0 to its length along y = 0. A p+ strip ties the substrate and is the VSS port. An n+ strip sits in its own n-well, widened to the kit's least n-well width of 0.84 um, and is the VDD port. The least length is 0.53 um, which holds one mcon with its enclosures. A length that is not positive, is off the grid or is under the least, and an unknown type, are refused.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Cells
     - Length
     - Area, p and n (um2)
   * - tap_strip_p_s, tap_strip_n_s
     - 2 um
     - 1.22, 1.98
   * - tap_strip_p_m, tap_strip_n_m
     - 5 um
     - 2.84, 4.50
   * - tap_strip_p_l, tap_strip_n_l
     - 10 um
     - 5.54, 8.70

Rings and strips hold no transistor, and signoff's lvs refuses a schematic that holds no device. ``make tap-lvs`` (``comseg.checks.tap_lvs``) matches these twelve cells instead. It extracts the flattened layout with Magic and fails unless the extraction holds no device, every net carries a port label, no two labels are one net, and the nets are exactly the schematic's ports. The items stay open in ``signoff/pending`` with a reason that starts with ``tool:``. Their DRC and extraction pass in ``signoff run signoff/primitives.toml`` at commit e1ff172, with capacitance only, as signoff's guide advises for cells without a transistor (resistance extraction was not tried on them).

Unit array
----------

``comseg.primitives.unit_array`` tiles a unit cell on a grid of columns and rows in a common-centroid order, and can surround the grid with a ring of dummy sites. The pitch is the unit's outline, which is its boundary shape (prBoundary, GDS 235/4) or its bounding box when it has none. Call ``unit_array.tile(parent, unit, columns, rows)`` to place the units in ``parent``. It returns one ``Placement`` for each unit in code order, with the code, the site (column and row from the lower left) and the offset of the unit, so that you can assign codes to positions. With ``ring=True`` every site of the surrounding ring gets the dummy cell that you pass, or the unit itself. Pass the unit's declared rings as ``rings`` to get back the moved copy of every placed ring, for the array's own declaration.

The order takes the sites nearest the centre first, and each site is followed by its mirror image through the centre. Every even prefix of codes therefore has its centroid exactly on the array centre, and an odd prefix is off by at most half a pitch on each axis. A linear gradient across the array then cancels in every code. You can pass your own order instead. An order that misses a site, names one twice or names one outside the grid is refused before anything is placed.

A blank unit with an 18 um x 32 um outline tiled 4 x 4 occupies exactly 72 um x 128 um, and 108 um x 192 um with the dummy ring (R7 in the design review). The power-mixer array is therefore tiled with the ring off.

The three sizes tile one small matched NMOS unit, two fingers of 1 um / 0.5 um (sky130_fd_pr__nfet_01v8) sharing one drain, in its own substrate ring. The unit's outline lies on the centre line of its tap band, so neighbouring units share one band. The drain and the gates reach met2 rails that run across the unit from edge to edge, with met3 rails from top to bottom, so the rails of abutting units join and every unit of the array is in parallel. A dummy unit ties its gates, drain and sources to its ring and only carries the rails through. The ports are labelled on the unit with code 0.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - D
     - met2
     - every unit's drain
   * - G
     - met2
     - every unit's gates
   * - VSS
     - met1
     - sources, the rings and every dummy

The unit's pitch is 3.21 um x 3.01 um, read from the outline of the unit cell in ``build/gds/unit_array_4x4.gds``. Areas are from ``signoff run signoff/primitives.toml`` at commit e1ff172 (bounding box, implant included).

.. list-table::
   :header-rows: 1
   :widths: 22 40 18

   * - Cell
     - Grid
     - Area (um2)
   * - unit_array_2x2
     - 2 x 2 units, no dummy ring
     - 45.66
   * - unit_array_4x4
     - 4 x 4 units, no dummy ring
     - 168.32
   * - unit_array_2x8
     - 2 rows of 8 units inside a ring of 24 dummy units
     - 410.61

To draw them, run ``python3 -m comseg.primitives.unit_array --out build/gds [CELL ...]``. The command prints each size's code order as column,row pairs. A grid that is not a whole number of columns and rows, a dummy cell whose outline differs from the unit's, a dummy cell without the ring, an empty unit and a unit under the kit's minimum or off the grid are refused, and no GDS is written.

Guard-ring check
----------------

``python3 -m comseg.checks.guard_ring FILE.gds ...`` reads each layout and its ``CELL.rings.json`` and prints what it checked. ``make rings`` runs it on every built cell, and ``make test`` runs ``make rings``. A layout fails when any of these holds:

- a declared ring has no tap in its band (missing), or its tap band has a gap, one grid step (5 nm) included (open)
- a declared ring is of the wrong type: a substrate ring that is not p+ all round or lies in n-well, or a well ring that is not n+ all round or whose n-well does not cover the band and its box
- a side of a declared ring has no contact, or its met1 band does not close
- a gate (poly over diffusion) lies outside every good ring, or in no ring of its own type (an NMOS gate needs a substrate ring, and a gate in n-well needs a well ring)
- the GDS or the declaration is missing or cannot be read, or the declaration names another cell

Every ring that a cell declares is checked, so a primitive that loses its own ring fails even where an outer ring still encloses its devices. The missing_guard_ring fault in ``signoff/primitives.toml`` patches the pair generator so that it declares its ring but does not draw it, and signoff requires ``make rings`` to fail with ``is missing: no tap lies in its band`` on the patched copy. The tests in ``tests/test_guard_ring_check.py`` draw the nested case, a pair's ring removed inside an outer ring.
