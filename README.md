# apposite-peak

apposite-peak is the peak-sampling read-out channel for the magnetoimpedance (MI) head of an implantable magnetomyography chip, designed on SKY130 at 1.8 V. A current edge excites the head's wire, and a transmission gate samples the damped ring that the coil picks up. One tap of a 16-stage delay line times the sample. At power-on the channel finds, by itself, the tap nearest the peak of the induced voltage. The technique is the automatic loop-gain enhancement of *An Automatic Loop Gain Enhancement Technique in Magnetoimpedance-Based Magnetometer* (Akita et al., IEEE Journal of Solid-State Circuits, 2022), Section II-C. With the field held constant, the amplifier holds the difference between the samples at successive taps, the comparator gives its sign, and the search steps the tap from zero until that sign first turns negative.

Once calibrated, the channel senses. It integrates each frame's sample at the calibrated tap and drives the coil through R_fb with a current whose field cancels the field at the head, so its output VOUT is the field, as in the seed paper's single-coil loop with correlated double sampling (Sections II-B and III). A class-AB feedback buffer drives R_fb from the integrator's outputs and holds the coil at VCML = VDD/4 while the channel calibrates. The sampler takes the coil's voltage before its ring has started out of every sample, so the coil current's IR drop never reaches the integrator.

Every analog block is a transistor-level design on the kit's devices, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator and goes through the kit's stock OpenROAD flow on sky130hd. A Python model of the channel and of its magnetic loop, whose parameters come from block simulations at each corner, predicts the sampled amplitude, the calibrated tap and the loop's gain and is compared with the transistors. The zero-crossing detector (the op-amp with its bias, common-mode feedback and output buffer, the comparator and the capacitor bank) is drawn, and every bench simulates its extracted layout. The sampled side of the channel (the coil, the C1 plates and the summing nodes) sits at VCML, where the sampling gates keep their overdrive at the slow corner.

## Block diagram

```
 CLK 16 MHz ─► mi_logic ──FIRE──┬──► wire_driver ──WIRE──► MI head (testbench) ◄── field (testbench)
 RST_N, RECAL ► (d_cosim)       │                                   │ COIL_P/N     ▲ coil current
 MANUAL, ────►                  └──► delay_line ─16 taps─► tap_mux ─► SMPL          │ through R_fb
 TAP_SET[3:0]    │  ▲                              ▲ TAP[3:0]          │            │
                 │  │ COMP                         │                   ▼            │
                 │  └─ comparator ◄─ BUFP/BUFN ─ ota ◄── sampler (C1, C0, C2, C2c)  │
                 │                                 └──► fb_buffer ──VOUT_P/N─────────┘
                 └── SW, HOLD, AMP, RST2, POL, STROBE, CE, CMCLK, FB ──► sampler, ota, fb_buffer
```

The logic divides the 16 MHz clock by eight into a 500 ns frame of eight 62.5 ns slots, so the wire is pulsed at 2 MHz. A calibration step takes a pair of frames. Frame A samples tap k with POL low after C2c is reset, and frame B samples tap k+1 with POL high, so the op-amp's output holds G (Vs(k+1) - Vs(k)) with G = C1/C2c = 4. COMP is 1 while the samples still rise. The op-amp's PMOS follower outputs BUFP and BUFN drive the comparator outside every loop, and CMCLK adds 6 pF of compensation from s2 until HOLD's feedback switches open, which cuts the noise that HOLD stores on C0.

When the search ends, FB rises and the channel senses at the kept tap. Each frame AMP moves C1's charge into C2 = 2 C1 with POL high, while C1's coil plates stay on the coil, so the charge is C1 times the coil's voltage at the tap less its voltage after the ring has died. HOLD no longer touches the integrator, so VOUT and the coil current stay steady through the frame, and the 6 pF compensation stays in. The feedback buffer puts the integrator's output across R_loop = 2 R_fb + R_coil (about 815 ohm), and the head's coil constant of 0.1 uT per uA turns that current into the cancelling field. VOUT settles to the field times R_loop / beta, 8 mV per uT, whatever the coil's sensitivity.

## Results

