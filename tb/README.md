# Thalm logic testbench

The testbench closes every loop of the logic (`rtl/`) around a behavioural phase-domain model of the analog, in Icarus (`iverilog -g2012`). `thalm_model.sv` implements the same equations, with the same parameter names, as the Python model that the `model` bench fits at each corner, so a fitted parameter file runs here unchanged. `thalm_tb.sv` drives the reference, the register port and the scenario, and judges each case. `reset_test.sv` checks that no output of `thalm_ctrl` is unknown during or after reset.

You run everything with `make logic`, which runs the runner's tests, loads the logic into ngspice through d_cosim, and then runs every case and the reset test. The sign-off bench `logic` runs `python3 tb/run.py`, which prints `failures` (cases with at least one missed check) and `unknown_outputs`. The runner exits non-zero when a simulation cannot run: a compile error, a missing or unreadable parameter file, a bench that stops or prints a line it cannot read, or a case that reaches the bench's 2 ms watchdog. A missed check is counted and does not stop the run.

## Model

Time error e at the detector is positive when feedback is late. Each reference period the model computes the natural error from the ring frequency, applies the mux capture, lets the pump move vctrl by the clipped error plus the reset-overlap term, and sets `early` and `in_window`. As on the transistors, `early` is high when feedback leads by more than the arbiter's flip point (e < `arbiter_flip_s` with `arbiter_sense` 1), and low otherwise. The injected edge is delayed by `injection_slope` times the natural edge's lead, clamped at `injection_range_s`, and the delay moves the next period's natural edge:

```
e[k]       = ratio / f(mean vctrl) - tref[k] + carry[k] + shift[k]
shift[k+1] = -injection_slope * clamp(e[k], -injection_range_s, +injection_range_s)
```

The shift is zero in the first period after a restart, and carry is the excess of a reference earlier than `capture_early_s`. The hold switch adds `hold_open_v` when it opens outside the preset, the held vctrl then droops by the leakage, and the hold switch adds `reconnect_v` when it closes. Every restart's starting edge adds `restart_v` to vctrl before the ring's bias starts from it, and the first natural edge after it carries `restart_error_s` as its carry, so the reconnection step, which comes half a period later, reaches the first pair through the ring's lag. The ring runs free, with div3 at a third of its frequency, whenever injection is off or the reference is lost.

| Name | Typical | Meaning |
|---|---|---|
| `ratio` | 12 | ring cycles per reference period |
| `tref_s` | 20e-9 | reference period |
| `fmid_band0_hz`, `band_step` | 330e6, 1.12 | band 0 at `vmid_v`, ratio of adjacent bands |
| `vmid_v`, `kvco_hz_per_v`, `speed` | 0.85, 300e6, 1.0 | ring tuning, and a scale on every ring frequency |
| `icp_a`, `cloop_f` | 150e-6, 5e-12 | pump current and loop capacitor |
| `capture_early_s`, `capture_late_s` | 450e-12, 700e-12 | mux capture window |
| `injection_slope`, `injection_range_s` | 0.2, 100e-12 | move of the next natural edge per second by which the natural edge comes early, and the error at which it stops growing; the plan's 0.2, where the model bench measures 0.031 to 0.051 |
| `bound_s`, `reset_s` | 500e-12, 200e-12 | pump pulse bound and detector reset overlap |
| `pump_mismatch`, `trim_step` | 0.0, 0.012 | untrimmed offset and trim step, as fractions of Icp |
| `arbiter_sense`, `arbiter_flip_s` | 1, 0.0 | sense of `early` (1 when it is high for feedback leading, -1 for feedback lagging) and the error at which it changes, as the arbiter bench prints them (`sense`, `flip_ps`) |
| `window_s` | 100e-12 | lock window half-width |
| `leak_a` | 0.3e-9 | hold leakage |
| `hold_open_v`, `restart_v`, `reconnect_v` | 0.0, 0.0, 0.0 | vctrl steps as the hold switch opens (pump disable included), while the ring restarts with the hold open, and as the hold switch closes |
| `restart_error_s` | 0.0 | first natural edge's error after a restart from the wait at the mux, less the settled error at the same vctrl (negative when that edge is early) |
| `preset_low_v`, `preset_high_v`, `preset_taps` | 0.5, 1.2, 32 | preset string |
| `vctrl_low_v`, `vctrl_high_v` | 0.5, 1.2 | vctrl window |

