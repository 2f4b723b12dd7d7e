* lynstage comparator
.subckt comparator busp busn gatep gaten refp refn vcm refen p1e pc pr force_en force_val d db vdd vss

* sample the bus on the boosted gate line
xsbp busp gatep botp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the mdac unit switch, equal tau
xsbn busn gaten botn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the mdac unit switch, equal tau
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF, as an mdac unit
xcn topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF, as an mdac unit

* reset the top plates to vcm until p1e falls
* The reset is slow on purpose. The MDAC's summing nodes follow the bus through about 1 kohm on
* 1.5 pF and hold the input of 1.0 to 2.6 ns before p1e falls, so the top plates must lag the
* bus as much (about 19 kohm at tt). The lvt pfet with its body on the plate tracks the MDAC's
* reset at the slow corners and the native chain at the fast one. Off, every gate sits at least
* 0.5 V beyond its source.
* The long inverter sets when the pfet releases against the chain. Against a minimum inverter it
* moves the sampling instant about 35 ps earlier at tt and 10 ps later at ff_cold, a spread that
* the resistances alone cannot correct.
* The inverter stays local. One shared inverter for all fifteen comparators, sized to cross
* mid-rail at the same instant, took about 4% more Newton iterations in the stage transient.
xrsn p1eb p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sets the pfet release, see above
xrsp p1eb p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ sets the pfet release, see above
xrtp1 topp p1e rtp1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.87 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ chain of three, 30 kohm at tt
xrtp2 rtp1 p1e rtp2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtp3 rtp2 p1e vcm vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtn1 topn p1e rtn1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.87 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ chain of three, 30 kohm at tt
xrtn2 rtn1 p1e rtn2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtn3 rtn2 p1e vcm vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrpp topp p1eb vcm topp sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.6 ad=0.131 as=0.131 pd=1.48 ps=1.48  $ 51 kohm at tt, 0.33 V of overdrive at ss_cold with no body effect
xrpn topn p1eb vcm topn sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.6 ad=0.131 as=0.131 pd=1.48 ps=1.48  $ 51 kohm at tt, 0.33 V of overdrive at ss_cold with no body effect

* move the bottom plates to the taps while refen is high
* pr is not used. The bottom plates stay on their own taps from the end of p1 to the
* next p1, so the charge that they bring to the bus never depends on a decision.
xtp botp refen refp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 to 4 kohm, settles in 0.3 ns
xtn botn refen refn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 to 4 kohm, settles in 0.3 ns

* preamplify, so that the latch kick stays off the taps
* Without this stage the kick of all fifteen latches through the ladder moved the trip
* points of the outer comparators by 16 to 40 mV.
xpat pt vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 10 to 25 uA over corners
xpap gn topp pt vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.3 ad=1.94 as=1.94 pd=14 ps=14  $ 2 um2 for offset
xpan gp topn pt vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.3 ad=1.94 as=1.94 pd=14 ps=14  $ 2 um2 for offset
xrlp vdd gp vss sky130_fd_pr__res_high_po w=0.35 l=26  $ 25 kohm, gain 3 to 5
xrln vdd gn vss sky130_fd_pr__res_high_po w=0.35 l=26  $ 25 kohm, gain 3 to 5

* latch on pc
xtail tail pc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ decision in 0.3 to 0.5 ns
xinp xp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ offset divided by preamp gain
xinn xn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ offset divided by preamp gain
xcnp op on xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.3 um2, light output load
xcnn on op xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.3 um2, light output load
xcpp op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light output load
xcpn on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light output load
xrop op pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears d within 0.5 ns of pc
xron on pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears d within 0.5 ns of pc
xrxp xp pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, clears memory
xrxn xn pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, clears memory

* force the decision, so it follows pc
* A forced low pulls op to force_val itself while pc is high, so it needs no inverter.
xf1 on force_en f1m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats a full-scale input
xf2 f1m force_val tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats a full-scale input
xf3 op force_en f0m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats a full-scale input
xf4 f0m pc force_val vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ beats a full-scale input

* pass the winning output, both low until the latch resolves
* Each pfet passes one latch node and takes its gate from the other, so it conducts only once
* op and on are a threshold apart. d and db can never be high together, even while both fall.
xd1 d on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds d low through the reset
xd2 op on d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ d within 0.2 ns of pc at 100 mV
xb1 db op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds db low through the reset
xb2 on op db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ db within 0.2 ns of pc at 100 mV

* wire loads
cwire_botp botp vss 2f
cwire_botn botn vss 2f
cwire_topp topp vss 2f
cwire_topn topn vss 2f
cwire_gp gp vss 2f
cwire_gn gn vss 2f
.ends comparator
