Primitives
==========

Every primitive is a Python generator that draws its transistors with Magic's sky130 device generators, places and wires them with klayout.db, and writes one GDS cell into ``build/gds``. Each size has its own xschem schematic in ``xschem/``, and ``signoff/primitives.toml`` signs every size off for DRC, LVS and its bench on the extracted cell. Bad input (an unknown device, a size under the kit's minimum, a size off the 5 nm grid or a finger count that the placement cannot balance) stops the generator with a message, and no GDS is written.

Differential pair
-----------------

``comseg.primitives.diff_pair`` draws an NMOS pair (sky130_fd_pr__nfet_01v8) in one diffusion, interdigitated in ABBA order with one dummy finger at each end. Every diffusion strip between two fingers of different devices is the common source, so the two drains never share a strip. Both dummies sit next to a drain A strip, with their gates tied to VSS and their outer strips on S. A p+ substrate ring, contacted up to metal 1, encloses the pair and is the VSS port.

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

To draw a size, run ``python3 -m comseg.primitives.diff_pair --out build/gds CELL``. The three sizes are set from the unit's pair in ``comseg.blocks.sizing.UNIT``, which the common-mode study fixes.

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

The bench ``benches/diff_pair.sp`` runs on the extracted cells with wire resistance (``parasitics = "rc"``). It feeds the common source from an ideal tail current at the unit's tt operating point, holds both drains at the cascode source voltage and prints the drain current imbalance at zero input and the input offset. The bounds are derived in the common-mode study (Bounds for the differential pair). The figures below are from ``signoff run signoff/primitives.toml`` on this machine.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 20 20

   * - Cell
     - Imbalance, worst corner
     - Bound
     - Offset, worst of 40 at tt
     - Bound
   * - diff_pair_s
     - 0.0075 % (ff_cold)
     - 0.09 %
     - 7.58 mV
     - 14.9 mV
   * - diff_pair_u
     - 0.0116 % (ff_hot)
     - 0.09 %
     - 5.54 mV
     - 10.5 mV
   * - diff_pair_l
     - 0.0077 % (ff_hot)
     - 0.09 %
     - 2.71 mV
     - 7.4 mV

The imbalance comes from the wire resistance of the routing. With capacitance-only extraction the same bench read at most 2e-5 % (a run of the same configuration with ``parasitics = "c"``).

Note that the layout is not mirror-symmetric between the sides. Drain A has two strips at the ends, next to the dummies, and drain B has one shared strip in the middle, so drain A carries more junction capacitance and the leakage of the two off dummies. The ABBA order cancels linear gradients but not this difference, and the bench above measures DC only. In the power-mixer unit, connect GA of both pairs to BBP. Node AP then carries drain A of one pair and drain B of the other, and AN the reverse, so the two output nodes see the same capacitance.

Every corner of the imbalance row runs at the tt operating point (0.34 mA tail, drains at 0.89 V, gates at 1.05 V). The operating point of the unit moves with the corner (0.32 to 0.37 mA of tail), and the bench does not follow it.
