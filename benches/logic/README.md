# Calibration logic and its benches

`turnip_cal` (rtl/turnip_cal.sv) runs on the hit clock and sets the codes of cells 1 to 4 from the thermometer words of the five sense flip-flops. Every register runs on the falling edge of `hit_clk`. The word is taken there, when the SR latches hold the decision, and again on the next falling edge. Cell k's count is the number of hits with therm[k-1] set and therm[4] clear, so it holds the hits between edge k and the late edge, and a bin is the difference of two counts. Out-of-order words such as 11101 then fall into no wrong bin.

A rising edge of the synchronised `start` begins a calibration, and a new one restarts it and clears `done` and `cal_error`. `start` must be seen high on at least two hits. The clock is never gated and the counters hold while idle.

## Sequence

| Phase | Hits | What is done |
|---|---|---|
| Bias wait | 2^13, or until two passage markers and 2^15 at most | codes at 128 while the bias settles |
| Search | 9 steps of up to 2^15 | successive approximation on the four cells at once, moves of 64, 32, 16, 8, 4, 4, 2, 1 and 1 codes |
| Fine | 2 steps of up to 2^15 | one code towards the target when a count is more than 32 off it |
| Check | 13 cycles | every bin of the last step, and its change between the two half steps |

The target of cell k is N (5 - k) / 32 with N hits a step, because a 50 ps bin is 1/32 of the period. Each cell's counter counts its hits up and (4 - k) of every 32 hits counted down, so it holds the count less its target whatever the length of the step. A count below the target means a late edge, which takes more current and so a higher code. The redundant move of 4 lets the search recover from a wrong decision up to four codes deep. After every code change the first 64 hits are dropped, because the starving mirror follows a new code over some periods, and after every step 12 hits are left uncounted while the counts and comparisons settle.

A bin is the difference of two cell counts, taken in the check by a subtraction of one 4-bit segment a cycle. A second counter per bin adds a hit with the cell's bit set and the next cell's clear and takes away one the other way round in the first half of the step, and the opposite in the second half, which gives the change of the bin between the halves.

### Periodic hits

A code-density count is fair only when the hit phases fill the period evenly over the step. A periodic hit near a simple fraction of 625 MHz moves its folded phase by a fraction of a picosecond a hit and sweeps the period only a few times a step, so a step that is not a whole number of sweeps counts part of the period once more than the rest. turnip_cal therefore lines its steps up with the sweeps:

- Such a hit leaves bins 1 to 4 empty for long stretches. A passage marker is the first hit in bins 1 to 4 after at least 128 hits outside them and after more than 1/16 of the last passage. The second rule drops a hit that is leaving and jitters back in at the edge it left. Random hits give no marker.
- The time of every marker is read from a free-running hit counter. Markers repeat once a passage, but a code change moves them, because they sit at an edge that calibration moves. The passage's length is the span of the last two markers with no code change between them.
- Within a step, the first marker stands one passage after a reference of its own. A later marker lies a whole number of passages after that reference, so the second half of the step ends on the lap of 16 hits that follows the same number of hits after that marker as the step began after the reference. The step then holds whole passages, within 16 hits.
- When the bias wait sees the absence of a marker, it goes on until two markers give the passage's length, for 2^15 hits at most, so that the first step can end on a marker too.
- A hit locked to 625 MHz by a larger ratio (40/41, say) lands on a comb of phases in every bin and gives no marker. The hits with the word 10000, between the late cell's rising and the early cells' falling edges, return in a pattern of up to eight intervals while such a comb stands still. An interval equal to the one m returns earlier 512 times in a row, for any m from 1 to 8, marks the hit as locked.

`cal_error` is set instead of `done` when a code ends at 0 or 255, when a bin of the last step is more than 12 ps from 50 ps, when a bin differs by more than 12 ps between the two halves of the last step, or when the last step saw the marker absence or a locked hit and did not end on a marker. A step that ended on a marker is not compared between its halves, which are unequal by design, and its bins take 6 ps as the tolerance in place of 12, because such a step has at least half the hits. The check uses the counts of the last step, taken before its one-code move.

A calibration on random hits takes about 369,430 hits, which is 926,000 cycles of 625 MHz at a mean hit rate of 250 MHz. Steps that end on a marker are shorter.

The logic must close timing at 1.6 ns at the slow corner, where clock to output and setup of a flip-flop alone take about 0.5 ns and a gate with its load about 0.25 ns. Counts are therefore built from 4-bit segments joined by registered carries and borrows (turnip_cal_counter), comparisons with constants take two registered stages (turnip_cal_less, turnip_cal_equal), and so do the few between two registers (turnip_cal_at_least, turnip_cal_same), a bin is subtracted one 4-bit segment a cycle (turnip_cal_subtract), the candidate codes are summed two bits a stage, and the clear of the counters is handed from counter to counter a cycle apart instead of fanning out from one flip-flop. Hit windows are timed in laps of 16 hits, and the last lap is known several hits before it ends.

Every register that carries a count or history from hit to hit is reset or cleared at a start request, so that no power-up value of a flip-flop reaches a calibration. The time since the last passage is both, because it otherwise stops at 2048 laps while the logic is idle. The therm capture, the pipeline stages and the registers that are loaded before they are read have no reset.

