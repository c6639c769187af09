"""Explicit pin table of each slice: LEF DIRECTION and USE per port, never guessed from names.

Each entry follows the cell's hand-written CDL (cells/<cell>/<cell>.cdl) and its notes:

* bias_ref: R1 from VCC feeds the diode QD whose collector-base node is VB; VB leaves the cell
  to the tail devices' bases, so it is an analog OUTPUT. VCC and GND are the rails.
* cml_latch: D/DB (level 1) and CK/CKB (level 2) are driven from outside: INPUT; Q/QB are the
  load resistors' ends: OUTPUT; VB is the tail device's base, fed by bias_ref: analog INPUT.

A cell that is not in the table, or a label that is not in its entry, is an error for the LEF
writer; the views gate besides checks that the table's pins are the CDL's .SUBCKT ports.
"""
from __future__ import annotations

# name -> (DIRECTION, USE)
PINS: dict[str, dict[str, tuple[str, str]]] = {
    "bias_ref": {
        "VCC": ("INOUT", "POWER"),
        "GND": ("INOUT", "GROUND"),
        "VB": ("OUTPUT", "ANALOG"),
    },
    "cml_latch": {
        "D": ("INPUT", "SIGNAL"),
        "DB": ("INPUT", "SIGNAL"),
        "CK": ("INPUT", "SIGNAL"),
        "CKB": ("INPUT", "SIGNAL"),
        "Q": ("OUTPUT", "SIGNAL"),
        "QB": ("OUTPUT", "SIGNAL"),
        "VB": ("INPUT", "ANALOG"),
        "VCC": ("INOUT", "POWER"),
        "GND": ("INOUT", "GROUND"),
    },
}

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "ANALOG")


class PinTableError(RuntimeError):
    pass


def pin_table(cell: str) -> dict[str, tuple[str, str]]:
    if cell not in PINS:
        raise PinTableError(f"no pin table for cell '{cell}' (lodeslice/views/pins.py)")
    return PINS[cell]
