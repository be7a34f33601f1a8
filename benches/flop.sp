sense_flop block bench: clock-to-q, timing offset and kickback

* TIMING PARAMETERS
* Defaults give the delay run, three hits at 625 MHz held high for 60 % of the period.
* The hit under test always follows a low time of 640 ps. prior sets the decision
* of the first hit.
.param tedge_up=1.3n tclk2=1.8n tfall2=2.76n tedge_down=2.9n tclk3=3.4n
.param tfall1={tclk2-640p} prior=0 tedge=40p

vdd vdd 0 {vdd}

* INPUT EDGES
* Each side is a kit inverter into an inverter sized like the delay cell output stage.
* The extra capacitance slows the kit inverter so the final stage sees a slow ramp.
vphase phase 0 pwl(0 {prior*vdd} 900p {prior*vdd} {900p+tedge} 0 {tedge_up} 0 {tedge_up+tedge} {vdd}
+ {tedge_down} {vdd} {tedge_down+tedge} 0)
vphase_b phase_b 0 pwl(0 {vdd-prior*vdd} 900p {vdd-prior*vdd} {900p+tedge} {vdd} {tedge_up} {vdd}
+ {tedge_up+tedge} 0 {tedge_down} 0 {tedge_down+tedge} {vdd})

.subckt edge_driver in out vdd vss
xkit ramp in vdd vss sg13g2_inv_1
cramp ramp vss 15f
xn out ramp vss vss sg13_lv_nmos w=1.5u l=0.13u
xp out ramp vdd vdd sg13_lv_pmos w=3u l=0.13u
cwire out vss 2f
.ends edge_driver

xdrive_p phase inp vdd 0 edge_driver
xdrive_n phase_b inn vdd 0 edge_driver

* Reference copy with its clock held low, for kickback and the undisturbed crossing
xref_p phase inp_ref vdd 0 edge_driver
xref_n phase_b inn_ref vdd 0 edge_driver

* CLOCK
vhit hit 0 pwl(0 0 200p 0 {200p+tedge} {vdd} {tfall1} {vdd} {tfall1+tedge} 0 {tclk2} 0 {tclk2+tedge} {vdd} {tfall2} {vdd} {tfall2+tedge} 0 {tclk3} 0 {tclk3+tedge} {vdd})
xclk1 hit_b hit vdd 0 sg13g2_inv_2
xclk2 clk hit_b vdd 0 sg13g2_inv_8

* DEVICES UNDER TEST
xdut inp inn clk q qn vdd 0 sense_flop
xref inp_ref inn_ref 0 q_ref qn_ref vdd 0 sense_flop

* LOADS
rreset reset_b vdd 1k
xcapture cap_q cap_qn clk q reset_b vdd 0 sg13g2_dfrbp_1
cwire_q q 0 10f
xcapture_ref ref_q ref_qn 0 q_ref reset_b vdd 0 sg13g2_dfrbp_1
cwire_qref q_ref 0 10f

.option noinit

.control
* Vectors belong to the plot of the last run, so values that must outlive a run are
* kept as variables.
set errors = 0
save v(vdd) v(clk) v(q) v(qn) v(inp) v(inn) v(inp_ref) v(inn_ref) v(xdut.out_p) v(xdut.out_n)

* DELAY RUN
tran 2p 4.2n
let last = length(v(vdd)) - 1
let half = v(vdd)[last]/2
let high = 0.9*v(vdd)[last]
let low = 0.1*v(vdd)[last]
set half = $&half
meas tran t_clk2 when v(clk)=$&half rise=2
meas tran t_clk3 when v(clk)=$&half rise=3
meas tran t_fall2 when v(clk)=$&half fall=2
meas tran t_q_rise when v(q)=$&half rise=1 td=$&t_clk2
meas tran t_q_high when v(q)=$&high rise=1 td=$&t_clk2
meas tran t_q_fall when v(q)=$&half fall=1 td=$&t_clk3
meas tran t_q_low when v(q)=$&low fall=1 td=$&t_clk3
meas tran t_ready when v(xdut.out_p)=$&high rise=1 td=$&t_fall2
let q_rise_ps = (t_q_rise - t_clk2)*1e12
let q_fall_ps = (t_q_fall - t_clk3)*1e12
let rail_rise_ps = (t_q_high - t_clk2)*1e12
let rail_fall_ps = (t_q_low - t_clk3)*1e12
let precharge_ps = (t_ready - t_fall2)*1e12

* Each delay must be positive and end inside its own cycle, else a measure failed.
if (q_rise_ps < 1) | (q_fall_ps < 1) | (rail_rise_ps > 1500) | (rail_fall_ps > 1500)
  echo "error: clock-to-q measure failed"
  set errors = 1
