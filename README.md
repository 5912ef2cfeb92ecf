# dllx4

dllx4 is a delay-locked 4x clock multiplier for the core clock of a many-core accelerator, delivered as pre-layout IP on the ASAP7 predictive kit at 0.7 V. A 0.75 to 1.0 GHz reference is split into true and complement clocks that drive two cross-coupled lines of current-starved stages sharing one control voltage. A starved stage 0 shapes the edges, and the loop holds the span from tap A0 to tap A8 at exactly one reference period. Eight phase mixers interpolate each tap of the reference line with the opposite tap of the complement line, so the phases lie T/8 apart and their duty cycle does not depend on the reference's, and a rising-edge combiner and an inverter-chain buffer deliver 3.0 to 4.0 GHz into 20 fF. Sixteen capacitor bands, chosen by a one-step band calibration in the control logic, cover the range over corners, and a duty-cycle monitor with test injection serves as a self-test.

## 1. Block diagram

```
        +----------+  LINT  +-----------------------------------+ A1..A8 +---------------------------------+
 REF -->| refsplit |------->| delayline: stage 0 + 8 stages     |------->| mixbank: 8 phase mixers,        |--> CLKOUT
        |          |  LINC  |  two cross-coupled starved lines, |------->|  combiner, outbuf               |    20 fF
        +----------+------->|  16 bands, tap buffers on A0,A6,A8| B1..B8 +---------------------------------+
          | REFT  | CAPRAW  +-----------------------------------+                 | CK4             | CLKOUT
          |       v               ^ VBN VBP    | REFB   | FBB  | A6B               v                 v
          |  capturepath          |            v        v      |                 clkdiv          dutymon
          |  (stage-0 copy)  +-------------+  +-----------+  UP/DN  +------------+  (REF/4, CK4/64) (DUTYHI/LO)
          |       | CAPTURE  | replicabias |  | NAND pfd  |-------->| chargepump |
          |       v          |  ICP copy --+->+-----------+   ICP   | + buffer   |
          |  locksampler     +-------------+                         +------------+
          |  (EARLY, HALFEARLY, INWIN)  ^ VCTRL                            |
          |                             +---------- loopfilter <-----------+
          +--> clkdiv (CLKDIV4) --> dllx4_ctrl (SystemVerilog): start-up, band search, lock, false-lock guard, registers, self-test
```

## 2. Results

Every row of the specification is listed below with its limit and its worst figure over the corners run. All figures come from one whole run of `.ci/run` on a clean clone of commit 13fb706 (`signoff run` on `signoff/dllx4.toml`), with the corners tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %). "Schematic transistors" means leaf cells netlisted from xschem with junction areas and wire loads, and "model" means the sampled loop model with its parameters from block simulations made by the same bench at the same corner. No layout is drawn. The verdict of that run was SIGNOFF OPEN, and every row that is missed or not built stands in `signoff/pending`.

| Row | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| lock_typical | locked | locked | tt | loop, schematic transistors | met |
| lock_corners | locked | locked at tt, ss, ff | all | loop, schematic transistors | met |
| static_phase_error | at most 5 ps | 1.99 ps | tt | loop, schematic transistors | met |
| power | at most 20 mW | 0.373 mW | tt | loop, schematic transistors | met |
| model_agreement | at most 20 % | 10.0 % | tt | loop, model against schematic transistors | met |
| lock_time | at most 150 cycles | 80 cycles | ss | model | met |
| bandwidth_low | at least 10 MHz | 12.6 MHz | ss | model | met |
| bandwidth_high | at most 50 MHz | 47.6 MHz | ff | model | met |
| random_jitter | at most 4 ps rms | 2.69 ps | ss | model, estimate from simulated sensitivities and device noise | met |
| range_low | at most 3.0 GHz | 2.20 GHz | ff | tuning, schematic transistors | met |
| range_high | at least 4.0 GHz | 5.31 GHz | ss | tuning, schematic transistors | met |
| band_overlap | at least 10 % | 55.5 % | ff | tuning, schematic transistors | met |
| duty_cycle | at most 3 % | 6.97 % | ss | phases, schematic transistors | missed |
| duty_cycle_mismatch | at most 3 % | 9.28 % | tt | phases_mc, 4 seeds, schematic transistors | missed |
| tap_spacing | at most 5 ps | 21.9 ps | ss | phases, schematic transistors | missed |
| tap_spacing_mismatch | at most 5 ps | 20.8 ps | tt | phases_mc, 4 seeds, schematic transistors | missed |
| monitor_flags | 0 missed | 0 | all | monitor, schematic transistors | met |
| monitor_quiet | 0 false | 0 | all | monitor, schematic transistors | met |
| monitor_offset (stretch) | reported | 0.83 % (3 sigma) | tt | monitor_mc, 16 seeds, schematic transistors | measured |
| supply_jitter (stretch) | at most 2 ps pp | | | ripple not built | not built |
| logic_bench | 0 failures | 0, and 4 listed misses | none | logic, Icarus around the model | met |
| logic_cases | at least 8 | 23 | none | logic, Icarus around the model | met |
| logic_reset | 0 unknown | 0 | none | reset, Icarus | met |
| flow_routing | 0 violations | | | flow not built | not built |
| flow_setup | at least 0 ns | | | flow not built | not built |
| flow_hold | at least 0 ns | | | flow not built | not built |

