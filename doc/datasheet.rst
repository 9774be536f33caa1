Datasheet
=========

lieedgetx transmits 16 Gb/s NRZ from eight bits at 2 GHz. ser8to2 serialises d[7:0] to six
half-rate streams, one pair for each of three CML 2:1 muxes (pre, main, post), and the muxes
drive a 3-tap current-mode FFE driver of 8 mA with 52 Ω to the supply on each side. The 8 GHz
clock passes a switched-capacitor DCC, whose output clocks two TSPC dividers (4 and 2 GHz), the
serialiser's retiming and the CMOS-to-CML clock buffer. duty_det and strongarm sense the duty
at the pad for the DCC loop of the logic, and in this release they load the pad but are idle.

Every figure here is from the schematic in ngspice 45 on the ASAP7 models, with 0.15 fF on
every local net. Nothing is drawn. A figure names the run that made it.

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
   * - t0 to t5
     - in
     - DCC trim, 32 is no correction
   * - d0 to d7
     - in
     - data at 2 GHz, captured on the rising edge of ck2, d0 sent first as an even bit
   * - ibias, en
     - in
     - 100 µA bias current, bias enable
   * - pre0 to pre3, post0 to post5
     - in
     - FFE codes, 75 µA and 50 µA a step
   * - swap, short, strobe, ost0 to ost5
     - in
     - duty detector and comparator controls, comparator offset trim (32 in the middle)
   * - txp, txn
     - out
     - line outputs, 52 Ω to vdd on each side, 150 fF of pad each
   * - decision
     - out
     - latched comparator decision
   * - ck2
     - out
     - 2 GHz word clock to the logic

Lane
----

The lane bench (lieedgetx/lane.py) builds tx_analog from its leaves, feeds d[7:0] from a PRBS7
(x^7 + x^6 + 1) through bench inverters, the clock from a 50 Ω source with 10 ps edges, high
65 ps and low 60 ps, and the bias from 100 µA in parallel with 200 kΩ. The pads drive the 30 cm
channel into 150 fF on each side and a floating 100 Ω. The FFE codes are fixed at pre 7 and post
45, the best peak-distortion eye of the channel's pulse response with pads and terminations
(python -m lieedgetx.ffe), because the logic that trains them is not built yet. Two PRBS7 periods
run after two settling words, and the last 127 bits are compared at the centre of the far-end
eye. Energy per bit counts the supply and the bias source over 127 UI.

.. list-table:: Lane, schematic
   :header-rows: 1

   * - Run
     - Bit errors
     - Bits checked
     - Bits simulated
     - Eye height (mVppd)
     - Eye width (UI)
     - Energy (pJ/bit)
     - CPU s a bit
   * - CI signoff run, tt
     - 0
     - 127
     - 339
     - 80.10
     - 0.835
     - 0.588
     - 1.30
   * - CI signoff run, ss
     - 0
     - 127
     - 339
     - 65.04
     - 0.795
     - 0.488
     - 1.19
   * - CI signoff run, ff
     - 0
     - 127
     - 338
     - 81.16
     - 0.840
     - 0.658
     - 1.52
   * - make lane, tt, dividers from state 0
     - 0
     - 127
     - 339
     - 80.10
     - 0.835
     - 0.588
     - 1.30
   * - lane at tt, dividers from state 1
     - 0
     - 127
     - 337
     - 80.10
     - 0.835
     - 0.588
     - 1.31

The CI runs are signoff's own runs of the lane in a clean clone, three corners at once, while
two more lanes ran on the same machine. The lane steps at 2 ps at most
(doc/failures.rst gives the comparison with 1 ps). The far-end eye of make lane at tt is
doc/eye_tt.png. The eye height and width at ss meet their rows with the fixed codes, not yet
with codes trained by the logic. A transient of 339 UI proves no low error rate, since
ngspice's devices are silent in transient. At ff the select margins are under the 15 ps budget
(select_margin_ff in signoff/pending).

Margin of each mux input to its select window (DR1), from the lane's select_margin figures, in
ps (the budget is 15 ps):

.. list-table:: Select margins, schematic
   :header-rows: 1

   * - Run
     - pre_h
     - pre_l
     - main_h
     - main_l
     - post_h
     - post_l
   * - CI signoff run, tt
     - 17.3
     - 16.8
     - 17.5
     - 17.0
     - 16.8
     - 16.3
   * - CI signoff run, ss
     - 23.5
     - 25.1
     - 23.4
     - 24.9
     - 24.2
     - 24.1
   * - CI signoff run, ff
     - 11.9
     - 11.6
     - 12.2
     - 12.0
     - 11.5
     - 11.3

Bring-up
--------

The lane was first closed at tt on behavioural stand-ins of every block but the pad
(benches/standins), with the channel model, and then each block was swapped for its transistors
one at a time, in the order below (make bringup, default solver, fixed codes pre 7 and post 45).
Each row is one lane run of 127 compared bits. The stand-ins live under the benches only and the
lane that signoff runs never uses them.

