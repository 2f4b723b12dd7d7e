* lynstage stage
.subckt stage inp inn ladp ladn vrefp vrefn vcm vcmi p1 p1e p2 pc pr cal swap
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ force_en force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12 force13 force14 force15
+ outp outn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss

* front switches and gate lines
xbootp inp bootbusp bootgatep p1 cal vdd vss bootsw
xbootn inn bootbusn bootgaten p1 cal vdd vss bootsw

* bus and gate lines between the blocks
xwire bootbusp bootbusn bootgatep bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten vss sampling_wiring

* residue amplifier
xmdac busp busn gatep gaten d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ swap p1 p1e p2 pr vrefp vrefn vcmi outp outn vdd vss
+ mdac

* flash sub-ADC on the ladder taps
xsub rowbusp rowbusn rowgatep rowgaten tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vcm p1 p1e pc pr force_en force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12 force13 force14 force15
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 vdd vss subadc

* ladder, calibration mux onto the bus
xladder ladp ladn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rowbusp rowbusn vdd vss ladder
.ends stage
