Residue settling of the MDAC

.include $ROOT/cells/wiring.sp
.include $ROOT/benches/bus_load.sp
.include $ROOT/benches/region8.sp
.include $ROOT/benches/next_stage.sp

* amplify phase stretched by this factor in the reference run
.param stretch=1
.param vid=0.18
.param rfix=1e15
.options klu

* phase levels before the first edge, raised for the on-resistance points
.param p1op=0 p1eop=0 p2op=0 prop=0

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

* phases, 100 ps edges through 50 ohm
vp1 p1_s 0 pulse({vdd*p1op} {vdd} 0.95n 100p 100p 21.4n 1u)
rp1 p1_s p1 50
vp1e p1e_s 0 pulse({vdd*p1eop} {vdd} 0.95n 100p 100p 20.9n 1u)
rp1e p1e_s p1e 50
vp2 p2_s 0 pulse({vdd*p2op} {vdd} 23.95n 100p 100p {25n*stretch-100p} 1u)
rp2 p2_s p2 50
vpr pr_s 0 pulse({vdd*prop} {vdd} {24n+25n*stretch+0.25n} 100p 100p 1.3n 1u)
rpr pr_s pr 50

* region 8 decisions, valid 0.5 ns after pc rises
vdec dec_s 0 pulse(0 {vdd} 24.45n 100p 100p {25n*stretch-0.6n} 1u)
xdec dec_s low_s d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 region8

* input, 50 ohm a side
vinp inp_s 0 {vcm+vid/2}
rinp inp_s inp 50
vinn inn_s 0 {vcm-vid/2}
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
xswitch busp busn gatep gaten d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p2 pr vrefp vrefn sw1p sw2p sw3p sw4p sw5p sw6p sw7p sw8p sw9p sw10p sw11p sw12p sw13p sw14p sw15p sw16p
+ sw1n sw2n sw3n sw4n sw5n sw6n sw7n sw8n sw9n sw10n sw11n sw12n sw13n sw14n sw15n sw16n vdd 0 mdac_switches
xcore bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n sump sumn outp outn outp outn p1 p1e vcmi vdd 0 mdac_core

* bottom plates down to the core
xfanout sw1p sw2p sw3p sw4p sw5p sw6p sw7p sw8p sw9p sw10p sw11p sw12p sw13p sw14p sw15p sw16p
+ sw1n sw2n sw3n sw4n sw5n sw6n sw7n sw8n sw9n sw10n sw11n sw12n sw13n sw14n sw15n sw16n
+ bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n 0 plate_fanout

* next stage, 400 fF a side, joined in p2 and emptied in p1
xload outp outn p1 p2 vdd 0 next_stage

* on-resistance fixtures, open in the transients
isum_p 0 sump dc 0
isum_n sumn 0 dc 0
iout_p 0 outp dc 0
iout_n outn 0 dc 0
ishort_p 0 bp16p dc 0
ishort_n bp16n 0 dc 0
ipr_p 0 bp1p dc 0
ipr_n bp1n 0 dc 0
rfix16p bp16p vcm {rfix}
rfix16n bp16n vcm {rfix}
rfix1p bp1p vcm {rfix}
rfix1n bp1n vcm {rfix}

.control
set num_threads=1
save outp outn

* run the normal amplify phase
tran 0.1n 48.6n
let vres = v(outp) - v(outn)
linearize vres
let res = vres[485]
set res_normal = $&res

* run it ten times longer
* A 1 ns step limit in this run took a third less CPU and moved the settled
* residue by 8 uV at ss_hot.
alterparam stretch=10
reset
tran 0.1n 269.1n 0 1n
let vres = v(outp) - v(outn)
linearize vres
let res_long = vres[2690]
let error_mv = abs($res_normal - res_long)*1000
let residue_mv = res_long*1000
echo "residue_mv = $&residue_mv"
echo "error_mv = $&error_mv"

* tie the measured unit plates to vcm through 1 Mohm
alterparam stretch=1
alterparam rfix=1e6
save sump sumn outp outn bp1p bp1n bp16p bp16n

* measure the reset and the output short in p1
alterparam p1op=1
alterparam p1eop=1
reset
op
let base = v(sump) - v(sumn)
set sum0 = $&base
let base = v(outp) - v(outn)
set out0 = $&base
alter isum_p dc=1u
alter isum_n dc=1u
op
let ron = (v(sump) - v(sumn) - $sum0)/2u
set ron_sumreset_ohm = $&ron
alter isum_p dc=0
alter isum_n dc=0
alter iout_p dc=1u
alter iout_n dc=1u
op
let ron = (v(outp) - v(outn) - $out0)/1u
set rout_shorted = $&ron

* measure the opamp output alone, short open
alterparam p1op=0
reset
op
let base = v(outp) - v(outn)
set out0 = $&base
alter iout_p dc=1u
alter iout_n dc=1u
op
let rout_open = (v(outp) - v(outn) - $out0)/1u
let ron = 1/(1/$rout_shorted - 1/rout_open)
set ron_outshort_ohm = $&ron

* measure the unit-16 short in p2
alterparam p2op=1
reset
op
let base = v(bp16p) - v(bp16n)
set u0 = $&base
alter ishort_p dc=1u
alter ishort_n dc=1u
op
let ron = 1/(1u/(v(bp16p) - v(bp16n) - $u0) - 1/2e6)
set ron_u16short_ohm = $&ron

* measure the bottom-plate short in pr
alterparam p2op=0
alterparam prop=1
reset
op
let base = v(bp1p) - v(bp1n)
set u0 = $&base
alter ipr_p dc=1u
alter ipr_n dc=1u
op
let ron = 1/(1u/(v(bp1p) - v(bp1n) - $u0) - 1/2e6)
set ron_prshort_ohm = $&ron
echo "ron_sumreset_ohm = $ron_sumreset_ohm"
echo "ron_outshort_ohm = $ron_outshort_ohm"
echo "ron_u16short_ohm = $ron_u16short_ohm"
echo "ron_prshort_ohm = $ron_prshort_ohm"
.endc
.end
