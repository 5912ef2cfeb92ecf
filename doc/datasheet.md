# dllx4 datasheet

DLL-based 4x clock multiplier for ASAP7 at 0.7 V, pre-layout IP.

## 1. Description

The dllx4 multiplies a 0.75 to 1.0 GHz reference by four for the core clock of a many-core accelerator. The reference is split into true and complement clocks, which drive two delay lines of current-starved stages that are cross-coupled stage by stage and share one control voltage VCTRL. A first-order delay-locked loop holds the span from tap A0 to tap A8 at exactly one reference period, so each of the eight stages delays by T/8.

Duty-cycle correction is feed-forward. Eight phase mixers each interpolate tap k of the reference line with tap k+4 of the complement line, whose edges are launched by the reference's falling edge. The falling edges of the two inputs straddle the 50 % point by the same time as the rising edges, so every mixed phase has a high time of T/2 whatever the reference duty cycle, and the phases stay T/8 apart. A rising-edge pulse combiner sets its output on the even phases and resets it on the odd ones, and an inverter-chain buffer drives 3.0 to 4.0 GHz into 20 fF.

The line, its tap buffers, the mixers, refsplit's line paths and the replica bias's line-facing devices are drawn at 42 times a unit cell, each device as one-fin instances, so that threshold mismatch averages over many devices, and each stage carries cross-coupled keepers that regenerate its edges. Sixteen capacitor bands cover the range over corners. The control logic chooses the band by one step launched into the line per trial, closes the loop, qualifies the lock with a half-line test that refuses every harmonic, watches for loss of lock and false lock, and runs a duty-cycle self-test through a transistor-level monitor.

## 2. Block diagram

The blocks and their main nets are shown below. Every block is a leaf cell drawn in xschem, except the delay line, the mixer bank and the tops, which are SPICE, and the control logic, which is SystemVerilog.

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

## 3. Pins

The pins of the IP are listed below. The analog flags and controls between the analog top and the logic are internal.

| Pin | Direction | Width | Function |
|---|---|---|---|
| REF | in | 1 | reference clock, 0.75 to 1.0 GHz, duty cycle 40 to 60 % |
| CLKOUT | out | 1 | output clock, 4 x REF, into 20 fF |
| CLKDIV4 | out | 1 | logic clock, REF/4, for the register port |
| RESETN | in | 1 | asynchronous reset, active low, held low for at least 1 us after VDD is within its range (section 4), whose release is retimed through two flip-flops |
| REGADDR | in | 4 | register address |
| REGWRITE, REGREAD | in | 1 each | write and read strobes, synchronous to CLKDIV4 |
| REGWDATA | in | 16 | write data |
| REGRDATA | out | 16 | registered read data |
| VDD, VSS | supply | | 0.7 V +-5 % |

## 4. Control and registers

RESETN must stay low for at least 1 us after VDD is within its range, because the replica bias's two reference filters (100 kOhm and 1 pF each) take about 0.5 us to settle with nominal passives and 44 % longer with passives at +20 % (design notes, 35). A release before the bias has settled lets the band search and the lock detector see a line whose delay is still moving, so LOCKED can be set and then lost. No bench ramps VDD, and the 1 us is set from the filters' time constants. After reset the logic holds VCTRL at VPRE for seven logic cycles, in which a preset from either end of the VCTRL window settles within 0.5 mV at every corner (row preset_settled), and then searches the bands. For each trial the line input is held low, one rising step is launched on a REF edge, and the lock sampler takes A8 one REF edge later through a copy of stage 0, so that EARLY reads whether the step crossed the locked span in less than one period. The search is binary over the four bits and keeps the longest band whose delay is below T, and band 0 is tried as well. The loop is then closed with the detector armed on an A0 falling edge. LOCKED is set once INWIN has held for the LOCKCFG count and a half-line test (A6 captured one period after a step) has read early, which refuses every harmonic lock.

In lock, loss of INWIN for the LOCKCFG count clears LOCKED, sets LOSTLOCK and restarts from the preset. The false-lock guard counts FBDIV edges over 64 logic cycles and accepts 15 to 17. No lock within 64 logic cycles of closing, a failed half-line test, a lock qualified after a search that set OUTRANGE and a wrong count are failed attempts, and three of them set CALFAIL. The self-test injects +10 % and then -10 % of duty into the monitor, and STPASS is set when DUTYHI and then DUTYLO respond. The analog flags pass through two-flop synchronisers.

