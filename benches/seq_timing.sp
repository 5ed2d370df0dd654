* Sequencer timing: phase edges, frame lengths, decisions and forcing
.include ../spice/cyc_seq.spice

vdd_src VDD 0 {vdd}

* 4 MHz clock, first rising edge at 10 ns; phase boundary b is at 10 ns + b * 125 ns
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 135n {vdd} 135.1n 0 260n 0) r=10n
xclk clk clk_src VDD 0 sg13g2_buf_4

* reset released in phase 1 of the first frame (k = 8), between boundaries 5 and 6
vrst rst_src 0 pwl(0 0 695n 0 695.1n {vdd})
xrst rst_n rst_src VDD 0 sg13g2_buf_4

* frame inputs, changed mid-frame: F1 normal, F2 cal with bit 1 forced to 1,
* F3 cal with bit 2 forced to 0, F4 normal with FORCE_VAL high
vcal cal_src 0 pwl(0 0 3000n 0 3000.1n {vdd} 8500n {vdd} 8500.1n 0)
vfsel fsel_src 0 pwl(0 0 5500n 0 5500.1n {vdd} 8500n {vdd} 8500.1n 0)
vfval fval_src 0 pwl(0 0 3000n 0 3000.1n {vdd} 5500n {vdd} 5500.1n 0 8500n 0 8500.1n {vdd})
xcal cal cal_src VDD 0 sg13g2_buf_4
xfsel fsel fsel_src VDD 0 sg13g2_buf_4
xfval fval fval_src VDD 0 sg13g2_buf_4

* comparator outputs, a new bit 1.5 ns after every falling (QA) or rising (QB) edge
* QA is 0 where F2 forces D1 to 1, QB is 1 where F3 forces D2 to 0.
vqa qa_src 0 pwl(
+ 0n 0 1386.5n 0 1386.6n {vdd} 1636.5n {vdd}
+ 1636.6n 0 2636.5n 0 2636.6n {vdd} 2886.5n {vdd}
+ 2886.6n 0 3386.5n 0 3386.6n {vdd} 3636.5n {vdd}
+ 3636.6n 0 4886.5n 0 4886.6n {vdd} 5886.5n {vdd}
+ 5886.6n 0 6386.5n 0 6386.6n {vdd} 6886.5n {vdd}
+ 6886.6n 0 7136.5n 0 7136.6n {vdd} 7886.5n {vdd}
+ 7886.6n 0 8136.5n 0 8136.6n {vdd} 8886.5n {vdd}
+ 8886.6n 0 9136.5n 0 9136.6n {vdd} 9386.5n {vdd}
+ 9386.6n 0 9636.5n 0 9636.6n {vdd} 10136.5n {vdd}
+ 10136.6n 0 10386.5n 0 10386.6n {vdd})
vqb qb_src 0 pwl(
+ 0n 0 11.5n 0 11.6n {vdd} 511.5n {vdd}
+ 511.6n 0 761.5n 0 761.6n {vdd} 1011.5n {vdd}
+ 1011.6n 0 1511.5n 0 1511.6n {vdd} 1761.5n {vdd}
+ 1761.6n 0 2011.5n 0 2011.6n {vdd} 2261.5n {vdd}
+ 2261.6n 0 3261.5n 0 3261.6n {vdd} 3511.5n {vdd}
+ 3511.6n 0 3761.5n 0 3761.6n {vdd} 4011.5n {vdd}
+ 4011.6n 0 4261.5n 0 4261.6n {vdd} 4511.5n {vdd}
+ 4511.6n 0 5011.5n 0 5011.6n {vdd} 5761.5n {vdd}
+ 5761.6n 0 6261.5n 0 6261.6n {vdd} 7011.5n {vdd}
+ 7011.6n 0 7511.5n 0 7511.6n {vdd} 8011.5n {vdd}
+ 8011.6n 0 8261.5n 0 8261.6n {vdd} 8761.5n {vdd}
+ 8761.6n 0 9011.5n 0 9011.6n {vdd} 9261.5n {vdd}
+ 9261.6n 0 9511.5n 0 9511.6n {vdd})
xqa qa qa_src VDD 0 sg13g2_buf_4
xqb qb qb_src VDD 0 sg13g2_buf_4

