# lieedgetx: 16 Gb/s NRZ transmitter on ASAP7

lieedgetx is a 16 Gb/s NRZ serial transmitter IP for an AI accelerator's board and cable links,
designed on the ASAP7 predictive 0.7 V FinFET models (0.665 to 0.735 V, 0 to 100 °C). A 32-bit word
at 500 MHz is serialised to 8 bits at 2 GHz in logic, then by transistor blocks to half-rate
streams, and three half-rate CML muxes drive a 3-tap current-mode FFE driver of 8 mA into 30 cm of
FR4 stripline (14 dB at 8 GHz). The far end's 100 Ω termination must be dc-coupled (floating,
reached through the line), since with an ac-coupled far end each side carries the whole tail
current through its own 52 Ω and the output resistance fails the specification's 45 Ω at the slow
corner. The clock's duty is sensed at the pad and corrected with a switched-capacitor DCC of seven
trim bits. The logic trains the FFE on the far end's requests and calibrates the DCC by itself, and
an IBIS-AMI model of the transmitter is delivered for board simulation.

```
 word[31:0] 500 MHz --> tx_core (logic on ck2): 32:8, PRBS, sequencer, registers, DCC loop, coefficients
                          | d[7:0] 2 GHz          ^ ck2       | trim[6:0], ost, swap, strobe   | pre, post
                          v                       |           v                                v
 d[7:0] ----------------> ser8to2 ---- six streams ----> cml_mux x3 (pre, main, post) --> ffe_driver --> pad --> channel
                            ^ ck2, ck4, ck8                  ^ clkp, clkn                  ^ vbn         |
 ck8 8 GHz --> dcc --> tspc_div2 --> tspc_div2               cml_clkbuf            bias <-- Ibias         |
                 ^ trim[6:0]                                                                             |
                 +---- logic <---- decision <---- strongarm <---- duty_det <------------------------------+
```

This is a pre-layout design. Every transistor figure is from the schematic, simulated in ngspice
with the device capacitances of the kit's models and an estimated wire load of 0.15 fF on every
local net, and every model figure says so. The logic runs its bring-up and training on the hybrid
link model at each corner, and the transistor lane then carries the logic's own PRBS7 with the
codes and trim that it found. The logic closes 2 GHz through the stock OpenROAD flow at its slow
and fast corners.

## Results