The model also plays the reference detector. Its timer raises `ref_lost` 2.5 periods after the last reference edge and drops it 0.1 ns after the first returning edge. When a compared natural edge meets no reference edge within the pulse bound, the bound ends its DN pulse. From the second compared pair after a release on, this sets the missed-reference latch, which drains that one bounded pulse from vctrl and clears while `rst_n` is low. At the first pair it sets nothing, and the pair's charge is taken as -`icp_a` x `bound_s` when its reference edge comes, or when the timer fires if none comes. The model counts an error of the restart order (`rst_n` released in the high half of `ref_in` or less than a period after `ring_en`, `cmp_en` high at the starting edge or rising while `ref` is high, the hold switch closed with the pump disabled), and every case must end with none.

## Parameter files

A parameter file holds one `name value` pair a line, in SI units, and `#` starts a comment. Every model name must be present. An unknown name, a repeated name or a value that is not a number stops the run. Lines whose names begin with `bench_` choose the scenario and leave the model unchanged.

| Name | Meaning |
|---|---|
| `bench_case` | `cold_start` (default), `sleep`, `ref_stuck`, `trim_sweep`, `trim_start`, `speed_step`, `override`, `cal_fail`, `restart_residue`, `beyond_bound`, `lost_twice` or `first_pair_loss` |
| `bench_sleep_s` | standby time |
| `bench_expect_lost` | 1 when the wake must report lost lock |
| `bench_stuck_s`, `bench_ref_level` | time and level of a stuck reference |
| `bench_sweep_step`, `bench_sweep_points` | change of `pump_mismatch` between recalibrations, and the number of points |
| `bench_start_error_s` | first error forced at the closing restart (`trim_start`), or the first pair of every closing restart (`lost_twice`), with the restart's own terms included |
| `bench_beyond_s` | lead of the first pair beyond the pulse bound (`beyond_bound`) |
| `bench_speed_step` | factor on `speed` once the loop is locked |

To run one file, for example a fitted parameter set, use `python3 tb/run.py --params FILE --case cold_start`. It compiles once into `build/logic/` and prints the case's figures, among them `cold_lock_us` (enable to lock, in microseconds) and `relock_cycles` (comparisons after the closing restart until the error stays under 50 ps). `cold_lock_us` is not printed when the case never locks. `python3 tb/run.py --cases DIR` runs every parameter file of another folder in place of `tests/cases/logic`. The `sleep` case also prints the wake's first two errors and how long the hold switch was open (`wake_hold_open_us`), which the runner's tests compare with the Python model's relock.

## Pass criteria

