# Thalm

Thalm is a multiplying delay-locked loop (MDLL) for SKY130 at 1.8 V. From a 50 MHz reference it makes 600 MHz (N = 12) and, from the same divider, a 200 MHz clock with a true 50% duty cycle, both loaded by 0.2 pF. It clocks a burst-mode, half-rate serial transmitter whose lanes sleep between bursts, so Thalm keeps its codes through standby and relocks within a few reference cycles.

A five-stage current-starved ring runs at 600 MHz. Its first stage is an inverting 2:1 mux that, once every twelve ring cycles, passes the reference edge in place of the ring's own edge, so phase error never builds up for longer than one reference period. A NAND phase-frequency detector compares the reference with the ring's natural edge in the same window, and a cascoded current-steering charge pump on a single 5 pF capacitor trims the ring's delay until the two coincide. A TSPC divide-by-three on both clock edges, then a divide-by-four, give the 200 MHz output and generate the mux select at ring rate.

```
ref_in -> refbuf --+-----------------------------------> ring.ref
                   |   refdet -> ref_lost                ring (mux + 4 starved stages, 4-bit cap bank)
                   |                                       | n0                    | n4
                   |                                     tapbuf                    |
                   |                                 +-----+------+                |
                   |                              divider       buffer -> clk600   |
                   |         inj_en, rst_n ->  (div3, fb, sel)                     |
                   |                              | div3 -> buffer -> clk200       |
                   |                              | sel -> ring.sel, fbgate        |
                   +-> refgate(cmp_en) -> pfd <- fbgate(n4, sel, cmp_en) <---------+
                                           | up/dn    arbiter -> early   lockwin -> in_window
                                         pump (trim) -> hold -> vctrl on cloop <- preset DAC
                                         bias (beta multiplier)
```

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors with estimated wire loads) or from the model. Random jitter is an estimate and is not given yet. Rows not yet met or not yet built are listed in `signoff/pending`.

| Row | Specification | Figure (worst corner) | Run |
|---|---|---|---|
| Range, lowest band | at most 450 MHz | 351.6 MHz (ff) | ring bench, schematic, tt/ss/ff |
| Range, highest band | at least 660 MHz | 876.7 MHz (ss) | ring bench, schematic, tt/ss/ff |
| Adjacent band overlap | at least 10 % | 53.5 % (ss) | ring bench, schematic, tt/ss/ff |
| Divide-by-three duty, mean +/- 3 sigma | 48 to 52 % | 47.67 to 52.16 %, missed at ss | divider bench, schematic, 20 mismatch samples a corner |
| Static phase error after trim | at most 20 ps | 4.9 ps (ss) | pfd_pump bench, schematic, 10 mismatch samples a corner |
| Lock on transistors at typical | locked | locked at tt, ss and ff; 12 ring cycles every period, last error -4.7 ps at tt | loop run, schematic, tt |
| Reference spur | at most -35 dBc | -31.0 dBc (tt), -23.4 dBc (ss), -47.5 dBc (ff), missed | loop run, schematic, tt/ss/ff |
| Power at typical | at most 8 mW | 2.55 mW | loop run, schematic, tt |
| Relock, cold start, jitter, model agreement | see specification | not built yet | model |

The closed-loop runs start from the preset code one tap above lock. The first measured errors were -0.94 ns (tt), -0.93 ns (ss) and -1.36 ns (ff) rather than the intended -200 ps, and the errors fell under 50 ps within 8, 14 and 5 periods. Each run took 15 to 25 minutes of one core, depending on the load of the machine (`loop_wall_s`, which CI prints for every corner).

![Ring tuning curves at tt, schematic](doc/tuning_tt.png)

![Lock transient at tt, transistors](doc/lock_tt.png)

The block-bench figures come from `signoff run signoff/thalm.toml`, the closed-loop figures from `make loop CORNER=tt` (and ss, ff), and the static error at ss from `signoff sim signoff/thalm.toml pfd_pump --corner ss --samples 10`, after the bench's ring search was lengthened. The figures of the project's own rows (capture window, arbiter sign, pump tracking, path skew, clk600 duty) are in the sign-off report, `build/signoff/thalm/spec/table.md`, and the design review (`doc/design_review.rst`) says which finding each one covers. The reference-stop run is recorded in `doc/long_runs.rst`.

## Ports

The top subcircuit `thalm` (`circuit/thalm.spice`) only wires the blocks. Codes and controls come from the logic's registers, which the benches stand in for with kit buffers (`sky130_fd_sc_hd__buf_2`).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V +/- 5% |
| ref_in | in | 50 MHz reference; refbuf inverts it, so the injected edge is the falling edge of ref_in |
| clk600, clk200 | out | 600 MHz and 200 MHz outputs, each into 0.2 pF |
| band3..band0 | in | ring band, 15 fastest |
| code4..code0 | in | preset tap, 0.5 V + code x 22.6 mV at 1.8 V |
| trim4..trim0 | in | two's complement trim of the UP current, 1% of Icp a step |
| bias_en, ring_en | in | bias and ring enables; ring_en low holds the mux output low |
| inj_en | in | injection enable; low lets the ring run free for counting |
| rst_n | in | divider reset, low holds sel high so the ring waits for the next reference edge |
| cmp_en | in | gates both detector inputs |
| pump_en, hold_n | in | pump enable and hold switch (high closes it) |
| preset_en | in | connects the preset DAC to vctrl |
| early, in_window, ref_lost | out | arbiter decision, lock window and reference loss, to the logic |
| vctrl | inout | the loop capacitor node, for probing |

## Restart

The loop is closed by a restart, and the closed-loop run uses the same order. With rst_n low and inj_en high, sel is held high and the ring waits at the mux with its output following the reference. rst_n rises 3 ns after a falling edge of the buffered reference, while clk is high and static. The next rising reference edge is injected and starts the ring. cmp_en, pump_en and hold_n rise in the low half of the reference after that injection, when sel and the reference are both low, so that neither detector gate makes a false edge. The first pair that the detector sees is the next reference edge and the ring's natural edge twelve cycles later.

## Use

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off tool. Only a run that ends SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make loop CORNER=tt     # whole loop on transistors at one corner (tt, ss or ff)
make check              # tests of the measurement code, then signoff run on each configuration
```

Both commands install the Python packages that the scripts import on first use. `make benches CORNER=ss` runs the block benches at one corner, and `make dev-loop TRANSISTOR=ring,divider` runs the loop with the named blocks on transistors and the rest behavioural, which is how the loop was first closed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `thalm`, which only wires them |
| `bench/` | ngspice testbenches of the blocks, and `loop.py`, the closed-loop run |
| `bench/dev/` | behavioural stand-ins with the blocks' ports, for the development loop |
| `measure/` | edge-time and phase-noise measurements, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
