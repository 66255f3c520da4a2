# Thalm

Thalm is a multiplying delay-locked loop (MDLL) for SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). From a 50 MHz reference it makes 600 MHz (N = 12) and, from the same divider, a 200 MHz clock with a true 50% duty cycle, both into 0.2 pF. It clocks a burst-mode, half-rate serial transmitter whose lanes sleep between bursts, so Thalm keeps its codes through standby and relocks within a few reference cycles.

A five-stage current-starved ring runs at 600 MHz. Its first stage is an inverting 2:1 mux that, once every twelve ring cycles, passes the reference edge in place of the ring's own edge, so phase error never builds up for longer than one reference period. A NAND phase-frequency detector compares the reference with the ring's natural edge in the same window, and a cascoded current-steering charge pump on a single 5 pF capacitor trims the ring's delay until the two coincide. A TSPC divide-by-three on both clock edges, then a divide-by-four, give the 200 MHz output and generate the mux select at ring rate. Logic on the reference clock searches band and preset with injection off, closes the loop through a restart, trims the pump offset, detects lock by phase and parks the loop in standby with its codes held.

```
ref_in -> refbuf --+-----------------------------------> ring.ref
 (band-switched    |   refdet -> ref_lost, ref_ok        ring (mux + 4 starved stages, 4-bit cap bank)
  ring-stage copy) |     ^ miss                            | n0                    | n4
                   |     |                               tapbuf                    +--> divider (sel rise)
                   |     |                           +-----+------+                |
                   |     |                        divider       buffer -> clk600   |
                   |     |     inj_en & ref_ok -> (div3, fb, sel)                  |
                   |     |                           | div3 -> buffer -> clk200    |
                   |     |                           | sel -> ring.sel, fbgate     |
                   +-> refgate(cmp_on) -> pfd (pulse bound) <- fbgate(n4, sel, cmp_on)
                       cmpsync: cmp_on = cmp_en retimed to ref's low half
                                           | up/dn    arbiter -> early   lockwin -> in_window
                      pump_en & ref_ok -> pump (trim) -> hold (hold_n & ref_ok) -> vctrl on cloop <- preset DAC
                                         bias (beta multiplier), starve (ring and refbuf starving bias)
```

## Results

Each figure names the run that made it and whether it comes from the extracted layout, the schematic or the model. The ring is drawn (`doc/ring_layout.rst`), so every transistor bench and the closed loop simulate its extracted layout, capacitance only, with the other blocks as schematics with estimated wire loads; those figures are marked "extracted ring". Model figures come from the model fitted at each corner to those benches. Random jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient. Rows not yet met or not yet built are listed in `signoff/pending`.

