* Stage logic interface

* Logic library
* A deck run by signoff gets $ROOT filled in. A script that writes its own deck
* replaces $ROOT with the project's absolute path.
.model stage_logic_cosim d_cosim simulation="$ROOT/build/logic/stage_logic.so" delay=10p

.subckt logic_io outp outn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rst_n strobe
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 swap
+ force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12
+ force13 force14 force15 force_en cal

* Residue digitizer
* Continuous 12-bit two's complement quantizer of v(outp) - v(outn), one LSB
* being (vrefp - vrefn) / 8192. The logic's input register is its only sampler.
* Bit k of floor(x) is 1 exactly where sin(pi x / 2^k) is negative, so each bit
* is read by a threshold bridge from a smooth 1 uV sine. A floor() in a B source
* would jump between Newton iterations and cost 2.6 times the iterations.
.func residue_level(v) {max(-2047.5, min(2047.5, v * 8192 / (vrefp - vrefn) + 0.5))}
bcode0 q0 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 1)}
bcode1 q1 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 2)}
bcode2 q2 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 4)}
bcode3 q3 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 8)}
bcode4 q4 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 16)}
bcode5 q5 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 32)}
bcode6 q6 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 64)}
bcode7 q7 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 128)}
bcode8 q8 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 256)}
bcode9 q9 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 512)}
bcode10 q10 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 1024)}
bcode11 q11 0 v = {-1e-6 * sin(3.141592653589793 * residue_level(v(outp) - v(outn)) / 2048)}

* Input bridges
.model logic_io_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
* A code that changes at the strobe's own time step reaches the logic 9 ps before the
* edge, so the logic and the records take the same code.
.model logic_io_bit adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
acode [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_io_bit
adec [ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 ]
+ [ dec15 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 ] logic_io_in
aclock [rst_n strobe] [reset_n clock] logic_io_in

* Logic
alogic [ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dec15
+ dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 reset_n clock ]
+ [ corr15 corr14 corr13 corr12 corr11 corr10 corr9 corr8 corr7 corr6 corr5 corr4 corr3
+ corr2 corr1 corr0 valid cal_done ctl_sel15 ctl_sel14 ctl_sel13 ctl_sel12 ctl_sel11
+ ctl_sel10 ctl_sel9 ctl_sel8 ctl_sel7 ctl_sel6 ctl_sel5 ctl_sel4 ctl_sel3 ctl_sel2 ctl_sel1
+ ctl_swap ctl_force15 ctl_force14 ctl_force13 ctl_force12 ctl_force11 ctl_force10
+ ctl_force9 ctl_force8 ctl_force7 ctl_force6 ctl_force5 ctl_force4 ctl_force3 ctl_force2
+ ctl_force1 ctl_force_en ctl_cal ] stage_logic_cosim

* Control bridges
.model logic_io_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
actl [ ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4 ctl_sel5 ctl_sel6 ctl_sel7 ctl_sel8 ctl_sel9
+ ctl_sel10 ctl_sel11 ctl_sel12 ctl_sel13 ctl_sel14 ctl_sel15 ctl_swap ctl_force1 ctl_force2
+ ctl_force3 ctl_force4 ctl_force5 ctl_force6 ctl_force7 ctl_force8 ctl_force9 ctl_force10
+ ctl_force11 ctl_force12 ctl_force13 ctl_force14 ctl_force15 ctl_force_en ctl_cal ]
+ [ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 swap
+ force1 force2 force3 force4 force5 force6 force7 force8 force9 force10 force11 force12
+ force13 force14 force15 force_en cal ] logic_io_out
.ends logic_io
