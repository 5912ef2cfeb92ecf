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

## 3. Pins

The pins of the IP are listed below. The analog flags and controls between the analog top and the logic are internal.

| Pin | Direction | Width | Function |
|---|---|---|---|
| REF | in | 1 | reference clock, 0.75 to 1.0 GHz, duty cycle 40 to 60 % |
| CLKOUT | out | 1 | output clock, 4 x REF, into 20 fF |
| CLKDIV4 | out | 1 | logic clock, REF/4, for the register port |
| RESETN | in | 1 | asynchronous reset, active low, whose release is retimed through two flip-flops |
| REGADDR | in | 4 | register address |
| REGWRITE, REGREAD | in | 1 each | write and read strobes, synchronous to CLKDIV4 |
| REGWDATA | in | 16 | write data |
| REGRDATA | out | 16 | registered read data |
| VDD, VSS | supply | | 0.7 V +-5 % |

## 4. Control and registers

After reset the logic holds VCTRL at VPRE for seven logic cycles, in which a preset from either end of the VCTRL window settles within 0.5 mV at every corner (row preset_settled), and then searches the bands. For each trial the line input is held low, one rising step is launched on a REF edge, and the lock sampler takes A8 one REF edge later through a copy of stage 0, so that EARLY reads whether the step crossed the locked span in less than one period. The search is binary over the four bits and keeps the longest band whose delay is below T, and band 0 is tried as well. The loop is then closed with the detector armed on an A0 falling edge. LOCKED is set once INWIN has held for the LOCKCFG count and a half-line test (A6 captured one period after a step) has read early, which refuses every harmonic lock.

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

Every row of the specification is listed below with its limit, its worst figure over the corners run, the margin to the nearer bound in the row's unit (negative where the row is missed) and the bench that made it. All figures come from one whole run of `.ci/run` on a clean clone of commit 5cecef2. "Schematic transistors" means leaf cells netlisted from xschem with junction areas and wire loads, and "model" means the sampled loop model with its parameters from block simulations made by the same bench at the same corner. No analog layout is drawn, and the only layout is the control logic's, routed by the stock OpenROAD flow. The tables of this datasheet marked as written by `make datasheet` come from that run's folders.

