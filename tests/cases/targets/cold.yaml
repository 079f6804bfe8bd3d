cmti_vns: 50
supply_v: [1.6, 1.98]
temperature_c: [-20, 125]
capacitor_ff: 100
