OTA loop gain in the amplify phase, phase margin and unity-gain frequency at three output levels

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice
.include ../spice/cyc_cmfb.spice
.include ../spice/cyc_mdac.spice
.include ../spice/cyc_comp.spice
.include ../spice/cyc_inmux.spice

* The stage is held in its amplify phase with decision 1, and its loop is cut between the OTA outputs
* (ota_p, ota_n) and the network (VOP, VON) by a Middlebrook probe, a voltage and a current injection
* of two AC runs each, once differentially for the row and once in common mode for the CMFB loop.
* Its switched-capacitor nodes have no DC path of their own, so kit resistors with DC sources in
* series carry the voltage that Cf and the CMFB capacitors hold. The resistors are 1.1 MOhm, so their
* zeros sit near 0.14 MHz against a crossover above 10 MHz. Ideal resistors or inductors in their place
* moved the margin at tt by less than 0.3 degrees.

* A second copy of the whole network, on references and a bias of its own, is stage B: its residue
* goes through the input selector's TR path to stage A and comparator A. Both copies are probed in the
* same AC runs, and the row takes the worst of the two.

* At the default reltol the plus and minus 0.5 V cases moved by 0.1 degrees with the operating-point guesses.
.options reltol=1e-4

.param vod=0
.param hold_cm=0.2 hold_cmc=-0.2 hold_next_cmc=-0.2
.param vinj=1 iinj=0 sign=-1

* operating-point guesses, refreshed from the second operating point
* Without them most operating points fall back to about 700 iterations of gmin stepping (1.5 s each),
* and the vod = -0.5 case once settled in a state with the stage's tail off and both outputs near VDD,
* which these DC paths hold as firmly as the real one. On the drawn stage the OTA nets named here need
* labels, or the guesses go and each corner takes about 40 s.
.param guess_sum_p=0.45 guess_sum_n=0.45 guess_fold_p=0.3 guess_fold_n=0.3 guess_tail=0.92 guess_mirror=0.75
.param guess_next_first_p=0.72 guess_next_first_n=0.72
.param guess_next_fold_p=0.31 guess_next_fold_n=0.31 guess_next_tail=0.92 guess_next_mirror=0.75
.nodeset v(VOP)={vcm+vod/2} v(VON)={vcm-vod/2} v(ota_p)={vcm+vod/2} v(ota_n)={vcm-vod/2}
.nodeset v(cmc)={vcm+hold_cmc} v(sum_p)={guess_sum_p} v(sum_n)={guess_sum_n}
.nodeset v(xdut.xota.fold_p)={guess_fold_p} v(xdut.xota.fold_n)={guess_fold_n}
.nodeset v(xdut.xota.tail)={guess_tail} v(xdut.xota.cm_mirror)={guess_mirror}
.nodeset v(xnext.xota.first_p)={guess_next_first_p} v(xnext.xota.first_n)={guess_next_first_n}
.nodeset v(xnext.xota.fold_p)={guess_next_fold_p} v(xnext.xota.fold_n)={guess_next_fold_n}
.nodeset v(xnext.xota.tail)={guess_next_tail} v(xnext.xota.cm_mirror)={guess_next_mirror}
.nodeset v(comp_q)=0 v(comp_qb)={vdd} v(xcomp.qs)={vdd} v(xcomp.bs)={vdd}
.nodeset v(BOP)={vcm+vod/2} v(BON)={vcm-vod/2} v(ota_b_p)={vcm+vod/2} v(ota_b_n)={vcm-vod/2}
.nodeset v(cmc_b)={vcm+hold_cmc} v(sum_b_p)={guess_sum_p} v(sum_b_n)={guess_sum_n}
.nodeset v(xdut_b.xota.fold_p)={guess_fold_p} v(xdut_b.xota.fold_n)={guess_fold_n}
.nodeset v(xdut_b.xota.tail)={guess_tail} v(xdut_b.xota.cm_mirror)={guess_mirror}
.nodeset v(xnext_b.xota.first_p)={guess_next_first_p} v(xnext_b.xota.first_n)={guess_next_first_n}
.nodeset v(xnext_b.xota.fold_p)={guess_next_fold_p} v(xnext_b.xota.fold_n)={guess_next_fold_n}
.nodeset v(xnext_b.xota.tail)={guess_next_tail} v(xnext_b.xota.cm_mirror)={guess_next_mirror}
.nodeset v(comp_b_q)=0 v(comp_b_qb)={vdd} v(xcomp_b.qs)={vdd} v(xcomp_b.bs)={vdd}

