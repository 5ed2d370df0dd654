* Sequencer timing: phase margins, frame structure, decisions and forcing
.include ../spice/cyc_seq.spice

vdd_src VDD 0 {vdd}

* 4 MHz clock, first rising edge at 10 ns; phase boundary b is at 10 ns + b * 125 ns
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 135n {vdd} 135.1n 0 260n 0) r=10n
xclk clk clk_src VDD 0 sg13g2_buf_4

* RST_N released in the middle of phase 2, while t12 is high. The synchroniser takes it at the fall
* of t12 early in phase 3, which becomes phase 1 of the first frame F0 (boundaries 2 to 18).
.param trel=347.5n
vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 0.1n} {vdd})
xrst rst_n rst_src VDD 0 sg13g2_buf_4

* frame inputs, changed at boundaries 10, 17.5 and 47.5, each between two latchings (boundaries 16, 38 and 54)
* F1 is a calibration frame with bit 1 forced to 1, F2 a normal frame with FORCE_SEL high,
* F3 a calibration frame with bit 2 forced to 0.
vcal cal_src 0 pwl(0 0 1260n 0 1260.1n {vdd} 2197.5n {vdd} 2197.6n 0 5947.5n 0 5947.6n {vdd})
vfsel fsel_src 0 pwl(0 0 2197.5n 0 2197.6n {vdd})
vfval fval_src 0 pwl(0 0 1260n 0 1260.1n {vdd} 2197.5n {vdd} 2197.6n 0)
xcal cal cal_src VDD 0 sg13g2_buf_4
xfsel fsel fsel_src VDD 0 sg13g2_buf_4
xfval fval fval_src VDD 0 sg13g2_buf_4

* comparator outputs, a new bit 1.5 ns after the edges where each comparator fires
* QA is 0 at D1 of F1 (forced to 1) and QB is 1 at D2 of F3 (forced to 0). In the normal frames
* both first bits differ from the held FORCE_VAL, so a forced bit there shows as an error.
vqa qa_src 0 pwl(
+ 0n 0 136.5n 0 136.6n {vdd} 386.5n {vdd} 386.6n 0 636.5n 0 636.6n {vdd}
+ 1636.5n {vdd} 1636.6n 0 2636.5n 0 2636.6n {vdd} 2886.5n {vdd} 2886.6n 0 3136.5n 0 3136.6n {vdd}
+ 3636.5n {vdd} 3636.6n 0 4136.5n 0 4136.6n {vdd} 4386.5n {vdd} 4386.6n 0 5136.5n 0 5136.6n {vdd}
+ 5386.5n {vdd} 5386.6n 0 5636.5n 0 5636.6n {vdd} 5886.5n {vdd} 5886.6n 0 6386.5n 0 6386.6n {vdd}
+ 6636.5n {vdd} 6636.6n 0 7136.5n 0 7136.6n {vdd} 7386.5n {vdd} 7386.6n 0)
vqb qb_src 0 pwl(
+ 0n 0 511.5n 0 511.6n {vdd} 761.5n {vdd} 761.6n 0 1011.5n 0 1011.6n {vdd}
+ 1261.5n {vdd} 1261.6n 0 1761.5n 0 1761.6n {vdd} 2511.5n {vdd} 2511.6n 0 2761.5n 0 2761.6n {vdd}
+ 3761.5n {vdd} 3761.6n 0 4011.5n 0 4011.6n {vdd} 4261.5n {vdd} 4261.6n 0 5261.5n 0 5261.6n {vdd}
+ 5511.5n {vdd} 5511.6n 0 6011.5n 0 6011.6n {vdd} 6261.5n {vdd} 6261.6n 0 6511.5n 0 6511.6n {vdd})
xqa qa qa_src VDD 0 sg13g2_buf_4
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

* KLU in place of the default sparse solver took 8% off this deck at tt, run side by side with the same
* deck on the sparse solver, with the same figures. Trapezoidal integration, damped a little (xmu), took
* 155 CPU-seconds for the first 3 us at tt against 245 on gear, and moved the rows by 0.1 ns at most.
.options klu method=trap xmu=0.45

.control
save vdd_src#branch vdd qa qb dout_a dout_b soc ck_a ck_b tp ntp tc ntc tr ntr
+ sr_a nsr_a si_a nsi_a am_a nam_a rp_a nrp_a rn_a nrn_a rm_a nrm_a
+ sr_b nsr_b si_b nsi_b am_b nam_b rp_b nrp_b rn_b nrn_b rm_b nrm_b
* Between the edge bursts nothing moves, so a 10 ns largest step loses nothing.
tran 10n 7.51u