xseq VDD 0 clk rst_n cal fsel fval qa qb dout_a dout_b soc ck_a ck_b
+ tp ntp tc ntc tr ntr sr_a nsr_a si_a nsi_a am_a nam_a rp_a nrp_a rn_a nrn_a rm_a nrm_a
+ sr_b nsr_b si_b nsi_b am_b nam_b rp_b nrp_b rn_b nrn_b rm_b nrm_b cyc_seq

* loads: switch gates of the stages and the mux, comparator clocks, logic pins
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
xl33 dout_a 0 cparasitic c=50f
xl34 dout_b 0 cparasitic c=50f
xl35 soc 0 cparasitic c=50f

.control
save vdd_src#branch vdd clk qa qb dout_a dout_b soc ck_a ck_b tp ntp tc ntc tr ntr
+ sr_a nsr_a si_a nsi_a am_a nam_a rp_a nrp_a rn_a nrn_a rm_a nrm_a
+ sr_b nsr_b si_b nsi_b am_b nam_b rp_b nrp_b rn_b nrn_b
tran 2n 7.8u

let vh = mean(v(vdd)) / 2
let tph = 125n
let tfirst = 10n
let nb = 62

* frames by their phase-0 boundary; F0 is the one that reset leaves at k = 8
compose starts values 4 20 36 58 80
compose lens values 16 16 22 22 16
compose cals values 0 0 1 1 0
compose fsels values 0 0 0 1 0
compose fvals values 0 0 1 0 1

* state in reset: A samples VCM and amplifies on the mid level, B runs with D_B = 0
let reset_errors = 0
let b = 1
while b lt 5
  let tm = tfirst + tph * (b + 0.5)
  if b - 2 * floor(b / 2)
    set high = ( am_a rm_a si_b sr_b )
    set low = ( si_a sr_a tc tp tr rp_a rn_a am_b rn_b rp_b dout_a dout_b soc )
  else
    set high = ( si_a sr_a tc am_b rn_b )
    set low = ( tp tr am_a rm_a rp_a rn_a si_b sr_b rp_b dout_a dout_b soc )
  end
  foreach pin $high
    meas tran level find v($pin) at=$&tm > /dev/null
    if level lt vh
      let reset_errors = reset_errors + 1
      echo "reset error: boundary $&b pin $pin"
    end
  end
  foreach pin $low
    meas tran level find v($pin) at=$&tm > /dev/null
    if level gt vh
      let reset_errors = reset_errors + 1
      echo "reset error: boundary $&b pin $pin"
    end
  end
  let b = b + 1
end

* switch states in the middle of every phase after reset
let seq_errors = 0
let b = 6
while b lt nb
  let tm = tfirst + tph * (b + 0.5)
  let f = 0
  while starts[f + 1] le b
    let f = f + 1
  end
  let q = b - starts[f]
  let last = lens[f] - 1
  let even = 1 - (q - 2 * floor(q / 2))
  let track = (q eq 0) | (q ge last - 1)
  let calt = cals[f]
  if q ge last - 1
    let calt = cals[f + 1]
  end
  meas tran level find v(dout_a) at=$&tm > /dev/null
  let da = level gt vh
  meas tran level find v(dout_b) at=$&tm > /dev/null
  let db = level gt vh
  let w_si_a = even | track
  let w_sr_a = w_si_a
  let w_ck_a = 1 - w_si_a
  let w_am_a = 1 - w_si_a
  let w_rm_a = w_am_a & (q eq 1) & cals[f] & fsels[f]
  let w_rp_a = w_am_a & (1 - w_rm_a) & da
  let w_rn_a = w_am_a & (1 - w_rm_a) & (1 - da)
  let w_si_b = (1 - even) & (q le last - 2)
  let w_ck_b = 1 - w_si_b
  let w_am_b = even & (q ge 2) & (q le last - 3)
  let w_sr_b = 1 - w_am_b
  let w_rp_b = w_am_b & db
  let w_rn_b = w_am_b & (1 - db)
  let w_tp = track & (1 - calt)
  let w_tc = track & calt
  let w_tr = even & (1 - track)
  foreach pin si_a sr_a ck_a am_a rm_a rp_a rn_a si_b ck_b am_b sr_b rp_b rn_b tp tc tr
    meas tran level find v($pin) at=$&tm > /dev/null
    let got = level gt vh
    let want = w_$pin
    if got ne want
      let seq_errors = seq_errors + 1
      echo "phase error: boundary $&b pin $pin"
    end
  end
  let b = b + 1
end

