* MDAC core
.subckt mdac_core bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n
+ sump sumn ampp ampn outp outn p1 p1e vcmi vdd vss

* sampling units
xcu1p sump bp1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, top plate on the summing node
xcu1n sumn bp1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2p sump bp2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2n sumn bp2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu3p sump bp3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu3n sumn bp3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu4p sump bp4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu4n sumn bp4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu5p sump bp5p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu5n sumn bp5n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu6p sump bp6p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu6n sumn bp6n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu7p sump bp7p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu7n sumn bp7n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu8p sump bp8p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu8n sumn bp8n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu9p sump bp9p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu9n sumn bp9n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu10p sump bp10p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu10n sumn bp10n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu11p sump bp11p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu11n sumn bp11n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu12p sump bp12p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu12n sumn bp12n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu13p sump bp13p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu13n sumn bp13n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu14p sump bp14p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu14n sumn bp14n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu15p sump bp15p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu15n sumn bp15n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu16p sump bp16p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu16n sumn bp16n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* feedback capacitor, eight units a side
xcf1p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 8 x 50 fF gives a nominal gain of 2
xcf1n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf3p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf3n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf4p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf4n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf5p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf5n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf6p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf6n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf7p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf7n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf8p sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf8n sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* opamp, sump drives the inverting input
* Its outputs leave on ampp and ampn and are joined to outp and outn one level up, so a bench can break the loop there.
xamp sumn sump ampp ampn vdd vss opamp

* clock buffers
xmib1n p1eb p1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 16 um of switch gate
xmib1p p1eb p1e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib2n p1ed p1eb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 4 um of switch gate
xmib2p p1ed p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib3n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 24 um of switch gate
xmib3p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib4n p1d p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 6 um of switch gate
xmib4p p1d p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* noise-limiting capacitor across the outputs, two halves turned opposite ways
xcbwa outp outn sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 $ 350 fF, sets the amplify-phase noise bandwidth
xcbwb outn outp sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 $ 350 fF, balances the plate parasitics

* summing-node reset to vcmi
xmrpp sump p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps 0.3 V overdrive at 1.1 V, ss_cold
xmrpn sump p1ed vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at ff, offsets the pfet charge
xmrnp sumn p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrnn sumn p1ed vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output short
xmosp outp p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ outputs sit near 1.15 V, lvt for ss_cold, 300 ohm keeps the Miller share of C_F small
xmosn outp p1d outn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ helps at ff

.ends mdac_core
