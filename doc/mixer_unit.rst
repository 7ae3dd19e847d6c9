Power-mixer unit
================

The power-mixer unit is one segment of the array. It follows Fig. 12 of the power-mixer-array paper with 1.8 V devices: two LO switches, two cross-coupled baseband pairs on the switch drains, two cascodes with their gates at VDD, and a gated NOR driver for each switch. The unit has no tail current source. Its current is set by the baseband common mode, which the bias cell mixer_bias derives from a replica of the unit (common-mode study).

The schematic ``xschem/mixer_unit.sch`` instantiates primitive cells only, so every device of the unit is drawn by a primitive generator and signed off on its own in ``signoff/primitives.toml``. The layout places those primitive cells inside the large substrate guard ring (Layout).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - LOP_B, LON_B
     - input
     - inverted LO phases from the LO tree
   * - EN
     - input
     - unit enable, active high
   * - BBP, BBN
     - input
     - baseband, common mode from mixer_bias
   * - OUTP, OUTN
     - output
     - output currents, loaded outside the unit

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - Instances
     - Cell
     - Connection
   * - XS1, XS2
     - switch_column_n1
     - LO switches, 2.1 um / 0.15 um, gates GP and GN, drains x1 and x2
   * - XP1
     - diff_pair_u
     - pair on x1: GA on BBP, GB on BBN, DA on AP, DB on AN
   * - XP2
     - diff_pair_u
     - pair on x2: GA on BBN, GB on BBP, DA on AP, DB on AN
   * - XC1, XC2
     - switch_column_nc
     - cascodes, 8 um / 0.15 um, gates at VDD, from AP and AN to OUTP and OUTN
   * - XNPU, XNNU
     - switch_column_p2
     - NOR pull-ups, G1 on ENB at the supply end and G2 on LOP_B or LON_B
   * - XNPL, XNNL
     - switch_column_nd
     - NOR pull-downs on LOP_B and LON_B
   * - XNPE, XNNE
     - switch_column_nd
     - NOR pull-downs on ENB, which hold both switches off in a disabled unit
   * - XEP, XEN
     - switch_column_pi, switch_column_nd
     - enable inverter, EN to ENB

Gate A of the pair on x1 goes to BBP and gate A of the pair on x2 to BBN, so both drain A strips of the pairs land on AP. The pair's drain A carries two strips and both dummies, and with this wiring the charge that x1 and x2 inject through them cancels at zero baseband (common-mode study, Pair wiring).

Each NOR gate gives NOR(LO_b, EN_b). With EN high, GP follows LOP and GN follows LON. With EN low, both outputs are held low, so both switches are off and the unit draws no current. The enable device sits at the supply end of each NOR's PMOS stack, so the inner node of the stack does not follow the LO in a disabled unit.

The check ``python3 -m comseg.checks.hierarchy build/netlist/mixer_unit.spice mixer_unit --layout build/gds/mixer_unit.gds`` (``make hierarchy``) fails if anything but a primitive cell of ``signoff/primitives.toml`` sits at the unit's own level, in the netlist or in the layout. In the layout it also fails when a placed primitive differs from its own signed-off GDS, or when a device layer (diffusion, tap, poly, wells, implants, contacts and the kit's other device markers) is drawn at the unit's own level. ``tests/faults/unit_bare_diffusion.patch`` adds one bare rectangle of diffusion to the unit in a copy of the generator, and ``tests/test_mixer_unit_layout.py`` checks that the check then fails.

Layout
------

``comseg/blocks/mixer_unit.py`` draws the unit with klayout.db. It copies the built GDS of each primitive into the unit, places them as instances inside guard_ring_sub_l and wires them on metal 1 to metal 4 at the unit's own level. ``make`` builds ``build/gds/mixer_unit.gds`` and the 2 x 2 tile ``build/gds/mixer_unit_2x2.gds``, each with its ring declaration.

.. figure:: mixer_unit_layout.png
   :width: 60 %

   The unit as drawn, made with ``python3 -m comseg.plot_layout build/gds/mixer_unit.gds doc/mixer_unit_layout.png`` (``make plots``). Implants and the outline are hidden.

The two pairs sit at the top and share one tap band. Below each pair is its LO switch, and below the switches the two cascodes share a band of their own. A NOR lane stands on each side below the pairs: the stacked pull-up over its two pull-downs. The lower half is mirrored about the pairs' shared band (x = 1.275 um), so the P and N halves of the LO path are mirror images. Only the enable inverter breaks the symmetry, with its pull-up (XEP) beside the left pair and its pull-down (XEN) at the top of the left lane. The pairs' sources and drains leave at their bottom edge and their gates at their top, so no net crosses a pair.

The plan put all the NOR drivers and the enable inverter in one column beside the pairs. That column does not fit. Two separate substrate rings must keep their p+ implants 0.38 um apart (psdm.1), so their tap bands either coincide or stand 0.63 um apart, not the 0.27 um of the tap spacing that the plan's 17.29 um assumed. With 0.63 um, the pull-up's n-well (3.73 um and 0.13 um on each side), the pairs (13.03 um) and the gap to the unit's ring need 17.65 um of the ring's 17.42 um opening. The right pair cannot share the unit's ring band either, because the contacts of the two bands never coincide: a search over the pair's offset from -4 to 5 um in 5 nm steps, placing both rings' cuts with ``comseg.draw.cut_row`` in a script that was not committed, found none that lines up both its licon and its mcon rows with the ring's. Beside the pairs there is room only for an n-well cell of at most 3.50 um, which the enable pull-up (3.21 um) is. The drawn lanes keep every separate ring 0.63 um from its neighbours, and the design review records this as L6.

