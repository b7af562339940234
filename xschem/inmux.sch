v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -220 0 0 {name=p3 lab=en0}
C {ipin.sym} -100 -200 0 0 {name=p4 lab=en1}
C {ipin.sym} -100 -180 0 0 {name=p5 lab=en2}
C {ipin.sym} -100 -160 0 0 {name=p6 lab=en3}
C {iopin.sym} -100 -140 0 0 {name=p7 lab=ch0}
C {iopin.sym} -100 -120 0 0 {name=p8 lab=ch1}
C {iopin.sym} -100 -100 0 0 {name=p9 lab=ch2}
C {iopin.sym} -100 -80 0 0 {name=p10 lab=ch3}
C {iopin.sym} -100 -60 0 0 {name=p11 lab=vin}
T {FOUR-CHANNEL INPUT MULTIPLEXER, ONE SIDE} -100 -380 0 0 0.2 0.2 {}
C {bootstrap_mux.sym} 200 100 0 0 {name=xboot0}
T {follows its own channel pin, so the gate is the channel plus the boost} 120 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 70 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 90 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 70 0 0 {name=l102 sig_type=std_logic lab=en0}
C {lab_pin.sym} 280 110 0 0 {name=l103 sig_type=std_logic lab=ch0}
C {lab_pin.sym} 280 130 0 0 {name=l104 sig_type=std_logic lab=vg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MSW0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {6u for at most 250 Ohm at ss_cold over 0.15 to 0.95 V: 226 Ohm in the inmux bench (schematic), where 5u gave 263 Ohm; body at vss} 660 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l105 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 100 0 0 {name=l106 sig_type=std_logic lab=vg0}
C {lab_pin.sym} 620 130 0 0 {name=l107 sig_type=std_logic lab=ch0}
C {lab_pin.sym} 620 100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 100 0 0 {name=CPCH0 model=cparasitic C=10f spiceprefix=X}
T {wire from the channel pin} 900 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 70 0 0 {name=l109 sig_type=std_logic lab=ch0}
C {lab_pin.sym} 860 130 0 0 {name=l110 sig_type=std_logic lab=vss}
C {bootstrap_mux.sym} 200 320 0 0 {name=xboot1}
T {follows its own channel pin, so the gate is the channel plus the boost} 120 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 290 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 310 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 290 0 0 {name=l113 sig_type=std_logic lab=en1}
C {lab_pin.sym} 280 330 0 0 {name=l114 sig_type=std_logic lab=ch1}
C {lab_pin.sym} 280 350 0 0 {name=l115 sig_type=std_logic lab=vg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MSW1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {6u for at most 250 Ohm at ss_cold over 0.15 to 0.95 V: 226 Ohm in the inmux bench (schematic), where 5u gave 263 Ohm; body at vss} 660 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 290 0 0 {name=l116 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 320 0 0 {name=l117 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 620 350 0 0 {name=l118 sig_type=std_logic lab=ch1}
C {lab_pin.sym} 620 320 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 320 0 0 {name=CPCH1 model=cparasitic C=10f spiceprefix=X}
T {wire from the channel pin} 900 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 290 0 0 {name=l120 sig_type=std_logic lab=ch1}
C {lab_pin.sym} 860 350 0 0 {name=l121 sig_type=std_logic lab=vss}
C {bootstrap_mux.sym} 200 540 0 0 {name=xboot2}
T {follows its own channel pin, so the gate is the channel plus the boost} 120 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 510 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 530 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 510 0 0 {name=l124 sig_type=std_logic lab=en2}
C {lab_pin.sym} 280 550 0 0 {name=l125 sig_type=std_logic lab=ch2}
C {lab_pin.sym} 280 570 0 0 {name=l126 sig_type=std_logic lab=vg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MSW2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {6u for at most 250 Ohm at ss_cold over 0.15 to 0.95 V: 226 Ohm in the inmux bench (schematic), where 5u gave 263 Ohm; body at vss} 660 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 510 0 0 {name=l127 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 540 0 0 {name=l128 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 620 570 0 0 {name=l129 sig_type=std_logic lab=ch2}
C {lab_pin.sym} 620 540 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 540 0 0 {name=CPCH2 model=cparasitic C=10f spiceprefix=X}
T {wire from the channel pin} 900 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 510 0 0 {name=l131 sig_type=std_logic lab=ch2}
C {lab_pin.sym} 860 570 0 0 {name=l132 sig_type=std_logic lab=vss}
C {bootstrap_mux.sym} 200 760 0 0 {name=xboot3}
T {follows its own channel pin, so the gate is the channel plus the boost} 120 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 730 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 730 0 0 {name=l135 sig_type=std_logic lab=en3}
C {lab_pin.sym} 280 770 0 0 {name=l136 sig_type=std_logic lab=ch3}
C {lab_pin.sym} 280 790 0 0 {name=l137 sig_type=std_logic lab=vg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MSW3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {6u for at most 250 Ohm at ss_cold over 0.15 to 0.95 V: 226 Ohm in the inmux bench (schematic), where 5u gave 263 Ohm; body at vss} 660 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 730 0 0 {name=l138 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 760 0 0 {name=l139 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 620 790 0 0 {name=l140 sig_type=std_logic lab=ch3}
C {lab_pin.sym} 620 760 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 760 0 0 {name=CPCH3 model=cparasitic C=10f spiceprefix=X}
T {wire from the channel pin} 900 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 730 0 0 {name=l142 sig_type=std_logic lab=ch3}
C {lab_pin.sym} 860 790 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 980 0 0 {name=CPVIN model=cparasitic C=10f spiceprefix=X}
T {wire joining the four switches} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 950 0 0 {name=l144 sig_type=std_logic lab=vin}
C {lab_pin.sym} 600 1010 0 0 {name=l145 sig_type=std_logic lab=vss}
