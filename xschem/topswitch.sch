v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=top}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=vcm}
C {ipin.sym} -100 -140 0 0 {name=p4 lab=vg}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MTOP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 220 130 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {3u, so the top plate follows vcm when the bottom plates step and the boosted gate stays within VDD + 0.1 V of it; 2u left 1.187 V at ss, 1.08 V, 85 C} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 100 0 0 {name=CPVG model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 70 0 0 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 460 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {gate wire from the bootstrap} 500 60 0 0 0.2 0.2 {}
