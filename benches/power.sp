* lynstage power at 20 MS/s

.include $ROOT/cells/wiring.sp
.include $ROOT/cells/mdac.sp
.include $ROOT/cells/subadc.sp
.include $ROOT/cells/stage.sp
.include $ROOT/benches/next_stage.sp
.param vcmi=1.1
.options klu reltol=3e-4

* supplies and references
vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vladp ladp_src 0 {vrefp}
rladp ladp_src ladp 50
vladn ladn_src 0 {vrefn}
rladn ladn_src ladn 50

* phases through 50 ohm
vp1 p1_src 0 pulse(0 {vdd} 0.95n 100p 100p 21.4n 50n)
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} 0.95n 100p 100p 20.9n 50n)
rp1e p1e_src p1e 50
vp2 p2_src 0 pulse(0 {vdd} 23.95n 100p 100p 24.9n 50n)
rp2 p2_src p2 50
vpc pc_src 0 pulse(0 {vdd} 23.95n 100p 100p 24.9n 50n)
rpc pc_src pc 50
vpr pr_src 0 pulse(0 {vdd} 49.25n 100p 100p 1.3n 50n)
rpr pr_src pr 50

* full-scale ramp over 16 conversions
vinp inp_src 0 pwl(0 {vcm-0.4} 100n {vcm-0.4} 900n {vcm+0.4} 1u {vcm+0.4})
rinp inp_src inp 50
vinn inn_src 0 pwl(0 {vcm+0.4} 100n {vcm+0.4} 900n {vcm-0.4} 1u {vcm-0.4})
rinn inn_src inn 50

* stage in normal conversion, controls low
xstage inp inn ladp ladn vrefp vrefn vcm vcmi p1 p1e p2 pc pr 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ outp outn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd 0 stage

* next stage
xload outp outn p1 p2 vdd 0 next_stage

.control
save vdd vrefp vrefn vcm vcmi ladp_src ladn_src vvdd#branch vvrefp#branch vvrefn#branch vvcm#branch vvcmi#branch vladp#branch vladn#branch
set num_threads=1
tran 0.5n 900n 0 1n
let ptot = -(v(vdd)*vvdd#branch + v(vrefp)*vvrefp#branch + v(vrefn)*vvrefn#branch + v(vcm)*vvcm#branch + v(vcmi)*vvcmi#branch + v(ladp_src)*vladp#branch + v(ladn_src)*vladn#branch)
meas tran pmean avg ptot from=100n to=900n
let total = pmean*1e3
echo "total_mw = $&total"
.endc
.end
