"""Noise and offset of the channel, from each block's own, carried to the commutator."""

from dataclasses import dataclass

import numpy as np

from readout import measure

# where a block bench takes its noise
SENSE = "sense"                 # a current into the summing node, A/rtHz
POST_OUT = "pa_out"             # the gain stage's output, V/rtHz
INVERTER_OUT = "pa_inv"         # the inverting copy's output, V/rtHz


@dataclass(frozen=True)
class Stages:
    """The chopped stages at each frequency of a list.

    The commutator output is sq (pa_out - pa_inv)/2 + (pa_out + pa_inv)/2, so
    what reaches pa_out is chopped with (1 - H)/2 and passed with (1 + H)/2,
    H being the inverting copy's gain, and the copy's own noise with -1/2 and
    1/2.
    """
    frequency: np.ndarray
    charge_amp: tuple               # ChargeAmp at each frequency
    post_amp: tuple                 # FeedbackStage at each frequency
    inverter: tuple

    def sense_to_post_out(self, parasitic_f):
        """pa_out per A into the summing node, in ohm."""
        return np.array([charge.transimpedance(parasitic_f) * post.gain
                         for charge, post in zip(self.charge_amp, self.post_amp)])

    @property
    def inverter_gain(self):
        return np.array([stage.gain for stage in self.inverter])

    def halves(self, node, parasitic_f):
        """Gain from a node to the chopped half difference and to the half sum."""
        inverter = self.inverter_gain
        if node == INVERTER_OUT:
            return np.full(inverter.shape, -0.5 + 0j), np.full(inverter.shape, 0.5 + 0j)
        if node == SENSE:
            lead = self.sense_to_post_out(parasitic_f)
        elif node == POST_OUT:
            lead = np.ones(inverter.shape)
        else:
            raise ValueError(f"no block takes its noise at {node!r}")
        return lead * (1 - inverter) / 2, lead * (1 + inverter) / 2


def demodulated_noise(harmonics, ring, parasitic_f, gain, carrier_hz, blocks, baseband):
    """Input-referred noise of the channel, in aF/rtHz, from each block's own density.

    As in the channel's estimate (readout.post.noise_figures), the chopped
    half difference is folded from the carrier's odd harmonics, the half sum
    is taken at the ring frequency, and the held commutator and low-pass add
    their own after both. Each is referred through the demodulated gain
    (2/pi) G of the half difference, G in V per fF.

    harmonics and ring are Stages at the odd harmonics and at the ring
    frequency. blocks maps each block to (node, {group: (densities at the
    harmonics, density at the ring frequency)}), and baseband maps each
    group of the held commutator and low-pass to its density at the
    low-pass input. Returns the parts, each group and each block.
    """
    odd = np.round(harmonics.frequency / carrier_hz)
    chopped, straight, owner = {}, {}, {}
    for block, (node, groups) in blocks.items():
        chop, _ = harmonics.halves(node, parasitic_f)
        _, half_sum = ring.halves(node, parasitic_f)
        for group, (density, at_ring) in groups.items():
            density = np.asarray(density, dtype=float)
            if density.shape != odd.shape:
                raise measure.MeasureError(f"{block} {group}: densities do not pair up with the harmonics")
            chopped[block, group] = np.abs(chop) ** 2 * density ** 2
            straight[block, group] = abs(half_sum[0]) ** 2 * at_ring ** 2
            owner[block, group] = block
    if not chopped:
        raise measure.MeasureError("no block noise to fold")

    folded, last = measure.demodulated_density(harmonics.frequency, np.sqrt(sum(chopped.values())), carrier_hz)
    weights = np.where(odd <= last, 8 / (np.pi * odd) ** 2, 0.0)
    to_af = 1e3 / (2 / np.pi * abs(gain))

    power = {key: np.sum(weights * chopped[key]) + straight[key] for key in chopped}
    for group, density in baseband.items():
        power["baseband", group] = density ** 2
    groups, by_block = {}, {}
    for (block, group), value in power.items():
        groups[group] = groups.get(group, 0.0) + value
        by_block[block] = by_block.get(block, 0.0) + value

    parts = {"chopped": to_af * folded,
             "straight": to_af * np.sqrt(sum(straight.values())),
             "baseband": to_af * np.sqrt(sum(density ** 2 for density in baseband.values()))}
    return {"noise": float(np.sqrt(sum(value ** 2 for value in parts.values()))),
            "parts": parts,
            "harmonics_summed": last,
            "groups": {group: float(to_af * np.sqrt(value)) for group, value in groups.items()},
            "blocks": {block: float(to_af * np.sqrt(value)) for block, value in by_block.items()}}


def ota_offset(node_v, output_v, ota):
    """An OTA's input offset from its summing node and output, both from vcm.

    With out - vcm = A (vcm + e - v_node), the offset e is the summing
    node's deviation with the output at vcm.
    """
    return node_v + output_v / np.real(ota)


def clock_offset(harmonics, parasitic_f, coupling, clock, commutation_s, carrier_hz):
    """Mean of the commutator output from the clock's coupling into sense, in V.

    coupling is the current into sense per V of clock and clock the clock's
    own phasor, both at the odd harmonics. The square wave of the commutator
    keeps (1 / (pi k)) Re(X e^(j k w t_c)) of a difference X at harmonic k.
    """
    odd = np.round(harmonics.frequency / carrier_hz)
    post_out = harmonics.sense_to_post_out(parasitic_f) * np.asarray(coupling) * np.asarray(clock)
    difference = post_out * (1 - harmonics.inverter_gain)
    turn = np.exp(2j * np.pi * odd * carrier_hz * commutation_s)
    return float(np.sum(np.real(difference * turn) / (np.pi * odd)))


def output_offset(post_dc, inverter_dc, charge_out_v, post_offset_v, inverter_offset_v,
                  injection_v, clock_v, follower_v, lowpass_dc):
    """Output offset in V, by part.

    The charge amplifier's output offset and the gain stage's own reach
    pa_out, and from there the half sum only through the inverting copy's
    gain error (1 + H)/2. The copy's own offset, the commutator's injection
    and the rectified clock reach the low-pass input as they are, and the
    follower adds its own after it. post_dc and inverter_dc are the stages
    at DC.
    """
    post_out = np.real(post_dc.gain * charge_out_v + post_dc.noise_gain * post_offset_v)
    return {"leak": lowpass_dc * post_out * np.real(1 + inverter_dc.gain) / 2,
            "inverter": lowpass_dc * np.real(inverter_dc.noise_gain * inverter_offset_v) / 2,
            "injection": lowpass_dc * injection_v,
            "clock": lowpass_dc * clock_v,
            "follower": follower_v}