Every figure here comes from one run of `make test` on a fresh clone of commit 81a9f52 (`bash .ci/run`, recorded in `runs/cpu_time.rst`), which runs `signoff run signoff/mi_channel.toml` at the three corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The op-amp, comparator and capacitor bank are simulated from their extracted layouts, every other block from its schematic with junction areas and estimated wire loads. Where a row sweeps supply (1.62, 1.8, 1.98 V) and temperature (0, 27, 70 C), the figure is the worst over that sweep at the corner. The source column says whether a figure comes from transistors (with the extracted detector), from the model or from the logic.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Calibrated tap against the induced-voltage peak (`cal_peak_error_taps`) | at most 1 tap | 0.15 | 0.15 | 0.06 | channel | transistors |
| Calibrated tap against the sweep's peak (`tap_error`) | at most 1 tap | 0 | 0 | 0 | channel | transistors |
| Supply power, wire excluded, the logic's 0.049 mW from the flow included (`power_mw`) | at most 1.5 mW at tt | 1.31 | | | channel | transistors and logic |
| Tap step (`step_ns`) | 1.0 to 2.0 ns | 1.29 to 1.50 | 1.34 to 1.50 | 1.28 to 1.52 | taps | transistors |
| Op-amp phase margin, calibration loops (`pm_cal_deg`) | at least 55 deg | 70.6 | 67.2 | 75.6 | opamp_ac | transistors |
| Op-amp phase margin, integrator loops (`pm_int_deg`) | at least 55 deg | 70.6 | 67.2 | 75.6 | opamp_ac | transistors |
| Common-mode loop phase margin (`pm_cm_deg`) | at least 55 deg | 97.7 | 96.4 | 98.9 | opamp_ac | transistors |
| Bias start-up, worse of a 1 us ramp and a start from zero current (`settle_us`) | at most 10 us | 4.1 | 8.1 | 3.1 | startup | transistors |
| Detector offset, sigma of 30 mismatch samples (`offset_mv`) | at most 3 mV | 1.63 | 1.44 | 1.83 | offset | transistors |
| Detector noise, estimate from `.noise` (`noise_uv`) | at most 300 uVrms | 256 | 237 | 290 | noise | transistors |
| Model's sampled amplitude at its tap against the transistors' (`model_amplitude_error_pct`) | at most 5 % | 0.43 | 0.12 | 0.23 | channel | model |
| Model's tap against the transistors' calibrated tap (`model_tap_diff`) | at most 1 tap | 0 | 0 | 0 | channel | model |
| Calibration success over 1,000 model runs, 10 % f_res spread (`model_success_pct`, stretch) | at least 99 % | 100 | 99.5 | 100 | channel | model |
| Logic bench failures against the model (`failures`) | 0 | 0 | | | logic | logic |
| Unknown outputs after reset in Icarus (`reset_unknowns`) | 0 | 0 | | | logic | logic |
| Setup slack, slow and fast libraries, 5 % derate (`setup_slack_ns`) | at least 0 ns | 2.25 | | | flow | logic |
| Hold slack, slow and fast libraries, 5 % derate (`hold_slack_ns`) | at least 0 ns | 0.111 | | | flow | logic |
| Routing and DRC violations (`route_violations`) | 0 | 0 | | | flow | logic |
| Tap 0 ahead of the coil voltage's peak (`tap0_lead_taps`, the project's own row) | at least 1 tap | 2.14 | 1.83 | 2.02 | channel | transistors |
| Sampled amplitude's lag behind the coil voltage (`sample_lag_ns`, the project's own row) | at most 0.3 ns | 0.065 | 0.087 | 0.054 | channel | transistors |
| AMP settling at the end of the window, largest step (the project's own row) | at least 99.5 % | 99.99 | 99.91 | 100.00 | settling | transistors |
| Tap step, 10 fixed-seed mismatch samples (the project's own row) | 1.0 to 2.0 ns | 1.22 to 1.63 | | | taps | transistors |
| Model's tap against its own coil peak, block decks only (`peak_error_taps`, the project's own row) | at most 1 tap | 0.11 | | | model | model |

At every corner the sweep peaks at tap 2, the tap nearest the coil voltage's peak (4.72 ns after the wire current's edge at tt), and the search keeps tap 2. The model keeps the same tap from its block decks alone. Rows not met and parts not built are listed with their reasons and best figures in `signoff/pending`, which `make test` prints; two rows of the project's own stand there after three recorded attempts each (`runs/release.rst`).

The drawn cells pass their own configurations (`signoff run signoff/ota.toml`, `signoff/comparator.toml`, `signoff/cap_bank.toml` in the same run), each with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match.

| Cell | Size | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ota | 260 x 305 um | Phase margin in HOLD at unity feedback, at least 55 deg | 98.5 | 68.1 | 111.5 |
| comparator | 16.7 x 15.4 um | Decision time at 1 mV, at most 10 ns | 2.27 | 3.22 | 1.84 |
| cap_bank | 159 x 220 um | Calibration gain C1/C2c as the summing node sees it, 3.96 to 4.04 | 3.987 | 3.989 | 3.986 |

![Op-amp](doc/layout_ota.png) ![Comparator](doc/layout_comparator.png) ![Capacitor bank](doc/layout_cap_bank.png)

The tap sweep at each corner, with the model's samples and the calibrated taps, from the channel benches of the same run (`make plots` redraws it from the last `make test`):

![Tap sweep](doc/sweep.png)

`doc/datasheet.rst` is the user guide, with the calibration trace, the offset samples and the noise terms.

## Use

