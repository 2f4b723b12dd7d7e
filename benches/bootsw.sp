* lynstage bootstrap device voltages

* supplies and levels
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vcal cal_src 0 0
rcal cal_src cal 50

* p1 through 50 ohm, 100 ps edges, 20 MS/s
vp1 p1_src 0 pulse(0 {vdd} 0.95n 100p 100p 21.4n 50n)
rp1 p1_src p1 50

* input held at 1.3 V through 50 ohm
vin in_src 0 1.3
rin in_src in 50

* front switch with one side of the stage as its load
xboot in bus gate p1 cal vdd 0 bootsw
cwire_bus bus 0 20f
cwire_gate gate 0 10f

* unit switches on the gate line, 16 MDAC units and 15 comparators
xunit plate gate bus 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=31
xcunit plate vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=31

.control
set num_threads=1

* second period, every edge resolved to 10 ps
tran 10p 100n 0 10p
let window = time ge 50n

* worst gate-source, gate-drain and drain-source voltage of each device
let gsxmi1n = vecmax(abs(v(p1) - 0) * window)
let gdxmi1n = vecmax(abs(v(p1) - v(xboot.p1b)) * window)
let dsxmi1n = vecmax(abs(v(xboot.p1b) - 0) * window)
let gsxmi1p = vecmax(abs(v(p1) - v(vdd)) * window)
let gdxmi1p = vecmax(abs(v(p1) - v(xboot.p1b)) * window)
let dsxmi1p = vecmax(abs(v(xboot.p1b) - v(vdd)) * window)
let gsxmi2n = vecmax(abs(v(xboot.p1b) - 0) * window)
let gdxmi2n = vecmax(abs(v(xboot.p1b) - v(xboot.p1d)) * window)
let dsxmi2n = vecmax(abs(v(xboot.p1d) - 0) * window)
let gsxmi2p = vecmax(abs(v(xboot.p1b) - v(vdd)) * window)
let gdxmi2p = vecmax(abs(v(xboot.p1b) - v(xboot.p1d)) * window)
let dsxmi2p = vecmax(abs(v(xboot.p1d) - v(vdd)) * window)
let gsxmi3n = vecmax(abs(v(xboot.p1b) - 0) * window)
let gdxmi3n = vecmax(abs(v(xboot.p1b) - v(xboot.p1x)) * window)
let dsxmi3n = vecmax(abs(v(xboot.p1x) - 0) * window)
let gsxmi3p = vecmax(abs(v(xboot.p1b) - v(vdd)) * window)
let gdxmi3p = vecmax(abs(v(xboot.p1b) - v(xboot.p1x)) * window)
let dsxmi3p = vecmax(abs(v(xboot.p1x) - v(vdd)) * window)
let gsxmi4n = vecmax(abs(v(xboot.p1x) - 0) * window)
let gdxmi4n = vecmax(abs(v(xboot.p1x) - v(xboot.p1bl)) * window)
let dsxmi4n = vecmax(abs(v(xboot.p1bl) - 0) * window)
let gsxmi4p = vecmax(abs(v(xboot.p1x) - v(vdd)) * window)
let gdxmi4p = vecmax(abs(v(xboot.p1x) - v(xboot.p1bl)) * window)
let dsxmi4p = vecmax(abs(v(xboot.p1bl) - v(vdd)) * window)
let gsxmf1n = vecmax(abs(v(xboot.p1b) - 0) * window)
let gdxmf1n = vecmax(abs(v(xboot.p1b) - v(xboot.fen)) * window)
let dsxmf1n = vecmax(abs(v(xboot.fen) - 0) * window)
let gsxmf2n = vecmax(abs(v(cal) - 0) * window)
let gdxmf2n = vecmax(abs(v(cal) - v(xboot.fen)) * window)
let dsxmf2n = vecmax(abs(v(xboot.fen) - 0) * window)
let gsxmf1p = vecmax(abs(v(cal) - v(vdd)) * window)
let gdxmf1p = vecmax(abs(v(cal) - v(xboot.fen_u)) * window)
let dsxmf1p = vecmax(abs(v(xboot.fen_u) - v(vdd)) * window)
let gsxmf2p = vecmax(abs(v(xboot.p1b) - v(xboot.fen_u)) * window)
let gdxmf2p = vecmax(abs(v(xboot.p1b) - v(xboot.fen)) * window)
let dsxmf2p = vecmax(abs(v(xboot.fen) - v(xboot.fen_u)) * window)
let gsxmi5n = vecmax(abs(v(xboot.fen) - 0) * window)
let gdxmi5n = vecmax(abs(v(xboot.fen) - v(xboot.fenb)) * window)
let dsxmi5n = vecmax(abs(v(xboot.fenb) - 0) * window)
let gsxmi5p = vecmax(abs(v(xboot.fen) - v(vdd)) * window)
let gdxmi5p = vecmax(abs(v(xboot.fen) - v(xboot.fenb)) * window)
let dsxmi5p = vecmax(abs(v(xboot.fenb) - v(vdd)) * window)
let gsxmi6n = vecmax(abs(v(xboot.fenb) - 0) * window)
let gdxmi6n = vecmax(abs(v(xboot.fenb) - v(xboot.fenx)) * window)
let dsxmi6n = vecmax(abs(v(xboot.fenx) - 0) * window)
let gsxmi6p = vecmax(abs(v(xboot.fenb) - v(vdd)) * window)
let gdxmi6p = vecmax(abs(v(xboot.fenb) - v(xboot.fenx)) * window)
let dsxmi6p = vecmax(abs(v(xboot.fenx) - v(vdd)) * window)
let gsxmi7n = vecmax(abs(v(xboot.fenx) - 0) * window)
let gdxmi7n = vecmax(abs(v(xboot.fenx) - v(xboot.fenbl)) * window)
let dsxmi7n = vecmax(abs(v(xboot.fenbl) - 0) * window)
let gsxmi7p = vecmax(abs(v(xboot.fenx) - v(vdd)) * window)
let gdxmi7p = vecmax(abs(v(xboot.fenx) - v(xboot.fenbl)) * window)
let dsxmi7p = vecmax(abs(v(xboot.fenbl) - v(vdd)) * window)
let gsxma1 = vecmax(abs(v(xboot.p1bl) - 0) * window)
let gdxma1 = vecmax(abs(v(xboot.p1bl) - v(xboot.bot1)) * window)
let dsxma1 = vecmax(abs(v(xboot.bot1) - 0) * window)
let gsxmc1 = vecmax(abs(v(gate) - v(vdd)) * window)
let gdxmc1 = vecmax(abs(v(gate) - v(xboot.top1)) * window)
let dsxmc1 = vecmax(abs(v(xboot.top1) - v(vdd)) * window)
let gsxmt1 = vecmax(abs(v(xboot.pg1) - v(xboot.top1)) * window)
let gdxmt1 = vecmax(abs(v(xboot.pg1) - v(gate)) * window)
let dsxmt1 = vecmax(abs(v(gate) - v(xboot.top1)) * window)
let gsxmb1 = vecmax(abs(v(gate) - v(bus)) * window)
let gdxmb1 = vecmax(abs(v(gate) - v(xboot.bot1)) * window)
let dsxmb1 = vecmax(abs(v(xboot.bot1) - v(bus)) * window)
let gsxmk1 = vecmax(abs(v(xboot.p1d) - v(xboot.bot1)) * window)
let gdxmk1 = vecmax(abs(v(xboot.p1d) - v(xboot.pg1)) * window)
let dsxmk1 = vecmax(abs(v(xboot.pg1) - v(xboot.bot1)) * window)
let gsxmg1 = vecmax(abs(v(gate) - v(xboot.bot1)) * window)
let gdxmg1 = vecmax(abs(v(gate) - v(xboot.pg1)) * window)
let dsxmg1 = vecmax(abs(v(xboot.pg1) - v(xboot.bot1)) * window)
let gsxmu1 = vecmax(abs(v(gate) - v(xboot.top1)) * window)
let gdxmu1 = vecmax(abs(v(gate) - v(xboot.pg1)) * window)
let dsxmu1 = vecmax(abs(v(xboot.pg1) - v(xboot.top1)) * window)
let gsxmd1 = vecmax(abs(v(xboot.p1b) - 0) * window)
let gdxmd1 = vecmax(abs(v(xboot.p1b) - v(xboot.gx1)) * window)
let dsxmd1 = vecmax(abs(v(xboot.gx1) - 0) * window)
let gsxmcas1 = vecmax(abs(v(vdd) - v(xboot.gx1)) * window)
let gdxmcas1 = vecmax(abs(v(vdd) - v(gate)) * window)
let dsxmcas1 = vecmax(abs(v(gate) - v(xboot.gx1)) * window)
let gsxma2 = vecmax(abs(v(xboot.fenbl) - 0) * window)
let gdxma2 = vecmax(abs(v(xboot.fenbl) - v(xboot.bot2)) * window)
let dsxma2 = vecmax(abs(v(xboot.bot2) - 0) * window)
let gsxmc2 = vecmax(abs(v(xboot.gf) - v(vdd)) * window)
let gdxmc2 = vecmax(abs(v(xboot.gf) - v(xboot.top2)) * window)
let dsxmc2 = vecmax(abs(v(xboot.top2) - v(vdd)) * window)
let gsxmt2 = vecmax(abs(v(xboot.pg2) - v(xboot.top2)) * window)
let gdxmt2 = vecmax(abs(v(xboot.pg2) - v(xboot.gf)) * window)
let dsxmt2 = vecmax(abs(v(xboot.gf) - v(xboot.top2)) * window)
let gsxmb2 = vecmax(abs(v(xboot.gf) - v(in)) * window)
let gdxmb2 = vecmax(abs(v(xboot.gf) - v(xboot.bot2)) * window)
let dsxmb2 = vecmax(abs(v(xboot.bot2) - v(in)) * window)
let gsxmk2 = vecmax(abs(v(xboot.fen) - v(xboot.bot2)) * window)
let gdxmk2 = vecmax(abs(v(xboot.fen) - v(xboot.pg2)) * window)
let dsxmk2 = vecmax(abs(v(xboot.pg2) - v(xboot.bot2)) * window)
let gsxmg2 = vecmax(abs(v(xboot.gf) - v(xboot.bot2)) * window)
let gdxmg2 = vecmax(abs(v(xboot.gf) - v(xboot.pg2)) * window)
let dsxmg2 = vecmax(abs(v(xboot.pg2) - v(xboot.bot2)) * window)
let gsxmu2 = vecmax(abs(v(xboot.gf) - v(xboot.top2)) * window)
let gdxmu2 = vecmax(abs(v(xboot.gf) - v(xboot.pg2)) * window)
let dsxmu2 = vecmax(abs(v(xboot.pg2) - v(xboot.top2)) * window)
let gsxmd2 = vecmax(abs(v(xboot.fenb) - 0) * window)
let gdxmd2 = vecmax(abs(v(xboot.fenb) - v(xboot.gx2)) * window)
let dsxmd2 = vecmax(abs(v(xboot.gx2) - 0) * window)
let gsxmcas2 = vecmax(abs(v(vdd) - v(xboot.gx2)) * window)
let gdxmcas2 = vecmax(abs(v(vdd) - v(xboot.gf)) * window)
let dsxmcas2 = vecmax(abs(v(xboot.gf) - v(xboot.gx2)) * window)
let gsxms = vecmax(abs(v(xboot.gf) - v(bus)) * window)
let gdxms = vecmax(abs(v(xboot.gf) - v(in)) * window)
let dsxms = vecmax(abs(v(in) - v(bus)) * window)

let vmax = 0
set worst = none
foreach device xmi1n xmi1p xmi2n xmi2p xmi3n xmi3p xmi4n xmi4p xmf1n xmf2n xmf1p xmf2p xmi5n xmi5p xmi6n xmi6p xmi7n xmi7p xma1 xmc1 xmt1 xmb1 xmk1 xmg1 xmu1 xmd1 xmcas1 xma2 xmc2 xmt2 xmb2 xmk2 xmg2 xmu2 xmd2 xmcas2 xms
  foreach pair gs gd ds
    let value = $pair$device
    if value > 1.8
      echo "bootsw: $device $pair $&value V"
    end
    if value > vmax
      let vmax = value
      set worst = "$device $pair"
    end
  end
end
echo "bootsw: worst is $worst"
echo "vmax_v = $&vmax"
.endc
.end
