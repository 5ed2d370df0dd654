* Delay sweep of the sg13g2_stdcell gates used by the sequencer
* sizing/delay_tables.py writes corner.inc (models, stdcells, temperature, vdd) beside it and sweeps cload.
.include corner.inc
.param cload=10f

vdd_src VDD 0 {vdd}
vreset rb 0 pwl(0 0 1n 0 1.05n {vdd})

* input edges: rise at 4 ns, fall at 24 ns
vin in 0 pwl(0 0 4n 0 4.05n {vdd} 24n {vdd} 24.05n 0)
* flop clock: rises at 4 ns and 24 ns
vck ck 0 pwl(0 0 4n 0 4.05n {vdd} 14n {vdd} 14.05n 0 24n 0 24.05n {vdd} 34n {vdd} 34.05n 0)

* each cell gets its own buf_2 driver, so its input edge does not depend on the others
xd_inv1 a_inv1 in VDD 0 sg13g2_buf_2
xd_inv2 a_inv2 in VDD 0 sg13g2_buf_2
xd_inv4 a_inv4 in VDD 0 sg13g2_buf_2
xd_buf2 a_buf2 in VDD 0 sg13g2_buf_2
xd_buf4 a_buf4 in VDD 0 sg13g2_buf_2
xd_nand2 a_nand2 in VDD 0 sg13g2_buf_2
xd_nor2 a_nor2 in VDD 0 sg13g2_buf_2
xd_nor3 a_nor3 in VDD 0 sg13g2_buf_2
xd_and2 a_and2 in VDD 0 sg13g2_buf_2
xd_dly1 a_dly1 in VDD 0 sg13g2_buf_2
xd_dly2 a_dly2 in VDD 0 sg13g2_buf_2
xd_dly3 a_dly3 in VDD 0 sg13g2_buf_2
xd_latch a_latch in VDD 0 sg13g2_buf_2
xd_flop a_flop ck VDD 0 sg13g2_buf_2

* cells under test, the other inputs at their non-controlling level
xinv1 y_inv1 a_inv1 VDD 0 sg13g2_inv_1
xinv2 y_inv2 a_inv2 VDD 0 sg13g2_inv_2
xinv4 y_inv4 a_inv4 VDD 0 sg13g2_inv_4
xbuf2 y_buf2 a_buf2 VDD 0 sg13g2_buf_2
xbuf4 y_buf4 a_buf4 VDD 0 sg13g2_buf_4
xnand2 y_nand2 a_nand2 VDD VDD 0 sg13g2_nand2_1
xnor2 y_nor2 a_nor2 0 VDD 0 sg13g2_nor2_1
xnor3 y_nor3 a_nor3 0 0 VDD 0 sg13g2_nor3_1
xand2 y_and2 a_and2 VDD VDD 0 sg13g2_and2_1
xdly1 y_dly1 a_dly1 VDD 0 sg13g2_dlygate4sd1_1
xdly2 y_dly2 a_dly2 VDD 0 sg13g2_dlygate4sd2_1
xdly3 y_dly3 a_dly3 VDD 0 sg13g2_dlygate4sd3_1
xlatch y_latch a_latch VDD VDD 0 sg13g2_dlhq_1
* toggle flop, Q_N back to D, so Q rises on the first clock edge and falls on the second
xflop y_flop qn_flop a_flop qn_flop rb VDD 0 sg13g2_dfrbp_1

cl_inv1 y_inv1 0 {cload}
cl_inv2 y_inv2 0 {cload}
cl_inv4 y_inv4 0 {cload}
cl_buf2 y_buf2 0 {cload}
cl_buf4 y_buf4 0 {cload}
cl_nand2 y_nand2 0 {cload}
cl_nor2 y_nor2 0 {cload}
cl_nor3 y_nor3 0 {cload}
cl_and2 y_and2 0 {cload}
cl_dly1 y_dly1 0 {cload}
cl_dly2 y_dly2 0 {cload}
cl_dly3 y_dly3 0 {cload}
cl_latch y_latch 0 {cload}
cl_flop y_flop 0 {cload}

* crossing times; delay_tables.py pairs each output edge with the input edge before it
.meas tran in_r when v(a_inv1)='vdd/2' rise=1
.meas tran in_f when v(a_inv1)='vdd/2' fall=1
.meas tran ck_r1 when v(a_flop)='vdd/2' rise=1
.meas tran ck_r2 when v(a_flop)='vdd/2' rise=2
.meas tran inv1_r when v(y_inv1)='vdd/2' rise=1
.meas tran inv1_f when v(y_inv1)='vdd/2' fall=1
.meas tran inv2_r when v(y_inv2)='vdd/2' rise=1
.meas tran inv2_f when v(y_inv2)='vdd/2' fall=1
.meas tran inv4_r when v(y_inv4)='vdd/2' rise=1
.meas tran inv4_f when v(y_inv4)='vdd/2' fall=1
.meas tran buf2_r when v(y_buf2)='vdd/2' rise=1
.meas tran buf2_f when v(y_buf2)='vdd/2' fall=1
.meas tran buf4_r when v(y_buf4)='vdd/2' rise=1
.meas tran buf4_f when v(y_buf4)='vdd/2' fall=1
.meas tran nand2_r when v(y_nand2)='vdd/2' rise=1
.meas tran nand2_f when v(y_nand2)='vdd/2' fall=1
.meas tran nor2_r when v(y_nor2)='vdd/2' rise=1
.meas tran nor2_f when v(y_nor2)='vdd/2' fall=1
.meas tran nor3_r when v(y_nor3)='vdd/2' rise=1
.meas tran nor3_f when v(y_nor3)='vdd/2' fall=1
.meas tran and2_r when v(y_and2)='vdd/2' rise=1
.meas tran and2_f when v(y_and2)='vdd/2' fall=1
.meas tran dly1_r when v(y_dly1)='vdd/2' rise=1
.meas tran dly1_f when v(y_dly1)='vdd/2' fall=1
.meas tran dly2_r when v(y_dly2)='vdd/2' rise=1
.meas tran dly2_f when v(y_dly2)='vdd/2' fall=1
.meas tran dly3_r when v(y_dly3)='vdd/2' rise=1
.meas tran dly3_f when v(y_dly3)='vdd/2' fall=1
.meas tran latch_r when v(y_latch)='vdd/2' rise=1
.meas tran latch_f when v(y_latch)='vdd/2' fall=1
.meas tran flop_r when v(y_flop)='vdd/2' rise=1
.meas tran flop_f when v(y_flop)='vdd/2' fall=1

.control
set num_threads=1
foreach load 2f 10f 30f 100f
  alterparam cload=$load
  reset
  echo "load = $load"
  tran 20p 44n
end
.endc
.end
