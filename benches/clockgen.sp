clockgen bench: non-overlap, early phases, complements, parity and power
* ------------------------------------------------------------------------
* clockgen.sp   Clock generator phase timing, parity and power
* ------------------------------------------------------------------------

.param tclk=354.31n  tstart=1.2u
.param trelease={tstart+3.75*tclk}  tfirst={tstart+4*tclk}  tstop={tstart+11*tclk}

* supply
Vdd      vdd       0  PWL(0 0 1u {vdd})

* master clock and reset
Vclk     clk_src   0  PULSE(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
R1       clk_src   clk  1k
Vrst     rst_src   0  PWL(0 0 {trelease} 0 {trelease+1n} {vdd})
R2       rst_src   rst_n  1k

* device under test
XDUT     clk  rst_n  p1  p1n  p1e  p2  p2n  p2e  p1a  p1an  p1b  p1bn
+        p2a  p2an  p2b  p2bn  vdd  0  clockgen

* phase 1 and complement, 0.7 pF
* The B1 bank's 100 um P1 gates take about 0.1 pF a phase more than the
* 50 um gates did (48 fF of gate charge a volt for each 50 um device).
XC1      p1        0  cap_cmim  w=21.6u  l=21.6u
XC2      p1n       0  cap_cmim  w=21.6u  l=21.6u

* phase 2 and complement, 0.4 pF
XC3      p2        0  cap_cmim  w=16.3u  l=16.3u
XC4      p2n       0  cap_cmim  w=16.3u  l=16.3u

* early phases, 0.2 pF
XC5      p1e       0  cap_cmim  w=11.5u  l=11.5u
XC6      p2e       0  cap_cmim  w=11.5u  l=11.5u

* bank phases and complements, 0.4 pF for the 100 um P1 gates, 0.3 pF for
* the 50 um P2 shorts
XC7      p1a       0  cap_cmim  w=16.3u  l=16.3u
XC8      p1an      0  cap_cmim  w=16.3u  l=16.3u
XC9      p1b       0  cap_cmim  w=16.3u  l=16.3u
XC10     p1bn      0  cap_cmim  w=16.3u  l=16.3u
XC11     p2a       0  cap_cmim  w=14.1u  l=14.1u
XC12     p2an      0  cap_cmim  w=14.1u  l=14.1u
XC13     p2b       0  cap_cmim  w=14.1u  l=14.1u
XC14     p2bn      0  cap_cmim  w=14.1u  l=14.1u

* timing for the control section
.csparam supply={vdd}
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam tstop={tstop}

.control
save v(clk) v(p1) v(p1n) v(p1e) v(p2) v(p2n) v(p2e) v(p1a) v(p1an) v(p1b) v(p1bn)
+    v(p2a) v(p2an) v(p2b) v(p2bn) i(vdd)
tran 0.5n $&tstop
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* third clock after release is an A clock, the fourth a B clock
let t3 = tfirst + 2*tclk
let t3p2 = t3 + tclk/2
let t4 = t3 + tclk
let t4p2 = t4 + tclk/2
let t5 = t4 + tclk
let t5p2 = t5 + tclk/2

* ------------------------------------------------------------------------
* Phase order
* ------------------------------------------------------------------------

* non-overlap, both edges
meas tran p1_rise  when v(p1)=$&half  rise=1 from=$&t3
meas tran p1_fall  when v(p1)=$&half  fall=1 from=$&t3
meas tran p2_rise  when v(p2)=$&half  rise=1 from=$&t3
meas tran p2_fall  when v(p2)=$&half  fall=1 from=$&t3p2
meas tran p1_next  when v(p1)=$&half  rise=1 from=$&t3p2
let gap_p1_p2_ns = 1e9*(p2_rise - p1_fall)
let gap_p2_p1_ns = 1e9*(p1_next - p2_fall)
let nonoverlap_min_ns = min(gap_p1_p2_ns, gap_p2_p1_ns)
print gap_p1_p2_ns gap_p2_p1_ns nonoverlap_min_ns

* bank phases against the opposite main phase
meas tran p1a_fall when v(p1a)=$&half fall=1 from=$&t3
meas tran p2a_rise when v(p2a)=$&half rise=1 from=$&t3
meas tran p2a_fall when v(p2a)=$&half fall=1 from=$&t3p2
meas tran p1b_rise when v(p1b)=$&half rise=1 from=$&t3p2
let nonoverlap_bank_ns = 1e9*min(min(p2_rise - p1a_fall, p2a_rise - p1_fall), min(p1_next - p2a_fall, p1b_rise - p2_fall))
print nonoverlap_bank_ns

* early phases, falling and rising leads
meas tran p1e_fall when v(p1e)=$&half fall=1 from=$&t3
meas tran p2e_fall when v(p2e)=$&half fall=1 from=$&t3p2
meas tran p1e_rise when v(p1e)=$&half rise=1 from=$&t3
meas tran p2e_rise when v(p2e)=$&half rise=1 from=$&t3
let early_p1_ns = 1e9*(p1_fall - p1e_fall)
let early_p2_ns = 1e9*(p2_fall - p2e_fall)
let early_p1_rise_ns = 1e9*(p1_rise - p1e_rise)
let early_p2_rise_ns = 1e9*(p2_rise - p2e_rise)
print early_p1_ns early_p2_ns early_p1_rise_ns early_p2_rise_ns

* early phase of one side after the main phase of the other
meas tran p2_end   when v(p2)=$&half  fall=1 from=$&t3
let early_gap_ns = 1e9*min(p2e_rise - p1_fall, p1e_rise - p2_end)
print early_gap_ns

* ------------------------------------------------------------------------
* Complements and bank phases
* ------------------------------------------------------------------------

* Each phase is paired with its complement, and each bank phase with its
* main phase, on both edges. A phases switch in the third clock, B phases
* in the fourth, and every P2 pulse starts half a clock late.
let complement_skew_ns = 0
let ride_skew_ns = 0
set phases = ( p1  p2   p1a p2a  p1b p2b )
set mains  = ( p1  p2   p1  p2   p1  p2  )
set starts = ( t3  t3p2 t3  t3p2 t4  t4p2 )
set stops  = ( t4  t4p2 t4  t4p2 t5  t5p2 )
let index = 1
repeat 6
  set phase = $phases[$&index]
  set main = $mains[$&index]
  let from = $starts[$&index]
  let to = $stops[$&index]
  let up = -1
  let down = -1
  let up_n = -1
  let down_n = -1
  let up_main = -1
  let down_main = -1
  meas tran up        when v($phase)=$&half    rise=1 from=$&from to=$&to
  meas tran down      when v($phase)=$&half    fall=1 from=$&from to=$&to
  meas tran up_n      when v({$phase}n)=$&half rise=1 from=$&from to=$&to
  meas tran down_n    when v({$phase}n)=$&half fall=1 from=$&from to=$&to
  meas tran up_main   when v($main)=$&half     rise=1 from=$&from to=$&to
  meas tran down_main when v($main)=$&half     fall=1 from=$&from to=$&to
  let skew = 1e9*max(abs(up - down_n), abs(down - up_n))
  let ride = 1e9*max(abs(up - up_main), abs(down - down_main))
  echo "pair $phase: complement $&skew ns, against $main $&ride ns"
  let complement_skew_ns = max(complement_skew_ns, skew)
  let ride_skew_ns = max(ride_skew_ns, ride)
  let index = index + 1
end
print complement_skew_ns ride_skew_ns

* ------------------------------------------------------------------------
* Crossing times
* ------------------------------------------------------------------------

* Every 50% crossing of every output in the third (A) and fourth (B)
* clock, in ns after the CLK edge that starts it. A clock opens with the
* fall of the previous clock's P2 bank phase.
foreach clock 3 4
  let clock_from = tfirst + ($clock - 1)*tclk - 2n
  meas tran clk_up   when v(clk)=$&half rise=1 from=$&clock_from
  meas tran clk_down when v(clk)=$&half fall=1 from=$&clock_from
  let clock_to = clk_up + tclk
  echo "clock $clock: CLK rises at $&clk_up s"
  set both = ( p2e p2 p2n p1e p1 p1n p1a p1an )
  set rises = ( p2a p2bn )
  set falls = ( p2b p2an )
  if $clock = 4
    set both = ( p2e p2 p2n p1e p1 p1n p1b p1bn )
    set rises = ( p2b p2an )
    set falls = ( p2a p2bn )
  end
  foreach output $both $rises
    meas tran up when v($output)=$&half rise=1 from=$&clk_up to=$&clock_to
    let after = 1e9*(up - clk_up)
    set edge = "CLK rise"
    if up gt clk_down
      let after = 1e9*(up - clk_down)
      set edge = "CLK fall"
    end
    echo "crossing clock $clock $output rise $&after ns after $edge"
  end
  foreach output $both $falls
    meas tran down when v($output)=$&half fall=1 from=$&clk_up to=$&clock_to
    let after = 1e9*(down - clk_up)
    set edge = "CLK rise"
    if down gt clk_down
      let after = 1e9*(down - clk_down)
      set edge = "CLK fall"
    end
    echo "crossing clock $clock $output fall $&after ns after $edge"
  end
end

* ------------------------------------------------------------------------
* Edges, parity, power
* ------------------------------------------------------------------------

* edges, 10 to 90 percent, every output over the A and the B clock
let edge_max_ns = 0
foreach output p1 p1n p1e p2 p2n p2e p1a p1an p1b p1bn p2a p2an p2b p2bn
  let edge_up = 1
  let edge_down = 1
  meas tran edge_up   trig v($output) val=$&low  rise=1 from=$&t3 targ v($output) val=$&high rise=1 from=$&t3
  meas tran edge_down trig v($output) val=$&high fall=1 from=$&t3 targ v($output) val=$&low  fall=1 from=$&t3
  let edge_up_ns = 1e9*edge_up
  let edge_down_ns = 1e9*edge_down
  echo "edge $output rise $&edge_up_ns ns, fall $&edge_down_ns ns"
  let edge_max_ns = max(edge_max_ns, max(edge_up_ns, edge_down_ns))
end
print edge_max_ns

* parity over six clocks after release, sampled mid-phase
let parity_ok = 1
let clock = 0
repeat 6
  let expect_a = (clock % 2) eq 0
  let sample1 = tfirst + clock*tclk + tclk/4
  let sample2 = sample1 + tclk/2
  meas tran level_p1a  find v(p1a)  at=$&sample1
  meas tran level_p1b  find v(p1b)  at=$&sample1
  meas tran level_p1an find v(p1an) at=$&sample1
  meas tran level_p1bn find v(p1bn) at=$&sample1
  meas tran level_p2a  find v(p2a)  at=$&sample2
  meas tran level_p2b  find v(p2b)  at=$&sample2
  meas tran level_p2an find v(p2an) at=$&sample2
  meas tran level_p2bn find v(p2bn) at=$&sample2
  let right = ((level_p1a gt half) eq expect_a) and ((level_p1b gt half) eq not expect_a)
  let right = right and ((level_p2a gt half) eq expect_a) and ((level_p2b gt half) eq not expect_a)
  let right = right and ((level_p1an gt half) eq not expect_a) and ((level_p1bn gt half) eq expect_a)
  let right = right and ((level_p2an gt half) eq not expect_a) and ((level_p2bn gt half) eq expect_a)
  let parity_ok = parity_ok and right
  let clock = clock + 1
end
print parity_ok

* supply power over one A and one B clock
let power_start = tfirst + 4*tclk
let power_stop = power_start + 2*tclk
meas tran supply_current avg i(vdd) from=$&power_start to=$&power_stop
let power_uw = -1e6*supply_current*supply
print power_uw
rusage time
.endc

.end
