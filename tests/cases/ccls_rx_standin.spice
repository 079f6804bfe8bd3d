* stand-in for ccls_rx: a behavioural latch that the bursts set and reset and a fast enough ramp flips
.param trip_rise_vns = 40
.param trip_fall_vns = 60
.param iq_high_ua = 120
.param iq_low_ua = 80

.subckt ccls_rx VPS VPR VCC GND VDDH VSSH OUT

* capacitors and their top-plate loads
cset VPS XSET 100f
crst VPR XRST 100f
ccm VCC XCM 200f
rset XSET VSSH 100
rrst XRST VSSH 100
rcm XCM VSSH 50

* slew of VSSH in V/ns, and the burst edges with the ramp cancelled
bslew SLEW GND v = (v(VSSH) - v(XCM)) / 10p / 1e9
bset SET VSSH v = v(VDDH, VSSH) * (abs(v(XSET) - v(XCM)) > 0.05 || v(SLEW) < -trip_fall_vns ? 1 : 0)
breset RESET VSSH v = v(VDDH, VSSH) * (abs(v(XRST) - v(XCM)) > 0.05 || v(SLEW) > trip_rise_vns ? 1 : 0)

* latch state from 0 to 1, regenerating towards either end
cstate STATE GND 10f
bstate GND STATE i = 1m * (v(SET, VSSH) / v(VDDH, VSSH) * (1 - v(STATE)) - v(RESET, VSSH) / v(VDDH, VSSH) * v(STATE)) + 2m * v(STATE) * (1 - v(STATE)) * (v(STATE) - 0.5)
rstate STATE GND 1g

bout OUT VSSH v = v(STATE) * v(VDDH, VSSH)

* decision nodes and detector outputs of each path, following its detector
xset SET VDDH VSSH standin_path
xrst RESET VDDH VSSH standin_path
bload VDDH VSSH i = 1u * (iq_low_ua + (iq_high_ua - iq_low_ua) * v(STATE))
.ends

.subckt standin_path DET VDDH VSSH
bset1 SET1 VSSH v = 0.05 * v(VDDH, VSSH) + 0.9 * v(DET, VSSH)
bset2 SET2 VSSH v = 0.95 * v(VDDH, VSSH) - 0.9 * v(DET, VSSH)
bd1 D1 VSSH v = v(DET, VSSH)
bd2 D2 VSSH v = v(DET, VSSH)
.ends
