import sys

from layout import rows
from layout.rows import Device, Row

PFETS = (
    Device("MSIP", "SETB", "SET", "VDDH"),
    Device("MSMP1", "SM1", "SETB", "VDDH"),
    Device("MSMP2", "SETM", "POR", "SM1"),
    Device("MBP1", "B1", "SETM", "VDDH"),
    Device("MBP2", "QB", "Q", "B1"),
    Device("MQP3", "Q", "QB", "Q2"),
    Device("MQP2", "Q2", "POR", "Q1"),
    Device("MQP1", "Q1", "RESET", "VDDH"),
    Device("MO1P", "OUTB", "Q", "VDDH"),
    Device("MO2P", "OUT", "OUTB", "VDDH"),
)

NFETS = (
    Device("MSIN", "SETB", "SET", "VSSH"),
    Device("MSMN1", "SETM", "SETB", "VSSH"),
    Device("MSMN2", "SETM", "POR", "VSSH"),
    Device("MBN1", "QB", "SETM", "VSSH"),
    Device("MBN2", "QB", "Q", "VSSH"),
    Device("MQN3", "Q", "QB", "VSSH"),
    Device("MQN2", "Q", "POR", "VSSH"),
    Device("MQN1", "Q", "RESET", "VSSH"),
    Device("MO1N", "OUTB", "Q", "VSSH"),
    Device("MO2N", "OUT", "OUTB", "VSSH"),
)

CELL = rows.Cell("latch", (Row("nfet", NFETS), Row("pfet", PFETS)))

if __name__ == "__main__":
    rows.main(CELL, sys.argv)
