Picquad production self-test

.include netlist/picquad.spice

* Ramp the supply and reference from 0
vvdd vdd 0 pwl(0 0 100n {vdd})
vvss vss 0 0
iiref vdd iref pwl(0 0 100n 20u)

* Hold RF and LO quiet behind 100 ohm differential
vrfp rf_source_p 0 0
vrfn rf_source_n 0 0
rrfp rf_source_p rfp 50
rrfn rf_source_n rfn 50
vlop lo_source_p 0 0
vlon lo_source_n 0 0
rlop lo_source_p lop 50
rlon lo_source_n lon 50

* Hold the gain range, the first unless a row sets gsel, then raise GSEL
* at 3.7 us, after DONE, while the test levels stay applied
.param gsel=0
vgsel gsel_source 0 pwl(0 {gsel*vdd} 3.7u {gsel*vdd} 3.701u {vdd})
rgsel gsel_source gsel 1k

* Load the outputs
coutp outp 0 250f
coutn outn 0 250f

* Drive the tester pins
* TCLK rises at 50 ns plus whole periods. The circuit settles in normal
* mode until TEST rises at 1.5 us; the reset release at 1.7 us falls
* midway between two edges, so the testmux settles during reset.
vtclk tclk_source 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rtclk tclk_source tclk 50
vtrst trst_source 0 pwl(0 0 1.7u 0 1.701u {vdd})
rtrst trst_source trst_n 50
vtest test_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
rtest test_source test 50

xpicquad vdd vss iref rfp rfn lop lon outp outn tclk trst_n test
+ sig3 sig2 sig1 sig0 pass done dec gsel picquad

* Read the quad current from the loads
* Each replica is the core's load (two res_high_po strips of the loads' size)
* held at that load's own terminal voltages, so it carries the load's current.
* Only VDD and the core's output nets are read, which keep their names
* in an extracted core.
.include bench/load_strip.spice
xrrpa vdd rrpm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
xrrpb rrpm rrp 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
vrrp rrp rrp_e 0
errp rrp_e 0 xpicquad.op 0 1
xrrna vdd rrnm 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
xrrnb rrnm rrn 0 sky130_fd_pr__res_high_po_5p73 l={lstrip}
vrrn rrn rrn_e 0
errn rrn_e 0 xpicquad.on 0 1

.control
set num_threads=1
save v(vdd) v(tclk) v(trst_n) v(test) v(outp) v(outn) v(dec)
+ v(sig3) v(sig2) v(sig1) v(sig0) v(pass) v(done)
+ v(xpicquad.comp_clk) v(xpicquad.vrf_cm) v(xpicquad.vlo_cm)
+ v(xpicquad.gp) v(xpicquad.gn) v(xpicquad.lp) v(xpicquad.ln)
+ i(vrrp) i(vrrn)

* keep ngspice's default trtol of 7
* The logic's XSPICE bridges would lower it to 1 for the whole circuit.
set xtrtol=7

* Cap the step at the logic's 1 ns tick
* Icarus reports a time reversal when ngspice backs up by more than a tick.
echo "selftest: power-up, TEST at 1.5 us, reset release at 1.7 us, GSEL high at 3.7 us, 4.1 us of transient"
tran 1n 4.1u 0 1n

* Name the signals
let vrf = v(xpicquad.vrf_cm)
let vlo = v(xpicquad.vlo_cm)
let iq = 0.5 * (i(vrrp) + i(vrrn))
let far = 1e3

* Read the final logic levels
let last = length(time) - 1
let half = 0.5 * v(vdd)[last]
let pass_bit = v(pass)[last] gt half
let done_bit = v(done)[last] gt half
let sig3_bit = v(sig3)[last] gt half
let sig2_bit = v(sig2)[last] gt half
let sig1_bit = v(sig1)[last] gt half
let sig0_bit = v(sig0)[last] gt half
let signature_errors = abs(sig3_bit - 1) + sig2_bit + sig1_bit + abs(sig0_bit - 1)
echo "selftest: SIG $&sig3_bit $&sig2_bit $&sig1_bit $&sig0_bit, DONE $&done_bit, PASS $&pass_bit"

* Read the normal-mode bias before TEST
* Each figure is averaged over the TCLK periods that end at 1.4 and 1.5 us,
* which cancels the comparator's kickback in normal mode. The two may
* differ by at most 0.2%, 0.1% for each 50 ns between them.
let vrf_a = -1
let vrf_pre = -1
let vlo_a = -1
let vlo_pre = -1
let iq_a = -1
let iq_pre = -1
meas tran vrf_a avg v(xpicquad.vrf_cm) from=1300n to=1400n
meas tran vrf_pre avg v(xpicquad.vrf_cm) from=1400n to=1500n
meas tran vlo_a avg v(xpicquad.vlo_cm) from=1300n to=1400n
meas tran vlo_pre avg v(xpicquad.vlo_cm) from=1400n to=1500n
meas tran iq_a avg iq from=1300n to=1400n
meas tran iq_pre avg iq from=1400n to=1500n
if (vrf_a le 0) or (vrf_pre le 0) or (vlo_a le 0) or (vlo_pre le 0) or (iq_a le 0) or (iq_pre le 0)
  echo "selftest: normal-mode bias not read"
  quit 1
