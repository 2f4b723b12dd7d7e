* lynstage stage
.subckt stage inp inn ladp ladn vrefp vrefn vcm vcmi p1 p1e p2 pc pr cal swap
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ force_en force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12 force13 force14 force15
+ outp outn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss
+ e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0 e10=0 e11=0 e12=0 e13=0 e14=0 e15=0 e16=0

* front switches and gate lines
xbootp inp busp gatep p1 cal vdd vss bootsw
xbootn inn busn gaten p1 cal vdd vss bootsw

* residue amplifier
xmdac busp busn gatep gaten d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p1 p1e p2 pr vrefp vrefn vcmi outp outn vdd vss
+ mdac e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} e6={e6} e7={e7} e8={e8} e9={e9} e10={e10} e11={e11} e12={e12} e13={e13} e14={e14} e15={e15} e16={e16}

* flash sub-ADC on the ladder taps
xsub busp busn gatep gaten tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vcm p1 p1e pc pr force_en force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12 force13 force14 force15
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 vdd vss subadc

* ladder, calibration mux onto the bus
xladder ladp ladn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 busp busn vdd vss ladder

* wire loads
cwire_busp busp vss 20f
cwire_busn busn vss 20f
cwire_gatep gatep vss 10f
cwire_gaten gaten vss 10f
.ends stage
