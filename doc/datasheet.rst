Datasheet
=========

lieedgetx transmits 16 Gb/s NRZ from eight bits at 2 GHz. The logic, tx_core, serialises a
32-bit word at 500 MHz to d[7:0] at 2 GHz. ser8to2 serialises d[7:0] to six half-rate streams,
one pair for each of three CML 2:1 muxes (pre, main, post), and the muxes drive a 3-tap
current-mode FFE driver of 8 mA with 52 Ω to the supply on each side. The 8 GHz clock passes a
switched-capacitor DCC of seven trim bits, whose output clocks two TSPC dividers (4 and 2 GHz), the
serialiser's retiming and the CMOS-to-CML clock buffer. The DCC's trimmed edges are ramps of a
current mirrored from the bench's bias current, so its trim step does not follow process. duty_det and strongarm sense the duty at the pad for
the DCC loop of the logic.

At bring-up the logic nulls the comparator's offset, calibrates the DCC, trains the FFE on the
far end's requests and calibrates the DCC again at the trained codes. In this release the logic
runs that sequence on the hybrid link model at each corner, and the transistor lane then carries
the logic's own PRBS7 with the codes and trim that it found. Every transistor figure here is from
the schematic in ngspice 45 on the ASAP7 models, with 0.15 fF on every local net, and every model
figure says so. Nothing is drawn. A figure names the run that made it.

Ports of tx_analog
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ckin
     - in
     - 8 GHz CMOS clock from a 50 Ω source
   * - t0 to t6
     - in
     - DCC trim, 64 is no correction
   * - d0 to d7
     - in
     - data at 2 GHz, captured on the rising edge of ck2, d0 sent first as an even bit
   * - ibias, en
     - in
     - 100 µA bias current, bias enable; the DCC mirrors a quarter of the current whether en is
       high or low, because the logic's clock passes the DCC before the bias is enabled
   * - pre0 to pre3, post0 to post5
     - in
     - FFE codes, 75 µA and 50 µA a step
   * - swap, short, strobe, ost0 to ost5
     - in
     - duty detector and comparator controls, comparator offset trim (32 in the middle)
   * - txp, txn
     - out
     - line outputs, 52 Ω to vdd on each side, 150 fF of pad each. The far end's 100 Ω
       termination must be dc-coupled (floating, reached through the line). With an ac-coupled far
       end each side carries the whole tail current through its own 52 Ω, and the output
       resistance fails the specification's 45 Ω at the slow corner.
   * - decision
     - out
     - latched comparator decision
   * - ck2
     - out
     - 2 GHz word clock to the logic

Logic
-----

tx_core is the transmitter's synthesised logic. It runs on ck2 (2 GHz) alone and takes a word every fourth cycle from its own word counter, so the dividers that make ck2 need no reset. It serialises a 32-bit word to d[7:0], generates PRBS7 and PRBS31, holds the registers, steps the bring-up sequence, runs the DCC loop and applies the far end's coefficient requests. Each module is in its own file: ser32to8, prbs, regs, seq, dcc_ctrl, coef_handler and reset_sync.

The chip reset rst_n is asserted asynchronously and released through a two-flop synchroniser, so every flop and every output takes its reset value at once and leaves it on the second ck2 edge after rst_n rises. The comparator decision is registered once on entry. The far end's inputs and the register port are taken on the word edge, as the far-end interface below describes.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ck2
     - in
     - 1
     - 2 GHz clock from the dividers
   * - rst_n
     - in
     - 1
     - chip reset, low active, asynchronous
   * - word
     - in
     - 32
     - core word, bit 0 sent first, sampled two ck2 cycles after word_clk rises
   * - word_clk
     - out
     - 1
     - word clock forwarded to the core and the far end, 500 MHz, high for two ck2 cycles, falls on the word edge
   * - d
     - out
     - 8
     - byte to ser8to2, d[0] sent first (an even bit)
   * - bias_en
     - out
     - 1
     - bias enable, high from the bias step on
   * - trim
     - out
     - 7
     - DCC trim, 64 is no correction
   * - ost
     - out
     - 6
     - comparator offset trim, 32 is the middle
   * - swap
     - out
     - 1
     - duty detector exchanges its inputs
   * - tie
     - out
     - 1
     - both comparator inputs on one filtered pad (the analog port "short")
   * - strobe
     - out
     - 1
     - comparator clock, the comparator decides on its rising edge
   * - decision
     - in
     - 1
     - comparator's latched decision
   * - pre
     - out
     - 4
     - pre-cursor code
   * - post
     - out
     - 6
     - post-cursor code
   * - request_valid
     - in
     - 1
     - the far end sends a request this word
   * - pre_request
     - in
     - 2
     - 01 increment, 10 decrement, 00 or 11 hold
   * - post_request
     - in
     - 2
     - as pre_request
   * - done
     - in
     - 1
     - the far end declares training done
   * - pre_updated, post_updated
     - out
     - 1 each
     - the last request moved the code
   * - pre_at_minimum, post_at_minimum
     - out
     - 1 each
     - the last request asked for a decrement at code 0
   * - pre_at_maximum, post_at_maximum
     - out
     - 1 each
     - the last request asked for an increment that the limits refuse
   * - register_address
     - in
     - 4
     - register port address
   * - register_write
     - in
     - 1
     - writes register_write_data on the word edge
   * - register_write_data
     - in
     - 8
     - write data
   * - register_read_data
     - out
     - 8
     - data of the register_address taken on the last word edge
   * - state
     - out
     - 4
     - sequencer state at the last word edge, bit 3 set in a failure state

Far-end interface
~~~~~~~~~~~~~~~~~

The far end has word_clk alone. word_clk is a ck2 flop, high while the word counter is 2 and 3, so
it rises two ck2 cycles before the word edge and falls on it. The word edge is the ck2 edge that
loads a word into the serialiser. The far end launches request_valid, pre_request, post_request,
done and the register port on a rising edge of word_clk and holds them until the next. tx_core
takes them all together on the word edge between, 1 ns after the launch, so a request or a write
held for a word acts once. The outputs that the far end reads change on the word edge alone, so
each holds for a whole word and is valid at every rising edge of word_clk. Their timing against
word_clk is set by the block's constraints (Timing).

.. list-table::
   :header-rows: 1

   * - Ports
     - At the far end
     - In tx_core
   * - request_valid, pre_request, post_request, done
     - launched on rising edge n of word_clk, held until edge n + 1
     - taken on the word edge between, a request passed on for one ck2 cycle
   * - register_address, register_write, register_write_data
     - launched on rising edge n, held until edge n + 1
     - written on the word edge between, where the read data is loaded too
   * - register_read_data
     - valid at rising edge n + 1 for the address sent at edge n
     - the register as it stood on the word edge
   * - state
     - valid at every rising edge
     - the sequencer's state on the last word edge, two ck2 cycles before the rising edge
   * - pre_updated to post_at_maximum
     - valid at rising edge n + 2 for the request sent at edge n
     - loaded on every word edge from the answers of the last request applied

With a request in every word, rising edge n + 2 is the only one at which the answers of request n
can be read. A far end that sends fewer requests reads the same answers until the next request's
answers replace them.

Data path
~~~~~~~~~

The word counter marks the last cycle of every word. At that edge ser32to8 loads the selected word, drives its low byte on d and shifts the other three out in the next three cycles. prbs advances both generators by 32 bits on every word, from all-ones seeds, so the first bits after reset are those of the Fibonacci registers of x^7 + x^6 + 1 and x^31 + x^28 + 1 started with all ones. The generated word is registered a word ahead of the serialiser, and the pattern selection is registered too, so a change of pattern reaches d within four words. During the DCC steps d carries 1010 (d = 8'h55) or 0101 (d = 8'hAA) as dcc_ctrl asks. At all other times the pattern register selects the core word, PRBS7, PRBS31 or 1010.

Sequence
~~~~~~~~

Writing 1 to control starts the sequence. Writing 0 returns the sequencer to idle from any state,
one ck2 cycle after the word edge that takes the write, and an unused state code (7, 8, 9, 14 or
15) goes to idle at the next edge.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Outputs and action
     - Ends
   * - idle
     - 0
     - codes 0, trim 64, ost 32, bias off, tap status and failure register cleared
     - start
   * - bias
     - 1
     - bias_en high
     - after 512 cycles
   * - offset
     - 2
     - comparator offset null with tie high
     - complete, or offset_fail
   * - dcc
     - 3
     - DCC calibration at pre 0 and post 0
     - complete, or dcc_fail
   * - training
     - 4
     - far-end requests applied
     - a rising done, or training_fail
   * - recal
     - 5
     - DCC calibration at the trained codes
     - complete, or recal_fail
   * - mission
     - 6
     - codes and trims held
     - start cleared
   * - offset_fail
     - 10
     - ost back to 32
     - start cleared
   * - dcc_fail
     - 11
     - trim back to 64
     - start cleared
   * - training_fail
     - 12
     - codes and trims held
     - start cleared
   * - recal_fail
     - 13
     - trim back to 64
     - start cleared

Training ends only on a done that rises inside the training step. A done left asserted from an earlier training does not end it, so the far end must be told to restart its training when state enters training.

Each step that waits on the analog side or the far end has a time-out, counted in units of 4096 ck2 cycles from its entry. A register value of L enters the step's failure state exactly L·4096 + 3 cycles after the step's entry, so a value of 0 fails the step three cycles after entry. The count is compared greater or equal, so a value written below the units already counted fails the step two ck2 cycles after the word edge that takes the write. The prescaler restarts on entering every step, so no wait or time-out is cut short by the phase at which the step began, and bias lasts exactly 512 cycles.

