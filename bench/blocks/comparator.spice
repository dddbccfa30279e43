* Comparator decisions, delay and kickback

.include $ROOT/netlist/comparator.spice

* Supply
Vdd VDD 0 {vdd}

* Strobe at 10 MHz from a logic bridge
* thirteen strobes, then the clock held low and then held high
Vclk clk clkhold PULSE(0 {vdd} 100n 100p 100p 49.9n 100n 13)
Vhold clkhold 0 PWL(0 0 1800n 0 1800.1n {vdd})

* Input levels
* strobe k at k*100 ns; levels change 25 ns before each strobe
* signs alternate so that every decision moves dec
* common modes 0.5, 0.9 and 1.3 V, each with +-50 mV (the sign test's
* least input) and then +-10 mV, then 0.9 V and +50 mV while idle
Vdm dm 0 PWL(0 -50m 175n -50m 176n 50m 275n 50m 276n -50m 375n -50m 376n 10m
+ 475n 10m 476n -10m 575n -10m 576n 50m 675n 50m 676n -50m 775n -50m 776n 10m
+ 875n 10m 876n -10m 975n -10m 976n 50m 1075n 50m 1076n -50m 1175n -50m 1176n 10m
+ 1275n 10m 1276n -10m 1375n -10m 1376n 50m)
Vcm cm 0 PWL(0 0.5 575n 0.5 576n 0.9 975n 0.9 976n 1.3 1375n 1.3 1376n 0.9)
Bsrcp srcp 0 V = v(cm) + v(dm)/2
Bsrcn srcn 0 V = v(cm) - v(dm)/2

* Buffer output impedance and load
* the source followers' 1/gm at 0.3 mA, with the 250 fF that OUTP/OUTN carry
Rsrcp srcp inp 400
Rsrcn srcn inn 400
Cloadp inp 0 250f
Cloadn inn 0 250f

Xdut VDD 0 inp inn clk dec comparator

.control
set num_threads=1
tran 20p 2400n
let supply = v(VDD)
let half = supply[0]/2
* Keep a missed or late decision as a full half period
let miss = 50n
let correct = 0
let late = 0
let kick_max = 0
let kickcm_max = 0
* Hold the delays of each common mode and input size
let d50 = vector(3)*0
let d10 = vector(3)*0
let k = 1
let previous = 0
let kickdm = abs(v(inp) - v(inn) - v(dm))
let kickcm = abs((v(inp) + v(inn))/2 - v(cm))
repeat 13
  let tstrobe = 100n*k
  let sign = 1 - 2*(k - 2*floor(k/2))
  let group = floor((k - 2)/4)
  let small = floor((k - 2)/2) - 2*floor((k - 2)/4)
  let tend = tstrobe + 45n
  let dk = -1
  meas tran dk find v(dec) at=$&tend
  if dk lt -0.5*half
    echo "error: dec not read at strobe $&k"
    quit 1
  end
  let want = (1 + sign)/2
  let got = dk gt half
  let right = got eq want
  * Count a decision only if the one before it moved dec too
  if k gt 1
    let tdk = miss
    if right and previous
      let tfrom = tstrobe - 5n
      let tdk = -1
      meas tran tdk trig v(clk) val=$&half td=$&tfrom rise=1 targ v(dec) val=$&half td=$&tfrom cross=1
      if tdk le 0 or tdk gt 45n
        echo "error: decision delay not found at strobe $&k"
        quit 1
      end
      let correct = correct + 1
    end
    let tdk_ns = tdk*1e9
    let cmk = 0.5 + 0.4*group
    let vdk = sign*(50 - 40*small)
    echo "strobe $&k: common mode $&cmk V, input $&vdk mV, decision $&got, expected $&want, delay $&tdk_ns ns"
    if small
      if tdk gt d10[group]
        let d10[group] = tdk
      end
    else
      if tdk gt d50[group]
        let d50[group] = tdk
      end
    end
    if tdk gt 10n
      let late = late + 1
    end
  end
  * Measure kickback from just before the strobe to the end of evaluation
  let wfrom = tstrobe - 10n
  let wto = tstrobe + 60n
  let kk = -1
  let kc = -1
  meas tran kk max kickdm from=$&wfrom to=$&wto
  meas tran kc max kickcm from=$&wfrom to=$&wto
  if kk lt 0 or kc lt 0
    echo "error: kickback not measured at strobe $&k"
    quit 1
  end
  if kk gt kick_max
    let kick_max = kk
  end
  if kc gt kickcm_max
    let kickcm_max = kc
  end
  let previous = right
  let k = k + 1
end
let decisions_correct = correct
let decisions_late = late
let delay_ns = vecmax(d50)*1e9
let delay_10mv_ns = vecmax(d10)*1e9
let delay_cm0v5_ns = d50[0]*1e9
let delay_cm0v9_ns = d50[1]*1e9
let delay_cm1v3_ns = d50[2]*1e9
let delay_10mv_cm0v5_ns = d10[0]*1e9
let delay_10mv_cm0v9_ns = d10[1]*1e9
let delay_10mv_cm1v3_ns = d10[2]*1e9
let kickback_mv = kick_max*1e3
let kickback_cm_mv = kickcm_max*1e3
* Check that the clock is held low, then held high
let cl = -1
let ch = -1
meas tran cl find v(clk) at=1750n
meas tran ch find v(clk) at=2350n
if cl gt 0.1*half or ch lt 1.9*half
  echo "error: the clock is not held for the idle current"
  quit 1
end
* Measure supply current with the clock held low, then held high
let ir = 1
let ie = 1
meas tran ir avg i(Vdd) from=1700n to=1790n
meas tran ie avg i(Vdd) from=2300n to=2390n
if ir gt 0 or ie gt 0
  echo "error: idle current not measured"
  quit 1
end
let idle_reset_na = abs(ir)*1e9
let idle_eval_na = abs(ie)*1e9
print decisions_correct decisions_late delay_ns delay_10mv_ns
print delay_cm0v5_ns delay_cm0v9_ns delay_cm1v3_ns
print delay_10mv_cm0v5_ns delay_10mv_cm0v9_ns delay_10mv_cm1v3_ns
print kickback_mv kickback_cm_mv idle_reset_na idle_eval_na
.endc

.end
