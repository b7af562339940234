* Pins of the converter written to record.txt for the post script
.save v(xdut.trk_top) v(inp) v(inn) v(slow) v(valid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.control
set wr_singlescale
set wr_vecnames
run
let sample = v(xdut.trk_top)
let inp = v(inp)
let inn = v(inn)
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
wrdata record.txt sample inp inn slow valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
.endc
