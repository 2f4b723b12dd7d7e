Residue-amplifier HD3 at region 8

.include $ROOT/cells/wiring.sp
.include $ROOT/cells/mdac.sp
.include $ROOT/benches/bus_load.sp
.include $ROOT/benches/region8.sp
.include $ROOT/benches/next_stage.sp

* input offset to the middle of region 8, sine for 200 mVpp of residue at alpha 1.46
.param offset=0.025 amplitude=0.0342 fin=9.375meg

* supply and bench levels, 50 ohm each
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vcmi_src vcmi_s 0 1.1
rvcmi vcmi_s vcmi 50
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vlow_src low_s 0 0
rcal low_s cal 50
rswap low_s swap 50

* phases, 100 ps edges through 50 ohm, 20 MS/s
vp1 p1_s 0 pulse(0 {vdd} 0.95n 100p 100p 21.4n 50n)
rp1 p1_s p1 50
vp1e p1e_s 0 pulse(0 {vdd} 0.95n 100p 100p 20.9n 50n)
rp1e p1e_s p1e 50
vp2 p2_s 0 pulse(0 {vdd} 23.95n 100p 100p 24.9n 50n)
rp2 p2_s p2 50
vpr pr_s 0 pulse(0 {vdd} 49.25n 100p 100p 1.3n 50n)
rpr pr_s pr 50

* region 8 decisions, valid from 0.5 ns after pc rises until pc falls
vdec dec_s 0 pulse(0 {vdd} 24.45n 100p 100p 24.4n 50n)
xdec dec_s low_s d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 region8

* input, 50 ohm a side
vinp inp_s 0 sin({vcm+offset} {amplitude} {fin} 0 0 0)
rinp inp_s inp 50
vinn inn_s 0 sin({vcm-offset} {-amplitude} {fin} 0 0 0)
rinn inn_s inn 50

* front switches
xbootp inp bootbusp bootgatep p1 cal vdd 0 bootsw
xbootn inn bootbusn bootgaten p1 cal vdd 0 bootsw

* bus and gate lines between the blocks
xwire bootbusp bootbusn bootgatep bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten 0 sampling_wiring

* comparator sampling networks on the bus
xbus rowbusp rowbusn rowgatep rowgaten vcm 0 bus_load

* MDAC
xmdac busp busn gatep gaten d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p1 p1e p2 pr vrefp vrefn vcmi outp outn vdd 0 mdac

* next stage, 400 fF a side, joined in p2 and emptied in p1
xload outp outn p1 p2 vdd 0 next_stage

* A relative tolerance of 3e-4 and a 1 ns step limit moved hd3 by at most
* 0.4 dB at tt and ss_hot, within the bench's own solver noise. KLU then took
* 16% less CPU and left hd3 unchanged at tt.
.options reltol=3e-4 klu

.control
set num_threads=1
save outp outn

* two settling conversions, then 32 strobes at 48.5 ns of each period
tran 0.5n 1748.6n 0 1n
let vres = v(outp) - v(outn)
linearize vres
set strobe_plot = $curplot
setplot new
let residue = vector(32)
let k = 0
while k < 32
  let residue[k] = {$strobe_plot}.vres[97 + 100*(k + 2)]
  let k = k + 1
end
wrdata hd3_residue.txt residue
.endc
.end
