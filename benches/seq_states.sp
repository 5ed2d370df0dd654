* Frame counter from every state: back in sequence within one frame, and SOC where the counter puts it
.include ../spice/cyc_seq.spice

vdd_src VDD 0 {vdd}

* 4 MHz clock, first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 124.9n 250n)
xclk clk clk_src VDD 0 sg13g2_buf_4

* out of reset from the start, normal frames, comparators low, each pin through a buffer
vrst rst_src 0 {vdd}
xrst rst_n rst_src VDD 0 sg13g2_buf_4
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

* counter state, set through the slave node net5 of each flop, whose Q follows it
* Q is s0n, s1, s2n and s3n. The synchroniser starts released, with its master set too, because its
* slave is open while the clock is low.
.param state=0
.param bit0={state - 2 * floor(state / 2)}
.param bit1={floor(state / 2) - 2 * floor(state / 4)}
.param bit2={floor(state / 4) - 2 * floor(state / 8)}
.param bit3={floor(state / 8)}
.ic v(xseq.xs0.net5)={vdd * (1 - bit0)} v(xseq.xs1.net5)={vdd * bit1}
.ic v(xseq.xs2.net5)={vdd * (1 - bit2)} v(xseq.xs3.net5)={vdd * (1 - bit3)} v(xseq.xsync.net5)={vdd} v(xseq.xsync.net4)={vdd}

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

* Gear, the configuration's method, because damped trapezoidal integration stopped runs of these
* one-sequencer decks with "timestep too small" at clock edges.
.options klu

.control
setplot const
let nedge = 10
let tfirst = 10n
let tper = 250n

* next state of each state in sequence, 0 for a state outside it; 12 loads 13 or 9
* No entry may be negative, because compose reads "6 -1" as 5.
compose next values 0 0 0 6 0 11 13 15 0 3 5 7 13 10 12 14

let errors = 0
let unread = 0
let worst_entry = 0
let frames_marked = 0
let k = 0
while k lt 16
  alterparam state = $&k
  reset
  save vdd xseq.s0n xseq.s1 xseq.s2n xseq.s3n soc
  tran 10n 2.3u 0 10n
  let vh = mean(v(vdd)) / 2

  * state before the first edge (j = 0) and 30 ns after each edge j
  let state = vector(nedge + 1) * 0
  let j = 0
  while j le nedge
    let ts = tfirst + tper * (j - 1) + 30n
    if j eq 0
      let ts = tfirst / 2
    end
    let value = 0
    let weight = 1
    foreach bit s0n s1 s2n s3n
      let level = -10
      meas tran level find v(xseq.$bit) at=$&ts > /dev/null
      let unread = unread + (level lt -5)
      let one = level gt vh
      if weight ne 2
        let one = 1 - one
      end
      let value = value + weight * one
      let weight = weight * 2
    end
    let state[j] = value
    let j = j + 1
  end
  if state[0] ne k
    let errors = errors + 1
    echo "state error: started in state $&state[0], not $&k"
  end

  * first edge after which the counter is in sequence
  let entry = -1
  let j = 0
  while j le nedge
    let now = state[j]
    if (entry lt 0) & (next[now] gt 0)
      let entry = j
    end
    let j = j + 1
  end
  if (entry lt 0) | (entry gt 8)
    let errors = errors + 1
    echo "recovery error: state $&k not in sequence within one frame"
    let entry = nedge
  end
  let worst_entry = entry gt worst_entry ? entry : worst_entry

  * every step from there, 12 to 13 or 9
  let j = entry
  while j lt nedge
    let now = state[j]
    let after = state[j + 1]
    let good = after eq next[now]
    if now eq 12
      let good = (after eq 13) | (after eq 9)
    end
    if good eq 0
      let errors = errors + 1
      echo "step error: from state $&k, $&now went to $&after at edge $&j"
    end
    let j = j + 1
  end

  * SOC at edge j is p01 of the cycle before it, which is trk two cycles before. trk also decodes
  * state 0, so SOC marks the cycle after it, which starts no frame.
  let j = 2
  while j le nedge
    let tb = tfirst + tper * (j - 1)
    let level = -10
    meas tran level find v(soc) at=$&tb > /dev/null
    let unread = unread + (level lt -5)
    let want = (state[j - 2] eq 12) | (state[j - 2] eq 0)
    if (level gt vh) ne want
      let errors = errors + 1
      echo "SOC error: from state $&k at edge $&j"
    end
    let frames_marked = frames_marked + want
    let j = j + 1
  end
  echo "state $&k: in sequence from edge $&entry"
  let k = k + 1
end
let errors = errors + unread
print worst_entry frames_marked unread errors
.endc
.end