end
if (precharge_ps < 1) | (precharge_ps > 640)
  echo "error: precharge not complete within the 640 ps low time"
  set errors = 1
end
let clk_to_q_ps = q_rise_ps
if q_fall_ps > q_rise_ps
  let clk_to_q_ps = q_fall_ps
end
let clk_to_rail_ps = rail_rise_ps
if rail_fall_ps > rail_rise_ps
  let clk_to_rail_ps = rail_fall_ps
end
set clk_to_q_ps = $&clk_to_q_ps
set q_rise_ps = $&q_rise_ps
set q_fall_ps = $&q_fall_ps
set clk_to_rail_ps = $&clk_to_rail_ps
set precharge_ps = $&precharge_ps

* OFFSET SEARCH
* Bisection on the clock time over a 500 ps bracket around the input crossing, once
* after a first hit that decided 0 and once after one that decided 1. The difference
* is the memory the latch keeps over a 640 ps low time.
alterparam tedge_up=1.6n
alterparam tfall2=4n
alterparam tedge_down=4.2n
alterparam tclk3=4.4n
set kick_ps = 0
set unresolved_0 = ( )
set unresolved_1 = ( )
foreach prior 0 1
  alterparam prior = $prior
  set early = 1.4e-9
  set late = 1.9e-9
  repeat 12
    let tclk = ($early + $late)/2
    let tstop = tclk + 0.6e-9
    set tclk = $&tclk
    set tstop = $&tstop
    alterparam tclk2 = $tclk
    reset
    tran 2p $tstop
    let last = length(v(q)) - 1
    let vq = v(q)[last]
    let vdd_now = v(vdd)[last]
    if (vq > 0.2*vdd_now) & (vq < 0.8*vdd_now)
      if $prior = 0
        set unresolved_0 = ( $unresolved_0 $tclk )
      else
        set unresolved_1 = ( $unresolved_1 $tclk )
      end
    end
    if vq > 0.5*vdd_now
      set late = $tclk
    else
      set early = $tclk
    end

    meas tran t_inp when v(inp)=$half rise=1 td=1.2n
    meas tran t_inp_ref when v(inp_ref)=$half rise=1 td=1.2n
    meas tran t_inn when v(inn)=$half fall=1 td=1.2n
    meas tran t_inn_ref when v(inn_ref)=$half fall=1 td=1.2n
    let kick = abs(t_inp - t_inp_ref)*1e12
    let kick_n = abs(t_inn - t_inn_ref)*1e12
    if kick_n > kick
      let kick = kick_n
    end
    if kick > $kick_ps
      set kick_ps = $&kick
    end
  end
  if ($early < 1.41e-9) | ($late > 1.89e-9)
    echo "error: offset search did not converge inside its bracket"
    set errors = 1
  end
  let flip = ($early + $late)/2
  if $prior = 0
    set flip_0 = $&flip
  else
    set flip_1 = $&flip
  end
end

* Final run at the flip point relates the clock edge to the undisturbed crossing.
alterparam prior = 0
alterparam tclk2 = $flip_0
reset
tran 2p 2.3n
meas tran t_cross when v(inp_ref)=v(inn_ref) cross=1 td=1.2n
meas tran t_clk_flip when v(clk)=$half rise=2
let offset_ps = (t_clk_flip - t_cross)*1e12
let memory_ps = abs($flip_1 - $flip_0)*1e12
let bracket_ps = ($late - $early)*1e12
if abs(offset_ps) > 200
  echo "error: timing offset outside the search bracket"
  set errors = 1
end
if $kick_ps > 50
  echo "error: kickback measure failed"
  set errors = 1
end

* A run left unresolved 0.6 ns after its clock edge counts towards the metastable window.
let window_ps = 0
foreach t_run $unresolved_0
  let distance = 2*abs($t_run - $flip_0)*1e12
  if distance > window_ps
    let window_ps = distance
  end
end
foreach t_run $unresolved_1
  let distance = 2*abs($t_run - $flip_1)*1e12
  if distance > window_ps
    let window_ps = distance
  end
end

* REPORT
if $errors = 0
  echo "clk_to_q_ps = $clk_to_q_ps"
  echo "clk_to_q_rise_ps = $q_rise_ps"
  echo "clk_to_q_fall_ps = $q_fall_ps"
  echo "clk_to_rail_ps = $clk_to_rail_ps"
  echo "precharge_ps = $precharge_ps"
  echo "timing_offset_ps = $&offset_ps"
  echo "offset_resolution_ps = $&bracket_ps"
  echo "memory_ps = $&memory_ps"
  echo "kickback_ps = $kick_ps"
  echo "metastable_window_ps = $&window_ps"
else
  echo "flop bench failed"
end
rusage time
quit
.endc

.end
