# lieedgetx: 16 Gb/s NRZ transmitter on ASAP7

lieedgetx is a 16 Gb/s NRZ serial transmitter IP for an AI accelerator's board and cable links,
designed on the ASAP7 predictive 0.7 V FinFET models (0.665 to 0.735 V, 0 to 100 °C). A 32-bit
word at 500 MHz is serialised to 8 bits at 2 GHz in logic, then by transistor blocks to half-rate
streams, and three half-rate CML muxes drive a 3-tap current-mode FFE driver of 8 mA into 30 cm
of FR4 stripline (14 dB at 8 GHz). The clock's duty is sensed at the pad and corrected with a
switched-capacitor DCC.

```
 d[7:0] 2 GHz ----> ser8to2 ---- six streams ----> cml_mux x3 (pre, main, post) --> ffe_driver --> pad --> channel
                       ^ ck2, ck4, ck8                 ^ clkp, clkn                  ^ vbn         |
 ck8 8 GHz --> dcc --> tspc_div2 --> tspc_div2          cml_clkbuf            bias <-- Ibias       |
                 ^ trim[5:0]                                                                      |
                 +---- logic <---- decision <---- strongarm <---- duty_det <----------------------+
```

This is a pre-layout design. The logic, tx_core, runs its bring-up and training on the hybrid
link model at each corner, and the transistor lane then carries the logic's own PRBS7 with the
codes and trim that it found. Every transistor figure below is from the schematic, simulated in
ngspice with the device capacitances of the kit's models and an estimated wire load of 0.15 fF on
every local net, and every model figure says so. The logic closes 2 GHz through the stock OpenROAD
flow at its slow and fast corners. The AMI model is not built yet. UI mismatch after correction is met at tt, ss and ff, and over four of five
mismatch seeds; at the fifth the DCC calibration runs out of trim, and signoff/pending lists that
with every other open item.

## Results

| Figure | tt | ss | ff | Source and run |
|---|---|---|---|---|
| Codes found by the logic on the model (pre, post, DCC trim) | 9, 44, 23 | 9, 44, 23 | 8, 44, 24 | model, bench lane |
| Bit errors at the far end, PRBS7 from the logic | 0 of 127 | 0 of 127 | 0 of 127 | schematic, bench lane |
| Bits simulated | 274 | 275 | 274 | schematic, bench lane |
| Far-end eye height (mVppd) | 78.18 | 75.83 | 80.30 | schematic, bench lane |
| Far-end eye width (UI) | 0.850 | 0.830 | 0.865 | schematic, bench lane |
| Model against transistors, eye height and width (%) | 1.4, 0.6 | 2.9, 3.0 | 1.4, 0.0 | model and schematic, bench lane |
| Eye height at 1e-12 (mVppd, estimate) | 64.15 | 62.82 | 65.79 | model, bench model |
| Eye width at 1e-12 (UI, estimate) | 0.671 | 0.646 | 0.685 | model, bench model |
| BER at eye centre (estimate) | below 1e-40 | below 1e-40 | below 1e-40 | model, bench model |
| Output resistance, lowest and highest (ohm) | 51.12, 52.00 | 50.41, 54.59 | 49.01, 49.40 | schematic, bench rout, four extreme codes |
| Driver tail sum (mA) | 7.84 to 7.86 | 7.76 to 7.85 | 7.88 to 7.89 | schematic, bench rout |
| Energy per bit (pJ/bit) | 0.713 | 0.634 | 0.771 | schematic, bench lane |
| Return loss, lowest from 100 MHz to 8 GHz (dB) | 11.50 | 10.74 | 12.19 | schematic, bench rl, four extreme codes |
| De-emphasis at post 63, largest step (dB) | 13.45, 0.496 | 13.41, 0.496 | 13.45, 0.496 | schematic, bench ffe |
| Largest de-emphasis step over five mismatch seeds (dB) | 0.569 | | | schematic, bench ffe_mc, 12 mV sigma |
| UI mismatch after correction, clock high 65 ps and 60 ps (ps) | -0.635, -0.482 | -0.649, -0.251 | -0.369, -0.237 | model calibration, schematic check, bench lane |
| UI mismatch over five mismatch seeds, each (ps) | -0.877, -0.352, -0.266, 0.299, 12.621 (seed 5 ends in dcc_fail with the trim back at 32, not met) | | | schematic, bench dcc_mc, 12 mV sigma |
| Comparator trip-point sigma over 64 draws (mV), draws not nulled | 16.85, 0 | 16.79, 0 | 17.09, 0 | schematic, bench strongarm_mc, 12 mV sigma |
| Logic bench: failed cases, unknown outputs after reset | 0, 0 of 20 cases | | | Icarus with the model of tt, bench logic |
| Logic at 2 GHz after routing, setup and hold slack, 5% derate (ps) | slow corner (0.63 V, 100 °C): +23.4, +11.6; fast (0.77 V, 25 °C): +163.6, +12.7 | | | flow, bench flow, stock OpenROAD flow on asap7 |
| Logic after routing: cells, flops, area, route violations | 2,131, 296, 284 µm², 0 | | | flow, bench flow |

