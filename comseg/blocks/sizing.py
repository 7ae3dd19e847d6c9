"""Power-mixer unit sizing"""

from dataclasses import dataclass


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
    replica_ratio: float
    replica_switch_w: float
    replica_pair_w: float
    iref_ua: float
    mirror_ratio: int
    mirror_finger_w: float
    mirror_l: float

    @property
    def pair_side_w(self):
        return self.pair_finger_w * self.pair_fingers_per_side

    @property
    def replica_ua(self):
        return self.iref_ua * self.mirror_ratio


# The replica copies one switch and both pair sides at zero baseband, each scaled down by
# replica_ratio; replica_pair_w is the total of both sides. The 0.42 um replica switch is the
# kit's narrowest nfet_01v8 and sets the ratio. The mirror's long fingers keep its mismatch
# small, and its gate-source voltage sits near VCM, so its two drains see nearly one voltage.
UNIT = UnitSizing(
    switch_w=1.5,
    switch_l=0.15,
    pair_finger_w=8.0,
    pair_fingers_per_side=2,
    pair_l=0.5,
    cascode_w=8.0,
    cascode_l=0.15,
    vbb_fs=0.38,
    replica_state="zero",
    replica_ratio=1.5 / 0.42,
    replica_switch_w=0.42,
    replica_pair_w=8.96,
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
    "tt": {"tail_ma": 0.3406, "drain_v": 0.887, "vcm_v": 1.053},
    "tt_cold": {"tail_ma": 0.3451, "drain_v": 0.8641, "vcm_v": 1.025},
    "tt_hot": {"tail_ma": 0.3341, "drain_v": 0.9225, "vcm_v": 1.104},
    "ss_cold": {"tail_ma": 0.3703, "drain_v": 0.8096, "vcm_v": 1.099},
    "ss_hot": {"tail_ma": 0.3677, "drain_v": 0.8642, "vcm_v": 1.251},
    "ff_cold": {"tail_ma": 0.3334, "drain_v": 0.9281, "vcm_v": 0.972},
    "ff_hot": {"tail_ma": 0.3203, "drain_v": 0.9714, "vcm_v": 1.018},
}
