# apposite-peak

apposite-peak is the peak-sampling read-out channel for the magnetoimpedance (MI) head of an implantable magnetomyography chip, designed on SKY130 at 1.8 V. A current edge excites the head's wire, and a transmission gate samples the damped ring that the coil picks up. One tap of a 16-stage delay line times the sample. At power-on the channel finds, by itself, the tap nearest the peak of the induced voltage. The technique is the automatic loop-gain enhancement of *An Automatic Loop Gain Enhancement Technique in Magnetoimpedance-Based Magnetometer* (Akita et al., IEEE Journal of Solid-State Circuits, 2022), Section II-C. With the field held constant, the amplifier holds the difference between the samples at successive taps, the comparator gives its sign, and the search steps the tap from zero until that sign first turns negative.

Every analog block is a transistor-level schematic on the kit's devices, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator.

## Block diagram

```
 CLK 16 MHz ─► mi_logic ──FIRE──┬──► wire_driver ──WIRE──► MI head (testbench) ──COIL_P/N──┐
 RST_N ──────►  (d_cosim)       │                                                        │
 MANUAL, ────►                  └──► delay_line ─16 taps─► tap_mux ─► SMPL, SMPL_B        │
 TAP_SET[3:0]    │  ▲                              ▲ TAP[3:0]          │                  ▼
                 │  │ COMP                         │                   └──────► sampler (C1, C0, C2, C2c)
                 │  └─────────── comparator ◄───── ota ◄──────────────────────────────────┘
                 └── SW, HOLD, AMP, RST2, POL, STROBE, CE, CMCLK ──► sampler, ota, comparator
```

The logic divides the 16 MHz clock by eight into a 500 ns frame of eight 62.5 ns slots, so the wire is pulsed at 2 MHz. A calibration step takes a pair of frames. Frame A samples tap k with POL low after C2c is reset, and frame B samples tap k+1 with POL high, so the op-amp's output holds G (Vs(k+1) - Vs(k)) with G = C1/C2c = 4. COMP is 1 while the samples still rise.

## Results

The figures below come from the schematics with junction areas and estimated wire loads. Each names the run that made it.

All figures come from one run of `make test` on a fresh clone, which runs `signoff run signoff/mi_channel.toml` at the three corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). Each figure names the bench of that run that printed it. Where a row sweeps supply (1.62, 1.8, 1.98 V) and temperature (0, 27, 70 C), the figure is the worst over that sweep at the corner.

| Specification row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Calibrated tap against the induced-voltage peak (`cal_peak_error_taps`) | at most 1 tap | 0.17 | 1.13 | 0.07 | channel | met at tt and ff_hot, missed at ss_cold |
| Calibrated tap against the sweep's peak (`tap_error`) | at most 1 tap | 0 | 1 | 0 | channel | met |
| Tap 0 ahead of the coil voltage's peak (`tap0_lead_taps`, the project's own row) | at least 1 tap | 2.15 | 1.85 | 2.04 | channel | met |
| Supply power, wire excluded, logic's 40 uW budget added (`power_mw`) | at most 1.5 mW at tt | 1.14 | | | channel | met |
| Tap step (`step_ns`) | 1.0 to 2.0 ns | 1.30 to 1.50 | 1.34 to 1.52 | 1.28 to 1.53 | taps | met |
| Op-amp phase margin, calibration loops (`pm_cal_deg`) | at least 55 deg | 80.1 | 83.1 | 77.1 | opamp_ac | met |
| Op-amp phase margin, integrator loops (`pm_int_deg`) | at least 55 deg | 81.4 | 84.3 | 78.8 | opamp_ac | met |
| Common-mode loop phase margin (`pm_cm_deg`) | at least 55 deg | 101.3 | 102.4 | 100.6 | opamp_ac | met |
| Bias start-up, worse of a 1 us ramp and a start from zero current (`settle_us`) | at most 10 us | 4.11 | 4.17 | 3.36 | startup | met |
| Detector offset, sigma of 30 mismatch samples (`offset_mv`) | at most 3 mV | 0.98 | 0.99 | 1.13 | offset | met |
| Detector noise, estimate from `.noise` (`noise_uv`) | at most 300 uVrms | 371 | 290 | 454 | noise | missed at tt and ff_hot |
| Model against transistors | 5 %, 1 tap | | | | channel | the model is not built yet |

At every corner the sweep peaks at tap 2, the tap nearest the coil voltage's peak (4.72 ns after the wire current's edge), and the search keeps tap 2 at tt and ff_hot. At ss_cold the samples at taps 2 and 3 differ by 0.24 mV, and the search keeps tap 3 (`runs/calibration_peak.rst`).

The tap sweep and the calibrated tap at tt, from `make channel`:

![Tap sweep at tt](doc/sweep_tt.png)

Rows that are not met yet, and every part of the specification not built yet, are listed with their reasons and best figures in `signoff/pending`, which `make test` prints.

## Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make channel` | Builds the netlists and the logic, runs the channel bench at tt (a supply ramp, a 16-tap sweep under MANUAL during the 24-frame wait, then the power-on search), prints its figures and writes `doc/sweep_tt.png` |
| `make test` | Builds everything from source, runs `signoff run` on every configuration in `signoff/`, runs pytest and prints `signoff/pending` |

`.ci/run` installs the packages that these need and runs `make test`.

The project needs these tools on the PATH: ngspice with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, and `signoff`. `signoff` is the sign-off tool that judges every bench against the specification's limits in `signoff/mi_channel.limits.toml`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` alone means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |
| VDD_DRV | supply | Supply of the wire driver's last stage, equal to VDD |
| CLK | input | 16 MHz clock |
| RST_N | input | Active-low reset, restarts the wait and the search |
| IBIAS | input | 10 uA into the pin, sets the delay line's tap step |
| MANUAL | input | Selects TAP_SET in place of the calibrated tap outside the search |
| TAP_SET[3:0] | input | Tap for sweeps |
| WIRE | output | Wire current to the MI head |
| COIL_P, COIL_N | input | Coil of the MI head, held at VCM through 20 kohm each |
| TAP[3:0] | output | Tap in use |
| CAL_DONE, CAL_FAIL | output | Search finished, and search ended at tap 15 without a peak |
| VOUT_P, VOUT_N | output | Op-amp outputs |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, netlisted by `make netlist` |
| `spice/` | Upper levels as SPICE: `delay_line`, `sampler`, `mi_channel` |
| `rtl/` | `mi_logic.sv` and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the MI head model, `mi_head.spice` |
| `apposite_peak/` | Python measurements, the channel bench and plots |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | pytest tests, search cases and planted faults |
| `doc/` | Datasheet, design review, design failures and plots |
| `runs/` | Records of CPU time and of attempts at missed limits |
