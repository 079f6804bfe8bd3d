import sys

from layout import rows
from layout.rows import Device, Resistor, Row

# RB lies along the nfet row, and the unit diodes sit beside the mirrors they feed
PFETS = (
    Device("MCP", "VDDH", "PB", "VDDH"),
    Device("MPB", "PB", "PB", "VDDH"),
    Device("MPM", "NB", "PB", "VDDH"),
    Device("MSIP", "E", "F", "VDDH"),
    Device("MCF", "VDDH", "F", "VDDH"),
    Device("MSW", "F", "E", "VDDH"),
)

NFETS = (
    Resistor("RB", "RS", "VSSH"),
    Device("MNK", "PB", "NB", "RS"),
    Device("MNB", "NB", "NB", "VSSH"),
    Device("MCN", "VSSH", "NB", "VSSH"),
    Device("MSN", "F", "NB", "VSSH"),
    Device("MSJ", "PB", "F", "VSSH"),
    Device("MSIN", "E", "F", "VSSH"),
    Device("MCE", "VSSH", "E", "VSSH"),
)

CELL = rows.Cell("bias", (Row("nfet", NFETS), Row("pfet", PFETS)))

if __name__ == "__main__":
    rows.main(CELL, sys.argv)
