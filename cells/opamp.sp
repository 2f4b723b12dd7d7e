* Residue amplifier opamp
.subckt opamp inp inn outp outn vdd vss

* resistor loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=20 $ 4.9k, 0.63 V drop at 128 uA sets A near 10
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=20

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ lvt for tail headroom at ss_cold, gm 2.4 mS at tt
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6

* tail current
xm3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 4x mirror, vdsat 0.15 V below the 0.42 V tail at ss_cold

* reference branch
xrref vdd bias vss sky130_fd_pr__res_high_po w=1.41 l=66 $ same poly as the loads so the drop tracks the resistor corner
xm4 bias bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ diode, 64 uA

.ends opamp
