# dllx4 design notes

Each entry is a design failure met while building the multiplier: what failed, its cause and its fix. Figures name the bench and corner that made them, and all of them come from schematic transistors unless the model is named. Sections 1 to 9 belong to the first loop (revision 1 of the plan) and are kept as they were written; sections 10 to 17 belong to revision 2.

## 1. Loop closed on behavioural blocks

1.1 The behavioural loop corrected its error only every third reference cycle. Cause: the XSPICE `d_dff` model has output rise and fall delays of 1 ns by default besides its clock, set and reset delays, so the detector's reset arrived a whole period late. Fix: every delay of the bench-only digital models is set explicitly (1 to 30 ps).

1.2 The first loop deck failed with an unknown subcircuit. Cause: the line instance in the loop core listed seven A taps, so the subcircuit name was read as a node. Fix: the instance lists A1 to A7 and FB (A8).

1.3 The operating point of the behavioural line was singular. Cause: its stage outputs are current sources into capacitors, with no DC path. Fix: a 1 GOhm leak to ground on each such node of the bench-only models.

## 2. Phase detector, charge pump and loop filter

2.1 The operating point failed below about 0 C at every process. Cause: a node stacked between two off fins has no DC path, and gmin stepping does not settle it with these models. Fix: the block decks run with `.options rshunt=1e10` (70 pA at 0.7 V); 1e11 and above still fail.

2.2 The first transient stopped with a time step too small at the first edge. Cause: an ideal source sat directly on the filter capacitor. Fix: the bench holds VCTRL through 10 Ohm.

2.3 The first reference current was 2.2 uA a unit, not 5 uA. Cause: the EN switch above the 0.37 V diode had only 0.33 V of gate drive. Fix: a super-low-threshold switch of 4 fins.

2.4 Up and down currents drifted apart by about 20 % across the VCTRL window. Cause: the low output resistance of these short devices, which a longer gate did not mend. Fix: a replica loop sets the source bias so that a replica source and sink with their node at VCTRL carry equal currents, which gives 0.4 to 0.9 % over 0.20 to 0.45 V (bench pump, tt, ss, ff).

2.5 The charge at zero phase offset was 0.033 fC, worth 3.3 ps of static phase error. Cause: standard-threshold steering switches with their sources near mid-rail dropped 80 mV, so both were off during a transition. Fix: super-low-threshold switches, 0.010 fC at tt.

2.6 UP to DN skew was 1.15 ps. Cause: the PMOS switch gates load UP more than the NMOS gates load DN. Fix: 3-fin PMOS switches and a slightly longer single-fin gate for the inverter that makes UP, tuned on the real load (0.39 ps at tt).

2.7 The first classic nine-gate NAND detector did not fit its 36-transistor share of the loop deck. Fix: each side is a six-transistor resettable dynamic flip-flop of the three-state kind, with one OAI21 reset gate whose 50 nm gate sets the reset pulse (34.5 ps at tt, 23.7 ps at ff).

## 3. Mixer, combiner and output buffer

3.1 With equal weights and no offset the mixer moved its output by 1.2 to 1.8 ps per 10 mV of device offset. Cause: edges 0.1 T apart leave the true and complement averages equal on a plateau for up to 133 ps, where the detector's offset can trip it, and a time constant long enough to avoid that made the crossing slope too shallow. Fix: two 90 kOhm resistors hold the complement average 10 % of VDD above the true average on the plateau, and the time constant drops to 15 ps. The rising edge then follows the later input when the inputs are far apart and their average when they are close. The combiner uses rising edges only, and every phase shifts alike, so the spacing is kept.

3.2 The output device of the mixer's detector alone moved the edge 0.8 to 1.4 ps per 10 mV. Cause: the mirror lagged, so the output was decided single-ended. Fix: a 6-fin input pair and a 3-fin mirror.

3.3 The combiner's set path was 1.85 ps slower than its reset path. Cause: set passes one more inversion than reset. Fix: the NMOS stacks at 36 nm gate length.

3.4 The output buffer's rise against fall skew is 1.53 ps at ss (within 0.4 ps at tt and ff). Cause: the slowed NMOS stacks of the combiner give CK4 a slower falling edge. Open: it partly cancels the combiner's own skew (about 0.9 ps together at ss).

## 4. Reference split, lock sampler and dividers

4.1 No operating point at ss and ff (NaN). Cause: pass devices leave nodes that only off devices reach, and the models add no gmin there. Fix: decks that hold these cells run with `.options rshunt=1e10`; 1e12 still failed.

4.2 REFC came 2.5 ps early. Cause: the always-on pass gate that matches the inverter of REFT was too strong. Fix: a 1-fin pass gate and a 2-fin REF inverter (0.90 ps worst skew at tt, bench timing).

4.3 The INWIN window sat 10.5 ps early. Cause: the setup time of the sampling flip-flops. Fix: two inverters on both window clocks cancel it.

4.4 The window was +-26 ps wide at tt with four minimum inverters. Fix: two inverters of 25 nm gate length.

4.5 The late edge of the window is 9.4 ps at ff, under the 10 ps that the plan asks. Cause: the setup-cancelling delay scales more with the corner than the setup does, so the window centre moves by -1.1 ps at ff and +1.05 ps at ss. Open: build the cancelling delay from a copy of the flip-flop's master path.

4.6 The reference split did not fit 30 transistors with separate drivers for LINT and LINC. Fix: LINC is taken from the launch gate's output, so it leads LINT by one inverter (7.8 ps at tt); the mixers average the two lines, which cancels a skew between them to first order.

## 5. Duty-cycle monitor

5.1 The disabled monitor had no operating point at ff, -40 C. Cause: with the bias off, each comparator tail was held only by the leakage of off devices. Fix: an NMOS from each tail to VSS, gated by the inverse of EN.

5.2 With the output buffers driving, both trip points moved down by 0.9 % of duty. Cause: the bench drove the CLKOUTB buffer with the exact complement of the CLKOUT source, and the buffer shortens the high time, so CLKOUTB was not the complement of CLKOUT. Fix: the monitor bench first runs a 3 ns probe of the buffer and sets each source's duty so that CLKOUT and CLKOUTB come out complementary within 0.05 %.

## 6. Delay line and replica bias

6.1 The line's operating point did not solve. Cause: a band capacitor plate behind an off switch floats, and the solver's convergence aids fail on it. Fix: 1 GOhm times rscale from each plate to VSS.

6.2 With a diode-connected PMOS in the replica, the pull-up current was 27 to 48 % weaker than the pull-down. Cause: the replica's starving devices sat at the wrong drain voltages, and the NMOS went into triode. Fix: a replica rail with an amplifier that holds its middle node at VDD/2 by driving VBP (worst mismatch 3.3 % at ss, DC check of the bare rail).

6.3 Keepers tied to VDD and VSS locked the rails. Cause: a full-drive keeper is stronger than the starved current, about 2 uA at 0.20 V. Fix: each keeper is fed from the other rail's starved nodes, so it takes only a share of a starving device's current.

6.4 The tuning bench stopped with "timestep too small" while ngspice exited with 0. Cause: sharp source edges, PWL breakpoints and time steps above about 15 ps at VPRE. Fix: the bench's clock is a tanh-of-cosine source behind 1 kOhm, the step is capped at period/100 and at the band-0 delay/45, and a stalled run is repeated with half the step, at most twice.

6.5 The first tuning bench took 13 minutes a corner. Cause: a fixed 5 ps step for all bands. Fix: the step rules of 6.4 and a period set near the measured delay of each band (4 to 6 minutes a corner).

6.6 The starving devices' mismatch is about ten times the line's share of the spacing budget: a 10 mV threshold sigma at a gm/Id of 8 to 10 per volt is 8 to 10 % current sigma per device, about 7 to 10 ps per stage after the rails average, against 0.8 ps. Twenty transistors a stage leave no room to split them. Open: this needs a change of the plan (longer, wider and fewer starving devices at a lower gm/Id, or a trim) before phases_mc can meet its rows.

## 7. Closed loop

7.1 The first transistor loop started only 41 ps early and corrected by 0.6 % a cycle. Cause: the preset band 8 was far too slow at tt (1.57 ns at VPRE), so the start search ran VCTRL to the supply, where the line's gain is small. Fix: the preset band is the one that the band search would keep at each corner (the longest band whose VPRE delay is below T, from the tuning bench), and the start point comes from one slow VCTRL ramp of the line with its mixer loads instead of a bisection of nine runs.

7.2 The loop settled with FB 27 ps early at the detector pins. Cause: REFT reaches the detector with a 2 ps edge but FB comes straight from a starved stage with a 144 ps (20 to 80 %) edge, and the detector's dynamic flip-flop took FB about 80 mV above VDD/2. The same offset appeared with the behavioural line, which placed it in the detector.

7.3 CPU time of the loop deck (review finding R1): 438 transistors, 10 ns at ss from the lock point took 119 s of CPU on one core, 11.9 s per simulated ns, so the 60-cycle run at 1 GHz takes about 12 minutes a corner and the two-run form is not needed.

7.4 The fix of 7.2: identical two-inverter buffers on REFT and FB inside the detector. A buffer whose switching point sat at VDD/2 still left -17.5, -23.0 and -12.1 ps (tt, ss, ff, from path delays), because on a slow edge an inverter's output lags its input's threshold crossing by 10 to 20 ps against 3 to 8 ps on a fast edge. The first stage's switching point was moved about 25 mV below VDD/2 with a longer PMOS gate, so that the early trip cancels the lag, and the second stage was skewed (strong pull-up, weak 80 nm pull-down), so that its share of the lag tracks the corner. The charge-balance point now lies -0.94, -0.91 and +0.85 ps from the VDD/2 crossings at tt, ss and ff for a 140 ps FB edge (bench pump). The compensation depends on the edge speed: with a 190 ps edge, as at 0.75 GHz, ff reaches +3.3 ps.

7.5 At ss the loop gain is about 0.06 a cycle (0.13 at tt), because the pump's resistor-set current falls by 23 % and cscale and the line's gain both lower it, so a 60-cycle run ended before the error had settled. Fix: the loop runs 90 cycles at ss; the error still shrinks by 5 % a cycle at the end (-2.5 ps), so part of the 4.41 ps static phase error at ss is unfinished settling. Open: a pump current that tracks the line's bias current would hold the gain over corners.

## 8. Phases on the real line

8.1 The duty-cycle and spacing rows are missed at every corner on the whole chain (bench phases: 13.2 % and 44.7 ps at tt, 11.2 % and 35.8 ps at ss, 11.7 % and 38.6 ps at ff; worst case 0.75 GHz with 60 % reference duty, interval Y4 to Y5). Causes found from the tap timing table of the bench:
- Stage 1 is 24 to 45 ps faster than T/8, because refsplit drives it with sharp edges while every later stage sees slow starved edges, so the intervals that wrap onto a stage-1 tap (Y8 to Y1, Y4 to Y5) are short.
- The line's delay from the LINT fall follows the reference duty (T-34, T-8 and T+20 ps at 40, 50 and 60 % duty, 0.75 GHz, tt) while the LINT rise is held at T, because a stage's delay depends on the time since the previous opposite edge. The node that holds this history was not found; the band plates and the bias nodes stay steady.
- With its plateau offset (3.1) the mixer follows the later input when its inputs lie 0.1 T apart, so at 40 and 60 % duty it does not average the two rails, and each rail's errors reach the output.
- A8 carries the detector's and the sampler's inputs besides its mixer, about four mixer inputs of gate load, which adds about 8.5 ps to stage 8.
Open: a starved stage between refsplit and stage 1 so that every stage sees a line-like edge, a mixer that averages over 0.1 T, a buffer on FB or equal loads on every tap, and the search for the edge-history node.

8.2 The first band trials of the bench ran a clocked line and failed at ss. Cause: at about 1.5 T of delay the line swallows a 500 ps high pulse (A8 peaked at 0.31 V). Fix: each band trial is one step into a line at rest, as the calibration launches it. Such a step is 7 % (tt), 2.5 % (ss) and 9 % (ff) slower than the steady delay at VPRE, so the calibration keeps one band lower than the steady VPRE delays suggest.

8.3 The divider deck replayed the chain's waveforms through a PWL source and took over 6 CPU minutes. Cause: every PWL corner is a breakpoint. Fix: the replay keeps only the corners that move by more than 10 mV (about 105 s).

## 9. Band-search sampling

9.1 EARLY flips 44 to 62 ps before d = T, not within the 10 ps that the plan allows (bench tuning, flip search at 1 GHz in the band the search keeps: -60.5 ps tt, -44.0 ps ss, -62.2 ps ff), and a line 3 % faster than T reads late at every corner. Causes: the locksampler needs A8's VDD/2 crossing 25 to 41 ps ahead of CAPTURE, because A8's edge is about 150 ps (20 to 80 %); a single step after a flush of 3.7 T crosses the line 15 to 45 ps slower than clocked edges, because the band plates behind the NMOS switches creep towards VDD while their rail is high; and CAPTURE comes 5 to 7 ps after the launch. Open: the band search keeps one band lower than the clocked delays suggest, and the loop must then absorb one band step plus about 65 ps, against the 10 ps that finding R9 assumed.

9.2 The sampling decks stopped with "timestep too small" just after REF edges at steps of 2.5 to 5 ps. Cause: the models of the PMOS stack of refsplit's launch gate; gear, gmin, rshunt, reltol, trtol, itl4, xmu and KLU did not help. Fix: the decks start at 2.5 ps, and the first stall moves the rest of the check to 2 ps and then 1.25 ps.

9.3 refsplit's hold latch has two operating points with CALSEL high, so the step delay depended on the solver's choice. Fix: the step decks set LINT high at the operating point.

## 10. Delay line, bias and band search (revision 2)

Figures come from the stage fixtures of that time (Python-built decks, since replaced by the plain decks of section 20) run through the corner headers of signoff, or from the bench named.

10.1 The first follower of replicabias (VBN one |Vgs| of a 2-fin pmos_lvt above VCTRL, 40 kOhm load) put VBN at 0.53 to 0.68 V at tt, and its NMOS-input amplifier could not pull VBP below 0.18 V, so the replica node sat 13 mV low and the rail currents differed by up to 17 %. Fix: a pmos_slvt follower and a PMOS-input amplifier (VBP reaches 0.07 V).

10.2 With 3-fin and 5-fin starving devices behind 2-fin and 3-fin rail switches the band moved only +10 % and -5 % over the VCTRL window (ss). Cause: the switches dropped 0.2 V at 80 uA, so the starving devices sat in triode. Fix: 2-fin NMOS and 3-fin PMOS starving devices, 4-fin and 6-fin switches, a switch drop under 0.13 V.

10.3 A 60 kOhm follower load gave a band span of +20 % and -8 %. Fix: a 1-fin PMOS current source gated by VPRE as the load and a 6-fin follower; each band now spans about +35 % and -11 % (tt), +38 % and -15 % (ss), +30 % and -7 % (ff) of its VPRE delay.

10.4 The first edge after the operating point crossed a stage 1.6 times slower than later ones (tt, band 0). Cause: an open bottom plate behind a leaky slvt switch sat at 0 V under a high rail, so the next falling edge drove it below VSS, where the switch conducts. Fix: 20 MOhm across each band capacitor, which holds an open plate at its own rail; the first edge now matches the later ones within 0.1 ps.

10.5 At ss (125 C) band 0 crossed the line in 1.63 ns instead of about 1.07 ns and the bands were not monotonic (bench tuning, ss). Cause: the open slvt band switches leak about 11 nA at 125 C. Fix: nmos_rvt band switches; an open plate sits within 8 mV of its rail at ss.

10.6 df - dr is missed. One stage in a line-like fixture (tt, VPRE, 1 GHz) gave -2.4, -0.24 and +1.7 ps at 40, 50 and 60 % duty against 0.3 ps, while at a 2 ns period it gave under 0.1 ps. Cause: the settling tail of the starved rail. Near its supply the starving device leaves saturation and the last 10 to 60 mV settle with a time constant close to the stage delay, and at 40 % duty the next edge comes only 0.4 T, 3.2 stage delays, later. The bottom plates are not the cause (band 15, every plate switched, gives the same). Attempts: keepers tied to VDD and VSS (-2.5, -0.23, +1.7 ps); the same in slvt at 40 nm (-2.7, -0.26, +1.9 ps); 3-fin and 5-fin starving devices at 0.48 V of drive, a shorter tail at a higher gm/I (-1.27, -0.06, +1.15 ps). The final stage gives -1.97, 0.00 and +1.96 ps at tt, about 1.9 ps at ss and 1.1 ps at ff. A finisher that pulls a rail to its supply after the other rail has switched was left open here, and 10.12 follows it up.

10.7 EARLY flipped 35 ps late (bench tuning, tt), because CAPTURE reached the sampler 46 ps after REFB + T. Causes: the capture path's stage copy took its two inputs in the reverse order of stage 0, and refsplit's capture gate rose 33 ps after REF against 11 ps for LINC. Attempts: two 4-fin inverters ahead of the copy (34 ps), a 4-fin PMOS stack in refsplit (21 ps), and, kept, a capture output that falls through a gate equal to the launch gate of LINC, taken by the copy as stage 0 takes LINC and LINT. CAPTURE now lies -1.5, -2.6 and -0.9 ps from REFB + T (bench tuning, tt, ss, ff). The remaining EARLY offset of -14.0 ps at ss was the sampler's own setup, cancelled in section 12.5: -5.0, -4.9 and -6.3 ps after that (bench tuning, tt, ss, ff).

10.8 The pull-up and pull-down rail currents differed by 6.2 % at ss, VCTRL 0.45 V (bench tuning). Cause: the amplifier's 2-fin mirror left saturation with VBP near 0.08 V. Longer devices made it worse (7.0 and 7.6 %). Fix: a 6-fin mirror and a 40 kOhm tail, 1.3, 3.7 and 0.4 % worst over the window.

10.9 A rising tap took 1.6 ps longer than a falling one (tt, band 4, 1 GHz, 50 % duty, per stage), which shortens every tap's high time by 13 ps over the line. Cause: the replica matches the rails in DC at VDD/2, not on the edge. Fix: the replica's reference at 0.49 VDD; rising against falling 0.74, 0.45 and 0.11 ps and DC mismatch 2.7, 4.9 and 2.0 % (bench tuning, tt, ss, ff).

10.10 The tuning bench took 115 CPU s at tt and 187 s at ss in its first form. Causes: gmin stepping failing after about 4000 iterations on the sampling deck, a 5 ps step cap that bought under 0.12 ps, and two edges a fixture. Fixes: source stepping after a failed gmin stepping, a 10 ps cap, one rising edge into a line at rest (within 0.5 % of a clocked edge), and first windows scaled from the bias current: 83, 89 and 97 CPU s (bench tuning, tt, ss, ff).

10.11 The loop gain at ss was 0.058 (model, 1 GHz) and the bandwidth about 9.5 MHz, under the 10 MHz limit. Cause: at ss band 0 took 1.063 ns at VPRE, above T, so the search kept an end band and the loop locked on the fast side of VPRE, where the gain is about 1.1 ns/V. Band 15 over band 0 was only 3.2 to 3.5, while the stage's corner spread (ss over ff) is 2.85 at band 0 and 3.13 at band 15, because cscale scales the drawn capacitors and not the devices' own. Binary weights make the step from band 0 to 1 the largest in ratio, and a reach of 1.1 against a slow end 30 % over VPRE at ff caps the span near 3.7. Fix: weights that grow faster than binary, each set by the step at the first band where its bit switches in: base load 5.5 fF (was 7.1), weights 1.88, 3.93, 8.33 and 17.82 fF, switch fins 1, 2, 5 and 11. Attempts: weights 1.74 to 17.92 fF (reach 1.091 at ff), 1.96 to 17.93 fF (reach 1.099 at ff), and the kept set, trimmed by each bit's measured step (span 4.61, 4.84 and 4.28, least reach 1.129, 1.136 and 1.103 at tt, ss, ff, bench tuning). Every corner now keeps a band below T with the next one above T at 0.75 and 1.0 GHz, so each lock lies 0.2 to 14 % over its band's VPRE delay, on the slow side.

10.12 df - dr is a memory of the edge itself, not of a late tail (stage fixture, tt, 1 GHz: stage 0 copy and six loaded stages). At 40 % duty the next input edge starts about 80 ps after a rail's own VDD/2 crossing, because the starved edges last 150 to 280 ps from 20 to 80 %, so 60 ps before the next input crossing the rail still lies 43 mV short of its supply after 0.4 T against 12 mV after 0.6 T. Finishers gated by the next stage's outputs came too late. A single device to a supply formed a latch with the next stage, a pass device from the complement input made the output follow the input, and two-device stacks up and down (own input and next stage, eight devices a stage) cut the fixture's memory only from 2.96 ps without keepers to 1.75 ps, against 1.62 ps for the 1-fin keepers. What works is regeneration during the edge: the shared-node keepers at 6 fins cut the fixture's memory to 0.39 ps at equal delay. They slow the loaded bands more than band 0 and narrow each band's own span at ff, so the base load and the weights were set again, to 4.45 fF and 1.78, 3.66, 7.81 and 16.75 fF. Two earlier sets missed band_reach (4-fin keepers and a 4.5 fF base, 1.090 at ff; 6-fin keepers and a 4.0 fF base, 1.095 at ss). In a copy of the cells the third set gave duty 2.65, 2.58 and 1.91 %, spacing 6.24, 9.32 and 4.55 ps and band_reach 1.119, 1.120 and 1.102 (benches phases and tuning, tt, ss, ff), and with doubled wires duty 2.59, 3.02 and 2.00 % and spacing 6.28, 9.24 and 4.76 ps. Stage 1 keeps a static df - dr of about -3, -5 and -2 ps even at 50 % duty, from the rising and falling delays of refsplit's LINT inverter, since the A0 to A1 interval crosses from the LINC chain to the LINT chain. With the keepers CAPTURE moved 2.1 ps earlier against REFB + T, and the tuning bench read early_flip at -13.75 ps at ss against -4.89 ps before. Both figures rested on wide brackets, and with the bracket narrowed (12.11) the cells before this change read -11.76 ps and the keepers -13.86 ps, so the row had missed at ss either way. The keepers then went into the cells with the sampler's fix of 12.11 (commit 53e1fa6), and a whole `.ci/run` on a clean clone gave duty 2.65, 2.58 and 1.91 %, spacing 6.24, 9.32 and 4.55 ps and early_flip -4.95, -4.89 and -1.03 ps, with every other row of the main configuration as before but one. The phases bench, run again on the cells of 53e1fa6 at tt, ss and ff, reads stage_df_dr 4.52, 7.93 and 3.25 ps, each from stage 1 (-4.52, -7.93 and -3.25 ps), with every later stage within 1.7 ps. The transistor loop at ff settled more slowly near lock than the model (the error fell from 3.5 to 0.88 ps between cycles 21 and 31 of 46), so loop_drift read 0.066 ps a cycle against 0.05; a run of 1.5 times the model's tail count (58 cycles) read 0.00001 ps a cycle and a tail of 0.02 ps there (bench loop, ff). Under the planted mixer fault the duty_1g deck's operating point failed at tt until LINC was started high as well as LINT low. With doubled wires band 0 at ss lay at 1.040 ns at VPRE, above T, so the search kept band 0 on its fast side and bandwidth_low fell to 9.93 MHz against 14.15 MHz before. The keepers' drains add load that the bands do not scale, which narrows each band's window at ff and the span of band 15 over band 0 from 4.3 to 4.8 to 3.9 to 4.7. With the steps at ff already at their reach (band_reach 1.102), the base load and the weights leave no room to bring band 0 at ss under T with doubled wires. The keepers were taken out again. They need a band set with more room at both ends before they can stay.

## 11. Phase mixer, combiner and output buffer (revision 2)

11.1 The mixer of revision 1 selected the later input (finding D3). The new cell drops the input inverters and resistors: each tap drives one PMOS and one NMOS onto a shared node, and an inverter makes Y. The taps' own starved ramps (180 to 280 ps, 20 to 80 %) last longer than 0.1 T, so they do the summing, and the node trips at a fixed level of the mean tap voltage.

11.2 The first cut leaned to the earlier input, gains 0.355 and 0.646 at +-0.1 T (driver deck of starved stages, tt, 0.75 GHz). Cause: the trip level sat low on the tap ramp, whose foot is slower than its top. Fix: a stronger PMOS raises the trip level. The slower edges of the revision-2 line moved the sweep again; 3-fin PMOS and 2-fin NMOS inputs give 0.49 to 0.51 at both frequencies and every corner (driver deck), and a worst gain deviation of 0.014, 0.017 and 0.013 in place (bench phases, tt, ss, ff).

11.3 Single-device sensitivity of the mixer (driver deck, tt, 0.75 GHz, 10 mV on one device): the input devices move Y by 0.75 to 3.0 ps, so a phase has 2.9 ps (equal inputs) to 4.1 ps (inputs 0.1 T apart) of sigma unsplit. For 0.7 ps the four input devices need about 36 split instances each and the output PMOS about 8; 20 each, as the plan assumed, gives 0.92 ps. This is an estimate from sensitivities, not a mismatch run.

11.4 With the new mixers' edges the combiner's set path ran 3.49 ps ahead of its reset path and the buffer's rise 1.47 ps ahead of its fall (bench phases, tt). Fix: the combiner's NMOS stacks at 25 nm (were 36 nm).

11.5 The buffer's rise then lagged its fall by 3.20 ps at ss. Cause: the 28-fin output PMOS weakens against the 32-fin NMOS at ss, and the rising path carries the two largest stages' PMOS delay. Fix, by sweeps at three corners: stages of 1/1, 3/5, 12/12 and 44/34 fins (P/N). Worst skews over the six cases: combiner 0.24, 0.68 and 0.47 ps, buffer 0.29, 0.44 and 0.16 ps (bench phases, tt, ss, ff).

11.6 The duty and spacing rows miss at 40 and 60 % duty only (bench phases, development runs on the cells of the clean-clone run, which read the same worst figures). At 50 % duty and a span of exactly T, duty error and spacing error read 0.66 % and 1.81 ps at 0.75 GHz and 0.98 % and 2.11 ps at 1.0 GHz (tt), 0.55 % and 2.71 ps, 0.75 % and 2.76 ps (ss), 0.50 % and 1.19 ps, 0.61 % and 1.16 ps (ff). At 40 and 60 % the complement line's taps B1 to B4, which feed Y5 to Y8, arrive out of step by the accumulated df - dr (10.6), and the wrap interval Y4 to Y5 errs by about 9 ps at tt. Recorded attempts on this side: the interpolating mixer (11.1, 11.2), the combiner and buffer skews (11.4, 11.5), and the analysis of the tap timing, which leaves df - dr in the line as the cause.

## 12. Detector, charge pump, filter and lock sampler (revision 2)

12.1 A pump whose amplifier held DUMMY by trimming the sink, with no buffer of its own, swung its sink bias by 0.1 V from cycle to cycle (bench pump, tt). Fix: a unity-gain buffer holds DUMMY, and a replica branch with its own amplifier sets the sink.

12.2 Up and down currents parted by 6 % at 0.45 V (tt) and 12 % (ss). Cause: the replica had no switches, so its source saw less drain drop than the real one. Fix: copies of a closed source switch and a closed sink switch in the replica, 0.56, 1.11 and 0.36 % worst over 0.20 to 0.45 V (bench pump, tt, ss, ff). The pump's source is half the ICP copy (8-fin diode, 4-fin source) for headroom.

12.3 The charge at zero offset was -0.165 fC, a balance point 15 ps late (bench pump, tt). Cause: the down side broke its dummy path before it made its VCTRL path. Fix: DNB is made from DN, so both switch pairs make before they break.

12.4 The balance point stayed 1.5 to 5 ps off (bench pump, tt), because the PMOS switch turns on near 0.2 V of UPB and the NMOS switch near 0.5 V of DN. Attempts (balance, up/down skew, tt): 4/3-fin output NANDs with 2-fin switches (3.0, 1.4 ps); a 2/2-fin FB input inverter (1.76, 0.26 ps); a 3/3-fin REF input inverter, kept (0.67, 1.22 ps). Skew and balance trade through the input inverters, and the balance point sets the static error: -0.07, +0.22 and +0.55 ps with up/down skews of 1.10, 2.02 and 1.61 ps (bench pump, tt, ss, ff). The skew misses the plan's 1 ps and has no row.

12.5 The lock sampler's window was 39.7 ps wide and EARLY flipped 14.8 ps early (bench timing, tt) with REFB and FBB from the tap buffers. Cause: its delays and setup cancelling were set for the sharp REFT of revision 1, and the capture flip-flops had none. Fix: 2-fin slvt window inverters (15.1, 21.1 and 11.9 ps wide, all holding zero) and two inverters on CAPTURE ahead of the capture clock buffers (EARLY flips at -5.2, -7.3 and +0.5 ps; bench timing, tt, ss, ff).

12.6 EN low does not turn the sink off: its bias keeps its charge, and an armed detector drew 0.62 fC a cycle (bench pump, ss). A gate to ground on the sink bias leaked enough at 125 C to spoil the match by 10 to 98 %, so it was taken out. The logic disarms the detector whenever EN is low. The replica bias, which EN also switched in the first core, now stays on, because the logic holds EN low through the band search.

12.7 The pump bench's charge against offset is twice as steep near zero as at +-20 ps (tt); separate driving rails and a settling cycle changed nothing. The balance point therefore carries about 1 ps of doubt; the closed loop settles at +1.17 ps (tt) against the bench's -0.07 ps.

12.8 A whole line stage as the pump bench's driver gave tap-buffer edges of 28 to 100 ps against 7 to 10 ps in the closed loop. Fix: one rail with the stage's devices into the tap buffer, each rail with its own bias.

12.9 The detector let VCTRL move before arming in the loop deck (2 ns runs at tt with ARM low): its arm flip-flop's slave node has no DC path while REFB rests high, so at time zero it read as armed, the reset was released, and the latches took a state from the last digits of VCTRL (VCTRL fell by 18.5 mV from 0.17998 V and rose by 27.3 mV from 0.18012 V). Fix: a 1-fin PMOS from VDD to that node gated by ARM, which holds the reset, UPB high and DN low while ARM is low; arming stays synchronous. VCTRL then holds within 2 uV before arming, and the whole loop at tt from 0.18012 V starts 242.4 ps late against the model's 250 ps (140.8 ps before), static error 1.99 ps, 465 transistors (bench loop, tt). Row loop_start holds the first armed error within 200 to 300 ps.

12.10 The pump bench's 10 ps step moved the balance point by up to 1 ps. At the crossings it read -1.09 ps (ff, 125 C, 0.665 V) and +1.50 ps (ff, passives +20 %), but +0.45 and +0.77 ps at a 2.5 ps step and +0.37 ps at 1.25 ps; small size changes moved the 10 ps figure by up to 0.8 ps and the 2.5 ps figure by 0.03 ps. Fix: the bench runs at 2.5 ps (51 to 77 CPU s a corner). The charge against offset is then as steep near zero as at +-20 ps (gain 1.02 at tt), so 12.7 was the same time-step error. At 2.5 ps the balance point reads +0.81 ps at tt, -0.43 ps at ss and +1.33 ps at ff, a miss that the 10 ps step had hidden (+0.60 ps). Three attempts, judged at 2.5 ps, were taken out: a shorter reset pulse (tt +0.79, ff +1.30 ps), the dummy-switch drives (each fin shifts every corner by 0.6 to 0.9 ps and leaves the 1.76 ps from ss to ff, skew up to 2.44 ps), and equal 2/2-fin input inverters with a 4-fin DNB pull-up (tt +0.72, ss -0.29, ff +0.86, ff with passives +20 % +1.11 ps, and ff +1.01 ps at a 1.25 ps step). pump_balance stands in the pending list.

12.11 The tuning bench's early_flip was judged from one trial that halved the bracket, so its estimate of -4.89 ps at ss carried a half-bracket of 8.6 ps. With trials at the estimate until the half-bracket is within 2 ps (at most eight trials, and the bench fails otherwise), the same cells read -7.27, -11.76 and -3.39 ps (bench tuning, tt, ss, ff), so the row had missed at ss. The sampler alone flipped at -5.24, -7.31 and -2.22 ps (bench timing), and CAPTURE led REFB + T by 1.5 to 4.5 ps. Fix: 1-fin capture clock delay inverters in locksampler, which move the sampler's flip to +1.35, +2.30 and +0.85 ps (bench timing) and leave the window at 15.1, 21.1 and 11.8 ps. The tuning bench then read -2.91, -4.10 and -3.35 ps (half-brackets 1.4 to 1.9 ps). The extra trials cost 10 to 25 s a corner. The model's band search takes the sampler's offset from its own block runs, so with the flip centred it keeps other bands at some reference frequencies, and bandwidth_low at ss moved from 13.14 to 12.56 MHz (14.15 to 11.93 MHz with doubled wires) and bandwidth_high at ff from 48.32 to 47.56 MHz (bench model, run of 50cd857).

## 13. Closed loop (revision 2)

13.1 The loop deck spent its time on the maximum step (finding R1): 10 ns at ss from VPRE took 108 CPU s with 464 transistors at a 2 ps step (10.8 s a simulated ns). A 5 ps step halved that but moved the tt lock point from +1.1 to +2.2 ps; with trtol=1 at 5 ps it is +1.06 ps against +1.105 ps at 1 ps (44 cycles from the lock point, tt). Kept: 5 ps and trtol=1, about 5 CPU s a cycle.

13.2 The loop gain at tt was 0.06 with Cf of 600 fF, because the line's gain at its tt lock point was 1.7 ns/V, not the 5 ns/V of the first line table. Fix: Cf of 250 fF times cscale.

13.3 The loop deck found no operating point at ff, -40 C, with REF low at time zero; rshunt, gmin, gminsteps and nodesets did not help, and REF high then failed at ss. Fix: the deck starts with REF high and reruns once with REF low when the operating point fails.

13.4 The loop gain did not hold over corners: 0.15, 0.045 and 0.19 at tt, ss and ff from the fitted tail ratios, with the ss error still moving after 60 cycles. Cause and fix in 10.11.

13.5 At ff VCTRL rose from 0.2015 to 0.2606 V in the first 0.7 ns, before ARM, so the run started 83 ps late instead of 250 ps, and the model, settling from 250 ps, read 21.2 % against the transistors. Fix: the model restarts from the transistors' first armed error; the run length still comes from the planned start. Open: the charge that reaches VCTRL before arming, which also moves the tt start by about -18 mV (first armed error 326 ps against the planned 250 ps, clean-clone run).

13.6 The settling count in whole cycles moved the agreement by about 9 % a cycle. Fix: the count is interpolated between the last cycle outside the 10 % bound and the next, for model and transistors alike.

13.8 The loop at 0.75 GHz (`make loop-slow`, tt, commit 7661a7f, schematic transistors): band 6 kept, start VCTRL 0.205 V with FB late, first armed error 297 ps, locked, static phase error 1.15 ps, settling 7.4 cycles against the model's 8.4 (13.1 %), tail 0.07 ps, drift 0.018 ps a cycle, output duty error 0.23 % and spacing error 0.89 ps over the last 20 cycles, 0.37 mW, 48 cycles in 436 CPU s. `make loop` at tt on the same commit showed its cycle count every 10 s, ended with the figures of the clean-clone run and wrote the lock plot (389 CPU s).

## 14. Loop model (revision 2)

14.1 The sum of the bands' VPRE delay steps missed band 15's own delay by -5.8 %, so the band capacitors do not add linearly in delay. Fix: every band runs at VPRE, and only the shape against VCTRL is interpolated between bands 0, 8 and 15.

14.2 The first line table took 135 CPU s at tt, most of it on the slowest bands at 0.20 V. Fix: one measured stage of three, 1.7 clock periods a run; about 90 CPU s on the revision-2 line.

14.3 The first impulse sensitivity read only a third of its value after the crossing. Cause: kicks on rising and falling edges in turn, so each kick's charge rode into the next kicked edge. Fix: one kick a cycle, rising edges first, an unkicked edge after every kick.

14.4 The bias noise read 2.4 ps of a 2.7 ps jitter estimate. Cause: it was taken input-referred to VCTRL at every frequency. Fix: each rail's output noise over its low-frequency gain from VCTRL, each rail moving half of a line edge's stage edges.

14.5 A 90 degree start at 1 GHz did not converge at tt, because 0.75 T in the kept band needs VCTRL beyond the window, where the line had been extrapolated from 0.45 V. Fix: the line is also run at VDD, the delay rate is a monotone cubic through the levels, and a band that can't reach 0.75 T starts at 1.25 T.

14.6 The bandwidth spread first took each band's lock point between its own and the next band's decision point, which missed an end band locked on the far side of VPRE. Fix: every band that the search keeps in 0.75 to 1.0 GHz, at both ends of the periods it is kept for.

## 15. Control logic