.. list-table:: Tracks as drawn
   :header-rows: 1
   :widths: 16 44 40

   * - Net
     - Track
     - Joins the neighbours by abutment
   * - VSS
     - the unit's ring band on met1; each LO switch's source reaches it on a 0.6 um met2 strap with three cuts at each end, and every other primitive's ring is tied to it on met2, because a source fed only through the substrate counts as open
     - yes, the ring bands coincide
   * - VSS shields
     - a 0.3 um met4 line from edge to edge at x = -0.75 and 3.30 um, between each output strap and the X wire inside it, tied to the LO switch's ring by a via stack; on each, a met3 plate under the output strap where the gate line passes (y = -4.35 to -2.89 um) and one over the pair's fingers (y = 4.85 to 13.0 um); and a met2 fence over each cascode's outer ring band (x = -1.285 and 3.835 um, y = -12.99 to -4.5 um) between the gate line and the cascode. They keep each antiphase net from coupling into one output or one pair drain more than into the other (design review, L7)
     - yes, the met4 lines
   * - VDD
     - one met3 strap at x = -8.2 um from edge to edge, over the enable pull-up; a met4 jog to the left pull-up's well ring, a met2 line along the bottom to the cascode gates and a met3 riser up the right lane
     - yes, the strap
   * - OUTP, OUTN
     - met4 straps at x = -1.45 and 4.00 um, 0.4 um wide, from edge to edge, each joined to its cascode's drain by a met3 jog
     - yes, the straps
   * - BBP, BBN
     - met4 straps at x = -2.5 and 5.05 um from edge to edge, each between its output strap and the LO line of its lane, and two met3 tracks above the pairs (y = 15.51 and 14.83 um) to the four gates
     - yes, the straps
   * - LOP_B, LON_B
     - met4 inside each lane, joining the NOR's LO pull-down gate and its stacked pull-up's LO pad, which a met1 extension brings clear of the drain
     - no, a pin of the unit
   * - EN
     - met4 from the enable pull-up's gate to the pull-down's gate, at the left
     - no, a pin of the unit
   * - GP, GN
     - the lane's drain track on met2, then a met2 line at y = -4.0 um to the switch gate; mirror images
     - inner
   * - ENB
     - a met3 line across at y = -2.40 um and a met3 track down each lane at x = -2.8 and 5.35 um to the NOR enable gates
     - inner
   * - X1, X2
     - two cuts on each pair's source bar beside its drain-A strip, a via column above the bar, then met4 over the drain bars to a column of three cuts on the switch drain
     - inner
   * - AP, AN
     - the pairs' drain bars joined on met2 (AP) and met3 (AN), then stacked down the mirror axis to y = -5.5 um, just above the cascodes, AP on met2 under AN on met3, with AN lifted to met4 from y = -1.5 to -3.3 um over the ENB line; there AP turns left on met2 and AN right on met3 to the cascode sources. On the axis each wire stands alike to X1 and X2 and alike to GP and GN
     - inner

The tracks avoid the shorts that the design review found in the plan (L1). The ring's met1 band is VSS, so a VDD rail on met1 at the unit's edge would short to it, and at the tiling pitch of 31.71 um one unit's top rail would land on the next unit's bottom rail. diff_pair_u draws DA on met2 and DB on met3 across most of its width, so a met2 or met3 strap over a pair would short to AP, AN or the baseband, and a met2 LO line entering from the side would cross the neighbours' baseband straps.

Every port is labelled in the unit's top cell on the metal of its track. The boundary layer (235/4) marks the outline on the centre line of the ring's tap band, 17.71 x 31.71 um, so that the tiler shares one band between neighbours. The cell, implants included, is 18.25 x 32.25 um, 588.56 um2 against the row area of at most 589 um2.

The tile ``mixer_unit_2x2`` places the unit 2 x 2 with the unit array tiler at that pitch, so that the rings, the VDD strap, the OUTP, OUTN, BBP and BBN straps and the VSS shield lines of the two units in a column join by abutment. Its schematic ``xschem/mixer_unit_2x2.sch`` names each strap net by its column (VDD_0, OUTP_1) and each pin by its unit (EN_01). The unit is placed without its labels, and the tile labels its own 23 ports once each. Magic's netlist writer joins two unconnected nets that carry the same label, so the units' own labels would hide a strap that abutment fails to join.

The sign-off checks on both cells, from ``signoff run signoff/mixer_unit.toml`` at commit 037f873, and ``make rings`` and ``make hierarchy`` on the same tree:

- DRC passes in KLayout's deck and Magic's full rules, for the unit and the tile.
- LVS with pins and sizes passes for the unit and the tile, and extraction with wire resistance (``parasitics = "rc"``) passes for both.
- ``make rings`` passes on both, with the unit's 15 declared rings (its own and one for each primitive) and the tile's 60.
- ``make hierarchy`` finds 14 instances in the netlist and 15 in the layout (the 14 primitives and the ring), each equal to its own layout.

Balance
~~~~~~~

The halves cannot be exact mirror images, so the unit is held to the balance rules of the architecture with figures read from its extracted netlist. ``python3 -m comseg.checks.balance`` reads the netlist that signoff extracts (``$SIGNOFF_NETLIST``), joins Magic's pieces of each net (``gp__a_n946_n1547t1`` is a piece of GP) and sums the capacitors between each pair of nets. It prints three figures:

- ``coupling_ff``, the worst difference of the seven coupling pairs, for the row balance (at most 0.1 fF);
- ``wiring_pct``, the worst difference of the two wiring pairs over the smaller, for the row balance_wiring (at most 5 %);
- ``injection_ff``, for the row injection (at most 0.05 fF). LOP_B and LON_B, GP and GN, and X1 and X2 each swing in antiphase. For each of these pairs (a, b), and for each side pair (P, N) of OUTP and OUTN and of AP and AN, the check takes what each net puts into P more than into N and prints the worst difference [C(a, P) - C(a, N)] - [C(b, P) - C(b, N)]. That is the charge the pair injects differentially, which the first two rules do not see (design review, L7).

Small couplings matter here. On the schematic, 0.2 fF from LOP_B to OUTP alone took the disabled unit from -155 to -50.8 dBc at ff_hot (design review, L2).

The run at commit 037f873 (``signoff run signoff/mixer_unit.toml``) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pair
     - First (fF)
     - Second (fF)
     - Difference
   * - LOP_B to OUTP, to OUTN
     - 0.0020
     - 0.0000
     - 0.0020 fF
   * - LON_B to OUTP, to OUTN
     - 0.0000
     - 0.0021
     - 0.0021 fF
   * - EN to OUTP, to OUTN
     - 0.0012
     - 0.0000
     - 0.0012 fF
   * - GP to OUTP, to OUTN
     - 0.0133
     - 0.0000
     - 0.0133 fF
   * - GN to OUTP, to OUTN
     - 0.0000
     - 0.0133
     - 0.0133 fF
   * - X1 to AP, X2 to AP
     - 3.6503
     - 3.6446
     - 0.0057 fF
   * - X1 to AN, X2 to AN
     - 1.9318
     - 1.9333
     - 0.0015 fF
   * - wiring of GP, GN
     - 4.5104
     - 4.5704
     - 1.33 %
   * - wiring of X1, X2
     - 12.3969
     - 12.3863
     - 0.09 %
   * - injection of LOP_B, LON_B into OUTP less OUTN
     - +0.0020
     - -0.0021
     - 0.0041 fF
   * - injection of LOP_B, LON_B into AP less AN
     - +0.0015
     - -0.0055
     - 0.0069 fF
   * - injection of GP, GN into OUTP less OUTN
     - +0.0133
     - -0.0133
     - 0.0266 fF
   * - injection of GP, GN into AP less AN
     - +0.0825
     - +0.0593
     - 0.0232 fF
   * - injection of X1, X2 into OUTP less OUTN
     - +0.0167
     - -0.0169
     - 0.0336 fF
   * - injection of X1, X2 into AP less AN
     - +1.7185
     - +1.7113
     - 0.0073 fF