* decisions: DOUT_A read at rising edges, DOUT_B at falling edges, against the bit captured before
let dout_errors = 0
let dout_checks = 0
let last_a = 0
let last_b = 0
let b = 6
while b lt nb
  let tb = tfirst + tph * b
  let odd = b - 2 * floor(b / 2)
  if odd
    meas tran level find v(dout_b) at=$&tb > /dev/null
    let got = level gt vh
    if got ne last_b
      let dout_errors = dout_errors + 1
      echo "DOUT_B error: boundary $&b"
    end
  else
    meas tran level find v(dout_a) at=$&tb > /dev/null
    let got = level gt vh
    if got ne last_a
      let dout_errors = dout_errors + 1
      echo "DOUT_A error: boundary $&b"
    end
  end
  let dout_checks = dout_checks + 1
  let p = b - 1
  let f = 0
  while starts[f + 1] le p
    let f = f + 1
  end
  let q = p - starts[f]
  let last = lens[f] - 1
  let tq = tb + 10n
  if odd & (q le last - 3)
    meas tran level find v(qa) at=$&tq > /dev/null
    let last_a = level gt vh
    if cals[f] & (1 - fsels[f]) & (q eq 0)
      let last_a = fvals[f]
    end
  end
  if (1 - odd) & (q le last - 2)
    meas tran level find v(qb) at=$&tq > /dev/null
    let last_b = level gt vh
    if cals[f] & fsels[f] & (q eq 1)
      let last_b = fvals[f]
    end
  end
  let b = b + 1
end

* the two forced bits, against comparator bits of the other value
let t38 = tfirst + tph * 38
let t61 = tfirst + tph * 61
meas tran level find v(dout_a) at=$&t38 > /dev/null
let forced_d1 = level gt vh
meas tran level find v(dout_b) at=$&t61 > /dev/null
let forced_d2 = level gt vh

* SOC high at the rising edge inside each frame's D1 cycle only
let soc_errors = 0
let b = 6
while b lt nb
  let f = 0
  while starts[f + 1] le b
    let f = f + 1
  end
  let tb = tfirst + tph * b
  meas tran level find v(soc) at=$&tb > /dev/null
  let got = level gt vh
  let want = (f ge 1) & (b - starts[f] eq 2)
  if (b - 2 * floor(b / 2) eq 0) & (got ne want)
    let soc_errors = soc_errors + 1
    echo "SOC error: boundary $&b"
  end
  let b = b + 1
end

* frame lengths from SOC
let soc1 = -1
let soc2 = -1
let soc3 = -1
meas tran soc1 when v(soc)=$&vh rise=1 > /dev/null
meas tran soc2 when v(soc)=$&vh rise=2 > /dev/null
meas tran soc3 when v(soc)=$&vh rise=3 > /dev/null
let frame_normal_phases = (soc2 - soc1) / tph
let frame_cal_phases = (soc3 - soc2) / tph

