Load-resistor noise of the opamp

* supply and input common mode
vdd vdd 0 {vdd}
vcmi_src vcmi 0 1.1

* inputs through 50 ohm, silent so that only the opamp's own devices count
vinp_src inp_s vcmi dc 0 ac 0
rinp inp_s inp 50 noisy=0
rinn vcmi inn 50 noisy=0

xamp inp inn outp outn vdd 0 opamp

* next-stage sampling capacitors as the output load
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

.control
set num_threads=1

* output noise with each device's share, 1 kHz to 10 GHz
noise v(outp,outn) vinp_src dec 20 1k 10g 1
setplot noise2

* add up both poly loads, head and body
let rlp = onoise_total_r.xamp.xrlp.rbody^2 + onoise_total_r.xamp.xrlp.rhead^2
let rln = onoise_total_r.xamp.xrln.rbody^2 + onoise_total_r.xamp.xrln.rhead^2
let rload_uvrms = sqrt(rlp + rln)*1e6
let onoise_uvrms = onoise_total*1e6
let rload_share_pct = 100*(rlp + rln)/onoise_total^2
echo "onoise_uvrms = $&onoise_uvrms"
echo "rload_uvrms = $&rload_uvrms"
echo "rload_share_pct = $&rload_share_pct"
.endc
.end
