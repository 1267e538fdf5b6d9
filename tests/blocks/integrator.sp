* BOAS integrator block test

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ip/boas_integrator.spice
.param vsup=1.8
.option temp=27

* supplies, the quiet instance e has its own so that its idle current can be read
vdd vdd 0 {vsup}
vdde vdde 0 {vsup}
vbias vbias 0 {vsup}
vrst vrst 0 0.45

* RST high 0 to 30 ns and 230 to 260 ns, through 1 kOhm per instance, 0.2 ns edges
vreset rsrc 0 pwl(0 {vsup} 30n {vsup} 30.2n 0 230n 0 230.2n {vsup} 260n {vsup} 260.2n 0)

* a: +10 uA into X during integration
ia 0 xa pwl(0 0 30n 0 30.2n 10u 230n 10u 230.2n 0)
ibna 0 vbna 1u
xbna vbna vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpa vbpa 0 1u
xbpa vbpa vbpa vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrsta rsrc rsta 1k
xinta vdd 0 xa ya vrst rsta vbna vbpa boas_integrator

* b: 10 uA out of X during integration
ib 0 xb pwl(0 0 30n 0 30.2n -10u 230n -10u 230.2n 0)
ibnb 0 vbnb 1u
xbnb vbnb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpb vbpb 0 1u
xbpb vbpb vbpb vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrstb rsrc rstb 1k
xintb vdd 0 xb yb vrst rstb vbnb vbpb boas_integrator

* c: +1 uA
ic 0 xc pwl(0 0 30n 0 30.2n 1u 230n 1u 230.2n 0)
ibnc 0 vbnc 1u
xbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpc vbpc 0 1u
xbpc vbpc vbpc vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrstc rsrc rstc 1k
xintc vdd 0 xc yc vrst rstc vbnc vbpc boas_integrator

* d: -1 uA
id 0 xd pwl(0 0 30n 0 30.2n -1u 230n -1u 230.2n 0)
ibnd 0 vbnd 1u
xbnd vbnd vbnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpd vbpd 0 1u
xbpd vbpd vbpd vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrstd rsrc rstd 1k
xintd vdd 0 xd yd vrst rstd vbnd vbpd boas_integrator

* e: no input
ie 0 xe pwl(0 0 30n 0 30.2n 0 230n 0 230.2n 0)
ibne 0 vbne 1u
xbne vbne vbne 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpe vbpe 0 1u
xbpe vbpe vbpe vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrste rsrc rste 1k
xinte vdde 0 xe ye vrst rste vbne vbpe boas_integrator

* f: +10 uA into X all the time, through the reset too
if 0 xf 10u
ibnf 0 vbnf 1u
xbnf vbnf vbnf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpf vbpf 0 1u
xbpf vbpf vbpf vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrstf rsrc rstf 1k
xintf vdd 0 xf yf vrst rstf vbnf vbpf boas_integrator

* h: as e with 50 fF more on X, for the injection seen when X carries the extra drains
rrsth rsrc rsth 1k
ibnh 0 vbnh 1u
xbnh vbnh vbnh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibph vbph 0 1u
xbph vbph vbph vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cxh xh 0 50f
xinth vdd 0 xh yh vrst rsth vbnh vbph boas_integrator