* edge timing at every boundary after reset
* Groups: 0 SR_A, 1 SI_A, 2 AM_A, 3 A references, 4 SR_B, 5 SI_B, 6 AM_B, 7 B references, 8 CK_A, 9 CK_B
compose group values 0 0 1 1 2 2 3 3 3 3 3 3 4 4 5 5 6 6 7 7 7 7 8 9
let nonoverlap_ns = 1
let sr_lead_ns = 1
let ref_delay_ns = 0
let face_lead_ns = 1
let ck_lag_ns = 1
let b = 6
while b lt nb
  let tb = tfirst + tph * b
  let tw = tb + 20n
  let odd = b - 2 * floor(b / 2)
  compose first values 1 1 1 1 1 1 1 1 1 1
  compose latest values 0 0 0 0 0 0 0 0 0 0
  let k = 0
  foreach pin sr_a nsr_a si_a nsi_a am_a nam_a rp_a nrp_a rn_a nrn_a rm_a nrm_a sr_b nsr_b si_b nsi_b am_b nam_b rp_b nrp_b rn_b nrn_b ck_a ck_b
    let g = group[k]
    meas tran vmax max v($pin) from=$&tb to=$&tw > /dev/null
    meas tran vmin min v($pin) from=$&tb to=$&tw > /dev/null
    if (vmax gt vh) & (vmin lt vh)
      meas tran tx when v($pin)=$&vh cross=1 from=$&tb to=$&tw > /dev/null
      if tx lt first[g]
        let first[g] = tx
      end
      if tx gt latest[g]
        let latest[g] = tx
      end
    end
    let k = k + 1
  end
  if odd
    let s_off = latest[0]
    if latest[1] gt s_off
      let s_off = latest[1]
    end
    let a_on = first[2]
    if (s_off gt 0) & (a_on lt 1) & (a_on - s_off lt nonoverlap_ns)
      let nonoverlap_ns = a_on - s_off
    end
    let a_off = latest[6]
    if latest[7] gt a_off
      let a_off = latest[7]
    end
    let s_on = first[4]
    if first[5] lt s_on
      let s_on = first[5]
    end
    if (a_off gt 0) & (s_on lt 1) & (s_on - a_off lt nonoverlap_ns)
      let nonoverlap_ns = s_on - a_off
    end
    if (latest[0] gt 0) & (latest[1] - latest[0] lt sr_lead_ns)
      let sr_lead_ns = latest[1] - latest[0]
    end
    if (first[2] lt 1) & (first[3] - first[2] gt ref_delay_ns)
      let ref_delay_ns = first[3] - first[2]
    end
    if (first[6] lt 1) & (latest[1] gt 0) & (first[6] - latest[1] lt face_lead_ns)
      let face_lead_ns = first[6] - latest[1]
    end
    if (first[8] lt 1) & (latest[1] gt 0) & (first[8] - latest[1] lt ck_lag_ns)
      let ck_lag_ns = first[8] - latest[1]
    end
  else
    let a_off = latest[2]
    if latest[3] gt a_off
      let a_off = latest[3]
    end
    let s_on = first[0]
    if first[1] lt s_on
      let s_on = first[1]
    end
    if (a_off gt 0) & (s_on lt 1) & (s_on - a_off lt nonoverlap_ns)
      let nonoverlap_ns = s_on - a_off
    end
    let s_off = latest[4]
    if latest[5] gt s_off
      let s_off = latest[5]
    end
    let a_on = first[6]
    if (s_off gt 0) & (a_on lt 1) & (a_on - s_off lt nonoverlap_ns)
      let nonoverlap_ns = a_on - s_off
    end
    if (latest[4] gt 0) & (latest[5] - latest[4] lt sr_lead_ns)
      let sr_lead_ns = latest[5] - latest[4]
    end
    if (first[6] lt 1) & (first[7] - first[6] gt ref_delay_ns)
      let ref_delay_ns = first[7] - first[6]
    end
    if (first[2] lt 1) & (latest[5] gt 0) & (first[2] - latest[5] lt face_lead_ns)
      let face_lead_ns = first[2] - latest[5]
    end
    if (first[9] lt 1) & (latest[5] gt 0) & (first[9] - latest[5] lt ck_lag_ns)
      let ck_lag_ns = first[9] - latest[5]
    end
  end
  let b = b + 1
end

* where each control meets its complement, over F1
let cross_low_v = vh * 2
let cross_high_v = 0
let b = 20
while b lt 36
  let tb = tfirst + tph * b
  let tw = tb + 20n
  foreach pin sr_a si_a am_a rp_a rn_a rm_a sr_b si_b am_b rp_b rn_b tp tc tr
    let split = v($pin) - v(n$pin)
    meas tran vmax max split from=$&tb to=$&tw > /dev/null
    meas tran vmin min split from=$&tb to=$&tw > /dev/null
    if (vmax gt 0) & (vmin lt 0)
      meas tran tx when split=0 cross=1 from=$&tb to=$&tw > /dev/null
      meas tran level find v($pin) at=$&tx > /dev/null
      if level lt cross_low_v
        let cross_low_v = level
      end
      if level gt cross_high_v
        let cross_high_v = level
      end
    end
  end
  let b = b + 1
end

* supply current over the normal frame F1, loads included
let t1 = tfirst + tph * 20
let t2 = tfirst + tph * 36
meas tran iavg avg i(vdd_src) from=$&t1 to=$&t2 > /dev/null
let idd_ua = -iavg * 1e6

let nonoverlap_ns = nonoverlap_ns * 1e9
let sr_lead_ns = sr_lead_ns * 1e9
let ref_delay_ns = ref_delay_ns * 1e9
let face_lead_ns = face_lead_ns * 1e9
let ck_lag_ns = ck_lag_ns * 1e9
print nonoverlap_ns sr_lead_ns ref_delay_ns face_lead_ns ck_lag_ns cross_low_v cross_high_v
print frame_normal_phases frame_cal_phases forced_d1 forced_d2
print seq_errors reset_errors dout_errors dout_checks soc_errors idd_ua
.endc
.end
