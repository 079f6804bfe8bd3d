import sys

from layout import rows
from layout.rows import Device, Row

PFETS = (
    Device("MRP", "PL", "PL", "VDDH"),
    Device("MTP", "T", "PL", "VDDH"),
    Device("MKP", "T", "A", "VDDH"),
    Device("MI1P", "A", "T", "VDDH"),
    Device("MCA", "VDDH", "A", "VDDH"),
    Device("MI2P", "B", "A", "VDDH"),
    Device("MI3P", "POR", "B", "VDDH"),
)

NFETS = (
    Device("MRN", "D", "NB", "VSSH"),
    Device("MRE", "PL", "A", "D"),
    Device("MCT", "VSSH", "T", "VSSH"),
    Device("MI1N", "A", "T", "VSSH"),
    Device("MI2N", "B", "A", "VSSH"),
    Device("MCB", "VSSH", "B", "VSSH"),
    Device("MI3N", "POR", "B", "VSSH"),
)

CELL = rows.Cell("por", (Row("nfet", NFETS), Row("pfet", PFETS)))

if __name__ == "__main__":
    rows.main(CELL, sys.argv)
