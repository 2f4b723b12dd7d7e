* lynstage sampling skew, comparators against the MDAC

.include $ROOT/cells/wiring.sp
.include $ROOT/cells/mdac.sp
.include $ROOT/cells/subadc.sp
.include $ROOT/cells/stage.sp
.include $ROOT/benches/next_stage.sp

* supplies, references and ladder feeds, 50 ohm each
vvdd vdd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
vvcmi vcmi_src 0 1.1
rvcmi vcmi_src vcmi 50
vladp ladp_src 0 {vrefp}
rladp ladp_src ladp 50
vladn ladn_src 0 {vrefn}
rladn ladn_src ladn 50
vlow low_src 0 0
rlow low_src low 50

* phases, 100 ps edges through 50 ohm, 20 MS/s
vp1 p1_src 0 pulse(0 {vdd} 0.95n 100p 100p 21.4n 50n)
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} 0.95n 100p 100p 20.9n 50n)
rp1e p1e_src p1e 50
vp2 p2_src 0 pulse(0 {vdd} 23.95n 100p 100p 24.9n 50n)
rp2 p2_src p2 50
vpc pc_src 0 pulse(0 {vdd} 23.95n 100p 100p 24.9n 50n)
rpc pc_src pc 50
vpr pr_src 0 pulse(0 {vdd} 49.25n 100p 100p 1.3n 50n)
rpr pr_src pr 50

* full-scale 9.7 MHz input, 1.6 Vpp differential
* The phase puts the samples at 72 ns and 122 ns at the same level, 37.7 mV, on
* opposite slopes near the zero crossings, so a fixed offset cancels in their mean.
vinp inp_src 0 sin({vcm} 0.4 9.7meg 0 0 111.276)
rinp inp_src inp 50
vinn inn_src 0 sin({vcm} -0.4 9.7meg 0 0 111.276)
rinn inn_src inn 50

* stage in conversion, live decisions
xstage inp inn ladp ladn vrefp vrefn vcm vcmi p1 p1e p2 pc pr low low
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ low 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ outp outn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd 0 stage

* next stage
xload outp outn p1 p2 vdd 0 next_stage

.control
set num_threads=1

* keep the plates of every sampling network
save v(xstage.xmdac.sump) v(xstage.xmdac.sumn) v(xstage.xmdac.bp1p) v(xstage.xmdac.bp1n)
save v(xstage.rowbusp) v(xstage.rowbusn) v(xstage.xsub.cbp1) v(xstage.xsub.cbn1)
save v(xstage.xsub.cbp15) v(xstage.xsub.cbn15)
save v(xstage.xsub.xc1.topp) v(xstage.xsub.xc1.topn) v(xstage.xsub.xc1.botp) v(xstage.xsub.xc1.botn)
save v(xstage.xsub.xc2.topp) v(xstage.xsub.xc2.topn) v(xstage.xsub.xc2.botp) v(xstage.xsub.xc2.botn)
save v(xstage.xsub.xc3.topp) v(xstage.xsub.xc3.topn) v(xstage.xsub.xc3.botp) v(xstage.xsub.xc3.botn)
save v(xstage.xsub.xc4.topp) v(xstage.xsub.xc4.topn) v(xstage.xsub.xc4.botp) v(xstage.xsub.xc4.botn)
save v(xstage.xsub.xc5.topp) v(xstage.xsub.xc5.topn) v(xstage.xsub.xc5.botp) v(xstage.xsub.xc5.botn)
save v(xstage.xsub.xc6.topp) v(xstage.xsub.xc6.topn) v(xstage.xsub.xc6.botp) v(xstage.xsub.xc6.botn)
save v(xstage.xsub.xc7.topp) v(xstage.xsub.xc7.topn) v(xstage.xsub.xc7.botp) v(xstage.xsub.xc7.botn)
save v(xstage.xsub.xc8.topp) v(xstage.xsub.xc8.topn) v(xstage.xsub.xc8.botp) v(xstage.xsub.xc8.botn)
save v(xstage.xsub.xc9.topp) v(xstage.xsub.xc9.topn) v(xstage.xsub.xc9.botp) v(xstage.xsub.xc9.botn)
save v(xstage.xsub.xc10.topp) v(xstage.xsub.xc10.topn) v(xstage.xsub.xc10.botp) v(xstage.xsub.xc10.botn)
save v(xstage.xsub.xc11.topp) v(xstage.xsub.xc11.topn) v(xstage.xsub.xc11.botp) v(xstage.xsub.xc11.botn)
save v(xstage.xsub.xc12.topp) v(xstage.xsub.xc12.topn) v(xstage.xsub.xc12.botp) v(xstage.xsub.xc12.botn)
save v(xstage.xsub.xc13.topp) v(xstage.xsub.xc13.topn) v(xstage.xsub.xc13.botp) v(xstage.xsub.xc13.botn)
save v(xstage.xsub.xc14.topp) v(xstage.xsub.xc14.topn) v(xstage.xsub.xc14.botp) v(xstage.xsub.xc14.botn)
save v(xstage.xsub.xc15.topp) v(xstage.xsub.xc15.topn) v(xstage.xsub.xc15.botp) v(xstage.xsub.xc15.botn)

