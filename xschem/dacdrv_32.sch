v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=vreft}
C {iopin.sym} -100 -140 0 0 {name=p4 lab=vrefb}
C {iopin.sym} -100 -120 0 0 {name=p5 lab=vin}
C {ipin.sym} -100 -100 0 0 {name=p6 lab=vg}
C {ipin.sym} -100 -80 0 0 {name=p7 lab=d}
C {ipin.sym} -100 -60 0 0 {name=p8 lab=en}
C {iopin.sym} -100 -40 0 0 {name=p9 lab=bp}
T {HALF GROUP DRIVER, WEIGHT 32} -100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 70 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 100 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {inverted enable for the NOR, light load} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MPEN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 480 130 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 100 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 70 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {twice the NMOS for equal edges} 520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 740 290 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 700 320 0 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 350 0 0 {name=l44 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 740 320 0 0 {name=l45 sig_type=std_logic lab=vss}
T {nand: pull-up gate low for d = 1 while enabled} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1000 290 0 0 {name=l46 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 960 320 0 0 {name=l47 sig_type=std_logic lab=d}
C {lab_pin.sym} 1000 350 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l49 sig_type=std_logic lab=vss}
T {series with MNA1, same width} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 320 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1260 350 0 0 {name=l50 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 320 0 0 {name=l51 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 290 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 320 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {parallel pull-up, minimum width} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 350 0 0 {name=l54 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 320 0 0 {name=l55 sig_type=std_logic lab=d}
C {lab_pin.sym} 1520 290 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {matches MPA1} 1560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 510 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 180 540 0 0 {name=l59 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 570 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 540 0 0 {name=l61 sig_type=std_logic lab=vss}
T {nor: pull-down gate high for d = 0 while enabled} 260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 480 510 0 0 {name=l62 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 440 540 0 0 {name=l63 sig_type=std_logic lab=d}
C {lab_pin.sym} 480 570 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 540 0 0 {name=l65 sig_type=std_logic lab=vss}
T {parallel pull-down, minimum width} 520 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 740 570 0 0 {name=l66 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 700 540 0 0 {name=l67 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 510 0 0 {name=l68 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 740 540 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {series pull-up, twice the NMOS} 780 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 540 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1000 570 0 0 {name=l70 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 960 540 0 0 {name=l71 sig_type=std_logic lab=d}
C {lab_pin.sym} 1000 510 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 540 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {matches MPO1} 1040 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 540 0 0 {name=MSW l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1260 510 0 0 {name=l74 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1220 540 0 0 {name=l75 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1260 570 0 0 {name=l76 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1260 540 0 0 {name=l77 sig_type=std_logic lab=vss}
T {width scaled with weight, 0.4 ns tracking at ss_cold for 256} 1300 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=MPD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 570 0 0 {name=l78 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1480 540 0 0 {name=l79 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 510 0 0 {name=l80 sig_type=std_logic lab=vreft}
C {lab_pin.sym} 1520 540 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {three times the NMOS for its lower mobility and body effect} 1560 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 220 730 0 0 {name=l82 sig_type=std_logic lab=bp}
C {lab_pin.sym} 180 760 0 0 {name=l83 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 790 0 0 {name=l84 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 220 760 0 0 {name=l85 sig_type=std_logic lab=vss}
T {scaled with weight, below 1 ns with the shared 200 Ohm} 260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 760 0 0 {name=CPBP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 730 0 0 {name=l86 sig_type=std_logic lab=bp}
C {lab_pin.sym} 460 790 0 0 {name=l87 sig_type=std_logic lab=vss}
T {bottom-plate wire and driver junctions} 500 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 760 0 0 {name=CPVG model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l88 sig_type=std_logic lab=vg}
C {lab_pin.sym} 720 790 0 0 {name=l89 sig_type=std_logic lab=vss}
T {share of the gate line} 760 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1000 730 0 0 {name=l90 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 960 760 0 0 {name=l91 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 790 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 760 0 0 {name=l93 sig_type=std_logic lab=vss}
T {keeper, minimum width: holds nand_mid at ground while disabled, so a d edge ahead of en cannot pull it below} 1040 720 0 0 0.2 0.2 {}