| Figure | tt | ss | ff | Source and run |
|---|---|---|---|---|
| Codes found by the logic on the model (pre, post, DCC trim) | 8, 45, 50 | 9, 44, 51 | 8, 45, 52 | model, bench lane |
| Bit errors at the far end, PRBS7 from the logic | 0 of 127 | 0 of 127 | 0 of 127 | schematic, bench lane |
| Bits simulated | 274 | 275 | 274 | schematic, bench lane |
| Far-end eye height (mVppd) | 81.96 | 76.17 | 80.82 | schematic, bench lane |
| Far-end eye width (UI) | 0.860 | 0.845 | 0.860 | schematic, bench lane |
| Model against transistors, eye height and width (%) | 0.9, 0.0 | 1.5, 0.0 | 0.2, 0.0 | model and schematic, bench lane |
| Least select margin of the six streams (ps) | 24.2 | 22.1 | 17.8 | schematic, bench lane |
| Energy per bit (pJ/bit) | 0.793 | 0.732 | 0.862 | schematic, bench lane |
| UI mismatch after correction, clock high 65 ps and 60 ps (ps) | -0.156, 0.775 | 0.524, -0.035 | 0.289, 0.227 | model calibration, schematic check, bench lane |
| UI mismatch over five mismatch seeds, each (ps) | -0.411, 0.118, 0.195, -0.071, -0.306 (seed 1 with the clock high 60 ps 0.023) | | | schematic, bench dcc_mc, 12 mV sigma |
| Eye height at 1e-12 (mVppd, estimate) | 66.58 | 62.29 | 65.39 | model, bench model |
| Eye width at 1e-12 (UI, estimate) | 0.694 | 0.653 | 0.696 | model, bench model |
| BER at eye centre (estimate) | below 1e-40 | below 1e-40 | below 1e-40 | model, bench model |
| AMI pulse through the tool's channel against the model, largest difference (% of main cursor) | 3.35 | 5.37 | 2.29 | AMI library and model, bench model |
| Output resistance, lowest and highest (ohm) | 51.12, 52.00 | 50.58, 54.60 | 49.03, 49.40 | schematic, bench rout, 156 edge codes in every data state |
| Driver tail sum (mA) | 7.85 to 7.87 | 7.75 to 7.83 | 7.88 to 7.89 | schematic, bench rout |
| Tail sum move for 12 mV on any one bias device or driver tail (%) | 1.003 | | | schematic, bench ffe_mc |
| CML tails, least VDS over VDSAT (mV) | 119 | 33 | 176 | schematic, bench rout |
| CML least swing (V) and tail VDS over VDSAT (mV) over 16 mismatch seeds | 0.327, 82 | 0.343, 10 | | schematic, bench cml_mc, 12 mV sigma |
| Return loss, lowest from 100 MHz to 8 GHz (dB) | 11.47 | 10.75 | 12.16 | schematic, bench rl, four extreme codes |
| De-emphasis at post 63, largest step (dB) | 13.45, 0.496 | 13.41, 0.496 | 13.45, 0.497 | schematic, bench ffe |
| Largest de-emphasis step over five mismatch seeds (dB) | 0.596 | | | schematic, bench ffe_mc, 12 mV sigma |
| Start-up from a supply ramp: ck2 settled, tail sum settled (ns) | 2.03, 9.38 | 1.55, 13.25 | 1.89, 6.75 | schematic, bench startup |
| Comparator trip-point sigma over 64 draws (mV), draws not nulled | 16.85, 0 | 16.79, 0 | 17.09, 0 | schematic, bench strongarm_mc, 12 mV sigma |
| Logic bench: failed cases, unknown outputs after reset | 0, 0 of 34 cases | | | Icarus with the model of tt, bench logic |
| Logic at 2 GHz after routing, setup and hold slack, 5% derate (ps) | slow corner (0.63 V, 100 °C): +24.7, +11.5; fast (0.77 V, 25 °C): +151.6, +12.2 | | | flow, bench flow, stock OpenROAD flow on asap7 |
| Logic after routing: cells, flops, area, route violations | 2,318, 309, 305 µm², 0 | | | flow, bench flow |

Every figure of the table is from the clean-clone CI run of e9300ef (`signoff run
signoff/lane.toml`, its benches lane, model, dcc_mc, strongarm_mc, cml_mc, startup, rout, rl, ffe,
ffe_mc, logic and flow), which ended with

```
SIGNOFF PASS lane: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

and took 88 min 14 s on two cores (taskset -c 0,1, while other work ran on the machine's other
six) and 10,289 CPU s of user and system time. That is within CI's stop of 120 minutes and the
project's limit of 12,000 CPU s, but over its aim of 10,000 CPU s. `make lane` runs bench lane
alone (`python -m lieedgetx.lane --corner C`). Every bench runs its own simulations, with
nothing shared between benches or kept between runs. The model's estimates assume 0.3 ps rms random
jitter and the driver noise of a .noise run (247, 202 and 270 µV rms at the far end at tt, ss and
ff, bench model). A short transient proves no low error rate: ngspice's devices are silent in
transient, so 0 errors in 127 bits says the eye is open, not that the error rate is low. The plots
in doc/ (far-end eyes at tt and ss, UI mismatch against trim, the training trace, the model's
bathtub at ss and the routed logic) were made by the commands of make plots and make flow at
bf2376a, whose netlists and logic are those of 4278429, before the CML references of units and the
whole transmitter's pad term. signoff/pending lists what is not met:

- block_driver_stack and block_driver_capacitance: the driver's stack resistance (516, 922 and
  750 Ω at ss, ss_cold and ss_passives against 1 kΩ, make crossed at 22cf376) and conducting-side
  capacitance (121 to 168 fF at 8 GHz against 120 fF, unit testbench ffe_driver), which nine
  attempts show out of reach in the headroom of 0.665 V
- review_S11: the pre and post muxes carry the main mux's current and load, so the taps are not
  one UI apart at ss
- review_Q2: no swing mode is built, and one set from the replica's share would move vbn and every
  CML and DCC reference
- block_dcc_wire_2x: the DCC's largest step and trim range with 0.30 fF of wire on every local
  net (make crossed CWIRE=3e-16 DECKS=dcc at 22cf376), met at 0.15 fF

Every other margin held with the wire loads doubled on the netlists of
4278429 (make wire-loads, doc/wire_loads.rst). The datasheet (doc/datasheet.rst) lists every
figure with its run.

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with venv, g++ for the AMI library, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/lane.toml` is signed off.