Every figure of the table is from the clean-clone CI run of 58da68c (`signoff run
signoff/lane.toml`, its benches lane, model, dcc_mc, strongarm_mc, rout, rl, ffe, ffe_mc, logic and
flow), which took 22 min 2 s on 8 cores and 6,023 CPU s; `make lane` runs bench lane alone (`python -m
lieedgetx.lane --corner C`). Every bench runs its own simulations, with nothing shared between
benches or kept between runs. The model's estimates assume 0.3 ps rms random jitter and the driver
noise of a .noise run (249, 205 and 264 uV rms at the far end at tt, ss and ff). A short transient
proves no low error rate: ngspice's devices are silent in transient, so 0 errors in 127 bits says
the eye is open, not that the error rate is low. The far-end eye at tt is doc/eye_tt.png and at ss
doc/eye_ss.png, UI mismatch against trim at tt doc/ui_mismatch_tt.png, the training trace
doc/training_tt.png and the model's bathtub at ss doc/bathtub_ss.png (make plots). The datasheet
(doc/datasheet.rst) lists every figure with its run, and signoff/pending lists every row that is
not met yet.

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with venv, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/lane.toml` is signed off.

| Command | What it does |
|---|---|
| `make lane` | characterises the blocks at tt, trains the logic on the model of each clock, runs the transistor lane with its codes, trim and PRBS7 and the 60 ps clock's pad run beside it, and compares the lane with the model; writes the far-end eye, the training trace and UI mismatch against trim under build/lane/tt |
| `make model` | characterises the blocks at tt, trains the logic on the model and prints the model's eye, width and error rate at 1e-12 (estimates), with its bathtub |
| `make logic` | the logic bench: tx_core's cases and reset test on Icarus, closed around the model |
| `make rtl-lint` | tx_core read by Yosys through slang |
| `make flow` | tx_core through the stock OpenROAD flow on asap7 as bench flow runs it, its timing at the slow and fast corners, and the picture doc/tx_core_layout.png |
| `make plots` | the committed plots: the eye and training trace at tt, the bathtub at ss |
| `make check` | tx_core's lint, the tests (pytest), then `signoff run signoff/lane.toml` whole |
| `make lane-periods` | the lane sending a second PRBS7 period, with its far-end eye and the two-period UI mismatch beside the first period's |
| `make lane-states` | the lane from each start state of the dividers |
| `make bringup` | the lane on behavioural stand-ins, then one block at a time as transistors |
| `make blocks` | every unit testbench under benches/blocks at tt, ss and ff (CORNERS=...), with a table against each block's budget |
| `make channel` | regenerates benches/channel.sp and doc/channel_loss.png |
| `make crossed` | every unit testbench at the locked corners and the crossed ones (slow and cold, fast and hot at low supply, passives against transistors) |
| `make wire-loads` | every bench at every corner with the wire loads doubled, and the table of each margin's move (doc/wire_loads.rst) |
| `make dcc-mc` | bench dcc_mc alone: UI mismatch over five mismatch seeds at tt, about 1500 CPU s |
| `make dcc-mc-periods` | the same with two PRBS7 periods a seed and the two-period reading beside the fit |

`make lane`, `make model` and `make check` take CORNER=ss or CORNER=ff where it applies, and set
up a virtual environment with pinned numpy, scipy, matplotlib, scikit-rf, pytest and cocotb on
first use. The lane's fixed codes survive as an option (`--codes pre,post` and `--trim`), and an
option out of range is refused before any simulation. CI runs `.ci/run`, which calls `make check` and
prints signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and tx_analog, the level that instantiates them |
| benches/ | the channel model, unit testbenches (blocks/) and behavioural stand-ins used in bring-up only (standins/) |
| rtl/ | tx_core in SystemVerilog, one module a file |
| tb/ | the cocotb logic bench, its reset test and the training runner |
| lieedgetx/ | the lane and model benches, the hybrid link model, measurements, the PRBS, the channel model's generator and the peak-distortion code choice |
| scripts/ | the corners' kit headers, the unit testbench runner and the bring-up |
| signoff/ | the configuration for `signoff`, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, the channel, the model and the logic bench, with the model's case file in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review, design failures and plots |