.. list-table:: Bring-up at tt
   :header-rows: 1

   * - Blocks as transistors
     - Bit errors
     - Eye height (mVppd)
     - Eye width (UI)
     - CPU s a bit
   * - all stand-ins (pad only)
     - 0
     - 81.5
     - 0.810
     - 0.074
   * - + ffe_driver
     - 0
     - 65.8
     - 0.820
     - 0.547
   * - + bias
     - 0
     - 78.5
     - 0.820
     - 0.582
   * - + cml_mux
     - 0
     - 76.0
     - 0.825
     - 0.807
   * - + cml_clkbuf
     - 0
     - 78.4
     - 0.820
     - 0.850
   * - + dcc
     - 0
     - 82.7
     - 0.845
     - 1.018
   * - + tspc_div2
     - 0
     - 81.9
     - 0.835
     - 1.137
   * - + ser8to2
     - 0
     - 80.8
     - 0.835
     - 1.332
   * - + duty_det
     - 0
     - 80.6
     - 0.835
     - 1.351
   * - + strongarm
     - 0
     - 80.6
     - 0.835
     - 1.536

The first run of the step with the dividers failed, 30 bits wrong, on a timing fault of the
stand-in serialiser (doc/failures.rst). The table gives the run after its fix.

Blocks
------

The figures below come from each block's unit testbench under benches/blocks, with ideal
stimulus, at tt unless a column says otherwise.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figures (schematic)
     - Testbench
   * - dcc
     - 85
     - UI mismatch at ck8 for the 65/60 input: -11.8, 5.1 and 21.2 ps at trims 0, 32 and 63 at tt
       (-41.4, 6.5 and 38.6 ps at ss); step 0.50 ps about 32 at tt, 0.83 to 1.15 ps at ss;
       473 µA
     - dcc, dcc_ss
   * - tspc_div2
     - 23
     - clock to q 37 to 40 ps at tt, 50 to 52 ps at ss; divides from every start state at tt
       and ss; 59 µA (first) and 35 µA (second)
     - tspc_div2, tspc_div2_ss
   * - ser8to2
     - 484
     - every stream right in its selected half at tt and ss with divider delays of 10 to 30 ps;
       ck8 to stream 27 to 29 ps at tt, 37 to 39 ps at ss; latency from the capturing ck2 edge to
       d0 at main_h 655 to 695 ps at tt; 149 µA
     - ser8to2_tt, ser8to2_ss
   * - cml_clkbuf
     - 3
     - clkp and clkn 0.70 V high, 0.20 V low at tt (0.44 V of swing at ss); 1.31 mA
     - cml_mux_tt, cml_mux_ss
   * - cml_mux
     - 7
     - 0.573 V high and 0.198 V low at tt, 0.546 and 0.225 V at ss; rise 19.7 ps and fall
       8.9 ps (20 to 80%) into 30 fF; ck8 to output 12.7 ps; 1.32 mA
     - cml_mux_tt, cml_mux_ss
   * - ffe_driver
     - 279
     - tail sum 7.874 mA at every post code with the bias block; output low 0.395 V, high
       0.595 V, lowest tail VDS 0.178 V with the far end attached; 51.98 Ω and 46.16 Ω
       single-ended (high and low side, one data state); 11.2 and 27.5 fF on txp and txn;
       de-emphasis 13.41 dB at post 63
     - ffe_driver_dc
   * - bias
     - 8
     - driver tail sum 7.874 mA at tt, 7.075 mA at ss, 7.825 mA at ff (budget 8 mA ±5%, missed
       at ss); vbn 0.648 V at tt
     - bias_corners_tt, _ss, _ff
   * - duty_det
     - 16
     - poles 6.9 and 2.6 ns; ripple 9.4 µVpp differential on 1010 at 400 mVppd; 1.60 mV per ps of
       UI mismatch, inverted by swap, 52 nV with short; pad load 0.009 fF in parallel with 10 kΩ
       at 8 GHz
     - duty_det_tt, duty_det_ff
   * - strongarm
     - 77
     - trip point -0.44 mV at code 32; -74.2 and +71.6 mV at codes 0 and 63 at tt (-87.4 and
       +84.6 mV at ss); steps 1.6 to 2.5 mV about 32 at tt, up to 3.0 mV at ss; 0.4 mV resolved
       in 78 ps at ss
     - strongarm_tt, strongarm_ss
   * - pad
     - 0
     - 150 fF times cfac on each side
     - none

The driver's and the serialiser's netlists are written by scripts/ffe_driver.py and
scripts/ser8to2.py, so that each unit device and latch is its own instance.

Open items
----------

signoff/pending lists every row of the specification not met yet and every part not built yet,
each with its reason. doc/failures.rst keeps the design failures met so far.
