* SUPPLIES
Vddp vddp 0 {vdd}
Vddl vddl 0 {vdd}
Vddg vddg 0 {vdd}

* BIAS
Ib 0 ibias 5u
Rb ibias 0 10meg

* TOP PLATES
Vip srcp 0 dc 0.55 ac 1
Vin srcn 0 dc 0.55
Rip srcp inp 1k
Rin srcn inn 1k
XCP inp 0 cap_cmim w=36.8u l=36.8u
XCN inn 0 cap_cmim w=36.8u l=36.8u
XWP inp 0 cparasitic c=0.34p
XWN inn 0 cparasitic c=0.34p

* MODE AND CLOCK
Vmode modesrc 0 dc 0
Rmode modesrc mode 50
Vclk clksrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
Rclk clksrc clk 50

* COMPARATOR
Xpre vddp 0 ibias mode inp inn op on preamp
Xsa vddl 0 clk op on q qb strongarm

* LOGIC LOAD
* q meets twelve gate inputs in the synthesized control. The same cells load it here, each on the
* same pin, with their other inputs high so that every one of them switches.
Xload0 y0 q vddg 0 sg13g2_inv_1
Xload1 y1 q vddg vddg 0 sg13g2_and2_1
Xload2 y2 q vddg vddg 0 sg13g2_nand2_1
Xload3 y3 q vddg vddg vddg 0 sg13g2_nand3_1
Xload4 y4 q vddg vddg vddg 0 sg13g2_nand3_1
Xload5 y5 q vddg vddg vddg 0 sg13g2_nand3_1
Xload6 y6 q vddg vddg vddg 0 sg13g2_nand3_1
Xload7 y7 q vddg vddg vddg 0 sg13g2_nand3_1
Xload8 y8 q vddg vddg vddg 0 sg13g2_nand3_1
Xload9 y9 vddg q vddg vddg 0 sg13g2_nand3_1
Xload10 y10 q vddg vddg vddg vddg 0 sg13g2_nand4_1
Xload11 y11 vddg vddg q vddg vddg 0 sg13g2_nand4_1

* The SR latch would otherwise start undetermined, so q is released from 0 and a
* rising edge is always there for the resolving time.
.ic v(q)=0 v(qb)={vdd}