The loop starts in the band that the model's band search keeps at 1 GHz (3, 0 and 9 at tt, ss and ff), with VCTRL set for FB a quarter period late, the side that lies nearer the VCTRL window, and is armed on a REF falling edge. The detector is held disarmed until then, so VCTRL holds before arming and the first armed errors are 242, 261 and 201 ps against the model's 250 ps (design notes, 12.9). The transistors settle within 10.0, 4.4 and 9.6 % of the model's settling time at tt, ss and ff. The run lasts until the model's loop gain lets the decaying tail move the 20-cycle mean by less than 0.25 ps, and the fitted tails are 0.07 to 0.14 ps. The whole loop, line to output buffer, draws 0.37 mW at tt.

The duty-cycle and spacing rows are missed at 40 and 60 % reference duty. At 50 % duty the phases bench reads within 1.0 % and 2.8 ps at every corner (design notes, 11.6), and the loop's own last 20 cycles at 50 % read 0.43 to 0.80 % and 0.80 to 1.63 ps. The mixers weigh their two inputs at 0.507 to 0.516, and the combiner and buffer skews are within 0.69 and 0.44 ps, so the feed-forward correction acts. The cause lies in the line: the delay of a fall-launched stage follows the reference duty by 4.3 to 8.1 ps against the 0.3 ps budget, because a lightly starved rail still settles when the next edge comes after 40 % of a period, so the complement taps that feed Y5 to Y8 arrive out of step. Three recorded attempts did not cure it (design notes, 10.6). Finishers gated by the next stage came too late. The stage's keepers at 6 fins, with the bands set again, read 2.65 % or less at every corner in a whole run, but they narrowed the bands, so with doubled wires the loop bandwidth at ss fell to 9.93 MHz, and they were taken out again (design notes, 10.12). Under mismatch the same chain reads 9.28 % and 20.8 ps over four seeds. The cells' fins let the line and mixer devices split into only 2 to 6 instances, the stages' starving PMOS contributes most, and about 110 instances a device would be needed for the random share alone (design notes, 21). With the stage and the mixers scaled by eight in a copy of the cells, the random share fell by the square root of 8, but the nominal df - dr still missed both rows on its own (design notes, 21.5).

Rows of the project's own hold the block budgets that these rows rest on; their figures from the same run are below.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| early_flip (tuning) | within +-10 ps | -4.10 ps | ss | met |
| capture_match (tuning) | within +-10 ps | -3.26 ps | ss | met |
| band_reach (tuning) | at least 1.1 | 1.103 | ff | met |
| bias_match (tuning) | at most 5 % | 4.94 % | ss | met |
| lock_gain_750, lock_gain_1000 (tuning) | at most 3 /V | 2.86 /V | ss | met |
| duty_1g (one case at 1 GHz, 50 %) | at most 3 % | 0.97 % | tt | met |
| mixer_gain (phases) | within 0.1 of 0.5 | 0.016 | tt | met |
| stage_df_dr (phases) | at most 0.3 ps | 8.08 ps | ss | missed |
| combiner_skew, buffer_skew (phases) | 1 ps, 0.5 ps | 0.69 ps, 0.44 ps | ss | met |
| pump_match (pump) | at most 2 % | 1.11 % | ss | met |
| pump_balance (pump) | at most 1 ps | 1.33 ps | ff | missed |
| pump_prearm (pump) | at most 0.01 fC | 0.0006 fC | ss | met |
| sampler_window (timing) | 10 to 25 ps, holding 0 | 11.8 to 21.1 ps | ff, ss | met |
| early_decision (timing) | at most 10 ps | 2.30 ps | ss | met |
| loop_duty, loop_spacing (loop) | 3 %, 5 ps | 0.80 %, 1.63 ps | ff, ss | met |
| loop_tail, loop_drift (loop) | 0.25 ps, 0.05 ps a cycle | 0.14 ps, 0.009 ps | ff, ss | met |
| loop_start (loop) | 200 to 300 ps | 201 ps | ff | met |
| loop_devices (loop) | at most 500 | 465 | all | met |
| monitor_selftest, monitor trips (monitor) | 0, 52 to 54 % and 46 to 48 % | 0, 53.03 % and 47.05 % | all | met |
| monitor_mc rows (16 seeds) | 0 missed, false or failed; offset sigma at most 0.33 % | 0; 0.277 % | tt | met |
| duty_cycle_mismatch_pooled, tap_spacing_mismatch_pooled (phases_mc) | 3 %, 5 ps | 11.3 %, 27.6 ps | tt | missed |

