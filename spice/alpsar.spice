* alpsar converter. The control, subcircuit sar_ctrl, comes from
* spice/sar_ctrl_cosim.spice (RTL in d_cosim) or build/synth/sar_ctrl.spice (kit cells).

.subckt alpsar_core vdd vss ch0p ch0n ch1p ch1n ch2p ch2n ch3p ch3n vreft vrefb vcm ibias
+ trk_top trk_in drv_en cmp_clk mode mux_en0 mux_en1 mux_en2 mux_en3
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9
+ dacp10 dacp11 dacp12 dacp13 dacp14 dacp15 dacp16 dacp17 dacp18 dacp19
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9
+ dacn10 dacn11 dacn12 dacn13 dacn14 dacn15 dacn16 dacn17 dacn18 dacn19
+ cmp

* INPUT MULTIPLEXER
* vinp and vinn float from the end of tracking to the next one, while the
* bottom plates swing behind the open input switches.
xmuxp vdd vss mux_en0 mux_en1 mux_en2 mux_en3 ch0p ch1p ch2p ch3p vinp inmux
xmuxn vdd vss mux_en0 mux_en1 mux_en2 mux_en3 ch0n ch1n ch2n ch3n vinn inmux
* vinp and vinn run along the array to the 20 input switches of their side
xwvinp vinp vss cparasitic c=40f
xwvinn vinn vss cparasitic c=40f

* INPUT SWITCH BOOTSTRAPS
xbootp vdd vss trk_in vinp vgp bootstrap
xbootn vdd vss trk_in vinn vgn bootstrap

* TOP-PLATE SWITCHES
xboottp vdd vss trk_top vcm vgtp bootstrap
xboottn vdd vss trk_top vcm vgtn bootstrap
xtopp vss topp vcm vgtp topswitch
xtopn vss topn vcm vgtn topswitch

* CAPACITOR ARRAYS
xcdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 vss cdac
xcdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 vss cdac

* ENABLE DISTRIBUTION
* drv_en reaches all 40 drivers (about 100 fF of gates) along the array, so a kit
* buffer drives it and sets its edges at every corner. buf_1 gives edges of 1.0 ns
* at tt and 1.5 ns at ss_cold, far inside the half clock in which the drivers settle.
* A faster edge couples the drivers' ngate below ground and stresses MPO1.
xbufen drv_en_bus drv_en vdd vss sg13g2_buf_1
xwen drv_en_bus vss cparasitic c=60f

* REFERENCE AND BIAS DISTRIBUTION
xwreft vreft vss cparasitic c=60f
xwrefb vrefb vss cparasitic c=60f
xwvcm vcm vss cparasitic c=40f

* P-SIDE DRIVERS
xdrvp0 vdd vss vreft vrefb vinp vgp dacp0 drv_en_bus bp0 dacdrv_256
xdrvp1 vdd vss vreft vrefb vinp vgp dacp1 drv_en_bus bp1 dacdrv_256
xdrvp2 vdd vss vreft vrefb vinp vgp dacp2 drv_en_bus bp2 dacdrv_128
xdrvp3 vdd vss vreft vrefb vinp vgp dacp3 drv_en_bus bp3 dacdrv_128
xdrvp4 vdd vss vreft vrefb vinp vgp dacp4 drv_en_bus bp4 dacdrv_64
xdrvp5 vdd vss vreft vrefb vinp vgp dacp5 drv_en_bus bp5 dacdrv_64
xdrvp6 vdd vss vreft vrefb vinp vgp dacp6 drv_en_bus bp6 dacdrv_32
xdrvp7 vdd vss vreft vrefb vinp vgp dacp7 drv_en_bus bp7 dacdrv_32
xdrvp8 vdd vss vreft vrefb vinp vgp dacp8 drv_en_bus bp8 dacdrv
xdrvp9 vdd vss vreft vrefb vinp vgp dacp9 drv_en_bus bp9 dacdrv
xdrvp10 vdd vss vreft vrefb vinp vgp dacp10 drv_en_bus bp10 dacdrv
xdrvp11 vdd vss vreft vrefb vinp vgp dacp11 drv_en_bus bp11 dacdrv
xdrvp12 vdd vss vreft vrefb vinp vgp dacp12 drv_en_bus bp12 dacdrv
xdrvp13 vdd vss vreft vrefb vinp vgp dacp13 drv_en_bus bp13 dacdrv
xdrvp14 vdd vss vreft vrefb vinp vgp dacp14 drv_en_bus bp14 dacdrv
xdrvp15 vdd vss vreft vrefb vinp vgp dacp15 drv_en_bus bp15 dacdrv
xdrvp16 vdd vss vreft vrefb vinp vgp dacp16 drv_en_bus bp16 dacdrv
xdrvp17 vdd vss vreft vrefb vinp vgp dacp17 drv_en_bus bp17 dacdrv
* In the drawn array the dummy's lanes couple about 45 fF to the lanes beside them,
* which all rise at slot 0 while the resting half stays at VREFT, so the dummy
* takes the drivers of weight 32 to hold that half.
xdrvp18 vdd vss vreft vrefb vinp vgp dacp18 drv_en_bus bp18 dacdrv_32
xdrvp19 vdd vss vreft vrefb vinp vgp dacp19 drv_en_bus bp19 dacdrv_32

