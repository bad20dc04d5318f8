tomquad sequencer: select, share and clear timing and the strobe position, on the array's lines

* phase generator, sequencer and array, the Gm drains held at their level
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Xbias ibias vcma vbn vref vdd 0 tomquad_bias
Vclock clock_source 0 PULSE(0 {vdd} 0 30p 30p 282.5p 625p)
Rclock clock_source ckin 50
Vreset reset_source 0 PWL(0 0 2.17n 0 2.2n {vdd})
Rreset reset_source rstb 1k
Xphase ckin rstb vdd 0 0 0 0 p0 p90 p180 p270 ck ckb rstq vdd 0 tomquad_phasegen
Cwp0 p0 0 50f
Cwp90 p90 0 50f
Cwp180 p180 0 50f
Cwp270 p270 0 50f
Xseq p0 p90 p180 p270 rstq
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel90_0 sel90_1 sel90_2 sel90_3 sel90_4 sel90_5 sel90_6 sel90_7
+ sel180_0 sel180_1 sel180_2 sel180_3 sel180_4 sel180_5 sel180_6 sel180_7
+ sel270_0 sel270_1 sel270_2 sel270_3 sel270_4 sel270_5 sel270_6 sel270_7
+ evia evib evqa evqb cleari clearq strb vdd 0 tomquad_sequencer
Cstrb strb 0 100f
Vdrain drain 0 {vdd/2}
Xarray drain drain drain drain p0 p90 p180 p270
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel90_0 sel90_1 sel90_2 sel90_3 sel90_4 sel90_5 sel90_6 sel90_7
+ sel180_0 sel180_1 sel180_2 sel180_3 sel180_4 sel180_5 sel180_6 sel180_7
+ sel270_0 sel270_1 sel270_2 sel270_3 sel270_4 sel270_5 sel270_6 sel270_7
+ evia evib evqa evqb cleari clearq
+ xip xin xqp xqn rstq vref 0 tomquad_array

.save v(vdd) v(p0) v(p90) v(p180) v(p270) v(evia) v(evib) v(evqa) v(evqb) v(cleari) v(clearq) v(strb)
+ v(sel0_0) v(sel0_1) v(sel0_2) v(sel0_3) v(sel0_4) v(sel0_5) v(sel0_6) v(sel0_7)
+ v(sel90_0) v(sel90_1) v(sel90_2) v(sel90_3) v(sel90_4) v(sel90_5) v(sel90_6) v(sel90_7)
+ v(sel180_0) v(sel180_1) v(sel180_2) v(sel180_3) v(sel180_4) v(sel180_5) v(sel180_6) v(sel180_7)
+ v(sel270_0) v(sel270_1) v(sel270_2) v(sel270_3) v(sel270_4) v(sel270_5) v(sel270_6) v(sel270_7)
.tran 10p 40n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let settle_level = 0.9*v(vdd)[0]

* two whole frames after the start-up
let start = 17.5n
let stop = 37.5n
let windows = 16
let frames = 2
let strobes = 4
let share_i = (v(evia) + v(evib) + abs(v(evia) - v(evib)))/2
let share_q = (v(evqa) + v(evqb) + abs(v(evqa) - v(evqb)))/2

* Every edge below is looked for in its own frame only, bounded by the anchor edge of that frame.
* An edge that is not there is counted in missing_edges, which must read 0.
let missing = 0

* windows: exactly one select high at each window's opening and closing, and the least margin from
* that select's 90 % rise to the opening. A path's counter steps at the close of its window, so the
* select of a window rose after the previous close.
foreach path 0 90 180 270
  let worst = 1
  let wrong = 0
  let n = 1
  while n le windows
    let open = -1
    meas tran open when v(p{$path})=$&half rise=$&n from=$&start to=$&stop
    let previous = -1
    let close = -1
    if open gt 0
      let from = open - 1.25n
      meas tran previous when v(p{$path})=$&half fall=1 from=$&from to=$&open
      let to = open + 1.25n
      meas tran close when v(p{$path})=$&half fall=1 from=$&open to=$&to
    end
    if (open lt 0) | (previous lt 0) | (close lt 0)
      let missing = missing + 1
    else
      let count_open = 0
      let count_close = 0
      foreach k 0 1 2 3 4 5 6 7
        meas tran at_open find v(sel{$path}_{$k}) at=$&open
        meas tran at_close find v(sel{$path}_{$k}) at=$&close
        if at_open gt half
          let count_open = count_open + 1
          let settled = -1
          meas tran settled when v(sel{$path}_{$k})=$&settle_level rise=1 from=$&previous to=$&close
          if settled lt 0
            let missing = missing + 1
          else
            let worst = min(worst, open - settled)
          end
        end
        if at_close gt half
          let count_close = count_close + 1
        end
      end
      if (count_open ne 1) | (count_close ne 1)
        let wrong = wrong + 1
      end
    end
    let n = n + 1
  end
  let figure = worst*1e12
  echo "select_margin_{$path}_ps = $&figure"
  echo "select_count_errors_{$path} = $&wrong"
end

