* lynstage calibration mux and tap switch on-resistance

* supplies and ladder feeds
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vladp ladp_src 0 {vrefp}
rladp ladp_src ladp 50
vladn ladn_src 0 {vrefn}
rladn ladn_src ladn 50

* ladder with the middle tap selected
xladder ladp ladn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 calp caln vdd 0 ladder

* comparator 8 in its tap phase, top plates in reset
xcmp busp busn 0 0 tap8 tap8 vcm vdd vdd 0 0 0 0 d db vdd 0 comparator
cwire_busp busp 0 20f
cwire_busn busn 0 20f

* test currents through each switch
itestp 0 calp dc 10u
itestc 0 xcmp.botp dc 10u
itestr 0 xcmp.topp dc 10u

.control
save v(calp) v(tap8) v(xcmp.botp) v(xcmp.topp) v(vcm)
op
let ron_calmux = (v(calp) - v(tap8)) / 10u
let ron_tapsw = (v(xcmp.botp) - v(tap8)) / 10u
let ron_topreset = (v(xcmp.topp) - v(vcm)) / 10u
echo "ron_calmux_ohm = $&ron_calmux"
echo "ron_tapsw_ohm = $&ron_tapsw"
echo "ron_topreset_ohm = $&ron_topreset"
.endc
.end