* N-SIDE DRIVERS
xdrvn0 vdd vss vreft vrefb vinn vgn dacn0 drv_en_bus bn0 dacdrv_256
xdrvn1 vdd vss vreft vrefb vinn vgn dacn1 drv_en_bus bn1 dacdrv_256
xdrvn2 vdd vss vreft vrefb vinn vgn dacn2 drv_en_bus bn2 dacdrv_128
xdrvn3 vdd vss vreft vrefb vinn vgn dacn3 drv_en_bus bn3 dacdrv_128
xdrvn4 vdd vss vreft vrefb vinn vgn dacn4 drv_en_bus bn4 dacdrv_64
xdrvn5 vdd vss vreft vrefb vinn vgn dacn5 drv_en_bus bn5 dacdrv_64
xdrvn6 vdd vss vreft vrefb vinn vgn dacn6 drv_en_bus bn6 dacdrv_32
xdrvn7 vdd vss vreft vrefb vinn vgn dacn7 drv_en_bus bn7 dacdrv_32
xdrvn8 vdd vss vreft vrefb vinn vgn dacn8 drv_en_bus bn8 dacdrv
xdrvn9 vdd vss vreft vrefb vinn vgn dacn9 drv_en_bus bn9 dacdrv
xdrvn10 vdd vss vreft vrefb vinn vgn dacn10 drv_en_bus bn10 dacdrv
xdrvn11 vdd vss vreft vrefb vinn vgn dacn11 drv_en_bus bn11 dacdrv
xdrvn12 vdd vss vreft vrefb vinn vgn dacn12 drv_en_bus bn12 dacdrv
xdrvn13 vdd vss vreft vrefb vinn vgn dacn13 drv_en_bus bn13 dacdrv
xdrvn14 vdd vss vreft vrefb vinn vgn dacn14 drv_en_bus bn14 dacdrv
xdrvn15 vdd vss vreft vrefb vinn vgn dacn15 drv_en_bus bn15 dacdrv
xdrvn16 vdd vss vreft vrefb vinn vgn dacn16 drv_en_bus bn16 dacdrv
xdrvn17 vdd vss vreft vrefb vinn vgn dacn17 drv_en_bus bn17 dacdrv
* Dummy, as on the p side
xdrvn18 vdd vss vreft vrefb vinn vgn dacn18 drv_en_bus bn18 dacdrv_32
xdrvn19 vdd vss vreft vrefb vinn vgn dacn19 drv_en_bus bn19 dacdrv_32

* COMPARATOR
* The n-side top plate goes to the positive input: it rises above the
* p side when the input lies above the threshold, so cmp = 1 moves T up.
xpre vdd vss ibias mode topn topp prep pren preamp
xlatch vdd vss cmp_clk prep pren cmp cmpb strongarm
.ends alpsar_core

.subckt alpsar vdd vss ch0p ch0n ch1p ch1n ch2p ch2n ch3p ch3n vreft vrefb vcm ibias
+ clk rst_n slow chan0 chan1 scan
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid dout_chan0 dout_chan1
xcore vdd vss ch0p ch0n ch1p ch1n ch2p ch2n ch3p ch3n vreft vrefb vcm ibias
+ trk_top trk_in drv_en cmp_clk mode mux_en0 mux_en1 mux_en2 mux_en3
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9
+ dacp10 dacp11 dacp12 dacp13 dacp14 dacp15 dacp16 dacp17 dacp18 dacp19
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9
+ dacn10 dacn11 dacn12 dacn13 dacn14 dacn15 dacn16 dacn17 dacn18 dacn19
+ cmp alpsar_core
xctrl vdd vss clk rst_n slow chan0 chan1 scan cmp trk_top trk_in drv_en cmp_clk mode
+ mux_en0 mux_en1 mux_en2 mux_en3
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9
+ dacp10 dacp11 dacp12 dacp13 dacp14 dacp15 dacp16 dacp17 dacp18 dacp19
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9
+ dacn10 dacn11 dacn12 dacn13 dacn14 dacn15 dacn16 dacn17 dacn18 dacn19
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid dout_chan0 dout_chan1 sar_ctrl
.ends alpsar
