tomquad chain timing at the carrier, code 16
.param code=16 code_after=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/trim.inc

.save v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb) v(xdut.cleari) v(xdut.clearq)
+ v(xdut.sel0_0) v(xdut.sel0_1) v(xdut.sel0_2) v(xdut.sel0_3) v(xdut.sel0_4) v(xdut.sel0_5) v(xdut.sel0_6) v(xdut.sel0_7)
+ v(xdut.sel90_0) v(xdut.sel90_1) v(xdut.sel90_2) v(xdut.sel90_3) v(xdut.sel90_4) v(xdut.sel90_5) v(xdut.sel90_6) v(xdut.sel90_7)
+ v(xdut.sel180_0) v(xdut.sel180_1) v(xdut.sel180_2) v(xdut.sel180_3) v(xdut.sel180_4) v(xdut.sel180_5) v(xdut.sel180_6) v(xdut.sel180_7)
+ v(xdut.sel270_0) v(xdut.sel270_1) v(xdut.sel270_2) v(xdut.sel270_3) v(xdut.sel270_4) v(xdut.sel270_5) v(xdut.sel270_6) v(xdut.sel270_7)
+ v(xdut.xarray.xp0p.path) v(xdut.xarray.xp0n.path) v(xdut.xarray.xp90p.path) v(xdut.xarray.xp90n.path) v(xdut.xarray.xp180p.path) v(xdut.xarray.xp180n.path) v(xdut.xarray.xp270p.path) v(xdut.xarray.xp270n.path)
+ v(xdut.xarray.aip) v(xdut.xarray.ain) v(xdut.xarray.aqp) v(xdut.xarray.aqn)
+ v(xdut.vref) v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270) v(vdd) v(strb) v(oip) v(oin) v(oqp) v(oqn)
+ v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn) v(xdut.iop) v(xdut.ion) v(xdut.iqp) v(xdut.iqn) v(xdut.vcma) i(vsupply)
.tran 10p 40n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let strb = v(strb)
let iout = v(oip)-v(oin)
let qout = v(oqp)-v(oqn)
let xi = v(xdut.xip)-v(xdut.xin)
let xq = v(xdut.xqp)-v(xdut.xqn)
let p0 = v(xdut.p0)
let p90 = v(xdut.p90)
let p180 = v(xdut.p180)
let p270 = v(xdut.p270)
let iop = v(xdut.iop)
let ion = v(xdut.ion)
let vcma = v(xdut.vcma)
let xip = v(xdut.xip)
let xin = v(xdut.xin)
let evia = v(xdut.evia)
let evib = v(xdut.evib)
let evqa = v(xdut.evqa)
let evqb = v(xdut.evqb)
let cleari = v(xdut.cleari)
let clearq = v(xdut.clearq)
let vref = v(xdut.vref)
let aip = v(xdut.xarray.aip)
let pn0 = v(xdut.xarray.xp0p.path)
let pn180 = v(xdut.xarray.xp180p.path)
let sel0_0 = v(xdut.sel0_0)
let sel0_3 = v(xdut.sel0_3)
let sel0_4 = v(xdut.sel0_4)
let sel0_7 = v(xdut.sel0_7)
let sel180_0 = v(xdut.sel180_0)
let sel180_3 = v(xdut.sel180_3)
let sel180_4 = v(xdut.sel180_4)
let sel180_7 = v(xdut.sel180_7)
wrdata wave.txt strb iout qout xi xq p0 p90 p180 p270 iop ion vcma xip xin evia evib evqa evqb cleari clearq vref aip pn0 pn180 sel0_0 sel0_3 sel0_4 sel0_7 sel180_0 sel180_3 sel180_4 sel180_7

* first phase edges after reset and the strobe
meas tran first_p0_rise when v(xdut.p0)=0.6 rise=1
meas tran first_p90_rise when v(xdut.p90)=0.6 rise=1
meas tran first_strobe_rise when v(strb)=0.6 rise=1
meas tran supply_current avg i(vsupply) from=20n to=40n
let power = -supply_current*v(vdd)[0]*1000
echo "power_mw = $&power"

* held outputs at each strobe rising edge
let half = v(vdd)[0]/2
foreach n 1 2 3 4 5 6 7
  let strobe = -1
  meas tran strobe when v(strb)=$&half rise=$n
  if strobe lt 0
    echo "strobe_{$n}_ns = none, no strobe edge"
  else
    meas tran iout_at find iout at=$&strobe
    meas tran qout_at find qout at=$&strobe
    meas tran xi_at find xi at=$&strobe
    meas tran xq_at find xq at=$&strobe
    let figure = strobe*1e9
    echo "strobe_{$n}_ns = $&figure"
    let figure = iout_at*1000
    echo "strobe_{$n}_iout_mv = $&figure"
    let figure = qout_at*1000
    echo "strobe_{$n}_qout_mv = $&figure"
    let figure = xi_at*1000
    echo "strobe_{$n}_xi_mv = $&figure"
    let figure = xq_at*1000
    echo "strobe_{$n}_xq_mv = $&figure"
  end