15.1 The reset test missed a flop left out of the reset, because RESETN started at 0 and every flop took a value at the first clock edge. Fix: RESETN falls from unknown before the first edge, as at power-up; the same planted omission now reads unknown_outputs = 1.

15.2 The bench counted two closings before LOCKED, because it counted EN rising and the half-line test drops EN. Fix: a closing is CALSEL falling while PRESET is high.

15.3 A write to LOCKCFG in the first cycle after reset was lost, because the reset synchroniser still held the registers. Writes in the two cycles after RESETN rises are lost by design, and the bench waits four cycles.

15.4 The model's loop gain at 3T is about nine times that at T, so a span set to 3T left the harmonic before the half-line test. Fix: the bench pins the span at kT until the logic has decided. With the re-centred bands of 10.11 the kept band reaches 3T only at a VCTRL of 0.03 V, where the span moves by about 13 ps a cycle, so INWIN never holds and harmonic_3t is now a listed miss (tests/cases/logic_misses.txt).

15.5 calfail_600 and calfail_1500 fail at tt. Cause: the typical line reaches both references (0.30 to 2.08 GHz over its bands), so calibration succeeds and the loop locks at d = T. A starved line slows without bound as VCTRL falls, so no corner puts 0.6 GHz out of reach (calfail_600_ff locks too), while 1.5 GHz lies out of reach at ss, where calfail_1500_ss ends in CALFAIL after three closings. The three failing cases stay in as listed misses.

## 16. Duty-cycle monitor

16.1 The monitor bench took 521 CPU s at tt against 120 s, because every case ran 100 ns from zero so that the 10 ns averaging filter could settle. Fix: each case starts its filter nodes by `.ic` at their steady level, from a DC operating point of the monitor with each clock replaced by its mean level and moved by the buffer's first-edge delay, and runs 5 ns read over its last 4 ns. Each case checks its own remaining drift and fails over 0.25 % of duty. Trip points 53.00 and 47.05 % before, 53.03 and 47.08 % after (tt).

16.2 The comparator's offset sigma (one device at a time, 10 mV, DC sweep) was 1.22 % of duty at tt and 1.40 % at ss, and it sat in the load mirror, each 1-fin load moving the trip by 0.5 %. Attempts: inputs split in eight and loads in four (0.90 %); 11 kOhm feet on the loads (0.62, 0.76, 0.56 % at tt, ss, ff); kept, four slvt loads with 20 kOhm feet and a 2-fin gain stage with a 40 kOhm foot (0.57, 0.66, 0.52 %). The plan's 0.33 % is missed: the input pairs alone need about 17 devices a side, twice the monitor's present count in the bench, and chopping inside the averaging would need a chop clock. This is an estimate from single-device sensitivities; monitor_mc is not built.

16.3 With the reworked output buffer the ff operating point of one injection case failed under `.ic`. Fix: every deck runs with `noopiter`, and a failed operating point is rerun with the plain solver and then with rshunt=1e12, each retry printed.

13.7 At tt the loop's 90 degree start read 33.9 % against the model on settling, and the tail and drift rows missed (0.41 ps and 0.054 ps a cycle; clean-clone run). Cause: band 3 reaches 0.75 T only at a VCTRL of 0.61 V, beyond the window, where the line has flattened and the pump has lost its compliance; the transistors crawled there for about 15 cycles, the model's line table (sampled at 0.45 V and VDD) put the same delay at 0.50 V, and the run, sized from the model, ended before the tail had decayed. Attempts: a line level between 0.45 V and VDD in the block runs (model 21.5 against 22.6 cycles, transistors 34.2: no better); the start on the side nearer the window, kept, which starts tt at 0.180 V and ss at 0.193 V with FB late (ff already started there). At tt the transistors then start 326 ps late, settle in 8.2 cycles against the model's 9.2 (12.0 %), with a tail of 0.075 ps and a drift of 0.006 ps a cycle; at ss 18.5 against 19.4 cycles (4.7 %), tail 0.11 ps (bench loop).

16.4 monitor_mc (16 seeds, 10 mV of delvtrand on every monitor device by `alter` lines, a device drawn as N instances taking the mean of N draws) read 0.438 % of duty sigma at tt with the 1-fin comparator devices, 1.31 % at 3 sigma. Each 1-fin input device moved its trip by 0.125 % per 10 mV, so the input pairs alone held the sigma above 0.33 %. Fix: every input, load and gain device of both comparators at 4 fins, each drawn as four 1-fin instances; the device count stays 76. monitor_mc then reads 0.277 % sigma (0.832 % at 3 sigma, tt), and single-device estimates give 0.294, 0.322 and 0.293 % at tt, ss and ff. At ss the gain stage's load and the tails grow at 125 C, which leaves 0.322 % close to the budget. The monitor rows stay met (bench monitor, tt, ss, ff: no missed, false or self-test failures; trips 53.03 / 47.06 %, 53.03 / 47.07 %, 53.03 / 47.05 %). Chopping was not tried.

16.5 Transient flag cases on sixteen seeds cost 577 CPU s at tt, over monitor_mc's 4 minutes. Every flag of the monitor bench holds its operating-point level from the first picosecond at all three corners, so monitor_mc decides each seed's flags at the operating point and runs the transient cases on the seed of the widest offset as a check (row monitor_mc_transient, 0 cases differ). The bench takes 153 CPU s at tt.

## 17. CPU time of the clean-clone run

`.ci/run` was run, whole, on a clean clone of commit 4eda1b9 (revision 3's line, with the datasheet's reset time and power wording) with an empty HOME and the shared folder beside it, on this 8-core machine with nothing else running: both configurations ended SIGNOFF OPEN, exit 0, lock passed, in 21 minutes 30 s of wall time and 106.9 CPU minutes (6307 s user, 106 s system), the four faults included (342 s of wall time). Every figure of the main configuration equals that of the run of 01c377f below. The table lists each bench's `cpu_s` per corner with the budget of the plan.

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop (block runs and transistor loop) | 434 s | 596 s | 454 s | 14 min |
| model | 114 s | 109 s | 120 s | 3 min |
| tuning | 113 s | 89 s | 81 s | 2 min |
| phases | 141 s | 152 s | 147 s | 5 min |
| duty_1g | 28 s | 34 s | 27 s | about 1 min |
| monitor | 26 s | 27 s | 28 s | 2 min |
| pump | 33 s | 35 s | 36 s | 1 min |
| timing | 23 s | 21 s | 25 s | 1 min |
| ripple | 96 s | 99 s | 101 s | 3 min |
| phases_mc | 441 s | | | 32 min |
| monitor_mc | 143 s | | | 4 min |
| logic | 28 s | | | 2 min |
| reset | 0.2 s | | | |
| flow | 340 s | | | 8 min |
| model, doubled wires | 116 s | 112 s | 119 s | 3 min |
| tuning, doubled wires | 125 s | 77 s | 93 s | 2 min |
| phases, doubled wires | 138 s | 157 s | 197 s | 5 min |
| monitor, doubled wires | 28 s | 26 s | 32 s | 2 min |

The tuning bench with doubled wires at tt took 125 s, over its budget of 2 minutes; it took 101 s in a clean-clone run of 3457465 (same benches and cells, 19 minutes 16 s and 93.3 CPU minutes, without the shared folder beside it) and 105 s in the run of 01c377f, so this run's machine ran about 15 % slower, and the bench keeps under 5 % of room on a good day. It was not cut. Every other bench lies within its budget, and the whole run within 200 CPU minutes.

The run of 01c377f read as follows.

