* MDAC
.subckt mdac busp busn gatep gaten
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p1 p1e p2 pr vrefp vrefn vcmi outp outn vdd vss
+ e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0 e10=0 e11=0 e12=0 e13=0 e14=0 e15=0 e16=0

xswitch busp busn gatep gaten
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p2 pr vrefp vrefn
+ bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n
+ vdd vss mdac_switches

xcore bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bp9p bp10p bp11p bp12p bp13p bp14p bp15p bp16p
+ bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bp9n bp10n bp11n bp12n bp13n bp14n bp15n bp16n
+ sump sumn outp outn outp outn p1 p1e vcmi vdd vss mdac_core
+ e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} e6={e6} e7={e7} e8={e8} e9={e9} e10={e10} e11={e11} e12={e12} e13={e13} e14={e14} e15={e15} e16={e16}

.ends mdac
