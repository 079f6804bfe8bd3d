- cmti_vns: 50
- capacitor_ff: 100