let vh = mean(v(vdd)) / 2
let tph = 125n
let tfirst = 10n
* The levels of reset hold up to boundary nsync, the falling edge whose t12 takes the release.
let nsync = 3
* trel, nsync, nb and the frame table below follow the sources above, so change them together.
let nb = 60

* frames by their phase-0 boundary, with the inputs that each one holds
compose starts values 2 18 40 56 78
compose lens values 16 22 16 22 16
compose cals values 0 1 0 1 0
compose fsels values 0 0 1 1 0
compose fvals values 0 1 0 0 0

* Every level read starts from an impossible value, so a read that fails counts as an error.
let unread = 0

* expected levels
* Two samples a phase: k = 2b just after the edges at boundary b (20 ns), k = 2b + 1 in the
* middle of the phase. Complements are the opposite of each level, and RM_B stays low.
set pairs = ( sr_a si_a am_a rp_a rn_a rm_a sr_b si_b am_b rp_b rn_b tp tc tr )
set singles = ( ck_a ck_b )
let ns = 2 * nb
foreach base $pairs $singles soc
  let w_$base = vector(ns) * 0
end
let k = 2
while k lt ns
  let b = floor(k / 2)
  let ts = tfirst + tph * b + 20n
  if k - 2 * b
    let ts = tfirst + tph * (b + 0.5)
  end
  let level = -10
  meas tran level find v(dout_a) at=$&ts > /dev/null
  let unread = unread + (level lt -5)
  let da = level gt vh
  let level = -10
  meas tran level find v(dout_b) at=$&ts > /dev/null
  let unread = unread + (level lt -5)
  let db = level gt vh
  let odd = b - 2 * floor(b / 2)
  if b lt nsync
    * reset: A samples VCM and amplifies on the mid level, B runs with D_B = 0
    let w_si_a[k] = 1 - odd
    let w_sr_a[k] = 1 - odd
    let w_am_a[k] = odd
    let w_rm_a[k] = odd
    let w_si_b[k] = odd
    let w_sr_b[k] = odd
    let w_am_b[k] = 1 - odd
    let w_rn_b[k] = 1 - odd
    let w_tc[k] = 1 - odd
    let w_ck_a[k] = odd
    let w_ck_b[k] = 1 - odd
  else
    let f = 0
    while starts[f + 1] le b
      let f = f + 1
    end
    let q = b - starts[f]
    let last = lens[f] - 1
    let even = 1 - odd
    let track = (q eq 0) | (q ge last - 1)
    let calt = cals[f]
    if q ge last - 1
      let calt = cals[f + 1]
    end
    let w_si_a[k] = even | track
    let w_sr_a[k] = w_si_a[k]
    let w_ck_a[k] = 1 - w_si_a[k]
    let w_am_a[k] = 1 - w_si_a[k]
    let w_rm_a[k] = w_am_a[k] & (q eq 1) & cals[f] & fsels[f]
    let w_rp_a[k] = w_am_a[k] & (1 - w_rm_a[k]) & da
    let w_rn_a[k] = w_am_a[k] & (1 - w_rm_a[k]) & (1 - da)
    let w_si_b[k] = odd & (q le last - 2)
    let w_ck_b[k] = 1 - w_si_b[k]
    let w_am_b[k] = even & (q ge 2) & (q le last - 3)
    let w_sr_b[k] = 1 - w_am_b[k]
    let w_rp_b[k] = w_am_b[k] & db
    let w_rn_b[k] = w_am_b[k] & (1 - db)
    let w_tp[k] = track & (1 - calt)
    let w_tc[k] = track & calt
    let w_tr[k] = even & (1 - track)
    let w_soc[k] = (f ge 1) & ((q eq 1) | (q eq 2))
  end
  let k = k + 1
end

