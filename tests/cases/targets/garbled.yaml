cmti_vns: 50
supply_v: [1.6, 1.98
