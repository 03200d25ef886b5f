StrongARM comparator testbench

* Select the checks
* Part 1 searches codes 0, 32 and 63 and measures resolution and noise.
* Part 2 searches every code and adds equal inputs, energy and power-down.
.param part = 2
.csparam run_part = {part}

* Set the trip search's tolerances
* The final decision's trip is bracketed within twice the resolution. Part 2 takes
* the steps from the readout's trips, which gave every step within 0.015 mV of
* the final decision's at tt, ff and ff at 0.665 V and 105 C (brackets of 2 uV at
* every code). Where the final decision's trip at code 0, 32 or 63 lies farther
* than readout_limit from the readout's, as with a latch offset, part 2 brackets
* every code instead.
.param resolution = 10u
.param readout_limit = 100u
.csparam trip_resolution = {resolution}
.csparam trip_readout_limit = {readout_limit}

* Limit the time step
* From 3.5 ps up, a Newton iterate at the latch's decision or a clock edge can turn
* to NaN in the BSIM-CMG devices, and the transient then aborts however far the step
* is cut. Such aborts are most frequent at ff, so the step is kept at 2 ps.
.param max_step = 2p
.csparam step_limit = {max_step}

* Set the common mode
.param vcm = {vdd/2}
.csparam supply = {vdd}
.csparam common = {vcm}

* Find each run's operating point by source stepping alone
* Every run of the searches starts from its own operating point. Plain Newton
* iteration fails on it, and gmin stepping then takes about 570 iterations at tt
* against about 100 for source stepping.
.options noopiter gminsteps=0

* Supply the comparator apart from the bench, for the energy figures
vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}

* Drive the inputs through the comparator's input network
* Each input is the mean of a replica node and an outer ladder tap through the
* outer arms, the outer selects, the swap and the filter at the comparator, so the
* replica sources carry the test differential. Every other network input sits at
* the common mode.
vrep_p rep_p_src 0 dc {vcm}
rrep_p rep_p_src rep_p 50
vtap_p tap_p_src 0 dc {vcm}
rtap_p tap_p_src tap_p 50
vrep_n rep_n_src 0 dc {vcm}
rrep_n rep_n_src rep_n 50
vtap_n tap_n_src 0 dc {vcm}
rtap_n tap_n_src tap_n 50
vcommon common_src 0 dc {vcm}
rcommon common_src common 50

* Hold the outer selects on and every other select off, without swap
vselect_on select_on_src 0 dc {vdd}
rselect_on select_on_src select_on 50
vselect_off select_off_src 0 dc 0
rselect_off select_off_src select_off 50
xinput rep_p rep_n tap_n tap_p common common common common common
+ select_off select_on select_off select_on select_off select_on select_on select_off select_off select_on
+ select_off select_on select_off select_on select_off
+ common common select_off select_on select_off select_on inp inn vdd vss comparator_input

* Drive the clock at 125 MHz through 50 ohm, rising at 0.1 ns and 8.1 ns
vclock clock_src 0 dc 0 pulse(0 {vdd} 0.1n 15p 15p 3.985n 8n)
rclock clock_src clock 50

* Drive enable and the trim bits through 50 ohm, code 32
* A step at 4.6 ns, in the first reset phase, moves the trim from the code of the
* first decision.
venable enable_src 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
renable enable_src enable 50
vtrim0 trim0_src 0 dc 0
vtrim_step0 trim0_step trim0_src pwl(0 0 4.6n 0 4.615n 0)
rtrim0 trim0_step trim0 50
vtrim1 trim1_src 0 dc 0
vtrim_step1 trim1_step trim1_src pwl(0 0 4.6n 0 4.615n 0)
rtrim1 trim1_step trim1 50
vtrim2 trim2_src 0 dc 0
vtrim_step2 trim2_step trim2_src pwl(0 0 4.6n 0 4.615n 0)
rtrim2 trim2_step trim2 50
vtrim3 trim3_src 0 dc 0
vtrim_step3 trim3_step trim3_src pwl(0 0 4.6n 0 4.615n 0)
rtrim3 trim3_step trim3 50
vtrim4 trim4_src 0 dc 0
vtrim_step4 trim4_step trim4_src pwl(0 0 4.6n 0 4.615n 0)
rtrim4 trim4_step trim4 50
vtrim5 trim5_src 0 dc {vdd}
vtrim_step5 trim5_step trim5_src pwl(0 0 4.6n 0 4.615n 0)
rtrim5 trim5_step trim5 50