* levels in the middle of every phase, and DOUT_A, DOUT_B and SOC after reset
let level_errors = 0
let k = 3
while k lt ns
  let b = floor(k / 2)
  let ts = tfirst + tph * (b + 0.5)
  foreach base $pairs $singles
    let model = w_$base
    let want = model[k]
    let level = -10
    meas tran level find v($base) at=$&ts > /dev/null
    let unread = unread + (level lt -5)
    if (level gt vh) ne want
      let level_errors = level_errors + 1
      echo "level error: boundary $&b pin $base"
    end
  end
  foreach base $pairs
    let model = w_$base
    let want = model[k]
    let level = -10
    meas tran level find v(n$base) at=$&ts > /dev/null
    let unread = unread + (level lt -5)
    if (level gt vh) eq want
      let level_errors = level_errors + 1
      echo "level error: boundary $&b pin n$base"
    end
  end
  let level = -10
  meas tran level find v(rm_b) at=$&ts > /dev/null
  let unread = unread + (level lt -5)
  let bad = level gt vh
  let level = -10
  meas tran level find v(nrm_b) at=$&ts > /dev/null
  let unread = unread + (level lt -5)
  let bad = bad | (level lt vh)
  let level = -10
  meas tran level find v(soc) at=$&ts > /dev/null
  let unread = unread + (level lt -5)
  let bad = bad | ((level gt vh) ne w_soc[k])
  if bad
    let level_errors = level_errors + 1
    echo "level error: boundary $&b pin rm_b or soc"
  end
  let k = k + 2
end

* crossings of each pin over the run against the levels above, so a glitch or a lost edge counts
let count_errors = 0
let t1 = tfirst + tph + 20n
let t2 = tfirst + tph * (nb - 0.5)
let npt = length(time)
let n1 = npt - 1
let n2 = npt - 2
let s1 = ns - 1
let s2 = ns - 2
let inside = (time[1,n1] gt t1) & (time[1,n1] lt t2)
foreach base $pairs $singles
  let model = w_$base
  let flips = model[3,s1] - model[2,s2]
  let want = mean(abs(flips)) * length(flips)
  let hi = v($base) gt vh
  let steps = abs(hi[1,n1] - hi[0,n2]) * inside
  let got = mean(steps) * length(steps)
  if abs(got - want) gt 0.5
    let count_errors = count_errors + 1
    echo "crossing count error: pin $base, $&got against $&want"
  end
end
foreach base $pairs
  let model = w_$base
  let flips = model[3,s1] - model[2,s2]
  let want = mean(abs(flips)) * length(flips)
  let hi = v(n$base) gt vh
  let steps = abs(hi[1,n1] - hi[0,n2]) * inside
  let got = mean(steps) * length(steps)
  if abs(got - want) gt 0.5
    let count_errors = count_errors + 1
    echo "crossing count error: pin n$base, $&got against $&want"
  end
end

* decisions: DOUT_A read at rising edges, DOUT_B at falling edges, against the bit captured before
let dout_errors = 0
let dout_checks = 0
let last_a = 0
let last_b = 0
let b = 4
while b lt nb
  let tb = tfirst + tph * b
  let odd = b - 2 * floor(b / 2)
  if odd
    let level = -10
    meas tran level find v(dout_b) at=$&tb > /dev/null
    let unread = unread + (level lt -5)
    if (level gt vh) ne last_b
      let dout_errors = dout_errors + 1
      echo "DOUT_B error: boundary $&b"
    end
  else
    let level = -10
    meas tran level find v(dout_a) at=$&tb > /dev/null
    let unread = unread + (level lt -5)
    if (level gt vh) ne last_a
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
    let level = -10
    meas tran level find v(qa) at=$&tq > /dev/null
    let unread = unread + (level lt -5)
    let last_a = level gt vh
    if cals[f] & (1 - fsels[f]) & (q eq 0)
      let last_a = fvals[f]
    end
  end
  if (1 - odd) & (q le last - 2)
    let level = -10
    meas tran level find v(qb) at=$&tq > /dev/null
    let unread = unread + (level lt -5)
    let last_b = level gt vh
    if cals[f] & fsels[f] & (q eq 1)
      let last_b = fvals[f]
    end
  end
  let b = b + 1
end

* the two forced bits, each against a comparator bit of the other value
let t20 = tfirst + tph * 20
let t59 = tfirst + tph * 59
let level = -10
meas tran level find v(dout_a) at=$&t20 > /dev/null
let unread = unread + (level lt -5)
let forced_d1 = level gt vh
let level = -10
meas tran level find v(dout_b) at=$&t59 > /dev/null
let unread = unread + (level lt -5)
let forced_d2 = level gt vh