| Row | Specification | Figure (worst corner) | Source and run |
|---|---|---|---|
| Range, lowest band | at most 450 MHz | 419.6 MHz (ff) | extracted ring, ring bench at tt, ss and ff (CI) |
| Range, highest band | at least 660 MHz | 730.3 MHz (ss); 752.5 MHz at ss_cold | extracted ring, ring bench of `signoff/thalm.toml` and `signoff/ring.toml` (CI) |
| Adjacent band overlap | at least 10 % | 70.1 % (ss) | extracted ring, ring bench (CI) |
| Band and preset kept over temperature (own row) | lock point 50 mV inside the window | 67.3 mV to spare (ff) | extracted ring, frozen bench (CI) |
| Range at the crossings (own rows) | 450 and 660 MHz | 206.8 to 752.4 MHz slow and cold, 386.5 to 994.7 MHz fast and hot at 1.71 V | extracted ring, frozen bench (CI) |
| Range with passives against transistors | 450 and 660 MHz | 339.4 to 793.7 MHz (ss, low passives), 257.9 to 1055.7 MHz (ff, high passives) | extracted ring, `make crossings` on 23 December 2026, outside CI (`doc/crossings.rst`) |
| Divide-by-three duty, mean +/- 3 sigma | 48 to 52 % | 50.32 to 51.26 % (ss); 49.29 to 51.02 % at the crossings | extracted ring, divider bench, 20 mismatch samples a corner (CI) |
| 600 MHz duty, mean +/- 3 sigma (own row) | 47 to 53 % | 50.61 to 52.97 % (ss); 47.98 % slow and cold, 52.67 % fast and hot | extracted ring, divider bench, 20 samples (CI) |
| Static phase error after trim | at most 20 ps | 11.41 ps (ss); 10.28 (tt), 10.16 (ff) | extracted ring, pfd_pump bench, 10 mismatch samples a corner, the trim searched as pump_trim searches it on the bench's own arbiter (CI) |
| Static phase error after trim at the crossings (own rows) | at most 20 ps | 10.05 ps slow and cold, 9.56 ps fast and hot at 1.71 V | extracted ring, pfd_pump bench, the same 10 samples (CI) |
| Cold start on each corner's fit misses no check of the logic bench (own row) | 0 | 0 at tt, ss and ff, trim off its rails | model with the arbiter's measured decision, through the logic's own bench (CI) |
| Lock on transistors | locked | locked at tt, ss and ff: twelve cycles in every period, every error of the measured window under 50 ps. The window's errors run from 0.5 to 0.7 ps at tt, 1.5 to 1.7 ps at ss and 0.5 to 0.9 ps at ff | extracted ring, loop bench: the transistor run starts from the open-loop lock point with refdet's timer empty and the trim of the logic's search, window of pairs 5 to 14 (CI) |
| Settled window (own row) | first window error within 3 ps of its settled error | 0.45 ps (ff); 0.19 ps (tt), 0.25 ps (ss) | extracted ring, loop bench, pairs 5 to 14 of the transistor run (CI) |
| Reference spur | at most -35 dBc | -35.49 dBc (ss); -42.52 (tt), -47.41 (ff) | extracted ring, loop bench at the trim that the logic's search reaches on the corner's fit (-1, +3 and -4), the twelve cycle times of clk600 over pairs 5 to 14, where every detector error lies within 0.5 ps of its settled one: the cycle that holds the injected edge is 9.4 ps short of the mean at tt, 21.7 ps at ss and 2.1 ps at ff, the seventh counted from it 2.7, 4.6 and 2.0 ps long, each within 0.28 ps from period to period (CI, read from its transistor runs' clk600) |
| Power at typical | at most 8 mW | 4.31 mW with both outputs into 0.2 pF | extracted ring, loop bench at tt, pairs 5 to 14 (CI) |
| Model against transistors, phase step | at most 20 % | 13.59 % (ss); 8.14 % (tt), 8.76 % (ff) | model against the extracted ring, loop bench, errors and natural intervals after a 60 ps step from lock at pair 15 (CI) |
| Relock after 100 us of standby | at most 12 cycles | 3 cycles (ss); 2 (tt, ff), counted from the first comparison after the wake, which follows the write that clears sleep by 5 reference cycles. Counted from that write, the wake takes 8 cycles at ss and 7 at tt and ff, over the 6 of the stretch row | model fitted at each corner to the benches on the extracted ring, with the first-period error and hold steps of its own restart runs, the first period run half on the held vctrl (CI) |
| Restart from the wait at the mux (own rows) | first period within 300 ps of the settled one | 217.9 ps (tt); 186.3 (ss), 209.6 (ff), 156.9 slow and cold, 167.9 fast and hot | extracted ring, loop open: the loop bench's restart at tt, ss and ff, the restart bench at the crossings (CI) |
| Loop capacitor droop over 100 us of standby (own rows) | within 6 mV (0.3 nA on 5 pF) | 2.48 mV fast and hot at 1.71 V; 1.93 mV (ss) | model's equation on the leakage of the hold bench over 0.5 to 1.2 V, loop capacitor alone, schematic (CI) |
| Wake on transistors, pump pulse and relock (own rows) | at most 1 ns, at most 12 cycles | 0.393 ns (ss) and 3 cycles (ff) after 0.46 us of standby; the model's first error 20.3, 10.0 and 26.0 ps from the transistors' at tt, ss and ff, missed at ff against 25 ps | extracted ring, wake bench of `bench/long.toml`, outside CI (`doc/long_runs.rst`) |
| Cold start with band search | at most 20 us | 15.43 us (tt) | model, through the logic's own bench (CI) |
| Integrated jitter, 10 kHz to 25 MHz | at most 10 ps | 1.45 ps (tt), an estimate | model fitted to the extracted ring (CI) |
| Logic bench failures, reset test | 0, 0 | 0, 0 | RTL against the model in Icarus (CI) |
| Mux path skew (own row) | at most 8 ps | 6.11 ps (ss); 7.54 ps fast and hot at 1.71 V; 9.73 ps slow and cold, missed | extracted ring, paths bench (CI) |
| Early capture window (own row) | at least 400 ps | 337.1 ps (ff), missed; 396.9 ps (tt), 382.7 ps (ss) | extracted ring, capture bench (CI) |
| Detector enable, runt on refgate (own row) | at most 100 mV | 0.76 mV (worst of the corners and crossings) | extracted ring, cmpsync bench (CI) |
| Fast first pair after a release (own rows) | no flag on the first pair, a flag on the second | met at tt, ss, ff and both crossings | extracted ring, pfd_bound bench (CI) |
| Routing, slack at slow and fast corners | no violation, no negative slack | 0 violations; 0.576 ns (slow), 0.180 ns (fast) | routed logic with OpenRCX parasitics, the kit's stock OpenROAD flow (flow bench, CI; `doc/logic_flow.rst`) |

CI means the last clean-clone run of `.ci/run` on this machine, of this tree but for its documents and the captions of its pictures, on 25 December 2026 (make check 3755 s and 479.6 CPU-minutes on 8 cores with nothing beside it). In it `signoff run signoff/ring.toml` ended SIGNOFF PASS and `signoff run signoff/thalm.toml` ended SIGNOFF OPEN: every failing item was on the pending list, and every fault was caught. It runs every bench at tt (1.80 V, 25 C), ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low), the crossing rows slow and cold (ss, 1.71 V, -40 C) and fast and hot at low supply (ff, 1.71 V, 125 C), with 20 fixed-seed mismatch samples for the duty rows and 10 for the static error, at the corners and at both crossings. Its report is `build/signoff/thalm/spec/table.md`. The reference-stop run is recorded in `doc/long_runs.rst`, the passive crossings in `doc/crossings.rst`, the ring's temperature design in `doc/ring_bias.rst`, the model in `doc/model.rst`, the time-step checks in `doc/loop_time_step.rst`, and each design failure with its cause and fix under `doc/failures/`.

