# dllx4

dllx4 is a delay-locked 4x clock multiplier for the core clock of a many-core accelerator, delivered as pre-layout IP on the ASAP7 predictive kit at 0.7 V. A 0.75 to 1.0 GHz reference is split into true and complement clocks that drive two cross-coupled lines of eight current-starved stages sharing one control voltage. The loop holds the line at exactly one reference period, eight phase mixers average each tap of the reference line with the opposite tap of the complement line, so the phases are T/8 apart and their duty cycle does not depend on the reference's, and a rising-edge combiner and an inverter-chain buffer deliver 3.0 to 4.0 GHz into 20 fF. Sixteen binary capacitor bands, set by a one-step band calibration, cover the range over corners, and a duty-cycle monitor with test injection serves as a self-test.

## 1. Block diagram

```
        +----------+ REFT/REFC +----------------------------+ A1..A8 +--------+ Y1..Y8 +----------+ CK4 +--------+
 REF -->| refsplit |---------->| delayline: 8 x delaystage  |------->| 8 x    |------->| combiner |---->| outbuf |--> CLKOUT
        +----------+ LINT/LINC |  two cross-coupled lines   | B1..B8 | phase- |        +----------+     +--------+    20 fF
          |  CAPTURE           +----------------------------+        | mixer  |          |  CK4B           |
          |                        ^ VBN VBP           | A8 = FB     +--------+          v                 v
          |                 +-------------+        +-------+  UP/DN  +------------+     clkdiv          dutymon
          +---------------->| replicabias |        |  pfd  |-------->| chargepump |     (REF/4, CK4/64) (DUTYHI/LO)
                            +-------------+        +-------+         +------------+
                                   ^ VCTRL                                  |
                                   +---------------- loopfilter <-----------+
              locksampler (EARLY, HALFEARLY, INWIN) and the control logic dllx4_ctrl (not built yet)
```

## 2. Results

Every row of the specification is listed below with its limit and its worst figure over the corners run. All figures come from one whole run of `make test` (`signoff run signoff/dllx4.toml`) on the commit that this README describes, on schematic transistors of leaf cells netlisted from xschem, with the corners tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %). No row comes from the model yet, because the model is not built. Rows marked "not built" have no bench yet; they and the missed rows stand in `signoff/pending`. The verdict of that run was SIGNOFF OPEN.

| Row | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| lock_typical | locked | locked | tt | loop, schematic transistors | met |
| lock_corners | locked | locked at tt, ss, ff | all | loop, schematic transistors | met |
| static_phase_error | at most 5 ps | 4.41 ps | ss | loop, schematic transistors | met |
| power | at most 20 mW | 0.465 mW | tt | loop, schematic transistors | met |
| model_agreement | at most 20 % | | | model not built | not built |
| lock_time | at most 150 cycles | | | model not built | not built |
| bandwidth_low | at least 10 MHz | | | model not built | not built |
| bandwidth_high | at most 50 MHz | | | model not built | not built |
| random_jitter | at most 4 ps rms | | | model not built | not built |
| range_low | at most 3.0 GHz | 0.317 GHz | ss | tuning, schematic transistors | met |
| range_high | at least 4.0 GHz | 7.05 GHz | ss | tuning, schematic transistors | met |
| band_overlap | at least 10 % | 91.3 % | ss | tuning, schematic transistors | met |
| duty_cycle | at most 3 % | 13.2 % | tt | phases, schematic transistors | missed |
| duty_cycle_mismatch | at most 3 % | | | phases_mc not built | not built |
| tap_spacing | at most 5 ps | 44.7 ps | tt | phases, schematic transistors | missed |
| tap_spacing_mismatch | at most 5 ps | | | phases_mc not built | not built |
| monitor_flags | 0 missed | 0 | all | monitor, schematic transistors | met |
| monitor_quiet | 0 false | 0 | all | monitor, schematic transistors | met |
| monitor_offset (stretch) | reported | | | monitor_mc not built | not built |
| supply_jitter (stretch) | at most 2 ps pp | | | ripple not built | not built |
| logic_bench | 0 failures | | | logic not built | not built |
| logic_cases | at least 8 | | | logic not built | not built |
| logic_reset | 0 unknown | | | logic not built | not built |
| flow_routing | 0 violations | | | flow not built | not built |
| flow_setup | at least 0 ns | | | flow not built | not built |
| flow_hold | at least 0 ns | | | flow not built | not built |

The loop starts in the band that the band search keeps at each corner, with VCTRL set for FB a quarter period early (-249, -239 and -250 ps at tt, ss and ff), and is armed on a REF falling edge. It reaches the 10 % settling bound in 21, 46 and 12 cycles. At ss the loop gain is about 0.06 a cycle against 0.13 at tt, and the error is still shrinking by 5 % a cycle at the end of the 90-cycle run (-2.5 ps in the last cycle), so part of the 4.41 ps at ss is unfinished settling. The whole loop, line to output buffer, draws 0.47 mW at tt, well under the 3 mW budget.

The duty-cycle and spacing rows are missed by a wide margin. The causes found so far are in the design notes: the first line stage is driven by sharp edges and runs fast, the line's delay from the falling reference edge follows the reference duty, the mixers follow the later input at 0.1 T, and A8 carries the detector's and sampler's loads. The figure below shows the lock transient at tt and the bands' tuning ranges at tt, both from that run.

![lock transient](doc/plots/lock_transient.png)
![tuning curves](doc/plots/tuning_curves.png)

Further figures from the same run, for information: the line's delay gain at VPRE is 5.0 ns/V in band 3 at tt; the band search's EARLY flips 44 to 62 ps before d = T; HALFEARLY reads 1 at d = T at every corner; the dividers count 4 and 64; the combiner's set-against-reset skew is 1.28, 2.31 and 0.70 ps and the buffer's rise-against-fall skew 0.45, 1.29 and 0.78 ps at tt, ss and ff.

## 3. Commands

| Command | What it does |
|---|---|
| `make test` | builds the Python environment and the leaf netlists, runs the pytest tests of the measurement code, then `signoff run signoff/dllx4.toml`, and prints `signoff/pending` |
| `make loop` | runs the closed loop at tt, prints its figures and writes `doc/plots/lock_transient.png` |
| `make tuning-plot` | runs the tuning bench at tt and writes `doc/plots/tuning_curves.png` |
| `make bench BENCH=name CORNER=tt` | runs one bench at one corner |

`.ci/run` installs what is missing (apt packages) and calls `make test`. It fails when signoff ends with FAIL or ERROR.

## 4. Tools

The project needs ngspice (45, with the OSDI BSIM-CMG models of the kit), xschem, the ASAP7 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off command, whose last line is its verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The control logic, when it is built, will also need Yosys, the OpenROAD flow scripts and Icarus Verilog, and its bench cocotb.

## 5. Folder layout

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, project symbols in `xschem/sym/` |
| `spice/` | hand-written SPICE above the leaves: the delay line, the loop core and the analog top |
| `benches/` | bench scripts run by signoff; `benches/behavioural/` holds bench-only stand-ins used to close the loop before the transistor blocks existed |
| `dllx4/` | measurement and bench support code, and plots |
| `tests/` | pytest tests of the measurement code; `tests/cases/` for own test inputs, `tests/fixtures/` for files from elsewhere |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and plots |

The leaf schematics are edited as xschem text. Their first placement was typed by small scripts in scratch folders that are not kept, and every edit since is made in the schematic itself.
