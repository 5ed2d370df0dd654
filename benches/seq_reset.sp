* Reset release swept over one clock period: every frame marked where the synchroniser puts it
.include ../spice/cyc_seq.spice

vdd_src VDD 0 {vdd}

* 4 MHz clock, first rising edge at 10 ns; phase boundary b is at 10 ns + b * 125 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 124.9n 250n)
xclk clk clk_src VDD 0 sg13g2_buf_4

* RST_N released at trel, set for each run below
.param trel=150n
vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 0.1n} {vdd})
xrst rst_n rst_src VDD 0 sg13g2_buf_4

* normal frames, comparators low, each pin through a buffer as in seq_timing
* With 0 V sources straight on these pins and 1 fF on every node, the run of the tenth instant stopped
* with "timestep too small" at t2 at 4.02 us (tt), and the same run with buffers and no shunt did not.
vcal cal_src 0 0
xcal cal cal_src VDD 0 sg13g2_buf_4
vfsel fsel_src 0 0
xfsel fsel fsel_src VDD 0 sg13g2_buf_4
vfval fval_src 0 0
xfval fval fval_src VDD 0 sg13g2_buf_4
vqa qa_src 0 0
xqa qa qa_src VDD 0 sg13g2_buf_4
vqb qb_src 0 0
xqb qb qb_src VDD 0 sg13g2_buf_4

xseq VDD 0 clk rst_n cal fsel fval qa qb dout_a dout_b soc ck_a ck_b
+ tp ntp tc ntc tr ntr sr_a nsr_a si_a nsi_a am_a nam_a rp_a nrp_a rn_a nrn_a rm_a nrm_a
+ sr_b nsr_b si_b nsi_b am_b nam_b rp_b nrp_b rn_b nrn_b rm_b nrm_b cyc_seq

* loads: switch gates of the stages and the mux, comparator clocks, routing to the logic
xl1 sr_a 0 cparasitic c=100f
xl2 nsr_a 0 cparasitic c=100f
xl3 si_a 0 cparasitic c=100f
xl4 nsi_a 0 cparasitic c=100f
xl5 am_a 0 cparasitic c=100f
xl6 nam_a 0 cparasitic c=100f
xl7 rp_a 0 cparasitic c=100f
xl8 nrp_a 0 cparasitic c=100f
xl9 rn_a 0 cparasitic c=100f
xl10 nrn_a 0 cparasitic c=100f
xl11 rm_a 0 cparasitic c=100f
xl12 nrm_a 0 cparasitic c=100f
xl13 sr_b 0 cparasitic c=100f
xl14 nsr_b 0 cparasitic c=100f
xl15 si_b 0 cparasitic c=100f
xl16 nsi_b 0 cparasitic c=100f
xl17 am_b 0 cparasitic c=100f
xl18 nam_b 0 cparasitic c=100f
xl19 rp_b 0 cparasitic c=100f
xl20 nrp_b 0 cparasitic c=100f
xl21 rn_b 0 cparasitic c=100f
xl22 nrn_b 0 cparasitic c=100f
xl23 rm_b 0 cparasitic c=100f
xl24 nrm_b 0 cparasitic c=100f
xl25 tp 0 cparasitic c=100f
xl26 ntp 0 cparasitic c=100f
xl27 tc 0 cparasitic c=100f
xl28 ntc 0 cparasitic c=100f
xl29 tr 0 cparasitic c=100f
xl30 ntr 0 cparasitic c=100f
xl31 ck_a 0 cparasitic c=20f
xl32 ck_b 0 cparasitic c=20f
xl33 dout_a 0 cparasitic c=200f
xl34 dout_b 0 cparasitic c=200f
xl35 soc 0 cparasitic c=200f

* Gear, the configuration's method, because damped trapezoidal integration stopped the run of the
* fourth instant with "timestep too small" at the clock buffer at 2.77 us (tt).
.options klu

.control
setplot const
let nb = 22
let tfirst = 10n
let tph = 125n

* 16 releases 15.625 ns apart over one period
* The synchroniser takes a release at the fall of t12, about 5 ns after the falling edge at boundary
* 1 or 3. The instants start half a step after the first fall and end half a step before the second,
* so every one of them is taken at boundary 3. Tracking then starts on the seventh rising edge after
* it (boundary 16), and DOUT_A carries D1 of the first marked frame from boundary 20.
let tstep = 2 * tph / 16
let tzero = tfirst + tph + 5n + tstep / 2
let mark = 20

let errors = 0
let unread = 0
let frames_marked = 0
let frames_expected = 0
let k = 0
while k lt 16
  let trel = tzero + k * tstep
  alterparam trel = $&trel
  reset
  save vdd soc
  tran 10n 2.8u 0 10n
  let vh = mean(v(vdd)) / 2

  * SOC at every rising edge
  let b = 0
  while b le nb
    let tb = tfirst + tph * b
    let want = b eq mark
    let level = -10
    meas tran level find v(soc) at=$&tb > /dev/null
    let unread = unread + (level lt -5)
    let high = level gt vh
    if high ne want
      let errors = errors + 1
      echo "SOC error: release at $&trel s, rising edge at boundary $&b"
    end
    let frames_marked = frames_marked + (high & want)
    let frames_expected = frames_expected + want
    let b = b + 2
  end
  let k = k + 1
end
let errors = errors + unread
print frames_marked frames_expected unread errors
.endc
.end