* SOC at every rising edge, as cyc_digital frames the decisions: high exactly at phase 2 of every
* frame after F0, where DOUT_A carries D1
let soc_errors = 0
let frames_marked = 0
let frames_expected = 0
let b = 0
while b lt nb
  let tb = tfirst + tph * b
  let want = 0
  if b ge nsync
    let f = 0
    while starts[f + 1] le b
      let f = f + 1
    end
    let want = (f ge 1) & (b - starts[f] eq 2)
  end
  let level = -10
  meas tran level find v(soc) at=$&tb > /dev/null
  let unread = unread + (level lt -5)
  let high = level gt vh
  if high ne want
    let soc_errors = soc_errors + 1
    echo "SOC error: rising edge at boundary $&b"
  end
  let frames_marked = frames_marked + (high & want)
  let frames_expected = frames_expected + want
  let b = b + 2
end

* frame lengths from SOC
let soc1 = -1
let soc2 = -1
let soc3 = -1
meas tran soc1 when v(soc)=$&vh rise=1 > /dev/null
meas tran soc2 when v(soc)=$&vh rise=2 > /dev/null
meas tran soc3 when v(soc)=$&vh rise=3 > /dev/null
let frame_cal_phases = (soc2 - soc1) / tph
let frame_normal_phases = (soc3 - soc2) / tph

* edge timing at every boundary, reset included
* Each margin starts failing and takes its worst measured value only if every edge that the
* levels above call for was found. Groups: 0 SR_A, 1 SI_A, 2 AM_A, 3 A references, 4 SR_B,
* 5 SI_B, 6 AM_B, 7 B references, 8 CK_A, 9 CK_B.
set edge_pins = ( sr_a si_a am_a rp_a rn_a rm_a sr_b si_b am_b rp_b rn_b ck_a ck_b )
compose group values 0 1 2 3 3 3 4 5 6 7 7 8 9
let missing = 0
let order_errors = 0
let worst_nonoverlap = 1
let worst_lead = 1
let worst_ref = 0
let worst_face = 1
let worst_ck = 1
let n_nonoverlap = 0
let n_lead = 0
let n_ref = 0
let b = 2
while b lt nb
  let tb = tfirst + tph * b
  let tw = tb + 20n
  let kb = 2 * b - 1
  let ka = 2 * b
  compose first values 1 1 1 1 1 1 1 1 1 1
  compose latest values 0 0 0 0 0 0 0 0 0 0
  compose rising values 0 0 0 0 0 0 0 0 0 0
  compose falling values 0 0 0 0 0 0 0 0 0 0
  let j = 0
  foreach base $edge_pins
    let g = group[j]
    let model = w_$base
    let before = model[kb]
    let after = model[ka]
    if before ne after
      let rising[g] = rising[g] | after
      let falling[g] = falling[g] | before
      set pins = ( $base n$base )
      if g ge 8
        set pins = ( $base )
      end
      foreach pin $pins
        let tx = -1
        meas tran tx when v($pin)=$&vh cross=1 from=$&tb to=$&tw > /dev/null
        if tx lt 0
          let missing = missing + 1
          echo "missing edge: boundary $&b pin $pin"
        else
          if tx lt first[g]
            let first[g] = tx
          end
          if tx gt latest[g]
            let latest[g] = tx
          end
        end
      end
    end
    let j = j + 1
  end

  * non-overlap, from the last switch of the ending phase to the first of the next
  if falling[1] & rising[2]
    let span = first[2] - latest[1]
    if latest[0] gt latest[1]
      let span = first[2] - latest[0]
    end
    let worst_nonoverlap = span lt worst_nonoverlap ? span : worst_nonoverlap
    let n_nonoverlap = n_nonoverlap + 1
  end
  if falling[2] & rising[1]
    let off = latest[3] gt latest[2] ? latest[3] : latest[2]
    let on = first[0] lt first[1] ? first[0] : first[1]
    let span = on - off
    let worst_nonoverlap = span lt worst_nonoverlap ? span : worst_nonoverlap
    let n_nonoverlap = n_nonoverlap + 1
  end
  if falling[5] & rising[6]
    let off = latest[4] gt latest[5] ? latest[4] : latest[5]
    let span = first[6] - off
    let worst_nonoverlap = span lt worst_nonoverlap ? span : worst_nonoverlap
    let n_nonoverlap = n_nonoverlap + 1
  end
  if falling[6] & rising[5]
    let off = latest[7] gt latest[6] ? latest[7] : latest[6]
    let on = first[4] lt first[5] ? first[4] : first[5]
    let span = on - off
    let worst_nonoverlap = span lt worst_nonoverlap ? span : worst_nonoverlap
    let n_nonoverlap = n_nonoverlap + 1
  end

  * bottom-plate lead, SR fully open before SI is
  if falling[0] & falling[1]
    let span = latest[1] - latest[0]
    let worst_lead = span lt worst_lead ? span : worst_lead
    let n_lead = n_lead + 1
  end
  if falling[4] & falling[5]
    let span = latest[5] - latest[4]
    let worst_lead = span lt worst_lead ? span : worst_lead
    let n_lead = n_lead + 1
  end

  * decision to reference, from the first amplify edge to the reference switch fully closed
  if rising[2]
    let span = rising[3] ? latest[3] - first[2] : 1
    let worst_ref = span gt worst_ref ? span : worst_ref
    let n_ref = n_ref + 1
  end
  if rising[6]
    let span = rising[7] ? latest[7] - first[6] : 1
    let worst_ref = span gt worst_ref ? span : worst_ref
    let n_ref = n_ref + 1
  end

  * order: the other stage holds its residue and the comparator waits until SI is open
  if falling[1]
    if falling[6]
      let span = first[6] - latest[1]
      let worst_face = span lt worst_face ? span : worst_face
    end
    if rising[8]
      let span = first[8] - latest[1]
      let worst_ck = span lt worst_ck ? span : worst_ck
    end
  end
  if falling[5]
    if falling[2]
      let span = first[2] - latest[5]
      let worst_face = span lt worst_face ? span : worst_face
    end
    if rising[9]
      let span = first[9] - latest[5]
      let worst_ck = span lt worst_ck ? span : worst_ck
    end
  end
  let b = b + 1
