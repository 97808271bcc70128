.control
* The deck runs op before this block, at the temperature of the search, for the bound.
* KICK SEARCH
* Pilots of 7 ns read the growth rate of the motional current after a kick. The kick that neither
* grows nor decays is bracketed from 0.4 of the bound from the operating point, stepping down by
* 4 or up by 2, then found by regula falsi (Illinois) on the rate against the cube of the kick.
* Towards the settled swing the rate falls about as the third or fourth power of the kick, which
* the cube follows far better than the log. Every oscillator of the deck runs in each pilot.
foreach name $oscillators
  let bound_$name = -i(v.x{$name}.vsupply) * const.kick_per_supply_amp
end
set operating = $curplot
setplot new
set search = $curplot
let pass = 0
let busy = 1
foreach name $oscillators
  let low_$name = 0
  let high_$name = 0
  let rise_$name = 0
  let fall_$name = 0
  let last_$name = 0
  let rate_$name = 0
  let kick_$name = {$operating}.bound_$name * 0.4
  let estimate_$name = kick_$name
end
while busy > 0
  foreach name $oscillators
    let level = kick_$name
    alter @i.x{$name}.xfbar.xfbar.ikick[pwl] = [ 0 0 10p $&level 60p $&level 70p 0 ]
  end
  tran $&const.max_step $&const.pilot_end 0 $&const.max_step
  set pilot = $curplot
  foreach name $oscillators
    let current = i(l.x{$name}.xfbar.xfbar.lm)
    let square = current^2 + (deriv(current) / const.kick_omega)^2
    let early = vecmax(square * (time ge const.pilot_early) * (time le const.pilot_early_end))
    let late = vecmax(square * (time ge const.pilot_late) * (time le const.pilot_end))
    let {$search}.rate_$name = ln(late / early) / 2 / (const.pilot_late - const.pilot_early)
  end
  setplot $search
  destroy $pilot
  let pass = pass + 1
  let busy = 0
  foreach name $oscillators
    if rate_$name < 0
      if last_$name < 0
        let rise_$name = rise_$name / 2
      end
      let high_$name = kick_$name
      let fall_$name = rate_$name
      let last_$name = -1
    else
      if last_$name > 0
        let fall_$name = fall_$name / 2
      end
      let low_$name = kick_$name
      let rise_$name = rate_$name
      let last_$name = 1
    end
    if low_$name = 0
      let kick_$name = high_$name / 4
      let busy = 1
    else
      if high_$name = 0
        let kick_$name = low_$name * 2
        let busy = 1
      else
        let cube = low_$name^3 + (high_$name^3 - low_$name^3) * rise_$name / (rise_$name - fall_$name)
        let kick_$name = cube^(1/3)
        if abs(ln(kick_$name / estimate_$name)) > $tolerance
          let busy = 1
        end
        let estimate_$name = kick_$name
      end
    end
  end
  if pass >= 10
    let busy = 0
  end
end

* START
* The start aims 5.5% below the settled swing, because the pilots read it 1 to 4.3% high against
* the end of the timed run (osc, push and tempco at every corner). A deck whose oscillators read
* otherwise sets start_share before the search.
if $?start_share
else
  set start_share = 0.945
end
foreach name $oscillators
  let level = estimate_$name * $start_share
  let shown = level * 1000
  echo "kick_{$name}{$suffix}_ma = $&shown"
  let shown = level / {$operating}.bound_$name
  echo "kick_{$name}{$suffix}_of_bound = $&shown"
  alter @i.x{$name}.xfbar.xfbar.ikick[pwl] = [ 0 0 10p $&level 60p $&level 70p 0 ]
end
echo "kick_passes{$suffix} = $&pass"

* TIMED RUN
tran $&const.max_step $&const.stop_time 0 $&const.max_step
write $rawfile
.endc