The worst injection is X1 and X2 into the outputs, 0.0336 fF, 33 % inside its bound. The worst coupling is GN to OUTN against OUTP, 0.0133 fF, and the worst wiring GP against GN, 1.33 %. A mirror image cannot meet the injection rule by itself. If a and b are mirror images and so are P and N, the injection is twice C(a, P) - C(a, N), so each antiphase net must couple equally to both sides or not at all. The drawing therefore keeps the antiphase nets away from one side's wiring, in three ways:

- AP and AN run stacked down the mirror axis to just above the cascodes, where each stands alike to both gate lines and both X wires.
- A VSS met4 line runs between each output strap and the X wire and gate line inside it. In Magic's extraction a met4 line between two met4 wires takes their side-wall coupling.
- VSS met3 plates on that line cover the gate line where it passes under the strap and the pair's source fingers under the strap. A met2 fence over each cascode's outer ring band stands between the gate line and the cascode's source and drain taps.

The layout at commit db0ffbd, before these changes, is the one drawn at 1133d4d, whose sign-off run gave 0.0491 fF of coupling, 1.49 % of wiring and an LO feedthrough of -78.2 dBc at ff_hot, 28 dB inside its row. The same check, run on the db0ffbd unit as ``signoff extract`` extracts it, read its injection at 1.0131 fF (X1 and X2 into the outputs), 0.3567 fF (GP and GN into the drains) and 0.0963 fF (GP and GN into the outputs). There, X1 coupled 0.5163 fF to OUTP, where its met4 wire ran 0.7 to 1.0 um beside the strap, and GP coupled 0.1871 fF to AP, where AP's met3 jog lay on GP's met2 line. Each change was placed by extracting a trial drawing with ``signoff extract`` and reading the couplings. Where a coupling could not be told apart by net, a Magic extraction of the flat unit with its pieces cut apart and labelled was used. Both were scripts in a scratch folder that were not committed. A trial with the output straps moved outside the baseband straps took X1 to OUTP to 0.055 fF but raised LOP_B to OUTP to 0.533 fF, because the baseband strap had stood between the LO line and the output. That trial was not kept.

Magic lumps X1 to AP into four equal capacitors in the rc netlist, whose sum is the check's X1 to AP. ``test_extracted_unit_gives_an_independent_sum_of_x1_to_ap`` in ``tests/test_balance.py`` extracts the unit, sums those capacitors from the netlist's lines with a regular expression of its own and compares the sum with the check's figure. The test does the same for the four sums behind GP and GN into AP and AN, and compares their injection with the check's.

Bias cell
---------

``xschem/mixer_bias.sch`` holds the replica bias. The 1:8 PMOS mirror current_mirror_p8 takes the reference current out of IREF and pushes eight times that from VDD into a diode-connected copy of one unit at zero baseband, whose gate is VCM. The copy's switch is five switch_column_n1 cells in series with their gates at VDD, so it is the LO switch cell itself, with the same contacts and straps, and in deep triode it conducts like one switch five times longer. The copy's pair is diff_pair_r, a drawn pair of 2 fingers of 2 um / 0.5 um a side with both gates and both drains at VCM and its source on the switch chain. The switch count and the pair's finger width were settled in the common-mode study with the extracted unit, in Magic's view of the switch terminals and with the contact estimate (common-mode study, Series replica).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - IREF
     - input
     - 10 uA reference current, drawn out of the port by the reference
   * - VCM
     - output
     - baseband common mode for the baseband driver

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Instance
     - Cell
     - Against the unit
   * - XRS1 to XRS5
     - switch_column_n1, 2.1 um / 0.15 um each, in series from RX to VSS
     - one LO switch five times longer, a switch ratio of 5
   * - XRP
     - diff_pair_r, 2 x 2 um / 0.5 um a side, 8 um in all
     - both sides of one unit pair (32 um) over 4
   * - XM
     - current_mirror_p8, 1:8
     - 80 uA from 10 uA

The pair ratio of 4 sits below the switch ratio of 5 on purpose. Five cells with a pair scaled by 5 (1.6 um fingers, run as its schematic) left the unit's supply only 2.8 % under its budget at ff_cold with the contact estimate, and the wider pair lowers VCM until the least margin over both views is 10.0 %, on the fundamental at ss_hot in Magic's view (common-mode study, Series replica).

Layout
~~~~~~

``comseg/blocks/mixer_bias.py`` draws mixer_bias from the built GDS of its three primitive cells, placed as instances, with the unit's router. The mirror lies along the bottom, the pair stands at its right end with its drain B rail level with the mirror's output rail, so one straight met3 line carries VCM, and the five switch cells stand in two rows to the right of the pair. The chain runs out along the lower row and back along the upper one. Each link between two cells is a met2 strap about 2 um wide with a 12-cut via1 array at each end, and adds about 0.9 ohm (1.6 ohm where the chain turns between the rows) to the 91 ohm that Magic puts at each terminal of a switch cell. These are the effective resistances between the two switch terminals on nets R1 to R4 (183.55 ohm, and 184.26 ohm on R3) less two terminals, in the netlist of ``signoff extract signoff/mixer_unit.toml mixer_bias`` at commit 781c71b, whose bias cell layout is that of a2ece43. The switch gates reach VDD through a met2 line along each row and a met3 riser onto the mirror's well ring, and the substrate rings are joined on met1. Every port is labelled on metal in the top cell.

.. image:: mixer_bias_layout.png
   :alt: Layout of mixer_bias, the mirror along the bottom and the replica pair and five switch cells at its right end

The cell is 135.715 um x 11.175 um, 1516.6 um2 in ``signoff run signoff/mixer_unit.toml`` at commit e1ff172, against the project row bias_area of at most 1600 um2. The generator places three to six switch cells in the same height: ``test_every_copy_count_fits_and_keeps_its_rings`` in ``tests/test_mixer_bias_layout.py`` printed 1477.7 um2 for three or four and 1516.6 um2 for five or six at commit 781c71b. ``make hierarchy`` checks that its netlist and its layout hold primitive cells only, and ``make rings`` runs the guard-ring check on it.

Bench
~~~~~

