Design review
=============

The plan of the converter was reviewed before any circuit was designed, by working concrete cases
through it by hand and in small Python models. Each finding below changed the plan. The table keeps
the failing case in short, the fix, and the test or run that now covers it with its result so far.
Figures marked tt, ss_cold or ff_hot come from the named bench at that corner of the project's
sign-off configuration, in the last whole run of ``signoff run signoff/cyclic_adc.toml``, unless a
cell names another run. Nothing in a "pending" cell has been run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 22 40

   * - id
     - severity
     - failing case
     - fix
     - covered by, and result
   * - R1
     - high
     - Calibration on 14-decision frames quantizes each major-carry jump to the last bit's weight
       and leaves the radices 0.12 % and 0.21 % off (66 dB OTAs, ratios off by +0.2 % and -0.1 %).
     - Calibration frames of 11 cycles and 20 decisions, with one LSB of a jump being the weight
       of D20.
     - ``tests/test_radix.py``: both cases land within 0.005 % of the closed form after 1,024
       updates at 2^-20 (pass), and the 66 dB case on 14 decisions still misses by more than
       0.1 % (pass). seq_timing counts 22 phases in a calibration frame at all three corners.
       adc_trim takes r_A and r_B from four transistor calibration frames (see R8 for the run),
       and prints radix_error_pct against the model's equivalent radix from the stage's block run
       at the same corner (benches/stage_block.sp, gains taken against the stage's own held
       input). The cocotb bench (``make rtl``) checks that cyc_digital's engine gives the
       floating-point calibration's trim words from 20-decision frames.
   * - R2
     - high
     - One DOUT line changing every 125 ns loses every stage B decision at 4 MHz.
     - DOUT_A and DOUT_B, each held for a cycle. DOUT_A is sampled on the rising edge and
       DOUT_B on the falling edge.
     - seq_timing: 56 sampled bits and SOC over five frames, no error at tt, ss_cold and
       ff_hot. adc_trim reads both lines at those edges and checks SOC on every frame.
       cyc_digital samples DOUT_A on rising and DOUT_B on falling edges, and its cocotb bench
       (rtl bench, 47 normal frames and a calibration) passes with no failure. The planted fault
       dout_b_rising (DOUT_B on the rising edge) fails it.
   * - R3
     - high
     - A CMFB referenced to VCM alone leaves the output common mode off by the controlled gate's
       voltage, 60 to 125 mV over temperature.
     - VB from a diode-connected replica of the controlled device in cyc_ota.
     - cmfb_start, worst of starts from either rail: 0.77 mV at tt, 6.08 mV at ss_cold and
       6.13 mV at ff_hot, against 20 mV.
   * - R4
     - high
     - The noise budget left out the OTA's amplify-phase noise, which brings trimmed SNDR to
       67.4 dB at 85 C before distortion.
     - Cc near 2 pF with a nulling resistor, and a 13-bit output code.
     - cyc_ota has 2.5 pF a side with a 2.1 kOhm rppd nulling resistor. ``model.radix.output_code``
       and cyc_digital keep 13 bits. With kT/C from the drawn capacitors and the OTA's
       amplify-phase noise from the 60 uV budget, the model bench gave sndr_trimmed of 68.73, 69.23
       and 68.30 dB at tt, ss_cold and ff_hot (CI run of commit 558b6bf). With a .noise run of the
       stage in place of the budget, the first cut of the OTA gave 66.428, 67.936 and 65.265 dB and
       missed the row at ff_hot. With the OTA resized for noise the CI run of commit 1f8138d gave
       67.746, 69.066 and 66.687 dB (design notes, OTA noise above its budget), and with the block
       run started at VCM on trapezoidal integration that of commit eeda49d 67.802, 69.115 and
       66.633 dB.
   * - R5
     - medium
     - Full-scale input wraps a 12-bit code to 0, and a small stage offset reads the top of the
       range as negative full scale.
     - The code saturates at 0 and 8191 with an over-range flag, and DC test inputs stay within
       plus or minus 0.47 V.
     - ``tests/test_radix.py`` saturates all-ones and all-zeros frames (pass). adc_trim uses
       eight inputs from -0.47 to +0.47 V and fails on an over-range code. The rtl bench drives
       cyc_digital with inputs of plus and minus 0.7 V for all-ones and all-zeros words and
       checks code and over_range against the bit-accurate model (no failure).
   * - R6
     - medium
     - Forcing stepped on SOC changes FORCE_VAL about 1 ns from the edge where D2 is forced.
     - CAL, FORCE_SEL and FORCE_VAL are latched at the start of a frame's tracking and held for
       the frame.
     - seq_timing changes the three pins in the middle of frames and finds D1 forced to 1 and
       D2 forced to 0 in the next frames only, at all three corners. cyc_digital changes the
       three pins only on the edge where a frame completes, and the rtl bench fails on any other
       change, with cal_start raised in the middle of a normal frame (no failure).
   * - R7
     - low
     - Forced frames started at 1 us while the CMFB row allows 2 us, and clocks in reset were
       undefined.
     - The non-overlapping clocks run during reset, and the first forced frame starts at 2 us or
       later.
     - seq_timing checks every switch control through reset (no error at three corners).
       adc_trim ramps the supply from zero in 0.2 us, releases reset at 0.3125 us and starts the
       first tracking at 2.0 us.
   * - R8
     - medium
     - The CPU time of the whole top had no basis, with estimates from 11 to 120 minutes.
     - Time one frame first, set the bench's minutes, split the trim bench into up to three
       side-by-side runs, and keep reltol 1e-4 unless one corner shows 1e-3 is good enough.
     - See the timing below.
   * - R9
     - medium
     - The offset budget used 25.8 of the 26.3 mV of redundancy.
     - Comparator sigma aimed at 4 mV and OTA offset sigma at 1 mV.
     - comp_offset, 30 fixed-seed samples at tt: 3.49 mV sigma against the 6 mV row and
       the 4 mV aim (CI run of commit eeda49d; 3.52 mV with the earlier 0.1 mV search). ``make mismatch`` (30 samples each, outside CI) gives the comparator 3.10 mV
       at ss_cold and 4.07 mV at ff_hot, and the stage (stage_offset, OTA and switches through a
       real sample and amplify with the mid level) 4.23 mV sigma at its output, 2.23 mV referred
       to its input, against the 1 mV aim (listed in ``signoff/pending``). The NMOS sinks of the
       folded cascode give about 3.3 mV of the output sigma. The check against the redundancy
       takes the stage's output offset through o/(r - 1), 4.23 / 0.9 = 4.70 mV sigma, and adds
       it in quadrature to the comparator's: 3 x 5.87 = 17.6 mV at tt and 18.6 mV with the
       ff_hot comparator, inside the 26 mV. Added linearly at 3 sigma, the ff_hot case reaches
       26.3 mV, so the margin rests on the stage offset. Sinks of four times the area took the
       stage to 1.36 mV sigma but shifted the output common mode at ss_cold, because they no
       longer matched the length of their master, and were drawn back (design notes). The 1 mV aim
       stays open.

