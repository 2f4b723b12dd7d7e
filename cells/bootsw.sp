* Bootstrapped front switch
.subckt bootsw in bus gate p1 cal vdd vss

* clock buffers
xmi1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives the gate-line pull-down, no faster, so the logic below stays within the rails at ff_cold
xmi1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmi2n p1d p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the start device
xmi2p p1d p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Delay the bottom-plate discharge until the gate line is low, so the bus never sees ground.
* The delay comes from a MIM load on p1x. Long-channel inverters gave the same delay but
* kicked their outputs 0.3 V past the rails.
xmi3n p1x p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi3p p1x p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4n p1bl p1x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds p1bl within 35 mV of ground when the bottom plate undershoots through xma1's gate-drain capacitance
xmi4p p1bl p1x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* front switch enable, p1 and not cal
xmf1n fen p1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the 30 fF on fen fast enough that the front gate still falls with the gate line
xmf2n fen cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf1p fen_u cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes cal, so with cal high fen_u floats near ground, not at the supply, where the p1b edge lifted it to 2.1 V
xmf2p fen p1b fen_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi5n fenb fen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the front pull-down
xmi5p fenb fen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi6n fenx fenb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi6p fenx fenb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi7n fenbl fenx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds fenbl within 35 mV of ground when the bottom plate undershoots through xma2's gate-drain capacitance
xmi7p fenbl fenx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate line bootstrap, bottom plate on the bus
xcb1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF, five times the gate line, keeps 1.45 V of drive
xma1 bot1 p1bl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries the gate-line charging current until xmb1 takes over, with the bottom plate within 35 mV of ground
xmc1 top1 gate vdd top1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 1 pF within the off phase
xmt1 gate pg1 top1 top1 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ lifts 200 fF of gate line in 0.3 ns
xmb1 bot1 gate bus vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ bottom plate follows the bus
xmk1 pg1 p1d bot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start, overpowers xmu1
xmg1 pg1 gate bot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pg1 on the bottom plate
xmu1 pg1 gate top1 top1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, keeps xmt1 off in the off phase
xmd1 gx1 p1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the gate line in 0.3 ns
xmcas1 gate vdd gx1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, four times xmd1 so gx1 follows the falling gate line and vds stays under 1.98 V

* front switch bootstrap, bottom plate on the input
xcb2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF, six times the front gate
xma2 bot2 fenbl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the front-gate charging current, with the bottom plate within 35 mV of ground
xmc2 top2 gf vdd top2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges 250 fF
xmt2 gf pg2 top2 top2 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts the front gate
xmb2 bot2 gf in vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom plate follows the input
xmk2 pg2 fen bot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start, overpowers xmu2
xmg2 pg2 gf bot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pg2 on the bottom plate
xmu2 pg2 gf top2 top2 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, keeps xmt2 off
xmd2 gx2 fenb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the front gate
xmcas2 gf vdd gx2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, three times xmd2 as xmcas1

* front switch
xms in gf bus vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ about 40 ohm, 1.7 pF bus tracks in 0.2 ns with the source

* delay loads
xcdx p1x vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ about 62 fF, holds the bottom plate until the drawn gate line has risen, and delays its discharge
xcfx fenx vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 33 fF, sets the bottom-plate discharge delay

* Load the start-device gates, so that the p1b edges and the charge of the boosted
* nodes move them by less than 50 mV past the rails at ff_cold.
xcfen fen vss sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ about 30 fF, slows fen so that its edge kicks neither fenb nor pg2, and stiffens it against wiring from the boosted nodes
xcpd p1d vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ about 10 fF

.ends bootsw
