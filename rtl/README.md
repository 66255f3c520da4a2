# Thalm control logic

The logic calibrates the loop, closes it through a restart, trims the pump offset, watches lock by phase and parks the loop in standby with its codes held. It is synthesizable SystemVerilog, one module a file, clocked by the rising edge of `ref_in` (50 MHz). The only other clock is `div3`, which drives one edge counter in `band_search`. Its count crosses to the reference clock through a Gray-code synchronizer, so you can read a window as the difference of two samples taken with the same latency.

| Module | Function |
|---|---|
| `thalm_ctrl` | Top: sequencer, restart order, standby and lost-reference handling, instances of the others |
| `band_search` | Band, then preset code, by counting div3 with injection off |
| `pump_trim` | Binary search of the pump trim on majority votes of the arbiter |
| `lock_detect` | Lock and loss of lock from `in_window`, frozen through standby, wake rule |
| `regs` | Register block on the reference clock |

## Ports of `thalm_ctrl`

| Port | Direction | Function |
|---|---|---|
| `ref_in` | in | 50 MHz reference, the logic's clock |
| `por_n` | in | power-on reset, low active, asynchronous |
| `sel`, `write`, `addr[3:0]`, `wdata[7:0]` | in | register port, sampled on the rising edge of `ref_in` |
| `rdata[7:0]` | out | register read data, valid one cycle after the read |
| `div3` | in | 200 MHz divider output, counted during the band and preset search |
| `early`, `in_window` | in | arbiter decision, high when the feedback edge reached the detector first, and lock window, each held for a reference period |
| `ref_lost` | in | reference detector, acts without a clock |
| `band[3:0]`, `code[4:0]`, `trim[4:0]` | out | ring band, preset tap and two's complement pump trim |
| `bias_en`, `ring_en`, `inj_en`, `rst_n`, `cmp_en`, `pump_en`, `hold_n`, `preset_en` | out | analog controls, each from a register |
| `locked` | out | lock, as in STATUS |

Every output comes from a register clocked on the rising edge of `ref_in`, half a period away from the injected edge (the falling edge of `ref_in`, because refbuf inverts). `inj_en`, `cmp_en`, `pump_en` and `hold_n` are also gated low by the lost-reference flag.

## Registers

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 sleep, 2 recalibrate (write 1, reads 0), 3 band override, 4 preset override, 5 trim override |
| 1 | STATUS | 0 locked, 1 lost lock (sticky, write 1 to clear), 2 reference lost (sticky, write 1 to clear), 3 calibration failed, 7:4 state |
| 2 | BAND | 3:0 band; a write sets the override value, a read gives the band in use |
| 3 | PRESET | 4:0 preset code, as BAND |
| 4 | TRIM | 4:0 trim code, as BAND |
| 5 | COUNT | last search count, scaled to a 32-cycle window (128 at 600 MHz), saturating at 255 |

An override skips its search and drives the written code. All registers clear on `por_n`, so the logic waits in OFF with every control low until you set enable.

## Sequence

| State | Code | Controls high | Leaves when |
|---|---|---|---|
| OFF | 0 | none | enable is set |
| BIAS | 1 | bias | 50 cycles (1 us) have passed and the reference is present |
| CALIBRATE | 2 | bias, ring, rst_n, preset | the search is done; to FAILED if it failed |
| PRESET | 14 | bias, ring, rst_n, preset | 50 cycles, for the string to settle on the final code |
| PARK | 3 | bias, ring, inj; rst_n from the last falling edge of ref_in | 2 cycles; the ring waits at the mux with sel held high |
| RELEASE | 4 | bias, ring, inj, rst_n, pump | next cycle; the injected edge in this cycle starts the ring |
| CLOSE | 5 | as RUN | next cycle; the first comparison falls in this cycle |
| SETTLE | 6 | as RUN | 50 cycles (cold start only) |
| TRIM | 7 | as RUN | the trim search is done |
| RUN | 8 | bias, ring, inj, rst_n, cmp, pump, hold | sleep, recalibrate or loss of lock |
| WAKE | 9 | as RUN | the wake rule confirms lock, or reports it lost |
| OPEN | 10 | bias, ring, inj, rst_n, pump | next cycle |
| DISABLE | 11 | bias, ring, inj, rst_n | next cycle, to STANDBY, PARK, CALIBRATE or FAILED |
| STANDBY | 12 | bias, inj | sleep is cleared and the reference has been back for 4 cycles |
| FAILED | 13 | bias, ring, rst_n, preset | recalibrate |

A cold start runs OFF, BIAS, CALIBRATE, PRESET, PARK, RELEASE, CLOSE, SETTLE, TRIM and RUN. A wake from standby, a restart after lost lock and the return of a lost reference all run PARK, RELEASE, CLOSE and WAKE with the codes kept. The preset is never applied again after calibration.

The restart follows the order of the top level's restart. The ring waits at the mux with `rst_n` low for at least one reference period after `ring_en` rises. `pump_en` rises on a rising edge of `ref_in`, half a period before the injected edge that starts the ring. `rst_n` rises half a period earlier, on the falling edge of `ref_in` at the end of PARK, because the divider retimes the release on the clk edge that follows the rising edge of `ref_in` by about 1 ns, and a release launched from that rising edge would race it. `cmp_en` and `hold_n` rise on the next rising edge of `ref_in`, and the top level passes `cmp_en` to the detector once `ref` has fallen, so that the first pair the detector sees is the next reference edge and the first natural edge. When the loop opens, `cmp_en` and `hold_n` fall first and `pump_en` one cycle later, so the hold switch is never closed while the pump's tie switch is on.

