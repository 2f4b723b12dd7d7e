Residue-amplifier HD3 at region 8

.include $ROOT/cells/mdac.sp

* input offset to the middle of region 8, sine for 200 mVpp of residue at alpha 1.46
.param offset=0.025 amplitude=0.0342 fin=9.6875meg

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
rd1 dec_s d1 50
rdb1 low_s db1 50
rd2 dec_s d2 50
rdb2 low_s db2 50
rd3 dec_s d3 50
rdb3 low_s db3 50
rd4 dec_s d4 50
rdb4 low_s db4 50
rd5 dec_s d5 50
rdb5 low_s db5 50
rd6 dec_s d6 50
rdb6 low_s db6 50
rd7 dec_s d7 50
rdb7 low_s db7 50
rd8 dec_s d8 50
rdb8 low_s db8 50
rd9 low_s d9 50
rdb9 dec_s db9 50
rd10 low_s d10 50
rdb10 dec_s db10 50
rd11 low_s d11 50
rdb11 dec_s db11 50
rd12 low_s d12 50
rdb12 dec_s db12 50
rd13 low_s d13 50
rdb13 dec_s db13 50
rd14 low_s d14 50
rdb14 dec_s db14 50
rd15 low_s d15 50
rdb15 dec_s db15 50

* input, 50 ohm a side
vinp inp_s 0 sin({vcm+offset} {amplitude} {fin} 0 0 0)
rinp inp_s inp 50
vinn inn_s 0 sin({vcm-offset} {-amplitude} {fin} 0 0 0)
rinn inn_s inn 50

* front switches
xbootp inp busp gatep p1 cal vdd 0 bootsw
xbootn inn busn gaten p1 cal vdd 0 bootsw

* comparator sampling networks on the bus, 15 a side
xmcs1p cs1p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs1p vcm cs1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs2p cs2p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs2p vcm cs2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs3p cs3p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs3p vcm cs3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs4p cs4p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs4p vcm cs4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs5p cs5p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs5p vcm cs5p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs6p cs6p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs6p vcm cs6p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs7p cs7p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs7p vcm cs7p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs8p cs8p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs8p vcm cs8p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs9p cs9p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs9p vcm cs9p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs10p cs10p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs10p vcm cs10p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs11p cs11p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs11p vcm cs11p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs12p cs12p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs12p vcm cs12p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs13p cs13p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs13p vcm cs13p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs14p cs14p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs14p vcm cs14p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs15p cs15p gatep busp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs15p vcm cs15p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs1n cs1n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs1n vcm cs1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs2n cs2n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs2n vcm cs2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs3n cs3n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs3n vcm cs3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs4n cs4n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs4n vcm cs4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs5n cs5n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs5n vcm cs5n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs6n cs6n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs6n vcm cs6n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs7n cs7n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs7n vcm cs7n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs8n cs8n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs8n vcm cs8n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs9n cs9n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs9n vcm cs9n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs10n cs10n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs10n vcm cs10n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs11n cs11n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs11n vcm cs11n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs12n cs12n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs12n vcm cs12n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs13n cs13n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs13n vcm cs13n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs14n cs14n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs14n vcm cs14n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs15n cs15n gaten busn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs15n vcm cs15n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* MDAC
xmdac busp busn gatep gaten d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p1 p1e p2 pr vrefp vrefn vcmi outp outn vdd 0 mdac

* next stage, 400 fF a side, joined in p2 and emptied in p1
xmlbn p2b p2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlbp p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlcn p1b p1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlcp p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmljpn outp p2 loadp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmljpp outp p2b loadp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xclp loadp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xmljnn outn p2 loadn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmljnp outn p2b loadn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcln loadn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xmlen loadp p1 loadn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlep loadp p1b loadn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save outp outn

* two settling conversions, then 64 strobes at 48.5 ns of each period
tran 0.5n 3298.6n
let vres = v(outp) - v(outn)
linearize vres
set strobe_plot = $curplot
setplot new
let residue = vector(64)
let k = 0
while k < 64
  let residue[k] = {$strobe_plot}.vres[97 + 100*(k + 2)]
  let k = k + 1
end
wrdata hd3_residue.txt residue
.endc
.end
