Design review
=============

The plan was reviewed before design by reading and hand calculation. Each finding below was
shown with a failing case and fixed in the plan. The last column names the test or run that
covers it, and what has been run so far. Rows R1 and R2 come from a second reading of the plan,
rows L1 to L6 from a reading of the first transistor lane's netlists and runs, rows T1 to T15 from
a review of the trained lane, rows P1 to P4 from a reading of the plan's changes after it, rows
S1 to S12 from a reading of the specification built, rows Q1 to Q4 from a reading of the
plan's changes after that, and row D1 from a reading of the datasheet.
A row marked open is not mended yet and stands in signoff/pending.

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
     - The lane prints each mux input's margin to its select window (select_margin_*). Since
       the serialiser's output buffers were rebuilt (L4, T9) the smallest margin is 24.1 ps at tt,
       22.8 ps at ss and 17.7 ps at ff against the 15 ps budget (clean-clone CI run of 4278429), and the eye at ss is met with
       the codes that the logic trained (lane runs in the datasheet).
   * - DR2
     - The dividers had a reset that the sequencer released, but the sequencer runs on ck2,
       which stops while the dividers are held.
     - serious
     - The dividers have no reset and run from power-up. The logic synchronises the chip reset
       and sets the word boundary with its own counter.
     - The lane with trained codes from both divider start states at tt: 0 errors of 127 from
       each, 80.26 mVppd and 0.865 UI both times (datasheet). Logic bench cases divider_state_00 to _11: ck2 from a
       divider model clocked by ck8 and started in each of its states, reset applied with ck8
       running, mission mode reached from every state (bench logic).
   * - DR3
     - The swapped DCC searches settle at m0 ∓ Vos/g. With 17 mV of comparator offset sigma and
       1.6 mV/ps of gain, one seed passes with probability 0.22.
     - serious
     - The StrongARM has an offset trim of ±70 mV in steps of 3 mV or less, nulled first with
       both inputs tied to one filtered pad. The DCC range is ±16 ps in 0.5 ps steps.
     - Logic bench cases offset_plus and offset_minus: with +70 and -70 mV added to the
       comparator in the model, the offset null and the DCC calibration end inside their trims
       (bench logic, model case of tt). Bench dcc_mc (five seeds of 12 mV sigma at tt, each
       seed's own duty path and pad term fed to the model, a pad run at the trim found) read
       0.429 ps worst, every seed in mission mode (row S1). Bench strongarm_mc: trip-point sigma 16.9, 16.8 and 17.1 mV at tt, ss and ff, every
       one of 64 draws nulled.
   * - DR4
     - On 1010 every one is an even bit, so pulse-width distortion reads as even/odd mismatch
       and the swap negates both. The select skews of pre and post were never sensed.
     - serious
     - Four searches, on 1010 and 0101, straight and swapped, with the trim at their mean.
       Calibration repeats at the trained codes. UI mismatch is measured on PRBS7 crossings.
     - Logic bench case pulse_width: 4 ps of pulse-width distortion planted in the model, the
       mean of the four searches still sets the trim (bench logic). Bench lane, schematic check at
       the trims that the logic found on the model, clock high 65 and 60 ps: -0.659 and -0.814 ps
       at tt, -0.854 and -0.558 ps at ss, -0.069 and -0.666 ps at ff, every calibration inside the
       trim (47 to 84), met (clean-clone CI run of 4278429). The pad's pulse width in the same runs is under 0.03 ps.
   * - DR5
     - The far-end 100 Ω floats, so all 8 mA returns through the on-die resistors, the output
       low is 0.35 V at ss, and a pair over a tail at 0.3 V leaves saturation.
     - serious
     - Budget from 0.33 V at ss. Each pair over its own tail, selected by gating tail gates.
       Mux output common mode shifted down. 52 Ω terminations with a high-impedance stack.
     - Bench rout, far end attached, every data state at the 156 codes of the code square's
       edges (every pre code at post 0 and 63, every post code at pre 0 and 15), each code from its
       own operating point: rout 51.13 to 52.00 Ω at tt, 50.58 to 54.60 Ω at ss, 49.03 to 49.40 Ω
       at ff, tail sum 7.75 to 7.89 mA over the corners, largest step against each edge's
       direction 6.1, 3.7 and 3.2 mΩ (clean-clone CI run of 4278429). Rout moves monotonically
       with each code bit, since every bit moves scaled copies of one unit between the sides, so
       the edges bound the inner codes; three attempts at every code are in doc/failures.rst
       (Output resistance over every code).
   * - DR6
     - coef_handler clamped each tap to its own limit only. At post 63 and pre 12 the
       low-frequency level is -0.1 mA.
     - serious
     - An increment that would make 3·pre + 2·post exceed 140 is refused with at maximum.
     - Logic bench case increments_at_limit: a far end that keeps asking for increments on both
       taps stops at pre 15 and post 47 (3·pre + 2·post = 139) with at maximum answered on both
       taps (bench logic). The planted fault fault_logic, a wrong weight in the running sum, is
       caught by this case.
   * - DR7
     - The benches came to about 120 CPU minutes and the planted faults about 36 more, so CI
       would pass 30 minutes.
     - moderate
     - Tap current steps at the pad over about 10 UI, the channel applied in Python, and a
       CPU column for each bench.
     - Every bench prints its CPU time (cpu_s), and the datasheet keeps them. The clean-clone CI run of 4278429 took
       9,279 CPU s and 24 min 25 s on 8 cores, with every bench running its own decks and the flow.
   * - DR8
     - With binary weights, one LSB of error at the upper carries makes a 0.97 dB step against
       the 1 dB limit.
     - moderate
     - Each weight is built of parallel unit devices, each its own instance, and a mismatch run
       of the step is added.
     - Bench ffe, every post code at pre 0, far end attached: largest step 0.496 dB (post 62 to
       63) and range 13.45, 13.41 and 13.45 dB at tt, ss and ff. Bench ffe_mc, five seeds of
       12 mV sigma at tt, each weight one slice drawn 12 mV over the root of its units: largest
       step 0.589 dB (seed 3), smallest range 13.06 dB (seed 3) (clean-clone CI run of 4278429).
   * - R1
     - PRBS7 has an odd period, so over one period each bit boundary occurs at one parity only.
       Of the transitions in one 127-bit window, 22 of 36 at one parity follow a repeated bit
       against 10 of 28 at the other (counted on the sequence by lieedgetx.prbs). With post
       near 2 mA such edges cross about 4 ps early, so the UI mismatch read over one period is
       off by about 2 ps against a 1.5 ps limit.
     - serious
     - UI mismatch was read over two whole PRBS7 periods (254 bits, where each parity has 64
       transitions, 32 after a repeated bit). It is now read over one period with the
       intersymbol terms fitted, which halves the pad runs.
     - UI mismatch is read over one settled period with a joint least-squares fit of the
       even/odd mismatch, the pulse width and the intersymbol terms of the bits around each
       boundary (lieedgetx.measure, ui_mismatch_fit, tested on known mismatch, swapped parity,
       pulse-width distortion and a slow pad against two periods). On the schematic at tt the
       fit read -0.607 ps against -0.666 ps over two periods with the clock high 65 ps, and
       -1.059 against -1.013 ps with 60 ps (python -m lieedgetx.lane --periods 2 at e36a6d2).
   * - R2
     - Training leaves post near 30 and recalibration sends 1010. The far end keeps issuing
       sign-sign requests, which on 1010 all have one sign, so post walks to a limit while the
       DCC calibrates, and mission mode starts with the wrong equalisation.
     - serious
     - coef_handler applies requests only in the training step and the codes are frozen
       outside it. Training ends on an explicit done from the far end. The logic bench keeps
       requests active during recalibration.
     - Logic bench case requests_in_recal: the far end's requests stay active through the
       recalibration and no code moves outside training (bench logic).
   * - L1
     - At ss the bias replica drove the ibias pin to 0.888 V, above the 0.665 V supply, for a tail
       sum of 7.08 mA, so the mirror had lost its compliance.
     - serious
     - Rvt driver pairs at about 4 µA a fin over lvt tails with 50 mV of resistor degeneration,
       the mux high level 60 mV under vdd, and a bias replica of two units.
     - Bench rout at every corner: tail sum 7.85 to 7.87 mA at tt, 7.75 to 7.83 mA at ss and
       7.88 to 7.89 mA at ff, ibias pin 0.410, 0.440 and 0.387 V (clean-clone CI run of 4278429).
   * - L2
     - The conducting side's stack was about 0.4 kΩ, so rout was 46.2, 45.8 and 47.4 Ω at tt, ss
       and ff, and restoring 8 mA at ss took rout to 41.0 Ω.
     - serious
     - The same stack as L1. The stack is about 2 kΩ at tt, 5 kΩ at ff and 0.5 kΩ at ss, under
       the planned 1 kΩ at ss, where the rows still hold.
     - Bench rout, every data state at the 156 edge codes: 51.13 to 52.00 Ω at tt, 50.58 to
       54.60 Ω at ss, 49.03 to 49.40 Ω at ff (clean-clone CI run of 4278429). The stack stays
       under 1 kΩ at ss (block_driver_stack, nine attempts in doc/failures.rst).
   * - L3
     - The CML mux's tail ran in triode, so the stack's headroom set its current and its swing
       followed supply and process (0.321 V at ss).
     - moderate
     - Each tail is 40 low-density units mirrored from a local copy of a driver post tail (T6).
       Each mux runs 2 mA into 175 Ω.
     - Bench rout: mux tails 2.02, 1.95 and 2.12 mA, least mux swing 0.353, 0.359 and 0.352 V and
       clock buffer swing 0.360, 0.368 and 0.360 V at tt, ss and ff (clean-clone CI run of
       4278429). Unit testbench cml_mux at the seven locked and crossed corners: least mux swing
       0.319 V (ss_passives), clock buffer 0.370 V.
   * - L4
     - The select margin was 11.3 ps at ff against the 15 ps budget. Rising stream edges came
       about 8 ps before falling ones because the mux data gate's charge is nonlinear.
     - moderate
     - ser8to2's output buffers were first three inverting stages of 1/1, 3/3 and 10/8 fins, and
       are now two stages fed from their own latch chains (T9).
     - Lane select margins: 24.1 to 25.5 ps at tt, 22.8 to 24.5 ps at ss and 17.7 to 18.9 ps at
       ff, no bit errors (clean-clone CI run of 4278429; the attempts are in doc/failures.rst).
   * - L5
     - ser8to2 and ffe_driver were flat netlists from generators, which could not be reviewed
       device by device.
     - minor
     - Both are written by hand, with latch, flop, mux and buffer subcircuits in ser8to2 and
       post and pre unit slices and a code steering cell in ffe_driver, each instanced. The
       generators are gone, and the lane's leaf check follows a leaf into its own subcircuits.
     - Before the timing change the hand-written ser8to2 expanded to the same 484 devices and
       236 wire capacitors as the generated one, and its unit testbenches and the tt lane at codes
       7 and 45 gave the same figures (80.10 mVppd, 0.835 UI).
   * - L6
     - scikit-rf was pinned but unused, and the channel was held only against its own
       generator.
     - minor
     - scikit-rf's distributed line of the same RLGC is the channel test's reference.
     - tests/test_channel.py: the line gives 13.95 dB at 8 GHz, and the ngspice ladder stays
       within 0.14 dB of it from 0.1 to 16 GHz.
   * - T1
     - Benches shared runs through a deck cache, so the model bench printed its figures with no
       ngspice run of its own, and the dcc bench read the lane's transient.
     - serious
     - The cache and its variable are gone, and every bench runs its own decks.
     - lieedgetx.spice has no cache (tests/test_spice_run.py). Every bench prints its own cpu_s,
       bench model 183, 160 and 218 s at tt, ss and ff (clean-clone CI run of 4278429).
   * - T2
     - CI cost about 13,800 CPU s without the cache, over what a 2-core machine finishes in two
       hours.
     - serious
     - The driver's weights drawn as m-slices, the lane judged on the first settled period, the
       60 ps clock's pad run of one period with a joint fit, dcc_mc on a driver characterised
       once.
     - CPU table of every bench in the datasheet (CPU time): the clean-clone CI run of 4278429 took 9,279 CPU s
       and 24 min 25 s on 8 cores, the flow and its planted fault included.
   * - T3
     - The statistical eye folded future bits in place of past ones and dropped the channel's
       tail beyond 6 UI.
     - serious
     - Every past bit that the far-end step reaches is folded (at least 128 UI).
     - tests/test_model.py: an echo at 2, 3, 7, 20 and 100 UI before the bit, and 1 to 3 UI
       after it, lowers a 120 mVppd eye by exactly twice its amplitude. Bench model's figures in
       the datasheet.
   * - T4
     - The logic bench's case file held the first DCC's trim table.
     - moderate
     - The case file is made again with its generator and records a digest of the netlists it
       was made from.
     - tests/test_model_characterise.py fails when the digest differs from spice/.
   * - T5
     - The comparator's trip point had a sigma of 49 mV over per-device mismatch against a trim
       reach of about ±80 mV, so about one part in ten could not null its offset.
     - serious
     - A capacitive offset trim that kicks the inputs before the tail opens, so no trim device
       stands beside the input pair, an input pair of 32 fins carrying the whole tail, and a
       latch of one-fin units drawn with m.
     - Bench strongarm_mc, 64 fixed seeds at every corner, with the project row
       comparator_unnulled: trip-point sigma 16.85, 16.79 and 17.09 mV and no draw that the trim
       cannot null at tt, ss and ff; reach -89.2 and +85.8, -84.4 and +81.4, -93.5 and +89.9 mV
       (clean-clone CI run of 4278429).
   * - T6
     - The cml_mux and cml_clkbuf tails sit in triode at ss, so the stack sets their current.
     - moderate
     - Each CML tail is 40 low-density units (0.8 µA a fin, VDSAT about 0.1 V at ss) mirrored from
       a local copy of one driver post tail on vbn, with 256-fin data pairs and 27 Ω of level
       shift in the mux and 2 mA into 175 Ω in the clock buffer. The tails sit just over VDSAT at
       ss without degeneration, so 11.7 mV on vbn moves the mux 2.6% against a driver unit's 5.7%
       (doc/failures.rst, cml_mux swing at ss with low passives).
     - Bench rout: least tail VDS over VDSAT 107, 23 and 166 mV at tt, ss and ff, mux tails 2.02,
       1.95 and 2.12 mA, least mux swing 0.353, 0.359 and 0.352 V, clock buffer swing 0.360, 0.368
       and 0.360 V (clean-clone CI run of 4278429). Unit testbench cml_mux at the seven corners:
       every tail over VDSAT at the half-period centres (7 mV least, ss), least mux swing 0.319 V
       (ss_passives), clock buffer 0.370 V.
   * - T7
     - One 16-fin replica device sets every CML current, so 12 mV on it moves the tail sum 5% at ss.
     - moderate
     - The replica is eight slices, each its own pair, tail and resistor. The DCC's reference
       mirrors are eight one-fin slices each, and its ramp sources 14 and 10 slices.
     - Bench ffe_mc with its project row tail_sum_device: 12 mV on any one bias device or driver
       tail moves the tail sum by at most 1.003% at tt (clean-clone CI run of 4278429). Unit
       testbench bias: at most 0.96, 0.54 and 1.19% at tt, ss and ff.
   * - T8
     - The DCC step about trim 32 is 0.55 to 0.82 ps against 0.5 ps.
     - moderate
     - A seventh trim bit: t6 chooses the edge and t0 to t5 the magnitude, in steps of half the
       old size, with trim 64 as no correction, through the logic, its registers and the model.
     - Unit testbench dcc at the seven corners: largest step 0.30 to 0.46 ps, range -17.2 to
       -28.8 and +17.3 to +27.7 ps. Bench dcc_mc at ff_hot_low outside CI (signoff sim dcc_mc
       --corner ff --at vdd=0.665 --at temp=100): 1.148 ps worst, every seed in mission mode.
       Logic bench cases zero_near_bottom and zero_near_top (trims 16 and 112).
   * - T9
     - The ck8-to-stream delay spreads 26.7 to 46.5 ps over corners, so with doubled wire loads
       the select margin falls to 11.7 ps at ss.
     - moderate
     - Each of ser8to2's output buffers is two stages (2/2 then 9/6 fins) fed from its own latch
       chain, so the stream delay spans 23.8 to 40.6 ps over tt, ss and ff.
     - Bench lane: least select margin 24.1, 22.8 and 17.7 ps at tt, ss and ff (clean-clone CI
       run of 4278429). With the wire loads doubled (make wire-loads on the same netlists,
       doc/wire_loads.rst): 28.4, 15.6 and 20.6 ps, and every other margin held.
   * - T10
     - No bench starts the design from power-up.
     - serious
     - Bench startup: a 1 ns supply ramp with the bench clock running and no initial condition,
       the bias enabled on the first ck2 edge after the supply is final, the bias source giving
       out at the supply.
     - Bench startup with project rows startup_division, startup_bias and startup_states: ck2
       settled at 2.03, 1.55 and 1.89 ns and the tail sum at 9.25, 13.00 and 6.63 ns at tt, ss and
       ff against 20 ns, power-up in divider state 1, 1 and 2, and both of the lane's states
       reached from delayed ramps at every corner (clean-clone CI run of 4278429).
   * - T11
     - check_transistors passed a leaf holding an inductor, diode, T line or level-1 MOSFET beside
       a FinFET.
     - minor
     - A leaf may hold only the kit's FinFETs, resistors, capacitors, instances and .param lines.
     - tests/test_lane.py, a leaf with each of an l, d, t and m line and a FinFET line of a model
       that is not the kit's.
   * - T12
     - tx_core missed setup by 224 ps at the flow's slow corner.
     - serious
     - The platform's adder map cleared, LVT and RVT cells, repair at both corners, and in the
       logic registered terminal counts, split counters and limit tables in place of the sums.
     - Bench flow: setup +23.4 and +163.6 ps and hold +11.6 and +12.7 ps at the slow and fast
       corners with the 5% derate, no route violation (make flow at f763fd9; datasheet,
       Timing).
   * - T13
     - d[7:0] reached its pins 262 to 267 ps after ck2 against a half-period capture.
     - serious
     - ser8to2 captures each word on the ck2 edge after its launch. The SDC's output delays,
       27 ps setup and -1 ps hold, come from ser8to2's capture flops (flow/capture.tcl), and the
       lane's data sources change at those edges.
     - Unit testbench ser8to2_capture: setup 19.71, 27.00 and 16.17 ps, hold -2.36, -6.10 and
       -1.42 ps at tt, ss and ff. Bench flow: d[7:0] slack +261.0 ps setup at slow and +95.3 ps
       hold at fast (make flow at f763fd9). Bench lane with d at the setup edge at ss and tt and
       at the hold edge at ff: 0 errors of 127 at each (signoff sim, lane at each corner, on the
       capture sources before the logic's merge).
   * - T14
     - seq skipped the bias wait one time in 512.
     - serious
     - The prescaler restarts on entering every step, with its compares registered a cycle
       ahead.
     - Bench logic, case bias_wait_phases: 512 cycles at phases 508 to 512 and 4092 to 4096
       (make logic at 01e8b5a; the earlier seq gave one cycle at 511 and 4095).
   * - T15
     - The logic bench could not catch a broken combined limit or a calibration time-out.
     - moderate
     - A post-first far end, stuck comparators, offset and DCC time-outs with the register
       shortened, and exact failure codes. A stuck comparator fails the null by range after two
       reads, so it cannot reach the time-out.
     - Bench logic, cases post_first_limit, comparator_stuck_low and _high, offset_timeout,
       dcc_timeout and calibration_failure (make logic at 01e8b5a, 20 cases, 0 failures).
   * - P1
     - The first CPU table could not be met without shared runs.
     - serious
     - Bench dcc goes: the lane reads UI mismatch at the pad from its own run and runs the 60 ps
       clock's pad check beside it, and rl runs at the extreme codes without training.
     - Bench lane prints ui_mismatch_ps from both clocks. Bench rl at codes 0 and 0, pre 15,
       post 63, and pre 15 with post 47.
   * - P2
     - Single-device trim weights alone give the trip point a sigma of 0.42 times the trim's half
       range.
     - serious
     - Trim weights drawn as m one-fin devices.
     - Bench strongarm_mc.
   * - P3
     - A replica of two slices and a main part of one 596-fin tail cannot hold ±3% for one device.
     - moderate
     - A replica of eight slices, and the driver's fixed main part drawn as 149 half post units
       with m.
     - Bench ffe_mc, row tail_sum_device: 1.003% at tt, from one bias slice's tail (clean-clone
       CI run of 4278429). With every device drawn at once, the five seeds move the tail sum by
       -5.61 to +4.41%.
   * - P4
     - About 220 bits cannot hold a settled channel.
     - minor
     - The lane compares the first whole period from bit 80, about 275 bits in all.
     - python -m lieedgetx.lane --corner tt --periods 2 (make lane-periods): 0 errors in both
       periods, the first's eye against the next's in the datasheet.
   * - S1
     - The duty sensor is on the pad, but the model's ck8-to-pad term came from a deck with the
       dividers and ser8to2 as 20 fF on ck8 and the mux data static. At mismatch seed 1 that deck
       read -4.66 ps where the whole transmitter on 1010 and 0101 read -5.99 ps, and the seed read
       1.886 ps against 1.5 ps.
     - serious
     - The model's pad term from tx_analog itself at trim 64, sending 0x55 and then 0xAA for 30 UI
       each, in the benches whose calibration is judged against transistors (lane, dcc_mc).
     - Bench dcc_mc at tt: -0.429, 0.133, 0.142, -0.058 and -0.299 ps at seeds 1 to 5 and 0.007 ps
       at seed 1 with the clock high 60 ps, every seed in mission mode, met (signoff sim dcc_mc at
       261909a). Bench lane at tt: 0.712 ps (signoff sim lane at 261909a). The part the sensor
       can't see, the moving data's, reads -0.514 to +0.128 ps over the six dcc_mc runs.
   * - S2
     - Every CML tail was a 40:1 copy of one 60-fin diode in weak inversion with a one-device
       reference, so 12 mV on the diode moved every stage's current by -23% and +22% at tt, and at
       ss under 16 seeds a mux swung 0.191 V and a tail sat 52 mV under VDSAT.
     - serious
     - Diode, reference and pmos mirrors drawn as units with m, the mux tails as 480 units of
       15 fins at a third of the density for headroom (doc/failures.rst, CML references of
       units, seven attempts).
     - Bench cml_mc, 16 seeds of 12 mV a device line on the clock buffer and the three muxes with
       their neighbours: least swing 0.343 V at ss and 0.327 V at tt, least tail VDS over VDSAT
       10.1 mV at ss and 81.8 mV at tt, rows cml_swing_samples and cml_tail_margin_samples met
       (signoff sim cml_mc at f9afa2e).
   * - S3
     - The DCC's trim capacitors are fitted to absorb a 0.15 fF plate wire, so with 0.30 fF the
       steps at trims 31 to 32 and 95 to 96 read 1.37 and 1.38 ps against 0.5 ps, and make
       wire-loads had no DCC row.
     - moderate
     - Open: three attempts at bits of unit cells missed at 1x as well (doc/failures.rst, DCC
       trim of unit cells), so the fitted capacitors stay, and the miss at 2x stands in
       signoff/pending (block_dcc_wire_2x).
     - Wire-load table, DCC rows from the dcc unit testbench at 1x and 2x (python -m
       lieedgetx.wire_loads --benches dcc at 22cf376): range -17.71 to -24.81 ps below and +16.35
       to +24.06 ps above at 2x, -15.39 ps below at ff a miss, largest step 1.177 to 1.98 ps at 2x
       against 0.329 to 0.461 ps at 1x.
   * - Q3
     - Bits of unit cells keep their ratio but lose range with the wire, since an open unit
       counts C²/(C+Cp), and their open plates load the ramp nodes and move trim 64. A check of
       the step alone can't fail.
     - serious
     - Open, as S3. The range at both ends and the step are printed at 1x and 2x at every locked
       corner, and at ff_hot_low by make crossed.
     - The same table; attempt 1 (series units) fell to about ±10 ps at 2x, attempt 2 (switch
       first) left the step 1.4 to 4.9 ps over, attempt 3 (units and ramps at 32 times) missed the
       range at 1x by up to 3.40 ps at ff_hot_low and drew 2.9 mA against 0.6 mA.
   * - S12
     - Under a load of other runs on the same cores, a clean clone's CI failed on two bench
       time-outs (lane and model at ff), and a bench that timed out left a planted fault with
       nothing to catch. A later machine may have two cores, and CI stops at 120 minutes.
     - moderate
     - Each bench's time-out at least twice its CPU at its worst corner on one core, since on two
       cores two benches share them and a bench of many threads gets about one (lane 50, dcc_mc
       100, model 30, flow 30 minutes); the arithmetic is in the datasheet's CPU table.
     - The clean-clone CI run of 22cf376 under a 2-core affinity (taskset -c 0,1) while other
       runs used the other six cores: SIGNOFF PASS, 38 of 38 rows and 4 of 4 faults, 82 min 50 s
       of wall time and 9,676 CPU s of user and system time (spec 4,218 s, faults 626 s).
   * - Q1
     - The planned changes came to 13,900 to 16,700 CPU s from the recorded costs, over the
       12,000 s limit, and the CPU table was stale.
     - serious
     - The pad term pair short (30 UI a pattern) and only in lane and dcc_mc; the other modes'
       runs not built yet; the CPU table from the CI run; one CI run under a 2-core affinity.
     - The clean-clone CI run of 22cf376: 9,676 CPU s against the 10,000 aimed at, with the pad
       term pairs at 46 to 55 CPU s each, bench dcc_mc 2,554 s and cml_mc 58 and 64 s.
   * - Q4
     - A 5% rule a device line gives about 11% a stage over five lines, which at -2.4 sigma puts
       the swing at 0.25 to 0.29 V at ss.
     - serious
     - The stage's whole current sigma, every line and the shared vbn, held to 5% at ss.
     - Bench cml_mc: current sigma 2.23% (muxes) and 2.41% (clock buffer) at ss, 3.51% and 3.76%
       at tt (signoff sim cml_mc at f9afa2e).
   * - S4
     - The IBIS-AMI library returns pad current and the .ibs buffer is a 0.7 V rail-to-rail
       line, so a channel tool's pulse peak is 2.68 mV where the model gives 97.8 mV.
     - serious
     - The library is a unit-free filter: each tap's weight is its share of the tail current at
       the codes, the magnitudes summing to 1, and its rising and falling steps carry the edge.
       The .ibs is one pair of Output buffers ([Diff Pin]), each side the load resistor to the
       supply with the tail switched in when low, with the characterised output resistance,
       levels and C_comp (output capacitance and the 150 fF pad) at tt, ss and ff, and a [Ramp]
       of 1 ps. The Touchstone file says the pads are outside it. Row ami_pulse is formed as a
       tool forms it (PyBERT's convention of twice the buffer's resistance with half of C_comp
       across the pair): the .ibs buffer's step at the corner's column through the .s2p into
       100 Ω and the receiver's 150 fF pads, given to Init, and GetWave through the same impulse.
     - Bench model (signoff sim model at 5048e3a, schematic): ami_pulse_error_pct 3.35, 5.37 and
       2.29 % at tt, ss and ff (Init 3.35, 5.37, 2.29; GetWave 0.04, 1.39, 0.87) against
       at most 20; Init pulse peak of the tool's channel 96.75, 93.20 and 97.46 mV against the
       model's 95.76, 91.19 and 96.97 mV. The pad-current convention of before reads 2.29, 3.64
       and 2.04 % (ami_pad_current_error_pct). Tests: the filter's settled level at three code
       pairs, its independence of the current scale, the tool's channel of a through line
       against 2 I R into 100 Ω, a doubled buffer swing caught at over 80 %, and missing or
       garbled .ibs and Touchstone files.
   * - S5
     - AMI_Init takes codes over the combined limit, the .ibs names libraries not built, the
       library exports names beyond the AMI functions, and the .ami declares no Tx_DCD or Tx_Rj.
     - moderate
     - Init refuses 3 pre + 2 post over 140 and a bit time or sample interval that is not finite
       and positive, with a message. The .ibs names only the 64-bit Linux library, with one pin
       pair, [Voltage Range] 0.700, 0.665 and 0.735 V and C_comp at each corner. The library is
       built with hidden visibility, the three AMI functions marked visible, and a version script
       (doc/failures.rst, AMI library exported the standard library's templates). The .ami
       declares Tx_DCD (Info, Corner 0.178, 0.084 and 0.095 ps, a quarter of the lane's UI
       mismatch of 0.712, 0.336 and 0.379 ps, bench lane in the clean-clone CI run of 22cf376)
       and Tx_Rj (Info, 0.3 ps rms, the model's assumption). The Touchstone file starts at 0 Hz.
     - Tests in tests/test_ami.py and tests/test_touchstone.py: 12/63, 15/63 and 14/50 refused,
       14/49, 0/63 and 15/47 taken; a bit time of inf, nan, 0 and -1 UI refused and 1 UI taken;
       nm -D lists exactly AMI_Init, AMI_GetWave and AMI_Close; beside a library exporting the
       same names and loaded with RTLD_GLOBAL each calls its own code, and the same source built
       with default visibility takes the other's MODEL_NAME and fails; pyibis-ami's parser reads
       Tx_DCD and Tx_Rj at each corner; the .ibs's single executable, pin pair and voltage
       range; each corner's C_comp, levels and resistance read back; the .s2p's 0 Hz point and
       header.
   * - S6
     - The far end's requests and the register writes are taken on every ck2 edge though the far
       side holds them for a word_clk period, so one increment held for a word moves pre by two.
     - serious
     - tx_core takes request_valid, pre_request, post_request, done and the register port
       together on the word edge (word_clk's falling edge) and passes a request on for one
       cycle, and it loads state, the tap status and register_read_data on the word edge alone,
       so each holds for a word and is valid at word_clk's rising edge (datasheet, Far-end
       interface). The bench's far end drives every request and write on word_clk's rising edge
       and holds it for a word. The SDC declares word_clk as ck2 over four at its port and times
       every far-end port against its rising edge with the far side's 200 ps. The requests, done
       and the register port have two ck2 cycles to the word edge that takes them; single cycle,
       the register port missed setup by 155.9 ps at slow (Design failures, Register port
       against word_clk).
     - Logic bench case one_request_a_word: one increment of both taps held for a word moves pre
       and post from 0 to 1 once, and request bits without request_valid in the words after it
       move nothing. Every cycle of every case checks that the far end's outputs change on the
       word edge alone (signoff sim logic at bb43122, model of tt, failures 0 of 33 cases). The
       logic of 4b1265d fails every case under this bench, most of them at that check (the same
       run in a copy). The model bench, whose far end now waits for word_clk, trains to pre 8,
       post 45 and trim 48 with an eye of 66.58 mVppd and 0.694 UI at 1e-12, the figures of the
       clean-clone CI run of 22cf376 (signoff sim model at tt on a1e2363, model). Case
       late_far_end drives wrong values on the two-cycle ports for the first ck2 cycle of each
       word and ends at the plain bring-up's codes and registers (signoff sim logic at 9cca716,
       34 cases, failures 0); a copy with the register write taken on every ck2 edge failed it
       (pattern 2 and pre_limit 8 against 1 and 15), and so did a copy with request_valid taken
       on every edge. Bench flow at a0bf6a9 (routed layout): word_clk port setup slack +24.7 ps
       at slow and +151.6 ps at fast, hold +39.5 and +18.4 ps.
   * - S7
     - Two broken copies of coef_handler pass every case of the logic bench.
     - moderate
     - Cases both_taps_at_the_sum (both taps up from 3·pre + 2·post = 136 and 137),
       decrement_at_zero (each tap alone and both) and limits_9_42, whose far end sends a
       request a word and holds every answer against the handler's rules. Every cycle of every
       case checks that a request moves each code by one step at most, within the limit
       registers as written and the sum limit, on the ports' whole codes. Each broken copy is a
       planted bug in signoff/lane.toml (fault_both_taps, fault_post_wrap).
     - Bench logic in a copy with each patch: fault_both_taps 1 failed case (pre 11, post 54,
       3·pre + 2·post = 141), fault_post_wrap 1 (post 0 to 63 in one request), and fault_logic
       still applies and fails 4 (signoff sim logic in a copy of 622f5c7); unpatched, failures 0
       (signoff sim logic at bb43122, model of tt).
   * - S8
     - A time-out written below the elapsed count fires only after the counter wraps.
     - moderate
     - seq compares ticks >= limit.
     - Logic bench case timeout_written_below: training_timeout 2 written after 3 units of
       training gives training_fail two cycles after the word edge that takes the write. The
       time-out cases still end exactly L·4096 + 3 cycles after entry (4,099 and 12,291 cycles)
       (signoff sim logic at bb43122, model of tt). With the compare of equality put back in a
       copy, the case is still in training 64 cycles after the write.
   * - S9
     - Mission and every failure state are left only by rst_n.
     - moderate
     - Clearing start returns every state to idle, and unused codes go to idle. Idle holds pre 0,
       post 0, trim 64 and ost 32 and clears the tap status and the failure register, so a
       retrain's offset null starts at trim 64 with pre and post at 0, as after reset.
     - Logic bench cases retrain_from_mission, _offset_fail, _dcc_fail, _training_fail and
       _recal_fail: idle at the reset codes and flags after start is cleared, then mission at trim
       48 and pre 8, post 44 or 45. Case unused_states: codes 7, 8, 9, 14 and 15 go to idle at
       the next edge (signoff sim logic at bb43122, model of tt). With seq's next-state logic of
       4b1265d put back in a copy, retrain_from_mission stays in mission and
       retrain_from_offset_fail in offset_fail after start is cleared, and every unused code
       holds.
   * - S10
     - The flow gates no max slew, capacitance or fanout, and the SDC has no uncertainty for the
       trim's ck8 edge jump. The datasheet's clock arrivals are stale.
     - minor
     - Bench flow prints the violation count of each rule at each corner after routing, with
       rows at 0, and the worst slew and capacitance slack. The limits are the Liberty's
       (320 ps on output pins, each pin's max_capacitance) and a fanout of 32 that the SDC
       sets. A setup
       uncertainty of 14 ps on every clock, the largest advance of ck8's rising edge in one step
       of the calibration (13.33 ps at ss, trim 0 to 64), from flow/trim_jump.tcl. The ck2
       arrivals are figures, quoted in the datasheet.
     - signoff sim flow at a0bf6a9 (routed layout): no slew, capacitance or fanout violation at
       either corner, worst slew slack +124.4 ps, worst capacitance slack +16.81 fF; ck2 arrives
       at 82.3 to 102.3 ps at slow and 48.8 to 61.2 ps at fast. The jumps are from python
       flow/trim_jump.py at 0dbff2e (DCC schematic at tt, ss and ff).
   * - S11
     - The pre and post muxes carry the main mux's current and load, so the taps are not one UI
       apart at ss, and the four CML stages draw more than the driver.
     - moderate
     - Open: each mux sized to its tap's load.
     - None yet (signoff/pending, review_S11).
   * - Q2
     - A swing mode set from the replica's share would move vbn and every CML and DCC reference.
     - serious
     - Open: the mode scales only the driver's tails. No swing mode is built yet.
     - None yet (signoff/pending, review_Q2).
   * - D1
     - The dc-coupled far end went unstated. Ac-coupled, each side's 52 Ω carries the whole tail
       and the output resistance falls under 45 Ω at ss.
     - moderate
     - The ports of tx_analog and the README require it.
     - None, documents only.