end
let drift = abs(vrf_pre - vrf_a) / vrf_pre
let x = abs(vlo_pre - vlo_a) / vlo_pre
let drift = (drift gt x)*drift + (drift le x)*x
let x = abs(iq_pre - iq_a) / iq_pre
let drift = (drift gt x)*drift + (drift le x)*x
let drift_pct = 100 * drift
let iq_pre_ua = 1e6 * iq_pre
echo "selftest: normal mode vrf_cm $&vrf_pre V, vlo_cm $&vlo_pre V, quad current $&iq_pre_ua uA a side, drift $&drift_pct % in 100 ns"
if drift > 2e-3
  echo "selftest: normal mode not settled before TEST rises"
  quit 1
end

* Find the reset release
let t_release = -1
meas tran t_release when v(trst_n)=$&half rise=1
if t_release < 0
  echo "selftest: reset release not found"
  quit 1
end

* Check each signature strobe
* The four comp_clk rises after the release decide the states 00, 01, 10
* and 11 of (rf_pol, lo_pol). Over the 50 ns before each, the comparator
* inputs, the bias nodes and the quad current may move at most 0.1%.
let worst_settle = 0
let vrf_shift = 0
let vlo_shift = 0
let iq_shift = 0
let iside_min = 1
let diff_min = 10
foreach k 1 2 3 4
  let ts = -1
  meas tran ts when v(xpicquad.comp_clk)=$&half rise=$k td=$&t_release
  if ts < 0
    echo "selftest: strobe $k not found"
    quit 1
  end
  let w = (time ge (ts - 50n)) * (time le ts)
  let x = v(outp)
  let span = (vecmax(x*w - far*(1-w)) - vecmin(x*w + far*(1-w))) / abs(vecmax(x*w - far*(1-w)))
  let worst = span
  let x = v(outn)
  let span = (vecmax(x*w - far*(1-w)) - vecmin(x*w + far*(1-w))) / abs(vecmax(x*w - far*(1-w)))
  let worst = (worst gt span)*worst + (worst le span)*span
  let x = vrf
  let span = (vecmax(x*w - far*(1-w)) - vecmin(x*w + far*(1-w))) / abs(vecmax(x*w - far*(1-w)))
  let worst = (worst gt span)*worst + (worst le span)*span
  let x = vlo
  let span = (vecmax(x*w - far*(1-w)) - vecmin(x*w + far*(1-w))) / abs(vecmax(x*w - far*(1-w)))
  let worst = (worst gt span)*worst + (worst le span)*span
  let x = iq
  let span = (vecmax(x*w - far*(1-w)) - vecmin(x*w + far*(1-w))) / abs(vecmax(x*w - far*(1-w)))
  let worst = (worst gt span)*worst + (worst le span)*span
  let worst_settle = (worst_settle gt worst)*worst_settle + (worst_settle le worst)*worst
  let worst_pct = 100 * worst
  if worst > 1e-3
    echo "selftest: strobe $k at $&ts s reads an unsettled circuit, $&worst_pct % in 50 ns"
    quit 1
  end
  * read the levels at the strobe
  let vgp = -1
  let vgn = -1
  let vlp = -1
  let vln = -1
  let vop = -1
  let von = -1
  let vrf_s = -1
  let vlo_s = -1
  let ip_s = -1
  let in_s = -1
  meas tran vgp find v(xpicquad.gp) at=$&ts
  meas tran vgn find v(xpicquad.gn) at=$&ts
  meas tran vlp find v(xpicquad.lp) at=$&ts
  meas tran vln find v(xpicquad.ln) at=$&ts
  meas tran vop find v(outp) at=$&ts
  meas tran von find v(outn) at=$&ts
  meas tran vrf_s find v(xpicquad.vrf_cm) at=$&ts
  meas tran vlo_s find v(xpicquad.vlo_cm) at=$&ts
  meas tran ip_s find i(vrrp) at=$&ts
  meas tran in_s find i(vrrn) at=$&ts
  if (vgp < 0) or (vgn < 0) or (vlp < 0) or (vln < 0) or (vop < 0) or (von < 0) or (vrf_s < 0) or (vlo_s < 0) or (ip_s < 0) or (in_s < 0)
    echo "selftest: levels at strobe $k not read"
    quit 1
  end
  let gp_mv = 1000 * (vgp - vrf_s)
  let gn_mv = 1000 * (vgn - vrf_s)
  let lp_mv = 1000 * (vlp - vlo_s)
  let ln_mv = 1000 * (vln - vlo_s)
  let diff_mv = 1000 * (vop - von)
  let ip_ua = 1e6 * ip_s
  let in_ua = 1e6 * in_s
  echo "selftest: strobe $k at $&ts s: gp $&gp_mv mV, gn $&gn_mv mV from vrf_cm; lp $&lp_mv mV, ln $&ln_mv mV from vlo_cm"
  echo "selftest: strobe $k: OUTP-OUTN $&diff_mv mV, load currents $&ip_ua and $&in_ua uA, settled to $&worst_pct % in 50 ns"
  * keep the worst shifts from the normal mode
  let d = 1000 * (vrf_s - vrf_pre)
  if abs(d) > abs(vrf_shift)
    let vrf_shift = d
  end
  let d = 1000 * (vlo_s - vlo_pre)
  if abs(d) > abs(vlo_shift)
    let vlo_shift = d
  end
  let d = 100 * (0.5 * (ip_s + in_s) - iq_pre) / iq_pre
  if abs(d) > abs(iq_shift)
    let iq_shift = d
  end
  let iside_min = (iside_min lt ip_s)*iside_min + (iside_min ge ip_s)*ip_s
  let iside_min = (iside_min lt in_s)*iside_min + (iside_min ge in_s)*in_s
  let d = abs(vop - von)
  let diff_min = (diff_min lt d)*diff_min + (diff_min ge d)*d