The bench ``benches/mixer_bias.sp`` runs the cell on its own supply from an ideal 10 uA sink and prints ``vcm_v`` and the supply current ``bias_idd_ua``, IREF included. The array budgets 0.3 mA for the bias cell (row bias_idd), and a stretch row prints VCM against the range over which current_mirror_p8 is characterised (0.90 to 1.35 V). The bench figures below are from ``signoff run signoff/mixer_unit.toml`` at commit e1ff172 on the bias cell extracted with wire resistance. The study's VCM is that of the common-mode study's design runs in ``make sweep`` at the same commit, whose bias cell is the schematic with its three primitives extracted, so the two differ only by the drawn cell's own wiring, by 2.2 mV at most (ff_cold). ``test_bias_cell_gives_the_study_common_mode_at_tt`` in ``tests/test_mixer_unit.py`` runs the bench on the extracted cell and holds the two within 5 mV at tt.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - VCM, bias bench, extracted (V)
     - VCM, study (V)
     - bias_idd_ua
   * - tt
     - 1.1115
     - 1.1105
     - 89.6
   * - tt_cold
     - 1.0914
     - 1.0905
     - 89.5
   * - tt_hot
     - 1.1511
     - 1.1502
     - 89.6
   * - ss_cold
     - 1.1318
     - 1.1321
     - 89.5
   * - ss_hot
     - 1.2121
     - 1.2123
     - 89.5
   * - ff_cold
     - 1.0536
     - 1.0514
     - 89.6
   * - ff_hot
     - 1.0955
     - 1.0933
     - 89.6

VCM is 1.05 to 1.21 V over the corners, 0.10 to 0.14 V above the former replica's, because the replica switch now carries the LO switch's terminal resistance. At full scale BBP reaches 1.40 V at ss_hot, which the baseband driver must deliver from the 1.8 V supply.

Conversion-gain bench
---------------------

``benches/conversion_gain.sp`` holds one unit in the arrangement of every unit bench. mixer_bias runs from an ideal 10 uA sink on a supply of its own. LOP_B and LON_B come from reference inverters of the LO tree's leaf size (30 um / 60 um) driven by an ideal 915 MHz square wave, and EN from a smaller inverter, all on a third supply. Each output has 800 ohm to VDD, which is the 50 ohm of the array's load times 16. The unit's supply current is therefore the stack and its NOR drivers, and the charge that the NOR inputs take belongs to the driver supply.

The baseband is DC, at BBP = VCM + vbb / 2 and BBN = VCM - vbb / 2, with VCM taken from mixer_bias. It steps through 0, 20, 100, 200 and 300 mV, vbb_fs (0.38 V) and 1.2 times vbb_fs, each held for four LO periods and the first for six, in one transient from the operating point. The post script ``benches/conversion_gain.py`` measures each level over its last two LO periods with ``comseg.spectrum`` and prints:

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Figure
     - Unit
     - Meaning
   * - fund_fs_ma
     - mA
     - peak 915 MHz component of i(OUTP) - i(OUTN) at vbb_fs
   * - idd_fs_ma
     - mA
     - the unit's own supply current at vbb_fs, load current included
   * - gain_ss_ms, gain_fs_ms
     - mS
     - fundamental over vbb at 20 mV and at vbb_fs
   * - compression_db
     - dB
     - gain at vbb_fs over the gain at 20 mV, negative when the gain falls
   * - fund_zero_ua
     - uA
     - fundamental at zero baseband

Run it with ``signoff sim signoff/mixer_unit.toml conversion_gain --corner CORNER --schematic``.

Since commit 35ecb9b the conversion-gain, LO feedthrough and start-up decks take a largest time step of 20 ps, which halves their cost, and ``benches/long/`` keeps each with the 5 ps step that it had before. ``tests/test_long_forms.py`` runs each deck and its long form at tt on the extracted unit and holds every figure to the tolerances of that change. In a run of that test alone (``pytest -s``) on the tree of 35ecb9b, the 20 ps step moved fund_fs_ma by 0.04 % and fund_zero_ua by 0.25 dB at tt on the extracted unit (Verification run time, Unit sign-off time).

LO feedthrough bench
--------------------

``benches/lo_feedthrough.sp`` holds the unit in the same arrangement and runs one transient of 28 LO periods in three segments, each starting on an LO edge. EN and the baseband step in 10 ps from the first edge of a segment.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 18 34

   * - Segment
     - LO periods
     - EN
     - Baseband
     - Measured over
   * - reference
     - 0 to 4
     - high
     - vbb_fs
     - periods 2 to 4
   * - gated
     - 4 to 24
     - low
     - vbb_fs
     - periods 20 to 24
   * - zero baseband
     - 24 to 28
     - high
     - zero
     - periods 26 to 28

The post script ``benches/lo_feedthrough.py`` checks that EN and the baseband hold the levels of each segment, and refuses the run otherwise. It prints:

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Figure
     - Unit
     - Meaning
   * - feedthrough_dbc
     - dBc
     - 915 MHz output of the gated segment against the reference segment's
   * - leak_zero_dbc
     - dBc
     - 915 MHz output of the zero-baseband segment against the reference segment's
   * - idd_off_ua
     - uA
     - the unit's own supply in the gated segment
   * - fund_ref_ma, idd_ref_ma
     - mA
     - fundamental and the unit's supply in the reference segment, equal to fund_fs_ma and idd_fs_ma
   * - idrv_ref_ma
     - mA
     - the reference inverters' supply in the reference segment
   * - idd_zero_ma
     - mA
     - the unit's supply in the zero-baseband segment

A disabled unit draws a fraction of a microampere under switching spikes of milliamperes, because the LO still drives the NOR inputs. A mean of the waveform resampled on a uniform grid aliases those spikes. On the waveforms of ``signoff sim signoff/mixer_unit.toml lo_feedthrough --corner tt --schematic``, 1024 uniform points over the gated window read 0.47 uA where the integral over the simulator's points gives 0.16 uA. The post script therefore integrates every figure over the simulator's own time points (``comseg.spectrum.piecewise_mean`` and ``piecewise_tone``), and ``tests/test_lo_feedthrough.py`` compares its supply means with ngspice's ``meas avg`` over the same windows at tt.

The stretch row leak_zero_mc takes its 20 mismatch samples from a second deck, ``benches/leak_zero.sp``, with the reference and zero-baseband segments alone: periods 0 to 4 at vbb_fs and periods 4 to 8 at zero baseband, EN high throughout, each measured over its last two periods by ``benches/leak_zero.py``. Its instances are those of this deck in the same order, so a seed draws the same sample in both. Rerun on the 20 samples of the sign-off run at ab70c96, it read leak_zero_dbc within 0.74 dB of that run's values from this deck, and within 0.20 dB for the samples within 20 dB of the bar (Verification run time, Unit sign-off time).

The gated segment settles for 16 LO periods before its supply is measured. When EN falls, the pair's sources and drains charge up through subthreshold current that decays about as 1/t. The table gives the unit's supply at ff_hot over single periods after the edge, each a ``piecewise_mean`` over one period of the waveforms of this deck, run with ``signoff sim`` at commit c7138d1. The extracted unit draws more than the schematic in every period, and its mean over periods 17 to 20 after the edge is the 0.598 uA at which idd_off binds.

