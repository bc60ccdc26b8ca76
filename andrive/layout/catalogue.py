from dataclasses import dataclass, field

N_WIDTH = 1.10
P_WIDTH = 2.60


@dataclass(frozen=True)
class Stage:
    fingers: int
    n_width: float = N_WIDTH
    p_width: float = P_WIDTH


@dataclass(frozen=True)
class Recipe:
    name: str
    kind: str
    ports: tuple
    function: dict = field(default_factory=dict)
    stages: tuple = ()
    sites: int = 0
    loads: tuple = ()
    balanced: bool = False
    clock: str = ""
    clear: str = ""

    @property
    def inputs(self):
        return tuple(port for port in self.ports if port not in self.function and port not in ("VDD", "VSS"))

    @property
    def outputs(self):
        return tuple(self.function)

    @property
    def inverting(self):
        return len(self.stages) % 2 == 1


# Each load index starts at 1 fF, below the least input capacitance of the library, the lower end of D's capacitance
# ranges. OpenSTA reads a table below its first load linearly along the first step, without a warning.
CELLS = (
    Recipe("hvinv_1", "chain", ("A", "Y", "VDD", "VSS"), {"Y": "!A"}, (Stage(1),),
           loads=(0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19)),
    Recipe("hvinv_2", "chain", ("A", "Y", "VDD", "VSS"), {"Y": "!A"}, (Stage(2),),
           loads=(0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.25, 0.38)),
    Recipe("hvinv_4", "chain", ("A", "Y", "VDD", "VSS"), {"Y": "!A"}, (Stage(4),),
           loads=(0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75)),
    Recipe("hvinv_8", "chain", ("A", "Y", "VDD", "VSS"), {"Y": "!A"}, (Stage(8),),
           loads=(0.001, 0.01, 0.02, 0.04, 0.1, 0.2, 0.4, 0.6, 1.0, 1.5)),
    Recipe("hvbuf_2", "chain", ("A", "X", "VDD", "VSS"), {"X": "A"}, (Stage(1), Stage(2)),
           loads=(0.001, 0.005, 0.01, 0.025, 0.05, 0.1, 0.18, 0.28, 0.42)),
    Recipe("hvbuf_4", "chain", ("A", "X", "VDD", "VSS"), {"X": "A"}, (Stage(1), Stage(4)),
           loads=(0.001, 0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85)),
    Recipe("hvbuf_8", "chain", ("A", "X", "VDD", "VSS"), {"X": "A"}, (Stage(2), Stage(8)),
           loads=(0.001, 0.01, 0.04, 0.1, 0.2, 0.4, 0.7, 1.1, 1.7)),
    # hvbuf_4 with narrower n-type fingers, for equal rise and fall at the typical corner
    Recipe("hvclkbuf_4", "chain", ("A", "X", "VDD", "VSS"), {"X": "A"}, (Stage(1, 0.95), Stage(4, 1.00)),
           loads=(0.001, 0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.55, 0.85), balanced=True),
    # master-slave flip-flop: inner devices of one narrow finger each and an output inverter of hvinv_1's size
    Recipe("hvdfrtp_1", "flop", ("D", "CLK", "RESET_B", "Q", "VDD", "VSS"), {"Q": "IQ"},
           (Stage(1, 0.60, 1.20), Stage(1)), sites=31,
           loads=(0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.19), clock="CLK", clear="RESET_B"),
    Recipe("hvtap", "tap", ("VDD", "VSS"), sites=2),
    Recipe("hvtie", "tie", ("HI", "LO", "VDD", "VSS"), {"HI": "1", "LO": "0"},
           (Stage(1, 1.00, 1.00),), sites=3),
    Recipe("hvfill_1", "fill", ("VDD", "VSS"), sites=1),
    Recipe("hvfill_2", "fill", ("VDD", "VSS"), sites=2),
)

BY_NAME = {recipe.name: recipe for recipe in CELLS}


def widest():
    stages = [stage for recipe in CELLS for stage in recipe.stages]
    return max(s.n_width for s in stages), max(s.p_width for s in stages)
