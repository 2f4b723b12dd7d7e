* MDAC
.subckt mdac busp busn gatep gaten
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p1 p1e p2 pr vrefp vrefn vcmi outp outn vdd vss

xswitch busp busn gatep gaten
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p2 pr vrefp vrefn
+ sw1p sw2p sw3p sw4p sw5p sw6p sw7p sw8p sw9p sw10p sw11p sw12p sw13p sw14p sw15p sw16p
+ sw1n sw2n sw3n sw4n sw5n sw6n sw7n sw8n sw9n sw10n sw11n sw12n sw13n sw14n sw15n sw16n
+ vdd vss mdac_switches

* bottom plates down to the core
xfanout sw1p sw2p sw3p sw4p sw5p sw6p sw7p sw8p sw9p sw10p sw11p sw12p sw13p sw14p sw15p sw16p
+ sw1n sw2n sw3n sw4n sw5n sw6n sw7n sw8n sw9n sw10n sw11n sw12n sw13n sw14n sw15n sw16n
+ bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n vss plate_fanout

xcore bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n
+ sump sumn outp outn outp outn p1 p1e vcmi vdd vss mdac_core

.ends mdac