.. list-table::
   :header-rows: 1

   * - Period after the EN edge
     - Schematic (uA)
     - Unit and bias cell extracted with wire resistance (uA)
   * - 5
     - 1.37
     - 2.02
   * - 9
     - 0.73
     - 1.07
   * - 20
     - 0.43
     - 0.57

The test ``test_lo_load_is_drawn_from_the_driver_supply_alone`` hangs 1 pF on LOP_B in a copy of the deck and runs both copies at tt on the schematic netlists. The reference inverters' supply must rise by C V f (1.647 mA) within 10 %, and each of the unit's supply figures must move by less than 1 % of that. The LO load's charge is then drawn from the driver supply and none of it reaches the unit's figures. In that test's run at commit dc8bc2f (``pytest -s`` on the test alone) the reference inverters' supply rose by 1.689 mA at tt, and the unit's own supply moved by 9.32 uA at full scale and by 0.0136 uA when disabled. An earlier run, whose commit was not recorded, had read 8.9 uA at full scale. The slower LOP_B edge still moves the unit a little, and it unbalances the two LO phases, which shows as zero-baseband leakage (Open points).

Start-up bench
--------------

``benches/startup.sp`` holds the unit with the LO running and the baseband at vbb_fs from t = 0, and EN low at the operating point, so the unit starts from the state of one that has been off for a long time. EN steps high at 4 LO periods, on an LO edge, and the run continues for 36 LO periods after it. The post script ``benches/startup.py`` takes the envelope of i(OUTP) - i(OUTN) as the magnitude of its 915 MHz phasor over a sliding window of one LO period, stamped at the window's end every 1/32 period. ``startup_ns`` runs from EN crossing half its swing to the envelope's last entry into 1 dB of its final amplitude, which is the mean envelope of the last four periods. The figure therefore includes up to one period of window lag. The output current itself reached 90 % of its first half-cycle level 170 ps after the edge at ff_cold, 217 ps at tt and 271 ps at ss_hot, read from the waveforms of ``signoff sim signoff/mixer_unit.toml startup --schematic`` at those corners. The post script refuses a run whose envelope is still drifting over its last eight periods, or which enters the band less than 12 periods before the run ends.

Two-tone bench
--------------

``benches/two_tone.sp`` holds the unit in the same arrangement. The baseband is at vbb_fs for four LO periods, which give the full-scale reference over periods 2 to 4. It then steps to zero at 4 LO periods, where two tones of 73.3 mV each start from zero phase at 4 and 5 steps of 915 MHz / 128 (28.6 and 35.7 MHz). Their third-order products fall on steps 3 and 6, which DC, the harmonics and the second-order products miss. After four periods to settle, one window of 128 LO periods (periods 8 to 136) holds whole cycles of every tone and product, and the run ends with it. The largest time step is 10 ps to keep the long window affordable. Against a copy of the deck with a 2 ps step, run with ``signoff sim`` at tt, ff_cold and ss_cold, it moved imd3_dbc by 0.07, 0.04 and 0.02 dB and backoff_db by at most 0.002 dB. With tones of vbb_fs / 4, before the amplitude was set, a copy of the run with two windows gave the same figures in the second window to five digits.

The post script ``benches/two_tone.py`` finds the two tones in a DFT of the baseband over the window, and refuses the run when the window cuts a tone, when the baseband is not DC plus exactly two tones on the 915 MHz / 128 grid, or when the window is not a whole multiple of 128 LO periods. It prints ``imd3_dbc``, the largest of the four third-order sidebands (LO +/- (2 f1 - f2) and LO +/- (2 f2 - f1)) against the weakest of the four main sidebands, and ``backoff_db``, the full-scale fundamental over the sum of the four main sidebands, which is the output's peak envelope. The tone amplitude gives 6.00 dB of back-off at tt. The gain falls towards full scale (compression_db), so tones of vbb_fs / 4, whose peak is half of full scale at the input, gave only 3.9 dB at the output. ``test_deck_gives_six_db_of_back_off_at_tt`` in ``tests/test_two_tone.py`` holds the tt back-off within 0.1 dB of 6 dB. The same amplitude gives 5.4 to 6.6 dB at the other corners.

``tests/test_two_tone.py`` also checks the post script on synthetic sidebands and on a cubic nonlinearity against its closed form, and compares its figure with ngspice's ``fourier`` on a small deck within 0.01 dB. Windows of 129, 192, 255 and 257 LO periods must be refused, and so must a window that cuts a tone.

Budgets
-------

``signoff/mixer_unit.toml`` holds the unit budgets of the architecture at all seven corners, and signoff judges them on the unit and the bias cell extracted with wire resistance (On the extracted unit and bias cell, below).

The figures below are from ``signoff run signoff/mixer_unit.toml`` on the unit's schematic, before the unit was drawn, on this machine.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - fund_fs_ma (at least 0.39)
     - idd_fs_ma (at most 0.56)
     - gain_ss_ms
     - gain_fs_ms
     - compression_db
   * - tt
     - 0.532
     - 0.467
     - 1.837
     - 1.400
     - -2.36
   * - tt_cold
     - 0.603
     - 0.512
     - 2.226
     - 1.586
     - -2.95
   * - tt_hot
     - 0.459
     - 0.428
     - 1.490
     - 1.209
     - -1.82
   * - ss_cold
     - 0.601
     - 0.507
     - 2.236
     - 1.581
     - -3.01
   * - ss_hot
     - 0.462
     - 0.431
     - 1.488
     - 1.215
     - -1.76
   * - ff_cold
     - 0.609
     - 0.518
     - 2.227
     - 1.603
     - -2.86
   * - ff_hot
     - 0.458
     - 0.426
     - 1.490
     - 1.206
     - -1.84

The fundamental binds at the hot corners, least at ff_hot (0.458 mA, 17.5 % over the budget), and the supply current at the cold ones, greatest at ff_cold (0.518 mA, 7.4 % under). Of the unit's supply, the NOR drivers and the enable inverter took 16.4 uA at tt and 16.2 uA at ff_cold, read as the current into the unit's VDD port in a copy of the deck. The zero-baseband fundamental is under 1 nA at every corner. Mismatch is not simulated here.

At tt the bench's 0.532 mA agrees within 0.1 % with the common-mode study's schematic stack at the same common mode (0.5315 mA), which has an ideal square wave on the switch gates instead of the NOR drivers. The post script's fundamental is checked against ngspice's ``fourier`` in ``tests/test_conversion_gain.py``.