| Parameter | Default | Meaning |
|---|---|---|
| WAIT_LOG2 | 13 | hits of the bias wait, as a power of 2 (5 or more) |
| STEP_LOG2 | 15 | hits of a step, as a power of 2 (6 or more) |
| SKIP_LAPS | 4 | laps of 16 hits dropped after a code change |
| FINE_STEPS | 2 | one-code steps after the search |
| HOLD_COUNTS | 32 | dead band of a fine step (1.6 ps at 2^15 hits) |
| CHECK_PS | 12 | tolerance of a final bin |
| GAP_PS | 12 | tolerance of a final bin's change between half steps |
| ABSENT_LOG2 | 7 | hits outside bins 1 to 4 before a passage marker, as a power of 2 |
| START_CODE | 128 | code after reset and at a start request |

## Model

`turnip_model` (model/turnip_model.sv) reads its parameter file (`+params=PATH`) at start-up and stops with an error on a missing, repeated or unknown key or a value that is not a number. Each cell's delay is D(c) = t0 + Q / (I0 + sum of the bit currents switched on), scaled by the bench's bias factor, and the edge in hit-pin time is E_k = phase_k + D_k - offset_k(D_k). A hit at phase p sets therm[k-1] when (p - E_k) mod T is less than (F_k - E_k) mod T. Every rising and falling edge gets its own Gaussian jitter at every hit.

therm changes settle_ps after the hit. A hit within 1 ps of a rising edge adds 110 ps times ln(1 ps / distance), the latch's regeneration at slow_cold, so a bit can settle after the hit has fallen and be read old. The distance is limited to 1 fs.

The parameter sets in model/params are the trim bench's fits at the three corners without mismatch (`make model-params`).

## Bench

`make logic-build` builds build/logic/turnip_bench with Verilator. Its registers without a reset start at 0, or at power-up state N with `+verilator+rand+reset+2 +verilator+seed+N`, which draws each of them from N. With `+trim` it runs one calibration on random hits and prints the figures the trim bench reads (see its command line there). Without it, the bench runs one case from plusargs, and `make logic` runs every case file in tests/cases/logic through benches/logic/run_cases.sh, which prints a line for each miss and `failures`, `cases` and `cpu_s`. A case that can't run counts as a miss and makes the command fail.

Random hits are at least 1.6 ns apart with an exponential excess that sets the mean rate, and each stays high for 40 to 60 % of the time to the next hit. The bench folds the hit phases of every block of 2^15 hits after the request into the period and flags the source when a gap between neighbours exceeds 1 ps. The flag is printed with the largest gap and decides no outcome.

`make logic` also runs `benches/logic/hit_sweep.py` on the same binary. It calibrates each corner's parameter set with periodic hits 50 to 300 ppm either side of 250, 291.7, 312.5, 375, 416.7, 500 and 625 MHz in steps of 50 ppm, kept inside 250 to 625 MHz, with the first hit at 430 and 1230 ps, seed 107 and outcome any, from the all-zero start and from power-up state 1. It prints each corner's number of runs, the done outcomes with their worst bin error and longest calibration, and the cal_error outcomes, and every done with a bin more than 12 ps off or over 1,048,576 cycles counts as a miss. `make hit-sweep` runs the same in steps of 5 ppm (1,440 clocks a corner) from the all-zero start and writes each corner's outcomes to build/hit_sweep. `--power-up-states` names the states a sweep runs from.

A case file holds one key and value a line, and `#` starts a comment.

| Key | Default | Meaning |
|---|---|---|
| params | | model parameter file |
| hits | random | random or periodic |
| hit_mhz | 250 | mean rate of random hits |
| hit_period_ps, hit_phase_ps | | period and first phase of periodic hits |
| seed | 1 | seed of hits and jitter |
| power_up_states | | FIRST-LAST, runs the case once from each of these power-up states |
| code5 | 145 | code of the fifth cell |
| start_hits | 0 | hits after which start drops (0 holds it) |
| drop_hits, raise_hits | 0 | hits after the request at which start drops and rises again |
| second_start | | a second request 400 hits after the first calibration ends |
| bias_from, bias_ramp_us | 1, 0 | DAC currents ramping from this fraction over this time after the request |
| restart_min_hits | 0 | fewest hits a restarted calibration must take |
| min_out_of_order | 0 | fewest words such as 11101 that a done case must meet |
| max_hits | 1,000,000 | hits after the last request before the case times out |
| expect | done | done, cal_error, any or restart |

| Outcome | Passes when |
|---|---|
| done | done is set, every model bin at the final codes is within 12 ps of 50 ps, the calibration took at most 1,048,576 cycles, and at least min_out_of_order words were out of order |
| cal_error | cal_error is set and done is not |
| any | cal_error is set and done is not, or done is set with every model bin within 12 ps of 50 ps in at most 1,048,576 cycles |
| restart | done and cal_error cleared within 8 hits of the new request, and the restarted calibration ended in done with good bins after at least restart_min_hits hits |

## Reset test

`make reset` runs benches/reset/reset_test.sv in Icarus. Reset is asserted while the clock, start and therm are unknown, then while they toggle between 0, 1 and unknown. It is released between clock edges, a calibration is started, and reset is asserted once more with the clock stopped. Every output bit is sampled eight times a clock period throughout, and `unknown_outputs` counts the bits seen unknown or floating at least once.

## Model seeds

`make model-seeds` draws 200 mismatch samples of each corner's set and calibrates each in the trim mode with its own seed. A DAC unit has a 2 % sigma of its current. t0 takes the slice delay sigma at code 255 and Q the rest of the sigma at code 48, and the flip-flop offset takes the larger of the two sigmas at the ends of the calibrated window, all from the datasheet's mismatch figures (fast_hot uses those of tt). Per-bin quantiles go to build/model_seeds.