Standby stops the line and the pump while the band code and VCTRL are held. Setting CTRL bit 4 takes effect in lock, and a request made in any other state is held until the loop locks. In standby the line input rests low, the detector is disarmed, the pump is off and VCTRL floats on the filter capacitor, so CLKOUT stops. TEST returns to no injection, LOCKED reads 0 and STATUS bit 10 reads 1. Clearing the bit lets the line refill from REF for one logic cycle, then arms the detector and enables the pump, and two INWIN readings in a row set LOCKED again without a band search. After a standby of 1024 logic cycles or more the half-line test runs before LOCKED, and a relock that has not qualified within 16 logic cycles falls back to the full start from the preset with a band search. Section 15 gives the relock figures.

The logic's ports toward the analog top are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| CLKDIV4 | in | 1 | logic clock, REF/4 |
| EARLY, HALFEARLY, INWIN, FBDIV, DUTYHI, DUTYLO | in | 1 each | analog flags |
| CALSEL | out | 1 | line input is the calibration step (1) or REF (0) |
| STEP | out | 1 | calibration step level, launched by refsplit on the next REF edge |
| ARM | out | 1 | detector armed on the next A0 falling edge |
| PRESET | out | 1 | holds VCTRL at VPRE |
| EN | out | 1 | charge pump on |
| BAND | out | 4 | band code, 8 after reset |
| TEST | out | 2 | bit 0 injects +10 % (DUTYHI), bit 1 injects -10 % (DUTYLO) |

The register block holds four registers. Addresses 4 to 15 read 0 and ignore writes, and writes in the two cycles after RESETN rises are lost.

| Address | Name | Fields |
|---|---|---|
| 0 | CTRL | 0 ENABLE (1 after reset), 1 RECAL (write 1 to restart and clear CALFAIL), 2 SELFTEST (write 1 to request, reads 1 until done), 3 BANDOVR, 4 STANDBY (1 requests standby, 0 relocks) |
| 1 | BAND | [3:0] band in use; a write is taken only with BANDOVR set, and closes the loop at that band with no search |
| 2 | STATUS | 0 LOCKED, 1 LOSTLOCK, 2 CALDONE, 3 CALFAIL, 4 FALSELOCK, 5 STDONE, 6 STPASS, 7 DUTYHI, 8 DUTYLO, 9 OUTRANGE (search ended on an end band read on the wrong side; a lock qualified after such a search counts as a failed attempt and never sets LOCKED), 10 STANDBY (line and pump stopped); LOSTLOCK and FALSELOCK are sticky, write 1 to clear |
| 3 | LOCKCFG | [5:0] INWIN cycles to lock (8), [13:8] INWIN-false cycles for loss of lock (4) |

## 5. Operating conditions

The conditions below bound every figure of this datasheet.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 0.665 | 0.70 | 0.735 | V |
| Temperature | -40 | 25 | 125 | C |
| Reference frequency | 0.75 | | 1.0 | GHz |
| Reference duty cycle | 40 | 50 | 60 | % |
| Output frequency | 3.0 | | 4.0 | GHz |
| Output load | | 20 | | fF |
| Resistor and capacitor spread | -20 | 0 | +20 | % |
| Wire load on each local net | | 0.15 | | fF |

The corners judged in CI are listed below. The crossings of section 10 put each process at the other corners' temperature, supply or passives.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | nominal |
| ss | slow | 0.665 V | 125 C | +20 % |
| ff | fast | 0.735 V | -40 C | -20 % |

## 6. Results

Every row of the specification is listed below with its limit, its worst figure over the corners run, the margin to the nearer bound in the row's unit (negative where the row is missed) and the bench that made it. All figures come from one whole run of `.ci/run` on a clean clone of commit 01c377f. "Schematic transistors" means leaf cells netlisted from xschem with junction areas and wire loads, and "model" means the sampled loop model with its parameters from block simulations made by the same bench at the same corner. No analog layout is drawn, and the only layout is the control logic's, routed by the stock OpenROAD flow. The tables of this datasheet marked as written by `make datasheet` come from that run's folders.