* g: X and Y held by sources, X moved 20 mV either side of VRST for 600 ns each
vxg xg 0 pwl(0 0.45 30n 0.45 40n 0.47 640n 0.47 650n 0.43 1250n 0.43)
vresetg rsrcg 0 pwl(0 {vsup} 30n {vsup} 30.2n 0)
vyg yg 0 0.45
ibng 0 vbng 1u
xbng vbng vbng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpg vbpg 0 1u
xbpg vbpg vbpg vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrstg rsrcg rstg 1k
xintg vdd 0 xg yg vrst rstg vbng vbpg boas_integrator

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
    shell cp tests/blocks/integrator.sp /tmp/boas_integrator_$corner
    shell sed -i -e '/^\.control/,/^\.endc/d' -e "s/spice tt$/spice $corner/" -e "s/vsup=1.8$/vsup=$vs/" -e "s/temp=27$/temp=$tc/" /tmp/boas_integrator_$corner
    source /tmp/boas_integrator_$corner
  end

  tran 50p 1250n

  * catches, steady levels read 2 ns before RST
  meas tran xa_peak max v(xa) from=30n to=230n
  meas tran xa_end find v(xa) at=228n
  meas tran xb_peak min v(xb) from=30n to=230n
  meas tran xb_end find v(xb) at=228n
  meas tran xc_end find v(xc) at=228n
  meas tran xd_end find v(xd) at=228n

  * X - Y at the end of a 30 ns reset that starts at a catch, and after release
  let dxya = v(xa) - v(ya)
  let dxyb = v(xb) - v(yb)
  let dxye = v(xe) - v(ye)
  let dxyf = v(xf) - v(yf)
  let cme = v(xe) - 0.45
  let dxyh = v(xh) - v(yh)
  meas tran dxa_rst find dxya at=259.8n
  meas tran dxb_rst find dxyb at=259.8n
  meas tran dxe_inj find dxye at=290n
  meas tran cme_inj find cme at=290n
  meas tran dxh_inj find dxyh at=290n
  meas tran dxf_rst find dxyf at=259.8n

  * leakage into X minus leakage into Y
  meas tran ixp avg i(vxg) from=540n to=640n
  meas tran iyp avg i(vyg) from=540n to=640n
  meas tran ixm avg i(vxg) from=1150n to=1250n
  meas tran iym avg i(vyg) from=1150n to=1250n
  let leak_plus_pa = (ixp - iyp)*1e12
  let leak_minus_pa = (ixm - iym)*1e12

  * idle supply current while integrating and during reset
  meas tran ie_int avg i(vdde) from=270n to=299n
  meas tran ie_rst avg i(vdde) from=240n to=259n
  let static_int_na = abs(ie_int)*1e9
  let static_rst_na = abs(ie_rst)*1e9

  let x_high_peak_v = xa_peak
  let x_high_10ua_v = xa_end
  let x_high_1ua_v = xc_end
  let x_low_peak_v = xb_peak
  let x_low_10ua_v = xb_end
  let x_low_1ua_v = xd_end
  let reset_dxy_high_uv = dxa_rst*1e6
  let reset_dxy_low_uv = dxb_rst*1e6
  let injection_dxy_uv = dxe_inj*1e6
  let injection_cm_mv = cme_inj*1e3
  let injection_dxy_50ff_uv = dxh_inj*1e6
  let reset_dxy_10ua_mv = dxf_rst*1e3

  echo
  if xa_peak <= 0.65 & xa_end <= 0.65
    echo "integrator_catch_high_$corner: PASS"
  else
    echo "integrator_catch_high_$corner: FAIL X reaches $&xa_peak V with 10 uA in"
  end
  if xb_end >= 0.3
    echo "integrator_catch_low_$corner: PASS"
  else
    echo "integrator_catch_low_$corner: FAIL X settles at $&xb_end V with 10 uA out"
  end
  if abs(leak_plus_pa) < 100 & abs(leak_minus_pa) < 100
    echo "integrator_leak_$corner: PASS"
  else
    echo "integrator_leak_$corner: FAIL $&leak_plus_pa pA at +20 mV, $&leak_minus_pa pA at -20 mV"
  end
  if abs(dxa_rst) < 100e-6 & abs(dxb_rst) < 100e-6
    echo "integrator_reset_$corner: PASS"
  else
    echo "integrator_reset_$corner: FAIL X - Y after reset $&dxa_rst V and $&dxb_rst V"
  end
  if abs(dxe_inj) < 500e-6 & abs(dxh_inj) < 500e-6
    echo "integrator_injection_$corner: PASS"
  else
    echo "integrator_injection_$corner: FAIL X - Y after release $&dxe_inj V, $&dxh_inj V with 50 fF on X"
  end
  if static_int_na < 500 & static_rst_na < 500
    echo "integrator_static_$corner: PASS"
  else
    echo "integrator_static_$corner: FAIL $&static_int_na nA integrating, $&static_rst_na nA in reset"
  end
  echo "x_high_peak_v_$corner = $&x_high_peak_v"
  echo "x_high_10ua_v_$corner = $&x_high_10ua_v"
  echo "x_high_1ua_v_$corner = $&x_high_1ua_v"
  echo "x_low_peak_v_$corner = $&x_low_peak_v"
  echo "x_low_10ua_v_$corner = $&x_low_10ua_v"
  echo "x_low_1ua_v_$corner = $&x_low_1ua_v"
  echo "leak_plus_pa_$corner = $&leak_plus_pa"
  echo "leak_minus_pa_$corner = $&leak_minus_pa"
  echo "reset_dxy_high_uv_$corner = $&reset_dxy_high_uv"
  echo "reset_dxy_low_uv_$corner = $&reset_dxy_low_uv"
  echo "reset_dxy_10ua_mv_$corner = $&reset_dxy_10ua_mv"
  echo "injection_dxy_uv_$corner = $&injection_dxy_uv"
  echo "injection_cm_mv_$corner = $&injection_cm_mv"
  echo "injection_dxy_50ff_uv_$corner = $&injection_dxy_50ff_uv"
  echo "static_integrate_na_$corner = $&static_int_na"
  echo "static_reset_na_$corner = $&static_rst_na"
end
.endc

.end