`.ci/run` was run, whole, on a clean clone of commit 01c377f (revision 3's line at scale 42) with an empty HOME and the shared folder beside it, on this 8-core machine with nothing else running: both configurations ended SIGNOFF OPEN, exit 0, in 17 minutes 44 s of wall time and 89.4 CPU minutes (5275 s user, 91 s system), the four faults included (271 s of wall time). Every bench prints its own CPU time (`cpu_s`, user and system of the script and its ngspice runs). The table below lists them per corner with the budget of the plan.

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop (block runs and transistor loop) | 351 s | 490 s | 374 s | 14 min |
| model | 106 s | 101 s | 110 s | 3 min |
| tuning | 102 s | 74 s | 76 s | 2 min |
| phases | 106 s | 124 s | 113 s | 5 min |
| duty_1g | 23 s | 29 s | 22 s | about 1 min |
| monitor | 23 s | 21 s | 24 s | 2 min |
| pump | 28 s | 29 s | 29 s | 1 min |
| timing | 19 s | 18 s | 22 s | 1 min |
| ripple | 80 s | 80 s | 82 s | 3 min |
| phases_mc | 352 s | | | 32 min |
| monitor_mc | 127 s | | | 4 min |
| logic | 24 s | | | 2 min |
| reset | 0.2 s | | | |
| flow | 279 s | | | 8 min |
| model, doubled wires | 101 s | 96 s | 108 s | 3 min |
| tuning, doubled wires | 105 s | 63 s | 80 s | 2 min |
| phases, doubled wires | 113 s | 128 s | 170 s | 5 min |
| monitor, doubled wires | 26 s | 25 s | 27 s | 2 min |

Every bench now lies within its budget, the pump bench after its large offsets were cut to one level (36.7). The loop's operating point failed with both phases of REF at ss and ff, and the deck ran with a 1e9 ohm shunt and no direct try, with REF high at ss and, after that too had failed, with REF low at ff (37.9); their failed tries are in the loop's CPU time. The main configuration's loop deck holds 554 transistors, each group of one-fin instances merged into one device (37.2). A clean-clone run of a8b8427 the same evening took 17 minutes 18 s and 85.8 CPU minutes and gave every figure of the main configuration to its last digit, but it ended SIGNOFF FAIL: a pending row under which nothing failed (tap_spacing_mismatch_pooled) had to be removed, and under the planted pump_mirror fault the model bench's detector deck found no operating point at two corners, so bandwidth_high gave no value instead of failing. The model's block runs now retry a failed operating point without the direct try and with a 1e9 ohm shunt, and under that fault bandwidth_high then reads 95.06 MHz at tt (run by hand on a copy with the patch).

The clean-clone run of 5cecef2, before revision 3, read as follows: both configurations ended SIGNOFF OPEN, exit 0, in 27 minutes 33 s of wall time and 151.2 CPU minutes (8939 s user, 134 s system), with the loop at 572, 747 and 558 s, the model at 146, 138 and 163 s, phases at 218 to 283 s, the pump at 89 to 92 s (over its budget), phases_mc at 730 s, monitor_mc at 216 s and the flow at 491 s; that machine ran about 40 % slower than on other days.

The runs before the loop-path repairs read as follows.

`.ci/run` was run, whole, on a clean clone of commit 2d781f5 with an empty HOME and the shared folder beside it, on this 8-core machine with nothing else running: both configurations ended SIGNOFF OPEN, exit 0, in 13 minutes 54 s of wall time and 67.2 CPU minutes (3953 s user, 77 s system), the four faults included (228 s of wall time). Every bench prints its own CPU time (`cpu_s`, user and system of the script and its ngspice runs). The table below lists them per corner with the budget of the plan.

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop (block runs and transistor loop) | 186 s | 223 s | 185 s | 14 min |
| model | 68 s | 64 s | 70 s | 3 min |
| tuning | 69 s | 67 s | 53 s | 2 min |
| phases | 122 s | 128 s | 161 s | 5 min |
| duty_1g | 19 s | 30 s | 24 s | about 1 min |
| monitor | 26 s | 25 s | 27 s | 2 min |
| pump | 35 s | 34 s | 39 s | 1 min |
| timing | 27 s | 24 s | 24 s | 1 min |
| ripple | 80 s | 80 s | 83 s | 3 min |
| phases_mc | 409 s | | | 32 min |
| monitor_mc | 88 s | | | 4 min |
| logic | 23 s | | | 2 min |
| reset | 0.2 s | | | |
| flow | 304 s | | | 8 min |
| model, doubled wires | 43 s | 41 s | 46 s | 3 min |
| tuning, doubled wires | 43 s | 42 s | 43 s | 2 min |
| phases, doubled wires | 87 s | 94 s | 108 s | 5 min |
| monitor, doubled wires | 22 s | 22 s | 23 s | 2 min |

Every bench lies within its budget, and the whole run, at 67 CPU minutes, is well within the 200 CPU minutes that a two-core machine allows in 120 minutes. The same benches cost more on a loaded machine. The clean-clone run of 8548b26, made while another simulation ran beside it, took 22 minutes and 106.5 CPU minutes, with the loop at 238 to 311 s, phases_mc at 598 s, the flow at 407 s and the ripple bench, then in its two-run form, at 245 to 259 s, over its budget of 3 minutes, which 23.4 cut. The run of 13fb706 had taken 123.3 CPU minutes under a similar load, before the flow and the ripple bench were built. A last clean-clone run of 50fc25f, whose benches and cells equal those of 2d781f5, gave the same figures row for row in 18 minutes 48 s and 93.1 CPU minutes, with nothing else running, so the machine's own speed moves these times by about 40 %. Its largest figures a corner were loop 307 s, phases_mc 464 s, flow 327 s, ripple 119 s, tuning 93 s and pump 44 s, each within its budget. The faults rerun their rows, the flow among them, so the flow costs about twice its own figure.

## 18. Crossings

The crossings put each process at the other corners' temperature, supply or passives: ss at -40 C, ff at 125 C and 0.665 V, tt with the passives at 0.8 and at 1.2, ss at 0.8 and ff at 1.2. `make crossings` runs each block's shortest bench once at each (`signoff sim` with `--at`), and the table below is written by that target.

<!-- crossings: begin -->
Run of `make crossings` on commit 3203fe7 with uncommitted changes, schematic transistors.

| Crossing | Bench | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| ss_cold | tuning | range_low | 0.852954 GHz | at most 3 | met on the schematic |
| ss_cold | tuning | range_high | 5.90852 GHz | at least 4 | met on the schematic |
| ss_cold | tuning | band_overlap | 55.6606 % | at least 10 | met on the schematic |
| ss_cold | tuning | early_flip | 2.0112 ps | at least -10, at most 10 | met on the schematic |
| ss_cold | tuning | capture_match | -4.34532 ps | at least -10, at most 10 | met on the schematic |
| ss_cold | tuning | halfearly_at_lock | 1.0 | at least 1 | met on the schematic |
| ss_cold | tuning | band_reach | 1.07657 | at least 1.1 | missed on the schematic |
| ss_cold | tuning | bias_match | 2.85736 % | at most 5 | met on the schematic |
| ss_cold | tuning | range_low_spare | 0.852954 GHz | at most 2.727 | met on the schematic |
| ss_cold | tuning | range_high_spare | 5.90852 GHz | at least 4.4 | met on the schematic |
| ss_cold | tuning | search_slow_side_750 | 5.62155 % | at least 0 | met on the schematic |
| ss_cold | tuning | search_slow_side_1000 | 8.22068 % | at least 0 | met on the schematic |
| ss_cold | tuning | lock_gain_750 | 2.38212 /V | at most 3 | met on the schematic |
| ss_cold | tuning | lock_gain_1000 | 2.40821 /V | at most 3 | met on the schematic |
| ss_cold | duty_1g | duty_1g | 0.873034 % | at most 3 | met on the schematic |
| ss_cold | monitor | monitor_flags | 0.0 | at most 0 | met on the schematic |
| ss_cold | monitor | monitor_quiet | 0.0 | at most 0 | met on the schematic |
| ss_cold | monitor | monitor_selftest | 0.0 | at most 0 | met on the schematic |
| ss_cold | monitor | monitor_trip_high | 53.0203 % | at least 52, at most 54 | met on the schematic |
| ss_cold | monitor | monitor_trip_low | 47.043 % | at least 46, at most 48 | met on the schematic |
| ss_cold | pump | pump_match | 0.512463 % | at most 2 | met on the schematic |
| ss_cold | pump | pump_balance | 0.602037 ps | at most 1 | met on the schematic |
| ss_cold | pump | pump_skew | 1.87268 ps | at most 1 | missed on the schematic |
| ss_cold | pump | pump_prearm | 0.00021744 fC | at most 0.01 | met on the schematic |
| ss_cold | pump | preset_settled | 1.18136 mV | at most 2 | met on the schematic |
| ss_cold | timing | sampler_window | 17.7936 ps | at least 10, at most 25 | met on the schematic |
| ss_cold | timing | sampler_window_zero | 1.0 | at least 1 | met on the schematic |
| ss_cold | timing | early_decision | 1.35279 ps | at most 10 | met on the schematic |
| ss_cold | model | lock_time | 80.0 cycles | at most 150 | met on the schematic |
| ss_cold | model | bandwidth_low | 13.1242 MHz | at least 10 | met on the schematic |
| ss_cold | model | bandwidth_high | 21.1084 MHz | at most 50 | met on the schematic |
| ss_cold | model | random_jitter | 0.325842 ps | at most 4 | met on the schematic |
| ss_cold | model | bias_pole | 16.4089 | at least 10 | met on the schematic |
| ff_hot | tuning | range_low | 1.62089 GHz | at most 3 | met on the schematic |
| ff_hot | tuning | range_high | 8.94509 GHz | at least 4 | met on the schematic |
| ff_hot | tuning | band_overlap | 69.2988 % | at least 10 | met on the schematic |
| ff_hot | tuning | early_flip | -0.188594 ps | at least -10, at most 10 | met on the schematic |
| ff_hot | tuning | capture_match | -4.13977 ps | at least -10, at most 10 | met on the schematic |
| ff_hot | tuning | halfearly_at_lock | 1.0 | at least 1 | met on the schematic |
| ff_hot | tuning | band_reach | 1.12979 | at least 1.1 | met on the schematic |
| ff_hot | tuning | bias_match | 2.23298 % | at most 5 | met on the schematic |
| ff_hot | tuning | range_low_spare | 1.62089 GHz | at most 2.727 | met on the schematic |
| ff_hot | tuning | range_high_spare | 8.94509 GHz | at least 4.4 | met on the schematic |
| ff_hot | tuning | search_slow_side_750 | 3.25506 % | at least 0 | met on the schematic |
| ff_hot | tuning | search_slow_side_1000 | 4.97789 % | at least 0 | met on the schematic |
| ff_hot | tuning | lock_gain_750 | 1.6607 /V | at most 3 | met on the schematic |
| ff_hot | tuning | lock_gain_1000 | 2.36394 /V | at most 3 | met on the schematic |
| ff_hot | duty_1g | duty_1g | 0.398004 % | at most 3 | met on the schematic |
| ff_hot | monitor | monitor_flags | 0.0 | at most 0 | met on the schematic |
| ff_hot | monitor | monitor_quiet | 0.0 | at most 0 | met on the schematic |
| ff_hot | monitor | monitor_selftest | 0.0 | at most 0 | met on the schematic |
| ff_hot | monitor | monitor_trip_high | 53.0273 % | at least 52, at most 54 | met on the schematic |
| ff_hot | monitor | monitor_trip_low | 47.0543 % | at least 46, at most 48 | met on the schematic |
| ff_hot | pump | pump_match | 1.18444 % | at most 2 | met on the schematic |
| ff_hot | pump | pump_balance | 0.24201 ps | at most 1 | met on the schematic |
| ff_hot | pump | pump_skew | 0.0811818 ps | at most 1 | met on the schematic |
| ff_hot | pump | pump_prearm | 0.00100325 fC | at most 0.01 | met on the schematic |
| ff_hot | pump | preset_settled | 0.470893 mV | at most 2 | met on the schematic |
| ff_hot | timing | sampler_window | 14.9639 ps | at least 10, at most 25 | met on the schematic |
| ff_hot | timing | sampler_window_zero | 1.0 | at least 1 | met on the schematic |
| ff_hot | timing | early_decision | 1.44114 ps | at most 10 | met on the schematic |
| ff_hot | model | lock_time | 68.0 cycles | at most 150 | met on the schematic |
| ff_hot | model | bandwidth_low | 25.227 MHz | at least 10 | met on the schematic |
| ff_hot | model | bandwidth_high | 36.9139 MHz | at most 50 | met on the schematic |
| ff_hot | model | random_jitter | 0.422018 ps | at most 4 | met on the schematic |
| ff_hot | model | bias_pole | 11.2405 | at least 10 | met on the schematic |
| tt_low_rc | tuning | range_low | 1.48778 GHz | at most 3 | met on the schematic |
| tt_low_rc | tuning | range_high | 8.5011 GHz | at least 4 | met on the schematic |
| tt_low_rc | tuning | band_overlap | 67.2054 % | at least 10 | met on the schematic |
| tt_low_rc | tuning | early_flip | -1.92364 ps | at least -10, at most 10 | met on the schematic |
| tt_low_rc | tuning | capture_match | -4.05051 ps | at least -10, at most 10 | met on the schematic |
| tt_low_rc | tuning | halfearly_at_lock | 1.0 | at least 1 | met on the schematic |
| tt_low_rc | tuning | band_reach | 1.14732 | at least 1.1 | met on the schematic |
| tt_low_rc | tuning | bias_match | 2.78892 % | at most 5 | met on the schematic |
| tt_low_rc | tuning | range_low_spare | 1.48778 GHz | at most 2.727 | met on the schematic |
| tt_low_rc | tuning | range_high_spare | 8.5011 GHz | at least 4.4 | met on the schematic |
| tt_low_rc | tuning | search_slow_side_750 | 12.9278 % | at least 0 | met on the schematic |
| tt_low_rc | tuning | search_slow_side_1000 | 0.065491 % | at least 0 | met on the schematic |
| tt_low_rc | tuning | lock_gain_750 | 2.36605 /V | at most 3 | met on the schematic |
| tt_low_rc | tuning | lock_gain_1000 | 1.3857 /V | at most 3 | met on the schematic |
| tt_low_rc | duty_1g | duty_1g | 0.439439 % | at most 3 | met on the schematic |
| tt_low_rc | monitor | monitor_flags | 0.0 | at most 0 | met on the schematic |
| tt_low_rc | monitor | monitor_quiet | 0.0 | at most 0 | met on the schematic |
| tt_low_rc | monitor | monitor_selftest | 0.0 | at most 0 | met on the schematic |
| tt_low_rc | monitor | monitor_trip_high | 53.0288 % | at least 52, at most 54 | met on the schematic |
| tt_low_rc | monitor | monitor_trip_low | 47.054 % | at least 46, at most 48 | met on the schematic |
| tt_low_rc | pump | pump_match | 0.556137 % | at most 2 | met on the schematic |
| tt_low_rc | pump | pump_balance | 0.0110646 ps | at most 1 | met on the schematic |
| tt_low_rc | pump | pump_skew | 0.387198 ps | at most 1 | met on the schematic |
| tt_low_rc | pump | pump_prearm | 0.000188744 fC | at most 0.01 | met on the schematic |
| tt_low_rc | pump | preset_settled | 0.448143 mV | at most 2 | met on the schematic |
| tt_low_rc | timing | sampler_window | 14.8551 ps | at least 10, at most 25 | met on the schematic |
| tt_low_rc | timing | sampler_window_zero | 1.0 | at least 1 | met on the schematic |
| tt_low_rc | timing | early_decision | 1.38624 ps | at most 10 | met on the schematic |
| tt_low_rc | model | lock_time | 72.0 cycles | at most 150 | met on the schematic |
| tt_low_rc | model | bandwidth_low | 22.1318 MHz | at least 10 | met on the schematic |
| tt_low_rc | model | bandwidth_high | 35.5403 MHz | at most 50 | met on the schematic |
| tt_low_rc | model | random_jitter | 0.337741 ps | at most 4 | met on the schematic |
| tt_low_rc | model | bias_pole | 13.5601 | at least 10 | met on the schematic |
| tt_high_rc | tuning | range_low | 1.0344 GHz | at most 3 | met on the schematic |
| tt_high_rc | tuning | range_high | 6.9899 GHz | at least 4 | met on the schematic |
| tt_high_rc | tuning | band_overlap | 58.6315 % | at least 10 | met on the schematic |
| tt_high_rc | tuning | early_flip | -0.706267 ps | at least -10, at most 10 | met on the schematic |
| tt_high_rc | tuning | capture_match | -4.05648 ps | at least -10, at most 10 | met on the schematic |
| tt_high_rc | tuning | halfearly_at_lock | 1.0 | at least 1 | met on the schematic |
| tt_high_rc | tuning | band_reach | 1.10641 | at least 1.1 | met on the schematic |
| tt_high_rc | tuning | bias_match | 2.60023 % | at most 5 | met on the schematic |
| tt_high_rc | tuning | range_low_spare | 1.0344 GHz | at most 2.727 | met on the schematic |
| tt_high_rc | tuning | range_high_spare | 6.9899 GHz | at least 4.4 | met on the schematic |
| tt_high_rc | tuning | search_slow_side_750 | 8.46724 % | at least 0 | met on the schematic |
| tt_high_rc | tuning | search_slow_side_1000 | 9.37479 % | at least 0 | met on the schematic |
| tt_high_rc | tuning | lock_gain_750 | 2.24972 /V | at most 3 | met on the schematic |
| tt_high_rc | tuning | lock_gain_1000 | 2.24687 /V | at most 3 | met on the schematic |
| tt_high_rc | duty_1g | duty_1g | 0.570494 % | at most 3 | met on the schematic |
| tt_high_rc | monitor | monitor_flags | 0.0 | at most 0 | met on the schematic |
| tt_high_rc | monitor | monitor_quiet | 0.0 | at most 0 | met on the schematic |
| tt_high_rc | monitor | monitor_selftest | 0.0 | at most 0 | met on the schematic |
| tt_high_rc | monitor | monitor_trip_high | 53.0218 % | at least 52, at most 54 | met on the schematic |
| tt_high_rc | monitor | monitor_trip_low | 47.0406 % | at least 46, at most 48 | met on the schematic |
| tt_high_rc | pump | pump_match | 0.556138 % | at most 2 | met on the schematic |
| tt_high_rc | pump | pump_balance | 0.172572 ps | at most 1 | met on the schematic |
| tt_high_rc | pump | pump_skew | 0.75206 ps | at most 1 | met on the schematic |
| tt_high_rc | pump | pump_prearm | 0.000188694 fC | at most 0.01 | met on the schematic |
| tt_high_rc | pump | preset_settled | 0.847235 mV | at most 2 | met on the schematic |
| tt_high_rc | timing | sampler_window | 14.8337 ps | at least 10, at most 25 | met on the schematic |
| tt_high_rc | timing | sampler_window_zero | 1.0 | at least 1 | met on the schematic |
| tt_high_rc | timing | early_decision | 1.39595 ps | at most 10 | met on the schematic |
| tt_high_rc | model | lock_time | 76.0 cycles | at most 150 | met on the schematic |
| tt_high_rc | model | bandwidth_low | 14.5216 MHz | at least 10 | met on the schematic |
| tt_high_rc | model | bandwidth_high | 23.6988 MHz | at most 50 | met on the schematic |
| tt_high_rc | model | random_jitter | 0.349927 ps | at most 4 | met on the schematic |
| tt_high_rc | model | bias_pole | 12.9222 | at least 10 | met on the schematic |
| ss_low_rc | tuning | range_low | 0.967361 GHz | at most 3 | met on the schematic |
| ss_low_rc | tuning | range_high | 6.01238 GHz | at least 4 | met on the schematic |
| ss_low_rc | tuning | band_overlap | 72.7518 % | at least 10 | met on the schematic |
| ss_low_rc | tuning | early_flip | 1.15948 ps | at least -10, at most 10 | met on the schematic |
| ss_low_rc | tuning | capture_match | -5.20368 ps | at least -10, at most 10 | met on the schematic |
| ss_low_rc | tuning | halfearly_at_lock | 1.0 | at least 1 | met on the schematic |
| ss_low_rc | tuning | band_reach | 1.16651 | at least 1.1 | met on the schematic |
| ss_low_rc | tuning | bias_match | 5.05186 % | at most 5 | missed on the schematic |
| ss_low_rc | tuning | range_low_spare | 0.967361 GHz | at most 2.727 | met on the schematic |
| ss_low_rc | tuning | range_high_spare | 6.01238 GHz | at least 4.4 | met on the schematic |
| ss_low_rc | tuning | search_slow_side_750 | 12.1412 % | at least 0 | met on the schematic |
| ss_low_rc | tuning | search_slow_side_1000 | 9.39577 % | at least 0 | met on the schematic |
| ss_low_rc | tuning | lock_gain_750 | 2.81197 /V | at most 3 | met on the schematic |
| ss_low_rc | tuning | lock_gain_1000 | 2.76088 /V | at most 3 | met on the schematic |
| ss_low_rc | duty_1g | duty_1g | 0.404072 % | at most 3 | met on the schematic |
| ss_low_rc | monitor | monitor_flags | 0.0 | at most 0 | met on the schematic |
| ss_low_rc | monitor | monitor_quiet | 0.0 | at most 0 | met on the schematic |
| ss_low_rc | monitor | monitor_selftest | 0.0 | at most 0 | met on the schematic |
| ss_low_rc | monitor | monitor_trip_high | 53.0352 % | at least 52, at most 54 | met on the schematic |
| ss_low_rc | monitor | monitor_trip_low | 47.0802 % | at least 46, at most 48 | met on the schematic |
| ss_low_rc | pump | pump_match | 1.11136 % | at most 2 | met on the schematic |
| ss_low_rc | pump | pump_balance | 0.21275 ps | at most 1 | met on the schematic |
| ss_low_rc | pump | pump_skew | 0.171284 ps | at most 1 | met on the schematic |
| ss_low_rc | pump | pump_prearm | 0.000636814 fC | at most 0.01 | met on the schematic |
| ss_low_rc | pump | preset_settled | 0.480139 mV | at most 2 | met on the schematic |
| ss_low_rc | timing | sampler_window | 17.9806 ps | at least 10, at most 25 | met on the schematic |
| ss_low_rc | timing | sampler_window_zero | 1.0 | at least 1 | met on the schematic |
| ss_low_rc | timing | early_decision | 1.89785 ps | at most 10 | met on the schematic |
| ss_low_rc | model | lock_time | 84.0 cycles | at most 150 | met on the schematic |
| ss_low_rc | model | bandwidth_low | 17.5705 MHz | at least 10 | met on the schematic |
| ss_low_rc | model | bandwidth_high | 23.432 MHz | at most 50 | met on the schematic |
| ss_low_rc | model | random_jitter | 0.492701 ps | at most 4 | met on the schematic |
| ss_low_rc | model | bias_pole | 23.7428 | at least 10 | met on the schematic |
| ff_high_rc | tuning | range_low | 1.56665 GHz | at most 3 | met on the schematic |
| ff_high_rc | tuning | range_high | 9.5646 GHz | at least 4 | met on the schematic |
| ff_high_rc | tuning | band_overlap | 47.9144 % | at least 10 | met on the schematic |
| ff_high_rc | tuning | early_flip | -1.45921 ps | at least -10, at most 10 | met on the schematic |
| ff_high_rc | tuning | capture_match | -3.67321 ps | at least -10, at most 10 | met on the schematic |
| ff_high_rc | tuning | halfearly_at_lock | 1.0 | at least 1 | met on the schematic |
| ff_high_rc | tuning | band_reach | 1.07231 | at least 1.1 | missed on the schematic |
| ff_high_rc | tuning | bias_match | 1.87288 % | at most 5 | met on the schematic |
| ff_high_rc | tuning | range_low_spare | 1.56665 GHz | at most 2.727 | met on the schematic |
| ff_high_rc | tuning | range_high_spare | 9.5646 GHz | at least 4.4 | met on the schematic |
| ff_high_rc | tuning | search_slow_side_750 | 1.65894 % | at least 0 | met on the schematic |
| ff_high_rc | tuning | search_slow_side_1000 | 6.99908 % | at least 0 | met on the schematic |
| ff_high_rc | tuning | lock_gain_750 | 0.96939 /V | at most 3 | met on the schematic |
| ff_high_rc | tuning | lock_gain_1000 | 1.76268 /V | at most 3 | met on the schematic |
| ff_high_rc | duty_1g | duty_1g | 0.611948 % | at most 3 | met on the schematic |
| ff_high_rc | monitor | monitor_flags | 0.0 | at most 0 | met on the schematic |
| ff_high_rc | monitor | monitor_quiet | 0.0 | at most 0 | met on the schematic |
| ff_high_rc | monitor | monitor_selftest | 0.0 | at most 0 | met on the schematic |
| ff_high_rc | monitor | monitor_trip_high | 53.0162 % | at least 52, at most 54 | met on the schematic |
| ff_high_rc | monitor | monitor_trip_low | 47.0273 % | at least 46, at most 48 | met on the schematic |
| ff_high_rc | pump | pump_match | 0.35625 % | at most 2 | met on the schematic |
| ff_high_rc | pump | pump_balance | 0.0900256 ps | at most 1 | met on the schematic |
| ff_high_rc | pump | pump_skew | 0.51177 ps | at most 1 | met on the schematic |
| ff_high_rc | pump | pump_prearm | 0.000210261 fC | at most 0.01 | met on the schematic |
| ff_high_rc | pump | preset_settled | 0.696127 mV | at most 2 | met on the schematic |
| ff_high_rc | timing | sampler_window | 14.6073 ps | at least 10, at most 25 | met on the schematic |
| ff_high_rc | timing | sampler_window_zero | 1.0 | at least 1 | met on the schematic |
| ff_high_rc | timing | early_decision | 1.94683 ps | at most 10 | met on the schematic |
| ff_high_rc | model | lock_time | 72.0 cycles | at most 150 | met on the schematic |
| ff_high_rc | model | bandwidth_low | 16.0809 MHz | at least 10 | met on the schematic |
| ff_high_rc | model | bandwidth_high | 32.6829 MHz | at most 50 | met on the schematic |
| ff_high_rc | model | random_jitter | 0.281755 ps | at most 4 | met on the schematic |
| ff_high_rc | model | bias_pole | 9.61155 | at least 10 | missed on the schematic |
<!-- crossings: end -->

The table comes from the run of revision 3's line at scale 42 (`python -m dllx4.sweeps crossings --parallel 2`, beside the doubled-wire run below, about 18 minutes of wall time). Its working tree differed from the commit it names only in `benches/monitor_mc.py` and its test (37.10), which none of these benches runs.

Every block works at every crossing, and every row of the specification that these benches make is met there (lock time, bandwidth, jitter estimate, range, overlap, monitor flags). Five figures of rows of the project's own miss and stand in the pending list:

- band_reach reads 1.077 at ss and -40 C and 1.072 at ff with the passives at +20 %, against 1.1, from the wider band set that covers 0.75 GHz at ff (37.7).
- pump_skew reads 1.87 ps at ss and -40 C against 1 ps, where the detector of section 40 reads 0.51 ps at ss.
- bias_match reads 5.05 % at ss with the passives at -20 %, against 5 % (5.41 % in revision 2).
- bias_pole reads a ratio of 9.61 at ff with the passives at +20 %, against 10, since the bias's compensation and the neutralizers scale with cscale.

## 19. Doubled wire loads beyond CI

`make wire2x-long` runs the loop at tt, ss and ff, and phases_mc, monitor_mc and ripple at tt, every wire load doubled (finding V5). CI cannot afford these on a two-core machine. The table below is written by that target.

<!-- wire2x-long: begin -->
Run of `make wire2x-long` on commit 3203fe7, schematic transistors.

| Corner | Bench | Row | Figure | Limit | Status |
|---|---|---|---|---|---|
| tt | loop | lock_typical | 1.0 | at least 1 | met on the schematic |
| tt | loop | lock_corners | 1.0 | at least 1 | met on the schematic |
| tt | loop | static_phase_error | 0.179673 ps | at most 5 | met on the schematic |
| tt | loop | power | 9.33484 mW | at most 20 | met on the schematic |
| tt | loop | model_agreement | 3.18808 % | at most 20 | met on the schematic |
| tt | loop | loop_duty | 0.516388 % | at most 3 | met on the schematic |
| tt | loop | loop_spacing | 0.577938 ps | at most 5 | met on the schematic |
| tt | loop | loop_tail | 0.133022 ps | at most 0.25 | met on the schematic |
| tt | loop | loop_drift | 0.014701 ps | at most 0.05 | met on the schematic |
| tt | loop | loop_start | 262.013 ps | at least 200, at most 300 | met on the schematic |
| tt | loop | loop_devices | 554.0 | at most 500 | missed on the schematic |
| ss | loop | lock_typical | 1.0 | at least 1 | met on the schematic |
| ss | loop | lock_corners | 1.0 | at least 1 | met on the schematic |
| ss | loop | static_phase_error | 0.32575 ps | at most 5 | met on the schematic |
| ss | loop | power | 6.28871 mW | at most 20 | met on the schematic |
| ss | loop | model_agreement | 0.263256 % | at most 20 | met on the schematic |
| ss | loop | loop_duty | 0.4647 % | at most 3 | met on the schematic |
| ss | loop | loop_spacing | 1.34505 ps | at most 5 | met on the schematic |
| ss | loop | loop_tail | 0.14885 ps | at most 0.25 | met on the schematic |
| ss | loop | loop_drift | 0.00787421 ps | at most 0.05 | met on the schematic |
| ss | loop | loop_start | 260.609 ps | at least 200, at most 300 | met on the schematic |
| ss | loop | loop_devices | 554.0 | at most 500 | missed on the schematic |
| ff | loop | lock_typical | 1.0 | at least 1 | met on the schematic |
| ff | loop | lock_corners | 1.0 | at least 1 | met on the schematic |
| ff | loop | static_phase_error | 0.0886575 ps | at most 5 | met on the schematic |
| ff | loop | power | 15.7288 mW | at most 20 | met on the schematic |
| ff | loop | model_agreement | 0.316204 % | at most 20 | met on the schematic |
| ff | loop | loop_duty | 0.394047 % | at most 3 | met on the schematic |
| ff | loop | loop_spacing | 0.434108 ps | at most 5 | met on the schematic |
| ff | loop | loop_tail | 0.132844 ps | at most 0.25 | met on the schematic |
| ff | loop | loop_drift | 0.0196813 ps | at most 0.05 | met on the schematic |
| ff | loop | loop_start | 251.9 ps | at least 200, at most 300 | met on the schematic |
| ff | loop | loop_devices | 554.0 | at most 500 | missed on the schematic |
| tt | phases_mc | duty_cycle_mismatch | 2.29135 % | at most 3 | met on the schematic |
| tt | phases_mc | tap_spacing_mismatch | 3.93744 ps | at most 5 | met on the schematic |
| tt | phases_mc | duty_cycle_mismatch_pooled | 3.56322 % | at most 3 | missed on the schematic |
| tt | phases_mc | tap_spacing_mismatch_pooled | 4.91072 ps | at most 5 | met on the schematic |
| tt | monitor_mc | monitor_offset | 0.831425 % | no limit | measured on the schematic (stretch) |
| tt | monitor_mc | monitor_mc_flags | 0.0 | at most 0 | met on the schematic |
| tt | monitor_mc | monitor_mc_quiet | 0.0 | at most 0 | met on the schematic |
| tt | monitor_mc | monitor_mc_selftest | 0.0 | at most 0 | met on the schematic |
| tt | monitor_mc | monitor_mc_offset_sigma | 0.277142 % | at most 0.33 | met on the schematic |
| tt | monitor_mc | monitor_mc_transient | 0.0 | at most 0 | met on the schematic |
| tt | ripple | supply_jitter | 38.5127 ps | at most 2 | missed on the schematic (stretch) |
<!-- wire2x-long: end -->

The table comes from the run of revision 3's line (`python -m dllx4.sweeps wire2x-long --parallel 6`, about 13 minutes of wall time, commit 3203fe7). In that run monitor_mc stopped on a flag that toggled in one of its bracket runs, as the bench did at tt with single wires. The bench now moves such a bracket's end out (37.10), and monitor_mc alone was run again with doubled wires (`--only monitor_mc`), and its six rows replace the failed one in the table. The loop locks at every corner with doubled wire loads, with static errors of 0.18, 0.33 and 0.09 ps, first armed errors of 262, 261 and 252 ps, the model within 3.2, 0.3 and 0.3 % of the transistors' settling and 9.33, 6.29 and 15.73 mW at tt, ss and ff. At ff the deck found its operating point only with a 1e9 ohm shunt and no direct try (37.9), and at ss with REF low. Under mismatch with doubled wires the duty row reads 2.29 % and the spacing row 3.94 ps (met), and the pooled rows 3.56 % (missed) and 4.91 ps (met). Supply jitter reads 38.5 ps against 24.8 ps in revision 2 (stretch row, not traced).

## 20. Benches as plain decks

Every bench's circuit is now a plain ngspice deck under `benches/`, which runs by hand at tt (`make deck`, then `ngspice -b ../../benches/NAME.sp` from `build/deck`). The two hand includes become the corner's header and cells under signoff, and the Python sets the decks' `.param` values, runs them side by side in a folder each, and measures. Each conversion was run before and after at the corners named; figures moved only where stated below.

20.1 Tuning (tt, ss, ff): every figure within 0.01 % except capture_offset_ps, +0.02 to +0.04 ps, because the REF and STEP constants are now written at full precision; with the old rounded constants the new deck gave the old trial to 0.001 fs.

20.2 Model (tt, ss, ff): one line-stage case a deck at P/100 moved the line table by up to 3.5 ps. In the old decks every stage case set time points for the others, so each saw a finer grid than its own step, and against a P/1000 reference the old delays were off by -1.3 to +1.7 ps. Fix: one case a deck at P/200, within 0.45 ps of P/1000. bandwidth_min_mhz reads 17.59, 13.14 and 29.46 (was 17.98, 13.26, 30.48) against 17.62, 13.13 and 29.45 from a P/1000 table; rj_ps 2.00, 2.69 and 1.41 ps. The parameter sets `dllx4/params/*.json` were regenerated for the same reason, and the logic bench still reads 0 failures on them. A single kick a pulse of zero width broke the step control (one gamma 2.2e3 against 18.1e3); each kick is now one PWL triangle, as before.

20.3 Loop, pump and timing (tt): pump and timing gave their old figures after their pulse sources lost their periods, which had added breakpoints after the last pulse and moved the pump's pulse charges by 2 to 4 %. The timing bench's HALFEARLY flip moved from +0.75 to +0.86 ps (no row). signoff's start-up file sets `norefvalue`, which keeps ngspice's progress lines off, so the loop deck runs into a raw file that the Python watches and loads back.

20.4 The loop's first armed error depends on the last digits of the start VCTRL: 325.9 ps from 0.17998 V, 242.8 ps from 0.18000 V and 140.8 ps from 0.18012 V (transistor loop, tt). The detector's latches take a different DC solution at time zero; at 0.17998 V two of its nodes sit midway at 0.35 V and VCTRL falls by 18.5 mV before ARM, and at 0.18012 V it rises by 27.3 mV. The static error (2.00, 2.00, 1.98 ps) and the last cycles do not move. This is the charge before arming of 13.5.

20.5 Monitor (tt, ss, ff): every figure within 0.001 % of duty except the ff low injection, +0.017 % (CLKOUT read at 52.50 against 52.52 %, 0.05 ps). The decks now carry a wire load on every bench-level net, which the Python-built decks lacked.

20.6 Phases and duty_1g (tt, ss, ff): every figure within 0.0003 ps and 0.0001 %; VCTRL is written with nine digits instead of six. The hand-written copies of the pfd, locksampler and clkdiv input transistors on REFB, FBB, A6B and CK4 are checked against the leaf netlists before each run. With doubled wire loads at ss the bench stopped: Y to CLKOUT takes 132 ps at 1 GHz there, and output edges were traced to their phase only within T/8. They are now traced within T/4, the spacing of each set's edges.

## 21. Line and mixers under mismatch

phases_mc runs the phases chain at 0.75 and 1.0 GHz with 40 and 60 % reference duty at tt. Every device takes 10 mV of delvtrand sigma a drawn instance, by `alter` lines ahead of the analysis, from a generator seeded by the seed and the device's flattened path, so a device keeps its draws whatever else the deck holds. A device drawn as N separate instances takes the mean of its N draws; N stands in one table of the bench with a reason for each group and never exceeds the device's fins. Each seed is re-locked from the nominal lock by its own VCTRL search, and every case is judged with the span moved to exactly T. A positive delvtrand lowers the threshold magnitude of either type (+10 mV raised a 2-fin device's current by 19 to 23 %).

21.1 The merged deck against the fully split one (seed 1, 0.75 GHz, 60 %, 404 against 959 transistors, each taken against its own nominal): interval residuals agree within 0.39 ps on an rms of 7.9 ps, duty within 0.16 % (`make phases-mc-long`). The split deck's own nominal intervals differ by up to 1.30 ps, from the junction perimeter of its separate instances.

21.2 Both mismatch rows miss (bench phases_mc, tt, 4 seeds, schematic transistors): duty 9.28 % (seed 4, 1.0 GHz, 60 %) against 3 %, spacing 20.79 ps against 5 ps; nominal plus 2.5 pooled sigma gives 11.29 % and 27.64 ps. With 32 seeds (`make phases-mc-long`) the worst reads 9.28 % and 25.66 ps, the pooled rows 9.63 % and 26.06 ps, and the pooled interval sigma 6.18 ps at 0.75 GHz and 5.19 ps at 1.0 GHz; the wrap interval Y4 to Y5 has the largest sigma, as the accumulated df - dr predicts. The nominal chain itself reads 4.14 % and 10.61 ps at a span of T (10.6, 11.6).

21.3 Largest contributors (seed 4, 0.75 GHz, 60 %, the Y3 to Y4 residual of +18.3 ps, each group alone against a run without offsets at the same VCTRL): line stages +14.3 ps, mixers +6.5 ps, every other group within 0.6 ps. By device over the stages: the starving PMOS +9.8 ps, the rail inverters' PMOS +1.3 and +1.2 ps, the starving NMOS +1.2 ps. The cells hold 1 to 6 fins a device, so the split reaches only 2 to 6 instances (the starving PMOS 3, the mixer inputs 3 and 2) against the 20 the plan assumed. An estimate with every listed device drawn as 20 instances (offsets only, not drawn cells) gives a pooled sigma of 2.32 ps and 0.97 % of duty, rows of 16.40 ps and 6.57 %, so about 110 instances a device would be needed for 1 ps. Drawing the starving PMOS as a series stack of separate wider devices (for example seven of 20 fins, about 140 instances at the present current) would cut its share by about 6.8, at the cost of more drain capacitance on each stage's shared node and about 1400 fins of gate on VBP. The attempts on the cells follow in 21.5.

21.4 CPU time: 698 CPU s through signoff at tt with two jobs (budget 32 minutes); 32 seeds and the split check took 4929 CPU s.

21.5 Three attempts were made on the two mismatch rows, each from a copy of the cells through `signoff sim ... phases_mc --corner tt` (4 seeds, two jobs, schematic transistors). None was kept. Scaling a cell by eight means eight times the fins of every device, eight times its capacitors and an eighth of its resistors, so its delays hold at eight times the current, and the split table then takes one instance a fin (starving PMOS 24, starving NMOS 16, rail switches 48 and 32, mixer inputs 24 and 16, mixer output 16). The base load was set to eight times 5.5 fF plus seven times the loads that do not scale (tap loads and wire), 51.2 fF with the stage alone scaled and 49.9 fF with the mixers scaled too. The larger line needed LINC held high as well as LINT low for the chain's operating point to converge. The table lists each attempt against the run of 03dd01b (sigma is the pooled interval sigma at 0.75 GHz).

| Attempt | Worst duty | Worst spacing | Pooled duty row | Pooled spacing row | Duty sigma | Spacing sigma | Nominal duty | Nominal spacing | CPU |
|---|---|---|---|---|---|---|---|---|---|
| present cells (03dd01b) | 9.28 % | 20.79 ps | 11.29 % | 27.64 ps | 2.86 % | 6.81 ps | 4.14 % | 10.61 ps | 698 s |
| 1: stage scaled by 8 | 5.73 % | 16.74 ps | 9.23 % | 24.60 ps | 1.70 % | 4.37 ps | 4.98 % | 13.67 ps | 1002 s |
| 2: stage and mixers scaled by 8 | 5.95 % | 17.57 ps | 8.54 % | 20.57 ps | 1.23 % | 2.28 ps | 5.45 % | 14.88 ps | 962 s |
| 3: as 2, with 5 pF on VBP and VBN | 7.71 % | 14.69 ps | 8.15 % | 18.36 ps | 1.23 % | 2.30 ps | 5.08 % | 12.61 ps | 923 s |
| keepers at 6 fins, bands set again (10.12) | 5.50 % | 15.87 ps | 7.90 % | 18.51 ps | 2.40 % | 5.82 ps | 1.90 % | 4.37 ps | 999 s |

The random part fell by 3.0 in attempt 2, the square root of 8, but the nominal part rose. In the phases bench (tt) attempt 2 read a steady df - dr of 4.5 to 5.9 ps a stage against 3.2 to 3.8 ps, a duty error of 6.12 % and a spacing error of 16.93 ps. VBP and VBN then carry eight times the gate load behind the same drivers, so each edge's kick outlasts the next edges. The ideal 5 pF of attempt 3 stands in for a stronger driver as a diagnosis: the steady df - dr fell back to 3.0 to 4.0 ps, and the same capacitors on the present cells left the bench as it was (5.10 % and 13.22 ps against 4.96 % and 12.58 ps). Stage 1 also erred by 11.0 ps against 5.3 ps, because refsplit's LINT and LINC drive eight times the gate of stage 0, and band_reach fell to 1.094 at tt against 1.1 (bench tuning, attempt 2), since the loads that do not scale were larger than estimated.

The keeper change of 10.12, made on the nominal part, halved it (1.90 % and 4.37 ps) and left most of the random part (sigma 2.40 % against 2.86 %), so the sigma alone then misses both rows (2.5 times 2.40 % is 6.0 %). Drawing its keepers as 6 instances each changed the figures by under 0.6 ps. With the present cells both rows stay bound by the nominal df - dr, which gives 4 to 5 % and 11 to 15 ps at tt on its own (10.6). Closing them needs both changes: the keepers or a better cure for the nominal part, and a scaled line and mixers for the random part. A kept scaling needs the bias drivers, refsplit's line drivers and the base load resized with the line, and a decoupling of VBP and VBN whose pole stays well above the loop's 50 MHz. For 1 ps of random spacing the line and mixers need about 40 times their present fins, an extrapolation of the square-root law from attempt 2 (2.28 ps at eight times).

## 22. Control logic through the stock flow

`benches/flow.py` takes `rtl/dllx4_ctrl.sv` through the stock OpenROAD flow scripts in `$FLOW_HOME` on their asap7 platform, with the settings of `flow/config.mk` and the constraints of `flow/constraint.sdc`. Under signoff (bench flow, rows flow_routing, flow_setup and flow_hold) the flow's WORK_HOME is the bench's run folder, and `make flow` uses `build/flow` and also draws the layout. The platform is used where it lies, and nothing of it is copied into the repository. The settings are listed below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNER | WC | synthesis maps at the slow corner, where the flow's default is the fast one |
| CORNERS | slow fast, with the WC and BC NLDM Liberty | repair and the reports see both corners |
| clock on CLKDIV4 | 4000 ps | a quarter of 1.0 GHz, in the ps of the asap7 Liberty |
| input and output delays | 800 ps | 20 % of the period on the register port, RESETN and the analog flags |
| set_timing_derate | early 0.95, late 1.05 | in the constraints, so the flow repairs against it, and set again by the corner report |
| CORE_UTILIZATION, PLACE_DENSITY, CORE_MARGIN | 40 %, 0.60, 2 um | room for the router and the pins around a small block |
| HOLD_SLACK_MARGIN | 20 ps | keeps hold met at the fast corner under the derate |
| SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP | 1 | a far-missed clock stalls the router after the incremental repair (DRT-9419) |
| NUM_CORES, OR_SEED | 2, 1 | |
| TMPDIR | /tmp | yosys-abc hangs where TMPDIR is long |

The bench runs the flow's `make finish`: synthesis in Yosys with read_slang, floorplan with tap cells and the power grid, global placement, pin placement, resizing and detailed placement, the clock tree with repair_timing for setup and hold at both corners, global and detailed routing, fill, and the finish step, which extracts `6_final.spef` and writes `6_finish.rpt`. It then runs `flow/corner_timing.tcl` through the flow's `make run`, which loads `6_final.odb` with both corners' Liberty and the SPEF, sets the derate and writes `6_corner_timing.rpt` with the worst setup and hold slack at each corner, in the report's own time unit. The flow's `make lvs` fails as installed, so it is not run, and KLayout's DRC (`make drc`) is not run either. The bench fails when a report or a line of it is missing or unparsed. The routing violations are the entries of `5_route_drc.rpt`, which is empty after a clean route, so they must equal the router's own count in `5_2_route.json`, and the corner report's worst setup slack must equal that of `6_finish.rpt` within 1 ps. The parser's tests are in `tests/test_flow.py`.

The figures below come from `signoff sim signoff/dllx4.toml flow` on the files of commit b75b0d1, on the routed layout with extracted wires and a 5 % derate. `make flow` on commit 7007d74 gave the same figures.

| Figure | slow corner | fast corner |
|---|---|---|
| worst setup slack | 2.646 ns | 2.945 ns |
| worst hold slack | 0.0496 ns | 0.0221 ns |

The router ended with 0 violations (230 after its first pass, 0 after the fourth), and the finish report's worst setup slack reads 2645.74 ps. The layout holds 1216 instances, 147 of them flip-flops, 533 gates of several inputs, 169 inverters, 57 repair buffers, 32 clock buffers and inverters, 150 tie cells and 128 tap cells. Their area is 138.5 um2 in a core of 302 um2 and a die of 465 um2, with 2396 um of signal wire. The clock tree's repair found no setup or hold violation at its 20 ps hold margin, and the worst hold path at the fast corner runs between the two flip-flops of a flag synchroniser. The bench took 432 CPU s and 304 s of wall time through signoff (budget 8 CPU minutes), and `make flow` took 419 CPU s and 290 s with the picture.

The planted fault flow_units (`tests/faults/flow_units.patch`) writes the period as 4, a 4 ps clock. It was run twice outside signoff's fault run, with the patch applied to a copy of the project. `benches/flow.py` on a copy of commit 7007d74 ended normally in 285 s of wall time and 418 CPU s, with 0 routing violations, 1604 instances, and setup slack of -0.865 ns at slow and -0.390 ns at fast. `signoff sim signoff/dllx4.toml flow` on a copy of commit 558d153 read the same figures and judged flow_setup missed (exit 1), in 340 s of wall time and 508 CPU s beside other runs on the machine. Hold fails there too (-0.147 and -0.072 ns), because the port delays shrink with the period to 0.8 ps. CI runs the flow twice, once for the rows and once for the fault, about 14 CPU minutes. The fault was not run without SKIP_INCREMENTAL_REPAIR and SKIP_LAST_GASP, which were set from the start.

With the standby states of 25 the logic grew to 1283 instances and 145.9 um2 of cells, and the worst slacks read 2.543 ns (setup, slow), 2.901 ns (setup, fast), 0.0512 ns (hold, slow) and 0.0225 ns (hold, fast), identical in the clean-clone run of 8548b26 (407 CPU s) and in `make flow` on commit dbe655f (327 CPU s, 232 s of wall time). The picture shows the routing layers M1 to M7 and their vias of that run of `make flow` (layout).

![routed control logic](plots/logic_layout.png)

22.1 The corner report first stopped with STA-0564 and then STA-0562. This OpenROAD's report_units takes no file redirection, and its report_worst_slack has no -corner option, since its corners became scenes. Fix: the script captures report_units with sta::redirect_string_begin and reads each corner's slack from worst_slack -corner.

22.2 The first picture, with the platform's layer properties on white, showed the cells' base layers over the wires and took 300 kB at 900 pixels. Fix: only the routing layers and vias, each in a solid colour of its own on black, at 720 pixels, which takes 154 kB.

## 23. Supply ripple

The ripple bench (`benches/ripple.py`, deck `benches/ripple_chain.sp`) runs the phases chain at 1 GHz and 50 % duty: refsplit, replica bias, delay line, mixer bank with combiner and output buffer, the second buffer, and copies of the lock sampler's and divider's input transistors on REFB, FBB, A6B and CK4, checked against their netlists before each run. The detector itself sits on REFB and FBB, disarmed, so it gives no pulse and the charge pump, enabled, keeps both switches open. VCTRL is held on the loopfilter cell, started at the lock VCTRL by `.ic` with the preset switch off, so the supply reaches VCTRL only through the devices. The loop's own correction is left out, so the figures are those of an open loop. The band and the lock VCTRL come from the phases bench's own search (band trials at VPRE, then secant steps on VCTRL until the A0 to A8 span is within 3.5 ps of T), run on the phases chain deck with a clean supply.

Each block has a supply source of its own carrying the same sine of 10 mV amplitude at 50 MHz, and a sixth source feeds the detector, the pump, the filter and the input copies. The reference's two driving inverters and the logic's levels stay on clean sources, since the reference's own jitter is excluded. The window opens two periods after the first REF edge and holds 80 CLKOUT rising edges, exactly one ripple period. supply_jitter_pp_ps is the peak to peak of the edges' deviations from a T/4 grid on which each of the four edges of a reference period keeps its own static offset, less a straight-line drift fitted together with a 50 MHz sine (`measure.ripple_deviations`). Over one whole ripple period the four offsets take none of the ripple's response, so the static spacing pattern is removed and the ripple's is kept. grid_jitter_pp_ps is the peak to peak against an ideal T/4 grid fitted in offset, for information. The first form of the bench ran the deck twice, with and without ripple, and took the difference of each edge (23.4). Edges are taken at half the nominal supply. The two long runs take a 5 ps step, 50 points a 4 GHz cycle.

The table below gives the figures at each corner (bench ripple, `signoff sim` on the files of commit 2aec9c9, schematic transistors, three corners side by side while four other benches ran).

| Corner | supply_jitter | Against a T/4 grid | Band | Lock VCTRL | Span error | VCTRL ripple, peak to peak | VCTRL drift over 20 ns | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 24.80 ps | 24.93 ps | 3 | 0.2565 V | -1.52 ps | 0.022 mV | -0.008 mV | 104 s |
| ss | 27.30 ps | 27.98 ps | 0 | 0.2652 V | -2.15 ps | 0.016 mV | -0.007 mV | 100 s |
| ff | 21.12 ps | 21.05 ps | 9 | 0.3287 V | -0.09 ps | 0.037 mV | -0.013 mV | 121 s |

The row misses at every corner: 24.8, 27.3 and 21.1 ps against at most 2 ps peak to peak. The two-run form read 24.80, 27.51 and 20.97 ps on the same cells in the clean-clone run of 8548b26, and 25.04, 27.47 and 20.89 ps on the cells before refsplit's capture fix (24.1), at commit ff17e61. With doubled wire loads at tt the two-run form read 25.50 ps (`make wire2x-long` on a5cde0d).

The supply power of each block at tt, over the 20 whole reference cycles of the window, is given below for the datasheet, from the quiet run of commit ff17e61. The rippled run of 2aec9c9 reads the same within 0.2 uW a block, since the ripple's share of the mean cancels over one ripple period. The figures are printed as power_BLOCK_uw, with no row.

| Block | Power at tt |
|---|---|
| refsplit | 2.7 uW |
| replica bias | 36.9 uW |
| delay line with tap buffers and tap loads | 171.1 uW |
| mixer bank with combiner and output buffer | 80.9 uW |
| second buffer | 61.0 uW |
| detector (disarmed), pump, filter and input copies | 76.7 uW |
| chain | 429.2 uW |

The same figures at ss and ff are 2.3, 23.0, 110.1, 81.6, 61.1, 45.9 and 324.0 uW, and 3.7, 66.1, 296.1, 81.9, 60.9, 134.5 and 643.3 uW.

The sensitivity lies in the line and its bias. `make ripple-blocks` (bench ripple_blocks, tt, commit ff17e61, 626 CPU s, run once outside CI) puts the ripple on one block's supply at a time, here still in the two-run form of 23.4, against the same quiet run. The line's supply alone gives 42.5 ps, the bias's alone 18.8 ps in opposite phase, refsplit's 0.96 ps, the mixer bank's 0.78 ps, and the second buffer's and the sixth source's under 0.04 ps. The six shift sequences add up to the whole run's within 1.55 ps peak to peak, and 5 mV of ripple gives 12.50 ps against 25.04 ps for 10 mV (by hand, tt, 98 CPU s), so the response is linear. The starved stages' delay at fixed VBN and VBP moves with their supply, and the replica bias, which sets VBP from the same supply, cancels only about 45 % of it. Closing the loop would remove little of this, since the ripple lies at or above the loop's 12.6 to 47.6 MHz bandwidth, where a first-order loop passes 0.72 to 0.97 of the line's span error, and the loop sees only the line. As an estimate, meeting 2 ps needs about 22 to 23 dB more supply rejection on the line and its bias at 50 MHz, from a bias that tracks the line's supply sensitivity closely or from a regulated supply for the line. No design change was made.

23.1 The first deck held the pump's switch inputs at the levels of an idle detector through resistors. The disarmed detector itself now drives them, so that no source stands between two blocks, and its input copies were taken out of the deck (phases.copy_faults takes the list of inputs to check). supply_jitter did not change (24.81 ps at tt at a 4 ps step, both ways).

23.2 With the phases bench's 4 ps step the first deck took 174.6, 157.4 and 148.3 CPU s at tt, ss and ff on a lightly loaded machine, and the deck of 23.1 took 219, 197 and 203 s with the machine loaded, over the budget of 3 minutes a corner. The two 22.6 ns runs take about three quarters of it. Fix: a 5 ps step on the two long runs (50 points a 4 GHz cycle), which moved supply_jitter at tt from 24.81 to 25.04 ps and each quiet edge by under 0.25 ps, and cut a run by hand from about 76 to 59 CPU s. The lock search keeps the phases bench's 4 ps. Under load ss and ff still took 198 and 202 s, over the budget by about 10 %, partly because the ss band search needs four trials.

23.3 One period after the first REF edge the quiet chain's output periods still differ from T by 0.6 to 1.6 ps, as the chain settles from its operating point. The window opens two periods after that edge, and from there each edge moves by about 0.6 ps in all over the 20 ns, a drift that cancels between the two runs.

23.4 In the clean-clone run of 8548b26 the bench took 245, 245 and 259 CPU s at tt, ss and ff, over its budget of 3 minutes a corner; the two 22.6 ns runs took about two thirds of it. Fix: one rippled run. Its edges are held against a grid on which each of the four output edges of a reference period keeps its own static offset, which over exactly one ripple period takes none of the ripple's response, and a straight-line drift is fitted together with a 50 MHz sine, so that the drift of 23.3 is removed and the ripple kept. The figures moved by -0.21 to +0.15 ps against the two-run form on the same cells, and the bench took 100 to 121 CPU s with other benches running beside it. VCTRL's ripple is read against the chord through the window's two ends, which lie one ripple period apart, since a fitted line would take part of the sine.

## 24. Loop with its logic

`make loop-logic` runs the analog top at tt with dllx4_ctrl in Icarus through XSPICE d_cosim (bench loop_logic, schematic transistors). The top holds the core, the capture path, the second output buffer, the monitor, the lock sampler and the dividers, whose flip-flops are drawn from the kit's cells. REF is a 1 GHz, 50 % tanh source behind 1 kOhm and a 3-fin and a 6-fin inverter. The flags enter the logic through adc_bridge at VDD/2, and each control leaves through dac_bridge and a 2-fin and 6-fin inverter pair, the fins of the kit's BUFx2. Every XSPICE delay is set (bridges 1 ps, d_cosim 40 ps, dac edges 20 ps), and the drivers have a supply of their own, so i(vdd) is the top's alone. RESETN is held low for three logic cycles, and the register port idles with REGREAD high at address 2, so REGRDATA bit 0 is LOCKED. ngspice keeps a breakpoint only on vectors held in memory, so the deck writes no raw file as it runs. It runs in 10-cycle chunks, writes one progress line after each, and stops 24 cycles after LOCKED, at CALFAIL, or after 400 cycles, and the bench fails in the last two cases.

24.1 The first run never locked (commit baf63f3, 2303 CPU s, 38 minutes of wall time). Every band trial read EARLY = 1, so the search took bands 8, 12, 14 and 15 and ended at band 15, which sets OUTRANGE. In ACQUIRE VCTRL ran to 0.70 V within about 12 ns, INWIN never rose, and the closing timed out after 64 logic cycles. The second search was under way when the run stopped at 400 cycles. The cause lies in refsplit. Its capture pass device took LINT on every low phase of REF, so CAPTURE fell on every REF edge for as long as the launched step held LINT high. The lock sampler takes FBB and A6B again on each CAPTURE edge and holds the last sample. The first capture read correctly (band 8: FBB rose 0.66 ns after it, so EARLY stayed 0), and the second one set EARLY. The logic takes EARLY through its two-flop synchroniser near the end of the trial, about eleven periods after the launch, when A8 has risen at any band faster than that. The model's plant makes one capture a launch, and the tuning bench reads only the first capture, so neither could show it. Fix: in refsplit a NAND latch sets DONE as CAPTURE falls and clears it while LINT is low, and a NOR makes ONCE = LINT and not DONE, which feeds the pass device in place of LINT. CAPTURE therefore falls once a launch, and HALFEARLY keeps its first sample too. The 12 added devices are minimum size and lie off the timed path, and the NAND that times CAPTURE is unchanged. With the fix, early_flip reads -2.94, -4.11 and -3.42 ps and capture_match -2.07, -3.35 and -1.20 ps (bench tuning, tt, ss, ff, against -2.91, -4.10 and -3.35 ps for early_flip before). At tt the loop bench reads a static error of 1.94 ps (1.99 before), model agreement 10.3 % and 477 transistors, and the phases bench a duty error of 4.85 % (4.85 % before) and a spacing error of 12.86 ps. A run by hand from a copy of the cells with the same change locked at band 3, which the committed run below repeats.

24.2 The preset settles with a time constant of about 10 ns. At time zero the logic's outputs are low, so the operating point has PRESET low, and VCTRL and VPRE start at 0.19 V. They reach 0.322 V against 0.325 V by the first trial at 40 ns, since reset and the synchroniser hold PRESET high for 20 ns ahead of the 16 ns of PRESET_HOLD and the 4 ns of the flush. After the timed-out closing of 24.1, with VCTRL at 0.70 V, PRESET_HOLD and the flush brought it in 20 ns only to 0.37 V, where the next trial launched, 45 mV above VPRE. On band 3's gain of 1.3 ns/V that is about 60 ps, 6 % of T, against the 14 % by which the search's kept band lies on the slow side at 1 GHz (row search_slow_side_1000, tt). Open: every restart after a closing with VCTRL far from VPRE (a timed-out closing, a failed half-line test, a loss of lock) searches on a line faster than at VPRE. Settling within 1 mV takes about 60 ns, 15 logic cycles, so it needs a longer PRESET_HOLD in the logic or a stronger preset. Neither was changed here.

24.3 With the fix the run locked (bench loop_logic, tt, commit 7a041c7, schematic transistors, 987 transistors with the drivers). LOCKED read 1 204 reference cycles and 51 logic cycles after RESETN rose (203.8 ns), one logic cycle after the sequencer entered LOCK. The search made 4 band trials (bands 8, 4, 2 and 3) and kept band 3, the band that the model's search keeps at tt, and the sequence needed one closing and one half-line test. The loop closed with FB 108 ps early at VPRE, INWIN rose 17 cycles after ARM, and ACQUIRE lasted 14 logic cycles. The half-line test held the pump off for 8 logic cycles, in which VCTRL fell by 1.2 mV and the error moved to +3.5 ps, and the loop took that back within 4 cycles of LOCK. Over the last 20 cycles the error averages +0.73 ps (spread 0.77 ps), still rising from the half-line test towards the 0.9 to 1.0 ps that ACQUIRE had held. The loop bench's 1.94 ps at tt comes from another run, which starts 250 ps late and has no sampler on REFB and FBB; the difference was not traced. In lock the top draws 0.522 mW from VDD over the last 20 cycles, with the monitor enabled, against 0.373 mW for the loop alone (bench loop, tt). The run took 1627 CPU s and 28 minutes of wall time on one core for 240 simulated cycles.

The benches run for this section and their CPU time are listed below. Runs by hand are marked; the others ran through `signoff sim` at the corner named.

| Run | Cells | CPU |
|---|---|---|
| loop_logic, tt, commit baf63f3 (24.1, no lock) | as before | 2303 s |
| loop_logic by hand, tt, 3 cycles, first trial of the deck | as before | 33 s |
| loop_logic by hand, tt, stopped at 210 ns as it repeated the signoff run | as before | about 1130 s |
| loop_logic by hand, tt, raw file written as it ran, stopped at 120 ns once the captures were seen | as before | about 700 s |
| loop_logic by hand, tt, copy of the cells with the fix | with the fix | 1550 s |
| loop_logic, tt, commit 5950468 (locked; its figures were lost to a device-count error of the script, fixed in 7a041c7) | with the fix | 1547 s |
| loop_logic, tt, commit 7a041c7 (24.3) | with the fix | 1627 s |
| tuning, tt, ss, ff | with the fix | 87 s, not read, 86 s |
| loop, tt | with the fix | 231 s |
| phases, tt | with the fix | 172 s |

The cpu_s of the tuning run at ss was lost when the run at ff emptied the shared run folder.

24.4 The clean-clone run of 8548b26, the first with refsplit's capture fix (`.ci/run`, both configurations, schematic transistors), moved the rows that stay missed as follows, against the run of 13fb706. duty_cycle reads 4.85, 7.08 and 3.71 % at tt, ss and ff (4.85, 6.97 and 3.73 %), tap_spacing 12.86, 22.23 and 9.84 ps (12.80, 21.90 and 9.94 ps), stage_df_dr 6.29, 7.70 and 4.45 ps (6.33, 8.08 and 4.29 ps), and with doubled wire loads duty_cycle 4.99, 7.66 and 3.69 % and tap_spacing 13.01, 19.38 and 10.17 ps. phases_mc reads 9.26 % and 20.84 ps (9.28 % and 20.79 ps), and its pooled rows 11.26 % and 27.72 ps, with a nominal chain of 4.13 % and 10.70 ps and pooled sigmas of 2.85 % and 6.81 ps. pump_balance is unchanged at 1.33 ps at ff. The capture-once gates add a small load on LINT inside refsplit, the likely cause of these shifts, which was not traced further. Every row met before stays met.

24.5 `make loop-logic` on commit c72297f, with the repaired loop path (loads once, the preset divider and its seven-cycle hold, the symmetric detector with equal input loads, OUTRANGE counted as a failed attempt), locked at tt (bench loop_logic, schematic transistors, 1005 transistors with the drivers). LOCKED read 1 216 reference cycles and 54 logic cycles after RESETN rose (215.8 ns), after 4 band trials, one closing and one half-line test, with band 3 kept. The twelve reference cycles more than in 24.3 are the three logic cycles by which PRESET_HOLD is now longer. Over the last 20 cycles the error averages +0.31 ps (spread 1.89 ps), and the top draws 0.529 mW. The run took 1444 CPU s for 252 simulated cycles.

## 25. Standby

Standby keeps the band code and VCTRL of a qualified lock while the line and the pump stop, so that the loop relocks without a band search. It is requested by CTRL bit 4 and taken in lock, and a request made in any other state is held until the loop locks. In standby the logic drives CALSEL high with STEP low, so the line input rests low as between band trials, and ARM, EN and PRESET low, so VCTRL floats on the filter capacitor. The band is held, TEST returns to no injection, LOCKED reads 0 and STATUS bit 10 reads 1. Clearing the bit starts the relock. The line refills from REF for one logic cycle with the pump off, then ARM and EN rise and the detector arms on the next A0 falling edge. Two INWIN readings in a row, the first taken at the end of the refill, set LOCKED 16 reference cycles after the write is taken, and a STATUS read returns it one logic cycle later, at 20. A relock that has not qualified within 16 logic cycles counts as a failed attempt and restarts from preset with a band search, as does a false lock that the guard flags after the relock. Reset clears the request, while RECAL and a band written under BANDOVR restart from preset as before and return to standby once locked if the request is still set.

The relock skips the half-line test only after a standby shorter than 1024 logic cycles (4.1 us at 1 GHz, 5.5 us at 0.75 GHz). The held VCTRL comes from a lock that passed the half-line test, and a harmonic needs the line stretched to 1.5 T. Over the bands kept at 0.75 and 1.0 GHz that takes at least 108 mV of VCTRL (ss, 1.0 GHz, band 0, from 0.2605 to 0.1524 V, model parameter sets in `dllx4/params`), while the worst measured drift of 0.93 mV/us moves VCTRL by 5.1 mV within the bound, 21 times less. A longer standby relocks through the half-line test, 32 reference cycles later, still without a search.

The drift of the held filter comes from `benches/standby_leak.sp` (bench standby_leak): the bias, detector, pump and filter with EN, ARM and PRESET low through 1 kOhm, VCTRL started at each level by `.ic`, and a 300 ns transient fitted from 20 ns on (schematic transistors, cells of commit 597606b). The table lists the drift in mV/us at four levels of VCTRL, with the two crossings of section 18 that bound the leakage.

| Corner | 0.200 V | 0.283 V | 0.367 V | 0.450 V |
|---|---|---|---|---|
| tt | -0.303 | -0.442 | -0.583 | -0.731 |
| ss | +0.090 | -0.354 | -0.395 | +0.280 |
| ff | -0.391 | -0.560 | -0.739 | -0.932 |
| ss at -40 C | -0.262 | -0.372 | -0.489 | -0.610 |
| ff at 125 C and 0.665 V | +0.707 | -0.542 | -0.578 | +0.864 |

Every figure is under 1 mV/us, 0.23 nA on the 250 fF capacitor. At the cold corners VCTRL falls steadily, which lengthens the line and moves the error late. At the hot corners the drift turns upwards at both ends of the window, so leakages of opposite sign meet near the middle, and the paths were not separated. The model (`dllx4.model.LEAK_DRIFT`) takes the tt, ss and ff rows and interpolates in VCTRL, and the logic bench's plant applies the drift whenever the pump is idle and the preset switch open.

The model bench (benches/model.py, block parameters from its own run at each corner, commit a1d371e) now prints the relock after 1 us of standby from the settled lock, and the longest standby, in steps of 0.1 us up to the bound, whose relock still reads LOCKED within 20 cycles. The table below lists its figures (model).

| Corner | Reference | Band | Drift in 1 us | INWIN back | LOCKED read | 20 cycles up to |
|---|---|---|---|---|---|---|
| tt | 0.75 GHz | 6 | -0.459 mV | cycle 1 | 20 cycles | 4.9 us |
| tt | 1.0 GHz | 3 | -0.384 mV | cycle 1 | 20 cycles | the bound |
| ss | 0.75 GHz | 2 | -0.360 mV | cycle 1 | 20 cycles | the bound |
| ss | 1.0 GHz | 0 | -0.240 mV | cycle 1 | 20 cycles | the bound |
| ff | 0.75 GHz | 14 | -0.668 mV | cycle 1 | 20 cycles | 4.6 us |
| ff | 1.0 GHz | 9 | -0.638 mV | cycle 1 | 20 cycles | the bound |

The logic bench (`signoff sim signoff/dllx4.toml logic`, Icarus around the model, run on the commit that adds this section) holds twelve standby cases, all passing, besides the 23 earlier ones, whose details are unchanged. A standby of 800 reference cycles at tt, ss and ff and at 0.75 and 1.0 GHz moves VCTRL by -0.19 to -0.72 mV, launches no band trial or half-line test, keeps the band, and reads LOCKED 20 reference cycles after the release, which each case checks against the goal of 20. At ff and 0.75 GHz, the corner of the largest drift, a standby of 4400 reference cycles (5.9 us, past the bound) moves VCTRL by -3.90 mV, runs one half-line test and reads LOCKED after 56 cycles with no search. A request written during the search waits for the lock and its half-line test and then enters standby. Reset in standby clears the request and starts a search, RECAL in standby searches again and returns to standby, a relock with INWIN held low presets and searches after 16 logic cycles, and a slip to 2T after a relock is flagged by the guard, which restarts with a search. The reset test reads no unknown output, and the planted guard fault still fails slip_2t and sync_random.

`make loop-standby` runs `benches/loop_standby.sp` through `benches/loop_standby.py`: the transistor loop of the loop bench at 1 GHz in band 3, started at the model's lock point (0.2488 V) and armed at cycle 2, is put into standby at cycle 24 for 40 ns and released, and runs 36 cycles more. The controls come through 1 kOhm with 20 ps edges, changing T/8 after a REF rise, with the pump returning four cycles after the line as in the logic. The figures below are from that target at tt (commit a1d371e, schematic transistors, 465 transistors, 100 cycles, 235 CPU s), with the same bench at ss and ff run by `signoff sim` for comparison. The relock cycle is the first from which every error stays within 15 ps and the INWIN window of the corner's parameter set, and the LOCKED read applies the logic's readings to those cycles.

| Corner | Error before standby | VCTRL step at entry | VCTRL drift in 40 ns | Errors in the refill | Relock cycle | LOCKED read | Error at the end | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | +2.53 ps | -0.17 mV | +0.05 mV | +2.11, +1.90, +1.94 ps | 2 | 20 cycles | +1.98 ps | 235 s |
| ss | +4.66 ps | -0.07 mV | +0.02 mV | +2.37, +2.11, +2.55 ps | 2 | 20 cycles | +0.09 ps | 218 s |
| ff | +1.62 ps | -0.41 mV | -0.02 mV | +2.48, +1.84, +2.53 ps | 2 | 20 cycles | +1.65 ps | 288 s |

Forty nanoseconds cannot resolve the leakage (the leak bench's 0.4 to 0.7 mV/us gives 0.02 to 0.03 mV), so the drift column shows the settling after the entry step rather than leakage. At ss the loop had not finished settling from the model's lock point before standby (the start lay 9 mV from the transistors' lock), and the error at the end is that of cycles 28 to 35 of a settling that continues.

25.1 The standby length was cleared on leaving STANDBY, so the relock never saw a long standby and always skipped the half-line test. Found in the code before the first bench run. Fix: the count is cleared in LOCK, runs in STANDBY and is held elsewhere, so the relock still sees it.

25.2 Icarus refused the conditional operator between two enum values in the RELOCK state ("requires an explicit cast"). Fix: an if and else.

25.3 The first leak deck measured VCTRL with `meas ... at={settle}` inside `.control`, where ngspice does not expand parameters, so every measure failed and the deck still ended with exit 0. Fix: the deck writes VCTRL by wrdata and the script fits the slope, failing on a short or garbled record.

25.4 The transistor bench first put the first REFB edge after the release into cycle 2, rounding up. The release comes T/8 after a REF rise and REFB follows REF by the launch delay, so the REFB edge that ends cycle n lies 0.01 to 0.05 T after n periods. Fix: the cycle is rounded to the nearest.

25.5 CALSEL changes T/8 after a REF rise, while REF is high, so refsplit's launch gate moves the line input at once and not at a REF edge. The first edge of the refill reads 142, 152 and 138 ps late at tt, ss and ff. The pump is still off and the first INWIN reading comes at the end of the refill, so nothing acts on it. Changing CALSEL while REF is low would avoid the short edge.

25.6 The goal is met with no spare cycle: LOCKED is set at 16 cycles and read at 20. One INWIN reading would read LOCKED at 16, but that reading is taken before the pump is armed, so two are kept.

25.7 The transistors lock FB late (+1.98 ps at tt, +1.65 ps at ff) against INWIN windows that end at +3.09 and +2.95 ps, where the model locks at its detector offset (-2.3 ps at tt). Leakage lowers VCTRL and moves the error later still, and the refill's errors at ff already read up to 0.9 ps later than before standby. At the leak bench's drift the transistors' first reading leaves the window after about 1 us of standby at tt and 0.5 us at ff, against 4 us or more in the model, and such a relock reads LOCKED at 24 cycles or later (from the model's pull-in; not run on transistors). The window is the lock sampler's and was not changed.

25.8 After EN rises the error moves early by 2.9 ps at tt and 5.9 ps at ss within five cycles and recovers over 15 to 25 cycles, because EN low lifts ICP to VDD and the pump's mirrors restart unbalanced. It stays inside the INWIN window at every corner run. Holding EN high in standby, with ARM low keeping the switches open, would avoid it but was not tried.

25.9 `make loop-standby` on commit c72297f (tt, 491 transistors, 209 CPU s, schematic) relocks at cycle 2 and reads LOCKED at 20 cycles, with an error of +0.18 ps before standby, -0.24 ps at the end and VCTRL moving by -0.17 mV at entry, +0.05 mV in standby and -0.002 mV at the wake. Its first error after the release reads +140.4 ps, where the run of a1d371e read +2.11 ps. The line launches one edge 0.86 T early as CALSEL falls (REFB at 65.04 T, then 65.90 T), and FBB returns it one period later, so the first REFB edge in phase pairs with it; from the second cycle every error lies within 1 ps. The pump stays off until four cycles after the release, so the early edge moves no charge. Its cause in refsplit's release was not traced; refsplit is redrawn with revision 3 of the line.

CPU times, each as printed by its bench (cpu_s): standby_leak 4.1, 3.8 and 4.1 s at tt, ss and ff and 4.6 and 3.5 s at the two crossings, the model bench 89.8, 79.8 and 90.4 s at tt, ss and ff, the logic bench 28 to 32 s with 35 cases (28 s with the 23 earlier cases on the same machine), the reset test 0.2 s, and loop_standby 235 s (make loop-standby at tt; 267 s for the first run of the same deck), 218 s at ss and 288 s at ff, two runs side by side. CI gains the twelve logic cases and the model bench's relock figures, a few seconds in all; loop_standby and standby_leak are make targets, named by no row.

## 26. Detector loads and one wire rule

The loop and pump decks now carry the loads that the analog top hangs on the detector's and the sampler's nets, and every net of every bench deck carries its wire load exactly once. The figures of this section come from `signoff sim` at the corner named, one core a run, on commit e83bf71 before the change and on 2521a25 after it (schematic transistors). A third set, marked "wire rule only", ran 2521a25 with the copies of 26.1 taken out of the loop and pump decks by hand, to part the two changes.

In the top the lock sampler hangs on REFB, FBB and A6B, the divider on REFT and CK4, the capture path on CAPRAW and the second output buffer on CK4B. REFB therefore carries 12 fins of gate and FBB 16, where the loop deck carried 8 and 4. The loop deck now carries copies of those cells' input transistors on the seven nets, each drain on a net of its own with its wire load, and the pump deck carries the sampler's copies on REFB and FBB, which the tap buffers in stagerail drive, beside the real detector. CAPRAW drives the capture path's input inverter and the INB pair of its stage-0 copy, so the copies follow subcircuit instances down to the leaf cells. The code that the phases chain used for its copies moved to `dllx4/copies.py`, and the loop, pump, phases and ripple benches check their decks' copies against the netlists before each run and fail on any difference. The copies bring the loop deck to 497 transistors, under the loop_devices row's 500.

A port is now loaded at the level above and never inside. delayline, capturepath and dllx4_analog load only their inner nets, and each deck that instantiates them loads their ports. `dllx4/wireload.py` flattens a deck with the leaf netlists of `build/netlist` and the `spice/` files and counts on every net the capacitors whose value holds `wire`. `tests/test_wireload.py` runs it on all 24 decks under `benches/` (pump_rail.sp through the pump and timing decks) and fails on a net with none or with more than one. A 0 V source joins its two nets, nets of the top level that only sources, resistors and chokes touch lie on the bench's side, and the supplies are named. No net carries more than one load by design, so the test names no long route. A second test fails on any subcircuit of a deck, the leaf cells included, that loads one of its own ports. The xschem leaf cells load only their inner nets.

26.1 The loop and pump decks lacked the top's loads on the detector's nets (review finding G1). Fix: the copies above, checked before every run.

26.2 The count found every port of the line loaded twice in the loop, loop_standby and loop_logic decks: the taps, LINT, LINC, REFB, A6B, FBB, VBN, VBP and the band nets carried 0.30 fF against 0.15 fF in the tuning, phases and model decks. In loop_logic VBN, VBP and the bands carried 0.45 fF, and CAPRAW and CAPTURE 0.30 fF. tuning_sampling carried 0.45 fF on VBN, VBP and the bands, and model_noise 0.30 fF on its line's ports. The analog top's own ports carried one load, inside it, and now carry it in the loop_logic deck. Cause: delayline, capturepath and dllx4_analog loaded their own ports while the level above loaded them again. Fix: the rule above (review finding G5).

26.3 The count found nets with no wire load. They were CLKOUT in the loop and loop_standby decks, VCTRL, ARM, EN and VPRE in the pump deck, IN and VPRE inside stagerail (pump and timing decks) and the outputs of the timing deck's load buffers. Nets held by an ideal source had none either (REFI and VCTRL in phases_chain, REFI in ripple_chain, EN and VCTRL in phases_bias, QVBN and QVBP in model_noise, and the nets of pump_match and pump_preset), where a load changes nothing but the count. Fix: each is loaded once at its deck's level. phases_chain and ripple_chain now load the line's ports themselves, as delayline did before, so their totals are unchanged.

26.4 The pump deck left the filter's VPRE port floating and put the bias's VPRE on a net of its own. Fix: one net VPRE, as in the core. With the preset switch off this moves pump_balance by at most 0.05 ps, with the wire loads of 26.3 (wire rule only, below).

26.5 pump_balance now misses at ss, 1.43 ps against at most 1 ps (bench pump, ss, 2521a25), where it read 0.43 ps before; at ff it is now met with 0.75 ps against 1.33 ps before. Cause: the sampler's 12 fins on FBB against its 4 on REFB slow the FBB edge (fb_rise 5.18, 8.21 and 3.61 ps before, 7.10, 11.43 and 5.42 ps after at tt, ss and ff) and move the balance point by -0.86, -1.00 and -0.52 ps against the wire rule only, which itself moves it by at most 0.05 ps. The up-to-down skew rises from 1.20, 1.69 and 0.98 ps to 2.06, 2.76 and 1.63 ps. The row is now judged with the loads that the detector sees in the top. Open: identical detector input paths (review finding G4) or equal loads on REFB and FBB; neither was changed here, and the pending row is updated.

26.6 loop_start now misses at ff, 198.2 ps against at least 200 ps (bench loop, ff, 2521a25), where it read 201.4 ps before. Cause: with one wire load a tap the line runs faster at the model's start VCTRL, so FB starts less late (196.4 ps with the wire rule only; the copies add 1.8 ps). The start error also fell at tt (242.2 to 233.8 ps) and ss (260.5 to 244.1 ps). Open: the bench starts from the VCTRL at which the model reads 250 ps, and the transistors read 52 ps less at ff; the start was not moved here, and the row is in the pending list.

The table below gives static_phase_error, model_agreement and pump_balance before and after the change, with the wire rule alone between them (benches loop and pump).

| Figure | Corner | Before, e83bf71 | Wire rule only | After, 2521a25 |
|---|---|---|---|---|
| static_phase_error | tt | 1.938 ps | 1.963 ps | 1.472 ps |
| static_phase_error | ss | 0.879 ps | 0.647 ps | 0.032 ps |
| static_phase_error | ff | 1.280 ps | 1.772 ps | 0.970 ps |
| model_agreement | tt | 10.28 % | 11.93 % | 11.28 % |
| model_agreement | ss | 4.24 % | 5.35 % | 5.58 % |
| model_agreement | ff | 8.59 % | 12.58 % | 11.15 % |
| pump_balance | tt | 0.811 ps | 0.833 ps | 0.024 ps |
| pump_balance | ss | 0.428 ps | 0.431 ps | 1.432 ps |
| pump_balance | ff | 1.327 ps | 1.277 ps | 0.752 ps |

The loop's other figures move as listed below (bench loop, before and after). Every loop row met before stays met except loop_start at ff (26.6).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| start error | 242.2 ps | 233.8 ps | 260.5 ps | 244.1 ps | 201.4 ps | 198.2 ps |
| duty error (loop_duty) | 0.47 % | 0.92 % | 0.71 % | 1.03 % | 0.69 % | 0.94 % |
| spacing error (loop_spacing) | 0.87 ps | 2.06 ps | 1.62 ps | 3.51 ps | 1.07 ps | 1.28 ps |
| tail | 0.065 ps | 0.068 ps | 0.120 ps | 0.098 ps | 0.170 ps | 0.117 ps |
| drift a cycle | 0.022 ps | 0.003 ps | 0.004 ps | 0.019 ps | 0.016 ps | 0.008 ps |
| power | 0.373 mW | 0.374 mW | 0.268 mW | 0.269 mW | 0.588 mW | 0.590 mW |
| VCTRL at the end | 0.2596 V | 0.2562 V | 0.2713 V | 0.2657 V | 0.3322 V | 0.3294 V |

With the wire rule only, duty and spacing read 0.40 %, 0.65 % and 0.77 % and 1.02, 2.19 and 1.02 ps, so the copies on CK4, CK4B, REFB and FBB cause most of the rise; with them the loop settles 0.5 to 0.8 ps nearer zero error and at another VCTRL. The rise was not traced further.

The decks that lost a double load move as follows. The loop deck's figures are those above; loop_standby and loop_logic share its levels and were not run. In the tuning bench (tt) early_flip moves from -2.9376 to -2.9384 ps and capture_match from -2.0686 to -2.0680 ps, since VBN, VBP and the bands are held by the bias and by sources. In the model bench (tt) rj_ps moves from 2.0024 to 2.0032 ps and rj_bias_ps from 1.3498 to 1.3510 ps through model_noise, and no other figure moves. The model's block figures come from model_bias, model_line, model_pump and model_detector, which the change leaves as they were, so the parameter sets in `dllx4/params` do not move. The phases bench (tt) moves by at most 0.00002 ps and 0.00001 %, as its totals are unchanged, and the timing bench (tt), whose load buffers and rail inputs gained a load, by at most 0.014 ps (early_flip 1.355 to 1.341 ps, window -9.17 to 5.92 ps before and -9.18 to 5.92 ps after). The ripple bench (tt, 2521a25) reads 24.80 ps, as in the pending list.

The copies stop at the nets that the review names. The loop_standby deck and the ripple chain carry no copies of the divider on REFT or of the capture path on CAPRAW, the phases chain none on REFT, CAPTURE or CK4B beyond its real second buffer, the timing deck no detector on REFB and FBB, and the loop deck no monitor input on CLKOUT.

The runs of this section and their CPU time (cpu_s) are listed below.

| Run | tt | ss | ff |
|---|---|---|---|
| loop, e83bf71 | 242 s | 299 s | 250 s |
| loop, wire rule only | 278 s | 334 s | 293 s |
| loop, 2521a25 | 343 s | 434 s | 249 s |
| pump, e83bf71 | 46 s | 44 s | 54 s |
| pump, wire rule only | 49 s | 57 s | 56 s |
| pump, 2521a25 | 56 s | 59 s | 47 s |
| tuning, e83bf71 and 2521a25 | 113 s, 65 s | | |
| model, e83bf71 and 2521a25 | 111 s, 87 s | | |
| phases, e83bf71 and 2521a25 | 189 s, 203 s | | |
| timing, e83bf71 and 2521a25 | 28 s, 31 s | | |
| ripple, 2521a25 | 99 s | | |

The machine ran the other design work beside these runs, which moves their CPU time by up to about 40 %, so the loop's rise from 242 to 343 s at tt is partly load. Each loop run stays within its budget of 14 minutes a corner.

## 27. Preset level

VPRE now comes from a divider of 22.5 and 19.5 kOhm in the replica bias, 10.4 kOhm seen from VPRE, in place of 75 and 65 kOhm, so the preset switch settles the filter capacitor within the hold at every corner. The ratio and VPRE itself are as before. A unity-gain buffer was built first and replaced by the divider (27.3 to 27.11). The logic holds PRESET for seven logic cycles instead of four, so the first band trial comes 32 ns after PRESET closes at 1 GHz and 42.7 ns at 0.75 GHz. Row preset_settled holds VCTRL within 2 mV of VPRE at that trial.

The bench is `benches/pump_preset.sp`, run twice by the pump bench (`benches/pump_preset.py`): the replica bias, detector, pump and filter with EN and ARM low as in the search, VCTRL started at 0.1 V or 0.6 V, and PRESET from a logic-level edge through the 2-fin and 6-fin inverters of the logic's output cell. The error is VCTRL against the VPRE that the divider held before PRESET closed, read at the first trial, whose time the bench takes from PRESET_CYCLES and FLUSH_CYCLES in the logic's source. The deck replaces the old preset deck, which drove the switch from an ideal VPRE.

27.1 The divider alone misses the row at every corner. On the cells before this change (loop filter of e83bf71, the new deck and measurement run by hand through the corner headers, schematic transistors, trial at 20 ns) VCTRL read +38.5 and -25.2 mV from VPRE at the first trial from 0.6 V and 0.1 V at tt, +81.7 and -45.9 mV at ss and +10.0 and -7.9 mV at ff. Cause: the switch shares the filter's charge with VPRE, whose node holds only gate and junction capacitance, and the divider's 35 kOhm then recharges 250 fF, while from 0.6 V the switch itself has little gate drive with its source pulled up. VPRE also sets the follower load of VBN in the replica bias.

27.2 Decoupling was rejected on arithmetic. A capacitor of ten times the filter's (2.5 pF) leaves 25 mV of the 275 mV step from 0.6 V after charge sharing, and the divider recharges 2.75 pF with a time constant of 96 ns at tt (138 ns at ss), so 2 mV comes after about 240 ns. Sharing alone reaches 2 mV only with 137 times the filter capacitor (34 pF).

27.3 The first buffer, a PMOS-input amplifier with a 1 to 1 pair and mirror (4-fin slvt inputs at 40 nm, 2-fin slvt mirror, 15 kOhm tail), left VCTRL 2.2 to 4.2 mV under VPRE and read 20 mV at 20 ns from 0.6 V at ss (hand runs of the deck, schematic transistors). Causes: the slvt mirror's diode sat 60 to 81 mV under the output, so the two mirror drains differed, and the amplifier could sink only its tail current into 300 fF. An lvt mirror cut the offset to -0.5 to +0.3 mV, but more tail current (10 and 7.5 kOhm) raised it to +1.8 and +3.2 mV at ss and still left 15 to 18 mV at 20 ns. Fix: the input pair and the mirror split 1 to 3 (3 and 9 fins, 1 and 3 fins), which sinks three times the tail current, and the input pair at 60 nm for gain. The offset is -0.22, +0.27 and -0.41 mV at tt, ss and ff. With the switch open and no capacitor on its output the buffer overshot a 10 mV step on VPRE by 9 to 17 %, and 10 fF removes the overshoot at every corner.

27.4 The hold was set from the settled error. The table below gives the error at the first trial against the number of PRESET cycles, at 1 GHz, from 0.6 V (the slower start) and from 0.1 V, read on one run a corner held for 40 ns (hand runs of the bench's deck and measurement, cells of fe7b7f6, schematic transistors).

| Corner | Start | 4 cycles | 5 cycles | 6 cycles | 7 cycles | 8 cycles |
|---|---|---|---|---|---|---|
| tt | 0.6 V | -0.09 mV | -0.19 mV | -0.22 mV | -0.22 mV | -0.22 mV |
| tt | 0.1 V | -0.30 mV | -0.24 mV | -0.22 mV | -0.22 mV | -0.22 mV |
| ss | 0.6 V | +5.16 mV | +2.21 mV | +1.03 mV | +0.57 mV | +0.38 mV |
| ss | 0.1 V | -1.74 mV | -0.54 mV | -0.06 mV | +0.13 mV | +0.21 mV |
| ff | either | -0.41 mV | -0.41 mV | -0.41 mV | -0.41 mV | -0.41 mV |

Seven cycles is the shortest hold whose worst corner stays under half the limit. Four cycles with the same buffer would need about 2.5 times the tail current at ss.

The figures of the final design, from the pump bench through `signoff sim` (schematic transistors; tt and ss on commit fe7b7f6, ff on cb070cd with the same cells), are listed below. The settling time is the last time VCTRL lies more than 2 mV from VPRE, the time constant is fitted to the tail from 20 mV to 1 mV about the settled level, and the slew rate is the rate that the model's slew-limited settling needs to reach 20 mV when the run does.

| Figure | tt | ss | ff |
|---|---|---|---|
| error at the first trial (32 ns), from 0.1 V | -0.22 mV | +0.13 mV | -0.41 mV |
| error at the first trial (32 ns), from 0.6 V | -0.22 mV | +0.57 mV | -0.41 mV |
| within 2 mV after, from 0.1 V | 12.2 ns | 19.5 ns | 7.0 ns |
| within 2 mV after, from 0.6 V | 13.1 ns | 24.5 ns | 6.7 ns |
| time constant of the tail | 2.47 ns | 4.31 ns | 1.33 ns |
| slew rate up, from 0.1 V | 59.4 V/us | none needed | 90.9 V/us |
| slew rate down, from 0.6 V | 47.4 V/us | 27.8 V/us | 86.9 V/us |
| settled offset, VCTRL less VPRE | -0.22 mV | +0.27 mV | -0.41 mV |
| step on VCTRL as PRESET opens | 0.17 mV | 0.12 mV | 0.26 mV |
| buffer supply current | 9.12 uA | 8.46 uA | 10.95 uA |

At ss the rise from 0.1 V is faster than the tail's own time constant allows, so no slew limit fits it and the model runs that direction on the exponential alone, which is slower than the transistors.

27.5 The buffer costs 9.1 uA at tt, 6.4 uW, which raises the loop's power from 0.373 to 0.380 mW (bench loop, tt, commit 6b8ad80, schematic transistors), and four transistors, which bring the loop deck to 481 against the row's 500. The same loop run reads a static phase error of 1.94 ps, model agreement 10.28 % and every loop row met. Each search starts 12 ns later at 1 GHz and 16 ns at 0.75 GHz. Its bias is a resistor from VDD, on whenever VDD is, so EN low in the search does not touch it. The filter node's capacitance with the switch open is unchanged (250.7 fF, bench model, tt), and so is the standby drift (-0.303, -0.442, -0.583 and -0.731 mV/us at the four levels, bench standby_leak, tt), since the open switch sees VPRE from the buffer as it saw it from the divider.

27.6 Under mismatch the buffer adds an offset that the divider did not have. By sensitivities (each of the four devices moved by 10 mV in turn, operating point with the switch closed, schematic transistors) VCTRL moves 0.88 to 1.02 mV per mV on each, so the preset level has a sigma of about 19 mV at every corner, with one mismatch instance a device. This is an estimate, not a mismatch run. Its effect was taken through the model's band search (parameter sets in `dllx4/params`): at 3 sigma (57 mV) the kept band moves by one band at tt and ss and by up to two at ff, and every lock point stays in the 0.20 to 0.45 V window (0.226 to 0.394 V). At +57 mV the lock lies above VPRE, on the fast side of its band, which rows search_slow_side_750 and search_slow_side_1000 guard with nominal devices only. Halving the offset would need each device split into four instances, sixteen transistors in all, which the loop deck's count leaves no room for. A lower-resistance divider (about 45 kOhm in all, 16 uA) would settle in time with no offset of its own, but was not built.

27.7 The model takes the preset's settling from these runs. `dllx4.model.PRESET_SETTLING` holds the slew rates, the tail's time constant (the slower of the two runs) and the offset of each corner, and the plant moves VCTRL towards VPRE by a slew-limited first-order step each reference period while PRESET is high, where it jumped before. Its errors at 20, 24, 28 and 32 ns from 0.6 V at ss read +5.12, +2.19, +1.03 and +0.57 mV against the transistors' +5.16, +2.21, +1.03 and +0.57 mV, and from 0.1 V -1.75, -0.53, -0.04 and +0.15 mV against -1.74, -0.54, -0.06 and +0.13 mV. The logic bench (`signoff sim signoff/dllx4.toml logic`, Icarus around the model, commit 6b8ad80) adds six restarts, RECAL written in lock with VCTRL placed at 0.1 V or 0.6 V as PRESET closes, at tt, ss and ff and 1 GHz. Each checks VCTRL within 2 mV of VPRE at the first trial, the trial bands and the band kept, and the lock. All six pass with first-trial errors of -0.22 and -0.22 mV (tt), +0.15 and +0.57 mV (ss) and -0.41 and -0.41 mV (ff), trial bands as the search at VPRE and locks at bands 3, 0 and 9. The 35 earlier cases read as before, with the same four listed misses, and the reset test reads no unknown output.

In these runs the pump bench's main deck still left the filter's VPRE port unconnected, so the buffer's input floated there with the switch open (26.4 joined it to the bias). The pump rows read as before (pump_balance 1.33 ps at ff, still missed).

The benches run for this section and their CPU time are listed below. Hand runs used the same decks through corner headers written for them.

| Run | CPU |
|---|---|
| pump, tt, ss, ff (signoff sim) | 57.6 s, 46.0 s, 65.3 s |
| pump, tt (signoff sim, commit 6d039a5, one job), preset_settled 0.222 mV as before | 66.9 s |
| logic (signoff sim) | 39.6 s |
| reset (signoff sim) | 0.24 s |
| tuning, tt (signoff sim), every row met, band_reach 1.129, search_slow_side 4.39 and 14.38 % | 78.1 s |
| model, tt (signoff sim), lock_time 76 cycles, bandwidth 18.4 to 33.3 MHz, random jitter 2.00 ps | 72.9 s |
| loop, tt (signoff sim) | 239.8 s |
| standby_leak, tt (signoff sim) | 4.4 s |
| preset deck by hand, divider alone, tt, ss, ff (27.1) | 10 s each |
| buffer sizing by hand, nine variants at three corners and two starts (27.3) | about 270 s |
| hold scan by hand, tt, ss, ff (27.4) | about 17 s each |
| step response and mismatch sensitivities by hand | about 25 s |

CI gains the two preset runs in the pump bench, about 13 s a corner in place of the old preset deck's second or so, and the six logic cases, about 8 s.

27.8 A stiffer divider was tried in place of the buffer. The filter cell went back to its switch alone, fed straight from VPRE as before the buffer, and the replica bias's divider was scaled down at the same 75 to 65 ratio, so VPRE keeps its level (0.3250, 0.3087 and 0.3412 V at tt, ss and ff). The scale was chosen on hand runs of the pump bench's preset deck and measurement through corner headers (schematic transistors, PRESET held 44 ns). The table below gives the worse error of the two starts after seven and six PRESET cycles.

| Divider | Seen from VPRE | ss, 7 cycles | ss, 6 cycles | tt with passives at 1.2, 7 cycles |
|---|---|---|---|---|
| 37.5 and 32.5 kOhm | 17.4 kOhm | +4.79 mV | +8.36 mV | not run |
| 30 and 26 kOhm | 13.9 kOhm | +1.94 mV | +3.82 mV | +1.28 mV |
| 25 and 21.67 kOhm | 11.6 kOhm | +0.82 mV | +1.81 mV | +0.49 mV |
| 22.5 and 19.5 kOhm | 10.4 kOhm | +0.48 mV | +1.13 mV | +0.26 mV |

The 22.5 and 19.5 kOhm pair was built. It leaves four times margin at ss on seven cycles, where 25 and 21.67 kOhm leaves 2.4 times. Six cycles stay above half the limit at ss with either, so PRESET_CYCLES stays at seven.

27.9 The figures of the divider come from the pump bench through `signoff sim` (schematic transistors). The tt, ss and ff columns ran on commit 6fe74b8, and the two columns with passives at 0.8 and 1.2 ran at tt with cscale and rscale set by `--at` as the crossings set them, on commit 6eb330a with the same cells. They are listed below in the form of 27.4.

| Figure | tt | ss | ff | tt, passives 0.8 | tt, passives 1.2 |
|---|---|---|---|---|---|
| error at the first trial (32 ns), from 0.1 V | -0.008 mV | -0.168 mV | -0.001 mV | -0.001 mV | -0.141 mV |
| error at the first trial (32 ns), from 0.6 V | +0.013 mV | +0.477 mV | -0.001 mV | -0.001 mV | +0.262 mV |
| within 2 mV after, from 0.1 V | 14.5 ns | 21.1 ns | 9.3 ns | 9.6 ns | 20.4 ns |
| within 2 mV after, from 0.6 V | 16.6 ns | 25.3 ns | 10.1 ns | 11.2 ns | 23.1 ns |
| time constant of the tail | 3.13 ns | 4.59 ns | 1.96 ns | 2.09 ns | 4.34 ns |
| slew rate down, from 0.6 V | 40.7 V/us | 26.7 V/us | 66.8 V/us | 58.7 V/us | 29.4 V/us |
| settled offset, VCTRL less VPRE | -0.001 mV | +0.039 mV | -0.001 mV | -0.001 mV | +0.009 mV |
| step on VCTRL as PRESET opens | 0.19 mV | 0.14 mV | 0.30 mV | 0.24 mV | 0.18 mV |
| divider current | 16.67 uA | 13.20 uA | 21.88 uA | 20.83 uA | 13.89 uA |

The rise from 0.1 V needs no slew limit at any corner, since the switch has its full gate drive with its source at VCTRL. From 0.6 V the switch's source rides up with VCTRL, so the start is slower than the tail. The offsets at ss and with passives at 1.2 are the tail still settling when the switch opens, since the operating point with the switch closed puts VCTRL on VPRE within a microvolt at every corner. For comparison, the buffer read +0.08 and -0.45 mV at the first trial at tt with passives at 0.8 and 1.2 (hand runs of the same deck on the cells of a057726), the latter from its own offset, which moves with its tail resistor.

27.10 The divider's offset under mismatch was estimated as the buffer's was. The kit's resistor is an ideal element with no mismatch model, so a sigma of 1 % on each resistor, independent of the other, was assumed. Each resistor was raised by 1 % in turn, and the switch and the follower load whose gate VPRE drives were each given 10 mV of threshold, at the operating point with the switch closed (hand runs, cells of 6fe74b8, schematic transistors). VCTRL moves 1.73, 1.65 and 1.82 mV per percent of either resistor at tt, ss and ff, with opposite signs, and by less than a microvolt for either transistor, since neither carries DC current there. The preset level so has a sigma of about 2.4 mV (2.3 mV at ss, 2.6 mV at ff), an eighth of the buffer's 19 mV. With 2 % a resistor it would be 4.9 mV. This is an estimate, not a mismatch run. Through the model's band search (parameter sets in `dllx4/params`, 0.75 and 1 GHz) an offset of 7.4 mV, 3 sigma, moves no kept band at tt and ss. At ff and 0.75 GHz, -7.4 mV moves the kept band from 14 to 13, because the nominal lock there lies only 8 mV under VPRE. At 15 mV, 3 sigma with 2 % a resistor, ss at 0.75 GHz also moves from band 2 to 1 on the low side. Every lock point stays under VPRE in all of these cases, on the slow side of its band that search_slow_side checks, where the buffer's 3 sigma put it above VPRE.

27.11 The divider is kept. The table below sets the two designs side by side on the grounds a loop designer ships by.

| Ground | Buffer (a057726) | Divider (6fe74b8) |
|---|---|---|
| worst error at the first trial, tt, ss and ff | 0.57 mV at ss | 0.48 mV at ss |
| worst error at the first trial, tt with passives at 0.8 and 1.2 | 0.45 mV at 1.2 (hand run) | 0.26 mV at 1.2 |
| sigma of the preset level under mismatch, estimate | 19 mV (10 mV of threshold a device) | 2.4 mV (1 % a resistor, assumed) |
| transistors of the loop deck | 481 | 477 |
| static current of the preset level at tt | 14.1 uA (5.0 divider and 9.1 buffer) | 16.7 uA |
| loop power at tt (bench loop) | 0.380 mW | 0.381 mW |

The divider meets the row with a little more margin at every corner and passive spread, its offset at 3 sigma never lifts the lock above VPRE, and it gives back four of the loop deck's transistors. It needs no stability margin with the switch open, where the buffer needed its 10 fF. It costs 2.6 uA more at tt, 1.8 uW or half a percent of the loop's power. Its level rests on the matching of two resistors that the kit does not model, so the estimate above depends on the figure assumed.

27.12 The model's `PRESET_SETTLING` was regenerated from the pump runs of 27.9 at tt, ss and ff, with the slower time constant of the two starts and the measured offsets. The rise has no slew limit at any corner. The fall from 0.6 V keeps its rate, because one time constant alone gives +0.28 mV at the first trial at ss against the transistors' +0.48 mV. With the rate, the model stepped a reference period at a time reads +6.27, +2.65, +1.13 and +0.50 mV at 20, 24, 28 and 32 ns from 0.6 V at ss against the transistors' +6.30, +2.67, +1.13 and +0.48 mV, and -2.65, -1.09, -0.43 and -0.16 mV from 0.1 V against -2.56, -1.07, -0.43 and -0.17 mV (transistors from the hand run of 27.8 and the bench run of 27.9). The preset deck now ties the filter to the bench's one supply and reads the divider's current in its upper resistor. In place of the lumped 16-stage capacitors that the deck first hung on VBN and VBP, it carries the gates of the starving devices of the line's ten stages and the capture path's two (24 fins on VBN, 36 on VBP); preset_settled then read 0.013 mV at tt, as before (bench pump, tt, schematic transistors). The pump bench's entry lists preset_error_mv as printed, since at tt and ff the error is a hundredth of a millivolt or less, which signoff otherwise reads as a missing unit prefix.

The runs on commit 6fe74b8 read as follows. The pump rows read as before, with pump_balance still missed at ff (1.33 ps), and preset_settled is met at every corner. The logic bench (Icarus around the model) runs 41 cases with no failure and the same four listed misses, and its six restarts pass with first-trial errors of -0.009 and +0.014 mV (tt), -0.158 and +0.497 mV (ss) and -0.001 and -0.001 mV (ff), the same trial bands and locks at bands 3, 0 and 9. The reset test reads no unknown output. The loop at tt meets every row, with a static phase error of 1.94 ps, 0.3815 mW, model agreement 10.28 % and 477 transistors. The standby drift at tt is unchanged (-0.303, -0.442, -0.583 and -0.731 mV/us). The tuning and model benches were not rerun, since VPRE's level and the filter node are as before the buffer, and no mismatch run was made.

The runs of this attempt and their CPU time are listed below.

| Run | CPU |
|---|---|
| divider sizing by hand, four pairs, eleven corner runs of two starts (27.8) | about 135 s |
| divider by hand on the built cells, tt, ss, ff and tt with passives at 0.8 and 1.2 | about 63 s |
| buffer by hand, tt with passives at 0.8 and 1.2 (27.9) | 24 s |
| resistor and transistor sensitivities by hand (27.10) | about 1.3 s |
| pump, tt, ss, ff (signoff sim, commit 4b3e8f9, preset_settled unjudged at tt and ff for the unit prefix) | 61.4 s, 50.1 s, 45.0 s |
| pump, tt, ss, ff (signoff sim, commit 6fe74b8) | 60.0 s, 68.1 s, 72.8 s |
| pump, tt with passives at 0.8 and 1.2 (signoff sim, commit 6eb330a) | 57.9 s, 59.9 s |
| pump, tt, ss, ff (signoff sim, commit 48e5d33, figures as on 6fe74b8) | 52.5 s, 57.5 s, 48.3 s |
| logic (signoff sim, commit 6fe74b8) | 35.4 s |
| reset (signoff sim, commit 6fe74b8) | 0.23 s |
| loop, tt (signoff sim, commit 6fe74b8), block simulations 68.9 s and loop 213.7 s | 283.0 s |
| standby_leak, tt (signoff sim, commit 6fe74b8) | 3.5 s |

CI's share is unchanged, since the pump bench runs the same two preset decks and the logic bench the same cases.

## 28. Symmetric detector and pump switches

The detector's two halves are now copies of each other. Both input inverters have 2 fins, and FBB and INF carry 1-fin copies of the arm flip-flop's clock gates (drain and source on ARM, as the real ones), so REFB and FBB and the nets behind them are loaded alike. The down flip-flop is a copy of the up one, its set gate fed back from its own NAND output. Each flip-flop drives an output stage of two stages, so every path from an input pin to a pump switch has five: the input inverter, the set gate, the output NAND, an inverter or a pass gate, and a final inverter. A path of inverting gates alone cannot give UPB and DN the same count, because the rising REFB edge must reach UPB inverted and the rising FBB edge must reach DN upright. The fourth stage is therefore an inverter (3 fins up, 2 down) on the paths to UPB and DNB and a 1-fin pass gate on the paths to UP and DN, so UP and DN share one kind of path, UPB and DNB the other, and the two VCTRL switch drives differ only in that stage. The final inverters of the up side pull down with 3 fins and up with 2, and those of the down side are their mirror, so the PMOS pair crosses low and the NMOS pair high and each pair makes before it breaks at VDD/2 at both ends of a pulse.

The pump bench now prints up_dn_skew_ps as the delay from the REFB rise to the UPB fall less that from the FBB rise to the DN rise, at VDD/2, worst over the 14 armed cycles at zero offset, and row pump_skew holds it within 1 ps. It was read before from UP against DN in one cycle, which left out the inverter between UPB and UP. The old detector reads 1.20, 1.69 and 0.98 ps in the old way but -10.03, -14.16 and -7.09 ps at the switch drives (bench pump, tt, ss and ff, commit e83bf71, schematic).

The figures below come from the pump bench on the netlist of commit 8e41a34, against commit e83bf71 (schematic transistors). The charge slope is the fit over the offsets of -20 to +20 ps.

| Corner | Balance point | Before | Up/down skew | Before | Charge at zero offset | Before | Charge slope | Before | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.148 ps | +0.811 ps | -1.167 ps | -10.03 ps | +0.0009 fC | -0.0296 fC | 0.0225 fC/ps | 0.0210 fC/ps | 44.4 |
| ss | +0.448 ps | -0.428 ps | -1.415 ps | -14.16 ps | -0.0031 fC | -0.0055 fC | 0.0140 fC/ps | 0.0129 fC/ps | 42.3 |
| ff | +0.104 ps | +1.327 ps | -0.605 ps | -7.09 ps | +0.0071 fC | -0.0604 fC | 0.0342 fC/ps | 0.0327 fC/ps | 41.9 |

pump_balance is met at every corner, and pump_match and pump_prearm are unchanged. pump_skew is met at ff and missed at tt and ss, and it stands in the pending list (28.5). The table below gives how long each switch pair overlaps at VDD/2 at the two ends of the pulse at zero offset (same runs). A negative figure is a gap in which both switches of the pair are off.

| Corner | Up pair, start | Up pair, end | Down pair, start | Down pair, end | Up pair, end, before | Down pair, end, before |
|---|---|---|---|---|---|---|
| tt | 4.08 ps | 1.79 ps | 0.22 ps | 1.73 ps | -5.99 ps | -5.35 ps |
| ss | 6.10 ps | 2.50 ps | 0.59 ps | 2.95 ps | -9.11 ps | -7.90 ps |
| ff | 2.64 ps | 1.70 ps | 0.18 ps | 0.78 ps | -3.95 ps | -3.49 ps |

The old detector made before it broke at the start of a pulse only. At the end the source and sink drains slewed toward the rails: the pump deck run by hand at tt with SP and SN written shows SP rising by 212 mV to 0.667 V and SN falling by 198 mV to 0.049 V in the cycle at zero offset (commit e83bf71, schematic). With the new detector SP rises by 59 mV and SN falls by 106 mV (commit 8e41a34). The down pair's overlap at the start of a pulse is only 0.2 to 0.6 ps at VDD/2, and SN still dips. Variant M of 28.3, whose pairs overlap longer, moved SP by 26 mV and SN by 67 mV.

The loop on the netlist of 8e41a34 locks at tt with a static phase error of +0.41 ps (1.94 ps in the clean-clone run of 2d781f5), model_agreement 14.24 % (10.28 % there), loop_drift 0.00003 ps a cycle and loop_tail 0.047 ps, and at ff with +0.53 ps, 11.46 %, 0.019 ps a cycle and 0.102 ps. Every loop row is met at both corners. The old detector at ff in the same bench reads +1.28 ps, 9.28 %, 0.016 ps a cycle and 0.170 ps. The loop deck now holds 491 of its 500 devices. At ss it locks with +0.06 ps, 8.18 %, 0.004 ps a cycle and 0.075 ps over 81 cycles.

The detector still has no dead zone, since both switches conduct for the reset pulse in every cycle and the charge stays linear through zero. The pump bench's reset_pulse_ps is now the mean width of the UPB and DN pulses at zero offset, because UP drives the dummy switch, and reads 40.7, 61.7 and 27.4 ps (bench pump, tt, ss, ff, run on the commit that makes this change, with the other figures as above; cpu_s 46.0, 50.3 and 44.5). Its gain near zero moved. The charge slope over -20 to +20 ps rose by 7.1, 8.5 and 4.6 % at tt, ss and ff, while the pump current taken from the large offsets is unchanged (21.3 uA at tt). The difference of the UPB and DN pulse widths grows by 1.09 ps per ps of offset there at tt, against 1.015 before. The model treats the detector as one of unit gain, so it does not see this. The model's detector offset moved from -2.31, -3.36 and -1.62 ps (the parameter sets in dllx4/params) to -3.17, -3.99 and -2.56 ps, and its reset pulse from 40.7, 60.1 and 27.9 ps to 37.9, 57.6 and 25.8 ps (bench model, tt, ss, ff, on 8e41a34). The model bench keeps every row met there: lock_time 76, 88 and 68 cycles (80 at ss in the clean-clone run of 2d781f5), bandwidth_low 18.41, 12.56 and 27.60 MHz, bandwidth_high 33.29, 17.58 and 47.56 MHz, and random_jitter 2.00, 2.69 and 1.41 ps. The parameter sets were not regenerated.

The planted fault pump_mirror still applies to the pump cell, which was not changed. With it the model bench reads bandwidth_high 196.7 MHz at ff against at most 50 MHz (the row's bench alone, on a copy of 8e41a34 with the patch), and 123.2 MHz at tt with variant M of 28.3.

28.1 A pass gate straight to the VCTRL switch (UPB through a pass gate and DN through an inverter, both from the flip-flops' NAND outputs) read balance points of +6.86, +9.72 and +4.45 ps and skews of -7.50, -10.06 and -5.48 ps (bench pump, tt, ss, ff, uncommitted variant on e83bf71, as are the variants of 28.2 and 28.3). Cause: UPB carried the NAND's slow three-device fall, so the PMOS switch's pulse at its 0.2 V threshold was 6.7 ps narrower than DN's at tt, and the down pair broke before it made at the start of every pulse (DNB fell 7 ps before DN rose). Fix: a final inverter on every path.

28.2 Cross-coupled NOR gates on the up side and NAND gates on the down side make before they break by logic. They read balance points of +3.89, +5.70 and +2.92 ps and skews of +3.78, +6.04 and +2.52 ps, with 91 devices in the detector, which would leave the loop deck one device below its limit. They were taken out.

28.3 With an inverter or a pass gate and then a final inverter, the sizes traded skew against balance, because a change that moves UPB's fall also moves DNB's fall, which ends the down pair's overlap at the start of a pulse. The variants run are listed below (bench pump, balance point and skew in ps). Variants C to C13 tie the input copies to the rails, the others to ARM. The kept detector is C6A.

| Variant | Balance, tt | Balance, ss | Balance, ff | Skew, tt | Skew, ss | Skew, ff |
|---|---|---|---|---|---|---|
| C: first inverter 2/2 fins, pass gate 1/1, final inverters 3 strong, 1 weak | +0.03 | +0.57 | -0.11 | +1.70 | +3.07 | +1.07 |
| C2: C with a 3/3-fin first inverter | +0.95 | | | -0.47 | | |
| C3: C with a 40 nm pass gate | +1.45 | | | -1.77 | | |
| C4: C with a 3/2-fin first inverter | +0.36 | +1.14 | +0.22 | -0.80 | -0.95 | -0.55 |
| C5: C4 with a 2-fin pass-gate NMOS | -0.11 | +0.35 | | +1.48 | +2.12 | |
| C6: C4 with final inverters 3 strong, 2 weak | -0.15 | +0.12 | -0.15 | -1.45 | -1.75 | -0.88 |
| C8: C6 with a 2-fin pass-gate PMOS | -1.74 | -2.40 | | +0.05 | +0.93 | |
| C9: C4 with final inverters 4 strong, 1 weak | +0.55 | +1.60 | | -0.35 | -0.10 | |
| C10: C6 with a 2-fin pass-gate NMOS | -1.41 | -1.66 | | +1.45 | +1.80 | |
| C11: C6 with final inverters 4 strong, 2 weak | +0.16 | +0.57 | -0.20 | -0.98 | -0.91 | -0.61 |
| C13: C6 with final inverters 6 strong, 3 weak | +0.17 | +0.66 | -0.04 | -0.73 | -0.53 | -0.58 |
| F: C13 with the copies on ARM | +0.50 | +0.98 | +0.13 | -0.45 | -0.20 | -0.31 |
| G: F with final inverters 7 strong, 4 weak | +0.46 | +0.89 | | -0.75 | -0.47 | |
| H: F with a 1-fin first-inverter NMOS | -2.03 | -2.39 | | -0.91 | -1.04 | |
| I: F with a 26 nm first-inverter NMOS | +0.13 | +0.42 | -0.03 | -0.44 | -0.22 | -0.18 |
| K: I with a 30 nm reset NAND | +0.16 | | | -0.44 | | |
| M: I with final inverters 4 strong, 2 weak | +0.12 | +0.36 | -0.04 | -0.65 | -0.59 | -0.37 |
| C6A, kept: C6 with the copies on ARM | +0.15 | +0.45 | +0.10 | -1.17 | -1.41 | -0.60 |

28.4 Moving the input copies from the rails to ARM moved the balance point by +0.17 to +0.33 ps and the skew by +0.28 to +0.34 ps (C13 against F). A copy whose drain and source sit on a rail conducts whenever its gate is on, while the arm flip-flop's clock devices see ARM on both sides, so only the ARM connection copies their gate load.

28.5 Each variant that met pump_skew at every corner and was run in the closed loop (F, I and M) made it creep to lock. With I at tt the error fell from 2.8 to 0.5 ps at 0.06 to 0.08 ps a cycle, and loop_drift read 0.058 ps a cycle against at most 0.05 (static phase error 0.95 ps); F read 0.057 ps a cycle at tt (1.74 ps). M settled at tt (0.0007 ps a cycle, 0.34 ps) and ss (0.011 ps a cycle, 0.05 ps, model_agreement 8.20 %) but crept at ff (0.062 ps a cycle, 0.28 ps). C6A settles at tt and ff, as given above. The overlaps of I and M at VDD/2 differ by less than 0.2 ps at tt, so the overlap time alone does not explain the creep, and its cause was not found. The stronger output drivers that bring the skew within 1 ps were therefore taken out, and C6A was kept with pump_skew missed (1.17 ps at tt, 1.41 ps at ss), a row of the project's own, rather than loop_drift, which the old detector met. These are the three recorded attempts at the skew: the sizes of C4 to C13 (28.3), the stronger final inverters of C11 to M, and the slower first-stage pull-down of I and M.

28.6 With the new detector the model bench failed at tt ("INWIN did not hold for 8 logic cycles in 1000 cycles") with a detector offset of +5.16 ps. Cause: the model's detector run took the offset where the UP and DN pulses are equally wide, and UP now drives the dummy switch, whose pulse is nested inside the VCTRL switch's and about 9 ps shorter. Fix: the run reads UPB in place of UP.

CPU times, each as printed by its bench (cpu_s): the pump bench 46.2, 43.3 and 46.0 s before the change and 44.4, 42.3 and 41.9 s for the kept detector (tt, ss, ff), and 45 runs of the other variants between 34 and 77 s each (2469 s in all); the loop bench 227, 301 and 326 s for the kept detector, 300 s for the old detector at ff, and 254 s (C6 at tt), 238 and 293 s (I at tt, the first with the old model detector run), 214 s (F at tt) and 187, 296 and 242 s (M at tt, ss, ff) for the variants; the model bench 80.3, 69.1 and 90.3 s for the kept detector, 81.6, 85.9 and 112.5 s for I and 71.3, 68.0 and 66.1 s for M, and one failed run (28.6) whose time was not printed; the model bench with the planted fault 66.3 and 74.1 s (M, tt and ff) and 76.1 s (kept, ff); the pump deck by hand with SP and SN written 47, 60 and 56 s (old, M, kept, user and system time), and one untimed run each of the first two. The pump bench stays in CI at about the same cost, and the new row adds no run.

28.7 With the top's loads of section 26 the symmetric detector lost its balance. On the merged cells (commit 44a7e80, the sampler's 12 fins of gate on FBB against its 4 on REFB) the pump bench read pump_balance 0.63, 0.52 and 0.07 ps and pump_skew 1.76, 2.42 and 1.17 ps at tt, ss and ff, and the loop read loop_spacing 3.24, 4.11 and 2.03 ps against 2.06, 3.51 and 1.28 ps with the old detector (26). Cause: the tap buffers that drive REFB and FBB are equal, but FBB carried 8 fins more of gate, so its edge was slower and crossed the detector's and the line's thresholds later; the line then locks with A0 to A8 short of T by the difference, which shows as a wrap-interval error. Fix: the lock sampler carries dummy gates on REFB equal to its second rvt inverter and its slvt delay inverter on FBB (two 2-fin inverters, outputs on nets of their own), so both detector inputs carry the same gates; the decks carry their copies (commit c72297f). The table below gives the figures before and after the dummy gates (benches pump and loop, schematic transistors).

| Figure | tt, 44a7e80 | tt, c72297f | ss, 44a7e80 | ss, c72297f | ff, 44a7e80 | ff, c72297f |
|---|---|---|---|---|---|---|
| pump_balance | 0.63 ps | 0.47 ps | 0.52 ps | 0.92 ps | 0.07 ps | 0.30 ps |
| pump_skew | 1.76 ps | 0.70 ps | 2.42 ps | 0.95 ps | 1.17 ps | 0.45 ps |
| static_phase_error | 0.85 ps | 0.41 ps | 0.49 ps | 0.91 ps | 0.10 ps | 0.87 ps |
| model_agreement | 13.8 % | 14.7 % | 10.6 % | 11.1 % | 15.0 % | 16.2 % |
| loop_duty | 1.48 % | 0.92 % | 1.27 % | 0.65 % | 1.04 % | 0.56 % |
| loop_spacing | 3.24 ps | 2.05 ps | 4.11 ps | 2.57 ps | 2.03 ps | 1.13 ps |
| loop_drift | 0.019 ps | 0.001 ps | 0.005 ps | 0.003 ps | 0.026 ps | 0.068 ps |
| loop_start | 234.9 ps | 233.2 ps | 245.5 ps | 242.8 ps | 199.1 ps | 197.8 ps |
| loop devices | 511 | 515 | 511 | 515 | 511 | 515 |

pump_balance and pump_skew are now met at every corner, and duty and spacing in the loop are back near their values before the copies. The tuning bench at tt reads early_flip -2.94 ps as before and capture_match -4.30 ps against -2.07 ps, since CAPTURE's path does not carry REFB's new load, and the timing bench at tt keeps every row (sampler window 14.93 ps). loop_drift now misses at ff (0.068 ps a cycle against at most 0.05). The error there falls by 20 to 38 % a cycle down to about 2.3 ps and then by only 6 to 8 % a cycle, with VCTRL creeping by about 0.1 mV a cycle, as the detector variants with a small skew did in 28.5. Section 31 traced this to the loop deck's 5 ps time step, and at 1 ps the loop meets loop_drift at every corner. CPU time: pump 49.5, 46.3 and 51.8 s and loop 190, 241 and 198 s on 44a7e80, pump 43.6, 44.7 and 42.8 s and loop 177, 217 and 187 s on c72297f, tuning 56.8 s and timing 20.2 s at tt.

28.8 The loop deck now holds 515 transistors against the loop_devices row's 500: 477 of the analog loop as before, 14 of the detector's second flip-flop copy and output stages, 20 copies of the top's input transistors (26.1) and 4 copies of the sampler's dummy gates (28.7). The row was set to bound the loop's CPU time (design review, R1), and the loop bench took 177 to 217 CPU s a corner on c72297f, within its 14-minute budget. Its figure stands in the pending list. Saving the 15 devices would mean undoing the copies that the top's loads need, or the detector's equal halves; merging copies of the same kind on one net saves two, and removing refsplit's dead REFC output (review finding G10, revision 3) two more.

## 29. Monitor offset on real buffers

monitor_mc decided every seed's trips from a DC sweep in which CLKOUTB was a behavioural source at the complement of CLKOUT, and every seed's flags at an operating point with each clock replaced by its mean level; only the seed of the widest offset ran the transient cases with both output buffers (finding G6). The DC sweep now serves as a search only. Each comparator's trip on each seed is bracketed by two transient runs of the monitor bench's case deck at the search's trip minus and plus 0.15 % of duty, with both outbuf copies on CK4 and CK4B, their 20 fF loads and the seed's offsets. A bracket whose flags do not straddle the trip moves by its width toward it, at most three times, and the bench fails after that. The two runs' flags place the comparator's threshold between their mean input differences, so the search's threshold is used only within them, and the trip lies where the runs' input difference, linear in duty, reaches it. A threshold outside the runs' inputs would be kept at the bracket's end and counted as a disagreement. Every case of every seed also runs with both buffers, and the three flag rows count the flags read in those runs. Each run lasts 1 ns at a 4 ps step, starts its filter near the steady level from the start deck's operating points of the nominal monitor, and is read over its last two cycles.

The table below compares the bench before and after the change (`signoff sim signoff/dllx4.toml monitor_mc --corner tt`, schematic transistors, 16 seeds).

| Figure | e83bf71, before | ea64bf4, after |
|---|---|---|
| offset_duty_pct (3 sigma) | 0.8316 % | 0.8311 % |
| offset_sigma_pct | 0.2772 % | 0.2770 % |
| missed, false and self-test flags | 0, 0, 0 | 0, 0, 0 |
| monitor_mc_transient, flags of the start against the transient | 0 (seed 10 only) | 0 of 224 (every seed) |
| search sigma | | 0.2772 % |
| decided trip less the search's, mean and worst | | +0.032 %, 0.040 % |
| trips whose bracket moved or whose threshold was kept at an end | | 0 of 32 |
| CLKOUT duty read against the set duty, worst in a bracket | | 0.029 % |
| cpu_s | 113.7 s | 218.5 s |

No seed's decision changed. Every bracket straddled its trip at the first try, no threshold was kept at a bracket end, and every seed reads the same flags as the operating point gave before (DUTYHI and DUTYLO 01, 00, 00, 10, 10, 01 and 00 in the seven cases). The decided trips lie 0.025 to 0.027 % (DUTYHI) and 0.037 to 0.040 % (DUTYLO) above the search's, the same on every seed, so the sigma moves from 0.2772 to 0.2770 %. The row monitor_mc_transient now counts, on every seed, the flags whose operating point at the start differs from the flags that the runs read (start_disagreements), where it had compared one seed's transient with the operating point that decided it. The search's shifts and disagreements are printed as figures and judged by no row, because the runs decide.

29.1 The first bracket runs, 1.5 ns long, failed their settling check: the DUTYLO input still had 0.085 % of duty to move at the end, over the 0.075 % allowed. Cause: the starts, interpolated between the start deck's cases and set by the monitor bench's ripple rule, leave the inputs drifting by 0.04 mV/ns (DUTYHI) and 0.09 mV/ns (DUTYLO) at 1 ns, and an extrapolation over the first nanoseconds also carries the divider taps' fast lag of the first cycle, so the extrapolated levels moved by up to 1.1 mV with the window chosen. Fix: no extrapolation. Each run's flags and inputs are read in the same window, and the flags bound the threshold between those inputs. With the filter's 10 ns the remaining drift would move the mean trips by an estimated 0.04 % (DUTYHI) and 0.09 % (DUTYLO), with the same sign on every seed, so it moves the mean trips and not the sigma (estimate, not run).

29.2 A crossing run, the input difference ramped through the threshold in one transient, was tried first on seed 10 (DUTYHI, DC threshold 4.17 mV). At 1.7 mV/ns the flag crossed mid-supply at 6.42 mV of input difference, and at 0.46 mV/ns it had reached only 0.12 V at 4.8 mV when the 5 ns run ended. The comparator takes more than a nanosecond to resolve near its threshold, so a ramp reads its delay, and the bench decides from runs held at one duty each (trial decks, not committed).

29.3 With every run at the monitor bench's 2 ps step the bench took 283 CPU s, over its 4 minutes. Fix: a 4 ps step, 62 steps a cycle. Against a 1 ps step a bracket run's mean inputs moved by 0.02 mV (0.002 % of duty), but its CLKOUT duty read over two cycles moved by up to 0.04 %, so each bracket is placed by the duties its sources are set to through the probe of both buffers, and the worst difference between the duty read and the duty set is printed (0.029 %).

Open points. The buffers are driven as in the monitor bench, by a 10 ps source behind 300 Ohm on CK4 and CK4B; that edge was not compared with the combiner's own in this work. Within each bracket of plus and minus 0.15 % of duty (about 1.6 mV of input difference) the trip's position comes from the search's threshold; the runs bound it and do not resolve it further. `make wire2x-long` runs monitor_mc too, whose doubled wire loads now reach the decision through the runs; it was not run.

CPU times, each as printed by the bench (cpu_s) on this shared machine at a load of 4 to 7: 113.7 s before (e83bf71), 218.5 s after (ea64bf4) and 190.1 s for the same decks at 376a2c0, and for development states 236.8 s (20eeae2, brackets at 2 ps and cases at 5 ps), 283 s (every run at 2 ps) and 193.7 s of user time for the failed run of 29.1. Scaled by the clean-clone run's 88 s for the earlier bench against 113.7 s here, the new bench would take about 150 to 170 s on an idle machine, within its 4 minutes. By single-deck timings the search, the probe and the start deck take about 20 s of it, and the 64 bracket runs and the 112 case runs the rest.

## 30. Calibration beyond the line's reach

The logic bench could not show a calibration that fails below the line's reach. Its model let the pump drive VCTRL beyond the VCTRL window, outside the range over which the pump bench shows the pump working, and the logic took a lock after a search that had ended with OUTRANGE set. Both are changed, and six cases beyond the reach at tt, ss and ff now end in CALFAIL with LOCKED low.

30.1 At a 0.3 GHz reference (tt) the logic set LOCKED with band 15 and OUTRANGE, in a case run around the same model outside this bench, which was not repeated here before the change. Cause: band 15 spans 3.311 ns at the window's low end of 0.20 V (tt parameter set), so a lock at 3.333 ns needs VCTRL below the window, where the model's pump could drive it and the line's delay runs on along the end slope of its measured rate, and the logic qualified a lock whatever OUTRANGE read. Fix in the model: the pump never drives VCTRL past an end of the window (`dllx4.model.pump_limits`, used by every loop step and by the plant's stopped reference). A level already beyond an end, where a harmonic start or a slip of the bench puts it, may only move back towards the window, so the model bench's starts beyond the window settle as before. With the reference stopped, VCTRL now runs to 0.20 V in place of 0 V (case reference_stop).

30.2 The window's ends come from the pump bench at each corner (`signoff sim signoff/dllx4.toml pump`, cells of commit e83bf71, schematic transistors). The held-switch sweep over the window reads the figures below at its ends.

| Corner | Up and down at 0.20 V | Match at 0.20 V | Up and down at 0.45 V | Match at 0.45 V | Row pump_match | cpu_s |
|---|---|---|---|---|---|---|
| tt | 14.808 and 14.745 uA | +0.42 % | 20.544 and 20.430 uA | +0.56 % | 0.556 % | 42.2 |
| ss | 8.424 and 8.362 uA | +0.74 % | 12.057 and 11.924 uA | +1.11 % | 1.110 % | 43.5 |
| ff | 24.467 and 24.380 uA | +0.36 % | 32.685 and 32.575 uA | +0.34 % | 0.356 % | 46.0 |

Every end lies well within the 2 % that bounds the window, so the limits stay 0.20 and 0.45 V at every corner. `dllx4.blocks.WINDOW` writes them into each corner's parameter set as the key window, which the model now enforces, and the parameter sets in `dllx4/params` already hold these values, so they were not generated again. The pump bench sweeps only the window. The model's own pump table (model_pump.sp, 0 V to VDD, in the same parameter sets) keeps up and down within 2 % from 0.115 to 0.560 V at tt, 0.140 to 0.500 V at ss and 0.110 to 0.590 V at ff, so the limit is the range that the pump bench covers and not the edge of the match. Open: the same ss run reads the pulsed currents at 0.20 V (charge per FB offset, 120 and 60 ps) as 7.807 uA up and 9.524 uA down, a mismatch of -19.81 %, against +0.74 % with the switches held and -0.61 % at tt. That figure is no row, and its cause was not traced.

30.3 The logic took a lock after a search that ended on an end band read on the wrong side, so a reference on band 15's slow half locked with OUTRANGE set. calfail_600_ff (ff, 0.6 GHz, inside ff's reach, which ends at 0.559 GHz) locked at 0.999 T that way, and with the model fix alone it still did. Fix in `rtl/dllx4_ctrl.sv`: a half-line test that passes while OUTRANGE is set counts as a failed attempt, without FALSELOCK, in the same count that sets CALFAIL after three. LOCKED therefore never rises after an out-of-range search. Ports and register layout are unchanged, and the datasheet's control section and STATUS row say so. `dllx4/logicloop.py` holds no model of the attempt count (it reads states and cycle counts of the transistor run), and the model's lock_cycles serves only the model bench's in-range searches, so neither changed. calfail_600_ff now ends in CALFAIL after three closings, so it left the list of misses and stays in the bench.

30.4 The logic bench prints the reach of each corner from its parameter set, band 15 at the window's low end and band 0 at its high end: 0.302 to 2.085 GHz at tt, 0.170 to 1.309 GHz at ss and 0.559 to 3.324 GHz at ff (model). Each new case lies 17 to 22 % beyond an end. The table below lists the cases of the run of commit 520bc1f (`signoff sim signoff/dllx4.toml logic --corner tt`, Icarus around the model), with the search's band, the closings and the logic cycles to CALFAIL. Every one ends in CALFAIL with LOCKED never set, OUTRANGE set and the sequencer stopped at preset.

| Case | Corner | Reference | Band | Closings | CALFAIL after | Span at the end |
|---|---|---|---|---|---|---|
| calfail_slow_tt | tt | 0.25 GHz | 15 | 3 | 267 cycles | 0.617 T |
| calfail_fast_tt | tt | 2.5 GHz | 0 | 3 | 282 cycles | 1.341 T |
| calfail_slow_ss | ss | 0.14 GHz | 15 | 3 | 267 cycles | 0.602 T |
| calfail_fast_ss | ss | 1.6 GHz | 0 | 3 | 282 cycles | 1.431 T |
| calfail_slow_ff | ff | 0.45 GHz | 15 | 3 | 267 cycles | 0.621 T |
| calfail_fast_ff | ff | 4.0 GHz | 0 | 3 | 282 cycles | 1.288 T |
| calfail_600_ff | ff | 0.6 GHz | 15 | 3 | 129 cycles | 0.829 T |
| calfail_1500_ss | ss | 1.5 GHz | 0 | 3 | 282 cycles | 1.341 T |

The span at the end is that of the preset after CALFAIL. Beyond the reach each closing times out after 64 logic cycles with VCTRL held at a window end, while calfail_600_ff locks on each attempt and fails it at the half-line test. The case body now also checks that OUTRANGE reads 1 after CALFAIL. calfail_600 and calfail_1500 (tt) still lock at 0.999 and 0.996 T, since the search keeps band 8 and band 1 with OUTRANGE low and both references lie inside the typical reach, and they stay listed misses with their reasons brought up to date. harmonic_3t stays a listed miss for its old reason. The run reads 41 cases, no failure and 3 listed misses, cpu_s 46.3, and every earlier case passes. Two details moved. reference_stop reads VCTRL at 0.200 V after the stop in place of 0.000 V, and reference_step, which before pulled in to 0.75 GHz within band 3 by driving VCTRL below 0.20 V, now sets LOSTLOCK, searches again and locks in band 6, because band 3 spans at most 1.157 ns inside the window at tt. The reset test (`signoff sim signoff/dllx4.toml reset`, commit 520bc1f) reads no unknown output over 533 cycles, cpu_s 0.27.

30.5 Each fix was also run alone with temporary edits and a temporary 0.3 GHz case at tt, neither committed. With the logic change alone (the pump limit taken out of the model) every case beyond the reach and the 0.3 GHz case end in CALFAIL, on the slow side after 129 cycles with each attempt a lock refused for OUTRANGE (cpu_s 45.0). With the pump limit alone (the logic of commit 110696d) calfail_600_ff fails as in 30.3, and the others, the 0.3 GHz case among them, end in CALFAIL after 267 cycles on the slow side (cpu_s 49.5).

30.6 The model bench's figures do not move, because its starts beyond the window only move back towards it. Computed from the stored parameter sets with the model before and after the change, the lock cycles at 0.75, 0.875 and 1.0 GHz read 72, 76 and 72 at tt, 80, 80 and 80 at ss and 68, 68 and 68 at ff, the bandwidths 18.41 to 33.29 MHz at tt, 12.56 to 17.58 MHz at ss and 27.60 to 47.56 MHz at ff, and every relock reads LOCKED 20 cycles after the release, identical in both.
The model bench at ss (`signoff sim signoff/dllx4.toml model --corner ss`, commit 520bc1f, block parameters from its own run, model) reads the same figures: lock_cycles 80 at each reference, bandwidth 12.562 to 17.582 MHz, rj_ps 2.691 and LOCKED read 20 cycles after each relock. It was not rerun at tt and ff.

30.7 The logic change adds a condition to the step from the half-line test into REFILL, so it lies on the lock path, although OUTRANGE stays low at 1 GHz. `signoff sim signoff/dllx4.toml loop_logic --corner tt` on commit 520bc1f (the analog top on schematic transistors, 987 transistors with the drivers, the logic in Icarus through d_cosim) repeats the run of 24.3: 4 band trials, band 3 kept, one closing and one half-line test, LOCKED read 204 reference cycles and 51 logic cycles after RESETN rose (203.77 ns), a static error of +0.726 ps with a spread of 0.766 ps over the last 20 cycles, and 0.522 mW in lock. It took 1747 CPU s for 240 simulated cycles.

30.8 The logic through the stock flow (`signoff sim signoff/dllx4.toml flow`, commit 520bc1f, routed) reads no routing violation, 1278 cells and 145.62 um2, and worst slacks of 2.558 ns (setup, slow), 2.913 ns (setup, fast), 0.0569 ns (hold, slow) and 0.0253 ns (hold, fast), against 2.543, 2.901, 0.0512 and 0.0225 ns before (section 22).

The benches run for this section and their CPU time are listed below. The runs by hand of 30.5 ran through `signoff sim` on a tree with the temporary edits.

| Run | Corner | cpu_s |
|---|---|---|
| pump, cells of e83bf71 | tt, ss, ff | 42.2, 43.5, 46.0 |
| logic, e83bf71, before the change (35 cases) | tt | 35.8 |
| logic, first run of the change, misses not yet updated | tt | 45.8 |
| logic, 520bc1f (41 cases) | tt | 46.3 |
| reset, 520bc1f | tt | 0.27 |
| logic, logic change alone, by hand (42 cases) | tt | 45.0 |
| logic, pump limit alone, by hand (42 cases) | tt | 49.5 |
| model, 520bc1f | ss | 93.5 |
| loop_logic, 520bc1f | tt | 1747 |
| flow, 520bc1f | tt | 409 |

CI gains six logic cases, about 10 s, and the logic bench now reads 46 s against its budget of 2 minutes.

## 31. Loop gain near lock

The slow tail of the transistor loop near lock at ff came from the loop deck's time step and not from the circuit. The deck held the step to at most 5 ps, and ngspice took steps of exactly that length through the REFB and FBB edges and the switch drives, so the charge of a cycle depended on where the edges fell on the step grid. The loop deck now holds the step to 1 ps, and the loop settles at every corner. No cell changed. The pump bench gained offsets of 1 ps either side of zero and the figure gain_near_lock, and its own step is now 1 ps. Every figure of this section is from schematic transistors at ff unless another corner is named.

31.1 loop_drift missed at ff, 0.0678 ps a cycle against at most 0.05 (bench loop, ff, commit c72297f). The error fell by 20 to 38 % a cycle down to about 2.8 ps and then by about 0.1 ps a cycle down to 0.43 ps, where it stopped. The same deck was run by hand with the pump's nodes, the switch drives and the bias nets written, first at its own step of 5 ps and then at 2.5 and 1 ps. At 5 ps the run repeats the bench's errors exactly. Three things in it point at the step. The time points lie exactly 5 ps apart through each REFB and FBB rise and each UPB and DN edge. The width of the UPB pulse less that of the DN pulse stayed between 2.07 and 2.40 ps while the error fell from 2.0 to 0.46 ps, where the pump deck shows it following the offset. The VCTRL step of a cycle fell at once from 0.69 to 0.19 mV between errors of 3.4 and 2.75 ps, and rose again to 0.12 mV at 0.67 ps. In the tail the bias nets NBIAS, ICP, VBN and VBP moved by less than 0.1 mV a cycle, as VCTRL did, and DUMMY stayed within 0.1 mV of VCTRL. Cause: the step. The 5 ps step was kept in 13.1 from a run at tt that started at the lock point, so that check compared lock points and not the approach to lock. Fix: a 1 ps step in `benches/loop.sp`.

The table below gives FBB less REFB at a few cycles of the three runs by hand (ff, commit c72297f with the step set by hand).

| Reference edge | 5 ps step | 2.5 ps step | 1 ps step |
|---|---|---|---|
| 18.9 ns | 2.75 ps | 2.24 ps | 2.32 ps |
| 23.9 ns | 1.76 ps | 0.63 ps | 0.85 ps |
| 28.9 ns | 1.26 ps | 0.39 ps | 0.44 ps |
| 33.9 ns | 0.85 ps | 0.37 ps | 0.34 ps |
| 38.9 ns | 0.44 ps | 0.37 ps | 0.31 ps |
| 42.9 ns | 0.46 ps | 0.37 ps | 0.30 ps |

At 1 ps the error's distance from its final value falls by a steady 23 % a cycle near lock, close to the k_lock of 0.21 that the bench prints. At 2.5 ps it falls by 33 to 45 % a cycle there, so that step still overstates the gain near lock, and the bench takes 1 ps.

31.2 The pump is not the cause. A copy of the pump deck with VCTRL held at 0.33 V gave blocks of 4 to 8 consecutive cycles at the same offset, as the loop gives them near lock, with offsets of 0.5, 2 and 5 ps of both signs, each block after cycles at zero. From the second cycle of a block on, every cycle left the same charge within 0.0003 fC (the first differed by up to 0.003 fC), and SP, SN, DUMMY and NBIAS came back to the same levels, so the pump carries nothing from one cycle into the next. The charge slope from the zero-offset cycle to each offset is listed below for three steps.

| Step | -4.9 ps | -1.9 ps | -0.4 ps | +0.6 ps | +2.1 ps | +5.1 ps |
|---|---|---|---|---|---|---|
| 2.5 ps | 0.0374 fC/ps | 0.0363 fC/ps | 0.0468 fC/ps | 0.0470 fC/ps | 0.0419 fC/ps | 0.0352 fC/ps |
| 1 ps | 0.0373 fC/ps | 0.0375 fC/ps | 0.0375 fC/ps | 0.0375 fC/ps | 0.0374 fC/ps | 0.0372 fC/ps |
| 0.5 ps | 0.0373 fC/ps | 0.0376 fC/ps | 0.0376 fC/ps | 0.0374 fC/ps | 0.0373 fC/ps | 0.0371 fC/ps |

The pump is linear through zero within 1 % at a step of 1 ps or less, and the 0.5 ps run's charges lie within 0.0006 fC of the 1 ps run's. The 2.5 ps run used a slightly different schedule, with offsets of 0.59, -0.38, 2.06, -1.82, 5.04 and -4.86 ps.

31.3 The pump bench could not see this, because its small offsets were 5 and 20 ps. A version of it (commit 2d29e64) also ran offsets of -1 and +1 ps, each after a cycle at zero, at a 1 ps step, and printed gain_near_lock, the slope of the charge over the offsets within 1.5 ps of zero divided by the slope over -20 to +20 ps. Its figures are listed below. That version took 138 to 143 CPU s a corner against the pump bench's budget of one minute, so it was not kept: the pump bench keeps its 2.5 ps step and its schedule, at which a gain near lock would read 1.46 at ff, a figure of the step and not of the pump, and the closed loop at 1 ps is what shows the gain near lock.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump_match | 0.556 % | 1.110 % | 0.356 % |
| pump_balance | 0.553 ps | 0.972 ps | 0.277 ps |
| pump_skew | 0.768 ps | 0.912 ps | 0.433 ps |
| pump_prearm | 0.00022 fC | 0.00058 fC | 0.00023 fC |
| preset_settled | 0.013 mV | 0.477 mV | 0.0013 mV |
| gain_near_lock | 1.043 | 1.021 | 1.066 |
| gain_near_zero | 1.041 | 1.019 | 1.062 |
| cpu_s | 138.3 | 140.2 | 142.9 |

Every pump row is met at 1 ps. pump_balance at ss lies 0.03 ps inside its limit there. At 2.5 ps with the same schedule pump_balance read 0.458, 0.921 and 0.258 ps and pump_skew 0.701, 0.955 and 0.450 ps at tt, ss and ff, so the finer step moves the balance point by +0.10, +0.05 and +0.02 ps.

31.4 The loop at 1 ps meets every row except loop_devices at every corner, and loop_start at ff (bench loop, commit b6610d5). Its figures are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| loop_drift, a cycle | 0.0070 ps | 0.0066 ps | 0.0172 ps |
| loop_tail | 0.041 ps | 0.059 ps | 0.072 ps |
| static_phase_error | 0.378 ps | 0.813 ps | 0.387 ps |
| model_agreement | 15.29 % | 10.62 % | 15.49 % |
| loop_duty | 1.04 % | 0.74 % | 0.66 % |
| loop_spacing | 2.03 ps | 2.61 ps | 1.03 ps |
| power | 0.384 mW | 0.276 mW | 0.603 mW |
| loop_start | 233.0 ps | 242.8 ps | 197.6 ps |
| loop_devices | 515 | 515 | 515 |
| cpu_s | 585 | 871 | 564 |

At the old step the ff run read loop_drift 0.0678 ps a cycle, loop_tail 0.069 ps, static_phase_error 0.871 ps and model_agreement 16.25 % (commit c72297f). loop_start at ff and loop_devices were missed before this change and are not moved by it.

31.5 Open. loop_standby.sp and loop_logic.sp still hold a 5 ps step and were not run here. The creeps recorded at 5 ps in 28.5 (variants F, I and M), in 10.12 (loop_drift 0.066 ps a cycle at ff with 6-fin keepers) and in section 19 (loop_drift 0.0752 ps a cycle at ff with doubled wire loads) may have the same cause and were not run again at 1 ps, except the last. With doubled wire loads at ff (`signoff sim signoff/dllx4_wire2x.toml loop --corner ff`, the same ff header with wire = 2, commit 2d29e64) the loop reads loop_drift 0.0281 ps a cycle, loop_tail 0.127 ps and static_phase_error 0.648 ps, against 0.0752 ps a cycle in section 19, so that entry of the pending list is met at 1 ps; tt and ss with doubled loads were not run. The model bench's block decks were not checked for the step.

The 1 ps step makes the loop bench cost about 2.4 times as much CPU as before (564 s against 232 s at ff), so CI grows by about 16 CPU minutes over the three corners. The loop at ss, 871 s on a loaded machine, lies near its budget of 14 minutes a corner. The runs of this section are listed below, each with its CPU time (cpu_s as printed, or user and system time for decks run by hand).

| Run | Corner | cpu_s |
|---|---|---|
| loop, c72297f | ff | 232.2 |
| loop deck by hand with nodes written, 5, 2.5 and 1 ps | ff | 191, 218, 433 |
| pump deck copy, consecutive offsets, 2.5, 1 and 0.5 ps | ff | 83.5, 114, 231 |
| loop, b6610d5 | tt, ss, ff | 585.1, 870.8, 564.3 |
| pump, 2d29e64 with the step at 2.5 ps | tt, ss, ff | 54.6, 47.7, 55.6 |
| pump, 2d29e64 | tt, ss, ff | 138.3, 140.2, 142.9 |
| loop, doubled wire loads, 2d29e64 | ff | 576.9 |

31.6 In the clean-clone run of f844822 the loop bench at 1 ps took 709, 985 and 664 CPU s at tt, ss and ff, over its budget of 14 minutes a corner at ss, so the step was set to 2 ps. The table below compares the two steps on the same cells (bench loop, schematic transistors; 1 ps from that run, 2 ps from runs of the same commit with the step changed, side by side with three other loop runs).

| Figure | ss, 1 ps | ss, 2 ps | ff, 1 ps | ff, 2 ps |
|---|---|---|---|---|
| static_phase_error | 0.821 ps | 0.794 ps | 0.386 ps | 0.406 ps |
| loop_drift, a cycle | 0.0076 ps | 0.0076 ps | 0.0171 ps | 0.0100 ps |
| loop_tail | 0.067 ps | 0.067 ps | 0.072 ps | 0.069 ps |
| model_agreement | 6.22 % | 6.20 % | 5.99 % | 6.03 % |
| loop_spacing | 2.61 ps | 2.62 ps | 1.03 ps | 1.01 ps |
| cpu_s of the transistor loop | 871 s | 516 s | 544 s | 355 s |

At 2 ps the error near lock at ff falls by 19 to 27 % a cycle, as at 1 ps, and ends at 0.36 ps against 0.30 ps. Every figure of the table lies within 0.03 ps, 0.008 ps a cycle or 0.04 % of the 1 ps run, so the bench takes 2 ps.

## 32. Loop start against the model's line

The loop bench starts the transistor loop from the VCTRL at which the model's line puts FB 250 ps late, and row loop_start read 197.8 ps at ff. The model's line and the loop deck's line do not part by 52 ps there. The loop bench counted its phase errors from the second armed cycle, after the first pump pulse had moved VCTRL, and the model's line, with that count fixed, stood 2 to 14 ps short of the transistors' at the starts. Both are changed. Figures are schematic transistors unless marked as model, and the commits are c72297f (before), 0629053 (count) and 6350b47 (model's line).

32.1 The first armed error was read one cycle late. REF rises at 3T/4 in the loop deck, so REFB rises at 0.92 T at ff, and the first REFB edge after ARM (2.125 ns) comes at 2.917 ns, before the 3.0 ns from which the bench counted. The detector fires on it, and VCTRL steps from 0.2033 to 0.2356 V between 2.95 and 3.24 ns (bench loop, ff, c72297f, VCTRL trace), so the first counted error, 197.8 ps, came after one pump pulse. VCTRL holds within microvolts before 2.95 ns. REFB rises at 0.94 T at tt and 0.96 T at ss, so every corner lost its first armed cycle. Fix: `benches/loop.py` counts the errors from the first REFB edge after ARM's own rising edge, which the deck now saves, and fails when ARM never rises. With the line tables of c72297f the loop then read 256.36 ps at ff and 263.83 ps at tt (commit 0629053).

32.2 With ARM held low (the loop deck run by hand for 8 cycles, not committed), the loop's line at the model's start VCTRL reads the REFB to FBB delays below against the model's 1250 ps. VBN and VBP read 0.4706 and 0.2661 V at ff in both the loop deck and the model's line deck, so the bias is not the cause.

| Corner | Band, VCTRL | REFB to FBB, rising | Model's line table | Model's line deck, stage 1 |
|---|---|---|---|---|
| tt | 3, 0.1801 V | 1263.9 ps | 1250.0 ps | 1257.6 ps |
| ss | 0, 0.1931 V | 1251.8 ps | 1250.0 ps | |
| ff | 9, 0.2033 V | 1256.8 ps | 1250.0 ps | 1251.1 ps |

32.3 The model's line deck measured stage 1, driven by a stage 0 copy. In the loop deck (ff, ARM low) stage 1 took 155.7 ps and stages 2 to 8 took 156.2 to 157.3 ps, mean of both edges on both rails, because the inner stages take slower edges from a starved stage. Fix: the deck puts a first stage between the stage 0 copy and the stage under test, with its taps loaded as in the line, and runs 1.85 clock periods in place of 1.7. The new deck reads 1256.5 ps at ff and 1262.6 ps at tt at the points of 32.2. Two further parts of the difference remain and nearly cancel. The deck runs its clock at the line's delay, while the loop starts at 1.25 T, and the stage under test ran 0.6 % faster with a 1.0 ns clock than with a 1.25 ns clock (ff, 1243.7 against 1251.1 ps, old deck). The detector compares rising edges, which took 1256.8 ps against 1254.3 ps for falling ones.

32.4 The starts at tt (0.180 V) and ss (0.193 V) lie below the window, where the table had no level and the rate ran on along its slope from 0.20 V. At tt that read band 3 at 1250.0 ps where the deck read 1257.6 ps. Fix: a level at 0.16 V (`dllx4.blocks.START_LEVEL`). The starts of the model bench and the loop runs lie from 0.18 to 0.22 V at all three corners.

32.5 With the level added, band 3 at tt still read 0.9 % short of the deck from 0.16 to 0.19 V. Cause: an inner band's shape against VCTRL was interpolated between bands 0 and 8 by the VPRE delay, and band 0, which switches in no capacitor, has a shape of its own, so bands 1 to 3 read 0.5 to 0.6 % short at 0.16 V while bands 0, 4 and 5 were within 0.12 %. Fix: bands 0, 1, 4, 8, 12 and 15 run at every level. Band 3 at tt then reads 0.23 % short at 0.16 V, 0.37 % at 0.18 V and 0.18 % at 0.20 V, and band 9 at ff lies within 0.26 % from 0.16 to 0.2033 V (table against the deck run at a clock equal to its delay).

32.6 The parameter sets were generated again (`make params`, 6350b47). They also take up the detector figures of the present cells, which the stored sets predated: the detector offset moves from -2.31, -3.36 and -1.62 ps to -0.35, -0.10 and -0.35 ps at tt, ss and ff, the reset pulse from 40.7, 60.1 and 27.9 ps to 37.7, 57.6 and 25.2 ps, and INWIN's late edge at tt from 3.09 to 8.10 ps. The model's starts at 1 GHz move to 0.1816 V at tt, 0.1925 V at ss and 0.2053 V at ff.

The loop bench reads the figures below before and after (bench loop, schematic transistors against the model from the same run's block simulations).

| Figure | Corner | c72297f | 0629053 | 6350b47 |
|---|---|---|---|---|
| loop_start | tt | 233.8 ps (2521a25) | 263.83 ps | 256.42 ps |
| loop_start | ss | 244.1 ps (2521a25) | | 254.09 ps |
| loop_start | ff | 197.81 ps | 256.36 ps | 249.67 ps |
| model_agreement | tt | | 6.10 % | 11.96 % |
| model_agreement | ss | | | 6.58 % |
| model_agreement | ff | 16.25 % | 6.84 % | 6.79 % |

static_phase_error reads 0.407, 0.913 and 0.906 ps at tt, ss and ff after the change (0.871 ps at ff before). Every loop row stays met except two that miss on c72297f already and did not move: loop_drift at ff reads 0.0678 ps a cycle before and 0.0694 ps after against at most 0.05 ps, and loop_devices reads 515 transistors at every corner against at most 500. Neither is caused by this change, and neither was looked into here. The tt agreement rises from 6.10 to 11.96 % with the new tables, as the model now settles in 9.90 cycles against the transistors' 8.84. Its cause was not traced.

The model bench reads the figures below (bench model, 6350b47, model from its own block simulations).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time | 72 cycles | 84 cycles | 72 cycles |
| bandwidth_low | 19.80 MHz | 12.94 MHz | 27.60 MHz |
| bandwidth_high | 32.60 MHz | 17.88 MHz | 49.28 MHz |
| random_jitter | 1.904 ps | 2.663 ps | 1.318 ps |

The model bench at ff on c72297f read bandwidth_high 47.56 MHz, and it now reads 49.28 MHz, still within 50 MHz. The highest case is band 11 at the slow end of its span, 0.832 GHz and VCTRL 0.282 V, where K rises from 0.298 to 0.308. That point lies in the gap between 0.20 V and VPRE less 10 mV, where the table is least sure (open points below). The other model figures were not run on c72297f. With doubled wire loads (configuration dllx4_wire2x, bench model) bandwidth_high at ff moves from 47.94 MHz on c72297f to 49.64 MHz, 0.36 MHz within its limit, and the doubled-wire model rows at tt and ss stay met (lock_time 72 and 88 cycles, bandwidth_low 19.79 and 13.20 MHz, random_jitter 1.824 and 3.169 ps). The logic bench, which steps through the parameter sets, reads 47 cases, no failure and 3 listed misses (`signoff sim signoff/dllx4.toml logic`, 6350b47).

Open points. The table's interpolation between 0.20 V and VPRE less 10 mV still reads band 9 at ff 0.37 % long at 0.22 V and 0.59 % long at 0.26 V. The line runs accept a clock within 30 % of the delay, and the delay moves with the clock (32.3), so a band measured at VPRE alone can read up to 0.4 % off (band 9 at tt). `benches/loop_standby.py` still counts its errors from the third cycle's start. None of these was changed.

The runs of this section and their CPU time are listed below. The block simulations of the model and loop benches now take about 100 CPU s at tt and ff in place of about 55 s, for the extra level, the three extra shape bands and the deck's extra stage.

| Run | Corner | cpu_s |
|---|---|---|
| loop, c72297f | ff | 264.9 |
| loop, 0629053 | tt, ff | 208.7, 221.1 |
| loop, 6350b47 | tt, ss, ff | 249.4, 320.6, 270.6 |
| model, c72297f | ff | 77.4 |
| model, 6350b47 | tt, ss, ff | 102.3, 111.3, 107.0 |
| model with doubled wire loads, c72297f | ff | 72.1 |
| model with doubled wire loads, 6350b47 | tt, ss, ff | 99.5, 101.1, 109.4 |
| logic, 6350b47 | | 26.6 |
| make params, three corners, with the level alone, with bands 0, 4, 8, 12, 15, and as committed | | 214.8, 251.0, 333.0 (user time) |
| loop deck with ARM low and line decks by hand | tt, ss, ff | about 200 in all |

## 33. Regenerating stage at scale 42

The line, the tap buffers and the mixers stand at scale 42 as one-fin instances (commit 6cebf87). This section puts regenerating keepers into the stage, sets the base load and the band weights again for their drain load, and records the memory that is left in the stage. Every figure is schematic transistors from the phases or tuning bench through `signoff sim` at one corner, with the commit of the cells named. The chain probes of 33.3 to 33.5 are the phases bench's chain deck run by hand on edited copies of the cells of 613f032 at tt, 1 GHz, band 3 and VCTRL 0.2929 V (the lock point of 33.2), at 40 and 60 % duty, those of 33.6 name their own cells and point, and none is committed.

33.1 Baseline at scale 42 (6cebf87, tt). The phases bench reads duty 4.83 %, spacing 13.03 ps and stage_df_dr 6.42 ps, against 4.85 %, 12.86 ps and 6.29 ps for revision 2 (clean-clone run of 5cecef2). Stage 1 carries -6.42 ps and stages 2 to 8 carry 3.2 to 4.4 ps, as before. The tuning bench reads band 0 at VPRE in 0.553 ns against 0.540 ns, band 15 in 2.513 ns against 2.492 ns and band_reach 1.107 against 1.129, and then stops at the band-search sampling check (trial 0 leaves EARLY at 0.487 V). The scaled line is 1 to 2 % slower although its wire loads fall to a 42nd of the stage's own. Cause: each one-fin instance carries a diffusion end of its own (95 nm of junction perimeter a fin, against 38 nm a fin for a 6-fin device), and that junction load outweighs the wire loads that were saved. It is a fixed load that the bands do not scale, so the reach of band 0 falls.

33.2 Attempt 1, keepers of 6 fins a unit (613f032). Each shared-node keeper is drawn as 252 one-fin instances, and the base load and weights are revision 2's keeper set times 42 (186.9 fF and 74.8, 153.7, 328.0 and 703.5 fF). Stages 2 to 8 fall from 3.2 to 4.4 ps to at most 1.40 and 1.70 ps at tt and ss, the duty error to 2.41 and 2.79 % and the spacing error to 6.40 and 9.37 ps (bench phases). Stage 1 keeps -4.39 and -7.48 ps from refsplit's LINT inverter. df - dr therefore stays above 0.3 ps. The tuning bench read band 0 at ss at 0.992 ns at VPRE (0.994 ns with doubled wires) and band_reach 1.115, 1.114 and 1.098 at tt, ss and ff, so the first band step at ff missed its reach (33.8).

33.3 Attempt 2, keepers of 10 fins a unit (chain probe). The stage runs 137 ps against 124 ps at the same VCTRL, and df - dr of stages 2 to 8 reads as listed below beside the 6-fin keepers. Stages 3 to 8 fall to about 0.5 ps, stage 2 rises to 1.76 ps, and the 10 % of delay would have to come back from the bands. The 6-fin keepers were kept.

| Cells | df - dr at 40 %, stages 2 to 8, ps | df - dr at 60 %, stages 2 to 8, ps |
|---|---|---|
| 6-fin keepers | +0.02 -0.78 -0.11 -0.73 -1.10 -1.01 -0.55 | +1.30 +0.49 +0.57 +0.84 +1.15 +0.86 +0.90 |
| 10-fin keepers | -0.41 -1.05 -0.51 -0.58 -0.43 -0.28 +0.32 | +1.76 +0.78 +0.78 +0.68 +0.32 +0.17 +0.20 |
| 6-fin keepers, 1 nF on VBP and on VBN in every stage | +0.08 -0.92 -0.60 -0.76 -0.73 -0.78 -0.73 | +1.38 +0.53 +0.74 +0.75 +0.82 +0.77 +0.75 |
| 6-fin keepers, open plates of bits 2 and 3 tied to the rail | +0.00 -0.80 -0.12 -0.73 -1.09 -1.01 -0.53 | +1.31 +0.50 +0.59 +0.85 +1.15 +0.85 +0.89 |

33.4 The memory is neither the bias nets nor the band plates. The 1 nF capacitors and the tied plates of the table above are diagnoses only, and neither lowers the worst df - dr. The stiff bias nets move single stages by up to 0.49 ps either way, and the tied plates by at most 0.03 ps. What remains is the rails' slow approach to their supplies. At 40 % duty a rail's high time is 0.4 T, and the rail comes only within 34 mV of VDD before it falls, against 3 mV after 0.6 T (tap A3, tt, 1 GHz, 6-fin keepers), a tail of about 80 ps. Near the rail the shared starving device is in triode, and the keepers pull through that same device, so they regenerate the edge but do not shorten the tail. A split of the starving devices per rail, tried as a diagnosis of the shared nodes, latched the line (no edge past A1), so the shared nodes' own share was not measured.

33.5 Attempt 3, finishers (chain probe). A two-device stack to each supply on each rail, gated by the stage's own input and by the complement output and not starved, at 1 and 3 fins a unit, brings the 40 % plateau to within 13 and 1.3 mV of VDD. df - dr at 40 % still reads +0.51 to -0.99 ps and +0.61 to -0.41 ps, and the stage runs 111 and 95 ps against 124 ps at the same VCTRL, because part of its current is no longer starved and so no longer set by the bias. The runs at 60 % did not reach the measured cycle at that VCTRL. The finishers were not kept, since they remove the tail without removing the memory and take the stage's current away from its bias.

33.6 The shared nodes hold part of the memory (chain probes on the cells of 3bc33f2, tt, 1 GHz, band 4, VCTRL 0.3028 V). 100 fF added on P and on N of every stage, a diagnosis only, slows the stage from 124 to 128 ps and moves df - dr of stage 3 at 40 % duty from -0.74 to -1.14 ps, and 300 fF to -1.80 ps. Cutting their capacitance by sizing does not help: switches of 4 and 3 fins a unit run 143 ps and read up to -1.33 ps at 40 % and +2.12 ps at 60 %, and keepers of 4 fins a unit run 118 ps and read up to -1.26 and +1.45 ps, about as the 6-fin keepers.

33.7 Operating points. At ff the phases bench failed one chain run (0.75 GHz, 60 % duty, second VCTRL) on its operating point, and the tuning bench's sampling trials failed theirs with doubled wires at ff, after dynamic gmin stepping and source stepping. Newton's direct try is what fails, and gmin stepping without it converges on both decks. Fix: a failed operating point of a chain run is tried once more with `option noopiter` (f74f437), and the sampling trials take the same as their second fallback, ahead of source stepping (cea5794, 7e09d91).

33.8 Band sets. A fit of each band's VPRE delay as a fixed load plus the switched weights (bench tuning, ff and ss, 613f032) puts the junction, keeper and tap loads at about 221 fF at ff and 193 fF at ss, beside the drawn 187 fF. The base load was cut to 172 fF, so that band 0 at ss crosses the line in 0.95 ns at VPRE. Three weight sets followed. With 66.5, 136.8, 291.9 and 626.1 fF (bb1fa60) band_reach read 1.129, 1.129 and 1.111 at tt, ss and ff, but 1.087 at ss and -40 C, where the first step is 1.201 against 1.148 at ff. With 61, 133, 285 and 615 fF (7260916) ss and -40 C read 1.103, but ff with the passives at +20 % read 1.091, where the drawn weights grow against the fixed junction load. With 55.5, 119.5, 258 and 556 fF (3bc33f2) every corner and crossing run holds its reach, and band 15 at ff still reaches 1.51 ns, 13 % beyond 1.333 ns. The table below lists that set (bench tuning, 3bc33f2 with the bench of adba465).

| Run | band_reach | band 0 at VPRE | band 15 at VPRE | fout_low | fout_high | band_overlap | early_flip | capture_offset |
|---|---|---|---|---|---|---|---|---|
| tt | 1.157 | 0.579 ns | 2.071 ns | 1.449 GHz | 7.707 GHz | 69.24 % | -0.70 ps | -4.86 ps |
| ss | 1.163 | 0.948 ns | 3.693 ns | 0.799 GHz | 4.966 GHz | 72.36 % | -3.50 ps | -7.62 ps |
| ff | 1.127 | 0.370 ns | 1.172 ns | 2.653 GHz | 11.57 GHz | 63.27 % | -1.27 ps | -3.57 ps |
| tt, doubled wires | 1.157 | 0.580 ns | 2.072 ns | 1.449 GHz | 7.692 GHz | 69.18 % | -0.58 ps | -4.90 ps |
| ss, doubled wires | 1.164 | 0.950 ns | 3.693 ns | 0.799 GHz | 4.955 GHz | 72.49 % | +0.08 ps | -7.69 ps |
| ff, doubled wires | 1.127 | 0.370 ns | 1.172 ns | 2.652 GHz | 11.55 GHz | 63.21 % | -1.09 ps | -3.49 ps |
| ss, -40 C | 1.119 | 0.759 ns | 3.004 ns | 1.017 GHz | 5.957 GHz | 64.98 % | +0.24 ps | -5.61 ps |
| ff, 125 C, 0.665 V | 1.143 | 0.513 ns | 1.609 ns | 1.912 GHz | 8.934 GHz | 72.31 % | -2.66 ps | -5.09 ps |
| tt, passives -20 % | 1.167 | 0.524 ns | 1.706 ns | 1.759 GHz | 8.527 GHz | 71.17 % | -2.62 ps | -4.84 ps |
| tt, passives +20 % | 1.145 | 0.635 ns | 2.437 ns | 1.231 GHz | 7.036 GHz | 66.85 % | -1.81 ps | -4.95 ps |
| ss, passives -20 % | 1.187 | 0.779 ns | 2.580 ns | 1.143 GHz | 6.037 GHz | 76.15 % | -2.88 ps | -7.38 ps |
| ff, passives +20 % | 1.106 | 0.446 ns | 1.668 ns | 1.863 GHz | 9.603 GHz | 57.96 % | -0.60 ps | -3.63 ps |

Every row of the tuning bench is met at tt, ss and ff with single and doubled wires. At the crossings only bias_match misses, at ss with the passives at -20 % (5.41 % against 5 %, as in revision 2), which belongs to the replica bias. With doubled wires band 0 at ss moves by 2 ps, so the wire loads no longer take the bands' room. Sixteen bands cover the range, and the band code stays at four bits. The ranges were run through `signoff sim` with `--at` one crossing at a time, not through `make crossings`, so the table of section 18 is not rewritten. With doubled wires three crossings were run as well. ff with the passives at +20 % reads band_reach 1.107 and ff at 125 C and 0.665 V reads 1.143, with every row met. ss at -40 C prints band_reach 1.120 and band 0 at 0.761 ns, and then stops at the sampling check, where trial 1's operating point fails at VBN with every fallback of 33.7 and with more source steps, a lower gmin or more iterations tried by hand.

33.9 With doubled wires at ss the tuning bench stopped at the sampling check, because trial 6 of the EARLY search landed in the sampler's aperture and EARLY read 0.21 V at the reading, 0.15 T after CAPTURE. Fix: such a trial runs once more and is read 0.40 T after CAPTURE (adba465), where it read a rail.

33.10 The phases bench on the cells of 3bc33f2 (bench of adba465, single wires) reads the figures below. Stages 2 to 8 hold df - dr within 1.63 ps, and stage 1 carries -5.0 to -6.4 ps from refsplit's LINT inverter, which is most of what remains of the spacing error. combiner_skew reads 1.41 ps at ss against 1 ps, and it read 1.44 ps there on the cells of 613f032 as well, against 0.71 ps in revision 2. It comes with the scaled mixer's output edge. Single chain runs by hand (ss, 1 GHz, 50 %, band 0, VCTRL 0.2826 V) read 1.14 ps on the cells of 6cebf87 without keepers and 1.41 ps on those of 3bc33f2, and 0.50 ps with the mixers' output inverters put back to revision 2's 2 fins, while 42 or 84 fins at 20 or 40 nm read 1.33 to 1.41 ps. The combiner's set and reset paths part once its inputs are sharp, and the mixer's output inverter keeps its 84 instances for matching, so the combiner's skew is left to the combiner.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_cycle | 2.30 % | 2.87 % | 1.90 % |
| tap_spacing | 6.40 ps | 8.54 ps | 4.79 ps |
| stage_df_dr, stage 1 | -5.46 ps | -6.35 ps | -4.98 ps |
| stage_df_dr, worst of stages 2 to 8 | 1.43 ps | 1.63 ps | 1.41 ps |
| mixer_gain, deviation | 0.031 | 0.033 | 0.016 |
| combiner_skew | 0.56 ps | 1.41 ps | 0.22 ps |
| buffer_skew | 0.26 ps | 0.46 ps | 0.13 ps |
| bands kept at 0.75 and 1.0 GHz | 7, 4 | 2, 0 | 15, 11 |

With doubled wires (configuration dllx4_wire2x, bench phases, same cells) the bench reads duty 2.24, 3.49 and 1.79 % and spacing 6.41, 8.46 and 5.09 ps at tt, ss and ff, with stages 2 to 8 within 1.43, 1.63 and 1.41 ps as with single wires. combiner_skew reads 1.13, 3.14 and 0.44 ps there, and buffer_skew 0.69, 0.11 and 0.29 ps, so at ss the combiner's skew takes the duty error over 3 %.

Open points. stage_df_dr misses at every corner. Keepers alone leave about 0.8 ps a stage per 10 % of duty away from 50 %, from the rails' tail through the shared starving devices, and stage 1 waits for refsplit's matched paths. The mismatch bench was not run on these cells.

The runs of this section and their CPU time are listed below. Other benches ran on the machine beside them, which raised the CPU time of the same run by up to about 30 %. A tuning run that stopped at the sampling check printed no cpu_s.

| Run | Commit of the cells | cpu_s |
|---|---|---|
| phases, tt | 6cebf87 | 259.3 |
| phases, tt, ss | 613f032 | 217.1, 295.6 |
| tuning, ff; doubled wires, ff | bb1fa60 | 116.7; 108.0 |
| tuning, tt, ss (bench of 68bc338) | bb1fa60 | 117.8, 94.4 |
| phases, tt, ss, ff | bb1fa60 | 144.1, 184.0, 169.3 |
| tuning with doubled wires, tt, ff | bb1fa60 | 107.8, 124.2 |
| tuning at ss -40 C, ff 125 C, tt passives -20 %, +20 % | bb1fa60 | 129.3, 88.4, 117.2, 109.3 |
| tuning, tt, ss, ff | 7260916 | 107.9, 83.2, 134.2 |
| tuning with doubled wires, tt, ff | 7260916 | 114.3, 157.2 |
| phases, tt, ss, ff | 7260916 | 184.1, 240.6, 210.4 |
| tuning at ss -40 C, ff 125 C, tt passives -20 %, +20 %, ss -20 %, ff +20 % | 7260916 | 92.3, 103.3, 140.9, 103.8, 84.8, 83.9 |
| tuning, tt, ss, ff | 3bc33f2 | 111.7, 97.2, 96.3 |
| tuning with doubled wires, tt, ss, ff | 3bc33f2 | 101.5, 91.6, 84.8 |
| phases, tt, ss, ff | 3bc33f2 | 190.8, 200.2, 222.9 |
| phases with doubled wires, tt, ss, ff | 3bc33f2 | 167.2, 180.0, 211.8 |
| tuning at the six crossings, as in the table of 33.8 | 3bc33f2 | 97.0, 62.9, 85.2, 99.5, 73.3, 114.5 |
| tuning with doubled wires at ff passives +20 %, ff 125 C (ss -40 C stopped) | 3bc33f2 | 115.0, 73.9 |
| chain probes by hand, 14 and 12 runs | 613f032, 3bc33f2 | about 240 and 120 in all (wall time) |
| single sampling and chain decks by hand, operating-point trials, 9 runs | 613f032, bb1fa60 | about 150 in all (wall time) |
| combiner chain runs by hand, 6 runs | 6cebf87, 3bc33f2 | about 250 in all (wall time) |

## 34. Symmetric reference split

refsplit now drives LINT and LINC from two launch gates of one structure, each followed by one 4-fin inverter (168 one-fin instances). The CKT gate pulls its output down through a stack of the clock and the step or mode, and the CKC gate is its dual, with every NMOS a PMOS and the step and mode taken in their complements, so that after the two clocks a REF edge reaches LINT and LINC through the same number and kind of stages. A single-ended REF cannot give the complement with equal counts, so the clocks part at R2 of the REF taper: CKT is two inverters from R2 (24 and 72 fins) and CKC one (32 fins up, 33 down), sized so that the clocks meet. CALSEL and STEP pass transmission-gate latches that are open while REF is low, a 2-fin keeper from each line input holds its gate in calibration, and MSTEP low flushes the line at once. The capture gates copy the launch gates in calibration, and their inverters drive the capture path's stage 0 copy on CAPT and CAPC as LINT and LINC drive stage 0, so the capture path lost its input inverter and the top its CAPRAW net. REFC and its pass gate are gone, the capture sample passes a transmission gate, and REFT is a 3-fin inverter on CKC. The REF pin sees the 3-fin inverter NT1, 0.48 fF at tt with its 0.15 fF wire (0.47 fF at ss and 0.50 fF at ff), from the charge drawn over one rising edge in the deck of table 34a. The cell holds 80 transistors against 53, and the loop deck 554 against 527 on the baseline (the loop bench's device count at tt, commits 939623b and 6cebf87 with bc2700b); the loop_standby deck counts 530.

Table 34a lists the edges at the line inputs on commit 939623b, from a copy of the calibration-step deck with CALSEL and STEP held low and REF at 1 GHz through 1 kOhm, run by hand with a 1 ps step, the tt lock point (band 3, 0.2738 V) at every corner and edges at VDD/2. The skew is LINT's edge less LINC's at each REF edge.

| Corner | CKT less CKC, REF rise and fall | LINT less LINC, REF rise and fall | REF to LINT, rise and fall |
|---|---|---|---|
| tt | +2.57, +2.83 ps | -0.27, -0.02 ps | 57.3, 58.5 ps |
| ss | +4.00, +4.00 ps | +0.40, +0.26 ps | 77.1, 79.1 ps |
| ff | +1.44, +2.11 ps | -0.72, -0.02 ps | 43.9, 44.6 ps |

The calibration rows of the tuning bench stay met (schematic transistors, bench tuning). Every other tuning row is met as well, except band_reach at ff (1.0786 against 1.1), which the stage deck makes without refsplit.

| Commit | Corner | early_flip | half-bracket | capture_match |
|---|---|---|---|---|
| 52fccfb | tt | -0.83 ps | 0.42 ps | -4.29 ps |
| 52fccfb | ss | -1.21 ps | 0.80 ps | -5.69 ps |
| 52fccfb | ff | -1.32 ps | 0.67 ps | -4.40 ps |
| 939623b | tt | -0.82 ps | 0.42 ps | -4.23 ps |
| 939623b | ss | -1.21 ps | 0.80 ps | -5.67 ps |
| 939623b | ff | -1.32 ps | 0.67 ps | -4.40 ps |

34.1 The tuning bench stopped at its first sampling trial on the scaled baseline (6cebf87, tt), with EARLY at 0.487 V where it is read. Cause: EARLY and HALFEARLY carried the line's tapload, now 84 and 84 fins, on the sampler's 2-fin outputs, so EARLY rose over about 100 ps and still stood mid-rail 150 ps after CAPTURE. The capture timing had not moved, since CAPTURE came 37.4 ps after FBB in that trial (a line delay of 958.6 ps) and 3.9 ps before REFB plus T. Fix (bc2700b): REFT, REFC and the sampler's outputs take a 2-fin inverter, the divider's and the logic's inputs, as before the scaling. The bench then met every row at tt, with early_flip +0.91 ps (half-bracket 1.95 ps) and capture_match -3.83 ps. The timing bench still loads EARLY, HALFEARLY, INWIN, REFB and FBB with tapbuf, whose input is scaled by 42 as well; it was not run here.

34.2 In the first symmetric cut (6d3bef8) the 1-fin ONCE gate charged the capture sample, about 250 fins of gate, through its switch, which did not settle within the low half of REF at ss. The tuning bench read capture_match +11.17 ps and early_flip +14.23 ps at ss (missed, on a build of that cut with the CKC inverter at 40 and 30 fins). Fix (0648aa0): the switch drives one small gate, and two inverters drive CAPSB and CAPS.

34.3 The calibration-step deck found no operating point at ff with rshunt 1e10, with NaN on every node, and the baseline's refsplit failed there the same way (the deck run by hand with each netlist). Fix (0648aa0): rshunt 1e9 in that deck, which puts at most 0.74 nA on a node.

34.4 The phases decks at ff found no operating point on three builds in turn. Clocked hold stacks (0648aa0, the held-REF run in band 4), clocked flush stacks (b412a25, at tt as well, at 0.75 GHz and 60 % duty) and the capture stacks (52fccfb, band 14) each held nodes between two off devices, and taking away any one group let the operating point converge. Fixes: keepers in place of the hold stacks (b412a25), the flush through the mode and the step alone (52fccfb), and a 1-fin device on each capture stack node, open while REF is low (939623b). On 939623b the band run at ff (band 10) still fails, and with any one of four small groups of refsplit's devices taken away it converges, as it does with rshunt 1e9, while the chain run at 1 GHz and 50 % then fails with 1e9 and converges with 1e10. The operating point at ff is marginal in the scaled line's decks. Open: the phases bench at ff on 939623b, and a start that converges at every corner (the decks are the phases bench's own).

34.5 Stage 1's df - dr at 50 % duty does not come from refsplit. With LINT and LINC within 0.72 ps at every edge, the phases bench on 52fccfb reads stage 1 at -2.5 and -3.5 ps at tt (0.75 and 1.0 GHz) and -3.5 and -4.5 ps at ss, and the chain deck of the phases bench, run by hand on 939623b at 1 GHz with the corner's band and lock VCTRL from the tuning bench, reads -3.41, -4.01 and -1.51 ps at tt, ss and ff. Stages 2 to 4 alternate in sign and decay (+1.74, -0.89 and +0.82 ps at tt), so stage 0, driven by full-swing edges, leaves its two rails unequal, and each later stage passes on about half of the difference. A deliberate skew that alternates with the REF edge trims it. On the build of 6d3bef8, the CKC inverter at 40 fins up and 30 down put LINT 2.46 ps ahead of LINC at the rise and behind it at the fall, and stage 1 read -0.89, -0.73 and +0.54 ps at tt, ss and ff (chain deck by hand), against -3.59, -4.06 and -1.65 ps with the edges matched. That is -0.54 ps of stage 1 for each ps of the rise skew less the fall skew at tt, and a single setting leaves about 0.7 ps at tt and ff with 2.6 ps of skew. Line drivers of half the size read -4.32 ps at tt with the rise skew 1.09 ps above the fall skew, so slower edges do not help. The trim was not kept, because it would set refsplit against stage 0's present balance, which the stage's own work moves, and it still misses 0.3 ps at two corners. The stage_df_dr row is missed in any case on the 40 and 60 % duty cases (6.19 ps at tt, 8.46 ps at ss, bench phases, 52fccfb).

34.6 `make loop-standby` (bench loop_standby, tt, 939623b, 530 transistors) reads a first error of -0.13 ps after the release, where 25.9 read +140.4 ps, relocks at cycle 2 and reads LOCKED at 20 cycles, with -0.39 ps at the end. CALSEL now passes a latch that is open while REF is low, so the release moves the line at the next REF edge and not at once.

34.7 The loop bench at tt (05155ee, whose cell equals 939623b's) locks with a static phase error of 0.033 ps, power 9.21 mW, model agreement 12.57 %, loop_duty 0.23 % and loop_spacing 0.62 ps, and every loop row is met but loop_devices (554 against 500, on the pending list at 515 before the scaling).

34.8 CAPTURE leads REFB plus T by 4.2 to 5.7 ps (capture_match above), while the line inputs and CAPT and CAPC leave gates of equal size with equal loads. Its cause was not traced.

CPU times, each as printed by its bench (cpu_s). The tuning bench took 145.1 s at tt on bc2700b, 153.4 s at tt on 6d3bef8, 189.8, 138.2 and 106.2 s at tt, ss and ff on 0648aa0, 160.9, 98.3 and 167.0 s on b412a25, 131.6, 101.5 and 97.5 s on 52fccfb and 138.5, 84.7 and 80.9 s on 939623b, with 105.6 s at ss on the trimmed build of 34.2; the baseline's run at tt and a trimmed run at ff stopped before printing theirs. The phases bench took 210.4 s at tt on 6d3bef8, 218.7 and 295.8 s at tt and ss on 0648aa0 and 223.6 and 258.2 s at tt and ss on 52fccfb; its runs at ff and the run at tt on b412a25 stopped at an operating point (34.4), and two runs at ss and ff on b412a25 were stopped by hand. loop_standby took 372.1 s and the loop bench 450.0 s at tt. The decks run by hand (table 34a's deck, the chain deck and the operating-point checks, about 60 runs of 5 to 40 s) took about 15 CPU minutes in all. CI gains no bench, and the loop deck's 27 more transistors lengthen its runs by about 5 %.

## 35. Replica bias for the scaled line

The scaled line (6cebf87) hangs 42 times revision 2's gate load on VBP and VBN, 1386 fins of starving PMOS and 924 of starving NMOS in eleven stages, and the mechanical baseline scaled the bias's CF (1.68 pF on VBN) and CC (0.84 pF on VBP) with it. This section takes both capacitors out, sets the replica loop's compensation without a capacitor to a rail, and adds the pole from VCTRL to the bias to the model bench. Every figure is from schematic transistors unless it is named a model figure.

A new deck, `benches/model_pole.sp`, steps VCTRL by 5 mV up and back down at one level with the replica bias driving the gate load of eleven real stages held still. The model bench runs it at the window's ends and at VPRE, and `dllx4.blocks.step_response` reads the -3 dB frequency of each response as the ratio of the Fourier sums of the response's and the drive's increments, and the overshoot. The lowest of the twelve poles (VBP and VBN, up and down, three levels) is the bias pole, and row bias_pole holds it at 10 times the corner's highest loop bandwidth or more.

35.1 The baseline's pole was too low. With CF and CC the model bench reads a bias pole of 174 MHz at tt (VBP at VCTRL 0.45 V; 256 MHz at VPRE, and 374 MHz to VBN), 5.06 times the highest loop bandwidth against at least 10 (bench model at tt on 8941079's cells with the baseline's bias put back by hand, CF, CC and the 40 nm mirror). Cause: CC divides the pole of VBP, a high-impedance amplifier output, and CF that of the follower. Fix: CF and CC removed.

35.2 Without any capacitor the replica loop rang at the window's slow end. The step read 17 to 23 % overshoot with one undershoot at VCTRL 0.20 V (tt, ss, ff, deck by hand on a copy of e5a7723's cell without its Miller capacitor) and an AC peaking of 1.21, 1.36 and 1.10. Cause: the loop through the amplifier, VBP, the replica PMOS and M has its second pole at M, which moves down with the replica's current at low VCTRL. Fix: a Miller capacitor from VBP to M, which splits the two poles and adds nothing to ground. AC peaking at ss and 0.20 V fell to 1.24, 1.08 and 1.03 with 5, 20 and 30 fF.

35.3 Halving the amplifier's mirror (126 instances) to lift its pole raised bias_match at ss from 4.94 to 5.59 % (tuning_bias deck by hand). Cause: at ss and VCTRL 0.45 V VBP sits at 0.073 V, the mirror's output device leaves saturation, the amplifier's gain falls to about 10 and M drifts from 0.334 to 0.311 V over the window against REF at 0.326 V. An 80 nm mirror read 6.16 %, and wider mirrors 4.60 % (378 instances) and 4.37 % (504) with more peaking. Fix: 252 instances at 20 nm, which read 2.68, 4.60 and 1.96 % at tt, ss and ff.

35.4 The Miller capacitor alone left a step overshoot of 7.0 and 8.0 % (up and down) at ss and 0.20 V with 30 fF (bench model, 67d68d0). Larger capacitors traded the overshoot against the pole at 0.45 V, 5.5 % with 40 fF, 4.5 % with 50 fF (413 MHz) and 3.1 % with 80 fF (369 MHz), because the capacitor also passes M's fast step straight to VBP. Fix: 1.2 kOhm in series with 40 fF, which read 2.4 and 3.4 % at 435 MHz (ss). Larger resistors overshoot again (3.2 kOhm 7.8 %, 6.4 kOhm with 30 fF 12.7 %).

The capacitor is a compensation capacitor and not a decoupling one. It joins VBP to M, so it charges only with the difference of the two nodes, and it costs the pole at 0.45 V 4 % at ss (453 to 435 MHz), where the baseline's 0.84 pF to ground held it at 163 MHz at tt.

35.5 The kicks of the stages' edges on VBP and VBN no longer die between edges. The phases chain deck run by hand at tt (1 GHz, 40 % duty, band 3, VCTRL 0.2567 V, cells of 8941079, and the same cells with the baseline's CF, CC and 40 nm mirror) reads the ripple below over the last period. The bias pole (0.2 to 0.4 ns) is slower than the 62 ps between the line's edges, so the kicks sum to a ripple that repeats every period. Doubling the amplifier's tail current (RT 476 Ohm) left the VBP ripple at 10.5 mV, so the ripple is the kick's charge on the gate load and not the loop's slowness. The mean df - dr over the eight stages moves from -3.10 to -3.16 ps, while single stages move by up to 1.6 ps. A single line edge launched into the eleven still stages of the pole deck by hand (VPRE, band 0, 15 ps edge into stage 0) shows one kick. On 8941079 VBP peaks 7.4, 7.6 and 7.9 mV and VBN 5.3, 5.1 and 5.3 mV at tt, ss and ff, and both are back within 10 % of their peak 0.98, 1.52 and 0.65 ns after the launch. With the baseline's capacitors VBP peaked 1.9, 1.5 and 2.8 mV and took 1.82, 2.79 and 1.08 ns. The kicks are four times larger without decoupling and die twice as fast, but neither dies within the 62 to 83 ps between the line's edges. Without decoupling this ripple stays, and df - dr is measured with it in the phases bench.

| Figure | CF and CC (baseline) | No decoupling (8941079) | No decoupling (ac2a630) |
|---|---|---|---|
| VBP ripple | 2.04 mV | 10.65 mV | 10.56 mV |
| VBN ripple | 0.71 mV | 6.59 mV | 6.70 mV |
| VBP at rising less at falling A-tap crossings | -0.023 mV | -0.033 mV | -0.059 mV |
| df - dr of stages 1 to 8 | -7.10 -0.22 -3.66 -1.49 -3.38 -3.05 -3.29 -2.53 ps | -8.37 -0.50 -2.53 -1.59 -4.96 -3.68 -2.56 -1.09 ps | -8.00 -0.72 -2.50 -1.01 -5.01 -4.09 -2.89 -0.75 ps |

The model bench reads the figures below on 8941079 (bench model, block simulations and model). With the baseline's bias put back (35.1) it read at tt K 0.1697 at 1 GHz and 0.123 to 0.210 over the spans, pump current 18.42 uA, bandwidth_low 21.48 MHz, bandwidth_high 34.33 MHz (the slow pole peaks the response), lock_time 68 cycles, random_jitter 0.813 ps with 0.786 ps from the bias, and 2.248 mA of bias current, so the bias change moves K and the pump current by under 1 %. K is the loop gain per cycle over the band spans of the reference range and at the 1 GHz lock point. The pump current follows the unscaled ICP copy, 45.0 uA against a rail copy's 45.04 uA at VPRE at tt (tuning bench), so the pump and K are those of the scaled line and not of the bias.

| Figure | tt | ss | ff |
|---|---|---|---|
| bias_pole | 568 MHz | 433 MHz | 818 MHz |
| bias_pole ratio to bandwidth_high | 18.2 | 24.6 | 17.9 |
| pole at VPRE, VBP | 924 MHz | 754 MHz | 1155 MHz |
| pole, VBN, lowest | 4838 MHz | 3816 MHz | 6321 MHz |
| step overshoot, worst | 1.7 % | 3.4 % | 1.4 % |
| bias current at VPRE | 2.249 mA | 1.391 mA | 3.479 mA |
| bias power at VPRE | 1.57 mW | 0.92 mW | 2.56 mW |
| K, lowest and highest | 0.122, 0.209 | 0.084, 0.132 | 0.166, 0.301 |
| K at 1 GHz | 0.169 | 0.098 | 0.196 |
| pump current at 1 GHz lock, up | 18.42 uA | 10.75 uA | 32.40 uA |
| bandwidth_low | 20.04 MHz | 13.13 MHz | 27.27 MHz |
| bandwidth_high | 31.24 MHz | 17.61 MHz | 45.74 MHz |
| lock_time | 72 cycles | 100 cycles | 72 cycles |
| random_jitter | 0.870 ps | 1.143 ps | 0.593 ps |
| of it the bias through the loop | 0.845 ps | 1.086 ps | 0.578 ps |

The tuning bench on 8941079 reads bias_match 2.68, 4.60 and 1.96 % and VPRE 0.3250, 0.3088 and 0.3412 V at tt, ss and ff, and lock VCTRL 0.312 and 0.276 V (0.75 and 1.0 GHz) at tt. It stops at its band-search sampling check (EARLY at 0.487 V at tt, 0.342 V at ss), as on the baseline, before it prints its later figures and cpu_s.

35.6 The loop bench at tt on c75136c stops at its operating point (singular matrix at xcore.xpfd.npfs, then gmin and source stepping fail) after its block simulations, so model_agreement and the closed loop without decoupling were not read. The loop deck run by hand with the baseline's bias put back stops in the same way, so the failure is not the bias's.

35.7 The bias's noise through the loop read 0.85, 1.09 and 0.58 ps of the random jitter estimate at tt, ss and ff on 8941079, against the 0.25 ps that the plan gives the bias and pump (0.79 ps at tt with the baseline's capacitors). A .noise run from VCTRL to VBP with the line's gate load (pole deck by hand, tt, VCTRL 0.26 V, 1 to 375 MHz) put 0.357 mV on VCTRL, of which 0.34 mV came from the thermal noise of the REF divider (100 kOhm seen from REF) and 0.088 mV from the VPRE divider through the follower load's gate. Fix: 1 pF on REF and 100 kOhm with 1 pF between VPRE and the follower load's gate, both low-passes at 1.6 MHz, which took the figure to 0.148 mV. Neither node carries VCTRL's signal, so neither is a decoupling capacitor on the bias nets.