| Scenario | Checks |
|---|---|
| every cold start | locked within 20 us, no calibration failure, first error after the closing restart under 300 ps, error after 32 more cycles within 2.5 ps of `arbiter_flip_s`, trim not at -16 or +15, STATUS, BAND, PRESET, TRIM and COUNT read back |
| `sleep` | `locked` held through standby, a restart at the wake; with `bench_expect_lost` 0, no lost lock, locked by the twelfth comparison and error under 50 ps within 12 comparisons; with 1, lost lock reported by the twelfth comparison and lock regained within 60 us |
| `ref_stuck` | reference loss detected within 3 periods, detector and hold stay open until the restart, locked by the twelfth comparison after the return and error under 50 ps within 12, one restart, the preset not applied again, codes kept, reference loss in STATUS |
| `trim_sweep` | at every point: lock cleared by the recalibration and regained, error within 2.5 ps of `arbiter_flip_s`, trim not at a rail |
| `trim_start` | locked within 60 us, no calibration failure, error within 2.5 ps of `arbiter_flip_s`, trim not at a rail |
| `speed_step` | lost lock within 8 comparisons; then either relocked with error within 2.5 ps of `arbiter_flip_s`, or a calibration failure flagged in band 0 |
| `override` | locked with the written codes driven, error under 2.5 ps |
| `cal_fail` | calibration failure flagged within 40 us and in STATUS, lock never reported |
| `restart_residue` | vctrl is set in PARK so that the ring runs fast by half a preset tap plus one count of the 64-cycle window, the worst residue the calibration accepts, and the model adds the restart's steps and first-period error: every cold-start check but the first error, no reference loss. After `bench_sleep_s` of standby the wake starts the same way: no lost lock, locked by the twelfth comparison, no reference loss, error under 50 ps within 12 |
| `beyond_bound` | the first pair after the closing restart is `bench_beyond_s` beyond the bound: every cold-start check but the first error, first pair ended by the bound, second pair inside it, no reference loss |
| `lost_twice` | the reference stops for `bench_stuck_s` in SETTLE, twice, or every closing restart starts at `bench_start_error_s`: calibration failure flagged, STATUS reads bit 3 in state 13, state and restart count unchanged over 1000 cycles, lock never reported, two reference losses |
| `first_pair_loss` | the reference stops high just after the rising edge that enables the detector: loss within 3 periods, caught by the timer with the latch clear and the first DN pulse ended by the bound. After `bench_stuck_s`, locked within 60 us through a new calibration (two restarts in all), no calibration failure, reference loss in STATUS |
| every case | no escape from the capture (except `speed_step`), no restart-order error |

## Results

The figures come from `python3 tb/run.py`, the RTL against the model with the parameters of each file. They are model figures, not transistor figures.