Mission and the failure states are left by clearing start. In idle pre and post are 0, trim is 64 and ost is 32, from the cycle after idle is entered, and the tap status and the failure register are cleared with them, as after reset. A retrain is a new start from there. Its offset null starts at trim 64 with pre and post at 0, its DCC calibration at pre 0 and post 0 with the new null's ost, and the far end must restart its training as at the first bring-up.

When a calibration fails, at either end of its search or by its time-out, the code it was searching returns to its middle (trim 64, no correction, or ost 32) in the cycle after the failure state is entered. The other code keeps its value.

DCC loop
~~~~~~~~

Every decision is taken the same way. After the controls change, dcc_ctrl waits 4·settle + 16 cycles, raises strobe for two cycles and reads the decision three cycles after strobe falls. The sixteen extra cycles cover the pattern's path to d. The settle register must cover ten time constants of the detector's slower pole (detector_settle_cycles in the model's parameters).

The offset null reads the comparator with its inputs tied at ost 0 and at ost 63. Equal decisions mean that the offset is beyond the trim, and the step fails. Otherwise the search starts at ost 32 and steps towards the code whose end decision differs from its own, and it stops at the first turn.

The DCC calibration reads the decision on 1010 at trim 0 and at trim 127 in the same way, which gives the sign of the loop, and fails on equal decisions. Four bang-bang searches follow, on 1010 straight, 1010 swapped, 0101 straight and 0101 swapped. The first starts at trim 64, and each of the others starts where the previous one ended. A search ends at its fourth turn of the decision, and the trims at which the decision turned are summed over all four searches. The trim is set to (sum + 8) / 16, the rounded mean of the four dither centres. A search that steps onto trim 0 or 127 fails the calibration. Pulse-width distortion reads with opposite signs on 1010 and 0101, and the comparator's remaining offset with opposite signs straight and swapped, so both cancel in the mean.

A comparator stuck at either level reads alike at both ends, so the offset null fails by range after its second read, 2·(4·settle + 23) + 3 cycles after entry (361 cycles at the settle value of 39 that the bench takes from the model of tt), long before any time-out.

Coefficient handler
~~~~~~~~~~~~~~~~~~~

In the training step a request taken on the word edge is decided at the next ck2 edge and applied, with its answers, at the edge after, which is the next rising edge of word_clk. The far end may send a request in every word. An increment is refused when the code is at its limit register or when the new codes would give 3·pre + 2·post > 140 (pre plus post above 3.5 mA). The pre request is decided first and post is checked against the new pre. A decrement is refused at code 0. The answers hold until the next request is applied. Outside training the requests are ignored and the codes do not move, and a request sent with the done that ends training is dropped.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0
     - control
     - read/write
     - 0
     - [0] start
   * - 1
     - pattern
     - read/write
     - 1
     - [1:0] 0 core word, 1 PRBS7, 2 PRBS31, 3 1010
   * - 2
     - settle
     - read/write
     - 64
     - [7:0] decision wait in units of 4 cycles
   * - 3
     - pre_limit
     - read/write
     - 15
     - [3:0] highest pre code
   * - 4
     - post_limit
     - read/write
     - 63
     - [5:0] highest post code
   * - 5
     - calibration_timeout
     - read/write
     - 32
     - [7:0] offset, dcc and recal time-out, units of 4096 cycles
   * - 6
     - training_timeout
     - read/write
     - 255
     - [7:0] training time-out, units of 4096 cycles
   * - 7
     - pre
     - read
     - 0
     - [3:0]
   * - 8
     - post
     - read
     - 0
     - [5:0]
   * - 9
     - trim
     - read
     - 64
     - [6:0]
   * - 10
     - ost
     - read
     - 32
     - [5:0]
   * - 11
     - state
     - read
     - 0
     - [3:0] as the state port
   * - 12
     - failure
     - read
     - 0
     - [0] the step timed out, [1] a search reached the end of its trim
   * - 13
     - tap_status
     - read
     - 0
     - [0] pre updated, [1] pre at minimum, [2] pre at maximum, [3] post updated, [4] post at minimum, [5] post at maximum

Addresses 14 and 15 read 0. Writes to read-only registers are ignored.

Timing
~~~~~~

tx_core goes through the stock OpenROAD flow on asap7 by flow/flow.py (bench flow, or make flow
with the picture). Synthesis maps to the slow Liberty with the platform's adder map cleared, so
adders and counters are left to ABC, and cells may be LVT or RVT. The SDC (flow/tx_core.sdc)
sets ck2 at 500 ps with a 5% derate early and late on cells and nets. Repair runs at both
corners, and again after the clock tree with the port budgets against the built tree. The flow's
make lvs fails as installed and is not run.

word_clk is declared as a generated clock, ck2 divided by 4, at its port. Synthesis merges its
flop with the equal bit of the word counter (ser32to8.count[1]), whose output reaches the port
through an inverter and an output buffer, and the timer traces word_clk's source latency from ck2
through the tree, that flop and both cells. Declared at the flop's output, the clock also covered
the counter logic on that flop, which repair then left alone, with 63 slew violations and a fanout
of 119 at the slow corner (report sessions of bench flow at 9854790). TritonCTS stopped with
signal 11 when it took up word_clk declared at the flop, so the clock tree is built for ck2
alone.

Every clock has a setup uncertainty of 14 ps for the DCC trim's edge jump, and no hold
uncertainty, since a jump moves the launch and capture edges of a hold check together.
Codes below 64 delay ck8's rising edge, and the dividers make ck2 from the rising edges, so a
change of trim moves ck2's next edge by the change of that delay and shortens one ck2 cycle when
the edge moves earlier. dcc_ctrl moves the trim by more than one code at four points of a
calibration: to 0 at the start of a job, from 0 to 127 and from 127 to 64 at the end reads, and
back to 64 from wherever it stands when a job fails. The step to the mean after the searches
stays inside the searched codes. No move can advance the edge by more than a move from 0 to a
code of 64 or above. flow/trim_jump.py runs
the DCC with ck8's load (the clock buffer, the three muxes and 20 fF) while its trim steps through
64, 0, 127, 64, 0 and 64, ten ck8 periods a code, and takes the largest shortfall against 500 ps
of any four ck8 periods around each step. The largest, rounded up to a whole ps, is written to
flow/trim_jump.tcl, which the SDC reads.

.. list-table:: ck8's rising-edge advance at each trim step (ps, schematic, python flow/trim_jump.py --corners 'tt ss ff' at 0dbff2e)
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - 64 to 0
     - 0.04
     - 0.14
     - 0.00
   * - 0 to 127
     - 9.86
     - 12.06
     - 8.80
   * - 127 to 64
     - 1.35
     - 2.13
     - 0.94
   * - 0 to 64
     - 11.14
     - 13.33
     - 9.73

The step from 0 to 64 is the largest, because code 127 also slows the rising edge a little. The
trim table of the model agrees: half the UI mismatch from trim 0 to trim 64 is 10.3, 13.1 and
8.9 ps at tt, ss and ff (the characterisation table below). The crossed corners were not run.

.. list-table:: Port budgets
   :header-rows: 1

   * - Ports
     - Reference edge
     - Max delay
     - Min delay
   * - request_valid, pre_request, post_request, done, register_address, register_write,
       register_write_data (in)
     - word_clk rising at its port, captured two ck2 cycles later
     - 200 ps from outside
     - 20 ps from outside
   * - word[31:0] (in)
     - word_clk rising at its port
     - 200 ps from outside
     - 20 ps from outside
   * - pre_updated, pre_at_minimum, pre_at_maximum, post_updated, post_at_minimum,
       post_at_maximum, register_read_data, state (out)
     - word_clk rising at its port
     - 200 ps outside
     - 0 ps outside
   * - d[7:0] (out)
     - ck2 at ser8to2's pin (flow/capture.tcl)
     - 27 ps, ser8to2's setup
     - 1 ps, ser8to2's hold of -1 ps negated
   * - decision (in)
     - ck2 at the registers' mean clock arrival
     - 200 ps from outside
     - 20 ps from outside
   * - bias_en, trim, ost, swap, tie, strobe, pre, post (out)
     - ck2 at the registers' mean clock arrival
     - 200 ps outside
     - 0 ps outside

The requests, done and the register port are taken only on the word edge, two ck2 cycles after
the word_clk edge that launches them, so they have a multicycle of two for setup, with hold
checked at the launching edge. Logic bench case late_far_end drives wrong values on those ports
for the first ck2 cycle of every word and expects the same codes and registers as on time; a
copy whose register write or request was taken on every ck2 edge failed it (probe runs of the
logic bench at 9cca716, not kept). word[31:0] and the outputs to the far end are timed in one
cycle: an input launched at a word_clk edge against the next ck2 edge, 500 ps later, and an
output launched by a ck2 edge against the next word_clk edge. d[7:0] is
captured a whole period after launch, so the logic's clock tree counts in the launch. rst_n is a
false path, since it is released through reset_sync. The SDC stops on a port with no budget.

The electrical rules are checked after routing at each corner. The max slew is the platform
Liberty's, 320 ps on every output pin and on the inputs of every library but the simple gates,
whose inputs keep a default_max_transition of 4000 ps. The max capacitance is each output
pin's max_capacitance in the Liberty. Neither the Liberty nor the flow sets a max fanout, so the
SDC sets 32, above the clock tree's leaves (the clock tree clusters 20 sinks), and repair buffers
the signal nets to it. A rule with no limit prints no check, and the bench then fails.

The timer takes word_clk's source latency over both corners into each check (the slow corner's
latency in the fast hold checks, the fast one's in the slow setup checks). The flow's repair sees
that view, so after the clock tree the hold of the far-end outputs is repaired again, with setup
violations allowed, down to -105 ps in that view. The report sessions time each corner alone,
with that corner's Liberty only, so each check holds one corner's delays.

.. list-table:: Logic timing of the routed layout with its SPEF (bench flow, clean-clone CI run of e9300ef, 4 threads)
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
     - d[7:0] setup
     - d[7:0] hold
     - word_clk ports, setup
     - word_clk ports, hold
   * - slow, 0.63 V, 100 °C
     - +24.7 ps
     - +11.5 ps
     - +243.2 ps
     - +179.4 ps
     - +24.7 ps
     - +39.5 ps
   * - fast, 0.77 V, 25 °C
     - +151.6 ps
     - +12.2 ps
     - +342.2 ps
     - +98.3 ps
     - +151.6 ps
     - +18.4 ps

.. list-table:: Worst paths (report sessions of signoff sim flow at a0bf6a9)
   :header-rows: 1

   * - Check
     - Start
     - End
     - Slack
   * - setup, slow
     - word[10]
     - ser32to8.shift[2]
     - +24.7 ps
   * - hold, slow
     - decision
     - decision_q
     - +11.5 ps
   * - setup, fast
     - word[31]
     - ser32to8.shift[23]
     - +151.6 ps
   * - hold, fast
     - decision
     - decision_q
     - +12.2 ps
   * - word_clk ports hold, slow and fast
     - state[1] flop
     - state[1]
     - +39.5 and +18.4 ps
   * - d[7:0] setup, slow
     - ser32to8.d[0]
     - d[0]
     - +243.2 ps
   * - d[7:0] hold, fast
     - ser32to8.d[5]
     - d[5]
     - +98.3 ps

.. list-table:: Electrical rules and ck2 arrivals after routing (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Corner
     - Slew violations, worst slack
     - Capacitance violations, worst slack
     - Fanout violations
     - ck2 arrival at the registers, least and most
   * - slow
     - 0, +124.4 ps
     - 0, +17.73 fF
     - 0
     - 82.3 and 102.3 ps
   * - fast
     - 0, +210.6 ps
     - 0, +16.81 fF
     - 0
     - 48.8 and 61.2 ps

The arrivals are the rising edge's latency through the tree at ck2's registers, the least early
and the most late. The highest fanout is 32 at the limit.

Every row of bench flow is met in the clean-clone CI run of e9300ef. The routed block has 2,318
cells (fill and tap cells aside) with 309 flops, 305 µm² at 63% of the core, and no detailed-route
violation. The flow took 497 s wall and 532 CPU s at 4 threads in that run. The bench prints no
time for each step, and in signoff sim flow at a0bf6a9 the detailed route took 102 s wall and
290 CPU s.

.. figure:: tx_core_layout.png
   :width: 50%

   The routed tx_core (make flow at bf2376a, the logic of 4278429), d[7:0] and ck2 on the right
   edge facing ser8to2.

Model
-----

The link model (lieedgetx/model) follows the hybrid method of "Comparison of Two Statistical
Methods for High Speed Serial Link Simulation" (DesignCon 2013), sections 4.1 and 4.2. At each
corner it characterises the leaves from the schematic through the corner's own header: each
tap's rising and falling current steps at the pad (mux input through the driver into the pads
held at their dc level) over about 10 UI, the current of each code bit, the DCC trim table for
the bench clock (high 65 ps, low 60 ps), the extra mismatch from ck8 to the pad, the duty
detector's gain and poles, the comparator's trip point against its offset code, and the driver's
noise from a .noise run. The channel's transimpedance from pad current to far-end voltage comes
from the channel model's .ac with the terminations, pads and far end in place, with 200 UI of
response after the main cursor.

Bit by bit, the five bits around the main bit are summed from the taps' separate rising and
falling steps placed at their even or odd edge times, so duty-cycle distortion and pulse-width
jitter appear, and the other cursors are folded in as pulse-response statistics. Its eye and
error rates are estimates that assume 0.3 ps rms random jitter on every edge and Gaussian noise
of the figure below at the far end. A far-end receiver samples at the pulse peak and sends
sign-sign LMS increments and decrements for pre and post, and a done when its requests settle.
For the agreement rows the model forms the deterministic far-end wave of the very bits and codes
that the transistor lane carried, with no jitter or noise, and the lane's own eye measurement is
applied to both.

.. list-table:: Characterisation, schematic (bench model in the clean-clone CI run of e9300ef, its parameters.json)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - main tap at pre 0 and post 0 (mA)
     - 7.869
     - 7.740
     - 7.887
   * - pre tap at pre 15, post tap at post 63 (mA)
     - 1.107, 3.100
     - 1.096, 3.067
     - 1.109, 3.106
   * - DCC UI mismatch at ck8, trims 0, 64 and 127 (ps)
     - -12.6, 8.0, 28.5
     - -18.1, 8.1, 32.6
     - -11.0, 6.8, 25.4
   * - extra mismatch from ck8 to the pad, pre and post at code 0 (ps)
     - -2.69
     - -1.57
     - -2.70
   * - detector poles with the comparator on its outputs (ns)
     - 7.73, 2.87
     - 9.20, 3.43
     - 6.48, 2.39
   * - comparator trip at ost 0 and 63 (mV)
     - -89.1, 85.9
     - -84.7, 81.6
     - -93.4, 89.7
   * - driver noise at the far end, 10 MHz to 16 GHz (µV rms)
     - 247
     - 202
     - 270
   * - CPU of the characterisation (s)
     - 192
     - 152
     - 209

Training and trained codes
--------------------------

The lane and model benches run tx_core's bring-up under cocotb on Icarus with the model of their
corner, from reset to mission mode. The codes and trim below are those that the logic held in
mission mode. The training trace at tt is doc/training_tt.png (codes against coefficient
update). The logic starts the far end's training afresh on entering the training step and ends
it on the far end's done.

.. list-table:: Codes and trim found by the logic on the model, clock high 65 ps and 60 ps (bench lane in the clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Corner
     - pre
     - post
     - DCC trim
   * - tt
     - 8, 8
     - 45, 44
     - 50, 85
   * - ss
     - 9, 9
     - 44, 44
     - 51, 78
   * - ff
     - 8, 8
     - 45, 43
     - 52, 87

The peak-distortion optimum of the channel's pulse response with an ideal driver is pre 7 and post
45 (python -m lieedgetx.ffe). The bring-up on behavioural stand-ins (make bringup) has no model to
train on and sends those codes.

.. list-table:: Model estimates at the trained codes (model, bench model in the clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Corner
     - Eye height at 1e-12 (mVppd)
     - Eye width at 1e-12 (UI)
     - BER at eye centre
   * - tt
     - 66.58
     - 0.694
     - below 1e-40
   * - ss
     - 62.29
     - 0.653
     - below 1e-40
   * - ff
     - 65.39
     - 0.696
     - below 1e-40

The eye folds every earlier bit that the channel's far-end step reaches, 203 UI at these corners,
and the later bits whose edges come before the sample. The estimate's floor is 1e-40, so a centre
below it is printed as -40. The bathtub at ss is doc/bathtub_ss.png.

Lane
----

The lane bench (lieedgetx/lane.py) builds tx_analog from its leaves and feeds d[7:0] with the bytes
that tx_core sent in mission mode with PRBS7 selected, after training on the model of the same
corner. PWL sources drive the d pins with 20 ps ramps at the edges of the capture budget in
flow/capture.tcl, the same constants that the flow's SDC reads. At ss and tt each word crosses half
supply capture_setup_ps (27 ps) before its capture edge, the latest arrival that the SDC allows,
and at ff capture_hold_ps (-1 ps) after the edge before it, the earliest. The edges come from a
clock-path run that carries tx_analog's clock loads, and the lane prints the least setup and hold
of d against its own ck2 (d_setup_ps, d_hold_ps). The clock comes from a 50 Ω source with 10 ps
edges, high 65 ps and low 60 ps, and the bias from 100 µA in parallel with 200 kΩ. The pads drive
the 30 cm channel into 150 fF on each side and a floating 100 Ω reached at dc. The lane sends 26
words, about 275 UI in all with the channel's delay, at a largest step of 4 ps, and compares the
first whole PRBS7 period after the channel has settled from the idle start, bits 80 to 206, at the
centre of the far-end eye. Energy per bit counts the supply and the bias source over 127 UI. The
lane refuses a leaf, or a subcircuit of a leaf, that holds anything but the kit's FinFETs,
resistors, capacitors and instances, and a header that is not the corner's. A lane or pad run whose
operating point fails runs again at the next rshunt (doc/failures.rst, Lane operating point with
the driver as m-slices).

.. list-table:: Lane with the trained codes, schematic (bench lane in the clean-clone CI run of e9300ef, 4 ps step)
   :header-rows: 1

   * - Corner
     - Codes (pre, post, trim)
     - Bit errors
     - Bits checked
     - Bits simulated
     - Eye height (mVppd)
     - Eye width (UI)
     - Energy (pJ/bit)
     - CPU s a bit
   * - tt
     - 8, 45, 50
     - 0
     - 127
     - 274
     - 81.96
     - 0.860
     - 0.793
     - 1.023
   * - ss
     - 9, 44, 51
     - 0
     - 127
     - 275
     - 76.17
     - 0.845
     - 0.732
     - 0.863
   * - ff
     - 8, 45, 52
     - 0
     - 127
     - 274
     - 80.82
     - 0.860
     - 0.862
     - 1.299

The window was held against the next period in one run at tt that sends a second period (python -m
lieedgetx.lane --corner tt --periods 2, make lane-periods, at e36a6d2, 403 bits simulated): bits 80
to 206 gave 0 errors, 80.42 mVppd and 0.875 UI, and bits 207 to 333 gave 0 errors, 78.99 mVppd and
0.855 UI. A transient of 275 UI proves no low error rate, since ngspice's devices are silent in
transient. The far-end eyes doc/eye_tt.png and doc/eye_ss.png, the training trace
and the bathtub are from the commands of make plots on the netlists of 4278429, run at bf2376a
(80.80 and 75.36 mVppd). That run and the run of make lane-periods precede the CML references of
units and the whole transmitter's pad term.

Margin of each mux input to its select window (DR1), from the same runs, in ps (the budget is
15 ps):

.. list-table:: Select margins, schematic (bench lane in the clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Corner
     - pre_h
     - pre_l
     - main_h
     - main_l
     - post_h
     - post_l
   * - tt
     - 25.8
     - 25.0
     - 25.4
     - 24.8
     - 25.1
     - 24.2
   * - ss
     - 22.1
     - 24.4
     - 22.8
     - 24.0
     - 22.9
     - 25.4
   * - ff
     - 19.1
     - 18.4
     - 18.8
     - 18.3
     - 18.4
     - 17.8

The model's deterministic eye of the same bits and codes, against the transistors' (the
specification's limit is 20%):

.. list-table:: Model against transistors, same bits and codes (bench lane in the clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Corner
     - Lane height (mVppd)
     - Model height (mVppd)
     - Error (%)
     - Lane width (UI)
     - Model width (UI)
     - Error (%)
   * - tt
     - 81.96
     - 82.66
     - 0.9
     - 0.860
     - 0.860
     - 0.0
   * - ss
     - 76.17
     - 77.31
     - 1.5
     - 0.845
     - 0.845
     - 0.0
   * - ff
     - 80.82
     - 80.64
     - 0.2
     - 0.860
     - 0.860
     - 0.0

Driver and CML stages
---------------------

Bench rout (benches/rout.sp) holds the bias block, the clock buffer, the three muxes and the
driver, with the clock held so that every mux passes its h input, the lane's bias source and the
channel's dc path of 1.2 Ω a side into the floating 100 Ω far end, dc-coupled as the ports of
tx_analog require. It solves each side's single-ended output resistance from probe currents into
txp and txn in every data state (swept in Gray order) at the 156 codes on the edges of the code
square: every pre code at post 0 and 63 and every post code at pre 0 and 15. Each code starts from
its own operating point, and a sweep whose vbn leaves the supply or whose pads fall to 0 V is a
false solution, which runs once more at reltol 1e-4 and otherwise fails the bench. Each code bit
moves 2^b scaled copies of one unit between the main pair and its crossed tap pair, so rout moves
monotonically with each code and the edges bound the inner codes. The bench prints the largest step
of rout against each edge's direction. The bench does not sweep all 933 allowed codes, which stays
far over its time (doc/failures.rst, Output resistance over every code).

.. list-table:: Bench rout, schematic (bench rout in the clean-clone CI run of e9300ef, 156 edge codes in every data state)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - output resistance, lowest and highest (Ω)
     - 51.12, 52.00
     - 50.58, 54.60
     - 49.03, 49.40
   * - where lowest and highest (pre, post, data state)
     - 15, 61, 6 and 0, 45, 1
     - 0, 41, 6 and 0, 19, 6
     - 14, 63, 6 and 10, 0, 2
   * - largest step against an edge's direction (mΩ)
     - 4.6
     - 5.8
     - 3.3
   * - driver tail sum, lowest and highest (mA)
     - 7.854, 7.874
     - 7.750, 7.835
     - 7.879, 7.889
   * - ibias pin (V)
     - 0.410
     - 0.440
     - 0.387
   * - each mux's tail (mA)
     - 1.99
     - 1.95
     - 2.10
   * - smallest mux swing, single-ended (V)
     - 0.349
     - 0.359
     - 0.349
   * - clock buffer swing, single-ended (V)
     - 0.360
     - 0.368
     - 0.360
   * - CML tails, least VDS over VDSAT (mV): clock buffer, muxes
     - 134, 119
     - 40, 33
     - 198, 176
   * - analysis CPU (s)
     - 378
     - 229
     - 678

The clock buffer and the muxes take their tail currents from references drawn as units, so that
mismatch on them is drawn as on the driver's slices. Each mux's tail is 480 units of 15 fins and
the clock buffer's 160, each biased by a diode of 756 or 240 one-fin units. The diode is fed by a
pmos mirror of 64 one-fin units over 8 kΩ from a reference of 200 µA, which is 32 one-fin units on
vbn over 8 kΩ.

Bench cml_mc (python -m lieedgetx.cml_mc) holds the clock buffer and the three muxes with the bias
block, the driver and the pads as tx_analog wires them, under the lane's bias source and an 8 GHz
clock. It draws 16 fixed seeds of 12 mV sigma on every device line (lieedgetx.mismatch), a line of m
units taking 12 mV over the root of m. Each stage's single-ended swing and tail VDS over VDSAT are
read at the centres of the clock buffer's half periods, and the bench prints the least over every
seed and the tail current sigma of the clock buffer and of the muxes against their unseeded current.
The rows cml_swing_samples (at least 0.3 V) and cml_tail_margin_samples (at least 0 mV) are judged
at tt and ss. The unseeded figures differ from bench rout's, which holds the clock static.

.. list-table:: Bench cml_mc, schematic (clean-clone CI run of e9300ef, 16 seeds)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - unseeded swing, clock buffer and least mux (V)
     - 0.358, 0.345
     - 0.365, 0.355
   * - unseeded tail VDS over VDSAT, clock buffer and least mux (mV)
     - 131, 120
     - 39, 34
   * - least swing over the seeds, clock buffer and muxes (V), against at least 0.3
     - 0.328, 0.327
     - 0.346, 0.343
   * - least tail VDS over VDSAT over the seeds, clock buffer and muxes (mV), against at least 0
     - 105, 82
     - 19, 10
   * - tail current sigma over the seeds, clock buffer and muxes (%)
     - 3.76, 3.51
     - 2.41, 2.23
   * - seeds with a swing under 0.3 V or a negative tail margin
     - 0, 0
     - 0, 0
   * - CPU (s)
     - 68
     - 63

The least swing is the main mux's at seed 7 at tt, and the least tail margin the pre mux's at
seed 12 at ss. The bench is not run at ff.

Return loss
-----------

Bench rl (python -m lieedgetx.return_loss) holds the bias block, the clock buffer with ck8 held
high, the three muxes, the driver, the pads and the duty detector, with the channel and the far
end hung on a bench bias tee (1 H), so that the far end sets the operating point while the
return loss is the transmitter port's own. ngspice has no periodic small-signal analysis, so the
driver is taken about its operating point in each of the eight static data states of the three
taps, at the extreme codes: 0 and 0, pre 15, post 63, and pre 15 with post 47, the largest post
that 3·pre + 2·post ≤ 140 allows with pre at 15. The bench needs no characterisation or training.
A floating 1 A test current from txn into txp gives the differential impedance, and Sdd11 is
taken against 100 Ω from 100 MHz to 8 GHz. The figure is the lowest over states, codes and
frequency.

.. list-table:: Bench rl, schematic (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - return loss, lowest (dB), at 8.00 GHz in every case
     - 11.47
     - 10.75
     - 12.16
   * - at codes 0 and 0, pre 15, post 63, pre 15 and post 47 (dB)
     - 11.47, 11.60, 11.74, 11.80
     - 10.75, 10.85, 10.93, 10.98
     - 12.16, 12.31, 12.51, 12.56
   * - capacitance at each pad at 8 GHz, largest (fF)
     - 224.2
     - 244.8
     - 208.0
   * - CPU (s)
     - 13
     - 10
     - 16

De-emphasis
-----------

Bench ffe (python -m lieedgetx.deemphasis) holds the same chain with the channel and the far end
attached, pre at code 0. At every post code it solves the differential pad level in four static
states: main data of either sign with the post data opposite (the transition level) and equal
(the steady level). De-emphasis is 20 log10 of the transition level over the steady level, taken
for each sign of the main data, and the worse sign gives the figures. Codes 0 and 63 are solved
from scratch, every code is solved from a start built from those two, and the two ways agree
within 0.17, 1.65 and 0.25 µV at tt, ss and ff in the clean-clone CI run of e9300ef
(doc/failures.rst, De-emphasis over every post code). Bench ffe_mc runs the same over five fixed seeds at tt with a 12 mV sigma threshold offset on every device
(lieedgetx.mismatch). Each binary weight of the driver is one slice drawn with m on its devices,
so its offset is drawn as 12 mV over the root of m, the mean of m unit offsets. Bench ffe_mc also
reads the driver's tail sum under each seed, and with 12 mV over the root of m on each bias device
line and each driver tail alone, whose largest move is the project row tail_sum_device (at most
3%).

.. list-table:: Benches ffe and ffe_mc, schematic (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - de-emphasis at post 63 (dB)
     - 13.445
     - 13.413
     - 13.450
   * - largest step between adjacent codes (dB), at post 62 to 63
     - 0.496
     - 0.496
     - 0.497
   * - smallest step (dB)
     - 0.109
     - 0.108
     - 0.109
   * - five seeds: largest step (dB), each seed
     - 0.512, 0.530, 0.596, 0.482, 0.553
     - not run
     - not run
   * - five seeds: de-emphasis at post 63 (dB), each seed
     - 13.34, 13.33, 13.17, 13.33, 13.66
     - not run
     - not run
   * - five seeds: tail sum against the unseeded 7.854 mA (%), each seed
     - -5.10, -2.54, -0.11, 1.09, 3.83
     - not run
     - not run
   * - 12 mV on one bias device or driver tail alone: largest move of the tail sum (%)
     - 1.003 (a bias slice's tail)
     - not run
     - not run
   * - CPU (s)
     - 19 (ffe_mc 98)
     - 15
     - 16

UI mismatch after correction
----------------------------

Bench lane lets the logic run its whole bring-up on the model of each sign of the bench clock's
duty distortion (high 65 and low 60 ps, and the reverse): the model of the lane's characterisation
for 65 ps, and for 60 ps the same with the DCC trim table run again at that clock. Each clock's
model takes its ck8-to-pad term from the whole transmitter, as the duty detector on the pad sees it
during calibration: tx_analog at trim 64 with d[7:0] held at 0x55 and then 0xAA for 30 UI each
(4 ps step), so the pad toggles at the ck8 rate in one phase of ck8 and then the other. Half the
difference of the pad's high-minus-low times over six ck8 periods from 1.0 ns is the pad's
mismatch, and the term is that less the trim table's ck8 mismatch at trim 64
(lieedgetx.transmitter, pad_term). The lumped deck of the model bench, with static mux data and
ser8to2 and the dividers as 20 fF on ck8, missed the real clock loads, which move the ck8 crossing
at the clock buffer by about 0.5 ps, and a part of the path that follows the clock's duty. The
clock high 65 ps is the lane's own, so its UI mismatch is read at the pad of the
lane's transistor run. For 60 ps a pad run beside the lane, in its own folder, holds tx_analog
whole with the line's 100 Ω odd-mode load in place of the channel (4 ps step), and sends the
logic's PRBS7 of that clock's training for two settling words and one period. UI mismatch is read
over one settled PRBS7 period of boundaries, from bit 80 in the lane and from bit 16 in the pad
run. Over one period of an odd-length pattern each boundary occurs at one parity only, so the
crossing offsets are fitted by least squares with the even/odd mismatch, the pulse width and the
intersymbol terms of the bits around each boundary (lieedgetx.measure, ui_mismatch_fit). The
figure is even UI minus odd UI, and ui_mismatch_ps is the worse of the two signs.

.. list-table:: Bench lane, logic on the model and schematic check (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - clock high 65 ps (the lane's own run): trim found, UI mismatch at the pad (ps)
     - 50, -0.156
     - 51, 0.524
     - 52, 0.289
   * - clock high 60 ps (pad run of one period): trim found, UI mismatch at the pad (ps)
     - 85, 0.775
     - 78, -0.035
     - 87, 0.227
   * - the model's UI mismatch at the same trims, 65 and 60 ps (ps)
     - -0.030, 0.134
     - 0.362, -0.041
     - 0.091, 0.199
   * - UI mismatch, worse sign (ps), against at most 1.5
     - 0.775
     - 0.524
     - 0.289
   * - bits simulated by the 60 ps pad run, its CPU (s)
     - 170, 182
     - 171, 142
     - 170, 240

The one-period fit was held against the plain two-period reading in one run at tt that sends a
second period (python -m lieedgetx.lane --corner tt --periods 2, make lane-periods, at e36a6d2):
with the clock high 65 ps the fit over the lane's first settled period read -0.607 ps against
-0.666 ps over two periods, and with 60 ps -1.059 ps against -1.013 ps. UI mismatch against trim at
tt, the model's table for each sign with the transistors' figures at the found trims, is
doc/ui_mismatch_tt.png (the commands of make plots, run at bf2376a). Both runs precede the CML
references of units and the whole transmitter's pad term.

Bench dcc_mc (python -m lieedgetx.duty, make dcc-mc) draws five fixed seeds of 12 mV sigma on every
device at tt. It characterises the nominal driver, pads and channel once, and for each seed the
duty path with that seed's offsets (the DCC trim table at the lane's clock, the detector and the
comparator) and the pad term of the whole transmitter with the seed's offsets, as above. The logic
then runs its bring-up on that seed's model, and a pad run of one period at the trim and codes
found reads UI mismatch at the pad, as above, with the seed's offsets on every device. Seed 1 runs
again with the clock high 60 ps, the other sign of the clock's duty distortion.

.. list-table:: Bench dcc_mc at tt, schematic (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Seed, clock high
     - 1, 65 ps
     - 2, 65 ps
     - 3, 65 ps
     - 4, 65 ps
     - 5, 65 ps
     - 1, 60 ps
   * - UI mismatch at the pad (ps)
     - -0.411
     - 0.118
     - 0.195
     - -0.071
     - -0.306
     - 0.023
   * - the model's UI mismatch at the trim found (ps)
     - 0.085
     - 0.055
     - 0.014
     - 0.243
     - 0.042
     - -0.029
   * - pad term of the whole transmitter (ps)
     - -5.375
     - -2.905
     - -4.946
     - -5.057
     - -5.778
     - -5.909
   * - DCC trim, comparator offset code found
     - 59, 31
     - 60, 28
     - 46, 29
     - 41, 27
     - 55, 34
     - 94, 31
   * - comparator trip at ost 32, referred to the pad (mV)
     - 0.94
     - 9.06
     - 5.94
     - 11.56
     - -2.81
     - 0.94
   * - UI mismatch at ck8 (ps)
     - 5.162
     - 3.689
     - 5.478
     - 5.263
     - 5.736
     - 5.658
   * - pad pulse width, ones wider than zeros (ps)
     - -0.163
     - -0.753
     - -0.177
     - 0.301
     - -0.132
     - -0.199
   * - state at the end of bring-up
     - mission
     - mission
     - mission
     - mission
     - mission
     - mission

The six pad runs simulated 1022 bits, and the bench took 2700 CPU s, of which each seed's pad term
took 59 to 69 s. Every seed ends its bring-up in mission mode, and the worst reads 0.411 ps against
1.5 ps (ui_mismatch_samples).

The pad sensor sees the pad while the logic sends 1010 and 0101, so what it can't see is the part
of the pad's mismatch that follows the moving data: the mux data pairs and ser8to2's streams
switching with PRBS7 and the intersymbol terms that come with it. The model takes its term from
the same 1010 pattern, so the pad's PRBS7 reading less the model's figure at the trim found is that
part. Over the six runs above it is -0.496 to +0.181 ps, largest at seed 1 with the clock high
65 ps. The limit still holds because this part, half a trim step (at most 0.25 ps) and the model's
own residual at the trim found (at most 0.243 ps above) add to under 1.0 ps against 1.5 ps. The
bench has not been run at the crossed corners on the present design.

Start-up
--------

The dividers have no reset and the bias is enabled by the logic, so the transmitter must start
from its supply alone. Bench startup (benches/startup.sp) ramps the supply from 0 to vdd in 1 ns
with the 8 GHz bench clock running from time zero, and no initial condition or nodeset on any
node. It holds the clock path, both dividers, cml_clkbuf, the three muxes, the bias, the driver
and the pads as tx_analog wires them, with ser8to2 as the gate load of its clock pins. The bias
current follows the supply and gives out within 50 mV of it, as a pmos source on the same supply
does. The logic's outputs sit at their reset values (trim 64, codes 0, d[7:0] low), and en rises
200 ps after the first rising ck2 edge once the supply is final, the earliest that seq can assert
bias_en. Times are from the start of the ramp. ck2 has settled when every later period is within
5 ps of 500 ps, and the tail sum when it stays within 2% of its final value.

The divider state names the phase of ck4 and ck2 against the bench clock's first edge, as the
lane sets it by .ic: in state 0 ck2 rises on ck8 edges 0, 4, 8 and so on, and in state 1 on edges
3, 7, 11. States 2 and 3 are the same division two and three ck8 periods later. The bench repeats
the power-up with the ramp delayed by whole ck8 periods until both of the lane's states have been
reached.

.. list-table:: Bench startup, schematic (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ck2 settled to 500 ps (ns), against 20 ns
     - 2.03
     - 1.55
     - 1.89
   * - driver tail sum settled within 2% (ns), against 20 ns
     - 9.38
     - 13.25
     - 6.75
   * - final tail sum (mA)
     - 7.853
     - 7.748
     - 7.879
   * - divider state reached from power-up
     - 1
     - 1
     - 2
   * - state reached with the ramp 125 ps later, and 250 ps later
     - 0, not run
     - 0, not run
     - 1, 0
   * - the lane's states 0 and 1 both reached
     - yes
     - yes
     - yes

State 2 at ff is the division of state 0 two ck8 periods later. The ripple-clocked dividers keep
ck2, ck4 and ck8 in one relation whatever their start, and the lane places d[7:0] from its own
clock-path run, so the lane's two start states cover every phase that power-up gives. The bench
is a deck and prints no CPU figure.

IBIS-AMI model
--------------

The IBIS-AMI model in ami/ is a C++ library (ami/transmitter.cpp, built by make ami with g++ for
64-bit Linux) with lieedgetx_tx.ami and lieedgetx_tx.ibs, and the channel as
ami/lieedgetx_channel.s2p. A channel tool uses the four together as follows.

.. list-table:: Parts of the model and what each carries
   :header-rows: 1

   * - Part
     - Carries
   * - lieedgetx_tx.ibs, one pair txp and txn of single-ended Output buffers ([Diff Pin])
     - The CML output's amplitude: each side is its load resistor to the supply, with the tail
       current switched in when low, so the levels are the supply and the supply less the tail
       current times the output resistance. Output resistance and C_comp (the driver's output
       capacitance and the 150 fF pad) follow tt, ss and ff in the typical, minimum and maximum
       columns, and [Voltage Range] is 0.700, 0.665 and 0.735 V.
   * - the AMI library (Init and GetWave)
     - The FFE and the edge. It is a unit-free filter for a stimulus of ±0.5: each tap's weight is
       its share of the tail current at the codes, so the magnitudes sum to 1 and a lone step of
       the stimulus settles at main less pre less post. Each tap has its characterised rising and
       falling pad-current step, and the output is one UI late, so that the pre tap is causal.
   * - lieedgetx_channel.s2p
     - The 30 cm FR4 line alone, a differential 2-port with a 100 Ω reference from 0 Hz to 40 GHz
       in steps of 50 MHz (-14.00 dB at 8 GHz). The pads at both ends are outside it.
   * - the receiver's own model
     - The 100 Ω differential termination, dc-coupled as the ports of tx_analog require, and the
       receiver's pads.

The tool forms the channel's impulse response from a step of the .ibs buffers from low to high,
behind twice the output resistance with half of C_comp across the pair (the two sides in series),
through the Touchstone file into the receiver's termination, and hands it to Init. The library's
steps carry the edge, so [Ramp] is a step of 1 ps (20% to 80%) and a tool's channel adds no edge
of its own. Each 150 fF pad is counted once: the transmitter's in C_comp, the receiver's in its
model, neither in the Touchstone file. The parameters pre (0 to 15) and post (0 to 63) are the
codes, and Init refuses codes with 3 pre + 2 post over 140, as the logic does, and a bit time or
sample interval that is not finite and positive. The library exports only AMI_Init, AMI_GetWave
and AMI_Close (hidden visibility and a version script), so that it keeps its own code beside
another model loaded globally.

.. list-table:: One side of the .ibs buffer (characterisations of the schematic by make ami-data, netlist digest e2c50fed9fcd, committed at 5048e3a)
   :header-rows: 1

   * - Figure
     - tt (typ)
     - ss (min)
     - ff (max)
   * - high and low level, open circuit (V)
     - 0.700, 0.293
     - 0.665, 0.250
     - 0.735, 0.347
   * - output resistance (Ω)
     - 51.69
     - 53.67
     - 49.24
   * - C_comp, with the 150 fF pad (fF)
     - 212.8
     - 218.8
     - 214.7

.. list-table:: Reserved jitter parameters of the .ami (Usage Info, seconds, Corner typ, min, max)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Source
   * - Tx_DCD (half the peak-to-peak duty cycle distortion)
     - 0.178 ps
     - 0.084 ps
     - 0.095 ps
     - a quarter of the lane's UI mismatch at the pad, worse sign (0.712, 0.336 and 0.379 ps, bench
       lane in the clean-clone CI run of 22cf376, schematic), since Tx_DCD moves alternate edges by
       plus and minus its value and the mismatch is even UI less odd UI
   * - Tx_Rj (rms)
     - 0.3 ps
     - 0.3 ps
     - 0.3 ps
     - the link model's assumption, not a measurement

In the clean-clone CI run of e9300ef the lane's UI mismatch at the pad, worse sign, is 0.775,
0.524 and 0.289 ps at tt, ss and ff (bench lane, schematic). The .ami has not been generated again
from these figures, so its Tx_DCD still follows the run of 22cf376.

The model leaves out the driver's noise, the common mode and any crosstalk, the package (R_pkg,
L_pkg and C_pkg are 0), the DCC and its trim, whose residual appears only as Tx_DCD,
and any dependence of the tap currents on the data beyond the rising and falling steps. Both files
are written by python -m ami.lieedgetx_tx from characterisations of the schematic at tt, ss and ff
(make ami-data), and the .ami names the digest of the netlists it was made from, which a test
holds to spice/. make touchstone writes the Touchstone file.

Bench model builds its own copy of the library, loads it through pyibis-ami at its corner's
column and forms ami_pulse as a tool does: the impulse of the .ibs buffer at that column through
the Touchstone file into 100 Ω and the receiver's 150 fF pads, given to Init, and a lone bit of
GetWave through the same impulse. Each pulse at the trained codes is compared with the link
model's pulse of a lone even one through the characterised channel at the same codes and trim.
ami_pulse_error_pct is the worse of the two largest differences, in percent of the model's main
cursor. The bench also prints the same comparison with the pad current's convention of the
characterisation (the filter times twice the tail current, through the model's own
transimpedance) as ami_pad_current_error_pct.

.. list-table:: AMI pulse through the tool's channel against the model, largest difference in percent of the model's main cursor (AMI library and model from the schematic, bench model in the clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - trained codes and trim (pre, post, trim)
     - 8, 45, 48
     - 9, 44, 48
     - 8, 44, 50
   * - Init pulse (%)
     - 3.35
     - 5.37
     - 2.29
   * - GetWave pulse (%)
     - 0.04
     - 1.39
     - 0.87
   * - ami_pulse_error_pct, against at most 20
     - 3.35
     - 5.37
     - 2.29
   * - pulse peak, tool's channel Init and GetWave, and the model (mV)
     - 96.75, 95.73, 95.76
     - 93.20, 90.83, 91.19
     - 96.34, 95.54, 95.85
   * - pad-current convention, Init and GetWave (%)
     - 2.29, 1.10
     - 3.64, 1.12
     - 2.05, 1.10
   * - bench model's cpu_s
     - 199.9
     - 162.3
     - 215.4

Init reads a few percent more than GetWave because it is linear and takes the mean of each tap's
rising and falling steps. The receiver's pads matter: with a bare 100 Ω at the far end the tool's
Init pulse at tt reads 11.93% from the model and GetWave 8.53%, peak 97.63 mV (lieedgetx.ami.compare
run once from Python on the tt characterisation of make ami-data with the files of 5048e3a, not a
signoff run). Before the change the tool's channel gave an Init pulse peak of 2.68 mV
at tt against the model's 97.8 mV, since the library returned pad current and the .ibs buffer was
a 0.7 V rail-to-rail line.

Crossed corners
---------------

The locked corners pair slow transistors with hot, low supply and high passives, and fast ones
with cold, high supply and low passives. Each block's unit testbench (benches/blocks, one deck a
block taking its corner from a header) was also run once, outside CI, at the crossings that the
specification's ranges allow: ss_cold (ss, 0.665 V, 0 °C), ff_hot_low (ff, 0.665 V, 100 °C),
ss_passives (ss, 0.665 V, 100 °C with rfac 0.95 and cfac 0.90) and ff_passives (ff, 0.735 V,
0 °C with rfac 1.05 and cfac 1.10). scripts/kit.sh writes these headers beside the locked ones,
and the locked corners are unchanged. Each figure is judged against its block's budget in the
architecture, and a miss is marked.

.. include:: crossed_corners.rst

The unit testbenches' table above is from make crossed at 22cf376 with the bias testbench's
disabled operating point given a 1 TΩ shunt (schematic). Every block works at every crossing: the
dividers toggle from all four start states, the serialiser keeps at least 19.0 ps of select
margin, the three muxes pass their data without error, and:

* The DCC's largest step is 0.30 to 0.46 ps and its range at least -17.2 and +17.3 ps
  (ff_hot_low), both met at every corner.
* The cml_mux swing is at least 0.320 V (ss_passives) and the clock buffer's at least 0.368 V,
  with every CML tail over its VDSAT at the half-period centres (19 mV least, ss).
* The bias keeps the tail sum within 7.974 to 8.166 mA, and 12 mV on any one bias device moves it
  by at most 1.19% (ff).
* ser8to2's capture flops need 27.52 ps of setup at ss_passives by the 10% push-out rule, 0.52 ps
  over the 27 ps that flow/capture.tcl budgets from ss. The corner is not signed off, the budget
  is not widened, and the lane at ss_passives with d[7:0] at the budget's edge (26.47 ps) carries
  0 errors of 127 (the second table above).

The lane ran once at each crossed corner (make lane-crossed at 977503f), trained on the model at
that corner, and its figures are the second table above. Every figure is inside the locked
corners' budgets.

These budgets are missed and are listed in signoff/pending, each with nine attempts in
doc/failures.rst (Driver stack and conducting-side capacitance):

* The driver's stack resistance is 516, 922 and 750 Ω at ss, ss_cold and ss_passives against
  1 kΩ. The rout rows are met.
* The driver's conducting side shows 131 to 163 fF at 8 GHz against the 120 fF budget. Return
  loss is met at every corner (bench rl).

The StrongARM's capacitive trim reaches -84.2 and +80.7 mV or more at every crossing
(ss_passives and ff_hot_low lowest) with steps of 2.92 mV or less (unit testbench strongarm at the seven corners),
and its row is met.

Wire loads doubled
------------------

Nothing analog is drawn on ASAP7, so a doubled wire load stands in for layout. make wire-loads
(python -m lieedgetx.wire_loads) runs every bench of signoff/lane.toml at every corner with
0.30 fF in place of 0.15 fF on every local net (signoff sim --at cwire=3e-16) and tables each
margin against the same bench at 1x. The table below is one run of the benches lane, model, rout,
rl, ffe, ffe_mc and dcc_mc at 2x on the netlists of 4278429 (python -m lieedgetx.wire_loads
--single, schematic), with the 1x figures read from the clean-clone CI run of 4278429. Bench rout
and bench ffe solve dc operating points, so their swings, output resistance and de-emphasis
cannot move with a capacitance and are listed only to show that. The table is generated and
committed with its generator.

.. include:: wire_loads.rst

At 2x every margin of the specification and the plan in the table above held on the netlists of
4278429, which precede the CML references of units and the whole transmitter's pad term, and
these benches have not been run at 2x since. The least select margin at ss fell from 22.8 to
15.6 ps, still over the 15 ps budget, since the serialiser's CMOS latches and buffers slow with
the wire load while the CML select barely moves. UI mismatch after correction read at most 1.375
ps (ff) against 1.5 ps, and no bit was wrong.

The DCC's trim range and largest step come from the dcc unit testbench at each wire load (python
-m lieedgetx.wire_loads --benches dcc --rst doc/wire_loads_dcc.rst, schematic, at 22cf376). The
step is the largest of trims 31 to 32, 62 to 66 and 95 to 96.

.. include:: wire_loads_dcc.rst

The trim capacitors are fitted to a 0.15 fF plate wire, so at 2x the steps at 31 to 32 and 95 to
96 grow to 1.18 to 1.98 ps against 0.5 ps, and the range below trim 64 at ff falls to -15.39 ps
against -16 ps. At ff_hot_low the range is -14.6 and +15.1 ps and the step 1.10 ps, and over the
seven locked and crossed corners the step is 1.10 to 1.98 ps (dcc unit testbench, make crossed
CWIRE=3e-16 DECKS=dcc at 22cf376, schematic). Trim bits of unit
cells, which keep their ratio at any wire, missed the range or the step at 1x as well in three
attempts (doc/failures.rst, DCC trim of unit cells), so the miss at 2x is open in signoff/pending.

Logic bench
-----------

tb/ holds tx_core's cocotb bench on Icarus (python -m tb.logic, bench logic). On every falling
edge of ck2 it passes tx_core's outputs to the model of tt (tests/cases/model_tt.json, written by
python -m lieedgetx.model.characterise --corner tt) and drives the model's decision back. The
bench's far end has word_clk alone. It drives the model's last request, its done and every
register write and address on word_clk's rising edge and holds them for a word. In every cycle of
every case the bench checks that the codes move only in training, by one step at most for each
request, within the limit registers as written and 3·pre + 2·post ≤ 140, or back to 0 in idle,
and that the outputs the far end reads change on the word edge alone. Each case has its own pass
criterion besides.

.. list-table:: Logic bench cases (model of tt, signoff sim logic at 9cca716)
   :header-rows: 1

   * - Case
     - What it shows
   * - bring_up
     - mission mode after 23,888 cycles at pre 8, post 45 and trim 48, the model's best trim
   * - divider_state_00 to _11
     - ck2 from a divider model clocked by ck8 and started in each state, reset applied with ck8
       running, mission mode from every state (DR2)
   * - offset_plus, offset_minus
     - 70 mV of comparator offset either way, nulled at ost 6 and 58, trim 48 both times (DR3)
   * - pulse_width
     - 4 ps of pulse-width distortion planted in the model, trim 48 (DR4)
   * - zero_near_bottom, zero_near_top
     - the model's zero planted at trims 16 and 112 is found there, the second passing 1024 in the
       calibration's turn sum (T8)
   * - increments_at_limit
     - a far end that asks for increments in every word stops at pre 15 and post 47 with at
       maximum on both taps (DR6)
   * - post_first_limit
     - a far end that raises post alone is refused at post 63, then raises pre and is refused at
       pre 4, where 3·pre + 2·post is 138 and one more step would pass 140 (DR6)
   * - both_taps_at_the_sum
     - both taps asked up together from 3·pre + 2·post = 136 (pre 10, post 53) and 137 (pre 11,
       post 52): pre moves and post is refused at maximum both times; 60 requests, one a word,
       each answer read two words later as the handler's rules give it (S7)
   * - decrement_at_zero
     - decrements at code 0 on pre alone, post alone and both, with the other tap held away from
       0: no code moves and at minimum is answered for that tap alone (S7)
   * - limits_9_42
     - pre_limit 9 and post_limit 42: both taps asked up 45 times stop at pre 9 and post 42 with
       at maximum on both (S7)
   * - one_request_a_word
     - one increment of both taps held for a word moves pre and post from 0 to 1 once, and the
       request bits of the words after it without request_valid move nothing (S6)
   * - late_far_end
     - the far end drives wrong requests, done and register writes (the next address, the data
       inverted) for the first ck2 cycle of every word and the right ones a cycle before the word
       edge: bring-up ends in mission at the plain bring-up's trim, pre, post and ost, with every
       writable register as written (S6, the SDC's two cycles for those ports)
   * - requests_in_recal
     - requests kept active through the recalibration and 2,000 cycles of mission move no code
       (R2)
   * - comparator_stuck_low, comparator_stuck_high
     - a decision that never changes ends in offset_fail (failure 10b) exactly 361 cycles after
       the step's entry, with ost 32 and trim 64
   * - offset_timeout
     - settle 255 and calibration_timeout 1 (shortened through the register so that the null
       outlasts it): offset_fail with failure 01b exactly 4,099 cycles after entry, ost 32 and
       trim 64
   * - dcc_timeout
     - settle 255 and calibration_timeout 3: dcc_fail with failure 01b exactly 12,291 cycles after
       entry, trim 64 and ost kept from the null
   * - calibration_failure
     - 40 ps of extra mismatch, beyond the DCC's range, ends in dcc_fail with failure 10b exactly
       362 cycles after entry, trim 64 and ost kept
   * - training_timeout
     - a far end that never sends done ends in training_fail exactly 4,099 cycles after entry
   * - timeout_written_below
     - training_timeout written as 2 after 3 units of training: training_fail with failure 01b
       two cycles after the word edge that takes the write (S8)
   * - retrain_from_mission
     - start cleared in mission: idle with pre 0, post 0, trim 64, ost 32, tap status 0, failure
       0 and bias_en low, then a new start reaches mission at trim 48, pre 8 and post 44 (S9)
   * - retrain_from_offset_fail, _dcc_fail, _training_fail, _recal_fail
     - each failure state made by a stuck comparator, a time-out of 3 units at settle 255, a far
       end without done, and a comparator stuck in the recalibration; start cleared, idle as
       above, and a new start with the cause removed reaches mission at trim 48 (S9)
   * - unused_states
     - codes 7, 8, 9, 14 and 15 set in the sequencer with start high go to idle at the next edge
       and to bias at the one after (S9)
   * - bias_wait_phases
     - a start that meets the prescaler at each phase from 508 to 512 and from 4092 to 4096 gives
       a bias step of exactly 512 cycles (T14). Start is taken on word edges alone, where the
       prescaler's phase is fixed modulo 4, so the case sets the prescaler in the last idle cycle
       to its free-running value there.
   * - patterns
     - PRBS31 and PRBS7 words against a reference sequence, and the core word in order
   * - registers
     - reset values, writes and read-only registers through the word-edge port

The reset test counts the output bits that are X or Z after reset. The bench gave failures 0,
reset_unknowns 0, cases 34 and cpu_s 97.5 in the clean-clone CI run of e9300ef. Planted bugs
fault_logic, fault_both_taps and fault_post_wrap, each applied to a copy, are caught with 4, 1 and 1 failed
cases in the faults stage of the same run.

CPU time
--------

Every bench runs its own simulations, and nothing is shared between benches or kept between runs.
Each command bench prints the CPU of its own ngspice runs and Icarus runs as cpu_s. The table is
from the clean-clone CI run of e9300ef, with the benches' own figures.

.. list-table:: CPU seconds of each bench at one corner, schematic, model and flow (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - lane (characterisation, duty tables of the 60 ps clock, two pad-term runs of the whole transmitter, two trainings, two clock-path runs, the lane of 275 UI and the 60 ps pad run of 171 UI)
     - 900
     - 743
     - 1095
   * - model (characterisation, training, statistical eye, the AMI model through the tool's channel and the pad-current check)
     - 200
     - 162
     - 215
   * - dcc_mc (the driver once, the duty paths of five seeds and two clocks at once, six pad-term runs of the whole transmitter, six trainings and six pad runs of 171 UI)
     - 2700
     - not run
     - not run
   * - strongarm_mc (64 seeds)
     - 109
     - 124
     - 93
   * - cml_mc (16 seeds and the unseeded run)
     - 68
     - 63
     - not run
   * - rout (156 edge codes, ngspice's analysis time)
     - 378
     - 229
     - 678
   * - rl (32 ac runs)
     - 13
     - 10
     - 16
   * - ffe
     - 19
     - 15
     - 16
   * - ffe_mc (five seeds and 42 single-device runs)
     - 98
     - not run
     - not run
   * - logic (no corners: 34 cases and the reset test on Icarus)
     - 98
     - 
     - 
   * - flow (no corners: the stock OpenROAD flow at its default 4 threads and its report session)
     - 532
     - 
     - 

The pad-term runs are printed as pad_term_cpu_s_high and pad_term_cpu_s_low in the lane (45 to 66 s
each) and as pad_term_cpu_s_seed_N in dcc_mc (59 to 69 s each). Bench startup, a deck, prints no
CPU figure. The flow took 497 s of wall time in that run. Every deck but the lane's transistor run
runs at nice 5, and each ngspice run takes its CPU from its own wait, so the lane's CPU a bit and
the pad run's CPU are those of the run alone.

The benches' figures above sum to 8,574 CPU s. The run was made on two cores (taskset -c 0,1)
while other work ran on the machine's other six cores, and took 88 min 14 s of wall time (5,294 s)
and 10,289 CPU s of user and system time (168 min 8.5 s user and 3 min 20.6 s system), 97% of the
10,588 CPU s that two cores give in that time. The spec stage took 4,393 s of wall time, in which
the benches' 8,574 CPU s keep 1.95 cores busy on average, and the six planted faults took 764 s.
The faults run bench logic three times (fault_logic, fault_both_taps and fault_post_wrap), benches
model and ffe at their three corners and bench flow once, 1,410 CPU s by their own figures. The
other 305 CPU s are the tests (101 s of wall time), the set-up and the Python around the
simulators that the benches do not count.

CI stops a run at 120 minutes, which this run met with 31 min 46 s to spare. The project aims at
10,000 CPU s for the whole run within a limit of 12,000. This run took 10,289 CPU s, so it missed
the aim by 289 CPU s and met the limit with 1,711 CPU s to spare.

Each bench's time-out in signoff/lane.toml is set against its CPU at its worst corner on one core,
since on two cores two benches share the cores and a bench of many threads gets about one of them.

.. list-table:: Time-outs against CPU at the worst corner (clean-clone CI run of e9300ef)
   :header-rows: 1

   * - Bench
     - Worst corner
     - CPU (min)
     - Time-out (min)
   * - lane
     - ff
     - 18.2
     - 50
   * - dcc_mc
     - tt
     - 45.0
     - 100
   * - model
     - ff
     - 3.6
     - 30
   * - flow
     - 
     - 8.9
     - 30
   * - ffe_mc
     - tt
     - 1.6
     - 30
   * - strongarm_mc
     - ss
     - 2.1
     - 20
   * - cml_mc
     - tt
     - 1.1
     - 15
   * - rl
     - ff
     - 0.3
     - 15
   * - ffe
     - tt
     - 0.3
     - 15
   * - logic
     - 
     - 1.6
     - 10

The time-outs of lane and dcc_mc, the two longest benches, are 2.7 and 2.2 times their CPU, and
those of the shorter benches are far more. The decks rout and startup set no time-out of their own.

Blocks
------

The figures below come from each block's unit testbench under benches/blocks, with ideal
stimulus, at tt unless a column says otherwise. The rows of cml_clkbuf and cml_mux are from make
crossed at 22cf376 (seven corners). The rows of dcc, ser8to2 and bias are from python -m
lieedgetx.blocks on those blocks as merged at 4278429, dcc and bias at the seven locked and
crossed corners, and ser8to2 at tt, ss and ff with the muxes as they were before their tails were
rebuilt (its testbench holds them); make crossed at 22cf376 gives the same dcc figures and
the bias tail sums within 3 µA (Crossed corners). The other rows are from make
blocks on earlier designs of the same blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figures (schematic)
     - Testbench
   * - dcc
     - 97 device lines
     - seven trim bits, t6 choosing the rising edge below trim 64 and the falling edge above it;
       range -20.8 and +21.4 ps about trim 64 at tt (-28.8 and +27.7 at ss, -17.2 and +17.3 at
       ff_hot_low, the least of seven corners); largest step 0.37 ps at tt and 0.46 ps at ss
       (0.30 to 0.46 ps over seven corners, at codes 31, 32, 62 to 66, 95, 96 and 127); its own
       mismatch at trim 64 0.58 ps at tt; trimmed edges ramp on 88 and 125 µA from slices
       mirrored from the bench's 100 µA through eight one-fin reference slices; 600 µA
     - dcc
   * - tspc_div2
     - 23
     - clock to q 37 to 40 ps at tt, 50 to 52 ps at ss; divides from every start state at tt
       and ss; 59 µA (first) and 35 µA (second)
     - tspc_div2
   * - ser8to2
     - 484
     - streams loaded by the three muxes and the select path, each through a two-stage buffer
       from its own latch chain: ck8 to stream 29.4 to 30.9 ps at tt and 38.4 to 40.6 ps at ss,
       least select margin 23.1 ps at tt, 28.1 ps at ss and 17.7 ps at ff over five
       divider-delay cases; 211 µA at tt with the mux gates; capture flops against ck2
       at the pin, setup 19.71, 27.00 and 16.17 ps and hold -2.36, -6.10 and -1.42 ps at tt, ss
       and ff, clock to output 2.6 to 10.4 ps
     - ser8to2, ser8to2_capture
   * - cml_clkbuf
     - 7
     - 175 Ω loads over a tail of 160 units of 15 fins, mirrored from a diode of 240 one-fin
       units fed by pmos mirrors of 64 units from a 200 µA reference of 32 units on vbn; 2.54 mA
       at tt; swing 0.392 V at tt and 0.395 V at ss into the three select pairs (0.368 V least,
       ss_passives); tail VDS 0.125 V over VDSAT 0.097 V at ss at the half-period centres; ck8 to
       the clkp and clkn crossing 5.3 ps
     - cml_mux
   * - cml_mux
     - 11
     - 175 Ω loads with 256-fin data pairs, 288-fin lvt select pairs and 27 Ω of level shift,
       over a tail of 480 units of 15 fins at a third of the density, mirrored from a diode of
       756 one-fin units fed by pmos mirrors of 64 units from a 200 µA reference of 32 units on
       vbn; 2.48 mA (main) at tt; least swing 0.346 V at tt, 0.347 V at ss and 0.320 V over
       seven corners (ss_passives); least tail VDS over VDSAT 103 mV at tt and 19 mV at ss
     - cml_mux
   * - ffe_driver
     - 143 device lines
     - six post slices of 1 to 32 units of 50 µA and four pre slices of 1 to 8 units of 75 µA,
       each unit a main pair and a tap pair of rvt over degenerated lvt tails drawn with m, and a
       fixed main part of 3.725 mA drawn as 149 half post units with m; tail sum 8.103 mA at every post code with the bias from vdd;
       output 50.87 and 52.00 Ω single-ended (one data state); lowest tail VDS 0.184 V;
       de-emphasis 13.44 dB at post 63; 142.4 and 121.0 fF at post 0 and 63 on the conducting
       side at 8 GHz with the real muxes
     - ffe_driver
   * - bias
     - 21
     - replica of eight slices, each a quarter of a driver post unit with its own pair, tail and
       resistor, and 90 fF on vbn; tail sum 8.120, 7.974 and 8.165 mA at tt, ss and ff, ibias pin
       0.415, 0.448 and 0.391 V; 12 mV on any one bias device moves the tail sum by at most
       0.96, 0.54 and 1.19%
     - bias
   * - duty_det
     - 16
     - poles 6.9 and 2.6 ns; ripple 9.4 µVpp differential on 1010 at 400 mVppd; 1.60 mV per ps of
       UI mismatch, inverted by swap, 52 nV with short; pad load 0.009 fF in parallel with 10 kΩ
       at 8 GHz
     - duty_det
   * - strongarm
     - 83 device lines
     - capacitive offset trim: on the rising strobe each of six binary weights and a centre unit
       drives 0.232 fF a unit onto inp or inn, 27 to 51 ps before the tail opens; trip point
       behind duty_det -89.0 and +85.7 mV at codes 0 and 63 at tt (-84.5 and +81.5 at ss, -93.4
       and +89.8 at ff); largest step about 32 2.76, 2.63 and 2.91 mV; 0.4 mV resolved in 100,
       138 and 77 ps; trip-point sigma 16.9, 16.8 and 17.1 mV over 64 draws of 12 mV a device
       (bench strongarm_mc, every draw nulled)
     - strongarm
   * - pad
     - 0
     - 150 fF times cfac on each side
     - none

The driver and the serialiser are written with their unit slice, latch, flop, mux and buffer as
subcircuits in the same file, each unit its own instance. The unit testbenches of ser8to2, cml_mux
and bias include the neighbouring blocks, so a change in those moves their figures.

Open items
----------

signoff/pending lists every row of the specification not met yet and every part not built yet,
each with its reason, and CI prints it. Every part of the specification is built, and every row of
the specification is met. Open at the present design:

* block_driver_stack and block_driver_capacitance: the driver's stack resistance (516, 922 and
  750 Ω at ss, ss_cold and ss_passives against 1 kΩ, make crossed at 22cf376) and conducting-side
  capacitance (121 to 168 fF at 8 GHz against 120 fF, unit testbench ffe_driver), each with nine
  attempts that show both out of reach in the headroom that 0.665 V leaves under a 0.343 V output
  low. The rows they protect, rout and return loss, are met.
* review_S11 and review_Q2: the findings of the design review not mended yet. The pre and post
  muxes carry the main mux's current and load, so the taps are not one UI apart at ss (S11), and
  no swing mode is built (Q2).
* block_dcc_wire_2x: the DCC's largest step and trim range with 0.30 fF of wire on every local net
  (Wire loads doubled), met at 0.15 fF at every corner.

doc/failures.rst keeps the design failures met so far, with the attempts at each open item.
