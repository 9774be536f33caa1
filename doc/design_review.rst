Design review
=============

The plan was reviewed before design by reading and hand calculation. Each finding below was
shown with a failing case and fixed in the plan. The last column names the test or run that
covers it, and what has been run so far. Rows R1 and R2 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR1
     - The three muxes shared four streams. E[k] was read in the high half by the main mux and in
       the low half by the post mux, so it had no half in which to change, and the post tap
       carried the next bit for up to 47 ps of every odd UI.
     - serious
     - ser8to2 gives each mux its own pair from a chain of half-period latches on alternate
       ck8 phases (pre, main, post).
     - The lane prints each mux input's margin to its select window (select_margin_*). At tt
       the smallest is 16.3 ps (post_l), at ss 23.4 ps, and at ff 11.3 ps, under the 15 ps
       budget, which stays open as select_margin_ff in signoff/pending (lane runs listed in the
       datasheet). The eye at ss is met with fixed codes; the trained codes are pending.
   * - DR2
     - The dividers had a reset that the sequencer released, but the sequencer runs on ck2,
       which stops while the dividers are held.
     - serious
     - The dividers have no reset and run from power-up. The logic synchronises the chip reset
       and sets the word boundary with its own counter.
     - The lane from both divider start states (make lane-states) at tt: 0 errors of 127 from
       each, with the same eye (datasheet). The logic bench case is pending with the logic.
   * - DR3
     - The swapped DCC searches settle at m0 ∓ Vos/g. With 17 mV of comparator offset sigma and
       1.6 mV/ps of gain, one seed passes with probability 0.22.
     - serious
     - The StrongARM has an offset trim of ±70 mV in steps of 3 mV or less, nulled first with
       both inputs tied to one filtered pad. The DCC range is ±16 ps in 0.5 ps steps.
     - ui_mismatch_samples (dcc_mc) and the logic bench cases at ±70 mV: pending. The trim's
       range and step are measured in the unit testbench of strongarm.
   * - DR4
     - On 1010 every one is an even bit, so pulse-width distortion reads as even/odd mismatch
       and the swap negates both. The select skews of pre and post were never sensed.
     - serious
     - Four searches, on 1010 and 0101, straight and swapped, with the trim at their mean.
       Calibration repeats at the trained codes. UI mismatch is measured on PRBS7 crossings.
     - ui_mismatch at every corner with ±5 ps input distortion, and a model case with planted
       pulse-width distortion: pending.
   * - DR5
     - The far-end 100 Ω floats, so all 8 mA returns through the on-die resistors, the output
       low is 0.35 V at ss, and a pair over a tail at 0.3 V leaves saturation.
     - serious
     - Budget from 0.33 V at ss. Each pair over its own tail, selected by gating tail gates.
       Mux output common mode shifted down. 52 Ω terminations with a high-impedance stack.
     - The driver's DC point with the far end attached, at every post code 0 to 63 with pre 0
       and all 8 mA on one side (unit testbench ffe_driver_dc, tt): tail sum 7.8737 mA at every
       code, output low 0.395 V, lowest tail VDS 0.178 V. At ss the bias falls 11.6% short
       (bias_ss in signoff/pending). rout_low and rout_high are pending.
   * - DR6
     - coef_handler clamped each tap to its own limit only. At post 63 and pre 12 the
       low-frequency level is -0.1 mA.
     - serious
     - An increment that would make 3·pre + 2·post exceed 140 is refused with at maximum.
     - Logic bench case with a far end that keeps asking for increments: pending. The lane's
       fixed codes keep to the rule (tests/test_ffe.py).
   * - DR7
     - The benches came to about 120 CPU minutes and the planted faults about 36 more, so CI
       would pass 30 minutes.
     - moderate
     - Tap current steps at the pad over about 10 UI, the channel applied in Python, and a
       CPU column for each bench.
     - The lane prints cpu_s_per_bit. The CPU time of the other benches is pending with them.
   * - DR8
     - With binary weights, one LSB of error at the upper carries makes a 0.97 dB step against
       the 1 dB limit.
     - moderate
     - Each weight is built of parallel unit devices, each its own instance, and a mismatch run
       of the step is added.
     - deemph_step and deemph_step_samples: pending.
   * - R1
     - PRBS7 has an odd period, so over one period each bit boundary occurs at one parity only.
       Of the transitions in one 127-bit window, 22 of 36 at one parity follow a repeated bit
       against 10 of 28 at the other (counted on the sequence by lieedgetx.prbs). With post
       near 2 mA such edges cross about 4 ps early, so the UI mismatch read over one period is
       off by about 2 ps against a 1.5 ps limit.
     - serious
     - UI mismatch is read over two whole PRBS7 periods (254 bits, where each parity has 64
       transitions, 32 after a repeated bit), and the CPU budget of dcc and dcc_mc is set for
       that.
     - The rule stands in the description of the dcc and dcc_mc benches, which are pending.
   * - R2
     - Training leaves post near 30 and recalibration sends 1010. The far end keeps issuing
       sign-sign requests, which on 1010 all have one sign, so post walks to a limit while the
       DCC calibrates, and mission mode starts with the wrong equalisation.
     - serious
     - coef_handler applies requests only in the training step and the codes are frozen
       outside it. Training ends on an explicit done from the far end. The logic bench keeps
       requests active during recalibration.
     - Logic bench case: pending with the logic.
