* Bootstrapped front switch
.subckt bootsw in bus gate p1 cal vdd vss

* clock buffers
xmi1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gate-line pull-down
xmi1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xmi2n p1d p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the start device
xmi2p p1d p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet

* Delay the bottom-plate discharge until the gate line is low, so the bus never sees ground.
xmi3n p1x p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for delay
xmi3p p1x p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay
xmi4n p1bl p1x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for delay
xmi4p p1bl p1x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay

* front switch enable, p1 and not cal
xmf1n fen p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
xmf2n fen cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
xmf1p fen_u cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the inverter
xmf2p fen p1b fen_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
xmi5n fenb fen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the front pull-down
xmi5p fenb fen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xmi6n fenx fenb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for delay
xmi6p fenx fenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay
xmi7n fenbl fenx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for delay
xmi7p fenbl fenx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay

* gate line bootstrap, bottom plate on the bus
xcb1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF, five times the gate line, keeps 1.45 V of drive
xma1 bot1 p1bl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the bottom plate in 1 ns
xmc1 top1 gate vdd top1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 1 pF within the off phase
xmt1 gate pg1 top1 top1 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ lifts 200 fF of gate line in 0.3 ns
xmb1 bot1 gate bus vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ bottom plate follows the bus
xmk1 pg1 p1d bot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start, overpowers xmu1
xmg1 pg1 gate bot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pg1 on the bottom plate
xmu1 pg1 gate top1 top1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, keeps xmt1 off in the off phase
xmd1 gx1 p1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the gate line in 0.3 ns
xmcas1 gate vdd gx1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, splits the boosted level

* front switch bootstrap, bottom plate on the input
xcb2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF, six times the front gate
xma2 bot2 fenbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the bottom plate
xmc2 top2 gf vdd top2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges 250 fF
xmt2 gf pg2 top2 top2 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts the front gate
xmb2 bot2 gf in vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom plate follows the input
xmk2 pg2 fen bot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start, overpowers xmu2
xmg2 pg2 gf bot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pg2 on the bottom plate
xmu2 pg2 gf top2 top2 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, keeps xmt2 off
xmd2 gx2 fenb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the front gate
xmcas2 gf vdd gx2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, splits the boosted level

* front switch
xms in gf bus vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ about 40 ohm, 1.7 pF bus tracks in 0.2 ns with the source

* wire loads
cwire_gate gate vss 30f $ wire load, runs past 16 units and 15 comparators
cwire_top1 top1 vss 3f $ wire load
cwire_gf gf vss 3f $ wire load

.ends bootsw
