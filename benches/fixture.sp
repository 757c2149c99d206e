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

* REFERENCE SELECT AND TRIM, STATIC INPUTS THROUGH 1 KOHM
* refsel = 1 selects the on-chip bandgap; trim is the code on TRIM[6:0]
.param refsel=0 trim=64
vrefsel refsel_source 0 {refsel*dvdd}
rrefsel refsel_source refsel 1k
.func trimbit(c, b) {floor(c/2**b) - 2*floor(c/2**(b+1))}
vtrim0 trim0_source 0 {dvdd*trimbit(trim, 0)}
vtrim1 trim1_source 0 {dvdd*trimbit(trim, 1)}
vtrim2 trim2_source 0 {dvdd*trimbit(trim, 2)}
vtrim3 trim3_source 0 {dvdd*trimbit(trim, 3)}
vtrim4 trim4_source 0 {dvdd*trimbit(trim, 4)}
vtrim5 trim5_source 0 {dvdd*trimbit(trim, 5)}
vtrim6 trim6_source 0 {dvdd*trimbit(trim, 6)}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rtrim5 trim5_source trim5 1k
rtrim6 trim6_source trim6 1k
