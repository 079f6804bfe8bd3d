# the transmitter of the plan: bursts of four pulses, 0.625 ns high and low, edges of 100 ps from 10 to 90 %
PULSES = 4
PULSE_NS = 0.625
EDGE_NS = 0.125

# the floating domain swings between 0 V and 9 V
SWING_V = 9.0