end

* handover timing over two whole frames after the start-up
let start = 17.5n
let stop = 37.5n
let windows = 16
let frames = 2
let strobes = 4
let settle_level = 0.9*v(vdd)[0]
let share_i = (evia + evib + abs(evia - evib))/2
let share_q = (evqa + evqb + abs(evqa - evqb))/2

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
    meas tran open when v(xdut.p{$path})=$&half rise=$&n from=$&start to=$&stop
    let previous = -1
    let close = -1
    if open gt 0
      let from = open - 1.25n
      meas tran previous when v(xdut.p{$path})=$&half fall=1 from=$&from to=$&open
      let to = open + 1.25n
      meas tran close when v(xdut.p{$path})=$&half fall=1 from=$&open to=$&to
    end
    if (open lt 0) | (previous lt 0) | (close lt 0)
      let missing = missing + 1
    else
      let count_open = 0
      let count_close = 0
      foreach k 0 1 2 3 4 5 6 7
        meas tran at_open find v(xdut.sel{$path}_{$k}) at=$&open
        meas tran at_close find v(xdut.sel{$path}_{$k}) at=$&close
        if at_open gt half
          let count_open = count_open + 1
          let settled = -1
          meas tran settled when v(xdut.sel{$path}_{$k})=$&settle_level rise=1 from=$&previous to=$&close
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
    let both = (v(xdut.sel{$path}_{$k}) gt half) & (v(xdut.sel{$path}_{$after}) gt half)
    meas tran overlap_time integ both from=$&start to=$&stop
    let overlap = max(overlap, overlap_time)
    let n = 1
    while n le frames
      let fall = -1
      meas tran fall when v(xdut.sel{$path}_{$k})=$&half fall=$&n from=$&start to=$&stop
      let rise = -1
      if fall gt 0
        let from = fall - 0.625n
        let to = fall + 0.625n
        meas tran rise when v(xdut.sel{$path}_{$after})=$&half rise=1 from=$&from to=$&to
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
  meas tran ev_on when v(xdut.evia)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(xdut.sel180_3)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(xdut.sel0_3)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(xdut.cleari)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(xdut.evia)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(xdut.sel0_0)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(xdut.p0)=$&half rise=1 from=$&first_on to=$&to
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
  meas tran ev_on when v(xdut.evib)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(xdut.sel180_7)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(xdut.sel0_7)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(xdut.cleari)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(xdut.evib)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(xdut.sel0_4)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(xdut.p0)=$&half rise=1 from=$&first_on to=$&to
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
  meas tran ev_on when v(xdut.evqa)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(xdut.sel270_3)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(xdut.sel90_3)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(xdut.clearq)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(xdut.evqa)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(xdut.sel90_0)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(xdut.p90)=$&half rise=1 from=$&first_on to=$&to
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
  meas tran ev_on when v(xdut.evqb)=$&half rise=$&n from=$&start to=$&stop
  let lag_fall = -1
  let lead_fall = -1
  let clear_fall = -1
  if ev_on gt 0
    let from = ev_on - 0.625n
    let to = ev_on + 0.625n
    meas tran lag_fall when v(xdut.sel270_7)=$&half fall=1 from=$&from to=$&to
    let from = ev_on - 1.25n
    meas tran lead_fall when v(xdut.sel90_7)=$&half fall=1 from=$&from to=$&ev_on
    meas tran clear_fall when v(xdut.clearq)=$&half fall=1 from=$&from to=$&to
  end
  if (ev_on lt 0) | (lag_fall lt 0) | (lead_fall lt 0) | (clear_fall lt 0)
    let missing = missing + 1
  else
    let after_select = min(after_select, ev_on - max(lag_fall, lead_fall))
    let after_clear = min(after_clear, ev_on - clear_fall)
  end
  let ev_off = -1
  meas tran ev_off when v(xdut.evqb)=$&half fall=$&n from=$&start to=$&stop
  let first_on = -1
  let first_open = -1
  if ev_off gt 0
    let from = ev_off - 0.625n
    let to = ev_off + 1.25n
    meas tran first_on when v(xdut.sel90_4)=$&half rise=1 from=$&from to=$&to
  end
  if first_on gt 0
    let to = first_on + 1.25n
    meas tran first_open when v(xdut.p90)=$&half rise=1 from=$&first_on to=$&to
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
    meas tran clear_on when v(xdut.cleari)=$&half rise=1 from=$&strobe to=$&to
    if (ev_on lt 0) | (clear_on lt 0)
      let missing = missing + 1
    else
      let settled = min(settled, strobe - ev_on)
      let held = min(held, clear_on - strobe)
    end
    let ev_on = -1
    meas tran ev_on when share_q=$&half rise=1 from=$&from to=$&strobe
    let clear_on = -1
    meas tran clear_on when v(xdut.clearq)=$&half rise=1 from=$&strobe to=$&to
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