vdd_src VDD 0 {vdd}

* references through 10 Ohm
vrefp_src refp_src 0 {vrefp}
vrefn_src refn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp refp_src VREFP 10
rrefn refn_src VREFN 10
rvcm vcm_src VCM 10

* held controls through kit buffers
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xlow_buf LOW low_src VDD 0 sg13g2_buf_4
xhigh_buf HIGH high_src VDD 0 sg13g2_buf_4

* bias from the converter's own reference, one current per stage
xbias VDD 0 ibias_dut ibias_next cyc_bias

* input legs, idle at VCM through 1 kOhm
rip vcm_src VIP 1k
rin vcm_src VIN 1k

* stage amplifying with decision 1: reset, short and input switches open, Cf flipped, Cs on the references
xdut VDD 0 VIP VIN VOP VON VREFP VREFN VCM ibias_dut
+ LOW HIGH LOW HIGH HIGH LOW HIGH LOW LOW HIGH LOW HIGH ota_p ota_n sum_p sum_n cmc cyc_mdac

* probe
vprobe_p VOP ota_p DC 0 AC {vinj}
vprobe_n VON ota_n DC 0 AC {vinj*sign}
iprobe_p 0 ota_p DC 0 AC {iinj}
iprobe_n 0 ota_n DC 0 AC {iinj*sign}

* DC across each Cf
* The sources set the summing nodes at the stage's reset level and the output at vod. The resistor's
* body sits on the output end, so its plate capacitance (16 fF) adds to Cf instead of loading the
* summing node.
vhold_p VOP hold_p DC {hold_cm+vod/2}
vhold_n VON hold_n DC {hold_cm-vod/2}
xhold_p hold_p sum_p hold_p rhigh w=0.5u l=340u
xhold_n hold_n sum_n hold_n rhigh w=0.5u l=340u

* DC of CMC, at VB plus the output common mode minus VCM as the CMFB holds it after each refresh
xcm_sense_p VOP cm_mid 0 rhigh w=0.5u l=340u
xcm_sense_n VON cm_mid 0 rhigh w=0.5u l=340u
vhold_cmc cmc cm_mid DC {hold_cmc}

* next stage sampling the residue, its summing nodes reset
xnext VDD 0 VOP VON next_p next_n VREFP VREFN VCM ibias_next
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH next_p next_n next_sum_p next_sum_n next_cmc cyc_mdac
xnext_cm_sense_p next_p next_cm_mid 0 rhigh w=0.5u l=340u
xnext_cm_sense_n next_n next_cm_mid 0 rhigh w=0.5u l=340u
vnext_hold_cmc next_cmc next_cm_mid DC {hold_next_cmc}

* comparator on the residue, resetting
xcomp VDD 0 VOP VON LOW comp_q comp_qb cyc_comp
* residue runs about 250 um of Metal2 to the next stage and the comparator, 0.08 fF/um with fringe
xw_res_p VOP 0 cparasitic c=20f
xw_res_n VON 0 cparasitic c=20f

