* lynstage reference ladder
.subckt ladder ladp ladn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 calp caln vdd vss

* resistor string, tap0 = ladn, tap16 = ladp
* In calibration the bus is fed through the string, whose resistance sets how long
* the sampling network's reset currents disturb the sample after a tap change. The
* end segments are 25 ohm short, so the 50 ohm feeds pull the thresholds in by 1.1 to 2.1%.
xr1 ladn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=1.86  $ 178 ohm, 25 ohm short, see above
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=2.3  $ 203 ohm, settles the first sample after a tap change
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr14 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr15 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=2.3
xr16 tap15 ladp vss sky130_fd_pr__res_high_po w=5.73 l=1.86  $ 178 ohm, 25 ohm short

* calibration mux, tap i to calp and tap 16-i to caln
* Native devices are used because an lvt pair has less than 0.15 V of overdrive
* from about 0.81 to 0.86 V at ss_cold. Off, every gate sits 0.5 V below its source.
xmp1 tap1 sel1 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6  $ 70 to 170 ohm, small beside the taps
xmn1 tap15 sel1 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp2 tap2 sel2 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn2 tap14 sel2 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp3 tap3 sel3 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn3 tap13 sel3 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp4 tap4 sel4 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn4 tap12 sel4 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp5 tap5 sel5 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn5 tap11 sel5 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp6 tap6 sel6 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn6 tap10 sel6 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp7 tap7 sel7 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn7 tap9 sel7 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp8 tap8 sel8 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn8 tap8 sel8 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp9 tap9 sel9 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn9 tap7 sel9 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp10 tap10 sel10 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn10 tap6 sel10 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp11 tap11 sel11 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn11 tap5 sel11 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp12 tap12 sel12 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn12 tap4 sel12 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp13 tap13 sel13 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn13 tap3 sel13 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp14 tap14 sel14 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn14 tap2 sel14 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmp15 tap15 sel15 calp vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmn15 tap1 sel15 caln vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6

* wire loads
cwire_calp calp vss 30f  $ wire load, mux to bus
cwire_caln caln vss 30f  $ wire load, mux to bus
.ends ladder
