# dllx4 design notes

Each entry is a design failure met while building the multiplier: what failed, its cause and its fix. Figures name the bench and corner that made them.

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

7.5 At ss the loop gain is about 0.06 a cycle (0.13 at tt), because the pump's resistor-set current falls by 23 % and cscale and the line's gain both lower it, so a 60-cycle run ended before the error had settled. Fix: the loop runs 90 cycles at ss; the error still shrinks by 5 % a cycle at the end (-2.5 ps), so part of the 4.41 ps static phase error at ss is unfinished settling. Open: a pump current that tracks the line's bias current would hold the gain over corners.
