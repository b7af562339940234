v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=en}
C {iopin.sym} -100 -140 0 0 {name=p4 lab=vs}
C {opin.sym} -100 -120 0 0 {name=p5 lab=vg}
T {BOOTSTRAPPED GATE DRIVER OF ONE MULTIPLEXER SWITCH} -100 -320 0 0 0.2 0.2 {}
T {The input bootstrap with CB, the charge and pass devices and the gate wire at 0.6 of their size, since one 6u switch replaces the 7.9u of 20 input switches. The enable chain and every device that it drives keep their widths, and so do the cascodes: the edges of en2, enb1 and enb3 kick boot_bot, vg and en2 through these gates, and a lighter node moves further.} -100 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 70 0 0 {name=l6 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {input buffer, drives the clamp} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 480 130 0 0 {name=l10 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 440 100 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 70 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {twice the NMOS for equal edges} 520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 740 70 0 0 {name=l14 sig_type=std_logic lab=en2}
C {lab_pin.sym} 700 100 0 0 {name=l15 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 740 130 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l17 sig_type=std_logic lab=vss}
T {drives the pass gate pull-down} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1000 130 0 0 {name=l18 sig_type=std_logic lab=en2}
C {lab_pin.sym} 960 100 0 0 {name=l19 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 1000 70 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {twice the NMOS for equal edges} 1040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MN3 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1260 70 0 0 {name=l22 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 1220 100 0 0 {name=l23 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1260 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l25 sig_type=std_logic lab=vss}
T {long on purpose with Mdly: enb3 trails en2 by 0.6 to 1.1 ns, so boot_bot is held at turn-on until vg is up, and the strong clamp waits at turn-off} 1300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP3 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 130 0 0 {name=l26 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 1480 100 0 0 {name=l27 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1520 70 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {long like MN3, the same slow edge both ways} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CB model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l30 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 200 350 0 0 {name=l31 sig_type=std_logic lab=boot_bot}
T {294 fF, 0.6 of the input bootstrap's 486 fF as for the load; 0.96 V of gate drive at ss_cold (inmux bench, schematic)} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MCHG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 480 350 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 320 0 0 {name=l33 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 290 0 0 {name=l34 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 480 320 0 0 {name=l35 sig_type=std_logic lab=boot_top}
T {recharges CB while off, well at boot_top so it never forward biases; 0.3u for the smaller CB} 520 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MBOT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 740 290 0 0 {name=l36 sig_type=std_logic lab=boot_bot}
C {lab_pin.sym} 700 320 0 0 {name=l37 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 740 350 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 320 0 0 {name=l39 sig_type=std_logic lab=vss}
T {holds boot_bot low while CB recharges, and within 0.1 V of ground while CB first charges vg; kept at 4u, since at 2.4u the edge of en2 through Mgp lifted boot_bot and left 1.422 V across Mchg at ff_hot} 780 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MSW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1000 290 0 0 {name=l40 sig_type=std_logic lab=vs}
C {lab_pin.sym} 960 320 0 0 {name=l41 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1000 350 0 0 {name=l42 sig_type=std_logic lab=boot_bot}
C {lab_pin.sym} 1000 320 0 0 {name=l43 sig_type=std_logic lab=vss}
T {lifts boot_bot to vs, 0.6u for 0.2 ns with the smaller CB} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 320 0 0 {name=MPASS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1260 350 0 0 {name=l44 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 320 0 0 {name=l45 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1260 290 0 0 {name=l46 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1260 320 0 0 {name=l47 sig_type=std_logic lab=boot_top}
T {passes the boosted node to vg, 0.6u for the one gate} 1300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MGPU l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 350 0 0 {name=l48 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1480 320 0 0 {name=l49 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1520 290 0 0 {name=l50 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1520 320 0 0 {name=l51 sig_type=std_logic lab=boot_top}
T {weak pull-up, Mgp and Mgpc must overpower it at turn-on} 1560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MGP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 220 510 0 0 {name=l52 sig_type=std_logic lab=gp_mid}
C {lab_pin.sym} 180 540 0 0 {name=l53 sig_type=std_logic lab=en2}
C {lab_pin.sym} 220 570 0 0 {name=l54 sig_type=std_logic lab=boot_bot}
C {lab_pin.sym} 220 540 0 0 {name=l55 sig_type=std_logic lab=vss}
T {turns the pass device on, twice as wide since Mgpc is in series; kept at 1.2u as a load on en2: at 0.8u the kick of enb1 through Mn2 put 1.188 V across Mn2 at ss_cold} 260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MCAS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 480 510 0 0 {name=l56 sig_type=std_logic lab=vg}
C {lab_pin.sym} 440 540 0 0 {name=l57 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 480 570 0 0 {name=l58 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 480 540 0 0 {name=l59 sig_type=std_logic lab=vss}
T {upper cascode, gate on boot_top so that clamp rides a threshold below vg while tracking; a gate at VDD left VIN + Vt across it, 1.44 V at ss_cold; kept at 1.5u, whose overlap holds vg to boot_top at turn-on} 520 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=MCLP l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 740 510 0 0 {name=l60 sig_type=std_logic lab=clamp2}
C {lab_pin.sym} 700 540 0 0 {name=l61 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 740 570 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 540 0 0 {name=l63 sig_type=std_logic lab=vss}
T {weak first clamp: a strong one would pull clamp to ground while vg is still at VIN + VDD} 780 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 540 0 0 {name=CPVG model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l64 sig_type=std_logic lab=vg}
C {lab_pin.sym} 980 570 0 0 {name=l65 sig_type=std_logic lab=vss}
T {wire to the one switch gate beside the cell} 1020 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 540 0 0 {name=CPTOP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 510 0 0 {name=l66 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1240 570 0 0 {name=l67 sig_type=std_logic lab=vss}
T {MIM top plate and wiring} 1280 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 540 0 0 {name=CPBOT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 510 0 0 {name=l68 sig_type=std_logic lab=boot_bot}
C {lab_pin.sym} 1500 570 0 0 {name=l69 sig_type=std_logic lab=vss}
T {MIM bottom plate and wiring} 1540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 760 0 0 {name=MDLY l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1260 730 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 760 0 0 {name=l101 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 1260 790 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 760 0 0 {name=l103 sig_type=std_logic lab=vss}
T {gate capacitance that slows enb3 with Mn3 and Mp3} 1300 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MGPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 220 730 0 0 {name=l104 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 180 760 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 790 0 0 {name=l106 sig_type=std_logic lab=gp_mid}
C {lab_pin.sym} 220 760 0 0 {name=l107 sig_type=std_logic lab=vss}
T {cascode: pass_gate rises to boot_top at turn-off while en2 is low; 1.2u like Mgp} 260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MGP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 480 730 0 0 {name=l108 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 440 760 0 0 {name=l109 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 790 0 0 {name=l110 sig_type=std_logic lab=boot_bot}
C {lab_pin.sym} 480 760 0 0 {name=l111 sig_type=std_logic lab=vss}
T {keeps pass_gate on boot_bot until vg falls within Vt of it, so the pass device opens as Msw does; 0.4u, scaled} 520 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MCLP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 730 0 0 {name=l112 sig_type=std_logic lab=clamp2}
C {lab_pin.sym} 700 760 0 0 {name=l113 sig_type=std_logic lab=enb3}
C {lab_pin.sym} 740 790 0 0 {name=l114 sig_type=std_logic lab=clamp_mid}
C {lab_pin.sym} 740 760 0 0 {name=l115 sig_type=std_logic lab=vss}
T {strong clamp once enb3 rises, holds vg at ground while off; 1u, kept as a load on enb3} 780 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=MCLP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 730 0 0 {name=l116 sig_type=std_logic lab=clamp_mid}
C {lab_pin.sym} 960 760 0 0 {name=l117 sig_type=std_logic lab=enb1}
C {lab_pin.sym} 1000 790 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 760 0 0 {name=l119 sig_type=std_logic lab=vss}
T {lets the strong clamp go as soon as en rises; 1u, kept as a load on enb1} 1040 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=MCAS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1520 730 0 0 {name=l120 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 760 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 790 0 0 {name=l122 sig_type=std_logic lab=clamp2}
C {lab_pin.sym} 1520 760 0 0 {name=l123 sig_type=std_logic lab=vss}
T {lower cascode at VDD: clamp2 stays below VDD - Vt for the clamps, and the two cascodes split VIN + VDD; 1.5u like Mcas} 1560 720 0 0 0.2 0.2 {}
