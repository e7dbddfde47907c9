Design review of the plan
=========================

The plan of the column ADC was reviewed before design work by reading it against the
specification and working concrete cases by hand, with no simulation. A second reading of
the plan and specification later added three cases (S1 to S3). Each finding below failed
the plan as it then stood. The plan now carries every fix, and no limit was eased.

The last column names the test or run that covers a finding, or the part that is still to
come. Rows marked *to come* are on the pending list (signoff/pending) until their run exists.
Benches named there ran in the CI runs on clean clones: commit 674d410 for the transistor benches,
commit 4eeca09 for the model, logic and flow benches and the routed delays in the conversion and
hold benches, and commit c983ba9 for the comparator bench on the generator's bus (figures in the
README); make targets name their design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - During the coarse ramp every CH draws 62.5 fC per step from VREF through SADC1. A bare
       string tap of about 600 Ω sags by 0.7 to 1.9 mV, and level 0 (parked before its
       decision) is not disturbed, so the held level spreads by up to 2.7 LSB against 0.5.
     - serious
     - VREF is buffered (vref_buffer with its own decoupling), and the 5 pF standing for the
       other columns sits between the bus and VREF.
     - hold bench on the real string, buffers and sequence, level 0 among its five levels,
       16 samples at every corner; `make load-cut` at tt, with half of the 5 pF cut from the bus
       at edge 40 as if those columns had tripped: codes unchanged and resolved inputs within
       0.04 LSB of the uncut bench (design note on the column load cut).
   * - R2
     - The bus sat at level 0 from cycle 16, so only level 0 was held fully settled. That is a
       DNL step at x = 32 and a hold spread whenever level 0 is measured.
     - serious
     - The bus parks at 1.5 V in cycles 16 to 23 and steps to level 0 at edge 24, so every
       level arrives by the same 31.25 mV step.
     - conversion bench, back to back from the parking level, later conversions judged;
       hold bench with level 0; `make boundaries` converts x = 31.5, 32.5 and 33.5 at ss_cold:
       −1.017 LSB, the reference pins' drop (design note on the whole-circuit benches).
   * - R3
     - A plain NMOS FBSW has 0.4 V of overdrive at level 0 and 1.5 V at level 31 at 3.0 V and
       −20 C. Narrow, it lags; wide, it injects level-dependent charge. The best width
       still spreads 0.85 LSB.
     - serious
     - FBSW is bootstrapped like MS, with a dummy on VCOMP. Built first as the plan has it, a
       half-size dummy driven by the complement, it added charge that depends on the level
       (1.3 LSB of spread on a stiff bus). The dummy is now a quarter of a 4 um FBSW and turns
       off just after it, and 3.9 fF returns the common charge (design note on the slice and
       column, section "A dummy that cancels").
     - hold bench at every corner with levels 0 and 31, 16 samples (row hold_spread, still
       open).
   * - R4
     - With the fine taps at VREF + (1.5 − j/32)·ΔV1/γ the code is floor(x) + 1, so code 0
       never occurs and code 1023 is two LSB wide.
     - serious
     - Fine level j is VREF + (47 − j)·LSB/γ, so D2 = floor(x − 32·D1 + 16) and the code is
       floor(x).
     - sequencer testbench around the model (codes 0, 176 and 1023 for x = 0.3, 176.5 and
       1023.5, row logic_bench); the conversion bench prints the raw mid-scale code.
   * - R5
     - One SYNC register could not both hold FBSW open and re-arm for the fine trip. For
       x = 404 the code came out 368 or 431.
     - serious
     - One sampling register feeds a coarse flag (FBSW and D1) and a fine flag (D2).
     - sequencer testbench: FBSW open from the coarse trip to cycle 127, D1 = 0, 12 and 31
       with D2 = 0, 16, 47 and 63.
   * - R6
     - SADC2 was never opened, so at the next conversion SADC1 and SADC2 were on together,
       tying VREF to the bus.
     - serious
     - SADC2 and MR open at edge 0, and AZ, FBSW and SADC1 close at 0.5.
     - sequencer testbench (SADC1 with SADC2, and FBSW with SADC2, never on together); the
       conversion bench converts back to back and judges the later conversions.
   * - R7
     - The fine phase moves CH's bottom plate from VREF to the bus, so the fine window shifts
       by γ·(Vos,ramp − Vos,vref). At 3 sigma that was about 8 LSB, and the redundancy
       budget came to 21 LSB against 16.
     - serious
     - A 3 LSB line in the redundancy budget, buffers sized for it, comparator aimed at 5 LSB.
     - the loop bench prints the systematic part of the shift at every corner (fine_window_shift_lsb).
       Operating points of the two buffers over 100 seeds in plain ngspice gave 3.31 LSB at
       3 sigma, still above the 3 LSB line (design note on the ramp buffers, section "Offset
       budget from mismatch runs"); this line is open. The loop bench runs 16 samples at every
       corner under signoff (row fine_window_shift, open). Its overage moves into the margin
       line, which keeps 0.76 LSB at ss_hot. `make redundancy` converts three inputs just below
       the middle boundary's coarse decision at ss_cold with 16 mismatch samples of the whole
       circuit: every fine trip stayed between levels 17 and 50 and every boundary conversion
       within 0.39 LSB (design note on the redundancy budget). Those are the whole circuit's own
       draws; the comparator and loop benches' worst samples cannot be replayed in it.
   * - R8
     - Read at GI after MR closes, the held sample carries the gate capacitance of the
       comparator (22 to 60 fF over ±0.5 V), which alone limits SFDR to 44 to 54 dB.
     - serious
     - The held charge is read as V(P) − V(GI) between MS opening and MR closing.
     - sampler bench with that readout; the FFT is tested on a known sine with planted
       harmonics (tests/test_sfdr.py).
   * - R9
     - The bus also carries CH through FBSW in the coarse phase, 7 to 8 pF in all, not 5 pF.
     - minor
     - An output stage of 4.5 mS or more; the ramp and loop benches load the buffer with
       5 pF to VREF plus the slice.
     - ramp bench and loop bench with that load.
   * - R10
     - Unequal edges of binary select bits glitch the tap tree at carries (level 15 to 16
       briefly selects level 0) and make odd and even steps settle differently.
     - minor
     - Select bits in Gray order, so one bit changes per step.
     - sequencer testbench decodes the Gray codes; ramp bench on odd-to-even and
       mid-tree steps. The hold bench holds odd (7, 31) and even (0, 16, 24) levels at every
       corner with 16 samples, ss_cold among them.
   * - R11
     - γ moves by about 0.5 % over the corners, 0.17 to 0.4 LSB at each boundary.
     - minor
     - A 0.3 LSB budget line, C_VCOMP near 0.1 pF, CH up to 3 pF.
     - comparator bench prints γ and 32·Δγ at every corner.
   * - R12
     - A settling row measured from the tap alone could pass while the bus is still moving
       when FBSW opens.
     - minor
     - Settling is measured from the clock edge through the tap path and buffer to VCOMP.
     - ramp bench.
   * - R13
     - The CS displacement current also flows through the pixel follower. At 2 uA its second
       harmonic is −53 to −56 dB.
     - minor
     - The pixel model is biased at 10 uA or more, and the sampler's SFDR is taken against
       the sampled VIN.
     - sampler bench prints the column line's own SFDR beside the sampler's.
   * - R14
     - Kickback is benign only with GI on the output side of the first stage's mirror.
     - minor
     - GI drives the mirror's output side.
     - conversion bench at every corner: a trip that stays at the fine start would give D2 = 0
       and a boundary error of 16 LSB or more. The comparator bench checked it directly until
       it moved onto the generator's bus.
   * - R15
     - About 600 PSP devices give 3 to 12 minutes a whole-circuit run, near the CI aim.
     - minor
     - The conversion bench saves only the nodes it measures and runs in under 5 minutes of
       CPU at tt.
     - CI's timing of each bench. The conversion bench takes 10.1 minutes of CPU at tt, twice
       the aim, which is still open (design note on the whole-circuit benches, section "Run
       time").
   * - S1
     - The coarse flag could be set at edge 24, which still samples the parking level. A
       column that trips 3 LSB early with x = 1 sets D1 = 0 there, holds 1.5 V, and gives
       code 30 instead of 0.
     - serious
     - Only samples from edge 25 on may set the coarse flag, with D1 = edge − 25.
     - sequencer testbench: an early-tripping column at x = 1 and an under-range input.
   * - S2
     - No block provided the delay δ between the SYNC register and the tap path. A late FBSW
       lets the bus move before the level is held, by about 7 LSB at 1 ns.
     - serious
     - δ is the transistor cell tap_delay in every tap-select line.
     - ramp bench through the tap path; the flow's output delays on FBSW and the tap bits (rows
       flow_setup and flow_hold), and their routed delays in the conversion and hold benches.
   * - S3
     - The sampler bench took its reference from the same column line that the sampler
       kicks, so the kick's residue cancelled.
     - serious
     - The reference is an identical follower and column line with no sampler. The column
       line is 2 pF.
     - sampler bench.

Review of the first landing
---------------------------

The first whole circuit was read cell by cell and bench by bench once it converted at every
corner on its schematic. Its CI run was repeated on a clean clone, and the conversion bench was
run with other inputs and with its waveforms saved. A reading of the plan for the drawn slice and
the model added C8 and C9. Each finding was a failing or unmeasured case, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The column's transitions lay about 0.45 LSB from ideal and the inputs at x.45, so x =
       991.44 and 992.44 gave 990 and 992 (1.013 LSB against the ±1 LSB row) on a few
       hundredths of an LSB.
     - serious
     - Each conversion's fractional fine trip is read from V(GR) − V(GI), less its auto-zeroed
       value, at the fine sampling edges, against the threshold that every trip of the run
       agrees with, plus the difference between the edge where SYNC took the trip and the first
       edge after the crossing. CI straddles the top boundary (D1 = 30 and 31).
     - conversion bench at every corner (rows function_typ and boundary_error);
       tests/test_boundary.py; `make boundaries` for the middle and bottom boundaries (design
       note on the whole-circuit benches). The row is open: 1.41 LSB at tt, of which about
       1.0 LSB is the string's 228 uA in the reference pins' 5 ohm (design note on the
       comparator, section Design failures).
   * - C2
     - The hold bench held each level on its own column, so the columns' mismatch entered a row
       that removes only a column's common offset, and its figure moved 0.22 LSB with the step
       limit.
     - serious
     - One column holds all five levels in one transient of five segments of 16 cycles, with
       periodic PWL phases through the real level shifters and tap delays, so the five levels
       share one mismatch draw. The resolution table is in the design note on the
       whole-circuit benches.
     - hold bench, 16 samples at every corner (row hold_spread); `make hold-resolution` and its
       table in the design note on the whole-circuit benches.
   * - C3
     - The coarse levels bowed by about 0.8 LSB through the ramp buffer's 62 dB of loop gain,
       and the plan had no budget line for it.
     - serious
     - A 0.15 LSB line for the ramp path's level error in the hold budget. The buffer's loop
       gain is now about 78 dB.
     - ramp bench (level_spread_lsb, vcomp_level_spread_lsb) and loop bench (loop_gain_db) at
       every corner.
   * - C4
     - The decision error was measured at coarse level 15 alone, while the comparator's gates
       sit at the trip at a common mode that follows VIN.
     - serious
     - The comparator bench measures levels 0, 1, 2, 8, 15, 16, 28 and 31 in every sample and
       judges the worst. The pair's wells moved to VDDA, because level 31 failed at ff_hot with
       them on the tail.
     - comparator bench, 16 samples at every corner (row decision_error).
   * - C5
     - A fine step glitched the bus by up to 7 mV, and CMP fell 1.4 ns after the edge before
       the trip, 1.5 ns from taking the trip one step early.
     - serious
     - Run at ss_cold and ss_hot with the level before a carry just short of the trip and the
       carry level just past it, no trip came early, but at the carries of bits 3 to 5 it came one
       edge late (level 32 at ss_hot was not taken 1.1 mV past zero). The select edge kicked the
       child node of the switch that the carry turns on by about 60 mV before it conducted. Each
       switch of Gray bits 4 and 5, and of bit 3 in the fine tree, now has a half-width dummy on
       its child node, gated by the other select line.
     - `make carries` and the runs of the design note on the fine trip at the carries: with the
       dummies every trip agrees with its run's threshold at ss_hot and ss_cold, the CI bench's
       boundary error at ss_hot falls from 2.03 to 0.86 LSB and the VCOMP level spread at tt
       from 0.23 to 0.08 LSB. Carries of bits 0 to 2 were not each placed next to a trip.
   * - C6
     - The conversion and comparator benches leaked every node to ground through 100 Gohm.
     - minor
     - Their floating nodes are held by .ic for the operating point alone, and the latches of
       the level shifters and tap delays are hinted at their input states. The leak had moved
       γ by 0.075 LSB in the comparator bench. The hold and ramp benches keep a leak of 1 Tohm,
       because the operating point found the string's nodes singular (the loop bench keeps
       its own, design note on the ramp benches); it moved the hold
       bench's nominal spread at tt by 0.005 LSB, and a copy of the conversion bench with it
       gave the same codes and a boundary error 0.005 LSB apart (tt, working tree on top of
       commit fd0a440).
     - conversion, comparator, hold and ramp benches.
   * - C7
     - The 1 V slew at edge 56 kicks VREF by 20 mV through the columns' 5 pF.
     - minor
     - VREF where SADC1 opens is measured after the slew.
     - ramp bench (vref_recovery_lsb) at every corner.
   * - C8
     - The string's random error (0.65 LSB at a middle tap with 4.4 um2 units) alone spread the
       held levels by about 1.5 LSB at 3 sigma.
     - serious
     - Coarse units of 900 um2 (six 30u x 5u segments) and fine units of the same length, 0.134
       LSB at 3 sigma over levels 0, 7, 16, 24 and 31.
     - `cells/ramp_string.py --spread 2000`; hold bench with mismatch.
   * - C9
     - Extraction moves γ: the drawn array puts about 15 fF more on VCOMP than the schematic's
       estimate.
     - serious
     - CH is seven units and a trim unit at the array's spare site, set from γ on the extracted
       slice.
     - slice configuration, row fine_gain at tt, ss_cold and ff_hot.
   * - C10
     - A DNL taken from a histogram of 16 hits a code with the noise on carries about 0.44 LSB of
       counting noise in its largest code, so the model's DNL row would measure its own histogram.
     - serious
     - DNL, INL, missing codes and the agreement come from the model's transition levels with its
       noise off (a scan in 1/4 LSB steps, each level bisected to 1/1024 LSB); the noise serves the
       SNDR alone. The block simulations use the hold bench's simulator settings.
     - model bench at every corner (rows model_dnl, model_missing_codes, model_inl, model_sndr);
       `make model-records` for a 64-hit histogram with the noise on (design note on the model).
   * - C11
     - A fault on a model row reruns the model bench at every corner, and a parameter out of range
       stops the bench, which is no catch.
     - serious
     - The bench's transistor part is the three boundary conversions alone, and its parameter
       ranges are broad and physical (a level within half a coarse step, an offset within 20 mV).
     - the string fault (one segment of coarse unit 15 drawn 4.5 um long), caught by model_dnl
       with every parameter in range.
   * - C12
     - An output delay that forces FBSW within 2 ns of the rising edge gives the falling-edge
       register that closes FBSW at cycle 0.5 about −9 ns of setup slack.
     - serious
     - The rising-edge paths to FBSW and the tap bits carry output delays (FBSW within 1.5 ns,
       no tap bit before 0.3 ns), and the falling-edge paths to FBSW and SADC1 have their own
       requirement, within 2 ns of the falling edge, with no false path.
     - flow bench (rows flow_setup, flow_hold, flow_drc); the routed delays of FBSW and the tap
       bits are the sequencer wrapper's output delays in the conversion and hold benches.
   * - C13
     - On the generator's own bus a step near the string's top reaches the comparator late:
       10.4 LSB at ss_hot without mismatch.
     - serious
     - Shorter tap delay, wider top-half tree switches; still open.
     - comparator bench on the generator's bus (decision_error).
