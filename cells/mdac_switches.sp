* MDAC unit switches
.subckt mdac_switches busp busn gatep gaten
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p2 pr vrefp vrefn
+ bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n
+ vdd vss

* clock buffers
xmib1n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the reference line pfet
xmib1p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib2n p2d p2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the reference line nfet
xmib2p p2d p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib3n prb pr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 short pfets and their track, falls in 0.2 ns at ss_cold
xmib3p prb pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ at mid-rail 0.17 ns after pr ends at ss_cold, before p1
xmib4n prd prb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 80% down 0.28 ns after pr ends at ss_cold, before p1
xmib4p prd prb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 32 short nfets and their track, rises in 0.5 ns at ss_cold
xmib5n swb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a few um of gate
xmib5p swb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib6n swd swb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a few um of gate
xmib6p swd swb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference lines, open outside p2
xmrfp rline_p p2b vrefp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ about 100 ohm for 15 units at once
xmrfn rline_n p2d vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ about 100 ohm for 15 units at once

* short gating of units 15 and 16, shared by both sides
xmgs15na u15_sb p2 gs15_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs15nb gs15_m swd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs15nc u15_sb pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgs15pa gs15_u p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs15pb gs15_u swd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs15pc u15_sb pr gs15_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmis15n u15_s u15_sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmis15p u15_s u15_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmgs16na u16_sb p2 gs16_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs16nb gs16_m swb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs16nc u16_sb pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgs16pa gs16_u p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs16pb gs16_u swb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs16pc u16_sb pr gs16_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmis16n u16_s u16_sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmis16p u16_s u16_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slices 1 to 14, positive side then negative side
xs1p busp gatep bp1p short1 rline_p rline_n d1 db1 prd prb vdd vss mdac_slice
xs1n busn gaten bp1n short1 rline_p rline_n db1 d1 prd prb vdd vss mdac_slice
xs2p busp gatep bp2p short2 rline_p rline_n d2 db2 prd prb vdd vss mdac_slice
xs2n busn gaten bp2n short2 rline_p rline_n db2 d2 prd prb vdd vss mdac_slice
xs3p busp gatep bp3p short3 rline_p rline_n d3 db3 prd prb vdd vss mdac_slice
xs3n busn gaten bp3n short3 rline_p rline_n db3 d3 prd prb vdd vss mdac_slice
xs4p busp gatep bp4p short4 rline_p rline_n d4 db4 prd prb vdd vss mdac_slice
xs4n busn gaten bp4n short4 rline_p rline_n db4 d4 prd prb vdd vss mdac_slice
xs5p busp gatep bp5p short5 rline_p rline_n d5 db5 prd prb vdd vss mdac_slice
xs5n busn gaten bp5n short5 rline_p rline_n db5 d5 prd prb vdd vss mdac_slice
xs6p busp gatep bp6p short6 rline_p rline_n d6 db6 prd prb vdd vss mdac_slice
xs6n busn gaten bp6n short6 rline_p rline_n db6 d6 prd prb vdd vss mdac_slice
xs7p busp gatep bp7p short7 rline_p rline_n d7 db7 prd prb vdd vss mdac_slice
xs7n busn gaten bp7n short7 rline_p rline_n db7 d7 prd prb vdd vss mdac_slice
xs8p busp gatep bp8p short8 rline_p rline_n d8 db8 prd prb vdd vss mdac_slice
xs8n busn gaten bp8n short8 rline_p rline_n db8 d8 prd prb vdd vss mdac_slice
xs9p busp gatep bp9p short9 rline_p rline_n d9 db9 prd prb vdd vss mdac_slice
xs9n busn gaten bp9n short9 rline_p rline_n db9 d9 prd prb vdd vss mdac_slice
xs10p busp gatep bp10p short10 rline_p rline_n d10 db10 prd prb vdd vss mdac_slice
xs10n busn gaten bp10n short10 rline_p rline_n db10 d10 prd prb vdd vss mdac_slice
xs11p busp gatep bp11p short11 rline_p rline_n d11 db11 prd prb vdd vss mdac_slice
xs11n busn gaten bp11n short11 rline_p rline_n db11 d11 prd prb vdd vss mdac_slice
xs12p busp gatep bp12p short12 rline_p rline_n d12 db12 prd prb vdd vss mdac_slice
xs12n busn gaten bp12n short12 rline_p rline_n db12 d12 prd prb vdd vss mdac_slice
xs13p busp gatep bp13p short13 rline_p rline_n d13 db13 prd prb vdd vss mdac_slice
xs13n busn gaten bp13n short13 rline_p rline_n db13 d13 prd prb vdd vss mdac_slice
xs14p busp gatep bp14p short14 rline_p rline_n d14 db14 prd prb vdd vss mdac_slice
xs14n busn gaten bp14n short14 rline_p rline_n db14 d14 prd prb vdd vss mdac_slice

* slice 15 switched unless swap is set, slice 16 in its place when it is
xs15p busp gatep bp15p short15 rline_p rline_n d15 db15 u15_s u15_sb swb vdd vss mdac_slice_swap
xs15n busn gaten bp15n short15 rline_p rline_n db15 d15 u15_s u15_sb swb vdd vss mdac_slice_swap
xs16p busp gatep bp16p short16 rline_p rline_n d15 db15 u16_s u16_sb swd vdd vss mdac_slice_swap
xs16n busn gaten bp16n short16 rline_p rline_n db15 d15 u16_s u16_sb swd vdd vss mdac_slice_swap

.ends mdac_switches

* one unit's switches on one side
.subckt mdac_slice bus gate bp mid rline_p rline_n up dn shortn shortp vdd vss

* sample the bus
xmi bp gate bus vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bootstrapped, 16 ps with the unit

* switch to the references
xmdn upb up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 2 um pfet
xmdp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu bp upb rline_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 V needs a pfet, 40 ps on a unit
xmv bp dn rline_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 V, 40 ps on a unit

* half of the short, in series with the other side's
xmsn bp shortn mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at ff, in series with the other side's
xmsp bp shortp mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps 0.2 V overdrive at mid-rail and ss_cold, 8.4 kohm in series at ss_cold
.ends mdac_slice

* one side of units 15 and 16, references gated by en
.subckt mdac_slice_swap bus gate bp mid rline_p rline_n up dn shortn shortp en vdd vss

* sample the bus
xmi bp gate bus vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bootstrapped, 16 ps with the unit

* gate the decisions
xmgna upl up gu_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xmgnb gu_m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgpa upl up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgpb upl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhna dnl dn gd_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhnb gd_m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhpa dnl dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhpb dnl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn dng dnl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 1 um nfet
xmhp dng dnl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch to the references
xmu bp upl rline_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 V needs a pfet, 40 ps on a unit
xmv bp dng rline_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 V, 40 ps on a unit

* half of the short, in series with the other side's
xmsn bp shortn mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at ff, in series with the other side's
xmsp bp shortp mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps 0.2 V overdrive at mid-rail and ss_cold, 8.4 kohm in series at ss_cold
.ends mdac_slice_swap
