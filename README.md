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

Every figure here comes from one run of `make test` on a fresh clone of commit 8405cd3 (`bash .ci/run`, recorded in `runs/cpu_time.rst`), which runs `signoff run signoff/mi_channel.toml` at the three corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The op-amp, comparator and capacitor bank are simulated from their extracted layouts, every other block from its schematic with junction areas and estimated wire loads. Where a row sweeps supply (1.62, 1.8, 1.98 V) and temperature (0, 27, 70 C), the figure is the worst over that sweep at the corner. The source column says whether a figure comes from transistors (with the extracted detector), from the model or from the logic. The project's own rows are sample_lag, tap0_lead, tap_step_mismatch, hold_compensation, amp_settling, model_time_offset, model_peak, the sensing rows from field_nulling to model_loop_gain, coil_cds and the feedback buffer's two rows; the rest are the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Calibrated tap from the coil voltage's peak (`calibration_peak`) | at most 1 tap | 0.16 | 0.15 | 0.05 | transistors |
| Calibrated tap from the sweep's peak (`calibration_tap`) | at most 1 tap | 0 | 0 | 0 | transistors |
| Sampled amplitude's lag behind the coil voltage (`sample_lag`) | at most 0.3 ns | 0.067 | 0.091 | 0.055 | transistors |
| Tap 0 ahead of the coil voltage's peak (`tap0_lead`) | at least 1 tap | 2.14 | 1.83 | 2.03 | transistors |
| Tap step over 1.62 to 1.98 V and 0 to 70 C (`tap_step`) | 1.0 to 2.0 ns | 1.30 to 1.49 | 1.35 to 1.50 | 1.30 to 1.53 | transistors |
| Tap step, 10 fixed-seed mismatch samples (`tap_step_mismatch`) | 1.0 to 2.0 ns | 1.21 to 1.61 |  |  | transistors |
| Op-amp phase margin, calibration AMP and compensated HOLD (`phase_margin_calibration`) | at least 55 deg | 90.0 | 90.4 | 89.9 | transistors |
| Op-amp phase margin, integrator loops (`phase_margin_integrator`) | at least 55 deg | 79.8 | 80.6 | 79.2 | transistors |
| Common-mode loop phase margin (`phase_margin_common_mode`) | at least 55 deg | 97.4 | 96.0 | 98.6 | transistors |
| HOLD crossover with its compensation over without it (`hold_compensation`) | at most 0.5 ratio | 0.38 | 0.38 | 0.37 | transistors |
| AMP settling at the end of the window (`amp_settling`) | at least 99.5 % | 99.99 | 99.91 | 100.00 | transistors |
| Bias start-up (`bias_startup`) | at most 10 us | 4.1 | 7.6 | 3.1 | transistors |
| Detector offset, sigma of 30 mismatch samples (`detector_offset`) | at most 3 mV | 1.27 | 1.45 | 1.20 | transistors |
| Detector noise, estimate from `.noise` (`detector_noise`) | at most 300 uVrms | 242 | 213 | 280 | transistors |
| Supply power in calibration, wire excluded, logic included (`supply_power`) | at most 1.5 mW | 1.41 |  |  | transistors and logic |
| Model's sampled amplitude at its tap against the transistors' (`model_amplitude`) | at most 5 % | 0.45 | 0.02 | 0.16 | model |
| Model's tap against the transistors' calibrated tap (`model_tap`) | at most 1 tap | 0 | 0 | 0 | model |
| Model's best-fit time offset against the transistors' sweep (`model_time_offset`) | at most 0.25 taps | 0.12 | 0.13 | 0.12 | model |
| Model's tap from its own coil peak, block decks only (`model_peak`) | at most 1 tap | 0.10 |  |  | model |
| Calibration success over 1,000 model runs, 10 % f_res spread (stretch) (`model_calibration_success`) | at least 99 % | 100.0 | 99.9 | 100.0 | model |
| Error field left once a +50 uT step has settled (`field_nulling`) * | at most 1 % | 0.069 | 0.108 | 0.041 | transistors |
| Loop bandwidth at the sensing tap (`sense_bandwidth`) | at least 100 kHz | 267 | 174 | 408 | transistors |
| Recovery after a +100 uT overload (`overload_recovery`) | at most 20 frames | 7 | 8 | 5 | transistors |
| VOUT's move through HOLD at full scale (`vout_droop`) | at most 1 % | 0.18 | 0.22 | 0.23 | transistors |
| Field noise floor at the sensing tap, estimate from `.noise` (`noise_floor`) | at most 20 pT/rtHz | 34.7 | 36.6 | 35.5 | transistors and model |
| Supply power sensing at zero field, wire excluded, logic included (`sense_power`) | at most 1.5 mW | 1.42 |  |  | transistors and logic |
| Model's per-frame loop gain against the transistors' (`model_loop_gain`) | at most 10 % | 1.5 | 8.5 | 6.4 | model |
| Coil IR drop left in the integrated sample (`coil_cds`) | at most 5 % | 0.007 | 0.041 | 0.104 | transistors |
| Feedback buffer's current into R_loop past full scale (`fb_buffer_full_scale`) | at least 0.5 mA | 0.61 | 0.54 | 0.66 | transistors |
| Feedback buffer's closed-loop peaking (`fb_buffer_peaking`) | at most 1 dB | 0.0 | 0.0 | 0.0 | transistors |
| Logic bench failures against the model (`logic_bench`) | 0 | 0 |  |  | logic |
| Unknown logic outputs after reset (`logic_reset`) | 0 | 0 |  |  | logic |
| Logic setup slack, slow and fast libraries, 5 % derate (`flow_setup_slack`) | at least 0 ns | 1.249 |  |  | logic |
| Logic hold slack, slow and fast libraries, 5 % derate (`flow_hold_slack`) | at least 0 ns | 0.106 |  |  | logic |
| Logic routing and DRC violations (`flow_route`) | 0 | 0 |  |  | logic |

