"""The timing arcs etwave characterises, and what a characterisation of one arc gives.

An Arc is derived from a cell's logic (etwave.derive, from the typed model of
etwave.logic); nothing here is listed per cell.  Its key, (pin, related_pin,
timing_type, when), is the key by which results are merged and written.

Delay arcs carry what their stimulus needs, all from evaluating the cell's
expressions: the related pin's edge that makes the output switch, the output
edges the arc has, the input whose value a clock edge captures, and the level of
every other input while the arc is measured.  Constraint arcs (setup, hold,
recovery, removal, non_seq, min_pulse_width) are derived with their keys only;
etwave.constraint derives each one's probe stimulus from the cell's logic and characterises
it (etwave.constraint.ConstraintTable).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

DELAY_TYPES = ("rising_edge", "falling_edge", "clear", "preset", "combinational")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                    "non_seq_setup_rising", "non_seq_setup_falling",
                    "non_seq_hold_rising", "non_seq_hold_falling", "min_pulse_width")
SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rise", "fall")
# NLDM quantities of an output edge, in Liberty's names.
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                      # the output pin (delay arcs) or the constrained pin (constraints)
    related_pin: str
    timing_type: str              # Liberty's timing_type
    timing_sense: str | None = None   # delay arcs: positive_unate, negative_unate or non_unate
    when: str | None = None       # Liberty when string, e.g. "SCE" or "!SCE"; None: unconditional
    sdf_cond: str | None = None   # Liberty sdf_cond for a conditional arc, e.g. "SCE == 1'b1"
    # ---- stimulus of a delay arc, from the cell's logic
    related_edge: str | None = None        # 'rise'/'fall': the related pin's edge that switches the output
    out_edges: tuple[str, ...] = ()        # output edges of the arc: ('rise', 'fall'), ('fall',) or ('rise',)
    data_pin: str | None = None            # clock arcs: the input whose value the edge captures
    side_inputs: tuple[tuple[str, int], ...] = ()   # (pin, 0/1) of every other input, sorted by pin
    default_of: tuple[str, ...] = ()       # the unconditional arc of a cell that also has conditional
    #                                        arcs of this key: the when strings it stands for
    states: tuple[tuple[str, tuple[tuple[str, int], ...]], ...] = ()
    #   (output edge, side-input levels) of every state of the logic in which the arc happens
    #   (etwave.derive); each is measured and the table holds the worst (the largest delay and
    #   the largest transition at each point).  Empty: side_inputs alone, for every edge.

    @property
    def key(self) -> tuple[str, str, str, str | None]:
        return (self.pin, self.related_pin, self.timing_type, self.when)

    @property
    def is_delay(self) -> bool:
        return self.timing_type in DELAY_TYPES

    @property
    def label(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type}{w}"

    def side(self) -> dict[str, int]:
        return dict(self.side_inputs)

    def states_of(self, edge: str) -> list[dict[str, int]]:
        """The side-input levels of every state in which the arc's ``edge`` output edge is
        measured (the first is side_inputs where that state gives the edge)."""
        got = [dict(s) for e, s in self.states if e == edge]
        return got or [self.side()]


@dataclass
class ArcResult:
    """The tables and waveforms of one delay arc (library units), on index_1 (the related
    pin's transition) x index_2 (the output load)."""
    arc: Arc
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, np.ndarray] = field(default_factory=dict)   # EDGE_TABLES names -> (n1, n2)
    ecsm: dict[str, np.ndarray] = field(default_factory=dict)     # 'rise'/'fall' -> (n1, n2, nv)
    ecsm_fractions: dict[str, tuple[float, ...]] = field(default_factory=dict)  # 'rise'/'fall' -> nv
    # an arc measured in several states (Arc.states): per output edge, the states in the order
    # measured and, per grid point, the index of the one whose delay (and waveform) was taken
    states: dict[str, list[tuple[tuple[str, int], ...]]] = field(default_factory=dict)
    state_pick: dict[str, np.ndarray] = field(default_factory=dict)   # 'rise'/'fall' -> (n1, n2) int


@dataclass(frozen=True)
class PinCap:
    """Input pin capacitance (library capacitance unit) measured with the cell in a stated state."""
    cell: str
    pin: str
    rise: float                   # rise_capacitance: charge into the pin over a rising ramp / VDD
    fall: float                   # fall_capacitance: the same over a falling ramp
    state: str                    # the other inputs' levels and the stored state, in words
    rise_range: tuple[float, float] | None = None   # rise_capacitance_range (min, max), if measured
    fall_range: tuple[float, float] | None = None   # fall_capacitance_range (min, max)

    @property
    def capacitance(self) -> float:
        """Liberty's capacitance: the mean of rise and fall (no worst case is taken)."""
        return 0.5 * (self.rise + self.fall)
