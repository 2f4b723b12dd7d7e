* Wiring between blocks

* metal 2 wire, half its capacitance at each end
* The capacitance is Magic's default for metal 2 over the substrate: 17.5 aF/um2
* of area and 37.76 aF/um of edge.
.subckt wire_m2 a b vss width=3 length=20
rwire a b sky130_fd_pr__res_generic_m2 w={width} l={length}
cwire_a a vss {8.75e-18*width*length + 37.76e-18*(width + length)}
cwire_b b vss {8.75e-18*width*length + 37.76e-18*(width + length)}
.ends wire_m2

* bootstrap switches to the outer ends of the switch half-rows, and the axis
* ends of the half-rows up to the middle of the comparator row
.subckt sampling_wiring bootbusp bootbusn bootgatep bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten vss
xlinkbp bootbusp busp vss wire_m2 width=3 length=10
xlinkbn bootbusn busn vss wire_m2 width=3 length=10
xlinkgp bootgatep gatep vss wire_m2 width=1 length=10
xlinkgn bootgaten gaten vss wire_m2 width=1 length=10
xriserbp busp rowbusp vss wire_m2 width=3 length=100
xriserbn busn rowbusn vss wire_m2 width=3 length=100
xrisergp gatep rowgatep vss wire_m2 width=1 length=100
xrisergn gaten rowgaten vss wire_m2 width=1 length=100
.ends sampling_wiring

* one line along the comparator row, fed at comparator 8, a segment a 20 um pitch
.subckt comparator_row c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss width=3
x7 c8 c7 vss wire_m2 width={width} length=20
x6 c7 c6 vss wire_m2 width={width} length=20
x5 c6 c5 vss wire_m2 width={width} length=20
x4 c5 c4 vss wire_m2 width={width} length=20
x3 c4 c3 vss wire_m2 width={width} length=20
x2 c3 c2 vss wire_m2 width={width} length=20
x1 c2 c1 vss wire_m2 width={width} length=20
x9 c8 c9 vss wire_m2 width={width} length=20
x10 c9 c10 vss wire_m2 width={width} length=20
x11 c10 c11 vss wire_m2 width={width} length=20
x12 c11 c12 vss wire_m2 width={width} length=20
x13 c12 c13 vss wire_m2 width={width} length=20
x14 c13 c14 vss wire_m2 width={width} length=20
x15 c14 c15 vss wire_m2 width={width} length=20
.ends comparator_row

* bottom plates from the switch slices down to the core's ports, one 0.28 um track each
.subckt plate_fanout s1p s2p s3p s4p s5p s6p s7p s8p s9p s10p s11p s12p s13p s14p s15p s16p
+ s1n s2n s3n s4n s5n s6n s7n s8n s9n s10n s11n s12n s13n s14n s15n s16n
+ bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n vss
xf1p s1p bp1p vss wire_m2 width=0.28 length=29
xf2p s2p bp2p vss wire_m2 width=0.28 length=26
xf3p s3p bp3p vss wire_m2 width=0.28 length=24
xf4p s4p bp4p vss wire_m2 width=0.28 length=22
xf5p s5p bp5p vss wire_m2 width=0.28 length=19
xf6p s6p bp6p vss wire_m2 width=0.28 length=17
xf7p s7p bp7p vss wire_m2 width=0.28 length=21
xf8p s8p bp8p vss wire_m2 width=0.28 length=21
xf9p s9p bp9p vss wire_m2 width=0.28 length=25
xf10p s10p bp10p vss wire_m2 width=0.28 length=25
xf11p s11p bp11p vss wire_m2 width=0.28 length=29
xf12p s12p bp12p vss wire_m2 width=0.28 length=26
xf13p s13p bp13p vss wire_m2 width=0.28 length=24
xf14p s14p bp14p vss wire_m2 width=0.28 length=22
xf15p s15p bp15p vss wire_m2 width=0.28 length=19
xf16p s16p bp16p vss wire_m2 width=0.28 length=17
xf1n s1n bp1n vss wire_m2 width=0.28 length=29
xf2n s2n bp2n vss wire_m2 width=0.28 length=26
xf3n s3n bp3n vss wire_m2 width=0.28 length=24
xf4n s4n bp4n vss wire_m2 width=0.28 length=22
xf5n s5n bp5n vss wire_m2 width=0.28 length=19
xf6n s6n bp6n vss wire_m2 width=0.28 length=17
xf7n s7n bp7n vss wire_m2 width=0.28 length=21
xf8n s8n bp8n vss wire_m2 width=0.28 length=21
xf9n s9n bp9n vss wire_m2 width=0.28 length=25
xf10n s10n bp10n vss wire_m2 width=0.28 length=25
xf11n s11n bp11n vss wire_m2 width=0.28 length=29
xf12n s12n bp12n vss wire_m2 width=0.28 length=26
xf13n s13n bp13n vss wire_m2 width=0.28 length=24
xf14n s14n bp14n vss wire_m2 width=0.28 length=22
xf15n s15n bp15n vss wire_m2 width=0.28 length=19
xf16n s16n bp16n vss wire_m2 width=0.28 length=17
.ends plate_fanout
