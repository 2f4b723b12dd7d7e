* Comparator sampling networks on the bus
* Stand-in for the sub-ADC's front ends, on the same lines along the comparator row as the stage.
.subckt bus_load busp busn gatep gaten vcm vss

* lines along the comparator row, fed at comparator 8
xrowbp cbp1 cbp2 cbp3 cbp4 cbp5 cbp6 cbp7 busp cbp9 cbp10 cbp11 cbp12 cbp13 cbp14 cbp15 vss comparator_row width=3
xrowbn cbn1 cbn2 cbn3 cbn4 cbn5 cbn6 cbn7 busn cbn9 cbn10 cbn11 cbn12 cbn13 cbn14 cbn15 vss comparator_row width=3
xrowgp cgp1 cgp2 cgp3 cgp4 cgp5 cgp6 cgp7 gatep cgp9 cgp10 cgp11 cgp12 cgp13 cgp14 cgp15 vss comparator_row width=1
xrowgn cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 gaten cgn9 cgn10 cgn11 cgn12 cgn13 cgn14 cgn15 vss comparator_row width=1

* sample the bus onto one unit a comparator and side
xmcs1p cs1p cgp1 cbp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs1p vcm cs1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs2p cs2p cgp2 cbp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs2p vcm cs2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs3p cs3p cgp3 cbp3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs3p vcm cs3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs4p cs4p cgp4 cbp4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs4p vcm cs4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs5p cs5p cgp5 cbp5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs5p vcm cs5p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs6p cs6p cgp6 cbp6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs6p vcm cs6p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs7p cs7p cgp7 cbp7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs7p vcm cs7p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs8p cs8p gatep busp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs8p vcm cs8p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs9p cs9p cgp9 cbp9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs9p vcm cs9p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs10p cs10p cgp10 cbp10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs10p vcm cs10p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs11p cs11p cgp11 cbp11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs11p vcm cs11p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs12p cs12p cgp12 cbp12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs12p vcm cs12p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs13p cs13p cgp13 cbp13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs13p vcm cs13p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs14p cs14p cgp14 cbp14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs14p vcm cs14p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs15p cs15p cgp15 cbp15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs15p vcm cs15p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs1n cs1n cgn1 cbn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs1n vcm cs1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs2n cs2n cgn2 cbn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs2n vcm cs2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs3n cs3n cgn3 cbn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs3n vcm cs3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs4n cs4n cgn4 cbn4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs4n vcm cs4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs5n cs5n cgn5 cbn5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs5n vcm cs5n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs6n cs6n cgn6 cbn6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs6n vcm cs6n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs7n cs7n cgn7 cbn7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs7n vcm cs7n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs8n cs8n gaten busn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs8n vcm cs8n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs9n cs9n cgn9 cbn9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs9n vcm cs9n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs10n cs10n cgn10 cbn10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs10n vcm cs10n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs11n cs11n cgn11 cbn11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs11n vcm cs11n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs12n cs12n cgn12 cbn12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs12n vcm cs12n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs13n cs13n cgn13 cbn13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs13n vcm cs13n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs14n cs14n cgn14 cbn14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs14n vcm cs14n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmcs15n cs15n cgn15 cbn15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccs15n vcm cs15n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends bus_load