end
let vrf_cm_shift_mv = vrf_shift
let vlo_cm_shift_mv = vlo_shift
let iq_shift_pct = iq_shift
let quad_side_min_ua = 1e6 * iside_min
let strobe_diff_min_mv = 1000 * diff_min
let settle_max_pct = 100 * worst_settle

* Count TCLK rising edges up to PASS
let clocks_to_pass = 999
if vecmax(v(pass)) > half
  let t_pass = -1
  meas tran t_pass when v(pass)=$&half rise=1
  if t_pass < 0
    echo "selftest: PASS edge not found"
    quit 1
  end
  let high = v(tclk) gt half
  let final = length(high) - 1
  let before = high[0,final-1]
  let after = high[1,final]
  let stamp = time[1,final]
  let window = (stamp gt t_release) * (stamp le t_pass)
  let rises = after * (1 - before) * window
  let clocks_to_pass = mean(rises) * length(rises)
else
  echo "selftest: PASS never rose"
end

* Read the DC output difference in both ranges
* The state after DONE is 00, whose output is positive. Each difference is
* averaged over the 50 ns before 3.7 us and before 4.1 us, and the second
* must have settled to 1% against the 50 ns before it.
let vdiff = v(outp) - v(outn)
let diff_low = 0
let diff_high = 0
let diff_high_early = 0
meas tran diff_low avg vdiff from=3650n to=3700n
meas tran diff_high avg vdiff from=4050n to=4100n
meas tran diff_high_early avg vdiff from=4000n to=4050n
if (diff_low le 0) or (diff_high le 0) or (diff_high_early le 0)
  echo "selftest: the output difference after DONE is not positive in both ranges"
  quit 1
end
if abs(diff_high - diff_high_early) > 0.01 * diff_high
  echo "selftest: the output difference had not settled 400 ns after GSEL rose"
  quit 1
end
let test_diff_low_mv = 1000 * diff_low
let test_diff_high_mv = 1000 * diff_high
let test_gain_db = 20 * log10(diff_high / diff_low)
echo "selftest: DC output difference $&test_diff_low_mv mV before GSEL rose, $&test_diff_high_mv mV after"

echo "pass = $&pass_bit"
echo "signature_errors = $&signature_errors"
echo "clocks_to_pass = $&clocks_to_pass"
echo "vrf_cm_shift_mv = $&vrf_cm_shift_mv"
echo "vlo_cm_shift_mv = $&vlo_cm_shift_mv"
echo "iq_shift_pct = $&iq_shift_pct"
echo "quad_side_min_ua = $&quad_side_min_ua"
echo "strobe_diff_min_mv = $&strobe_diff_min_mv"
echo "settle_max_pct = $&settle_max_pct"
echo "test_diff_low_mv = $&test_diff_low_mv"
echo "test_diff_high_mv = $&test_diff_high_mv"
echo "test_gain_db = $&test_gain_db"

* Keep the waveforms for the datasheet figure
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(tclk) v(trst_n) v(test) v(outp) v(outn) v(dec) v(sig3) v(sig2) v(sig1) v(sig0) v(pass) v(done)
wrdata selftest.txt v(vdd) v(tclk) v(trst_n) v(test) v(outp) v(outn) v(dec) v(sig3) v(sig2) v(sig1) v(sig0) v(pass) v(done)

* report the CPU time for the run log
rusage time
.endc

.end
