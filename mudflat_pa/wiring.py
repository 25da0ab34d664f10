"""Series inductance of drawn wires and buses, which capacitance-only extraction leaves out."""
import math

PH_PER_UM = 0.5


def tapped_inductance(feed, taps, ph_per_um=PH_PER_UM):
    """Inductance in pH of a straight bus fed at one point, with equal currents leaving at the taps.

    Each segment counts by the square of the share of the current that it carries, so a bus fed
    at one end and tapped evenly comes to about a third of its end-to-end inductance.
    """
    taps = [float(tap) for tap in taps]
    if not taps:
        raise ValueError("a bus needs at least one tap")
    if not all(math.isfinite(value) for value in [feed, ph_per_um, *taps]) or ph_per_um <= 0:
        raise ValueError(f"bad bus geometry: feed {feed}, taps {taps}, {ph_per_um} pH/um")
    energy = 0.0
    for side in (-1, 1):
        distances = sorted(side * (tap - feed) for tap in taps if side * (tap - feed) > 0)
        position = 0.0
        for index, distance in enumerate(distances):
            share = (len(distances) - index) / len(taps)
            energy += ph_per_um * (distance - position) * share ** 2
            position = distance
    return energy