<!-- results: begin -->
| Row | Limit | Worst | Corner | Margin | Run | Status |
|---|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 | tt | 0 | loop, schematic transistors | met |
| lock_corners | at least 1 | 1 | tt | 0 | loop, schematic transistors | met |
| static_phase_error | at most 5 ps | 0.1649 ps | tt | 4.84 | loop, schematic transistors | met |
| power | at most 20 mW | 9.319 mW | tt | 10.7 | loop, schematic transistors, the loop's blocks without the capture path, second output buffer, lock sampler, dividers and monitor | met |
| model_agreement | at most 20 % | 10.57 % | ff | 9.43 | loop, model against schematic transistors | met |
| lock_time | at most 150 cycles | 88 cycles | ss | 62 | model, from block simulations | met |
| bandwidth_low | at least 10 MHz | 11.66 MHz | ss | 1.66 | model, from block simulations | met |
| bandwidth_high | at most 50 MHz | 40.72 MHz | ff | 9.28 | model, from block simulations | met |
| random_jitter | at most 4 ps | 0.5097 ps | ss | 3.49 | model, estimate from simulated sensitivities and device noise | met |
| range_low | at most 3 GHz | 2.246 GHz | ff | 0.754 | tuning, schematic transistors | met |
| range_high | at least 4 GHz | 4.928 GHz | ss | 0.928 | tuning, schematic transistors | met |
| band_overlap | at least 10 % | 58.58 % | ff | 48.6 | tuning, schematic transistors | met |
| duty_cycle | at most 3 % | 2.423 % | ss | 0.577 | phases, schematic transistors | met |
| duty_cycle_mismatch | at most 3 % | 1.902 % | tt | 1.1 | phases_mc, 4 seeds, schematic transistors | met |
| tap_spacing | at most 5 ps | 6.68 ps | ss | -1.68 | phases, schematic transistors | missed |
| tap_spacing_mismatch | at most 5 ps | 3.829 ps | tt | 1.17 | phases_mc, 4 seeds, schematic transistors | met |
| monitor_flags | at most 0 | 0 | tt | 0 | monitor, schematic transistors | met |
| monitor_quiet | at most 0 | 0 | tt | 0 | monitor, schematic transistors | met |
| monitor_offset | reported | 0.832 % | tt |  | monitor_mc, 16 seeds, schematic transistors | measured (stretch) |
| supply_jitter | at most 2 ps | 42.83 ps | ss | -40.8 | ripple, schematic transistors | missed (stretch) |
| logic_bench | at most 0 | 0 | tt | 0 | logic, Icarus around the model | met |
| logic_cases | at least 8 | 47 | tt | 39 | logic, Icarus around the model | met |
| logic_reset | at most 0 | 0 | tt | 0 | reset, Icarus | met |
| flow_routing | at most 0 | 0 | tt | 0 | flow, routed logic of the stock OpenROAD flow | met |
| flow_setup | at least 0 ns | 2.648 ns | tt | 2.65 | flow, routed logic of the stock OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.02263 ns | tt | 0.0226 | flow, routed logic of the stock OpenROAD flow | met |
<!-- results: end -->

The rows of the project's own below hold the block budgets that the rows above rest on, from the same run.

