Picquad test copy loop stability

* In test mode the testmux copies vrf_cm and vlo_cm to its divider mid taps
* with one-stage feedback buffers whose loops close inside the testmux, so
* the bench judges them closed-loop. A 1 V AC source in series with a bias
* node's input to the testmux drives one buffer at a time, and the transfer
* from that input to the mid tap, to both taps and to both gates is read.
* The mid tap is the buffer's fed-back input, so a poorly damped loop shows
* a peak in its transfer H above the low-frequency value, and the loop gain
* is estimated as T = H / (1 - H). The estimate holds while the pair rejects
* its common mode; against Tian's probe at the pair's gate it read the
* phase margin low. The taps and gates also peak when only the mid tap is
* loaded, with the loop well damped, so their worst is printed apart.
* Each loop is read in all four rf_pol and lo_pol states, which swap the
* gates between the taps, and the worst state is printed.
* The taps carry their real loads: the gates gp gn lp ln with the input
* network, the 50 ohm pins and the core.

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 20u

* RF and LO drivers at rest
Rrfp RFP 0 50
Rrfn RFN 0 50
Rlop LOP 0 50
Rlon LON 0 50

* test controls at the logic's rail levels
Vten test_en 0 {vdd}
Vrfpol rf_pol 0 0
Vlopol lo_pol 0 0

* break each bias node at the testmux's input
Vrfin vrf_in vrf_cm dc 0 ac 1
Vloin vlo_in vlo_cm dc 0 ac 0

* blocks of the signal path, the testmux in test mode

* gain range, first unless a row sets gsel
.param gsel=0
Vgsel GSEL 0 {gsel*vdd}
Xbias VDD 0 IREF vrf_cm vlo_cm vbp vbpc vbn vtn rs GSEL gsel_buf gselb vbh bias
Xinput RFP RFN LOP LON gp gn lp ln bgp bgn blp bln 0 gsel_buf input_network
Xmux VDD 0 test_en rf_pol lo_pol vrf_in vlo_in vtn gp gn lp ln bgp bgn blp bln testmux
Xcore VDD 0 gp gn lp ln op on vbp vbpc rs vbh gsel_buf gilbert_core
Xlpf op on bp bn 0 gselb lowpass
Xbuf VDD 0 bp bn OUTP OUTN vbn buffer
Xcomp VDD 0 OUTP OUTN 0 comp_dec comparator

* output load
Coutp OUTP 0 250f
Coutn OUTN 0 250f

.control
set num_threads=1
save vdd vrf_in vlo_in xmux.rf_mid xmux.rf_hi xmux.rf_lo
+ xmux.lo_mid xmux.lo_hi xmux.lo_lo gp gn lp ln

* read the supply for the control levels
op
let vsupply = v(vdd)
set vs = "$&vsupply"
echo "testcopy_loop: test mode at $vs V, four polarity states, two loops"

* start the worst figures
set rf_pk = 0
set lo_pk = 0
set rf_tap_pk = 0
set lo_tap_pk = 0
set rf_pm = 180
set lo_pm = 180
set rf_fu = 1e6
set lo_fu = 1e6
set fails = 0

