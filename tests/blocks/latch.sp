* BOAS latch block test

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/boas_latch.spice
.param vsup=1.8
.option temp=27

vdd vdd 0 {vsup}

* LATCH through 1 kOhm, 0.2 ns edges, eight 10 ns decisions then one long cycle
vlatch lsrc 0 pwl(0 0 20n 0 20.2n {vsup} 30n {vsup} 30.2n 0 70n 0 70.2n {vsup} 80n {vsup} 80.2n 0 120n 0 120.2n {vsup} 130n {vsup} 130.2n 0 170n 0 170.2n {vsup} 180n {vsup} 180.2n 0 220n 0 220.2n {vsup} 230n {vsup} 230.2n 0 270n 0 270.2n {vsup} 280n {vsup} 280.2n 0 320n 0 320.2n {vsup} 330n {vsup} 330.2n 0 370n 0 370.2n {vsup} 380n {vsup} 380.2n 0 420n 0 420.2n {vsup} 520n {vsup} 520.2n 0)

* X and Y are 1 pF nodes, loaded from ideal sources while LATCH is low and
* left floating 5 ns before each decision
vload load 0 pulse(0 1 0 0.1n 0.1n 15n 50n)
.model loadsw sw vt=0.5 vh=0.1 ron=100 roff=1e14

* common mode 0.3 V
vx1 xs1 0 pwl(1n 0.3010 49n 0.3010 51n 0.2990 99n 0.2990 101n 0.3180 149n 0.3180 151n 0.2990 199n 0.2990 201n 0.3180 249n 0.3180 251n 0.2820 299n 0.2820 301n 0.3010 349n 0.3010 351n 0.2990 399n 0.2990)
vy1 ys1 0 0.3
sx1 xs1 x1 load 0 loadsw
sy1 ys1 y1 load 0 loadsw
cx1 x1 0 1p
cy1 y1 0 1p
rlatch1 lsrc latch1 1k
xlatch1 vdd 0 x1 y1 latch1 cmp1 boas_latch
ccmp1 cmp1 0 5f

* common mode 0.45 V
vx2 xs2 0 pwl(1n 0.4510 49n 0.4510 51n 0.4490 99n 0.4490 101n 0.4680 149n 0.4680 151n 0.4490 199n 0.4490 201n 0.4680 249n 0.4680 251n 0.4320 299n 0.4320 301n 0.4510 349n 0.4510 351n 0.4490 399n 0.4490)
vy2 ys2 0 0.45
sx2 xs2 x2 load 0 loadsw
sy2 ys2 y2 load 0 loadsw
cx2 x2 0 1p
cy2 y2 0 1p
rlatch2 lsrc latch2 1k
xlatch2 vdd 0 x2 y2 latch2 cmp2 boas_latch
ccmp2 cmp2 0 5f

* common mode 0.65 V
vx3 xs3 0 pwl(1n 0.6510 49n 0.6510 51n 0.6490 99n 0.6490 101n 0.6680 149n 0.6680 151n 0.6490 199n 0.6490 201n 0.6680 249n 0.6680 251n 0.6320 299n 0.6320 301n 0.6510 349n 0.6510 351n 0.6490 399n 0.6490)
vy3 ys3 0 0.65
sx3 xs3 x3 load 0 loadsw
sy3 ys3 y3 load 0 loadsw
cx3 x3 0 1p
cy3 y3 0 1p
rlatch3 lsrc latch3 1k
xlatch3 vdd 0 x3 y3 latch3 cmp3 boas_latch
ccmp3 cmp3 0 5f