Review of the first cut
-----------------------

The first cut's netlists, benches and logs were read again once it converted at all three corners.
The findings below were fixed in the order of the table. A figure with no run named comes from the
last whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 22 40

   * - id
     - severity
     - failing case
     - fix
     - covered by, and result
   * - R10
     - high
     - The stage remembered its last residue. SR shorted the OTA outputs, but the first-stage
       outputs kept 0.21 V of the last residue's sign into the next amplify phase.
     - An equalising switch across the first-stage outputs, closed with SR, at no static power.
     - settle runs eight cases, each decision and input once after a residue of the same sign
       and once after one of the other sign, and prints each. On the extracted stage the worst case
       is 14.8 uV at tt, 50.2 uV at ss_cold and 42.1 uV at ff_hot with the OTA resized for noise
       and the bench started at VCM (CI run of commit eeda49d), 15.7, 50.7 and 40.3 uV from the
       rail (commit 1f8138d), and 12.2, 19.3 and 22.3 uV before the OTA was resized. On the first-cut bench the switch
       alone took the ss_cold cases from 193, 189, 17 and 201 uV to 40, 40, 131 and 133 uV, so
       the history effect was about 150 uV of the full-scale cases (design notes).
   * - R11
     - high
     - settle read VOP - VON after 250 ns of sampling at reltol 1e-4.
     - settle reads the charge that the clocked loading stage holds once its input switches open,
       with 125 ns phases throughout, against the same case amplified for 500 ns.
     - At ss_cold, reltol 1e-5 with a 1 ns largest step gave 45.82 uV, reltol 1e-4 with 1 ns
       46.67 uV, and reltol 1e-4 with 5 ns (the bench's setting) 44.87 uV, no case moving by more
       than 2.6 uV (``signoff sim`` on scratch copies of the deck). On the present stage at tt,
       reltol 1e-5 gave 16.33 uV against 15.73 uV at the bench's setting. Started at VCM with
       three warm-up cycles, the bench moved by 0.95, 0.52 and 1.72 uV at tt, ss_cold and ff_hot
       (scratch copies), and the CI run of commit eeda49d gave 14.8, 50.2 and 42.1 uV.
   * - R12
     - high
     - Residue settling missed at ss_cold (200.9 uV) because the class-A output stage slewed.
     - A class-AB pull-down: each load NMOS follows its driver's gate through 0.3 pF and is reset
       to its bias level in SR, with no static current. Cc stays at 1.8 pF and the tail current is
       unchanged.
     - residue_settling on the schematic with estimated wire loads, 44.9 uV at ss_cold against
       the 60 uV aim and the 120 uV row (``signoff sim`` of settle, before the stage was drawn), and
       50.2 uV at ss_cold on the extracted stage with the OTA resized for noise (CI run of commit
       eeda49d). The resized OTA raised the converter's power at tt from 0.820 to 0.937 mW.
   * - R13
     - medium
     - The stage benches reached an operating point only through ngspice's transient fallback,
       and the loading stage's CMFB was never clocked.
     - Every stage bench starts in the reset and sampling state from one shared include of
       phase parameters (``benches/stage_phases.inc``) and clocks its loading stage. CMC is
       precharged to VB in reset through about 1.5 MOhm in cyc_mdac.
     - The logs of settle, settle_fast, ota_gain and cmfb_start no longer name the fallback at
       any corner.
   * - R14
     - medium
     - cmfb_start never started from VSS, and its supply was on at t = 0.
     - Copy B starts with its outputs and OTA held low by ``.ic`` from an operating point, because
       uic left each cap_cmim's inner node at 0 V and pulled the held nodes along. A third case
       ramps the supply from zero.
     - cmfb_startup, worst of the three starts: 1.74 mV at tt, 0.60 mV at ss_cold and
       4.51 mV at ff_hot, against 20 mV, on the extracted stage (CI run of commit eeda49d). Before VB had its 1 pF hold
       capacitor, ff_hot read 20.99 mV, because clock edges coupled into VB through the drawn
       switches as each bank let go of it (design notes).
   * - R15
     - medium
     - ota_loop held its operating point with a behavioural source and 1 MH inductors and took
       the margin at zero output only.
     - 1.1 MOhm rhigh resistors with a DC source across each Cf hold the real operating point at
       zero and plus and minus 0.5 V differential output. A Middlebrook probe cuts the loop at
       the OTA outputs. Ideal resistors in their place moved the margin by less than 0.3 degrees.
     - ota_phase_margin, worst of the three outputs, on the extracted stage: 74.0 deg at tt,
       71.8 deg at ss_cold and 72.5 deg at ff_hot (CI run of commit 1f8138d). The planted fault (Miller capacitors at a
       tenth of their area, drawn by the layout script from the patched netlist) fails the row
       in the faults check.
   * - R16
     - medium
     - DOUT_A and SOC were pins and internal timing nodes at once.
     - DOUT_A and DOUT_B leave through inv_4 and SOC through buf_2, and the reference switches
       take the decision before the buffer.
     - seq_timing drives 200 fF on each pin. sequencer_errors is 0 at every corner.
   * - R17
     - medium
     - No sequencer margin was a row, and a missing edge read as a pass.
     - seq_timing prints the three margins and an error count from failing start values, and the
       project's configuration holds them as rows.
     - phase_nonoverlap 2.089, 2.328 and 1.899 ns (at least 1.5); bottom_plate_lead
       1.057, 1.131 and 0.951 ns (at least 0.5); decision_to_reference 2.086,
       2.484 and 1.753 ns (at most 5), at tt, ss_cold and ff_hot (CI run of commit 1f8138d).
   * - R18
     - medium
     - The trim bench's interleaving, SOC check, power sum and frame weighting had no test.
     - They are functions of ``benches/adc_trim.py``.
     - ``tests/test_trim_readout.py``: a known frame, swapped lines, SOC missing or held, an
       undecided level, a missing sample, a reference pin that returns power, and unequal frame
       counts in both orders (pass).
   * - R19
     - medium
     - reltol 1e-3 was rejected on codes, where one flip of D14 moves a fitted error by 0.3 LSB.
     - Settings are compared on the residues of the amplifying stage against a reltol 1e-5 run
       (``make tolerance``).
     - See the tolerance below.
   * - R20
     - medium
     - One sign-off run cost 428 CPU-minutes.
     - Tolerance from R19, two trim runs a corner in place of three, a 10 ns largest step, a
       leaner sequencer, trapezoidal integration with 1 fF on every node in adc_trim, seq_timing's damped trapezoidal integration, stage benches started at VCM,
       and one calibration in the logic bench. Not met, and out of reach with the present
       sequencer: see the run time below.
     - See the run time below.
   * - R21
     - low
     - adc_trim included cyc_mdac by path, and a failed run was seen only at the end.
     - adc_trim lists cyc_mdac in its cells and takes it from the netlist that signoff builds.
       cyc_adc, which holds only instances and wires, stays included by path, because a listed
       parent would hide its children's layouts. The first failed run stops the other, and a
       stop of the bench kills both.
     - adc_trim on the extracted stage: 0.4461, 0.2130 and 0.2699 LSB at tt, ss_cold and
       ff_hot against the 2 LSB row (CI run of commit 1f8138d).
   * - R22
     - high
     - The published proof case cannot reach 1e-5 with 20-decision frames.
     - The proof runs frames of 22 or more decisions and states its step and length.
     - The proof bench runs 24-decision frames, a step of 2^-20 and 1,024 updates from 1.95:
       extracted radices 1.8999743 and 1.9614658 against the closed form 1.8999750 and
       1.9614638, radix_error_ppm 1.93 against 10 (doc/model.md). With 20 decisions it is
       8.1 ppm. The planted fault radix_update_sign (update with its sign reversed) fails it.
   * - R23
     - high
     - ota_loop rebuilt the stage's network inside the deck.
     - ota_loop instantiates cyc_mdac. The OTA outputs (ota_p, ota_n), the summing nodes and CMC
       are ports of cyc_mdac, and cyc_adc joins the OTA outputs to VOP and VON.
     - ota_phase_margin on the extracted stage, worst of the three outputs: 74.0, 71.8 and
       72.5 deg (CI run of commit 1f8138d). ota_loop reaches the OTA's inner nets through the names that the extracted
       netlist keeps from the schematic.

Tolerance of the whole top (R19)
--------------------------------

``make tolerance`` runs ``benches/tolerance.py`` through signoff at tt. It simulates the whole top
from power-up through a calibration frame (bit 1 forced to 1) and a normal frame (0.1234 V), once
at reltol 1e-5 with a 1 ns largest step and once for each setting below. At the end of every
amplify phase it reads the amplifying stage's residue, divides its difference from the 1e-5 run by
1.9 for each amplification, and keeps the worst. The comparison stops at the first decision in
which the two runs differ, because every residue after it differs by design. A setting is accepted
within 61 uV, a quarter of an LSB.

The latest run, on the drawn stage with the OTA resized for noise (``signoff sim
signoff/cyclic_adc.toml tolerance --corner tt`` on a copy of the tree), compared the trim bench's
setting, trapezoidal integration at reltol 1e-3 with 1 fF on every node, with and without the
clock's breakpoints:

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 10 12

   * - setting
     - calibration frame (uV)
     - normal frame (uV)
     - phases compared
     - CPU-minutes
     - CPU ratio
     - accepted
   * - reltol 1e-5, gear, 1 ns, breakpoints (reference)
     -
     -
     -
     - 59.6
     - 1
     -
   * - reltol 1e-3, trapezoidal, cshunt 1 fF, 10 ns
     - 24.0
     - 1.2
     - 14 and 13
     - 8.4
     - 0.140
     - yes
   * - reltol 1e-3, trapezoidal, cshunt 1 fF, 10 ns, breakpoints (trim bench)
     - 29.8
     - 3.5
     - 16 and 13
     - 9.8
     - 0.164
     - yes
   * - the same with trtol 20
     - stopped at 6.88 us
     -
     -
     - 9.5
     -
     - no

The breakpoints no longer buy accuracy. Without them, though, three of the six trim runs of a
sign-off run (commit 25b7f87, stopped once that was seen) stopped with "timestep too small" at
VREFP, at 15.75 us at tt, 14.38 us at ss_cold and 9.13 us at ff_hot, and were started again,
where none had stopped with them in the two sign-off runs before, so the trim bench keeps them.
The runs that went through took 15.3 to 17.6 CPU-minutes, against 22.0 to 27.7 with the
breakpoints. The same setting with
chgtol 1e-13 (a scratch run of the deck) took 4% less CPU time but misplaced SOC in the calibration
frame, and chgtol 1e-13 in seq_timing gave 1,420 errors, so the charge tolerance stays at its default.
The earlier run, on the schematic stage, gave:

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 10 12

   * - setting
     - calibration frame (uV)
     - normal frame (uV)
     - phases compared
     - CPU-minutes
     - CPU ratio
     - accepted
   * - reltol 1e-5, gear, 1 ns, breakpoints (reference)
     -
     -
     -
     - 56.1
     - 1
     -
   * - reltol 1e-3, trapezoidal, 10 ns, breakpoints
     - 8.6
     - 13.7
     - 19 and 13
     - 6.5
     - 0.116
     - yes
   * - reltol 1e-3, trapezoidal, 10 ns
     - 27.9
     - 36.6
     - 12 and 13
     - 5.4
     - 0.097
     - yes
   * - reltol 1e-3, gear, 10 ns, breakpoints (the trim bench's setting then)
     - 1.6
     - 0.5
     - 19 and 13
     - 12.3
     - 0.219
     - yes
   * - reltol 1e-3, gear, 1 ns
     - stopped at 5.25 us
     -
     -
     - 10.5
     -
     - no
   * - reltol 3e-4, gear, 1 ns
     - 3.1
     - 0.4
     - 16 and 13
     - 19.8
     - 0.353
     - yes

The gear rows are one run of ``make tolerance`` on the schematic stage. The two trapezoidal rows
came from a scratch copy of the bench that ran only those two settings and compared them with the
reference run's log of that same ``make tolerance`` run, on the same netlist. The bench now lists
them as settings of its own, so its next run repeats them beside the reference.

The bench has been run four times. On the first cut, the errors sat at the first two samplings of a
frame, when stage A samples the input and stage B samples stage A's first residue, and stayed the
same referred to the input after that. Over seven settings they scattered between -77 and +126 uV
with no trend in reltol (1e-4 gave 63 uV, 3e-4 52 uV and 1e-3 77 uV), and a clock with a
breakpoint every 50 ps through the 8 ns after those two edges gave 29 uV in one scratch run and
72 uV when placed after every edge. On the repaired stage with the first-cut sequencer, every
setting came within 12 uV: reltol 1e-3 with 1 ns steps 11.6 uV over the 12 phases that the two
runs decided alike, 3e-4 2.2 uV, 1e-4 1.1 uV, and 1e-5 with trtol 700 0.8 uV. The scatter therefore
came from the first cut's floating first-stage outputs (R10), whose state at each sampling edge
was left to the simulator. The earlier table is the third run, on the schematic stage. In it, reltol
1e-3 with a 1 ns largest step and no breakpoints stopped at 5.25 us with "timestep too small" at
the input pin, which the settings with a 10 ns step did not. Trapezoidal integration with the
breakpoints halves gear's CPU time and stays well inside the 61 uV, but the trim bench did not
use it then. In a sign-off run with the drawn stage, two of its six runs stopped with "timestep too
small" at VREFP 1 ns after the reset release, and the same deck cut short at 1.2 us ran through,
so the failure depends on the step sequence. The next run, back on gear, stopped at the same
instant, and a 10 ns reset release (design notes) cured it. Trapezoidal integration with 1 fF on
every node now carries the trim bench (the fourth run, above). On the first cut's stage it
moved settle_fast's worst case at tt from 575 to 160 uV against gear at reltol 1e-4, and settle's
at ff_hot by 6.6 uV. On the present stage (scratch copies of the decks, ``signoff sim`` at one
corner), settle at tt gave 11.95 uV on trapezoidal integration and 15.73 uV on gear at reltol
1e-4, against 16.33 uV on gear at reltol 1e-5, and settle_fast at ff_hot 96.5 against 170.0 uV,
so both stay on gear, and so does ota_gain, whose lowest gain moved by 0.21 dB at ss_cold.
cmfb_start, comp_offset and the stage's block run for the model moved by little and now run
trapezoidal integration (design notes).

Run time of the whole top (R8, R20)
-----------------------------------

The first cut's trim bench ran three runs a corner at reltol 1e-4, each with its own power-up, 42
to 43 minutes each, and the whole sign-off run took 428 CPU-minutes (56 minutes on 8 cores). The
bench now runs two: the four forced frames with one DC input, and the other seven DC inputs, each
from power-up, with the first tracking at 2.0 us. The sequencer's 13 taps and the 1 ns largest
step set most of the time points. On one normal frame at tt and reltol 1e-3, a 10 ns largest step
took 346 CPU seconds against 411 s with 1 ns and gave the same decisions, and the leaner sequencer
(712 transistors in place of 750, six switching taps an edge in place of seven) took 296 s against
318 s for the first cut's. These four runs were scratch decks built with ``adc_trim.deck()`` and started
from the operating point.

The CI run of commit 558b6bf took 305.7 CPU-minutes for the sign-off of signoff/cyclic_adc.toml and 17.9 for that of signoff/cyc_mdac.toml, with each adc_trim run at 31 to 35 CPU-minutes on gear. KLU in settle, settle_fast, ota_gain, cmfb_start and seq_timing took a quarter to a third off those benches, and alter in place of reset took about a fifth off comp_offset. adc_trim now runs trapezoidal integration with 1 fF on every node (ngspice's cshunt), which carried every deck through the instants where plain and damped trapezoidal integration and gear had stopped with 'timestep too small' (design notes), and a run that stops all the same is started again with damping and then on gear. seq_timing runs damped trapezoidal integration, and the stage's block runs reltol 1e-4. A delay line of eight MIM-loaded cells in place of the sequencer's 14 was tried and withdrawn, because its steps spread too far over the corners. The CI run of commit 1f8138d took 299.1 CPU-minutes for signoff/cyclic_adc.toml and 19.7 for signoff/cyc_mdac.toml, 56 minutes on 8 cores. Its six adc_trim runs took 20.7 to 26.0 CPU-minutes each, none repeated, about 150 with the block runs, and the same run added the flow bench, the model's planted fault and the noise runs. The 200 CPU-minutes aimed at are not met, and the figure stands in ``signoff/pending``.

Where the sign-off's time goes. Each bench below ran alone at one corner on a scratch copy of the
tree (``signoff sim signoff/cyclic_adc.toml BENCH --corner tt -j 1``, user and system time from GNU
time, on an 8-core machine shared with other runs), with the decks of commit 1d494cd and with
those of today. The trim bench's figures are those of its runs in the CI run of commit 5327204.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - bench at tt
     - CPU-seconds before
     - CPU-seconds after
   * - adc_trim, two transistor runs (CI run of commit 5327204)
     - 2,856
     - 2,856
   * - the stage's block run, in adc_trim and in model
     - 234
     - 152
   * - model, with the block run
     - 245
     - 166
   * - seq_timing
     - 401
     - 401
   * - settle_fast
     - 337
     - 250
   * - settle
     - 310
     - 229
   * - ota_gain
     - 247
     - 247
   * - cmfb_start
     - 190
     - 160
   * - comp_offset, 30 samples
     - 883
     - 429
   * - ota_loop and bias_start
     - 43
     - 43
   * - rtl (tt only)
     - 706
     - 321
   * - flow (no corner; ``make flow``)
     - 984
     - 984

The planted faults run the rtl bench once and the model bench at every corner again. rtl, flow and
comp_offset run at tt alone, the rest at all three corners, where ss_cold costs a few percent more
than tt and ff_hot a few percent less. Together the changes took about 40 CPU-minutes off the
sign-off. The CI run of commit eeda49d took 239.5 CPU-minutes for signoff/cyclic_adc.toml against
317.3 for that of commit 5327204; the rest of the difference is the machine's own spread, because
adc_trim's transistor runs, whose decks did not change, took 127.7 CPU-minutes in the first and
146.6 in the second.

The 200 CPU-minutes are out of reach with this top. It costs 81 to 93 CPU-seconds a simulated
microsecond (those 127.7 and 146.6 CPU-minutes over the 94.5 us of adc_trim's six runs), and 27.5
us a corner of that is conversions that the rows need: four calibration frames of 11 cycles and
eight normal frames of 8. At the lower rate those cost 111 CPU-minutes for the three corners before
any start-up, and the other benches, the block runs and the faults took 112 in the same run, 223
in all. The sequencer is 720 of the top's 992 transistors, and seq_timing, the sequencer alone with
its loads, runs at 53 CPU-seconds a simulated microsecond at tt, more than half of the whole top's
rate. Each clock edge ripples through its 14 dlygate4sd3 cells, four internal edges a cell, and
the MIM-loaded line that saved 17% of the CPU time of a 2 us start-up of the top failed on its
spread over the corners (design notes). Meeting the figure needs a sequencer with far fewer
transistors and internal edges, which would also take seq_timing down with it.

Review of the corners, the drawn stage, the model and the logic
---------------------------------------------------------------

Once the drawn stage, the model, the logic and the flow had landed, the whole sign-off was repeated
on a clean clone, the model was run on the block runs of eight corners that CI does not run, and the
whole converter was run at five crossings. The findings below measure the converter as production
test and the field see it. R25's redesign of the stage gain and R27's redrawn strap belong to the
next stage design and stay pending here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 22 40

   * - id
     - severity
     - failing case
     - fix
     - covered by, and result
   * - R24
     - high
     - Calibration measured each major-carry jump on one noisy frame a forcing. At ff_hot, 20
       seeds of calibration noise left the radices 450 to 620 ppm sigma from a noiseless trim, and
       trimmed SNDR spread from 64.87 to 66.71 dB.
     - cyc_digital and the model average each jump over 256 frames a forcing. The engine keeps,
       for each forced bit and decision, the count of ones in the forced-1 frames minus that in
       the forced-0 frames, and weights those counts in every update. The model bench prints the
       worst of 16 fixed seeds.
     - The model bench prints the worst and the median of 16 fixed seeds, each with new calibration
       and record noise, and radix_noise_ppm, the worst stage's rms distance of the trimmed radices
       from a noiseless trim: 39.6, 39.6 and 44.2 ppm at tt, ss_cold and ff_hot against the 50 ppm
       aimed at (CI run of commit f9fe78d). With one frame a forcing the same record at ff_hot spread by 661 ppm
       and 63.64 to 66.97 dB, 6 of 16 seeds below 66 dB (the model's own code, outside the bench).
       The rtl bench feeds 256 distinct noisy frames a forcing and requires the engine's words to
       equal model/engine.py's and to lie within one word of model/radix.py's: no failure. The flow
       routes the larger logic (7,737 cells) with 0 violations, 73.68 ns of setup and 0.097 ns of
       hold slack (CI run of commit f9fe78d).
   * - R25
     - high
     - The model bench trimmed each corner on that corner's own model, where production test
       trims once at one temperature and supply, and the stage's radix moves with both.
     - The model bench and ``make trim`` trim at 27 C and 1.2 V on the corner's process and
       passives, and convert at the corner. The cascode bias follows the sinks' saturation
       voltage (R32). The 150 ppm aim is not met and is listed in ``signoff/pending``.
     - sndr_trimmed from one production trim, worst of 16 seeds: 67.710, 69.132 and 66.295 dB at
       tt, ss_cold and ff_hot, medians 67.917, 69.295 and 66.485 dB, and radix_drift_ppm 0, 59.6
       and 306.0 (CI run of commit 0cfc5a5). At fast transistors, 85 C and 1.14 V,
       sndr_trimmed_low_supply reads 66.038 dB with 393.3 ppm of drift, the worst of twelve
       crossings of supply and temperature (doc/crossings.md). What is left of the drift is the
       OTA's gain falling with temperature (design notes).
   * - R26
     - medium
     - Stage B was never benched in its own loop, and the model copied stage A's terms into it.
     - benches/stage_block_b.sp runs stage B fed by stage A and loaded through the input
       selector's TR switches by stage A and comparator A, and ota_noise.sp gives stage B its
       own noise. The model takes each stage's own terms. settle and ota_loop each add a second
       path, stage B into stage A through cyc_inmux with comparator A, and print the worst of
       both.
     - The model's stage B input gain moves from stage A's by -133, -23 and -81 ppm at tt, ss_cold
       and ff_hot (the model bench's decks). settle's worst case into stage A is 21.5, 49.7 and
       34.9 uV against 7.3, 37.1 and 27.9 uV into stage B, and ota_loop's worst margin into stage A
       73.9, 73.3 and 72.1 deg against 74.0, 71.8 and 72.5 deg into stage B (CI run of commit f9fe78d). At the nine
       crossings settle stays at or under 35.8 uV and the margin at or above 65.3 deg
       (doc/crossings.md).
   * - R27
     - medium
     - The drawn stage's OTA outputs join VOP and VON only outside the cell.
     - Strap them inside the redrawn stage and let ota_loop cut the loop another way.
     - Pending, with the redrawn stage.
   * - R28
     - medium
     - weights_ready was set once, so after a trim change codes came from half-rebuilt weights
       for about 800 cycles.
     - The rebuild fills a second set of weights, and cyc_digital takes the new set on the edge
       between two frames, so a code never mixes old and new weights.
     - The rtl bench changes trim_a and trim_b nine times under a live stream of frames, so that the
       rebuilds end at every pair of a frame, and checks every code against the model: each code
       must come wholly from one set of words, never from an older set than the code before. No
       failure (CI run of commit f9fe78d). On scratch copies of the logic, a copy of the weights at any edge gave 5
       failures and no second set 60.
   * - R29
     - high
     - The model's radix and the transistors' parted with corner and temperature: 0.025 % at
       tt, 0.047 % at ss_cold, 0.087 % at ff_hot, and a drift at tt to 85 C of 566 ppm against
       214.
     - The block runs read each held charge after the loading stage's input switches had opened,
       when their channel charge sat on the floating plates (design notes). They now read 0.5 ns
       after the summing-node switches open, before the input switches.
     - The model bench's decks against adc_trim's transistor radices of the CI run of commit eeda49d
       give 0.013 %, 0.010 % and 0.005 % at tt, ss_cold and ff_hot, and the model's drift at tt
       from 27 C to 85 C is 183 and 201 ppm against the transistors' 217 and 211 (doc/model.md).
       The 0.03 % aim is met against those radices. adc_trim printed 0.0250, 0.0051 and
       0.0051 % in the CI run of commit f9fe78d and 0.0217, 0.0159 and 0.0073 % in that of
       commit 0cfc5a5, and on the stage before R32 0.0164 % at tt and 85 C and
       0.0137 % at ff_hot_low (signoff sim, outside CI). The model's drift at tt from 27 C to
       85 C, -182 and -202 ppm, lies 75 and 86 ppm from the present trim bench's -107 and -288
       ppm, whose r_A and r_B split by 331 ppm at tt for no known cause, so the 50 ppm aim is
       listed in ``signoff/pending``.
   * - R30
     - high
     - The sequencer's asynchronous reset was released while t12 was high, and the state in which
       it left reset depended on the simulator's time steps.
     - One sg13g2_dfrbp_1 clocked by the fall of t12 takes the release of RST_N and drives every
       reset in cyc_seq, so every flop leaves reset about 120 ns before its next clock edge with
       every latch shut. trk also decodes the counter's all-zero state, so any state is back in
       sequence within four cycles.
     - seq_timing releases RST_N while t12 is high, adc_trim's forced run in the middle of a low
       clock phase and its dc run at a rising edge, and each reads SOC at every rising edge and
       fails on a frame marked wrongly or missed: every frame marked at tt, ss_cold and ff_hot
       (CI run of commit f9fe78d). Outside CI, seq_reset released RST_N at 16 instants over one clock period at tt
       and marked the first frame in all 16 runs, seq_states brought the counter back from each of
       its 16 states within four cycles at tt, and adc_trim at ss_hot marked every frame
       (doc/crossings.md). The sweep marked 16 of 16 at ss_cold, ff_hot, ss_hot and ff_hot_low
       as well.
   * - R31
     - medium
     - The whole converter's runs stopped with "timestep too small" at VREFP at crossings, from an
       ideal reference source through 10 Ohm.
     - The trim bench feeds VREFP, VREFN and VCM through 22.5 Ohm (the reference buffer's output
       resistance and the package) into a 10 pF cap_cmim each. Trapezoidal integration still
       stopped at VREFP and VCM at several corners, so the bench runs gear at reltol 5e-4. A repeat
       after a stop must agree with the stopped run within 61 uV on every frame that both finished.
     - No transistor run of the CI run of commit f9fe78d stopped, on gear at reltol 5e-4. On
       trapezoidal integration, a scratch sign-off run stopped both runs at ss_cold, and the
       sign-off voided them although their repeats went through (design notes). adc_trim at
       ff_hot_low (``make crossings``, gear) converted with every frame marked and no repeat:
       0.362 LSB, radix_error_pct 0.0137, 1.231 mW. The tolerance bench has not run the gear
       setting on the decoupled references.

   * - R32
     - high
     - One trim at 27 C, 1.2 V gave 65.25 dB at ff, 85 C, 1.14 V; cascodes left saturation.
     - bias_c one cascode VGS above an IR drop on rppd.
     - sndr_trimmed_low_supply: 66.038 dB (CI, commit 0cfc5a5).

These repairs cost little sign-off time. The CI run of commit f9fe78d spent 223.7 CPU-minutes in
the sign-off of signoff/cyclic_adc.toml and 16.1 in that of signoff/cyc_mdac.toml, against 239.5
and 15.4 in the CI run of commit eeda49d on another machine. A second run, of commit d7e70f5 with
the same decks and figures, spent 191.5 and 12.9 on a less loaded machine. adc_trim's six runs on gear took 119.4
CPU-minutes, where trapezoidal integration had taken 60 to 70 on this machine when it did not stop.
The model bench's block runs, now for both stages and at two conditions, take 227 CPU-seconds at
tt and 415 to 448 at ff_hot and ss_cold (CI run of commit f9fe78d), against about 65 before, and the planted fault
comp_input_quarter repeats the bench at every corner.
settle and ota_loop doubled with their second path, to about 170 and 30 CPU-seconds at tt. The CI run of commit 0cfc5a5, with R32's stage and the added row
sndr_trimmed_low_supply, spent 195.9 and 12.8 CPU-minutes, 103.5 of them in adc_trim.
