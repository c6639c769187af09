"""What each kind of logic cell does on the function stimulus (lodeslice/cells.py names the kinds).

For a kind, ``stimulus`` gives the input events of every differential input pair (by role) on the
bench's time grid (``bench.Timing``), and ``expected_changes`` the output changes that the
sequence must cause, each with its cause (the input pair whose crossing starts it), the nominal
time of that crossing and the window in which the output must cross. The analysis of a transient
(``lodeslice.sim.runs``) measures each change as a delay; a change whose output crossing is
missing is recorded as missing, and the gates fail on it (never a shorter list of delays).

* latch: data on D (bit k at bit_time(k)), the clock toggling every half period, transparent while
  the clock is 1. Even k: bit k arrives while transparent: a data change (D->Q). Odd k: bit k
  arrives while holding; the rising clock edge k makes Q take it: a clock change (CK->Q).
* buffer: data only; every change of the data moves the output (A->Q).
The previous output before bit 0 is 0 (the lead-in holds the data input at 0 for one period).
* row_ff (a negative-edge flip-flop of the kit's rows): data and clock as for a latch, the clock
  high for the first half of each period: bit k arrives a quarter period before clock edge k; at a
  falling edge (even k) Q takes it (a clock change), at a rising edge (odd k) Q holds.
* divider: the clock only (the sequence's bits are not used; its length sets the run). Every rising
  clock edge on the grid (odd k) changes the output, whose sense alternates from an unknown start
  (``sense`` 0: either, the analysis checks the alternation); exactly one output change lies
  between two rising edges.
"""
from __future__ import annotations

from dataclasses import dataclass

from lodeslice.sim.bench import Timing

SUPPORTED = ("latch", "buffer", "divider", "row_ff")


class KindError(RuntimeError):
    pass


@dataclass(frozen=True)
class Change:
    k: int                 # the bit (sample) index
    cause: str             # "data" or "clock": the input pair whose crossing starts the change
    t_in: float            # nominal time of that crossing
    window_end: float      # the output must cross before this
    sense: int             # +1: the output rises (to 1), -1: falls, 0: either (a divider's unknown start)


def _check(kind: str) -> None:
    if kind not in SUPPORTED:
        raise KindError(f"no function stimulus for cells of kind {kind!r} (supported: {SUPPORTED})")


def stimulus(kind: str, bits: list[int], tm: Timing) -> dict[str, tuple[int, list[tuple[float, int]]]]:
    """{role: (level at t=0, [(time, level), ...])} of each input pair's logic level."""
    _check(kind)
    if kind == "divider":
        return {"clock": (1, tm.clock_events())}
    out = {"data": (0, [(tm.bit_time(k), b) for k, b in enumerate(bits)])}
    if kind in ("latch", "row_ff"):
        out["clock"] = (1, tm.clock_events())
    return out


def expected_changes(kind: str, bits: list[int], tm: Timing) -> list[Change]:
    _check(kind)
    out = []
    if kind == "divider":
        return [Change(k, "clock", tm.edge_time(k), tm.edge_time(k + 2), 0)
                for k in range(1, len(bits), 2)]
    prev = 0
    if kind == "row_ff":
        for k in range(0, len(bits), 2):
            if bits[k] != prev:
                out.append(Change(k, "clock", tm.edge_time(k), tm.edge_time(k + 1), 1 if bits[k] else -1))
                prev = bits[k]
        return out
    for k, b in enumerate(bits):
        if b == prev:
            continue
        sense = 1 if b else -1
        if kind == "buffer" or k % 2 == 0:
            out.append(Change(k, "data", tm.bit_time(k), tm.bit_time(k + 1), sense))
        else:
            out.append(Change(k, "clock", tm.edge_time(k), tm.bit_time(k + 1), sense))
        prev = b
    return out


def delay_names(kind: str) -> dict[str, str]:
    """{cause: measured-table column} of the delays each kind reports."""
    _check(kind)
    return {"latch": {"data": "delay_ps", "clock": "ck_to_q_ps"}, "divider": {"clock": "delay_ps"},
            "row_ff": {"clock": "clk_to_q_ps"}}.get(
        kind, {"data": "delay_ps"})