foreach state 0 1 2 3
  * set the polarity pins
  let rfp = ($state % 2) * $vs
  let lop = floor($state / 2) * $vs
  set rfpv = "$&rfp"
  set lopv = "$&lop"
  alter Vrfpol dc = $rfpv
  alter Vlopol dc = $lopv

  * check that the state reaches the gates
  * rf_pol low puts gp above gn, lo_pol low puts lp above ln
  op
  let drf = v(gp) - v(gn)
  let dlo = v(lp) - v(ln)
  let crf = v(xmux.rf_mid) - v(vrf_in)
  let clo = v(xmux.lo_mid) - v(vlo_in)
  echo "testcopy_loop: rf_pol $rfpv lo_pol $lopv: gp - gn $&drf V, lp - ln $&dlo V, copy errors $&crf V and $&clo V"
  let bad = ((drf gt 0) eq ($rfpv gt 0)) + ((dlo gt 0) eq ($lopv gt 0))
  if bad gt 0
    echo "testcopy_loop: ERROR the polarity state does not reach the gates"
    set fails = 1
  end

  foreach k 0 1
    * drive one loop at a time
    if $k = 0
      set loop = rf
      set gate1 = gp
      set gate2 = gn
      alter Vrfin acmag = 1
      alter Vloin acmag = 0
    else
      set loop = lo
      set gate1 = lp
      set gate2 = ln
      alter Vrfin acmag = 0
      alter Vloin acmag = 1
    end
    ac dec 40 1e3 1e10

    * find the peaking of each transfer
    let vin = v(v{$loop}_in)
    let h = v(xmux.{$loop}_mid) / vin
    let pkmid = 20 * log10(vecmax(abs(h)) / abs(h[0]))
    let hx = v(xmux.{$loop}_hi) / vin
    let pkhi = 20 * log10(vecmax(abs(hx)) / abs(hx[0]))
    let hx = v(xmux.{$loop}_lo) / vin
    let pklo = 20 * log10(vecmax(abs(hx)) / abs(hx[0]))
    let hx = v($gate1) / vin
    let pkg1 = 20 * log10(vecmax(abs(hx)) / abs(hx[0]))
    let hx = v($gate2) / vin
    let pkg2 = 20 * log10(vecmax(abs(hx)) / abs(hx[0]))
    let pk = pkmid
    let tk = pkhi
    let tk = (tk ge pklo) * tk + (tk lt pklo) * pklo
    let tk = (tk ge pkg1) * tk + (tk lt pkg1) * pkg1
    let tk = (tk ge pkg2) * tk + (tk lt pkg2) * pkg2

    * estimate the loop gain
    let t = h / (1 - h)
    let tmag = abs(t)
    let tph = 180 / pi * cph(t)
    let f = real(frequency)
    let n = length(f)
    let t0 = tmag[0]

    * find every crossing of 1, interpolated in log frequency
    * The first sets the crossover. Above it the pair's gate capacitances
    * pass about half the input straight to the mid tap, which the estimate
    * counts as loop gain near 0 degrees, so each crossing is judged by its
    * distance from -180 degrees.
    let i = 1
    let found = 0
    let fu = 0
    let pm = 360
    while i lt n
      if (tmag[i - 1] - 1) * (tmag[i] - 1) le 0
        let a = log10(tmag[i - 1])
        let b = log10(tmag[i])
        let x = a / (a - b)
        let ph = tph[i - 1] + x * (tph[i] - tph[i - 1])
        let ph = ph - 360 * floor((ph + 180) / 360)
        let pmx = 180 - abs(ph)
        let pm = (pm le pmx) * pm + (pm gt pmx) * pmx
        if found = 0
          let fu = 10 ^ (log10(f[i - 1]) + x * (log10(f[i]) - log10(f[i - 1])))
        end
        let found = found + 1
      end
      let i = i + 1
    end
    if t0 lt 1
      let found = 0
    end
    if found = 0
      echo "testcopy_loop: ERROR $loop loop, rf_pol $rfpv lo_pol $lopv: no loop-gain crossover"
      set fails = 1
    end
    let fumhz = fu / 1e6
    echo "testcopy_loop: $loop loop, rf_pol $rfpv lo_pol $lopv: peaking mid $&pkmid hi $&pkhi lo $&pklo gates $&pkg1 $&pkg2 dB; T0 $&t0, crossover $&fumhz MHz, $&found crossings, phase margin $&pm deg"

    * keep the worst state
    if $k = 0
      let w = ($rf_pk ge pk) * $rf_pk + ($rf_pk lt pk) * pk
      set rf_pk = "$&w"
      let w = ($rf_tap_pk ge tk) * $rf_tap_pk + ($rf_tap_pk lt tk) * tk
      set rf_tap_pk = "$&w"
      let w = ($rf_pm le pm) * $rf_pm + ($rf_pm gt pm) * pm
      set rf_pm = "$&w"
      let w = ($rf_fu le fumhz) * $rf_fu + ($rf_fu gt fumhz) * fumhz
      set rf_fu = "$&w"
    else
      let w = ($lo_pk ge pk) * $lo_pk + ($lo_pk lt pk) * pk
      set lo_pk = "$&w"
      let w = ($lo_tap_pk ge tk) * $lo_tap_pk + ($lo_tap_pk lt tk) * tk
      set lo_tap_pk = "$&w"
      let w = ($lo_pm le pm) * $lo_pm + ($lo_pm gt pm) * pm
      set lo_pm = "$&w"
      let w = ($lo_fu le fumhz) * $lo_fu + ($lo_fu gt fumhz) * fumhz
      set lo_fu = "$&w"
    end
  end
end

* print the worst state's figures
if $fails = 0
  echo "rf_copy_peaking_db = $rf_pk"
  echo "lo_copy_peaking_db = $lo_pk"
  echo "rf_copy_tap_peaking_db = $rf_tap_pk"
  echo "lo_copy_tap_peaking_db = $lo_tap_pk"
  echo "rf_copy_pm_est_deg = $rf_pm"
  echo "lo_copy_pm_est_deg = $lo_pm"
  echo "rf_copy_fu_mhz = $rf_fu"
  echo "lo_copy_fu_mhz = $lo_fu"
else
  echo "testcopy_loop: ERROR no figures, see above"
end

* report the CPU time for the run log
rusage time
.endc
.end