<!-- budgets: begin -->
| Row | Limit | Worst | Corner | Margin | Run | Status |
|---|---|---|---|---|---|---|
| early_flip | -10 to 10 ps | -2.019 ps | ff | 7.98 | tuning, schematic transistors | met |
| capture_match | -10 to 10 ps | -5.257 ps | ss | 4.74 | tuning, schematic transistors | met |
| halfearly_at_lock | at least 1 | 1 | tt | 0 | tuning, schematic transistors | met |
| band_reach | at least 1.1 | 1.111 | ff | 0.0105 | tuning, schematic transistors | met |
| bias_match | at most 5 % | 4.6 % | ss | 0.4 | tuning, schematic transistors | met |
| range_low_spare | at most 2.727 GHz | 2.246 GHz | ff | 0.481 | tuning, schematic transistors | met |
| range_high_spare | at least 4.4 GHz | 4.928 GHz | ss | 0.528 | tuning, schematic transistors | met |
| search_slow_side_750 | at least 0 % | 0.3958 % | ff | 0.396 | tuning, schematic transistors | met |
| search_slow_side_1000 | at least 0 % | 0.2413 % | ff | 0.241 | tuning, schematic transistors | met |
| lock_gain_750 | at most 3 /V | 2.844 /V | ss | 0.156 | tuning, schematic transistors | met |
| lock_gain_1000 | at most 3 /V | 2.613 /V | ss | 0.387 | tuning, schematic transistors | met |
| bias_pole | at least 10 | 12.2 | ff | 2.2 | model, from block simulations | met |
| duty_1g | at most 3 % | 0.6668 % | ff | 2.33 | duty_1g, schematic transistors | met |
| mixer_gain | at most 0.1 | 0.03195 | ss | 0.068 | phases, schematic transistors | met |
| stage_df_dr | at most 0.3 ps | 10.63 ps | ss | -10.3 | phases, schematic transistors | missed |
| combiner_skew | at most 1 ps | 0.8472 ps | ff | 0.153 | phases, schematic transistors | met |
| buffer_skew | at most 0.5 ps | 0.407 ps | ff | 0.093 | phases, schematic transistors | met |
| pump_match | at most 2 % | 1.111 % | ss | 0.889 | pump, schematic transistors | met |
| pump_balance | at most 1 ps | 0.3579 ps | ss | 0.642 | pump, schematic transistors | met |
| pump_skew | at most 1 ps | 0.5089 ps | ss | 0.491 | pump, schematic transistors | met |
| pump_prearm | at most 0.01 fC | 0.0006385 fC | ss | 0.00936 | pump, schematic transistors | met |
| preset_settled | at most 2 mV | 1.126 mV | ss | 0.874 | pump, schematic transistors | met |
| sampler_window | 10 to 25 ps | 11.65 ps | ff | 1.65 | timing, schematic transistors | met |
| sampler_window_zero | at least 1 | 1 | tt | 0 | timing, schematic transistors | met |
| early_decision | at most 10 ps | 1.949 ps | ff | 8.05 | timing, schematic transistors | met |
| loop_duty | at most 3 % | 0.6813 % | ss | 2.32 | loop, schematic transistors | met |
| loop_spacing | at most 5 ps | 1.439 ps | ss | 3.56 | loop, schematic transistors | met |
| loop_tail | at most 0.25 ps | 0.159 ps | ff | 0.091 | loop, schematic transistors | met |
| loop_drift | at most 0.05 ps | 0.01871 ps | ff | 0.0313 | loop, schematic transistors | met |
| loop_start | 200 to 300 ps | 260.7 ps | ss | 39.3 | loop, schematic transistors | met |
| loop_devices | at most 500 | 554 | tt | -54 | loop, schematic transistors | missed |
| monitor_selftest | at most 0 | 0 | tt | 0 | monitor, schematic transistors | met |
| monitor_trip_high | 52 to 54 % | 53.03 % | tt | 0.969 | monitor, schematic transistors | met |
| monitor_trip_low | 46 to 48 % | 47.07 % | ss | 0.934 | monitor, schematic transistors | met |
| monitor_mc_flags | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_quiet | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_selftest | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_offset_sigma | at most 0.33 % | 0.2773 % | tt | 0.0527 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_transient | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| duty_cycle_mismatch_pooled | at most 3 % | 3.343 % | tt | -0.343 | phases_mc, 4 seeds, schematic transistors | missed |
| tap_spacing_mismatch_pooled | at most 5 ps | 4.849 ps | tt | 0.151 | phases_mc, 4 seeds, schematic transistors | met |
<!-- budgets: end -->

The bands' tuning ranges at tt are shown below, from the tuning bench of the same run (schematic transistors).

![tuning curves](plots/tuning_curves.png)

## 7. Closed loop

The loop bench closes the analog loop on transistors (refsplit, line, bias, detector, pump, filter, mixers, combiner and buffer, with copies of the input transistors that the top hangs on their nets, 554 devices, each group of one-fin instances merged into one device) at 1 GHz, at a time step of at most 2 ps. It starts in the band that the model's band search keeps, with VCTRL set for FB a quarter period late, and the detector is held disarmed until it is armed on a REF falling edge, so the first armed errors lie near the model's 250 ps. The run lasts until the model's loop gain lets the decaying tail move the 20-cycle mean by less than 0.25 ps, and the static phase error is that mean. The transistors' settling time is compared with the model's for the same start (row model_agreement). The lock transient at tt is shown below, from the run of section 6 (schematic transistors).

![lock transient](plots/lock_transient.png)

