* Test-mode phase detector testbench

.include $ROOT/benches/pins.sp

* PIN LEVELS
Ven en_src 0 {vdd}
Vinj inj_src 0 0
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0

* BIAS AND THE TAP'S OTHER LOAD
* the mirror feeds bias_pd as in the macro, and the buffer loads lo as it loads the tap
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd 0 bias
Xbuffer lo out loop bias_in bias_out bias_loop inj_en vdd 0 buffer

* TANK FOR THE CORNER'S OWN 2F0
* the core on the bias's tail gate, its tank held at vdd by the coils; a differential current
* finds f0 where the tank's susceptance changes sign
Xcoil_p vdd tank_p coil l=0.5n f=5.1g rs=0.3
Xcoil_n vdd tank_n coil l=0.5n f=5.1g rs=0.3
Xcore tank_p tank_n tail_gate common 0 core
Itank tank_n tank_p dc 0 ac 0
Vdet vdd vdd_det 0

* 2F0 AT THE CENTRE TAP AND THE TAIL GATE
* The RF is a behavioural sine so that its phase can step at 10 ns (dph). It starts at its
* mean value, so the operating point leaves no extra charge on the coupling capacitor.
* 6 mV is the tail gate's 2f0 in the macro (4 to 11 mV over the corners in sign-off).
.param ph=0 dph=0 arf=6m en=1 qstep=1 f2=10.2g
Vlo lo_src 0 dc 1.19 ac 0 sin(1.19 60m {f2} 0 0 0)
Rlo lo_src lo 200
Brf rf_src 0 v=0.75 + arf*sin(2*pi*f2*time - pi/180*(ph + dph*(time > 10n)))*(time > 0)
Vrfac rf_src rf_mid dc 0 ac 0
Rrf rf_mid rf 150

* CONTROLS
Vtest test_src 0 pwl(0 {en*vdd} 20n {en*vdd} 20.1n 0)
Vq q_src 0 pwl(0 0 10n 0 10.1n {qstep*vdd})
* the detector's inj_en apart from the buffer's, so that its zero state can be set alone:
* high (loop closed) for the phase sweep, low for the offsets
.param zinj=1
Vdinj dinj_src 0 {zinj*vdd}
Rdinj dinj_src inj_det 1k

Xdet lo rf test_en inj_det pd_q bias_pd pd_out vdd_det 0 detector

.control
* CORNER'S OWN 2F0
alter @itank[acmag] = 1
ac lin 201 4g 6.5g
let susceptance = imag(1 / (v(tank_p) - v(tank_n)))
let f0 = -1
meas ac f0 when susceptance=0 cross=1
if f0 < 0
  echo "ERROR: the tank's susceptance does not change sign from 4 to 6.5 GHz"
  quit 1
end
set f0_text = "$&f0"
setplot const
let f2_found = 2 * $f0_text
let det_f2_ghz = f2_found / 1e9
echo "det_f2_ghz = $&det_f2_ghz"
alterparam f2 = $&f2_found
alter @itank[acmag] = 0
* levels are averaged over the last 20 periods of 2f0 before each step
let tavg1 = 10n - 20 / f2_found
let tavg2 = 20n - 20 / f2_found
set levels_ok = 1
set settle_ok = 1
set phase_ok = 1
setplot const
let ilev = vector(8)*0
let qlev = vector(8)*0
let phdeg = vector(8)*45
let tsettle = vector(8)*0
let ioff = 0
let qoff = 0
let izero = 0
let qzero = 0
let tphase = 0
let ion = 0
let ioff_dc = 0
let ylo_on = 0
let ylo_off = 0
let yrf_on = 0
let yrf_off = 0

* PHASE SWEEP
* pd_q steps from I to Q at 10 ns. Levels are averaged over 20 periods of 2f0; Q is read
* 8 ns after the step and is also the final value for the settling time.
let k = 0
while k < 8
  let p = 45*k
  alterparam ph = $&p
  reset
  tran 2p 20n 0 2p
  let vi = -999
  let vq = -999
  meas tran vi avg v(pd_out) from=$&tavg1 to=10n
  meas tran vq avg v(pd_out) from=$&tavg2 to=20n
  if vi = -999
    set levels_ok = 0
  end
  if vq = -999
    set levels_ok = 0
  end
  let out = (abs(v(pd_out) - vq) gt 1m) * (time gt 10n) * (time lt 18n)
  let tlast = vecmax(out*time)
  if tlast gt 17.9n
    set settle_ok = 0
  end
  if tlast lt 10n
    let tlast = 10n
  end
  let const.ilev[k] = vi
  let const.qlev[k] = vq
  let const.tsettle[k] = (tlast - 10n)*1e9
  let k = k + 1
end

* OFFSETS IN THE ZERO STATE
* As the search reads them, inj_en low with the RF still on, since the macro's tail gate keeps
* some 2f0 with the loop open
alterparam ph = 0
alterparam zinj = 0
reset
tran 2p 20n 0 2p
let vi = -999
let vq = -999
meas tran vi avg v(pd_out) from=$&tavg1 to=10n
meas tran vq avg v(pd_out) from=$&tavg2 to=20n
if vi = -999
  set levels_ok = 0
end
if vq = -999
  set levels_ok = 0
end
let const.ioff = vi
let const.qoff = vq

* ZERO WITHOUT RF
* The true zero, RF off and inj_en high. The phase mapping reads the levels from it, and the
* zero state's leak is the offsets' distance from it.
alterparam zinj = 1
alterparam arf = 0
reset
tran 2p 20n 0 2p
let vi = -999
let vq = -999
meas tran vi avg v(pd_out) from=$&tavg1 to=10n
meas tran vq avg v(pd_out) from=$&tavg2 to=20n
if vi = -999
  set levels_ok = 0
