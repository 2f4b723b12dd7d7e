* Comparator sampling networks on the bus
.subckt bus_load busp busn gatep gaten vcm vss

* sample the bus onto 15 units a side
xmcs1p cs1p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs1p vcm cs1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs2p cs2p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs2p vcm cs2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs3p cs3p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs3p vcm cs3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs4p cs4p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs4p vcm cs4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs5p cs5p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs5p vcm cs5p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs6p cs6p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs6p vcm cs6p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs7p cs7p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs7p vcm cs7p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs8p cs8p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs8p vcm cs8p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs9p cs9p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs9p vcm cs9p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs10p cs10p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs10p vcm cs10p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs11p cs11p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs11p vcm cs11p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs12p cs12p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs12p vcm cs12p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs13p cs13p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs13p vcm cs13p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs14p cs14p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs14p vcm cs14p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs15p cs15p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs15p vcm cs15p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs1n cs1n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs1n vcm cs1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs2n cs2n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs2n vcm cs2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs3n cs3n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs3n vcm cs3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs4n cs4n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs4n vcm cs4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs5n cs5n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs5n vcm cs5n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs6n cs6n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs6n vcm cs6n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs7n cs7n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs7n vcm cs7n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs8n cs8n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs8n vcm cs8n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs9n cs9n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs9n vcm cs9n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs10n cs10n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs10n vcm cs10n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs11n cs11n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs11n vcm cs11n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs12n cs12n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs12n vcm cs12n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs13n cs13n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs13n vcm cs13n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs14n cs14n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs14n vcm cs14n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs15n cs15n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs15n vcm cs15n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends bus_load
