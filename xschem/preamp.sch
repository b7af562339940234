v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=ibias}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=mode}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -450 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -420 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -390 0 0 {name=p7 lab=outn}
T {MODE BUFFER} -600 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -480 -230 2 0 {name=l_-480_-230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -170 2 0 {name=l_-480_-170 sig_type=std_logic lab=modeb}
C {lab_pin.sym} -520 -200 0 0 {name=l_-520_-200 sig_type=std_logic lab=mode}
C {lab_pin.sym} -480 -200 2 0 {name=l_-480_-200 sig_type=std_logic lab=vdd}
T {minimum logic} -440 -240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -60 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -480 -90 2 0 {name=l_-480_-90 sig_type=std_logic lab=modeb}
C {lab_pin.sym} -480 -30 2 0 {name=l_-480_-30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -60 0 0 {name=l_-520_-60 sig_type=std_logic lab=mode}
C {lab_pin.sym} -480 -60 2 0 {name=l_-480_-60 sig_type=std_logic lab=vss}
T {minimum logic} -440 -100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -180 -230 2 0 {name=l_-180_-230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -170 2 0 {name=l_-180_-170 sig_type=std_logic lab=modebuf}
C {lab_pin.sym} -220 -200 0 0 {name=l_-220_-200 sig_type=std_logic lab=modeb}
C {lab_pin.sym} -180 -200 2 0 {name=l_-180_-200 sig_type=std_logic lab=vdd}
T {minimum logic} -140 -240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -180 -90 2 0 {name=l_-180_-90 sig_type=std_logic lab=modebuf}
C {lab_pin.sym} -180 -30 2 0 {name=l_-180_-30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -60 0 0 {name=l_-220_-60 sig_type=std_logic lab=modeb}
C {lab_pin.sym} -180 -60 2 0 {name=l_-180_-60 sig_type=std_logic lab=vss}
T {minimum logic} -140 -100 0 0 0.2 0.2 {layer=8}
T {BIAS} -600 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=MB0 l=1.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -480 170 2 0 {name=l_-480_170 sig_type=std_logic lab=bdrain}
C {lab_pin.sym} -480 230 2 0 {name=l_-480_230 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l_-520_200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -480 200 2 0 {name=l_-480_200 sig_type=std_logic lab=vss}
T {IBIAS reference, same unit as the tail, gate at the top of its stack} -440 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MB1 l=1.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -180 170 2 0 {name=l_-180_170 sig_type=std_logic lab=pdrain}
C {lab_pin.sym} -180 230 2 0 {name=l_-180_230 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 200 0 0 {name=l_-220_200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 200 2 0 {name=l_-180_200 sig_type=std_logic lab=vss}
T {5 uA copy for the cascode bias} -140 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MP0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 170 2 0 {name=l_120_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 230 2 0 {name=l_120_230 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 80 200 0 0 {name=l_80_200 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 120 200 2 0 {name=l_120_200 sig_type=std_logic lab=vdd}
T {long PMOS diode} 160 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 170 2 0 {name=l_420_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 2 0 {name=l_420_230 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 380 200 0 0 {name=l_380_200 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 420 200 2 0 {name=l_420_200 sig_type=std_logic lab=vdd}
T {5 uA into RC} 460 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 170 2 0 {name=l_720_170 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 720 230 2 0 {name=l_720_230 sig_type=std_logic lab=vcasr}
C {lab_pin.sym} 680 200 0 0 {name=l_680_200 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 720 200 2 0 {name=l_720_200 sig_type=std_logic lab=vss}
T {diode, so vcas falls with temperature and process as the cascodes' gate-source voltage does; 150k alone put vcas at 0.69 V at ss_cold_bcs and 1.05 V at ff_hot_wcs} 760 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RC w=0.5e-6 l=135.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 2 0 {name=l_1300_170 sig_type=std_logic lab=vcasr}
C {lab_pin.sym} 1300 230 2 0 {name=l_1300_230 sig_type=std_logic lab=vss}
T {70k under the diode, vcas 0.74 to 0.87 V over the corners and crossings} 1360 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CC w=10e-6 l=10e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 170 2 0 {name=l_1000_170 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1000 230 2 0 {name=l_1000_230 sig_type=std_logic lab=vss}
T {150 fF, holds vcas against kickback} 1060 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 300 0 0 {name=MBC l=1u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} -480 270 2 0 {name=l_-480_270 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -480 330 2 0 {name=l_-480_330 sig_type=std_logic lab=bdrain}
C {lab_pin.sym} -520 300 0 0 {name=l_-520_300 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -480 300 2 0 {name=l_-480_300 sig_type=std_logic lab=vss}
T {64/1, four times the unit's W/L, puts the reference's drain about two thermal voltages up; the tail cascodes copy it, so every unit's drain sits where the reference's does} -440 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MBC1 l=1u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} -180 270 2 0 {name=l_-180_270 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -180 330 2 0 {name=l_-180_330 sig_type=std_logic lab=pdrain}
C {lab_pin.sym} -220 300 0 0 {name=l_-220_300 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 300 2 0 {name=l_-180_300 sig_type=std_logic lab=vss}
T {the same stack for the cascode bias copy} -140 260 0 0 0.2 0.2 {layer=8}
T {TAIL} -600 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 500 0 0 {name=MTS l=1.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -480 470 2 0 {name=l_-480_470 sig_type=std_logic lab=sdrain}
C {lab_pin.sym} -480 530 2 0 {name=l_-480_530 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 500 0 0 {name=l_-520_500 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -480 500 2 0 {name=l_-480_500 sig_type=std_logic lab=vss}
T {tail unit, 24/1.5 for weak inversion, always on} -440 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=MTF[6:0] l=1.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} -180 470 2 0 {name=l_-180_470 sig_type=std_logic lab=fdrain}
C {lab_pin.sym} -180 530 2 0 {name=l_-180_530 sig_type=std_logic lab=fsource}
C {lab_pin.sym} -220 500 0 0 {name=l_-220_500 sig_type=std_logic lab=gfast}
C {lab_pin.sym} -180 500 2 0 {name=l_-180_500 sig_type=std_logic lab=vss}
T {seven more units in fast mode} -140 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 470 2 0 {name=l_120_470 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 530 2 0 {name=l_120_530 sig_type=std_logic lab=gfast}
C {lab_pin.sym} 80 500 0 0 {name=l_80_500 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 120 500 2 0 {name=l_120_500 sig_type=std_logic lab=vss}
T {gate switch, passes about 0.4 V} 160 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 470 2 0 {name=l_420_470 sig_type=std_logic lab=gfast}
C {lab_pin.sym} 420 530 2 0 {name=l_420_530 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l_380_500 sig_type=std_logic lab=modebuf}
C {lab_pin.sym} 420 500 2 0 {name=l_420_500 sig_type=std_logic lab=vss}
T {parks the fast units} 460 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MSS l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 720 470 2 0 {name=l_720_470 sig_type=std_logic lab=fsource}
C {lab_pin.sym} 720 530 2 0 {name=l_720_530 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 500 0 0 {name=l_680_500 sig_type=std_logic lab=modeb}
C {lab_pin.sym} 720 500 2 0 {name=l_720_500 sig_type=std_logic lab=vss}
T {off in slow mode, so the parked units' sources rise and their 3.4 uA of leakage at ff_hot stops; L=0.13u leaks 12 nA there against 490 nA for a tail unit; costs the fast tail 7 %. In the drains, 2 of 30 mismatch runs stalled at the clock edge} 760 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 620 0 0 {name=MCS l=1u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} -480 590 2 0 {name=l_-480_590 sig_type=std_logic lab=tail}
C {lab_pin.sym} -480 650 2 0 {name=l_-480_650 sig_type=std_logic lab=sdrain}
C {lab_pin.sym} -520 620 0 0 {name=l_-520_620 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -480 620 2 0 {name=l_-480_620 sig_type=std_logic lab=vss}
T {cascode of the slow unit, a copy of MBC at its current} -440 580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 620 0 0 {name=MCF[6:0] l=1u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} -180 590 2 0 {name=l_-180_590 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 650 2 0 {name=l_-180_650 sig_type=std_logic lab=fdrain}
C {lab_pin.sym} -220 620 0 0 {name=l_-220_620 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 620 2 0 {name=l_-180_620 sig_type=std_logic lab=vss}
T {cascodes of the fast units, one a unit} -140 580 0 0 0.2 0.2 {layer=8}
T {INPUT PAIR AND CASCODES} -600 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 900 0 0 {name=M1 l=0.24u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} -480 870 2 0 {name=l_-480_870 sig_type=std_logic lab=xp}
C {lab_pin.sym} -480 930 2 0 {name=l_-480_930 sig_type=std_logic lab=tail}
C {lab_pin.sym} -520 900 0 0 {name=l_-520_900 sig_type=std_logic lab=inp}
C {lab_pin.sym} -480 900 2 0 {name=l_-480_900 sig_type=std_logic lab=vss}
T {20/0.24: the gate area of 16/0.3, so the same 1.8 mV sigma, with more gm/Id for the fast gain at ff, 1.08 V, 85 C} -440 860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=M2 l=0.24u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} -180 870 2 0 {name=l_-180_870 sig_type=std_logic lab=xn}
C {lab_pin.sym} -180 930 2 0 {name=l_-180_930 sig_type=std_logic lab=tail}
C {lab_pin.sym} -220 900 0 0 {name=l_-220_900 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 900 2 0 {name=l_-180_900 sig_type=std_logic lab=vss}
T {20/0.24: the gate area of 16/0.3, so the same 1.8 mV sigma, with more gm/Id for the fast gain at ff, 1.08 V, 85 C} -140 860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 760 0 0 {name=M3 l=0.13u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=16.32p ps=96.68u pd=96.68u}
C {lab_pin.sym} -480 730 2 0 {name=l_-480_730 sig_type=std_logic lab=outn}
C {lab_pin.sym} -480 790 2 0 {name=l_-480_790 sig_type=std_logic lab=xp}
C {lab_pin.sym} -520 760 0 0 {name=l_-520_760 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -480 760 2 0 {name=l_-480_760 sig_type=std_logic lab=vss}
T {cascode, lifts ro so gain is gm R; 48u for a low saturation voltage, since fast mode at ff, 1.08 V, 85 C has 0.28 V from tail to output} -440 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 760 0 0 {name=M4 l=0.13u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=16.32p ps=96.68u pd=96.68u}
C {lab_pin.sym} -180 730 2 0 {name=l_-180_730 sig_type=std_logic lab=outp}
C {lab_pin.sym} -180 790 2 0 {name=l_-180_790 sig_type=std_logic lab=xn}
C {lab_pin.sym} -220 760 0 0 {name=l_-220_760 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -180 760 2 0 {name=l_-180_760 sig_type=std_logic lab=vss}
T {cascode, lifts ro so gain is gm R; 48u for a low saturation voltage, since fast mode at ff, 1.08 V, 85 C has 0.28 V from tail to output} -140 720 0 0 0.2 0.2 {layer=8}
T {LOADS} 200 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 770 2 0 {name=l_220_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 830 2 0 {name=l_220_830 sig_type=std_logic lab=mp}
C {lab_pin.sym} 180 800 0 0 {name=l_180_800 sig_type=std_logic lab=modebuf}
C {lab_pin.sym} 220 800 2 0 {name=l_220_800 sig_type=std_logic lab=vdd}
T {shorts R7P in fast mode} 260 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MWN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 770 2 0 {name=l_520_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 830 2 0 {name=l_520_830 sig_type=std_logic lab=mn}
C {lab_pin.sym} 480 800 0 0 {name=l_480_800 sig_type=std_logic lab=modebuf}
C {lab_pin.sym} 520 800 2 0 {name=l_520_800 sig_type=std_logic lab=vdd}
T {shorts R7N in fast mode} 560 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R7P w=0.5e-6 l=282.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 2 0 {name=l_800_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 830 2 0 {name=l_800_830 sig_type=std_logic lab=mp}
T {145k, slow load with RFP; 175k dropped 0.56 V at ff, 1.08 V, 85 C and left the cascodes no room} 860 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1100 800 0 0 {name=R7N w=0.5e-6 l=282.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 770 2 0 {name=l_1100_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 830 2 0 {name=l_1100_830 sig_type=std_logic lab=mn}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RFP w=0.5e-6 l=51.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 2 0 {name=l_800_970 sig_type=std_logic lab=mp}
C {lab_pin.sym} 800 1030 2 0 {name=l_800_1030 sig_type=std_logic lab=outp}
T {26.5k, 0.53 V drop at 20 uA; 28.5k gave the gain but slowed the latch to 3.5 ns at ss_cold} 860 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1100 1000 0 0 {name=RFN w=0.5e-6 l=51.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 970 2 0 {name=l_1100_970 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1100 1030 2 0 {name=l_1100_1030 sig_type=std_logic lab=outn}
T {WIRE LOADS} -600 1100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -500 1250 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -500 1220 2 0 {name=l_-500_1220 sig_type=std_logic lab=outp}
C {lab_pin.sym} -500 1280 2 0 {name=l_-500_1280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 1250 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 1220 2 0 {name=l_-300_1220 sig_type=std_logic lab=outn}
C {lab_pin.sym} -300 1280 2 0 {name=l_-300_1280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 1250 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 1220 2 0 {name=l_-100_1220 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 1280 2 0 {name=l_-100_1280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 1250 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1220 2 0 {name=l_100_1220 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 1280 2 0 {name=l_100_1280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1250 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1220 2 0 {name=l_300_1220 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 1280 2 0 {name=l_300_1280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1250 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1220 2 0 {name=l_500_1220 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 500 1280 2 0 {name=l_500_1280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1250 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 1220 2 0 {name=l_700_1220 sig_type=std_logic lab=fdrain}
C {lab_pin.sym} 700 1280 2 0 {name=l_700_1280 sig_type=std_logic lab=vss}