<!-- results: begin -->
| Row | Limit | Worst | Corner | Margin | Run | Status |
|---|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 | tt | 0 | loop, schematic transistors | met |
| lock_corners | at least 1 | 1 | tt | 0 | loop, schematic transistors | met |
| static_phase_error | at most 5 ps | 0.7936 ps | ss | 4.21 | loop, schematic transistors | met |
| power | at most 20 mW | 0.3841 mW | tt | 19.6 | loop, schematic transistors | met |
| model_agreement | at most 20 % | 12.21 % | tt | 7.79 | loop, model against schematic transistors | met |
| lock_time | at most 150 cycles | 84 cycles | ss | 66 | model, from block simulations | met |
| bandwidth_low | at least 10 MHz | 12.94 MHz | ss | 2.94 | model, from block simulations | met |
| bandwidth_high | at most 50 MHz | 49.28 MHz | ff | 0.719 | model, from block simulations | met |
| random_jitter | at most 4 ps | 2.663 ps | ss | 1.34 | model, estimate from simulated sensitivities and device noise | met |
| range_low | at most 3 GHz | 2.201 GHz | ff | 0.799 | tuning, schematic transistors | met |
| range_high | at least 4 GHz | 5.307 GHz | ss | 1.31 | tuning, schematic transistors | met |
| band_overlap | at least 10 % | 55.54 % | ff | 45.5 | tuning, schematic transistors | met |
| duty_cycle | at most 3 % | 7.076 % | ss | -4.08 | phases, schematic transistors | missed |
| duty_cycle_mismatch | at most 3 % | 9.26 % | tt | -6.26 | phases_mc, 4 seeds, schematic transistors | missed |
| tap_spacing | at most 5 ps | 22.23 ps | ss | -17.2 | phases, schematic transistors | missed |
| tap_spacing_mismatch | at most 5 ps | 20.84 ps | tt | -15.8 | phases_mc, 4 seeds, schematic transistors | missed |
| monitor_flags | at most 0 | 0 | tt | 0 | monitor, schematic transistors | met |
| monitor_quiet | at most 0 | 0 | tt | 0 | monitor, schematic transistors | met |
| monitor_offset | reported | 0.8311 % | tt |  | monitor_mc, 16 seeds, schematic transistors | measured (stretch) |
| supply_jitter | at most 2 ps | 27.3 ps | ss | -25.3 | ripple, schematic transistors | missed (stretch) |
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
| early_flip | -10 to 10 ps | -4.114 ps | ss | 5.89 | tuning, schematic transistors | met |
| capture_match | -10 to 10 ps | -6.201 ps | ss | 3.8 | tuning, schematic transistors | met |
| halfearly_at_lock | at least 1 | 1 | tt | 0 | tuning, schematic transistors | met |
| band_reach | at least 1.1 | 1.103 | ff | 0.00282 | tuning, schematic transistors | met |
| bias_match | at most 5 % | 4.941 % | ss | 0.0588 | tuning, schematic transistors | met |
| range_low_spare | at most 2.727 GHz | 2.201 GHz | ff | 0.526 | tuning, schematic transistors | met |
| range_high_spare | at least 4.4 GHz | 5.307 GHz | ss | 0.907 | tuning, schematic transistors | met |
| search_slow_side_750 | at least 0 % | 0.196 % | ff | 0.196 | tuning, schematic transistors | met |
| search_slow_side_1000 | at least 0 % | 1.894 % | ff | 1.89 | tuning, schematic transistors | met |
| lock_gain_750 | at most 3 /V | 2.313 /V | tt | 0.687 | tuning, schematic transistors | met |
| lock_gain_1000 | at most 3 /V | 2.86 /V | ss | 0.14 | tuning, schematic transistors | met |
| duty_1g | at most 3 % | 0.967 % | tt | 2.03 | duty_1g, schematic transistors | met |
| mixer_gain | at most 0.1 | 0.01593 | tt | 0.0841 | phases, schematic transistors | met |
| stage_df_dr | at most 0.3 ps | 7.697 ps | ss | -7.4 | phases, schematic transistors | missed |
| combiner_skew | at most 1 ps | 0.7055 ps | ss | 0.295 | phases, schematic transistors | met |
| buffer_skew | at most 0.5 ps | 0.4399 ps | ss | 0.0601 | phases, schematic transistors | met |
| pump_match | at most 2 % | 1.11 % | ss | 0.89 | pump, schematic transistors | met |
| pump_balance | at most 1 ps | 0.918 ps | ss | 0.082 | pump, schematic transistors | met |
| pump_skew | at most 1 ps | 0.9547 ps | ss | 0.0453 | pump, schematic transistors | met |
| pump_prearm | at most 0.01 fC | 0.0005838 fC | ss | 0.00942 | pump, schematic transistors | met |
| preset_settled | at most 2 mV | 0.4769 mV | ss | 1.52 | pump, schematic transistors | met |
| sampler_window | 10 to 25 ps | 11.78 ps | ff | 1.78 | timing, schematic transistors | met |
| sampler_window_zero | at least 1 | 1 | tt | 0 | timing, schematic transistors | met |
| early_decision | at most 10 ps | 2.288 ps | ss | 7.71 | timing, schematic transistors | met |
| loop_duty | at most 3 % | 1.021 % | tt | 1.98 | loop, schematic transistors | met |
| loop_spacing | at most 5 ps | 2.617 ps | ss | 2.38 | loop, schematic transistors | met |
| loop_tail | at most 0.25 ps | 0.06929 ps | ff | 0.181 | loop, schematic transistors | met |
| loop_drift | at most 0.05 ps | 0.01003 ps | ff | 0.04 | loop, schematic transistors | met |
| loop_start | 200 to 300 ps | 256.3 ps | tt | 43.7 | loop, schematic transistors | met |
| loop_devices | at most 500 | 515 | tt | -15 | loop, schematic transistors | missed |
| monitor_selftest | at most 0 | 0 | tt | 0 | monitor, schematic transistors | met |
| monitor_trip_high | 52 to 54 % | 53.03 % | tt | 0.968 | monitor, schematic transistors | met |
| monitor_trip_low | 46 to 48 % | 47.07 % | ss | 0.932 | monitor, schematic transistors | met |
| monitor_mc_flags | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_quiet | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_selftest | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_offset_sigma | at most 0.33 % | 0.277 % | tt | 0.053 | monitor_mc, 16 seeds, schematic transistors | met |
| monitor_mc_transient | at most 0 | 0 | tt | 0 | monitor_mc, 16 seeds, schematic transistors | met |
| duty_cycle_mismatch_pooled | at most 3 % | 11.26 % | tt | -8.26 | phases_mc, 4 seeds, schematic transistors | missed |
| tap_spacing_mismatch_pooled | at most 5 ps | 27.72 ps | tt | -22.7 | phases_mc, 4 seeds, schematic transistors | missed |
<!-- budgets: end -->