`make loop-logic` closes the same loop with the lock sampler, the dividers, the capture path, the monitor and the control logic itself (through ngspice's d_cosim and Icarus), from reset through the band search to LOCKED. On revision 2's line at tt it read LOCKED 216 reference cycles (54 logic cycles) after RESETN rose, after four band trials that kept band 3, one closing and one half-line test (bench loop_logic, commit c72297f, schematic transistors, design notes 24.5). It was not run again on revision 3's line. An earlier run found the band search's repeated captures of design notes 24.1, whose fix is in the present refsplit.

## 8. Feed-forward duty correction

The duty row is met at every corner with single and doubled wire loads, and the spacing row is missed at tt and ss at 40 and 60 % reference duty (section 6). The mixers weigh their two inputs within a few hundredths of one half and the combiner and buffer skews stay within their budgets, so the correction itself acts. What remains lies in the line. The delay of a fall-launched stage still follows the reference duty (row stage_df_dr), mostly in stage 1, which carries a skew between stage 0's two rails that grows with the band (design notes 34.5, 39.5), and the complement taps that feed Y5 to Y8 arrive out of step by that much. Revision 3 of the line added regenerating keepers, neutralizers of the edges' kicks on the bias nets and symmetric LINT and LINC paths, and scaled the line and the mixers by 42 for matching, which brought the pooled interval sigma under mismatch to about 0.7 to 0.8 ps (design notes 33 to 40). The attempts on the remaining memory are recorded in the design notes (33, 37.5, 39), and the rows that stay missed stand in section 16.

## 9. Margins with doubled wire loads

No analog cell is drawn on this kit, so every wire load doubled stands in for layout parasitics. The table below gives, for each row, the worst figure and corner with single and with doubled wire loads and the margin to the nearer bound. Figures marked CI come from the run of section 6, with `signoff/dllx4.toml` for single loads and `signoff/dllx4_wire2x.toml` for doubled loads on the block benches. Those marked `make wire2x-long` come from that target (design notes, 19), which runs the loop, the mismatch benches and the ripple bench with doubled loads, since CI cannot afford them on a two-core machine. The mismatch and stretch rows are judged with single wire loads only. The table is written by `make margins`.

<!-- margins: begin -->
| Row | Limit | Worst, wire 1 | Margin | Worst, wire 2 | Margin |
|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 at tt (CI) | 0 | 1 at ff wire=2.0 (make wire2x-long) | 0 |
| lock_corners | at least 1 | 1 at tt (CI) | 0 | 1 at ff wire=2.0 (make wire2x-long) | 0 |
| static_phase_error | at most 5 ps | 0.1649 at tt (CI) | 4.84 | 0.3257 at ss wire=2.0 (make wire2x-long) | 4.67 |
| power | at most 20 mW | 9.319 at tt (CI) | 10.7 | 15.73 at ff wire=2.0 (make wire2x-long) | 4.27 |
| model_agreement | at most 20 % | 10.57 at ff (CI) | 9.43 | 3.188 at tt wire=2.0 (make wire2x-long) | 16.8 |
| lock_time | at most 150 cycles | 88 at ss (CI) | 62 | 88 at ss (CI, wire 2) | 62 |
| bandwidth_low | at least 10 MHz | 11.66 at ss (CI) | 1.66 | 11.68 at ss (CI, wire 2) | 1.68 |
| bandwidth_high | at most 50 MHz | 40.72 at ff (CI) | 9.28 | 40.71 at ff (CI, wire 2) | 9.29 |
| random_jitter | at most 4 ps | 0.5097 at ss (CI) | 3.49 | 0.5088 at ss (CI, wire 2) | 3.49 |
| range_low | at most 3 GHz | 2.246 at ff (CI) | 0.754 | 2.246 at ff (CI, wire 2) | 0.754 |
| range_high | at least 4 GHz | 4.928 at ss (CI) | 0.928 | 4.917 at ss (CI, wire 2) | 0.917 |
| band_overlap | at least 10 % | 58.58 at ff (CI) | 48.6 | 58.63 at ff (CI, wire 2) | 48.6 |
| duty_cycle | at most 3 % | 2.423 at ss (CI) | 0.577 | 2.515 at ss (CI, wire 2) | 0.485 |
| duty_cycle_mismatch | at most 3 % | 1.902 at tt (CI) | 1.1 | 2.291 at tt wire=2.0 (make wire2x-long) | 0.709 |
| tap_spacing | at most 5 ps | 6.68 at ss (CI) | -1.68 | 6.76 at ss (CI, wire 2) | -1.76 |
| tap_spacing_mismatch | at most 5 ps | 3.829 at tt (CI) | 1.17 | 3.937 at tt wire=2.0 (make wire2x-long) | 1.06 |
| monitor_flags | at most 0 | 0 at tt (CI) | 0 | 0 at tt (CI, wire 2) | 0 |
| monitor_quiet | at most 0 | 0 at tt (CI) | 0 | 0 at tt (CI, wire 2) | 0 |
| monitor_offset | reported | 0.832 at tt (CI) |  | 0.8314 at tt wire=2.0 (make wire2x-long) |  |
| supply_jitter | at most 2 ps | 42.83 at ss (CI) | -40.8 | 38.51 at tt wire=2.0 (make wire2x-long) | -36.5 |
| logic_bench | at most 0 | 0 at tt (CI) | 0 | no wire load |  |
| logic_cases | at least 8 | 47 at tt (CI) | 39 | no wire load |  |
| logic_reset | at most 0 | 0 at tt (CI) | 0 | no wire load |  |
| flow_routing | at most 0 | 0 at tt (CI) | 0 | no wire load |  |
| flow_setup | at least 0 ns | 2.648 at tt (CI) | 2.65 | no wire load |  |
| flow_hold | at least 0 ns | 0.02263 at tt (CI) | 0.0226 | no wire load |  |
<!-- margins: end -->

## 10. Crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow: ss at -40 C, ff at 125 C and 0.665 V, tt with the passives at -20 % and +20 %, ss at -20 % and ff at +20 % (`make crossings` on revision 3's line, commit 3203fe7, table in the design notes, 18). Every block works at every crossing, and every row of the specification made there is met. Five figures of rows of the project's own miss there (band_reach at ss and -40 C and at ff with +20 % passives, pump_skew at ss and -40 C, bias_match at ss with -20 % passives and bias_pole at ff with +20 % passives), and they stand in section 16.

## 11. Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate from simulated sensitivities and device noise. The model bench takes each line stage's impulse sensitivity from small charge kicks in one transient and the stage and bias noise from .noise at the cycle's bias points, and integrates the output jitter from 1 to 500 MHz through the loop's closed-loop response, with the reference's own jitter excluded. The table below gives the estimate by source at each corner in ps rms, from the run of section 6 (model from block simulations). It is written by `make datasheet`.

<!-- jitter: begin -->
| Source | tt | ss | ff |
|---|---|---|---|
| line stages, white noise | 0.17 | 0.33 | 0.10 |
| line stages, flicker noise | 0.01 | 0.01 | 0.01 |
| replica bias | 0.29 | 0.39 | 0.24 |
| total | 0.34 | 0.51 | 0.26 |
<!-- jitter: end -->

The estimate fell from 2.0, 2.7 and 1.4 ps in revision 2 to 0.34, 0.51 and 0.26 ps, since the line at scale 42 carries 42 times the current on the same delays, and the replica bias now holds the largest share.

![jitter by source](plots/jitter_by_source.png)

## 12. Supply ripple

The ripple bench runs the line, the mixers, the combiner and both output buffers locked at 1 GHz with 10 mV of amplitude at 50 MHz on every block's supply, while the reference's drivers stay on a clean supply. VCTRL is held on the loop filter with the detector disarmed, so the loop's own correction is left out, which is pessimistic. The CLKOUT rising edges over one whole ripple period are held against a T/4 grid on which each of the four edges of a reference period keeps its own static offset, with the run's slow drift removed, and supply_jitter is the peak to peak of what remains. The row is a stretch row and is missed at every corner (section 6): 37.9, 42.8 and 30.8 ps at tt, ss and ff against 2 ps, where revision 2's unscaled line read 24.8, 27.3 and 21.1 ps. The scaled line's rise was not traced. With the ripple on one block's supply at a time (`make ripple-blocks`, tt, commit ff17e61, schematic transistors, in the bench's earlier form that compared each edge with a run without ripple) the line alone gives 42.5 ps and the replica bias alone 18.8 ps of the opposite sign, while refsplit and the mixer bank give under 1 ps each. The starved stages' delay moves with their supply, the replica bias cancels only about 45 % of it, and the loop, whose bandwidth lies below 50 MHz, removes little. Meeting the row needs over 25 dB more supply rejection on the line and its bias at 50 MHz (about 23 dB on revision 2's figures) (design notes, 23).

