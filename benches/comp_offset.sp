comparator offset from a slow differential ramp

.include ../spice/cyc_comp.spice

* reltol 1e-4 is needed for right decisions within a few millivolts of the threshold. Trapezoidal
* integration in place of gear took 718 against 883 CPU-seconds for the 30 samples at tt, gave a sigma of
* 3.496 against 3.515 mV, and moved no sample by more than one step of the fine ramp, then 0.1 mV.
.options reltol=1e-4 method=trap

* differential input held at va until t1, then moved linearly to vb at t2
.param va=-30m vb=30m t1=1n t2=3.751u
.csparam vcm = {vcm}

vdd_src VDD 0 {vdd}
vdd_comp VDD_COMP 0 {vdd}

* 4 MHz clock, rising at 25 ns + k 250 ns
vclk clk_src 0 PULSE(0 {vdd} 25n 100p 100p 124.9n 250n)
xclk_buf CLK clk_src VDD 0 sg13g2_buf_4
* 100 um of Metal2 from the sequencer at 0.05 fF/um
xwclk CLK 0 cparasitic c=5f

* input legs through 1 kOhm
vip src_p 0 PWL(0 {vcm+va/2} {t1} {vcm+va/2} {t2} {vcm+vb/2})
vin src_n 0 PWL(0 {vcm-va/2} {t1} {vcm-va/2} {t2} {vcm-vb/2})
rip src_p INP 1k
rin src_n INN 1k

xdut VDD_COMP 0 INP INN CLK Q QB cyc_comp

* next stage, a sequencer flip-flop on Q, and 30 um of Metal2 each way at 0.05 fF/um
xflop flop_q flop_qb 0 Q VDD VDD 0 sg13g2_dfrbp_1
xwq Q 0 cparasitic c=1.5f
xwqb QB 0 cparasitic c=1.5f

.control
save v(VDD) v(CLK) v(Q) v(src_p) v(src_n) i(vdd_comp)

* coarse ramp, 4 mV a cycle from -30 mV
* Values that later runs need are kept in control variables, because vectors stay with their plot.
tran 1n 3.75u 0 10n
let half = 0.5*v(VDD)[0]
set half = $&half
let vd = v(src_p) - v(src_n)
meas tran tcoarse WHEN v(Q)=$half RISE=1 FROM=100n
meas tran vcoarse FIND vd AT=tcoarse
meas tran icomp AVG i(vdd_comp) FROM=25n TO=3.525u
let idd = -1e6*icomp
echo "idd_ua = $&idd"

* fine ramp, 0.2 mV a cycle, across the last coarse step
* Steps of 4 and 0.2 mV take 40 cycles where 2 and 0.1 mV took 60; a 0.2 mV step adds 0.06 mV rms
* to a sample, against a sigma of about 3.5 mV.
* The ramps are set with alter, not alterparam and reset, because a reset parses the kit's mismatch
* models again, which took about 9 s of the 35 s of CPU time a sample.
let lo = vcoarse - 4.4e-3
let hi = vcoarse + 0.6e-3
let p_lo = vcm + lo / 2
let p_hi = vcm + hi / 2
let n_lo = vcm - lo / 2
let n_hi = vcm - hi / 2
alter @vip[pwl] = [ 0 $&p_lo 1n $&p_lo 6.251u $&p_hi ]
alter @vin[pwl] = [ 0 $&n_lo 1n $&n_lo 6.251u $&n_hi ]
tran 1n 6.25u 0 10n
let vd = v(src_p) - v(src_n)
meas tran tfine WHEN v(Q)=$half RISE=1 FROM=100n
meas tran vfine FIND vd AT=tfine
* the threshold lies within the last 0.2 mV step, so take its middle
let offset = 1000*vfine - 0.1
echo "offset_mv = $&offset"
set threshold = "$&vfine"

* decision time for 1 mV beyond the threshold, after a decision the other way
let lo = $threshold - 0.1e-3 - 1e-3
let hi = $threshold - 0.1e-3 + 1e-3
let p_lo = vcm + lo / 2
let p_hi = vcm + hi / 2
let n_lo = vcm - lo / 2
let n_hi = vcm - hi / 2
alter @vip[pwl] = [ 0 $&p_lo 150n $&p_lo 160n $&p_hi ]
alter @vin[pwl] = [ 0 $&n_lo 150n $&n_lo 160n $&n_hi ]
tran 1n 0.3u 0 10n
meas tran tclock WHEN v(CLK)=$half RISE=2
meas tran tdecide WHEN v(Q)=$half RISE=1 FROM=200n
let delay = 1e9*(tdecide - tclock)
echo "delay_ns = $&delay"
.endc

.end
