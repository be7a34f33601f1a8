# Calibration logic and its benches

`turnip_cal` (rtl/turnip_cal.sv) runs on the hit clock and sets the codes of cells 1 to 4 from the thermometer words of the five sense flip-flops. The word is taken on the falling edge of `hit_clk`, when the SR latches hold the decision, and again on the rising edge. Cell k's count is the number of hits with therm[k-1] set and therm[4] clear, so it holds the hits between edge k and the late edge, and a bin is the difference of two counts. Out-of-order words such as 11101 then fall into no wrong bin.

A rising edge of the synchronised `start` begins a calibration, and a new one restarts it and clears `done` and `cal_error`. `start` must be seen high on at least two hits. The clock is never gated and the counters hold while idle.

## Sequence

| Phase | Hits | What is done |
|---|---|---|
| Bias wait | 2^13 | codes at 128 while the bias settles |
| Search | 9 steps of 2^15 | successive approximation on the four cells at once, moves of 64, 32, 16, 8, 4, 4, 2, 1 and 1 codes |
| Fine | 2 steps of 2^15 | one code towards the target when a count is more than 32 off it |
| Check | 5 cycles | every bin of the last step, and its change between the two half steps |

The target of cell k is N (5 - k) / 32 with N hits a step, because a 50 ps bin is 1/32 of the period. A count below the target means a late edge, which takes more current and so a higher code. The redundant move of 4 lets the search recover from a wrong decision up to four codes deep. After every code change the first 64 hits are dropped, because the starving mirror follows a new code over some periods, and after every step 12 hits are left uncounted while the counts and comparisons settle.

Besides the four cell counts, each bin has a counter of its own that adds a hit with the cell's bit set and the next cell's clear and takes away one the other way round, so it holds exactly the difference of the two cell counts. A second counter per bin counts the same way in the first half of the step and the opposite way in the second half, which gives the change of the bin between the halves.

`cal_error` is set instead of `done` when a code ends at 0 or 255, when a bin of the last step is more than 12 ps from 50 ps, or when a bin differs by more than 12 ps between the two halves of the last step. The last check catches a hit that drifts slowly against the phases (625 MHz plus 100 ppm), which fills the halves unevenly. The check uses the counts of the last step, taken before its one-code move.

A calibration takes about 369,400 hits, which is 926,000 cycles of 625 MHz at a mean hit rate of 250 MHz.

The logic must close timing at 1.6 ns at the slow corner, where clock to output and setup of a flip-flop alone take about 0.5 ns and a gate with its load about 0.25 ns. Counts are therefore built from 4-bit segments joined by registered carries and borrows (turnip_cal_counter), comparisons with constants take two registered stages (turnip_cal_less, turnip_cal_equal), the candidate codes are summed two bits a stage, and the clear of the counters is handed from counter to counter a cycle apart instead of fanning out from one flip-flop. Hit windows are timed in laps of 16 hits, and the last lap is known several hits before it ends. Only the sequence, the codes and the flags are reset.

| Parameter | Default | Meaning |
|---|---|---|
| WAIT_LOG2 | 13 | hits of the bias wait, as a power of 2 (5 or more) |
| STEP_LOG2 | 15 | hits of a step, as a power of 2 (6 or more) |
| SKIP_LAPS | 4 | laps of 16 hits dropped after a code change |
| FINE_STEPS | 2 | one-code steps after the search |
| HOLD_COUNTS | 32 | dead band of a fine step (1.6 ps at 2^15 hits) |
| CHECK_PS | 12 | tolerance of a final bin |
| GAP_PS | 12 | tolerance of a final bin's change between half steps |
| START_CODE | 128 | code after reset and at a start request |

## Model

`turnip_model` (model/turnip_model.sv) reads its parameter file (`+params=PATH`) at start-up and stops with an error on a missing, repeated or unknown key or a value that is not a number. Each cell's delay is D(c) = t0 + Q / (I0 + sum of the bit currents switched on), scaled by the bench's bias factor, and the edge in hit-pin time is E_k = phase_k + D_k - offset_k(D_k). A hit at phase p sets therm[k-1] when (p - E_k) mod T is less than (F_k - E_k) mod T. Every rising and falling edge gets its own Gaussian jitter at every hit.

therm changes settle_ps after the hit. A hit within 1 ps of a rising edge adds 110 ps times ln(1 ps / distance), the latch's regeneration at slow_cold, so a bit can settle after the hit has fallen and be read old. The distance is limited to 1 fs.

The parameter sets in model/params are the trim bench's fits at the three corners without mismatch (`make model-params`).

## Bench

`make logic-build` builds build/logic/turnip_bench with Verilator. With `+trim` it runs one calibration on random hits and prints the figures the trim bench reads (see its command line there). Without it, the bench runs one case from plusargs, and `make logic` runs every case file in tests/cases/logic through benches/logic/run_cases.sh, which prints a line for each miss and `failures`, `cases` and `cpu_s`. A case that can't run counts as a miss and makes the command fail.

Random hits are at least 1.6 ns apart with an exponential excess that sets the mean rate, and each stays high for 40 to 60 % of the time to the next hit. The bench folds the hit phases of every block of 2^15 hits after the request into the period and flags the source when a gap between neighbours exceeds 1 ps.

A case file holds one key and value a line, and `#` starts a comment.

| Key | Default | Meaning |
|---|---|---|
| params | | model parameter file |
| hits | random | random or periodic |
| hit_mhz | 250 | mean rate of random hits |
| hit_period_ps, hit_phase_ps | | period and first phase of periodic hits |
| seed | 1 | seed of hits and jitter |
| code5 | 145 | code of the fifth cell |
| start_hits | 0 | hits after which start drops (0 holds it) |
| drop_hits, raise_hits | 0 | hits after the request at which start drops and rises again |
| second_start | | a second request 400 hits after the first calibration ends |
| bias_from, bias_ramp_us | 1, 0 | DAC currents ramping from this fraction over this time after the request |
| restart_min_hits | 0 | fewest hits a restarted calibration must take |
| min_out_of_order | 0 | fewest words such as 11101 that a done case must meet |
| max_hits | 1,000,000 | hits after the last request before the case times out |
| expect | done | done, cal_error, restart or flag |

| Outcome | Passes when |
|---|---|
| done | done is set, the source is not flagged, every model bin at the final codes is within 12 ps of 50 ps, the calibration took at most 1,048,576 cycles, and at least min_out_of_order words were out of order |
| cal_error | cal_error is set and done is not |
| restart | done and cal_error cleared within 8 hits of the new request, and the restarted calibration ended in done with good bins after at least restart_min_hits hits |
| flag | the bench flagged the hit source, whatever the logic ended in |

## Reset test

`make reset` runs benches/reset/reset_test.sv in Icarus. Reset is asserted while the clock, start and therm are unknown, then while they toggle between 0, 1 and unknown. It is released between clock edges, a calibration is started, and reset is asserted once more with the clock stopped. Every output bit is sampled eight times a clock period throughout, and `unknown_outputs` counts the bits seen unknown or floating at least once.

## Model seeds

`make model-seeds` draws 200 mismatch samples of each corner's set and calibrates each in the trim mode with its own seed. A DAC unit has a 2 % sigma of its current. t0 takes the slice delay sigma at code 255 and Q the rest of the sigma at code 48, and the flip-flop offset takes the larger of the two sigmas at the ends of the calibrated window, all from the datasheet's mismatch figures (fast_hot uses those of tt). Per-bin quantiles go to build/model_seeds.