* run to the fall of p1 in the third period
* The fit reads the simulator's own points, so truncation error moves the figure. With the
* default trtol of 7 the tt skew read 108.8 ps, against 93.5 ps with a 10 ps step limit and
* 88.9 to 92.4 ps with trtol from 0.5 to 2. trtol = 1 costs about as much as the default.
option trtol=1
tran 0.5n 122.6n

* take the nominal sampling instants, the input there and its slope
let omega = 2 * pi * 9.7e6
let phase = 111.276 * pi / 180
let lag = vector(32)
let k = 0

* fit each floating plate between its release and the fall of p1
* The plate follows its bottom plate as gain * (bottom - held), where held is the
* input that the network keeps, so a line through the points gives both.
foreach instant 72n 122n
  let start = $instant + 0.25n
  let stop = $instant + 0.45n
  let window = (time ge start) * (time le stop)
  let points = mean(window) * length(window)
  if points < 3
    echo "skew: only $&points time points between the release and the fall of p1"
    quit 1
  end
  let source = 0.8 * sin(omega * $instant + phase)
  let slope = 0.8 * omega * cos(omega * $instant + phase)
  foreach network 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $network = 0
      let bottom = v(xstage.xmdac.bp1p) - v(xstage.xmdac.bp1n)
      let plate = v(xstage.xmdac.sump) - v(xstage.xmdac.sumn)
    else
      let bottom = v(xstage.xsub.xc{$network}.botp) - v(xstage.xsub.xc{$network}.botn)
      let plate = v(xstage.xsub.xc{$network}.topp) - v(xstage.xsub.xc{$network}.topn)
    end
    let mx = mean(bottom * window) * length(window) / points
    let my = mean(plate * window) * length(window) / points
    let sxy = mean((bottom - mx) * (plate - my) * window) * length(window)
    let sxx = mean((bottom - mx) * (bottom - mx) * window) * length(window)
    let gain = sxy / sxx
    let held = mx - my / gain
    let lag[k] = (held - source) / slope
    let k = k + 1
  end
end

* take each comparator's skew as the mean over the two slopes
let worst = 0
let m = 1
while m < 16
  let skew = 1e12 * (lag[m] - lag[0] + lag[16 + m] - lag[16]) / 2
  echo "skew: comparator $&m samples $&skew ps after the MDAC"
  if abs(skew) > abs(worst)
    let worst = skew
  end
  let m = m + 1
end

* take the bus delay from the feed at comparator 8 to each end of the row
* The two instants lie on opposite slopes, so a static difference cancels.
let bus_lag = 0
let near_bus = v(xstage.rowbusp) - v(xstage.rowbusn)
foreach far 1 15
  let far_bus = v(xstage.xsub.cbp{$far}) - v(xstage.xsub.cbn{$far})
  let delay = 0
  foreach instant 72n 122n
    meas tran near_level find near_bus at=$instant
    meas tran far_level find far_bus at=$instant
    let slope = 0.8 * omega * cos(omega * $instant + phase)
    let delay = delay + 0.5e12 * (near_level - far_level) / slope
  end
  echo "skew: the bus at comparator $far lags the feed at comparator 8 by $&delay ps"
  if delay > bus_lag
    let bus_lag = delay
  end
end
echo "skew: bus_lag_ps = $&bus_lag"
let mdac_rising = 1e12 * lag[0]
let mdac_falling = 1e12 * lag[16]
echo "skew: the MDAC holds the input of $&mdac_rising ps (rising) and $&mdac_falling ps (falling) from the edge of p1e"
echo "skew_ps = $&worst"
.endc
.end
