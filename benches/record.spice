* Pins of the converter written to record.txt for the post script
.save v(xdut.trk_top) v(slow) v(valid)
+ v(in0p) v(in0n) v(in1p) v(in1n) v(in2p) v(in2n) v(in3p) v(in3n)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout_chan0) v(dout_chan1)
.control
set wr_singlescale
set wr_vecnames
run
let sample = v(xdut.trk_top)
let in0p = v(in0p)
let in0n = v(in0n)
let in1p = v(in1p)
let in1n = v(in1n)
let in2p = v(in2p)
let in2n = v(in2n)
let in3p = v(in3p)
let in3n = v(in3n)
let slow = v(slow)
let valid = v(valid)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
let dout8 = v(dout8)
let dout9 = v(dout9)
let dout_chan0 = v(dout_chan0)
let dout_chan1 = v(dout_chan1)
wrdata record.txt sample in0p in0n in1p in1n in2p in2n in3p in3n slow valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout_chan0 dout_chan1
.endc