* stage B into stage A through the selector
vrefp_b_src refp_b_src 0 {vrefp}
vrefn_b_src refn_b_src 0 {vrefn}
vcm_b_src vcm_b_src 0 {vcm}
rrefp_b refp_b_src VREFP_B 10
rrefn_b refn_b_src VREFN_B 10
rvcm_b vcm_b_src VCM_B 10
xbias_b VDD 0 ibias_dut_b ibias_next_b cyc_bias
rip_b vcm_b_src VIP_B 1k
rin_b vcm_b_src VIN_B 1k
xdut_b VDD 0 VIP_B VIN_B BOP BON VREFP_B VREFN_B VCM_B ibias_dut_b
+ LOW HIGH LOW HIGH HIGH LOW HIGH LOW LOW HIGH LOW HIGH ota_b_p ota_b_n sum_b_p sum_b_n cmc_b cyc_mdac
vprobe_b_p BOP ota_b_p DC 0 AC {vinj}
vprobe_b_n BON ota_b_n DC 0 AC {vinj*sign}
iprobe_b_p 0 ota_b_p DC 0 AC {iinj}
iprobe_b_n 0 ota_b_n DC 0 AC {iinj*sign}
vhold_b_p BOP hold_b_p DC {hold_cm+vod/2}
vhold_b_n BON hold_b_n DC {hold_cm-vod/2}
xhold_b_p hold_b_p sum_b_p hold_b_p rhigh w=0.5u l=340u
xhold_b_n hold_b_n sum_b_n hold_b_n rhigh w=0.5u l=340u
xcm_sense_b_p BOP cm_b_mid 0 rhigh w=0.5u l=340u
xcm_sense_b_n BON cm_b_mid 0 rhigh w=0.5u l=340u
vhold_b_cmc cmc_b cm_b_mid DC {hold_cmc}

* selector with TR closed, pins idle at VCM through 1 kOhm
rpin_p vcm_b_src pin_p 1k
rpin_n vcm_b_src pin_n 1k
xmux VDD 0 pin_p pin_n VCM_B BOP BON LOW HIGH LOW HIGH HIGH LOW STAGE_P STAGE_N cyc_inmux
xnext_b VDD 0 STAGE_P STAGE_N next_b_p next_b_n VREFP_B VREFN_B VCM_B ibias_next_b
+ HIGH LOW HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH next_b_p next_b_n next_b_sum_p next_b_sum_n next_b_cmc cyc_mdac
xnext_b_cm_sense_p next_b_p next_b_cm_mid 0 rhigh w=0.5u l=340u
xnext_b_cm_sense_n next_b_n next_b_cm_mid 0 rhigh w=0.5u l=340u
vnext_b_hold_cmc next_b_cmc next_b_cm_mid DC {hold_next_cmc}
xcomp_b VDD 0 STAGE_P STAGE_N LOW comp_b_q comp_b_qb cyc_comp

.control
set num_threads=1
save v(VOP) v(VON) v(sum_p) v(sum_n) v(ota_p) v(ota_n) i(vprobe_p) i(vprobe_n) v(vcm_src) v(xdut.reset_cm) v(xdut.vb) v(xnext.vb)
save v(xnext.xota.first_p) v(xnext.xota.first_n) v(xnext.xota.fold_p) v(xnext.xota.fold_n)
save v(xnext.xota.tail) v(xnext.xota.cm_mirror)
save v(xdut.xota.fold_p) v(xdut.xota.fold_n) v(xdut.xota.tail) v(xdut.xota.cm_mirror)
save v(BOP) v(BON) v(ota_b_p) v(ota_b_n) i(vprobe_b_p) i(vprobe_b_n)

* levels that the stage's own reset and CMFB references set
op
let level = v(vcm_src) - v(xdut.reset_cm)
alterparam hold_cm = $&level
let level = v(xdut.vb) - v(vcm_src)
alterparam hold_cmc = $&level
let level = v(xnext.vb) - v(vcm_src)
alterparam hold_next_cmc = $&level