| Case | Scenario | Lock (us) | Relock cycles | First error (ps) | Static error (ps) | Missed checks |
|---|---|---|---|---|---|---|
| `typical` | typical loop | 15.43 | 2 | 67.3 | 0.0 | 0 of 10 |
| `gain_low` | G = 0.11 | 15.43 | 2 | 67.3 | 0.0 | 0 of 10 |
| `gain_high` | G = 0.61 | 15.43 | 2 | 67.3 | 0.0 | 0 of 10 |
| `kvco_low` | 180 MHz/V, 600 MHz midway between taps | 17.05 | 2 | 67.6 | 0.0 | 0 of 10 |
| `kvco_high` | 420 MHz/V, midway between taps | 17.05 | 3 | 156.9 | 0.0 | 0 of 10 |
| `preset_midway` | 300 MHz/V, midway between taps | 17.05 | 4 | -111.0 | 0.0 | 0 of 10 |
| `code_low_end` | lock at code 0.3 of band 0 | 17.05 | 2 | 82.1 | 0.0 | 0 of 10 |
| `code_high_end` | lock at code 30.7 of band 15 | 15.43 | 2 | -57.6 | 0.0 | 0 of 10 |
| `speed_fast` | ring 5 % fast | 15.43 | 1 | -10.3 | 0.0 | 0 of 10 |
| `speed_slow` | ring 5 % slow | 15.43 | 1 | -44.1 | 0.0 | 0 of 10 |
| `sleep_plain` | 100 us standby, 0.3 nA | 15.43 | 2 after the wake | 58.4 at the wake | 0.0 | 0 of 15 |
| `sleep_offset` | 100 us standby, 40 mV droop, G = 0.11 | 15.43 | lost lock at cycle 12 | 395.7 at the wake | 0.0 | 0 of 14 |
| `ref_stuck_high` | reference high for 20 us | 15.43 | 5 after the return | 158.4 at the return | 0.0 | 0 of 19 |
| `ref_stuck_low` | reference low for 20 us | 15.43 | 5 after the return | 158.4 at the return | 0.0 | 0 of 19 |
| `trim_up` | untrimmed -30 to +30 ps | 15.43 | | | 0.0 to 2.0 | 0 of 34 |
| `trim_down` | untrimmed +30 to -30 ps | 15.43 | | | 0.0 to 2.0 | 0 of 34 |
| `trim_start_late` | closed 700 ps slow, +20 ps untrimmed | 16.07 | | 700 | 0.8 | 0 of 7 |
| `trim_start_early` | closed 700 ps fast, -20 ps untrimmed | 25.35 | | -700 | 1.6 | 0 of 7 |
| `lock_loss_step` | 2 % fast after lock, within the tuning | 15.43 | lost lock at 4, relocked in band 5 | 67.3 | 0.0 | 0 of 11 |
| `window_end_fast` | 5 % fast after lock at the bottom of band 0 | 17.05 | reference loss at the next pair, failure flagged | 82.1 | 0.0 | 0 of 11 |
| `override` | codes written by the host | 4.15 | | | under 2.5 | 0 of 5 |
| `cal_fail` | ring too slow in every band | | | | | 0 of 5 |
| `restart_residue_tt` | tt fit, residue -205.2 ps, reconnection +2.5 mV | 15.43 | 4 after the wake | -212.7, and at the wake | 1.6 | 0 of 18 |
| `restart_residue_ss` | ss fit, residue -187.4 ps, reconnection +1.4 mV | 15.43 | 4 after the wake | -190.8, and at the wake | 0.1 | 0 of 18 |
| `restart_residue_ff` | ff fit, residue -216.6 ps, reconnection +9.1 mV | 15.43 | 5 after the wake | -247.2, and at the wake | 0.3 | 0 of 18 |
| `restart_residue_cold` | slow and cold fit, residue -221.2 ps, reconnection +5.4 mV | 17.05 | 7 after the wake | -240.6, and at the wake | -0.5 | 0 of 18 |
| `restart_residue_hot` | fast and hot fit, residue -184.9 ps, reconnection -7.1 mV | 15.43 | 2 after the wake | -167.4, and at the wake | 0.8 | 0 of 18 |
| `beyond_bound_tt` | tt fit, bound 784.9 ps, its window 539 ps | 15.43 | | -569.0, then -340.3 | 1.6 | 0 of 14 |
| `beyond_bound_ss` | ss fit, bound 906.0 ps, its window 578 ps | 15.43 | | -608.0, then -379.1 | 0.1 | 0 of 14 |
| `beyond_bound_ff` | ff fit, bound 687.3 ps, its window 492 ps | 15.43 | | -522.0, then -345.1 | 0.3 | 0 of 14 |
| `beyond_bound_cold` | slow and cold fit, bound 1167.6 ps, its window 860 ps | 17.05 | | -890.0, then -684.8 | -0.5 | 0 of 14 |
| `beyond_bound_hot` | fast and hot fit, bound 580.5 ps, its window 346 ps | 15.43 | | -376.0, then -58.2 | 0.8 | 0 of 14 |
| `lost_twice` | reference stopped for 2 us in SETTLE, twice | | | | | 0 of 10 |
| `lost_twice_fast` | every closing restart 680 ps fast, bound 500 ps | | | | | 0 of 11 |
| `first_pair_loss` | reference stopped high before the first compared pair | | | | | 0 of 9 |

The fitted cases (`restart_residue_*` and `beyond_bound_*`) take every model parameter from the `model` bench at their corner, the arbiter's sense and flip point from the `arbiter` bench at the same corner, and the capture window from the `capture` bench (`w_early_ps` and `w_late_ps`). The trim search ends where the arbiter's decision changes, within 1 ps of zero on the transistors. The fitted `capture_early_s` is how far sel rises ahead of the natural edge, not the measured window, and `capture_late_s` is not fitted. Each file names its runs. The residue is the frequency of half a preset tap plus one count, converted to an error at the corner's ring, and the first error adds the share of the reconnection step that the ring's lag passes. The reconnection step is negative fast and hot, so there the first pair is less fast than the residue.