end
if vq = -999
  set levels_ok = 0
end
let const.izero = vi
let const.qzero = vq

* RF PHASE STEP
* 180 degrees at 10 ns with pd_q held low, the largest level change a code change can make
alterparam arf = 6m
alterparam dph = 180
alterparam qstep = 0
reset
tran 2p 20n 0 2p
let vfin = -999
meas tran vfin avg v(pd_out) from=$&tavg2 to=20n
if vfin = -999
  set phase_ok = 0
end
let out = (abs(v(pd_out) - vfin) gt 1m) * (time gt 10n) * (time lt 18n)
let tlast = vecmax(out*time)
if tlast gt 17.9n
  set phase_ok = 0
end
if tlast lt 10n
  let tlast = 10n
end
let const.tphase = (tlast - 10n)*1e9

* SUPPLY CURRENT AND INPUT LOADS
* Each input is driven alone through its source resistor; the load is taken at the pin.
alterparam dph = 0
alterparam qstep = 1
reset
op
let const.ion = i(vdet)
alter @vlo[acmag] = 1
ac lin 1 $&f2_found $&f2_found
let const.ylo_on = (v(lo_src) - v(lo))/200/v(lo)
alter @vlo[acmag] = 0
alter @vrfac[acmag] = 1
ac lin 1 $&f2_found $&f2_found
let const.yrf_on = (v(rf_mid) - v(rf))/150/v(rf)
alter @vrfac[acmag] = 0

alterparam en = 0
reset
op
let const.ioff_dc = i(vdet)
alter @vlo[acmag] = 1
ac lin 1 $&f2_found $&f2_found
let const.ylo_off = (v(lo_src) - v(lo))/200/v(lo)
alter @vlo[acmag] = 0
alter @vrfac[acmag] = 1
ac lin 1 $&f2_found $&f2_found
let const.yrf_off = (v(rf_mid) - v(rf))/150/v(rf)

* PHASE MAPPING
* Both rotation senses are fitted; the one with the smaller worst-case error gives det_sign.
setplot const
let di = ilev - izero
let dq = qlev - qzero
let raw = ph(di + j(dq))
let phrad = phdeg*pi/180
let dpos = phrad - raw
let opos = ph(mean(cos(dpos)) + j(mean(sin(dpos))))
let epos = vecmax(abs(ph(cos(dpos - opos) + j(sin(dpos - opos)))))
let dneg = phrad + raw
let oneg = ph(mean(cos(dneg)) + j(mean(sin(dneg))))
let eneg = vecmax(abs(ph(cos(dneg - oneg) + j(sin(dneg - oneg)))))
if epos lt eneg
  let sgn = 1
  let offdeg = opos*180/pi
  let errdeg = epos*180/pi
else
  let sgn = -1
  let offdeg = oneg*180/pi
  let errdeg = eneg*180/pi
end
let swing = vecmin(sqrt(di^2 + dq^2))*1e3
let leak = sqrt((ioff - izero)^2 + (qoff - qzero)^2)*1e3
let tworst = vecmax(tsettle)
let w = 2*pi*f2_found*1e-15
let clo_on = mag(ylo_on)/w
let clo_shift = mag(ylo_on - ylo_off)/w
let crf_on = mag(yrf_on)/w
let crf_shift = mag(yrf_on - yrf_off)/w
let ima = ion*1e3
let iua = ioff_dc*1e6
let i000 = ilev[0]
let q000 = qlev[0]
let i045 = ilev[1]
let q045 = qlev[1]
let i090 = ilev[2]
let q090 = qlev[2]
let i135 = ilev[3]
let q135 = qlev[3]
let i180 = ilev[4]
let q180 = qlev[4]
let i225 = ilev[5]
let q225 = qlev[5]
let i270 = ilev[6]
let q270 = qlev[6]
let i315 = ilev[7]
let q315 = qlev[7]

* REPORT
if $levels_ok = 1
  echo "det_i_000 = $&i000"
  echo "det_q_000 = $&q000"
  echo "det_i_045 = $&i045"
  echo "det_q_045 = $&q045"
  echo "det_i_090 = $&i090"
  echo "det_q_090 = $&q090"
  echo "det_i_135 = $&i135"
  echo "det_q_135 = $&q135"
  echo "det_i_180 = $&i180"
  echo "det_q_180 = $&q180"
  echo "det_i_225 = $&i225"
  echo "det_q_225 = $&q225"
  echo "det_i_270 = $&i270"
  echo "det_q_270 = $&q270"
  echo "det_i_315 = $&i315"
  echo "det_q_315 = $&q315"
  echo "det_offset_i = $&ioff"
  echo "det_offset_q = $&qoff"
  echo "det_sign = $&sgn"
  echo "det_offset_deg = $&offdeg"
  echo "det_phase_error_deg = $&errdeg"
  echo "det_swing_mv = $&swing"
  echo "det_zero_leak_mv = $&leak"
else
  echo "ERROR: an I or Q level measurement of pd_out failed"
end
if $settle_ok = 1
  if $levels_ok = 1
    echo "det_settle_ns = $&tworst"
  end
else
  echo "ERROR: pd_out did not settle to 1 mV within 8 ns of a pd_q step"
end
if $phase_ok = 1
  echo "det_settle_phase_ns = $&tphase"
else
  echo "ERROR: pd_out did not settle to 1 mV within 8 ns of the RF phase step"
end
echo "det_current_ma = $&ima"
echo "det_off_ua = $&iua"
echo "det_lo_load_ff = $&clo_on"
echo "det_lo_load_change_ff = $&clo_shift"
echo "det_rf_load_ff = $&crf_on"
echo "det_rf_load_change_ff = $&crf_shift"
.endc

.end