.control
set num_threads=1
foreach cix 1 2 3
  set corner = tt
  set vs = 1.8
  set tc = 27
  if $cix = 2
    set corner = ss
    set vs = 1.62
    set tc = 0
  end
  if $cix = 3
    set corner = ff
    set vs = 1.98
    set tc = 70
  end

  * rerun the circuit above at the other corners from an edited copy
  if $cix > 1
    shell cp tests/blocks/latch.sp /tmp/boas_latch_$corner
    shell sed -i -e '/^\.control/,/^\.endc/d' -e "s/spice tt$/spice $corner/" -e "s/vsup=1.8$/vsup=$vs/" -e "s/temp=27$/temp=$tc/" /tmp/boas_latch_$corner
    source /tmp/boas_latch_$corner
  end

  tran 20p 640n

  let half = $vs/2
  let bad_decide = 0
  let bad_hold = 0
  let delay = 0
  let kick_cm = 0
  let kick_diff = 0
  foreach i 1 2 3
    let k = 0
    while k < 8
      let tl = 20e-9 + 50e-9*k
      let want = k - 2*floor(k/2)

      * decision 5 ns after the LATCH edge
      let ts = tl + 5.1e-9
      meas tran cdec find v(cmp$i) at=$&ts
      if abs(cdec/$vs - want) > 0.25
        let bad_decide = bad_decide + 1
        echo "  corner $corner common mode $i decision $&k wrong or late"
      end

      * held through the reset phase up to the next edge
      let th = tl + 49.7e-9
      meas tran chold find v(cmp$i) at=$&th
      if abs(chold/$vs - want) > 0.25
        let bad_hold = bad_hold + 1
      end

      * decision time, every decision toggles CMP
      if k > 0
        meas tran tcross when v(cmp$i)=$&half cross=1 from=$&tl
        let td = tcross - tl - 0.1e-9
        if td > delay
          let delay = td
        end
      end

      * kickback on the floating inputs
      let tb = tl - 0.1e-9
      let ta = tl + 5e-9
      meas tran xb find v(x$i) at=$&tb
      meas tran yb find v(y$i) at=$&tb
      meas tran xa find v(x$i) at=$&ta
      meas tran ya find v(y$i) at=$&ta
      let kc = abs((xa + ya - xb - yb)/2)
      let kd = abs((xa - xb) - (ya - yb))
      if kc > kick_cm
        let kick_cm = kc
      end
      if kd > kick_diff
        let kick_diff = kd
      end
      let k = k + 1
    end

    * long cycle: held through 100 ns of LATCH high and 100 ns of reset
    meas tran cl1 find v(cmp$i) at=519.8n
    meas tran cl2 find v(cmp$i) at=639.8n
    if abs(cl1/$vs - 1) > 0.25
      let bad_hold = bad_hold + 1
    end
    if abs(cl2/$vs - 1) > 0.25
      let bad_hold = bad_hold + 1
    end
  end

  * supply current with LATCH high and low, per latch; a bias path would draw tens of uA,
  * so 0.5 uA is a ceiling for leakage only
  meas tran ihigh avg i(vdd) from=505n to=519n
  meas tran ilow avg i(vdd) from=605n to=639n
  let ihigh_na = abs(ihigh)/3*1e9
  let ilow_na = abs(ilow)/3*1e9
  let delay_ns = delay*1e9
  let kick_cm_mv = kick_cm*1e3
  let kick_diff_mv = kick_diff*1e3

  echo
  if bad_decide = 0
    echo "latch_decide_$corner: PASS"
  else
    echo "latch_decide_$corner: FAIL $&bad_decide of 24 decisions wrong 5 ns after LATCH"
  end
  if bad_hold = 0
    echo "latch_hold_$corner: PASS"
  else
    echo "latch_hold_$corner: FAIL CMP changed during reset $&bad_hold times"
  end
  if delay_ns < 5
    echo "latch_delay_$corner: PASS"
  else
    echo "latch_delay_$corner: FAIL slowest decision $&delay_ns ns"
  end
  if ihigh_na < 500 & ilow_na < 500
    echo "latch_static_$corner: PASS"
  else
    echo "latch_static_$corner: FAIL $&ihigh_na nA latched, $&ilow_na nA in reset"
  end
  echo "latch_delay_ns_$corner = $&delay_ns"
  echo "latch_static_latched_na_$corner = $&ihigh_na"
  echo "latch_static_reset_na_$corner = $&ilow_na"
  echo "latch_kick_cm_mv_$corner = $&kick_cm_mv"
  echo "latch_kick_diff_mv_$corner = $&kick_diff_mv"
end
.endc

.end
