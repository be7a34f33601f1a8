* STRONGARM SENSE FLIP-FLOP
.subckt sense_flop inp inn clk q qn vdd vss

* INPUT BUFFERS
* Two inverters on each input keep the pair's kickback off the delay cell output.
xbuf1_np inp_b inp vss vss sg13_lv_nmos w=0.6u l=0.13u ; small Miller and gate load on the cell output
xbuf1_pp inp_b inp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; twice the NMOS for a centred trip point
xbuf1_nn inn_b inn vss vss sg13_lv_nmos w=0.6u l=0.13u ; matches xbuf1_np
xbuf1_pn inn_b inn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; matches xbuf1_pp
xbuf2_np sense_p inp_b vss vss sg13_lv_nmos w=1u l=0.13u ; drives the pair gate with a fast edge
xbuf2_pp sense_p inp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS for a centred trip point
xbuf2_nn sense_n inn_b vss vss sg13_lv_nmos w=1u l=0.13u ; matches xbuf2_np
xbuf2_pn sense_n inn_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches xbuf2_pp

* TAIL AND INPUT PAIR
* Each pair drain diffusion is shared with the latch NMOS above it.
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 250 ps decision at slow_cold, kept small as the main load on the hit tree
xpair_p drain_p sense_p tail vss sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=1.02p ps=6.68u ; WL sets offset, about 9 mV for the pair
xpair_n drain_n sense_n tail vss sg13_lv_nmos w=3u l=0.13u ad=0.57p pd=3.38u as=1.02p ps=6.68u ; matches xpair_p, drawn apart for its own mismatch draw

* DRAIN BRIDGE
* The inputs keep moving after the clock edge and can cut off the side that led at
* first. The bridge keeps a path to the tail on both sides so the latch still
* regenerates instead of stalling half way. Its gate is tied high so it also equalizes
* the two drains during precharge, and each evaluation starts from equal drains.
xbridge drain_p vdd drain_n vss sg13_lv_nmos w=0.6u l=0.13u ; small enough to leave most of the pair gain

* REGENERATIVE LATCH
* Each latch NMOS shares its source diffusion with the pair drain below it.
xlatch_np out_p out_n drain_p vss sg13_lv_nmos w=2u l=0.13u as=0.38p ps=2.38u ad=0.68p pd=4.68u ; regeneration gain with modest node capacitance
xlatch_nn out_n out_p drain_n vss sg13_lv_nmos w=2u l=0.13u as=0.38p ps=2.38u ad=0.68p pd=4.68u ; matches xlatch_np
xlatch_pp out_p out_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; regeneration gain near balance at slow_cold, where the NMOS sit at threshold
xlatch_pn out_n out_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; matches xlatch_pp

* PRECHARGE
* The pair drains are not precharged. They charge to a threshold below the rail through
* the latch NMOS, which shortens the discharge when the clock rises.
xpre_op out_p clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; restores node and drain well within the 640 ps low time
xpre_on out_n clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; matches xpre_op

* SET AND RESET INVERTERS
xset_n set out_p vss vss sg13_lv_nmos w=0.4u l=0.13u ; weak pull-down puts the trip point high
xset_p set out_p vdd vdd sg13_lv_pmos w=2u l=0.13u ; trips early on the falling output node
xreset_n reset out_n vss vss sg13_lv_nmos w=0.4u l=0.13u ; matches xset_n
xreset_p reset out_n vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches xset_p

* OUTPUT LATCH
* Each output is pulled up from its own latch node and pulled down from the other side,
* so q moves in one stage either way. The keeper holds it during precharge. A hit a
* fraction of a picosecond from an edge leaves the latch near balance for the whole high
* time, and the rising latch nodes can then move q during precharge. With a keeper a
* tenth of the drivers that moved a q already within 10 % of the rail 0.3 ps from the
* edge at slow_cold; at this size it happens only to a q that had not settled.
xdrive_pq q out_p vdd vdd sg13_lv_pmos w=3u l=0.13u ; drives the wire and flip-flop load on q
xdrive_nq q reset vss vss sg13_lv_nmos w=1.5u l=0.13u ; half the PMOS width for similar edges
xdrive_pqn qn out_n vdd vdd sg13_lv_pmos w=3u l=0.13u ; matches xdrive_pq
xdrive_nqn qn set vss vss sg13_lv_nmos w=1.5u l=0.13u ; matches xdrive_nq
xkeep_pq q qn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; keeper, still a quarter of the drivers
xkeep_nq q qn vss vss sg13_lv_nmos w=0.8u l=0.13u
xkeep_pqn qn q vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xkeep_nqn qn q vss vss sg13_lv_nmos w=0.8u l=0.13u

.ends sense_flop
