* lynstage flash sub-adc
.subckt subadc busp busn gatep gaten tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vcm p1 p1e pc pr force_en
+ force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12 force13 force14 force15
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 vdd vss

* buffer p1 through two inverters
xp1an p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1ap p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1bn p1i p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, times the tap enable against the gate line
xp1bp p1i p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* enable the tap switches while p1 is low
xrfn refen p1i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 30 tap switches and the line, 85 fF
xrfp refen p1i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 30 tap switches and the line, 85 fF

* buffer pc through four inverters
* The extra delay gives the ladder and the preamplifiers time to settle from the
* bottom-plate step at the end of p1 before any latch fires.
xpcan pcb pc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcap pcb pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcbn pcc pcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcbp pcc pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpccn pcd pcc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpccp pcd pcc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcdn pci pcd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 15 latch clocks, 120 fF
xpcdp pci pcd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling lines along the comparator row, fed at comparator 8
xrowbp cbp1 cbp2 cbp3 cbp4 cbp5 cbp6 cbp7 busp cbp9 cbp10 cbp11 cbp12 cbp13 cbp14 cbp15 vss comparator_row width=3
xrowbn cbn1 cbn2 cbn3 cbn4 cbn5 cbn6 cbn7 busn cbn9 cbn10 cbn11 cbn12 cbn13 cbn14 cbn15 vss comparator_row width=3
xrowgp cgp1 cgp2 cgp3 cgp4 cgp5 cgp6 cgp7 gatep cgp9 cgp10 cgp11 cgp12 cgp13 cgp14 cgp15 vss comparator_row width=1
xrowgn cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 gaten cgn9 cgn10 cgn11 cgn12 cgn13 cgn14 cgn15 vss comparator_row width=1

* compare on taps i and 16-i
* p1e is not buffered. Its falling edge is the sampling instant, so the 30 top-plate
* resets (about 50 fF) take the edge itself.
xc1 cbp1 cbn1 cgp1 cgn1 tap1 tap15 vcm refen p1e pci pr force_en force1 d1 db1 vdd vss comparator
xc2 cbp2 cbn2 cgp2 cgn2 tap2 tap14 vcm refen p1e pci pr force_en force2 d2 db2 vdd vss comparator
xc3 cbp3 cbn3 cgp3 cgn3 tap3 tap13 vcm refen p1e pci pr force_en force3 d3 db3 vdd vss comparator
xc4 cbp4 cbn4 cgp4 cgn4 tap4 tap12 vcm refen p1e pci pr force_en force4 d4 db4 vdd vss comparator
xc5 cbp5 cbn5 cgp5 cgn5 tap5 tap11 vcm refen p1e pci pr force_en force5 d5 db5 vdd vss comparator
xc6 cbp6 cbn6 cgp6 cgn6 tap6 tap10 vcm refen p1e pci pr force_en force6 d6 db6 vdd vss comparator
xc7 cbp7 cbn7 cgp7 cgn7 tap7 tap9 vcm refen p1e pci pr force_en force7 d7 db7 vdd vss comparator
xc8 busp busn gatep gaten tap8 tap8 vcm refen p1e pci pr force_en force8 d8 db8 vdd vss comparator
xc9 cbp9 cbn9 cgp9 cgn9 tap9 tap7 vcm refen p1e pci pr force_en force9 d9 db9 vdd vss comparator
xc10 cbp10 cbn10 cgp10 cgn10 tap10 tap6 vcm refen p1e pci pr force_en force10 d10 db10 vdd vss comparator
xc11 cbp11 cbn11 cgp11 cgn11 tap11 tap5 vcm refen p1e pci pr force_en force11 d11 db11 vdd vss comparator
xc12 cbp12 cbn12 cgp12 cgn12 tap12 tap4 vcm refen p1e pci pr force_en force12 d12 db12 vdd vss comparator
xc13 cbp13 cbn13 cgp13 cgn13 tap13 tap3 vcm refen p1e pci pr force_en force13 d13 db13 vdd vss comparator
xc14 cbp14 cbn14 cgp14 cgn14 tap14 tap2 vcm refen p1e pci pr force_en force14 d14 db14 vdd vss comparator
xc15 cbp15 cbn15 cgp15 cgn15 tap15 tap1 vcm refen p1e pci pr force_en force15 d15 db15 vdd vss comparator

* wire loads
cwire_refen refen vss 15f
cwire_p1e p1e vss 15f
cwire_pc pci vss 15f
.ends subadc