xdut inp inn clock enable trim0 trim1 trim2 trim3 trim4 trim5 decision valid vdd vss
+ strongarm_comparator

* Load the outputs with the logic's synchroniser inputs and 10 fF of route
Nsync_dp decision_b decision vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Nsync_dn decision_b decision 0 0 nmos_lvt l=20n nfin=2
croute_d decision 0 {10f*cscale}
Nsync_vp valid_b valid vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Nsync_vn valid_b valid 0 0 nmos_lvt l=20n nfin=2
croute_v valid 0 {10f*cscale}

* Copy one input device for the noise estimate
* The copy of MIP is biased as at the start of the integration, with its gate at
* the common mode and its drain at the supply.
vnoise_gate noise_gate 0 dc {vcm} ac 1
vnoise_supply noise_supply 0 {vdd}
rnoise noise_supply noise_drain 100 noisy=0
Nnoise noise_drain noise_gate 0 0 nmos_slvt l=20n nfin=16

.control
set num_threads=1
let half = supply/2
let edge = 0.1n + 7.5p

* Find the readout time
* The latch difference is read when it reaches 20 mV in a first decision at
* code 32 with 1 mV at the inputs, early in the regeneration, where it is
* still linear in the input over a few mV. The signed difference then is the
* first point of the search at code 32.
let up = common + 0.001
let down = common - 0.001
alter vrep_p dc = $&up
alter vrep_n dc = $&down
tran 2p 1.2n 0 $&step_limit
let difference = abs(v(xdut.ln) - v(xdut.lp))
meas tran t_readout when difference=20m rise=1
meas tran t_first_valid when v(valid)=$&half rise=1
let signed = v(xdut.ln) - v(xdut.lp)
meas tran first_latch find signed at=$&t_readout
set value = "$&t_readout"
set value_valid = "$&t_first_valid"
set value_latch = "$&first_latch"
setplot const
destroy all
alter vrep_p dc = $&common
alter vrep_n dc = $&common
let read_time = $value
let first_latch = $value_latch
let settled_time = $value_valid + 150p
let settled_stop = settled_time + 10p
let stop_time = read_time + 10p
let second_edge = edge + 8n
let readout_ps = 1e12*(read_time - edge)
print readout_ps

* Order the codes
* Part 2 walks up from code 32 and then down from 31, so that every code but 33
* is guessed from the two codes searched before it.
let order = vector(64)
if run_part gt 1
  let position = 0
  let code = 32
  while code lt 64
    let order[$&position] = code
    let position = position + 1
    let code = code + 1
  end
  let code = 31
  while code gt -1
    let order[$&position] = code
    let position = position + 1
    let code = code - 1
  end
else
  compose order values 32 0 63
end

