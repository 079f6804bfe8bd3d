import sys

from layout import rows
from layout.rows import Device, Matched, Row

# the diode of each mirror holds four finger pairs about the output's one, with a
# dummy finger at each end (M1 and M5 lettered A, M2 and M6 B)
MIRROR_PATTERN = "D AAAA BB AAAA D"

PFETS = (
    Device("MCP", "VDDH", "VBP", "VDDH"),
    Device("MRA", "VBN", "PB", "VDDH"),
    Device("MRP", "VBP", "VBP", "XR"),
    Device("MPI", "A2", "VBP", "X"),
    Matched((Device("M1", "A1", "A1", "VDDH"), Device("M2", "SET1", "A1", "VDDH")), MIRROR_PATTERN),
    Device("MUP", "SET2", "PB", "VDDH"),
    Device("MB1P", "SET1B", "SET1", "VDDH"),
    Device("MB2P", "D1", "SET1B", "VDDH"),
    Device("MIP", "D2", "SET2", "VDDH"),
    Device("MOP1", "O1", "D1", "VDDH"),
    Device("MOP2", "DETB", "D2", "O1"),
    Device("MOIP", "DET", "DETB", "VDDH"),
)

NFETS = (
    Device("MCN", "VSSH", "VBN", "VSSH"),
    Device("MRB", "VBP", "NB", "VSSH"),
    Device("MRX", "XR", "XR", "VSSH"),
    Device("MRN", "VBN", "VBN", "XR"),
    Device("MNI", "A1", "VBN", "X"),
    Matched((Device("M5", "A2", "A2", "VSSH"), Device("M6", "SET2", "A2", "VSSH")), MIRROR_PATTERN),
    Device("MDN", "SET1", "NB", "VSSH"),
    Device("MB1N", "SET1B", "SET1", "VSSH"),
    Device("MB2N", "D1", "SET1B", "VSSH"),
    Device("MIN", "D2", "SET2", "VSSH"),
    Device("MON1", "DETB", "D1", "VSSH"),
    Device("MON2", "DETB", "D2", "VSSH"),
    Device("MOIN", "DET", "DETB", "VSSH"),
)

CELL = rows.Cell("rx_path", (Row("nfet", NFETS), Row("pfet", PFETS)), probes=("SET1", "SET2", "D1", "D2"))

if __name__ == "__main__":
    rows.main(CELL, sys.argv)