The other budgets come from the LO feedthrough and start-up benches, and the two-tone bench prints the stretch row imd3. The figures below are from the same run.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 14 12 12

   * - Corner
     - feedthrough_dbc (at most -50)
     - leak_zero_dbc (at most -40)
     - idd_off_ua (under 1)
     - startup_ns (at most 20)
     - imd3_dbc (stretch)
     - backoff_db
   * - tt
     - -125.0
     - -236.9
     - 0.161
     - 1.045
     - -46.4
     - 6.00
   * - tt_cold
     - -126.7
     - -239.7
     - 0.168
     - 1.033
     - -42.0
     - 5.49
   * - tt_hot
     - -122.2
     - -237.1
     - 0.255
     - 1.054
     - -49.8
     - 6.52
   * - ss_cold
     - -127.7
     - -239.7
     - 0.188
     - 1.048
     - -42.7
     - 5.41
   * - ss_hot
     - -122.2
     - -235.2
     - 0.242
     - 1.074
     - -51.3
     - 6.56
   * - ff_cold
     - -125.4
     - -249.5
     - 0.202
     - 1.019
     - -41.6
     - 5.59
   * - ff_hot
     - -122.0
     - -236.3
     - 0.416
     - 1.037
     - -48.7
     - 6.51

Every row is met on the schematic. The disabled supply binds at ff_hot (0.416 uA, 0.584 uA under the budget), the feedthrough also at ff_hot (-122.0 dBc, 72 dB under) and the start-up at ss_hot (1.074 ns, 18.9 ns under). Without mismatch the two pairs cancel at zero baseband, and leak_zero_dbc reads the simulator's floor of about -235 dBc. IMD3 is worst at the cold corners, least at ff_cold (-41.6 dBc).

The stretch row leak_zero_mc runs the LO feedthrough bench over 20 fixed-seed mismatch samples at tt. In the same run, leak_zero_dbc ranged from -74.2 to -38.9 dBc (sample 2), with a median of -48.0 dBc and an rms amplitude of -45.9 dBc of unit full scale. The rms is computed from the 20 values in ``spec/values.csv``. The row has no limit, because the specification holds mismatch in the array's leakage rows, where 16 units and 32 pairs average.

On the extracted unit and bias cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both layouts listed, signoff runs every bench on the unit and the bias cell extracted with wire resistance, at all seven corners, and ``signoff run signoff/mixer_unit.toml`` ends in SIGNOFF PASS. The figures below are from that run at commit e1ff172, which solves with KLU. The run at commit a2ece43, with ngspice's default solver and otherwise the same tree, gave the same figures within 0.1 %, except imd3 at tt_hot (-50.7 against -50.5 dBc).

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 13 13 12 12 12

   * - Corner
     - fund_fs (mA, at least 0.39)
     - idd_fs (mA, at most 0.56)
     - idd_off (uA, at most 1)
     - feedthrough (dBc, at most -50)
     - leak_zero (dBc, at most -40)
     - startup (ns, at most 20)
     - imd3 (dBc, stretch)
   * - tt
     - 0.506
     - 0.457
     - 0.316
     - -84.3
     - -68.4
     - 1.24
     - -46.4
   * - tt_cold
     - 0.558
     - 0.479
     - 0.262
     - -85.2
     - -69.2
     - 1.20
     - -41.0
   * - tt_hot
     - 0.445
     - 0.438
     - 0.440
     - -83.2
     - -67.4
     - 1.24
     - -50.5
   * - ss_cold
     - 0.541
     - 0.460
     - 0.270
     - -84.9
     - -69.0
     - 1.40
     - -41.2
   * - ss_hot
     - 0.429
     - 0.426
     - 0.438
     - -82.8
     - -67.3
     - 1.46
     - -50.4
   * - ff_cold
     - 0.573
     - 0.493
     - 0.257
     - -85.4
     - -69.6
     - 1.15
     - -40.7
   * - ff_hot
     - 0.457
     - 0.446
     - 0.593
     - -83.4
     - -67.5
     - 1.18
     - -50.3

.. list-table::
   :header-rows: 1
   :widths: 18 16 20 20 26

   * - Row
     - Budget
     - Before, bias cell's schematic (037f873)
     - Bias cell extracted (e1ff172)
     - Margin, binding corner
   * - fund_fs
     - at least 0.39 mA
     - 0.360 mA, ff_hot
     - 0.429 mA, ss_hot
     - 10.1 % over, ss_hot
   * - idd_fs
     - at most 0.56 mA
     - 0.392 mA, ff_cold
     - 0.493 mA, ff_cold
     - 12.0 % under, ff_cold
   * - idd_off
     - at most 1 uA
     - 0.598 uA, ff_hot
     - 0.593 uA, ff_hot
     - 0.407 uA under, ff_hot
   * - feedthrough
     - at most -50 dBc
     - -81.3 dBc, ff_hot
     - -82.8 dBc, ss_hot
     - 32.8 dB under, ss_hot
   * - leak_zero
     - at most -40 dBc
     - -64.5 dBc, ff_hot
     - -67.3 dBc, ss_hot
     - 27.3 dB under, ss_hot
   * - startup
     - at most 20 ns
     - 1.49 ns, ss_hot
     - 1.46 ns, ss_hot
     - 18.5 ns under, ss_hot
   * - bias_idd
     - at most 300 uA
     - 89.7 uA, ff_hot (schematic)
     - 89.6 uA, ff_hot
     - 210 uA under, ff_hot
   * - bias_area
     - at most 1600 um2
     - not drawn
     - 1516.6 um2
     - 83.4 um2 under
   * - imd3 (stretch)
     - none
     - -36.4 dBc, ff_cold
     - -40.7 dBc, ff_cold
     -
   * - leak_zero_mc (stretch, 20 samples at tt)
     - none, printed against -40 dBc
     - -34.8 dBc, sample 7
     - -39.8 dBc, sample 17
     -
   * - vcm (stretch)
     - 0.90 to 1.35 V
     - 0.937 to 1.099 V (schematic)
     - 1.054 to 1.212 V
     - 0.138 V under 1.35 V, ss_hot

The replica now carries the LO switch's extracted terminal resistance, so VCM is 0.10 to 0.14 V higher than with the bias cell's schematic, and the unit's fundamental rises by 15 to 32 %. It binds at ss_hot, 0.429 mA, 10.1 % over its budget, where the common-mode study with the extracted unit and the schematic bias cell with its primitives extracted gave 0.4291 mA (common-mode study, Series replica). The supply binds at ff_cold, 0.493 mA, 1.7 % above the study's 0.485 mA, as the bench's supply read above the study's before (common-mode study, Against signoff's bench). The disabled supply and the start-up hardly moved. The feedthrough is 1.2 to 2.4 dB lower in dBc at each corner, which is the rise of the full scale that it is stated against, and the zero-baseband leak is 2.0 to 3.7 dB lower, of which the full scale accounts for 1.2 to 2.4 dB. The rest of the leak's fall was not separated.

In the same run the 20 mismatch samples of leak_zero_mc ranged from -66.4 to -39.8 dBc, worst at sample 17, with a median of -49.3 dBc and an rms amplitude of -45.5 dBc of unit full scale, computed from the 20 values in ``spec/values.csv``. One sample lies over -40 dBc (sample 17), where three did with the bias cell's schematic. The stretch row gates nothing.

The unit's datasheet table below is generated by ``make datasheet RUN="signoff run signoff/mixer_unit.toml at 35ecb9b"`` (``comseg.datasheet``) from the ``spec/values.csv`` of the sign-off run at commit 35ecb9b, which changed only how the figures are simulated (a 20 ps step on three decks, KLU's pivot tolerance and the mismatch deck). Every figure of that run is within the change's tolerances of the run at ab70c96, which gave the figures of e1ff172 above (Verification run time, Unit sign-off time). Each row gives its figure at the corner or sample that binds it. The binding corners are those of the table above. The largest moves were 0.05 % at ss_hot for fund_fs (0.4291 mA), 0.38 dB at ss_hot for leak_zero (-66.9 dBc) and 0.9 % at ff_hot for idd_off (0.598 uA).

