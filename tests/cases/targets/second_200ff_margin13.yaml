# the second target with every transient and quasi-static row at the margin
# that was the default before the margins followed the model's error
cmti_vns: 30
supply_v: [1.6, 1.98]
temperature_c: [-40, 125]
capacitor_ff: 200
margin: 1.3
cmti_margin: 1.3
delay_margin: 1.3
iq_margin: 1.05
