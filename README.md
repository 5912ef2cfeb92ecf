# dllx4

dllx4 is a delay-locked 4x clock multiplier for the core clock of a many-core accelerator, delivered as pre-layout IP on the ASAP7 predictive kit at 0.7 V. A 0.75 to 1.0 GHz reference is split into true and complement clocks that drive two cross-coupled lines of current-starved stages sharing one control voltage. A starved stage 0 shapes the edges, and the loop holds the span from tap A0 to tap A8 at exactly one reference period. Eight phase mixers interpolate each tap of the reference line with the opposite tap of the complement line, so the phases lie T/8 apart and their duty cycle does not depend on the reference's, and a rising-edge combiner and an inverter-chain buffer deliver 3.0 to 4.0 GHz into 20 fF. Sixteen capacitor bands, chosen by a one-step band calibration in the control logic, cover the range over corners, and a duty-cycle monitor with test injection serves as a self-test.

## 1. Block diagram

```
        +----------+  LINT  +-----------------------------------+ A1..A8 +---------------------------------+
 REF -->| refsplit |------->| delayline: stage 0 + 8 stages     |------->| mixbank: 8 phase mixers,        |--> CLKOUT
        |          |  LINC  |  two cross-coupled starved lines, |------->|  combiner, outbuf               |    20 fF
        +----------+------->|  16 bands, tap buffers on A0,A6,A8| B1..B8 +---------------------------------+
          | REFT  | CAPT/C  +-----------------------------------+                 | CK4             | CLKOUT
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

Every row of the specification is listed below with its limit, its worst figure over the corners tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %), and the bench that made it. The figures come from one whole run of `.ci/run` on a clean clone of commit 01c377f (`signoff run` on `signoff/dllx4.toml`). "Schematic transistors" means leaf cells netlisted from xschem with junction areas and wire loads, and "model" means the sampled loop model with its parameters from block simulations made by the same bench at the same corner. No analog layout is drawn. The verdict of that run was SIGNOFF OPEN, and every row that is missed stands in `signoff/pending`. The table is written by `make datasheet`.

<!-- results: begin -->
| Row | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 | tt | loop, schematic transistors | met |
| lock_corners | at least 1 | 1 | tt | loop, schematic transistors | met |
| static_phase_error | at most 5 ps | 0.1649 ps | tt | loop, schematic transistors | met |
| power | at most 20 mW | 9.319 mW | tt | loop, schematic transistors, the loop's blocks without the capture path, second output buffer, lock sampler, dividers and monitor | met |
| model_agreement | at most 20 % | 10.57 % | ff | loop, model against schematic transistors | met |
| lock_time | at most 150 cycles | 88 cycles | ss | model, from block simulations | met |
| bandwidth_low | at least 10 MHz | 11.66 MHz | ss | model, from block simulations | met |
| bandwidth_high | at most 50 MHz | 40.72 MHz | ff | model, from block simulations | met |
| random_jitter | at most 4 ps | 0.5097 ps | ss | model, estimate from simulated sensitivities and device noise | met |
| range_low | at most 3 GHz | 2.246 GHz | ff | tuning, schematic transistors | met |
| range_high | at least 4 GHz | 4.928 GHz | ss | tuning, schematic transistors | met |
| band_overlap | at least 10 % | 58.58 % | ff | tuning, schematic transistors | met |
| duty_cycle | at most 3 % | 2.423 % | ss | phases, schematic transistors | met |
| duty_cycle_mismatch | at most 3 % | 1.902 % | tt | phases_mc, 4 seeds, schematic transistors | met |
| tap_spacing | at most 5 ps | 6.68 ps | ss | phases, schematic transistors | missed |
| tap_spacing_mismatch | at most 5 ps | 3.829 ps | tt | phases_mc, 4 seeds, schematic transistors | met |
| monitor_flags | at most 0 | 0 | tt | monitor, schematic transistors | met |
| monitor_quiet | at most 0 | 0 | tt | monitor, schematic transistors | met |
| monitor_offset | reported | 0.832 % | tt | monitor_mc, 16 seeds, schematic transistors | measured (stretch) |
| supply_jitter | at most 2 ps | 42.83 ps | ss | ripple, schematic transistors | missed (stretch) |
| logic_bench | at most 0 | 0 | tt | logic, Icarus around the model | met |
| logic_cases | at least 8 | 47 | tt | logic, Icarus around the model | met |
| logic_reset | at most 0 | 0 | tt | reset, Icarus | met |
| flow_routing | at most 0 | 0 | tt | flow, routed logic of the stock OpenROAD flow | met |
| flow_setup | at least 0 ns | 2.648 ns | tt | flow, routed logic of the stock OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.02263 ns | tt | flow, routed logic of the stock OpenROAD flow | met |
<!-- results: end -->

The tap-spacing row (at tt and ss), the stage's fall-launched less rise-launched delay, the pooled duty row under mismatch and the stretch row of supply jitter are missed. The datasheet (`doc/datasheet.md`) gives their causes and every other figure of the design: the margins with doubled wire loads, the crossings, the random jitter by source, the power by block, the block budgets held as rows of the project's own, the control logic and its layout, standby, and the known limitations.

## 3. Commands

The Makefile builds and runs everything. The commands are listed below.

| Command | What it does |
|---|---|
| `make test` | builds the Python environment and the leaf netlists, runs the pytest tests, then `signoff run` on each configuration (`signoff/dllx4.toml` and `signoff/dllx4_wire2x.toml`), and prints `signoff/pending` |
| `make loop` | runs the model's block simulations and the closed loop on transistors at tt, shows the cycles simulated while it runs, prints the figures and writes `doc/plots/lock_transient.png`; a missed row still ends with the plot, and only a loop that did not run fails |
| `make loop-slow` | the same loop at 0.75 GHz, plot in `build/plots/` |
| `make loop-logic` | runs the analog top at tt with the control logic in Icarus through d_cosim, from reset through the band search, closing and half-line test to LOCKED, shows the cycles and the logic's state while it runs, and prints the cycle counts, the band kept, the trials, the static phase error and the power in lock; it fails when LOCKED does not read 1 within 400 reference cycles |
| `make loop-standby` | locks the loop on transistors at tt from the model's lock point, holds standby for 40 ns, releases it and prints the cycles to relock and the VCTRL drift |
| `make bench BENCH=standby_leak CORNER=ss` | VCTRL drift of the held filter in standby at four levels, the figures behind the model's leakage |
| `make params` | regenerates the model's corner parameter sets in `dllx4/params/`, which the logic bench steps through |
| `make plots` | tuning curves, lock transient and jitter by source from the run folders of the last `make test` |
| `make tuning-plot` | runs the tuning bench at tt and writes `doc/plots/tuning_curves.png` |
| `make bench BENCH=name CORNER=tt` | runs one bench at one corner |
| `make flow` | runs the control logic through the stock OpenROAD flow on asap7 in `build/flow`, from synthesis through routing and the finish reports, prints the routing violations and the setup and hold slack at the slow and fast corners with a 5 % derate, and writes `doc/plots/logic_layout.png`; the flow's own `make lvs` fails as installed and is not run |
| `make deck` | writes the tt header, the leaf cells and the ngspice start-up file into `build/deck`, so that any deck under `benches/` runs by hand there (`cd build/deck && ngspice -b ../../benches/phases_chain.sp`) |
| `make crossings` | runs each block's shortest bench at the crossings (ss at -40 C, ff at 125 C and 0.665 V, each process with the opposite passives) and writes their table into `doc/notes.md` |
| `make wire2x-long` | runs the loop at tt, ss and ff and the mismatch and ripple benches at tt with doubled wire loads, and writes their table into `doc/notes.md` |
| `make phases-mc-long` | runs phases_mc with 32 seeds and compares one seed of the merged deck with the fully split one |
| `make ripple-blocks` | runs the ripple bench at tt with the ripple on every block's supply, then on each block's supply alone, and prints the output jitter of each |
| `make margins` | writes the datasheet's margin table from the run folders of the last `make test` and `make wire2x-long` |
| `make datasheet` | writes the margin table, the datasheet's result, budget, jitter, power and pending tables and the README's result table from the same run folders |

`.ci/run` installs what is missing (apt packages, among them Icarus Verilog) and calls `make test`. It fails when either configuration ends with FAIL or ERROR.

## 4. Tools

The project needs ngspice (45, with the OSDI BSIM-CMG models of the kit), xschem, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Python 3 with numpy, scipy, matplotlib, pytest and cocotb (pinned in `requirements.txt`), and `signoff`, the project's sign-off command. The last line of `signoff` is its verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The OpenROAD flow of the logic also needs Yosys, OpenROAD, KLayout and the OpenROAD flow scripts with their asap7 platform in `$FLOW_HOME`.

## 5. Folder layout

The folders hold the following.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, project symbols in `xschem/sym/` |
| `spice/` | hand-written SPICE above the leaves: the delay line and capture path, the mixer bank, the loop core and the analog top |
| `rtl/` | the control logic in SystemVerilog |
| `flow/` | settings, constraints and report scripts of the control logic in the stock OpenROAD flow |
| `benches/` | bench decks (`*.sp`), each runnable by hand at tt, and the Python scripts that sweep, search and measure them under signoff; `benches/logic/` holds the cocotb bench and the reset test |
| `dllx4/` | the loop model, its block simulations, measurement and bench support code, plots, and the generated parameter sets in `dllx4/params/` |
| `tests/` | pytest tests; `tests/faults/` for the planted faults, `tests/cases/` for own test inputs, `tests/fixtures/` for files from elsewhere |
| `signoff/` | the two configurations, the cells and benches they share, the locked limits and the pending list |
| `doc/` | datasheet, design notes, the review table and plots |

The leaf schematics are edited as xschem text.