\* That run printed the error's move from the zero-field frames, 0.68, 0.96 and 0.65 %, while the zero-field error had not settled after a MANUAL skip. The figures in the table are the settled error itself, recomputed by the current `apposite_peak/sense.py` from the same run's sense tables.

HOLD's first half, from mid-s1 until CMCLK adds the compensation at s2, runs at unity feedback without it and is not in `phase_margin_calibration`. Its margin is lower, and on the extracted op-amp, loaded as in the analog top, it falls below 55 degrees at tt and ff_hot. That was found by a run outside the project's benches: the opamp_ac deck prints this loop's margin as `pm_hold_open_deg` with the detector's own loads only, without the feedback buffer, R_fb and the coil, and no row judges it.

At every corner the sweep peaks at tap 2, the tap nearest the coil voltage's peak (4.72 ns after the wire current's edge at tt), and the search keeps tap 2. The sense bench then settles a +50 uT step to VOUT = 407 mV at tt (R_loop 814.6 ohm, 8.14 mV per uT, 0.4997 mA in the coil), with a per-frame loop gain of 0.55, 0.41 and 0.68 at tt, ss_cold and ff_hot. Rows not met and parts not built are listed with their reasons and best figures in `signoff/pending`, which `make test` prints: the noise floor (34.7 to 36.6 pT/rtHz against 20), the detector's level-dependent offset at ss_cold, which can make a search under more than the 10 uT calibration field fail, a recalibration under a background that nearly cancels the calibration field, the op-amp's twin orientation, the router inside the op-amp's layout script and the CI's 45 minutes.

The drawn cells pass their own configurations (`signoff run signoff/ota.toml`, `signoff/comparator.toml`, `signoff/cap_bank.toml` in the same run), each with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match.

| Cell | Size | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ota | 260 x 309 um | Phase margin in HOLD at unity feedback, CMCLK high, at least 55 deg | 98.9 | 103.4 | 99.7 |
| comparator | 16.7 x 15.4 um | Decision time at 1 mV, at most 10 ns | 2.27 | 3.22 | 1.84 |
| cap_bank | 159 x 279 um | Calibration gain C1/C2c as the summing node sees it, 3.96 to 4.04 | 3.987 | 3.989 | 3.986 |

![Op-amp](doc/layout_ota.png) ![Comparator](doc/layout_comparator.png) ![Capacitor bank](doc/layout_cap_bank.png)

The tap sweep at each corner, with the model's samples and the calibrated taps, from the channel benches of the same run (`make plots` redraws it from the last `make test`):

![Tap sweep](doc/sweep.png)

The error field after the +50 uT step at each corner, transistors against the loop model from the same run's block decks (the step tables redrawn by the current `apposite_peak/sense.py`, whose model clips VOUT where the feedback buffer's deck finds its largest current, `runs/linearity.rst`):

![Step response](doc/step.png)

`doc/datasheet.rst` is the user guide, with the calibration trace, the sensing curves, the offset samples and the noise terms.

## Use

Two commands cover the work:

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make channel` | Builds the netlists, the logic for d_cosim, the three layouts and the logic's OpenROAD flow, runs the channel bench at tt (a supply ramp, a 16-tap sweep under MANUAL during the 24-frame wait, then the power-on search, with the block decks and the model beside it), prints its figures and draws `build/plots/sweep_tt.png` and `build/plots/calibration_tt.png` | 29.6 minutes from a fresh clone with an empty HOME, beside a whole `make test` on the same cores (the flow takes about 3 minutes and the channel bench about 20 on their own) |
| `make test` | Builds everything from source, runs `signoff run` on every configuration in `signoff/` side by side, runs pytest and prints `signoff/pending` | 77.3 minutes (4636 s) in the CI run of commit 8405cd3 on a fresh clone, beside a linearity run for 60 of them |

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
