* lynstage comparator offset

.include $ROOT/cells/wiring.sp

* decision load, one logic input
.subckt logic_load in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire_in in vss 20f
.ends logic_load

.param vin=0

* supplies, references and ladder feeds
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vladp ladp_src 0 {vrefp}
rladp ladp_src ladp 50
vladn ladn_src 0 {vrefn}
rladn ladn_src ladn 50

* phases through 50 ohm
vp1 p1_src 0 pulse(0 {vdd} 0.95n 100p 100p 21.4n 50n)
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} 0.95n 100p 100p 20.9n 50n)
rp1e p1e_src p1e 50
vpc pc_src 0 pulse(0 {vdd} 23.95n 100p 100p 24.9n 50n)
rpc pc_src pc 50
vpr pr_src 0 pulse(0 {vdd} 49.25n 100p 100p 1.3n 50n)
rpr pr_src pr 50

* differential input around vcm
vinp inp_src 0 {vcm+vin/2}
rinp inp_src inp 50
vinn inn_src 0 {vcm-vin/2}
rinn inn_src inn 50
vcal cal_src 0 0
rcal cal_src cal 50

* front switches and their lines
xbootp inp bootbusp bootgatep p1 cal vdd 0 bootsw
xbootn inn bootbusn bootgaten p1 cal vdd 0 bootsw
xwire bootbusp bootbusn bootgatep bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten 0 sampling_wiring

* the 16 MDAC units a side on the switch row
xunitp platep gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xcunitp platep vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=16
xunitn platen gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xcunitn platen vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=16

* comparator row, the comparator under test at the far end and the other 14 at the feed
xrowbp cbp1 cbp2 cbp3 cbp4 cbp5 cbp6 cbp7 rowbusp cbp9 cbp10 cbp11 cbp12 cbp13 cbp14 cbp15 0 comparator_row width=3
xrowbn cbn1 cbn2 cbn3 cbn4 cbn5 cbn6 cbn7 rowbusn cbn9 cbn10 cbn11 cbn12 cbn13 cbn14 cbn15 0 comparator_row width=3
xrowgp cgp1 cgp2 cgp3 cgp4 cgp5 cgp6 cgp7 rowgatep cgp9 cgp10 cgp11 cgp12 cgp13 cgp14 cgp15 0 comparator_row width=1
xrowgn cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 rowgaten cgn9 cgn10 cgn11 cgn12 cgn13 cgn14 cgn15 0 comparator_row width=1
xcompp compp rowgatep rowbusp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
xccompp compp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=14
xcompn compn rowgaten rowbusn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
xccompn compn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=14

* ladder, mux off
xladder ladp ladn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 calp caln vdd 0 ladder

* tap enable, as the sub-ADC makes it for one comparator
xrfn refen p1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrfp refen p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* comparator 8's thresholds at comparator 1's place, trip at zero
xcmp cbp1 cbn1 cgp1 cgn1 tap8 tap8 vcm refen p1e pc pr 0 0 d db vdd 0 comparator
xloadd d vdd 0 logic_load
xloaddb db vdd 0 logic_load

* bisect the trip point, reading the decision of the second period at 90 ns
* The first period gives each decision a realistic history of reset and pr.
* Eight halvings of +-64 mV leave the offset within 0.25 mV.
.control
save d db
let lo = -0.064
let hi = 0.064
let step = 0
while step < 8
  let mid = (lo + hi) / 2
  alterparam vin = $&mid
  reset
  tran 0.5n 90n
  let last = length(time) - 1
  if v(d)[last] > v(db)[last]
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let offset = 500 * (lo + hi)
echo "offset_mv = $&offset"
.endc
.end
