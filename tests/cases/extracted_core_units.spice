* extracted-style MDAC core, units only
.subckt mdac_core bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n sump sumn ampp ampn outp outn p1 p1e vcmi vdd vss
X10 sump bp1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X17 sumn bp1n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X20 sump bp2p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X27 sumn bp2n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X30 sump bp3p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X37 sumn bp3n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X40 sump bp4p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X47 sumn bp4n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X50 sump bp5p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X57 sumn bp5n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X60 sump bp6p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X67 sumn bp6n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X70 sump bp7p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X77 sumn bp7n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X80 sump bp8p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X87 sumn bp8n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X90 sump bp9p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X97 sumn bp9n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X100 sump bp10p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X107 sumn bp10n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X110 sump bp11p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X117 sumn bp11n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X120 sump bp12p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X127 sumn bp12n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X130 sump bp13p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X137 sumn bp13n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X140 sump bp14p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X147 sumn bp14n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X150 sump bp15p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X157 sumn bp15n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X160 sump bp16p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X167 sumn bp16n
+ sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw140 bp1p bp2p 4.29e-15
X300 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X301 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
.ends mdac_core