The bands' tuning ranges at tt are shown below, from the tuning bench of the same run (schematic transistors).

![tuning curves](plots/tuning_curves.png)

## 7. Closed loop

The loop bench closes the analog loop on transistors (refsplit, line, bias, detector, pump, filter, mixers, combiner and buffer, with copies of the input transistors that the top hangs on their nets, 554 devices, each group of one-fin instances merged into one device) at 1 GHz, at a time step of at most 2 ps. It starts in the band that the model's band search keeps, with VCTRL set for FB a quarter period late, and the detector is held disarmed until it is armed on a REF falling edge, so the first armed errors lie near the model's 250 ps. The run lasts until the model's loop gain lets the decaying tail move the 20-cycle mean by less than 0.25 ps, and the static phase error is that mean. The transistors' settling time is compared with the model's for the same start (row model_agreement). The lock transient at tt is shown below, from the run of section 6 (schematic transistors).

![lock transient](plots/lock_transient.png)

`make loop-logic` closes the same loop with the lock sampler, the dividers, the capture path, the monitor and the control logic itself (through ngspice's d_cosim and Icarus), from reset through the band search to LOCKED. On revision 2's line at tt it read LOCKED 216 reference cycles (54 logic cycles) after RESETN rose, after four band trials that kept band 3, one closing and one half-line test, and the top drew 0.529 mW in lock with the monitor enabled (bench loop_logic, commit c72297f, schematic transistors, design notes 24.5). It was not run again on revision 3's line. An earlier run found the band search's repeated captures of design notes 24.1, whose fix is in the present refsplit.

## 8. Feed-forward duty correction

The duty row is met at every corner with single and doubled wire loads, and the spacing row is missed at tt and ss at 40 and 60 % reference duty (section 6). The mixers weigh their two inputs within a few hundredths of one half and the combiner and buffer skews stay within their budgets, so the correction itself acts. What remains lies in the line. The delay of a fall-launched stage still follows the reference duty (row stage_df_dr), mostly in stage 1, which carries a skew between stage 0's two rails that grows with the band (design notes 34.5, 39.5), and the complement taps that feed Y5 to Y8 arrive out of step by that much. Revision 3 of the line added regenerating keepers, neutralizers of the edges' kicks on the bias nets and symmetric LINT and LINC paths, and scaled the line and the mixers by 42 for matching, which brought the pooled interval sigma under mismatch to about 0.7 to 0.8 ps (design notes 33 to 40). The attempts on the remaining memory are recorded in the design notes (33, 37.5, 39), and the rows that stay missed stand in section 16.

## 9. Margins with doubled wire loads

No analog cell is drawn on this kit, so every wire load doubled stands in for layout parasitics. The table below gives, for each row, the worst figure and corner with single and with doubled wire loads and the margin to the nearer bound. Figures marked CI come from the run of section 6, with `signoff/dllx4.toml` for single loads and `signoff/dllx4_wire2x.toml` for doubled loads on the block benches. Those marked `make wire2x-long` come from that target (design notes, 19), which runs the loop, the mismatch benches and the ripple bench with doubled loads, since CI cannot afford them on a two-core machine. The mismatch and stretch rows are judged with single wire loads only. The table is written by `make margins`.

<!-- margins: begin -->
| Row | Limit | Worst, wire 1 | Margin | Worst, wire 2 | Margin |
|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 at tt (CI) | 0 | 1 at ff wire=2.0 (make wire2x-long) | 0 |
| lock_corners | at least 1 | 1 at tt (CI) | 0 | 1 at ff wire=2.0 (make wire2x-long) | 0 |
| static_phase_error | at most 5 ps | 0.7936 at ss (CI) | 4.21 | 1.21 at ss wire=2.0 (make wire2x-long) | 3.79 |
| power | at most 20 mW | 0.3841 at tt (CI) | 19.6 | 0.6004 at ff wire=2.0 (make wire2x-long) | 19.4 |
| model_agreement | at most 20 % | 12.21 at tt (CI) | 7.79 | 8.594 at tt wire=2.0 (make wire2x-long) | 11.4 |
| lock_time | at most 150 cycles | 84 at ss (CI) | 66 | 88 at ss (CI, wire 2) | 62 |
| bandwidth_low | at least 10 MHz | 12.94 at ss (CI) | 2.94 | 13.2 at ss (CI, wire 2) | 3.2 |
| bandwidth_high | at most 50 MHz | 49.28 at ff (CI) | 0.719 | 49.64 at ff (CI, wire 2) | 0.364 |
| random_jitter | at most 4 ps | 2.663 at ss (CI) | 1.34 | 3.169 at ss (CI, wire 2) | 0.831 |
| range_low | at most 3 GHz | 2.201 at ff (CI) | 0.799 | 2.192 at ff (CI, wire 2) | 0.808 |
| range_high | at least 4 GHz | 5.307 at ss (CI) | 1.31 | 4.893 at ss (CI, wire 2) | 0.893 |
| band_overlap | at least 10 % | 55.54 at ff (CI) | 45.5 | 55.1 at ff (CI, wire 2) | 45.1 |
| duty_cycle | at most 3 % | 7.076 at ss (CI) | -4.08 | 7.664 at ss (CI, wire 2) | -4.66 |
| duty_cycle_mismatch | at most 3 % | 9.26 at tt (CI) | -6.26 | 9.771 at tt wire=2.0 (make wire2x-long) | -6.77 |
| tap_spacing | at most 5 ps | 22.23 at ss (CI) | -17.2 | 19.38 at ss (CI, wire 2) | -14.4 |
| tap_spacing_mismatch | at most 5 ps | 20.84 at tt (CI) | -15.8 | 20.44 at tt wire=2.0 (make wire2x-long) | -15.4 |
| monitor_flags | at most 0 | 0 at tt (CI) | 0 | 0 at tt (CI, wire 2) | 0 |
| monitor_quiet | at most 0 | 0 at tt (CI) | 0 | 0 at tt (CI, wire 2) | 0 |
| monitor_offset | reported | 0.8311 at tt (CI) |  | 0.8316 at tt wire=2.0 (make wire2x-long) |  |
| supply_jitter | at most 2 ps | 27.3 at ss (CI) | -25.3 | 25.56 at tt wire=2.0 (make wire2x-long) | -23.6 |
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
| line stages, white noise | 1.32 | 2.03 | 0.98 |
| line stages, flicker noise | 0.06 | 0.08 | 0.06 |
| replica bias | 1.37 | 1.72 | 0.88 |
| total | 1.90 | 2.66 | 1.32 |
<!-- jitter: end -->

![jitter by source](plots/jitter_by_source.png)

## 12. Supply ripple

The ripple bench runs the line, the mixers, the combiner and both output buffers locked at 1 GHz with 10 mV of amplitude at 50 MHz on every block's supply, while the reference's drivers stay on a clean supply. VCTRL is held on the loop filter with the detector disarmed, so the loop's own correction is left out, which is pessimistic. The CLKOUT rising edges over one whole ripple period are held against a T/4 grid on which each of the four edges of a reference period keeps its own static offset, with the run's slow drift removed, and supply_jitter is the peak to peak of what remains. The row is a stretch row and is missed at every corner (section 6): about 25 ps at tt against 2 ps. With the ripple on one block's supply at a time (`make ripple-blocks`, tt, commit ff17e61, schematic transistors, in the bench's earlier form that compared each edge with a run without ripple) the line alone gives 42.5 ps and the replica bias alone 18.8 ps of the opposite sign, while refsplit and the mixer bank give under 1 ps each. The starved stages' delay moves with their supply, the replica bias cancels only about 45 % of it, and the loop, whose bandwidth lies below 50 MHz, removes little. Meeting the row needs about 23 dB more supply rejection on the line and its bias at 50 MHz (design notes, 23).

