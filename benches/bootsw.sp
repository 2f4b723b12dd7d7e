* lynstage bootstrap device voltages

.include $ROOT/cells/wiring.sp
.include $ROOT/cells/mdac.sp
.include $ROOT/benches/bus_load.sp

* supplies and levels, 50 ohm each
vvdd vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 50
vvcmi vcmi_src 0 1.1
rvcmi vcmi_src vcmi 50
vlow low_src 0 0
rlow low_src low 50
rcal low_src cal 50

* phases through 50 ohm, 100 ps edges, 20 MS/s
vp1 p1_src 0 pulse(0 {vdd} 0.95n 100p 100p 21.4n 50n)
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} 0.95n 100p 100p 20.9n 50n)
rp1e p1e_src p1e 50
vpr pr_src 0 pulse(0 {vdd} 49.25n 100p 100p 1.3n 50n)
rpr pr_src pr 50

* positive input held at 1.3 V, negative at 0.5 V, 50 ohm each
vin in_src 0 1.3
rin in_src in 50
vinn inn_src 0 0.5
rinn inn_src inn 50

* front switches, the one under test on the positive side
xboot in bus gate p1 cal vdd 0 bootsw
xbootn inn bootbusn bootgaten p1 cal vdd 0 bootsw

* bus and gate lines between the blocks
xwire bus bootbusn gate bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten 0 sampling_wiring

* MDAC with its units idle, and the comparators' sampling networks
xmdac busp busn gatep gaten low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low
+ low p1 p1e low pr vrefp vrefn vcmi outp outn vdd 0 mdac
xcomparators rowbusp rowbusn rowgatep rowgaten vcm 0 bus_load

.control
set num_threads=1

* list the bootstrap devices, one a line: name, gate, drain, source
* Nodes are written as vector names, and ground as 0.
set devices = (
+ xmi1n    p1           xboot.p1b    0
+ xmi1p    p1           xboot.p1b    vdd
+ xmi2n    xboot.p1b    xboot.p1d    0
+ xmi2p    xboot.p1b    xboot.p1d    vdd
+ xmi3n    xboot.p1b    xboot.p1x    0
+ xmi3p    xboot.p1b    xboot.p1x    vdd
+ xmi4n    xboot.p1x    xboot.p1bl   0
+ xmi4p    xboot.p1x    xboot.p1bl   vdd
+ xmf1n    xboot.p1b    xboot.fen    0
+ xmf2n    cal          xboot.fen    0
+ xmf1p    cal          xboot.fen_u  vdd
+ xmf2p    xboot.p1b    xboot.fen    xboot.fen_u
+ xmi5n    xboot.fen    xboot.fenb   0
+ xmi5p    xboot.fen    xboot.fenb   vdd
+ xmi6n    xboot.fenb   xboot.fenx   0
+ xmi6p    xboot.fenb   xboot.fenx   vdd
+ xmi7n    xboot.fenx   xboot.fenbl  0
+ xmi7p    xboot.fenx   xboot.fenbl  vdd
+ xma1     xboot.p1bl   xboot.bot1   0
+ xmc1     gate         xboot.top1   vdd
+ xmt1     xboot.pg1    gate         xboot.top1
+ xmb1     gate         xboot.bot1   bus
+ xmk1     xboot.p1d    xboot.pg1    xboot.bot1
+ xmg1     gate         xboot.pg1    xboot.bot1
+ xmu1     gate         xboot.pg1    xboot.top1
+ xmd1     xboot.p1b    xboot.gx1    0
+ xmcas1   vdd          gate         xboot.gx1
+ xma2     xboot.fenbl  xboot.bot2   0
+ xmc2     xboot.gf     xboot.top2   vdd
+ xmt2     xboot.pg2    xboot.gf     xboot.top2
+ xmb2     xboot.gf     xboot.bot2   in
+ xmk2     xboot.fen    xboot.pg2    xboot.bot2
+ xmg2     xboot.gf     xboot.pg2    xboot.bot2
+ xmu2     xboot.gf     xboot.pg2    xboot.top2
+ xmd2     xboot.fenb   xboot.gx2    0
+ xmcas2   vdd          xboot.gf     xboot.gx2
+ xms      xboot.gf     in           bus
+ )

* second period, every edge resolved to 10 ps
tran 10p 100n 0 10p
let window = time ge 50n

* take the worst gate-source, gate-drain and drain-source voltage of each device
let vmax = 0
set worst = none
let missing = 0
let index = 1
while index le $#devices
  set device = $devices[$&index]
  let terminal = index + 1
  set gate = $devices[$&terminal]
  let terminal = index + 2
  set drain = $devices[$&terminal]
  let terminal = index + 3
  set source = $devices[$&terminal]
  let vgs = -1
  let vgd = -1
  let vds = -1
  let vgs = vecmax(abs($gate - $source) * window)
  let vgd = vecmax(abs($gate - $drain) * window)
  let vds = vecmax(abs($drain - $source) * window)
  if vgs < 0 | vgd < 0 | vds < 0
    echo "bootsw: $device has a node that is not in the run"
    let missing = missing + 1
  end
  if vgs > vmax
    let vmax = vgs
    set worst = "$device gate to source"
  end
  if vgd > vmax
    let vmax = vgd
    set worst = "$device gate to drain"
  end
  if vds > vmax
    let vmax = vds
    set worst = "$device drain to source"
  end
  let index = index + 4
end

* A device with an unknown node would keep the old values, so the figure is withheld.
echo "bootsw: worst is $worst"
if missing = 0
  echo "vmax_v = $&vmax"
end
.endc
.end