.. include:: mixer_unit_datasheet.rst

Before the bias cell was drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until commit a2ece43 signoff ran every bench on the unit extracted with wire resistance, beside the bias cell's schematic, at all seven corners. The figures below are from ``signoff run signoff/mixer_unit.toml`` at commit 037f873, the first run after the antiphase rerouting (design review, L7). The same run inside ``.ci/run`` on a clean clone of 85e34cf printed the same worst figures.

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 13 13 12 12 12

   * - Corner
     - fund_fs (mA, at least 0.39)
     - idd_fs (mA, at most 0.56)
     - idd_off (uA, at most 1)
     - feedthrough (dBc, at most -50)
     - leak_zero (dBc, at most -40)
     - startup (ns, at most 20)
     - imd3 (dBc, stretch)
   * - tt
     - 0.404
     - 0.379
     - 0.320
     - -82.3
     - -65.4
     - 1.38
     - -41.4
   * - tt_cold
     - 0.437
     - 0.391
     - 0.264
     - -83.0
     - -66.0
     - 1.22
     - -36.9
   * - tt_hot
     - 0.366
     - 0.370
     - 0.445
     - -81.5
     - -64.9
     - 1.38
     - -45.5
   * - ss_cold
     - 0.440
     - 0.389
     - 0.272
     - -83.1
     - -66.2
     - 1.42
     - -37.6
   * - ss_hot
     - 0.373
     - 0.375
     - 0.443
     - -81.6
     - -65.3
     - 1.49
     - -46.6
   * - ff_cold
     - 0.436
     - 0.392
     - 0.259
     - -83.0
     - -65.9
     - 1.17
     - -36.4
   * - ff_hot
     - 0.360
     - 0.364
     - 0.598
     - -81.3
     - -64.5
     - 1.20
     - -44.5

The antiphase rerouting changed the LO feedthrough and the zero-baseband leakage as below. Before is the run at commit fc6b509, which gave the same figures as the run at 1133d4d, where the unit's layout had last changed before. After is the run at commit 037f873. Both runs are ``signoff run signoff/mixer_unit.toml``, on the unit extracted with wire resistance beside the bias cell's schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - feedthrough before (dBc)
     - feedthrough after (dBc)
     - leak_zero before (dBc)
     - leak_zero after (dBc)
   * - tt
     - -79.2
     - -82.3
     - -45.5
     - -65.4
   * - tt_cold
     - -80.0
     - -83.0
     - -45.9
     - -66.0
   * - tt_hot
     - -78.3
     - -81.5
     - -45.1
     - -64.9
   * - ss_cold
     - -80.1
     - -83.1
     - -46.1
     - -66.2
   * - ss_hot
     - -78.4
     - -81.6
     - -45.5
     - -65.3
   * - ff_cold
     - -79.9
     - -83.0
     - -45.8
     - -65.9
   * - ff_hot
     - -78.2
     - -81.3
     - -44.9
     - -64.5

The table below puts the binding corner of each budget on the extracted unit beside the schematic's, from the same two runs (the schematic's from Budgets above).

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 22 26

   * - Row
     - Budget
     - Schematic, binding corner
     - Extracted, binding corner
     - Margin on the extracted unit
   * - fund_fs
     - at least 0.39 mA
     - 0.458 mA, ff_hot
     - 0.360 mA, ff_hot
     - missed by 7.6 %, also at tt_hot and ss_hot
   * - idd_fs
     - at most 0.56 mA
     - 0.518 mA, ff_cold
     - 0.392 mA, ff_cold
     - 30 % under
   * - idd_off
     - under 1 uA
     - 0.416 uA, ff_hot
     - 0.598 uA, ff_hot
     - 0.402 uA under
   * - feedthrough
     - at most -50 dBc
     - -122.0 dBc, ff_hot
     - -81.3 dBc, ff_hot
     - 31.3 dB under
   * - leak_zero
     - at most -40 dBc
     - about -235 dBc at every corner
     - -64.5 dBc, ff_hot
     - 24.5 dB under
   * - startup
     - at most 20 ns
     - 1.074 ns, ss_hot
     - 1.49 ns, ss_hot
     - 18.5 ns under
   * - imd3 (stretch)
     - none
     - -41.6 dBc, ff_cold
     - -36.4 dBc, ff_cold
     -
   * - leak_zero_mc (stretch, 20 samples at tt)
     - none, printed against -40 dBc
     - -38.9 dBc, sample 2
     - -34.8 dBc, sample 7
     -

The fundamental falls by 19 to 28 % against the schematic and misses its row at the three hot corners, least at ff_hot (0.360 mA, 7.6 % under 0.39 mA). Before the antiphase rerouting it read 0.362 mA there. The rerouting put VSS shields beside the output straps, which add to the outputs' capacitance; whether the 0.5 % fall comes from them was not checked. The supply current falls with it. Each LO switch now carries its extracted resistance, about 91 ohm at its drain and at its source in Magic's point model, while the replica in the bias cell's schematic does not, so VCM no longer tracks the unit (design review, U2). The common-mode study run with the extracted unit in place of its schematic stack (common-mode study, The extracted unit) gives the same fundamental at tt within 0.1 %, and with the switch's terminal resistors shorted it brings back 81 to 86 % of what the unit lost. The replica bias cell was to settle this, and the fund_fs row stayed open in ``signoff/pending`` until it was drawn (On the extracted unit and bias cell). The drawing at commit 08271e2, whose switch sources reached the ring through their own rings and single cuts (a 281 ohm resistor from the source terminal to the VSS port in its extracted netlist), gave 0.355 mA at ff_hot in its own sign-off run.