## 13. Power

The power row is judged on the loop bench, the analog loop in lock at 1 GHz (section 6). The table below splits the loop's supply power by block, each block fed through a 0 V source of its own, over the loop's last cycles at each corner in the run of section 6 (schematic transistors, mW). The blocks sum to the total within 0.01 %. It is written by `make datasheet`.

<!-- power: begin -->
| Source | tt | ss | ff |
|---|---|---|---|
| reference split | 3.0 | 2.6 | 4.0 |
| replica bias | 45.1 | 29.2 | 77.4 |
| delay lines with tap buffers | 171.3 | 110.3 | 296.4 |
| mixers, combiner and output buffer | 80.8 | 81.6 | 82.2 |
| second output buffer | 60.9 | 61.1 | 60.7 |
| detector (disarmed), pump, filter, input loads | 77.1 | 46.3 | 134.9 |
| total | 438.2 | 331.1 | 655.6 |
<!-- power: end -->

The line scaled for matching takes about four fifths of the power, and the replica bias, which drives the line's gate load without decoupling capacitors, most of the rest (design notes 35, 36.5). With doubled wire loads the loop draws 9.33, 6.29 and 15.73 mW at tt, ss and ff (`make wire2x-long` on commit 3203fe7). The whole analog top with the lock sampler, the dividers, the capture path and the monitor was not run again on revision 3's line (`make loop-logic` read 0.522 mW on revision 2's, commit 7a041c7).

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
| dllx4:spec:duty_cycle | 4.85 % at tt, 7.08 % at ss, 3.71 % at ff (bench phases, clean-clone run of 8548b26, worst at 40 or 60 % reference duty with the span at T +-5 ps): the line's fall-launched stage delays follow the reference duty (stage_df_dr), so the complement taps B1 to B4 that feed Y5 to Y8 arrive out of step; at 50 % duty every corner is within 1.0 %; three attempts on the line and three on the mixer side are recorded (design notes 10.6, 11); 6-fin keepers with the bands set again read 2.65, 2.58 and 1.91 % in a whole run, but with doubled wires bandwidth_low fell to 9.93 MHz at ss and loop_drift read 0.066 ps a cycle at ff, so they were taken out (design notes 10.12) |
| dllx4:spec:tap_spacing | 12.86 ps at tt, 22.23 ps at ss, 9.84 ps at ff (bench phases, run of 8548b26, wrap interval Y4 to Y5 at 40 or 60 % duty): the cause of duty_cycle; at 50 % duty every corner is within 2.8 ps; the 6-fin keepers of design notes 10.12, taken out again, read 6.24, 9.32 and 4.55 ps |
| dllx4:spec:stage_df_dr | 6.29 ps at tt, 7.70 ps at ss, 4.45 ps at ff (bench phases, run of 8548b26, worst stage): a rail is still in its edge when the next input edge starts after 0.4 T, so a stage carries the time since its last edge into the next one; three recorded attempts (keepers tied to the supplies in two sizes, larger starving devices) left about 2 ps a stage (design notes 10.6); finishers gated by the next stage came too late, and 6-fin keepers read 4.52, 7.93 and 3.25 ps, most of it stage 1's static part from refsplit's LINT inverter (design notes 10.12) |
| dllx4:spec:loop_devices | 515 transistors at tt, ss and ff against at most 500 (bench loop, clean-clone run of 5cecef2): 477 of the analog loop, 14 of the symmetric detector's second flip-flop copy and output stages, 20 copies of the top's input transistors on the detector's, sampler's, divider's, capture path's and second buffer's nets and 4 of the sampler's dummy gates on REFB (design notes 26.1, 28, 28.7, 28.8); the row bounds the loop's CPU time, and in that run the loop took 558 to 747 CPU s a corner at its 2 ps step, within its 14-minute budget (design notes 17, 31.6); merging copies of one kind on a net saves 2 and removing refsplit's dead REFC output (revision 3) 2 more |
| dllx4:spec:duty_cycle_mismatch | 9.26 % at tt (bench phases_mc, run of 8548b26, seed 4, 1.0 GHz, 60 %; 9.28 % before refsplit's capture fix, also the worst of 32 seeds): the nominal chain reads 4.13 % (line df - dr, design notes 10.6); the largest random contributor is the stages' starving PMOS, then the mixers (design notes 21.3); three attempts are recorded (design notes 21.5): the stage, then the stage and the mixers, scaled by eight cut the random part by the square root of 8 (worst 5.73 and 5.95 %), and decoupling VBP and VBN held the nominal part (pooled 8.15 %), but the nominal df - dr binds the row on its own; the 6-fin keepers of design notes 10.12 halve the nominal part and read 5.50 % |
| dllx4:spec:duty_cycle_mismatch_pooled | 11.26 % at tt (bench phases_mc, run of 8548b26, 4.13 % nominal plus 2.5 x 2.85 %; 9.63 % over 32 seeds before refsplit's capture fix): as duty_cycle_mismatch; the best attempt read 8.15 % (design notes 21.5) |
| dllx4:spec:tap_spacing_mismatch | 20.84 ps at tt (bench phases_mc, run of 8548b26, seed 4, 0.75 GHz, 60 %; 25.66 ps over 32 seeds before refsplit's capture fix): nominal 10.70 ps; pooled interval sigma 6.81 ps against 1.0 ps, the stages' starving PMOS first, then the mixers (design notes 21.3); three attempts are recorded (design notes 21.5): scaling the stage and the mixers by eight gave a sigma of 2.28 ps and a worst of 14.69 to 17.57 ps, with the nominal df - dr binding the row on its own; the 6-fin keepers of design notes 10.12 read 15.87 ps |
| dllx4:spec:tap_spacing_mismatch_pooled | 27.72 ps at tt (bench phases_mc, run of 8548b26, 10.70 ps nominal plus 2.5 x 6.81 ps; 26.06 ps over 32 seeds before refsplit's capture fix): as tap_spacing_mismatch; the best attempt read 18.36 ps (design notes 21.5) |
| stretch:supply_jitter | 24.80 ps at tt, 27.30 ps at ss, 21.12 ps at ff against at most 2 ps peak to peak (bench ripple, commit 2aec9c9, 10 mV at 50 MHz on every block's supply, 1 GHz, VCTRL held on its filter with the loop open): the line's starved stages move their delay with VDD and the replica bias cancels only about 45 % of it (ripple on the line alone 42.5 ps, on the bias alone 18.8 ps of the opposite sign, design notes 23); the line and its bias need about 23 dB more supply rejection at 50 MHz; no design change has been tried yet |
| dllx4_wire2x:spec:duty_cycle | 4.99 % at tt, 7.66 % at ss, 3.69 % at ff (bench phases, doubled wire loads, run of 8548b26): as dllx4:spec:duty_cycle, the line's df - dr at 40 and 60 % duty; the 6-fin keepers of design notes 10.12, taken out again, read 2.59, 3.02 and 2.00 % |
| dllx4_wire2x:spec:tap_spacing | 13.01 ps at tt, 19.38 ps at ss, 10.17 ps at ff (bench phases, doubled wire loads, run of 8548b26): as dllx4:spec:tap_spacing; the 6-fin keepers of design notes 10.12, taken out again, read 6.28, 9.24 and 4.76 ps |
| crossings:ss_cold:band_reach | 1.091 at ss and -40 C against at least 1.1 (bench tuning, make crossings on b5f8b8d): the slow end of one band reaches 9.1 % past the next band's VPRE delay, not 10 % |
| crossings:ff_high_rc:band_reach | 1.085 at ff with passives +20 % against at least 1.1 (bench tuning, make crossings on b5f8b8d), as at ss and -40 C |
| crossings:ss_low_rc:bias_match | 5.41 % at ss with passives -20 % against at most 5 % (bench tuning, make crossings on b5f8b8d): the replica's copy of the starving current parts from the line's own rail |
<!-- pending: end -->
