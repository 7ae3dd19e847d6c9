"""Power-mixer unit sizing"""

from dataclasses import dataclass

GRID_UM = 0.005


def snap(value):
    """Nearest point of the 5 nm manufacturing grid, in um."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


@dataclass(frozen=True)
class UnitSizing:
    # widths and lengths in um, amplitudes in V, currents in uA
    switch_w: float
    switch_l: float
    pair_finger_w: float
    pair_fingers_per_side: int
    pair_l: float
    cascode_w: float
    cascode_l: float
    vbb_fs: float
    replica_state: str
    replica_copies: int
    replica_finger_w: float
    iref_ua: float
    mirror_ratio: int
    mirror_finger_w: float
    mirror_l: float

    @property
    def pair_side_w(self):
        return self.pair_finger_w * self.pair_fingers_per_side

    @property
    def replica_fingers(self):
        """Fingers of the replica pair, both sides, as many per side as the unit's pair has."""
        return 2 * self.pair_fingers_per_side

    @property
    def replica_pair_w(self):
        """Total replica pair width, both sides."""
        return self.replica_fingers * self.replica_finger_w

    @property
    def switch_ratio(self):
        """LO switch over the replica's switch: series copies of the switch cell in deep triode."""
        return self.replica_copies

    @property
    def pair_ratio(self):
        """Both sides of the unit's pair over the replica pair."""
        return 2 * self.pair_side_w / self.replica_pair_w

    @property
    def replica_ua(self):
        return self.iref_ua * self.mirror_ratio


# The replica copies one switch and both pair sides at zero baseband, and the bias cell feeds
# it 8 x 10 uA through its PMOS mirror. Its switch is replica_copies of the LO switch cell in
# series, so it carries the LO switch's own contacts and straps, and its pair is a smaller
# drawn pair whose finger width is the second trim. The LO switch is the least width whose
# fifth the kit can draw. The mirror's long fingers keep its mismatch small.
UNIT = UnitSizing(
    switch_w=2.1,
    switch_l=0.15,
    pair_finger_w=8.0,
    pair_fingers_per_side=2,
    pair_l=0.5,
    cascode_w=8.0,
    cascode_l=0.15,
    vbb_fs=0.38,
    replica_state="zero",
    replica_copies=5,
    replica_finger_w=2.0,
    iref_ua=10.0,
    mirror_ratio=8,
    mirror_finger_w=2.0,
    mirror_l=8.0,
)

# Finger of the bias cell's 1:8 PMOS mirror (W / L in um). IN sits a PMOS gate-source voltage
# (about 1.4 V) below VDD and OUT at VCM, so the output's drain sees 0.5 to 0.8 V less than the
# input's. The width keeps OUT in saturation for VCM up to 1.35 V, and the length holds the
# mismatch spread near 0.4 %. The kit's model gives wider fingers more output conductance, so
# the error grows again past about 6.5 um.
PMOS_MIRROR_FINGER_W = 6.0
PMOS_MIRROR_L = 5.5

# Zero-baseband operating point of one pair with the replica's common mode, from the
# common-mode study: tail_ma is the pair current while its switch is on, drain_v the
# cascode source voltage and vcm_v the replica output.
PAIR_OPERATING_POINT = {
    "tt": {"tail_ma": 0.3999, "drain_v": 0.8695, "vcm_v": 1.111},
    "tt_cold": {"tail_ma": 0.4038, "drain_v": 0.8492, "vcm_v": 1.091},
    "tt_hot": {"tail_ma": 0.3951, "drain_v": 0.902, "vcm_v": 1.15},
    "ss_cold": {"tail_ma": 0.4055, "drain_v": 0.7996, "vcm_v": 1.132},
    "ss_hot": {"tail_ma": 0.3945, "drain_v": 0.8543, "vcm_v": 1.212},
    "ff_cold": {"tail_ma": 0.4012, "drain_v": 0.9121, "vcm_v": 1.051},
    "ff_hot": {"tail_ma": 0.3943, "drain_v": 0.9458, "vcm_v": 1.093},
}