![Ring tuning by band at tt, extracted ring, ring bench of the CI run](doc/tuning_tt.png)

![Ring layout, drawn by layout/ring.py](doc/ring_layout.png)

![Phase noise by source at tt, model fitted to the extracted ring (estimate, CI)](doc/model_phase_noise_tt.png)

![Model against transistors on the reference step at tt, loop bench on the extracted ring (CI)](doc/model_step_tt.png)

![Lock at tt: the co-simulated settling run of make long from the preset (behavioural ring, tapbuf and divider), and the loop bench's transistor run with its measured window on the extracted ring (CI)](doc/lock_tt.png)

## Ports

The top subcircuit `thalm` (`circuit/thalm.spice`) only wires the blocks. Codes and controls come from the logic's registers (`rtl/`), which enter the transistor decks through kit buffers (`sky130_fd_sc_hd__buf_2`).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V +/- 5% |
| ref_in | in | 50 MHz reference; refbuf inverts it, so the injected edge is the falling edge of ref_in |
| clk600, clk200 | out | 600 MHz and 200 MHz outputs, each into 0.2 pF |
| band3..band0 | in | ring band, 15 fastest; also switches refbuf's copy of a ring stage |
| code4..code0 | in | preset tap, 0.5 V + code x 22.6 mV at 1.8 V |
| trim4..trim0 | in | two's complement trim of the UP current, 1.2% of Icp a step |
| bias_en, ring_en | in | bias and ring enables; ring_en low holds the mux output low |
| inj_en | in | injection enable; low lets the ring run free for counting |
| rst_n | in | divider reset, retimed on clk's rising edge about 1 ns after ref_in rises, so it must rise in ref_in's low half; low holds sel high so the ring waits for the next reference edge, and clears the missed-reference latch |
| cmp_en | in | gates both detector inputs; it takes effect once ref is low (cmpsync), so a rise while ref is still high passes no false edge |
| pump_en, hold_n | in | pump enable and hold switch (high closes it) |
| preset_en | in | connects the preset DAC to vctrl |
| early, in_window, ref_lost | out | arbiter decision (high when the feedback edge reached the detector first, by more than the arbiter's flip point), lock window and reference loss, to the logic |
| vctrl | inout | the loop capacitor node, for probing |

## Restart and reference loss

The loop is closed by a restart. The logic makes it in the order below, and the settling and wake runs of `make long` co-simulate the logic to make the same restart. With rst_n low and inj_en high, sel is held high and the ring waits at the mux with its output following the reference. The logic raises rst_n on a falling edge of ref_in and pump_en on the rising edge after it, half a reference period before the injected edge. The divider retimes the release on clk's rising edge, which follows that rising edge of ref_in by about 1 ns, so rst_n must reach the divider in the low half of ref_in. A release on either reference edge still starts the count on the same ring edge. The injected edge starts the ring. cmp_en and hold_n rise on the next rising edge of ref_in, so that the first pair the detector sees is the next reference edge and the first natural edge. ref is still high for refbuf's delay at that moment, so cmpsync passes cmp_en to both gates only once ref has fallen. Raise ring_en at least one reference period before the release, because the ring runs slow for its first few nanoseconds.

Every detector pulse ends at a bound timed from the bias (its window, from the detector's latch to the expiry, is about 540 ps at tt and never under 300 ps at any corner or crossing), whatever the reference, the ring and sel do. When the bound ends a DN pulse with no reference edge, the missed-reference latch sets ref_lost. The latch is armed only once the first gated reference pulse after a release has ended, because the first pair after a restart carries the calibration's residue and the reconnection step and can lead by more than the bound. The bound still ends that first pulse, and refdet's timer (2 to 3 reference periods) still flags a reference that stops before the first pair. ref_lost opens the hold switch, stops the pump and takes injection off without a clock, so the ring runs free on the held vctrl and both outputs clock again. A reference stuck while injection is on holds the ring at the mux, so no natural edge reaches the detector: in the transistor run at tt refdet's timer set ref_lost 50.3 ns after the last edge and clk600 stopped for 33.3 ns first (`make recover`, recorded in `doc/long_runs.rst`). When the reference is back, the logic wakes through the same restart with its codes kept, and the calibration preset is not applied again. A cold start that loses the reference twice while the loop closes reports a failed calibration instead of searching again.

Standby keeps the bias on. The hold switch's guard follows the pump's buffer, which needs the bias, so with the bias off the guard drifts toward the supply and leaks into the loop capacitor (microamps at 125 C). With the bias on, neither enable kicks vctrl when it rises: ring_en moves it by at most 0.038 mV and preset_en by at most 0.54 mV at tt, ss, ff and fast and hot at 1.71 V, in a run of the top with vctrl on the loop capacitor (`make long`, bench enable_kick, schematic, recorded in `doc/long_runs.rst`; design review, finding Z4).

## Use

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Icarus Verilog with ngspice's d_cosim support, Yosys, Python 3 with pip, a Python with KLayout's module in `$PYTHON_EXE` (the ring's layout script), Magic and Netgen (which signoff runs for DRC, LVS and extraction), and `signoff`, the project's sign-off tool. The project writes no checks of its own for what signoff judges. Only a run that ends SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make loop CORNER=tt     # closed loop at one corner (tt, ss or ff): the model's fit, two open-loop restarts, then the trimmed transistor run from lock with a phase step
make check              # tests of the measurement code and the logic runner, then signoff run on each configuration
```

Both commands install the Python packages that the scripts import on first use. `make check` is also what CI runs, and `.ci/run` prints the CPU time of the whole run and of each bench.

| Command | What it does |
|---|---|
| `make flow` | the logic through the kit's stock OpenROAD flow, timed at the slow and fast corners (`doc/logic_flow.rst`) |
| `make datasheet` | writes `doc/datasheet.md` from the last sign-off run (`make check` first) |
| `make layout` | draws the ring (`build/layout/ring.gds`), extracts it and prints each ring node's wiring capacitance |
| `make benches CORNER=ss` | every block bench at one corner |
| `make model CORNER=tt` | fits the phase-domain model at one corner and prints relock, cold start and jitter |
| `make relock STANDBY=100us CORNER=tt` | replays the wake on the fit of `make model` after any standby time |
| `make logic` | the logic's testbench around the model, the reset test and the d_cosim check |
| `make long` | runs too long for sign-off (the reference stop, the enables' kick on vctrl, the wake and the settling run from the preset with the logic co-simulated) at tt, ss and ff, recorded in `doc/long_runs.rst` |
| `make recover` | the logic's recoveries on transistors with the logic co-simulated at tt, or at `RECOVER_CORNERS` (a reference stopped for 2 us, a phase jump that loses lock), recorded in `doc/long_runs.rst` |
| `make plots` | the tuning, lock and layout pictures from `make benches`, `make loop` and the settling run of `make long` at tt |
| `make crossings` | the ring, divider, capture, paths and arbiter benches with passives against transistors, recorded in `doc/crossings.rst` |
| `make dev-loop TRANSISTOR=ring,divider` | the loop with the named blocks on transistors and the rest behavioural |
| `python3 bench/crossings.py ring --process ss --res low --cap low --vdd 1.71 --temp 125` | a bench at a crossing that the corners can't express |

## Known issues

The kit's KLayout deck `sky130A.lydrc`, with its front-end rules switched on (they are off as installed) and run on the drawn ring from a scratch copy, reports the items below, which `signoff` does not. None of them has been worked on yet.

| Item | Count | Where |
|---|---|---|
| `ring:drc:ring/capm.10` | 1290 | The twenty band capacitors' MIM plates run over the stages and cross diffusion and tap edges (ten cross n-well edges too), and one of the bias's two filter capacitors crosses an n-well edge. The rule forbids a plate to straddle any of them. |
| `ring:drc:ring/licon.7` | 16 | The sixteen resistor-head contacts (0.19 um wide) of the starving bias. The deck applies the tap enclosure rule to every contact that is not 0.17 um wide, and these contacts lie on poly, not tap. |
| `ring:drc:ring/capm.3` | 5 | Metal 2 edges 0.1 um from a MIM plate's edge, under the band capacitors. The deck asks for metal 2 around the plate, whose bottom plate here is metal 3. |
| `ring:drc:ring/capm.8` | 1 | A metal 1 to metal 2 via within 0.14 um of a MIM plate's edge, at (33.6, 3.0) um. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `thalm`, which only wires them |
| `bench/` | ngspice testbenches of the blocks, and `loop.py`, the closed-loop runs |
| `layout/` | the ring's klayout.db drawing script and the script of its picture |
| `bench/dev/` | behavioural stand-ins with the blocks' ports, for the settling run of `make long` and the development loop |
| `model/` | the phase-domain model, its block measurements and its plots |
| `rtl/`, `tb/` | the SystemVerilog logic, and its testbench around the model |
| `flow/` | the logic's flow configuration and constraints, and the script that runs and times it |
| `measure/` | edge-time, phase-noise and path measurements, with tests in `tests/` |
| `tools/` | CI helpers and the datasheet's generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, design notes and notes on design failures |

## Still open

Every item below stands in `signoff/pending` with its figure and reason.

- The early capture window is 337 to 397 ps on the extracted ring against the project's own 400 ps, at the corners and at every crossing, so a natural edge 400 ps late is not injected cleanly (slow_start). Three attempts are recorded.
- The pump trim's range runs out in three of pfd_pump's 50 samples: the search, on each sample's own arbiter, ends at +15 in ss samples 3 and 7 and in sample 3 fast and hot at 1.71 V (static error 9.1 to 11.4 ps), which the logic reports as a failed calibration. The arbiter's flip point spreads from -9.75 to +10.25 ps over the samples, and the wider trim waits for the spur calibration.
- The path skew reads 9.73 ps slow and cold on the extracted ring, against the project's own 8 ps. The excess is in the mux, where the reference path is charged only after sel rises, and three attempts in refbuf and the gates could not lift it without pushing fast and hot over 8 ps.
- A lost reference moves vctrl 31 to 33 mV against the project's own 5 mV, and one bounded pulse is the floor.
- The transistor wake has run at tt, ss and ff after 0.46 us with the ring stopped (longest pump pulse 0.393 ns, relock within 3 cycles), and the model's first wake error lies 20.3, 10.0 and 26.0 ps from the transistors', 1.0 ps over the project's 25 ps at ff after three attempts. The restart bench stops the ring for 40 ns, the wake for 0.46 us, and the off band plates have no DC level.
- The logic's recoveries have run on transistors with the logic co-simulated: the loss of lock at tt, ss and ff (relock in 3, 4 and 3 cycles) and a reference stopped for 100 ns and for 2 us at tt (relock in 1 cycle), in which clk600 stops for 33 ns while refdet's timer runs and then runs free within 0.32 % of its locked frequency. The reference stop has not run at ss or ff, and recalibration after two failed wakes has not run on transistors.
- The settling run from the preset code with a phase error runs in `make long` (bench `settle`), not beside the transistor run in CI, so the three settling rows are not measured there yet.
- make check took 3755 s and 480 CPU-minutes on the extracted ring in the last run, over the 60 minutes on 8 cores and the 150 CPU-minutes that a 2-core machine allows; the loop (113), pfd_pump (109) and the model (78) take the most.
- One mismatch sample of pfd_pump (ss, sample 2) reaches another pump operating point under ngspice's KLU solver (335.5 ps static error, against 1.90 ps under the sparse solver that the deck benches keep). Which state a part takes from power-up has not been simulated.

Limits of the benches, under which no row fails:

- The pump bench (pfd_pump) and the capture testbench pick their own band by interpolating between bands 0 and 15 (geometrically in the pump bench, linearly in period in the capture testbench), and the bank follows neither exactly. At tt the pump bench measures the static error in band 9 where the logic's search picks band 11, and the capture testbench inside the model bench measures W one band (tt) and two bands (ff) above the loop's band (design failure note "Pump bench timed its band's high end before the bias settled", and the model's results in `doc/model.rst`).
