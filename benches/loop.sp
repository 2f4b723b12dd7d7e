Loop gain of the MDAC in the amplify phase

.include $ROOT/cells/wiring.sp
.include $ROOT/benches/region8.sp
.include $ROOT/benches/next_stage.sp

.param decon=1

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
rp1 low_s p1 50
rp1e low_s p1e 50
rp2 high_s p2 50
rpr low_s pr 50
rswap low_s swap 50
xdec dec_s low_s d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 region8

* idle bus, gate lines low
rbusp vcm bootbusp 50
rbusn vcm bootbusn 50
rgatep low_s bootgatep 50
rgaten low_s bootgaten 50

* bus and gate lines between the blocks
xwire bootbusp bootbusn bootgatep bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten 0 sampling_wiring

* MDAC
xswitch busp busn gatep gaten d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p2 pr vrefp vrefn sw1p sw2p sw3p sw4p sw5p sw6p sw7p sw8p sw9p sw10p sw11p sw12p sw13p sw14p sw15p sw16p
+ sw1n sw2n sw3n sw4n sw5n sw6n sw7n sw8n sw9n sw10n sw11n sw12n sw13n sw14n sw15n sw16n vdd 0 mdac_switches
xcore bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n sump sumn ampp ampn outp outn p1 p1e vcmi vdd 0 mdac_core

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

* next stage, 400 fF a side, joined in p2 and emptied in p1
xload outp outn p1 p2 vdd 0 next_stage

* loop break between the opamp outputs and the MDAC outputs
vprobe_p outp ampp dc 0 ac 1
vprobe_n outn ampn dc 0 ac 1 180
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0 180

.control
set num_threads=1
save outp outn ampp ampn vprobe_p#branch vprobe_n#branch

* inject a voltage
ac dec 40 1k 100g
let tv = -(v(ampp) - v(ampn))/(v(outp) - v(outn))

* inject a current
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 40 1k 100g
let ia = -(i(vprobe_p) - i(vprobe_n))
let ti = -ia/(ia + 2)

* combine the two (double injection)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)

* find the unity-gain crossing
let n = length(tmag)
let k = 1
let found = 0
while k < n
  if found = 0
    if tmag[k] < 1
      let found = k
    end
  end
  let k = k + 1
end
if found = 0
  echo "loop gain never falls below 1"
  quit 1
end
let k0 = found - 1
let x = (0 - db(tmag[k0]))/(db(tmag[found]) - db(tmag[k0]))
let fu = real(frequency[k0]) * (real(frequency[found])/real(frequency[k0]))^x
let ph = tph[k0] + x*(tph[found] - tph[k0])
let phase_margin_deg = 180 + ph
let dc_loop_gain = tmag[0]
let unity_mhz = fu/1e6
echo "dc_loop_gain = $&dc_loop_gain"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