* selects of one path: the least gap from a fall to the next rise, at the bank boundaries (units 3
* to 4 and 7 to 0) and inside the banks, and the longest time that two adjacent selects are both
* above half
foreach path 0 90 180 270
  let boundary = 1
  let inside = 1
  let overlap = 0
  foreach k 0 1 2 3 4 5 6 7
    let after = $k + 1
    if after gt 7
      let after = 0
    end
    set after = "$&after"
    let both = (v(sel{$path}_{$k}) gt half) & (v(sel{$path}_{$after}) gt half)
    meas tran overlap_time integ both from=$&start to=$&stop
    let overlap = max(overlap, overlap_time)
    let n = 1
    while n le frames
      let fall = -1
      meas tran fall when v(sel{$path}_{$k})=$&half fall=$&n from=$&start to=$&stop
      let rise = -1
      if fall gt 0
        let from = fall - 0.625n
        let to = fall + 0.625n
        meas tran rise when v(sel{$path}_{$after})=$&half rise=1 from=$&from to=$&to
      end
      if (fall lt 0) | (rise lt 0)
        let missing = missing + 1
      else
        if ($k eq 3) | ($k eq 7)
          let boundary = min(boundary, rise - fall)
        else
          let inside = min(inside, rise - fall)
        end
      end
      let n = n + 1
    end
  end
  let figure = boundary*1e12
  echo "bank_boundary_gap_{$path}_ps = $&figure"
  let figure = inside*1e12
  echo "select_gap_inside_{$path}_ps = $&figure"
  let figure = overlap*1e12
  echo "select_overlap_{$path}_ps = $&figure"
end

* I pair: EV of a bank after both paths' last select of that bank has fallen, CLEAR off
* before each EV turns on, and EV off before the bank's first select and window of its next
* integration
let after_select = 1
let after_clear = 1
let before_select = 1
let before_window = 1
let n = 1
while n le frames
  let ev_on = -1
  meas tran ev_on when v(evia)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(sel180_3)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(sel0_3)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(cleari)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(evia)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(sel0_0)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(p0)=$&half rise=1 from=$&first_on to=$&to
  end
  if (ev_off lt 0) | (first_on lt 0) | (first_open lt 0)
    let missing = missing + 1
  else
    let before_select = min(before_select, first_on - ev_off)
    let before_window = min(before_window, first_open - ev_off)
  end
  let n = n + 1
end
let n = 1
while n le frames
  let ev_on = -1
  meas tran ev_on when v(evib)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(sel180_7)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(sel0_7)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(cleari)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(evib)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(sel0_4)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(p0)=$&half rise=1 from=$&first_on to=$&to
  end
  if (ev_off lt 0) | (first_on lt 0) | (first_open lt 0)
    let missing = missing + 1
  else
    let before_select = min(before_select, first_on - ev_off)
    let before_window = min(before_window, first_open - ev_off)
  end
  let n = n + 1
end
let figure = after_select*1e12
echo "ev_after_select_i_ps = $&figure"
let figure = after_clear*1e12
echo "ev_after_clear_i_ps = $&figure"
let figure = before_select*1e12
echo "ev_before_select_i_ps = $&figure"
let figure = before_window*1e12
echo "ev_before_window_i_ps = $&figure"

* Q pair: EV of a bank after both paths' last select of that bank has fallen, CLEAR off
* before each EV turns on, and EV off before the bank's first select and window of its next
* integration
let after_select = 1
let after_clear = 1
let before_select = 1
let before_window = 1
let n = 1
while n le frames
  let ev_on = -1
  meas tran ev_on when v(evqa)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(sel270_3)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(sel90_3)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(clearq)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(evqa)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(sel90_0)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(p90)=$&half rise=1 from=$&first_on to=$&to
  end
  if (ev_off lt 0) | (first_on lt 0) | (first_open lt 0)
    let missing = missing + 1
  else
    let before_select = min(before_select, first_on - ev_off)
    let before_window = min(before_window, first_open - ev_off)
  end
  let n = n + 1
end
let n = 1
while n le frames
  let ev_on = -1
  meas tran ev_on when v(evqb)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(sel270_7)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(sel90_7)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(clearq)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(evqb)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(sel90_4)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(p90)=$&half rise=1 from=$&first_on to=$&to
  end
  if (ev_off lt 0) | (first_on lt 0) | (first_open lt 0)
    let missing = missing + 1
  else
    let before_select = min(before_select, first_on - ev_off)
    let before_window = min(before_window, first_open - ev_off)
  end
  let n = n + 1
end
let figure = after_select*1e12
echo "ev_after_select_q_ps = $&figure"
let figure = after_clear*1e12
echo "ev_after_clear_q_ps = $&figure"
let figure = before_select*1e12
echo "ev_before_select_q_ps = $&figure"
let figure = before_window*1e12
echo "ev_before_window_q_ps = $&figure"

* strobe: each rise lies in a share state of both pairs, after that state's EV rise and before the
* CLEAR that ends it
let settled = 1
let held = 1
let n = 1
while n le strobes
  let strobe = -1
  meas tran strobe when v(strb)=$&half rise=$&n from=$&start to=$&stop
  if strobe lt 0
    let missing = missing + 1
  else
    let from = strobe - 2.5n
    let to = strobe + 2.5n
    let ev_on = -1
    meas tran ev_on when share_i=$&half rise=1 from=$&from to=$&strobe
    let clear_on = -1
    meas tran clear_on when v(cleari)=$&half rise=1 from=$&strobe to=$&to
    if (ev_on lt 0) | (clear_on lt 0)
      let missing = missing + 1
    else
      let settled = min(settled, strobe - ev_on)
      let held = min(held, clear_on - strobe)
    end
    let ev_on = -1
    meas tran ev_on when share_q=$&half rise=1 from=$&from to=$&strobe
    let clear_on = -1
    meas tran clear_on when v(clearq)=$&half rise=1 from=$&strobe to=$&to
    if (ev_on lt 0) | (clear_on lt 0)
      let missing = missing + 1
    else
      let settled = min(settled, strobe - ev_on)
      let held = min(held, clear_on - strobe)
    end
  end
  let n = n + 1
end
let figure = settled*1e12
echo "strobe_after_ev_ps = $&figure"
let figure = held*1e12
echo "strobe_before_clear_ps = $&figure"
echo "missing_edges = $&missing"
.endc
.end
