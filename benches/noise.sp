Input-referred noise of the residue amplifier

.include $ROOT/cells/wiring.sp
.include $ROOT/benches/bus_load.sp
.include $ROOT/benches/region8.sp
.include $ROOT/benches/next_stage.sp

* phase levels, amplify phase unless raised
.param p1on=0 p1eon=0 p2on=1 decon=1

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
vhigh_src high_s 0 {vdd}
vdec_src dec_s 0 {decon*vdd}

* amplify phase, region 8 decisions
vp1_src p1_s 0 {p1on*vdd}
rp1 p1_s p1 50
vp1e_src p1e_s 0 {p1eon*vdd}
rp1e p1e_s p1e 50
vp2_src p2_s 0 {p2on*vdd}
rp2 p2_s p2 50
rpr low_s pr 50
rswap low_s swap 50
xdec dec_s low_s d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 region8

* bus from 50 ohm, gate lines at their p1 level when p1 is raised
vbusp_src busp_s 0 dc {vcm} ac 0
rbusp busp_s bootbusp 50
vbusn_src busn_s 0 dc {vcm} ac 0
rbusn busn_s bootbusn 50
vgate_src gate_s 0 {p1on*(vcm+vdd)}
rgatep gate_s bootgatep 50
rgaten gate_s bootgaten 50

* bus and gate lines between the blocks
xwire bootbusp bootbusn bootgatep bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten 0 sampling_wiring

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

* DC levels of the floating summing nodes and of the shorted unit 16, silent
rbias_sump sump vcmi 1g noisy=0
rbias_sumn sumn vcmi 1g noisy=0
rbias_u16p bp16p vcm 1g noisy=0
rbias_u16n bp16n vcm 1g noisy=0

* comparator sampling networks on the bus
xbus rowbusp rowbusn rowgatep rowgaten vcm 0 bus_load

* next stage, 400 fF a side, joined in p2 and emptied in p1
xload outp outn p1 p2 vdd 0 next_stage

* test currents into the summing nodes
isum_p 0 sump dc 0 ac 0
isum_n 0 sumn dc 0 ac 0 180

* reference unit and thermometer, apart from the circuit
vunit_src unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
btemp temp_c 0 v=temper
rtemp temp_c 0 1k

.control
set num_threads=1

* read the temperature
op
let t_k = v(temp_c) + 273.15
set t_k = $&t_k

* closed-loop gain alpha from a reference step, region 8 weighs one unit
alter @vrefp_src[acmag] = 0.5
alter @vrefn_src[acmag] = 0.5
alter @vrefn_src[acphase] = 180
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
let c_unit = abs(i(vunit_src))/(2*pi*1e6)
let alpha = 16*gain
set alpha = $&alpha
set c_unit = $&c_unit

* amplify-phase noise at the output, 1 kHz to 10 GHz
alter @vrefp_src[acmag] = 0
alter @vrefn_src[acmag] = 0
noise v(outp,outn) vrefp_src dec 20 1k 10g
setplot noise2
let amp_uvrms = onoise_total/$alpha*1e6
set amp_uvrms = $&amp_uvrms

* summing-node capacitance just after p1e falls, decisions cleared
alterparam p1on=1
alterparam p2on=0
alterparam decon=0
reset
alter @isum_p[acmag] = 1
alter @isum_n[acmag] = 1
ac lin 1 10meg 10meg
let c_sum = -2/(2*pi*1e7*imag(v(sump) - v(sumn)))
set c_sum = $&c_sum

* bus capacitance a side in p1e
alterparam p1eon=1
reset
alter @vbusp_src[acmag] = 1
alter @vbusn_src[acmag] = 1
alter @vbusn_src[acphase] = 180
ac lin 1 10meg 10meg
let c_bus = -1/(2*pi*1e7*imag(-1/i(vbusp_src)))
set c_bus = $&c_bus

* sampled charge referred to the input, both sides
let kt = 1.380649e-23*$t_k
let c_units = 16*$c_unit
let ktc_sum = 2*kt*$c_sum/c_units^2
let ktc_bus = 2*kt/$c_bus
let ktc_uvrms = sqrt(ktc_sum + ktc_bus)*1e6
let input_uvrms = sqrt(ktc_uvrms^2 + $amp_uvrms^2)
let c_sum_ff = $c_sum*1e15
let c_bus_ff = $c_bus*1e15
let ktc_sum_uvrms = sqrt(ktc_sum)*1e6
let ktc_bus_uvrms = sqrt(ktc_bus)*1e6
echo "alpha = $alpha"
echo "c_sum_ff = $&c_sum_ff"
echo "c_bus_ff = $&c_bus_ff"
echo "ktc_sum_uvrms = $&ktc_sum_uvrms"
echo "ktc_bus_uvrms = $&ktc_bus_uvrms"
echo "ktc_uvrms = $&ktc_uvrms"
echo "amp_uvrms = $amp_uvrms"
echo "input_uvrms = $&input_uvrms"

.endc
.end
