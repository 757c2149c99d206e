* SUPPLIES
* ramp_start and ramp_time move the supplies' turn-on; with the defaults they stand at their level from t = 0.
.param ramp_start=1n ramp_time=1n supply_at_zero=1
vavdd avdd 0 pwl(0 {supply_at_zero*vdd} {ramp_start} {supply_at_zero*vdd} {ramp_start+ramp_time} {vdd})
vdvdd dvdd 0 pwl(0 {supply_at_zero*dvdd} {ramp_start} {supply_at_zero*dvdd} {ramp_start+ramp_time} {dvdd})
vvss vss 0 0

* REFERENCE THROUGH 1 KOHM
vref vref_source 0 0.5
rref vref_source vref 1k

* CLOCK, 20 MHZ, 200 PS EDGES THROUGH 50 OHM
vclk clk_source 0 pulse(0 {dvdd} 0 200p 200p 24.8n 50n)
rclk clk_source clk 50

* OUTPUT LOADS
rloadp ioutp vss 500
cloadp ioutp vss 2p
rloadn ioutn vss 500
cloadn ioutn vss 2p