Each planted fault fails its row in the same run: the charge pump's mirror eight times too large fails bandwidth_high through the model, a mixer wired to tap k+3 fails duty_1g, and the false-lock guard's one-sided count fails logic_bench through its 2T case. The logic bench keeps four failing cases as listed misses in `tests/cases/logic_misses.txt`: at 0.6 GHz (tt and ff) and 1.5 GHz (tt) the line reaches the reference, so calibration locks instead of ending in CALFAIL (CALFAIL is shown at 1.5 GHz with the ss line), and the re-centred bands cannot hold a 3T harmonic long enough for the half-line test to act.

The figures below come from the same run (`make plots`): the lock transient at tt, the bands' tuning ranges at tt, and the random jitter estimate by source at each corner.

![lock transient](doc/plots/lock_transient.png)
![tuning curves](doc/plots/tuning_curves.png)
![jitter by source](doc/plots/jitter_by_source.png)

## 3. Margins

No analog cell is drawn on this kit, so every wire load doubled stands in for layout parasitics. The table below gives, for each row of the specification, its limit, the worst figure and corner with single wire loads and with doubled ones, and the margin to the nearer bound in the row's unit (negative where the row is missed). Figures marked CI come from the run of section 2: `signoff/dllx4.toml` with single loads, and `signoff/dllx4_wire2x.toml` with doubled loads on the block benches. Those marked `make wire2x-long` come from that target on commit 50cd857 (design notes, 19), whose loop and mismatch benches are those of section 2's commit, which runs the loop and the mismatch benches with doubled loads, since CI cannot afford them on a two-core machine. The mismatch and stretch rows are judged with single wire loads only, and their doubled-wire figures are given for information. The table is written by `make margins`.

Doubled loads take most from the line's fast end and the loop's noise: range_high at ss falls from 5.31 to 4.89 GHz (margin 1.31 to 0.89 GHz), the random jitter estimate at ss rises from 2.69 to 3.19 ps, bandwidth_low at ss falls from 12.6 to 11.9 MHz, and bandwidth_high at ff rises from 47.6 to 47.9 MHz. The loop locks at every corner with doubled loads, with static errors within 1.2 ps.

