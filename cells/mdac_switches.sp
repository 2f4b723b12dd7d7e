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
xmib3n prb pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 16 short pfets
xmib3p prb pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib4n prd prb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives 16 short nfets
xmib4p prd prb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib5n swb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a few um of gate
xmib5p swb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib6n swd swb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a few um of gate
xmib6p swd swb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference lines, open outside p2
xmrfp rline_p p2b vrefp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ about 100 ohm for 15 units at once
xmrfn rline_n p2d vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ about 100 ohm for 15 units at once

* units 1 to 14
xd1 d1 db1 d1b db1b vdd vss mdac_decision
xu1 busp busn gatep gaten bp1p bp1n rline_p rline_n d1b db1 db1b d1 prd prb vdd vss mdac_unit
xd2 d2 db2 d2b db2b vdd vss mdac_decision
xu2 busp busn gatep gaten bp2p bp2n rline_p rline_n d2b db2 db2b d2 prd prb vdd vss mdac_unit
xd3 d3 db3 d3b db3b vdd vss mdac_decision
xu3 busp busn gatep gaten bp3p bp3n rline_p rline_n d3b db3 db3b d3 prd prb vdd vss mdac_unit
xd4 d4 db4 d4b db4b vdd vss mdac_decision
xu4 busp busn gatep gaten bp4p bp4n rline_p rline_n d4b db4 db4b d4 prd prb vdd vss mdac_unit
xd5 d5 db5 d5b db5b vdd vss mdac_decision
xu5 busp busn gatep gaten bp5p bp5n rline_p rline_n d5b db5 db5b d5 prd prb vdd vss mdac_unit
xd6 d6 db6 d6b db6b vdd vss mdac_decision
xu6 busp busn gatep gaten bp6p bp6n rline_p rline_n d6b db6 db6b d6 prd prb vdd vss mdac_unit
xd7 d7 db7 d7b db7b vdd vss mdac_decision
xu7 busp busn gatep gaten bp7p bp7n rline_p rline_n d7b db7 db7b d7 prd prb vdd vss mdac_unit
xd8 d8 db8 d8b db8b vdd vss mdac_decision
xu8 busp busn gatep gaten bp8p bp8n rline_p rline_n d8b db8 db8b d8 prd prb vdd vss mdac_unit
xd9 d9 db9 d9b db9b vdd vss mdac_decision
xu9 busp busn gatep gaten bp9p bp9n rline_p rline_n d9b db9 db9b d9 prd prb vdd vss mdac_unit
xd10 d10 db10 d10b db10b vdd vss mdac_decision
xu10 busp busn gatep gaten bp10p bp10n rline_p rline_n d10b db10 db10b d10 prd prb vdd vss mdac_unit
xd11 d11 db11 d11b db11b vdd vss mdac_decision
xu11 busp busn gatep gaten bp11p bp11n rline_p rline_n d11b db11 db11b d11 prd prb vdd vss mdac_unit
xd12 d12 db12 d12b db12b vdd vss mdac_decision
xu12 busp busn gatep gaten bp12p bp12n rline_p rline_n d12b db12 db12b d12 prd prb vdd vss mdac_unit
xd13 d13 db13 d13b db13b vdd vss mdac_decision
xu13 busp busn gatep gaten bp13p bp13n rline_p rline_n d13b db13 db13b d13 prd prb vdd vss mdac_unit
xd14 d14 db14 d14b db14b vdd vss mdac_decision
xu14 busp busn gatep gaten bp14p bp14n rline_p rline_n d14b db14 db14b d14 prd prb vdd vss mdac_unit

* unit 15, unit 16 in its place when swap is set
xmgd15na u15_dl d15 gd15_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd15nb gd15_m swb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd15pa u15_dl d15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd15pb u15_dl swb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid15n u15_d u15_dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmid15p u15_d u15_dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge15na u15_el db15 ge15_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge15nb ge15_m swb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge15pa u15_el db15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge15pb u15_el swb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmie15n u15_e u15_el vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmie15p u15_e u15_el vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs15na u15_sb p2 gs15_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs15nb gs15_m swd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs15nc u15_sb pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgs15pa gs15_u p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs15pb gs15_u swd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs15pc u15_sb pr gs15_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmis15n u15_s u15_sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmis15p u15_s u15_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu15 busp busn gatep gaten bp15p bp15n rline_p rline_n u15_dl u15_e u15_el u15_d u15_s u15_sb vdd vss mdac_unit

* unit 16, shorted unless swap is set
xmgd16na u16_dl d15 gd16_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd16nb gd16_m swd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd16pa u16_dl d15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd16pb u16_dl swd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid16n u16_d u16_dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmid16p u16_d u16_dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge16na u16_el db15 ge16_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge16nb ge16_m swd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge16pa u16_el db15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmge16pb u16_el swd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmie16n u16_e u16_el vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmie16p u16_e u16_el vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs16na u16_sb p2 gs16_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs16nb gs16_m swb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs16nc u16_sb pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgs16pa gs16_u p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs16pb gs16_u swb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgs16pc u16_sb pr gs16_u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmis16n u16_s u16_sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmis16p u16_s u16_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu16 busp busn gatep gaten bp16p bp16n rline_p rline_n u16_dl u16_e u16_el u16_d u16_s u16_sb vdd vss mdac_unit

* wire loads
cwire_busp busp vss 15f
cwire_busn busn vss 15f
cwire_gatep gatep vss 10f
cwire_gaten gaten vss 10f
cwire_rlinep rline_p vss 20f
cwire_rlinen rline_n vss 20f

.ends mdac_switches

* decision inverters of one unit
.subckt mdac_decision d db dinv dbinv vdd vss
xmdn dinv d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 2 um pfet
xmdp dinv d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen dbinv db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one 2 um pfet
xmep dbinv db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_decision

* one unit's switches, both sides
.subckt mdac_unit busp busn gatep gaten bpp bpn rline_p rline_n upp dnp upn dnn shortn shortp vdd vss

* sample the bus
xmip bpp gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bootstrapped, 16 ps with the unit
xmin bpn gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch to the references
xmup bpp upp rline_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 V needs a pfet, 40 ps on a unit
xmvp bpp dnp rline_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 V, 40 ps on a unit
xmun bpn upn rline_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvn bpn dnn rline_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* short the two bottom plates
xmsn bpp shortn bpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at ff
xmsp bpp shortp bpn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mid-rail, lvt keeps 0.2 V overdrive at 0.9 V and ss_cold
.ends mdac_unit