* Search the readout's trip points
* Each run takes one decision from the reset state. The latch difference
* v(ln) - v(lp) at the readout time is nearly linear in the input near the trip
* point, so each code takes Newton steps on it. The slope comes from the last two
* runs that read within 50 mV and carries over to the next code. A step below
* accept ends the search without a run, which leaves the trip within about 2 uV,
* so a code guessed within 20 uV of its trip takes one run. A step that leaves
* the bracket of the runs so far is replaced by the bracket's middle.
* Every run's figure is copied to the const plot and the run is destroyed,
* because a later run hides the vectors of the one before.
let early = vector(64)*0
let searched = vector(64)*0
let slope = 0.02/0.001
let have_slope = 0
let linear = 0.05
let accept = 20u
let failed = 0
let runs = 0
let index = 0
while index lt length(order)
  let code = order[$&index]
  let level = supply*(floor(code/1) - 2*floor(code/2))
  alter vtrim0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vtrim4 dc = $&level
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vtrim5 dc = $&level

  * Take the first point
  if index eq 0
    let x_a = 0.001
    let d_a = first_latch
  else
    let x_a = guess
    let up = common + x_a
    let down = common - x_a
    alter vrep_p dc = $&up
    alter vrep_n dc = $&down
    tran 2p $&stop_time 0 $&step_limit
    let difference = v(xdut.ln) - v(xdut.lp)
    meas tran latch find difference at=$&read_time
    set value = "$&latch"
    setplot const
    destroy all
    let d_a = $value
    let runs = runs + 1
  end
  let have_low = 0
  let have_high = 0
  let x_low = 0
  let x_high = 0
  if d_a gt 0
    let x_high = x_a
    let have_high = 1
  else
    let x_low = x_a
    let have_low = 1
  end

  * Step until the next step is below accept
  let have_b = 0
  let x_b = 0
  let d_b = 0
  let tries = 0
  let searching = 1
  while searching gt 0
    if have_b gt 0
      if abs(d_a) lt linear and abs(d_b) lt linear
        let secant = (d_a - d_b)/(x_a - x_b)
        if secant gt 0
          let slope = secant
          let have_slope = 1
        end
      end
    end
    let x_next = x_a - d_a/slope
    let settled = abs(x_next - x_a) lt accept
    if have_low and have_high
      if x_next le x_low or x_next ge x_high
        let x_next = (x_low + x_high)/2
        let settled = (x_high - x_low) lt 2u
      end
    end
    if settled and have_slope gt 0
      let early[$&code] = x_next
      let searching = 0
    else
      let up = common + x_next
      let down = common - x_next
      alter vrep_p dc = $&up
      alter vrep_n dc = $&down
      tran 2p $&stop_time 0 $&step_limit
      let difference = v(xdut.ln) - v(xdut.lp)
      meas tran latch find difference at=$&read_time
      set value = "$&latch"
      setplot const
      destroy all
      let runs = runs + 1
      let tries = tries + 1
      let x_b = x_a
      let d_b = d_a
      let have_b = 1
      let x_a = x_next
      let d_a = $value
      if d_a gt 0
        if have_high eq 0 or x_a lt x_high
          let x_high = x_a
        end
        let have_high = 1
      else
        if have_low eq 0 or x_a gt x_low
          let x_low = x_a
        end
        let have_low = 1
      end
      if tries gt 24
        echo "comparator: the readout's search did not settle at code $&code"
        let early[$&code] = x_a
        let searching = 0
        let failed = 1
      end
    end
  end
  let searched[$&code] = 1
  let readout_mv = 1000*early[$&code]
  echo "code $&code readout trip $&readout_mv mV"

  * Guess the next code
  * Part 2 repeats the step between the two codes searched before. Part 1 steps
  * from code 32 to code 0 at 1.55 mV a code and on to code 63 at the mean step
  * from 0 to 32.
  let index = index + 1
  if index lt length(order)
    let next = order[$&index]
    let anchor = next - 1
    let second = next - 2
    if next lt 32
      let anchor = next + 1
      let second = next + 2
    end
    let step_guess = 0.00155
    if run_part gt 1
      if second ge 0 and second le 63
        if searched[$&second] gt 0
          let step_guess = (early[$&second] - early[$&anchor])/(anchor - second)
        end
      end
    else
      let anchor = 32
      if next eq 63
        let step_guess = (early[0] - early[32])/32
      end
    end
    let guess = early[$&anchor] - step_guess*(next - anchor)
  end
end

* Bracket the final decision's trip within twice the resolution
* Decisions are read 150 ps after valid. The first run sits next to the readout's
* trip, moved by the last code's correction, because an offset between the latch
* devices keeps acting after the readout. The next runs walk outwards in doubling
* steps until the decision changes, and the bracket is then halved. A correction
* of millivolts (a latch offset) can change by a tenth from code 32 to code 0, so
* the first step is an eighth of the correction where that is larger than twice
* the resolution. Both parts bracket codes 32, 0 and 63, and part 2 brackets the
* others only when one of these three lies farther than the limit from its
* readout's trip.
let final_order = vector(64)
let final_order[0] = 32
let final_order[1] = 0
let final_order[2] = 63
let position = 3
let code = 1
while code lt 63
  if code ne 32
    let final_order[$&position] = code
    let position = position + 1
  end
  let code = code + 1
