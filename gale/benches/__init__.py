from gale.benches.pins import PinBenches
from gale.benches.sweeps import SweepBenches
from gale.benches.three_state import ThreeStateBenches


class Bench(PinBenches, SweepBenches, ThreeStateBenches):
    """Every bench kind for one kit, corner and build: pin capacitance, sweeps and playback, and the
    three-state benches. They share the ngspice runner and the cache of gale/bench.py."""
