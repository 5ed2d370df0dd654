# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in.

## Transmission gates at mid-rail (cyc_inmux)

At ss_cold and 1.14 V a transmission gate of 6u/12u at L 0.13u measured 4.7 kOhm at the 0.6 V common mode, against 670 Ohm at tt. Both halves are barely on there, because the short-channel VTH of sg13_lv is 0.42 V at tt and higher when cold. The longer devices have a lower VTH (reverse short-channel effect), so the input selector uses L 0.2u, where 20u/40u gives about 580 Ohm at ss_cold. The sweep was a DC operating point of one gate at 0.35, 0.6 and 0.85 V.

## Comparator decisions wrong in simulation (cyc_comp)

With default tolerances the time step jumped over clock edges and gave decisions up to 14 mV wrong, with stray flips. The clock source's edge breakpoints were lost after some periods and the error control did not catch the step. The comparator bench now uses `reltol=1e-4`, a PULSE clock and a 10 ns largest step, checked against a 20 ps fixed-step run that put one sample's threshold within 0.06 mV.

## Comparator hysteresis (cyc_comp)

The first cut loaded the StrongARM outputs with the NAND set-reset latch directly. A gate's input capacitance follows its output state, so the threshold depended on the previous decision by several millivolts. Inverters now buffer both outputs into a NOR latch, and the hysteresis is under 0.1 mV.

## Comparator offset (cyc_comp)

The first cut had an input pair of 8u/0.5u and latch NMOS of 2u/0.13u, which gave 5.37 mV sigma over 30 samples, the latch NMOS alone about 3.7 mV of it. A sensitivity run (5 mV on one gate at a time) showed that the latch NMOS offset reaches the input at about 0.4 of its value. The pair went to 12u/0.5u and the latch NMOS to 3u/0.5u, which gives 3.52 mV, at the cost of decision time (0.45 to 0.77 ns at tt).

## Bias start-up (cyc_bias)

Without its start-up circuit the reference started from leakage alone, and the copy on the 1 us ramp was still 7.2 % low 5 us after the ramp at ss_cold. A weak pull-up senses the zero-current state and turns on a pull-down on the PMOS gate, and every copy now agrees with the steady one.

## Bias current (cyc_bias)

The first resistor of 42 squares gave 14.6 uA at tt. It is now 57 squares, for 9.95 uA.

## Trim bench out of step with the sequencer (adc_trim)

The first run of the whole top read SOC low where the bench expected the first measured frame. The bench assumed that reset leaves the frame counter in the tracking cycle, but cyc_seq holds it in the first cycle of a frame, so tracking starts on the seventh rising edge after RST_N rises. The bench now schedules from that edge, and with the reset released at 0.3125 us the first tracking starts at 2.0 us.

## Operating point of the whole top (adc_trim)

At reltol 1e-4 the operating point of cyc_adc failed (source stepping failed, then "timestep too small" at VREFP), although it converged at 1e-3. The trim bench no longer asks for one. It starts at power-up with `uic`, and the supply, the references and the input common mode ramp together from zero in 0.2 us. Every block then starts as it would on the chip, which is also what the 2 us start-up before the first frame is meant to cover.

## Pin buffer driving its own input (cyc_seq)

The first run of the leaner sequencer read SOC high in every phase, and the sequencer drew 331 uA instead of about 17 uA (seq_timing at ff_hot). The latch that makes SOC had its output renamed soc so that a pin buffer could follow it, but SPICE names are not case-sensitive, so soc was the SOC port itself and the buf_2 drove its own input. The inner net is now called start. The bench now checks SOC in the middle of every phase, not only on the rising edges.

## References switched as the decision latch shut (cyc_seq)

A leaner version turned the reference switches on at t12, the same tap that shuts the decision latches, and left the gates after t12 to give the latch time to settle. One frame of the whole top at tt (a scratch deck built as the trim bench builds its runs, reltol 1e-3) stopped at 0.755 us with "timestep too small" at VREFP. That was the first amplify phase of stage B after reset, with a residue near zero, so comparator B most likely resolved just as its latch shut and both reference switches were driven from a latch output still in motion. The references now turn on one tap later again (t13), as in the first cut, and the same deck then ran through the frame.