## 13. Power

The power row is judged on the loop bench in lock at 1 GHz (section 6), and its figure covers the loop's blocks alone, without the capture path, the second output buffer and its 20 fF, the lock sampler, the dividers and the monitor, whose draw was not measured on revision 3's line (the bench carries the first four only as the input transistors that load the loop's nets). The table below splits the loop's supply power by block, each block fed through a 0 V source of its own, over the loop's last cycles at each corner in the run of section 6 (schematic transistors, mW). The blocks sum to the total within 0.01 %. It is written by `make datasheet`.

<!-- power: begin -->
| Source | tt | ss | ff |
|---|---|---|---|
| delay lines, stage 0, tap buffers and capture copy inputs | 7.307 | 4.787 | 12.470 |
| phase mixers | 0.285 | 0.346 | 0.302 |
| replica bias | 1.413 | 0.874 | 2.537 |
| reference split | 0.151 | 0.129 | 0.183 |
| detector and charge pump | 0.084 | 0.053 | 0.141 |
| combiner and output buffer | 0.077 | 0.076 | 0.079 |
| filter and the top's input loads | 0.002 | 0.002 | 0.002 |
| total | 9.319 | 6.268 | 15.715 |
<!-- power: end -->

The line scaled for matching takes about four fifths of the power, and the replica bias, which drives the line's gate load without decoupling capacitors, most of the rest (design notes 35, 36.5). With doubled wire loads the loop draws 9.33, 6.29 and 15.73 mW at tt, ss and ff (`make wire2x-long` on commit 3203fe7).

## 14. Control logic and its layout

The control logic is synthesisable SystemVerilog (`rtl/dllx4_ctrl.sv`) and runs through the kit's stock OpenROAD flow on asap7 with one script (`make flow`, bench flow): synthesis at the slow corner, a 4000 ps clock on CLKDIV4, 20 % port delays, repair at the slow and fast corners, routing, and the finish reports. Timing is read on the routed layout with extracted wires at the slow and fast corners with a 5 % derate (rows flow_routing, flow_setup and flow_hold of section 6). The flow's `make lvs` fails as installed and is not run, and neither is its DRC. With the standby states the routed logic holds 1283 instances in 145.9 um2 of cells (`make flow` on commit dbe655f, design notes 22), and its hold slack at the fast corner is the smallest margin of the three flow rows. The routed layout is shown below, from the same run (routing layers M1 to M7 and their vias).

![routed control logic](plots/logic_layout.png)

The logic's self-checking bench closes its loops around the model in Icarus (bench logic). Its cases cover the cold start at each corner and reference, calibration that cannot succeed beyond the line's reach at each corner, a stopped reference, harmonic starts, a synchroniser that resolves at random, the self-test, a reference step, the band override, loss of lock, the register port and standby. Three failing cases stay in as listed misses (`tests/cases/logic_misses.txt`): at 0.6 and 1.5 GHz (tt) the typical line reaches the reference inside the VCTRL window, so calibration locks instead of ending in CALFAIL, and the re-centred bands cannot hold a 3T harmonic long enough for the half-line test to act (design notes, 15.4 and 30). References about 20 % beyond the reach at tt, ss and ff end in CALFAIL with LOCKED low. The reset test reads no unknown output.

Each of four planted faults fails its row in the run of section 6. The charge pump's mirror eight times too large fails bandwidth_high through the model, a mixer wired to tap k+3 fails duty_1g, the false-lock guard's one-sided count fails logic_bench through its 2T case, and the flow's clock period written in ns where the asap7 constraints take ps fails flow_setup.

## 15. Standby

Standby (section 4) holds the band and VCTRL with the line and the pump stopped. The held filter drifts by under 1 mV/us at every corner and at the two crossings that bound the leakage (bench standby_leak, schematic transistors, design notes 25). In the model every corner at 0.75 and 1.0 GHz reads LOCKED 20 reference cycles after a release from 1 us of standby, which is the goal, and the logic bench checks the same count on its standby cases. On transistors (`make loop-standby`, tt, 40 ns of standby) the error is back inside 15 ps and the INWIN window from the second cycle after the release, and LOCKED is read at cycle 20 (design notes, 25). With revision 3's refsplit the first error after the release reads -0.13 ps, where revision 2's launched one early edge as CALSEL fell and read +140 ps (commit 939623b, before the final band set, design notes 34). On revision 2's line the transistors locked about 2 ps late, near the late edge of the INWIN window, so leakage takes the first reading out of the window after about 1 us of standby at tt and 0.5 us at ff, after which the relock reads LOCKED later than 20 cycles (an estimate from the model's pull-in, not run on transistors).

