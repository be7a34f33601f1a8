* HIT TREE
.subckt hit_tree hit clk1 clk2 clk3 clk4 clk5 clk_cal vdd vss

* DRIVER
xn1 hit_b hit vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ; strong pull-down, hit_b falls into the rising leaf edge
xp1 hit_b hit vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; the hit pin takes 44 fF at tt with xn1, sized for the leaf edges
xn2 trunk hit_b vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ; falling leaf edge under 30 ps at slow_cold
xp2 trunk hit_b vdd vdd sg13_lv_pmos w=44u l=0.13u ng=12 ; rising leaf edge under 30 ps at slow_cold, the edge the flip-flops decide on

* TRUNK AND SPINE
* The driver sits beside slice 3 and the trunk meets a spine at slice 3, which runs
* 56 um each way along the row at the drawn slice's 28 um pitch. The tree is symmetric
* about slice 3. The spine leaves the outer leaves a fraction of a picosecond behind the
* middle one, so the branches are not folded to equal length, which would add about
* 20 fF on the driver.
* Wire estimates are 0.2 fF/um and 0.25 ohm/um (metal 3, 0.4 um wide), as pi sections.
c_trunk_a trunk vss 2f ; wire estimate, trunk 20 um
r_trunk trunk tap3 5 ; wire estimate, trunk 20 um
c_trunk_b tap3 vss 2f ; wire estimate, trunk 20 um
c_spine3 tap3 vss 5.6f ; wire estimate, near halves of the spine segments at slice 3
r_spine2 tap3 tap2 7 ; wire estimate, spine 28 um
c_spine2 tap2 vss 5.6f ; wire estimate, spine halves at slice 2
r_spine1 tap2 tap1 7 ; wire estimate, spine 28 um
c_spine1 tap1 vss 2.8f ; wire estimate, spine half at slice 1
r_spine4 tap3 tap4 7 ; wire estimate, spine 28 um
c_spine4 tap4 vss 5.6f ; wire estimate, spine halves at slice 4
r_spine5 tap4 tap5 7 ; wire estimate, spine 28 um
c_spine5 tap5 vss 2.8f ; wire estimate, spine half at slice 5

* LEAVES
r_stub1 tap1 clk1 1.25 ; wire estimate, stub 5 um
c_stub1 clk1 vss 1f ; wire estimate, stub 5 um
r_stub2 tap2 clk2 1.25 ; wire estimate, stub 5 um
c_stub2 clk2 vss 1f ; wire estimate, stub 5 um
r_stub3 tap3 clk3 1.25 ; wire estimate, stub 5 um
c_stub3 clk3 vss 1f ; wire estimate, stub 5 um
r_stub4 tap4 clk4 1.25 ; wire estimate, stub 5 um
c_stub4 clk4 vss 1f ; wire estimate, stub 5 um
r_stub5 tap5 clk5 1.25 ; wire estimate, stub 5 um
c_stub5 clk5 vss 1f ; wire estimate, stub 5 um

* CALIBRATION CLOCK
c_cal_a tap3 vss 5f ; wire estimate, near half of 50 um to the logic
r_cal tap3 clk_cal 12.5 ; wire estimate, 50 um to the logic
c_cal_b clk_cal vss 5f ; wire estimate, far half of 50 um to the logic

.ends hit_tree
