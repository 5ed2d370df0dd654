bias reference start-up from fast and slow supply ramps

.include ../spice/cyc_bias.spice
.include ../spice/cyc_ota.spice

* Three copies of the reference: one on a steady supply, whose transient starts from the
* operating point, and two whose supplies ramp from zero in 1 us and in 100 us. "Its operating
* point" is the steady copy's output current at the same instant.
vdd_ref VDD_REF 0 {vdd}
vdd_fast VDD_FAST 0 PWL(0 0 1u {vdd})
vdd_slow VDD_SLOW 0 PWL(0 0 100u {vdd})

xref VDD_REF 0 ref_a ref_b cyc_bias
xfast VDD_FAST 0 fast_a fast_b cyc_bias
xslow VDD_SLOW 0 slow_a slow_b cyc_bias

* each output into an OTA's bias pin, through a zero-volt source that reads its current
vm_ref_a ref_a ref_a_in 0
vm_ref_b ref_b ref_b_in 0
vm_fast_a fast_a fast_a_in 0
vm_fast_b fast_b fast_b_in 0
vm_slow_a slow_a slow_a_in 0
vm_slow_b slow_b slow_b_in 0

* The OTAs share each copy's supply ramp but not its source, so that idd_ua is the reference
* alone. Their inputs sit at VCM, their common-mode control at its own replica level, and their
* first-stage reset stays open as in the amplify phase.
vota_ref OTA_REF 0 {vdd}
vota_fast OTA_FAST 0 PWL(0 0 1u {vdd})
vota_slow OTA_SLOW 0 PWL(0 0 100u {vdd})
vcm_src cm 0 {vcm}
xota_ref_a OTA_REF 0 cm cm ref_a_p ref_a_n ref_a_vb ref_a_vb ref_a_in 0 OTA_REF cyc_ota
xota_ref_b OTA_REF 0 cm cm ref_b_p ref_b_n ref_b_vb ref_b_vb ref_b_in 0 OTA_REF cyc_ota
xota_fast_a OTA_FAST 0 cm cm fast_a_p fast_a_n fast_a_vb fast_a_vb fast_a_in 0 OTA_FAST cyc_ota
xota_fast_b OTA_FAST 0 cm cm fast_b_p fast_b_n fast_b_vb fast_b_vb fast_b_in 0 OTA_FAST cyc_ota
xota_slow_a OTA_SLOW 0 cm cm slow_a_p slow_a_n slow_a_vb slow_a_vb slow_a_in 0 OTA_SLOW cyc_ota
xota_slow_b OTA_SLOW 0 cm cm slow_b_p slow_b_n slow_b_vb slow_b_vb slow_b_in 0 OTA_SLOW cyc_ota

.control
save i(vm_ref_a) i(vm_ref_b) i(vm_fast_a) i(vm_fast_b) i(vm_slow_a) i(vm_slow_b) i(vdd_ref)
tran 10n 105u 0 100n

* fast ramp read 5 us after it ends, slow ramp 5 us after it ends
meas tran ref_a_early FIND i(vm_ref_a) AT=6u
meas tran ref_b_early FIND i(vm_ref_b) AT=6u
meas tran fast_a FIND i(vm_fast_a) AT=6u
meas tran fast_b FIND i(vm_fast_b) AT=6u
meas tran ref_a_late FIND i(vm_ref_a) AT=105u
meas tran ref_b_late FIND i(vm_ref_b) AT=105u
meas tran slow_a FIND i(vm_slow_a) AT=105u
meas tran slow_b FIND i(vm_slow_b) AT=105u
meas tran idd_ref AVG i(vdd_ref) FROM=100u TO=105u

let errors = vector(4)
let errors[0] = 100*abs(fast_a/ref_a_early - 1)
let errors[1] = 100*abs(fast_b/ref_b_early - 1)
let errors[2] = 100*abs(slow_a/ref_a_late - 1)
let errors[3] = 100*abs(slow_b/ref_b_late - 1)
let worst = vecmax(errors)
let ibias = 1e6*ref_a_late
let idd = -1e6*idd_ref
echo "current_error_pct = $&worst"
echo "ibias_ua = $&ibias"
echo "idd_ua = $&idd"
.endc

.end