No case misses. The other cases take the arbiter's sense and flip point at tt. The `beyond_bound_*` cases place the first pair just beyond the bound's window (`bound_window_s`), which is shorter than the bound itself. The far-start case on the fast side locks only after a fresh calibration, because a ring 700 ps fast is still more than the bound fast at the second pair, which sets the missed-reference latch, so its lock time (25.35 us) is over the cold-start row. The reset test reports `unknown_outputs = 0`.

### With the transistors' restart terms

Every case was also run from a copy of `tests/cases/logic` in which the four restart terms were replaced by transistor figures (`restart_error_s` -324e-12 from the loop bench's restart at ss, and at tt `hold_open_v` -7.6e-3, `restart_v` 1.4e-3 and `reconnect_v` 5.6e-3), with `python3 tb/run.py --cases DIR`. The fitted cases take these in place of their own reconnection step. 18 of the 35 cases pass.

| Cases | Missed checks | First error after the closing restart (ps) |
|---|---|---|
| `typical`, `gain_low`, `gain_high`, `lock_loss_step`, `sleep_plain`, `sleep_offset`, `ref_stuck_high`, `ref_stuck_low`, `trim_up`, `trim_down` | first error under 300 ps | -311.4 (-311.2 in `sleep_offset`) |
| `code_low_end`, `window_end_fast` | first error under 300 ps | -310.1 |
| `code_high_end`, `preset_midway`, `speed_fast`, `speed_slow` | first error under 300 ps | -381.7, -489.8, -391.3, -425.7 |
| `lost_twice_fast` | 6 of 11: no reference loss, lock reached, no calibration failure | -680 forced |

The cold starts miss only their first-error check. Each still locks within 20 us, and the wakes of `sleep_plain` and `ref_stuck_*` settle under 50 ps in 5 and 6 comparisons, against 2 and 5 with the terms at 0. In `lost_twice_fast` the forced first error of -680 ps is now mostly the restart's own error, which leaves the second period, so the second pair falls inside the bound's window, no latch is set and the loop locks. The case then no longer reaches the twice-lost path that it is meant to test. The `restart_residue_*` cases pass with first errors of -561 to -618 ps, beyond the bound's window, and the `beyond_bound_*` cases pass with second pairs of -325 to +209 ps.

Not covered here: starting errors beyond 700 ps on the slow side, and preset settling, which the model takes as instant.

## Co-simulation

`cosim/thalm_cosim.sv` wraps `thalm_ctrl` for ngspice's d_cosim with Icarus. It has a timescale, scalar ports (inputs first, then outputs, in the order below) and no register port. Plusargs `+band=N`, `+code=N` and `+trim=N` write the override registers after `por_n` rises, then it sets enable. Compile it with the start-up waits you want, for example:

```
iverilog -g2012 -s thalm_cosim -Pthalm_cosim.BIAS_CYCLES=4 -o build/logic/cosim.vvp rtl/*.sv tb/cosim/thalm_cosim.sv
```

Then instantiate it behind bridges, with the inputs in the first bracket and the outputs in the second:

```
aadc [ref_a por_a div3_a early_a window_a lost_a] [ref_d por_d div3_d early_d window_d lost_d] to_digital
alogic [ref_d por_d div3_d early_d window_d lost_d]
+ [b3 b2 b1 b0 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 bias_d ring_d inj_d rstn_d cmp_d pump_d hold_d preset_d locked_d]
+ null thalm
.model thalm d_cosim simulation="ivlng" sim_args=["build/logic/cosim.vvp" "+band=10" "+code=16" "+trim=0"] delay=10p
```

Each logic output that reaches a transistor input goes through a `dac_bridge` and then a kit buffer (`sky130_fd_sc_hd__buf_2`), as the benches drive the codes. `cosim/cosim_check.sp` is the smallest such deck: `python3 tb/run.py --cosim` runs it and checks that `bias_en` rises after the register writes, `ring_en` and `preset_en` follow 4 cycles later, and the band outputs read 10.