35.8 The first REF capacitor went to VSS (4fd131a), and the replica loop rang again. The model bench read a pole of 1037 MHz with 15.6 % overshoot at tt and 861 MHz with 17.5 % at ss. Cause: REF had followed the tail at high frequency through the input device's gate capacitance and its 100 kOhm, which halved the amplifier's gain above a few hundred MHz; held to VSS, the full gain reached 1 GHz. Larger Miller capacitors did not damp it (160 fF with 1.2 kOhm 12.5 % at ss, 200 fF alone 6.9 % at 470 MHz). Fix: the capacitor from REF to the tail T, which filters the divider's noise against the pair's common source and keeps the old high-frequency gain. With it 40 fF gave 0.9 % overshoot at 450 MHz (tt), and 30 fF, kept, gives 3.8 % at 475 MHz. A 1.36 times larger tail current (RT 700 Ohm) with 60 fF reached 528 MHz or more at every corner with 3.1 % overshoot, but bias_match at ss rose to 4.94 %, so the tail stays at 952 Ohm.

The final figures are those below (bench model on ac2a630, block simulations and model; bias_match from the tuning bench on ac2a630, which again stops at its sampling check after printing it, with VPRE 0.3250, 0.3088 and 0.3413 V and ICP 45.02, 25.74 and 71.44 uA against a rail copy's 45.04, 25.75 and 71.48 uA at VPRE).

| Figure | tt | ss | ff |
|---|---|---|---|
| bias_pole | 475 MHz | 535 MHz | 576 MHz |
| bias_pole ratio to bandwidth_high | 15.2 | 30.4 | 12.5 |
| pole at VPRE, VBP | 733 MHz | 672 MHz | 830 MHz |
| pole, VBN, lowest | 5176 MHz | 4087 MHz | 6754 MHz |
| step overshoot, worst | 0.5 % | 3.8 % | 0.1 % |
| bias current at VPRE | 2.249 mA | 1.390 mA | 3.479 mA |
| bias power at VPRE | 1.57 mW | 0.92 mW | 2.56 mW |
| K, lowest and highest | 0.122, 0.209 | 0.084, 0.132 | 0.166, 0.301 |
| K at 1 GHz | 0.169 | 0.098 | 0.196 |
| pump current at 1 GHz lock, up | 18.42 uA | 10.75 uA | 32.41 uA |
| bandwidth_low | 20.13 MHz | 13.13 MHz | 27.36 MHz |
| bandwidth_high | 31.38 MHz | 17.56 MHz | 45.91 MHz |
| lock_time | 72 cycles | 100 cycles | 72 cycles |
| random_jitter | 0.376 ps | 0.543 ps | 0.255 ps |
| of it the bias through the loop | 0.312 ps | 0.411 ps | 0.219 ps |
| bias_match | 2.68 % | 4.60 % | 1.96 % |

The model now follows VCTRL into the line through the bias pole: `dllx4.model.step_loop` moves the level that the line sees by 1 - exp(-2 pi f T) of its distance to VCTRL each period, and the bandwidth and the jitter's high-pass take the loop K (1 - a) z / ((z - 1)(z - a)). The lag is 0.006 to 0.066 at these poles from 0.75 to 1.0 GHz, and the model rows moved by under 1 % with it (bandwidth_high 31.06 MHz at tt without the pole in the model, e5a7723, and 31.19 MHz with it, 67d68d0, on the same cells; lock_time 72 cycles in both). The plant of the logic bench takes the bias as settled, and the stored parameter sets in `dllx4/params` were not generated again, so they hold no pole.

Open points. The bias's share of the random jitter estimate, 0.31, 0.41 and 0.22 ps, is still above the 0.25 ps of the plan at tt and ss. The ripple of 35.5 stays on the bias nets. REF and the follower load's gate take about 0.5 us to settle after power is applied, which no bench here covers, since every deck starts from its operating point. The pole at ff, 12.5 times the highest loop bandwidth, has the least room. bias_match at ss keeps 0.4 % to its limit, set by the amplifier's gain with VBP near 0.07 V.

The pole runs add about 21 CPU s a corner to the model and loop benches (7 s a level at tt), about 4 CPU minutes over both configurations. CPU time of the runs of this section is listed below.

| Run | Corner | cpu_s |
|---|---|---|
| model, e5a7723 | tt | 131.0 |
| model, 67d68d0 | tt, ss, ff | 156.4, 155.7, 173.0 |
| model, 8941079 | tt, ss, ff | 164.7, 128.5, 178.3 |
| model, 8941079 with the baseline's bias, two failed runs (pole hold too short, repeated time point) before it | tt | 202.8 |
| model, 4fd131a | tt, ss | 146.6, 133.0 (ff stopped by hand) |
| model, ac2a630 | tt, ss, ff | 136.1, 125.8, 179.9 |
| tuning, 8941079 (stops before cpu_s) | tt, ss, ff | not printed |
| tuning, ac2a630 (stops before cpu_s) | tt, ss, ff | not printed |
| loop, c75136c (stops before cpu_s) | tt | not printed |
| loop deck by hand to its operating point, two runs | tt | about 120 (wall, both together) |
| pole, tuning_bias, AC and noise decks by hand, about 200 runs | tt, ss, ff | about 1500 (user time) |
| phases chain deck by hand, 7 runs | tt | about 130 (user time) |
| single-edge kick deck by hand, 6 runs | tt, ss, ff | about 45 (user time) |

## 36. Instances, power by block and bench budgets

This section covers the mismatch credit of the scaled cells, the power of the loop by block, the loop deck's device count and the pump bench's CPU time, all on the mechanical baseline that scales the line by 42 (commit 6cebf87 and the commits of this section on top of it). Every figure below is the baseline's and not the final design's, since the stage, refsplit and the bias are being changed beside this work.

36.1 The mismatch bench took a device's instance count from a table of its own (SPLIT_DEVICES, 1 to 20 a device), which the drawn cells no longer follow. Cause: the table was written for revision 2's cells, and with one-fin instances it credited the phase mixer's inputs with 3 and 2 where the cell draws 126 and 84, and the outbuf's output stage with 20 where it draws one device. Fix: the table is gone, and a device is credited with exactly the instances of its cell in `build/netlist/split`, where xschem writes each one-fin instance NAME[k] as a device. A drawn cell is taken only where merging it gives the simulated cell line for line, so a stale split netlist fails the bench, and a device that no drawn cell holds (the tap loads and the capture inverter of `spice/delayline.spice`, the top's copies, every unscaled device) is drawn once whatever its fins. A merged device takes the mean of its instances' draws, 10 mV over the square root of N. `tests/test_instance_credit.py` reads the merged and drawn netlists and fails where the bench would credit a device with more instances than its drawn cell holds. The phases chain holds 434 devices, which stand for 39547 drawn instances.

36.2 The instance counts read back as one for every device under signoff. Cause: the merged netlists mark each group with a comment `* instances NAME N`, and signoff hands a bench the cells without their comments. Fix: the counts come from the drawn netlists, as in 36.1, and not from the comments.

36.3 The split deck could not set the offsets of its instances. Cause: ngspice reads `alter @n.x1.np[1][delvtrand]` as the parameter 1 of device np and fails with "no such device". Fix: the split deck of the check renames each instance NAME[k] to NAME_k, which ngspice alters, and the offsets are named the same way.

36.4 A seeded case of phases_mc found no operating point (seed 2, 1.0 GHz, 40 %, tt), after gmin and source stepping, while the other 15 seeded cases and every nominal case converged. More Newton iterations, more gmin and source steps, gmin of 1e-10 and the gear method each failed on a copy of the deck, and a shunt of 1e8 or 1e9 ohm on every node (the deck has 1e10) converged. Fix: a seed whose operating point fails runs once more with `option rshunt=1e9` ahead of its run, and the search log names it. The nominal 1.0 GHz 40 % case with 1e9 ohm moved its intervals by at most 0.07 ps and its duty by 0.04 % (0.17 ps and 0.13 % with 1e8 ohm), against a pooled interval sigma of about 0.7 ps. A nominal case is never retried.

36.5 Power by block. The loop bench now feeds each block of the analog core from its own supply node through a 0 V source, so that the blocks' powers sum to power_mw by Kirchhoff's law; the bench fails where they differ by more than 0.01 %. `benches/loop.py` writes the run's copy of `spice/dllx4_core.spice` and `spice/mixbank.spice` into its deck with each instance's VDD on its block's node, and a deck run by hand keeps the plain levels and the one total. Every element on VDD must belong to a block, so a block added later fails the bench until it is named. The blocks are the line (the delay line with stage 0, its tap buffers, tap loads and dummy mixer, and the copies of the capture path's inputs), the mixers, the replica bias, refsplit, the detector and pump, the combiner and output buffer, and the rest (the loop filter and the copies of the sampler's, divider's and second buffer's inputs). `tests/test_loop_power.py` runs a known case of resistor blocks through ngspice and reads each block's power within 1e-6 and their sum within 1e-9 of the supply's.

On the baseline the loop deck finds no operating point at tt with either phase of REF (commit a8926e1, `loop.py --band 3 --vctrl 0.18`, both with the deck's rshunt of 1e10 ohm); the unchanged deck of 6cebf87 fails the same way. The power figures below therefore come from a run by hand with rshunt 1e8 ohm (36 cycles from band 3 and 0.18 V, tt, schematic transistors, commit a8926e1). That loop locked with a static error of 2.38 ps, a settling tail of 1.66 ps still in its last 20 cycles and VCTRL at 0.263 V, so the figures are those near lock and not the bench's.

| Block | Power |
|---|---|
| line, stage 0 and the capture copies | 7.231 mW |
| phase mixers | 0.296 mW |
| replica bias | 1.386 mW |
| refsplit | 0.135 mW |
| detector and pump | 0.083 mW |
| combiner and output buffer | 0.072 mW |
| rest | 0.002 mW |
| total, power_mw | 9.206 mW |

The bias draws 1.39 mW, within the 2 mW that revision 3 allows it (1.7 mW estimated), and the line 79 % of the total. The whole lies within the 10 mW target and the 20 mW row. The run took 300 CPU s (loop_cpu_s).

36.6 The loop deck holds more transistors than the loop_devices row's 500. On the baseline it holds 527: the 515 of 28.8 and the 12 of the throwaway REF and STEP tapers in refsplit. Copies of one kind on one net (the same gate, rail, model and length) now stand as one device of their summed fins and summed junctions, with its drain on one net of its own that carries one wire load. The gate load on each net is unchanged. `dllx4/copies.py` accepts a deck's copies either separate or merged in that way and checks both against the netlists. Two merges on REFB (the sampler's rvt inverter into RC1 and its dummy into RDM, P with P and N with N) and two on FBB (its rvt inputs NFMIP1 with NLMIP1 and NFMIN1 with NLMIN1) save 4 devices, so the deck holds 523 (`loop.devices`, run of 36.5). No other copies share a kind and a net: the slvt pairs on REFB and FBB, the A6B, REFT, CK4 and CK4B pairs and the capture path's rvt and slvt pairs on CAPRAW differ in model or net. Refsplit's dead REFC output (2 devices) and the tapers (12) belong to refsplit's revision. Without the tapers and REFC the deck would hold 509, still 9 over the row, and what is left lies in the cells: the dummy stage XS9 (18 devices) and the dummy mixer XMIX0 (6) of `spice/delayline.spice` load A8, B8, A0 and B0 and drive nothing, and copies of their input transistors would carry the same gate load with about 14 devices fewer. That is a change to the line's level and was not made here.

36.7 The pump bench took 89 to 92 CPU s a corner in the last clean-clone run against its budget of one minute (17). Its transient ran 39 reference cycles, 16 of them large offsets at four VCTRL levels that fed only the pulsed up and down currents, which no row uses. The schedule now runs the large offsets once, at the middle level after the small ones, and keeps two cycles at zero offset at each of the five levels, so that the skew row still sees every level; the deck runs 27 cycles. icp_up_ua, icp_dn_ua and pump_ratio are now read at 0.325 V in place of 0.367 V, and pulse_mismatch_pct at that level alone, so the pulsed -19.8 % at 0.20 V and ss of 30 (22.6 % in the run below) is no longer measured. The rows read as follows before (commit 49a353f) and after (commit a8926e1), both on the baseline.

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pump_match | 0.5561 % | 0.5561 % | 1.1114 % | 1.1114 % | 0.3562 % | 0.3562 % |
| pump_balance | 0.1801 ps | 0.1806 ps | 0.4678 ps | 0.4672 ps | 0.0648 ps | 0.0648 ps |
| pump_skew | 1.0221 ps | 1.0246 ps | 1.4204 ps | 1.3956 ps | 0.8008 ps | 0.8010 ps |
| pump_prearm | 0.000189 fC | 0.000189 fC | 0.000639 fC | 0.000639 fC | 0.000210 fC | 0.000210 fC |
| preset_settled | 0.0184 mV | 0.0184 mV | 0.5426 mV | 0.5426 mV | 0.00098 mV | 0.00098 mV |
| cpu_s | 58.9 | 49.6 | 63.7 | 58.7 | 65.8 | 66.0 |

Every row moves by less than 0.03 ps or not at all. pump_skew misses at tt and ss on the baseline before the change as after it (1.02 and 1.42 ps against 1 ps, and 0.80 ps at ff), where revision 2 read 0.70, 0.95 and 0.45 ps with the same step (31), so the miss comes with the scaled baseline and not with the schedule; its cause was not traced here. The bench's cpu_s fell by 16 % at tt and 8 % at ss and did not fall at ff, where the run shared the machine with the mismatch bench and other work. The pump deck alone at ff, run by hand one after the other from the two run folders, took 47.9 s for 39 cycles and 32.1 s for 27 (ngspice's analysis time, 16629 against 11541 time points), a third less. The rest of the bench is the two preset runs and the held-switch sweep, about 10 s.

36.8 phases_mc with the new credit (tt, 4 seeds, merged decks, commit a6eea8e, one job) reads the baseline's figures below. Seed 2 at 1.0 GHz and 40 % took the retry of 36.4.

| Figure | Value |
|---|---|
| duty_error_pct, worst seed | 5.46 % |
| spacing_error_ps, worst seed | 12.39 ps |
| duty_pooled_pct | 5.73 % |
| spacing_pooled_ps | 13.15 ps |
| duty_nominal_pct | 4.08 % |
| spacing_nominal_ps | 11.09 ps |
| duty_sigma_pct | 0.66 % |
| spacing_sigma_ps at 0.75 and 1.0 GHz | 0.82 and 0.67 ps |
| largest interval sigma (Y8 to Y1 at 0.75 GHz) | 1.13 ps |

The pooled interval sigma of 0.82 ps lies near the 1.0 ps that revision 3 predicts from the square-root law at S = 42, so the credit of one-fin instances gives what the plan assumed. All four rows still miss, bound by the nominal part (4.08 % and 11.09 ps at a span of T), which the stage's keepers and refsplit's revision address. The run with the 1e8 ohm retry (commit 49a353f) read the same figures within 0.002 % and 0.001 ps except seed 2's own case, whose spacing moved from 10.52 to 10.62 ps.

36.9 The check of the merged deck against the fully split one could not run on the whole chain. The phases chain holds 434 devices merged and 39547 split. A case of the fully split deck, cut to its first tenth (0.43 ns of 4.27 ns at 0.75 GHz, operating point included), had used 9.7 CPU minutes without finishing when it was stopped, against 5.0 s for the merged deck over the same time (run by hand at tt, seed 1, on the baseline's netlists). A whole case would therefore take well over an hour. The check now runs on a fixture that still holds one whole interval: the chain with stages 2 and 6 and mixers 1 and 2 drawn as their separate one-fin instances, taken from the drawn netlists, and every other device merged with its mean offset. Interval Y1 to Y2 is made through those four instances (A1 to A2 through stage 2, B5 to B6 through stage 6, and the two mixers that make Y1 and Y2), and the two decks differ in them alone, so that interval's residual is compared between the merged deck and the fixture; the other intervals are logged. The fixture holds 7190 devices.


`make phases-mc-long` ran its 32 seeds at tt (commit 5ade8bd, two jobs, merged decks). Four seeded cases took the retry of 36.4 (seed 2 at 1.0 GHz and 40 %, seed 8 at 0.75 GHz and 60 %, seed 32 at 1.0 GHz and 40 %, seed 19 at 1.0 GHz and 60 %). The worst seed reads 6.26 % of duty and 13.89 ps of spacing, the pooled rows 6.20 % and 13.32 ps, the duty sigma 0.84 % and the pooled interval sigma 0.89 ps at 0.75 GHz and 0.75 ps at 1.0 GHz. The largest interval sigma is the wrap interval Y4 to Y5 at 0.75 GHz, 1.08 ps, as in 21.2. Both fixture runs of that make run then failed. The nominal one found an operating point only by gmin stepping and stopped in the first femtoseconds of its transient ("trouble with node vref#branch") at every step of the halving, and the seeded one found no operating point. Each attempt of the fixture took about 6 CPU minutes. Runs of the check by hand from that run's locks converged for the seeded fixture run with a shunt of 1e9 ohm (commit 7c5033f) and 1e8 ohm (commit 0200900), and never for the nominal fixture run, which found no operating point at either. The check now runs the seeded fixture at 1e8 ohm and takes as its nominal reference the merged deck at the same shunt, which is nominally the same circuit, since the merge sums each group's fins, junction areas and perimeters (commit e8b25e5).


That check by hand (seed 1, 0.75 GHz, 60 %, tt, commit e8b25e5, cpu_s 436.0) does not confirm the merged deck. On interval Y1 to Y2 the merged deck's residual reads +0.82 ps and the fixture's -0.91 ps, 1.73 ps apart (split_interval_ps), against an rms residual of 0.64 ps over the eight intervals. The neighbouring interval Y2 to Y3 moves the other way (-0.77 against +1.08 ps), so Y2 itself lies about 1.8 ps earlier in the fixture. The shunt alone moves the merged nominal's Y1 to Y2 by 0.008 ps (split_shunt_ps). As the fixture's own nominal run never converged, this run cannot tell a nominal difference between one device of N fins and N one-fin devices in the kit's BSIM-CMG cards from the error of taking the mean offset. It stands open; see 36.13 for the run meant to separate them.

36.11 `make phases-mc-long` ended with status 0 although its bench had failed. Cause: the target pipes signoff through tee, whose status make took. Fix: the target exits with signoff's status, as `make loop-standby` does.

36.13 To separate the two causes of 36.9, the fixture was run by hand with every instance at its device's mean offset, which should equal the merged seeded run if the two decks are nominally the same (seed 1, 0.75 GHz, 60 %, tt, 1e8 ohm, commit e8b25e5). Like the nominal fixture it stopped in the first femtoseconds of its transient at every step of the halving, 4, 2 and 1 ps ("trouble with node vband3#branch" and "vref#branch"). Only the seeded fixture with its instances' own offsets ever ran. The question stays open. The kit's cards may take terms per device (contact and gate resistance, fringe capacitance) that do not scale with nfin, which would make the merge inexact; a DC sweep of one nfin=N device against N one-fin devices on each scaled device would show it at far lower cost than the chain.

36.12 Runs of this section and their CPU time, each as printed by its bench (cpu_s) or, for runs by hand, as ngspice's user time.

| Run | Corner | Commit | cpu_s |
|---|---|---|---|
| phases_mc, credit from the comments, stopped when 36.2 was found | tt | aab7f50 | not printed |
| phases_mc, failed at seed 2's operating point (36.4) | tt | 7c4919d | not printed |
| phases_mc, retry at 1e8 ohm | tt | 49a353f | 499.1 |
| phases_mc, retry at 1e9 ohm | tt | a6eea8e | 494.7 |
| pump, before | tt, ss, ff | 49a353f | 58.9, 63.7, 65.8 |
| pump, after | tt, ss, ff | a8926e1 | 49.6, 58.7, 66.0 |
| pump deck alone by hand, 39 and 27 cycles | ff | 49a353f, a8926e1 | 47.9, 32.1 (analysis time) |
| loop by hand, rshunt 1e10, no operating point | tt | a8926e1 | not printed, under a minute |
| loop by hand, rshunt 1e8, 36 cycles | tt | a8926e1 | 300.0 (loop_cpu_s) |
| chain and loop decks by hand for the operating points of 36.4 and 36.5, 10 short runs | tt | | under 10 minutes in all |
| nominal 1.0 GHz 40 % chain with rshunt 1e8 and 1e9 | tt | | 12.0 and about 12 |
| fully split chain, first tenth of a case, stopped | tt | | more than 580 |
| merged chain, first tenth of a case | tt | | 5.0 |
| make phases-mc-long, 32 seeds, fixture runs failed | tt | 5ade8bd | not printed |
| split check by hand, fixture at 1e9 ohm, nominal never converged, stopped | tt | 7c5033f | not printed |
| split check by hand, fixture at 1e8 ohm, nominal never converged, stopped | tt | 0200900 | not printed |
| split check by hand, seeded fixture against the merged nominal at 1e8 ohm | tt | e8b25e5 | 436.0 |
| fixture at the mean offsets by hand, three steps, failed | tt | e8b25e5 | not printed, about 20 minutes |

## 37. Scale of the line

37.1 The line, its capture copy, the tap buffers and tap loads, the mixers, refsplit's line path and the replica bias's line-facing devices are drawn at S = 42 times revision 2's fins, each scaled device as one-fin instances; capacitors are 42 times, resistors a 42nd, wire loads unscaled, and the replica's ICP copy keeps its fins. S comes from revision 2's measured sigmas and the square-root law. With stage and mixers at eight times, one-fin instances, phases_mc read a pooled interval sigma of 2.28 ps and a duty sigma of 1.23 % (21.5, attempt 2), so S = 42 gives about 2.28 x (8/42)^0.5 = 1.00 ps and 0.54 %. Nominal plus 2.5 sigma then stays within 90 % of the limits (4.5 ps and 2.7 %) while the nominal spacing error at a span of T is within 2.0 ps and the nominal duty error within 1.35 %. With the line's df - dr at its 0.3 ps budget the wrap interval's share is about 1.05 ps and the nominal duty error about 1 %, so the smallest S the plan allows is enough, and it costs the least power.

37.2 The decks take each group of one-fin instances as one device of the summed fins, junction areas and perimeters (`dllx4/merge.py`, from the split netlists in build/netlist/split), so every deck keeps its device count and CPU time.

37.3 The merged line's loop gain rose at ff. With the keepers and the new band set the model bench read bandwidth_high 56.0 MHz at ff against 50 MHz, K up to 0.368 on the slow side of a band, and bandwidth_low 12.56 MHz at ss (bench model, tt, ss and ff on 2c6f183, with a filter capacitor of 250 fF). The ratio of the two, 4.46, leaves room inside the 10 to 50 MHz window, so the filter capacitor sets K for both ends. With 280 fF the highest read 48.02 MHz at ff and the bias pole's ratio 9.98 against 10 (model, ff, with the neutralizers of 37.4). With 290 fF the model reads 22.48 to 45.99 MHz at ff, 10.83 to 14.32 MHz at ss and the pole's ratio 10.42 at ff, and the tuning bench meets every row at ss and ff (runs by `signoff sim` on 2c6f183 with the two cell changes, not committed as such). The filter is 290 fF.

37.4 The edges' kicks on the undecoupled bias nets (39.3) are returned by a 5 fF capacitor from VBP to N and one from VBN to P in every stage (times cscale), the change of 39.4. An off device as the capacitor was tried first, an nmos_rvt of 5 fins a unit from VBP to N and a pmos_rvt from VBN to P, since it follows the starving devices' own overlap over the corners where a drawn capacitor follows cscale. On 2c6f183 with a 280 fF filter the phases bench read duty 1.96, 3.04 and 1.68 %, spacing 5.28, 7.08 and 4.33 ps and stage 1 -5.81, -7.64 and -4.88 ps at tt, ss and ff, against 2.83, 3.11 and 2.20 %, 7.72, 10.19 and 6.46 ps without them (39.1, on 3764e26). The off devices' internal nodes have no DC path, and at ff and -40 C the loop deck found no operating point with them, with its singular nodes on those devices (run by hand, band 11, VCTRL 0.30 V). The drawn capacitors replaced them. The loop deck at ff still found no operating point with either phase of REF (37.9). With the drawn capacitors, the band set of 37.7, the combiner of 38 and the detector of 40 the phases bench reads duty 2.35, 2.42 and 1.96 %, spacing 5.20, 6.68 and 4.53 ps, and stage_df_dr 5.20, 10.63 and 3.43 ps, each from stage 1, with stages 2 to 8 within 1.81, 3.40 and 1.12 ps (bench phases at tt, ss and ff on fc310fa with the capacitors, cpu_s 100.3, 119.7 and 104.8).

37.5 Stage 1's static df - dr is the skew that stage 0 leaves between its rails behind refsplit's sharp edges (34.5, 39.5). Two attempts on it were not kept, both run on 2c6f183 with the neutralizers and a 280 fF filter.

| Attempt | duty tt, ss, ff | spacing tt, ss, ff | stage 1 tt, ss, ff | why not kept |
|---|---|---|---|---|
| replica reference at 0.50 VDD in place of 0.49 (tt only, without neutralizers) | 2.66 % | 7.50 ps | -5.97 ps | stage 1 unchanged against -5.97 ps at 0.49 VDD, so the rail skew is not the replica's balance point |
| a lead stage ahead of stage 0, and one ahead of the capture copy, each a stage with tap loads and a dummy mixer | 2.01, 3.59, 1.51 % | 4.85, 8.02, 4.18 ps | +1.92, -3.15, +1.82 ps | better at tt and ff, worse at ss where duty binds; CAPTURE then came 277 ps after its REF edge, past the tuning bench's reading window, and the line gains two stages of power |

37.6 The combiner of section 38 takes out the set path's 1.4 ps lag at ss that had hidden part of the line's wrap error, so with it duty rises by about 0.4 % at tt and 0.7 % at ss (38.7). It is kept, since it holds combiner_skew with doubled wires (0.87 ps at ss against 3.11 ps), and the duty error is the line's to cure.

37.7 The logic bench failed three cases at ff and 0.75 GHz (cold_ff_750, standby_ff_750 and standby_long_ff, no LOCKED within 300 cycles, span 0.874 T) once the parameter sets were made again from the band set of 33.7 (bench logic on 2c6f183 with the cell changes of 37.4). Cause: band 15 crossed the line in 1.166 ns at VPRE at ff, under the 1.333 ns of 0.75 GHz, so the search kept band 15 early and set OUTRANGE, and a lock after OUTRANGE counts as a failed attempt (30). The tuning bench's range rows read the slow end of band 15 and were met, so only the logic bench showed it. Fix: the weights 25 % larger, 69.4, 149.4, 322.5 and 695 fF, with the base load kept at 172 fF so that band 0 at ss stays at 0.97 ns. Band 15 then crosses in 1.39 ns at ff, the search keeps band 14 at 0.75 GHz there (1.333 ns at VPRE), and the logic bench reads 0 failures and 3 listed misses over 47 cases with parameter sets made from this set. band_reach reads 1.132, 1.137 and 1.112 at tt, ss and ff, and 1.083 at ss and -40 C against 1.1, where the set of 33.7 read 1.119. At ff with the passives at +20 % the tuning bench stopped with EARLY bracketed only to +-2.1 ps after 8 trials. Band 15 spans 4.19, 4.57 and 3.70 times band 0 at tt, ss and ff (bench tuning, each corner and the two crossings by `signoff sim`, on c32e96c with the new weights). Sixteen bands thus cover the range at the three corners only with less than the 10 % reach at the crossings, which is the room that a five-bit band code would give back (not built).

37.8 With the wider band set the loops lock nearer VPRE at ff, and K there fell to 0.138 to 0.249 with the 290 fF filter, 22.58 to 37.52 MHz, while ss read 10.86 to 14.50 MHz (bench model, ss and ff, same cells). The filter was set back to 270 fF, which centres the two ends in the window.

37.9 The loop deck at ff found no operating point, by the direct try, gmin stepping or source stepping, with REF high or low (run by hand from band 11 and 0.30 V, on fc310fa with the drawn capacitors of 37.4; the detector's worker met the same on c32e96c). Without the `.ic` on VCTRL, with gmin of 1e-10 or 1e-9, with more iterations, with noopiter alone and with a shunt of 1e9 or 1e8 ohm alone it failed the same way. With REF high, a 1e9 ohm shunt and noopiter, source stepping converged. The loop bench now tries each phase of REF once more that way before it fails, and says so on its error output. A start by `uic` ran, but it starts every node at 0 V, and the bias's 1.6 MHz reference filters would still be charging when the detector is armed, so it was not used. Which node has no stable solution was not found.

37.10 monitor_mc stopped at tt with "the low flag toggles in a bracket run", with single wires as with doubled ones (bench monitor_mc, tt, on 3203fe7, after the output buffer of section 38). A bracket run had landed within the averaged inputs' ripple of the comparator's trip, where its flag toggles and decides nothing. Fix: a bracket end whose flag toggles moves out by the bracket's width, counted as a move like the others. The bench then reads an offset sigma of 0.2773 % and no missed or false flag (tt, single wires) and 0.2771 % with doubled wires.

37.11 With doubled wires at ff the phases bench's chain run at 1.0 GHz and 50 % duty found no operating point, with gmin stepping alone as well (bench phases, dllx4_wire2x, ff, on 623d380). A chain run whose operating point fails twice now takes a 1e9 ohm shunt as well, as the mismatch bench's seeds do (36.4). The bench then reads duty 1.90 % and spacing 4.33 ps there, and 2.29 and 2.51 %, 5.27 and 6.76 ps at tt and ss (cpu_s 107.5, 124.2 and 156.5). The parameter sets of the logic bench were made again on the cells of 3203fe7, and the logic bench reads 0 failures and 3 listed misses over 47 cases.

37.12 Two more attempts on stage 1's skew went to refsplit's output inverters of LINT and LINC and the matching capture drivers (bench phases at tt, ss and ff on 25b43d3 with the change, not kept). At a quarter of their 168 fins a unit stage 1 read -6.31, -12.36 and -4.04 ps and spacing 5.42, 7.07 and 4.46 ps, worse than -5.20, -10.63 and -3.43 ps and 5.20, 6.68 and 4.53 ps; at twice their fins stage 1 read -4.77, -9.77 and -3.16 ps and spacing 5.12, 6.56 and 4.22 ps. Sharper edges into stage 0 shrink the skew, slower ones grow it, unlike what the lead stage of 37.5 suggested, but doubling the drivers buys under 0.15 ps of spacing for twice the load on the launch gates, so neither was kept.

## 38. Combiner and buffer behind the scaled mixers

The mixers' 84-fin output inverters give Y1 to Y8 sharp edges, and behind them the combiner's set path (Yk to CK4 rising) and reset path (Yk to CK4 falling) parted by up to 3.1 ps. This section records the cause, the attempts and the figures. "Probe" means the chain deck `benches/phases_chain.sp` run by hand at 1 GHz and 50 % duty (ss band 0 at VCTRL 0.2826 V, tt band 4 at 0.3007 V, ff band 11 at 0.302 V, spans within 2.7 ps of T; the first ff probes at 0.298 V had +7.4 ps), with the mean set and reset delays over the 1.8 ns after the first 1.4 ns. Every figure is schematic transistors.

38.1 The phases bench on the base of this work (commit 3764e26, main's cells with the bias of ac2a630) reads the figures below, against those of the commit that closes this section (f5c9f48). Spacing is the line's and reads the same on both. combiner_skew is the mean of set less reset over the window, and its sign in the case tables is given here as the worst case's.

| Bench phases, figure | tt | ss | ff | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| combiner_skew, 3764e26 | 0.47 ps | 1.40 ps | 0.23 ps | 1.06 ps | 3.11 ps | 0.68 ps |
| combiner_skew, f5c9f48 | 0.56 ps (-) | 0.09 ps (+) | 1.02 ps (-) | 0.33 ps (-) | 0.87 ps (+) | 0.87 ps (-) |
| buffer_skew, 3764e26 | 0.27 ps | 0.48 ps | 0.15 ps | 0.68 ps | 0.10 ps | 0.29 ps |
| buffer_skew, f5c9f48 | 0.26 ps | 0.26 ps | 0.37 ps | 0.41 ps | 0.36 ps | 0.29 ps |
| duty_cycle, 3764e26 | 2.83 % | 3.11 % | 2.20 % | 2.75 % | 3.75 % | 2.29 % |
| duty_cycle, f5c9f48 | 3.25 % | 3.85 % | 2.37 % | 3.12 % | 3.68 % | 2.62 % |
| tap_spacing, both | 7.72 ps | 10.19 ps | 6.46 ps | 7.72 ps | 10.19 ps | 6.49 ps |

38.2 Cause. The set path is the Yk inverter (NMOS pulls YkB down) and then the PMOS stack, and the reset path is the NMOS stack alone. A rising Yk reaches a rising CK4 through an even number of inversions and a falling CK4 through an odd one, so no single-ended rising-edge combiner can build both paths of the same devices. The old cell balanced the missing inverter with 25 nm NMOS stacks. With both stacks at 20 nm and 3 fins the probe read set less reset of +16.7 ps at ss, +10.5 ps at tt and +6.5 ps at ff, so the length hid a gap of 10 to 17 ps. One fin of pmos_rvt carries 0.89, 0.83 and 0.95 times the current of one fin of nmos_rvt at tt, ss and ff (DC, full gate drive), so the set path, half PMOS, slows at ss against the reset path. YkB carries a wire load that the reset path has no node for, so doubled wires slow the set path too. The probe read +1.39 ps at ss and +2.98 ps at ss with doubled wires on 3764e26, and a chain run of design notes 33.10 read 0.50 ps at ss with the mixers' output inverters at 2 fins.

38.3 Fix. A cross pair of 1-fin inverters between CK4 and CK4B. CK4 now rises on its own PMOS stack and, through the pair, on CK4B's NMOS stack, and falls on its own NMOS stack and, through the pair, on CK4B's PMOS stack. Each edge mixes both paths, so the gap and its drift with corner and wire load reach CK4 in part only. With the pair and the 25 nm stacks the probe read -1.08, -0.91 and -1.36 ps at ss, tt and ff (ff at +7.4 ps span) and -0.67, -0.88 and -0.89 ps with doubled wires, a spread of 0.7 ps against 3.2 ps before, with an offset of its own from the pair's contention. The stacks at 22 nm centre that offset. The stacks keep their length as a trim, so the balance rests on the pair and on the length together.

38.4 Attempts on the combiner, probe figures of set less reset at ss, ss with doubled wires, tt and ff, in ps.

| Attempt | ss | ss, x2 | tt | ff |
|---|---|---|---|---|
| base, 3764e26 | +1.39 | +2.98 | +0.61 | -0.23 (0.298 V) |
| pair 1 fin, stacks 25 nm | -1.08 | -0.67 | -0.91 | -1.36 (0.298 V) |
| pair 2 fins, stacks 25 nm | -1.69 | -1.64 |  |  |
| pair 1 fin at 40 nm, stacks 25 nm | -0.61 | +0.24 | -0.80 | -1.42 (0.298 V) |
| pair 1 fin at 40 nm, stacks 20 nm | +1.71 | +3.13 |  |  |
| pair 1 fin, stacks 20 nm | +0.91 | +1.82 |  |  |
| pair 1 fin, NMOS stacks 3 fins at 20 nm | +11.20 | +14.06 | +7.21 | +4.19 (0.298 V) |
| pair 1 fin, stacks 23 nm | -0.29 | +0.32 | -0.49 | -1.18 (0.298 V) |
| as above, N2 at 4 and a 2-fin inverter on CK4B as clkdiv's load on CK4 | -0.18 | +0.42 | -0.49 | -1.24 (0.298 V) |
| pair 2 fins, stacks 20 nm | no operating point | no operating point | -0.27 | -0.21 |
| pair 1 fin, stacks 22 nm (kept) | +0.07 | +0.82 | -0.34 | -0.45 |
| as kept, Yk inverters 3 fins, stacks 21 nm | -0.10 | +0.47 | -0.49 | -0.72 |
| as kept, Yk inverters 3 fins, stacks 20 nm | +0.31 | +0.98 | -0.28 | -0.63 |
| as kept, PMOS stacks 5 fins, stacks 24 nm | | -14.09 | | |
| as kept, pair of slvt devices | | +1.96 | | +0.13 |

With doubled wires at ff the kept cell read -1.05 ps in the probe, so it spans about 1.9 ps from ss with doubled wires to ff, and the bench reads 0.87 ps at ss with doubled wires and 1.02 ps at ff, 0.02 ps over the limit. The clkdiv load made no difference. A 2-fin pair left the chain's operating point unsolved at ss (timestep too small at the first point), so the pair stays at 1 fin. Larger Yk inverters move the offset and leave the spread, and a pair of slvt devices widened it (-0.41 ps at ff with doubled wires). A stronger PMOS stack moves the set path by far more than its length can take back, at twice the size at ss as at ff.

38.5 Buffer. The pair changes CK4's edges, and with the old outbuf the probe read rise less fall of +2.39 ps at ss, +1.78 ps at tt and +1.49 ps at ff. One fin less in N2 (4) read -0.24, -0.21 and +0.08 ps, but doubled wires moved ss to -0.71 ps, since the 1-fin first stage's wire is a large share of S1's load and its PMOS is the weaker side. A 2-fin first stage cut that move to 0.1 ps but read +0.85 ps at ss against +0.05 ps at ff. Stage 2's PMOS pulls the other way as it grows (with the 1-fin first stage, NP2 and N2 at 5 fins read -5.59 ps at ss and -2.05 ps at ff), so stage 2 went to 5 and 8 fins (+0.30 and +0.36 ps at ss, -0.01 ps at tt with doubled wires and +0.59 ps at ff, with NP4 at 44) and the output PMOS to 46 fins, which reads -0.26 and -0.33 ps at ss, -0.14 and -0.38 ps at tt and +0.40 and +0.21 ps at ff, single and doubled wires. Each fin of N2 moves the skew by about 2 to 2.6 ps, so stage 2 sets the offset only coarsely.

38.6 Kept: the combiner's cross pair NXP1, NXN1, NXP2 and NXN2 at 1 fin and 20 nm, its NMOS stacks at 22 nm, and outbuf at 2 and 2, 5 and 8, 12 and 12, 46 and 34 fins. benches/loop.sp takes outbuf's 2-fin input devices on CK4B. The bench figures are those of 38.1: combiner_skew is met at tt and ss and misses at ff by 0.02 ps, within 0.87 ps with doubled wires, and buffer_skew is met at every corner with both wire loads.

38.7 The duty error grows at tt, ss and ff with single wires and at tt and ff with doubled wires (38.1). Its worst case is REF at 40 % judged at a span 5 ps short (ss, 1 GHz, 3.85 %), and it comes from the line. At ss the interval from Y4 to Y5, where the phases pass from the A line's mixers to the B line's, reads +6.51 ps at 40 % REF duty and -3.64 ps at 60 %, about +1.4 ps on average, and Y8 to Y1 reads -1.75 and +3.06 ps (bench phases, ss, f5c9f48, case table). Each of these intervals is a high time of CK4. The old combiner's set path, 1.4 ps late at ss, and its buffer's 0.48 ps shortened every high time by about 1.9 ps and so offset the line's mean. With the paths balanced the line's own offset reaches the output. A combiner left 1.5 ps late would give back the old duty figures and miss combiner_skew with doubled wires, so that was not done.

38.8 The loop bench at tt on 05053e6 locks with a static error of 0.007 ps, a duty error of 0.61 %, 1.56 ps of spacing and 9.75 mW, and counts 531 transistors against 500, 4 of them the cross pair. The monitor bench at tt meets its rows, with trip points of 53.03 and 47.05 % and no missed or false flag. Neither bench was run on 3764e26, so the pair's share of the power is not known, and the loop and monitor benches were not run at ss or ff, nor phases_mc on these cells.

The runs of this section and their CPU time are listed below. The probe runs ran two side by side.

| Run | Commit of the cells | cpu_s |
|---|---|---|
| phases, tt, ss, ff | 3764e26 | 109.4, 107.0, 152.2 |
| phases with doubled wires, tt, ss, ff | 3764e26 | 119.1, 117.0, 151.3 |
| phases, tt, ss, ff | f5c9f48 | 99.2, 109.2, 158.7 |
| phases with doubled wires, tt, ss, ff | f5c9f48 | 98.2, 111.6, 160.6 |
| chain probes by hand, about 175 runs | 3764e26 and copies of its cells with the changes above | about 12 each, about 35 minutes in all (user time) |
| loop, tt (block runs 95.6 of it) | 05053e6 | 381.8 |
| monitor, tt | 05053e6 | 26.6 |
| DC current of one fin, tt, ss, ff | | under 1 in all |

## 39. Stage memory at scale 42

This section traces df - dr stage by stage on the cells of 3764e26, which hold the stage of 3bc33f2 and the replica bias of ac2a630, and records five attempts on the stage. None of them is kept, so the stage stays as on 3764e26. Every figure is schematic transistors. Bench figures come from `signoff sim` of one bench at one corner. Chain probes are the phases bench's chain deck run by hand with added lines or with edited copies of the merged cells, at tt in band 4 at 1 GHz and VCTRL 0.3021 V (the bench's lock there), at ss in band 2 at 0.75 GHz and 0.2890 V, and at ff in band 11 at 1 GHz and 0.3010 V. A probe reads df - dr as the bench does, on the A taps, and also on the B taps, from the second and the third REF cycle, which agree within 0.07 ps. No edited cell is committed.

39.1 Baseline (3764e26, bench phases). The table below gives the stage_df_dr row, which stage 1 sets at every corner, the worst of stages 2 to 8, and the duty and spacing errors. Stages 2 to 8 read more than the 1.43, 1.63 and 1.41 ps of section 33, which were read before the bias lost its decoupling capacitors, and they now differ from stage to stage even at 50 % duty (+1.2, -1.2 and +1.2 ps for stages 4, 6 and 8 at tt and 1 GHz).

| Corner | stage_df_dr | Stages 2 to 8, worst | duty_cycle | tap_spacing |
|---|---|---|---|---|
| tt | 5.97 ps | 2.57 ps (stage 6) | 2.83 % | 7.72 ps |
| ss | 5.94 ps | 3.00 ps (stage 6) | 3.11 % | 10.19 ps |
| ff | 6.20 ps | 2.34 ps (stage 6) | 2.20 % | 6.46 ps |

39.2 What the bench measures. `stage_table` follows one rising A0 edge and the falling one after it tap by tap to A8, from 1.25 T on, and takes each stage's delay between the VDD/2 crossings of two A taps. A stage's figure therefore holds its differential delay and the change across it of the skew between its A and B rails. On the B taps the same stages read the mirror image (at 60 % duty the B taps read as the A taps at 40 %, within 0.3 ps at tt), so half the difference of the A and B readings is the differential term and half their sum the skew term. The measurement is sound and was not changed. With it the figure of every stage splits into three parts, the bias ripple (39.3), the skew that stage 0 leaves (39.5) and an even memory that every stage shares (39.8).

39.3 The pattern from stage to stage is the bias ripple. In a probe at tt and 50 % duty VBP ripples by 9.5 mV and VBN by 5.8 mV peak to peak, repeating every T/2 within 0.47 mV rms on VBP. VBP falls by about 9 mV within 80 ps of stage 0's switching and recovers over the next 250 ps, so each wavefront meets VBP at a phase set by its stage and by the duty. Every edge of a stage pulls its P node down by about 0.23 V (0.69 to 0.46 V in stage 3) and lifts N by as much, and the starving devices' gate-drain capacitance carries both steps onto the undecoupled bias nets. The table below gives the tt probes at 40 % duty. 1 nF on VBP alone removes most of the pattern, and on both nets all of it, which leaves stages 4 to 8 even at about -0.7 ps. These capacitors are diagnoses only.

| Probe, tt, 40 % duty | df - dr of stages 1 to 8 on the A taps, ps |
|---|---|
| cells of 3764e26 (VCTRL 0.3028 V) | -3.97 -0.96 -0.24 +1.18 -1.59 -2.17 -1.13 +0.57 |
| 1 nF on VBP | -3.68 +0.13 -1.08 -0.38 -1.02 -0.53 -0.66 -1.12 |
| 1 nF on VBN | -4.69 -0.84 -0.08 +0.74 -1.20 -2.13 -1.11 +0.91 |
| 1 nF on VBP and on VBN | -4.27 +0.07 -0.88 -0.57 -0.70 -0.67 -0.72 -0.66 |
| 5 fF from VBP to N and from VBN to P in every stage | -4.47 +0.05 -0.92 -0.66 -0.55 -0.69 -0.86 -0.54 |
| the same, mixer bank replaced by a tap load on each tap | -3.47 +0.33 -0.60 -0.36 -0.22 -0.35 -0.52 -0.19 |

39.4 Attempt 1, neutralizing capacitors. N rises as P falls, so a capacitor from VBP to N in every stage returns the charge that P's step takes from VBP, and one from VBN to P does the same for VBN. In probes at tt, 2, 4, 5, 6 and 10 fF gave the worst of stages 3 to 8 at 40 % duty as 1.53, 0.95, 0.92, 1.00 and 2.09 ps, so 5 fF is the balance at tt, and 10 fF turns the pattern over. The capacitor to VBP does most of the work. 5 fF on VBP alone left stages 3 to 8 at up to 1.19 ps at 40 and 60 %, and 5 fF on VBN alone left the pattern in place (stage 6 at -2.11 ps). With 5 fF times cscale on both nets in the cell, the bench reads the figures below, and the tuning bench meets every row at tt, ss and ff and with doubled wires at ss (band_reach 1.1545, 1.1622 and 1.1286, and 1.1623 with doubled wires). At tt band 4 crosses the line at VPRE in 0.9713 ns against 0.9656 ns, and band_reach reads 1.1646 on 3764e26. Stages 3 to 8 then read within -1.1 and +0.8 ps at tt, the memory of 39.8. At ss the capacitors overcompensate and at ff they undercompensate, since the balance moves against cscale. Probes at ss read stages 2 to 8 up to 1.71 ps with 4.2 fF against 2.42 ps with 6 fF, and at ff up to 0.99 ps with 4 fF and 1.09 ps with 6 fF, where 6 fF evens stages 3 to 8. A MOS capacitor, an off nmos_rvt with its gate on VBP and its source and drain on N and an off pmos_rvt from VBN to P, holds 0.0226, 0.0211 and 0.0240 fF a fin at tt, ss and ff, and with 210 fins (4.7, 4.4 and 5.0 fF) it read stages 2 to 8 up to 1.91 ps at ss and 0.98 ps at ff in probes. 3 fF to VBP with 5 fF to VBN read stages 2 to 8 up to 1.22 ps (probe, tt). The capacitors add load to VBP, and the model bench at ff read the bias pole at 496.7 MHz against 575.6 MHz on 3764e26, a ratio to bandwidth_high of 8.90 against 10.28, so the bias_pole row would miss. bandwidth_high reads 55.8 and 56.0 MHz at ff, missed in both runs, and with bandwidth_high at 49.6 MHz or below the neutralized stage would meet the row. At tt and ss the pole fell to 378.3 and 384.6 MHz against the 475 and 535 MHz of section 35, and the row stays met there (ratios 13.6 and 23.0). The cell change was therefore not kept. It wants either a lower loop bandwidth at ff or about 13 % more pole from the bias.

| Figure (bench phases) | tt | ss | ff |
|---|---|---|---|
| stage_df_dr | 5.84 ps | 7.74 ps | 5.18 ps |
| stages 2 to 8, worst | 1.70 ps (stage 2) | 2.44 ps (stage 3) | 1.10 ps (stage 2) |
| stages 3 to 8, worst | 1.10 ps | 2.44 ps | 1.07 ps |
| duty_cycle | 1.96 % | 2.96 % | 1.86 % |
| tap_spacing | 5.41 ps | 6.54 ps | 4.79 ps |

39.5 Stage 2 carries the first echo of stage 0's skew. With the ripple neutralized (probe, tt, 50 % duty) the A and B taps read stage 1 at -2.99 and -3.55 ps and stage 2 at +0.67 and +0.81 ps. Half their difference, the differential term, is +0.28 and -0.07 ps, and half their sum, the skew term, -3.27 and +0.74 ps, followed by -0.23 ps in stage 3. The static part of stages 1 and 2 is thus a skew between the A and B rails that stage 0 leaves. Stage 1 removes most of it, and stage 2 takes the rest, about a quarter of stage 1's share with its sign turned. It grows with the band, since the baseline bench reads stage 1 at 50 % duty as -2.7 and -4.6 ps at tt (bands 4 and 7), -1.9 and -3.4 ps at ss (bands 0 and 2) and -2.7 and -5.3 ps at ff (bands 11 and 15). The slower the stage against the sharp edges that drive stage 0, the larger the skew, which agrees with 34.5, where stage 1 kept this skew with LINT and LINC matched.

39.6 Attempt 2, capacitance on N. P joins 1134 fins (NPS, the four switches and the four keepers on it) and N 924. In probes on the neutralized cells, 10 and 25 fF from N to VSS in every stage moved stage 1 at 50 % duty from -2.99 to -2.48 and -1.71 ps, and 25 fF on P moved it to -4.28 ps, while stages 3 to 8 moved by 0.10 ps or less. On the cells of 3764e26, 50 fF took stage 1 to -0.12 ps at 50 % and -1.46 and +1.01 ps at 40 and 60 %. With 50 fF times cscale on N in the cell the bench reads the figures below, and the tuning bench at tt meets every row (band_reach 1.1629). At ss stage 1 turns over to +6.58 ps and the duty error rises to 3.45 %. The search keeps bands 0 and 2 there, whose small rails make 60 fF strong, while the skew to be cancelled grows with the band (39.5), so no fixed capacitor serves every band. The change was not kept. Stage 2 also moved by -0.3 to -0.8 ps with it.

| Figure (bench phases) | tt | ss | ff |
|---|---|---|---|
| stage_df_dr | 3.15 ps | 6.58 ps | 4.62 ps |
| stages 2 to 8, worst | 2.60 ps (stage 6) | 3.10 ps (stage 6) | 2.36 ps (stage 6) |
| duty_cycle | 2.68 % | 3.45 % | 2.22 % |
| tap_spacing | 7.41 ps | 9.57 ps | 6.25 ps |

39.7 Attempts 3 to 5, keepers and finishers (probes on the neutralized cells, 40 and 60 % duty). Keepers of 8 fins a unit slow the stage from 125.0 to 131.2 ps at tt. They bring stages 6 to 8 to 0.20 to 0.50 ps, but stages 3 and 4 keep 0.83 to 1.04 ps and stage 2 reads +1.43 ps at 60 %, and at ss stages 2 to 8 read up to 2.88 ps. The finishers are two-device stacks of 1 fin a unit in rvt from each rail to each supply, gated by the stage's own input and the complement output, so that they turn on later in the edge than the slvt finishers of 33.5. They speed the stage to 118.9 ps at tt, bring stages 3 to 5 to 0.26 to 0.56 ps and stage 2 to +0.63 ps at 60 %, and leave stages 6 to 8 at 0.76 to 0.97 ps, and at ss stages 2 to 8 read up to 1.95 ps. Neither reaches 0.3 ps, and each moves the delay by 5 %, which the base load and the weights would have to take back, so neither was kept. Their stages drift along the line in opposite senses, which suggests that each also moves the balance of 39.4. A fifth probe took the keepers off P and N onto two nodes of their own, each starved by a device of 1 fin a unit on VBP or VBN, so that they no longer pull through the shared starving devices. The stage then ran 149 ps and read 1.7 to 3.1 ps at 40 % and 1.9 to 3.4 ps at 60 % in stages 2 to 8 (probe, tt), and with 3 and 2 fins a unit the line lost its edge. The keepers work through the shared nodes, and the shared nodes stay.

39.8 The even memory. With the ripple neutralized, stages 3 to 8 read -0.54 to -0.92 ps at 40 % duty and +0.64 to +0.88 ps at 60 % (probe, tt), and -0.8 to -1.4 and +1.0 to +1.7 ps at ss (probe with 4.2 fF). With the mixer bank replaced by tap loads they read -0.19 to -0.60 ps at 40 % (probe, tt), so about half of the even memory comes with the mixers. At 40 % duty each mixer's B input rises about 105 ps before its A input (the bench's mixer separations), so its output node stands part-way when A moves, which the duty changes. This was not traced further. The rest is the stage's own.

Open points. stage_df_dr misses at every corner, by stage 1 (39.5) and by the ripple (39.3). The neutralizing capacitors of 39.4 remove the ripple's share and meet every tuning row, but cost the bias pole at ff. The stage-0 skew needs stage 0 to leave its rails equal behind sharp edges at every band, and was not solved here. The phases bench with doubled wires, the mismatch bench, the loop bench and the merge of refsplit were not run on any of these cells.

The runs of this section and their CPU time are listed below. Other benches shared the machine, so a run's CPU time may read high.

| Run | Cells | cpu_s |
|---|---|---|
| phases, tt, ss, ff | 3764e26 | 137.6, 135.2, 152.6 |
| tuning, tt | 3764e26 | 63.8 |
| model, ff | 3764e26 | 98.9 |
| phases, tt, ss, ff | 3764e26 with the capacitors of 39.4 | 106.5, 121.3, 134.8 |
| tuning, tt, ss, ff; doubled wires, ss | 3764e26 with the capacitors of 39.4 | 87.5, 47.3, 54.4; 59.5 |
| model, tt, ss, ff | 3764e26 with the capacitors of 39.4 | 116.6, 113.7, 117.5 |
| phases, tt, ss, ff | 3764e26 with 50 fF on N | 99.9, 134.5, 159.2 |
| tuning, tt | 3764e26 with 50 fF on N | 61.4 |
| chain probes by hand, 35 runs | 3764e26 and edited copies | about 940 in all |
| MOS capacitance decks by hand, 3 runs | kit devices | about 3 in all |

## 40. Detector skew behind the scaled tap buffers

With the tap buffers scaled by 42, pump_skew read 1.07 and 1.35 ps at tt and ss on commit c32e96c and 0.79 ps at ff (0.80 ps on commit a8926e1, 36.7), against at most 1 ps. The detector's two halves are alike up to the flip-flops' output NANDs, so the skew comes from the two output stages, where UPB is reached through an inverter and DN through a pass gate (28). The signed skew is negative at every corner, so UPB falls before DN rises. The REFB and FBB rise times in the pump bench are equal (7.39 ps from 20 to 80 % at tt, on both commits below), so the inputs themselves do not differ. The kept change strengthens the final inverters of both halves alike and lengthens the first-stage pull-down of both halves alike.

40.1 pump_skew missed at tt and ss on the baseline, 1.07 ps at tt and 1.35 ps at ss (bench pump, commit c32e96c, schematic transistors), with pump_balance 0.20 and 0.48 ps. The pump deck was run by hand at tt with the detector's internal nets written, on the baseline and on the kept cell, and the table below gives each stage's delay at VDD/2 in the armed cycles at zero offset (the same in cycles 3, 5, 7, 21 and 23 within 0.02 ps). Cause: the first three stages of the two halves agree within 0.21 ps, so the sharp inputs do not split them. The skew lies in the output stages. The pass gate passes DNN's fall 2.5 ps sooner than the inverter turns UPN's fall into a rise, but its output is a slow edge, and the 3-fin PMOS of the final down inverter then takes 3.9 ps longer to raise DN than the 3-fin NMOS takes to pull UPB low. The growth from 0.70 ps at tt in revision 2 was not traced, since the revision 2 cell was not probed on the scaled inputs. Fix: see 40.2 and 40.3.

| Stage | UPB path, c32e96c | DN path, c32e96c | UPB path, 8d3f8bf | DN path, 8d3f8bf |
|---|---|---|---|---|
| input inverter | 6.49 ps | 6.27 ps | 6.49 ps | 6.27 ps |
| set gate | 9.51 ps | 9.54 ps | 9.51 ps | 9.54 ps |
| output NAND | 17.72 ps | 17.64 ps | 18.13 ps | 17.92 ps |
| inverter or pass gate | 9.88 ps | 7.35 ps | 10.28 ps | 7.80 ps |
| final inverter | 4.76 ps | 8.61 ps | 4.45 ps | 7.76 ps |
| sum less the other path | -1.06 ps | | -0.44 ps | |

40.2 Final inverters of 4 strong and 2 weak fins on all four outputs (variant M's drivers of 28.3) brought the skew to -0.52 ps at tt and -0.49 ps at ss, but moved pump_balance to 0.53 and 0.91 ps (bench pump, uncommitted variant on c32e96c, schematic). The balance at ss then kept only 9 % of its limit as margin.

40.3 The kept cell adds a 26 nm pull-down in the first inverter of each half (NNUI and NNDI), as variant I of 28.3 did, so the UPB pulse ends later and the balance point returns near zero. The table below compares it with the baseline (bench pump, schematic transistors, baseline c32e96c, kept cell 8d3f8bf).

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pump_skew | 1.067 ps | 0.464 ps | 1.349 ps | 0.508 ps | 0.788 ps | 0.296 ps |
| pump_balance | 0.196 ps | 0.166 ps | 0.477 ps | 0.358 ps | 0.028 ps | 0.127 ps |
| pump_match | 0.556 % | 0.556 % | 1.111 % | 1.111 % | 0.356 % | 0.356 % |
| pump_prearm | 0.000189 fC | 0.000189 fC | 0.000638 fC | 0.000638 fC | 0.000210 fC | 0.000210 fC |
| preset_settled | 0.599 mV | 0.599 mV | 1.478 mV | 1.478 mV | 0.450 mV | 0.450 mV |

The signed skews of the kept cell are -0.464, -0.508 and -0.296 ps, and pump_prearm stays within its limit at every corner. The timing bench at tt on 8d3f8bf keeps every row (sampler window 14.85 ps, early decision 1.39 ps), as it holds no detector. No input transistor of the detector changed, so the copies in the loop and pump decks stand (tests/test_copies.py passes).

40.4 In revision 2 the same drivers with the 26 nm pull-down (variant M of 28.3) made the closed loop creep at ff, with loop_drift at 0.062 ps a cycle (28.5). The loop bench on the kept cell at tt locks and meets every loop row but loop_devices, which reads 574 against at most 500 as on the baseline, since the detector keeps its device count. It reads static_phase_error 0.10 ps, loop_drift 0.014 ps a cycle, loop_tail 0.19 ps, loop_spacing 0.50 ps, loop_duty 0.54 %, model_agreement 7.02 % and loop_start 256.2 ps (bench loop, tt, 8d3f8bf, schematic). The baseline in the same bench read 0.0015 ps, 0.016 ps a cycle, 0.19 ps, 0.46 ps, 0.53 %, 7.17 % and 256.2 ps (c32e96c), so the kept cell did not make the loop creep at tt.

40.5 The loop bench at ff stops at its operating point on the baseline and on the kept cell alike ("Transient op failed, timestep too small", with singular-matrix warnings on the line's stage nodes and a detector input copy; bench loop, ff, c32e96c and 8d3f8bf). Cause: not found, and it does not come from the detector, since the baseline fails the same way. Fix: none here, so whether the kept cell makes the loop creep at ff, as variant M did in revision 2, is not known.

CPU times, each as printed by its bench (cpu_s), are listed below.

| Bench and corner | Commit | cpu_s |
|---|---|---|
| pump, tt, ss, ff | c32e96c | 30.3, 31.5, 29.0 |
| pump, tt, ss, variant 40.2 | c32e96c with the change | 34.5, 31.6 |
| pump, tt, ss, ff | 8d3f8bf | 31.4, 32.6, 34.0 |
| timing, tt | 8d3f8bf | 27.5 |
| loop, tt | c32e96c | 402.2 |
| loop, tt | 8d3f8bf | 439.3 |
| loop, ff, stopped at the operating point | 8d3f8bf | 112.2 in its block runs |
| loop, ff, stopped at the operating point | c32e96c | 91.6 in its block runs |
| pump deck by hand with the internal nets, tt, 2 runs | c32e96c and 8d3f8bf | 24.4, 22.3 (user time) |
