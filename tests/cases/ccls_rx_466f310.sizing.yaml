# Hand-written first sizing of ccls_rx. ortolan-sizer will generate this
# file once the sizing tool exists; until then it is edited by hand and is
# the one source of device sizes for the netlists and the layouts.
kit: sky130A

# k: output to diode width of both mirrors; m: CCM / CSET;
# copy: (1 + e) / m, the ratio of each compensation copy to its diode
ratios:
  mirror_k: 0.375
  ccm_m: 2
  copy: 0.5
  copy_error_e: 0.0

# the bias generator gives unit_ua in one unit device of each polarity
currents:
  unit_ua: 5
  unit_nfet: {model: nfet_01v8, w_um: 1, l_um: 1}
  unit_pfet: {model: pfet_01v8_lvt, w_um: 3, l_um: 1}
  idwn_ua: 40
  iup_ua: 40

capacitors:
  unit: {model: cap_mim_m3_1, w_um: 4.8, l_um: 4.8}
  cset_units: 2
  crst_units: 2
  ccm_units: 4
  dummy_units: 16

cells:
  rx_path:
    # class-AB input stage, injection at X
    MNI: {model: nfet_01v8_lvt, w_um: 20, l_um: 0.15, nf: 4}
    MPI: {model: pfet_01v8_lvt, w_um: 40, l_um: 0.35, nf: 8}
    # replica of the input stage and its decoupling
    MRA: {model: pfet_01v8_lvt, w_um: 6, l_um: 1, nf: 2}
    MRN: {model: nfet_01v8_lvt, w_um: 5, l_um: 0.15, nf: 1}
    MRX: {model: nfet_01v8_lvt, w_um: 1, l_um: 0.5, nf: 1}
    MRP: {model: pfet_01v8_lvt, w_um: 10, l_um: 0.35, nf: 2}
    MRB: {model: nfet_01v8, w_um: 1, l_um: 1, nf: 1}
    MCN: {model: nfet_01v8, w_um: 24, l_um: 2, nf: 4}
    MCP: {model: pfet_01v8_lvt, w_um: 42, l_um: 4, nf: 6}
    # mirrors
    M1: {model: pfet_01v8_lvt, w_um: 40, l_um: 0.5, nf: 8}
    M2: {model: pfet_01v8_lvt, w_um: 15, l_um: 0.5, nf: 3}
    M5: {model: nfet_01v8_lvt, w_um: 20, l_um: 0.35, nf: 8}
    M6: {model: nfet_01v8_lvt, w_um: 7.5, l_um: 0.35, nf: 3}
    # hold sources IDWN and IUP
    MDN: {model: nfet_01v8, w_um: 8, l_um: 1, nf: 8}
    MUP: {model: pfet_01v8_lvt, w_um: 24, l_um: 1, nf: 8}
    # low-threshold buffer on SET1
    MB1N: {model: nfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
    MB1P: {model: pfet_01v8, w_um: 0.42, l_um: 0.5, nf: 1}
    MB2N: {model: nfet_01v8, w_um: 1, l_um: 0.15, nf: 1}
    MB2P: {model: pfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
    # high-threshold inverter on SET2
    MIN: {model: nfet_01v8, w_um: 0.42, l_um: 0.5, nf: 1}
    MIP: {model: pfet_01v8, w_um: 4, l_um: 0.15, nf: 1}
    # or gate
    MON1: {model: nfet_01v8, w_um: 1, l_um: 0.15, nf: 1}
    MON2: {model: nfet_01v8, w_um: 1, l_um: 0.15, nf: 1}
    MOP1: {model: pfet_01v8, w_um: 4, l_um: 0.15, nf: 1}
    MOP2: {model: pfet_01v8, w_um: 4, l_um: 0.15, nf: 1}
    MOIN: {model: nfet_01v8, w_um: 1, l_um: 0.15, nf: 1}
    MOIP: {model: pfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
  latch:
    # set masked while POR is high
    MSIP: {model: pfet_01v8, w_um: 1, l_um: 0.15, nf: 1}
    MSIN: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    MSMP1: {model: pfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
    MSMP2: {model: pfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
    MSMN1: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    MSMN2: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    # NOR latch, Q taken low by RESET or POR
    MQP1: {model: pfet_01v8, w_um: 3, l_um: 0.15, nf: 1}
    MQP2: {model: pfet_01v8, w_um: 3, l_um: 0.15, nf: 1}
    MQP3: {model: pfet_01v8, w_um: 3, l_um: 0.15, nf: 1}
    MQN1: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    MQN2: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    MQN3: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    MBP1: {model: pfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
    MBP2: {model: pfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
    MBN1: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    MBN2: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    # output buffer
    MO1P: {model: pfet_01v8, w_um: 1, l_um: 0.15, nf: 1}
    MO1N: {model: nfet_01v8, w_um: 0.5, l_um: 0.15, nf: 1}
    MO2P: {model: pfet_01v8, w_um: 4, l_um: 0.15, nf: 1}
    MO2N: {model: nfet_01v8, w_um: 2, l_um: 0.15, nf: 1}
  comp_input:
    # replica and decoupling; the replica is twice as wide as in rx_path at the same currents
    MRA: {model: pfet_01v8_lvt, w_um: 6, l_um: 1, nf: 2}
    MRN: {model: nfet_01v8_lvt, w_um: 10, l_um: 0.15, nf: 2}
    MRX: {model: nfet_01v8_lvt, w_um: 2, l_um: 0.5, nf: 1}
    MRP: {model: pfet_01v8_lvt, w_um: 20, l_um: 0.35, nf: 4}
    MRB: {model: nfet_01v8, w_um: 1, l_um: 1, nf: 1}
    MCN: {model: nfet_01v8, w_um: 48, l_um: 2, nf: 8}
    MCP: {model: pfet_01v8_lvt, w_um: 96, l_um: 4, nf: 12}
    # class-AB input stage at XC
    MNI: {model: nfet_01v8_lvt, w_um: 40, l_um: 0.15, nf: 8}
    MPI: {model: pfet_01v8_lvt, w_um: 80, l_um: 0.35, nf: 16}
    # PMOS diode with its cascode, copies into ASET1 and ARST1
    MPD: {model: pfet_01v8, w_um: 140, l_um: 0.15, nf: 28}
    MPK: {model: pfet_01v8_lvt, w_um: 120, l_um: 0.35, nf: 24}
    MPS: {model: pfet_01v8, w_um: 70, l_um: 0.15, nf: 14}
    MPR: {model: pfet_01v8, w_um: 70, l_um: 0.15, nf: 14}
    # NMOS diode with its cascode, copies into ASET2 and ARST2
    MND: {model: nfet_01v8_lvt, w_um: 60, l_um: 0.15, nf: 12}
    MNK: {model: nfet_01v8_lvt, w_um: 60, l_um: 0.15, nf: 12}
    MNS: {model: nfet_01v8_lvt, w_um: 30, l_um: 0.15, nf: 6}
    MNR: {model: nfet_01v8_lvt, w_um: 30, l_um: 0.15, nf: 6}
    # cascode gate bias: M1 and M5 replicas under one unit each
    MPA: {model: pfet_01v8_lvt, w_um: 10, l_um: 0.5, nf: 2}
    MPB: {model: pfet_01v8_lvt, w_um: 0.84, l_um: 0.5, nf: 1}
    MNU: {model: nfet_01v8, w_um: 1, l_um: 1, nf: 1}
    MCKP: {model: pfet_01v8_lvt, w_um: 126, l_um: 4, nf: 18}
    MNA: {model: nfet_01v8_lvt, w_um: 10, l_um: 0.35, nf: 2}
    MNB: {model: nfet_01v8_lvt, w_um: 0.42, l_um: 1, nf: 1}
    MPU: {model: pfet_01v8_lvt, w_um: 3, l_um: 1, nf: 1}
    MCKN: {model: nfet_01v8, w_um: 30, l_um: 4, nf: 6}
  bias:
    # core resistor (the diodes and unit mirrors take their sizes from currents)
    RB: {model: res_high_po_0p35, w_um: 0.35, l_um: 26.5, nf: 1}
    # decoupling of NB and PB
    MCN: {model: nfet_01v8, w_um: 20, l_um: 10, nf: 2}
    MCP: {model: pfet_01v8_lvt, w_um: 10, l_um: 10, nf: 1}
    # start-up latch and injector
    MSW: {model: pfet_01v8_lvt, w_um: 0.42, l_um: 20, nf: 1}
    MSIP: {model: pfet_01v8, w_um: 0.42, l_um: 0.5, nf: 1}
    MSIN: {model: nfet_01v8, w_um: 0.42, l_um: 0.5, nf: 1}
    MSJ: {model: nfet_01v8, w_um: 0.42, l_um: 1, nf: 1}
    MCF: {model: pfet_01v8, w_um: 2, l_um: 2, nf: 1}
    MCE: {model: nfet_01v8, w_um: 4, l_um: 4, nf: 1}
  por:
    # reference switch and timing node
    MRE: {model: nfet_01v8, w_um: 0.42, l_um: 0.5, nf: 1}
    MTP: {model: pfet_01v8_lvt, w_um: 0.42, l_um: 4, nf: 1}
    MCT: {model: nfet_01v8, w_um: 12, l_um: 10, nf: 1}
    MKP: {model: pfet_01v8, w_um: 0.42, l_um: 1, nf: 1}
    # output inverters, the first with a high threshold
    MI1P: {model: pfet_01v8_lvt, w_um: 2, l_um: 1, nf: 1}
    MI1N: {model: nfet_01v8, w_um: 0.42, l_um: 2, nf: 1}
    MI2P: {model: pfet_01v8, w_um: 0.84, l_um: 0.15, nf: 1}
    MI2N: {model: nfet_01v8_lvt, w_um: 0.42, l_um: 0.5, nf: 1}
    MI3P: {model: pfet_01v8_lvt, w_um: 2, l_um: 1, nf: 1}
    MI3N: {model: nfet_01v8, w_um: 0.84, l_um: 0.15, nf: 1}
    MCA: {model: pfet_01v8, w_um: 1, l_um: 1, nf: 1}
    MCB: {model: nfet_01v8, w_um: 1, l_um: 1, nf: 1}
