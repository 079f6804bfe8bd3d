cmti_vns: 50
supply_v: [1.65, 1.95]
temperature_c: [-20, 100]
capacitor_ff: 100