## 16. Known limitations

Every item below stands in `signoff/pending`, which CI prints after each run, with its figure and reason. It is written by `make datasheet`.

<!-- pending: begin -->
| Item | Reason |
|---|---|
| dllx4:spec:tap_spacing | 5.20 ps at tt, 6.68 ps at ss against at most 5 ps, 4.53 ps at ff (bench phases, clean-clone run of 01c377f, worst at 40 or 60 % reference duty with the span at T +-5 ps): the line's accumulated df - dr at 40 and 60 % duty, most of it stage 1's, which carries the skew that stage 0 leaves between its rails behind refsplit's sharp edges (design notes 34.5, 39.5); attempts on revision 3 are recorded in design notes 33.2 to 33.6, 37.4, 37.5, 37.12 and 39.4 to 39.7 |
| dllx4:spec:stage_df_dr | 5.20 ps at tt, 10.63 ps at ss, 3.43 ps at ff (bench phases, clean-clone run of 01c377f, worst stage, each stage 1): stage 1 carries stage 0's rail skew, which grows with the band; stages 2 to 8 read within 1.81, 3.40 and 1.12 ps; regenerating keepers of 6 fins a unit, the bias neutralizers and symmetric LINT and LINC paths are in, and 10-fin and 8-fin keepers, unstarved finishers, keepers on their own starved nodes, capacitance on N, the replica at 0.50 VDD, a lead stage ahead of stage 0 and refsplit's output drivers at a quarter and at twice their fins were tried (design notes 33, 37.4, 37.5, 37.12, 39) |
| dllx4:spec:loop_devices | 554 transistors against at most 500 (bench loop, clean-clone run of 01c377f, at tt, ss and ff): revision 3 adds two neutralizers a stage, refsplit's two matched launch paths with their latches and keepers (80 transistors against 53) and the combiner's cross pair; merging copies of one kind on one net saved 4 (design notes 36.6); the row bounds the loop's CPU time, which stays within its budget (design notes 17) |
| dllx4:spec:duty_cycle_mismatch_pooled | 3.34 % at tt (bench phases_mc, 4 seeds, clean-clone run of 01c377f, nominal plus 2.5 pooled sigma; 3.56 % with doubled wires, make wire2x-long on 3203fe7; design notes 36.8, 37, 19): the pooled duty sigma of 0.70 % and a nominal of 1.58 % at a span of T; the worst seed reads 1.90 % (met; 2.29 % with doubled wires); the scale of 42 gives the sigma the plan predicted, and the nominal part is the line's df - dr |
| stretch:supply_jitter | 37.88 ps at tt, 42.83 ps at ss, 30.82 ps at ff (bench ripple, clean-clone run of 01c377f; 38.51 ps at tt with doubled wires; 24.80, 27.30 and 21.12 ps in revision 2) against at most 2 ps peak to peak, 10 mV at 50 MHz on every block's supply, 1 GHz, VCTRL held on its filter with the loop open: the line's starved stages move their delay with VDD and the replica bias cancels only part of it (design notes 23); the line and its bias need well over 20 dB more supply rejection at 50 MHz; no design change has been tried yet |
| dllx4_wire2x:spec:tap_spacing | 5.27 ps at tt, 6.76 ps at ss against at most 5 ps, 4.33 ps at ff (bench phases, doubled wire loads, clean-clone run of 01c377f): as dllx4:spec:tap_spacing |
| crossings:ss_cold:band_reach | 1.077 at ss and -40 C against at least 1.1 (bench tuning): the band weights were widened so that band 15 reaches 0.75 GHz at VPRE at ff (design notes 37.7), and sixteen bands then keep less than 10 % reach at two crossings; a five-bit band code would give the room back and is not built |
| crossings:ff_high_rc:band_reach | 1.072 at ff with passives +20 % against at least 1.1 (bench tuning): as at ss and -40 C |
| crossings:ss_cold:pump_skew | 1.87 ps at ss and -40 C against at most 1 ps (bench pump): the detector's two output stages, an inverter and a pass gate of different kinds, part further in the cold (design notes 40); 0.51 ps at ss |
| crossings:ss_low_rc:bias_match | 5.05 % at ss with passives -20 % against at most 5 % (bench tuning): the replica's copy of the starving current parts from the line's own rail (5.41 % in revision 2) |
| crossings:ff_high_rc:bias_pole | 9.61 at ff with passives +20 % against at least 10 (bench model): the bias's compensation and the stages' neutralizers scale with cscale and slow the pole, while the loop's highest bandwidth there is 32.7 MHz |
| J1 | not built: the mixers fight whenever their inputs disagree, so the dummy mixers and, while the line is held, every mixer draw current (about 19.4 mW with the line held at tt by the review's operating point); mixers without contention, a standby bench with power by block and the capture copy's power are not built (design review, J1) |
| J2 | not built: phases_mc judges at a span of exactly T, where phases judges at T and T +-5 ps; the spans set by K3 and the pump bench's seeds of the charge-balance point are not built (design review, J2) |
| J3 | not built: stage 1 carries stage 0's rail skew (stage_df_dr and tap_spacing above); mixer inputs with a load independent of the other input, the stage memory brought down and two pre-stages ahead of stage 0 and the capture copy are not built (design review, J3) |
| J4 | not built: the ripple bench runs at 1 GHz only, the rise from revision 2 is not traced, and the supply feed-forward into the bias is not built (design review, J4) |
| J5 | not built: refsplit's step latch and the detector's arm latch hold their state by leakage, and the loop deck's 1e9 ohm shunt retry stays; keepers and decks without the shunt are not built (design review, J5) |
| J6 | the duty_cycle_mismatch_pooled reason and the datasheet's block diagram are mended; the CPU budget with revision 4 in it cannot be judged before revision 4 is built (design review, J6) |
| K1 | not built: the capture copy's input is a pulse as long as REF's high time, not a step held until the flush (design review, K1) |
| K2 | not built: the model does not carry the lead of stages ahead of A0, which matters once the pre-stages of J3 are in (design review, K2) |
| K3 | not built: the mismatch rows judged at the loop's own span error under mismatch, with a row of the project's own that holds it within 2 ps (design review, K3) |
| K4 | not built: the supply feed-forward at VBN with ICP following, the compensated dividers and the AC run from VDD (design review, K4) |
| K5 | not built: the loop deck's device count by block and the cuts of K5 wait for revision 4; loop_devices stands above (design review, K5) |
<!-- pending: end -->