end
if worst_face le 0
  let order_errors = order_errors + 1
end
if worst_ck le 0
  let order_errors = order_errors + 1
end

let nonoverlap_ns = 0
let sr_lead_ns = 0
let ref_delay_ns = 99
if (missing eq 0) & (n_nonoverlap gt 0) & (n_lead gt 0) & (n_ref gt 0)
  let nonoverlap_ns = worst_nonoverlap * 1e9
  let sr_lead_ns = worst_lead * 1e9
  let ref_delay_ns = worst_ref * 1e9
end
let face_lead_ns = worst_face * 1e9
let ck_lag_ns = worst_ck * 1e9

* where each control meets its complement, over the normal frame F2
let cross_low_v = 99
let cross_high_v = -99
let b = 40
while b lt 56
  let tb = tfirst + tph * b
  let tw = tb + 20n
  foreach base $pairs
    let split = v($base) - v(n$base)
    meas tran vmax max split from=$&tb to=$&tw > /dev/null
    meas tran vmin min split from=$&tb to=$&tw > /dev/null
    if (vmax gt 0) & (vmin lt 0)
      let tx = -1
      meas tran tx when split=0 cross=1 from=$&tb to=$&tw > /dev/null
      let level = -10
      meas tran level find v($base) at=$&tx > /dev/null
      let unread = unread + (level lt -5)
      let cross_low_v = level lt cross_low_v ? level : cross_low_v
      let cross_high_v = level gt cross_high_v ? level : cross_high_v
    end
  end
  let b = b + 1
end

* supply current over the normal frame F2, loads included
let t1 = tfirst + tph * 40
let t2 = tfirst + tph * 56
let iavg = 1
meas tran iavg avg i(vdd_src) from=$&t1 to=$&t2 > /dev/null
let idd_ua = -iavg * 1e6

let errors = level_errors + count_errors + dout_errors + missing + order_errors + soc_errors + unread
let errors = errors + (forced_d1 ne 1) + (forced_d2 ne 0)
let errors = errors + (abs(frame_cal_phases - 22) gt 0.1) + (abs(frame_normal_phases - 16) gt 0.1)
print nonoverlap_ns sr_lead_ns ref_delay_ns face_lead_ns ck_lag_ns cross_low_v cross_high_v
print n_nonoverlap n_lead n_ref frame_normal_phases frame_cal_phases forced_d1 forced_d2
print frames_marked frames_expected soc_errors
print level_errors count_errors dout_errors dout_checks missing order_errors unread errors idd_ua
.endc
.end