* guesses from the operating point at those levels
reset
op
let level = v(sum_p)
alterparam guess_sum_p = $&level
let level = v(sum_n)
alterparam guess_sum_n = $&level
let level = v(xdut.xota.fold_p)
alterparam guess_fold_p = $&level
let level = v(xdut.xota.fold_n)
alterparam guess_fold_n = $&level
let level = v(xdut.xota.tail)
alterparam guess_tail = $&level
let level = v(xdut.xota.cm_mirror)
alterparam guess_mirror = $&level
let level = v(xnext.xota.first_p)
alterparam guess_next_first_p = $&level
let level = v(xnext.xota.first_n)
alterparam guess_next_first_n = $&level
let level = v(xnext.xota.fold_p)
alterparam guess_next_fold_p = $&level
let level = v(xnext.xota.fold_n)
alterparam guess_next_fold_n = $&level
let level = v(xnext.xota.tail)
alterparam guess_next_tail = $&level
let level = v(xnext.xota.cm_mirror)
alterparam guess_next_mirror = $&level

* worst figures so far, each replaced by the first run's value below it
set margin_into_b = 1000
set margin_into_a = 1000
set ugf_worst = 1e6
set cm_margin_worst = 1000
set cm_ugf_worst = 1e6

foreach case 1 2 3
  if $case = 1
    set name = zero
    alterparam vod = 0
  end
  if $case = 2
    set name = pos
    alterparam vod = 0.5
  end
  if $case = 3
    set name = neg
    alterparam vod = -0.5
  end

  * DC outputs of this case, each near VDD if the stage has fallen into its dead state
  reset
  op
  let output = v(VOP)
  echo "vop_{$name}_v = $&output"
  let output = v(VON)
  echo "von_{$name}_v = $&output"
  let output = v(BOP)
  echo "vop_b_{$name}_v = $&output"
  let output = v(BON)
  echo "von_b_{$name}_v = $&output"

  foreach mode -1 1
    alterparam sign = $mode
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    ac dec 40 10k 1g
    set voltage_run = $curplot
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 40 10k 1g
    * path 1 is stage A into stage B, path 2 stage B into stage A through the selector
    foreach path 1 2
      if $path = 1
        set out = VO
        set ota = ota
        set probe = vprobe
        set into = into_b
      else
        set out = BO
        set ota = ota_b
        set probe = vprobe_b
        set into = into_a
      end
      let vret = -({$voltage_run}.v({$ota}_p) + $mode * {$voltage_run}.v({$ota}_n))
      let vfwd = {$voltage_run}.v({$out}P) + $mode * {$voltage_run}.v({$out}N)
      let tv = vret / vfwd
      let iy = -(i({$probe}_p) + $mode * i({$probe}_n)) / 2
      let ti = (1 - iy) / iy
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let loop_db = db(loop)
      let loop_deg = 180 / pi * cph(loop)
      * A missed crossing leaves these values, which fail the row.
      let crossing = 0
      let phase = -180
      meas ac crossing when loop_db = 0 fall = 1
      meas ac phase find loop_deg at = crossing
      let margin = 180 + phase
      let mhz = crossing / 1e6
      if $mode < 0
        echo "phase_margin_{$into}_{$name}_deg = $&margin"
        echo "ugf_{$into}_{$name}_mhz = $&mhz"
        if $path = 1
          if margin < $margin_into_b
            set margin_into_b = "$&margin"
          end
        else
          if margin < $margin_into_a
            set margin_into_a = "$&margin"
          end
        end
        if mhz < $ugf_worst
          set ugf_worst = "$&mhz"
        end
      else
        if margin < $cm_margin_worst
          set cm_margin_worst = "$&margin"
        end
        if mhz < $cm_ugf_worst
          set cm_ugf_worst = "$&mhz"
        end
      end
    end
  end
end

* worst of the three cases on both paths
echo "phase_margin_into_b_deg = $margin_into_b"
echo "phase_margin_into_a_deg = $margin_into_a"
let worst = $margin_into_b
if $margin_into_a < worst
  let worst = $margin_into_a
end
echo "phase_margin_deg = $&worst"
echo "ugf_mhz = $ugf_worst"
echo "cm_phase_margin_deg = $cm_margin_worst"
echo "cm_ugf_mhz = $cm_ugf_worst"
.endc

.end
