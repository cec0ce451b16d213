"""What the characteriser measures, in ps, fF, fJ and nW, before any Liberty unit."""

from dataclasses import dataclass, field


@dataclass
class Table:
    """Values over input transition (index_1, ps) and output load (index_2, fF), values[i][j]."""

    index_1: list
    index_2: list
    values: list


@dataclass
class Arc:
    """One related pin to one output: the four NLDM tables and the internal energy per edge.

    rise and fall name the output edge, as Liberty does. An arc without when holds, at each point,
    the largest delay, transition and energy over its side states; one with when holds that one
    side state.
    """

    related_pin: str
    timing_sense: str                 # positive_unate, negative_unate or non_unate
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_energy: Table                # fJ, supply energy less the load's C V^2 and the leakage
    fall_energy: Table
    when: str = ""                    # Liberty boolean of the side inputs, or "" for every side state


@dataclass
class InputPin:
    name: str
    rise_capacitance: float           # fF, charge over swing on a rising input
    fall_capacitance: float

    @property
    def capacitance(self):
        return max(self.rise_capacitance, self.fall_capacitance)


@dataclass
class Leakage:
    when: str                         # Liberty boolean of the input state, A or !A
    value: float                      # nW


@dataclass
class Cell:
    name: str
    area: float                       # um^2, from the LEF SIZE
    inputs: list                      # InputPin
    output: str
    function: str                     # Liberty boolean from our DC runs
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    seconds: float = 0.0
