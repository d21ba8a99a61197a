Khurep input stage setup and hold, BIST mux and flip-flop of D0 against CLK

.param rise=1 hold=0 offset=1n

* SUPPLIES
* The macro's own supply feeds the input stage, the bench's buffers have theirs.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* CLOCK
* One rising edge at the pin near 1.35 ns and a falling one 1.6 ns later.
Vclk clk_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.8n {vdd} 2.9n 0)
Xbuf_clk clk clk_src vbench 0 sg13g2_buf_4

* DATA
* rise selects a captured 1 (Q rises) or a captured 0. For setup, D moves from the old value to the
* new one offset before the clock edge. For hold, D carries the new value from the start and moves
* back to the old one offset after the edge. Either way the flip-flop must take the new value.
.param first={vdd * (rise * hold + (1 - rise) * (1 - hold))}
.param change={1.35n + (2 * hold - 1) * offset}
Vd d_src 0 pwl(0 {first} {change - 0.05n} {first} {change + 0.05n} {vdd - first})
Xbuf_d d d_src vbench 0 sg13g2_buf_1

* BIST MUX AND FLIP-FLOP
* BIST_EN is low, as in normal use, so the mux passes the pin.
Xmux_d0 d 0 vss d0_m vdd vss mux2
Xff_d0 d0_m clk_int d0_q d0_qn vdd vss dff

* Q LOAD
* d0_q drives the write driver of bit 0 in the column group.
Xwrite d0_q wen wr wrb vdd vss write_driver
Cwire_wr wr vss 5f
Cwire_wrb wrb vss 5f

* CLOCK PATH
* The timing block buffers CLK into clk_int, which clocks all 14 input flip-flops. CE and WE are
* low and SAE never fires, so no access starts.
Xtiming clk vss vss vss clk_int wl_en ren wen rd pch_n vdd vss timing_control
Cwire_clk_int clk_int vss 12f
Xff_ce vss clk_int ce_q ce_qn vdd vss dff
Xff_we vss clk_int we_q we_qn vdd vss dff
Xff_a0 vss clk_int a0_q a0_qn vdd vss dff
Xff_a1 vss clk_int a1_q a1_qn vdd vss dff
Xff_a2 vss clk_int a2_q a2_qn vdd vss dff
Xff_a3 vss clk_int a3_q a3_qn vdd vss dff
Xff_a4 vss clk_int a4_q a4_qn vdd vss dff
Xff_a5 vss clk_int a5_q a5_qn vdd vss dff
Xff_d1 vss clk_int d1_q d1_qn vdd vss dff
Xff_d2 vss clk_int d2_q d2_qn vdd vss dff
Xff_d3 vss clk_int d3_q d3_qn vdd vss dff
Xff_tm0 vss clk_int tm0_q tm0_qn vdd vss dff
Xff_tm1 vss clk_int tm1_q tm1_qn vdd vss dff

* STORED STATE
* The flip-flop under test holds the old value and its open master follows D. The others hold 0.
.ic v(xff_d0.m1)={first} v(xff_d0.m2)={vdd - first} v(xff_d0.s1)={vdd * rise} v(xff_d0.s2)={vdd * (1 - rise)}
.ic v(xff_ce.m1)=0 v(xff_ce.s1)={vdd} v(xff_we.m1)=0 v(xff_we.s1)={vdd}
.ic v(xff_a0.m1)=0 v(xff_a0.s1)={vdd} v(xff_a1.m1)=0 v(xff_a1.s1)={vdd}
.ic v(xff_a2.m1)=0 v(xff_a2.s1)={vdd} v(xff_a3.m1)=0 v(xff_a3.s1)={vdd}
.ic v(xff_a4.m1)=0 v(xff_a4.s1)={vdd} v(xff_a5.m1)=0 v(xff_a5.s1)={vdd}
.ic v(xff_d1.m1)=0 v(xff_d1.s1)={vdd} v(xff_d2.m1)=0 v(xff_d2.s1)={vdd}
.ic v(xff_d3.m1)=0 v(xff_d3.s1)={vdd} v(xff_tm0.m1)=0 v(xff_tm0.s1)={vdd}
.ic v(xff_tm1.m1)=0 v(xff_tm1.s1)={vdd}
.csparam half={vdd/2}