end
let trip = vector(64)*0
let final_count = 3
let every_code = 0
let readout_error_max_mv = 0
let correction = 0
let resolution = trip_resolution
let index = 0
while index lt final_count
  let code = final_order[$&index]
  let level = supply*(floor(code/1) - 2*floor(code/2))
  alter vtrim0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vtrim4 dc = $&level
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vtrim5 dc = $&level

  let x_next = early[$&code] + correction - resolution
  let step = max(2*resolution, abs(correction)/8)
  let have_low = 0
  let have_high = 0
  let bracketed = 0
  let tries = 0
  while bracketed eq 0
    let up = common + x_next
    let down = common - x_next
    alter vrep_p dc = $&up
    alter vrep_n dc = $&down
    tran 2p $&settled_stop 0 $&step_limit
    meas tran answer find v(decision) at=$&settled_time
    set value = "$&answer"
    setplot const
    destroy all
    let runs = runs + 1
    let tries = tries + 1
    if $value gt half
      let x_high = x_next
      let have_high = 1
    else
      let x_low = x_next
      let have_low = 1
    end
    if have_low and have_high
      if x_high - x_low lt 2.001*resolution
        let bracketed = 1
      else
        let x_next = (x_low + x_high)/2
      end
    else
      if have_high
        let x_next = x_high - step
      else
        let x_next = x_low + step
      end
      if tries gt 1
        let step = 2*step
      end
    end
    if tries gt 24
      echo "comparator: the final decision never changed at code $&code"
      let bracketed = 1
      let failed = 1
      let x_low = x_next
      let x_high = x_next
    end
  end
  let trip[$&code] = (x_low + x_high)/2
  let correction = trip[$&code] - early[$&code]
  let readout_error_max_mv = max(readout_error_max_mv, 1000*abs(correction))
  let trip_mv = 1000*trip[$&code]
  let readout_mv = 1000*early[$&code]
  echo "code $&code trip $&trip_mv mV, readout trip $&readout_mv mV"

  * Bracket every code when the readout strays
  let index = index + 1
  if run_part gt 1 and index eq 3
    if readout_error_max_mv gt 1000*trip_readout_limit
      echo "comparator: the readout's trip strays from the final decision's, so every code is bracketed"
      let final_count = 64
      let every_code = 1
    end
  end
end

* Compute the trim figures
* Code 63 acts as a positive input offset. Only part 2 searches every code, so
* only it gives the largest and smallest steps, from the final decision's trips
* when every code is bracketed and from the readout's trips otherwise.
let offset = -1000*trip
let trim_neg_mv = offset[32] - offset[0]
let trim_pos_mv = offset[63] - offset[32]
let trim_step_mean_mv = (offset[63] - offset[0])/63
let offset_mid_mv = offset[32]
let trim_runs = runs
let readout_error_mv = 1000*(early[32] - trip[32])
if failed gt 0
  echo "comparator: a trim search failed, so no trim figure is printed"
else
  if run_part gt 1
    let stepped = -1000*early
    if every_code gt 0
      let stepped = offset
    end
    let steps = stepped[1,63] - stepped[0,62]
    let trim_step_mv = vecmax(steps)
    let trim_step_min_mv = vecmin(steps)
    let trim_step_mid_mv = (stepped[33] - stepped[31])/2
    print trim_step_mv trim_step_min_mv trim_step_mid_mv readout_error_max_mv
  end
  print trim_neg_mv trim_pos_mv trim_step_mean_mv offset_mid_mv trim_runs readout_error_mv
end

* Return to code 32
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = $&supply
let centre = trip[32]
let readout_centre = early[32]

