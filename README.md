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

This is a pre-layout design: every figure below is from the schematic, simulated in ngspice with
the device capacitances of the kit's models and an estimated wire load of 0.15 fF on every local
net. The logic, the link model, the AMI model and most benches of the specification are not built
yet, and signoff/pending lists them.

## Results

| Figure | Value | Source and run |
|---|---|---|
| Bit errors at the far end, PRBS7, tt | 0 of 127 | schematic, `make lane` |
| Bits checked of 127 | 127 | schematic, `make lane` |
| Bits simulated | 339 | schematic, `make lane` |
| Far-end eye height, tt | 80.1 mVppd | schematic, `make lane` |
| Far-end eye width, tt | 0.835 UI | schematic, `make lane` |
| Energy per bit, tt | 0.588 pJ/bit | schematic, `make lane` |
| CPU seconds per bit of the lane, tt | 1.30 | schematic, `make lane` (four other lanes ran beside it) |

The far-end eye of that run is doc/eye_tt.png. The lane runs two PRBS7 periods after the clocks
settle and compares the last 127 bits at the centre of the far-end eye, with the FFE at pre 7
and post 45. In CI the same lane also carries PRBS7 with no error at ss (65.0 mVppd, 0.795 UI)
and ff (81.2 mVppd, 0.840 UI). A short transient proves no low
error rate: ngspice's devices are silent in transient, so 0 errors in 127 bits says the eye is
open, not that the error rate is low. The datasheet (doc/datasheet.rst) lists every figure with
its run, and signoff/pending lists every row that is not met yet.

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3 with
venv, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/lane.toml` is signed off.

| Command | What it does |
|---|---|
| `make lane` | the lane at tt: prints bit errors, bits checked, eye height and width, energy per bit and CPU seconds per bit, and writes the far-end eye to build/lane/tt/eye.png |
| `make check` | the tests (pytest), then `signoff run signoff/lane.toml` whole |
| `make lane-states` | the lane from each start state of the dividers |
| `make bringup` | the lane on behavioural stand-ins, then one block at a time as transistors |
| `make blocks` | every unit testbench under benches/blocks |
| `make channel` | regenerates benches/channel.sp and doc/channel_loss.png |

Both `make lane` and `make check` set up a virtual environment with pinned numpy, scipy,
matplotlib, scikit-rf and pytest on first use. CI runs `.ci/run`, which calls `make check` and
prints signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and tx_analog, the level that instantiates them |
| benches/ | the channel model, unit testbenches (blocks/) and behavioural stand-ins used in bring-up only (standins/) |
| lieedgetx/ | the lane bench, its measurements, the PRBS, the channel model's generator and the FFE code choice |
| scripts/ | the corners' kit headers, the unit testbench runner, the generators of the driver and serialiser netlists, and the bring-up |
| signoff/ | the configuration for `signoff`, the locked limits and the pending list |
| tests/ | pytest tests of the measurements and the channel |
| doc/ | datasheet, design review, design failures and plots |
