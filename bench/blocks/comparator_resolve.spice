* Comparator resolution through the buffer

.include $ROOT/netlist/comparator.spice
.include $ROOT/netlist/buffer.spice

.param gate=1.4 vd=0.5m ripple=0 fripple=6.1g phase=0 slope=0

* Feed the supply
Vdd VDD 0 {vdd}

* Put the follower drains on a rail of their own
* The gates then reach a 1.3 V output at 1.62 V; the followers stay saturated.
Vdrain vdrain 0 2.5

* Bias the sinks
* the bias's 30 uA reference into its one-tenth diode
Ibn VDD vbn 30u
XMnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the follower gates through the lowpass's second section
* slope moves the common mode as a settling output does, none unless asked
Vgp gp 0 PWL(0 {gate} 900n {gate + slope*900n})
Vgn gn 0 PWL(0 {gate} 900n {gate + slope*900n})
XR2p gp bp 0 sky130_fd_pr__res_high_po w=1.41 l=8.5
XR2n gn bn 0 sky130_fd_pr__res_high_po w=1.41 l=8.5
XC2p bp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2n bn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

Xbuf vdrain 0 bp bn OUTP OUTN vbn buffer

* Load the outputs
Cloadp OUTP 0 250f
Cloadn OUTN 0 250f

* Add the input in series with the follower outputs
* strobe k at k*100 ns, sign + + - - + - - + for k = 1..8, set 25 ns
* before each strobe; the kickback still flows into the followers
Vdp inp ripp PWL(0 {vd/2} 275n {vd/2} 276n {-vd/2} 475n {-vd/2} 476n {vd/2}
+ 575n {vd/2} 576n {-vd/2} 775n {-vd/2} 776n {vd/2})
Vdn inn ripn PWL(0 {-vd/2} 275n {-vd/2} 276n {vd/2} 475n {vd/2} 476n {-vd/2}
+ 575n {-vd/2} 576n {vd/2} 775n {vd/2} 776n {-vd/2})

* Add a differential ripple, none unless asked
* It has the same phase at every strobe, as a product of the LO would.
Vrp ripp OUTP SIN(0 {ripple/2} {fripple} 0 0 {phase})
Vrn ripn OUTN SIN(0 {-ripple/2} {fripple} 0 0 {phase})

* Strobe at 10 MHz from a logic bridge
Vclk clk 0 PULSE(0 {vdd} 100n 100p 100p 49.9n 100n 8)

Xdut VDD 0 inp inn clk dec comparator

.control
set num_threads=1
let signs = vector(8)
let signs[0] = 1
let signs[1] = 1
let signs[2] = -1
let signs[3] = -1
let signs[4] = 1
let signs[5] = -1
let signs[6] = -1
let signs[7] = 1
let correct = 0
let strobes = 0
let residual_max = 0
let cm_low = 9
let cm_high = -9
foreach cm 0.5 0.7 0.9 1.1 1.3
  * Set the gates so that the outputs sit at the common mode
  let g = $cm + 0.4
  repeat 4
    alterparam gate = $&g
    reset
    op
    let out = (v(outp) + v(outn))/2
    let g = g + $cm - out
  end
  alterparam gate = $&g
  reset
  tran 20p 900n
  let half = v(vdd)[0]/2
  let vdiff = v(inp) - v(inn)
  let k = 1
  repeat 8
    let tstrobe = 100n*k
    let tread = tstrobe + 45n
    let tbefore = tstrobe - 0.2n
    let dk = -1
    let dm = -9
    let cmk = -1
    meas tran dk find v(dec) at=$&tread
    meas tran dm find vdiff at=$&tbefore
    meas tran cmk find v(outp) at=$&tbefore
    if dk lt 0 or cmk lt 0 or dm lt -1
      echo "error: strobe $&k not read at $cm V"
      quit 1
    end
    let want = signs[k - 1]
    let got = 2*(dk gt half) - 1
    let residual = abs(dm - want*0.5m)
    if residual gt residual_max
      let residual_max = residual
    end
    if got eq want
      let correct = correct + 1
    end
    let cmk_v = cmk
    let dm_uv = dm*1e6
    echo "common mode $cm V ($&cmk_v V at the strobe), strobe $&k: input $&dm_uv uV, decision $&got, expected $&want"
    let strobes = strobes + 1
    let k = k + 1
  end
  if cmk lt cm_low
    let cm_low = cmk
  end
  if cmk gt cm_high
    let cm_high = cmk
  end
end
if strobes ne 40
  echo "error: $&strobes strobes read of 40"
  quit 1
end
let decisions_correct = correct
let decisions_wrong = strobes - correct
let residual_uv = residual_max*1e6
let cm_low_v = cm_low
let cm_high_v = cm_high
print decisions_correct decisions_wrong residual_uv cm_low_v cm_high_v
.endc

.end
