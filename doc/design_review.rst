Design review
=============

The plan of the converter was reviewed before any circuit was designed, by working concrete cases
through it by hand and in small Python models. Each finding below changed the plan. The table keeps
the failing case in short, the fix, and the test or run that now covers it with its result so far.
Figures marked tt, ss_cold or ff_hot come from the named bench at that corner of the project's
sign-off configuration, in the last CI run. seq_timing is a development bench that no row uses, so
CI does not run it, and its results come from ``signoff sim signoff/cyclic_adc.toml seq_timing``
at each corner. Nothing in a "pending" cell has been run yet.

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
       adc_trim takes r_A and r_B from four transistor calibration frames (see R8 for the run).
       The agreement with the model's radices (radix_agreement) is pending until the model
       takes its block parameters.
   * - R2
     - high
     - One DOUT line changing every 125 ns loses every stage B decision at 4 MHz.
     - DOUT_A and DOUT_B, each held for a cycle. DOUT_A is sampled on the rising edge and
       DOUT_B on the falling edge.
     - seq_timing: 56 sampled bits and SOC over five frames, no error at tt, ss_cold and
       ff_hot. adc_trim reads both lines at those edges and checks SOC on every frame. The RTL
       bench is pending.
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
     - cyc_ota has 1.8 pF a side with a 2.7 kOhm rppd nulling resistor. ``model.radix.output_code``
       keeps 13 bits. The noise figure (sndr_trimmed at ff_hot, from .noise) is pending until
       the model exists.
   * - R5
     - medium
     - Full-scale input wraps a 12-bit code to 0, and a small stage offset reads the top of the
       range as negative full scale.
     - The code saturates at 0 and 8191 with an over-range flag, and DC test inputs stay within
       plus or minus 0.47 V.
     - ``tests/test_radix.py`` saturates all-ones and all-zeros frames (pass). adc_trim uses
       eight inputs from -0.47 to +0.47 V and fails on an over-range code. RTL cases are pending.
   * - R6
     - medium
     - Forcing stepped on SOC changes FORCE_VAL about 1 ns from the edge where D2 is forced.
     - CAL, FORCE_SEL and FORCE_VAL are latched at the start of a frame's tracking and held for
       the frame.
     - seq_timing changes the three pins in the middle of frames and finds D1 forced to 1 and
       D2 forced to 0 in the next frames only, at all three corners. The engine's side (changes
       only after raw_valid) is pending with the RTL.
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
     - comp_offset, 30 fixed-seed samples at tt: 3.52 mV sigma against the 6 mV row and the
       4 mV aim. The OTA offset mismatch run is pending with the corners.

Run time of the whole top (R8)
------------------------------

The first timed run of the top was one normal frame after reset, 2.75 us at tt with reltol 1e-4,
a 0.2 ns largest step and two threads, on an earlier sequencer of about 810 transistors. It took
738 s, about 270 s for each simulated microsecond. That run was a scratch deck and is not kept.

The trim bench now starts three runs side by side, each with its own power-up and 2 us start-up:
``bit1`` (bit 1 forced to 1 and to 0, then two DC inputs, 11.75 us), ``bit2`` (the same for bit 2)
and ``dc`` (four DC inputs, 10.25 us). Each run is one ngspice process on one thread, with KLU and
a 1 ns largest step. The split is already the most even one that keeps each forced pair in one
run (38, 38 and 32 clock cycles). Minutes of each run, as printed by adc_trim (``minutes_*``):

.. list-table::
   :header-rows: 1

   * - run
     - reltol
     - bit1
     - bit2
     - dc
     - inl_lsb
   * - ``signoff sim`` adc_trim, tt
     - 1e-4
     - 42.7
     - 42.6
     - 37.6
     - 0.281
   * - the same deck with reltol 1e-3 (scratch configuration), tt
     - 1e-3
     - 19.3
     - 19.1
     - 16.8
     - 0.198
   * - ``signoff sim`` adc_trim, ss_cold
     - 1e-4
     - 42.2
     - 42.5
     - 36.7
     - 0.641
   * - ``signoff sim`` adc_trim, ff_hot, through a copy of the configuration so that it could run beside ss_cold
     - 1e-4
     - 42.0
     - 42.0
     - 37.0
     - 0.327

At reltol 1e-3 the distance of each DC input from the best-fit line moved by up to 0.29 LSB
against the 1e-4 run (at -0.47 V it went from -0.271 to +0.018 LSB), because the last decisions of
a frame came out differently in the two runs, in both the forced and the DC frames. That is more than the
0.1 LSB that the plan allows, so the bench keeps reltol 1e-4. One normal frame therefore costs
about 7 minutes of CPU, and each run exceeds 20 minutes at every corner. In CI the three corners
of adc_trim run side by side with the other benches, nine processes of about 43 minutes each on 8
cores, so the bench's minutes are set to 150 and CI cannot meet its aim of 30 minutes with this
netlist. In the last CI run each adc_trim run took 52 to 58 minutes, with the same figures as the
runs above, and the whole of CI took 58 minutes. The sequencer's 750 of the top's
transistors are most of the device evaluations, which makes it the first place to look for time.