<!-- margins: begin -->
| Row | Limit | Worst, wire 1 | Margin | Worst, wire 2 | Margin |
|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 at tt (CI) | 0 | 1 at ff wire=2.0 (make wire2x-long) | 0 |
| lock_corners | at least 1 | 1 at tt (CI) | 0 | 1 at ff wire=2.0 (make wire2x-long) | 0 |
| static_phase_error | at most 5 ps | 1.992 at tt (CI) | 3.01 | 1.157 at ss wire=2.0 (make wire2x-long) | 3.84 |
| power | at most 20 mW | 0.3731 at tt (CI) | 19.6 | 0.6 at ff wire=2.0 (make wire2x-long) | 19.4 |
| model_agreement | at most 20 % | 10.03 at tt (CI) | 9.97 | 8.291 at tt wire=2.0 (make wire2x-long) | 11.7 |
| lock_time | at most 150 cycles | 80 at ss (CI) | 70 | 84 at ss (CI, wire 2) | 66 |
| bandwidth_low | at least 10 MHz | 12.56 at ss (CI) | 2.56 | 11.93 at ss (CI, wire 2) | 1.93 |
| bandwidth_high | at most 50 MHz | 47.56 at ff (CI) | 2.44 | 47.94 at ff (CI, wire 2) | 2.06 |
| random_jitter | at most 4 ps | 2.691 at ss (CI) | 1.31 | 3.19 at ss (CI, wire 2) | 0.81 |
| range_low | at most 3 GHz | 2.201 at ff (CI) | 0.799 | 2.192 at ff (CI, wire 2) | 0.808 |
| range_high | at least 4 GHz | 5.307 at ss (CI) | 1.31 | 4.893 at ss (CI, wire 2) | 0.893 |
| band_overlap | at least 10 % | 55.54 at ff (CI) | 45.5 | 55.1 at ff (CI, wire 2) | 45.1 |
| duty_cycle | at most 3 % | 6.966 at ss (CI) | -3.97 | 7.452 at ss (CI, wire 2) | -4.45 |
| duty_cycle_mismatch | at most 3 % | 9.278 at tt (CI) | -6.28 | 9.723 at tt wire=2.0 (make wire2x-long) | -6.72 |
| tap_spacing | at most 5 ps | 21.9 at ss (CI) | -16.9 | 19.63 at ss (CI, wire 2) | -14.6 |
| tap_spacing_mismatch | at most 5 ps | 20.79 at tt (CI) | -15.8 | 20.3 at tt wire=2.0 (make wire2x-long) | -15.3 |
| monitor_flags | at most 0 | 0 at tt (CI) | 0 | 0 at tt (CI, wire 2) | 0 |
| monitor_quiet | at most 0 | 0 at tt (CI) | 0 | 0 at tt (CI, wire 2) | 0 |
| monitor_offset | reported | 0.8316 at tt (CI) |  | 0.8316 at tt wire=2.0 (make wire2x-long) |  |
| supply_jitter | at most 2 ps | not run |  | not run |  |
| logic_bench | at most 0 | 0 at tt (CI) | 0 | no wire load |  |
| logic_cases | at least 8 | 23 at tt (CI) | 15 | no wire load |  |
| logic_reset | at most 0 | 0 at tt (CI) | 0 | no wire load |  |
| flow_routing | at most 0 | not run |  | no wire load |  |
| flow_setup | at least 0 ns | not run |  | no wire load |  |
| flow_hold | at least 0 ns | not run |  | no wire load |  |
<!-- margins: end -->

## 4. Control logic

dllx4_ctrl (`rtl/dllx4_ctrl.sv`) runs on CLKDIV4, a quarter of the reference. After reset it holds VCTRL at VPRE, searches the sixteen bands with one step launched into the line per trial, closes the loop, and sets LOCKED once INWIN has held for the LOCKCFG count and a half-line step test (A6 captured one period after the step) has refused every harmonic. Loss of INWIN clears LOCKED and restarts, the false-lock guard counts FBDIV edges over 64 cycles (15 to 17 pass), three failed attempts set CALFAIL, and a self-test injects +10 % and then -10 % of duty into the monitor. Its analog inputs pass through two-flop synchronisers. The ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| CLKDIV4 | in | 1 | logic clock, REF/4 |
| RESETN | in | 1 | asynchronous reset, active low; its release is retimed through two flip-flops |
| EARLY, HALFEARLY, INWIN, FBDIV, DUTYHI, DUTYLO | in | 1 each | analog flags |
| CALSEL | out | 1 | line input is the calibration step (1) or REF (0) |
| STEP | out | 1 | calibration step level, launched by refsplit on the next REF edge |
| ARM | out | 1 | detector armed on the next A0 falling edge |
| PRESET | out | 1 | holds VCTRL at VPRE |
| EN | out | 1 | charge pump on |
| BAND | out | 4 | band code, 8 after reset |
| TEST | out | 2 | bit 0 injects +10 % (DUTYHI), bit 1 injects -10 % (DUTYLO) |
| REGADDR, REGWRITE, REGREAD, REGWDATA | in | 4, 1, 1, 16 | register port, synchronous to CLKDIV4 |
| REGRDATA | out | 16 | registered read data |

The register block holds four registers. Addresses 4 to 15 read 0 and ignore writes, and writes in the two cycles after RESETN rises are lost.

