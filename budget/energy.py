"""Lane energy by block"""
from benches import measure

# Lane supply sources: name, rail and the blocks that each one feeds
SUPPLIES = [
    ("vdd_tx", "vdd", "transmitter core: serialiser planes, clock buffers, data splitters, strobe muxes"),
    ("vddq_tx", "vddq", "data legs with their pre-drivers, DQ pad"),
    ("vddq_txs", "vddq", "strobe legs with their pre-drivers, strobe pads"),
    ("vddq_rx", "vddq", "DQ termination and pad"),
    ("vddq_rxs", "vddq", "strobe terminations and pads"),
    ("vddq_rxr", "vddq", "Vref ladder"),
    ("vdd_rx", "vdd", "receiver core: strobe receiver, delay line, clock gate and buffer, slicers"),
]

# The lane prints its total energy per bit to 0.001 pJ
TOTAL_TOLERANCE_PJ = 1e-3


def energy_split(time, parts, start, stop, bits, total_pj, tolerance_pj=TOTAL_TOLERANCE_PJ):
    """Return each part's supply energy per bit (pJ) over [start, stop], in the order given.

    parts maps a name to the (current, voltage) of its own supply source, the current as the source delivers
    it. The split fails unless its parts add up to the lane's total within tolerance_pj, so a source left out
    or counted twice, or a window other than the total's, stops the bench.
    """
    if not parts:
        raise ValueError("no supply parts given")
    split = {name: measure.energy_pj_per_bit(time, [supply], start, stop, bits) for name, supply in parts.items()}
    total = sum(split.values())
    if not abs(total - total_pj) <= tolerance_pj:
        raise RuntimeError(f"the supply parts add up to {total:.4f} pJ/bit, not the lane's {total_pj:.4f}")
    return split