* Resolve 1 mV beyond the trip point of code 32
* The input stays 1 mV beyond the trip, and the first decision is taken at trim code
* 0 or 63, so the SR latch flips. The trim steps to code 32 in the first reset phase,
* because a step of the input would not settle through the input network's filter
* within one clock period. Delays run from the clock pin to valid and from decision
* to valid, all at half the supply. Both parts read the input error just before the
* second edge (the first decision's kick, through the input network). Part 2 runs on
* to the end of the second clock period, for the energy of that period with the
* second decision in it and to check that decision holds and valid is low late
* in the reset phase. Part 1 stops 1.5 times the first decision's settling time
* after the second edge.
let sign = 1
let resolve_ps = 0
let energy_fj = 0
let kickback_uv = 0
let wrong = 0
let reset_errors = 0
let t_int = 0
let valid_after_decision_ps = 1000
while sign gt -2
  let target = centre + sign*0.001
  let up = common + target
  let down = common - target
  alter vrep_p dc = $&up
  alter vrep_n dc = $&down
  if sign gt 0
    let first_level = 0
    let low_step = 0
    let top_step = supply
  else
    let first_level = supply
    let low_step = -supply
    let top_step = 0
  end
  alter vtrim0 dc = $&first_level
  alter vtrim1 dc = $&first_level
  alter vtrim2 dc = $&first_level
  alter vtrim3 dc = $&first_level
  alter vtrim4 dc = $&first_level
  alter vtrim5 dc = $&first_level
  alter @vtrim_step0[pwl] = [ 0 0 4.6n 0 4.615n $&low_step ]
  alter @vtrim_step1[pwl] = [ 0 0 4.6n 0 4.615n $&low_step ]
  alter @vtrim_step2[pwl] = [ 0 0 4.6n 0 4.615n $&low_step ]
  alter @vtrim_step3[pwl] = [ 0 0 4.6n 0 4.615n $&low_step ]
  alter @vtrim_step4[pwl] = [ 0 0 4.6n 0 4.615n $&low_step ]
  alter @vtrim_step5[pwl] = [ 0 0 4.6n 0 4.615n $&top_step ]
  let period_end = second_edge + 8n - 0.1n
  let start = second_edge - 0.1n
  let before = second_edge - 20p
  let held = period_end - 0.1n
  if run_part gt 1
    let stop = period_end + 50p
    let late = second_edge + 3.8n
  else
    let stop = second_edge + 1.5*(settled_time - edge)
    let late = stop - 10p
  end
  tran 2p $&stop 0 $&step_limit
  meas tran t_clock when v(clock)=$&half rise=2
  meas tran t_valid when v(valid)=$&half rise=1 td=$&second_edge
  meas tran t_decision when v(decision)=$&half cross=1 td=$&second_edge
  let middle = (v(xdut.dp) + v(xdut.dn))/2
  meas tran t_middle when middle=$&half fall=1 td=$&second_edge
  meas tran answer find v(decision) at=$&late
  let input_error = v(inp) - v(inn) - target
  meas tran error_before find input_error at=$&before
  set value = "$&t_valid"
  set value_clock = "$&t_clock"
  set value_decision = "$&t_decision"
  set value_middle = "$&t_middle"
  set value_answer = "$&answer"
  set value_error = "$&error_before"
  if run_part gt 1
    meas tran answer_reset find v(decision) at=$&held
    meas tran valid_reset find v(valid) at=$&held
    meas tran charge integ i(vsupply) from=$&start to=$&period_end
    set value_held = "$&answer_reset"
    set value_valid_reset = "$&valid_reset"
    set value_charge = "$&charge"
  end
  setplot const
  destroy all
  let delay = 1e12*($value - $value_clock)
  let resolve_ps = max(resolve_ps, delay)
  let lead = 1e12*($value - $value_decision)
  let valid_after_decision_ps = min(valid_after_decision_ps, lead)
  let t_int = max(t_int, $value_middle - $value_clock)
  let kickback_uv = max(kickback_uv, 1e6*abs($value_error))
  if (($value_answer gt half) ne (sign gt 0))
    let wrong = wrong + 1
  end
  if run_part gt 1
    let energy_fj = energy_fj + 0.5e15*abs($value_charge)*supply
    if (($value_held gt half) ne (sign gt 0)) or ($value_valid_reset gt half)
      let reset_errors = reset_errors + 1
    end
  end
  let sign = sign - 2
end
alter @vtrim_step0[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
alter @vtrim_step1[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
alter @vtrim_step2[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
alter @vtrim_step3[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
alter @vtrim_step4[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
alter @vtrim_step5[pwl] = [ 0 0 4.6n 0 4.615n 0 ]
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = $&supply
let resolve_errors = wrong
let integration_ps = 1e12*t_int
print resolve_errors kickback_uv integration_ps
if run_part gt 1
  print reset_errors energy_fj
end
if wrong gt 0
  echo "comparator: a 1 mV decision was wrong, so no resolution time is printed"
else
  print resolve_ps valid_after_decision_ps
end

* Decide equal inputs at codes 0 and 63
* Each is the first decision of its run, read when the searches read theirs.
if run_part gt 1
  alter vrep_p dc = $&common
  alter vrep_n dc = $&common
  alter vtrim5 dc = 0
  tran 2p $&settled_stop 0 $&step_limit
  meas tran answer find v(decision) at=$&settled_time
  set value = "$&answer"
  setplot const
  destroy all
  let equal_code0_decision = $value gt half
  alter vtrim0 dc = $&supply
  alter vtrim1 dc = $&supply
  alter vtrim2 dc = $&supply
  alter vtrim3 dc = $&supply
  alter vtrim4 dc = $&supply
  alter vtrim5 dc = $&supply
  tran 2p $&settled_stop 0 $&step_limit
  meas tran answer find v(decision) at=$&settled_time
  set value = "$&answer"
  setplot const
  destroy all
  let equal_code63_decision = $value gt half
  print equal_code0_decision equal_code63_decision

  * Disable after one decision, with the clock running
  * Enable falls in the first reset phase, so the SR latch holds a decision.
  * The current is averaged over the next clock period, edge included.
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  alter vtrim3 dc = 0
  alter vtrim4 dc = 0
  alter @venable[pwl] = [ 0 $&supply 4.6n $&supply 4.615n 0 ]
  let stop = second_edge + 4.6n
  let start = 4.7n
  let period_end = start + 8n
  tran 2p $&stop 0 $&step_limit
  meas tran supply_mean avg i(vsupply) from=$&start to=$&period_end
  meas tran valid_peak max v(valid) from=$&start to=$&stop
  meas tran strobe_peak max v(xdut.strobe) from=$&start to=$&stop
  set value = "$&supply_mean"
  set value_valid = "$&valid_peak"
  set value_strobe = "$&strobe_peak"
  setplot const
  destroy all
  let off_current_na = 1e9*abs($value)
  let disabled_valid_mv = 1000*$value_valid
  let disabled_strobe_mv = 1000*$value_strobe
  print off_current_na disabled_valid_mv disabled_strobe_mv
end

* Estimate the input-referred noise
* The input pair's noise is taken from a copy of one input device biased as
* at the start of the integration, doubled in power for the pair, and
* integrated from 1 MHz to 1/(2 t_int), the noise bandwidth of an integration
* over t_int. t_int runs from the clock edge until the mean of dp and dn has
* fallen to half the supply in the 1 mV runs. The latch's own noise, divided
* by the gain of the integration, is left out. The balanced operating point
* of the whole cell with the clock held high does not converge.
let bandwidth = 0.5/t_int
noise v(noise_drain) vnoise_gate dec 50 1meg $&bandwidth
setplot noise1
let input_power = integ(inoise_spectrum^2)
let noise_uv_rms = 1e6*sqrt(2*input_power[length(input_power) - 1])
let noise_bandwidth_ghz = bandwidth/1e9
set value = "$&noise_uv_rms"
set value_bandwidth = "$&noise_bandwidth_ghz"
setplot const
destroy all
let noise_uv_rms = $value
let noise_bandwidth_ghz = $value_bandwidth
print noise_uv_rms noise_bandwidth_ghz
.endc

.end
