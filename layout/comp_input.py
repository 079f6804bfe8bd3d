import sys

from layout import rows
from layout.rows import Device, Matched, Row

# the pfet diode MPD (A) and its copies MPS (B) and MPR (C) in finger pairs: each
# half of the row mirrors the other but for the two pairs at the middle, so MPS and
# MPR sit half a pair either side of the diode's centroid
PFET_PATTERN = ("D AABBAACCAABBAACCAABBAACCAA"
                " BBCC"
                " AACCAABBAACCAABBAACCAABBAA D")

# the nfet diode MND (A) and its copies MNS (B) and MNR (C), on the same plan
NFET_PATTERN = "D AABBAACCAA BBCC AACCAABBAA D"

PFETS = (
    Device("MRA", "VBN", "PB", "VDDH"),
    Device("MRP", "VBP", "VBP", "XR"),
    Device("MPI", "NC", "VBP", "XC"),
    Device("MPU", "VKN", "PB", "VDDH"),
    Device("MPK", "PC", "VKP", "PD"),
    Matched((Device("MPD", "PD", "PC", "VDDH"), Device("MPS", "ASET1", "PC", "VDDH"),
             Device("MPR", "ARST1", "PC", "VDDH")), PFET_PATTERN),
    Device("MPA", "PA", "PA", "VDDH"),
    Device("MPB", "VKP", "VKP", "PA"),
)

NFETS = (
    Device("MRB", "VBP", "NB", "VSSH"),
    Device("MRX", "XR", "XR", "VSSH"),
    Device("MRN", "VBN", "VBN", "XR"),
    Device("MNK", "NC", "VKN", "ND"),
    Device("MNI", "PC", "VBN", "XC"),
    Matched((Device("MND", "ND", "NC", "VSSH"), Device("MNS", "ASET2", "NC", "VSSH"),
             Device("MNR", "ARST2", "NC", "VSSH")), NFET_PATTERN),
    Device("MNB", "VKN", "VKN", "NA"),
    Device("MNA", "NA", "NA", "VSSH"),
    Device("MNU", "VKP", "NB", "VSSH"),
    Device("MCN", "VSSH", "VBN", "VSSH"),
    Device("MCKN", "VSSH", "VKN", "VSSH"),
)

# the pfet decoupling of VBP and VKP faces its own channel above the active rows
DECOUPLING = (
    (Device("MCP", "VDDH", "VBP", "VDDH"),),
    (Device("MCKP", "VDDH", "VKP", "VDDH"),),
)

CELL = rows.Cell("comp_input", (Row("nfet", NFETS), Row("pfet", PFETS),
                                Row("pfet", DECOUPLING[0]), Row("pfet", DECOUPLING[1])),
                 probes=("PC", "NC"))

if __name__ == "__main__":
    rows.main(CELL, sys.argv)