The feedthrough binds at ff_hot (-81.3 dBc, 31 dB inside its row), and the disabled supply also (0.598 uA). Both are worse than on the schematic because the drawn wiring couples the LO into the outputs, but both keep a wide margin. Start-up binds at ss_hot (1.49 ns), 0.41 ns slower than the schematic. The bias cell's supply and VCM are those of its schematic (89.7 uA at ff_hot, VCM 0.937 to 1.099 V).

Without mismatch the zero-baseband leakage is not at the simulator's floor of the schematic (about -235 dBc), because the drawn wiring couples the antiphase nets into the outputs. Before the rerouting it read -44.9 dBc at ff_hot, 4.9 dB inside the row, and -44.9 to -46.1 dBc over the corners. That leak came from the drawn unit rather than from the devices, and every unit of the array carries the same layout, so sixteen units add it in phase (design review, L7). After the rerouting it reads -64.5 dBc at ff_hot, 24.5 dB inside the row, and -64.5 to -66.2 dBc over the corners, about 20 dB lower at every corner. The plan expected about -58 dBc. The feedthrough of a disabled unit fell by about 3 dB at every corner.

The stretch row leak_zero_mc runs the LO feedthrough bench on the extracted unit over 20 fixed-seed mismatch samples at tt. It is the figure that the array's leakage estimate starts from. The row prints each sample against the unit's -40 dBc bar, so that signoff names the worst sample, and as a stretch row it gates nothing. In the run at commit 037f873 the samples ranged from -65.4 to -34.8 dBc, worst at sample 7, with a median of -49.2 dBc and an rms amplitude of -43.3 dBc of unit full scale. Three of the twenty lie over -40 dBc (samples 1, 7 and 17). Before the rerouting, in the run at fc6b509, they ranged from -46.9 to -35.5 dBc, worst also at sample 7, with a median of -43.7 dBc and an rms amplitude of -41.4 dBc, and four lay over -40 dBc (samples 1, 6, 7 and 17). The medians and the rms were computed from the 20 values in ``spec/values.csv``. With the unit's own leak gone, the spread is mismatch alone. Sample 7 leaks 0.7 dB more than before. One reading is that in that sample the removed leak had partly cancelled the mismatch; that was not checked. On the schematic the same seeds gave -74.2 to -38.9 dBc. The specification holds mismatch in the array's leakage rows, where 16 units and 32 pairs average.

Unbalanced-pair fault
~~~~~~~~~~~~~~~~~~~~~

``tests/faults/unbalanced_pair.patch`` is a deliberate test bug that is applied only to a copy of the project. It adds the pair size diff_pair_u_a1, in which the generator draws the right-hand finger of side A with its gate on the ring like the dummies, so side A has one finger of 8 um against two on side B. The patched unit places diff_pair_u_a1 on XP1 alone, in its layout and its schematic, and XP2 keeps diff_pair_u. The fault is planted on one pair instance because the pair wiring turns an imbalance common to both pairs into DC (design review, L4). The patched unit passed DRC and LVS with ``signoff run signoff/mixer_unit.toml --only drc,lvs`` in a copy. ``test_unbalanced_pair_patch_puts_a_pair_of_its_own_on_xp1_alone`` in ``tests/test_mixer_unit_layout.py`` patches a copy, netlists and draws the unit from it, and checks that the unit holds the two pair cells at XP1 and XP2, that their diffusion and poly are the same and their met1 differs, and that side A of the patched cell is 8 um with a third 8 um dummy.

The fault is the [[fault]] entry unbalanced_pair of ``signoff/mixer_unit.toml``. As a row fault on leak_zero, rerunning the LO feedthrough bench at all seven corners, it failed the row at every corner:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - leak_zero_dbc (at most -40)
     - fund_ref_ma of the patched unit
   * - tt
     - -17.4
     - 0.345
   * - tt_cold
     - -18.4
     - 0.379
   * - tt_hot
     - -16.3
     - 0.304
   * - ss_cold
     - -18.0
     - 0.384
   * - ss_hot
     - -15.7
     - 0.309
   * - ff_cold
     - -18.8
     - 0.377
   * - ff_hot
     - -16.8
     - 0.299

That form cost about 12 core-minutes (Verification run time), more than the 5 that a fault may take, so the entry is a command fault. Its build remakes the layouts and netlists of the copy, and its command is ``signoff sim signoff/mixer_unit.toml lo_feedthrough --corner ss_hot --samples 0``, the LO feedthrough bench on the extracted unit at the corner where the leak is largest. signoff sim exits 1 and prints ``row leak_zero, missed`` on the patched copy, and exits 0 on a clean copy. In the run at commit 037f873, after the antiphase rerouting, the patched copy read -15.6 dBc at ss_hot, and in the run at commit e1ff172, with the bias cell drawn and extracted, -14.6 dBc against its own full scale of 0.347 mA. The figures of the table are from ``signoff run signoff/mixer_unit.toml --only faults`` with the row form at commit 7cea842 and this patch. The tt and ss_hot figures are also the one-finger-fewer case of the design review (R1), which ``make unbalanced-pair`` runs on the extracted unit at tt and ss_hot.

The command form first ran in the sign-off run at commit fc6b509, where it missed the leak_zero row. At the same commit ``make unbalanced-pair``, with the bias cell's schematic, gave -17.4 dBc at tt and -15.7 dBc at ss_hot against full scales of 0.345 mA and 0.309 mA. Before the unit was drawn the target ran the patched schematic and gave -17.0 dBc at tt and -15.2 dBc at ss_hot against 0.445 mA and 0.375 mA, recorded with commit 31676bf, where the review's lumped probe had -20.6 dBc.

Open points
-----------

- The LO edges on the switch gates are not the 50 ps that the plan asks for. With the drawn columns the NOR output rises in 113 to 147 ps and falls in 65 to 119 ps (primitives guide, Switch column). The rise at ss_cold is 3 ps inside the 150 ps that the column bounds allow. The conversion-gain figures above include these edges.
- IREF is drawn out of mixer_bias by the reference, because the replica needs current pushed from VDD. The array's IREF port is described as a current into the block, so the array needs an NMOS input mirror (current_mirror_1) ahead of mixer_bias, or the port's direction must be settled when the array is drawn.
- The zero-baseband leakage depends on the balance of the two LO phases. With 1 pF from LOP_B to ground in a copy of the LO feedthrough deck, leak_zero_dbc rose from -92.6 to -46.5 dBc on the schematic at tt. On the unit and bias cell extracted with wire resistance it rose from -68.9 to -41.0 dBc at tt, and the same load fails the unit's -40 dBc row at ss_hot (-37.6 dBc) and tt_hot (-39.3 dBc). These figures are from ``signoff sim`` at commit c7138d1, on the deck and its copy in a configuration that lists the unit and the bias cell as ``signoff/mixer_unit.toml`` does. The cause was not isolated. The pair's drain A carries both dummies, so its capacitance differs from drain B's, which is one candidate. The LO tree must load both phases alike.