.control
set num_threads=1
save clk d d0_q

* FAILED CAPTURE
* A capture fails when d0_q is not on the new side of vdd/2 at the falling CLK edge (2.8 ns at the
* source, earlier than at 100 MHz), or not yet there 10% after the clock-to-Q delay that the same
* edge of D gives with 0.8 ns of setup or hold. The search assumes that every offset above the boundary passes. Both ends are
* checked, and a case whose ends do not fail and pass leaves setup_ns and hold_ns unprinted.
* Vectors live in the plot of their own run, so results are carried in variables.
set low_end = -0.4e-9
set high_end = 0.8e-9
set failed = 0
set worst_setup = -1
set worst_hold = -1

foreach case 1 2 3 4
  if $case eq 1
    set mode = 0
    set edge = 1
    set name = setup_rise
  end
  if $case eq 2
    set mode = 0
    set edge = 0
    set name = setup_fall
  end
  if $case eq 3
    set mode = 1
    set edge = 1
    set name = hold_rise
  end
  if $case eq 4
    set mode = 1
    set edge = 0
    set name = hold_fall
  end
  alterparam rise = $edge
  alterparam hold = $mode

  * REFERENCE DELAY
  alterparam offset = $high_end
  reset
  tran 20p 3.2n
  meas tran t_clk when v(clk)=$&half rise=1
  meas tran t_q when v(d0_q)=$&half cross=1 td=1n
  let clk_to_q = t_q - t_clk
  let t_check = t_clk + 1.1 * clk_to_q
  meas tran q_check find v(d0_q) at=$&t_check
  meas tran q_fall find v(d0_q) at=2.8n
  let sign = 2 * $edge - 1
  let high_ok = ((q_check - half) * sign gt 0) & ((q_fall - half) * sign gt 0)
  meas tran t_d when v(d)=$&half cross=1
  let skew = (t_clk - t_d) * (1 - 2 * $mode)
  let clk_to_q_ns = clk_to_q * 1e9
  set clk_to_q_ns = "$&clk_to_q_ns"
  set t_check = "$&t_check"
  set high_ok = "$&high_ok"
  set skew = "$&skew"

  * LOW END
  alterparam offset = $low_end
  reset
  tran 20p 3.2n
  meas tran q_check find v(d0_q) at=$t_check
  meas tran q_fall find v(d0_q) at=2.8n
  let sign = 2 * $edge - 1
  let low_fails = ((q_check - half) * sign le 0) | ((q_fall - half) * sign le 0)
  set low_fails = "$&low_fails"

  * BISECTION
  * Nine steps by count leave the boundary within 2.4 ps.
  if $high_ok & $low_fails
    set low = $low_end
    set high = $high_end
    repeat 9
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      alterparam offset = $middle
      reset
      tran 20p 3.2n
      meas tran q_check find v(d0_q) at=$t_check
      meas tran q_fall find v(d0_q) at=2.8n
      let sign = 2 * $edge - 1
      let middle_ok = ((q_check - half) * sign gt 0) & ((q_fall - half) * sign gt 0)
      if middle_ok
        set high = "$middle"
        meas tran t_clk when v(clk)=$&half rise=1
        meas tran t_d when v(d)=$&half cross=1
        let skew = (t_clk - t_d) * (1 - 2 * $mode)
        set skew = "$&skew"
      else
        set low = "$middle"
      end
    end

    * Setup and hold are taken at the pins, between the CLK and D crossings of vdd/2.
    let figure = $skew * 1e9
    echo {$name}_ns = $&figure
    echo clk_to_q_{$name}_ns = $clk_to_q_ns
    if $mode eq 0
      let worst = max($worst_setup, figure)
      set worst_setup = "$&worst"
    else
      let worst = max($worst_hold, figure)
      set worst_hold = "$&worst"
    end
  else
    echo input_stage: $name does not fail at $low_end s and pass at $high_end s
    set failed = 1
  end
end

if $failed eq 0
  echo setup_ns = $worst_setup
  echo hold_ns = $worst_hold
end
.endc

.end