Two commands cover the work:

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make channel` | Builds the netlists, the logic for d_cosim, the three layouts and the logic's OpenROAD flow, runs the channel bench at tt (a supply ramp, a 16-tap sweep under MANUAL during the 24-frame wait, then the power-on search, with the block decks and the model beside it), prints its figures and draws `build/plots/sweep_tt.png` and `build/plots/calibration_tt.png` | 29.6 minutes from a fresh clone with an empty HOME, beside a whole `make test` on the same cores (the flow takes about 3 minutes and the channel bench about 20 on their own) |
| `make test` | Builds everything from source, runs `signoff run` on every configuration in `signoff/` side by side, runs pytest and prints `signoff/pending` | 27.2 minutes (1633 s) in the CI run of commit 7a79d90 on a fresh clone, 1632 s in that of 81a9f52 |

Both need, on the PATH: ngspice 45 with XSPICE, d_cosim and `vlnggen`, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, OpenROAD and Yosys, and `signoff`. They also need `PDK_ROOT` pointing at the folder that holds `sky130A`, OpenROAD-flow-scripts in `FLOW_HOME` (by default `/opt/orfs/flow`), and Python 3.11 with pip. Make installs NumPy, Matplotlib and pytest with pip where they are missing, and creates the `.xschem` folder that xschem needs in `HOME`, so both commands run with an empty `HOME` and nothing installed by hand. `make plots-layout` also needs `PYTHON_EXE`, a Python with the klayout module. `.ci/run` installs make and rsync with apt, checks the tools and runs `make test`.

`signoff` is the sign-off tool that judges every bench against the specification's limits in `signoff/mi_channel.limits.toml`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

More targets are for designers:

| Command | What it does |
|---|---|
| `make flow` | Takes `rtl/mi_logic.sv` through OpenROAD-flow-scripts on sky130hd with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries and a 5 % derate, into `build/flow/` (about 3 minutes). `make build` runs it, and again only when the RTL, `flow/config.mk` or `flow/mi_logic.sdc` changes |
| `make plots` | Draws the datasheet's curves into `doc/` from the run folders of the last `make test` |
| `make layout` | Draws the detector's cells into `build/layout/` |
| `make crossings` | Runs the blocks' shortest benches at the corner crossings (about 15 minutes, outside CI) |
| `make linearity` | Runs the sensing loop's field staircase (-50, -25, 0, +25, +50 uT) at tt with the model's curve beside it, outside CI (`runs/linearity.rst`) |

Single benches run with `signoff sim signoff/mi_channel.toml BENCH --corner tt`. The `sense` bench skips the search under MANUAL and senses at tap 2 through a +50 uT step and a +100 uT overload, each phase ended on its own criterion, with the loop model beside it (about 31 minutes of ngspice CPU at tt). The `model` bench runs the block decks and the model alone in about a minute, the `logic` bench runs the logic against the model in Icarus in a few seconds, and the `flow` bench reads the flow's results in `build/flow/` (run `make flow` first).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |
| VDD_DRV | supply | Supply of the wire driver's last stage, equal to VDD |
| CLK | input | 16 MHz clock |
| RST_N | input | Active-low reset, restarts the wait and the search; synchronised inside, so the wait is 24 frames in either clock phase |
| RECAL | input | A rise while sensing runs the search again and returns to sensing |
| IBIAS | input | 10 uA into the pin, sets the delay line's tap step |
| MANUAL | input | Selects TAP_SET in place of the calibrated tap outside the search; held high through the whole wait, skips the search and senses at TAP_SET |
| TAP_SET[3:0] | input | Tap for sweeps and for a MANUAL skip |
| WIRE | output | Wire current to the MI head |
| COIL_P, COIL_N | input | Coil of the MI head, driven through R_fb (387 ohm each at tt) from VOUT_P and VOUT_N |
| TAP[3:0] | output | Tap in use |
| CAL_DONE | output | Search finished; low after a MANUAL skip |
| CAL_FAIL | output | Set with CAL_DONE when the power-on search saw no rise (tap 0 kept) or no fall (tap 15 kept), or a RECAL search saw no change of sign (previous tap kept) |
| VOUT_P, VOUT_N | output | Feedback buffer outputs: both at VCML while calibrating, and VCML +- VOUT/2 while sensing, with VOUT = 8 mV per uT of field, +-0.4 V at +-50 uT |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, netlisted by `make netlist` |
| `layout/` | One Magic script for each drawn cell, and the layout plot script |
| `crossings/` | The corner-crossings configuration, run by `make crossings` |
| `linearity/` | The linearity staircase's configuration, run by `make linearity` |
| `spice/` | Upper levels as SPICE: `delay_line`, `sampler`, `mi_analog` (every analog block, R_fb and the logic outputs' buffers) and `mi_channel` (mi_analog with the logic through d_cosim) |
| `rtl/` | `mi_logic.sv` and its d_cosim wrapper |
| `flow/` | The logic's OpenROAD-flow-scripts configuration, its constraints and the script that runs it |
| `benches/` | ngspice testbenches, the model's block decks, the logic's Icarus testbench and the MI head model, `mi_head.spice` |
| `apposite_peak/` | The channel model, the channel, model, logic and flow benches, measurements and plots |
| `signoff/` | The configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | Datasheet, design review, design failures and plots |
| `runs/` | Records of run times, the release run and attempts at missed limits |
