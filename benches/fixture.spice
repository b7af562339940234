* Converter with its sources through their impedances and its outputs loaded

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vreft_src reft_src 0 0.95
rreft reft_src vreft 200
vrefb_src refb_src 0 0.15
rrefb refb_src vrefb 200
vcm_src cm_src 0 0.55
rvcm cm_src vcm 200
ibias_src vdd ibias dc 5u
ribias vdd ibias 10meg

* CLOCK AND CONTROL PINS
* duty is the high share of the clock, the half in which the array and the preamp settle
.param duty=0.5
vclk_src clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {duty*tclk-0.5n} {tclk})
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 0 {trst} 0 {trst+0.5n} {vdd})
rrst rst_src rst_n 50
rslow slow_src slow 50
rchan0 chan0_src chan0 50
rchan1 chan1_src chan1 50
rscan scan_src scan 50

* INPUT LEGS
* Every channel has its own source; a deck drives in0p to in3n.
rin0p in0p ch0p 1k
rin0n in0n ch0n 1k
rin1p in1p ch1p 1k
rin1n in1n ch1n 1k
rin2p in2p ch2p 1k
rin2n in2n ch2n 1k
rin3p in3p ch3p 1k
rin3n in3n ch3n 1k

* CONVERTER
xdut vdd 0 ch0p ch0n ch1p ch1n ch2p ch2n ch3p ch3n vreft vrefb vcm ibias clk rst_n slow chan0 chan1 scan
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid dout_chan0 dout_chan1 alpsar

* OUTPUT LOADS
* A separate supply keeps the load inverters out of i(vsupply)
vload vddload 0 {vdd}
xload0 load0 dout0 vddload 0 sg13g2_inv_1
xload1 load1 dout1 vddload 0 sg13g2_inv_1
xload2 load2 dout2 vddload 0 sg13g2_inv_1
xload3 load3 dout3 vddload 0 sg13g2_inv_1
xload4 load4 dout4 vddload 0 sg13g2_inv_1
xload5 load5 dout5 vddload 0 sg13g2_inv_1
xload6 load6 dout6 vddload 0 sg13g2_inv_1
xload7 load7 dout7 vddload 0 sg13g2_inv_1
xload8 load8 dout8 vddload 0 sg13g2_inv_1
xload9 load9 dout9 vddload 0 sg13g2_inv_1
xloadv loadv valid vddload 0 sg13g2_inv_1
xloadc0 loadc0 dout_chan0 vddload 0 sg13g2_inv_1
xloadc1 loadc1 dout_chan1 vddload 0 sg13g2_inv_1

.options method=gear reltol=1e-4

* OPERATING POINT
* The top plates and the plates behind open switches have no DC path, and at
* ss_cold every stepping method diverged to NaN. A 1 TOhm shunt on every node
* leaks under a picoampere a node, and also lets the kit-cell control pass the
* slow edge of its gated slot clock. The SR latch behind the StrongARM would sit
* at its metastable point, so the nodeset starts it resolved.
.options rshunt=1e12
.nodeset v(xdut.cmp)=0 v(xdut.xcore.cmpb)={vdd}