| Address | Name | Fields |
|---|---|---|
| 0 | CTRL | 0 ENABLE (1 after reset), 1 RECAL (write 1 to restart and clear CALFAIL), 2 SELFTEST (write 1 to request, reads 1 until done), 3 BANDOVR |
| 1 | BAND | [3:0] band in use; a write is taken only with BANDOVR set, and closes the loop at that band with no search |
| 2 | STATUS | 0 LOCKED, 1 LOSTLOCK, 2 CALDONE, 3 CALFAIL, 4 FALSELOCK, 5 STDONE, 6 STPASS, 7 DUTYHI, 8 DUTYLO, 9 OUTRANGE (search ended on an end band read on the wrong side); LOSTLOCK and FALSELOCK are sticky, write 1 to clear |
| 3 | LOCKCFG | [5:0] INWIN cycles to lock (8), [13:8] INWIN-false cycles for loss of lock (4) |

## 5. Commands

The Makefile builds and runs everything. The commands are listed below.

| Command | What it does |
|---|---|
| `make test` | builds the Python environment and the leaf netlists, runs the pytest tests, then `signoff run` on each configuration (`signoff/dllx4.toml` and `signoff/dllx4_wire2x.toml`), and prints `signoff/pending` |
| `make loop` | runs the model's block simulations and the closed loop on transistors at tt, shows the cycles simulated while it runs, prints the figures and writes `doc/plots/lock_transient.png`; a missed row still ends with the plot, and only a loop that did not run fails |
| `make loop-slow` | the same loop at 0.75 GHz, plot in `build/plots/` |
| `make loop-logic` | runs the analog top at tt with the control logic in Icarus through d_cosim, from reset through the band search, closing and half-line test to LOCKED, shows the cycles and the logic's state while it runs, and prints the cycle counts, the band kept, the trials, the static phase error and the power in lock; it fails when LOCKED does not read 1 within 400 reference cycles |
| `make params` | regenerates the model's corner parameter sets in `dllx4/params/`, which the logic bench steps through |
| `make plots` | tuning curves, lock transient and jitter by source from the run folders of the last `make test` |
| `make tuning-plot` | runs the tuning bench at tt and writes `doc/plots/tuning_curves.png` |
| `make bench BENCH=name CORNER=tt` | runs one bench at one corner |
| `make deck` | writes the tt header, the leaf cells and the ngspice start-up file into `build/deck`, so that any deck under `benches/` runs by hand there (`cd build/deck && ngspice -b ../../benches/phases_chain.sp`) |
| `make crossings` | runs each block's shortest bench at the crossings (ss at -40 C, ff at 125 C and 0.665 V, each process with the opposite passives) and writes their table into `doc/notes.md` |
| `make wire2x-long` | runs the loop at tt, ss and ff and the mismatch and ripple benches at tt with doubled wire loads, and writes their table into `doc/notes.md` |
| `make phases-mc-long` | runs phases_mc with 32 seeds and compares one seed of the merged deck with the fully split one |
| `make margins` | writes the margin table of section 3 from the run folders of the last `make test` and `make wire2x-long` |

`.ci/run` installs what is missing (apt packages, among them Icarus Verilog) and calls `make test`. It fails when either configuration ends with FAIL or ERROR.

## 6. Tools

The project needs ngspice (45, with the OSDI BSIM-CMG models of the kit), xschem, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Python 3 with numpy, scipy, matplotlib, pytest and cocotb (pinned in `requirements.txt`), and `signoff`, the project's sign-off command. The last line of `signoff` is its verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The OpenROAD flow of the logic, when it is built, will also need Yosys and the OpenROAD flow scripts.

## 7. Folder layout

The folders hold the following.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, project symbols in `xschem/sym/` |
| `spice/` | hand-written SPICE above the leaves: the delay line and capture path, the mixer bank, the loop core and the analog top |
| `rtl/` | the control logic in SystemVerilog |
| `benches/` | bench decks (`*.sp`), each runnable by hand at tt, and the Python scripts that sweep, search and measure them under signoff; `benches/logic/` holds the cocotb bench and the reset test |
| `dllx4/` | the loop model, its block simulations, measurement and bench support code, plots, and the generated parameter sets in `dllx4/params/` |
| `tests/` | pytest tests; `tests/faults/` for the planted faults, `tests/cases/` for own test inputs, `tests/fixtures/` for files from elsewhere |
| `signoff/` | the two configurations, the cells and benches they share, the locked limits and the pending list |
| `doc/` | design notes, the review table and plots |

The leaf schematics are edited as xschem text.