| Command | What it does |
|---|---|
| `make lane` | characterises the blocks at tt, trains the logic on the model of each clock, runs the transistor lane with its codes, trim and PRBS7 and the 60 ps clock's pad run beside it, and compares the lane with the model; writes the far-end eye, the training trace and UI mismatch against trim under build/lane/tt |
| `make model` | characterises the blocks at tt, trains the logic on the model and prints the model's eye, width and error rate at 1e-12 (estimates), with its bathtub |
| `make logic` | the logic bench: tx_core's cases and reset test on Icarus, closed around the model |
| `make rtl-lint` | tx_core read by Yosys through slang |
| `make flow` | tx_core through the stock OpenROAD flow on asap7 as bench flow runs it, its timing at the slow and fast corners, and the picture doc/tx_core_layout.png |
| `make ami` | builds the IBIS-AMI library ami/lieedgetx_tx_x86_amd64.so beside ami/lieedgetx_tx.ami and ami/lieedgetx_tx.ibs |
| `make ami-data` | characterises the schematic at tt, ss and ff and writes the .ami, .ibs and parameter source again (generated files) |
| `make touchstone` | writes the channel model as ami/lieedgetx_channel.s2p, a differential 2-port for board teams (generated) |
| `make plots` | the committed plots: the eye and training trace at tt, the bathtub at ss |
| `make check` | tx_core's lint, the AMI library, the tests (pytest), then `signoff run signoff/lane.toml` whole |
| `make lane-periods` | the lane sending a second PRBS7 period, with its far-end eye and the two-period UI mismatch beside the first period's |
| `make lane-states` | the lane from each start state of the dividers |
| `make bringup` | the lane on behavioural stand-ins, then one block at a time as transistors |
| `make blocks` | every unit testbench under benches/blocks at tt, ss and ff (CORNERS=...), with a table against each block's budget |
| `make channel` | regenerates benches/channel.sp and doc/channel_loss.png |
| `make crossed` | every unit testbench at the locked corners and the crossed ones (slow and cold, fast and hot at low supply, passives against transistors), its table in doc/crossed_corners.rst (generated) |
| `make lane-crossed` | the lane at each crossed corner outside signoff (`--crossed CORNER`), two runs at once, its figures beside that table in doc/crossed_corners.rst |
| `make wire-loads` | every bench at every corner with the wire loads doubled, and the table of each margin's move (doc/wire_loads.rst) |
| `make dcc-mc` | bench dcc_mc alone: UI mismatch over five mismatch seeds at tt, about 2,600 CPU s |
| `make dcc-mc-periods` | the same with two PRBS7 periods a seed and the two-period reading beside the fit |

`make lane`, `make model` and `make check` take CORNER=ss or CORNER=ff where it applies, and set
up a virtual environment with pinned numpy, scipy, matplotlib, scikit-rf, pytest, cocotb and
pyibis-ami on first use. The lane's fixed codes survive as an option (`--codes pre,post` and `--trim`), and an
option out of range is refused before any simulation. CI runs `.ci/run`, which calls `make check` and
prints signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and tx_analog, the level that instantiates them |
| benches/ | the channel model, the decks of benches rout and startup, unit testbenches (blocks/) and behavioural stand-ins used in bring-up only (standins/) |
| rtl/ | tx_core in SystemVerilog, one module a file |
| ami/ | the IBIS-AMI library's C++ source, its generated .ami, .ibs and parameter source with their generator, and the channel's Touchstone file |
| flow/ | tx_core's OpenROAD flow script, its configuration, constraints and pin plan |
| tb/ | the cocotb logic bench, its reset test and the training runner |
| lieedgetx/ | the lane and model benches, the hybrid link model, measurements, the PRBS, the channel model's generator and the peak-distortion code choice |
| scripts/ | the corners' kit headers, the unit testbench runner and the bring-up |
| signoff/ | the configuration for `signoff`, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, the channel, the model and the logic bench, with the model's case file in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review, design failures and plots |
