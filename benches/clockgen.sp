clockgen bench: non-overlap, early phases, parity, capture and power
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
XDUT     clk  rst_n  p1  p1e  p2  p2e  p1a  p1b  p2a  p2b  strb  cap  vdd  0  clockgen

* switch gates and wiring, 1.5 pF
XC1      p1        0  cap_cmim  w=31.6u  l=31.6u
XC2      p1e       0  cap_cmim  w=31.6u  l=31.6u
XC3      p2        0  cap_cmim  w=31.6u  l=31.6u
XC4      p2e       0  cap_cmim  w=31.6u  l=31.6u

* bank switches, 0.8 pF
XC5      p1a       0  cap_cmim  w=23.1u  l=23.1u
XC6      p1b       0  cap_cmim  w=23.1u  l=23.1u
XC7      p2a       0  cap_cmim  w=23.1u  l=23.1u
XC8      p2b       0  cap_cmim  w=23.1u  l=23.1u

* comparator strobe, 50 fF
XC9      strb      0  cap_cmim  w=5.8u   l=5.8u

* register clock pins, 20 fF
XC10     cap       0  cap_cmim  w=3.7u   l=3.7u

* timing for the control section
.csparam supply={vdd}
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam tstop={tstop}

.control
save v(p1) v(p1e) v(p2) v(p2e) v(p1a) v(p1b) v(p2a) v(p2b) v(strb) v(cap) i(vdd)
tran 0.5n $&tstop
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* third clock after release: P1 from t3, P2 from t3 + tclk/2
let t3 = tfirst + 2*tclk
let t3p2 = t3 + tclk/2
let t4 = t3 + tclk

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

* bank phases against the opposite main phase (third clock is an A clock)
meas tran p1a_fall when v(p1a)=$&half fall=1 from=$&t3
meas tran p2a_rise when v(p2a)=$&half rise=1 from=$&t3
meas tran p2a_fall when v(p2a)=$&half fall=1 from=$&t3p2
meas tran p1b_rise when v(p1b)=$&half rise=1 from=$&t3p2
let nonoverlap_bank_ns = 1e9*min(min(p2_rise - p1a_fall, p2a_rise - p1_fall), min(p1_next - p2a_fall, p1b_rise - p2_fall))
print nonoverlap_bank_ns

* early phases
meas tran p1e_fall when v(p1e)=$&half fall=1 from=$&t3
meas tran p2e_fall when v(p2e)=$&half fall=1 from=$&t3p2
let early_p1_ns = 1e9*(p1_fall - p1e_fall)
let early_p2_ns = 1e9*(p2_fall - p2e_fall)
print early_p1_ns early_p2_ns

* strobe after P2E, capture at the end of the next P1
meas tran strb_rise when v(strb)=$&half rise=1 from=$&t3p2
meas tran cap_rise  when v(cap)=$&half  rise=1 from=$&strb_rise
let strobe_after_p2e_ns = 1e9*(strb_rise - p2e_fall)
let strobe_to_capture_ns = 1e9*(cap_rise - strb_rise)
print strobe_after_p2e_ns strobe_to_capture_ns

* edges, 10 to 90 percent
meas tran p1_tr  trig v(p1)  val=$&low  rise=1 from=$&t3 targ v(p1)  val=$&high rise=1 from=$&t3
meas tran p1_tf  trig v(p1)  val=$&high fall=1 from=$&t3 targ v(p1)  val=$&low  fall=1 from=$&t3
meas tran p2e_tr trig v(p2e) val=$&low  rise=1 from=$&t3 targ v(p2e) val=$&high rise=1 from=$&t3
meas tran p2e_tf trig v(p2e) val=$&high fall=1 from=$&t3 targ v(p2e) val=$&low  fall=1 from=$&t3
meas tran p1a_tr trig v(p1a) val=$&low  rise=1 from=$&t3 targ v(p1a) val=$&high rise=1 from=$&t3
meas tran p1a_tf trig v(p1a) val=$&high fall=1 from=$&t3 targ v(p1a) val=$&low  fall=1 from=$&t3
let edge_max_ns = 1e9*max(max(max(p1_tr, p1_tf), max(p2e_tr, p2e_tf)), max(p1a_tr, p1a_tf))
print edge_max_ns

* parity over six clocks after release, sampled mid-phase
let parity_ok = 1
let clock = 0
repeat 6
  let expect_a = (clock % 2) eq 0
  let sample1 = tfirst + clock*tclk + tclk/4
  let sample2 = sample1 + tclk/2
  meas tran level_p1a find v(p1a) at=$&sample1
  meas tran level_p1b find v(p1b) at=$&sample1
  meas tran level_p2a find v(p2a) at=$&sample2
  meas tran level_p2b find v(p2b) at=$&sample2
  let right = ((level_p1a gt half) eq expect_a) and ((level_p1b gt half) eq not expect_a)
  let right = right and ((level_p2a gt half) eq expect_a) and ((level_p2b gt half) eq not expect_a)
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