## Calibration

The band search sets the preset to code 16 and decides the band bit by bit, starting at band 8, from counts of div3 over 16-cycle windows after 4 cycles of settling. A bit is kept unless the ring counts fast (more than 4 edges a cycle). It then takes the nearer of the last band kept and the band above it, both of which it has counted. The preset search does the same for code[4:0] with 32-cycle windows for the top three bits and 64-cycle windows for the last two, after 16 cycles of settling each. The preset string settles with a time constant of about 130 ns on 5 pF, so 4 cycles would leave a step of several taps unsettled. The search ends with the pair of adjacent codes around the target, counted over 64 cycles (one or two more windows when the search has not counted them at that length), and keeps the nearer.

The calibration fails when the better code of the pair is further from the target than half the count difference between the two codes (one tap) plus one count, when the trim search ends at a rail, or when the reference is lost twice while the loop closes. A failed preset search parks the logic in FAILED with the ring running free and STATUS bit 3 set. A trim at a rail sets the bit and lets the loop run. The third case is described under the lost reference below.

The trim search runs after 50 cycles of settling on the offset-binary code, top bit first. Each step waits 24 cycles and counts the cycles with `early` low (feedback late) over 16 cycles, and keeps the bit while they are the majority, because a higher code adds UP current and moves feedback earlier. The search therefore ends where the arbiter's decision changes, which the arbiter bench places within 1 ps of zero at tt, ss, ff and both crossings. A search that ends at the bottom code takes one more vote there, which tells a crossing between the two lowest codes from a trim that runs out of range.

## Lock, standby and lost reference

Lock is asserted after 16 successive cycles in the window and dropped after 4 successive cycles out of it, or when the reference is lost. Through standby the detector is frozen and `locked` holds its value. After a restart, lock is confirmed by 4 successive in-window cycles within the first 12 comparisons, or lost lock is reported at the twelfth. A loss of lock in RUN restarts the loop with its codes. After two failed wakes in a row the logic recalibrates from the band search.

`ref_lost` sets a flag without a clock, because the clock is what has gone. The flag holds `inj_en`, `cmp_en`, `pump_en` and `hold_n` low until the sequencer has parked the loop in STANDBY and seen the reference present for 4 cycles (`ref_lost` low after a two-flop synchronizer). The wake then runs the restart with the kept codes. Injection is held off too, because the detector's timer drops `ref_lost` on the first returning edge, and with the divider running free the mux would otherwise inject again before the restart.

The detector's missed-reference latch is armed from the second compared pair after a release. The first pair carries the whole error of the restart (the calibration's residue plus the reconnection step), so a ring more than the pump pulse bound fast only has its DN pulse ended by the bound there. From the second pair on, the latch also fires on a ring that is still more than the bound fast, as it does on a stopped reference, and the logic can't tell the two apart. A real loss at the first pair is caught by the detector's timer (about 2.5 reference periods without an edge).

A reference loss in the CLOSE or WAKE state of a wake counts as a failed wake, so two in a row lead to a recalibration. A cold start that loses the reference in CLOSE or SETTLE parks in STANDBY and, once the reference is back, starts again from the band search. The second such loss (`LOSS_LIMIT`) ends the cold start in FAILED with STATUS bit 3 set, because a calibration that leaves the ring beyond the bound would otherwise repeat the band search without end. The count clears when the trim search finishes, on a recalibration requested from the host or by the failed-wake rule, and when enable is cleared. In FAILED the flag clears once the reference has been present for 4 cycles. The missed-reference latch itself clears only while `rst_n` is low, so after a loss that the latch caught, a recalibration passes through STANDBY first.

## Timing constants

| Parameter | Module | Value | Cycles of |
|---|---|---|---|
| `BIAS_CYCLES` | thalm_ctrl | 50 | ref_in |
| `PRESET_CYCLES` | thalm_ctrl | 50 | ref_in |
| `PARK_CYCLES` | thalm_ctrl | 2 | ref_in |
| `SETTLE_CYCLES` | thalm_ctrl | 50 | ref_in |
| `REF_OK_CYCLES` | thalm_ctrl | 4 | ref_in |
| `RESTART_LIMIT` | thalm_ctrl | 2 | failed wakes |
| `LOSS_LIMIT` | thalm_ctrl | 2 | reference losses in a cold start |
| `BAND_SETTLE`, `BAND_WINDOW` | band_search | 4, 16 | ref_in |
| `PRESET_SETTLE`, `PRESET_WINDOW`, `FINE_WINDOW` | band_search | 16, 32, 64 | ref_in |
| `EDGES_PER_CYCLE` | band_search | 4 | div3 edges at 600 MHz |
| `TRIM_WAIT`, `TRIM_VOTES` | pump_trim | 24, 16 | ref_in |
| `LOCK_CYCLES`, `LOSS_CYCLES` | lock_detect | 16, 4 | comparisons |
| `WAKE_CONFIRM`, `WAKE_LIMIT` | lock_detect | 4, 12 | comparisons |

## Synthesis

Yosys reads the RTL with read_slang and synthesizes `thalm_ctrl` without warnings. A generic `synth -top thalm_ctrl` gives 2218 cells. Mapped to sky130_fd_sc_hd at tt (dfflibmap and abc), it gives 2020 cells of 18458 um2, 341 of them flip-flops. The lost-reference flag is the only register with an asynchronous set from a signal other than `por_n`. The div3 counter runs at the ring rate over three, which is about 300 MHz in the top band of the drawn ring, so the flow needs it as a clock of its own.
